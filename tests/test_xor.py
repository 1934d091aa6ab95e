"""Not a kit cell: the XOR of Activ, GatPoly and Metal1 finds no plaxel cell equal to a kit cell.

Planted cases copy a kit cell's layers into a GDS under pytest's tmp folder (outside the repo, never
committed) and must be found equal; one layer changed by one grid step must not be.
"""
from pathlib import Path

import klayout.db as kdb
import pytest

import plaxel.cells
from conftest import REPO, run_in
from plaxel import CheckError
from plaxel.kit import LAYERS
from plaxel.signoff.xor import XOR_LAYERS, check_not_kit, kit_gds, kit_matches

CELLS = tuple(sorted(plaxel.cells.CELLS))
GRID = 5  # nm


@pytest.fixture(scope="module")
def kit() -> kdb.Layout:
    layout = kdb.Layout()
    layout.read(str(kit_gds()))
    return layout


def plant(kit: kdb.Layout, path: Path, source: str, layers=XOR_LAYERS, trans=kdb.Trans(3000, -7000),
          change: str | None = None, name: str = "plx_planted") -> Path:
    """A GDS with one cell holding `layers` of kit cell `source` and its prBoundary, placed by `trans`.

    `change` names one layer whose first polygon is moved one grid step to the right.
    """
    out = kdb.Layout()
    out.dbu = kit.dbu
    cell = out.create_cell(name)
    src = kit.cell(source)
    for layer in (*layers, "prBoundary"):
        region = kdb.Region(src.begin_shapes_rec(kit.find_layer(*LAYERS[layer]))).merged()
        if layer == change:
            polygons = sorted(region.each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
            assert polygons, f"{source} has no {layer}"
            region = kdb.Region(polygons[1:])
            region.insert(polygons[0].moved(GRID, 0))
        cell.shapes(out.layer(*LAYERS[layer])).insert(region.transformed(trans))
    out.write(str(path))
    return path


def test_no_plaxel_cell_equals_a_kit_cell(built):
    for name in CELLS:
        assert kit_matches(built / "plaxel.gds", name) == [], name
    assert check_not_kit(built / "plaxel.gds") == []


def test_cli_passes_on_the_library(built):
    done = run_in(REPO, "-m", "plaxel.signoff.xor", "--gds", str(built / "plaxel.gds"))
    assert "no cell" in done.stdout


@pytest.mark.parametrize("source", ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_fill_1", "sg13g2_tiehi"])
def test_planted_copy_is_found(kit, tmp_path, source):
    gds = plant(kit, tmp_path / "copy.gds", source)
    assert source in kit_matches(gds, "plx_planted")
    problems = check_not_kit(gds)
    assert problems and all(p.startswith("plx_planted equals kit cell") for p in problems)


@pytest.mark.parametrize("orient", ["M0", "M90", "R180"])
def test_mirrored_copy_is_found(kit, tmp_path, orient):
    trans = kdb.Trans(getattr(kdb.Trans, orient), 1000, 2000)
    gds = plant(kit, tmp_path / "mirrored.gds", "sg13g2_inv_1", trans=trans)
    assert "sg13g2_inv_1" in kit_matches(gds, "plx_planted")


@pytest.mark.parametrize("change", XOR_LAYERS)
def test_one_layer_one_grid_step_off_is_not_equal(kit, tmp_path, change):
    """The other two layers are equal; the changed one alone makes the cell differ."""
    gds = plant(kit, tmp_path / "changed.gds", "sg13g2_inv_1", change=change)
    assert kit_matches(gds, "plx_planted") == []
    done = run_in(REPO, "-m", "plaxel.signoff.xor", "--gds", str(gds), check=False)
    assert done.returncode == 0, done.stderr


@pytest.mark.parametrize("missing", XOR_LAYERS)
def test_one_layer_missing_is_not_equal(kit, tmp_path, missing):
    layers = [n for n in XOR_LAYERS if n != missing]
    gds = plant(kit, tmp_path / "partial.gds", "sg13g2_inv_1", layers=layers)
    assert kit_matches(gds, "plx_planted") == []


def test_metal1_only_is_judged_and_differs_from_the_kit_fill(kit, tmp_path):
    """Like the plaxel fill: Metal1 only. The kit fill has Activ and GatPoly as well, so it differs."""
    gds = plant(kit, tmp_path / "m1.gds", "sg13g2_fill_1", layers=["Metal1"])
    assert kit_matches(gds, "plx_planted") == []


def test_one_bad_cell_among_good_ones(kit, built, tmp_path):
    """A library GDS with the built cells plus one planted copy: only the copy is reported."""
    layout = kdb.Layout()
    layout.read(str(built / "plaxel.gds"))
    layout.read(str(plant(kit, tmp_path / "copy.gds", "sg13g2_inv_1", name="plx_copy")))
    mixed = tmp_path / "mixed.gds"
    layout.write(str(mixed))
    problems = check_not_kit(mixed)
    assert problems == ["plx_copy equals kit cell sg13g2_inv_1 on Activ, GatPoly, Metal1"]
    done = run_in(REPO, "-m", "plaxel.signoff.xor", "--gds", str(mixed), check=False)
    assert done.returncode == 1 and "plx_copy equals kit cell sg13g2_inv_1" in done.stderr


# ---------------------------------------------------------------- missing or garbled input

def test_missing_kit_gds(built, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CheckError):
        kit_matches(built / "plaxel.gds", "plx_inv_1")
    (tmp_path / "ihp-sg13g2" / "libs.tech").mkdir(parents=True)  # a kit folder without the cell GDS
    with pytest.raises(CheckError, match="not found"):
        kit_matches(built / "plaxel.gds", "plx_inv_1")


def test_wrong_kit(built):
    with pytest.raises(CheckError, match="nokit"):
        kit_matches(built / "plaxel.gds", "plx_inv_1", kit="nokit")
    done = run_in(REPO, "-m", "plaxel.signoff.xor", "--gds", str(built / "plaxel.gds"), "--kit", "nokit",
                  check=False)
    assert done.returncode == 1 and "nokit" in done.stderr


def test_missing_or_garbled_gds(built, tmp_path):
    with pytest.raises(CheckError, match="not found"):
        kit_matches(tmp_path / "none.gds", "plx_inv_1")
    cut = tmp_path / "cut.gds"
    cut.write_bytes((built / "plaxel.gds").read_bytes()[:300])
    with pytest.raises(CheckError):
        kit_matches(cut, "plx_inv_1")
    with pytest.raises(CheckError, match="not in"):
        kit_matches(built / "plaxel.gds", "plx_nand2_1")


def test_cell_without_the_three_layers_cannot_be_judged(kit, tmp_path):
    gds = plant(kit, tmp_path / "empty.gds", "sg13g2_inv_1", layers=[])
    with pytest.raises(CheckError, match="cannot be compared"):
        kit_matches(gds, "plx_planted")


def test_cell_without_boundary_cannot_be_aligned(built, tmp_path):
    layout = kdb.Layout()
    layout.read(str(built / "plaxel.gds"))
    layout.cell("plx_inv_1").shapes(layout.find_layer(*LAYERS["prBoundary"])).clear()
    gds = tmp_path / "noboundary.gds"
    layout.write(str(gds))
    with pytest.raises(CheckError, match="prBoundary"):
        kit_matches(gds, "plx_inv_1")
