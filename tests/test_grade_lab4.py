"""Lab 4's grader on its reference and on its broken solutions (tests/cases/grader_mux_pins_swapped.patch, the
course specification's "mux data and select pins exchanged", and tests/cases/grader_lab4_*.patch).

Each broken solution is a copy of the repo with its deliberate test bug applied to plaxel/labs/lab4/reference/
(conftest.patched_repo); that folder of the copy is graded as a student's solution by this tree's grader, beside
the reference, in one grading run (module-scoped, grade_common.graded_run with its WORKERS workers). Each is
compared with the reference item by item (grade_common.check_broken): the named items lose points, the items that
need a lost item lose theirs (the exchanged pins lose Function, so Delay is not graded), every other item of both
cells keeps exactly the reference's points and status. Neither broken solution loses another item: both keep LVS
(the schematic follows the layout) and area.
Also here, without ngspice: the function bench's vectors (each data input alone under each select code), the
truth table from the cells' functions and its refusal of a vector outside the cell's use, the data arcs of the
delay item and their codes, a delay of 0 or less refused on either edge, the slowest arc judged in either order,
one corner failing while the other passes (both orders), the refusal of a cell without complementary selects,
the reference's delays from the lab's own bench, the handout (the reference's widths read from its schematics)
and the starter against the lab's definition, the reference against the library, and the imports a student's
module is flagged for (in process and through the sandbox).
"""
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from conftest import REPO
from grade_common import (by_item, check_broken, check_deliberate, check_reference_equals_library,
                          check_reference_full, check_reports, check_starter, graded_run, load_module, says, table)
from plaxel import CheckError
from plaxel.cells import CELLS
from plaxel.corners import SLOW, TYP
from plaxel.grade import bench, imports, mux, sandbox
from plaxel.grade.items import AREA_BANDS, DELAY_BANDS, delay_share
from plaxel.grade.lab import load
from plaxel.library import instance_ports
from plaxel.signoff import logic, spice
from plaxel.views.liberty import evaluate

LAB = load("lab4")
LAB4 = REPO / "plaxel" / "labs" / "lab4"
MUX2, MUX4 = "plx_mux2_1", "plx_mux4_1"

# patch -> {cell: named items that must lose points}, {cell: {item: why it loses too}}
BROKEN = {
    "grader_mux_pins_swapped": ({MUX2: {"function"}}, {}),
    "grader_lab4_tg_pmos_missing": ({MUX2: {"delay"}}, {}),
}
# Broken solutions that keep the points of their named item (listed misses; none today).
KEEPS_POINTS: set[str] = set()
# The select code that passes each data input: {data input: {select: level}}.
CODES = {MUX2: {"A0": {"S": 0}, "A1": {"S": 1}},
         MUX4: {"A0": {"S0": 0, "S1": 0}, "A1": {"S0": 1, "S1": 0}, "A2": {"S0": 0, "S1": 1},
                "A3": {"S0": 1, "S1": 1}}}


@pytest.fixture(scope="module")
def graded(tmp_path_factory):
    """The reference and every broken solution graded once, in one run."""
    return graded_run(LAB, BROKEN, tmp_path_factory.mktemp("grade4"))


def test_reference_scores_full_points(graded):
    check_reference_full(LAB, graded)


def test_reference_delays_are_the_data_arcs(graded):
    """The reference's delays come from the lab's own bench (every data arc, both edges), not from the library's
    delay bench, which would time the selects too."""
    _, ref, _, _ = graded
    for cell in LAB.cells:
        arcs = {f"{p}->X, {p} {e}" for p in mux.data_inputs(cell) for e in ("rise", "fall")}
        assert set(ref.delays[cell]) == arcs, cell
        assert all(0 < v < 1e-9 for v in ref.delays[cell].values()), ref.delays[cell]


@pytest.mark.parametrize("patch", sorted(BROKEN))
def test_broken_solution_loses_its_item_and_keeps_the_others(graded, patch):
    check_broken(LAB, graded[0], patch, BROKEN, KEEPS_POINTS)


