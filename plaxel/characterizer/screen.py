"""Screening of the sensitising states of an arc (plaxel.characterizer.multi): which states get full tables.

Every sensitising state of an arc is simulated at the screened points of its tables (grid: the first, middle and
last index of each axis, 3 x 3 points of a 9 x 10 table), both input edges. The tables are taken in two groups
by the output's edge, its rise (cell_rise, rise_transition) and its fall (cell_fall, fall_transition), each of the
pin and of its complements. For each group:
- classes: states whose figures agree within SAME_REL or SAME_ABS_S at every screened point of the group's tables
  are one class, represented by its first state. A multiplexer's data arc: the other data inputs sit behind
  switches that are off, and on the schematic its states agree within 1e-5 (numerical noise); a difference a
  layout's coupling makes beyond 0.05 % splits them;
- candidates: of the representatives, at each screened point and table, the greatest and every one within MARGIN
  of it (worst - value <= MARGIN x |worst|).
Only the candidates get full tables, each with the instances of the output edge it was chosen for; the table
written is their pointwise greatest, and at each screened point it must agree with the greatest over every state
there (check_screened: within TOL_REL or TOL_ABS_S, whichever is larger), else CheckError. No second round widens
the candidates: a disagreement there means that decks of other instances do not reproduce the same state and
point, which no choice of states mends.

The tolerances and their derivation: plaxel.screening.
"""
from __future__ import annotations

import math

from plaxel import CheckError
from plaxel.figures import greatest
from plaxel.screening import MARGIN, SAME_ABS_S, SAME_REL, TOL_ABS_S, TOL_REL


def grid(n: int) -> list[int]:
    """The screened indices of a table axis of n entries: the first, the middle (n // 2) and the last."""
    if n < 1:
        raise CheckError("a table axis of no entries")
    return sorted({0, n // 2, n - 1})


def _values(values: list) -> list[float]:
    if not values:
        raise CheckError("no state was screened")
    out = []
    for v in values:
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise CheckError(f"a screened figure is {v!r}, not a number")
        out.append(float(v))
    return out


def kept_at(values: list) -> list[int]:
    """Positions of the states kept at one screened point of one table: the greatest and those within MARGIN of
    it; CheckError on no value or one that is not a number."""
    vals = _values(values)
    worst = greatest(vals)
    return [k for k, v in enumerate(vals) if worst - v <= MARGIN * abs(worst)]


def _checked(points: dict, n_states: int) -> dict:
    if not points:
        raise CheckError("no screened point")
    out = {}
    for key, values in points.items():
        if len(values) != n_states:
            raise CheckError(f"screened point {key}: {len(values)} values for {n_states} states")
        try:
            out[key] = _values(values)
        except CheckError as exc:
            raise CheckError(f"screened point {key}: {exc}") from None
    return out


def _same(a: float, b: float, unit_s: float) -> bool:
    return abs(a - b) <= max(SAME_REL * max(abs(a), abs(b)), SAME_ABS_S / unit_s)


def classes(points: dict, n_states: int, unit_s: float) -> dict[int, list[int]]:
    """{representative: its class}: states in order, each joining the class of the first representative whose
    figures agree with its own within SAME_REL or SAME_ABS_S (whichever larger) at every screened point, else a
    class of its own with itself as representative. points and unit_s as for candidates."""
    vals = _checked(points, n_states)
    reps: dict[int, list[int]] = {}
    for k in range(n_states):
        rep = next((r for r in reps if all(_same(v[r], v[k], unit_s) for v in vals.values())), None)
        if rep is None:
            reps[k] = [k]
        else:
            reps[rep].append(k)
    return reps


def candidates(points: dict, n_states: int, unit_s: float) -> list[int]:
    """The candidate states (sorted positions): points maps a key (table, slew index, load index...) to the list
    of every state's value there, in units of unit_s seconds. Of each class of states (classes: figures that
    agree within the decks' resolution at every screened point) its representative; of those, at every point,
    the greatest and those within MARGIN of it (kept_at). CheckError on no point, on a point whose list is not
    one number for each of the n_states states."""
    vals = _checked(points, n_states)
    reps = sorted(classes(points, n_states, unit_s))
    kept: set[int] = set()
    for v in vals.values():
        kept.update(reps[k] for k in kept_at([v[r] for r in reps]))
    return sorted(kept)


def check_screened(table_worst: float, screen_worst: float, unit_s: float, where: str) -> None:
    """The value written at a screened point (the candidates' greatest, from their full-table decks) against the
    greatest over every state there (the screening decks), both in units of unit_s seconds: equal within TOL_REL
    or TOL_ABS_S, whichever is larger; CheckError otherwise."""
    a, b = _values([table_worst, screen_worst])
    tol = max(TOL_REL * abs(b), TOL_ABS_S / unit_s)
    if abs(a - b) > tol:
        raise CheckError(f"{where}: the candidates' full tables give {a:.6g}, the screening of every state "
                         f"{b:.6g} (more than {tol:.3g} apart, units of {unit_s:.0e} s): the decks do not "
                         "reproduce each other")
