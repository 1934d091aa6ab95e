# Misses

The one list of every figure not yet met and every cell, lab, grader, row and fault of the course
specification not built yet, each with its reason. CI prints it on every run; `tests/test_misses.py`
fails when an item of the specification is neither built nor listed here, and when a listed item is
built. No release is cut while it holds a row.

## Cells and views not built

| id | item of the course specification | reason |
|---|---|---|
| cell:config_bit | lab 2 configuration bit cell (cross-coupled pair with write access) | later issue |
| cell:tg_switch | lab 3 transmission-gate routing switch driven by a configuration bit | later issue |
| cell:mux2 | lab 4 2:1 routing multiplexer | later issue |
| cell:mux4 | lab 4 4:1 routing multiplexer | later issue |
| cell:config_dff | lab 5 configuration chain flip-flop | later issue |
| liberty:seq_arcs | Liberty setup, hold and clk-to-q arcs of the flip-flop | no sequential cell yet |
| cell:hardened_bit | phase 2 selectively hardened bit cell | phase 2 |
| cell:dice_bit | phase 2 DICE bit cell | phase 2 |
| cell:tmr_bit | phase 2 TMR bit with a majority voter | phase 2 |
| cell:guard_ring_switch | phase 2 guard-ringed switch | phase 2 |
| slice:lut4 | phase 3 pitch-matched LUT4 configuration slice | phase 3 |

## Labs and graders not built

| id | item of the course specification | reason |
|---|---|---|
| lab:2 | lab 2 (configuration bit cell) with its grader | later issue |
| lab:3 | lab 3 (transmission-gate switch) with its grader | later issue |
| lab:4 | lab 4 (2:1 and 4:1 multiplexers) with its grader | later issue |
| lab:5 | lab 5 (configuration chain flip-flop) with its grader | later issue |
| grader-fault:mux_pins_swapped | broken solution: mux data and select pins exchanged, must lose its points | no mux and no grader yet |
| grader-fault:hardened_node_resized | broken solution: a hardened node sized back to baseline | phase 2 |
| grader-fault:pair_under_spacing | broken solution: a redundant node pair moved under the measured spacing | phase 2 |
| grader-fault:voter_input_tied | broken solution: a voter input tied off | phase 2 |

## Radiation-effects benches not built

| id | item of the course specification | reason |
|---|---|---|
| seu:qcrit_bench | charge-injection bench bisecting the critical charge of every storage node, a table per corner | no storage cell yet |
| seu:node_spacing | node spacing of redundant pairs measured from the layout | no redundant pair yet |
| seu:hardening_ratio | hardened bit cell's least critical charge above the baseline's at both corners, ratio printed | phase 2 |
| seu:tmr_pulse | TMR lab: a pulse in one copy leaves the voter output correct, in two copies corrupts it | phase 2 |

## CI checks not yet possible

| id | item of the course specification | reason |
|---|---|---|
| ci-fault:asymmetric_inputs_swapped | damaged copy: two inputs of an asymmetric cell swapped, must be caught | the library has no cell with two inputs yet (the inverter has one) |
| check:yosys_gate_level | gate-level checks with Yosys | the block's netlist is a structural netlist written for the flow (Yosys/ABC cannot map to an inverter-only library); no Yosys check yet |

## Figures not met, checks limited

| id | what | reason |
|---|---|---|
| corner:slow_rc | a separate RC set paired with the slow corner | the kit ships one RC set (its OpenRCX rules hold one model, and one setRC.tcl); both corners use it |
| figure:block_cts_repair | clock-tree synthesis and buffer repair in the routed block | the library has no buffer cell yet (cell:buffer); the platform skips both steps (platform/no_buffer.tcl, no_cts.tcl) |
| figure:fast_light_transitions | Liberty output transitions at a fast input (under 0.04 ns) into a light load (under 0.01 pF) | a real driving inverter gave transitions 5-10 % (2-4 ps) above the tables at both corners (the characterizer's ideal source carries no Miller charge of the cell); the re-simulation bench has no point there, so the 2 ps branch of its limit is tested on the gate function only; in the block's chains (about 3 fF a stage) the real transitions run 4-11 % above the tables and OpenSTA's path delays up to 2.8 % below ngspice at the slow corner |
| figure:capacitance_min_max_resim | min in place of max in the pin `capacitance`, caught by re-simulation | rise and fall pin capacitance differ by about 2.5 %, under the 5 % limit; the writer's choice of the greater is covered by unit tests in both orders instead |
| figure:block_edge_swap | a swap of only the rise and fall delay figures of the block's paths, caught by its ngspice comparison | on the block's inverter chains the two edges differ by under 1.2 %, below the 5 % limit; swapped edges with their output edge, and a swapped sense, are caught |
| figure:liberty_internal_power | internal power tables in Liberty | not characterized yet; the files carry leakage only |
| figure:lef_antenna | antenna figures (ANTENNAGATEAREA, ANTENNADIFFAREA) in the LEF | not written yet; the block's router runs without them |
