"""A routed block: a block folder placed and routed by OpenROAD-flow-scripts on the plaxel platform, then signed off.

    python -m plaxel.signoff.block [BLOCK_DIR] [--run-dir RUN_DIR]
                    prints the figures; exit 0 signed off, 1 a check failed, 2 could not decide

BLOCK_DIR is any block folder (default blocks/plx_route, the library's block): its config.mk names the design
(`export DESIGN_NAME = <name>`, a plain name, read before anything runs) and the files the flow reads
(SYNTH_NETLIST_FILES: a structural netlist of plaxel cells; SDC_FILE; IO_CONSTRAINTS if it has one). RUN_DIR
defaults to build/runs/block for the library's block and build/runs/block_<design> for any other.

Steps, all in RUN_DIR, each a CheckError when it cannot run or its report lacks what is read from it:
1. the design name from BLOCK_DIR/config.mk (a missing file or name fails here, before the flow); the cell
   GDS rebuilt from source (plaxel.library.build) into RUN_DIR/gds; RUN_DIR/block.json records the design and
   the block folder for the steps that read the run later (plaxel.signoff.block_sim);
2. the flow (`make finish` of $FLOW_HOME/Makefile) with PLATFORM=ihp-sg13g2, PLATFORM_DIR=<repo>/platform,
   NUM_CORES a share of the CPUs this process may use (num_cores) and the block's fixed router seed; every
   file the flow reads is resolved through the flow's own make variables and must exist before it starts,
   and the flow's DESIGN_NAME must be the one read from config.mk;
3. instance count per master from the routed DEF; for the library's block every cell of the LEF must be used;
   no cell with devices may lie farther from a tap of its own row than SG13G2 Layout Rules 7.2 (LU.a, LU.b)
   allow; what the flow did to the netlist, step by step (the instances of each step's database against the
   step before: tie cells for constants at the floorplan, port buffers at global placement, repair_design's
   buffers and resizing, taps, fill);
4. the kit's DRC (--no_density) on the merged final GDS (plaxel.signoff.drc.run_drc);
5. the kit's LVS (plaxel.signoff.lvs.run_lvs), flattened and hierarchical, against a CDL written from the
   routed result by OpenROAD `write_cdl -include_fillers -masters <schematics/*.cdl>`, preceded by those
   schematics; a tapless cell's well ports VNW/VPW are LEF pins joined to VDD/VSS by the platform's global
   connections (platform/pdn.tcl), so the CDL connects them to the rails;
6. OpenSTA (plaxel.signoff.sta) at both corners with views/plaxel_<corner>.lib, the routed netlist, the
   block's SDC and the SPEF that the flow extracted with the kit's OpenRCX rules (the RC set of each corner);
   every output port is an endpoint except those held constant by a tie cell (no input reaches them: not a
   timing path), and so is every data pin of a latch instance (KIND "latch": each input but its enable), each
   with its setup and hold check against the enable (plaxel.signoff.sta.check_latch_paths; the block's SDC
   makes the enable's port a clock).
DRC, the two LVS runs and STA run side by side (one process each).
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from plaxel import BUILD, REPO, CheckError
from plaxel import kit
from plaxel.corners import CORNERS, Corner
from plaxel.signoff import sta as sta_mod
from plaxel.signoff.drc import DrcResult, run_drc
from plaxel.signoff.lvs import LvsResult, run_lvs

BLOCK_DIR = REPO / "blocks" / "plx_route"     # the library's block (uses every cell)
PLATFORM_DIR = REPO / "platform"
VIEWS = REPO / "views"
SCHEMATICS = REPO / "schematics"
RUN_DIR = BUILD / "runs" / "block"
FLOW_PLATFORM = "ihp-sg13g2"       # the flow's GDS merge finds the kit's layer map by this name
FLOW_TIMEOUT_S = 1800              # safety net against a hung flow; not a pass/fail limit
OPENROAD_TIMEOUT_S = 300           # the same for one OpenROAD script
MAKE_VARS_TIMEOUT_S = 120          # the same for make stating the flow's variables
MARKER = ".plaxel-block-run"
RECORD = "block.json"

# Files the flow reads from PLATFORM_DIR by path (not through a variable).
PLATFORM_FILES = ("config.mk", "make_tracks.tcl", "setRC.tcl", "constants.tcl")
# Flow variables naming files that must exist before the flow starts; the optional ones only when set.
FLOW_FILE_VARS = ("TECH_LEF", "SC_LEF", "LIB_FILES", "TYP_LIB_FILES", "SLOW_LIB_FILES", "GDS_FILES",
                  "SYNTH_NETLIST_FILES", "SDC_FILE", "TAPCELL_TCL", "PDN_TCL", "FASTROUTE_TCL", "PRE_FLOORPLAN_TCL",
                  "POST_FLOORPLAN_TCL", "PRE_CTS_TCL", "KLAYOUT_TECH_FILE", "RCX_RULES")
OPTIONAL_FILE_VARS = ("IO_CONSTRAINTS",)
FLOW_VARS = FLOW_FILE_VARS + OPTIONAL_FILE_VARS + (
    "PLACE_SITE", "FILL_CELLS", "DONT_USE_CELLS", "DESIGN_NAME", "PLAXEL_KIT_PLATFORM")

# The databases the flow writes after each step that can add, remove or resize instances, in flow order, and
# what the flow does there (platform/config.mk and the flow's scripts).
FLOW_STEPS = (
    ("1_synth", "the structural netlist as read"),
    ("2_1_floorplan", "floorplan: tie cells for constants (insert_tiecells, repair_tie_fanout), timing repair"),
    ("2_3_floorplan_tapcell", "tap cells (tapcell)"),
    ("3_3_place_gp", "global placement: port buffers (buffer_ports)"),
    ("3_4_place_resized", "resizer: repair_design (buffers, sizing)"),
    ("4_1_cts", "clock tree: none (platform/no_cts.tcl)"),
    ("5_1_grt", "global route"),
    ("5_3_fillcell", "fill cells (filler_placement)"),
    ("6_final", "final"),
)


def design_name(block_dir: Path) -> str:
    """DESIGN_NAME of the block folder's config.mk: one plain name; CheckError otherwise."""
    config = Path(block_dir) / "config.mk"
    if not config.is_file():
        raise CheckError(f"block folder {block_dir} has no config.mk (a block folder holds config.mk with "
                         f"`export DESIGN_NAME = <name>`)")
    names = re.findall(r"^\s*(?:export\s+)?DESIGN_NAME\s*(?::=|\?=|=)[ \t]*(.*?)\s*$", config.read_text(), re.M)
    if not names:
        raise CheckError(f"{config} sets no DESIGN_NAME (`export DESIGN_NAME = <name>`)")
    if len(set(names)) != 1:
        raise CheckError(f"{config} sets DESIGN_NAME more than once, differently: {names}")
    name = names[0]
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
        raise CheckError(f"{config}: DESIGN_NAME {name!r} is not a plain module name")
    return name


