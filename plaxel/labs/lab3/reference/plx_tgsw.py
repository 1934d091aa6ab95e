"""plx_tgsw: transmission-gate routing switch, driven by a configuration bit; 4 sites; tapless.

Topology (schematics/plx_tgsw.cdl): one NMOS (gate C) and one PMOS (gate CB) in parallel between A and Y.
C and CB are driven complementary, by a configuration bit's Q and QB (plx_cfgbit): C = 1 joins A and Y,
C = 0 isolates them. The switch conducts both ways; the library's views use it one way, A driving Y.

x plan, left to right: A's contact column, the gate column, Y's contact column (plaxel.cells.tgate.columns), then
the two gate contacts beside the Activ on the Metal2 track x = 3*SITE. Y's column ends M1.b left of that track's
Via1 pad; the gate and A's column follow by Cnt.f. Pins A and Y are their columns' strips, widened to hold a
Via1 on the tracks x = SITE and 2*SITE.

y plan: the gate column is split between the bands. The NMOS half (C) rises into the gap and runs right, under
Y's strip, to a poly contact midway between the bands (Cnt.e from both), where pin C takes it. The PMOS half (CB)
rises past its Activ and runs right over it (Gat.d above it) to a poly contact beside the Activ (Cnt.e), M1.b
under the VDD rail, where pin CB takes it as the buffers' input pin does. A 3-site switch has only the tracks
x = SITE and 2*SITE, which A's and Y's strips take across the gap, so pin C would have no track.

Sizing (L = Gat.a): both devices take the template's full bands, NMOS 0.64 um (two contacts a column) and PMOS
1.14 um (three), as the schematic has them.
"""
from plaxel.cells.draw import check_fit, contacts, frame, pin, psd_band, rect
from plaxel.cells.tgate import (P_END, PIN_H, area_end, columns, draw_columns, gap_contact_ok, poly_contact,
                                strip_y, via_span)
from plaxel.rules import RULES as R
from plaxel import template as T

NAME = "plx_tgsw"
SITES = 4
PINS = ["A", "C", "CB", "Y", "VDD", "VSS"]
KIND = "switch"
FUNCTIONS = {"Y": "A"}
THREE_STATE = {"Y": "!C"}                     # Y is not driven while C is 0
COMPLEMENTS = {"CB": "C"}                     # CB is driven as the complement of C
KIT_NEAREST = None                            # the kit has no transmission-gate cell
L = R["Gat.a"]                                # 0.13, drawn gate length
TRACK_A, TRACK_Y, TRACK_C = 1, 2, 3           # Via1 tracks x = k * SITE; CB shares C's track, above it


def draw():
    cell = frame(NAME, SITES)
    a, f, d, e, b = R["Cnt.a"], R["Cnt.f"], R["Cnt.d"], R["M1.c1"], R["M1.b"]
    s = T.SITE

    # x plan: Y's column M1.b left of the gate contacts' Via1 pad; the gate and A's column by Cnt.f.
    k0, k1 = via_span(TRACK_C * s)
    x_y = k0 - b - a
    tg = columns(x_y - 2 * f - L - a, ((f, f),), L)
    check_fit(NAME, tg.ax0, tg.ax1, SITES)
    x_a = tg.cols[0]
    g0, g1 = tg.gates[0]

    # y plan: full bands; pin CB (and its contact) M1.b under the VDD rail; pin C's contact midway in the gap.
    ys_n, ys_p = contacts(T.NMOS_Y0, T.NMOS_Y1), contacts(T.PMOS_Y0, T.PMOS_Y1)
    cb_y0 = T.HEIGHT - T.RAIL_W / 2 - b - PIN_H
    c_y0 = T.snap(round(((T.NMOS_Y1 + T.PMOS_Y0) / 2 - a / 2) / R["grid"]) * R["grid"])
    if not gap_contact_ok(c_y0):
        raise ValueError(f"{NAME}: C's poly contact is closer than Cnt.e to an Activ band")

    psd_band(cell, SITES)
    draw_columns(cell, tg, ys_n, ys_p)

    # Pins A and Y: the columns' strips, each widened to its Via1 pad.
    sy0, sy1 = strip_y(ys_n, ys_p)
    a_m, y_m = via_span(TRACK_A * s), via_span(TRACK_Y * s)
    a_x1, y_x0 = max(x_a + a, a_m[1]), min(x_y, y_m[0])
    if y_x0 - a_x1 < b - 1e-9:
        raise ValueError(f"{NAME}: A and Y strips closer than M1.b")
    pin(cell, "A", min(x_a, a_m[0]), sy0, a_x1, sy1)
    pin(cell, "Y", y_x0, sy0, max(x_y + a, y_m[1]), sy1)

    # C: the NMOS half rises to a runner in the gap (its top Gat.b below the PMOS half's end) that reaches the
    # poly contact centred on the track; the pin is a Metal1 pad over it, M1.c1 above and below, M1.d area.
    run_y1 = P_END - R["Gat.b"]
    run_y0 = run_y1 - L
    if run_y0 < T.NMOS_Y1 + R["Gat.d"] - 1e-9:
        raise ValueError(f"{NAME}: C's runner closer than Gat.d to the NMOS Activ")
    kx = T.snap(TRACK_C * s - a / 2)
    rect(cell, "GatPoly", g0, T.NMOS_Y0 - R["Gat.c"], g1, run_y1)
    rect(cell, "GatPoly", g0, run_y0, kx + a + d, run_y1)
    poly_contact(cell, kx, c_y0)
    h = a + 2 * e
    pin(cell, "C", k0, c_y0 - e, max(k1, area_end(k0, h)), c_y0 - e + h)

    # CB: the PMOS half rises Gat.d past its Activ and runs right to a poly contact Cnt.e beside the Activ and
    # M1.c1 inside the pin's left edge; the pin's lower edge is the contact's (as the buffers' input pin).
    top_y0 = T.PMOS_Y1 + R["Gat.d"]
    kx2 = max(tg.ax1 + R["Cnt.e"], k0 + e)
    if kx2 + a + d > SITES * s - R["Gat.b"] / 2 + 1e-9:
        raise ValueError(f"{NAME}: CB's poly pad closer than Gat.b/2 to the cell side")
    rect(cell, "GatPoly", g0, P_END, g1, top_y0 + L)
    rect(cell, "GatPoly", g0, top_y0, kx2 + a + d, top_y0 + L)
    poly_contact(cell, kx2, cb_y0)
    x1 = max(kx2 + a + e, k1, area_end(k0, PIN_H))
    if x1 > SITES * s - b / 2 + 1e-9:
        raise ValueError(f"{NAME}: pin CB closer than M1.b/2 to the cell side")
    pin(cell, "CB", k0, cb_y0, x1, cb_y0 + PIN_H)
    return cell
