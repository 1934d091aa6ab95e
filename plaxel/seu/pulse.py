"""The collected-charge pulse of the course specification ("The problem", "What we want first").

Physics (pure functions): Qcoll = 10.8 * L * LET and the double-exponential current
I(t) = Qcoll/(ta - tb) * (exp(-t/ta) - exp(-t/tb)), zero before t = 0.
ngspice text: one EXP current source that injects that pulse into a node, its reader, and the checks that
the lab 2 charge-injection bench and the tests apply to a source line and to a measured charge.
Bad input raises CheckError with a message saying which value is wrong.
"""
from __future__ import annotations

import math
import numbers
import re
from dataclasses import dataclass

import numpy as np

from plaxel import CheckError

# The course specification ("The problem"): the paper's time constants and charge factor.
TAU_ALPHA = 1.64e-10          # s, collection (fall) time constant
TAU_BETA = 5e-11              # s, track-establishment (rise) time constant
QCOLL_FC_PER_UM_LET = 10.8    # fC per (um * MeV*cm2/mg): Qcoll = 10.8 * L * LET
# The course specification: LET swept from 5 to 80 MeV*cm2/mg in steps of 5.
LET_SWEEP = tuple(float(5 * k) for k in range(1, 17))

# Tolerance on an injected or measured charge: the project's choice (the course specification states none);
# tight enough that a charge off by 1 % fails.
CHARGE_REL_TOL = 0.005

HITS = {"n": "current out of a high node (charge removed from the node)",
        "p": "current into a low node (charge added to the node)"}
_FC = 1e-15


