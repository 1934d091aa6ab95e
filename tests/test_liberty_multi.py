"""Liberty of the cells of several inputs (plx_tgsw, plx_mux2_1, plx_mux4_1) on small synthetic inputs: the worst
over the sensitising states (unequal tables in both orders; the least in its place is caught), timing_sense
from the states' measured senses (both -> non_unate, one -> that one; an unsettled or garbled state fails),
the states themselves (no complementary pair equal, a complement following its partner in the decks and the DC
states), the decks (a garbled request refused: instance edges, a pin-charge instance of one edge, a state that
sets the pin or does not sensitise the arc; the time step of a heavy deck just under and at HEAVY_COARSE_FROM_S
and of a light one), the reader of the decks' results end to end (a complement's arc read from its own edge, its
sense flipped; a pin charge missing in one state refused), the writer (three_state text, timing groups from the
arc pins only, leakage of the legal states only, each refused when garbled; an arc that no state sensitises
refused), the compare rule on a select arc, and OpenSTA and Yosys reading the files."""
import re

import pytest

from conftest import REPO
from multi_common import MULTI, MUXES, SWITCHES, cell_data, kit_facts, multi_liberty, sense_of_arc
from screen_common import fake_shape, small_facts, two_rounds
from plaxel import CheckError
from plaxel.cells import CELLS, inputs, outputs
from plaxel.corners import SLOW, TYP
from plaxel.figures import least
from plaxel.signoff import spice, yosys_read
from plaxel.views import liberty as L
from plaxel.views import states as ST
from plaxel.characterizer import decks, multi, multi_read
from plaxel.characterizer import multi_decks as MD

MUX2, MUX4, TGSW = "plx_mux2_1", "plx_mux4_1", "plx_tgsw"
POS, NEG, NON = "positive_unate", "negative_unate", "non_unate"


def test_the_cells_are_registered():
    assert MULTI == sorted([MUX2, MUX4, TGSW]) and SWITCHES == [TGSW] and MUXES == [MUX2, MUX4]


# ------------------------------------------------------------------ the worst over the states

@pytest.mark.parametrize("reducer", [None, "least"])
@pytest.mark.parametrize("order", [0, 1])
def test_worst_over_states_is_the_pointwise_greatest(monkeypatch, order, reducer):
    """Each state is the greater at one point: both orders give the pointwise greatest; with the least in its
    place the result differs."""
    a, b = [[1.0, 5.0], [4.0, 0.5]], [[3.0, 2.0], [1.0, 6.0]]
    tabs = [a, b] if order == 0 else [b, a]
    if reducer:
        monkeypatch.setattr(multi_read, "greatest", least)
    got = multi_read.worst_over_states(tabs)
    assert (got == [[3.0, 5.0], [4.0, 6.0]]) == (reducer is None)


@pytest.mark.parametrize("tabs", [[], [[[1.0, None]]], [[[1.0, 2.0]], [[1.0]]],
                                  [[[1.0, 2.0]], [[1.0, 2.0], [3.0, 4.0]]]])
def test_worst_over_no_state_or_a_missing_entry_fails(tabs):
    with pytest.raises(CheckError):
        multi_read.worst_over_states(tabs)


@pytest.mark.parametrize("senses,want", [([POS], POS), ([NEG, NEG], NEG), ([POS, NEG], NON), ([NEG, POS, POS], NON)])
def test_sense_over_the_states(senses, want):
    assert multi_read.combine_sense(senses) == want
    assert multi_read.combine_sense(list(reversed(senses))) == want


@pytest.mark.parametrize("senses", [[], [NON], ["rising"], [POS, ""]])
def test_no_sense_or_a_garbled_one_fails(senses):
    with pytest.raises(CheckError):
        multi_read.combine_sense(senses)


# ------------------------------------------------------------------ one state's point

def _point(vdd, hi, *, v1r=None, v1f=None):
    """Results of state 0, load 0 of an arc deck with one complement: the output goes to hi after the pin
    rises and back after it falls."""
    lo = 1 - hi
    res = {"v0r0x0": lo * vdd, "v1r0x0": hi * vdd if v1r is None else v1r, "v0f0x0": hi * vdd,
           "v1f0x0": lo * vdd if v1f is None else v1f,
           "dr0x0": 1e-10, "df0x0": 2e-10, "b1r0x0": 1.1e-10, "b1f0x0": 2.1e-10, "sr0x0": 3e-10, "sf0x0": 4e-10}
    return res, MD.State({"A0": 0, "A1": 1}, hi, lo)


