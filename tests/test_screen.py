"""The screening of the sensitising states (plaxel.characterizer.screen, multi_read.choose, multi.full_jobs,
multi_read.read_tables) on synthetic results: the screened grid; the candidates at one point (the worst first and last
in the list, a state within the margin kept and one just past it dropped, the least in the greatest's place
caught); over the points (a state worst at one screened point only kept); the classes of states equal within the
resolution (just inside and just past it, relative and absolute, in both orders; a split at one point); the
instances of a state chosen for one output edge only; the check of the written table
against the screening at the screened points (just inside and just past the tolerance on each side, relative
and absolute; a candidate's table deck that disagrees fails); end to end on plx_mux4_1 with 4 x 4 tables: only
the candidates get table decks, the table is the worst over every state, the sense comes from every state
(a select whose candidates all rise with it is still non_unate); a garbled, missing or mismatched screening
result fails, as do an arc's table decks without any of its screening decks."""
import math

import pytest

from screen_common import facts_of, two_rounds
from plaxel import CheckError
from plaxel.figures import least
from plaxel.views import liberty as L
from plaxel.views import states as ST
from plaxel.characterizer import multi, multi_read
from plaxel.characterizer import screen as SC

MUX4 = "plx_mux4_1"
NS = 1e-9


@pytest.mark.parametrize("n,want", [(1, [0]), (2, [0, 1]), (3, [0, 1, 2]), (9, [0, 4, 8]), (10, [0, 5, 9])])
def test_the_screened_grid_is_first_middle_last(n, want):
    assert SC.grid(n) == want


def test_no_axis_is_no_grid():
    with pytest.raises(CheckError):
        SC.grid(0)


# ------------------------------------------------------------------ the candidates at one point

@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_the_worst_state_is_kept_in_either_order(order, monkeypatch):
    vals = [0.30, 0.20, 0.25, 0.10]
    if order == "worst last":
        vals = vals[::-1]
    worst = vals.index(0.30)
    assert SC.kept_at(vals) == [worst]
    monkeypatch.setattr(SC, "greatest", least)            # the least in the greatest's place keeps another
    assert SC.kept_at(vals) != [worst]


@pytest.mark.parametrize("other,kept", [(0.995, True), (0.9901, True), (0.9899, False), (0.98, False)])
def test_a_state_within_the_margin_is_kept_and_one_just_past_it_dropped(other, kept):
    """MARGIN is 1 %: 0.9901 of the worst just inside it (kept), 0.9899 just past it (dropped)."""
    assert SC.MARGIN == 0.01
    for vals, worst, pos in (([1.0, other, 0.5], 0, 1), ([0.5, other, 1.0], 2, 1)):
        got = SC.kept_at(vals)
        assert worst in got and 2 - worst not in got
        assert (pos in got) == kept, (vals, got)


def test_a_state_worst_at_one_screened_point_only_is_kept():
    """State 2 is the least everywhere but at one point of one table, where it is the greatest."""
    points = {(t, i, j): [1.0, 0.9, 0.5] for t in ("cell_rise", "fall_transition") for i in (0, 4) for j in (0, 9)}
    assert SC.candidates(points, 3, NS) == [0]
    points[("fall_transition", 4, 9)] = [1.0, 0.9, 1.2]
    assert SC.candidates(points, 3, NS) == [0, 2]


@pytest.mark.parametrize("bad", [[1.0, None], [1.0, float("nan")], [1.0, "0.9"], [1.0, math.inf], [], [True, 1.0]])
def test_a_garbled_screened_value_fails(bad):
    with pytest.raises(CheckError):
        SC.candidates({("cell_rise", 0, 0): bad}, len(bad), NS)


def test_a_missing_state_or_point_fails():
    with pytest.raises(CheckError, match="2 values for 3 states"):
        SC.candidates({("cell_rise", 0, 0): [1.0, 0.9]}, 3, NS)
    with pytest.raises(CheckError, match="no screened point"):
        SC.candidates({}, 3, NS)


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_states_equal_within_the_resolution_are_one_class_represented_by_the_first(order):
    """Two states 0.04 % apart at every point (inside SAME_REL) are one class, the first in the list standing for
    it, whichever is the greater; 0.06 % apart (past it) they are two and both kept (within the margin)."""
    assert (SC.SAME_REL, SC.SAME_ABS_S) == (5e-4, 0.01e-12)
    for apart, n_classes in ((1.0004, 1), (1.0006, 2)):
        vals = [1.0, apart] if order == "worst last" else [apart, 1.0]
        points = {("cell_rise", i, j): [v * (1 + i + j) for v in vals] for i in (0, 4) for j in (0, 9)}
        assert sorted(SC.classes(points, 2, NS)) == list(range(n_classes))
        assert SC.candidates(points, 2, NS) == list(range(n_classes))


