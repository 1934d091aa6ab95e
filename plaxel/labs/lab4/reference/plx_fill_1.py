"""Lab 4 reference, a support cell (not graded): plx_fill_1, the library's own cell, the fill of the DRC array."""
from plaxel.cells import plx_fill_1


def draw():
    return plx_fill_1.draw()
