"""plx_mux4_1: 4:1 routing multiplexer, a two-level tree of transmission gates with a restoring output stage;
15 sites; tapless.

Topology (schematics/plx_mux4_1.cdl): the first level passes A0 or A1 to M01 and A2 or A3 to M23 (S0 = 0 the
even input, S0 = 1 the odd one); the second level passes M01 (S1 = 0) or M23 (S1 = 1) to M; two inverters,
M to N to X. Each transmission gate passing while a select s is 1 has its NMOS gate on s and its PMOS gate
on s's complement. S0/S0B and S1/S1B are driven complementary, by two configuration bits (plx_cfgbit).

x plan, left to right (figures computed in plaxel.cells.mux4_plan): S0's riser | A3 g3 M23 g2 A2 | S0B's column |
A0 g0 M01 g1 A1 | S1B's riser | M01' g4 M g5 M23' | S1's riser | N g6 S g7 X, each at its least distance from
the last. Gate gk is the transmission gate of the schematic's MNk/MPk. Three Activ pairs (two gates around a
shared middle column) hold the six transmission gates; the restoring stage is plx_buf_1's (plaxel.cells.draw
inverter and input_stage), its drain X on the first Metal2 track where it clears S1's riser (x = 14*SITE). M01
and M23 each feed three gates and a contact column serves two, so each has a second column (M01', M23') in the
second-level pair. 15 sites leave 0.02 um between S1's riser and the restoring stage; 14 would need 0.46 um less.

Selects. Every gate is split between the bands; each half reaches its select along GatPoly (the selects are
static configuration signals, so the runners' resistance does not matter):
- GL (Gat.d above the NMOS Activ) joins NMOS gate ends, GU (Gat.d below the PMOS Activ) PMOS gate ends, Gat.b
  apart. A select crosses from a gate's PMOS half to the next gate's NMOS half (or the reverse) by a riser in
  the middle column between them, Gat.b from both split gate ends: the two gates stand Gat.b + Gat.a + Gat.b
  apart (0.49 um, where Cnt.f needs 0.38).
- Risers beside the Activ (Gat.d from it) lead from GL to a poly contact in the top lane (under the VDD rail, as
  plx_buf_1's input) or to RUN, a runner over the PMOS Activ Gat.d below the NWell tie that a tap of the
  mirrored row puts under VDD. A PMOS that RUN passes over ends Gat.b below it, so it is narrowed; that top also
  keeps Cnt.e under a top contact.
- S0: g3's NMOS half along GL to S0's riser and top contact (pin S0), RUN over g3 to g2's and g0's PMOS halves,
  g0's PMOS half crossing at M01 to g1's NMOS half.
- S0B: g2's and g0's NMOS halves joined by GL through a gap contact between the pairs, whose Metal1 column rises
  to the top lane (pin S0B); g3's PMOS half crossing at M23 to g2's NMOS half; g1's PMOS half up to a top
  contact on the same lane.
- S1: g5's NMOS half along GL to S1's riser and top contact (pin S1), RUN over g5 to g4's PMOS half.
- S1B: g4's NMOS half along GL to S1B's riser and top contact (pin S1B), and crossing at M to g5's PMOS half.

Data. A0..A3 are their columns' strips, each widened in the gap to a Via1 on its Metal2 track. The inner nodes
leave their pair on Metal1 lanes: M01 on RA (M1.b under the top lane) to M01'; M on RA to the restoring stage's
input contact above its PMOS (where plx_buf_1 has pin A); M23 on BOT (over the NMOS band, M1.b under its upper
contact row, 0.35 um from the VSS rail) to M23'. A column that a lane passes keeps only the contact row clear
of it (M1.b with the end cap).

y plan (um): NMOS 0.48..1.12, PMOS 1.74..2.88 (the template's bands); GL 1.19..1.32, gap contact 1.26..1.42,
GU 1.54..1.67; narrowed PMOS top 2.65; RA 2.48..2.64; top lane and contacts 2.82..3.03 (pads 2.75..3.05); RUN
3.01..3.14; BOT 0.50..0.66. The PMOS Activ steps between the narrowed top and the full band Act.c beside each
full gate (g2, g0, g4), and M01' keeps the narrowed top Cnt.e from S1B's contact.

Sizing (L = Gat.a): transmission-gate NMOS 0.64 um (the template's band), PMOS 1.14 um except the three that RUN
passes over or that carry a top contact: MP1, MP3, MP5 0.91 um (changed in the schematic from 1.14); A0's path
(MP0, MP4) keeps 1.14. Restoring stage plx_buf_1's: MN6 0.50 / MP6 0.94, MN7 0.64 / MP7 1.14 um.
"""
from plaxel.cells import mux4_plan as P
from plaxel.cells.draw import check_fit, cont, draw_input_devices, draw_inverter, frame, pin, psd_band, rect
from plaxel.rules import RULES as R
from plaxel import template as T

