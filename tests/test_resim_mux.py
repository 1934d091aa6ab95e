"""The independent re-simulation of the multiplexers' and the switch's Liberty entries (plaxel.signoff.resim_mux,
resim_mux_judge, plaxel.signoff.resim_switch): each multiplexer's slowest data arc and slowest select arc (with
its complement's) in every sensitising side-input state, and the switch's arc and three_state, at both corners.

Judged: views/plaxel_<corner>.lib against the bench on the cells extracted from this tree; a test requires every
multiplexer and switch in both files and drawn (no plaxel.cells._stub).

Covered: the true tables pass; the arcs judged are the slowest by the stated rule (the greatest delay, in both
orders); the bench's states are the
characterizer's; side-input states: a table from the best state fails and the true one (the worst state's)
passes, with the worst state first and last in the list: where the cell's own states differ (plx_mux4_1's
select), with a state raised by the test, and through the characterizer's reduction itself patched to take
the least (tests/cases/lib_mux_least_over_states.patch); a halved delay, swapped rise/fall tables, a swapped
sense or function, a missing table, arc or cell fail; just inside and just past the limit on each side (and the
bench's own bounds: the select pair's skew and slew, the switch's isolation); the switch's three_state inverted
or missing fails, its arc driven by one inverter is measured and printed; a three_state that depends on the
input, and a switch intent with a garbled THREE_STATE, fail; garbled input fails; the command line passes the
true files and fails a damaged copy.

`python tests/test_resim_mux.py --write-patch` writes the patch again against today's characterizer."""
import dataclasses
import functools
import inspect
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from conftest import CASES, REPO, patched_repo, pool_size, run_in  # noqa: E402
from once import batch  # noqa: E402
from views_common import cell_span, extracted, row_values  # noqa: E402
from plaxel import CheckError  # noqa: E402
from plaxel.cells import CELLS, inputs  # noqa: E402
from plaxel.figures import least  # noqa: E402
from plaxel.corners import SLOW, TYP  # noqa: E402
from plaxel.signoff import resim as R  # noqa: E402
from plaxel.signoff import resim_mux as M  # noqa: E402
from plaxel.signoff import resim_mux_judge as J  # noqa: E402
from plaxel.signoff import resim_switch as S  # noqa: E402
from plaxel.signoff.resim_latch import driver_cell  # noqa: E402
from plaxel.views import liberty as L  # noqa: E402
from plaxel.views import states as ST  # noqa: E402

CORNERS = (TYP, SLOW)
MUXES = sorted(c for c in CELLS if M.handles(c))
SWITCHES = sorted(c for c in CELLS if S.handles(c))
HERE = MUXES + SWITCHES
LEAST_PATCH = "lib_mux_least_over_states.patch"
WORKERS = pool_size(len(CORNERS))   # the bench's decks at once in each corner's run (the corners run side by side)


def drawn(cell: str) -> bool:
    return "plaxel.cells._stub" not in inspect.getsource(inspect.getmodule(CELLS[cell]))


def lib_path(corner) -> Path:
    return L.liberty_path(REPO / "views", corner)


def true_text(corner) -> str:
    return lib_path(corner).read_text()


@pytest.fixture(scope="module")
def netlists(tmp_path_factory, built):
    """The netlists the Liberty files under test were made from: the cells extracted from this tree's layouts."""
    nets = extracted(tmp_path_factory, built)
    return {c: nets[c] for c in HERE + [driver_cell()]}


@pytest.fixture(scope="module")
def waves(tmp_path_factory, netlists):
    """The benches of the multiplexers and the switch at both corners, once a session."""
    def jobs(folder, submit):
        for k in CORNERS:
            submit(k.name, functools.partial(R.simulate, netlists, k, folder / k.name, HERE, WORKERS))
    out = batch(tmp_path_factory, "resim_mux", jobs)
    return {k.name: out[k.name].result() for k in CORNERS}


def judge(text: str, waves, corner) -> list:
    return R.judge(L.parse(text), waves[corner.name], corner)


def failing(figs) -> list[tuple[str, str]]:
    return [(f.cell, f.name) for f in figs if not f.ok]


def arc(waves, corner, cell: str, kind: str) -> M.Arc:
    """The bench's data (kind "data") or select arc of a multiplexer."""
    b = waves[corner.name][cell]
    pins = {"data": M.data_inputs(cell), "select": M.selects(cell)}[kind]
    (a,) = [a for a in b.arcs if a.pin in pins]
    return a


# ------------------------------------------------------------------ Liberty text edits of one timing group

def group_span(lines: list[str], cell: str, related: str) -> tuple[int, int]:
    """(first, last) line of the timing group of a cell related to one pin (our writer's layout)."""
    s, e = cell_span(lines, cell)
    k = next(k for k in range(s, e) if lines[k].strip() == f'related_pin : "{related}";')
    start = max(j for j in range(s, k) if lines[j].strip() == "timing () {")
    ind = lines[start][:len(lines[start]) - len(lines[start].lstrip())]
    end = next(j for j in range(k, e) if lines[j] == ind + "}")
    return start, end


