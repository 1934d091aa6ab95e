"""The charge-injection bench (plaxel.seu.qcrit) on plx_cfgbit's schematic and on the kit's sg13g2_dlhq_1.

Real ngspice runs: every case of plx_cfgbit at both corners and the kit latch's qint n-hit, once for the module;
one case on plx_cfgbit's Magic-extracted netlist (built from this tree), whose storage ports come by label.
- The bracket is proven by two fresh simulations (the greatest charge seen to hold holds, the least seen to flip
  flips) for the least case at each corner.
- The LET sweep agrees with the bisection; the kit latch's first upset LET brackets its Qcrit.
- The least Qcrit: min/max on unequal inputs in both orders, a number before any "> Qmax".
- Deliberate test bugs (tests/cases/qcrit_*.patch, applied to a repo copy): a 1 nF capacitor on Q ("> Qmax",
  never a number), Q held at half the supply (an intermediate level is an error), one cross-coupling inverter's
  input cut (the bench exits with an error and prints no Qcrit).
- The independent re-simulation (plaxel.seu.recheck) of the least node at each corner within 5 %; its limit just
  inside and just past on each side; a figure halved or doubled fails there.
- Bad input: a missing or garbled netlist, a storage node that is not a port or not a net, a level between the
  margins, a mixed state, a bisection that ngspice ran on another path, a wrong injected charge.
"""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from conftest import CASES, REPO, patched_repo, pool_size, run_in  # noqa: E402
from plaxel import CheckError  # noqa: E402
from plaxel.cells import plx_cfgbit  # noqa: E402
from plaxel.corners import SLOW, TYP  # noqa: E402
from plaxel.seu import deck, pulse, qcrit, recheck, report, storage  # noqa: E402
from plaxel.seu.netlist import expose, nets, prepare  # noqa: E402
from plaxel.signoff import spice  # noqa: E402

WORKERS = pool_size()            # the cores over the pytest-xdist workers
CDL = REPO / "schematics" / "plx_cfgbit.cdl"
INV = REPO / "schematics" / "plx_inv_1.cdl"
# The toolchain notes' figures for the kit latch (Toolchain recipes for SG13G2 on this machine, "Measured on the
# spine's cells (second round)"): qint n-hit, 2 fF on its pins. The bench loads Q with a plx_inv_1 instead.
NOTES_KIT_QINT_N = {TYP.name: 15.6, SLOW.name: 10.8}
NOTES_REL = 0.02


def cfgbit():
    return storage.from_intent(plx_cfgbit)


@pytest.fixture(scope="module")
def bench():
    return prepare(cfgbit(), CDL, INV)


@pytest.fixture(scope="module")
def results(bench, tmp_path_factory):
    return qcrit.run_cell(bench, [TYP, SLOW], tmp_path_factory.mktemp("qcrit"), WORKERS)


@pytest.fixture(scope="module")
def kit_bench():
    return prepare(storage.KIT_DLHQ_1, storage.kit_cdl(), INV)


@pytest.fixture(scope="module")
def kit_results(kit_bench, tmp_path_factory):
    cases = [c for c in kit_bench.cell.cases() if (c.node, c.level) == ("qint", 1)]
    return qcrit.run_cell(kit_bench, [TYP, SLOW], tmp_path_factory.mktemp("qcrit_kit"), WORKERS, cases)


@pytest.fixture(scope="module")
def checks(bench, results, tmp_path_factory):
    return recheck.check_all(plx_cfgbit, bench, results, [TYP, SLOW], tmp_path_factory.mktemp("recheck"), WORKERS)


def at(results, corner):
    return [r for r in results if r.corner == corner.name]


def fake(q, node="Q", bit=1, corner=TYP, sweep=None):
    """A result as the bench returns it; its sweep holds at every LET unless given."""
    lv = cfgbit().levels(bit)[node]
    sweep = tuple((let, pulse.qcoll_fc(qcrit.COLLECTION_DEPTH_UM, let), False) for let in pulse.LET_SWEEP) \
        if sweep is None else tuple(sweep)
    return qcrit.Result("plx_cfgbit", corner.name, storage.Case(node, bit, lv, storage.HIT_OF_LEVEL[lv]), q,
                        sweep, Path("."))


