"""The independent re-simulation of the latch cell's Liberty entry (plaxel.signoff.resim_latch, resim_probes,
resim_latch_entries): the committed files pass at both corners; the enable-to-output delay limit on each side;
setup and hold each judged by a probe just inside and one just outside the file's value, a file just within the
margin of the bench's own boundary passing beside one just past it failing, on each side; the input
capacitance, leakage and data-arc limits on each side, the greatest over states and edges in both orders; a
halved setup (tests/cases/lib_cfgbit_setup_halved.patch), a setup/hold exchange
(lib_cfgbit_setup_hold_exchanged.patch), a halved rise capacitance of D (lib_cfgbit_d_rise_cap_halved.patch)
and two leakage states' values exchanged (lib_cfgbit_leakage_swapped.patch) caught; garbled input, an
undecided stored value, an edge that cannot be placed, a data pair not matched and a leakage not settled fail.

After the views are regenerated with changed figures, `python tests/test_resim_latch.py --write-patches` writes
the four patches again from the committed files."""
import difflib
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from conftest import CASES, REPO, patched_repo, run_in  # noqa: E402
from latch_common import CELL, views_have_cell, views_lib  # noqa: E402
from once import batch  # noqa: E402
from views_common import CORNERS_BY_NAME, cell_span, row_values  # noqa: E402
from plaxel import CheckError  # noqa: E402
from plaxel.corners import SLOW, TYP  # noqa: E402
from plaxel.signoff import resim as R  # noqa: E402
from plaxel.signoff import resim_latch as RL  # noqa: E402
from plaxel.signoff import resim_latch_entries as RE  # noqa: E402
from plaxel.signoff import resim_probes as RP  # noqa: E402
from plaxel.signoff import spice  # noqa: E402
from plaxel.views import liberty as L  # noqa: E402

CORNERS = (TYP, SLOW)
HALVED = "lib_cfgbit_setup_halved.patch"              # D's setup_falling tables halved, typical corner
EXCHANGED = "lib_cfgbit_setup_hold_exchanged.patch"   # D's setup_falling and hold_falling exchanged, slow corner
PATCHES = {HALVED: TYP, EXCHANGED: SLOW}
CAP_HALVED = "lib_cfgbit_d_rise_cap_halved.patch"     # D's rise_capacitance halved, typical corner
LEAK_SWAPPED = "lib_cfgbit_leakage_swapped.patch"     # two states' leakage values exchanged, slow corner
ENTRY_PATCHES = {CAP_HALVED: TYP, LEAK_SWAPPED: SLOW}
SWAPPED = ("!D&DB&!WE&!Q", "!D&DB&!WE&Q")              # 0 and 1 stored with D low and WE low: unequal values
# The gate's limits are shown on these: (corner, timing_type, table).
SIDE_CASES = ((TYP, RP.SETUP, "rise_constraint"), (SLOW, RP.HOLD, "fall_constraint"))
BOUNDARY_TOL_NS = 0.0002        # the bench's own boundary bracketed to 0.2 ps (under 10 % of the least margin)


def needs_views(corner):
    if not views_have_cell(corner):
        pytest.fail(f"{views_lib(corner).relative_to(REPO)} holds no {CELL}: regenerate the views "
                    "(python -m plaxel characterize --out views)")


def base_text(corner) -> str:
    needs_views(corner)
    return views_lib(corner).read_text()


def judge(text: str, benches, corner) -> list:
    return RL.judge_latch(L.parse(text), benches[corner.name], corner)


def by_name(figs) -> dict:
    return {f.name: f for f in figs}


@pytest.fixture(scope="module")
def netlists(tmp_path_factory, built):
    from plaxel.characterizer.run import extracted_netlists
    cells = [CELL, RL.driver_cell()]
    return batch(tmp_path_factory, "resim_latch_pex", lambda folder, submit: submit(
        "pex", lambda: extracted_netlists(built, folder, cells)))["pex"].result()


@pytest.fixture(scope="module")
def benches(tmp_path_factory, netlists):
    """{corner name: LatchBench} (the delay deck run once a session; the probes as each worker judges, one
    ngspice run at a time in each)."""
    def run(folder, k):
        return R.simulate(netlists, k, folder / k.name, cells=[CELL], workers=1)[CELL]
    out = batch(tmp_path_factory, "resim_latch_bench", lambda folder, submit: [
        submit(k.name, lambda k=k: run(folder, k)) for k in CORNERS])
    return {k.name: out[k.name].result() for k in CORNERS}


# ------------------------------------------------------------------ Liberty text edits

def group_span(lines: list[str], pin: str, ttype: str) -> tuple[int, int]:
    """Lines of the timing group of a pin of the latch with this timing_type (or related_pin WE and the
    timing_type rising_edge for an output)."""
    s, e = cell_span(lines, CELL)
    p0 = lines.index(f"    pin ({pin}) {{", s)
    p1 = next(k for k in range(p0 + 1, e) if lines[k] == "    }")
    t = next(k for k in range(p0, p1) if lines[k].strip() == f"timing_type : {ttype};")
    g0 = max(k for k in range(p0, t) if lines[k].strip() == "timing () {")
    g1 = next(k for k in range(t, p1) if lines[k] == "      }")
    return g0, g1


def value_rows(lines: list[str], pin: str, ttype: str, table: str) -> list[int]:
    g0, g1 = group_span(lines, pin, ttype)
    head = next(k for k in range(g0, g1) if re.match(rf"\s+{table} \(", lines[k]))
    first = next(k for k in range(head, g1) if lines[k].strip() == "values ( \\") + 1
    rows, k = [], first
    while lines[k].strip() != ");":
        rows.append(k)
        k += 1
    return rows


