"""Function of a storage cell (KIND "latch", plx_cfgbit) at both corners against its Verilog model: write 0,
write 1, and hold each value with the write disabled while the data toggle.

The stimulus is SEQUENCE: steps of STEP_S, each setting the enable and the data (the complement pins driven as
the data's complement, COMPLEMENTS of the cell's intent), one of the two changing from step to step, so that
no data edge comes near an enable edge. It writes 0, holds it while the data go 1, 0, 1, writes 1, holds it
while the data go 0, 1, 0, and writes 0 again. Each pin of the write port is driven by one of the library's
own cells (DRIVERS: plx_inv_1 for the data and complement, plx_buf_1 for the enable) from an ideal source,
and each output drives the input of a LOAD cell, so the check also shows that the library's weakest drivers
write both values.

The expectation comes from the Verilog model (views/plaxel.v, written from the Liberty file): Icarus simulates
the same bench (the drivers' and the load's own models, the same steps, specify delays on) and prints every
write-port pin and output of the cell at the end of each step (SAMPLE_BEFORE_S before the next step); a model
value that is not 0 or 1 is an error of the bench or the model, never a pass. ngspice runs the bench on the
netlists given (the schematics until the extracted netlist exists; plaxel.signoff.pex.extract with well
ports after) at each corner, and each sampled voltage is judged with plaxel.signoff.logic.level (the
two-sided bounds of the logic check) against the model's value. Each corner's deck is checked for its own
models, temperature and supply, and every source at 0 or that VDD (logic.check_deck), before its results
are read.
"""
from __future__ import annotations

import importlib
import re
from pathlib import Path

from plaxel import REPO, CheckError
from plaxel.cells import CELLS, inputs as cell_inputs, outputs as cell_outputs
from plaxel.corners import Corner, SLOW, TYP
from plaxel.signoff import logic, spice
from plaxel.views.liberty import evaluate

STEP_S = 5e-9
EDGE_S = logic.EDGE_S
SAMPLE_BEFORE_S = 10e-12
# (enable, data) of each step; one of the two changes from one step to the next.
SEQUENCE = ((1, 0), (0, 0), (0, 1), (0, 0), (0, 1), (1, 1), (0, 1), (0, 0), (0, 1), (0, 0), (1, 0), (0, 0))
DRIVERS = {"data": "plx_inv_1", "complement": "plx_inv_1", "enable": "plx_buf_1"}
LOAD = "plx_inv_1"
SUPPLIES = ("VDD", "VSS")


def intent(cell: str):
    """The cell's module of plaxel.cells (also one not yet in plaxel.cells.CELLS); None when there is none."""
    if cell in CELLS:
        return CELLS[cell]
    if not re.fullmatch(r"\w+", cell):
        return None
    try:
        mod = importlib.import_module(f"plaxel.cells.{cell}")
    except ModuleNotFoundError:
        return None
    return mod if getattr(mod, "NAME", None) == cell else None


def is_storage(cell: str) -> bool:
    mod = intent(cell)
    return mod is not None and mod.KIND == "latch"


def roles(cell: str) -> tuple[str, str, list[str], list[str]]:
    """(enable, data, complement pins, outputs) of a storage cell from its intent; CheckError otherwise."""
    mod = intent(cell)
    if mod is None or mod.KIND != "latch":
        raise CheckError(f"{cell} is not a storage cell of plaxel.cells")
    en, d = mod.LATCH["enable"], mod.LATCH["data_in"]
    comps = [p for p, of in getattr(mod, "COMPLEMENTS", {}).items() if of == d]
    pins = [p for p in mod.PINS if p not in SUPPLIES]
    outs = [p for p in pins if p in mod.FUNCTIONS]
    if sorted([en, d, *comps, *outs]) != sorted(pins):
        raise CheckError(f"{cell}: pins {pins}, roles enable {en}, data {d}, complements {comps}, outputs {outs}")
    return en, d, comps, outs


def step_label(k: int) -> str:
    en, d = SEQUENCE[k]
    if en:
        return f"write {d}"
    stored = next(s[1] for s in reversed(SEQUENCE[:k + 1]) if s[0])
    return f"hold {stored}, data {d}"


def pin_levels(cell: str) -> list[dict[str, int]]:
    """The level of every write-port pin at each step."""
    en, d, comps, _ = roles(cell)
    return [{en: e, d: v, **{c: 1 - v for c in comps}} for e, v in SEQUENCE]


