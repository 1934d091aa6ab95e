"""DRC gate, one damage of each kind of rule beside the drawn value exactly at that rule.

Spacing (M1.b) is in test_drc.py; here a width (Gat.a), an enclosure (Cnt.c) and an extension (Gat.c),
each one grid step (5 nm) past its rule in a patched copy. The drawn cell holds each at its rule exactly
(just inside), and the row holding the drawn cell is clean.
"""
from concurrent.futures import ThreadPoolExecutor

import gdstk
import pytest

from conftest import patched_repo, run_in
from plaxel.kit import LAYERS
from plaxel.rules import RULES
from plaxel.signoff.drc import run_drc

GRID = 0.005
KINDS = {  # patch -> (rule, measure of the drawn cell)
    "drc_gat_a_below_rule.patch": "Gat.a",
    "drc_cnt_c_below_rule.patch": "Cnt.c",
    "drc_gat_c_below_rule.patch": "Gat.c",
}

# The kit states the gate length three times: GatPoly width, NFET and PFET channel length.
ALSO = {"Gat.a": {"Gat.a", "Gat.a1", "Gat.a2"}}


def measure(gds, rule: str) -> float:
    """The drawn value of the figure that the rule limits, in plx_inv_1 (um)."""
    cell = gdstk.read_gds(str(gds)).cells
    cell = next(c for c in cell if c.name == "plx_inv_1")

    def boxes(layer):
        lay, dt = LAYERS[layer]
        return [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (lay, dt)]

    activ = min(boxes("Activ"), key=lambda b: b[0][1])                       # the NMOS Activ
    gate = max(boxes("GatPoly"), key=lambda b: b[1][1] - b[0][1])            # the long vertical gate
    conts = [b for b in boxes("Cont") if activ[0][1] <= b[0][1] and b[1][1] <= activ[1][1]]
    if rule == "Gat.a":
        return gate[1][0] - gate[0][0]
    if rule == "Cnt.c":
        return min(b[0][0] for b in conts) - activ[0][0]
    if rule == "Gat.c":
        return activ[0][1] - gate[0][1]
    raise KeyError(rule)


@pytest.fixture(scope="module")
def damaged(tmp_path_factory):
    base = tmp_path_factory.mktemp("drc_kinds")

    def one(patch):
        copy = patched_repo(patch, base / patch)
        run_in(copy, "-m", "plaxel.library", str(copy / "out"))
        out = copy / "out"
        return out, run_drc(out / "plx_row_inv.gds", "plx_row_inv", base / f"run_{patch}")

    with ThreadPoolExecutor(len(KINDS)) as pool:
        futures = {p: pool.submit(one, p) for p in KINDS}
        yield {p: f.result() for p, f in futures.items()}


@pytest.mark.parametrize("patch, rule", KINDS.items())
def test_drawn_value_is_exactly_the_rule(built, patch, rule):
    assert measure(built / "plx_inv_1.gds", rule) == pytest.approx(RULES[rule], abs=1e-9)


@pytest.mark.parametrize("patch, rule", KINDS.items())
def test_one_grid_step_past_the_rule_fails_naming_it(damaged, patch, rule):
    out, res = damaged[patch]
    assert measure(out / "plx_inv_1.gds", rule) == pytest.approx(RULES[rule] - GRID, abs=1e-9)
    assert res.count > 0 and set(res.by_rule) == ALSO.get(rule, {rule}), res.table()
