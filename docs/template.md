# The Plaxel template

Every cell of the library is drawn on one template, fixed here. The numbers are computed in
`plaxel/template.py` from the rule table (`plaxel/rules/sg13g2.tsv`, generated from the kit's KLayout
DRC deck); the rule names below are the kit's, as in SG13G2 Layout Rules, chapter 5.

## Grid
| what | value | why |
|---|---|---|
| cell height | 3.36 um | 8 tracks of 0.42 um (the course specification) |
| site | `plx_site`, 0.48 um x 3.36 um | 3.36 = 7 x 0.48, so row edges lie on both track grids |
| Metal1 tracks | horizontal, y = 0.42 k | the tech LEF's Metal1 pitch |
| Metal2 tracks | vertical, x = 0.48 j, offset 0 | the tech LEF's Metal2 pitch; interior site boundaries carry pins |
| origin | lower-left corner of the cell | VSS on the bottom edge, VDD on the top edge |
| cell boundary | prBoundary (189/4), (0, 0) to (W, 3.36) | the kit's own cells' layer; the LEF SIZE is read from it |

## Rails and pins
- Rails are Metal1, 0.30 um wide, centred on the cell edges (VSS y = -0.15..0.15, VDD y = 3.21..3.51),
  running the full cell width, so that abutting cells join them. 0.30 um is the widest rail that
  leaves track 1 (y = 0.42) free for a pin of M1.a (0.16) at M1.b (0.18), and is not yet "wide"
  metal under M1.e (lines wider than 0.30 need 0.22 spacing).
- Signal pins are Metal1 (drawing and pin purpose), each large enough for a Via1 (V1.a) with V1.c and V1.c1
  enclosure at a Metal2 track. Labels are on Metal1 text (8/25), the only purpose the kit's LVS reads.
- Pin tracks of every cell, read from the drawn layout (`tests/test_template.py` compares this table with
  the geometry): the inner Metal2 tracks x = 0.48 k where a Via1 with V1.c each side fits in the pin's
  Metal1, the pin's Metal1 extent, and the Metal1 tracks (y = 0.42 k) that it crosses. Y of plx_inv_1
  spans tracks 2 to 6 (its strip starts at y = 0.50, above track 1 at 0.42). An A bar between the Activ
  bands (y = 1.30..1.56) lies between tracks 3 and 4 and is reached by its Metal2 track only.

| cell | pin | Metal2 track x (um) | Metal1 x (um) | Metal1 y (um) | Metal1 tracks crossed |
|---|---|---|---|---|---|
| plx_inv_1 | A | 0.48 | 0.300..0.675 | 1.300..1.560 | none |
| plx_inv_1 | Y | 0.96 | 0.855..1.065 | 0.500..2.860 | 2 to 6 |
| plx_inv_2 | A | 0.48 | 0.300..0.675 | 1.300..1.560 | none |
| plx_inv_2 | Y | 0.96 | 0.855..1.065 | 0.500..2.860 | 2 to 6 |
| plx_buf_1 | A | 0.48 | 0.210..0.640 | 2.820..3.030 | 7 |
| plx_buf_1 | X | 1.44 | 1.335..1.545 | 0.500..2.860 | 2 to 6 |
| plx_buf_2 | A | 0.48 | 0.210..0.640 | 2.820..3.030 | 7 |
| plx_buf_2 | X | 1.44 | 1.335..1.545 | 0.500..2.860 | 2 to 6 |
| plx_tiehi | HI | 0.96 | 0.855..1.065 | 1.760..2.860 | 5 to 6 |
| plx_tielo | LO | 0.96 | 0.855..1.065 | 0.500..1.100 | 2 |
| plx_cfgbit | D | 2.88 | 2.775..3.020 | 0.500..1.100 | 2 |
| plx_cfgbit | DB | 0.48 | 0.340..0.585 | 0.500..1.100 | 2 |
| plx_cfgbit | WE | 1.44 | 1.155..1.585 | 2.820..3.030 | 7 |
| plx_cfgbit | Q | 2.40 | 2.295..2.505 | 0.500..2.260 | 2 to 5 |
| plx_cfgbit | QB | 0.96 | 0.855..1.065 | 0.500..2.260 | 2 to 5 |
| plx_tgsw | A | 0.48 | 0.375..0.645 | 0.500..2.860 | 2 to 6 |
| plx_tgsw | C | 1.44 | 1.335..1.685 | 1.300..1.560 | none |
| plx_tgsw | CB | 1.44 | 1.335..1.765 | 2.820..3.030 | 7 |
| plx_tgsw | Y | 0.96 | 0.855..1.155 | 0.500..2.860 | 2 to 6 |
| plx_mux2_1 | A0 | 0.48 | 0.375..0.690 | 0.780..2.640 | 2 to 6 |
| plx_mux2_1 | A1 | 1.92 | 1.660..2.025 | 1.830..2.640 | 5 to 6 |
| plx_mux2_1 | S | 0.48 | 0.110..0.585 | 2.820..3.030 | 7 |
| plx_mux2_1 | SB | 0.48, 0.96, 1.44, 1.92 | 0.110..2.160 | 0.330..0.540 | 1 |
| plx_mux2_1 | X | 3.36 | 3.255..3.550 | 1.740..2.860 | 5 to 6 |
| plx_mux4_1 | A0 | 2.40 | 2.170..2.505 | 1.285..1.575 | none |
| plx_mux4_1 | A1 | 3.36 | 3.255..3.465 | 1.285..1.575 | none |
| plx_mux4_1 | A2 | 1.44 | 1.335..1.650 | 1.285..1.575 | none |
| plx_mux4_1 | A3 | 0.48 | 0.360..0.585 | 1.285..1.575 | none |
| plx_mux4_1 | S0 | 0.48, 0.96 | 0.110..1.105 | 2.820..3.030 | 7 |
| plx_mux4_1 | S0B | 2.40, 2.88 | 1.830..3.255 | 2.820..3.030 | 7 |
| plx_mux4_1 | S1 | 5.28 | 4.995..5.425 | 2.820..3.030 | 7 |
| plx_mux4_1 | S1B | 3.84 | 3.555..3.985 | 2.820..3.030 | 7 |
| plx_mux4_1 | X | 6.72 | 6.615..6.825 | 0.500..2.860 | 2 to 6 |

