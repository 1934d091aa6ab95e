"""Characterization of cells with several inputs (logic cells such as plx_mux2_1 and plx_mux4_1, and the switch
plx_tgsw) on a netlist (the schematic or the extracted one): what plaxel.characterizer.run schedules for them,
and how the results become their CellData.

- Input edges: the driver shape of the library's smallest inverter (plaxel.characterizer.latch.driver_cell,
  the same shaped source a latch's inputs get), scaled to each slew. A complement pin (COMPLEMENTS: SB of S)
  is driven by the mirror of its partner's source (VDD minus it), so the pair switches together.
- Arcs (plaxel.views.states): from every independent input (not a complement, not a configuration pin) to the
  output. The arc's decks (multi_decks.deck: two per corner, cell, arc and slew, one of the loads below the
  middle index and one of the others) hold every state of the other independent inputs that sensitises the arc
  (the output differs for the pin at 0 and at 1, and is driven) times the deck's loads. Each written table
  entry is the pointwise greatest (worst_over_states: greatest delay and transition, per output edge) over
  those states. timing_sense: positive_unate or negative_unate when every state shows that sense (read from
  its measured levels, decks.sense_of), non_unate when both occur (combine_sense; a multiplexer's select). A complement's arc (SB -> X) is its partner's experiment read from
  the complement's own edge: its delays are timed from SB's input threshold, its sense is the partner's
  flipped in every state, its transitions are the same output edges.
- The switch (KIND "switch", plx_tgsw): Y's arc from A with the switch on (C = 1, CB = 0), A driven by the
  shaped source as every cell's input, Y into the table's load. The configuration pins (those the output's
  three_state names, and their complements: C, CB) have no arc (timing groups from them are left out).
- Input capacitance (worst_cap): the charge into the pin between its slew thresholds over that voltage step at
  the middle slew, the greatest over the states (for each edge): of an arc pin and its complements over the
  arc's sensitising states, the output at the middle load (a switch's output unloaded: through the switch the
  pin would charge the load); of a configuration pin and its complements over every legal state of the other
  inputs as the pin switches the output on and off, the output unloaded.
- Leakage per legal input state: plaxel.characterizer.decks.dc_deck (states with a complementary pair equal
  are outside the cell's use and are not simulated; a three_state output is checked only where driven).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from plaxel import CheckError
from plaxel.cells import CELLS, inputs, outputs
from plaxel.corners import Corner
from plaxel.figures import greatest
from plaxel.signoff import spice
from plaxel.views import states as ST
from plaxel.views.liberty import TABLES, CellData, KitFacts, Table, evaluate
from plaxel.characterizer import multi_decks as MD
from plaxel.characterizer.decks import SETTLE_FRAC, deck_dir, pin_charge_cap, sense_of, settled
from plaxel.characterizer.latch import worst_cap
from plaxel.characterizer.shape import Shape

SENSES = ("positive_unate", "negative_unate")
FLIP = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}


def handles(cell: str) -> bool:
    """A cell this module characterizes: a switch, or a logic cell with more than one input."""
    kind = CELLS[cell].KIND
    return kind == "switch" or (kind == "logic" and len(inputs(cell)) > 1)


@dataclass
class Experiment:
    pin: str                     # the input that moves
    comps: list[str]             # its complements (moving with it, mirrored)
    out: str
    states: list[MD.State]
    arc: bool                    # an arc (delays and transitions) or a configuration pin (charge only)


def experiments(cell: str) -> list[Experiment]:
    """The arcs of the cell's output and its configuration pins, each with its states."""
    outs = outputs(cell)
    if len(outs) != 1:
        raise CheckError(f"{cell}: {len(outs)} outputs; cells of several inputs are characterized with one")
    out = outs[0]
    comps = ST.complements(cell)
    found = []
    for pin in ST.arc_pins(cell, out):
        sts = [MD.State(side, hi, lo) for side, hi, lo in ST.sensitising(cell, pin, out)]
        found.append(Experiment(pin, [c for c, p in comps.items() if p == pin], out, sts, True))
    for pin in ST.config_pins(cell, out):
        if pin in comps:
            continue
        mine = [c for c, p in comps.items() if p == pin]
        others = [p for p in ST.independent(cell) if p != pin]
        sts = []
        for n in range(2 ** len(others)):
            side = ST.complete(cell, {p: (n >> b) & 1 for b, p in enumerate(others)})
            at = {v: ST.complete(cell, {**side, pin: v}) for v in (0, 1)}
            val = {v: evaluate(CELLS[cell].FUNCTIONS[out], at[v]) if ST.driven(cell, out, at[v]) else None
                   for v in (0, 1)}
            sts.append(MD.State({p: v for p, v in side.items() if p not in mine}, val[1], val[0]))
        found.append(Experiment(pin, mine, out, sts, False))
    return found


