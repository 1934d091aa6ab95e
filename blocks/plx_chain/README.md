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
- Storage: a configuration bit `b0` (`plx_cfgbit`) written through its write port: D from input `d` through a
  `plx_buf_1` (`w0`), DB the complement of D through a `plx_inv_1` (`w1`), WE from input `we` through a
  `plx_buf_2` (`w2`); the outputs `q` = Q and `qb` = QB, each through a `plx_inv_1` from the other storage node
  (`w3` from QB, `w4` from Q). OpenSTA times it with `we` as a clock (below): the latch's setup and hold at WE's
  falling edge, and WE through Q and QB to the outputs. block_sim compares only the paths made of logic cells
  from input ports to output ports: the paths to the latch's D, DB and WE end there, and its outputs start
  no compared path.
- Constants: the flow turns them into tie cells (platform/constants.tcl runs `insert_tiecells` with
  `plx_tiehi`/`plx_tielo`, then the floorplan's `repair_tie_fanout` gives each load its own tie cell). The
  constant outputs are not timing paths: OpenSTA has no path to them, and block_sim checks their level instead.
- Buffers: the netlist instantiates 8 (`plx_buf_1` and `plx_buf_2`); the flow buffers the ports
  (`buffer_ports` at global placement) and runs `repair_design` in the resize step.
- Physical cells: `plx_tap` placed by `tapcell` (platform/tapcell.tcl, distance from SG13G2 Layout Rules 7.2,
  LU.a/LU.b), `plx_fill_1` placed by `filler_placement` in every free site.
- Clock tree: none. `we` reaches the latch's WE pin through the netlist's own `plx_buf_2`; platform/no_cts.tcl
  skips clock-tree synthesis (a clock from a port is allowed, any other clock source fails the step).
- Floorplan: die 41.28 x 47.04 um, core 31.68 x 33.60 um (66 sites by 10 rows) at (4.80, 6.72); inputs on
  the left edge and outputs on the right edge (Metal3); power grid of Metal1 followpins joined to a
  Metal3/Metal4 ring around the core, whose Metal4 sides are the VDD/VSS pins (platform/pdn.tcl). The
  configuration bit fits this core (about 44 % of its sites hold cells with devices or taps).

## What the flow did with the cells

Measured by `python -m plaxel.report --out reports/signoff.md` (its block step, plaxel.signoff.block and
plaxel.signoff.block_sim) at commit e749792, with the characterized plx_cfgbit in views/; reports/signoff.md
holds that run's figures. The runner reports these figures on every run (BlockResult.steps, .roles,
.inserted): the instances of each step's database against the step before.

| cell | in the netlist | added by the flow | in the final DEF |
|---|---|---|---|
| plx_inv_1 | 20 | 0 | 20 |
| plx_inv_2 | 11 | 0 | 11 |
| plx_buf_1 | 9 | 9 (port buffers) | 18 |
| plx_buf_2 | 9 | 0 | 9 |
| plx_cfgbit | 1 | 0 | 1 |
| plx_tiehi | 0 | 2 (ties) | 2 |
| plx_tielo | 0 | 2 (ties) | 2 |
| plx_tap | 0 | 24 (tapcell) | 24 |
| plx_fill_1 | 0 | 372 (filler_placement) | 372 |

- Ties: `insert_tiecells` made one tie cell per constant net, `repair_tie_fanout` one per load: 2 `plx_tiehi`
  (k0, k3) and 2 `plx_tielo` (k1, k2).
- Port buffers: `buffer_ports` put a `plx_buf_1` after 3 of the 6 inputs (a0, a2, a3) and before the 6 timed
  outputs (y0..y3, q, qb); it left `a1` and `d`, whose first stage is already a `plx_buf_1`, the clock input
  `we`, and the constant outputs k0..k3.
- repair_design inserted no buffer and resized no cell: the block has no slew, capacitance, fanout or wire
  length violation to repair (worst max-slew slack 0.40 ns of 0.5 ns). The floorplan's timing repair found no
  setup violation. No cell of the netlist was removed or resized.
- Sign-off of that run: kit DRC 0; kit LVS match flattened and hierarchical; tap reach 15.36 um (limit 20 um).
  Worst setup slack 0.8731 ns at typ_1p20V_25C and 0.6835 ns at slow_1p08V_125C; the chains' worst delay
  (y3) 1.0678 / 1.6271 ns. The latch's DB-to-Q/QB arcs are combinational in Liberty and OpenSTA treats only
  D as the latch's data_in, so it times a path from d through DB and the latch to q as if the latch were
  always transparent (pessimistic).
- The latch's checks (typ / slow): D setup against WE's rising edge 2.1210 / 2.1193 ns, with 0.8855 /
  0.8475 ns it could borrow up to the falling edge (none borrowed); DB setup at WE's falling edge 2.9587 /
  2.9119 ns; hold at WE's falling edge D 0.8894 / 0.9209 ns, DB 1.0368 / 1.0840 ns. block_sim: every chain,
  edge and corner compared with OpenSTA, the largest difference 0.75 of the 5 % limit; the constant outputs
  on their rails at both corners; the paths d -> D, d -> DB, we -> WE, Q -> qb and QB -> q found and not
  compared.

## Timing constraints (constraint.sdc)

The course specification and the issue name no clock or figure for this block; these are the block's own
values, and tests/test_spec_values.py compares the SDC as OpenSTA reads it with them.

| constraint | value | why |
|---|---|---|
| clock | virtual `vclk`, period 4.0 ns | the chains have no clock pin; a virtual clock times every port-to-port path |
| clock | `we` on port `we`, period 4.0 ns, high from 0 to 1.0 ns, propagated | the latch's write enable: it is transparent while WE is high and holds from WE's falling edge; the delay of its buffer counts |
| input delay | 0.8 ns on a0..a3, clock `vclk` | 20 % of the period spent outside the block before it |
| input delay | 0.8 ns on d after the falling edge of `we` | the data change after the write before has ended, and are checked against the next write (setup and hold at WE's falling edge) |
| output delay | 0.8 ns on y0..y3 and k0..k3, clock `vclk`; on q and qb, clock `we` | 20 % of the period spent after it (q and qb wanted before WE rises again) |
| input transition | 0.1 ns on every input (`we` too) | an edge from a driver like the cells' own |
| load | 0.005 pF on every output | about one inverter input and a short wire |
| max transition | 0.5 ns | design limit |
| max capacitance | 0.1 pF | design limit |
| max fanout | 8 | design limit |
| derates | none | the specification states none; the platform has no derate.tcl |

Units are those of the plaxel Liberty files (ns, pF). Both corners (typ_1p20V_25C, slow_1p08V_125C) use the
kit's one RC set: the SPEF extracted by the flow with the kit's OpenRCX rules (model 0), and the kit
platform's setRC.tcl during placement and routing.
