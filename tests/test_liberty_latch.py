"""The sequential Liberty view of the latch cell plx_cfgbit (the plx_cfgbit contract between the helpers):
the writer holds every group of the contract and OpenSTA reads it at both corners; the writer still writes
the committed cells as they are; its greatest and mean figures on unequal inputs in both orders; garbled and
missing input; the compare rule on the constraint tables; the bisection's bracket and criterion (undecided
fails); and on the schematic at typ, the setup and hold brackets proven by fresh simulations (just inside
captures, just outside fails) and the characterizer's wiring for a cell of KIND "latch", both with the cell
registered locally in plaxel.cells."""
import copy
import functools

import pytest

from conftest import REPO
from plaxel import CheckError
from plaxel.cells import CELLS, plx_cfgbit
from plaxel.corners import SLOW, TYP
from plaxel.figures import greatest, least, mean
from plaxel.signoff import spice
from plaxel.views import liberty as L
from plaxel.views import liberty_latch as LL
from plaxel.characterizer import latch, run
from plaxel.characterizer import latch_decks as LD
from plaxel.characterizer.shape import Shape

CELL = plx_cfgbit.NAME
CORNERS = (TYP, SLOW)
SCHEMATIC = REPO / "schematics" / f"{CELL}.cdl"
VIEWS = REPO / "views"


@pytest.fixture(autouse=True)
def registered(monkeypatch):
    """plx_cfgbit in plaxel.cells.CELLS for this test (whether or not the library registers it yet)."""
    monkeypatch.setitem(CELLS, CELL, plx_cfgbit)


@pytest.fixture(scope="module")
def module_registered():
    with pytest.MonkeyPatch.context() as mp:
        mp.setitem(CELLS, CELL, plx_cfgbit)
        yield


def roles():
    return LL.latch_roles(CELL)


@functools.lru_cache(maxsize=None)
def kit_facts(corner):
    """The kit's facts at a corner, read once (the kit's Liberty takes a second or two to parse)."""
    return L.kit_facts(corner)


# ------------------------------------------------------------------ synthetic data for the writer

def _table(facts, base):
    return L.Table(list(facts.index_1), list(facts.index_2),
                   [[round(base + 0.01 * i + 0.001 * j, 6) for j in range(len(facts.index_2))]
                    for i in range(len(facts.index_1))])


def _ctable(facts, base):
    idx = LL.constraint_index(facts)
    return L.Table(list(idx), list(idx), [[round(base + 0.01 * i + 0.001 * j, 6) for j in range(2)] for i in range(2)])


def latch_data(facts, caps=None, leak=None) -> L.CellData:
    r = roles()
    d = L.CellData(CELL, 11.2896)
    states = [LL.state_when(CELL, s) for s in LL.latch_states(CELL)]
    d.leakage = leak if leak is not None else {w: 10.0 + k for k, w in enumerate(states)}
    d.cap = caps if caps is not None else {r.data: (0.002, 0.001), r.comp: (0.0021, 0.0011), r.enable: (0.0015, 0.0012)}
    senses = {r.enable: "non_unate", r.data: "positive_unate", r.comp: "negative_unate"}
    flip = {"non_unate": "non_unate", "positive_unate": "negative_unate", "negative_unate": "positive_unate"}
    for k, out in enumerate((r.q, r.qb)):
        for m, rel in enumerate((r.enable, r.data, r.comp)):
            d.tables[(out, rel)] = {n: _table(facts, 0.1 * (k + 1) + 0.01 * m + 0.001 * t)
                                    for t, n in enumerate(L.TABLES)}
            d.senses[(out, rel)] = senses[rel] if out == r.q else flip[senses[rel]]
    for k, ttype in enumerate(L.CONSTRAINT_TYPES):
        rise, fall = _ctable(facts, 0.05 + k), _ctable(facts, 0.07 + k)
        d.constraints[(r.data, ttype)] = {"rise_constraint": rise, "fall_constraint": fall}
        d.constraints[(r.comp, ttype)] = {"rise_constraint": fall, "fall_constraint": rise}
    return d


def written(d, corner=TYP, facts=None):
    facts = facts or kit_facts(corner)
    return L.parse(L.liberty_text({d.name: d}, corner, facts))


# ------------------------------------------------------------------ the writer: every group of the contract

