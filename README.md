# Plaxel

An open standard-cell library and graded layout labs for the IHP SG13G2 open process kit
(`ihp-sg13g2` under `$PDK_ROOT`). The library holds the cells of labs 1 to 4 on the project's own 8-track template, each
carried through every sign-off step: inverters (`plx_inv_1`, `plx_inv_2`), buffers (`plx_buf_1`, `plx_buf_2`),
tie cells (`plx_tiehi`, `plx_tielo`), a tap (`plx_tap`), a fill cell (`plx_fill_1`), the configuration
bit (`plx_cfgbit`, a cross-coupled pair with a differential write port, modelled in Liberty as a latch), the
transmission-gate routing switch (`plx_tgsw`, driven by a configuration bit's Q and QB, modelled as a
three-state output) and the routing multiplexers on transmission gates with a restoring output stage
(`plx_mux2_1`, `plx_mux4_1`, their selects driven by configuration bits in both senses).
Labs 1 to 4 have their handouts, starters, reference solutions and automatic graders (`python -m plaxel
grade`), and the radiation bench has its pulse generator and the charge-injection bench that bisects the
critical charge of every storage node (reports/seu_plx_cfgbit.md). What the course specification asks for
and is not built or met yet is listed in [MISSES.md](MISSES.md).

## Two commands

On a fresh machine of this project's kind (the EDA tools and the kit are installed there):

```
make          # builds the library: every cell's GDS in build/, the views in views/, reports/signoff.md and
              # reports/seu_plx_cfgbit.md
make test     # passes the tests: every sign-off gate, its damaged copies, the grader and its broken solutions
```

Both install the Python packages of `requirements.txt` first. CI runs `.ci/run`, which installs what
it uses (Debian's bubblewrap for the grader's sandbox, the Python packages), runs `make test` and prints
MISSES.md.

## One command line

`python -m plaxel` runs what a user runs: `build`, `characterize`, `lef`, `verilog`, each sign-off runner
(`drc`, `lvs`, `pex`, `logic`, `latch-sta`, `resim`, `xor`, `tie`), `block [BLOCK_DIR]`, `block-sim`, `gate-level`,
`report`, `qcrit` (the charge-injection bench), and `grade LAB SOLUTION_DIR ... --out OUT_DIR` (also
`make grade LAB=lab2 SOLUTION=dir OUT=dir`).

## The flow