@pytest.mark.parametrize("delta_ps,same", [(0.009, True), (0.011, False)])
def test_small_figures_are_one_class_within_the_absolute_resolution(delta_ps, same):
    """At 5 ps, 0.05 % is 0.0025 ps: SAME_ABS_S (0.01 ps) decides; just inside one class, just past two."""
    points = {("rise_transition", 0, 0): [0.005, 0.005 + delta_ps * 1e-3]}
    assert (len(SC.classes(points, 2, NS)) == 1) == same


def test_a_class_with_a_member_past_the_resolution_at_one_point_splits():
    points = {("cell_fall", 0, 0): [1.0, 1.0, 1.0], ("cell_fall", 4, 9): [2.0, 2.0, 2.1]}
    assert SC.classes(points, 3, NS) == {0: [0, 1], 2: [2]}
    assert SC.candidates(points, 3, NS) == [0, 2]


# ------------------------------------------------------------------ the screened points' check

@pytest.mark.parametrize("screen_ns,delta_ns,passes", [
    (1.0, 0.0029, True), (1.0, 0.0031, False), (1.0, -0.0029, True), (1.0, -0.0031, False),     # 0.3 %
    (0.1, 0.00049, True), (0.1, 0.00051, False), (0.1, -0.00049, True), (0.1, -0.00051, False),  # 0.5 ps
])
def test_the_written_value_agrees_with_the_screening_within_the_tolerance(screen_ns, delta_ns, passes):
    assert (SC.TOL_REL, SC.TOL_ABS_S) == (0.003, 0.5e-12)
    if passes:
        SC.check_screened(screen_ns + delta_ns, screen_ns, NS, "here")
    else:
        with pytest.raises(CheckError, match="do not reproduce"):
            SC.check_screened(screen_ns + delta_ns, screen_ns, NS, "here")


# ------------------------------------------------------------------ end to end on plx_mux4_1

def _graded(worst_by_pin):
    """Delays and transitions (the same for both edges): base + 2 % x (n - 1 - position) of the base over the
    states, so the first state is the worst everywhere and the others 2 % apart (past the margin); worst_by_pin
    {pin: (state, slew, load)} raises one state 5 % above the first at one point (slew and load None: at every
    point)."""
    def value(m, kind, e, pos, i, j):
        n = len(m.ex.states)
        base = 1e-10 * (1 + i + j) * (1.01 if kind.startswith("b") else 1.0) * (1.2 if kind == "s" else 1.0)
        st, si, sj = worst_by_pin.get(m.ex.pin, (None, None, None))
        if pos == st and si in (None, i) and sj in (None, j):
            return base * (1 + 0.02 * (n - 1) + 0.05)
        return base * (1 + 0.02 * (n - 1 - pos))
    return value


def _worst_of_every_state(value, m, rel, name, i, j):
    """The greatest over every state of the arc of one table entry, read as the reader reads it: a delay from
    the pin's (d) or the complement's (b1) edge, a transition (s); rise from the edge after which the output
    rises in that state."""
    kind = "s" if name.endswith("transition") else ("b1" if rel != m.ex.pin else "d")
    out = []
    for pos, st in enumerate(m.ex.states):
        up, down = ("r", "f") if st.hi else ("f", "r")
        out.append(value(m, kind, up if "rise" in name else down, pos, i, j))
    return max(out)


