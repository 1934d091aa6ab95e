"""The ngspice decks of a latch cell (KIND "latch": plx_cfgbit) and the readers of their results.

Pins by role (plaxel.views.liberty_latch.latch_roles, from the cell's intent): the enable (WE), the data input
(D), its complement (DB, always driven as !D with the same edge), the true and complement outputs (Q: IQ, QB:
IQN). Every input is an ideal source playing the driver-shaped edge (plaxel.characterizer.shape) at the slew
of the table point.

- Enable deck (one slew, every load): WE falls, D and DB change to the opposite of the stored value, WE rises
  (the write of a 1), and again for a 0. Delay from WE's input threshold to the output's, the output's
  transition, and the output's settled level before and after each write.
- Data deck (one slew, every load): WE held high, D rises (DB falls) and falls again: delays from D and from
  DB, transitions, and the settled levels of the output and of both inputs (the timing_sense is read from them).
- In both, each load index is one instance with the tabulated output loaded and the other output at OTHER_LOAD;
  the middle slew's deck holds one more instance (both outputs at OTHER_LOAD) for the input pin charge: of WE
  on the write of a 1 and the close after it, of D and DB with WE low (enable deck) and with WE high (data
  deck). Each charge measurement is named q<pin><0 rise | 1 fall>.
- DC deck: every leakage state (latch_states) as one instance on its own supplies, the stored value chosen by
  .nodeset and then checked from the solved levels.
- Probe deck (setup and hold): one instance, both outputs at OTHER_LOAD, the stored value set by the operating
  point with WE high; D (with DB) moves and WE falls at a given offset, then D toggles back with WE low, and
  the stored value is read JUDGE_S later (stored: both outputs at complementary logic levels, or the
  probe is undecided and fails).
"""
from __future__ import annotations

from dataclasses import dataclass

from plaxel import CheckError
from plaxel.corners import Corner
from plaxel.signoff import spice
from plaxel.signoff.logic import level
from plaxel.views.liberty import KitFacts
from plaxel.views.liberty_latch import Roles, latch_roles, latch_states, state_when
from plaxel.characterizer.decks import SETTLE_FRAC, SETTLE_S, T_BEFORE_S, settled, step_s
from plaxel.characterizer.shape import Shape, pwl_text

# The load on the output that is not tabulated, and on both outputs in the probe and pin-charge instances:
# 3 fF, the gate load of the routing switch that plx_cfgbit's sizing assumed (its module's docstring).
OTHER_LOAD_PF = 0.003
T0_S = 0.1e-9             # the first input edge starts here
QUIET_S = 2e-9            # after an edge that writes nothing, before the next edge
JUDGE_S = 5e-9            # probe: the stored value is read this long after D toggled back with WE low


# ---------------------------------------------------------------------------------------------------- edges

@dataclass
class Edge:
    rising: bool
    t50: float
    start: float
    end: float


def edge_from(start: float, rising: bool, shape: Shape, s: float) -> Edge:
    """The shaped edge of slew s (seconds, lower-upper threshold time) that starts at `start`."""
    t50 = start + shape.lead(rising) * s
    return Edge(rising, t50, start, t50 + shape.tail(rising) * s)


def edge_at(t_thr: float, rising: bool, shape: Shape, s: float, frac: float) -> Edge:
    """The shaped edge that crosses frac of VDD at t_thr."""
    t50 = t_thr - shape.tau_at(rising, frac) * s
    return Edge(rising, t50, t50 - shape.lead(rising) * s, t50 + shape.tail(rising) * s)


def wave(v0: int, edges: list[Edge], shape: Shape, s: float, vdd: float) -> str:
    """PWL text of a signal starting at v0 (0 or 1) through its edges; CheckError on overlapping edges."""
    pts = [(0.0, v0 * vdd)]
    level_now = v0
    for e in edges:
        if e.rising == bool(level_now) or e.start <= pts[-1][0]:
            raise CheckError(f"input edges overlap or repeat a level at {e.t50:.4e} s")
        pts += shape.pwl(e.rising, e.t50, s, vdd)
        level_now = int(e.rising)
    return pwl_text(pts)


