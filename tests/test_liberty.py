"""Liberty views over every cell of plaxel.cells: the committed files equal the regenerated ones (1 % or 0.5 ps),
their content against each cell's intent and the kit's thresholds, timing_sense from the measured edges, the
tie cells' constant and DC check, cell_leakage_power as the mean (and min or max in its place caught), the
worst-case figures as the greatest in both orders, the compare rule at its limits on each side, garbled and
missing input, the ngspice runner's failures, the layering of the split, and OpenSTA reading both files."""
import ast
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import REPO
from views_common import (BUFFERS, FILLS, INV, LOGIC, TAP, TAPS, TIES, arc, attr, cell_span, drop_group,
                          edit_entries, entry, expected_sense, extracted, regenerated, set_attr)
from plaxel import CheckError
from plaxel.cells import CELLS, inputs, outputs
from plaxel.characterizer import decks
from plaxel.corners import SLOW, TYP
from plaxel.figures import greatest, least, mean
from plaxel.signoff import logic, spice
from plaxel.views import liberty as L
from plaxel.views import states as ST

CORNERS = (TYP, SLOW)
VIEWS = REPO / "views"
SINGLE = [c for c in LOGIC if len(inputs(c)) == 1]     # cells of several inputs: tests/test_liberty_multi.py


def committed(corner) -> Path:
    return L.liberty_path(VIEWS, corner)


@pytest.fixture(scope="module")
def regen(tmp_path_factory, built):
    """Both files regenerated once a session by `python -m plaxel.characterizer ... --compare views`."""
    return regenerated(tmp_path_factory, built)


# ------------------------------------------------------------------ committed against regenerated

def test_cli_regenerates_and_its_compare_passes(regen):
    folder, proc = regen
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert "agrees with the regenerated files" in proc.stdout
    for k in CORNERS:
        assert L.liberty_path(folder, k).is_file()


def test_committed_equals_regenerated(regen):
    folder, _ = regen
    for k in CORNERS:
        assert L.compare(committed(k), L.liberty_path(folder, k)) == []


def test_tables_over_the_kits_range_with_its_thresholds(regen):
    folder, _ = regen
    for k in CORNERS:
        lib = L.read(L.liberty_path(folder, k))
        kit = L.read(L.kit_liberty(k))
        for a in L.THRESHOLD_ATTRS + L.UNIT_ATTRS:
            assert lib.simple(a) == kit.simple(a), a
        assert lib.complex("capacitive_load_unit") == kit.complex("capacitive_load_unit")
        ref = L.timing_table(kit, L.KIT_REFERENCE_CELL, "Y", "A", "cell_rise")
        for cell in SINGLE:
            pin_in, pin_out = arc(cell)
            for name in L.TABLES:
                t = L.timing_table(lib, cell, pin_out, pin_in, name)
                assert len(t.index_1) >= 3 and len(t.index_2) >= 3
                assert (t.index_1[0], t.index_1[-1]) == (ref.index_1[0], ref.index_1[-1])
                assert (t.index_2[0], t.index_2[-1]) == (ref.index_2[0], ref.index_2[-1])
                assert set(ref.index_1) <= set(t.index_1) and set(ref.index_2) <= set(t.index_2)
                assert all(v > 0 for row in t.values for v in row), (cell, name)


# ------------------------------------------------------------------ content against each cell's intent

