"""The charge-injection bench's deck: the cell in use, its stored state set by .ic and released, one hit.

Circuit (circuit_text):
- the kit's corner (plaxel.signoff.spice.corner_lines), a supply source Vdd at the corner's VDD, VSS on ground;
- the cell's subcircuit (plaxel.seu.netlist.Bench), its wells tied as in a row (VNW to VDD, VPW to VSS), its
  held inputs on sources at their levels (the write port off), each output on the input of one load cell whose
  own output is left open;
- `.ic` on every storage node at its level in the stored state: ngspice solves the operating point with them and
  releases them for the transient;
- the hit: the course's pulse (plaxel.seu.pulse.source) through a 0 V meter, out of the node into ground (n-hit)
  or from VDD into the node (p-hit), starting at T_INJECT_S.
Control (control_text): one ngspice process runs one case, the bisection (the pulse's amplitude changed by
`alter` before each transient) and then a list of charges (the LET sweep). After each transient it prints one
line: its tag, the step, the charge asked for (fC), the charge the meter saw (fC) and every storage node's level
at T_JUDGE_S. ngspice only steers the bisection (the hit node past VDD/2); plaxel.seu.qcrit judges every line
again with its margins and replays the bisection.
"""
from __future__ import annotations

from plaxel import CheckError
from plaxel.corners import Corner
from plaxel.seu import pulse
from plaxel.seu.netlist import Bench
from plaxel.seu.storage import Case
from plaxel.signoff import spice

T_INJECT_S = 0.2e-9          # the pulse starts (the toolchain notes' method)
T_JUDGE_S = 3.2e-9           # levels judged 3 ns later: 18 tau_alpha, the pulse's charge is in
T_STOP_S = 3.25e-9           # past T_JUDGE_S, so that a FIND AT it lies inside the run
T_STEP_S = 1e-12
T_MAX_STEP_S = 5e-12         # under the 10 ps the toolchain notes ask for during the pulse
TAGS = ("STEP", "SWEEP")     # bisection lines, list lines
MARK = "QCRIT_"
_RESERVED = {"0", "vdd", "hit_m"}


def net(port: str) -> str:
    """The deck's net for a port of the cell."""
    up = port.upper()
    if up in ("VDD", "VNW"):
        return "vdd"
    if up in ("VSS", "VPW"):
        return "0"
    return port.lower()


def load_net(out: str) -> str:
    return f"load_{out.lower()}"


def node_nets(b: Bench) -> list[str]:
    """The deck's nets of the storage nodes, in the cell's order."""
    return [net(b.ports[n]) for n, _ in b.cell.nodes]


def _dut_nets(b: Bench) -> dict[str, str]:
    nets = {p: net(p) for p in b.dut.ports}
    inner = [n for p, n in nets.items() if p.upper() not in ("VDD", "VSS", *spice.WELL_TIES)]
    taken = inner + [load_net(o) for o in b.cell.outputs]
    if len(set(taken)) != len(taken) or set(taken) & _RESERVED:
        raise CheckError(f"{b.dut.name}: ports {b.dut.ports} do not give distinct deck nets")
    return nets


def hit_lines(node_net: str, hit: str) -> list[str]:
    """The pulse source (1 fC until altered) and its 0 V meter Vhitm, whose current is the hit's current."""
    if hit == "n":
        return [f"Vhitm {node_net} hit_m 0", pulse.source("hit", "hit_m", 1.0, "n", T_INJECT_S, ref="0")]
    if hit == "p":
        return [f"Vhitm hit_m {node_net} 0", pulse.source("hit", "hit_m", 1.0, "p", T_INJECT_S, ref="vdd")]
    raise CheckError(f"hit must be 'n' or 'p', got {hit!r}")


def circuit_text(b: Bench, corner: Corner, case: Case) -> str:
    vdd = corner.vdd
    nets = _dut_nets(b)
    lines = [spice.corner_lines(corner).rstrip(), b.dut.text.rstrip(), b.load.text.rstrip(), f"Vdd vdd 0 {vdd:g}"]
    lines += [f"Vin_{p.lower()} {net(p)} 0 {level * vdd:g}" for p, level in b.cell.held]
    lines.append(b.dut.instance("dut", nets))
    lines += [b.load.instance(load_net(o), {"A": net(o), "Y": load_net(o), "VDD": "vdd", "VSS": "0"})
              for o in b.cell.outputs]
    levels = b.cell.levels(case.bit)
    lines.append(".ic " + " ".join(f"v({net(b.ports[n])})={levels[n] * vdd:g}" for n, _ in b.cell.nodes))
    lines += hit_lines(net(b.ports[case.node]), case.hit)
    return "\n".join(lines) + "\n"


