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

The netlist and the SPEF are read by plaxel.signoff.block_read, the cells by plaxel.signoff.block_cells.

Simulation (plaxel.signoff.block_deck). One deck per corner holds the whole block: every instance with devices
the Magic-extracted cell of its master with its floating well and substrate tied to VDD and VSS
(pex.extract(..., well_ports=True)), every signal net the SPEF's own RC network (each coupling capacitor
grounded, as OpenSTA reads a SPEF by default). The configurations are written through the block's own write
ports, one phase of the run each, before the data edges of the paths they open: the deck drives the
configuration inputs and the write enable as the block is driven, so the bits hold their values as their own
cross-coupled pairs hold them under the data edges (loaded by the selects), and their write is checked too; no
node of a cell is forced. Every input port is an ideal linear ramp whose time between the slew thresholds of
the Liberty file is the SDC's input transition; every output port carries the SDC's set_load. In each phase
the inputs of its paths rise, the block settles, they fall, it settles again; the delay of each edge is the
time from the input's crossing of the input threshold to the output's crossing of the output threshold (both
50 % of VDD in the Liberty files), and the output's edge (rise or fall) is read from the waveform.

STA (plaxel.signoff.block_sta). OpenSTA reports each path with `report_checks -rise_from/-fall_from <input>
[-through <the data pin of each multiplexer or switch>] -to <output>` on the same netlist, SPEF, SDC and
Liberty file; the path's delay is its arrival less the input external delay, its endpoint edge is read from the
path, and the path must run through the traced stages' output pins.

Checks (limit REL_LIMIT, 5 %, of the STA figure):
  - each compared path, each input edge, each corner: the simulated delay within the limit of OpenSTA's, and
    the output edge the same in the simulation, in OpenSTA and by the cells' functions (an odd number of
    inverting stages turns the edge over; a swapped sense fails);
  - each corner: the worst delay of the block's STA report (the figure reports/signoff.md prints) within
    the limit of the greatest simulated delay of that corner, and the greatest over corners within the limit
    of the greatest simulated over corners;
  - each constant path, each corner: its output at the level of its tie cell's constant through the path's
    functions, within SETTLE_FRAC of VDD of that rail over the run's second half;
  - each latch output in each configuration, each corner: within SETTLE_FRAC of VDD of the rail of its stored
    value at the settle instants (the last samples before each of the phase's two data edges and before its
    end), and less than VDD / 2 from that rail at every sample from the phase's first data edge to its end
    (plaxel.signoff.block_deck.BitLevel).