@pytest.mark.parametrize("corner", CORNERS, ids=lambda k: k.name)
@pytest.mark.parametrize("name", sorted(CELLS))
def test_content_of_each_cell(built, corner, name):
    lib = L.read(committed(corner))
    assert lib.name == f"plaxel_{corner.name}"
    assert {c.name for c in lib.sub("cell")} == set(CELLS)
    mod = CELLS[name]
    c = lib.one("cell", name)
    assert c.number("area") == pytest.approx(L.cell_area(built / f"{name}.gds", name), abs=1e-6)
    assert {g.name: g.simple("pg_type") for g in c.sub("pg_pin")} == {"VDD": "primary_power", "VSS": "primary_ground"}
    assert [p.name for p in c.sub("pin")] == L.pin_order(name)
    for p in c.sub("pin"):
        want = "output" if p.name in mod.FUNCTIONS else "input"
        assert p.simple("direction") == want, p.name
        if want == "output":
            assert p.simple("function") == mod.FUNCTIONS[p.name]
    leak = [g.number("value") for g in c.sub("leakage_power")]
    if mod.KIND in ("logic", "switch") and name not in SINGLE:     # in detail: tests/test_liberty_multi.py
        for o in outputs(name):
            p = c.one("pin", o)
            assert sorted(t.simple("related_pin") for t in p.sub("timing")) == sorted(ST.related_pins(name, o))
            assert p.simple("three_state") == ST.three_state(name, o)
        assert all(c.one("pin", p).number("capacitance") > 0 for p in inputs(name))
        legal = {L.when_of(inputs(name), [s[p] for p in inputs(name)]) for s in ST.legal_states(name)}
        assert {g.simple("when") for g in c.sub("leakage_power")} == legal and all(v > 0 for v in leak)
    elif mod.KIND == "logic":
        pin_in, pin_out = arc(name)
        assert L.timing_sense(lib, name, pin_out, pin_in) == expected_sense(name)
        assert c.one("pin", pin_in).number("capacitance") > 0
        assert {g.simple("when") for g in c.sub("leakage_power")} == {pin_in, "!" + pin_in}
        assert all(v > 0 for v in leak)
    elif mod.KIND == "latch":             # its groups in detail: tests/test_latch_views.py, test_liberty_latch.py
        assert c.one("latch").args == ["IQ", "IQN"]
        assert len(leak) == len({g.simple("when") for g in c.sub("leakage_power")}) > 0 and all(v > 0 for v in leak)
        assert all(c.one("pin", p).number("capacitance") > 0 for p in inputs(name))
    elif mod.KIND == "tie":
        (out,) = outputs(name)
        assert inputs(name) == [] and c.one("pin", out).sub("timing") == []
        assert c.one("pin", out).simple("function") in ("0", "1")
        assert leak == [] and c.number("cell_leakage_power") > 0
    else:
        assert c.sub("pin") == [] and leak == []
        flag = {"tap": "is_tap_cell", "fill": "is_filler_cell"}[mod.KIND]
        assert c.simple(flag) == "true"
    if leak:
        assert c.number("cell_leakage_power") == pytest.approx(mean(leak), rel=1e-5)   # 6 digits each


def test_every_kind_is_present():
    assert LOGIC and TIES and TAPS and FILLS and BUFFERS and INV in LOGIC


def test_buffer_tables_are_positive_unate():
    for k in CORNERS:
        lib = L.read(committed(k))
        for cell in BUFFERS:
            pin_in, pin_out = arc(cell)
            assert L.timing_sense(lib, cell, pin_out, pin_in) == "positive_unate"
            for name in L.TABLES:
                assert L.timing_table(lib, cell, pin_out, pin_in, name).values


def test_leakage_mean_beside_the_kits_inverter():
    """The convention is the kit's: its sg13g2_inv_1 writes the mean (63.0 pW typical, 306.5 pW slow)."""
    for k in CORNERS:
        kit = L.read(L.kit_liberty(k)).one("cell", CELLS[INV].KIT_NEAREST)
        states = [g.number("value") for g in kit.sub("leakage_power")]
        assert kit.number("cell_leakage_power") == pytest.approx(mean(states), rel=1e-5)
        assert kit.number("cell_leakage_power") != pytest.approx(greatest(states), rel=0.05)


# ------------------------------------------------------------------ the writer: mean and greatest

def _inverter_data(leak, cap):
    facts = L.kit_facts(TYP)
    pin_in, pin_out = arc(INV)
    t = L.Table(facts.index_1, facts.index_2, [[0.1] * len(facts.index_2) for _ in facts.index_1])
    return L.CellData(INV, 4.0, leak, {pin_in: cap}, {(pin_out, pin_in): {n: t for n in L.TABLES}},
                      {(pin_out, pin_in): "negative_unate"}), facts