def _max_step(*slews: float) -> float:
    return step_s(min(slews))


def thresholds(facts: KitFacts, vdd: float) -> dict:
    pct = facts.pct
    return dict(vin={True: pct("input_threshold_pct_rise") * vdd, False: pct("input_threshold_pct_fall") * vdd},
                vout={True: pct("output_threshold_pct_rise") * vdd, False: pct("output_threshold_pct_fall") * vdd},
                lr=pct("slew_lower_threshold_pct_rise") * vdd, hr=pct("slew_upper_threshold_pct_rise") * vdd,
                lf=pct("slew_lower_threshold_pct_fall") * vdd, hf=pct("slew_upper_threshold_pct_fall") * vdd)


def _dir(rising: bool) -> str:
    return "RISE=1" if rising else "FALL=1"


def _charge_window(e: Edge, shape: Shape, s: float, th: dict, vdd: float) -> tuple[float, float]:
    """The times an input edge spends between its slew thresholds (it is an ideal source: exact)."""
    lo, hi = (th["lr"], th["hr"]) if e.rising else (th["hf"], th["lf"])
    return tuple(e.t50 + shape.tau_at(e.rising, x / vdd) * s for x in (lo, hi))


def _output_meas(y: str, tag: str, trig: list[tuple[str, Edge]], out_rising: list[bool], th: dict,
                 checks: list[float]) -> tuple[list[str], list[str]]:
    """Delays from each (input net, edge) to output y's threshold in the direction given, y's rise and fall
    transition after the first edge that moves it that way, and y's level at each check time."""
    lines, names = [], []
    for k, ((net, e), up) in enumerate(zip(trig, out_rising)):
        lines.append(f".meas tran d{k}{tag} TRIG v({net}) VAL={th['vin'][e.rising]} {_dir(e.rising)} TD={e.start:.6e} "
                     f"TARG v({y}) VAL={th['vout'][up]} {_dir(up)} TD={e.start:.6e}")
        names.append(f"d{k}{tag}")
    t_up = next(e.start for (_, e), up in zip(trig, out_rising) if up)
    t_dn = next(e.start for (_, e), up in zip(trig, out_rising) if not up)
    lines += [f".meas tran tr{tag} TRIG v({y}) VAL={th['lr']} RISE=1 TD={t_up:.6e} "
              f"TARG v({y}) VAL={th['hr']} RISE=1 TD={t_up:.6e}",
              f".meas tran tf{tag} TRIG v({y}) VAL={th['hf']} FALL=1 TD={t_dn:.6e} "
              f"TARG v({y}) VAL={th['lf']} FALL=1 TD={t_dn:.6e}"]
    names += [f"tr{tag}", f"tf{tag}"]
    for k, t in enumerate(checks):
        lines.append(f".meas tran l{k}{tag} FIND v({y}) AT={t:.6e}")
        names.append(f"l{k}{tag}")
    return lines, names


def _instances(sub: spice.Subckt, r: Roles, loads: list[float], facts: KitFacts, nets: dict[str, str],
               extra: bool) -> tuple[list[str], list[tuple[str, str, str]]]:
    """Per load j: instance a<j> (Q loaded by it, QB by OTHER_LOAD) and b<j> (the reverse); with extra, one
    instance c with both outputs at OTHER_LOAD and a 0 V meter Vm<pin>c on each input. Returns the lines and
    (tag, output pin, output net) of the tabulated outputs."""
    other = OTHER_LOAD_PF * 1e-12
    lines, outs = [], []
    for j, c in enumerate(loads):
        for tag, pin, loads_q in ((f"a{j}", r.q, (c * facts.cap_f, other)), (f"b{j}", r.qb, (other, c * facts.cap_f))):
            n = dict(nets, **{r.q: f"q{tag}", r.qb: f"qb{tag}"})
            lines += [sub.instance(tag, n), f"Clq{tag} q{tag} 0 {loads_q[0]:.6e}",
                      f"Clqb{tag} qb{tag} 0 {loads_q[1]:.6e}"]
            outs.append((tag, pin, n[pin]))
    if extra:
        n = {**nets, r.q: "qc", r.qb: "qbc"}
        for p in (r.enable, r.data, r.comp):
            lines.append(f"Vm{p.lower()}c {nets[p]} {nets[p]}c 0")
            n[p] = f"{nets[p]}c"
        lines += [sub.instance("c", n), f"Clqc qc 0 {other:.6e}", f"Clqbc qbc 0 {other:.6e}"]
        outs.append(("c", r.q, "qc"))
    return lines, outs


