"""Lab 3 reference, a support cell (not graded): plx_buf_1, the library's own cell,
the bench's driver of WE and of the switch's A."""
from plaxel.cells import plx_buf_1


def draw():
    return plx_buf_1.draw()
