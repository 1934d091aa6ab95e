# plx_route: the routed block

The library's block: a small configurable routing block that uses every plaxel cell, placed and routed by
OpenROAD-flow-scripts on the platform in `platform/` and signed off by `python -m plaxel.signoff.block` (the
kit's DRC and LVS, flattened and hierarchical, on the merged GDS; OpenSTA at both corners), its delays held
against ngspice by `python -m plaxel.signoff.block_sim`, and its routed netlist against a behavioural model by
`python -m plaxel.signoff.gate_level` (Yosys `hierarchy -check` against the Liberty cells, then Icarus). The same runners take any block folder whose config.mk states
`DESIGN_NAME` (`python -m plaxel.signoff.block path/to/block`).

## What it routes

| output | from | through | configuration |
|---|---|---|---|
| y0 | a0, a1, a2, a3 | one stage each (`plx_inv_1`, `plx_buf_1`, `plx_inv_2`, `plx_buf_2`), the 4:1 multiplexer `mx4` (`plx_mux4_1`), a `plx_inv_2` | y0 = a0, !a1, a2, !a3 for {cfg1, cfg0} = 0, 1, 2, 3 |
| y1 | b0, b1 | a `plx_buf_1` and a `plx_inv_1`, the 2:1 multiplexer `mx2` (`plx_mux2_1`), a `plx_buf_2` | y1 = b0 for cfg2 = 0, !b1 for cfg2 = 1 |
| y2 | e0, e1 | a `plx_buf_2` and a `plx_inv_2`, the switches `sw0` and `sw1` (`plx_tgsw`) onto one net `ns`, a `plx_buf_1` | y2 = e0 for cfg3 = 1, !e1 for cfg3 = 0 |
| k0, k1 | constants 1'b1, 1'b0 | a `plx_buf_1` each | k0 = 1, k1 = 0 |

- Logic: `plx_route.v`, a structural netlist handed to the flow as `SYNTH_NETLIST_FILES` (Yosys/ABC cannot
  map to a library without a NAND/NOR-type gate).
- Configuration: four configuration bits `cfg0`..`cfg3` (`plx_cfgbit`), each written through its write port
  from its own input `c<i>`: D through a `plx_buf_1` (`wd<i>`), DB the complement of D through a `plx_inv_1`
  (`wn<i>`); WE of all four from input `we` through one `plx_buf_2` (`wwe`). A bit takes `c<i>` while `we` is
  high and holds it while `we` is low. Each bit's Q and QB drive selects directly (no stage between): cfg0 and
  cfg1 `mx4`'s S0/S0B and S1/S1B, cfg2 `mx2`'s S/SB, cfg3 the switches, Q to `sw0`'s C and `sw1`'s CB and QB to
  `sw0`'s CB and `sw1`'s C, so exactly one switch drives `ns` in every configuration.
- Behavioural model: `plx_route_model.v` (module `plx_route_model`, the same ports), written by hand from the
  table above, not from the netlist; config.mk names it (`PLAXEL_MODEL`) with the write enable
  (`PLAXEL_WRITE_ENABLE = we`) and the configuration ports (`PLAXEL_CONFIG_PORTS = c0 c1 c2 c3`) for the
  gate-level check.
- Constants: the flow turns them into tie cells (platform/constants.tcl runs `insert_tiecells` with
  `plx_tiehi`/`plx_tielo`, then the floorplan's `repair_tie_fanout` gives each load its own tie cell). The
  constant outputs are not timing paths: OpenSTA has no path to them, and block_sim checks their level instead.
- Switches: two switches drive `ns`. The floorplan's `eliminate_dead_logic` removed `sw0` and `ie0` in a run of
  this block; platform/pre_floorplan.tcl keeps every switch instance (`set_dont_touch`), and the sign-off
  tests check that the flow removed no cell of the netlist.
- Buffers: the netlist's own stages, plus the flow's port buffers (`buffer_ports` at global placement) and
  `repair_design` in the resize step.
- Physical cells: `plx_tap` placed by `tapcell` (platform/tapcell.tcl, distance from SG13G2 Layout Rules 7.2,
  LU.a/LU.b), `plx_fill_1` placed by `filler_placement` in every free site.
- Clock tree: none. `we` reaches the bits' WE pins through the netlist's own `plx_buf_2`; platform/no_cts.tcl
  skips clock-tree synthesis (a clock from a port is allowed, any other clock source fails the step).
- Floorplan: die 41.28 x 47.04 um, core 31.68 x 33.60 um (66 sites by 10 rows) at (4.80, 6.72); inputs on
  the left edge and outputs on the right edge (Metal3); power grid of Metal1 followpins joined to a
  Metal3/Metal4 ring around the core, whose Metal4 sides are the VDD/VSS pins (platform/pdn.tcl).

## What the flow did with the cells

Measured by `make -o views report` at commit 776aed8 (its block run in build/runs/report/block, the figures of
reports/signoff.md), then `python -m plaxel.signoff.block_sim build/runs/report/block OUT_DIR` and
`python -m plaxel gate-level build/runs/report/block` at commit b75bfee on that run, with the views in views/
as commit 46da32b wrote them. The runner reports these figures on every run (BlockResult.steps, .roles,
.inserted).

| cell | in the netlist | added by the flow | in the final DEF |
|---|---|---|---|
| plx_inv_1 | 6 | 0 | 6 |
| plx_inv_2 | 3 | 0 | 3 |
| plx_buf_1 | 9 | 7 (port buffers) | 16 |
| plx_buf_2 | 4 | 0 | 4 |
| plx_mux4_1 | 1 | 0 | 1 |
| plx_mux2_1 | 1 | 0 | 1 |
| plx_tgsw | 2 | 0 | 2 |
| plx_cfgbit | 4 | 0 | 4 |
| plx_tiehi | 0 | 1 (tie) | 1 |
| plx_tielo | 0 | 1 (tie) | 1 |
| plx_tap | 0 | 24 (tapcell) | 24 |
| plx_fill_1 | 0 | 433 (filler_placement) | 433 |

- Port buffers: `buffer_ports` put a `plx_buf_1` after the 4 data inputs whose first stage is an inverter (a0,
  a2, b1, e1) and before the 3 data outputs; it left the inputs whose first stage is a buffer, the
  configuration inputs (their first stage is a `plx_buf_1`), the clock input `we` and the constant outputs.
  repair_design inserted no buffer and resized no cell; no cell of the netlist was removed or resized.
- Area: die 1941.81 um2, core 1064.45 um2, cells with devices 288.69 um2 (27 % of the core).
- Sign-off: kit DRC 0; kit LVS match flattened and hierarchical; tap reach 15.36 um (limit 20 um). Worst
  setup slack 1.9737 ns at typ_1p20V_25C and 1.7593 ns at slow_1p08V_125C; worst hold slack 0.8733 / 0.8975
  ns (cfg0/D at WE's falling edge); the data paths' worst delay (a0 to y0) 0.4263 / 0.6407 ns. The bits'
  checks at both corners: D setup against WE's rising edge at least 2.1429 ns, DB setup at WE's falling edge
  at least 2.9273 ns, hold at WE's falling edge at least 0.8733 ns (D) and 1.0222 ns (DB).
- ngspice (block_sim): the 8 paths, both edges, both corners within 3.71 % of OpenSTA (limit 5 %); the
  reported worst delays 0.4263 / 0.6407 ns against 0.4226 / 0.6550 ns simulated; a path's simulated rise and
  fall differ by 0.03 % to 5.66 %; the constant outputs on their rails; every bit at its written value in each
  of the four configurations, disturbed by at most 90.3 mV (cfg3/QB, typ) while the data edges pass through the
  gates it drives.
- Gate level: 16 configurations x 256 data vectors, 20480 outputs compared, no mismatch; 48 paths exercised
  (each configuration opens one path to each data output).
- Run times (the report's run, with the full test suite running beside it on the same 8 cores): the block's
  flow and sign-off 331 s, its ngspice comparison 219 s.

## The checks and what each reads

- Timing (plaxel.signoff.block, plaxel.signoff.sta): every data output is an endpoint, its worst path through its
  multiplexer or switch; each bit's D and DB are endpoints with their setup and hold at WE's falling edge (D, the
  latch's data_in, against the rising edge with the time it may borrow up to the falling edge).
- ngspice (plaxel.signoff.block_sim, block_read, block_cells, block_paths, block_deck, block_sta): the whole block in one deck per corner (the
  Magic-extracted cells, the SPEF's RC networks). The configurations are written through the block's own write
  port, one phase of the run each, before the data edges of the paths they open (four configurations open all
  eight paths: the 4:1 multiplexer needs four). Writing them, rather than stating the stored values as initial
  conditions, drives the bits as the block drives them and forces no node of a cell: the bits hold their values
  with their own cross-coupled pairs while the data edges pass through the gates their Q and QB drive, and the
  write itself is checked (each bit's Q and QB at the written value before the edges and at the phase's end).
  Each of the eight paths is compared with OpenSTA's path through the same multiplexer or switch data pin
  (`report_checks -through`), both edges, both corners, limit 5 %.
- Gate level (plaxel.signoff.gate_level, gate_level_bench): OpenROAD writes the routed netlist with its tap
  and fill instances (the flow's own 6_final.v leaves them out); Yosys reads it against the typical Liberty
  file (`hierarchy -check`: every instance a library cell, connected by its pins); Icarus runs it with
  views/plaxel.v beside plx_route_model.v, all 16 configurations written through `we`, all 256 data vectors
  under each, every output compared. Icarus does not run the models' timing checks (iverilog warns "Timing
  checks are not supported" for plx_cfgbit's `$setup` and `$hold`): a write that violates them is not caught
  there; OpenSTA checks them (plaxel.signoff.block).

## Timing constraints (constraint.sdc)

The course specification and the issue name no clock or figure for this block; these are the block's own
values, and tests/test_spec_values.py compares the SDC as OpenSTA reads it with them.

| constraint | value | why |
|---|---|---|
| clock | virtual `vclk`, period 4.0 ns | the data paths have no clock pin; a virtual clock times every path from a data input to a data output |
| clock | `we` on port `we`, period 4.0 ns, high from 0 to 1.0 ns, propagated | the bits' write enable: a bit is transparent while WE is high and holds from WE's falling edge; the delay of its buffer counts |
| input delay | 0.8 ns on a0..a3, b0, b1, e0, e1, clock `vclk` | 20 % of the period spent outside the block before it |
| input delay | 0.8 ns on c0..c3 after the falling edge of `we` | the configuration data change after the write before has ended, and are checked against the next write (setup and hold at WE's falling edge) |
| output delay | 0.8 ns on y0..y2 and k0, k1, clock `vclk` | 20 % of the period spent after it |
| false path | from clock `we` to clock `vclk` | the configuration is written before the data paths are used and held while they are: a path from the write (c0..c3, the bits' outputs on the selects) to a data output is no timing path of the block in use |
| input transition | 0.1 ns on every input (`we` too) | an edge from a driver like the cells' own |
| load | 0.005 pF on every output | about one inverter input and a short wire |
| max transition | 0.5 ns | design limit |
| max capacitance | 0.1 pF | design limit |
| max fanout | 8 | design limit |
| derates | none | the specification states none; the platform has no derate.tcl |

Units are those of the plaxel Liberty files (ns, pF). Both corners (typ_1p20V_25C, slow_1p08V_125C) use the
kit's one RC set: the SPEF extracted by the flow with the kit's OpenRCX rules (model 0), and the kit
platform's setRC.tcl during placement and routing.
