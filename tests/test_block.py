"""The routed block: the library's block (blocks/plx_route, a configurable routing block) routes with every cell
of the library, its merged GDS is DRC clean and matches LVS flattened and hierarchically, OpenSTA times it at both
corners (the data paths through the multiplexers and switches, and the configuration bits' setup and hold at their
write enable), and what the flow did (port buffers, repair_design, tie cells for constants, the switches kept) is
accounted for step by step; any block folder routes through the same runner (a tiny block written here); garbled
inputs make the sign-off raise; its worst values pick min and max right, and a latch check that is missing or at
the wrong edge raises; a hung OpenROAD or make times out with CheckError and the command exits 2. The three flow
runs of this module (the library's block, the tiny block, the block without taps) run side by side
(tests/block_common.py)."""
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from block_common import background, sleeping_tool, source_latch_inputs, source_netlist, source_paths, start_block
from conftest import REPO, patched_repo
from plaxel import CheckError
from plaxel import cells as C
from plaxel import kit
from plaxel import template as T
from plaxel.corners import CORNERS, SLOW, TYP
from plaxel.rules import RULES
from plaxel.signoff import block
from plaxel.signoff import sta
from plaxel.signoff.drc import DrcResult
from plaxel.signoff.lvs import LvsResult
from plaxel.views.lef import parse_lef

BLOCK = REPO / "blocks" / "plx_route"
SOURCE = BLOCK / "plx_route.v"
LOGIC = sorted(n for n, m in C.CELLS.items() if m.KIND == "logic")
TIES = sorted(n for n, m in C.CELLS.items() if m.KIND == "tie")
TINY_V = """// A tiny block written by tests/test_block.py: two inverters between one input and one output.
module plx_tiny (a, y);
  input a;
  output y;
  wire n0;
  plx_inv_1 u0 (.A(a), .Y(n0));
  plx_inv_1 u1 (.A(n0), .Y(y));
endmodule
"""
TINY_SDC = """# A tiny block's constraints, written by tests/test_block.py: the library block's values for its paths.
create_clock -name vclk -period 4.0
set_input_delay 0.8 -clock vclk [all_inputs]
set_output_delay 0.8 -clock vclk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
set_max_transition 0.5 [current_design]
set_max_capacitance 0.1 [current_design]
set_max_fanout 8 [current_design]
"""


def tiny_block(folder: Path, config: str | None = None) -> Path:
    """A block folder of two cells: config.mk, the netlist and its SDC."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "plx_tiny.v").write_text(TINY_V)
    (folder / "constraint.sdc").write_text(TINY_SDC)
    (folder / "config.mk").write_text(config if config is not None else "\n".join([
        "export DESIGN_NAME = plx_tiny", "export PLATFORM = ihp-sg13g2",
        "BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))",
        "export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/plx_tiny.v", "export SDC_FILE = $(BLOCK_DIR)/constraint.sdc",
        # 36 sites by 4 rows (rows wider than the platform's 2 x 7.68 um tap pitch, so that tapcell puts a
        # tap in every row), the core's corner on the site, row and track grids as in blocks/plx_route
        "export DIE_AREA = 0 0 26.88 26.88", "export CORE_AREA = 4.80 6.72 22.08 20.16",
        "export PLACE_DENSITY = 0.50", "export OR_SEED = 1", ""]))
    return folder


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The module's three flow runs, started together by the first test that needs one (they overlap; each
    test waits for the run it reads)."""
    def tiny():
        folder = tiny_block(tmp_path_factory.mktemp("tiny") / "plx_tiny")
        return block.run_block(folder.parent / "run", block_dir=folder)

    def no_taps():
        tmp = tmp_path_factory.mktemp("no_taps")
        copy = patched_repo("block_no_taps.patch", tmp / "repo")
        return block.run_block(tmp / "run", platform_dir=copy / "platform")
    return {"library": start_block(tmp_path_factory), "tiny": background("tiny block", tiny),
            "no_taps": background("block without taps", no_taps)}


@pytest.fixture(scope="module")
def result(runs):
    """The session's one run of the library's block, shared with test_block_sim.py."""
    return runs["library"].result()


@pytest.fixture(scope="module")
def source():
    return source_paths(SOURCE)


def starts(source) -> dict[str, set[str]]:
    """Each output -> where its paths start (input ports, constants 1'b0/1'b1)."""
    return {o: {s for s, _ in ps} for o, ps in source.items()}


def latch_data_pins() -> list[str]:
    """inst/pin of each latch input of the structural netlist but its enable (read here from the cell modules)."""
    return sorted(pin for pin in source_latch_inputs(SOURCE)
                  if pin.split("/")[1] != C.CELLS[source_netlist(SOURCE)[2][pin.split("/")[0]][0]].LATCH["enable"])


# --- the library's block ---------------------------------------------------------------------------------

def test_block_routes(result):
    assert result.design == "plx_route"
    for name in ("6_final.gds", "6_final.def", "6_final.odb", "6_final.v", "6_final.spef"):
        assert (result.results / name).stat().st_size > 0
    log = (block.logs_dir(result.run_dir, result.design) / "5_2_route.log").read_text()
    assert re.search(r"Number of violations = 0\.", log)   # the detailed router's own count


def test_block_drc_clean(result):
    assert result.drc.count == 0, result.drc.table()
    assert result.drc.report.is_file()


def _ports(cell: str) -> list[str]:
    """The .SUBCKT ports of a cell's hand-written schematic."""
    head = re.search(rf"^\.SUBCKT {cell} (.*)$", (REPO / "schematics" / f"{cell}.cdl").read_text(), re.M | re.I)
    return head.group(1).split()


def test_block_lvs_matches_flat_and_hierarchical(result):
    assert result.lvs.match, result.lvs.log
    assert result.lvs_hier is not None and result.lvs_hier.match, result.lvs_hier
    assert result.lvs_hier.layout == result.gds            # the routed GDS itself, not a flattened copy
    text = result.cdl.read_text()
    assert re.search(r"^\.SUBCKT plx_route ", text, re.M)
    for cell in C.CELLS:                     # the hand-written schematics precede the routed netlist
        assert re.search(rf"^\.SUBCKT {cell} ", text, re.M)


def test_block_cdl_ties_wells_to_rails(result):
    """Each tapless instance's well ports (VNW, VPW) sit on VDD and VSS in the block's CDL (by the position of
    the ports in the cell's schematic), so the hierarchical comparison sees the wells on the rails."""
    lines = block.cdl_instances(result.cdl, result.design)
    assert len(lines) == sum(result.instances.values())
    seen = 0
    for line in lines:
        words = line.split()
        master, nets = words[-1], words[1:-1]
        ports = _ports(master)
        assert len(nets) == len(ports), line
        conn = dict(zip(ports, nets))
        if C.tapless(master):
            assert (conn["VNW"], conn["VPW"]) == (conn["VDD"], conn["VSS"]) == ("VDD", "VSS"), line
            seen += 1
        assert not any(n.startswith("_unconnected") for n in nets), line
    assert seen == sum(n for m, n in result.instances.items() if C.tapless(m)) > 0


