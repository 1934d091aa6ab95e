"""The cells, one module each; CELLS maps a cell name to its module (draw(), SITES, PINS)."""
from plaxel.cells import plx_fill_1, plx_inv_1, plx_tap

CELLS = {m.NAME: m for m in (plx_inv_1, plx_tap, plx_fill_1)}
