"""What the whole-block deck's waveforms are judged by (plaxel.signoff.block_deck), on waveforms written here
(no simulator runs): a configuration bit's settled distance from its rail is the greatest over the settle
instants (the last samples before each data edge and before the phase's end) and its disturbance the greatest
over the phase from its first data edge; a constant output's distance from its rail is the greatest over the
run's second half. Each is taken on unequal values in both orders; a value just past each limit fails beside
one just inside that passes."""
import numpy as np
import pytest

from plaxel.corners import SLOW, TYP
from plaxel.signoff import block_deck as D
from plaxel.signoff import block_paths as P
from plaxel.signoff import block_read as R
from plaxel.signoff import block_sim as B

T_RISE, T_FALL, END = 2e-9, 4e-9, 6e-9
TIME = np.linspace(0.0, END, 601)                  # 10 ps a sample
SETTLE = [int(np.searchsorted(TIME, x)) - 1 for x in (T_RISE, T_FALL, END)]   # 199, 399, 599
EARLY, LATE = 250, 550                             # inside the phase's data edges, no settle instant
BEFORE = 100                                       # before the first data edge (the write)


def _deck(nodes: dict[str, str]) -> D.BlockDeck:
    """A deck of one phase that stores 1 in latch g0 (no text: only its phases and nodes are read)."""
    phase = D.Phase({"g0": 1}, 0.0, None, 1e-9, T_RISE, T_FALL, END)
    return D.BlockDeck("", sorted(f"v({n})" for n in nodes.values()), [phase], nodes)


def _bits(corner, q: np.ndarray):
    """measure_bits on one plx_cfgbit g0 holding 1: Q the waveform given, QB flat at 0; the Q level."""
    net = R.Netlist("x", ["c", "we"], ["y"], {"g0": ("plx_cfgbit", {"D": "c", "DB": "cb", "WE": "we",
                                                                     "Q": "q", "QB": "qb"})})
    traced = P.Traced([], [], [], {}, ["g0"])
    deck = _deck({"g0:Q": "n_q", "g0:QB": "n_qb"})
    waves = {"time": TIME, "v(n_q)": q, "v(n_qb)": np.zeros_like(TIME)}
    levels = D.measure_bits(waves, deck, traced, net, corner)
    assert sorted(b.path for b in levels) == ["g0/Q configuration 0", "g0/QB configuration 0"]
    assert all(b.want == ("1" if "/Q " in b.path else "0") for b in levels)
    (qb,) = [b for b in levels if "/QB" in b.path]
    assert qb.ok and qb.worst_v == 0.0 and qb.peak_v == 0.0
    (lv,) = [b for b in levels if "/Q " in b.path]
    return lv


def _q(corner, offs: dict[int, float]) -> np.ndarray:
    """Q at VDD but at the samples given, that far below it (V)."""
    v = np.full_like(TIME, corner.vdd)
    for k, off in offs.items():
        v[k] = corner.vdd - off
    return v


@pytest.mark.parametrize("corner", [TYP, SLOW])
@pytest.mark.parametrize("first,last", [(1.25, 0.4), (0.4, 1.25)], ids=["first_off", "last_off"])
def test_bit_settled_is_greatest_over_settle_instants_both_orders(corner, first, last):
    """Unequal distances at the first and the last settle instant, in both orders: the greater one is judged.
    In units of the limit (SETTLE_FRAC of VDD): 1.25 (30 mV at 1.20 V) fails, and so does the same bit with the
    greater value just past the limit; just inside passes."""
    limit = D.SETTLE_FRAC * corner.vdd
    lv = _bits(corner, _q(corner, {SETTLE[0]: first * limit, SETTLE[-1]: last * limit}))
    assert lv.worst_v == pytest.approx(1.25 * limit) and not lv.ok
    with pytest.raises(B.BlockSimMismatch, match="latch"):
        B.verdict_levels([lv])
    big, small = (SETTLE[0], SETTLE[-1]) if first > last else (SETTLE[-1], SETTLE[0])
    for scale, ok in ((1.001, False), (0.999, True)):
        lv = _bits(corner, _q(corner, {big: scale * limit, small: 0.4 * limit}))
        assert lv.worst_v == pytest.approx(scale * limit) and lv.ok is ok, (scale, lv)