def _driver(role: str) -> tuple[str, str, str, bool]:
    """(cell, input, output, inverting) of a driver."""
    drv = DRIVERS[role]
    (a,), (y,) = cell_inputs(drv), cell_outputs(drv)
    return drv, a, y, evaluate(CELLS[drv].FUNCTIONS[y], {a: 1}) == 0


def driver_of(cell: str) -> dict[str, tuple[str, str, str, bool]]:
    en, d, comps, _ = roles(cell)
    return {en: _driver("enable"), d: _driver("data"), **{c: _driver("complement") for c in comps}}


def sample_times() -> list[float]:
    return [(k + 1) * STEP_S - SAMPLE_BEFORE_S for k in range(len(SEQUENCE))]


# ----------------------------------------------------------------------------------------------------------
# The Verilog model's values (Icarus)
# ----------------------------------------------------------------------------------------------------------

def testbench(cell: str) -> tuple[str, list[str]]:
    """The Icarus bench and the pins it prints each step (write-port pins, then outputs)."""
    en, d, comps, outs = roles(cell)
    drivers = driver_of(cell)
    (la,), (ly,) = cell_inputs(LOAD), cell_outputs(LOAD)
    shown = [en, d, *comps, *outs]
    lines = ["`timescale 1ns/1ps", "module tb;"]
    lines += [f"  reg s_{p};" for p in drivers] + [f"  wire {p};" for p in shown]
    lines += [f"  wire l_{o};" for o in outs]
    for p, (drv, a, y, _) in drivers.items():
        lines.append(f"  {drv} drv_{p} (.{a}(s_{p}), .{y}({p}));")
    lines.append(f"  {cell} dut ({', '.join(f'.{p}({p})' for p in [*drivers, *outs])});")
    lines += [f"  {LOAD} load_{o} (.{la}({o}), .{ly}(l_{o}));" for o in outs]
    lines.append("  initial begin")
    step_ns, before_ns = STEP_S * 1e9, SAMPLE_BEFORE_S * 1e9
    fmt = " ".join("%b" for _ in shown)
    for k, levels in enumerate(pin_levels(cell)):
        sets = " ".join(f"s_{p} = 1'b{levels[p] ^ inv};" for p, (_, _, _, inv) in drivers.items())
        lines.append(f"    {sets}")
        lines.append(f'    #{step_ns - before_ns:.4f} $display("STEP {k} {fmt}", {", ".join(shown)});')
        lines.append(f"    #{before_ns:.4f};")
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines), shown


def model_values(verilog: Path, cell: str, run_dir: Path) -> tuple[list[str], list[dict[str, int]]]:
    """(pins, [{pin: 0|1} per step]) of the Verilog bench; CheckError on a value that is not 0 or 1."""
    verilog = Path(verilog)
    if not verilog.is_file():
        raise CheckError(f"Verilog model not found: {verilog}")
    text, shown = testbench(cell)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    sim = logic.run_icarus(run_dir, text, verilog, "-gspecify")
    steps: dict[int, dict[str, int]] = {}
    for line in sim.stdout.splitlines():
        m = re.fullmatch(r"STEP (\d+) (.*)", line.strip())
        if not m:
            continue
        vals = m.group(2).split()
        if len(vals) != len(shown) or not set(vals) <= {"0", "1"}:
            raise CheckError(f"{cell}: the Verilog model gives {dict(zip(shown, vals))} at step {m.group(1)} "
                             f"({step_label(int(m.group(1)))}); every sampled value must be 0 or 1")
        steps[int(m.group(1))] = {p: int(v) for p, v in zip(shown, vals)}
    if sorted(steps) != list(range(len(SEQUENCE))):
        raise CheckError(f"{cell}: {len(steps)} steps from Icarus, expected {len(SEQUENCE)}")
    return shown, [steps[k] for k in range(len(SEQUENCE))]


# ----------------------------------------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------------------------------------

def subckts(netlists: dict[str, Path], cell: str) -> dict[str, spice.Subckt]:
    """The cell, its drivers and the load read from netlists; CheckError on one missing."""
    need = [cell, *sorted({d[0] for d in driver_of(cell).values()} | {LOAD})]
    missing = [c for c in need if c not in netlists]
    if missing:
        raise CheckError(f"{cell}: no netlist of {missing} (the storage check drives the cell with them)")
    subs = {c: spice.read_subckt(Path(netlists[c]), c) for c in need}
    check_pins(subs[cell], cell, intent(cell).PINS)
    return subs


