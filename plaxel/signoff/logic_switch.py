"""The logic check (plaxel.signoff.logic) of cells with complementary inputs and of switches.

Complementary inputs: a cell's intent names in COMPLEMENTS each input driven as the complement of another
(a multiplexer's SB of S, a switch's CB of C). An input vector with such a pair equal is outside the cell's
use: the Verilog model must give x on every output there (0, 1 or z fails), and on every legal vector 0 or 1,
or z for a switch (x fails). ngspice runs the legal vectors only: a multiplexer (KIND "logic") then goes
through plaxel.signoff.logic.check_logic unchanged, each complement pair switching together in the transient.

Switches (KIND "switch", plx_tgsw: Y is A while C = 1, not driven while C = 0) are judged for passing and
isolating, in the DC per vector and in the transient through the vectors, with each output loaded by
PULL_OHM to the opposite level, an ideal source at 0 or VDD:
- where the model gives 0 or 1, the pull goes to the other level, and the output must still read the model's
  level within the logic check's bounds (plaxel.signoff.logic.level): the switch must pass a level against a
  load;
- where the model gives z, the pull goes to the level opposite to what the output would take if driven (its
  function, A), and the output must read the pull's level and lie within ISOLATION_FRAC x VDD of it: the
  switch's leakage from the input moves it by less than that.

PULL_OHM = 100 kOhm. The schematic's switch (NMOS 0.64 / PMOS 1.14 um, L 0.13 um) passing a level through
100 kOhm to the other rail sits at 97.5 % of VDD for a 1 and 1.8 % for a 0 at the slow corner (98.3 % and
1.1 % at typical), against the bounds of 90 % and 10 %; it still passed at 30 kOhm (91.8 % at slow) and
failed at 10 kOhm (75 %), so the chosen load is above three times the least that passes. An open switch leaves
the output at the pull's rail, the opposite level, and fails at any resistor. The resistor is large enough
that the leakage bound can be read on it: through 100 kOhm, ISOLATION_FRAC = 0.1 % of VDD (1.2 mV at 1.20 V,
1.08 mV at 1.08 V) is a leakage of 12 nA (10.8 nA at slow); the schematic's switch moved the output by 6 uV at
typical and 54 uV at slow, a leakage of 0.06 and 0.54 nA, twenty times below the bound at slow. A switch that
conducts while off (a gate on the wrong level) moves it by hundreds of millivolts.

A switch's transient steps are SWITCH_PERIOD_S = 20 ns long, not the logic check's 5 ns: when the switch opens,
the output falls back to the pull's level through PULL_OHM and its own capacitance, and must come within the
isolation bound of it, ln(1000) = 6.9 time constants, before the step's end. On the schematic (about 1.5 fF
on Y, from its settling), 5 ns steps left 0.57 mV of that settling with 5 fF added on Y and failed with 10 fF
added, which an extracted cell's wiring can add; with 20 ns steps it passed with 25 fF added and failed with
30 fF.
(Figures from ngspice on schematics/plx_tgsw.cdl at both corners of plaxel.corners.)
"""
from __future__ import annotations

from pathlib import Path

from plaxel import CheckError
from plaxel.corners import Corner
from plaxel.signoff import logic, spice

PULL_OHM = 100e3            # load of a switch's output, to the level opposite to the one expected
ISOLATION_FRAC = 1e-3       # an off switch moves its pulled output by less than 0.1 % of VDD
SWITCH_PERIOD_S = 20e-9     # a transient step of a switch (the load's RC settles within it)


class ModelMismatch(logic.LogicMismatch):
    """A Verilog model's value on a vector outside the cell's use, or x on a legal vector."""


def _intent(cell: str):
    from plaxel.signoff.storage import intent
    return intent(cell)


def is_switch(cell: str) -> bool:
    mod = _intent(cell)
    return mod is not None and mod.KIND == "switch"