def test_bit_30_mv_off_its_rail_at_one_settle_instant_fails():
    """30 mV off the rail at the first settle instant, then at the last one (limit 24 mV at 1.20 V): not ok in
    both; 23 mV at either passes; the middle settle instant counts too."""
    for k in SETTLE:
        lv = _bits(TYP, _q(TYP, {k: 0.030}))
        assert lv.worst_v == pytest.approx(0.030) and not lv.ok, k
        lv = _bits(TYP, _q(TYP, {k: 0.023}))
        assert lv.worst_v == pytest.approx(0.023) and lv.ok, k


@pytest.mark.parametrize("corner", [TYP, SLOW])
@pytest.mark.parametrize("early,late", [(1.1, 0.3), (0.3, 1.1)], ids=["early_peak", "late_peak"])
def test_bit_disturbance_is_greatest_over_the_data_edges_both_orders(corner, early, late):
    """Unequal dips under the data edges (between the settle instants), early or late in the phase, in both
    orders, in units of the limit VDD / 2: the greater one is judged; 1.1 fails, just past fails, just inside
    passes; the settled distance is untouched by them."""
    half = corner.vdd / 2
    lv = _bits(corner, _q(corner, {EARLY: early * half, LATE: late * half}))
    assert lv.peak_v == pytest.approx(1.1 * half) and not lv.ok and lv.worst_v == 0.0
    big, small = (EARLY, LATE) if early > late else (LATE, EARLY)
    for scale, ok in ((1.001, False), (0.999, True)):
        lv = _bits(corner, _q(corner, {big: scale * half, small: 0.3 * half}))
        assert lv.peak_v == pytest.approx(scale * half) and lv.ok is ok, (scale, lv)


def test_bit_dip_before_the_first_data_edge_is_not_judged():
    """The write happens before the phase's first data edge: a dip there is neither a settle instant nor under
    the data edges."""
    lv = _bits(TYP, _q(TYP, {BEFORE: 1.0}))
    assert lv.ok and lv.worst_v == 0.0 and lv.peak_v == 0.0


def _constant(corner, offs: dict[int, float]):
    """measure_constants on output k0 held by plx_tielo through one inverter (level 1): the waveform at VDD but
    at the samples given, that far below it."""
    path = P.BlockPath("t0", "k0", ["u0"], ["n0", "k0"], ["plx_inv_1"], "plx_tielo", [("A", "Y")], [True])
    assert path.level == "1"
    deck = _deck({"k0": "n_k0"})
    (lv,) = D.measure_constants({"time": TIME, "v(n_k0)": _q(corner, offs)}, deck, [path], corner)
    assert lv.path == "t0->k0" and lv.want == "1"
    return lv


@pytest.mark.parametrize("corner", [TYP, SLOW])
@pytest.mark.parametrize("first,second", [(1.25, 0.4), (0.4, 1.25)], ids=["early_off", "late_off"])
def test_constant_is_greatest_over_the_second_half_both_orders(corner, first, second):
    """Unequal distances early and late in the run's second half, in both orders, in units of the limit
    (SETTLE_FRAC of VDD): the greater one is judged; just past fails, just inside passes."""
    limit = D.SETTLE_FRAC * corner.vdd
    early, late = 320, 600                         # 3.2 ns and the last sample (the half is at 3.0 ns)
    lv = _constant(corner, {early: first * limit, late: second * limit})
    assert lv.worst_v == pytest.approx(1.25 * limit) and not lv.ok
    with pytest.raises(B.BlockSimMismatch, match="constant"):
        B.verdict_levels([lv])
    big, small = (early, late) if first > second else (late, early)
    for scale, ok in ((1.001, False), (0.999, True)):
        lv = _constant(corner, {big: scale * limit, small: 0.4 * limit})
        assert lv.worst_v == pytest.approx(scale * limit) and lv.ok is ok, (scale, lv)


def test_constant_30_mv_off_fails_and_first_half_is_not_judged():
    """30 mV off its rail early or late in the second half fails (limit 24 mV at 1.20 V), 23 mV passes; 100 mV off
    in the first half (the writes) is not judged."""
    for k in (320, 600):
        assert not _constant(TYP, {k: 0.030}).ok
        assert _constant(TYP, {k: 0.023}).ok
    lv = _constant(TYP, {100: 0.100})
    assert lv.ok and lv.worst_v == 0.0
