"""A PNG of a composition (the abutment array): its kit layers drawn with matplotlib from the GDS that was
checked, each instance named. Written beside the report when small (under MAX_BYTES), else into the run
folder and not linked."""
from __future__ import annotations

from pathlib import Path

import gdstk

from plaxel import CheckError
from plaxel import template as T
from plaxel.kit import LAYERS

MAX_BYTES = 200_000
# Bottom to top; (face colour, alpha).
DRAWN = [("NWell", "#c8e6c9", 0.6), ("pSD", "#fff59d", 0.5), ("Activ", "#66bb6a", 0.8),
         ("GatPoly", "#e53935", 0.8), ("Metal1", "#1e88e5", 0.45), ("Cont", "#212121", 0.9),
         ("Metal2", "#8e24aa", 0.45), ("Via1", "#ff6f00", 0.9)]


def draw(gds: Path, top: str, out: Path, dpi: int = 90) -> Path:
    """Write out (PNG) with the composition top of gds; returns out."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    found = [c for c in gdstk.read_gds(str(gds)).cells if c.name == top]
    if len(found) != 1:
        raise CheckError(f"{gds}: {len(found)} cells named {top}")
    cell = found[0]
    flat = cell.copy(f"{top}_flat", deep_copy=True).flatten()
    (x0, y0), (x1, y1) = flat.bounding_box()
    fig, ax = plt.subplots(figsize=(min(14, 1.2 + (x1 - x0) * 0.9), 1.0 + (y1 - y0) * 0.9))
    for name, colour, alpha in DRAWN:
        lay, dt = LAYERS[name]
        polys = [p.points for p in flat.polygons if (p.layer, p.datatype) == (lay, dt)]
        if polys:
            ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    lay, dt = LAYERS["prBoundary"]
    bounds = [p.points for p in flat.polygons if (p.layer, p.datatype) == (lay, dt)]
    ax.add_collection(PolyCollection(bounds, facecolors="none", edgecolors="#000000", linewidths=0.4))
    for ref in cell.references:
        (bx0, by0), (bx1, by1) = ref.bounding_box()
        ax.text((bx0 + bx1) / 2, (by0 + by1) / 2, ref.cell.name.removeprefix(T.CELL_PREFIX), ha="center",
                va="center", fontsize=6, rotation=90)
    for r in range(round((y1 - y0) / T.HEIGHT) + 2):
        ax.axhline(r * T.HEIGHT, color="#555555", lw=0.3)
    ax.set_xlim(x0, x1)
    ax.set_ylim(y0, y1)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_title(f"{top} (from {Path(gds).name})", fontsize=8)
    ax.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=6, frameon=False)
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=dpi, bbox_inches="tight")
    plt.close(fig)
    return out


def place(gds: Path, top: str, report_dir: Path, run_dir: Path) -> tuple[Path, Path | None]:
    """Draw the composition into the run folder; returns (the PNG, where it goes beside the report when under
    MAX_BYTES, else None: not linked). publish() copies it there once the report is written."""
    png = draw(gds, top, Path(run_dir) / "pictures" / f"{top}.png")
    return png, (Path(report_dir) / f"{top}.png" if png.stat().st_size < MAX_BYTES else None)


def publish(png: Path, dest: Path | None) -> None:
    if dest is not None:
        dest.parent.mkdir(parents=True, exist_ok=True)
        dest.write_bytes(Path(png).read_bytes())