# ------------------------------------------------------------------ what the bench runs

def test_cases_and_held_port_from_the_intent():
    cell = cfgbit()
    assert [(c.node, c.bit, c.level, c.hit) for c in cell.cases()] == [
        ("Q", 1, 1, "n"), ("Q", 0, 0, "p"), ("QB", 1, 0, "p"), ("QB", 0, 1, "n")]
    assert dict(cell.held) == {"WE": 0, "D": 0, "DB": 1}
    assert cell.outputs == ("Q", "QB")
    kit = storage.KIT_DLHQ_1
    assert [(c.node, c.level, c.hit) for c in kit.cases()][:2] == [("qint", 1, "n"), ("qint", 0, "p")]


@pytest.mark.parametrize("qmin, qmax", [(0.5, 200.0), (1.0, 100.0), (0.5, 0.505), (0.5, 0.5051), (10.0, 10.2)])
def test_step_count_closes_the_bracket_and_no_fewer(qmin, qmax):
    n = qcrit.steps_for(qmin, qmax)
    ratio = lambda k: (qmax / qmin) ** (0.5 ** k)   # noqa: E731  hi/lo after k geometric halvings
    assert ratio(n) <= 1 + qcrit.BRACKET_REL + 1e-12
    assert n == 0 or ratio(n - 1) > 1 + qcrit.BRACKET_REL + 1e-12
    assert qcrit.steps_for(qcrit.QMIN_FC, qcrit.QMAX_FC) == 10
    assert qcrit.steps_for(0.5, 0.505) == 0 and qcrit.steps_for(0.5, 0.5051) == 1


def test_deck_is_the_corners_and_holds_the_pulse(bench):
    case = bench.cell.cases()[0]
    for corner, other in ((TYP, SLOW), (SLOW, TYP)):
        text = deck.deck_text(bench, corner, case, 0.5, 200.0, 10, [1.0])
        assert spice.corner_problems(text, corner) == []
        assert spice.corner_problems(text, other) != []
    text = deck.circuit_text(bench, TYP, case)
    src = next(ln for ln in text.splitlines() if ln.startswith("Ihit"))
    assert pulse.check_source(src, "hit_m", "n", 1.0) < 1e-9
    assert ".ic v(q)=1.2 v(qb)=0" in text
    assert "Vin_we we 0 0" in text and "Vin_d d 0 0" in text and "Vin_db db 0 1.2" in text
    assert "Xdut d db we q qb vdd 0 vdd 0 plx_cfgbit" in text
    assert "Xload_q q load_q vdd 0 vdd 0 plx_inv_1" in text and "Xload_qb qb load_qb vdd 0 vdd 0 plx_inv_1" in text
    p = deck.circuit_text(bench, TYP, bench.cell.cases()[1])
    assert "Vhitm hit_m q 0" in p and "Ihit vdd hit_m EXP" in p


@pytest.mark.parametrize("kw", [dict(steps=0, charges=[]), dict(qmin=0.0), dict(qmin=5.0, qmax=1.0),
                                dict(charges=[1.0, -1.0]), dict(steps=-1)])
def test_deck_rejects_bad_ranges(bench, kw):
    args = dict(qmin=0.5, qmax=200.0, steps=10, charges=[1.0]) | kw
    with pytest.raises(CheckError):
        deck.deck_text(bench, TYP, bench.cell.cases()[0], **args)


# ------------------------------------------------------------------ the figures

def test_every_node_has_a_qcrit_at_both_corners(results):
    assert len(results) == 8
    for r in results:
        assert isinstance(r.qcrit, qcrit.Qcrit), r
        assert qcrit.QMIN_FC < r.qcrit.lo_fc < r.qcrit.hi_fc <= r.qcrit.lo_fc * (1 + qcrit.BRACKET_REL) + 1e-9
        qcrit.check_sweep(r.qcrit, r.sweep)
        assert [let for let, _, _ in r.sweep] == list(pulse.LET_SWEEP)
    for case in results[0:4]:
        slow = next(r for r in at(results, SLOW) if r.case == case.case)
        assert slow.qcrit.fc < case.qcrit.fc        # the slow corner holds less charge
    for corner in (TYP, SLOW):
        low = qcrit.least(at(results, corner))
        assert low.case.hit == "n"                  # a high node discharged through its weak PMOS
        print(f"{corner.name}: " + ", ".join(f"{r.case.label} {r.qcrit}" for r in at(results, corner)))


