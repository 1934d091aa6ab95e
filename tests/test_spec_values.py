"""The corners, the Liberty headers, the block's SDC and the corner-to-RC pairs against the values of the
project's specification, typed here; each damaged value must fail its comparison.

Sources of the typed values:
- corners: the issue ("Extraction and simulation": typical mos_tt 1.20 V 25 C, slow mos_ss 1.08 V 125 C) and
  the course specification ("a typical and a slow corner");
- Liberty headers: the same voltages and temperatures; nom_process 1, as the kit's Liberty of each corner
  states it;
- SDC: the course specification and the issue name no clock or figure for the block, so the values are the
  block's own, stated in blocks/plx_route/README.md (the data paths' virtual clock, the configuration bits'
  write enable clock, no timing path from the write to the data outputs); derates: none stated, none used;
- RC: the kit has one RC set (its platform's setRC.tcl and OpenRCX rules with one model), paired with both
  corners.
"""
import re
from dataclasses import replace
from pathlib import Path

import pytest

from conftest import REPO
from plaxel import CheckError
from plaxel import kit
from plaxel.corners import CORNERS, SLOW, TYP
from plaxel.signoff import block
from plaxel.signoff.sta import SdcValues, parse_written_sdc, sdc_values

EXPECTED_CORNERS = {
    "typ": {"name": "typ_1p20V_25C", "mos_lib": "mos_tt", "vdd": 1.20, "temp": 25.0},
    "slow": {"name": "slow_1p08V_125C", "mos_lib": "mos_ss", "vdd": 1.08, "temp": 125.0},
}
EXPECTED_LIBERTY = {
    "typ_1p20V_25C": {"library": "plaxel_typ_1p20V_25C", "nom_process": 1.0, "nom_voltage": 1.20,
                      "nom_temperature": 25.0, "time_unit": "1ns", "capacitive_load_unit": "1,pf"},
    "slow_1p08V_125C": {"library": "plaxel_slow_1p08V_125C", "nom_process": 1.0, "nom_voltage": 1.08,
                        "nom_temperature": 125.0, "time_unit": "1ns", "capacitive_load_unit": "1,pf"},
}
INPUTS, OUTPUTS = ["a0", "a1", "a2", "a3", "b0", "b1", "e0", "e1"], ["y0", "y1", "y2", "k0", "k1"]
CFG_INPUTS = ["c0", "c1", "c2", "c3"]                      # the configuration bits' data ports (and we)
EXPECTED_SDC = {
    "clocks": {"vclk": {"period": 4.0, "waveform": None, "sources": []},   # waveform None: the default
               "we": {"period": 4.0, "waveform": [0.0, 1.0], "sources": ["we"]}},
    "input_delay": {**{p: (0.8, "vclk", ()) for p in INPUTS}, **{p: (0.8, "we", ("-clock_fall",)) for p in CFG_INPUTS}},
    "output_delay": {p: (0.8, "vclk", ()) for p in OUTPUTS},
    "input_transition": {p: (0.1, ()) for p in INPUTS + CFG_INPUTS + ["we"]},
    "load": {p: (0.005, ()) for p in OUTPUTS},
    "limits": {"max_transition": 0.5, "max_capacitance": 0.1, "max_fanout": 8.0},
    "derates": [],
    "other": ["set_propagated_clock [get_clocks {we}]",
              "set_false_path -from [get_clocks {we}] -to [get_clocks {vclk}]"],
}
EXPECTED_RC = {"typ": "kit_rcx_model0", "slow": "kit_rcx_model0"}
KIT_RC_SET = block.RcSet("setRC.tcl", "rcx_patterns.rules", 0)

SDC = REPO / "blocks" / "plx_route" / "constraint.sdc"
NETLIST = REPO / "blocks" / "plx_route" / "plx_route.v"
TOP = "plx_route"


# --- comparisons ------------------------------------------------------------------------------------------

def corner_mismatches(corners: dict) -> list[str]:
    out = []
    if set(corners) != set(EXPECTED_CORNERS):
        out.append(f"corners {sorted(corners)}, expected {sorted(EXPECTED_CORNERS)}")
    for key, want in EXPECTED_CORNERS.items():
        c = corners.get(key)
        for field, value in want.items():
            got = getattr(c, field, None)
            if got != value:
                out.append(f"{key}.{field} = {got!r}, expected {value!r}")
    return out