NAME = "plx_mux4_1"
SITES = 15
PINS = ["A0", "A1", "A2", "A3", "S0", "S0B", "S1", "S1B", "X", "VDD", "VSS"]
KIND = "logic"
FUNCTIONS = {"X": "(A0&!S0&!S1)|(A1&S0&!S1)|(A2&!S0&S1)|(A3&S0&S1)"}
COMPLEMENTS = {"S0B": "S0", "S1B": "S1"}      # each B select is driven as the complement of its select
KIT_NEAREST = "sg13g2_mux4_1"

A, D, E, B, L = P.A, P.D, P.E, P.B, P.L
N_BOT = T.NMOS_Y0 - R["Gat.c"]                 # NMOS gate end below its Activ


def _pmos(cell, x0, x1, full_from, full_to):
    """PMOS Activ of a pair: narrowed to P_LOW, full band between full_from and full_to."""
    rect(cell, "Activ", x0, T.PMOS_Y0, x1, P.P_LOW)
    if full_to > full_from:
        rect(cell, "Activ", full_from, T.PMOS_Y0, full_to, T.PMOS_Y1)


def _column(cell, x, ys_n, ys_p, y0=None, y1=None):
    """Contacts of a data column and its Metal1 strip (from y0 / to y1 where it joins a lane)."""
    for y in ys_n + ys_p:
        cont(cell, x, y)
    lo = ys_n[0] - E if y0 is None else y0
    hi = ys_p[-1] + A + E if y1 is None else y1
    rect(cell, "Metal1", x, lo, x + A, hi)
    return lo, hi


def _crossing(cell, p, left_p_end):
    """The select crossing in a pair's middle column: GU from the left gate's PMOS half to the riser, GL from
    the riser to the right gate's NMOS half (the reverse when left_p_end is False)."""
    (g0, g1), r = p.gates, p.riser
    rect(cell, "GatPoly", r[0], P.GL[0], r[1], P.GU[1])
    if left_p_end:
        rect(cell, "GatPoly", g0[0], P.GU[0], r[1], P.GU[1])
        rect(cell, "GatPoly", r[0], P.GL[0], g1[1], P.GL[1])
    else:
        rect(cell, "GatPoly", g0[0], P.GL[0], r[1], P.GL[1])
        rect(cell, "GatPoly", r[0], P.GU[0], g1[1], P.GU[1])


def _gate(cell, g, p_bot, p_top):
    """A split gate: NMOS half from its end Gat.c below the Activ to GL's top, PMOS half p_bot .. p_top."""
    rect(cell, "GatPoly", g[0], N_BOT, g[1], P.GL[1])
    rect(cell, "GatPoly", g[0], p_bot, g[1], p_top)


def _top_contact(cell, x0):
    cont(cell, x0, P.TOP[0])
    rect(cell, "GatPoly", x0 - D, P.TOP_PAD[0], x0 + A + D, P.TOP_PAD[1])


def _lane(cell, name, x0, x1, track, lo):
    """A pin on the top lane: x0 .. x1, widened to a Via1 with V1.c1 end caps on the track, and left (not past
    lo) to M1.d area."""
    x0, x1 = min(x0, track - P.VIA_X), max(x1, track + P.VIA_X)
    x0 = min(x0, P.area_start(x1, P.PIN_H))
    if x0 < lo - 1e-9:
        raise ValueError(f"{NAME}: pin {name} does not reach M1.d area between its neighbours")
    pin(cell, name, x0, P.TOP[0], x1, P.TOP[1])
    return x0, x1