def test_lost_items_say_why(graded):
    result, _, _, _ = graded
    swapped = by_item(result["grader_mux_pins_swapped"])
    fn = swapped[MUX2, "function"]
    assert says(fn, TYP) and says(fn, SLOW), fn.reasons
    assert "differs from the function" in fn.reasons[0]
    assert swapped[MUX2, "lvs"].points == swapped[MUX2, "lvs"].max          # LVS cannot see it
    assert swapped[MUX2, "delay"].status == "blocked" and "Function" in swapped[MUX2, "delay"].reasons[0]

    slow = by_item(result["grader_lab4_tg_pmos_missing"])[MUX2, "delay"]
    assert slow.status == "zero" and "(A1->X, A1 rise)" in slow.reasons[0], slow.reasons
    worst = float(re.search(r"takes (\d+\.\d+)x", slow.reasons[0]).group(1))
    assert worst > DELAY_BANDS[-1][0], worst
    found = [re.match(r"(A\d->X, A\d \w+): .*\((\d+\.\d+)x\)", i) for i in slow.info]
    ratios = {m.group(1): float(m.group(2)) for m in found if m}
    assert len(ratios) == 4 and all(r <= DELAY_BANDS[0][0] for k, r in ratios.items() if k != "A1->X, A1 rise")


def test_reports_written(graded):
    check_reports(LAB, graded)
    g = graded[0]["reference"]
    for cell in LAB.cells:
        for corner in mux.CORNERS:
            assert (g.out / "run" / cell / "function" / corner.name / "tran" / "deck.cir").is_file()


# ------------------------------------------------------------------ the benches, without ngspice

@pytest.mark.parametrize("cell, count", [(MUX2, 8), (MUX4, 40)])
def test_vectors_put_each_data_input_alone_under_each_code(cell, count):
    vecs = mux.vectors(cell)
    assert len(vecs) == len({tuple(sorted(v.items())) for v in vecs}) == count
    pairs = CELLS[cell].COMPLEMENTS
    assert all(v[c] != v[of] for v in vecs for c, of in pairs.items())
    data = mux.data_inputs(cell)
    codes = {tuple(v[of] for of in pairs.values()) for v in vecs}
    assert len(codes) == 2 ** len(pairs)
    for code in codes:
        under = [v for v in vecs if tuple(v[of] for of in pairs.values()) == code]
        for p in data:
            for level in (0, 1):
                assert any(v[p] == level and all(v[q] != level for q in data if q != p) for v in under), (code, p)


@pytest.mark.parametrize("cell", [MUX2, MUX4])
def test_truth_table_is_the_function(cell):
    ins, outs, table_ = mux.truth_table(cell)
    assert ins + outs == [p for p in CELLS[cell].PINS if p not in ("VDD", "VSS")]
    for vec, (x,) in table_.items():
        levels = dict(zip(ins, vec))
        selected = next(p for p, code in CODES[cell].items() if all(levels[s] == v for s, v in code.items()))
        assert x == levels[selected] == evaluate(CELLS[cell].FUNCTIONS["X"], levels)


@pytest.mark.parametrize("cell", [MUX2, MUX4])
def test_each_data_arc_runs_under_the_code_that_passes_it(cell):
    ins, outs, table_ = mux.truth_table(cell)
    arcs = mux.data_arcs(cell, ins, outs, table_)
    assert [a[0] for a in arcs] == mux.data_inputs(cell) == list(CODES[cell])
    pairs = CELLS[cell].COMPLEMENTS
    for pin, out, side, positive in arcs:
        assert out == "X" and positive
        assert {s: side[s] for s in CODES[cell][pin]} == CODES[cell][pin]
        assert all(side[c] == 1 - side[of] for c, of in pairs.items())
        assert all(side[q] == 0 for q in mux.data_inputs(cell) if q != pin)