@pytest.mark.parametrize("corner", CORNERS, ids=lambda k: k.name)
def test_writer_holds_every_group_of_the_contract(corner):
    facts = kit_facts(corner)
    d = latch_data(facts)
    lib = written(d, corner, facts)
    r = roles()
    idx = [facts.kit_index_1[1], facts.kit_index_1[3]]
    tmpl = lib.one("lu_table_template", "constraint_2x2")
    assert tmpl.simple("variable_1") == "related_pin_transition"
    assert tmpl.simple("variable_2") == "constrained_pin_transition"
    assert L.numbers(tmpl.complex("index_1")[0][0]) == idx == L.numbers(tmpl.complex("index_2")[0][0])
    c = lib.one("cell", CELL)
    assert c.number("area") == 11.2896
    whens = {g.simple("when"): g.number("value") for g in c.sub("leakage_power")}
    assert set(whens) == {"!D&DB&!WE&!Q", "!D&DB&!WE&Q", "D&!DB&!WE&!Q", "D&!DB&!WE&Q", "!D&DB&WE&!Q", "D&!DB&WE&Q"}
    assert c.number("cell_leakage_power") == pytest.approx(mean(whens.values()))
    assert {g.name: g.simple("pg_type") for g in c.sub("pg_pin")} == {"VDD": "primary_power", "VSS": "primary_ground"}
    assert [p.name for p in c.sub("pin")] == ["D", "DB", "WE", "Q", "QB"]
    for pin in (r.data, r.comp):
        p = c.one("pin", pin)
        assert p.simple("direction") == "input" and p.simple("clock") is None
        assert p.number("max_transition") == max(facts.index_1)
        ts = {t.simple("timing_type"): t for t in p.sub("timing")}
        assert sorted(ts) == ["hold_falling", "setup_falling"]
        for ttype, t in ts.items():
            assert t.simple("related_pin") == r.enable
            for n in ("rise_constraint", "fall_constraint"):
                g = t.one(n)
                assert g.name == "constraint_2x2"
                tab = L.table_of(g)
                assert tab.index_1 == idx and tab.index_2 == idx
                want = d.constraints[(pin, ttype)][n]
                assert tab.values == want.values
    we = c.one("pin", r.enable)
    assert we.simple("direction") == "input" and we.simple("clock") == "true" and we.sub("timing") == []
    for out, func in ((r.q, "IQ"), (r.qb, "IQN")):
        p = c.one("pin", out)
        assert p.simple("direction") == "output" and p.simple("function") == func
        assert p.number("max_capacitance") == max(facts.index_2)
        arcs = {t.simple("related_pin"): t for t in p.sub("timing")}
        assert list(arcs) == [r.enable, r.data, r.comp]
        assert arcs[r.enable].simple("timing_type") == "rising_edge"
        assert arcs[r.enable].simple("timing_sense") == "non_unate"
        for rel in (r.data, r.comp):
            assert arcs[rel].simple("timing_type") == "combinational"
        for rel, t in arcs.items():
            assert t.simple("timing_sense") == d.senses[(out, rel)]
            for n in L.TABLES:
                assert L.table_of(t.one(n)).values == d.tables[(out, rel)][n].values
                assert t.one(n).name == f"delay_{len(facts.index_1)}x{len(facts.index_2)}"
    g = c.one("latch")
    assert g.args == ["IQ", "IQN"] and g.simple("enable") == "WE" and g.simple("data_in") == "D"


def test_opensta_reads_both_files(tmp_path):
    paths = []
    for k in CORNERS:
        p = L.liberty_path(tmp_path, k)
        p.write_text(L.liberty_text({CELL: latch_data(kit_facts(k))}, k, kit_facts(k)))
        paths.append(p)
    out = L.sta_read(paths, tmp_path / "sta")
    assert "cells 2" in out


def test_no_constraint_template_without_a_latch():
    facts = kit_facts(TYP)
    t = _table(facts, 0.1)
    inv = L.CellData("plx_inv_1", 2.0, {"A": 1.0, "!A": 2.0}, {"A": (0.001, 0.002)},
                     {("Y", "A"): {n: t for n in L.TABLES}}, {("Y", "A"): "negative_unate"})
    assert "constraint" not in L.liberty_text({"plx_inv_1": inv}, TYP, facts)
    assert "lu_table_template (constraint_2x2)" in L.liberty_text({"plx_inv_1": inv, CELL: latch_data(facts)},
                                                                  TYP, facts)


# ------------------------------------------------------------------ the writer keeps writing the committed cells

def _data_from(lib) -> dict:
    """CellData of every cell of a Liberty file, as the writer would have been given it."""
    out = {}
    for c in lib.sub("cell"):
        d = L.CellData(c.name, c.number("area"))
        whens = c.sub("leakage_power")
        d.leakage = {g.simple("when"): g.number("value") for g in whens} or {"": c.number("cell_leakage_power")}
        for p in c.sub("pin"):
            if p.simple("direction") == "input":
                d.cap[p.name] = (p.number("rise_capacitance"), p.number("fall_capacitance"))
            for t in p.sub("timing"):
                rel, ttype = t.simple("related_pin"), t.simple("timing_type")
                if ttype in L.CONSTRAINT_TYPES:
                    d.constraints[(p.name, ttype)] = {n: L.table_of(t.one(n)) for n in L.CONSTRAINT_TABLES}
                else:
                    d.tables[(p.name, rel)] = {n: L.table_of(t.one(n)) for n in L.TABLES}
                    d.senses[(p.name, rel)] = t.simple("timing_sense")
        out[c.name] = d
    return out


