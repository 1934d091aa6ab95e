"""Logic of the extracted cells at both corners against the truth table of the Verilog models.

The truth table comes from simulating views/plaxel.v with Icarus (every input vector, outputs read back),
never typed here. Each cell with an output (logic, tie and switch cells) is simulated from its extracted
netlist with ngspice at each corner in two ways: a DC operating point per input vector (ideal sources), and a
transient that steps through the vectors (VECTOR_PERIOD_S each; a switch's: plaxel.signoff.logic_switch) and
samples the outputs at the end of each step.

Levels are bounded on both sides by that corner's supply: a 1 lies within [HIGH_FRAC * VDD, VDD + MARGIN_FRAC
* VDD], a 0 within [-MARGIN_FRAC * VDD, LOW_FRAC * VDD] (the margin: 2 % of VDD, 24 mV at 1.20 V, 21.6 mV at
1.08 V; a settled CMOS output sits at its rail within microvolts, and a deck run at another corner's supply
lies 10 % off). Anything else fails, as does any difference from the table. Before a deck's result is read,
the deck file as written is checked for the corner's own models (.lib section), supply and temperature
(plaxel.signoff.spice.check_corner), and every source level of the logic decks for 0 or that VDD.

Complementary inputs (COMPLEMENTS of the cell's intent, a multiplexer's SB of S): an input vector with such a
pair equal is outside the cell's use. On each of those vectors the Verilog model must give x on every output,
and on every other (legal) vector 0 or 1 (a switch's also z); a model that gives 0 or 1 on an equal pair, or x
on a legal vector, fails. ngspice is compared with the model on the legal vectors only (DC per vector, and the
transient stepping through them), so S and SB switch together in it. Switches (KIND "switch", plx_tgsw) are
judged with their output loaded by a resistor to the level opposite to the one it should reach, for passing
and for isolation: plaxel.signoff.logic_switch states the resistor and the isolation bound.

Tap and fill have no logic; their stated DC test: the extracted netlist holds no device, and the current
from VDD to VSS at each corner's supply voltage and temperature is below LEAK_BOUND_A in magnitude.

Storage cells (KIND "latch") have no truth table: plaxel.signoff.storage checks them (write 0, write 1, hold
both) against the same Verilog file, driven by the library's own cells, whose netlists must be given too.
"""
from __future__ import annotations

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from plaxel import BUILD, REPO, CheckError
from plaxel import kit
from plaxel.corners import Corner, SLOW, TYP
from plaxel.signoff import spice

HIGH_FRAC = 0.9          # a 1 is at least 90 % of VDD
LOW_FRAC = 0.1           # a 0 is at most 10 % of VDD
MARGIN_FRAC = 0.02       # and neither lies further than 2 % of VDD outside the rails
LEAK_BOUND_A = 1e-12     # tap and fill: |I(VDD -> VSS)| below 1 pA
VECTOR_PERIOD_S = 5e-9
EDGE_S = 50e-12
SUPPLIES = ("VDD", "VSS")

TruthTable = dict[tuple[int, ...], tuple[int, ...]]


class LogicMismatch(CheckError):
    """An extracted cell's logic differs from its Verilog model at some corner."""


# ----------------------------------------------------------------------------------------------------------
# The Verilog model's truth table (Icarus)
# ----------------------------------------------------------------------------------------------------------

def module_ports(verilog: Path, module: str) -> tuple[list[str], list[str]]:
    """Inputs and outputs of a module, in declaration order."""
    text = Path(verilog).read_text()
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    m = re.search(rf"\bmodule\s+{re.escape(module)}\b(.*?)\bendmodule\b", text, re.S)
    if not m:
        raise CheckError(f"{verilog}: no module {module}")
    ins, outs = [], []
    for d in re.finditer(r"\b(input|output)\b([^;]*);", m.group(1)):
        names = [n.strip() for n in re.sub(r"\b(wire|reg|tri)\b|\[[^\]]*\]", "", d.group(2)).split(",") if n.strip()]
        if any(not re.fullmatch(r"[A-Za-z_]\w*", n) for n in names):
            raise CheckError(f"{module}: cannot read port declaration {d.group(0)!r}")
        (ins if d.group(1) == "input" else outs).extend(names)
    return ins, outs


def run_icarus(run_dir: Path, bench: str, verilog: Path, *flags: str) -> subprocess.CompletedProcess:
    """Icarus Verilog on a test bench (written to run_dir/tb.v) and the models; CheckError when either step fails."""
    (run_dir / "tb.v").write_text(bench)
    iverilog, vvp = kit.tool("iverilog"), kit.tool("vvp")
    comp = subprocess.run([iverilog, *flags, "-o", "tb.vvp", "tb.v", str(verilog.resolve())], cwd=run_dir,
                          capture_output=True, text=True, timeout=120)
    if comp.returncode != 0:
        raise CheckError(f"iverilog failed on {verilog}: {comp.stderr.strip()}")
    sim = subprocess.run([vvp, "-n", "tb.vvp"], cwd=run_dir, capture_output=True, text=True, timeout=120)
    if sim.returncode != 0:
        raise CheckError(f"vvp failed: {sim.stderr.strip()}")
    return sim


