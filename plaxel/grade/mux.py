"""The function and delay items of a multiplexer: a logic cell whose select pins come in complementary pairs
(COMPLEMENTS of its intent), plx_mux2_1 and plx_mux4_1.

Function: the truth table over the vectors of vectors() (under each select code, the two pins of each pair at
opposite levels, the data inputs all 0, all 1, and each one alone at the other level), each output computed
from the cell's intent (FUNCTIONS, the Liberty function its views are written from), checked by
plaxel.signoff.logic.check_logic on the student's extracted netlist at typ and slow: a DC operating point per
vector (ideal sources) and a transient stepping through the vectors and back, in which the two pins of a pair
switch together, complementary. Under each code, each data input is at some vector the only one at its level, so
it must reach the output under its code and under no other. The table comes from the intent, not from the
library's Verilog model as in lab 1's function item: the intent states the specification's function, and the
model (views/plaxel.v) writes x on every vector outside the cells' use, which a table of levels cannot hold.
Delay: every data arc (a data input under the first select code that passes it, the other data inputs at 0)
on the delay bench of lab 1 (plaxel.grade.bench.arc_deck: an ideal RAMP_S ramp, LOAD_F, typ, 50 % to 50 %,
both input edges), against the reference's extracted cell on the same arcs; the slowest edge's ratio sets the
band (plaxel.grade.items.delay_share).
"""
from __future__ import annotations

from itertools import product
from pathlib import Path

from plaxel import CheckError
from plaxel.corners import SLOW, TYP, Corner
from plaxel.grade import bench
from plaxel.grade.items import (DELAY_BANDS, CellRun, Reference, corner_reasons, delay_share, extracted_netlist,
                               student_netlist)
from plaxel.grade.lab import Lab, cell_module
from plaxel.grade.storage import ref_netlist
from plaxel.signoff import logic, logic_switch
from plaxel.views.liberty import evaluate

CORNERS = (TYP, SLOW)


def inputs_outputs(cell: str) -> tuple[list[str], list[str]]:
    mod = cell_module(cell)
    pins = [p for p in mod.PINS if p not in ("VDD", "VSS")]
    return [p for p in pins if p not in mod.FUNCTIONS], [p for p in pins if p in mod.FUNCTIONS]


def data_inputs(cell: str) -> list[str]:
    """The inputs that are neither a select nor a select's complement."""
    pairs = logic_switch.complements(cell)
    ins, _ = inputs_outputs(cell)
    return [p for p in ins if p not in pairs and p not in pairs.values()]


def in_use(cell: str, vec: dict[str, int]) -> bool:
    """A vector in the cell's use: no complement pair equal (plaxel.signoff.logic_switch.legal)."""
    names = list(vec)
    return logic_switch.legal(tuple(vec[p] for p in names), names, logic_switch.complements(cell))


def vectors(cell: str) -> list[dict[str, int]]:
    """The vectors the function item runs: under each select code (each pair at opposite levels), the data inputs
    all at 0, all at 1, and each one alone at the other level from the rest."""
    pairs = logic_switch.complements(cell)
    ins, _ = inputs_outputs(cell)
    if not pairs or any(c not in ins or of not in ins for c, of in pairs.items()):
        raise CheckError(f"{cell}: no complementary input pairs among its inputs {ins} (COMPLEMENTS {pairs})")
    data = data_inputs(cell)
    patterns = {tuple([v] * len(data)) for v in (0, 1)}
    patterns |= {tuple(v if k == i else 1 - v for k in range(len(data))) for i in range(len(data)) for v in (0, 1)}
    found = []
    for code in product((0, 1), repeat=len(pairs)):
        sel = {}
        for (c, of), v in zip(pairs.items(), code):
            sel[of], sel[c] = v, 1 - v
        found += [{**dict(zip(data, pat)), **sel} for pat in sorted(patterns)]
    return found


