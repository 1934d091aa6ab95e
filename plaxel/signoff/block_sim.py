"""The routed block's reported timing held against an independent ngspice simulation of the whole block.

    python -m plaxel.signoff.block_sim [BLOCK_RUN_DIR] [RUN_DIR]
                    prints every figure; exit 0 within the limit, 1 a figure is past it, 2 could not decide

Inputs, all from a finished block run (plaxel.signoff.block, build/runs/block by default): its record
(block.json: the design, the SDC), the routed netlist 6_final.v and the SPEF 6_final.spef of its results
folder, the GDS of every cell it was built from (gds/), and the OpenSTA reports it wrote
(sta/sta_<corner>.rpt), whose worst delay per corner is what reports/signoff.md prints. The block's SDC
(input transition, output load) is read by OpenSTA itself (plaxel.signoff.sta.sdc_values).

Cells. A stage is any logic cell of the library with one input and one output whose function (the cell
module's FUNCTIONS, plaxel.cells) is that input or its complement: inverting ("!A", plx_inv_*) or not ("A",
plx_buf_*). A multiplexer (plx_mux2_1, plx_mux4_1) and a switch (plx_tgsw) pass one data input, chosen by
their complementary selects, which configuration bits drive (plaxel.signoff.block_paths). A tie cell (KIND
"tie", function "1" or "0") drives a constant. A latch cell (KIND "latch", plx_cfgbit) ends the paths that
reach its inputs and starts none that is compared. Tap and fill cells have no signal pin. Any other cell in
the netlist, or a cell whose function is none of these, raises CheckError.

Paths (plaxel.signoff.block_paths). Every output port is traced back through stages, multiplexers and
switches: to an input port (a compared path, with the configuration of the bits that its multiplexers' and
switches' selects need), to a tie cell (a constant path: not a timing path, OpenSTA has none; its output level
is checked instead) or to a latch's output (not compared). Every latch input and every select is traced back
through stages (not compared). The latches' own timing (setup and hold at the enable) is OpenSTA's alone:
plaxel.signoff.block holds those checks, and the block's worst delay, which is compared here, counts no path
through a latch (plaxel.signoff.sta.StaResult.worst_delay).

Simulation (plaxel.signoff.block_deck). One deck per corner holds the whole block: every instance with devices the Magic-extracted cell of
its master with its floating well and substrate tied to VDD and VSS (pex.extract(..., well_ports=True)), every
signal net the SPEF's own RC network (each coupling capacitor grounded, as OpenSTA reads a SPEF by default).
The configurations are written through the block's own write ports, one phase of the run each, before the
data edges of the paths they open: the deck drives the configuration inputs and the write enable as the block
is driven, so the bits hold their values as their own cross-coupled pairs hold them under the data edges
(loaded by the selects), and their write is checked too; no node of a cell is forced. Every input port is an
ideal linear ramp whose time between the slew thresholds of the Liberty file is the SDC's input transition;
every output port carries the SDC's set_load. In each phase the inputs of its paths rise, the block settles,
they fall, it settles again; the delay of each edge is the time from the input's crossing of the input
threshold to the output's crossing of the output threshold (both 50 % of VDD in the Liberty files), and the
output's edge (rise or fall) is read from the waveform.

STA. OpenSTA reports each path with `report_checks -rise_from/-fall_from <input> [-through <the data pin of each
multiplexer or switch>] -to <output>` on the same netlist, SPEF, SDC and Liberty file; the path's delay is its
arrival less the input external delay, its endpoint edge is read from the path, and the path must run through
the traced stages' output pins.

Checks (limit REL_LIMIT, 5 %, of the STA figure):
  - each compared path, each input edge, each corner: the simulated delay within the limit of OpenSTA's, and
    the output edge the same in the simulation, in OpenSTA and by the cells' functions (an odd number of
    inverting stages turns the edge over; a swapped sense fails);
  - each corner: the worst delay of the block's STA report (the figure reports/signoff.md prints) within
    the limit of the greatest simulated delay of that corner, and the greatest over corners within the limit
    of the greatest simulated over corners;
  - each constant path, each corner: its output at the level of its tie cell's constant through the path's
    functions, within SETTLE_FRAC of VDD of that rail over the run's second half;
  - each latch output in each configuration, each corner: at its stored value within SETTLE_FRAC of VDD of
    the rail from the phase's first data edge to its end.
Why 5 %: the Liberty tables are held to 5 % of an independent re-simulation (issue 2, item 8), and each
stage delay of a path is read from them, so a path built of such stages lies within 5 % as well; a factor
of 2 (100 %) lies 20 times past this limit. On plx_chain (the library's earlier block) built of plx_inv_1
only, the STA-to-simulation differences seen were 3.0 % at most: the linear input ramp makes the first two
stages 4-7 ps faster than the tables (characterized with a driver-shaped edge), and at these light loads
(about 3 fF) the real output transitions run 4-11 % above the transition tables. A swapped edge moves a figure
by the difference of the path's rise and fall delays, which may lie under the limit, so exchanged delays
alone are not always caught; exchanged edges are (the output edge is compared too).
Anything missing or unreadable raises CheckError: a missing record, netlist, SPEF, GDS or STA report, a line
of the netlist or SPEF not understood, a path net without parasitics, a SPEF net whose capacitances do not
add up to its total, an OpenSTA report without its paths, a path that does not settle.
"""
from __future__ import annotations