def test_bracket_proven_by_two_simulations(bench, results, tmp_path):
    for corner in (TYP, SLOW):
        low = qcrit.least(at(results, corner))
        lines = qcrit.run_charges(bench, corner, low.case, tmp_path / corner.name, 0,
                                  [low.qcrit.lo_fc, low.qcrit.hi_fc])
        verdict = qcrit.verdicts(bench, corner, low.case)
        assert [ln.tag for ln in lines] == ["SWEEP", "SWEEP"]
        for ln in lines:
            qcrit.check_charge(ln)
        assert [verdict(ln) for ln in lines] == [False, True], corner.name   # just below holds, at Qcrit flips


def test_kit_latch_reproduces_the_notes_and_its_sweep_brackets_qcrit(kit_results):
    assert len(kit_results) == 2
    for r in kit_results:
        assert r.case.node == "qint" and r.case.hit == "n"
        assert r.qcrit.fc == pytest.approx(NOTES_KIT_QINT_N[r.corner], rel=NOTES_REL)
        qcrit.check_sweep(r.qcrit, r.sweep)
        first = r.first_upset_let
        assert first is not None, "the kit latch's qint flips inside the LET sweep at both corners"
        q = dict((let, qc) for let, qc, _ in r.sweep)
        assert q[first - 5] < r.qcrit.fc <= q[first]      # Qcoll(LET_prev) < Qcrit <= Qcoll(LET_first)
        assert all(up == (let >= first) for let, _, up in r.sweep)


def test_cfgbit_against_the_kit_latch(results, kit_results):
    rows = report.comparison(results, kit_results)
    assert [r[0] for r in rows] == [TYP.name, SLOW.name]
    for row, corner in zip(rows, (TYP, SLOW)):
        ours = qcrit.least(at(results, corner)).qcrit.fc
        kit = at(kit_results, corner)[0].qcrit.fc
        assert float(row[3]) == pytest.approx(ours / kit, abs=1e-3)
        assert row[4] == ("met" if ours >= kit else "missed")


def test_extracted_netlist_storage_ports_by_label(built, results, tmp_path):
    from plaxel.signoff import pex
    cfg = pex.extract(built / "plx_cfgbit.gds", "plx_cfgbit", tmp_path / "cfg", well_ports=True)
    inv = pex.extract(built / "plx_inv_1.gds", "plx_inv_1", tmp_path / "inv", well_ports=True)
    b = prepare(cfgbit(), cfg, inv)
    assert b.ports == {"Q": "Q", "QB": "QB"}
    assert set(b.dut.ports) == set(spice.read_subckt(CDL, "plx_cfgbit").ports)
    case = b.cell.cases()[0]
    r = qcrit.run_case(b, TYP, case, tmp_path / "run")
    assert isinstance(r.qcrit, qcrit.Qcrit)
    schematic = next(x for x in at(results, TYP) if x.case == case)
    print(f"extracted {case.label} at {TYP.name}: {r.qcrit} fC (schematic {schematic.qcrit} fC)")
    # Magic names ports by the pin labels: a netlist without the Q label has no port Q, and the bench stops
    text = Path(cfg).read_text()
    head = next(ln for ln in text.splitlines() if ln.startswith(".subckt plx_cfgbit"))
    unlabelled = tmp_path / "no_q_label.spice"
    unlabelled.write_text(text.replace(head, " ".join(w for w in head.split() if w != "Q")))
    with pytest.raises(CheckError, match="storage node Q is a pin of plx_cfgbit but not a port"):
        prepare(cfgbit(), unlabelled, inv)


