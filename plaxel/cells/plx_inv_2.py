"""plx_inv_2: inverter of the second drive, 4 sites, two vertical GatPoly gate fingers; tapless (plx_tap ties
its wells).

x plan: plx_inv_1's stage with a second finger, its mirror image about the drain (plaxel.cells.draw.inverter):
source, gate, the shared drain on the Metal2 track x = 2*SITE (pin Y), gate, source. The poly pad of the
input contact runs under Y to join both gates. Pin A is plx_inv_1's: a Metal1 bar over the poly contact,
reaching the track x = SITE, M1.b clear of Y. Two fingers need 1.32 um of Activ plus Act.b to the next cell:
more than 3 sites.

Sizing: each finger takes the template's full bands (NMOS 0.64 um, PMOS 1.14 um), so W is twice plx_inv_1's:
NMOS 1.28 um, PMOS 2.28 um (the kit's sg13g2_inv_2: 1.48 / 2.24 um); L = Gat.a.
"""
from plaxel.cells.draw import frame, gate_contact, pin, psd_band, inverter, draw_inverter, check_fit
from plaxel.rules import RULES as R
from plaxel import template as T

NAME = "plx_inv_2"
SITES = 4
PINS = ["A", "Y", "VDD", "VSS"]
KIND = "logic"
FUNCTIONS = {"Y": "!A"}
KIT_NEAREST = "sg13g2_inv_2"
L = R["Gat.a"]                         # 0.13, drawn gate length
TRACK_Y = 2                            # pin Y on the Metal2 track x = TRACK_Y * SITE
FINGERS = 2


def draw():
    cell = frame(NAME, SITES)
    a, e = R["Cnt.a"], R["M1.c1"]
    st = inverter(TRACK_Y * T.SITE, fingers=FINGERS, length=L)
    check_fit(NAME, st.ax0, st.ax1, SITES)
    psd_band(cell, SITES)
    draw_inverter(cell, st, "Y")

    # Pin A: poly contact midway between the Activs, its pad joining both fingers, its bar M1.b clear of Y.
    px1 = st.input_x1
    gate_contact(cell, px1 - a, st.py0, st.gates[-1][1])
    pin(cell, "A", st.ax0, st.py0 - e, px1, st.py0 + a + e)
    return cell
