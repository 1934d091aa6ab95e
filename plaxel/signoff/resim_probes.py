"""Setup and hold of a latch cell's data input against its enable's falling edge, re-simulated independently
(the bench of plaxel.signoff.resim_latch: the cell's inputs driven by the library's inverter, both outputs
loaded by OUTPUT_LOAD_PF).

For each table of the data input (setup_falling and hold_falling against the enable, rise_constraint: the data
input rising, and fall_constraint) the value V is read (bilinear) at the probe's own measured slews (related pin
transition: the enable's fall; constrained pin transition: the mean of the data input's and the complement's,
which switch together while the tables hold one slew for both; the inverter drivers' rising and falling edges
differ by some 25 %), and two probes run with the data
input's edge placed at V + margin (inside) and V - margin (outside), margin = max(5 % of |V|, 2 ps)
(plaxel.signoff.resim.time_limit). The offset is measured at the pins, between the input thresholds of the file:
setup, the enable's crossing minus the data input's; hold, the data input's minus the enable's (a negative
value is placed as it is). The complement moves with the data input, its crossing on the data input's.

A probe: the enable high and the data input at the old value from the start (the operating point stores it);
the data input moves to the new value and the enable falls; QUIET_S after the later edge the data input goes
back (the enable low); JUDGE_S later the stored value is read from both outputs, at complementary logic levels
(plaxel.signoff.logic.level) then and STABLE_S before, else the probe is undecided and the check fails.
Criterion: setup inside stores the new value (captured) and outside keeps the old one; hold inside keeps the
old value (held) and outside takes the new one (corrupted).

Placing: the first run takes the source times from the delay deck's calibration instance; the enable's source
stays, and the data input's and the complement's are moved until each crosses within PLACE_TOL_S of its place
found from where the enable crossed (a secant step per pin; at most PLACEMENTS runs, else the check fails).
Probes of one round run in parallel.

The complement's tables are the data input's exchanged (one measurement: the complement switches with the data
input): each entry against the data input's, within CONSTRAINT_SAME_REL (read from the file, not simulated).
"""
from __future__ import annotations

import tempfile
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from plaxel import CheckError
from plaxel.corners import Corner
from plaxel.signoff import spice
from plaxel.signoff.logic import level
from plaxel.signoff.resim import Figure, Thresholds, _flag, at, cross, time_limit
from plaxel.signoff.resim_latch import (PROBE_COLS, T, LatchBench, Place, _transition, probe_deck, table)
from plaxel.views.liberty import Group, Table
from plaxel.views.liberty_latch import latch_roles

T_PROBE0_S = 1e-9           # the earliest edge at a pin
QUIET_S = 1e-9              # after the later of the two edges, the data input goes back
JUDGE_S = 2e-9              # the stored value is read this long after that
STABLE_S = 0.5e-9           # and must be the same this long before
PLACE_TOL_S = 0.1e-12       # the data input and its complement cross within this of their place (5 % of the
                            # least margin)
SLOPE_MIN_S = 0.5e-12       # a pin's slope is read from two runs whose crossings lie further apart than this
SLOPE_RANGE = (0.3, 1.5)
PLACEMENTS = 6              # runs of one probe at most
CONSTRAINT_SAME_REL = 1e-3
SETUP, HOLD = "setup_falling", "hold_falling"
CONSTRAINTS = ((SETUP, "rise_constraint"), (SETUP, "fall_constraint"),
               (HOLD, "rise_constraint"), (HOLD, "fall_constraint"))
SIDES = {"inside": 1, "outside": -1}


@dataclass(frozen=True)
class Spec:
    """One probe: a constraint table of the data input and the side of its value the data edge is placed on."""
    timing_type: str          # setup_falling or hold_falling
    name: str                 # rise_constraint (the data input rises) or fall_constraint
    side: str = "inside"      # inside (value + margin) or outside (value - margin)

    @property
    def d_rising(self) -> bool:
        return self.name == "rise_constraint"

    @property
    def setup(self) -> bool:
        return self.timing_type == SETUP

    @property
    def old(self) -> int:
        """The value stored before the data input moves."""
        return 0 if self.d_rising else 1