@pytest.mark.parametrize("hi", [1, 0])
def test_a_point_reads_its_edges_and_the_complements_own(hi):
    v = TYP.vdd
    res, st = _point(v, hi)
    (sp, fp), (sc, fc) = multi_read.read_point(res, 0, 0, st, 1, v, "here")
    assert (sp, sc) == ((POS, NEG) if hi else (NEG, POS))
    # The output rises after the pin rises when it follows the pin, else after the pin falls.
    up, down = ("r", "f") if hi else ("f", "r")
    assert (fp["cell_rise"], fp["cell_fall"]) == (res[f"d{up}0x0"], res[f"d{down}0x0"])
    assert (fc["cell_rise"], fc["cell_fall"]) == (res[f"b1{up}0x0"], res[f"b1{down}0x0"])
    assert (fp["rise_transition"], fp["fall_transition"]) == (res[f"s{up}0x0"], res[f"s{down}0x0"])
    assert fc["rise_transition"] == fp["rise_transition"]


@pytest.mark.parametrize("frac,passes", [(0.019, True), (0.021, False)])
def test_a_point_settled_just_inside_passes_just_outside_fails(frac, passes):
    v = TYP.vdd
    res, st = _point(v, 1, v1r=(1 - frac) * v)
    if passes:
        multi_read.read_point(res, 0, 0, st, 1, v, "here")
    else:
        with pytest.raises(CheckError, match="after the pin rose"):
            multi_read.read_point(res, 0, 0, st, 1, v, "here")


@pytest.mark.parametrize("garble", [dict(v1r=0.0), dict(v1f=1.2), dict(v1r=0.6)])
def test_a_garbled_point_fails(garble):
    v = TYP.vdd
    res, st = _point(v, 1, **garble)
    with pytest.raises(CheckError):
        multi_read.read_point(res, 0, 0, st, 1, v, "here")


# ------------------------------------------------------------------ the states

@pytest.mark.parametrize("cell", MULTI)
def test_legal_states_have_no_pair_equal(cell):
    comps = ST.complements(cell)
    sts = ST.legal_states(cell)
    assert len(sts) == 2 ** len(ST.independent(cell)) == len({tuple(sorted(s.items())) for s in sts})
    assert all(s[c] != s[p] for s in sts for c, p in comps.items())
    assert all(set(s) == set(inputs(cell)) for s in sts)


def test_the_arcs_and_their_sensitising_states():
    assert ST.related_pins(MUX2, "X") == ["A0", "A1", "S", "SB"]
    assert ST.related_pins(MUX4, "X") == ["A0", "A1", "A2", "A3", "S0", "S0B", "S1", "S1B"]
    assert ST.related_pins(TGSW, "Y") == ["A"] and ST.config_pins(TGSW, "Y") == ["C", "CB"]
    # A select is sensitised by its data inputs unequal: one state of each order, so non_unate.
    s = ST.sensitising(MUX2, "S", "X")
    assert sorted((st["A0"], st["A1"], hi) for st, hi, _ in s) == [(0, 1, 1), (1, 0, 0)]
    assert all(set(st) == {"A0", "A1"} for st, _, _ in s)
    a0 = ST.sensitising(MUX2, "A0", "X")
    assert sorted(st["A1"] for st, _, _ in a0) == [0, 1] and all((st["S"], st["SB"]) == (0, 1) for st, _, _ in a0)
    assert len(ST.sensitising(MUX4, "A0", "X")) == 8 and len(ST.sensitising(MUX4, "S0", "X")) == 16
    assert [(st, hi, lo) for st, hi, lo in ST.sensitising(TGSW, "A", "Y")] == [({"C": 1, "CB": 0}, 1, 0)]


@pytest.mark.parametrize("cell", MULTI)
def test_no_experiment_holds_a_pair_equal(cell):
    comps = ST.complements(cell)
    for ex in multi.experiments(cell):
        assert ex.comps == [c for c, p in comps.items() if p == ex.pin]
        for st in ex.states:
            for v in (0, 1):
                full = {**st.side, ex.pin: v, **{c: 1 - v for c in ex.comps}}
                assert set(full) == set(inputs(cell)) and ST.is_legal(cell, full), (ex.pin, full)
    pins = {ex.pin for ex in multi.experiments(cell)}
    assert pins == set(ST.independent(cell))              # every arc pin, and a switch's configuration pin


