"""views/plaxel.v: functional Verilog models written from the Liberty file, never typed.

For each cell of the typical-corner Liberty file: the module with its signal pins in the Liberty pin order
(which is the cell's CDL port order without the supplies; power is left out, as in every module here), each
output as a continuous assignment of the Liberty `function`, and a specify block whose path delays
(rise, fall) are the cell_rise and cell_fall table entries at the middle index of each table axis
(SPECIFY_POINT), one path per timing group (a non_unate arc too: `(S => X)` carries no polarity). Tie cells (an
output whose function is a constant, no timing arc) become a constant assignment with no specify block. Cells
with no signal pins (tap, fill) become modules with no ports: they have no logic, and a netlist from the placer
instantiates them without connections. Latch cells (a Liberty `latch` group): plaxel.views.verilog_latch
writes their body (state, delays, timing checks).

Complementary inputs (the cell's COMPLEMENTS in plaxel.cells; Liberty has no word for them): an output is 1'bx
unless every pair differs (`(S ^ SB) === 1'b1`), so an input vector with a pair equal, x or z gives 1'bx. A
`three_state` output (Liberty: the output is not driven while the expression is 1) is 1'bz while it is 1, the
function while it is 0, and 1'bx when it is unknown: plx_tgsw's Y is A when C=1,CB=0, 1'bz when C=0,CB=1,
1'bx otherwise.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from plaxel import REPO, CheckError
from plaxel.cells import CELLS
from plaxel.corners import TYP
from plaxel.views import liberty as lib_mod
from plaxel.views import verilog_latch
from plaxel.views.liberty import Group

SPECIFY_CORNER = TYP
SPECIFY_POINT = "middle entries of index_1 (input transition) and index_2 (load)"


def specify_indices(table: lib_mod.Table) -> tuple[int, int]:
    return len(table.index_1) // 2, len(table.index_2) // 2


_FUNC_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
_FUNC_TOKEN = re.compile(r"\s*(?:(?P<id>[A-Za-z_][A-Za-z0-9_]*)|(?P<op>[!&*|+^()])|(?P<const>[01]))")


def function_to_verilog(expr: str) -> str:
    """A Liberty function (! & * | + ^, parentheses, 0/1) as a Verilog expression; CheckError otherwise."""
    out, pos, prev = [], 0, None
    text = expr.strip()
    if not text:
        raise CheckError("empty Liberty function")
    while pos < len(text):
        m = _FUNC_TOKEN.match(text, pos)
        if not m or m.end() == pos:
            raise CheckError(f"Liberty function {expr!r}: cannot read at {text[pos:]!r}")
        pos = m.end()
        if m.group("id") or m.group("const"):
            if prev in ("id", ")"):
                raise CheckError(f"Liberty function {expr!r}: implicit AND is not supported")
            out.append(m.group("id") or ("1'b" + m.group("const")))
            prev = "id"
        else:
            op = m.group("op")
            out.append({"!": "~", "*": "&", "+": "|"}.get(op, op))
            prev = ")" if op == ")" else op
    return " ".join(out).replace("~ ", "~").replace("( ", "(").replace(" )", ")")


def complement_pairs(cell: str, inputs: list[str]) -> list[tuple[str, str]]:
    """(partner, complement) pairs of a cell's COMPLEMENTS (plaxel.cells; none for a cell it does not hold);
    CheckError when a pin of a pair is not an input of the Liberty cell."""
    comps = getattr(CELLS.get(cell), "COMPLEMENTS", None) or {}
    pairs = [(partner, comp) for comp, partner in comps.items()]
    for a, b in pairs:
        if a not in inputs or b not in inputs:
            raise CheckError(f"{cell}: complementary pair {a}/{b} is not two input pins of the Liberty cell")
    return pairs


def output_lines(pin: str, func: str, tri: str | None, pairs: list[tuple[str, str]]) -> list[str]:
    """The assignment of one output: the function, 1'bz while three_state is 1 (1'bx while it is unknown), and
    1'bx unless every complementary pair differs."""
    value = function_to_verilog(func)
    notes = []
    if tri is not None:
        value = f"({function_to_verilog(tri)}) === 1'b1 ? 1'bz : ({function_to_verilog(tri)}) === 1'b0 ? " \
                f"({value}) : 1'bx"
        notes.append(f"  // {pin} is not driven (1'bz) while {tri} (Liberty three_state), 1'bx while that is "
                     "unknown.")
    if pairs:
        guard = " && ".join(f"({a} ^ {b}) === 1'b1" for a, b in pairs)
        value = f"({guard}) ? ({value}) : 1'bx"
        notes.append(f"  // 1'bx unless {', '.join(f'{b} is the inverse of {a}' for a, b in pairs)} "
                     "(an input vector with a complementary pair equal is outside the cell's use).")
    return notes + [f"  assign {pin} = {value};"]


