"""Drawing helpers shared by the cells: rectangles on kit layers, pins, rails, wells, boundary."""
import gdstk

from plaxel.kit import LAYERS
from plaxel.rules import RULES as R
from plaxel import template as T


def rect(cell: gdstk.Cell, layer: str, x0: float, y0: float, x1: float, y1: float) -> None:
    lay, dt = LAYERS[layer]
    x0, y0, x1, y1 = (T.snap(v) for v in (x0, y0, x1, y1))
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"empty {layer} rectangle {x0},{y0},{x1},{y1}")
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay, datatype=dt))


def cont(cell: gdstk.Cell, x0: float, y0: float) -> None:
    """One Cont of Cnt.a square with its lower-left corner at (x0, y0)."""
    rect(cell, "Cont", x0, y0, x0 + R["Cnt.a"], y0 + R["Cnt.a"])


def pin(cell: gdstk.Cell, name: str, x0: float, y0: float, x1: float, y1: float) -> None:
    """A Metal1 pin: drawing and pin purpose, and a label on Metal1 text (the only one the kit's LVS reads)."""
    rect(cell, "Metal1", x0, y0, x1, y1)
    rect(cell, "Metal1.pin", x0, y0, x1, y1)
    lay, dt = LAYERS["Metal1.text"]
    at = [round((u + v) / 2 / R["grid"]) * R["grid"] for u, v in ((x0, x1), (y0, y1))]
    cell.add(gdstk.Label(name, (T.snap(at[0]), T.snap(at[1])), layer=lay, texttype=dt))


def frame(name: str, sites: int) -> gdstk.Cell:
    """A new cell with its boundary, both rails as pins and the NWell band of the template."""
    cell = gdstk.Cell(name)
    w = sites * T.SITE
    rect(cell, "prBoundary", 0, 0, w, T.HEIGHT)
    h = T.RAIL_W / 2
    pin(cell, "VSS", 0, -h, w, h)
    pin(cell, "VDD", 0, T.HEIGHT - h, w, T.HEIGHT + h)
    rect(cell, "NWell", -T.NWELL_X_EXT, T.NWELL_Y0, w + T.NWELL_X_EXT, T.NWELL_Y1)
    return cell
