"""The LEF view: views/plaxel.lef written from the cell GDS, and its check against the GDS and the Liberty files.

Pins come from the Metal1 pin shapes (8/2) named by the Metal1 text (8/25) that lies on them;
OBS is the rest of Metal1 (8/0); SIZE is the prBoundary (189/4) box. DIRECTION and USE come from the
cell's intent (plaxel.cells: an output has a FUNCTION, every other signal pin is an input; VDD is
POWER, VSS GROUND); CLASS from its KIND. Output is sorted and every number is printed in microns with
three decimals, so the committed file can be compared byte for byte with a regenerated one.

The check (check_lef) holds the geometry against the GDS, and each macro's pins, DIRECTION, USE and
CLASS against sources the writer does not read: the Liberty files (pin `direction`, pg_pin `pg_type`,
is_tap_cell / is_filler_cell) and the schematic's ports.

Well pins. A tapless cell (plaxel.cells.tapless) has two more pins, VNW (its NWell, USE POWER) and VPW (its
substrate, USE GROUND), with no PORT: the kit's technology LEF has no NWell or substrate layer, and a Metal1
port would claim a connection to the rail that the cell does not have. They let a placer join the wells to
the rails by global connections (platform/pdn.tcl), so that the routed block's CDL (OpenROAD write_cdl)
connects the schematics' well ports and the block matches hierarchically. The check takes their USE from the
schematic: the port on which every PMOS bulk lies is POWER, the one of every NMOS bulk GROUND.
"""
from __future__ import annotations

import argparse
import difflib
import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

import klayout.db as kdb

from plaxel import REPO, CheckError
from plaxel import template as T
from plaxel.cells import CELLS, SUPPLIES, WELL_PORTS, inputs, outputs, tapless
from plaxel.corners import SLOW, TYP
from plaxel.kit import LAYERS, read_layout

SITE_NAME = T.SITE_NAME
SITE_W = round(T.SITE * 1000)  # nm, one site
SITE_H = round(T.HEIGHT * 1000)  # nm, 8 tracks
DBU_UM = 0.001  # the GDS database unit the view is written in (1 nm)

RAILS = {"VDD", "VSS"}            # SHAPE ABUTMENT
SUPPLY_ROLES = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}
CLASSES = {"tap": "CORE WELLTAP", "fill": "CORE SPACER"}     # every other KIND: CORE (tie cells as the kit's)
WELL_ROLES = {"VNW": ("INOUT", "POWER"), "VPW": ("INOUT", "GROUND")}   # pins without a PORT (see above)
BULK_USE = {"pmos": "POWER", "nmos": "GROUND"}


def pin_roles(cell: str) -> dict[str, tuple[str, str]]:
    """DIRECTION and USE of each pin of a cell, from its intent (plaxel.cells)."""
    if cell not in CELLS:
        return {}
    roles = {p: ("INPUT", "SIGNAL") for p in inputs(cell)}
    roles.update({p: ("OUTPUT", "SIGNAL") for p in outputs(cell)})
    roles.update({p: SUPPLY_ROLES[p] for p in SUPPLIES if p in CELLS[cell].PINS})
    return roles


def macro_class(cell: str) -> str:
    """LEF CLASS by the cell's KIND: tap cells are WELLTAP, fill cells SPACER, the rest CORE."""
    if cell not in CELLS:
        raise CheckError(f"{cell}: not a cell of plaxel.cells")
    return CLASSES.get(CELLS[cell].KIND, "CORE")


@dataclass
class GdsCell:
    """What the LEF view needs from one cell of the GDS, in nm."""
    name: str
    boundary: kdb.Box | None = None
    pins: dict[str, kdb.Region] = field(default_factory=dict)  # merged pin shapes by net
    obs: kdb.Region = field(default_factory=kdb.Region)  # Metal1 outside the pin shapes
    defects: list[str] = field(default_factory=list)  # why a LEF cannot be written for it


def _region(layout: kdb.Layout, cell: kdb.Cell, name: str) -> kdb.Region:
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def _labels(layout: kdb.Layout, cell: kdb.Cell) -> list[tuple[str, kdb.Point]]:
    layer, datatype = LAYERS["Metal1.text"]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    found = []
    it = cell.begin_shapes_rec(index)
    while not it.at_end():
        shape = it.shape()
        if shape.is_text():
            text = shape.text.transformed(it.trans())
            found.append((text.string, text.trans.disp.to_p()))
        it.next()
    return sorted(found, key=lambda t: (t[0], t[1].x, t[1].y))