import heapq
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from plaxel import BUILD, CheckError
from plaxel import kit
from plaxel.corners import CORNERS, Corner
from plaxel.signoff import spice
from plaxel.signoff import sta as sta_mod
from plaxel.views.liberty import greatest

REL_LIMIT = 0.05                  # 5 % of the STA figure
RUN_DIR = BUILD / "runs" / "block_sim"
# ngspice maximum step: 1 ps moved no delay of plx_chain by more than 0.03 % from 2 ps, 5 ps by 0.14 %.
TMAX_S = 2e-12
SETTLE_FRAC = 0.02                # settled: within 2 % of VDD of a rail before the next edge
DIGITS = sta_mod.DIGITS
MARK = "PLAXEL-EDGE"
EDGES = ("rise", "fall")
FLIP = {"rise": "fall", "fall": "rise"}

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BlockSimMismatch(CheckError):
    """A reported timing figure lies further from its simulation than the limit."""


# --- the cells, by their functions ----------------------------------------------------------------------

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


# --- the routed netlist ---------------------------------------------------------------------------------

@dataclass
class Netlist:
    top: str
    inputs: list[str]
    outputs: list[str]
    instances: dict[str, tuple[str, dict[str, str]]]     # name -> (master, pin -> net)


def _unescape(name: str) -> str:
    name = name.strip()
    return name[1:] if name.startswith("\\") else name

def read_verilog(path: Path) -> Netlist:
    """A flat structural Verilog netlist (OpenROAD's write_verilog): ports and named-pin instances."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise CheckError(f"routed netlist missing or empty: {path}")
    text = re.sub(r"//[^\n]*", "", path.read_text(errors="replace"))
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    mods = re.findall(r"\bmodule\s+(\S+?)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if len(mods) != 1:
        raise CheckError(f"{path}: expected one module, found {len(mods)}")
    top, _, body = mods[0]
    inputs, outputs, insts = [], [], {}
    for stmt in body.split(";"):
        s = " ".join(stmt.split())
        if not s:
            continue
        word = s.split()[0]
        if word in ("input", "output", "wire", "inout"):
            if "[" in s:
                raise CheckError(f"{path}: bus declaration not read: {s[:120]!r}")
            names = [_unescape(n) for n in s[len(word):].split(",") if n.strip()]
            if word == "input":
                inputs += names
            elif word == "output":
                outputs += names
            elif word == "inout":
                raise CheckError(f"{path}: inout port not read: {s[:120]!r}")
            continue
        if word == "assign":
            raise CheckError(f"{path}: assign statement not read: {s[:120]!r}")
        m = re.fullmatch(r"(\S+) (\S+) \((.*)\)", s)
        if not m:
            raise CheckError(f"{path}: statement not understood: {s[:120]!r}")
        master, name, conns = m.group(1), _unescape(m.group(2)), m.group(3)
        pins = {}
        for c in (x.strip() for x in conns.split(",") if x.strip()):
            pm = re.fullmatch(r"\.(\w+)\s*\(\s*(\S*?)\s*\)", c)
            if not pm:
                raise CheckError(f"{path}: connection of {name} not understood: {c!r}")
            if pm.group(2):
                pins[pm.group(1)] = _unescape(pm.group(2))
        if name in insts:
            raise CheckError(f"{path}: instance {name} twice")
        insts[name] = (master, pins)
    if not inputs or not outputs or not insts:
        raise CheckError(f"{path}: module {top} lacks inputs, outputs or instances")
    return Netlist(top, inputs, outputs, insts)




def _drivers(net: Netlist) -> dict[str, list[tuple[str, str]]]:
    """net -> [(instance, output pin)] for every signal net an instance drives; CheckError on two drivers unless
    all are switches (KIND "switch": their outputs may share a net)."""
    from plaxel import cells
    drivers: dict[str, list[tuple[str, str]]] = {}
    for name, (master, pins) in net.instances.items():
        if is_physical(master):
            continue
        for pin in cells.outputs(master):
            n = pins.get(pin)
            if n is not None:
                drivers.setdefault(n, []).append((name, pin))
    for n, drv in drivers.items():
        if len(drv) > 1 and not all(cell_module(net.instances[i][0]).KIND == "switch" for i, _ in drv):
            raise CheckError(f"net {n} has two drivers ({', '.join(i for i, _ in drv)})")
    return drivers


def constant_outputs(net: Netlist) -> list[str]:
    """The output ports that no input port reaches (held by tie cells), for any netlist of library cells."""
    from plaxel import cells
    drivers = _drivers(net)
    memo: dict[str, bool] = {}

    def reached(n: str, depth: int = 0) -> bool:
        if n in net.inputs:
            return True
        if n in memo:
            return memo[n]
        if depth > len(net.instances):
            raise CheckError(f"net {n}: the netlist loops")
        if n not in drivers:
            raise CheckError(f"net {n} has no driver and is no input port")
        memo[n] = False
        for inst, _ in drivers[n]:
            master, pins = net.instances[inst]
            if any(reached(pins[p], depth + 1) for p in cells.inputs(master) if p in pins):
                memo[n] = True
        return memo[n]
    return sorted(o for o in net.outputs if not reached(o))


@dataclass
class Chain:
    inp: str                        # input port, the tie instance of a constant chain, or inst/pin of a latch output
    out: str                        # output port, or inst/pin of a latch input (a path to a latch)
    stages: list[str]               # instance names, input to output
    nets: list[str]                 # nets, input port net first, output port net last (len(stages) + 1)
    masters: list[str] = field(default_factory=list)   # the master of each stage
    tie: str = ""                   # the tie cell's master of a constant chain ("" for a timing chain)

    @property
    def name(self) -> str:
        return f"{self.inp}->{self.out}"

    @property
    def inverting(self) -> bool:
        """An odd number of inverting stages."""
        return sum(stage_cell(m).inverting for m in self.masters) % 2 == 1

    def out_edge(self, edge: str) -> str:
        """The output edge that the cells' functions give for an input edge."""
        return FLIP[edge] if self.inverting else edge

    @property
    def level(self) -> str:
        """A constant chain's output level by its tie cell and its stages' functions ("1" or "0")."""
        v = tie_value(self.tie)
        if v is None:
            raise CheckError(f"chain {self.name} is not a constant chain")
        return {"1": "0", "0": "1"}[v] if self.inverting else v

    @property
    def pin_outs(self) -> list[str]:
        """The output pin of each stage."""
        return [stage_cell(m).pin_out for m in self.masters]

    @property
    def through(self) -> list[str]:
        """Pins (inst/pin) OpenSTA's path must run through besides its ends (none for a chain of stages)."""
        return []


