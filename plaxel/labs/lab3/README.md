# Lab 3: the transmission-gate routing switch

You draw the switch that joins two routing wires of the eFPGA while its configuration bit is 1 and keeps them
apart while it is 0: a transmission gate whose two gates are driven by the bit's Q and QB (the configuration
bit of lab 2). It is a cell on the Plaxel template, drawn with gdstk polygons, with its schematic written by
hand, as in labs 1 and 2. The grader checks and scores it with the kit's own DRC and LVS and Magic extraction,
as in lab 2, and adds two items on a bench where your switch sits beside a configuration bit that is written
through its write port: the extracted switch must pass both levels while the bit is 1 and isolate its output
while the bit is 0, at both corners.

## The task

Hand in one folder holding the layout `plx_tgsw.py` (a module whose `draw()` returns the cell) or
`plx_tgsw.gds`, and the schematic `plx_tgsw.cdl`, under the folder rules of Lab 1's handout (section "The
task"). The folder `starter/` is the empty structure: copy it and fill it in.

The configuration bit is not part of your hand-in: the grader takes the lab's reference plx_cfgbit (the
library's cell, lab 2's reference solution) and places your switch beside it on the bench, so that this lab
grades the switch alone and a fault in your lab 2 cell costs no point here.

## The cell

| cell | what it does | pins | port order of the `.SUBCKT` line |
|---|---|---|---|
| plx_tgsw | a transmission gate between A and Y: while C is 1 (CB 0) Y follows A; while C is 0 (CB 1) A and Y are apart and Y is not driven | A C CB Y VDD VSS | A C CB Y VDD VSS VNW VPW |

- C and CB are always driven as complements (CB = !C), by a configuration bit's Q and QB.
- The switch conducts both ways; the grader drives A and reads Y.
- The topology and the sizing are yours. The reference is one NMOS (gate C) and one PMOS (gate CB) in parallel
  between A and Y, NMOS 0.64 um and PMOS 1.14 um wide, both 0.13 um long; whatever you choose must pass both
  levels against the bench's load and isolate Y at both corners.

## The template and the schematic

The template rules and the schematic convention are those of Lab 1's handout (sections "The template" and
"The schematic convention"): height, boundary, rails, pins labelled on Metal1 text (8/25) over Metal1 pin
shapes, only the kit layers of the project's table, the modules you may import (`plaxel.rules`,
`plaxel.template` and `plaxel.cells.draw`; the report flags any other module or name of `plaxel.cells`, the
library's finished cells and their plans among them), devices by the kit's names with W and L equal to the drawn
ones. For this lab:

- plx_tgsw is tapless (no well or substrate tie of its own; the taps of a row tie its wells), a whole number
  of 0.48 um sites wide, with the pins A, C, CB, Y, VDD and VSS.
- Its `.SUBCKT` lists the ports in the order of the table above: the signal pins in the Verilog model's order,
  VDD and VSS, then the well ports VNW (every PMOS bulk) and VPW (every NMOS bulk).

## What is graded

Each item scores its points, fewer points (the area band), zero, or "could not grade" (zero, with the reason:
a check that cannot run is never a pass). Every lost point is explained in your report.

| item | points | what is checked |
|---|---|---|
| Template | 2 | the template rules above, read from your GDS before any kit tool runs |
| DRC | 3 | the kit's DRC (run_drc.py, --no_density) finds nothing, with your cell in a two-row array of the reference cells, the second row mirrored, between the reference taps and beside the reference plx_cfgbit that drives it |
| LVS | 3 | the kit's LVS matches your layout alone (its wells as inner nets) with your schematic, whose `.SUBCKT` ports are in the handout's order |
| Pass | 3 | the Magic-extracted netlist of your layout on the switch bench (below), simulated with ngspice at typ (mos_tt, 1.20 V, 25 C) and slow (mos_ss, 1.08 V, 125 C): with the bit written to 1, at the end of every step Y gives A's level, both edges, against the load (a 1 lies between 90 % of VDD and VDD plus 2 %, a 0 between 2 % of VDD below VSS and 10 % of VDD), at both corners |
| Isolate | 3 | on the same bench at both corners, with the bit written to 0: at the end of every step Y gives H's level whatever A does, and at each step where neither the bit nor H changed in that step or the step before, Y lies within 0.1 % of VDD of H's rail (1.2 mV at typ, 1.08 mV at slow: through the load's resistor, a leakage from A below 12 nA at typ) |
| Area | 2 | your cell's boundary area against the reference cell's |

The switch bench. Your extracted cell's C and CB are driven by the Q and QB of the reference plx_cfgbit
(extracted), whose D and DB are each driven by the library's plx_inv_1 and WE by its plx_buf_1, as in lab 2's
write-and-hold item; A is driven by the library's plx_buf_1; Y loads a plx_inv_1 and is tied through 100 kOhm
to H, an ideal source at 0 or VDD: the stated load that sets Y's level while the switch is off. Each source
holds its level for a step of 20 ns, and each step changes at most one of WE and D. The step is long enough for
Y to reach H through the 100 kOhm with up to 80 fF on Y (your cell's own capacitance there, the load's input
and the wiring): within 10 % of VDD from H's rail by the end of the step in which the bit or H changes, and
within 0.1 % by the end of the second step after it. With more capacitance than that on Y, the bench can fail
Isolate for a switch that isolates.

- Pass: write 1 with A low (the switch on), WE falls; then A rises, falls and rises; D falls (WE low: the bit
  stays 1); A falls. H is always the opposite of A, so the load pulls against the switch.
- Isolate: write 1 with A high and H low (Y high through the switch), WE falls; D falls; write 0 (the switch
  off: Y must fall to H), WE falls; then with H low A falls, rises and falls; H rises; then A rises, falls,
  rises and falls.

At the end of every step C must give the bit and CB its complement (a switch that loads the bit's outputs
until they leave their levels fails), and A its level. Y is judged in the Pass item while the bit is 1 and in
the Isolate item while it is 0.

Bands, as a ratio to the reference cell (1.00 = the reference's figure):

| item | full points | half the points | none |
|---|---|---|---|
| Area | up to 1.00x | up to 1.50x | beyond 1.50x |

What blocks an item (it then scores zero, and the report says why):

- no layout, or a layout that is not a GDS or holds no cell named plx_tgsw: every item;
- no usable boundary (one prBoundary of height 3.36, a whole number of sites): DRC and Area;
- a pin without its label on 8/25 over a pin shape: LVS, Pass, Isolate;
- no schematic, or one that does not read: LVS.

## How your module runs, and grading your folder yourself

Your module runs in the sandbox described in Lab 1's handout (section "How your modules run"), with the same
limits. Grade your folder with

    python -m plaxel grade lab3 MY_SOLUTION --out OUT
    make grade LAB=lab3 SOLUTION=MY_SOLUTION OUT=OUT

`OUT/MY_SOLUTION/` then holds what lab 1's grader writes (section "Grading your folder yourself"): report.md,
scores.json, the PNG of your cell with its DRC markers, drc.gds with drc.lyrdb, and plx_tgsw.lvsdb. The
bench's decks are in `OUT/MY_SOLUTION/run/plx_tgsw/switch/` (`pass/` and `isolate/`, one folder per corner).
