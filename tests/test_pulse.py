"""The pulse generator against the course specification: Qcoll = 10.8 * L * LET is 18.144 fC at L = 21 nm and
LET 80; the Python pulse integrates to Qcoll and peaks where the analytic pulse does; the ngspice source text
moves Qcoll out of the node (n-hit) or into it (p-hit), measured in ngspice through a 0 V meter and on a
capacitor; the LET sweep. Cases just past each limit fail: a charge 1 % off, tau_alpha and tau_beta exchanged
(in the Python pulse, the source text and the constants), a p-hit of the wrong sign, each a deliberate test bug
in tests/cases/pulse_*.patch applied to a copy of the repo. Bad input raises CheckError."""
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

sys.path.insert(0, str(Path(__file__).resolve().parent))
from conftest import CASES, patched_repo  # noqa: E402
from plaxel import CheckError  # noqa: E402
from plaxel.seu import pulse as P  # noqa: E402
from plaxel.signoff import spice  # noqa: E402

# The course specification ("The problem", "What we want first").
SPEC_TAU_ALPHA = 1.64e-10
SPEC_TAU_BETA = 5e-11
SPEC_L_UM = 0.021
SPEC_LET = 80.0
SPEC_QCOLL_FC = 18.144

PY_REL_TOL = 1e-4         # numerical integral of the Python pulse against Qcoll
DELAY_S = 1e-10           # source delay td (> 0)
T_STOP_S = 3e-9           # 17.7 tau_alpha after the pulse starts: the tail left is below 1e-7 of Qcoll
C_PROBE_F = 1e-12         # capacitor whose voltage change gives the charge (18 mV for 18 fC)


# ------------------------------------------------------------------ gates shared by the real module and the copies

def qcoll_gate(mod) -> None:
    q = mod.qcoll_fc(SPEC_L_UM, SPEC_LET)
    if not math.isclose(q, SPEC_QCOLL_FC, rel_tol=1e-12):
        raise CheckError(f"Qcoll at L = 21 nm, LET 80 is {q!r} fC, the course specification's is 18.144 fC")


def constants_gate(mod) -> None:
    got = (mod.TAU_ALPHA, mod.TAU_BETA)
    if got != (SPEC_TAU_ALPHA, SPEC_TAU_BETA):
        raise CheckError(f"(tau_alpha, tau_beta) = {got}, the course specification's are "
                         f"({SPEC_TAU_ALPHA}, {SPEC_TAU_BETA})")


def python_charge_fc(mod, qcoll) -> float:
    """The Python pulse integrated numerically from 0 to 60 tau_alpha (the tail left is e^-60 of Qcoll), in fC."""
    t_peak = analytic_peak(qcoll)[0]
    ns = 1e-9   # integrate over t in ns so that quad's relative tolerance governs, not its absolute one
    value, err = quad(lambda x: mod.current(x * ns, qcoll), 0.0, 60 * SPEC_TAU_ALPHA / ns, points=[t_peak / ns],
                      limit=400, epsabs=0.0, epsrel=1e-11)
    assert err < 1e-9 * abs(value) or value == 0
    return value * ns / 1e-15


def python_charge_gate(mod, qcoll) -> float:
    return P.check_charge(python_charge_fc(mod, qcoll), qcoll, PY_REL_TOL)


def analytic_peak(qcoll) -> tuple[float, float]:
    """Peak time and current of the course's pulse, from dI/dt = 0, with the specification's constants."""
    ta, tb = SPEC_TAU_ALPHA, SPEC_TAU_BETA
    tp = ta * tb / (ta - tb) * math.log(ta / tb)
    return tp, qcoll * 1e-15 / (ta - tb) * (math.exp(-tp / ta) - math.exp(-tp / tb))


def peak_gate(mod, qcoll) -> None:
    """The sampled Python pulse peaks within one sample (10 fs) of the analytic time, at its value within 1e-9."""
    dt = 1e-14
    t = np.arange(0, 100001) * dt
    i = mod.current(t, qcoll)
    k = int(np.argmax(i))
    tp, ip = analytic_peak(qcoll)
    if abs(t[k] - tp) > dt or not math.isclose(i[k], ip, rel_tol=1e-9):
        raise CheckError(f"peak {i[k]:.6g} A at {t[k]:.6g} s, analytic {ip:.6g} A at {tp:.6g} s")


