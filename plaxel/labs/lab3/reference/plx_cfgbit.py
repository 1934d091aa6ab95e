"""Lab 3 reference, a support cell (not graded): plx_cfgbit, the library's own cell,
the configuration bit whose Q and QB drive the switch's C and CB on the bench."""
from plaxel.cells import plx_cfgbit


def draw():
    return plx_cfgbit.draw()
