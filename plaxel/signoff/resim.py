"""Independent re-simulation of the Liberty figures: of each single-input logic cell its arc and every Liberty
entry type; of the other cells the entries named below.

A stimulus path apart from the characterizer's (plaxel.characterizer): no ideal shaped source, no .measure.
Each single-input logic cell is its own driver. At each point a PULSE ramp drives two stages of the cell
(their pins from plaxel.cells), the second loaded with a capacitor, then the cell under test through a 0 V
ammeter; the cell's output drives a real capacitor. The driver's capacitor scales with the cell's output
devices (the total width, w x m, of the schematic's devices on the output pin), so a resized cell sees the
same input slews. ngspice writes the waveforms (wrdata) and the figures are computed here with numpy: the
input's slew and the delay and output transition at the thresholds the Liberty file under test states, and the
pin charge between the input's slew thresholds. Held states (the input held low or high by the same driver
chain) give each state's supply power and the output level. Tie cells: an operating point of the cell alone
gives its output level and supply power; tap and fill: their supply power. Latch cells (plx_cfgbit): their
enable-to-output arc, setup and hold (plaxel.signoff.resim_latch, resim_probes; driven by the library's
inverter, their setup and hold probes run while a file is judged), input capacitances, leakage per state and
data-to-output arc (plaxel.signoff.resim_latch_entries). Multiplexers (logic cells of several inputs): their
slowest data arc and slowest select arc (with its complement's) in every sensitising state, the timing tables,
timing_sense and the function (plaxel.signoff.resim_mux, resim_mux_judge); switches (plx_tgsw): their arc
(timing tables, timing_sense, function) and three_state (plaxel.signoff.resim_switch); both driven by the
library's inverter. Not re-simulated: the multiplexers' other arcs, and the multiplexers' and the switch's
input capacitances and leakage.

Judged against the Liberty file:
- each time figure against its table interpolated at the measured slew and the load capacitor: within 5 %
  or 2 ps, whichever is larger (issue 2, item 8);
- capacitances within CAP_REL (floor CAP_FLOOR_PF); each state's leakage_power and cell_leakage_power (the
  mean of the states, as the kit writes it) within POWER_REL (floor POWER_FLOOR_PW);
- timing_sense against the direction the output moved after the input rose; the function against the
  output level in every held state (plaxel.signoff.logic.level, that corner's bounds).
The verdict takes the worst figure, the one furthest past its limit.
"""
from __future__ import annotations

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from plaxel import BUILD, REPO, CheckError
from plaxel.cells import CELLS, inputs, outputs
from plaxel.corners import Corner, SLOW, TYP
from plaxel.figures import greatest, mean
from plaxel.signoff import spice
from plaxel.signoff.logic import level
from plaxel.views import liberty as lib_mod
from plaxel.views.liberty import Group, evaluate, when_of

REL_LIMIT = 0.05            # 5 %: times
CAP_REL = 0.01              # 1 %: capacitances (at the characterizer's slew and load they agreed within 0.3 %)
ABS_LIMIT_NS = 0.002        # 2 ps
CAP_FLOOR_PF = 1e-5         # 10 aF
POWER_REL = 0.005           # 0.5 %: leakage (both sides hold the input at a rail; they agreed within 0.01 %)
POWER_FLOOR_PW = 0.01       # 10 fW: figures near zero (tap and fill, no devices, draw none)
SCHEMATICS = REPO / "schematics"

