"""Gate: the kit's DRC (run_drc.py, --no_density) through plaxel.signoff.drc.

Real runs, over every cell of plaxel.cells.CELLS and every composition of plaxel.library.compositions(): the
cells with ties or no devices (tap, fill) are clean alone; each tapless cell alone fails only the latch-up rules
(SG13G2 Layout Rules 7.2, LU.a/LU.b); every between-taps row and the array (every cell, rows mirrored) are clean.
Damage: tests/cases/drc_m1b_below_rule.patch puts plx_inv_1's A bar one grid step closer to Y than M1.b (fails,
naming M1.b, in the inverter's row) beside the drawn cell, whose A-Y space is exactly M1.b (passes); the same
damage inside the array is the one dirty cell among clean ones.
Garbled input: a stand-in for the kit's Python (PYTHON_EXE) writes chosen reports and exit codes, so that every
way a run can go wrong is met without the kit; each must raise CheckError, never read as zero.
"""
import json
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import patched_repo, run_in
from once import batch
from plaxel import CheckError
from plaxel import library
from plaxel.cells import CELLS, tapless
from plaxel.kit import LAYERS
from plaxel.rules import RULES
from plaxel.signoff import drc
from plaxel.signoff.drc import parse_lyrdb, run_drc

COMPOSITIONS = list(library.compositions())
TAPLESS = [n for n in CELLS if tapless(n)]
CLEAN_ALONE = [n for n in CELLS if not tapless(n)]
DAMAGED = "plx_inv_1"                          # the cell that drc_m1b_below_rule.patch damages
DAMAGED_TOPS = [library.row_name(DAMAGED), "plx_array"]
GRID = RULES["grid"]


@pytest.fixture(scope="module")
def runs(built, tmp_path_factory):
    """Every real DRC of this file, run together once per session (each run uses one core)."""
    def jobs(base, submit):
        def damaged_build():
            copy = patched_repo("drc_m1b_below_rule.patch", base / "copy")
            run_in(copy, "-m", "plaxel.library", str(copy / "out"))
            return copy / "out"

        for name in list(CELLS) + COMPOSITIONS:
            submit(name, lambda n=name: run_drc(built / f"{n}.gds", n, base / n))
        submit("damaged_build", damaged_build)
        for top in DAMAGED_TOPS:
            submit(f"damaged_{top}", lambda out, t=top: run_drc(out / f"{t}.gds", t, base / f"damaged_{t}"),
                   "damaged_build")
    return batch(tmp_path_factory, "drc", jobs)


@pytest.mark.parametrize("name", CLEAN_ALONE + COMPOSITIONS)
def test_clean(runs, name):
    res = runs[name].result()
    assert (res.count, res.by_rule) == (0, {}), res.table()
    assert res.report.is_file()


def test_compositions_cover_every_cell():
    """A row between taps for each tapless cell, and the array holding every cell of the library."""
    comps = library.compositions()
    for name in TAPLESS:
        rows = comps[library.row_name(name)]
        assert [c for c, _ in rows[0]] == ["plx_tap", name, "plx_tap"]
    array = comps["plx_array"]
    assert len(array) >= 2 and all({c for c, _ in row} == set(CELLS) for row in array)
    offsets = [{c: x for c, x in row} for row in array]
    assert all(any(a[c] != b[c] for c in CELLS) for a, b in zip(offsets, offsets[1:]))


@pytest.mark.parametrize("name", TAPLESS)
def test_lone_tapless_cell_fails_latch_up_only(runs, name):
    res = runs[name].result()
    assert set(res.by_rule) == {"LU.a", "LU.b"}, res.table()
    assert res.count == sum(res.by_rule.values()) >= 2


def _a_y_space(gds: Path) -> float:
    """The space between the Metal1 of pins A and Y of plx_inv_1, measured in the GDS (um)."""
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.cell(DAMAGED)
    m1 = kdb.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS["Metal1"]))).merged()
    texts = {s.text_string: s.text.trans.disp for s in
             cell.shapes(layout.find_layer(*LAYERS["Metal1.text"])).each(kdb.Shapes.STexts)}
    a, y = (kdb.Region([p for p in m1.each() if p.inside(kdb.Point(texts[n].x, texts[n].y))]) for n in "AY")
    assert a.count() == 1 and y.count() == 1
    return (y.bbox().left - a.bbox().right) * layout.dbu


