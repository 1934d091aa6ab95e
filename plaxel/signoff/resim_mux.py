"""Independent re-simulation of a multiplexer's Liberty arcs (a logic cell of several inputs with complementary
selects: plx_mux2_1, plx_mux4_1): its data arc through the slowest path and its slowest select arc, each in
every side-input state that sensitises it, at a few table points.

A stimulus path apart from the characterizer's (plaxel.characterizer.multi): no ideal shaped source, no
.measure, and its own list of states. A data input is driven by two stages of the library's smallest inverter
(plaxel.signoff.resim_latch.driver_cell, the real driving cell) from a ramp, the second stage loaded by the
capacitor that gives the point's aimed slew (the driver's calibration deck, plaxel.signoff.resim_latch_entries).
A select and its complement (S and SB) switch together, as the characterizer's ramp and its mirror do: each is
driven by such a chain of PAIR_DRIVERS inverters a stage from its own ramp, matched for one edge of the select
(the select's chain aimed at the slew for that edge, the complement's for the opposite one, the complement's
ramp moved by the calibrated difference of their delays), so a select is run twice in each state and point,
once judged on its rise and once on its fall; each pair is checked at judge time (check_pair). The other inputs
sit at a rail (a source at VDD or 0) as the tables take them; the output drives the point's load capacitor.
ngspice writes the waveforms (wrdata); every figure is computed in Python (here and in resim_mux_judge) at
the thresholds of the file under test.

- States (sensitising_states): from the cell's intent (plaxel.cells FUNCTIONS and COMPLEMENTS), every value of
  the other inputs that are no complement (each complement its partner's inverse) in which the output differs
  for the moving input at 0 and at 1.
- The arcs (selection deck, run first, judged at the kit's thresholds): each data input (an input in no
  COMPLEMENTS pair) and each select at the middle point in its first state. The data arc is the data input
  with the greatest delay (the greater of its rise and fall delays), the select arc the select with the
  greatest; on equal delays the first in port order. Every data path of plx_mux4_1 passes two transmission
  gates, so only the extracted wiring sets them apart.
- Arc decks (per corner: the data arc's, and the select arc's two, its rise and its fall): every point of
  POINTS in every state. The complement's arc (SB -> X) is the select's runs timed from SB's own edges.
- Judged (plaxel.signoff.resim_mux_judge): at each point each table of an arc against its worst state's
  figure, within 5 % or 2 ps, whichever is larger; timing_sense; the function in every state run.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import numpy as np

from plaxel import CheckError
from plaxel.cells import CELLS, inputs, outputs
from plaxel.corners import Corner
from plaxel.figures import greatest
from plaxel.signoff import spice
from plaxel.signoff.logic import level
from plaxel.signoff.resim import Thresholds, at, cross, output_width_um
from plaxel.signoff.resim_latch import DATA_DRIVERS, TMAX_S, _chain, _pwl
from plaxel.views.liberty import evaluate, when_of

# Points: (aimed slew of the moving input in ns, load on the output in pF). P1: a slow input into a light load;
# P2: a fast input into a heavy load; P3: the tables' middle slew and load indices (0.174 ns, 0.039 pF). Not
# a point: a fast input into a light load, where a real driver's waveform carries the cell's Miller charge
# (plaxel.signoff.resim).
POINTS = {"P1": (0.33, 0.007), "P2": (0.1, 0.0648), "P3": (0.174, 0.039)}
SELECTION_POINT = "P3"
T_RISE_S, T_FALL_S, T_END_S = 0.5e-9, 4.5e-9, 8.5e-9     # the ramps' starts, and the end of the run
# A select and its complement: each stage of their drivers is PAIR_DRIVERS inverters in parallel (the capacitor
# as many times), so that the cell's pins hardly bend the calibrated edges. With one inverter a stage, the
# complement's falling edge came out 7 % slower than its partner's rise at the middle point (the two pins'
# gate charge differs with the state), and the select arc's cell_fall 6 % above the table at P1.
PAIR_DRIVERS = DATA_DRIVERS
PAIR_SKEW_REL = 0.02        # the pair crosses the input threshold within 2 % of the slew
PAIR_SLEW_REL = 0.02        # and their slews lie within 2 % of each other


# ----------------------------------------------------------------------------------------------------------
# The cell's intent: selects, complements, sensitising states
# ----------------------------------------------------------------------------------------------------------

def handles(cell: str) -> bool:
    """A logic cell of more than one input (a multiplexer)."""
    return CELLS[cell].KIND == "logic" and len(inputs(cell)) > 1


def complements(cell: str) -> dict[str, str]:
    """{complement pin: its partner}, as the cell's intent states them."""
    return dict(getattr(CELLS[cell], "COMPLEMENTS", None) or {})