def spice_charges(mod, qcoll, run_dir) -> dict:
    """Signed charge (fC) into the node for each hit, measured in ngspice with a 0 V meter to ground
    (.meas INTEG of its current) and on a grounded capacitor (C * its voltage change)."""
    lines, measures = [], []
    for hit in P.HITS:
        meter, cap = f"m{hit}", f"c{hit}"
        lines += [mod.source(f"{hit}_meter", meter, qcoll, hit, DELAY_S),
                  f"Vmeter_{hit} {meter} 0 0",
                  mod.source(f"{hit}_cap", cap, qcoll, hit, DELAY_S),
                  f"C{hit} {cap} 0 {C_PROBE_F:g}",
                  f"Rleak_{hit} {cap} 0 1e12",   # DC path only: RC = 1 s against a 3 ns run
                  # ngspice's current of a V source flows into its + terminal: here, the current the hit drives
                  # into the node and the meter takes to ground.
                  f".meas tran q_{hit}_meter INTEG i(Vmeter_{hit}) from=0 to={T_STOP_S:g}",
                  f".meas tran v_{hit}_cap FIND v({cap}) AT={T_STOP_S:g}"]
        measures += [f"q_{hit}_meter", f"v_{hit}_cap"]
    lines.append(f".tran 1p {T_STOP_S:g} 0 1p")
    got = spice.run_deck(Path(run_dir), "pulse source charge", "\n".join(lines), measures)
    return {(hit, "meter"): got[f"q_{hit}_meter"] / 1e-15 for hit in P.HITS} | \
           {(hit, "cap"): got[f"v_{hit}_cap"] * C_PROBE_F / 1e-15 for hit in P.HITS}


def spice_gate(charges, hit, qcoll) -> None:
    for probe in ("meter", "cap"):
        try:
            P.check_charge(charges[(hit, probe)], P.expected_charge_fc(hit, qcoll))
        except CheckError as exc:
            raise CheckError(f"{hit}-hit ({probe}): {exc}") from None


def load_copy(patch, tmp_path):
    """The pulse module of a repo copy with the deliberate test bug `patch` applied."""
    assert (CASES / patch).read_text().startswith("# Deliberate test bug")
    copy = patched_repo(patch, tmp_path / "repo")
    name = f"pulse_copy_{patch.removesuffix('.patch')}"
    spec = importlib.util.spec_from_file_location(name, copy / "plaxel" / "seu" / "pulse.py")
    mod = importlib.util.module_from_spec(spec)
    sys.modules[name] = mod       # dataclasses look their module up while the class is made
    try:
        spec.loader.exec_module(mod)
    finally:
        del sys.modules[name]
    return mod


# ------------------------------------------------------------------ the real module

def test_constants_are_the_specifications():
    constants_gate(P)
    assert P.TAU_ALPHA > P.TAU_BETA


def test_qcoll_18_144_fc_at_21_nm_let_80():
    qcoll_gate(P)
    assert P.qcoll_fc(SPEC_L_UM, SPEC_LET) == pytest.approx(SPEC_QCOLL_FC, rel=1e-12, abs=0)
    # linear in each factor, on unequal inputs in both orders
    assert P.qcoll_fc(0.5, 10) == pytest.approx(54.0, rel=1e-12)
    assert P.qcoll_fc(10, 0.5) == pytest.approx(54.0, rel=1e-12)
    assert P.qcoll_fc(0.021, 40) == pytest.approx(SPEC_QCOLL_FC / 2, rel=1e-12)


def test_let_sweep():
    assert len(P.LET_SWEEP) == 16
    assert P.LET_SWEEP[0] == 5 and P.LET_SWEEP[-1] == 80
    assert all(b - a == 5 for a, b in zip(P.LET_SWEEP, P.LET_SWEEP[1:]))
    assert P.qcoll_fc(SPEC_L_UM, P.LET_SWEEP[-1]) == pytest.approx(SPEC_QCOLL_FC, rel=1e-12)


@pytest.mark.parametrize("qcoll", [SPEC_QCOLL_FC, 1.0, 100.0])
def test_python_pulse_integrates_to_qcoll(qcoll):
    assert python_charge_gate(P, qcoll) < PY_REL_TOL
    assert python_charge_fc(P, qcoll) == pytest.approx(qcoll, rel=1e-8)


def test_python_pulse_peak_matches_analytic():
    peak_gate(P, SPEC_QCOLL_FC)
    tp, ip = analytic_peak(SPEC_QCOLL_FC)
    assert 85e-12 < tp < 86e-12 and 6.5e-5 < ip < 6.6e-5   # 85.4 ps, 65.7 uA worked out from the formula