## Wells and implants
| edge | y (um) | rule that sets it |
|---|---|---|
| substrate-tie pSD | -0.18..0.18 (tap only) | tie Activ 0.30 high (Cnt.a + 2 Cnt.c) centred on VSS, pSD.c1 |
| NMOS Activ | 0.48..1.12 | pSD.j from the tie pSD of any tap (also of the mirrored row); W = two contacts |
| NWell and PMOS pSD, lower edge | 1.43 | NW.d (and pSD.j, pSD.d) above the NMOS Activ |
| PMOS Activ | 1.74..2.88 | NW.c and pSD.i above the NWell edge; pSD.i below the pSD edge |
| PMOS pSD, upper edge | 3.18 | pSD.d1 below the NWell tie's N+ Activ under VDD |
| NWell, upper edge | 3.75 | NW.e above the NWell tie (0.39 um past the cell edge) |

- The NWell band reaches 0.24 um (NW.e) past both cell sides in every cell, the fill included, so
  the well is continuous along a row and covers a tie at a row end.
- The PMOS pSD band is flush with the cell sides; a tap beside a tapless cell leaves a gap of 0.96 um
  (above pSD.b). The PFET gate of plx_inv_1 lies 0.64 um inside the cell, past pSD.i at a row end.
- Activ keeps max(Act.b / 2, pSD.c) = 0.18 um from each cell side, so any two abutted cells keep Act.b
  and a PMOS Activ keeps pSD.c inside the pSD band where it ends at a row end
  (`plaxel.cells.draw.check_fit` refuses a plan that does not).