@pytest.mark.parametrize("reducer", [None, "least", "greatest"])
@pytest.mark.parametrize("order", [0, 1])
def test_writer_takes_the_mean_leakage(monkeypatch, order, reducer):
    """Unequal states in both orders give the mean; with min or max in its place the figure is wrong."""
    pin_in, _ = arc(INV)
    leak = {"!" + pin_in: 10.0, pin_in: 30.0}
    if order:
        leak = {pin_in: 30.0, "!" + pin_in: 10.0}
    if reducer:
        monkeypatch.setattr(L, "mean", {"least": least, "greatest": greatest}[reducer])
    d, facts = _inverter_data(leak, (0.001, 0.002))
    c = L.parse(L.liberty_text({INV: d}, TYP, facts)).one("cell", INV)
    assert (c.number("cell_leakage_power") == 20.0) == (reducer is None)
    assert sorted(g.number("value") for g in c.sub("leakage_power")) == [10.0, 30.0]


@pytest.mark.parametrize("order", [0, 1])
def test_writer_takes_the_greatest_capacitance(order):
    pin_in, _ = arc(INV)
    cap = (0.001, 0.002) if order == 0 else (0.002, 0.001)
    d, facts = _inverter_data({"!" + pin_in: 1.0, pin_in: 2.0}, cap)
    c = L.parse(L.liberty_text({INV: d}, TYP, facts)).one("cell", INV)
    assert c.one("pin", pin_in).number("capacitance") == 0.002
    assert c.one("pin", pin_in).number("max_transition") == max(facts.index_1)


@pytest.mark.parametrize("fn,expect", [(greatest, 2.0), (least, 1.0), (mean, 1.5), (L.greatest, 2.0)])
def test_reductions_in_both_orders(fn, expect):
    assert fn([1.0, 2.0]) == expect
    assert fn([2.0, 1.0]) == expect
    with pytest.raises(CheckError):
        fn([])


def test_worst_figures_written_are_the_greatest():
    for k in CORNERS:
        lib = L.read(committed(k))
        for cell in SINGLE:
            pin_in, pin_out = arc(cell)
            c = lib.one("cell", cell)
            a = c.one("pin", pin_in)
            assert a.number("capacitance") == max(a.number("rise_capacitance"), a.number("fall_capacitance"))
            t = L.timing_table(lib, cell, pin_out, pin_in, "cell_rise")
            assert a.number("max_transition") == max(t.index_1)
            assert c.one("pin", pin_out).number("max_capacitance") == max(t.index_2)


def test_writer_refuses_a_cell_without_its_sense_or_capacitance():
    pin_in, pin_out = arc(INV)
    d, facts = _inverter_data({"!" + pin_in: 1.0, pin_in: 2.0}, (0.001, 0.002))
    d.senses = {}
    with pytest.raises(CheckError, match="timing_sense"):
        L.liberty_text({INV: d}, TYP, facts)
    d, facts = _inverter_data({"!" + pin_in: 1.0, pin_in: 2.0}, (0.001, 0.002))
    d.cap = {}
    with pytest.raises(CheckError, match="capacitance"):
        L.liberty_text({INV: d}, TYP, facts)


# ------------------------------------------------------------------ timing_sense from the measured edges

@pytest.mark.parametrize("corner", CORNERS, ids=lambda k: k.name)
def test_sense_from_the_measured_levels(corner):
    v = corner.vdd
    assert decks.sense_of(v, 0.0, v, v) == "negative_unate"
    assert decks.sense_of(0.0, v, 0.0, v) == "positive_unate"
    # An edge that does not move the output across half the supply decides nothing.
    for levels in ((v, 0.51 * v, v), (0.0, 0.49 * v, 0.0), (v, 0.0, 0.0), (0.0, v, v)):
        with pytest.raises(CheckError):
            decks.sense_of(*levels, v)
    assert decks.sense_of(v, 0.49 * v, v, v) == "negative_unate"