def test_a_garbled_complement_or_three_state_fails(monkeypatch):
    monkeypatch.setattr(CELLS[MUX2], "COMPLEMENTS", {"SB": "Q"})
    with pytest.raises(CheckError):
        ST.legal_states(MUX2)
    monkeypatch.setattr(CELLS[TGSW], "THREE_STATE", {"Y": "!Q"})
    with pytest.raises(CheckError):
        multi.experiments(TGSW)


@pytest.mark.parametrize("attr,value", [("input_threshold_pct_fall", "49"), ("slew_upper_threshold_pct_fall", "79")])
def test_a_complement_needs_mirrored_thresholds(attr, value):
    """A complement's ramp is its partner's mirror: thresholds that do not mirror each other are refused (the
    data arcs, with no complement, do not need them)."""
    f = kit_facts(TYP)
    bad = L.KitFacts(f.path, dict(f.attrs, **{attr: value}), f.cap_unit, f.kit_index_1, f.kit_index_2)
    sub = spice.read_subckt(REPO / "schematics" / f"{MUX2}.cdl", MUX2)
    (s,) = [ex for ex in multi.experiments(MUX2) if ex.pin == "S"]
    (a0,) = [ex for ex in multi.experiments(MUX2) if ex.pin == "A0"]
    args = (TYP, bad, fake_shape(), 0.1, None, [0.01], set(), True)
    with pytest.raises(CheckError, match="mirror"):
        MD.deck(sub, s.pin, s.comps, s.out, *args[:4], s.states, *args[5:])
    MD.deck(sub, a0.pin, a0.comps, a0.out, *args[:4], a0.states, *args[5:])
    MD.deck(sub, s.pin, s.comps, s.out, TYP, f, fake_shape(), 0.1, s.states, [0.01], set(), True)


def _deck_of(pin: str, **kw):
    """MD.deck of a plx_mux2_1 experiment at one slew and load, its arguments changed by kw."""
    sub = spice.read_subckt(REPO / "schematics" / f"{MUX2}.cdl", MUX2)
    (ex,) = [ex for ex in multi.experiments(MUX2) if ex.pin == pin]
    args = dict(sub=sub, pin=ex.pin, comps=ex.comps, out=ex.out, corner=TYP, facts=kit_facts(TYP),
                shape=fake_shape(), slew=0.1, states=ex.states, loads=[0.01], charge=set(), arc=True)
    return MD.deck(**{**args, **kw})


@pytest.mark.parametrize("pin,kw,match", [
    ("A0", dict(edges=["rf"]), "instance edges"),                          # one string for two states
    ("A0", dict(edges=["rf", ""]), "instance edges"),
    ("A0", dict(edges=["rf", "rx"]), "instance edges"),
    ("A0", dict(edges=["rf", "r"], charge={(1, 0)}), "needs both edges"),
    ("A0", dict(states=[MD.State({"A0": 1, "A1": 0, "S": 0, "SB": 1}, 1, 0)]), "sets the pin"),
    ("S", dict(states=[MD.State({"A0": 0, "A1": 1, "SB": 0}, 1, 0)]), "sets the pin"),
    ("A0", dict(states=[MD.State({"A1": 0, "S": 1, "SB": 0}, 0, 0)]), "does not sensitise"),
    ("A0", dict(states=[MD.State({"A1": 0, "S": 0, "SB": 1}, None, 0)]), "does not sensitise"),
])
def test_a_garbled_deck_request_fails(pin, kw, match):
    _deck_of(pin)                                         # the experiment as it is: a deck
    _deck_of(pin, edges=["rf", "r"], charge={(0, 0)})     # a pin-charge instance of a state with both edges
    with pytest.raises(CheckError, match=match):
        _deck_of(pin, **kw)


def _tran_step(body: str) -> float:
    (line,) = [x for x in body.splitlines() if x.startswith(".tran ")]
    return float(line.split()[-1])


