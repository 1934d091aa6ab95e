"""Readers of a routed block's files: its structural Verilog netlist (OpenROAD's write_verilog) and its SPEF
(the flow's OpenRCX extraction). Each raises CheckError on a missing file or a line it does not understand."""
from __future__ import annotations

import heapq
import re
from dataclasses import dataclass, field
from pathlib import Path

from plaxel import CheckError

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# --- the routed netlist ---------------------------------------------------------------------------------

@dataclass
class Netlist:
    top: str
    inputs: list[str]
    outputs: list[str]
    instances: dict[str, tuple[str, dict[str, str]]]     # name -> (master, pin -> net)


def _unescape(name: str) -> str:
    name = name.strip()
    return name[1:] if name.startswith("\\") else name


def read_verilog(path: Path) -> Netlist:
    """A flat structural Verilog netlist (OpenROAD's write_verilog): ports and named-pin instances."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise CheckError(f"routed netlist missing or empty: {path}")
    text = re.sub(r"//[^\n]*", "", path.read_text(errors="replace"))
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    mods = re.findall(r"\bmodule\s+(\S+?)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if len(mods) != 1:
        raise CheckError(f"{path}: expected one module, found {len(mods)}")
    top, _, body = mods[0]
    inputs, outputs, insts = [], [], {}
    for stmt in body.split(";"):
        s = " ".join(stmt.split())
        if not s:
            continue
        word = s.split()[0]
        if word in ("input", "output", "wire", "inout"):
            if "[" in s:
                raise CheckError(f"{path}: bus declaration not read: {s[:120]!r}")
            names = [_unescape(n) for n in s[len(word):].split(",") if n.strip()]
            if word == "input":
                inputs += names
            elif word == "output":
                outputs += names
            elif word == "inout":
                raise CheckError(f"{path}: inout port not read: {s[:120]!r}")
            continue
        if word == "assign":
            raise CheckError(f"{path}: assign statement not read: {s[:120]!r}")
        m = re.fullmatch(r"(\S+) (\S+) \((.*)\)", s)
        if not m:
            raise CheckError(f"{path}: statement not understood: {s[:120]!r}")
        master, name, conns = m.group(1), _unescape(m.group(2)), m.group(3)
        pins = {}
        for c in (x.strip() for x in conns.split(",") if x.strip()):
            pm = re.fullmatch(r"\.(\w+)\s*\(\s*(\S*?)\s*\)", c)
            if not pm:
                raise CheckError(f"{path}: connection of {name} not understood: {c!r}")
            if pm.group(2):
                pins[pm.group(1)] = _unescape(pm.group(2))
        if name in insts:
            raise CheckError(f"{path}: instance {name} twice")
        insts[name] = (master, pins)
    if not inputs or not outputs or not insts:
        raise CheckError(f"{path}: module {top} lacks inputs, outputs or instances")
    return Netlist(top, inputs, outputs, insts)


# --- SPEF ---------------------------------------------------------------------------------------------

_UNITS = {"": 1.0, "K": 1e3, "M": 1e-3, "U": 1e-6, "N": 1e-9, "P": 1e-12, "F": 1e-15}


@dataclass
class SpefNet:
    name: str
    total_f: float                                  # *D_NET total capacitance, farad
    ground_f: float                                 # sum of ground capacitors
    coupling_f: float                               # sum of coupling capacitors (counted whole in this net)
    conns: dict[str, str] = field(default_factory=dict)     # "inst:pin" or port -> direction I/O/B
    res: list[tuple[str, str, float]] = field(default_factory=list)   # (node, node, ohm)
    caps: list[tuple[str, float]] = field(default_factory=list)       # (node of this net, farad), coupling too

    def path_r(self, a: str, b: str) -> float:
        """Resistance of the least-resistance resistor path from node a to node b (0 when a is b)."""
        if a == b:
            return 0.0
        adj: dict[str, list[tuple[str, float]]] = {}
        for x, y, r in self.res:
            adj.setdefault(x, []).append((y, r))
            adj.setdefault(y, []).append((x, r))
        best = {a: 0.0}
        heap = [(0.0, a)]
        while heap:
            d, n = heapq.heappop(heap)
            if n == b:
                return d
            if d > best.get(n, float("inf")):
                continue
            for m, r in adj.get(n, []):
                if d + r < best.get(m, float("inf")):
                    best[m] = d + r
                    heapq.heappush(heap, (d + r, m))
        raise CheckError(f"SPEF net {self.name}: no resistor path from {a} to {b}")


def read_spef(path: Path) -> dict[str, SpefNet]:
    """The nets of a SPEF (names through its name map), each with capacitances, connections and resistors;
    CheckError on a missing file, an unknown unit, a line not understood or a total that is not its parts."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise CheckError(f"SPEF missing or empty: {path}")
    text = path.read_text(errors="replace")
    units = {}
    for key in ("C_UNIT", "R_UNIT"):
        m = re.search(rf"^\*{key} ({_NUM}) ([A-Z]*)(F|OHM)\s*$", text, re.M)
        if not m or m.group(2) not in _UNITS:
            raise CheckError(f"{path}: *{key} missing or not understood")
        units[key] = float(m.group(1)) * _UNITS[m.group(2)]
    c_unit, r_unit = units["C_UNIT"], units["R_UNIT"]
    names: dict[str, str] = {}
    nm = re.search(r"^\*NAME_MAP\s*\n(.*?)(?=^\*[A-Z_]+\s*$|^\*D_NET)", text, re.M | re.S)
    if nm:
        for line in nm.group(1).splitlines():
            if not line.strip():
                continue
            m = re.fullmatch(r"(\*\d+) (\S+)", line.strip())
            if not m:
                raise CheckError(f"{path}: name map line not understood: {line!r}")
            names[m.group(1)] = _unescape(m.group(2).replace("\\", ""))

    def node(tok: str) -> str:
        head, sep, pin = tok.partition(":")
        return names.get(head, head) + (sep + pin if sep else "")

    def own(net: SpefNet, a: str, b: str) -> str:
        """The node of a coupling capacitor that belongs to net: a pin it connects, else an inner node of it."""
        for x in (a, b):
            if x in net.conns:
                return x
        for x in (a, b):
            if ":" in x and x.rpartition(":")[0] == net.name and x not in net.conns:
                return x
        raise CheckError(f"{path}: a coupling capacitor of net {net.name} joins {a} and {b}, neither of it")

    nets: dict[str, SpefNet] = {}
    blocks = re.findall(r"^\*D_NET (\S+) (\S+)\s*\n(.*?)^\*END\s*$", text, re.M | re.S)
    if not blocks or len(blocks) != len(re.findall(r"^\*D_NET ", text, re.M)):
        raise CheckError(f"{path}: no *D_NET section, or one without its *END")
    for tok, total, body in blocks:
        name = node(tok)
        try:
            total_f = float(total) * c_unit
        except ValueError:
            raise CheckError(f"{path}: net {name} total capacitance {total!r} is not a number") from None
        net = SpefNet(name, total_f, 0.0, 0.0)
        section = None
        for line in body.splitlines():
            s = line.strip()
            if not s:
                continue
            if s in ("*CONN", "*CAP", "*RES"):
                section = s
                continue
            w = s.split()
            try:
                if section == "*CONN" and w[0] in ("*P", "*I") and len(w) >= 3:
                    net.conns[node(w[1])] = w[2]
                elif section == "*CAP" and len(w) == 3:
                    net.ground_f += float(w[2]) * c_unit
                    net.caps.append((node(w[1]), float(w[2]) * c_unit))
                elif section == "*CAP" and len(w) == 4:
                    net.coupling_f += float(w[3]) * c_unit
                    net.caps.append((own(net, node(w[1]), node(w[2])), float(w[3]) * c_unit))
                elif section == "*RES" and len(w) == 4:
                    net.res.append((node(w[1]), node(w[2]), float(w[3]) * r_unit))
                else:
                    raise ValueError
            except ValueError:
                raise CheckError(f"{path}: line of net {name} not understood: {s!r}") from None
        parts = net.ground_f + net.coupling_f
        if abs(parts - total_f) > 1e-3 * total_f + 1e-21:
            raise CheckError(f"{path}: net {name} states {total_f:.4g} F and its capacitors add to {parts:.4g} F")
        nets[name] = net
    return nets

