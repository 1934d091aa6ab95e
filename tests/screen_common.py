"""Synthetic results of the decks of a cell of several inputs (plaxel.characterizer.multi, multi_read), both
rounds: the screening decks (table_jobs), the candidates the screening chooses (choose) and their table decks
(full_jobs). Every measurement is filled from a function of the point, so a test states which state is worst
where. Also the small tables and the stand-in driver shape that the tests of these cells share."""
import re

from conftest import REPO
from plaxel.corners import TYP
from plaxel.signoff import spice
from plaxel.views import liberty as L
from plaxel.characterizer import multi, multi_read
from plaxel.characterizer.shape import Shape

NAME = re.compile(r"([a-z]+\d?)([rf])(\d+)x(\d+)")


def fake_shape() -> Shape:
    pts = [(-0.9, 0.0), (-0.5, 0.2 - 0.4 / 3), (0.5, 0.8 + 0.4 / 3), (0.9, 1.0)]
    pts = [(t, min(max(u, 0.0), 1.0)) for t, u in pts]
    return Shape(pts, pts)


def small_facts(corner=TYP):
    """The kit's facts at a corner with 2 x 2 tables: slew indices 1 and 3, load indices 1 and 4 of its own."""
    f = L.kit_facts(corner)
    return L.KitFacts(f.path, f.attrs, f.cap_unit, f.kit_index_1, f.kit_index_2,
                      [f.kit_index_1[1], f.kit_index_1[3]], [f.kit_index_2[1], f.kit_index_2[4]])


def facts_of(n1: int, n2: int):
    """The kit's typ facts with the first n1 slews and n2 loads of its own indices."""
    f = L.kit_facts(TYP)
    return L.KitFacts(f.path, f.attrs, f.cap_unit, f.kit_index_1, f.kit_index_2,
                      list(f.kit_index_1[:n1]), list(f.kit_index_2[:n2]))


def staggered(m, kind, e, pos, i, j):
    """State pos's figure: base + pos ps at even points (i + j), base + (n - 1 - pos) ps at odd ones, so each
    state of an arc of two is the greater somewhere; a complement's 0.1 ps later, a fall 0.2 ps later."""
    n = len(m.ex.states)
    return (1e-10 * (1 + i + j) + 1e-12 * (pos if (i + j) % 2 == 0 else n - 1 - pos)
            + (1e-13 if kind.startswith("b") else 0.0) + (2e-13 if e == "f" else 0.0))


def fill(jobs, meta, value, garble=None):
    """Results of the decks: levels as each state's function states, charges of 1 fC, every delay and
    transition value(meta, kind, edge, state position, slew index, load index) (the pin-charge instance at
    load index 0). garble(meta, res) may change a deck's results in place."""
    v = TYP.vdd
    results = []
    for job, m in zip(jobs, meta):
        res = {}
        for name in job[3]:
            g = NAME.fullmatch(name)
            kind, e, k = g.group(1), g.group(2), int(g.group(3))
            j = m.jmap[int(g.group(4))] or 0
            st = m.ex.states[m.states[k]]
            if kind in ("v0", "v1"):
                lvl = {("v0", "r"): st.lo, ("v1", "r"): st.hi, ("v0", "f"): st.hi, ("v1", "f"): st.lo}[(kind, e)]
                res[name] = v * (lvl if lvl is not None else 0.5)
            elif kind.startswith("q"):
                res[name] = 1e-15
            else:
                res[name] = value(m, kind, e, m.states[k], m.i, j)
        if garble:
            garble(m, res)
        results.append(res)
    return results


def two_rounds(cell, facts, value=staggered, garble=None, garble2=None, chosen=None):
    """(meta, results, chosen) of both rounds; chosen replaces the screening's choice where given."""
    sub = spice.read_subckt(REPO / "schematics" / f"{cell}.cdl", cell)
    jobs, meta = multi.table_jobs(sub, cell, TYP, facts, fake_shape(), REPO / "build" / "unused")
    res = fill(jobs, meta, value, garble)
    picked = multi_read.choose(meta, res, facts)
    if chosen:
        picked = {**picked, **chosen}
    jobs2, meta2 = multi.full_jobs(sub, cell, TYP, facts, fake_shape(), REPO / "build" / "unused", picked)
    res2 = fill(jobs2, meta2, value, garble2)
    return meta + meta2, res + res2, picked
