"""OpenSTA timing of a routed block at one corner, read back from its own reports.

    python -m plaxel.signoff.sta NETLIST SDC SPEF LIBERTY TOP RUN_DIR     prints the figures;
                                                     exit 0 met, 1 violated, 2 the check could not decide

One OpenSTA run per corner reads the corner's Liberty file, the routed netlist, the block's SDC and the
extracted SPEF, and reports every endpoint's worst setup path and hold path in full, OpenSTA's own worst
slacks, the slew/capacitance/fanout limit checks and the parasitic annotation. The worst slack is the least
slack over all parsed paths; it must equal OpenSTA's `report_worst_slack` (to the printed digits) and each
path's slack must equal its required minus arrival time. The worst delay is the greatest delay of a path from
an input port to an output port through no latch cell (KIND "latch", plaxel.cells).

Latches. An endpoint is an output port or a pin of a cell (a latch's data pin, named inst/pin from the path's
last row). A path that ends at a latch is one of its checks: a setup check at the enable's closing edge (the
falling edge of a positive latch: `library setup time`), a hold check there (`library hold time`), or, for the
latch's data_in pin, OpenSTA's check against the opening edge with the time it may borrow up to the closing edge
(`time borrowed from endpoint`, with its Time Borrowing Information); check_latch_paths holds each latch data
pin to these. Anything missing or unreadable raises CheckError: a missing file or tool, an OpenSTA error, a
section marker or path field missing, an endpoint without a path, an unannotated driver.
"""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from plaxel import CheckError
from plaxel import kit

DIGITS = 4
TOL = 1.5 * 10 ** -DIGITS        # two printed figures that must agree differ by rounding only
TIMEOUT_S = 300                  # safety net against a hung run; not a pass/fail limit
MARK = "PLAXEL-SECTION"
SECTIONS = ("setup", "hold", "worst_max", "worst_min", "limits", "annotation", "end")

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@dataclass
class TimingPath:
    kind: str            # "max" (setup) or "min" (hold)
    startpoint: str
    endpoint: str
    arrival: float       # ns, data arrival time
    required: float      # ns, data required time
    slack: float         # ns
    input_delay: float   # ns, the path's input external delay (0 when it starts at a register)
    start_kind: str = ""     # OpenSTA's words after the startpoint, e.g. "input port clocked by vclk"
    end_kind: str = ""       # after the endpoint, e.g. "output port clocked by vclk"
    end_pin: str = ""        # the pin the path ends at: an output port, or inst/pin of a cell
    cells: tuple[str, ...] = ()  # the master of each cell pin on the data path, in order
    check: str = ""          # "output" (output external delay), "setup", "hold", "borrow" or "" (none read)
    capture_edge: str = ""   # "rise" or "fall": the capture clock's edge
    borrowed: float | None = None    # ns, a borrow check's time borrowed
    max_borrow: float | None = None  # ns, the greatest time it may borrow (to the closing edge less setup)

    @property
    def delay(self) -> float:
        """Arrival less the input external delay: the path's delay through the block."""
        return self.arrival - self.input_delay

    @property
    def port_to_port(self) -> bool:
        """From an input port to an output port through no latch cell."""
        return (self.start_kind.startswith("input port") and self.end_kind.startswith("output port")
                and not any(m in latch_masters() for m in self.cells))

    @property
    def at_latch(self) -> bool:
        """The path ends at a latch (one of its checks)."""
        return "level-sensitive latch" in self.end_kind

    @property
    def closing_margin(self) -> float:
        """A borrow check's slack to the closing edge: its slack plus the time it could still borrow."""
        if self.check != "borrow" or self.max_borrow is None or self.borrowed is None:
            raise CheckError(f"path to {self.end_pin or self.endpoint} is no borrow check")
        return self.slack + self.max_borrow - self.borrowed


@dataclass
class LimitCheck:
    check: str           # "max slew", "max capacitance", "max fanout"
    pin: str
    limit: float
    actual: float
    slack: float


