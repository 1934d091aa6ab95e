"""The template's figures, as docs/template.md fixes them, and every cell drawn on it."""
import re

import pytest

from plaxel import REPO
from plaxel import template as T
from plaxel.cells import CELLS, signal_pins, tapless
from plaxel.kit import LAYERS
from plaxel.rules import RULES as R

DOC = (REPO / "docs" / "template.md").read_text()


@pytest.mark.parametrize("name, value", [
    ("HEIGHT", 3.36), ("SITE", 0.48), ("RAIL_W", 0.30), ("TIE_PSD", 0.18), ("NMOS_Y0", 0.48),
    ("NMOS_Y1", 1.12), ("NWELL_Y0", 1.43), ("PMOS_Y0", 1.74), ("PMOS_Y1", 2.88), ("PSD_Y1", 3.18),
    ("NWELL_Y1", 3.75), ("NWELL_X_EXT", 0.24),
])
def test_template_figures_match_the_doc(name, value):
    assert getattr(T, name) == pytest.approx(value)
    assert re.search(rf"(?<!\d)(?<!\d\.){value:.2f}(?!\d)", DOC), f"{value:.2f} ({name}) not in docs/template.md"


def test_rail_is_the_widest_that_frees_track_one():
    pin_bottom = T.TRACK - R["M1.a"] / 2
    assert pin_bottom - T.RAIL_W / 2 >= R["M1.b"] - 1e-9
    assert T.RAIL_W <= R["M1.e_w"]
    assert T.RAIL_W + 2 * R["grid"] > R["M1.e_w"]       # one grid step wider is 'wide' metal


def _shapes(cell, layer):
    lay, dt = LAYERS[layer]
    return [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (lay, dt)]


@pytest.mark.parametrize("name", sorted(CELLS))
def test_cell_on_template(name):
    mod = CELLS[name]
    cell = mod.draw()
    assert name.startswith(T.CELL_PREFIX)
    (bnd,) = _shapes(cell, "prBoundary")
    assert bnd == ((0, 0), (pytest.approx(mod.SITES * T.SITE), pytest.approx(T.HEIGHT)))
    g = R["grid"]
    for p in cell.polygons:
        for x, y in p.points:
            assert abs(round(x / g) * g - x) < 1e-9 and abs(round(y / g) * g - y) < 1e-9
    rails = sorted(_shapes(cell, "Metal1.pin"), key=lambda b: b[0][1])
    assert rails[0][0][1] == pytest.approx(-T.RAIL_W / 2) and rails[-1][1][1] == pytest.approx(T.HEIGHT + T.RAIL_W / 2)
    (nw,) = _shapes(cell, "NWell")
    assert nw[0][1] == pytest.approx(T.NWELL_Y0) and nw[1][1] == pytest.approx(T.NWELL_Y1)
    labels = sorted(lab.text for lab in cell.labels)
    assert labels == sorted(mod.PINS)
    assert all((lab.layer, lab.texttype) == LAYERS["Metal1.text"] for lab in cell.labels)


def pin_geometry(name: str) -> dict:
    """Signal pin -> (Metal2 tracks x where a Via1 with V1.c fits in its Metal1, Metal1 x0..x1, y0..y1, the
    Metal1 tracks k (y = k * TRACK) that the pin crosses), read from the drawn cell."""
    mod = CELLS[name]
    cell = mod.draw()
    boxes = _shapes(cell, "Metal1.pin")
    v, c = R["V1.a"] / 2, R["V1.c"]
    out = {}
    for lab in cell.labels:
        if lab.text not in signal_pins(name):
            continue
        x, y = lab.origin
        (box,) = [b for b in boxes if b[0][0] <= x <= b[1][0] and b[0][1] <= y <= b[1][1]]
        (x0, y0), (x1, y1) = box
        tracks = [round(k * T.SITE, 2) for k in range(1, mod.SITES)
                  if x0 <= k * T.SITE - v - c + 1e-9 and x1 >= k * T.SITE + v + c - 1e-9]
        crossed = [k for k in range(1, 8) if y0 - 1e-9 <= k * T.TRACK <= y1 + 1e-9]
        out[lab.text] = (tracks, (round(x0, 3), round(x1, 3)), (round(y0, 3), round(y1, 3)), crossed)
    return out


@pytest.mark.parametrize("name", sorted(CELLS))
def test_pins_take_a_via_on_a_metal2_track(name):
    """Every signal pin holds a Via1 (V1.a, V1.c each side) at an inner Metal2 track x = k * SITE."""
    pins = pin_geometry(name)
    assert sorted(pins) == sorted(signal_pins(name))
    for pin, (tracks, _, (y0, y1), _) in pins.items():
        assert tracks, f"{name} {pin}: no Metal2 track where a Via1 fits"
        assert y1 - y0 >= R["V1.a"] + 2 * R["V1.c"] - 1e-9, f"{name} {pin}: too low for a Via1"


@pytest.mark.parametrize("name", sorted(n for n in CELLS if tapless(n)))
def test_activ_keeps_its_margin_from_the_sides(name):
    """Act.b/2 from each side (any two abutted cells keep Act.b) and pSD.c (the pSD band ends at the side)."""
    mod = CELLS[name]
    activ = _shapes(mod.draw(), "Activ")
    m = max(R["Act.b"] / 2, R["pSD.c"])
    assert activ and min(b[0][0] for b in activ) >= m - 1e-9
    assert max(b[1][0] for b in activ) <= mod.SITES * T.SITE - m + 1e-9


def _doc_pin_rows() -> dict:
    """(cell, pin) -> the row of the pin-track table in docs/template.md, as text cells."""
    rows = {}
    for line in DOC.splitlines():
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cols) == 6 and cols[0].startswith(T.CELL_PREFIX):
            rows[(cols[0], cols[1])] = cols[2:]
    return rows


def _span(lo_hi) -> str:
    return f"{lo_hi[0]:.3f}..{lo_hi[1]:.3f}"


@pytest.mark.parametrize("name", sorted(n for n in CELLS if signal_pins(n)))
def test_doc_states_the_pin_tracks_as_drawn(name):
    """docs/template.md's pin-track table holds each signal pin as the layout draws it."""
    rows = _doc_pin_rows()
    for pin, (tracks, xs, ys, crossed) in pin_geometry(name).items():
        assert (name, pin) in rows, f"docs/template.md has no pin-track row for {name} {pin}"
        want = [", ".join(f"{x:.2f}" for x in tracks), _span(xs), _span(ys),
                f"{crossed[0]} to {crossed[-1]}" if len(crossed) > 1 else (str(crossed[0]) if crossed else "none")]
        assert rows[(name, pin)] == want, f"{name} {pin}: doc {rows[(name, pin)]}, drawn {want}"