def liberty_header(text: str) -> dict:
    """The library group's name and header attributes; CheckError when one is missing."""
    m = re.search(r"^\s*library\s*\(\s*(\w+)\s*\)\s*\{", text, re.M)
    if not m:
        raise CheckError("Liberty text has no library group")
    head = text[m.end(): text.index("cell (") if "cell (" in text else len(text)]
    out = {"library": m.group(1)}
    for key in ("nom_process", "nom_voltage", "nom_temperature"):
        v = re.search(rf"^\s*{key}\s*:\s*([-+0-9.eE]+)\s*;", head, re.M)
        if not v:
            raise CheckError(f"Liberty header lacks {key}")
        out[key] = float(v.group(1))
    t = re.search(r'^\s*time_unit\s*:\s*"([^"]+)"\s*;', head, re.M)
    c = re.search(r"^\s*capacitive_load_unit\s*\(\s*([^)]*?)\s*\)\s*;", head, re.M)
    if not (t and c):
        raise CheckError("Liberty header lacks time_unit or capacitive_load_unit")
    out["time_unit"] = t.group(1)
    out["capacitive_load_unit"] = re.sub(r"\s+", "", c.group(1)).lower()
    return out


def liberty_mismatches(name: str, text: str) -> list[str]:
    got = liberty_header(text)
    return [f"{name} {k} = {got.get(k)!r}, expected {v!r}" for k, v in EXPECTED_LIBERTY[name].items()
            if got.get(k) != v]


def sdc_mismatches(values: SdcValues) -> list[str]:
    out = []
    for key, want in EXPECTED_SDC.items():
        got = getattr(values, key)
        if got != want:
            out.append(f"SDC {key} = {got!r}, expected {want!r}")
    return out


def rc_mismatches(corners: dict, rc_sets: dict, kit_platform: Path, rcx_rules: str, set_rc_text: str) -> list[str]:
    """Each corner paired with the kit's one RC set, and the platform using that set and nothing else."""
    out = []
    for key, want in EXPECTED_RC.items():
        if corners[key].rc != want:
            out.append(f"{key} corner's RC set is {corners[key].rc!r}, expected {want!r}")
        if rc_sets.get(corners[key].rc) != KIT_RC_SET:
            out.append(f"RC set {corners[key].rc!r} is {rc_sets.get(corners[key].rc)!r}, expected {KIT_RC_SET}")
    if Path(rcx_rules).resolve() != (kit_platform / KIT_RC_SET.rcx_rules).resolve():
        out.append(f"the flow extracts with {rcx_rules}, not the kit's {KIT_RC_SET.rcx_rules}")
    commands = [ln.strip() for ln in set_rc_text.splitlines() if ln.strip() and not ln.strip().startswith("#")]
    if commands != ["source $::env(PLAXEL_KIT_PLATFORM)/setRC.tcl"]:
        out.append(f"platform setRC.tcl does more than read the kit's: {commands}")
    return out


# --- corners ----------------------------------------------------------------------------------------------

def test_corners_match_spec():
    assert corner_mismatches(CORNERS) == []
    assert CORNERS["typ"] is TYP and CORNERS["slow"] is SLOW


@pytest.mark.parametrize("key", ["typ", "slow"])
@pytest.mark.parametrize("field,bad", [("mos_lib", "mos_ff"), ("vdd", 1.10), ("temp", 27.0),
                                       ("name", "typ_1p10V_27C")])
def test_damaged_corner_fails(key, field, bad):
    damaged = dict(CORNERS, **{key: replace(CORNERS[key], **{field: bad})})
    problems = corner_mismatches(damaged)
    assert len(problems) == 1 and problems[0].startswith(f"{key}.{field}")


def test_swapped_corners_fail():
    assert corner_mismatches({"typ": SLOW, "slow": TYP})


# --- Liberty headers --------------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", [TYP, SLOW])
def test_liberty_headers_match_spec(corner):
    text = (REPO / "views" / f"plaxel_{corner.name}.lib").read_text()
    assert liberty_mismatches(corner.name, text) == []
    assert liberty_header(text)["nom_voltage"] == corner.vdd
    assert liberty_header(text)["nom_temperature"] == corner.temp


@pytest.mark.parametrize("corner", [TYP, SLOW])
def test_kit_liberty_states_the_same_header(corner):
    kit_lib = kit.stdcell() / "lib" / f"sg13g2_stdcell_{corner.name}.lib"
    got = liberty_header(kit_lib.read_text())
    for key in ("nom_process", "nom_voltage", "nom_temperature", "time_unit", "capacitive_load_unit"):
        assert got[key] == EXPECTED_LIBERTY[corner.name][key], key


