"""Judging a multiplexer's bench (plaxel.signoff.resim_mux: its arcs' waveforms) against a Liberty file.

- At each point each table of an arc is compared with the worst state only (worst_state: the state whose figure
  lies furthest above the table, read at that state's own measured slew and the load), within 5 % or 2 ps,
  whichever is larger (plaxel.signoff.resim.time_limit). The table is the pointwise greatest over the states: a
  table made from a better state lies below the worst state's figure, and fails where the states differ by
  more than the limit. The complement's arc (SB -> X) is the select's runs timed from SB's own edges.
- timing_sense against the directions the output moved (non_unate when both occur); the function against the
  output's level in every state with the moving input low and high.
"""
from __future__ import annotations

import numpy as np

from plaxel import CheckError
from plaxel.corners import Corner
from plaxel.signoff.resim import Figure, Thresholds, _flag, time_limit
from plaxel.signoff.resim_mux import POINTS, Arc, Event, MuxBench, edges, full_state, when
from plaxel.views import liberty as lib_mod
from plaxel.views.liberty import Group, evaluate, when_of


class StateFigure(Figure):
    """A time figure of one arc at one point, read in its worst state (state: its `when`; of `states` run)."""

    def __init__(self, *args, state: str = "", states: int = 0, **kw):
        super().__init__(*args, **kw)
        self.state, self.states = state, states

    def __str__(self) -> str:
        return f"{super().__str__()}  [worst of {self.states} states: {self.state}]"


def transition_of(table: str) -> str:
    return {"cell_rise": "rise_transition", "cell_fall": "fall_transition"}[table]


def worst_state(events: list[float], values: list[float], limits: list[float]) -> int:
    """Index of the event furthest above its table value, in limits ((figure - table) / limit, signed)."""
    if not events or not (len(events) == len(values) == len(limits)):
        raise CheckError("no states to take the worst of")
    return int(np.argmax([(e - v) / lim for e, v, lim in zip(events, values, limits)]))


def arc_events(arc: Arc, th: Thresholds, corner: Corner, from_comp: bool = False
               ) -> tuple[list[Event], dict, set]:
    """Every event of an arc's instances (from_comp: timed from the complement's edges); the output's level per
    full input state ({when: level}); the directions the output moved after the input rose."""
    evs, levels, moved = [], {}, set()
    for tag, point, k, judged in arc.plan:
        side = arc.states[k]
        load = POINTS[point][1] / th.cap_pf
        e, lv = edges(arc.cell, arc.waves[judged], tag, th, corner.vdd, point, when(side), load, judged,
                      bool(arc.comp), from_comp)
        evs += e
        moved.add("up" if lv[1] == 1 else "down")
        for v, x in ((0, lv[0]), (1, lv[1])):
            full = full_state(arc.cell, {**side, arc.pin: v})
            key = when_of(list(full), list(full.values()))
            if levels.setdefault(key, x) != x:
                raise CheckError(f"{arc.cell}: the output reads {x} and {levels[key]} in state {key}")
    return evs, levels, moved


def judge_events(lib: Group, arc: Arc, evs: list[Event], th: Thresholds, pin: str | None = None) -> list[Figure]:
    """Each table of the arc (of pin: the arc's input or its complement) at each point against its worst state's
    figure."""
    figs: list[Figure] = []
    pin = pin or arc.pin
    tabs = {n: lib_mod.timing_table(lib, arc.cell, arc.out, pin, n) for n in lib_mod.TABLES}
    for point in dict.fromkeys(e.point for e in evs):
        for delay_table in ("cell_rise", "cell_fall"):
            mine = [e for e in evs if e.point == point and e.table == delay_table]
            if not mine:
                raise CheckError(f"{arc.cell}: no {delay_table} event of {arc.pin} at {point}")
            for name, figure in ((delay_table, "delay"), (transition_of(delay_table), "transition")):
                sims = [getattr(e, figure) for e in mine]
                vals = [tabs[name].lookup(e.slew, e.load) for e in mine]
                lims = [time_limit(v, th.time_ns) for v in vals]
                k = worst_state(sims, vals, lims)
                e = mine[k]
                figs.append(StateFigure(arc.cell, f"{pin}->{arc.out} {name}@{point}", sims[k], vals[k], lims[k],
                                        e.slew, e.load, state=e.state, states=len(mine)))
    return figs


def judge_arc(lib: Group, arc: Arc, corner: Corner) -> list[Figure]:
    """The arc's tables and sense, and its complement's (the same runs timed from the complement's edges); the
    function in every state run."""
    th = Thresholds.of(lib, corner.vdd)
    evs, levels, moved = arc_events(arc, th, corner)
    figs = judge_events(lib, arc, evs, th)
    views = [(arc.pin, moved)]
    if arc.comp:
        figs += judge_events(lib, arc, arc_events(arc, th, corner, True)[0], th, arc.comp)
        views.append((arc.comp, {{"up": "down", "down": "up"}[m] for m in moved}))
    for pin, dirs in views:
        dirs = set(dirs)
        sense = lib_mod.timing_sense(lib, arc.cell, arc.out, pin)
        seen = "non_unate" if len(dirs) == 2 else ("positive_unate" if dirs == {"up"} else "negative_unate")
        figs.append(_flag(arc.cell, f"{pin}->{arc.out} timing_sense", seen == sense, f"seen {seen}, Liberty {sense}"))
    func = lib.one("cell", arc.cell).one("pin", arc.out).simple("function", required=True).strip('"')
    for key, got in levels.items():
        values = {p.lstrip("!"): 0 if p.startswith("!") else 1 for p in key.split("&")}
        want = evaluate(func, values)
        figs.append(_flag(arc.cell, f"{arc.pin}->{arc.out} function[{key}]", got == want,
                          f"{arc.out} reads {got}, Liberty {func!r} states {want}"))
    return figs


def judge_mux(lib: Group, bench: MuxBench, corner: Corner) -> list[Figure]:
    if bench.corner != corner:
        raise CheckError(f"{bench.cell}: a bench of {bench.corner.name} judged against {corner.name}")
    figs: list[Figure] = []
    for a in bench.arcs:
        figs += judge_arc(lib, a, corner)
    return figs