- A device narrower than its band (the buffers' input stage) keeps the band's inner edge (NMOS y1 = 1.12,
  PMOS y0 = 1.74); the output stage's Activ takes the full bands, so the Activ outline steps at the
  shared source column, Cnt.c left of its contacts and Gat.d right of the input gate.
- The substrate-tie pSD runs the full tap width plus pSD.c1 each side; in mirrored rows both taps'
  strips have the same y range, so any site offset between them gives one rectangle (no notch).

## Mirrored rows
Alternate rows are mirrored about the x axis (LEF `SYMMETRY X Y`, DEF orientation FS), so that two
rows share each rail. The template keeps every feature of one row legal against the mirrored row:
the NWells of rows that share VDD overlap and merge; the PMOS pSD bands of those rows are
2 x (3.36 - 3.18) = 0.36 um apart (pSD.b 0.31); the NMOS gates of rows that share VSS lie 0.30 um
(pSD.j) from the tie pSD that straddles the shared rail.

## Tap policy
- The logic, tie, storage and switch cells (plx_inv_1, plx_inv_2, plx_buf_1, plx_buf_2, plx_tiehi, plx_tielo,
  plx_cfgbit, plx_tgsw, plx_mux2_1, plx_mux4_1) and plx_fill_1 are tapless: they carry no tie. Their NWell and
  substrate are tied by plx_tap, two sites wide, with a substrate tie under VSS and an NWell tie under VDD, each
  one contact per site.
- Tie contacts sit at site centres, so taps side by side or in mirrored rows at any site offset
  share Activ and never place contacts closer than one site (0.48 um, above Cnt.b).
- Maximum tap distance: SG13G2 Layout Rules, 7.2 Latch-up Guidelines, LU.a and LU.b allow no P+ or N+
  Activ farther than 20 um from a tie. The platform (`platform/tapcell.tcl`) places a tap in every row
  every 2 x 7.68 um, so no cell edge lies farther than 16.32 um from a tap of its own row; the block's
  sign-off measures this reach from the routed DEF against the 20 um limit.
- A tapless cell alone is not DRC-clean: the kit's deck reports LU.a and LU.b for it. It is checked
  between taps (`plaxel.library` writes plx_row_<cell>: plx_row_inv_1, plx_row_inv_2, plx_row_buf_1,
  plx_row_buf_2, plx_row_tiehi, plx_row_tielo, plx_row_cfgbit, plx_row_tgsw, plx_row_mux2_1,
  plx_row_mux4_1) and in the abutment array plx_array (four
  rows, alternate rows mirrored, every cell of the library in each row, in another order and at another
  site offset from row to row).

## Well ports
A tapless cell's NWell and substrate are nets of their own inside the cell, joined to VDD and VSS only
by the taps beside it. So its schematic carries them as ports after the supplies, VNW (the NWell, the
PMOS bulks) and VPW (the substrate, the NMOS bulks): `.SUBCKT plx_buf_1 A X VDD VSS VNW VPW`. The cells
with no devices (plx_tap, plx_fill_1) have only VDD and VSS.
- Compositions and blocks join VNW to VDD and VPW to VSS: the compositions of `plaxel.library` connect
  the well ports to the rails in their CDL; the block's flow does it by its global connections.
- Compositions then match the kit's LVS both hierarchically (the deck extracts a tapless cell's wells as
  two extra pins of its subcircuit, which meet VNW and VPW) and flattened. With the bulks on the rails
  instead, hierarchical LVS of a row mismatches.
- A lone tapless cell has no pin for its wells (no label the deck reads), so it is compared alone with a
  copy of its schematic in which VNW and VPW are inner nets (`plaxel.signoff.lvs.well_net_cdl`).

## Cells
Areas against the kit's nearest cell from the kit's typical Liberty file (`area`); the kit's row is
3.78 um high, ours 3.36 um, so a cell of as many sites as the kit's is 0.889 of its area. The library's
goal (0.75x the area at 1.10x the delay) needs one site fewer than the kit's cell, which no inverter or
buffer meets: the Activ of two gates and three contact columns is 1.32 um wide, with Act.b to the next cell
1.53 um, more than 3 sites (1.44 um); three gates and four contact columns need 2.04 um, more than 4 sites.
The multiplexers, whose selects come from a configuration bit in both senses, need no select inverter and are
smaller than the kit's by more.

| cell | sites | area (um2) | devices (W in um, L = Gat.a) | kit's nearest cell, area (um2), ratio |
|---|---|---|---|---|
| plx_inv_1 | 3 | 4.8384 | N 0.64, P 1.14 | sg13g2_inv_1 5.4432, 0.889 |
| plx_inv_2 | 4 | 6.4512 | two fingers of N 0.64, P 1.14 | sg13g2_inv_2 7.2576, 0.889 |
| plx_buf_1 | 4 | 6.4512 | input N 0.50, P 0.94; output N 0.64, P 1.14 | sg13g2_buf_1 7.2576, 0.889 |
| plx_buf_2 | 5 | 8.0640 | input N 0.64, P 0.94; output two fingers of N 0.64, P 1.14 | sg13g2_buf_2 9.072, 0.889 |
| plx_cfgbit | 7 | 11.2896 | access and pull-down N 0.64, pull-up P 0.42 | sg13g2_dlhq_1 30.8448, 0.366 |
| plx_tgsw | 4 | 6.4512 | N 0.64 (gate C), P 1.14 (gate CB) | none (the kit has no transmission gate) |
| plx_mux2_1 | 8 | 12.9024 | gates N 0.64, P 1.14; plx_buf_1 | sg13g2_mux2_1 18.144, 0.711 |
| plx_mux4_1 | 15 | 24.1920 | gates N 0.64, P 1.14 (MP1, MP3, MP5 0.91); plx_buf_1 | sg13g2_mux4_1 38.1024, 0.635 |

