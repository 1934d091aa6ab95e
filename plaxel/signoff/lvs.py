"""The kit's KLayout LVS (run_lvs.py, --run_mode=deep) of one GDS against a CDL schematic.

    python -m plaxel.signoff.lvs GDS CDL TOP RUN_DIR [--well-nets] [--no-flatten]
                                                     exit 0 match, 1 mismatch, 2 the check could not decide

Verdict: only from the deck's log (RUN_DIR/<top>_flat.log, or <gds stem>.log unflattened), which must hold
exactly one of the lines "Congratulations! Netlists match." or "Netlists don't match", followed by the deck's
closing "LVS Total Run time" line. Both, neither, a log cut short, a missing GDS, CDL or tool, a crash or a
time-out raise CheckError (run_lvs.py itself exits 0 on a mismatch, so its exit code is only read as a crash
signal).

Tapless cells and the hierarchy. A tapless cell (plx_inv_1) has no well or substrate tie: its NWell and its
substrate are nets of their own inside the cell, joined to VDD and VSS only by the tap cells beside it. Its
schematic therefore carries them as ports, VNW (PMOS bulks) and VPW (NMOS bulks), after the supplies, as
tapless libraries do (docs/template.md, Tap policy); a composition connects them to VDD and VSS.
- Inside a composition (plx_row_<cell>, plx_array, a placed block) the deck's hierarchical extraction gives the
  cell's subcircuit two extra pins (its wells), which match the schematic's VNW and VPW. Compositions match
  hierarchically (flatten=False) and flattened (flatten=True, the default: RUN_DIR/<top>_flat.gds, text labels
  of the sub-cells dropped, the top cell's own labels kept; the deck then flattens the schematic's subcircuits,
  which have no layout counterpart). Cells are instantiated by position, so a port-order error in a cell's
  .SUBCKT line connects the wrong nets and fails either way.
- Alone (well_nets=True): the layout of a lone tapless cell has no pin for its wells (the NWell and the
  substrate carry no label the deck reads), so the comparison uses a copy of the hand-written schematic,
  RUN_DIR/<top>_wells.cdl written by well_net_cdl(), in which VNW and VPW are inner nets instead of ports.
  The transform is textual and touches nothing else (device lines, W, L and the port order stay as written),
  so a W, L or connection error in the schematic still fails.
"""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass
from pathlib import Path

from plaxel import CheckError
from plaxel import kit
from plaxel.signoff.spice import logical_lines

MATCH = "Congratulations! Netlists match."
MISMATCH = "Netlists don't match"
END = "LVS Total Run time"
WELL_PORTS = ("VNW", "VPW")

# Safety net against a hung run (a check that cannot finish fails); not a pass/fail limit.
TIMEOUT_S = 600


@dataclass
class LvsResult:
    match: bool
    log: Path
    schematic: Path      # the CDL compared (the well-net copy when well_nets=True)
    layout: Path         # the GDS compared (the flattened copy unless flatten=False)
    extracted: Path      # the deck's layout netlist


def deck() -> Path:
    return kit.tech() / "klayout" / "tech" / "lvs" / "run_lvs.py"


def log_path(gds: Path, run_dir: Path) -> Path:
    """The deck's own log: run_lvs.py names it after the layout file up to its first dot."""
    return Path(run_dir) / f"{Path(gds).name.split('.')[0]}.log"


def read_verdict(log: Path) -> bool:
    """True for a match, False for a mismatch; CheckError unless exactly one verdict line ends the run."""
    log = Path(log)
    if not log.is_file():
        raise CheckError(f"LVS log missing: {log}")
    lines = log.read_text(errors="replace").splitlines()
    hits = [(i, MATCH in ln) for i, ln in enumerate(lines) if MATCH in ln or MISMATCH in ln]
    if not hits:
        raise CheckError(f"LVS log has no verdict line (truncated or the deck failed): {log}")
    if len(hits) > 1:
        raise CheckError(f"LVS log has {len(hits)} verdict lines, cannot decide: {log}")
    where, match = hits[0]
    if not any(END in ln for ln in lines[where + 1:]):
        raise CheckError(f"LVS log ends before the deck finished ('{END}' missing): {log}")
    return match


