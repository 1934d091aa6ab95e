"""plx_mux2_1: 2:1 routing multiplexer on transmission gates with a restoring output stage; 8 sites; tapless.

Topology (schematics/plx_mux2_1.cdl): a transmission gate from each data input to the inner node M (A0 passes
while S = 0: NMOS gate SB, PMOS gate S; A1 passes while S = 1: NMOS gate S, PMOS gate SB), then two inverters,
M to N to X. S and SB are driven complementary, by a configuration bit's Q and QB (plx_cfgbit).

x plan, left to right: the select column (S's and SB's first poly contacts, Cnt.e beside the Activ, their pads
Gat.b/2 from the cell side); the two transmission gates on one Activ, columns A0 | gate 0 | M | gate 1 | A1
(plaxel.cells.tgate.columns; M's column is wider than Cnt.f needs, for the S step below); SB's second contact
column, M1.b right of A1's strip; the restoring stage, plx_buf_1's two stages (plaxel.cells.draw.inverter,
input_stage) with n1 (net N) M1.b right of that column.

y plan:
- Bottom: the SB lane, a Via1 high, M1.b above the VSS rail; the TG columns keep one NMOS contact each, M1.b above
  it. Top: the M lane and pin S, a Via1 high, M1.b under the VDD rail; the TG columns keep two PMOS contacts each,
  M1.b below it.
- The gates are split between the bands (plaxel.cells.tgate): gate 0 is SB below and S above, gate 1 the reverse,
  so the selects cross. S crosses in GatPoly in the gap, under M's strip: gate 0's PMOS half comes down to an
  upper runner (Gat.b above gate 0's NMOS end), a step, a lower runner (Gat.d above the NMOS Activ) into gate 1's
  NMOS half; the step keeps Gat.b from both gates. SB crosses in Metal1 along the bottom: gate 0's NMOS half runs
  left under A0's Activ (Gat.d below it) to its contact in the SB lane; the lane runs right under the TG columns
  to SB's second column, which rises to a poly contact in the gap (Cnt.e under the PMOS band) on gate 1's PMOS
  half, run right under A1's strip (Gat.b above the S runner).
- S: gate 0's PMOS half rises Gat.d past its Activ and runs left to the select column, where its contact sits in
  pin S under the VDD rail. M: its strip rises to the M lane, which runs over the A1 and SB columns to the
  restoring stage's input contact above its PMOS (where plx_buf_1 has pin A).

Pins: A0 and A1 are their columns' strips, widened to a Via1 on the tracks x = SITE (between the two lanes) and
x = 4*SITE (above SB's second column); S is its contact's pad (track x = SITE); SB is the bottom lane (tracks
x = SITE .. 4*SITE); X is the output strip, widened over the output gate above the n1 bar to the track x = 7*SITE.

Sizing (L = Gat.a): the transmission gates take the template's full bands, NMOS 0.64 um and PMOS 1.14 um, as the
schematic has them; the restoring stage is plx_buf_1's (input NMOS 0.50, PMOS 0.94 um; output 0.64 / 1.14 um).
Seven sites leave 3.00 um between the Activ margins (max(Act.b/2, pSD.c) each side); this plan's Activ spans
3.16 um.
"""
from dataclasses import replace

from plaxel.cells.draw import (check_fit, contacts, draw_input_devices, draw_inverter, frame, input_stage, inverter,
                               pin, psd_band, rect)
from plaxel.cells.tgate import (N_END, P_END, PIN_H, area_end, columns, draw_columns, gap_contact_ok,
                                poly_contact, strip_y, via_span)
from plaxel.rules import RULES as R
from plaxel import template as T

NAME = "plx_mux2_1"
SITES = 8
PINS = ["A0", "A1", "S", "SB", "X", "VDD", "VSS"]
KIND = "logic"
FUNCTIONS = {"X": "(A0&!S)|(A1&S)"}
COMPLEMENTS = {"SB": "S"}                     # SB is driven as the complement of S
KIT_NEAREST = "sg13g2_mux2_1"
L = R["Gat.a"]                                # 0.13, drawn gate length
WN1, WP1 = 0.50, 0.94                         # restoring stage's input inverter (plx_buf_1's); the rest take the bands
TRACK_A0, TRACK_S, TRACK_A1, TRACK_X = 1, 1, 4, 7      # Via1 tracks x = k * SITE


