"""The block: plx_chain placed and routed by OpenROAD-flow-scripts on the plaxel platform, then signed off.

    python -m plaxel.signoff.block [RUN_DIR]        prints the figures;
                                                     exit 0 signed off, 1 a check failed, 2 could not decide

Steps, all in RUN_DIR (build/runs/block by default), each a CheckError when it cannot run or its report
lacks what is read from it:
1. the cell GDS rebuilt from source (plaxel.library.build) into RUN_DIR/gds;
2. the flow (`make finish` of $FLOW_HOME/Makefile) with PLATFORM=ihp-sg13g2, PLATFORM_DIR=<repo>/platform,
   NUM_CORES from the CPUs this process may use and the block's fixed router seed; every file the flow
   reads is resolved through the flow's own make variables and must exist before it starts;
3. instance count per master from the routed DEF; every cell of the LEF must be used, and no cell with
   devices may lie farther from a tap of its own row than SG13G2 Layout Rules 7.2 (LU.a, LU.b) allow;
4. the kit's DRC (--no_density) on the merged final GDS (plaxel.signoff.drc.run_drc);
5. the kit's LVS (plaxel.signoff.lvs.run_lvs) against a CDL written from the routed result by OpenROAD
   `write_cdl -include_fillers -masters <schematics/*.cdl>`, preceded by those schematics;
6. OpenSTA (plaxel.signoff.sta) at both corners with views/plaxel_<corner>.lib, the routed netlist, the
   block's SDC and the SPEF that the flow extracted with the kit's OpenRCX rules (the RC set of each corner).
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from plaxel import BUILD, REPO, CheckError
from plaxel import kit
from plaxel.corners import CORNERS, Corner
from plaxel.signoff import sta as sta_mod
from plaxel.signoff.drc import DrcResult, run_drc
from plaxel.signoff.lvs import LvsResult, run_lvs

BLOCK = "plx_chain"
BLOCK_DIR = REPO / "blocks" / BLOCK
PLATFORM_DIR = REPO / "platform"
VIEWS = REPO / "views"
SCHEMATICS = REPO / "schematics"
RUN_DIR = BUILD / "runs" / "block"
FLOW_PLATFORM = "ihp-sg13g2"       # the flow's GDS merge finds the kit's layer map by this name
FLOW_TIMEOUT_S = 1800              # safety net against a hung flow; not a pass/fail limit
MARKER = ".plaxel-block-run"

# Files the flow reads from PLATFORM_DIR by path (not through a variable).
PLATFORM_FILES = ("config.mk", "make_tracks.tcl", "setRC.tcl")
# Flow variables naming files that must exist before the flow starts.
FLOW_FILE_VARS = ("TECH_LEF", "SC_LEF", "LIB_FILES", "TYP_LIB_FILES", "SLOW_LIB_FILES", "GDS_FILES",
                  "SYNTH_NETLIST_FILES", "SDC_FILE", "IO_CONSTRAINTS", "TAPCELL_TCL", "PDN_TCL",
                  "FASTROUTE_TCL", "PRE_RESIZE_TCL", "PRE_CTS_TCL", "KLAYOUT_TECH_FILE", "RCX_RULES")
FLOW_VARS = FLOW_FILE_VARS + ("PLACE_SITE", "FILL_CELLS", "DONT_USE_CELLS", "DESIGN_NAME", "PLAXEL_KIT_PLATFORM")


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
    lvs: LvsResult
    timing: dict[str, sta_mod.StaResult]   # corner name -> result
    seconds: dict[str, float] = field(default_factory=dict)
    lu_limit_um: float = 20.0

    @property
    def worst_setup_slack(self) -> float:
        """The least setup slack over both corners."""
        return min(t.worst_setup_slack for t in self.timing.values())

    @property
    def worst_delay(self) -> float:
        """The greatest port-to-port delay over both corners."""
        return max(t.worst_delay for t in self.timing.values())

    @property
    def signed_off(self) -> bool:
        return (not self.unused_cells and self.tap_reach_um <= self.lu_limit_um and self.drc.count == 0
                and self.lvs.match and all(t.met for t in self.timing.values()))

    def figures(self) -> dict:
        """The block's figures as plain values (for reports)."""
        return {
            "instances": dict(sorted(self.instances.items())),
            "unused_cells": list(self.unused_cells),
            "die_area_um2": round(self.die_area_um2, 4),
            "core_area_um2": round(self.core_area_um2, 4),
            "cell_area_um2": round(self.cell_area_um2, 4),
            "tap_reach_um": self.tap_reach_um,
            "drc_count": self.drc.count,
            "lvs_match": self.lvs.match,
            "timing": {name: {"worst_setup_slack_ns": t.worst_setup_slack, "worst_hold_slack_ns": t.worst_hold_slack,
                              "worst_delay_ns": t.worst_delay, "limit_slacks": t.limit_slacks}
                       for name, t in self.timing.items()},
            "seconds": {k: round(v, 1) for k, v in self.seconds.items()},
            "signed_off": self.signed_off,
        }

    def summary(self) -> str:
        lines = [f"block {BLOCK} ({self.run_dir})",
                 "instances: " + ", ".join(f"{m} {n}" for m, n in sorted(self.instances.items())),
                 f"unused cells: {self.unused_cells or 'none'}",
                 f"area: die {self.die_area_um2:.2f} um2, core {self.core_area_um2:.2f} um2, "
                 f"cells with devices {self.cell_area_um2:.2f} um2",
                 f"tap reach: {self.tap_reach_um:.2f} um (limit {self.lu_limit_um:g} um, LU.a/LU.b)",
                 f"DRC: {self.drc.count} violations ({self.drc.report})",
                 f"LVS: {'match' if self.lvs.match else 'MISMATCH'} ({self.lvs.log})"]
        for name, t in self.timing.items():
            lines.append(f"STA {name}: worst setup slack {t.worst_setup_slack:.4f} ns, worst hold slack "
                         f"{t.worst_hold_slack:.4f} ns, worst delay {t.worst_delay:.4f} ns, "
                         f"limit slacks {t.limit_slacks} ({t.report})")
        lines.append("seconds: " + ", ".join(f"{k} {v:.1f}" for k, v in self.seconds.items()))
        lines.append(f"signed off: {self.signed_off}")
        return "\n".join(lines)


