"""Input states of a cell from its intent (plaxel.cells: PINS, FUNCTIONS, COMPLEMENTS, THREE_STATE), shared by
the characterizer and the Liberty and Verilog writers.

- A complement pin (a key of COMPLEMENTS, e.g. SB) is driven as the inverse of its partner (S). The cell's
  legal input states are those with every pair unequal; a state with a pair equal is outside the cell's use
  (no leakage figure, no arc, 1'bx in the Verilog model).
- The independent inputs are the inputs that are no complement pin; the legal states are their 2^n values,
  each complement following its partner.
- Configuration pins of an output: the pins its THREE_STATE expression names and their complements (plx_tgsw's
  C and CB). They have no timing arc to that output.
- An arc (input pin -> output) is sensitised by a state of the other independent inputs when the output is
  driven (its THREE_STATE, if any, is 0) and differs for the pin at 0 and at 1.
"""
from __future__ import annotations

import re
import textwrap

from plaxel import CheckError, screening
from plaxel.cells import CELLS, inputs, outputs
from plaxel.views.liberty import evaluate

_ID = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def complements(cell: str) -> dict[str, str]:
    """{complement pin: its partner}; CheckError when either is not an input of the cell or a partner is
    itself a complement."""
    comps = dict(getattr(CELLS[cell], "COMPLEMENTS", None) or {})
    ins = inputs(cell)
    for c, p in comps.items():
        if c not in ins or p not in ins or p in comps or c == p:
            raise CheckError(f"{cell}: COMPLEMENTS {c} -> {p} is not a pair of independent inputs {ins}")
    return comps


def independent(cell: str) -> list[str]:
    """Inputs that are no complement pin, in port order."""
    comps = complements(cell)
    return [p for p in inputs(cell) if p not in comps]


def complete(cell: str, values: dict[str, int]) -> dict[str, int]:
    """Values of the independent inputs with every complement pin added as its partner's inverse."""
    out = dict(values)
    for c, p in complements(cell).items():
        if p in values:
            out[c] = 1 - int(values[p])
    return out


def legal_states(cell: str) -> list[dict[str, int]]:
    """Every legal input state (all inputs), the independent inputs counted up from the first pin as bit 0."""
    ind = independent(cell)
    return [complete(cell, {p: (n >> b) & 1 for b, p in enumerate(ind)}) for n in range(2 ** len(ind))]


def is_legal(cell: str, values: dict[str, int]) -> bool:
    """No complement pair equal."""
    return all(values[c] != values[p] for c, p in complements(cell).items())


def three_state(cell: str, out: str) -> str | None:
    return (getattr(CELLS[cell], "THREE_STATE", None) or {}).get(out)


def config_pins(cell: str, out: str) -> list[str]:
    """The pins the output's THREE_STATE names and their complements, in port order."""
    expr = three_state(cell, out)
    if not expr:
        return []
    named = set(_ID.findall(expr))
    ins = inputs(cell)
    if not named <= set(ins):
        raise CheckError(f"{cell}/{out}: three_state {expr!r} names {sorted(named - set(ins))}, not inputs")
    comps = complements(cell)
    named |= {c for c, p in comps.items() if p in named} | {comps[c] for c in named if c in comps}
    return [p for p in ins if p in named]


def driven(cell: str, out: str, values: dict[str, int]) -> bool:
    expr = three_state(cell, out)
    return not expr or evaluate(expr, values) == 0


def arc_pins(cell: str, out: str) -> list[str]:
    """Independent inputs with an arc to the output: every one but the configuration pins."""
    cfg = config_pins(cell, out)
    return [p for p in independent(cell) if p not in cfg]


def sensitising(cell: str, pin: str, out: str) -> list[tuple[dict[str, int], int, int]]:
    """(state of the other inputs, output after the pin rises, after it falls) for every state of the other
    independent inputs that sensitises pin -> out; the state holds every input but the pin and its complement.
    CheckError when the pin is a complement or no state sensitises the arc."""
    ind = independent(cell)
    if pin not in ind or out not in outputs(cell):
        raise CheckError(f"{cell}: {pin} -> {out} is not an arc from an independent input to an output")
    func = CELLS[cell].FUNCTIONS[out]
    others = [p for p in ind if p != pin]
    comp = [c for c, p in complements(cell).items() if p == pin]
    found = []
    for n in range(2 ** len(others)):
        side = complete(cell, {p: (n >> b) & 1 for b, p in enumerate(others)})
        at = {v: complete(cell, {**{p: side[p] for p in others}, pin: v}) for v in (0, 1)}
        if not (driven(cell, out, at[0]) and driven(cell, out, at[1])):
            continue
        hi, lo = evaluate(func, at[1]), evaluate(func, at[0])
        if hi != lo:
            found.append(({p: v for p, v in side.items() if p not in comp and p != pin}, hi, lo))
    if not found:
        raise CheckError(f"{cell}: no state of {others} sensitises {pin} -> {out} ({func})")
    return found