def truth_table(cell: str) -> tuple[list[str], list[str], logic.TruthTable]:
    """(inputs, outputs, {vector: outputs}) over vectors(cell), each output from the cell's FUNCTIONS."""
    mod = cell_module(cell)
    ins, outs = inputs_outputs(cell)
    table = {}
    for levels in vectors(cell):
        if not in_use(cell, levels):
            raise CheckError(f"{cell}: vector {levels} is outside the cell's use")
        table[tuple(levels[p] for p in ins)] = tuple(evaluate(mod.FUNCTIONS[o], levels) for o in outs)
    return ins, outs, table


def data_arcs(cell: str, ins: list[str], outs: list[str], table) -> list[tuple[str, str, dict[str, int], bool]]:
    """(data input, output, other inputs' levels, positive) of each data input, under the first vector of the
    table (in sorted order) with that input at 0 whose output follows it."""
    found = []
    for pin in data_inputs(cell):
        i = ins.index(pin)
        for j, out in enumerate(outs):
            for vec in sorted(table):
                hi = vec[:i] + (1,) + vec[i + 1:]
                if vec[i] == 0 and hi in table and table[vec][j] != table[hi][j]:
                    found.append((pin, out, {p: vec[k] for k, p in enumerate(ins) if k != i}, table[hi][j] == 1))
                    break
            else:
                raise CheckError(f"{cell}: no select code passes {pin} to {out} in its function")
    return found


def delays(netlist: Path, cell: str, run_dir: Path, corner: Corner = TYP) -> dict[str, float]:
    """{"A0->X, A0 rise": seconds, ...}: every data arc's delay for both input edges."""
    ins, outs, table = truth_table(cell)
    return bench.delays(netlist, cell, ins, outs, table, run_dir, corner, found=data_arcs(cell, ins, outs, table))


# ------------------------------------------------------------------------------------------------------------
# The items
# ------------------------------------------------------------------------------------------------------------

def function_item(r: CellRun) -> tuple[float, list[str], list[str]]:
    netlist = student_netlist(r)
    ins, outs, table = truth_table(r.cell)
    r.model = (ins, outs, table)
    try:
        results = [logic.check_logic(netlist, r.cell, c, ins, outs, table, r.run / "function" / c.name)
                   for c in CORNERS]
    except logic.LogicMismatch as e:
        return 0.0, [f"Your extracted cell cannot be held against the function: {e}"], []
    reasons, info = corner_reasons(
        CORNERS, results, lambda label: f"gives the function on all {len(table)} vectors of the function bench at "
                                        f"{label}",
        lambda label, n: f"At {label} the extracted cell differs from the function (a level reads 1 from "
                         f"{logic.HIGH_FRAC:.0%} of VDD, 0 up to {logic.LOW_FRAC:.0%}; None is in between) in "
                         f"{n} row(s), the first:")
    return (0.0 if reasons else 1.0), reasons, info


def prepare_delay(lab: Lab, ref: Reference, cell: str, run: Path, pool) -> None:
    """The reference's delay of every data arc."""
    ref.delays[cell] = delays(ref_netlist(ref, cell, run), cell, Path(run) / "delay")


def delay_item(r: CellRun) -> tuple[float, list[str], list[str]]:
    r.ref.need(r.cell, "delay")
    ours = delays(extracted_netlist(r), r.cell, r.run / "delay")
    ref = r.ref.delays[r.cell]
    share, slowest, worst = delay_share(ours, ref)
    info = [f"typ corner, input ramp {bench.RAMP_S * 1e12:g} ps, load {bench.LOAD_F * 1e15:g} fF, each data input "
            f"under the select code that passes it"]
    info += [f"{k}: {ours[k] * 1e12:.1f} ps, reference {ref[k] * 1e12:.1f} ps ({ours[k] / ref[k]:.3f}x)"
             for k in sorted(ref)]
    if share == 1.0:
        return share, [], info
    bands = ", ".join(f"up to {lim:g}x: {s:.0%} of the points" for lim, s in DELAY_BANDS) + ", beyond: none"
    return share, [f"Your slowest edge ({slowest}) takes {worst:.2f}x the reference's delay; the handout's bands: "
                   f"{bands}."], info
