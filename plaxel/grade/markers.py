"""The markers of one DRC run over a solution's arrays (plaxel.grade.compose.build_check), shared out by cell.

The deck reports a marker in the cell where it finds it (the check layout's top, an array, a variant of the
student's cell, ...); each is brought into the top cell's coordinates through the chain of references that
the marker database records, and belongs to the array whose x range it lies nearest (the arrays stand GAP_UM
apart, so a marker lies in or at one of them). Every marker of the report goes to exactly one cell; the shares
must add up to the run's count.
"""
from __future__ import annotations

from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from plaxel import CheckError
from plaxel.grade.compose import Check


@dataclass
class CellDrc:
    count: int = 0
    by_rule: dict[str, int] = field(default_factory=dict)
    shapes: list[tuple[str, list[tuple[float, float]]]] = field(default_factory=list)   # (rule, outline in um)


def _polygons(item):
    import klayout.db as kdb
    out = []
    for v in item.each_value():
        if v.is_polygon():
            out.append(v.polygon())
        elif v.is_edge_pair():
            out.append(v.edge_pair().polygon(0.01))
        elif v.is_box():
            out.append(kdb.DPolygon(v.box()))
        elif v.is_edge():
            out.append(kdb.DPolygon(kdb.DBox(v.edge().p1, v.edge().p2).enlarged(0.005)))
    return out


def _to_top(db, cell, polys, depth: int = 0):
    refs = list(cell.each_reference()) if cell is not None else []
    if not refs:
        return polys
    if depth > 20:
        raise CheckError("DRC marker database: cell references nest deeper than 20 levels")
    out = []
    for ref in refs:
        out += _to_top(db, db.cell_by_id(ref.parent_cell_id), [ref.trans * p for p in polys], depth + 1)
    return out


def share(lyrdb: Path, check: Check, total: int) -> dict[str, CellDrc]:
    """Each array's markers (in the check layout's coordinates), by cell; CheckError if they do not add up."""
    import klayout.db  # noqa: F401  (binds the geometry types that klayout.rdb returns)
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("")
    try:
        db.load(str(lyrdb))
    except RuntimeError as e:
        raise CheckError(f"DRC marker database cannot be read: {e}") from e
    if not check.arrays:
        raise CheckError("no array was checked")
    out = {cell: CellDrc() for cell in check.arrays}
    rules = {cell: Counter() for cell in check.arrays}
    seen = 0
    for item in db.each_item():
        seen += 1
        rule = db.category_by_id(item.category_id()).name().strip("'")
        polys = _to_top(db, db.cell_by_id(item.cell_id()), _polygons(item))
        if not polys:
            raise CheckError(f"DRC marker of {rule} has no geometry")
        box = polys[0].bbox()
        for p in polys[1:]:
            box += p.bbox()
        mid = box.center().x
        cell = min(check.arrays, key=lambda c: max(check.arrays[c].span[0] - mid, mid - check.arrays[c].span[1], 0))
        rules[cell][rule] += 1
        out[cell].shapes += [(rule, [(pt.x, pt.y) for pt in p.each_point_hull()]) for p in polys]
    if seen != total:
        raise CheckError(f"DRC marker database holds {seen} markers, the run counted {total}")
    for cell, counts in rules.items():
        out[cell].count = sum(counts.values())
        out[cell].by_rule = dict(counts)
    return out
