"""Drawing helpers shared by the cells: rectangles on kit layers, pins, rails, wells, boundary, and the
device plans of the logic cells (an inverter stage of one or two gate fingers, a buffer's input stage).

A plan (Stage, InputStage) holds the x and y figures of a stage, each derived from a kit rule; draw_* draws
it. Cells compute a plan, may read its figures, then draw it, so that a cell's own module shows what it adds.
"""
import math
from dataclasses import dataclass

import gdstk

from plaxel.kit import LAYERS
from plaxel.rules import RULES as R
from plaxel import template as T


def rect(cell: gdstk.Cell, layer: str, x0: float, y0: float, x1: float, y1: float) -> None:
    lay, dt = LAYERS[layer]
    x0, y0, x1, y1 = (T.snap(v) for v in (x0, y0, x1, y1))
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"empty {layer} rectangle {x0},{y0},{x1},{y1}")
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay, datatype=dt))


def cont(cell: gdstk.Cell, x0: float, y0: float) -> None:
    """One Cont of Cnt.a square with its lower-left corner at (x0, y0)."""
    rect(cell, "Cont", x0, y0, x0 + R["Cnt.a"], y0 + R["Cnt.a"])


def contacts(y0: float, y1: float) -> list[float]:
    """Lower edges of as many contacts as fit in an Activ span y0..y1 (Cnt.c, Cnt.b), spread evenly on the grid."""
    a, b, c = R["Cnt.a"], R["Cnt.b"], R["Cnt.c"]
    lo, hi = y0 + c, y1 - c - a
    n = int((hi - lo) / (a + b) + 1e-9) + 1
    if n == 1:
        return [T.snap(round((lo + hi) / 2 / R["grid"]) * R["grid"])]          # one contact, centred
    step = (hi - lo) / (n - 1)
    return [T.snap(round((lo + i * step) / R["grid"]) * R["grid"]) for i in range(n)]


def pin(cell: gdstk.Cell, name: str, x0: float, y0: float, x1: float, y1: float) -> None:
    """A Metal1 pin: drawing and pin purpose, and a label on Metal1 text (the only one the kit's LVS reads)."""
    rect(cell, "Metal1", x0, y0, x1, y1)
    rect(cell, "Metal1.pin", x0, y0, x1, y1)
    lay, dt = LAYERS["Metal1.text"]
    at = [round((u + v) / 2 / R["grid"]) * R["grid"] for u, v in ((x0, x1), (y0, y1))]
    cell.add(gdstk.Label(name, (T.snap(at[0]), T.snap(at[1])), layer=lay, texttype=dt))


def frame(name: str, sites: int) -> gdstk.Cell:
    """A new cell with its boundary, both rails as pins and the NWell band of the template."""
    cell = gdstk.Cell(name)
    w = sites * T.SITE
    rect(cell, "prBoundary", 0, 0, w, T.HEIGHT)
    h = T.RAIL_W / 2
    pin(cell, "VSS", 0, -h, w, h)
    pin(cell, "VDD", 0, T.HEIGHT - h, w, T.HEIGHT + h)
    rect(cell, "NWell", -T.NWELL_X_EXT, T.NWELL_Y0, w + T.NWELL_X_EXT, T.NWELL_Y1)
    return cell


def psd_band(cell: gdstk.Cell, sites: int) -> None:
    """The PMOS pSD band of the template, flush with the cell sides."""
    rect(cell, "pSD", 0, T.PSD_Y0, sites * T.SITE, T.PSD_Y1)


def gate_contact(cell: gdstk.Cell, x0: float, y0: float, gx1: float) -> None:
    """A Cont on GatPoly at (x0, y0), its pad (Cnt.d all round) reaching right to gx1, the right edge of the
    gate (or the rightmost of the gates) it joins."""
    a, d = R["Cnt.a"], R["Cnt.d"]
    cont(cell, x0, y0)
    rect(cell, "GatPoly", x0 - d, y0 - d, gx1, y0 + a + d)


def check_fit(name: str, ax0: float, ax1: float, sites: int) -> None:
    """Activ keeps Act.b/2 from each cell side (so that any two abutted cells keep Act.b) and pSD.c from the
    sides where the PMOS pSD band ends at a row end."""
    m = max(R["Act.b"] / 2, R["pSD.c"])
    if ax0 < m - 1e-9 or ax1 > sites * T.SITE - m + 1e-9:
        raise ValueError(f"{name}: Activ {ax0:.3f}..{ax1:.3f} keeps less than {m} um from the sides of "
                         f"{sites} sites")


