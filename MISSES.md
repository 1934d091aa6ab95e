# Misses

The one list of every figure not yet met and every cell, lab, grader, row and fault of the course
specification not built yet, each with its reason. CI prints it on every run; `tests/test_misses.py`
fails when an item of the specification is neither built nor listed here, and when a listed item is
built. No release is cut while it holds a row.

## Cells and views not built

| id | item of the course specification | reason |
|---|---|---|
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
| lab:5 | lab 5 (configuration chain flip-flop) with its grader | later issue |
| grader-fault:hardened_node_resized | broken solution: a hardened node sized back to baseline | phase 2 |
| grader-fault:pair_under_spacing | broken solution: a redundant node pair moved under the measured spacing | phase 2 |
| grader-fault:voter_input_tied | broken solution: a voter input tied off | phase 2 |

## Radiation-effects benches not built

| id | item of the course specification | reason |
|---|---|---|
| seu:node_spacing | node spacing of redundant pairs measured from the layout | no redundant pair yet |
| seu:hardening_ratio | hardened bit cell's least critical charge above the baseline's at both corners, ratio printed | phase 2 |
| seu:tmr_pulse | TMR lab: a pulse in one copy leaves the voter output correct, in two copies corrupts it | phase 2 |

## Figures not met, checks limited

Figures are from the runs named in each row, on the commit that last changed this file unless a row says
otherwise.

