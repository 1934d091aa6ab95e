"""Paths of a routed block through stages, multiplexers and switches, the configurations that open them, and
the ngspice deck of the whole block that plaxel.signoff.block_sim compares with OpenSTA.

Cells, by their modules' intent (plaxel.cells):
- a stage: a logic cell with one input whose function is that input or its complement (plaxel.signoff.block_sim
  .stage_cell);
- a multiplexer: a logic cell with COMPLEMENTS pairs; the pins of the pairs are its selects, its other inputs its
  data inputs. For every level of the selects (each pair complementary) its function must be one data input or
  that input's complement; that data input passes at those levels.
- a switch (KIND "switch"): the same with its THREE_STATE expression: at the select levels where the expression
  is 0 the function's data input passes; where it is 1 the output is not driven. Several switches may drive
  one net (and nothing else may drive it with them); a path through one of them needs the others off.
- a tie, a latch (plx_cfgbit: IQ on the pin whose function is "IQ", its complement on "IQN"), tap and fill.
Any other cell, or a cell that does not meet these, raises CheckError.

Selects. Each select pin is traced back through stages to a latch output: its level is the latch's stored
value, turned over by each inverting stage and by an "IQN" pin. A select driven from anything else (a port, a
tie, a multiplexer), or a COMPLEMENTS pair not driven by the same latch in opposite senses, raises CheckError.
A path's configuration is the stored value of every latch its selects need (none for a path of stages only).

Writes. Each latch's data_in pin (LATCH) is traced back through stages to an input port, and its enable
likewise: storing v takes that port at v (turned over by each inverting stage), the enable port high (again
through its stages' senses) and then low. Every other latch input is the netlist's own (DB from D's inverter).

Configurations. The compared paths are grouped greedily, in order of name: a path joins the first
configuration that agrees with its own and has no path to the same output yet, or starts a new one; latches a
configuration does not need store 0. In every configuration no two paths that it opens may reach one output.

Deck. Every instance with devices is the Magic-extracted cell of its master (wells on the rails), every signal
net the SPEF's own RC network (its resistors; each capacitor at its node of that net, a coupling capacitor
grounded there, as OpenSTA reads a SPEF by default). Each input port is a source with linear edges whose time
between the Liberty slew thresholds is the SDC's input transition; each output port carries the SDC's load.
The run is one phase per configuration: the configuration ports set, the enables high for WRITE_HIGH_S and
low (the first phase starts with the enables high, so the operating point holds the first configuration), then
every data input of that configuration's paths rises and, EDGE_WINDOW_S later, falls; every other data input
stays at 0. Checks read from the waveforms: each latch at its stored value from the data edges of each phase
to its end (within SETTLE_FRAC of VDD of the rail), each compared path's delay and output edge for both input
edges, the constant outputs on their rails over the run's second half.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from plaxel import CheckError
from plaxel.corners import Corner
from plaxel.signoff import spice
from plaxel.signoff.block_sim import (FLIP, SETTLE_FRAC, TMAX_S, Chain, Level, Netlist, SimSetup,
                                      SpefNet, Timing, cell_module, crossing, is_latch, is_physical, stage_cell,
                                      tie_pin, tie_value)

EDGE_WINDOW_S = 1.5e-9     # after each data edge, for the block to settle (checked)
WRITE_SETUP_S = 0.3e-9     # configuration ports set this long before the enables rise
WRITE_HIGH_S = 1.5e-9      # enables high (plx_cfgbit's setup before WE falls is under 0.4 ns at both corners)
WRITE_HOLD_S = 1.0e-9      # enables low this long before the first data edge


# --- the cells ----------------------------------------------------------------------------------------------

def boolean(expr: str, values: dict[str, int]) -> int:
    """A Liberty function of pins evaluated at values: ! and postfix ' (not), & (and), ^ (xor), | (or), in that
    order of binding, parentheses, 0 and 1; CheckError on anything else or a pin without a value."""
    toks = re.findall(r"[A-Za-z_]\w*|[01]|[()!&|^']|\S", expr)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def atom() -> int:
        tok = take() if peek() is not None else None
        if tok == "(":
            v = alt()
            if peek() != ")":
                raise CheckError(f"function {expr!r}: unbalanced parentheses")
            take()
        elif tok == "!":
            return 1 - atom()
        elif tok in ("0", "1"):
            v = int(tok)
        elif tok is not None and re.fullmatch(r"[A-Za-z_]\w*", tok):
            if tok not in values:
                raise CheckError(f"function {expr!r} names {tok}, which has no value")
            v = int(values[tok]) & 1
        else:
            raise CheckError(f"function {expr!r} is not read here")
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def conj() -> int:
        v = atom()
        while peek() == "&":
            take()
            v &= atom()
        return v

    def xor() -> int:
        v = conj()
        while peek() == "^":
            take()
            v ^= conj()
        return v

    def alt() -> int:
        v = xor()
        while peek() == "|":
            take()
            v |= xor()
        return v
    out = alt()
    if pos != len(toks):
        raise CheckError(f"function {expr!r} is not read here")
    return out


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
        if tri is not None and boolean(tri, sel):
            off.append(key)
            continue
        found = []
        for d in data:
            for inv in (False, True):
                if all(boolean(mod.FUNCTIONS[out], {**sel, **dict(zip(data, vec))}) == vec[data.index(d)] ^ inv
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


# --- paths --------------------------------------------------------------------------------------------------

@dataclass
class BlockPath(Chain):
    """A path from an input port, a tie cell or a latch output to an output port or a cell pin, through stages,
    multiplexers and switches; its configuration (latch -> stored value) opens it."""
    pins: list[tuple[str, str]] = field(default_factory=list)   # (input pin, output pin) of each stage
    senses: list[bool] = field(default_factory=list)            # each stage inverting
    config: dict[str, int] = field(default_factory=dict)

    @property
    def inverting(self) -> bool:
        return sum(self.senses) % 2 == 1

    @property
    def pin_outs(self) -> list[str]:
        return [p for _, p in self.pins]

    @property
    def through(self) -> list[str]:
        """inst/pin of the data input of each multiplexer or switch on the path."""
        return [f"{s}/{pi}" for s, m, (pi, _) in zip(self.stages, self.masters, self.pins)
                if cell_class(m) == "routing"]

    def driver_node(self, k: int) -> str:
        """The SPEF node that drives net k of the path: its input port, its tie or latch pin, or a stage output."""
        if k == 0:
            if self.tie:
                return f"{self.inp}:{tie_pin(self.tie)}"
            return self.inp.replace("/", ":")
        return f"{self.stages[k - 1]}:{self.pins[k - 1][1]}"

    def sink_node(self, k: int) -> str:
        """The SPEF node at the end of net k: the next stage's input, or the path's end (port or inst:pin)."""
        if k == len(self.stages):
            return self.out.replace("/", ":")
        return f"{self.stages[k]}:{self.pins[k][0]}"


@dataclass
class Write:
    """How a latch is written: its data_in pin's port and sense, its enable's port and sense."""
    latch: str
    data_port: str
    data_sense: int        # 1: the port is the complement of the stored value
    enable_port: str
    enable_sense: int      # 1: the enable is high while the port is low


@dataclass
class Traced:
    paths: list[BlockPath]           # input port to output port: compared
    constants: list[BlockPath]       # tie cell to output port: levels checked
    latched: list[BlockPath]         # to a latch's input, from a latch's output, and each select: not compared
    writes: dict[str, Write]    # latch instance -> how it is written
    latches: list[str]


def _merge(a: dict[str, int], b: dict[str, int]) -> dict[str, int] | None:
    out = dict(a)
    for k, v in b.items():
        if out.get(k, v) != v:
            return None
        out[k] = v
    return out


@dataclass
class _Part:
    start: str                                  # port, tie instance, or latch inst/pin
    kind: str                                   # "port", "tie", "latch"
    stages: list[tuple[str, str, str, str, bool]] = field(default_factory=list)   # inst, master, in, out, inv
    nets: list[str] = field(default_factory=list)
    config: dict[str, int] = field(default_factory=dict)


def trace_paths(net: Netlist) -> Traced:
    """Every output port traced back to its sources through stages, multiplexers and switches, with the
    configuration of each path; every latch input and every select traced back through stages. CheckError on
    a net with no driver, two drivers that are not all switches, a loop, or a cell or select not followed."""
    from plaxel import cells
    drivers: dict[str, list[tuple[str, str]]] = {}
    classes: dict[str, str] = {}
    for name, (master, pins) in net.instances.items():
        cls = classes[name] = cell_class(master)
        if cls == "physical":
            continue
        if cls != "tie":
            missing = [p for p in cells.inputs(master) if p not in pins]
            if missing:
                raise CheckError(f"instance {name} of {master} leaves input(s) {missing} unconnected")
        for pin in cells.outputs(master):
            if pin in pins:
                drivers.setdefault(pins[pin], []).append((name, pin))
    for n, drv in drivers.items():
        if n in net.inputs:
            raise CheckError(f"input port {n} is also driven by {drv}")
        if len(drv) > 1 and not all(classes[i] == "routing" and routing_cell(net.instances[i][0]).switch
                                    for i, _ in drv):
            raise CheckError(f"net {n} has {len(drv)} drivers ({', '.join(i for i, _ in drv)}); only switches "
                             f"may share a net")
    limit = len(net.instances) + 1

    def through_stages(n: str, end: str) -> _Part:
        """The source of net n through stages only."""
        part = _Part("", "", [], [n], {})
        while True:
            if n in net.inputs:
                part.start, part.kind = n, "port"
                break
            drv = drivers.get(n)
            if not drv:
                raise CheckError(f"net {n} on the path to {end} has no driver and is no input port")
            if len(drv) > 1:
                raise CheckError(f"net {n} on the path to {end} is a switches' net; {end} is reached through "
                                 f"stages only")
            inst, pin = drv[0]
            master, pins = net.instances[inst]
            cls = classes[inst]
            if cls == "latch":
                part.start, part.kind = f"{inst}/{pin}", "latch"
                break
            if cls == "tie":
                part.start, part.kind = inst, "tie"
                break
            if cls != "stage":
                raise CheckError(f"net {n} on the path to {end} is driven by {inst} ({master}); {end} is reached "
                                 f"through stages only")
            if len(part.stages) > limit:
                raise CheckError(f"the path to {end} loops")
            cell = stage_cell(master)
            part.stages.insert(0, (inst, master, cell.pin_in, cell.pin_out, cell.inverting))
            n = pins[cell.pin_in]
            part.nets.insert(0, n)
        return part

    select_src: dict[str, tuple[str, int, _Part]] = {}      # inst/pin -> (latch, sense, path)

    def select(inst: str, pin: str) -> tuple[str, int]:
        key = f"{inst}/{pin}"
        if key not in select_src:
            part = through_stages(net.instances[inst][1][pin], key)
            if part.kind != "latch":
                raise CheckError(f"select {key} is driven from {part.kind} {part.start}, not by a configuration "
                                 f"bit (a latch output through stages)")
            latch, lpin = part.start.split("/")
            sense = latch_sense(net.instances[latch][0], lpin) ^ (sum(s[4] for s in part.stages) % 2)
            select_src[key] = (latch, sense, part)
        latch, sense, _ = select_src[key]
        return latch, sense

    def need(inst: str, levels) -> dict[str, int] | None:
        """The stored values that put inst's selects at levels; None when no configuration can."""
        out: dict[str, int] = {}
        for pin, level in levels:
            latch, sense = select(inst, pin)
            out = _merge(out, {latch: level ^ sense})
            if out is None:
                return None
        return out

    for inst, cls in sorted(classes.items()):
        if cls != "routing":
            continue
        for b, a in cell_module(net.instances[inst][0]).COMPLEMENTS.items():
            (lb, sb), (la, sa) = select(inst, b), select(inst, a)
            if lb != la or sb == sa:
                how = {0: "as stored", 1: "inverted"}
                raise CheckError(f"{inst}/{b} is not the complement of {inst}/{a}: driven by {lb} ({how[sb]}) and "
                                 f"{la} ({how[sa]})")

    def opening(inst: str, drv: list[tuple[str, str]]) -> list[tuple[str, bool, dict[str, int]]]:
        """(data pin, inverting, stored values) for each way inst passes a data input to its output with every
        other switch on the net off."""
        rc = routing_cell(net.instances[inst][0])
        others = [routing_cell(net.instances[o][0]).off for o, _ in drv if o != inst]
        out = []
        for p in rc.passes:
            for offs in itertools.product(*others):
                req = need(inst, p.selects)
                for (o, _), lv in zip([d for d in drv if d[0] != inst], offs):
                    other = need(o, lv)
                    req = None if req is None or other is None else _merge(req, other)
                if req is not None:
                    out.append((p.pin, p.inverting, req))
        return out

    def back(n: str, end: str, depth: int = 0) -> list[_Part]:
        if depth > limit:
            raise CheckError(f"the path to {end} loops")
        if n in net.inputs:
            return [_Part(n, "port", [], [n], {})]
        drv = drivers.get(n)
        if not drv:
            raise CheckError(f"net {n} on the path to {end} has no driver and is no input port")
        inst, pin = drv[0]
        cls = classes[inst]
        if cls == "latch":
            return [_Part(f"{inst}/{pin}", "latch", [], [n], {})]
        if cls == "tie":
            return [_Part(inst, "tie", [], [n], {})]
        out = []
        for inst, pin in drv:
            master, pins = net.instances[inst]
            if classes[inst] == "stage":
                cell = stage_cell(master)
                options = [(cell.pin_in, cell.inverting, {})]
            else:
                options = opening(inst, drv)
            for pin_in, inv, req in options:
                for sub in back(pins[pin_in], end, depth + 1):
                    cfg = _merge(sub.config, req)
                    if cfg is None:
                        continue
                    out.append(_Part(sub.start, sub.kind, sub.stages + [(inst, master, pin_in, pin, inv)],
                                     sub.nets + [n], cfg))
        if not out:
            raise CheckError(f"no configuration opens a path to net {n} on the way to {end}")
        return out

    def as_path(part: _Part, end: str) -> BlockPath:
        return BlockPath(part.start, end, [s[0] for s in part.stages], part.nets, [s[1] for s in part.stages],
                    net.instances[part.start][0] if part.kind == "tie" else "",
                    [(s[2], s[3]) for s in part.stages], [s[4] for s in part.stages], part.config)

    paths, constants, latched = [], [], []
    for o in net.outputs:
        parts = back(o, o)
        for part in parts:
            if not part.stages:
                raise CheckError(f"output {o} is {part.kind} {part.start} directly; a path has a stage")
            p = as_path(part, o)
            if part.kind == "tie":
                if part.config:
                    raise CheckError(f"tie {part.start} reaches {o} only under configuration {part.config}; "
                                     f"constants are checked in every configuration")
                constants.append(p)
            elif part.kind == "latch":
                latched.append(p)
            else:
                paths.append(p)
    writes: dict[str, Write] = {}
    latches = sorted(i for i, c in classes.items() if c == "latch")
    for inst in latches:
        master, pins = net.instances[inst]
        mod = cell_module(master)
        for pin in cells.inputs(master):
            part = through_stages(pins[pin], f"{inst}/{pin}")
            latched.append(as_path(part, f"{inst}/{pin}"))
        ends = {}
        for role in ("data_in", "enable"):
            pin = mod.LATCH[role]
            part = through_stages(pins[pin], f"{inst}/{pin}")
            if part.kind != "port":
                raise CheckError(f"{inst}/{pin} ({role}) is driven from {part.kind} {part.start}, not from an "
                                 f"input port through stages: the bench cannot write {inst}")
            ends[role] = (part.start, sum(s[4] for s in part.stages) % 2)
        writes[inst] = Write(inst, *ends["data_in"], *ends["enable"])
    for key, (_, _, part) in sorted(select_src.items()):
        latched.append(as_path(part, key))
    used = {s for p in paths + constants + latched for s in p.stages} | {p.inp for p in constants}
    used |= set(latches) | {p.inp for p in latched if p.tie}
    unused = sorted(n for n, c in classes.items() if c != "physical" and n not in used)
    if unused:
        raise CheckError(f"instances on no path to an output: {unused[:5]}")
    data = {p.inp for p in paths}
    written = {w.data_port for w in writes.values()}
    enables = {w.enable_port for w in writes.values()}
    if written & enables:
        raise CheckError(f"ports {sorted(written & enables)} both write a configuration bit and enable the write")
    if data & (written | enables):
        raise CheckError(f"ports {sorted(data & (written | enables))} both carry data and write configuration bits")
    return Traced(paths, constants, latched, writes, latches)


