"""The Plaxel 8-track template: every edge of it derived from a kit rule (docs/template.md explains each).

Coordinates in um, origin at the cell's lower-left; VSS on the bottom edge, VDD on the top edge.
"""
from plaxel.rules import RULES as R

TRACK = 0.42                      # Metal1 horizontal routing pitch
HEIGHT = 8 * TRACK                # 3.36
SITE = 0.48                       # site width = Metal2 vertical routing pitch
SITE_NAME = "plx_site"

# Rails: the widest Metal1 that is not 'wide' under M1.e and leaves track 1 free for an M1.a pin at M1.b.
RAIL_W = round(min(2 * (TRACK - R["M1.a"] / 2 - R["M1.b"]), R["M1.e_w"]), 3)   # 0.30

# Ties (tap cell) sit under the rails, centred on the cell edge: one contact row, Cnt.c each side.
TIE_H = R["Cnt.a"] + 2 * R["Cnt.c"]                                             # 0.30
TIE_PSD = TIE_H / 2 + R["pSD.c1"]                # substrate-tie pSD reaches this far from the VSS edge: 0.18

# NMOS band: starts pSD.j above the substrate-tie pSD of any tap (also the tap of the mirrored row).
NMOS_Y0 = TIE_PSD + R["pSD.j"]                                                  # 0.48
NMOS_W = 2 * R["Cnt.a"] + R["Cnt.b"] + 2 * R["Cnt.c"]                           # 0.64, two contacts
NMOS_Y1 = NMOS_Y0 + NMOS_W                                                      # 1.12

# NWell and the PMOS pSD band start NW.d above the NMOS Activ (also >= pSD.j and pSD.d from the NFET).
NWELL_Y0 = NMOS_Y1 + max(R["NW.d"], R["pSD.j"], R["pSD.d"])                     # 1.43
PSD_Y0 = NWELL_Y0
PMOS_Y0 = NWELL_Y0 + max(R["NW.c"], R["pSD.i"])                                 # 1.74
# The PMOS pSD band ends pSD.d1 below the NWell tie's N+ Activ under the VDD rail.
PSD_Y1 = HEIGHT - TIE_H / 2 - R["pSD.d1"]                                        # 3.18
PMOS_Y1 = PSD_Y1 - R["pSD.i"]                                                    # 2.88
PMOS_W = PMOS_Y1 - PMOS_Y0                                                       # 1.14
# NWell encloses the NWell tie by NW.e above the VDD edge, and reaches NW.e past the cell sides.
NWELL_Y1 = HEIGHT + TIE_H / 2 + R["NW.e"]                                        # 3.75
NWELL_X_EXT = R["NW.e"]                                                          # 0.24

# Pins: Metal1, sized so that a Via1 fits at a Metal2 track (x = k * SITE) with V1.c / V1.c1 enclosure.
VIA1 = R["V1.a"]
PIN_TRACKS_Y = [k * TRACK for k in range(1, 8)]

CELL_PREFIX = "plx_"


def snap(v: float) -> float:
    """Round to the manufacturing grid; the value must already lie on it (within float noise)."""
    g = R["grid"]
    n = round(v / g)
    if abs(n * g - v) > 1e-6:
        raise ValueError(f"{v} is off the {g} um grid")
    return round(n * g, 4)