def default_run_dir(block_dir: Path) -> Path:
    if Path(block_dir).resolve() == BLOCK_DIR.resolve():
        return RUN_DIR
    return BUILD / "runs" / f"block_{design_name(block_dir)}"


def read_record(run_dir: Path) -> dict:
    """The run's record (design, block folder, SDC); CheckError when the folder holds no block run."""
    path = Path(run_dir) / RECORD
    if not path.is_file():
        raise CheckError(f"{run_dir} holds no block run ({RECORD} missing)")
    try:
        rec = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise CheckError(f"{path} is not readable: {e}") from None
    missing = [k for k in ("design", "block_dir", "sdc") if not rec.get(k)]
    if missing:
        raise CheckError(f"{path} lacks {missing}")
    return rec


@dataclass(frozen=True)
class RcSet:
    """An RC set: the layer RC used during placement and routing, and the extraction rules of the SPEF."""
    set_rc: str          # file of the kit's ORFS platform, read in place
    rcx_rules: str       # OpenRCX rules file of the kit's ORFS platform
    model: int           # OpenRCX model index (the flow's final step extracts model 0)


# The kit has one RC set (its OpenRCX rules hold one model); both corners are paired with it.
RC_SETS = {"kit_rcx_model0": RcSet("setRC.tcl", "rcx_patterns.rules", 0)}


def rc_set(corner: Corner) -> RcSet:
    if corner.rc not in RC_SETS:
        raise CheckError(f"corner {corner.name} names RC set {corner.rc!r}; this platform has {sorted(RC_SETS)}")
    return RC_SETS[corner.rc]


# --- what the flow did ------------------------------------------------------------------------------------

def cell_role(master: str) -> str:
    """A master's role by its cell module's intent (plaxel.cells): its KIND ("tie", "latch", "switch", "tap",
    "fill"), and for a logic cell "inverter" or "buffer" by its function as plaxel.signoff.block_cells reads it,
    "multiplexer" for one with complementary selects, "logic" for any other;
    "other" for a master that is no cell of the library."""
    from plaxel.cells import CELLS
    from plaxel.signoff.block_cells import routing_cell, stage_cell
    mod = CELLS.get(master)
    if mod is None:
        return "other"
    if mod.KIND != "logic":
        return mod.KIND
    try:
        return "inverter" if stage_cell(master).inverting else "buffer"
    except CheckError:
        pass
    try:
        routing_cell(master)
        return "multiplexer"
    except CheckError:
        return "logic"