def edit_table(text: str, pin: str, ttype: str, table: str, edit) -> str:
    """Rewrite each entry v at (i, j) of one table of the latch as edit(i, j, v)."""
    lines = text.split("\n")
    for i, k in enumerate(value_rows(lines, pin, ttype, table)):
        ind, vals, tail = row_values(lines[k])
        lines[k] = ind + '"' + ", ".join(L.fmt(edit(i, j, v)) for j, v in enumerate(vals)) + '"' + tail
    return "\n".join(lines)


def entries(text: str, pin: str, ttype: str, table: str) -> list[list[float]]:
    lines = text.split("\n")
    return [row_values(lines[k])[1] for k in value_rows(lines, pin, ttype, table)]


def halved(text: str) -> str:
    for table in ("rise_constraint", "fall_constraint"):
        text = edit_table(text, "D", RP.SETUP, table, lambda i, j, v: v / 2)
    return text


def exchanged(text: str) -> str:
    """D's setup_falling and hold_falling groups exchange their timing_type lines (their tables trade places)."""
    lines = text.split("\n")
    a, b = (next(k for k in range(*group_span(lines, "D", tt)) if lines[k].strip() == f"timing_type : {tt};")
            for tt in (RP.SETUP, RP.HOLD))
    lines[a], lines[b] = lines[b], lines[a]
    return "\n".join(lines)


def pin_attr_line(lines: list[str], pin: str, attr: str) -> int:
    s, e = cell_span(lines, CELL)
    p0 = lines.index(f"    pin ({pin}) {{", s)
    return next(k for k in range(p0, e) if lines[k].strip().startswith(f"{attr} :"))


def leak_value_line(lines: list[str], when: str) -> int:
    s, e = cell_span(lines, CELL)
    w = lines.index(f'      when : "{when}";', s)
    return next(k for k in range(w, e) if lines[k].strip().startswith("value :"))


def cell_attr_line(lines: list[str], attr: str) -> int:
    s, e = cell_span(lines, CELL)
    return next(k for k in range(s, e) if lines[k].strip().startswith(f"{attr} :"))


def set_line(text: str, where, value: float) -> str:
    """The numeric attribute on line where(lines) rewritten as value."""
    lines = text.split("\n")
    k = where(lines)
    head = lines[k].split(":")[0]
    lines[k] = f"{head}: {L.fmt(value)};"
    return "\n".join(lines)


def line_value(text: str, where) -> float:
    lines = text.split("\n")
    return float(lines[where(lines)].split(":")[1].strip().rstrip(";"))


def cap_halved(text: str) -> str:
    where = lambda lines: pin_attr_line(lines, "D", "rise_capacitance")       # noqa: E731
    return set_line(text, where, line_value(text, where) / 2)


def leak_swapped(text: str) -> str:
    a, b = ((lambda lines, w=w: leak_value_line(lines, w)) for w in SWAPPED)
    va, vb = line_value(text, a), line_value(text, b)
    return set_line(set_line(text, a, vb), b, va)


def arc_span(lines: list[str], pin: str, related: str) -> tuple[int, int]:
    """Lines of the timing group of an output of the latch with this related pin."""
    s, e = cell_span(lines, CELL)
    p0 = lines.index(f"    pin ({pin}) {{", s)
    p1 = next(k for k in range(p0 + 1, e) if lines[k] == "    }")
    r = next(k for k in range(p0, p1) if lines[k].strip() == f'related_pin : "{related}";')
    g0 = max(k for k in range(p0, r) if lines[k].strip() == "timing () {")
    g1 = next(k for k in range(r, p1) if lines[k] == "      }")
    return g0, g1


def edit_arc(text: str, pin: str, related: str, table: str, edit) -> str:
    """Rewrite each entry v at (i, j) of one table of an output's arc as edit(i, j, v)."""
    lines = text.split("\n")
    g0, g1 = arc_span(lines, pin, related)
    head = next(k for k in range(g0, g1) if re.match(rf"\s+{table} \(", lines[k]))
    k = next(k for k in range(head, g1) if lines[k].strip() == "values ( \\") + 1
    i = 0
    while lines[k].strip() != ");":
        ind, vals, tail = row_values(lines[k])
        lines[k] = ind + '"' + ", ".join(L.fmt(edit(i, j, v)) for j, v in enumerate(vals)) + '"' + tail
        k, i = k + 1, i + 1
    return "\n".join(lines)


# ------------------------------------------------------------------ the committed entry

@pytest.mark.parametrize("corner", CORNERS, ids=lambda k: k.name)
def test_committed_latch_resimulates(benches, corner):
    needs_views(corner)
    figs = R.check(views_lib(corner), {CELL: benches[corner.name]}, corner)
    for f in figs:
        print(corner.name, f)
    names = {f.name for f in figs}
    for p in RL.DELAY_POINTS:
        assert {f"WE->Q {n}@{p}" for n in L.TABLES + ("timing_sense",)} <= names
    for tt, table in RP.CONSTRAINTS:
        assert {f"D {tt} {table} inside", f"D {tt} {table} outside", f"DB {tt} {table}"} <= names
    assert {f"{p} {n}" for p in ("D", "DB", "WE") for n in ("rise_capacitance", "fall_capacitance",
                                                             "capacitance")} <= names
    assert {f"D->Q {n}@{p}" for p in RE.DATA_POINTS for n in L.TABLES} | {"D->Q timing_sense"} <= names
    whens = [g.simple("when").strip('"') for g in L.read(views_lib(corner)).one("cell", CELL).sub("leakage_power")]
    assert len(whens) == 6 and {f"leakage[{w}]" for w in whens} | {"cell_leakage_power (mean)"} <= names