def verilog_rows(verilog: Path, module: str, run_dir: Path) -> tuple[list[str], list[str], dict]:
    """Simulate the module for every input vector with Icarus: {input vector: output values as printed ('0',
    '1', 'x', 'z' each)}."""
    verilog = Path(verilog)
    if not verilog.is_file():
        raise CheckError(f"Verilog model not found: {verilog}")
    ins, outs = module_ports(verilog, module)
    if not outs:
        raise CheckError(f"{module}: no outputs, nothing to tabulate")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    n = len(ins)
    conns = ", ".join(f".{p}({p})" for p in ins + outs)
    in_cat = ", ".join(ins) if ins else "1'b0"
    out_cat = ", ".join(outs)
    tb = ["`timescale 1ns/1ps", "module tb;",
          *(f"  reg {p};" for p in ins), *(f"  wire {p};" for p in outs),
          f"  {module} dut ({conns});", "  integer k;", "  initial begin",
          f"    for (k = 0; k < {2 ** n}; k = k + 1) begin",
          (f"      {{{in_cat}}} = k;" if ins else ""),
          "      #100;",
          f'      $display("ROW %b %b", {{{in_cat}}}, {{{out_cat}}});',
          "    end", "    $finish;", "  end", "endmodule", ""]
    sim = run_icarus(run_dir, "\n".join(tb), verilog)
    rows = {}
    for line in sim.stdout.splitlines():
        m = re.fullmatch(r"ROW ([01]*) ([01xz]+)", line.strip())
        if m and len(m.group(1)) == max(n, 1) and len(m.group(2)) == len(outs):
            rows[tuple(int(c) for c in m.group(1)) if ins else ()] = m.group(2)
    if len(rows) != 2 ** n:
        raise CheckError(f"{module}: {len(rows)} rows from Icarus, expected {2 ** n}")
    return ins, outs, rows


def verilog_truth_table(verilog: Path, module: str, run_dir: Path) -> tuple[list[str], list[str], TruthTable]:
    """Simulate the module for every input vector with Icarus; outputs must be 0 or 1."""
    ins, outs, rows = verilog_rows(verilog, module, run_dir)
    table: TruthTable = {}
    for vin, vout in rows.items():
        if not set(vout) <= {"0", "1"}:
            raise CheckError(f"{module}: Verilog output {vout} for inputs {''.join(map(str, vin))}")
        table[vin] = tuple(int(c) for c in vout)
    return ins, outs, table


# ----------------------------------------------------------------------------------------------------------
# ngspice: levels of the extracted cell
# ----------------------------------------------------------------------------------------------------------

@dataclass
class CornerResult:
    cell: str
    corner: str
    ok: bool
    rows: list[str] = field(default_factory=list)

    def __str__(self) -> str:
        return f"{self.cell} {self.corner}: {'ok' if self.ok else 'FAIL'}\n" + "\n".join("  " + r for r in self.rows)


def level(v: float, vdd: float) -> int | None:
    """1 within [HIGH_FRAC, 1 + MARGIN_FRAC] x VDD, 0 within [-MARGIN_FRAC, LOW_FRAC] x VDD, None otherwise
    (between the thresholds, or outside the supply by more than the margin)."""
    margin = MARGIN_FRAC * vdd
    if HIGH_FRAC * vdd <= v <= vdd + margin:
        return 1
    if -margin <= v <= LOW_FRAC * vdd:
        return 0
    return None


def source_levels(text: str) -> list[tuple[str, float]]:
    """(source, level) of every independent voltage source's DC value or PWL level in a deck's text."""
    out = []
    for line in spice.logical_lines(text):
        words = line.split()
        if words[0][0].lower() != "v" or len(words) < 4:
            continue
        rest = " ".join(words[3:])
        m = re.fullmatch(r"(?i)pwl\s*\((.*)\)", rest)
        if m:
            nums = m.group(1).split()
            out += [(words[0], float(x)) for x in nums[1::2]]
        else:
            vals = [w for w in words[3:] if w.lower() != "dc"]
            if len(vals) != 1:
                raise CheckError(f"source not understood: {line!r}")
            out.append((words[0], float(vals[0])))
    return out


