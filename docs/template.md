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
| cell boundary | prBoundary (189/4), (0, 0) to (W, 3.36) | the layer the kit's own cells use; the LEF SIZE is read from it |

## Rails and pins
- Rails are Metal1, 0.30 um wide, centred on the cell edges (VSS y = -0.15..0.15, VDD y = 3.21..3.51),
  running the full cell width, so that abutting cells join them. 0.30 um is the widest rail that
  leaves track 1 (y = 0.42) free for a pin of M1.a (0.16) at M1.b (0.18), and is not yet "wide"
  metal under M1.e (lines wider than 0.30 need 0.22 spacing).
- Signal pins are Metal1 (drawing and pin purpose), each large enough for a Via1 (V1.a) with V1.c and V1.c1
  enclosure at a Metal2 track. Labels are on Metal1 text (8/25), the only purpose the kit's LVS reads.
- Pin tracks of plx_inv_1: A at the Metal2 track x = 0.48 (a bar at y = 1.30..1.56), Y at x = 0.96
  (a strip from y = 0.50 to 2.86 that crosses the Metal1 tracks 1 to 6).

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
- The substrate-tie pSD runs the full tap width plus pSD.c1 each side; in mirrored rows both taps'
  strips have the same y range, so any site offset between them gives one rectangle (no notch).

## Mirrored rows
Alternate rows are mirrored about the x axis (LEF `SYMMETRY X Y`, DEF orientation FS), so that two
rows share each rail. The template keeps every feature of one row legal against the mirrored row:
the NWells of rows that share VDD overlap and merge; the PMOS pSD bands of those rows are
2 x (3.36 - 3.18) = 0.36 um apart (pSD.b 0.31); the NMOS gates of rows that share VSS lie 0.30 um
(pSD.j) from the tie pSD that straddles the shared rail.

## Tap policy
- plx_inv_1 and plx_fill_1 are tapless: they carry no tie. Their NWell and substrate are tied by plx_tap,
  two sites wide, with a substrate tie under VSS and an NWell tie under VDD, each one contact per site.
- Tie contacts sit at site centres, so taps side by side or in mirrored rows at any site offset
  share Activ and never place contacts closer than one site (0.48 um, above Cnt.b).
- Maximum tap distance: SG13G2 Layout Rules, 7.2 Latch-up Guidelines, LU.a and LU.b allow no P+ or N+
  Activ farther than 20 um from a tie. The platform (`platform/tapcell.tcl`) places a tap in every row
  every 2 x 7.68 um, so no cell edge lies farther than 16.32 um from a tap of its own row; the block's
  sign-off measures this reach from the routed DEF against the 20 um limit.
- A tapless cell alone is not DRC-clean: the kit's deck reports LU.a and LU.b for it. It is checked
  between taps (plx_row_inv) and in abutment arrays.

## Cell names
Every cell name carries the prefix `plx_`: `plx_inv_1`, `plx_tap`, `plx_fill_1`. No kit cell is copied
or renamed; `plaxel/signoff/xor.py` checks that no cell equals a kit cell on Activ, GatPoly and Metal1.