@pytest.mark.parametrize("corner", CORNERS, ids=lambda k: k.name)
def test_writer_rewrites_the_committed_file_line_for_line(corner):
    """The committed file read back into CellData and written again is the same text, line for line, but for
    cell_leakage_power (the mean of the states' 6-digit values, not of the unrounded ones: within 1e-5)."""
    path = L.liberty_path(VIEWS, corner)
    text = L.liberty_text(_data_from(L.read(path)), corner, kit_facts(corner))
    old, new = path.read_text().split("\n"), text.split("\n")
    assert len(old) == len(new)
    for a, b in zip(old, new):
        if a != b:
            assert a.strip().startswith("cell_leakage_power :") and b.strip().startswith("cell_leakage_power :"), (a, b)
            x, y = (float(s.split(":")[1].strip(" ;")) for s in (a, b))
            assert y == pytest.approx(x, rel=1e-5)


# ------------------------------------------------------------------ greatest and mean, both orders

@pytest.mark.parametrize("pin", ["D", "DB", "WE"])
@pytest.mark.parametrize("order", [0, 1])
def test_capacitance_is_the_greatest_of_rise_and_fall(pin, order):
    facts = kit_facts(TYP)
    d = latch_data(facts)
    d.cap[pin] = (0.001, 0.003) if order == 0 else (0.003, 0.001)
    p = written(d).one("cell", CELL).one("pin", pin)
    assert p.number("capacitance") == 0.003
    assert (p.number("rise_capacitance"), p.number("fall_capacitance")) == d.cap[pin]


def test_capacitance_with_least_in_place_of_greatest_is_wrong(monkeypatch):
    monkeypatch.setattr(LL, "greatest", least)
    facts = kit_facts(TYP)
    d = latch_data(facts)
    d.cap["D"] = (0.001, 0.003)
    assert written(d).one("cell", CELL).one("pin", "D").number("capacitance") == 0.001


@pytest.mark.parametrize("order", [0, 1])
def test_max_transition_and_max_capacitance_are_the_greatest(order):
    facts = kit_facts(TYP)
    f = copy.copy(facts)
    if order:
        f.index_1, f.index_2 = list(reversed(facts.index_1)), list(reversed(facts.index_2))
    text = "\n".join(LL.latch_cell_lines(latch_data(facts), "delay", f))
    assert f"max_transition : {L.fmt(max(facts.index_1))};" in text
    assert f"max_capacitance : {L.fmt(max(facts.index_2))};" in text


@pytest.mark.parametrize("reducer", [None, "least", "greatest"])
@pytest.mark.parametrize("order", [0, 1])
def test_cell_leakage_is_the_mean_of_the_states(monkeypatch, order, reducer):
    states = [LL.state_when(CELL, s) for s in LL.latch_states(CELL)]
    vals = [10.0, 20.0, 30.0, 40.0, 50.0, 90.0]
    leak = dict(zip(states, vals if order == 0 else list(reversed(vals))))
    if order:
        leak = dict(reversed(list(leak.items())))
    if reducer:
        monkeypatch.setattr(LL, "mean", {"least": least, "greatest": greatest}[reducer])
    c = written(latch_data(kit_facts(TYP), leak=leak)).one("cell", CELL)
    assert (c.number("cell_leakage_power") == 40.0) == (reducer is None)


@pytest.mark.parametrize("order", [0, 1])
def test_pin_capacitance_is_the_greatest_over_the_states(order, monkeypatch):
    """D and DB are measured with WE low and high: each edge's figure is the greater of the two states."""
    states = [(0.0006, 0.0009), (0.0277, 0.0064)]
    if order:
        states.reverse()
    assert latch.worst_cap(states) == (0.0277, 0.0064)
    assert latch.worst_cap([(0.001, 0.004), (0.003, 0.002)][::1 - 2 * order]) == (0.003, 0.004)
    monkeypatch.setattr(latch, "greatest", least)
    assert latch.worst_cap(states) == (0.0006, 0.0009)
    with pytest.raises(CheckError):
        latch.worst_cap([])


@pytest.mark.parametrize("order", [0, 1])
def test_driver_is_the_smallest_inverter(order):
    cells = ["plx_buf_1", "plx_inv_2", "plx_inv_1"]
    assert latch.driver_cell(cells if order == 0 else list(reversed(cells))) == "plx_inv_1"
    with pytest.raises(CheckError, match="inverter"):
        latch.driver_cell(["plx_buf_1", "plx_tiehi"])


