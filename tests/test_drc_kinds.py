"""DRC gate, one damage of each kind of rule beside the drawn value exactly at that rule.

Spacing (M1.b) is in test_drc.py; here a width (Gat.a), an enclosure (Cnt.c) and an extension (Gat.c) in
plx_inv_1, and a space between two layers (Gat.d: the buffer's input gate to the output stage's Activ, at the
step of the Activ outline that only the buffers draw) in plx_buf_1, each one grid step (5 nm) past its rule in a
patched copy. The drawn cell holds each at its rule exactly (just inside), and the row holding the drawn cell
is clean (tests/test_drc.py); the damaged row fails naming that rule only.
"""
import gdstk
import pytest

from conftest import patched_repo, run_in
from once import batch
from plaxel import library
from plaxel import template as T
from plaxel.kit import LAYERS
from plaxel.rules import RULES
from plaxel.signoff.drc import run_drc

GRID = RULES["grid"]
KINDS = {  # patch -> (damaged cell, rule)
    "drc_gat_a_below_rule.patch": ("plx_inv_1", "Gat.a"),
    "drc_cnt_c_below_rule.patch": ("plx_inv_1", "Cnt.c"),
    "drc_gat_c_below_rule.patch": ("plx_inv_1", "Gat.c"),
    "drc_gat_d_below_rule.patch": ("plx_buf_1", "Gat.d"),
}

# The kit states the gate length three times: GatPoly width, NFET and PFET channel length.
ALSO = {"Gat.a": {"Gat.a", "Gat.a1", "Gat.a2"}}


def measure(gds, name: str, rule: str) -> float:
    """The drawn value of the figure that the rule limits, in cell name (um)."""
    cell = next(c for c in gdstk.read_gds(str(gds)).cells if c.name == name)

    def boxes(layer):
        lay, dt = LAYERS[layer]
        return [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (lay, dt)]

    gates = [b for b in boxes("GatPoly") if b[1][1] - b[0][1] > T.PMOS_Y1 - T.NMOS_Y1]   # vertical gate lines
    activ = min(boxes("Activ"), key=lambda b: (b[0][1], b[0][0]))            # the lowest (NMOS) Activ
    if rule == "Gat.a":
        (gate,) = gates
        return gate[1][0] - gate[0][0]
    if rule == "Cnt.c":
        conts = [b for b in boxes("Cont") if activ[0][1] <= b[0][1] and b[1][1] <= activ[1][1]]
        return min(b[0][0] for b in conts) - activ[0][0]
    if rule == "Gat.c":
        (gate,) = gates
        return activ[0][1] - gate[0][1]
    if rule == "Gat.d":
        # The input gate (leftmost) to the full-band PMOS Activ of the output stage on its right.
        first = min(gates, key=lambda b: b[0][0])
        full = [b for b in boxes("Activ") if abs(b[0][1] - T.PMOS_Y0) < 1e-9 and abs(b[1][1] - T.PMOS_Y1) < 1e-9]
        return min(b[0][0] for b in full if b[0][0] > first[1][0]) - first[1][0]
    raise KeyError(rule)


@pytest.fixture(scope="module")
def damaged(tmp_path_factory):
    def jobs(base, submit):
        def build(patch):
            copy = patched_repo(patch, base / patch)
            run_in(copy, "-m", "plaxel.library", str(copy / "out"))
            return copy / "out"

        for patch, (name, _) in KINDS.items():
            top = library.row_name(name)
            submit(f"{patch}:build", lambda p=patch: build(p))
            submit(patch, lambda out, p=patch, t=top: (out, run_drc(out / f"{t}.gds", t, base / f"run_{p}")),
                   f"{patch}:build")
    return batch(tmp_path_factory, "drc_kinds", jobs)


@pytest.mark.parametrize("patch, rule", [(p, r) for p, (_, r) in KINDS.items()])
def test_drawn_value_is_exactly_the_rule(built, patch, rule):
    name = KINDS[patch][0]
    assert measure(built / f"{name}.gds", name, rule) == pytest.approx(RULES[rule], abs=1e-9)


@pytest.mark.parametrize("patch, rule", [(p, r) for p, (_, r) in KINDS.items()])
def test_one_grid_step_past_the_rule_fails_naming_it(damaged, patch, rule):
    name = KINDS[patch][0]
    out, res = damaged[patch].result()
    assert measure(out / f"{name}.gds", name, rule) == pytest.approx(RULES[rule] - GRID, abs=1e-9)
    assert res.count > 0 and set(res.by_rule) == ALSO.get(rule, {rule}), res.table()
    assert {item.cell.split(":")[0] for item in res.items} == {name}


@pytest.mark.parametrize("patch", KINDS)
def test_patch_says_it_is_a_deliberate_bug(patch):
    from conftest import CASES
    assert (CASES / patch).read_text().startswith("# Deliberate test bug")
