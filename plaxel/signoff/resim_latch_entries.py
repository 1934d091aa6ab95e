"""Independent re-simulation of a latch cell's input pin capacitances, its leakage in every state and its
data-to-output arc (KIND "latch": plx_cfgbit), in the bench of plaxel.signoff.resim_latch: every input driven
by two stages of the library's inverter from a ramp (the data input and its complement by DATA_DRIVERS
inverters in parallel), both outputs loaded by OUTPUT_LOAD_PF unless a point states the true output's load.
No ideal shaped source, no .measure: ngspice writes the waveforms and every figure is computed at judge time
at the thresholds of the file under test.

- Matched data pair (calibration_deck, run first): the Liberty figures take the data input and its complement
  switching together, one edge the other reversed. An inverter's rising and falling outputs differ at one
  capacitor (by some 11 % in slew), and the data input's rising pin charge with the enable high (at a 0.12 ns
  edge, typical corner) moved by -2.8 % and +1.8 % for the complement 10 ps early and late, and by -10 % for
  the complement driven by 0.75 times the capacitor (its edge 23 % faster and 19 ps earlier). The calibration
  deck runs the driver alone at each capacitor of CAL_DRIVES; the slews and delays of its rising and falling
  edges (at the kit's thresholds) give, for each instance, the capacitors that put the aimed slew on the pin
  moving in the instance's direction and on its complement, and the complement's source is moved by the
  difference of the two delays. Each pair read is checked at judge time (check_pair): slews within
  PAIR_SLEW_REL of each other and crossings within PAIR_SKEW_REL of the slew, else the bench fails.
- Entries deck: the edge sequence T. Instances r<k> are matched for the data input rising (its complement
  falling) and f<k> for falling, at CAP_AIMS times the tables' middle slew (where the characterizer measures
  input capacitance), both outputs at OUTPUT_LOAD_PF; their enable's driver is aimed at the same slew for its
  rise (r) or fall (f). The instances of DATA_POINTS (aimed slew, the true output's load) are matched alike.
  - Input capacitance: the charge through the pin's meter between its slew thresholds over that voltage step,
    interpolated in the pin's measured slew to the file's middle index_1 entry. The data input and its
    complement with the enable low (T[1], T[4]) and high (T[6], T[7]); the figure is the greater of the two
    states for each edge, as the file states it. The enable: its rise that writes a 1 (T[2]) and its fall
    after it (T[3]). capacitance: the greater of rise and fall. Each within CAP_REL (floor CAP_FLOOR_PF).
  - Data arc: with the enable high the data input rises at T[6] (the true output rises) and falls at T[7];
    cell_rise and rise_transition, cell_fall and fall_transition of the combinational arc from the data input to
    the true output, each against its table read at the data input's measured slew and the load: within 5 %
    or 2 ps (plaxel.signoff.resim.time_limit); and its timing_sense.
- Leakage deck: one instance per state on its own supply, the state written through the cell's port (the
  enable high with the data input at the stored value, then the enable low and the data input moved) and held;
  the power drawn from the supply and delivered through the three input meters, averaged over the last
  LEAK_WINDOW_S, must lie within LEAK_SETTLED_REL of its average LEAK_SETTLE_S earlier (else the bench fails).
  Each leakage_power group's `when` must hold in exactly one state and each state must have a group: each
  within POWER_REL (floor POWER_FLOOR_PW), and cell_leakage_power against the mean of the states.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from plaxel import CheckError
from plaxel.corners import Corner
from plaxel.figures import greatest, mean
from plaxel.signoff import spice
from plaxel.signoff.logic import level
from plaxel.signoff.resim import (CAP_FLOOR_PF, CAP_REL, POWER_FLOOR_PW, POWER_REL, Figure, Thresholds, _flag,
                                  at, cross, integral, interpolate_at, output_width_um, time_limit)
from plaxel.signoff.resim_latch import (DATA_DRIVERS, OUTPUT_LOAD_PF, RAMP_S, TMAX_S, _chain, _head, _pwl,
                                        _transition, arc_group, driver_cell, table)
from plaxel.views import liberty as lib_mod
from plaxel.views.liberty import Group, evaluate
from plaxel.views.liberty_latch import Roles, latch_roles

# Driver capacitors of the calibration deck (fF per um of the inverter's output width): slews from under the
# fastest aimed here to over the slowest at both corners.
CAL_DRIVES = (2.0, 4.0, 6.0, 9.0, 12.0, 16.0, 20.0, 25.0, 30.0, 36.0, 44.0, 54.0, 66.0)
CAL_T = (0.5e-9, 3.5e-9)          # the calibration source's rise and fall
CAL_END_S = 6.5e-9
# The input-capacitance instances' aimed slews, times the tables' middle slew: two on each side, so that the
# measured slews bracket it (the enable's pin slows its driver by 7-10 %).
CAP_AIMS = (0.8, 0.93, 1.07, 1.2)
# Data arc points: (aimed data slew in ns, load on the true output in pF). D1: a middle edge into a heavy load;
# D2: a slow edge into a light load. Not a point: a fast edge into a light load, where the real driver's
# waveform carries the cell's Miller charge (as in plaxel.signoff.resim): at 0.07 ns and 7 fF the fall
# transition came out 2.9 % above the table at the slow corner.
DATA_POINTS = {"D1": (0.12, 0.0648), "D2": (0.33, 0.007)}
PAIR_SLEW_REL = 0.02              # the data pair's slews agree within 2 %
PAIR_SKEW_REL = 0.01              # and their crossings within 1 % of the data input's slew
# Entries deck: the enable falls (T[0]), the data input rises (T[1]), the enable rises (T[2], a 1 written), falls
# (T[3]), the data input falls (T[4]), the enable rises (T[5], a 0 written); with the enable high the data input
# rises (T[6]) and falls (T[7]). The data arc's output must have settled within SETTLED_FRAC of its rail before
# its edge, as in the tables: at the slow corner 65 fF took over 2 ns, and cell_fall came out 4 % short
# when the output fell from short of its rail.
T = (0.5e-9, 1.5e-9, 2.5e-9, 5.5e-9, 6.5e-9, 7.5e-9, 10.5e-9, 14.5e-9)
T_END_S = 18.5e-9
SETTLED_FRAC = 0.01
ENTRY_TMAX_S = TMAX_S             # 10 ps moved the data input's capacitances by up to 0.2 %
# Leakage deck: the enable falls (LEAK_T[0]) and the data input moves (LEAK_T[1]) where the state needs it.
# Integrated by Gear's method: the trapezoidal rule's ringing left 1 nA alternating in the supply 8 ns after
# the last edge.
LEAK_T = (0.5e-9, 1.0e-9)
LEAK_HOLD_S = 6e-9
LEAK_WINDOW_S = 0.5e-9
LEAK_SETTLE_S = 2e-9
LEAK_SETTLED_REL = 1e-4
LEAK_DRIVE = 10.0                 # fF per um on each leakage driver (any edge: only the held levels count)
LEAK_TMAX_S = 5e-12


# ----------------------------------------------------------------------------------------------------------
# Calibration: the driver's rising and falling edges at each capacitor
# ----------------------------------------------------------------------------------------------------------

def calibration_deck(drv: spice.Subckt, corner: Corner) -> tuple[str, list[str]]:
    w = output_width_um(drv.name)
    lines = [spice.corner_lines(corner), drv.text, f"Vdd_drv vdrv 0 {corner.vdd}", "Vss vss 0 0",
             f"Vs s 0 PWL({_pwl(0, list(CAL_T), corner.vdd)})"]
    cols = []
    for n, k in enumerate(CAL_DRIVES):
        lines += _chain(drv, f"k{n}", "s", f"p{n}", k * w * 1e-3)
        cols.append(f"v(p{n})")
    lines += spice.tran_lines(CAL_END_S, TMAX_S, cols)
    return "\n".join(lines) + "\n", cols


@dataclass
class Curves:
    """The driver's output edges against its capacitor (fF per um): slew and delay from the source's edge start
    to the input threshold (s), rising and falling, at the kit's thresholds."""
    drives: list[float]
    slew: dict          # {rising: [s, ...]}
    delay: dict

    def aim(self, rising: bool, slew_s: float) -> tuple[float, float]:
        """(capacitor in fF per um, delay in s) of the edge with this slew; CheckError outside the range."""
        s = self.slew[rising]
        if not s[0] < slew_s < s[-1]:
            raise CheckError(f"aimed slew {slew_s:.4g} s outside the calibrated drivers' {s[0]:.4g} .. {s[-1]:.4g} s")
        k = float(np.interp(slew_s, s, self.drives))
        return k, float(np.interp(k, self.drives, self.delay[rising]))


