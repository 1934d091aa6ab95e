"""Gate: the kit's LVS (run_lvs.py, --run_mode=deep) through plaxel.signoff.lvs.

Real runs: the lone tapless inverter matches its hand-written schematic in the well-net form (and not with its
bulks on the rails, which is why that form exists); plx_row_inv and plx_array match their CDL (bulks on the
rails). Damage, each a tests/cases/lvs_*.patch: the only contact of A removed and the Y strip cut (layout; DRC
stays clean, LVS alone fails); W of one device one grid step off each way and L one grid step off each way in
the schematic (fail beside the unchanged schematic, which passes); ports A and Y swapped in the inverter's
.SUBCKT line (the row, which instantiates it by position, fails); one bad cell in the array among good ones.
Garbled input: a stand-in for the kit's Python (PYTHON_EXE) writes chosen logs; each odd log raises CheckError.
"""
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import REPO, patched_repo, run_in
from plaxel import CheckError
from plaxel.signoff import lvs
from plaxel.signoff.drc import run_drc
from plaxel.signoff.lvs import MATCH, MISMATCH, END, read_verdict, run_lvs, well_net_cdl

INV_CDL = REPO / "schematics" / "plx_inv_1.cdl"
LAYOUT_DAMAGE = ["lvs_no_poly_contact", "lvs_y_cut"]
SCHEMATIC_DAMAGE = ["lvs_w_plus5", "lvs_w_minus5", "lvs_l_plus5", "lvs_l_minus5"]


@pytest.fixture(scope="module")
def runs(built, tmp_path_factory):
    """Every real LVS (and the two DRC runs) of this file, started together."""
    base = tmp_path_factory.mktemp("lvs")

    def copy_of(patch: str, build: bool) -> Path:
        copy = patched_repo(f"{patch}.patch", base / patch)
        if build:
            run_in(copy, "-m", "plaxel.library", str(copy / "out"))
        return copy

    def job(key, patch, build, fn):
        def go():
            copy = copies[patch].result() if patch else None
            return fn(copy)
        futures[key] = pool.submit(go)

    futures = {}
    with ThreadPoolExecutor(8) as pool:
        copies = {p: pool.submit(copy_of, p, True) for p in LAYOUT_DAMAGE + ["lvs_ports_swapped", "lvs_w_plus5"]}
        copies.update({p: pool.submit(copy_of, p, False) for p in SCHEMATIC_DAMAGE[1:]})
        job("inv", None, False, lambda c: run_lvs(built / "plx_inv_1.gds", INV_CDL, "plx_inv_1", base / "inv",
                                                   well_nets=True))
        job("inv_rails", None, False, lambda c: run_lvs(built / "plx_inv_1.gds", INV_CDL, "plx_inv_1",
                                                         base / "inv_rails"))
        for top in ("plx_row_inv", "plx_array"):
            job(top, None, False, lambda c, t=top: run_lvs(built / f"{t}.gds", built / f"{t}.cdl", t, base / t))
            job(f"{top}:hier", None, False, lambda c, t=top: run_lvs(built / f"{t}.gds", built / f"{t}.cdl", t,
                                                                     base / f"{t}_hier", flatten=False))
        for p in LAYOUT_DAMAGE:
            job(f"{p}:inv", p, True, lambda c, p=p: run_lvs(c / "out/plx_inv_1.gds", c / "schematics/plx_inv_1.cdl",
                                                            "plx_inv_1", base / f"{p}_inv", well_nets=True))
            job(f"{p}:row", p, True, lambda c, p=p: run_lvs(c / "out/plx_row_inv.gds", c / "out/plx_row_inv.cdl",
                                                            "plx_row_inv", base / f"{p}_row"))
            job(f"{p}:drc", p, True, lambda c, p=p: run_drc(c / "out/plx_row_inv.gds", "plx_row_inv",
                                                            base / f"{p}_drc"))
        for p in SCHEMATIC_DAMAGE:
            job(f"{p}:inv", p, False, lambda c, p=p: run_lvs(built / "plx_inv_1.gds", c / "schematics/plx_inv_1.cdl",
                                                             "plx_inv_1", base / f"{p}_inv", well_nets=True))
        job("lvs_ports_swapped:row", "lvs_ports_swapped", True,
            lambda c: run_lvs(built / "plx_row_inv.gds", c / "out/plx_row_inv.cdl", "plx_row_inv", base / "swap_row"))
        job("lvs_w_plus5:array", "lvs_w_plus5", True,
            lambda c: run_lvs(built / "plx_array.gds", c / "out/plx_array.cdl", "plx_array", base / "w_array"))
        yield futures


