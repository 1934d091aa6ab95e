"""The delay bench of the grader: one ngspice transient per arc at the typical corner, fixed slew and load.

An ideal ramp of RAMP_S (0 to 100 %) drives one input of the extracted cell, the other inputs held at a
vector that lets it switch the output (the first such vector of the truth table); the output drives LOAD_F.
The delay of each input edge is from the input's 50 % crossing to the output's 50 % crossing, the output
moving the way the truth table says (a cell whose output moves the other way, or not at all, has no delay
and the bench raises CheckError). Decks are checked to be the corner's (plaxel.signoff.spice.run_deck).
The same bench runs on the reference's extracted cell; the item compares edge by edge.
"""
from __future__ import annotations

from pathlib import Path

from plaxel import CheckError
from plaxel.corners import TYP, Corner
from plaxel.signoff import spice

RAMP_S = 100e-12            # input ramp, 0 to 100 % of VDD
LOAD_F = 10e-15             # output load
T_RISE_S, T_FALL_S, T_STOP_S = 1e-9, 6e-9, 11e-9
MAX_STEP_S = 2e-12


def arcs(ins: list[str], outs: list[str], table: dict) -> list[tuple[str, str, dict[str, int], bool]]:
    """(input, output, other inputs' levels, positive) for each input and output the table lets switch."""
    found = []
    for i, pin in enumerate(ins):
        for j, out in enumerate(outs):
            for vec in sorted(table):
                if vec[i] != 0:
                    continue
                hi = vec[:i] + (1,) + vec[i + 1:]
                if table[vec][j] != table[hi][j]:
                    side = {p: vec[k] for k, p in enumerate(ins) if k != i}
                    found.append((pin, out, side, table[hi][j] == 1))
                    break
    return found


def arc_deck(sub: spice.Subckt, corner: Corner, pin: str, out: str, side: dict[str, int], positive: bool,
             others: list[str]) -> tuple[str, list[str]]:
    vdd = corner.vdd
    t1, t2 = T_RISE_S, T_FALL_S
    lines = [spice.corner_lines(corner), sub.text, f"Vdd vdd 0 {vdd}", "Vss vss 0 0",
             f"Vin in 0 PWL(0 0 {t1:.4e} 0 {t1 + RAMP_S:.4e} {vdd} {t2:.4e} {vdd} {t2 + RAMP_S:.4e} 0)"]
    nets = {"VDD": "vdd", "VSS": "vss", pin: "in", out: "out"}
    for p, level in side.items():
        lines.append(f"Vside_{p} side_{p} 0 {vdd * level}")
        nets[p] = f"side_{p}"
    for o in others:
        nets[o] = f"open_{o}"
        lines.append(f"Copen_{o} open_{o} 0 {LOAD_F:.4e}")
    lines += [sub.instance("dut", nets), f"Cload out 0 {LOAD_F:.4e}",
              f".tran 1p {T_STOP_S:.4e} 0 {MAX_STEP_S:.1e}"]
    half = vdd / 2
    names = []
    for edge, way in (("rise", "RISE"), ("fall", "FALL")):
        out_way = way if positive else ("FALL" if way == "RISE" else "RISE")
        name = f"d_{edge}"
        lines.append(f".meas tran {name} TRIG v(in) VAL={half} {way}=1 TARG v(out) VAL={half} {out_way}=1")
        names.append(name)
    return "\n".join(lines) + "\n", names


def delays(netlist: Path, cell: str, ins: list[str], outs: list[str], table: dict, run_dir: Path,
           corner: Corner = TYP, found: list | None = None) -> dict[str, float]:
    """{"A->Y, A rise": seconds, ...}: each arc's delay for both input edges; the arcs `found` (pin, out, side,
    positive), else every arc of the truth table."""
    sub = spice.read_subckt(netlist, cell)
    found = arcs(ins, outs, table) if found is None else found
    if not found:
        raise CheckError(f"{cell}: no input switches an output in its truth table; it has no delay")
    result = {}
    for pin, out, side, positive in found:
        body, names = arc_deck(sub, corner, pin, out, side, positive, [o for o in outs if o != out])
        got = spice.run_deck(Path(run_dir) / f"{pin}_{out}", f"delay {cell} {pin}->{out} {corner.name}", body,
                             names, corner=corner)
        for edge in ("rise", "fall"):
            value = got[f"d_{edge}"]
            if value <= 0:
                raise CheckError(f"{cell}: {out} crossed half VDD before {pin} did ({value:.3g} s)")
            result[f"{pin}->{out}, {pin} {edge}"] = value
    return result