def _head(sub: spice.Subckt, corner: Corner) -> list[str]:
    return [spice.corner_lines(corner) + sub.text, f"Vdd vdd 0 {corner.vdd}", "Vss vss 0 0"]


# ---------------------------------------------------------------------------------------------------- decks

def enable_deck(sub: spice.Subckt, r: Roles, corner: Corner, facts: KitFacts, shape: Shape, slew: float,
                loads: list[float], pin_charge: bool) -> tuple[str, list[str], dict]:
    """WE rising with D opposite the stored value, a 1 written then a 0; every load (see the module text)."""
    vdd, th = corner.vdd, thresholds(facts, corner.vdd)
    s = slew * facts.derate * facts.time_s
    e1 = edge_from(T0_S, False, shape, s)                      # WE falls (Q holds 0 from the operating point)
    e2 = edge_from(e1.end + QUIET_S, True, shape, s)           # D rises, DB falls
    e3 = edge_from(e2.end + QUIET_S, True, shape, s)           # WE rises: a 1 is written
    e4 = edge_from(e3.end + SETTLE_S + 4 * s, False, shape, s)
    e5 = edge_from(e4.end + QUIET_S, False, shape, s)          # D falls, DB rises
    e6 = edge_from(e5.end + QUIET_S, True, shape, s)           # WE rises: a 0 is written
    t_end = e6.end + SETTLE_S + 4 * s
    nets = {r.enable: "we", r.data: "d", r.comp: "db", "VDD": "vdd", "VSS": "vss"}
    lines = _head(sub, corner) + [
        f"Vwe we 0 PWL({wave(1, [e1, e3, e4, e6], shape, s, vdd)})",
        f"Vd d 0 PWL({wave(0, [e2, e5], shape, s, vdd)})",
        f"Vdb db 0 PWL({wave(1, [_flip(e2), _flip(e5)], shape, s, vdd)})"]
    inst, outs = _instances(sub, r, loads, facts, nets, pin_charge)
    lines += inst
    names: list[str] = []
    checks = [e3.start, e4.start, e6.start, t_end]
    for tag, pin, y in outs:
        q_after = 1 if pin == r.q else 0                       # the output's level after the first write
        ml, mn = _output_meas(y, tag, [("we", e3), ("we", e6)], [bool(q_after), not q_after], th, checks)
        lines += ml
        names += mn
    times = dict(checks=checks, t_end=t_end)
    if pin_charge:
        lines += _charge_meas(f"Vm{r.enable.lower()}c", "we", [e3, e4], shape, s, th, vdd)
        # D and DB while WE is low (the hold state): D rises at e2 and falls at e5, DB the opposite.
        lines += _charge_meas(f"Vm{r.data.lower()}c", "d", [e2, e5], shape, s, th, vdd)
        lines += _charge_meas(f"Vm{r.comp.lower()}c", "db", [_flip(e5), _flip(e2)], shape, s, th, vdd)
        names += ["qwe0", "qwe1", "qd0", "qd1", "qdb0", "qdb1"]
        times["dv"] = (th["hr"] - th["lr"], th["hf"] - th["lf"])
    lines.append(f".tran 1p {t_end + 20e-12:.6e} 0 {_max_step(s):.3e}")
    return "\n".join(lines) + "\n", names, times


