"""Gate: the kit's LVS (run_lvs.py, --run_mode=deep) through plaxel.signoff.lvs.

Real runs, over every cell of plaxel.cells.CELLS and every composition of plaxel.library.compositions(): each
tapless cell alone matches its hand-written schematic in the well-net form (and not with its well ports as
pins, which is why that form exists); every between-taps row and the array match their CDL (cells instantiated
by position in the Verilog port order, well ports on the rails), flattened and hierarchical.
Damage, each a tests/cases/*.patch: in plx_inv_1 the only contact of A removed and the Y strip cut, in
plx_cfgbit the poly contact of the Q gate's cross-coupling left out, in plx_mux4_1 the inner node M23 cut from
its second-level transmission gate (layout; DRC stays clean, LVS alone and in the row fail); W of one device
one grid step off each way and L one grid step off each way in the plx_inv_1 schematic, W of the buffer's input NMOS, of one inv_2 finger and of a plx_cfgbit pull-up one grid step off
(each fails beside the unchanged schematic, which passes); ports A and Y swapped in the inverter's .SUBCKT line,
inputs D and WE in plx_cfgbit's and data A0 and select S in plx_mux2_1's (asymmetric cells) (each cell alone
still matches; its row, which instantiates it by position, fails); one bad cell in the array among good ones.
Garbled input: a stand-in for the kit's Python (PYTHON_EXE) writes chosen logs; each odd log raises CheckError.
"""
import json
import re
import sys
from pathlib import Path

import pytest

from conftest import CASES, REPO, patched_repo, run_in
from once import batch
from plaxel import CheckError
from plaxel import library
from plaxel.cells import CELLS, tapless
from plaxel.rules import RULES
from plaxel.signoff import lvs
from plaxel.signoff.drc import run_drc
from plaxel.signoff.lvs import MATCH, MISMATCH, END, read_verdict, run_lvs, well_net_cdl

INV = "plx_inv_1"                   # the cell that the layout damage, the port swap and lvs_w_plus5 damage
INV_CDL = REPO / "schematics" / f"{INV}.cdl"
INV_ROW = library.row_name(INV)
TAPLESS = [n for n in CELLS if tapless(n)]
COMPOSITIONS = list(library.compositions())
CFG = "plx_cfgbit"
LAYOUT_DAMAGE = {"lvs_no_poly_contact": INV, "lvs_y_cut": INV, "lvs_cfgbit_cross_cut": CFG,   # patch -> cell
                 "lvs_mux4_inner_cut": "plx_mux4_1"}
PORT_SWAPS = {"lvs_ports_swapped": INV, "lvs_cfgbit_inputs_swapped": CFG,                   # patch -> cell
              "lvs_mux2_inputs_swapped": "plx_mux2_1"}
SCHEMATIC_DAMAGE = {                # patch -> the cell whose schematic it damages (the file it patches)
    "lvs_w_plus5": INV, "lvs_w_minus5": INV, "lvs_l_plus5": INV, "lvs_l_minus5": INV,
    "lvs_buf_1_w_plus5": "plx_buf_1", "lvs_inv_2_w_minus5": "plx_inv_2", "lvs_cfgbit_w_plus5": CFG,
}


def schematic_path(name: str, repo: Path = REPO) -> Path:
    return repo / "schematics" / f"{name}.cdl"


