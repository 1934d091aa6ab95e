"""The bench of a switch cell (KIND "switch", plx_tgsw) driven by a configuration bit: pass and isolate.

The switch's control pins are driven by a configuration bit (BIT, plx_cfgbit: its stored bit on the control,
its complement on the complement pin, COMPLEMENTS of the switch's intent), written through its write port by the
library's own drivers (plaxel.signoff.storage.DRIVERS: plx_inv_1 on D and DB, plx_buf_1 on WE) from ideal
sources. The switch's data input is driven by the library's SOURCE (plx_buf_1), and its output loads one LOAD
(plx_inv_1) and is tied through HOLD_R_OHM to a hold level H, an ideal source at 0 or VDD: the stated load
that sets the output's level while the switch is off.

Two sequences of steps of STEP_S, each step setting (WE, D, A, H), one of WE and D changing from step to step
so that no data edge comes near an enable edge (as the storage bench):
- PASS writes 1 (the switch on) and toggles A both ways, H always the opposite of A: Y must follow A, both
  edges, against the load;
- ISOLATE writes 1 with A high, writes 0 (the switch off) and toggles A three times with H low, then four
  times with H high: Y must keep H whatever A does.
The expected levels follow the intents: the bit is D at the last step with WE high (the cell's LATCH); the
control pin carries the bit and its complement pin the complement; the output is the cell's FUNCTIONS of the
data input while its THREE_STATE expression is 0, else H. At the end of each step (SAMPLE_BEFORE_S before the
next) the control pins and the data input are judged with plaxel.signoff.logic.level (the logic check's
two-sided bounds), and the output the same way where the sequence's property is at stake: while the switch is
on in PASS and off in ISOLATE. At an ISOLATE step where neither the bit nor H changed in that step or the one
before (settled), the output must also lie within plaxel.signoff.logic_switch.ISOLATION_FRAC x VDD of H's rail:
the sign-off logic check's bound on an off switch's leakage through its load (HOLD_R_OHM is that check's
PULL_OHM; its module states the figures behind both). Each corner's deck is checked for its own models,
temperature and supply, and every source at 0 or that VDD (logic.check_deck), before its results are read.

STEP_S is the sign-off logic check's step for a switch (logic_switch.SWITCH_PERIOD_S, 20 ns), and with the
hold resistor it bounds the capacitance on the output that the bench is made for, C_MAX_F = 80 fF (the switch's
own, the load's input and the wiring). When the bit or H changes, Y moves to H through HOLD_R_OHM and that
capacitance: it must read H's level (within LOW_FRAC of the rail, ln 10 = 2.3 time constants) at the end of the
step, and lie within ISOLATION_FRAC of the rail (ln 1000 = 6.9 time constants) at the end of the third, the
first settled one: HOLD_R_OHM x C_MAX_F = 8 ns taken 2.3 times is 18.4 ns, within one step, and 6.9 times is
55.3 ns, within three. On the schematics, with 20 ns steps, Isolate passed at both corners with 80 fF added on Y
(0.98 mV from the rail at typ, 0.91 mV at slow) and failed with 90 fF added; with the storage bench's 5 ns
steps it failed with 20 fF added. (Figures from ngspice on schematics/plx_tgsw.cdl and the bench cells'
schematics at both corners of plaxel.corners.)
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from plaxel import CheckError
from plaxel.cells import CELLS, inputs as cell_inputs, outputs as cell_outputs
from plaxel.corners import Corner
from plaxel.signoff import logic, logic_switch, spice, storage
from plaxel.views.liberty import evaluate

STEP_S = logic_switch.SWITCH_PERIOD_S  # long enough for Y to settle through HOLD_R_OHM on C_MAX_F (above)
C_MAX_F = 80e-15                   # the greatest capacitance on the output that the bench is made for
SAMPLE_BEFORE_S = storage.SAMPLE_BEFORE_S
BIT = "plx_cfgbit"
SOURCE = "plx_buf_1"               # drives the switch's data input
LOAD = storage.LOAD                # on the switch's output
HOLD_R_OHM = logic_switch.PULL_OHM  # from the output to the hold level H (the logic check's switch load)

# (WE, D, A, H) of each step.
PASS = ((1, 1, 0, 1), (0, 1, 0, 1), (0, 1, 1, 0), (0, 1, 0, 1), (0, 1, 1, 0), (0, 0, 1, 0), (0, 0, 0, 1))
ISOLATE = ((1, 1, 1, 0), (0, 1, 1, 0), (0, 0, 1, 0), (1, 0, 1, 0), (0, 0, 1, 0), (0, 0, 0, 0), (0, 0, 1, 0),
           (0, 0, 0, 0), (0, 0, 0, 1), (0, 0, 1, 1), (0, 0, 0, 1), (0, 0, 1, 1), (0, 0, 0, 1))
SEQUENCES = {"pass": PASS, "isolate": ISOLATE}


@dataclass(frozen=True)
class Roles:
    data: str            # the switch's data input (A)
    control: str         # the pin whose level turns the switch on (C)
    complement: str      # driven as the control's complement (CB)
    out: str             # the switched output (Y)
    bit_out: str         # the bit's output carrying the stored bit (Q)
    bit_comp: str        # and its complement (QB)


def roles(cell: str) -> Roles:
    """The switch's pins by role, from its intent and the bit's; CheckError when they do not fit the bench."""
    mod = CELLS.get(cell)
    if mod is None or mod.KIND != "switch":
        raise CheckError(f"{cell} is not a switch cell of plaxel.cells")
    (out, _), = mod.FUNCTIONS.items()
    ins = cell_inputs(cell)
    controls = [p for p in ins if re.search(rf"\b{p}\b", mod.THREE_STATE[out])]
    comps = dict(mod.COMPLEMENTS)
    data = [p for p in ins if p not in controls and p not in comps]
    if len(controls) != 1 or len(data) != 1 or list(comps.values()) != controls:
        raise CheckError(f"{cell}: inputs {ins}; the bench drives one data input, one control from a configuration "
                         f"bit and its complement (found data {data}, controls {controls}, complements {comps})")
    bit = CELLS[BIT]
    by_fn = {fn: p for p, fn in bit.FUNCTIONS.items()}
    return Roles(data[0], controls[0], next(iter(comps)), out, by_fn["IQ"], by_fn["IQN"])


def _driver(drv: str) -> tuple[str, str, str, bool]:
    """(cell, input, output, inverting) of a one-input driver cell."""
    (a,), (y,) = cell_inputs(drv), cell_outputs(drv)
    return drv, a, y, evaluate(CELLS[drv].FUNCTIONS[y], {a: 1}) == 0


def bench_cells() -> list[str]:
    """The cells the bench instantiates beside the switch."""
    return sorted({BIT, SOURCE, LOAD, *storage.DRIVERS.values()})


def step_label(seq: tuple, k: int) -> str:
    we, d, a, h = seq[k]
    if we:
        return f"write {d}, A {a}, H {h}"
    return f"bit {stored(seq, k)}, A {a}, H {h}"


def stored(seq: tuple, k: int) -> int:
    """The bit held at step k: D at the last step with WE high."""
    for we, d, _, _ in reversed(seq[:k + 1]):
        if we:
            return d
    raise CheckError("a switch sequence must write the bit in its first step")


def expected(cell: str, seq: tuple) -> list[dict[str, int]]:
    """The level of the control pins, the data input and the output at the end of each step."""
    r, mod = roles(cell), CELLS[cell]
    rows = []
    for k, (_, _, a, h) in enumerate(seq):
        bit = stored(seq, k)
        pins = {r.control: bit, r.complement: 1 - bit, r.data: a}
        off = evaluate(mod.THREE_STATE[r.out], pins)
        rows.append({**pins, r.out: h if off else evaluate(mod.FUNCTIONS[r.out], pins)})
    return rows


def subckts(netlists: dict[str, Path], cell: str) -> dict[str, spice.Subckt]:
    """The switch and the bench's cells read from netlists; CheckError on one missing."""
    need = [cell, *bench_cells()]
    missing = [c for c in need if c not in netlists]
    if missing:
        raise CheckError(f"{cell}: no netlist of {missing} (the switch bench drives the cell with them)")
    subs = {c: spice.read_subckt(Path(netlists[c]), c) for c in need}
    storage.check_pins(subs[cell], cell, CELLS[cell].PINS)
    return subs