def test_constraint_point_lies_inside_the_tables(benches):
    """The probes' slews lie within the constraint tables' index at both corners (no extrapolation)."""
    for corner in CORNERS:
        lib = L.parse(base_text(corner))
        th = R.Thresholds.of(lib, corner.vdd)
        idx = RL.table(lib, CELL, "D", "WE", RP.SETUP, "rise_constraint").index_1
        for tt, table in RP.CONSTRAINTS:
            _, sw, sd = RP.calibration(benches[corner.name], th, RP.Spec(tt, table))
            for s in (sw * 1e9 / th.time_ns, sd * 1e9 / th.time_ns):
                assert idx[0] < s < idx[-1], (corner.name, tt, table, s, idx)


# ------------------------------------------------------------------ the delay limit on each side

def _read_entries(t: L.Table, x: float, y: float) -> set:
    def seg(idx, v):
        k = min(max(int(np.searchsorted(idx, v, side="right")) - 1, 0), len(idx) - 2)
        return k, (v - idx[k]) / (idx[k + 1] - idx[k])
    i, u = seg(t.index_1, x)
    j, w = seg(t.index_2, y)
    cand = {(i, j): (1 - u) * (1 - w), (i + 1, j): u * (1 - w), (i, j + 1): (1 - u) * w, (i + 1, j + 1): u * w}
    return {e for e, wt in cand.items() if wt > 1e-9}


@pytest.mark.parametrize("corner", CORNERS, ids=lambda k: k.name)
@pytest.mark.parametrize("name", ["cell_fall@P2", "rise_transition@P1"])
@pytest.mark.parametrize("k,side,passes", [(1.01, +1, False), (0.99, +1, True), (1.01, -1, False), (0.99, -1, True)])
def test_delay_limit_each_side(benches, corner, name, k, side, passes):
    """The entries one delay figure reads scaled so that the table lies k times 5 % above (+1) or below (-1) the
    bench's figure; no other point reads them."""
    text = base_text(corner)
    figs = judge_delay_only(text, benches, corner)
    f = figs[f"WE->Q {name}"]
    table = name.split("@")[0]
    assert f.limit > R.time_limit(0.0, 1.0)                   # the 5 % branch decides here
    t = RL.table(L.parse(text), CELL, "Q", "WE", "rising_edge", table)
    used = _read_entries(t, f.slew, f.load)
    others = [g for n, g in figs.items() if n.split("@")[0] == f"WE->Q {table}" and g is not f]
    assert all(not (used & _read_entries(t, g.slew, g.load)) for g in others)
    target = f.simulated / (1 - side * R.REL_LIMIT * k)
    text = edit_table(text, "Q", "rising_edge", table, lambda i, j, v: v * target / f.table if (i, j) in used else v)
    g = judge_delay_only(text, benches, corner)[f"WE->Q {name}"]
    assert g.table == pytest.approx(target, rel=1e-5)
    assert g.ok == passes


def judge_delay_only(text, benches, corner) -> dict:
    return by_name(RL.judge_delay(L.parse(text), benches[corner.name], corner))


def test_timing_sense_written_unate_is_caught(benches):
    lines = base_text(TYP).split("\n")
    g0, g1 = group_span(lines, "Q", "rising_edge")
    k = next(k for k in range(g0, g1) if lines[k].strip().startswith("timing_sense"))
    lines[k] = "        timing_sense : positive_unate;"
    figs = judge_delay_only("\n".join(lines), benches, TYP)
    assert [n for n, f in figs.items() if "timing_sense" in n and f.ok] == []


# ------------------------------------------------------------------ capacitance, leakage, data arc: each limit

SIDE_KS = [(1.01, +1, False), (0.99, +1, True), (1.01, -1, False), (0.99, -1, True)]


def entries_only(text, benches, corner) -> dict:
    return by_name(RE.judge_entries(L.parse(text), benches[corner.name], corner))


@pytest.mark.parametrize("corner", CORNERS, ids=lambda k: k.name)
@pytest.mark.parametrize("k,side,passes", SIDE_KS)
def test_scalar_limits_each_side(benches, corner, k, side, passes):
    """A capacitance of D and of WE, one state's leakage and cell_leakage_power, each written k times its limit
    (1 % and 0.5 % of the file's value) above (+1) or below (-1) the bench's figure."""
    text = base_text(corner)
    figs = entries_only(text, benches, corner)
    cases = (("D rise_capacitance", lambda ls: pin_attr_line(ls, "D", "rise_capacitance"), R.CAP_REL),
             ("WE fall_capacitance", lambda ls: pin_attr_line(ls, "WE", "fall_capacitance"), R.CAP_REL),
             (f"leakage[{SWAPPED[1]}]", lambda ls: leak_value_line(ls, SWAPPED[1]), R.POWER_REL),
             ("cell_leakage_power (mean)", lambda ls: cell_attr_line(ls, "cell_leakage_power"), R.POWER_REL))
    for name, where, rel in cases:
        f = figs[name]
        assert f.limit == pytest.approx(rel * f.table)                   # the relative branch decides here
        target = f.simulated / (1 - side * rel * k)
        g = entries_only(set_line(text, where, target), benches, corner)[name]
        assert g.table == pytest.approx(target, rel=1e-5)
        assert g.ok == passes, (name, g)