def related_pins(cell: str, out: str) -> list[str]:
    """The related pins of the output's timing groups: each arc pin and its complements, in port order."""
    pins = set(arc_pins(cell, out))
    pins |= {c for c, p in complements(cell).items() if p in pins}
    return [p for p in inputs(cell) if p in pins]


def several_states(cell: str) -> bool:
    """A cell whose arcs or leakage depend on more than one input (the cells cell_comment describes)."""
    return len(inputs(cell)) > 1 and CELLS[cell].KIND in ("logic", "switch")


def cell_comment(cell: str) -> list[str]:
    """The Liberty comment of a cell of several inputs: how its tables, senses, capacitances and leakage states
    were obtained (plaxel.characterizer.multi); none for other cells. CheckError (from sensitising) when an arc
    pin has no state that sensitises it, so the writer never writes an arc that no state sensitises."""
    if not several_states(cell):
        return []
    comps = complements(cell)
    outs = outputs(cell)
    counts = [len(sensitising(cell, p, o)) for o in outs for p in arc_pins(cell, o)]    # every arc pin's
    if any(n > 1 for n in counts):
        text = ["Each sensitising state of the other inputs (the output is driven and differs for the pin at 0 and "
                "at 1) is simulated at the tables' corner and middle points (the first, middle and last index_1 "
                "and index_2), both edges; states whose figures there agree within "
                f"{screening.SAME_REL * 100:g} % or {screening.SAME_ABS_S * 1e12:g} ps are taken as one (the first); "
                f"full tables for the states that are the worst there, or within {screening.MARGIN * 100:g} % of the "
                "worst, of any table of the output's rise or fall, run for that output edge; each arc's tables are "
                "the pointwise greatest (delay and transition, per output edge) over those states, and at those "
                "points equal to the greatest over every state within "
                f"{screening.TOL_REL * 100:g} % or {screening.TOL_ABS_S * 1e12:g} ps. timing_sense is "
                "positive_unate or negative_unate when every sensitising state shows that sense, non_unate when "
                "both occur."]
    else:
        text = ["Each arc's tables are the pointwise greatest (delay and transition, per output edge) over the "
                "states of the other inputs that sensitise it (the output is driven and differs for the pin at 0 "
                "and at 1); timing_sense is positive_unate or negative_unate when every such state shows that "
                "sense, non_unate when both occur."]
    text.append("Every input edge is the characterizer's shaped source (the output edge of the library's smallest "
                "inverter, scaled to the slew).")
    comp_arcs = [c for o in outs for c in related_pins(cell, o) if c in comps]
    if comp_arcs:
        text.append(" ".join(f"{c} switches with {comps[c]} (its ramp the mirror of {comps[c]}'s): {c}'s arcs are "
                             f"{comps[c]}'s runs timed from {c}'s own edge." for c in comp_arcs))
    for o in outs:
        cfg = config_pins(cell, o)
        if cfg:
            runs = "; ".join(f"{p} -> {o} with " + " or ".join(
                ", ".join(f"{q} = {v}" for q, v in side.items()) for side, _, _ in sensitising(cell, p, o))
                for p in arc_pins(cell, o))
            text.append(f"{runs}, {o} into the table's load. {', '.join(cfg)} are configuration pins: no timing "
                        f"groups from them.")
    if comps:
        text.append("Leakage: the legal input states only; a state with a complementary pair equal is outside "
                    "the cell's use and is not written.")
    loaded = "unloaded" if any(three_state(cell, o) for o in outs) else "at the middle load index"
    text.append("Input capacitance: the pin charge between its slew thresholds at the middle slew index, the "
                f"greatest over the states run: an arc's pins over its sensitising states, the output {loaded}")
    if any(config_pins(cell, o) for o in outs):
        text[-1] += ("; a configuration pin's over every legal state of the other inputs as it switches the "
                     "output on and off, the output unloaded")
    text[-1] += "."
    lines = textwrap.wrap(" ".join(text), 100)
    return ["    /* " + lines[0], *("       " + line for line in lines[1:]), "    */"]
