"""reports/seu_plx_cfgbit.md from the charge-injection bench's results (plaxel.seu.qcrit), the kit latch's and the
independent re-simulation's (plaxel.seu.recheck). It writes text only; it runs nothing.
"""
from __future__ import annotations

import os
import subprocess
from dataclasses import dataclass
from datetime import datetime, timezone

from plaxel import REPO, kit
from plaxel.corners import CORNERS
from plaxel.report.paths import shown
from plaxel.seu import deck, pulse, qcrit, recheck
from plaxel.seu.storage import KIT_DLHQ_1

KIT_NODE = ("qint", 1)        # the kit latch's figure compared: qint high, n-hit (issue 6, section 1)


def _git(*args) -> str:
    return subprocess.run(["git", *args], cwd=REPO, capture_output=True, text=True).stdout.strip()


@dataclass(frozen=True)
class Provenance:
    command: str
    commit: str
    date: str
    netlist: str
    load: str

    @classmethod
    def now(cls, argv: list[str], netlist, load, how: str = "") -> "Provenance":
        cmd = "python -m plaxel.seu.qcrit" + "".join(f" {a}" for a in argv)
        cmd = f"`make` (its step `{cmd}`)" if os.environ.get("MAKELEVEL") else f"`{cmd}`"
        head = _git("rev-parse", "--short=12", "HEAD") or "no commit"
        dirty = _git("status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)reports")
        return cls(cmd, head + (" with uncommitted changes" if dirty else ""),
                   datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
                   shown(netlist) + (f" ({how})" if how else ""), shown(load) + (f" ({how})" if how else ""))


def _corner_head(name: str) -> str:
    c = next(c for c in CORNERS.values() if c.name == name)
    return f"{name} ({c.mos_lib}, {c.vdd:.2f} V, {c.temp:g} C)"


def _sweep_text(r: qcrit.Result) -> str:
    let = r.first_upset_let
    if let is None:
        return f"none up to LET {pulse.LET_SWEEP[-1]:g} ({r.sweep[-1][1]:.3f} fC)"
    q = next(qc for l_, qc, _ in r.sweep if l_ == let)
    return f"LET {let:g} ({q:.3f} fC)"


def _rows(results: list[qcrit.Result], mark: bool) -> list[list[str]]:
    low = qcrit.least(results).qcrit if results else None
    rows = []
    for r in results:
        q = r.qcrit
        value = str(q) + (" fC" if isinstance(q, qcrit.AboveRange) else "")
        if mark and q == low:
            value = f"**{value}** (least)"
        held = f"{q.lo_fc:.3f}" if isinstance(q, qcrit.Qcrit) else f"{q.qmax_fc:g}"
        rows.append([r.case.node, f"{r.case.level} (cell stores {r.case.bit})", r.case.hit, value, held,
                     qcrit.let_threshold(q), _sweep_text(r)])
    return rows


HEAD = ["node", "stored value", "hit", "Qcrit (fC)", "held at (fC)", "LET threshold (MeV cm2/mg)",
        "LET sweep: first upset"]


def _table(head: list[str], rows: list[list[str]]) -> list[str]:
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)] + ["| " + " | ".join(r) + " |" for r in rows]


def _by_corner(results):
    out: dict[str, list] = {}
    for r in results:
        out.setdefault(r.corner, []).append(r)
    return out


def _kit_figure(kit_results, corner: str):
    return next((r for r in kit_results if r.corner == corner and (r.case.node, r.case.level) == KIT_NODE), None)


def comparison(results, kit_results) -> list[list[str]]:
    rows = []
    for corner, rs in _by_corner(results).items():
        ours = qcrit.least(rs)
        k = _kit_figure(kit_results, corner)
        if k is None:
            rows.append([corner, f"{ours.qcrit} ({ours.case.label})", "not run", "-", "-"])
            continue
        if isinstance(ours.qcrit, qcrit.Qcrit) and isinstance(k.qcrit, qcrit.Qcrit):
            ratio = ours.qcrit.fc / k.qcrit.fc
            rows.append([corner, f"{ours.qcrit} ({ours.case.label})", str(k.qcrit), f"{ratio:.3f}",
                         "met" if ratio >= 1 else "missed"])
        else:
            rows.append([corner, f"{ours.qcrit} ({ours.case.label})", str(k.qcrit), "not a number", "-"])
    return rows