def edit_group(text: str, cell: str, related: str, table: str, edit) -> str:
    """Rewrite each entry v at (i, j) of one table of one timing group as edit(i, j, v)."""
    lines = text.split("\n")
    s, e = group_span(lines, cell, related)
    head = next(k for k in range(s, e) if re.match(rf"\s+{table} \(", lines[k]))
    k = next(k for k in range(head, e) if lines[k].strip() == "values ( \\") + 1
    i = 0
    while lines[k].strip() != ");":
        ind, vals, tail = row_values(lines[k])
        lines[k] = ind + '"' + ", ".join(repr(float(edit(i, j, v))) for j, v in enumerate(vals)) + '"' + tail
        i, k = i + 1, k + 1
    return "\n".join(lines)


def rename_in_group(text: str, cell: str, related: str, a: str, b: str) -> str:
    """Exchange two tables of one timing group (their names trade places)."""
    lines = text.split("\n")
    s, e = group_span(lines, cell, related)
    for k in range(s, e):
        m = re.match(rf"(\s+)({a}|{b}) (\(.*)$", lines[k])
        if m:
            lines[k] = f"{m.group(1)}{b if m.group(2) == a else a} {m.group(3)}"
    return "\n".join(lines)


def set_in_group(text: str, cell: str, related: str, name: str, value: str) -> str:
    lines = text.split("\n")
    s, e = group_span(lines, cell, related)
    k = next(k for k in range(s, e) if re.match(rf"\s+{name} : ", lines[k]))
    lines[k] = re.sub(rf"{name} : .*;", f"{name} : {value};", lines[k])
    return "\n".join(lines)


def drop_lines(text: str, cell: str, first: str) -> str:
    """Remove the group that starts with the first line of a cell stripping to `first` (a `{` group or one line)."""
    lines = text.split("\n")
    s, e = cell_span(lines, cell)
    k = next(k for k in range(s, e + 1) if lines[k].strip() == first)
    if not first.endswith("{"):
        return "\n".join(lines[:k] + lines[k + 1:])
    ind = lines[k][:len(lines[k]) - len(lines[k].lstrip())]
    end = next(j for j in range(k + 1, len(lines)) if lines[j] == ind + "}")
    return "\n".join(lines[:k] + lines[end + 1:])


def entries_read(t: L.Table, slew: float, load: float) -> set[tuple[int, int]]:
    import bisect

    def seg(idx, v):
        k = min(max(bisect.bisect_right(idx, v) - 1, 0), len(idx) - 2)
        return k, (v - idx[k]) / (idx[k + 1] - idx[k])
    i, u = seg(t.index_1, slew)
    j, w = seg(t.index_2, load)
    cand = {(i, j): (1 - u) * (1 - w), (i + 1, j): u * (1 - w), (i, j + 1): (1 - u) * w, (i + 1, j + 1): u * w}
    return {e for e, wt in cand.items() if wt > 1e-9}


# ------------------------------------------------------------------ the files judged, the cells' intent

def test_views_hold_every_multiplexer_and_switch_drawn():
    """The bench judges views/ only: every multiplexer and switch is in views/plaxel_<corner>.lib at both corners,
    and drawn (its module no plaxel.cells._stub)."""
    assert MUXES and SWITCHES
    for k in CORNERS:
        have = {c.name for c in L.read(lib_path(k)).sub("cell")}
        assert set(HERE) <= have, (k.name, sorted(set(HERE) - have))
    assert [c for c in HERE if not drawn(c)] == []


@pytest.mark.parametrize("cell", MUXES)
def test_states_are_the_characterizers(cell):
    """The bench lists its own states; for every arc pin they are the characterizer's (plaxel.views.states)."""
    (out,) = [o for o in CELLS[cell].FUNCTIONS]
    for pin in ST.arc_pins(cell, out):
        mine = {M.when(s) for s in M.sensitising_states(cell, pin)}
        theirs = {M.when({p: v for p, v in side.items() if p not in ST.complements(cell)})
                  for side, _, _ in ST.sensitising(cell, pin, out)}
        assert mine == theirs, (cell, pin)


def test_state_counts():
    assert [len(M.sensitising_states("plx_mux2_1", p)) for p in ("A0", "A1", "S")] == [2, 2, 2]
    assert [len(M.sensitising_states("plx_mux4_1", p)) for p in ("A0", "A3", "S0", "S1")] == [8, 8, 16, 16]
    assert M.selects("plx_mux4_1") == ["S0", "S1"] and M.data_inputs("plx_mux4_1") == ["A0", "A1", "A2", "A3"]
    with pytest.raises(CheckError, match="sensitises"):
        M.sensitising_states("plx_mux2_1", "SB")            # a complement moves with S, never alone


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_takes_the_greatest_in_both_orders(order):
    d = {"A0": 1.0, "A1": 3.0, "A2": 2.0}
    d = d if order == 0 else dict(reversed(list(d.items())))
    assert M.slowest(d, ["A0", "A1", "A2"]) == "A1"
    assert M.slowest({"A2": 2.0, "A1": 2.0}, ["A0", "A1", "A2"]) == "A1"     # equal: the first in port order
    with pytest.raises(CheckError):
        M.slowest({}, ["A0"])


