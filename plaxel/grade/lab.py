"""What a lab's grader.py states: its cells, its items with their points, and its own item checks.

Each cell's pins, kind and function come from the library's cell modules (plaxel.cells), never typed again
here. A lab's items are graded for each cell whose kind the item lists; `needs` names what must hold first:
"boundary" (one prBoundary of the template's height, a whole number of sites wide: the cell can be placed in
a row), "pins" (every pin of the cell has its label on Metal1 text over a Metal1 pin shape), "schematic" (the
student's CDL was read), or another item's key (that item scored full points).
A lab may also name support cells: cells of its reference folder that are not graded but that the grader places
beside the student's (the taps, inverter and fill of the DRC array) or drives and loads them with; and prepare
steps: for an item of its own, a function that computes the reference's figure once per grading run.
"""
from __future__ import annotations

import importlib
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from plaxel import REPO, CheckError

FACTS = ("boundary", "pins", "schematic")


@dataclass(frozen=True)
class Item:
    key: str
    title: str
    points: int
    kinds: tuple[str, ...]
    needs: tuple[str, ...] = ()


@dataclass
class Lab:
    name: str
    title: str
    cells: tuple[str, ...]
    items: tuple[Item, ...]
    extra: dict[str, Callable] = field(default_factory=dict)   # item key -> check(ctx) -> Score
    models: Path | None = None                                  # Verilog models of cells views/ lacks
    support: tuple[str, ...] = ()                               # reference cells used beside the graded ones
    # item key -> step(lab, ref, cell, run, pool): the reference's figure for the item, after every reference
    # cell is taken in (CheckError: the item cannot be graded, the reason kept in ref.failed)
    prepare: dict[str, Callable] = field(default_factory=dict)

    @property
    def folder(self) -> Path:
        return REPO / "plaxel" / "labs" / self.name

    @property
    def reference(self) -> Path:
        return self.folder / "reference"

    def __post_init__(self):
        for k, item in enumerate(self.items):
            earlier = {i.key for i in self.items[:k]}
            late = [n for n in item.needs if n not in FACTS and n not in earlier]
            if late:
                raise CheckError(f"lab {self.name}: item {item.key} needs {late}, which must come before it")
        unknown = set(self.prepare) - {i.key for i in self.items}
        if unknown or set(self.support) & set(self.cells):
            raise CheckError(f"lab {self.name}: prepare steps for no item ({sorted(unknown)}) or support cells "
                             f"that are graded cells ({sorted(set(self.support) & set(self.cells))})")

    def items_for(self, cell: str) -> list[Item]:
        kind = cell_module(cell).KIND
        return [i for i in self.items if kind in i.kinds]

    def max_points(self, cell: str | None = None) -> int:
        cells = [cell] if cell else self.cells
        return sum(i.points for c in cells for i in self.items_for(c))


def cell_module(cell: str):
    """The library module of a lab cell (its PINS, KIND, FUNCTIONS)."""
    from plaxel.cells import CELLS
    if cell not in CELLS:
        raise CheckError(f"the lab names {cell}, which plaxel.cells does not hold")
    return CELLS[cell]


def labs() -> list[str]:
    root = REPO / "plaxel" / "labs"
    return sorted(p.parent.name for p in root.glob("*/grader.py"))


def load(name: str) -> Lab:
    """plaxel/labs/<name>/grader.py's LAB; CheckError for a lab that does not exist."""
    if name not in labs():
        raise CheckError(f"no lab named {name!r} (labs: {', '.join(labs()) or 'none'})")
    lab = importlib.import_module(f"plaxel.labs.{name}.grader").LAB
    for cell in lab.cells + lab.support:
        cell_module(cell)
    return lab