@dataclass
class StepChange:
    """Instances one flow step added, removed or resized, by master (resized: "from->to")."""
    step: str
    what: str
    added: dict[str, int] = field(default_factory=dict)
    removed: dict[str, int] = field(default_factory=dict)
    resized: dict[str, int] = field(default_factory=dict)

    @property
    def changed(self) -> bool:
        return bool(self.added or self.removed or self.resized)

    def __str__(self) -> str:
        parts = [f"+{n} {m}" for m, n in sorted(self.added.items())]
        parts += [f"-{n} {m}" for m, n in sorted(self.removed.items())]
        parts += [f"{n} {m}" for m, n in sorted(self.resized.items())]
        return f"{self.step} ({self.what}): " + (", ".join(parts) or "no change")


def _count(items) -> dict[str, int]:
    out: dict[str, int] = {}
    for k in items:
        out[k] = out.get(k, 0) + 1
    return dict(sorted(out.items()))


def step_changes(snapshots: list[tuple[str, str, dict[str, str]]]) -> list[StepChange]:
    """Each step's instances (name -> master) against the step before."""
    if not snapshots:
        raise CheckError("no flow step to compare")
    out = []
    for (_, _, before), (step, what, after) in zip(snapshots, snapshots[1:]):
        out.append(StepChange(
            step, what,
            _count(m for n, m in after.items() if n not in before),
            _count(m for n, m in before.items() if n not in after),
            _count(f"{before[n]}->{m}" for n, m in after.items() if n in before and before[n] != m)))
    return out


def step_instances(results: Path, steps=FLOW_STEPS) -> list[tuple[str, str, dict[str, str]]]:
    """(step, what, {instance: master}) read by OpenROAD from each step's database in results."""
    results = Path(results).resolve()
    dbs = [results / f"{s}.odb" for s, _ in steps]
    missing = [str(p) for p in dbs if not p.is_file()]
    if missing:
        raise CheckError(f"the flow left no database of step(s) {missing}")
    lines = []
    for (step, _), db in zip(steps, dbs):
        lines += ["set db [odb::dbDatabase_create]", f"odb::read_db $db {{{db}}}",
                  "set blk [[$db getChip] getBlock]", f'puts "STEP {step} [llength [$blk getInsts]]"',
                  f'foreach i [$blk getInsts] {{ puts "INST {step} [$i getName] [[$i getMaster] getName]" }}',
                  "odb::dbDatabase_destroy $db"]
    tcl = results.parent / "step_instances.tcl"
    tcl.write_text("\n".join(lines) + "\n")
    out = run_openroad(tcl, "read the step databases")
    stated = {s: int(n) for s, n in re.findall(r"^STEP (\S+) (\d+)$", out, re.M)}
    insts: dict[str, dict[str, str]] = {s: {} for s, _ in steps}
    for step, name, master in re.findall(r"^INST (\S+) (\S+) (\S+)$", out, re.M):
        insts[step][name] = master
    for step, _ in steps:
        if step not in stated or stated[step] != len(insts[step]):
            raise CheckError(f"step {step}: OpenROAD stated {stated.get(step)} instances, listed {len(insts[step])}")
    return [(s, what, insts[s]) for s, what in steps]


