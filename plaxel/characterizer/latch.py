"""Characterization of a latch cell (KIND "latch": plx_cfgbit) on a netlist (the schematic or the extracted
one): what plaxel.characterizer.run schedules for it, and how the results become its CellData.

- Input edges: the driver shape of the library's smallest inverter (driver_cell; plaxel.characterizer.shape),
  scaled to each slew.
- Tables (latch_decks.enable_deck, data_deck: one deck per slew, every load): WE -> Q/QB (rising_edge, D and
  DB opposite the stored value) and D -> Q/QB, DB -> Q/QB (combinational, WE high, DB = !D with the same
  edge), cell_rise, cell_fall, rise_transition, fall_transition over the library's index_1 x index_2; the
  output not tabulated is loaded by latch_decks.OTHER_LOAD_PF. timing_sense from the measured levels.
- Input pin capacitance at the middle slew (both outputs at OTHER_LOAD_PF): the charge into the pin between its
  slew thresholds over that voltage step; D and DB with WE low and with WE high, the greatest of the two states
  for each edge (worst_cap; with WE high the access device is on and the pin also feeds the write through it),
  WE on the edges of a write of a 1 (its rise) and the close after it (its fall).
- Leakage per state (latch_decks.dc_deck).
- Setup and hold of D (with DB) against WE falling, on the constraint template (related pin x constrained pin
  transition): bisection on the offset between the two edges' input thresholds (setup: WE's fall minus D's
  edge; hold: D's edge minus WE's fall) within [-REACH_S, REACH_S], ITERATIONS halvings after both ends are
  simulated and shown to fail and pass. Criterion (latch_decks.probe_passes): the stored value JUDGE_S after D
  toggled back with WE low (both outputs at complementary logic levels, else the probe is undecided and fails)
  equals the new D value (setup) or the value held before D changed (hold). The value written is the
  bracket's passing end, the least offset shown to pass. DB's rise_constraint is D's fall_constraint and its
  fall_constraint D's rise_constraint (they are one measurement).
"""
from __future__ import annotations

from pathlib import Path
from typing import Callable

from plaxel import CheckError
from plaxel.cells import CELLS, inputs
from plaxel.corners import Corner
from plaxel.figures import greatest
from plaxel.signoff import spice
from plaxel.views.liberty import TABLES, CellData, KitFacts, Table
from plaxel.views.liberty_latch import constraint_index, latch_roles
from plaxel.characterizer import latch_decks as LD
from plaxel.characterizer.decks import arc_of, deck_dir, pin_charge_cap
from plaxel.characterizer.shape import Shape

ITERATIONS = 16          # halvings after the two ends: a 4 ns bracket closes to 0.06 ps
REACH_S = 2e-9           # offsets searched within +-2 ns (both ends simulated: they must fail and pass)
KINDS = (("setup", "setup_falling"), ("hold", "hold_falling"))


def driver_cell(cells) -> str:
    """The library's smallest inverter among the cells given (its output edge shapes a latch's inputs)."""
    single = [c for c in cells if CELLS[c].KIND == "logic" and len(inputs(c)) == 1]
    inv = [c for c in single if arc_of(c)[2] == 0]      # falls after its input rises
    if not inv:
        raise CheckError("a latch's (and a cell of several inputs') input edges take the shape of the library's "
                         "inverter: no inverter netlist among the cells characterized")
    return min(inv, key=lambda c: (CELLS[c].SITES, c))


# ---------------------------------------------------------------------------------------------------- tables

def table_jobs(sub: spice.Subckt, cell: str, corner: Corner, facts: KitFacts, shape: Shape,
               run_dir: Path) -> tuple[list, list]:
    """run_decks jobs (one deck per arc kind and slew) and what read_tables needs of each."""
    r = latch_roles(cell)
    mid = len(facts.index_1) // 2
    jobs, meta = [], []
    for arc, make in (("enable", LD.enable_deck), ("data", LD.data_deck)):
        for i, slew in enumerate(facts.index_1):
            body, names, times = make(sub, r, corner, facts, shape, slew, facts.index_2, i == mid)
            jobs.append((deck_dir(run_dir, corner, cell, f"{arc}{i}"), f"{cell} {arc} {corner.name} slew {slew}",
                         body, names, corner))
            meta.append((corner, cell, arc, i, times))
    return jobs, meta


