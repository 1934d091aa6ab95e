"""The pass and isolate items of a switch cell (KIND "switch", plx_tgsw): the bench of
plaxel.grade.switch_bench on the student's Magic-extracted netlist at typ and slow, its control pins driven by
the lab's reference configuration bit written through its write port by the library's drivers, the bench's
cells taken from the lab's reference folder (its support cells) and extracted by Magic once per grading run.
Pass: with the bit at 1, the output follows the data input, both edges, against the load. Isolate: with the bit
at 0, the output keeps the level the load sets while the data input toggles.
"""
from __future__ import annotations

from pathlib import Path

from plaxel.corners import SLOW, TYP
from plaxel.grade import switch_bench as sb
from plaxel.grade.items import CellRun, Reference, corner_reasons, student_netlist
from plaxel.grade.lab import Lab
from plaxel.grade.storage import ref_netlist
from plaxel.signoff import logic, logic_switch

CORNERS = (TYP, SLOW)
SAYS = {"pass": "with the bit at 1 the output follows the data input, both edges, against the load",
        "isolate": "with the bit at 0 the output keeps the load's level while the data input toggles"}


def prepare(key: str):
    """The prepare step of item `key`: the netlists of the bench's cells (the bit, its drivers, the data driver
    and the load), extracted once whichever item asks first."""
    def step(lab: Lab, ref: Reference, cell: str, run: Path, pool) -> None:
        for c in sb.bench_cells():
            ref_netlist(ref, c, run)
        ref.figures[cell, key] = tuple(sb.bench_cells())
    return step


def _how(cell: str) -> str:
    r = sb.roles(cell)
    return (f"{r.control} and {r.complement} driven by the reference {sb.BIT}'s {r.bit_out} and {r.bit_comp}, "
            f"the bit written by the library's drivers; {r.data} driven by a {sb.SOURCE}; {r.out} loading a "
            f"{sb.LOAD} and tied through {sb.HOLD_R_OHM / 1e3:g} kOhm to the hold level H")


def _item(r: CellRun, name: str) -> tuple[float, list[str], list[str]]:
    r.ref.need(r.cell, name)
    nets = {r.cell: student_netlist(r), **{c: r.ref.netlists[c] for c in sb.bench_cells()}}
    try:
        results = sb.check_cell(nets, r.cell, name, r.run / "switch", CORNERS)
    except logic.LogicMismatch as e:
        return 0.0, [f"Your extracted cell cannot be put on the bench: {e}"], []
    bound = (f"; at a step where neither the bit nor H changed in it or the step before, Y within "
             f"{logic_switch.ISOLATION_FRAC:.1%} of VDD of H's rail" if name == "isolate" else "")
    reasons, info = corner_reasons(
        CORNERS, results, lambda label: f"{SAYS[name]} at {label}",
        lambda label, n: f"At {label}, {_how(r.cell)}, your extracted cell does not meet '{SAYS[name]}' (a level "
                         f"reads 1 from {logic.HIGH_FRAC:.0%} of VDD, 0 up to {logic.LOW_FRAC:.0%}; None is in "
                         f"between{bound}) at {n} sample(s), the first:")
    return (0.0 if reasons else 1.0), reasons, info


def pass_item(r: CellRun) -> tuple[float, list[str], list[str]]:
    return _item(r, "pass")


def isolate_item(r: CellRun) -> tuple[float, list[str], list[str]]:
    return _item(r, "isolate")
