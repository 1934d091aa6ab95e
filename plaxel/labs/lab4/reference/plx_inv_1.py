"""Lab 4 reference, a support cell (not graded): plx_inv_1, the library's own cell,
the inverter of the DRC array."""
from plaxel.cells import plx_inv_1


def draw():
    return plx_inv_1.draw()