def kit_thresholds(corner: Corner) -> Thresholds:
    """The kit's thresholds (the files' are the same; the aim only: every figure is read at the file's)."""
    facts = lib_mod.kit_facts(corner)

    def pct(n):
        return facts.pct(n) * corner.vdd
    return Thresholds(pct("input_threshold_pct_rise"), pct("input_threshold_pct_fall"),
                      pct("output_threshold_pct_rise"), pct("output_threshold_pct_fall"),
                      pct("slew_lower_threshold_pct_rise"), pct("slew_upper_threshold_pct_rise"),
                      pct("slew_lower_threshold_pct_fall"), pct("slew_upper_threshold_pct_fall"),
                      facts.derate, facts.time_s * 1e9, facts.cap_f * 1e12, facts.power_w * 1e12)


def read_curves(waves: dict, corner: Corner) -> Curves:
    th, t = kit_thresholds(corner), waves["time"]
    slew, delay = {True: [], False: []}, {True: [], False: []}
    for n in range(len(CAL_DRIVES)):
        v = waves[f"v(p{n})"]
        for rising, t0 in ((True, CAL_T[0]), (False, CAL_T[1])):
            slew[rising].append(_transition(t, v, th, rising, t0) * th.derate)
            delay[rising].append(cross(t, v, th.vin_r if rising else th.vin_f, rising, t0) - t0)
    for rising in (True, False):
        if np.any(np.diff(slew[rising]) <= 0):
            raise CheckError(f"calibration: the driver's {'rising' if rising else 'falling'} slews do not grow "
                             f"with its capacitor: {slew[rising]}")
    return Curves(list(CAL_DRIVES), slew, delay)