@pytest.mark.parametrize("cell", SINGLE)
def test_settle_checks_follow_the_function(cell):
    """The table deck's levels are judged against the function: the other sense's levels fail."""
    v = TYP.vdd
    inv = expected_sense(cell) == "negative_unate"
    good = (v, 0.0, v) if inv else (0.0, v, 0.0)
    res = {"v00": good[0], "v10": good[1], "v20": good[2], "di0": 1e-10, "dj0": 2e-10, "tr0": 3e-10, "tf0": 4e-10}
    sense, figs = decks.read_table_point(cell, res, 0, v)
    assert sense == expected_sense(cell)
    # Which measured delay is the rise: after the input fell for an inverting cell, after it rose otherwise.
    assert (figs["cell_rise"], figs["cell_fall"]) == ((2e-10, 1e-10) if inv else (1e-10, 2e-10))
    flipped = dict(res, v00=v - good[0], v10=v - good[1], v20=v - good[2])
    with pytest.raises(CheckError, match="states"):
        decks.read_table_point(cell, flipped, 0, v)
    for key, frac in (("v10", 0.021), ("v20", 0.021)):
        off = dict(res, **{key: abs(res[key] - frac * v)})
        with pytest.raises(CheckError):
            decks.read_table_point(cell, off, 0, v)
        ok = dict(res, **{key: abs(res[key] - 0.019 * v)})
        decks.read_table_point(cell, ok, 0, v)


def test_a_cell_without_an_arc_is_refused(monkeypatch):
    monkeypatch.setattr(CELLS[INV], "FUNCTIONS", {arc(INV)[1]: "1"})
    with pytest.raises(CheckError, match="does not follow"):
        decks.arc_of(INV)


# ------------------------------------------------------------------ tie cells: the DC check by simulation

@pytest.fixture(scope="module")
def tie_dc(built, tmp_path_factory):
    nets = extracted(tmp_path_factory, built)
    subs = {c: spice.read_subckt(nets[c], c) for c in TIES}
    out = {}
    for k in CORNERS:
        body, names, states = decks.dc_deck(subs, k)
        res = spice.run_deck(tmp_path_factory.mktemp(f"tie-{k.name}"), "tie dc", body, names, corner=k)
        out[k.name] = (states, res)
    return out


@pytest.mark.parametrize("corner", CORNERS, ids=lambda k: k.name)
def test_tie_outputs_sit_at_their_constant(tie_dc, corner):
    states, res = tie_dc[corner.name]
    leak = decks.read_dc(states, res, corner, 1e-12)
    assert sorted(leak) == TIES and all(list(v) == [""] and v[""] > 0 for v in leak.values())
    for k, (cell, _, _) in states.items():
        (pin,) = outputs(cell)
        want = int(CELLS[cell].FUNCTIONS[pin])
        assert logic.level(res[f"v_{pin.lower()}{k}"], corner.vdd) == want


@pytest.mark.parametrize("corner", CORNERS, ids=lambda k: k.name)
@pytest.mark.parametrize("side", ["inner", "outer"])
def test_tie_dc_check_just_past_each_bound(tie_dc, corner, side):
    """A tie output moved just past the logic check's bound on either side fails; just inside passes."""
    states, res = tie_dc[corner.name]
    v, m = corner.vdd, logic.MARGIN_FRAC
    for k, (cell, _, _) in states.items():
        (pin,) = outputs(cell)
        high = CELLS[cell].FUNCTIONS[pin] == "1"
        if side == "inner":
            bound = logic.HIGH_FRAC * v if high else logic.LOW_FRAC * v
            past, inside = (bound * 0.999, bound * 1.001) if high else (bound * 1.001, bound * 0.999)
        else:
            bound = (1 + m) * v if high else -m * v
            past, inside = (bound * 1.001, bound * 0.999)
        key = f"v_{pin.lower()}{k}"
        decks.read_dc(states, dict(res, **{key: inside}), corner, 1e-12)
        with pytest.raises(CheckError, match=cell):
            decks.read_dc(states, dict(res, **{key: past}), corner, 1e-12)


# ------------------------------------------------------------------ the Liberty function

@pytest.mark.parametrize("expr,values,want", [("!A", {"A": 1}, 0), ("A", {"A": 1}, 1), ("1", {}, 1), ("0", {}, 0),
                                              ("!(A)", {"A": 0}, 1), ("(A&B)|!C", {"A": 1, "B": 0, "C": 1}, 0),
                                              ("A*B+C^D", {"A": 1, "B": 1, "C": 1, "D": 1}, 1), ("A'", {"A": 0}, 1)])
