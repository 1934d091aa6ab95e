"""The tie item of lab 1: a tie cell's output reaches its rail through a device, never a bare wire.

    python -m plaxel.signoff.tie NETLIST CELL OUTPUT RAIL     exit 0 pass, 1 fail, 2 the check could not decide

Reads an extracted netlist of the cell (the kit LVS's layout netlist, LvsResult.extracted, or Magic's, from
plaxel.signoff.pex; both read by pex.read_netlist) and passes when
- OUTPUT is a port and a net of its own, not the rail under a second name, and
- some MOS device has OUTPUT on one side of its channel (source or drain) and RAIL on the other.
A Metal1 wire from the output to the rail merges the two nets. The kit's LVS names a net after all its labels
joined by '|' ("HI|VDD"): the check reads each part as a name of the same net, and fails. Magic names a merged
net after one label only: when the rail's name is the one dropped, the rail is no net of the netlist and the
check fails (no device can lead to it); when the output's name is dropped, the netlist cannot be told from one
whose cell has no such pin, and the check raises CheckError. The kit LVS's netlist keeps every label, so it is
the one to hand to this check.

What it does not judge: whether the device is on (the DC check of the cell's function does that).
CheckError (never a pass): netlist missing, empty or not understood (pex.read_netlist), no .subckt CELL, no
port OUTPUT, a device with fewer than three terminals.
"""
from __future__ import annotations

import sys
from dataclasses import dataclass, field
from pathlib import Path

from plaxel import CheckError
from plaxel.signoff.pex import read_netlist

# The rail a tie output's constant comes from (the cell module's FUNCTIONS value).
RAIL_OF = {"1": "VDD", "0": "VSS"}
ALIAS_SEP = "|"              # the kit LVS joins the labels of one net with it


@dataclass
class TieResult:
    ok: bool
    reason: str
    devices: list[str] = field(default_factory=list)   # devices with the output and the rail on their channel


def _names(net: str) -> set[str]:
    """The names a netlist node carries (upper case): 'HI|VDD' is one net named both HI and VDD."""
    return {n.upper() for n in net.split(ALIAS_SEP) if n}


def check_tie(netlist_path: Path, cell: str, output_pin: str, rail: str) -> TieResult:
    """Whether output_pin of cell reaches rail through a device's channel and is not the rail net itself."""
    net = read_netlist(Path(netlist_path), cell)
    out, rl = output_pin.upper(), rail.upper()
    ports = [p for p in net.ports]
    if not any(out in _names(p) for p in ports):
        raise CheckError(f"{netlist_path}: {cell} has no port {output_pin} (ports {ports})")
    nodes = set(ports)
    for name, _model, terms in net.devices:
        if len(terms) < 3:
            raise CheckError(f"{netlist_path}: device {name} has {len(terms)} terminal(s), a MOS has 4")
        nodes.update(terms)
    merged = sorted(n for n in nodes if {out, rl} <= _names(n))
    if merged:
        return TieResult(False, f"{output_pin} and {rail} are one net ({merged[0]}): a wire joins the output "
                                f"to the rail")
    if not any(rl in _names(n) for n in nodes):
        return TieResult(False, f"{rail} is no net of {cell}'s netlist, so no device leads from {output_pin} to it "
                                f"(a wire merging {rail} into {output_pin} makes Magic drop the name {rail})")
    through = []
    for name, model, terms in net.devices:
        sides = [_names(terms[0]), _names(terms[2])]
        if any(out in a and rl in b for a, b in (sides, sides[::-1])):
            through.append(f"{name} ({model})")
    if not through:
        return TieResult(False, f"no device has {output_pin} on one side of its channel and {rail} on the other")
    return TieResult(True, f"{output_pin} reaches {rail} through {', '.join(through)} and is a net of its own",
                     through)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print("usage: python -m plaxel.signoff.tie NETLIST CELL OUTPUT RAIL", file=sys.stderr)
        return 2
    try:
        res = check_tie(Path(argv[0]), *argv[1:])
    except CheckError as e:
        print(f"tie check could not decide: {e}", file=sys.stderr)
        return 2
    print(f"tie {argv[1]}.{argv[2]} -> {argv[3]}: {'pass' if res.ok else 'FAIL'}: {res.reason}")
    return 0 if res.ok else 1


if __name__ == "__main__":
    sys.exit(main())
