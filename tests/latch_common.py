"""Shared by the latch view and storage tests: the plx_cfgbit Liberty files of each corner and a Verilog file
written from them.

Until the characterizer writes plx_cfgbit into views/plaxel_<corner>.lib, its Liberty entry is the
fixture tests/cases/plx_cfgbit_<corner>.lib (the shape the plx_cfgbit contract states), read beside the views
file; once the views file holds the cell, the views file alone is used and the fixture is not read.
"""
import re
from pathlib import Path

from plaxel.corners import SLOW, TYP
from plaxel.views import liberty as L
from plaxel.views import verilog as V

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
CELL = "plx_cfgbit"
CORNERS = (TYP, SLOW)


def fixture(corner) -> Path:
    return CASES / f"{CELL}_{corner.name}.lib"


def views_lib(corner) -> Path:
    return L.liberty_path(REPO / "views", corner)


def views_have_cell(corner) -> bool:
    return any(c.name == CELL for c in L.read(views_lib(corner)).sub("cell"))


def liberty_files(corner) -> list[Path]:
    """The Liberty files that hold every cell with plx_cfgbit at a corner."""
    return [views_lib(corner)] if views_have_cell(corner) else [views_lib(corner), fixture(corner)]


def cell_text(lib_text: str, cell: str = CELL) -> str:
    """The `  cell (name) { ... }` block of a Liberty text of our writer's layout."""
    start = lib_text.index(f"  cell ({cell}) {{")
    end = lib_text.index("\n  }\n", start) + len("\n  }\n")
    return lib_text[start:end]


def merged_text(corner) -> str:
    """One library: the views file with the fixture's constraint template and plx_cfgbit cell added (or the
    views file alone once it holds the cell)."""
    views = views_lib(corner).read_text()
    if views_have_cell(corner):
        return views
    fix = fixture(corner).read_text()
    tmpl = re.search(r"^  lu_table_template \(constraint_2x2\) \{.*?^  \}\n", fix, re.S | re.M).group(0)
    body = views.rstrip()
    assert body.endswith("}")
    return body[:-1] + tmpl + cell_text(fix) + "}\n"


def merged_verilog(tmp: Path, corner=TYP) -> tuple[Path, Path]:
    """(the merged Liberty file, the Verilog written from it by plaxel.views.verilog) in tmp."""
    tmp.mkdir(parents=True, exist_ok=True)
    lib = tmp / views_lib(corner).name
    lib.write_text(merged_text(corner))
    return lib, V.write(lib, tmp / "plaxel.v")