def test_function_evaluation(expr, values, want):
    assert L.evaluate(expr, values) == want


@pytest.mark.parametrize("expr", ["", "A B", "(A", "A)", "A & $", "B"])
def test_unreadable_function_fails(expr):
    with pytest.raises(CheckError):
        L.evaluate(expr, {"A": 1})


# ------------------------------------------------------------------ the compare rule at its limits

def _compare_edited(tmp_path, text: str, corner=TYP) -> list[str]:
    path = tmp_path / "committed.lib"
    path.write_text(text)
    return L.compare(path, committed(corner))


@pytest.mark.parametrize("factor,passes", [(1.0101, False), (1.0099, True), (0.9899, False), (0.9901, True)])
def test_relative_limit_of_a_time(tmp_path, factor, passes):
    text = committed(TYP).read_text()
    facts = L.kit_facts(TYP)
    i, j = len(facts.index_1) - 3, len(facts.index_2) - 4
    v = entry(text, INV, "cell_rise", i, j)
    assert 0.01 * v > L.TIME_FLOOR_NS            # the 1 % branch decides here
    text = edit_entries(text, INV, "cell_rise", lambda a, b, x: x * factor if (a, b) == (i, j) else x)
    diffs = _compare_edited(tmp_path, text)
    assert (diffs == []) == passes, diffs


@pytest.mark.parametrize("delta,passes", [(0.000505, False), (0.000495, True), (-0.000505, False), (-0.000495, True)])
def test_absolute_limit_of_a_time(tmp_path, delta, passes):
    text = committed(TYP).read_text()
    v = entry(text, INV, "fall_transition", 0, 0)
    assert 0.01 * v < L.TIME_FLOOR_NS            # the 0.5 ps branch decides here
    text = edit_entries(text, INV, "fall_transition", lambda a, b, x: x + delta if (a, b) == (0, 0) else x)
    diffs = _compare_edited(tmp_path, text)
    assert (diffs == []) == passes, diffs


@pytest.mark.parametrize("name", ["rise_capacitance", "cell_leakage_power"])
@pytest.mark.parametrize("factor,passes", [(1.0101, False), (1.0099, True), (0.9899, False), (0.9901, True)])
def test_relative_limit_of_other_figures(tmp_path, name, factor, passes):
    text = committed(SLOW).read_text()
    v = float(attr(text, INV, name)[0])
    text = set_attr(text, INV, name, repr(v * factor))
    diffs = _compare_edited(tmp_path, text, SLOW)
    assert (diffs == []) == passes, diffs


def test_one_cell_off_among_good_ones(tmp_path):
    """One entry of one cell at one corner off: only that corner and that cell are named."""
    for k in CORNERS:
        (tmp_path / L.liberty_path(tmp_path, k).name).write_text(committed(k).read_text())
    L.check_same(tmp_path, VIEWS)
    cell = BUFFERS[0]
    text = committed(SLOW).read_text()
    text = edit_entries(text, cell, "cell_fall", lambda a, b, x: x * 1.02 if (a, b) == (3, 3) else x)
    L.liberty_path(tmp_path, SLOW).write_text(text)
    with pytest.raises(L.LibertyMismatch, match=SLOW.name) as exc:
        L.check_same(tmp_path, VIEWS)
    msg = str(exc.value)
    assert TYP.name not in msg and f"cell({cell})" in msg
    assert not any(f"cell({c})" in msg for c in CELLS if c != cell)


def test_a_changed_string_is_a_difference(tmp_path):
    text = committed(TYP).read_text().replace("timing_sense : negative_unate", "timing_sense : positive_unate")
    assert any("timing_sense" in d for d in _compare_edited(tmp_path, text))
    (cell,) = TIES[:1]
    (pin,) = outputs(cell)
    flipped = "0" if CELLS[cell].FUNCTIONS[pin] == "1" else "1"
    text = set_attr(committed(TYP).read_text(), cell, "function", f'"{flipped}"')
    assert any("function" in d for d in _compare_edited(tmp_path, text))