def data_deck(sub: spice.Subckt, r: Roles, corner: Corner, facts: KitFacts, shape: Shape, slew: float,
              loads: list[float], pin_charge: bool) -> tuple[str, list[str], dict]:
    """WE high; D rises (DB falls), then falls (DB rises); every load (see the module text)."""
    vdd, th = corner.vdd, thresholds(facts, corner.vdd)
    s = slew * facts.derate * facts.time_s
    e1 = edge_from(T0_S, True, shape, s)
    e2 = edge_from(e1.end + SETTLE_S + 4 * s, False, shape, s)
    t_end = e2.end + SETTLE_S + 4 * s
    nets = {r.enable: "we", r.data: "d", r.comp: "db", "VDD": "vdd", "VSS": "vss"}
    lines = _head(sub, corner) + [
        f"Vwe we 0 {vdd}",
        f"Vd d 0 PWL({wave(0, [e1, e2], shape, s, vdd)})",
        f"Vdb db 0 PWL({wave(1, [_flip(e1), _flip(e2)], shape, s, vdd)})"]
    inst, outs = _instances(sub, r, loads, facts, nets, pin_charge)
    lines += inst
    names: list[str] = []
    checks = [T_BEFORE_S, e2.start, t_end]
    for tag, pin, y in outs:
        up = pin == r.q                                        # the output rises after D rises
        trig = [("d", e1), ("d", e2), ("db", _flip(e1)), ("db", _flip(e2))]
        ml, mn = _output_meas(y, tag, trig, [up, not up, up, not up], th, checks)
        lines += ml
        names += mn
    for k, t in enumerate(checks):
        lines += [f".meas tran ind{k} FIND v(d) AT={t:.6e}", f".meas tran indb{k} FIND v(db) AT={t:.6e}"]
        names += [f"ind{k}", f"indb{k}"]
    times = dict(checks=checks, t_end=t_end)
    if pin_charge:
        lines += _charge_meas(f"Vm{r.data.lower()}c", "d", [e1, e2], shape, s, th, vdd)
        lines += _charge_meas(f"Vm{r.comp.lower()}c", "db", [_flip(e2), _flip(e1)], shape, s, th, vdd)
        names += ["qd0", "qd1", "qdb0", "qdb1"]
        times["dv"] = (th["hr"] - th["lr"], th["hf"] - th["lf"])
    lines.append(f".tran 1p {t_end + 20e-12:.6e} 0 {_max_step(s):.3e}")
    return "\n".join(lines) + "\n", names, times


def _flip(e: Edge) -> Edge:
    return Edge(not e.rising, e.t50, e.start, e.end)


def _charge_meas(meter: str, tag: str, edges: list[Edge], shape: Shape, s: float, th: dict,
                 vdd: float) -> list[str]:
    """Charge through a meter while each edge (a rise, then a fall) moves between its slew thresholds."""
    out = []
    for k, e in enumerate(edges):
        t0, t1 = _charge_window(e, shape, s, th, vdd)
        out.append(f".meas tran q{tag}{k} INTEG i({meter}) FROM={t0:.6e} TO={t1:.6e}")
    return out


def dc_deck(sub: spice.Subckt, cell: str, corner: Corner) -> tuple[str, list[str], list[tuple]]:
    """Every leakage state on its own supplies; the stored value set by .nodeset; each source's current and
    both outputs' voltages."""
    r = latch_roles(cell)
    vdd = corner.vdd
    lines = [spice.corner_lines(corner), sub.text]
    names, states = [], []
    for k, st in enumerate(latch_states(cell)):
        nets = {"VDD": f"vdd{k}", "VSS": f"vss{k}", r.q: f"q{k}", r.qb: f"qb{k}"}
        lines += [f"Vdd{k} vdd{k} 0 {vdd}", f"Vss{k} vss{k} 0 0"]
        src = [(f"Vdd{k}", vdd)]
        for pin in (r.data, r.comp, r.enable):
            nets[pin] = f"{pin.lower()}{k}"
            lines.append(f"V{pin.lower()}{k} {pin.lower()}{k} 0 {vdd * st[pin]}")
            src.append((f"V{pin.lower()}{k}", vdd * st[pin]))
        lines += [sub.instance(f"c{k}", nets), f".nodeset v(q{k})={vdd * st[r.q]} v(qb{k})={vdd * (1 - st[r.q])}"]
        for pin in (r.q, r.qb):
            lines.append(f".meas dc v_{pin.lower()}{k} FIND v({nets[pin]}) AT=0")
            names.append(f"v_{pin.lower()}{k}")
        for vs, _ in src:
            lines.append(f".meas dc i_{vs.lower()} FIND i({vs}) AT=0")
            names.append(f"i_{vs.lower()}")
        states.append((k, st, src))
    lines += ["Vdum dum 0 0", "Rdum dum 0 1k", ".dc Vdum 0 1 1"]
    return "\n".join(lines) + "\n", names, states