# ------------------------------------------------------------------ the sweep against the bisection

SWEEP = tuple((let, pulse.qcoll_fc(qcrit.COLLECTION_DEPTH_UM, let)) for let in pulse.LET_SWEEP)


def sweep_with(first):
    return tuple((let, q, first is not None and let >= first) for let, q in SWEEP)


def test_sweep_consistent_with_the_bisection():
    q50 = dict(SWEEP)[50.0]
    qcrit.check_sweep(qcrit.Qcrit(q50 * 0.995, q50 * 1.004), sweep_with(50.0))   # Qcoll(50) inside the bracket
    qcrit.check_sweep(qcrit.Qcrit(10.7, 10.8), sweep_with(50.0))
    qcrit.check_sweep(qcrit.Qcrit(28.5, 28.7), sweep_with(None))
    qcrit.check_sweep(qcrit.AboveRange(200.0), sweep_with(None))


@pytest.mark.parametrize("q, sweep, match", [
    (qcrit.Qcrit(10.7, 10.8), sweep_with(55.0), "holds at or above"),          # upset one LET late
    (qcrit.Qcrit(10.7, 10.8), sweep_with(45.0), "does not bracket"),           # one LET early
    (qcrit.Qcrit(28.5, 28.7), sweep_with(80.0), "does not bracket"),           # an upset under Qcrit
    (qcrit.Qcrit(10.7, 10.8), sweep_with(None), "holds at or above"),          # no upset over Qcrit
    (qcrit.AboveRange(200.0), sweep_with(80.0), "held up to 200"),
    (qcrit.Qcrit(10.7, 10.8), tuple((l_, q, l_ in (50.0, 60.0)) for l_, q in SWEEP), "not monotonic"),
    (qcrit.Qcrit(10.7, 10.8), (), "no LET sweep"),
])
def test_inconsistent_sweep_fails(q, sweep, match):
    with pytest.raises(CheckError, match=match):
        qcrit.check_sweep(q, sweep)


def test_let_threshold():
    assert qcrit.let_threshold(qcrit.Qcrit(18.0, 18.144)) == "80.0"
    assert qcrit.let_per_fc() == pytest.approx(1 / (10.8 * 0.021), rel=1e-12)
    assert qcrit.let_threshold(qcrit.AboveRange(200.0)).startswith("> ")


# ------------------------------------------------------------------ the least Qcrit

def test_least_on_unequal_inputs_in_both_orders():
    a, b = fake(qcrit.Qcrit(10.0, 10.1), "Q"), fake(qcrit.Qcrit(20.0, 20.2), "QB")
    over = fake(qcrit.AboveRange(200.0), "Q", 0)
    for order in ([a, b], [b, a], [a, b, over], [over, b, a], [b, over, a]):
        assert qcrit.least(order) is a
    assert qcrit.least([over, b]) is b and qcrit.least([b, over]) is b
    o2 = fake(qcrit.AboveRange(100.0), "QB")
    assert qcrit.least([over, o2]) is o2 and qcrit.least([o2, over]) is o2
    with pytest.raises(CheckError):
        qcrit.least([])


def test_report_marks_the_least_and_never_numbers_above_range(bench, results, kit_results, checks):
    planted = [fake(qcrit.AboveRange(qcrit.QMAX_FC), "Q", 1, TYP)] + at(results, TYP)[1:] + at(results, SLOW)
    prov = report.Provenance("`python -m plaxel.seu.qcrit`", "abc123", "2026-01-01 00:00 UTC", "n.cdl", "l.cdl")
    text = report.render(prov, bench, planted, kit_results, checks)
    assert "at commit abc123" in text and "`python -m plaxel.seu.qcrit`" in text
    assert f"## {TYP.name}" in text and f"## {SLOW.name}" in text
    row = next(ln for ln in text.splitlines() if ln.startswith("| Q | 1 (cell stores 1) | n |"))
    assert "> 200 fC" in row and "(least)" not in row
    low = qcrit.least(at(planted, TYP))
    assert low.case.label == "QB=1 n-hit"
    marked = [ln for ln in text.split(f"## {SLOW.name}")[0].splitlines() if "(least)" in ln]
    assert len(marked) == 1 and marked[0].startswith("| QB | 1 (cell stores 0) | n |")
    assert "Course specification" in text and "sg13g2_dlhq_1" in text


