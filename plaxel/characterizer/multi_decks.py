"""The ngspice deck of one input of a cell with several inputs (plx_mux2_1, plx_mux4_1, the switch plx_tgsw):
one input slew, every state of the other inputs and the light or the heavy loads in one deck.

The input (the pin) moves on an ideal source playing the driver-shaped edge (plaxel.characterizer.shape): in
one set of instances it rises, in another it falls, each from the operating point of its starting level (so
every edge starts from a settled state) and followed by a settling window after its end. Its complement pins
(COMPLEMENTS, e.g. SB of S) follow it on sources that are the mirror of the pin's (VDD minus them), so the
pair switches together. Every other input sits at its state's level (a source at VDD or at 0, each complement
at its partner's inverse). Each (edge, state, load) is one instance, named <r|f><state>x<load>; a state may
have the instances of one edge only (the screening's candidate for one output edge, plaxel.characterizer.multi),
but both sources are in every deck so the decks of one slew share their breakpoints. A load given as None leaves
the output unloaded. The loads of one slew are split between two decks: a light one (the loads below the middle
index, and the pin-charge instances at the middle load or, for a switch, unloaded) with a short window and fine
time steps, and a heavy one (the other loads, whose outputs move slowly) with a longer window and steps of at
least HEAVY_STEP_S (HEAVY_COARSE_STEP_S at slow slews).

Measurements of instance t (ngspice lower-cases the names):
- arc decks: d<t>, the delay from the pin's input threshold to the output's threshold in the direction the
  function states for that state; b<n><t> the same from complement n's (opposite) edge; s<t>, the output's
  transition between the slew thresholds in that direction;
- every deck: v0<t> and v1<t>, the output before the edge and at the end;
- where asked: q<n><t>, the charge into input n (0 the pin, 1.. its complements) while it moves between its
  slew thresholds (the pin rising and its complements falling in an r instance, the opposite in an f one).
"""
from __future__ import annotations

from dataclasses import dataclass

from plaxel import CheckError
from plaxel.corners import Corner
from plaxel.signoff import spice
from plaxel.views.liberty import KitFacts
from plaxel.characterizer.decks import T_BEFORE_S, step_s
from plaxel.characterizer.shape import Shape, pwl_text


T0_S = 0.1e-9             # the input edge starts here
# After the input edge has ended (its shape reaches 99.8 % of the swing), before the output's level is read at
# the end of the run. A level not settled within SETTLE_FRAC of its rail fails the run, so a window too short
# fails and never passes. The run stops there, so a shorter window leaves every figure measured before it as it
# was (plx_mux4_1's S0 arc, states 0 and 12, typ: light decks at 2 ns and 0.5 ns agreed within 0.03 ps).
SETTLE_LIGHT_S = 1e-9     # light decks: the loads below the middle load index, the pin-charge instances. On
                          # plx_mux4_1's extracted netlist at the slow corner (S0 arc) 0.5 ns left an output 2.2 %
                          # of VDD from its rail at the first two slews (refused); at 1 ns every level was within
                          # 0.001 % of VDD
SETTLE_HEAVY_S = 6e-9     # heavy decks: the slowest output here (the restoring stage's plx_buf_1 devices into
                          # the greatest load at the slow corner) is within 0.7 % of its rail 5 ns after the edge;
                          # 4 ns left it 3.1 % of VDD away (plx_mux4_1 extracted, slow, S0 arc: refused)
# Time step (time_step_s). Light decks: the single-input decks' rule (decks.step_s: a fortieth of the slew, within
# 1 ps .. 10 ps). Heavy decks (outputs at or above the middle load index, which move slowly): that rule but at least
# HEAVY_STEP_S, and HEAVY_COARSE_STEP_S for slews from HEAVY_COARSE_FROM_S; the input edge is still resolved by its
# own PWL points (plaxel.characterizer.shape.SHAPE_POINTS an edge). Against the same decks with the light rule and a
# 6 ns window throughout, on plx_mux2_1's schematic (every arc at typ, the S arc at slow), every delay and
# transition lay within 0.32 ps and 0.18 % (the light decks' entries unchanged). HEAVY_COARSE_STEP_S against
# HEAVY_STEP_S on plx_mux4_1's S0 arc (states 0 and 12, every heavy load): at slews 0.174 .. 2.51 ns within 0.45 ps
# and 0.16 % (schematic, typ) and 0.31 ps and 0.12 % (extracted, slow); at 0.035 .. 0.097 ns it reached 0.94 ps and
# 0.42 %, so those keep HEAVY_STEP_S.
HEAVY_STEP_S = 10e-12
HEAVY_COARSE_STEP_S = 20e-12
HEAVY_COARSE_FROM_S = 0.15e-9


