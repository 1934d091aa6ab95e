"""Reading the decks of a cell of several inputs (the plan: plaxel.characterizer.multi): the output's levels,
delays, transitions and pin charges of each instance; the screening's candidates (choose); and the CellData's
tables, senses and input capacitances (read_tables: each table the pointwise greatest over the candidate states,
checked against the screening at the screened points; the sense combined over every state; the pin charge the
greatest over the states, CheckError unless measured in every one).
"""
from __future__ import annotations

from plaxel import CheckError
from plaxel.cells import inputs
from plaxel.figures import greatest
from plaxel.views.liberty import TABLES, CellData, KitFacts, Table
from plaxel.characterizer import multi_decks as MD
from plaxel.characterizer import screen as SC
from plaxel.characterizer.decks import SETTLE_FRAC, pin_charge_cap, sense_of, settled
from plaxel.characterizer.latch import worst_cap
from plaxel.characterizer.multi import GROUPS, DeckMeta, Experiment, experiments, screened

SENSES = ("positive_unate", "negative_unate")
FLIP = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}


def check_levels(res: dict, k: int, j: int, st: MD.State, vdd: float, where: str, edges: str = "rf") -> None:
    """The output settled where the state says it is driven: at lo before the pin rises and at the end of its
    fall, at hi at the end of its rise and before it falls (within SETTLE_FRAC of VDD); the instances of edges
    only."""
    for m, e, want, what in (("v0", "r", st.lo, "before the pin rose"), ("v1", "r", st.hi, "after the pin rose"),
                             ("v0", "f", st.hi, "before the pin fell"), ("v1", "f", st.lo, "after the pin fell")):
        if e not in edges:
            continue
        v = res[f"{m}{e}{k}x{j}"]
        if want is not None and not settled(v, want, vdd):
            raise CheckError(f"{where}: output {v:.4g} V {what}; the function states {want} "
                             f"(within {SETTLE_FRAC:.0%} of VDD)")


def read_edge(res: dict, e: str, k: int, j: int, st: MD.State, n_comps: int, vdd: float, where: str
              ) -> tuple[str, list[float], float]:
    """(the output's edge "rise" or "fall", [delay from the pin's edge, from each complement's], transition) in
    s, of the e instance ("r": the pin rises, "f": it falls) of state k at load j; CheckError on an unsettled
    level."""
    check_levels(res, k, j, st, vdd, where, e)
    t = f"{e}{k}x{j}"
    # The output goes to hi after the pin rises, to lo after it falls.
    up = bool(st.hi if e == "r" else st.lo)
    return ("rise" if up else "fall"), [res[f"d{t}"]] + [res[f"b{m}{t}"] for m in range(1, n_comps + 1)], res[f"s{t}"]


def read_point(res: dict, k: int, j: int, st: MD.State, n_comps: int, vdd: float, where: str
               ) -> list[tuple[str, dict[str, float]]]:
    """[(sense, {cell_rise, cell_fall, rise_transition, fall_transition} in s)] of the pin (first) and of each
    complement, for state k and load j of an arc deck (both instances); CheckError on an unsettled level or no
    clean edge."""
    check_levels(res, k, j, st, vdd, where)
    r, f = f"r{k}x{j}", f"f{k}x{j}"
    try:
        sense = sense_of(res[f"v0{r}"], res[f"v1{r}"], res[f"v1{f}"], vdd)
    except CheckError as exc:
        raise CheckError(f"{where}: {exc}") from None
    figs: list[dict[str, float]] = [{} for _ in range(n_comps + 1)]
    for e in "rf":
        group, delays, trans = read_edge(res, e, k, j, st, n_comps, vdd, where)
        for n, d in enumerate(delays):
            figs[n][f"cell_{group}"] = d
            figs[n][f"{group}_transition"] = trans
    return [(sense if n == 0 else FLIP[sense], f) for n, f in enumerate(figs)]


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


