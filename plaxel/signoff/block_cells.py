"""The cells of a routed block by their modules' intent (plaxel.cells), as plaxel.signoff.block_paths follows
them: a stage (a logic cell with one input whose function is that input or its complement), a multiplexer or a
switch (complementary selects: which data input passes at each select level, read from its function and a
switch's THREE_STATE expression), a tie, a latch, tap and fill; and who drives each net of a netlist.
Any other cell raises CheckError."""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

from plaxel import CheckError
from plaxel.signoff.block_read import Netlist
from plaxel.views.liberty import evaluate


@dataclass(frozen=True)
class StageCell:
    """A logic cell with one input and one output, inverting or not (read from its cell module)."""
    master: str
    pin_in: str
    pin_out: str
    inverting: bool


def cell_module(master: str):
    from plaxel.cells import CELLS
    if master not in CELLS:
        raise CheckError(f"{master} is not a cell of the library (plaxel.cells)")
    return CELLS[master]


def is_physical(master: str) -> bool:
    """A cell without signal pins (tap, fill)."""
    return cell_module(master).KIND in ("tap", "fill")


def tie_value(master: str) -> str | None:
    """"1" or "0" for a tie cell, None for any other cell."""
    mod = cell_module(master)
    if mod.KIND != "tie":
        return None
    vals = set(mod.FUNCTIONS.values())
    if len(mod.FUNCTIONS) != 1 or not vals <= {"1", "0"}:
        raise CheckError(f"tie cell {master}: function {mod.FUNCTIONS} is not one constant output")
    return vals.pop()


def tie_pin(master: str) -> str:
    return next(iter(cell_module(master).FUNCTIONS))


def is_latch(master: str) -> bool:
    return cell_module(master).KIND == "latch"


def stage_cell(master: str) -> StageCell:
    """The stage a logic cell makes; CheckError for a cell whose function is not its one input or its complement."""
    from plaxel import cells
    mod = cell_module(master)
    if mod.KIND != "logic":
        raise CheckError(f"{master} ({mod.KIND}) is not a logic cell")
    ins, outs = cells.inputs(master), cells.outputs(master)
    if len(ins) != 1 or len(outs) != 1:
        raise CheckError(f"{master}: inputs {ins}, outputs {outs}; only one-input, one-output cells are followed")
    func = mod.FUNCTIONS[outs[0]].replace(" ", "")
    if func == ins[0]:
        return StageCell(master, ins[0], outs[0], False)
    if func in (f"!{ins[0]}", f"!({ins[0]})", f"{ins[0]}'"):
        return StageCell(master, ins[0], outs[0], True)
    raise CheckError(f"{master}: function {outs[0]} = {mod.FUNCTIONS[outs[0]]!r} is neither {ins[0]} nor its "
                     f"complement; this bench follows only those")


# --- multiplexers and switches ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Passing:
    """A data input of a multiplexer or switch and the select levels that pass it to the output."""
    pin: str
    selects: tuple[tuple[str, int], ...]     # (select pin, level), every select pin
    inverting: bool


@dataclass(frozen=True)
class RoutingCell:
    """A cell whose output follows one of several data inputs by its selects (multiplexer, switch)."""
    master: str
    out: str
    data: tuple[str, ...]
    selects: tuple[str, ...]
    passes: tuple[Passing, ...]
    off: tuple[tuple[tuple[str, int], ...], ...]    # select levels at which a switch's output is not driven
    switch: bool


def routing_cell(master: str) -> RoutingCell:
    """A multiplexer's or switch's data inputs, selects and what passes at each select level (module description);
    CheckError for any other cell."""
    from plaxel import cells
    mod = cell_module(master)
    comp = getattr(mod, "COMPLEMENTS", {}) or {}
    if mod.KIND not in ("logic", "switch") or not comp:
        raise CheckError(f"{master} ({mod.KIND}) has no complementary selects: no multiplexer or switch")
    ins, outs = cells.inputs(master), cells.outputs(master)
    if len(outs) != 1:
        raise CheckError(f"{master}: outputs {outs}; one is followed")
    out = outs[0]
    selects = tuple(p for p in ins if p in comp or p in comp.values())
    data = tuple(p for p in ins if p not in selects)
    free = sorted(set(comp.values()))
    if set(comp) & set(free) or not data:
        raise CheckError(f"{master}: COMPLEMENTS {comp} and inputs {ins} are not a multiplexer's or a switch's")
    tri = (getattr(mod, "THREE_STATE", {}) or {}).get(out)
    if (mod.KIND == "switch") != (tri is not None):
        raise CheckError(f"{master} ({mod.KIND}): three-state expression {tri!r}")
    passes, off = [], []
    for levels in itertools.product((0, 1), repeat=len(free)):
        sel = dict(zip(free, levels))
        sel.update({b: 1 - sel[a] for b, a in comp.items()})
        key = tuple((p, sel[p]) for p in selects)
        if tri is not None and evaluate(tri, sel):
            off.append(key)
            continue
        found = []
        for d in data:
            for inv in (False, True):
                if all(evaluate(mod.FUNCTIONS[out], {**sel, **dict(zip(data, vec))}) == vec[data.index(d)] ^ inv
                       for vec in itertools.product((0, 1), repeat=len(data))):
                    found.append(Passing(d, key, inv))
        if len(found) != 1:
            raise CheckError(f"{master}: at selects {sel} the output {out} follows {len(found)} data inputs")
        passes.append(found[0])
    return RoutingCell(master, out, data, selects, tuple(passes), tuple(off), mod.KIND == "switch")


def cell_class(master: str) -> str:
    """"physical", "tie", "latch", "stage" or "routing"; CheckError for a cell this bench does not follow."""
    if is_physical(master):
        return "physical"
    if tie_value(master) is not None:
        return "tie"
    if is_latch(master):
        return "latch"
    mod = cell_module(master)
    if getattr(mod, "COMPLEMENTS", None) and mod.KIND in ("logic", "switch"):
        routing_cell(master)
        return "routing"
    stage_cell(master)
    return "stage"


def latch_sense(master: str, pin: str) -> int:
    """0 when a latch output pin gives the stored value (function IQ), 1 for its complement (IQN)."""
    func = cell_module(master).FUNCTIONS.get(pin, "").replace(" ", "")
    if func not in ("IQ", "IQN"):
        raise CheckError(f"{master} pin {pin}: function {func!r} is neither IQ nor IQN")
    return int(func == "IQN")


# --- the netlist's drivers ------------------------------------------------------------------------------------

def drivers(net: Netlist) -> dict[str, list[tuple[str, str]]]:
    """net -> [(instance, output pin)] for every net that an instance with signal pins drives; CheckError on an
    input port that an instance drives too, or on a net with several drivers unless all are switches (KIND
    "switch": their outputs may share a net)."""
    from plaxel import cells
    out: dict[str, list[tuple[str, str]]] = {}
    for name, (master, pins) in net.instances.items():
        if is_physical(master):
            continue
        for pin in cells.outputs(master):
            if pin in pins:
                out.setdefault(pins[pin], []).append((name, pin))
    for n, drv in out.items():
        if n in net.inputs:
            raise CheckError(f"input port {n} is also driven by {drv}")
        if len(drv) > 1 and not all(cell_module(net.instances[i][0]).KIND == "switch" for i, _ in drv):
            raise CheckError(f"net {n} has {len(drv)} drivers ({', '.join(i for i, _ in drv)}); only switches "
                             f"may share a net")
    return out
