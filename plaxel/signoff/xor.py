"""Not a kit cell: XOR of Activ, GatPoly and Metal1 between a plaxel cell and every cell of the kit.

Both cells are flattened and moved so that the lower-left corner of their prBoundary (189/4) is
the origin. A kit cell counts as equal when all three layers XOR empty; a layer that both cells
lack is equal. The kit cell is also compared mirrored (MX, MY, R180: the orientations a row
allows), so a mirrored copy is found too. The kit GDS is read in place.
"""
from __future__ import annotations

import argparse
import functools
import sys
from pathlib import Path

import klayout.db as kdb

from plaxel import CheckError
from plaxel.kit import KIT, LAYERS, read_layout, stdcell

XOR_LAYERS = ("Activ", "GatPoly", "Metal1")
# Orientations a placed row cell may take (LEF SYMMETRY X Y), about the boundary.
ORIENTATIONS = {"R0": kdb.Trans.R0, "MX": kdb.Trans.M0, "MY": kdb.Trans.M90, "R180": kdb.Trans.R180}


def kit_gds(kit: str = KIT) -> Path:
    """The kit's standard-cell GDS; CheckError when the kit or the file is missing."""
    path = stdcell(kit) / "gds" / "sg13g2_stdcell.gds"
    if not path.is_file():
        raise CheckError(f"kit standard-cell GDS not found: {path}")
    return path


def _layers(layout: kdb.Layout, cell: kdb.Cell) -> tuple[kdb.Box, dict[str, kdb.Region]]:
    """The cell's prBoundary box and its three layers, flattened, merged and in nm (1 nm = 1 unit)."""
    scale = kdb.ICplxTrans(layout.dbu / 0.001)
    boundary = kdb.Region()
    index = layout.find_layer(*LAYERS["prBoundary"])
    if index is not None:
        boundary = kdb.Region(cell.begin_shapes_rec(index)).transformed(scale)
    if boundary.is_empty():
        raise CheckError(f"cell {cell.name} has no prBoundary (189/4): no origin to align on")
    regions = {}
    for name in XOR_LAYERS:
        index = layout.find_layer(*LAYERS[name])
        region = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))
        regions[name] = region.transformed(scale).merged()
    return boundary.bbox(), regions


def _aligned(box: kdb.Box, regions: dict[str, kdb.Region], orient: int) -> dict[str, kdb.Region]:
    """The layers turned by `orient` about the boundary and moved so its lower-left is the origin."""
    turned = box.transformed(kdb.Trans(orient, 0, 0))
    move = kdb.Trans(orient, -turned.left, -turned.bottom)
    return {name: region.transformed(move) for name, region in regions.items()}


@functools.lru_cache(maxsize=4)
def _kit_cells(path: str, mtime: float) -> dict[str, tuple[kdb.Box, dict[str, kdb.Region]]]:
    layout = read_layout(Path(path))
    cells = {}
    for cell in layout.each_cell():
        if cell.is_top():
            cells[cell.name] = _layers(layout, cell)
    if not cells:
        raise CheckError(f"kit GDS {path} holds no cells")
    return cells


def kit_matches(gds: Path, cell: str, kit: str = KIT) -> list[str]:
    """Kit cells whose Activ, GatPoly and Metal1 all XOR empty against plaxel cell `cell` of `gds`.

    Must be empty. CheckError on a missing kit GDS, a missing cell, a cell without prBoundary, or a
    cell with none of the three layers (it cannot be judged).
    """
    path = kit_gds(kit)
    layout = read_layout(gds)
    if not layout.has_cell(cell):
        raise CheckError(f"cell {cell} not in {gds}")
    box, ours = _layers(layout, layout.cell(cell))
    if all(region.is_empty() for region in ours.values()):
        raise CheckError(f"cell {cell} has none of {', '.join(XOR_LAYERS)}: it cannot be compared")
    ours = _aligned(box, ours, kdb.Trans.R0)
    found = []
    for name, (kit_box, kit_regions) in sorted(_kit_cells(str(path), path.stat().st_mtime).items()):
        for orient in ORIENTATIONS.values():
            theirs = _aligned(kit_box, kit_regions, orient)
            # Equal regions have equal boxes; the XOR decides.
            if all(ours[n].bbox() == theirs[n].bbox() and (ours[n] ^ theirs[n]).is_empty() for n in XOR_LAYERS):
                found.append(name)
                break
    return found


def check_not_kit(gds: Path, kit: str = KIT) -> list[str]:
    """One line for each top cell of `gds` that equals a kit cell (empty when none does)."""
    layout = read_layout(gds)
    names = sorted(c.name for c in layout.top_cells())
    if not names:
        raise CheckError(f"{gds}: no cells")
    problems = []
    for name in names:
        for match in kit_matches(gds, name, kit):
            problems.append(f"{name} equals kit cell {match} on {', '.join(XOR_LAYERS)}")
    return problems


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", type=Path, required=True, help="library GDS (build/gds/plaxel.gds)")
    parser.add_argument("--kit", default=KIT)
    args = parser.parse_args(argv)
    try:
        problems = check_not_kit(args.gds, args.kit)
    except CheckError as exc:
        print(f"XOR check failed: {exc}", file=sys.stderr)
        return 1
    for p in problems:
        print(f"XOR: {p}", file=sys.stderr)
    if problems:
        return 1
    print(f"XOR check: no cell of {args.gds} equals a kit cell")
    return 0


if __name__ == "__main__":
    sys.exit(main())