@dataclass
class State:
    """The other inputs' levels (every input but the pin and its complements) and the output's value after the
    pin rises (hi) and after it falls (lo); None where the output is not driven (three_state)."""
    side: dict[str, int]
    hi: int | None
    lo: int | None


def time_step_s(s: float, heavy: bool) -> float:
    """The largest time step of a deck whose input edge takes s seconds (derated slew): the single-input decks'
    rule (decks.step_s); a heavy deck's at least HEAVY_STEP_S, and HEAVY_COARSE_STEP_S for s from
    HEAVY_COARSE_FROM_S."""
    if not heavy:
        return step_s(s)
    return max(step_s(s), HEAVY_COARSE_STEP_S if s >= HEAVY_COARSE_FROM_S else HEAVY_STEP_S)


def check_symmetric(facts: KitFacts) -> None:
    """A complement's edge is the mirror of its partner's: it crosses its own thresholds when the partner
    crosses the mirrored ones, so the pair's transitions and threshold times agree only when the kit's rise and
    fall thresholds mirror each other (20/80 and 50/50 in the kit's files). CheckError otherwise."""
    pairs = (("input_threshold_pct_rise", "input_threshold_pct_fall"),
             ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_fall"),
             ("slew_upper_threshold_pct_rise", "slew_lower_threshold_pct_fall"))
    for a, b in pairs:
        if abs(facts.pct(a) + facts.pct(b) - 1.0) > 1e-9:
            raise CheckError(f"{a} and {b} do not mirror each other; a complement's mirrored edge would not "
                             "have its partner's transition")