def test_python_pulse_zero_before_start_and_positive_after():
    q = SPEC_QCOLL_FC
    assert P.current(-1e-12, q) == 0 and P.current(0.0, q) == 0
    with np.errstate(all="raise"):                       # no overflow far before the start
        early = P.current(np.array([-1e-6, -1e-9, -1e-15]), q)
    assert np.all(early == 0)
    later = P.current(np.linspace(1e-13, 5e-9, 500), q)
    assert np.all(later > 0)
    assert isinstance(P.current(1e-10, q), float)


def test_amplitude_is_qcoll_over_tau_difference():
    assert P.amplitude_a(SPEC_QCOLL_FC) == pytest.approx(18.144e-15 / (1.64e-10 - 5e-11), rel=1e-12)


def test_source_text():
    n = P.source("hit", "q", SPEC_QCOLL_FC, "n", DELAY_S)
    p = P.source("hit", "qb", SPEC_QCOLL_FC, "p", DELAY_S, ref="vdd")
    assert n.startswith("Ihit q 0 EXP(0 ") and p.startswith("Ihit vdd qb EXP(0 ")
    src = P.read_source(n)
    assert (src.td1, src.tau1, src.td2, src.tau2) == (DELAY_S, SPEC_TAU_BETA, DELAY_S, SPEC_TAU_ALPHA)
    assert src.v1 == 0 and src.v2 == pytest.approx(P.amplitude_a(SPEC_QCOLL_FC), rel=1e-11)
    assert src.charge_into_fc("q") == pytest.approx(-SPEC_QCOLL_FC, rel=1e-11)
    assert P.read_source(p).charge_into_fc("qb") == pytest.approx(SPEC_QCOLL_FC, rel=1e-11)
    assert P.check_source(n, "q", "n", SPEC_QCOLL_FC) < 1e-10
    assert P.check_source(p, "qb", "p", SPEC_QCOLL_FC) < 1e-10


def test_ngspice_moves_qcoll_with_the_sign_of_each_hit(tmp_path):
    charges = spice_charges(P, SPEC_QCOLL_FC, tmp_path / "spice")
    for hit in P.HITS:
        spice_gate(charges, hit, SPEC_QCOLL_FC)
    # n-hit: charge out of the node (the capacitor's node falls); p-hit: into it (it rises)
    assert charges[("n", "meter")] < 0 and charges[("n", "cap")] < 0
    assert charges[("p", "meter")] > 0 and charges[("p", "cap")] > 0
    for value in charges.values():
        assert abs(value) == pytest.approx(SPEC_QCOLL_FC, rel=P.CHARGE_REL_TOL)


def test_ngspice_charge_at_the_ends_of_the_let_sweep(tmp_path):
    for let in (P.LET_SWEEP[0], P.LET_SWEEP[-1]):
        q = P.qcoll_fc(SPEC_L_UM, let)
        charges = spice_charges(P, q, tmp_path / f"let{let:g}")
        for hit in P.HITS:
            spice_gate(charges, hit, q)


# ------------------------------------------------------------------ the limits, each side

@pytest.mark.parametrize("factor, ok", [(1.000, True), (1.004, True), (0.996, True),
                                        (1.01, False), (0.99, False), (1.006, False), (0.994, False)])
@pytest.mark.parametrize("expected", [SPEC_QCOLL_FC, -SPEC_QCOLL_FC])
def test_charge_check_limit(factor, ok, expected):
    if ok:
        assert P.check_charge(factor * expected, expected) == pytest.approx(abs(factor - 1), abs=1e-12)
    else:
        with pytest.raises(CheckError, match="% off"):
            P.check_charge(factor * expected, expected)


@pytest.mark.parametrize("measured", [-SPEC_QCOLL_FC, 0.0])
def test_charge_check_wrong_sign(measured):
    with pytest.raises(CheckError, match="wrong sign"):
        P.check_charge(measured, SPEC_QCOLL_FC)
    with pytest.raises(CheckError, match="wrong sign"):
        P.check_charge(-measured if measured else 0.0, -SPEC_QCOLL_FC)


@pytest.mark.parametrize("factor, ok", [(1.004, True), (0.996, True), (1.01, False), (0.99, False)])
def test_source_check_limit(factor, ok):
    line = P.source("hit", "q", SPEC_QCOLL_FC * factor, "p", DELAY_S)
    if ok:
        P.check_source(line, "q", "p", SPEC_QCOLL_FC)
    else:
        with pytest.raises(CheckError, match="% off"):
            P.check_source(line, "q", "p", SPEC_QCOLL_FC)