def _unloaded_charge(cell: str) -> bool:
    """A switch's pins are measured with its output unloaded (the load would be charged through the pin)."""
    return any(ST.three_state(cell, o) for o in outputs(cell))


def table_jobs(sub: spice.Subckt, cell: str, corner: Corner, facts: KitFacts, shape: Shape,
               run_dir: Path) -> tuple[list, list]:
    """run_decks jobs and what read_tables needs of each: per arc and slew a light and a heavy deck
    (multi_decks: the loads below the middle index and the rest), the middle slew's light deck with one more
    instance a state for the pin charge; one deck per configuration pin."""
    mid_i, mid_j = len(facts.index_1) // 2, len(facts.index_2) // 2
    n2 = len(facts.index_2)
    unloaded = _unloaded_charge(cell)
    jobs, meta = [], []

    def add(ex, i, slew, js, extra, heavy, name):
        loads = [facts.index_2[j] for j in js] + ([extra[0]] if extra else [])
        charge = {(k, len(js)) for k in range(len(ex.states))} if extra else set()
        if not loads:
            return
        body, names, times = MD.deck(sub, ex.pin, ex.comps, ex.out, corner, facts, shape, slew, ex.states, loads,
                                     charge, ex.arc, heavy)
        jobs.append((deck_dir(run_dir, corner, cell, name), f"{cell} {name} {corner.name} slew {slew}", body, names,
                     corner))
        meta.append((corner, cell, ex, i, list(js) + ([None] if extra else []), charge, times))

    for ex in experiments(cell):
        if not ex.arc:
            add(ex, mid_i, facts.index_1[mid_i], [], [None], False, f"{ex.pin}_config")
            continue
        for i, slew in enumerate(facts.index_1):
            extra = [None if unloaded else facts.index_2[mid_j]] if i == mid_i else []
            add(ex, i, slew, [j for j in range(n2) if j < mid_j], extra, False, f"{ex.pin}_slew{i}_light")
            add(ex, i, slew, [j for j in range(n2) if j >= mid_j], [], True, f"{ex.pin}_slew{i}_heavy")
    return jobs, meta


# ---------------------------------------------------------------------------------------------------- reading

def check_levels(res: dict, k: int, j: int, st: MD.State, vdd: float, where: str) -> None:
    """The output settled where the state says it is driven: at lo before the pin rises and at the end of its
    fall, at hi at the end of its rise and before it falls (within SETTLE_FRAC of VDD)."""
    for m, e, want, what in (("v0", "r", st.lo, "before the pin rose"), ("v1", "r", st.hi, "after the pin rose"),
                             ("v0", "f", st.hi, "before the pin fell"), ("v1", "f", st.lo, "after the pin fell")):
        v = res[f"{m}{e}{k}x{j}"]
        if want is not None and not settled(v, want, vdd):
            raise CheckError(f"{where}: output {v:.4g} V {what}; the function states {want} "
                             f"(within {SETTLE_FRAC:.0%} of VDD)")


def read_point(res: dict, k: int, j: int, st: MD.State, n_comps: int, vdd: float, where: str
               ) -> list[tuple[str, dict[str, float]]]:
    """[(sense, {cell_rise, cell_fall, rise_transition, fall_transition} in s)] of the pin (first) and of each
    complement, for state k and load j of an arc deck; CheckError on an unsettled level or no clean edge."""
    check_levels(res, k, j, st, vdd, where)
    r, f = f"r{k}x{j}", f"f{k}x{j}"
    try:
        sense = sense_of(res[f"v0{r}"], res[f"v1{r}"], res[f"v1{f}"], vdd)
    except CheckError as exc:
        raise CheckError(f"{where}: {exc}") from None
    # The output rises after the pin rises when hi is 1 (positive_unate), else after it falls.
    up, down = (r, f) if st.hi else (f, r)
    trans = {"rise_transition": res[f"s{up}"], "fall_transition": res[f"s{down}"]}
    out = []
    for n, tag in enumerate(["d"] + [f"b{m}" for m in range(1, n_comps + 1)]):
        figs = {"cell_rise": res[f"{tag}{up}"], "cell_fall": res[f"{tag}{down}"], **trans}
        out.append((sense if n == 0 else FLIP[sense], figs))
    return out