@pytest.mark.parametrize("corner", CORNERS, ids=lambda k: k.name)
@pytest.mark.parametrize("name", ["cell_fall@D1", "rise_transition@D2"])
@pytest.mark.parametrize("k,side,passes", SIDE_KS)
def test_data_arc_limit_each_side(benches, corner, name, k, side, passes):
    """The entries one data-arc figure reads scaled so that the table lies k times 5 % above (+1) or below (-1)
    the bench's figure; no other point reads them."""
    text = base_text(corner)
    figs = entries_only(text, benches, corner)
    f = figs[f"D->Q {name}"]
    table = name.split("@")[0]
    assert f.limit > R.time_limit(0.0, 1.0)
    t = RL.table(L.parse(text), CELL, "Q", "D", "combinational", table)
    used = _read_entries(t, f.slew, f.load)
    others = [g for n, g in figs.items() if n.split("@")[0] == f"D->Q {table}" and g is not f]
    assert others and all(not (used & _read_entries(t, g.slew, g.load)) for g in others)
    target = f.simulated / (1 - side * R.REL_LIMIT * k)
    text = edit_arc(text, "Q", "D", table, lambda i, j, v: v * target / f.table if (i, j) in used else v)
    g = entries_only(text, benches, corner)[f"D->Q {name}"]
    assert g.table == pytest.approx(target, rel=1e-5)
    assert g.ok == passes


@pytest.mark.parametrize("order", [0, 1])
def test_capacitance_takes_the_greatest_state_and_edge(benches, monkeypatch, order):
    """rise_capacitance and fall_capacitance: the greater of the enable-low and enable-high states; capacitance:
    the greater of rise and fall; each with unequal inputs in both orders."""
    a, b, c = 0.001, 0.004, 0.009
    edges = (True, False)
    if order == 0:
        fake = {(p, up): {"low": a, "high": b} if up else {"low": c, "high": a} for p in ("D", "DB") for up in edges}
        want = {"rise_capacitance": b, "fall_capacitance": c, "capacitance": c}
    else:
        fake = {(p, up): {"low": c, "high": a} if up else {"low": a, "high": b} for p in ("D", "DB") for up in edges}
        want = {"rise_capacitance": c, "fall_capacitance": b, "capacitance": c}
    fake.update({("WE", True): {"write": a}, ("WE", False): {"write": b}})
    monkeypatch.setattr(RE, "cap_values", lambda *args: fake)
    figs = by_name(RE.judge_caps(L.parse(base_text(TYP)), benches[TYP.name], TYP))
    for pin in ("D", "DB"):
        for n, v in want.items():
            assert figs[f"{pin} {n}"].simulated == v, (pin, n)
    assert (figs["WE rise_capacitance"].simulated, figs["WE capacitance"].simulated) == (a, b)


def test_leakage_mean_is_the_mean_of_the_states(benches):
    figs = entries_only(base_text(SLOW), benches, SLOW)
    states = [f.simulated for n, f in figs.items() if n.startswith("leakage[")]
    assert len(states) == 6 and len(set(round(x, 3) for x in states)) == 3        # three distinct values
    assert figs["cell_leakage_power (mean)"].simulated == pytest.approx(sum(states) / 6, rel=1e-12)


# ------------------------------------------------------------------ setup and hold: the gate on each side

def boundary(bench, th, ttype: str, table: str) -> tuple:
    """The bench's own boundary of one constraint (no Liberty value): the least offset on the passing side
    (setup captured, hold held) bracketed to BOUNDARY_TOL_NS, by halving a bracket whose ends are shown to fail
    and pass. Returns the (failing, passing) outcomes at the bracket's ends."""
    pl = RP.Placer(RP.Spec(ttype, table))

    def run(x):
        return RP.place(bench, th, [(pl, RP.at_offset(x))])[0]
    lo, hi = (-0.1, 0.5) if ttype == RP.SETUP else (-0.5, 0.1)
    a, b = run(lo), run(hi)
    assert not a.passes and b.passes, (a.note(), b.note())
    for _ in range(20):                                     # 600 ps to under 0.2 ps in 12
        if hi - lo <= BOUNDARY_TOL_NS:
            return a, b
        mid = (lo + hi) / 2
        o = run(mid)
        if o.passes:
            hi, b = mid, o
        else:
            lo, a = mid, o
    raise AssertionError("bracket not closed")


def constant_at(text: str, ttype: str, table: str, value: float) -> str:
    return edit_table(text, "D", ttype, table, lambda i, j, v: value)


def placed_value(bound: float, c: float, time_ns: float = 1.0) -> float:
    """V with bound = V - c x margin(V): the file's value that puts the bench's boundary c margins inside it."""
    v = bound
    for _ in range(50):
        v = bound + c * R.time_limit(v, time_ns)
    return v


