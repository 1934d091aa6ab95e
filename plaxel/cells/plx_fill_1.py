"""plx_fill_1: one-site filler; rails and the NWell band only, so that wells and rails run on across gaps."""
from plaxel.cells.draw import frame

NAME = "plx_fill_1"
SITES = 1
PINS = ["VDD", "VSS"]


def draw():
    return frame(NAME, SITES)
