"""OpenSTA timing of a path through each latch cell of the Liberty files, read back from its own report.

    python -m plaxel.signoff.latch_sta [--corner typ|slow ...] [--lib PATH ...] [--run DIR]
                                     exit 0 timed and met, 1 timed and violated, 2 the check could not decide

The design (written here from the Liberty files): for each latch cell (a cell with a `latch` group), an input
port drives the latch's data_in through plx_buf_1, each complement data pin (plaxel.views.verilog_latch) is
that net through plx_inv_1, the enable is the clock port, and each output drives an output port through
plx_inv_1. The SDC makes the enable a clock high for the first half of PERIOD_NS (the latch is transparent
from its rising edge and closes at its falling edge), the data arrive INPUT_DELAY_NS after the rising edge
(inside the transparent phase), and the outputs are wanted OUTPUT_DELAY_NS before the next rising edge.

What is read from OpenSTA's `report_checks -format full -fields {slew}` (max and min, every path):
- a latch check: a max path ending at the latch's data pin either borrowing time (`time borrowed from
  endpoint`, with its Time Borrowing Information) or checked against the enable's closing edge (`clock ...
  (fall edge)` and `library setup time`); a min path checked for hold at the closing edge;
- a path through the latch: starting at the latch (data_in to output after a borrow, `time given to
  startpoint`, or enable to output);
- each setup and hold time OpenSTA applied equals the cell's Liberty setup_falling / hold_falling table
  (rise_constraint for a rising data pin) looked up at the transitions the report prints, within rounding.
No latch check found, an OpenSTA error, a section marker missing or a path field missing raises CheckError.
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from plaxel import BUILD, REPO, CheckError
from plaxel import kit
from plaxel.cells import inputs as cell_inputs, outputs as cell_outputs
from plaxel.corners import CORNERS
from plaxel.signoff import sta as sta_mod
from plaxel.views import liberty as lib_mod
from plaxel.views import verilog_latch

DRIVER = "plx_buf_1"          # drives the data_in pin
INVERTER = "plx_inv_1"        # makes each complement data pin, and loads each output
PERIOD_NS = 10.0
INPUT_DELAY_NS = 2.0          # data arrive while the enable is high (rising edge 0, falling edge PERIOD_NS / 2)
OUTPUT_DELAY_NS = 1.0
TRANSITION_NS = 0.1           # input ports and the clock
LOAD_PF = 0.005               # output ports
DIGITS = 4
TOL = 1.5 * 10 ** -DIGITS     # printed figures that must agree differ by rounding only
# A table lookup at the printed (rounded) transitions against the printed figure: four times a printed figure's
# rounding (0.5e-4 ns at 4 digits); with the fixture's tables they differed by at most 0.47e-4 ns at both corners.
LOOKUP_TOL = 2e-4
TIMEOUT_S = 300               # safety net against a hung run; not a pass/fail limit
MARK = "PLAXEL-SECTION"
SECTIONS = ("max", "min", "end")
TOP = "latch_paths"
CLOCK = "en"

_NUM = sta_mod._NUM


@dataclass
class LatchCell:
    name: str
    latch: verilog_latch.Latch
    outputs: list[str]
    group: lib_mod.Group


@dataclass
class LatchCheck:
    kind: str            # "borrow", "closing_setup", "hold", "through"
    cell: str
    instance: str
    pin: str             # the latch pin the check ends at (borrow, setup, hold) or starts from (through)
    edge: str            # "^" or "v" of that pin
    value: float         # time borrowed, setup or hold time (ns); 0 for "through"
    slack: float
    out: str = ""        # "through": the latch output the path leaves by


@dataclass
class LatchStaResult:
    corner: str
    checks: list[LatchCheck] = field(default_factory=list)
    report: Path | None = None

    def of(self, kind: str) -> list[LatchCheck]:
        return [c for c in self.checks if c.kind == kind]

    @property
    def met(self) -> bool:
        return all(c.slack >= 0 for c in self.checks)


def latch_cells(paths: list[Path]) -> list[LatchCell]:
    """Every latch cell of the files (verilog_latch.read_latch: its enable, data and complement pins)."""
    found = []
    for p in paths:
        for cell in lib_mod.read(p).sub("cell"):
            if verilog_latch.is_latch(cell):
                pins = cell.sub("pin")
                outs = [q.name for q in pins if q.simple("direction") == "output"]
                found.append(LatchCell(cell.name, verilog_latch.read_latch(cell, pins), outs, cell))
    if not found:
        raise CheckError(f"no latch cell (a `latch` group) in {[Path(p).name for p in paths]}")
    return found


def netlist_text(cells: list[LatchCell]) -> str:
    (a,), (x,) = cell_inputs(DRIVER), cell_outputs(DRIVER)
    (ia,), (iy,) = cell_inputs(INVERTER), cell_outputs(INVERTER)
    ports, body = [CLOCK], []
    for k, c in enumerate(cells):
        la = c.latch
        din = f"din{k}"
        ports.append(din)
        nets = {la.enable: CLOCK, la.data: f"n{k}_{la.data}"}
        body.append(f"  {DRIVER} u{k}_drv (.{a}({din}), .{x}(n{k}_{la.data}));")
        for comp in la.complements:
            nets[comp] = f"n{k}_{comp}"
            body.append(f"  {INVERTER} u{k}_cmp_{comp} (.{ia}(n{k}_{la.data}), .{iy}(n{k}_{comp}));")
        for o in c.outputs:
            nets[o] = f"n{k}_{o}"
            ports.append(f"dout{k}_{o}")
            body.append(f"  {INVERTER} u{k}_out_{o} (.{ia}(n{k}_{o}), .{iy}(dout{k}_{o}));")
        conns = ", ".join(f".{p}({n})" for p, n in nets.items())
        body.append(f"  {c.name} u{k}_latch ({conns});")
    wires = sorted({w for line in body for w in re.findall(r"\((n\d+_\w+)\)", line)})
    outs = [p for p in ports if p.startswith("dout")]
    lines = [f"module {TOP} ({', '.join(ports)});",
             *(f"  input {p};" for p in ports if p not in outs), *(f"  output {p};" for p in outs),
             *(f"  wire {w};" for w in wires), *body, "endmodule", ""]
    return "\n".join(lines)


def sdc_text() -> str:
    return "\n".join([
        f"create_clock -name {CLOCK} -period {PERIOD_NS:g} -waveform {{0 {PERIOD_NS / 2:g}}} [get_ports {CLOCK}]",
        f"set_clock_transition {TRANSITION_NS:g} [get_clocks {CLOCK}]",
        f"set_input_delay {INPUT_DELAY_NS:g} -clock {CLOCK} [get_ports din*]",
        f"set_output_delay {OUTPUT_DELAY_NS:g} -clock {CLOCK} [all_outputs]",
        f"set_input_transition {TRANSITION_NS:g} [get_ports din*]",
        f"set_load {LOAD_PF:g} [all_outputs]", ""])


def script(libs: list[Path], netlist: Path, sdc: Path) -> str:
    rc = f"-format full -fields {{slew}} -digits {DIGITS} -group_path_count 100000 -endpoint_path_count 4"
    return "\n".join([*(f"read_liberty {{{Path(p).resolve()}}}" for p in libs),
                      f"read_verilog {{{netlist}}}", f"link_design {TOP}", f"read_sdc {{{sdc}}}",
                      f'puts "{MARK} max"', f"report_checks -path_delay max {rc}",
                      f'puts "{MARK} min"', f"report_checks -path_delay min {rc}",
                      f'puts "{MARK} end"', ""])


def split_sections(text: str) -> dict[str, str]:
    return sta_mod.split_sections(text, SECTIONS)


# A pin line of -fields {slew}: slew, increment, time, edge, pin (cell); clock lines: slew, incr, time, text.
_PIN = re.compile(rf"^\s*({_NUM})\s+({_NUM})\s+({_NUM})\s+([\^v])\s+(\S+) \((\w+)\)\s*$")
_CLOCK = re.compile(rf"^\s*({_NUM})\s+({_NUM})\s+({_NUM})\s+clock (\S+) \((rise|fall) edge\)\s*$")
_LIB = re.compile(rf"^\s*({_NUM})\s+({_NUM})\s+library (setup|hold) time\s*$")
_BORROW = re.compile(rf"^\s*({_NUM})\s+({_NUM})\s+time borrowed from endpoint\s*$")
_GIVEN = re.compile(rf"^\s*({_NUM})\s+({_NUM})\s+time given to startpoint\s*$")
_INFO = re.compile(rf"^(\S+ pulse width|library setup time|max time borrow|actual time borrow)"
                   rf"\s+({_NUM})\s*$")
_LATCH_POINT = re.compile(r"^(Startpoint|Endpoint): (\S+) \((positive|negative) level-sensitive latch "
                          r"clocked by (\S+)\)\s*$", re.M)


def _constraint(cell: LatchCell, pin: str, ttype: str, data_edge: str, related: float, constrained: float) -> float:
    p = cell.group.one("pin", pin)
    arcs = [t for t in p.sub("timing") if t.simple("timing_type") == ttype]
    if len(arcs) != 1:
        raise CheckError(f"{cell.name}/{pin}: expected one {ttype} group, found {len(arcs)}")
    table = "rise_constraint" if data_edge == "^" else "fall_constraint"
    return lib_mod.table_of(arcs[0].one(table), f"{cell.name}/{pin}: ").lookup(related, constrained)


def _block_checks(block: str, kind: str, cells: dict[str, LatchCell], path: sta_mod.TimingPath) -> list[LatchCheck]:
    lines = block.splitlines()
    points = {m.group(1): m for m in _LATCH_POINT.finditer(block)}
    pins = [(i, _PIN.match(l)) for i, l in enumerate(lines) if _PIN.match(l)]
    clocks = [_CLOCK.match(l) for l in lines if _CLOCK.match(l)]
    out = []
    end = points.get("Endpoint")
    if end is not None:
        inst = end.group(2)
        data = [m for _, m in pins if m.group(5).startswith(inst + "/")]
        if not data:
            raise CheckError(f"OpenSTA path to latch {inst} names none of its pins")
        arrive = data[0]                         # the data pin (the first of the latch's pins in the path)
        cell = cells.get(arrive.group(6))
        if cell is None:
            raise CheckError(f"OpenSTA latch endpoint {inst} is a {arrive.group(6)}, not a latch cell read here")
        pin = arrive.group(5).split("/", 1)[1]
        edge, slew = arrive.group(4), float(arrive.group(1))
        borrow = [_BORROW.match(l) for l in lines if _BORROW.match(l)]
        lib = [_LIB.match(l) for l in lines if _LIB.match(l)]
        info = {m.group(1): float(m.group(2)) for m in (_INFO.match(l.strip()) for l in lines) if m}
        if kind == "max" and borrow:
            took = float(borrow[0].group(1))
            if "actual time borrow" not in info or "max time borrow" not in info or "library setup time" not in info:
                raise CheckError(f"OpenSTA borrow at {inst}/{pin} without its Time Borrowing Information")
            if abs(info["actual time borrow"] - took) > TOL or took > info["max time borrow"] + TOL:
                raise CheckError(f"OpenSTA borrow at {inst}/{pin}: {took} borrowed, information {info}")
            # the setup time of the closing edge; the report prints the opening edge, whose transition is the
            # same clock's (set_clock_transition)
            _agree(cell, pin, "setup_falling", edge, float(clocks[-1].group(1)), slew, -info["library setup time"],
                   inst)
            out.append(LatchCheck("borrow", cell.name, inst, pin, edge, took, path.slack))
        elif lib:
            which = lib[0].group(3)
            if (which == "setup") != (kind == "max"):
                raise CheckError(f"OpenSTA {kind} path at {inst}/{pin} carries a library {which} time")
            closing = [c for c in clocks if c.group(5) == "fall"]
            if not closing:
                raise CheckError(f"OpenSTA {which} check at {inst}/{pin} is not at the enable's closing edge")
            value = float(lib[0].group(1))
            value = -value if which == "setup" else value
            _agree(cell, pin, f"{which}_falling", edge, float(closing[-1].group(1)), slew, value, inst)
            out.append(LatchCheck("closing_setup" if which == "setup" else "hold", cell.name, inst, pin, edge,
                                  value, path.slack))
        else:
            raise CheckError(f"OpenSTA {kind} path to latch {inst}/{pin} has neither a borrow nor a library time")
    start = points.get("Startpoint")
    if start is not None:
        inst = start.group(2)
        own = [m for _, m in pins if m.group(5).startswith(inst + "/")]
        if len(own) < 2:
            raise CheckError(f"OpenSTA path from latch {inst} does not pass through it: {[m.group(5) for m in own]}")
        cell = cells.get(own[0].group(6))
        if cell is None:
            raise CheckError(f"OpenSTA latch startpoint {inst} is a {own[0].group(6)}, not a latch cell read here")
        src, dst = own[0].group(5).split("/", 1)[1], own[1].group(5).split("/", 1)[1]
        if src == cell.latch.data and not any(_GIVEN.match(l) for l in lines):
            raise CheckError(f"OpenSTA path from {inst}/{src} without `time given to startpoint`")
        if src not in (cell.latch.data, cell.latch.enable) or dst not in cell.outputs:
            raise CheckError(f"OpenSTA path through {inst} from {src} to {dst}: not a latch arc")
        out.append(LatchCheck("through", cell.name, inst, src, own[0].group(4), 0.0, path.slack, dst))
    return out


def _agree(cell: LatchCell, pin: str, ttype: str, edge: str, related: float, slew: float, value: float,
           inst: str) -> None:
    """The setup or hold time OpenSTA applied equals the Liberty table at the printed transitions."""
    want = _constraint(cell, pin, ttype, edge, related, slew)
    if abs(want - value) > LOOKUP_TOL:
        raise CheckError(f"OpenSTA {ttype} at {inst}/{pin} ({edge}) is {value:.4f} ns; the Liberty table at "
                         f"{related:g} / {slew:g} ns gives {want:.4f} ns")


def parse_report(text: str, corner: str, cells: list[LatchCell], report: Path | None = None) -> LatchStaResult:
    """The latch checks of one OpenSTA run of script(); CheckError when there is none or a line is not read."""
    for line in text.splitlines():
        if re.match(r"^\s*(Error|Warning)\b", line):
            raise CheckError(f"OpenSTA at corner {corner}: {line.strip()} ({report})")
    sec = split_sections(text)
    by_name = {c.name: c for c in cells}
    res = LatchStaResult(corner, report=report)
    for kind in ("max", "min"):
        paths = sta_mod.parse_paths(sec[kind], kind)
        blocks = [b for b in re.split(r"^(?=Startpoint: )", sec[kind], flags=re.M) if b.startswith("Startpoint: ")]
        if len(blocks) != len(paths) or not paths:
            raise CheckError(f"OpenSTA {kind} report at corner {corner}: {len(paths)} paths parsed")
        for block, path in zip(blocks, paths):
            res.checks += _block_checks(block, kind, by_name, path)
    ends = res.of("borrow") + res.of("closing_setup")
    if not ends:
        raise CheckError(f"no latch check in OpenSTA's report at corner {corner} (no borrow and no setup check "
                         f"at an enable's closing edge) ({report})")
    return res


def run(libs: list[Path], run_dir: Path, corner: str) -> LatchStaResult:
    """Write the design and SDC for the latch cells of libs, run OpenSTA, parse its report."""
    libs = [Path(p) for p in libs]
    for p in libs:
        if not p.is_file():
            raise CheckError(f"Liberty file not found: {p}")
    cells = latch_cells(libs)
    exe = kit.tool("sta")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    netlist, sdc = run_dir / f"{TOP}.v", run_dir / f"{TOP}.sdc"
    netlist.write_text(netlist_text(cells))
    sdc.write_text(sdc_text())
    tcl, report = run_dir / f"latch_sta_{corner}.tcl", run_dir / f"latch_sta_{corner}.rpt"
    report.unlink(missing_ok=True)
    tcl.write_text(script(libs, netlist, sdc))
    rc, text = kit.run([exe, "-no_init", "-no_splash", "-exit", tcl], run_dir, report,
                       f"OpenSTA latch path at corner {corner}", TIMEOUT_S)
    if rc != 0:
        raise CheckError(f"OpenSTA exited {rc} at corner {corner} ({report})")
    return parse_report(text, corner, cells, report)


def summary(res: LatchStaResult) -> str:
    rows = [f"{res.corner}: {'met' if res.met else 'VIOLATED'} ({res.report})"]
    for c in res.checks:
        what = {"borrow": f"borrows {c.value:.4f} ns", "closing_setup": f"setup {c.value:.4f} ns at the closing edge",
                "hold": f"hold {c.value:.4f} ns at the closing edge", "through": f"through to {c.out}"}[c.kind]
        rows.append(f"  {c.kind:13s} {c.instance}/{c.pin} {c.edge} {what}, slack {c.slack:.4f} ns")
    return "\n".join(rows)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m plaxel.signoff.latch_sta", description=__doc__.splitlines()[0])
    ap.add_argument("--corner", choices=sorted(CORNERS), action="append",
                    help="corner of the views Liberty file (default: both); with --lib, the name of the run")
    ap.add_argument("--lib", type=Path, action="append", default=[],
                    help="Liberty files read together (default: views/plaxel_<corner>.lib)")
    ap.add_argument("--run", type=Path, default=BUILD / "runs" / "latch_sta")
    args = ap.parse_args(argv)
    corners = args.corner or sorted(CORNERS)
    try:
        if args.lib:
            if len(corners) != 1:
                print("FAIL --lib takes one --corner", file=sys.stderr)
                return 2
            jobs = [(corners[0], args.lib)]
        else:
            jobs = [(k, [lib_mod.liberty_path(REPO / "views", CORNERS[k])]) for k in corners]
        results = [run(libs, args.run / k, k) for k, libs in jobs]
    except CheckError as exc:
        print(f"FAIL latch STA could not decide: {exc}", file=sys.stderr)
        return 2
    for r in results:
        print(summary(r))
    return 0 if all(r.met for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