@pytest.mark.parametrize("reducer", [None, "least"])
@pytest.mark.parametrize("delays", [[1.0, 3.0], [3.0, 1.0]])
def test_an_arcs_delay_is_its_greatest_in_both_orders(monkeypatch, delays, reducer):
    """The delay that chooses the judged arc is the greatest of its events' (3 in either order); with the least in
    its place it is not."""
    evs = [M.Event("P3", "", "cell_rise", d, 0.1, 0.1, 0.01) for d in delays]
    if reducer:
        monkeypatch.setattr(M, "greatest", least)
    assert (M.arc_delay(evs) == 3.0) == (reducer is None)
    with pytest.raises(CheckError):
        M.arc_delay([])


@pytest.mark.parametrize("order", [0, 1])
def test_worst_state_in_both_orders(order):
    """The state furthest above its table in limits: unequal figures, the worst first and last."""
    sims, vals, lims = [1.2, 1.0, 0.5], [1.0, 1.0, 0.4], [0.05, 0.05, 0.02]      # excess 4, 0, 5
    if order:
        sims, vals, lims = sims[::-1], vals[::-1], lims[::-1]
    k = J.worst_state(sims, vals, lims)
    assert (sims[k], vals[k]) == (0.5, 0.4)
    with pytest.raises(CheckError):
        J.worst_state([], [], [])


# ------------------------------------------------------------------ the true tables

@pytest.mark.parametrize("corner", CORNERS, ids=lambda k: k.name)
def test_true_tables_pass(waves, corner):
    figs = R.check(lib_path(corner), waves[corner.name], corner)
    assert {f.cell for f in figs} == set(HERE)
    for cell in MUXES:
        for a in waves[corner.name][cell].arcs:
            names = {f.name for f in figs if f.cell == cell}
            for n in L.TABLES:
                for p in M.POINTS:
                    assert f"{a.pin}->{a.out} {n}@{p}" in names, (cell, a.pin, n, p)
            assert f"{a.pin}->{a.out} timing_sense" in names
            assert sum(f.name.startswith(f"{a.pin}->{a.out} function[") for f in figs if f.cell == cell) == \
                2 * len(a.states)
    for cell in SWITCHES:
        names = {f.name for f in figs if f.cell == cell}
        assert sum(n.startswith("three_state[") for n in names) == 2
        assert sum("@" in n and "timing_sense" not in n for n in names) == len(L.TABLES) * len(M.POINTS)


def test_figures(waves, capsys):
    """Every figure of both corners, table against bench (the report's figures), with the states' spread."""
    for corner in CORNERS:
        lib = L.parse(true_text(corner))
        th = R.Thresholds.of(lib, corner.vdd)
        figs = R.judge(lib, waves[corner.name], corner)
        print(f"== {corner.name} ({lib_path(corner).name})")
        for f in figs:
            print(f)
        for cell in MUXES:
            b = waves[corner.name][cell]
            print(f"{cell}: selection delays (ps) " + ", ".join(f"{p} {d * 1e12:.1f}" for kind in b.chosen.values()
                                                              for p, d in kind.items()))
            for a in b.arcs:
                evs, _, _ = J.arc_events(a, th, corner)
                for p in M.POINTS:
                    for n in ("cell_rise", "cell_fall"):
                        d = [e.delay for e in evs if e.point == p and e.table == n]
                        print(f"  {a.pin} {n}@{p}: {len(d)} states, {min(d):.4g} .. {max(d):.4g} "
                              f"({(max(d) - min(d)) / max(d):.2%} apart)")
        for cell in SWITCHES:
            for f in S.driver_difference(lib, waves[corner.name][cell], corner):
                print(f"  not judged: {f}")
        assert R.worst(figs).ok


@pytest.mark.parametrize("corner", CORNERS, ids=lambda k: k.name)
def test_judged_arcs_are_the_slowest(waves, corner):
    for cell in MUXES:
        b = waves[corner.name][cell]
        assert set(b.chosen["data"]) == set(M.data_inputs(cell)) and set(b.chosen["select"]) == set(M.selects(cell))
        for kind in ("data", "select"):
            a = arc(waves, corner, cell, kind)
            assert b.chosen[kind][a.pin] == max(b.chosen[kind].values())
            assert a.pin == M.slowest(b.chosen[kind], inputs(cell))
            assert len(a.states) == len(M.sensitising_states(cell, a.pin))