def draw():
    p = P.plan(SITES)
    if p.sites != SITES:
        raise ValueError(f"{NAME}: the plan needs {p.sites} sites, SITES is {SITES}")
    cell = frame(NAME, SITES)
    left, right, mid, out, first = p.left, p.right, p.mid, p.out, p.first
    check_fit(NAME, left.ax0, out.ax1, SITES)
    (g3, g2), (g0, g1), (g4, g5) = left.gates, right.gates, mid.gates
    a3, m23, a2 = left.cols
    a0, m01, a1 = right.cols
    m01b, m, m23b = mid.cols

    # Activ: NMOS in the full band; PMOS narrowed except under g2, g0, g4 (steps Act.c beside them).
    for q in (left, right, mid):
        rect(cell, "Activ", q.ax0, T.NMOS_Y0, q.ax1, T.NMOS_Y1)
    _pmos(cell, left.ax0, left.ax1, p.steps[0], left.ax1)
    _pmos(cell, right.ax0, right.ax1, right.ax0, p.steps[1])
    _pmos(cell, mid.ax0, mid.ax1, p.steps[2], p.steps[3])
    psd_band(cell, SITES)

    # Gates (NMOS half to GL's top; PMOS half from GU or its end Gat.c below the Activ, up to RUN, a top pad,
    # or its end Gat.c above a narrowed Activ).
    p_end_low = P.P_LOW + R["Gat.c"]
    _gate(cell, g3, P.GU[0], p_end_low)                              # S0 / S0B (RUN passes)
    _gate(cell, g2, P.P_END, P.RUN[1])                               # S0B / S0
    _gate(cell, g0, P.GU[0], P.RUN[1])                               # S0B / S0
    _gate(cell, g1, P.P_END, P.TOP_PAD[1])                           # S0 / S0B (top contact)
    _gate(cell, g4, P.P_END, P.RUN[1])                               # S1B / S1
    _gate(cell, g5, P.GU[0], p_end_low)                              # S1 / S1B (RUN passes)
    _crossing(cell, left, True)                                      # S0B: g3's PMOS half to g2's NMOS half
    _crossing(cell, right, True)                                     # S0: g0's PMOS half to g1's NMOS half
    _crossing(cell, mid, False)                                      # S1B: g4's NMOS half to g5's PMOS half
    # GL runners: S0 from g3 to its riser; S0B from the M23 crossing through the gap contact to g0; S1B from its
    # riser to g4; S1 from g5 to its riser.
    rect(cell, "GatPoly", p.riser_l[0], P.GL[0], g3[1], P.GL[1])
    rect(cell, "GatPoly", left.riser[0], P.GL[0], g0[1], P.GL[1])
    rect(cell, "GatPoly", p.riser_s1b[0], P.GL[0], g4[1], P.GL[1])
    rect(cell, "GatPoly", g5[0], P.GL[0], p.riser_s1[1], P.GL[1])
    # Risers and RUN: S0's from its riser over g3 to g0; S1's from g4 over g5 to its riser.
    for (x0, x1), top in ((p.riser_l, P.RUN[1]), (p.riser_s1b, P.TOP_PAD[1]), (p.riser_s1, P.RUN[1])):
        rect(cell, "GatPoly", x0, P.GL[0], x1, top)
    rect(cell, "GatPoly", p.riser_l[0], P.RUN[0], g0[1], P.RUN[1])
    rect(cell, "GatPoly", g4[0], P.RUN[0], p.riser_s1[1], P.RUN[1])
    for k in (p.k_s0, p.k_p1, p.k_s1b, p.k_s1):
        _top_contact(cell, k)
    cont(cell, p.s0b_x, P.GAP_Y)                                     # S0B's gap contact on GL
    rect(cell, "GatPoly", p.s0b_x - D, P.GAP_Y - D, p.s0b_x + A + D, P.GAP_Y + A + D)

    # Data columns. BOT passes A2..M (M23 to M23'), RA passes A1 (M01 to M01') and M23' (M to the stage).
    n, nb, pt, pr = P.YS_N, P.YS_N_BOT, P.YS_P_TOP, P.YS_P_RA
    strips = {"A3": (a3, _column(cell, a3, n, pt)), "A2": (a2, _column(cell, a2, nb, pt)),
              "A0": (a0, _column(cell, a0, nb, pt)), "A1": (a1, _column(cell, a1, nb, pr))}
    _column(cell, m23, n, pt, y0=P.BOT[0])
    _column(cell, m01, nb, pt, y1=P.RA[1])
    _column(cell, m01b, nb, pt, y1=P.RA[1])
    _column(cell, m, nb, pt, y1=P.RA[1])
    _column(cell, m23b, n, pr, y0=P.BOT[0])
    rect(cell, "Metal1", m23, P.BOT[0], m23b + A, P.BOT[1])                # M23
    rect(cell, "Metal1", m01, P.RA[0], m01b + A, P.RA[1])                  # M01

    # Restoring stage: plx_buf_1's output stage, its input stage drawn here (M arrives on RA, not as a pin).
    # draw_input_devices draws it without the pin, the drain column's PMOS contacts M1.b under RA.
    draw_inverter(cell, out, "X")
    if abs(first.in_y0 - P.TOP[0]) > 1e-9:
        raise ValueError(f"{NAME}: the input stage's contact row is not the top lane")
    kx = draw_input_devices(cell, out, first, ys_p=pr)               # M's contact, as plx_buf_1's input

    # Pins. A0..A3: strips widened to a Via1 (V1.c each side, V1.c1 above and below) on a free track M1.b clear
    # of their neighbours, in the gap only: where the pin is wider than M1.e_w, it runs beside its neighbour for
    # less than M1.e_cr.
    h = T.VIA1 / 2 + R["V1.c"]
    pin_y = (T.snap((T.NMOS_Y1 + T.PMOS_Y0) / 2 - P.VIA_X), T.snap((T.NMOS_Y1 + T.PMOS_Y0) / 2 + P.VIA_X))
    used = {round(out.track, 4)}
    nbrs = {"A3": (B / 2, m23 - B), "A2": (m23 + A + B, p.s0b_x - B), "A0": (p.s0b_x + A + B, m01 - B),
            "A1": (m01 + A + B, m01b - B)}
    for name in ("A3", "A2", "A0", "A1"):
        x, (y0, y1) = strips[name]
        t = P.track_for(*nbrs[name], x + A / 2, used, h)
        used.add(t)
        pin(cell, name, min(x, t - h), pin_y[0], max(x + A, t + h), pin_y[1])
    # Top lane, left to right: S0, S0B (its gap column rises to it; it reaches g1's contact), S1B, S1, M.
    s0 = (p.k_s0 - E, p.k_s0 + A + E)
    s0b = (p.s0b_x, p.k_p1 + A + E)
    s1b = (p.k_s1b - E, p.k_s1b + A + E)
    s1 = (p.k_s1 - E, p.k_s1 + A + E)
    rect(cell, "Metal1", p.s0b_x, P.GAP_Y - E, p.s0b_x + A, P.TOP[1])
    lo = B / 2                                                       # Metal1 keeps M1.b/2 from the cell side
    for name, (x0, x1), hi in (("S0", s0, s0b[0] - B), ("S0B", s0b, s1b[0] - B), ("S1B", s1b, s1[0] - B),
                               ("S1", s1, kx - B)):
        t = P.track_for(lo, hi, (x0 + x1) / 2, used, P.VIA_X)
        used.add(t)
        lo = _lane(cell, name, x0, x1, t, lo)[1] + B                 # the next lane starts M1.b right of this one
    mv = lo                                                          # M rises from RA to the top lane
    rect(cell, "Metal1", mv, P.RA[0], mv + A, P.TOP[1])
    rect(cell, "Metal1", m, P.RA[0], mv + A, P.RA[1])
    rect(cell, "Metal1", mv, P.TOP[0], kx + A + E, P.TOP[1])
    return cell