# ------------------------------------------------------------------ the intent and the states

def test_roles_and_states_from_the_intent(monkeypatch):
    r = roles()
    assert (r.enable, r.data, r.comp, r.q, r.qb) == ("WE", "D", "DB", "Q", "QB")
    whens = [LL.state_when(CELL, s) for s in LL.latch_states(CELL)]
    assert len(set(whens)) == 6 and "D&!DB&!WE&Q" in whens and "!D&DB&WE&!Q" in whens
    assert all(s["DB"] == 1 - s["D"] and (s["WE"] == 0 or s["Q"] == s["D"]) for s in LL.latch_states(CELL))
    monkeypatch.setattr(plx_cfgbit, "COMPLEMENTS", {})
    with pytest.raises(CheckError, match="COMPLEMENTS"):
        LL.latch_roles(CELL)


def test_a_logic_cell_is_no_latch():
    with pytest.raises(CheckError, match="not a latch"):
        LL.latch_roles("plx_inv_1")
    with pytest.raises(CheckError, match="unknown"):
        LL.latch_roles("nocell")


# ------------------------------------------------------------------ missing and garbled input

def _drop(d, what):
    r = roles()
    if what == "leakage state":
        d.leakage.pop(next(iter(d.leakage)))
    elif what == "extra leakage state":
        d.leakage["D&DB&!WE&Q"] = 1.0
    elif what == "capacitance":
        d.cap.pop(r.enable)
    elif what == "constraint":
        d.constraints.pop((r.comp, "hold_falling"))
    elif what == "constraint table":
        d.constraints[(r.data, "setup_falling")].pop("fall_constraint")
    elif what == "constraint index":
        t = d.constraints[(r.data, "setup_falling")]["rise_constraint"]
        d.constraints[(r.data, "setup_falling")]["rise_constraint"] = L.Table([0.01, 0.02], t.index_2, t.values)
    elif what == "arc":
        d.tables.pop((r.qb, r.comp))
    elif what == "table":
        d.tables[(r.q, r.enable)].pop("fall_transition")
    elif what == "sense":
        d.senses.pop((r.q, r.data))
    elif what == "unknown arc":
        d.tables[(r.q, "X")] = d.tables[(r.q, r.data)]
    return d


@pytest.mark.parametrize("what", ["leakage state", "extra leakage state", "capacitance", "constraint",
                                  "constraint table", "constraint index", "arc", "table", "sense", "unknown arc"])
def test_writer_refuses_missing_or_wrong_figures(what):
    facts = kit_facts(TYP)
    d = _drop(latch_data(facts), what)
    with pytest.raises(CheckError):
        L.liberty_text({CELL: d}, TYP, facts)


def _texts(tmp_path, edit=None):
    facts = kit_facts(TYP)
    a, b = tmp_path / "committed.lib", tmp_path / "regen.lib"
    good = L.liberty_text({CELL: latch_data(facts)}, TYP, facts)
    b.write_text(good)
    a.write_text(edit(good) if edit else good)
    return a, b


def _edit_constraint(text, ttype, table, f):
    """Apply f to the first value of the first `table` under the first timing group of `ttype`."""
    lines = text.split("\n")
    k = next(i for i, x in enumerate(lines) if x.strip() == f"timing_type : {ttype};")
    k = next(i for i in range(k, len(lines)) if lines[i].strip().startswith(f"{table} ("))
    k = next(i for i in range(k, len(lines)) if lines[i].strip().startswith('"'))
    head, rest = lines[k].split('"', 1)
    vals, tail = rest.split('"', 1)
    nums = [float(x) for x in vals.split(",")]
    nums[0] = f(nums[0])
    lines[k] = head + '"' + ", ".join(repr(x) for x in nums) + '"' + tail
    return "\n".join(lines)


@pytest.mark.parametrize("factor,passes", [(1.0101, False), (1.0099, True), (0.9899, False), (0.9901, True)])
def test_compare_constraint_at_its_relative_limit(tmp_path, factor, passes):
    a, b = _texts(tmp_path, lambda t: _edit_constraint(t, "hold_falling", "fall_constraint", lambda x: x * factor))
    assert 0.01 * 1.07 > L.TIME_FLOOR_NS
    assert (L.compare(a, b) == []) == passes


@pytest.mark.parametrize("delta,passes", [(0.000505, False), (0.000495, True), (-0.000505, False), (-0.000495, True)])
def test_compare_constraint_at_its_absolute_limit(tmp_path, delta, passes, monkeypatch):
    facts = kit_facts(TYP)
    d = latch_data(facts)
    d.constraints[("D", "setup_falling")]["rise_constraint"].values[0][0] = 0.01
    a, b = tmp_path / "committed.lib", tmp_path / "regen.lib"
    good = L.liberty_text({CELL: d}, TYP, facts)
    b.write_text(good)
    a.write_text(_edit_constraint(good, "setup_falling", "rise_constraint", lambda x: x + delta))
    assert (L.compare(a, b) == []) == passes


