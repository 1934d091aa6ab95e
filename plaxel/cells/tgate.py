"""Transmission-gate plans shared by plx_tgsw and plx_mux2_1.

A transmission gate is an NMOS and a PMOS in parallel between two contact columns: one Activ spans both template
bands, and a gate column crosses it. Its two gates are separate nets (C and CB, S and SB), so each gate column is
split between the bands (an NMOS gate ends Gat.c above its Activ, the PMOS gate Gat.c below its own, Gat.b
apart) and each half reaches its poly contact by a runner of its own: in the gap between the bands, over the top
of the PMOS Activ (Gat.d above it) or under the NMOS Activ (Gat.d below it), to a pad beside the Activ.

A plan (Columns) holds x figures only; the cells draw their own gate halves and runners.
"""
import math
from dataclasses import dataclass

from plaxel.cells.draw import cont, rect
from plaxel.rules import RULES as R
from plaxel import template as T

PIN_H = T.VIA1 + 2 * R["V1.c"]          # a Metal1 pad that holds a Via1 with V1.c above and below


def via_span(track: float) -> tuple[float, float]:
    """x extent of Metal1 that holds a Via1 on the Metal2 track x = track with V1.c each side."""
    h = T.VIA1 / 2 + R["V1.c"]
    return T.snap(track - h), T.snap(track + h)


def area_end(x0: float, h: float) -> float:
    """Right end of a Metal1 bar of height h from x0 that meets M1.d, on the grid."""
    g = R["grid"]
    return T.snap(math.ceil((x0 + R["M1.d"] / h) / g - 1e-6) * g)


def poly_contact(cell, x0: float, y0: float) -> None:
    """A Cont on GatPoly with its lower-left corner at (x0, y0), on a pad of Cnt.d all round."""
    a, d = R["Cnt.a"], R["Cnt.d"]
    cont(cell, x0, y0)
    rect(cell, "GatPoly", x0 - d, y0 - d, x0 + a + d, y0 + a + d)


def gap_contact_ok(y0: float) -> bool:
    """A poly contact at y0 keeps Cnt.e from both Activ bands (so from any Activ, whatever its x)."""
    return y0 >= T.NMOS_Y1 + R["Cnt.e"] - 1e-9 and y0 + R["Cnt.a"] <= T.PMOS_Y0 - R["Cnt.e"] + 1e-9


# Split gate ends in the gap: an NMOS gate ends Gat.c above its Activ, a PMOS gate Gat.c below its own.
N_END = T.NMOS_Y1 + R["Gat.c"]                                                   # 1.30
P_END = T.PMOS_Y0 - R["Gat.c"]                                                   # 1.56
if P_END - N_END < R["Gat.b"] - 1e-9:
    raise ValueError("split gates: the NMOS and PMOS gate ends are closer than Gat.b")


@dataclass(frozen=True)
class Columns:
    """Contact columns on one Activ spanning both bands, with a gate column between each pair. x of a column is
    its contacts' left edge; gates are (x0, x1)."""
    cols: tuple
    gates: tuple
    ax0: float
    ax1: float


def columns(x0: float, spaces: tuple, length: float) -> Columns:
    """Columns from x0; spaces[i] = (left, right): the space from gate i to the contacts on each side (>= Cnt.f).
    The Activ ends Cnt.c beyond the outer columns."""
    a, c, f = R["Cnt.a"], R["Cnt.c"], R["Cnt.f"]
    cols, gates = [x0], []
    for left, right in spaces:
        if min(left, right) < f - 1e-9:
            raise ValueError(f"gate closer than Cnt.f to a contact column: {left}, {right}")
        g0 = cols[-1] + a + left
        gates.append((T.snap(g0), T.snap(g0 + length)))
        cols.append(T.snap(g0 + length + right))
    return Columns(tuple(T.snap(x) for x in cols), tuple(gates), T.snap(x0 - c), T.snap(cols[-1] + a + c))


def draw_columns(cell, plan: Columns, ys_n, ys_p) -> None:
    """Activ of both bands across the plan, and a contact at every column on every row."""
    rect(cell, "Activ", plan.ax0, T.NMOS_Y0, plan.ax1, T.NMOS_Y1)
    rect(cell, "Activ", plan.ax0, T.PMOS_Y0, plan.ax1, T.PMOS_Y1)
    for x in plan.cols:
        for y in tuple(ys_n) + tuple(ys_p):
            cont(cell, x, y)


def strip_y(ys_n, ys_p) -> tuple[float, float]:
    """y extent of a column's Metal1 strip: its lowest NMOS to its highest PMOS contact, M1.c1 end caps."""
    return T.snap(ys_n[0] - R["M1.c1"]), T.snap(ys_p[-1] + R["Cnt.a"] + R["M1.c1"])
