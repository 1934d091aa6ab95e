"""Characterization of cells with several inputs (logic cells such as plx_mux2_1 and plx_mux4_1, and the switch
plx_tgsw) on a netlist (the schematic or the extracted one): what plaxel.characterizer.run schedules for them
(this module: the experiments, the decks of both rounds) and how the results become their CellData
(plaxel.characterizer.multi_read).

- Input edges: the driver shape of the library's smallest inverter (plaxel.characterizer.latch.driver_cell,
  the same shaped source a latch's inputs get), scaled to each slew. A complement pin (COMPLEMENTS: SB of S)
  is driven by the mirror of its partner's source (VDD minus it), so the pair switches together.
- Arcs (plaxel.views.states): from every independent input (not a complement, not a configuration pin) to the
  output, each sensitised by the states of the other independent inputs in which the output is driven and
  differs for the pin at 0 and at 1.
- Screening (plaxel.characterizer.screen), for an arc of several states: first every state is simulated at the
  screened points only (table_jobs: the first, middle and last slew index times the first, middle and last
  load index, both edges). For the output's rise (cell_rise, rise_transition) and its fall (cell_fall,
  fall_transition), of the pin and its complements, the states are grouped in classes (figures equal within
  plaxel.screening.SAME_REL, 0.05 %, or SAME_ABS_S, 0.01 ps, whichever is larger, at every screened point: one
  class, its first state standing for it), and the candidates are, at each screened point and table, the class
  of the greatest value and every class within plaxel.screening.MARGIN (1 %) of it (multi_read.choose). Then
  only the candidates are simulated at every slew and load (full_jobs), each with the instance (pin rising or
  falling) that gives the output the edge it was chosen for, and each written table entry is their pointwise
  greatest (multi_read.worst_over_states: greatest delay and transition, per output edge). At each screened
  point the written value must equal the greatest over every state there (the screening's) within the decks'
  precision (screen.check_screened: plaxel.screening.TOL_REL, 0.3 %, or TOL_ABS_S, 0.5 ps), else CheckError.
  An arc of one state (the switch's) gets its tables directly. Each deck (multi_decks.deck) holds one slew, its
  states and either the loads below the middle index (light) or the others (heavy). On plx_mux4_1 this runs 1
  of 8 states of each data arc and 4 of 16 of each select arc (schematic, both corners), the ngspice time of the
  cell at both corners from about 18,500 s to 3,800 s (plaxel.screening: the tolerances, and the written tables
  against the full tables of every state).
- timing_sense: positive_unate or negative_unate when every state shows that sense, non_unate when both occur
  (multi_read.combine_sense; a multiplexer's select), read from the measured levels (decks.sense_of) of every
  state: the screening runs both edges of every state (a table deck adds those of its states run with both). A
  complement's arc (SB -> X) is its partner's experiment read from the complement's own edge: its delays are
  timed from SB's input threshold, its sense is the partner's flipped in every state, its transitions are the
  same output edges; the candidates are chosen over the pin's and the complement's tables together.
- The switch (KIND "switch", plx_tgsw): Y's arc from A with the switch on (C = 1, CB = 0), A driven by the
  shaped source as every cell's input, Y into the table's load. The configuration pins (those the output's
  three_state names, and their complements: C, CB) have no arc (timing groups from them are left out).
- Input capacitance (worst_cap): the charge into the pin between its slew thresholds over that voltage step at
  the middle slew, the greatest over the states (for each edge): of an arc pin and its complements over every
  one of the arc's sensitising states (instances of the middle slew's screening deck, or of its table deck for
  an arc of one state), the output at the middle load (a switch's output unloaded: through the switch the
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
from plaxel.signoff import spice
from plaxel.views import states as ST
from plaxel.views.liberty import KitFacts, evaluate
from plaxel.characterizer import multi_decks as MD
from plaxel.characterizer import screen as SC
from plaxel.characterizer.decks import deck_dir
from plaxel.characterizer.shape import Shape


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


def screened(ex: Experiment) -> bool:
    """An arc whose states are screened: more than one sensitising state."""
    return ex.arc and len(ex.states) > 1


# The output edge a table is read from, and the instance (the pin rising: r, falling: f) that gives a state's
# output that edge: the pin's rise takes the output to hi, its fall to lo.
GROUPS = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


def instance_edge(st: MD.State, group: str) -> str:
    return "r" if st.hi == (group == "rise") else "f"


def edges_of(ex: Experiment, chosen: dict[str, list[int]]) -> dict[int, str]:
    """{state position: its instances ("rf", "r" or "f")} of the states some group chose: a state chosen for the
    output's rise only needs the instance whose output rises."""
    out: dict[int, str] = {}
    for group, states in chosen.items():
        for k in states:
            out[k] = "".join(sorted(set(out.get(k, "")) | {instance_edge(ex.states[k], group)}, reverse=True))
    return out


@dataclass
class DeckMeta:
    """What the reader needs of one deck of a cell at a corner."""
    corner: Corner
    cell: str
    ex: Experiment
    i: int                            # the slew index
    jmap: list                        # the deck's loads -> load index (None: the pin-charge instance)
    states: list[int]                 # the deck's states -> positions in ex.states
    edges: list[str]                  # each deck state's instances: "rf", "r" or "f"
    charge: set                       # (deck state, deck load) instances measuring the pin charge
    times: dict
    screen: bool                      # a screening deck (every state, the screened loads) or a table deck


