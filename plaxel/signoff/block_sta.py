"""OpenSTA's figure of each compared path of a routed block, one report per path and input edge, and the
block's own OpenSTA report's worst delay (plaxel.signoff.block_sim holds them against the simulation).

Each path is asked with `report_checks -rise_from/-fall_from <input> [-through <the data pin of each multiplexer
or switch>] -to <output>` on the block's netlist, SPEF, SDC and Liberty file; its delay is the path's arrival
less the input external delay, its output edge is read from the path, and the path must run through the traced
stages' output pins. A report cut short, a section missing, a stage row lost or a start edge other than the
one asked raises CheckError.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from plaxel import CheckError
from plaxel import kit
from plaxel.signoff import sta as sta_mod
from plaxel.signoff.block_paths import BlockPath

DIGITS = sta_mod.DIGITS
MARK = "PLAXEL-EDGE"
EDGES = ("rise", "fall")


@dataclass
class Timing:
    """One path, one input edge, at one corner: a delay (ns) and the output's edge (OpenSTA's or simulated)."""
    corner: str
    path: str            # the path's name, e.g. "a1->y0"
    edge: str            # input edge, "rise" or "fall"
    delay_ns: float
    out_edge: str
    stages_ns: list[float] = field(default_factory=list)    # arrival at each stage output, from the input


# --- OpenSTA, one path per compared path and input edge ---------------------------------------------------------

def sta_script(liberty: Path, netlist: Path, top: str, sdc: Path, spef: Path, paths: list[BlockPath]) -> str:
    """The OpenSTA script: each path from each input edge, between section markers."""
    lines = [f"read_liberty {{{liberty}}}", f"read_verilog {{{netlist}}}", f"link_design {top}",
             f"read_sdc {{{sdc}}}", f"read_spef {{{spef}}}"]
    for p in paths:
        for edge in EDGES:
            through = "".join(f" -through [get_pins {{{pin}}}]" for pin in p.through)
            lines += [f'puts "{MARK} {p.inp} {p.out} {edge}"',
                      f"report_checks -{edge}_from [get_ports {{{p.inp}}}]{through} -to [get_ports {{{p.out}}}] "
                      f"-path_delay max -format full -digits {DIGITS}"]
    lines += [f'puts "{MARK} end"', ""]
    return "\n".join(lines)


_ROW = re.compile(rf"^\s*({sta_mod._NUM})\s+({sta_mod._NUM})\s+([\^v])\s+(\S+) \(([^)]*)\)\s*$")


def parse_sta_edges(text: str, paths: list[BlockPath], corner: str) -> list[Timing]:
    """A Timing per path and input edge from the report of sta_script; CheckError on anything missing."""
    for line in text.splitlines():
        if re.match(r"^\s*Error\b", line):
            raise CheckError(f"OpenSTA error at {corner}: {line.strip()}")
    want = [f"{c.inp} {c.out} {e}" for c in paths for e in EDGES] + ["end"]
    found = re.findall(rf"^{MARK} (.+)$", text, re.M)
    if found != want:
        raise CheckError(f"OpenSTA edge report sections {found}, expected {want} (the run stopped early?)")
    parts = re.split(rf"^{MARK} .+$", text, flags=re.M)[1:-1]
    out = []
    k = 0
    for p in paths:
        for edge in EDGES:
            part = parts[k]
            k += 1
            found_paths = sta_mod.parse_paths(part, "max")
            if len(found_paths) != 1 or found_paths[0].startpoint != p.inp or found_paths[0].endpoint != p.out:
                raise CheckError(f"OpenSTA gave {len(found_paths)} path(s) for {p.name} {edge} at {corner}")
            rows = [m.groups() for m in map(_ROW.match, part.splitlines()) if m]
            start = [r for r in rows if r[3] == p.inp and r[4] == "in"]
            end = [r for r in rows if r[3] == p.out and r[4] == "out"]
            stage_rows = [r for r in rows if r[4] not in ("in", "out")]
            if len(start) != 1 or len(end) != 1:
                raise CheckError(f"OpenSTA path {p.name} {edge} at {corner}: input or output row missing")
            e_in = "rise" if start[0][2] == "^" else "fall"
            if e_in != edge:
                raise CheckError(f"OpenSTA path {p.name} asked from {edge} starts with a {e_in} edge")
            want_rows = [(f"{s}/{pin}", m) for s, m, pin in zip(p.stages, p.masters, p.pin_outs)]
            if [(r[3], r[4]) for r in stage_rows] != want_rows:
                raise CheckError(f"OpenSTA path {p.name} {edge} at {corner} does not run through the path's stages")
            if abs(float(end[0][1]) - found_paths[0].arrival) > sta_mod.TOL:
                raise CheckError(f"OpenSTA path {p.name} {edge}: output row and arrival time differ")
            t0 = found_paths[0].input_delay
            out.append(Timing(corner, p.name, edge, found_paths[0].delay, "rise" if end[0][2] == "^" else "fall",
                              [float(r[1]) - t0 for r in stage_rows]))
    return out


def run_sta_edges(netlist: Path, sdc: Path, spef: Path, liberty: Path, top: str, paths: list[BlockPath],
                  run_dir: Path, corner: str) -> list[Timing]:
    """OpenSTA on the script of sta_script at one corner, in run_dir; its Timings."""
    for what, f in (("netlist", netlist), ("SDC", sdc), ("SPEF", spef), ("Liberty", liberty)):
        if not Path(f).is_file():
            raise CheckError(f"STA {what} missing: {f}")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    tcl = run_dir / f"sta_edges_{corner}.tcl"
    rpt = run_dir / f"sta_edges_{corner}.rpt"
    rpt.unlink(missing_ok=True)
    tcl.write_text(sta_script(*(Path(f).resolve() for f in (liberty, netlist)), top,
                              *(Path(f).resolve() for f in (sdc, spef)), paths))
    rc, text = kit.run([kit.tool("sta"), "-no_init", "-no_splash", "-exit", tcl], run_dir, rpt,
                       f"OpenSTA at {corner}", sta_mod.TIMEOUT_S)
    if rc != 0:
        raise CheckError(f"OpenSTA exited {rc} at {corner} ({rpt})")
    return parse_sta_edges(text, paths, corner)


def reported_worst(report: Path, corner: str) -> float:
    """The worst delay of the block's OpenSTA report at one corner: the figure reports/signoff.md prints."""
    report = Path(report)
    if not report.is_file():
        raise CheckError(f"the block's STA report is missing: {report}")
    return sta_mod.parse_report(report.read_text(errors="replace"), corner, report).worst_delay