@pytest.mark.parametrize("s,heavy,want", [
    (MD.HEAVY_COARSE_FROM_S * (1 - 1e-4), True, MD.HEAVY_STEP_S),          # just under the limit: the fine step
    (MD.HEAVY_COARSE_FROM_S, True, MD.HEAVY_COARSE_STEP_S),                # at it: the coarse step
    (MD.HEAVY_COARSE_FROM_S * (1 - 1e-4), False, MD.HEAVY_COARSE_FROM_S * (1 - 1e-4) / 40),   # light: s / 40
    (MD.HEAVY_COARSE_FROM_S, False, MD.HEAVY_COARSE_FROM_S / 40),
    (0.02e-9, False, 1e-12), (2e-9, False, 10e-12), (0.02e-9, True, MD.HEAVY_STEP_S),
])
def test_the_time_step_of_heavy_and_light_decks(s, heavy, want):
    """A heavy deck's step is at least HEAVY_STEP_S below HEAVY_COARSE_FROM_S and HEAVY_COARSE_STEP_S from it; a
    light deck's the single-input decks' rule (a fortieth of the edge within 1 .. 10 ps), in the deck's .tran."""
    assert MD.time_step_s(s, heavy) == pytest.approx(want, rel=1e-9)
    f = kit_facts(TYP)
    body = _deck_of("A0", slew=s / (f.derate * f.time_s), heavy=heavy)[0]
    assert _tran_step(body) == pytest.approx(want, rel=1e-3)


def _instances(body: str, sub: spice.Subckt) -> dict[str, dict[str, str]]:
    out = {}
    for line in body.splitlines():
        w = line.split()
        if w and w[0].startswith("Xc") and w[-1] == sub.name:
            out[w[0]] = dict(zip(sub.ports, w[1:-1]))
    return out


@pytest.mark.parametrize("cell", MUXES)
def test_a_complement_follows_its_partner_in_every_deck(cell):
    """In every instance of every deck (screening and table decks), a complement is on the mirrored source of its
    moving partner or at the inverse level of its still one."""
    sub = spice.read_subckt(REPO / "schematics" / f"{cell}.cdl", cell)
    facts = kit_facts(TYP)
    jobs, _ = multi.table_jobs(sub, cell, TYP, facts, fake_shape(), REPO / "build" / "unused")
    for fall in ("every", "first"):      # every state both instances; the first state's falling output only
        every = {ex.pin: {"rise": list(range(len(ex.states))), "fall": list(range(len(ex.states)))}
                 for ex in multi.experiments(cell) if multi.screened(ex)}
        if fall == "first":
            every = {p: {"rise": v["rise"][1:], "fall": [0]} for p, v in every.items()}
        jobs += multi.full_jobs(sub, cell, TYP, facts, fake_shape(), REPO / "build" / f"unused_{fall}", every)[0]
    assert jobs
    flip = {"hi": "lo", "lo": "hi", "ar": "abr", "af": "abf"}
    for job in jobs:
        inst = _instances(job[2], sub)
        assert inst, job[1]
        for nets in inst.values():
            for c, p in ST.complements(cell).items():
                got, partner = re.sub(r"\d+_.*", "", nets[c]), re.sub(r"\d+_.*", "", nets[p])
                assert got == flip[partner], (job[1], c, nets)


def test_dc_states_are_the_legal_ones_and_a_floating_output_is_not_judged():
    subs = {c: spice.read_subckt(REPO / "schematics" / f"{c}.cdl", c) for c in (MUX2, TGSW)}
    body, names, states = decks.dc_deck(subs, TYP)
    by_cell = {}
    for k, (cell, vec, _) in states.items():
        by_cell.setdefault(cell, []).append(dict(zip(inputs(cell), vec)))
    assert all(ST.is_legal(c, v) for c, vs in by_cell.items() for v in vs)
    assert len(by_cell[MUX2]) == 8 and len(by_cell[TGSW]) == 4
    v = TYP.vdd
    res = {n: 0.0 for n in names}
    for k, (cell, vec, _) in states.items():
        values = dict(zip(inputs(cell), vec))
        (out,) = outputs(cell)
        res[f"v_{out.lower()}{k}"] = v * L.evaluate(CELLS[cell].FUNCTIONS[out], values)
    leak = decks.read_dc(states, res, TYP, 1e-12)
    assert set(leak[TGSW]) == {L.when_of(inputs(TGSW), [s[p] for p in inputs(TGSW)]) for s in ST.legal_states(TGSW)}
    for k, (cell, vec, _) in states.items():
        if cell != TGSW:
            continue
        values = dict(zip(inputs(cell), vec))
        wrong = dict(res, **{f"v_y{k}": v * (1 - values["A"])})
        if values["C"]:                  # driven: the wrong level fails
            with pytest.raises(CheckError, match=TGSW):
                decks.read_dc(states, wrong, TYP, 1e-12)
        else:                            # off: Y floats and is not judged
            decks.read_dc(states, wrong, TYP, 1e-12)


