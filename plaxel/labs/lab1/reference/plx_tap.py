"""Lab 1 reference: plx_tap, the library's own cell."""
from plaxel.cells import plx_tap


def draw():
    return plx_tap.draw()
