"""Lab 2's grader on its reference and on its broken solutions (tests/cases/grader_lab2_*.patch).

Each broken solution is a copy of the repo with its deliberate test bug applied to plaxel/labs/lab2/reference/
(conftest.patched_repo); that folder of the copy is graded as a student's solution by this tree's grader, beside
the reference, in one grading run (module-scoped, WORKERS workers). Each is compared with the reference item by
item: the named items lose points, the items that need a lost item (the lab's `needs`) lose theirs, the stated
consequences lose theirs, every other item keeps exactly the reference's points and status.
Also here: the critical-charge figures of that run (the reference's and the broken solutions'), the handout and
the starter against the lab's definition, the reference against the library, the critical-charge bands at their
limits and the lower corner judged in either order, a prepare step that fails (its items cannot be graded) and
lab 1's definition left as it was.

The Verilog model: views/plaxel.v once it holds plx_cfgbit; until then the lab is given the model written from
the plx_cfgbit Liberty fixture (tests/latch_common.py), as tests/test_storage_logic.py uses.
"""
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import REPO, pool_size
from grade_common import (broken_solution, by_item, check_broken, check_reference_full, check_reports, check_starter,
                          load_module, shapes, table as _table)
from plaxel import CheckError
from plaxel.cells import CELLS
from plaxel.grade import qcrit as gq
from plaxel.grade import storage as gs
from plaxel.grade.items import AREA_BANDS, Reference, model_file
from plaxel.grade.lab import load
from plaxel.grade.run import grade
from plaxel.library import instance_ports
from plaxel.seu import deck, qcrit
from plaxel.seu.storage import Case
from plaxel.signoff import logic, storage

LAB = load("lab2")
LAB2 = REPO / "plaxel" / "labs" / "lab2"
CELL = "plx_cfgbit"
WORKERS = pool_size()            # the cores over the pytest-xdist workers

# patch -> {cell: named items that must lose points}, {cell: {item: why it loses too}}
BROKEN = {
    "grader_lab2_cross_coupling_broken": ({CELL: {"lvs", "storage"}}, {CELL: {
        "qcrit": "the gate left on a net of its own leaves a storage node between the levels on the bench"}}),
    "grader_lab2_access_weak_slow": ({CELL: {"storage"}}, {CELL: {
        "area": "the longer access gates need an eighth site (8/7 = 1.14x the reference's area)"}}),
    "grader_lab2_storage_drain_smaller": ({CELL: {"qcrit"}}, {}),
}
# Broken solutions that keep the points of their named item (listed misses; none today).
KEEPS_POINTS: set[str] = set()


def views_model_holds_cell() -> bool:
    try:
        logic.module_ports(REPO / "views" / "plaxel.v", CELL)
        return True
    except CheckError:
        return False


@pytest.fixture(scope="module")
def graded(tmp_path_factory):
    """The reference and every broken solution graded once, in one run."""
    base = tmp_path_factory.mktemp("grade2")
    with ThreadPoolExecutor(WORKERS) as pool:
        folders = list(pool.map(lambda patch: broken_solution(LAB, patch, base), BROKEN))
    out = base / "out"
    lines = []
    with pytest.MonkeyPatch.context() as mp:
        if not views_model_holds_cell():
            from latch_common import merged_verilog
            mp.setattr(LAB, "models", merged_verilog(base / "model")[1])
        result, ref = grade("lab2", [LAB.reference, *folders], out, workers=WORKERS, say=lines.append)
    return {g.name: g for g in result}, ref, out, "\n".join(lines)


def test_reference_scores_full_points(graded):
    check_reference_full(LAB, graded)


@pytest.mark.parametrize("patch", sorted(BROKEN))
def test_broken_solution_loses_its_item_and_keeps_the_others(graded, patch):
    check_broken(LAB, graded[0], patch, BROKEN, KEEPS_POINTS)


def _corner_says(score, corner) -> bool:
    return any(r.startswith(f"At {corner.name} ") for r in score.reasons)


