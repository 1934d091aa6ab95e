"""Lab 3 reference, a support cell (not graded): plx_inv_1, the library's own cell,
the inverter of the DRC array, and on the bench the driver of D and DB and the load of Y."""
from plaxel.cells import plx_inv_1


def draw():
    return plx_inv_1.draw()
