"""The LEF view: committed file equals the regenerated one; check_lef finds every pin off its shape."""
import random
import re
from pathlib import Path

import gdstk
import klayout.db as kdb
import pytest

from conftest import CASES, REPO, patched_repo, run_in
from plaxel import CheckError
from plaxel.cells import CELLS as cell_modules
from plaxel.views.lef import check_lef, compare_lef, lef_text, parse_lef, read_gds, write_lef

LEF = REPO / "views" / "plaxel.lef"
CELLS = ("plx_fill_1", "plx_inv_1", "plx_tap")
GRID = 5  # nm, manufacturing grid


@pytest.fixture(scope="module")
def gds(built) -> Path:
    return built / "plaxel.gds"


def _fmt(v: int) -> str:
    return f"{v / 1000:.3f}"


def _macro_span(text: str, macro: str) -> tuple[int, int]:
    start = text.index(f"MACRO {macro}\n")
    return start, text.index(f"END {macro}\n", start)


def _edit_pin(text: str, macro: str, pin: str, edit) -> str:
    """Rewrite the first RECT of `pin` in `macro` as edit(x1, y1, x2, y2) (nm)."""
    start, end = _macro_span(text, macro)
    p0 = text.index(f"  PIN {pin}\n", start, end)
    m = re.compile(r"RECT (\S+) (\S+) (\S+) (\S+) ;").search(text, p0, end)
    old = [round(float(v) * 1000) for v in m.groups()]
    new = "RECT " + " ".join(_fmt(v) for v in edit(*old)) + " ;"
    return text[:m.start()] + new + text[m.end():]


def _write(tmp_path: Path, text: str, name="plaxel.lef") -> Path:
    path = tmp_path / name
    path.write_text(text)
    return path


# ---------------------------------------------------------------- the committed view

def test_committed_lef_equals_regenerated(gds):
    compare_lef(LEF, gds)


def test_check_lef_clean_on_committed(gds):
    assert check_lef(LEF, gds) == []


def test_every_cell_is_a_macro_with_its_pins(gds):
    lef = parse_lef(LEF)
    assert sorted(lef.macros) == list(CELLS)
    assert sorted(lef.macros["plx_inv_1"].pins) == ["A", "VDD", "VSS", "Y"]
    assert lef.macros["plx_inv_1"].pins["A"].direction == "INPUT"
    assert lef.macros["plx_inv_1"].pins["Y"].direction == "OUTPUT"
    assert lef.macros["plx_tap"].cls == "CORE WELLTAP"
    assert lef.macros["plx_fill_1"].cls == "CORE SPACER"
    for name in CELLS:
        assert set(lef.macros[name].pins) == set(cell_modules[name].PINS)
        assert lef.macros[name].pins["VDD"].use == "POWER" and lef.macros[name].pins["VSS"].use == "GROUND"
    assert lef.sites["plx_site"]["SIZE"] == (480, 3360)


def test_output_is_deterministic(gds, tmp_path):
    """Cells and shapes stored in another order give the same bytes."""
    lib = gdstk.read_gds(str(gds))
    shuffled = gdstk.Library("plaxel", unit=lib.unit, precision=lib.precision)
    rng = random.Random(7)
    for cell in reversed(lib.cells):
        copy = gdstk.Cell(cell.name)
        polygons = list(cell.polygons)
        rng.shuffle(polygons)
        copy.add(*polygons, *reversed(cell.labels))
        shuffled.add(copy)
    other = tmp_path / "shuffled.gds"
    shuffled.write_gds(str(other))
    assert lef_text(other) == lef_text(gds) == LEF.read_text()
    write_lef(other, tmp_path / "a.lef")
    assert (tmp_path / "a.lef").read_bytes() == LEF.read_bytes()


def test_cli_check_passes_and_writes(gds, tmp_path):
    out = tmp_path / "cli.lef"
    done = run_in(REPO, "-m", "plaxel.views.lef", "--gds", str(gds), "--out", str(out), "--check", str(LEF))
    assert out.read_bytes() == LEF.read_bytes(), done.stdout


# ---------------------------------------------------------------- the deliberate test bug

def test_pin_moved_patch_is_caught(gds, tmp_path):
    assert (CASES / "lef_pin_moved.patch").read_text().startswith("# Deliberate test bug")
    copy = patched_repo("lef_pin_moved.patch", tmp_path / "repo")
    problems = check_lef(copy / "views" / "plaxel.lef", gds)
    assert any(p.startswith("plx_inv_1 pin A: RECT") for p in problems), problems
    assert all(p.startswith("plx_inv_1 pin A") for p in problems), problems
    with pytest.raises(CheckError, match="differs"):
        compare_lef(copy / "views" / "plaxel.lef", gds)
    done = run_in(copy, "-m", "plaxel.views.lef", "--gds", str(gds), "--check", "views/plaxel.lef", check=False)
    assert done.returncode == 1, done.stdout + done.stderr
    assert "plx_inv_1 pin A" in done.stderr