@dataclass
class Outcome:
    spec: Spec
    value: float              # the table read at the probe's slews (Liberty units)
    margin: float
    offset: float             # measured between the pins' threshold crossings (Liberty units)
    we_slew: float            # the enable's falling slew and the data pair's (Liberty units)
    d_slew: float
    stored: int
    runs: int

    @property
    def new(self) -> bool:
        """The new value was stored (setup: captured; hold: corrupted)."""
        return self.stored != self.spec.old

    @property
    def passes(self) -> bool:
        """The probe is on the passing side of the constraint: setup captured, hold held."""
        return self.new == self.spec.setup

    @property
    def ok(self) -> bool:
        """As the side of the probe requires: inside passes, outside does not."""
        return self.passes == (self.spec.side == "inside")

    def note(self) -> str:
        sign = "+" if SIDES[self.spec.side] > 0 else "-"
        what = ("captured" if self.new else "not captured") if self.spec.setup else \
            ("corrupted" if self.new else "held")
        return (f"offset {self.offset:.5g} = table {self.value:.5g} {sign} margin {self.margin:.3g} at slews "
                f"{self.we_slew:.4g} (enable) x {self.d_slew:.4g} (data): {what}")


# A probe's target: (enable slew, data slew) in Liberty units -> (value, margin) in Liberty units; the data edge
# is placed at value + side x margin.
Target = Callable[[float, float], tuple[float, float]]


def from_table(tab: Table, time_ns: float) -> Target:
    def target(sw: float, sd: float) -> tuple[float, float]:
        v = tab.lookup(sw, sd)
        return v, time_limit(v, time_ns)
    return target


def at_offset(value: float) -> Target:
    """A fixed offset (Liberty units) with no margin."""
    return lambda sw, sd: (value, 0.0)


@dataclass
class Placer:
    """One probe's placement: its source times, each pin's slope, and its runs; kept between targets (a search
    over offsets starts each placement where the last ended)."""
    spec: Spec
    src: Place | None = None
    slope: dict = field(default_factory=lambda: {"d": 1.0, "db": 1.0})
    last: tuple | None = None           # (source times, crossing errors) of the last run
    offset: float = 0.0                 # the offset (s) of the last placement

    def step(self, err: Place) -> None:
        """The next source times: the data input and its complement each moved by its crossing's error over its
        slope (how far its crossing moved for a move of its source: under 1 where the data input's load changes
        while the enable falls), the slope from the last two runs once their crossings lie SLOPE_MIN_S apart."""
        if self.last:
            for f in ("d", "db"):
                ds = getattr(self.src, f) - getattr(self.last[0], f)
                de = getattr(err, f) - getattr(self.last[1], f)
                if abs(de) > SLOPE_MIN_S and ds != 0:
                    self.slope[f] = min(max(de / ds, SLOPE_RANGE[0]), SLOPE_RANGE[1])
        self.last = (self.src, err)
        self.src = Place(self.src.we, self.src.d - err.d / self.slope["d"], self.src.db - err.db / self.slope["db"])


def placed(err: Place) -> bool:
    """The data input and its complement both cross within PLACE_TOL_S of their place."""
    return max(abs(err.d), abs(err.db)) <= PLACE_TOL_S


def _pin_times(t, w: dict, th: Thresholds, d_rising: bool, after: float) -> tuple:
    """(enable's fall, data input's edge, complement's edge) at the input thresholds, the enable's slew and the
    data pair's (the mean of the data input's and the complement's) (s)."""
    t_we = cross(t, w["v(we)"], th.vin_f, False, after)
    t_d = cross(t, w["v(d)"], th.vin_r if d_rising else th.vin_f, d_rising, after)
    t_db = cross(t, w["v(db)"], th.vin_f if d_rising else th.vin_r, not d_rising, after)
    pair = (_transition(t, w["v(d)"], th, d_rising, after) + _transition(t, w["v(db)"], th, not d_rising, after)) / 2
    return t_we, t_d, t_db, _transition(t, w["v(we)"], th, False, after), pair