@pytest.fixture(scope="module")
def runs(built, tmp_path_factory):
    """Every real LVS (and the two DRC runs) of this file, run together once per session."""
    def jobs(base, submit):
        def copy_of(patch: str, build: bool) -> Path:
            copy = patched_repo(f"{patch}.patch", base / patch)
            if build:
                run_in(copy, "-m", "plaxel.library", str(copy / "out"))
            return copy

        for name in TAPLESS:
            submit(name, lambda n=name: run_lvs(built / f"{n}.gds", schematic_path(n), n, base / n, well_nets=True))
            submit(f"{name}:rails", lambda n=name: run_lvs(built / f"{n}.gds", schematic_path(n), n,
                                                           base / f"{n}_rails"))
        for top in COMPOSITIONS:
            submit(top, lambda t=top: run_lvs(built / f"{t}.gds", built / f"{t}.cdl", t, base / t))
            submit(f"{top}:hier", lambda t=top: run_lvs(built / f"{t}.gds", built / f"{t}.cdl", t,
                                                        base / f"{t}_hier", flatten=False))
        for p in [*LAYOUT_DAMAGE, *PORT_SWAPS, "lvs_w_plus5"]:
            submit(f"copy:{p}", lambda p=p: copy_of(p, True))
        for p in SCHEMATIC_DAMAGE:
            if p != "lvs_w_plus5":                         # built above, for the array
                submit(f"copy:{p}", lambda p=p: copy_of(p, False))
        for p, n in LAYOUT_DAMAGE.items():
            row = library.row_name(n)
            submit(f"{p}:cell", lambda c, p=p, n=n: run_lvs(c / f"out/{n}.gds", schematic_path(n, c), n,
                                                            base / f"{p}_cell", well_nets=True), f"copy:{p}")
            submit(f"{p}:row", lambda c, p=p, r=row: run_lvs(c / f"out/{r}.gds", c / f"out/{r}.cdl", r,
                                                             base / f"{p}_row"), f"copy:{p}")
            submit(f"{p}:drc", lambda c, p=p, r=row: run_drc(c / f"out/{r}.gds", r, base / f"{p}_drc"),
                   f"copy:{p}")
        for p, name in SCHEMATIC_DAMAGE.items():
            submit(f"{p}:cell", lambda c, p=p, n=name: run_lvs(built / f"{n}.gds", schematic_path(n, c), n,
                                                               base / f"{p}_cell", well_nets=True), f"copy:{p}")
        for p, n in PORT_SWAPS.items():
            row = library.row_name(n)
            submit(f"{p}:cell", lambda c, p=p, n=n: run_lvs(built / f"{n}.gds", schematic_path(n, c), n,
                                                            base / f"{p}_cell", well_nets=True), f"copy:{p}")
            submit(f"{p}:row", lambda c, p=p, r=row: run_lvs(built / f"{r}.gds", c / f"out/{r}.cdl", r,
                                                             base / f"{p}_row"), f"copy:{p}")
        submit("lvs_w_plus5:array", lambda c: run_lvs(built / "plx_array.gds", c / "out/plx_array.cdl", "plx_array",
                                                      base / "w_array"), "copy:lvs_w_plus5")

    return batch(tmp_path_factory, "lvs", jobs)


@pytest.mark.parametrize("name", TAPLESS)
def test_lone_tapless_cell_matches_in_well_net_form(runs, name):
    res = runs[name].result()
    assert res.match, res.log
    head = next(ln for ln in res.schematic.read_text().splitlines() if ln.upper().startswith(f".SUBCKT {name.upper()} "))
    assert "VPW" not in head.split() and "VNW" not in head.split() and res.schematic != schematic_path(name)


@pytest.mark.parametrize("name", TAPLESS)
def test_lone_tapless_cell_with_well_ports_as_pins_does_not_match(runs, name):
    """Why the well-net form exists: a lone tapless cell has no pins for its wells."""
    assert not runs[f"{name}:rails"].result().match


@pytest.mark.parametrize("top", COMPOSITIONS)
@pytest.mark.parametrize("form", ["flat", "hier"])
def test_compositions_match(runs, top, form):
    res = runs[top if form == "flat" else f"{top}:hier"].result()
    assert res.match, res.log


@pytest.mark.parametrize("patch", LAYOUT_DAMAGE)
def test_layout_damage_fails_lvs_alone(runs, patch):
    assert not runs[f"{patch}:cell"].result().match
    assert not runs[f"{patch}:row"].result().match
    assert runs[f"{patch}:drc"].result().count == 0           # DRC cannot see it


def _devices(cdl: Path, name: str) -> dict[str, tuple[float, float]]:
    """Device name -> (W, L) in um of subckt name in a CDL file."""
    text = cdl.read_text()
    body = re.search(rf"^\.SUBCKT {name} .*?^\.ENDS", text, re.M | re.S | re.I)
    assert body, f"{cdl} has no .SUBCKT {name}"
    out = {}
    for line in body.group(0).splitlines():
        if line[:1].upper() == "M":
            w, l = (float(re.search(rf"\b{k}=([0-9.]+)u", line, re.I).group(1)) for k in "wl")
            out[line.split()[0]] = (w, l)
    return out


