"""Lab 1 reference: plx_fill_1, the library's own cell."""
from plaxel.cells import plx_fill_1


def draw():
    return plx_fill_1.draw()
