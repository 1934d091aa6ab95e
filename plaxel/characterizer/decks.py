"""The characterizer's ngspice decks: NLDM tables of a single-input arc, and the DC states of every cell.

Table deck (one input slew, every load): the input rises, settles SETTLE_S, falls and settles again. The
output's direction after each input edge is the one the cell's function states (plaxel.cells FUNCTIONS), and
the deck's measurements follow it: the delay from the input's threshold to the output's, the output's
transition between the slew thresholds, the pin charge between the input's slew thresholds, and the output
level before the first edge and after each one. The levels are judged in Python (settled within SETTLE_FRAC
of the rail the function states) and give the timing_sense from what was measured.

DC deck: one instance per cell and legal input state (plaxel.views.states: a state with a complementary pair
equal is outside the cell's use and is not simulated), each on its own supplies: the power delivered by every
source (the leakage) and each output's voltage (judged against the function with the logic check's bounds;
a three_state output only where it is driven, its level floats elsewhere).
Cells of several inputs (multiplexers, the switch): plaxel.characterizer.multi and multi_decks.
"""
from __future__ import annotations

from pathlib import Path

from plaxel import CheckError
from plaxel.cells import CELLS, inputs, outputs
from plaxel.corners import Corner
from plaxel.signoff import spice
from plaxel.signoff.logic import level
from plaxel.views import states as ST
from plaxel.views.liberty import KitFacts, evaluate, when_of
from plaxel.characterizer.shape import Shape, pwl_text

SETTLE_S = 12e-9          # after an input edge, before the next one (plus 4 slews); checked by the deck
SETTLE_FRAC = 0.02        # a settled output lies within 2 % of VDD of its rail
T_BEFORE_S = 0.05e-9      # the output level before the first input edge (which starts at 0.1 ns)


def step_s(s: float) -> float:
    """The largest time step of a deck whose input edge takes s seconds (between its slew thresholds, derated): a
    fortieth of it, within 1 ps .. 10 ps."""
    return min(max(s / 40, 1e-12), 10e-12)


def arc_of(cell: str) -> tuple[str, str, int, int]:
    """(input, output, output after the input rises, output after it falls) of a single-input logic cell."""
    ins, outs = inputs(cell), outputs(cell)
    if len(ins) != 1 or len(outs) != 1:
        raise CheckError(f"{cell}: {len(ins)} inputs and {len(outs)} outputs; these decks take single-input, "
                         "single-output logic cells (cells of several inputs: plaxel.characterizer.multi)")
    pin_in, pin_out = ins[0], outs[0]
    func = CELLS[cell].FUNCTIONS[pin_out]
    after_rise, after_fall = evaluate(func, {pin_in: 1}), evaluate(func, {pin_in: 0})
    if after_rise == after_fall:
        raise CheckError(f"{cell}: {pin_out} = {func} does not follow {pin_in}; no arc to characterize")
    return pin_in, pin_out, after_rise, after_fall


