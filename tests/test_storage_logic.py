"""The storage cell's function check (plaxel.signoff.storage) on its schematic and on its extracted netlist
(Magic, with the drivers' extracted netlists) at both corners against the Verilog model: write 0, write 1 and hold both with the data toggling, from the library's own drivers; through
`python -m plaxel logic`; damaged copies caught (tests/cases/storage_cross_coupling_cut.patch at both corners,
storage_access_too_weak_slow.patch at the slow corner alone); one corner's expectation planted wrong failing
that corner alone; each corner's deck its own; a model giving X, a missing netlist, model or tool failing."""
import re
from pathlib import Path

import pytest

from conftest import patched_repo, run_in
from latch_common import CELL, CORNERS, merged_verilog
from plaxel import CheckError
from plaxel.corners import SLOW, TYP
from plaxel.signoff import logic, spice, storage

REPO = Path(__file__).resolve().parents[1]
CUT = "storage_cross_coupling_cut.patch"
WEAK = "storage_access_too_weak_slow.patch"


@pytest.fixture(scope="module")
def verilog(tmp_path_factory):
    return merged_verilog(tmp_path_factory.mktemp("model"))[1]


@pytest.fixture(scope="module")
def model(verilog, tmp_path_factory):
    return storage.model_values(verilog, CELL, tmp_path_factory.mktemp("tb"))


@pytest.fixture(scope="module")
def subs():
    return storage.subckts(storage.schematic_netlists(CELL), CELL)


def _mismatched_steps(r: logic.CornerResult) -> set[int]:
    return {int(row.split()[1]) for row in r.rows if "MISMATCH" in row}


def test_the_sequence_writes_and_holds_both_values():
    labels = [storage.step_label(k) for k in range(len(storage.SEQUENCE))]
    assert {"write 0", "write 1"} <= set(labels)
    for stored in (0, 1):
        held = {lab.split(", data ")[1] for lab in labels if lab.startswith(f"hold {stored},")}
        assert held == {"0", "1"}, stored                       # the data toggle while each value is held
    steps = storage.SEQUENCE
    assert all(sum(a != b for a, b in zip(steps[k], steps[k + 1])) == 1 for k in range(len(steps) - 1))
    assert storage.roles(CELL) == ("WE", "D", ["DB"], ["Q", "QB"])
    assert storage.is_storage(CELL) and not storage.is_storage("plx_inv_1") and not storage.is_storage("nosuch")


def test_model_values_follow_the_last_write(model):
    shown, values = model
    assert shown == ["WE", "D", "DB", "Q", "QB"]
    stored = None
    for k, (en, d) in enumerate(storage.SEQUENCE):
        stored = d if en else stored
        assert values[k] == {"WE": en, "D": d, "DB": 1 - d, "Q": stored, "QB": 1 - stored}, k


def test_schematic_passes_at_both_corners(verilog, tmp_path):
    results = storage.check_cell(storage.schematic_netlists(CELL), CELL, verilog, tmp_path)
    assert [(r.corner, r.ok) for r in results] == [(k.name, True) for k in CORNERS]
    assert all(len(r.rows) == 5 * len(storage.SEQUENCE) for r in results)


def test_extracted_netlist_passes_at_both_corners(verilog, built, tmp_path_factory, tmp_path):
    from views_common import extracted
    nets = extracted(tmp_path_factory, built)
    need = storage.schematic_netlists(CELL)
    results = storage.check_cell({c: nets[c] for c in need}, CELL, verilog, tmp_path)
    assert [(r.corner, r.ok) for r in results] == [(k.name, True) for k in CORNERS], "\n".join(map(str, results))


def test_logic_check_covers_the_latch_cell(verilog, tmp_path):
    nets = storage.schematic_netlists(CELL)
    results = logic.check_all(nets, verilog, tmp_path)
    assert sorted((r.cell, r.corner) for r in results) == sorted((c, k.name) for c in nets for k in CORNERS)
    with pytest.raises(CheckError, match="no netlist of"):
        logic.check_all({CELL: nets[CELL]}, verilog, tmp_path / "alone")


def test_cli_runs_the_storage_check(verilog, tmp_path):
    args = [f"--netlist={c}={p}" for c, p in storage.schematic_netlists(CELL).items()]
    done = run_in(REPO, "-m", "plaxel", "logic", "--verilog", str(verilog), "--run", str(tmp_path), *args,
                  check=False)
    assert done.returncode == 0, done.stderr
    assert f"{CELL} {TYP.name}: ok" in done.stdout and f"{CELL} {SLOW.name}: ok" in done.stdout


