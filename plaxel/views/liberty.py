"""Liberty views: characterize the extracted cells with ngspice, write, read and compare Liberty files.

What is measured (one ngspice process and thread per deck, several decks in parallel, each in its own folder):
- Delay and transition tables (NLDM) over the slew and load indices of the kit's own sg13g2_inv_1 tables at
  the same corner (7 x 7, 0.0186-2.5074 ns, 0.001-0.3 pF) plus EXTRA_SLEWS and EXTRA_LOADS (9 x 10), with
  the kit Liberty's thresholds, slew derate and units, read from that file in code.
- The input edge: an ideal source playing a driver-shaped waveform. The shape is simulated once per corner
  (a linear ramp into two extracted inverters, the second loaded with the kit's middle load index) and scaled in
  time so that its lower-to-upper threshold time equals each slew index times the slew derate.
- Input pin capacitance: charge into the pin while the input moves between the slew thresholds, over that
  voltage step, at the middle slew and load index; `capacitance` is the greater of the rise and fall values.
- Leakage: DC power from all sources (VDD and the input) in each input state; cell_leakage_power is the
  greatest over the states (the worst case; the kit's own files write the mean).
- Area: the cell's prBoundary (189/4) rectangle in its GDS.

Compare rule (issue 2, item 8): each committed figure within 1 % of the regenerated one or 0.5 ps, whichever
is larger, for times; figures that are not times within 1 % or a floor of CAP_FLOOR_PF / POWER_FLOOR_PW (values
near zero). Indices, strings and the set of groups must be equal. A file that does not parse, or a group or
table present on one side only, raises CheckError.
"""
from __future__ import annotations

import argparse
import bisect
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from plaxel import BUILD, CheckError
from plaxel import kit
from plaxel.corners import Corner, SLOW, TYP
from plaxel.signoff import spice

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

SUPPLIES = ("VDD", "VSS")


@dataclass(frozen=True)
class CellSpec:
    kind: str                                  # "logic", "tap" or "fill"
    inputs: tuple[str, ...] = ()
    outputs: tuple[tuple[str, str], ...] = ()  # (pin, Liberty function)


def _specs() -> dict[str, CellSpec]:
    """Each cell's intent, as its module in plaxel.cells states it."""
    from plaxel import cells
    return {name: CellSpec(mod.KIND, tuple(cells.inputs(name)),
                           tuple((p, mod.FUNCTIONS[p]) for p in cells.outputs(name)))
            for name, mod in cells.CELLS.items()}


SPECS = _specs()


def greatest(values) -> float:
    """The greatest of several figures (each worst-case figure written to Liberty goes through here)."""
    vals = list(values)
    if not vals:
        raise CheckError("no values to take the greatest of")
    return max(vals)


def least(values) -> float:
    vals = list(values)
    if not vals:
        raise CheckError("no values to take the least of")
    return min(vals)


def pin_order(cell: str) -> list[str]:
    """Signal pins in the cell's port order (plaxel.cells PINS, the CDL order) without the supplies."""
    from plaxel.cells import CELLS
    if cell not in CELLS:
        raise CheckError(f"unknown cell {cell}")
    return [p for p in CELLS[cell].PINS if p not in SUPPLIES]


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
# Characterization
# ----------------------------------------------------------------------------------------------------------

SHAPE_POINTS = 60          # points of the normalized driver edge
SHAPE_RAMP_S = 50e-12      # 0-100 % ramp into the first shaping inverter


@dataclass
class CellData:
    name: str
    spec: CellSpec
    area: float
    leakage: dict[str, float] = field(default_factory=dict)        # when -> Liberty power units
    cap: dict[str, tuple[float, float]] = field(default_factory=dict)  # input -> (rise, fall), Liberty cap units
    tables: dict[tuple[str, str], dict[str, Table]] = field(default_factory=dict)  # (out, in) -> name -> Table
    senses: dict[tuple[str, str], str] = field(default_factory=dict)