@dataclass
class StaResult:
    corner: str
    setup: list[TimingPath]
    hold: list[TimingPath]
    limits: list[LimitCheck]
    report: Path
    sta_worst_max: float
    sta_worst_min: float

    @property
    def worst_setup_slack(self) -> float:
        return worst_slack(self.setup)

    @property
    def worst_hold_slack(self) -> float:
        return worst_slack(self.hold)

    @property
    def worst_delay(self) -> float:
        """The greatest delay of a path from an input port to an output port through no latch."""
        return max_delay([p for p in self.setup if p.port_to_port])

    @property
    def latch_paths(self) -> list[TimingPath]:
        """The setup and hold paths that end at a latch (its checks)."""
        return [p for p in self.setup + self.hold if p.at_latch]

    @property
    def limit_slacks(self) -> dict[str, float]:
        """The least slack of each limit check (ns for slew, pF for capacitance, a count for fanout)."""
        out: dict[str, float] = {}
        for c in self.limits:
            out[c.check] = min(out.get(c.check, c.slack), c.slack)
        return out

    @property
    def met(self) -> bool:
        return (self.worst_setup_slack >= 0 and self.worst_hold_slack >= 0
                and all(s >= 0 for s in self.limit_slacks.values()))


def latch_masters() -> set[str]:
    """The library's latch cells (KIND "latch", plaxel.cells)."""
    from plaxel.cells import CELLS
    return {n for n, m in CELLS.items() if m.KIND == "latch"}


def check_latch_paths(res: StaResult, pins: list[str]) -> None:
    """Each latch data pin (inst/pin) has a setup and a hold check against its latch's enable: hold at the closing
    edge (the falling edge of a positive latch, the rising of a negative one), setup there or, as OpenSTA times a
    latch's data_in, against the opening edge with its time to borrow up to the closing edge; no other path ends
    at a latch. CheckError otherwise."""
    got = sorted((p.kind, p.end_pin) for p in res.latch_paths)
    want = sorted((k, pin) for pin in pins for k in ("max", "min"))
    if got != want:
        raise CheckError(f"OpenSTA at {res.corner}: latch checks at {got}, expected setup and hold at {pins}")
    for p in res.latch_paths:
        opening, closing = {"positive": ("rise", "fall"), "negative": ("fall", "rise")}.get(
            p.end_kind.split(" ", 1)[0], ("", ""))
        ok = {"min": p.check == "hold" and p.capture_edge == closing,
              "max": (p.check == "setup" and p.capture_edge == closing)
              or (p.check == "borrow" and p.capture_edge == opening)}[p.kind]
        if not closing or not ok:
            raise CheckError(f"OpenSTA at {res.corner}: the {'setup' if p.kind == 'max' else 'hold'} path to "
                             f"{p.end_pin} ({p.end_kind}) is a {p.check or 'unnamed'} check at the "
                             f"{p.capture_edge or 'unnamed'} edge, not a latch check at its closing edge")


def worst_slack(paths: list[TimingPath]) -> float:
    """The least slack over paths; CheckError on none."""
    if not paths:
        raise CheckError("no timing path to take a worst slack from")
    return min(p.slack for p in paths)


def max_delay(paths: list[TimingPath]) -> float:
    """The greatest path delay (arrival less input delay) over paths; CheckError on none."""
    if not paths:
        raise CheckError("no timing path to take a delay from")
    return max(p.delay for p in paths)


def script(liberty: Path, netlist: Path, top: str, sdc: Path, spef: Path | None) -> str:
    """The OpenSTA script: reports between section markers, all at DIGITS digits."""
    d = DIGITS
    lines = [f"read_liberty {{{liberty}}}", f"read_verilog {{{netlist}}}", f"link_design {top}",
             f"read_sdc {{{sdc}}}"]
    if spef is not None:
        lines.append(f"read_spef {{{spef}}}")
    lines += [
        f'puts "{MARK} setup"',
        f"report_checks -path_delay max -group_path_count 100000 -endpoint_path_count 1 -format full -digits {d}",
        f'puts "{MARK} hold"',
        f"report_checks -path_delay min -group_path_count 100000 -endpoint_path_count 1 -format full -digits {d}",
        f'puts "{MARK} worst_max"', f"report_worst_slack -max -digits {d}",
        f'puts "{MARK} worst_min"', f"report_worst_slack -min -digits {d}",
        f'puts "{MARK} limits"', f"report_check_types -max_slew -max_capacitance -max_fanout -digits {d}",
        f'puts "{MARK} annotation"', "report_parasitic_annotation",
        f'puts "{MARK} end"', "",
    ]
    return "\n".join(lines)


