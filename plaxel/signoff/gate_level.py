"""The routed block at gate level: Yosys reads its netlist against the library's Liberty cells (`read_liberty
-lib`, `hierarchy -check`: every instance a library cell, connected by its pins; plaxel.signoff.yosys_read),
then Icarus simulates it with the library's Verilog models against a behavioural model of the block written by
hand.

    python -m plaxel.signoff.gate_level [BLOCK_RUN_DIR] [--netlist V] [--block BLOCK_DIR] [--models V]
                                        [--run-dir RUN_DIR]
                    prints the figures; exit 0 equal, 1 a mismatch, 2 could not decide

Inputs. The netlist is the routed block with its tap and fill instances: written by OpenROAD
(`write_verilog`, physical cells kept) from the final database of a block run (plaxel.signoff.block,
build/runs/block by default) into RUN_DIR; the flow's own 6_final.v leaves them out. --netlist names any other
structural netlist of the block instead (the source handed to the flow, a damaged copy). The block folder
(the run's record, or --block) states in its config.mk the design (DESIGN_NAME), the write enable port
(PLAXEL_WRITE_ENABLE), the configuration data ports, one a configuration bit (PLAXEL_CONFIG_PORTS), and the
behavioural model (PLAXEL_MODEL: a Verilog file with module <design>_model, the design's ports, written from
the block's intent and not from its netlist). The cells' models are views/plaxel.v (--models).

Bench. The netlist and the model side by side on the same inputs. For every configuration (each value of
the configuration ports, in turn): the data inputs at 0, the configuration ports set, the write enable high
then low (WRITE_STEP_NS apart); then every vector of the data inputs (every input port but those), each held
VECTOR_NS, the outputs of both read at its end. Every data input thus changes under every configuration, with
every other data input at each level, so every path from a data input to an output that the configuration
opens is driven both ways. Icarus runs with the models' specify delays (-gspecify), but it does not run their
timing checks (iverilog warns "Timing checks are not supported" for plx_cfgbit's $setup and $hold): a write
that violates them is not caught here; OpenSTA checks them (plaxel.signoff.block). The bench and the reading of
its output are plaxel.signoff.gate_level_bench's.

Verdict. Every output at every step: the model's value must be 0 or 1 and the netlist's the same; a
difference, an x or z of the netlist where the model has 0 or 1, or an x of the model fails (GateLevelMismatch).
A missing file, a port of one side that the other lacks, a tool (OpenROAD, Yosys, iverilog, vvp) that cannot
start, fails or runs past its timeout, a step missing from its output or a line not understood raises
CheckError. The paths exercised (configuration, data input, output: flipping the
input changes the model's output for some vector) are reported; none at all raises CheckError.
The number of steps (configurations x data vectors) is held to MAX_STEPS.
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from plaxel import BUILD, REPO, CheckError
from plaxel import kit
from plaxel.corners import TYP
from plaxel.signoff import block as block_mod
from plaxel.signoff.block_read import read_verilog
from plaxel.signoff.gate_level_bench import (Mismatch, Ports, Roles, bench, bench_ports, exercised, mismatches,
                                             parse_steps)
from plaxel.views.liberty import liberty_path

VIEWS = REPO / "views"

RUN_DIR = BUILD / "runs" / "gate_level"
TIMEOUT_S = 300            # safety net against a hung iverilog or vvp; not a pass/fail limit


class GateLevelMismatch(CheckError):
    """The netlist's outputs differ from the behavioural model's."""


# --- the block folder's roles ---------------------------------------------------------------------------------

def _mk_value(text: str, name: str, config: Path) -> str:
    vals = re.findall(rf"^\s*(?:export\s+)?{name}\s*(?::=|\?=|=)[ \t]*(.*?)\s*$", text, re.M)
    if not vals:
        raise CheckError(f"{config} sets no {name}")
    if len(set(vals)) != 1:
        raise CheckError(f"{config} sets {name} more than once, differently: {vals}")
    return vals[0]


def block_roles(block_dir: Path) -> Roles:
    """The design, write enable, configuration ports and model of a block folder's config.mk; CheckError when one
    is missing or not a plain name, or the model file is missing."""
    block_dir = Path(block_dir)
    design = block_mod.design_name(block_dir)
    config = block_dir / "config.mk"
    text = config.read_text()
    we = _mk_value(text, "PLAXEL_WRITE_ENABLE", config)
    ports = tuple(_mk_value(text, "PLAXEL_CONFIG_PORTS", config).split())
    model = _mk_value(text, "PLAXEL_MODEL", config).replace("$(BLOCK_DIR)", str(block_dir.resolve()))
    for n in (we, *ports):
        if not re.fullmatch(r"[A-Za-z_]\w*", n):
            raise CheckError(f"{config}: port name {n!r} is not a plain name")
    if not ports:
        raise CheckError(f"{config}: PLAXEL_CONFIG_PORTS names no port")
    if we in ports or len(set(ports)) != len(ports):
        raise CheckError(f"{config}: the write enable {we} and configuration ports {list(ports)} repeat a port")
    model = Path(model)
    if not model.is_file():
        raise CheckError(f"behavioural model missing: {model}")
    return Roles(design, we, ports, model)


# --- the netlist with its physical cells ------------------------------------------------------------------

def routed_netlist(odb: Path, out: Path) -> Path:
    """The routed block's Verilog with every instance (tap and fill too), written by OpenROAD from its database;
    CheckError when OpenROAD fails or runs past its timeout (plaxel.signoff.block.run_openroad), or the file holds
    another number of instances than the database."""
    odb, out = Path(odb).resolve(), Path(out).resolve()
    if not odb.is_file():
        raise CheckError(f"routed database missing: {odb}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    tcl = out.parent / "write_verilog.tcl"
    tcl.write_text("\n".join([f"read_db {{{odb.resolve()}}}",
                              'puts "INSTANCES [llength [[ord::get_db_block] getInsts]]"',
                              f"write_verilog {{{out.resolve()}}}", ""]))
    text = block_mod.run_openroad(tcl, "write the routed netlist")
    m = re.search(r"^INSTANCES (\d+)$", text, re.M)
    if not m or not out.is_file():
        raise CheckError(f"OpenROAD could not write the routed netlist: {text[-800:]}")
    n = len(read_verilog(out).instances)
    if n != int(m.group(1)):
        raise CheckError(f"{out} holds {n} instances, the database {m.group(1)}")
    return out


# --- the run --------------------------------------------------------------------------------------------------

def run_icarus(run_dir: Path, files: list[Path]) -> str:
    """iverilog (with specify delays) and vvp on the bench and files, in run_dir; vvp's output (stdout and stderr,
    also in vvp.log). CheckError when a file is missing, or a tool cannot start, runs past TIMEOUT_S or fails."""
    for f in files:
        if not Path(f).is_file():
            raise CheckError(f"gate-level input missing: {f}")
    run_dir = Path(run_dir)
    rc, out = kit.run([kit.tool("iverilog"), "-gspecify", "-s", "plaxel_gate_level_tb", "-o", "tb.vvp",
                       *(Path(f).resolve() for f in files)], run_dir, run_dir / "iverilog.log", "iverilog", TIMEOUT_S)
    if rc != 0:
        raise CheckError(f"iverilog failed: {out.strip()[-800:]}")
    rc, out = kit.run([kit.tool("vvp"), "-n", "tb.vvp"], run_dir, run_dir / "vvp.log", "vvp", TIMEOUT_S)
    if rc != 0:
        raise CheckError(f"vvp failed (exit {rc}): {out.strip()[-800:]}")
    return out


# --- the verdict ------------------------------------------------------------------------------------------

@dataclass
class GateLevelResult:
    netlist: Path
    roles: Roles
    ports: Ports
    steps: dict[tuple[int, int], tuple[str, str]]
    mismatches: list[Mismatch]
    paths: list[tuple[int, str, str]]
    run_dir: Path
    instances: dict[str, int] = field(default_factory=dict)    # master -> count in the netlist simulated

    @property
    def ok(self) -> bool:
        return not self.mismatches

    def reach(self) -> dict[str, list[str]]:
        """Each data input -> the outputs it reaches under some configuration."""
        out: dict[str, set[str]] = {}
        for _, i, o in self.paths:
            out.setdefault(i, set()).add(o)
        return {i: sorted(out.get(i, ())) for i in self.ports.data}

    def summary(self) -> str:
        n_cfg = 2 ** len(self.roles.config_ports)
        lines = [f"gate-level {self.roles.design} ({self.netlist}) against {self.roles.model_top} ({self.roles.model})",
                 "instances: " + ", ".join(f"{m} {n}" for m, n in sorted(self.instances.items())),
                 f"configurations {n_cfg} (ports {' '.join(self.roles.config_ports)}, written through "
                 f"{self.roles.write_enable}), data vectors {2 ** len(self.ports.data)} "
                 f"({' '.join(self.ports.data)}), steps {len(self.steps)}, outputs compared "
                 f"{len(self.steps) * len(self.ports.outputs)}",
                 f"paths exercised (configuration, data input, output): {len(self.paths)}; "
                 + "; ".join(f"{i} -> {' '.join(o) or 'none'}" for i, o in self.reach().items()),
                 f"mismatches: {len(self.mismatches)}"]
        lines += ["  " + m.text(self.roles, self.ports) for m in self.mismatches[:20]]
        lines.append(f"equal: {self.ok}")
        return "\n".join(lines)


def verdict(res: GateLevelResult) -> None:
    if res.mismatches:
        raise GateLevelMismatch(f"the netlist differs from {res.roles.model_top} at {len(res.mismatches)} "
                                f"output(s) of {len(res.steps)} steps:\n"
                                + "\n".join(m.text(res.roles, res.ports) for m in res.mismatches[:20]))


def run_gate_level(netlist: Path, block_dir: Path, models: Path, run_dir: Path = RUN_DIR,
                   liberty: Path | None = None) -> GateLevelResult:
    """Read the netlist with Yosys against the Liberty cells, then simulate it against the block's behavioural
    model; see the module's description. Returns the result (verdict() judges it)."""
    from plaxel.signoff import yosys_read
    roles = block_roles(block_dir)
    liberty = Path(liberty) if liberty is not None else liberty_path(VIEWS, TYP)
    netlist, models = Path(netlist), Path(models)
    for what, p in (("netlist", netlist), ("cell models", models), ("Liberty file", liberty)):
        if not p.is_file():
            raise CheckError(f"gate-level input missing ({what}): {p}")
    top = read_verilog(netlist)
    if top.top != roles.design:
        raise CheckError(f"{netlist} holds module {top.top}, the block folder states {roles.design}")
    # Yosys: every instance of the netlist is a cell of the Liberty file, connected by its pins.
    yosys_read.read_liberty_files([liberty], Path(run_dir).resolve() / "yosys", netlist, roles.design)
    counts: dict[str, int] = {}
    for master, _ in top.instances.values():
        counts[master] = counts.get(master, 0) + 1
    ports = bench_ports(netlist, roles)
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    tb = run_dir / "tb.v"
    tb.write_text(bench(roles, ports))
    text = run_icarus(run_dir, [tb, models, roles.model, netlist])
    steps = parse_steps(text, ports, len(roles.config_ports))
    paths = exercised(steps, ports)
    if not paths:
        raise CheckError(f"no data input changes an output of {roles.model_top} under any configuration: "
                         f"nothing was compared")
    return GateLevelResult(netlist, roles, ports, steps, mismatches(steps, ports), paths, run_dir, counts)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m plaxel.signoff.gate_level",
                                 description="Simulate a routed block at gate level against its behavioural model.")
    ap.add_argument("block_run", nargs="?", type=Path, default=block_mod.RUN_DIR,
                    help="a finished block run (default build/runs/block)")
    ap.add_argument("--netlist", type=Path, default=None,
                    help="simulate this netlist instead of the run's (written with its tap and fill cells)")
    ap.add_argument("--block", type=Path, default=None, help="block folder (default: the run's)")
    ap.add_argument("--models", type=Path, default=block_mod.VIEWS / "plaxel.v", help="the cells' Verilog models")
    ap.add_argument("--run-dir", type=Path, default=RUN_DIR)
    args = ap.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        block_dir = args.block
        netlist = args.netlist
        if block_dir is None or netlist is None:
            rec = block_mod.read_record(args.block_run)
            block_dir = block_dir or Path(rec["block_dir"])
            if netlist is None:
                res_dir = block_mod.results_dir(args.block_run, rec["design"])
                netlist = routed_netlist(res_dir / "6_final.odb", args.run_dir / f"{rec['design']}_routed.v")
        res = run_gate_level(netlist, block_dir, args.models, args.run_dir)
    except CheckError as e:
        print(f"gate-level check could not decide: {e}", file=sys.stderr)
        return 2
    print(res.summary())
    return 0 if res.ok else 1


if __name__ == "__main__":
    sys.exit(main())