@dataclass
class BlockResult:
    run_dir: Path
    gds: Path
    cdl: Path
    instances: dict[str, int]           # master -> count, from the routed DEF
    unused_cells: list[str]             # LEF cells with no instance
    die_area_um2: float
    core_area_um2: float
    cell_area_um2: float                # cells with devices (not tap, not fill)
    tap_reach_um: float                 # farthest cell edge from a tap in its own row
    drc: DrcResult
    lvs: LvsResult                      # flattened
    timing: dict[str, sta_mod.StaResult]   # corner name -> result
    seconds: dict[str, float] = field(default_factory=dict)
    lu_limit_um: float = 20.0
    design: str = "plx_route"
    lvs_hier: LvsResult | None = None   # hierarchical (flatten=False); None: not run, which never signs off
    steps: list[StepChange] = field(default_factory=list)
    constant_outputs: list[str] = field(default_factory=list)   # outputs held by tie cells (not timed)
    every_cell: bool = True             # the block must use every cell of the LEF (the library's block)
    latch_pins: list[str] = field(default_factory=list)   # data pins of latch instances (inst/pin), timed

    @property
    def results(self) -> Path:
        return results_dir(self.run_dir, self.design)

    @property
    def worst_setup_slack(self) -> float:
        """The least setup slack over both corners."""
        return min(t.worst_setup_slack for t in self.timing.values())

    @property
    def worst_delay(self) -> float:
        """The greatest port-to-port delay over both corners."""
        return max(t.worst_delay for t in self.timing.values())

    @property
    def roles(self) -> dict[str, dict[str, int]]:
        """Instances of the routed block by role (inverter, buffer, tie, latch, tap, fill), each by master."""
        out: dict[str, dict[str, int]] = {}
        for m, n in sorted(self.instances.items()):
            out.setdefault(cell_role(m), {})[m] = n
        return out

    def inserted(self, role: str) -> dict[str, dict[str, int]]:
        """Instances of a role that the flow added, by step and master (steps that added none left out)."""
        out = {}
        for s in self.steps:
            got = {m: n for m, n in s.added.items() if cell_role(m) == role}
            if got:
                out[s.step] = got
        return out

    @property
    def signed_off(self) -> bool:
        return ((not self.every_cell or not self.unused_cells) and self.tap_reach_um <= self.lu_limit_um
                and self.drc.count == 0 and self.lvs.match and self.lvs_hier is not None and self.lvs_hier.match
                and all(t.met for t in self.timing.values()))

    def figures(self) -> dict:
        """The block's figures as plain values (for reports)."""
        return {
            "design": self.design,
            "instances": dict(sorted(self.instances.items())),
            "roles": self.roles,
            "buffers_inserted": self.inserted("buffer"),
            "ties_inserted": self.inserted("tie"),
            "steps": [{"step": s.step, "what": s.what, "added": s.added, "removed": s.removed,
                       "resized": s.resized} for s in self.steps],
            "constant_outputs": list(self.constant_outputs),
            "unused_cells": list(self.unused_cells),
            "die_area_um2": round(self.die_area_um2, 4),
            "core_area_um2": round(self.core_area_um2, 4),
            "cell_area_um2": round(self.cell_area_um2, 4),
            "tap_reach_um": self.tap_reach_um,
            "drc_count": self.drc.count,
            "lvs_match": self.lvs.match,
            "lvs_hier_match": None if self.lvs_hier is None else self.lvs_hier.match,
            "timing": {name: {"worst_setup_slack_ns": t.worst_setup_slack, "worst_hold_slack_ns": t.worst_hold_slack,
                              "worst_delay_ns": t.worst_delay, "limit_slacks": t.limit_slacks}
                       for name, t in self.timing.items()},
            "seconds": {k: round(v, 1) for k, v in self.seconds.items()},
            "signed_off": self.signed_off,
        }

    def summary(self) -> str:
        hier = "not run" if self.lvs_hier is None else (
            f"{'match' if self.lvs_hier.match else 'MISMATCH'} ({self.lvs_hier.log})")
        lines = [f"block {self.design} ({self.run_dir})",
                 "instances: " + ", ".join(f"{m} {n}" for m, n in sorted(self.instances.items())),
                 "by role: " + "; ".join(f"{r} " + ", ".join(f"{m} {n}" for m, n in ms.items())
                                         for r, ms in self.roles.items()),
                 f"unused cells: {self.unused_cells or 'none'}"
                 + ("" if self.every_cell else " (not required of this block)")]
        lines += [f"flow step {s}" for s in self.steps if s.changed]
        lines += [f"outputs held constant by tie cells (not timed): {self.constant_outputs or 'none'}",
                  f"area: die {self.die_area_um2:.2f} um2, core {self.core_area_um2:.2f} um2, "
                  f"cells with devices {self.cell_area_um2:.2f} um2",
                  f"tap reach: {self.tap_reach_um:.2f} um (limit {self.lu_limit_um:g} um, LU.a/LU.b)",
                  f"DRC: {self.drc.count} violations ({self.drc.report})",
                  f"LVS flat: {'match' if self.lvs.match else 'MISMATCH'} ({self.lvs.log})",
                  f"LVS hierarchical: {hier}"]
        for name, t in self.timing.items():
            lines.append(f"STA {name}: worst setup slack {t.worst_setup_slack:.4f} ns, worst hold slack "
                         f"{t.worst_hold_slack:.4f} ns, worst delay {t.worst_delay:.4f} ns, "
                         f"limit slacks {t.limit_slacks} ({t.report})")
            lines += [f"STA {name} latch check {latch_check_text(p)}" for p in t.latch_paths]
        lines.append("seconds: " + ", ".join(f"{k} {v:.1f}" for k, v in self.seconds.items()))
        lines.append(f"signed off: {self.signed_off}")
        return "\n".join(lines)


def latch_check_text(p: sta_mod.TimingPath) -> str:
    """One latch check of an OpenSTA result in words."""
    what = {"setup": "setup", "hold": "hold", "borrow": "setup"}.get(p.check, p.check)
    text = f"{p.end_pin}: {what} at the enable's {p.capture_edge} edge, slack {p.slack:.4f} ns"
    if p.check == "borrow":
        text += (f" (borrows {p.borrowed:.4f} of {p.max_borrow:.4f} ns to the closing edge: "
                 f"{p.closing_margin:.4f} ns to spare there)")
    return text


def latch_data_pins(netlist) -> list[str]:
    """inst/pin of every data pin of a latch instance (KIND "latch": each connected input but its enable) of a
    netlist read by plaxel.signoff.block_read.read_verilog."""
    from plaxel import cells
    out = []
    for name, (master, pins) in netlist.instances.items():
        mod = cells.CELLS.get(master)
        if mod is None or mod.KIND != "latch":
            continue
        enable = mod.LATCH["enable"]
        if enable not in pins:
            raise CheckError(f"latch instance {name} ({master}) has no net on its enable {enable}")
        out += [f"{name}/{p}" for p in cells.inputs(master) if p != enable and p in pins]
    return sorted(out)