def test_lone_inverter_matches_in_well_net_form(runs):
    res = runs["inv"].result()
    assert res.match, res.log
    head = next(ln for ln in res.schematic.read_text().splitlines() if ln.startswith(".SUBCKT plx_inv_1"))
    assert "VPW" not in head.split() and "VNW" not in head.split() and res.schematic != INV_CDL


def test_lone_inverter_with_well_ports_as_pins_does_not_match(runs):
    """Why the well-net form exists: a lone tapless cell has no pins for its wells."""
    assert not runs["inv_rails"].result().match


@pytest.mark.parametrize("top", ["plx_row_inv", "plx_array"])
@pytest.mark.parametrize("form", ["flat", "hier"])
def test_compositions_match(runs, top, form):
    res = runs[top if form == "flat" else f"{top}:hier"].result()
    assert res.match, res.log


@pytest.mark.parametrize("patch", LAYOUT_DAMAGE)
def test_layout_damage_fails_lvs_alone(runs, patch):
    assert not runs[f"{patch}:inv"].result().match
    assert not runs[f"{patch}:row"].result().match
    assert runs[f"{patch}:drc"].result().count == 0           # DRC cannot see it


@pytest.mark.parametrize("patch", SCHEMATIC_DAMAGE)
def test_one_grid_w_or_l_fails_beside_the_drawn_value(runs, patch):
    assert runs["inv"].result().match                         # the unchanged schematic: just inside
    assert not runs[f"{patch}:inv"].result().match


def test_swapped_ports_fail_in_the_row(runs):
    assert runs["plx_row_inv"].result().match
    assert not runs["lvs_ports_swapped:row"].result().match


def test_one_bad_cell_in_the_array_fails(runs):
    """The array's CDL with the one-grid-wide inverter schematic; taps and fills unchanged."""
    assert runs["plx_array"].result().match
    assert not runs["lvs_w_plus5:array"].result().match


# ---- the well-net transform ------------------------------------------------------------------------------

def test_well_net_transform_demotes_the_well_ports_only():
    text = INV_CDL.read_text()
    out = well_net_cdl(text, "plx_inv_1")
    assert ".SUBCKT plx_inv_1 A Y VDD VSS\n" in out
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
        return run_lvs(built / "plx_inv_1.gds", INV_CDL, "plx_inv_1", tmp_path / "run", well_nets=True,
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
    lines = runs["inv"].result().log.read_text().splitlines(keepends=True)
    at = next(i for i, ln in enumerate(lines) if MATCH in ln)
    for n, why in ((at, "no verdict"), (at + 1, "ends before")):
        cut = tmp_path / f"cut{n}.log"
        cut.write_text("".join(lines[:n]))
        with pytest.raises(CheckError, match=why):
            read_verdict(cut)


def test_missing_cdl_raises(built, tmp_path):
    with pytest.raises(CheckError, match="schematic missing"):
        run_lvs(built / "plx_inv_1.gds", tmp_path / "none.cdl", "plx_inv_1", tmp_path / "run")


def test_missing_gds_raises(tmp_path):
    with pytest.raises(CheckError, match="GDS missing"):
        run_lvs(tmp_path / "none.gds", INV_CDL, "plx_inv_1", tmp_path / "run")


def test_gds_without_the_top_cell_raises(built, tmp_path):
    with pytest.raises(CheckError, match="no cell"):
        run_lvs(built / "plx_tap.gds", INV_CDL, "plx_inv_1", tmp_path / "run")


def test_missing_python_raises(built, tmp_path, monkeypatch):
    monkeypatch.setenv("PYTHON_EXE", str(tmp_path / "no_such_python"))
    with pytest.raises(CheckError):
        run_lvs(built / "plx_inv_1.gds", INV_CDL, "plx_inv_1", tmp_path / "run")


def test_missing_klayout_raises(built, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError):
        run_lvs(built / "plx_inv_1.gds", INV_CDL, "plx_inv_1", tmp_path / "run")


def test_cli_exit_codes(fake_kit, built, tmp_path):
    args = [str(built / "plx_inv_1.gds"), str(INV_CDL), "plx_inv_1", str(tmp_path / "run"), "--well-nets"]
    fake_kit(log(MATCH))
    assert lvs.main(args) == 0
    Path(str(tmp_path / "fake_python") + ".json").write_text(json.dumps({"log": log(MISMATCH), "rc": 0, "sleep": 0}))
    assert lvs.main(args) == 1
    Path(str(tmp_path / "fake_python") + ".json").write_text(json.dumps({"log": "", "rc": 0, "sleep": 0}))
    assert lvs.main(args) == 2