def test_only_the_candidates_get_table_decks_and_the_table_is_the_worst_of_every_state():
    """4 x 4 tables (screened indices 0, 2, 3 of each axis; 1 is not screened). A0: state 0 worst everywhere, the
    others 2 % apart: one candidate. A1: state 5 raised at one screened point (slew 0, load 3): candidates 0 and
    5. S0: state 9 raised everywhere: its only candidate. The pin charge is measured in every state."""
    facts = facts_of(4, 4)
    value = _graded({"A1": (5, 0, 3), "S0": (9, None, None)})
    meta, results, chosen = two_rounds(MUX4, facts, value)
    both = {"A0": [0], "A1": [0, 5], "A2": [0], "A3": [0], "S0": [9], "S1": [0]}
    assert chosen == {p: {"rise": v, "fall": v} for p, v in both.items()}
    tables = [m for m in meta if not m.screen]
    assert {(m.ex.pin, tuple(m.states)) for m in tables} == {(p, tuple(v)) for p, v in both.items()}
    assert all(e == "rf" for m in tables for e in m.edges)
    assert {(m.i, j) for m in tables if m.ex.pin == "A0" for j in m.jmap} == \
        {(i, j) for i in range(4) for j in range(4)}
    assert all(not m.charge for m in tables)
    screens = [m for m in meta if m.screen]
    assert all(m.states == list(range(len(m.ex.states))) for m in screens)
    assert {(m.i, j) for m in screens if m.ex.pin == "A0" for j in m.jmap if j is not None} == \
        {(i, j) for i in (0, 2, 3) for j in (0, 2, 3)}
    assert sum(len(m.charge) for m in screens if m.ex.pin == "S0") == 16
    d = L.CellData(MUX4, 1.0)
    multi_read.read_tables(meta, results, facts, d)
    by_pin = {m.ex.pin: m for m in meta}
    assert set(d.tables) == {("X", p) for p in ST.related_pins(MUX4, "X")}
    for (out, rel), tabs in d.tables.items():
        m = by_pin[ST.complements(MUX4).get(rel, rel)]
        for name in L.TABLES:
            for i in range(4):
                for j in range(4):
                    want = _worst_of_every_state(value, m, rel, name, i, j)
                    assert tabs[name].values[i][j] * facts.time_s == pytest.approx(want, rel=1e-9), (rel, name, i, j)
        assert d.senses[(out, rel)] == ("non_unate" if rel.startswith("S") else "positive_unate")
    assert set(d.cap) == set(ST.independent(MUX4)) | set(ST.complements(MUX4))


def test_a_select_is_non_unate_from_every_state_though_its_candidates_share_one_sense():
    """S0's candidates all make X follow S0 (positive); the screening saw the states where X follows S0's
    complement, so the sense written is non_unate."""
    facts = facts_of(3, 3)
    (ex,) = [e for e in multi.experiments(MUX4) if e.pin == "S0"]
    pos = [k for k, st in enumerate(ex.states) if st.hi == 1]
    worst = pos[0]
    meta, results, chosen = two_rounds(MUX4, facts, _graded({"S0": (worst, None, None)}))
    assert chosen["S0"] == {"rise": [worst], "fall": [worst]} and ex.states[worst].hi == 1
    d = L.CellData(MUX4, 1.0)
    multi_read.read_tables(meta, results, facts, d)
    assert d.senses[("X", "S0")] == d.senses[("X", "S0B")] == "non_unate"


@pytest.mark.parametrize("at,fails", [((0, 0), True), ((3, 3), True), ((1, 1), False), ((2, 1), False)])
def test_a_candidates_table_that_disagrees_with_the_screening_fails(at, fails):
    """A0's one candidate's table deck 1 % above its screening figure: refused at a screened point (slew and
    load indices 0, 2, 3), not judged at one that was not screened."""
    facts = facts_of(4, 4)

    def bump(m, res):
        if m.ex.pin == "A0":
            for jl, j in enumerate(m.jmap):
                if (m.i, j) == at:
                    res[f"dr0x{jl}"] *= 1.01
    args = dict(value=_graded({}), garble2=bump)
    meta, results, _ = two_rounds(MUX4, facts, **args)
    if fails:
        with pytest.raises(CheckError, match="A0->X cell_rise.*do not reproduce"):
            multi_read.read_tables(meta, results, facts, L.CellData(MUX4, 1.0))
    else:
        multi_read.read_tables(meta, results, facts, L.CellData(MUX4, 1.0))


@pytest.mark.parametrize("chosen", [{"A0": {"rise": [0, 1], "fall": [0]}}, {"A2": {"rise": [1], "fall": [1]}}])
def test_table_decks_of_other_states_than_the_screening_chose_fail(chosen):
    """A0's table decks for a state the screening dropped, or A2's for a state it did not choose: refused."""
    facts = facts_of(3, 3)
    meta, results, _ = two_rounds(MUX4, facts, _graded({}), chosen=chosen)
    with pytest.raises(CheckError, match="the screening chose"):
        multi_read.read_tables(meta, results, facts, L.CellData(MUX4, 1.0))


@pytest.mark.parametrize("chosen", [{"A0": {"rise": [], "fall": [0]}}, {"A0": {"rise": [0], "fall": [8]}},
                                    {"A0": {"rise": [0, 0], "fall": [0]}}, {"A0": {"rise": [0]}}])