def configurations(paths: list[BlockPath], latches: list[str]) -> tuple[list[dict[str, int]], dict[str, int]]:
    """The configurations that open every path (module description) and each path's configuration index."""
    groups: list[tuple[dict[str, int], list[BlockPath]]] = []
    for p in sorted(paths, key=lambda p: p.name):
        unknown = sorted(set(p.config) - set(latches))
        if unknown:
            raise CheckError(f"path {p.name} needs {unknown}, which are no latches of the block")
        for cfg, members in groups:
            merged = _merge(cfg, p.config)
            if merged is not None and p.out not in {m.out for m in members}:
                cfg.update(merged)
                members.append(p)
                break
        else:
            groups.append((dict(p.config), [p]))
    configs = [{lt: cfg.get(lt, 0) for lt in latches} for cfg, _ in groups]
    index = {p.name: k for k, (_, members) in enumerate(groups) for p in members}
    for k, cfg in enumerate(configs):
        opened: dict[str, list[str]] = {}
        for p in paths:
            if all(cfg[lt] == v for lt, v in p.config.items()):
                opened.setdefault(p.out, []).append(p.name)
        two = {o: n for o, n in opened.items() if len(n) > 1}
        if two:
            raise CheckError(f"configuration {cfg} opens two paths to one output: {two}")
    return configs, index


