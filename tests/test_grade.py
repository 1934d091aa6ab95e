"""The grader on lab 1's reference and on its broken solutions (tests/cases/grader_lab1_*.patch).

Each broken solution is a copy of the repo with its deliberate test bug applied to plaxel/labs/lab1/reference/
(conftest.patched_repo); that folder of the copy is graded as a student's solution by this tree's grader, beside
the reference, in one grading run (module-scoped, the gradings in parallel). Each is compared with the
reference item by item: the named items lose points, the items that need a lost item (the lab's `needs`) lose
theirs, the stated consequences lose theirs, every other item keeps exactly the reference's points.
Also here: the handout and the starter against the lab's definition, the reference's schematics against
schematics/, the bands at their limits, the report files.
"""
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import REPO
from grade_common import broken_solution, by_item, check_broken, check_reports, table as _table
from plaxel import CheckError
from plaxel.cells import CELLS
from plaxel.grade.items import AREA_BANDS, DELAY_BANDS, band, delay_share
from plaxel.grade.lab import load
from plaxel.grade.run import grade
from plaxel.library import instance_ports

LAB = load("lab1")
LAB1 = REPO / "plaxel" / "labs" / "lab1"

# patch -> {cell: named items that must lose points}, {cell: {item: why it loses too}}
BROKEN = {
    "grader_lab1_inv_pins_swapped": ({"plx_inv_1": {"lvs", "function"}}, {}),
    "grader_lab1_buf_second_stage_missing": ({"plx_buf_1": {"function"}}, {}),
    "grader_lab1_tie_output_on_rail": ({"plx_tiehi": {"tie"}}, {"plx_tiehi": {
        "lvs": "HI and VDD are one net: no schematic joins two ports with a wire",
        "function": "Magic keeps one name for the merged net, so the extracted cell lacks the port VDD"}}),
    "grader_lab1_spacing_under_rule": ({"plx_inv_1": {"drc"}}, {}),
    "grader_lab1_pin_label_missing": ({"plx_tap": {"template"}}, {}),
    "grader_lab1_cell_too_narrow": ({"plx_inv_1": {"drc", "template"}}, {}),
}
# Broken solutions that keep the points of their named item (listed misses; none today).
KEEPS_POINTS: set[str] = set()


@pytest.fixture(scope="module")
def graded(tmp_path_factory):
    """The reference and every broken solution graded once, in one run."""
    base = tmp_path_factory.mktemp("grade")
    with ThreadPoolExecutor(len(BROKEN)) as pool:
        folders = list(pool.map(lambda patch: broken_solution(LAB, patch, base), BROKEN))
    out = base / "out"
    lines = []
    result, ref = grade("lab1", [LAB.reference, *folders], out, say=lines.append)
    return {g.name: g for g in result}, ref, out, "\n".join(lines)


def test_reference_scores_full_points(graded):
    result, ref, _, _ = graded
    assert not ref.problems, ref.problems
    g = result["reference"]
    missed = [(s.cell, s.item, s.status, s.reasons) for s in g.scores if s.points != s.max]
    assert not missed, missed
    assert g.total == g.max == LAB.max_points()
    assert {s.cell for s in g.scores} == set(LAB.cells)


@pytest.mark.parametrize("patch", sorted(BROKEN))
def test_broken_solution_loses_its_item_and_keeps_the_others(graded, patch):
    check_broken(LAB, graded[0], patch, BROKEN, KEEPS_POINTS)


def test_lost_items_say_why(graded):
    """Words a student can act on, for the faults of the broken solutions."""
    result, _, _, _ = graded

    def reasons(patch, cell, item):
        return " ".join(by_item(result[patch])[cell, item].reasons)

    assert "wired as the schematic's net" in reasons("grader_lab1_inv_pins_swapped", "plx_inv_1", "lvs")
    assert "M1.b" in reasons("grader_lab1_spacing_under_rule", "plx_inv_1", "drc")
    assert "Pin VDD has no label" in reasons("grader_lab1_pin_label_missing", "plx_tap", "template")
    assert "one net" in reasons("grader_lab1_tie_output_on_rail", "plx_tiehi", "tie")
    assert "Metal1 reaches outside" in reasons("grader_lab1_cell_too_narrow", "plx_inv_1", "template")
    assert "differs from the model" in reasons("grader_lab1_buf_second_stage_missing", "plx_buf_1", "function")
    delay = by_item(result["grader_lab1_inv_pins_swapped"])["plx_inv_1", "delay"]
    assert delay.status == "blocked" and "Function" in delay.reasons[0]


