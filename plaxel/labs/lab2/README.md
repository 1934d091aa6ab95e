# Lab 2: the configuration bit

You draw the cell that stores one bit of the eFPGA's configuration: every routing switch of lab 3 is driven
by one. It is a storage cell on the Plaxel template, drawn with gdstk polygons, with its schematic written by
hand, as in lab 1. The grader checks and scores it with the kit's own DRC and LVS and Magic extraction, as
in lab 1, and adds two items: the extracted cell must write and hold both values at both corners, and it must
keep its value against a particle strike: its least critical charge is measured against the reference's.

## The task

Hand in one folder holding the layout `plx_cfgbit.py` (a module whose `draw()` returns the cell) or
`plx_cfgbit.gds`, and the schematic `plx_cfgbit.cdl`, under the folder rules of Lab 1's handout (section
"The task"). The folder `starter/` is the empty structure: copy it and fill it in.

## The cell

| cell | what it does | pins | port order of the `.SUBCKT` line |
|---|---|---|---|
| plx_cfgbit | stores one bit: while WE is high, D is written to Q and DB to QB; while WE is low, Q and QB keep the stored bit whatever D and DB do | D DB WE Q QB VDD VSS | D DB WE Q QB VDD VSS VNW VPW |

- D and DB are always driven as complements (DB = !D), as a configuration column drives a bit-line pair.
- Q is the stored bit and QB its complement. Both are outputs, to drive the two gates of a transmission gate
  (lab 3's routing switch), and both are the storage nodes themselves: the node that holds the bit is the
  pin, not a buffered copy of it. The critical-charge item strikes Q and QB, and nothing else.
- The topology and the sizing are yours. The reference is a cross-coupled pair of inverters with two access
  NMOS (D to Q and DB to QB, gated by WE); whatever you choose must write both values at both corners from the
  library's own drivers and hold them with WE low.

## The template and the schematic

The template rules and the schematic convention are those of Lab 1's handout (sections "The template" and
"The schematic convention"): height, boundary, rails, pins labelled on Metal1 text (8/25) over Metal1 pin
shapes, only the kit layers of the project's table, the modules you may import (not the library's finished
cells, `plaxel.cells.plx_*`), devices by the kit's names with W and L equal to the drawn ones. For this lab:

- plx_cfgbit is tapless (no well or substrate tie of its own; the taps of a row tie its wells), a whole
  number of 0.48 um sites wide, with the pins D, DB, WE, Q, QB, VDD and VSS.
- Its `.SUBCKT` lists the ports in the order of the table above: the signal pins in the Verilog model's order,
  VDD and VSS, then the well ports VNW (every PMOS bulk) and VPW (every NMOS bulk).

## What is graded

Each item scores its points, fewer points (the area and critical-charge bands), zero, or "could not grade"
(zero, with the reason: a check that cannot run is never a pass). Every lost point is explained in your
report.

| item | points | what is checked |
|---|---|---|
| Template | 2 | the template rules above, read from your GDS before any kit tool runs |
| DRC | 3 | the kit's DRC (run_drc.py, --no_density) finds nothing, with your cell in a two-row array of the reference cells, the second row mirrored, between the reference taps and beside the reference inverter (as in lab 1) |
| LVS | 3 | the kit's LVS matches your layout alone (its wells as inner nets) with your schematic, whose `.SUBCKT` ports are in the handout's order |
| Write and hold | 3 | the Magic-extracted netlist of your layout, simulated with ngspice at typ (mos_tt, 1.20 V, 25 C) and slow (mos_ss, 1.08 V, 125 C), D and DB each driven by the library's plx_inv_1 and WE by its plx_buf_1, Q and QB each loading a plx_inv_1: in steps of 5 ns it writes 0, holds it while D and DB toggle three times with WE low, writes 1, holds it the same way and writes 0 again; at the end of every step each pin must give the value of the library's Verilog model (views/plaxel.v) on the same bench (a 1 lies between 90 % of VDD and VDD plus 2 %, a 0 between 2 % of VDD below VSS and 10 % of VDD), at both corners |
| Area | 2 | your cell's boundary area against the reference cell's |
| Critical charge | 4 | the charge-injection bench on your extracted netlist at typ and slow (below): your cell's least critical charge against the reference's at each corner |

The critical-charge bench. Your extracted cell sits as in use: its wells tied as by the taps of a row, WE low, D
low and DB high, Q and QB each loading a plx_inv_1. For each of Q and QB, in each stored state, a particle
strike is injected into the node as the course's double-exponential current pulse: an n-hit (current out of the
node) when the node is high, a p-hit (current into it) when it is low. The collected charge is bisected between
0.5 and 200 fC until the bracket is within 1 %; a strike upsets the cell when Q and QB are both at the other
level (a low at most 20 % of VDD, a high at least 80 %) 3 ns after the strike began (a glitch that recovers by
then is no upset). The least critical charge over the four strikes at each corner is compared with the
reference's least at the same corner, and the lower of the two ratios sets the points. A strike that never flips
the cell up to 200 fC counts as 200 fC. A cell that flips with no charge, or with 0.5 fC, does not hold its
value and scores zero; a node left between the levels cannot be decided (could not grade). Your report shows
both cells' figures at each corner.

Bands, as a ratio to the reference cell (1.00 = the reference's figure):

| item | full points | half the points | none |
|---|---|---|---|
| Area | up to 1.00x | up to 1.50x | beyond 1.50x |
| Critical charge (the lower of your two corners' ratios) | at least 0.95x | at least 0.70x | below 0.70x |

What blocks an item (it then scores zero, and the report says why):

- no layout, or a layout that is not a GDS or holds no cell named plx_cfgbit: every item;
- no usable boundary (one prBoundary of height 3.36, a whole number of sites): DRC and Area;
- a pin without its label on 8/25 over a pin shape: LVS, Write and hold, Critical charge;
- no schematic, or one that does not read: LVS.

## How your module runs, and grading your folder yourself

Your module runs in the sandbox described in Lab 1's handout (section "How your modules run"), with the same
limits. Grade your folder with

    python -m plaxel grade lab2 MY_SOLUTION --out OUT
    make grade LAB=lab2 SOLUTION=MY_SOLUTION OUT=OUT

`OUT/MY_SOLUTION/` then holds what lab 1's grader writes (section "Grading your folder yourself"): report.md,
scores.json, the PNG of your cell with its DRC markers, drc.gds with drc.lyrdb, and plx_cfgbit.lvsdb. The
simulation decks of the two new items are in `OUT/MY_SOLUTION/run/plx_cfgbit/` (`storage/` and `qcrit/`).