def check_deck(deck: Path, corner: Corner) -> None:
    """A written logic deck is the corner's: models, temperature and supply (spice.check_corner), and every
    source at 0 or the corner's VDD; spice.CornerMismatch otherwise."""
    spice.check_corner(deck, corner)
    bad = [(n, v) for n, v in source_levels(Path(deck).read_text())
           if abs(v) > 1e-9 and abs(v - corner.vdd) > 1e-9]
    if bad:
        raise spice.CornerMismatch(f"{deck} is not a {corner.name} deck: source levels {bad}, "
                                   f"the corner's are 0 and {corner.vdd:g} V")


def transient_sequence(vectors: list[tuple[int, ...]]) -> list[tuple[int, ...]]:
    """The vectors in order, then back to the first: 0, 1, 0 for one input."""
    return list(vectors) + list(reversed(vectors[:-1]))


def pwl(levels: list[int], vdd: float, period: float = VECTOR_PERIOD_S) -> str:
    """A PWL source holding each level (0 or 1, times vdd) for a period, edges EDGE_S long."""
    pts, prev = [f"0 {vdd * levels[0]}"], levels[0]
    for k, b in enumerate(levels[1:], start=1):
        t0 = k * period
        pts.append(f"{t0:.4e} {vdd * prev} {t0 + EDGE_S:.4e} {vdd * b}")
        prev = b
    return f"PWL({' '.join(pts)})"


