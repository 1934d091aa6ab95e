"""Build the library's GDS, and the compositions that sign-off checks cells in.

    python -m plaxel.library OUT_DIR      writes OUT_DIR/<cell>.gds, plaxel.gds and the compositions

Compositions (each with a CDL that instantiates the cells by position, in the Verilog port order), all derived
from plaxel.cells.CELLS:
- plx_row_<cell> (plx_row_inv_1, plx_row_buf_1, ...): plx_tap | <cell> | plx_tap, each tapless cell between two
  taps (a tapless cell alone fails the latch-up rules; the Plaxel template, section Tap policy);
- plx_array: four abutted rows, alternate rows mirrored about x, each row holding every cell of the library in
  another order (rotated row to row, odd rows reversed) and at another site offset, with Metal2 straps joining
  the rails of equal name.
"""
import sys
from pathlib import Path

import gdstk

from plaxel import REPO, CheckError
from plaxel import template as T
from plaxel.cells import CELLS, SUPPLIES, WELL_PORTS, tapless
from plaxel.cells.draw import rect
from plaxel.kit import LAYERS
from plaxel.rules import RULES as R

SCHEMATICS = REPO / "schematics"
LIB_NAME = "plaxel"


def _library() -> gdstk.Library:
    return gdstk.Library(LIB_NAME, unit=1e-6, precision=1e-9)


def cells() -> dict:
    return {name: mod.draw() for name, mod in CELLS.items()}


def build(out: Path) -> dict:
    """Write each cell to out/<cell>.gds and all of them to out/plaxel.gds; returns {name: path}."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    drawn = cells()
    paths = {}
    for name, cell in drawn.items():
        lib = _library()
        lib.add(cell)
        paths[name] = out / f"{name}.gds"
        lib.write_gds(paths[name])
    lib = _library()
    lib.add(*drawn.values())
    lib.write_gds(out / f"{LIB_NAME}.gds")
    paths[LIB_NAME] = out / f"{LIB_NAME}.gds"
    return paths


def schematic(name: str) -> str:
    return (SCHEMATICS / f"{name}.cdl").read_text()


TAP = "plx_tap"
FILL = "plx_fill_1"
ARRAY_ROWS = 4


def row_name(cell: str) -> str:
    """The between-taps row of a tapless cell: plx_row_<cell without the prefix>."""
    return "plx_row_" + cell[len(T.CELL_PREFIX):]


def row_between_taps(cell: str) -> list:
    tap_sites = CELLS[TAP].SITES
    return [[(TAP, 0), (cell, tap_sites), (TAP, tap_sites + CELLS[cell].SITES)]]


def array_rows(n_rows: int = ARRAY_ROWS) -> list:
    """Rows of plx_array, bottom first: (cell, x in sites). Row r: r % 2 fill sites, a tap, every other cell of
    the library rotated by r (reversed in the odd, mirrored rows), a tap; so each row places the cells at other
    offsets and beside other neighbours than the row it shares a rail with."""
    others = [n for n in CELLS if n != TAP]
    rows = []
    for r in range(n_rows):
        k = r % len(others)
        order = others[k:] + others[:k]
        if r % 2:
            order.reverse()
        row, x = [], 0
        for name in [FILL] * (r % 2) + [TAP] + order + [TAP]:
            row.append((name, x))
            x += CELLS[name].SITES
        rows.append(row)
    return rows


def compositions() -> dict:
    """Every composition: top cell name -> rows, the between-taps rows first, then the array."""
    comps = {row_name(n): row_between_taps(n) for n in CELLS if tapless(n)}
    comps["plx_array"] = array_rows()
    return comps


def _label(cell, name, x, y):
    lay, dt = LAYERS["Metal1.text"]
    cell.add(gdstk.Label(name, (x, y), layer=lay, texttype=dt))


def _pin_centres(cell: gdstk.Cell) -> dict:
    """Pin name -> centre of its Metal1 text label, in the cell's own coordinates."""
    lay, dt = LAYERS["Metal1.text"]
    return {lab.text: lab.origin for lab in cell.labels if (lab.layer, lab.texttype) == (lay, dt)}


def _sites(cell: gdstk.Cell) -> int:
    """Width of a cell in sites, from its prBoundary."""
    lay, dt = LAYERS["prBoundary"]
    boxes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (lay, dt)]
    if len(boxes) != 1:
        raise CheckError(f"{cell.name}: {len(boxes)} prBoundary shapes, expected one")
    (x0, _), (x1, _) = boxes[0]
    return round((x1 - x0) / T.SITE)


# A cell's well ports join the rails in a row: the taps tie the NWell to VDD and the substrate to VSS.
WELL_NETS = {"VNW": "VDD", "VPW": "VSS"}


def instance_ports(name: str) -> list[str]:
    """A library cell's ports in the order its instances connect: the Verilog port order (PINS: signal pins,
    then VDD and VSS), then the well ports of a tapless cell. Never read from the schematic under test, so
    that a port-order error in a schematic's .SUBCKT line connects the wrong nets."""
    return list(CELLS[name].PINS) + (list(WELL_PORTS) if tapless(name) else [])