def _number(what: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise CheckError(f"{what} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise CheckError(f"{what} must be finite, got {value}")
    return value


def _positive(what: str, value) -> float:
    value = _number(what, value)
    if value <= 0:
        raise CheckError(f"{what} must be greater than 0, got {value:g}")
    return value


# ------------------------------------------------------------------ physics

def qcoll_fc(length_um, let) -> float:
    """Collected charge in fC for a collection depth L in um at a LET in MeV*cm2/mg."""
    return QCOLL_FC_PER_UM_LET * _positive("collection length (um)", length_um) * _positive("LET (MeV*cm2/mg)", let)


def amplitude_a(qcoll_fc) -> float:
    """Qcoll/(ta - tb) in A, the factor in front of the two exponentials."""
    return _positive("Qcoll (fC)", qcoll_fc) * _FC / (TAU_ALPHA - TAU_BETA)


def current(t_s, qcoll_fc):
    """The pulse current in A at time(s) t_s (s, scalar or array), zero before t = 0."""
    amp = amplitude_a(qcoll_fc)
    try:
        t = np.asarray(t_s, dtype=float)
    except (TypeError, ValueError):
        raise CheckError(f"time must be a number or an array of numbers, got {t_s!r}") from None
    if not np.all(np.isfinite(t)):
        raise CheckError("time must be finite")
    tt = np.maximum(t, 0.0)
    i = np.where(t > 0, amp * (np.exp(-tt / TAU_ALPHA) - np.exp(-tt / TAU_BETA)), 0.0)
    return float(i) if i.ndim == 0 else i


def expected_charge_fc(hit: str, qcoll_fc) -> float:
    """Signed charge (fC) that a hit puts into its node: -Qcoll for an n-hit, +Qcoll for a p-hit."""
    q = _positive("Qcoll (fC)", qcoll_fc)
    if hit not in HITS:
        raise CheckError(f"hit must be 'n' ({HITS['n']}) or 'p' ({HITS['p']}), got {hit!r}")
    return -q if hit == "n" else q


def check_charge(measured_fc, expected_fc, rel_tol: float = CHARGE_REL_TOL) -> float:
    """Relative error of a signed charge against the expected one; CheckError past rel_tol or of the wrong sign."""
    m = _number("measured charge (fC)", measured_fc)
    e = _number("expected charge (fC)", expected_fc)
    if e == 0:
        raise CheckError("expected charge is 0: nothing to compare with")
    if m == 0 or (m > 0) != (e > 0):
        raise CheckError(f"charge {m:.6g} fC has the wrong sign: expected {e:.6g} fC")
    err = abs(m - e) / abs(e)
    if err > rel_tol:
        raise CheckError(f"charge {m:.6g} fC is {100 * err:.3g} % off {e:.6g} fC (limit {100 * rel_tol:g} %)")
    return err


# ------------------------------------------------------------------ ngspice source text

_NAME = re.compile(r"[A-Za-z0-9_]+")
_NODE = re.compile(r"[A-Za-z0-9_][A-Za-z0-9_.:#/\[\]<>]*")
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_SOURCE = re.compile(rf"^\s*(I\S*)\s+(\S+)\s+(\S+)\s+EXP\s*\(\s*((?:{_NUM}\s+){{5}}{_NUM})\s*\)\s*$", re.I)


def source(name: str, node: str, qcoll_fc, hit: str, delay_s, ref: str = "0") -> str:
    """One ngspice line `I<name> n+ n- EXP(0 A td tau_beta td tau_alpha)`, A = Qcoll/(ta - tb).

    ngspice drives a current source's positive current from n+ through the source to n-: an n-hit takes it
    out of `node` into `ref`, a p-hit drives it from `ref` into `node`. td must be above 0 (with td = 0
    ngspice's EXP gives the wrong charge: the toolchain notes, section ngspice)."""
    if not isinstance(name, str) or not _NAME.fullmatch(name):
        raise CheckError(f"source name must be letters, digits and '_', got {name!r}")
    for what, n in (("node", node), ("reference node", ref)):
        if not isinstance(n, str) or not _NODE.fullmatch(n):
            raise CheckError(f"{what} is not an ngspice node name: {n!r}")
    if node == ref:
        raise CheckError(f"node and reference node are the same: {node!r}")
    expected_charge_fc(hit, qcoll_fc)          # checks hit and Qcoll
    delay = _positive("delay (s)", delay_s)
    plus, minus = (node, ref) if hit == "n" else (ref, node)
    return (f"I{name} {plus} {minus} EXP(0 {amplitude_a(qcoll_fc):.12g} "
            f"{delay:.12g} {TAU_BETA:.12g} {delay:.12g} {TAU_ALPHA:.12g})")


@dataclass(frozen=True)
class ExpSource:
    """An ngspice `I... n+ n- EXP(v1 v2 td1 tau1 td2 tau2)` line."""
    name: str
    plus: str
    minus: str
    v1: float
    v2: float
    td1: float
    tau1: float
    td2: float
    tau2: float

    def charge_into_fc(self, node: str) -> float:
        """Signed charge (fC) the whole pulse drives into `node` (v1 = 0 and td1 = td2 > 0 only)."""
        if self.v1 != 0 or self.td1 != self.td2 or self.td1 <= 0 or self.tau1 <= 0 or self.tau2 <= 0:
            raise CheckError(f"{self.name}: not a double-exponential pulse with v1 = 0 and td1 = td2 > 0")
        q = self.v2 * (self.tau2 - self.tau1) / _FC
        if node == self.minus:
            return q
        if node == self.plus:
            return -q
        raise CheckError(f"{self.name} does not connect to node {node!r}")


def read_source(line: str) -> ExpSource:
    """An EXP current-source line read back; CheckError on any other line."""
    m = _SOURCE.match(line) if isinstance(line, str) else None
    if not m:
        raise CheckError(f"not an ngspice EXP current source with six plain numbers: {line!r}")
    return ExpSource(m.group(1), m.group(2), m.group(3), *(float(x) for x in m.group(4).split()))


def check_source(line: str, node: str, hit: str, qcoll_fc, rel_tol: float = CHARGE_REL_TOL) -> float:
    """A source line judged for a hit on `node`: the course's time constants in their places (rise tau_beta,
    fall tau_alpha) and the signed charge into the node; returns the relative charge error."""
    src = read_source(line)
    expected = expected_charge_fc(hit, qcoll_fc)
    if not (math.isclose(src.tau1, TAU_BETA, rel_tol=1e-9) and math.isclose(src.tau2, TAU_ALPHA, rel_tol=1e-9)):
        raise CheckError(f"{src.name}: rise/fall time constants {src.tau1:g}/{src.tau2:g} s, expected "
                         f"tau_beta {TAU_BETA:g} / tau_alpha {TAU_ALPHA:g} s")
    try:
        return check_charge(src.charge_into_fc(node), expected, rel_tol)
    except CheckError as exc:
        raise CheckError(f"{src.name} as a {hit}-hit on {node}: {exc}") from None