def trace_all(net: Netlist) -> tuple[list[Chain], list[Chain], list[Chain]]:
    """The block's paths (plaxel.signoff.block_paths.trace_paths): from input ports to output ports (compared),
    from tie cells (constant), and to and from latches and to each select (not compared)."""
    from plaxel.signoff.block_paths import trace_paths
    tr = trace_paths(net)
    return tr.paths, tr.constants, tr.latched


def trace(net: Netlist) -> tuple[list[Chain], list[Chain]]:
    """The compared paths of trace_all and the constant ones."""
    chains, constants, _ = trace_all(net)
    return chains, constants


def find_chains(net: Netlist) -> list[Chain]:
    """The compared paths of trace_all (input port to output port)."""
    return trace(net)[0]


# --- SPEF ---------------------------------------------------------------------------------------------

_UNITS = {"": 1.0, "K": 1e3, "M": 1e-3, "U": 1e-6, "N": 1e-9, "P": 1e-12, "F": 1e-15}


@dataclass
class SpefNet:
    name: str
    total_f: float                                  # *D_NET total capacitance, farad
    ground_f: float                                 # sum of ground capacitors
    coupling_f: float                               # sum of coupling capacitors (counted whole in this net)
    conns: dict[str, str] = field(default_factory=dict)     # "inst:pin" or port -> direction I/O/B
    res: list[tuple[str, str, float]] = field(default_factory=list)   # (node, node, ohm)
    caps: list[tuple[str, float]] = field(default_factory=list)       # (node of this net, farad), coupling too

    def path_r(self, a: str, b: str) -> float:
        """Resistance of the least-resistance resistor path from node a to node b (0 when a is b)."""
        if a == b:
            return 0.0
        adj: dict[str, list[tuple[str, float]]] = {}
        for x, y, r in self.res:
            adj.setdefault(x, []).append((y, r))
            adj.setdefault(y, []).append((x, r))
        best = {a: 0.0}
        heap = [(0.0, a)]
        while heap:
            d, n = heapq.heappop(heap)
            if n == b:
                return d
            if d > best.get(n, float("inf")):
                continue
            for m, r in adj.get(n, []):
                if d + r < best.get(m, float("inf")):
                    best[m] = d + r
                    heapq.heappush(heap, (d + r, m))
        raise CheckError(f"SPEF net {self.name}: no resistor path from {a} to {b}")


