"""plx_inv_1: inverter, 3 sites, one vertical GatPoly gate; tapless (its wells are tied by plx_tap).

x plan: the drain contact sits on the Metal2 track x = 2*SITE so that pin Y takes a Via1 there; the gate,
source contact and Activ follow from Cnt.f and Cnt.c. Pin A is a Metal1 bar over the poly contact, reaching
the track x = SITE, M1.b clear of Y.
"""
from plaxel.cells.draw import frame, rect, cont, pin
from plaxel.rules import RULES as R
from plaxel import template as T

NAME = "plx_inv_1"
SITES = 3
PINS = ["A", "Y", "VDD", "VSS"]
KIND = "logic"
FUNCTIONS = {"Y": "!A"}
KIT_NEAREST = "sg13g2_inv_1"
L = R["Gat.a"]                         # 0.13, drawn gate length


def _contacts(y0: float, y1: float) -> list[float]:
    """Lower edges of as many contacts as fit in an Activ span y0..y1 (Cnt.c, Cnt.b), spread evenly."""
    a, b, c = R["Cnt.a"], R["Cnt.b"], R["Cnt.c"]
    lo, hi = y0 + c, y1 - c - a
    n = int((hi - lo) / (a + b) + 1e-9) + 1
    step = (hi - lo) / (n - 1) if n > 1 else 0
    return [T.snap(round((lo + i * step) / R["grid"]) * R["grid"]) for i in range(n)]


def draw():
    cell = frame(NAME, SITES)
    a, c, f = R["Cnt.a"], R["Cnt.c"], R["Cnt.f"]
    xd = 2 * T.SITE - a / 2                     # drain contact, centred on the Metal2 track
    gx1 = xd - f                                # gate right edge (Cnt.f)
    gx0 = gx1 - L
    xs = gx0 - f - a                            # source contact (Cnt.f)
    ax0, ax1 = xs - c, xd + a + c               # Activ (Cnt.c)

    # Activ of both devices and the pSD band of the PMOS (flush with the cell sides).
    rect(cell, "Activ", ax0, T.NMOS_Y0, ax1, T.NMOS_Y1)
    rect(cell, "Activ", ax0, T.PMOS_Y0, ax1, T.PMOS_Y1)
    rect(cell, "pSD", 0, T.PSD_Y0, SITES * T.SITE, T.PSD_Y1)

    # Gate: GatPoly over both Activs with Gat.c end caps.
    rect(cell, "GatPoly", gx0, T.NMOS_Y0 - R["Gat.c"], gx1, T.PMOS_Y1 + R["Gat.c"])

    # Source and drain contacts, and their Metal1 (M1.c beside, M1.c1 end caps).
    ys_n = _contacts(T.NMOS_Y0, T.NMOS_Y1)
    ys_p = _contacts(T.PMOS_Y0, T.PMOS_Y1)
    for y in ys_n + ys_p:
        cont(cell, xs, y)
        cont(cell, xd, y)
    e = R["M1.c1"]
    rect(cell, "Metal1", xs, 0, xs + a, ys_n[-1] + a + e)                   # NMOS source to VSS
    rect(cell, "Metal1", xs, ys_p[0] - e, xs + a, T.HEIGHT)                 # PMOS source to VDD

    # Pin Y: drains joined; wide enough for a Via1 at x = 2*SITE (V1.c).
    yx0 = 2 * T.SITE - T.VIA1 / 2 - R["V1.c"]
    pin(cell, "Y", yx0, ys_n[0] - e, 4 * T.SITE - yx0, ys_p[-1] + a + e)

    # Pin A: poly contact midway between the Activs, its Metal1 bar M1.b clear of Y.
    px1 = yx0 - R["M1.b"]
    py0 = (T.NMOS_Y1 + T.PMOS_Y0) / 2 - a / 2
    cont(cell, px1 - a, py0)
    d = R["Cnt.d"]
    rect(cell, "GatPoly", px1 - a - d, py0 - d, gx1, py0 + a + d)
    pin(cell, "A", ax0, py0 - e, px1, py0 + a + e)
    return cell