def test_lost_items_say_why(graded):
    """Words a student can act on, and each item lost for the fault its patch plants."""
    result, _, _, _ = graded
    typ, slow = gs.CORNERS
    cut = by_item(result["grader_lab2_cross_coupling_broken"])
    assert "does not match" in " ".join(cut[CELL, "lvs"].reasons)
    assert _corner_says(cut[CELL, "storage"], typ) and _corner_says(cut[CELL, "storage"], slow)
    assert cut[CELL, "qcrit"].status == "could-not-grade"
    assert "cannot decide" in cut[CELL, "qcrit"].reasons[0] and "see LVS" in cut[CELL, "qcrit"].reasons[0]

    weak = by_item(result["grader_lab2_access_weak_slow"])
    write = weak[CELL, "storage"]
    assert _corner_says(write, slow) and not _corner_says(write, typ), write.reasons     # the slow corner alone
    assert any(f"at {typ.name}" in i for i in write.info)
    assert any(re.search(r"step \d+ \(write [01]\):", r) for r in write.reasons), write.reasons
    assert weak[CELL, "area"].status == "partial" and "1.14x" in weak[CELL, "area"].reasons[0]

    small = by_item(result["grader_lab2_storage_drain_smaller"])[CELL, "qcrit"]
    points = next(i.points for i in LAB.items if i.key == "qcrit")
    assert small.status == "partial" and small.points == points * gq.QCRIT_BANDS[1][1]
    assert "least critical charge" in small.reasons[0] and "at least 0.95x" in small.reasons[0]


def test_critical_charge_figures(graded):
    """Each corner's least critical charge is a bisected number in its 1 % bracket; the reference's least is a
    hit on a storage node; the narrowed pull-up lowers Q's n-hit figure into the partial band at both corners, and
    the weak access devices (off during the strike) leave it within the full band."""
    result, ref, _, _ = graded
    ours = ref.figures[CELL, "qcrit"]
    assert sorted(ours) == sorted(c.name for c in gq.CORNERS)
    for r in ours.values():
        assert isinstance(r.qcrit, qcrit.Qcrit)
        assert r.qcrit.hi_fc / r.qcrit.lo_fc <= 1 + qcrit.BRACKET_REL + 1e-9
        assert r.case.node in CELLS[CELL].STORAGE_NODES
    small = by_item(result["grader_lab2_storage_drain_smaller"])[CELL, "qcrit"]
    ratios = [float(m) for m in re.findall(r"ratio (\d\.\d+)", " ".join(small.info))]
    assert len(ratios) == len(gq.CORNERS) and all(gq.QCRIT_BANDS[1][0] < x < gq.QCRIT_BANDS[0][0] for x in ratios)
    assert all("(Q=1 n-hit" in i.split("your least critical charge")[1].split(", the reference")[0] for i in small.info)
    weak = by_item(result["grader_lab2_access_weak_slow"])[CELL, "qcrit"]
    ratios = [float(m) for m in re.findall(r"ratio (\d\.\d+)", " ".join(weak.info))]
    assert len(ratios) == len(gq.CORNERS) and all(x >= gq.QCRIT_BANDS[0][0] for x in ratios)


def test_reports_written(graded):
    check_reports(LAB, graded)


# ------------------------------------------------------------------ the lab's files

def test_reference_equals_the_library():
    assert (LAB.reference / f"{CELL}.py").read_text() == (REPO / "plaxel" / "cells" / f"{CELL}.py").read_text()
    for cell in (CELL, *LAB.support):
        assert (LAB.reference / f"{cell}.cdl").read_text() == (REPO / "schematics" / f"{cell}.cdl").read_text(), cell
    for cell in LAB.support:
        mod = load_module(LAB.reference / f"{cell}.py", f"ref_{cell}")
        assert shapes(mod.draw()) == shapes(CELLS[cell].draw()), cell


def test_starter_has_the_cell_with_the_handout_ports():
    check_starter(LAB2, [CELL])


