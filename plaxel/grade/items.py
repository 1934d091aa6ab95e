"""The graded items: each one scored as its points, fewer points (a band), zero, or could-not-grade.

Every item of a cell runs through grade_item: an item whose prerequisite (lab.FACTS or an earlier item) does
not hold is "blocked" (zero, the message names what blocks it); an item whose check raises CheckError is
"could-not-grade" (zero, with the message: never a pass, never full points); anything else the check raises is
an error of the grader, reported the same way (its traceback kept in the run folder), never a traceback on the
console. Messages are written for the student.
"""
from __future__ import annotations

import shutil
import traceback
from dataclasses import dataclass, field
from pathlib import Path

from plaxel import CheckError
from plaxel.cells import SUPPLIES
from plaxel.corners import SLOW, TYP
from plaxel.figures import greatest
from plaxel.grade import bench, explain
from plaxel.grade.checks import TemplateFacts, check_template
from plaxel.grade.compose import Check, build_check
from plaxel.grade.markers import CellDrc, share
from plaxel.grade.intake import CellInput
from plaxel.grade.lab import FACTS, Item, Lab, cell_module
from plaxel.library import instance_ports
from plaxel.signoff import logic, pex, spice
from plaxel.signoff.drc import run_drc
from plaxel.signoff.lvs import LvsResult, run_lvs
from plaxel.views.liberty import cell_area

# Bands: (greatest ratio to the reference, share of the item's points), first match wins; past the last: zero.
AREA_BANDS = ((1.0, 1.0), (1.5, 0.5))
DELAY_BANDS = ((1.10, 1.0), (1.50, 0.5))
RATIO_EPS = 1e-9            # a ratio equal to a band limit, up to float noise, is inside it
SHOWN_ROWS = 6              # mismatched rows quoted per corner in the report
STATUSES = ("full", "partial", "zero", "could-not-grade", "blocked")


class Blocked(Exception):
    """Raised by a check whose prerequisite for this kind of cell does not hold (the message says which)."""


@dataclass
class Score:
    cell: str
    item: str
    title: str
    points: float
    max: int
    status: str
    reasons: list[str] = field(default_factory=list)      # why points were lost
    info: list[str] = field(default_factory=list)         # figures shown either way

    def as_dict(self) -> dict:
        return {"cell": self.cell, "item": self.item, "title": self.title, "points": self.points, "max": self.max,
                "status": self.status, "reasons": self.reasons, "info": self.info}


@dataclass
class Reference:
    """The lab's reference cells, prepared once per grading run."""
    gds: dict[str, Path] = field(default_factory=dict)
    cdl: dict[str, Path] = field(default_factory=dict)
    area: dict[str, float] = field(default_factory=dict)
    delays: dict[str, dict[str, float]] = field(default_factory=dict)
    problems: dict[str, str] = field(default_factory=dict)
    netlists: dict[str, Path] = field(default_factory=dict)             # extracted by a lab's prepare step
    figures: dict[tuple[str, str], object] = field(default_factory=dict)    # (cell, item) -> a lab step's figure
    failed: dict[tuple[str, str], str] = field(default_factory=dict)        # (cell, item) -> why its step failed

    def need(self, cell: str, what: str) -> None:
        if cell in self.problems:
            raise CheckError(f"the lab's reference {cell} could not be prepared ({self.problems[cell]}); "
                             f"tell the instructor")
        if (cell, what) in self.failed:
            raise CheckError(f"the lab's reference {cell} could not be prepared for the {what} item "
                             f"({self.failed[cell, what]}); tell the instructor")
        missing = {"delay": cell not in self.delays, "area": cell not in self.area}.get(
            what, what != "layout" and (cell, what) not in self.figures)
        if missing:
            raise CheckError(f"the lab's reference has no {what} of {cell}; tell the instructor")

    def all_problems(self) -> dict[str, str]:
        """Every reference cell or item that could not be prepared, with the reason."""
        return {**self.problems, **{f"{c} ({item})": why for (c, item), why in self.failed.items()}}


