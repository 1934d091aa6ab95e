"""The routed block's reported timing held against an independent ngspice simulation of its chains.

    python -m plaxel.signoff.block_sim [BLOCK_RUN_DIR] [RUN_DIR]
                    prints every figure; exit 0 within the limit, 1 a figure is past it, 2 could not decide

Inputs, all from a finished block run (plaxel.signoff.block, build/runs/block by default): the routed netlist
6_final.v and the SPEF 6_final.spef of its results folder, the plx_inv_1 GDS it was built from (gds/), and the
OpenSTA reports it wrote (sta/sta_<corner>.rpt), whose worst delay per corner is what reports/signoff.md prints.
The block's SDC (input transition, output load) is read by OpenSTA itself (plaxel.signoff.sta.sdc_values).

Simulation. Every chain of the netlist (input port, plx_inv_1 stages, output port) is traced from the
routed netlist; one deck per corner holds all chains, each stage the Magic-extracted plx_inv_1 with its
floating well and substrate tied to VDD and VSS (pex.extract(..., well_ports=True)), each net a pi model
of its SPEF parasitics: half the net's total capacitance (ground plus coupling, the coupling grounded, as
OpenSTA reads a SPEF by default) at the driver, half at the sink, between them the resistance of the SPEF's
resistor path from driver to sink. The input port is an ideal linear ramp whose time between the slew
thresholds of the Liberty file is the SDC's input transition; the output port carries the SDC's set_load.
The input rises, the chains settle, the input falls, they settle again; the delay of each edge is the time
from the input's crossing of the input threshold to the output's crossing of the output threshold (both
50 % of VDD in the Liberty files), and the output's edge (rise or fall) is read from the waveform.

STA. OpenSTA reports each chain with `report_checks -rise_from/-fall_from <input> -to <output>` on the same
netlist, SPEF, SDC and Liberty file; the path's delay is its arrival less the input external delay, and its
endpoint edge is read from the path.

Checks (limit REL_LIMIT, 5 %, of the STA figure):
  - each chain, each input edge, each corner: the simulated delay within the limit of OpenSTA's, and the
    output edge the same (a swapped sense fails);
  - each corner: the worst delay of the block's STA report (the figure reports/signoff.md prints) within
    the limit of the greatest simulated delay of that corner, and the greatest over corners within the limit
    of the greatest simulated over corners.
Why 5 %: the Liberty tables are held to 5 % of an independent re-simulation (issue 2, item 8), and each
stage delay of a path is read from them, so a path built of such stages lies within 5 % as well; a factor
of 2 (100 %) lies 20 times past this limit, and the shortest chain's delay (under 40 % of the longest's) far
past it. On plx_chain the STA-to-simulation differences seen were 3.0 % at most: the linear input ramp makes
the first two stages 4-7 ps faster than the tables (characterized with a driver-shaped edge), and along the
chain the real output transitions at these light loads (about 3 fF) run 4-11 % above the transition tables,
which puts the simulated stages 1-2.5 ps (up to 5 %) above OpenSTA's at the slow corner; over 18 stages the
two give -2.8 % (the simulation slower). A swapped edge moves a figure by the difference of the chain's rise
and fall delays, which on these even chains is under 1.2 %: under the limit, so exchanged delays alone are
not caught; exchanged edges are (the output edge is compared too).
Anything missing or unreadable raises CheckError: a missing netlist, SPEF, GDS or STA report, a line of the
netlist or SPEF not understood, a chain net without parasitics, a SPEF net whose capacitances do not add up
to its total, an OpenSTA report without its paths, a chain that does not settle.
"""
from __future__ import annotations

import heapq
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
INVERTER = "plx_inv_1"            # the only cell with logic; pins A (in), Y (out)
PIN_IN, PIN_OUT = "A", "Y"
PHYSICAL = ("plx_tap", "plx_fill_1")   # cells without signal pins (not in the routed Verilog as a rule)
RUN_DIR = BUILD / "runs" / "block_sim"
EDGE_WINDOW_S = 3e-9              # after each input edge, for the chains to settle (checked)
# ngspice maximum step: 1 ps moved no delay of plx_chain by more than 0.03 % from 2 ps, 5 ps by 0.14 %.
TMAX_S = 2e-12
SETTLE_FRAC = 0.02                # settled: within 2 % of VDD of a rail before the next edge
DIGITS = sta_mod.DIGITS
MARK = "PLAXEL-EDGE"
EDGES = ("rise", "fall")

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BlockSimMismatch(CheckError):
    """A reported timing figure lies further from its simulation than the limit."""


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


