"""The Liberty file format: read, write and compare Liberty files (no simulation here).

- Reading: a parser for the subset of Liberty that cell libraries use (groups, simple and complex attributes),
  NLDM tables with bilinear lookup, timing arcs by pin and related pin.
- Kit facts: thresholds, units and table indices, read from the kit's own Liberty at the same corner.
- Writing: one library per corner from CellData (what plaxel.characterizer measured) and each cell's intent
  (plaxel.cells: KIND, PINS, FUNCTIONS). cell_leakage_power is the mean over the input states, as the kit's
  files write it (their sg13g2_inv_1: 63.0 pW typical, 306.5 pW slow); each state keeps its leakage_power group
  with `when`. Worst-case figures (capacitance of an input, max_transition, max_capacitance) are the greatest.
  Tie cells: an output pin with the constant `function` and no timing arc. Tap and fill: no signal pins.
  Cells of several inputs (plaxel.views.states): one timing group per (output, related pin) with its measured
  timing_sense (non_unate for a multiplexer's select), function strings with & | !, a switch's output with
  `three_state` (plx_tgsw: function "A", three_state "!C") and no timing group from its configuration pins;
  leakage of the legal input states only (a state with a complementary pair equal is not written); a comment
  in the cell says how its figures were obtained (the worst over the sensitising states).
  Latch cells (KIND "latch"): plaxel.views.liberty_latch, and the constraint template in the library header
  when the library holds one.
- Comparing (issue 2, item 8): each committed figure within 1 % of the regenerated one or 0.5 ps, whichever is
  larger, for times; figures that are not times within 1 % or a floor of CAP_FLOOR_PF / POWER_FLOOR_PW (values
  near zero); the setup and hold constraint tables are times. Indices, strings and the set of groups must be
  equal (groups paired by kind, arguments, `when`, `related_pin` and `timing_type`). A file that does not parse,
  or a group or table present on one side only, raises CheckError.
- OpenSTA reading the files (sta_read).

The characterizer that measures the figures is plaxel.characterizer (`python -m plaxel.characterizer`).
"""
from __future__ import annotations

import re
import bisect
from dataclasses import dataclass, field
from pathlib import Path

from plaxel import CheckError
from plaxel import kit
from plaxel.cells import CELLS, SUPPLIES
from plaxel.corners import Corner, SLOW, TYP
from plaxel.figures import greatest, least, mean  # noqa: F401  (greatest and least re-exported for readers)


# ----------------------------------------------------------------------------------------------------------
# Reading Liberty
# ----------------------------------------------------------------------------------------------------------


class LibertyError(CheckError):
    """A Liberty file that does not parse or lacks a required part."""