@dataclass
class CellRun:
    lab: Lab
    cell: str
    given: CellInput
    ref: Reference
    run: Path                      # this cell's run folder
    out: Path                      # the solution's output folder
    facts: TemplateFacts | None = None
    scores: dict[str, Score] = field(default_factory=dict)
    check: Check | None = None     # the solution's DRC layout (every array)
    drc: CellDrc | None = None     # this cell's share of the solution's DRC run
    drc_error: str = ""            # why the DRC run or this cell's array could not be made
    drc_note: str = ""             # the DRC run had to run twice
    lvs: LvsResult | None = None
    netlist: Path | None = None
    model: tuple | None = None     # (inputs, outputs, truth table) that the function item held the cell against

    @property
    def module(self):
        return cell_module(self.cell)


def band(ratio: float, bands) -> float:
    """The share of an item's points for a ratio to the reference (1.0 = the reference's figure)."""
    for limit, share in bands:
        if ratio <= limit + RATIO_EPS:
            return share
    return 0.0


def model_file(lab: Lab, cell: str, *more: str) -> Path:
    """The library's Verilog models (views/plaxel.v) when they hold the cell (and each of `more`, the cells a
    bench instantiates beside it), else the lab's own model file when it holds them all."""
    from plaxel import REPO
    views = REPO / "views" / "plaxel.v"

    def holds(path: Path) -> bool:
        if not Path(path).is_file():
            return False
        try:
            for c in (cell, *more):
                logic.module_ports(path, c)
            return True
        except CheckError:
            return False
    if holds(views):
        return views
    if lab.models is None:
        lacks = "lacks one of them" if more else "lacks it"
        raise CheckError(f"no Verilog model of {', '.join((cell, *more))} (views/plaxel.v {lacks} and the lab has "
                         f"no model file)")
    if more and not holds(lab.models):
        raise CheckError(f"neither views/plaxel.v nor the lab's model file holds every one of "
                         f"{', '.join((cell, *more))}")
    return lab.models


# ------------------------------------------------------------------------------------------------------------
# The items
# ------------------------------------------------------------------------------------------------------------

def corner_label(corner) -> str:
    return f"{corner.name} ({corner.mos_lib}, {corner.vdd:g} V, {corner.temp:g} C)"


def corner_reasons(corners, results, passed, failed, shown: int = SHOWN_ROWS) -> tuple[list[str], list[str]]:
    """(reasons, info) of a check run at each corner (results: logic.CornerResult, in the corners' order): a
    corner whose result holds adds passed(label) to the info; one that does not adds failed(label, the number of
    mismatched rows) to the reasons, then its first `shown` mismatched rows."""
    corners, results = list(corners), list(results)
    if len(corners) != len(results):
        raise CheckError(f"{len(results)} results for the {len(corners)} corners {[c.name for c in corners]}")
    reasons, info = [], []
    for corner, res in zip(corners, results):
        label = corner_label(corner)
        if res.ok:
            info.append(passed(label))
            continue
        bad = [row.replace("  MISMATCH", "") for row in res.rows if row.endswith("MISMATCH")]
        reasons.append(failed(label, len(bad)))
        reasons += bad[:shown]
    return reasons, info


def template_item(r: CellRun) -> tuple[float, list[str], list[str]]:
    facts = r.facts
    return (1.0 if facts.ok else 0.0), list(facts.problems), [f"{facts.sites} sites wide"] if facts.boundary else []


def twice(run, *args, **kw):
    """A kit tool run (run_drc, run_lvs: the run folder is args[-1]); when it cannot decide (a crash of the tool
    was seen under load), once more in a fresh folder. Returns (result, note); CheckError when both fail."""
    try:
        return run(*args, **kw), ""
    except CheckError as first:
        folder = Path(args[-1])
        again = folder.with_name(folder.name + "_again")
        try:
            return run(*args[:-1], again, **kw), f"the first run could not decide ({first}) and it ran once more"
        except CheckError as second:
            if str(second).replace(str(again), str(folder)) == str(first):
                raise first from None
            raise CheckError(f"{second} (a first run also failed: {first})") from None