@pytest.mark.parametrize("case", SIDE_CASES, ids=lambda c: f"{c[0].name}-{c[1]}-{c[2]}")
def test_constraint_gate_each_side(benches, case):
    """With the bench's boundary B (bracketed to 0.2 ps), a file whose value V puts B 0.9 margins inside V on
    either side passes and one 1.1 margins past fails: V = B + 1.1 m fails the outside probe (B lies inside
    V - m: the data edge there still gives the passing outcome), V = B - 1.1 m fails the inside probe."""
    corner, ttype, table = case
    text = base_text(corner)
    a, b = boundary(benches[corner.name], R.Thresholds.of(L.parse(text), corner.vdd), ttype, table)
    bound = (a.offset + b.offset) / 2
    assert 0 < b.offset - a.offset < 0.05 * R.time_limit(bound, 1.0)       # B known to a twentieth of m
    print(f"{corner.name} {ttype} {table}: the bench's boundary {bound:.5g} ns (failing at {a.offset:.5g}, "
          f"passing at {b.offset:.5g}; slews {b.we_slew:.4g} x {b.d_slew:.4g})")
    for c, bad in ((0.9, None), (-0.9, None), (1.1, "outside"), (-1.1, "inside")):
        v = placed_value(bound, c)                      # B = V - c m: c > 0, the value above the boundary
        figs = judge(constant_at(text, ttype, table, v), benches, corner)
        mine = {f.name.rsplit(" ", 1)[1]: f for f in figs if f.name.startswith(f"D {ttype} {table} ")}
        print(f"  V = B {'+' if c > 0 else '-'} {abs(c)} m = {v:.5g}: " +
              "; ".join(f"{s} {f.note} {'ok' if f.ok else 'FAIL'}" for s, f in mine.items()))
        assert sorted(mine) == ["inside", "outside"]
        assert [s for s, f in mine.items() if not f.ok] == ([] if bad is None else [bad]), (c, v)


def test_placed_value_puts_the_boundary_where_asked():
    for bound in (0.15, -0.15, 0.001, -0.001):
        for c in (0.9, -0.9, 1.1, -1.1):
            v = placed_value(bound, c)
            assert v - c * R.time_limit(v, 1.0) == pytest.approx(bound, abs=1e-12), (bound, c, v)


@pytest.mark.parametrize("order", [0, 1])
def test_placement_takes_the_larger_error(order):
    """An edge is placed when both the data input's and the complement's errors are within the tolerance: the
    larger decides, in either order."""
    small, big = 0.5 * RP.PLACE_TOL_S, 1.5 * RP.PLACE_TOL_S
    d, db = (small, big) if order == 0 else (big, small)
    assert not RP.placed(RL.Place(0.0, d, db))
    assert not RP.placed(RL.Place(0.0, -d, -db))
    assert RP.placed(RL.Place(0.0, small, -small))


def test_outcome_criterion():
    """Setup inside passes when the new value is stored, outside when the old one is; hold the reverse; a
    negative value is a value as any other."""
    for ttype in (RP.SETUP, RP.HOLD):
        for table in ("rise_constraint", "fall_constraint"):
            for side in RP.SIDES:
                spec = RP.Spec(ttype, table, side)
                for stored in (0, 1):
                    o = RP.Outcome(spec, -0.02, 0.002, -0.018, 0.1, 0.1, stored, 1)
                    new = stored != (0 if table == "rise_constraint" else 1)
                    assert o.new == new
                    assert o.ok == ((new == (ttype == RP.SETUP)) == (side == "inside")), (spec, stored)


# ------------------------------------------------------------------ the deliberate test bugs (patches)

def write_patches() -> list[Path]:
    """The four patches from the committed files (needs the views to hold the cell)."""
    out = []
    for patch, corner, edit, what in (
            (HALVED, TYP, halved, ["pin D's setup_falling tables halved",
                                   "(rise_constraint and fall_constraint, every entry)."]),
            (EXCHANGED, SLOW, exchanged, ["pin D's setup and hold groups exchanged",
                                          "(setup_falling and hold_falling swapped: the tables trade places)."]),
            (CAP_HALVED, TYP, cap_halved, ["pin D's rise_capacitance halved",
                                           "(capacitance, fall_capacitance and the other pins unchanged)."]),
            (LEAK_SWAPPED, SLOW, leak_swapped, ["leakage_power values of two states exchanged",
                                                f"({SWAPPED[0]} and {SWAPPED[1]}; cell_leakage_power unchanged)."])):
        path = views_lib(corner)
        old = path.read_text()
        if not views_have_cell(corner):
            raise SystemExit(f"{path} holds no {CELL}: regenerate the views first")
        diff = difflib.unified_diff(old.split("\n"), edit(old).split("\n"), "a/views/" + path.name,
                                    "b/views/" + path.name, n=3, lineterm="")
        head = [f"# Deliberate test bug: {CELL} {what[0]} in views/{path.name}",
                f"# {what[1]} The latch re-simulation check must catch it.",
                "# Never apply to the repo; tests/test_resim_latch.py applies it to a copy."]
        (CASES / patch).write_text("\n".join(head + list(diff)) + "\n")
        out.append(CASES / patch)
    return out


@pytest.mark.parametrize("patch", PATCHES)
def test_patch_damages_pin_d_only(patch, tmp_path):
    corner = PATCHES[patch]
    needs_views(corner)
    copy = patched_repo(patch, tmp_path / "copy")
    a = views_lib(corner).read_text()
    b = L.liberty_path(copy / "views", corner).read_text()
    want = halved(a) if patch == HALVED else exchanged(a)
    assert b == want, "the patch does not make the damage its test describes (write it again: --write-patches)"
    for k in CORNERS:
        if k != corner:
            assert L.liberty_path(copy / "views", k).read_text() == views_lib(k).read_text()


@pytest.mark.parametrize("patch", PATCHES)
def test_damaged_copy_is_caught(patch, benches, tmp_path):
    """A halved setup fails its inside probes (the data edge at half the setup is not captured); the exchange
    fails the setup's inside probes and the hold's outside probes (the file's hold is the setup: an edge that
    late is held). The complement's tables, untouched, now differ from D's."""
    corner = PATCHES[patch]
    needs_views(corner)
    copy = patched_repo(patch, tmp_path / "copy")
    path = L.liberty_path(copy / "views", corner)
    with pytest.raises(R.ResimMismatch):
        R.check(path, {CELL: benches[corner.name]}, corner)
    figs = judge(path.read_text(), benches, corner)
    bad = sorted(f.name for f in figs if not f.ok and f.name.startswith("D "))
    for f in figs:
        if f.name.startswith("D "):
            print(corner.name, f)
    if patch == HALVED:
        assert bad == [f"D {RP.SETUP} {t} inside" for t in ("fall_constraint", "rise_constraint")]
    else:
        assert bad == sorted([f"D {RP.SETUP} {t} inside" for t in ("rise_constraint", "fall_constraint")] +
                             [f"D {RP.HOLD} {t} outside" for t in ("rise_constraint", "fall_constraint")])
    assert all(f.ok for f in figs if f.name.startswith("WE->Q"))


