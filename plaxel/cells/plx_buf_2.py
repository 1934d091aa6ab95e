"""plx_buf_2: buffer of the second drive, 5 sites, its output stage of two gate fingers; tapless (plx_tap ties
its wells).

x plan: plx_buf_1's with plx_inv_2's two-finger output stage: n1 drain, input gate, the shared source column,
output gate, the output drain on the Metal2 track x = 3*SITE (pin X), output gate, source
(plaxel.cells.draw.inverter and input_stage). Three gates and four contact columns need 2.04 um with Act.b to
the next cell: more than 4 sites. Pins as plx_buf_1's: A above the input stage's PMOS with a Via1 at x = SITE,
X the strip over the shared output drain.

Sizing (L = Gat.a for all devices):
- Output stage: two fingers of the template's full bands, NMOS 2 x 0.64 um and PMOS 2 x 1.14 um (the kit's
  sg13g2_buf_2: 1.48 / 2.24 um).
- Input stage: NMOS 0.64 um (the full band), PMOS 0.94 um (the widest that leaves Cnt.e to the input contact
  above it): it drives twice plx_buf_1's load, so it takes the widest devices the plan allows, still under half
  the output stage's gate width (1.58 um against 3.56 um). Schematic-level ngspice at mos_tt 1.20 V 25 C, input
  slew 0.0966 ns, load 0.0234 pF: delay ratio to sg13g2_buf_2's schematic 0.975 rise / 1.052 fall (0.50/0.72 um
  gave 1.04 / 1.14).
"""
from plaxel.cells.draw import (frame, psd_band, inverter, draw_inverter, input_stage, draw_input_stage,
                               check_fit)
from plaxel.rules import RULES as R
from plaxel import template as T

NAME = "plx_buf_2"
SITES = 5
PINS = ["A", "X", "VDD", "VSS"]
KIND = "logic"
FUNCTIONS = {"X": "A"}
KIT_NEAREST = "sg13g2_buf_2"
L = R["Gat.a"]                         # 0.13, drawn gate length
TRACK_X = 3                            # pin X on the Metal2 track x = TRACK_X * SITE
FINGERS = 2                            # output stage gate fingers
WN1, WP1 = T.NMOS_W, 0.94              # input stage NMOS and PMOS W (um); the output stage takes the bands


def draw():
    cell = frame(NAME, SITES)
    out = inverter(TRACK_X * T.SITE, fingers=FINGERS, length=L)
    first = input_stage(out, WN1, WP1, L)
    check_fit(NAME, first.ax0, out.ax1, SITES)
    psd_band(cell, SITES)
    draw_inverter(cell, out, "X")
    draw_input_stage(cell, out, first, "A")
    return cell
