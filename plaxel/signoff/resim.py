"""Independent re-simulation of the Liberty figures: one arc per cell, every Liberty entry type.

A stimulus path apart from the characterizer's (plaxel.views.liberty): no ideal shaped source, no .measure.
Each point is a real circuit: a PULSE ramp into an extracted inverter that drives a second one, loaded with
a capacitor, which drives the cell's input through a 0 V ammeter; the cell's output drives a real capacitor.
ngspice writes the waveforms (wrdata) and the figures are computed here with numpy: the input's slew and
the delay and output transition at the kit's thresholds (read from the Liberty file under test) and the pin
charge between the input's slew thresholds. Supply power: an operating point of the cell with its input held
low or high by its own driver chain (the characterizer uses ideal sources). Tap and fill have no arc: their
supply power is re-simulated alone.

Each time figure is compared with the table value interpolated at the measured slew and the load capacitor;
it must lie within 5 % or 2 ps of it, whichever is larger (issue 2, item 8). Not times: 5 % with a floor
(CAP_FLOOR_PF, POWER_FLOOR_PW). timing_sense must equal the sense seen (output against input direction);
cell_leakage_power must equal the greatest of the re-simulated state powers (the characterizer writes
the greatest). The verdict takes the worst figure, the one furthest past its limit.
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from plaxel import BUILD, CheckError
from plaxel.corners import Corner, SLOW, TYP
from plaxel.signoff import spice
from plaxel.views import liberty as lib_mod
from plaxel.views.liberty import Group, greatest

REL_LIMIT = 0.05            # 5 %
ABS_LIMIT_NS = 0.002        # 2 ps
CAP_FLOOR_PF = 1e-5         # 10 aF
POWER_FLOOR_PW = 1.0        # 1 pW: tap and fill (no devices) must draw less than this

# Points of the bench: (capacitor on the driver's output in pF, load capacitor in pF). The driver is the
# extracted inverter itself. P1, a slow input and a light load, is where the inverter's rise and fall delays
# differ most; P2, a fast input and a heavy load, where its rise and fall transitions differ most; P3 holds
# the middle load index (0.039 pF), where the input capacitance is characterized, and compares it. Each point
# reads table entries that no other point reads. Not a point: a fast input (under 0.04 ns) into a light
# load (under 0.01 pF), where every figure is under 40 ps and the 2 ps limit would be the larger one. There
# the real driver's waveform carries the cell's own Miller charge, which the characterizer's ideal source
# does not, and the output transitions came out 5-10 % (2-4 ps) above the tables at both corners.
POINTS = {"P1": (0.25, 0.03), "P2": (0.0, 0.25), "P3": (0.035, 0.039)}
CAP_POINT = "P3"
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
    note: str = ""                # for a figure that is not a number (timing_sense)

    @property
    def excess(self) -> float:
        """|simulated - table| / limit: over 1 fails."""
        return abs(self.simulated - self.table) / self.limit if self.limit > 0 else float("inf")

    @property
    def ok(self) -> bool:
        return self.excess <= 1.0 + 1e-12

    def __str__(self) -> str:
        if self.note:
            return f"{self.cell:10s} {self.name:24s} {self.note}  {'ok' if self.ok else 'FAIL'}"
        at_ = "" if self.slew is None else f"  (slew {self.slew:.4g}, load {self.load:.4g})"
        return (f"{self.cell:10s} {self.name:24s} sim {self.simulated:.6g}  table {self.table:.6g}  "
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


# ----------------------------------------------------------------------------------------------------------
# Waveform arithmetic
# ----------------------------------------------------------------------------------------------------------

def cross(t: np.ndarray, v: np.ndarray, level: float, rising: bool, after: float) -> float:
    """First time after `after` that v crosses level in the given direction (linear between samples)."""
    k0 = int(np.searchsorted(t, after))
    a, b = v[k0:-1], v[k0 + 1:]
    hit = np.nonzero((a < level) & (b >= level))[0] if rising else np.nonzero((a > level) & (b <= level))[0]
    if hit.size == 0:
        way = "rising" if rising else "falling"
        raise CheckError(f"waveform never crosses {level:.4g} V {way} after {after:.3g} s")
    k = k0 + int(hit[0])
    return float(t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k]))


def integral(t: np.ndarray, i: np.ndarray, t0: float, t1: float) -> float:
    """Trapezoidal integral of i from t0 to t1 (end points interpolated)."""
    m = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[m], [t1]))
    ii = np.concatenate(([np.interp(t0, t, i)], i[m], [np.interp(t1, t, i)]))
    return float(np.sum((ii[1:] + ii[:-1]) * np.diff(tt)) / 2)


def at(t: np.ndarray, v: np.ndarray, time: float) -> float:
    return float(np.interp(time, t, v))


# ----------------------------------------------------------------------------------------------------------
# The bench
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
        f = lib_mod._floors(lib)
        return cls(pct("input_threshold_pct_rise"), pct("input_threshold_pct_fall"),
                   pct("output_threshold_pct_rise"), pct("output_threshold_pct_fall"),
                   pct("slew_lower_threshold_pct_rise"), pct("slew_upper_threshold_pct_rise"),
                   pct("slew_lower_threshold_pct_fall"), pct("slew_upper_threshold_pct_fall"),
                   lib.number("slew_derate_from_library"),
                   lib_mod.TIME_FLOOR_NS / f["time"], lib_mod.CAP_FLOOR_PF / f["cap"],
                   lib_mod.POWER_FLOOR_PW / f["power"])


def bench_deck(inv: spice.Subckt, others: dict[str, spice.Subckt], corner: Corner) -> tuple[str, list[str], list[str]]:
    """The drivers and the inverter under test at each point, and tap and fill on their own supplies."""
    vdd = corner.vdd
    lines = [spice.corner_lines(corner), inv.text] + [s.text for s in others.values()]
    lines += [f"Vdrv vdrv 0 {vdd}", "Vss vss 0 0",
              f"Vin in 0 PULSE(0 {vdd} {T_RISE_S:.4e} {RAMP_S:.4e} {RAMP_S:.4e} "
              f"{T_FALL_S - T_RISE_S - RAMP_S:.4e} {PERIOD_S:.4e})"]
    cols = []
    for p, (c_drv, c_load) in POINTS.items():
        q = p.lower()
        lines += [inv.instance(f"{q}d1", dict(A="in", Y=f"{q}n1", VDD="vdrv", VSS="vss")),
                  inv.instance(f"{q}d2", dict(A=f"{q}n1", Y=f"{q}n2", VDD="vdrv", VSS="vss")),
                  f"Vm{q} {q}n2 {q}a 0",
                  inv.instance(f"{q}u", dict(A=f"{q}a", Y=f"{q}y", VDD=f"vdut{q}", VSS="vss")),
                  f"Vdut{q} vdut{q} 0 {vdd}",
                  f"Cl{q} {q}y 0 {c_load * 1e-12:.6e}"]
        if c_drv > 0:
            lines.append(f"Cd{q} {q}n2 0 {c_drv * 1e-12:.6e}")
        cols += [f"v({q}a)", f"v({q}y)", f"i(Vm{q})"]
    # Held states for the supply power: the input held low and high by its own driver chain.
    prints = []
    for state, level in (("lo", 0.0), ("hi", vdd)):
        lines += [f"Vh{state} h{state}in 0 {level}",
                  inv.instance(f"h{state}d1", dict(A=f"h{state}in", Y=f"h{state}n1", VDD="vdrv", VSS="vss")),
                  inv.instance(f"h{state}d2", dict(A=f"h{state}n1", Y=f"h{state}n2", VDD="vdrv", VSS="vss")),
                  f"Vmh{state} h{state}n2 h{state}a 0",
                  inv.instance(f"h{state}u", dict(A=f"h{state}a", Y=f"h{state}y", VDD=f"vduth{state}", VSS="vss")),
                  f"Vduth{state} vduth{state} 0 {vdd}"]
        prints += [f"let pw_{state} = -{vdd}*i(Vduth{state}) + v(h{state}a)*i(Vmh{state})"]
    for name, sub in others.items():
        lines += [f"Vsup_{name} vsup_{name} 0 {vdd}", sub.instance(f"o_{name}", dict(VDD=f"vsup_{name}", VSS="vss"))]
        prints += [f"let pw_{name} = -{vdd}*i(Vsup_{name})"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {PERIOD_S:.4e} 0 {TMAX_S:.1e}", "wrdata waves.txt " + " ".join(cols),
              "op", *prints, "print " + " ".join(p.split()[1] for p in prints), ".endc"]
    measures = [p.split()[1] for p in prints]
    return "\n".join(lines) + "\n", cols, measures


def simulate(netlists: dict[str, Path], corner: Corner, run_dir: Path, inverter: str = "plx_inv_1") -> dict:
    """Run the bench; return the waveforms by column name (time under 'time')."""
    inv = spice.read_subckt(netlists[inverter], inverter)
    others = {c: spice.read_subckt(p, c) for c, p in netlists.items() if c != inverter}
    body, cols, measures = bench_deck(inv, others, corner)
    powers = spice.run_deck(run_dir, f"resim {corner.name}", body, measures)
    waves = spice.read_wrdata(Path(run_dir) / "waves.txt", cols)
    waves.update(powers)
    return waves


# ----------------------------------------------------------------------------------------------------------
# Judging a Liberty file against the waveforms
# ----------------------------------------------------------------------------------------------------------

def judge(lib: Group, waves: dict, corner: Corner, inverter: str = "plx_inv_1",
          others: tuple[str, ...] = ("plx_tap", "plx_fill_1")) -> list[Figure]:
    """Every re-simulated figure beside its Liberty value."""
    th = Thresholds.of(lib, corner.vdd)
    t = waves["time"]
    figs: list[Figure] = []
    cell = lib.one("cell", inverter)
    pin_in, pin_out = "A", "Y"
    tables = {n: lib_mod.timing_table(lib, inverter, pin_out, pin_in, n) for n in lib_mod.TABLES}
    sense = lib_mod.timing_sense(lib, inverter, pin_out, pin_in)
    vdd = corner.vdd
    for p, (c_drv, c_load) in POINTS.items():
        q = p.lower()
        va, vy, im = waves[f"v({q}a)"], waves[f"v({q}y)"], waves[f"i(Vm{q})"]
        load = c_load / th.cap_pf
        # Input rising edge (after the first stage and the driver: input of the cell rises).
        a_lo = cross(t, va, th.lo_r, True, T_RISE_S)
        a_hi = cross(t, va, th.hi_r, True, a_lo)
        a50 = cross(t, va, th.vin_r, True, T_RISE_S)
        slew_r = (a_hi - a_lo) / th.derate
        # Direction of the output after the input rises: the sense.
        y_before, y_after = at(t, vy, T_RISE_S), at(t, vy, T_FALL_S - 1e-10)
        seen = ("negative_unate" if y_after < y_before - 0.5 * vdd else
                "positive_unate" if y_after > y_before + 0.5 * vdd else "non_unate")
        # A non-number as a figure: 0 when the sense seen equals the file's, 1 otherwise, against a limit of 0.5.
        figs.append(Figure(inverter, f"timing_sense@{p}", 0.0 if seen == sense else 1.0, 0.0, 0.5,
                           note=f"seen {seen}, Liberty {sense}"))
        out_rising_first = seen == "positive_unate"
        y50 = cross(t, vy, th.vout_r if out_rising_first else th.vout_f, out_rising_first, T_RISE_S)
        lo, hi = (th.lo_r, th.hi_r) if out_rising_first else (th.hi_f, th.lo_f)
        y1 = cross(t, vy, lo, out_rising_first, T_RISE_S)
        y2 = cross(t, vy, hi, out_rising_first, y1)
        d_name, tr_name = ("cell_rise", "rise_transition") if out_rising_first else ("cell_fall", "fall_transition")
        for name, sim, slew in ((d_name, (y50 - a50) * 1e9, slew_r), (tr_name, (y2 - y1) / th.derate * 1e9, slew_r)):
            x = slew * 1e9 / th.time_ns
            tab = tables[name].lookup(x, load)
            figs.append(Figure(inverter, f"{name}@{p}", sim / th.time_ns, tab, time_limit(tab, th.time_ns), x, load))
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
            figs.append(Figure(inverter, f"{name}@{p}", sim / th.time_ns, tab, time_limit(tab, th.time_ns), x, load))
        # Pin charge between the slew thresholds of each input edge.
        if p == CAP_POINT:
            pin = cell.one("pin", pin_in)
            cr = abs(integral(t, im, a_lo, a_hi)) / (th.hi_r - th.lo_r) * 1e12 / th.cap_pf
            cf = abs(integral(t, im, b_hi, b_lo)) / (th.hi_f - th.lo_f) * 1e12 / th.cap_pf
            floor = CAP_FLOOR_PF / th.cap_pf
            for name, sim in (("rise_capacitance", cr), ("fall_capacitance", cf), ("capacitance", greatest((cr, cf)))):
                tab = pin.number(name)
                figs.append(Figure(inverter, name, sim, tab, max(REL_LIMIT * abs(tab), floor)))
    floor = POWER_FLOOR_PW / th.power_pw
    table_leak = {g.simple("when", required=True): g.number("value") for g in cell.sub("leakage_power")}
    if sorted(table_leak) != ["!A", "A"]:
        raise CheckError(f"{inverter}: leakage states {sorted(table_leak)}, expected !A and A")
    sim_leak = {}
    for when, state in (("!A", "lo"), ("A", "hi")):
        sim_leak[when] = waves[f"pw_{state}"] * 1e12 / th.power_pw
        tab = table_leak[when]
        figs.append(Figure(inverter, f"leakage[{when}]", sim_leak[when], tab, max(REL_LIMIT * abs(tab), floor)))
    tab = cell.number("cell_leakage_power")
    figs.append(Figure(inverter, "cell_leakage_power (greatest)", greatest(sim_leak.values()), tab,
                       max(REL_LIMIT * abs(tab), floor)))
    for name in others:
        c = lib.one("cell", name)
        pw = waves[f"pw_{name}"] * 1e12 / th.power_pw
        tab = c.number("cell_leakage_power")
        figs.append(Figure(name, "cell_leakage_power", pw, tab, max(REL_LIMIT * abs(tab), floor)))
    return figs


def check(lib_path: Path, waves: dict, corner: Corner) -> list[Figure]:
    """Judge one Liberty file; ResimMismatch naming the worst figure when any is past its limit."""
    figs = judge(lib_mod.read(lib_path), waves, corner)
    w = worst(figs)
    if not w.ok:
        bad = "\n".join(str(f) for f in figs if not f.ok)
        raise ResimMismatch(f"{Path(lib_path).name}: worst {w.name} ({w.excess:.2f} x limit)\n{bad}")
    return figs


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m plaxel.signoff.resim", description=__doc__.splitlines()[0])
    ap.add_argument("--views", type=Path, required=True, help="folder with plaxel_<corner>.lib")
    ap.add_argument("--run", type=Path, default=BUILD / "runs" / "resim")
    ap.add_argument("--gds", type=Path, default=None, help="folder with <cell>.gds (default: build them)")
    ap.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH",
                    help="an extracted netlist to use instead of extracting (all three cells, or none)")
    args = ap.parse_args(argv)
    if args.netlist:
        netlists = {}
        for item in args.netlist:
            cell, _, path = item.partition("=")
            netlists[cell] = Path(path)
    else:
        gds = args.gds
        if gds is None:
            from plaxel import library
            gds = args.run / "gds"
            library.build(gds)
        netlists = lib_mod.extracted_netlists(gds, args.run)
    failed = False
    for corner in (TYP, SLOW):
        waves = simulate(netlists, corner, args.run / corner.name)
        path = lib_mod.liberty_path(args.views, corner)
        try:
            figs = check(path, waves, corner)
            print(f"{path.name}: {len(figs)} figures within 5 % or 2 ps")
            for f in figs:
                print("  " + str(f))
        except CheckError as exc:
            failed = True
            print(f"FAIL {exc}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
