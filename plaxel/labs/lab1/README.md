# Lab 1: inverter, buffer, tie, tap and fill

You draw the first cells of a standard-cell library for the IHP SG13G2 open process kit, on the Plaxel
template, with gdstk polygons; you write each cell's schematic by hand; an automatic grader checks and
scores both with the kit's own DRC and LVS, Magic extraction and ngspice, as a sign-off flow would.

## The task

Hand in one folder. For each cell below it holds:

- the layout: `<cell>.py`, a Python module whose `draw()` returns the cell as a `gdstk.Cell` named exactly
  `<cell>` (coordinates in um), or `<cell>.gds`, a GDS file holding a cell named exactly `<cell>`;
- the schematic: `<cell>.cdl`, a CDL netlist with a `.SUBCKT <cell>` written from the cell's intent, not
  extracted from your layout.

The folder `starter/` is the empty structure: copy it and fill it in. Only regular files at the top of the
folder named `*.py`, `*.gds` or `*.cdl` are read (no links, no sub-folders); a module may import another
module of your folder.

## The cells

| cell | what it does | pins | port order of the `.SUBCKT` line |
|---|---|---|---|
| plx_inv_1 | inverter, Y = !A | A Y VDD VSS | A Y VDD VSS VNW VPW |
| plx_buf_1 | buffer, X = A, two inverting stages | A X VDD VSS | A X VDD VSS VNW VPW |
| plx_tiehi | constant 1 on HI, through a device | HI VDD VSS | HI VDD VSS VNW VPW |
| plx_tielo | constant 0 on LO, through a device | LO VDD VSS | LO VDD VSS VNW VPW |
| plx_tap | ties the NWell to VDD and the substrate to VSS | VDD VSS | VDD VSS |
| plx_fill_1 | one-site filler: rails and NWell only | VDD VSS | VDD VSS |

## The template (docs/template.md states every edge and the rule that sets it)

- Height 3.36 um (8 Metal1 tracks of 0.42 um); width a whole number of 0.48 um sites.
- One boundary rectangle on prBoundary 189/4 from (0, 0) to (width, 3.36), in the cell itself.
- Rails on Metal1, 0.30 um wide, centred on the cell edges and running the full width: VSS from y = -0.15
  to 0.15, VDD from y = 3.21 to 3.51. No Metal1 outside the cell's width or beyond the outer rail edges.
- Pins, the rails included, on Metal1 drawing (8/0) and Metal1 pin purpose (8/2), each with a label of its
  exact name on Metal1 text (8/25) in the cell itself, standing on the pin shape. No other label on 8/25.
  (gdstk puts a label on layer 0 unless you give `layer=8, texttype=25`.)
- Only the kit layers of the project's table (plaxel.kit.LAYERS): Activ, GatPoly, Cont, nSD, pSD, Metal1 with
  its pin and text purposes, Via1, Metal2, DigiBnd, NWell, prBoundary 189/4.
- Tap policy: plx_inv_1, plx_buf_1, plx_tiehi, plx_tielo and plx_fill_1 are tapless (no well or substrate
  tie of their own); plx_tap carries the ties. Wells, implants and device bands follow the template above, so
  that your cells abut any other cell of the template, in rows mirrored about the x axis.