# ------------------------------------------------------------------ deliberate test bugs

def copy_netlist(patch, tmp_path) -> Path:
    assert (CASES / patch).read_text().startswith("# Deliberate test bug")
    return patched_repo(patch, tmp_path / "repo") / "schematics" / "plx_cfgbit.cdl"


def test_planted_node_that_never_flips_gives_no_number(tmp_path):
    b = prepare(cfgbit(), copy_netlist("qcrit_cfgbit_q_never_flips.patch", tmp_path), INV)
    r = qcrit.run_case(b, TYP, b.cell.cases()[0], tmp_path / "run")
    assert isinstance(r.qcrit, qcrit.AboveRange) and not isinstance(r.qcrit, qcrit.Qcrit)
    assert not hasattr(r.qcrit, "fc")
    assert str(r.qcrit) == f"> {qcrit.QMAX_FC:g}"
    assert not any(up for _, _, up in r.sweep)
    real = fake(qcrit.Qcrit(28.5, 28.7), "QB", 0)
    assert qcrit.least([r, real]) is real and qcrit.least([real, r]) is real


def test_intermediate_level_in_a_run_is_an_error(tmp_path):
    b = prepare(cfgbit(), copy_netlist("qcrit_cfgbit_q_mid_level.patch", tmp_path), INV)
    with pytest.raises(qcrit.IntermediateLevel, match="neither low"):
        qcrit.run_case(b, TYP, b.cell.cases()[0], tmp_path / "run")


def test_cut_cross_coupling_is_caught(tmp_path):
    copy = patched_repo("qcrit_cfgbit_cross_coupling_cut.patch", tmp_path / "repo")
    assert (CASES / "qcrit_cfgbit_cross_coupling_cut.patch").read_text().startswith("# Deliberate test bug")
    assert "QX" in (copy / "schematics" / "plx_cfgbit.cdl").read_text()
    done = run_in(copy, "-m", "plaxel.seu.qcrit", "--no-kit", "--no-report", "--corner", "typ", "--workers",
                  str(WORKERS), "--run-dir", str(tmp_path / "run"), check=False)
    assert done.returncode == 2, done.stdout + done.stderr
    assert "could not decide" in done.stderr
    assert "least" not in done.stdout and " fC" not in done.stdout     # no Qcrit printed


# ------------------------------------------------------------------ the independent re-simulation

def test_independent_resimulation_within_5_percent(checks):
    assert [c.corner for c in checks] == [TYP.name, SLOW.name]
    for c in checks:
        assert c.ok, str(c)
        assert abs(c.difference) <= recheck.REL_LIMIT
        assert c.hi_fc - c.lo_fc <= recheck.BRACKET_REL * c.bench_fc * 1.0001
        print(c)


@pytest.mark.parametrize("diff, ok", [(0.049, True), (-0.049, True), (0.051, False), (-0.051, False)])
def test_recheck_limit(diff, ok):
    c = recheck.Recheck("typ", "Q=1 n-hit", 20.0, 20.0 * (1 + diff), 20.0 * (1 + diff))
    assert c.ok is ok


@pytest.mark.parametrize("factor, match", [(0.5, "holds at"), (2.0, "flips at")])
def test_recheck_catches_a_figure_off_by_a_factor_of_two(bench, results, tmp_path, factor, match):
    low = qcrit.least(at(results, TYP))
    wrong = qcrit.Qcrit(low.qcrit.lo_fc * factor, low.qcrit.hi_fc * factor)
    with pytest.raises(CheckError, match=match):
        recheck.check(plx_cfgbit, bench, fake(wrong, low.case.node, low.case.bit), TYP, tmp_path)


# ------------------------------------------------------------------ bad input

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CheckError, match="not found"):
        prepare(cfgbit(), tmp_path / "nothing.cdl", INV)
    with pytest.raises(CheckError, match="not found"):
        prepare(cfgbit(), CDL, tmp_path / "nothing.cdl")