def read_spef(path: Path) -> dict[str, SpefNet]:
    """The nets of a SPEF (names through its name map), each with capacitances, connections and resistors;
    CheckError on a missing file, an unknown unit, a line not understood or a total that is not its parts."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise CheckError(f"SPEF missing or empty: {path}")
    text = path.read_text(errors="replace")
    units = {}
    for key in ("C_UNIT", "R_UNIT"):
        m = re.search(rf"^\*{key} ({_NUM}) ([A-Z]*)(F|OHM)\s*$", text, re.M)
        if not m or m.group(2) not in _UNITS:
            raise CheckError(f"{path}: *{key} missing or not understood")
        units[key] = float(m.group(1)) * _UNITS[m.group(2)]
    c_unit, r_unit = units["C_UNIT"], units["R_UNIT"]
    names: dict[str, str] = {}
    nm = re.search(r"^\*NAME_MAP\s*\n(.*?)(?=^\*[A-Z_]+\s*$|^\*D_NET)", text, re.M | re.S)
    if nm:
        for line in nm.group(1).splitlines():
            if not line.strip():
                continue
            m = re.fullmatch(r"(\*\d+) (\S+)", line.strip())
            if not m:
                raise CheckError(f"{path}: name map line not understood: {line!r}")
            names[m.group(1)] = _unescape(m.group(2).replace("\\", ""))

    def node(tok: str) -> str:
        head, sep, pin = tok.partition(":")
        return names.get(head, head) + (sep + pin if sep else "")

    def own(net: SpefNet, a: str, b: str) -> str:
        """The node of a coupling capacitor that belongs to net: a pin it connects, else an inner node of it."""
        for x in (a, b):
            if x in net.conns:
                return x
        for x in (a, b):
            if ":" in x and x.rpartition(":")[0] == net.name and x not in net.conns:
                return x
        raise CheckError(f"{path}: a coupling capacitor of net {net.name} joins {a} and {b}, neither of it")

    nets: dict[str, SpefNet] = {}
    blocks = re.findall(r"^\*D_NET (\S+) (\S+)\s*\n(.*?)^\*END\s*$", text, re.M | re.S)
    if not blocks or len(blocks) != len(re.findall(r"^\*D_NET ", text, re.M)):
        raise CheckError(f"{path}: no *D_NET section, or one without its *END")
    for tok, total, body in blocks:
        name = node(tok)
        try:
            total_f = float(total) * c_unit
        except ValueError:
            raise CheckError(f"{path}: net {name} total capacitance {total!r} is not a number") from None
        net = SpefNet(name, total_f, 0.0, 0.0)
        section = None
        for line in body.splitlines():
            s = line.strip()
            if not s:
                continue
            if s in ("*CONN", "*CAP", "*RES"):
                section = s
                continue
            w = s.split()
            try:
                if section == "*CONN" and w[0] in ("*P", "*I") and len(w) >= 3:
                    net.conns[node(w[1])] = w[2]
                elif section == "*CAP" and len(w) == 3:
                    net.ground_f += float(w[2]) * c_unit
                    net.caps.append((node(w[1]), float(w[2]) * c_unit))
                elif section == "*CAP" and len(w) == 4:
                    net.coupling_f += float(w[3]) * c_unit
                    net.caps.append((own(net, node(w[1]), node(w[2])), float(w[3]) * c_unit))
                elif section == "*RES" and len(w) == 4:
                    net.res.append((node(w[1]), node(w[2]), float(w[3]) * r_unit))
                else:
                    raise ValueError
            except ValueError:
                raise CheckError(f"{path}: line of net {name} not understood: {s!r}") from None
        parts = net.ground_f + net.coupling_f
        if abs(parts - total_f) > 1e-3 * total_f + 1e-21:
            raise CheckError(f"{path}: net {name} states {total_f:.4g} F and its capacitors add to {parts:.4g} F")
        nets[name] = net
    return nets



def check_path_parasitics(paths: list[Chain], spef: dict[str, SpefNet]) -> None:
    """Every net of the paths has a SPEF net that connects its driver and its sink; CheckError otherwise."""
    for p in paths:
        for k, n in enumerate(p.nets):
            if n not in spef:
                raise CheckError(f"path net {n} has no parasitics in the SPEF")
            for end in (p.driver_node(k), p.sink_node(k)):
                if end not in spef[n].conns:
                    raise CheckError(f"SPEF net {n} does not connect {end} (it connects {sorted(spef[n].conns)})")


# --- the simulation's inputs ------------------------------------------------------------------------------------------

@dataclass
class SimSetup:
    slew_ns: float          # SDC input transition (Liberty time unit ns)
    load_pf: float          # SDC set_load
    vin_th: float           # input threshold, fraction of VDD (rise; fall equal is checked)
    vout_th: float          # output threshold, fraction of VDD
    slew_lo: float          # slew thresholds, fractions of VDD
    slew_hi: float
    derate: float


def crossing(t: np.ndarray, v: np.ndarray, level: float, after: float, before: float) -> tuple[float, str]:
    """The first crossing of level in (after, before): its time and its direction ("rise" or "fall")."""
    k0, k1 = int(np.searchsorted(t, after)), int(np.searchsorted(t, before))
    a, b = v[k0:k1 - 1] - level, v[k0 + 1:k1] - level
    hit = np.nonzero((a < 0) != (b < 0))[0]
    if hit.size == 0:
        raise CheckError(f"waveform does not cross {level:.4g} V between {after:.4g} s and {before:.4g} s")
    k = k0 + int(hit[0])
    tc = t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])
    return float(tc), "rise" if v[k + 1] > v[k] else "fall"


@dataclass
class Timing:
    """One chain, one input edge, at one corner: a delay (ns) and the output's edge."""
    corner: str
    chain: str           # "a3->y3"
    edge: str            # input edge, "rise" or "fall"
    delay_ns: float
    out_edge: str
    stages_ns: list[float] = field(default_factory=list)    # arrival at each stage output, from the input


@dataclass
class Level:
    """A constant chain's output at one corner: the level its functions give and the voltage simulated."""
    corner: str
    chain: str
    want: str            # "1" or "0"
    volts: float         # V, at the end of the run
    worst_v: float       # V, the greatest distance from the rail of want over the run's second half
    vdd: float

    @property
    def ok(self) -> bool:
        return self.worst_v <= SETTLE_FRAC * self.vdd

    def __str__(self) -> str:
        return (f"{self.corner} {self.chain}: level {self.want}, {self.volts:.4f} V at the end, at most "
                f"{self.worst_v * 1e6:.1f} uV from its rail (limit {SETTLE_FRAC * self.vdd * 1e3:.1f} mV)  "
                f"{'ok' if self.ok else 'FAIL'}")