def complement_of(cell: str, pin: str) -> str | None:
    found = [c for c, p in complements(cell).items() if p == pin]
    if len(found) > 1:
        raise CheckError(f"{cell}: {pin} has {len(found)} complements; the bench drives one")
    return found[0] if found else None


def selects(cell: str) -> list[str]:
    """The inputs with a complement, in port order."""
    return [p for p in inputs(cell) if p in complements(cell).values()]


def data_inputs(cell: str) -> list[str]:
    comps = complements(cell)
    return [p for p in inputs(cell) if p not in comps and p not in comps.values()]


def full_state(cell: str, values: dict[str, int]) -> dict[str, int]:
    """The given inputs' values, each complement of a given partner its inverse."""
    out = dict(values)
    for c, p in complements(cell).items():
        if p in values:
            out[c] = 1 - out[p]
    return out


def sensitising_states(cell: str, pin: str) -> list[dict[str, int]]:
    """Each value of the other inputs that are no complement in which the output differs for the pin at 0 and
    1; CheckError when there is none."""
    (out,) = outputs(cell)
    func = CELLS[cell].FUNCTIONS[out]
    others = [p for p in inputs(cell) if p != pin and p not in complements(cell)]
    found = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        lo, hi = (evaluate(func, full_state(cell, {**side, pin: v})) for v in (0, 1))
        if lo != hi:
            found.append(side)
    if not found:
        raise CheckError(f"{cell}: no state of {others} sensitises {pin} -> {out}")
    return found


def when(side: dict[str, int]) -> str:
    return when_of(list(side), list(side.values()))


# ----------------------------------------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------------------------------------

EDGES = {"both": (True, False), "rise": (True,), "fall": (False,)}


@dataclass(frozen=True)
class Drive:
    """An instance's drivers: the capacitors (fF per um of the inverter's output width) of the moving input's
    chain and its complement's, and the complement source's shift (s) at the input's rising and falling edge."""
    k_pin: float
    k_comp: float
    shift_r: float
    shift_f: float


def drive_of(curves, slew_ns: float, edge: str) -> Drive:
    """The drivers that give an aimed slew (ns, the time between the slew thresholds). An input without a
    complement ("both" of its edges judged): the capacitor the driver's rising and falling edges ask for,
    averaged. A matched pair, judged on the input's rise (or fall): the input's chain aimed at the slew for that
    edge and the complement's for the opposite one; the complement's source shifted at both edges by the
    difference of the two chains' delays, so the pair crosses the input threshold together."""
    s = slew_ns * 1e-9

    def delay(up, k):
        return float(np.interp(k, curves.drives, curves.delay[up]))
    if edge == "both":
        k = 0.5 * (curves.aim(True, s)[0] + curves.aim(False, s)[0])
        return Drive(k, k, delay(True, k) - delay(False, k), delay(False, k) - delay(True, k))
    up = edge == "rise"
    kp, kc = curves.aim(up, s)[0], curves.aim(not up, s)[0]
    return Drive(kp, kc, delay(True, kp) - delay(False, kc), delay(False, kp) - delay(True, kc))


