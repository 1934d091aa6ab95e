"""The ngspice deck of a whole routed block, run one configuration after another, and what is read from it
(plaxel.signoff.block_paths traces the paths and their configurations; plaxel.signoff.block_sim compares the
paths' delays with OpenSTA).

Deck. Every instance with devices is the Magic-extracted cell of its master (wells on the rails), every signal
net the SPEF's own RC network (its resistors; each capacitor at its node of that net, a coupling capacitor
grounded there, as OpenSTA reads a SPEF by default). Each input port is a source with linear edges whose time
between the Liberty slew thresholds is the SDC's input transition; each output port carries the SDC's load.
The run is one phase per configuration: the configuration ports set, WRITE_SETUP_S later the enables high for
WRITE_HIGH_S, then low (the first phase starts with the enables high, so the operating point holds the first
configuration); WRITE_HOLD_S later every data input of that configuration's paths rises and, EDGE_WINDOW_S
later, falls; every other data input stays at 0. Read from the waveforms: each compared path's delay and output
edge for both input edges (input and output settled at the end of each window); each latch output in each phase
(BitLevel: within SETTLE_FRAC of VDD of the rail of its stored value at the settle instants, the last samples
before each data edge and before the phase's end, and less than VDD / 2 from it at every sample from the phase's
first data edge to its end); the constant outputs within SETTLE_FRAC of VDD of their rails over the run's
second half (Level).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from plaxel import CheckError
from plaxel.corners import Corner
from plaxel.signoff import spice
from plaxel.signoff.block_cells import cell_module, is_physical, latch_sense
from plaxel.signoff.block_paths import BlockPath, Traced
from plaxel.signoff.block_read import Netlist, SpefNet
from plaxel.signoff.block_sta import Timing

SETTLE_FRAC = 0.02         # settled: within 2 % of VDD of a rail
# ngspice maximum step. On plx_route (every compared path, both edges, both corners) 1 ps moved no delay by more
# than 0.014 % from 2 ps, 5 ps by 0.074 %: plaxel.signoff.block_sim.run_block_sim on one block run with TMAX_S
# at 1, 2 and 5 ps, measured at the working tree over 7fa10f0.
TMAX_S = 2e-12
EDGE_WINDOW_S = 1.5e-9     # after each data edge, for the block to settle (checked)
WRITE_SETUP_S = 0.3e-9     # configuration ports set this long before the enables rise
WRITE_HIGH_S = 1.5e-9      # enables high (plx_cfgbit's setup before WE falls is under 0.4 ns at both corners)
WRITE_HOLD_S = 1.0e-9      # enables low this long before the first data edge



@dataclass
class SimSetup:
    """What the deck takes from the SDC and the Liberty file (plaxel.signoff.block_sim.sim_setup reads them)."""
    slew_ns: float          # SDC input transition (Liberty time unit ns)
    load_pf: float          # SDC set_load
    vin_th: float           # input threshold, fraction of VDD (rise; fall equal is checked)
    vout_th: float          # output threshold, fraction of VDD
    slew_lo: float          # slew thresholds, fractions of VDD
    slew_hi: float
    derate: float


@dataclass
class Level:
    """An output held at one level (a constant path's) at one corner: the level its functions give and the
    voltage simulated."""
    corner: str
    path: str
    want: str            # "1" or "0"
    volts: float         # V, at the end of the run
    worst_v: float       # V, the greatest distance from the rail of want over the run's second half
    vdd: float

    @property
    def ok(self) -> bool:
        return self.worst_v <= SETTLE_FRAC * self.vdd

    def __str__(self) -> str:
        return (f"{self.corner} {self.path}: level {self.want}, {self.volts:.4f} V at the end, at most "
                f"{self.worst_v * 1e6:.1f} uV from its rail (limit {SETTLE_FRAC * self.vdd * 1e3:.1f} mV)  "
                f"{'ok' if self.ok else 'FAIL'}")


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
    lines += spice.tran_lines(phases[-1].end, TMAX_S, cols)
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
    """A latch output in one configuration: worst_v, the greatest distance from the rail of its stored value at
    the settle instants (the last samples before each data edge and before the phase's end), within SETTLE_FRAC
    of VDD; peak_v, the greatest distance from that rail at any sample from the phase's first data edge to its
    end (the data edges pass through the cells its select drives meanwhile), under VDD / 2."""
    peak_v: float = 0.0

    @property
    def ok(self) -> bool:
        return self.worst_v <= SETTLE_FRAC * self.vdd and self.peak_v < self.vdd / 2

    def __str__(self) -> str:
        return (f"{self.corner} {self.path}: stored {self.want}, {self.volts:.4f} V at the end, settled at most "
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
    for p in constants:
        v = waves[f"v({deck.nodes[p.out]})"][k0:]
        rail = corner.vdd if p.level == "1" else 0.0
        out.append(Level(corner.name, p.name, p.level, float(v[-1]), float(np.max(np.abs(v - rail))), corner.vdd))
    return out


def simulate_block(net: Netlist, traced: Traced, configs: list[dict[str, int]], index: dict[str, int],
                   spef: dict[str, SpefNet], subs: dict[str, spice.Subckt], corner: Corner, setup: SimSetup,
                   run_dir: Path) -> tuple[list[Timing], list[Level], list[BitLevel]]:
    """The whole block's deck at one corner (one ngspice process, one thread): the paths' timings, the constant
    outputs' levels and the latches' levels."""
    deck = block_deck(net, traced, configs, index, spef, subs, corner, setup)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "waves.txt").unlink(missing_ok=True)
    spice.run_deck(run_dir, f"{net.top} at {corner.name}", deck.text, [], corner=corner)
    waves = spice.read_wrdata(run_dir / "waves.txt", deck.cols)
    return (measure_paths(waves, deck, traced.paths, index, corner, setup),
            measure_constants(waves, deck, traced.constants, corner),
            measure_bits(waves, deck, traced, net, corner))