def sim_setup(sdc: sta_mod.SdcValues, liberty: Path, inputs: list[str], outputs: list[str]) -> SimSetup:
    """The SDC's input transition on the input ports and load on the output ports (one value each), the Liberty
    file's thresholds; both in the Liberty file's units, which must be ns and pF."""
    from plaxel.views import liberty as lib_mod
    lib = lib_mod.read(Path(liberty))
    if lib.simple("time_unit", required=True).strip('"').lower() != "1ns":
        raise CheckError(f"{liberty}: time unit is not 1ns")
    cu = lib.complex("capacitive_load_unit")
    if len(cu) != 1 or [x.strip().lower() for x in cu[0]] != ["1", "pf"]:
        raise CheckError(f"{liberty}: capacitive_load_unit is not (1,pf)")

    def pct(name):
        return lib.number(name) / 100.0
    for a, b in (("input_threshold_pct_rise", "input_threshold_pct_fall"),
                 ("output_threshold_pct_rise", "output_threshold_pct_fall"),
                 ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"),
                 ("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")):
        if pct(a) != pct(b):
            raise CheckError(f"{liberty}: {a} and {b} differ; this bench uses one threshold for both edges")

    def one(table: dict, ports: list[str], what: str) -> float:
        vals = set()
        for p in ports:
            if p not in table:
                raise CheckError(f"the SDC sets no {what} on port {p}")
            value, flags = table[p]
            if flags:
                raise CheckError(f"the SDC's {what} on {p} has flags {flags}; only one value for all edges is read")
            vals.add(value)
        if len(vals) != 1:
            raise CheckError(f"the SDC's {what} differs between ports: {sorted(vals)}")
        return vals.pop()
    slew = one(sdc.input_transition, list(inputs), "input transition")
    load = one(sdc.load, list(outputs), "load")
    if not slew > 0:
        raise CheckError(f"the SDC's input transition is {slew}")
    return SimSetup(slew, load, pct("input_threshold_pct_rise"), pct("output_threshold_pct_rise"),
                    pct("slew_lower_threshold_pct_rise"), pct("slew_upper_threshold_pct_rise"),
                    lib.number("slew_derate_from_library"))




def extracted_cells(masters: list[str], gds_dir: Path, run_dir: Path) -> dict[str, Path]:
    """Each master's Magic-extracted netlist, wells as ports, from its GDS in gds_dir."""
    from plaxel.signoff import pex
    out = {}
    for m in masters:
        gds = Path(gds_dir) / f"{m}.gds"
        if not gds.is_file():
            raise CheckError(f"block simulation input missing (GDS of {m}): {gds}")
        out[m] = pex.extract(gds, m, Path(run_dir) / m, well_ports=True)
    return out


def subckts(netlists: dict[str, Path]) -> dict[str, spice.Subckt]:
    subs = {}
    for m, path in netlists.items():
        sub = spice.read_subckt(path, m)
        for well in spice.WELL_TIES:
            if well not in sub.ports:
                raise CheckError(f"{path}: {m} has no port {well}; extract it with well_ports=True")
        subs[m] = sub
    return subs


# --- OpenSTA, one path per chain and input edge ----------------------------------------------------------

def sta_script(liberty: Path, netlist: Path, top: str, sdc: Path, spef: Path, chains: list[Chain]) -> str:
    lines = [f"read_liberty {{{liberty}}}", f"read_verilog {{{netlist}}}", f"link_design {top}",
             f"read_sdc {{{sdc}}}", f"read_spef {{{spef}}}"]
    for ch in chains:
        for edge in EDGES:
            through = "".join(f" -through [get_pins {{{p}}}]" for p in ch.through)
            lines += [f'puts "{MARK} {ch.inp} {ch.out} {edge}"',
                      f"report_checks -{edge}_from [get_ports {{{ch.inp}}}]{through} -to [get_ports {{{ch.out}}}] "
                      f"-path_delay max -format full -digits {DIGITS}"]
    lines += [f'puts "{MARK} end"', ""]
    return "\n".join(lines)


_ROW = re.compile(rf"^\s*({_NUM})\s+({_NUM})\s+([\^v])\s+(\S+) \(([^)]*)\)\s*$")