def test_the_benches_refuse_cells_without_complementary_selects():
    for cell in ("plx_inv_1", "plx_buf_1"):
        with pytest.raises(CheckError, match="no complementary input pairs"):
            mux.vectors(cell)
    assert not mux.in_use(MUX2, {"A0": 0, "A1": 0, "S": 1, "SB": 1})
    assert mux.in_use(MUX2, {"A0": 0, "A1": 0, "S": 1, "SB": 0})


def test_the_function_deck_drives_each_pair_complementary(tmp_path):
    ins, outs, table_ = mux.truth_table(MUX4)
    sub = spice.read_subckt(REPO / "schematics" / f"{MUX4}.cdl", MUX4)
    (_, dc, _), (_, tran, _) = logic.logic_decks(sub, SLOW, ins, outs, sorted(table_))
    for body in (dc, tran):
        deck = tmp_path / "deck.cir"
        deck.write_text(f"* t\n{body}.end\n")
        logic.check_deck(deck, SLOW)
    pwl = {m.group(1): m.group(2).split() for m in re.finditer(r"^Vtr_(\w+) \S+ 0 PWL\((.*)\)$", tran, re.M)}
    for c, of in CELLS[MUX4].COMPLEMENTS.items():
        lo, hi = pwl[c], pwl[of]
        assert lo[::2] == hi[::2]                                              # the same edge times
        assert all(abs(float(a) + float(b) - SLOW.vdd) < 1e-9 for a, b in zip(lo[1::2], hi[1::2]))


def test_truth_table_refuses_a_vector_outside_the_cells_use(monkeypatch):
    legal = mux.vectors(MUX2)
    assert mux.truth_table(MUX2)[2]
    monkeypatch.setattr(mux, "vectors", lambda cell: legal + [{"A0": 0, "A1": 1, "S": 1, "SB": 1}])
    with pytest.raises(CheckError, match="outside the cell's use"):
        mux.truth_table(MUX2)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("value, refused", [(0.0, True), (-1e-12, True), (1e-15, False)])
def test_delays_refuse_a_non_positive_delay(tmp_path, monkeypatch, edge, value, refused):
    """An arc whose output crossed half VDD before its input (a delay of 0 or less) on either edge is refused;
    the least positive delay is kept."""
    def run_deck(run_dir, title, body, names, corner=None, **kw):
        return {"d_rise": 80e-12, "d_fall": 90e-12, f"d_{edge}": value}
    monkeypatch.setattr(spice, "run_deck", run_deck)
    netlist = REPO / "schematics" / f"{MUX2}.cdl"
    if refused:
        with pytest.raises(CheckError, match="crossed half VDD before"):
            mux.delays(netlist, MUX2, tmp_path)
    else:
        got = mux.delays(netlist, MUX2, tmp_path)
        assert got[f"A0->X, A0 {edge}"] == value and len(got) == 4


@pytest.mark.parametrize("failing", [TYP, SLOW])
def test_one_corner_failing_costs_the_function_and_is_named_alone(tmp_path, monkeypatch, failing):
    """The function item at typ and slow, one failing and the other passing, in both orders: no point, the
    failing corner (and only it) in the reasons, the passing one in the info."""
    good = next(c for c in mux.CORNERS if c is not failing)

    def check_logic(netlist, cell, corner, ins, outs, table_, run_dir):
        bad = corner is failing
        return logic.CornerResult(cell, corner.name, not bad, ["dc 0101 -> X = 0.6 V, reads None  MISMATCH"] if bad
                                  else ["dc 0101 -> X = 1.2 V, reads 1"])
    monkeypatch.setattr(logic, "check_logic", check_logic)
    monkeypatch.setattr(mux, "student_netlist", lambda r: tmp_path / "student.spice")
    r = SimpleNamespace(cell=MUX2, run=tmp_path, model=None)
    share, reasons, info = mux.function_item(r)
    assert share == 0.0 and r.model[0] == mux.truth_table(MUX2)[0]
    assert says(SimpleNamespace(reasons=reasons), failing) and not says(SimpleNamespace(reasons=reasons), good)
    assert reasons[1] == "dc 0101 -> X = 0.6 V, reads None" and len(reasons) == 2, reasons
    assert len(info) == 1 and f"at {good.name} " in info[0] and failing.name not in info[0], info


