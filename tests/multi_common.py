"""Shared by the tests of the cells of several inputs (plx_tgsw, plx_mux2_1, plx_mux4_1): synthetic CellData
written by the Liberty writer, with every entry distinct so that a table read from the wrong arc shows."""
import functools

from plaxel.cells import CELLS, inputs, outputs
from plaxel.views import liberty as L
from plaxel.views import states as ST

MULTI = sorted(c for c, m in CELLS.items() if m.KIND == "switch" or (m.KIND == "logic" and len(inputs(c)) > 1))
SWITCHES = sorted(c for c in MULTI if CELLS[c].KIND == "switch")
MUXES = sorted(c for c in MULTI if getattr(CELLS[c], "COMPLEMENTS", None) and CELLS[c].KIND == "logic")


@functools.lru_cache(maxsize=None)
def kit_facts(corner):
    """The kit's facts at a corner, read once."""
    return L.kit_facts(corner)


def table(facts, base: float) -> L.Table:
    return L.Table(list(facts.index_1), list(facts.index_2),
                   [[round(base + 0.01 * i + 0.0001 * j, 6) for j in range(len(facts.index_2))]
                    for i in range(len(facts.index_1))])


def sense_of_arc(cell: str, rel: str) -> str:
    """What the characterizer is expected to find: non_unate for a select and its complement, positive_unate
    for a data input (every cell here passes its data uninverted)."""
    return "non_unate" if rel in ST.complements(cell) or rel in ST.complements(cell).values() else "positive_unate"


def cell_data(cell: str, facts) -> L.CellData:
    d = L.CellData(cell, 10.0 + len(cell))
    ins = inputs(cell)
    d.leakage = {L.when_of(ins, [s[p] for p in ins]): 1.0 + k for k, s in enumerate(ST.legal_states(cell))}
    d.cap = {p: (0.001 + 0.0001 * k, 0.0012 + 0.0001 * k) for k, p in enumerate(ins)}
    for o in outputs(cell):
        for k, rel in enumerate(ST.related_pins(cell, o)):
            d.tables[(o, rel)] = {n: table(facts, 0.1 * (k + 1) + 0.01 * m) for m, n in enumerate(L.TABLES)}
            d.senses[(o, rel)] = sense_of_arc(cell, rel)
    return d


def multi_liberty(corner, cells=None) -> str:
    facts = kit_facts(corner)
    return L.liberty_text({c: cell_data(c, facts) for c in (cells or MULTI)}, corner, facts)