# --- the deck -----------------------------------------------------------------------------------------------

def _tag(name: str) -> str:
    return re.sub(r"\W", "_", name)


def _spice_name(node: str) -> str:
    return "n_" + _tag(node)


@dataclass
class Phase:
    """One configuration's stretch of the run (seconds)."""
    config: dict[str, int]
    start: float
    write_rise: float | None      # None: the enables are high from the start (first phase)
    write_fall: float
    t_rise: float
    t_fall: float
    end: float


def schedule(configs: list[dict[str, int]], ramp: float) -> list[Phase]:
    """The phases of the run; each time is where a ramp starts (module description)."""
    out, t = [], 0.0
    for k, cfg in enumerate(configs):
        rise = None if k == 0 else t + ramp + WRITE_SETUP_S
        fall = WRITE_HIGH_S if rise is None else rise + ramp + WRITE_HIGH_S
        t_r = fall + ramp + WRITE_HOLD_S
        t_f = t_r + ramp + EDGE_WINDOW_S
        end = t_f + ramp + EDGE_WINDOW_S
        out.append(Phase(cfg, t, rise, fall, t_r, t_f, end))
        t = end
    return out


def source_levels(inputs: list[str], traced: Traced, phases: list[Phase], index: dict[str, int]
                  ) -> dict[str, list[tuple[float, int]]]:
    """Each input port's levels (ramp start time, level), the first at time 0: per phase the configuration ports
    at the phase's start, the enables high (from the start in the first phase) and low, the data inputs of the
    phase's paths up and down; every other input at 0."""
    lv: dict[str, list[tuple[float, int]]] = {p: [(0.0, 0)] for p in inputs}

    def put(port: str, t: float, v: int) -> None:
        if port not in lv:
            raise CheckError(f"port {port} is no input of the block")
        if t <= 0:
            lv[port] = [(0.0, v)]
        elif lv[port][-1][1] != v:
            lv[port].append((t, v))
    enables = {(w.enable_port, w.enable_sense) for w in traced.writes.values()}
    if len({p for p, _ in enables}) != len(enables):
        raise CheckError(f"an enable port drives latches in both senses: {sorted(enables)}")
    for k, ph in enumerate(phases):
        want: dict[str, int] = {}
        for latch, value in ph.config.items():
            w = traced.writes[latch]
            if want.setdefault(w.data_port, value ^ w.data_sense) != value ^ w.data_sense:
                raise CheckError(f"port {w.data_port} writes latches that configuration {ph.config} sets apart")
        for port, v in sorted(want.items()):
            put(port, ph.start, v)
        for port, sense in sorted(enables):
            put(port, 0.0 if ph.write_rise is None else ph.write_rise, 1 ^ sense)
            put(port, ph.write_fall, sense)
        for port in sorted({p.inp for p in traced.paths if index[p.name] == k}):
            put(port, ph.t_rise, 1)
            put(port, ph.t_fall, 0)
    return lv