def calibrated_driver(cell: str, netlists: dict[str, Path], corner: Corner, run_dir: Path
                      ) -> tuple[spice.Subckt, spice.Subckt, Path, Curves]:
    """What every bench driven by the library's inverter starts with (the latch's, the multiplexers' and the
    switch's): the cell's and the driver's (driver_cell) subcircuits, the cell's folder under run_dir, and the
    driver's Curves from its calibration deck, run now; CheckError when either netlist is not given."""
    driver = driver_cell()
    for c in (cell, driver):
        if c not in netlists:
            raise CheckError(f"{cell}'s bench needs the netlist of {c}: none given")
    sub, drv = spice.read_subckt(netlists[cell], cell), spice.read_subckt(netlists[driver], driver)
    folder = Path(run_dir) / cell
    body, cols = calibration_deck(drv, corner)
    spice.run_decks([(folder / "calibration", f"resim {cell} {corner.name} drivers", body, [], corner)], 1)
    return sub, drv, folder, read_curves(spice.read_wrdata(folder / "calibration" / "waves.txt", cols), corner)


# ----------------------------------------------------------------------------------------------------------
# The entries deck
# ----------------------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Inst:
    """One instance of the entries deck: matched for the data input rising (d_rising) or falling, at an aimed
    slew (s), the true output's load (pF), a point of DATA_POINTS (or None: an input capacitance instance);
    and the calibrated drivers: capacitors (fF per um) of the enable, the data input and the complement, and the
    complement's source shift (s)."""
    tag: str
    d_rising: bool
    aim_s: float
    load_pf: float
    point: str | None
    k_we: float
    k_d: float
    k_db: float
    shift_s: float


