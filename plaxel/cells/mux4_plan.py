"""The plan of plx_mux4_1: x and y of its chains, gates, poly runners, contacts and Metal1 lanes, each derived
from a named kit rule. Computation only; plaxel.cells.plx_mux4_1 draws it, and its docstring states the plan
in words.
"""
import math
from dataclasses import dataclass

from plaxel.cells.draw import contacts, input_stage, inverter
from plaxel.rules import RULES as R
from plaxel import template as T

A, C, F, D = R["Cnt.a"], R["Cnt.c"], R["Cnt.f"], R["Cnt.d"]
L = R["Gat.a"]                                       # drawn gate length and width of every poly runner
E = R["M1.c1"]                                       # Metal1 end cap over a Cont
B = R["M1.b"]
GB, GC, GD = R["Gat.b"], R["Gat.c"], R["Gat.d"]
PIN_H = T.VIA1 + 2 * R["V1.c"]                       # a Metal1 lane that holds a Via1 with V1.c above and below
VIA_X = T.VIA1 / 2 + R["V1.c1"]                      # half the x extent of a Via1 with V1.c1 end caps

# ---- y plan -------------------------------------------------------------------------------------------------
# Poly runners in the gap: GL joins NMOS gate ends (Gat.d above the NMOS Activ), GU joins PMOS gate ends.
GL = (T.NMOS_Y1 + GD, T.NMOS_Y1 + GD + L)                                        # 1.19 .. 1.32
GU = (T.PMOS_Y0 - GD - L, T.PMOS_Y0 - GD)                                        # 1.54 .. 1.67
N_END = T.NMOS_Y1 + GC                               # a split NMOS gate ends Gat.c above its Activ (under GL's top)
P_END = T.PMOS_Y0 - GC                               # a split PMOS gate ends Gat.c below its Activ: 1.56
# A gap contact (on GL) keeps Cnt.e from the NMOS Activ; its pad starts at GL's lower edge.
GAP_Y = T.NMOS_Y1 + R["Cnt.e"]                                                   # 1.26
# The top lane: pins and poly contacts under the VDD rail, M1.b below it (the buffers' input row).
TOP = (T.HEIGHT - T.RAIL_W / 2 - B - PIN_H, T.HEIGHT - T.RAIL_W / 2 - B)       # 2.82 .. 3.03
TOP_PAD = (TOP[0] - D, TOP[0] + A + D)               # GatPoly pad of a top contact: 2.75 .. 3.05
# The poly runner over the PMOS: Gat.d below the NWell tie Activ that a tap of the mirrored row puts under VDD.
RUN = (T.HEIGHT - T.TIE_H / 2 - GD - L, T.HEIGHT - T.TIE_H / 2 - GD)           # 3.01 .. 3.14
# A PMOS that the runner passes over ends its gate Gat.b below the runner; its Activ Gat.c below that. The same
# top also keeps Cnt.e under a top contact (2.68 would do), so one narrowed top serves both.
P_LOW = RUN[0] - GB - GC                                                         # 2.65: PMOS W 0.91
# Metal1 data lanes: RA M1.b under the top lane; BOT over the NMOS band, M1.b under the upper NMOS contact row
# (a column that BOT passes keeps that row only), so it runs 0.35 um from the VSS rail rather than M1.b.
RA = (TOP[0] - B - R["M1.a"], TOP[0] - B)                                        # 2.48 .. 2.64
YS_N = tuple(contacts(T.NMOS_Y0, T.NMOS_Y1))                                     # 0.55, 0.89
YS_N_BOT = YS_N[-1:]                                                             # 0.89
BOT = (YS_N_BOT[0] - E - B - R["M1.a"], YS_N_BOT[0] - E - B)                     # 0.50 .. 0.66
if BOT[0] < T.RAIL_W / 2 + B - 1e-9:
    raise ValueError("plx_mux4_1: the lower lane is closer than M1.b to the VSS rail")
# Contact rows: both of a band, or only those M1.b (with end cap) clear of a lane that passes the column.
YS_P_TOP = tuple(contacts(T.PMOS_Y0, min(P_LOW, TOP[0] - B - E + C)))           # 1.81, 2.42, under TOP
YS_P_RA = tuple(contacts(T.PMOS_Y0, RA[0] - B - E + C))                          # 1.95, under RA

if GU[0] - GL[1] < GB - 1e-9 or P_END - N_END < GB - 1e-9:
    raise ValueError("plx_mux4_1: the gap does not hold two runners Gat.b apart")
if TOP_PAD[1] < RUN[0] + 1e-9 or TOP_PAD[1] > RUN[1] + 1e-9:
    raise ValueError("plx_mux4_1: a top contact pad does not join the runner, or passes it towards the tap")

# A column that a select crosses in the gap: the riser keeps Gat.b from the left gate's PMOS end and from the
# right gate's NMOS end, so the two gates stand Gat.b + L + Gat.b apart (Cnt.f would need only 0.38).
CROSS = GB + L + GB                                                              # 0.49


@dataclass(frozen=True)
class Pair:
    """Two transmission gates on one Activ: columns c0 | gate 0 | c1 | gate 1 | c2. The middle column is
    CROSS wide, with a crossing riser (x0, x1) Gat.b right of gate 0. x of a column is its contacts' left edge."""
    cols: tuple
    gates: tuple
    riser: tuple
    ax0: float
    ax1: float


def _on_grid(*xs) -> tuple:
    return tuple(T.snap(round(x / R["grid"]) * R["grid"]) for x in xs)