def read_dc(cell: str, states: list[tuple], res: dict, corner: Corner, power_w: float) -> dict[str, float]:
    """{when: leakage in Liberty units}; CheckError when an output is not at the state's level (the logic
    check's bounds): the state was not held."""
    r = latch_roles(cell)
    out = {}
    for k, st, src in states:
        for pin, want in ((r.q, st[r.q]), (r.qb, 1 - st[r.q])):
            v = res[f"v_{pin.lower()}{k}"]
            if level(v, corner.vdd) != want:
                raise CheckError(f"{cell} at {corner.name}: {pin} = {v:.4g} V in state {state_when(cell, st)}; "
                                 f"expected {want}")
        out[state_when(cell, st)] = sum(-v * res[f"i_{vs.lower()}"] for vs, v in src) / power_w
    return out


# ---------------------------------------------------------------------------------------------------- probes

@dataclass(frozen=True)
class Probe:
    """One setup or hold simulation: kind 'setup' (offset = WE's fall minus D's edge, at the input
    thresholds) or 'hold' (offset = D's edge minus WE's fall); D rises (d_rising) or falls, DB the opposite."""
    kind: str
    d_rising: bool
    we_slew: float            # Liberty time units
    d_slew: float
    offset: float             # seconds


def probe_deck(sub: spice.Subckt, r: Roles, corner: Corner, facts: KitFacts, shape: Shape, p: Probe,
               reach: float) -> tuple[str, list[str]]:
    """The probe's deck; reach (s) is the largest |offset| of its search, so that every probe of a search
    places D's and WE's edges at the same time and only the offset moves."""
    if p.kind not in ("setup", "hold"):
        raise CheckError(f"probe kind {p.kind!r}")
    vdd, th = corner.vdd, thresholds(facts, corner.vdd)
    sw, sd = (x * facts.derate * facts.time_s for x in (p.we_slew, p.d_slew))
    lead = max(shape.lead(True), shape.lead(False)) * max(sw, sd) + max(sw, sd)
    t_ref = T0_S + reach + lead
    t_d, t_we = (t_ref, t_ref + p.offset) if p.kind == "setup" else (t_ref + p.offset, t_ref)
    we = edge_at(t_we, False, shape, sw, th["vin"][False] / vdd)
    d = edge_at(t_d, p.d_rising, shape, sd, th["vin"][p.d_rising] / vdd)
    back = edge_from(max(d.end, we.end) + QUIET_S, not p.d_rising, shape, sd)
    t_judge = back.end + JUDGE_S
    d0 = 0 if p.d_rising else 1
    nets = {r.enable: "we", r.data: "d", r.comp: "db", r.q: "q", r.qb: "qb", "VDD": "vdd", "VSS": "vss"}
    other = OTHER_LOAD_PF * 1e-12
    lines = _head(sub, corner) + [
        f"Vwe we 0 PWL({wave(1, [we], shape, sw, vdd)})",
        f"Vd d 0 PWL({wave(d0, [d, back], shape, sd, vdd)})",
        f"Vdb db 0 PWL({wave(1 - d0, [_flip(d), _flip(back)], shape, sd, vdd)})",
        sub.instance("p", nets), f"Clq q 0 {other:.6e}", f"Clqb qb 0 {other:.6e}",
        f".meas tran vq0 FIND v(q) AT={T0_S:.6e}", f".meas tran vqb0 FIND v(qb) AT={T0_S:.6e}",
        f".meas tran vq FIND v(q) AT={t_judge:.6e}", f".meas tran vqb FIND v(qb) AT={t_judge:.6e}",
        f".tran 1p {t_judge + 20e-12:.6e} 0 {_max_step(sw, sd):.3e}"]
    return "\n".join(lines) + "\n", ["vq0", "vqb0", "vq", "vqb"]


