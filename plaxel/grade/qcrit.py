"""The critical-charge item of a storage cell: the least critical charge of the student's extracted cell against
the reference's, at each corner.

The charge-injection bench of plaxel.seu.qcrit runs on the Magic-extracted netlist (wells tied as in a row, each
output loading the reference's extracted plx_inv_1, the write port held off): for every storage node of the cell's
intent, in each stored state, an n-hit when the node is high and a p-hit when it is low, the critical charge
bisected on Qcoll over the bench's search range to its 1 % bracket (plaxel.seu.qcrit: steps_for, replay). The
course's LET sweep is not run here (the bench's report runs it on the library's cell); the bisection alone
decides the figure. The least over the cases at each corner (plaxel.seu.qcrit.least) is compared with the
reference's least at the same corner; the lower of the two ratios sets the share of the points (QCRIT_BANDS).
A node that never flips within the range counts as the range's top (a lower bound of its ratio); a cell that
flips with no charge, or at the range's bottom, does not hold its value and scores zero.
"""
from __future__ import annotations

from pathlib import Path

from plaxel import CheckError
from plaxel.corners import SLOW, TYP, Corner
from plaxel.figures import least as least_value
from plaxel.grade.items import RATIO_EPS, CellRun, Reference, student_netlist
from plaxel.grade.lab import Lab, cell_module
from plaxel.grade.storage import ref_netlist
from plaxel.seu import qcrit
from plaxel.seu.netlist import Bench, prepare as prepare_bench
from plaxel.seu.storage import Case, from_intent

CORNERS = (TYP, SLOW)
LOAD = "plx_inv_1"                 # the load cell of the bench (plaxel.seu.netlist.LOAD_PORTS)
# (least ratio to the reference, share of the points): the first whose limit the ratio reaches; below the last: zero.
QCRIT_BANDS = ((0.95, 1.0), (0.70, 0.5))


def band_at_least(ratio: float, bands) -> float:
    """The share of an item's points for a ratio where more is better (1.0 = the reference's figure)."""
    for limit, share in bands:
        if ratio >= limit - RATIO_EPS:
            return share
    return 0.0


def bisect(b: Bench, corner: Corner, case: Case, run_dir: Path) -> qcrit.Result:
    """One case's critical charge by the bench's bisection (no LET sweep)."""
    steps = qcrit.steps_for(qcrit.QMIN_FC, qcrit.QMAX_FC)
    lines = qcrit.run_charges(b, corner, case, run_dir, steps, [])
    try:
        q = qcrit.replay(lines, qcrit.verdicts(b, corner, case), qcrit.QMIN_FC, qcrit.QMAX_FC, steps)
    except CheckError as exc:
        raise type(exc)(f"{case.label} at {corner.name}: {exc}") from None
    return qcrit.Result(b.cell.name, corner.name, case, q, (), Path(run_dir))


def least_by_corner(b: Bench, run: Path, mapper=map) -> dict[str, qcrit.Result]:
    """{corner name: the case with the least critical charge} over every case at each corner."""
    jobs = [(c, k) for c in CORNERS for k in b.cell.cases()]
    results = list(mapper(lambda job: bisect(b, job[0], job[1], Path(run) / job[0].name / f"{job[1].node}_"
                                             f"{job[1].bit}"), jobs))
    return {c.name: qcrit.least([r for r in results if r.corner == c.name]) for c in CORNERS}


def bench_for(cell: str, netlist: Path, load: Path) -> Bench:
    return prepare_bench(from_intent(cell_module(cell)), netlist, load, LOAD)


def prepare(lab: Lab, ref: Reference, cell: str, run: Path, pool) -> None:
    """The reference's least critical charge at each corner (its cases shared out to the pool)."""
    b = bench_for(cell, ref_netlist(ref, cell, run), ref_netlist(ref, LOAD, run))
    found = least_by_corner(b, Path(run) / "bench", pool.map)
    above = [c for c, r in found.items() if not isinstance(r.qcrit, qcrit.Qcrit)]
    if above:
        raise CheckError(f"the reference's least critical charge at {', '.join(above)} is above the bench's range "
                         f"({qcrit.QMAX_FC:g} fC): no ratio can be taken to it")
    ref.figures[cell, "qcrit"] = found


def _fc(r: qcrit.Result) -> float:
    """The figure compared: the critical charge, or the range's top for a node that never flipped."""
    return r.qcrit.fc if isinstance(r.qcrit, qcrit.Qcrit) else r.qcrit.qmax_fc


def qcrit_share(ours: dict[str, qcrit.Result], ref: dict[str, qcrit.Result]) -> tuple[float, str, float]:
    """(share of the points, the corner judged, its ratio): each corner's least against the reference's least at
    that corner, the lower ratio judged."""
    if set(ours) != set(ref) or not ref:
        raise CheckError(f"the corners differ from the reference's ({sorted(ours)} for {sorted(ref)})")
    ratios = {c: _fc(ours[c]) / _fc(ref[c]) for c in ref}
    worst = least_value(ratios.values())
    corner = next(c for c in sorted(ratios) if ratios[c] == worst)
    return band_at_least(worst, QCRIT_BANDS), corner, worst


def _text(r: qcrit.Result) -> str:
    return f"{r.qcrit} fC ({r.case.label})"


def qcrit_item(r: CellRun) -> tuple[float, list[str], list[str]]:
    r.ref.need(r.cell, "qcrit")
    ref = r.ref.figures[r.cell, "qcrit"]
    b = bench_for(r.cell, student_netlist(r), r.ref.netlists[LOAD])
    try:
        ours = least_by_corner(b, r.run / "qcrit")
    except qcrit.NotHolding as e:
        return 0.0, [f"Your extracted cell does not keep its stored value on the charge-injection bench ({e}); "
                     f"a cell that does not hold has no critical charge."], []
    except qcrit.IntermediateLevel as e:
        raise CheckError(f"the charge-injection bench cannot decide whether your cell flipped: {e}. A storage node "
                         f"between the levels can mean that an inverter's input is not connected (see LVS)") from None
    share, corner, worst = qcrit_share(ours, ref)
    info = [f"{c}: your least critical charge {_text(ours[c])}, the reference's {_text(ref[c])}, ratio "
            f"{_fc(ours[c]) / _fc(ref[c]):.3f}" for c in (k.name for k in CORNERS)]
    if share == 1.0:
        return share, [], info
    bands = ", ".join(f"at least {lim:g}x: {s:.0%} of the points" for lim, s in QCRIT_BANDS) + ", below: none"
    return share, [f"At {corner} your cell's least critical charge is {worst:.2f}x the reference's "
                   f"({_text(ours[corner])} for {_text(ref[corner])}); the handout's bands: {bands}."], info
