"""The independent re-simulation of the Liberty figures: the committed files pass at both corners; a halved
delay (tests/cases/lib_delay_halved.patch), a factor of 2, swapped edges, a swapped timing_sense and min for
max are caught; the 5 % / 2 ps limit on each side; garbled input fails.

`python tests/test_resim.py --write-patch` rewrites tests/cases/lib_delay_halved.patch from the committed
typical-corner file (needed after the Liberty files are regenerated with changed figures)."""
import bisect
import difflib
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from conftest import CASES, REPO, copy_repo, patched_repo, run_in  # noqa: E402
from views_common import INV, attr, drop_group, edit_entries, entry, extracted, resim_waves, row_values, \
    set_attr, swap_tables, table_rows  # noqa: E402
from plaxel import CheckError  # noqa: E402
from plaxel.corners import SLOW, TYP  # noqa: E402
from plaxel.signoff import resim as R  # noqa: E402
from plaxel.signoff import spice  # noqa: E402
from plaxel.views import liberty as L  # noqa: E402

CORNERS = (TYP, SLOW)
VIEWS = REPO / "views"
PATCH = "lib_delay_halved.patch"
# The entry the patch halves: cell_fall of the typical file at slew index 4 (0.174 ns) and load index 5
# (0.039 pF), the one that the falling output at P3 reads with the larger weight.
HALVED = ("cell_fall", 4, 5)


def committed(corner) -> Path:
    return L.liberty_path(VIEWS, corner)


def judge_text(text: str, waves, corner) -> list:
    return R.judge(L.parse(text), waves, corner)


def verdict(text: str, waves, corner) -> bool:
    return R.worst(judge_text(text, waves, corner)).ok


@pytest.fixture(scope="module")
def waves(built):
    return {k.name: resim_waves(str(built), k.name) for k in CORNERS}


@pytest.fixture(scope="module")
def netlists(built):
    return extracted(str(built))


# ------------------------------------------------------------------ the committed files

@pytest.mark.parametrize("corner", CORNERS, ids=lambda k: k.name)
def test_committed_liberty_resimulates(waves, corner):
    figs = R.check(committed(corner), waves[corner.name], corner)
    names = {f.name.split("@")[0] for f in figs}
    for n in L.TABLES + ("rise_capacitance", "fall_capacitance", "capacitance", "leakage[!A]", "leakage[A]"):
        assert n in names
    assert sum(f.name.startswith("timing_sense") for f in figs) == len(R.POINTS)
    assert {f.cell for f in figs} == {"plx_inv_1", "plx_tap", "plx_fill_1"}


def test_points_read_disjoint_table_entries(waves):
    for corner in CORNERS:
        lib = L.read(committed(corner))
        for table in L.TABLES:
            t = L.timing_table(lib, INV, "Y", "A", table)
            used = {}
            for f in judge_text(committed(corner).read_text(), waves[corner.name], corner):
                if f.name.startswith(table + "@"):
                    for e in _entries(t, f):
                        assert used.setdefault(e, f.name) == f.name, (corner.name, table, e)


def _entries(t: L.Table, f) -> list[tuple[int, int]]:
    """Table entries (i, j) that the interpolation at figure f reads with a weight."""
    def seg(idx, v):
        k = min(max(bisect.bisect_right(idx, v) - 1, 0), len(idx) - 2)
        return k, (v - idx[k]) / (idx[k + 1] - idx[k])
    i, u = seg(t.index_1, f.slew)
    j, w = seg(t.index_2, f.load)
    cand = {(i, j): (1 - u) * (1 - w), (i + 1, j): u * (1 - w), (i, j + 1): (1 - u) * w, (i + 1, j + 1): u * w}
    return [e for e, wt in cand.items() if wt > 1e-9]


# ------------------------------------------------------------------ the deliberate test bug (patch)

def write_halved_patch() -> Path:
    path = committed(TYP)
    old = path.read_text()
    table, i, j = HALVED
    lines_old = old.split("\n")
    lines_new = list(lines_old)
    k = table_rows(lines_old, INV, table)[i]
    ind, vals, tail = row_values(lines_old[k])
    vals[j] /= 2
    lines_new[k] = ind + '"' + ", ".join(L.fmt(v) for v in vals) + '"' + tail
    diff = difflib.unified_diff(lines_old, lines_new, "a/views/" + path.name, "b/views/" + path.name, n=3,
                                lineterm="")
    head = [f"# Deliberate test bug: one delay entry of views/{path.name} halved ({table} of plx_inv_1 at",
            f"# slew index {i}, load index {j}). The Liberty re-simulation check must catch it. Never apply to",
            "# the repo; tests/test_resim.py applies it to a copy."]
    out = CASES / PATCH
    out.write_text("\n".join(head + list(diff)) + "\n")
    return out