def test_reports_written(graded):
    """The reports every lab's grader writes (grade_common.check_reports), with the DRC array's GDS beside its
    markers, and a solution that could not be graded said so."""
    check_reports(LAB, graded)
    result, _, _, said = graded
    for g in result.values():
        assert (g.out / "drc.gds").is_file()
    assert "could not grade" in said


def test_reference_schematics_are_the_library_schematics():
    for cell in LAB.cells:
        assert (LAB.reference / f"{cell}.cdl").read_text() == (REPO / "schematics" / f"{cell}.cdl").read_text(), cell
        assert (LAB.reference / f"{cell}.py").is_file()


def test_starter_has_every_cell_with_the_handout_ports():
    for cell in LAB.cells:
        text = (LAB1 / "starter" / f"{cell}.cdl").read_text()
        head = re.search(rf"^\.SUBCKT {cell} (.*)$", text, re.M | re.I)
        assert head and head.group(1).split() == instance_ports(cell), cell
        assert "def draw()" in (LAB1 / "starter" / f"{cell}.py").read_text()


def test_handout_states_the_lab_definition():
    text = (LAB1 / "README.md").read_text()
    cells = {r[0]: r for r in _table(text, "| cell | what it does |")}
    assert set(cells) == set(LAB.cells)
    for cell in LAB.cells:
        assert cells[cell][2].split() == list(CELLS[cell].PINS), cell
        assert cells[cell][3].split() == instance_ports(cell), cell
    points = {r[0]: int(r[1]) for r in _table(text, "| item | points |")}
    assert points == {i.title: i.points for i in LAB.items}
    bands = {r[0].split(" (")[0]: r[1:] for r in _table(text, "| item | full points |")}
    for name, table in (("Area", AREA_BANDS), ("Delay", DELAY_BANDS)):
        assert bands[name] == [f"up to {table[0][0]:.2f}x", f"up to {table[1][0]:.2f}x", f"beyond {table[1][0]:.2f}x"]
    from plaxel.grade import bench, sandbox
    assert f"{bench.RAMP_S * 1e12:g} ps input ramp" in text and f"{bench.LOAD_F * 1e15:g} fF load" in text
    assert f"{sandbox.CPU_S} s of CPU time, {sandbox.WALL_S} s of wall-clock time" in text
    assert f"{sandbox.MEMORY_B >> 30} GiB of memory" in text


@pytest.mark.parametrize("bands", [AREA_BANDS, DELAY_BANDS])
def test_bands_at_and_just_past_each_limit(bands):
    step = 1e-6
    (lim1, share1), (lim2, share2) = bands
    assert band(0.5, bands) == share1
    assert band(lim1, bands) == share1
    assert band(lim1 + step, bands) == share2
    assert band(lim2, bands) == share2
    assert band(lim2 + step, bands) == 0.0


def test_delay_judges_the_slower_edge_in_either_order():
    ref = {"A->Y, A rise": 50e-12, "A->Y, A fall": 50e-12}
    slow_rise = {"A->Y, A rise": 60e-12, "A->Y, A fall": 50e-12}          # 1.20x on one edge
    slow_fall = {"A->Y, A rise": 50e-12, "A->Y, A fall": 60e-12}
    for ours in (slow_rise, slow_fall):
        share, worst_key, worst = delay_share(ours, ref)
        assert worst == pytest.approx(1.2) and share == 0.5 and ours[worst_key] == 60e-12
    fast = {"A->Y, A rise": 40e-12, "A->Y, A fall": 40e-12}
    assert delay_share(fast, ref)[0] == 1.0
    with pytest.raises(CheckError):
        delay_share({"A->Y, A rise": 1e-12}, ref)


def test_broken_solutions_say_they_are_deliberate_test_bugs():
    for patch in BROKEN:
        assert (REPO / "tests" / "cases" / f"{patch}.patch").read_text().startswith("# Deliberate test bug"), patch


# ------------------------------------------------------------------ the template check, one grid step each way

def _inverter_with(tmp_path: Path, change) -> list[str]:
    """check_template's problems for the library inverter changed by change(cell)."""
    import gdstk
    from plaxel.cells import plx_inv_1
    from plaxel.grade.checks import check_template
    cell = plx_inv_1.draw()
    change(cell)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    path = tmp_path / "inv.gds"
    lib.write_gds(str(path))
    return check_template(path, "plx_inv_1", list(plx_inv_1.PINS)).problems


def _reshape(layer: str, pick, new_box):
    """A change that replaces each rectangle of layer chosen by pick(box) with new_box(box)."""
    from plaxel.kit import LAYERS

    def change(cell):
        import gdstk
        for poly in list(cell.polygons):
            box = poly.bounding_box()
            if (poly.layer, poly.datatype) == LAYERS[layer] and pick(box):
                cell.remove(poly)
                cell.add(gdstk.rectangle(*new_box(box), layer=poly.layer, datatype=poly.datatype))
    return change