def table_deck(sub: spice.Subckt, cell: str, corner: Corner, facts: KitFacts, shape: Shape, slew: float,
               loads: list[float]) -> tuple[str, list[str], dict]:
    """One input slew, every load: delays, transitions, pin charge and settled levels per load."""
    pin_in, pin_out, after_rise, after_fall = arc_of(cell)
    vdd = corner.vdd
    s = slew * facts.derate * facts.time_s
    t50r = 0.1e-9 + shape.lead(True) * s
    t_fall0 = t50r + shape.tail(True) * s + SETTLE_S + 4 * s
    t50f = t_fall0 + shape.lead(False) * s
    t_end = t50f + shape.tail(False) * s + SETTLE_S + 4 * s
    ta = t50r - shape.lead(True) * s
    pts = [(0.0, 0.0)] + shape.pwl(True, t50r, s, vdd) + shape.pwl(False, t50f, s, vdd)
    tmax = step_s(s)
    vin = {True: facts.pct("input_threshold_pct_rise") * vdd, False: facts.pct("input_threshold_pct_fall") * vdd}
    vout = {True: facts.pct("output_threshold_pct_rise") * vdd, False: facts.pct("output_threshold_pct_fall") * vdd}
    lr, hr = facts.pct("slew_lower_threshold_pct_rise") * vdd, facts.pct("slew_upper_threshold_pct_rise") * vdd
    lf, hf = facts.pct("slew_lower_threshold_pct_fall") * vdd, facts.pct("slew_upper_threshold_pct_fall") * vdd
    # Pin charge windows: the input between its slew thresholds (it is an ideal source, so these are exact).
    qr0, qr1 = (t50r + shape.tau_at(True, x / vdd) * s for x in (lr, hr))
    qf0, qf1 = (t50f + shape.tau_at(False, x / vdd) * s for x in (hf, lf))
    lines = [spice.corner_lines(corner) + sub.text, f"Vdd vdd 0 {vdd}", "Vss vss 0 0",
             f"Vin a 0 PWL({pwl_text(pts)})"]
    names = []
    edge = {True: "RISE=1", False: "FALL=1"}
    for j, c in enumerate(loads):
        nets = {pin_in: f"a{j}", pin_out: f"y{j}", "VDD": "vdd", "VSS": "vss"}
        lines += [f"Vm{j} a a{j} 0", sub.instance(f"d{j}", nets), f"Cl{j} y{j} 0 {c * facts.cap_f:.6e}"]
        # After the input rises the output goes to after_rise (rising when it is 1), and back after it falls.
        for tag, in_rising, out_rising in (("i", True, bool(after_rise)), ("j", False, bool(after_fall))):
            lines.append(f".meas tran d{tag}{j} TRIG v(a) VAL={vin[in_rising]} {edge[in_rising]} "
                         f"TARG v(y{j}) VAL={vout[out_rising]} {edge[out_rising]}")
        lines += [
            f".meas tran tf{j} TRIG v(y{j}) VAL={hf} FALL=1 TARG v(y{j}) VAL={lf} FALL=1",
            f".meas tran tr{j} TRIG v(y{j}) VAL={lr} RISE=1 TARG v(y{j}) VAL={hr} RISE=1",
            f".meas tran qr{j} INTEG i(Vm{j}) FROM={qr0:.6e} TO={qr1:.6e}",
            f".meas tran qf{j} INTEG i(Vm{j}) FROM={qf0:.6e} TO={qf1:.6e}",
            f".meas tran v0{j} FIND v(y{j}) AT={T_BEFORE_S:.6e}",
            f".meas tran v1{j} FIND v(y{j}) AT={t_fall0:.6e}",
            f".meas tran v2{j} FIND v(y{j}) AT={t_end:.6e}",
        ]
        names += [f"{k}{j}" for k in ("di", "dj", "tf", "tr", "qr", "qf", "v0", "v1", "v2")]
    lines.append(f".tran 1p {t_end + 20e-12:.6e} 0 {tmax:.3e}")
    times = dict(ta=ta, t50r=t50r, t_fall0=t_fall0, t50f=t50f, t_end=t_end, dv_r=hr - lr, dv_f=hf - lf)
    return "\n".join(lines) + "\n", names, times


def settled(v: float, want: int, vdd: float) -> bool:
    return abs(v - want * vdd) <= SETTLE_FRAC * vdd


def sense_of(v0: float, v1: float, v2: float, vdd: float) -> str:
    """timing_sense from the measured output levels: before the input rose (v0), after it rose (v1), after it
    fell (v2). negative_unate when the output fell after the input rose (and rose after it fell), positive_unate
    when it rose (and fell); CheckError when the two edges do not both move the output across half the supply."""
    up, down = v1 - v0, v2 - v1
    if up < -0.5 * vdd and down > 0.5 * vdd:
        return "negative_unate"
    if up > 0.5 * vdd and down < -0.5 * vdd:
        return "positive_unate"
    raise CheckError(f"output levels {v0:.4g}, {v1:.4g}, {v2:.4g} V: not one unate arc")


