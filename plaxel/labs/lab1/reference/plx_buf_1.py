"""Lab 1 reference: plx_buf_1, the library's own cell."""
from plaxel.cells import plx_buf_1


def draw():
    return plx_buf_1.draw()