| id | what | reason |
|---|---|---|
| corner:slow_rc | a separate RC set paired with the slow corner | the kit ships one RC set (its OpenRCX rules hold one model, and one setRC.tcl); both corners use it |
| figure:area_target_plx_inv_1 | the library's area target: area at most 0.75x the kit's nearest cell at a delay at most 1.10x | plx_inv_1 against sg13g2_inv_1: area 0.889x; delay (cell_fall) 1.104x typ, 1.122x slow (`python -m plaxel.report`, reports/signoff.md). Each cell has as many sites as its kit cell, so the area ratio is the row heights' 3.36/3.78; one site fewer does not hold the Activ of its gates (docs/template.md) |
| figure:area_target_plx_inv_2 | the area target (0.75x area at 1.10x delay) | plx_inv_2 against sg13g2_inv_2: area 0.889x; cell_fall 1.098x typ, 1.115x slow (reports/signoff.md) |
| figure:area_target_plx_buf_1 | the area target (0.75x area at 1.10x delay) | plx_buf_1 against sg13g2_buf_1: area 0.889x; delay met (at most 1.086x) (reports/signoff.md) |
| figure:area_target_plx_buf_2 | the area target (0.75x area at 1.10x delay) | plx_buf_2 against sg13g2_buf_2: area 0.889x; cell_fall 1.096x typ, 1.114x slow (reports/signoff.md) |
| figure:area_target_plx_fill_1 | the area target (0.75x area) | plx_fill_1 against sg13g2_fill_1: area 0.889x, one site as the kit's (reports/signoff.md) |
| figure:block_cts | clock-tree synthesis in the routed block | the block's one clock (`we`, the write enable of the four plx_cfgbit of blocks/plx_route) comes from a port through the netlist's own plx_buf_2; `platform/no_cts.tcl` skips clock-tree synthesis and refuses a clock on any other source. Its four sinks are written at once by one buffer, so no tree is built; the flip-flop chain of lab 5 (plx_cfgdff) will need one |
| figure:fast_light_transitions | Liberty output transitions at a fast input (under 0.04 ns) into a light load (under 0.01 pF) | measured on the spine's inverter: a real driving inverter gave transitions 5-10 % (2-4 ps) above the tables at both corners (the characterizer's ideal source carries no Miller charge of the cell); the re-simulation bench has no point there, so the 2 ps branch of its limit is tested on the gate function only |
| figure:capacitance_min_max_resim | min in place of max in the pin `capacitance` of plx_buf_1, caught by re-simulation | its rise and fall pin capacitance differ by 0.26 % (typ) and 0.19 % (slow), inside the bench's 1 % limit, so the swap changes nothing the bench can see (tests/test_resim.py); it is caught on the other logic cells, and the writer's choice of the greater is covered by unit tests in both orders |
| figure:buffer_transition_swap_slow | a swap of rise_transition and fall_transition of plx_buf_1 and plx_buf_2 at the slow corner, caught by re-simulation | the two tables lie 4.6-4.9 % apart at the bench's points, inside the 5 % limit (tests/test_resim.py); caught at the typical corner |
| figure:buffer_input_cap_slew | one input capacitance for plx_buf_1 over all slews | its input capacitance runs from 2.8 to 3.6 fF over input slews of 0.12-0.36 ns at the slow corner (the first stage's Miller charge); Liberty holds the value at 0.174 ns |
| figure:block_edge_swap | a swap of only the rise and fall delay figures of the block's paths, caught by its ngspice comparison | on plx_route a path's simulated rise and fall delays differ by 0.03 % to 5.66 % (`python -m plaxel.signoff.block_sim build/runs/report/block ...` at commit b75bfee, on the block run of `make -o views report` at 776aed8), so a swap of the delay figures alone is caught on 3 of the 32 path edges (a1->y0: rise and fall at typ, rise at slow) and not on the others, whose edges differ by less than the 5 % limit; swapped edges with their output edge, and a swapped sense, are caught |
| figure:liberty_internal_power | internal power tables in Liberty | not characterized yet; the files carry leakage only |
| figure:lef_antenna | antenna figures (ANTENNAGATEAREA, ANTENNADIFFAREA) in the LEF | not written yet; the block's router runs without them |
| test:grader_lab1_other_items | each broken solution of lab 1 loses its named item and keeps the others | three lose more (tests/test_grade.py states each loss): the tie output on its rail also loses LVS and function (HI and VDD become one net, which no schematic can draw and Magic names once); the swapped inverter pins and the missing buffer stage also lose the delay item, which is graded only for a cell whose function has full points |
| test:grader_lab2_other_items | each broken solution of lab 2 loses its named item and keeps the others | two lose more (tests/test_grade_lab2.py states each loss): the broken cross-coupling also loses the critical-charge item (with one inverter's input cut, QB rests between the levels, 0.73 V at typ, so the bench cannot decide a stored value); the access devices too weak at the slow corner also lose half the area points (access devices that fail only at the slow corner need L of 0.25 to 0.29 um at W 0.15 um, which takes 8 sites, 1.14x the reference's area) |
| figure:latch_setup_hold_window | setup and hold of plx_cfgbit with a margin between them | found by the stored value after the window (issue 6, section 2), setup and hold are one threshold of the same experiment, so each hold is minus its setup (within the 0.06 ps bracket) and the window written has no width; a push-out criterion (a limit on the WE-to-Q delay growth for setup, on the Q glitch for hold) is not applied |
| figure:verilog_negative_hold | plx_cfgbit's negative hold figures in the Verilog timing checks | Verilog `$hold` limits cannot be negative: the model writes 0 with the Liberty figure in the line's comment, so that check never fires (`$setuphold` with negative limits is not used) |
| figure:latch_data_cap_states | one input capacitance of plx_cfgbit's D and DB over its states | with WE high the pin charges the storage node through the access device (28.1 fF rise at typ), with WE low it sees the access device's junction (0.59 fF on the schematic); Liberty holds the greatest, pessimistic for a bit line shared by a column |
| figure:latch_pulse_width | min_pulse_width of plx_cfgbit's WE | not characterized (the kit's sg13g2_dlhq_1 has one) |
| figure:latch_we_q_data_drive | plx_cfgbit's WE-to-Q tables for a data line of any strength | the tables are measured with D and DB from shaped voltage sources; writing a 0 discharges the node through the access device into the data line, so a weak driver slows it: with D and DB each driven by 4 plx_inv_1 in parallel the re-simulation bench measured cell_fall 15 % and fall_transition 18 % above the tables at 65 fF (16 in parallel: within 4.5 %; 64: within 1.6 %, which the bench uses). NLDM has no variable for the data driver |
| figure:resim_latch_entries | every Liberty entry type of plx_cfgbit compared with the independent bench | re-simulated: the WE-to-Q arc (three points a corner), the D-to-Q arc (two points a corner: 0.12 ns into 65 fF, 0.33 ns into 7 fF), setup and hold of D (one constraint point a corner, each just inside and just outside), the rise and fall capacitance of D, DB and WE at the tables' middle slew (D and DB the greater of WE low and WE high, as written) and the leakage in all six states with cell_leakage_power their mean; not re-simulated: the arcs to QB (from WE, D and DB) and from DB to Q, and DB's constraints, which are checked as D's exchanged |
| figure:qcrit_inner_nodes | the charge-injection bench on a storage node that is not a pin, on an extracted netlist | nodes map by port name (plx_cfgbit's storage nodes Q and QB are pins) or, on a schematic, by net name (the kit latch's qint); an inner node of an extracted cell needs a label or the LVS cross-reference, not built (the hardened, DICE and TMR cells of phase 2 will need it). The kit latch is therefore compared on its schematic, plx_cfgbit on its extracted netlist |
| figure:mux4_goal | plx_mux4_1 at most 0.70x the delay of the kit's sg13g2_mux4_1 and at most its area (issue 7, section 1: a goal) | area 0.635x met; data delay 0.964x (the greatest of ours over the kit's over A0..A3 -> X, rise and fall, both corners, at 0.0966 ns and 0.0234 pF; select arcs 1.069x) (reports/signoff.md, its multiplexers' section, written by `make`). The restoring stage is plx_buf_1's devices; a layout with plx_buf_2's output stage was estimated on the schematic at 0.703x rise / 0.648x fall, not drawn |
| figure:switch_driver_model | plx_tgsw's A-to-Y tables for any driver of A | the tables are characterised with A on the characterizer's shaped source (a stiff driver) and re-simulated with 64 plx_inv_1 in parallel on A (within 1.8 % at both corners, plaxel.signoff.resim_switch); driven by one plx_inv_1 the switch measured 7-19 % slower in delay and 23-40 % in transition into 65 fF (2-4 % and 8-20 % into 39 fF), printed by the bench and not judged: timing through a switch behind a small cell is optimistic |
| figure:resim_mux_entries | every Liberty entry type of plx_mux2_1, plx_mux4_1 and plx_tgsw compared with the independent bench | re-simulated (plaxel.signoff.resim_mux, resim_mux_judge, resim_switch): the slowest data arc and the slowest select arc of each multiplexer (its complement's arc from the same runs) and the switch's A-to-Y arc, at three points a corner, with the senses, the function and the three_state; not re-simulated: their input capacitances and leakage, the other data inputs and S1/S1B |
| figure:report_mux_resim | the report's delays of the multiplexers and the switch compared with an independent simulation at the report's point | the single-input cells' report figures are re-simulated at the report's point (tests/test_report.py); the multiplexers' and the switch's tables are re-simulated at three other points of the same tables (tests/test_resim_mux.py) |
| figure:best_state_caught | a table made from the best side-input state caught by the independent bench on every arc | on the data arcs the states agree to 0.00 % and on plx_mux2_1's select to 0.2 %, so a best-state table is the worst-state table there; it is caught on plx_mux4_1's select arc (its states differ by 8.5-11.8 % on cell_rise), and a characterizer taking the least over states (tests/cases/lib_mux_least_over_states.patch) fails there |
| figure:side_state_screen | full tables of every sensitising side-input state | each state is simulated at the tables' corner and middle points (both edges); states agreeing there within 0.05 % or 0.01 ps count as one; full tables are simulated for the states worst, or within 1 % of the worst, of any table of the output's rise or fall, for that output edge; the table written is their pointwise worst, checked at the screened points against every state's worst within 0.3 % or 0.5 ps (plaxel/characterizer/screen.py). On plx_mux4_1: 1 of 8 states per data arc, 4 of 16 per select (12 of 16 for S0 on the extracted netlist). Against the full tables of every state (schematic, typ, A0, S0, S0B) every entry agreed within 0.45 ps and 0.28 %. A state more than 1 % below the worst at all nine screened points and worst between them is not excluded by construction |
| figure:block_config_paths | timing of the routed block's paths from a configuration write to a data output (the multiplexers' select arcs in a block) | blocks/plx_route/constraint.sdc declares a false path from the write clock `we` to the data clock `vclk`: the configuration is written before the data paths are used; the select arcs are characterised and re-simulated per cell, not timed in the block |
| figure:gate_level_timing_checks | plx_cfgbit's setup and hold checked in the block's gate-level simulation | Icarus does not run the Verilog models' `$setup` and `$hold` (iverilog warns "Timing checks are not supported"), so a write that violates them is not caught by plaxel.signoff.gate_level; OpenSTA checks them on the routed block (plaxel.signoff.block, the report's latch checks) |
| figure:switch_config_arcs | timing arcs from plx_tgsw's gate pins C and CB (three_state_enable, three_state_disable) | C and CB are configuration pins, written once by a configuration bit; the Liberty file has no arc from them, so OpenSTA does not time a configuration change reaching Y (the arc A to Y and the three_state function are written and re-simulated) |
| figure:switch_load_behind | the load that plx_tgsw's input A charges through the switch, in A's pin capacitance | A's capacitance is measured with Y unloaded (3.8 fF at typ on the schematic); the load on Y, which A's driver charges through the switch when it is on, is not seen by static timing at A |
| figure:switch_one_way | plx_tgsw conducting from Y to A | the switch conducts both ways; its views, its logic check and the lab 3 bench use it one way, A driving Y |
| figure:switch_isolation_toggle | the sign-off logic check of plx_tgsw with A toggling while the switch is off | the check's vectors run in order (A, C, CB), so the transient never changes A between two isolating vectors; isolation is judged in DC per vector and at each transient step, and lab 3's bench toggles A while the switch is off |
| figure:switch_bench_load | lab 3's pass and isolate bench for a switch of any output capacitance | the bench (plaxel.grade.switch_bench) steps every 20 ns and judges Y within 0.1 % of VDD of its rail through the 100 kOhm pull three steps after a change: made for at most 80 fF on Y (100 kOhm x 80 fF = 8 ns); a student's switch with more capacitance on Y can lose Isolate although it isolates |
| test:grader_lab3_other_items | each broken solution of lab 3 loses its named item and keeps the others | the switch with its PMOS gate on C (tests/test_grade_lab3.py) loses Isolate as well as Pass: with both devices gated by C, the PMOS conducts while C is 0, so the switch neither passes a full 1 (0.588 V at typ) nor isolates; the layout leaves no room for an always-on device alone |
| figure:sandbox_limits | the grader's sandbox | a student module may write any number of files (each at most 64 MiB) within its 10 s of CPU, and no process count is limited (RLIMIT_NPROC does not bind root, the user the grader runs as here); a student's GDS file is read by gdstk and KLayout in the grader's own process, not in the sandbox |