def test_block_sta_both_corners(result, source):
    """Every output an input reaches and every latch data pin is an endpoint of one setup and one hold path at
    each corner; the worst delay is that of the paths from input ports to output ports through no latch, each
    through its output's multiplexer or switch."""
    ins = source_netlist(SOURCE)[0]
    st = starts(source)
    timed = sorted(o for o, s in st.items() if any(not x.startswith("1'b") for x in s))
    reached = sorted(o for o, s in st.items() if s & set(ins))
    assert result.constant_outputs == sorted(o for o, s in st.items() if all(x.startswith("1'b") for x in s))
    assert result.constant_outputs and timed and reached == ["y0", "y1", "y2"]
    assert result.latch_pins == latch_data_pins() == [f"cfg{i}/{p}" for i in range(4) for p in ("D", "DB")]
    assert set(result.timing) == {TYP.name, SLOW.name}
    routing = {"y0": "plx_mux4_1", "y1": "plx_mux2_1", "y2": "plx_tgsw"}
    for name, t in result.timing.items():
        assert sorted(p.end_pin for p in t.setup) == sorted(timed + result.latch_pins)
        assert sorted(p.end_pin for p in t.hold) == sorted(timed + result.latch_pins)
        assert t.worst_setup_slack == min(p.slack for p in t.setup)
        assert abs(t.worst_setup_slack - t.sta_worst_max) < 2e-4
        assert sorted(p.end_pin for p in t.setup if p.port_to_port) == reached
        for p in t.setup + t.hold:
            if p.end_pin in reached:
                assert p.startpoint in ins and routing[p.end_pin] in p.cells, (p.end_pin, p.cells)
        assert t.worst_delay == max(p.delay for p in t.setup if p.end_pin in reached)
        assert t.met, name
    # the slow corner is slower on the slowest path
    assert result.timing[SLOW.name].worst_delay > result.timing[TYP.name].worst_delay
    assert result.worst_setup_slack == min(t.worst_setup_slack for t in result.timing.values())


def test_block_times_the_configuration_bits(result):
    """Each bit is written through its write port from the block's ports, and OpenSTA checks it at both corners:
    hold of D and DB at WE's falling (closing) edge, setup of DB there and of D (the latch's data_in) against the
    rising edge with its time to borrow up to the falling edge; all met. No path from the write (the clock we)
    reaches a data output: the SDC makes them false paths (the configuration is held while data pass)."""
    _, ins_ports, insts = source_netlist(SOURCE)
    latches = {n: m for n, (m, _) in insts.items() if C.CELLS[m].KIND == "latch"}
    assert latches == {f"cfg{i}": "plx_cfgbit" for i in range(4)} and result.instances["plx_cfgbit"] == 4
    ins = source_latch_inputs(SOURCE)
    assert {pin: start for pin, (start, _) in ins.items()} == {
        f"cfg{i}/{p}": (f"c{i}" if p != "WE" else "we") for i in range(4) for p in ("D", "DB", "WE")}
    for i in range(4):
        assert [m for _, m in ins[f"cfg{i}/DB"][1]][-1] == "plx_inv_1"          # DB: the complement of D
    assert block.cell_role("plx_cfgbit") == "latch" and result.roles["latch"] == {"plx_cfgbit": 4}
    for name, t in result.timing.items():
        sta.check_latch_paths(t, result.latch_pins)
        checks = {(p.kind, p.end_pin): p for p in t.latch_paths}
        assert {k: (p.check, p.capture_edge) for k, p in checks.items()} == {
            **{("max", f"cfg{i}/D"): ("borrow", "rise") for i in range(4)},
            **{("max", f"cfg{i}/DB"): ("setup", "fall") for i in range(4)},
            **{("min", f"cfg{i}/{p}"): ("hold", "fall") for i in range(4) for p in ("D", "DB")}}
        assert all(p.slack >= 0 for p in checks.values()), name
        for i in range(4):
            d = checks["max", f"cfg{i}/D"]
            assert d.borrowed == 0 and 0 < d.max_borrow < 1.0 and d.closing_margin > d.slack
        assert not [p for p in t.setup + t.hold if "clocked by we" in p.start_kind and not p.at_latch]
        print(name, "; ".join(block.latch_check_text(p) for p in t.latch_paths))


def test_block_signed_off(result):
    print(result.summary())
    assert result.signed_off


def test_block_uses_every_cell(result, tmp_path):
    """Instances per master counted by OpenROAD from the routed database, beside the DEF count; every cell of
    the LEF and of the library has instances, both drives of the inverter and the buffer among them."""
    tcl = tmp_path / "count.tcl"
    tcl.write_text(f"read_db {result.results / '6_final.odb'}\n"
                   "foreach inst [[ord::get_db_block] getInsts] { puts \"INST [[$inst getMaster] getName]\" }\n")
    out = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True,
                         text=True, check=True).stdout
    counts = {}
    for master in re.findall(r"^INST (\S+)$", out, re.M):
        counts[master] = counts.get(master, 0) + 1
    assert counts == result.instances
    assert set(counts) == set(parse_lef(REPO / "views" / "plaxel.lef").macros) == set(C.CELLS)
    assert all(counts[c] > 0 for c in C.CELLS)
    assert result.unused_cells == [] and result.every_cell


def test_block_accounts_for_what_the_flow_did(result, source):
    """The structural netlist plus what each flow step added, less what it removed, is the routed block,
    master by master; the tie cells are all the flow's (the netlist has constants, no tie instance), one per
    constant load; the flow did not resize or remove a cell of the netlist (both switches on one net stay)."""
    start = {name: master for name, (master, _) in source_netlist(SOURCE)[2].items()}
    counts = dict.fromkeys(C.CELLS, 0)
    for m in start.values():
        counts[m] += 1
    for s in result.steps:
        for m, n in s.added.items():
            counts[m] += n
        for m, n in s.removed.items():
            counts[m] -= n
        assert not s.resized, s
        assert not s.removed, s
    assert {m: n for m, n in counts.items() if n} == result.instances
    assert result.instances["plx_tgsw"] == 2 and result.roles["switch"] == {"plx_tgsw": 2}
    assert result.roles["multiplexer"] == {"plx_mux2_1": 1, "plx_mux4_1": 1}
    constant_loads = sum(1 for o, s in starts(source).items() if all(x.startswith("1'b") for x in s))
    ties = {m: n for m, n in result.instances.items() if m in TIES}
    assert sum(ties.values()) == constant_loads and set(ties) == set(TIES)
    assert {m: sum(v.get(m, 0) for v in result.inserted("tie").values()) for m in TIES} == ties
    assert set(result.inserted("tie")) == {"2_1_floorplan"}
    print("\n".join(str(s) for s in result.steps))