def test_spacing_exactly_at_rule_passes(runs, built):
    """Just inside: the drawn A-Y space is M1.b exactly, and the row holding it is clean."""
    assert _a_y_space(built / f"{DAMAGED}.gds") == pytest.approx(RULES["M1.b"], abs=1e-9)
    assert runs[library.row_name(DAMAGED)].result().count == 0


def test_spacing_one_grid_below_rule_fails(runs):
    res = runs[f"damaged_{library.row_name(DAMAGED)}"].result()
    assert set(res.by_rule) == {"M1.b"}, res.table()
    assert all(item.cell.startswith(DAMAGED) for item in res.items)


def test_damaged_copy_is_one_grid_below(runs):
    out = runs["damaged_build"].result()
    assert _a_y_space(out / f"{DAMAGED}.gds") == pytest.approx(RULES["M1.b"] - GRID, abs=1e-9)


def test_one_dirty_cell_among_clean_ones_fails(runs):
    """The array from the damaged copy: only the inverter is dirty, every other cell stays clean."""
    res = runs["damaged_plx_array"].result()
    assert res.count > 0 and set(res.by_rule) == {"M1.b"}, res.table()
    assert {item.cell.split(":")[0] for item in res.items} == {DAMAGED}


# ---- garbled input ---------------------------------------------------------------------------------------

def lyrdb(items: list[str], top: str = "plx_tap", rules=("M1.b", "LU.a", "LU.b")) -> str:
    """A report database in the layout run_drc.py writes, with one <item> of each rule in items."""
    cats = "".join(f"  <category>\n   <name>{r}</name>\n   <description>{r}</description>\n"
                   f"   <categories>\n   </categories>\n  </category>\n" for r in rules)
    body = "".join(f"  <item>\n   <tags />\n   <category>'{r}'</category>\n   <cell>{top}</cell>\n"
                   f"   <visited>false</visited>\n   <multiplicity>1</multiplicity>\n   <values>\n"
                   f"    <value>edge-pair: (0,0;0,1)|(0.1,1;0.1,0)</value>\n   </values>\n  </item>\n"
                   for r in items)
    return ("<?xml version='1.0' encoding='utf-8'?>\n<report-database>\n <description>DRC</description>\n"
            f" <top-cell>{top}</top-cell>\n <tags>\n </tags>\n <categories>\n{cats} </categories>\n"
            f" <cells>\n  <cell>\n   <name>{top}</name>\n  </cell>\n </cells>\n <items>\n{body} </items>\n"
            "</report-database>\n")


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    """PYTHON_EXE replaced by a script that writes a chosen report, sleeps, and exits with a chosen code."""
    exe = tmp_path / "fake_python"
    exe.write_text(f"#!{sys.executable}\n" + '''
import json, pathlib, sys, time
cfg = json.loads(pathlib.Path(sys.argv[0] + ".json").read_text())
args = dict(a[2:].split("=", 1) for a in sys.argv[2:] if a.startswith("--") and "=" in a)
time.sleep(cfg["sleep"])
if cfg["report"] is not None:
    out = pathlib.Path(args["run_dir"]) / (pathlib.Path(args["path"]).stem + "_" + args["topcell"] + "_full.lyrdb")
    out.write_text(cfg["report"])
sys.exit(cfg["rc"])
''')
    exe.chmod(0o755)
    monkeypatch.setenv("PYTHON_EXE", str(exe))
    gds = tmp_path / "plx_tap.gds"
    gds.write_bytes(b"not read by the stand-in")

    def run(report, rc, sleep=0.0, timeout=drc.TIMEOUT_S, go=True):
        Path(str(exe) + ".json").write_text(json.dumps({"report": report, "rc": rc, "sleep": sleep}))
        return run_drc(gds, "plx_tap", tmp_path / "run", timeout=timeout) if go else None
    return run


