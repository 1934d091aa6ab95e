"""Each cell's area and delays beside the kit's nearest cell, their ratios and the library's area target.

Read: read_cell() takes one cell of plaxel.cells from the committed Liberty files (views/plaxel_<corner>.lib)
and its kit cell (the module's KIT_NEAREST) from the kit's Liberty files at the same corner; a missing file,
cell, pin, arc or table raises CheckError, never a blank or a zero.

The delay point of each arc (report_point()): an input slew of SLEW_NS and the kit table's second load index,
an index point of the kit's table, so the kit's figure is a table entry (where the kit writes an arc once
per state of the other inputs, `when`, the greatest of its entries: kit_value()). The kit scales its load indices
with the drive (0.0234 pF for its x1 cells, 0.0468 pF for its x2 cells), so a cell is compared at the load
the kit characterizes its drive around. Ours is a table entry where the point is one of our indices (every
x1 cell), else a bilinear interpolation inside our table (as STA reads it), between our neighbouring load
indices (0.039 and 0.0648 pF for 0.0468 pF); on these tables the same interpolation over a wider gap (0.0234
to 0.0648 pF, estimating the 0.039 pF entry) came within 1.5 % of the entry. A point outside our table (an
extrapolation) raises CheckError. A cell with no kit cell is read at (SLEW_NS, LOAD_PF).
Computed: ratio() (ours over the kit's), delay_ratio() (the greatest ratio over rise, fall and corners) and
target() (the library's area target: area at most 0.75x the kit's nearest cell at a delay at most 1.10x;
issue 5, section 1: a goal, not a gate). A storage cell (KIND "latch") has its own goal instead (issue 6,
section 1): at most LATCH_AREA_GOAL of the kit latch's area, with a least critical charge at least the kit
latch's at every corner (read from its SEU report, reports/seu_<cell>.md, by plaxel.report.seu_figures); its
delays are not compared with the kit latch's (its arcs differ: a write port, not a latch clocked by GATE).
"""
from __future__ import annotations

import functools
import re
from dataclasses import dataclass, field
from pathlib import Path

from plaxel import REPO, CheckError
from plaxel import cells
from plaxel import template as T
from plaxel.corners import CORNERS, TYP
from plaxel.figures import greatest, least
from plaxel.report import seu_figures
from plaxel.views import liberty as lib

VIEWS = REPO / "views"
# The report point's input slew (ns), an index of every kit and Plaxel table, and the load (pF) of a cell with
# no kit cell; with a kit cell the load is its table's second index (see the module's description).
SLEW_NS = 0.0966
LOAD_PF = 0.0234
KIT_LOAD_INDEX = 1
DELAY_TABLES = ("cell_rise", "cell_fall")
AREA_TARGET = 0.75      # area at most 0.75x the kit's nearest cell ...
DELAY_TARGET = 1.10     # ... at a delay at most 1.10x
AREA_TOL_UM2 = 1e-6     # Liberty area against SITES x SITE x HEIGHT
LATCH_AREA_GOAL = 0.5   # a storage cell: area at most 0.5x the kit's nearest latch (issue 6, section 1)


@dataclass(frozen=True)
class Arc:
    related: str         # our input pin
    pin: str             # our output pin
    kit_related: str     # the same arc's pins on the kit cell (its output may be named otherwise: X, L_HI)
    kit_pin: str

    @property
    def name(self) -> str:
        return f"{self.related}->{self.pin}"


@dataclass
class CellFigures:
    name: str
    kind: str
    sites: int
    area: float                          # um2, from the Plaxel Liberty file
    kit: str | None                      # the kit's nearest cell (None: the kit has none)
    kit_area: float | None
    arcs: list[Arc] = field(default_factory=list)
    # (corner name, arc name, table) -> (ours, kit's) in ns at the arc's point; empty for a cell with no arc
    delays: dict[tuple[str, str, str], tuple[float, float | None]] = field(default_factory=dict)
    # (corner name, arc name) -> (slew ns, load pF, ours interpolated)
    points: dict[tuple[str, str], tuple[float, float, bool]] = field(default_factory=dict)
    # a storage cell: corner name -> (our least critical charge, the kit latch's), fC, from its SEU report
    qcrit: dict[str, tuple[float, float]] = field(default_factory=dict)