def _pwl(levels: list[int], vdd: float) -> str:
    return storage.pwl(levels, vdd, STEP_S)


def deck(subs: dict[str, spice.Subckt], cell: str, corner: Corner, seq: tuple) -> tuple[str, list[str]]:
    """The bench's deck at one corner and its measurement names (s<step>_<pin>)."""
    r = roles(cell)
    vdd = corner.vdd
    rails = {"VDD": "vdd", "VSS": "vss"}
    lines = [spice.corner_lines(corner), *(s.text for s in subs.values()), f"Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    en, d, comps, _ = storage.roles(BIT)
    levels = {p: [] for p in (en, d, *comps, r.data)}
    for we, dv, a, _ in seq:
        levels[en].append(we)
        levels[d].append(dv)
        for c in comps:
            levels[c].append(1 - dv)
        levels[r.data].append(a)
    drivers = {**storage.driver_of(BIT), r.data: _driver(SOURCE)}
    for p, (drv, a, y, inv) in drivers.items():
        lines.append(f"Vsrc_{p} src_{p} 0 {_pwl([v ^ inv for v in levels[p]], vdd)}")
        lines.append(subs[drv].instance(f"drv_{p}", {a: f"src_{p}", y: f"n_{p}", **rails}))
    bit_pins = {p: f"n_{p}" for p in (en, d, *comps)}
    bit_pins.update({r.bit_out: f"n_{r.control}", r.bit_comp: f"n_{r.complement}"})
    lines.append(subs[BIT].instance("bit", {**bit_pins, **rails}))
    nets = {p: f"n_{p}" for p in (r.data, r.control, r.complement, r.out)}
    lines.append(subs[cell].instance("dut", {**nets, **rails}))
    (la,), (ly,) = cell_inputs(LOAD), cell_outputs(LOAD)
    lines.append(subs[LOAD].instance("load", {la: f"n_{r.out}", ly: "n_load", **rails}))
    lines.append(f"Vhold hold 0 {_pwl([h for *_, h in seq], vdd)}")
    lines.append(f"Rhold n_{r.out} hold {HOLD_R_OHM:.4e}")
    names = []
    for k in range(len(seq)):
        t = (k + 1) * STEP_S - SAMPLE_BEFORE_S
        for p in shown(cell):
            names.append(f"s{k}_{p.lower()}")
            lines.append(f".meas tran {names[-1]} FIND v(n_{p}) AT={t:.4e}")
    lines.append(f".tran 1p {len(seq) * STEP_S:.4e} 0 10p")
    return "\n".join(lines) + "\n", names


def shown(cell: str) -> list[str]:
    """The pins judged at each step: the control pins, the data input, the output."""
    r = roles(cell)
    return [r.control, r.complement, r.data, r.out]


def judged(cell: str, name: str, want: dict[str, int]) -> list[str]:
    """The pins judged at a step of a sequence (want: its expected levels): the control pins and the data input
    always, the output only where the switch is to be on in PASS and off in ISOLATE (each item judges its own
    property)."""
    r = roles(cell)
    on = not evaluate(CELLS[cell].THREE_STATE[r.out], want)
    return [p for p in shown(cell) if p != r.out or on == (name == "pass")]


def settled(seq: tuple, k: int) -> bool:
    """Neither the bit nor H changed at the start of step k or of the step before: the output has had a whole
    step to settle on the load, and what moves it then is the switch's leakage from the data input."""
    return k >= 2 and len({stored(seq, j) for j in (k - 2, k - 1, k)}) == 1 and len({seq[j][3] for j in
                                                                                      (k - 2, k - 1, k)}) == 1


def judge(cell: str, name: str, seq: tuple, k: int, p: str, v: float, want: int, vdd: float) -> tuple[bool, str]:
    """(ok, what it reads) of one sample: its level (plaxel.signoff.logic.level); an isolated output at a
    settled step also within logic_switch.ISOLATION_FRAC x VDD of H's rail."""
    reads = logic.level(v, vdd)
    if p == roles(cell).out and name == "isolate" and settled(seq, k):
        moved, bound = abs(v - want * vdd), logic_switch.ISOLATION_FRAC * vdd
        return reads == want and moved < bound, (f"reads {reads}, expected {want} within {bound * 1e3:.3f} mV of "
                                                 f"its rail: {moved * 1e3:.4f} mV from it")
    return reads == want, f"reads {reads}, expected {want}"


def check_corner(subs: dict[str, spice.Subckt], cell: str, corner: Corner, name: str,
                 run_dir: Path) -> logic.CornerResult:
    """One sequence ("pass" or "isolate") at one corner: ngspice's levels against the expected ones."""
    seq = SEQUENCES[name]
    body, names = deck(subs, cell, corner, seq)
    run_dir = Path(run_dir)
    got = spice.run_deck(run_dir, f"switch {name} {cell} {corner.name}", body, names, corner=corner)
    logic.check_deck(run_dir / "deck.cir", corner)
    ok, rows = True, []
    for k, want in enumerate(expected(cell, seq)):
        for p in judged(cell, name, want):
            v = got[f"s{k}_{p.lower()}"]
            good, what = judge(cell, name, seq, k, p, v, want[p], corner.vdd)
            ok &= good
            rows.append(f"step {k} ({step_label(seq, k)}): {p} = {v:.5f} V, {what}{'' if good else '  MISMATCH'}")
    return logic.CornerResult(cell, corner.name, ok, rows)


def check_cell(netlists: dict[str, Path], cell: str, name: str, run_dir: Path, corners) -> list[logic.CornerResult]:
    """One sequence of the switch bench at each corner (results; the caller judges them)."""
    subs = subckts(netlists, cell)
    return [check_corner(subs, cell, k, name, Path(run_dir) / name / k.name) for k in corners]


def schematic_netlists(cell: str, root: Path) -> dict[str, Path]:
    """The schematics of the switch and the bench's cells (to run the bench before any layout exists)."""
    return {c: Path(root) / "schematics" / f"{c}.cdl" for c in [cell, *bench_cells()]}