ENTRY_EDITS = {CAP_HALVED: cap_halved, LEAK_SWAPPED: leak_swapped}


@pytest.mark.parametrize("patch", ENTRY_PATCHES)
def test_entry_patch_damages_its_entry_only(patch, tmp_path):
    corner = ENTRY_PATCHES[patch]
    needs_views(corner)
    copy = patched_repo(patch, tmp_path / "copy")
    a = views_lib(corner).read_text()
    assert L.liberty_path(copy / "views", corner).read_text() == ENTRY_EDITS[patch](a), \
        "the patch does not make the damage its test describes (write it again: --write-patches)"
    assert ENTRY_EDITS[patch](a) != a
    for k in CORNERS:
        if k != corner:
            assert L.liberty_path(copy / "views", k).read_text() == views_lib(k).read_text()


@pytest.mark.parametrize("patch", ENTRY_PATCHES)
def test_entry_damaged_copy_is_caught(patch, benches, tmp_path):
    """The halved rise capacitance fails that figure alone (capacitance, the greater of the two, is written
    apart); the exchanged states fail those two states alone (their mean, cell_leakage_power, is unchanged)."""
    corner = ENTRY_PATCHES[patch]
    needs_views(corner)
    copy = patched_repo(patch, tmp_path / "copy")
    path = L.liberty_path(copy / "views", corner)
    with pytest.raises(R.ResimMismatch) as err:
        R.check(path, {CELL: benches[corner.name]}, corner)
    figs = judge(path.read_text(), benches, corner)
    bad = sorted(f.name for f in figs if not f.ok)
    for f in figs:
        if not f.ok:
            print(corner.name, f)
    want = ["D rise_capacitance"] if patch == CAP_HALVED else sorted(f"leakage[{w}]" for w in SWAPPED)
    assert bad == want
    assert all(n in str(err.value) for n in want)


def test_cli_covers_the_latch(tmp_path, netlists):
    """`python -m plaxel.signoff.resim --cell plx_cfgbit` on the copy with the halved setup and the halved rise
    capacitance of D fails at the typical corner only, naming the probe and the capacitance."""
    needs_views(TYP)
    needs_views(SLOW)
    bad = patched_repo(HALVED, tmp_path / "bad")
    done = subprocess.run(["git", "apply", "--unsafe-paths", "--directory=.", str(CASES / CAP_HALVED)], cwd=bad,
                          capture_output=True, text=True)
    assert done.returncode == 0, f"{CAP_HALVED} does not apply after {HALVED}: {done.stderr}"
    args = ["-m", "plaxel.signoff.resim", "--cell", CELL, "--views", str(bad / "views"), "--run", str(tmp_path / "r")]
    args += sum((["--netlist", f"{c}={p}"] for c, p in netlists.items()), [])
    res = run_in(bad, *args, check=False)
    assert res.returncode == 1, res.stdout + res.stderr
    assert f"{CELL} D {RP.SETUP}" in res.stderr and "plaxel_typ" in res.stderr
    assert f"{CELL} D rise_capacitance" in res.stderr
    assert "plaxel_slow" not in res.stderr and "plaxel_slow_1p08V_125C.lib: " in res.stdout


def test_cli_needs_the_driver_netlist(tmp_path, netlists):
    args = ["-m", "plaxel.signoff.resim", "--cell", CELL, "--views", str(REPO / "views"), "--run", str(tmp_path),
            "--netlist", f"{CELL}={netlists[CELL]}"]
    res = run_in(REPO, *args, check=False)
    assert res.returncode == 1 and "cells to re-simulate" in res.stderr and "Traceback" not in res.stderr


# ------------------------------------------------------------------ garbled input, undecided results

def test_complement_tables_must_be_the_data_inputs_exchanged(benches):
    text = base_text(TYP)
    text = edit_table(text, "DB", RP.HOLD, "rise_constraint", lambda i, j, v: v + 0.01)
    figs = by_name(RP.judge_constraints(L.parse(text), benches[TYP.name], TYP))
    bad = [n for n, f in figs.items() if not f.ok and n.startswith("DB")]
    assert bad == [f"DB {RP.HOLD} rise_constraint"]