def test_delay_judges_the_slowest_arc_in_either_order():
    ref = {f"A{k}->X, A{k} {e}": 120e-12 for k in range(4) for e in ("rise", "fall")}
    for slow_arc in ("A0->X, A0 rise", "A3->X, A3 fall"):
        ours = dict(ref)
        ours[slow_arc] = 1.3 * 120e-12
        share, worst_key, worst = delay_share(ours, ref)
        assert (share, worst_key) == (0.5, slow_arc) and worst == pytest.approx(1.3)
    assert delay_share(ref, ref)[0] == 1.0
    with pytest.raises(CheckError, match="arcs differ"):
        delay_share({"A0->X, A0 rise": 1e-10}, ref)


# ------------------------------------------------------------------ the lab's files

def test_reference_equals_the_library():
    check_reference_equals_library(LAB, "ref4")


def test_starter_has_every_cell_with_the_handout_ports():
    check_starter(LAB4, LAB.cells)


def test_handout_states_the_lab_definition():
    text = (LAB4 / "README.md").read_text()
    flat = " ".join(text.split())
    cells = {r[0]: r for r in table(text, "| cell | what it does |")}
    assert set(cells) == set(LAB.cells)
    for cell in LAB.cells:
        assert cells[cell][2].split() == list(CELLS[cell].PINS), cell
        assert cells[cell][3].split() == instance_ports(cell), cell
    points = {r[0]: int(r[1]) for r in table(text, "| item | points |")}
    assert points == {i.title: i.points for i in LAB.items}
    bands = {r[0].split(" (")[0]: r[1:] for r in table(text, "| item | full points |")}
    for name, limits in (("Area", AREA_BANDS), ("Delay", DELAY_BANDS)):
        (l1, _), (l2, _) = limits
        assert bands[name] == [f"up to {l1:.2f}x", f"up to {l2:.2f}x", f"beyond {l2:.2f}x"]
    assert f"plx_mux2_1: {len(mux.vectors(MUX2))} vectors" in flat and f"plx_mux4_1: {len(mux.vectors(MUX4))})" in flat
    assert f"{logic.VECTOR_PERIOD_S * 1e9:g} ns a vector" in flat
    assert f"an ideal {bench.RAMP_S * 1e12:g} ps input ramp" in flat and f"a {bench.LOAD_F * 1e15:g} fF load" in flat
    assert "A0 under S = 0, A1 under S = 1" in flat and "A0 to A3 under (S1, S0) = (0, 0) to (1, 1)" in flat
    assert f"python -m plaxel grade {LAB.name} MY_SOLUTION --out OUT" in text


def _pass_widths(cell: str) -> dict[tuple[str, str], float]:
    """(device kind, the net it passes from) -> W in um of every transmission-gate device of the reference's
    schematic: a device between two signal nets (neither a rail), written output first."""
    sub = (LAB.reference / f"{cell}.cdl").read_text()
    found = {}
    for line in spice.logical_lines(sub):
        words = line.split()
        if not words[0].upper().startswith("M"):
            continue
        _, out, _, src, _, model, *params = words
        if {out, src} & {"VDD", "VSS"}:
            continue
        size = dict(p.split("=") for p in params)
        assert size["l"] == "0.13u", line
        found[model.split("_")[-1], src] = float(size["w"].rstrip("u"))
    return found


