"""The LEF view over every cell of plaxel.cells: the committed file equals the regenerated one; check_lef finds
every pin off its shape, and every pin whose DIRECTION or USE differs from what the Liberty files state (pin
direction, pg_pin pg_type), including a LEF written by a writer whose table is flipped
(tests/cases/lef_direction_flipped.patch); pins against the schematic's ports; garbled and missing input.

`python tests/test_lef.py --write-patch` rewrites tests/cases/lef_pin_moved.patch from the committed LEF."""
import difflib
import random
import re
import sys
from pathlib import Path

import gdstk
import klayout.db as kdb
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from conftest import CASES, REPO, patched_repo, run_in  # noqa: E402
from views_common import INV, TAP, arc  # noqa: E402
from plaxel import CheckError  # noqa: E402
from plaxel.cells import CELLS, SUPPLIES, WELL_PORTS, inputs, outputs, tapless  # noqa: E402
from plaxel.corners import SLOW, TYP  # noqa: E402
from plaxel.views import liberty as L  # noqa: E402
from plaxel.views.lef import (check_lef, compare_lef, lef_text, parse_lef, pin_roles, read_gds,  # noqa: E402
                              schematic_ports, well_roles, write_lef)

LEF = REPO / "views" / "plaxel.lef"
GRID = 5  # nm, manufacturing grid
PIN_IN, PIN_OUT = arc(INV)
MOVED = "lef_pin_moved.patch"
FLIPPED = "lef_direction_flipped.patch"


@pytest.fixture(scope="module")
def gds(built) -> Path:
    return built / "plaxel.gds"


def _fmt(v: int) -> str:
    return f"{v / 1000:.3f}"


def _macro_span(text: str, macro: str) -> tuple[int, int]:
    start = text.index(f"MACRO {macro}\n")
    return start, text.index(f"END {macro}\n", start)


def _first_rect(text: str, macro: str, pin: str) -> re.Match:
    start, end = _macro_span(text, macro)
    p0 = text.index(f"  PIN {pin}\n", start, end)
    return re.compile(r"RECT (\S+) (\S+) (\S+) (\S+) ;").search(text, p0, end)


def _edit_pin(text: str, macro: str, pin: str, edit) -> str:
    """Rewrite the first RECT of `pin` in `macro` as edit(x1, y1, x2, y2) (nm)."""
    m = _first_rect(text, macro, pin)
    old = [round(float(v) * 1000) for v in m.groups()]
    new = "RECT " + " ".join(_fmt(v) for v in edit(*old)) + " ;"
    return text[:m.start()] + new + text[m.end():]


def _set_in_pin(text: str, macro: str, pin: str, key: str, value: str) -> str:
    start, end = _macro_span(text, macro)
    p0 = text.index(f"  PIN {pin}\n", start, end)
    p1 = text.index(f"  END {pin}\n", p0)
    body = re.sub(rf"    {key} \S+ ;", f"    {key} {value} ;", text[p0:p1], count=1)
    assert body != text[p0:p1] or f"{key} {value} ;" in body
    return text[:p0] + body + text[p1:]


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
    assert sorted(lef.macros) == sorted(CELLS)
    for name, mod in CELLS.items():
        macro = lef.macros[name]
        wells = set(WELL_PORTS) if tapless(name) else set()
        assert set(macro.pins) == set(mod.PINS) | wells
        assert all(not macro.pins[w].rects for w in wells)
        for p in inputs(name):
            assert (macro.pins[p].direction, macro.pins[p].use) == ("INPUT", "SIGNAL")
        for p in outputs(name):
            assert (macro.pins[p].direction, macro.pins[p].use) == ("OUTPUT", "SIGNAL")
        assert macro.pins["VDD"].use == "POWER" and macro.pins["VSS"].use == "GROUND"
        want = {"tap": "CORE WELLTAP", "fill": "CORE SPACER"}.get(mod.KIND, "CORE")
        assert macro.cls == want
        assert set(schematic_ports(name)) == set(mod.PINS) | wells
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


# ---------------------------------------------------------------- directions against the Liberty files