def split_sections(text: str, sections: tuple[str, ...] = SECTIONS) -> dict[str, str]:
    """The report cut at the section markers; CheckError unless every section appears once, in order."""
    found = re.findall(rf"^{MARK} (\w+)$", text, re.M)
    if found != list(sections):
        raise CheckError(f"OpenSTA report sections {found}, expected {list(sections)} (the run stopped early?)")
    parts = re.split(rf"^{MARK} \w+$", text, flags=re.M)
    return dict(zip(sections, (p.strip("\n") for p in parts[1:])))


_PATH_FIELDS = {
    "arrival": re.compile(rf"^\s*({_NUM})\s+data arrival time\s*$"),
    "required": re.compile(rf"^\s*({_NUM})\s+data required time\s*$"),
    "slack": re.compile(rf"^\s*({_NUM})\s+slack \((MET|VIOLATED)\)\s*$"),
    "input_delay": re.compile(rf"^\s*({_NUM})\s+({_NUM})\s+[\^v]\s+input external delay\s*$"),
}


def parse_paths(text: str, kind: str) -> list[TimingPath]:
    """Every path of an OpenSTA `report_checks -format full` report; CheckError on a path missing a field."""
    if kind not in ("max", "min"):
        raise ValueError(kind)
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.M)
    head, blocks = blocks[0], blocks[1:]
    if head.strip() and head.strip() != "No paths found.":
        raise CheckError(f"OpenSTA path report has unparsed text before its first path: {head.strip()[:200]!r}")
    paths = []
    for block in blocks:
        start = re.search(r"^Startpoint: (\S+)(?: \((.*)\))?[ \t]*$", block, re.M)
        end = re.search(r"^Endpoint: (\S+)(?: \((.*)\))?[ \t]*$", block, re.M)
        ptype = re.search(r"^Path Type: (\w+)", block, re.M)
        if not (start and end and ptype):
            raise CheckError(f"OpenSTA path lacks Startpoint/Endpoint/Path Type: {block[:200]!r}")
        if ptype.group(1) != kind:
            raise CheckError(f"OpenSTA path of type {ptype.group(1)} in the {kind} report")
        values: dict[str, float] = {}
        verdict = None
        for line in block.splitlines():
            for name, rx in _PATH_FIELDS.items():
                m = rx.match(line)
                if not m:
                    continue
                num = float(m.group(2) if name == "input_delay" else m.group(1))
                # arrival and required times appear twice: in the path, then in the summary (one of them
                # negated there); both statements must agree
                if name in values:
                    if abs(abs(values[name]) - abs(num)) > TOL:
                        raise CheckError(f"OpenSTA path to {end.group(1)} states {name} twice, differently")
                    continue
                values[name] = num
                if name == "slack":
                    verdict = m.group(2)
        missing = [n for n in ("arrival", "required", "slack") if n not in values]
        if missing:
            raise CheckError(f"OpenSTA path to {end.group(1)} lacks {missing} (report cut short?)")
        arrival, required, slack = values["arrival"], values["required"], values["slack"]
        expect = required - arrival if kind == "max" else arrival - required
        if abs(expect - slack) > TOL:
            raise CheckError(f"OpenSTA path to {end.group(1)}: slack {slack} is not "
                             f"{'required - arrival' if kind == 'max' else 'arrival - required'} = {expect:.4f}")
        if (verdict == "MET") != (slack >= 0):
            raise CheckError(f"OpenSTA path to {end.group(1)}: slack {slack} marked {verdict}")
        paths.append(TimingPath(kind, start.group(1), end.group(1), arrival, required, slack,
                                values.get("input_delay", 0.0), start.group(2) or "", end.group(2) or "",
                                **_path_detail(block, end.group(1), end.group(2) or "")))
    return paths


# A pin row (delay, time, optionally a slew column before them; edge; pin; cell or in/out) and the lines of a
# path's required side that name its check.
_PIN_ROW = re.compile(rf"^\s*(?:{_NUM}\s+){{1,3}}([\^v])\s+(\S+) \(([^)]*)\)\s*$")
_CAPTURE = re.compile(r"\sclock \S+ \((rise|fall) edge\)\s*$")
_CHECKS = (("output external delay", "output"), ("library setup time", "setup"), ("library hold time", "hold"),
           ("time borrowed from endpoint", "borrow"))