# ---------------------------------------------------------------------------------------------- reading

def liberty_files(views: Path | None = None, corners=None) -> dict[str, tuple[Path, Path]]:
    """corner name -> (the Plaxel Liberty file in views, default VIEWS; the kit's Liberty file)."""
    views = VIEWS if views is None else Path(views)
    return {c.name: (lib.liberty_path(views, c), lib.kit_liberty(c)) for c in (corners or CORNERS.values())}


def read_libraries(files: dict[str, tuple[Path, Path]]) -> dict[str, tuple[lib.Group, lib.Group]]:
    """Both Liberty files of each corner, parsed; CheckError when one is missing or does not parse."""
    out = {}
    for corner, (ours, kits) in files.items():
        for path in (ours, kits):
            if not Path(path).is_file():
                raise CheckError(f"Liberty file missing: {path}")
        out[corner] = (lib.read(ours), _read_kit(str(kits)))
    return out


@functools.lru_cache(maxsize=None)
def _read_kit(path: str) -> lib.Group:
    """The kit's Liberty files are read-only: each is parsed once a process."""
    return lib.read(Path(path))


def _cell(group: lib.Group, name: str, what: str) -> lib.Group:
    found = group.sub("cell", name)
    if len(found) != 1:
        raise CheckError(f"{what} Liberty {group.name}: {len(found)} cells named {name}, expected one")
    return found[0]


def report_point(kits: lib.Group | None, kit: str | None, kit_pin: str | None, kit_related: str | None
                 ) -> tuple[float, float]:
    """(slew ns, load pF) of an arc: SLEW_NS and the kit table's load index KIT_LOAD_INDEX (LOAD_PF without a
    kit cell); CheckError when SLEW_NS is not an index of the kit's table."""
    if kit is None:
        return SLEW_NS, LOAD_PF
    t = kit_tables(kits, kit, kit_pin, kit_related, DELAY_TABLES[0])[0]
    if SLEW_NS not in t.index_1:
        raise CheckError(f"{kits.name} {kit} {kit_related}->{kit_pin}: the report's slew {SLEW_NS} ns is not an "
                         f"index of its table {t.index_1}")
    return SLEW_NS, t.index_2[KIT_LOAD_INDEX]


def table_value(group: lib.Group, cell: str, pin: str, related: str, table: str, slew: float, load: float,
                exact: bool) -> tuple[float, bool]:
    """(the table's value at (slew, load), whether it was interpolated). exact: the point must be an index
    point. Never extrapolated: a point outside the table raises CheckError."""
    t = lib.timing_table(group, cell, pin, related, table)
    where = f"{group.name} {cell} {related}->{pin} {table}"
    if slew in t.index_1 and load in t.index_2:
        return t.values[t.index_1.index(slew)][t.index_2.index(load)], False
    if exact:
        raise CheckError(f"{where}: the report point ({slew} ns, {load} pF) is not an index point of the table")
    if not (t.index_1[0] <= slew <= t.index_1[-1] and t.index_2[0] <= load <= t.index_2[-1]):
        raise CheckError(f"{where}: the report point ({slew} ns, {load} pF) lies outside the table "
                         f"({t.index_1[0]}-{t.index_1[-1]} ns, {t.index_2[0]}-{t.index_2[-1]} pF)")
    return t.lookup(slew, load), True


def kit_tables(group: lib.Group, cell: str, pin: str, related: str, table: str) -> list[lib.Table]:
    """Every table of the kit cell's arcs from `related` to `pin`: one, or one per condition (`when`) where the
    kit writes a select arc for each state of the other inputs (sg13g2_mux2_1's S); LibertyError when none."""
    c = group.one("cell", cell)
    arcs = [t for t in c.one("pin", pin).sub("timing") if t.simple("related_pin") == related]
    if not arcs:
        raise lib.LibertyError(f"{cell}/{pin}: no timing arc from {related}")
    return [lib.table_of(a.one(table), f"{cell}/{pin}: ") for a in arcs]