def read_tables(meta: list, results: list[dict], facts: KitFacts, data: CellData) -> None:
    """Fill data's tables, senses and input capacitances from the table decks of one cell at one corner."""
    r = latch_roles(data.name)
    n1, n2 = len(facts.index_1), len(facts.index_2)
    acc: dict = {}
    senses: dict = {}
    caps: dict = {}
    for (corner, cell, arc, i, times), res in zip(meta, results):
        vdd = corner.vdd
        for j in range(n2):
            for tag, pin in ((f"a{j}", r.q), (f"b{j}", r.qb)):
                where = f"{cell} {corner.name} {arc} slew {facts.index_1[i]} load {facts.index_2[j]} {pin}"
                if arc == "enable":
                    points = {r.enable: LD.read_enable_point(res, tag, int(pin == r.q), vdd, where)}
                else:
                    got = LD.read_data_point(res, tag, pin == r.q, vdd, where)
                    points = {r.data: got["d"], r.comp: got["db"]}
                for rel, (sense, figs) in points.items():
                    senses.setdefault((pin, rel), set()).add(sense)
                    a = acc.setdefault((pin, rel), {n: [[None] * n2 for _ in range(n1)] for n in TABLES})
                    for n in ("cell_rise", "cell_fall"):
                        a[n][i][j] = figs[n] / facts.time_s
                    for n in ("rise_transition", "fall_transition"):
                        a[n][i][j] = figs[n] / facts.derate / facts.time_s
        if "dv" in times:
            dv_r, dv_f = times["dv"]
            where = f"{cell} {corner.name} {arc} pin-charge instance"
            if arc == "enable":
                LD.read_enable_point(res, "c", 1, vdd, where)
                pins = {r.enable: "we", r.data: "d", r.comp: "db"}
            else:
                LD.read_data_point(res, "c", True, vdd, where)
                pins = {r.data: "d", r.comp: "db"}
            for pin, tag in pins.items():
                caps.setdefault(pin, []).append((pin_charge_cap(res[f"q{tag}0"], dv_r) / facts.cap_f,
                                                 pin_charge_cap(res[f"q{tag}1"], dv_f) / facts.cap_f))
    want = {(out, rel) for out in (r.q, r.qb) for rel in (r.enable, r.data, r.comp)}
    if set(acc) != want:
        raise CheckError(f"{data.name}: no table decks for the arcs {sorted(want - set(acc))}")
    for arc, tabs in acc.items():
        if any(v is None for t in tabs.values() for row in t for v in row):
            raise CheckError(f"{data.name}: table points missing for {arc}")
        if len(senses[arc]) != 1:
            raise CheckError(f"{data.name} {arc}: the measured timing_sense differs between table points: "
                             f"{sorted(senses[arc])}")
        data.tables[arc] = {n: Table(list(facts.index_1), list(facts.index_2), v) for n, v in tabs.items()}
        data.senses[arc] = senses[arc].pop()
    missing = [p for p, n in ((r.enable, 1), (r.data, 2), (r.comp, 2)) if len(caps.get(p, ())) != n]
    if missing:
        raise CheckError(f"{data.name}: pin charge not measured in every state for {missing}")
    for pin, states in caps.items():
        data.cap[pin] = worst_cap(states)


def worst_cap(states: list[tuple[float, float]]) -> tuple[float, float]:
    """(rise, fall) capacitance of a pin measured in several states: the greatest of each."""
    return greatest(s[0] for s in states), greatest(s[1] for s in states)


def dc_job(sub: spice.Subckt, cell: str, corner: Corner, run_dir: Path) -> tuple[tuple, list]:
    body, names, states = LD.dc_deck(sub, cell, corner)
    return (deck_dir(run_dir, corner, cell, "dc"), f"{cell} dc states {corner.name}", body, names, corner), states


# ---------------------------------------------------------------------------------------------------- bisection

def bisect(searches: dict, probe: Callable[[list[tuple]], list[bool]], iterations: int | None = None) -> dict:
    """{key: (lo, hi)} -> {key: (lo, hi)} after `iterations` halvings, every search advanced together (one
    probe call a round). probe([(key, offset), ...]) -> [passes, ...]; lo must fail and hi pass (both are
    simulated first); CheckError otherwise, or on a probe that gives no bool (undecided)."""
    iterations = ITERATIONS if iterations is None else iterations
    if iterations < 1:
        raise CheckError(f"bisection of {iterations} iterations")
    items = list(searches.items())
    for k, (lo, hi) in items:
        if not lo < hi:
            raise CheckError(f"{k}: empty bracket {lo}..{hi}")
    ends = probe([(k, lo) for k, (lo, _) in items] + [(k, hi) for k, (_, hi) in items])
    _check_bools(ends, 2 * len(items))
    for (k, (lo, hi)), at_lo, at_hi in zip(items, ends[:len(items)], ends[len(items):]):
        if at_lo or not at_hi:
            raise CheckError(f"{k}: offsets {lo:.4g} .. {hi:.4g} s are no bracket (at the lower end "
                             f"{'passes' if at_lo else 'fails'}, at the upper {'passes' if at_hi else 'fails'})")
    brackets = dict(searches)
    for _ in range(iterations):
        mids = [(k, (lo + hi) / 2) for k, (lo, hi) in brackets.items()]
        got = probe(mids)
        _check_bools(got, len(mids))
        for (k, m), ok in zip(mids, got):
            lo, hi = brackets[k]
            brackets[k] = (lo, m) if ok else (m, hi)
    return brackets