@pytest.mark.parametrize("garble", ["truncated", "other_cell", "junk"])
def test_garbled_netlist_fails(tmp_path, garble):
    text = CDL.read_text()
    bad = {"truncated": text.replace(".ENDS plx_cfgbit", ""),
           "other_cell": text.replace("plx_cfgbit", "plx_other"),
           "junk": "\x00\x01 not a netlist\n"}[garble]
    path = tmp_path / "bad.cdl"
    path.write_text(bad)
    with pytest.raises(CheckError, match="no complete .subckt"):
        prepare(cfgbit(), path, INV)


def test_garbled_device_line_fails_in_ngspice(tmp_path):
    path = tmp_path / "bad.cdl"
    path.write_text(CDL.read_text().replace(".ENDS plx_cfgbit", "XBAD Q QB no_such_cell\n.ENDS plx_cfgbit"))
    b = prepare(cfgbit(), path, INV)
    with pytest.raises(CheckError):
        qcrit.run_case(b, TYP, b.cell.cases()[0], tmp_path / "run")


def test_storage_pin_that_is_not_a_port_fails(tmp_path):
    text = CDL.read_text().replace(".SUBCKT plx_cfgbit D DB WE Q QB", ".SUBCKT plx_cfgbit D DB WE QB")
    path = tmp_path / "q_inner.cdl"
    path.write_text(text)
    with pytest.raises(CheckError, match="storage node Q is a pin of plx_cfgbit but not a port"):
        prepare(cfgbit(), path, INV)


def test_inner_storage_node_made_a_port_by_name(kit_bench):
    assert kit_bench.ports == {"qint": "qint", "qint_b": "qint_b"}
    assert kit_bench.dut.ports[-2:] == ["qint", "qint_b"]
    assert kit_bench.dut.text.splitlines()[0].endswith(" qint qint_b")
    sub = spice.read_subckt(storage.kit_cdl(), "sg13g2_dlhq_1")
    assert "QINT" in nets(sub) and "QINT" not in {p.upper() for p in sub.ports}
    assert expose(sub, "QINT", Path("kit")).ports[-1] == "qint"        # the netlist's own spelling


def test_inner_storage_node_absent_fails():
    cell = storage.StorageCell("sg13g2_dlhq_1", (("qlatch", 1), ("qint_b", 0)), (("GATE", 0), ("D", 0)), ("Q",),
                               ("Q", "D", "GATE", "VDD", "VSS"))
    with pytest.raises(CheckError, match="'qlatch' is not a net of sg13g2_dlhq_1"):
        prepare(cell, storage.kit_cdl(), INV)


def test_a_port_the_bench_does_not_connect_fails(tmp_path):
    path = tmp_path / "extra.cdl"
    path.write_text(CDL.read_text().replace("Q QB VDD VSS VNW VPW", "Q QB VDD VSS VNW VPW SPARE"))
    with pytest.raises(CheckError, match="does not connect"):
        prepare(cfgbit(), path, INV)


# ------------------------------------------------------------------ judging and the replay

VDD = 1.2
NAMES = ["Q", "QB"]


def test_level_margins_just_inside_decide():
    eps = 1e-6
    # stored Q=1, QB=0: every node at its other level is a flip, every node at its own a hold
    assert qcrit.judge([0.2 * VDD - eps, 0.8 * VDD + eps], [1, 0], VDD, NAMES) is True
    assert qcrit.judge([0.8 * VDD + eps, 0.2 * VDD - eps], [1, 0], VDD, NAMES) is False
    assert qcrit.judge([0.0, VDD], [1, 0], VDD, NAMES) is True
    assert qcrit.judge([VDD, 0.0], [1, 0], VDD, NAMES) is False


@pytest.mark.parametrize("v", [0.2 * VDD + 1e-6, 0.5 * VDD, 0.8 * VDD - 1e-6])
def test_intermediate_level_fails(v):
    with pytest.raises(qcrit.IntermediateLevel):
        qcrit.judge([v, 0.0], [1, 0], VDD, NAMES)
    with pytest.raises(qcrit.IntermediateLevel):
        qcrit.judge([VDD, v], [1, 0], VDD, NAMES)


