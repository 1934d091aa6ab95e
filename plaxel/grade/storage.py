"""The write-and-hold item of a storage cell (KIND "latch"): plaxel.signoff.storage on the student's
Magic-extracted netlist at typ and slow against the Verilog model: write 0, write 1, and hold each value with
the write disabled while the data toggle. The write port is driven by the library's own driver cells and each
output loads one load cell (plaxel.signoff.storage.DRIVERS, LOAD), here the reference's cells of the lab (its
support cells), extracted by Magic once per grading run.
"""
from __future__ import annotations

from pathlib import Path

from plaxel.corners import SLOW, TYP
from plaxel.grade.items import CellRun, Reference, corner_reasons, model_file, student_netlist
from plaxel.grade.lab import Lab
from plaxel.signoff import logic, pex, storage

CORNERS = (TYP, SLOW)


def bench_cells() -> list[str]:
    """The cells the bench instantiates beside the student's: the drivers and the load."""
    return sorted({*storage.DRIVERS.values(), storage.LOAD})


def ref_netlist(ref: Reference, cell: str, run: Path) -> Path:
    """A reference cell's Magic-extracted netlist (wells as ports), extracted once a grading run."""
    if cell not in ref.netlists:
        ref.need(cell, "layout")
        ref.netlists[cell] = pex.extract(ref.gds[cell], cell, Path(run) / "pex" / cell, well_ports=True)
    return ref.netlists[cell]


def prepare(lab: Lab, ref: Reference, cell: str, run: Path, pool) -> None:
    """The drivers' and the load's netlists and the Verilog file that models them with the cell."""
    for c in bench_cells():
        ref_netlist(ref, c, run)
    ref.figures[cell, "storage"] = model_file(lab, cell, *bench_cells())


def _drivers_text(cell: str) -> str:
    by = {}
    for pin, (drv, *_rest) in storage.driver_of(cell).items():
        by.setdefault(drv, []).append(pin)
    return ", ".join(f"{drv} on {' and '.join(pins)}" for drv, pins in sorted(by.items()))


def storage_item(r: CellRun) -> tuple[float, list[str], list[str]]:
    r.ref.need(r.cell, "storage")
    verilog = r.ref.figures[r.cell, "storage"]
    nets = {r.cell: student_netlist(r), **{c: r.ref.netlists[c] for c in bench_cells()}}
    try:
        results = storage.check_cell(nets, r.cell, verilog, r.run / "storage", CORNERS)
    except logic.LogicMismatch as e:
        return 0.0, [f"Your extracted cell cannot be held against the model: {e}"], []
    how = f"driven by the library's {_drivers_text(r.cell)}, each output loaded by a {storage.LOAD}"
    reasons, info = corner_reasons(
        CORNERS, results, lambda label: f"writes 0 and 1 and holds both at {label}, {how}",
        lambda label, n: f"At {label} your extracted cell, {how}, differs from the model (a level reads 1 from "
                         f"{logic.HIGH_FRAC:.0%} of VDD, 0 up to {logic.LOW_FRAC:.0%}; None is in between) at "
                         f"{n} sample(s), the first:")
    return (0.0 if reasons else 1.0), reasons, info