def _check_bools(got, n: int) -> None:
    if len(got) != n or any(not isinstance(x, bool) for x in got):
        raise CheckError(f"probe returned {got!r} for {n} offsets: each must pass or fail")


def constraint_keys(cells: list[str], corners, facts: dict[str, KitFacts]) -> list[tuple]:
    """(corner name, cell, kind, D rising, related slew index, constrained slew index) of every search."""
    return [(k.name, c, kind, rising, i, j) for k in corners for c in cells for kind, _ in KINDS
            for rising in (True, False) for i in range(len(constraint_index(facts[k.name])))
            for j in range(len(constraint_index(facts[k.name])))]


class Prober:
    """probe for bisect: one deck per (search, offset), all of a round in parallel, each in its own folder."""

    def __init__(self, subs: dict, corners, facts: dict[str, KitFacts], shapes: dict[str, Shape], run_dir: Path,
                 workers: int | None, reach: float | None = None):
        self.subs, self.facts, self.shapes, self.run_dir = subs, facts, shapes, Path(run_dir)
        self.corners = {k.name: k for k in corners}
        self.workers, self.reach = workers, REACH_S if reach is None else reach
        self.count: dict = {}
        self.log: list[tuple] = []          # (key, offset, passes) of every probe, in order

    def probe_of(self, key: tuple, offset: float) -> LD.Probe:
        kname, _, kind, rising, i, j = key
        idx = constraint_index(self.facts[kname])
        return LD.Probe(kind, rising, idx[i], idx[j], offset)

    def __call__(self, pairs: list[tuple]) -> list[bool]:
        jobs, probes = [], []
        for key, offset in pairs:
            kname, cell, kind, rising, i, j = key
            k = self.corners[kname]
            p = self.probe_of(key, offset)
            n = self.count[key] = self.count.get(key, -1) + 1
            body, names = LD.probe_deck(self.subs[cell], latch_roles(cell), k, self.facts[kname],
                                        self.shapes[kname], p, self.reach)
            name = f"{kind}_{'rise' if rising else 'fall'}_we{i}_d{j}"
            jobs.append((deck_dir(self.run_dir, k, cell, name, f"p{n:02d}"),
                         f"{cell} {kind} {kname} {name} offset {offset:.6e}", body, names, k))
            probes.append((key, p, k))
        results = spice.run_decks(jobs, self.workers)
        out = []
        for (key, p, k), res, job in zip(probes, results, jobs):
            ok = LD.probe_passes(p, res, k.vdd, f"{job[1]} ({job[0]})")
            self.log.append((key, p.offset, ok))
            out.append(ok)
        return out


def constraint_tables(brackets: dict, cells: list[str], corners, facts: dict[str, KitFacts]) -> dict:
    """{(corner name, cell): {(pin, timing_type): {rise_constraint: Table, fall_constraint: Table}}} from the
    bisected brackets (their passing ends), for D and, exchanged, DB."""
    out = {}
    for k in corners:
        f = facts[k.name]
        idx = constraint_index(f)
        for c in cells:
            r = latch_roles(c)
            cons = out.setdefault((k.name, c), {})
            for kind, ttype in KINDS:
                tab = {}
                for rising in (True, False):
                    vals = [[brackets[(k.name, c, kind, rising, i, j)][1] / f.time_s for j in range(len(idx))]
                            for i in range(len(idx))]
                    tab[rising] = Table(list(idx), list(idx), vals)
                cons[(r.data, ttype)] = {"rise_constraint": tab[True], "fall_constraint": tab[False]}
                cons[(r.comp, ttype)] = {"rise_constraint": tab[False], "fall_constraint": tab[True]}
    return out


def constraints(subs: dict, cells: list[str], corners, facts: dict[str, KitFacts], shapes: dict[str, Shape],
                run_dir: Path, workers: int | None = None, iterations: int | None = None,
                reach: float | None = None) -> tuple[dict, dict]:
    """Setup and hold of every latch cell at every corner: (constraint_tables(...), the final brackets)."""
    prober = Prober(subs, corners, facts, shapes, run_dir, workers, reach)
    keys = constraint_keys(cells, corners, facts)
    brackets = bisect({key: (-prober.reach, prober.reach) for key in keys}, prober, iterations)
    return constraint_tables(brackets, cells, corners, facts), brackets