| step | where | tool |
|---|---|---|
| rule table, generated from the kit's KLayout DRC deck | `plaxel/rules/` (`make rules`) | Python |
| template: 3.36 um rows of 0.48 um sites, rails, wells, pin tracks, tap policy, well ports | `plaxel/template.py`, `docs/template.md` | |
| layout, one module a cell, with its intent (pins, function, kind, kit's nearest cell) | `plaxel/cells/` | gdstk |
| compositions: each tapless cell between taps, a mirrored abutment array of every cell | `plaxel/library.py` | gdstk |
| schematics, written from each cell's intent (not from its layout) | `schematics/` | CDL |
| DRC, LVS (alone, and in rows flattened and hierarchical) | `plaxel/signoff/drc.py`, `lvs.py` | the kit's run_drc.py and run_lvs.py (KLayout) |
| parasitic extraction | `plaxel/signoff/pex.py` | Magic |
| simulation at the typical and slow corners against the Verilog model | `plaxel/signoff/spice.py`, `logic.py` | ngspice with the kit's models, Icarus Verilog |
| cells with complementary inputs (a vector with a pair equal is outside their use: the model must give x) and the switch's pass and isolate, each output pulled to the other level through 100 kOhm | `plaxel/signoff/logic_switch.py` | ngspice, Icarus Verilog |
| a storage cell's write and hold, driven by the library's own cells, against its Verilog model | `plaxel/signoff/storage.py` | ngspice, Icarus Verilog |
| the tie check: a tie output reaches its rail through a device | `plaxel/signoff/tie.py` | |
| characterization (NLDM tables, pin capacitance, leakage per state; a cell of several inputs: every arc with the other inputs in each state that sensitises it (every state at the tables' corner and middle points, full tables for the states worst there or within 1 % of the worst), the pointwise worst written, the sense measured (a select non_unate), a complement's arc timed from its own mirrored edge, the switch's arc with it on and no arcs from its configuration pins; a latch's arcs, setup and hold by bisection) | `plaxel/characterizer/` | ngspice |
| views: LEF, Liberty (a latch group for plx_cfgbit, `three_state` for plx_tgsw), Verilog (the latch's timing checks; 1'bx where a complementary pair is equal, 1'bz while the switch is off), committed in `views/` | `plaxel/views/` | Python |
| the Liberty files read by Yosys (`read_liberty -lib`) and OpenSTA, a path through the latch timed | `plaxel/signoff/yosys_read.py`, `latch_sta.py` | Yosys, OpenSTA |
| re-simulation of one arc a cell by an independent bench (the latch: the enable and data arcs, setup and hold just inside and just outside, input capacitances and leakage per state) | `plaxel/signoff/resim.py` | ngspice |
| not a kit cell: XOR of Activ, GatPoly, Metal1 | `plaxel/signoff/xor.py` | KLayout |
| a routed block of every cell, a small configurable routing block (configuration bits written through their write port driving the multiplexers and a switch pair): DRC, LVS (flat and hierarchical), timing at both corners through the multiplexers and switches | `platform/`, `blocks/plx_route/`, `plaxel/signoff/block.py`, `sta.py` | OpenROAD-flow-scripts, OpenSTA |
| the block's delays against ngspice on the extracted cells and the SPEF, the configurations written through the block's own write port | `plaxel/signoff/block_sim.py`, `block_read.py`, `block_cells.py`, `block_paths.py`, `block_deck.py`, `block_sta.py` | ngspice, OpenSTA |
| gate level: the routed netlist (with taps and fill) read against the Liberty cells (`hierarchy -check`), then simulated with the library's Verilog models against a hand-written behavioural model, every configuration and data vector (Icarus does not run plx_cfgbit's `$setup`/`$hold`: OpenSTA checks them) | `plaxel/signoff/gate_level.py`, `gate_level_bench.py` | Yosys, Icarus Verilog |
| sign-off report with each cell's area and delay against the kit's nearest cell | `plaxel/report/`, `reports/signoff.md` | |
| labs: handout, starter, reference solution, grader | `plaxel/labs/lab1/` .. `lab4/`, `plaxel/grade/` | the runners above, bubblewrap |
| radiation bench: the double-exponential pulse, Qcoll = 10.8 L LET | `plaxel/seu/pulse.py` | Python, ngspice |
| charge-injection bench: the critical charge of every storage node (n-hits high, p-hits low) at both corners, the LET sweep, the kit latch beside it | `plaxel/seu/qcrit.py`, `reports/seu_plx_cfgbit.md` | ngspice |

## The grader

`python -m plaxel grade lab1 SOLUTION_DIR ... --out OUT_DIR` scores each solution folder item by item as the
handout (`plaxel/labs/lab1/README.md`) states: template conformance, kit DRC between taps and in a mirrored
array beside the reference cells, kit LVS against the student's schematic, function of the extracted
netlist at both corners, area and delay against the reference, and the tie item. Lab 2
(`plaxel/labs/lab2/README.md`, the configuration bit) keeps template, DRC, LVS and area, and adds write and
hold at both corners (the extracted cell written through its write port by the library's drivers) and the
least critical charge against the reference's, in the bands its handout states. Lab 3
(`plaxel/labs/lab3/README.md`, the transmission-gate switch) adds pass and isolate on a bench where the
reference plx_cfgbit, written through its write port, drives the student's C and CB at both corners (the DRC
array puts the switch beside that bit); lab 4 (`plaxel/labs/lab4/README.md`, the 2:1 and 4:1 multiplexers)
grades function (every data input reaches the output under its select code and no other, selects driven
complementary, both corners), delay and area against the reference. It writes, per solution,
report.md (the reason for every lost point), a PNG of each cell with its DRC markers, the KLayout marker
database and scores.json, and scores.csv for several solutions. A student's module runs under bubblewrap
with CPU-time, memory and file-size limits, no network, its solution folder read-only and only its run
folder writable; if the sandbox cannot start, the module is not run and its items score zero with the reason.

## What the tests gate

Each sign-off step is a gate with a case just past its limit on each side beside one just inside, a test
that removes or garbles its input, and damaged copies: patches under `tests/cases/`, each applied by a test
to a copy of the repo (a spacing, a width, an enclosure and an extension one grid step below their rules for
DRC; a removed contact, a cut inner node or cross-coupling, W or L one grid step off, two ports swapped and
two inputs of an asymmetric cell (D and WE of plx_cfgbit, A0 and S of plx_mux2_1) swapped and an inner node of
plx_mux4_1 cut for LVS; a switch always on or missing a device and a multiplexer model defined where its selects
are equal for the logic check; a LEF pin moved off its shape and a pin direction flipped; a Liberty delay
halved, a latch's setup halved and its setup and hold exchanged, a latch input's rise capacitance halved and two
of its leakage states exchanged, a multiplexer's tables taken from the least of its side-input states; a
slow-corner deck run at the typical supply; a tie output wired to its rail; a block without taps; the routed
block's 4:1 multiplexer with its select pairs exchanged and its two switches controlled in the same sense for
the gate-level check; a storage cell with its cross-coupling cut (the write/hold check and the charge-injection
bench) and with access devices too weak at the slow corner; and the broken student solutions of labs 1 to 4,
among them lab 4's multiplexer with its data and select pins exchanged, each of which must lose its item's
points). A patch that no longer applies fails its test with a message.
Checks that are limited or not built yet are listed in MISSES.md with their reasons.

## Corners

| corner | models | supply | temperature | RC |
|---|---|---|---|---|
| typical | `mos_tt` | 1.20 V | 25 C | the kit platform's RC set |
| slow | `mos_ss` | 1.08 V | 125 C | the kit platform's RC set (the kit has no other; see MISSES.md) |

## Packages

The course specification names gdstk, klayout, numpy, scipy, pytest and matplotlib, with Yosys and
Icarus Verilog for gate-level checks and OpenSTA for timing; all are served here and used as named.
pytest-xdist runs the tests on all cores; bubblewrap (Debian) is the grader's sandbox.