# ------------------------------------------------------------------ side-input states: the worst one counts

def _scaled_at(text: str, cell: str, pin: str, table: str, f, target: float) -> str:
    """The entries that figure f reads scaled so that the table reads target there."""
    t = L.timing_table(L.parse(text), cell, f.name.split()[0].split("->")[1], pin, table)
    used = entries_read(t, f.slew, f.load)
    factor = target / t.lookup(f.slew, f.load)
    return edit_group(text, cell, pin, table, lambda i, j, v: v * factor if (i, j) in used else v)


@pytest.mark.parametrize("order", ["worst first", "worst last"])
@pytest.mark.parametrize("kind", ["data", "select"])
def test_table_of_the_best_state_fails(waves, order, kind):
    """Unequal states (the bench's figures of one state raised by 20 % at P1): a table equal to the worst state's
    figure passes, one equal to the best state's fails, whichever place the worst state has in the list."""
    corner, cell = TYP, MUXES[-1]
    a = arc(waves, corner, cell, kind)
    text = true_text(corner)
    lib = L.parse(text)
    th = R.Thresholds.of(lib, corner.vdd)
    evs, _, _ = J.arc_events(a, th, corner)
    mine = [e for e in evs if e.point == "P1" and e.table == "cell_rise"]
    rest = [e for e in evs if e not in mine]
    worst = dataclasses.replace(mine[0], delay=mine[0].delay * 1.2, state="raised")
    others = mine[1:] if len(mine) > 1 else [mine[0]]
    ordered = [worst] + others if order == "worst first" else others + [worst]
    base = next(f for f in J.judge_events(lib, a, evs, th) if f.name.endswith("cell_rise@P1"))
    for target, passes in ((worst.delay, True), (max(e.delay for e in others), False)):
        edited = _scaled_at(text, cell, a.pin, "cell_rise", base, target)
        figs = J.judge_events(L.parse(edited), a, ordered + rest, th)
        f = next(x for x in figs if x.name.endswith("cell_rise@P1"))
        assert f.ok == passes, (target, f)
        assert f.state == "raised"
        assert f.states == len(ordered)


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_table_from_the_cells_best_state_fails(waves, order):
    """The cells' own unequal states: wherever an arc's states at a point lie more than 1.5 times the limit apart
    (plx_mux4_1's select arc, whose paths through A1 and A3 have narrower PMOS in the schematic), a Liberty copy
    with the entries read there scaled by the best state's figure over the worst's (what a characterizer
    keeping the best state would write) fails, in the worst state, with the worst state first or last in the
    list; the true table passes there."""
    found = []
    for corner in CORNERS:
        text = true_text(corner)
        lib = L.parse(text)
        th = R.Thresholds.of(lib, corner.vdd)
        true = {(f.cell, f.name): f for f in judge(text, waves, corner)}
        for cell in MUXES:
            for a in waves[corner.name][cell].arcs:
                evs = J.arc_events(a, th, corner)[0]
                for p in M.POINTS:
                    for n in ("cell_rise", "cell_fall"):
                        mine = [e for e in evs if e.point == p and e.table == n]
                        lo, hi = min(mine, key=lambda e: e.delay), max(mine, key=lambda e: e.delay)
                        if hi.delay / lo.delay - 1 < 1.5 * R.REL_LIMIT:
                            continue
                        f = true[(cell, f"{a.pin}->{a.out} {n}@{p}")]
                        assert f.ok and f.state == hi.state
                        copy = L.parse(_scaled_at(text, cell, a.pin, n, f, f.table * lo.delay / hi.delay))
                        rest = [e for e in evs if e is not hi]
                        ordered = [hi] + rest if order == "worst first" else rest + [hi]
                        g = next(x for x in J.judge_events(copy, a, ordered, th) if x.name == f.name)
                        assert not g.ok and g.state == hi.state, (corner.name, str(g))
                        found.append(f"{corner.name} {cell} {f.name}: states {hi.delay / lo.delay - 1:.2%} apart")
    print("\n".join(found))
    assert found


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_characterizer_taking_the_least_over_states_is_caught(waves, tmp_path, order):
    """The characterizer's reduction over states (plaxel.characterizer.multi_read.worst_over_states) applied to the
    true table and a better state's (80 % of it), in both orders: the true copy's result passes the bench, the
    result of the copy with tests/cases/lib_mux_least_over_states.patch (least for greatest) fails at every
    cell_rise point of the arc."""
    corner, cell = TYP, MUXES[-1]
    a = arc(waves, corner, cell, "data")
    text = true_text(corner)
    true = L.timing_table(L.parse(text), cell, a.out, a.pin, "cell_rise").values
    better = [[0.8 * v for v in row] for row in true]
    states = [true, better] if order == "worst first" else [better, true]
    script = ("import json, sys; from plaxel.characterizer.multi_read import worst_over_states; "
              "print(json.dumps(worst_over_states(json.loads(sys.stdin.read()))))")
    clean = REPO
    bad = patched_repo(LEAST_PATCH, tmp_path / "least")
    for copy, passes in ((clean, True), (bad, False)):
        env = {**os.environ, "PYTHONPATH": str(copy)}
        done = subprocess.run([sys.executable, "-c", script], input=json.dumps(states), cwd=copy, env=env,
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
        table = json.loads(done.stdout)
        edited = edit_group(text, cell, a.pin, "cell_rise", lambda i, j, v: table[i][j])
        figs = judge(edited, waves, corner)
        mine = [f for f in figs if f.cell == cell and f.name.startswith(f"{a.pin}->{a.out} cell_rise@")]
        assert len(mine) == len(M.POINTS)
        assert all(f.ok == passes for f in mine), (copy, [str(f) for f in mine])
        assert all(f.ok for f in figs if f not in mine)


def test_least_patch_is_a_deliberate_test_bug():
    text = (CASES / LEAST_PATCH).read_text()
    assert text.startswith("# Deliberate test bug")
    assert "-    return [[greatest(" in text and "+    return [[least(" in text


# ------------------------------------------------------------------ damage the bench must catch

@pytest.mark.parametrize("corner", CORNERS, ids=lambda k: k.name)
@pytest.mark.parametrize("table", L.TABLES)
def test_halved_data_arc_fails(waves, corner, table):
    for cell in MUXES:
        a = arc(waves, corner, cell, "data")
        figs = judge(edit_group(true_text(corner), cell, a.pin, table, lambda i, j, v: v / 2), waves, corner)
        bad = failing(figs)
        assert bad and set(bad) == {(cell, f"{a.pin}->{a.out} {table}@{p}") for p in M.POINTS}, bad


@pytest.mark.parametrize("cell", MUXES + SWITCHES)
@pytest.mark.parametrize("names", [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")])
def test_swapped_rise_fall_of_the_data_arc(waves, cell, names):
    """Swapped rise and fall tables are caught at every corner where, at some point, they lie further apart
    than the limit plus the bench's own distance from the table (so the swap must push that figure past the
    limit), and for a multiplexer that is so at one corner at least; closer tables are printed. The switch's
    rise and fall (one transmission gate, both devices passing) lie within about one limit of each other: its
    swap is printed, required only where separable."""
    caught = False
    for corner in CORNERS:
        text = true_text(corner)
        lib = L.parse(text)
        if cell in MUXES:
            a = arc(waves, corner, cell, "data")
            pin, out = a.pin, a.out
        else:
            pin, out = waves[corner.name][cell].pin, waves[corner.name][cell].out
        ta, tb = (L.timing_table(lib, cell, out, pin, n) for n in names)
        figs = [f for f in judge(text, waves, corner) if f.cell == cell and f.name.startswith(f"{pin}->")
                and f.name.split()[1].split("@")[0] in names]
        margin = max(abs(ta.lookup(f.slew, f.load) - tb.lookup(f.slew, f.load)) / f.limit - f.excess for f in figs)
        swapped = judge(rename_in_group(text, cell, pin, *names), waves, corner)
        print(f"{corner.name} {cell} {pin} {names}: separable by {margin:.2f} x limit; caught {bool(failing(swapped))}")
        assert all(f.ok for f in swapped if f.cell != cell)
        if margin > 1.05:
            assert failing(swapped), corner.name
            caught = True
    assert caught or cell in SWITCHES


@pytest.mark.parametrize("corner", CORNERS, ids=lambda k: k.name)
def test_swapped_sense_fails(waves, corner):
    for cell in MUXES:
        for kind, wrong in (("data", "non_unate"), ("select", "positive_unate")):
            a = arc(waves, corner, cell, kind)
            figs = judge(set_in_group(true_text(corner), cell, a.pin, "timing_sense", wrong), waves, corner)
            assert failing(figs) == [(cell, f"{a.pin}->{a.out} timing_sense")]


@pytest.mark.parametrize("cell", MUXES)
def test_function_with_data_and_select_exchanged_fails(waves, cell):
    """The Liberty function with the first data input and the first select exchanged."""
    text = true_text(TYP)
    d, s = M.data_inputs(cell)[0], M.selects(cell)[0]
    func = CELLS[cell].FUNCTIONS["X"]
    other = re.sub(rf"\b({d}|{s})\b", lambda m: s if m.group(1) == d else d, func)
    lines = text.split("\n")
    a, e = cell_span(lines, cell)
    k = next(k for k in range(a, e) if lines[k].strip() == f'function : "{func}";')
    lines[k] = lines[k].replace(func, other)
    bad = failing(judge("\n".join(lines), waves, TYP))
    assert bad and all(c == cell and "function[" in n for c, n in bad)


@pytest.mark.parametrize("what", ["table", "arc", "cell"])
@pytest.mark.parametrize("cell", MUXES + SWITCHES)
def test_missing_table_arc_or_cell_fails(waves, tmp_path, what, cell):
    text = true_text(TYP)
    pin = arc(waves, TYP, cell, "data").pin if cell in MUXES else waves[TYP.name][cell].pin
    if what == "table":
        lines = text.split("\n")
        s, e = group_span(lines, cell, pin)
        k = next(k for k in range(s, e) if lines[k].strip().startswith("cell_fall ("))
        end = next(j for j in range(k, e) if lines[j] == lines[k][:len(lines[k]) - len(lines[k].lstrip())] + "}")
        text = "\n".join(lines[:k] + lines[end + 1:])
    elif what == "arc":
        lines = text.split("\n")
        s, e = group_span(lines, cell, pin)
        text = "\n".join(lines[:s] + lines[e + 1:])
    else:
        text = drop_lines(text, cell, f"cell ({cell}) {{")
    bad = tmp_path / "bad.lib"
    bad.write_text(text)
    with pytest.raises(CheckError):
        R.check(bad, waves[TYP.name], TYP)


# ------------------------------------------------------------------ the limit on each side

@pytest.mark.parametrize("kind", ["data", "select"])
@pytest.mark.parametrize("corner", CORNERS, ids=lambda k: k.name)
@pytest.mark.parametrize("k,side,passes", [(1.01, +1, False), (0.99, +1, True), (1.01, -1, False), (0.99, -1, True)])
def test_limit_each_side(waves, kind, corner, k, side, passes):
    """The entries that the worst state's cell_fall@P1 reads scaled so that the table lies k times 5 % above (+1)
    or below (-1) that state's figure; no other point reads them."""
    cell = MUXES[-1]
    a = arc(waves, corner, cell, kind)
    text = true_text(corner)
    name = f"{a.pin}->{a.out} cell_fall@P1"
    f = next(x for x in judge(text, waves, corner) if x.cell == cell and x.name == name)
    assert f.limit > R.ABS_LIMIT_NS / R.Thresholds.of(L.parse(text), corner.vdd).time_ns   # the 5 % branch
    target = f.simulated / (1 - side * R.REL_LIMIT * k)
    figs = judge(_scaled_at(text, cell, a.pin, "cell_fall", f, target), waves, corner)
    g = next(x for x in figs if x.cell == cell and x.name == name)
    assert g.table == pytest.approx(target, rel=1e-6) and g.state == f.state
    assert failing(figs) == ([] if passes else [(cell, name)])


# ------------------------------------------------------------------ the switch

@pytest.mark.parametrize("corner", CORNERS, ids=lambda k: k.name)
@pytest.mark.parametrize("how", ["inverted", "missing"])
def test_three_state_inverted_or_missing_fails(waves, corner, how):
    for cell in SWITCHES:
        b = waves[corner.name][cell]
        text = true_text(corner)
        (tri,) = [v for v in CELLS[cell].THREE_STATE.values()]
        line = f'three_state : "{tri}";'
        if how == "inverted":
            new = text.replace(line, f'three_state : "!({tri})";')
            want = {f"three_state[{M.when(b.on)}]", f"three_state[{M.when(b.off)}]"}
        else:
            new = drop_lines(text, cell, line)
            want = {f"three_state[{M.when(b.off)}]"}
        assert new != text
        assert set(failing(judge(new, waves, corner))) == {(cell, n) for n in want}


@pytest.mark.parametrize("tri,match", [({}, "one output with a THREE_STATE"), ({"Y": "A"}, "drives one input"),
                                       ({"Y": "!Q"}, "drives one input"), ({"Y": "C&!C"}, "both on and off")])
def test_a_garbled_switch_intent_fails(monkeypatch, tri, match):
    """The switch's THREE_STATE garbled: none, naming its input, naming no input, or never on: the bench refuses
    to place it (roles, config_states)."""
    cell = SWITCHES[0]
    assert S.config_states(cell) == ({"C": 1, "CB": 0}, {"C": 0, "CB": 1})
    monkeypatch.setattr(CELLS[cell], "THREE_STATE", tri)
    with pytest.raises(CheckError, match=match):
        S.config_states(cell)


def test_a_three_state_that_depends_on_the_input_fails(waves):
    """A Liberty copy whose three_state names the switch's input (A): refused, not judged per configuration."""
    cell = SWITCHES[0]
    b = waves[TYP.name][cell]
    text = true_text(TYP)
    (tri,) = CELLS[cell].THREE_STATE.values()
    bad = text.replace(f'three_state : "{tri}";', f'three_state : "{b.pin}";')
    assert bad != text
    with pytest.raises(CheckError, match="depends on"):
        judge(bad, waves, TYP)


@pytest.mark.parametrize("corner", CORNERS, ids=lambda k: k.name)
def test_switch_states_and_driver_difference(waves, corner, capsys):
    """C = 1 turns the switch on, C = 0 off (the intent's three_state); the arc driven by one inverter lies
    further from the tables than the judged arc (the switch passes its driver's strength on)."""
    for cell in SWITCHES:
        b = waves[corner.name][cell]
        assert (b.on, b.off) == ({"C": 1, "CB": 0}, {"C": 0, "CB": 1})
        lib = L.parse(true_text(corner))
        one = S.driver_difference(lib, b, corner)
        judged = [f for f in R.judge(lib, waves[corner.name], corner) if f.cell == cell and "@" in f.name
                  and "timing_sense" not in f.name]
        assert len(one) == len(judged) == len(L.TABLES) * len(M.POINTS)
        for f in one:
            print(f"{corner.name} not judged: {f}")
        assert max(abs(f.simulated / f.table - 1) for f in one) > max(abs(f.simulated / f.table - 1) for f in judged)


# ------------------------------------------------------------------ garbled input, the corner, the command line

def test_missing_netlist_fails(tmp_path, netlists):
    bad = dict(netlists)
    bad[driver_cell()] = tmp_path / "none.spice"
    for cell in HERE:
        with pytest.raises(CheckError):
            R.simulate(bad, TYP, tmp_path / cell, cells=[cell], workers=1)
    with pytest.raises(CheckError, match="needs the netlist"):
        M.simulate(MUXES[0], {MUXES[0]: netlists[MUXES[0]]}, TYP, tmp_path / "run")
    with pytest.raises(CheckError, match="needs the netlist"):
        S.simulate(SWITCHES[0], {SWITCHES[0]: netlists[SWITCHES[0]]}, TYP, tmp_path / "run2")


def test_bench_of_the_other_corner_fails(waves):
    with pytest.raises(CheckError, match="judged against"):
        R.judge(L.parse(true_text(SLOW)), waves[TYP.name], SLOW)


def test_flat_waveforms_fail(waves):
    """An instance whose output never moves (or never settles) cannot be judged: CheckError, never a pass."""
    cell = MUXES[0]
    b = waves[TYP.name][cell]
    a = b.arcs[0]
    tag, _, _, judged = a.plan[0]
    for col, value in ((f"v(y{tag})", 0.0), (f"v(y{tag})", TYP.vdd / 2), (f"v(i{tag})", 0.0)):
        broken = {k: dict(w) for k, w in a.waves.items()}
        broken[judged][col] = broken[judged][col] * 0 + value
        a2 = dataclasses.replace(a, waves=broken)
        with pytest.raises(CheckError):
            J.judge_arc(L.parse(true_text(TYP)), a2, TYP)


def test_select_pair_out_of_step_fails(waves):
    """The bench checks its own complementary pair: a complement shifted by more than PAIR_SKEW_REL of the slew
    fails."""
    cell = MUXES[0]
    a = arc(waves, TYP, cell, "select")
    tag, point, _, judged = a.plan[0]
    shifted = {k: dict(w) for k, w in a.waves.items()}
    w = shifted[judged]
    w[f"v(c{tag})"] = np.interp(w["time"] - 4 * M.PAIR_SKEW_REL * M.POINTS[point][0] * 1e-9, w["time"],
                                w[f"v(c{tag})"])
    a2 = dataclasses.replace(a, waves=shifted)
    with pytest.raises(CheckError, match="complement.s edge"):
        J.judge_arc(L.parse(true_text(TYP)), a2, TYP)


def _pair(waves):
    """(times, the select's and the complement's waveforms, thresholds, tag) of the first instance of the
    first multiplexer's select arc at the typical corner, matched for the select's rise."""
    a = arc(waves, TYP, MUXES[0], "select")
    tag, _, _, judged = a.plan[0]
    assert judged == "rise"
    w = a.waves[judged]
    return w["time"], w[f"v(i{tag})"], w[f"v(c{tag})"], R.Thresholds.of(L.parse(true_text(TYP)), TYP.vdd), tag


@pytest.mark.parametrize("k,passes", [(1.01, False), (0.99, True)])
@pytest.mark.parametrize("side", [+1, -1])
def test_pair_skew_limit_each_side(waves, k, side, passes):
    """The complement moved in time so that it crosses k times PAIR_SKEW_REL of the slew early or late."""
    t, vi, vc, th, tag = _pair(waves)
    s_in, x_in = M._input_edge(t, vi, th, True, M.T_RISE_S)
    _, x_c = M._input_edge(t, vc, th, False, M.T_RISE_S)
    delta = side * k * M.PAIR_SKEW_REL * s_in - (x_c - x_in)
    moved = np.interp(t - delta, t, vc)
    if passes:
        M.check_pair(MUXES[0], t, vi, moved, th, tag, True)
    else:
        with pytest.raises(CheckError, match="complement.s edge"):
            M.check_pair(MUXES[0], t, vi, moved, th, tag, True)


@pytest.mark.parametrize("k,passes", [(1.01, False), (0.99, True)])
@pytest.mark.parametrize("side", [+1, -1])
def test_pair_slew_limit_each_side(waves, k, side, passes):
    """The complement's edge stretched about its crossing so that its slew lies k times PAIR_SLEW_REL above or
    below the select's."""
    t, vi, vc, th, tag = _pair(waves)
    s_in, _ = M._input_edge(t, vi, th, True, M.T_RISE_S)
    s_c, x_c = M._input_edge(t, vc, th, False, M.T_RISE_S)
    f = (1 + side * k * M.PAIR_SLEW_REL) * s_in / s_c
    stretched = np.interp(x_c + (t - x_c) / f, t, vc)
    assert M._input_edge(t, stretched, th, False, M.T_RISE_S)[1] == pytest.approx(x_c, abs=1e-13)
    if passes:
        M.check_pair(MUXES[0], t, vi, stretched, th, tag, True)
    else:
        with pytest.raises(CheckError, match="complement.s edge"):
            M.check_pair(MUXES[0], t, vi, stretched, th, tag, True)


@pytest.mark.parametrize("k,passes", [(1.01, False), (0.99, True)])
@pytest.mark.parametrize("side", [+1, -1])
def test_isolation_bound_each_side(waves, k, side, passes):
    """The switch's output while off moved to k times ISOLATED_FRAC of VDD above or below half the supply."""
    cell = SWITCHES[0]
    b = waves[TYP.name][cell]
    w = dict(b.waves)
    w["v(ytoff)"] = w["v(ytoff)"] * 0 + TYP.vdd * (0.5 + side * k * S.ISOLATED_FRAC)
    figs = R.judge(L.parse(true_text(TYP)), {cell: dataclasses.replace(b, waves=w)}, TYP)
    assert failing(figs) == ([] if passes else [(cell, f"three_state[{M.when(b.off)}]")])


def test_cli_passes_true_files_and_fails_a_halved_delay(tmp_path, netlists, waves):
    """The command line on one multiplexer and the switch: the true files pass; a copy with the multiplexer's
    data arc halved fails at the typical corner only."""
    cell = MUXES[0]
    args = ["-m", "plaxel.signoff.resim", "--cell", cell, "--cell", SWITCHES[0], "--workers", str(WORKERS)]
    args += sum((["--netlist", f"{c}={p}"] for c, p in netlists.items()), [])
    good, bad = tmp_path / "good", tmp_path / "bad"
    for d in (good, bad):
        d.mkdir()
        for k in CORNERS:
            shutil.copy(lib_path(k), L.liberty_path(d, k))
    pin = arc(waves, TYP, cell, "data").pin
    p = L.liberty_path(bad, TYP)
    p.write_text(edit_group(p.read_text(), cell, pin, "cell_rise", lambda i, j, v: v / 2))
    ok = run_in(REPO, *args, "--views", str(good), "--run", str(tmp_path / "run1"), check=False)
    assert ok.returncode == 0, ok.stdout + ok.stderr
    assert "not judged" in ok.stdout
    res = run_in(REPO, *args, "--views", str(bad), "--run", str(tmp_path / "run2"), check=False)
    assert res.returncode == 1, res.stdout + res.stderr
    assert f"{pin}->X cell_rise@" in res.stderr and "plaxel_typ" in res.stderr and "plaxel_slow" not in res.stderr


def write_least_patch() -> Path:
    """tests/cases/lib_mux_least_over_states.patch written against today's plaxel/characterizer/multi_read.py."""
    import difflib
    path = REPO / "plaxel" / "characterizer" / "multi_read.py"
    old = path.read_text().split("\n")
    new = list(old)
    imp = [k for k, line in enumerate(new) if line == "from plaxel.figures import greatest"]
    ret = [k for k, line in enumerate(new) if line.startswith("    return [[greatest(tab[i][j] for tab in per_state)")]
    if len(imp) != 1 or len(ret) != 1:
        raise SystemExit(f"{path}: the import or the reduction line of worst_over_states is not found once")
    new[imp[0]] = "from plaxel.figures import greatest, least"
    new[ret[0]] = new[ret[0]].replace("[[greatest(", "[[least(")
    diff = difflib.unified_diff(old, new, "a/plaxel/characterizer/multi_read.py",
                                "b/plaxel/characterizer/multi_read.py", n=3, lineterm="")
    head = ["# Deliberate test bug: the characterizer's reduction over the side-input states takes the least",
            "# figure instead of the greatest (plaxel.characterizer.multi_read.worst_over_states), so a table is",
            "# written from the best state. Never apply to the repo; tests/test_resim_mux.py applies it to a copy."]
    out = CASES / LEAST_PATCH
    out.write_text("\n".join(head + list(diff)) + "\n")
    return out


if __name__ == "__main__":
    if "--write-patch" in sys.argv:
        print(f"wrote {write_least_patch()}")