class _Decks:
    def __init__(self, sub, cell, corner, facts, shape, run_dir):
        self.sub, self.cell, self.corner, self.facts, self.shape, self.run_dir = \
            sub, cell, corner, facts, shape, run_dir
        self.jobs, self.meta = [], []

    def add(self, ex, i, js, extra, heavy, name, states, screen, edges=None):
        f = self.facts
        slew = f.index_1[i]
        edges = edges or ["rf"] * len(states)
        loads = [f.index_2[j] for j in js] + ([extra[0]] if extra else [])
        charge = {(k, len(js)) for k in range(len(states))} if extra else set()
        if not loads:
            return
        body, names, times = MD.deck(self.sub, ex.pin, ex.comps, ex.out, self.corner, f, self.shape, slew,
                                     [ex.states[k] for k in states], loads, charge, ex.arc, heavy, edges)
        self.jobs.append((deck_dir(self.run_dir, self.corner, self.cell, name),
                          f"{self.cell} {name} {self.corner.name} slew {slew}", body, names, self.corner))
        self.meta.append(DeckMeta(self.corner, self.cell, ex, i, list(js) + ([None] if extra else []), states,
                                  edges, charge, times, screen))

    def table(self, ex, states, edges, with_charge):
        """Full-table decks of the states (each with its instances' edges): per slew a heavy and a light deck;
        with_charge, the middle slew's light deck holds the pin-charge instances."""
        f = self.facts
        n2, mid_i, mid_j = len(f.index_2), len(f.index_1) // 2, len(f.index_2) // 2
        for i in range(len(f.index_1)):
            extra = [self.charge_load()] if with_charge and i == mid_i else []
            self.add(ex, i, [j for j in range(n2) if j >= mid_j], [], True, f"{ex.pin}_slew{i}_heavy", states, False,
                     edges)
            self.add(ex, i, [j for j in range(n2) if j < mid_j], extra, False, f"{ex.pin}_slew{i}_light", states,
                     False, edges)

    def charge_load(self):
        return None if _unloaded_charge(self.cell) else self.facts.index_2[len(self.facts.index_2) // 2]


def table_jobs(sub: spice.Subckt, cell: str, corner: Corner, facts: KitFacts, shape: Shape,
               run_dir: Path) -> tuple[list, list]:
    """The first round of run_decks jobs and their DeckMeta: for an arc of several states its screening decks
    (every state, both edges, at the screened slews, SC.grid; a heavy deck of the screened loads from the middle
    index on and a light one of the others; the middle slew's light deck with one more instance a state for the
    pin charge); for an arc of one state its table decks (per slew a heavy and a light deck, the pin charge in
    the middle slew's light one); one deck per configuration pin."""
    d = _Decks(sub, cell, corner, facts, shape, run_dir)
    mid_i, mid_j = len(facts.index_1) // 2, len(facts.index_2) // 2
    for ex in experiments(cell):
        every = list(range(len(ex.states)))
        if not ex.arc:
            d.add(ex, mid_i, [], [None], False, f"{ex.pin}_config", every, False)
        elif not screened(ex):
            d.table(ex, every, None, True)
        else:
            js = SC.grid(len(facts.index_2))
            for i in SC.grid(len(facts.index_1)):
                extra = [d.charge_load()] if i == mid_i else []
                d.add(ex, i, [j for j in js if j >= mid_j], [], True, f"{ex.pin}_screen{i}_heavy", every, True)
                d.add(ex, i, [j for j in js if j < mid_j], extra, False, f"{ex.pin}_screen{i}_light", every, True)
    return d.jobs, d.meta


def full_jobs(sub: spice.Subckt, cell: str, corner: Corner, facts: KitFacts, shape: Shape, run_dir: Path,
              chosen: dict[str, dict[str, list[int]]]) -> tuple[list, list]:
    """The second round: the table decks (per slew a heavy and a light deck, no pin charge) of every screened
    arc's candidate states (chosen: {pin: {"rise": positions, "fall": positions}}, from choose), each state
    with the instances whose output edge chose it (edges_of); CheckError when a group has no candidate or a
    position out of range."""
    d = _Decks(sub, cell, corner, facts, shape, run_dir)
    for ex in experiments(cell):
        if not screened(ex):
            continue
        got = chosen.get(ex.pin)
        if not isinstance(got, dict):
            raise CheckError(f"{cell} {corner.name} {ex.pin}: no candidate states for the output's rise and fall")
        for group in GROUPS:
            states = got.get(group)
            if not states or any(not 0 <= k < len(ex.states) for k in states) or len(set(states)) != len(states):
                raise CheckError(f"{cell} {corner.name} {ex.pin}: no candidate states {states} of "
                                 f"{len(ex.states)} for the output's {group}")
        edges = edges_of(ex, {g: got[g] for g in GROUPS})
        states = sorted(edges)
        d.table(ex, states, [edges[k] for k in states], False)
    return d.jobs, d.meta
