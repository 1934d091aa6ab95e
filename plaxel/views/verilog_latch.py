"""The Verilog model of a latch cell (a Liberty cell with a `latch` group), written from the Liberty file.

What the Liberty states and how the model says it:
- latch (IQ, IQN) { enable : "WE"; data_in : "D"; }: a reg IQ that follows D while WE is 1 and holds while WE
  is 0 (IQN = ~IQ); an unknown WE makes IQ unknown where a write would change it.
- A complement data pin: an input other than the enable and data_in that has setup_falling and hold_falling
  constraints against the enable and a negative_unate arc to the output whose function is IQ (plx_cfgbit's
  DB). While WE is 1, IQ is X unless every complement pin differs from data_in (D == DB writes X).
- Output pins: `assign` of their function over IQ and IQN.
- Delays (rise, fall) in a specify block, at the same point as the combinational cells' (plaxel.views.verilog,
  SPECIFY_POINT): a rising_edge arc from the enable as an edge-sensitive path `(posedge WE => (Q +: D))`
  (`-:` for an output that is the complement of the data), a combinational arc as `(D => Q)`.
- Timing checks from setup_falling and hold_falling: `$setup(posedge D, negedge WE, t, notifier)` with the
  rise_constraint (the data pin rising) and `negedge D` with the fall_constraint, `$hold(negedge WE, posedge D,
  t, notifier)` likewise, for every data pin. The limit is the constraint table's entry at index len // 2 of
  each axis (CHECK_POINT; the second of the two related- and constrained-pin transitions of a 2x2 table).
  IEEE 1364 $setup/$hold limits are non-negative: a negative constraint is written as 0 (that check then never
  fires), and the Liberty value is kept in the line's comment. A violation toggles the notifier, which makes IQ
  X until the next write.
- Icarus Verilog parses timing checks and does not run them, so the model repeats the same checks as code under
  `ifdef __ICARUS__ (limits, edges and the notifier as in the specify block; IEEE's violation rule: a setup
  violation when the enable's falling edge comes less than the limit after the data edge, a hold violation when
  the data edge comes less than the limit after the enable's falling edge).

A latch group with anything else (clear, preset, an expression as enable or data_in, a pin of no stated role,
timing types other than these) raises CheckError: the writer does not guess.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

from plaxel import CheckError
from plaxel.views import liberty as lib_mod
from plaxel.views.liberty import Group

CHECK_POINT = "the entry at index len // 2 of each axis (related pin and constrained pin transition)"
CHECKS = (("setup", "setup_falling"), ("hold", "hold_falling"))
EDGES = (("posedge", "rise_constraint"), ("negedge", "fall_constraint"))
_ID = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


@dataclass
class Check:
    kind: str          # "setup" or "hold"
    edge: str          # edge of the data pin: "posedge" (rise_constraint) or "negedge" (fall_constraint)
    pin: str           # the data pin
    liberty: float     # the table entry
    related: float     # its related-pin (enable) transition
    constrained: float  # its constrained-pin transition

    @property
    def limit(self) -> float:
        return max(self.liberty, 0.0)


@dataclass
class Latch:
    state: str                       # IQ
    state_n: str                     # IQN
    enable: str
    data: str
    complements: list[str] = field(default_factory=list)
    checks: list[Check] = field(default_factory=list)


def is_latch(cell: Group) -> bool:
    if cell.sub("ff") or cell.sub("ff_bank") or cell.sub("latch_bank") or cell.sub("statetable"):
        raise CheckError(f"{cell.name}: only the `latch` group of sequential cells is supported")
    return bool(cell.sub("latch"))


def _pin_name(g: Group, attr: str, inputs: list[str], cell: str) -> str:
    text = (g.simple(attr, required=True) or "").strip()
    if not _ID.fullmatch(text) or text not in inputs:
        raise CheckError(f"{cell}: latch {attr} {text!r} is not one input pin (expressions are not supported)")
    return text


def _arcs(pin: Group, related: str) -> list[Group]:
    return [t for t in pin.sub("timing") if t.simple("related_pin") == related]


def _constraint(t: Group, table: str, where: str) -> tuple[float, float, float]:
    if len(t.sub(table)) != 1:
        raise CheckError(f"{where}: expected one {table}, found {len(t.sub(table))}")
    tab = lib_mod.table_of(t.one(table), f"{where}: ")
    i, j = len(tab.index_1) // 2, len(tab.index_2) // 2
    return tab.values[i][j], tab.index_1[i], tab.index_2[j]


def read_latch(cell: Group, pins: list[Group]) -> Latch:
    """The latch of a cell as its Liberty states it; CheckError on what the model cannot say."""
    g = cell.one("latch")
    if len(g.args) != 2 or not all(_ID.fullmatch(a) for a in g.args):
        raise CheckError(f"{cell.name}: latch group arguments {g.args}, expected two state names")
    unknown = sorted({n for n, _ in g.attrs} - {"enable", "data_in"}) + [s.kind for s in g.groups]
    if unknown:
        raise CheckError(f"{cell.name}: latch attributes {unknown} are not supported")
    names = [p.name for p in pins]
    if set(g.args) & set(names):
        raise CheckError(f"{cell.name}: a pin is named like the latch state {g.args}")
    inputs = [p.name for p in pins if p.simple("direction") == "input"]
    by_name = {p.name: p for p in pins}
    latch = Latch(g.args[0], g.args[1], _pin_name(g, "enable", inputs, cell.name),
                  _pin_name(g, "data_in", inputs, cell.name))
    if latch.enable == latch.data:
        raise CheckError(f"{cell.name}: latch enable and data_in are one pin")
    q_pins = [p for p in pins if p.simple("direction") == "output"
              and (p.simple("function") or "").strip() == latch.state]
    if len(q_pins) != 1:
        raise CheckError(f"{cell.name}: expected one output with function {latch.state!r}, found {len(q_pins)}")
    q = q_pins[0]
    for pin in inputs:
        if pin == latch.enable:
            if by_name[pin].sub("timing"):
                raise CheckError(f"{cell.name}/{pin}: timing groups on the enable are not supported")
            continue
        arcs = _arcs(q, pin)
        if len(arcs) != 1:
            raise CheckError(f"{cell.name}/{q.name}: expected one arc from data pin {pin}, found {len(arcs)}")
        sense = arcs[0].simple("timing_sense", required=True)
        if pin == latch.data:
            if sense != "positive_unate":
                raise CheckError(f"{cell.name}/{q.name}: arc from data_in {pin} is {sense}, not positive_unate")
        elif sense == "negative_unate":
            latch.complements.append(pin)
        else:
            raise CheckError(f"{cell.name}/{pin}: an input of no stated role (its arc to {q.name} is {sense})")
        checks = by_name[pin].sub("timing")
        kinds = sorted(t.simple("timing_type", required=True) for t in checks)
        if kinds != sorted(tt for _, tt in CHECKS) or any(t.simple("related_pin") != latch.enable for t in checks):
            raise CheckError(f"{cell.name}/{pin}: expected setup_falling and hold_falling against "
                             f"{latch.enable}, found {kinds}")
        for kind, ttype in CHECKS:
            (t,) = [t for t in checks if t.simple("timing_type") == ttype]
            for edge, table in EDGES:
                v, rel, con = _constraint(t, table, f"{cell.name}/{pin} {ttype}")
                latch.checks.append(Check(kind, edge, pin, v, rel, con))
    return latch


def _polarity(latch: Latch, func: str, where: str) -> str:
    """`+:` for an output equal to the state, `-:` for its complement (from the function's values)."""
    vals = [lib_mod.evaluate(func, {latch.state: s, latch.state_n: 1 - s}) for s in (0, 1)]
    if vals == [0, 1]:
        return "+:"
    if vals == [1, 0]:
        return "-:"
    raise CheckError(f"{where}: function {func!r} does not follow the latch state")


def _delay_line(path: str, t: Group, where: str, note: str) -> str:
    rise = lib_mod.table_of(t.one("cell_rise"), f"{where}: ")
    fall = lib_mod.table_of(t.one("cell_fall"), f"{where}: ")
    i, j = len(rise.index_1) // 2, len(rise.index_2) // 2
    if rise.index_1 != fall.index_1 or rise.index_2 != fall.index_2:
        raise CheckError(f"{where}: cell_rise and cell_fall indices differ")
    return (f"    {path} = ({lib_mod.fmt(rise.values[i][j])}, {lib_mod.fmt(fall.values[i][j])});  "
            f"// {note}transition {lib_mod.fmt(rise.index_1[i])}, load {lib_mod.fmt(rise.index_2[j])}")


def _toggle(notifier: str) -> str:
    """IEEE 1364 notifier toggle: x -> 0, 0 -> 1, 1 -> 0."""
    return f"{notifier} = ({notifier} === 1'b0) ? 1'b1 : 1'b0;"


def latch_body(cell: Group, pins: list[Group]) -> list[str]:
    """The lines of a latch cell's module between its port declarations and endmodule."""
    latch = read_latch(cell, pins)
    q, qn, en, d = latch.state, latch.state_n, latch.enable, latch.data
    notifier = "notifier"
    if notifier in [p.name for p in pins]:
        raise CheckError(f"{cell.name}: a pin is named {notifier}")
    if latch.complements:
        comp = " && ".join(f"({d} ^ {c}) === 1'b1" for c in latch.complements)
        value = f"({comp}) ? {d} : 1'bx"
        comps = " or ".join(latch.complements)
        said = [f"  // X while {en} is 1 and {comps} equals {d} ({comps}: negative_unate to the {q} output, "
                "a complement),"]
    else:
        value, said = d, []
    sens = " or ".join([d, *latch.complements, en])
    lines = [f"  // Latch ({q}, {qn}): {q} follows {d} while {en} is 1 and holds while {en} is 0;", *said,
             f"  // X where {en} is unknown and a write would change {q}; X on a timing check violation ({notifier}).",
             f"  reg {q};", f"  reg {notifier};", f"  wire {qn} = ~{q};",
             f"  always @({sens})",
             f"    if ({en} === 1'b1) {q} = {value};",
             f"    else if ({en} !== 1'b0 && {q} !== ({value})) {q} = 1'bx;",
             f"  always @({notifier}) {q} = 1'bx;"]
    from plaxel.views.verilog import function_to_verilog      # (verilog.py imports this module)
    outputs = [p for p in pins if p.simple("direction") == "output"]
    paths = []
    for p in outputs:
        func = p.simple("function", required=True)
        lines.append(f"  assign {p.name} = {function_to_verilog(func)};")
        pol = _polarity(latch, func, f"{cell.name}/{p.name}")
        for t in p.sub("timing"):
            rel = t.simple("related_pin", required=True)
            ttype = t.simple("timing_type") or "combinational"
            where = f"{cell.name}/{p.name} from {rel}"
            if rel == en and ttype == "rising_edge":
                paths.append(_delay_line(f"(posedge {en} => ({p.name} {pol} {d}))", t, where, "rising_edge: "))
            elif rel != en and ttype == "combinational":
                paths.append(_delay_line(f"({rel} => {p.name})", t, where, ""))
            else:
                raise CheckError(f"{where}: timing_type {ttype} is not supported on a latch output")
    for c in latch.checks:
        ttype = dict(CHECKS)[c.kind]
        table = dict(EDGES)[c.edge]
        args = (f"{c.edge} {c.pin}, negedge {en}" if c.kind == "setup" else f"negedge {en}, {c.edge} {c.pin}")
        note = (f"{ttype} {table} {lib_mod.fmt(c.liberty)} at {en} transition {lib_mod.fmt(c.related)}, "
                f"{c.pin} transition {lib_mod.fmt(c.constrained)}")
        if c.liberty < 0:
            note += " (negative: written as 0)"
        paths.append(f"    ${c.kind}({args}, {lib_mod.fmt(c.limit)}, {notifier});  // {note}")
    lines += ["  specify", *paths, "  endspecify"]
    lines += icarus_checks(latch, notifier)
    return lines


def icarus_checks(latch: Latch, notifier: str) -> list[str]:
    """The specify block's timing checks as code, for Icarus Verilog (which does not run timing checks)."""
    en = latch.enable
    last = {(c.pin, c.edge): f"t_{c.pin}_{'r' if c.edge == 'posedge' else 'f'}" for c in latch.checks}
    t_en = f"t_{en}_f"
    lines = ["`ifdef __ICARUS__",
             "  // Icarus Verilog does not run timing checks: the specify block's checks as code.",
             f"  realtime {', '.join([t_en, *last.values()])};",
             f"  initial begin {' '.join(f'{v} = -1.0e30;' for v in [t_en, *last.values()])} end"]
    setups = [c for c in latch.checks if c.kind == "setup"]
    cond = " || ".join(f"($realtime - {last[(c.pin, c.edge)]} < {lib_mod.fmt(c.limit)})" for c in setups)
    lines += [f"  always @(negedge {en}) begin",
              f"    if ({cond}) {_toggle(notifier)}" if setups else "",
              f"    {t_en} = $realtime;", "  end"]
    for (pin, edge), var in last.items():
        holds = [c for c in latch.checks if c.kind == "hold" and (c.pin, c.edge) == (pin, edge)]
        lines.append(f"  always @({edge} {pin}) begin")
        for c in holds:
            lines.append(f"    if ($realtime - {t_en} < {lib_mod.fmt(c.limit)}) {_toggle(notifier)}")
        lines += [f"    {var} = $realtime;", "  end"]
    lines.append("`endif")
    return [l for l in lines if l]


_CHECK_RE = re.compile(r"\$(setup|hold)\(\s*(\w+)\s+(\w+)\s*,\s*(\w+)\s+(\w+)\s*,\s*([-+0-9.eE]+)\s*,\s*\w+\s*\)")


def timing_checks(text: str) -> dict[tuple[str, str, str, str], float]:
    """(module, setup|hold, posedge|negedge of the data pin, data pin) -> limit, read back from a written file."""
    out = {}
    for m in re.finditer(r"module\s+(\w+)(.*?)endmodule", text, re.S):
        for c in _CHECK_RE.finditer(m.group(2)):
            kind = c.group(1)
            edge, pin = (c.group(2), c.group(3)) if kind == "setup" else (c.group(4), c.group(5))
            out[(m.group(1), kind, edge, pin)] = float(c.group(6))
    return out
