"""The cells, one module each; CELLS maps a cell name to its module.

Each module states the cell's intent beside its layout:
- NAME; SITES (width in sites); PINS: the signal pins in the Verilog model's port order, then VDD and VSS;
- KIND: "logic" (has an input), "tie" (a constant output), "latch" (stores a bit), "switch" (a transmission
  gate: its output is not driven while it is off), "tap" or "fill";
- FUNCTIONS: output pin -> Liberty function ("!A", "A", "1", "0"; a latch's "IQ", "IQN"); every other signal
  pin is an input;
- KIT_NEAREST: the kit's nearest cell, for comparison in the reports only (None where the kit has none);
- draw(): the gdstk cell.
A switch states THREE_STATE (output pin -> the Liberty three_state expression: when it is 1 the output is
not driven). A cell with complementary inputs (a latch's DB, a multiplexer's SB) states COMPLEMENTS (an input
driven as the complement of another); an input vector in which such a pair is equal is outside the cell's use.
A latch cell also states LATCH (its Liberty latch group: enable and data_in) and STORAGE_NODES (the
schematic's nets that hold the bit).
Cells with devices and no ties ("logic", "tie", "latch", "switch") are tapless: their schematics carry the well ports VNW and
VPW after the supplies (the Plaxel template, section Tap policy).
"""
from plaxel.cells import plx_fill_1, plx_inv_1, plx_tap
from plaxel.cells import plx_tiehi, plx_tielo
from plaxel.cells import plx_buf_1, plx_buf_2, plx_inv_2
from plaxel.cells import plx_cfgbit
from plaxel.cells import plx_tgsw, plx_mux2_1, plx_mux4_1

MODULES = (plx_inv_1, plx_tap, plx_fill_1, plx_tiehi, plx_tielo, plx_buf_1, plx_inv_2, plx_buf_2, plx_cfgbit,
           plx_tgsw, plx_mux2_1, plx_mux4_1)
CELLS = {m.NAME: m for m in MODULES}
SUPPLIES = ("VDD", "VSS")
WELL_PORTS = ("VNW", "VPW")          # NWell (PMOS bulks) and substrate (NMOS bulks) of a tapless cell


def signal_pins(name: str) -> list[str]:
    return [p for p in CELLS[name].PINS if p not in SUPPLIES]


def outputs(name: str) -> list[str]:
    return [p for p in signal_pins(name) if p in CELLS[name].FUNCTIONS]


def inputs(name: str) -> list[str]:
    return [p for p in signal_pins(name) if p not in CELLS[name].FUNCTIONS]


def tapless(name: str) -> bool:
    """A cell with devices and no well or substrate tie of its own."""
    return CELLS[name].KIND in ("logic", "tie", "latch", "switch")