def stored(vq: float, vqb: float, vdd: float, where: str) -> int:
    """The value a latch holds from its two outputs' levels: Q at a logic level and QB at the other (the
    logic check's bounds); CheckError (undecided) otherwise."""
    a, b = level(vq, vdd), level(vqb, vdd)
    if a is None or b is None or a == b:
        raise CheckError(f"{where}: stored value undecided (Q = {vq:.4g} V, QB = {vqb:.4g} V)")
    return a


def probe_passes(p: Probe, res: dict, vdd: float, where: str) -> bool:
    """The criterion: the stored value after the window is the new D value (setup) or the value held before D
    changed (hold). The preset (before any edge) must hold that earlier value."""
    d0 = 0 if p.d_rising else 1
    if stored(res["vq0"], res["vqb0"], vdd, f"{where} before the edges") != d0:
        raise CheckError(f"{where}: the operating point did not store {d0} before the edges")
    v = stored(res["vq"], res["vqb"], vdd, where)
    return v == (1 - d0 if p.kind == "setup" else d0)


# ---------------------------------------------------------------------------------------------------- reading

def moved(a: float, b: float, vdd: float) -> int:
    """+1 or -1 for a move across more than half the supply, CheckError for less."""
    if abs(b - a) <= 0.5 * vdd:
        raise CheckError(f"levels {a:.4g} -> {b:.4g} V: no edge across half the supply")
    return 1 if b > a else -1


def sense_from(moves: list[tuple[int, int]]) -> str:
    """timing_sense from (input move, output move) pairs, each +1 or -1: positive_unate when the output always
    moved with the input, negative_unate when always against it, non_unate when both occurred."""
    if not moves:
        raise CheckError("no edges to read a timing_sense from")
    signs = {a * b for a, b in moves}
    return {frozenset({1}): "positive_unate", frozenset({-1}): "negative_unate"}.get(frozenset(signs), "non_unate")


def check_levels(res: dict, tag: str, wants: list[int], vdd: float, where: str) -> list[float]:
    out = []
    for k, want in enumerate(wants):
        v = res[f"l{k}{tag}"]
        if not settled(v, want, vdd):
            raise CheckError(f"{where}: level {v:.4g} V at check {k}, expected {want} (within {SETTLE_FRAC:.0%} "
                             "of VDD)")
        out.append(v)
    return out


def read_enable_point(res: dict, tag: str, q_after: int, vdd: float, where: str) -> tuple[str, dict]:
    """Sense and figures (s) of one output of the enable deck: q_after is its level after the first write."""
    lv = check_levels(res, tag, [1 - q_after, q_after, q_after, 1 - q_after], vdd, where)
    sense = sense_from([(1, moved(lv[0], lv[1], vdd)), (1, moved(lv[2], lv[3], vdd))])
    rise, fall = (res[f"d0{tag}"], res[f"d1{tag}"]) if q_after else (res[f"d1{tag}"], res[f"d0{tag}"])
    return sense, {"cell_rise": rise, "cell_fall": fall, "rise_transition": res[f"tr{tag}"],
                   "fall_transition": res[f"tf{tag}"]}


def read_data_point(res: dict, tag: str, up: bool, vdd: float, where: str) -> dict[str, tuple[str, dict]]:
    """{'d': (sense, figures), 'db': (sense, figures)} of one output of the data deck; up: it rises after D
    rises. The senses come from the measured levels of the output and of each input."""
    w = int(up)
    lv = check_levels(res, tag, [1 - w, w, 1 - w], vdd, where)
    out = {}
    for k, net in ((0, "d"), (2, "db")):
        ins = [res[f"in{net}{m}"] for m in range(3)]
        moves = [(moved(ins[m], ins[m + 1], vdd), moved(lv[m], lv[m + 1], vdd)) for m in range(2)]
        a, b = res[f"d{k}{tag}"], res[f"d{k + 1}{tag}"]
        rise, fall = (a, b) if lv[1] > lv[0] else (b, a)
        out[net] = (sense_from(moves), {"cell_rise": rise, "cell_fall": fall,
                                        "rise_transition": res[f"tr{tag}"], "fall_transition": res[f"tf{tag}"]})
    return out
