"""Lab 2's grader: its cell, its items and their points (the lab's handout states the same), and the
lab's own items, write and hold (plaxel.grade.storage) and the critical charge (plaxel.grade.qcrit). Run it
with `python -m plaxel grade lab2 SOLUTION_DIR ... --out OUT_DIR`."""
from plaxel.grade import qcrit, storage
from plaxel.grade.lab import Item, Lab

LATCH = ("latch",)
CELLS = ("plx_cfgbit",)
# Reference cells that are not graded: the taps, inverter and fill of the DRC array, and the bench's drivers
# (plx_inv_1 on D and DB, plx_buf_1 on WE) and load (plx_inv_1).
SUPPORT = ("plx_tap", "plx_inv_1", "plx_fill_1", "plx_buf_1")

LAB = Lab(
    name="lab2",
    title="Lab 2: the configuration bit",
    cells=CELLS,
    items=(
        Item("template", "Template", 2, LATCH),
        Item("drc", "DRC", 3, LATCH, needs=("boundary",)),
        Item("lvs", "LVS", 3, LATCH, needs=("schematic",)),
        Item("storage", "Write and hold", 3, LATCH, needs=("pins",)),
        Item("area", "Area", 2, LATCH, needs=("boundary",)),
        Item("qcrit", "Critical charge", 4, LATCH, needs=("pins",)),
    ),
    extra={"storage": storage.storage_item, "qcrit": qcrit.qcrit_item},
    support=SUPPORT,
    prepare={"storage": storage.prepare, "qcrit": qcrit.prepare},
)
