# Critical charge of plx_cfgbit: the charge-injection bench

Written by `python -m plaxel.seu.qcrit --gds-dir build/gds` at commit e749792d1089 on 2026-12-17 15:37 UTC; kit ihp-sg13g2.
Netlist of plx_cfgbit: build/runs/seu/pex/plx_cfgbit/plx_cfgbit.spice (extracted by Magic from build/gds/<cell>.gds, wells as ports). Load on each output: one plx_inv_1, build/runs/seu/pex/plx_inv_1/plx_inv_1.spice (extracted by Magic from build/gds/<cell>.gds, wells as ports).

## Method

- Every storage node (Q, QB) in each stored state: an n-hit (charge out of the node) when it is high, a p-hit (charge into it) when it is low.
- The cell in use: wells tied as in a row (VNW to VDD, VPW to VSS), the write port held off (D=0, DB=1, WE=0), each output (Q, QB) on the input of one plx_inv_1 (the gate load of a transmission gate of the template). The stored state is set by `.ic` on the storage nodes and released.
- The pulse: the course's double exponential (tau_alpha 164 ps, tau_beta 50 ps) from 0.2 ns; the charge a 0 V meter saw is checked against the charge asked for in every transient (within 0.5%).
- Judged 3 ns after the pulse starts: every storage node low at most 0.2 VDD or high at least 0.8 VDD (a level between is an error, not a pass); an upset is every storage node at its other level then.
- Qcrit: bisection on Qcoll from 0.5 to 200 fC at the bracket's geometric mean, 10 steps (the count that closes the bracket to 1%), after a transient with no charge and one at 0.5 fC, which must both hold. Qcrit is the least charge seen to flip, "held at" the greatest seen to hold; a node that holds at 200 fC is "> 200", not a number.
- LET: Qcoll = 10.8 L LET at L = 21 nm (Course specification, "What we want first": 18.144 fC at LET 80); LET threshold = Qcrit / (10.8 L). The sweep runs LET 5 to 80 in steps of 5 and must agree with the bisection.

## typ_1p20V_25C (mos_tt, 1.20 V, 25 C)

| node | stored value | hit | Qcrit (fC) | held at (fC) | LET threshold (MeV cm2/mg) | LET sweep: first upset |
|---|---|---|---|---|---|---|
| Q | 1 (cell stores 1) | n | **30.395** (least) | 30.218 | 134.0 | none up to LET 80 (18.144 fC) |
| Q | 0 (cell stores 0) | p | 69.765 | 69.358 | 307.6 | none up to LET 80 (18.144 fC) |
| QB | 0 (cell stores 1) | p | 69.765 | 69.358 | 307.6 | none up to LET 80 (18.144 fC) |
| QB | 1 (cell stores 0) | n | **30.395** (least) | 30.218 | 134.0 | none up to LET 80 (18.144 fC) |

Least Qcrit of plx_cfgbit at typ_1p20V_25C: 30.395 fC (Q=1 n-hit, QB=1 n-hit).

## slow_1p08V_125C (mos_ss, 1.08 V, 125 C)

| node | stored value | hit | Qcrit (fC) | held at (fC) | LET threshold (MeV cm2/mg) | LET sweep: first upset |
|---|---|---|---|---|---|---|
| Q | 1 (cell stores 1) | n | **21.522** (least) | 21.396 | 94.9 | none up to LET 80 (18.144 fC) |
| Q | 0 (cell stores 0) | p | 43.687 | 43.432 | 192.6 | none up to LET 80 (18.144 fC) |
| QB | 0 (cell stores 1) | p | 43.687 | 43.432 | 192.6 | none up to LET 80 (18.144 fC) |
| QB | 1 (cell stores 0) | n | **21.522** (least) | 21.396 | 94.9 | none up to LET 80 (18.144 fC) |

Least Qcrit of plx_cfgbit at slow_1p08V_125C: 21.522 fC (Q=1 n-hit, QB=1 n-hit).

## Against the kit's nearest storage cell, sg13g2_dlhq_1

The same bench on the kit's schematic (its CDL), GATE and D held low, its output Q on one plx_inv_1; the figure compared is qint high under an n-hit. The project's goal (not a gate): plx_cfgbit's least Qcrit at least the kit latch's at both corners. (Toolchain recipes for SG13G2 on this machine, "Measured on the spine's cells (second round)": 15.6 fC typ and 10.8 fC slow, with 2 fF on the kit cell's pins.)

| corner | plx_cfgbit least Qcrit (fC) | sg13g2_dlhq_1 qint n-hit (fC) | ratio | goal |
|---|---|---|---|---|
| typ_1p20V_25C | 30.395 (Q=1 n-hit) | 15.691 | 1.937 | met |
| slow_1p08V_125C | 21.522 (Q=1 n-hit) | 10.790 | 1.995 | met |

sg13g2_dlhq_1 at typ_1p20V_25C:

| node | stored value | hit | Qcrit (fC) | held at (fC) | LET threshold (MeV cm2/mg) | LET sweep: first upset |
|---|---|---|---|---|---|---|
| qint | 1 (cell stores 1) | n | **15.691** (least) | 15.600 | 69.2 | LET 70 (15.876 fC) |
| qint | 0 (cell stores 0) | p | 26.881 | 26.724 | 118.5 | none up to LET 80 (18.144 fC) |
| qint_b | 0 (cell stores 1) | p | 90.779 | 90.249 | 400.3 | none up to LET 80 (18.144 fC) |
| qint_b | 1 (cell stores 0) | n | 71.836 | 71.417 | 316.7 | none up to LET 80 (18.144 fC) |

sg13g2_dlhq_1 at slow_1p08V_125C:

| node | stored value | hit | Qcrit (fC) | held at (fC) | LET threshold (MeV cm2/mg) | LET sweep: first upset |
|---|---|---|---|---|---|---|
| qint | 1 (cell stores 1) | n | **10.790** (least) | 10.727 | 47.6 | LET 50 (11.340 fC) |
| qint | 0 (cell stores 0) | p | 16.735 | 16.637 | 73.8 | LET 75 (17.010 fC) |
| qint_b | 0 (cell stores 1) | p | 57.515 | 57.179 | 253.6 | none up to LET 80 (18.144 fC) |
| qint_b | 1 (cell stores 0) | n | 50.865 | 50.568 | 224.3 | none up to LET 80 (18.144 fC) |

## Independent re-simulation of the least node

A separate bench (its own deck): the state written through the write port, the pulse as a sampled PWL current, 2 ps steps, its own bisection from 0.9x to 1.1x the bench's figure; limit 5%.

| corner | case | bench (fC) | independent (fC) | difference | verdict |
|---|---|---|---|---|---|
| typ_1p20V_25C | Q=1 n-hit | 30.395 | 30.324 | -0.23 % | within |
| slow_1p08V_125C | Q=1 n-hit | 21.522 | 21.471 | -0.23 % | within |