@pytest.mark.parametrize("patch", SCHEMATIC_DAMAGE)
def test_one_grid_w_or_l_fails_beside_the_drawn_value(runs, patch):
    name = SCHEMATIC_DAMAGE[patch]
    assert runs[name].result().match                          # the unchanged schematic: just inside
    assert not runs[f"{patch}:cell"].result().match
    drawn, damaged = _devices(schematic_path(name), name), _devices(schematic_path(name, runs[f"copy:{patch}"].result()), name)
    changed = {(d, k) for d in drawn for k in (0, 1) if drawn[d][k] != damaged[d][k]}
    assert len(changed) == 1, changed                         # one figure of one device, one grid step off
    (dev, k), = changed
    assert abs(damaged[dev][k] - drawn[dev][k]) == pytest.approx(RULES["grid"], abs=1e-9)


@pytest.mark.parametrize("patch", PORT_SWAPS)
def test_swapped_ports_fail_in_the_row(runs, patch):
    name = PORT_SWAPS[patch]
    assert runs[library.row_name(name)].result().match
    assert runs[f"{patch}:cell"].result().match               # alone, pins match by name
    assert not runs[f"{patch}:row"].result().match


def test_one_bad_cell_in_the_array_fails(runs):
    """The array's CDL with the one-grid-wide inverter schematic; every other cell unchanged."""
    assert runs["plx_array"].result().match
    assert not runs["lvs_w_plus5:array"].result().match


@pytest.mark.parametrize("patch", [*LAYOUT_DAMAGE, *PORT_SWAPS, *SCHEMATIC_DAMAGE])
def test_patch_says_it_is_a_deliberate_bug(patch):
    assert (CASES / f"{patch}.patch").read_text().startswith("# Deliberate test bug")


# ---- the well-net transform ------------------------------------------------------------------------------

def test_well_net_transform_demotes_the_well_ports_only():
    text = INV_CDL.read_text()
    out = well_net_cdl(text, INV)
    assert f".SUBCKT {INV} {' '.join(CELLS[INV].PINS)}\n" in out
    devices = [ln for ln in text.splitlines() if ln.startswith("M")]
    assert devices and all(ln in out.splitlines() for ln in devices)      # device lines exactly as written


def test_well_net_transform_joins_continuations():
    text = ".SUBCKT c A Y VDD VSS\n+ VNW VPW\nMN0 Y A VSS VPW sg13_lv_nmos\n+ w=0.64u l=0.13u\n.ENDS\n"
    out = well_net_cdl(text, "c")
    assert ".SUBCKT c A Y VDD VSS\n" in out and "MN0 Y A VSS VPW sg13_lv_nmos w=0.64u l=0.13u" in out


@pytest.mark.parametrize("text,why", [
    (".SUBCKT other A Y VDD VSS VNW VPW\nMN0 Y A VSS VPW sg13_lv_nmos w=1u l=1u\n.ENDS\n", "no .SUBCKT"),
    (".SUBCKT c A Y VDD VSS VNW VPW\nMN0 Y A VSS VPW sg13_lv_nmos w=1u l=1u\n", "no .ENDS"),
    (".SUBCKT c A Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=1u l=1u\n.ENDS\n", "no well port"),
    (".SUBCKT c A Y VDD VSS VPW\nMN0 Y A VSS VPW sg13_lv_nmos w=1u l=1u\n.ENDS\n", "no well port"),
])
def test_well_net_transform_refuses_odd_schematics(text, why):
    with pytest.raises(CheckError, match=why):
        well_net_cdl(text, "c")


# ---- garbled input ---------------------------------------------------------------------------------------

def log(verdict: str | None, end: bool = True) -> str:
    """A deck log in the form the kit writes; verdict is MATCH, MISMATCH, both, or None."""
    stamp = "2026-01-01 00:00:00 +0000: Memory Usage (400000K) : "
    lines = [stamp + "Starting SG13G2 LVS Comparison in strict port mode."]
    if verdict in (MISMATCH, "both"):
        lines += [stamp + "xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx", stamp + "ERROR : " + MISMATCH]
    if verdict in (MATCH, "both"):
        lines += [stamp + "==========================================", stamp + "INFO : " + MATCH]
    if end:
        lines.append(stamp + END + " 1.1 seconds")
    return "\n".join(lines) + "\n"