def _path_detail(block: str, endpoint: str, end_kind: str) -> dict:
    """The end pin, the masters on the data path, the check, the capture edge and any borrow of one path."""
    lines = block.splitlines()
    cut = next((i for i, ln in enumerate(lines) if re.search(r"\sdata arrival time\s*$", ln)), None)
    if cut is None:
        raise CheckError(f"OpenSTA path to {endpoint} has no data arrival time")
    rows = [m for m in map(_PIN_ROW.match, lines[:cut]) if m]
    if not rows:
        raise CheckError(f"OpenSTA path to {endpoint} names no pin")
    end_pin = rows[-1].group(2)
    port = end_kind.startswith("output port")
    if (end_pin != endpoint) if port else not end_pin.startswith(endpoint + "/"):
        raise CheckError(f"OpenSTA path to {endpoint} ({end_kind}) ends at pin {end_pin}")
    cells = tuple(m.group(3) for m in rows if m.group(3) not in ("in", "out"))
    check, edge, borrowed, max_borrow = "", "", None, None
    for ln in lines[cut + 1:]:
        if not edge and _CAPTURE.search(ln):
            edge = _CAPTURE.search(ln).group(1)
        for words, name in _CHECKS:
            if ln.rstrip().endswith(words) and not check:
                check = name
                if name == "borrow":
                    borrowed = float(re.findall(_NUM, ln[: ln.rindex(words)])[-2])
        m = re.match(rf"^max time borrow\s+({_NUM})\s*$", ln.strip())
        if m:
            max_borrow = float(m.group(1))
    if check == "borrow" and max_borrow is None:
        raise CheckError(f"OpenSTA borrow check at {end_pin} without its max time borrow")
    return {"end_pin": end_pin, "cells": cells, "check": check, "capture_edge": edge, "borrowed": borrowed,
            "max_borrow": max_borrow}


def parse_worst(text: str, kind: str) -> float:
    m = re.fullmatch(rf"\s*worst slack {kind} ({_NUM})\s*", text)
    if not m:
        raise CheckError(f"OpenSTA worst {kind} slack line not found in {text[:200]!r}")
    return float(m.group(1))


def parse_limits(text: str) -> list[LimitCheck]:
    """The worst pin of each limit check (max slew, max capacitance, max fanout); all three must appear."""
    checks = []
    current = None
    for line in text.splitlines():
        s = line.strip()
        if s in ("max slew", "max capacitance", "max fanout"):
            current = s
            continue
        if not s or s.startswith("Pin ") or set(s) <= {"-"}:
            continue
        m = re.fullmatch(rf"(\S+)\s+({_NUM})\s+({_NUM})\s+({_NUM}) \((MET|VIOLATED)\)", s)
        if not m or current is None:
            raise CheckError(f"OpenSTA limit report line not understood: {s!r}")
        limit, actual, slack = (float(m.group(i)) for i in (2, 3, 4))
        checks.append(LimitCheck(current, m.group(1), limit, actual, slack))
    kinds = {c.check for c in checks}
    if kinds != {"max slew", "max capacitance", "max fanout"}:
        raise CheckError(f"OpenSTA limit report covers {sorted(kinds)}; a limit of the SDC is not checked")
    return checks


def parse_annotation(text: str) -> None:
    """Every driver annotated from the SPEF; CheckError otherwise."""
    full = re.search(r"Found (\d+) unannotated drivers\.", text)
    part = re.search(r"Found (\d+) partially unannotated drivers\.", text)
    if not (full and part):
        raise CheckError(f"OpenSTA parasitic annotation report not understood: {text[:200]!r}")
    if int(full.group(1)) or int(part.group(1)):
        raise CheckError(f"SPEF leaves {full.group(1)} drivers unannotated and {part.group(1)} partly")