# ---------------------------------------------------------------- one grid step either side

MOVES = {
    "left": lambda x1, y1, x2, y2: (x1 - GRID, y1, x2 - GRID, y2),
    "right": lambda x1, y1, x2, y2: (x1 + GRID, y1, x2 + GRID, y2),
    "down": lambda x1, y1, x2, y2: (x1, y1 - GRID, x2, y2 - GRID),
    "up": lambda x1, y1, x2, y2: (x1, y1 + GRID, x2, y2 + GRID),
    "wider": lambda x1, y1, x2, y2: (x1, y1, x2 + GRID, y2),
    "taller": lambda x1, y1, x2, y2: (x1, y1 - GRID, x2, y2),
}


@pytest.mark.parametrize("pin", ["A", "Y", "VDD", "VSS"])
@pytest.mark.parametrize("move", sorted(MOVES))
def test_pin_one_grid_step_off_fails(gds, tmp_path, pin, move):
    lef = _write(tmp_path, _edit_pin(LEF.read_text(), "plx_inv_1", pin, MOVES[move]))
    problems = check_lef(lef, gds)
    assert problems, f"{pin} moved {move} by 5 nm passed"
    assert all(p.startswith(f"plx_inv_1 pin {pin}: RECT") for p in problems), problems


@pytest.mark.parametrize("pin", ["A", "Y", "VDD", "VSS"])
def test_pin_exact_or_one_step_inside_passes(gds, tmp_path, pin):
    same = _write(tmp_path, _edit_pin(LEF.read_text(), "plx_inv_1", pin, lambda *r: r), "same.lef")
    assert check_lef(same, gds) == []
    inside = _edit_pin(LEF.read_text(), "plx_inv_1", pin,
                       lambda x1, y1, x2, y2: (x1 + GRID, y1 + GRID, x2 - GRID, y2 - GRID))
    assert check_lef(_write(tmp_path, inside, "inside.lef"), gds) == []


# ---------------------------------------------------------------- one macro bad, the others good

@pytest.mark.parametrize("delta", [-GRID, GRID])
@pytest.mark.parametrize("axis", ["width", "height"])
def test_size_one_step_off_in_one_macro(gds, tmp_path, delta, axis):
    text = LEF.read_text()
    start, end = _macro_span(text, "plx_tap")
    old = "SIZE 0.960 BY 3.360 ;"
    assert text.index(old, start, end)
    new = f"SIZE {_fmt(960 + delta)} BY 3.360 ;" if axis == "width" else f"SIZE 0.960 BY {_fmt(3360 + delta)} ;"
    bad = text[:start] + text[start:end].replace(old, new) + text[end:]
    problems = check_lef(_write(tmp_path, bad), gds)
    assert len(problems) == 1 and problems[0].startswith("plx_tap: SIZE"), problems


@pytest.mark.parametrize("macro", CELLS)
def test_one_rail_moved_in_one_macro(gds, tmp_path, macro):
    bad = _edit_pin(LEF.read_text(), macro, "VDD", MOVES["up"])
    problems = check_lef(_write(tmp_path, bad), gds)
    assert problems and all(p.startswith(f"{macro} pin VDD") for p in problems), problems


@pytest.mark.parametrize("macro", CELLS)
def test_missing_macro(gds, tmp_path, macro):
    text = LEF.read_text()
    start, end = _macro_span(text, macro)
    bad = text[:start] + text[end + len(f"END {macro}\n"):]
    assert check_lef(_write(tmp_path, bad), gds) == [f"MACRO {macro}: missing from the LEF"]


@pytest.mark.parametrize("pin", ["A", "Y", "VDD"])
def test_gds_pin_missing_from_lef(gds, tmp_path, pin):
    text = LEF.read_text()
    start, end = _macro_span(text, "plx_inv_1")
    p0 = text.index(f"  PIN {pin}\n", start, end)
    p1 = text.index(f"  END {pin}\n", p0) + len(f"  END {pin}\n")
    problems = check_lef(_write(tmp_path, text[:p0] + text[p1:]), gds)
    assert problems == [f"plx_inv_1: GDS pin {pin} missing from the LEF"]


def test_pins_swapped(gds, tmp_path):
    text = LEF.read_text()
    start, end = _macro_span(text, "plx_inv_1")
    body = text[start:end].replace("PIN A\n", "PIN @\n").replace("END A\n", "END @\n")
    body = body.replace("PIN Y\n", "PIN A\n").replace("END Y\n", "END A\n")
    body = body.replace("PIN @\n", "PIN Y\n").replace("END @\n", "END Y\n")
    problems = check_lef(_write(tmp_path, text[:start] + body + text[end:]), gds)
    assert any(p.startswith("plx_inv_1 pin A: RECT") for p in problems)
    assert any(p.startswith("plx_inv_1 pin Y: RECT") for p in problems)