def pwl(levels: list[tuple[float, int]], vdd: float, ramp: float) -> str:
    """PWL text of a source at levels[0][1] from time 0, ramping over ramp to each next level from its time."""
    pts = [(0.0, levels[0][1])]
    for t, v in levels[1:]:
        if t < pts[-1][0]:
            raise CheckError(f"source levels {levels} overlap")
        pts += [(t, pts[-1][1]), (t + ramp, v)]
    return "PWL(" + " ".join(f"{t:.6e} {v * vdd:g}" for t, v in pts) + ")"


@dataclass
class BlockDeck:
    text: str
    cols: list[str]
    phases: list[Phase]
    nodes: dict[str, str]          # SPEF node -> SPICE node


def net_nodes(spef: dict[str, SpefNet], nets: list[str]) -> dict[str, str]:
    """Every SPEF node of the nets (connections, resistor ends, capacitor nodes) -> a SPICE node."""
    out: dict[str, str] = {}
    for n in nets:
        s = spef[n]
        for node in [*s.conns, *(x for a, b, _ in s.res for x in (a, b)), *(a for a, _ in s.caps)]:
            out[node] = _spice_name(node)
    if len(set(out.values())) != len(out):
        raise CheckError("two SPEF nodes map to one SPICE node")
    return out


def net_lines(s: SpefNet, nodes: dict[str, str]) -> list[str]:
    """A SPEF net's resistors and capacitors (coupling grounded at this net's node); CheckError when a node of
    the net is reached by no resistor from the others."""
    lines, tag = [], _tag(s.name)
    linked = {s_ for a, b, _ in s.res for s_ in (a, b)}
    ends = set(s.conns) | {a for a, _ in s.caps}
    if len(ends) > 1 and not ends <= linked:
        raise CheckError(f"SPEF net {s.name}: nodes {sorted(ends - linked)} reached by no resistor")
    if len(ends) > 1:
        adj: dict[str, set[str]] = {}
        for a, b, _ in s.res:
            adj.setdefault(a, set()).add(b)
            adj.setdefault(b, set()).add(a)
        first = next(iter(sorted(ends)))
        seen, todo = {first}, [first]
        while todo:
            for m in adj.get(todo.pop(), ()):
                if m not in seen:
                    seen.add(m)
                    todo.append(m)
        if not ends <= seen:
            raise CheckError(f"SPEF net {s.name}: nodes {sorted(ends - seen)} not joined to {first} by resistors")
    for k, (a, b, r) in enumerate(s.res):
        lines.append(f"R{tag}_{k} {nodes[a]} {nodes[b]} {max(r, 1e-3):.6g}")
    for k, (a, c) in enumerate(s.caps):
        if c > 0:
            lines.append(f"C{tag}_{k} {nodes[a]} 0 {c:.6e}")
    return lines