class _Read:
    """The figures of one cell's decks at one corner: per (screen, out, rel), table and state position the
    values by (slew index, load index) in library units; the senses per arc (from each state and load whose
    both instances a deck holds); the pin charges per pin."""

    def __init__(self, meta: list, results: list[dict], facts: KitFacts):
        if len(meta) != len(results):
            raise CheckError(f"{len(results)} results for {len(meta)} decks")
        self.figs: dict = {}
        self.senses: dict = {}
        self.caps: dict = {}
        self.exps: dict = {}
        for m, res in zip(meta, results):
            self.exps[m.ex.pin] = m.ex
            try:
                self._deck(m, res, facts)
            except KeyError as exc:
                raise CheckError(f"{m.cell} {m.corner.name} {m.ex.pin} slew {facts.index_1[m.i]}: no measurement "
                                 f"{exc} in the deck's results") from None

    def _deck(self, m: DeckMeta, res: dict, facts: KitFacts) -> None:
        ex, vdd, cell = m.ex, m.corner.vdd, m.cell
        pins = [ex.pin, *ex.comps]
        for k, pos in enumerate(m.states):
            st = ex.states[pos]
            for jl, j in enumerate(m.jmap):
                if j is None or not ex.arc:
                    continue
                where = (f"{cell} {m.corner.name} {ex.pin}->{ex.out} slew {facts.index_1[m.i]} load "
                         f"{facts.index_2[j]} state {st.side}")
                if m.edges[k] == "rf":
                    for rel, (sense, _) in zip(pins, read_point(res, k, jl, st, len(ex.comps), vdd, where)):
                        self.senses.setdefault((ex.out, rel), set()).add(sense)
                for e in m.edges[k]:
                    group, delays, trans = read_edge(res, e, k, jl, st, len(ex.comps), vdd, where)
                    for rel, delay in zip(pins, delays):
                        a = self.figs.setdefault((m.screen, ex.out, rel), {n: {} for n in TABLES})
                        a[f"cell_{group}"].setdefault(pos, {})[(m.i, j)] = delay / facts.time_s
                        a[f"{group}_transition"].setdefault(pos, {})[(m.i, j)] = trans / facts.derate / facts.time_s
            for j in sorted(jj for kk, jj in m.charge if kk == k):
                check_levels(res, k, j, st, vdd, f"{cell} {m.corner.name} {ex.pin} pin-charge instance {st.side}")
                for n, p in enumerate(pins):
                    # The pin rises in the r instance and falls in the f one; a complement moves the other way.
                    q_up, q_down = (f"q{n}r{k}x{j}", f"q{n}f{k}x{j}") if n == 0 else (f"q{n}f{k}x{j}", f"q{n}r{k}x{j}")
                    self.caps.setdefault(p, []).append((pin_charge_cap(res[q_up], m.times["dv_r"]) / facts.cap_f,
                                                        pin_charge_cap(res[q_down], m.times["dv_f"]) / facts.cap_f))

    def screening(self, ex: Experiment, facts: KitFacts, group: str) -> dict:
        """{(rel, table, i, j): [every state's value]} of the group's tables at the screened points; CheckError on
        a state or point the screening decks do not hold."""
        n = len(ex.states)
        points = {}
        for rel in (ex.pin, *ex.comps):
            tabs = self.figs.get((True, ex.out, rel))
            if tabs is None:
                raise CheckError(f"{ex.pin}: no screening decks for {rel} -> {ex.out}")
            for name in GROUPS[group]:
                for i in SC.grid(len(facts.index_1)):
                    for j in SC.grid(len(facts.index_2)):
                        vals = [tabs[name].get(k, {}).get((i, j)) for k in range(n)]
                        if None in vals:
                            missing = [ex.states[k].side for k, v in enumerate(vals) if v is None]
                            raise CheckError(f"{ex.pin} -> {ex.out}: the screening did not measure {rel} {name} at "
                                             f"slew {facts.index_1[i]} load {facts.index_2[j]} in states {missing}")
                        points[(rel, name, i, j)] = vals
        return points

    def chosen(self, ex: Experiment, facts: KitFacts) -> dict[str, list[int]]:
        """{group: candidate state positions} from the screening (one state: itself)."""
        if not screened(ex):
            return {g: [0] for g in GROUPS}
        return {g: SC.candidates(self.screening(ex, facts, g), len(ex.states), facts.time_s) for g in GROUPS}


