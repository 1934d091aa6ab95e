"""Lab 1 reference: plx_tiehi, the library's own cell."""
from plaxel.cells import plx_tiehi


def draw():
    return plx_tiehi.draw()
