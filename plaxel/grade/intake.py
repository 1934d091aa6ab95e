"""A solution folder taken in: its files copied into the run folder, each cell's layout produced and read.

Only regular files at the top of the folder, named *.py, *.gds or *.cdl and at most FILE_MAX_B each, are
copied (never through a symbolic link), into RUN/solution; everything later reads the copies. For each cell
of the lab: <cell>.py is run in the sandbox (plaxel.grade.sandbox) and must return the cell from draw();
otherwise <cell>.gds is taken as it is. Either way the GDS must hold a cell named exactly <cell>; that cell and
the cells it references are written to RUN/<cell>/<cell>.gds, the only layout the items read. <cell>.cdl must
hold a .SUBCKT <cell> that the project's netlist reader reads.
Every problem is a message for the student; none raises.
"""
from __future__ import annotations

import shutil
import stat
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from plaxel import CheckError
from plaxel.grade import sandbox
from plaxel.signoff import spice

SUFFIXES = (".py", ".gds", ".cdl")
FILE_MAX_B = 32 << 20
GDS_MAGIC = b"\x00\x06\x00\x02"        # a GDSII stream starts with its HEADER record


@dataclass
class Solution:
    name: str
    path: Path
    copy: Path
    problem: str = ""                  # the folder cannot be graded at all (missing, empty, not a folder)
    notes: list[str] = field(default_factory=list)


@dataclass
class CellInput:
    cell: str
    gds: Path | None = None            # RUN/<cell>/<cell>.gds
    cdl: Path | None = None            # the copied schematic, read without error
    source: str = ""                   # the file the layout came from
    problem: str = ""                  # no usable layout: blocks every item of the cell
    cdl_problem: str = ""              # no usable schematic: blocks LVS
    sandbox_started: bool = True       # False: the module was never run (could not grade, not the student's fault)
    notes: list[str] = field(default_factory=list)


def _plain(text: str, *paths: Path) -> str:
    """A message without the grader's run paths."""
    for p in paths:
        text = text.replace(str(p) + "/", "").replace(str(p), "")
    return text


def copy_solution(path: Path, run: Path, cells: tuple[str, ...]) -> Solution:
    path = Path(path)
    copy = Path(run) / "solution"
    if copy.exists():
        shutil.rmtree(copy)
    copy.mkdir(parents=True)
    sol = Solution(path.name, path, copy)
    if not path.exists():
        sol.problem = f"The solution folder {path} does not exist."
        return sol
    if not path.is_dir() or path.is_symlink():
        sol.problem = (f"{path} is not a folder: hand in a folder with a <cell>.py or <cell>.gds and a <cell>.cdl "
                       f"per cell.")
        return sol
    taken = 0
    for entry in sorted(path.iterdir()):
        if entry.name.startswith(".") or entry.name == "__pycache__":
            continue
        st = entry.lstat()
        if stat.S_ISLNK(st.st_mode):
            sol.notes.append(f"{entry.name} is a symbolic link and was not read: hand in the file itself.")
            continue
        if stat.S_ISDIR(st.st_mode):
            sol.notes.append(f"{entry.name}/ is a folder and was not read: only files at the top of the solution are.")
            continue
        if entry.suffix not in SUFFIXES:
            sol.notes.append(f"{entry.name} was not read: only .py, .gds and .cdl files are.")
            continue
        data = sandbox.read_regular(entry, FILE_MAX_B)
        if data is None:
            sol.notes.append(f"{entry.name} was not read: not a regular file of at most {FILE_MAX_B >> 20} MiB.")
            continue
        (copy / entry.name).write_bytes(data)
        taken += 1
        if entry.stem not in cells and entry.suffix != ".py":
            sol.notes.append(f"{entry.name} is not a cell of this lab (its cells: {', '.join(cells)}); not graded.")
    if taken == 0:
        sol.problem = (f"The folder {path.name} holds no .py, .gds or .cdl file: hand in, for each cell, "
                       f"<cell>.py (with draw()) or <cell>.gds, and <cell>.cdl.")
    return sol


def _read_cell(gds: Path, cell: str, shown: str) -> tuple[gdstk.Library | None, str]:
    """The library of a GDS and a problem text (empty when it holds the cell)."""
    head = sandbox.read_regular(gds, FILE_MAX_B)
    if head is None or not head.startswith(GDS_MAGIC):
        return None, f"{shown} is not a GDS file (a GDSII stream starts with a HEADER record)."
    try:
        lib = gdstk.read_gds(str(gds), unit=1e-6)
    except (OSError, RuntimeError, ValueError) as e:
        return None, f"{shown} could not be read as GDS ({e})."
    names = [c.name for c in lib.cells]
    if cell not in names:
        found = ", ".join(sorted(names)[:8]) or "none"
        return None, f"{shown} has no cell named {cell} (its cells: {found}); the cell must be named exactly {cell}."
    return lib, ""


def take_cell(sol: Solution, cell: str, run_cell: Path) -> CellInput:
    """The cell's layout (GDS in run_cell) and schematic, or the reason each is missing."""
    run_cell = Path(run_cell)
    run_cell.mkdir(parents=True, exist_ok=True)
    got = CellInput(cell)
    if sol.problem:
        got.problem = got.cdl_problem = sol.problem
        return got
    py, gds, cdl = (sol.copy / f"{cell}{s}" for s in (".py", ".gds", ".cdl"))
    raw = None
    if py.is_file():
        got.source = py.name
        if gds.is_file():
            got.notes.append(f"Both {py.name} and {gds.name} were handed in; {py.name} was graded.")
        run = sandbox.run_module(py.name, cell, sol.copy, run_cell, run_cell / "module" / f"{cell}.gds")
        got.sandbox_started = run.ran
        if run.gds is None:
            got.problem = run.message
        raw = run.gds
        for mod in run.imported:
            got.notes.append(f"{py.name} imports {mod} from the library: the handout allows only plaxel.rules, "
                             f"plaxel.template and plaxel.cells.draw, and asks you to draw the cell yourself.")
    elif gds.is_file():
        got.source, raw = gds.name, gds
    else:
        got.problem = f"No layout of {cell}: hand in {cell}.py (a module whose draw() returns the cell) or {cell}.gds."
    if raw is not None:
        lib, problem = _read_cell(raw, cell, got.source)
        if problem:
            got.problem = problem
        else:
            top = next(c for c in lib.cells if c.name == cell)
            out = gdstk.Library("solution", unit=1e-6, precision=1e-9)
            out.add(top, *top.dependencies(True))
            got.gds = run_cell / f"{cell}.gds"
            out.write_gds(str(got.gds))
    if cdl.is_file():
        try:
            spice.read_subckt(cdl, cell)
            got.cdl = cdl
        except CheckError as e:
            got.cdl_problem = f"Your schematic {cdl.name} could not be read: {_plain(str(e), sol.copy)}"
    else:
        got.cdl_problem = f"No schematic of {cell}: hand in {cell}.cdl with a .SUBCKT {cell}."
    return got