def _damaged(patch: str, tmp_path: Path) -> dict:
    copy = patched_repo(patch, tmp_path / "repo")
    return storage.schematic_netlists(CELL, copy)


def test_cross_coupling_cut_fails_at_both_corners(verilog, tmp_path):
    results = storage.check_cell(_damaged(CUT, tmp_path), CELL, verilog, tmp_path / "run")
    assert [r.ok for r in results] == [False, False]
    for r in results:
        # the written 1 is not held: every step from the write of 1 to the next write mismatches
        assert set(range(5, 10)) <= _mismatched_steps(r), r.corner


def test_access_too_weak_fails_at_the_slow_corner_alone(verilog, tmp_path):
    typ, slow = storage.check_cell(_damaged(WEAK, tmp_path), CELL, verilog, tmp_path / "run")
    assert typ.ok, str(typ)
    assert not slow.ok
    assert {0, 10} <= _mismatched_steps(slow)                   # the writes of 0 fail
    assert any(re.search(r"write 0\): Q = .* model 0  MISMATCH", row) for row in slow.rows)


@pytest.mark.parametrize("wrong", CORNERS, ids=lambda k: k.name)
def test_one_corner_planted_wrong_fails_alone(subs, model, tmp_path, wrong):
    shown, values = model
    flipped = [dict(v, Q=1 - v["Q"]) if k == 6 else v for k, v in enumerate(values)]     # one step, one pin
    for k in CORNERS:
        r = storage.check_corner(subs, CELL, k, shown, flipped if k is wrong else values, tmp_path / k.name)
        assert r.ok == (k is not wrong)
        if k is wrong:
            assert _mismatched_steps(r) == {6} and sum("MISMATCH" in row for row in r.rows) == 1


@pytest.mark.parametrize("corner", CORNERS, ids=lambda k: k.name)
@pytest.mark.parametrize("what", ["models", "temperature", "supply", "source level"])
def test_each_corner_deck_is_its_own(subs, corner, what, tmp_path):
    other = SLOW if corner is TYP else TYP
    body, _ = storage.deck(subs, CELL, corner)
    good = spice.write_deck(tmp_path / "good", "t", body)
    logic.check_deck(good, corner)
    edit = {"models": lambda s: s.replace(f"cornerMOSlv.lib {corner.mos_lib}", f"cornerMOSlv.lib {other.mos_lib}"),
            "temperature": lambda s: s.replace(f".temp {corner.temp:g}", f".temp {other.temp:g}"),
            "supply": lambda s: s.replace(f"Vdd vdd 0 {corner.vdd}", f"Vdd vdd 0 {other.vdd}"),
            "source level": lambda s: s.replace(f"PWL(0 {corner.vdd}", f"PWL(0 {other.vdd}", 1)}[what]
    bad_body = edit(body)
    assert bad_body != body
    bad = spice.write_deck(tmp_path / "bad", "t", bad_body)
    with pytest.raises(spice.CornerMismatch, match=corner.name):
        logic.check_deck(bad, corner)


def test_a_model_giving_x_fails(verilog, tmp_path):
    text = verilog.read_text()
    good = "((D ^ DB) === 1'b1) ? D : 1'bx"
    assert text.count(good) == 2
    bad = tmp_path / "x.v"
    bad.write_text(text.replace(good, "((D ^ DB) === 1'b0) ? D : 1'bx"))      # X on every valid write
    with pytest.raises(CheckError, match="must be 0 or 1"):
        storage.model_values(bad, CELL, tmp_path / "a")


def test_missing_input_fails(verilog, tmp_path, monkeypatch):
    with pytest.raises(CheckError, match="not found"):
        storage.model_values(tmp_path / "none.v", CELL, tmp_path / "a")
    nets = storage.schematic_netlists(CELL)
    nets[CELL] = tmp_path / "none.cdl"
    with pytest.raises(CheckError, match="not found"):
        storage.check_cell(nets, CELL, verilog, tmp_path / "b")
    nets = storage.schematic_netlists(CELL)
    renamed = tmp_path / "renamed.cdl"
    renamed.write_text(re.sub(r"\bQB\b", "QN", nets[CELL].read_text()))
    nets[CELL] = renamed
    with pytest.raises(logic.LogicMismatch, match="netlist pins"):
        storage.check_cell(nets, CELL, verilog, tmp_path / "c")
    with pytest.raises(CheckError, match="not a storage cell"):
        storage.roles("plx_inv_1")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="iverilog"):
        storage.model_values(verilog, CELL, tmp_path / "d")