def test_source_check_rejects_the_other_hit():
    n = P.source("hit", "q", SPEC_QCOLL_FC, "n", DELAY_S)
    p = P.source("hit", "q", SPEC_QCOLL_FC, "p", DELAY_S)
    with pytest.raises(CheckError, match="wrong sign"):
        P.check_source(n, "q", "p", SPEC_QCOLL_FC)
    with pytest.raises(CheckError, match="wrong sign"):
        P.check_source(p, "q", "n", SPEC_QCOLL_FC)


def test_source_check_rejects_exchanged_time_constants():
    line = P.source("hit", "q", SPEC_QCOLL_FC, "n", DELAY_S)
    src = P.read_source(line)
    swapped = line.replace(f"{src.tau1:.12g} {src.td2:.12g} {src.tau2:.12g})",
                           f"{src.tau2:.12g} {src.td2:.12g} {src.tau1:.12g})")
    assert swapped != line
    with pytest.raises(CheckError, match="time constants"):
        P.check_source(swapped, "q", "n", SPEC_QCOLL_FC)
    # what it does: the same magnitude of charge with the opposite sign
    assert P.read_source(swapped).charge_into_fc("q") == pytest.approx(SPEC_QCOLL_FC, rel=1e-11)


# ------------------------------------------------------------------ deliberate test bugs in copies

def test_qcoll_one_percent_high_patch_is_caught(tmp_path):
    mod = load_copy("pulse_qcoll_1pct.patch", tmp_path)
    with pytest.raises(CheckError, match="18.144"):
        qcoll_gate(mod)
    q = mod.qcoll_fc(SPEC_L_UM, SPEC_LET)
    assert q == pytest.approx(1.01 * SPEC_QCOLL_FC, rel=1e-12)
    with pytest.raises(CheckError, match="% off"):
        P.check_source(mod.source("hit", "q", q, "n", DELAY_S), "q", "n", SPEC_QCOLL_FC)
    charges = spice_charges(mod, q, tmp_path / "spice")
    for hit in P.HITS:
        with pytest.raises(CheckError, match="% off"):
            spice_gate(charges, hit, SPEC_QCOLL_FC)


def test_python_taus_exchanged_patch_is_caught(tmp_path):
    mod = load_copy("pulse_current_taus_exchanged.patch", tmp_path)
    with pytest.raises(CheckError, match="wrong sign"):
        python_charge_gate(mod, SPEC_QCOLL_FC)
    with pytest.raises(CheckError, match="peak"):
        peak_gate(mod, SPEC_QCOLL_FC)


def test_source_taus_exchanged_patch_is_caught(tmp_path):
    mod = load_copy("pulse_source_taus_exchanged.patch", tmp_path)
    for hit in P.HITS:
        with pytest.raises(CheckError, match="time constants"):
            P.check_source(mod.source("hit", "q", SPEC_QCOLL_FC, hit, DELAY_S), "q", hit, SPEC_QCOLL_FC)
    charges = spice_charges(mod, SPEC_QCOLL_FC, tmp_path / "spice")
    for hit in P.HITS:
        with pytest.raises(CheckError, match="wrong sign"):
            spice_gate(charges, hit, SPEC_QCOLL_FC)


def test_tau_constants_exchanged_patch_is_caught(tmp_path):
    # Exchanging the two values leaves the waveform as it was (the formula is symmetric in ta and tb, and so is
    # the EXP source once its amplitude changes sign with them): only the constants and the text check catch it.
    mod = load_copy("pulse_tau_constants_exchanged.patch", tmp_path)
    with pytest.raises(CheckError, match="course specification"):
        constants_gate(mod)
    with pytest.raises(CheckError, match="time constants"):
        P.check_source(mod.source("hit", "q", SPEC_QCOLL_FC, "n", DELAY_S), "q", "n", SPEC_QCOLL_FC)