def test_no_or_an_impossible_candidate_fails(chosen):
    facts = facts_of(3, 3)
    with pytest.raises(CheckError, match="candidate states"):
        two_rounds(MUX4, facts, _graded({}), chosen=chosen)


def _rises_raised(state):
    """_graded, with one state of S0 5 % above the first where its output rises only."""
    graded = _graded({})

    def value(m, kind, e, pos, i, j):
        rises = (e == "r") == (m.ex.states[pos].hi == 1)
        if pos == state and rises and m.ex.pin == "S0":
            return graded(m, kind, e, 0, i, j) * 1.05      # 5 % above the first state, the worst elsewhere
        return graded(m, kind, e, pos, i, j)
    return value


def test_a_state_worst_for_one_output_edge_runs_only_that_instance():
    """S0's state 9 is the worst where the output rises, state 0 where it falls: the table decks hold state 9
    with the one instance whose output rises and state 0 with the one whose output falls; cell_rise and
    rise_transition are state 9's, cell_fall and fall_transition state 0's, at every point."""
    facts = facts_of(4, 4)
    value = _rises_raised(9)
    meta, results, chosen = two_rounds(MUX4, facts, value)
    assert chosen["S0"] == {"rise": [9], "fall": [0]}
    (ex,) = [e for e in multi.experiments(MUX4) if e.pin == "S0"]
    want = {0: multi.instance_edge(ex.states[0], "fall"), 9: multi.instance_edge(ex.states[9], "rise")}
    tables = [m for m in meta if not m.screen and m.ex.pin == "S0"]
    assert tables and all(dict(zip(m.states, m.edges)) == want for m in tables)
    d = L.CellData(MUX4, 1.0)
    multi_read.read_tables(meta, results, facts, d)
    m = tables[0]
    for rel in ("S0", "S0B"):
        for name in L.TABLES:
            for i in range(4):
                for j in range(4):
                    got = d.tables[("X", rel)][name].values[i][j] * facts.time_s
                    assert got == pytest.approx(_worst_of_every_state(value, m, rel, name, i, j), rel=1e-9)


def _drop_screen_state(m, res):
    if m.screen and m.ex.pin == "S1" and m.i == 2:
        for name in [n for n in res if n.startswith("dr3x")]:
            del res[name]


def _nan_screen(m, res):
    if m.screen and m.ex.pin == "A3":
        res["sf2x0"] = float("nan")


@pytest.mark.parametrize("garble,match", [(_drop_screen_state, "no measurement"), (_nan_screen, "not a number")])
def test_a_garbled_or_missing_screening_result_fails(garble, match):
    facts = facts_of(3, 3)
    with pytest.raises(CheckError, match=match):
        two_rounds(MUX4, facts, _graded({}), garble=garble)


def test_a_missing_screening_deck_fails():
    """The reader given the table decks and all but one screening deck (S1's at the last slew): refused, as is
    the choice from the screening decks without it."""
    facts = facts_of(3, 3)
    meta, results, _ = two_rounds(MUX4, facts, _graded({}))
    keep = [k for k, m in enumerate(meta) if not (m.screen and m.ex.pin == "S1" and m.i == 2)]
    assert len(keep) < len(meta)
    with pytest.raises(CheckError, match="screening did not measure"):
        multi_read.read_tables([meta[k] for k in keep], [results[k] for k in keep], facts, L.CellData(MUX4, 1.0))
    first = [k for k in keep if meta[k].screen]
    with pytest.raises(CheckError, match="screening did not measure"):
        multi_read.choose([meta[k] for k in first], [results[k] for k in first], facts)
    with pytest.raises(CheckError, match="results for"):
        multi_read.choose([meta[k] for k in first], [results[k] for k in first][:-1], facts)


def test_table_decks_without_any_screening_deck_fail():
    """The reader given S1's table decks but none of its screening decks: refused (no screening decks), not read
    as an arc of one state."""
    facts = facts_of(3, 3)
    meta, results, _ = two_rounds(MUX4, facts, _graded({}))
    keep = [k for k, m in enumerate(meta) if not (m.screen and m.ex.pin == "S1")]
    assert any(not meta[k].screen and meta[k].ex.pin == "S1" for k in keep) and len(keep) < len(meta)
    with pytest.raises(CheckError, match="no screening decks for S1 -> X"):
        multi_read.read_tables([meta[k] for k in keep], [results[k] for k in keep], facts, L.CellData(MUX4, 1.0))