@pytest.mark.parametrize("corner", [TYP, SLOW])
@pytest.mark.parametrize("key,pattern,bad", [
    ("nom_voltage", r"nom_voltage : [0-9.]+;", "nom_voltage : 1.25;"),
    ("nom_temperature", r"nom_temperature : [0-9.]+;", "nom_temperature : 27;"),
    ("nom_process", r"nom_process : [0-9.]+;", "nom_process : 1.1;"),
    ("time_unit", r'time_unit : "1ns";', 'time_unit : "1ps";'),
    ("capacitive_load_unit", r"capacitive_load_unit \(1,pf\);", "capacitive_load_unit (1,ff);"),
])
def test_damaged_liberty_header_fails(corner, key, pattern, bad):
    text = (REPO / "views" / f"plaxel_{corner.name}.lib").read_text()
    damaged, n = re.subn(pattern, bad, text, count=1)
    assert n == 1
    problems = liberty_mismatches(corner.name, damaged)
    assert len(problems) == 1 and key in problems[0]


def test_other_corner_liberty_fails():
    text = (REPO / "views" / f"plaxel_{SLOW.name}.lib").read_text()
    assert liberty_mismatches(TYP.name, text)


def test_liberty_header_missing_raises():
    text = (REPO / "views" / f"plaxel_{TYP.name}.lib").read_text()
    with pytest.raises(CheckError, match="nom_voltage"):
        liberty_header(re.sub(r"nom_voltage : [0-9.]+;", "", text))


# --- SDC --------------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def lib() -> Path:
    return REPO / "views" / f"plaxel_{TYP.name}.lib"


def test_sdc_matches_spec(lib, tmp_path):
    assert sdc_mismatches(sdc_values(SDC, NETLIST, lib, TOP, tmp_path)) == []


def test_no_derate_in_platform():
    assert not (REPO / "platform" / "derate.tcl").exists()     # the flow would source it at every step


@pytest.mark.parametrize("old,new,key", [
    ("set clk_period 4.0", "set clk_period 4.001", "clocks"),
    ("-period $clk_period", "-period $clk_period -waveform {0 1.0}", "clocks"),
    ("set io_delay 0.8", "set io_delay 0.801", ("input_delay", "output_delay")),
    ("set_input_delay $io_delay -clock vclk [get_ports {a0 a1 a2 a3 b0 b1 e0 e1}]",
     "set_input_delay $io_delay -clock vclk [get_ports {a0 a1 a2 a3 b0 b1 e0 e1}]\n"
     "set_input_delay 0.7 -clock vclk [get_ports e1]", "input_delay"),
    ("set_input_delay $io_delay -clock vclk [get_ports {a0 a1 a2 a3 b0 b1 e0 e1}]",
     "set_input_delay $io_delay -clock vclk -max [get_ports {a0 a1 a2 a3 b0 b1 e0 e1}]", "input_delay"),
    ("set_output_delay $io_delay -clock vclk [get_ports {y0 y1 y2 k0 k1}]",
     "set_output_delay 0.799 -clock vclk [get_ports {y0 y1 y2 k0 k1}]", "output_delay"),
    ("set we_high 1.0", "set we_high 1.001", "clocks"),
    ("-clock we -clock_fall [get_ports {c0 c1 c2 c3}]", "-clock we [get_ports {c0 c1 c2 c3}]", "input_delay"),
    ("-clock we -clock_fall [get_ports {c0 c1 c2 c3}]", "-clock vclk [get_ports {c0 c1 c2 c3}]", "input_delay"),
    ("set_propagated_clock [get_clocks we]\n", "", "other"),
    ("set_false_path -from [get_clocks we] -to [get_clocks vclk]\n", "", "other"),
    ("set_false_path -from [get_clocks we] -to [get_clocks vclk]",
     "set_false_path -from [get_clocks vclk] -to [get_clocks we]", "other"),
    ("set_input_transition 0.1 [all_inputs]", "set_input_transition 0.1001 [all_inputs]", "input_transition"),
    ("set_load 0.005 [all_outputs]", "set_load 0.0051 [all_outputs]", "load"),
    ("set_load 0.005 [all_outputs]", "set_load 0.005 [get_ports {y0 y1 y2}]", "load"),
    ("set_max_transition 0.5 [current_design]", "set_max_transition 0.51 [current_design]", "limits"),
    ("set_max_capacitance 0.1 [current_design]", "set_max_capacitance 0.11 [current_design]", "limits"),
    ("set_max_fanout 8 [current_design]", "set_max_fanout 9 [current_design]", "limits"),
    ("set_max_fanout 8 [current_design]", "set_max_fanout 8 [current_design]\nset_timing_derate -late 1.05", "derates"),
    ("set_max_fanout 8 [current_design]", "set_max_fanout 8 [current_design]\nset_clock_uncertainty 0.1 [all_clocks]",
     "other"),
])
def test_damaged_sdc_fails(lib, tmp_path, old, new, key):
    text = SDC.read_text()
    assert old in text
    damaged = tmp_path / "constraint.sdc"
    damaged.write_text(text.replace(old, new, 1))
    problems = sdc_mismatches(sdc_values(damaged, NETLIST, lib, TOP, tmp_path))
    assert problems
    keys = key if isinstance(key, tuple) else (key,)
    assert {p.split()[1] for p in problems} == set(keys), problems


