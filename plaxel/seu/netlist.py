"""Storage nodes found in a netlist by their schematic net names, never by guessing net numbers.

- A storage node that is a pin of the cell (plx_cfgbit's Q and QB) must be a port of the netlist's subcircuit,
  matched by name: Magic names an extracted netlist's ports by the cell's pin labels (plaxel.signoff.pex), and the
  schematic names them in its .subckt line. A storage node that is not a port fails (CheckError), even when a
  net of that name exists inside.
- A storage node that is no pin (the kit's sg13g2_dlhq_1: qint) is made a port of a copy of the subcircuit, by
  its schematic net name; it must be a net of the subcircuit's elements (CheckError otherwise).
Names are compared without case, as ngspice does.
"""
from __future__ import annotations

from dataclasses import dataclass, replace
from pathlib import Path

from plaxel import CheckError
from plaxel.seu.storage import StorageCell
from plaxel.signoff import spice

# Element letters and how many nets they take: X (every word up to the model/subcircuit name), two-terminal ones.
_TWO_TERMINAL = "crlvid"


def element_nets(line: str) -> list[str]:
    """The nets of one element line of a subcircuit body; CheckError on an element the bench cannot read."""
    words = [w for w in line.split() if "=" not in w]
    key = words[0][0].lower()
    if key == "x":
        if len(words) < 3:
            raise CheckError(f"instance with no nets: {line!r}")
        return words[1:-1]
    if key in _TWO_TERMINAL:
        if len(words) < 3:
            raise CheckError(f"element with fewer than two nets: {line!r}")
        return words[1:3]
    raise CheckError(f"element the bench cannot read: {line!r}")


def nets(sub: spice.Subckt) -> dict[str, str]:
    """Every net named in the subcircuit (ports and element nets), upper-case name -> its spelling."""
    found = {p.upper(): p for p in sub.ports}
    for line in spice.logical_lines(sub.text)[1:]:
        if line.startswith("."):            # .ends, .param
            continue
        for n in element_nets(line):
            found.setdefault(n.upper(), n)
    return found


def expose(sub: spice.Subckt, net: str, netlist: Path) -> spice.Subckt:
    """A copy of the subcircuit with the inner net `net` added to its ports."""
    spelled = nets(sub).get(net.upper())
    if spelled is None:
        raise CheckError(f"storage node {net!r} is not a net of {sub.name} in {netlist}")
    if spelled.upper() in {p.upper() for p in sub.ports}:
        return sub
    head, _, body = sub.text.partition("\n")
    if not head.lower().startswith(".subckt"):
        raise CheckError(f"{netlist}: {sub.name} does not start with its .subckt line")
    return replace(sub, ports=[*sub.ports, spelled], text=f"{head} {spelled}\n{body}")


def map_storage(sub: spice.Subckt, cell: StorageCell, netlist: Path) -> tuple[spice.Subckt, dict[str, str]]:
    """The subcircuit (a copy with inner storage nets made ports) and {storage node: port name}.

    Also checks that every pin the bench drives or loads is a port, and that every port is one it connects."""
    ports = {p.upper(): p for p in sub.ports}
    pins = {p.upper() for p in cell.pins}
    mapping = {}
    for node, _ in cell.nodes:
        if node.upper() in pins:
            if node.upper() not in ports:
                raise CheckError(f"storage node {node} is a pin of {cell.name} but not a port of its subcircuit in "
                                 f"{netlist} (ports {sub.ports}): an extracted netlist names its ports by the "
                                 f"cell's pin labels")
        else:
            sub = expose(sub, node, netlist)
            ports = {p.upper(): p for p in sub.ports}
        mapping[node] = ports[node.upper()]
    needed = [p for p in (*cell.outputs, *(p for p, _ in cell.held), "VDD", "VSS") if p.upper() not in ports]
    if needed:
        raise CheckError(f"{netlist}: {cell.name} has no port(s) {needed} (ports {sub.ports})")
    known = pins | {n.upper() for n in mapping} | set(spice.WELL_TIES)
    unknown = [p for p in sub.ports if p.upper() not in known]
    if unknown:
        raise CheckError(f"{netlist}: {cell.name} has port(s) {unknown} that the bench does not connect")
    return sub, mapping


def read(netlist: Path, cell: StorageCell) -> tuple[spice.Subckt, dict[str, str]]:
    """The cell's subcircuit from a schematic or extracted netlist, its storage nodes mapped to ports."""
    netlist = Path(netlist)
    return map_storage(spice.read_subckt(netlist, cell.name), cell, netlist)


LOAD_PORTS = ("A", "Y", "VDD", "VSS")      # the load cell: an inverter, its input on the output it loads


@dataclass(frozen=True)
class Bench:
    """What the bench's deck is written from: the cell, its subcircuit and storage ports, the load's subcircuit."""
    cell: StorageCell
    dut: spice.Subckt
    ports: dict[str, str]          # storage node -> port of dut
    load: spice.Subckt
    netlist: Path
    load_netlist: Path


def prepare(cell: StorageCell, netlist: Path, load_netlist: Path, load_name: str = "plx_inv_1") -> Bench:
    """Both netlists read (schematic or extracted, as given) and checked; CheckError on any problem."""
    dut, ports = read(netlist, cell)
    load = spice.read_subckt(Path(load_netlist), load_name)
    have = {p.upper() for p in load.ports}
    missing = [p for p in LOAD_PORTS if p not in have]
    extra = [p for p in load.ports if p.upper() not in (*LOAD_PORTS, *spice.WELL_TIES)]
    if missing or extra:
        raise CheckError(f"{load_netlist}: load {load_name} must have ports {LOAD_PORTS} (and well ports); "
                         f"missing {missing}, unknown {extra}")
    if load.name.upper() == dut.name.upper():
        raise CheckError(f"the load and the cell are the same subcircuit {load.name}")
    return Bench(cell, dut, ports, load, Path(netlist), Path(load_netlist))