def pair(ax0: float) -> Pair:
    c0 = ax0 + C
    g0 = _on_grid(c0 + A + F, c0 + A + F + L)
    g1 = _on_grid(g0[1] + CROSS, g0[1] + CROSS + L)
    c1 = g0[1] + (CROSS - A) / 2                     # the middle contacts centred between the gates
    c2 = g1[1] + F
    return Pair(_on_grid(c0, c1, c2), (g0, g1), _on_grid(g0[1] + GB, g0[1] + GB + L), *_on_grid(ax0, c2 + A + C))


@dataclass(frozen=True)
class Plan:
    riser_l: tuple           # S0's riser at the left end
    left: Pair               # A3 | g3 | M23 | g2 | A2
    s0b_x: float             # S0B's gap contact and its Metal1 column up to the top lane
    right: Pair              # A0 | g0 | M01 | g1 | A1
    riser_s1b: tuple
    mid: Pair                # M01' | g4 | M | g5 | M23'
    riser_s1: tuple
    out: object              # the restoring stage, plaxel.cells.draw Stage and InputStage
    first: object
    sites: int
    k_s0: float              # left edges of the top contacts
    k_p1: float
    k_s1b: float
    k_s1: float
    steps: tuple             # x where the PMOS Activ steps between P_LOW and the full band (see the cell)


def _riser(x0: float) -> tuple:
    return _on_grid(x0, x0 + L)


def plan(sites_max: int) -> Plan:
    """Place everything left to right at its least distance; the output's drain on the first Metal2 track where
    the restoring stage clears S1's riser."""
    riser_l = _riser(GB / 2)                         # Gat.b/2 from the cell side
    left = pair(riser_l[1] + GD)
    s0b_x = _on_grid(left.cols[2] + A + B)[0]        # M1.b right of A2's strip
    right = pair(s0b_x + A + B - C)                  # A0's strip M1.b right of S0B's column
    riser_s1b = _riser(right.ax1 + GD)
    mid = pair(riser_s1b[1] + GD)
    riser_s1 = _riser(mid.ax1 + GD)
    k = 1
    while True:
        out = inverter(k * T.SITE, fingers=1, length=L)
        first = input_stage(out, 0.50, 0.94, L)
        if first.ax0 >= riser_s1[1] + GD - 1e-9:
            break
        k += 1
    sites = next(n for n in range(1, sites_max + 1)
                 if out.ax1 <= n * T.SITE - max(R["Act.b"] / 2, R["pSD.c"]) + 1e-9)
    g3, g1, g4, g5 = left.gates[0], right.gates[1], mid.gates[0], mid.gates[1]
    # Steps: Act.c beside a full-band gate (g2, g0, g4 on both sides), which also keeps a narrowed gate's end
    # Gat.d from the full Activ.
    act_c = R["Act.c"]
    steps = _on_grid(left.gates[1][0] - act_c, right.gates[0][1] + act_c, g4[0] - act_c, g4[1] + act_c)
    k_s0, k_p1, k_s1b, k_s1 = _on_grid(
        riser_l[0] + D,                              # S0's pad starts at its riser
        (g1[0] + g1[1] - A) / 2,                     # p1's contact centred over its gate
        steps[2] - R["Cnt.e"] - A,                   # S1B's: Cnt.e left of the step at M01', its pad over the riser
        riser_s1[1] - D - A)                         # S1's pad ends at its riser
    if not (k_s1b - D <= riser_s1b[0] + 1e-9 and riser_s1b[1] <= k_s1b + A + D + 1e-9):
        raise ValueError("plx_mux4_1: S1B's pad does not cover its riser")
    for pad_x1, gate_x0 in ((k_s0 + A + D, g3[0]), (k_s1b + A + D, g4[0])):
        if pad_x1 + GB > gate_x0 + 1e-9:
            raise ValueError("plx_mux4_1: a top pad is closer than Gat.b to the PMOS gate right of it")
    if k_p1 - D - GB < right.gates[0][1] - 1e-9 or k_s1b - D - GB < k_p1 + A + D - 1e-9:
        raise ValueError("plx_mux4_1: p1's pad is closer than Gat.b to RUN or to S1B's pad")
    if k_s1 - D - GB < g5[1] - 1e-9:
        raise ValueError("plx_mux4_1: S1's pad is closer than Gat.b to gate g5")
    if steps[1] > k_p1 - R["Cnt.e"] + 1e-9 or steps[0] < g3[1] + GD - 1e-9 or steps[3] > g5[0] - GD + 1e-9:
        raise ValueError("plx_mux4_1: a PMOS step is too close to a narrowed gate or to p1's contact")
    return Plan(riser_l, left, s0b_x, right, riser_s1b, mid, riser_s1, out, first, sites,
                k_s0, k_p1, k_s1b, k_s1, steps)


def area_start(x1: float, h: float) -> float:
    """Left end, on the grid, of a Metal1 bar of height h ending at x1 that meets M1.d."""
    g = R["grid"]
    return T.snap(math.floor((x1 - R["M1.d"] / h) / g + 1e-6) * g)


def track_for(lo: float, hi: float, want: float, used: set, half: float) -> float:
    """The free Metal2 track x = k * SITE nearest to `want` whose Via1 pad (+-half) lies inside lo .. hi."""
    ks = [k for k in range(1, 100) if lo - 1e-9 <= k * T.SITE - half and k * T.SITE + half <= hi + 1e-9
          and round(k * T.SITE, 4) not in used]
    if not ks:
        raise ValueError(f"plx_mux4_1: no free Metal2 track for a pin in {lo:.3f} .. {hi:.3f}")
    return round(min(ks, key=lambda k: (abs(k * T.SITE - want), k)) * T.SITE, 4)