@pytest.fixture
def fake_kit(built, tmp_path, monkeypatch):
    """PYTHON_EXE replaced by a script that writes a chosen deck log, sleeps, and exits with a chosen code."""
    exe = tmp_path / "fake_python"
    exe.write_text(f"#!{sys.executable}\n" + '''
import json, pathlib, sys, time
cfg = json.loads(pathlib.Path(sys.argv[0] + ".json").read_text())
args = dict(a[2:].split("=", 1) for a in sys.argv[2:] if a.startswith("--") and "=" in a)
time.sleep(cfg["sleep"])
if cfg["log"] is not None:
    name = pathlib.Path(args["layout"]).name.split(".")[0] + ".log"
    (pathlib.Path(args["run_dir"]) / name).write_text(cfg["log"])
sys.exit(cfg["rc"])
''')
    exe.chmod(0o755)
    monkeypatch.setenv("PYTHON_EXE", str(exe))

    def run(text, rc=0, sleep=0.0, timeout=lvs.TIMEOUT_S):
        Path(str(exe) + ".json").write_text(json.dumps({"log": text, "rc": rc, "sleep": sleep}))
        return run_lvs(built / f"{INV}.gds", INV_CDL, INV, tmp_path / "run", well_nets=True,
                       timeout=timeout)
    return run


def test_stand_in_reads_well_formed_logs(fake_kit):
    assert fake_kit(log(MATCH)).match is True
    assert fake_kit(log(MISMATCH)).match is False


@pytest.mark.parametrize("text,rc,why", [
    (None, 0, "log missing"),
    ("", 0, "no verdict"),
    (log(None), 0, "no verdict"),
    (log(MATCH).split("INFO :")[0], 0, "no verdict"),
    (log("both"), 0, "2 verdict lines"),
    (log(MATCH) + log(MATCH), 0, "2 verdict lines"),
    (log(MATCH, end=False), 0, "ends before"),
    (log(MISMATCH, end=False), 0, "ends before"),
    (log(MATCH), 1, "failed to run"),
])
def test_garbled_log_raises(fake_kit, text, rc, why):
    with pytest.raises(CheckError, match=why):
        fake_kit(text, rc)


def test_time_out_raises(fake_kit):
    with pytest.raises(CheckError, match="timed out"):
        fake_kit(log(MATCH), sleep=5, timeout=0.5)


def test_stale_log_is_not_read(fake_kit):
    fake_kit(log(MATCH))
    with pytest.raises(CheckError, match="log missing"):
        fake_kit(None)


def test_truncated_real_log_raises(runs, tmp_path):
    lines = runs[INV].result().log.read_text().splitlines(keepends=True)
    at = next(i for i, ln in enumerate(lines) if MATCH in ln)
    for n, why in ((at, "no verdict"), (at + 1, "ends before")):
        cut = tmp_path / f"cut{n}.log"
        cut.write_text("".join(lines[:n]))
        with pytest.raises(CheckError, match=why):
            read_verdict(cut)


def test_missing_cdl_raises(built, tmp_path):
    with pytest.raises(CheckError, match="schematic missing"):
        run_lvs(built / f"{INV}.gds", tmp_path / "none.cdl", INV, tmp_path / "run")


def test_missing_gds_raises(tmp_path):
    with pytest.raises(CheckError, match="GDS missing"):
        run_lvs(tmp_path / "none.gds", INV_CDL, INV, tmp_path / "run")


def test_gds_without_the_top_cell_raises(built, tmp_path):
    with pytest.raises(CheckError, match="no cell"):
        run_lvs(built / "plx_tap.gds", INV_CDL, INV, tmp_path / "run")


def test_missing_python_raises(built, tmp_path, monkeypatch):
    monkeypatch.setenv("PYTHON_EXE", str(tmp_path / "no_such_python"))
    with pytest.raises(CheckError):
        run_lvs(built / f"{INV}.gds", INV_CDL, INV, tmp_path / "run")


def test_missing_klayout_raises(built, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError):
        run_lvs(built / f"{INV}.gds", INV_CDL, INV, tmp_path / "run")


def test_cli_exit_codes(fake_kit, built, tmp_path):
    args = [str(built / f"{INV}.gds"), str(INV_CDL), INV, str(tmp_path / "run"), "--well-nets"]
    fake_kit(log(MATCH))
    assert lvs.main(args) == 0
    Path(str(tmp_path / "fake_python") + ".json").write_text(json.dumps({"log": log(MISMATCH), "rc": 0, "sleep": 0}))
    assert lvs.main(args) == 1
    Path(str(tmp_path / "fake_python") + ".json").write_text(json.dumps({"log": "", "rc": 0, "sleep": 0}))
    assert lvs.main(args) == 2
