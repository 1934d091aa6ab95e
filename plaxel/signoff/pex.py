"""Parasitic extraction with Magic and the kit's Magic technology: a SPICE netlist with parasitic capacitance.

    python -m plaxel.signoff.pex GDS TOP RUN_DIR [--well-ports]
                                prints the netlist path, ports, devices and the capacitance on each port

Magic runs `gds read`, `extract all`, then `ext2spice lvs` (kit device names), `ext2spice hierarchy off` (one
flat subcircuit), `ext2spice subcircuit top on`, `ext2spice cthresh 0` (after `lvs`, which resets it: every
coupling and ground capacitance is kept) into RUN_DIR/<top>.spice. Ports come from the labels on Metal1 text
(8/25) over Metal1 pin shapes (8/2); the output's device lines are instances of the kit's sg13_lv_nmos/pmos
subcircuits. Connect by name: Magic's port order is not the schematic's.

Floating wells. A tapless cell (plx_inv_1, plx_fill_1) has an NWell and a substrate that are tied to nothing
inside it; Magic names them w_<x>_<y># and sub. They are renamed VNW and VPW (the names the LVS runner gives
them) and stay inner nodes, so the ports are the cell's pins exactly; a bench using this netlist leaves the
transistor bodies floating (joined to the rest only by junctions and capacitance). extract(..., well_ports=True)
adds VNW and VPW to the ports after the pins, so that a bench can tie them to VDD and VSS as the taps of a row
do. A cell with its own ties (plx_tap) has neither node either way.

Checks (CheckError): missing GDS, tool or kit file; no cell TOP or no pin label in the GDS; Magic crash or
time-out; no output; no .subckt TOP; no ports; a pin label of the GDS that is not a port; a device count other
than the number of gates drawn (GatPoly over Activ) in the GDS; no capacitance at all.
"""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from plaxel import CheckError
from plaxel import kit
from plaxel.signoff.spice import logical_lines

DEVICE_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
WELL_PORT, SUB_PORT = "VNW", "VPW"
# Safety net against a hung run (a check that cannot finish fails); not a pass/fail limit.
TIMEOUT_S = 300

_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "a": 1e-18, "meg": 1e6, "g": 1e9,
           "t": 1e12}
_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumkgt])?[a-z]*$", re.I)


def spice_value(text: str) -> float:
    """A SPICE number with its scale suffix (0.11f -> 1.1e-16); CheckError if it is not one."""
    m = _NUM.match(text.strip())
    if not m:
        raise CheckError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


@dataclass
class Netlist:
    top: str
    ports: list[str]
    devices: list[tuple[str, str, list[str]]] = field(default_factory=list)   # (name, model, nodes)
    caps: list[tuple[str, str, float]] = field(default_factory=list)          # (node, node, farad)

    def capacitance(self, net: str) -> float:
        """Sum of every capacitor with a terminal on net, in farad."""
        return sum(c for a, b, c in self.caps if net in (a, b))


def read_netlist(path: Path, top: str) -> Netlist:
    """The .subckt top of an extracted netlist: ports, kit devices, capacitors; CheckError on any odd line."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise CheckError(f"extracted netlist missing or empty: {path}")
    net: Netlist | None = None
    for line in logical_lines(path.read_text(errors="replace")):
        words = line.split()
        key = words[0].lower()
        if net is None:
            if key == ".subckt" and len(words) >= 2 and words[1] == top:
                net = Netlist(top, [w for w in words[2:] if "=" not in w])
            continue
        if key == ".ends":
            return net
        if key[0] == "c" and len(words) >= 4:
            net.caps.append((words[1], words[2], spice_value(words[3])))
        elif key[0] in "xm":
            model = next((w for w in words[1:] if w in DEVICE_MODELS), None)
            if model is None:
                raise CheckError(f"{path}: device of a model the kit's MOS list lacks: {line!r}")
            nodes = words[1:words.index(model)]
            net.devices.append((words[0], model, nodes))
        elif key[0] == "r" and len(words) >= 4:
            continue                                         # resistance (not written without extresist)
        else:
            raise CheckError(f"{path}: line not understood in .subckt {top}: {line!r}")
    raise CheckError(f"{path}: no complete .subckt {top}")


def layout_facts(gds: Path, top: str) -> tuple[list[str], int]:
    """Pin names (Metal1 text labels of the top cell itself) and the number of gates (GatPoly over Activ)."""
    import klayout.db as kdb
    layout = kit.read_layout(gds)
    cell = layout.cell(top)
    if cell is None:
        raise CheckError(f"GDS has no cell {top}: {gds}")

    def layer(name):
        return layout.find_layer(*kit.LAYERS[name])

    text = layer("Metal1.text")
    pins = [] if text is None else sorted({s.text_string for s in cell.shapes(text).each(kdb.Shapes.STexts)})

    def region(name):
        li = layer(name)
        return kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))

    gates = (region("Activ") & region("GatPoly")).merged().count()
    return pins, gates


def _script(gds: Path, top: str, run_dir: Path, out: Path) -> str:
    return "\n".join([
        "crashbackups stop",
        f"gds read {{{gds}}}",
        f"load {{{top}}}",
        "select top cell",
        f"extract path {{{run_dir}}}",
        "extract all",
        "ext2spice lvs",
        "ext2spice hierarchy off",
        "ext2spice subcircuit top on",
        "ext2spice cthresh 0",
        f"ext2spice -p {{{run_dir}}} -o {{{out}}}",
        "quit -noprompt",
        "",
    ])


def _name_floating_wells(path: Path, top: str, as_ports: bool) -> None:
    """Rename Magic's inner well node (w_..#) and substrate (sub) to VNW / VPW; as_ports: add them to the ports."""
    text = path.read_text()
    head = re.search(rf"^\.subckt {re.escape(top)}( .*)?$", text, flags=re.M)
    if head is None:
        return                                # check_netlist reports the missing subcircuit
    wells = sorted(set(re.findall(r"(?<!\S)(w_[\w]+#)(?!\S)", text)))
    if len(wells) > 1:
        raise CheckError(f"{path}: {len(wells)} floating wells {wells}; one name VNW cannot serve them")
    renames = {}
    if wells:
        renames[wells[0]] = WELL_PORT
    if re.search(r"(?<!\S)sub(?!\S)", text):
        renames["sub"] = SUB_PORT
    if not renames:
        return
    for old, new in renames.items():
        if re.search(rf"(?<!\S){new}(?!\S)", text):
            raise CheckError(f"{path}: a net is already named {new}; cannot name the floating well so")
        text = re.sub(rf"(?<!\S){re.escape(old)}(?!\S)", new, text)
    extra = " ".join(n for n in (WELL_PORT, SUB_PORT) if n in renames.values())
    if as_ports:
        text = re.sub(rf"^(\.subckt {re.escape(top)}( .*)?)$", rf"\1 {extra}", text, count=1, flags=re.M)
    path.write_text(text)


