"""Gate: parasitic extraction with Magic (plaxel.signoff.pex).

Each cell is extracted; its netlist has a .subckt named for the cell whose ports are its pins (with
well_ports=True also the floating well VNW and substrate VPW of a tapless cell), the devices drawn, and
parasitic capacitance. Removed or garbled input
(missing GDS, no labels, labels off the pin shapes, a netlist that lost its ports, devices or capacitors, a
missing tool) raises CheckError.
"""
import shutil

import klayout.db as kdb
import pytest

from conftest import REPO
from plaxel import CheckError
from plaxel.cells import CELLS
from plaxel.kit import LAYERS
from plaxel.signoff.pex import check_netlist, extract, read_netlist, spice_value

def _schematic_devices(name: str) -> list[tuple[str, float, float]]:
    """(model, total W in um, L in um) of each device line of the cell's hand-written schematic."""
    devices = []
    for line in (REPO / "schematics" / f"{name}.cdl").read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "Mm":
            continue
        params = {k.lower(): v for k, v in (w.split("=", 1) for w in words[6:] if "=" in w)}
        m = float(params.get("m", "1"))
        devices.append((words[5], m * spice_value(params["w"]) * 1e6, spice_value(params["l"]) * 1e6))
    return devices


def _expected(name: str):
    """Ports, device counts by model and floating wells, read from the cell's module and schematic."""
    mod = CELLS[name]
    models = [d[0] for d in _schematic_devices(name)]
    has_nwell = mod.KIND != "tap"                       # every cell but the tap draws a NWell it does not tie
    wells = {"VNW", "VPW"} if has_nwell else set()
    return set(mod.PINS), models.count("sg13_lv_nmos"), models.count("sg13_lv_pmos"), wells


EXPECTED = {name: _expected(name) for name in CELLS}


@pytest.fixture(scope="module")
def netlists(built, tmp_path_factory):
    base = tmp_path_factory.mktemp("pex")
    return {name: extract(built / f"{name}.gds", name, base / name) for name in EXPECTED}


@pytest.mark.parametrize("name", EXPECTED)
def test_ports_devices_and_capacitance(netlists, name):
    ports, n_nmos, n_pmos, _ = EXPECTED[name]
    net = read_netlist(netlists[name], name)
    assert set(net.ports) == ports and len(net.ports) == len(ports)
    models = [model for _, model, _ in net.devices]
    assert (models.count("sg13_lv_nmos"), models.count("sg13_lv_pmos")) == (n_nmos, n_pmos)
    assert net.caps and all(c >= 0 for _, _, c in net.caps) and any(c > 0 for _, _, c in net.caps)
    assert net.capacitance("VDD") > 0 and net.capacitance("VSS") > 0


@pytest.mark.parametrize("name", EXPECTED)
def test_well_ports(built, tmp_path, name):
    ports, _, _, wells = EXPECTED[name]
    net = read_netlist(extract(built / f"{name}.gds", name, tmp_path / "run", well_ports=True), name)
    assert set(net.ports) == ports | wells and len(net.ports) == len(ports | wells)
    assert all(net.capacitance(w) > 0 for w in wells)


def _extracted_devices(path) -> list[tuple[str, float, float]]:
    out = []
    for line in path.read_text().splitlines():
        words = line.split()
        model = next((w for w in words if w in ("sg13_lv_nmos", "sg13_lv_pmos")), None)
        if words and words[0][0] in "Xx" and model:
            params = {k: v for k, v in (w.split("=", 1) for w in words if "=" in w)}
            out.append((model, spice_value(params["w"]) * 1e6, spice_value(params["l"]) * 1e6))
    return out


@pytest.mark.parametrize("name", [n for n in EXPECTED if _schematic_devices(n)])
def test_devices_as_drawn(netlists, name):
    """Total W per model and the set of L, extracted, equal the hand-written schematic's (read, not typed)."""
    def totals(devices):
        return {(m, round(sum(w for mm, w, ll in devices if (mm, ll) == (m, l)), 4), round(l, 4))
                for m, _, l in devices}
    assert totals(_extracted_devices(netlists[name])) == totals(_schematic_devices(name))


def test_inverter_terminals_as_drawn(netlists):
    net = read_netlist(netlists["plx_inv_1"], "plx_inv_1")
    assert net.capacitance("Y") > 0 and net.capacitance("A") > 0
    by_model = {model: nodes for _, model, nodes in net.devices}
    assert by_model["sg13_lv_nmos"] == ["Y", "A", "VSS", "VPW"]
    assert by_model["sg13_lv_pmos"] == ["Y", "A", "VDD", "VNW"]