def render(prov: Provenance, bench, results, kit_results, checks: list[recheck.Recheck]) -> str:
    cell = bench.cell
    lines = [f"# Critical charge of {cell.name}: the charge-injection bench", "",
             f"Written by {prov.command} at commit {prov.commit} on {prov.date}; kit {kit.KIT}.",
             f"Netlist of {cell.name}: {prov.netlist}. Load on each output: one plx_inv_1, {prov.load}.", "",
             "## Method", "",
             f"- Every storage node ({', '.join(n for n, _ in cell.nodes)}) in each stored state: an n-hit (charge "
             f"out of the node) when it is high, a p-hit (charge into it) when it is low.",
             f"- The cell in use: wells tied as in a row (VNW to VDD, VPW to VSS), the write port held off "
             f"({cell.holding}), each output ({', '.join(cell.outputs)}) on the input of one plx_inv_1 (the gate "
             f"load of a transmission gate of the template). The stored state is set by `.ic` on the storage nodes "
             f"and released.",
             f"- The pulse: the course's double exponential (tau_alpha {pulse.TAU_ALPHA * 1e12:g} ps, tau_beta "
             f"{pulse.TAU_BETA * 1e12:g} ps) from {deck.T_INJECT_S * 1e9:g} ns; the charge a 0 V meter saw is "
             f"checked against the charge asked for in every transient (within {pulse.CHARGE_REL_TOL:.1%}).",
             f"- Judged {(deck.T_JUDGE_S - deck.T_INJECT_S) * 1e9:g} ns after the pulse starts: every storage node "
             f"low at most {0.5 - qcrit.LEVEL_MARGIN:.1f} VDD or high at least {0.5 + qcrit.LEVEL_MARGIN:.1f} VDD "
             f"(a level between is an error, not a pass); an upset is every storage node at its other level then.",
             f"- Qcrit: bisection on Qcoll from {qcrit.QMIN_FC:g} to {qcrit.QMAX_FC:g} fC at the bracket's geometric "
             f"mean, {qcrit.steps_for(qcrit.QMIN_FC, qcrit.QMAX_FC)} steps (the count that closes the bracket to "
             f"{qcrit.BRACKET_REL:.0%}), after a transient with no charge and one at {qcrit.QMIN_FC:g} fC, which "
             f"must both hold. Qcrit is the least charge seen to flip, \"held at\" the greatest seen to hold; a "
             f"node that holds at {qcrit.QMAX_FC:g} fC is \"> {qcrit.QMAX_FC:g}\", not a number.",
             f"- LET: Qcoll = 10.8 L LET at L = {qcrit.COLLECTION_DEPTH_UM * 1e3:g} nm (Course specification, "
             f"\"What we want first\": 18.144 fC at LET 80); LET threshold = Qcrit / (10.8 L). The sweep runs LET "
             f"{pulse.LET_SWEEP[0]:g} to {pulse.LET_SWEEP[-1]:g} in steps of "
             f"{pulse.LET_SWEEP[1] - pulse.LET_SWEEP[0]:g} and must agree with the bisection.", ""]
    for corner, rs in _by_corner(results).items():
        least = qcrit.least(rs)
        lines += [f"## {_corner_head(corner)}", ""] + _table(HEAD, _rows(rs, True)) + [
            "", f"Least Qcrit of {cell.name} at {corner}: {least.qcrit} fC ({ties(rs)}).", ""]
    lines += [f"## Against the kit's nearest storage cell, {KIT_DLHQ_1.name}", ""]
    if kit_results:
        lines += [f"The same bench on the kit's schematic (its CDL), GATE and D held low, its output Q on one "
                  f"plx_inv_1; the figure compared is qint high under an n-hit. The project's goal (not a gate): "
                  f"{cell.name}'s least Qcrit at least the kit latch's at both corners. (Toolchain recipes for "
                  f"SG13G2 on this machine, \"Measured on the spine's cells (second round)\": 15.6 fC typ and "
                  f"10.8 fC slow, with 2 fF on the kit cell's pins.)", ""]
        lines += _table(["corner", f"{cell.name} least Qcrit (fC)", f"{KIT_DLHQ_1.name} qint n-hit (fC)",
                         "ratio", "goal"], comparison(results, kit_results)) + [""]
        for corner, rs in _by_corner(kit_results).items():
            lines += [f"{KIT_DLHQ_1.name} at {corner}:", ""] + _table(HEAD, _rows(rs, True)) + [""]
    else:
        lines += ["Not run in this report (--no-kit).", ""]
    lines += ["## Independent re-simulation of the least node", "",
              f"A separate bench (its own deck): the state written through the write port, the pulse as a sampled "
              f"PWL current, {recheck.MAX_STEP_S * 1e12:g} ps steps, its own bisection from "
              f"{recheck.LO_FACTOR:g}x to {recheck.HI_FACTOR:g}x the bench's figure; limit "
              f"{recheck.REL_LIMIT:.0%}.", ""]
    lines += _table(["corner", "case", "bench (fC)", "independent (fC)", "difference", "verdict"],
                    [[c.corner, c.label, "-" if c.bench_fc is None else f"{c.bench_fc:.3f}",
                      f"{c.independent_fc:.3f}", f"{100 * c.difference:+.2f} %", "within" if c.ok else "PAST"]
                     for c in checks]) + [""]
    return "\n".join(lines)


def ties(results) -> str:
    """The cases that share the least Qcrit: "Q=1 n-hit, QB=1 n-hit"."""
    low = qcrit.least(results).qcrit
    return ", ".join(r.case.label for r in results if r.qcrit == low)


def plain(results, kit_results, checks) -> str:
    """The tables for a terminal."""
    out = []
    for rs in (results, kit_results):
        for corner, group in _by_corner(rs).items():
            out.append(f"{group[0].cell} at {corner}:  node, level, hit, Qcrit (fC), LET threshold, first upset")
            out += [f"  {r.case.node:8s} {r.case.level}  {r.case.hit}  {str(r.qcrit):>9s}  "
                    f"{qcrit.let_threshold(r.qcrit):>7s}  {_sweep_text(r)}" for r in group]
            out.append(f"  least: {qcrit.least(group).qcrit} fC ({ties(group)})")
    out += [f"independent re-simulation: {c}" for c in checks]
    return "\n".join(out)