def _check_single_input(spec: CellSpec, name: str) -> None:
    inverting = len(spec.inputs) == 1 and len(spec.outputs) == 1 and spec.outputs[0][1] == "!" + spec.inputs[0]
    if spec.kind == "logic" and not inverting:
        raise CheckError(f"{name}: only single-input inverting cells are characterized so far")


def _edge(t: list[float], v: list[float], vdd: float, rising: bool, lo: float, hi: float) -> list[tuple[float, float]]:
    """A recorded edge as (tau, u): u = 0..1 toward the final level, tau in units of its lo-hi time from 50 %."""
    u = [(x / vdd if rising else 1 - x / vdd) for x in v]
    # Monotonic envelope (the opposite-direction Miller bump before the edge is dropped), clipped to 0..1.
    m, run = [], -math.inf
    for x in u:
        run = max(run, x)
        m.append(min(max(run, 0.0), 1.0))

    def cross(level):
        for k in range(1, len(m)):
            if m[k - 1] < level <= m[k]:
                return t[k - 1] + (level - m[k - 1]) / (m[k] - m[k - 1]) * (t[k] - t[k - 1])
        raise CheckError(f"shaping edge never reaches {level:.3f} of VDD")
    t_lo, t_mid, t_hi = cross(lo), cross(0.5), cross(hi)
    span = t_hi - t_lo
    t_start, t_end = cross(0.002), cross(0.998)
    out = []
    for k in range(SHAPE_POINTS + 1):
        tk = t_start + (t_end - t_start) * k / SHAPE_POINTS
        j = min(max(bisect.bisect_right(t, tk) - 1, 0), len(t) - 2)
        f = (tk - t[j]) / (t[j + 1] - t[j]) if t[j + 1] > t[j] else 0.0
        uk = m[j] + f * (m[j + 1] - m[j])
        out.append(((tk - t_mid) / span, uk))
    out[0] = (out[0][0], 0.0)
    out[-1] = (out[-1][0], 1.0)
    return out


@dataclass
class Shape:
    rise: list[tuple[float, float]]
    fall: list[tuple[float, float]]

    def pwl(self, rising: bool, t50: float, slew_s: float, vdd: float) -> list[tuple[float, float]]:
        pts = self.rise if rising else self.fall
        return [(t50 + tau * slew_s, (u if rising else 1 - u) * vdd) for tau, u in pts]

    def lead(self, rising: bool) -> float:
        """How far (in slews) the edge starts before its 50 % point."""
        return -(self.rise if rising else self.fall)[0][0]

    def tail(self, rising: bool) -> float:
        return (self.rise if rising else self.fall)[-1][0]

    def tau_at(self, rising: bool, v_frac: float) -> float:
        """Where (in slews from the 50 % point) the edge crosses v_frac of VDD."""
        pts = self.rise if rising else self.fall
        u = v_frac if rising else 1 - v_frac
        for (t0, u0), (t1, u1) in zip(pts, pts[1:]):
            if u0 <= u <= u1 and u1 > u0:
                return t0 + (u - u0) / (u1 - u0) * (t1 - t0)
        raise CheckError(f"shape never crosses {v_frac} of VDD")