def calibration(bench: LatchBench, th: Thresholds, spec: Spec) -> tuple[Place, float, float]:
    """From the delay deck's calibration instance: each chain's delay (source edge start to pin crossing) for a
    probe, the data edge with the enable high (setup) or low (hold), as a Place; the enable's and the data
    pair's slews (s)."""
    w, t = bench.waves, bench.waves["time"]
    k = (6 if spec.d_rising else 7) if spec.setup else (1 if spec.d_rising else 4)
    up = spec.d_rising
    t_we = cross(t, w["v(wec)"], th.vin_f, False, T[0])
    t_d = cross(t, w["v(dc)"], th.vin_r if up else th.vin_f, up, T[k])
    t_db = cross(t, w["v(dbc)"], th.vin_f if up else th.vin_r, not up, T[k])
    pair = (_transition(t, w["v(dc)"], th, up, T[k]) + _transition(t, w["v(dbc)"], th, not up, T[k])) / 2
    return Place(t_we - T[0], t_d - T[k], t_db - T[k]), _transition(t, w["v(wec)"], th, False, T[0]), pair


def read_stored(cell: str, w: dict, vdd: float, t_judge: float, where: str) -> int:
    """The stored value: both outputs at complementary logic levels at t_judge and STABLE_S before, the same."""
    t, vals = w["time"], []
    for when in (t_judge - STABLE_S, t_judge):
        vq, vqb = at(t, w["v(qp)"], when), at(t, w["v(qbp)"], when)
        a, b = level(vq, vdd), level(vqb, vdd)
        if a is None or b is None or a == b:
            raise CheckError(f"{cell} {where}: stored value undecided at {when:.4e} s (Q = {vq:.4g} V, "
                             f"QB = {vqb:.4g} V)")
        vals.append(a)
    if vals[0] != vals[1]:
        raise CheckError(f"{cell} {where}: the stored value changed between {t_judge - STABLE_S:.4e} and "
                         f"{t_judge:.4e} s")
    return vals[1]


def place(bench: LatchBench, th: Thresholds, probes: list[tuple[Placer, Target]]) -> list[Outcome]:
    """Run each probe until placed (its target read at the slews of its own run), the runs of a round in
    parallel; CheckError on a probe not placed in PLACEMENTS runs, an undecided stored value, or a stored value
    before the edges that is not the old one."""
    corner, vdd, cell = bench.corner, bench.corner.vdd, bench.cell
    to_unit = 1e9 / th.time_ns
    state = {}
    for pl, target in probes:
        s = pl.spec
        delay, sw, sd = calibration(bench, th, s)
        v, m = target(sw * to_unit, sd * to_unit)
        off = (v + SIDES[s.side] * m) / to_unit
        sign = 1 if s.setup else -1                       # the data input's place: the enable's - sign x off
        we = T_PROBE0_S + max(0.0, sign * off)            # neither edge before T_PROBE0_S
        src_we = we - delay.we
        if pl.src is None:
            pl.src = Place(src_we, we - sign * off - delay.d, we - sign * off - delay.db)
        else:                                             # from the last placement: both moved by as much
            shift = src_we - pl.src.we - sign * (off - pl.offset)
            pl.src = Place(src_we, pl.src.d + shift, pl.src.db + shift)
        pl.offset = off
        state[id(pl)] = {"runs": 0}
    out: dict = {}
    todo = list(probes)
    sub, drv = bench.subs()
    folder = Path(bench.run_dir) / "probes"
    folder.mkdir(parents=True, exist_ok=True)
    while todo:
        jobs = []
        for pl, _ in todo:
            st, s = state[id(pl)], pl.spec
            st["back"] = max(pl.src.we, pl.src.d, pl.src.db) + QUIET_S
            tag = f"{s.timing_type}_{s.name}_{s.side}_"
            st["dir"] = Path(tempfile.mkdtemp(prefix=tag, dir=folder))
            body = probe_deck(sub, drv, corner, s.d_rising, pl.src, st["back"], st["back"] + JUDGE_S + 50e-12)
            jobs.append((st["dir"], f"resim {cell} {corner.name} {tag}run{st['runs']}", body, [], corner))
        spice.run_decks(jobs, bench.workers)
        left = []
        for pl, target in todo:
            st, s = state[id(pl)], pl.spec
            st["runs"] += 1
            where = f"{corner.name} {s.timing_type} {s.name} {s.side} ({st['dir']})"
            w = spice.read_wrdata(st["dir"] / "waves.txt", PROBE_COLS)
            t = w["time"]
            if level(at(t, w["v(qp)"], T_PROBE0_S / 2), vdd) != s.old:
                raise CheckError(f"{cell} {where}: {s.old} was not stored before the edges")
            t_we, t_d, t_db, sw, sd = _pin_times(t, w, th, s.d_rising, T_PROBE0_S / 2)
            v, m = target(sw * to_unit, sd * to_unit)
            off = (v + SIDES[s.side] * m) / to_unit
            pl.offset = off
            d = t_we - off if s.setup else t_we + off          # the data input's place, from the enable's crossing
            err = Place(0.0, t_d - d, t_db - d)
            if placed(err):
                stored = read_stored(cell, w, vdd, st["back"] + JUDGE_S, where)
                offset = (t_we - t_d) if s.setup else (t_d - t_we)
                out[id(pl)] = Outcome(s, v, m, offset * to_unit, sw * to_unit, sd * to_unit, stored, st["runs"])
            elif st["runs"] >= PLACEMENTS:
                raise CheckError(f"{cell} {where}: the data edges not placed within {PLACE_TOL_S:.1e} s of "
                                 f"their place in {PLACEMENTS} runs (errors {err.d:.3e}, {err.db:.3e} s)")
            else:
                pl.step(err)
                left.append((pl, target))
        todo = left
    return [out[id(pl)] for pl, _ in probes]