@pytest.mark.parametrize("drop", ["setup", "arc_type", "truncated"])
def test_garbled_liberty_fails(benches, drop):
    """No setup group on D, the enable's arc written falling_edge, a file cut short: CheckError, not a verdict."""
    text = base_text(TYP)
    if drop == "setup":
        lines = text.split("\n")
        g0, g1 = group_span(lines, "D", RP.SETUP)
        text = "\n".join(lines[:g0] + lines[g1 + 1:])
    elif drop == "arc_type":
        text = text.replace("timing_type : rising_edge;", "timing_type : falling_edge;")
    else:
        text = text[: len(text) * 2 // 3]
    with pytest.raises(CheckError):
        judge(text, benches, TYP)


def test_undecided_stored_value_fails():
    t = np.linspace(0, 10e-9, 2001)
    w = {"time": t, "v(qp)": np.full_like(t, 0.6), "v(qbp)": np.full_like(t, 0.6)}
    with pytest.raises(CheckError, match="undecided"):
        RP.read_stored(CELL, w, 1.2, 8e-9, "test")
    w = {"time": t, "v(qp)": np.where(t < 7.8e-9, 1.2, 0.0), "v(qbp)": np.where(t < 7.8e-9, 0.0, 1.2)}
    with pytest.raises(CheckError, match="changed"):
        RP.read_stored(CELL, w, 1.2, 8e-9, "test")
    w = {"time": t, "v(qp)": np.full_like(t, 1.2), "v(qbp)": np.full_like(t, 0.0)}
    assert RP.read_stored(CELL, w, 1.2, 8e-9, "test") == 1


def test_an_edge_that_cannot_be_placed_fails(benches, monkeypatch):
    monkeypatch.setattr(RP, "PLACEMENTS", 1)
    monkeypatch.setattr(RP, "PLACE_TOL_S", 1e-18)
    lib = L.parse(base_text(TYP))
    th = R.Thresholds.of(lib, TYP.vdd)
    with pytest.raises(CheckError, match="not placed"):
        RP.place(benches[TYP.name], th, [(RP.Placer(RP.Spec(RP.HOLD, "rise_constraint")), RP.at_offset(0.05))])


def test_bench_needs_the_driver_and_its_corner(benches, netlists, tmp_path):
    with pytest.raises(CheckError, match="netlist of"):
        R.simulate({CELL: netlists[CELL]}, TYP, tmp_path / "run", cells=[CELL])
    with pytest.raises(CheckError, match="judged against"):
        RL.judge_latch(L.parse(base_text(SLOW)), benches[TYP.name], SLOW)


def test_garbled_bench_waveform_fails(benches):
    """The true output at P1 flat at 0 V: the levels the bench checks before each edge fail."""
    bench = benches[TYP.name]
    waves = {k: (v * 0 if k == "v(qp1)" else v) for k, v in bench.waves.items()}
    broken = RL.LatchBench(**{**vars(bench), "waves": waves, "cache": {}})
    with pytest.raises(CheckError, match="not a 1"):
        RL.judge_delay(L.parse(base_text(TYP)), broken, TYP)


# ------------------------------------------------------------------ the entries: garbled input, the bench's own gates

@pytest.mark.parametrize("garble", ["no_group", "twice", "when_without_q", "unknown_pin", "no_rise_cap",
                                    "no_data_arc", "truncated"])
def test_garbled_entries_fail(benches, garble):
    """A state without its leakage_power group, a group given twice, a `when` that holds in two states or names
    no pin of the cell, D's rise_capacitance removed, the D-to-Q arc removed, a file cut short: CheckError."""
    lines = base_text(TYP).split("\n")
    k = lines.index(f'      when : "{SWAPPED[0]}";')
    g0, g1 = k - 1, k + 2
    assert lines[g0].strip() == "leakage_power () {" and lines[g1] == "    }"
    if garble == "no_group":
        lines = lines[:g0] + lines[g1 + 1:]
    elif garble == "twice":
        lines = lines[:g1 + 1] + lines[g0:g1 + 1] + lines[g1 + 1:]
    elif garble == "when_without_q":
        lines[k] = '      when : "!D&DB&!WE";'
    elif garble == "unknown_pin":
        lines[k] = f'      when : "{SWAPPED[0]}&X";'
    elif garble == "no_rise_cap":
        del lines[pin_attr_line(lines, "D", "rise_capacitance")]
    elif garble == "no_data_arc":
        a0, a1 = arc_span(lines, "Q", "D")
        lines = lines[:a0] + lines[a1 + 1:]
    else:
        lines = lines[: len(lines) // 2]
    with pytest.raises(CheckError):
        RE.judge_entries(L.parse("\n".join(lines)), benches[TYP.name], TYP)


def test_data_arc_sense_written_negative_is_caught(benches):
    lines = base_text(TYP).split("\n")
    g0, g1 = arc_span(lines, "Q", "D")
    k = next(k for k in range(g0, g1) if lines[k].strip().startswith("timing_sense"))
    lines[k] = "        timing_sense : negative_unate;"
    figs = entries_only("\n".join(lines), benches, TYP)
    assert [n for n, f in figs.items() if not f.ok] == ["D->Q timing_sense"]


def with_waves(bench, **kw):
    return RL.LatchBench(**{**vars(bench), **kw, "cache": {}})


def test_pair_not_matched_fails(benches):
    """The complement of one capacitance instance 5 ps late (3 % of its slew): the bench fails, naming the pair."""
    bench = benches[TYP.name]
    w = dict(bench.entries)
    t = w["time"]
    w["v(dbr1)"] = np.interp(t - 5e-12, t, w["v(dbr1)"])
    with pytest.raises(CheckError, match="not matched"):
        RE.judge_caps(L.parse(base_text(TYP)), with_waves(bench, entries=w), TYP)


def ramp(t, t0: float, full: float, rising: bool, vdd: float):
    u = np.clip((t - t0) / full, 0.0, 1.0)
    return (u if rising else 1 - u) * vdd


@pytest.mark.parametrize("d_rising", [True, False])
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("what,k,passes", [("skew", 0.99, True), ("skew", 1.01, False),
                                           ("slew", 0.99, True), ("slew", 1.01, False)])
def test_pair_tolerance_each_side(d_rising, sign, what, k, passes):
    """Linear edges: the complement k times PAIR_SKEW_REL of the data input's slew late (+1) or early (-1), or
    its slew k times PAIR_SLEW_REL longer or shorter."""
    vdd = TYP.vdd
    th = R.Thresholds.of(L.parse(base_text(TYP)), vdd)
    s_d = 100e-12
    frac_d = ((th.hi_r - th.lo_r) if d_rising else (th.hi_f - th.lo_f)) / vdd
    frac_b = ((th.hi_f - th.lo_f) if d_rising else (th.hi_r - th.lo_r)) / vdd
    s_b = s_d * (1 + sign * k * RE.PAIR_SLEW_REL) if what == "slew" else s_d
    skew = sign * k * RE.PAIR_SKEW_REL * s_d if what == "skew" else 0.0
    full_d, full_b = s_d * th.derate / frac_d, s_b * th.derate / frac_b

    def at_level(t0, full, rising, v):                   # where a linear edge crosses v
        return t0 + (v / vdd if rising else 1 - v / vdd) * full
    vin_d, vin_b = (th.vin_r, th.vin_f) if d_rising else (th.vin_f, th.vin_r)
    t_d = at_level(1e-9, full_d, d_rising, vin_d)
    t0_b = 1e-9 + (t_d + skew - at_level(1e-9, full_b, not d_rising, vin_b))
    t = np.linspace(0, 3e-9, 3001)
    w = {"time": t, "v(dx)": ramp(t, 1e-9, full_d, d_rising, vdd), "v(dbx)": ramp(t, t0_b, full_b, not d_rising, vdd)}
    if passes:
        RE.check_pair(CELL, w, "x", th, d_rising, 0.5e-9)
    else:
        with pytest.raises(CheckError, match="not matched"):
            RE.check_pair(CELL, w, "x", th, d_rising, 0.5e-9)


@pytest.mark.parametrize("k,sign,passes", [(0.99, +1, True), (1.01, +1, False), (0.99, -1, True), (1.01, -1, False)])
def test_leakage_settling_each_side(benches, k, sign, passes):
    """State 0's power a constant P, the last window's k times LEAK_SETTLED_REL of it above (+1) or below (-1)
    the earlier window's."""
    bench = benches[TYP.name]
    w = dict(bench.leak)
    t, vdd = w["time"], TYP.vdd
    p = 70e-12
    d = sign * k * RE.LEAK_SETTLED_REL * p / (1 - sign * k * RE.LEAK_SETTLED_REL)   # |d| = k x REL x (p + d)
    late = t >= t[-1] - RE.LEAK_WINDOW_S - 0.1e-9
    w["i(Vdd_l0)"] = np.where(late, -(p + d) / vdd, -p / vdd)
    for m in ("e", "a", "b"):
        w[f"i(Vm{m}l0)"] = np.zeros_like(t)
    b = with_waves(bench, leak=w)
    if passes:
        assert RE.leak_powers(b, TYP)[0][1] == pytest.approx(p + d, rel=1e-9)
    else:
        with pytest.raises(CheckError, match="not settled"):
            RE.leak_powers(b, TYP)


def test_leakage_state_not_held_fails(benches):
    bench = benches[TYP.name]
    w = dict(bench.leak)
    w["v(ql1)"] = TYP.vdd - w["v(ql1)"]
    with pytest.raises(CheckError, match="leakage state 1"):
        RE.leak_powers(with_waves(bench, leak=w), TYP)


@pytest.mark.parametrize("k,passes", [(1.01, True), (0.99, False)])
def test_data_arc_output_settled_each_side(benches, monkeypatch, k, passes):
    """SETTLED_FRAC set k times the largest distance from its rail of a data point's output before its edge
    (slow corner): just above passes, just below fails."""
    bench = benches[SLOW.name]
    t = bench.entries["time"]
    devs = []
    for x in bench.plan:
        if x.point is not None:
            v0 = R.at(t, bench.entries[f"v(q{x.tag})"], RE.T[6 if x.d_rising else 7] - 1e-11)
            devs.append(min(abs(v0), abs(SLOW.vdd - v0)) / SLOW.vdd)
    assert len(devs) == 2 * len(RE.DATA_POINTS) and 0 < max(devs) < RE.SETTLED_FRAC
    monkeypatch.setattr(RE, "SETTLED_FRAC", k * max(devs))
    lib = L.parse(base_text(SLOW))
    if passes:
        RE.judge_data_arc(lib, bench, SLOW)
    else:
        with pytest.raises(CheckError, match="has not settled"):
            RE.judge_data_arc(lib, bench, SLOW)


def test_capacitance_slew_not_bracketed_fails(benches):
    bench = benches[TYP.name]
    th = R.Thresholds.of(L.parse(base_text(TYP)), TYP.vdd)
    with pytest.raises(CheckError, match="do not bracket"):
        RE.cap_values(bench, th, TYP, 0.5)


def test_calibration_gates(benches):
    """Drivers whose slews do not grow with their capacitor, and a slew outside the calibrated range: CheckError."""
    bench = benches[TYP.name]
    cols = [f"v(p{n})" for n in range(len(RE.CAL_DRIVES))]
    w = spice.read_wrdata(bench.run_dir / "calibration" / "waves.txt", cols)
    curves = RE.read_curves(w, TYP)
    with pytest.raises(CheckError, match="outside the calibrated"):
        curves.aim(True, 10 * curves.slew[True][-1])
    w[cols[3]], w[cols[4]] = w[cols[4]], w[cols[3]]
    with pytest.raises(CheckError, match="do not grow"):
        RE.read_curves(w, TYP)


if __name__ == "__main__":
    if "--write-patches" in sys.argv:
        for p in write_patches():
            print(f"wrote {p}")
