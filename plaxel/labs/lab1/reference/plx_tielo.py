"""Lab 1 reference: plx_tielo, the library's own cell."""
from plaxel.cells import plx_tielo


def draw():
    return plx_tielo.draw()