def parse_sta_edges(text: str, chains: list[Chain], corner: str) -> list[Timing]:
    """A Timing per chain and input edge from the report of sta_script; CheckError on anything missing."""
    for line in text.splitlines():
        if re.match(r"^\s*Error\b", line):
            raise CheckError(f"OpenSTA error at {corner}: {line.strip()}")
    want = [f"{c.inp} {c.out} {e}" for c in chains for e in EDGES] + ["end"]
    found = re.findall(rf"^{MARK} (.+)$", text, re.M)
    if found != want:
        raise CheckError(f"OpenSTA edge report sections {found}, expected {want} (the run stopped early?)")
    parts = re.split(rf"^{MARK} .+$", text, flags=re.M)[1:-1]
    out = []
    k = 0
    for ch in chains:
        for edge in EDGES:
            part = parts[k]
            k += 1
            paths = sta_mod.parse_paths(part, "max")
            if len(paths) != 1 or paths[0].startpoint != ch.inp or paths[0].endpoint != ch.out:
                raise CheckError(f"OpenSTA gave {len(paths)} path(s) for {ch.name} {edge} at {corner}")
            rows = [m.groups() for m in map(_ROW.match, part.splitlines()) if m]
            start = [r for r in rows if r[3] == ch.inp and r[4] == "in"]
            end = [r for r in rows if r[3] == ch.out and r[4] == "out"]
            stage_rows = [r for r in rows if r[4] not in ("in", "out")]
            if len(start) != 1 or len(end) != 1:
                raise CheckError(f"OpenSTA path {ch.name} {edge} at {corner}: input or output row missing")
            e_in = "rise" if start[0][2] == "^" else "fall"
            if e_in != edge:
                raise CheckError(f"OpenSTA path {ch.name} asked from {edge} starts with a {e_in} edge")
            want_rows = [(f"{s}/{pin}", m) for s, m, pin in zip(ch.stages, ch.masters, ch.pin_outs)]
            if [(r[3], r[4]) for r in stage_rows] != want_rows:
                raise CheckError(f"OpenSTA path {ch.name} {edge} at {corner} does not run through the path's stages")
            if abs(float(end[0][1]) - paths[0].arrival) > sta_mod.TOL:
                raise CheckError(f"OpenSTA path {ch.name} {edge}: output row and arrival time differ")
            t0 = paths[0].input_delay
            out.append(Timing(corner, ch.name, edge, paths[0].delay, "rise" if end[0][2] == "^" else "fall",
                              [float(r[1]) - t0 for r in stage_rows]))
    return out


def run_sta_edges(netlist: Path, sdc: Path, spef: Path, liberty: Path, top: str, chains: list[Chain],
                  run_dir: Path, corner: str) -> list[Timing]:
    for what, p in (("netlist", netlist), ("SDC", sdc), ("SPEF", spef), ("Liberty", liberty)):
        if not Path(p).is_file():
            raise CheckError(f"STA {what} missing: {p}")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    tcl = run_dir / f"sta_edges_{corner}.tcl"
    rpt = run_dir / f"sta_edges_{corner}.rpt"
    rpt.unlink(missing_ok=True)
    tcl.write_text(sta_script(*(Path(p).resolve() for p in (liberty, netlist)), top,
                              *(Path(p).resolve() for p in (sdc, spef)), chains))
    rc, text = kit.run([kit.tool("sta"), "-no_init", "-no_splash", "-exit", tcl], run_dir, rpt,
                       f"OpenSTA at {corner}", sta_mod.TIMEOUT_S)
    if rc != 0:
        raise CheckError(f"OpenSTA exited {rc} at {corner} ({rpt})")
    return parse_sta_edges(text, chains, corner)


def reported_worst(report: Path, corner: str) -> float:
    """The worst delay of the block's OpenSTA report at one corner: the figure reports/signoff.md prints."""
    report = Path(report)
    if not report.is_file():
        raise CheckError(f"the block's STA report is missing: {report}")
    return sta_mod.parse_report(report.read_text(errors="replace"), corner, report).worst_delay


# --- the comparison ------------------------------------------------------------------------------------

@dataclass
class Figure:
    what: str            # e.g. "typ_1p20V_25C a3->y3 rise" or "worst delay typ_1p20V_25C"
    simulated: float     # ns
    sta: float           # ns
    sim_edge: str = ""   # output edges, when the figure is one path's
    sta_edge: str = ""
    want_edge: str = ""  # the output edge by the cells' functions ("" when not stated)

    @property
    def limit(self) -> float:
        return REL_LIMIT * abs(self.sta)

    @property
    def excess(self) -> float:
        """|sta - simulated| / limit (over 1 fails); infinite when the output edges differ."""
        if self.sim_edge != self.sta_edge or (self.want_edge and self.sim_edge != self.want_edge):
            return float("inf")
        return abs(self.sta - self.simulated) / self.limit if self.limit > 0 else float("inf")

    @property
    def ok(self) -> bool:
        return self.excess <= 1.0 + 1e-12

    def __str__(self) -> str:
        edges = f"  out {self.sim_edge} / {self.sta_edge}" if self.sim_edge or self.sta_edge else ""
        if self.want_edge:
            edges += f" (functions: {self.want_edge})"
        diff = (self.sta - self.simulated) / self.simulated * 100 if self.simulated else float("inf")
        return (f"{self.what:34s} sim {self.simulated:.4f} ns  STA {self.sta:.4f} ns  ({diff:+.2f} %){edges}  "
                f"{'ok' if self.ok else 'FAIL'}")