def test_block_ports_buffered_by_the_flow(result, source):
    """Every port of a timed path or of a path to a latch has a buffer next to it in the routed netlist: the
    netlist's own, or one the flow added at global placement (buffer_ports) wherever the netlist's stage next to
    the port is not a buffer; every buffer that step added sits next to a port."""
    from plaxel.signoff.block_paths import trace_paths
    from plaxel.signoff.block_read import read_verilog
    tr = trace_paths(read_verilog(result.results / "6_final.v"))
    ins = source_netlist(SOURCE)[0]
    assert sorted({c.out for c in tr.paths}) == sorted(o for o, s in starts(source).items() if s & set(ins))
    start = set(source_netlist(SOURCE)[2])
    own = {(s, o): stages for o, ps in source.items() for s, stages in ps}
    own.update({(s, pin): stages for pin, (s, stages) in source_latch_inputs(SOURCE).items()})
    at_ports = {}                       # instance -> master (paths that share a port share its buffer)
    for p in tr.paths + tr.latched:
        if p.inp not in ins:
            continue                    # a latch output to a select: no port
        mine = own[p.inp, p.out]
        ends = [(0, mine[0])] + ([(-1, mine[-1])] if "/" not in p.out else [])
        for k, near in ends:
            inst, master = p.stages[k], p.masters[k]
            assert block.cell_role(master) == "buffer", (p.name, inst, master)
            if block.cell_role(near[1]) != "buffer":
                assert inst not in start, (p.name, inst)        # the flow's buffer
            if inst not in start:
                at_ports[inst] = master
    at_ports.update({c.stages[-1]: c.masters[-1] for c in tr.constants if c.stages[-1] not in start})  # a constant's
    added = result.inserted("buffer").get("3_3_place_gp", {})
    assert added and sum(added.values()) == len(at_ports)
    assert {m: list(at_ports.values()).count(m) for m in set(at_ports.values())} == added


def test_block_tap_reach_within_latch_up_rule(result):
    assert result.lu_limit_um == RULES["LU.a"] == RULES["LU.b"] == 20
    assert 0 < result.tap_reach_um <= result.lu_limit_um


def test_cell_roles_from_the_cell_modules():
    for name, mod in C.CELLS.items():
        role = block.cell_role(name)
        if mod.KIND != "logic":
            assert role == mod.KIND
        elif getattr(mod, "COMPLEMENTS", None):
            assert role == "multiplexer"
        else:
            (out,) = C.outputs(name)
            (inp,) = C.inputs(name)
            assert role == {inp: "buffer", f"!{inp}": "inverter"}[mod.FUNCTIONS[out]]
    assert block.cell_role("plx_nand2_1") == "other"


# --- any block folder ---------------------------------------------------------------------------------------

def test_tiny_block_routes_and_signs_off(runs):
    """A second block folder, written here, through the same runner: its design name from its config.mk."""
    res = runs["tiny"].result()
    print(res.summary())
    assert res.design == "plx_tiny" and not res.every_cell
    assert res.results == res.run_dir / "flow" / "results" / "ihp-sg13g2" / "plx_tiny" / "base"
    assert re.search(r"^\.SUBCKT plx_tiny ", res.cdl.read_text(), re.M)
    assert res.drc.count == 0 and res.lvs.match and res.lvs_hier.match
    assert res.instances["plx_inv_1"] == 2 and res.constant_outputs == []
    for t in res.timing.values():
        assert [p.endpoint for p in t.setup] == ["y"] and t.met
    assert block.read_record(res.run_dir)["design"] == "plx_tiny"
    assert res.signed_off


def test_block_folder_without_config_fails_before_the_flow(tmp_path):
    folder = tmp_path / "blk"
    folder.mkdir()
    (folder / "plx_tiny.v").write_text(TINY_V)
    with pytest.raises(CheckError, match="no config.mk"):
        block.run_block(tmp_path / "run", block_dir=folder)
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("config", ["", "export PLATFORM = ihp-sg13g2\n# DESIGN_NAME = plx_tiny\n",
                                    "export DESIGN_NAME =\n", "export DESIGN_NAME = $(NAME)\n",
                                    "export DESIGN_NAME = plx_tiny\nDESIGN_NAME = other\n"])
def test_block_folder_without_a_design_name_fails_before_the_flow(tmp_path, config):
    folder = tiny_block(tmp_path / "blk", config)
    with pytest.raises(CheckError, match="DESIGN_NAME"):
        block.run_block(tmp_path / "run", block_dir=folder)
    assert not (tmp_path / "run").exists()
    assert block.main([str(folder), "--run-dir", str(tmp_path / "run")]) == 2


def test_design_name_read_from_config():
    assert block.design_name(BLOCK) == "plx_route"
    assert block.default_run_dir(BLOCK) == block.RUN_DIR


def test_results_of_another_design(tmp_path):
    folder = tiny_block(tmp_path / "blk")
    assert block.default_run_dir(folder).name == "block_plx_tiny"
    assert block.results_dir(tmp_path, "plx_tiny").parts[-2:] == ("plx_tiny", "base")
    with pytest.raises(CheckError, match="no block run"):
        block.results_dir(tmp_path)          # no record: the design cannot be known


# --- the platform matches the template and the library ------------------------------------------------------

def test_platform_tracks_rails_and_tap_distance():
    tracks = (REPO / "platform" / "make_tracks.tcl").read_text()
    m1 = re.search(r"^make_tracks Metal1 -x_offset (\S+) -x_pitch (\S+) -y_offset (\S+) -y_pitch (\S+)$", tracks, re.M)
    m2 = re.search(r"^make_tracks Metal2 -x_offset (\S+) -x_pitch (\S+) -y_offset (\S+) -y_pitch (\S+)$", tracks, re.M)
    assert float(m1.group(3)) == 0 and float(m1.group(4)) == T.TRACK == 0.42      # Metal1 horizontal
    assert float(m2.group(1)) == 0 and float(m2.group(2)) == T.SITE == 0.48       # Metal2 vertical
    pdn = (REPO / "platform" / "pdn.tcl").read_text()
    width = re.search(r"-layer \{Metal1\} -width \{(\S+)\} -followpins", pdn)
    assert float(width.group(1)) == T.RAIL_W == 0.30
    tap = (REPO / "platform" / "tapcell.tcl").read_text()
    dist = float(re.search(r"-tapcell_master plx_tap -distance (\S+)", tap).group(1))
    snapped = int(dist / T.SITE) * T.SITE        # tapcell snaps the distance to whole sites
    tap_w = parse_lef(REPO / "views" / "plaxel.lef").macros["plx_tap"].size[0] / 1000
    # a cell edge lies at most 2 x distance + one tap from a tap of its own row (SG13G2 Layout Rules 7.2)
    assert 2 * snapped + tap_w <= min(RULES["LU.a"], RULES["LU.b"])
    assert "16.32" in tap and abs(2 * snapped + tap_w - 16.32) < 1e-9