def complements(cell: str) -> dict[str, str]:
    """{input: the input it is the complement of} from the cell's intent ({} without one)."""
    mod = _intent(cell)
    return dict(getattr(mod, "COMPLEMENTS", {}) or {}) if mod is not None else {}


def applies(cell: str) -> bool:
    """Cells this module checks: a switch or a cell with complementary inputs."""
    return is_switch(cell) or bool(complements(cell))


def legal(vec: tuple[int, ...], ins: list[str], pairs: dict[str, str]) -> bool:
    """No complement pair equal in the vector."""
    val = dict(zip(ins, vec))
    return all(val[a] != val[b] for a, b in pairs.items())


def judge_model(cell: str, ins: list[str], outs: list[str], rows: dict, switch: bool) -> tuple[dict, int]:
    """(legal rows as a table of 0, 1 or 'z', the number of vectors outside the cell's use); ModelMismatch
    listing every vector where the model gives 0, 1 or z outside the cell's use, or x (or z on a cell that is
    not a switch) on a legal one."""
    pairs = complements(cell)
    bad = [p for pair in pairs.items() for p in pair if p not in ins]
    if bad:
        raise CheckError(f"{cell}: complement pins {bad} are not inputs of the model {ins}")
    allowed = {"0", "1", "z"} if switch else {"0", "1"}
    table, outside, wrong = {}, 0, []
    for vec, vout in sorted(rows.items()):
        text = "".join(map(str, vec))
        if not legal(vec, ins, pairs):
            outside += 1
            if set(vout) != {"x"}:
                wrong.append(f"{text} -> {vout} (a complement pair equal: x expected)")
        elif not set(vout) <= allowed:
            wrong.append(f"{text} -> {vout} (legal vector: {' or '.join(sorted(allowed))} expected)")
        else:
            table[vec] = tuple(c if c == "z" else int(c) for c in vout)
    if wrong:
        raise ModelMismatch(f"{cell}: Verilog model, inputs {' '.join(ins)} -> {' '.join(outs)}:\n  "
                            + "\n  ".join(wrong))
    if not table:
        raise CheckError(f"{cell}: no legal input vector")
    return table, outside


def model_table(verilog: Path, cell: str, run_dir: Path) -> tuple[list[str], list[str], dict]:
    """The model's table on the legal vectors (values 0, 1 or 'z'), checked by judge_model."""
    ins, outs, rows = logic.verilog_rows(verilog, cell, run_dir)
    table, _ = judge_model(cell, ins, outs, rows, is_switch(cell))
    return ins, outs, table


def pull_levels(cell: str, ins: list[str], outs: list[str], vec: tuple[int, ...], want: tuple) -> tuple[int, ...]:
    """The level each output's load pulls to: opposite to the model's value, or for z opposite to the
    output's function (the level it would take if driven)."""
    from plaxel.views.liberty import evaluate
    funcs = _intent(cell).FUNCTIONS
    return tuple(1 - (evaluate(funcs[p], dict(zip(ins, vec))) if w == "z" else w) for p, w in zip(outs, want))


def judge(v: float, want, pull: int, vdd: float) -> tuple[bool, str]:
    """One output voltage of a switch: the model's level where it drives; where it gives z, the pull's level
    with a move of less than ISOLATION_FRAC x VDD from the pull's rail. (ok, what it reads)."""
    got = logic.level(v, vdd)
    if want != "z":
        return got == want, f"reads {got}, model {want}"
    moved = abs(v - pull * vdd)
    bound = ISOLATION_FRAC * vdd
    ok = got == pull and moved < bound
    return ok, f"reads {got}, model z, moved {moved * 1e3:.4f} mV from {pull} (bound {bound * 1e3:.3f} mV)"