- In the multiplexers' rows, gates are the transmission gates, and plx_buf_1 the restoring stage, whose devices
  are plx_buf_1's.
- Every device takes the template's full bands except the buffers' input stage. The NMOS band (0.64 um)
  is narrower than the kit's NMOS (0.74 um), so an output falls slower than the kit's at equal fingers;
  the buffers' input stage is larger than the kit's to make up for it (the sizing and the schematic-level
  delays measured for it are in each cell's module docstring).
- The buffers' input contact and pin A sit above the input stage's PMOS, M1.b under the VDD rail, the one
  place left for a second poly contact in a 4-site buffer; the input PMOS is as wide as that leaves
  (0.94 um, Cnt.e below the contact).
- Two-finger devices are written one device a finger in the schematics; the kit's LVS also matched them
  written as one device with m=2, or as W = the sum with ng=2 (the deck joins parallel devices).

## The configuration bit
plx_cfgbit (lab 2) keeps the template's rails, NWell, pSD band and NMOS band; its PMOS pair is narrower
(0.42 um) and starts at y = 1.92 instead of 1.74, inside the same pSD band and NWell (NW.c 0.49 um). That
leaves the gap between the Activ bands room for two rows of poly contacts, Cnt.e from each Activ, whose
Metal1 bars cross each other's gates M1.b apart: the Q gate's contact (y = 1.26) with its bar right to the
Q strip, the QB gate's contact (y = 1.60) with its bar left to the QB strip. The VSS contact between the
storage gates is a single one, low in the NMOS band, so that the Q bar passes above it. The two WE gates
rise past the PMOS pair, Gat.d from its Activ, and are joined by GatPoly across its top, where pin WE takes
a poly contact under the VDD rail as the buffers' input does. The module's docstring
(`plaxel/cells/plx_cfgbit.py`) states the topology and sizing.

## Transmission gates and multiplexers
A transmission gate has two gates on two nets (a select and its complement, from a configuration bit's Q
and QB), so its GatPoly is split between the bands: the NMOS half ends at y = 1.30, the PMOS half starts at
y = 1.56 (Gat.b apart), each reaching its own poly contact in the gap between the bands or above the PMOS,
M1.b under the VDD rail (`plaxel/cells/tgate.py`).
- plx_tgsw: A column, split gate, Y column on one Activ. The NMOS half (C) runs under Y's strip to a poly
  contact in the gap; the PMOS half (CB) rises past its Activ to a contact under the VDD rail. Pins C and CB
  share the Metal2 track x = 1.44 at two heights.
- plx_mux2_1: A0 | gate | M | gate | A1 on one Activ, then plx_buf_1's two stages (M to N to X). S crosses
  between the two gates in GatPoly in the gap (a Z under M's strip), SB in Metal1 on a lane M1.b above the
  VSS rail (pin SB), M on a lane M1.b under VDD to the restoring stage's input contact.
- plx_mux4_1: three Activ pairs of split-gate transmission gates (A3 | M23 | A2, A0 | M01 | A1, M01 | M |
  M23) and plx_buf_1's stages. The selects are static configuration signals and run along GatPoly: a select
  crosses between two gates by a riser in the middle column (which widens M01, M23 and M to 0.49 um between
  the gates), and by a runner over the PMOS kept Gat.d below the NWell tie that a tap of the mirrored row
  puts under VDD; a PMOS gate under that runner ends Gat.b below it and its Activ Gat.c lower (0.91 um, as MP1
  under a top contact). Pins S0, S0B, S1 and S1B sit on the top lane, A0..A3 in the gap. The cell's module and
  `plaxel/cells/mux4_plan.py` state the plan.

## Cell names
Every cell name carries the prefix `plx_`: `plx_inv_1`, `plx_inv_2`, `plx_buf_1`, `plx_buf_2`, `plx_tiehi`,
`plx_tielo`, `plx_cfgbit`, `plx_tgsw`, `plx_mux2_1`, `plx_mux4_1`, `plx_tap`, `plx_fill_1`. No kit cell is copied
or renamed; `plaxel/signoff/xor.py` checks that no cell equals a kit cell on Activ, GatPoly and Metal1.
