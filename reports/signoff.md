# Plaxel sign-off report

Written by `make` at commit acb19767592a on 2026-12-17 08:35 UTC; kit ihp-sg13g2.
DRC is the kit's run_drc.py with --no_density (maximal deck); LVS the kit's run_lvs.py (deep mode).
Delays are the Liberty tables' cell_rise / cell_fall of A to Y at an input slew of 0.0966 ns and a load of 0.0234 pF, an index point of both the Plaxel and the kit tables; the kit's figures are read from its own Liberty files at the same corner. A ratio below 1 means smaller or faster than the kit.

## Cells

| cell | area (um2) | DRC errors | LVS | delay typ, rise / fall (ps) | delay slow, rise / fall (ps) | kit's nearest cell: area | delay ratio to it, rise / fall |
|---|---|---|---|---|---|---|---|
| plx_inv_1 | 4.8384 | 0 between taps; alone 2 (LU.a 1, LU.b 1), expected | match alone; match between taps; match in the array | 126.8 / 130.1 | 172.7 / 182.1 | sg13g2_inv_1 5.4432 um2, ratio 0.889 | 0.996 / 1.104 typ; 1.003 / 1.122 slow |
| plx_tap | 3.2256 | 0 alone | no devices: match in the array, match between-taps row | no logic | no logic | none (the kit's cells are tapped) | no logic |
| plx_fill_1 | 1.6128 | 0 alone | no devices: match in the array | no logic | no logic | sg13g2_fill_1 1.8144 um2, ratio 0.889 | no logic |

A tapless cell alone is not DRC-clean by design: with no tie it fires LU.a and LU.b (SG13G2 Layout Rules, 7.2 Latch-up Guidelines); it is checked between taps. The inverter alone is compared with its schematic with the transistor bulks on inner well nets; in rows, bulks are on the rails.

## Compositions

| composition | DRC errors | LVS |
|---|---|---|
| plx_row_inv | 0 | match |
| plx_array | 0 | match |

LVS compares each composition flat: the layout's top cell is flattened in a copy that keeps only its own labels, and the deck flattens the schematic's cells, so a port-order error in a cell's .subckt line still miswires the row. (Hierarchically, a tapless cell's wells become extra pins of its extracted subcircuit.)

## Routed block (plx_chain)

| figure | value |
|---|---|
| instances | plx_fill_1 306, plx_inv_1 48, plx_tap 15 |
| die / core area (um2) | 1548.29 / 774.14 |
| farthest cell from a tap in its row (um) | 15.36 (limit 20) |
| DRC errors | 0 |
| LVS | match |
| typ_1p20V_25C: worst setup slack / worst delay (ns) | 1.7939 / 0.6061 |
| slow_1p08V_125C: worst setup slack / worst delay (ns) | 1.4728 / 0.9272 |

The block's delays were compared with ngspice (plaxel.signoff.block_sim): every chain, both input edges, both corners, extracted inverters and the SPEF's wire RC, limit 5 % of the OpenSTA figure.

| compared | OpenSTA (ns) | ngspice (ns) |
|---|---|---|
| worst delay over corners | 0.9272 | 0.9538 |
| worst delay slow_1p08V_125C | 0.9272 | 0.9538 |
| worst delay typ_1p20V_25C | 0.6061 | 0.6109 |
| largest difference over 16 path edges, as a share of the limit | 0.58 | |