# ------------------------------------------------------------------ the reader of the decks, end to end

def test_reader_writes_the_worst_state_and_the_measured_senses():
    facts = small_facts()
    meta, results, _ = two_rounds(MUX2, facts)
    d = L.CellData(MUX2, 1.0)
    multi_read.read_tables(meta, results, facts, d)
    assert d.senses == {("X", "A0"): POS, ("X", "A1"): POS, ("X", "S"): NON, ("X", "SB"): NON}
    for (out, rel), tabs in d.tables.items():
        n = len(ST.sensitising(MUX2, ST.complements(MUX2).get(rel, rel), out))
        for i in range(2):
            for j in range(2):
                # The greatest state's figure (n - 1 ps above the base) at every point, whichever state it is.
                base = 1e-10 * (1 + i + j) + 1e-12 * (n - 1) + (1e-13 if rel == "SB" else 0.0)
                assert tabs["cell_rise"].values[i][j] * facts.time_s == pytest.approx(base, abs=3e-13), (rel, i, j)
    # S and SB are one run, read from each one's edge: the complement's delays are its own measurement.
    assert d.tables[("X", "SB")]["cell_rise"].values != d.tables[("X", "S")]["cell_rise"].values
    assert d.tables[("X", "SB")]["rise_transition"].values == d.tables[("X", "S")]["rise_transition"].values
    assert set(d.cap) == set(inputs(MUX2)) and all(c > 0 for pair in d.cap.values() for c in pair)


def test_reader_of_the_switch_reads_the_configuration_pins():
    facts = small_facts()
    meta, results, chosen = two_rounds(TGSW, facts)
    assert chosen == {} and not any(m.screen for m in meta)       # one state: no screening, no second round
    d = L.CellData(TGSW, 1.0)
    multi_read.read_tables(meta, results, facts, d)
    assert list(d.tables) == [("Y", "A")] and d.senses == {("Y", "A"): POS}
    assert set(d.cap) == {"A", "C", "CB"}


def _stuck(m, res):
    if m.ex.pin == "A1":
        res["v1r0x0"] = res["v0r0x0"]


def _fall_stuck(m, res):
    if m.ex.pin == "S":
        res["v1f1x0"] = res["v0f1x0"]


@pytest.mark.parametrize("garble", [_stuck, _fall_stuck])
@pytest.mark.parametrize("round_", [1, 2])
def test_reader_refuses_a_garbled_state(garble, round_):
    """An unsettled output in a screening deck (round 1, refused when the candidates are chosen) or in a
    candidate's table deck (round 2, refused by the reader)."""
    facts = small_facts()
    with pytest.raises(CheckError, match="after the pin"):
        meta, results, _ = two_rounds(MUX2, facts, **{("garble" if round_ == 1 else "garble2"): garble})
        multi_read.read_tables(meta, results, facts, L.CellData(MUX2, 1.0))


def test_reader_refuses_a_missing_deck():
    facts = small_facts()
    meta, results, _ = two_rounds(MUX2, facts)
    keep = [k for k, m in enumerate(meta) if m.ex.pin != "A1"]
    with pytest.raises(CheckError, match="A1"):
        multi_read.read_tables([meta[k] for k in keep], [results[k] for k in keep], facts, L.CellData(MUX2, 1.0))


@pytest.mark.parametrize("cell,pin", [(MUX2, "A0"), (MUX2, "S"), (TGSW, "A"), (TGSW, "C")])
def test_reader_refuses_a_pin_charge_missing_in_one_state(cell, pin):
    """The pin-charge instance of one state dropped from the deck that holds the pin's (an arc's screening deck,
    an arc of one state's table deck, a configuration pin's deck): refused, not the greatest of the others."""
    facts = small_facts()
    meta, results, _ = two_rounds(cell, facts)
    (m,) = [m for m in meta if m.ex.pin == pin and m.charge]
    m.charge = set(sorted(m.charge)[1:])
    with pytest.raises(CheckError, match="pin charge not measured in every state"):
        multi_read.read_tables(meta, results, facts, L.CellData(cell, 1.0))


