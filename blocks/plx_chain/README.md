# plx_chain: the routed block

A small block made only of plaxel cells, placed and routed by OpenROAD-flow-scripts on the platform in
`platform/` and signed off by `python -m plaxel.signoff.block` (the kit's DRC and LVS on the merged GDS,
OpenSTA at both corners).

- Logic: four chains of `plx_inv_1`, 6, 10, 14 and 18 stages long, from inputs `a0`..`a3` to outputs
  `y0`..`y3` (even lengths, so `y<i>` = `a<i>`). `plx_chain.v` is a structural netlist handed to the flow as
  `SYNTH_NETLIST_FILES`: Yosys/ABC cannot map to a library without a NAND/NOR-type gate.
- Physical cells: `plx_tap` placed by `tapcell` (platform/tapcell.tcl, distance from SG13G2 Layout Rules 7.2,
  LU.a/LU.b), `plx_fill_1` placed by `filler_placement` in every free site. The block thus uses every cell.
- Floorplan: die 38.40 x 40.32 um, core 28.80 x 26.88 um (60 sites by 8 rows) at (4.80, 6.72); inputs on the
  left edge and outputs on the right edge (Metal3); power grid of Metal1 followpins and Metal4 straps, which
  are the VDD/VSS pins (platform/pdn.tcl).

## Timing constraints (constraint.sdc)

The course specification and the issue name no clock or figure for this block; these are the block's own
values, and tests/test_spec_values.py compares the SDC as OpenSTA reads it with them.

| constraint | value | why |
|---|---|---|
| clock | virtual `vclk`, period 4.0 ns | the block has no clock pin; a virtual clock times every port-to-port path |
| input delay | 0.8 ns on every input, clock `vclk` | 20 % of the period spent outside the block before it |
| output delay | 0.8 ns on every output, clock `vclk` | 20 % of the period spent after it |
| input transition | 0.1 ns on every input | an edge from a driver like the cells' own |
| load | 0.005 pF on every output | about one inverter input and a short wire |
| max transition | 0.5 ns | design limit |
| max capacitance | 0.1 pF | design limit |
| max fanout | 8 | design limit |
| derates | none | the specification states none; the platform has no derate.tcl |

Units are those of the plaxel Liberty files (ns, pF). Both corners (typ_1p20V_25C, slow_1p08V_125C) use the
kit's one RC set: the SPEF extracted by the flow with the kit's OpenRCX rules (model 0), and the kit
platform's setRC.tcl during placement and routing.
