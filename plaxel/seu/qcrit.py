"""The charge-injection bench: the critical charge of every storage node of a storage cell, at each corner.

    python -m plaxel.seu.qcrit [--netlist N] [--load-netlist L | --gds-dir DIR] [--corner typ|slow ...]
                               [--no-kit] [--out reports/seu_plx_cfgbit.md | --no-report] [--run-dir D] [--workers N]

For every storage node, in each stored state: an n-hit when the node is high, a p-hit when it is low
(plaxel.seu.storage), on the netlist given (the schematic by default, or the Magic-extracted netlist), with the
circuit of plaxel.seu.deck. One ngspice process a case runs:
- the bisection on Qcoll from QMIN_FC to QMAX_FC: one transient with no charge and one at QMIN_FC, which must
  both hold (else CheckError: the cell flips with no charge, or at Qmin), one at QMAX_FC (holding there: the
  result is AboveRange, "> Qmax", never a number), then STEPS halvings of the bracket at its geometric mean
  (STEPS from the bracket: the least count whose bracket is within BRACKET_REL). Qcrit is the least charge seen
  to flip; the greatest seen to hold is kept beside it.
- the LET sweep (pulse.LET_SWEEP) at the collection depth COLLECTION_DEPTH_UM: upset or not at each LET; it must
  agree with the bisection (check_sweep).
Each transient is judged here from the levels ngspice printed: every storage node at T_JUDGE_S, low at most
(1/2 - LEVEL_MARGIN) VDD, high at least (1/2 + LEVEL_MARGIN) VDD; a level between is an error
(IntermediateLevel), and so is a state in which some nodes flipped and others did not. An upset is every node
at the other level at the end of the window (not a glitch). The charge the meter saw must be the one asked for
(pulse.CHARGE_REL_TOL). The bisection is replayed from those judgements and must take ngspice's path.
Cases run in a pool of os.cpu_count() threads, one ngspice process (one thread) each.
The kit's sg13g2_dlhq_1 runs on the kit's schematic with the same bench and the same load, for comparison.
Exit: 0 written; 1 the independent re-simulation (plaxel.seu.recheck) past its limit; 2 could not decide.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from plaxel import BUILD, REPO, CheckError, kit
from plaxel.corners import CORNERS, Corner
from plaxel.seu import deck, pulse
from plaxel.seu.netlist import Bench, prepare
from plaxel.seu.storage import Case
from plaxel.signoff import spice

QMIN_FC = 0.5                 # search range (fC): below any cell of the template, ...
QMAX_FC = 200.0               # ... and 11x the course's pulse at LET 80 (18.144 fC)
BRACKET_REL = 0.01            # the bracket is closed to 1 %: hi / lo <= 1.01
LEVEL_MARGIN = 0.3            # decided low <= 0.2 VDD, high >= 0.8 VDD
ZERO_CHARGE_FC = 1e-3         # the meter's charge when none is injected: at most this (fC)
# The course specification ("What we want first"): Qcoll is 18.144 fC for L = 21 nm at LET 80.
COLLECTION_DEPTH_UM = 0.021
SCHEMATICS = REPO / "schematics"


class IntermediateLevel(CheckError):
    """A storage node neither low nor high at the end of the window."""


class NotHolding(CheckError):
    """The cell does not keep its stored state with no charge, or flips at Qmin."""


@dataclass(frozen=True)
class Qcrit:
    """A bisected critical charge: lo_fc held, hi_fc flipped."""
    lo_fc: float
    hi_fc: float

    @property
    def fc(self) -> float:
        """The critical charge reported: the least charge seen to flip."""
        return self.hi_fc

    def __str__(self) -> str:
        return f"{self.hi_fc:.3f}"


@dataclass(frozen=True)
class AboveRange:
    """No flip up to Qmax: not a number."""
    qmax_fc: float

    def __str__(self) -> str:
        return f"> {self.qmax_fc:g}"


@dataclass(frozen=True)
class Result:
    cell: str
    corner: str
    case: Case
    qcrit: Qcrit | AboveRange
    sweep: tuple[tuple[float, float, bool], ...]     # (LET, Qcoll fC, upset)
    run_dir: Path

    @property
    def first_upset_let(self) -> float | None:
        return next((let for let, _, up in self.sweep if up), None)


def steps_for(qmin: float, qmax: float, rel: float = BRACKET_REL) -> int:
    """Halvings (geometric) of [qmin, qmax] that bring hi / lo to at most 1 + rel."""
    if not (0 < qmin < qmax) or rel <= 0:
        raise CheckError(f"bad search range {qmin}..{qmax} fC or bracket {rel}")
    return max(0, math.ceil(math.log2(math.log(qmax / qmin) / math.log1p(rel)) - 1e-9))   # 1e-9: rounding


def let_per_fc(length_um: float = COLLECTION_DEPTH_UM) -> float:
    """LET (MeV cm2/mg) per fC of Qcoll at the collection depth: 1 / (10.8 L)."""
    return 1.0 / pulse.qcoll_fc(length_um, 1.0)


def let_threshold(q: Qcrit | AboveRange, length_um: float = COLLECTION_DEPTH_UM) -> str:
    """Qcrit / (10.8 L) as text; "> ..." for a node that never flipped."""
    if isinstance(q, Qcrit):
        return f"{q.fc * let_per_fc(length_um):.1f}"
    return f"> {q.qmax_fc * let_per_fc(length_um):.0f}"


# ------------------------------------------------------------------ judging one transient

def judge(levels: list[float], expected: list[int], vdd: float, names: list[str]) -> bool:
    """True when every node flipped, False when every node held; CheckError otherwise."""
    low, high = (0.5 - LEVEL_MARGIN) * vdd, (0.5 + LEVEL_MARGIN) * vdd
    got = []
    for name, v in zip(names, levels, strict=True):
        if not math.isfinite(v):
            raise CheckError(f"{name}: level {v} is not a number")
        if low < v < high:
            raise IntermediateLevel(f"{name} at {v:.4g} V at the end of the window: neither low (<= {low:.3g} V) "
                                    f"nor high (>= {high:.3g} V)")
        got.append(1 if v >= high else 0)
    flipped = [g != e for g, e in zip(got, expected)]
    if all(flipped):
        return True
    if not any(flipped):
        return False
    raise CheckError("some storage nodes flipped and others did not: " +
                     ", ".join(f"{n} {e}->{g}" for n, e, g in zip(names, expected, got)))


@dataclass(frozen=True)
class Line:
    tag: str
    k: int
    q: float        # asked for (fC)
    q_in: float     # the meter's (fC)
    levels: tuple[float, ...]


_LINE = re.compile(rf"^{deck.MARK}({'|'.join(deck.TAGS)})\s+(.*)$")


def parse_lines(log: str, n_nodes: int) -> list[Line]:
    out = []
    for raw in log.splitlines():
        m = _LINE.match(raw.strip())
        if not m:
            continue
        words = m.group(2).split()
        try:
            values = [float(w) for w in words]
        except ValueError:
            raise CheckError(f"unparsed bench line: {raw.strip()!r}") from None
        if len(values) != 3 + n_nodes or values[0] != int(values[0]):
            raise CheckError(f"bench line with {len(values)} values, expected {3 + n_nodes}: {raw.strip()!r}")
        out.append(Line(m.group(1), int(values[0]), values[1], values[2], tuple(values[3:])))
    return out


def check_charge(line: Line) -> None:
    """The meter saw the charge asked for."""
    if line.q == 0:
        if abs(line.q_in) > ZERO_CHARGE_FC:
            raise CheckError(f"{line.q_in:.3g} fC injected where none was asked for")
        return
    try:
        pulse.check_charge(line.q_in, line.q)
    except CheckError as exc:
        raise CheckError(f"injected charge at {line.q:.6g} fC: {exc}") from None


def _same(a: float, b: float) -> bool:
    return math.isclose(a, b, rel_tol=1e-5, abs_tol=1e-9)   # ngspice prints 6 digits


def replay(lines: list[Line], verdict, qmin: float, qmax: float, steps: int) -> Qcrit | AboveRange:
    """The bisection replayed from the judged lines; CheckError where ngspice took another path or stopped."""
    lines = [ln for ln in lines if ln.tag == "STEP"]
    if not lines:
        raise CheckError("ngspice printed no bisection step")
    for k, ln in enumerate(lines):
        if ln.k != k:
            raise CheckError(f"bisection step {ln.k} where step {k} was expected")
        check_charge(ln)
    lo, hi = qmin, qmax
    for k, ln in enumerate(lines):
        q = {0: 0.0, 1: qmin, 2: qmax}.get(k, math.sqrt(lo * hi))
        if not _same(ln.q, q):
            raise CheckError(f"step {k}: ngspice ran {ln.q:.6g} fC, the replay asks for {q:.6g} fC")
        flipped = verdict(ln)
        if k == 0 and flipped:
            raise NotHolding("the cell flips with no charge: it does not hold its stored state")
        if k == 1 and flipped:
            raise NotHolding(f"the cell flips at Qmin = {qmin:g} fC")
        if k == 2 and not flipped:
            if len(lines) != 3:
                raise CheckError("ngspice went on bisecting after holding at Qmax")
            return AboveRange(qmax)
        if k > 2:
            lo, hi = (lo, q) if flipped else (q, hi)
    if len(lines) != 3 + steps:
        raise CheckError(f"{len(lines)} bisection steps, expected {3 + steps} (ngspice stopped early)")
    if hi / lo > 1 + BRACKET_REL + 1e-9:
        raise CheckError(f"bracket {lo:.6g}..{hi:.6g} fC not closed to {BRACKET_REL:.0%}")
    return Qcrit(lo, hi)


def check_sweep(q: Qcrit | AboveRange, sweep: tuple[tuple[float, float, bool], ...]) -> None:
    """The sweep agrees with the bisection: each charge below the greatest seen to hold holds, each at or above the
    least seen to flip flips, upsets are monotonic in LET, and the first upset's LET brackets Qcrit:
    Qcoll(LET before it) < Qcrit and Qcoll(first) > the greatest charge seen to hold."""
    if not sweep:
        raise CheckError("no LET sweep")
    lo, hi = (q.lo_fc, q.hi_fc) if isinstance(q, Qcrit) else (q.qmax_fc, math.inf)
    seen = False
    for let, qc, up in sweep:
        if seen and not up:
            raise CheckError(f"LET {let:g} holds after an upset at a lower LET: not monotonic")
        if up and not seen:
            prev = [c for l_, c, _ in sweep if l_ < let]
            if qc <= lo or (prev and max(prev) >= hi):
                raise CheckError(f"first upset at LET {let:g} ({qc:.4g} fC) does not bracket Qcrit "
                                 f"({lo:.4g}..{hi:.4g} fC)" if hi < math.inf else
                                 f"upset at LET {let:g} ({qc:.4g} fC) where the bisection held up to {lo:g} fC")
        seen = seen or up
        if up and qc <= lo:
            raise CheckError(f"LET {let:g} ({qc:.4g} fC) flips below the charge seen to hold ({lo:.4g} fC)")
        if not up and qc >= hi:
            raise CheckError(f"LET {let:g} ({qc:.4g} fC) holds at or above Qcrit ({hi:.4g} fC)")


def least(results: list[Result]) -> Result:
    """The result with the least critical charge; a number is less than any "> Qmax"."""
    if not results:
        raise CheckError("no results to take the least of")
    return min(results, key=lambda r: (0, r.qcrit.fc) if isinstance(r.qcrit, Qcrit) else (1, r.qcrit.qmax_fc))


# ------------------------------------------------------------------ running

def sweep_charges(length_um: float = COLLECTION_DEPTH_UM) -> list[tuple[float, float]]:
    return [(let, pulse.qcoll_fc(length_um, let)) for let in pulse.LET_SWEEP]


def run_charges(b: Bench, corner: Corner, case: Case, run_dir: Path, steps: int, charges: list[float],
                qmin: float = QMIN_FC, qmax: float = QMAX_FC) -> list[Line]:
    """One ngspice process for one case; its printed lines (errors, a wrong corner: CheckError)."""
    run_dir = Path(run_dir)
    text = deck.deck_text(b, corner, case, qmin, qmax, steps, charges)
    title = f"charge injection {b.cell.name} {case.label} {corner.name}"
    path = spice.write_deck(run_dir, title, text)
    log = run_dir / "deck.log"
    rc, out = kit.run([kit.tool("ngspice"), "-b", path.name], run_dir, log, f"ngspice on {path}",
                      spice.TIMEOUT_S, env=kit.kit_env())
    if rc != 0:
        raise CheckError(f"ngspice exit {rc} on {path} (log {log})")
    spice.check_corner(path, corner)
    try:
        spice.parse_measurements(out, [])
    except CheckError as exc:
        raise CheckError(f"{exc} (deck {path}, log {log})") from None
    return parse_lines(out, len(b.cell.nodes))


def verdicts(b: Bench, corner: Corner, case: Case):
    names = [n for n, _ in b.cell.nodes]
    levels = b.cell.levels(case.bit)
    expected = [levels[n] for n in names]
    return lambda ln: judge(list(ln.levels), expected, corner.vdd, names)


def run_case(b: Bench, corner: Corner, case: Case, run_dir: Path) -> Result:
    steps = steps_for(QMIN_FC, QMAX_FC)
    let_q = sweep_charges()
    lines = run_charges(b, corner, case, run_dir, steps, [q for _, q in let_q])
    verdict = verdicts(b, corner, case)
    where = f"{b.cell.name} {case.label} at {corner.name} ({run_dir})"
    try:
        q = replay(lines, verdict, QMIN_FC, QMAX_FC, steps)
        swept = [ln for ln in lines if ln.tag == "SWEEP"]
        if [ln.k for ln in swept] != list(range(len(let_q))):
            raise CheckError(f"{len(swept)} sweep lines, expected {len(let_q)}")
        sweep = []
        for ln, (let, qc) in zip(swept, let_q):
            if not _same(ln.q, qc):
                raise CheckError(f"LET {let:g}: ngspice ran {ln.q:.6g} fC, expected {qc:.6g} fC")
            check_charge(ln)
            sweep.append((let, qc, verdict(ln)))
        check_sweep(q, tuple(sweep))
    except CheckError as exc:
        raise type(exc)(f"{where}: {exc}") from None
    return Result(b.cell.name, corner.name, case, q, tuple(sweep), Path(run_dir))


def run_cell(b: Bench, corners: list[Corner], run_dir: Path, workers: int | None = None,
             cases: list[Case] | None = None) -> list[Result]:
    """Every case at every corner, in a pool (one ngspice thread a run); in corner, then case order."""
    cases = b.cell.cases() if cases is None else cases
    jobs = [(c, k) for c in corners for k in cases]
    n = max(1, min(len(jobs), workers or os.cpu_count() or 1))
    with ThreadPoolExecutor(max_workers=n) as pool:
        futs = [pool.submit(run_case, b, c, k, Path(run_dir) / b.cell.name / c.name / f"{k.node}_{k.bit}")
                for c, k in jobs]
        return [f.result() for f in futs]


# ------------------------------------------------------------------ command line

def extracted(gds_dir: Path, run_dir: Path) -> tuple[Path, Path]:
    """plx_cfgbit and plx_inv_1 extracted by Magic from gds_dir/<cell>.gds, wells as ports."""
    from plaxel.signoff import pex
    out = []
    for cell in ("plx_cfgbit", "plx_inv_1"):
        gds = Path(gds_dir) / f"{cell}.gds"
        out.append(Path(pex.extract(gds, cell, Path(run_dir) / "pex" / cell, well_ports=True)))
    return out[0], out[1]


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    ap = argparse.ArgumentParser(prog="python -m plaxel.seu.qcrit", description=__doc__.splitlines()[0])
    ap.add_argument("--netlist", type=Path, help="plx_cfgbit's netlist (default: its schematic)")
    ap.add_argument("--load-netlist", type=Path, help="plx_inv_1's netlist, the load (default: its schematic)")
    ap.add_argument("--gds-dir", type=Path, help="extract plx_cfgbit and plx_inv_1 from DIR/<cell>.gds with Magic")
    ap.add_argument("--corner", choices=list(CORNERS), action="append", help="default: every corner")
    ap.add_argument("--no-kit", action="store_true", help="leave out the kit's sg13g2_dlhq_1")
    ap.add_argument("--out", type=Path, default=REPO / "reports" / "seu_plx_cfgbit.md")
    ap.add_argument("--no-report", action="store_true", help="print the tables only")
    ap.add_argument("--run-dir", type=Path, default=BUILD / "runs" / "seu")
    ap.add_argument("--workers", type=int, default=None, help="parallel runs (default: os.cpu_count())")
    args = ap.parse_args(argv)
    from plaxel.cells import plx_cfgbit
    from plaxel.seu import recheck, report, storage
    try:
        if args.gds_dir and (args.netlist or args.load_netlist):
            raise CheckError("--gds-dir extracts both netlists: give it alone")
        if args.gds_dir:
            netlist, load = extracted(args.gds_dir, args.run_dir)
            from plaxel.report.paths import shown
            how = f"extracted by Magic from {shown(args.gds_dir)}/<cell>.gds, wells as ports"
        else:
            netlist = args.netlist or SCHEMATICS / "plx_cfgbit.cdl"
            load = args.load_netlist or SCHEMATICS / "plx_inv_1.cdl"
            how = ""
        corners = [CORNERS[c] for c in (args.corner or list(CORNERS))]
        bench = prepare(storage.from_intent(plx_cfgbit), netlist, load)
        kit_bench = None if args.no_kit else prepare(storage.KIT_DLHQ_1, storage.kit_cdl(), load)
        print(f"qcrit: {bench.cell.name} on {netlist}, {len(bench.cell.cases())} cases x {len(corners)} corners "
              f"(bisection {steps_for(QMIN_FC, QMAX_FC)} steps, LET sweep {len(pulse.LET_SWEEP)})", flush=True)
        results = run_cell(bench, corners, args.run_dir, args.workers)
        kit_results = [] if kit_bench is None else run_cell(kit_bench, corners, args.run_dir, args.workers)
        checks = recheck.check_all(plx_cfgbit, bench, results, corners, args.run_dir / "recheck", args.workers)
        text = report.render(report.Provenance.now(argv, netlist, load, how), bench, results, kit_results, checks)
    except CheckError as exc:
        print(f"qcrit could not decide: {exc}", file=sys.stderr)
        return 2
    print(report.plain(results, kit_results, checks))
    if not args.no_report:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(text)
        print(f"wrote {args.out}")
    bad = [c for c in checks if not c.ok]
    for c in bad:
        print(f"independent re-simulation past its limit: {c}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    # Run the package's module, not this __main__ copy: results are checked by type in plaxel.seu.recheck/report.
    from plaxel.seu.qcrit import main as package_main
    sys.exit(package_main())