def test_stand_in_reads_well_formed_reports(fake_kit):
    """The stand-in itself: a clean report with exit 0 and a dirty one with exit 1 are read as such."""
    assert fake_kit(lyrdb([]), 0).count == 0
    res = fake_kit(lyrdb(["M1.b", "LU.a", "M1.b"]), 1)
    assert (res.count, res.by_rule) == (3, {"M1.b": 2, "LU.a": 1})


@pytest.mark.parametrize("report,rc,why", [
    (None, 0, "wrote no report"),
    (None, 1, "wrote no report"),
    ("", 0, "is empty"),
    ("", 1, "is empty"),
    (lyrdb(["M1.b", "LU.a"])[:-60], 1, "cannot be parsed"),
    (lyrdb(["M1.b", "LU.a"]).split("  <item>")[0] + "  <item>\n   <categ", 1, "cannot be parsed"),
    (lyrdb(["M1.b"]).replace("<items>", "<itemz>").replace("</items>", "</itemz>"), 1, "lacks section"),
    (lyrdb(["M1.b"], rules=()), 1, "lists no rules"),
    (lyrdb(["X.q"]), 1, "does not list"),
    (lyrdb(["M1.b"]).replace("<category>'M1.b'</category>", ""), 1, "item without a rule"),
    (lyrdb(["M1.b"]).replace("<top-cell>plx_tap", "<top-cell>plx_other"), 1, "not 'plx_tap'"),
    (lyrdb([]), 1, "exited 1 but its report has no violation"),
    (lyrdb(["M1.b"]), 0, "exited 0 but its report has 1"),
    (lyrdb([]), 2, "crashed"),
    (lyrdb([]), 139, "crashed"),
])
def test_garbled_run_raises(fake_kit, report, rc, why):
    with pytest.raises(CheckError, match=why):
        fake_kit(report, rc)


def test_time_out_raises(fake_kit):
    with pytest.raises(CheckError, match="timed out"):
        fake_kit(lyrdb([]), 0, sleep=5, timeout=0.5)


def test_stale_report_is_not_read(fake_kit):
    """A report left by an earlier run does not stand in for a run that wrote none."""
    fake_kit(lyrdb([]), 0)
    with pytest.raises(CheckError):
        fake_kit(None, 0)


def test_truncated_real_report_raises(runs, tmp_path):
    text = runs[TAPLESS[0]].result().report.read_text()
    start = text.index("<items>")
    cut = tmp_path / "cut.lyrdb"
    cut.write_text(text[:start + (len(text) - start) // 2])
    with pytest.raises(CheckError):
        parse_lyrdb(cut)


def test_missing_gds_raises(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        run_drc(tmp_path / "nothing.gds", "plx_tap", tmp_path / "run")


def test_top_cell_not_in_gds_raises(built, tmp_path):
    with pytest.raises(CheckError):
        run_drc(built / "plx_tap.gds", "plx_no_such_cell", tmp_path / "run")


def test_garbled_gds_with_the_kit_raises(tmp_path):
    gds = tmp_path / "plx_tap.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a GDS stream")
    with pytest.raises(CheckError):
        run_drc(gds, "plx_tap", tmp_path / "run")


def test_missing_python_raises(built, tmp_path, monkeypatch):
    monkeypatch.setenv("PYTHON_EXE", str(tmp_path / "no_such_python"))
    with pytest.raises(CheckError):
        run_drc(built / "plx_tap.gds", "plx_tap", tmp_path / "run")


def test_missing_klayout_raises(built, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError):
        run_drc(built / "plx_tap.gds", "plx_tap", tmp_path / "run")


def test_cli_exit_codes(fake_kit, tmp_path, capsys):
    gds, run = str(tmp_path / "plx_tap.gds"), str(tmp_path / "run")
    fake_kit(lyrdb([]), 0, go=False)
    assert drc.main([gds, "plx_tap", run]) == 0
    fake_kit(lyrdb(["M1.b"]), 1, go=False)
    assert drc.main([gds, "plx_tap", run]) == 1
    assert "M1.b" in capsys.readouterr().out
    fake_kit("", 1, go=False)
    assert drc.main([gds, "plx_tap", run]) == 2
