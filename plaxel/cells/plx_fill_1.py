"""plx_fill_1: one-site filler; rails and the NWell band only, so that wells and rails run on across gaps."""
from plaxel.cells.draw import frame

NAME = "plx_fill_1"
SITES = 1
PINS = ["VDD", "VSS"]
KIND = "fill"
FUNCTIONS = {}
KIT_NEAREST = "sg13g2_fill_1"


def draw():
    return frame(NAME, SITES)