def _copy_without(src, dst, layers):
    layout = kdb.Layout()
    layout.read(str(src))
    for name in layers:
        li = layout.find_layer(*LAYERS[name])
        for cell in layout.each_cell():
            cell.shapes(li).clear()
    layout.write(str(dst))
    return dst


def test_missing_gds_raises(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        extract(tmp_path / "none.gds", "plx_inv_1", tmp_path / "run")


def test_gds_without_the_cell_raises(built, tmp_path):
    with pytest.raises(CheckError, match="no cell"):
        extract(built / "plx_tap.gds", "plx_inv_1", tmp_path / "run")


def test_garbled_gds_raises(tmp_path):
    gds = tmp_path / "plx_inv_1.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a GDS stream")
    with pytest.raises(CheckError):
        extract(gds, "plx_inv_1", tmp_path / "run")


def test_no_labels_raises(built, tmp_path):
    gds = _copy_without(built / "plx_inv_1.gds", tmp_path / "plx_inv_1.gds", ["Metal1.text"])
    with pytest.raises(CheckError, match="no pin labels"):
        extract(gds, "plx_inv_1", tmp_path / "run")


def test_labels_off_pin_shapes_raise(built, tmp_path):
    """Labels on Metal1 text alone (no Metal1 pin shapes): Magic makes no ports, which must not pass."""
    gds = _copy_without(built / "plx_inv_1.gds", tmp_path / "plx_inv_1.gds", ["Metal1.pin"])
    with pytest.raises(CheckError, match="ports"):
        extract(gds, "plx_inv_1", tmp_path / "run")


def test_missing_magic_raises(built, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="magic"):
        extract(built / "plx_inv_1.gds", "plx_inv_1", tmp_path / "run")


def test_stale_output_is_not_read(built, netlists, tmp_path):
    """A netlist left by an earlier run is removed before Magic runs again."""
    run = tmp_path / "run"
    run.mkdir()
    shutil.copy(netlists["plx_inv_1"], run / "plx_inv_1.spice")
    gds = _copy_without(built / "plx_inv_1.gds", tmp_path / "plx_inv_1.gds", ["Metal1.text"])
    with pytest.raises(CheckError):
        extract(gds, "plx_inv_1", run)


GOOD = """* test
.subckt c VSS VDD Y A
X0 Y A VDD VDD sg13_lv_pmos w=1.14u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.64u
+ l=0.13u
C0 Y VSS 0.1f
C1 Y A 20a
.ends
"""


def test_read_netlist_sums_capacitance(tmp_path):
    path = tmp_path / "c.spice"
    path.write_text(GOOD)
    net = check_netlist(path, "c", ["A", "Y", "VDD", "VSS"], 2)
    assert net.capacitance("Y") == pytest.approx(0.12e-15)
    assert net.capacitance("A") == pytest.approx(0.02e-15)
    assert len(net.devices) == 2


@pytest.mark.parametrize("text,pins,gates,why", [
    ("", ["A"], 2, "missing or empty"),
    (GOOD.replace(".subckt c", ".subckt d"), ["A"], 2, "no complete .subckt c"),
    (GOOD.replace(".ends", ""), ["A"], 2, "no complete .subckt c"),
    (GOOD.replace(".subckt c VSS VDD Y A", ".subckt c"), ["A"], 2, "no ports"),
    (GOOD, ["A", "Y", "VDD", "VSS", "B"], 2, r"pin\(s\) \['B'\]"),
    (GOOD, ["A"], 3, "2 device"),
    ("\n".join(ln for ln in GOOD.splitlines() if not ln.startswith(("X", "+"))), ["A"], 2, "0 device"),
    ("\n".join(ln for ln in GOOD.splitlines() if not ln.startswith("C")), ["A"], 2, "no parasitic"),
    (GOOD.replace("0.1f", "zero"), ["A"], 2, "not a SPICE number"),
    (GOOD.replace("sg13_lv_pmos", "pfet"), ["A"], 2, "model"),
    (GOOD.replace("C1 Y A 20a", "Q1 Y A VSS npn"), ["A"], 2, "not understood"),
])
def test_garbled_netlist_raises(tmp_path, text, pins, gates, why):
    path = tmp_path / "c.spice"
    path.write_text(text)
    with pytest.raises(CheckError, match=why):
        check_netlist(path, "c", pins, gates)


@pytest.mark.parametrize("text,value", [("0.1f", 1e-16), ("20a", 2e-17), ("1.5p", 1.5e-12), ("2meg", 2e6),
                                        ("1e-15", 1e-15), ("0.64u", 0.64e-6), ("3", 3.0)])
def test_spice_value(text, value):
    assert spice_value(text) == pytest.approx(value)
