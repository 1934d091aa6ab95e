"""Shared by the Liberty, Verilog, logic and re-simulation tests: extracted netlists and bench waveforms
(computed once a session, whichever test file asks first), and edits of Liberty text for damaged copies."""
import atexit
import functools
import re
import shutil
import tempfile
from pathlib import Path

from plaxel.corners import CORNERS
from plaxel.views import liberty as lib_mod

REPO = Path(__file__).resolve().parents[1]
VIEWS = REPO / "views"
INV = "plx_inv_1"


def _tmp(prefix: str) -> Path:
    path = Path(tempfile.mkdtemp(prefix=prefix))
    atexit.register(shutil.rmtree, path, True)
    return path


@functools.lru_cache(maxsize=None)
def extracted(gds_dir: str) -> dict:
    """{cell: extracted netlist} of the cells in gds_dir (Magic, with well ports), once a session."""
    return lib_mod.extracted_netlists(Path(gds_dir), _tmp("plx-views-pex-"))


@functools.lru_cache(maxsize=None)
def resim_waves(gds_dir: str, corner_name: str) -> dict:
    """The re-simulation bench's waveforms at one corner, once a session."""
    from plaxel.signoff import resim
    return resim.simulate(extracted(gds_dir), CORNERS_BY_NAME[corner_name], _tmp("plx-resim-"))


CORNERS_BY_NAME = {c.name: c for c in CORNERS.values()}


# ------------------------------------------------------------------ Liberty text edits (our writer's layout)

def cell_span(lines: list[str], cell: str) -> tuple[int, int]:
    start = lines.index(f"  cell ({cell}) {{")
    end = next(k for k in range(start + 1, len(lines)) if lines[k] == "  }")
    return start, end


def table_rows(lines: list[str], cell: str, table: str) -> list[int]:
    """Line numbers of the value rows of one table of a cell."""
    s, e = cell_span(lines, cell)
    head = next(k for k in range(s, e) if re.match(rf"\s+{table} \(", lines[k]))
    first = next(k for k in range(head, e) if lines[k].strip() == "values ( \\") + 1
    rows = []
    k = first
    while lines[k].strip() != ");":
        rows.append(k)
        k += 1
    return rows


def row_values(line: str) -> tuple[str, list[float], str]:
    m = re.match(r'(\s*)"([^"]*)"(.*)$', line)
    return m.group(1), [float(x) for x in m.group(2).split(",")], m.group(3)


def edit_entries(text: str, cell: str, table: str, edit) -> str:
    """Rewrite each entry v at (i, j) of a table as edit(i, j, v)."""
    lines = text.split("\n")
    for i, k in enumerate(table_rows(lines, cell, table)):
        ind, vals, tail = row_values(lines[k])
        vals = [edit(i, j, v) for j, v in enumerate(vals)]
        lines[k] = ind + '"' + ", ".join(repr(float(v)) for v in vals) + '"' + tail
    return "\n".join(lines)


def entry(text: str, cell: str, table: str, i: int, j: int) -> float:
    lines = text.split("\n")
    return row_values(lines[table_rows(lines, cell, table)[i]])[1][j]


def swap_tables(text: str, cell: str, a: str, b: str) -> str:
    """Exchange the names of two tables of a cell (their values trade places)."""
    lines = text.split("\n")
    s, e = cell_span(lines, cell)
    for k in range(s, e):
        m = re.match(rf"(\s+)({a}|{b}) (\(.*)$", lines[k])
        if m:
            lines[k] = f"{m.group(1)}{b if m.group(2) == a else a} {m.group(3)}"
    return "\n".join(lines)


def set_attr(text: str, cell: str, name: str, value: str, occurrence: int = 0) -> str:
    """Set the n-th `name : ...;` of a cell to value."""
    lines = text.split("\n")
    s, e = cell_span(lines, cell)
    hits = [k for k in range(s, e) if re.match(rf"\s+{name} : ", lines[k])]
    k = hits[occurrence]
    ind = lines[k][:len(lines[k]) - len(lines[k].lstrip())]
    lines[k] = f"{ind}{name} : {value};"
    return "\n".join(lines)


def attr(text: str, cell: str, name: str) -> list[str]:
    lines = text.split("\n")
    s, e = cell_span(lines, cell)
    return [lines[k].split(":", 1)[1].strip().rstrip(";") for k in range(s, e) if re.match(rf"\s+{name} : ", lines[k])]


def drop_group(text: str, cell: str, group: str) -> str:
    """Remove the first `group (...) { ... }` of a cell (for example one table)."""
    lines = text.split("\n")
    s, e = cell_span(lines, cell)
    head = next(k for k in range(s, e) if re.match(rf"\s+{group} \(", lines[k]))
    ind = len(lines[head]) - len(lines[head].lstrip())
    end = next(k for k in range(head + 1, e) if lines[k] == " " * ind + "}")
    return "\n".join(lines[:head] + lines[end + 1:])
