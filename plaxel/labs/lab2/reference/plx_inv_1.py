"""Lab 2 reference, a support cell (not graded): plx_inv_1, the library's own cell; the inverter of the DRC
array, the bench's driver of D and DB and its load."""
from plaxel.cells import plx_inv_1


def draw():
    return plx_inv_1.draw()