@dataclass
class Arc:
    """One arc's instances: (tag, point, state index, the edges judged: a key of EDGES) and each one's drivers."""
    cell: str
    pin: str
    comp: str | None
    out: str
    states: list[dict[str, int]]
    plan: list[tuple[str, str, int, str]]
    drive: dict[str, Drive]                                # tag -> drivers
    waves: dict = field(default_factory=dict)              # judged edges -> the waveforms of their deck


def arc_of(cell: str, pin: str, curves, points=POINTS, states=None) -> Arc:
    """An arc at each point in each state: one instance judged on both edges, or (a select with its complement)
    one matched for the input's rise and one for its fall."""
    (out,) = outputs(cell)
    comp = complement_of(cell, pin)
    sts = states if states is not None else sensitising_states(cell, pin)
    edges_run = ("rise", "fall") if comp else ("both",)
    plan = [(f"{pin.lower()}{p.lower()}s{k}{e[0]}", p, k, e)
            for p in points for k in range(len(sts)) for e in edges_run]
    return Arc(cell, pin, comp, out, sts, plan, {tag: drive_of(curves, points[p][0], e) for tag, p, _, e in plan})


def head(sub: spice.Subckt, drv: spice.Subckt, corner: Corner) -> list[str]:
    vdd = corner.vdd
    return [spice.corner_lines(corner), sub.text, drv.text, f"Vdd_drv vdrv 0 {vdd}", f"Vdd_dut vdut 0 {vdd}",
            f"Vdd_side hi 0 {vdd}", "Vss vss 0 0",
            f"Vin in_s 0 PWL({_pwl(0, [T_RISE_S, T_FALL_S], vdd)})"]


def instance(arc: Arc, drv: spice.Subckt, sub: spice.Subckt, tag: str, side: dict[str, int], corner: Corner,
             load_pf: float) -> tuple[list[str], list[str]]:
    """The chains, the cell and its load of one instance; its wrdata columns."""
    vdd, w, d = corner.vdd, output_width_um(drv.name), arc.drive[tag]
    m = PAIR_DRIVERS if arc.comp else 1
    lines = _chain(drv, f"a{tag}", "in_s", f"i{tag}", d.k_pin * w * 1e-3 * m, m)
    nets = {p: "hi" if v else "vss" for p, v in full_state(arc.cell, side).items()}
    nets.update({arc.pin: f"i{tag}", arc.out: f"y{tag}", "VDD": "vdut", "VSS": "vss"})
    cols = [f"v(i{tag})", f"v(y{tag})"]
    if arc.comp:
        lines.append(f"Vb{tag} b{tag}_s 0 PWL({_pwl(1, [T_RISE_S + d.shift_r, T_FALL_S + d.shift_f], vdd)})")
        lines += _chain(drv, f"b{tag}", f"b{tag}_s", f"c{tag}", d.k_comp * w * 1e-3 * m, m)
        nets[arc.comp] = f"c{tag}"
        cols.append(f"v(c{tag})")
    lines += [sub.instance(f"u{tag}", nets), f"Cl{tag} y{tag} 0 {load_pf * 1e-12:.6e}"]
    return lines, cols


def deck(arcs: list[Arc], sub: spice.Subckt, drv: spice.Subckt, corner: Corner, plan=None) -> tuple[str, list[str]]:
    """The instances of the arcs (or of one arc's plan given) in one deck; the wrdata columns."""
    lines, cols = head(sub, drv, corner), []
    for a in arcs:
        for tag, point, k, _ in (plan if plan is not None else a.plan):
            more, c = instance(a, drv, sub, tag, a.states[k], corner, POINTS[point][1])
            lines += more
            cols += c
    lines += spice.tran_lines(T_END_S, TMAX_S, cols)
    return "\n".join(lines) + "\n", cols


# ----------------------------------------------------------------------------------------------------------
# Waveforms: an instance's edges
# ----------------------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Event:
    """The output's move after one edge of the moving input, in one state at one point (Liberty units)."""
    point: str
    state: str
    table: str           # cell_rise or cell_fall (the delay), its transition table with it
    delay: float
    transition: float
    slew: float
    load: float