def _fmt(v: int) -> str:
    return f"{v / 1000:.3f}"


def _pt(p: kdb.Point) -> str:
    return f"({_fmt(p.x)}, {_fmt(p.y)})"


def load_layout(gds: Path) -> kdb.Layout:
    layout = read_layout(gds)
    if abs(layout.dbu - DBU_UM) > 1e-12:
        raise CheckError(f"{gds}: database unit {layout.dbu} um, expected {DBU_UM} um")
    return layout


def read_gds(gds: Path) -> dict[str, GdsCell]:
    """Every top cell of the GDS (the library's cells), with its boundary, pins and OBS."""
    layout = load_layout(gds)
    tops = sorted(layout.top_cells(), key=lambda c: c.name)
    if not tops or all(c.bbox().empty() for c in tops):
        raise CheckError(f"{gds}: no cells")
    cells = {}
    for cell in tops:
        info = GdsCell(cell.name)
        cells[cell.name] = info
        if not cell.name.startswith(T.CELL_PREFIX):
            info.defects.append(f"{cell.name}: cell name lacks the prefix {T.CELL_PREFIX}")
        boundary = _region(layout, cell, "prBoundary")
        if boundary.count() != 1 or not boundary.is_box():
            info.defects.append(f"{cell.name}: needs exactly one prBoundary (189/4) box, found "
                                f"{boundary.count()} shape(s)")
        else:
            box = boundary.bbox()
            info.boundary = box
            if box.left != 0 or box.bottom != 0:
                info.defects.append(f"{cell.name}: prBoundary lower-left {_pt(box.p1)} is not the origin")
            if box.height() != SITE_H or box.width() % SITE_W:
                info.defects.append(f"{cell.name}: prBoundary {_fmt(box.width())} x {_fmt(box.height())} is "
                                    f"not whole {SITE_NAME} sites ({_fmt(SITE_W)} x {_fmt(SITE_H)})")
        metal = _region(layout, cell, "Metal1")
        pin_shapes = _region(layout, cell, "Metal1.pin")
        off_metal = pin_shapes - metal
        if not off_metal.is_empty():
            info.defects.append(f"{cell.name}: Metal1 pin shape (8/2) not on Metal1 (8/0) at {off_metal.bbox()}")
        if not (metal.non_rectilinear().is_empty() and pin_shapes.non_rectilinear().is_empty()):
            info.defects.append(f"{cell.name}: Metal1 is not Manhattan; LEF RECTs cannot describe it")
        names: dict[int, set[str]] = {}
        polygons = sorted(pin_shapes.each(), key=lambda p: (p.bbox().left, p.bbox().bottom, str(p)))
        for text, point in _labels(layout, cell):
            hits = [i for i, poly in enumerate(polygons) if poly.inside(point)]
            if not hits:
                info.defects.append(f"{cell.name}: label {text} at {_pt(point)} lies on no Metal1 pin shape (8/2)")
            for i in hits:
                names.setdefault(i, set()).add(text)
        for i, poly in enumerate(polygons):
            label = names.get(i, set())
            if len(label) != 1:
                what = "no label" if not label else "labels " + ", ".join(sorted(label))
                info.defects.append(f"{cell.name}: Metal1 pin shape at {poly.bbox()} has {what} (8/25)")
                continue
            net = label.pop()
            info.pins.setdefault(net, kdb.Region()).insert(poly)
        roles = pin_roles(cell.name)
        if cell.name not in CELLS:
            info.defects.append(f"{cell.name}: not a cell of plaxel.cells (no DIRECTION or CLASS known)")
        for net in sorted(info.pins):
            info.pins[net].merge()
            if net not in roles and cell.name in CELLS:
                info.defects.append(f"{cell.name}: pin {net} is not one of its PINS {CELLS[cell.name].PINS}")
        info.obs = (metal - pin_shapes).merged()
    return cells


