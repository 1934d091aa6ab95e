"""plx_tap: well and substrate ties under the rails (the template's tap policy: tapless cells between taps).

Each tie is an Activ strip the full cell width, centred on its rail, with one Cont at the centre of each site:
taps side by side, or in mirrored rows at any site offset, then share Activ and never place two contacts
closer than a site. Substrate tie: P+ (pSD enclosing it by pSD.c1) under VSS. NWell tie: N+ under VDD,
inside the NWell band, which reaches NW.e past the cell sides.
"""
from plaxel.cells.draw import frame, rect, cont
from plaxel.rules import RULES as R
from plaxel import template as T

NAME = "plx_tap"
SITES = 2
PINS = ["VDD", "VSS"]
KIND = "tap"
FUNCTIONS = {}
KIT_NEAREST = None


def _tie(cell, yc: float, w: float) -> None:
    a = R["Cnt.a"]
    rect(cell, "Activ", 0, yc - T.TIE_H / 2, w, yc + T.TIE_H / 2)
    for k in range(SITES):
        cont(cell, (k + 0.5) * T.SITE - a / 2, yc - a / 2)


def draw():
    cell = frame(NAME, SITES)
    w = SITES * T.SITE
    _tie(cell, 0.0, w)
    rect(cell, "pSD", -R["pSD.c1"], -T.TIE_PSD, w + R["pSD.c1"], T.TIE_PSD)
    _tie(cell, T.HEIGHT, w)
    return cell
