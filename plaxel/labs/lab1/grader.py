"""Lab 1's grader: its cells, its items and their points (the lab's handout states the same), and the
lab's own item, the tie check. Run it with `python -m plaxel grade lab1 SOLUTION_DIR ... --out OUT_DIR`."""
from plaxel.grade.items import CellRun
from plaxel.grade.lab import Item, Lab

ALL = ("logic", "tie", "tap", "fill")
CELLS = ("plx_inv_1", "plx_buf_1", "plx_tiehi", "plx_tielo", "plx_tap", "plx_fill_1")


def tie_item(r: CellRun):
    """Each constant output reaches its rail through a device's channel and is not the rail's net
    (plaxel.signoff.tie), on the kit LVS's netlist of the layout when the LVS item ran, else on Magic's."""
    from plaxel.grade.items import extracted_netlist
    from plaxel.signoff.tie import RAIL_OF, check_tie
    netlist = r.lvs.extracted if r.lvs is not None and r.lvs.extracted.is_file() else extracted_netlist(r)
    reasons, info = [], []
    for out, function in r.module.FUNCTIONS.items():
        rail = RAIL_OF[function]
        res = check_tie(netlist, r.cell, out, rail)
        if res.ok:
            info.append(res.reason)
        else:
            reasons.append(f"{out} must reach {rail} through a transistor's channel, never a bare wire: {res.reason}.")
    return (0.0 if reasons else 1.0), reasons, info


LAB = Lab(
    name="lab1",
    title="Lab 1: inverter, buffer, tie, tap and fill",
    cells=CELLS,
    items=(
        Item("template", "Template", 2, ALL),
        Item("drc", "DRC", 3, ALL, needs=("boundary",)),
        Item("lvs", "LVS", 3, ALL, needs=("schematic",)),
        Item("function", "Function", 3, ("logic", "tie"), needs=("pins",)),
        Item("area", "Area", 2, ALL, needs=("boundary",)),
        Item("delay", "Delay", 2, ("logic",), needs=("function",)),
        Item("tie", "Tie output", 2, ("tie",), needs=("pins",)),
    ),
    extra={"tie": tie_item},
)