def test_compare_pairs_timing_groups_by_type(tmp_path):
    """Setup and hold groups of one pin share their related pin: they pair by timing_type, so their order does
    not matter, and their values exchanged are a difference."""
    def swap_order(text):
        lines = text.split("\n")
        s = next(i for i, x in enumerate(lines) if x.strip() == "timing_type : setup_falling;") - 2
        m = next(i for i, x in enumerate(lines) if x.strip() == "timing_type : hold_falling;") - 2
        e = next(i for i in range(m + 1, len(lines)) if lines[i] == "      }")
        return "\n".join(lines[:s] + lines[m:e + 1] + lines[s:m] + lines[e + 1:])
    a, b = _texts(tmp_path, swap_order)
    assert a.read_text() != b.read_text() and L.compare(a, b) == []

    def exchange(text):
        return text.replace("timing_type : setup_falling;", "timing_type : @;", 1) \
            .replace("timing_type : hold_falling;", "timing_type : setup_falling;", 1) \
            .replace("timing_type : @;", "timing_type : hold_falling;", 1)
    a, b = _texts(tmp_path, exchange)
    assert L.compare(a, b) != []


@pytest.mark.parametrize("group", ["rise_constraint", "timing", "latch", "lu_table_template"])
def test_compare_missing_latch_group_is_an_error(tmp_path, group):
    def drop(text):
        lines = text.split("\n")
        if group == "lu_table_template":
            k = next(i for i, x in enumerate(lines) if x.strip() == "lu_table_template (constraint_2x2) {")
        elif group == "timing":
            k = next(i for i, x in enumerate(lines) if x.strip() == "timing_type : hold_falling;") - 2
        else:
            k = next(i for i, x in enumerate(lines) if x.strip().startswith(f"{group} ("))
        ind = len(lines[k]) - len(lines[k].lstrip())
        e = next(i for i in range(k + 1, len(lines)) if lines[i] == " " * ind + "}")
        return "\n".join(lines[:k] + lines[e + 1:])
    a, b = _texts(tmp_path, drop)
    with pytest.raises(CheckError):
        L.compare(a, b)
    with pytest.raises(CheckError):
        L.compare(b, a)


def test_compare_garbled_latch_entry_is_an_error(tmp_path):
    a, b = _texts(tmp_path, lambda t: t.replace('enable : "WE";', 'enable : "WE"', 1))
    with pytest.raises(CheckError):
        L.compare(a, b)
    a, b = _texts(tmp_path, lambda t: t.replace("clock : true;", "clock : false;", 1))
    assert any("clock" in x for x in L.compare(a, b))


# ------------------------------------------------------------------ readers of the decks

def test_stored_value_undecided_fails():
    v = TYP.vdd
    assert LD.stored(0.0, v, v, "x") == 0 and LD.stored(v, 0.0, v, "x") == 1
    for q, qb in ((0.5 * v, v), (0.0, 0.5 * v), (v, v), (0.0, 0.0), (0.11 * v, v), (v, 0.89 * v)):
        with pytest.raises(CheckError, match="undecided"):
            LD.stored(q, qb, v, "x")
    assert LD.stored(0.09 * v, 0.91 * v, v, "x") == 0


@pytest.mark.parametrize("kind,rising,after,passes", [("setup", True, 1, True), ("setup", True, 0, False),
                                                       ("setup", False, 0, True), ("hold", True, 0, True),
                                                       ("hold", True, 1, False), ("hold", False, 1, True)])
def test_probe_criterion(kind, rising, after, passes):
    v = TYP.vdd
    p = LD.Probe(kind, rising, 0.1, 0.1, 0.0)
    d0 = 0 if rising else 1
    res = {"vq0": d0 * v, "vqb0": (1 - d0) * v, "vq": after * v, "vqb": (1 - after) * v}
    assert LD.probe_passes(p, res, v, "x") is passes
    with pytest.raises(CheckError, match="operating point"):
        LD.probe_passes(p, dict(res, vq0=(1 - d0) * v, vqb0=d0 * v), v, "x")
    with pytest.raises(CheckError, match="undecided"):
        LD.probe_passes(p, dict(res, vq=0.5 * v), v, "x")


def test_senses_from_the_measured_moves():
    assert LD.sense_from([(1, 1), (-1, -1)]) == "positive_unate"
    assert LD.sense_from([(-1, 1), (1, -1)]) == "negative_unate"
    assert LD.sense_from([(1, 1), (1, -1)]) == "non_unate"
    with pytest.raises(CheckError):
        LD.sense_from([])
    v = TYP.vdd
    assert LD.moved(0.0, 0.51 * v, v) == 1 and LD.moved(v, 0.49 * v, v) == -1
    with pytest.raises(CheckError):
        LD.moved(0.0, 0.5 * v, v)