def check_netlist(path: Path, top: str, pins: list[str], gates: int) -> Netlist:
    """The extracted netlist read back and held against the layout: ports, device count, capacitance."""
    net = read_netlist(path, top)
    if not net.ports:
        raise CheckError(f"{path}: .subckt {top} has no ports (are the pins labelled on Metal1 pin shapes?)")
    missing = [p for p in pins if p not in net.ports]
    if missing:
        raise CheckError(f"{path}: pin(s) {missing} of the layout are not ports of {top} (ports {net.ports})")
    if len(net.devices) != gates:
        raise CheckError(f"{path}: {len(net.devices)} device(s) extracted where the layout draws {gates} gate(s)")
    if not net.caps or not any(c > 0 for _, _, c in net.caps):
        raise CheckError(f"{path}: no parasitic capacitance extracted")
    return net


def extract(gds: Path, top: str, run_dir: Path, timeout: float = TIMEOUT_S, *, well_ports: bool = False) -> Path:
    """Magic extraction of top in gds into run_dir/<top>.spice (.subckt top, pins as ports, parasitic C).

    well_ports: also make the floating well (VNW) and substrate (VPW) of a tapless cell ports."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    if not gds.is_file():
        raise CheckError(f"extraction input GDS missing: {gds}")
    magic = kit.tool("magic")
    rc = kit.tech() / "magic" / "ihp-sg13g2.magicrc"
    if not rc.is_file():
        raise CheckError(f"kit Magic startup file missing: {rc}")
    pins, gates = layout_facts(gds, top)
    if not pins:
        raise CheckError(f"{top} in {gds} has no pin labels on Metal1 text (8/25): a netlist would have no ports")
    run_dir.mkdir(parents=True, exist_ok=True)
    out = run_dir / f"{top}.spice"
    for old in [out, *run_dir.glob("*.ext")]:
        old.unlink(missing_ok=True)           # nothing left by an earlier run is read
    script = run_dir / "extract.tcl"
    script.write_text(_script(gds, top, run_dir, out))
    log = run_dir / "magic.out"
    code, _ = kit.run([magic, "-dnull", "-noconsole", "-rcfile", rc, script], run_dir, log,
                      f"extraction of {top}", timeout, env=kit.kit_env())
    if code != 0:
        raise CheckError(f"Magic exited {code} extracting {top} (log {log})")
    if not out.is_file() or out.stat().st_size == 0:
        raise CheckError(f"Magic wrote no netlist for {top} (log {log})")
    _name_floating_wells(out, top, well_ports)
    check_netlist(out, top, pins, gates)
    return out


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    well = "--well-ports" in argv
    argv = [a for a in argv if a != "--well-ports"]
    if len(argv) != 3:
        print("usage: python -m plaxel.signoff.pex GDS TOP RUN_DIR [--well-ports]", file=sys.stderr)
        return 2
    try:
        path = extract(Path(argv[0]), argv[1], Path(argv[2]), well_ports=well)
        net = read_netlist(path, argv[1])
    except CheckError as e:
        print(f"extraction failed: {e}", file=sys.stderr)
        return 2
    print(f"{path}\n  ports: {' '.join(net.ports)}\n  devices: {len(net.devices)}")
    for p in net.ports:
        print(f"  C({p}) = {net.capacitance(p) * 1e15:.4f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
