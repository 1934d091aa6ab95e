"""The characterizer on the schematics of plx_mux2_1 and plx_tgsw (with plx_inv_1, whose output edge shapes their
inputs) at typ, on 2 x 2 tables (a monkeypatch of this test, not a switch of the product): the select arcs are
non_unate and the data arcs positive_unate, SB's arc is S's run read from SB's mirrored edge, every input has a
capacitance, the leakage states are the legal ones, the file parses and OpenSTA and Yosys read it; a schematic
with a transmission gate removed, or a missing one, fails."""
import pytest

from conftest import REPO, pool_size
from screen_common import small_facts
from plaxel import CheckError
from plaxel.cells import inputs
from plaxel.corners import TYP
from plaxel.signoff import spice, yosys_read
from plaxel.views import liberty as L
from plaxel.views import states as ST
from plaxel.characterizer import latch, multi, multi_read, run
from plaxel.characterizer.shape import read_shape, shape_deck

MUX2, TGSW, INV = "plx_mux2_1", "plx_tgsw", "plx_inv_1"
SCHEMATICS = REPO / "schematics"
WORKERS = pool_size()       # this file's ngspice pool (one run at a time)


@pytest.fixture(scope="module")
def characterized(tmp_path_factory):
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(run, "kit_facts", small_facts)
        nets = {c: SCHEMATICS / f"{c}.cdl" for c in (INV, MUX2, TGSW)}
        folder = tmp_path_factory.mktemp("multi")
        data = run.characterize(nets, {c: 1.0 for c in nets}, (TYP,), folder, WORKERS)
    text = L.liberty_text(data[TYP.name], TYP, small_facts(TYP))
    return data[TYP.name], text, folder


def test_select_arcs_are_non_unate_and_data_arcs_positive_unate(characterized):
    data, _, _ = characterized
    assert data[MUX2].senses == {("X", "A0"): "positive_unate", ("X", "A1"): "positive_unate",
                                 ("X", "S"): "non_unate", ("X", "SB"): "non_unate"}
    assert data[TGSW].senses == {("Y", "A"): "positive_unate"}


def test_tables_capacitances_and_leakage(characterized):
    data, _, _ = characterized
    for cell in (MUX2, TGSW):
        d = data[cell]
        for arc, tabs in d.tables.items():
            assert all(v > 0 for n in L.TABLES for row in tabs[n].values for v in row), (cell, arc)
        assert set(d.cap) == set(inputs(cell)) and all(c > 0 for pair in d.cap.values() for c in pair)
        legal = {L.when_of(inputs(cell), [s[p] for p in inputs(cell)]) for s in ST.legal_states(cell)}
        assert set(d.leakage) == legal and all(v > 0 for v in d.leakage.values())
    # S and SB switch together on mirrored ramps, and the kit's thresholds mirror each other: SB's delays,
    # timed from its own edge, lie within a picosecond of S's; the output edges (transitions) are the same.
    s, sb = data[MUX2].tables[("X", "S")], data[MUX2].tables[("X", "SB")]
    for n in ("cell_rise", "cell_fall"):
        for a, b in zip(s[n].values, sb[n].values):
            assert a == pytest.approx(b, abs=0.001)
    assert s["rise_transition"].values == sb["rise_transition"].values
    # The switch on, into a load: a delay that grows with the load.
    t = data[TGSW].tables[("Y", "A")]["cell_rise"].values
    assert t[0][1] > t[0][0] and t[1][1] > t[1][0]


def test_the_file_is_read_by_the_parser_opensta_and_yosys(characterized, tmp_path):
    _, text, _ = characterized
    p = tmp_path / "typ.lib"
    p.write_text(text)
    lib = L.read(p)
    assert L.timing_sense(lib, MUX2, "X", "S") == "non_unate"
    assert lib.one("cell", TGSW).one("pin", "Y").simple("three_state") == "!C"
    assert "cells 3" in L.sta_read([p], tmp_path / "sta")
    assert set(yosys_read.read_liberty_files([p], tmp_path / "yosys")) == {INV, MUX2, TGSW}
    summary = run.summary({TYP.name: p})
    assert "X<-S" in summary and "non_unate" in summary
    assert L.compare(p, p) == []


def test_a_schematic_without_a_transmission_gate_fails(characterized, tmp_path):
    """plx_mux2_1 with A1's transmission gate removed: M floats while S = 1, and the A1 arc's decks fail."""
    _, _, folder = characterized
    text = (SCHEMATICS / f"{MUX2}.cdl").read_text()
    cut = "\n".join(line for line in text.splitlines() if not line.startswith(("MN1 ", "MP1 ")))
    assert cut != text
    bad = tmp_path / f"{MUX2}.cdl"
    bad.write_text(cut)
    sub = spice.read_subckt(bad, MUX2)
    facts = small_facts(TYP)
    inv = spice.read_subckt(SCHEMATICS / f"{INV}.cdl", INV)
    body, names, (_, t2) = shape_deck(inv, "A", "Y", TYP, facts)
    res = spice.run_deck(tmp_path / "shape", "shape", body, names, corner=TYP)
    shape = read_shape(tmp_path / "shape", TYP, facts, t2, res)
    jobs, meta = multi.table_jobs(sub, MUX2, TYP, facts, shape, tmp_path / "decks")
    keep = [k for k, m in enumerate(meta) if m.ex.pin == "A1"]
    with pytest.raises(CheckError, match="A1"):    # the output never crosses: a failed measurement, or its level
        results = spice.run_decks([jobs[k] for k in keep], WORKERS)
        multi_read.read_tables([meta[k] for k in keep], results, facts, L.CellData(MUX2, 1.0))


def test_a_missing_schematic_fails(tmp_path):
    with pytest.raises(CheckError):
        run.characterize({MUX2: tmp_path / "none.cdl"}, {MUX2: 1.0}, (TYP,), tmp_path, 1)


def test_a_cell_of_several_inputs_needs_the_inverter_for_its_edges(tmp_path):
    with pytest.raises(CheckError, match="inverter"):
        run.characterize({MUX2: SCHEMATICS / f"{MUX2}.cdl"}, {MUX2: 1.0}, (TYP,), tmp_path, 1)
    assert latch.driver_cell([MUX2, TGSW, INV]) == INV


def test_cli_refuses_a_netlist_item_that_is_not_cell_equals_path(tmp_path):
    import subprocess
    import sys
    proc = subprocess.run([sys.executable, "-m", "plaxel.characterizer", "--out", str(tmp_path), "--netlist",
                           str(SCHEMATICS / f"{MUX2}.cdl")], cwd=REPO, capture_output=True, text=True)
    assert proc.returncode == 1 and "CELL=PATH" in proc.stderr