@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: list[tuple[str, object]] = field(default_factory=list)   # (name, str) or (name, list[str])
    groups: list["Group"] = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def simple(self, name: str, required: bool = False) -> str | None:
        vals = [v for n, v in self.attrs if n == name and isinstance(v, str)]
        if len(vals) > 1:
            raise LibertyError(f"{self.kind}({self.name}): attribute {name} given {len(vals)} times")
        if not vals:
            if required:
                raise LibertyError(f"{self.kind}({self.name}): attribute {name} missing")
            return None
        return vals[0]

    def number(self, name: str) -> float:
        text = self.simple(name, required=True)
        try:
            return float(text)
        except ValueError:
            raise LibertyError(f"{self.kind}({self.name}): {name} is not a number: {text!r}") from None

    def complex(self, name: str) -> list[list[str]]:
        return [v for n, v in self.attrs if n == name and isinstance(v, list)]

    def sub(self, kind: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def one(self, kind: str, name: str | None = None) -> "Group":
        found = self.sub(kind, name)
        if len(found) != 1:
            raise LibertyError(f"{self.kind}({self.name}): expected one {kind}({name or ''}), found {len(found)}")
        return found[0]


_TOKEN = re.compile(r'''
   (?P<ws>[ \t\r\n]+|\\[ \t]*\r?\n)
  |(?P<comment>/\*.*?\*/|//[^\n]*)
  |(?P<str>"(?:[^"\\\n]|\\.)*")
  |(?P<punct>[(){}:;,])
  |(?P<word>[^\s(){}:;,"\\/]+(?:/[^\s(){}:;,"\\/*]+)*)
''', re.S | re.X)


def _tokens(text: str) -> list[tuple[str, str, int]]:
    out, pos, line = [], 0, 1
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m:
            raise LibertyError(f"line {line}: cannot read {text[pos:pos + 30]!r}")
        kind = m.lastgroup
        val = m.group()
        if kind == "str":
            out.append(("str", val[1:-1], line))
        elif kind in ("punct", "word"):
            out.append((val if kind == "punct" else "word", val, line))
        line += val.count("\n")
        pos = m.end()
    out.append(("eof", "", line))
    return out


def parse(text: str) -> Group:
    """The library group of a Liberty text; LibertyError on anything it cannot read."""
    toks = _tokens(text)
    pos = 0

    def expect(kind: str) -> tuple[str, str, int]:
        nonlocal pos
        t = toks[pos]
        if t[0] != kind:
            raise LibertyError(f"line {t[2]}: expected {kind!r}, found {t[1] or t[0]!r}")
        pos += 1
        return t

    def body(group: Group, closer: str) -> None:
        nonlocal pos
        while True:
            t = toks[pos]
            if t[0] == closer:
                pos += 1
                return
            name = expect("word")[1]
            t = toks[pos]
            if t[0] == ":":
                pos += 1
                vals = []
                while toks[pos][0] in ("word", "str"):
                    vals.append(toks[pos][1])
                    pos += 1
                if not vals:
                    raise LibertyError(f"line {t[2]}: attribute {name} has no value")
                expect(";")
                group.attrs.append((name, " ".join(vals)))
            elif t[0] == "(":
                pos += 1
                args: list[str] = []
                if toks[pos][0] != ")":
                    while True:
                        a = toks[pos]
                        if a[0] not in ("word", "str"):
                            raise LibertyError(f"line {a[2]}: bad argument {a[1] or a[0]!r} in {name}(...)")
                        args.append(a[1])
                        pos += 1
                        if toks[pos][0] != ",":
                            break
                        pos += 1
                expect(")")
                if toks[pos][0] == "{":
                    pos += 1
                    sub = Group(name, args)
                    body(sub, "}")
                    group.groups.append(sub)
                else:
                    expect(";")
                    group.attrs.append((name, args))
            else:
                raise LibertyError(f"line {t[2]}: expected ':' or '(' after {name!r}, found {t[1] or t[0]!r}")

    top = Group("<file>", [])
    body(top, "eof")
    if len(top.groups) != 1 or top.groups[0].kind != "library" or top.attrs:
        raise LibertyError("a Liberty file holds exactly one library group")
    return top.groups[0]


def read(path: Path) -> Group:
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file not found: {path}")
    return parse(path.read_text())


def numbers(text: str) -> list[float]:
    try:
        return [float(x) for x in text.replace("\\", " ").split(",") if x.strip()]
    except ValueError:
        raise LibertyError(f"not a list of numbers: {text[:60]!r}") from None


@dataclass
class Table:
    index_1: list[float]          # input transition
    index_2: list[float]          # total output net capacitance
    values: list[list[float]]     # values[i][j] at index_1[i], index_2[j]

    def check(self, where: str) -> None:
        if len(self.values) != len(self.index_1) or any(len(r) != len(self.index_2) for r in self.values):
            raise LibertyError(f"{where}: table of {len(self.values)} rows does not fit its indices")
        for idx in (self.index_1, self.index_2):
            if len(idx) < 2 or any(b <= a for a, b in zip(idx, idx[1:])):
                raise LibertyError(f"{where}: index not strictly increasing: {idx}")

    def lookup(self, x: float, y: float) -> float:
        """Bilinear interpolation (linear extrapolation outside), as NLDM tables are read by STA tools."""
        def seg(idx, v):
            k = min(max(bisect.bisect_right(idx, v) - 1, 0), len(idx) - 2)
            return k, (v - idx[k]) / (idx[k + 1] - idx[k])
        i, u = seg(self.index_1, x)
        j, w = seg(self.index_2, y)
        v = self.values
        return ((1 - u) * (1 - w) * v[i][j] + u * (1 - w) * v[i + 1][j]
                + (1 - u) * w * v[i][j + 1] + u * w * v[i + 1][j + 1])


def table_of(group: Group, where: str = "") -> Table:
    def one(name):
        c = group.complex(name)
        if len(c) != 1:
            raise LibertyError(f"{where}{group.kind}: {name} given {len(c)} times")
        return c[0]
    i1 = numbers(",".join(one("index_1")))
    i2 = numbers(",".join(one("index_2")))
    rows = [numbers(r) for r in one("values")]
    t = Table(i1, i2, rows)
    t.check(f"{where}{group.kind}")
    return t


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def timing_table(lib: Group, cell: str, pin: str, related: str, table: str) -> Table:
    """One NLDM table of a cell's arc; LibertyError when the cell, pin, arc or table is missing."""
    c = lib.one("cell", cell)
    p = c.one("pin", pin)
    arcs = [t for t in p.sub("timing") if t.simple("related_pin") == related]
    if len(arcs) != 1:
        raise LibertyError(f"{cell}/{pin}: expected one timing arc from {related}, found {len(arcs)}")
    return table_of(arcs[0].one(table), f"{cell}/{pin}: ")


_FUNC = re.compile(r"\s*(?:(?P<id>[A-Za-z_][A-Za-z0-9_]*)|(?P<const>[01])|(?P<op>[!&*|+^()']))")


def evaluate(expr: str, values: dict[str, int]) -> int:
    """The value (0 or 1) of a Liberty function (! ' & * | + ^, parentheses, 0 and 1) for pin values;
    CheckError on text it cannot read or a pin without a value."""
    toks, pos = [], 0
    text = expr.strip()
    while pos < len(text):
        m = _FUNC.match(text, pos)
        if not m or m.end() == pos:
            raise CheckError(f"Liberty function {expr!r}: cannot read at {text[pos:]!r}")
        toks.append(m.group(m.lastgroup))
        pos = m.end()
    if not toks:
        raise CheckError("empty Liberty function")
    k = 0

    def peek():
        return toks[k] if k < len(toks) else None

    def take():
        nonlocal k
        k += 1
        return toks[k - 1]

    def atom() -> int:
        t = take() if peek() is not None else None
        if t == "!":
            return 1 - atom()
        if t == "(":
            v = alt()
            if peek() != ")":
                raise CheckError(f"Liberty function {expr!r}: unbalanced parentheses")
            take()
            return post(v)
        if t in ("0", "1"):
            return post(int(t))
        if t and re.fullmatch(r"[A-Za-z_]\w*", t):
            if t not in values:
                raise CheckError(f"Liberty function {expr!r}: no value for pin {t}")
            return post(int(values[t]))
        raise CheckError(f"Liberty function {expr!r}: unexpected {t!r}")

    def post(v: int) -> int:
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def conj() -> int:
        v = atom()
        while peek() in ("&", "*"):
            take()
            v &= atom()
        return v

    def xor() -> int:
        v = conj()
        while peek() == "^":
            take()
            v ^= conj()
        return v

    def alt() -> int:
        v = xor()
        while peek() in ("|", "+"):
            take()
            v |= xor()
        return v

    v = alt()
    if k != len(toks):
        raise CheckError(f"Liberty function {expr!r}: cannot read at {toks[k]!r}")
    return v


def timing_sense(lib: Group, cell: str, pin: str, related: str) -> str:
    p = lib.one("cell", cell).one("pin", pin)
    arcs = [t for t in p.sub("timing") if t.simple("related_pin") == related]
    if len(arcs) != 1:
        raise LibertyError(f"{cell}/{pin}: expected one timing arc from {related}, found {len(arcs)}")
    return arcs[0].simple("timing_sense", required=True)


# ----------------------------------------------------------------------------------------------------------
# Kit facts: thresholds, units and table indices, read from the kit's own Liberty at the same corner
# ----------------------------------------------------------------------------------------------------------

_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
KIT_REFERENCE_CELL = "sg13g2_inv_1"
THRESHOLD_ATTRS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
                   "output_threshold_pct_rise", "output_threshold_pct_fall",
                   "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                   "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                   "slew_derate_from_library")
