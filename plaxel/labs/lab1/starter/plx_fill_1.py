"""Lab 1: plx_fill_1, the one-site fill cell.

Draw it in draw(); the handout is lab 1's handout.
"""
import gdstk

# Allowed helpers: the rule table, the template and the drawing helpers (the report flags anything else of
# plaxel.cells: the finished cells, their plans).
from plaxel.rules import RULES as R                    # R["M1.b"]: a kit rule value by the kit's rule name
from plaxel import template as T                       # T.HEIGHT, T.SITE, T.RAIL_W, T.NMOS_Y0, ...
from plaxel.cells.draw import cont, frame, pin, rect   # frame(): boundary, rails (as pins) and the NWell band

NAME = "plx_fill_1"


def draw() -> gdstk.Cell:
    cell = gdstk.Cell(NAME)
    # Your layout: boundary, rails, wells and implants, devices, contacts, Metal1, pins with their labels.
    return cell
