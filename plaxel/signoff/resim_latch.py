"""Independent re-simulation of a latch cell's Liberty entry (KIND "latch": plx_cfgbit): the enable-to-output
arc, and setup and hold of the data input against the enable's falling edge.

A stimulus path apart from the characterizer's (plaxel.characterizer.latch_decks): no ideal shaped source, no
.measure. Each input of the cell (the enable, the data input and its complement) is driven by two stages of the
library's smallest inverter (driver_cell) from a ramp, the second stage loaded by a capacitor that sets the
slew (fF per um of the inverter's output device width, so that a resized inverter keeps the slews). The true
output drives the point's load capacitor, the complement OUTPUT_LOAD_PF (in the probes both outputs do).
ngspice writes the waveforms (wrdata); every figure is computed here at the thresholds of the file under test.

- Delay arc (delay_deck, one a corner, run before any file is read): at each point of DELAY_POINTS the enable
  falls, the data input changes to the opposite of the stored value, the enable rises (a write: the true output
  rises), and again for the other value (it falls). cell_rise, cell_fall, rise_transition and fall_transition of
  the enable's rising_edge arc to the true output, each against its table read (bilinear) at the measured
  enable slew and the load: within 5 % or 2 ps, whichever is larger (plaxel.signoff.resim.time_limit); and the
  timing_sense (non_unate: the output rose after one enable rise and fell after the other).
- Setup and hold of the data input against the enable's falling edge: plaxel.signoff.resim_probes, whose
  probe decks (probe_deck) are placed from the file's values and so run while a file is judged; the delay deck
  holds their calibration instance (the probes' drivers and loads, each edge well apart from the others).
- The input capacitances, the leakage in every state and the data-to-output arc:
  plaxel.signoff.resim_latch_entries (its decks run beside the delay deck).
"""
from __future__ import annotations

import os
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from plaxel import CheckError
from plaxel.cells import CELLS, inputs, outputs
from plaxel.corners import Corner
from plaxel.signoff import spice
from plaxel.signoff.logic import level
from plaxel.signoff.resim import Figure, Thresholds, _flag, at, cross, output_width_um, time_limit
from plaxel.views import liberty as lib_mod
from plaxel.views.liberty import Group, Table, evaluate, table_of
from plaxel.views.liberty_latch import Roles, latch_roles

# The gate load of the routing switch that plx_cfgbit's sizing assumes (its module text): on the output that is
# not tabulated, and on both outputs in the probes.
OUTPUT_LOAD_PF = 0.003
# Delay points: (capacitor on the enable driver's output in fF per um of the inverter's output width, load
# capacitor on the true output in pF; None: the tables' middle load index). P1: a slow enable into a light
# load; P2: a fast enable into a heavy load; P3: a middle enable into the middle load.
DELAY_POINTS = {"P1": (45.0, 0.007), "P2": (8.0, 0.0648), "P3": (22.0, None)}
# The probes' drivers (fF per um): the enable and the data inputs. They put the constraint point inside the
# tables' slew range at both corners.
PROBE_DRIVE = {"we": 15.0, "d": 15.0}
# Each stage of a data input's driver is DATA_DRIVERS inverters in parallel (its capacitor as many times): a
# data line held far more firmly than the cell can pull it, as the tables assume (the characterizer drives the
# data inputs from ideal sources, and the write of a 0 discharges the true output through its access device
# into the data input). On the extracted netlist against the committed tables, at both corners: with 4
# inverters the enable-to-output fall came out 15 % (cell_fall) and 18 % (fall_transition) above the tables at
# 65 fF, with 16 within 4.5 %, with 64 within 1.6 %.
DATA_DRIVERS = 64
DATA_DRIVE = 12.0           # the data inputs' drivers in the delay deck
RAMP_S = 50e-12             # the sources' ramps (the drivers shape the edges)
TMAX_S = 5e-12              # the delay deck's largest time step
TMAX_PROBE_S = 2e-12
# Delay deck: the enable falls (T[0]), the data input rises (T[1]), the enable rises (T[2], a 1 written), falls
# (T[3]), the data input falls (T[4]), the enable rises (T[5], a 0 written); with the enable high the data
# input rises (T[6]) and falls (T[7]) (the calibration of the data drivers while the access devices are on).
T = (0.5e-9, 1.5e-9, 2.5e-9, 5.5e-9, 6.5e-9, 7.5e-9, 10.5e-9, 12.5e-9)
T_END_S = 14e-9


def driver_cell() -> str:
    """The library's smallest inverter (fewest sites, then name): the bench's driver of a latch's inputs."""
    invs = [c for c, m in CELLS.items() if m.KIND == "logic" and len(inputs(c)) == 1 and len(outputs(c)) == 1
            and evaluate(m.FUNCTIONS[outputs(c)[0]], {inputs(c)[0]: 1}) == 0]
    if not invs:
        raise CheckError("a latch's bench drives its inputs with the library's inverter: there is none")
    return min(invs, key=lambda c: (CELLS[c].SITES, c))