# Points of the bench: (capacitor on the driver's output in fF per um of the cell's output device width,
# load capacitor in pF; None: the tables' middle load index, where the input capacitance is characterized).
# For plx_inv_1 (1.78 um on Y) P1 puts 0.25 pF on the driver: a slow input into a light load, where an
# inverter's rise and fall delays differ most; P2, a fast input into a heavy load, where its rise and fall
# transitions differ most; P3, a middle input into the middle load index. Not a point:
# a fast input (under 0.04 ns) into a light load (under 0.01 pF), where every figure is under 40 ps and the
# 2 ps limit would be the larger one. There the real driver's waveform carries the cell's own Miller
# charge, which the characterizer's ideal source does not, and the output transitions came out 5-10 %
# (2-4 ps) above the tables at both corners.
POINTS = {"P1": (140.0, 0.03), "P2": (0.0, 0.25), "P3": (20.0, None)}
# The input capacitance: the pin charge at several driver capacitors (fF per um of output width, each with the
# middle load index), interpolated in the measured input slew to the slew at which the characterizer measures
# it (the file's middle index_1 entry). A two-stage cell's input charge grows with the input slew (its first
# stage switches within a slow edge, and its gate-drain charge counts twice): plx_buf_1's went from 2.8 to
# 3.6 fF over 0.12-0.36 ns at the slow corner, so the figures are compared at the same slew.
CAP_DRIVES = (6.0, 9.0, 13.0, 18.0, 25.0, 35.0)
T_RISE_S, T_FALL_S, PERIOD_S = 0.5e-9, 10.5e-9, 20e-9
RAMP_S = 50e-12
TMAX_S = 5e-12


class ResimMismatch(CheckError):
    """A Liberty figure is further from its re-simulation than the limit."""


@dataclass
class Figure:
    cell: str
    name: str           # e.g. "cell_rise@P1", "leakage[!A]", "capacitance"
    simulated: float
    table: float
    limit: float
    slew: float | None = None     # where a table was read (Liberty units)
    load: float | None = None
    note: str = ""                # for a figure that is not a number (timing_sense, function)

    @property
    def excess(self) -> float:
        """|simulated - table| / limit: over 1 fails."""
        return abs(self.simulated - self.table) / self.limit if self.limit > 0 else float("inf")

    @property
    def ok(self) -> bool:
        return self.excess <= 1.0 + 1e-12

    def __str__(self) -> str:
        if self.note:
            return f"{self.cell:10s} {self.name:28s} {self.note}  {'ok' if self.ok else 'FAIL'}"
        at_ = "" if self.slew is None else f"  (slew {self.slew:.4g}" + (
            ")" if self.load is None else f", load {self.load:.4g})")
        return (f"{self.cell:10s} {self.name:28s} sim {self.simulated:.6g}  table {self.table:.6g}  "
                f"limit {self.limit:.3g}  {'ok' if self.ok else 'FAIL'}{at_}")


def worst(figures: list[Figure]) -> Figure:
    """The figure furthest past (or nearest to) its limit."""
    if not figures:
        raise CheckError("no figures were compared")
    k = int(np.argmax([f.excess for f in figures]))
    return figures[k]


def time_limit(table: float, time_unit_ns: float) -> float:
    """5 % of the table value or 2 ps (in the file's time unit), whichever is larger."""
    return max(REL_LIMIT * abs(table), ABS_LIMIT_NS / time_unit_ns)


def _flag(cell: str, name: str, good: bool, note: str) -> Figure:
    """A figure that is not a number: 0 when it agrees, 1 otherwise, against a limit of 0.5."""
    return Figure(cell, name, 0.0 if good else 1.0, 0.0, 0.5, note=note)


# ----------------------------------------------------------------------------------------------------------
# Waveform arithmetic
# ----------------------------------------------------------------------------------------------------------

def cross(t: np.ndarray, v: np.ndarray, level_v: float, rising: bool, after: float) -> float:
    """First time after `after` that v crosses level_v in the given direction (linear between samples)."""
    k0 = int(np.searchsorted(t, after))
    a, b = v[k0:-1], v[k0 + 1:]
    hit = np.nonzero((a < level_v) & (b >= level_v))[0] if rising else np.nonzero((a > level_v) & (b <= level_v))[0]
    if hit.size == 0:
        way = "rising" if rising else "falling"
        raise CheckError(f"waveform never crosses {level_v:.4g} V {way} after {after:.3g} s")
    k = k0 + int(hit[0])
    return float(t[k] + (level_v - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k]))


def integral(t: np.ndarray, i: np.ndarray, t0: float, t1: float) -> float:
    """Trapezoidal integral of i from t0 to t1 (end points interpolated)."""
    m = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[m], [t1]))
    ii = np.concatenate(([np.interp(t0, t, i)], i[m], [np.interp(t1, t, i)]))
    return float(np.sum((ii[1:] + ii[:-1]) * np.diff(tt)) / 2)