def _rects(region: kdb.Region) -> list[tuple[int, int, int, int]]:
    """A Manhattan region as rectangles, in a fixed order."""
    boxes = []
    for poly in region.merged().decompose_trapezoids_to_region(kdb.Polygon.TD_simple).each():
        box = poly.bbox()
        boxes.append((box.left, box.bottom, box.right, box.top))
    return sorted(boxes)


def lef_text(gds: Path) -> str:
    """The LEF view of every cell in the GDS, as text; CheckError on any defect of the GDS."""
    cells = read_gds(gds)
    defects = [d for c in cells.values() for d in c.defects]
    if defects:
        raise CheckError("cannot write LEF:\n  " + "\n  ".join(defects))
    out = [
        "# Plaxel standard cells: abstract view written by `python -m plaxel.views.lef` from the cell GDS.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"SITE {SITE_NAME}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {_fmt(SITE_W)} BY {_fmt(SITE_H)} ;",
        f"END {SITE_NAME}",
        "",
    ]
    for name in sorted(cells):
        cell = cells[name]
        box = cell.boundary
        out += [
            f"MACRO {name}",
            f"  CLASS {macro_class(name)} ;",
            "  ORIGIN 0 0 ;",
            f"  FOREIGN {name} 0 0 ;",
            f"  SIZE {_fmt(box.width())} BY {_fmt(box.height())} ;",
            "  SYMMETRY X Y ;",
            f"  SITE {SITE_NAME} ;",
        ]
        roles = pin_roles(name)
        for net in sorted(cell.pins):
            direction, use = roles[net]
            out += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
            if net in RAILS:
                out.append("    SHAPE ABUTMENT ;")
            out += ["    PORT", "      LAYER Metal1 ;"]
            out += [f"        RECT {' '.join(_fmt(v) for v in r)} ;" for r in _rects(cell.pins[net])]
            out += ["    END", f"  END {net}"]
        for net in (WELL_PORTS if name in CELLS and tapless(name) else ()):
            direction, use = WELL_ROLES[net]
            out += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", f"  END {net}"]
        if not cell.obs.is_empty():
            out += ["  OBS", "    LAYER Metal1 ;"]
            out += [f"      RECT {' '.join(_fmt(v) for v in r)} ;" for r in _rects(cell.obs)]
            out.append("  END")
        out += [f"END {name}", ""]
    out.append("END LIBRARY")
    return "\n".join(out) + "\n"


def write_lef(gds: Path, out: Path) -> Path:
    """Write the LEF view of every cell of `gds` to `out`."""
    text = lef_text(gds)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


# ---------------------------------------------------------------- reading a LEF back

@dataclass
class LefPin:
    name: str
    direction: str | None = None
    use: str | None = None
    shape: str | None = None
    rects: list[tuple[str, tuple[int, int, int, int]]] = field(default_factory=list)  # (layer, rect nm)


@dataclass
class LefMacro:
    name: str
    cls: str | None = None
    origin: tuple[int, int] | None = None
    size: tuple[int, int] | None = None
    site: str | None = None
    pins: dict[str, LefPin] = field(default_factory=dict)
    obs: list[tuple[str, tuple[int, int, int, int]]] = field(default_factory=list)


@dataclass
class Lef:
    sites: dict[str, dict] = field(default_factory=dict)
    macros: dict[str, LefMacro] = field(default_factory=dict)


_TOKEN = re.compile(r'"[^"]*"|[^\s;]+|;')


class _Tokens:
    def __init__(self, text: str, path: Path):
        self.path = path
        self.items = []
        for number, line in enumerate(text.splitlines(), 1):
            line = line.split("#", 1)[0]
            self.items += [(tok, number) for tok in _TOKEN.findall(line)]
        self.pos = 0

    def error(self, msg: str) -> CheckError:
        line = self.items[min(self.pos, len(self.items) - 1)][1] if self.items else 0
        return CheckError(f"unparsable LEF {self.path} line {line}: {msg}")

    def next(self) -> str:
        if self.pos >= len(self.items):
            raise self.error("unexpected end of file (truncated?)")
        tok = self.items[self.pos][0]
        self.pos += 1
        return tok

    def peek(self) -> str | None:
        return self.items[self.pos][0] if self.pos < len(self.items) else None

    def statement(self) -> list[str]:
        """Tokens up to the closing ';' (not included)."""
        words = []
        while (tok := self.next()) != ";":
            words.append(tok)
        return words

    def expect(self, word: str) -> None:
        tok = self.next()
        if tok != word:
            self.pos -= 1
            raise self.error(f"expected '{word}', found '{tok}'")

    def nm(self, tok: str) -> int:
        try:
            value = Decimal(tok) * 1000
        except InvalidOperation:
            self.pos -= 1
            raise self.error(f"'{tok}' is not a number") from None
        if value != value.to_integral_value():
            raise self.error(f"{tok} is not on the 1 nm grid")
        return int(value)


