"""Liberty views: the committed files equal the regenerated ones (1 % or 0.5 ps), their content and the kit's
thresholds, the compare rule at its limits on each side and branch, garbled and missing input, the worst-value
figures on unequal inputs in both orders, the ngspice runner's failures, and OpenSTA reading both files."""
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import REPO
from views_common import INV, attr, cell_span, drop_group, edit_entries, entry, set_attr
from plaxel import CheckError
from plaxel.corners import SLOW, TYP
from plaxel.signoff import spice
from plaxel.views import liberty as L

CORNERS = (TYP, SLOW)
VIEWS = REPO / "views"
CELLS = {"plx_inv_1", "plx_tap", "plx_fill_1"}


def committed(corner) -> Path:
    return L.liberty_path(VIEWS, corner)


@pytest.fixture(scope="module")
def regenerated(built, tmp_path_factory) -> Path:
    """The CLI regenerates both files from the built GDS and compares them with the committed ones."""
    out = tmp_path_factory.mktemp("lib-regen")
    proc = subprocess.run([sys.executable, "-m", "plaxel.views.liberty", "--out", str(out), "--run",
                           str(out / "run"), "--gds", str(built), "--compare", str(VIEWS)],
                          cwd=REPO, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    return out


# ------------------------------------------------------------------ committed against regenerated

def test_committed_equals_regenerated(regenerated):
    for k in CORNERS:
        assert L.compare(committed(k), L.liberty_path(regenerated, k)) == []


def test_tables_over_the_kits_range_with_its_thresholds(regenerated):
    for k in CORNERS:
        lib = L.read(L.liberty_path(regenerated, k))
        kit = L.read(L.kit_liberty(k))
        for a in L.THRESHOLD_ATTRS + L.UNIT_ATTRS:
            assert lib.simple(a) == kit.simple(a), a
        assert lib.complex("capacitive_load_unit") == kit.complex("capacitive_load_unit")
        ref = L.timing_table(kit, "sg13g2_inv_1", "Y", "A", "cell_rise")
        for name in L.TABLES:
            t = L.timing_table(lib, INV, "Y", "A", name)
            assert len(t.index_1) >= 3 and len(t.index_2) >= 3
            assert (t.index_1[0], t.index_1[-1]) == (ref.index_1[0], ref.index_1[-1])
            assert (t.index_2[0], t.index_2[-1]) == (ref.index_2[0], ref.index_2[-1])
            assert set(ref.index_1) <= set(t.index_1) and set(ref.index_2) <= set(t.index_2)
            assert all(v > 0 for row in t.values for v in row)


def test_content_of_the_committed_files(built):
    for k in CORNERS:
        lib = L.read(committed(k))
        assert lib.name == f"plaxel_{k.name}"
        assert {c.name for c in lib.sub("cell")} == CELLS
        for c in lib.sub("cell"):
            assert c.number("area") == pytest.approx(L.cell_area(built / f"{c.name}.gds", c.name), abs=1e-6)
            pg = {g.name: g.simple("pg_type") for g in c.sub("pg_pin")}
            assert pg == {"VDD": "primary_power", "VSS": "primary_ground"}
            assert c.number("cell_leakage_power") >= 0
        inv = lib.one("cell", INV)
        y = inv.one("pin", "Y")
        assert y.simple("function") == "!A"
        assert L.timing_sense(lib, INV, "Y", "A") == "negative_unate"
        a = inv.one("pin", "A")
        assert a.number("capacitance") > 0
        assert {g.simple("when") for g in inv.sub("leakage_power")} == {"!A", "A"}
        for name, flag in (("plx_tap", "is_tap_cell"), ("plx_fill_1", "is_filler_cell")):
            c = lib.one("cell", name)
            assert c.sub("pin") == [] and c.simple(flag) == "true"


def test_worst_figures_written_are_the_greatest(regenerated):
    for k in CORNERS:
        lib = L.read(committed(k))
        inv = lib.one("cell", INV)
        leak = [g.number("value") for g in inv.sub("leakage_power")]
        assert len(set(leak)) == 2
        assert inv.number("cell_leakage_power") == max(leak)
        a = inv.one("pin", "A")
        assert a.number("capacitance") == max(a.number("rise_capacitance"), a.number("fall_capacitance"))
        t = L.timing_table(lib, INV, "Y", "A", "cell_rise")
        assert a.number("max_transition") == max(t.index_1)
        assert inv.one("pin", "Y").number("max_capacitance") == max(t.index_2)


@pytest.mark.parametrize("fn,expect", [(L.greatest, 2.0), (L.least, 1.0)])
def test_greatest_and_least_in_both_orders(fn, expect):
    assert fn([1.0, 2.0]) == expect
    assert fn([2.0, 1.0]) == expect
    with pytest.raises(CheckError):
        fn([])


@pytest.mark.parametrize("order", [0, 1])
def test_writer_takes_the_greatest_leakage_and_capacitance(order):
    facts = L.kit_facts(TYP)
    leak = {"!A": 10.0, "A": 30.0} if order == 0 else {"!A": 30.0, "A": 10.0}
    cap = (0.001, 0.002) if order == 0 else (0.002, 0.001)
    t = L.Table(facts.index_1, facts.index_2, [[0.1] * len(facts.index_2) for _ in facts.index_1])
    inv = L.CellData(INV, L.SPECS[INV], 4.8384, leak, {"A": cap}, {("Y", "A"): {n: t for n in L.TABLES}},
                     {("Y", "A"): "negative_unate"})
    text = L.liberty_text({INV: inv}, TYP, facts)
    lib = L.parse(text)
    c = lib.one("cell", INV)
    assert c.number("cell_leakage_power") == 30.0
    assert c.one("pin", "A").number("capacitance") == 0.002


# ------------------------------------------------------------------ the compare rule at its limits

def _compare_edited(tmp_path, text: str, corner=TYP) -> list[str]:
    path = tmp_path / "committed.lib"
    path.write_text(text)
    return L.compare(path, committed(corner))


@pytest.mark.parametrize("factor,passes", [(1.0101, False), (1.0099, True), (0.9899, False), (0.9901, True)])
def test_relative_limit_of_a_time(tmp_path, factor, passes):
    text = committed(TYP).read_text()
    i, j = 6, 6
    v = entry(text, INV, "cell_rise", i, j)
    assert 0.01 * v > L.TIME_FLOOR_NS            # the 1 % branch decides here
    text = edit_entries(text, INV, "cell_rise", lambda a, b, x: x * factor if (a, b) == (i, j) else x)
    diffs = _compare_edited(tmp_path, text)
    assert (diffs == []) == passes, diffs


@pytest.mark.parametrize("delta,passes", [(0.000505, False), (0.000495, True), (-0.000505, False), (-0.000495, True)])
def test_absolute_limit_of_a_time(tmp_path, delta, passes):
    text = committed(TYP).read_text()
    v = entry(text, INV, "fall_transition", 0, 0)
    assert 0.01 * v < L.TIME_FLOOR_NS            # the 0.5 ps branch decides here
    text = edit_entries(text, INV, "fall_transition", lambda a, b, x: x + delta if (a, b) == (0, 0) else x)
    diffs = _compare_edited(tmp_path, text)
    assert (diffs == []) == passes, diffs


@pytest.mark.parametrize("name", ["rise_capacitance", "cell_leakage_power"])
@pytest.mark.parametrize("factor,passes", [(1.0101, False), (1.0099, True), (0.9899, False), (0.9901, True)])
def test_relative_limit_of_other_figures(tmp_path, name, factor, passes):
    text = committed(SLOW).read_text()
    v = float(attr(text, INV, name)[0])
    text = set_attr(text, INV, name, repr(v * factor))
    diffs = _compare_edited(tmp_path, text, SLOW)
    assert (diffs == []) == passes, diffs


def test_one_corner_off_fails_the_pair(tmp_path):
    for k in CORNERS:
        (tmp_path / L.liberty_path(tmp_path, k).name).write_text(committed(k).read_text())
    L.check_same(tmp_path, VIEWS)
    text = committed(SLOW).read_text()
    text = edit_entries(text, INV, "cell_fall", lambda a, b, x: x * 1.02 if (a, b) == (3, 3) else x)
    L.liberty_path(tmp_path, SLOW).write_text(text)
    with pytest.raises(L.LibertyMismatch, match=SLOW.name) as exc:
        L.check_same(tmp_path, VIEWS)
    assert TYP.name not in str(exc.value)


def test_a_changed_string_is_a_difference(tmp_path):
    text = committed(TYP).read_text().replace("timing_sense : negative_unate", "timing_sense : positive_unate")
    assert any("timing_sense" in d for d in _compare_edited(tmp_path, text))


# ------------------------------------------------------------------ garbled and missing input

@pytest.mark.parametrize("damage", ["truncated", "no_semicolon", "extra_brace", "empty", "bare_word", "bad_number"])
def test_garbled_liberty_is_an_error(tmp_path, damage):
    text = committed(TYP).read_text()
    if damage == "truncated":
        text = text[: len(text) // 2]
    elif damage == "no_semicolon":
        text = text.replace("area : 4.8384;", "area : 4.8384", 1)
    elif damage == "extra_brace":
        text = text.replace("  cell (plx_tap) {", "  }\n  cell (plx_tap) {", 1)
    elif damage == "empty":
        text = ""
    elif damage == "bare_word":
        text = text.replace("    pg_pin (VDD) {", "    pg_pin (VDD) {\n      garbage\n", 1)
    elif damage == "bad_number":
        text = text.replace('"0.0186, ', '"0.01x6, ', 1)
    with pytest.raises(CheckError):
        _compare_edited(tmp_path, text)


def test_missing_file_is_an_error(tmp_path):
    with pytest.raises(CheckError):
        L.compare(tmp_path / "none.lib", committed(TYP))
    with pytest.raises(CheckError):
        L.compare(committed(TYP), tmp_path / "none.lib")


@pytest.mark.parametrize("table", L.TABLES)
def test_missing_table_is_an_error(tmp_path, table):
    text = drop_group(committed(TYP).read_text(), INV, table)
    with pytest.raises(CheckError, match=table):
        _compare_edited(tmp_path, text)
    # and on the regenerated side
    path = tmp_path / "regen.lib"
    path.write_text(text)
    with pytest.raises(CheckError):
        L.compare(committed(TYP), path)


def test_missing_cell_is_an_error(tmp_path):
    lines = committed(TYP).read_text().split("\n")
    s, e = cell_span(lines, "plx_tap")
    with pytest.raises(CheckError, match="plx_tap"):
        _compare_edited(tmp_path, "\n".join(lines[:s] + lines[e + 1:]))


def test_kit_liberty_of_a_missing_kit_fails(monkeypatch):
    monkeypatch.setattr(L.kit, "stdcell", lambda name="nokit": L.kit.kit_root("nokit"))
    with pytest.raises(CheckError, match="nokit"):
        L.kit_facts(TYP)


# ------------------------------------------------------------------ the ngspice runner

def test_runner_failed_measurement_is_an_error(tmp_path):
    body = spice.corner_lines(TYP) + "V1 a 0 PWL(0 0 1n 1.2)\nR1 a 0 1k\n.tran 10p 2n\n" \
        ".meas tran t1 WHEN v(a)=0.6 RISE=1\n"
    assert spice.run_deck(tmp_path / "ok", "ok", body, ["t1"])["t1"] == pytest.approx(0.5e-9, rel=1e-3)
    # A measurement that fails is an error, asked for or not.
    bad = body + ".meas tran t2 WHEN v(a)=5 RISE=1\n"
    for names in (["t1", "t2"], ["t1"]):
        with pytest.raises(spice.SpiceError, match="t2"):
            spice.run_deck(tmp_path / "bad", "bad", bad, names)
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.run_deck(tmp_path / "none", "none", body, ["t1", "t3"])


def test_runner_writes_spiceinit_with_one_thread(tmp_path):
    spice.write_deck(tmp_path, "t", "R1 a 0 1k\n")
    init = (tmp_path / ".spiceinit").read_text()
    assert "osdi" in init and init.rstrip().endswith("set num_threads=1")


def test_runner_rejects_bad_netlists(tmp_path):
    with pytest.raises(CheckError):
        spice.read_subckt(tmp_path / "none.spice", INV)
    p = tmp_path / "x.spice"
    p.write_text(".subckt plx_inv_1 A Y VDD VSS\nM1 Y A VSS VSS nch w=1u l=1u\n.ends\n")
    with pytest.raises(CheckError):
        spice.read_subckt(p, INV)
    p.write_text(".subckt plx_inv_1 A Y VDD VSS\nC1 Y 0 1f\n")
    with pytest.raises(CheckError):
        spice.read_subckt(p, INV)
    p.write_text(".subckt other A Y\n.ends\n")
    with pytest.raises(CheckError):
        spice.read_subckt(p, INV)


def test_runner_ngspice_error_is_an_error(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run_deck(tmp_path, "bad", spice.corner_lines(TYP) + "X1 a 0 nosuchmodel\n.tran 1p 1n\n"
                       ".meas tran v1 FIND v(a) AT=0.5n\n", ["v1"])


# ------------------------------------------------------------------ OpenSTA

def test_opensta_reads_both_files(tmp_path):
    out = L.sta_read([committed(k) for k in CORNERS], tmp_path)
    assert "cells 6" in out


def test_opensta_garbled_file_fails(tmp_path):
    bad = tmp_path / "bad.lib"
    bad.write_text(committed(TYP).read_text()[:3000])
    with pytest.raises(CheckError):
        L.sta_read([bad], tmp_path / "run")
    with pytest.raises(CheckError):
        L.sta_read([tmp_path / "none.lib"], tmp_path / "run2")


def test_opensta_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="sta"):
        L.sta_read([committed(TYP)], tmp_path / "run")