def at(t: np.ndarray, v: np.ndarray, time: float) -> float:
    return float(np.interp(time, t, v))


# ----------------------------------------------------------------------------------------------------------
# What the bench reads from the cell: pins (plaxel.cells) and output device width (the schematic)
# ----------------------------------------------------------------------------------------------------------

def arc(cell: str) -> tuple[str, str]:
    """(input, output) of a single-input logic cell."""
    ins, outs = inputs(cell), outputs(cell)
    if len(ins) != 1 or len(outs) != 1:
        raise CheckError(f"{cell}: the bench re-simulates single-input, single-output logic cells "
                         f"({len(ins)} inputs, {len(outs)} outputs)")
    return ins[0], outs[0]


def output_width_um(cell: str, folder: Path = SCHEMATICS) -> float:
    """Total width (w x m, um) of the schematic's MOS devices with a drain or source on the cell's output."""
    from plaxel.signoff.pex import spice_value
    _, pin_out = arc(cell)
    path = Path(folder) / f"{cell}.cdl"
    sub = spice.read_subckt(path, cell)
    total = 0.0
    for line in spice.logical_lines(sub.text):
        words = line.split()
        if words[0][0].lower() != "x" or words[0][1:] not in sub.devices:
            continue
        params = {k.lower(): v for k, _, v in (w.partition("=") for w in words if "=" in w)}
        if pin_out in (words[1], words[3]):
            if "w" not in params:
                raise CheckError(f"{path}: device {words[0][1:]} has no w=")
            total += spice_value(params["w"]) * 1e6 * float(spice_value(params.get("m", "1")))
    if total <= 0:
        raise CheckError(f"{path}: no device drives {pin_out}")
    return total