# ----------------------------------------------------------------------------------------------------------
# Reading a latch's Liberty entry
# ----------------------------------------------------------------------------------------------------------

def arc_group(lib: Group, cell: str, pin: str, related: str, timing_type: str) -> Group:
    """The one timing group of pin with this related pin and timing_type; CheckError otherwise."""
    p = lib.one("cell", cell).one("pin", pin)
    hits = [t for t in p.sub("timing") if t.simple("related_pin") in (related, f'"{related}"')
            and (t.simple("timing_type") or "combinational") == timing_type]
    if len(hits) != 1:
        raise CheckError(f"{cell}/{pin}: expected one {timing_type} timing group related to {related}, "
                         f"found {len(hits)}")
    return hits[0]


def table(lib: Group, cell: str, pin: str, related: str, timing_type: str, name: str) -> Table:
    return table_of(arc_group(lib, cell, pin, related, timing_type).one(name), f"{cell}/{pin} {timing_type}: ")


# ----------------------------------------------------------------------------------------------------------
# The decks
# ----------------------------------------------------------------------------------------------------------

def _chain(drv: spice.Subckt, tag: str, src: str, pin: str, cap_pf: float, m: int = 1) -> list[str]:
    """Two stages of the inverter, each m in parallel (the instance's m), from net src to the pin's net, the
    second loaded by cap_pf, through 0 V meter Vm<tag>."""
    (a,), (y,) = inputs(drv.name), outputs(drv.name)
    par = f" m={m}" if m > 1 else ""
    return [drv.instance(f"{tag}1", {a: src, y: f"{tag}n1", "VDD": "vdrv", "VSS": "vss"}) + par,
            drv.instance(f"{tag}2", {a: f"{tag}n1", y: f"{tag}n2", "VDD": "vdrv", "VSS": "vss"}) + par,
            f"Cd{tag} {tag}n2 0 {cap_pf * 1e-12:.6e}", f"Vm{tag} {tag}n2 {pin} 0"]


def _pwl(v0: float, edges: list[float], vdd: float) -> str:
    """PWL text from level v0 (0 or 1) through a full-swing ramp of RAMP_S at each start time."""
    pts, v = [(0.0, v0 * vdd)], v0
    for t in edges:
        if t <= pts[-1][0]:
            raise CheckError(f"source edges overlap at {t:.4e} s")
        v = 1 - v
        pts += [(t, (1 - v) * vdd), (t + RAMP_S, v * vdd)]
    return " ".join(f"{t:.6e} {x:.6g}" for t, x in pts)


def _head(sub: spice.Subckt, drv: spice.Subckt, corner: Corner) -> list[str]:
    return [spice.corner_lines(corner), sub.text, drv.text, f"Vdd_drv vdrv 0 {corner.vdd}", f"Vdd_dut vdut 0 {corner.vdd}",
            "Vss vss 0 0"]


def _cell(sub: spice.Subckt, r: Roles, tag: str, nets: dict[str, str], c_q: float, c_qb: float) -> list[str]:
    n = dict(nets, **{r.q: f"q{tag}", r.qb: f"qb{tag}", "VDD": "vdut", "VSS": "vss"})
    return [sub.instance(f"u{tag}", n), f"Clq{tag} q{tag} 0 {c_q * 1e-12:.6e}", f"Clqb{tag} qb{tag} 0 {c_qb * 1e-12:.6e}"]