@dataclass
class Chain:
    inp: str                        # input port
    out: str                        # output port
    stages: list[str]               # instance names, input to output
    nets: list[str]                 # nets, input port net first, output port net last (len(stages) + 1)

    @property
    def name(self) -> str:
        return f"{self.inp}->{self.out}"


def find_chains(net: Netlist) -> list[Chain]:
    """Every output port traced back through plx_inv_1 stages to an input port; each chain net has one driver
    and one sink. CheckError on any other structure (the block is made of inverter chains only)."""
    drivers: dict[str, str] = {}
    sinks: dict[str, list[str]] = {}
    for name, (master, pins) in net.instances.items():
        if master in PHYSICAL:
            continue
        if master != INVERTER:
            raise CheckError(f"instance {name} of {master}: only {INVERTER} chains are simulated")
        if set(pins) != {PIN_IN, PIN_OUT}:
            raise CheckError(f"instance {name} connects pins {sorted(pins)}, expected {PIN_IN} and {PIN_OUT}")
        y, a = pins[PIN_OUT], pins[PIN_IN]
        if y in drivers:
            raise CheckError(f"net {y} has two drivers ({drivers[y]}, {name})")
        drivers[y] = name
        sinks.setdefault(a, []).append(name)
    chains = []
    for out in net.outputs:
        stages, nets = [], [out]
        n = out
        while n not in net.inputs:
            if n not in drivers:
                raise CheckError(f"net {n} on the path to {out} has no driver")
            inst = drivers[n]
            if len(stages) > len(net.instances):
                raise CheckError(f"the path to {out} loops")
            stages.append(inst)
            n = net.instances[inst][1][PIN_IN]
            nets.append(n)
        stages.reverse()
        nets.reverse()
        for k, n in enumerate(nets[:-1]):
            want = stages[k]
            if sinks.get(n) != [want] or n in net.outputs:
                raise CheckError(f"net {n} of chain {nets[0]}->{out} has sinks {sinks.get(n)}; a chain net has one")
        if not stages:
            raise CheckError(f"output {out} is an input port directly")
        if sinks.get(out):
            raise CheckError(f"output net {out} also drives {sinks[out]}; a chain ends at its port")
        chains.append(Chain(nets[0], out, stages, nets))
    used = {s for c in chains for s in c.stages}
    unused = sorted(n for n, (m, _) in net.instances.items() if m == INVERTER and n not in used)
    if unused:
        raise CheckError(f"inverters on no input-to-output chain: {unused[:5]}")
    return chains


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
                elif section == "*CAP" and len(w) == 4:
                    net.coupling_f += float(w[3]) * c_unit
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


# --- the deck ------------------------------------------------------------------------------------------

@dataclass
class Wire:
    """The pi model of one chain net."""
    net: str
    c_f: float           # total capacitance, split half at the driver, half at the sink
    r_ohm: float         # driver-to-sink resistance


def wires(chains: list[Chain], spef: dict[str, SpefNet]) -> dict[str, Wire]:
    """The pi model of every chain net from its SPEF net, between the driver pin (or input port) and the sink."""
    out = {}
    for ch in chains:
        for k, n in enumerate(ch.nets):
            if n not in spef:
                raise CheckError(f"chain net {n} has no parasitics in the SPEF")
            s = spef[n]
            drv = ch.inp if k == 0 else f"{ch.stages[k - 1]}:{PIN_OUT}"
            snk = ch.out if k == len(ch.stages) else f"{ch.stages[k]}:{PIN_IN}"
            for end in (drv, snk):
                if end not in s.conns:
                    raise CheckError(f"SPEF net {n} does not connect {end} (it connects {sorted(s.conns)})")
            out[n] = Wire(n, s.total_f, s.path_r(drv, snk))
    return out


def _node(net: str, side: str) -> str:
    base = re.sub(r"\W", "_", net)
    return f"{side}_{base}"


@dataclass
class SimSetup:
    slew_ns: float          # SDC input transition (Liberty time unit ns)
    load_pf: float          # SDC set_load
    vin_th: float           # input threshold, fraction of VDD (rise; fall equal is checked)
    vout_th: float          # output threshold, fraction of VDD
    slew_lo: float          # slew thresholds, fractions of VDD
    slew_hi: float
    derate: float