def constraint_outcomes(lib: Group, bench: LatchBench, th: Thresholds) -> list[Outcome]:
    """The inside and outside probes of every constraint table of the data input, cached in the bench by the
    tables' values and the thresholds (a file judged again runs nothing)."""
    r = latch_roles(bench.cell)
    specs = [Spec(tt, n, side) for tt, n in CONSTRAINTS for side in SIDES]
    tabs = {s: table(lib, bench.cell, r.data, r.enable, s.timing_type, s.name) for s in specs}
    keys = {s: (s, tuple(map(tuple, tabs[s].values)), tuple(tabs[s].index_1), tuple(tabs[s].index_2),
                tuple(vars(th).values())) for s in specs}
    todo = [s for s in specs if keys[s] not in bench.cache]
    if todo:
        got = place(bench, th, [(Placer(s), from_table(tabs[s], th.time_ns)) for s in todo])
        for s, o in zip(todo, got):
            bench.cache[keys[s]] = o
    return [bench.cache[keys[s]] for s in specs]


def judge_constraints(lib: Group, bench: LatchBench, corner: Corner) -> list[Figure]:
    """The complement's tables against the data input's, and the inside and outside probe of each table."""
    cell, r = bench.cell, latch_roles(bench.cell)
    th = Thresholds.of(lib, corner.vdd)
    figs = []
    other = {"rise_constraint": "fall_constraint", "fall_constraint": "rise_constraint"}
    for tt, name in CONSTRAINTS:
        a = table(lib, cell, r.comp, r.enable, tt, name)
        b = table(lib, cell, r.data, r.enable, tt, other[name])
        same = (a.index_1 == b.index_1 and a.index_2 == b.index_2 and all(
            abs(x - y) <= CONSTRAINT_SAME_REL * max(abs(x), abs(y)) for ra, rb in zip(a.values, b.values)
            for x, y in zip(ra, rb)))
        figs.append(_flag(cell, f"{r.comp} {tt} {name}", same,
                          f"{'equals' if same else 'differs from'} {r.data} {tt} {other[name]}"))
    for o in constraint_outcomes(lib, bench, th):
        s = o.spec
        figs.append(_flag(cell, f"{r.data} {s.timing_type} {s.name} {s.side}", o.ok, o.note()))
    return figs
