"""The template's figures, as docs/template.md fixes them, and every cell drawn on it."""
import re

import pytest

from plaxel import REPO
from plaxel import template as T
from plaxel.cells import CELLS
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
    assert bnd == ((0, 0), (mod.SITES * T.SITE, pytest.approx(T.HEIGHT)))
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


def test_inverter_pins_take_a_via_on_a_metal2_track():
    cell = CELLS["plx_inv_1"].draw()
    pins = {lab.text: lab.origin for lab in cell.labels}
    boxes = _shapes(cell, "Metal1.pin")
    v, c = R["V1.a"] / 2, R["V1.c"]
    for name, x in (("A", T.SITE), ("Y", 2 * T.SITE)):
        box = next(b for b in boxes if b[0][0] <= pins[name][0] <= b[1][0] and b[0][1] <= pins[name][1] <= b[1][1])
        assert box[0][0] <= x - v - c + 1e-9 and box[1][0] >= x + v + c - 1e-9, name