def test_extra_macro(gds, tmp_path):
    text = LEF.read_text()
    start, end = _macro_span(text, "plx_tap")
    extra = text[start:end + len("END plx_tap\n")].replace("plx_tap", "plx_ghost")
    problems = check_lef(_write(tmp_path, text.replace("END LIBRARY", extra + "\nEND LIBRARY")), gds)
    assert problems == ["MACRO plx_ghost: no cell of that name in the GDS"]


def test_compare_finds_one_changed_character(gds, tmp_path):
    bad = _write(tmp_path, LEF.read_text().replace("SIZE 1.440 BY", "SIZE 1.445 BY"))
    with pytest.raises(CheckError, match="SIZE 1.445"):
        compare_lef(bad, gds)


# ---------------------------------------------------------------- missing or garbled input

def test_missing_lef(gds, tmp_path):
    with pytest.raises(CheckError, match="not found"):
        check_lef(tmp_path / "none.lef", gds)
    with pytest.raises(CheckError, match="not found"):
        compare_lef(tmp_path / "none.lef", gds)


@pytest.mark.parametrize("fraction", [0.0, 0.3, 0.6, 0.99])
def test_truncated_lef(gds, tmp_path, fraction):
    text = LEF.read_text()
    lef = _write(tmp_path, text[:int(len(text) * fraction)])
    with pytest.raises(CheckError, match="unparsable"):
        check_lef(lef, gds)


@pytest.mark.parametrize("old,new", [
    ("RECT 0.300 1.300 0.675 1.560 ;", "RECT 0.300 1.300 0.675 ;"),
    ("RECT 0.300 1.300 0.675 1.560 ;", "RECT 0.300 1.300 0.675 x1.560 ;"),
    ("RECT 0.300 1.300 0.675 1.560 ;", "RECT 0.300 1.300 0.675 1.5605 ;"),
    ("SIZE 1.440 BY 3.360 ;", "SIZE 1.440 3.360 ;"),
    ("  END A\n", "  END Y\n"),
    ("    USE SIGNAL ;", "    USE SIGNAL"),
    ("  OBS\n", "  OBSTRUCTION\n"),
])
def test_garbled_lef(gds, tmp_path, old, new):
    text = LEF.read_text()
    assert old in text
    with pytest.raises(CheckError, match="unparsable"):
        check_lef(_write(tmp_path, text.replace(old, new, 1)), gds)


def test_missing_or_garbled_gds(tmp_path, gds):
    with pytest.raises(CheckError, match="not found"):
        check_lef(LEF, tmp_path / "none.gds")
    with pytest.raises(CheckError, match="not found"):
        write_lef(tmp_path / "none.gds", tmp_path / "x.lef")
    cut = tmp_path / "cut.gds"
    cut.write_bytes(gds.read_bytes()[:200])
    with pytest.raises(CheckError):
        lef_text(cut)
    assert not (tmp_path / "x.lef").exists()


def _edited_gds(gds: Path, tmp_path: Path, edit) -> Path:
    layout = kdb.Layout()
    layout.read(str(gds))
    edit(layout, layout.cell("plx_inv_1"))
    out = tmp_path / "edited.gds"
    layout.write(str(out))
    return out


def _texts(layout, cell, name):
    shapes = cell.shapes(layout.find_layer(8, 25))
    return [s for s in shapes.each() if s.is_text() and s.text_string == name]


def test_gds_label_off_its_pin(gds, tmp_path):
    def edit(layout, cell):
        for s in _texts(layout, cell, "A"):
            s.text = kdb.Text("A", kdb.Trans(200, 2500))
    with pytest.raises(CheckError, match="label A .* lies on no Metal1 pin shape"):
        lef_text(_edited_gds(gds, tmp_path, edit))


def test_gds_pin_without_label(gds, tmp_path):
    def edit(layout, cell):
        for s in _texts(layout, cell, "Y"):
            s.delete()
    bad = _edited_gds(gds, tmp_path, edit)
    with pytest.raises(CheckError, match="has no label"):
        lef_text(bad)
    assert any("has no label" in p for p in check_lef(LEF, bad))


def test_gds_pin_shape_off_metal1(gds, tmp_path):
    def edit(layout, cell):
        metal = cell.shapes(layout.find_layer(8, 0))
        for s in list(metal.each()):
            if s.bbox().contains(kdb.Point(960, 1680)):  # the Y strip
                s.delete()
    assert any("not on Metal1" in d for c in read_gds(_edited_gds(gds, tmp_path, edit)).values() for d in c.defects)


def test_gds_boundary_missing(gds, tmp_path):
    def edit(layout, cell):
        cell.shapes(layout.find_layer(189, 4)).clear()
    with pytest.raises(CheckError, match="prBoundary"):
        lef_text(_edited_gds(gds, tmp_path, edit))