def parse_report(text: str, corner: str, report: Path, endpoints: list[str] | None = None,
                 spef: bool = True) -> StaResult:
    """A StaResult from the text of one run of script(); checks it against OpenSTA's own worst slacks and, with
    endpoints (output ports and latch data pins inst/pin), that each has one setup and one hold path."""
    for line in text.splitlines():
        if re.match(r"^\s*Error\b", line):
            raise CheckError(f"OpenSTA error at corner {corner}: {line.strip()} ({report})")
    sec = split_sections(text)
    setup, hold = parse_paths(sec["setup"], "max"), parse_paths(sec["hold"], "min")
    if not setup or not hold:
        raise CheckError(f"OpenSTA found no constrained path at corner {corner} ({report})")
    if endpoints is not None:
        for kind, paths in (("setup", setup), ("hold", hold)):
            got = sorted(p.end_pin for p in paths)
            if got != sorted(endpoints):
                raise CheckError(f"OpenSTA {kind} paths end at {got}, expected one per endpoint {sorted(endpoints)}")
    wmax, wmin = parse_worst(sec["worst_max"], "max"), parse_worst(sec["worst_min"], "min")
    if abs(worst_slack(setup) - wmax) > TOL or abs(worst_slack(hold) - wmin) > TOL:
        raise CheckError(f"parsed worst slacks {worst_slack(setup)}/{worst_slack(hold)} differ from "
                         f"OpenSTA's {wmax}/{wmin} at corner {corner}")
    limits = parse_limits(sec["limits"])
    if spef:
        parse_annotation(sec["annotation"])
    return StaResult(corner, setup, hold, limits, report, wmax, wmin)


def run_sta(netlist: Path, sdc: Path, spef: Path | None, liberty: Path, top: str, run_dir: Path, corner: str,
            endpoints: list[str] | None = None, timeout: float = TIMEOUT_S) -> StaResult:
    """Run OpenSTA on the routed netlist with the SDC and SPEF at the corner of liberty; parse its report."""
    inputs = {"netlist": netlist, "SDC": sdc, "Liberty": liberty}
    if spef is not None:
        inputs["SPEF"] = spef
    for what, path in inputs.items():
        if not Path(path).is_file():
            raise CheckError(f"STA {what} missing: {path}")
    exe = kit.tool("sta")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    tcl = run_dir / f"sta_{corner}.tcl"
    report = run_dir / f"sta_{corner}.rpt"
    report.unlink(missing_ok=True)
    tcl.write_text(script(Path(liberty).resolve(), Path(netlist).resolve(), top, Path(sdc).resolve(),
                          Path(spef).resolve() if spef is not None else None))
    rc, text = kit.run([exe, "-no_init", "-no_splash", "-exit", tcl], run_dir, report,
                       f"OpenSTA at corner {corner}", timeout)
    if rc != 0:
        raise CheckError(f"OpenSTA exited {rc} at corner {corner} ({report})")
    return parse_report(text, corner, report, endpoints, spef is not None)


# --- SDC values as OpenSTA reads them -------------------------------------------------------------------

@dataclass
class SdcValues:
    """The constraints of an SDC after OpenSTA read it (its write_sdc output, every value a number)."""
    clocks: dict[str, dict] = field(default_factory=dict)         # name -> {"period", "sources"}
    input_delay: dict[str, tuple] = field(default_factory=dict)   # port -> (value, clock, flags)
    output_delay: dict[str, tuple] = field(default_factory=dict)
    input_transition: dict[str, tuple] = field(default_factory=dict)  # port -> (value, flags)
    load: dict[str, tuple] = field(default_factory=dict)
    limits: dict[str, float] = field(default_factory=dict)        # max_transition, max_capacitance, max_fanout
    derates: list[str] = field(default_factory=list)              # set_timing_derate lines
    other: list[str] = field(default_factory=list)                # any other command


def _ports(cmd: str) -> list[str]:
    m = re.search(r"\[get_ports \{([^}]*)\}\]", cmd)
    if not m:
        raise CheckError(f"SDC line names no ports: {cmd!r}")
    return m.group(1).split()


def _flags(cmd: str) -> tuple:
    return tuple(sorted(f for f in re.findall(r"(?<!\S)(-[a-z_]+)", cmd)
                        if f not in ("-clock", "-add_delay", "-pin_load", "-name", "-period", "-waveform")))