def switch_decks(sub: spice.Subckt, cell: str, corner: Corner, ins: list[str], outs: list[str], table: dict,
                 pull_ohm: float) -> list[tuple[str, str, list[str]]]:
    """plaxel.signoff.logic's two decks with every output loaded by pull_ohm to its pull level."""
    vdd, vectors = corner.vdd, sorted(table)
    seq = logic.transient_sequence(vectors)
    pulls = {vec: pull_levels(cell, ins, outs, vec, table[vec]) for vec in vectors}
    dc, tran = logic.logic_decks(sub, corner, ins, outs, vectors, SWITCH_PERIOD_S)
    extra = []
    for k, vec in enumerate(vectors):
        for j, p in enumerate(outs):
            extra += [f"Vpl{k}_{p} dc{k}_pl_{p} 0 {vdd * pulls[vec][j]}",
                      f"Rpl{k}_{p} dc{k}_o_{p} dc{k}_pl_{p} {pull_ohm:g}"]
    dc = (dc[0], dc[1] + "\n".join(extra) + "\n", dc[2])
    extra = []
    for j, p in enumerate(outs):
        extra += [f"Vtr_pl_{p} tr_pl_{p} 0 {logic.pwl([pulls[vec][j] for vec in seq], vdd, SWITCH_PERIOD_S)}",
                  f"Rtr_pl_{p} tr_o_{p} tr_pl_{p} {pull_ohm:g}"]
    tran = (tran[0], tran[1] + "\n".join(extra) + "\n", tran[2])
    return [dc, tran]


def check_switch(netlist: Path, cell: str, corner: Corner, ins: list[str], outs: list[str], table: dict,
                 run_dir: Path, pull_ohm: float = PULL_OHM) -> logic.CornerResult:
    """A switch's DC and transient output levels against the model's table (0, 1 or z) at one corner, every
    output loaded by pull_ohm to its pull level."""
    sub = spice.read_subckt(netlist, cell)
    want_ports = sorted(ins + outs + list(logic.SUPPLIES))
    if sorted(p.upper() for p in sub.pins) != sorted(p.upper() for p in want_ports):
        raise logic.LogicMismatch(f"{cell}: netlist pins {sub.pins} differ from the model's {want_ports}")
    vectors = sorted(table)
    res = {}
    for folder, body, names in switch_decks(sub, cell, corner, ins, outs, table, pull_ohm):
        res.update(spice.run_deck(Path(run_dir) / folder, f"switch {folder} {cell} {corner.name}", body, names,
                                  corner=corner))
        logic.check_deck(Path(run_dir) / folder / "deck.cir", corner)
    ok, rows = True, [f"each output loaded by {pull_ohm:g} Ohm to the level opposite to the expected one"]
    runs = [("dc", k, vec) for k, vec in enumerate(vectors)]
    runs += [("tr", k, vec) for k, vec in enumerate(logic.transient_sequence(vectors))]
    for mode, k, vec in runs:
        pulls = pull_levels(cell, ins, outs, vec, table[vec])
        for j, p in enumerate(outs):
            v = res[f"{mode}{k}_{p.lower()}"]
            good, what = judge(v, table[vec][j], pulls[j], corner.vdd)
            ok &= good
            rows.append(f"{mode} {dict(zip(ins, vec))} -> {p} = {v:.5f} V, {what}{'' if good else '  MISMATCH'}")
    return logic.CornerResult(cell, corner.name, ok, rows)


def check_cell(netlist: Path, cell: str, corner: Corner, ins: list[str], outs: list[str], table: dict,
               run_dir: Path) -> logic.CornerResult:
    """A switch (check_switch) or a logic cell on its legal vectors (logic.check_logic), with a first row
    saying how many vectors are outside the cell's use (judged on the model only)."""
    if is_switch(cell):
        r = check_switch(netlist, cell, corner, ins, outs, table, run_dir)
    else:
        r = logic.check_logic(netlist, cell, corner, ins, outs, table, run_dir)
    outside = 2 ** len(ins) - len(table)
    pairs = " or ".join(f"{a} = {b}" for a, b in complements(cell).items())
    r.rows.insert(0, f"model x on the {outside} vectors with {pairs or 'no complement pair'} (not simulated); "
                     f"{len(table)} legal vectors simulated")
    return r