def kit_value(group: lib.Group, cell: str, pin: str, related: str, table: str, slew: float, load: float) -> float:
    """The kit's figure at an index point of its tables: the greatest over its arcs' conditions, as ours is the
    worst over the side-input states (plaxel.characterizer); CheckError when the point is not an index point."""
    values = []
    for t in kit_tables(group, cell, pin, related, table):
        if slew not in t.index_1 or load not in t.index_2:
            raise CheckError(f"{group.name} {cell} {related}->{pin} {table}: the report point ({slew} ns, {load} pF) "
                             "is not an index point of the table")
        values.append(t.values[t.index_1.index(slew)][t.index_2.index(load)])
    return greatest(values)


def _outputs(group: lib.Group) -> list[str]:
    return [p.name for p in group.sub("pin") if p.simple("direction") == "output"]


def kit_arc(kit_cell: lib.Group, related: str, pin: str) -> tuple[str, str]:
    """The kit cell's pins for our arc related -> pin: the input of the same name, the output of the same name
    or else the kit cell's only output (sg13g2_buf_1 drives X where plx_buf_1 drives X or Y)."""
    names = {p.name for p in kit_cell.sub("pin")}
    if related not in names:
        raise CheckError(f"kit cell {kit_cell.name} has no input {related}")
    outs = _outputs(kit_cell)
    if pin in outs:
        return related, pin
    if len(outs) != 1:
        raise CheckError(f"kit cell {kit_cell.name}: no output {pin} and {len(outs)} others {outs}; "
                         f"cannot tell which one to compare")
    return related, outs[0]


def compared_inputs(name: str) -> list[str]:
    """The inputs whose arcs are compared: every input but a complement (SB, S0B: the kit's multiplexers
    invert their selects inside, so they have no such pin; the complement's arc is its partner's experiment);
    of a switch (KIND "switch"), the inputs of its function (A), its gate pins being configuration pins."""
    mod = cells.CELLS[name]
    ins = [p for p in cells.inputs(name) if p not in getattr(mod, "COMPLEMENTS", {})]
    if mod.KIND == "switch":
        used = {t for f in mod.FUNCTIONS.values() for t in re.findall(r"[A-Za-z_]\w*", f)}
        ins = [p for p in ins if p in used]
    return ins


def read_cell(name: str, libs: dict[str, tuple[lib.Group, lib.Group]]) -> CellFigures:
    """One cell's figures from the Liberty files of every corner in libs (see the module's description)."""
    if name not in cells.CELLS:
        raise CheckError(f"{name} is not a cell of plaxel.cells")
    mod = cells.CELLS[name]
    ours_typ, kits_typ = libs[TYP.name]
    area = _cell(ours_typ, name, "Plaxel").number("area")
    for corner, (ours, _) in libs.items():
        other = _cell(ours, name, "Plaxel").number("area")
        if abs(other - area) > AREA_TOL_UM2:
            raise CheckError(f"{name}: area {area} um2 at {TYP.name}, {other} um2 at {corner}")
    drawn = mod.SITES * T.SITE * T.HEIGHT
    if abs(area - drawn) > AREA_TOL_UM2:
        raise CheckError(f"{name}: Liberty area {area} um2 is not its {mod.SITES} sites ({drawn:.4f} um2)")
    kit = mod.KIT_NEAREST
    kit_area = _cell(kits_typ, kit, "kit").number("area") if kit else None
    fig = CellFigures(name, mod.KIND, mod.SITES, area, kit, kit_area)
    if mod.KIND == "latch":
        if kit:
            fig.qcrit = seu_figures.read(name)   # its critical charge, from its SEU report; no delay arcs
        return fig

    outs, ins = cells.outputs(name), compared_inputs(name)
    if mod.KIND == "logic" and not (outs and ins):
        raise CheckError(f"{name}: a logic cell with inputs {ins} and outputs {outs}")
    for corner, (ours, kits) in libs.items():
        cell = _cell(ours, name, "Plaxel")
        for out in outs:
            pin = cell.one("pin", out)
            if not ins and pin.sub("timing"):
                raise CheckError(f"{name}/{out} ({corner}): a cell with no input has a timing arc")
        for out in outs:
            for inp in ins:
                if kit:
                    k_rel, k_pin = kit_arc(_cell(kits, kit, "kit"), inp, out)
                else:
                    k_rel = k_pin = None
                arc = Arc(inp, out, k_rel, k_pin)
                if arc not in fig.arcs:
                    fig.arcs.append(arc)
                slew, load = report_point(kits if kit else None, kit, k_pin, k_rel)
                interpolated = False
                for table in DELAY_TABLES:
                    mine, interp = table_value(ours, name, out, inp, table, slew, load, exact=False)
                    theirs = (kit_value(kits, kit, k_pin, k_rel, table, slew, load)
                              if kit else None)
                    fig.delays[corner, arc.name, table] = (mine, theirs)
                    interpolated = interpolated or interp
                fig.points[corner, arc.name] = (slew, load, interpolated)
    return fig