def parse_written_sdc(text: str) -> SdcValues:
    """SdcValues from OpenSTA's write_sdc output (a command continued over lines ending in a backslash read as one
    line); every command line is recorded somewhere."""
    v = SdcValues()
    for raw in re.sub(r"\\\n\s*", " ", text).splitlines():
        cmd = raw.strip()
        if not cmd or cmd.startswith("#") or cmd.startswith("current_design"):
            continue
        word = cmd.split()[0]
        nums = re.findall(rf"(?<![\w.-])({_NUM})(?![\w.])", cmd)
        if word == "create_clock":
            name = re.search(r"-name (\S+)", cmd)
            period = re.search(rf"-period ({_NUM})", cmd)
            if not (name and period):
                raise CheckError(f"SDC clock line not understood: {cmd!r}")
            src = re.search(r"\[get_(?:ports|pins) \{([^}]*)\}\]", cmd)
            wave = re.search(r"-waveform \{([^}]*)\}", cmd)
            v.clocks[name.group(1)] = {"period": float(period.group(1)),
                                       "waveform": [float(x) for x in wave.group(1).split()] if wave else None,
                                       "sources": src.group(1).split() if src else []}
        elif word in ("set_input_delay", "set_output_delay"):
            clk = re.search(r"-clock \[get_clocks \{([^}]*)\}\]", cmd)
            target = v.input_delay if word == "set_input_delay" else v.output_delay
            for port in _ports(cmd):
                target[port] = (float(nums[0]), clk.group(1) if clk else None, _flags(cmd))
        elif word in ("set_input_transition", "set_load"):
            target = v.input_transition if word == "set_input_transition" else v.load
            for port in _ports(cmd):
                target[port] = (float(nums[0]), _flags(cmd))
        elif word in ("set_max_transition", "set_max_capacitance", "set_max_fanout") \
                and cmd.endswith("[current_design]"):
            v.limits[word[4:]] = float(nums[0])
        elif word == "set_timing_derate":
            v.derates.append(cmd)
        else:
            v.other.append(cmd)
    return v


def sdc_values(sdc: Path, netlist: Path, liberty: Path, top: str, run_dir: Path) -> SdcValues:
    """Read sdc with OpenSTA on the netlist and return the constraints as OpenSTA holds them."""
    for what, path in (("SDC", sdc), ("netlist", netlist), ("Liberty", liberty)):
        if not Path(path).is_file():
            raise CheckError(f"{what} missing: {path}")
    exe = kit.tool("sta")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    out = run_dir / "sdc_as_read.sdc"
    out.unlink(missing_ok=True)
    tcl = run_dir / "sdc_as_read.tcl"
    tcl.write_text("\n".join([f"read_liberty {{{Path(liberty).resolve()}}}",
                              f"read_verilog {{{Path(netlist).resolve()}}}", f"link_design {top}",
                              f"read_sdc {{{Path(sdc).resolve()}}}",
                              f"write_sdc -no_timestamp -digits {DIGITS} {{{out}}}", ""]))
    rc, log = kit.run([exe, "-no_init", "-no_splash", "-exit", tcl], run_dir, run_dir / "sdc_as_read.log",
                      "OpenSTA reading the SDC", TIMEOUT_S)
    if rc != 0 or re.search(r"^\s*(Error|Warning)\b", log, re.M) or not out.is_file():
        raise CheckError(f"OpenSTA could not read the SDC {sdc}: {log.strip()[:500]}")
    return parse_written_sdc(out.read_text())


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 6:
        print("usage: python -m plaxel.signoff.sta NETLIST SDC SPEF LIBERTY TOP RUN_DIR", file=sys.stderr)
        return 2
    netlist, sdc, spef, liberty, top, run_dir = argv
    try:
        res = run_sta(Path(netlist), Path(sdc), Path(spef), Path(liberty), top, Path(run_dir), Path(liberty).stem)
    except CheckError as e:
        print(f"STA could not decide: {e}", file=sys.stderr)
        return 2
    print(f"{res.corner}: worst setup slack {res.worst_setup_slack:.4f} ns, worst hold slack "
          f"{res.worst_hold_slack:.4f} ns, worst delay {res.worst_delay:.4f} ns, "
          f"limit slacks {res.limit_slacks}  ({res.report})")
    return 0 if res.met else 1


if __name__ == "__main__":
    sys.exit(main())
