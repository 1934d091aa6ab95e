"""The block: plx_chain routes, its merged GDS is DRC clean and matches LVS, OpenSTA times it at both corners,
it uses every plaxel cell; garbled inputs make the sign-off raise; its worst values pick min and max right."""
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from conftest import REPO, patched_repo
from plaxel import CheckError
from plaxel import template as T
from plaxel.corners import CORNERS, SLOW, TYP
from plaxel.rules import RULES
from plaxel.signoff import block
from plaxel.signoff import sta
from plaxel.signoff.drc import DrcResult
from plaxel.signoff.lvs import LvsResult
from plaxel.views.lef import parse_lef
from block_common import block_result

CELLS = ("plx_inv_1", "plx_tap", "plx_fill_1")
N_INVERTERS = 6 + 10 + 14 + 18
OUTPUTS = ["y0", "y1", "y2", "y3"]


@pytest.fixture(scope="module")
def result(tmp_path_factory):
    """The session's one block run, shared with test_block_sim.py when both run in one process."""
    return block_result(tmp_path_factory)


# --- the routed block ------------------------------------------------------------------------------------

def test_block_routes(result):
    res = block.results_dir(result.run_dir)
    for name in ("6_final.gds", "6_final.def", "6_final.odb", "6_final.v", "6_final.spef"):
        assert (res / name).stat().st_size > 0
    log = (result.run_dir / "flow" / "logs" / "ihp-sg13g2" / "plx_chain" / "base" / "5_2_route.log").read_text()
    assert re.search(r"Number of violations = 0\.", log)   # the detailed router's own count


def test_block_drc_clean(result):
    assert result.drc.count == 0, result.drc.table()
    assert result.drc.report.is_file()


def test_block_lvs_matches(result):
    assert result.lvs.match, result.lvs.log
    text = result.cdl.read_text()
    assert re.search(r"^\.SUBCKT plx_chain ", text, re.M)
    for cell in CELLS:                       # the hand-written schematics precede the routed netlist
        assert re.search(rf"^\.SUBCKT {cell} ", text, re.M)


def test_block_sta_both_corners(result):
    assert set(result.timing) == {TYP.name, SLOW.name}
    for name, t in result.timing.items():
        assert sorted(p.endpoint for p in t.setup) == OUTPUTS
        assert sorted(p.endpoint for p in t.hold) == OUTPUTS
        assert t.worst_setup_slack == min(p.slack for p in t.setup)
        assert abs(t.worst_setup_slack - t.sta_worst_max) < 2e-4
        assert t.met, name
    # the slow corner is slower on the longest chain
    assert result.timing[SLOW.name].worst_delay > result.timing[TYP.name].worst_delay
    assert result.worst_setup_slack == min(t.worst_setup_slack for t in result.timing.values())


def test_block_signed_off(result):
    print(result.summary())
    assert result.signed_off


def test_block_uses_every_cell(result, tmp_path):
    """Instances per master counted by OpenROAD from the routed database, beside the DEF count."""
    res = block.results_dir(result.run_dir)
    tcl = tmp_path / "count.tcl"
    tcl.write_text(f"read_db {res / '6_final.odb'}\n"
                   "foreach inst [[ord::get_db_block] getInsts] { puts \"INST [[$inst getMaster] getName]\" }\n")
    out = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True,
                         text=True, check=True).stdout
    counts = {}
    for master in re.findall(r"^INST (\S+)$", out, re.M):
        counts[master] = counts.get(master, 0) + 1
    assert counts == result.instances
    for cell in CELLS:
        assert counts.get(cell, 0) > 0, cell
    assert counts["plx_inv_1"] == N_INVERTERS
    assert set(counts) == set(parse_lef(REPO / "views" / "plaxel.lef").macros)
    assert result.unused_cells == []


def test_block_tap_reach_within_latch_up_rule(result):
    assert result.lu_limit_um == RULES["LU.a"] == RULES["LU.b"] == 20
    assert 0 < result.tap_reach_um <= result.lu_limit_um


# --- the platform matches the template -------------------------------------------------------------------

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


# --- garbled inputs make the sign-off raise --------------------------------------------------------------