def block_deck(net: Netlist, traced: Traced, configs: list[dict[str, int]], index: dict[str, int],
               spef: dict[str, SpefNet], subs: dict[str, spice.Subckt], corner: Corner,
               setup: SimSetup) -> BlockDeck:
    """The deck of the whole block at one corner (module description)."""
    from plaxel import cells
    vdd = corner.vdd
    ramp = setup.slew_ns * 1e-9 * setup.derate / (setup.slew_hi - setup.slew_lo)   # 0-100 % ramp time
    phases = schedule(configs, ramp)
    signal = {}
    for name, (master, pins) in net.instances.items():
        if not is_physical(master):
            signal[name] = (master, pins)
    nets = sorted({n for _, pins in signal.values() for n in pins.values()} | set(net.inputs) | set(net.outputs))
    missing = [n for n in nets if n not in spef]
    if missing:
        raise CheckError(f"nets without parasitics in the SPEF: {missing[:5]}")
    nodes = net_nodes(spef, nets)
    masters = sorted({m for m, _ in signal.values()})
    absent = [m for m in masters if m not in subs]
    if absent:
        raise CheckError(f"no extracted subcircuit for {absent}")
    lines = [spice.corner_lines(corner), *(subs[m].text for m in masters), f"Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    for n in nets:
        lines += net_lines(spef[n], nodes)
    for name, (master, pins) in sorted(signal.items()):
        conn = {"VDD": "vdd", "VSS": "vss"}
        for pin in cells.inputs(master) + cells.outputs(master):
            if pin in pins:
                node = f"{name}:{pin}"
                if node not in spef[pins[pin]].conns:
                    raise CheckError(f"SPEF net {pins[pin]} does not connect {node}")
                conn[pin] = nodes[node]
            else:
                conn[pin] = _spice_name(f"{name}:{pin}:open")
        lines.append(subs[master].instance(_tag(name), conn))
    levels = source_levels(net.inputs, traced, phases, index)
    for port in net.inputs:
        if port not in nodes:
            raise CheckError(f"input port {port} has no SPEF node")
        lines.append(f"Vport_{_tag(port)} {nodes[port]} 0 {pwl(levels[port], vdd, ramp)}")
    for port in net.outputs:
        if port not in nodes:
            raise CheckError(f"output port {port} has no SPEF node")
        lines.append(f"Cload_{_tag(port)} {nodes[port]} 0 {setup.load_pf * 1e-12:.6e}")
    cols = sorted({f"v({nodes[x]})" for x in _watched(traced, net)})
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {phases[-1].end:.6e} 0 {TMAX_S:.1e}", "wrdata waves.txt " + " ".join(cols), ".endc"]
    return BlockDeck("\n".join(lines) + "\n", cols, phases, nodes)


def _watched(traced: Traced, net: Netlist) -> list[str]:
    """The SPEF nodes read from the waveforms: path ends and stage outputs, constant outputs, latch outputs."""
    out = []
    for p in traced.paths:
        out += [p.driver_node(k) for k in range(len(p.stages) + 1)] + [p.sink_node(len(p.stages))]
    out += [c.out for c in traced.constants]
    for latch in traced.latches:
        master, pins = net.instances[latch]
        out += [f"{latch}:{pin}" for pin in cell_module(master).FUNCTIONS if pin in pins]
    return out


# --- measurement --------------------------------------------------------------------------------------------

def _settled(w, t, at: float, vdd: float, what: str) -> None:
    v = w[int(np.searchsorted(t, at)) - 1]
    if min(v, vdd - v) > SETTLE_FRAC * vdd:
        raise CheckError(f"{what} not settled ({v:.3f} V) before {at:.3g} s")


def measure_paths(waves: dict, deck: BlockDeck, paths: list[BlockPath], index: dict[str, int], corner: Corner,
                  setup: SimSetup) -> list[Timing]:
    """Each path's delay and output edge for both input edges of its configuration's phase."""
    t, vdd = waves["time"], corner.vdd
    out = []
    for p in paths:
        ph = deck.phases[index[p.name]]
        col = lambda node: waves[f"v({deck.nodes[node]})"]      # noqa: E731
        src, dst = col(p.driver_node(0)), col(p.sink_node(len(p.stages)))
        stage_w = [col(p.driver_node(k)) for k in range(1, len(p.stages) + 1)]
        for edge, t0, t1 in (("rise", ph.t_rise, ph.t_fall), ("fall", ph.t_fall, ph.end)):
            for w, what in ((src, "input"), (dst, "output")):
                _settled(w, t, t1, vdd, f"path {p.name} at {corner.name}: {what}")
            t_in, e_in = crossing(t, src, setup.vin_th * vdd, t0, t1)
            if e_in != edge:
                raise CheckError(f"path {p.name}: the input source made a {e_in} edge for {edge}")
            t_out, e_out = crossing(t, dst, setup.vout_th * vdd, t_in, t1)
            stages = [(crossing(t, w, setup.vout_th * vdd, t_in, t1)[0] - t_in) * 1e9 for w in stage_w]
            out.append(Timing(corner.name, p.name, edge, (t_out - t_in) * 1e9, e_out, stages))
    return out


@dataclass
class BitLevel(Level):
    """A latch output in one configuration: settled at its stored value before each data edge and at the phase's
    end (worst_v, within SETTLE_FRAC of VDD), and never past mid-rail in between while the data edges pass
    through the cells its select drives (peak_v: the greatest distance from its rail over the phase's data
    edges, under VDD / 2)."""
    peak_v: float = 0.0

    @property
    def ok(self) -> bool:
        return self.worst_v <= SETTLE_FRAC * self.vdd and self.peak_v < self.vdd / 2

    def __str__(self) -> str:
        return (f"{self.corner} {self.chain}: stored {self.want}, {self.volts:.4f} V at the end, settled at most "
                f"{self.worst_v * 1e3:.2f} mV from its rail (limit {SETTLE_FRAC * self.vdd * 1e3:.1f} mV), at most "
                f"{self.peak_v * 1e3:.1f} mV under the data edges (limit {self.vdd / 2 * 1e3:.0f} mV)  "
                f"{'ok' if self.ok else 'FAIL'}")


def measure_bits(waves: dict, deck: BlockDeck, traced: Traced, net: Netlist, corner: Corner) -> list[BitLevel]:
    """Each latch output in each phase against its stored value (BitLevel)."""
    t, vdd = waves["time"], corner.vdd
    out = []
    for k, ph in enumerate(deck.phases):
        k0, k1 = int(np.searchsorted(t, ph.t_rise)), int(np.searchsorted(t, ph.end))
        settled = [int(np.searchsorted(t, x)) - 1 for x in (ph.t_rise, ph.t_fall, ph.end)]
        for latch in traced.latches:
            master, pins = net.instances[latch]
            for pin in sorted(p for p in cell_module(master).FUNCTIONS if p in pins):
                want = str(ph.config[latch] ^ latch_sense(master, pin))
                v = waves[f"v({deck.nodes[f'{latch}:{pin}']})"]
                rail = vdd if want == "1" else 0.0
                out.append(BitLevel(corner.name, f"{latch}/{pin} configuration {k}", want, float(v[settled[-1]]),
                                    float(max(abs(v[i] - rail) for i in settled)), vdd,
                                    float(np.max(np.abs(v[k0:k1] - rail)))))
    return out


def measure_constants(waves: dict, deck: BlockDeck, constants: list[BlockPath], corner: Corner) -> list[Level]:
    """Each constant output over the run's second half (writes and data edges come and go meanwhile)."""
    t = waves["time"]
    k0 = int(np.searchsorted(t, deck.phases[-1].end / 2))
    out = []
    for ch in constants:
        v = waves[f"v({deck.nodes[ch.out]})"][k0:]
        rail = corner.vdd if ch.level == "1" else 0.0
        out.append(Level(corner.name, ch.name, ch.level, float(v[-1]), float(np.max(np.abs(v - rail))), corner.vdd))
    return out


def simulate_block(net: Netlist, traced: Traced, configs: list[dict[str, int]], index: dict[str, int],
                   spef: dict[str, SpefNet], netlists: dict[str, Path], corner: Corner, setup: SimSetup,
                   run_dir: Path) -> tuple[list[Timing], list[Level], list[BitLevel]]:
    """The whole block's deck at one corner (one ngspice process, one thread): the paths' timings, the constant
    outputs' levels and the latches' levels."""
    from plaxel.signoff.block_sim import subckts
    deck = block_deck(net, traced, configs, index, spef, subckts(netlists), corner, setup)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "waves.txt").unlink(missing_ok=True)
    spice.run_deck(run_dir, f"{net.top} at {corner.name}", deck.text, [], corner=corner)
    waves = spice.read_wrdata(run_dir / "waves.txt", deck.cols)
    return (measure_paths(waves, deck, traced.paths, index, corner, setup),
            measure_constants(waves, deck, traced.constants, corner),
            measure_bits(waves, deck, traced, net, corner))


__all__ = ["BlockPath", "Traced", "Write", "Phase", "BlockDeck", "RoutingCell", "Passing", "trace_paths",
           "configurations", "routing_cell", "cell_class", "boolean", "block_deck", "simulate_block", "FLIP"]