def deck(chains: list[Chain], wire: dict[str, Wire], sub: spice.Subckt, corner: Corner,
         setup: SimSetup) -> tuple[str, list[str], dict]:
    """One deck of every chain at one corner; the columns written and the input edge times."""
    vdd = corner.vdd
    full = setup.slew_ns * 1e-9 * setup.derate / (setup.slew_hi - setup.slew_lo)   # 0-100 % ramp time
    t_r = 0.2e-9
    t_f = t_r + full + EDGE_WINDOW_S
    t_end = t_f + full + EDGE_WINDOW_S
    lines = [spice.corner_lines(corner), sub.text, f"Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    cols = []
    names = set()
    for ch in chains:
        for k, n in enumerate(ch.nets):
            w = wire[n]
            d, s = _node(n, "d"), _node(n, "s")
            if d in names:
                raise CheckError(f"two nets map to SPICE node {d}")
            names.add(d)
            lines += [f"R_{d} {d} {s} {max(w.r_ohm, 1e-3):.6g}",
                      f"Cd_{d} {d} 0 {w.c_f / 2:.6e}", f"Cs_{d} {s} 0 {w.c_f / 2:.6e}"]
        src = _node(ch.nets[0], "d")
        lines.append(f"V_{src} {src} 0 PWL(0 0 {t_r:.6e} 0 {t_r + full:.6e} {vdd} "
                     f"{t_f:.6e} {vdd} {t_f + full:.6e} 0)")
        for k, inst in enumerate(ch.stages):
            lines.append(sub.instance(re.sub(r"\W", "_", inst), {PIN_IN: _node(ch.nets[k], "s"),
                                                                 PIN_OUT: _node(ch.nets[k + 1], "d"),
                                                                 "VDD": "vdd", "VSS": "vss"}))
        out = _node(ch.nets[-1], "s")
        lines.append(f"Cload_{out} {out} 0 {setup.load_pf * 1e-12:.6e}")
        cols += [f"v({src})"] + [f"v({_node(n, 'd')})" for n in ch.nets[1:]] + [f"v({out})"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {t_end:.6e} 0 {TMAX_S:.1e}", "wrdata waves.txt " + " ".join(cols), ".endc"]
    times = {"t_rise": t_r, "t_fall": t_f, "t_end": t_end, "ramp": full}
    return "\n".join(lines) + "\n", cols, times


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


def measure(waves: dict, chains: list[Chain], corner: Corner, setup: SimSetup, times: dict) -> list[Timing]:
    t = waves["time"]
    vdd = corner.vdd
    out = []
    for ch in chains:
        src = waves[f"v({_node(ch.nets[0], 'd')})"]
        dst = waves[f"v({_node(ch.nets[-1], 's')})"]
        stage_w = [waves[f"v({_node(n, 'd')})"] for n in ch.nets[1:]]
        for edge, t0, t1 in (("rise", times["t_rise"], times["t_fall"]), ("fall", times["t_fall"], times["t_end"])):
            for w, what in ((src, "input"), (dst, "output")):
                settled = w[int(np.searchsorted(t, t1)) - 1]
                if min(settled, vdd - settled) > SETTLE_FRAC * vdd:
                    raise CheckError(f"chain {ch.name} at {corner.name}: {what} not settled "
                                     f"({settled:.3f} V) before {t1:.3g} s")
            t_in, e_in = crossing(t, src, setup.vin_th * vdd, t0, t1)
            if e_in != edge:
                raise CheckError(f"chain {ch.name}: the input source made a {e_in} edge for {edge}")
            t_out, e_out = crossing(t, dst, setup.vout_th * vdd, t_in, t1)
            stages = [(crossing(t, w, setup.vout_th * vdd, t_in, t1)[0] - t_in) * 1e9 for w in stage_w]
            out.append(Timing(corner.name, ch.name, edge, (t_out - t_in) * 1e9, e_out, stages))
    return out


def sim_setup(sdc: sta_mod.SdcValues, liberty: Path, chains: list[Chain]) -> SimSetup:
    """The SDC's input transition and load on the chains' ports, the Liberty file's thresholds; both in the
    Liberty file's units, which must be ns and pF."""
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
    slew = one(sdc.input_transition, [c.inp for c in chains], "input transition")
    load = one(sdc.load, [c.out for c in chains], "load")
    if not slew > 0:
        raise CheckError(f"the SDC's input transition is {slew}")
    return SimSetup(slew, load, pct("input_threshold_pct_rise"), pct("output_threshold_pct_rise"),
                    pct("slew_lower_threshold_pct_rise"), pct("slew_upper_threshold_pct_rise"),
                    lib.number("slew_derate_from_library"))


def simulate(chains: list[Chain], wire: dict[str, Wire], netlist: Path, corner: Corner, setup: SimSetup,
             run_dir: Path) -> list[Timing]:
    """Run the deck of every chain at one corner (one ngspice process, one thread); measure every edge."""
    sub = spice.read_subckt(netlist, INVERTER)
    for well in spice.WELL_TIES:
        if well not in sub.ports:
            raise CheckError(f"{netlist}: {INVERTER} has no port {well}; extract it with well_ports=True")
    body, cols, times = deck(chains, wire, sub, corner, setup)
    run_dir = Path(run_dir)
    (run_dir / "waves.txt").unlink(missing_ok=True)
    spice.run_deck(run_dir, f"plx_chain chains at {corner.name}", body, [])
    return measure(spice.read_wrdata(run_dir / "waves.txt", cols), chains, corner, setup, times)


# --- OpenSTA, one path per chain and input edge ----------------------------------------------------------

def sta_script(liberty: Path, netlist: Path, top: str, sdc: Path, spef: Path, chains: list[Chain]) -> str:
    lines = [f"read_liberty {{{liberty}}}", f"read_verilog {{{netlist}}}", f"link_design {top}",
             f"read_sdc {{{sdc}}}", f"read_spef {{{spef}}}"]
    for ch in chains:
        for edge in EDGES:
            lines += [f'puts "{MARK} {ch.inp} {ch.out} {edge}"',
                      f"report_checks -{edge}_from [get_ports {{{ch.inp}}}] -to [get_ports {{{ch.out}}}] "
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
            stage_rows = [r for r in rows if r[4] == INVERTER]
            if len(start) != 1 or len(end) != 1:
                raise CheckError(f"OpenSTA path {ch.name} {edge} at {corner}: input or output row missing")
            e_in = "rise" if start[0][2] == "^" else "fall"
            if e_in != edge:
                raise CheckError(f"OpenSTA path {ch.name} asked from {edge} starts with a {e_in} edge")
            if [r[3] for r in stage_rows] != [f"{s}/{PIN_OUT}" for s in ch.stages]:
                raise CheckError(f"OpenSTA path {ch.name} {edge} at {corner} does not run through the chain's stages")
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

    @property
    def limit(self) -> float:
        return REL_LIMIT * abs(self.sta)

    @property
    def excess(self) -> float:
        """|sta - simulated| / limit (over 1 fails); infinite when the output edges differ."""
        if self.sim_edge != self.sta_edge:
            return float("inf")
        return abs(self.sta - self.simulated) / self.limit if self.limit > 0 else float("inf")

    @property
    def ok(self) -> bool:
        return self.excess <= 1.0 + 1e-12

    def __str__(self) -> str:
        edges = f"  out {self.sim_edge} / {self.sta_edge}" if self.sim_edge or self.sta_edge else ""
        diff = (self.sta - self.simulated) / self.simulated * 100 if self.simulated else float("inf")
        return (f"{self.what:34s} sim {self.simulated:.4f} ns  STA {self.sta:.4f} ns  ({diff:+.2f} %){edges}  "
                f"{'ok' if self.ok else 'FAIL'}")


def compare_paths(sim: list[Timing], sta: list[Timing]) -> list[Figure]:
    """Each simulated path and edge beside OpenSTA's for the same corner, chain and input edge."""
    by_key = {(s.corner, s.chain, s.edge): s for s in sta}
    if len(by_key) != len(sta):
        raise CheckError("OpenSTA states one path twice")
    keys = [(s.corner, s.chain, s.edge) for s in sim]
    if sorted(keys) != sorted(by_key) or len(set(keys)) != len(keys):
        raise CheckError(f"simulated paths {sorted(keys)} are not OpenSTA's {sorted(by_key)}")
    return [Figure(f"{s.corner} {s.chain} {s.edge}", s.delay_ns, by_key[s.corner, s.chain, s.edge].delay_ns,
                   s.out_edge, by_key[s.corner, s.chain, s.edge].out_edge) for s in sim]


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


# --- the whole check -----------------------------------------------------------------------------------

@dataclass
class BlockSimResult:
    chains: list[Chain]
    wires: dict[str, Wire]
    setup: SimSetup
    sim: list[Timing]
    sta: list[Timing]
    reported: dict[str, float]
    paths: list[Figure]
    worst: list[Figure]
    run_dir: Path

    @property
    def figures(self) -> list[Figure]:
        return self.paths + self.worst

    @property
    def ok(self) -> bool:
        return all(f.ok for f in self.figures)

    def longest(self) -> Chain:
        return max(self.chains, key=lambda c: len(c.stages))

    def shortest(self) -> Chain:
        return min(self.chains, key=lambda c: len(c.stages))

    def summary(self) -> str:
        rc = max(sum(self.wires[n].r_ohm * (self.wires[n].c_f / 2) for n in c.nets) for c in self.chains)
        lines = ["chains: " + ", ".join(f"{c.name} ({len(c.stages)} stages)" for c in self.chains),
                 f"SDC: input transition {self.setup.slew_ns} ns, load {self.setup.load_pf} pF; limit "
                 f"{REL_LIMIT:.0%} of the STA figure",
                 f"wire RC: greatest sum over a chain of R x C/2 {rc * 1e12:.4f} ps"]
        lines += [str(f) for f in self.figures]
        for c in sorted({s.corner for s in self.sim}):
            for ch in self.chains:
                r = {s.edge: s.delay_ns for s in self.sim if s.corner == c and s.chain == ch.name}
                lines.append(f"{c} {ch.name}: simulated rise {r['rise']:.4f} ns, fall {r['fall']:.4f} ns, "
                             f"differ by {abs(r['rise'] - r['fall']) / max(r.values()) * 100:.2f} %")
        return "\n".join(lines)


def run_block_sim(block_run: Path = BUILD / "runs" / "block", run_dir: Path = RUN_DIR, *,
                  corners: dict[str, Corner] = CORNERS, sdc: Path | None = None, views: Path | None = None,
                  workers: int = 2) -> BlockSimResult:
    """Simulate every chain of a finished block run at each corner and compare with OpenSTA; see the module's
    description. Returns the result (its .ok and verdict(result.figures) judge it)."""
    from concurrent.futures import ThreadPoolExecutor

    from plaxel.signoff import block as block_mod
    from plaxel.signoff import pex
    block_run, run_dir = Path(block_run).resolve(), Path(run_dir).resolve()
    res = block_mod.results_dir(block_run)
    netlist_v, spef_path = res / "6_final.v", res / "6_final.spef"
    sdc = Path(sdc) if sdc is not None else block_mod.BLOCK_DIR / "constraint.sdc"
    views = Path(views) if views is not None else block_mod.VIEWS
    gds = block_run / "gds" / f"{INVERTER}.gds"
    libs = {c.name: block_mod.liberty(views, c) for c in corners.values()}
    for what, p in (("routed netlist", netlist_v), ("SPEF", spef_path), ("SDC", sdc), ("GDS", gds),
                    *((f"Liberty {n}", p) for n, p in libs.items())):
        if not Path(p).is_file():
            raise CheckError(f"block simulation input missing ({what}): {p}")
    netlist = read_verilog(netlist_v)
    chains = find_chains(netlist)
    wire = wires(chains, read_spef(spef_path))
    reported = {c.name: reported_worst(block_run / "sta" / f"sta_{c.name}.rpt", c.name) for c in corners.values()}
    run_dir.mkdir(parents=True, exist_ok=True)
    first = next(iter(corners.values()))
    sdc_vals = sta_mod.sdc_values(sdc, netlist_v, libs[first.name], netlist.top, run_dir / "sdc")
    setups = {c.name: sim_setup(sdc_vals, libs[c.name], chains) for c in corners.values()}
    extracted = pex.extract(gds, INVERTER, run_dir / "pex", well_ports=True)

    def one(c: Corner):
        sim = simulate(chains, wire, extracted, c, setups[c.name], run_dir / "spice" / c.name)
        sta = run_sta_edges(netlist_v, sdc, spef_path, libs[c.name], netlist.top, chains, run_dir / "sta", c.name)
        return sim, sta
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        done = list(pool.map(one, corners.values()))
    sim = [t for s, _ in done for t in s]
    sta = [t for _, s in done for t in s]
    return BlockSimResult(chains, wire, setups[first.name], sim, sta, reported,
                          compare_paths(sim, sta), compare_reported(reported, sim), run_dir)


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
    except BlockSimMismatch as e:
        print(e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
