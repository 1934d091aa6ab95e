"""The gate-level check (plaxel.signoff.gate_level): Icarus simulates the routed block, its tap and fill
instances included, with the library's Verilog models against the block's hand-written behavioural model, every
configuration written through the write port and every data vector driven; the netlist's outputs equal the
model's. Damaged copies (patches under tests/cases/ applied to a copy of the repo: the 4:1 multiplexer's select
pairs exchanged, the two switches' controls in the same sense) fail while the undamaged netlist passes; a
missing netlist, database, model or cell models, a netlist of a cell the library lacks, cell models Icarus cannot
elaborate, ports that differ, a garbled Icarus output and a step count past its limit raise; each term of the
verdict fails on one output of one step; a hung iverilog, vvp or OpenROAD times out with CheckError and the
command exits 2 (could not decide).
The library's block is run once per session (tests/block_common.py)."""
import json
import re
import shutil

import pytest

from block_common import block_result, sleeping_tool
from conftest import REPO, patched_repo
from plaxel import CheckError
from plaxel import __main__ as cli
from plaxel.signoff import block
from plaxel.signoff import gate_level as G
from plaxel.signoff import gate_level_bench as GB

BLOCK = REPO / "blocks" / "plx_route"
SOURCE = BLOCK / "plx_route.v"
MODELS = REPO / "views" / "plaxel.v"
# What the block's intent (blocks/plx_route/README.md) routes where, typed here: each data input to its output.
REACH = {"a0": ["y0"], "a1": ["y0"], "a2": ["y0"], "a3": ["y0"], "b0": ["y1"], "b1": ["y1"], "e0": ["y2"],
         "e1": ["y2"]}


@pytest.fixture(scope="module")
def routed(tmp_path_factory):
    blk = block_result(tmp_path_factory)
    out = tmp_path_factory.mktemp("gate_level") / "plx_route_routed.v"
    return blk, G.routed_netlist(blk.results / "6_final.odb", out)


def test_routed_block_equals_its_model(routed, tmp_path):
    """The routed block (every instance of its database, tap and fill cells included) against the model: every
    configuration, every data vector, every output equal; each data input reaches its output."""
    blk, netlist = routed
    res = G.run_gate_level(netlist, BLOCK, MODELS, tmp_path)
    print(res.summary())
    assert res.instances == blk.instances
    assert res.instances["plx_tap"] > 0 and res.instances["plx_fill_1"] > 0
    assert "plx_fill_1" not in (blk.results / "6_final.v").read_text()      # the flow's own Verilog lacks them
    assert res.roles.config_ports == ("c0", "c1", "c2", "c3") and res.roles.write_enable == "we"
    assert sorted(res.ports.data) == sorted(REACH) and sorted(res.ports.outputs) == ["k0", "k1", "y0", "y1", "y2"]
    assert len(res.steps) == 2 ** 4 * 2 ** 8
    assert res.reach() == REACH
    assert len(res.paths) == 2 ** 4 * 3            # each configuration opens one path to each data output
    assert res.mismatches == [] and res.ok
    G.verdict(res)


def test_source_netlist_equals_its_model(tmp_path):
    """The structural netlist handed to the flow passes too: the undamaged counterpart of the damaged copies."""
    res = G.run_gate_level(SOURCE, BLOCK, MODELS, tmp_path)
    assert res.ok and res.reach() == REACH


def test_model_is_written_by_hand_not_from_cells():
    """The behavioural model instantiates no cell of the library: it states the routing, not the netlist."""
    text = re.sub(r"//[^\n]*", "", (BLOCK / "plx_route_model.v").read_text())
    assert not re.search(r"\bplx_(?!route_model\b)\w+\s+\w+\s*\(", text)
    assert "module plx_route_model" in text


@pytest.mark.parametrize("patch,output", [("gate_level_selects_exchanged.patch", "y0"),
                                          ("gate_level_switches_same_sense.patch", "y2")])
def test_damaged_copy_fails(tmp_path, patch, output):
    copy = patched_repo(patch, tmp_path / "repo")
    block_dir = copy / "blocks" / "plx_route"
    assert (block_dir / "plx_route_model.v").read_text() == (BLOCK / "plx_route_model.v").read_text()
    res = G.run_gate_level(block_dir / "plx_route.v", block_dir, MODELS, tmp_path / "run")
    print(res.summary())
    assert not res.ok and {m.output for m in res.mismatches} == {output}
    with pytest.raises(G.GateLevelMismatch):
        G.verdict(res)


# --- missing or garbled input -------------------------------------------------------------------------------

def _block_copy(tmp_path):
    dst = tmp_path / "plx_route"
    shutil.copytree(BLOCK, dst)
    return dst


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        G.run_gate_level(tmp_path / "none.v", BLOCK, MODELS, tmp_path / "run")