UNIT_ATTRS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")


def _unit(text: str, base: str) -> float:
    m = re.fullmatch(r"\s*([0-9.]+)\s*([fpnumk]?)" + base + r"\s*", text, re.I)
    if not m:
        raise LibertyError(f"unit {text!r} is not a multiple of {base}")
    return float(m.group(1)) * _PREFIX[m.group(2).lower() if m.group(2) != "M" else "m"]


# Extra table points below the kit's second index, where delay bends most with load and slew. Characterizing
# the extracted inverter at off-grid points there (both corners), bilinear interpolation on the kit's grid
# alone missed the simulated delay by up to 2.7 times the re-simulation limit (5 % or 2 ps); with these
# points, by under half of it.
EXTRA_SLEWS = (0.035, 0.07)              # ns
EXTRA_LOADS = (0.003, 0.007, 0.015)      # pF


@dataclass
class KitFacts:
    path: Path
    attrs: dict[str, str]          # thresholds and units as the kit states them (copied to our files)
    cap_unit: tuple[str, str]      # capacitive_load_unit arguments
    kit_index_1: list[float]       # the kit's sg13g2_inv_1 table indices at this corner
    kit_index_2: list[float]
    index_1: list[float] = field(default_factory=list)    # ours: the kit's plus EXTRA_SLEWS / EXTRA_LOADS
    index_2: list[float] = field(default_factory=list)

    def __post_init__(self):
        if not self.index_1:
            self.index_1 = merged_index(self.kit_index_1, EXTRA_SLEWS, 1e-9 / self.time_s)
        if not self.index_2:
            self.index_2 = merged_index(self.kit_index_2, EXTRA_LOADS, 1e-12 / self.cap_f)

    def pct(self, name: str) -> float:
        return float(self.attrs[name]) / 100.0

    @property
    def derate(self) -> float:
        return float(self.attrs["slew_derate_from_library"])

    @property
    def time_s(self) -> float:
        return _unit(self.attrs["time_unit"], "s")

    @property
    def power_w(self) -> float:
        return _unit(self.attrs["leakage_power_unit"], "W")

    @property
    def cap_f(self) -> float:
        return float(self.cap_unit[0]) * _PREFIX[self.cap_unit[1].strip().lower()[:-1]]