def compare_paths(sim: list[Timing], sta: list[Timing], chains: list[Chain] | None = None) -> list[Figure]:
    """Each simulated path and edge beside OpenSTA's for the same corner, chain and input edge; with chains,
    each output edge also beside the one the cells' functions give."""
    by_key = {(s.corner, s.chain, s.edge): s for s in sta}
    if len(by_key) != len(sta):
        raise CheckError("OpenSTA states one path twice")
    keys = [(s.corner, s.chain, s.edge) for s in sim]
    if sorted(keys) != sorted(by_key) or len(set(keys)) != len(keys):
        raise CheckError(f"simulated paths {sorted(keys)} are not OpenSTA's {sorted(by_key)}")
    want = {}
    if chains is not None:
        by_name = {c.name: c for c in chains}
        missing = sorted({s.chain for s in sim} - set(by_name))
        if missing:
            raise CheckError(f"simulated chains {missing} are not the block's")
        want = {(s.chain, s.edge): by_name[s.chain].out_edge(s.edge) for s in sim}
    return [Figure(f"{s.corner} {s.chain} {s.edge}", s.delay_ns, by_key[s.corner, s.chain, s.edge].delay_ns,
                   s.out_edge, by_key[s.corner, s.chain, s.edge].out_edge, want.get((s.chain, s.edge), ""))
            for s in sim]


def compare_reported(reported: dict[str, float], sim: list[Timing]) -> list[Figure]:
    """The block's reported worst delay per corner beside the greatest simulated delay of that corner, and the
    greatest over corners beside the greatest simulated over corners."""
    corners = sorted({s.corner for s in sim})
    if sorted(reported) != corners:
        raise CheckError(f"reported corners {sorted(reported)}, simulated {corners}")
    figs = [Figure(f"worst delay {c}", greatest(s.delay_ns for s in sim if s.corner == c), reported[c])
            for c in corners]
    figs.append(Figure("worst delay over corners", greatest(s.delay_ns for s in sim), greatest(reported.values())))
    return figs


def verdict(figures: list[Figure]) -> Figure:
    """The figure furthest past (or nearest to) the limit; BlockSimMismatch when it is past."""
    if not figures:
        raise CheckError("no figures were compared")
    worst = max(figures, key=lambda f: f.excess)
    if not worst.ok:
        bad = "\n".join(str(f) for f in figures if not f.ok)
        raise BlockSimMismatch(f"block timing differs from its simulation by more than {REL_LIMIT:.0%}:\n{bad}")
    return worst


def verdict_levels(levels: list[Level]) -> None:
    """BlockSimMismatch when a constant output or a latch output strays from its rail."""
    bad = [lv for lv in levels if not lv.ok]
    if bad:
        raise BlockSimMismatch("constant or latch outputs off their rail:\n" + "\n".join(str(lv) for lv in bad))


# --- the whole check -----------------------------------------------------------------------------------

@dataclass
class BlockSimResult:
    chains: list[Chain]                 # the compared paths (plaxel.signoff.block_paths.BlockPath)
    networks: dict[str, SpefNet]        # the SPEF nets simulated, by name
    setup: SimSetup
    sim: list[Timing]
    sta: list[Timing]
    reported: dict[str, float]
    paths: list[Figure]
    worst: list[Figure]
    run_dir: Path
    constants: list[Chain] = field(default_factory=list)
    levels: list[Level] = field(default_factory=list)       # the constant outputs'
    latched: list[Chain] = field(default_factory=list)      # paths to and from latches and selects, not compared
    configs: list[dict[str, int]] = field(default_factory=list)   # the configurations written, in run order
    config_of: dict[str, int] = field(default_factory=dict)       # compared path -> its configuration's index
    bits: list[Level] = field(default_factory=list)         # each latch output in each configuration

    @property
    def figures(self) -> list[Figure]:
        return self.paths + self.worst

    @property
    def ok(self) -> bool:
        return all(f.ok for f in self.figures) and all(lv.ok for lv in self.levels + self.bits)

    @property
    def worst_error(self) -> float:
        """The greatest |STA - simulated| / STA over the path and worst-delay figures (a fraction)."""
        return max(abs(f.sta - f.simulated) / abs(f.sta) for f in self.figures)

    def longest(self) -> Chain:
        return max(self.chains, key=lambda c: (len(c.stages), c.name))

    def shortest(self) -> Chain:
        return min(self.chains, key=lambda c: (len(c.stages), c.name))

    def wire_rc(self, ch) -> float:
        """Sum over a path's nets of the driver-to-sink resistance times half the net's capacitance (s)."""
        return sum(self.networks[n].path_r(ch.driver_node(k), ch.sink_node(k)) * self.networks[n].total_f / 2
                   for k, n in enumerate(ch.nets))

    def summary(self) -> str:
        def conf(cfg):
            return " ".join(f"{k}={v}" for k, v in cfg.items()) or "none"
        lines = ["configurations written: " + "; ".join(f"{k}: {conf(c)}" for k, c in enumerate(self.configs)),
                 "paths: " + ", ".join(f"{c.name} (configuration {self.config_of.get(c.name, 0)}, "
                                       f"{len(c.stages)} stages: " + " ".join(c.masters) + ")" for c in self.chains),
                 "constant paths (not timed): " + (", ".join(f"{c.name} ({c.tie} " + " ".join(c.masters)
                                                             + f" = {c.level})" for c in self.constants) or "none"),
                 "paths to and from latches and selects (not compared): " + (", ".join(
                     f"{c.name} (" + (" ".join(c.masters) or "no stage") + ")" for c in self.latched) or "none"),
                 f"SDC: input transition {self.setup.slew_ns} ns, load {self.setup.load_pf} pF; limit "
                 f"{REL_LIMIT:.0%} of the STA figure",
                 f"wire RC: greatest sum over a path of R x C/2 {max(map(self.wire_rc, self.chains)) * 1e12:.4f} ps"]
        lines += [str(f) for f in self.figures]
        lines += [str(lv) for lv in self.levels + self.bits]
        for c in sorted({s.corner for s in self.sim}):
            for ch in self.chains:
                r = {s.edge: s.delay_ns for s in self.sim if s.corner == c and s.chain == ch.name}
                lines.append(f"{c} {ch.name}: simulated rise {r['rise']:.4f} ns, fall {r['fall']:.4f} ns, "
                             f"differ by {abs(r['rise'] - r['fall']) / max(r.values()) * 100:.2f} %")
        lines.append(f"greatest difference STA to simulation: {self.worst_error * 100:.2f} % "
                     f"(limit {REL_LIMIT:.0%})")
        return "\n".join(lines)