def test_platform_joins_well_pins_to_rails():
    pdn = (REPO / "platform" / "pdn.tcl").read_text()
    nets = {pin: net for net, pin in
            re.findall(r"^add_global_connection -net \{(\w+)\} -pin_pattern \{\^(\w+)\$\}", pdn, re.M)}
    wells = dict(zip(C.WELL_PORTS, C.SUPPLIES))             # VNW -> VDD, VPW -> VSS
    assert {p: nets.get(p) for p in C.WELL_PORTS} == wells
    assert nets["VDD"] == "VDD" and nets["VSS"] == "VSS"


@pytest.fixture(scope="module")
def flow_values(tmp_path_factory):
    run = tmp_path_factory.mktemp("flowvars")
    names = ("TIEHI_CELL_AND_PORT", "TIELO_CELL_AND_PORT", "SKIP_REPAIR_TIE_FANOUT", "DONT_BUFFER_PORTS",
             "PRE_RESIZE_TCL", "PRE_FLOORPLAN_TCL", "DONT_USE_CELLS", "REMOVE_ABC_BUFFERS", "MIN_BUF_CELL_AND_PORTS",
             "PLAXEL_SWITCH_CELLS", "POST_FLOORPLAN_TCL")
    args = block.make_args(run, block.PLATFORM_DIR, REPO / "views", run / "plaxel.gds", BLOCK)
    return block.flow_vars(args, names=names, cwd=run)


def test_platform_buffers_and_ties_from_the_library(flow_values):
    """Tie cells named as the cell modules state them (the constant output of each KIND "tie" cell); ports
    buffered, repair_design run, no buffer removed from the netlist; only tap and fill kept from the resizer."""
    for value, const in (("TIEHI_CELL_AND_PORT", "1"), ("TIELO_CELL_AND_PORT", "0")):
        (cell,) = [n for n in TIES if set(C.CELLS[n].FUNCTIONS.values()) == {const}]
        assert flow_values[value].split() == [cell, *C.CELLS[cell].FUNCTIONS]
    assert flow_values["SKIP_REPAIR_TIE_FANOUT"] == "0" and flow_values["DONT_BUFFER_PORTS"] == "0"
    assert flow_values["PRE_RESIZE_TCL"] == "" and flow_values["REMOVE_ABC_BUFFERS"] == "0"
    assert Path(flow_values["PRE_FLOORPLAN_TCL"]) == REPO / "platform" / "pre_floorplan.tcl"
    assert "constants.tcl" in Path(flow_values["PRE_FLOORPLAN_TCL"]).read_text()
    assert Path(flow_values["POST_FLOORPLAN_TCL"]) == REPO / "platform" / "post_floorplan.tcl"
    # every switch (its output not driven while off) is kept from the floorplan's dead-logic removal
    assert sorted(flow_values["PLAXEL_SWITCH_CELLS"].split()) == sorted(
        n for n, m in C.CELLS.items() if m.KIND == "switch")
    assert sorted(flow_values["DONT_USE_CELLS"].split()) == sorted(
        n for n, m in C.CELLS.items() if m.KIND in ("tap", "fill"))
    buf, pin_in, pin_out = flow_values["MIN_BUF_CELL_AND_PORTS"].split()
    assert block.cell_role(buf) == "buffer" and (C.inputs(buf), C.outputs(buf)) == ([pin_in], [pin_out])