def _drop_cell(text: str, cell: str) -> str:
    """A Liberty text without one cell's group (braces matched)."""
    i = text.index(f"cell ({cell})")
    depth, k = 0, text.index("{", i)
    while True:
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return text[:i] + text[k + 1:]
        k += 1


def test_yosys_refuses_an_instance_of_no_liberty_cell(tmp_path):
    """Yosys reads the netlist against the Liberty cells first: a Liberty file without plx_mux2_1 fails the
    check (the block instantiates it); the same netlist against the committed file passes."""
    lib = tmp_path / "no_mux2.lib"
    lib.write_text(_drop_cell((REPO / "views" / "plaxel_typ_1p20V_25C.lib").read_text(), "plx_mux2_1"))
    with pytest.raises(CheckError, match="plx_mux2_1"):
        G.run_gate_level(SOURCE, BLOCK, MODELS, tmp_path / "run", lib)
    with pytest.raises(CheckError, match="Liberty file"):
        G.run_gate_level(SOURCE, BLOCK, MODELS, tmp_path / "run2", tmp_path / "none.lib")


def test_missing_cell_models_or_model_raises(tmp_path):
    with pytest.raises(CheckError, match="cell models"):
        G.run_gate_level(SOURCE, BLOCK, tmp_path / "none.v", tmp_path / "run")
    blk = _block_copy(tmp_path)
    (blk / "plx_route_model.v").unlink()
    with pytest.raises(CheckError, match="behavioural model missing"):
        G.run_gate_level(SOURCE, blk, MODELS, tmp_path / "run")


def test_missing_database_raises(tmp_path):
    with pytest.raises(CheckError, match="database missing"):
        G.routed_netlist(tmp_path / "6_final.odb", tmp_path / "out.v")


@pytest.mark.parametrize("line", ["export PLAXEL_WRITE_ENABLE = we", "export PLAXEL_CONFIG_PORTS = c0 c1 c2 c3"])
def test_block_folder_without_a_role_raises(tmp_path, line):
    blk = _block_copy(tmp_path)
    cfg = blk / "config.mk"
    cfg.write_text(cfg.read_text().replace(line, ""))
    with pytest.raises(CheckError, match=line.split()[1]):
        G.run_gate_level(SOURCE, blk, MODELS, tmp_path / "run")


def test_netlist_of_no_library_cell_or_cut_raises(tmp_path):
    """An instance of a cell the library lacks is refused by Yosys before Icarus runs; a netlist cut before its
    endmodule raises."""
    bad = tmp_path / "plx_route.v"
    bad.write_text(SOURCE.read_text().replace("plx_inv_2 ia2 ", "plx_nand2_1 ia2 ", 1))
    with pytest.raises(CheckError, match="plx_nand2_1"):
        G.run_gate_level(bad, BLOCK, MODELS, tmp_path / "run")
    cut = tmp_path / "cut.v"
    text = SOURCE.read_text()
    cut.write_text(text[: text.index("endmodule")])
    with pytest.raises(CheckError):
        G.run_gate_level(cut, BLOCK, MODELS, tmp_path / "run2")


def test_cell_models_icarus_cannot_elaborate_raises(tmp_path):
    """Cell models without plx_inv_2: Yosys passes the netlist (the Liberty file has the cell), Icarus cannot
    elaborate it."""
    text = MODELS.read_text()
    start = text.index("module plx_inv_2 ")
    models = tmp_path / "plaxel.v"
    models.write_text(text[:start] + text[text.index("endmodule", start) + len("endmodule"):])
    with pytest.raises(CheckError, match="iverilog failed"):
        G.run_gate_level(SOURCE, BLOCK, models, tmp_path / "run")


def test_model_with_other_ports_raises(tmp_path):
    blk = _block_copy(tmp_path)
    model = blk / "plx_route_model.v"
    model.write_text(model.read_text().replace("y2, k0, k1);", "y2, k0);").replace("output y0, y1, y2, k0, k1;",
                                                                                 "output y0, y1, y2, k0;")
                     .replace("  assign k1 = 1'b0;\n", ""))
    with pytest.raises(CheckError, match="ports"):
        G.run_gate_level(SOURCE, blk, MODELS, tmp_path / "run")


@pytest.mark.parametrize("limit,ok", [(2 ** 12, True), (2 ** 12 - 1, False)])
def test_step_count_limit(monkeypatch, limit, ok):
    """16 configurations by 256 data vectors: 4096 steps, at the limit passes, one over fails."""
    monkeypatch.setattr(GB, "MAX_STEPS", limit)
    roles = G.block_roles(BLOCK)
    if ok:
        assert len(G.bench_ports(SOURCE, roles).data) == 8
    else:
        with pytest.raises(CheckError, match="exceed"):
            G.bench_ports(SOURCE, roles)


