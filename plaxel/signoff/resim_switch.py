"""Independent re-simulation of a switch's Liberty entry (KIND "switch": plx_tgsw): the arc from its input to
its output while the switch is on, and its three_state (the output not driven while it is off).

A stimulus path apart from the characterizer's (plaxel.characterizer.multi): no ideal shaped source, no
.measure. The characterizer states its source: an ideal source playing the edge of the library's smallest
inverter, scaled to the slew, with the output into the table's load. A switch passes its driver's strength
on to its load, so the judged instances drive the input by two stages of DRIVERS such inverters in parallel
(plaxel.signoff.resim_latch.driver_cell; each stage's capacitor as many times the point's), an edge that the
switch's load hardly bends; instances driven by one inverter (the real driving cell alone) run beside them
and are measured and printed (driver_difference), not judged: on the extracted plx_tgsw into 65 fF they came
out 7-19 % (delays) and 23-40 % (transitions) above the tables at both corners, into 7 fF within 2.1 %. The
configuration pins (the pins the output's THREE_STATE names and their complements) sit at a rail. Points and
edge arithmetic: plaxel.signoff.resim_mux.

- Arc instances (the switch on): each point of POINTS; cell_rise, cell_fall, rise_transition and
  fall_transition against the tables read at the measured input slew and the load, within 5 % or 2 ps,
  whichever is larger; timing_sense; the function against the output's level with the input low and high.
- Three-state instances: the switch on, and off, the input driven by one inverter, the output loaded by the
  middle point's capacitor and HOLD_OHM to half the supply. The output follows the input when its level equals
  the input's with the input low, high and low again; it is isolated when it stays within ISOLATED_FRAC of
  VDD of half the supply. The file's three_state expression (none: always driven) evaluated in each state
  says which is due (1: isolated, 0: follows); anything else seen fails.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from plaxel import CheckError
from plaxel.cells import CELLS, inputs, outputs
from plaxel.corners import Corner
from plaxel.signoff import spice
from plaxel.signoff.logic import level
from plaxel.signoff.resim import Figure, Thresholds, _flag, at, output_width_um, time_limit
from plaxel.signoff.resim_latch import DATA_DRIVERS, TMAX_S, _chain
from plaxel.signoff.resim_mux import POINTS, SELECTION_POINT, T_END_S, T_FALL_S, T_RISE_S, drive_of, edges, head
from plaxel.signoff.resim_mux_judge import transition_of
from plaxel.views import liberty as lib_mod
from plaxel.views.liberty import Group, evaluate, when_of

DRIVERS = DATA_DRIVERS      # inverters in parallel in each stage of the judged instances' driver
HOLD_OHM = 100e3            # the three-state instances' output to half the supply
ISOLATED_FRAC = 0.1         # an isolated output stays within 10 % of VDD of half the supply
_ID = re.compile(r"[A-Za-z_]\w*")


def handles(cell: str) -> bool:
    return CELLS[cell].KIND == "switch"


def roles(cell: str) -> tuple[str, str, list[str], str]:
    """(input, output, configuration pins, the output's three_state) from the cell's intent."""
    outs = outputs(cell)
    tri = getattr(CELLS[cell], "THREE_STATE", None) or {}
    if len(outs) != 1 or outs[0] not in tri:
        raise CheckError(f"{cell}: a switch has one output with a THREE_STATE expression ({outs}, {tri})")
    out = outs[0]
    comps = dict(getattr(CELLS[cell], "COMPLEMENTS", None) or {})
    named = set(_ID.findall(tri[out]))
    cfg = [p for p in inputs(cell) if p in named or comps.get(p) in named]
    rest = [p for p in inputs(cell) if p not in cfg]
    if len(rest) != 1 or not set(named) <= set(inputs(cell)):
        raise CheckError(f"{cell}: inputs {inputs(cell)}, configuration pins {cfg}: the bench drives one input")
    return rest[0], out, cfg, tri[out]


def config_states(cell: str) -> tuple[dict[str, int], dict[str, int]]:
    """(on, off): a value of the configuration pins (each complement its partner's inverse) in which the intent's
    three_state is 0 (the output driven), and one in which it is 1."""
    pin, _, cfg, tri = roles(cell)
    comps = dict(getattr(CELLS[cell], "COMPLEMENTS", None) or {})
    free = [p for p in cfg if p not in comps]
    found: dict[int, dict[str, int]] = {}
    for bits in itertools.product((1, 0), repeat=len(free)):
        st = dict(zip(free, bits))
        st.update({c: 1 - st[p] for c, p in comps.items() if p in st})
        found.setdefault(evaluate(tri, {**st, pin: 0}), st)
    if set(found) != {0, 1}:
        raise CheckError(f"{cell}: no value of {free} turns the switch both on and off ({tri})")
    return found[0], found[1]


@dataclass
class SwitchBench:
    cell: str
    corner: Corner
    pin: str
    out: str
    on: dict[str, int]
    off: dict[str, int]
    drive: dict[str, float]                 # point -> the driver's capacitor (fF per um per inverter)
    waves: dict = field(default_factory=dict)


def _tag(point: str, m: int) -> str:
    return f"{point.lower()}m{m}"


def deck(b: SwitchBench, sub: spice.Subckt, drv: spice.Subckt) -> tuple[str, list[str]]:
    """Arc instances <point>m<DRIVERS> (judged) and <point>m1 (one inverter), three-state instances ton, toff."""
    vdd, w = b.corner.vdd, output_width_um(drv.name)
    lines, cols = head(sub, drv, b.corner) + [f"Vmid mid 0 {vdd / 2}"], []

    def inst(tag: str, k: float, m: int, cfg: dict[str, int], load_pf: float, hold: bool) -> None:
        nonlocal lines, cols
        lines += _chain(drv, f"a{tag}", "in_s", f"i{tag}", k * w * 1e-3 * m, m)
        nets = {p: "hi" if v else "vss" for p, v in cfg.items()}
        nets.update({b.pin: f"i{tag}", b.out: f"y{tag}", "VDD": "vdut", "VSS": "vss"})
        lines += [sub.instance(f"u{tag}", nets), f"Cl{tag} y{tag} 0 {load_pf * 1e-12:.6e}"]
        if hold:
            lines.append(f"Rh{tag} y{tag} mid {HOLD_OHM:g}")
        cols += [f"v(i{tag})", f"v(y{tag})"]
    for p, (_, load) in POINTS.items():
        for m in (DRIVERS, 1):
            inst(_tag(p, m), b.drive[p], m, b.on, load, False)
    for name, cfg in (("ton", b.on), ("toff", b.off)):
        inst(name, b.drive[SELECTION_POINT], 1, cfg, POINTS[SELECTION_POINT][1], True)
    lines += spice.tran_lines(T_END_S, TMAX_S, cols)
    return "\n".join(lines) + "\n", cols


def simulate(cell: str, netlists: dict[str, Path], corner: Corner, run_dir: Path, workers: int | None = None
             ) -> tuple[list[tuple], Callable]:
    """Runs the driver's calibration deck now; the job of the switch's deck (for the caller's run_decks) and a
    function of its result that gives the SwitchBench. workers is not used: the deck run now is one (the
    argument is the one every bench's simulate takes, plaxel.signoff.resim.simulate)."""
    from plaxel.signoff.resim_latch_entries import calibrated_driver
    sub, drv, folder, curves = calibrated_driver(cell, netlists, corner, run_dir)
    pin, out, _, _ = roles(cell)
    on, off = config_states(cell)
    b = SwitchBench(cell, corner, pin, out, on, off,
                    {p: drive_of(curves, s, "both").k_pin for p, (s, _) in POINTS.items()})
    body, cols = deck(b, sub, drv)
    job = (folder / "arc", f"resim {cell} {corner.name}", body, [], corner)

    def done(_res) -> SwitchBench:
        b.waves = spice.read_wrdata(folder / "arc" / "waves.txt", cols)
        return b
    return [job], done


# ----------------------------------------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------------------------------------

def _time_figures(lib: Group, b: SwitchBench, th: Thresholds, m: int, suffix: str) -> tuple[list[Figure], list]:
    tabs = {n: lib_mod.timing_table(lib, b.cell, b.out, b.pin, n) for n in lib_mod.TABLES}
    figs, seen = [], []
    for p, (_, load_pf) in POINTS.items():
        evs, lv = edges(b.cell, b.waves, _tag(p, m), th, b.corner.vdd, p, when_of(list(b.on), list(b.on.values())),
                        load_pf / th.cap_pf, "both", False)
        seen.append((p, lv))
        for e in evs:
            for name, sim in ((e.table, e.delay), (transition_of(e.table), e.transition)):
                tab = tabs[name].lookup(e.slew, e.load)
                figs.append(Figure(b.cell, f"{b.pin}->{b.out} {name}@{p}{suffix}", sim, tab,
                                   time_limit(tab, th.time_ns), e.slew, e.load))
    return figs, seen


def _three_state(lib: Group, b: SwitchBench, th: Thresholds) -> list[Figure]:
    vdd, t = b.corner.vdd, b.waves["time"]
    pin_lib = lib.one("cell", b.cell).one("pin", b.out)
    tri = pin_lib.simple("three_state")
    tri = tri.strip('"') if tri else None
    figs = []
    for name, cfg in (("ton", b.on), ("toff", b.off)):
        vi, vy = b.waves[f"v(i{name})"], b.waves[f"v(y{name})"]
        ins = [level(at(t, vi, x), vdd) for x in (T_RISE_S, T_FALL_S, T_END_S)]
        if ins != [0, 1, 0]:
            raise CheckError(f"{b.cell} {name}: the input reads {ins}, not low, high, low")
        ys = [at(t, vy, x) for x in (T_RISE_S, T_FALL_S, T_END_S)]
        if [level(y, vdd) for y in ys] == ins:
            seen = "follows"
        elif all(abs(y - vdd / 2) <= ISOLATED_FRAC * vdd for y in ys):
            seen = "isolated"
        else:
            seen = "neither follows nor is isolated"
        due = {evaluate(tri, {**cfg, b.pin: a}) if tri else 0 for a in (0, 1)}
        if len(due) != 1:
            raise CheckError(f"{b.cell}: three_state {tri!r} depends on {b.pin}; the bench judges it per configuration")
        want = "isolated" if due.pop() else "follows"
        key = when_of(list(cfg), list(cfg.values()))
        figs.append(_flag(b.cell, f"three_state[{key}]", seen == want,
                          f"{b.out} at {', '.join(f'{y:.3g}' for y in ys)} V: {seen}; Liberty three_state {tri!r} "
                          f"states {want}"))
    return figs


def judge_switch(lib: Group, b: SwitchBench, corner: Corner) -> list[Figure]:
    if b.corner != corner:
        raise CheckError(f"{b.cell}: a bench of {b.corner.name} judged against {corner.name}")
    th = Thresholds.of(lib, corner.vdd)
    figs, seen = _time_figures(lib, b, th, DRIVERS, "")
    sense = lib_mod.timing_sense(lib, b.cell, b.out, b.pin)
    func = lib.one("cell", b.cell).one("pin", b.out).simple("function", required=True).strip('"')
    for p, lv in seen:
        moved = "positive_unate" if lv[1] == 1 else "negative_unate"
        figs.append(_flag(b.cell, f"{b.pin}->{b.out} timing_sense@{p}", moved == sense,
                          f"seen {moved}, Liberty {sense}"))
    for a, got in ((0, seen[0][1][0]), (1, seen[0][1][1])):
        want = evaluate(func, {**b.on, b.pin: a})
        key = when_of([b.pin, *b.on], [a, *b.on.values()])
        figs.append(_flag(b.cell, f"function[{key}]", got == want,
                          f"{b.out} reads {got}, Liberty {func!r} states {want}"))
    return figs + _three_state(lib, b, th)


def driver_difference(lib: Group, b: SwitchBench, corner: Corner) -> list[Figure]:
    """The arc driven by one inverter against the same tables (printed, not judged)."""
    return _time_figures(lib, b, Thresholds.of(lib, corner.vdd), 1, " (one inverter)")[0]


def report_lines(lib_path: Path, waves: dict, corner: Corner) -> list[str]:
    """For each switch of the benches: its arc driven by one inverter against the tables (driver_difference)."""
    lib = None
    out = []
    for cell, b in sorted(waves.items()):
        if handles(cell):
            lib = lib or lib_mod.read(lib_path)
            out += [f"  not judged: {cell} {f.name.replace(' (one inverter)', '')} driven by one inverter: "
                    f"{f.simulated:.4g} against the table's {f.table:.4g} ({f.simulated / f.table - 1:+.1%})"
                    for f in driver_difference(lib, b, corner)]
    return out