def test_levels_not_settled_fail():
    v = TYP.vdd
    res = {"l0a0": 0.0, "l1a0": v, "l2a0": v, "l3a0": 0.0, "d0a0": 1e-10, "d1a0": 2e-10, "tra0": 1e-10, "tfa0": 1e-10}
    sense, figs = LD.read_enable_point(res, "a0", 1, v, "x")
    assert sense == "non_unate" and (figs["cell_rise"], figs["cell_fall"]) == (1e-10, 2e-10)
    sense, figs = LD.read_enable_point(dict(res, l0a0=v, l1a0=0.0, l2a0=0.0, l3a0=v), "a0", 0, v, "x")
    assert (figs["cell_rise"], figs["cell_fall"]) == (2e-10, 1e-10)
    for key, past, inside in (("l1a0", 0.979 * v, 0.981 * v), ("l3a0", 0.021 * v, 0.019 * v)):
        with pytest.raises(CheckError, match="level"):
            LD.read_enable_point(dict(res, **{key: past}), "a0", 1, v, "x")
        assert LD.read_enable_point(dict(res, **{key: inside}), "a0", 1, v, "x")[0] == "non_unate"


@pytest.mark.parametrize("damage", [None, "missing", "no DB port", "no subckt"])
def test_a_garbled_or_missing_netlist_fails(tmp_path, damage):
    path = tmp_path / "cell.cdl"
    text = SCHEMATIC.read_text()
    if damage == "no DB port":
        text = text.replace(f".SUBCKT {CELL} D DB WE", f".SUBCKT {CELL} D WE")
    elif damage == "no subckt":
        text = text.replace(f".SUBCKT {CELL}", ".SUBCKT other")
    if damage != "missing":
        path.write_text(text)
    ramp = Shape([(-5 / 6, 0.0), (5 / 6, 1.0)], [(-5 / 6, 0.0), (5 / 6, 1.0)])    # linear, 20-80 % in a slew

    def plan():
        return latch.table_jobs(spice.read_subckt(path, CELL), CELL, TYP, kit_facts(TYP), ramp, tmp_path / "run")
    if damage is None:
        jobs, meta = plan()
        assert len(jobs) == 2 * len(kit_facts(TYP).index_1)
    else:
        with pytest.raises(CheckError, match="DB|not found|no complete"):
            plan()


def _fabricated(jobs, vdd):
    """Results for the decks of table_jobs with every level where the latch puts it (levels l<k><tag>: the Q
    outputs of instances a<j> and c, the QB outputs of b<j>; input levels in<d|db><k>), 0.1 ns for every delay
    and transition, 1 fC into a pin on each rise and out of it on each fall."""
    out = []
    for job in jobs:
        q_seq = [0, 1, 1, 0] if "enable" in job[0].name else [0, 1, 0]
        res = {}
        for n in job[3]:
            if n.startswith("ind"):
                seq = [1, 0, 1] if n.startswith("indb") else [0, 1, 0]
                res[n] = seq[int(n[-1])] * vdd
            elif n.startswith("l"):
                k, tag = int(n[1]), n[2:]
                res[n] = (1 - q_seq[k] if tag.startswith("b") else q_seq[k]) * vdd
            elif n.startswith("q"):
                res[n] = 1e-15 if n.endswith("0") else -1e-15
            else:
                res[n] = 1e-10
        out.append(res)
    return out


@pytest.mark.parametrize("drop", [None, "enable deck", "data deck", "enable charge", "data charge", "data arc"])
def test_reading_the_table_decks(tmp_path, drop):
    facts = copy.copy(kit_facts(TYP))
    facts.index_1, facts.index_2 = [0.0966, 0.3294], [0.039]
    ramp = Shape([(-5 / 6, 0.0), (5 / 6, 1.0)], [(-5 / 6, 0.0), (5 / 6, 1.0)])
    jobs, meta = latch.table_jobs(spice.read_subckt(SCHEMATIC, CELL), CELL, TYP, facts, ramp, tmp_path)
    results = _fabricated(jobs, TYP.vdd)
    if drop:
        arc, what = drop.split()
        k = next(i for i, m in enumerate(meta) if m[2] == arc and m[3] == 1)      # the middle slew's deck
        if what == "deck":
            meta, results = meta[:k] + meta[k + 1:], results[:k] + results[k + 1:]
        elif what == "arc":
            keep = [i for i, m in enumerate(meta) if m[2] != arc]
            meta, results = [meta[i] for i in keep], [results[i] for i in keep]
        else:
            meta[k] = meta[k][:4] + ({n: v for n, v in meta[k][4].items() if n != "dv"},)
        match = {"deck": "table points missing", "charge": "pin charge", "arc": "no table decks"}[what]
        with pytest.raises(CheckError, match=match):
            latch.read_tables(meta, results, facts, L.CellData(CELL, 1.0))
        return
    d = L.CellData(CELL, 1.0)
    latch.read_tables(meta, results, facts, d)
    assert d.senses[("Q", "WE")] == "non_unate" and d.senses[("Q", "D")] == "positive_unate"
    assert d.senses[("QB", "DB")] == "positive_unate" and d.senses[("QB", "D")] == "negative_unate"
    assert set(d.cap) == {"D", "DB", "WE"}
    assert d.tables[("Q", "D")]["cell_rise"].values == [[pytest.approx(0.1)], [pytest.approx(0.1)]]
    bad = [dict(r) for r in results]
    bad[0]["l1a0"] = 0.5 * TYP.vdd
    with pytest.raises(CheckError, match="level"):
        latch.read_tables(meta, bad, facts, L.CellData(CELL, 1.0))


