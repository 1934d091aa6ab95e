"""A PNG of the student's cell with the DRC markers of its array drawn on it (matplotlib, Agg, no pyplot).

Markers (plaxel.grade.markers, in the check layout's coordinates) that lie within NEAR_UM of a copy of the
student's cell are mapped into the cell's own coordinates (undoing the copy's placement and mirroring) and
drawn in red with their rule names. Layers are drawn with the colours of the
sign-off report's pictures (plaxel.report.picture.DRAWN).
"""
from __future__ import annotations

from pathlib import Path

import gdstk

from plaxel import template as T
from plaxel.kit import LAYERS
from plaxel.report.picture import DRAWN

NEAR_UM = 0.3
MAX_MARKERS = 200


def to_cell(shapes, placements, width: float) -> list[list[tuple[float, float]]]:
    """The shapes near any placement ((x, y), mirrored) of the cell, in the cell's own coordinates."""
    mapped = []
    for (ox, oy), mirrored in placements:
        y_lo, y_hi = (oy - T.HEIGHT, oy) if mirrored else (oy, oy + T.HEIGHT)
        for pts in shapes:
            xs, ys = [p[0] for p in pts], [p[1] for p in pts]
            if max(xs) < ox - NEAR_UM or min(xs) > ox + width + NEAR_UM or max(ys) < y_lo - NEAR_UM \
                    or min(ys) > y_hi + NEAR_UM:
                continue
            mapped.append([(x - ox, (oy - y) if mirrored else (y - oy)) for x, y in pts])
    return mapped


def draw(gds: Path, cell: str, out: Path, found=(), placements=(), note: str = "") -> Path:
    """Write out (PNG): the cell's layers, its boundary and labels, and the markers near its placements.
    found: [(rule, outline)]; placements: [((x, y), mirrored)] of the cell's copies, both in one layout."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.collections import PolyCollection
    from matplotlib.figure import Figure

    lib = gdstk.read_gds(str(gds), unit=1e-6)
    top = next(c for c in lib.cells if c.name == cell)
    flat = top.copy(f"{cell}_flat", deep_copy=True).flatten()
    (x0, y0), (x1, y1) = flat.bounding_box() or ((0, 0), (T.SITE, T.HEIGHT))
    fig = Figure(figsize=(2.0 + (x1 - x0) * 1.6, 1.5 + (y1 - y0) * 1.6), dpi=100)
    FigureCanvasAgg(fig)
    ax = fig.add_subplot(1, 1, 1)
    for name, colour, alpha in DRAWN:
        lay, dt = LAYERS[name]
        polys = [p.points for p in flat.polygons if (p.layer, p.datatype) == (lay, dt)]
        if polys:
            ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    lay, dt = LAYERS["prBoundary"]
    for p in flat.polygons:
        if (p.layer, p.datatype) == (lay, dt):
            ax.add_collection(PolyCollection([p.points], facecolors="none", edgecolors="black", linewidths=1.2))
    lay, dt = LAYERS["Metal1.text"]
    for lab in top.labels:
        if (lab.layer, lab.texttype) == (lay, dt):
            ax.text(*lab.origin, lab.text, fontsize=9, ha="center", va="center", weight="bold")
    width = x1 - x0
    count = 0
    for rule, outline in found:
        for pts in to_cell([outline], placements, max(width, T.SITE)):
            if count >= MAX_MARKERS:
                break
            count += 1
            ax.add_collection(PolyCollection([pts], facecolors="red", edgecolors="red", alpha=0.35, linewidths=1.5))
            ax.text(pts[0][0], pts[0][1], rule, color="darkred", fontsize=8)
    ax.set_xlim(x0 - 0.3, x1 + 0.3)
    ax.set_ylim(y0 - 0.3, y1 + 0.3)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"{cell}: {count} DRC marker(s) on the cell{' - ' + note if note else ''}", fontsize=10)
    ax.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7)
    fig.tight_layout()
    fig.savefig(str(out))
    return Path(out)