def merged_index(kit_index: list[float], extra: tuple[float, ...], scale: float) -> list[float]:
    """The kit's index with extra points (given in ns or pF, scaled to the file's unit) inside its range."""
    pts = sorted(set(kit_index) | {round(x * scale, 9) for x in extra})
    if pts[0] != min(kit_index) or pts[-1] != max(kit_index):
        raise CheckError("an extra table point lies outside the kit's range")
    return pts


def kit_liberty(corner: Corner) -> Path:
    return kit.stdcell() / "lib" / f"sg13g2_stdcell_{corner.name}.lib"


def kit_facts(corner: Corner) -> KitFacts:
    path = kit_liberty(corner)
    lib = read(path)
    if abs(lib.number("nom_voltage") - corner.vdd) > 1e-9 or abs(lib.number("nom_temperature") - corner.temp) > 1e-9:
        raise CheckError(f"{path.name}: nominal voltage/temperature differ from corner {corner}")
    attrs = {a: lib.simple(a, required=True) for a in THRESHOLD_ATTRS + UNIT_ATTRS}
    cu = lib.complex("capacitive_load_unit")
    if len(cu) != 1 or len(cu[0]) != 2:
        raise LibertyError(f"{path.name}: capacitive_load_unit missing")
    ref = timing_table(lib, KIT_REFERENCE_CELL, "Y", "A", "cell_rise")
    return KitFacts(path, attrs, (cu[0][0], cu[0][1]), ref.index_1, ref.index_2)


# ----------------------------------------------------------------------------------------------------------
# Cells: what each is meant to do (the design intent; the Verilog models are written from this via Liberty)
# ----------------------------------------------------------------------------------------------------------

# ----------------------------------------------------------------------------------------------------------
# What the writer takes: a cell's measured figures (plaxel.characterizer fills these)
# ----------------------------------------------------------------------------------------------------------