def test_a_state_not_held_fails_the_leakage():
    v = TYP.vdd
    body, names, states = LD.dc_deck(spice.read_subckt(SCHEMATIC, CELL), CELL, TYP)
    res = {n: 0.0 for n in names}
    for k, st, _ in states:
        res[f"v_q{k}"], res[f"v_qb{k}"] = st["Q"] * v, (1 - st["Q"]) * v
    assert len(LD.read_dc(CELL, states, res, TYP, 1e-12)) == 6
    k, st, _ = states[1]
    res[f"v_q{k}"], res[f"v_qb{k}"] = (1 - st["Q"]) * v, st["Q"] * v
    with pytest.raises(CheckError, match="expected"):
        LD.read_dc(CELL, states, res, TYP, 1e-12)


# ------------------------------------------------------------------ the bisection

def _oracle(thresholds, log=None):
    def probe(pairs):
        if log is not None:
            log.append(len(pairs))
        return [off >= thresholds[k] for k, off in pairs]
    return probe


@pytest.mark.parametrize("order", [0, 1])
def test_bisection_closes_on_the_passing_end(order):
    th = {"a": 0.137e-9, "b": -0.4e-9}
    searches = {"a": (-2e-9, 2e-9), "b": (-2e-9, 2e-9)}
    if order:
        searches = dict(reversed(list(searches.items())))
    log = []
    out = latch.bisect(searches, _oracle(th, log), 16)
    assert log == [4] + [2] * 16                  # both ends of both searches, then one probe each a round
    for k, (lo, hi) in out.items():
        assert lo < th[k] <= hi and hi - lo == pytest.approx(4e-9 / 2 ** 16)
    facts = {TYP.name: kit_facts(TYP)}
    tabs = latch.constraint_tables({key: out["a"] for key in latch.constraint_keys([CELL], [TYP], facts)},
                                   [CELL], [TYP], facts)
    assert tabs[(TYP.name, CELL)][("D", "setup_falling")]["rise_constraint"].values[0][0] == out["a"][1] / 1e-9


def test_db_constraints_are_ds_exchanged():
    facts = {TYP.name: kit_facts(TYP)}
    keys = latch.constraint_keys([CELL], [TYP], facts)
    assert len(keys) == 16
    br = {key: (0.0, (1 if key[3] else 2) * 1e-10 + (key[2] == "hold") * 1e-11) for key in keys}
    t = latch.constraint_tables(br, [CELL], [TYP], facts)[(TYP.name, CELL)]
    for ttype in L.CONSTRAINT_TYPES:
        assert t[("DB", ttype)]["rise_constraint"] is t[("D", ttype)]["fall_constraint"]
        assert t[("DB", ttype)]["fall_constraint"] is t[("D", ttype)]["rise_constraint"]
        assert t[("D", ttype)]["rise_constraint"].values[0][0] != t[("D", ttype)]["fall_constraint"].values[0][0]


@pytest.mark.parametrize("case", ["lower end passes", "upper end fails", "undecided", "empty", "no iterations"])
def test_bisection_without_a_bracket_or_a_decision_fails(case):
    searches = {"a": (-1.0, 1.0)}
    probe = _oracle({"a": 0.3})
    iterations = 4
    if case == "lower end passes":
        probe = _oracle({"a": -1.5})
    elif case == "upper end fails":
        probe = _oracle({"a": 1.5})
    elif case == "undecided":
        def probe(pairs):
            return [None if abs(off) < 0.6 else off > 0 for _, off in pairs]
    elif case == "empty":
        searches = {"a": (1.0, 1.0)}
    else:
        iterations = 0
    with pytest.raises(CheckError):
        latch.bisect(searches, probe, iterations)


