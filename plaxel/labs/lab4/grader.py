"""Lab 4's grader: its cells, its items and their points (the lab's handout states the same), and the
lab's function and delay items of a multiplexer (plaxel.grade.mux: selects driven complementary). Run it with
`python -m plaxel grade lab4 SOLUTION_DIR ... --out OUT_DIR`."""
from plaxel.grade import mux
from plaxel.grade.lab import Item, Lab

LOGIC = ("logic",)
CELLS = ("plx_mux2_1", "plx_mux4_1")
# Reference cells that are not graded: the taps, inverter and fill of the DRC array.
SUPPORT = ("plx_tap", "plx_inv_1", "plx_fill_1")

LAB = Lab(
    name="lab4",
    title="Lab 4: the 2:1 and 4:1 routing multiplexers",
    cells=CELLS,
    items=(
        Item("template", "Template", 2, LOGIC),
        Item("drc", "DRC", 3, LOGIC, needs=("boundary",)),
        Item("lvs", "LVS", 3, LOGIC, needs=("schematic",)),
        Item("function", "Function", 3, LOGIC, needs=("pins",)),
        Item("area", "Area", 2, LOGIC, needs=("boundary",)),
        Item("delay", "Delay", 2, LOGIC, needs=("function",)),
    ),
    extra={"function": mux.function_item, "delay": mux.delay_item},
    support=SUPPORT,
    prepare={"delay": mux.prepare_delay},
)