@pytest.mark.parametrize("cell", sorted(CELLS))
def test_one_direction_flipped_in_a_copy_fails(gds, tmp_path, cell):
    """Each pin in turn: its DIRECTION (signal pins) or USE (supplies) changed fails, naming only that pin."""
    for pin in CELLS[cell].PINS:
        if pin in SUPPLIES:
            key, value = "USE", {"VDD": "GROUND", "VSS": "POWER"}[pin]
        else:
            key, value = "DIRECTION", "OUTPUT" if pin in inputs(cell) else "INPUT"
        bad = _write(tmp_path, _set_in_pin(LEF.read_text(), cell, pin, key, value))
        problems = check_lef(bad, gds)
        assert len(problems) == 1 and problems[0].startswith(f"{cell} pin {pin}: DIRECTION"), problems
        assert "the Liberty file states" in problems[0]


def test_the_check_reads_the_liberty_files(gds, tmp_path):
    """The same LEF fails when a Liberty file states another direction: the source is the Liberty file."""
    libs = []
    for k in (TYP, SLOW):
        text = L.liberty_path(REPO / "views", k).read_text()
        if k is TYP:
            lines = text.split("\n")
            s = lines.index(f"  cell ({INV}) {{")
            p = lines.index(f"    pin ({PIN_IN}) {{", s)
            d = next(i for i in range(p, len(lines)) if lines[i].strip() == "direction : input;")
            lines[d] = lines[d].replace("input", "output")
            text = "\n".join(lines)
        libs.append(_write(tmp_path, text, L.liberty_path(tmp_path, k).name))
    with pytest.raises(CheckError, match="different pins"):
        check_lef(LEF, gds, libs)
    problems = check_lef(LEF, gds, libs[:1])
    assert problems == [f"{INV} pin {PIN_IN}: DIRECTION INPUT USE SIGNAL, the Liberty file states OUTPUT SIGNAL"]


def test_missing_or_garbled_liberty_fails_the_check(gds, tmp_path):
    with pytest.raises(CheckError, match="not found"):
        check_lef(LEF, gds, [tmp_path / "none.lib"])
    bad = _write(tmp_path, L.liberty_path(REPO / "views", TYP).read_text()[:4000], "bad.lib")
    with pytest.raises(CheckError):
        check_lef(LEF, gds, [bad])


def test_a_cell_missing_from_the_liberty_fails(gds, tmp_path):
    text = L.liberty_path(REPO / "views", TYP).read_text()
    lines = text.split("\n")
    s = lines.index(f"  cell ({TAP}) {{")
    e = next(k for k in range(s + 1, len(lines)) if lines[k] == "  }")
    lib = _write(tmp_path, "\n".join(lines[:s] + lines[e + 1:]), "no_tap.lib")
    with pytest.raises(CheckError, match=TAP):
        check_lef(LEF, gds, [lib])


def test_writer_with_a_flipped_table_is_caught(gds, tmp_path):
    """The deliberate test bug flips the writer's roles of signal pins; its LEF equals what that writer
    writes (so compare_lef alone passes) and fails against the Liberty files."""
    assert (CASES / FLIPPED).read_text().startswith("# Deliberate test bug")
    copy = patched_repo(FLIPPED, tmp_path / "repo")
    out = tmp_path / "flipped.lef"
    done = run_in(copy, "-m", "plaxel.views.lef", "--gds", str(gds), "--out", str(out), "--check", str(out),
                  check=False)
    assert done.returncode == 1, done.stdout + done.stderr
    signal = [(c, p) for c in CELLS for p in CELLS[c].PINS if p not in SUPPLIES]
    for c, p in signal:
        assert f"{c} pin {p}: DIRECTION" in done.stderr, (c, p)
    assert "differs from the LEF regenerated" not in done.stderr
    assert not re.search(r"pin (VDD|VSS): DIRECTION", done.stderr)
    assert {r[1] for c in CELLS for r in pin_roles(c).values()} <= {"SIGNAL", "POWER", "GROUND"}


@pytest.mark.parametrize("cell", [c for c in sorted(CELLS) if tapless(c)])
@pytest.mark.parametrize("well", WELL_PORTS)
def test_one_well_pin_use_swapped_fails(gds, tmp_path, cell, well):
    value = {"VNW": "GROUND", "VPW": "POWER"}[well]
    bad = _write(tmp_path, _set_in_pin(LEF.read_text(), cell, well, "USE", value))
    problems = check_lef(bad, gds)
    assert len(problems) == 1 and problems[0].startswith(f"{cell} pin {well}: DIRECTION"), problems