def solution_drc(runs: list[CellRun], ref: Reference, run_dir: Path, out: Path) -> None:
    """One kit DRC run over every cell's array of a solution (the cells whose boundary holds); each CellRun gets
    its share of the markers, or the reason there is none. Writes out/drc.gds and out/drc.lyrdb."""
    placed = [r for r in runs if r.facts is not None and r.facts.boundary and not r.given.problem]
    if not placed:
        return
    try:
        for c in ("plx_tap", "plx_inv_1", "plx_fill_1"):
            ref.need(c, "layout")
        entries = [(r.cell, r.module.KIND, r.facts.sites, r.given.gds, r.given.cdl) for r in placed]
        check = build_check(entries, ref.gds, ref.cdl, run_dir / "array")
        result, note = twice(run_drc, check.gds, check.top, run_dir / "drc")
        shutil.copy(result.report, out / "drc.lyrdb")
        shutil.copy(check.gds, out / "drc.gds")
        parts = share(result.report, check, result.count)
    except CheckError as e:
        for r in placed:
            r.drc_error = str(e)
        return
    for r in placed:
        r.check = check
        r.drc_note = note
        if r.cell in check.problems:
            r.drc_error = f"your cell could not be placed in its array ({check.problems[r.cell]})"
        else:
            r.drc = parts[r.cell]


def drc_item(r: CellRun) -> tuple[float, list[str], list[str]]:
    if r.drc is None:
        raise CheckError(r.drc_error or "the DRC run did not take place")
    where = ("as the tap of a mirrored two-row array of the reference cells" if r.module.KIND == "tap" else
             "between the reference taps, beside the reference cells, in a mirrored two-row array")
    ran = [f"kit DRC: {r.drc_note}"] if r.drc_note else []
    if r.drc.count == 0:
        return 1.0, [], [f"kit DRC clean with your cell {where}"] + ran
    desc = explain.drc_descriptions(r.out / "drc.lyrdb")
    reasons = [f"The kit's DRC finds {r.drc.count} violation(s) with your cell {where}:"]
    for rule, n in sorted(r.drc.by_rule.items()):
        reasons.append(f"{rule} x{n}: {desc.get(rule) or 'see the marker database'}")
    reasons.append(f"Open drc.gds with drc.lyrdb in KLayout (Tools > Marker Browser; cell "
                   f"{r.check.arrays[r.cell].top}); {r.cell}.png shows the markers on your cell.")
    return 0.0, reasons, ran


def _port_problem(r: CellRun) -> str:
    ports = spice.read_subckt(r.given.cdl, r.cell).ports
    want = instance_ports(r.cell)
    if [p.upper() for p in ports] == [p.upper() for p in want]:
        return ""
    return (f"Your .SUBCKT {r.cell} line lists the ports {' '.join(ports)}; the handout's order is "
            f"{' '.join(want)} (rows and placers connect a cell's ports by position).")


def lvs_item(r: CellRun) -> tuple[float, list[str], list[str]]:
    reasons = []
    order = _port_problem(r)
    if order:
        reasons.append(order)
    alone = set(instance_ports(r.cell)) - set(SUPPLIES) != set()     # a cell with signal pins or wells
    blocked = _fact(r, "pins" if alone else "boundary")
    if blocked:
        raise Blocked(blocked)
    if alone:
        ports = {p.upper() for p in spice.read_subckt(r.given.cdl, r.cell).ports}
        if ports != {p.upper() for p in instance_ports(r.cell)}:
            return 0.0, reasons, []
        r.lvs, note = twice(run_lvs, r.given.gds, r.given.cdl, r.cell, r.run / "lvs", well_nets=True)
        what = "your layout alone against your schematic (wells as inner nets)"
    else:
        array = r.check.arrays.get(r.cell) if r.check is not None else None
        if array is None or array.cdl is None:
            raise CheckError(f"the array that this cell's LVS runs in could not be built ({r.drc_error or 'see DRC'})")
        r.lvs, note = twice(run_lvs, r.check.gds, array.cdl, array.top, r.run / "lvs")
        what = "your cell in the array of reference cells against their schematics and yours, by position"
    lvsdb = r.lvs.log.with_suffix(".lvsdb")
    if lvsdb.is_file():
        shutil.copy(lvsdb, r.out / f"{r.cell}.lvsdb")
    ran = [f"kit LVS: {note}"] if note else []
    if r.lvs.match and not reasons:
        return 1.0, [], [f"kit LVS matches: {what}"] + ran
    if not r.lvs.match:
        reasons.append(f"The kit's LVS of {what} does not match.")
        reasons += explain.lvs_sentences(lvsdb) if lvsdb.is_file() else []
        reasons.append(f"Open {r.cell}.lvsdb in KLayout's netlist browser to see every net and device.")
    return 0.0, reasons, ran