def _mid_load_pf(corner: Corner) -> float:
    """The middle load index of the tables (the kit's indices with the characterizer's extra points), where
    the characterizer measures the input capacitance."""
    facts = lib_mod.kit_facts(corner)
    return facts.index_2[len(facts.index_2) // 2] * facts.cap_f * 1e12


def point_caps(cell: str, corner: Corner) -> dict[str, tuple[float, float]]:
    """{point: (driver capacitor, load capacitor)} in pF for one cell."""
    w = output_width_um(cell)
    mid = _mid_load_pf(corner)
    return {p: (k * w * 1e-3, mid if load is None else load) for p, (k, load) in POINTS.items()}


def cap_caps(cell: str, corner: Corner) -> list[tuple[float, float]]:
    """(driver capacitor, load capacitor) in pF of each input-capacitance instance of one cell."""
    w = output_width_um(cell)
    mid = _mid_load_pf(corner)
    return [(k * w * 1e-3, mid) for k in CAP_DRIVES]


# ----------------------------------------------------------------------------------------------------------
# The benches
# ----------------------------------------------------------------------------------------------------------

def _stage(sub: spice.Subckt, name: str, a: str, y: str, vdd_net: str) -> str:
    pin_in, pin_out = arc(sub.name)
    return sub.instance(name, {pin_in: a, pin_out: y, "VDD": vdd_net, "VSS": "vss"})


def logic_deck(cell: str, sub: spice.Subckt, corner: Corner) -> tuple[str, list[str], list[str]]:
    """The driver chains and the cell under test at each point, and the held input states."""
    vdd = corner.vdd
    caps = point_caps(cell, corner)
    lines = [spice.corner_lines(corner), sub.text,
             f"Vdd_drv vdrv 0 {vdd}", "Vss vss 0 0",
             f"Vin in 0 PULSE(0 {vdd} {T_RISE_S:.4e} {RAMP_S:.4e} {RAMP_S:.4e} "
             f"{T_FALL_S - T_RISE_S - RAMP_S:.4e} {PERIOD_S:.4e})"]
    cols = []
    for p, (c_drv, c_load) in caps.items():
        q = p.lower()
        lines += [_stage(sub, f"{q}d1", "in", f"{q}n1", "vdrv"),
                  _stage(sub, f"{q}d2", f"{q}n1", f"{q}n2", "vdrv"),
                  f"Vm{q} {q}n2 {q}a 0",
                  _stage(sub, f"{q}u", f"{q}a", f"{q}y", f"vdut{q}"),
                  f"Vdd_dut{q} vdut{q} 0 {vdd}",
                  f"Cl{q} {q}y 0 {c_load * 1e-12:.6e}"]
        if c_drv > 0:
            lines.append(f"Cd{q} {q}n2 0 {c_drv * 1e-12:.6e}")
        cols += [f"v({q}a)", f"v({q}y)"]
    for n, (c_drv, c_load) in enumerate(cap_caps(cell, corner)):
        q = f"k{n}"
        lines += [_stage(sub, f"{q}d1", "in", f"{q}n1", "vdrv"),
                  _stage(sub, f"{q}d2", f"{q}n1", f"{q}n2", "vdrv"),
                  f"Cd{q} {q}n2 0 {c_drv * 1e-12:.6e}",
                  f"Vm{q} {q}n2 {q}a 0",
                  _stage(sub, f"{q}u", f"{q}a", f"{q}y", f"vdut{q}"),
                  f"Vdd_dut{q} vdut{q} 0 {vdd}",
                  f"Cl{q} {q}y 0 {c_load * 1e-12:.6e}"]
        cols += [f"v({q}a)", f"i(Vm{q})"]
    prints = []
    for state, lev in (("lo", 0.0), ("hi", vdd)):
        lines += [f"Vh{state} h{state}in 0 {lev}",
                  _stage(sub, f"h{state}d1", f"h{state}in", f"h{state}n1", "vdrv"),
                  _stage(sub, f"h{state}d2", f"h{state}n1", f"h{state}n2", "vdrv"),
                  f"Vmh{state} h{state}n2 h{state}a 0",
                  _stage(sub, f"h{state}u", f"h{state}a", f"h{state}y", f"vduth{state}"),
                  f"Vdd_h{state} vduth{state} 0 {vdd}"]
        prints += [f"let pw_{state} = -{vdd}*i(Vdd_h{state}) + v(h{state}a)*i(Vmh{state})",
                   f"let va_{state} = v(h{state}a)", f"let vy_{state} = v(h{state}y)"]
    lines += spice.tran_lines(PERIOD_S, TMAX_S, cols,
                              then=("op", *prints, "print " + " ".join(p.split()[1] for p in prints)))
    return "\n".join(lines) + "\n", cols, [p.split()[1] for p in prints]


def dc_deck(subs: dict[str, spice.Subckt], corner: Corner) -> tuple[str, list[str]]:
    """Tie, tap and fill cells alone, each on its own supply: supply power, and each output's level."""
    vdd = corner.vdd
    lines = [spice.corner_lines(corner)] + [s.text for s in subs.values()]
    prints = []
    for name, sub in subs.items():
        nets = {"VDD": f"vsup_{name}", "VSS": "vss"}
        for p in outputs(name):
            nets[p] = f"o_{name}_{p}"
            prints.append(f"let v_{name}_{p} = v(o_{name}_{p})")
        lines += [f"Vdd_{name} vsup_{name} 0 {vdd}", sub.instance(f"o_{name}", nets)]
        prints.append(f"let pw_{name} = -{vdd}*i(Vdd_{name})")
    lines += ["Vss vss 0 0", ".control", "op", *prints, "print " + " ".join(p.split()[1] for p in prints), ".endc"]
    return "\n".join(lines) + "\n", [p.split()[1] for p in prints]


def simulate(netlists: dict[str, Path], corner: Corner, run_dir: Path, cells=None, workers: int | None = None
             ) -> dict:
    """Run the benches of the given cells (default: every cell of netlists) in parallel, one deck a logic
    cell and one for the rest; {cell: {column or figure name: value}} (waveforms under 'time' and columns)."""
    cells = list(cells or netlists)
    missing = [c for c in cells if c not in netlists]
    if missing:
        raise CheckError(f"no extracted netlist for {missing}")
    from plaxel.signoff import resim_latch, resim_mux, resim_switch
    subs = {c: spice.read_subckt(netlists[c], c) for c in cells}
    benches = {c: m for c in cells for m in (resim_mux, resim_switch) if m.handles(c)}
    logic = [c for c in cells if CELLS[c].KIND == "logic" and c not in benches]
    latches = [c for c in cells if CELLS[c].KIND == "latch"]
    benches.update({c: resim_latch for c in latches})
    others = {c: subs[c] for c in cells if c not in logic and c not in benches}
    workers = workers or max(1, os.cpu_count() or 1)
    jobs, meta = [], []
    for c in logic:
        body, cols, measures = logic_deck(c, subs[c], corner)
        jobs.append((Path(run_dir) / c, f"resim {c} {corner.name}", body, measures, corner))
        meta.append((c, cols))
    for c, module in benches.items():  # resim_latch, resim_mux, resim_switch: their decks and benches
        cell_jobs, done = module.simulate(c, netlists, corner, run_dir, workers)
        jobs += cell_jobs
        meta += [(c, done)] + [(c, None)] * (len(cell_jobs) - 1)
    if others:
        body, measures = dc_deck(others, corner)
        jobs.append((Path(run_dir) / "dc", f"resim dc {corner.name}", body, measures, corner))
        meta.append((None, None))
    results = spice.run_decks(jobs, workers)
    out: dict = {}
    for (c, cols), res, job in zip(meta, results, jobs):
        if c is None:
            for name in others:
                out[name] = {"pw": res[f"pw_{name}"], **{f"v_{p}": res[f"v_{name}_{p}"] for p in outputs(name)}}
        elif c in benches:
            if cols is not None:
                out[c] = cols(res)
        else:
            waves = spice.read_wrdata(Path(job[0]) / "waves.txt", cols)
            waves.update(res)
            out[c] = waves
    return out


# ----------------------------------------------------------------------------------------------------------
# Judging a Liberty file against the benches
# ----------------------------------------------------------------------------------------------------------

@dataclass
class Thresholds:
    vin_r: float
    vin_f: float
    vout_r: float
    vout_f: float
    lo_r: float
    hi_r: float
    lo_f: float
    hi_f: float
    derate: float
    time_ns: float       # the file's time unit in ns
    cap_pf: float        # the file's capacitance unit in pF
    power_pw: float      # the file's leakage power unit in pW

    @classmethod
    def of(cls, lib: Group, vdd: float) -> "Thresholds":
        def pct(n):
            return lib.number(n) / 100 * vdd
        f = lib_mod.floors(lib)
        return cls(pct("input_threshold_pct_rise"), pct("input_threshold_pct_fall"),
                   pct("output_threshold_pct_rise"), pct("output_threshold_pct_fall"),
                   pct("slew_lower_threshold_pct_rise"), pct("slew_upper_threshold_pct_rise"),
                   pct("slew_lower_threshold_pct_fall"), pct("slew_upper_threshold_pct_fall"),
                   lib.number("slew_derate_from_library"),
                   lib_mod.TIME_FLOOR_NS / f["time"], lib_mod.CAP_FLOOR_PF / f["cap"],
                   lib_mod.POWER_FLOOR_PW / f["power"])


def _power_figures(cell: str, lib_cell: Group, sim: dict[str, float], th: Thresholds) -> list[Figure]:
    """Each state's leakage_power and cell_leakage_power (the mean of the states) against the bench."""
    floor = POWER_FLOOR_PW / th.power_pw
    figs = []
    if inputs(cell):
        table = {g.simple("when", required=True): g.number("value") for g in lib_cell.sub("leakage_power")}
        if sorted(table) != sorted(sim):
            raise CheckError(f"{cell}: leakage states {sorted(table)} in Liberty, {sorted(sim)} simulated")
        for when in sorted(sim):
            figs.append(Figure(cell, f"leakage[{when}]", sim[when], table[when],
                               max(POWER_REL * abs(table[when]), floor)))
    tab = lib_cell.number("cell_leakage_power")
    figs.append(Figure(cell, "cell_leakage_power (mean)", mean(sim.values()), tab, max(POWER_REL * abs(tab), floor)))
    return figs


def pin_caps(t: np.ndarray, va: np.ndarray, im: np.ndarray, th: Thresholds) -> tuple[float, float, float, float]:
    """(rise slew, rise capacitance, fall slew, fall capacitance) of one input waveform and its pin current:
    the pin charge between the slew thresholds of each edge over that voltage step (Liberty units)."""
    a_lo = cross(t, va, th.lo_r, True, T_RISE_S)
    a_hi = cross(t, va, th.hi_r, True, a_lo)
    b_hi = cross(t, va, th.hi_f, False, T_FALL_S)
    b_lo = cross(t, va, th.lo_f, False, b_hi)
    cr = abs(integral(t, im, a_lo, a_hi)) / (th.hi_r - th.lo_r) * 1e12 / th.cap_pf
    cf = abs(integral(t, im, b_hi, b_lo)) / (th.hi_f - th.lo_f) * 1e12 / th.cap_pf
    to_unit = 1e9 / th.time_ns / th.derate
    return (a_hi - a_lo) * to_unit, cr, (b_lo - b_hi) * to_unit, cf


def interpolate_at(x: float, xs: list[float], ys: list[float], what: str) -> float:
    """ys at x, linear in xs between the two points that bracket x; CheckError when none do."""
    pts = sorted(zip(xs, ys))
    for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
        if x0 <= x <= x1 and x1 > x0:
            return y0 + (x - x0) / (x1 - x0) * (y1 - y0)
    raise CheckError(f"{what}: the bench's slews {[round(p[0], 4) for p in pts]} do not bracket {x}")


def _cap_figures(lib: Group, cell: str, waves: dict, corner: Corner, th: Thresholds, table) -> list[Figure]:
    """rise_capacitance, fall_capacitance and capacitance (the greater) at the characterizer's slew (the file's
    middle index_1 entry), interpolated between the bench's instances."""
    pin_in, _ = arc(cell)
    t = waves["time"]
    target = table.index_1[len(table.index_1) // 2]
    rs, rc, fs, fc = [], [], [], []
    for n in range(len(CAP_DRIVES)):
        sr, cr, sf, cf = pin_caps(t, waves[f"v(k{n}a)"], waves[f"i(Vmk{n})"], th)
        rs.append(sr), rc.append(cr), fs.append(sf), fc.append(cf)
    cr = interpolate_at(target, rs, rc, f"{cell} rise_capacitance")
    cf = interpolate_at(target, fs, fc, f"{cell} fall_capacitance")
    pin = lib.one("cell", cell).one("pin", pin_in)
    floor = CAP_FLOOR_PF / th.cap_pf
    figs = []
    for name, sim in (("rise_capacitance", cr), ("fall_capacitance", cf), ("capacitance", greatest((cr, cf)))):
        tab = pin.number(name)
        figs.append(Figure(cell, name, sim, tab, max(CAP_REL * abs(tab), floor), slew=target, load=None))
    return figs


def judge_logic(lib: Group, cell: str, waves: dict, corner: Corner) -> list[Figure]:
    th = Thresholds.of(lib, corner.vdd)
    pin_in, pin_out = arc(cell)
    t = waves["time"]
    figs: list[Figure] = []
    lib_cell = lib.one("cell", cell)
    tables = {n: lib_mod.timing_table(lib, cell, pin_out, pin_in, n) for n in lib_mod.TABLES}
    sense = lib_mod.timing_sense(lib, cell, pin_out, pin_in)
    vdd = corner.vdd
    for p, (c_drv, c_load) in point_caps(cell, corner).items():
        q = p.lower()
        va, vy = waves[f"v({q}a)"], waves[f"v({q}y)"]
        load = c_load / th.cap_pf
        # Input rising edge (the driver chain follows the ramp: the cell's input rises).
        a_lo = cross(t, va, th.lo_r, True, T_RISE_S)
        a_hi = cross(t, va, th.hi_r, True, a_lo)
        a50 = cross(t, va, th.vin_r, True, T_RISE_S)
        slew_r = (a_hi - a_lo) / th.derate
        # Direction of the output after the input rises: the sense.
        y_before, y_after = at(t, vy, T_RISE_S), at(t, vy, T_FALL_S - 1e-10)
        seen = ("negative_unate" if y_after < y_before - 0.5 * vdd else
                "positive_unate" if y_after > y_before + 0.5 * vdd else "non_unate")
        figs.append(_flag(cell, f"timing_sense@{p}", seen == sense, f"seen {seen}, Liberty {sense}"))
        out_rising_first = seen == "positive_unate"
        y50 = cross(t, vy, th.vout_r if out_rising_first else th.vout_f, out_rising_first, T_RISE_S)
        lo, hi = (th.lo_r, th.hi_r) if out_rising_first else (th.hi_f, th.lo_f)
        y1 = cross(t, vy, lo, out_rising_first, T_RISE_S)
        y2 = cross(t, vy, hi, out_rising_first, y1)
        d_name, tr_name = ("cell_rise", "rise_transition") if out_rising_first else ("cell_fall", "fall_transition")
        for name, sim, slew in ((d_name, (y50 - a50) * 1e9, slew_r), (tr_name, (y2 - y1) / th.derate * 1e9, slew_r)):
            x = slew * 1e9 / th.time_ns
            tab = tables[name].lookup(x, load)
            figs.append(Figure(cell, f"{name}@{p}", sim / th.time_ns, tab, time_limit(tab, th.time_ns), x, load))
        # Input falling edge.
        b_hi = cross(t, va, th.hi_f, False, T_FALL_S)
        b_lo = cross(t, va, th.lo_f, False, b_hi)
        b50 = cross(t, va, th.vin_f, False, T_FALL_S)
        slew_f = (b_lo - b_hi) / th.derate
        rising = not out_rising_first
        z50 = cross(t, vy, th.vout_r if rising else th.vout_f, rising, T_FALL_S)
        lo, hi = (th.lo_r, th.hi_r) if rising else (th.hi_f, th.lo_f)
        z1 = cross(t, vy, lo, rising, T_FALL_S)
        z2 = cross(t, vy, hi, rising, z1)
        d_name, tr_name = ("cell_rise", "rise_transition") if rising else ("cell_fall", "fall_transition")
        for name, sim, slew in ((d_name, (z50 - b50) * 1e9, slew_f), (tr_name, (z2 - z1) / th.derate * 1e9, slew_f)):
            x = slew * 1e9 / th.time_ns
            tab = tables[name].lookup(x, load)
            figs.append(Figure(cell, f"{name}@{p}", sim / th.time_ns, tab, time_limit(tab, th.time_ns), x, load))
    figs += _cap_figures(lib, cell, waves, corner, th, tables["cell_rise"])
    # Held states: the function against the output level, and the supply power.
    func = lib_cell.one("pin", pin_out).simple("function", required=True).strip('"')
    power = {}
    for state, bit in (("lo", 0), ("hi", 1)):
        va, vy = waves[f"va_{state}"], waves[f"vy_{state}"]
        if level(va, vdd) != bit:
            raise CheckError(f"{cell}: the held input reads {va:.4g} V, not {bit}")
        want, got = evaluate(func, {pin_in: bit}), level(vy, vdd)
        figs.append(_flag(cell, f"function[{when_of([pin_in], [bit])}]", got == want,
                          f"{pin_out} = {vy:.4g} V reads {got}, Liberty {func!r} states {want}"))
        power[when_of([pin_in], [bit])] = waves[f"pw_{state}"] * 1e12 / th.power_pw
    return figs + _power_figures(cell, lib_cell, power, th)


def judge_dc(lib: Group, cell: str, res: dict, corner: Corner) -> list[Figure]:
    """Tie cells: each output's level against its constant function; every cell: its supply power."""
    th = Thresholds.of(lib, corner.vdd)
    lib_cell = lib.one("cell", cell)
    figs = []
    for p in outputs(cell):
        func = lib_cell.one("pin", p).simple("function", required=True).strip('"')
        v = res[f"v_{p}"]
        want, got = evaluate(func, {}), level(v, corner.vdd)
        figs.append(_flag(cell, f"function[{p}]", got == want, f"{p} = {v:.4g} V reads {got}, Liberty {func!r}"))
    return figs + _power_figures(cell, lib_cell, {"": res["pw"] * 1e12 / th.power_pw}, th)


def judge(lib: Group, waves: dict, corner: Corner) -> list[Figure]:
    """Every re-simulated figure beside its Liberty value, for every cell the benches ran."""
    figs: list[Figure] = []
    from plaxel.signoff.resim_latch import judge_latch
    from plaxel.signoff import resim_mux, resim_switch
    from plaxel.signoff.resim_mux_judge import judge_mux
    for cell in sorted(waves):
        if resim_mux.handles(cell):
            figs += judge_mux(lib, waves[cell], corner)
        elif resim_switch.handles(cell):
            figs += resim_switch.judge_switch(lib, waves[cell], corner)
        elif CELLS[cell].KIND == "logic":
            figs += judge_logic(lib, cell, waves[cell], corner)
        elif CELLS[cell].KIND == "latch":
            figs += judge_latch(lib, waves[cell], corner)
        else:
            figs += judge_dc(lib, cell, waves[cell], corner)
    return figs


def check(lib_path: Path, waves: dict, corner: Corner) -> list[Figure]:
    """Judge one Liberty file; ResimMismatch naming the worst figure when any is past its limit."""
    figs = judge(lib_mod.read(lib_path), waves, corner)
    w = worst(figs)
    if not w.ok:
        bad = "\n".join(str(f) for f in figs if not f.ok)
        raise ResimMismatch(f"{Path(lib_path).name}: worst {w.cell} {w.name} ({w.excess:.2f} x limit)\n{bad}")
    return figs


def summary(figs: list[Figure]) -> str:
    """The worst figure of each cell, and how far it is within its limit."""
    rows = []
    for cell in sorted({f.cell for f in figs}):
        w = worst([f for f in figs if f.cell == cell])
        rows.append(f"  {cell:12s} worst {w.name:28s} {w.excess:5.2f} x limit  "
                    f"{'ok' if w.ok else 'FAIL'}  ({sum(f.cell == cell for f in figs)} figures)")
    return "\n".join(rows)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m plaxel.signoff.resim", description=__doc__.splitlines()[0])
    ap.add_argument("--views", type=Path, required=True, help="folder with plaxel_<corner>.lib")
    ap.add_argument("--run", type=Path, default=BUILD / "runs" / "resim")
    ap.add_argument("--gds", type=Path, default=None, help="folder with <cell>.gds (default: build them)")
    ap.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH",
                    help="an extracted netlist (with well ports) to use instead of extracting (one for every cell re-simulated)")
    ap.add_argument("--cell", action="append", default=None, metavar="CELL",
                    help="re-simulate only this cell (repeatable; default: every cell of plaxel.cells)")
    ap.add_argument("--workers", type=int, default=None,
                    help="parallel ngspice runs, one thread each (default: os.cpu_count())")
    args = ap.parse_args(argv)
    cells = args.cell or sorted(CELLS)
    try:
        unknown = sorted(set(cells) - set(CELLS))
        if unknown:
            raise CheckError(f"no cell {unknown} in plaxel.cells")
        from plaxel.characterizer.run import netlists_for
        from plaxel.signoff.resim_latch import driver_cell
        from plaxel.signoff import resim_mux, resim_switch
        driven = [c for c in cells if CELLS[c].KIND == "latch" or resim_mux.handles(c) or resim_switch.handles(c)]
        need = sorted(set(cells) | ({driver_cell()} if driven else set()))
        netlists = netlists_for(args.netlist, args.gds, args.run, need)
        if not set(need) <= set(netlists):
            raise CheckError(f"netlists for {sorted(netlists)}; the cells to re-simulate (and the driver of a "
                             f"latch, multiplexer or switch) are {need}")
    except CheckError as exc:
        print(f"FAIL {exc}", file=sys.stderr)
        return 1
    failed = False
    for corner in (TYP, SLOW):
        path = lib_mod.liberty_path(args.views, corner)
        try:
            waves = simulate(netlists, corner, args.run / corner.name, cells, args.workers)
            figs = check(path, waves, corner)
            print(f"{path.name}: {len(figs)} figures within their limits")
            print(summary(figs))
            from plaxel.signoff.resim_switch import report_lines
            for line in report_lines(path, waves, corner):
                print(line)
        except CheckError as exc:
            failed = True
            print(f"FAIL {exc}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