def test_a_well_pin_with_a_port_fails(gds, tmp_path):
    text = LEF.read_text()
    start, _ = _macro_span(text, INV)
    at = text.index("    USE POWER ;\n  END VNW\n", start) + len("    USE POWER ;\n")
    bad = _write(tmp_path, text[:at] + "    PORT\n      LAYER Metal1 ;\n        RECT 0 0 0.1 0.1 ;\n    END\n"
                 + text[at:])
    problems = check_lef(bad, gds)
    assert problems == [f"{INV} pin VNW: a well pin has no PORT and no Metal1 pin shape"], problems


def test_well_roles_come_from_the_schematic_bulks(tmp_path):
    src = (REPO / "schematics" / f"{INV}.cdl").read_text()
    assert well_roles(INV) == {"VNW": ("INOUT", "POWER"), "VPW": ("INOUT", "GROUND")}
    (tmp_path / f"{INV}.cdl").write_text(src.replace(" VSS VPW sg13_lv_nmos", " VSS VNW sg13_lv_nmos"))
    with pytest.raises(CheckError, match="well port VNW is the bulk of"):
        well_roles(INV, tmp_path)


def test_pins_against_the_schematic(gds, tmp_path):
    schem = tmp_path / "schematics"
    schem.mkdir()
    for c in CELLS:
        text = (REPO / "schematics" / f"{c}.cdl").read_text()
        if c == INV:
            text = re.sub(rf"^(\.SUBCKT\s+{c}\s+)", r"\1EXTRA ", text, flags=re.M | re.I)
        (schem / f"{c}.cdl").write_text(text)
    problems = check_lef(LEF, gds, schematics=schem)
    assert len(problems) == 1 and problems[0].startswith(f"{INV}: pins") and "EXTRA" in problems[0], problems
    (schem / f"{TAP}.cdl").unlink()
    with pytest.raises(CheckError, match="schematic not found"):
        check_lef(LEF, gds, schematics=schem)


# ---------------------------------------------------------------- the deliberate test bug

def write_pin_moved_patch() -> Path:
    """tests/cases/lef_pin_moved.patch: pin A of the smallest inverter moved one track up in views/plaxel.lef."""
    from plaxel import template as T
    old = LEF.read_text()
    track = round(T.TRACK * 1000)
    new = _edit_pin(old, INV, PIN_IN, lambda x1, y1, x2, y2: (x1, y1 + track, x2, y2 + track))
    diff = difflib.unified_diff(old.split("\n"), new.split("\n"), "a/views/plaxel.lef", "b/views/plaxel.lef",
                                n=3, lineterm="")
    head = [f"# Deliberate test bug: pin {PIN_IN} of {INV} moved one track ({T.TRACK} um) up in views/plaxel.lef,",
            "# off its Metal1 pin shape in the GDS. The LEF check must report it. Never apply to the repo;",
            "# tests/test_lef.py applies it to a copy."]
    out = CASES / MOVED
    out.write_text("\n".join(head + list(diff)) + "\n")
    return out


def test_pin_moved_patch_is_caught(gds, tmp_path):
    assert (CASES / MOVED).read_text().startswith("# Deliberate test bug")
    copy = patched_repo(MOVED, tmp_path / "repo")
    problems = check_lef(copy / "views" / "plaxel.lef", gds)
    assert any(p.startswith(f"{INV} pin {PIN_IN}: RECT") for p in problems), problems
    assert all(p.startswith(f"{INV} pin {PIN_IN}") for p in problems), problems
    with pytest.raises(CheckError, match="differs"):
        compare_lef(copy / "views" / "plaxel.lef", gds)
    done = run_in(copy, "-m", "plaxel.views.lef", "--gds", str(gds), "--check", "views/plaxel.lef", check=False)
    assert done.returncode == 1, done.stdout + done.stderr
    assert f"{INV} pin {PIN_IN}" in done.stderr


# ---------------------------------------------------------------- one grid step either side

MOVES = {
    "left": lambda x1, y1, x2, y2: (x1 - GRID, y1, x2 - GRID, y2),
    "right": lambda x1, y1, x2, y2: (x1 + GRID, y1, x2 + GRID, y2),
    "down": lambda x1, y1, x2, y2: (x1, y1 - GRID, x2, y2 - GRID),
    "up": lambda x1, y1, x2, y2: (x1, y1 + GRID, x2, y2 + GRID),
    "wider": lambda x1, y1, x2, y2: (x1, y1, x2 + GRID, y2),
    "taller": lambda x1, y1, x2, y2: (x1, y1 - GRID, x2, y2),
}


