"""Independent re-simulation of the charge-injection bench's least critical charge at one corner.

Written apart from the bench (plaxel.seu.deck and the bisection of plaxel.seu.qcrit): no .ic, no EXP source, no
control loop, its own margins and time step.
- The stored state is written through the write port, as the array's drivers do: the enable (LATCH["enable"])
  high from W_ON_S to W_OFF_S with the data pin at the bit and each complement pin (COMPLEMENTS) at its inverse,
  then the enable low, the data left where it was. The state is checked just before the hit.
- The hit is a PWL current sampled from plaxel.seu.pulse.current every PWL_STEP_S from T_HIT_S, scaled so that
  its trapezoid integral is the charge asked for (the scale must be within SCALE_TOL of 1): out of the node into
  ground (n-hit) or from ground into the node (p-hit).
- One ngspice process a transient, max step MAX_STEP_S; the levels are read by `.meas FIND AT` T_JUDGE_S and
  each storage node must lie within DECIDED of a rail (else CheckError).
- A linear bisection from LO_FACTOR to HI_FACTOR times the bench's Qcrit, to BRACKET_REL of it: the low end
  must hold and the high end flip (a figure off by more than 10 %, a factor of 2 among them, fails there).
It passes when the independent critical charge (its bracket's middle) is within REL_LIMIT of the bench's.
"""
from __future__ import annotations

import math
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from plaxel import CheckError
from plaxel.corners import Corner
from plaxel.seu import pulse
from plaxel.signoff import spice

REL_LIMIT = 0.05              # 5 %: issue 6, section 3
W_ON_S, W_OFF_S = 0.05e-9, 0.45e-9
EDGE_S = 20e-12
T_HIT_S = 0.6e-9
T_JUDGE_S = T_HIT_S + 2.5e-9  # 15 tau_alpha after the hit starts
T_CHECK_S = T_HIT_S - 0.1e-9  # the written state, read before the hit
MAX_STEP_S = 2e-12
PWL_STEP_S = 2e-12
PWL_SPAN_S = 2.5e-9           # 15 tau_alpha: the tail left is below 1e-6 of the charge
SCALE_TOL = 1e-3
DECIDED = 0.1                 # a level within 10 % of VDD of a rail
LO_FACTOR, HI_FACTOR = 0.9, 1.1
BRACKET_REL = 0.0025


@dataclass(frozen=True)
class Recheck:
    corner: str
    label: str                 # node, level and hit
    bench_fc: float | None     # None: the bench found no flip up to qmax
    lo_fc: float
    hi_fc: float

    @property
    def independent_fc(self) -> float:
        return (self.lo_fc + self.hi_fc) / 2

    @property
    def difference(self) -> float:
        """(independent - bench) / bench; 0 for a node that held at qmax in both benches."""
        return 0.0 if self.bench_fc is None else (self.independent_fc - self.bench_fc) / self.bench_fc

    @property
    def ok(self) -> bool:
        return abs(self.difference) <= REL_LIMIT

    def __str__(self) -> str:
        if self.bench_fc is None:
            return f"{self.corner} {self.label}: held at {self.lo_fc:g} fC in both benches"
        return (f"{self.corner} {self.label}: bench {self.bench_fc:.3f} fC, independent {self.independent_fc:.3f} "
                f"fC ({100 * self.difference:+.2f} %, limit {100 * REL_LIMIT:g} %)")


def pwl(node: str, hit: str, q_fc: float) -> str:
    """The hit as a PWL current source from the sampled course pulse, scaled to q_fc exactly."""
    t = np.arange(0.0, PWL_SPAN_S + PWL_STEP_S / 2, PWL_STEP_S)
    i = pulse.current(t, q_fc)
    area = float(np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2)
    scale = q_fc * 1e-15 / area
    if abs(scale - 1) > SCALE_TOL:
        raise CheckError(f"the sampled pulse holds {area * 1e15:.6g} fC for {q_fc:.6g} fC")
    pairs = " ".join(f"{T_HIT_S + tt:.6e} {ii * scale:.6e}" for tt, ii in zip(t, i))
    a, b = (node, "0") if hit == "n" else ("0", node)
    return f"Ihit_pwl {a} {b} PWL(0 0 {pairs})"


def _ramp(level_v: float) -> str:
    return (f"PWL(0 0 {W_ON_S:.4e} 0 {W_ON_S + EDGE_S:.4e} {level_v:g} {W_OFF_S:.4e} {level_v:g} "
            f"{W_OFF_S + EDGE_S:.4e} 0)")


