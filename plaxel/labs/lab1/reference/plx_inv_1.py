"""Lab 1 reference: plx_inv_1, the library's own cell."""
from plaxel.cells import plx_inv_1


def draw():
    return plx_inv_1.draw()