def test_a_missing_state_entry_is_no_figure():
    """A state without an entry at some point is refused, not skipped, by the worst over the states."""
    with pytest.raises(CheckError):
        multi_read.worst_over_states([[[1.0, 2.0]], [[None, 3.0]]])


# ------------------------------------------------------------------ the writer

@pytest.fixture(scope="module")
def typ_text():
    return multi_liberty(TYP)


def test_the_switch_is_a_three_state_output_with_one_arc(typ_text):
    lib = L.parse(typ_text)
    c = lib.one("cell", TGSW)
    y = c.one("pin", "Y")
    assert (y.simple("direction"), y.simple("function"), y.simple("three_state")) == ("output", "A", "!C")
    assert [t.simple("related_pin") for t in y.sub("timing")] == ["A"]
    assert L.timing_sense(lib, TGSW, "Y", "A") == POS
    assert [p.simple("direction") for p in c.sub("pin")] == ["input", "input", "input", "output"]
    assert all(c.one("pin", p).number("capacitance") > 0 for p in ("A", "C", "CB"))
    assert re.search(r'three_state : "!C";', typ_text)
    assert "A -> Y with C = 1, CB = 0, Y into the table's load" in " ".join(typ_text.split())


def test_a_mux_has_one_timing_group_per_related_pin_with_its_sense(typ_text):
    lib = L.parse(typ_text)
    for cell in MUXES:
        (o,) = outputs(cell)
        pin = lib.one("cell", cell).one("pin", o)
        assert pin.simple("function") == CELLS[cell].FUNCTIONS[o] and pin.simple("three_state") is None
        rel = [t.simple("related_pin") for t in pin.sub("timing")]
        assert sorted(rel) == sorted(ST.related_pins(cell, o)) and len(set(rel)) == len(rel)
        for r in rel:
            assert L.timing_sense(lib, cell, o, r) == sense_of_arc(cell, r)
        whens = {g.simple("when") for g in lib.one("cell", cell).sub("leakage_power")}
        assert len(whens) == len(ST.legal_states(cell))
        for w in whens:
            values = {t.lstrip("!"): int(not t.startswith("!")) for t in w.split("&")}
            assert ST.is_legal(cell, values), w


def test_writer_refuses_a_pair_equal_leakage_state_or_a_missing_one():
    facts = kit_facts(TYP)
    d = cell_data(MUX2, facts)
    d.leakage["A0&A1&S&SB"] = 1.0
    with pytest.raises(CheckError, match="legal"):
        L.liberty_text({MUX2: d}, TYP, facts)
    d = cell_data(MUX2, facts)
    d.leakage.pop(sorted(d.leakage)[0])
    with pytest.raises(CheckError, match="legal"):
        L.liberty_text({MUX2: d}, TYP, facts)


def test_writer_refuses_an_arc_from_a_configuration_pin_or_a_missing_arc():
    facts = kit_facts(TYP)
    d = cell_data(TGSW, facts)
    d.tables[("Y", "C")] = d.tables[("Y", "A")]
    d.senses[("Y", "C")] = POS
    with pytest.raises(CheckError, match="arcs from"):
        L.liberty_text({TGSW: d}, TYP, facts)
    d = cell_data(MUX2, facts)
    del d.tables[("X", "SB")]
    with pytest.raises(CheckError, match="arcs from"):
        L.liberty_text({MUX2: d}, TYP, facts)


def test_writer_refuses_an_arc_that_no_state_sensitises(monkeypatch):
    """Without its three_state the switch's C is an arc pin (with CB) that no state sensitises (Y = A): the
    writer refuses the cell, both with A's arc only and with arcs from A, C and CB (the related pins the intent
    would then name), and so does the cell's comment."""
    facts = kit_facts(TYP)
    d = cell_data(TGSW, facts)
    monkeypatch.setattr(CELLS[TGSW], "THREE_STATE", {})
    with pytest.raises(CheckError, match="arcs from|sensitises"):
        L.liberty_text({TGSW: d}, TYP, facts)
    every = cell_data(TGSW, facts)
    assert set(every.tables) == {("Y", "A"), ("Y", "C"), ("Y", "CB")}
    with pytest.raises(CheckError, match="sensitises C -> Y"):
        L.liberty_text({TGSW: every}, TYP, facts)
    with pytest.raises(CheckError, match="sensitises C -> Y"):
        ST.cell_comment(TGSW)