@dataclass
class CellData:
    name: str
    area: float
    leakage: dict[str, float] = field(default_factory=dict)        # when -> Liberty power units ("" for no input)
    cap: dict[str, tuple[float, float]] = field(default_factory=dict)  # input -> (rise, fall), Liberty cap units
    tables: dict[tuple[str, str], dict[str, Table]] = field(default_factory=dict)  # (out, in) -> name -> Table
    senses: dict[tuple[str, str], str] = field(default_factory=dict)               # (out, in) -> timing_sense
    # (constrained pin, timing_type) -> rise_constraint / fall_constraint -> Table (latch cells)
    constraints: dict[tuple[str, str], dict[str, Table]] = field(default_factory=dict)


def pin_order(cell: str) -> list[str]:
    """Signal pins in the cell's port order (plaxel.cells PINS, the CDL order) without the supplies."""
    if cell not in CELLS:
        raise CheckError(f"unknown cell {cell}")
    return [p for p in CELLS[cell].PINS if p not in SUPPLIES]


def when_of(inputs, vec) -> str:
    """The Liberty `when` of an input state: A&!B for A=1, B=0."""
    return "&".join(p if b else "!" + p for p, b in zip(inputs, vec))


def cell_area(gds: Path, cell: str) -> float:
    """Area (um^2) of the cell's prBoundary rectangle in its GDS."""
    import gdstk
    gds = Path(gds)
    if not gds.is_file():
        raise CheckError(f"GDS not found: {gds}")
    lib = gdstk.read_gds(str(gds))
    cells = [c for c in lib.cells if c.name == cell]
    if not cells:
        raise CheckError(f"{gds}: no cell {cell}")
    lay, dt = kit.LAYERS["prBoundary"]
    polys = [p for p in cells[0].polygons if p.layer == lay and p.datatype == dt]
    if len(polys) != 1:
        raise CheckError(f"{gds}: {cell} has {len(polys)} prBoundary shapes, expected one")
    (x0, y0), (x1, y1) = polys[0].bounding_box()
    if abs(polys[0].area() - (x1 - x0) * (y1 - y0)) > 1e-9:
        raise CheckError(f"{gds}: {cell} prBoundary is not a rectangle")
    return round((x1 - x0) * (y1 - y0), 6)


# ----------------------------------------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------------------------------------

def fmt(v: float) -> str:
    s = f"{v:.6g}"
    return "0" if s in ("-0", "0") else s


def _row(vals) -> str:
    return '"' + ", ".join(fmt(v) for v in vals) + '"'


def library_name(corner: Corner) -> str:
    return f"plaxel_{corner.name}"


def liberty_path(out_dir: Path, corner: Corner) -> Path:
    return Path(out_dir) / f"{library_name(corner)}.lib"


def table_lines(name: str, tmpl: str, t: Table, indent: str = "        ") -> list[str]:
    """One table group (an NLDM or constraint table) as the writer lays it out."""
    L = [f"{indent}{name} ({tmpl}) {{", f"{indent}  index_1 ({_row(t.index_1)});",
         f"{indent}  index_2 ({_row(t.index_2)});", f"{indent}  values ( \\"]
    last = len(t.values) - 1
    L += [f"{indent}    {_row(r)}{', ' if k < last else ''}\\" for k, r in enumerate(t.values)]
    L[-1] = L[-1][:-1].rstrip()
    return L + [f"{indent}  );", f"{indent}}}"]