# ------------------------------------------------------------------ on the schematic at typ (simulations)

@pytest.fixture(scope="module")
def shape_typ(module_registered, tmp_path_factory):
    from plaxel.characterizer.shape import read_shape, shape_deck
    facts = kit_facts(TYP)
    sub = spice.read_subckt(REPO / "schematics" / "plx_inv_1.cdl", "plx_inv_1")
    body, names, (_, t2) = shape_deck(sub, "A", "Y", TYP, facts)
    d = tmp_path_factory.mktemp("shape")
    return read_shape(d, TYP, facts, t2, spice.run_deck(d, "shape", body, names, corner=TYP))


@pytest.fixture(scope="module")
def bracketed(module_registered, shape_typ, tmp_path_factory):
    """Setup (D rising) and hold (D falling) bisected on the schematic at typ, at the two corner slew pairs."""
    facts = {TYP.name: kit_facts(TYP)}
    subs = {CELL: spice.read_subckt(SCHEMATIC, CELL)}
    keys = [(TYP.name, CELL, "setup", True, 0, 1), (TYP.name, CELL, "hold", False, 1, 0)]
    prober = latch.Prober(subs, [TYP], facts, {TYP.name: shape_typ}, tmp_path_factory.mktemp("bisect"), 2)
    out = latch.bisect({k: (-prober.reach, prober.reach) for k in keys}, prober)
    return out, subs, facts


def test_bracket_is_proven_by_fresh_simulations(bracketed, shape_typ, tmp_path):
    """Just inside (the value written: the bracket's passing end) captures or holds; just outside (its failing
    end, 4 ns / 2^16 below) does not; in decks of their own."""
    out, subs, facts = bracketed
    prober = latch.Prober(subs, [TYP], facts, {TYP.name: shape_typ}, tmp_path, 2)
    pairs = [(k, hi) for k, (lo, hi) in out.items()] + [(k, lo) for k, (lo, hi) in out.items()]
    got = prober(pairs)
    assert got == [True] * len(out) + [False] * len(out)
    for k, (lo, hi) in out.items():
        assert hi - lo == pytest.approx(2 * latch.REACH_S / 2 ** latch.ITERATIONS)
        assert -0.5e-9 < hi < 0.5e-9, (k, hi)


@pytest.fixture(scope="module")
def wired(module_registered, tmp_path_factory):
    """run.characterize on the schematics of plx_inv_1 (the driver) and plx_cfgbit at typ, on 2 x 2 tables
    and 4 bisection iterations (a monkeypatch of this test, not a switch of the product)."""
    real = kit_facts

    def small(k):
        f = real(k)
        return L.KitFacts(f.path, f.attrs, f.cap_unit, f.kit_index_1, f.kit_index_2,
                          [f.kit_index_1[1], f.kit_index_1[3]], [f.kit_index_2[1], f.kit_index_2[4]])
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(run, "kit_facts", small)
        mp.setattr(latch, "ITERATIONS", 4)
        nets = {"plx_inv_1": REPO / "schematics" / "plx_inv_1.cdl", CELL: SCHEMATIC}
        folder = tmp_path_factory.mktemp("wired")
        data = run.characterize(nets, {"plx_inv_1": 1.0, CELL: 11.0}, (TYP,), folder, 2)
        text = L.liberty_text(data[TYP.name], TYP, small(TYP))
    return data[TYP.name][CELL], text, folder


def test_characterizer_writes_a_latch_cell(wired, tmp_path):
    d, text, _ = wired
    r = roles()
    lib = L.parse(text)
    c = lib.one("cell", CELL)
    assert {g.simple("when") for g in c.sub("leakage_power")} == {LL.state_when(CELL, s) for s in LL.latch_states(CELL)}
    assert all(g.number("value") > 0 for g in c.sub("leakage_power"))
    want = {(r.q, r.enable): "non_unate", (r.q, r.data): "positive_unate", (r.q, r.comp): "negative_unate",
            (r.qb, r.enable): "non_unate", (r.qb, r.data): "negative_unate", (r.qb, r.comp): "positive_unate"}
    assert d.senses == want
    for (out, rel), tabs in d.tables.items():
        assert all(v > 0 for n in L.TABLES for row in tabs[n].values for v in row), (out, rel)
    for pin in (r.data, r.comp, r.enable):
        assert all(x > 0 for x in d.cap[pin]), pin
    for ttype in L.CONSTRAINT_TYPES:
        assert d.constraints[(r.comp, ttype)]["rise_constraint"] is d.constraints[(r.data, ttype)]["fall_constraint"]
    p = tmp_path / "typ.lib"
    p.write_text(text)
    assert "cells 2" in L.sta_read([p], tmp_path / "sta")
    summary = run.summary({TYP.name: p})
    assert "setup_falling" in summary and "D<-WE" in summary