def _levels(cell: str, t, v, vdd: float, what: str) -> list[int]:
    got = []
    for name, time in (("before the rise", T_RISE_S), ("after the rise", T_FALL_S), ("at the end", T_END_S)):
        x = level(at(t, v, time), vdd)
        if x is None:
            raise CheckError(f"{cell}: {what} reads {at(t, v, time):.4g} V {name}: not a logic level")
        got.append(x)
    return got


def _input_edge(t, v, th: Thresholds, up: bool, t0: float) -> tuple[float, float]:
    """(the time between the slew thresholds, the input-threshold crossing) of an input's edge after t0 (s)."""
    lo, hi = (th.lo_r, th.hi_r) if up else (th.hi_f, th.lo_f)
    a1 = cross(t, v, lo, up, t0)
    return cross(t, v, hi, up, a1) - a1, cross(t, v, th.vin_r if up else th.vin_f, up, t0)


def check_pair(cell: str, t, vi, vc, th: Thresholds, tag: str, rising: bool) -> None:
    """On the judged edge the complement's slew is the input's (within PAIR_SLEW_REL) and it crosses the input
    threshold with it (within PAIR_SKEW_REL of the slew)."""
    t0 = T_RISE_S if rising else T_FALL_S
    s_in, x_in = _input_edge(t, vi, th, rising, t0)
    s_c, x_c = _input_edge(t, vc, th, not rising, t0)
    if abs(x_c - x_in) > PAIR_SKEW_REL * s_in or abs(s_c / s_in - 1) > PAIR_SLEW_REL:
        raise CheckError(f"{cell} instance {tag}: the complement's edge ({s_c * 1e12:.1f} ps, crossing "
                         f"{(x_c - x_in) * 1e12:+.1f} ps from its partner's) is not the mirror of the input's "
                         f"({s_in * 1e12:.1f} ps): limits {PAIR_SLEW_REL:.0%} of the slew apart, crossings within "
                         f"{PAIR_SKEW_REL:.0%} of it")


def edges(cell: str, waves: dict, tag: str, th: Thresholds, vdd: float, point: str, state: str, load: float,
          judged: str, comp: bool, from_comp: bool = False) -> tuple[list[Event], list[int]]:
    """The events of one instance on its judged edges (a key of EDGES), and the output's levels before the rise,
    after the rise and at the end. comp: the instance drives a complement (its pair checked on the judged
    edges); from_comp: the events timed from the complement's edges (it falls while the input rises)."""
    t, vi, vy = waves["time"], waves[f"v(i{tag})"], waves[f"v(y{tag})"]
    lv_in, lv_out = _levels(cell, t, vi, vdd, f"input of {tag}"), _levels(cell, t, vy, vdd, f"output of {tag}")
    if lv_in != [0, 1, 0]:
        raise CheckError(f"{cell} instance {tag}: the moving input reads {lv_in}, not low, high, low")
    if not (lv_out[0] != lv_out[1] and lv_out[2] == lv_out[0]):
        raise CheckError(f"{cell} instance {tag}: the output reads {lv_out} (before the rise, after it, at the "
                         "end): it does not follow the input in a state that sensitises it")
    out = []
    unit = 1e9 / th.time_ns
    for rising in EDGES[judged]:
        t0 = T_RISE_S if rising else T_FALL_S
        if comp:
            check_pair(cell, t, vi, waves[f"v(c{tag})"], th, tag, rising)
        up, v = (not rising, waves[f"v(c{tag})"]) if from_comp else (rising, vi)
        slew, a50 = _input_edge(t, v, th, up, t0)
        y_up = lv_out[1] == 1 if rising else lv_out[1] == 0
        y50 = cross(t, vy, th.vout_r if y_up else th.vout_f, y_up, t0)
        tr, _ = _input_edge(t, vy, th, y_up, t0)
        out.append(Event(point, state, "cell_rise" if y_up else "cell_fall", (y50 - a50) * unit,
                         tr / th.derate * unit, slew / th.derate * unit, load))
    return out, lv_out