@pytest.mark.parametrize("levels", [[0.0, 0.0], [VDD, VDD]])
def test_mixed_state_fails(levels):
    with pytest.raises(CheckError, match="some storage nodes flipped"):
        qcrit.judge(levels, [1, 0], VDD, NAMES)


def test_nan_level_fails():
    with pytest.raises(CheckError, match="not a number"):
        qcrit.judge([math.nan, 0.0], [1, 0], VDD, NAMES)


def lines_for(threshold, qmin=0.5, qmax=200.0, steps=10, zero_flips=False):
    """The lines an ideal cell with the given threshold prints, with the meter seeing each charge."""
    out, lo, hi = [], qmin, qmax
    for k in range(3 + steps):
        q = {0: 0.0, 1: qmin, 2: qmax}.get(k, math.sqrt(lo * hi))
        fl = q >= threshold or (k == 0 and zero_flips)
        out.append(qcrit.Line("STEP", k, q, q, (0.0, VDD) if fl else (VDD, 0.0)))
        if k in (0, 1) and fl:
            break
        if k == 2 and not fl:
            break
        if k > 2:
            lo, hi = (lo, q) if fl else (q, hi)
    return out


def verdict(ln):
    return qcrit.judge(list(ln.levels), [1, 0], VDD, NAMES)


def test_replay_of_an_ideal_cell():
    q = qcrit.replay(lines_for(28.6), verdict, 0.5, 200.0, 10)
    assert q.lo_fc < 28.6 <= q.hi_fc and q.hi_fc / q.lo_fc <= 1.01
    assert qcrit.replay(lines_for(300.0), verdict, 0.5, 200.0, 10) == qcrit.AboveRange(200.0)


def test_replay_flips_with_no_charge_or_at_qmin():
    with pytest.raises(qcrit.NotHolding, match="no charge"):
        qcrit.replay(lines_for(28.6, zero_flips=True), verdict, 0.5, 200.0, 10)
    with pytest.raises(qcrit.NotHolding, match="Qmin"):
        qcrit.replay(lines_for(0.4), verdict, 0.5, 200.0, 10)


def test_replay_rejects_another_path_or_an_early_stop():
    lines = lines_for(28.6)
    moved = lines[:5] + [qcrit.Line("STEP", 5, lines[5].q * 1.01, lines[5].q * 1.01, lines[5].levels)] + lines[6:]
    with pytest.raises(CheckError, match="replay asks"):
        qcrit.replay(moved, verdict, 0.5, 200.0, 10)
    with pytest.raises(CheckError, match="stopped early"):
        qcrit.replay(lines[:-1], verdict, 0.5, 200.0, 10)
    with pytest.raises(CheckError, match="no bisection step"):
        qcrit.replay([], verdict, 0.5, 200.0, 10)


@pytest.mark.parametrize("factor, ok", [(1.004, True), (0.996, True), (1.01, False), (0.99, False)])
def test_injected_charge_checked(factor, ok):
    ln = qcrit.Line("STEP", 3, 20.0, 20.0 * factor, (VDD, 0.0))
    if ok:
        qcrit.check_charge(ln)
    else:
        with pytest.raises(CheckError, match="% off"):
            qcrit.check_charge(ln)
    with pytest.raises(CheckError, match="none was asked"):
        qcrit.check_charge(qcrit.Line("STEP", 0, 0.0, 0.01, (VDD, 0.0)))


@pytest.mark.parametrize("text", ["QCRIT_STEP 0 0 0 1.2", "QCRIT_STEP 0 0 0 1.2 abc", "QCRIT_STEP 0.5 0 0 1.2 0"])
def test_unparsed_bench_line_fails(text):
    with pytest.raises(CheckError):
        qcrit.parse_lines(text, 2)


def test_cli_help():
    from plaxel.__main__ import main
    with pytest.raises(SystemExit) as done:
        main(["qcrit", "--help"])
    assert done.value.code == 0