# --- the flow ---------------------------------------------------------------------------------------------

def flow_home() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise CheckError(f"OpenROAD-flow-scripts not found (FLOW_HOME={home!r})")
    return Path(home)


def num_cores() -> int:
    return len(os.sched_getaffinity(0))


def make_args(run_dir: Path, platform_dir: Path, views: Path, gds: Path, block_dir: Path) -> list[str]:
    return [f"DESIGN_CONFIG={block_dir / 'config.mk'}", f"PLATFORM={FLOW_PLATFORM}",
            f"PLATFORM_DIR={platform_dir}", f"FLOW_HOME={flow_home()}", f"WORK_HOME={run_dir / 'flow'}",
            "FLOW_VARIANT=base", f"PLAXEL_VIEWS={views}", f"PLAXEL_GDS={gds}", f"NUM_CORES={num_cores()}"]


def flow_vars(args: list[str], names=FLOW_VARS, cwd: Path | None = None) -> dict[str, str]:
    """The flow's make variables as the flow resolves them for these arguments."""
    make = kit.tool("make")
    cmd = [make, "-s", "-f", str(flow_home() / "Makefile"), *args, *(f"print-{n}" for n in names)]
    proc = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=120)
    if proc.returncode != 0:
        raise CheckError(f"the flow cannot read its configuration: {proc.stderr.strip()[-800:]}")
    values = {}
    for line in proc.stdout.splitlines():
        key, sep, value = line.partition(": ")
        if sep and key in names:
            values[key] = value.strip()
    missing = [n for n in names if n not in values]
    if missing:
        raise CheckError(f"the flow did not state {missing}")
    return values


def check_inputs(args: list[str], platform_dir: Path, cwd: Path | None = None) -> dict[str, str]:
    """Every file the flow and the sign-off read exists; returns the flow's variables."""
    platform_dir = Path(platform_dir)
    missing = [str(platform_dir / f) for f in PLATFORM_FILES if not (platform_dir / f).is_file()]
    if missing:
        raise CheckError(f"platform file(s) missing: {missing}")
    values = flow_vars(args, cwd=cwd)
    for name in FLOW_FILE_VARS:
        files = values[name].split()
        if not files:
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


def results_dir(run_dir: Path) -> Path:
    return Path(run_dir) / "flow" / "results" / FLOW_PLATFORM / BLOCK / "base"


def run_flow(args: list[str], run_dir: Path, timeout: float = FLOW_TIMEOUT_S) -> Path:
    """`make finish`; the results folder, or CheckError with the log's tail."""
    make = kit.tool("make")
    log = run_dir / "flow.log"
    cmd = [make, "-f", str(flow_home() / "Makefile"), *args, "finish"]
    rc, out = kit.run(cmd, run_dir, log, "the flow", timeout, env=dict(os.environ))
    if rc != 0:
        tail = "\n".join(out.splitlines()[-15:])
        raise CheckError(f"the flow failed (exit {rc}, log {log}):\n{tail}")
    res = results_dir(run_dir)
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