@dataclass(frozen=True)
class Stage:
    """An inverter stage in the template's Activ bands: its drain contacts centred on a Metal2 track, one
    gate finger left of the drain, a second one right of it when fingers == 2, a source column beyond each
    gate (to the rails). x of a contact or gate is its left edge; gates are (x0, x1)."""
    track: float
    drain: float
    gates: tuple
    sources: tuple
    ax0: float                   # Activ, both bands
    ax1: float
    gate_y: tuple                # GatPoly of every finger, y0..y1 (Gat.c end caps)
    ys_n: tuple                  # contact rows (lower edges) in the NMOS and PMOS bands
    ys_p: tuple
    strip: tuple                 # the output's Metal1 strip x0, y0, x1, y1 (both drains; a Via1 at the track)
    py0: float                   # lower edge of the input's poly contact row, midway between the bands

    @property
    def input_x1(self) -> float:
        """Right end of the input's Metal1 bar: M1.b clear of the output strip."""
        return self.strip[0] - R["M1.b"]


def inverter(track: float, fingers: int, length: float) -> Stage:
    """The plan of an inverter stage whose drain sits on the Metal2 track x = track (Cnt.f, Cnt.c, V1.c)."""
    if fingers not in (1, 2):
        raise ValueError(f"an inverter stage has one or two gate fingers, not {fingers}")
    a, c, f, e = R["Cnt.a"], R["Cnt.c"], R["Cnt.f"], R["M1.c1"]
    xd = track - a / 2                          # drain contact, centred on the Metal2 track
    gx1 = xd - f                                # left gate (Cnt.f)
    gx0 = gx1 - length
    gates, sources = [(gx0, gx1)], [gx0 - f - a]
    if fingers == 2:                            # right gate and source, the mirror image about the track
        rx0 = xd + a + f
        gates.append((rx0, rx0 + length))
        sources.append(rx0 + length + f)
    ax0, ax1 = sources[0] - c, max(xd, sources[-1]) + a + c
    ys_n, ys_p = contacts(T.NMOS_Y0, T.NMOS_Y1), contacts(T.PMOS_Y0, T.PMOS_Y1)
    yx0 = track - T.VIA1 / 2 - R["V1.c"]
    strip = (yx0, ys_n[0] - e, 2 * track - yx0, ys_p[-1] + a + e)
    return Stage(track, xd, tuple(gates), tuple(sources), ax0, ax1,
                 (T.NMOS_Y0 - R["Gat.c"], T.PMOS_Y1 + R["Gat.c"]), tuple(ys_n), tuple(ys_p), strip,
                 (T.NMOS_Y1 + T.PMOS_Y0) / 2 - a / 2)


def draw_inverter(cell: gdstk.Cell, st: Stage, out: str) -> None:
    """Activ of both bands, the gate fingers, source and drain contacts, sources to the rails (M1.c1 end caps),
    and the output pin: the strip joining the drains."""
    a, e = R["Cnt.a"], R["M1.c1"]
    rect(cell, "Activ", st.ax0, T.NMOS_Y0, st.ax1, T.NMOS_Y1)
    rect(cell, "Activ", st.ax0, T.PMOS_Y0, st.ax1, T.PMOS_Y1)
    for gx0, gx1 in st.gates:
        rect(cell, "GatPoly", gx0, st.gate_y[0], gx1, st.gate_y[1])
    for y in st.ys_n + st.ys_p:
        for x in st.sources + (st.drain,):
            cont(cell, x, y)
    for xs in st.sources:
        rect(cell, "Metal1", xs, 0, xs + a, st.ys_n[-1] + a + e)                  # NMOS source to VSS
        rect(cell, "Metal1", xs, st.ys_p[0] - e, xs + a, T.HEIGHT)                # PMOS source to VDD
    pin(cell, out, *st.strip)


@dataclass(frozen=True)
class InputStage:
    """A buffer's input stage left of an output Stage, sharing its left source column (one Activ per band).

    Its Activ is narrower than the bands where wn or wp is: the NMOS part keeps the bands' inner edge
    (NMOS_Y1), the PMOS part too (PMOS_Y0), and the output stage's Activ starts at the step (x = step).
    Above its PMOS, under the VDD rail, sit the input's poly contact and pin: that is what frees a 4-site
    buffer from a second poly contact row between the bands."""
    wn: float
    wp: float
    gate: tuple                  # (x0, x1)
    drain: float                 # x of the internal node's contact column
    ax0: float
    step: float
    gate_y: tuple
    ys_n: tuple
    ys_p: tuple
    in_y0: float                 # lower edge of the input's poly contact and of its pin
    pin_h: float                 # height of the input pin: a Via1 with V1.c above and below