def well_net_cdl(text: str, top: str) -> str:
    """The schematic text with the well ports VNW and VPW of subckt top made inner nets (a tapless cell alone)."""
    lines = logical_lines(text, keep_comments=True)
    start = next((i for i, ln in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{re.escape(top)}(\s|$)", ln, re.I)), None)
    if start is None:
        raise CheckError(f"schematic has no .SUBCKT {top}")
    if not any(re.match(r"\s*\.ends\b", ln, re.I) for ln in lines[start + 1:]):
        raise CheckError(f"schematic's .SUBCKT {top} has no .ENDS")
    head = lines[start].split()
    missing = [w for w in WELL_PORTS if w not in head[2:]]
    if missing:
        raise CheckError(f"schematic's {top} has no well port(s) {missing}: a tapless cell's schematic puts its "
                         f"PMOS bulks on VNW and its NMOS bulks on VPW, both ports after VDD and VSS")
    lines[start] = " ".join(w for w in head if w not in WELL_PORTS)
    return "\n".join(lines) + "\n"


def flatten_gds(gds: Path, top: str, out: Path) -> Path:
    """A flat copy of top: every shape of its sub-cells, the labels of the top cell only."""
    import klayout.db as kdb
    layout = kit.read_layout(gds)
    cell = layout.cell(top)
    if cell is None:
        raise CheckError(f"LVS input GDS has no cell {top}: {gds}")
    for other in layout.each_cell():
        if other.cell_index() == cell.cell_index():
            continue
        for li in layout.layer_indexes():
            shapes = other.shapes(li)
            for text in list(shapes.each(kdb.Shapes.STexts)):
                shapes.erase(text)
    cell.flatten(-1, True)
    opt = kdb.SaveLayoutOptions()
    opt.select_cell(cell.cell_index())
    layout.write(str(out), opt)
    return out


def run_lvs(gds: Path, cdl: Path, top: str, run_dir: Path, *, well_nets: bool = False, flatten: bool = True,
            timeout: float = TIMEOUT_S) -> LvsResult:
    """Run the kit's LVS of top in gds against cdl in run_dir (layout flattened; well_nets for a tapless cell alone)."""
    gds, cdl, run_dir = Path(gds).resolve(), Path(cdl).resolve(), Path(run_dir).resolve()
    if not gds.is_file():
        raise CheckError(f"LVS input GDS missing: {gds}")
    if not cdl.is_file():
        raise CheckError(f"LVS schematic missing: {cdl}")
    exe = kit.python_exe()
    kit.tool("klayout")                       # run_lvs.py calls the klayout binary
    script = deck()
    if not script.is_file():
        raise CheckError(f"kit LVS script missing: {script}")
    run_dir.mkdir(parents=True, exist_ok=True)
    layout = flatten_gds(gds, top, run_dir / f"{top}_flat.gds") if flatten else gds
    log = log_path(layout, run_dir)
    stem = log.stem
    for old in [log, run_dir / f"{stem}.lvsdb", run_dir / f"{stem}_extracted.cir", *run_dir.glob("lvs_run_*.log")]:
        old.unlink(missing_ok=True)           # a log left by an earlier run is never read
    schematic = cdl
    if well_nets:
        schematic = run_dir / f"{top}_wells.cdl"
        schematic.write_text(well_net_cdl(cdl.read_text(), top))
    cmd = [exe, str(script), f"--layout={layout}", f"--netlist={schematic}", f"--topcell={top}",
           "--run_mode=deep", f"--run_dir={run_dir}"]
    out = run_dir / "run_lvs.out"
    rc, _ = kit.run(cmd, run_dir, out, f"LVS of {top}", timeout, env=kit.kit_env())
    if rc != 0:
        raise CheckError(f"LVS of {top} failed to run, exit code {rc} (log {out})")
    match = read_verdict(log)
    return LvsResult(match, log, schematic, layout, run_dir / f"{stem}_extracted.cir")


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    flags = {"--well-nets", "--no-flatten"}
    args = [a for a in argv if a not in flags]
    if len(args) != 4:
        print("usage: python -m plaxel.signoff.lvs GDS CDL TOP RUN_DIR [--well-nets] [--no-flatten]",
              file=sys.stderr)
        return 2
    try:
        res = run_lvs(Path(args[0]), Path(args[1]), args[2], Path(args[3]),
                      well_nets="--well-nets" in argv, flatten="--no-flatten" not in argv)
    except CheckError as e:
        print(f"LVS could not decide: {e}", file=sys.stderr)
        return 2
    print(f"LVS {args[2]}: {'match' if res.match else 'MISMATCH'}  ({res.log})")
    return 0 if res.match else 1


if __name__ == "__main__":
    sys.exit(main())