def write_cdl(odb: Path, tech_lef: Path, sc_lef: Path, out_dir: Path) -> Path:
    """The routed block's CDL (OpenROAD write_cdl with fillers) preceded by the cells' schematics."""
    masters = sorted(SCHEMATICS.glob("*.cdl"))
    tcl = out_dir / "write_cdl.tcl"
    raw = out_dir / f"{BLOCK}_routed.cdl"
    raw.unlink(missing_ok=True)
    tcl.write_text("\n".join([f"read_lef {{{tech_lef}}}", f"read_lef {{{sc_lef}}}", f"read_db {{{odb}}}",
                              "write_cdl -include_fillers -masters {" + " ".join(str(m) for m in masters)
                              + f"}} {{{raw}}}", ""]))
    proc = subprocess.run([kit.tool("openroad"), "-no_init", "-no_splash", "-exit", str(tcl)], cwd=out_dir,
                          capture_output=True, text=True, timeout=300)
    if proc.returncode != 0 or not raw.is_file() or re.search(r"^\[ERROR", proc.stdout, re.M):
        raise CheckError(f"write_cdl failed: {(proc.stdout + proc.stderr)[-800:]}")
    text = raw.read_text()
    if not re.search(rf"^\.SUBCKT {BLOCK}\b", text, re.M | re.I) or not re.search(r"^\.ENDS", text, re.M | re.I):
        raise CheckError(f"write_cdl wrote no .SUBCKT {BLOCK}: {raw}")
    full = out_dir / f"{BLOCK}.cdl"
    full.write_text("".join(m.read_text().rstrip("\n") + "\n" for m in masters) + text)
    return full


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


def run_block(run_dir: Path = RUN_DIR, *, platform_dir: Path = PLATFORM_DIR, views: Path = VIEWS,
              block_dir: Path = BLOCK_DIR, corners: dict[str, Corner] = CORNERS) -> BlockResult:
    """Build the cells, run the flow and sign the block off in run_dir; see the module's description."""
    from plaxel import library
    from plaxel.rules import RULES
    from plaxel.views.lef import parse_lef

    run_dir, platform_dir = Path(run_dir).resolve(), Path(platform_dir).resolve()
    views, block_dir = Path(views).resolve(), Path(block_dir).resolve()
    seconds: dict[str, float] = {}
    t0 = time.monotonic()
    if run_dir.exists():                   # nothing of an earlier run is ever read
        if any(run_dir.iterdir()) and not (run_dir / MARKER).is_file():
            raise CheckError(f"{run_dir} is not empty and not a block run folder; not removing it")
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    (run_dir / MARKER).write_text("plaxel.signoff.block run folder; removed and rewritten by each run\n")
    for corner in corners.values():
        if not liberty(views, corner).is_file():
            raise CheckError(f"Liberty file missing: {liberty(views, corner)}")

    gds_lib = library.build(run_dir / "gds")["plaxel"]
    args = make_args(run_dir, platform_dir, views, gds_lib, block_dir)
    values = check_inputs(args, platform_dir, cwd=run_dir)
    for corner in corners.values():
        rc = rc_set(corner)
        want = Path(values["PLAXEL_KIT_PLATFORM"]) / rc.rcx_rules
        if Path(values["RCX_RULES"]).resolve() != want.resolve() or rc.model != 0:
            raise CheckError(f"corner {corner.name} pairs with RC set {corner.rc} ({want}, model {rc.model}); "
                             f"the flow extracts with {values['RCX_RULES']}, model 0")
    seconds["cells"] = time.monotonic() - t0

    t = time.monotonic()
    res = run_flow(args, run_dir)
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

    gds = res / "6_final.gds"
    t = time.monotonic()
    drc = run_drc(gds, BLOCK, run_dir / "drc")
    seconds["drc"] = time.monotonic() - t

    t = time.monotonic()
    cdl = write_cdl(res / "6_final.odb", Path(values["TECH_LEF"]), Path(values["SC_LEF"]), run_dir)
    n_x = len(re.findall(r"^X", cdl.read_text().split(f".SUBCKT {BLOCK}", 1)[-1], re.M))
    if n_x != len(placement.components):
        raise CheckError(f"the block's CDL has {n_x} instances, the DEF {len(placement.components)}")
    lvs = run_lvs(gds, cdl, BLOCK, run_dir / "lvs")
    seconds["lvs"] = time.monotonic() - t

    t = time.monotonic()
    netlist, spef = res / "6_final.v", res / "6_final.spef"
    sdc = Path(values["SDC_FILE"])
    ends = outputs_of(netlist)
    timing = {}
    for corner in corners.values():
        timing[corner.name] = sta_mod.run_sta(netlist, sdc, spef, liberty(views, corner), BLOCK,
                                              run_dir / "sta", corner.name, endpoints=ends)
    seconds["sta"] = time.monotonic() - t
    seconds["total"] = time.monotonic() - t0
    lu = min(RULES["LU.a"], RULES["LU.b"])
    return BlockResult(run_dir, gds, cdl, counts, unused_cells(counts, sorted(lef.macros)), die_area, core_area,
                       cell_area, reach, drc, lvs, timing, seconds, lu)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    run_dir = Path(argv[0]) if argv else RUN_DIR
    try:
        res = run_block(run_dir)
    except CheckError as e:
        print(f"block sign-off could not decide: {e}", file=sys.stderr)
        return 2
    print(res.summary())
    return 0 if res.signed_off else 1


if __name__ == "__main__":
    sys.exit(main())
