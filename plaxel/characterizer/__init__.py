"""The characterizer: ngspice runs on the extracted cells give the figures that plaxel.views.liberty writes.

    python -m plaxel.characterizer --out views [--gds DIR] [--run DIR] [--compare DIR] [--workers N]
                                   [--netlist CELL=PATH ...]

What is measured (plaxel.characterizer.run plans the decks and runs them in parallel, one ngspice process and
thread a deck, each in its own folder):
- Delay and transition tables (NLDM) of each logic cell's arc over the slew and load indices of the kit's own
  sg13g2_inv_1 tables at the same corner (7 x 7, 0.0186-2.5074 ns, 0.001-0.3 pF) plus EXTRA_SLEWS and
  EXTRA_LOADS (9 x 10), with the kit Liberty's thresholds, slew derate and units, read from that file in code.
  Single-input cells of either sense: the output's direction follows the cell's function, and timing_sense
  is what the measured output levels show (decks.sense_of). Cells of several inputs: below.
- The input edge: an ideal source playing a driver-shaped waveform (plaxel.characterizer.shape).
- Input pin capacitance: charge into the pin while the input moves between the slew thresholds, over that
  voltage step, at the middle slew and load index; `capacitance` is the greater of the rise and fall values.
- DC states (every cell, every legal input state): the power from all sources (VDD and the inputs), written per state
  as leakage_power with `when` and as their mean in cell_leakage_power; each output's voltage against the
  function with the logic check's bounds (the tie cells' constant included).
- Area: the cell's prBoundary (189/4) rectangle in its GDS.
- Latch cells (KIND "latch": plx_cfgbit), plaxel.characterizer.latch: enable-to-output and data-to-output
  NLDM tables of both outputs, setup and hold of the data against the enable's falling edge by bisection,
  input pin capacitance and leakage per stored state, written by plaxel.views.liberty_latch.
- Cells of several inputs (logic cells such as plx_mux2_1, plx_mux4_1, and the switch plx_tgsw),
  plaxel.characterizer.multi: every arc with the other inputs in each state that sensitises it, each state
  simulated at the tables' corner and middle points and full tables for the states worst there or within 1 %
  of the worst (plaxel.characterizer.screen), the table written being the pointwise worst (greatest delay and
  transition, per output edge) over those states; timing_sense positive_unate or
  negative_unate when every state shows it, non_unate when both occur; a complement (SB) switching with its
  partner on the mirrored ramp, its arc read from its own edge; leakage per legal state (no complementary pair
  equal); a switch's arc with it on, its configuration pins (C, CB) without arcs. The states: plaxel.views.states.
"""