def combine_sense(senses) -> str:
    """One timing_sense from the senses measured in several states: the one sense when every state shows it,
    non_unate when both occur; CheckError on none or anything else."""
    got = set(senses)
    if not got or not got <= set(SENSES):
        raise CheckError(f"no timing_sense from the measured senses {sorted(got)}")
    return got.pop() if len(got) == 1 else "non_unate"


def worst_over_states(per_state: list[list[list[float]]]) -> list[list[float]]:
    """The pointwise greatest of several tables (one per state) of the same shape; CheckError on none, on
    shapes that differ or on a missing entry."""
    if not per_state:
        raise CheckError("no state to take the worst of")
    shape = [len(r) for r in per_state[0]]
    if any([len(r) for r in tab] != shape for tab in per_state):
        raise CheckError("tables of different shapes")
    if any(v is None for tab in per_state for row in tab for v in row):
        raise CheckError("a table entry was not measured")
    return [[greatest(tab[i][j] for tab in per_state) for j in range(shape[i])] for i in range(len(shape))]


def read_tables(meta: list, results: list[dict], facts: KitFacts, data: CellData) -> None:
    """Fill data's tables, senses and input capacitances from the decks of one cell at one corner."""
    n1, n2 = len(facts.index_1), len(facts.index_2)
    figs: dict = {}          # (out, rel) -> table name -> state -> [[value]]
    senses: dict = {}
    caps: dict = {}
    for (corner, cell, ex, i, jmap, charge, times), res in zip(meta, results):
        vdd = corner.vdd
        pins = [ex.pin, *ex.comps]
        for k, st in enumerate(ex.states):
            for jl, j in enumerate(jmap):
                if j is None:
                    continue
                where = (f"{cell} {corner.name} {ex.pin}->{ex.out} slew {facts.index_1[i]} load {facts.index_2[j]} "
                         f"state {st.side}")
                for rel, (sense, f) in zip(pins, read_point(res, k, jl, st, len(ex.comps), vdd, where)):
                    senses.setdefault((ex.out, rel), set()).add(sense)
                    a = figs.setdefault((ex.out, rel), {n: [[[None] * n2 for _ in range(n1)] for _ in ex.states]
                                                        for n in TABLES})
                    for n in ("cell_rise", "cell_fall"):
                        a[n][k][i][j] = f[n] / facts.time_s
                    for n in ("rise_transition", "fall_transition"):
                        a[n][k][i][j] = f[n] / facts.derate / facts.time_s
            for j in sorted(jj for kk, jj in charge if kk == k):
                check_levels(res, k, j, st, vdd, f"{cell} {corner.name} {ex.pin} pin-charge instance {st.side}")
                for n, p in enumerate(pins):
                    # The pin rises in the r instance and falls in the f one; a complement moves the other way.
                    q_up, q_down = (f"q{n}r{k}x{j}", f"q{n}f{k}x{j}") if n == 0 else (f"q{n}f{k}x{j}", f"q{n}r{k}x{j}")
                    caps.setdefault(p, []).append((pin_charge_cap(res[q_up], times["dv_r"]) / facts.cap_f,
                                                   pin_charge_cap(res[q_down], times["dv_f"]) / facts.cap_f))
    want = {(ex.out, p) for ex in experiments(data.name) if ex.arc for p in (ex.pin, *ex.comps)}
    if set(figs) != want:
        raise CheckError(f"{data.name}: no table decks for the arcs {sorted(want - set(figs))}")
    for arc, tabs in figs.items():
        try:
            data.tables[arc] = {n: Table(list(facts.index_1), list(facts.index_2), worst_over_states(v))
                                for n, v in tabs.items()}
        except CheckError as exc:
            raise CheckError(f"{data.name} {arc}: {exc}") from None
        data.senses[arc] = combine_sense(senses[arc])
    counts = {p: len(ex.states) for ex in experiments(data.name) for p in (ex.pin, *ex.comps)}
    missing = [p for p in inputs(data.name) if len(caps.get(p, ())) != counts.get(p, -1)]
    if missing:
        raise CheckError(f"{data.name}: pin charge not measured in every state for {missing}")
    for pin, values in caps.items():
        data.cap[pin] = worst_cap(values)
