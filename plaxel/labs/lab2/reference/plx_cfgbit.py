"""plx_cfgbit: configuration bit, a cross-coupled inverter pair with a differential write port; 7 sites;
tapless (its wells are tied by plx_tap).

Topology (schematics/plx_cfgbit.cdl): storage nodes Q and QB, each the output of one inverter of the pair and
a pin of the cell, so Q and QB drive the two gates of a transmission gate (the routing switch of lab 3) with
no extra stage. The write port is two access NMOS, D to Q and DB to QB, gated by WE; D and DB are driven
complementary (an eFPGA configuration column drives a bit line pair). A differential NMOS write pulls the
high node low through an access device whichever value is written, so the write never relies on an NMOS
passing a 1. With WE low the pair holds its value whatever D and DB do.

Sizing (L = Gat.a for all six devices):
- Access and pull-down NMOS: the template's full NMOS band, 0.64 um.
- Pull-up PMOS: 0.42 um. The write pulls a high node low through the access NMOS in series with the driver's
  NMOS against this PMOS; a narrow PMOS keeps that ratio large at the slow corner. It is also the device that
  restores a high node after an n-hit, so it is not narrower than needed. The charge-injection bench on this
  schematic, each output on one plx_inv_1 (`python -m plaxel.seu.qcrit --no-report`, whose netlists default
  to the schematics, at commit 357c17c), gave a least critical charge (a high node, n-hit) of 28.7 fC at
  mos_tt 1.20 V 25 C and 19.8 fC at mos_ss 1.08 V 125 C, above the kit's sg13g2_dlhq_1 (15.7 / 10.8 fC on its
  schematic, same run); the extracted cell's figures are in reports/seu_plx_cfgbit.md. plx_inv_1 drivers
  wrote both values at both corners (plaxel.signoff.storage).

x plan, left to right (contact columns c0..c4): DB | WE | QB | Q-gate | VSS/VDD | QB-gate | Q | WE | D.
The access devices are NMOS only; the PMOS pair sits under the storage gates. The cross-coupling is made in
the gap between the Activ bands: the Q-gate's poly contact and Metal1 bar to Q run below the QB-gate's bar
to QB (they cross each other's gates in Metal1 over GatPoly), and the PMOS band starts higher than the
template's (a narrow device) to leave the gap two contact rows. The two WE gates are joined by GatPoly over
the top of the PMOS pair, where pin WE takes its poly contact under the VDD rail.
"""
import math

from plaxel.cells.draw import check_fit, cont, contacts, frame, pin, psd_band, rect
from plaxel.rules import RULES as R
from plaxel import template as T

NAME = "plx_cfgbit"
SITES = 7
PINS = ["D", "DB", "WE", "Q", "QB", "VDD", "VSS"]
KIND = "latch"
FUNCTIONS = {"Q": "IQ", "QB": "IQN"}
LATCH = {"enable": "WE", "data_in": "D"}      # the Liberty latch group; written while WE is high
COMPLEMENTS = {"DB": "D"}                     # DB is driven as the complement of D
STORAGE_NODES = ("Q", "QB")                   # nets of the schematic that hold the bit (pins here)
KIT_NEAREST = "sg13g2_dlhq_1"
L = R["Gat.a"]                                # 0.13, drawn gate length
W_N = 0.64                                    # access and pull-down NMOS (the template's NMOS band)
W_P = 0.42                                    # pull-up PMOS


TRACK_QB, TRACK_Q = 2, 5                      # the storage pins' drain columns on Metal2 tracks x = k * SITE
TRACK_DB, TRACK_WE, TRACK_D = 1, 3, 6         # Via1 tracks of the other pins
# The PMOS pair starts this far above the template's PMOS band: the gap between the bands then holds two rows
# of poly contacts (Cnt.e from each Activ) whose Metal1 bars keep M1.b apart and from the VDD contact above.
PMOS_Y0 = 1.92


def _via_pad(track: float) -> tuple[float, float]:
    """x extent of Metal1 that holds a Via1 on a Metal2 track with V1.c each side."""
    return track - T.VIA1 / 2 - R["V1.c"], track + T.VIA1 / 2 + R["V1.c"]