def test_patch_halves_one_entry_of_the_committed_file(tmp_path):
    copy = patched_repo(PATCH, tmp_path / "copy")
    a = committed(TYP).read_text()
    b = L.liberty_path(copy / "views", TYP).read_text()
    table, i, j = HALVED
    diffs = [(x, y) for x, y in zip(a.split("\n"), b.split("\n")) if x != y]
    assert len(diffs) == 1
    assert entry(b, INV, table, i, j) == pytest.approx(entry(a, INV, table, i, j) / 2, rel=1e-6)


def test_cli_passes_committed_and_catches_halved_delay(tmp_path, netlists):
    args = ["-m", "plaxel.signoff.resim"] + sum((["--netlist", f"{c}={p}"] for c, p in netlists.items()), [])
    clean = copy_repo(tmp_path / "clean")
    ok = run_in(clean, *args, "--views", str(clean / "views"), "--run", str(tmp_path / "run1"), check=False)
    assert ok.returncode == 0, ok.stdout + ok.stderr
    bad = patched_repo(PATCH, tmp_path / "bad")
    res = run_in(bad, *args, "--views", str(bad / "views"), "--run", str(tmp_path / "run2"), check=False)
    assert res.returncode == 1, res.stdout + res.stderr
    assert f"{HALVED[0]}@P3" in res.stderr and "plaxel_typ" in res.stderr
    assert "plaxel_slow" not in res.stderr


def test_halved_entry_is_read_by_the_bench(waves):
    lib = L.read(committed(TYP))
    t = L.timing_table(lib, INV, "Y", "A", HALVED[0])
    f = next(f for f in judge_text(committed(TYP).read_text(), waves[TYP.name], TYP) if f.name == "cell_fall@P3")
    assert HALVED[1:] in _entries(t, f)


# ------------------------------------------------------------------ damage the bench must catch

@pytest.mark.parametrize("table", L.TABLES)
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_is_caught(waves, table, factor):
    for corner in CORNERS:
        text = edit_entries(committed(corner).read_text(), INV, table, lambda a, b, v: v * factor)
        figs = judge_text(text, waves[corner.name], corner)
        assert not R.worst(figs).ok
        assert all(not f.ok for f in figs if f.name.startswith(table + "@"))


