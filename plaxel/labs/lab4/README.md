# Lab 4: the 2:1 and 4:1 routing multiplexers

You draw the two multiplexers that pick one of several routing wires of the eFPGA for an output, each select
driven by a configuration bit: a 2:1 and a 4:1 multiplexer on the Plaxel template, drawn with gdstk polygons,
with their schematics written by hand, as in the labs before. The grader checks and scores each with the kit's
own DRC and LVS and Magic extraction, as in lab 1; its function item drives each select pair complementary, and
every data input must reach the output under its select code and under no other.

## The task

Hand in one folder holding, for each cell below, the layout `<cell>.py` (a module whose `draw()` returns the
cell) or `<cell>.gds`, and the schematic `<cell>.cdl`, under the folder rules of Lab 1's handout (section "The
task"). The folder `starter/` is the empty structure: copy it and fill it in.

## The cells

| cell | what it does | pins | port order of the `.SUBCKT` line |
|---|---|---|---|
| plx_mux2_1 | X = A0 while S is 0, A1 while S is 1 (SB = !S) | A0 A1 S SB X VDD VSS | A0 A1 S SB X VDD VSS VNW VPW |
| plx_mux4_1 | X = A0, A1, A2, A3 for (S1, S0) = (0, 0), (0, 1), (1, 0), (1, 1) (S0B = !S0, S1B = !S1) | A0 A1 A2 A3 S0 S0B S1 S1B X VDD VSS | A0 A1 A2 A3 S0 S0B S1 S1B X VDD VSS VNW VPW |

- Each select comes with its complement (SB, S0B, S1B), driven by a configuration bit's Q and QB. A vector
  with a select equal to its complement is outside the cells' use and is never graded.
- The topology and the sizing are yours. The reference passes each data input through a transmission gate
  (NMOS 0.64 um, PMOS 1.14 um, L 0.13 um; the NMOS gate on the select level that passes it, the PMOS gate on its
  complement) to an inner node M (in plx_mux4_1 a tree: A0 or A1 to M01 and A2 or A3 to M23 by S0, then M01 or
  M23 to M by S1; there the PMOS passing A1, A3 and M23 are 0.91 um wide), then restores it with two inverters,
  M to N to X (the devices of plx_buf_1).

## The template and the schematic

The template rules and the schematic convention are those of Lab 1's handout (sections "The template" and
"The schematic convention"): height, boundary, rails, pins labelled on Metal1 text (8/25) over Metal1 pin
shapes, only the kit layers of the project's table, the modules you may import (`plaxel.rules`,
`plaxel.template` and `plaxel.cells.draw`; the report flags any other module or name of `plaxel.cells`, the
library's finished cells and their plans among them), devices by the kit's names with W and L equal to the drawn
ones. For this lab:

- Both cells are tapless (no well or substrate tie of their own; the taps of a row tie their wells), a whole
  number of 0.48 um sites wide, with the pins of the table above and VDD and VSS.
- Each `.SUBCKT` lists the ports in the order of the table above: the signal pins in the Verilog model's
  order, VDD and VSS, then the well ports VNW (every PMOS bulk) and VPW (every NMOS bulk).

## What is graded

Each item of each cell scores its points, fewer points (area and delay bands), zero, or "could not grade"
(zero, with the reason: a check that cannot run is never a pass). Every lost point is explained in your
report.

| item | points | what is checked |
|---|---|---|
| Template | 2 | the template rules above, read from your GDS before any kit tool runs |
| DRC | 3 | the kit's DRC (run_drc.py, --no_density) finds nothing, with your cell in a two-row array of the reference cells, the second row mirrored, between the reference taps and beside the reference inverter (as in lab 1) |
| LVS | 3 | the kit's LVS matches your layout alone (its wells as inner nets) with your schematic, whose `.SUBCKT` ports are in the handout's order |
| Function | 3 | the Magic-extracted netlist of your layout, simulated with ngspice at typ (mos_tt, 1.20 V, 25 C) and slow (mos_ss, 1.08 V, 125 C), gives the cell's function (the table above) on every vector of the function bench (below), DC and transient (a 1 lies between 90 % of VDD and VDD plus 2 %, a 0 between 2 % of VDD below VSS and 10 % of VDD), at both corners |
| Area | 2 | your cell's boundary area against the reference cell's |
| Delay | 2 | ngspice on your extracted netlist at typ: each data input under the first select code that passes it (A0 under S = 0, A1 under S = 1; in plx_mux4_1 A0 to A3 under (S1, S0) = (0, 0) to (1, 1)), the other data inputs at 0, an ideal 100 ps input ramp (0 to 100 %), a 10 fF load, 50 % to 50 %, both input edges, against the reference cell's delay on the same arc and edge |

The function bench. Under each select code (every select at 0 or 1, each complement at the opposite level),
the data inputs all at 0, all at 1, and each data input alone at the other level from the rest (plx_mux2_1:
8 vectors, every one in its use; plx_mux4_1: 40). Each vector is a DC operating point with ideal sources, and
a transient steps through the vectors in order and back, 5 ns a vector, a select and its complement switching
together; X is read at the end of each. Under each code every data input is at some vector the only one at its
level, so each must reach X under its own code and under no other.

Bands, as a ratio to the reference cell (1.00 = the reference's figure):

| item | full points | half the points | none |
|---|---|---|---|
| Area | up to 1.00x | up to 1.50x | beyond 1.50x |
| Delay (the slowest of your arcs' edges against the reference's same arc and edge) | up to 1.10x | up to 1.50x | beyond 1.50x |

What blocks an item (it then scores zero, and the report says why):

- no layout, or a layout that is not a GDS or holds no cell of the right name: every item of that cell;
- no usable boundary (one prBoundary of height 3.36, a whole number of sites): DRC and Area;
- a pin without its label on 8/25 over a pin shape: LVS, Function;
- no schematic, or one that does not read: LVS;
- Function not full: Delay (a cell that does not work has no delay).

## How your modules run, and grading your folder yourself

Your modules run in the sandbox described in Lab 1's handout (section "How your modules run"), with the same
limits. Grade your folder with

    python -m plaxel grade lab4 MY_SOLUTION --out OUT
    make grade LAB=lab4 SOLUTION=MY_SOLUTION OUT=OUT

`OUT/MY_SOLUTION/` then holds what lab 1's grader writes (section "Grading your folder yourself"): report.md,
scores.json, a PNG of each cell with its DRC markers, drc.gds with drc.lyrdb, and each cell's LVS database
`<cell>.lvsdb`. The function bench's decks are in `OUT/MY_SOLUTION/run/<cell>/function/` (one folder per
corner) and the delay decks in `OUT/MY_SOLUTION/run/<cell>/delay/`.