def _copy_platform(tmp_path: Path) -> Path:
    return Path(shutil.copytree(REPO / "platform", tmp_path / "platform"))


def _copy_views(tmp_path: Path) -> Path:
    return Path(shutil.copytree(REPO / "views", tmp_path / "views"))


@pytest.mark.parametrize("name", ["make_tracks.tcl", "setRC.tcl", "pdn.tcl", "tapcell.tcl", "no_cts.tcl"])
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
    res = block.results_dir(result.run_dir)
    with pytest.raises(CheckError, match="SPEF"):
        sta.run_sta(res / "6_final.v", REPO / "blocks" / "plx_chain" / "constraint.sdc", tmp_path / "none.spef",
                    REPO / "views" / f"plaxel_{TYP.name}.lib", "plx_chain", tmp_path, TYP.name)


def test_sta_garbled_liberty_raises(result, tmp_path):
    res = block.results_dir(result.run_dir)
    lib = tmp_path / "garbled.lib"
    lib.write_text((REPO / "views" / f"plaxel_{TYP.name}.lib").read_text().replace("cell (plx_inv_1)", "cell (plx_inv_1"))
    with pytest.raises(CheckError):
        sta.run_sta(res / "6_final.v", REPO / "blocks" / "plx_chain" / "constraint.sdc", res / "6_final.spef",
                    lib, "plx_chain", tmp_path, TYP.name)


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


def test_def_parser_rejects_unplaced_component():
    text = _def([("c0", "plx_inv_1", 0, 0)]).replace("+ PLACED ( 0 0 ) N", "+ UNPLACED")
    with pytest.raises(CheckError, match="not placed"):
        block.parse_def(text)


def test_def_parser_rejects_wrong_count():
    text = _def([("c0", "plx_inv_1", 0, 0)]).replace("COMPONENTS 1 ;", "COMPONENTS 2 ;")
    with pytest.raises(CheckError, match="states 2"):
        block.parse_def(text)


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


def _sta(setup_slack: float, hold_slack: float = 1.0, slew=(0.5, 0.1)) -> sta.StaResult:
    setup = ("y0", 3.2 - setup_slack, 3.2)
    hold = ("y0", -0.8 + hold_slack, -0.8)
    return sta.parse_report(_report([setup], [hold], limits=(slew, (0.1, 0.01), (8, 1))), "x", Path("x.rpt"))


def _block(timing: dict, tap_reach: float = 15.0, unused=(), drc_count: int = 0, match: bool = True):
    return block.BlockResult(Path("run"), Path("g.gds"), Path("c.cdl"), {"plx_inv_1": 1}, list(unused), 1.0, 1.0,
                             1.0, tap_reach, DrcResult(drc_count, {}, Path("r.lyrdb")),
                             LvsResult(match, Path("l.log"), Path("c.cdl"), Path("g.gds"), Path("e.cir")),
                             timing, {}, 20.0)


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
    assert not _block(timing, drc_count=1).signed_off
    assert not _block(timing, match=False).signed_off


def test_unused_cells_single_missing():
    assert block.unused_cells({"plx_inv_1": 3, "plx_tap": 1, "plx_fill_1": 2}, list(CELLS)) == []
    assert block.unused_cells({"plx_inv_1": 3, "plx_tap": 1}, list(CELLS)) == ["plx_fill_1"]
    assert block.unused_cells({"plx_inv_1": 3, "plx_tap": 1, "plx_fill_1": 0}, list(CELLS)) == ["plx_fill_1"]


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


def test_block_without_taps_fails_latch_up_drc(tmp_path):
    """Damaged copy: a tap distance wider than the rows leaves the block without ties."""
    copy = patched_repo("block_no_taps.patch", tmp_path / "repo")
    res = block.run_block(tmp_path / "run", platform_dir=copy / "platform")
    print(res.summary())
    assert res.instances.get("plx_tap", 0) == 0 and res.unused_cells == ["plx_tap"]
    assert {"LU.a", "LU.b"} <= set(res.drc.by_rule)
    assert not res.lvs.match                 # the wells are tied to no rail
    assert res.tap_reach_um == float("inf")
    assert not res.signed_off