def deck(sub: spice.Subckt, pin: str, comps: list[str], out: str, corner: Corner, facts: KitFacts, shape: Shape,
         slew: float, states: list[State], loads: list[float | None], charge: set[tuple[int, int]],
         arc: bool, heavy: bool = False, edges: list[str] | None = None) -> tuple[str, list[str], dict]:
    """(deck body, measurement names, times): the pin's edges at one slew (index_1 units), every state and
    load; delays and transitions when arc, the pin charges of the instances in charge ((state, load) indices);
    a heavy deck's settling window (SETTLE_HEAVY_S) and time step (time_step_s), else a light one's
    (SETTLE_LIGHT_S, time_step_s). edges gives each state's instances ("rf", "r" or "f"; None: both for every
    state); both sources are in every deck, so every deck of a slew has the same breakpoints (the sources' PWL
    points). CheckError on edges that are not one such string a state, on a pin-charge instance of a state
    without both edges, on a state that sets the pin or its complements, and (arc) on one that does not
    sensitise the arc."""
    edges = ["rf"] * len(states) if edges is None else list(edges)
    if len(edges) != len(states) or any(not e or set(e) - set("rf") for e in edges):
        raise CheckError(f"{sub.name}: instance edges {edges} for {len(states)} states")
    if any(edges[k] != "rf" for k, _ in charge):
        raise CheckError(f"{sub.name}: a pin-charge instance needs both edges")
    if comps:
        check_symmetric(facts)
    vdd = corner.vdd
    s = slew * facts.derate * facts.time_s
    settle = SETTLE_HEAVY_S if heavy else SETTLE_LIGHT_S
    t50 = {rising: T0_S + shape.lead(rising) * s for rising in (True, False)}
    t_end = T0_S + max(shape.lead(r) + shape.tail(r) for r in (True, False)) * s + settle    # edge ends, settles
    pts = {True: [(0.0, 0.0)] + shape.pwl(True, t50[True], s, vdd),
           False: [(0.0, vdd)] + shape.pwl(False, t50[False], s, vdd)}
    tmax = time_step_s(s, heavy)
    pct = facts.pct
    vin = {True: pct("input_threshold_pct_rise") * vdd, False: pct("input_threshold_pct_fall") * vdd}
    vout = {True: pct("output_threshold_pct_rise") * vdd, False: pct("output_threshold_pct_fall") * vdd}
    # The slew thresholds an edge crosses first and last, by its direction.
    first = {True: pct("slew_lower_threshold_pct_rise") * vdd, False: pct("slew_upper_threshold_pct_fall") * vdd}
    last = {True: pct("slew_upper_threshold_pct_rise") * vdd, False: pct("slew_lower_threshold_pct_fall") * vdd}
    # Charge windows (the sources are ideal, so these are exact): the pin between its slew thresholds; a
    # complement (VDD minus the pin) crosses its own thresholds while the pin crosses VDD minus them.
    win = {}
    for rising in (True, False):
        win[(0, rising)] = tuple(t50[rising] + shape.tau_at(rising, v / vdd) * s for v in (first[rising], last[rising]))
        for n in range(1, len(comps) + 1):
            win[(n, rising)] = tuple(t50[rising] + shape.tau_at(rising, 1 - v / vdd) * s
                                     for v in (first[not rising], last[not rising]))
    lines = [spice.corner_lines(corner) + sub.text, f"Vdd vdd 0 {vdd}", "Vss vss 0 0", f"Vhi hi 0 {vdd}",
             "Vlo lo 0 0"]
    for e, rising in (("r", True), ("f", False)):
        lines.append(f"Vin{e} a{e} 0 PWL({pwl_text(pts[rising])})")
        if comps:
            lines.append(f"Vinb{e} ab{e} 0 PWL({pwl_text([(t, vdd - v) for t, v in pts[rising]])})")
    edge = {True: "RISE=1", False: "FALL=1"}
    names = []
    for k, st in enumerate(states):
        if set(st.side) & {pin, *comps}:
            raise CheckError(f"{sub.name}: state {st.side} sets the pin {pin} or its complements")
        if arc and (st.hi is None or st.lo is None or st.hi == st.lo):
            raise CheckError(f"{sub.name}: state {st.side} does not sensitise {pin} -> {out}")
        for j, load in enumerate(loads):
            for e, rising in (("r", True), ("f", False)):
                if e not in edges[k]:
                    continue
                t = f"{e}{k}x{j}"
                nets = {"VDD": "vdd", "VSS": "vss", out: f"y{t}"}
                nets.update({p: "hi" if v else "lo" for p, v in st.side.items()})
                for n, p in enumerate([pin, *comps]):
                    src = f"a{e}" if n == 0 else f"ab{e}"
                    if (k, j) in charge:
                        lines.append(f"Vm{n}_{t} {src} {src}{n}_{t} 0")
                        nets[p] = f"{src}{n}_{t}"
                    else:
                        nets[p] = src
                lines.append(sub.instance(f"c{t}", nets))
                if load is not None:
                    lines.append(f"Cl{t} y{t} 0 {load * facts.cap_f:.6e}")
                if arc:
                    # The output goes to hi after the pin rises (rising when it is 1), to lo after it falls; a
                    # complement moves the other way.
                    up = bool(st.hi if rising else st.lo)
                    targ = f"TARG v(y{t}) VAL={vout[up]} {edge[up]}"
                    lines.append(f".meas tran d{t} TRIG v(a{e}) VAL={vin[rising]} {edge[rising]} {targ}")
                    names.append(f"d{t}")
                    for n in range(1, len(comps) + 1):
                        lines.append(f".meas tran b{n}{t} TRIG v(ab{e}) VAL={vin[not rising]} {edge[not rising]} "
                                     f"{targ}")
                        names.append(f"b{n}{t}")
                    lines.append(f".meas tran s{t} TRIG v(y{t}) VAL={first[up]} {edge[up]} "
                                 f"TARG v(y{t}) VAL={last[up]} {edge[up]}")
                    names.append(f"s{t}")
                for m, at in (("v0", T_BEFORE_S), ("v1", t_end)):
                    lines.append(f".meas tran {m}{t} FIND v(y{t}) AT={at:.6e}")
                    names.append(f"{m}{t}")
                if (k, j) in charge:
                    for n in range(len(comps) + 1):
                        t0, t1 = sorted(win[(n, rising)])
                        lines.append(f".meas tran q{n}{t} INTEG i(Vm{n}_{t}) FROM={t0:.6e} TO={t1:.6e}")
                        names.append(f"q{n}{t}")
    lines.append(f".tran 1p {t_end + 20e-12:.6e} 0 {tmax:.3e}")
    times = dict(t50r=t50[True], t50f=t50[False], t_end=t_end, dv_r=last[True] - first[True],
                 dv_f=first[False] - last[False])
    return "\n".join(lines) + "\n", names, times
