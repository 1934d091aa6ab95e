"""The Liberty entry of a latch cell (KIND "latch": plx_cfgbit), written from its CellData and intent.

A latch cell states its pins by role (latch_roles): LATCH {enable, data_in}, COMPLEMENTS (an input always
driven as the complement of the data input, with the same edge), FUNCTIONS {Q: "IQ", QB: "IQN"}. Its entry:
- leakage_power per state (latch_states, `when` over D, DB, WE, Q) and cell_leakage_power their mean;
- the data input and its complement: capacitance (the greatest of rise and fall), max_transition, and a
  setup_falling and a hold_falling timing group against the enable, each with rise_constraint (the
  constrained pin rising) and fall_constraint on the constraint template (constraint_index: the kit's
  2nd and 4th slew points, as related pin x constrained pin transition);
- the enable: clock : true, capacitance, max_transition;
- each output: max_capacitance, a rising_edge arc from the enable and combinational arcs from the data input
  and its complement, each with the four NLDM tables and its measured timing_sense;
- latch (IQ,IQN) { enable; data_in; }.
"""
from __future__ import annotations

from dataclasses import dataclass

from plaxel import CheckError
from plaxel.cells import CELLS, inputs, outputs
from plaxel.figures import greatest, mean
from plaxel.views.liberty import (CONSTRAINT_TABLES, CONSTRAINT_TYPES, TABLES, CellData, KitFacts, _row, fmt,
                                  pin_order, table_lines, when_of)

SENSES = ("positive_unate", "negative_unate", "non_unate")


@dataclass(frozen=True)
class Roles:
    enable: str
    data: str
    comp: str
    q: str
    qb: str


def latch_roles(cell: str) -> Roles:
    """The pins of a latch cell by role, from its intent (KIND, LATCH, COMPLEMENTS, FUNCTIONS)."""
    mod = CELLS.get(cell)
    if mod is None:
        raise CheckError(f"unknown cell {cell}")
    if mod.KIND != "latch":
        raise CheckError(f"{cell} is not a latch (KIND {mod.KIND!r})")
    latch = getattr(mod, "LATCH", None) or {}
    enable, data = latch.get("enable"), latch.get("data_in")
    comps = [p for p, of in (getattr(mod, "COMPLEMENTS", None) or {}).items() if of == data]
    q = [p for p, f in mod.FUNCTIONS.items() if f == "IQ"]
    qb = [p for p, f in mod.FUNCTIONS.items() if f == "IQN"]
    if not enable or not data or len(comps) != 1 or len(q) != 1 or len(qb) != 1:
        raise CheckError(f"{cell}: a latch needs LATCH enable and data_in, one complement of the data input in "
                         f"COMPLEMENTS and outputs IQ and IQN; found {latch}, {comps}, {mod.FUNCTIONS}")
    r = Roles(enable, data, comps[0], q[0], qb[0])
    if sorted(inputs(cell)) != sorted((enable, data, r.comp)) or sorted(outputs(cell)) != sorted((r.q, r.qb)):
        raise CheckError(f"{cell}: pins {inputs(cell)} -> {outputs(cell)} do not match its latch roles {r}")
    return r


def latch_states(cell: str) -> list[dict[str, int]]:
    """The leakage states: WE low with D in {0, 1} and the stored Q in {0, 1}; WE high with D in {0, 1} and
    Q = D. DB = !D (and QB = !Q) throughout."""
    r = latch_roles(cell)
    rows = [(0, d, q) for d in (0, 1) for q in (0, 1)] + [(1, d, d) for d in (0, 1)]
    return [{r.data: d, r.comp: 1 - d, r.enable: we, r.q: q} for we, d, q in rows]


def state_when(cell: str, state: dict[str, int]) -> str:
    """`when` of a state over D, DB, WE, Q in the cell's pin order, e.g. D&!DB&!WE&Q."""
    r = latch_roles(cell)
    pins = [p for p in CELLS[cell].PINS if p in (r.data, r.comp, r.enable, r.q)]
    return when_of(pins, [state[p] for p in pins])


def constraint_index(facts: KitFacts) -> list[float]:
    """The constraint tables' slews: the kit's index_1 2nd and 4th points (0.0966 and 0.3294 ns at typ)."""
    if len(facts.kit_index_1) < 4:
        raise CheckError(f"the kit's slew index has {len(facts.kit_index_1)} points; the constraint tables take "
                         "its 2nd and 4th")
    return [facts.kit_index_1[1], facts.kit_index_1[3]]


def constraint_template(facts: KitFacts) -> str:
    n = len(constraint_index(facts))
    return f"constraint_{n}x{n}"