# --- the flow ---------------------------------------------------------------------------------------------

def flow_home() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise CheckError(f"OpenROAD-flow-scripts not found (FLOW_HOME={home!r})")
    return Path(home)


def run_openroad(tcl: Path, what: str, timeout: float | None = None) -> str:
    """OpenROAD on a Tcl script, in the script's folder, its output written to <script>.log; the output. CheckError
    when OpenROAD cannot start, runs past the timeout (OPENROAD_TIMEOUT_S unless given), exits other than 0 or
    prints an [ERROR line."""
    tcl = Path(tcl).resolve()
    log = tcl.with_suffix(".log")
    rc, out = kit.run([kit.tool("openroad"), "-no_init", "-no_splash", "-exit", tcl], tcl.parent, log,
                      f"OpenROAD ({what})", OPENROAD_TIMEOUT_S if timeout is None else timeout)
    if rc != 0 or re.search(r"^\[ERROR", out, re.M):
        raise CheckError(f"OpenROAD could not {what} (exit {rc}, log {log}): {out[-800:]}")
    return out


# The flow's threads (NUM_CORES): a quarter of the CPUs, at least 1, at most FLOW_THREADS_MAX, a fixed cap: the
# blocks are small, and several flow runs may overlap on one machine (tests/block_common.py sizes its pool by
# flow_runs so that the runs times their threads stay within the CPUs).
FLOW_THREADS_MAX = 2