def _deck(mod, b, corner: Corner, node: str, bit: int, hit: str, q_fc: float | None) -> str:
    vdd = corner.vdd
    data = mod.LATCH["data_in"]
    pins = {mod.LATCH["enable"]: None, data: bit} | {p: 1 - bit for p, of in mod.COMPLEMENTS.items() if of == data}
    wires = {"VDD": "vdd", "VSS": "0"}
    body = [spice.corner_lines(corner).rstrip(), b.dut.text.rstrip(), b.load.text.rstrip(), f"Vdd vdd 0 {vdd:g}"]
    for p, level in pins.items():
        wires[p] = f"w_{p.lower()}"
        body.append(f"Vw_{p.lower()} w_{p.lower()} 0 " + (_ramp(vdd) if level is None else f"{level * vdd:g}"))
    for p in b.dut.ports:
        if p not in wires and p.upper() not in ("VNW", "VPW") and p not in mod.FUNCTIONS \
                and p not in b.ports.values():
            raise CheckError(f"{b.dut.name}: port {p} is no part of the write port, an output or a storage node")
        wires.setdefault(p, {"VNW": "vdd", "VPW": "0"}.get(p.upper(), f"w_{p.lower()}"))
    body.append(b.dut.instance("cell", wires))
    for o in mod.FUNCTIONS:
        body.append(b.load.instance(f"ld_{o.lower()}", {"A": wires[o], "Y": f"ld_{o.lower()}", "VDD": "vdd",
                                                        "VSS": "0"}))
    if q_fc is not None:
        body.append(pwl(wires[b.ports[node]], hit, q_fc))
    body.append(f".tran 1p {T_JUDGE_S + 50e-12:.4e} 0 {MAX_STEP_S:g}")
    for k, (n, _) in enumerate(b.cell.nodes):
        w = wires[b.ports[n]]
        body += [f".meas tran w{k} FIND v({w}) AT={T_CHECK_S:.4e}", f".meas tran e{k} FIND v({w}) AT={T_JUDGE_S:.4e}"]
    return "\n".join(body)


def _state(values: list[float], vdd: float, what: str) -> list[int]:
    out = []
    for v in values:
        if v <= DECIDED * vdd:
            out.append(0)
        elif v >= (1 - DECIDED) * vdd:
            out.append(1)
        else:
            raise CheckError(f"{what}: a storage node at {v:.4g} V, not within {DECIDED:.0%} of VDD of a rail")
    return out


def flips(mod, b, corner: Corner, node: str, bit: int, hit: str, q_fc: float, run_dir: Path) -> bool:
    """One transient: the state written through the port, then the hit; True when every storage node flipped."""
    names = [n for n, _ in b.cell.nodes]
    got = spice.run_deck(run_dir, f"independent charge injection {node} {q_fc:.6g} fC",
                         _deck(mod, b, corner, node, bit, hit, q_fc),
                         [f"w{k}" for k in range(len(names))] + [f"e{k}" for k in range(len(names))], corner=corner)
    want = [b.cell.levels(bit)[n] for n in names]
    written = _state([got[f"w{k}"] for k in range(len(names))], corner.vdd, f"written state at {q_fc:.6g} fC")
    if written != want:
        raise CheckError(f"the write through the port left {dict(zip(names, written))}, expected "
                         f"{dict(zip(names, want))}")
    end = _state([got[f"e{k}"] for k in range(len(names))], corner.vdd, f"end of the window at {q_fc:.6g} fC")
    if all(e != w for e, w in zip(end, want)):
        return True
    if end == want:
        return False
    raise CheckError(f"some storage nodes flipped and others did not at {q_fc:.6g} fC")


def check(mod, b, result, corner: Corner, run_dir: Path) -> Recheck:
    """The bench's result re-simulated independently (see the module's docstring)."""
    case = result.case
    run_dir = Path(run_dir)
    args = (mod, b, corner, case.node, case.bit, case.hit)
    fc = getattr(result.qcrit, "fc", None)
    if fc is None:                                      # "> Qmax": the independent bench must hold there too
        qmax = result.qcrit.qmax_fc
        if flips(*args, qmax, run_dir / "qmax"):
            raise CheckError(f"{corner.name} {case.label}: the bench held up to {qmax:g} fC, the independent "
                             f"bench flips there")
        return Recheck(corner.name, case.label, None, qmax, qmax)
    lo, hi = LO_FACTOR * fc, HI_FACTOR * fc
    with ThreadPoolExecutor(max_workers=min(2, os.cpu_count() or 1)) as pool:    # the two ends at once
        ends = list(pool.map(lambda q_d: flips(*args, *q_d), [(lo, run_dir / "lo"), (hi, run_dir / "hi")]))
    if ends[0]:
        raise CheckError(f"{corner.name} {case.label}: flips at {lo:.4g} fC, {LO_FACTOR}x the bench's Qcrit")
    if not ends[1]:
        raise CheckError(f"{corner.name} {case.label}: holds at {hi:.4g} fC, {HI_FACTOR}x the bench's Qcrit")
    n = math.ceil(math.log2((hi - lo) / (BRACKET_REL * fc)))
    for k in range(n):
        mid = (lo + hi) / 2
        lo, hi = (lo, mid) if flips(*args, mid, run_dir / f"step{k}") else (mid, hi)
    return Recheck(corner.name, case.label, fc, lo, hi)


def check_all(mod, b, results: list, corners: list[Corner], run_dir: Path, workers: int | None = None) -> list[Recheck]:
    """The least result of each corner re-simulated, the corners in parallel (each runs its two ends at once)."""
    from plaxel.seu.qcrit import least
    picks = [(c, least([r for r in results if r.corner == c.name])) for c in corners]
    n = max(1, min(len(picks), (workers or os.cpu_count() or 1) // 2 or 1))
    with ThreadPoolExecutor(max_workers=n) as pool:
        futs = [pool.submit(check, mod, b, r, c, Path(run_dir) / c.name) for c, r in picks]
        return [f.result() for f in futs]