def constraint_template_lines(facts: KitFacts) -> list[str]:
    idx = _row(constraint_index(facts))
    return [f"  lu_table_template ({constraint_template(facts)}) {{",
            "    variable_1 : related_pin_transition;", "    variable_2 : constrained_pin_transition;",
            f"    index_1 ({idx});", f"    index_2 ({idx});", "  }"]


def _input_lines(d: CellData, pin: str, facts: KitFacts, clock: bool) -> list[str]:
    if pin not in d.cap:
        raise CheckError(f"{d.name}: no capacitance measured for input {pin}")
    cr, cf = d.cap[pin]
    return (["      direction : input;", "      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
            + (["      clock : true;"] if clock else [])
            + [f"      capacitance : {fmt(greatest((cr, cf)))};", f"      rise_capacitance : {fmt(cr)};",
               f"      fall_capacitance : {fmt(cf)};", f"      max_transition : {fmt(greatest(facts.index_1))};"])


def _constraint_lines(d: CellData, pin: str, enable: str, facts: KitFacts) -> list[str]:
    tmpl, idx = constraint_template(facts), constraint_index(facts)
    L = []
    for ttype in CONSTRAINT_TYPES:
        tabs = d.constraints.get((pin, ttype))
        if not tabs or any(n not in tabs for n in CONSTRAINT_TABLES):
            raise CheckError(f"{d.name}/{pin}: no {ttype} rise_constraint and fall_constraint against {enable}")
        L += ["      timing () {", f'        related_pin : "{enable}";', f"        timing_type : {ttype};"]
        for n in CONSTRAINT_TABLES:
            t = tabs[n]
            if t.index_1 != idx or t.index_2 != idx:
                raise CheckError(f"{d.name}/{pin} {ttype} {n}: indices {t.index_1} x {t.index_2}, the constraint "
                                 f"template's are {idx}")
            t.check(f"{d.name}/{pin} {ttype} {n}")
            L += table_lines(n, tmpl, t)
        L.append("      }")
    return L


def _output_lines(d: CellData, pin: str, func: str, r: Roles, tmpl: str, facts: KitFacts) -> list[str]:
    L = ["      direction : output;", "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
         f'      function : "{func}";', f"      max_capacitance : {fmt(greatest(facts.index_2))};"]
    for rel in (r.enable, r.data, r.comp):
        tabs = d.tables.get((pin, rel))
        if not tabs or any(n not in tabs for n in TABLES):
            raise CheckError(f"{d.name}/{pin}: no delay and transition tables from {rel}")
        sense = d.senses.get((pin, rel))
        if sense not in SENSES:
            raise CheckError(f"{d.name}/{pin}: no measured timing_sense from {rel}")
        ttype = "rising_edge" if rel == r.enable else "combinational"
        L += ["      timing () {", f'        related_pin : "{rel}";', f"        timing_sense : {sense};",
              f"        timing_type : {ttype};"]
        for n in TABLES:
            L += table_lines(n, tmpl, tabs[n])
        L.append("      }")
    extra = sorted(rel for (out, rel) in d.tables if out == pin and rel not in (r.enable, r.data, r.comp))
    if extra:
        raise CheckError(f"{d.name}/{pin}: arcs from {extra}, which is no pin of the latch's")
    return L


def latch_cell_lines(d: CellData, tmpl: str, facts: KitFacts) -> list[str]:
    """The cell group of a latch cell; CheckError on any figure or group its entry needs that d lacks."""
    r = latch_roles(d.name)
    funcs = CELLS[d.name].FUNCTIONS
    wants = {state_when(d.name, s) for s in latch_states(d.name)}
    if set(d.leakage) != wants:
        raise CheckError(f"{d.name}: leakage states {sorted(d.leakage)}, expected {sorted(wants)}")
    L = [f"  cell ({d.name}) {{", f"    area : {fmt(d.area)};",
         f"    cell_leakage_power : {fmt(mean(d.leakage.values()))};"]
    for when in sorted(d.leakage):
        L += ["    leakage_power () {", f'      when : "{when}";', f"      value : {fmt(d.leakage[when])};", "    }"]
    L += ["    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : VDD;", "    }",
          "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : VSS;", "    }"]
    for pin in pin_order(d.name):
        L.append(f"    pin ({pin}) {{")
        if pin in (r.data, r.comp):
            L += _input_lines(d, pin, facts, clock=False) + _constraint_lines(d, pin, r.enable, facts)
        elif pin == r.enable:
            L += _input_lines(d, pin, facts, clock=True)
        else:
            L += _output_lines(d, pin, funcs[pin], r, tmpl, facts)
        L.append("    }")
    L += ["    latch (IQ,IQN) {", f'      enable : "{r.enable}";', f'      data_in : "{r.data}";', "    }", "  }"]
    return L