def read_cells(libs: dict[str, tuple[lib.Group, lib.Group]], names=None) -> dict[str, CellFigures]:
    return {n: read_cell(n, libs) for n in (names or cells.CELLS)}


# ---------------------------------------------------------------------------------------------- computing

def ratio(ours: float, kits: float) -> float:
    """Ours over the kit's: below 1, smaller or faster than the kit's cell."""
    if not kits > 0 or ours < 0:
        raise CheckError(f"cannot take a ratio of {ours} to {kits}")
    return ours / kits


def area_ratio(fig: CellFigures) -> float | None:
    return None if fig.kit_area is None else ratio(fig.area, fig.kit_area)


def delay_ratios(fig: CellFigures) -> dict[tuple[str, str, str], float]:
    """(corner, arc, table) -> our delay over the kit's; empty with no arc or no kit cell."""
    return {k: ratio(ours, kits) for k, (ours, kits) in fig.delays.items() if kits is not None}


def delay_ratio(fig: CellFigures) -> float | None:
    """The greatest delay ratio over rise and fall, arcs and corners (None: no arc or no kit cell)."""
    r = delay_ratios(fig)
    return greatest(r.values()) if r else None


@dataclass(frozen=True)
class Verdict:
    met: bool | None          # None: not judged (no kit cell)
    area_ratio: float | None
    delay_ratio: float | None
    note: str = "no arc"      # said in place of a delay ratio when there is none

    def text(self) -> str:
        if self.met is None:
            return "not judged (no kit cell)"
        parts = [f"area {self.area_ratio:.3f}"]
        parts.append(self.note if self.delay_ratio is None else f"delay {self.delay_ratio:.3f}")
        return ("met" if self.met else "missed") + " (" + ", ".join(parts) + ")"


def target(a_ratio: float | None, d_ratio: float | None) -> Verdict:
    """The library's area target: area ratio at most AREA_TARGET and delay ratio at most DELAY_TARGET.
    A cell with no arc (tie, fill) is judged on its area; a cell with no kit cell is not judged."""
    if a_ratio is None:
        return Verdict(None, None, d_ratio)
    met = a_ratio <= AREA_TARGET and (d_ratio is None or d_ratio <= DELAY_TARGET)
    return Verdict(met, a_ratio, d_ratio)


def qcrit_ratio(fig: CellFigures) -> float | None:
    """A storage cell's least ratio of its least critical charge to the kit latch's over the corners."""
    return least(ratio(ours, kits) for ours, kits in fig.qcrit.values()) if fig.qcrit else None


def latch_target(a_ratio: float | None, q_ratio: float | None) -> Verdict:
    """A storage cell's goal: area at most LATCH_AREA_GOAL of the kit latch's, and a least critical charge at
    least the kit latch's at every corner (q_ratio, the least ratio over the corners, at least 1)."""
    if a_ratio is None or q_ratio is None:
        return Verdict(None, a_ratio, None, "no kit latch")
    return Verdict(a_ratio <= LATCH_AREA_GOAL and q_ratio >= 1.0, a_ratio, None,
                   f"critical charge {q_ratio:.3f}x the kit latch's at least")


def verdict(fig: CellFigures) -> Verdict:
    if fig.kind == "latch":
        return latch_target(area_ratio(fig), qcrit_ratio(fig))
    return target(area_ratio(fig), delay_ratio(fig))