- You may import `plaxel.rules` (rule values by the kit's rule names), `plaxel.template` and
  `plaxel.cells.draw` (rectangles, contacts, pins, and `frame()`: boundary, rails and NWell). Do not import the
  library's finished cells or any other module or name of `plaxel.cells`: the report flags a module that does.

## The schematic convention

- CDL, one `.SUBCKT <cell>` with its ports in the order of the table above: the signal pins (in the Verilog
  model's order), then VDD and VSS, then, for a tapless cell with devices, the well ports VNW (the NWell: every
  PMOS bulk) and VPW (the substrate: every NMOS bulk). Rows and placers connect a cell's ports by position.
- Devices by the kit's names, for example `MN0 Y A VSS VPW sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1` and
  `MP0 Y A VDD VNW sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1`. W and L must equal the drawn ones: the kit's LVS
  sets no tolerance for MOS devices.
- plx_tap and plx_fill_1 have no devices: `.SUBCKT plx_tap VDD VSS` then `.ENDS plx_tap`.

## What is graded

Each item of each cell scores its points, fewer points (area and delay bands), zero, or "could not grade"
(zero, with the reason: a check that cannot run is never a pass). Every lost point is explained in your
report.

| item | points | cells | what is checked |
|---|---|---|---|
| Template | 2 | all | the template rules above, read from your GDS before any kit tool runs |
| DRC | 3 | all | the kit's DRC (run_drc.py, --no_density) finds nothing, with your cell in a two-row array of the reference cells, the second row mirrored: between the reference taps and beside the reference inverter (your tap: as the taps of the array) |
| LVS | 3 | all | the kit's LVS matches your layout with your schematic, whose `.SUBCKT` ports are in the handout's order; a tapless cell alone (its wells as inner nets), tap and fill inside the array, instantiated by position |
| Function | 3 | inverter, buffer, ties | the Magic-extracted netlist of your layout, simulated with ngspice at typ (mos_tt, 1.20 V, 25 C) and slow (mos_ss, 1.08 V, 125 C), gives the outputs of the library's Verilog model (views/plaxel.v) for every input vector (DC and transient; a 1 lies between 90 % of VDD and VDD plus 2 %, a 0 between 2 % of VDD below VSS and 10 % of VDD) |
| Area | 2 | all | your cell's boundary area against the reference cell's |
| Delay | 2 | inverter, buffer | ngspice on your extracted netlist at typ: an ideal 100 ps input ramp (0 to 100 %), a 10 fF load, 50 % to 50 %, both input edges, against the reference cell's delay on the same bench |
| Tie output | 2 | ties | the tie output reaches its rail through a transistor's channel and is a net of its own, never a wire to the rail |

Bands, as a ratio to the reference cell (1.00 = the reference's figure):

| item | full points | half the points | none |
|---|---|---|---|
| Area | up to 1.00x | up to 1.50x | beyond 1.50x |
| Delay (the slower of your edges against the reference's same edge) | up to 1.10x | up to 1.50x | beyond 1.50x |

What blocks an item (it then scores zero, and the report says why):

- no layout, or a layout that is not a GDS or holds no cell of the right name: every item of that cell;
- no usable boundary (one prBoundary of height 3.36, a whole number of sites): DRC, Area, and the LVS of
  tap and fill (they are checked inside the array);
- a pin without its label on 8/25 over a pin shape: LVS of a cell with signal pins, Function, Tie output;
- no schematic, or one that does not read: LVS;
- Function not full: Delay (a cell that does not work has no delay).

Tap and fill have no Function item: their LVS in the array shows that they hold no device and do not join
the rails.

## How your modules run

Each `<cell>.py` runs in a sandbox of its own (bubblewrap): it sees Python with its libraries, the plaxel
package read-only and your solution folder read-only; it may write only its own run folder; it has no
network; it gets 10 s of CPU time, 40 s of wall-clock time and 1 GiB of memory. A module that reaches
outside, loops, or runs out of memory scores zero on that cell, and the report says why.

## Grading your folder yourself

    python -m plaxel grade lab1 MY_SOLUTION --out OUT
    make grade LAB=lab1 SOLUTION=MY_SOLUTION OUT=OUT

`OUT/MY_SOLUTION/` then holds `report.md` (points per item and the reason for every lost point),
`scores.json`, a PNG of each cell with the DRC markers drawn on it, the layout that DRC checked (`drc.gds`:
each cell's array is its cell `array_<cell>`) with its marker database (`drc.lyrdb`: open both in KLayout,
Tools > Marker Browser), and each cell's LVS database (`<cell>.lvsdb`: KLayout's netlist browser). Several
folders at once are graded in parallel and `OUT/scores.csv` holds every score.