@pytest.mark.parametrize("a,b", [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")])
def test_swapped_edges_are_caught(waves, a, b):
    for corner in CORNERS:
        text = swap_tables(committed(corner).read_text(), INV, a, b)
        assert not verdict(text, waves[corner.name], corner), corner.name


def test_swapped_leakage_states_are_caught(waves):
    for corner in CORNERS:
        text = committed(corner).read_text()
        when = attr(text, INV, "when")
        text = set_attr(set_attr(text, INV, "when", when[1], 0), INV, "when", when[0], 1)
        assert not verdict(text, waves[corner.name], corner), corner.name


@pytest.mark.parametrize("sense", ["positive_unate", "non_unate"])
def test_swapped_timing_sense_is_caught(waves, sense):
    for corner in CORNERS:
        text = committed(corner).read_text().replace("timing_sense : negative_unate", f"timing_sense : {sense}")
        figs = judge_text(text, waves[corner.name], corner)
        assert not R.worst(figs).ok
        assert all(not f.ok for f in figs if f.name.startswith("timing_sense"))


def test_min_for_max_leakage_is_caught(waves):
    for corner in CORNERS:
        text = committed(corner).read_text()
        leak = [float(v) for v in attr(text, INV, "value")]
        assert float(attr(text, INV, "cell_leakage_power")[0]) == max(leak)
        text = set_attr(text, INV, "cell_leakage_power", repr(min(leak)))
        figs = judge_text(text, waves[corner.name], corner)
        bad = [f.name for f in figs if not f.ok]
        assert bad == ["cell_leakage_power (greatest)"], bad


def test_capacitance_factor_of_two_is_caught(waves):
    for name in ("rise_capacitance", "fall_capacitance", "capacitance"):
        text = committed(TYP).read_text()
        v = float(attr(text, INV, name)[0])
        for factor in (2.0, 0.5):
            assert not verdict(set_attr(text, INV, name, repr(v * factor)), waves[TYP.name], TYP)


# ------------------------------------------------------------------ the limit on each side

@pytest.mark.parametrize("corner", CORNERS, ids=lambda k: k.name)
@pytest.mark.parametrize("k,side,passes", [(1.01, +1, False), (0.99, +1, True), (1.01, -1, False), (0.99, -1, True)])
def test_relative_limit_each_side(waves, corner, k, side, passes):
    """Scale the four entries that cell_fall@P1 reads so the table lies k times 5 % above (+1) or below (-1)
    the simulated figure; those entries are read by no other point."""
    text = committed(corner).read_text()
    figs = judge_text(text, waves[corner.name], corner)
    f = next(x for x in figs if x.name == "cell_fall@P1")
    assert f.limit > R.ABS_LIMIT_NS                      # the 5 % branch decides here
    target = f.simulated / (1 - side * R.REL_LIMIT * k)
    factor = target / f.table
    t = L.timing_table(L.parse(text), INV, "Y", "A", "cell_fall")
    used = set(_entries(t, f))
    text = edit_entries(text, INV, "cell_fall", lambda a, b, v: v * factor if (a, b) in used else v)
    figs2 = judge_text(text, waves[corner.name], corner)
    g = next(x for x in figs2 if x.name == "cell_fall@P1")
    assert g.table == pytest.approx(target, rel=1e-9)
    assert g.ok == passes
    assert R.worst(figs2).ok == passes
    assert [x.name for x in figs2 if not x.ok] == ([] if passes else ["cell_fall@P1"])


@pytest.mark.parametrize("table_ns", [0.03, 0.5])
@pytest.mark.parametrize("k,passes", [(1.01, False), (0.99, True)])
@pytest.mark.parametrize("side", [+1, -1])
def test_limit_branches_of_the_gate(table_ns, k, passes, side):
    """Below 40 ps the 2 ps branch is the larger (the bench has no point there, see resim.POINTS)."""
    limit = R.time_limit(table_ns, 1.0)
    assert limit == (0.002 if table_ns < 0.04 else 0.05 * table_ns)
    f = R.Figure(INV, "x", table_ns + side * k * limit, table_ns, limit)
    assert f.ok == passes


@pytest.mark.parametrize("value,passes", [("1.01", False), ("0.99", True)])
def test_tap_leakage_floor(waves, value, passes):
    text = set_attr(committed(TYP).read_text(), "plx_tap", "cell_leakage_power", value)
    figs = judge_text(text, waves[TYP.name], TYP)
    tap = next(f for f in figs if f.cell == "plx_tap")
    assert tap.ok == passes and R.worst(figs).ok == passes


@pytest.mark.parametrize("order", [0, 1])
def test_worst_takes_the_figure_furthest_past_its_limit(order):
    good = R.Figure(INV, "good", 1.0, 1.0, 0.05)
    bad = R.Figure(INV, "bad", 1.2, 1.0, 0.05)
    figs = [good, bad] if order == 0 else [bad, good]
    assert R.worst(figs) is bad
    with pytest.raises(CheckError):
        R.worst([])


# ------------------------------------------------------------------ garbled input

def test_garbled_liberty_fails(waves, tmp_path):
    text = committed(TYP).read_text()
    bad = tmp_path / "bad.lib"
    bad.write_text(text[: len(text) // 3])
    with pytest.raises(CheckError):
        R.check(bad, waves[TYP.name], TYP)
    with pytest.raises(CheckError):
        R.check(tmp_path / "none.lib", waves[TYP.name], TYP)
    bad.write_text(drop_group(text, INV, "cell_fall"))
    with pytest.raises(CheckError):
        R.check(bad, waves[TYP.name], TYP)


def test_garbled_waveforms_fail(tmp_path):
    p = tmp_path / "waves.txt"
    p.write_text("time v(a)\n1 2\n3\n")
    with pytest.raises(CheckError):
        spice.read_wrdata(p, ["v(a)"])
    with pytest.raises(CheckError):
        spice.read_wrdata(tmp_path / "none.txt", ["v(a)"])
    t = np.linspace(0, 1, 11)
    with pytest.raises(CheckError):
        R.cross(t, t * 0, 0.5, True, 0.0)


def test_missing_netlist_fails(tmp_path, netlists):
    bad = dict(netlists)
    bad["plx_inv_1"] = tmp_path / "none.spice"
    with pytest.raises(CheckError):
        R.simulate(bad, TYP, tmp_path / "run")


if __name__ == "__main__":
    if "--write-patch" in sys.argv:
        print(f"wrote {write_halved_patch()}")