def _cell_lines(d: CellData, tmpl: str, facts: KitFacts) -> list[str]:
    mod = CELLS.get(d.name)
    if mod is None:
        raise CheckError(f"unknown cell {d.name}")
    if mod.KIND == "latch":
        from plaxel.views.liberty_latch import latch_cell_lines
        return latch_cell_lines(d, tmpl, facts)
    order = pin_order(d.name)
    funcs = dict(mod.FUNCTIONS)
    inputs = [p for p in order if p not in funcs]
    if not d.leakage:
        raise CheckError(f"{d.name}: no leakage figures")
    from plaxel.views import states
    if inputs:
        legal = {when_of(inputs, [s[p] for p in inputs]) for s in states.legal_states(d.name)}
        if set(d.leakage) != legal:
            raise CheckError(f"{d.name}: leakage states {sorted(d.leakage)} are not the legal input states "
                             f"{sorted(legal)} (a state with a complementary pair equal is not written)")
    L = [f"  cell ({d.name}) {{", *states.cell_comment(d.name), f"    area : {fmt(d.area)};"]
    if mod.KIND == "fill":
        L.append("    is_filler_cell : true;")
    elif mod.KIND == "tap":
        L.append("    is_tap_cell : true;")
    L.append(f"    cell_leakage_power : {fmt(mean(d.leakage.values()))};")
    if inputs:
        for when in sorted(d.leakage):
            L += ["    leakage_power () {", f'      when : "{when}";', f"      value : {fmt(d.leakage[when])};", "    }"]
    L += ["    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : VDD;", "    }",
          "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : VSS;", "    }"]
    for pin in order:
        L.append(f"    pin ({pin}) {{")
        common = ["      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
        if pin in inputs:
            if pin not in d.cap:
                raise CheckError(f"{d.name}: no capacitance measured for input {pin}")
            cr, cf = d.cap[pin]
            L += ["      direction : input;", *common,
                  f"      capacitance : {fmt(greatest((cr, cf)))};",
                  f"      rise_capacitance : {fmt(cr)};", f"      fall_capacitance : {fmt(cf)};",
                  f"      max_transition : {fmt(greatest(facts.index_1))};"]
        else:
            L += ["      direction : output;", *common, f'      function : "{funcs[pin]}";']
            tri = states.three_state(d.name, pin)
            if tri:
                L.append(f'      three_state : "{tri}";')
            arcs = sorted((k, v) for k, v in d.tables.items() if k[0] == pin)
            if inputs:
                want = states.related_pins(d.name, pin)
                if [rel for (_, rel), _ in arcs] != sorted(want):
                    raise CheckError(f"{d.name}/{pin}: arcs from {[r for (_, r), _ in arcs]}, expected from {want}")
                L.append(f"      max_capacitance : {fmt(greatest(facts.index_2))};")
            elif arcs:
                raise CheckError(f"{d.name}/{pin}: a timing arc on a cell with no input")
            for (out, rel), tabs in arcs:
                sense = d.senses.get((out, rel))
                if sense not in ("positive_unate", "negative_unate", "non_unate"):
                    raise CheckError(f"{d.name}/{pin}: no measured timing_sense from {rel}")
                L += ["      timing () {", f'        related_pin : "{rel}";',
                      f"        timing_sense : {sense};", "        timing_type : combinational;"]
                for tn in TABLES:
                    L += table_lines(tn, tmpl, tabs[tn])
                L.append("      }")
        L.append("    }")
    L.append("  }")
    return L


def liberty_text(cells: dict[str, CellData], corner: Corner, facts: KitFacts) -> str:
    n1, n2 = len(facts.index_1), len(facts.index_2)
    tmpl = f"delay_{n1}x{n2}"
    L = [f"/* Plaxel standard cells at {corner.name} ({corner.mos_lib}, {corner.vdd:g} V, {corner.temp:g} C).",
         "   Written by plaxel.characterizer from ngspice runs on the extracted netlists; thresholds, units and",
         f"   table indices as the kit's {facts.path.name} states them. */",
         f"library ({library_name(corner)}) {{",
         "  delay_model : table_lookup;",
         f"  capacitive_load_unit ({facts.cap_unit[0]},{facts.cap_unit[1]});"]
    for a in UNIT_ATTRS:
        L.append(f'  {a} : "{facts.attrs[a]}";')
    for a in THRESHOLD_ATTRS:
        L.append(f"  {a} : {facts.attrs[a]};")
    L += ["  nom_process : 1;", f"  nom_temperature : {corner.temp:g};", f"  nom_voltage : {corner.vdd:g};",
          f"  voltage_map (VDD, {corner.vdd:g});", "  voltage_map (VSS, 0);",
          f"  operating_conditions ({corner.name}) {{",
          "    process : 1;", f"    temperature : {corner.temp:g};", f"    voltage : {corner.vdd:g};", "  }",
          f"  default_operating_conditions : {corner.name};",
          f"  lu_table_template ({tmpl}) {{",
          "    variable_1 : input_net_transition;", "    variable_2 : total_output_net_capacitance;",
          f"    index_1 ({_row(facts.index_1)});", f"    index_2 ({_row(facts.index_2)});", "  }"]
    if any(getattr(CELLS.get(c), "KIND", None) == "latch" for c in cells):
        from plaxel.views.liberty_latch import constraint_template_lines
        L += constraint_template_lines(facts)
    for name in sorted(cells):
        L += _cell_lines(cells[name], tmpl, facts)
    L.append("}")
    return "\n".join(L) + "\n"


# Comparing a committed file with a regenerated one
# ----------------------------------------------------------------------------------------------------------

REL_TOL = 0.01              # 1 % (issue 2, item 8)
TIME_FLOOR_NS = 0.0005      # 0.5 ps, in ns (converted with the file's time_unit)
CAP_FLOOR_PF = 1e-6         # 1 aF: capacitances near zero
POWER_FLOOR_PW = 1e-3       # 1 fW: leakage near zero (tap and fill)
TIME_TABLES = TABLES
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
CONSTRAINT_TYPES = ("setup_falling", "hold_falling")
TIME_ATTRS = ("max_transition",)
CAP_ATTRS = ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance", "min_capacitance")
POWER_ATTRS = ("cell_leakage_power", "value")


def within(committed: float, regenerated: float, floor: float, rel: float = REL_TOL) -> bool:
    """|committed - regenerated| <= max(rel * |regenerated|, floor)."""
    return abs(committed - regenerated) <= max(rel * abs(regenerated), floor) * (1 + 1e-12)


def floors(lib: Group) -> dict[str, float]:
    t = _unit(lib.simple("time_unit", required=True), "s")
    cu = lib.complex("capacitive_load_unit")
    if len(cu) != 1 or len(cu[0]) != 2:
        raise LibertyError("capacitive_load_unit missing")
    c = float(cu[0][0]) * _PREFIX[cu[0][1].strip().lower()[:-1]]
    p = _unit(lib.simple("leakage_power_unit", required=True), "W")
    return {"time": TIME_FLOOR_NS * 1e-9 / t, "cap": CAP_FLOOR_PF * 1e-12 / c, "power": POWER_FLOOR_PW * 1e-12 / p,
            "other": 0.0}


def _num(s: str) -> float | None:
    try:
        return float(s)
    except ValueError:
        return None


def compare(committed: Path | Group, regenerated: Path | Group) -> list[str]:
    """Every figure outside its limit, as text; [] when all agree. CheckError on a structural difference."""
    a = committed if isinstance(committed, Group) else read(committed)
    b = regenerated if isinstance(regenerated, Group) else read(regenerated)
    fa, fb = floors(a), floors(b)
    if fa != fb:
        raise LibertyError("the two files use different units")
    diffs: list[str] = []

    def key(g: Group) -> tuple:
        return (g.kind, tuple(g.args), g.simple("when") or "", g.simple("related_pin") or "",
                g.simple("timing_type") or "")

    def walk(ga: Group, gb: Group, where: str) -> None:
        # Groups are paired by kind, arguments, `when`, `related_pin` and `timing_type`; one side only ->
        # LibertyError.
        pa: dict[tuple, list[Group]] = {}
        pb: dict[tuple, list[Group]] = {}
        for g in ga.groups:
            pa.setdefault(key(g), []).append(g)
        for g in gb.groups:
            pb.setdefault(key(g), []).append(g)
        for k in sorted(set(pa) | set(pb)):
            la, lb = pa.get(k, []), pb.get(k, [])
            if len(la) != len(lb):
                side = "committed" if len(la) > len(lb) else "regenerated"
                raise LibertyError(f"{where}: {k[0]}({', '.join(k[1])}) {k[2]}{k[3]} {k[4]} only in the {side} "
                                   "file")
            for x, y in zip(la, lb):
                walk(x, y, f"{where}/{x.kind}({','.join(x.args)})" + (f"[{k[2]}]" if k[2] else ""))
        attrs(ga, gb, where)

    def kind_of(group: Group, name: str) -> str:
        if name == "values" and group.kind in TIME_TABLES + CONSTRAINT_TABLES:
            return "time"
        if name in TIME_ATTRS:
            return "time"
        if name in CAP_ATTRS:
            return "cap"
        if name in POWER_ATTRS:
            return "power"
        return "other"

    def attrs(ga: Group, gb: Group, where: str) -> None:
        na = sorted({n for n, _ in ga.attrs})
        nb = sorted({n for n, _ in gb.attrs})
        if na != nb:
            raise LibertyError(f"{where}: attributes differ: {sorted(set(na) ^ set(nb))}")
        for n in na:
            va = [v for m, v in ga.attrs if m == n]
            vb = [v for m, v in gb.attrs if m == n]
            if len(va) != len(vb):
                raise LibertyError(f"{where}: {n} given {len(va)} vs {len(vb)} times")
            kind = kind_of(ga, n)
            for x, y in zip(va, vb):
                if isinstance(x, str) != isinstance(y, str):
                    raise LibertyError(f"{where}: {n} simple on one side, complex on the other")
                if isinstance(x, str):
                    xn, yn = _num(x), _num(y)
                    if xn is not None and yn is not None:
                        if not within(xn, yn, fa[kind] if kind != "other" else 0.0):
                            diffs.append(f"{where}: {n} {x} vs regenerated {y}")
                    elif x != y:
                        diffs.append(f"{where}: {n} {x!r} vs regenerated {y!r}")
                    continue
                if n in ("index_1", "index_2", "values"):
                    ra = [numbers(r) for r in x]
                    rb = [numbers(r) for r in y]
                    if [len(r) for r in ra] != [len(r) for r in rb]:
                        raise LibertyError(f"{where}: {n} shapes differ")
                    for i, (r1, r2) in enumerate(zip(ra, rb)):
                        for j, (p, q) in enumerate(zip(r1, r2)):
                            if n != "values":
                                ok = within(p, q, 0.0, rel=1e-9)
                            else:
                                ok = within(p, q, fa[kind])
                            if not ok:
                                diffs.append(f"{where}: {n}[{i}][{j}] {fmt(p)} vs regenerated {fmt(q)}")
                elif x != y:
                    diffs.append(f"{where}: {n} {x} vs regenerated {y}")

    if a.args != b.args:
        diffs.append(f"library name {a.args} vs regenerated {b.args}")
    for lib in (a, b):
        for cell in lib.sub("cell"):
            for pin in cell.sub("pin"):
                for t in pin.sub("timing"):
                    names = CONSTRAINT_TABLES if t.simple("timing_type") in CONSTRAINT_TYPES else TIME_TABLES
                    for tn in names:
                        if len(t.sub(tn)) != 1:
                            raise LibertyError(f"{cell.name}/{pin.name}: table {tn} missing or repeated")
                        table_of(t.one(tn), f"{cell.name}/{pin.name}: ")
    walk(a, b, f"library({a.name})")
    return diffs


class LibertyMismatch(CheckError):
    pass


def check_same(committed_dir: Path, regenerated_dir: Path, corners=(TYP, SLOW)) -> None:
    """Raise LibertyMismatch listing every figure past its limit, for every corner's file."""
    problems = []
    for k in corners:
        d = compare(liberty_path(committed_dir, k), liberty_path(regenerated_dir, k))
        problems += [f"{k.name}: {x}" for x in d]
    if problems:
        raise LibertyMismatch("committed Liberty differs from the regenerated one:\n" + "\n".join(problems))


STA_DONE = "PLAXEL-STA-READ-DONE"


def sta_read(paths: list[Path], run_dir: Path) -> str:
    """OpenSTA reads every file; CheckError on a missing sta, a non-zero exit, any Error or Warning line, or
    a script that did not reach its end. Returns sta's output."""
    sta = kit.tool("sta")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    lines = []
    for p in paths:
        p = Path(p).resolve()
        if not p.is_file():
            raise CheckError(f"Liberty file not found: {p}")
        lines.append(f"read_liberty {{{p}}}")
    lines += ['puts "cells [llength [get_lib_cells */*]]"', f'puts "{STA_DONE}"']
    script = run_dir / "read_liberty.tcl"
    script.write_text("\n".join(lines) + "\n")
    rc, out = kit.run([sta, "-no_init", "-no_splash", "-exit", script.name], run_dir, run_dir / "sta.log",
                      "OpenSTA reading Liberty", 120)
    bad = [l for l in out.splitlines() if re.match(r"\s*(Error|Warning)\b", l)]
    if rc != 0 or bad or STA_DONE not in out:
        raise CheckError(f"OpenSTA did not read the Liberty files cleanly (exit {rc}): "
                         + "; ".join(bad or out.strip().splitlines()[-3:]))
    return out