def mid_slew_s(corner: Corner) -> float:
    facts = lib_mod.kit_facts(corner)
    return facts.index_1[len(facts.index_1) // 2] * facts.derate * facts.time_s


def plan(curves: Curves, corner: Corner) -> list[Inst]:
    """The instances of the entries deck (see the module text)."""
    mid = mid_slew_s(corner)
    aims = [(f"{'r' if up else 'f'}{n}", up, a * mid, OUTPUT_LOAD_PF, None) for up in (True, False)
            for n, a in enumerate(CAP_AIMS)]
    aims += [(f"{p.lower()}{'r' if up else 'f'}", up, s * 1e-9, load, p) for p, (s, load) in DATA_POINTS.items()
             for up in (True, False)]
    out = []
    for tag, up, s, load, point in aims:
        k_d, del_d = curves.aim(up, s)
        k_db, del_db = curves.aim(not up, s)
        out.append(Inst(tag, up, s, load, point, k_d, k_d, k_db, del_d - del_db))
    return out


def entries_deck(sub: spice.Subckt, drv: spice.Subckt, corner: Corner, insts: list[Inst]) -> tuple[str, list[str]]:
    r = latch_roles(sub.name)
    vdd, w = corner.vdd, output_width_um(drv.name)
    lines = _head(sub, drv, corner) + [f"Vwe we_s 0 PWL({_pwl(1, [T[0], T[2], T[3], T[5]], vdd)})"]
    d_edges = [T[1], T[4], T[6], T[7]]
    cols = []
    for x in insts:
        q = x.tag
        lines += [f"Vsd{q} d{q}_s 0 PWL({_pwl(0, d_edges, vdd)})",
                  f"Vsb{q} db{q}_s 0 PWL({_pwl(1, [t + x.shift_s for t in d_edges], vdd)})"]
        lines += _chain(drv, f"e{q}", "we_s", f"we{q}", x.k_we * w * 1e-3)
        lines += _chain(drv, f"a{q}", f"d{q}_s", f"d{q}", x.k_d * w * 1e-3 * DATA_DRIVERS, DATA_DRIVERS)
        lines += _chain(drv, f"b{q}", f"db{q}_s", f"db{q}", x.k_db * w * 1e-3 * DATA_DRIVERS, DATA_DRIVERS)
        nets = {r.enable: f"we{q}", r.data: f"d{q}", r.comp: f"db{q}", r.q: f"q{q}", r.qb: f"qb{q}",
                "VDD": "vdut", "VSS": "vss"}
        lines += [sub.instance(f"u{q}", nets), f"Clq{q} q{q} 0 {x.load_pf * 1e-12:.6e}",
                  f"Clqb{q} qb{q} 0 {OUTPUT_LOAD_PF * 1e-12:.6e}"]
        cols += [f"v(we{q})", f"v(d{q})", f"v(db{q})", f"v(q{q})", f"i(Vme{q})", f"i(Vma{q})", f"i(Vmb{q})"]
    lines += spice.tran_lines(T_END_S, ENTRY_TMAX_S, cols)
    return "\n".join(lines) + "\n", cols


# ----------------------------------------------------------------------------------------------------------
# The leakage deck
# ----------------------------------------------------------------------------------------------------------

def leak_states(r: Roles) -> list[dict[str, int]]:
    """The latch's states: the enable low with the data input and the stored value each 0 or 1; the enable high
    with the data input 0 or 1 (stored). The complement is the data input's inverse throughout."""
    rows = [(0, d, q) for d in (0, 1) for q in (0, 1)] + [(1, d, d) for d in (0, 1)]
    return [{r.enable: we, r.data: d, r.comp: 1 - d, r.q: q} for we, d, q in rows]


def _source(v0: int, edges: list[float], vdd: float) -> str:
    return f"PWL({_pwl(v0, edges, vdd)})" if edges else f"{v0 * vdd:g}"


def leakage_deck(sub: spice.Subckt, drv: spice.Subckt, corner: Corner) -> tuple[str, list[str], list[dict]]:
    r = latch_roles(sub.name)
    vdd, w = corner.vdd, output_width_um(drv.name)
    states = leak_states(r)
    lines = _head(sub, drv, corner)[:4] + ["Vss vss 0 0"]
    cols = []
    for n, st in enumerate(states):
        q = f"l{n}"
        we_edges = [LEAK_T[0]] if st[r.enable] == 0 else []
        d_edges = [LEAK_T[1]] if st[r.data] != st[r.q] else []
        lines += [f"Vse{q} we{q}_s 0 {_source(1, we_edges, vdd)}",
                  f"Vsd{q} d{q}_s 0 {_source(st[r.q], d_edges, vdd)}",
                  f"Vsb{q} db{q}_s 0 {_source(1 - st[r.q], d_edges, vdd)}",
                  f"Vdd_{q} vdut{q} 0 {vdd}"]
        for tag, src, pin in (("e", "we", r.enable), ("a", "d", r.data), ("b", "db", r.comp)):
            lines += _chain(drv, f"{tag}{q}", f"{src}{q}_s", f"{src}{q}", LEAK_DRIVE * w * 1e-3)
        nets = {r.enable: f"we{q}", r.data: f"d{q}", r.comp: f"db{q}", r.q: f"q{q}", r.qb: f"qb{q}",
                "VDD": f"vdut{q}", "VSS": "vss"}
        lines += [sub.instance(f"u{q}", nets), f"Clq{q} q{q} 0 {OUTPUT_LOAD_PF * 1e-12:.6e}",
                  f"Clqb{q} qb{q} 0 {OUTPUT_LOAD_PF * 1e-12:.6e}"]
        cols += [f"i(Vdd_{q})", f"v(we{q})", f"v(d{q})", f"v(db{q})", f"i(Vme{q})", f"i(Vma{q})", f"i(Vmb{q})",
                 f"v(q{q})", f"v(qb{q})"]
    t_end = LEAK_T[1] + RAMP_S + LEAK_HOLD_S
    lines += [".options method=gear", *spice.tran_lines(t_end, LEAK_TMAX_S, cols, out="leak.txt")]
    return "\n".join(lines) + "\n", cols, states


# ----------------------------------------------------------------------------------------------------------
# Judging: the input capacitances
# ----------------------------------------------------------------------------------------------------------

def edge_charge(t, v, i, th: Thresholds, rising: bool, after: float) -> tuple[float, float]:
    """(slew, capacitance) of one input edge in Liberty units: the charge through the pin's meter between its
    slew thresholds over that voltage step."""
    lo, hi = (th.lo_r, th.hi_r) if rising else (th.hi_f, th.lo_f)
    t1 = cross(t, v, lo, rising, after)
    t2 = cross(t, v, hi, rising, t1)
    cap = abs(integral(t, i, t1, t2)) / abs(hi - lo) * 1e12 / th.cap_pf
    return (t2 - t1) / th.derate * 1e9 / th.time_ns, cap


def check_pair(cell: str, w: dict, tag: str, th: Thresholds, d_rising: bool, after: float) -> None:
    """The data input and its complement crossed the input threshold within PAIR_SKEW_REL of the data input's
    slew with slews within PAIR_SLEW_REL of each other; CheckError otherwise (the drivers were not matched)."""
    t = w["time"]
    vd, vb = w[f"v(d{tag})"], w[f"v(db{tag})"]
    t_d = cross(t, vd, th.vin_r if d_rising else th.vin_f, d_rising, after)
    t_b = cross(t, vb, th.vin_f if d_rising else th.vin_r, not d_rising, after)
    s_d = _transition(t, vd, th, d_rising, after)
    s_b = _transition(t, vb, th, not d_rising, after)
    if abs(t_d - t_b) > PAIR_SKEW_REL * s_d or abs(s_d - s_b) > PAIR_SLEW_REL * s_d:
        raise CheckError(f"{cell} instance {tag} after {after:.3e} s: the data pair is not matched (crossings "
                         f"{(t_b - t_d) * 1e12:+.2f} ps apart, slews {s_d * 1e12:.2f} and {s_b * 1e12:.2f} ps)")


def _levels(cell: str, w: dict, tag: str, vdd: float, edges: int = 8) -> None:
    """The true output before each of the first `edges` edges: 0 stored, held while the data input rose with
    the enable low, 1 written, held while the data input fell, 0 written, 1 followed with the enable high."""
    t, y = w["time"], w[f"v(q{tag})"]
    for k, want in ((1, 0), (2, 0), (3, 1), (5, 1), (6, 0), (7, 1)):
        v = at(t, y, T[k] - 1e-11)
        if k < edges and level(v, vdd) != want:
            raise CheckError(f"{cell} instance {tag}: the true output reads {v:.4g} V before edge {k}, not a {want}")


def cap_points(bench, th: Thresholds, corner: Corner) -> dict:
    """{(pin, rising, state): [(slew, capacitance), ...]} over the capacitance instances; state 'low' or 'high'
    (the enable's level) for the data pair, 'write' for the enable."""
    cell, r = bench.cell, latch_roles(bench.cell)
    w = bench.entries
    t = w["time"]
    pts: dict = {}
    for x in bench.plan:
        if x.point is not None:
            continue
        q, up = x.tag, x.d_rising
        _levels(cell, w, q, corner.vdd)
        for state, k in (("low", 1 if up else 4), ("high", 6 if up else 7)):
            check_pair(cell, w, q, th, up, T[k])
            for pin, net, meter, rising in ((r.data, "d", "a", up), (r.comp, "db", "b", not up)):
                pts.setdefault((pin, rising, state), []).append(
                    edge_charge(t, w[f"v({net}{q})"], w[f"i(Vm{meter}{q})"], th, rising, T[k]))
        k = 2 if up else 3
        pts.setdefault((r.enable, up, "write"), []).append(
            edge_charge(t, w[f"v(we{q})"], w[f"i(Vme{q})"], th, up, T[k]))
    return pts


def cap_values(bench, th: Thresholds, corner: Corner, target: float) -> dict:
    """{(pin, rising): {state: capacitance at the target slew}} (Liberty units)."""
    out: dict = {}
    for (pin, rising, state), pts in cap_points(bench, th, corner).items():
        what = f"{bench.cell} {pin} {'rise' if rising else 'fall'}_capacitance ({state})"
        out.setdefault((pin, rising), {})[state] = interpolate_at(target, [p[0] for p in pts], [p[1] for p in pts],
                                                                  what)
    return out


def judge_caps(lib: Group, bench, corner: Corner) -> list[Figure]:
    """rise_capacitance and fall_capacitance of each input (the greatest over the states measured) and
    capacitance (the greater of the two) at the file's middle index_1 entry."""
    cell, r = bench.cell, latch_roles(bench.cell)
    th = Thresholds.of(lib, corner.vdd)
    idx = table(lib, cell, r.q, r.enable, "rising_edge", "cell_rise").index_1
    target = idx[len(idx) // 2]
    vals = cap_values(bench, th, corner, target)
    floor = CAP_FLOOR_PF / th.cap_pf
    figs = []
    for pin in (r.data, r.comp, r.enable):
        p = lib.one("cell", cell).one("pin", pin)
        rise, fall = (greatest(vals[(pin, up)].values()) for up in (True, False))
        both = greatest((rise, fall))
        for name, sim in (("rise_capacitance", rise), ("fall_capacitance", fall), ("capacitance", both)):
            tab = p.number(name)
            figs.append(Figure(cell, f"{pin} {name}", sim, tab, max(CAP_REL * abs(tab), floor), slew=target))
    return figs


# ----------------------------------------------------------------------------------------------------------
# Judging: the data arc
# ----------------------------------------------------------------------------------------------------------

def judge_data_arc(lib: Group, bench, corner: Corner) -> list[Figure]:
    """The data input's combinational arc to the true output at each point of DATA_POINTS, and its sense."""
    cell, r = bench.cell, latch_roles(bench.cell)
    th = Thresholds.of(lib, corner.vdd)
    tabs = {n: table(lib, cell, r.q, r.data, "combinational", n) for n in lib_mod.TABLES}
    sense = arc_group(lib, cell, r.q, r.data, "combinational").simple("timing_sense", required=True)
    w = bench.entries
    t = w["time"]
    figs, moves = [], []
    for x in bench.plan:
        if x.point is None:
            continue
        q, up = x.tag, x.d_rising
        k = 6 if up else 7
        _levels(cell, w, q, corner.vdd, 6)
        check_pair(cell, w, q, th, up, T[k])
        vd, y = w[f"v(d{q})"], w[f"v(q{q})"]
        v0 = at(t, y, T[k] - 1e-11)
        if min(abs(v0), abs(corner.vdd - v0)) > SETTLED_FRAC * corner.vdd:
            raise CheckError(f"{cell} instance {q}: the true output at {v0:.4g} V before the data edge at T[{k}] "
                             f"has not settled within {SETTLED_FRAC:.0%} of a rail")
        a, b = (level(at(t, y, s - 1e-11), corner.vdd) for s in (T[k], T[k + 1] if k == 6 else T_END_S))
        if a is None or b is None or a == b:
            raise CheckError(f"{cell} instance {q}: the true output did not move after the data edge at T[{k}]")
        moves.append(up == (b > a))
        x_slew = _transition(t, vd, th, up, T[k]) * 1e9 / th.time_ns
        load = x.load_pf / th.cap_pf
        d50 = cross(t, vd, th.vin_r if up else th.vin_f, up, T[k])
        y50 = cross(t, y, th.vout_r if up else th.vout_f, up, T[k])
        names = ("cell_rise", "rise_transition") if up else ("cell_fall", "fall_transition")
        p = x.point
        for n, sim in ((names[0], (y50 - d50) * 1e9), (names[1], _transition(t, y, th, up, T[k]) * 1e9)):
            tab = tabs[n].lookup(x_slew, load)
            figs.append(Figure(cell, f"{r.data}->{r.q} {n}@{p}", sim / th.time_ns, tab, time_limit(tab, th.time_ns),
                               x_slew, load))
    seen = "positive_unate" if all(moves) else "negative_unate" if not any(moves) else "non_unate"
    figs.append(_flag(cell, f"{r.data}->{r.q} timing_sense", seen == sense, f"seen {seen}, Liberty {sense}"))
    return figs


# ----------------------------------------------------------------------------------------------------------
# Judging: the leakage per state
# ----------------------------------------------------------------------------------------------------------

def leak_powers(bench, corner: Corner) -> list[tuple[dict, float]]:
    """(state, power in W) of every state of the leakage deck; CheckError when a state was not written or
    held, or its power had not settled."""
    cell, r = bench.cell, latch_roles(bench.cell)
    w, vdd = bench.leak, corner.vdd
    t = w["time"]
    t_end = t[-1]
    out = []
    for n, st in enumerate(bench.states):
        q = f"l{n}"
        pw = -vdd * w[f"i(Vdd_{q})"] + sum(w[f"v({net}{q})"] * w[f"i(Vm{m}{q})"]
                                           for net, m in (("we", "e"), ("d", "a"), ("db", "b")))
        want = {f"we{q}": st[r.enable], f"d{q}": st[r.data], f"db{q}": st[r.comp], f"q{q}": st[r.q],
                f"qb{q}": 1 - st[r.q]}
        for net, lev in want.items():
            v = at(t, w[f"v({net})"], t_end)
            if level(v, vdd) != lev:
                raise CheckError(f"{cell} leakage state {n} {st}: {net} reads {v:.4g} V, not a {lev}")
        last = _window_mean(t, pw, t_end - LEAK_WINDOW_S, t_end)
        before = _window_mean(t, pw, t_end - LEAK_SETTLE_S - LEAK_WINDOW_S, t_end - LEAK_SETTLE_S)
        if not abs(last - before) <= LEAK_SETTLED_REL * abs(last):
            raise CheckError(f"{cell} leakage state {n} {st}: the power has not settled ({before:.6g} W, then "
                             f"{last:.6g} W)")
        out.append((st, last))
    return out


def _window_mean(t, y, t0: float, t1: float) -> float:
    return integral(t, y, t0, t1) / (t1 - t0)


def judge_leakage(lib: Group, bench, corner: Corner) -> list[Figure]:
    """Each leakage_power group against the one state its `when` holds in; cell_leakage_power against the mean
    of the states."""
    cell = bench.cell
    th = Thresholds.of(lib, corner.vdd)
    lib_cell = lib.one("cell", cell)
    floor = POWER_FLOOR_PW / th.power_pw
    sims = [(st, p * 1e12 / th.power_pw) for st, p in leak_powers(bench, corner)]
    groups = lib_cell.sub("leakage_power")
    figs, used = [], []
    for g in groups:
        when = g.simple("when", required=True).strip('"')
        hits = [k for k, (st, _) in enumerate(sims) if evaluate(when, st)]
        if len(hits) != 1:
            raise CheckError(f"{cell}: leakage_power when {when!r} holds in {len(hits)} of the bench's states, "
                             "not one")
        used += hits
        tab = g.number("value")
        figs.append(Figure(cell, f"leakage[{when}]", sims[hits[0]][1], tab, max(POWER_REL * abs(tab), floor)))
    if len(set(used)) != len(used):
        raise CheckError(f"{cell}: two leakage_power groups hold in one state")
    missing = [st for k, (st, _) in enumerate(sims) if k not in used]
    if missing:
        raise CheckError(f"{cell}: no leakage_power group for the states {missing}")
    tab = lib_cell.number("cell_leakage_power")
    figs.append(Figure(cell, "cell_leakage_power (mean)", mean(p for _, p in sims), tab,
                       max(POWER_REL * abs(tab), floor)))
    return figs


def judge_entries(lib: Group, bench, corner: Corner) -> list[Figure]:
    return judge_caps(lib, bench, corner) + judge_data_arc(lib, bench, corner) + judge_leakage(lib, bench, corner)