PORTS = G.Ports(["a", "c", "we"], ["y", "k"], ["a"])


def _text(rows, done=True):
    return "\n".join([f"STEP {k} {v} {n} {m}" for k, v, n, m in rows] + (["DONE"] if done else [])
                     + ["tb.v:30: $finish called at 12000 (1ps)"]) + "\n"


GOOD = [(0, 0, "01", "01"), (0, 1, "11", "11"), (1, 0, "11", "11"), (1, 1, "01", "01")]


def test_steps_read_from_the_output():
    steps = G.parse_steps(_text(GOOD), PORTS, 1)
    assert steps[(1, 0)] == ("11", "11") and G.mismatches(steps, PORTS) == []
    # a toggles y under both configurations (y = a, then y = !a); k never changes
    assert G.exercised(steps, PORTS) == [(0, "a", "y"), (1, "a", "y")]


@pytest.mark.parametrize("text,match", [
    (_text(GOOD[:3]), "stopped early"),                       # a step missing
    (_text(GOOD, done=False), "no DONE"),
    (_text(GOOD + [(0, 0, "01", "01")]), "twice"),
    (_text(GOOD).replace("STEP 1 1 01 01", "STEP 1 1 0 01"), "not understood"),
    (_text(GOOD) + "VCD warning: something\n", "not understood"),
])
def test_garbled_output_raises(text, match):
    with pytest.raises(CheckError, match=match):
        G.parse_steps(text, PORTS, 1)


@pytest.mark.parametrize("net,model", [("11", "01"), ("00", "01"), ("x1", "01"), ("z1", "01"), ("0x", "01"),
                                       ("01", "x1"), ("x1", "x1")])
def test_one_output_of_one_step_off_fails(net, model):
    """Each term of the verdict: one output of one step differing, the netlist at x or z where the model has 0 or
    1, or the model at x, fails; the rest equal."""
    rows = [r if (r[0], r[1]) != (1, 1) else (1, 1, net, model) for r in GOOD]
    bad = G.mismatches(G.parse_steps(_text(rows), PORTS, 1), PORTS)
    assert len(bad) == 1 and (bad[0].config, bad[0].vector) == (1, 1)
    assert bad[0].output == ("y" if net[0] != model[0] or model[0] not in "01" else "k")


def test_command_without_a_block_run_cannot_decide(tmp_path, capsys):
    assert cli.main(["gate-level", str(tmp_path / "no_run"), "--run-dir", str(tmp_path / "run")]) == 2
    assert "could not decide" in capsys.readouterr().err


# --- a hung tool cannot decide -----------------------------------------------------------------------------

@pytest.mark.parametrize("tool", ["iverilog", "vvp"])
def test_hung_icarus_times_out_and_cannot_decide(tmp_path, monkeypatch, capsys, tool):
    """iverilog or vvp that never returns (a script that sleeps, first on PATH), the time-out made small: CheckError
    with the time-out's message, and the command exits 2 (could not decide), not 1 (a mismatch)."""
    sleeping_tool(monkeypatch, tmp_path / "bin", tool)
    monkeypatch.setattr(G, "TIMEOUT_S", 1)
    with pytest.raises(CheckError, match=f"{tool} timed out after 1 s"):
        G.run_gate_level(SOURCE, BLOCK, MODELS, tmp_path / "run")
    assert G.main(["--netlist", str(SOURCE), "--block", str(BLOCK), "--run-dir", str(tmp_path / "run2")]) == 2
    err = capsys.readouterr().err
    assert "could not decide" in err and f"{tool} timed out after 1 s" in err


def test_hung_openroad_times_out_and_cannot_decide(tmp_path, monkeypatch, capsys):
    """OpenROAD that never returns while it writes the routed netlist from a block run's database: CheckError with
    the time-out's message, and the command on that run exits 2."""
    sleeping_tool(monkeypatch, tmp_path / "bin", "openroad")
    monkeypatch.setattr(block, "OPENROAD_TIMEOUT_S", 1)
    run = tmp_path / "block_run"                       # a block run's record and database (never read)
    res = block.results_dir(run, "plx_route")
    res.mkdir(parents=True)
    (res / "6_final.odb").write_bytes(b"")
    (run / block.RECORD).write_text(json.dumps({"design": "plx_route", "block_dir": str(BLOCK),
                                                "sdc": str(BLOCK / "constraint.sdc")}))
    with pytest.raises(CheckError, match=r"OpenROAD \(write the routed netlist\) timed out after 1 s"):
        G.routed_netlist(res / "6_final.odb", tmp_path / "out" / "plx_route_routed.v")
    assert G.main([str(run), "--run-dir", str(tmp_path / "run")]) == 2
    err = capsys.readouterr().err
    assert "could not decide" in err and "timed out after 1 s" in err