def test_handout_states_the_lab_definition():
    text = (LAB2 / "README.md").read_text()
    flat = " ".join(text.split())
    cells = {r[0]: r for r in _table(text, "| cell | what it does |")}
    assert set(cells) == set(LAB.cells)
    assert cells[CELL][2].split() == list(CELLS[CELL].PINS)
    assert cells[CELL][3].split() == instance_ports(CELL)
    points = {r[0]: int(r[1]) for r in _table(text, "| item | points |")}
    assert points == {i.title: i.points for i in LAB.items}
    bands = {r[0].split(" (")[0]: r[1:] for r in _table(text, "| item | full points |")}
    (a1, _), (a2, _) = AREA_BANDS
    assert bands["Area"] == [f"up to {a1:.2f}x", f"up to {a2:.2f}x", f"beyond {a2:.2f}x"]
    (q1, s1), (q2, s2) = gq.QCRIT_BANDS
    assert (s1, s2) == (1.0, 0.5)
    assert bands["Critical charge"] == [f"at least {q1:.2f}x", f"at least {q2:.2f}x", f"below {q2:.2f}x"]
    # The benches' figures, read from their modules.
    assert f"in steps of {storage.STEP_S * 1e9:g} ns" in flat
    drivers = storage.DRIVERS
    assert f"D and DB each driven by the library's {drivers['data']} and WE by its {drivers['enable']}" in flat
    assert drivers["complement"] == drivers["data"]
    assert f"Q and QB each loading a {storage.LOAD}" in flat and gq.LOAD == storage.LOAD
    assert f"between {qcrit.QMIN_FC:g} and {qcrit.QMAX_FC:g} fC until the bracket is within {qcrit.BRACKET_REL:.0%}"\
        .replace("%", " %") in flat
    assert f"{(deck.T_JUDGE_S - deck.T_INJECT_S) * 1e9:g} ns after the strike began" in flat
    low, high = 0.5 - qcrit.LEVEL_MARGIN, 0.5 + qcrit.LEVEL_MARGIN
    assert f"a low at most {low:.0%} of VDD, a high at least {high:.0%}".replace("%", " %") in flat
    assert f"counts as {qcrit.QMAX_FC:g} fC" in flat and f"with {qcrit.QMIN_FC:g} fC, does not hold" in flat
    assert f"python -m plaxel grade {LAB.name} MY_SOLUTION --out OUT" in text


# ------------------------------------------------------------------ bands, the lower corner, the gates

def test_qcrit_bands_at_and_just_past_each_limit():
    step = 1e-6
    (lim1, share1), (lim2, share2) = gq.QCRIT_BANDS
    assert gq.band_at_least(2.0, gq.QCRIT_BANDS) == share1
    assert gq.band_at_least(lim1, gq.QCRIT_BANDS) == share1
    assert gq.band_at_least(lim1 - step, gq.QCRIT_BANDS) == share2
    assert gq.band_at_least(lim2, gq.QCRIT_BANDS) == share2
    assert gq.band_at_least(lim2 - step, gq.QCRIT_BANDS) == 0.0


def _result(corner: str, q) -> qcrit.Result:
    return qcrit.Result(CELL, corner, Case("Q", 1, 1, "n"), q, (), Path("."))


def test_qcrit_judges_the_lower_corner_in_either_order():
    typ, slow = (c.name for c in gq.CORNERS)
    ref = {typ: _result(typ, qcrit.Qcrit(29.9, 30.0)), slow: _result(slow, qcrit.Qcrit(19.9, 20.0))}
    low_typ = {typ: _result(typ, qcrit.Qcrit(23.9, 24.0)), slow: _result(slow, qcrit.Qcrit(19.9, 20.0))}    # 0.80x
    low_slow = {typ: _result(typ, qcrit.Qcrit(29.9, 30.0)), slow: _result(slow, qcrit.Qcrit(15.9, 16.0))}   # 0.80x
    for ours, corner in ((low_typ, typ), (low_slow, slow)):
        share, judged, worst = gq.qcrit_share(ours, ref)
        assert (share, judged) == (0.5, corner) and worst == pytest.approx(0.8)
    assert gq.qcrit_share(ref, ref)[0] == 1.0
    never = {typ: _result(typ, qcrit.AboveRange(qcrit.QMAX_FC)), slow: ref[slow]}      # counts as Qmax
    share, judged, worst = gq.qcrit_share(never, ref)
    assert (share, judged, worst) == (1.0, slow, 1.0)
    with pytest.raises(CheckError, match="corners differ"):
        gq.qcrit_share({typ: ref[typ]}, ref)