@pytest.mark.parametrize("pin", CELLS[INV].PINS)
@pytest.mark.parametrize("move", sorted(MOVES))
def test_pin_one_grid_step_off_fails(gds, tmp_path, pin, move):
    lef = _write(tmp_path, _edit_pin(LEF.read_text(), INV, pin, MOVES[move]))
    problems = check_lef(lef, gds)
    assert problems, f"{pin} moved {move} by 5 nm passed"
    assert all(p.startswith(f"{INV} pin {pin}: RECT") for p in problems), problems


@pytest.mark.parametrize("pin", CELLS[INV].PINS)
def test_pin_exact_or_one_step_inside_passes(gds, tmp_path, pin):
    same = _write(tmp_path, _edit_pin(LEF.read_text(), INV, pin, lambda *r: r), "same.lef")
    assert check_lef(same, gds) == []
    inside = _edit_pin(LEF.read_text(), INV, pin,
                       lambda x1, y1, x2, y2: (x1 + GRID, y1 + GRID, x2 - GRID, y2 - GRID))
    assert check_lef(_write(tmp_path, inside, "inside.lef"), gds) == []


# ---------------------------------------------------------------- one macro bad, the others good

@pytest.mark.parametrize("delta", [-GRID, GRID])
@pytest.mark.parametrize("axis", ["width", "height"])
def test_size_one_step_off_in_one_macro(gds, tmp_path, delta, axis):
    text = LEF.read_text()
    start, end = _macro_span(text, TAP)
    w, h = parse_lef(LEF).macros[TAP].size
    old = f"SIZE {_fmt(w)} BY {_fmt(h)} ;"
    assert text.index(old, start, end)
    new = f"SIZE {_fmt(w + delta)} BY {_fmt(h)} ;" if axis == "width" else f"SIZE {_fmt(w)} BY {_fmt(h + delta)} ;"
    bad = text[:start] + text[start:end].replace(old, new) + text[end:]
    problems = check_lef(_write(tmp_path, bad), gds)
    assert len(problems) == 1 and problems[0].startswith(f"{TAP}: SIZE"), problems


@pytest.mark.parametrize("macro", sorted(CELLS))
def test_one_rail_moved_in_one_macro(gds, tmp_path, macro):
    bad = _edit_pin(LEF.read_text(), macro, "VDD", MOVES["up"])
    problems = check_lef(_write(tmp_path, bad), gds)
    assert problems and all(p.startswith(f"{macro} pin VDD") for p in problems), problems


@pytest.mark.parametrize("macro", sorted(CELLS))
def test_missing_macro(gds, tmp_path, macro):
    text = LEF.read_text()
    start, end = _macro_span(text, macro)
    bad = text[:start] + text[end + len(f"END {macro}\n"):]
    assert check_lef(_write(tmp_path, bad), gds) == [f"MACRO {macro}: missing from the LEF"]


@pytest.mark.parametrize("pin", CELLS[INV].PINS[:-1])
def test_gds_pin_missing_from_lef(gds, tmp_path, pin):
    text = LEF.read_text()
    start, end = _macro_span(text, INV)
    p0 = text.index(f"  PIN {pin}\n", start, end)
    p1 = text.index(f"  END {pin}\n", p0) + len(f"  END {pin}\n")
    problems = check_lef(_write(tmp_path, text[:p0] + text[p1:]), gds)
    assert sorted(problems) == sorted([f"{INV}: GDS pin {pin} missing from the LEF",
                                       f"{INV}: pins {sorted(set(CELLS[INV].PINS) - {pin} | set(WELL_PORTS))}, the "
                                       f"schematic's ports are {sorted(set(CELLS[INV].PINS) | set(WELL_PORTS))}"])