def _geometry(toks: _Tokens, into: list) -> None:
    """LAYER/RECT statements up to END (consumed)."""
    layer = None
    while True:
        word = toks.next()
        if word == "END":
            return
        if word == "LAYER":
            args = toks.statement()
            if len(args) != 1:
                raise toks.error("LAYER takes one name")
            layer = args[0]
        elif word == "RECT":
            args = toks.statement()
            if len(args) != 4:
                raise toks.error("RECT takes four numbers")
            if layer is None:
                raise toks.error("RECT before LAYER")
            x1, y1, x2, y2 = (toks.nm(a) for a in args)
            into.append((layer, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))
        else:
            raise toks.error(f"unexpected '{word}' in geometry")


def _end(toks: _Tokens, name: str) -> None:
    tok = toks.next()
    if tok != name:
        raise toks.error(f"END {tok} closes {name}")


def parse_lef(lef: Path) -> Lef:
    """The subset of LEF that write_lef writes; CheckError on anything else or a truncated file."""
    lef = Path(lef)
    if not lef.is_file():
        raise CheckError(f"LEF not found: {lef}")
    try:
        text = lef.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise CheckError(f"cannot read LEF {lef}: {exc}") from exc
    toks = _Tokens(text, lef)
    result = Lef()
    ended = False
    while toks.peek() is not None:
        if ended:
            raise toks.error("text after END LIBRARY")
        word = toks.next()
        if word in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR"):
            if len(toks.statement()) != 1:
                raise toks.error(f"{word} takes one value")
        elif word == "SITE":
            name = toks.next()
            site = {}
            while (key := toks.next()) != "END":
                if key not in ("CLASS", "SYMMETRY", "SIZE"):
                    raise toks.error(f"unexpected '{key}' in SITE")
                site[key] = toks.statement()
            _end(toks, name)
            size = site.get("SIZE", [])
            if len(size) != 3 or size[1] != "BY":
                raise toks.error(f"SITE {name} needs SIZE w BY h")
            site["SIZE"] = (toks.nm(size[0]), toks.nm(size[2]))
            result.sites[name] = site
        elif word == "MACRO":
            macro = _macro(toks, toks.next())
            if macro.name in result.macros:
                raise toks.error(f"MACRO {macro.name} twice")
            result.macros[macro.name] = macro
        elif word == "END":
            _end(toks, "LIBRARY")
            ended = True
        else:
            raise toks.error(f"unexpected '{word}'")
    if not ended:
        raise toks.error("no END LIBRARY (truncated?)")
    return result


def _macro(toks: _Tokens, name: str) -> LefMacro:
    macro = LefMacro(name)
    while True:
        word = toks.next()
        if word == "END":
            _end(toks, name)
            return macro
        if word == "CLASS":
            macro.cls = " ".join(toks.statement())
        elif word == "ORIGIN":
            args = toks.statement()
            if len(args) != 2:
                raise toks.error("ORIGIN takes two numbers")
            macro.origin = (toks.nm(args[0]), toks.nm(args[1]))
        elif word == "FOREIGN":
            toks.statement()
        elif word == "SIZE":
            args = toks.statement()
            if len(args) != 3 or args[1] != "BY":
                raise toks.error("SIZE takes w BY h")
            macro.size = (toks.nm(args[0]), toks.nm(args[2]))
        elif word == "SYMMETRY":
            toks.statement()
        elif word == "SITE":
            args = toks.statement()
            if len(args) != 1:
                raise toks.error("SITE takes one name")
            macro.site = args[0]
        elif word == "PIN":
            pin = LefPin(toks.next())
            while (key := toks.next()) != "END":
                if key in ("DIRECTION", "USE", "SHAPE"):
                    args = toks.statement()
                    if len(args) != 1:
                        raise toks.error(f"{key} takes one value")
                    setattr(pin, key.lower(), args[0])
                elif key == "PORT":
                    _geometry(toks, pin.rects)
                else:
                    raise toks.error(f"unexpected '{key}' in PIN {pin.name}")
            _end(toks, pin.name)
            if pin.name in macro.pins:
                raise toks.error(f"PIN {pin.name} twice in {name}")
            macro.pins[pin.name] = pin
        elif word == "OBS":
            _geometry(toks, macro.obs)
        else:
            raise toks.error(f"unexpected '{word}' in MACRO {name}")