def draw():
    cell = frame(NAME, SITES)
    a, c, f, d, e, b = R["Cnt.a"], R["Cnt.c"], R["Cnt.f"], R["Cnt.d"], R["M1.c1"], R["M1.b"]
    g, s = R["grid"], T.SITE

    # x plan: the storage drains centred on their tracks; each WE gate Gat.d clear of the PMOS Activ (so that
    # its poly rises past the pair), the outer contact columns Cnt.f beyond the WE gates.
    x_qb, x_q = TRACK_QB * s - a / 2, TRACK_Q * s - a / 2          # QB and Q drain contact columns
    g_q = (x_qb + a + f, x_qb + a + f + L)                          # gate of MN2/MP1 (net Q)
    g_qb = (x_q - f - L, x_q - f)                                   # gate of MN1/MP0 (net QB)
    p_x0, p_x1 = x_qb - c, x_q + a + c                              # PMOS Activ
    g_we = ((p_x0 - R["Gat.d"] - L, p_x0 - R["Gat.d"]), (p_x1 + R["Gat.d"], p_x1 + R["Gat.d"] + L))
    x_db, x_d = g_we[0][0] - f - a, g_we[1][1] + f                   # DB and D contact columns
    n_x0, n_x1 = x_db - c, x_d + a + c                              # NMOS Activ
    check_fit(NAME, n_x0, n_x1, SITES)
    x_vss = round((g_q[1] + g_qb[0] - a) / 2 / g) * g               # VSS contact, midway between the gates

    # y plan: NMOS in the template's band; the PMOS pair narrow and higher (PMOS_Y0); pin WE's poly contact
    # under the VDD rail as the buffers' input (M1.b from the rail).
    n_y0, n_y1 = T.NMOS_Y0, T.NMOS_Y1
    p_y0, p_y1 = PMOS_Y0, PMOS_Y0 + W_P
    if n_y1 - n_y0 + 1e-9 < W_N:
        raise ValueError(f"{NAME}: NMOS band narrower than {W_N}")
    pin_h = T.VIA1 + 2 * R["V1.c"]
    we_y0 = T.HEIGHT - T.RAIL_W / 2 - b - pin_h                      # WE contact and pin, lower edge
    k1_y0 = n_y1 + R["Cnt.e"]                                       # Q-gate contact, Cnt.e above the NMOS
    k2_y0 = k1_y0 + a + b                                           # QB-gate contact, its bar M1.b above
    if k2_y0 + a + R["Cnt.e"] > p_y0 + 1e-9 or k2_y0 + a + b > p_y0 + c - e + 1e-9:
        raise ValueError(f"{NAME}: the gap below PMOS_Y0 = {p_y0} does not hold two contact rows")
    gate_top = p_y1 + R["Gat.c"]
    if gate_top + R["Gat.b"] > we_y0 - d + 1e-9:
        raise ValueError(f"{NAME}: the PMOS gates reach within Gat.b of the WE poly")

    # Activ, pSD, gates.
    rect(cell, "Activ", n_x0, n_y0, n_x1, n_y1)
    rect(cell, "Activ", p_x0, p_y0, p_x1, p_y1)
    psd_band(cell, SITES)
    bot = n_y0 - R["Gat.c"]
    for gx0, gx1 in (g_q, g_qb):
        rect(cell, "GatPoly", gx0, bot, gx1, gate_top)
    we_bar = (we_y0 - d, we_y0 - d + L)                             # WE poly across the top of the pair
    for gx0, gx1 in g_we:
        rect(cell, "GatPoly", gx0, bot, gx1, we_bar[1])
    rect(cell, "GatPoly", g_we[0][0], we_bar[0], g_we[1][1], we_bar[1])

    # Contacts on Activ: two rows on every NMOS column but VSS (one, low, so that the Q bar passes above it);
    # one row on the PMOS columns.
    ys_n, ys_p = contacts(n_y0, n_y1), contacts(p_y0, p_y1)
    for x in (x_db, x_qb, x_q, x_d):
        for y in ys_n:
            cont(cell, x, y)
    cont(cell, x_vss, ys_n[0])
    we_pad = (TRACK_WE * s - T.VIA1 / 2 - R["V1.c1"], TRACK_WE * s + T.VIA1 / 2 + R["V1.c1"])  # a short pin
    x_vdd = we_pad[1] + b                                           # VDD column M1.b right of pin WE
    if x_vdd + a + f > g_qb[0] + 1e-9:
        raise ValueError(f"{NAME}: the VDD contact does not fit between pin WE and the QB gate")
    for x in (x_qb, x_vdd, x_q):
        for y in ys_p:
            cont(cell, x, y)
    rect(cell, "Metal1", x_vss, 0, x_vss + a, ys_n[0] + a + e)                  # VSS to the rail
    rect(cell, "Metal1", x_vdd, ys_p[0] - e, x_vdd + a, T.HEIGHT)               # VDD to the rail

    # Storage pins: each drain column's strip, wide enough for a Via1 on its track.
    strip_y = (ys_n[0] - e, ys_p[-1] + a + e)
    qb_m, q_m = _via_pad(TRACK_QB * s), _via_pad(TRACK_Q * s)
    pin(cell, "QB", qb_m[0], strip_y[0], qb_m[1], strip_y[1])
    pin(cell, "Q", q_m[0], strip_y[0], q_m[1], strip_y[1])

    # Cross-coupling: each gate's poly contact M1.b (and an end cap) clear of the other node's strip.
    k1_x0 = qb_m[1] + b + e                                         # on the Q gate; bar right to Q
    k2_x1 = q_m[0] - b - e                                          # on the QB gate; bar left to QB
    for kx0, ky0, gate in ((k1_x0, k1_y0, g_q), (k2_x1 - a, k2_y0, g_qb)):
        cont(cell, kx0, ky0)
        rect(cell, "GatPoly", min(kx0 - d, gate[0]), ky0 - d, max(kx0 + a + d, gate[1]), ky0 + a + d)
    rect(cell, "Metal1", k1_x0 - e, k1_y0, q_m[1], k1_y0 + a)
    rect(cell, "Metal1", qb_m[0], k2_y0, k2_x1 + e, k2_y0 + a)

    # Write port: DB and D pins over their contact columns, each reaching its Via1 track.
    for name, x, track in (("DB", x_db, TRACK_DB), ("D", x_d, TRACK_D)):
        m = _via_pad(track * s)
        pin(cell, name, min(x, m[0]), ys_n[0] - e, max(x + a, m[1]), ys_n[-1] + a + e)

    # Pin WE: a poly contact on the WE bar, the pin over it (end cap above, M1.d area).
    kx = TRACK_WE * s - a / 2
    cont(cell, kx, we_y0)
    rect(cell, "GatPoly", kx - d, we_y0 - d, kx + a + d, we_y0 + a + d)
    x0 = min(we_pad[0], math.floor((we_pad[1] - R["M1.d"] / pin_h) / g + 1e-9) * g)
    pin(cell, "WE", x0, we_y0, we_pad[1], we_y0 + pin_h)
    return cell