def test_template_of_the_library_cells_holds(tmp_path):
    assert _inverter_with(tmp_path, lambda cell: None) == []


@pytest.mark.parametrize("step", [-1, 1])
def test_template_fails_one_grid_step_off(tmp_path, step):
    from plaxel import template as T
    from plaxel.rules import RULES
    g = step * RULES["grid"]
    bnd = _reshape("prBoundary", lambda b: True, lambda b: ((0, 0), (b[1][0], T.HEIGHT + g)))
    assert any("high" in p for p in _inverter_with(tmp_path, bnd))
    wide = _reshape("prBoundary", lambda b: True, lambda b: ((0, 0), (b[1][0] + g, T.HEIGHT)))
    assert any("whole number" in p for p in _inverter_with(tmp_path, wide))
    vss = _reshape("Metal1", lambda b: b[0][1] < 0 < b[1][1], lambda b: (b[0], (b[1][0], b[1][1] + g)))
    problems = _inverter_with(tmp_path, vss)
    assert any(("is not Metal1 over the full width" if step < 0 else "wider than") in p for p in problems), problems
    outward = _reshape("Metal1", lambda b: b[0][1] < 0 < b[1][1], lambda b: ((b[0][0], b[0][1] - g), b[1]))
    problems = _inverter_with(tmp_path, outward)
    assert any(("Metal1 reaches outside" if step > 0 else "is not Metal1 over the full width") in p
               for p in problems), problems


def test_template_fails_on_labels_and_layers(tmp_path):
    import gdstk

    def label_on_pin_purpose(cell):
        for lab in cell.labels:
            if lab.text == "A":
                lab.texttype = 2
    problems = _inverter_with(tmp_path, label_on_pin_purpose)
    assert any("Pin A has no label" in p and "8/2" in p for p in problems), problems

    def stray(cell):
        cell.add(gdstk.Label("note", (0.5, 0.5)))
    assert any("layer 0/0" in p for p in _inverter_with(tmp_path, stray))

    no_pin_shape = _reshape("Metal1.pin", lambda b: b[0][1] > 1.0 and b[1][1] < 2.0, lambda b: ((0, 0.0), (0.01, 0.01)))
    assert any("does not stand on a Metal1 pin shape" in p for p in _inverter_with(tmp_path, no_pin_shape))


# ------------------------------------------------------------------ DRC markers shared out by array

def _lyrdb(tmp_path: Path, xs: list[float]) -> Path:
    import klayout.db as kdb
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("check")
    top = db.create_cell("drc_check")
    cat = db.create_category("M1.b")
    for x in xs:
        item = db.create_item(top.rdb_id(), cat.rdb_id())
        item.add_value(kdb.DPolygon(kdb.DBox(x, 1.0, x + 0.1, 1.2)))
    path = tmp_path / "m.lyrdb"
    db.save(str(path))
    return path


def test_markers_go_to_the_nearest_array_and_must_add_up(tmp_path):
    from plaxel.grade.compose import Array, Check
    from plaxel.grade.markers import share
    check = Check(tmp_path / "x.gds", "drc_check", {
        "a": Array("a", "array_a", (0.0, 5.0), None, "student_a", []),
        "b": Array("b", "array_b", (15.0, 20.0), None, "student_b", [])}, {})
    parts = share(_lyrdb(tmp_path, [1.0, 9.0, 11.0, 16.0]), check, 4)
    assert (parts["a"].count, parts["b"].count) == (2, 2)
    assert parts["a"].by_rule == {"M1.b": 2}
    with pytest.raises(CheckError):
        share(_lyrdb(tmp_path, [1.0]), check, 2)
    garbled = tmp_path / "g.lyrdb"
    garbled.write_text("<report-database><items>")
    with pytest.raises(CheckError):
        share(garbled, check, 0)


def test_a_tool_run_that_cannot_decide_runs_once_more_and_never_passes_on_its_own(tmp_path):
    from plaxel.grade.items import twice
    calls = []

    def flaky(x, folder):
        calls.append(folder)
        if len(calls) == 1:
            raise CheckError(f"crashed in {folder}")
        return x

    result, note = twice(flaky, 7, tmp_path / "drc")
    assert result == 7 and "ran once more" in note and calls == [tmp_path / "drc", tmp_path / "drc_again"]

    def broken(folder):
        raise CheckError(f"no report in {folder}")
    with pytest.raises(CheckError) as e:
        twice(broken, tmp_path / "lvs")
    assert str(e.value) == f"no report in {tmp_path / 'lvs'}"