# ---------------------------------------------------------------- checks

def _box_region(rects) -> kdb.Region:
    region = kdb.Region()
    for x1, y1, x2, y2 in rects:
        region.insert(kdb.Box(x1, y1, x2, y2))
    return region


LIBERTY_DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
PG_ROLES = {"primary_power": ("INOUT", "POWER"), "primary_ground": ("INOUT", "GROUND")}
SCHEMATICS = REPO / "schematics"


def default_liberty() -> list[Path]:
    from plaxel.views.liberty import liberty_path
    return [liberty_path(REPO / "views", k) for k in (TYP, SLOW)]


@dataclass
class Stated:
    """What sources apart from the LEF writer state about one cell: pins with DIRECTION and USE, and CLASS."""
    roles: dict[str, tuple[str, str]]
    cls: str
    ports: list[str]                 # the schematic's ports, the well ports included


def liberty_roles(paths: list[Path]) -> dict[str, tuple[dict[str, tuple[str, str]], str]]:
    """{cell: ({pin: (DIRECTION, USE)}, CLASS)} from Liberty files (pin direction, pg_pin pg_type, is_tap_cell,
    is_filler_cell); CheckError when a file is missing or garbled, a value is unknown, or the files differ."""
    from plaxel.views.liberty import read
    found: dict = {}
    for path in paths:
        lib = read(path)
        here = {}
        for c in lib.sub("cell"):
            roles = {}
            for g in c.sub("pg_pin"):
                t = g.simple("pg_type", required=True)
                if t not in PG_ROLES:
                    raise CheckError(f"{Path(path).name}: {c.name} pg_pin {g.name}: pg_type {t} has no LEF USE here")
                roles[g.name] = PG_ROLES[t]
            for g in c.sub("pin"):
                d = g.simple("direction", required=True).strip('"')
                if d not in LIBERTY_DIRECTIONS:
                    raise CheckError(f"{Path(path).name}: {c.name} pin {g.name}: direction {d} has no LEF DIRECTION")
                roles[g.name] = (LIBERTY_DIRECTIONS[d], "SIGNAL")
            cls = ("CORE WELLTAP" if c.simple("is_tap_cell") == "true" else
                   "CORE SPACER" if c.simple("is_filler_cell") == "true" else "CORE")
            here[c.name] = (roles, cls)
        for name, v in here.items():
            if found.setdefault(name, v) != v:
                raise CheckError(f"{name}: the Liberty files state different pins or class: {found[name]} vs {v}")
        if found and set(here) != set(found):
            raise CheckError(f"{Path(path).name}: cells {sorted(set(here) ^ set(found))} are not in every file")
    return found


def _subckt(cell: str, folder: Path) -> tuple[Path, list[str], list[str]]:
    """(path, ports, body lines) of the cell's .SUBCKT in folder/<cell>.cdl; CheckError when missing."""
    path = Path(folder) / f"{cell}.cdl"
    if not path.is_file():
        raise CheckError(f"schematic not found: {path}")
    text = re.sub(r"\n\+", " ", path.read_text())
    m = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\b([^\n]*)$(.*?)^\s*\.ends\b", text, re.I | re.M | re.S)
    if not m:
        raise CheckError(f"{path}: no .SUBCKT {cell} ... .ENDS")
    return path, [w for w in m.group(1).split() if "=" not in w], m.group(2).splitlines()


def schematic_ports(cell: str, folder: Path = SCHEMATICS) -> list[str]:
    """Ports of the cell's .SUBCKT in folder/<cell>.cdl, the well ports included."""
    return _subckt(cell, folder)[1]