def test_handout_states_the_reference_widths():
    """The transmission gates' widths the handout states, read from the reference's schematics: one NMOS width,
    the usual PMOS width, and the PMOS of plx_mux4_1 narrower than it, by the net each passes."""
    flat = " ".join((LAB4 / "README.md").read_text().split())
    widths = {c: _pass_widths(c) for c in LAB.cells}
    every = [(kind, w) for c in LAB.cells for (kind, _), w in widths[c].items()]
    (nmos,) = {w for kind, w in every if kind == "nmos"}
    pmos = max(w for kind, w in every if kind == "pmos")
    assert f"(NMOS {nmos:.2f} um, PMOS {pmos:.2f} um, L 0.13 um;" in flat
    assert all(w == pmos for (kind, _), w in widths[MUX2].items() if kind == "pmos")
    narrow = {}
    for (kind, src), w in widths[MUX4].items():
        if kind == "pmos" and w != pmos:
            narrow.setdefault(w, []).append(src)
    ((w, nets),) = narrow.items()
    assert f"there the PMOS passing {', '.join(sorted(nets)[:-1])} and {sorted(nets)[-1]} are {w:.2f} um wide" in flat


def test_lab_definition():
    assert [(i.key, i.points) for i in LAB.items] == [("template", 2), ("drc", 3), ("lvs", 3), ("function", 3),
                                                      ("area", 2), ("delay", 2)]
    assert {CELLS[c].KIND for c in LAB.cells} == {k for i in LAB.items for k in i.kinds} == {"logic"}
    assert set(LAB.extra) == {"function", "delay"} and set(LAB.prepare) == {"delay"}


# ------------------------------------------------------------------ the modules a student's module may import

STUDENT = {
    "plan": "from plaxel.cells import mux4_plan as P\n",
    "plan_names": "from plaxel.cells.mux4_plan import TOP, RUN\n",
    "tgate": "from plaxel.cells import tgate\n",
    "cells": "from plaxel.cells import CELLS\n",
    "dotted": "import plaxel.cells.plx_inv_1\n",
    "package": "from plaxel import cells\n",
    "at_run_time": "import importlib\nPLAN = importlib.import_module('plaxel.cells.mux4_plan').plan\n",
    "allowed": "from plaxel.cells.draw import cont, frame, pin, rect\nfrom plaxel.cells import draw\n"
               "from plaxel.rules import RULES as R\nfrom plaxel import template as T\n",
}
FLAGGED = {"plan": ["plaxel.cells.mux4_plan"], "plan_names": ["plaxel.cells.mux4_plan"],
           "tgate": ["plaxel.cells.tgate"], "cells": ["plaxel.cells.CELLS"], "dotted": ["plaxel.cells.plx_inv_1"],
           "package": ["plaxel.cells"], "at_run_time": ["plaxel.cells.mux4_plan"], "allowed": []}


def _student(folder: Path, head: str) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{MUX2}.py").write_text(f"import gdstk\n{head}\ndef draw():\n    return gdstk.Cell({MUX2!r})\n")
    return folder


@pytest.mark.parametrize("name", sorted(STUDENT))
def test_imports_beyond_the_allowed_helpers_are_flagged(tmp_path, name):
    """Anything under plaxel.cells but plaxel.cells.draw (the plan, the transmission-gate helpers, CELLS, a
    finished cell, the package, an import at run time) is flagged; the allowed helpers are not."""
    folder = _student(tmp_path / name, STUDENT[name])
    mod = load_module(folder / f"{MUX2}.py", f"student_{name}")
    assert imports.library_imports(mod, folder) == FLAGGED[name]


def test_a_sandboxed_module_importing_the_plan_is_flagged(tmp_path):
    """Through the sandbox, as the grader runs it: the module that imports mux4_plan draws its cell and is
    flagged; one that imports only the allowed helpers is not."""
    folder = _student(tmp_path / "solution", STUDENT["plan"])
    run = sandbox.run_module(f"{MUX2}.py", MUX2, folder, tmp_path / "run", tmp_path / "out" / f"{MUX2}.gds")
    assert run.gds is not None and run.imported == ["plaxel.cells.mux4_plan"], run
    clean = _student(tmp_path / "clean", STUDENT["allowed"])
    run = sandbox.run_module(f"{MUX2}.py", MUX2, clean, tmp_path / "run_clean", tmp_path / "out2" / f"{MUX2}.gds")
    assert run.gds is not None and run.imported == [], run


def test_broken_solutions_say_they_are_deliberate_test_bugs():
    check_deliberate(BROKEN)