def _pwl_text(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def shape_deck(sub: spice.Subckt, corner: Corner, facts: KitFacts) -> tuple[str, list[str], tuple]:
    """Two extracted inverters after a linear ramp; the second drives one more and the middle load index."""
    vdd = corner.vdd
    c_mid = facts.kit_index_2[len(facts.kit_index_2) // 2] * facts.cap_f
    r = SHAPE_RAMP_S
    t1, t2 = 0.2e-9, 8e-9
    body = spice.corner_lines(corner) + sub.text + f"""
Vdd vdd 0 {vdd}
Vss vss 0 0
Vin in 0 PWL(0 0 {t1:.4e} 0 {t1 + r:.4e} {vdd} {t2:.4e} {vdd} {t2 + r:.4e} 0)
{sub.instance('s1', dict(A='in', Y='n1', VDD='vdd', VSS='vss'))}
{sub.instance('s2', dict(A='n1', Y='n2', VDD='vdd', VSS='vss'))}
{sub.instance('s3', dict(A='n2', Y='n3', VDD='vdd', VSS='vss'))}
Cmid n2 0 {c_mid:.6e}
.tran 1p 16n 0 2p
.meas tran v_end1 FIND v(n2) AT={t2 - 1e-12:.4e}
.meas tran v_end2 FIND v(n2) AT=15.9n
.control
set wr_singlescale
set wr_vecnames
run
wrdata shape.txt v(n2)
.endc
"""
    return body, ["v_end1", "v_end2"], (t1, t2)


def read_shape(run_dir: Path, corner: Corner, facts: KitFacts, t2: float, meas: dict) -> Shape:
    vdd = corner.vdd
    if not (meas["v_end1"] > 0.99 * vdd and meas["v_end2"] < 0.01 * vdd):
        raise CheckError(f"shaping chain did not settle: {meas}")
    path = Path(run_dir) / "shape.txt"
    if not path.is_file():
        raise CheckError(f"ngspice wrote no waveform {path}")
    t, v = [], []
    for line in path.read_text().splitlines()[1:]:
        a = line.split()
        if len(a) != 2:
            raise CheckError(f"{path}: unparsed line {line!r}")
        t.append(float(a[0]))
        v.append(float(a[1]))
    if len(t) < 100:
        raise CheckError(f"{path}: too few points ({len(t)})")
    k2 = bisect.bisect_left(t, t2)
    lo, hi = facts.pct("slew_lower_threshold_pct_rise"), facts.pct("slew_upper_threshold_pct_rise")
    rise = _edge(t[:k2], v[:k2], vdd, True, lo, hi)
    lo, hi = facts.pct("slew_lower_threshold_pct_fall"), facts.pct("slew_upper_threshold_pct_fall")
    fall = _edge(t[k2:], v[k2:], vdd, False, 1 - hi, 1 - lo)
    return Shape(rise, fall)


SETTLE_S = 12e-9          # after an input edge, before the next one (plus 4 slews); checked by the deck


def table_deck(sub: spice.Subckt, corner: Corner, facts: KitFacts, shape: Shape, slew: float,
               loads: list[float], pin_in: str, pin_out: str) -> tuple[str, list[str], dict]:
    """One input slew, every load: the input rises then falls; delays, transitions and pin charge per load."""
    vdd = corner.vdd
    s = slew * facts.derate * facts.time_s
    t50r = 0.1e-9 + shape.lead(True) * s
    t_fall0 = t50r + shape.tail(True) * s + SETTLE_S + 4 * s
    t50f = t_fall0 + shape.lead(False) * s
    t_end = t50f + shape.tail(False) * s + SETTLE_S + 4 * s
    ta = t50r - shape.lead(True) * s
    pts = [(0.0, 0.0)] + shape.pwl(True, t50r, s, vdd) + shape.pwl(False, t50f, s, vdd)
    tmax = min(max(s / 40, 1e-12), 10e-12)
    vin_r = facts.pct("input_threshold_pct_rise") * vdd
    vin_f = facts.pct("input_threshold_pct_fall") * vdd
    vo_r = facts.pct("output_threshold_pct_rise") * vdd
    vo_f = facts.pct("output_threshold_pct_fall") * vdd
    lr, hr = facts.pct("slew_lower_threshold_pct_rise") * vdd, facts.pct("slew_upper_threshold_pct_rise") * vdd
    lf, hf = facts.pct("slew_lower_threshold_pct_fall") * vdd, facts.pct("slew_upper_threshold_pct_fall") * vdd
    # Pin charge windows: the input between its slew thresholds (it is an ideal source, so these are exact).
    qr0, qr1 = (t50r + shape.tau_at(True, x / vdd) * s for x in (lr, hr))
    qf0, qf1 = (t50f + shape.tau_at(False, x / vdd) * s for x in (hf, lf))
    lines = [spice.corner_lines(corner) + sub.text, f"Vdd vdd 0 {vdd}", "Vss vss 0 0",
             f"Vin a 0 PWL({_pwl_text(pts)})"]
    names = []
    for j, c in enumerate(loads):
        nets = {pin_in: f"a{j}", pin_out: f"y{j}", "VDD": "vdd", "VSS": "vss"}
        lines += [f"Vm{j} a a{j} 0", sub.instance(f"d{j}", nets), f"Cl{j} y{j} 0 {c * facts.cap_f:.6e}"]
        lines += [
            f".meas tran df{j} TRIG v(a) VAL={vin_r} RISE=1 TARG v(y{j}) VAL={vo_f} FALL=1",
            f".meas tran tf{j} TRIG v(y{j}) VAL={hf} FALL=1 TARG v(y{j}) VAL={lf} FALL=1",
            f".meas tran dr{j} TRIG v(a) VAL={vin_f} FALL=1 TARG v(y{j}) VAL={vo_r} RISE=1",
            f".meas tran tr{j} TRIG v(y{j}) VAL={lr} RISE=1 TARG v(y{j}) VAL={hr} RISE=1",
            f".meas tran qr{j} INTEG i(Vm{j}) FROM={qr0:.6e} TO={qr1:.6e}",
            f".meas tran qf{j} INTEG i(Vm{j}) FROM={qf0:.6e} TO={qf1:.6e}",
            f".meas tran vl{j} FIND v(y{j}) AT={t_fall0:.6e}",
            f".meas tran vh{j} FIND v(y{j}) AT={t_end:.6e}",
        ]
        names += [f"{k}{j}" for k in ("df", "tf", "dr", "tr", "qr", "qf", "vl", "vh")]
    lines.append(f".tran 1p {t_end + 20e-12:.6e} 0 {tmax:.3e}")
    times = dict(ta=ta, t50r=t50r, t_fall0=t_fall0, t50f=t50f, t_end=t_end, dv_r=hr - lr, dv_f=hf - lf)
    return "\n".join(lines) + "\n", names, times


def pin_charge_cap(q: float, dv: float) -> float:
    """Capacitance from the charge into a pin while its voltage moves by dv (between the slew thresholds)."""
    if dv <= 0:
        raise CheckError("pin charge window of no voltage")
    return abs(q) / dv


def leakage_deck(subs: dict[str, spice.Subckt], corner: Corner) -> tuple[str, list[str], dict]:
    """DC operating points: every input state of every cell, each cell on its own supplies."""
    vdd = corner.vdd
    lines = [spice.corner_lines(corner)] + [s.text for s in subs.values()]
    names, states = [], {}
    k = 0
    for cell, sub in subs.items():
        spec = SPECS[cell]
        vectors = [()] if not spec.inputs else [tuple((n >> b) & 1 for b in range(len(spec.inputs)))
                                                for n in range(2 ** len(spec.inputs))]
        for vec in vectors:
            nets = {"VDD": f"vdd{k}", "VSS": f"vss{k}"}
            lines += [f"Vdd{k} vdd{k} 0 {vdd}", f"Vss{k} vss{k} 0 0"]
            src = [(f"Vdd{k}", vdd)]
            for pin, bit in zip(spec.inputs, vec):
                nets[pin] = f"{pin.lower()}{k}"
                lines.append(f"V{pin.lower()}{k} {pin.lower()}{k} 0 {vdd * bit}")
                src.append((f"V{pin.lower()}{k}", vdd * bit))
            for pin, _ in spec.outputs:
                nets[pin] = f"{pin.lower()}{k}"
            lines.append(sub.instance(f"c{k}", nets))
            for vs, _ in src:
                lines.append(f".meas dc i_{vs.lower()} FIND i({vs}) AT=0")
                names.append(f"i_{vs.lower()}")
            states[k] = (cell, vec, src)
            k += 1
    lines += ["Vdum dum 0 0", "Rdum dum 0 1k", ".dc Vdum 0 1 1"]
    return "\n".join(lines) + "\n", names, states


def when_of(inputs: tuple[str, ...], vec: tuple[int, ...]) -> str:
    return "&".join(p if b else "!" + p for p, b in zip(inputs, vec))


def characterize(netlists: dict[str, Path], areas: dict[str, float], corners=(TYP, SLOW),
                 run_dir: Path | None = None, workers: int = 8) -> dict[str, dict[str, CellData]]:
    """Characterize every cell at every corner: {corner.name: {cell: CellData}}."""
    run_dir = Path(run_dir or BUILD / "runs" / "liberty")
    subs = {c: spice.read_subckt(Path(p), c) for c, p in netlists.items()}
    for c in subs:
        if c not in SPECS:
            raise CheckError(f"no specification for cell {c}")
        _check_single_input(SPECS[c], c)
    facts = {k.name: kit_facts(k) for k in corners}
    logic = [c for c in subs if SPECS[c].kind == "logic"]

    # Phase 1: the driver shape per corner and per logic cell, and the leakage of every cell.
    jobs, meta = [], []
    for k in corners:
        for c in logic:
            body, names, (t1, t2) = shape_deck(subs[c], k, facts[k.name])
            jobs.append((run_dir / k.name / c / "shape", f"{c} shape {k.name}", body, names))
            meta.append(("shape", k, c, t2))
        body, names, states = leakage_deck(subs, k)
        jobs.append((run_dir / k.name / "leakage", f"leakage {k.name}", body, names))
        meta.append(("leak", k, None, states))
    results = spice.run_decks(jobs, workers)

    data = {k.name: {c: CellData(c, SPECS[c], areas[c]) for c in subs} for k in corners}
    shapes = {}
    for (what, k, c, extra), res, job in zip(meta, results, jobs):
        f = facts[k.name]
        if what == "shape":
            shapes[(k.name, c)] = read_shape(job[0], k, f, extra, res)
        else:
            for idx, (cell, vec, src) in extra.items():
                # Power delivered by every source: -V * I (ngspice's source current flows in at the + node).
                p = sum(-v * res[f"i_{vs.lower()}"] for vs, v in src)
                data[k.name][cell].leakage[when_of(SPECS[cell].inputs, vec)] = p / f.power_w

    # Phase 2: the tables, one deck per corner, cell and slew, every load in each deck.
    jobs, meta = [], []
    for k in corners:
        f = facts[k.name]
        for c in logic:
            pin_out = SPECS[c].outputs[0][0]
            pin_in = SPECS[c].inputs[0]
            for i, slew in enumerate(f.index_1):
                body, names, times = table_deck(subs[c], k, f, shapes[(k.name, c)], slew, f.index_2, pin_in, pin_out)
                jobs.append((run_dir / k.name / c / f"slew{i}", f"{c} {k.name} slew {slew}", body, names))
                meta.append((k, c, i, times))
    results = spice.run_decks(jobs, workers)
    acc: dict = {}
    for (k, c, i, times), res in zip(meta, results):
        f = facts[k.name]
        vdd = k.vdd
        for j in range(len(f.index_2)):
            if res[f"vl{j}"] > 0.02 * vdd or res[f"vh{j}"] < 0.98 * vdd:
                raise CheckError(f"{c} {k.name} slew {i} load {j}: output did not settle "
                                 f"({res[f'vl{j}']:.4g} V, {res[f'vh{j}']:.4g} V)")
            a = acc.setdefault((k.name, c), {n: [[0.0] * len(f.index_2) for _ in f.index_1] for n in TABLES})
            a["cell_fall"][i][j] = res[f"df{j}"] / f.time_s
            a["fall_transition"][i][j] = res[f"tf{j}"] / f.derate / f.time_s
            a["cell_rise"][i][j] = res[f"dr{j}"] / f.time_s
            a["rise_transition"][i][j] = res[f"tr{j}"] / f.derate / f.time_s
        mid_i, mid_j = len(f.index_1) // 2, len(f.index_2) // 2
        if i == mid_i:
            j = mid_j
            cr = pin_charge_cap(res[f"qr{j}"], times["dv_r"])
            cf = pin_charge_cap(res[f"qf{j}"], times["dv_f"])
            data[k.name][c].cap[SPECS[c].inputs[0]] = (cr / f.cap_f, cf / f.cap_f)
    for (kname, c), tabs in acc.items():
        f = facts[kname]
        arc = (SPECS[c].outputs[0][0], SPECS[c].inputs[0])
        data[kname][c].tables[arc] = {n: Table(list(f.index_1), list(f.index_2), v) for n, v in tabs.items()}
        # Every deck checked the output low after the input rose and high after it fell (else CheckError).
        data[kname][c].senses[arc] = "negative_unate"
    return data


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


def liberty_text(cells: dict[str, CellData], corner: Corner, facts: KitFacts) -> str:
    n1, n2 = len(facts.index_1), len(facts.index_2)
    tmpl = f"delay_{n1}x{n2}"
    L = [f"/* Plaxel standard cells at {corner.name} ({corner.mos_lib}, {corner.vdd:g} V, {corner.temp:g} C).",
         "   Written by plaxel.views.liberty from ngspice runs on the extracted netlists; thresholds, units and",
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
    for name in sorted(cells):
        d = cells[name]
        L.append(f"  cell ({name}) {{")
        L.append(f"    area : {fmt(d.area)};")
        if d.spec.kind == "fill":
            L.append("    is_filler_cell : true;")
        elif d.spec.kind == "tap":
            L.append("    is_tap_cell : true;")
        L.append(f"    cell_leakage_power : {fmt(greatest(d.leakage.values()))};")
        if d.spec.inputs:
            for when in sorted(d.leakage):
                L += ["    leakage_power () {", f'      when : "{when}";',
                      f"      value : {fmt(d.leakage[when])};", "    }"]
        L += ["    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : VDD;", "    }",
              "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : VSS;", "    }"]
        order = pin_order(name)
        if sorted(order) != sorted(list(d.spec.inputs) + [p for p, _ in d.spec.outputs]):
            raise CheckError(f"{name}: pins {order} differ from its specification")
        funcs = dict(d.spec.outputs)
        for pin in order:
            L.append(f"    pin ({pin}) {{")
            common = ["      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
            if pin in d.spec.inputs:
                cr, cf = d.cap[pin]
                L += ['      direction : input;', *common,
                      f"      capacitance : {fmt(greatest((cr, cf)))};",
                      f"      rise_capacitance : {fmt(cr)};", f"      fall_capacitance : {fmt(cf)};",
                      f"      max_transition : {fmt(greatest(facts.index_1))};"]
            else:
                L += ['      direction : output;', *common, f'      function : "{funcs[pin]}";',
                      f"      max_capacitance : {fmt(greatest(facts.index_2))};"]
                for (out, rel), tabs in sorted(d.tables.items()):
                    if out != pin:
                        continue
                    L += ["      timing () {", f'        related_pin : "{rel}";',
                          f"        timing_sense : {d.senses[(out, rel)]};", "        timing_type : combinational;"]
                    for tn in TABLES:
                        t = tabs[tn]
                        L += [f"        {tn} ({tmpl}) {{", f"          index_1 ({_row(t.index_1)});",
                              f"          index_2 ({_row(t.index_2)});", "          values ( \\"]
                        last = len(t.values) - 1
                        L += [f"            {_row(r)}{', ' if k < last else ''}\\" for k, r in enumerate(t.values)]
                        L[-1] = L[-1][:-1].rstrip()
                        L += ["          );", "        }"]
                    L.append("      }")
            L.append("    }")
        L.append("  }")
    L.append("}")
    return "\n".join(L) + "\n"


def liberty_path(out_dir: Path, corner: Corner) -> Path:
    return Path(out_dir) / f"{library_name(corner)}.lib"


# ----------------------------------------------------------------------------------------------------------
# The whole flow: GDS -> extracted netlists -> characterization -> Liberty files
# ----------------------------------------------------------------------------------------------------------

CELL_NAMES = tuple(SPECS)


def extracted_netlists(gds_dir: Path, run_dir: Path, cells=CELL_NAMES) -> dict[str, Path]:
    """Magic netlists of each cell, with the floating well and substrate of tapless cells as ports (VNW, VPW),
    which the benches tie to VDD and VSS as the taps of a row do (plaxel.signoff.spice.WELL_TIES)."""
    from plaxel.signoff import pex
    return {c: Path(pex.extract(Path(gds_dir) / f"{c}.gds", c, Path(run_dir) / "pex" / c, well_ports=True))
            for c in cells}


def generate(out_dir: Path, run_dir: Path | None = None, gds_dir: Path | None = None,
             netlists: dict[str, Path] | None = None, corners=(TYP, SLOW), workers: int = 8) -> dict[str, Path]:
    """Build (or take) the GDS, extract, characterize and write one Liberty file per corner."""
    run_dir = Path(run_dir or BUILD / "runs" / "liberty")
    if gds_dir is None:
        from plaxel import library
        gds_dir = run_dir / "gds"
        library.build(gds_dir)
    gds_dir = Path(gds_dir)
    if netlists is None:
        netlists = extracted_netlists(gds_dir, run_dir)
    areas = {c: cell_area(gds_dir / f"{c}.gds", c) for c in netlists}
    data = characterize(netlists, areas, corners, run_dir / "char", workers)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = {}
    for k in corners:
        p = liberty_path(out_dir, k)
        p.write_text(liberty_text(data[k.name], k, kit_facts(k)))
        parse(p.read_text())
        paths[k.name] = p
    return paths


# ----------------------------------------------------------------------------------------------------------
# Comparing a committed file with a regenerated one
# ----------------------------------------------------------------------------------------------------------

REL_TOL = 0.01              # 1 % (issue 2, item 8)
TIME_FLOOR_NS = 0.0005      # 0.5 ps, in ns (converted with the file's time_unit)
CAP_FLOOR_PF = 1e-6         # 1 aF: capacitances near zero
POWER_FLOOR_PW = 1e-3       # 1 fW: leakage near zero (tap and fill)
TIME_TABLES = TABLES
TIME_ATTRS = ("max_transition",)
CAP_ATTRS = ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance", "min_capacitance")
POWER_ATTRS = ("cell_leakage_power", "value")


def within(committed: float, regenerated: float, floor: float, rel: float = REL_TOL) -> bool:
    """|committed - regenerated| <= max(rel * |regenerated|, floor)."""
    return abs(committed - regenerated) <= max(rel * abs(regenerated), floor) * (1 + 1e-12)


def _floors(lib: Group) -> dict[str, float]:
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
    fa, fb = _floors(a), _floors(b)
    if fa != fb:
        raise LibertyError("the two files use different units")
    diffs: list[str] = []

    def key(g: Group) -> tuple:
        return (g.kind, tuple(g.args), g.simple("when") or "", g.simple("related_pin") or "")

    def walk(ga: Group, gb: Group, where: str) -> None:
        # Groups are paired by kind, arguments, `when` and `related_pin`; one side only -> LibertyError.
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
                raise LibertyError(f"{where}: {k[0]}({', '.join(k[1])}) {k[2]}{k[3]} only in the {side} file")
            for x, y in zip(la, lb):
                walk(x, y, f"{where}/{x.kind}({','.join(x.args)})" + (f"[{k[2]}]" if k[2] else ""))
        attrs(ga, gb, where)

    def kind_of(group: Group, name: str) -> str:
        if name == "values" and group.kind in TIME_TABLES:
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
                    for tn in TIME_TABLES:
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


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m plaxel.views.liberty", description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, required=True, help="folder for plaxel_<corner>.lib")
    ap.add_argument("--run", type=Path, default=None, help="run folder (default build/runs/liberty)")
    ap.add_argument("--gds", type=Path, default=None, help="folder with <cell>.gds (default: build them)")
    ap.add_argument("--compare", type=Path, default=None,
                    help="folder of committed Liberty files to compare with the ones written")
    ap.add_argument("--workers", type=int, default=8)
    args = ap.parse_args(argv)
    paths = generate(args.out, args.run, args.gds, workers=args.workers)
    for p in paths.values():
        print(f"wrote {p}")
    if args.compare:
        try:
            check_same(args.compare, args.out)
        except CheckError as exc:
            print(f"FAIL: {exc}", file=sys.stderr)
            return 1
        print(f"Liberty in {args.compare} agrees with the regenerated files (1 % or 0.5 ps)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
