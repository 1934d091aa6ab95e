"""Template conformance of a student's cell, read from its GDS before any kit tool runs (docs/template.md).

- Layers: every shape and label on a layer of the project's kit table (plaxel.kit.LAYERS).
- Boundary: exactly one prBoundary (189/4) rectangle in the cell itself, from (0, 0) to (W, HEIGHT), W a whole
  number of sites (T.SITE). This is the fact "boundary": without it the cell cannot be placed in a row.
- Rails: Metal1 covers VSS (y = -RAIL_W/2..RAIL_W/2) and VDD (HEIGHT -/+ RAIL_W/2) over the full width, but not
  the full width one grid step further into the cell (a rail no wider than RAIL_W), and no Metal1 lies outside
  the boundary's x range or beyond the outer rail edges.
- Pins: each pin of the cell (its PINS, supplies included) has a label on Metal1 text (8/25) in the cell
  itself, standing on a Metal1 pin-purpose shape (8/2) that lies on Metal1 drawing (8/0); no label on Metal1
  text names anything else. This is the fact "pins".
Compared in database units of the layout (integers), so that a value one grid step off is off.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from plaxel import kit
from plaxel import template as T
from plaxel.rules import RULES as R

LAYER_NAMES = {v: k for k, v in kit.LAYERS.items()}


@dataclass
class TemplateFacts:
    problems: list[str] = field(default_factory=list)
    boundary: bool = False
    pins: bool = False
    sites: int = 0

    @property
    def ok(self) -> bool:
        return not self.problems


def _name(layer: int, datatype: int) -> str:
    return f"{LAYER_NAMES[(layer, datatype)]} {layer}/{datatype}" if (layer, datatype) in LAYER_NAMES \
        else f"{layer}/{datatype}"


def check_template(gds: Path, cell: str, pins: list[str]) -> TemplateFacts:
    import klayout.db as kdb
    facts = TemplateFacts()
    say = facts.problems.append
    layout = kit.read_layout(gds)
    top = layout.cell(cell)
    dbu = layout.dbu

    def du(v: float) -> int:
        return int(round(v / dbu))

    # Layers of every shape and label, sub-cells included.
    stray = set()
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        if (info.layer, info.datatype) not in LAYER_NAMES and not top.begin_shapes_rec(li).at_end():
            stray.add((info.layer, info.datatype))
    for lay, dt in sorted(stray):
        say(f"Shapes or labels on layer {lay}/{dt}, which is not a layer of the kit's table "
            f"(gdstk puts labels on layer 0 unless told: pin labels go on Metal1 text 8/25).")

    def layer(name: str):
        return layout.find_layer(*kit.LAYERS[name])

    def region(name: str, flat: bool = True):
        li = layer(name)
        if li is None:
            return kdb.Region()
        return kdb.Region(top.begin_shapes_rec(li)) if flat else kdb.Region(top.shapes(li))

    # Boundary.
    bnd = layer("prBoundary")
    boxes = [] if bnd is None else [s for s in top.shapes(bnd).each() if s.is_box() or s.is_polygon()]
    height, site = du(T.HEIGHT), du(T.SITE)
    if len(boxes) != 1:
        say(f"The cell has {len(boxes)} prBoundary (189/4) shapes; it needs exactly one rectangle.")
    else:
        shape = boxes[0]
        box = shape.bbox()
        if shape.is_polygon() and not shape.polygon.is_box():
            say("The prBoundary (189/4) shape is not a rectangle.")
        elif (box.left, box.bottom) != (0, 0):
            say(f"The prBoundary starts at ({box.left * dbu:g}, {box.bottom * dbu:g}); the cell's origin is its "
                f"lower-left corner (0, 0).")
        elif box.height() != height:
            say(f"The cell is {box.height() * dbu:g} um high; the template's height is {T.HEIGHT:g} um.")
        elif box.width() <= 0 or box.width() % site:
            say(f"The cell is {box.width() * dbu:g} um wide, not a whole number of {T.SITE:g} um sites.")
        else:
            facts.boundary = True
            facts.sites = box.width() // site
    width = facts.sites * site if facts.boundary else (boxes[0].bbox().width() if len(boxes) == 1 else 0)

    # Rails.
    metal1 = region("Metal1")
    half = du(T.RAIL_W / 2)
    grid = max(1, du(R["grid"]))
    if width > 0:
        for net, yc in (("VSS", 0), ("VDD", height)):
            gap = kdb.Region(kdb.Box(0, yc - half, width, yc + half)) - metal1
            if not gap.is_empty():
                say(f"The {net} rail is not Metal1 over the full width from y = {(yc - half) * dbu:g} to "
                    f"{(yc + half) * dbu:g} um (a {T.RAIL_W:g} um rail centred on the cell edge).")
            inner = yc + half if yc == 0 else yc - half - grid
            if (kdb.Region(kdb.Box(0, inner, width, inner + grid)) - metal1).is_empty():
                say(f"The {net} rail is wider than {T.RAIL_W:g} um: Metal1 runs the full width past "
                    f"y = {(yc + half if yc == 0 else yc - half) * dbu:g} um, into the cell.")
        outside = metal1 - kdb.Region(kdb.Box(0, -half, width, height + half))
        if not outside.is_empty():
            b = outside.bbox()
            say(f"Metal1 reaches outside the cell's rows and rails (around x = {b.left * dbu:g}..{b.right * dbu:g}, "
                f"y = {b.bottom * dbu:g}..{b.top * dbu:g} um); only the rails may touch the cell's edges.")

    # Pins.
    text_li = layer("Metal1.text")
    labels = [] if text_li is None else [s.text for s in top.shapes(text_li).each(kdb.Shapes.STexts)]
    pin_shapes = region("Metal1.pin")
    facts.pins = True
    for p in pins:
        mine = [t for t in labels if t.string == p]
        if not mine:
            elsewhere = _label_layers(layout, top, p)
            hint = f" (a label {p} is on {', '.join(elsewhere)}; the kit's LVS reads only Metal1 text 8/25)" \
                if elsewhere else ""
            say(f"Pin {p} has no label on Metal1 text (8/25) in the cell{hint}.")
            facts.pins = False
            continue
        for t in mine:
            spot = kdb.Region(kdb.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1))
            on_pin = pin_shapes & spot
            if on_pin.is_empty():
                say(f"The label {p} at ({t.x * dbu:g}, {t.y * dbu:g}) does not stand on a Metal1 pin shape (8/2).")
                facts.pins = False
            elif not ((pin_shapes.interacting(spot)) - metal1).is_empty():
                say(f"The Metal1 pin shape (8/2) of {p} is not covered by Metal1 drawing (8/0).")
                facts.pins = False
    for t in labels:
        if t.string not in pins:
            say(f"The label {t.string!r} on Metal1 text is not a pin of {cell} (its pins: {', '.join(pins)}).")
    return facts


def _label_layers(layout, top, text: str) -> list[str]:
    import klayout.db as kdb
    found = []
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text() and s.text_string == text:
                found.append(_name(info.layer, info.datatype))
                break
            it.next()
    return found