def test_p_hit_sign_patch_is_caught(tmp_path):
    mod = load_copy("pulse_p_hit_sign.patch", tmp_path)
    with pytest.raises(CheckError, match="wrong sign"):
        P.check_source(mod.source("hit", "q", SPEC_QCOLL_FC, "p", DELAY_S), "q", "p", SPEC_QCOLL_FC)
    P.check_source(mod.source("hit", "q", SPEC_QCOLL_FC, "n", DELAY_S), "q", "n", SPEC_QCOLL_FC)
    charges = spice_charges(mod, SPEC_QCOLL_FC, tmp_path / "spice")
    spice_gate(charges, "n", SPEC_QCOLL_FC)           # the n-hit still passes ...
    with pytest.raises(CheckError, match="wrong sign"):
        spice_gate(charges, "p", SPEC_QCOLL_FC)       # ... the p-hit alone fails


# ------------------------------------------------------------------ bad input

NAN, INF = float("nan"), float("inf")


@pytest.mark.parametrize("length, let", [(0, 80), (-0.021, 80), (0.021, 0), (0.021, -5), (NAN, 80),
                                         (0.021, INF), ("0.021", 80), (True, 80), (None, 80)])
def test_qcoll_rejects_bad_input(length, let):
    with pytest.raises(CheckError, match="collection length|LET"):
        P.qcoll_fc(length, let)


@pytest.mark.parametrize("t, q", [(1e-10, 0), (1e-10, -1.0), (1e-10, NAN), (NAN, 1.0), ([0, INF], 1.0),
                                  ("abc", 1.0), (None, 1.0)])
def test_current_rejects_bad_input(t, q):
    with pytest.raises(CheckError, match="Qcoll|time"):
        P.current(t, q)


@pytest.mark.parametrize("kw, match", [
    (dict(hit="x"), "hit must be"), (dict(hit="N"), "hit must be"), (dict(hit=None), "hit must be"),
    (dict(delay_s=0), "delay"), (dict(delay_s=-1e-10), "delay"), (dict(delay_s=NAN), "delay"),
    (dict(qcoll_fc=0), "Qcoll"), (dict(qcoll_fc=-1.0), "Qcoll"), (dict(qcoll_fc=INF), "Qcoll"),
    (dict(name="a b"), "source name"), (dict(name=""), "source name"), (dict(node=""), "node"),
    (dict(node="a(b)"), "node"), (dict(ref="q"), "same"),
])
def test_source_rejects_bad_input(kw, match):
    args = dict(name="hit", node="q", qcoll_fc=SPEC_QCOLL_FC, hit="n", delay_s=DELAY_S) | kw
    with pytest.raises(CheckError, match=match):
        P.source(**args)


@pytest.mark.parametrize("line", [
    "", "Ihit q 0 1e-4", "Ihit q 0 EXP(0 1e-4 1e-10 5e-11 1e-10)", "Ihit q 0 EXP(0 1e-4 100p 5e-11 100p 1.64e-10)",
    "Vhit q 0 EXP(0 1e-4 1e-10 5e-11 1e-10 1.64e-10)", None,
])
def test_garbled_source_line_fails(line):
    with pytest.raises(CheckError, match="not an ngspice EXP"):
        P.read_source(line)


@pytest.mark.parametrize("line", ["Ihit q 0 EXP(0 1e-4 0 5e-11 0 1.64e-10)",          # td = 0
                                  "Ihit q 0 EXP(0 1e-4 1e-10 5e-11 2e-10 1.64e-10)",  # td1 != td2
                                  "Ihit q 0 EXP(1e-6 1e-4 1e-10 5e-11 1e-10 1.64e-10)"])
def test_source_not_this_pulse_fails(line):
    with pytest.raises(CheckError, match="not a double-exponential"):
        P.check_source(line, "q", "n", SPEC_QCOLL_FC)


def test_source_check_on_an_unconnected_node_fails():
    with pytest.raises(CheckError, match="does not connect"):
        P.check_source(P.source("hit", "q", SPEC_QCOLL_FC, "n", DELAY_S), "other", "n", SPEC_QCOLL_FC)


@pytest.mark.parametrize("measured, expected", [(NAN, 1.0), (1.0, INF), (1.0, 0.0), ("1", 1.0)])
def test_charge_check_rejects_bad_input(measured, expected):
    with pytest.raises(CheckError):
        P.check_charge(measured, expected)


def test_missing_measurement_fails(tmp_path):
    deck = "\n".join([P.source("hit", "m", SPEC_QCOLL_FC, "n", DELAY_S), "Vm m 0 0", ".tran 1p 1n 0 1p",
                      ".meas tran q INTEG i(Vm) from=0 to=1n"])
    with pytest.raises(CheckError, match="missing"):
        spice.run_deck(tmp_path / "spice", "pulse, a measurement asked for that the deck lacks", deck, ["q", "qq"])
