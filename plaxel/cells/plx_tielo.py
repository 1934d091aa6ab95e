"""plx_tielo: constant 0 on LO through a device; 3 sites; tapless (plx_tap ties its wells). The mirror of plx_tiehi.

Topology (two devices on one gate net, named X here):
- MN0, the output device: NMOS, source VSS, drain LO, gate X. LO reaches VSS only through its channel, never
  a bare wire, so the gate of a logic input tied to LO is not on the rail.
- MP0, the holding device: PMOS diode (gate and drain both on X, source VDD). Only leakage flows out of X, so X
  settles near VDD (ngspice on the Magic netlist, wells on the rails: 49 mV below it at mos_tt 1.20 V 25 C,
  3 mV at mos_ss 1.08 V 125 C) and MN0 is fully on; one stable level, no gate on a rail.

Sizing: the output NMOS takes the template's full NMOS band (W = template NMOS_W, least resistance from LO to
VSS); the holding PMOS carries leakage only, so it takes the narrowest Activ that holds one Cont. L = Gat.a.
The geometry is plx_tiehi's (draw_tie there) with the device types exchanged; 3 sites, 4.84 um2, 0.67 of the
kit's sg13g2_tielo (7.26 um2 in its typical Liberty).
"""
from plaxel.cells.plx_tiehi import draw_tie

NAME = "plx_tielo"
SITES = 3
PINS = ["LO", "VDD", "VSS"]
KIND = "tie"
FUNCTIONS = {"LO": "0"}
KIT_NEAREST = "sg13g2_tielo"


def draw():
    return draw_tie(NAME, "LO", high=False)