def test_a_reference_without_a_figure_cannot_be_graded_against():
    ref = Reference(area={CELL: 1.0})
    with pytest.raises(CheckError, match="has no qcrit"):
        ref.need(CELL, "qcrit")
    ref.failed[CELL, "qcrit"] = "the bench could not decide"
    with pytest.raises(CheckError, match="could not decide"):
        ref.need(CELL, "qcrit")
    ref.need(CELL, "area")                                  # another item of the cell is not blocked by it
    assert list(ref.all_problems()) == [f"{CELL} (qcrit)"]


def test_the_storage_model_must_hold_every_cell_of_the_bench(tmp_path):
    from plaxel.grade.lab import Lab
    lab = Lab("lab2", "t", LAB.cells, LAB.items, models=tmp_path / "none.v")
    if not views_model_holds_cell():
        with pytest.raises(CheckError, match="plx_cfgbit"):
            model_file(lab, CELL, *gs.bench_cells())
    only = tmp_path / "only.v"
    only.write_text("module plx_cfgbit (D, DB, WE, Q, QB);\n  input D, DB, WE;\n  output Q, QB;\nendmodule\n")
    lab.models = only
    if not views_model_holds_cell():
        with pytest.raises(CheckError, match="holds every one"):
            model_file(lab, CELL, *gs.bench_cells())
        assert model_file(lab, CELL) == only


def test_a_prepare_step_that_fails_leaves_its_item_ungraded(tmp_path):
    """The reference taken in, then a prepare step that raises: the reason is kept, the item cannot be graded
    against it and the other items of the cell still can."""
    from concurrent.futures import ThreadPoolExecutor as Pool
    from plaxel.grade.lab import Item, Lab
    from plaxel.grade.run import prepare_reference

    def broken(lab, ref, cell, run, pool):
        raise CheckError("planted: no figure")

    def crashing(lab, ref, cell, run, pool):
        raise ValueError("planted crash")
    items = tuple(Item(k, k, 2, ("latch",)) for k in ("area", "storage", "qcrit"))
    lab = Lab("lab2", "t", LAB.cells, items, support=LAB.support, prepare={"storage": crashing, "qcrit": broken})
    with Pool(WORKERS) as pool:
        ref = prepare_reference(lab, tmp_path, pool)
    assert not ref.problems
    assert ref.failed == {(CELL, "qcrit"): "planted: no figure",
                          (CELL, "storage"): "the grader failed (ValueError: planted crash)"}
    assert "planted crash" in (tmp_path / CELL / "error_storage.txt").read_text()
    assert set(ref.gds) == {CELL, *LAB.support}
    ref.need(CELL, "area")
    with pytest.raises(CheckError, match="planted"):
        ref.need(CELL, "qcrit")
    with pytest.raises(CheckError, match="prepare steps for no item"):
        Lab("lab2", "t", LAB.cells, lab.items[:1], prepare={"qcrit": broken})


def test_lab1_keeps_its_definition():
    lab1 = load("lab1")
    assert lab1.support == () and lab1.prepare == {}
    assert [(i.key, i.points) for i in lab1.items] == [("template", 2), ("drc", 3), ("lvs", 3), ("function", 3),
                                                       ("area", 2), ("delay", 2), ("tie", 2)]
    assert all(i.kinds for i in LAB.items) and {k for i in LAB.items for k in i.kinds} == {CELLS[CELL].KIND}


def test_broken_solutions_say_they_are_deliberate_test_bugs():
    for patch in BROKEN:
        assert (REPO / "tests" / "cases" / f"{patch}.patch").read_text().startswith("# Deliberate test bug"), patch
