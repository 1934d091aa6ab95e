# plx_chain: the routed block

The library's block: every plaxel cell, placed and routed by OpenROAD-flow-scripts on the platform in
`platform/` and signed off by `python -m plaxel.signoff.block` (the kit's DRC and LVS, flattened and
hierarchical, on the merged GDS; OpenSTA at both corners), its delays held against ngspice by
`python -m plaxel.signoff.block_sim`. The same runner takes any block folder whose config.mk states
`DESIGN_NAME` (`python -m plaxel.signoff.block path/to/block`).

- Logic: `plx_chain.v`, a structural netlist handed to the flow as `SYNTH_NETLIST_FILES` (Yosys/ABC cannot
  map to a library without a NAND/NOR-type gate). Four chains from inputs `a0`..`a3` to outputs `y0`..`y3`
  mixing both drives of the inverter (`plx_inv_1`, `plx_inv_2`) and of the buffer (`plx_buf_1`, `plx_buf_2`):
  6 stages (y0 = a0), 5 (y1 = !a1), 12 (y2 = a2) and 17 (y3 = !a3). Four constant outputs `k0`..`k3`, each a
  cell whose input is a constant (`1'b1`, `1'b0`): k0 = k1 = 1, k2 = k3 = 0.
- Constants: the flow turns them into tie cells (platform/constants.tcl runs `insert_tiecells` with
  `plx_tiehi`/`plx_tielo`, then the floorplan's `repair_tie_fanout` gives each load its own tie cell). The
  constant outputs are not timing paths: OpenSTA has no path to them, and block_sim checks their level instead.
- Buffers: the netlist instantiates 8 (`plx_buf_1` and `plx_buf_2`); the flow buffers the ports
  (`buffer_ports` at global placement) and runs `repair_design` in the resize step.
- Physical cells: `plx_tap` placed by `tapcell` (platform/tapcell.tcl, distance from SG13G2 Layout Rules 7.2,
  LU.a/LU.b), `plx_fill_1` placed by `filler_placement` in every free site.
- Floorplan: die 41.28 x 47.04 um, core 31.68 x 33.60 um (66 sites by 10 rows) at (4.80, 6.72); inputs on
  the left edge and outputs on the right edge (Metal3); power grid of Metal1 followpins joined to a
  Metal3/Metal4 ring around the core, whose Metal4 sides are the VDD/VSS pins (platform/pdn.tcl).

## What the flow did with the cells

Measured by the block step of `make -o views report` (`python -m plaxel.report`, which runs
plaxel.signoff.block and block_sim) at commit 825f72b; reports/signoff.md holds the same figures. The runner
reports them on every run (BlockResult.steps, .roles, .inserted): the instances of each step's database
against the step before.

| cell | in the netlist | added by the flow | in the final DEF |
|---|---|---|---|
| plx_inv_1 | 17 | 0 | 17 |
| plx_inv_2 | 11 | 0 | 11 |
| plx_buf_1 | 8 | 7 (port buffers) | 15 |
| plx_buf_2 | 8 | 0 | 8 |
| plx_tiehi | 0 | 2 (ties) | 2 |
| plx_tielo | 0 | 2 (ties) | 2 |
| plx_tap | 0 | 24 (tapcell) | 24 |
| plx_fill_1 | 0 | 405 (filler_placement) | 405 |

- Ties: `insert_tiecells` made one tie cell per constant net, `repair_tie_fanout` one per load: 2 `plx_tiehi`
  (k0, k3) and 2 `plx_tielo` (k1, k2).
- Port buffers: `buffer_ports` put a `plx_buf_1` after 3 of the 4 inputs and before the 4 timed outputs
  (y0..y3); it left `a1`, whose first stage is already a `plx_buf_1`, and the constant outputs k0..k3.
- repair_design inserted no buffer and resized no cell: the block has no slew, capacitance, fanout or wire
  length violation to repair (worst max-slew slack 0.40 ns of 0.5 ns). The floorplan's timing repair found no
  setup violation. No cell of the netlist was removed or resized.
- Sign-off of that run: kit DRC 0; kit LVS match flattened and hierarchical; worst setup slack 1.3316 ns at
  typ_1p20V_25C and 0.7718 ns at slow_1p08V_125C (worst delay 1.0684 / 1.6282 ns); block_sim: every chain,
  edge and corner within 3.8 % of OpenSTA (limit 5 %), the constant outputs on their rails at both corners.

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
