"""The input edge of the tables: the shape of a real driver's output, simulated once per corner and cell.

A linear ramp drives two stages of the cell under test (its own input and output pins, plaxel.cells); the
second stage drives a third and the kit's middle load index. Its output edge is recorded (wrdata), reduced to
a normalized (tau, u) curve and played back by an ideal source, scaled in time so that its lower-to-upper
threshold time equals each slew index times the slew derate. Two stages of a single-input unate cell follow
the input's direction (two inversions, or none), so the recorded edge rises after the ramp rises.
"""
from __future__ import annotations

import bisect
import math
from dataclasses import dataclass
from pathlib import Path

from plaxel import CheckError
from plaxel.corners import Corner
from plaxel.signoff import spice
from plaxel.views.liberty import KitFacts

SHAPE_POINTS = 60          # points of the normalized driver edge
SHAPE_RAMP_S = 50e-12      # 0-100 % ramp into the first shaping stage


def _edge(t: list[float], v: list[float], vdd: float, rising: bool, lo: float, hi: float) -> list[tuple[float, float]]:
    """A recorded edge as (tau, u): u = 0..1 toward the final level, tau in units of its lo-hi time from 50 %."""
    u = [(x / vdd if rising else 1 - x / vdd) for x in v]
    # Monotonic envelope (the opposite-direction Miller bump before the edge is dropped), clipped to 0..1.
    m, run = [], -math.inf
    for x in u:
        run = max(run, x)
        m.append(min(max(run, 0.0), 1.0))

    def cross(level):
        for k in range(1, len(m)):
            if m[k - 1] < level <= m[k]:
                return t[k - 1] + (level - m[k - 1]) / (m[k] - m[k - 1]) * (t[k] - t[k - 1])
        raise CheckError(f"shaping edge never reaches {level:.3f} of VDD")
    t_lo, t_mid, t_hi = cross(lo), cross(0.5), cross(hi)
    span = t_hi - t_lo
    t_start, t_end = cross(0.002), cross(0.998)
    out = []
    for k in range(SHAPE_POINTS + 1):
        tk = t_start + (t_end - t_start) * k / SHAPE_POINTS
        j = min(max(bisect.bisect_right(t, tk) - 1, 0), len(t) - 2)
        f = (tk - t[j]) / (t[j + 1] - t[j]) if t[j + 1] > t[j] else 0.0
        uk = m[j] + f * (m[j + 1] - m[j])
        out.append(((tk - t_mid) / span, uk))
    out[0] = (out[0][0], 0.0)
    out[-1] = (out[-1][0], 1.0)
    return out


@dataclass
class Shape:
    rise: list[tuple[float, float]]
    fall: list[tuple[float, float]]

    def pwl(self, rising: bool, t50: float, slew_s: float, vdd: float) -> list[tuple[float, float]]:
        pts = self.rise if rising else self.fall
        return [(t50 + tau * slew_s, (u if rising else 1 - u) * vdd) for tau, u in pts]

    def lead(self, rising: bool) -> float:
        """How far (in slews) the edge starts before its 50 % point."""
        return -(self.rise if rising else self.fall)[0][0]

    def tail(self, rising: bool) -> float:
        return (self.rise if rising else self.fall)[-1][0]

    def tau_at(self, rising: bool, v_frac: float) -> float:
        """Where (in slews from the 50 % point) the edge crosses v_frac of VDD."""
        pts = self.rise if rising else self.fall
        u = v_frac if rising else 1 - v_frac
        for (t0, u0), (t1, u1) in zip(pts, pts[1:]):
            if u0 <= u <= u1 and u1 > u0:
                return t0 + (u - u0) / (u1 - u0) * (t1 - t0)
        raise CheckError(f"shape never crosses {v_frac} of VDD")


def pwl_text(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def shape_deck(sub: spice.Subckt, pin_in: str, pin_out: str, corner: Corner,
               facts: KitFacts) -> tuple[str, list[str], tuple]:
    """Two stages of the extracted cell after a linear ramp; the second drives a third and the middle load index."""
    vdd = corner.vdd
    c_mid = facts.kit_index_2[len(facts.kit_index_2) // 2] * facts.cap_f
    r = SHAPE_RAMP_S
    t1, t2 = 0.2e-9, 8e-9
    body = spice.corner_lines(corner) + sub.text + f"""
Vdd vdd 0 {vdd}
Vss vss 0 0
Vin in 0 PWL(0 0 {t1:.4e} 0 {t1 + r:.4e} {vdd} {t2:.4e} {vdd} {t2 + r:.4e} 0)
{sub.instance('s1', {pin_in: 'in', pin_out: 'n1', 'VDD': 'vdd', 'VSS': 'vss'})}
{sub.instance('s2', {pin_in: 'n1', pin_out: 'n2', 'VDD': 'vdd', 'VSS': 'vss'})}
{sub.instance('s3', {pin_in: 'n2', pin_out: 'n3', 'VDD': 'vdd', 'VSS': 'vss'})}
Cmid n2 0 {c_mid:.6e}
.tran 1p 16n 0 2p
.meas tran v_end1 FIND v(n2) AT={t2 - 1e-12:.4e}
.meas tran v_end2 FIND v(n2) AT=15.9n
.control
set wr_singlescale
set wr_vecnames
run
wrdata shape.txt v(n2)
.endc
"""
    return body, ["v_end1", "v_end2"], (t1, t2)


def read_shape(run_dir: Path, corner: Corner, facts: KitFacts, t2: float, meas: dict) -> Shape:
    vdd = corner.vdd
    if not (meas["v_end1"] > 0.99 * vdd and meas["v_end2"] < 0.01 * vdd):
        raise CheckError(f"shaping chain did not settle: {meas}")
    path = Path(run_dir) / "shape.txt"
    if not path.is_file():
        raise CheckError(f"ngspice wrote no waveform {path}")
    t, v = [], []
    for line in path.read_text().splitlines()[1:]:
        a = line.split()
        if len(a) != 2:
            raise CheckError(f"{path}: unparsed line {line!r}")
        t.append(float(a[0]))
        v.append(float(a[1]))
    if len(t) < 100:
        raise CheckError(f"{path}: too few points ({len(t)})")
    k2 = bisect.bisect_left(t, t2)
    lo, hi = facts.pct("slew_lower_threshold_pct_rise"), facts.pct("slew_upper_threshold_pct_rise")
    rise = _edge(t[:k2], v[:k2], vdd, True, lo, hi)
    lo, hi = facts.pct("slew_lower_threshold_pct_fall"), facts.pct("slew_upper_threshold_pct_fall")
    fall = _edge(t[k2:], v[k2:], vdd, False, 1 - hi, 1 - lo)
    return Shape(rise, fall)