def extracted_netlist(r: CellRun) -> Path:
    if r.netlist is None:
        r.netlist = pex.extract(r.given.gds, r.cell, r.run / "pex", well_ports=True)
    return r.netlist


def student_netlist(r: CellRun) -> Path:
    """The student's extracted netlist, with a hint when a pin label is not a port (two pins in one net)."""
    try:
        return extracted_netlist(r)
    except CheckError as e:
        if "are not ports" not in str(e):
            raise
        raise CheckError(f"{e}. Magic keeps one name for a net that carries two pin labels: two of your pins "
                         f"may be wired into one net") from None


def function_item(r: CellRun) -> tuple[float, list[str], list[str]]:
    netlist = student_netlist(r)
    model = model_file(r.lab, r.cell)
    ins, outs, table = logic.verilog_truth_table(model, r.cell, r.run / "verilog")
    r.model = (ins, outs, table)
    corners = (TYP, SLOW)
    try:
        results = [logic.check_logic(netlist, r.cell, c, ins, outs, table, r.run / "logic" / c.name) for c in corners]
    except logic.LogicMismatch as e:
        return 0.0, [f"Your extracted cell cannot be held against the model: {e}"], []
    reasons, info = corner_reasons(
        corners, results, lambda label: f"matches the model at {label}",
        lambda label, n: f"At {label} the extracted cell differs from the model (a level reads 1 from "
                         f"{logic.HIGH_FRAC:.0%} of VDD, 0 up to {logic.LOW_FRAC:.0%}; None is in between):")
    return (0.0 if reasons else 1.0), reasons, info


def area_item(r: CellRun) -> tuple[float, list[str], list[str]]:
    r.ref.need(r.cell, "area")
    ours, ref = cell_area(r.given.gds, r.cell), r.ref.area[r.cell]
    ratio = ours / ref
    share = band(ratio, AREA_BANDS)
    info = [f"area {ours:.4g} um2, reference {ref:.4g} um2, ratio {ratio:.3f}"]
    if share == 1.0:
        return share, [], info
    return share, [f"Your cell's area is {ratio:.2f}x the reference's ({ours:.4g} um2 for {ref:.4g} um2); the "
                   f"handout's bands: {_bands_text(AREA_BANDS)}."], info


def delay_share(ours: dict[str, float], ref: dict[str, float]) -> tuple[float, str, float]:
    """(share of the points, slowest edge, its ratio): each edge against the reference's same edge, the
    greatest ratio judged."""
    if set(ours) != set(ref) or not ref:
        raise CheckError(f"the delay arcs differ from the reference's ({sorted(ours)} for {sorted(ref)})")
    ratios = {k: ours[k] / ref[k] for k in ref}
    worst = greatest(ratios.values())
    slowest = next(k for k in sorted(ratios) if ratios[k] == worst)
    return band(worst, DELAY_BANDS), slowest, worst


