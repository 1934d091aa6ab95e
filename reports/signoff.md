# Plaxel sign-off report

Written by `make` (its report step `python -m plaxel.report --out reports/signoff.md`) at commit 776aed8a5b97 on 2026-12-18 00:56 UTC; kit ihp-sg13g2; run folder build/runs/report.
DRC, LVS and the routed block were run by this command; areas and delays were read from the Liberty files of views/ and the kit's:
- typ_1p20V_25C: views/plaxel_typ_1p20V_25C.lib (last written at commit 46da32b); the kit's sg13g2_stdcell_typ_1p20V_25C.lib
- slow_1p08V_125C: views/plaxel_slow_1p08V_125C.lib (last written at commit 46da32b); the kit's sg13g2_stdcell_slow_1p08V_125C.lib

## Summary

| cell | kit's nearest | area ratio | delay ratio | area target | DRC | LVS |
|---|---|---|---|---|---|---|
| plx_inv_1 | sg13g2_inv_1 | 0.889 | 1.122 | missed (area 0.889, delay 1.122) | clean | 5/5 match |
| plx_tap | none | - | no arc | not judged (no kit cell) | clean | 22/22 match |
| plx_fill_1 | sg13g2_fill_1 | 0.889 | no arc | missed (area 0.889, no arc) | clean | 2/2 match |
| plx_tiehi | sg13g2_tiehi | 0.667 | no arc | met (area 0.667, no arc) | clean | 5/5 match |
| plx_tielo | sg13g2_tielo | 0.667 | no arc | met (area 0.667, no arc) | clean | 5/5 match |
| plx_buf_1 | sg13g2_buf_1 | 0.889 | 1.086 | missed (area 0.889, delay 1.086) | clean | 5/5 match |
| plx_inv_2 | sg13g2_inv_2 | 0.889 | 1.115 | missed (area 0.889, delay 1.115) | clean | 5/5 match |
| plx_buf_2 | sg13g2_buf_2 | 0.889 | 1.114 | missed (area 0.889, delay 1.114) | clean | 5/5 match |
| plx_cfgbit | sg13g2_dlhq_1 | 0.366 | not compared (a latch) | met (area 0.366, critical charge 1.937x the kit latch's at least) | clean | 5/5 match |
| plx_tgsw | none | - | - | not judged (no kit cell) | clean | 5/5 match |
| plx_mux2_1 | sg13g2_mux2_1 | 0.711 | 1.040 | met (area 0.711, delay 1.040) | clean | 5/5 match |
| plx_mux4_1 | sg13g2_mux4_1 | 0.635 | 1.069 | met (area 0.635, delay 1.069) | clean | 5/5 match |

## Cells: area and delay against the kit's nearest cell

Delays are the Liberty tables' cell_rise / cell_fall at an input slew of 0.0966 ns and the kit cell's second load index (0.0234 pF for its drive-1 cells, 0.0468 pF for its drive-2 cells: the kit scales its load indices with the drive), an index point of the kit's table, read from the kit's own Liberty file at the same corner; where the kit writes an arc once per state of the other inputs (`when`, its multiplexers' selects), its figure is the greatest of them, as ours is the worst over the side-input states. Ours is a table entry where the point is one of our indices, else a bilinear interpolation between our neighbouring indices (marked; on these tables the same interpolation over a wider gap came within 1.5 % of the entry). Areas are the Liberty `area` (the cell's boundary). A ratio is ours over the kit's: below 1, smaller or faster.
Area target of the library (a goal, not a gate): area at most 0.75x the kit's nearest cell at a delay at most 1.10x. The delay ratio judged is the greatest of the rise and fall ratios over the cell's arcs and both corners (each is listed); a cell with no arc (tie, fill) is judged on its area alone; a cell with no kit counterpart is not judged. A storage cell (kind latch) has its own goal: area at most 0.50x the kit's nearest latch with a least critical charge at least the kit latch's; its area is judged here, its critical charge in its SEU report (reports/seu_<cell>.md), and its delays are not compared with the kit latch's.

| cell | kind | sites | area (um2) | kit's nearest cell (area, um2) | area ratio | delay point: slew / load (ns / pF) | delay typ_1p20V_25C, rise / fall (ps) | delay slow_1p08V_125C, rise / fall (ps) | kit delay typ_1p20V_25C, rise / fall (ps) | kit delay slow_1p08V_125C, rise / fall (ps) | delay ratio, rise / fall | area target |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| plx_inv_1 | logic | 3 | 4.8384 | sg13g2_inv_1 (5.4432) | 0.889 | 0.0966 / 0.0234 | 126.8 / 130.1 | 172.7 / 182.1 | 127.4 / 117.8 | 172.2 / 162.2 | 0.996 / 1.104 typ; 1.003 / 1.122 slow | missed (area 0.889, delay 1.122) |
| plx_tap | tap | 2 | 3.2256 | none (the kit's cells are tapped) | - | no arc | no arc | no arc | no arc | no arc | no arc | not judged (no kit cell) |
| plx_fill_1 | fill | 1 | 1.6128 | sg13g2_fill_1 (1.8144) | 0.889 | no arc | no arc | no arc | no arc | no arc | no arc | missed (area 0.889, no arc) |
| plx_tiehi | tie | 3 | 4.8384 | sg13g2_tiehi (7.2576) | 0.667 | no arc | no arc | no arc | no arc | no arc | no arc | met (area 0.667, no arc) |
| plx_tielo | tie | 3 | 4.8384 | sg13g2_tielo (7.2576) | 0.667 | no arc | no arc | no arc | no arc | no arc | no arc | met (area 0.667, no arc) |
| plx_buf_1 | logic | 4 | 6.4512 | sg13g2_buf_1 (7.2576) | 0.889 | 0.0966 / 0.0234 | 155.9 / 151.4 | 228.4 / 226.0 | 149.2 / 142.1 | 217.9 / 208.1 | 1.045 / 1.065 typ; 1.048 / 1.086 slow | missed (area 0.889, delay 1.086) |
| plx_inv_2 | logic | 4 | 6.4512 | sg13g2_inv_2 (7.2576) | 0.889 | 0.0966 / 0.0468 (ours interpolated) | 125.6 / 128.7 | 170.7 / 179.7 | 126.7 / 117.2 | 171.0 / 161.1 | 0.991 / 1.098 typ; 0.998 / 1.115 slow | missed (area 0.889, delay 1.115) |
| plx_buf_2 | logic | 5 | 8.0640 | sg13g2_buf_2 (9.0720) | 0.889 | 0.0966 / 0.0468 (ours interpolated) | 164.5 / 175.5 | 239.0 / 258.2 | 164.7 / 160.1 | 238.0 / 231.7 | 0.999 / 1.096 typ; 1.004 / 1.114 slow | missed (area 0.889, delay 1.114) |
| plx_cfgbit | latch | 7 | 11.2896 | sg13g2_dlhq_1 (30.8448) | 0.366 | not compared (a latch) | not compared (a latch) | not compared (a latch) | not compared (a latch) | not compared (a latch) | not compared (a latch) | met (area 0.366, critical charge 1.937x the kit latch's at least) |
| plx_tgsw | switch | 4 | 6.4512 | none (the kit has no transmission-gate switch) | - | 0.0966 / 0.0234 | 87.0 / 84.4 | 122.0 / 118.2 | no kit cell | no kit cell | no kit cell | not judged (no kit cell) |
| plx_mux2_1 | logic | 8 | 12.9024 | sg13g2_mux2_1 (18.1440) | 0.711 | 0.0966 / 0.0234 | A0->X 189.0 / 180.7; A1->X 189.0 / 180.8; S->X 186.7 / 184.3 | A0->X 275.8 / 268.8; A1->X 275.9 / 268.8; S->X 278.1 / 278.6 | A0->X 182.6 / 204.3; A1->X 181.7 / 204.4; S->X 218.2 / 238.0 | A0->X 268.5 / 302.3; A1->X 268.4 / 302.5; S->X 327.5 / 361.3 | A0->X 1.035 / 0.885 typ; A1->X 1.040 / 0.884 typ; S->X 0.856 / 0.774 typ; A0->X 1.027 / 0.889 slow; A1->X 1.028 / 0.889 slow; S->X 0.849 / 0.771 slow | met (area 0.711, delay 1.040) |
| plx_mux4_1 | logic | 15 | 24.1920 | sg13g2_mux4_1 (38.1024) | 0.635 | 0.0966 / 0.0234 | A0->X 231.2 / 216.4; A1->X 239.2 / 217.6; A2->X 236.3 / 218.3; A3->X 244.8 / 219.8; S0->X 255.1 / 229.7; S1->X 221.2 / 201.0 | A0->X 340.9 / 325.0; A1->X 354.2 / 326.8; A2->X 349.1 / 328.0; A3->X 363.2 / 330.2; S0->X 381.3 / 349.5; S1->X 329.3 / 305.4 | A0->X 250.3 / 271.5; A1->X 248.2 / 271.9; A2->X 257.1 / 282.9; A3->X 254.6 / 283.0; S0->X 294.0 / 315.2; S1->X 206.9 / 220.7 | A0->X 381.4 / 411.3; A1->X 376.3 / 412.9; A2->X 394.0 / 431.7; A3->X 388.6 / 432.5; S0->X 449.5 / 481.9; S1->X 310.4 / 334.0 | A0->X 0.924 / 0.797 typ; A1->X 0.964 / 0.800 typ; A2->X 0.919 / 0.772 typ; A3->X 0.962 / 0.776 typ; S0->X 0.867 / 0.729 typ; S1->X 1.069 / 0.911 typ; A0->X 0.894 / 0.790 slow; A1->X 0.941 / 0.791 slow; A2->X 0.886 / 0.760 slow; A3->X 0.935 / 0.764 slow; S0->X 0.848 / 0.725 slow; S1->X 1.061 / 0.914 slow | met (area 0.635, delay 1.069) |

Cells that miss the area target: plx_inv_1 (area 0.889, delay 1.122), plx_fill_1 (area 0.889, no arc), plx_buf_1 (area 0.889, delay 1.086), plx_inv_2 (area 0.889, delay 1.115), plx_buf_2 (area 0.889, delay 1.114).

## Storage cells: critical charge against the kit's nearest latch

The least critical charge of every storage node (n-hits on high nodes, p-hits on low nodes) as the charge-injection bench found it on the extracted cell, beside the same bench's figure for the kit latch's storage node qint under an n-hit on the kit's schematic, read from each cell's SEU report (reports/seu_<cell>.md, which names its command and commit).

| cell | kit's nearest latch | corner | least Qcrit (fC) | kit latch's Qcrit (fC) | ratio |
|---|---|---|---|---|---|
| plx_cfgbit | sg13g2_dlhq_1 | typ_1p20V_25C | 30.395 | 15.691 | 1.937 |
| plx_cfgbit | sg13g2_dlhq_1 | slow_1p08V_125C | 21.522 | 10.790 | 1.995 |

## Routing multiplexers against the kit's

The goal of the project for the 4:1 multiplexer (a goal, not a gate): at most 0.70x the delay of the kit's sg13g2_mux4_1 and at most 1.00x its area. A delay ratio is the greatest of ours over the kit's over the arcs of its kind, rise and fall and both corners, at the report's point (the table above); data arcs are A0.. -> X, select arcs S.. -> X (ours driven with its complement, the kit's inverting it inside). The 2:1 multiplexer is shown against the same bar.

| cell | kit's cell | area ratio | data delay ratio | select delay ratio | goal |
|---|---|---|---|---|---|
| plx_mux2_1 | sg13g2_mux2_1 | 0.711 | 1.040 | 0.856 | not judged (the goal names the 4:1 multiplexer) |
| plx_mux4_1 | sg13g2_mux4_1 | 0.635 | 0.964 | 1.069 | missed (data delay 0.964, area 0.635) |

## Cells: DRC and LVS

DRC is the kit's run_drc.py with --no_density (maximal deck), figures are violation counts; LVS the kit's run_lvs.py (deep mode). A tapless cell alone is not DRC-clean by design: with no tie it fires LU.a and LU.b (SG13G2 Layout Rules, 7.2 Latch-up Guidelines); it is checked between taps. Alone, a tapless cell is compared with its schematic with the well ports VNW and VPW made inner nets; in rows, its well ports join the rails that the taps tie.

| cell | DRC violations | LVS |
|---|---|---|
| plx_inv_1 | between taps: plx_row_inv_1 0; in plx_array 0; alone 2 (LU.a 1, LU.b 1), expected (no tie) | alone match; plx_row_inv_1 flat match, hierarchical match; plx_array flat match, hierarchical match |
| plx_tap | in plx_row_inv_1 0, plx_row_tiehi 0, plx_row_tielo 0, plx_row_buf_1 0, plx_row_inv_2 0, plx_row_buf_2 0, plx_row_cfgbit 0, plx_row_tgsw 0, plx_row_mux2_1 0, plx_row_mux4_1 0, plx_array 0; alone 0 | no devices (not comparable alone); plx_row_inv_1 flat match, hierarchical match; plx_row_tiehi flat match, hierarchical match; plx_row_tielo flat match, hierarchical match; plx_row_buf_1 flat match, hierarchical match; plx_row_inv_2 flat match, hierarchical match; plx_row_buf_2 flat match, hierarchical match; plx_row_cfgbit flat match, hierarchical match; plx_row_tgsw flat match, hierarchical match; plx_row_mux2_1 flat match, hierarchical match; plx_row_mux4_1 flat match, hierarchical match; plx_array flat match, hierarchical match |
| plx_fill_1 | in plx_array 0; alone 0 | no devices (not comparable alone); plx_array flat match, hierarchical match |
| plx_tiehi | between taps: plx_row_tiehi 0; in plx_array 0; alone 2 (LU.a 1, LU.b 1), expected (no tie) | alone match; plx_row_tiehi flat match, hierarchical match; plx_array flat match, hierarchical match |
| plx_tielo | between taps: plx_row_tielo 0; in plx_array 0; alone 2 (LU.a 1, LU.b 1), expected (no tie) | alone match; plx_row_tielo flat match, hierarchical match; plx_array flat match, hierarchical match |
| plx_buf_1 | between taps: plx_row_buf_1 0; in plx_array 0; alone 2 (LU.a 1, LU.b 1), expected (no tie) | alone match; plx_row_buf_1 flat match, hierarchical match; plx_array flat match, hierarchical match |
| plx_inv_2 | between taps: plx_row_inv_2 0; in plx_array 0; alone 2 (LU.a 1, LU.b 1), expected (no tie) | alone match; plx_row_inv_2 flat match, hierarchical match; plx_array flat match, hierarchical match |
| plx_buf_2 | between taps: plx_row_buf_2 0; in plx_array 0; alone 2 (LU.a 1, LU.b 1), expected (no tie) | alone match; plx_row_buf_2 flat match, hierarchical match; plx_array flat match, hierarchical match |
| plx_cfgbit | between taps: plx_row_cfgbit 0; in plx_array 0; alone 2 (LU.a 1, LU.b 1), expected (no tie) | alone match; plx_row_cfgbit flat match, hierarchical match; plx_array flat match, hierarchical match |
| plx_tgsw | between taps: plx_row_tgsw 0; in plx_array 0; alone 2 (LU.a 1, LU.b 1), expected (no tie) | alone match; plx_row_tgsw flat match, hierarchical match; plx_array flat match, hierarchical match |
| plx_mux2_1 | between taps: plx_row_mux2_1 0; in plx_array 0; alone 4 (LU.a 2, LU.b 2), expected (no tie) | alone match; plx_row_mux2_1 flat match, hierarchical match; plx_array flat match, hierarchical match |
| plx_mux4_1 | between taps: plx_row_mux4_1 0; in plx_array 0; alone 8 (LU.a 4, LU.b 4), expected (no tie) | alone match; plx_row_mux4_1 flat match, hierarchical match; plx_array flat match, hierarchical match |

## Compositions

Every composition that plaxel.library writes, rows read back from its GDS. LVS flat: the layout's top cell flattened in a copy that keeps only its own labels, the schematic's cells flattened by the deck; hierarchical: the layout as drawn (run_lvs flatten=False), each cell's extracted subcircuit against its schematic with its well ports.

| composition | rows | DRC violations | LVS flat | LVS hierarchical |
|---|---|---|---|---|
| plx_row_inv_1 | plx_tap plx_inv_1 plx_tap | 0 | match | match |
| plx_row_tiehi | plx_tap plx_tiehi plx_tap | 0 | match | match |
| plx_row_tielo | plx_tap plx_tielo plx_tap | 0 | match | match |
| plx_row_buf_1 | plx_tap plx_buf_1 plx_tap | 0 | match | match |
| plx_row_inv_2 | plx_tap plx_inv_2 plx_tap | 0 | match | match |
| plx_row_buf_2 | plx_tap plx_buf_2 plx_tap | 0 | match | match |
| plx_row_cfgbit | plx_tap plx_cfgbit plx_tap | 0 | match | match |
| plx_row_tgsw | plx_tap plx_tgsw plx_tap | 0 | match | match |
| plx_row_mux2_1 | plx_tap plx_mux2_1 plx_tap | 0 | match | match |
| plx_row_mux4_1 | plx_tap plx_mux4_1 plx_tap | 0 | match | match |
| plx_array | 4 rows | 0 | match | match |

![the abutment array](plx_array.png)

The abutment array plx_array, drawn with matplotlib from the GDS this run checked.

## Routed block (plx_route)

Run by this command through plaxel.signoff.block (OpenROAD-flow-scripts, then the kit's DRC and LVS on the merged GDS, OpenSTA at both corners) in build/runs/report/block.

| figure | value |
|---|---|
| buffer instances | plx_buf_1 16, plx_buf_2 4 |
| latch instances | plx_cfgbit 4 |
| fill instances | plx_fill_1 433 |
| inverter instances | plx_inv_1 6, plx_inv_2 3 |
| multiplexer instances | plx_mux2_1 1, plx_mux4_1 1 |
| tap instances | plx_tap 24 |
| switch instances | plx_tgsw 2 |
| tie instances | plx_tiehi 1, plx_tielo 1 |
| buffers the flow inserted | 3_3_place_gp: plx_buf_1 7 |
| tie cells the flow inserted | 2_1_floorplan: plx_tiehi 1, plx_tielo 1 |
| flow step 2_1_floorplan | +1 plx_tiehi, +1 plx_tielo (floorplan: tie cells for constants (insert_tiecells, repair_tie_fanout), timing repair) |
| flow step 2_3_floorplan_tapcell | +24 plx_tap (tap cells (tapcell)) |
| flow step 3_3_place_gp | +7 plx_buf_1 (global placement: port buffers (buffer_ports)) |
| flow step 5_3_fillcell | +433 plx_fill_1 (fill cells (filler_placement)) |
| outputs held constant by tie cells (not timed) | k0, k1 |
| library cells not used | none |
| die / core area (um2) | 1941.81 / 1064.45 |
| area of cells with devices (um2) | 288.69 |
| farthest cell from a tap in its row (um) | 15.36 (limit 20) |
| DRC violations (merged GDS) | 0 |
| LVS flat / hierarchical (the flow's CDL) | match / match |
| typ_1p20V_25C: worst setup slack / worst delay (ns) | 1.9737 / 0.4263 |
| slow_1p08V_125C: worst setup slack / worst delay (ns) | 1.7593 / 0.6407 |
| typ_1p20V_25C: latch check | cfg2/D: setup at the enable's rise edge, slack 2.1429 ns (borrows 0.0000 of 0.8772 ns to the closing edge: 3.0201 ns to spare there) |
| typ_1p20V_25C: latch check | cfg3/D: setup at the enable's rise edge, slack 2.1433 ns (borrows 0.0000 of 0.8774 ns to the closing edge: 3.0207 ns to spare there) |
| typ_1p20V_25C: latch check | cfg1/D: setup at the enable's rise edge, slack 2.1440 ns (borrows 0.0000 of 0.8772 ns to the closing edge: 3.0212 ns to spare there) |
| typ_1p20V_25C: latch check | cfg0/D: setup at the enable's rise edge, slack 2.1446 ns (borrows 0.0000 of 0.8777 ns to the closing edge: 3.0223 ns to spare there) |
| typ_1p20V_25C: latch check | cfg2/DB: setup at the enable's fall edge, slack 2.9699 ns |
| typ_1p20V_25C: latch check | cfg1/DB: setup at the enable's fall edge, slack 2.9704 ns |
| typ_1p20V_25C: latch check | cfg0/DB: setup at the enable's fall edge, slack 2.9728 ns |
| typ_1p20V_25C: latch check | cfg3/DB: setup at the enable's fall edge, slack 2.9734 ns |
| typ_1p20V_25C: latch check | cfg0/D: hold at the enable's fall edge, slack 0.8733 ns |
| typ_1p20V_25C: latch check | cfg1/D: hold at the enable's fall edge, slack 0.8744 ns |
| typ_1p20V_25C: latch check | cfg3/D: hold at the enable's fall edge, slack 0.8748 ns |
| typ_1p20V_25C: latch check | cfg2/D: hold at the enable's fall edge, slack 0.8753 ns |
| typ_1p20V_25C: latch check | cfg0/DB: hold at the enable's fall edge, slack 1.0222 ns |
| typ_1p20V_25C: latch check | cfg3/DB: hold at the enable's fall edge, slack 1.0224 ns |
| typ_1p20V_25C: latch check | cfg1/DB: hold at the enable's fall edge, slack 1.0241 ns |
| typ_1p20V_25C: latch check | cfg2/DB: hold at the enable's fall edge, slack 1.0254 ns |
| slow_1p08V_125C: latch check | cfg2/D: setup at the enable's rise edge, slack 2.1516 ns (borrows 0.0000 of 0.8351 ns to the closing edge: 2.9867 ns to spare there) |
| slow_1p08V_125C: latch check | cfg3/D: setup at the enable's rise edge, slack 2.1521 ns (borrows 0.0000 of 0.8356 ns to the closing edge: 2.9877 ns to spare there) |
| slow_1p08V_125C: latch check | cfg1/D: setup at the enable's rise edge, slack 2.1527 ns (borrows 0.0000 of 0.8356 ns to the closing edge: 2.9883 ns to spare there) |
| slow_1p08V_125C: latch check | cfg0/D: setup at the enable's rise edge, slack 2.1537 ns (borrows 0.0000 of 0.8365 ns to the closing edge: 2.9902 ns to spare there) |
| slow_1p08V_125C: latch check | cfg2/DB: setup at the enable's fall edge, slack 2.9273 ns |
| slow_1p08V_125C: latch check | cfg1/DB: setup at the enable's fall edge, slack 2.9289 ns |
| slow_1p08V_125C: latch check | cfg0/DB: setup at the enable's fall edge, slack 2.9328 ns |
| slow_1p08V_125C: latch check | cfg3/DB: setup at the enable's fall edge, slack 2.9331 ns |
| slow_1p08V_125C: latch check | cfg0/D: hold at the enable's fall edge, slack 0.8975 ns |
| slow_1p08V_125C: latch check | cfg1/D: hold at the enable's fall edge, slack 0.8994 ns |
| slow_1p08V_125C: latch check | cfg3/D: hold at the enable's fall edge, slack 0.8997 ns |
| slow_1p08V_125C: latch check | cfg2/D: hold at the enable's fall edge, slack 0.9008 ns |
| slow_1p08V_125C: latch check | cfg0/DB: hold at the enable's fall edge, slack 1.0624 ns |
| slow_1p08V_125C: latch check | cfg3/DB: hold at the enable's fall edge, slack 1.0628 ns |
| slow_1p08V_125C: latch check | cfg1/DB: hold at the enable's fall edge, slack 1.0659 ns |
| slow_1p08V_125C: latch check | cfg2/DB: hold at the enable's fall edge, slack 1.0680 ns |

The block's delays were compared with ngspice (plaxel.signoff.block_sim, in build/runs/report/block_sim): every compared path from an input port to an output port (through the multiplexers and switches, under the configurations written through the block's write port), both input edges, both corners, extracted cells and the SPEF's wire RC, limit 5 % of the OpenSTA figure.

| compared | OpenSTA (ns) | ngspice (ns) |
|---|---|---|
| worst delay over corners | 0.6407 | 0.6550 |
| worst delay slow_1p08V_125C | 0.6407 | 0.6550 |
| worst delay typ_1p20V_25C | 0.4263 | 0.4226 |
| largest difference over 32 path edges, as a share of the limit | 0.74 | |

Outputs held by tie cells, simulated (plaxel.signoff.block_sim): the greatest distance from the rail over the run's second half.

| corner | path | constant | from its rail (mV) | limit (mV) |
|---|---|---|---|---|
| typ_1p20V_25C | t0_2->k0 | 1 | 0.00 | 24.0 |
| typ_1p20V_25C | t1_1->k1 | 0 | 0.00 | 24.0 |
| slow_1p08V_125C | t0_2->k0 | 1 | 0.00 | 21.6 |
| slow_1p08V_125C | t1_1->k1 | 0 | 0.00 | 21.6 |

Configuration bits in the same run (plaxel.signoff.block_deck.BitLevel): each latch output in each configuration against the value written through the write port.

| corner | bits at their value | greatest settled distance from the rail (mV) | greatest distance under the data edges (mV) |
|---|---|---|---|
| slow_1p08V_125C | 32 / 32 | 0.00 (limit 21.6) | 74.6 (limit 540) |
| typ_1p20V_25C | 32 / 32 | 0.00 (limit 24.0) | 90.3 (limit 600) |

The gate-level check (plaxel.signoff.gate_level: Yosys reads the routed netlist against the Liberty cells, then Icarus simulates it against the block's behavioural model) is not run by this command; `make block` and tests/test_gate_level.py run it.