def _timescale(lib: Group) -> str:
    unit = lib.simple("time_unit", required=True)
    m = re.fullmatch(r"1(ns|ps|us)", unit.strip())
    if not m:
        raise CheckError(f"time_unit {unit!r}: no Verilog timescale for it")
    return f"`timescale 1{m.group(1)}/1ps"


def verilog_text(lib: Group, source: str) -> str:
    lines = [f"// Plaxel functional models, written by plaxel.views.verilog from {source}.",
             "// Specify path delays (rise, fall): that file's cell_rise and cell_fall at the",
             f"// {SPECIFY_POINT}.",
             "// Supplies are not ports (Liberty pg_pins VDD, VSS).",
             _timescale(lib), ""]
    for cell in sorted(lib.sub("cell"), key=lambda c: c.name):
        pins = cell.sub("pin")
        names = [p.name for p in pins]
        inputs = [p.name for p in pins if p.simple("direction", required=True) == "input"]
        outputs = [p for p in pins if p.simple("direction", required=True) == "output"]
        if len(inputs) + len(outputs) != len(pins):
            raise CheckError(f"{cell.name}: only input and output pins are supported")
        lines.append("`celldefine")
        lines.append(f"module {cell.name} ({', '.join(names)});" if names else f"module {cell.name};")
        for p in pins:
            lines.append(f"  {p.simple('direction')} {p.name};")
        if verilog_latch.is_latch(cell):
            lines += [*verilog_latch.latch_body(cell, pins), "endmodule", "`endcelldefine", ""]
            continue
        paths = []
        pairs = complement_pairs(cell.name, inputs)
        for p in outputs:
            func = p.simple("function", required=True)
            tri = p.simple("three_state")
            for what, expr in (("function", func), ("three_state", tri)):
                if expr is None:
                    continue
                unknown = sorted(set(_FUNC_NAME.findall(expr)) - set(inputs))
                if unknown:   # a state name (IQ) of a cell without its latch group, or a pin that is no input
                    raise CheckError(f"{cell.name}/{p.name}: {what} {expr!r} names {unknown}, not inputs")
                lib_mod.evaluate(expr, {n: 0 for n in inputs})          # CheckError on text it cannot read
            lines += output_lines(p.name, func, tri, pairs)
            for t in p.sub("timing"):
                rel = t.simple("related_pin", required=True)
                if (t.simple("timing_type") or "combinational") != "combinational":
                    raise CheckError(f"{cell.name}/{p.name}: timing_type {t.simple('timing_type')} on a cell "
                                     "without a latch group")
                rise = lib_mod.table_of(t.one("cell_rise"), f"{cell.name}/{p.name}: ")
                fall = lib_mod.table_of(t.one("cell_fall"), f"{cell.name}/{p.name}: ")
                i, j = specify_indices(rise)
                if specify_indices(fall) != (i, j) or rise.index_1 != fall.index_1 or rise.index_2 != fall.index_2:
                    raise CheckError(f"{cell.name}: cell_rise and cell_fall indices differ")
                paths.append(f"    ({rel} => {p.name}) = ({lib_mod.fmt(rise.values[i][j])}, "
                             f"{lib_mod.fmt(fall.values[i][j])});  "
                             f"// transition {lib_mod.fmt(rise.index_1[i])}, load {lib_mod.fmt(rise.index_2[j])}")
        if paths:
            lines += ["  specify", *paths, "  endspecify"]
        lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def write(lib_path: Path, out: Path) -> Path:
    lib = lib_mod.read(lib_path)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(verilog_text(lib, Path(lib_path).name))
    return out


_PATH = re.compile(r"\(\s*(?:(?:posedge|negedge)\s+)?(\w+)\s*=>\s*(?:\(\s*(\w+)\s*[-+]?:\s*\w+\s*\)|(\w+))\s*\)"
                   r"\s*=\s*\(\s*([-+0-9.eE]+)\s*,\s*([-+0-9.eE]+)\s*\)")


def specify_delays(verilog: Path) -> dict[tuple[str, str, str], tuple[float, float]]:
    """(module, input, output) -> (rise, fall) read back from a written plaxel.v (an edge-sensitive path
    `(posedge WE => (Q +: D))` as (module, WE, Q))."""
    text = Path(verilog).read_text()
    out = {}
    for m in re.finditer(r"module\s+(\w+)(.*?)endmodule", text, re.S):
        for p in _PATH.finditer(m.group(2)):
            out[(m.group(1), p.group(1), p.group(2) or p.group(3))] = (float(p.group(4)), float(p.group(5)))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m plaxel.views.verilog", description=__doc__.splitlines()[0])
    ap.add_argument("--lib", type=Path, default=None, help="Liberty file (default views/plaxel_<typ>.lib)")
    ap.add_argument("--out", type=Path, default=REPO / "views" / "plaxel.v")
    args = ap.parse_args(argv)
    lib = args.lib or lib_mod.liberty_path(REPO / "views", SPECIFY_CORNER)
    print(f"wrote {write(lib, args.out)} from {lib}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
