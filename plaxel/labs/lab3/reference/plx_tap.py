"""Lab 3 reference, a support cell (not graded): plx_tap, the library's own cell, a tap of the DRC array."""
from plaxel.cells import plx_tap


def draw():
    return plx_tap.draw()