def choose(meta: list, results: list[dict], facts: KitFacts) -> dict[str, dict[str, list[int]]]:
    """{pin: {"rise": positions, "fall": positions}}: the candidate states of every screened arc of one cell at
    one corner for the output's rise and fall tables, from the first round's decks (table_jobs): SC.candidates
    over the screened points of the group's tables of the pin and its complements."""
    got = _Read(meta, results, facts)
    out = {}
    for pin, ex in got.exps.items():
        if screened(ex):
            try:
                out[pin] = got.chosen(ex, facts)
            except CheckError as exc:
                raise CheckError(f"{meta[0].cell} {meta[0].corner.name}: {exc}") from None
    return out


def read_tables(meta: list, results: list[dict], facts: KitFacts, data: CellData) -> None:
    """Fill data's tables, senses and input capacitances from every deck of one cell at one corner (both
    rounds). A screened arc's table decks must hold, for each table, exactly the states choose picks for its
    output edge; the table is their pointwise greatest, which at each screened point must agree with the
    greatest over every state there (SC.check_screened); the sense is combined over every state."""
    got = _Read(meta, results, facts)
    cell = data.name
    n1, n2 = len(facts.index_1), len(facts.index_2)
    want = {(ex.out, p) for ex in experiments(cell) if ex.arc for p in (ex.pin, *ex.comps)}
    have = {(out, rel) for (scr, out, rel) in got.figs if not scr}
    if have != want:
        raise CheckError(f"{cell}: no table decks for the arcs {sorted(want - have)}")
    for ex in experiments(cell):
        if not ex.arc:
            continue
        ex = got.exps[ex.pin]
        chosen = got.chosen(ex, facts)
        points = {k: v for g in GROUPS for k, v in got.screening(ex, facts, g).items()} if screened(ex) else {}
        for rel in (ex.pin, *ex.comps):
            arc = (ex.out, rel)
            where = f"{cell} {meta[0].corner.name} {rel}->{ex.out}"
            tabs = got.figs[(False, ex.out, rel)]
            per = {}
            try:
                for group, names in GROUPS.items():
                    for name in names:
                        if sorted(tabs[name]) != chosen[group]:
                            raise CheckError(f"{name}: table decks of the states {sorted(tabs[name])}, the screening "
                                             f"chose {chosen[group]}")
                        per[name] = worst_over_states([[[tabs[name][k].get((i, j)) for j in range(n2)]
                                                        for i in range(n1)] for k in chosen[group]])
            except CheckError as exc:
                raise CheckError(f"{where}: {exc}") from None
            for (r, name, i, j), vals in points.items():
                if r == rel:
                    SC.check_screened(per[name][i][j], greatest(vals), facts.time_s,
                                      f"{where} {name} at slew {facts.index_1[i]} load {facts.index_2[j]}")
            data.tables[arc] = {n: Table(list(facts.index_1), list(facts.index_2), per[n]) for n in TABLES}
            data.senses[arc] = combine_sense(got.senses.get(arc, ()))
    counts = {p: len(ex.states) for ex in experiments(cell) for p in (ex.pin, *ex.comps)}
    missing = [p for p in inputs(cell) if len(got.caps.get(p, ())) != counts.get(p, -1)]
    if missing:
        raise CheckError(f"{cell}: pin charge not measured in every state for {missing}")
    for pin, values in got.caps.items():
        data.cap[pin] = worst_cap(values)