def compose_rows(top: str, rows, drawn: dict, cdl: dict, ports: dict) -> tuple[gdstk.Cell, str]:
    """Abut rows of cells (row r mirrored about x when odd) and write the composition's CDL.

    rows: [[(cell name, x in sites), ...], ...], bottom row first; drawn: name -> gdstk cell; cdl: name -> the
    cell's schematic text; ports: name -> its ports in instance order. Each instance connects by position: a signal
    pin to a top net labelled <pin>_<k> (k: the instance's place among those with signal pins; just <pin> when one
    instance has signal pins), VDD and VSS to the rails, the well ports to the rail their taps tie them to.
    CheckError when two signal nets, or a signal net and a rail, share a name (case aside, as SPICE reads it)."""
    cell = gdstk.Cell(top)
    lines, nets = [], []
    with_signals = [(r, i) for r, row in enumerate(rows) for i, (name, _) in enumerate(row)
                    if set(ports[name]) - set(SUPPLIES) - set(WELL_NETS)]
    width = max(x + _sites(drawn[c]) for row in rows for c, x in row) * T.SITE
    for r, row in enumerate(rows):
        mirrored = r % 2 == 1
        y0 = (r + 1) * T.HEIGHT if mirrored else r * T.HEIGHT
        for i, (name, x) in enumerate(row):
            origin = (x * T.SITE, y0)
            cell.add(gdstk.Reference(drawn[name], origin, x_reflection=mirrored))
            centres = _pin_centres(drawn[name])
            conns = []
            for pin in ports[name]:
                if pin in SUPPLIES or pin in WELL_NETS:
                    conns.append(WELL_NETS.get(pin, pin))
                    continue
                if pin not in centres:
                    raise CheckError(f"{name}: pin {pin} has no label in its layout")
                k = with_signals.index((r, i))
                net = pin if len(with_signals) == 1 else f"{pin}_{k}"
                px, py = centres[pin]
                _label(cell, net, origin[0] + px, y0 - py if mirrored else y0 + py)
                conns.append(net)
                nets.append(net)
            lines.append(f"X{r}_{i} {' '.join(conns)} {name}")
    _distinct(top, nets)
    if len(rows) > 1:
        _straps(cell, len(rows), width)
    _label(cell, "VSS", T.SITE / 2, 0.0)
    _label(cell, "VDD", T.SITE / 2, T.HEIGHT)
    used = sorted({name for row in rows for name, _ in row})
    text = [f"* {top}: composition written by plaxel.library from its placement list.",
            *[cdl[n] for n in used], f".SUBCKT {top} {' '.join(nets)} VDD VSS", *lines, f".ENDS {top}", ""]
    return cell, "\n".join(text)


def _distinct(top: str, nets: list[str]) -> None:
    """CheckError when signal nets share a name with each other or with a rail, case aside."""
    seen: dict[str, list[str]] = {s.upper(): [s] for s in SUPPLIES}
    for net in nets:
        seen.setdefault(net.upper(), []).append(net)
    shared = {k: v for k, v in seen.items() if len(v) > 1}
    if shared:
        raise CheckError(f"{top}: signal nets share a name and would be joined: "
                         f"{'; '.join(' and '.join(v) for v in shared.values())}")


def _straps(cell, n_rows: int, width: float) -> None:
    """Metal2 straps on two Metal2 tracks inside the array, with a Via1 on each rail of their net."""
    v, m2 = R["V1.a"], R["Mn.a"]
    for k, net_rails in ((1, range(0, n_rows + 1, 2)), (3, range(1, n_rows + 1, 2))):
        x = k * T.SITE
        ys = [j * T.HEIGHT for j in net_rails]
        if len(ys) < 2:
            continue                          # one rail of this net (two rows share one VDD): nothing to join
        rect(cell, "Metal2", x - m2 / 2, ys[0] - v / 2 - R["M2.c1"], x + m2 / 2, ys[-1] + v / 2 + R["M2.c1"])
        for y in ys:
            rect(cell, "Via1", x - v / 2, y - v / 2, x + v / 2, y + v / 2)


def compose(out: Path) -> dict:
    """Write the compositions (GDS with the cells, and CDL) to out; returns {top: (gds, cdl)}."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    result = {}
    drawn = cells()
    cdl = {n: schematic(n) for n in CELLS}
    ports = {n: instance_ports(n) for n in CELLS}
    for top, rows in compositions().items():
        cell, cdl_text = compose_rows(top, rows, drawn, cdl, ports)
        lib = _library()
        lib.add(cell, *drawn.values())
        gds, net = out / f"{top}.gds", out / f"{top}.cdl"
        lib.write_gds(gds)
        net.write_text(cdl_text)
        result[top] = (gds, net)
    return result


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    out = Path(argv[0]) if argv else REPO / "build" / "gds"
    for name, path in build(out).items():
        print(f"{name}: {path}")
    for top, (gds, cdl) in compose(out).items():
        print(f"{top}: {gds} {cdl}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