# ----------------------------------------------------------------------------------------------------------
# The bench of one cell at one corner
# ----------------------------------------------------------------------------------------------------------

@dataclass
class MuxBench:
    cell: str
    corner: Corner
    arcs: list[Arc]
    chosen: dict[str, dict[str, float]]     # {"data" / "select": {pin: delay in s at the selection point}}


def selection_delays(cell: str, waves: dict, arcs: list[Arc], corner: Corner) -> dict[str, float]:
    """Each candidate's delay (the greater of rise and fall, s) at the kit's thresholds."""
    from plaxel.signoff.resim_latch_entries import kit_thresholds
    th = kit_thresholds(corner)
    out = {}
    for a in arcs:
        evs = []
        for tag, point, k, judged in a.plan:
            evs += edges(cell, waves, tag, th, corner.vdd, point, when(a.states[k]), POINTS[point][1], judged,
                         bool(a.comp))[0]
        out[a.pin] = arc_delay(evs) * th.time_ns * 1e-9
    return out


def arc_delay(evs: list[Event]) -> float:
    """An arc's delay for the choice of the judged arc: the greatest of its events' (rise and fall) delays."""
    return greatest(e.delay for e in evs)


def slowest(delays: dict[str, float], order: list[str]) -> str:
    """The pin of the greatest delay; on equal delays the first in port order."""
    if not delays:
        raise CheckError("no candidate arc to choose from")
    best = greatest(delays.values())
    return next(p for p in order if p in delays and delays[p] == best)


def simulate(cell: str, netlists: dict[str, Path], corner: Corner, run_dir: Path, workers: int | None = None
             ) -> tuple[list[tuple], Callable]:
    """Runs the driver's calibration deck and the selection deck now; the jobs of the arc decks (for the caller's
    run_decks) and a function of their results that gives the cell's MuxBench. workers is not used: the two
    decks run now are one each, the second needing the first's curves (the argument is the one every bench's
    simulate takes, plaxel.signoff.resim.simulate)."""
    from plaxel.signoff.resim_latch_entries import calibrated_driver
    sub, drv, folder, curves = calibrated_driver(cell, netlists, corner, run_dir)
    sel_point = {SELECTION_POINT: POINTS[SELECTION_POINT]}
    candidates = [arc_of(cell, p, curves, sel_point, sensitising_states(cell, p)[:1])
                  for p in data_inputs(cell) + selects(cell)]
    body, cols = deck(candidates, sub, drv, corner)
    spice.run_decks([(folder / "selection", f"resim {cell} {corner.name} selection", body, [], corner)], 1)
    delays = selection_delays(cell, spice.read_wrdata(folder / "selection" / "waves.txt", cols), candidates, corner)
    chosen = {kind: {p: delays[p] for p in pins}
              for kind, pins in (("data", data_inputs(cell)), ("select", selects(cell)))}
    arcs = [arc_of(cell, slowest(chosen[kind], inputs(cell)), curves) for kind in ("data", "select") if chosen[kind]]
    jobs, parts = [], []
    for a in arcs:              # one deck an arc; a select's in two, its instances matched for the rise and the fall
        for judged in dict.fromkeys(x[3] for x in a.plan):
            body, cols = deck([a], sub, drv, corner, [x for x in a.plan if x[3] == judged])
            jobs.append((folder / f"{a.pin}_{judged}", f"resim {cell} {a.pin} {judged} {corner.name}", body, [],
                         corner))
            parts.append((a, cols, judged))

    def done(_res) -> MuxBench:
        for (a, cols, judged), job in zip(parts, jobs):
            a.waves[judged] = spice.read_wrdata(Path(job[0]) / "waves.txt", cols)
        return MuxBench(cell, corner, arcs, chosen)
    return jobs, done
