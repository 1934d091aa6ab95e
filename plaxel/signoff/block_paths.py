"""Paths of a routed block through stages, multiplexers and switches, and the configurations that open them
(plaxel.signoff.block_sim compares them with OpenSTA).

Cells, by their modules' intent (plaxel.cells):
- a stage: a logic cell with one input whose function is that input or its complement;
- a multiplexer: a logic cell with COMPLEMENTS pairs; the pins of the pairs are its selects, its other inputs its
  data inputs. For every level of the selects (each pair complementary) its function must be one data input or
  that input's complement; that data input passes at those levels.
- a switch (KIND "switch"): the same with its THREE_STATE expression: at the select levels where the expression
  is 0 the function's data input passes; where it is 1 the output is not driven. Several switches may drive
  one net (and nothing else may drive it with them); a path through one of them needs the others off.
- a tie, a latch (plx_cfgbit: IQ on the pin whose function is "IQ", its complement on "IQN"), tap and fill.
Any other cell, or a cell that does not meet these, raises CheckError (plaxel.signoff.block_cells reads them).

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

The whole-block deck that runs these configurations is plaxel.signoff.block_deck's.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field

from plaxel import CheckError
from plaxel.signoff.block_cells import (cell_class, cell_module, drivers, latch_sense, routing_cell, stage_cell,
                                        tie_pin, tie_value)
from plaxel.signoff.block_read import Netlist

FLIP = {"rise": "fall", "fall": "rise"}


# --- paths --------------------------------------------------------------------------------------------------

@dataclass
class BlockPath:
    """A path from an input port, a tie cell or a latch output to an output port or a cell pin, through stages,
    multiplexers and switches; its configuration (latch -> stored value) opens it."""
    inp: str                        # input port, the tie instance of a constant path, or inst/pin of a latch output
    out: str                        # output port, or inst/pin of a latch input or a select
    stages: list[str]               # instance names, input to output
    nets: list[str]                 # nets, the start's net first, the end's net last (len(stages) + 1)
    masters: list[str] = field(default_factory=list)            # the master of each stage
    tie: str = ""                   # the tie cell's master of a constant path ("" for any other)
    pins: list[tuple[str, str]] = field(default_factory=list)   # (input pin, output pin) of each stage
    senses: list[bool] = field(default_factory=list)            # each stage inverting
    config: dict[str, int] = field(default_factory=dict)

    @property
    def name(self) -> str:
        return f"{self.inp}->{self.out}"

    def out_edge(self, edge: str) -> str:
        """The output edge that the cells' functions give for an input edge."""
        return FLIP[edge] if self.inverting else edge

    @property
    def level(self) -> str:
        """A constant path's output level by its tie cell and its stages' functions ("1" or "0")."""
        v = tie_value(self.tie) if self.tie else None
        if v is None:
            raise CheckError(f"path {self.name} is not a constant path")
        return {"1": "0", "0": "1"}[v] if self.inverting else v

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
    classes: dict[str, str] = {}
    for name, (master, pins) in net.instances.items():
        cls = classes[name] = cell_class(master)
        if cls not in ("physical", "tie"):
            missing = [p for p in cells.inputs(master) if p not in pins]
            if missing:
                raise CheckError(f"instance {name} of {master} leaves input(s) {missing} unconnected")
    driven = drivers(net)
    limit = len(net.instances) + 1

    def through_stages(n: str, end: str) -> _Part:
        """The source of net n through stages only."""
        part = _Part("", "", [], [n], {})
        while True:
            if n in net.inputs:
                part.start, part.kind = n, "port"
                break
            drv = driven.get(n)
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
        drv = driven.get(n)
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


def constant_outputs(net: Netlist) -> list[str]:
    """The output ports that no input port reaches (held by tie cells), for any netlist of library cells."""
    from plaxel import cells
    driven = drivers(net)
    memo: dict[str, bool] = {}

    def reached(n: str, depth: int = 0) -> bool:
        if n in net.inputs:
            return True
        if n in memo:
            return memo[n]
        if depth > len(net.instances):
            raise CheckError(f"net {n}: the netlist loops")
        if n not in driven:
            raise CheckError(f"net {n} has no driver and is no input port")
        memo[n] = False
        for inst, _ in driven[n]:
            master, pins = net.instances[inst]
            if any(reached(pins[p], depth + 1) for p in cells.inputs(master) if p in pins):
                memo[n] = True
        return memo[n]
    return sorted(o for o in net.outputs if not reached(o))