def well_roles(cell: str, folder: Path = SCHEMATICS) -> dict[str, tuple[str, str]]:
    """DIRECTION and USE of the schematic's well ports, from the devices whose bulk lies on each: every PMOS
    (an NWell: POWER) or every NMOS (the substrate: GROUND); CheckError for a port of both kinds or of none."""
    path, ports, body = _subckt(cell, folder)
    roles = {}
    for port in (p for p in ports if p in WELL_PORTS):
        kinds = set()
        for line in body:
            words = line.split()
            if words and words[0][0] in "Mm" and len(words) >= 6 and words[4] == port:
                kinds |= {k for k in BULK_USE if k in words[5].lower()}
        if len(kinds) != 1:
            raise CheckError(f"{path}: well port {port} is the bulk of {sorted(kinds) or 'no device'}; "
                             "it must be the bulk of PMOS only (VNW) or NMOS only (VPW)")
        roles[port] = ("INOUT", BULK_USE[kinds.pop()])
    return roles


def stated(names, liberty: list[Path] | None = None, schematics: Path = SCHEMATICS) -> dict[str, Stated]:
    lib = liberty_roles(liberty or default_liberty())
    out = {}
    for name in names:
        if name not in lib:
            raise CheckError(f"{name}: no cell of that name in the Liberty files")
        roles, cls = lib[name]
        roles = {**roles, **well_roles(name, schematics)}
        out[name] = Stated(roles, cls, schematic_ports(name, schematics))
    return out


def check_lef(lef: Path, gds: Path, liberty: list[Path] | None = None, schematics: Path = SCHEMATICS) -> list[str]:
    """Every disagreement of the LEF with the GDS, the Liberty files and the schematics (empty when right).

    A LEF pin rectangle must lie on the GDS pin shape (8/2) of the same net; each GDS pin shape must have a
    LEF rectangle; SIZE must equal the prBoundary; every GDS cell needs a macro. Each macro's pins are the
    schematic's ports, with the DIRECTION and USE that the Liberty files state (pin direction, pg_pin pg_type)
    or, for the well ports, the schematic's bulks, and the CLASS the Liberty files imply (is_tap_cell,
    is_filler_cell). A well pin has no PORT and no GDS shape. Default Liberty files:
    views/plaxel_<corner>.lib of both corners.
    """
    parsed = parse_lef(lef)
    cells = read_gds(gds)
    problems = [d for c in cells.values() for d in c.defects]
    site = parsed.sites.get(SITE_NAME)
    if site is None:
        problems.append(f"SITE {SITE_NAME} missing")
    elif site["SIZE"] != (SITE_W, SITE_H):
        problems.append(f"SITE {SITE_NAME}: SIZE {_fmt(site['SIZE'][0])} BY {_fmt(site['SIZE'][1])}, "
                        f"template {_fmt(SITE_W)} BY {_fmt(SITE_H)}")
    for name in sorted(set(parsed.macros) - set(cells)):
        problems.append(f"MACRO {name}: no cell of that name in the GDS")
    facts = stated(sorted(set(cells) & set(parsed.macros)), liberty, schematics)
    for name in sorted(cells):
        cell = cells[name]
        macro = parsed.macros.get(name)
        if macro is None:
            problems.append(f"MACRO {name}: missing from the LEF")
            continue
        problems += _check_macro(macro, cell, facts[name])
    return problems


