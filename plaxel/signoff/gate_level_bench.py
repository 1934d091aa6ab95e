"""The bench of the gate-level check (plaxel.signoff.gate_level) and what is read from its output: the Icarus
testbench that drives the netlist and the behavioural model side by side, the parser of its STEP lines, the
mismatches and the paths exercised. Nothing here runs a tool."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from plaxel import CheckError

WRITE_STEP_NS = 2.0        # configuration set, write enable high, low: each this long
VECTOR_NS = 5.0            # each data vector held this long before the outputs are read
MAX_STEPS = 1 << 16        # configurations x data vectors
MODEL_SUFFIX = "_model"


@dataclass(frozen=True)
class Roles:
    """What a block folder's config.mk states for the bench."""
    design: str
    write_enable: str
    config_ports: tuple[str, ...]
    model: Path

    @property
    def model_top(self) -> str:
        return self.design + MODEL_SUFFIX


# --- the bench ----------------------------------------------------------------------------------------------

@dataclass
class Ports:
    inputs: list[str]
    outputs: list[str]
    data: list[str]          # inputs but the write enable and the configuration ports


def bench_ports(netlist: Path, roles: Roles) -> Ports:
    """The netlist's ports, which the model must have too (same directions), split into roles."""
    from plaxel.signoff.logic import module_ports
    ins, outs = module_ports(netlist, roles.design)
    m_ins, m_outs = module_ports(roles.model, roles.model_top)
    if sorted(ins) != sorted(m_ins) or sorted(outs) != sorted(m_outs):
        raise CheckError(f"the netlist's ports (in {sorted(ins)}, out {sorted(outs)}) are not the model's "
                         f"(in {sorted(m_ins)}, out {sorted(m_outs)})")
    missing = [p for p in (roles.write_enable, *roles.config_ports) if p not in ins]
    if missing:
        raise CheckError(f"{missing} named in config.mk are no inputs of {roles.design}")
    if not outs:
        raise CheckError(f"{roles.design} has no output")
    data = [p for p in ins if p != roles.write_enable and p not in roles.config_ports]
    steps = 2 ** len(roles.config_ports) * 2 ** len(data)
    if steps > MAX_STEPS:
        raise CheckError(f"{steps} steps (configurations x data vectors) exceed {MAX_STEPS}")
    return Ports(ins, outs, data)


def bench(roles: Roles, ports: Ports) -> str:
    """The Icarus bench: netlist and model on the same inputs, one STEP line per configuration and data vector."""
    cfg, data = list(roles.config_ports), ports.data
    conns_n = ", ".join([f".{p}({p})" for p in ports.inputs] + [f".{p}(n_{p})" for p in ports.outputs])
    conns_m = ", ".join([f".{p}({p})" for p in ports.inputs] + [f".{p}(m_{p})" for p in ports.outputs])
    outs_n = ", ".join(f"n_{p}" for p in ports.outputs)
    outs_m = ", ".join(f"m_{p}" for p in ports.outputs)
    data_cat = "{" + ", ".join(reversed(data)) + "}" if data else "1'b0"      # data[i] is bit i of v
    lines = ["`timescale 1ns/1ps", "module plaxel_gate_level_tb;",
             *(f"  reg {p};" for p in ports.inputs),
             *(f"  wire n_{p}, m_{p};" for p in ports.outputs),
             f"  {roles.design} dut ({conns_n});",
             f"  {roles.model_top} ref ({conns_m});",
             "  integer k, v;",
             "  initial begin",
             *(f"    {p} = 1'b0;" for p in ports.inputs),
             f"    for (k = 0; k < {2 ** len(cfg)}; k = k + 1) begin",
             *(f"      {p} = 1'b0;" for p in data),
             f"      {{{', '.join(reversed(cfg))}}} = k;",
             f"      #{WRITE_STEP_NS} {roles.write_enable} = 1'b1;",
             f"      #{WRITE_STEP_NS} {roles.write_enable} = 1'b0;",
             f"      #{WRITE_STEP_NS};",
             f"      for (v = 0; v < {2 ** len(data)}; v = v + 1) begin",
             (f"        {data_cat} = v;" if data else ""),
             f"        #{VECTOR_NS};",
             f'        $display("STEP %0d %0d %b %b", k, v, {{{outs_n}}}, {{{outs_m}}});',
             "      end", "    end",
             '    $display("DONE");', "    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


# --- its output -------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Mismatch:
    config: int
    vector: int
    output: str
    netlist: str         # "0", "1", "x" or "z"
    model: str

    def text(self, roles: Roles, ports: Ports) -> str:
        return (f"configuration {_bits(roles.config_ports, self.config)}, data {_bits(ports.data, self.vector)}: "
                f"{self.output} netlist {self.netlist}, model {self.model}")


def _bits(names, value: int) -> str:
    return " ".join(f"{n}={(value >> i) & 1}" for i, n in enumerate(names)) or "none"


def parse_steps(text: str, ports: Ports, n_config: int) -> dict[tuple[int, int], tuple[str, str]]:
    """(configuration, vector) -> (netlist outputs, model outputs), one character an output in ports.outputs
    order; CheckError on a line not understood, a step twice or missing, or no DONE."""
    steps: dict[tuple[int, int], tuple[str, str]] = {}
    n_out = len(ports.outputs)
    done = False
    for line in text.splitlines():
        s = line.strip()
        if not s:
            continue
        if s == "DONE":
            done = True
            continue
        if re.fullmatch(r"\S+:\d+: \$finish called at \d+ \(\S+\)", s):
            continue
        m = re.fullmatch(r"STEP (\d+) (\d+) ([01xzXZ]+) ([01xzXZ]+)", s)
        if not m or len(m.group(3)) != n_out or len(m.group(4)) != n_out or done:
            raise CheckError(f"gate-level output line not understood: {s[:200]!r}")
        key = (int(m.group(1)), int(m.group(2)))
        if key in steps:
            raise CheckError(f"gate-level step {key} twice")
        steps[key] = (m.group(3).lower(), m.group(4).lower())
    want = {(k, v) for k in range(2 ** n_config) for v in range(2 ** len(ports.data))}
    if not done or set(steps) != want:
        raise CheckError(f"gate-level run stopped early: {len(steps)} of {len(want)} steps"
                         + ("" if done else ", no DONE"))
    return steps


def mismatches(steps: dict[tuple[int, int], tuple[str, str]], ports: Ports) -> list[Mismatch]:
    """Every output of every step where the model has no 0/1 or the netlist differs from it."""
    out = []
    for (k, v), (net, mod) in sorted(steps.items()):
        for name, n, m in zip(ports.outputs, net, mod):
            if m not in "01" or n != m:
                out.append(Mismatch(k, v, name, n, m))
    return out


def exercised(steps: dict[tuple[int, int], tuple[str, str]], ports: Ports) -> list[tuple[int, str, str]]:
    """(configuration, data input, output) where flipping the input changes the model's output for some vector."""
    out = set()
    for (k, v), (_, mod) in steps.items():
        for i, name in enumerate(ports.data):
            other = steps.get((k, v ^ (1 << i)))
            if other is None:
                continue
            for j, o in enumerate(ports.outputs):
                if mod[j] in "01" and other[1][j] in "01" and mod[j] != other[1][j]:
                    out.add((k, name, o))
    return sorted(out)