def input_stage(st: Stage, wn: float, wp: float, length: float) -> InputStage:
    """The plan of a buffer's input stage for the output stage st (Gat.d from the step, Cnt.f, Cnt.c, Cnt.e)."""
    a, c, f, d, e = R["Cnt.a"], R["Cnt.c"], R["Cnt.f"], R["Cnt.d"], R["M1.c1"]
    xs = st.sources[0]
    step = st.ax0                               # the output stage's Activ edge, Cnt.c left of its source contacts
    gx1 = min(xs - f, step - R["Gat.d"])
    gx0 = gx1 - length
    xn = gx0 - f - a
    pin_h = T.VIA1 + 2 * R["V1.c"]
    # The input pin's top keeps M1.b from the VDD rail; its poly contact sits at the pin's lower edge.
    in_y0 = T.HEIGHT - T.RAIL_W / 2 - R["M1.b"] - pin_h
    tol = 1e-9
    if not (a + 2 * c <= wn <= T.NMOS_W + tol and a + 2 * c <= wp <= in_y0 - R["Cnt.e"] - T.PMOS_Y0 + tol):
        raise ValueError(f"input stage W {wn}/{wp} outside one contact .. the room under the input contact")
    # The internal node's PMOS contacts stay M1.b (with their end cap) below the input pin.
    ys_p = contacts(T.PMOS_Y0, min(T.PMOS_Y0 + wp, in_y0 - R["M1.b"] - e + c))
    return InputStage(wn, wp, (gx0, gx1), xn, xn - c, step,
                      (T.NMOS_Y1 - wn - R["Gat.c"], in_y0 + a + d),
                      tuple(contacts(T.NMOS_Y1 - wn, T.NMOS_Y1)), tuple(ys_p), in_y0, pin_h)


def draw_input_stage(cell: gdstk.Cell, st: Stage, ist: InputStage, inp: str) -> None:
    """The input stage (draw_input_devices), its input pin over its poly contact (a Via1 at the Metal2 track
    x = SITE, M1.d area) and the internal node's bar to the output stage's poly contact between the bands."""
    g = R["grid"]
    kx = draw_input_devices(cell, st, ist)
    # The pin's Metal1 ends M1.c1 right of the input contact (an end cap at the pin's lower right corner).
    x1 = max(kx + R["Cnt.a"] + R["M1.c1"], T.SITE + T.VIA1 / 2 + R["V1.c1"])
    x0 = min(T.SITE - T.VIA1 / 2 - R["V1.c1"], math.floor((x1 - R["M1.d"] / ist.pin_h) / g + 1e-9) * g)
    if x1 + R["M1.b"] > st.sources[0] + 1e-9:
        raise ValueError("input pin closer than M1.b to the output stage's source column")
    pin(cell, inp, x0, ist.in_y0, x1, ist.in_y0 + ist.pin_h)


def draw_input_devices(cell: gdstk.Cell, st: Stage, ist: InputStage, ys_p: tuple | None = None,
                       px1: float | None = None) -> float:
    """A buffer's input stage without its pin (also the multiplexers' restoring stage): Activ, gate, the internal
    node's drain column (its PMOS contacts at ys_p, ist.ys_p unless given), the input's poly contact on a pad that
    ends at the gate's right edge (Gat.d from the output stage's Activ), and the internal node's bar to the output
    stage's poly contact between the bands, ending at px1 (st.input_x1 unless given: M1.b clear of the output
    strip), Gat.b clear of the input gate. Returns x of the input contact."""
    a, d, e = R["Cnt.a"], R["Cnt.d"], R["M1.c1"]
    ys_p = ist.ys_p if ys_p is None else ys_p
    rect(cell, "Activ", ist.ax0, T.NMOS_Y1 - ist.wn, ist.step, T.NMOS_Y1)
    rect(cell, "Activ", ist.ax0, T.PMOS_Y0, ist.step, T.PMOS_Y0 + ist.wp)
    rect(cell, "GatPoly", ist.gate[0], ist.gate_y[0], ist.gate[1], ist.gate_y[1])
    for y in tuple(ist.ys_n) + tuple(ys_p):
        cont(cell, ist.drain, y)
    rect(cell, "Metal1", ist.drain, ist.ys_n[0] - e, ist.drain + a, ys_p[-1] + a + e)
    kx = ist.gate[1] - a - d - e
    gate_contact(cell, kx, ist.in_y0, ist.gate[1])
    px1 = st.input_x1 if px1 is None else px1
    if px1 - a - d < ist.gate[1] + R["Gat.b"] - 1e-9:
        raise ValueError("output stage's poly contact pad closer than Gat.b to the input gate")
    gate_contact(cell, px1 - a, st.py0, st.gates[-1][1])
    rect(cell, "Metal1", ist.drain, st.py0 - e, px1, st.py0 + a + e)
    return kx
