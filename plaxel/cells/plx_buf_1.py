"""plx_buf_1: two-stage buffer, 4 sites; tapless (its wells are tied by plx_tap).

x plan, left to right: the input stage's drain (internal node n1), its gate, the source column shared by both
stages, the output gate, the output drain on the Metal2 track x = 3*SITE (pin X). The output stage is
plx_inv_1's stage one site to the right (plaxel.cells.draw.inverter); the input stage shares its left source
column (plaxel.cells.draw.input_stage). A two-stage buffer cannot fit 3 sites: two gates, three contact
columns and Act.b to the next cell need 1.53 um, more than 1.44.

Pins: X is the output strip over both drains; A is a Metal1 pad over the input's poly contact, above the input
stage's PMOS and M1.b under the VDD rail, holding a Via1 at the track x = SITE. n1 joins the output gate at a
poly contact between the bands, M1.b clear of X.

Sizing (L = Gat.a for all four devices):
- Output stage: the template's full bands, NMOS 0.64 um and PMOS 1.14 um, as plx_inv_1; the template allows no
  wider single finger, and one site more would be needed for two.
- Input stage: NMOS 0.50 um, PMOS 0.94 um (the widest PMOS that leaves Cnt.e to the input contact above it).
  Its input capacitance stays below the output stage's (1.44 um of gate against 1.78 um), and it is larger than
  the kit's sg13g2_buf_1 input stage (0.55/0.84 um) because the template's output NMOS is narrower than the
  kit's (0.64 um against 0.74 um): the faster n1 edge makes up for it. Schematic-level ngspice at mos_tt
  1.20 V 25 C, input slew 0.0966 ns, load 0.0234 pF: delay ratio to sg13g2_buf_1's schematic 1.005 rise /
  1.034 fall (0.40/0.72 um gave 1.04 / 1.09; 0.64/1.14 um gave 0.96 / 1.00 at 28 % more input gate).
"""
from plaxel.cells.draw import (frame, psd_band, inverter, draw_inverter, input_stage, draw_input_stage,
                               check_fit)
from plaxel.rules import RULES as R
from plaxel import template as T

NAME = "plx_buf_1"
SITES = 4
PINS = ["A", "X", "VDD", "VSS"]
KIND = "logic"
FUNCTIONS = {"X": "A"}
KIT_NEAREST = "sg13g2_buf_1"
L = R["Gat.a"]                         # 0.13, drawn gate length
TRACK_X = 3                            # pin X on the Metal2 track x = TRACK_X * SITE
FINGERS = 1                            # output stage gate fingers
WN1, WP1 = 0.50, 0.94                  # input stage NMOS and PMOS W (um); the output stage takes the bands


def draw():
    cell = frame(NAME, SITES)
    out = inverter(TRACK_X * T.SITE, fingers=FINGERS, length=L)
    first = input_stage(out, WN1, WP1, L)
    check_fit(NAME, first.ax0, out.ax1, SITES)
    psd_band(cell, SITES)
    draw_inverter(cell, out, "X")
    draw_input_stage(cell, out, first, "A")
    return cell