# ------------------------------------------------------------------ garbled and missing input

@pytest.mark.parametrize("damage", ["truncated", "no_semicolon", "extra_brace", "empty", "bare_word", "bad_number"])
def test_garbled_liberty_is_an_error(tmp_path, damage):
    text = committed(TYP).read_text()
    area = attr(text, INV, "area")[0]
    if damage == "truncated":
        text = text[: len(text) // 2]
    elif damage == "no_semicolon":
        text = text.replace(f"area : {area};", f"area : {area}", 1)
    elif damage == "extra_brace":
        text = text.replace(f"  cell ({TAP}) {{", f"  }}\n  cell ({TAP}) {{", 1)
    elif damage == "empty":
        text = ""
    elif damage == "bare_word":
        text = text.replace("    pg_pin (VDD) {", "    pg_pin (VDD) {\n      garbage\n", 1)
    elif damage == "bad_number":
        first = f"{L.kit_facts(TYP).index_1[0]:g}"
        assert f'"{first}, ' in text
        text = text.replace(f'"{first}, ', f'"{first}x, ', 1)
    with pytest.raises(CheckError):
        _compare_edited(tmp_path, text)


def test_missing_file_is_an_error(tmp_path):
    with pytest.raises(CheckError):
        L.compare(tmp_path / "none.lib", committed(TYP))
    with pytest.raises(CheckError):
        L.compare(committed(TYP), tmp_path / "none.lib")


@pytest.mark.parametrize("table", L.TABLES)
def test_missing_table_is_an_error(tmp_path, table):
    text = drop_group(committed(TYP).read_text(), INV, table)
    with pytest.raises(CheckError, match=table):
        _compare_edited(tmp_path, text)
    path = tmp_path / "regen.lib"
    path.write_text(text)
    with pytest.raises(CheckError):
        L.compare(committed(TYP), path)


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_missing_cell_is_an_error(tmp_path, cell):
    lines = committed(TYP).read_text().split("\n")
    s, e = cell_span(lines, cell)
    with pytest.raises(CheckError, match=cell):
        _compare_edited(tmp_path, "\n".join(lines[:s] + lines[e + 1:]))


def test_kit_liberty_of_a_missing_kit_fails(monkeypatch):
    monkeypatch.setattr(L.kit, "stdcell", lambda name="nokit": L.kit.kit_root("nokit"))
    with pytest.raises(CheckError, match="nokit"):
        L.kit_facts(TYP)


# ------------------------------------------------------------------ the split: no view module reaches up

def test_no_view_module_imports_a_higher_layer():
    higher = ("plaxel.signoff", "plaxel.characterizer", "plaxel.report", "plaxel.grade")
    for path in sorted((REPO / "plaxel" / "views").glob("*.py")):
        tree = ast.parse(path.read_text())
        names = [a.name for n in ast.walk(tree) if isinstance(n, ast.Import) for a in n.names]
        names += [n.module or "" for n in ast.walk(tree) if isinstance(n, ast.ImportFrom)]
        assert not [n for n in names if n.startswith(higher)], path.name


def test_one_logical_lines_reader():
    """The netlist line joiner exists once (plaxel.signoff.spice) and keeps comments only when asked."""
    for path in sorted((REPO / "plaxel").rglob("*.py")):
        tree = ast.parse(path.read_text())
        defs = [n.name for n in ast.walk(tree) if isinstance(n, ast.FunctionDef) and "logical_lines" in n.name]
        assert defs == (["logical_lines"] if path.name == "spice.py" and path.parent.name == "signoff" else []), path
    text = "* c\n.subckt x a\n* between\n+ b\nM1 a b c d sg13_lv_nmos\n"
    assert spice.logical_lines(text) == [".subckt x a b", "M1 a b c d sg13_lv_nmos"]
    assert spice.logical_lines(text, keep_comments=True) == ["* c", ".subckt x a b", "* between",
                                                             "M1 a b c d sg13_lv_nmos"]
    with pytest.raises(CheckError):
        spice.logical_lines("+ a\n")


# ------------------------------------------------------------------ the ngspice runner

def test_runner_failed_measurement_is_an_error(tmp_path):
    body = spice.corner_lines(TYP) + "V1 a 0 PWL(0 0 1n 1.2)\nR1 a 0 1k\n.tran 10p 2n\n" \
        ".meas tran t1 WHEN v(a)=0.6 RISE=1\n"
    assert spice.run_deck(tmp_path / "ok", "ok", body, ["t1"])["t1"] == pytest.approx(0.5e-9, rel=1e-3)
    bad = body + ".meas tran t2 WHEN v(a)=5 RISE=1\n"
    for names in (["t1", "t2"], ["t1"]):
        with pytest.raises(spice.SpiceError, match="t2"):
            spice.run_deck(tmp_path / "bad", "bad", bad, names)
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.run_deck(tmp_path / "none", "none", body, ["t1", "t3"])


def test_runner_writes_spiceinit_with_one_thread(tmp_path):
    spice.write_deck(tmp_path, "t", "R1 a 0 1k\n")
    init = (tmp_path / ".spiceinit").read_text()
    assert "osdi" in init and init.rstrip().endswith("set num_threads=1")


def test_runner_rejects_bad_netlists(tmp_path):
    pin_in, pin_out = arc(INV)
    head = f".subckt {INV} {pin_in} {pin_out} VDD VSS\n"
    with pytest.raises(CheckError):
        spice.read_subckt(tmp_path / "none.spice", INV)
    p = tmp_path / "x.spice"
    p.write_text(head + f"M1 {pin_out} {pin_in} VSS VSS nch w=1u l=1u\n.ends\n")
    with pytest.raises(CheckError):
        spice.read_subckt(p, INV)
    p.write_text(head + f"C1 {pin_out} 0 1f\n")
    with pytest.raises(CheckError):
        spice.read_subckt(p, INV)
    p.write_text(f".subckt other {pin_in} {pin_out}\n.ends\n")
    with pytest.raises(CheckError):
        spice.read_subckt(p, INV)


def test_runner_ngspice_error_is_an_error(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run_deck(tmp_path, "bad", spice.corner_lines(TYP) + "X1 a 0 nosuchmodel\n.tran 1p 1n\n"
                       ".meas tran v1 FIND v(a) AT=0.5n\n", ["v1"])


@pytest.mark.parametrize("corner", CORNERS, ids=lambda k: k.name)
def test_runner_checks_the_written_deck_is_the_corners(tmp_path, corner):
    other = SLOW if corner is TYP else TYP
    body = spice.corner_lines(corner) + f"Vdd vdd 0 {corner.vdd}\nR1 vdd 0 1k\n.tran 10p 1n\n" \
        ".meas tran v1 FIND v(vdd) AT=0.5n\n"
    spice.run_deck(tmp_path / "ok", "ok", body, ["v1"], corner=corner)
    with pytest.raises(spice.CornerMismatch, match="not a"):
        spice.run_deck(tmp_path / "bad", "bad", body, ["v1"], corner=other)


# ------------------------------------------------------------------ OpenSTA

def test_opensta_reads_both_files(tmp_path):
    out = L.sta_read([committed(k) for k in CORNERS], tmp_path)
    assert f"cells {2 * len(CELLS)}" in out


def test_opensta_garbled_file_fails(tmp_path):
    bad = tmp_path / "bad.lib"
    bad.write_text(committed(TYP).read_text()[:3000])
    with pytest.raises(CheckError):
        L.sta_read([bad], tmp_path / "run")
    with pytest.raises(CheckError):
        L.sta_read([tmp_path / "none.lib"], tmp_path / "run2")


def test_opensta_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="sta"):
        L.sta_read([committed(TYP)], tmp_path / "run")


def test_cli_bad_input_fails_with_a_message(tmp_path):
    proc = subprocess.run([sys.executable, "-m", "plaxel.characterizer", "--out", str(tmp_path / "o"),
                           "--run", str(tmp_path / "r"), "--gds", str(tmp_path / "none")],
                          cwd=REPO, capture_output=True, text=True)
    assert proc.returncode == 1 and "FAIL" in proc.stderr and "Traceback" not in proc.stderr
