"""plx_tiehi: constant 1 on HI through a device; 3 sites, one vertical GatPoly gate; tapless (plx_tap ties its wells).

Topology (two devices on one gate net, named X here):
- MP0, the output device: PMOS, source VDD, drain HI, gate X. HI reaches VDD only through its channel, so the
  gate of a logic input tied to HI never sits on a rail wire (a supply surge then meets a transistor's
  resistance and the output diffusion, not a thin gate oxide straight on the rail).
- MN0, the holding device: NMOS diode (gate and drain both on X, source VSS). Only leakage flows into X, so X
  settles near VSS (ngspice on the Magic netlist, wells on the rails: 84 mV at mos_tt 1.20 V 25 C, 14 mV at
  mos_ss 1.08 V 125 C) and MP0 is fully on. No gate of the cell sits on a rail, and X has one stable level
  (no cross-coupled pair that could start in the wrong state).
plx_tielo is the mirror image (plaxel/cells/plx_tielo.py): an NMOS output device to VSS held on by a PMOS diode.

Sizing: the output device takes the template's full Activ band (PMOS W = template PMOS_W, the widest on the
template, so HI has the least resistance to VDD against coupling from neighbouring wires); the holding device
carries leakage only, so it takes the narrowest Activ that holds one Cont (Cnt.a + 2 Cnt.c), which also keeps
its leakage and capacitance small. L = Gat.a for both. Width: 3 sites, the least for a contacted vertical gate
on the template (docs/template.md); 4.84 um2, 0.67 of the kit's sg13g2_tiehi (7.26 um2 in its typical Liberty).

x plan as plx_inv_1 (plaxel.cells.draw.inverter): source contacts on the left, the gate, drain contacts centred
on the Metal2 track x = 2*SITE. The gate's poly contact sits midway between the Activ bands in the drain
column, so one Metal1 column joins the holding device's drain to the gate; the output pin (Metal1, wide enough
for a Via1 with V1.c at x = 2*SITE) covers the output device's drain contacts in the same column, M1.b apart.
"""
from plaxel.cells.draw import check_fit, cont, contacts, frame, inverter, pin, psd_band, rect
from plaxel.rules import RULES as R
from plaxel import template as T

NAME = "plx_tiehi"
SITES = 3
PINS = ["HI", "VDD", "VSS"]
KIND = "tie"
FUNCTIONS = {"HI": "1"}
KIT_NEAREST = "sg13g2_tiehi"
L = R["Gat.a"]                                          # 0.13, drawn gate length
HOLD_W = R["Cnt.a"] + 2 * R["Cnt.c"]                    # 0.30, one contact
OUT_W = {"n": T.NMOS_W, "p": T.PMOS_W}                  # full template bands


def draw_tie(name: str, out_pin: str, high: bool):
    """A tie cell: output device (PMOS to VDD when high, else NMOS to VSS) on a gate held by a diode of the
    other type, both in the drain column at x = 2*SITE."""
    cell = frame(name, SITES)
    a, d, e = R["Cnt.a"], R["Cnt.d"], R["M1.c1"]
    st = inverter(2 * T.SITE, fingers=1, length=L)     # the x plan of plx_inv_1: source, gate, drain on the track
    check_fit(name, st.ax0, st.ax1, SITES)
    ((gx0, gx1),), (xs,), xd = st.gates, st.sources, st.drain

    # Activ bands: each device's Activ touches the gap between the bands, where the poly contact sits.
    if high:
        n_y = (T.NMOS_Y1 - HOLD_W, T.NMOS_Y1)              # holding NMOS diode
        p_y = (T.PMOS_Y0, T.PMOS_Y0 + OUT_W["p"])          # output PMOS, the full band
    else:
        n_y = (T.NMOS_Y1 - OUT_W["n"], T.NMOS_Y1)          # output NMOS, the full band
        p_y = (T.PMOS_Y0, T.PMOS_Y0 + HOLD_W)              # holding PMOS diode
    rect(cell, "Activ", st.ax0, n_y[0], st.ax1, n_y[1])
    rect(cell, "Activ", st.ax0, p_y[0], st.ax1, p_y[1])
    psd_band(cell, SITES)

    # Gate: GatPoly over both Activs with Gat.c end caps.
    rect(cell, "GatPoly", gx0, n_y[0] - R["Gat.c"], gx1, p_y[1] + R["Gat.c"])

    # Source and drain contacts; sources to their rails on Metal1 (M1.c1 end caps).
    ys_n, ys_p = contacts(*n_y), contacts(*p_y)
    for y in ys_n + ys_p:
        cont(cell, xs, y)
        cont(cell, xd, y)
    rect(cell, "Metal1", xs, 0, xs + a, ys_n[-1] + a + e)                    # NMOS source to VSS
    rect(cell, "Metal1", xs, ys_p[0] - e, xs + a, T.HEIGHT)                  # PMOS source to VDD

    # Poly contact midway between the Activs (Cnt.e both ways) in the drain column, its pad (Cnt.d) reaching
    # left over the gate.
    py0 = st.py0
    cont(cell, xd, py0)
    rect(cell, "GatPoly", gx0, py0 - d, xd + a + d, py0 + a + d)

    # The holding diode's drain joined to the gate (one Metal1 column), and the output pin: the x span of the
    # inverter's output strip (a Via1 at the track with V1.c), over the output device's drain contacts.
    px0, px1 = st.strip[0], st.strip[2]
    if high:
        rect(cell, "Metal1", xd, ys_n[0] - e, xd + a, py0 + a + e)
        pin(cell, out_pin, px0, ys_p[0] - e, px1, ys_p[-1] + a + e)
    else:
        rect(cell, "Metal1", xd, py0 - e, xd + a, ys_p[-1] + a + e)
        pin(cell, out_pin, px0, ys_n[0] - e, px1, ys_n[-1] + a + e)
    return cell


def draw():
    return draw_tie(NAME, "HI", high=True)