def _check_macro(macro: LefMacro, cell: GdsCell, facts: Stated) -> list[str]:
    name = macro.name
    problems = []
    if macro.cls != facts.cls:
        problems.append(f"{name}: CLASS {macro.cls}, the Liberty file implies {facts.cls}")
    if sorted(macro.pins) != sorted(facts.ports):
        problems.append(f"{name}: pins {sorted(macro.pins)}, the schematic's ports are {sorted(facts.ports)}")
    if macro.origin != (0, 0):
        problems.append(f"{name}: ORIGIN {macro.origin}, expected 0 0")
    if macro.site != SITE_NAME:
        problems.append(f"{name}: SITE {macro.site}, expected {SITE_NAME}")
    if cell.boundary is not None:
        want = (cell.boundary.width(), cell.boundary.height())
        if macro.size != want:
            got = "none" if macro.size is None else f"{_fmt(macro.size[0])} BY {_fmt(macro.size[1])}"
            problems.append(f"{name}: SIZE {got} differs from the prBoundary {_fmt(want[0])} BY {_fmt(want[1])}")
    for net in sorted(set(cell.pins) - set(macro.pins)):
        problems.append(f"{name}: GDS pin {net} missing from the LEF")
    for net in sorted(macro.pins):
        pin = macro.pins[net]
        role = facts.roles.get(net)
        if role is None:
            problems.append(f"{name} pin {net}: not a pin or pg_pin of the Liberty cell")
        elif (pin.direction, pin.use) != role:
            problems.append(f"{name} pin {net}: DIRECTION {pin.direction} USE {pin.use}, the Liberty file states "
                            f"{role[0]} {role[1]}")
        shape = cell.pins.get(net)
        if net in WELL_PORTS:
            if pin.rects or shape is not None:
                problems.append(f"{name} pin {net}: a well pin has no PORT and no Metal1 pin shape")
            continue
        if shape is None:
            problems.append(f"{name}: LEF pin {net} has no Metal1 pin shape of that name in the GDS")
            continue
        if (pin.shape == "ABUTMENT") != (net in RAILS):
            problems.append(f"{name} pin {net}: SHAPE {pin.shape}; SHAPE ABUTMENT is for the rails only")
        if not pin.rects:
            problems.append(f"{name} pin {net}: no RECT")
        on_metal1 = []
        for layer, rect in pin.rects:
            if layer != "Metal1":
                problems.append(f"{name} pin {net}: RECT on {layer}; the GDS pins are on Metal1")
                continue
            on_metal1.append(rect)
            off = _box_region([rect]) - shape
            if not off.is_empty():
                problems.append(f"{name} pin {net}: RECT {' '.join(_fmt(v) for v in rect)} is not on the GDS pin "
                                f"shape of {net} ({off.area() / 1e6:.6f} um2 off it)")
        covered = _box_region(on_metal1)
        for poly in sorted(shape.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
            if (kdb.Region(poly) & covered).is_empty():
                problems.append(f"{name} pin {net}: GDS pin shape at {poly.bbox()} has no LEF RECT")
    return problems


def compare_lef(committed: Path, gds: Path) -> None:
    """The committed LEF must equal the one regenerated from the GDS, byte for byte; CheckError lists the lines."""
    committed = Path(committed)
    if not committed.is_file():
        raise CheckError(f"committed LEF not found: {committed}")
    fresh = lef_text(gds)
    old = committed.read_bytes()
    if old == fresh.encode():
        return
    diff = difflib.unified_diff(old.decode(errors="replace").splitlines(), fresh.splitlines(),
                                str(committed), "regenerated", lineterm="", n=1)
    lines = list(diff)
    more = f"\n... {len(lines) - 60} more lines" if len(lines) > 60 else ""
    raise CheckError(f"{committed} differs from the LEF regenerated from {gds} "
                     f"(run python -m plaxel.views.lef):\n" + "\n".join(lines[:60]) + more)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", type=Path, required=True, help="library GDS (build/gds/plaxel.gds)")
    parser.add_argument("--out", type=Path, help="write the LEF here (views/plaxel.lef)")
    parser.add_argument("--check", type=Path, help="check this committed LEF: equal to the regenerated one, "
                        "every pin on its GDS shape, pins and roles as the Liberty files and schematics state")
    parser.add_argument("--liberty", type=Path, action="append", default=None,
                        help="Liberty file stating pin directions (default: views/plaxel_<corner>.lib, both corners)")
    args = parser.parse_args(argv)
    if not args.out and not args.check:
        parser.error("give --out and/or --check")
    try:
        if args.out:
            write_lef(args.gds, args.out)
            print(f"wrote {args.out}")
        if args.check:
            problems = check_lef(args.check, args.gds, args.liberty)
            for p in problems:
                print(f"LEF: {p}", file=sys.stderr)
            compare_lef(args.check, args.gds)
            if problems:
                return 1
            print(f"LEF check: {args.check} matches {args.gds}")
    except CheckError as exc:
        print(f"LEF check failed: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