def test_pins_swapped(gds, tmp_path):
    text = LEF.read_text()
    start, end = _macro_span(text, INV)
    a, y = PIN_IN, PIN_OUT
    body = text[start:end].replace(f"PIN {a}\n", "PIN @\n").replace(f"END {a}\n", "END @\n")
    body = body.replace(f"PIN {y}\n", f"PIN {a}\n").replace(f"END {y}\n", f"END {a}\n")
    body = body.replace("PIN @\n", f"PIN {y}\n").replace("END @\n", f"END {y}\n")
    problems = check_lef(_write(tmp_path, text[:start] + body + text[end:]), gds)
    assert any(p.startswith(f"{INV} pin {a}: RECT") for p in problems)
    assert any(p.startswith(f"{INV} pin {y}: RECT") for p in problems)
    assert any(p.startswith(f"{INV} pin {a}: DIRECTION OUTPUT") for p in problems)


def test_extra_macro(gds, tmp_path):
    text = LEF.read_text()
    start, end = _macro_span(text, TAP)
    extra = text[start:end + len(f"END {TAP}\n")].replace(TAP, "plx_ghost")
    problems = check_lef(_write(tmp_path, text.replace("END LIBRARY", extra + "\nEND LIBRARY")), gds)
    assert problems == ["MACRO plx_ghost: no cell of that name in the GDS"]


def test_compare_finds_one_changed_character(gds, tmp_path):
    w, h = parse_lef(LEF).macros[INV].size
    old = f"SIZE {_fmt(w)} BY"
    assert old in LEF.read_text()
    bad = _write(tmp_path, LEF.read_text().replace(old, f"SIZE {_fmt(w + GRID)} BY"))
    with pytest.raises(CheckError, match=f"SIZE {_fmt(w + GRID)}"):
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


def _garbles():
    text = LEF.read_text()
    rect = _first_rect(text, INV, PIN_IN).group(0)
    x1, y1, x2, y2 = rect.split()[1:5]
    w, h = parse_lef(LEF).macros[INV].size
    size = f"SIZE {_fmt(w)} BY {_fmt(h)} ;"
    return [(rect, f"RECT {x1} {y1} {x2} ;"), (rect, f"RECT {x1} {y1} {x2} x{y2} ;"),
            (rect, f"RECT {x1} {y1} {x2} {y2}5 ;"), (size, f"SIZE {_fmt(w)} {_fmt(h)} ;"),
            (f"  END {PIN_IN}\n", f"  END {PIN_OUT}\n"), ("    USE SIGNAL ;", "    USE SIGNAL"),
            ("  OBS\n", "  OBSTRUCTION\n")]


@pytest.mark.parametrize("k", range(7))
def test_garbled_lef(gds, tmp_path, k):
    old, new = _garbles()[k]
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
    edit(layout, layout.cell(INV))
    out = tmp_path / "edited.gds"
    layout.write(str(out))
    return out


def _texts(layout, cell, name):
    shapes = cell.shapes(layout.find_layer(8, 25))
    return [s for s in shapes.each() if s.is_text() and s.text_string == name]


def test_gds_label_off_its_pin(gds, tmp_path):
    def edit(layout, cell):
        for s in _texts(layout, cell, PIN_IN):
            s.text = kdb.Text(PIN_IN, kdb.Trans(200, 2500))
    with pytest.raises(CheckError, match=f"label {PIN_IN} .* lies on no Metal1 pin shape"):
        lef_text(_edited_gds(gds, tmp_path, edit))


def test_gds_pin_without_label(gds, tmp_path):
    def edit(layout, cell):
        for s in _texts(layout, cell, PIN_OUT):
            s.delete()
    bad = _edited_gds(gds, tmp_path, edit)
    with pytest.raises(CheckError, match="has no label"):
        lef_text(bad)
    assert any("has no label" in p for p in check_lef(LEF, bad))


def test_gds_pin_shape_off_metal1(gds, tmp_path):
    def edit(layout, cell):
        (label,) = _texts(layout, cell, PIN_OUT)
        at = label.text.trans.disp.to_p()
        metal = cell.shapes(layout.find_layer(8, 0))
        for s in list(metal.each()):
            if s.bbox().contains(at):               # the output's strip under its label
                s.delete()
    assert any("not on Metal1" in d for c in read_gds(_edited_gds(gds, tmp_path, edit)).values() for d in c.defects)


def test_gds_boundary_missing(gds, tmp_path):
    def edit(layout, cell):
        cell.shapes(layout.find_layer(189, 4)).clear()
    with pytest.raises(CheckError, match="prBoundary"):
        lef_text(_edited_gds(gds, tmp_path, edit))


if __name__ == "__main__":
    if "--write-patch" in sys.argv:
        print(f"wrote {write_pin_moved_patch()}")
