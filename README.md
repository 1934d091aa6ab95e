# Plaxel

An open standard-cell library and graded layout labs for the IHP SG13G2 open process kit
(`ihp-sg13g2` under `$PDK_ROOT`). Today the library holds its spine: an inverter (`plx_inv_1`), a tap
(`plx_tap`) and a fill cell (`plx_fill_1`) on the project's own 8-track template, carried through
every sign-off step. What the course specification asks for and is not built yet is listed in
[MISSES.md](MISSES.md).

## Two commands

On a fresh machine of this project's kind (the EDA tools and the kit are installed there):

```
make          # builds the library: every cell's GDS in build/, the views in views/, reports/signoff.md
make test     # passes the tests: every sign-off gate and its damaged copies
```

Both install the Python packages of `requirements.txt` first. CI runs `.ci/run`, which installs what
it uses, runs `make test` and prints MISSES.md.

## The flow

| step | where | tool |
|---|---|---|
| rule table, generated from the kit's KLayout DRC deck | `plaxel/rules/` (`make rules`) | Python |
| template: 3.36 um rows of 0.48 um sites, rails, wells, tap policy | `plaxel/template.py`, `docs/template.md` | |
| layout, one module a cell, gdstk polygons | `plaxel/cells/` | gdstk |
| compositions: inverter between taps, mirrored abutment array | `plaxel/library.py` | gdstk |
| schematics, written from each cell's intent (not from its layout) | `schematics/` | CDL |
| DRC, LVS | `plaxel/signoff/drc.py`, `lvs.py` | the kit's run_drc.py and run_lvs.py (KLayout) |
| parasitic extraction | `plaxel/signoff/pex.py` | Magic |
| simulation at the typical and slow corners | `plaxel/signoff/spice.py`, `logic.py` | ngspice with the kit's models |
| views: LEF, Liberty (NLDM), Verilog | `plaxel/views/`, committed in `views/` | Python, ngspice |
| re-simulation of one arc a cell by an independent bench | `plaxel/signoff/resim.py` | ngspice |
| not a kit cell: XOR of Activ, GatPoly, Metal1 | `plaxel/signoff/xor.py` | KLayout |
| a routed block of plaxel cells: DRC, LVS, timing | `platform/`, `blocks/plx_chain/`, `plaxel/signoff/block.py`, `sta.py` | OpenROAD-flow-scripts, OpenSTA |
| the block's delays against ngspice on the extracted cells and the SPEF | `plaxel/signoff/block_sim.py` | ngspice |
| sign-off report | `plaxel/report.py`, `reports/signoff.md` | |

## What the tests gate

Each sign-off step is a gate with a case just past its limit on each side beside one just inside, a test
that removes or garbles its input, and damaged copies: patches under `tests/cases/`, each applied by a test to
a copy of the repo (a spacing, a width, an enclosure and an extension one grid step below their rules for DRC;
a removed contact, a cut inner node, W or L one grid step off and two ports swapped for LVS; a LEF pin moved
off its shape; a Liberty delay halved; a block without taps). Checks that are limited or not built yet are
listed in MISSES.md with their reasons.

## Corners

| corner | models | supply | temperature | RC |
|---|---|---|---|---|
| typical | `mos_tt` | 1.20 V | 25 C | the kit platform's RC set |
| slow | `mos_ss` | 1.08 V | 125 C | the kit platform's RC set (the kit has no other; see MISSES.md) |

## Packages

The course specification names gdstk, klayout, numpy, scipy, pytest and matplotlib, with Yosys and
Icarus Verilog for gate-level checks and OpenSTA for timing; all are served here and used as named.
pytest-xdist runs the tests on all cores.
