"""Lab 3's grader: its cell, its items and their points (the lab's handout states the same), and the
lab's own items, pass and isolate (plaxel.grade.switch). Run it with
`python -m plaxel grade lab3 SOLUTION_DIR ... --out OUT_DIR`."""
from plaxel.grade import switch
from plaxel.grade.lab import Item, Lab

SWITCH = ("switch",)
CELLS = ("plx_tgsw",)
# Reference cells that are not graded: the taps, inverter and fill of the DRC array, and the bench's
# configuration bit (plx_cfgbit, the lab 2 cell), its drivers (plx_inv_1 on D and DB, plx_buf_1 on WE), the data
# driver (plx_buf_1) and the load (plx_inv_1).
SUPPORT = ("plx_tap", "plx_inv_1", "plx_fill_1", "plx_buf_1", "plx_cfgbit")

LAB = Lab(
    name="lab3",
    title="Lab 3: the transmission-gate routing switch",
    cells=CELLS,
    items=(
        Item("template", "Template", 2, SWITCH),
        Item("drc", "DRC", 3, SWITCH, needs=("boundary",)),
        Item("lvs", "LVS", 3, SWITCH, needs=("schematic",)),
        Item("pass", "Pass", 3, SWITCH, needs=("pins",)),
        Item("isolate", "Isolate", 3, SWITCH, needs=("pins",)),
        Item("area", "Area", 2, SWITCH, needs=("boundary",)),
    ),
    extra={"pass": switch.pass_item, "isolate": switch.isolate_item},
    support=SUPPORT,
    prepare={"pass": switch.prepare("pass"), "isolate": switch.prepare("isolate")},
)