def run_block_sim(block_run: Path = BUILD / "runs" / "block", run_dir: Path = RUN_DIR, *,
                  corners: dict[str, Corner] = CORNERS, sdc: Path | None = None, views: Path | None = None,
                  workers: int | None = None) -> BlockSimResult:
    """Simulate the whole block of a finished block run at each corner and compare every path with OpenSTA; see
    the module's description. Returns the result (its .ok, verdict(result.figures) and verdict_levels judge it)."""
    from concurrent.futures import ThreadPoolExecutor

    from plaxel.signoff import block as block_mod
    from plaxel.signoff import block_deck as bd
    from plaxel.signoff import block_paths as bp
    block_run, run_dir = Path(block_run).resolve(), Path(run_dir).resolve()
    record = block_mod.read_record(block_run)
    res = block_mod.results_dir(block_run, record["design"])
    netlist_v, spef_path = res / "6_final.v", res / "6_final.spef"
    sdc = Path(sdc) if sdc is not None else Path(record["sdc"])
    views = Path(views) if views is not None else Path(record.get("views") or block_mod.VIEWS)
    libs = {c.name: block_mod.liberty(views, c) for c in corners.values()}
    for what, p in (("routed netlist", netlist_v), ("SPEF", spef_path), ("SDC", sdc),
                    *((f"Liberty {n}", p) for n, p in libs.items())):
        if not Path(p).is_file():
            raise CheckError(f"block simulation input missing ({what}): {p}")
    netlist = read_verilog(netlist_v)
    traced = bp.trace_paths(netlist)
    if not traced.paths:
        raise CheckError(f"{netlist_v}: no path from an input port to an output port")
    configs, config_of = bp.configurations(traced.paths, traced.latches)
    masters = sorted({m for m, _ in netlist.instances.values() if not is_physical(m)})
    gds_dir = block_run / "gds"
    for m in masters:
        if not (gds_dir / f"{m}.gds").is_file():
            raise CheckError(f"block simulation input missing (GDS of {m}): {gds_dir / f'{m}.gds'}")
    spef = read_spef(spef_path)
    reported = {c.name: reported_worst(block_run / "sta" / f"sta_{c.name}.rpt", c.name) for c in corners.values()}
    run_dir.mkdir(parents=True, exist_ok=True)
    first = next(iter(corners.values()))
    sdc_vals = sta_mod.sdc_values(sdc, netlist_v, libs[first.name], netlist.top, run_dir / "sdc")
    setups = {c.name: sim_setup(sdc_vals, libs[c.name], netlist.inputs, netlist.outputs) for c in corners.values()}
    extracted = extracted_cells(masters, gds_dir, run_dir / "pex")
    check_path_parasitics(traced.paths + traced.constants, spef)

    def one(c: Corner):
        sim, lv, bits = bd.simulate_block(netlist, traced, configs, config_of, spef, extracted, c, setups[c.name],
                                          run_dir / "spice" / c.name)
        sta = run_sta_edges(netlist_v, sdc, spef_path, libs[c.name], netlist.top, traced.paths, run_dir / "sta",
                            c.name)
        return sim, sta, lv, bits
    with ThreadPoolExecutor(max_workers=max(1, workers or os.cpu_count() or 1)) as pool:
        done = list(pool.map(one, corners.values()))
    sim = [t for s, _, _, _ in done for t in s]
    sta = [t for _, s, _, _ in done for t in s]
    levels = [lv for _, _, ls, _ in done for lv in ls]
    bits = [lv for _, _, _, ls in done for lv in ls]
    nets = {n: spef[n] for p in traced.paths + traced.constants for n in p.nets}
    return BlockSimResult(traced.paths, nets, setups[first.name], sim, sta, reported,
                          compare_paths(sim, sta, traced.paths), compare_reported(reported, sim), run_dir,
                          traced.constants, levels, traced.latched, configs, config_of, bits)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    block_run = Path(argv[0]) if argv else BUILD / "runs" / "block"
    run_dir = Path(argv[1]) if len(argv) > 1 else RUN_DIR
    try:
        res = run_block_sim(block_run, run_dir)
    except CheckError as e:
        print(f"block simulation could not decide: {e}", file=sys.stderr)
        return 2
    print(res.summary())
    try:
        verdict(res.figures)
        verdict_levels(res.levels + res.bits)
    except BlockSimMismatch as e:
        print(e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