def delay_item(r: CellRun) -> tuple[float, list[str], list[str]]:
    r.ref.need(r.cell, "delay")
    ins, outs, table = r.model
    ours = bench.delays(extracted_netlist(r), r.cell, ins, outs, table, r.run / "delay")
    ref = r.ref.delays[r.cell]
    share, slowest, worst = delay_share(ours, ref)
    info = [f"typ corner, input ramp {bench.RAMP_S * 1e12:g} ps, load {bench.LOAD_F * 1e15:g} fF"]
    info += [f"{k}: {ours[k] * 1e12:.1f} ps, reference {ref[k] * 1e12:.1f} ps ({ours[k] / ref[k]:.3f}x)"
             for k in sorted(ref)]
    if share == 1.0:
        return share, [], info
    return share, [f"Your slowest edge ({slowest}) takes {worst:.2f}x the reference's delay; the handout's bands: "
                   f"{_bands_text(DELAY_BANDS)}."], info


def _bands_text(bands) -> str:
    return ", ".join(f"up to {lim:g}x: {share:.0%} of the points" for lim, share in bands) + ", beyond: none"


ITEMS = {"template": template_item, "drc": drc_item, "lvs": lvs_item, "function": function_item,
         "area": area_item, "delay": delay_item}


# ------------------------------------------------------------------------------------------------------------
# Running one item
# ------------------------------------------------------------------------------------------------------------

def _fact(r: CellRun, name: str) -> str:
    """Why a fact does not hold ('' when it does)."""
    if name == "boundary" and not r.facts.boundary:
        return "your cell cannot be placed in a row (see the template item: its prBoundary)"
    if name == "pins" and not r.facts.pins:
        return "a pin of your cell is not labelled as the handout asks (see the template item)"
    if name == "schematic" and r.given.cdl is None:
        return r.given.cdl_problem
    return ""


def grade_item(r: CellRun, item: Item) -> Score:
    def score(points, status, reasons, info=()):
        return Score(r.cell, item.key, item.title, points, item.points, status, list(reasons), list(info))

    if r.given.problem:
        status = "could-not-grade" if not r.given.sandbox_started else "zero"
        return score(0, status, [r.given.problem])
    for need in item.needs:
        why = _fact(r, need) if need in FACTS else ""
        if need not in FACTS:
            dep = r.scores.get(need)
            if dep is not None and dep.points < dep.max:
                why = f"it is graded only once the {dep.title} item has full points"
        if why:
            return score(0, "blocked", [f"Not graded: {why}."])
    check = r.lab.extra.get(item.key) or ITEMS[item.key]
    try:
        share, reasons, info = check(r)
    except Blocked as e:
        return score(0, "blocked", [f"Not graded: {e}."])
    except CheckError as e:
        return score(0, "could-not-grade", [f"Could not be graded: {_plain(str(e), r)}"])
    except Exception as e:                                  # an error of the grader, not of the student's work
        (r.run / f"error_{item.key}.txt").write_text(traceback.format_exc())
        return score(0, "could-not-grade", [f"Could not be graded: the grader failed on this item ({type(e).__name__}: "
                                            f"{_plain(str(e), r)}); this is not your error, tell the instructor."])
    points = round(item.points * share, 3)
    status = "full" if share == 1.0 else ("zero" if points == 0 else "partial")
    return score(points, status, reasons, info)


def _plain(text: str, r: CellRun) -> str:
    for p in (r.run, r.out):
        text = text.replace(str(p.resolve()) + "/", "").replace(str(p) + "/", "")
    return text


def prepare_cell(lab: Lab, cell: str, given: CellInput, ref: Reference, run: Path, out: Path) -> CellRun:
    """The cell's run with its template facts read (before the solution's DRC run)."""
    r = CellRun(lab, cell, given, ref, Path(run), Path(out))
    if given.gds is not None:
        try:
            r.facts = check_template(given.gds, cell, list(r.module.PINS))
        except CheckError as e:
            given.problem = f"Your layout could not be read: {_plain(str(e), r)}"
    return r


def grade_cell(r: CellRun) -> list[Score]:
    """Every item of one cell, in the lab's order (each prerequisite item comes before the items needing it)."""
    scores = []
    for item in r.lab.items_for(r.cell):
        s = grade_item(r, item)
        r.scores[item.key] = s
        scores.append(s)
    return scores
