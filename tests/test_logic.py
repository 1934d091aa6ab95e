"""Logic of the extracted cells at both corners against the Verilog model's truth table (Icarus), one corner
planted wrong, a damaged netlist, the level thresholds, the stated DC test of tap and fill at its bound, and
garbled or missing input."""
import re
from pathlib import Path

import pytest

from conftest import REPO
from views_common import INV, extracted
from plaxel import CheckError
from plaxel.corners import SLOW, TYP
from plaxel.signoff import logic

CORNERS = (TYP, SLOW)
VERILOG = REPO / "views" / "plaxel.v"


@pytest.fixture(scope="module")
def netlists(built):
    return extracted(str(built))


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return logic.verilog_truth_table(VERILOG, INV, tmp_path_factory.mktemp("tt"))


def test_every_cell_at_both_corners(netlists, tmp_path):
    results = logic.check_all(netlists, VERILOG, tmp_path)
    assert sorted((r.cell, r.corner) for r in results) == sorted(
        (c, k.name) for c in ("plx_inv_1", "plx_tap", "plx_fill_1") for k in CORNERS)
    assert all(r.ok for r in results)
    inv = [r for r in results if r.cell == INV]
    assert all(len(r.rows) == 5 for r in inv)        # 2 DC vectors, 3 transient steps (0, 1, 0)


def test_truth_table_is_read_from_the_verilog(tmp_path, model, netlists):
    ins, outs, table = model
    assert (ins, outs, len(table)) == (["A"], ["Y"], 2)
    # A model with another function gives another table, and the extracted inverter then fails it.
    other = tmp_path / "other.v"
    other.write_text(VERILOG.read_text().replace("assign Y = ~A;", "assign Y = A;"))
    _, _, t2 = logic.verilog_truth_table(other, INV, tmp_path / "tt")
    assert t2 != table and set(t2) == set(table)
    with pytest.raises(logic.LogicMismatch):
        logic.check_all({INV: netlists[INV]}, other, tmp_path / "run")


@pytest.mark.parametrize("wrong", CORNERS, ids=lambda k: k.name)
def test_one_corner_wrong_fails_alone(netlists, model, tmp_path, wrong):
    ins, outs, table = model
    flipped = {v: tuple(1 - b for b in o) for v, o in table.items()}
    with pytest.raises(logic.LogicMismatch) as exc:
        logic.check_all({INV: netlists[INV]}, VERILOG, tmp_path, tables={wrong.name: flipped})
    msg = str(exc.value)
    right = SLOW if wrong is TYP else TYP
    assert f"{INV} {wrong.name}: FAIL" in msg and right.name not in msg
    ok = logic.check_logic(netlists[INV], INV, right, ins, outs, table, tmp_path / "right")
    bad = logic.check_logic(netlists[INV], INV, wrong, ins, outs, flipped, tmp_path / "wrong")
    assert ok.ok and not bad.ok


def test_netlist_without_its_pull_up_fails(netlists, model, tmp_path):
    ins, outs, table = model
    text = Path(netlists[INV]).read_text()
    damaged = tmp_path / "inv.spice"
    damaged.write_text("\n".join(l for l in text.splitlines() if "sg13_lv_pmos" not in l) + "\n")
    for k in CORNERS:
        r = logic.check_logic(damaged, INV, k, ins, outs, table, tmp_path / k.name)
        assert not r.ok and any("MISMATCH" in row and "'A': 0" in row for row in r.rows)


@pytest.mark.parametrize("corner", CORNERS, ids=lambda k: k.name)
def test_level_thresholds(corner):
    v = corner.vdd
    assert logic.level(0.9 * v, v) == 1 and logic.level(0.8999 * v, v) is None
    assert logic.level(0.1 * v, v) == 0 and logic.level(0.1001 * v, v) is None


# ------------------------------------------------------------------ tap and fill: the stated DC test

def _tap_with(tmp_path: Path, extra: str) -> Path:
    p = tmp_path / "plx_tap.spice"
    p.write_text(f".subckt plx_tap VDD VSS\nC0 VDD VSS 0.08f\n{extra}\n.ends\n")
    return p


@pytest.mark.parametrize("corner", CORNERS, ids=lambda k: k.name)
@pytest.mark.parametrize("current,passes", [(1.01e-12, False), (0.99e-12, True)])
def test_tap_leakage_bound(tmp_path, corner, current, passes):
    r_ohm = corner.vdd / current
    r = logic.check_no_logic(_tap_with(tmp_path, f"R0 VDD VSS {r_ohm:.6e}"), "plx_tap", corner, tmp_path / "run")
    assert r.ok == passes


@pytest.mark.parametrize("where", ["VDD 0", "0 VSS"])
def test_dc_test_judges_the_greater_supply_current(tmp_path, where):
    """A current on one supply only, either one: the greater of |I(VDD)| and |I(VSS)| is judged."""
    r = logic.check_no_logic(_tap_with(tmp_path, f"I0 {where} DC 2p"), "plx_tap", TYP, tmp_path / "run")
    assert not r.ok
    assert logic.greatest_current(2e-12, 0.0) == logic.greatest_current(0.0, -2e-12) == 2e-12


def test_tap_with_a_device_fails(tmp_path):
    p = _tap_with(tmp_path, "X0 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1")
    r = logic.check_no_logic(p, "plx_tap", TYP, tmp_path / "run")
    assert not r.ok and "devices: 1" in r.rows[0]


def test_one_bad_cell_among_good_ones(netlists, tmp_path):
    nl = dict(netlists)
    nl["plx_tap"] = _tap_with(tmp_path, "R0 VDD VSS 1e9")
    with pytest.raises(logic.LogicMismatch) as exc:
        logic.check_all(nl, VERILOG, tmp_path / "run")
    msg = str(exc.value)
    assert "plx_tap" in msg and INV not in msg and "plx_fill_1" not in msg


# ------------------------------------------------------------------ garbled and missing input

def test_missing_or_garbled_verilog_fails(tmp_path, netlists):
    with pytest.raises(CheckError):
        logic.verilog_truth_table(tmp_path / "none.v", INV, tmp_path / "a")
    v = tmp_path / "x.v"
    v.write_text(VERILOG.read_text().replace("module plx_inv_1", "module plx_other"))
    with pytest.raises(CheckError):
        logic.verilog_truth_table(v, INV, tmp_path / "b")
    v.write_text(VERILOG.read_text().replace("assign Y = ~A;", ""))          # Y undriven: z
    with pytest.raises(CheckError):
        logic.verilog_truth_table(v, INV, tmp_path / "c")
    v.write_text(VERILOG.read_text().replace("endmodule", "endmodul", 1))
    with pytest.raises(CheckError):
        logic.check_all({INV: netlists[INV]}, v, tmp_path / "d")


def test_missing_or_mismatched_netlist_fails(tmp_path, model, netlists):
    ins, outs, table = model
    with pytest.raises(CheckError):
        logic.check_logic(tmp_path / "none.spice", INV, TYP, ins, outs, table, tmp_path / "a")
    renamed = tmp_path / "inv.spice"
    renamed.write_text(re.sub(r"\bY\b", "Z", Path(netlists[INV]).read_text()))
    with pytest.raises(logic.LogicMismatch):
        logic.check_logic(renamed, INV, TYP, ins, outs, table, tmp_path / "b")


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="iverilog"):
        logic.verilog_truth_table(VERILOG, INV, tmp_path / "a")