def _drop_timing(text: str, cell: str, related: str) -> str:
    lines = text.split("\n")
    s = lines.index(f"  cell ({cell}) {{")
    k = next(n for n in range(s, len(lines)) if lines[n].strip() == f'related_pin : "{related}";')
    head = k - 1
    end = next(n for n in range(k, len(lines)) if lines[n] == "      }")
    return "\n".join(lines[:head] + lines[end + 1:])


def test_compare_finds_a_changed_select_arc(typ_text, tmp_path):
    a, b = tmp_path / "a.lib", tmp_path / "b.lib"
    a.write_text(typ_text)
    b.write_text(typ_text)
    assert L.compare(a, b) == []
    lines = typ_text.split("\n")
    s = lines.index(f"  cell ({MUX2}) {{")
    k = next(n for n in range(s, len(lines)) if lines[n].strip() == 'related_pin : "S";')
    sense = next(n for n in range(k, len(lines)) if "timing_sense" in lines[n])
    b.write_text("\n".join(lines[:sense] + [lines[sense].replace(NON, POS)] + lines[sense + 1:]))
    assert [x for x in L.compare(a, b) if "timing_sense" in x]
    row = next(n for n in range(k, len(lines)) if lines[n].strip().startswith('"'))
    first = lines[row].strip().strip('",\\').split(",")[0]
    b.write_text("\n".join(lines[:row] + [lines[row].replace(first, str(float(first) / 2), 1)] + lines[row + 1:]))
    assert [x for x in L.compare(a, b) if "values" in x]
    b.write_text(_drop_timing(typ_text, MUX2, "SB"))
    with pytest.raises(CheckError):
        L.compare(a, b)


def test_opensta_and_yosys_read_the_new_cells_at_both_corners(tmp_path):
    paths = []
    for k in (TYP, SLOW):
        p = tmp_path / f"plaxel_{k.name}.lib"
        p.write_text(multi_liberty(k))
        paths.append(p)
        got = yosys_read.read_liberty_files([p], tmp_path / f"yosys_{k.name}")
        assert got[TGSW] == {"A": "input", "C": "input", "CB": "input", "Y": "output"}
        assert got[MUX4]["S1B"] == "input" and set(got) == set(MULTI)
    assert f"cells {2 * len(MULTI)}" in L.sta_read(paths, tmp_path / "sta")


@pytest.mark.parametrize("cut", ["pin (S1B)", 'three_state : "!C";'])
def test_opensta_and_yosys_refuse_a_cut_or_missing_file(tmp_path, cut):
    text = multi_liberty(TYP)
    p = tmp_path / "bad.lib"
    p.write_text(text[:text.index(cut) + len(cut) // 2])
    for path in (p, tmp_path / "none.lib"):
        with pytest.raises(CheckError):
            L.sta_read([path], tmp_path / "sta")
        with pytest.raises(CheckError):
            yosys_read.read_liberty_files([path], tmp_path / "yosys")


def test_the_comment_states_the_screening_where_an_arc_has_several_states(typ_text):
    """A multiplexer's comment states the screened points, the margin and the check; the switch (one state an
    arc) has no screening to state."""
    from plaxel.characterizer import screen
    flat = " ".join(typ_text.split())
    for cell in MUXES:
        text = " ".join(" ".join(ST.cell_comment(cell)).split())
        assert "corner and middle points" in text and f"within {screen.MARGIN * 100:g} % of the worst" in text
        assert f"within {screen.TOL_REL * 100:g} % or {screen.TOL_ABS_S * 1e12:g} ps" in text
        assert f"agree within {screen.SAME_REL * 100:g} % or {screen.SAME_ABS_S * 1e12:g} ps" in text
        assert text.replace("/* ", "").replace(" */", "")[:60] in flat
    switch = " ".join(ST.cell_comment(TGSW))
    assert "corner and middle points" not in switch and "pointwise greatest" in switch