Why 5 %: the Liberty tables are held to 5 % of an independent re-simulation (issue 2, item 8), and each
stage delay of a path is read from them, so a path built of such stages lies within 5 % as well; a factor
of 2 (100 %) lies 20 times past this limit. On plx_route the greatest difference over its eight compared paths,
both input edges and both corners was 3.71 % of the STA figure (typ_1p20V_25C b0->y1 rise, OpenSTA the later),
measured at the working tree over 7fa10f0 with `python -m plaxel.signoff.block --run-dir R` and then
`python -m plaxel.signoff.block_sim R S`. A swapped edge moves a figure by the difference of the path's rise and
fall delays, which may lie under the limit (in that run they differ by 0.03 % to 5.66 % of the greater), so
exchanged delays alone are not always caught; exchanged edges are (the output edge is compared too).
Anything missing or unreadable raises CheckError: a missing record, netlist, SPEF, GDS or STA report, a line
of the netlist or SPEF not understood, a path net without parasitics, a SPEF net whose capacitances do not
add up to its total, an OpenSTA report without its paths, a path that does not settle.
"""
from __future__ import annotations

import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

from plaxel import BUILD, CheckError
from plaxel.corners import CORNERS, Corner
from plaxel.signoff import spice
from plaxel.signoff import sta as sta_mod
from plaxel.signoff import block_deck as bd
from plaxel.signoff import block_paths as bp
from plaxel.signoff.block_cells import is_physical
from plaxel.signoff.block_deck import SETTLE_FRAC, Level, SimSetup  # noqa: F401 - plaxel.report reads SETTLE_FRAC here
from plaxel.signoff.block_paths import BlockPath
from plaxel.signoff.block_read import SpefNet, read_spef, read_verilog
from plaxel.signoff.block_sta import Timing, reported_worst, run_sta_edges
from plaxel.views.liberty import greatest

REL_LIMIT = 0.05                  # 5 % of the STA figure
RUN_DIR = BUILD / "runs" / "block_sim"


class BlockSimMismatch(CheckError):
    """A reported timing figure lies further from its simulation than the limit."""


# --- the simulation's inputs ------------------------------------------------------------------------------------

def check_path_parasitics(paths: list[BlockPath], spef: dict[str, SpefNet]) -> None:
    """Every net of the paths has a SPEF net that connects its driver and its sink; CheckError otherwise."""
    for p in paths:
        for k, n in enumerate(p.nets):
            if n not in spef:
                raise CheckError(f"path net {n} has no parasitics in the SPEF")
            for end in (p.driver_node(k), p.sink_node(k)):
                if end not in spef[n].conns:
                    raise CheckError(f"SPEF net {n} does not connect {end} (it connects {sorted(spef[n].conns)})")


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


# --- the comparison ------------------------------------------------------------------------------------

@dataclass
class Figure:
    what: str            # e.g. "typ_1p20V_25C a1->y0 rise" or "worst delay typ_1p20V_25C"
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


def compare_paths(sim: list[Timing], sta: list[Timing], paths: list[BlockPath] | None = None) -> list[Figure]:
    """Each simulated path and edge beside OpenSTA's for the same corner, path and input edge; with paths, each
    output edge also beside the one the cells' functions give."""
    by_key = {(s.corner, s.path, s.edge): s for s in sta}
    if len(by_key) != len(sta):
        raise CheckError("OpenSTA states one path twice")
    keys = [(s.corner, s.path, s.edge) for s in sim]
    if sorted(keys) != sorted(by_key) or len(set(keys)) != len(keys):
        raise CheckError(f"simulated paths {sorted(keys)} are not OpenSTA's {sorted(by_key)}")
    want = {}
    if paths is not None:
        by_name = {p.name: p for p in paths}
        missing = sorted({s.path for s in sim} - set(by_name))
        if missing:
            raise CheckError(f"simulated paths {missing} are not the block's")
        want = {(s.path, s.edge): by_name[s.path].out_edge(s.edge) for s in sim}
    return [Figure(f"{s.corner} {s.path} {s.edge}", s.delay_ns, by_key[s.corner, s.path, s.edge].delay_ns,
                   s.out_edge, by_key[s.corner, s.path, s.edge].out_edge, want.get((s.path, s.edge), ""))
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
    compared: list[BlockPath]           # the compared paths, input port to output port
    networks: dict[str, SpefNet]        # the SPEF nets simulated, by name
    setup: SimSetup
    sim: list[Timing]
    sta: list[Timing]
    reported: dict[str, float]
    paths: list[Figure]
    worst: list[Figure]
    run_dir: Path
    constants: list[BlockPath] = field(default_factory=list)
    levels: list[Level] = field(default_factory=list)       # the constant outputs'
    latched: list[BlockPath] = field(default_factory=list)     # paths to and from latches and selects, not compared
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

    def longest(self) -> BlockPath:
        return max(self.compared, key=lambda p: (len(p.stages), p.name))

    def shortest(self) -> BlockPath:
        return min(self.compared, key=lambda p: (len(p.stages), p.name))

    def wire_rc(self, p: BlockPath) -> float:
        """Sum over a path's nets of the driver-to-sink resistance times half the net's capacitance (s)."""
        return sum(self.networks[n].path_r(p.driver_node(k), p.sink_node(k)) * self.networks[n].total_f / 2
                   for k, n in enumerate(p.nets))

    def summary(self) -> str:
        def conf(cfg):
            return " ".join(f"{k}={v}" for k, v in cfg.items()) or "none"
        lines = ["configurations written: " + "; ".join(f"{k}: {conf(c)}" for k, c in enumerate(self.configs)),
                 "paths: " + ", ".join(f"{c.name} (configuration {self.config_of.get(c.name, 0)}, "
                                       f"{len(c.stages)} stages: " + " ".join(c.masters) + ")" for c in self.compared),
                 "constant paths (not timed): " + (", ".join(f"{c.name} ({c.tie} " + " ".join(c.masters)
                                                             + f" = {c.level})" for c in self.constants) or "none"),
                 "paths to and from latches and selects (not compared): " + (", ".join(
                     f"{c.name} (" + (" ".join(c.masters) or "no stage") + ")" for c in self.latched) or "none"),
                 f"SDC: input transition {self.setup.slew_ns} ns, load {self.setup.load_pf} pF; limit "
                 f"{REL_LIMIT:.0%} of the STA figure",
                 f"wire RC: greatest sum over a path of R x C/2 {max(map(self.wire_rc, self.compared)) * 1e12:.4f} ps"]
        lines += [str(f) for f in self.figures]
        lines += [str(lv) for lv in self.levels + self.bits]
        for c in sorted({s.corner for s in self.sim}):
            for p in self.compared:
                r = {s.edge: s.delay_ns for s in self.sim if s.corner == c and s.path == p.name}
                lines.append(f"{c} {p.name}: simulated rise {r['rise']:.4f} ns, fall {r['fall']:.4f} ns, "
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
    subs = subckts(extracted_cells(masters, gds_dir, run_dir / "pex"))
    check_path_parasitics(traced.paths + traced.constants, spef)

    def one(c: Corner):
        sim, lv, bits = bd.simulate_block(netlist, traced, configs, config_of, spef, subs, c, setups[c.name],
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
