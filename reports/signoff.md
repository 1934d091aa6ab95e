# Plaxel sign-off report

Written by `make` (its report step `python -m plaxel.report --out reports/signoff.md`) at commit cd099de8006c on 2026-12-17 16:13 UTC; kit ihp-sg13g2; run folder build/runs/report.
DRC, LVS and the routed block were run by this command; areas and delays were read from the Liberty files of views/ and the kit's:
- typ_1p20V_25C: views/plaxel_typ_1p20V_25C.lib (last written at commit 791fdb8); the kit's sg13g2_stdcell_typ_1p20V_25C.lib
- slow_1p08V_125C: views/plaxel_slow_1p08V_125C.lib (last written at commit 791fdb8); the kit's sg13g2_stdcell_slow_1p08V_125C.lib

## Summary

| cell | kit's nearest | area ratio | delay ratio | area target | DRC | LVS |
|---|---|---|---|---|---|---|
| plx_inv_1 | sg13g2_inv_1 | 0.889 | 1.122 | missed (area 0.889, delay 1.122) | clean | 5/5 match |
| plx_tap | none | - | no arc | not judged (no kit cell) | clean | 16/16 match |
| plx_fill_1 | sg13g2_fill_1 | 0.889 | no arc | missed (area 0.889, no arc) | clean | 2/2 match |
| plx_tiehi | sg13g2_tiehi | 0.667 | no arc | met (area 0.667, no arc) | clean | 5/5 match |
| plx_tielo | sg13g2_tielo | 0.667 | no arc | met (area 0.667, no arc) | clean | 5/5 match |
| plx_buf_1 | sg13g2_buf_1 | 0.889 | 1.086 | missed (area 0.889, delay 1.086) | clean | 5/5 match |
| plx_inv_2 | sg13g2_inv_2 | 0.889 | 1.115 | missed (area 0.889, delay 1.115) | clean | 5/5 match |
| plx_buf_2 | sg13g2_buf_2 | 0.889 | 1.114 | missed (area 0.889, delay 1.114) | clean | 5/5 match |
| plx_cfgbit | sg13g2_dlhq_1 | 0.366 | not compared (a latch) | met (area 0.366, critical charge 1.937x the kit latch's at least) | clean | 5/5 match |

## Cells: area and delay against the kit's nearest cell

Delays are the Liberty tables' cell_rise / cell_fall at an input slew of 0.0966 ns and the kit cell's second load index (0.0234 pF for its drive-1 cells, 0.0468 pF for its drive-2 cells: the kit scales its load indices with the drive), an index point of the kit's table, read from the kit's own Liberty file at the same corner. Ours is a table entry where the point is one of our indices, else a bilinear interpolation between our neighbouring indices (marked; on these tables the same interpolation over a wider gap came within 1.5 % of the entry). Areas are the Liberty `area` (the cell's boundary). A ratio is ours over the kit's: below 1, smaller or faster.
Area target of the library (a goal, not a gate): area at most 0.75x the kit's nearest cell at a delay at most 1.10x. The delay ratio judged is the greatest of the rise and fall ratios over both corners (each is listed); a cell with no arc (tie, fill) is judged on its area alone; a cell with no kit counterpart is not judged. A storage cell (kind latch) has its own goal: area at most 0.50x the kit's nearest latch with a least critical charge at least the kit latch's; its area is judged here, its critical charge in its SEU report (reports/seu_<cell>.md), and its delays are not compared with the kit latch's.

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

Cells that miss the area target: plx_inv_1 (area 0.889, delay 1.122), plx_fill_1 (area 0.889, no arc), plx_buf_1 (area 0.889, delay 1.086), plx_inv_2 (area 0.889, delay 1.115), plx_buf_2 (area 0.889, delay 1.114).

## Storage cells: critical charge against the kit's nearest latch

The least critical charge of every storage node (n-hits on high nodes, p-hits on low nodes) as the charge-injection bench found it on the extracted cell, beside the same bench's figure for the kit latch's storage node qint under an n-hit on the kit's schematic, read from each cell's SEU report (reports/seu_<cell>.md, which names its command and commit).

| cell | kit's nearest latch | corner | least Qcrit (fC) | kit latch's Qcrit (fC) | ratio |
|---|---|---|---|---|---|
| plx_cfgbit | sg13g2_dlhq_1 | typ_1p20V_25C | 30.395 | 15.691 | 1.937 |
| plx_cfgbit | sg13g2_dlhq_1 | slow_1p08V_125C | 21.522 | 10.790 | 1.995 |

## Cells: DRC and LVS

DRC is the kit's run_drc.py with --no_density (maximal deck), figures are violation counts; LVS the kit's run_lvs.py (deep mode). A tapless cell alone is not DRC-clean by design: with no tie it fires LU.a and LU.b (SG13G2 Layout Rules, 7.2 Latch-up Guidelines); it is checked between taps. Alone, a tapless cell is compared with its schematic with the well ports VNW and VPW made inner nets; in rows, its well ports join the rails that the taps tie.

| cell | DRC violations | LVS |
|---|---|---|
| plx_inv_1 | between taps: plx_row_inv_1 0; in plx_array 0; alone 2 (LU.a 1, LU.b 1), expected (no tie) | alone match; plx_row_inv_1 flat match, hierarchical match; plx_array flat match, hierarchical match |
| plx_tap | in plx_row_inv_1 0, plx_row_tiehi 0, plx_row_tielo 0, plx_row_buf_1 0, plx_row_inv_2 0, plx_row_buf_2 0, plx_row_cfgbit 0, plx_array 0; alone 0 | no devices (not comparable alone); plx_row_inv_1 flat match, hierarchical match; plx_row_tiehi flat match, hierarchical match; plx_row_tielo flat match, hierarchical match; plx_row_buf_1 flat match, hierarchical match; plx_row_inv_2 flat match, hierarchical match; plx_row_buf_2 flat match, hierarchical match; plx_row_cfgbit flat match, hierarchical match; plx_array flat match, hierarchical match |
| plx_fill_1 | in plx_array 0; alone 0 | no devices (not comparable alone); plx_array flat match, hierarchical match |
| plx_tiehi | between taps: plx_row_tiehi 0; in plx_array 0; alone 2 (LU.a 1, LU.b 1), expected (no tie) | alone match; plx_row_tiehi flat match, hierarchical match; plx_array flat match, hierarchical match |
| plx_tielo | between taps: plx_row_tielo 0; in plx_array 0; alone 2 (LU.a 1, LU.b 1), expected (no tie) | alone match; plx_row_tielo flat match, hierarchical match; plx_array flat match, hierarchical match |
| plx_buf_1 | between taps: plx_row_buf_1 0; in plx_array 0; alone 2 (LU.a 1, LU.b 1), expected (no tie) | alone match; plx_row_buf_1 flat match, hierarchical match; plx_array flat match, hierarchical match |
| plx_inv_2 | between taps: plx_row_inv_2 0; in plx_array 0; alone 2 (LU.a 1, LU.b 1), expected (no tie) | alone match; plx_row_inv_2 flat match, hierarchical match; plx_array flat match, hierarchical match |
| plx_buf_2 | between taps: plx_row_buf_2 0; in plx_array 0; alone 2 (LU.a 1, LU.b 1), expected (no tie) | alone match; plx_row_buf_2 flat match, hierarchical match; plx_array flat match, hierarchical match |
| plx_cfgbit | between taps: plx_row_cfgbit 0; in plx_array 0; alone 2 (LU.a 1, LU.b 1), expected (no tie) | alone match; plx_row_cfgbit flat match, hierarchical match; plx_array flat match, hierarchical match |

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
| plx_array | 4 rows | 0 | match | match |

![the abutment array](plx_array.png)

The abutment array plx_array, drawn with matplotlib from the GDS this run checked.

## Routed block (plx_chain)

Run by this command through plaxel.signoff.block (OpenROAD-flow-scripts, then the kit's DRC and LVS on the merged GDS, OpenSTA at both corners) in build/runs/report/block.

| figure | value |
|---|---|
| buffer instances | plx_buf_1 18, plx_buf_2 9 |
| latch instances | plx_cfgbit 1 |
| fill instances | plx_fill_1 372 |
| inverter instances | plx_inv_1 20, plx_inv_2 11 |
| tap instances | plx_tap 24 |
| tie instances | plx_tiehi 2, plx_tielo 2 |
| buffers the flow inserted | 3_3_place_gp: plx_buf_1 9 |
| tie cells the flow inserted | 2_1_floorplan: plx_tiehi 2, plx_tielo 2 |
| flow step 2_1_floorplan | +2 plx_tiehi, +2 plx_tielo (floorplan: tie cells for constants (insert_tiecells, repair_tie_fanout), timing repair) |
| flow step 2_3_floorplan_tapcell | +24 plx_tap (tap cells (tapcell)) |
| flow step 3_3_place_gp | +9 plx_buf_1 (global placement: port buffers (buffer_ports)) |
| flow step 5_3_fillcell | +372 plx_fill_1 (fill cells (filler_placement)) |
| outputs held constant by tie cells (not timed) | k0, k1, k2, k3 |
| library cells not used | none |
| die / core area (um2) | 1941.81 / 1064.45 |
| area of cells with devices (um2) | 387.07 |
| farthest cell from a tap in its row (um) | 15.36 (limit 20) |
| DRC violations (merged GDS) | 0 |
| LVS flat / hierarchical (the flow's CDL) | match / match |
| typ_1p20V_25C: worst setup slack / worst delay (ns) | 0.8731 / 1.0678 |
| slow_1p08V_125C: worst setup slack / worst delay (ns) | 0.6835 / 1.6271 |
| typ_1p20V_25C: latch check | b0/D: setup at the enable's rise edge, slack 2.1210 ns (borrows 0.0000 of 0.8855 ns to the closing edge: 3.0065 ns to spare there) |
| typ_1p20V_25C: latch check | b0/DB: setup at the enable's fall edge, slack 2.9587 ns |
| typ_1p20V_25C: latch check | b0/D: hold at the enable's fall edge, slack 0.8894 ns |
| typ_1p20V_25C: latch check | b0/DB: hold at the enable's fall edge, slack 1.0368 ns |
| slow_1p08V_125C: latch check | b0/D: setup at the enable's rise edge, slack 2.1193 ns (borrows 0.0000 of 0.8475 ns to the closing edge: 2.9668 ns to spare there) |
| slow_1p08V_125C: latch check | b0/DB: setup at the enable's fall edge, slack 2.9119 ns |
| slow_1p08V_125C: latch check | b0/D: hold at the enable's fall edge, slack 0.9209 ns |
| slow_1p08V_125C: latch check | b0/DB: hold at the enable's fall edge, slack 1.0840 ns |

The block's delays were compared with ngspice (plaxel.signoff.block_sim, in build/runs/report/block_sim): every chain, both input edges, both corners, extracted cells and the SPEF's wire RC, limit 5 % of the OpenSTA figure.

| compared | OpenSTA (ns) | ngspice (ns) |
|---|---|---|
| worst delay over corners | 1.6271 | 1.6233 |
| worst delay slow_1p08V_125C | 1.6271 | 1.6233 |
| worst delay typ_1p20V_25C | 1.0678 | 1.0383 |
| largest difference over 16 path edges, as a share of the limit | 0.75 | |

Outputs held by tie cells, simulated (plaxel.signoff.block_sim): the greatest distance from the rail over the run's second half.

| corner | chain | constant | from its rail (mV) | limit (mV) |
|---|---|---|---|---|
| typ_1p20V_25C | t0_3->k0 | 1 | 0.00 | 24.0 |
| typ_1p20V_25C | t1_1->k1 | 1 | 0.00 | 24.0 |
| typ_1p20V_25C | t2_2->k2 | 0 | 0.00 | 24.0 |
| typ_1p20V_25C | t3_4->k3 | 0 | 0.00 | 24.0 |
| slow_1p08V_125C | t0_3->k0 | 1 | 0.00 | 21.6 |
| slow_1p08V_125C | t1_1->k1 | 1 | 0.00 | 21.6 |
| slow_1p08V_125C | t2_2->k2 | 0 | 0.00 | 21.6 |
| slow_1p08V_125C | t3_4->k3 | 0 | 0.00 | 21.6 |