def test_sdc_with_a_clock_source_fails(lib, tmp_path):
    damaged = tmp_path / "constraint.sdc"
    damaged.write_text(SDC.read_text().replace("create_clock -name vclk -period $clk_period",
                                               "create_clock -name vclk -period $clk_period [get_pins oy0/Y]"))
    assert any(p.startswith("SDC clocks") for p in sdc_mismatches(sdc_values(damaged, NETLIST, lib, TOP,
                                                                              tmp_path)))


def test_garbled_sdc_raises(lib, tmp_path):
    damaged = tmp_path / "constraint.sdc"
    damaged.write_text(SDC.read_text().replace("[all_inputs]", "[all_inputs", 1))
    with pytest.raises(CheckError):
        sdc_values(damaged, NETLIST, lib, TOP, tmp_path)
    with pytest.raises(CheckError, match="missing"):
        sdc_values(tmp_path / "none.sdc", NETLIST, lib, TOP, tmp_path)


def test_written_sdc_parser_keeps_every_line():
    v = parse_written_sdc("current_design x\nset_propagated_clock [all_clocks]\n")
    assert v.other == ["set_propagated_clock [all_clocks]"]


# --- corner-to-RC pairs -----------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def flow_rc(tmp_path_factory):
    run = tmp_path_factory.mktemp("flowvars")
    args = block.make_args(run, block.PLATFORM_DIR, REPO / "views", run / "plaxel.gds", block.BLOCK_DIR)
    values = block.flow_vars(args, names=("RCX_RULES", "PLAXEL_KIT_PLATFORM"), cwd=run)
    return Path(values["PLAXEL_KIT_PLATFORM"]), values["RCX_RULES"]


def _set_rc_text() -> str:
    return (REPO / "platform" / "setRC.tcl").read_text()


def test_rc_pairs_match_spec(flow_rc):
    kit_platform, rcx = flow_rc
    assert rc_mismatches(CORNERS, block.RC_SETS, kit_platform, rcx, _set_rc_text()) == []
    # the kit's OpenRCX rules hold one model: there is no second RC set to pair with the slow corner
    rules = (kit_platform / KIT_RC_SET.rcx_rules).read_text()
    assert re.findall(r"^DensityModel (\d+)", rules, re.M) == ["0"]
    assert block.rc_set(TYP) == block.rc_set(SLOW) == KIT_RC_SET


@pytest.mark.parametrize("key", ["typ", "slow"])
def test_damaged_rc_pair_fails(flow_rc, key):
    kit_platform, rcx = flow_rc
    damaged = dict(CORNERS, **{key: replace(CORNERS[key], rc="kit_rcx_model1")})
    assert rc_mismatches(damaged, block.RC_SETS, kit_platform, rcx, _set_rc_text())
    with pytest.raises(CheckError, match="RC set"):
        block.rc_set(damaged[key])


def test_damaged_rc_set_fails(flow_rc):
    kit_platform, rcx = flow_rc
    sets = {"kit_rcx_model0": replace(KIT_RC_SET, model=1)}
    assert rc_mismatches(CORNERS, sets, kit_platform, rcx, _set_rc_text())


def test_damaged_platform_rc_fails(flow_rc):
    kit_platform, rcx = flow_rc
    extra = _set_rc_text() + "set_layer_rc -layer Metal2 -resistance 2.6E-03 -capacitance 1.7E-04\n"
    assert rc_mismatches(CORNERS, block.RC_SETS, kit_platform, rcx, extra)
    assert rc_mismatches(CORNERS, block.RC_SETS, kit_platform, str(kit_platform / "IHP_other.rules"),
                         _set_rc_text())