def _transient(b: Bench, counter: str, tag: str) -> list[str]:
    """Lines of one transient at the charge bq_q (fC), and its printed line."""
    src = pulse.read_source(hit_lines("n0", "n")[1])
    nodes = node_nets(b)
    lines = [f"let bq_amp = bq_q * 1e-15 / ({pulse.TAU_ALPHA:.12g} - {pulse.TAU_BETA:.12g})",
             f"alter @ihit[exp] = [ 0 $&bq_amp {src.td1:.12g} {src.tau1:.12g} {src.td2:.12g} {src.tau2:.12g} ]",
             f"tran {T_STEP_S:g} {T_STOP_S:g} 0 {T_MAX_STEP_S:g}",
             f"meas tran bq_qm integ i(Vhitm) from=0 to={T_JUDGE_S:g}",
             "let bq_qin = bq_qm * 1e15"]
    lines += [f"meas tran bq_s{k} find v({n}) at={T_JUDGE_S:g}" for k, n in enumerate(nodes)]
    values = " ".join(f"$&bq_s{k}" for k in range(len(nodes)))
    lines.append(f"echo {MARK}{tag} $&{counter} $&bq_q $&bq_qin {values}")
    return lines


def control_text(b: Bench, corner: Corner, case: Case, qmin: float, qmax: float, steps: int,
                 charges: list[float]) -> str:
    """The bisection from qmin to qmax (fC) in `steps` halvings of the bracket, each at the geometric mean of
    its ends, after a transient with no charge, one at qmin and one at qmax; then one transient per charge of
    `charges` (fC). With steps = 0 only the list runs."""
    k = [n for n, _ in b.cell.nodes].index(case.node)
    flip = f"bq_s{k} {'lt' if case.level == 1 else 'gt'} {corner.vdd / 2:g}"
    # Every vector that lives across transients is made before the first one, in ngspice's constant plot: a
    # vector first made after a `tran` lives in that run's plot and is gone when the next run starts its own.
    c = [".control", "set noaskquit", f"let bq_lo = {qmin:.12g}", f"let bq_hi = {qmax:.12g}", "let bq_k = 0",
         "let bq_j = 0", "let bq_q = 0", "let bq_amp = 0"]
    if charges:
        c.append("compose bq_list values " + " ".join(f"{q:.12g}" for q in charges))
    if steps:
        c += [f"while bq_k lt {3 + steps}",
              "if bq_k eq 0", "let bq_q = 0", "end",
              "if bq_k eq 1", "let bq_q = bq_lo", "end",
              "if bq_k eq 2", "let bq_q = bq_hi", "end",
              "if bq_k gt 2", "let bq_q = sqrt(bq_lo * bq_hi)", "end"]
        c += _transient(b, "bq_k", "STEP")
        c += [f"let bq_fl = {flip}",
              "if bq_k lt 2", "if bq_fl", "quit", "end", "end",           # flips with no charge or at qmin
              "if bq_k eq 2", "if bq_fl eq 0", "break", "end", "end",     # holds at qmax
              "if bq_k gt 2", "if bq_fl", "let bq_hi = bq_q", "else", "let bq_lo = bq_q", "end", "end",
              "let bq_k = bq_k + 1", "end"]
    if charges:
        c += ["while bq_j lt length(bq_list)", "let bq_q = bq_list[bq_j]"]
        c += _transient(b, "bq_j", "SWEEP")
        c += ["let bq_j = bq_j + 1", "end"]
    c += ["quit", ".endc"]
    return "\n".join(c) + "\n"


def deck_text(b: Bench, corner: Corner, case: Case, qmin: float, qmax: float, steps: int,
              charges: list[float]) -> str:
    if steps < 0 or (not steps and not charges):
        raise CheckError("a deck runs a bisection, a list of charges or both")
    if steps and not 0 < qmin < qmax:
        raise CheckError(f"the search range must be 0 < Qmin < Qmax, got {qmin} and {qmax} fC")
    if any(q <= 0 for q in charges):
        raise CheckError(f"charges must be above 0 fC, got {charges}")
    return circuit_text(b, corner, case) + control_text(b, corner, case, qmin, qmax, steps, charges)