def point_caps(cell: str, corner: Corner, driver: str) -> dict[str, tuple[float, float]]:
    """{point: (enable driver's capacitor, load on the true output)} in pF."""
    w = output_width_um(driver)
    facts = lib_mod.kit_facts(corner)
    mid = facts.index_2[len(facts.index_2) // 2] * facts.cap_f * 1e12
    return {p: (k * w * 1e-3, mid if load is None else load) for p, (k, load) in DELAY_POINTS.items()}


def delay_deck(sub: spice.Subckt, drv: spice.Subckt, corner: Corner) -> tuple[str, list[str]]:
    """Every delay point and the probes' calibration instance 'c' (see the module text); the wrdata columns."""
    r = latch_roles(sub.name)
    vdd, w = corner.vdd, output_width_um(drv.name)
    lines = _head(sub, drv, corner) + [
        f"Vwe we_s 0 PWL({_pwl(1, [T[0], T[2], T[3], T[5]], vdd)})",
        f"Vd d_s 0 PWL({_pwl(0, [T[1], T[4], T[6], T[7]], vdd)})",
        f"Vdb db_s 0 PWL({_pwl(1, [T[1], T[4], T[6], T[7]], vdd)})"]
    cols = []
    insts = {p: (c_we, DATA_DRIVE * w * 1e-3, load, OUTPUT_LOAD_PF)
             for p, (c_we, load) in point_caps(sub.name, corner, drv.name).items()}
    insts["c"] = (PROBE_DRIVE["we"] * w * 1e-3, PROBE_DRIVE["d"] * w * 1e-3, OUTPUT_LOAD_PF, OUTPUT_LOAD_PF)
    for p, (c_we, c_d, c_q, c_qb) in insts.items():
        q = p.lower()
        nets = {r.enable: f"we{q}", r.data: f"d{q}", r.comp: f"db{q}"}
        lines += _chain(drv, f"e{q}", "we_s", f"we{q}", c_we)
        lines += _chain(drv, f"a{q}", "d_s", f"d{q}", c_d * DATA_DRIVERS, DATA_DRIVERS)
        lines += _chain(drv, f"b{q}", "db_s", f"db{q}", c_d * DATA_DRIVERS, DATA_DRIVERS)
        lines += _cell(sub, r, q, nets, c_q, c_qb)
        cols += [f"v(we{q})", f"v(q{q})", f"v(qb{q})"] + ([f"v(d{q})", f"v(db{q})"] if p == "c" else [])
    lines += spice.tran_lines(T_END_S, TMAX_S, cols)
    return "\n".join(lines) + "\n", cols


@dataclass(frozen=True)
class Place:
    """Source edge start times (s) of one probe: the enable's fall, the data input's and its complement's edge."""
    we: float
    d: float
    db: float


PROBE_COLS = ["v(we)", "v(d)", "v(db)", "v(qp)", "v(qbp)"]


def probe_deck(sub: spice.Subckt, drv: spice.Subckt, corner: Corner, d_rising: bool, src: Place,
               back: float, t_end: float) -> str:
    """One probe (plaxel.signoff.resim_probes): the enable high (the stored value set by the data input), the
    data input (with its complement) moves at src.d / src.db, the enable falls at src.we, the data input goes
    back at `back`; until t_end."""
    r = latch_roles(sub.name)
    vdd, w = corner.vdd, output_width_um(drv.name)
    d0 = 0 if d_rising else 1
    nets = {r.enable: "we", r.data: "d", r.comp: "db"}
    lines = _head(sub, drv, corner) + [
        f"Vwe we_s 0 PWL({_pwl(1, [src.we], vdd)})",
        f"Vd d_s 0 PWL({_pwl(d0, [src.d, back], vdd)})",
        f"Vdb db_s 0 PWL({_pwl(1 - d0, [src.db, back + src.db - src.d], vdd)})"]
    lines += _chain(drv, "e", "we_s", "we", PROBE_DRIVE["we"] * w * 1e-3)
    lines += _chain(drv, "a", "d_s", "d", PROBE_DRIVE["d"] * w * 1e-3 * DATA_DRIVERS, DATA_DRIVERS)
    lines += _chain(drv, "b", "db_s", "db", PROBE_DRIVE["d"] * w * 1e-3 * DATA_DRIVERS, DATA_DRIVERS)
    lines += _cell(sub, r, "p", nets, OUTPUT_LOAD_PF, OUTPUT_LOAD_PF)
    lines += spice.tran_lines(t_end, TMAX_PROBE_S, PROBE_COLS)
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------------------------------------
# The bench of one latch cell at one corner
# ----------------------------------------------------------------------------------------------------------

@dataclass
class LatchBench:
    """The delay deck's waveforms, and what the probes need to run while a file is judged."""
    cell: str
    driver: str
    netlist: Path
    driver_netlist: Path
    corner: Corner
    run_dir: Path
    workers: int
    waves: dict
    cache: dict = field(default_factory=dict)     # probe outcomes (plaxel.signoff.resim_probes)
    entries: dict = field(default_factory=dict)   # plaxel.signoff.resim_latch_entries: the entries deck's
    leak: dict = field(default_factory=dict)      # and the leakage deck's waveforms,
    plan: list = field(default_factory=list)      # the entries deck's instances
    states: list = field(default_factory=list)    # and the leakage deck's states

    def subs(self) -> tuple[spice.Subckt, spice.Subckt]:
        return spice.read_subckt(self.netlist, self.cell), spice.read_subckt(self.driver_netlist, self.driver)


def simulate(cell: str, netlists: dict[str, Path], corner: Corner, run_dir: Path, workers: int | None = None
             ) -> tuple[list[tuple], Callable]:
    """The jobs for run_decks (the delay deck; plaxel.signoff.resim_latch_entries: the entries and leakage decks,
    after their drivers' calibration deck, which runs now), and a function of their results that gives the
    cell's LatchBench."""
    from plaxel.signoff import resim_latch_entries as E
    sub, drv, folder, curves = E.calibrated_driver(cell, netlists, corner, run_dir)
    driver = drv.name
    body, cols = delay_deck(sub, drv, corner)
    insts = E.plan(curves, corner)
    ent_body, ent_cols = E.entries_deck(sub, drv, corner, insts)
    leak_body, leak_cols, states = E.leakage_deck(sub, drv, corner)
    jobs = [(folder, f"resim {cell} {corner.name}", body, [], corner),
            (folder / "entries", f"resim {cell} {corner.name} entries", ent_body, [], corner),
            (folder / "leakage", f"resim {cell} {corner.name} leakage", leak_body, [], corner)]

    def done(_res) -> LatchBench:
        return LatchBench(cell, driver, Path(netlists[cell]), Path(netlists[driver]), corner, folder,
                          workers or max(1, os.cpu_count() or 1), spice.read_wrdata(folder / "waves.txt", cols),
                          entries=spice.read_wrdata(folder / "entries" / "waves.txt", ent_cols),
                          leak=spice.read_wrdata(folder / "leakage" / "leak.txt", leak_cols), plan=insts,
                          states=states)
    return jobs, done


# ----------------------------------------------------------------------------------------------------------
# Judging: the delay arc
# ----------------------------------------------------------------------------------------------------------

def _transition(t, v, th: Thresholds, rising: bool, after: float) -> float:
    lo, hi = (th.lo_r, th.hi_r) if rising else (th.hi_f, th.lo_f)
    t1 = cross(t, v, lo, rising, after)
    return (cross(t, v, hi, rising, t1) - t1) / th.derate


def _require_level(cell: str, what: str, v: float, want: int, vdd: float) -> None:
    if level(v, vdd) != want:
        raise CheckError(f"{cell}: {what} reads {v:.4g} V, not a {want}")


def judge_delay(lib: Group, bench: LatchBench, corner: Corner) -> list[Figure]:
    cell, r = bench.cell, latch_roles(bench.cell)
    th = Thresholds.of(lib, corner.vdd)
    vdd, w, t = corner.vdd, bench.waves, bench.waves["time"]
    tabs = {n: table(lib, cell, r.q, r.enable, "rising_edge", n) for n in lib_mod.TABLES}
    sense = arc_group(lib, cell, r.q, r.enable, "rising_edge").simple("timing_sense", required=True)
    figs = []
    for p, (_, c_load) in point_caps(cell, corner, bench.driver).items():
        q = p.lower()
        we, y = w[f"v(we{q})"], w[f"v(q{q})"]
        load = c_load / th.cap_pf
        # Levels: 0 stored at the start, held while the data input rose with the enable low, 1 written, held
        # while the data input fell, 0 written.
        for k, want in ((0, 0), (2, 0), (3, 1), (5, 1), (6, 0)):
            _require_level(cell, f"{r.q} at {p} before edge {k}", at(t, y, T[k] - 1e-11), want, vdd)
        moves = []
        for k, name, tr_name in ((2, "cell_rise", "rise_transition"), (5, "cell_fall", "fall_transition")):
            rising = name == "cell_rise"
            a_lo = cross(t, we, th.lo_r, True, T[k])
            slew = (cross(t, we, th.hi_r, True, a_lo) - a_lo) / th.derate
            a50 = cross(t, we, th.vin_r, True, T[k])
            y50 = cross(t, y, th.vout_r if rising else th.vout_f, rising, T[k])
            x = slew * 1e9 / th.time_ns
            for n, sim in ((name, (y50 - a50) * 1e9), (tr_name, _transition(t, y, th, rising, T[k]) * 1e9)):
                tab = tabs[n].lookup(x, load)
                figs.append(Figure(cell, f"{r.enable}->{r.q} {n}@{p}", sim / th.time_ns, tab,
                                   time_limit(tab, th.time_ns), x, load))
            moves.append(rising)
        seen = "non_unate" if len(set(moves)) == 2 else ("positive_unate" if moves[0] else "negative_unate")
        figs.append(_flag(cell, f"{r.enable}->{r.q} timing_sense@{p}", seen == sense,
                          f"seen {seen}, Liberty {sense}"))
    return figs


def judge_latch(lib: Group, bench: LatchBench, corner: Corner) -> list[Figure]:
    """The delay arc, the input capacitances, the leakage per state and the data arc
    (plaxel.signoff.resim_latch_entries), and setup and hold (plaxel.signoff.resim_probes: probes run now, placed
    from this file)."""
    from plaxel.signoff.resim_latch_entries import judge_entries
    from plaxel.signoff.resim_probes import judge_constraints
    if bench.corner != corner:
        raise CheckError(f"{bench.cell}: a bench of {bench.corner.name} judged against {corner.name}")
    return judge_delay(lib, bench, corner) + judge_entries(lib, bench, corner) + judge_constraints(lib, bench, corner)