def test_flow_threads_share_the_machine(monkeypatch):
    """NUM_CORES of each flow run times the runs this module overlaps stays within the CPUs (at least one each):
    on this machine, and on machines of 1 to 16 CPUs."""
    import os
    import block_common
    cores = block.num_cores()
    assert 1 <= cores <= block.FLOW_THREADS_MAX
    assert kit.cpus() <= (os.cpu_count() or 1)
    assert cores <= max(1, kit.cpus() // 4)
    assert 1 <= block_common._POOL._max_workers <= 3
    assert block_common._POOL._max_workers * cores <= kit.cpus() <= (os.cpu_count() or 1)
    assert f"NUM_CORES={cores}" in block.make_args(Path("r"), Path("p"), Path("v"), Path("g"), BLOCK)
    for n in range(1, 17):
        monkeypatch.setattr(kit, "cpus", lambda n=n: n)
        assert 1 <= block.num_cores() <= block.FLOW_THREADS_MAX
        assert 1 <= block.flow_runs(3) <= 3 and block.flow_runs(3) * block.num_cores() <= n, n


# --- garbled inputs make the sign-off raise --------------------------------------------------------------

def _copy_platform(tmp_path: Path) -> Path:
    return Path(shutil.copytree(REPO / "platform", tmp_path / "platform"))


def _copy_views(tmp_path: Path) -> Path:
    return Path(shutil.copytree(REPO / "views", tmp_path / "views"))


@pytest.mark.parametrize("name", ["make_tracks.tcl", "setRC.tcl", "pdn.tcl", "tapcell.tcl", "no_cts.tcl",
                                  "constants.tcl", "pre_floorplan.tcl", "post_floorplan.tcl"])
def test_missing_platform_file_raises(tmp_path, name):
    platform = _copy_platform(tmp_path)
    (platform / name).unlink()
    with pytest.raises(CheckError, match=re.escape(name)):
        block.run_block(tmp_path / "run", platform_dir=platform)


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_missing_liberty_raises(tmp_path, corner):
    views = _copy_views(tmp_path)
    (views / f"plaxel_{CORNERS[corner].name}.lib").unlink()
    with pytest.raises(CheckError, match="Liberty"):
        block.run_block(tmp_path / "run", views=views)


def test_missing_lef_raises(tmp_path):
    views = _copy_views(tmp_path)
    (views / "plaxel.lef").unlink()
    with pytest.raises(CheckError, match="SC_LEF"):
        block.run_block(tmp_path / "run", views=views)


def test_truncated_liberty_fails_the_flow(tmp_path):
    views = _copy_views(tmp_path)
    lib = views / f"plaxel_{TYP.name}.lib"
    text = lib.read_text()
    lib.write_text(text[: text.index("cell (plx_inv_1)") + 40])
    with pytest.raises(CheckError, match="flow failed"):
        block.run_block(tmp_path / "run", views=views)


def test_unknown_rc_set_raises(tmp_path):
    corners = {"typ": TYP, "slow": replace(SLOW, rc="kit_rcx_model1")}
    with pytest.raises(CheckError, match="RC set"):
        block.run_block(tmp_path / "run", corners=corners)


def test_sta_missing_spef_raises(result, tmp_path):
    with pytest.raises(CheckError, match="SPEF"):
        sta.run_sta(result.results / "6_final.v", BLOCK / "constraint.sdc", tmp_path / "none.spef",
                    REPO / "views" / f"plaxel_{TYP.name}.lib", result.design, tmp_path, TYP.name)


def test_sta_garbled_liberty_raises(result, tmp_path):
    lib = tmp_path / "garbled.lib"
    lib.write_text((REPO / "views" / f"plaxel_{TYP.name}.lib").read_text().replace("cell (plx_inv_1)", "cell (plx_inv_1"))
    with pytest.raises(CheckError):
        sta.run_sta(result.results / "6_final.v", BLOCK / "constraint.sdc", result.results / "6_final.spef",
                    lib, result.design, tmp_path, TYP.name)


def test_sta_truncated_report_raises(result):
    text = result.timing[TYP.name].report.read_text()
    cut = text[: text.index(f"{sta.MARK} hold") + 200]
    with pytest.raises(CheckError):
        sta.parse_report(cut, TYP.name, Path("cut.rpt"))
    # a path cut before its slack line
    setup = text.split(f"{sta.MARK} setup\n", 1)[1].split(f"{sta.MARK} hold", 1)[0]
    with pytest.raises(CheckError, match="lacks"):
        sta.parse_paths(setup[: setup.index("slack (MET)") - 20], "max")


def test_sta_unannotated_spef_raises(result):
    text = result.timing[TYP.name].report.read_text()
    assert "Found 0 unannotated drivers." in text
    with pytest.raises(CheckError, match="unannotated"):
        sta.parse_report(text.replace("Found 0 unannotated drivers.", "Found 3 unannotated drivers."),
                         TYP.name, Path("x.rpt"))


def test_sta_path_to_a_constant_output_is_an_unexpected_endpoint(result):
    """An endpoint list that included a constant output (or missed a timed one) fails the STA parse."""
    text = result.timing[TYP.name].report.read_text()
    timed = sorted({p.end_pin for p in result.timing[TYP.name].setup})
    with pytest.raises(CheckError, match="endpoint"):
        sta.parse_report(text, TYP.name, Path("x.rpt"), endpoints=timed + result.constant_outputs[:1])
    with pytest.raises(CheckError, match="endpoint"):
        sta.parse_report(text, TYP.name, Path("x.rpt"), endpoints=timed[1:])


def test_sta_latch_check_removed_or_moved_raises(result):
    """The block's own report with the hold path to DB left out fails the endpoint list; with D's hold check moved
    to WE's rising edge it fails the latch check."""
    text = result.timing[TYP.name].report.read_text()
    setup, rest = text.split(f"{sta.MARK} hold\n", 1)
    hold, tail = rest.split(f"{sta.MARK} worst_max", 1)
    blocks = re.split(r"^(?=Startpoint: )", hold, flags=re.M)
    (db,) = [b for b in blocks if re.search(r"^\s.* cfg0/DB \(plx_cfgbit\)$", b, re.M)]
    ends = sorted({p.end_pin for p in result.timing[TYP.name].setup})
    cut = setup + f"{sta.MARK} hold\n" + hold.replace(db, "") + f"{sta.MARK} worst_max" + tail
    with pytest.raises(CheckError, match="endpoint"):
        sta.parse_report(cut, TYP.name, Path("x.rpt"), endpoints=ends)
    res = sta.parse_report(cut, TYP.name, Path("x.rpt"))
    with pytest.raises(CheckError, match="latch checks"):
        sta.check_latch_paths(res, result.latch_pins)
    (d,) = [b for b in blocks if re.search(r"^\s.* cfg0/D \(plx_cfgbit\)$", b, re.M)]
    moved = d.split("data arrival time", 1)
    moved = moved[0] + "data arrival time" + moved[1].replace("(fall edge)", "(rise edge)")
    res = sta.parse_report(text.replace(d, moved), TYP.name, Path("x.rpt"), endpoints=ends)
    with pytest.raises(CheckError, match="closing edge"):
        sta.check_latch_paths(res, result.latch_pins)
    sta.check_latch_paths(result.timing[TYP.name], result.latch_pins)


def test_def_parser_rejects_unplaced_component():
    text = _def([("c0", "plx_inv_1", 0, 0)]).replace("+ PLACED ( 0 0 ) N", "+ UNPLACED")
    with pytest.raises(CheckError, match="not placed"):
        block.parse_def(text)


def test_def_parser_rejects_wrong_count():
    text = _def([("c0", "plx_inv_1", 0, 0)]).replace("COMPONENTS 1 ;", "COMPONENTS 2 ;")
    with pytest.raises(CheckError, match="states 2"):
        block.parse_def(text)


def test_step_changes_added_removed_resized():
    snaps = [("1_synth", "netlist", {"u0": "plx_inv_1", "u1": "plx_buf_1"}),
             ("2_1_floorplan", "ties", {"u0": "plx_inv_1", "u1": "plx_buf_1", "t0": "plx_tiehi"}),
             ("3_4_place_resized", "resize", {"u0": "plx_inv_2", "t0": "plx_tiehi", "b0": "plx_buf_1",
                                              "b1": "plx_buf_1"})]
    first, second = block.step_changes(snaps)
    assert (first.added, first.removed, first.resized) == ({"plx_tiehi": 1}, {}, {})
    assert second.added == {"plx_buf_1": 2} and second.removed == {"plx_buf_1": 1}
    assert second.resized == {"plx_inv_1->plx_inv_2": 1}
    with pytest.raises(CheckError):
        block.step_changes([])


def test_step_instances_missing_database_raises(tmp_path):
    with pytest.raises(CheckError, match="no database"):
        block.step_instances(tmp_path)


# --- worst values: min and max on unequal inputs, in both orders -----------------------------------------

def _path(endpoint: str, arrival: float, required: float, kind: str = "max") -> str:
    slack = required - arrival if kind == "max" else arrival - required
    req_lines = (f"   4.0000    4.0000   clock vclk (rise edge)\n  {-(4 - required):.4f}    {required:.4f}   output external delay\n"
                 if kind == "max" else
                 f"   0.0000    0.0000   clock vclk (rise edge)\n  {required:.4f}   {required:.4f}   output external delay\n")
    return (f"Startpoint: a0 (input port clocked by vclk)\nEndpoint: {endpoint} (output port clocked by vclk)\n"
            f"Path Group: vclk\nPath Type: {kind}\n\n    Delay      Time   Description\n"
            "-------------------------------------------------------------\n"
            "   0.0000    0.0000   clock vclk (rise edge)\n   0.8000    0.8000 ^ input external delay\n"
            f"   {arrival - 0.8:.4f}    {arrival:.4f} ^ {endpoint} (out)\n             {arrival:.4f}   data arrival time\n\n"
            f"{req_lines}             {required:.4f}   data required time\n"
            "-------------------------------------------------------------\n"
            f"             {required:.4f}   data required time\n             {-arrival:.4f}   data arrival time\n"
            "-------------------------------------------------------------\n"
            f"             {slack:.4f}   slack ({'MET' if slack >= 0 else 'VIOLATED'})\n\n\n")


def _report(setup: list[tuple], hold: list[tuple], limits=((0.5, 0.1), (0.1, 0.01), (8, 1))) -> str:
    smax = min(r - a for _, a, r in setup)
    smin = min(a - r for _, a, r in hold)
    (ls, as_), (lc, ac), (lf, af) = limits
    return "\n".join([
        f"{sta.MARK} setup", "".join(_path(e, a, r) for e, a, r in setup),
        f"{sta.MARK} hold", "".join(_path(e, a, r, "min") for e, a, r in hold),
        f"{sta.MARK} worst_max", f"worst slack max {smax:.4f}",
        f"{sta.MARK} worst_min", f"worst slack min {smin:.4f}",
        f"{sta.MARK} limits",
        "max slew\n\nPin                                      Limit      Slew     Slack\n" + "-" * 66,
        f"c0/A {ls:.4f} {as_:.4f} {ls - as_:.4f} ({'MET' if ls >= as_ else 'VIOLATED'})", "",
        "max fanout\n\nPin                                   Limit Fanout  Slack\n" + "-" * 57,
        f"a0 {lf} {af} {lf - af} ({'MET' if lf >= af else 'VIOLATED'})", "",
        "max capacitance\n\nPin                                      Limit       Cap     Slack\n" + "-" * 66,
        f"c0/Y {lc:.4f} {ac:.4f} {lc - ac:.4f} ({'MET' if lc >= ac else 'VIOLATED'})", "",
        f"{sta.MARK} annotation", "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.",
        f"{sta.MARK} end", ""])


SETUP_A = ("y0", 1.2000, 3.2000)     # slack 2.0, delay 0.4
SETUP_B = ("y1", 2.9000, 3.2000)     # slack 0.3, delay 2.1
HOLD_A = ("y0", 1.2000, -0.8000)     # slack 2.0
HOLD_B = ("y1", 0.9000, -0.8000)     # slack 1.7


@pytest.mark.parametrize("order", [(SETUP_A, SETUP_B), (SETUP_B, SETUP_A)])
def test_worst_slack_is_least_and_delay_greatest(order):
    res = sta.parse_report(_report(list(order), [HOLD_A, HOLD_B]), "x", Path("x.rpt"), endpoints=["y0", "y1"])
    assert res.worst_setup_slack == pytest.approx(0.3)
    assert res.worst_delay == pytest.approx(2.1)


@pytest.mark.parametrize("order", [(HOLD_A, HOLD_B), (HOLD_B, HOLD_A)])
def test_worst_hold_slack_is_least(order):
    res = sta.parse_report(_report([SETUP_A, SETUP_B], list(order)), "x", Path("x.rpt"))
    assert res.worst_hold_slack == pytest.approx(1.7)


def test_parsed_worst_must_equal_opensta_worst():
    text = _report([SETUP_A, SETUP_B], [HOLD_A, HOLD_B]).replace("worst slack max 0.3000", "worst slack max 2.0000")
    with pytest.raises(CheckError, match="differ"):
        sta.parse_report(text, "x", Path("x.rpt"))


def test_missing_endpoint_raises():
    with pytest.raises(CheckError, match="endpoint"):
        sta.parse_report(_report([SETUP_A], [HOLD_A]), "x", Path("x.rpt"), endpoints=["y0", "y1"])


def _latch_path(pin: str, kind: str, check: str, edge: str, slack: float, arrival: float = 1.9) -> str:
    """A path from input d to latch pin b0/<pin> as OpenSTA writes it (clock we, high from 0 to 1 ns): check
    "borrow" (against the opening edge, with its Time Borrowing Information), "setup" or "hold"."""
    required = arrival + slack if kind == "max" else arrival - slack
    line = {"borrow": "time borrowed from endpoint", "setup": "library setup time", "hold": "library hold time"}
    info = ("\nTime Borrowing Information\n" + "-" * 46 + "\nwe nominal pulse width                  1.0000\n"
            "library setup time                     -0.0455\n" + "-" * 46 + "\n"
            "max time borrow                         0.9545\nactual time borrow                      0.0000\n"
            + "-" * 46 + "\n") if check == "borrow" else ""
    return (f"Startpoint: d (input port clocked by we)\nEndpoint: b0 (positive level-sensitive latch clocked by we)\n"
            f"Path Group: we\nPath Type: {kind}\n\n    Delay      Time   Description\n" + "-" * 61 + "\n"
            "   1.0000    1.0000   clock we (fall edge)\n   0.8000    1.8000 ^ input external delay\n"
            f"   0.0000    1.8000 ^ d (in)\n   {arrival - 1.8:.4f}    {arrival:.4f} ^ b0/{pin} (plx_cfgbit)\n"
            f"             {arrival:.4f}   data arrival time\n\n   0.0000    0.0000   clock we ({edge} edge)\n"
            f"   0.0000    {required:.4f}   {line[check]}\n             {required:.4f}   data required time\n"
            + "-" * 61 + f"\n             {required:.4f}   data required time\n"
            f"             {-arrival:.4f}   data arrival time\n" + "-" * 61 + "\n"
            f"             {slack:.4f}   slack ({'MET' if slack >= 0 else 'VIOLATED'})\n\n{info}\n")


def _with_latch(checks: list[tuple], through: float | None = None) -> str:
    """A report of one path (a0 to y0) and the latch checks (pin, kind, check, edge, slack); with through, also a
    path of that delay from input a0 to output q through the latch's pin QB (not a port-to-port path)."""
    text = _report([SETUP_A], [HOLD_A])
    setup = "".join(_latch_path(*c) for c in checks if c[1] == "max")
    hold = "".join(_latch_path(*c) for c in checks if c[1] == "min")
    smax = [2.0] + [c[4] for c in checks if c[1] == "max"]
    if through is not None:
        arrival = 0.8 + through
        out_row = f"   {through:.4f}    {arrival:.4f} ^ q (out)"
        setup += _path("q", arrival, 3.2).replace(out_row, f"   {through:.4f}    {arrival:.4f} v b0/QB (plx_cfgbit)\n"
                                                           f"   0.0000    {arrival:.4f} ^ q (out)")
        smax.append(3.2 - arrival)
    smin = min([2.0] + [c[4] for c in checks if c[1] == "min"])
    text = text.replace(f"{sta.MARK} hold\n", setup + f"{sta.MARK} hold\n")
    text = text.replace(f"{sta.MARK} worst_max", hold + f"{sta.MARK} worst_max")
    text = re.sub(r"worst slack max \S+", f"worst slack max {min(smax):.4f}", text)
    return re.sub(r"worst slack min \S+", f"worst slack min {smin:.4f}", text)


LATCH_OK = [("D", "max", "borrow", "rise", 2.19), ("DB", "max", "setup", "fall", 3.13),
            ("D", "min", "hold", "fall", 0.79), ("DB", "min", "hold", "fall", 0.81)]
LATCH_PINS = ["b0/D", "b0/DB"]


def test_latch_checks_read_from_the_report():
    res = sta.parse_report(_with_latch(LATCH_OK), "x", Path("x.rpt"), endpoints=["y0", *LATCH_PINS])
    sta.check_latch_paths(res, LATCH_PINS)
    got = {(p.kind, p.end_pin): (p.check, p.capture_edge, p.slack) for p in res.latch_paths}
    assert got == {("max", "b0/D"): ("borrow", "rise", 2.19), ("max", "b0/DB"): ("setup", "fall", 3.13),
                   ("min", "b0/D"): ("hold", "fall", 0.79), ("min", "b0/DB"): ("hold", "fall", 0.81)}
    d = next(p for p in res.latch_paths if p.check == "borrow")
    assert (d.borrowed, d.max_borrow) == (0.0, 0.9545) and d.closing_margin == pytest.approx(2.19 + 0.9545)
    assert res.worst_hold_slack == pytest.approx(0.79) and res.worst_delay == pytest.approx(0.4)
    assert "borrows 0.0000 of 0.9545 ns" in block.latch_check_text(d)


@pytest.mark.parametrize("bad,match", [
    ({("D", "min"): ("hold", "rise")}, "closing edge"),          # hold at the opening edge
    ({("DB", "max"): ("setup", "rise")}, "closing edge"),        # setup at the opening edge
    ({("D", "max"): ("borrow", "fall")}, "closing edge"),        # a borrow check at the closing edge
    ({("DB", "min"): None}, "latch checks"),                     # a hold check missing
])
def test_latch_check_missing_or_at_the_wrong_edge_raises(bad, match):
    checks = []
    for c in LATCH_OK:
        key = (c[0], c[1])
        if key in bad and bad[key] is None:
            continue
        checks.append((c[0], c[1], *bad.get(key, c[2:4]), c[4]))
    res = sta.parse_report(_with_latch(checks), "x", Path("x.rpt"))
    with pytest.raises(CheckError, match=match):
        sta.check_latch_paths(res, LATCH_PINS)


def test_borrow_without_its_information_raises():
    text = _with_latch(LATCH_OK).replace("max time borrow", "most time borrow")
    with pytest.raises(CheckError, match="max time borrow"):
        sta.parse_report(text, "x", Path("x.rpt"))


@pytest.mark.parametrize("order", [(0.3, 2.19), (2.19, 0.3)])
def test_least_latch_or_path_slack_is_the_worst(order):
    """The latch's setup slack against the port-to-port path's (2.0 ns): the least of all decides, in both
    orders."""
    checks = [(c[0], c[1], c[2], c[3], order[k]) if c[1] == "max" else c for k, c in enumerate(LATCH_OK)]
    res = sta.parse_report(_with_latch(checks), "x", Path("x.rpt"))
    assert res.worst_setup_slack == pytest.approx(min(0.3, 2.0))


@pytest.mark.parametrize("through", [0.2, 3.0])
def test_worst_delay_counts_no_path_through_a_latch(through):
    """A path from d to q through the latch, shorter or longer than the port-to-port path a0 to y0 (0.4 ns), is no
    port-to-port path: the worst delay stays that path's."""
    res = sta.parse_report(_with_latch(LATCH_OK, through=through), "x", Path("x.rpt"))
    q = next(p for p in res.setup if p.end_pin == "q")
    assert q.cells == ("plx_cfgbit",) and not q.port_to_port and q.delay == pytest.approx(through)
    assert res.worst_delay == pytest.approx(0.4)


@pytest.mark.parametrize("bad", ["typ", "slow"])
def test_latch_hold_just_past_zero_fails(bad):
    def corner(slack):
        checks = [(c[0], c[1], c[2], c[3], slack) if c[:2] == ("D", "min") else c for c in LATCH_OK]
        return sta.parse_report(_with_latch(checks), "x", Path("x.rpt"))
    assert not _block({c: corner(-0.0001 if c == bad else 0.0) for c in ("typ", "slow")}).signed_off
    assert _block({c: corner(0.0) for c in ("typ", "slow")}).signed_off


def test_latch_data_pins_of_a_netlist():
    from plaxel.signoff.block_read import Netlist
    net = Netlist("x", ["d", "we"], ["q"], {"b0": ("plx_cfgbit", {"D": "n0", "DB": "n1", "WE": "we", "Q": "q"}),
                                           "u0": ("plx_buf_1", {"A": "d", "X": "n0"})})
    assert block.latch_data_pins(net) == ["b0/D", "b0/DB"]
    del net.instances["b0"][1]["WE"]
    with pytest.raises(CheckError, match="enable"):
        block.latch_data_pins(net)


def _sta(setup_slack: float, hold_slack: float = 1.0, slew=(0.5, 0.1)) -> sta.StaResult:
    setup = ("y0", 3.2 - setup_slack, 3.2)
    hold = ("y0", -0.8 + hold_slack, -0.8)
    return sta.parse_report(_report([setup], [hold], limits=(slew, (0.1, 0.01), (8, 1))), "x", Path("x.rpt"))


def _block(timing: dict, tap_reach: float = 15.0, unused=(), drc_count: int = 0, match: bool = True,
           hier: bool | None = True, every_cell: bool = True):
    lvs = LvsResult(match, Path("l.log"), Path("c.cdl"), Path("g.gds"), Path("e.cir"))
    lvs_hier = None if hier is None else LvsResult(hier, Path("h.log"), Path("c.cdl"), Path("g.gds"), Path("e.cir"))
    return block.BlockResult(Path("run"), Path("g.gds"), Path("c.cdl"), {"plx_inv_1": 1}, list(unused), 1.0, 1.0,
                             1.0, tap_reach, DrcResult(drc_count, {}, Path("r.lyrdb")), lvs, timing, {}, 20.0,
                             design="x", lvs_hier=lvs_hier, every_cell=every_cell)


@pytest.mark.parametrize("order", [(0.5, 1.5), (1.5, 0.5)])
def test_block_worst_over_corners_both_orders(order):
    timing = {"typ": _sta(order[0]), "slow": _sta(order[1])}
    res = _block(timing)
    assert res.worst_setup_slack == pytest.approx(0.5)
    assert res.worst_delay == pytest.approx(max(t.worst_delay for t in timing.values()))
    assert res.worst_delay == pytest.approx(3.2 - 0.5 - 0.8)   # arrival less input delay of the 0.5 ns path


@pytest.mark.parametrize("bad", ["typ", "slow"])
def test_one_corner_just_past_zero_slack_fails(bad):
    timing = {c: _sta(-0.0001 if c == bad else 0.0) for c in ("typ", "slow")}
    assert not _block(timing).signed_off
    assert _block({c: _sta(0.0) for c in ("typ", "slow")}).signed_off     # just inside: exactly zero


@pytest.mark.parametrize("bad", ["typ", "slow"])
def test_one_corner_hold_or_limit_just_past_fails(bad):
    assert not _block({c: _sta(1.0, hold_slack=-0.0001 if c == bad else 0.0) for c in ("typ", "slow")}).signed_off
    assert not _block({c: _sta(1.0, slew=(0.5, 0.5001) if c == bad else (0.5, 0.5)) for c in ("typ", "slow")}).signed_off
    assert _block({c: _sta(1.0, hold_slack=0.0, slew=(0.5, 0.5)) for c in ("typ", "slow")}).signed_off


def test_block_verdict_limits():
    timing = {"typ": _sta(1.0), "slow": _sta(1.0)}
    assert _block(timing, tap_reach=20.0).signed_off
    assert not _block(timing, tap_reach=20.001).signed_off
    assert not _block(timing, unused=["plx_fill_1"]).signed_off
    assert _block(timing, unused=["plx_fill_1"], every_cell=False).signed_off     # a block of one's own
    assert not _block(timing, drc_count=1).signed_off
    assert not _block(timing, match=False).signed_off
    assert not _block(timing, hier=False).signed_off           # flat match, hierarchical mismatch
    assert not _block(timing, hier=None).signed_off            # hierarchical LVS not run


def test_unused_cells_single_missing():
    every = list(C.CELLS)
    full = dict.fromkeys(every, 1)
    assert block.unused_cells(full, every) == []
    for cell in every:                               # one cell missing, the rest used
        assert block.unused_cells({m: n for m, n in full.items() if m != cell}, every) == [cell]
        assert block.unused_cells(dict(full, **{cell: 0}), every) == [cell]


def _def(comps, rows=((0, 0, 60, 480), (0, 3360, 60, 480))) -> str:
    lines = ["VERSION 5.8 ;", "DESIGN x ;", "UNITS DISTANCE MICRONS 1000 ;", "DIEAREA ( 0 0 ) ( 28800 6720 ) ;"]
    lines += [f"ROW ROW_{i} plx_site {x} {y} N DO {n} BY 1 STEP {s} 0 ;" for i, (x, y, n, s) in enumerate(rows)]
    lines.append(f"COMPONENTS {len(comps)} ;")
    lines += [f"    - {n} {m} + PLACED ( {x} {y} ) N ;" for n, m, x, y in comps]
    lines += ["END COMPONENTS", "END DESIGN", ""]
    return "\n".join(lines)


WIDTHS = {"plx_inv_1": 1440, "plx_tap": 960, "plx_fill_1": 480}


@pytest.mark.parametrize("swap", [False, True])
def test_tap_reach_is_greatest_over_rows_least_over_taps(swap):
    near = [("t0", "plx_tap", 0, 0), ("c0", "plx_inv_1", 960, 0), ("t1", "plx_tap", 20000, 0)]
    far = [("t2", "plx_tap", 0, 3360), ("c1", "plx_inv_1", 12000, 3360), ("t3", "plx_tap", 25000, 3360)]
    rows = (far, near) if swap else (near, far)
    comps = [c for row in rows for c in row]
    if swap:
        comps = comps[::-1]
    p = block.parse_def(_def(comps))
    # near row: inverter [0.96, 2.40], its far edge 1.44 from the tap [0, 0.96];
    # far row: inverter [12.00, 13.44], 12.48 from the tap [0, 0.96] and 13.00 from the tap [25.00, 25.96]:
    # the nearer tap counts (12.48), the farther row decides (12.48 over 1.44)
    assert block.tap_reach(p, WIDTHS, {"plx_tap"}, {"plx_inv_1"}) == pytest.approx(12.48)


def test_tap_reach_row_without_tap_is_infinite():
    p = block.parse_def(_def([("t0", "plx_tap", 0, 0), ("c1", "plx_inv_1", 0, 3360)]))
    assert block.tap_reach(p, WIDTHS, {"plx_tap"}, {"plx_inv_1"}) == float("inf")
    p = block.parse_def(_def([("t0", "plx_tap", 0, 0), ("f1", "plx_fill_1", 0, 3360)]))   # fill has no devices
    assert block.tap_reach(p, WIDTHS, {"plx_tap"}, {"plx_inv_1"}) == 0


def test_run_folder_of_something_else_is_not_removed(tmp_path):
    keep = tmp_path / "keep.txt"
    keep.write_text("not a block run")
    with pytest.raises(CheckError, match="not removing"):
        block.run_block(tmp_path)
    assert keep.read_text() == "not a block run"


def test_block_without_taps_fails_latch_up_drc(runs):
    """Damaged copy: a tap distance wider than the rows leaves the block without ties."""
    res = runs["no_taps"].result()
    print(res.summary())
    assert res.instances.get("plx_tap", 0) == 0 and res.unused_cells == ["plx_tap"]
    assert {"LU.a", "LU.b"} <= set(res.drc.by_rule)
    assert not res.lvs.match                 # the wells are tied to no rail
    assert res.tap_reach_um == float("inf")
    assert not res.signed_off


# --- a hung tool cannot decide -----------------------------------------------------------------------------

def test_hung_openroad_or_make_times_out_and_cannot_decide(tmp_path, monkeypatch, capsys):
    """OpenROAD and make that never return (scripts that sleep, first on PATH), their time-outs made small: each
    step that runs them raises CheckError with the time-out's message, and the command exits 2 (could not
    decide), not 1 (a check failed)."""
    sleeping_tool(monkeypatch, tmp_path / "bin", "openroad", "make")
    monkeypatch.setattr(block, "OPENROAD_TIMEOUT_S", 1)
    monkeypatch.setattr(block, "MAKE_VARS_TIMEOUT_S", 1)
    results = tmp_path / "results"
    results.mkdir()
    for step, _ in block.FLOW_STEPS:                   # never read: OpenROAD hangs first
        (results / f"{step}.odb").write_bytes(b"")
    with pytest.raises(CheckError, match=r"OpenROAD \(read the step databases\) timed out after 1 s"):
        block.step_instances(results)
    lef = REPO / "views" / "plaxel.lef"
    with pytest.raises(CheckError, match=r"OpenROAD \(write the CDL \(write_cdl\)\) timed out after 1 s"):
        block.write_cdl(results / "6_final.odb", lef, lef, tmp_path, "plx_route")
    args = block.make_args(tmp_path / "run", block.PLATFORM_DIR, REPO / "views", tmp_path / "g.gds", BLOCK)
    with pytest.raises(CheckError, match="make stating the flow's variables timed out after 1 s"):
        block.flow_vars(args, cwd=tmp_path)
    assert block.main([str(BLOCK), "--run-dir", str(tmp_path / "run")]) == 2
    err = capsys.readouterr().err
    assert "could not decide" in err and "timed out after 1 s" in err
