"""plx_inv_1: inverter, 3 sites, one vertical GatPoly gate; tapless (its wells are tied by plx_tap).

x plan: the drain contact sits on the Metal2 track x = 2*SITE so that pin Y takes a Via1 there; the gate,
source contact and Activ follow from Cnt.f and Cnt.c (plaxel.cells.draw.inverter). Pin A is a Metal1 bar over
the poly contact, reaching the track x = SITE, M1.b clear of Y.

Sizing: both devices take the template's full Activ bands (NMOS 0.64 um, two contacts; PMOS 1.14 um), L = Gat.a.
"""
from plaxel.cells.draw import frame, gate_contact, pin, psd_band, inverter, draw_inverter, check_fit
from plaxel.rules import RULES as R
from plaxel import template as T

NAME = "plx_inv_1"
SITES = 3
PINS = ["A", "Y", "VDD", "VSS"]
KIND = "logic"
FUNCTIONS = {"Y": "!A"}
KIT_NEAREST = "sg13g2_inv_1"
L = R["Gat.a"]                         # 0.13, drawn gate length
TRACK_Y = 2                            # pin Y on the Metal2 track x = TRACK_Y * SITE


def draw():
    cell = frame(NAME, SITES)
    a, e = R["Cnt.a"], R["M1.c1"]
    st = inverter(TRACK_Y * T.SITE, fingers=1, length=L)
    check_fit(NAME, st.ax0, st.ax1, SITES)
    psd_band(cell, SITES)
    draw_inverter(cell, st, "Y")

    # Pin A: poly contact midway between the Activs, its Metal1 bar M1.b clear of Y.
    px1 = st.input_x1
    gate_contact(cell, px1 - a, st.py0, st.gates[-1][1])
    pin(cell, "A", st.ax0, st.py0 - e, px1, st.py0 + a + e)
    return cell