def num_cores() -> int:
    """NUM_CORES of the flow: a quarter of the CPUs this process may use, at least 1, at most FLOW_THREADS_MAX."""
    return max(1, min(FLOW_THREADS_MAX, kit.cpus() // 4))


def flow_runs(most: int) -> int:
    """How many flow runs may overlap, at most `most`, at least 1: their threads (num_cores each) within the
    CPUs."""
    return max(1, min(most, kit.cpus() // num_cores()))


def make_args(run_dir: Path, platform_dir: Path, views: Path, gds: Path, block_dir: Path) -> list[str]:
    return [f"DESIGN_CONFIG={block_dir / 'config.mk'}", f"PLATFORM={FLOW_PLATFORM}",
            f"PLATFORM_DIR={platform_dir}", f"FLOW_HOME={flow_home()}", f"WORK_HOME={run_dir / 'flow'}",
            "FLOW_VARIANT=base", f"PLAXEL_VIEWS={views}", f"PLAXEL_GDS={gds}", f"NUM_CORES={num_cores()}"]


def flow_vars(args: list[str], names=FLOW_VARS, *, cwd: Path) -> dict[str, str]:
    """The flow's make variables as the flow resolves them for these arguments, make run in cwd (its output in
    cwd/flow_vars.log)."""
    make = kit.tool("make")
    cmd = [make, "-s", "-f", str(flow_home() / "Makefile"), *args, *(f"print-{n}" for n in names)]
    cwd = Path(cwd)
    rc, out = kit.run(cmd, cwd, cwd / "flow_vars.log", "make stating the flow's variables", MAKE_VARS_TIMEOUT_S)
    if rc != 0:
        raise CheckError(f"the flow cannot read its configuration: {out.strip()[-800:]}")
    values = {}
    for line in out.splitlines():
        key, sep, value = line.partition(":")
        if sep and key in names:
            values[key] = value.strip()
    missing = [n for n in names if n not in values]
    if missing:
        raise CheckError(f"the flow did not state {missing}")
    return values


def check_inputs(args: list[str], platform_dir: Path, *, cwd: Path) -> dict[str, str]:
    """Every file the flow and the sign-off read exists; returns the flow's variables."""
    platform_dir = Path(platform_dir)
    missing = [str(platform_dir / f) for f in PLATFORM_FILES if not (platform_dir / f).is_file()]
    if missing:
        raise CheckError(f"platform file(s) missing: {missing}")
    values = flow_vars(args, cwd=cwd)
    for name in FLOW_FILE_VARS + OPTIONAL_FILE_VARS:
        files = values[name].split()
        if not files and name in FLOW_FILE_VARS:
            raise CheckError(f"flow variable {name} is empty")
        for f in files:
            if not Path(f).is_file():
                raise CheckError(f"flow variable {name} names a missing file: {f}")
    for tool in ("make", "openroad", "yosys", "klayout", "sta"):
        kit.tool(tool)
    schematics = sorted(SCHEMATICS.glob("*.cdl"))
    if not schematics:
        raise CheckError(f"no schematics in {SCHEMATICS}")
    return values


def results_dir(run_dir: Path, design: str | None = None) -> Path:
    """The flow's results folder of a run (the design read from the run's record when not given)."""
    if design is None:
        design = read_record(run_dir)["design"]
    return Path(run_dir) / "flow" / "results" / FLOW_PLATFORM / design / "base"


def logs_dir(run_dir: Path, design: str) -> Path:
    return Path(run_dir) / "flow" / "logs" / FLOW_PLATFORM / design / "base"


def run_flow(args: list[str], run_dir: Path, design: str, timeout: float = FLOW_TIMEOUT_S) -> Path:
    """`make finish`; the results folder, or CheckError with the log's tail."""
    make = kit.tool("make")
    log = run_dir / "flow.log"
    cmd = [make, "-f", str(flow_home() / "Makefile"), *args, "finish"]
    rc, out = kit.run(cmd, run_dir, log, "the flow", timeout, env=dict(os.environ))
    if rc != 0:
        tail = "\n".join(out.splitlines()[-15:])
        raise CheckError(f"the flow failed (exit {rc}, log {log}):\n{tail}")
    res = results_dir(run_dir, design)
    for name in ("6_final.gds", "6_final.odb", "6_final.def", "6_final.v", "6_final.spef"):
        if not (res / name).is_file() or (res / name).stat().st_size == 0:
            raise CheckError(f"the flow finished without {res / name}")
    return res


# --- the routed DEF ---------------------------------------------------------------------------------------

@dataclass
class DefPlacement:
    dbu: int
    die: tuple[int, int, int, int]
    rows: list[tuple[int, int, int, int]]            # (x, y, sites, step)
    components: list[tuple[str, str, int, int]]      # (name, master, x, y)


def parse_def(text: str) -> DefPlacement:
    """Units, die area, rows and placed components of a DEF; CheckError on a missing section or bad line."""
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    die = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", text, re.M)
    if not (units and die):
        raise CheckError("DEF lacks UNITS or DIEAREA")
    rows = [(int(x), int(y), int(n), int(step)) for x, y, n, step in
            re.findall(r"^ROW \S+ \S+ (-?\d+) (-?\d+) \S+ DO (\d+) BY 1 STEP (\d+) 0 ;", text, re.M)]
    if not rows:
        raise CheckError("DEF has no ROW")
    sec = re.search(r"^COMPONENTS (\d+) ;\n(.*?)^END COMPONENTS", text, re.M | re.S)
    if not sec:
        raise CheckError("DEF has no COMPONENTS section")
    comps = []
    for stmt in sec.group(2).split(";"):
        stmt = " ".join(stmt.split())
        if not stmt:
            continue
        m = re.fullmatch(r"- (\S+) (\S+) .*\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) \S+", stmt)
        if not m:
            raise CheckError(f"DEF component not placed or not understood: {stmt[:120]!r}")
        comps.append((m.group(1), m.group(2), int(m.group(3)), int(m.group(4))))
    if len(comps) != int(sec.group(1)):
        raise CheckError(f"DEF states {sec.group(1)} components and lists {len(comps)}")
    return DefPlacement(int(units.group(1)), tuple(int(v) for v in die.groups()), rows, comps)


def instance_counts(placement: DefPlacement) -> dict[str, int]:
    counts: dict[str, int] = {}
    for _, master, _, _ in placement.components:
        counts[master] = counts.get(master, 0) + 1
    return counts


def unused_cells(counts: dict[str, int], cells: list[str]) -> list[str]:
    """The library cells with no instance in the block."""
    return sorted(c for c in cells if counts.get(c, 0) <= 0)


def tap_reach(placement: DefPlacement, widths: dict[str, int], taps: set[str], tapless: set[str]) -> float:
    """The farthest edge of a cell with devices (tapless) from the nearest tap of its own row, in um
    (infinite when a row with such a cell has no tap)."""
    by_row: dict[int, list[tuple[str, int, int]]] = {}
    for _, master, x, y in placement.components:
        if master not in widths:
            raise CheckError(f"DEF places {master}, which the LEF does not define")
        by_row.setdefault(y, []).append((master, x, x + widths[master]))
    worst = 0
    for y, cells in by_row.items():
        tap_spans = [(x0, x1) for m, x0, x1 in cells if m in taps]
        for m, x0, x1 in cells:
            if m not in tapless:
                continue
            if not tap_spans:             # a row with devices and no tap: no tie in reach
                return math.inf
            # farthest point of the cell from each tap: its far edge
            reach = min(max(t0 - x0, x1 - t1) for t0, t1 in tap_spans)
            worst = max(worst, reach)
    return worst / placement.dbu


# --- LVS netlist ------------------------------------------------------------------------------------------

def write_cdl(odb: Path, tech_lef: Path, sc_lef: Path, out_dir: Path, design: str) -> Path:
    """The routed block's CDL (OpenROAD write_cdl with fillers) preceded by the cells' schematics."""
    masters = sorted(SCHEMATICS.glob("*.cdl"))
    tcl = out_dir / "write_cdl.tcl"
    raw = out_dir / f"{design}_routed.cdl"
    raw.unlink(missing_ok=True)
    tcl.write_text("\n".join([f"read_lef {{{tech_lef}}}", f"read_lef {{{sc_lef}}}", f"read_db {{{odb}}}",
                              "write_cdl -include_fillers -masters {" + " ".join(str(m) for m in masters)
                              + f"}} {{{raw}}}", ""]))
    out = run_openroad(tcl, "write the CDL (write_cdl)")
    if not raw.is_file():
        raise CheckError(f"write_cdl wrote no file: {out[-800:]}")
    text = raw.read_text()
    if (not re.search(rf"^\.SUBCKT {re.escape(design)}\b", text, re.M | re.I)
            or not re.search(r"^\.ENDS", text, re.M | re.I)):
        raise CheckError(f"write_cdl wrote no .SUBCKT {design}: {raw}")
    full = out_dir / f"{design}.cdl"
    full.write_text("".join(m.read_text().rstrip("\n") + "\n" for m in masters) + text)
    return full


def cdl_instances(cdl: Path, design: str) -> list[str]:
    """The instance lines of the design's subcircuit (continuations joined)."""
    from plaxel.signoff.spice import logical_lines
    lines = logical_lines(Path(cdl).read_text())
    start = next((i for i, ln in enumerate(lines) if re.match(rf"\.SUBCKT {re.escape(design)}\b", ln, re.I)), None)
    if start is None:
        raise CheckError(f"{cdl} has no .SUBCKT {design}")
    out = []
    for ln in lines[start + 1:]:
        if re.match(r"\.ENDS\b", ln, re.I):
            return out
        if ln.upper().startswith("X"):
            out.append(ln)
    raise CheckError(f"{cdl}: .SUBCKT {design} has no .ENDS")


def outputs_of(netlist: Path) -> list[str]:
    """The output ports of a flat Verilog netlist (scalar ports only)."""
    text = Path(netlist).read_text()
    names = []
    for decl in re.findall(r"^\s*output\s+([^;]+);", text, re.M):
        if "[" in decl:
            raise CheckError(f"bus output in {netlist}; only scalar ports are read")
        names += [n.strip() for n in decl.split(",") if n.strip()]
    if not names:
        raise CheckError(f"no output port in {netlist}")
    return names


# --- the whole run ----------------------------------------------------------------------------------------

def liberty(views: Path, corner: Corner) -> Path:
    return Path(views) / f"plaxel_{corner.name}.lib"


def _prepare(run_dir: Path) -> None:
    """An empty run folder: one left by an earlier block run is removed, anything else is refused."""
    if run_dir.exists():                   # nothing of an earlier run is ever read
        if any(run_dir.iterdir()) and not (run_dir / MARKER).is_file():
            raise CheckError(f"{run_dir} is not empty and not a block run folder; not removing it")
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    (run_dir / MARKER).write_text("plaxel.signoff.block run folder; removed and rewritten by each run\n")


def run_block(run_dir: Path | None = None, *, platform_dir: Path = PLATFORM_DIR, views: Path = VIEWS,
              block_dir: Path = BLOCK_DIR, corners: dict[str, Corner] = CORNERS,
              every_cell: bool | None = None) -> BlockResult:
    """Build the cells, run the flow and sign the block off in run_dir; see the module's description.
    every_cell: the block must use every cell of the LEF (default: only the library's own block must)."""
    from plaxel import library
    from plaxel.rules import RULES
    from plaxel.signoff.block_paths import constant_outputs
    from plaxel.signoff.block_read import read_verilog
    from plaxel.views.lef import parse_lef

    block_dir = Path(block_dir).resolve()
    design = design_name(block_dir)        # before anything runs: a folder without a design fails here
    if every_cell is None:
        every_cell = block_dir == BLOCK_DIR.resolve()
    run_dir = Path(run_dir if run_dir is not None else default_run_dir(block_dir)).resolve()
    platform_dir, views = Path(platform_dir).resolve(), Path(views).resolve()
    seconds: dict[str, float] = {}
    t0 = time.monotonic()
    _prepare(run_dir)
    for corner in corners.values():
        if not liberty(views, corner).is_file():
            raise CheckError(f"Liberty file missing: {liberty(views, corner)}")

    gds_lib = library.build(run_dir / "gds")["plaxel"]
    args = make_args(run_dir, platform_dir, views, gds_lib, block_dir)
    values = check_inputs(args, platform_dir, cwd=run_dir)
    if values["DESIGN_NAME"] != design:
        raise CheckError(f"the flow reads DESIGN_NAME {values['DESIGN_NAME']!r}, config.mk states {design!r}")
    for corner in corners.values():
        rc = rc_set(corner)
        want = Path(values["PLAXEL_KIT_PLATFORM"]) / rc.rcx_rules
        if Path(values["RCX_RULES"]).resolve() != want.resolve() or rc.model != 0:
            raise CheckError(f"corner {corner.name} pairs with RC set {corner.rc} ({want}, model {rc.model}); "
                             f"the flow extracts with {values['RCX_RULES']}, model 0")
    sdc = Path(values["SDC_FILE"])
    (run_dir / RECORD).write_text(json.dumps({"design": design, "block_dir": str(block_dir), "sdc": str(sdc),
                                              "views": str(views)}, indent=1) + "\n")
    seconds["cells"] = time.monotonic() - t0

    t = time.monotonic()
    res = run_flow(args, run_dir, design)
    seconds["flow"] = time.monotonic() - t

    lef = parse_lef(Path(values["SC_LEF"]))
    placement = parse_def((res / "6_final.def").read_text())
    counts = instance_counts(placement)
    dbu = placement.dbu
    widths = {n: m.size[0] * dbu // 1000 for n, m in lef.macros.items()}
    heights = {n: m.size[1] * dbu // 1000 for n, m in lef.macros.items()}
    classes = {n: (m.cls or "") for n, m in lef.macros.items()}
    taps = {n for n, c in classes.items() if "WELLTAP" in c}
    tapless = {n for n, c in classes.items() if c.strip() == "CORE"}
    if not taps or not tapless:
        raise CheckError(f"LEF classes name no tap or no cell with devices: {classes}")
    reach = tap_reach(placement, widths, taps, tapless)
    x0, y0, x1, y1 = placement.die
    die_area = (x1 - x0) * (y1 - y0) / dbu ** 2
    site = lef.sites.get(values["PLACE_SITE"])
    if site is None:
        raise CheckError(f"LEF has no site {values['PLACE_SITE']}")
    row_h = site["SIZE"][1] * dbu // 1000
    core_area = sum(n * step * row_h for _, _, n, step in placement.rows) / dbu ** 2
    cell_area = sum(widths[m] * heights[m] for _, m, _, _ in placement.components if m in tapless) / dbu ** 2
    snapshots = step_instances(res)
    final = snapshots[-1][2]
    if _count(final.values()) != counts:
        raise CheckError(f"the final database holds {_count(final.values())}, the DEF {counts}")
    steps = step_changes(snapshots)

    netlist = res / "6_final.v"
    routed = read_verilog(netlist)
    constants = constant_outputs(routed)
    latches = latch_data_pins(routed)
    ends = [o for o in outputs_of(netlist) if o not in constants] + latches
    gds = res / "6_final.gds"
    cdl = write_cdl(res / "6_final.odb", Path(values["TECH_LEF"]), Path(values["SC_LEF"]), run_dir, design)
    n_x = len(cdl_instances(cdl, design))
    if n_x != len(placement.components):
        raise CheckError(f"the block's CDL has {n_x} instances, the DEF {len(placement.components)}")

    def timed(key, fn, *a, **kw):
        t1 = time.monotonic()
        out = fn(*a, **kw)
        seconds[key] = time.monotonic() - t1
        return out

    def sta_all():
        out = {c.name: sta_mod.run_sta(netlist, sdc, res / "6_final.spef", liberty(views, c), design,
                                       run_dir / "sta", c.name, endpoints=ends) for c in corners.values()}
        for t in out.values():
            sta_mod.check_latch_paths(t, latches)
        return out
    # DRC, two LVS and STA side by side, one thread each, no more at once than cores.
    with ThreadPoolExecutor(max_workers=max(1, min(4, kit.cpus()))) as pool:
        drc_f = pool.submit(timed, "drc", run_drc, gds, design, run_dir / "drc")
        lvs_f = pool.submit(timed, "lvs", run_lvs, gds, cdl, design, run_dir / "lvs")
        hier_f = pool.submit(timed, "lvs_hier", run_lvs, gds, cdl, design, run_dir / "lvs_hier", flatten=False)
        sta_f = pool.submit(timed, "sta", sta_all)
        drc, lvs, lvs_hier, timing = drc_f.result(), lvs_f.result(), hier_f.result(), sta_f.result()
    seconds["total"] = time.monotonic() - t0
    lu = min(RULES["LU.a"], RULES["LU.b"])
    return BlockResult(run_dir, gds, cdl, counts, unused_cells(counts, sorted(lef.macros)), die_area, core_area,
                       cell_area, reach, drc, lvs, timing, seconds, lu, design=design, lvs_hier=lvs_hier,
                       steps=steps, constant_outputs=sorted(constants), every_cell=every_cell, latch_pins=latches)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m plaxel.signoff.block",
                                 description="Route a block folder on the plaxel platform and sign it off.")
    ap.add_argument("block_dir", nargs="?", type=Path, default=BLOCK_DIR,
                    help="block folder with config.mk (default: the library's block, blocks/plx_route)")
    ap.add_argument("--run-dir", type=Path, default=None,
                    help="run folder (default build/runs/block, or build/runs/block_<design> for another block)")
    args = ap.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        res = run_block(args.run_dir, block_dir=args.block_dir)
    except CheckError as e:
        print(f"block sign-off could not decide: {e}", file=sys.stderr)
        return 2
    print(res.summary())
    return 0 if res.signed_off else 1


if __name__ == "__main__":
    sys.exit(main())