def check_pins(sub: spice.Subckt, cell: str, pins) -> None:
    """LogicMismatch when a netlist's subcircuit pins differ from the cell's pins (case aside, in any order)."""
    want = sorted(pins)
    if sorted(p.upper() for p in sub.pins) != sorted(p.upper() for p in want):
        raise logic.LogicMismatch(f"{cell}: netlist pins {sub.pins} differ from the cell's {want}")


def pwl(levels: list[int], vdd: float, step_s: float = STEP_S) -> str:
    """An ideal source's PWL: levels[k] x vdd through step k (steps of step_s), each change an EDGE_S ramp at the
    start of its step."""
    pts = [f"0 {vdd * levels[0]}"]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t0 = k * step_s
            pts.append(f"{t0:.4e} {vdd * levels[k - 1]} {t0 + EDGE_S:.4e} {vdd * levels[k]}")
    return f"PWL({' '.join(pts)})"


def deck(subs: dict[str, spice.Subckt], cell: str, corner: Corner) -> tuple[str, list[str]]:
    """The bench's deck at one corner and its measurement names (s<step>_<pin>)."""
    vdd = corner.vdd
    en, d, comps, outs = roles(cell)
    drivers = driver_of(cell)
    (la,), (ly,) = cell_inputs(LOAD), cell_outputs(LOAD)
    rails = {"VDD": "vdd", "VSS": "vss"}
    lines = [spice.corner_lines(corner), *(s.text for s in subs.values()), f"Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    levels = pin_levels(cell)
    for p, (drv, a, y, inv) in drivers.items():
        lines.append(f"Vsrc_{p} src_{p} 0 {pwl([lv[p] ^ inv for lv in levels], vdd)}")
        lines.append(subs[drv].instance(f"drv_{p}", {a: f"src_{p}", y: f"n_{p}", **rails}))
    lines.append(subs[cell].instance("dut", {**{p: f"n_{p}" for p in [*drivers, *outs]}, **rails}))
    for o in outs:
        lines.append(subs[LOAD].instance(f"load_{o}", {la: f"n_{o}", ly: f"l_{o}", **rails}))
    names = []
    for k, t in enumerate(sample_times()):
        for p in [en, d, *comps, *outs]:
            names.append(f"s{k}_{p.lower()}")
            lines.append(f".meas tran {names[-1]} FIND v(n_{p}) AT={t:.4e}")
    lines.append(f".tran 1p {len(SEQUENCE) * STEP_S:.4e} 0 10p")
    return "\n".join(lines) + "\n", names


def check_corner(subs: dict[str, spice.Subckt], cell: str, corner: Corner, shown: list[str],
                 model: list[dict[str, int]], run_dir: Path) -> logic.CornerResult:
    """ngspice's levels at one corner against the model's values at every step."""
    body, names = deck(subs, cell, corner)
    run_dir = Path(run_dir)
    got = spice.run_deck(run_dir, f"storage {cell} {corner.name}", body, names, corner=corner)
    logic.check_deck(run_dir / "deck.cir", corner)
    ok, rows = True, []
    for k, want in enumerate(model):
        for p in shown:
            v = got[f"s{k}_{p.lower()}"]
            reads = logic.level(v, corner.vdd)
            good = reads == want[p]
            ok &= good
            rows.append(f"step {k} ({step_label(k)}): {p} = {v:.4f} V, reads {reads}, model {want[p]}"
                        f"{'' if good else '  MISMATCH'}")
    return logic.CornerResult(cell, corner.name, ok, rows)


def check_cell(netlists: dict[str, Path], cell: str, verilog: Path, run_dir: Path,
               corners=(TYP, SLOW)) -> list[logic.CornerResult]:
    """The storage check of one cell at each corner (results; the caller judges them)."""
    run_dir = Path(run_dir)
    shown, model = model_values(verilog, cell, run_dir / "verilog")
    subs = subckts(netlists, cell)
    return [check_corner(subs, cell, k, shown, model, run_dir / k.name) for k in corners]


def schematic_netlists(cell: str, root: Path = REPO) -> dict[str, Path]:
    """The schematics of the cell, its drivers and the load (the netlists until the layout is extracted)."""
    names = {cell, LOAD, *DRIVERS.values()}
    return {c: Path(root) / "schematics" / f"{c}.cdl" for c in sorted(names)}