def read_table_point(cell: str, res: dict, j: int, vdd: float) -> tuple[str, dict[str, float]]:
    """The sense and the four figures (s) of load j, after the settled levels were checked against the function."""
    pin_in, pin_out, after_rise, after_fall = arc_of(cell)
    v0, v1, v2 = res[f"v0{j}"], res[f"v1{j}"], res[f"v2{j}"]
    for what, v, want in (("before the input rose", v0, after_fall), ("after the input rose", v1, after_rise),
                          ("after the input fell", v2, after_fall)):
        if not settled(v, want, vdd):
            raise CheckError(f"{cell} load {j}: {pin_out} = {v:.4g} V {what}; {CELLS[cell].FUNCTIONS[pin_out]} "
                             f"states {want} (within {SETTLE_FRAC:.0%} of VDD)")
    sense = sense_of(v0, v1, v2, vdd)
    d_after_rise, d_after_fall = res[f"di{j}"], res[f"dj{j}"]
    if after_rise:
        rise, fall = d_after_rise, d_after_fall
    else:
        rise, fall = d_after_fall, d_after_rise
    return sense, {"cell_rise": rise, "cell_fall": fall, "rise_transition": res[f"tr{j}"],
                   "fall_transition": res[f"tf{j}"]}


def pin_charge_cap(q: float, dv: float) -> float:
    """Capacitance from the charge into a pin while its voltage moves by dv (between the slew thresholds)."""
    if dv <= 0:
        raise CheckError("pin charge window of no voltage")
    return abs(q) / dv


def dc_deck(subs: dict[str, spice.Subckt], corner: Corner) -> tuple[str, list[str], dict]:
    """DC operating points: every input state of every cell, each cell on its own supplies; the current of
    every source and the voltage of every output."""
    vdd = corner.vdd
    lines = [spice.corner_lines(corner)] + [s.text for s in subs.values()]
    names, states = [], {}
    k = 0
    for cell, sub in subs.items():
        ins, outs = inputs(cell), outputs(cell)
        vectors = [tuple((n >> b) & 1 for b in range(len(ins))) for n in range(2 ** len(ins))]
        vectors = [v for v in vectors if ST.is_legal(cell, dict(zip(ins, v)))]    # no complementary pair equal
        for vec in vectors:
            nets = {"VDD": f"vdd{k}", "VSS": f"vss{k}"}
            lines += [f"Vdd{k} vdd{k} 0 {vdd}", f"Vss{k} vss{k} 0 0"]
            src = [(f"Vdd{k}", vdd)]
            for pin, bit in zip(ins, vec):        # named state first, then pin: A1 of state 2 is not A of 12
                nets[pin] = f"i{k}_{pin.lower()}"
                lines.append(f"Vi{k}_{pin.lower()} i{k}_{pin.lower()} 0 {vdd * bit}")
                src.append((f"Vi{k}_{pin.lower()}", vdd * bit))
            for pin in outs:
                nets[pin] = f"{pin.lower()}{k}"
                lines.append(f".meas dc v_{pin.lower()}{k} FIND v({pin.lower()}{k}) AT=0")
                names.append(f"v_{pin.lower()}{k}")
            lines.append(sub.instance(f"c{k}", nets))
            for vs, _ in src:
                lines.append(f".meas dc i_{vs.lower()} FIND i({vs}) AT=0")
                names.append(f"i_{vs.lower()}")
            states[k] = (cell, vec, src)
            k += 1
    lines += ["Vdum dum 0 0", "Rdum dum 0 1k", ".dc Vdum 0 1 1"]
    return "\n".join(lines) + "\n", names, states


def read_dc(states: dict, res: dict, corner: Corner, power_w: float) -> dict[str, dict[str, float]]:
    """{cell: {when: leakage in Liberty units}}; CheckError when an output is not at the level its function
    states in that input state (the logic check's bounds at this corner)."""
    out: dict[str, dict[str, float]] = {}
    for k, (cell, vec, src) in states.items():
        ins = inputs(cell)
        values = dict(zip(ins, vec))
        for pin in outputs(cell):
            if not ST.driven(cell, pin, values):       # a three_state output while it is off floats
                continue
            want = evaluate(CELLS[cell].FUNCTIONS[pin], values)
            v = res[f"v_{pin.lower()}{k}"]
            if level(v, corner.vdd) != want:
                raise CheckError(f"{cell} at {corner.name}: {pin} = {v:.4g} V with {values or 'no inputs'}; "
                                 f"{CELLS[cell].FUNCTIONS[pin]} states {want}")
        # Power delivered by every source: -V * I (ngspice's source current flows in at the + node).
        p = sum(-v * res[f"i_{vs.lower()}"] for vs, v in src)
        out.setdefault(cell, {})[when_of(ins, vec)] = p / power_w
    return out


def deck_dir(run_dir: Path, corner: Corner, *parts: str) -> Path:
    return Path(run_dir).joinpath(corner.name, *parts)