def _restoring_stage(cell, out, first, m_x0: float) -> None:
    """plx_buf_1's input stage without its pin (plaxel.cells.draw.draw_input_devices): the M lane from m_x0 to
    the input's poly contact above the PMOS, and n1 (net N) to the output gate's poly contact in the gap, M1.b
    clear of the X strip (at the drain column)."""
    a, e, b = R["Cnt.a"], R["M1.c1"], R["M1.b"]
    kx = draw_input_devices(cell, out, first, px1=out.drain - b)
    if kx + a + e + b > out.sources[0] + 1e-9:
        raise ValueError(f"{NAME}: the M lane closer than M1.b to the output stage's source column")
    rect(cell, "Metal1", m_x0, first.in_y0, kx + a + e, first.in_y0 + first.pin_h)


def draw():
    cell = frame(NAME, SITES)
    a, c, f, d, e, b = R["Cnt.a"], R["Cnt.c"], R["Cnt.f"], R["Cnt.d"], R["M1.c1"], R["M1.b"]
    gb, gd, s = R["Gat.b"], R["Gat.d"], T.SITE

    # y plan: the SB lane M1.b above VSS and the M lane (and pin S) M1.b under VDD, each a Via1 high; the TG
    # columns' contacts keep M1.b from both (one NMOS contact, two PMOS contacts a column).
    bot_y0 = T.RAIL_W / 2 + b
    bot_y1 = bot_y0 + PIN_H
    top_y0 = T.HEIGHT - T.RAIL_W / 2 - b - PIN_H
    ys_n = contacts(max(T.NMOS_Y0, bot_y1 + b + e - c), T.NMOS_Y1)
    ys_p = contacts(T.PMOS_Y0, min(T.PMOS_Y1, top_y0 - b - e + c))
    sy0, sy1 = strip_y(ys_n, ys_p)
    if sy0 < bot_y1 + b - 1e-9 or sy1 > top_y0 - b + 1e-9:
        raise ValueError(f"{NAME}: the TG columns' strips closer than M1.b to the SB or M lane")

    # x plan. Select column: pads Gat.b/2 from the side; A0's Activ Cnt.e right of the select contacts.
    x_sel = gb / 2 + d
    fm = max(f, (2 * gb + L - a) / 2)                   # M column: the S step and Gat.b each side of it
    tg = columns(x_sel + a + R["Cnt.e"] + c, ((f, fm), (fm, f)), L)
    x_a0, x_m, x_a1 = tg.cols
    (g0x0, g0x1), (g1x0, g1x1) = tg.gates
    x_r = x_a1 + a + b                                  # SB's second contact, M1.b right of A1's strip
    x_n = x_r + a + b                                   # n1, M1.b right of it
    # The output stage's drain column lies as far right of n1 as plx_buf_1 puts it (Cnt.f, Gat.d at the step).
    x_d = x_n + a + f + L + max(f, c + gd) + a + f + L + f
    out = inverter(x_d + a / 2, fingers=1, length=L)
    first = input_stage(out, WN1, WP1, L)
    if abs(first.drain - x_n) > 1e-9:
        raise ValueError(f"{NAME}: the restoring stage's n1 column at {first.drain}, not {x_n}")
    check_fit(NAME, tg.ax0, out.ax1, SITES)

    # Gap runners: S's lower runner Gat.d above the NMOS Activ, its upper one Gat.b above gate 0's NMOS end; SB's
    # runner from gate 1's PMOS half Gat.b above S's lower runner.
    lo = (T.NMOS_Y1 + gd, T.NMOS_Y1 + gd + L)
    up = (N_END + gb, N_END + gb + L)
    sb_run = (lo[1] + gb, lo[1] + gb + L)
    step = (g0x1 + gb, g0x1 + gb + L)
    if max(up[1], sb_run[1]) > T.PMOS_Y0 - gd + 1e-9 or sb_run[0] > P_END + 1e-9:
        raise ValueError(f"{NAME}: the gap does not hold the select runners")
    if step[1] + gb > g1x0 + 1e-9:
        raise ValueError(f"{NAME}: the S step closer than Gat.b to gate 1")
    bar = (T.NMOS_Y0 - gd - L, T.NMOS_Y0 - gd)          # SB under A0's NMOS
    top = (T.PMOS_Y1 + gd, T.PMOS_Y1 + gd + L)          # S over A0's PMOS
    if bar[0] > T.NMOS_Y0 - R["Gat.c"] + 1e-9 or top[1] < T.PMOS_Y1 + R["Gat.c"] - 1e-9:
        raise ValueError(f"{NAME}: the runners past the Activ do not cover the gate end caps")
    r_y0 = T.PMOS_Y0 - R["Cnt.e"] - a                   # SB's gap contact, Cnt.e under the PMOS band
    if not gap_contact_ok(r_y0) or r_y0 - d > sb_run[0] + 1e-9:
        raise ValueError(f"{NAME}: SB's gap contact does not fit on its runner")

    psd_band(cell, SITES)
    draw_columns(cell, tg, ys_n, ys_p)

    # SB: gate 0's NMOS half, the bar under A0's Activ, the contact at the select column in the SB lane; gate 1's
    # PMOS half, its gap runner and contact at the SB column.
    rect(cell, "GatPoly", g0x0, bar[0], g0x1, N_END)
    rect(cell, "GatPoly", x_sel - d, bar[0], g0x1, bar[1])
    poly_contact(cell, x_sel, bot_y0)
    rect(cell, "GatPoly", g1x0, sb_run[0], g1x1, T.PMOS_Y1 + R["Gat.c"])
    rect(cell, "GatPoly", g1x0, sb_run[0], x_r + a + d, sb_run[1])
    poly_contact(cell, x_r, r_y0)
    pin(cell, "SB", x_sel - e, bot_y0, x_r + a, bot_y1)
    rect(cell, "Metal1", x_r, bot_y0, x_r + a, r_y0 + a + e)

    # S: gate 0's PMOS half from the upper runner to the bar over A0's Activ and the contact beside it; the Z
    # through the gap to gate 1's NMOS half.
    rect(cell, "GatPoly", g0x0, up[0], g0x1, top[1])
    rect(cell, "GatPoly", x_sel - d, top[0], g0x1, top[1])
    poly_contact(cell, x_sel, top_y0)
    rect(cell, "GatPoly", g0x0, up[0], step[1], up[1])
    rect(cell, "GatPoly", step[0], lo[0], step[1], up[1])
    rect(cell, "GatPoly", step[0], lo[0], g1x1, lo[1])
    rect(cell, "GatPoly", g1x0, T.NMOS_Y0 - R["Gat.c"], g1x1, lo[1])
    s_m = via_span(TRACK_S * s)
    s_x1 = max(s_m[1], area_end(x_sel - e, PIN_H))
    if s_x1 + b > x_m + 1e-9:
        raise ValueError(f"{NAME}: pin S closer than M1.b to M's strip")
    pin(cell, "S", x_sel - e, top_y0, s_x1, top_y0 + PIN_H)

    # Data pins and M's strip up to the M lane.
    a0_m, a1_m = via_span(TRACK_A0 * s), via_span(TRACK_A1 * s)
    pin(cell, "A0", min(x_a0, a0_m[0]), sy0, max(x_a0 + a, a0_m[1]), sy1)
    rect(cell, "Metal1", x_m, sy0, x_m + a, top_y0 + PIN_H)
    rect(cell, "Metal1", x_a1, sy0, x_a1 + a, sy1)
    a1_y0 = r_y0 + a + e + b                            # the widened part above SB's column
    if a1_m[1] + b > x_n + 1e-9 or a1_m[0] < x_m + a + b - 1e-9:
        raise ValueError(f"{NAME}: pin A1's Via1 pad meets a neighbouring column")
    pin(cell, "A1", min(x_a1, a1_m[0]), a1_y0, max(x_a1 + a, a1_m[1]), sy1)

    # Restoring stage: the output stage draws pin X over the output gate above n1's bar (a Via1 on its track,
    # M1.b from the source column), the X strip joins the drains.
    x_m0, x_m1 = via_span(TRACK_X * s)
    if x_m0 < out.sources[0] + a + b - 1e-9 or x_m1 > SITES * s - b / 2 + 1e-9:
        raise ValueError(f"{NAME}: pin X's Via1 pad meets the output source column or the cell side")
    xy0 = out.py0 + a + e + b
    out = replace(out, strip=(x_m0, xy0, max(out.drain + a, x_m1), out.strip[3]))
    draw_inverter(cell, out, "X")
    rect(cell, "Metal1", out.drain, out.ys_n[0] - e, out.drain + a, out.strip[3])
    _restoring_stage(cell, out, first, x_m)
    return cell