def logic_decks(sub: spice.Subckt, corner: Corner, ins: list[str], outs: list[str],
                vectors: list[tuple[int, ...]], period: float = VECTOR_PERIOD_S) -> list[tuple[str, str, list[str]]]:
    """Two decks (ngspice drops one analysis's .meas when a deck holds both), the transient's steps a period
    long: (folder, body, names)."""
    vdd = corner.vdd
    head = [spice.corner_lines(corner), sub.text, f"Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    lines, names = list(head), []
    # DC: one instance per vector, ideal input sources.
    for k, vec in enumerate(vectors):
        nets = {"VDD": "vdd", "VSS": "vss"}
        for p, b in zip(ins, vec):
            nets[p] = f"dc{k}_{p}"
            lines.append(f"Vdc{k}_{p} dc{k}_{p} 0 {vdd * b}")
        for p in outs:
            nets[p] = f"dc{k}_o_{p}"
            lines.append(f".meas dc dc{k}_{p.lower()} FIND v(dc{k}_o_{p}) AT=0")
            names.append(f"dc{k}_{p.lower()}")
        lines.append(sub.instance(f"dc{k}", nets))
    lines += ["Vdum dum 0 0", "Rdum dum 0 1k", ".dc Vdum 0 1 1"]
    decks = [("dc", "\n".join(lines) + "\n", names)]
    lines, names = list(head), []
    # Transient: one instance stepping through the vectors and back, so that each output moves both ways.
    seq = transient_sequence(vectors)
    nets = {"VDD": "vdd", "VSS": "vss"}
    for i, p in enumerate(ins):
        lines.append(f"Vtr_{p} tr_{p} 0 {pwl([vec[i] for vec in seq], vdd, period)}")
        nets[p] = f"tr_{p}"
    for p in outs:
        nets[p] = f"tr_o_{p}"
        for k in range(len(seq)):
            t = (k + 1) * period - 10e-12
            lines.append(f".meas tran tr{k}_{p.lower()} FIND v(tr_o_{p}) AT={t:.4e}")
            names.append(f"tr{k}_{p.lower()}")
    lines.append(sub.instance("tr", nets))
    lines.append(f".tran 1p {len(seq) * period:.4e} 0 10p")
    decks.append(("tran", "\n".join(lines) + "\n", names))
    return decks


def check_logic(netlist: Path, cell: str, corner: Corner, ins: list[str], outs: list[str],
                table: TruthTable, run_dir: Path) -> CornerResult:
    """The extracted cell's DC and transient output levels against the truth table at one corner."""
    sub = spice.read_subckt(netlist, cell)
    want_ports = sorted(ins + outs + list(SUPPLIES))
    if sorted(p.upper() for p in sub.pins) != sorted(p.upper() for p in want_ports):
        raise LogicMismatch(f"{cell}: netlist pins {sub.pins} differ from the model's {want_ports}")
    vectors = sorted(table)
    res = {}
    for folder, body, names in logic_decks(sub, corner, ins, outs, vectors):
        got = spice.run_deck(Path(run_dir) / folder, f"logic {folder} {cell} {corner.name}", body, names,
                             corner=corner)
        check_deck(Path(run_dir) / folder / "deck.cir", corner)
        res.update(got)
    ok, rows = True, []
    runs = [("dc", k, vec) for k, vec in enumerate(vectors)]
    runs += [("tr", k, vec) for k, vec in enumerate(transient_sequence(vectors))]
    for mode, k, vec in runs:
        for j, p in enumerate(outs):
            want = table[vec][j]
            v = res[f"{mode}{k}_{p.lower()}"]
            got = level(v, corner.vdd)
            good = got == want
            ok &= good
            rows.append(f"{mode} {dict(zip(ins, vec))} -> {p} = {v:.4f} V, reads {got}, model {want}"
                        f"{'' if good else '  MISMATCH'}")
    return CornerResult(cell, corner.name, ok, rows)


def greatest_current(*currents: float) -> float:
    """The greatest magnitude of several supply currents (the DC test judges the worst one)."""
    if not currents:
        raise CheckError("no currents to judge")
    return max(abs(c) for c in currents)


def check_no_logic(netlist: Path, cell: str, corner: Corner, run_dir: Path) -> CornerResult:
    """Tap and fill: no devices, and |I(VDD)| below LEAK_BOUND_A at the corner."""
    sub = spice.read_subckt(netlist, cell)
    if sorted(p.upper() for p in sub.pins) != sorted(SUPPLIES):
        raise LogicMismatch(f"{cell}: netlist pins {sub.pins}, expected {list(SUPPLIES)}")
    rows = [f"devices: {len(sub.devices)} ({', '.join(sub.devices) or 'none'})"]
    body = "\n".join([spice.corner_lines(corner), sub.text, f"Vdd vdd 0 {corner.vdd}", "Vss vss 0 0",
                      sub.instance("c", dict(VDD="vdd", VSS="vss")),
                      "Vdum dum 0 0", "Rdum dum 0 1k", ".dc Vdum 0 1 1",
                      ".meas dc ivdd FIND i(Vdd) AT=0", ".meas dc ivss FIND i(Vss) AT=0"]) + "\n"
    res = spice.run_deck(run_dir, f"dc test {cell} {corner.name}", body, ["ivdd", "ivss"], corner=corner)
    check_deck(Path(run_dir) / "deck.cir", corner)
    leak = greatest_current(res["ivdd"], res["ivss"])
    rows.append(f"|I(VDD)| {abs(res['ivdd']):.3e} A, |I(VSS)| {abs(res['ivss']):.3e} A, bound {LEAK_BOUND_A:.0e} A")
    ok = not sub.devices and leak < LEAK_BOUND_A
    return CornerResult(cell, corner.name, ok, rows)


def check_all(netlists: dict[str, Path], verilog: Path, run_dir: Path, corners=(TYP, SLOW),
              tables: dict[str, TruthTable] | None = None) -> list[CornerResult]:
    """Every cell at every corner; LogicMismatch when any fails. `tables` (by corner name) replaces the
    Verilog table at that corner (for tests that plant a wrong expectation at one corner)."""
    from plaxel.signoff import logic_switch, storage
    run_dir = Path(run_dir)
    results = []
    for cell, netlist in sorted(netlists.items()):
        if storage.is_storage(cell):
            results += storage.check_cell(netlists, cell, verilog, run_dir / "storage" / cell, corners)
            continue
        ins, outs = module_ports(verilog, cell)
        special = logic_switch.applies(cell)             # complementary inputs or a switch
        if outs:
            tabulate = logic_switch.model_table if special else verilog_truth_table
            ins, outs, model = tabulate(verilog, cell, run_dir / "verilog" / cell)
        for corner in corners:
            if outs:
                table = tables[corner.name] if tables and corner.name in tables else model
                check = logic_switch.check_cell if special else check_logic
                results.append(check(netlist, cell, corner, ins, outs, table, run_dir / corner.name / cell))
            else:
                results.append(check_no_logic(netlist, cell, corner, run_dir / corner.name / cell))
    bad = [r for r in results if not r.ok]
    if bad:
        raise LogicMismatch("logic differs from the Verilog model:\n" + "\n".join(str(r) for r in bad))
    return results


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m plaxel.signoff.logic", description=__doc__.splitlines()[0])
    ap.add_argument("--verilog", type=Path, default=REPO / "views" / "plaxel.v")
    ap.add_argument("--run", type=Path, default=BUILD / "runs" / "logic")
    ap.add_argument("--gds", type=Path, default=None, help="folder with <cell>.gds (default: build them)")
    ap.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH",
                    help="an extracted netlist (with well ports) to check instead of extracting every cell")
    args = ap.parse_args(argv)
    try:
        from plaxel.characterizer.run import netlists_for
        netlists = netlists_for(args.netlist, args.gds, args.run)
        results = check_all(netlists, args.verilog, args.run)
    except CheckError as exc:
        print(f"FAIL {exc}", file=sys.stderr)
        return 1
    for r in results:
        print(r)
    print(f"logic: {len(results)} cell-corner checks passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
