"""The student's cells, each in a mirrored two-row array beside the reference cells (plaxel.library.compose_rows),
all arrays of one solution side by side in one layout that the kit's DRC checks once.

The student's cells are renamed with the prefix "student_" (a cell's own sub-cells "student_<cell>__<name>"),
and each .SUBCKT of a schematic with the prefix, so that a cell can sit beside the reference cell of the same
name. Rows (x in sites; row 1 mirrored about x, sharing the VDD rail; the two copies of the student's cell at
different x, as a placer leaves them):
- a cell that is not a tap, W sites, between the reference taps and beside a reference cell of V sites (the
  inverter, V = 3; beside a switch, the configuration bit that drives it, V = 7: NEIGHBOUR):
  row 0: tap 0 | cell 2 | neighbour 2+W | tap 2+W+V;   row 1: tap 0 | neighbour 2 | cell 2+V | tap 2+V+W
- the student's tap, W sites, tying the reference inverter and fill:
  row 0: tap 0 | inverter W | tap W+3;             row 1: fill 0 | tap 1 | inverter 1+W | tap 4+W
The arrays (cells array_<cell>) stand GAP_UM apart in the top cell drc_check. The CDL of an array instantiates
every cell by position in the handout's port order (plaxel.library.instance_ports); it is written for a cell
without signal pins, whose LVS runs in its array.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import gdstk

from plaxel import CheckError
from plaxel.cells import CELLS, SUPPLIES, WELL_PORTS
from plaxel.library import compose_rows, instance_ports
from plaxel.signoff.spice import logical_lines

PREFIX = "student_"
TAP, INV, FILL = "plx_tap", "plx_inv_1", "plx_fill_1"
# Beside a switch stands the configuration bit that drives it (lab 3); beside any other cell, the inverter.
NEIGHBOUR = {"switch": "plx_cfgbit"}


GAP_UM = 10.0               # between two arrays: far beyond any spacing rule, well inside LU.a's 20 um
TOP = "drc_check"


@dataclass
class Array:
    cell: str
    top: str                                  # array_<cell>
    span: tuple[float, float]                 # its x range in the check layout
    cdl: Path | None                          # None: the array serves DRC only
    student: str                              # the student's cell name inside the array
    placements: list[tuple[tuple[float, float], bool]]   # (origin in the check layout, mirrored) of each copy


@dataclass
class Check:
    gds: Path
    top: str
    arrays: dict[str, Array]
    problems: dict[str, str]                  # cell -> why its array could not be built


def read_cell(gds: Path, name: str, rename: str = "") -> gdstk.Cell:
    """The cell `name` of a GDS (um); with rename, it becomes `rename` and its sub-cells `rename__<name>`."""
    lib = gdstk.read_gds(str(gds), unit=1e-6)
    found = [c for c in lib.cells if c.name == name]
    if len(found) != 1:
        raise CheckError(f"{Path(gds).name} has {len(found)} cells named {name}")
    cell = found[0]
    if rename:
        for c in cell.dependencies(True):
            c.name = f"{rename}__{c.name}"
        cell.name = rename
    return cell


def rename_subckts(text: str, prefix: str = PREFIX) -> str:
    """The schematic with each .SUBCKT it defines, and each instance of one, renamed prefix + name."""
    lines = logical_lines(text)
    names = {ln.split()[1] for ln in lines if re.match(r"\s*\.subckt\s+\S", ln, re.I)}
    out = []
    for ln in lines:
        words = ln.split()
        if words and words[0].lower() in (".subckt", ".ends") and len(words) > 1 and words[1] in names:
            words[1] = prefix + words[1]
        elif words and words[0][0] in "xX":
            plain = [k for k, w in enumerate(words) if "=" not in w]
            if plain and words[plain[-1]] in names:
                words[plain[-1]] = prefix + words[plain[-1]]
        out.append(" ".join(words))
    return "\n".join(out) + "\n"


def neighbour(kind: str) -> str:
    """The reference cell beside a graded cell of this kind."""
    return NEIGHBOUR.get(kind, INV)


def rows_for(cell: str, sites: int, kind: str) -> list[list[tuple[str, int]]]:
    s, w = PREFIX + cell, sites
    if kind == "tap":
        return [[(s, 0), (INV, w), (s, w + 3)], [(FILL, 0), (s, 1), (INV, 1 + w), (s, 4 + w)]]
    nb = neighbour(kind)
    v = CELLS[nb].SITES
    return [[(TAP, 0), (s, 2), (nb, 2 + w), (TAP, 2 + w + v)], [(TAP, 0), (nb, 2), (s, 2 + v), (TAP, 2 + v + w)]]


def _array(cell: str, kind: str, sites: int, student_gds: Path, student_cdl: Path | None, drawn: dict,
           ref_cdl: dict[str, Path]) -> tuple[gdstk.Cell, str | None, str]:
    student = PREFIX + cell
    rows = rows_for(cell, sites, kind)
    used = sorted({n for row in rows for n, _ in row} - {student})
    cells = {n: drawn[n] for n in used}
    cells[student] = read_cell(student_gds, cell, student)
    cdl = {n: Path(ref_cdl[n]).read_text() for n in used}
    ports = {n: instance_ports(n) for n in used}
    ports[student] = instance_ports(cell)
    with_cdl = student_cdl is not None and set(ports[student]) <= set(SUPPLIES)
    if not with_cdl:
        # DRC only: the student's cell joins by its supplies and wells, so its pin labels are not needed here.
        ports[student] = [p for p in ports[student] if p in SUPPLIES or p in WELL_PORTS]
    cdl[student] = rename_subckts(Path(student_cdl).read_text()) if with_cdl else ""
    array, text = compose_rows(f"array_{cell}", rows, cells, cdl, ports)
    return array, (text if with_cdl else None), student


def build_check(entries: list[tuple[str, str, int, Path, Path | None]], ref_gds: dict[str, Path],
                ref_cdl: dict[str, Path], run_dir: Path) -> Check:
    """entries: (cell, kind, sites, student GDS, student CDL or None). Writes run_dir/drc_check.gds and the
    CDL of each array that has one (run_dir/array_<cell>.cdl)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    wanted = {TAP, INV, FILL} | {neighbour(kind) for _, kind, _, _, _ in entries if kind != "tap"}
    missing = sorted(n for n in wanted if n not in ref_gds)
    if missing:
        raise CheckError(f"the reference has no {', '.join(missing)} to place beside the graded cells")
    drawn = {n: read_cell(ref_gds[n], n) for n in sorted(wanted)}
    top = gdstk.Cell(TOP)
    arrays, problems, x = {}, {}, 0.0
    for cell, kind, sites, gds, cdl in entries:
        try:
            array, text, student = _array(cell, kind, sites, gds, cdl, drawn, ref_cdl)
        except CheckError as e:
            problems[cell] = str(e)
            continue
        (x0, _), (x1, _) = array.bounding_box()
        net = None
        if text is not None:
            net = run_dir / f"{array.name}.cdl"
            net.write_text(text)
        top.add(gdstk.Reference(array, (x - x0, 0)))
        placements = [((x - x0 + r.origin[0], r.origin[1]), bool(r.x_reflection))
                      for r in array.references if r.cell.name == student]
        arrays[cell] = Array(cell, array.name, (x, x + x1 - x0), net, student, placements)
        x += (x1 - x0) + GAP_UM
    lib = gdstk.Library("grade", unit=1e-6, precision=1e-9)
    lib.add(top, *top.dependencies(True))
    gds = run_dir / f"{TOP}.gds"
    lib.write_gds(str(gds))
    return Check(gds, TOP, arrays, problems)
