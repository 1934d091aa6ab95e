"""The independent re-simulation of the Liberty figures over every cell of plaxel.cells but the latches
(tests/test_resim_latch.py): the committed files pass at both corners; a halved delay
(tests/cases/lib_delay_halved.patch), a factor of 2, swapped edges, a swapped timing_sense (a buffer's written
negative_unate included), swapped leakage states, min or max for the mean, and a tie cell's flipped constant
are caught; the 5 % / 2 ps limit on each side; the bench's driver read from
the schematic (a resized cell moves its capacitors); garbled input fails.

`python tests/test_resim.py --write-patch` rewrites tests/cases/lib_delay_halved.patch from the committed
typical-corner file (needed after the Liberty files are regenerated with changed figures)."""
import bisect
import difflib
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from conftest import CASES, REPO, copy_repo, patched_repo, run_in  # noqa: E402
from views_common import (BUFFERS, INV, LOGIC, TAP, TIES, arc, attr, drop_group, edit_entries, entry,  # noqa: E402
                          expected_sense, extracted, resim_waves, row_values, set_attr, swap_tables,
                          table_rows)
from plaxel.cells import inputs  # noqa: E402

# Single-input logic cells; the multiplexers' and the switch's benches are tested in tests/test_resim_mux.py.
LOGIC = [c for c in LOGIC if len(inputs(c)) == 1]
from plaxel import CheckError  # noqa: E402
from plaxel.cells import CELLS, outputs  # noqa: E402
from plaxel.corners import SLOW, TYP  # noqa: E402
from plaxel.figures import greatest, least  # noqa: E402
from plaxel.signoff import resim as R  # noqa: E402
from plaxel.signoff import spice  # noqa: E402
from plaxel.signoff.pex import spice_value  # noqa: E402
from plaxel.views import liberty as L  # noqa: E402

CORNERS = (TYP, SLOW)
VIEWS = REPO / "views"
PATCH = "lib_delay_halved.patch"
# The entry the patch halves: cell_fall of the smallest inverter in the typical file at slew index 4
# (0.174 ns) and load index 5 (0.039 pF), the one that the falling output at P3 reads with the larger weight.
HALVED = ("cell_fall", 4, 5)


def committed(corner) -> Path:
    return L.liberty_path(VIEWS, corner)


def judge_text(text: str, waves, corner) -> list:
    return R.judge(L.parse(text), waves, corner)


def verdict(text: str, waves, corner) -> bool:
    return R.worst(judge_text(text, waves, corner)).ok


@pytest.fixture(scope="module")
def waves(tmp_path_factory, built):
    """The benches of every cell but the latches (theirs: tests/test_resim_latch.py)."""
    return {k.name: {c: w for c, w in resim_waves(tmp_path_factory, built, k.name).items()
                     if CELLS[c].KIND != "latch"} for k in CORNERS}


@pytest.fixture(scope="module")
def netlists(tmp_path_factory, built):
    return extracted(tmp_path_factory, built)


# ------------------------------------------------------------------ the committed files

@pytest.mark.parametrize("corner", CORNERS, ids=lambda k: k.name)
def test_committed_liberty_resimulates(waves, corner):
    figs = R.check(committed(corner), waves[corner.name], corner)
    assert {f.cell for f in figs} == {c for c in CELLS if CELLS[c].KIND != "latch"}
    for cell in LOGIC:
        pin_in, _ = arc(cell)
        names = {f.name.split("@")[0] for f in figs if f.cell == cell}
        for n in L.TABLES + ("rise_capacitance", "fall_capacitance", "capacitance", "timing_sense",
                             f"leakage[{pin_in}]", f"leakage[!{pin_in}]", "cell_leakage_power (mean)",
                             f"function[{pin_in}]", f"function[!{pin_in}]"):
            assert n in names, (cell, n)
        assert sum(f.name.startswith("timing_sense") and f.cell == cell for f in figs) == len(R.POINTS)
    for cell in TIES:
        (pin,) = outputs(cell)
        assert {f.name for f in figs if f.cell == cell} == {f"function[{pin}]", "cell_leakage_power (mean)"}


@pytest.mark.parametrize("cell", LOGIC)
def test_points_read_disjoint_table_entries(waves, cell):
    pin_in, pin_out = arc(cell)
    for corner in CORNERS:
        lib = L.read(committed(corner))
        figs = judge_text(committed(corner).read_text(), waves[corner.name], corner)
        for table in L.TABLES:
            t = L.timing_table(lib, cell, pin_out, pin_in, table)
            used = {}
            for f in figs:
                if f.cell == cell and f.name.startswith(table + "@"):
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


def test_worst_errors_per_cell(waves, capsys):
    """Prints each logic cell's worst time figure (the figures for the report) and holds them to the limit."""
    for corner in CORNERS:
        figs = judge_text(committed(corner).read_text(), waves[corner.name], corner)
        for cell in LOGIC:
            times = [f for f in figs if f.cell == cell and f.slew is not None and f.load is not None]
            w = R.worst(times)
            rel = abs(w.simulated - w.table) / w.table
            print(f"{corner.name} {cell}: worst {w.name} {rel:.2%} of its table, {w.excess:.2f} x limit")
            assert w.ok


# ------------------------------------------------------------------ the bench reads the cell, not typed values

@pytest.mark.parametrize("cell", LOGIC)
def test_driver_scales_with_the_schematics_output_devices(cell, tmp_path):
    """The output width is the schematic's (w x m of the devices on the output); a copy of the schematic with
    every width doubled doubles it, and with it the bench's driver capacitors."""
    _, pin_out = arc(cell)
    text = (REPO / "schematics" / f"{cell}.cdl").read_text()
    widths = []
    for line in text.splitlines():
        w = line.split()
        if w and w[0][0] in "Mm" and pin_out in (w[1], w[3]):
            params = dict(x.split("=") for x in w if "=" in x)
            widths.append(spice_value(params["w"]) * 1e6 * float(params.get("m", "1")))
    assert widths and R.output_width_um(cell) == pytest.approx(sum(widths), rel=1e-9)
    doubled = re.sub(r"\bw=([0-9.]+)u", lambda m: f"w={2 * float(m.group(1)):g}u", text)
    (tmp_path / f"{cell}.cdl").write_text(doubled)
    assert R.output_width_um(cell, tmp_path) == pytest.approx(2 * sum(widths), rel=1e-9)


def test_bench_refuses_a_cell_it_cannot_drive(monkeypatch):
    monkeypatch.setattr(CELLS[INV], "PINS", ["A", "B", "Y", "VDD", "VSS"])
    with pytest.raises(CheckError, match="single-input"):
        R.arc(INV)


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
    head = [f"# Deliberate test bug: one delay entry of views/{path.name} halved ({table} of {INV} at",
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
    """The CLI on the inverter alone (--cell), in a clean copy and in the copy with the patch."""
    args = ["-m", "plaxel.signoff.resim", "--cell", INV]
    args += sum((["--netlist", f"{c}={p}"] for c, p in netlists.items()), [])
    clean = copy_repo(tmp_path / "clean")
    ok = run_in(clean, *args, "--views", str(clean / "views"), "--run", str(tmp_path / "run1"), check=False)
    assert ok.returncode == 0, ok.stdout + ok.stderr
    bad = patched_repo(PATCH, tmp_path / "bad")
    res = run_in(bad, *args, "--views", str(bad / "views"), "--run", str(tmp_path / "run2"), check=False)
    assert res.returncode == 1, res.stdout + res.stderr
    assert f"{INV} {HALVED[0]}@P3" in res.stderr and "plaxel_typ" in res.stderr
    assert "plaxel_slow" not in res.stderr


def test_halved_entry_is_read_by_the_bench(waves):
    pin_in, pin_out = arc(INV)
    t = L.timing_table(L.read(committed(TYP)), INV, pin_out, pin_in, HALVED[0])
    f = next(f for f in judge_text(committed(TYP).read_text(), waves[TYP.name], TYP)
             if f.cell == INV and f.name == f"{HALVED[0]}@P3")
    assert HALVED[1:] in _entries(t, f)


def test_cli_with_a_cell_missing_fails(tmp_path, netlists):
    args = ["-m", "plaxel.signoff.resim", "--views", str(VIEWS), "--run", str(tmp_path)]
    args += sum((["--netlist", f"{c}={p}"] for c, p in netlists.items() if c != TAP), [])
    res = run_in(REPO, *args, check=False)
    assert res.returncode == 1 and "cells to re-simulate" in res.stderr and "Traceback" not in res.stderr
    res = run_in(REPO, *args, "--cell", "plx_nocell", check=False)
    assert res.returncode == 1 and "no cell" in res.stderr


# ------------------------------------------------------------------ damage the bench must catch

@pytest.mark.parametrize("cell", LOGIC)
@pytest.mark.parametrize("table", L.TABLES)
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_is_caught(waves, cell, table, factor):
    for corner in CORNERS:
        text = edit_entries(committed(corner).read_text(), cell, table, lambda a, b, v: v * factor)
        figs = judge_text(text, waves[corner.name], corner)
        assert not R.worst(figs).ok
        mine = [f for f in figs if f.cell == cell and f.name.startswith(table + "@")]
        assert mine and all(not f.ok for f in mine)
        assert all(f.ok for f in figs if f.cell != cell)


@pytest.mark.parametrize("cell", LOGIC)
@pytest.mark.parametrize("a,b", [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")])
def test_swapped_edges_are_caught(waves, cell, a, b):
    """Two tables swapped are caught at every corner where, at some point of the bench, they lie further apart
    than the limit plus the bench's own distance from the table there (so the swap must push that figure past
    the limit), and that is so at one corner at least. Tables closer than that (the slow corner's rise and fall
    transitions, 0-5 % apart at the bench's points) stay within the limit when swapped: they are printed."""
    pin_in, pin_out = arc(cell)
    caught_somewhere = False
    for corner in CORNERS:
        text = committed(corner).read_text()
        lib = L.parse(text)
        ta, tb = (L.timing_table(lib, cell, pin_out, pin_in, n) for n in (a, b))
        margin = max(abs(ta.lookup(f.slew, f.load) - tb.lookup(f.slew, f.load)) / f.limit - f.excess
                     for f in judge_text(text, waves[corner.name], corner)
                     if f.cell == cell and f.name.split("@")[0] in (a, b))
        figs = judge_text(swap_tables(text, cell, a, b), waves[corner.name], corner)
        print(f"{corner.name} {cell} {a}/{b}: separable by {margin:.2f} x limit; caught {not R.worst(figs).ok}")
        assert all(f.ok for f in figs if f.cell != cell)
        if margin > 1.05:
            assert not R.worst(figs).ok, corner.name
            caught_somewhere = True
    assert caught_somewhere


@pytest.mark.parametrize("cell", LOGIC)
def test_swapped_leakage_states_are_caught(waves, cell):
    for corner in CORNERS:
        text = committed(corner).read_text()
        when = attr(text, cell, "when")
        text = set_attr(set_attr(text, cell, "when", when[1], 0), cell, "when", when[0], 1)
        bad = [f.name for f in judge_text(text, waves[corner.name], corner) if not f.ok]
        assert sorted(bad) == sorted(f"leakage[{w.strip(chr(34))}]" for w in when), (corner.name, bad)


@pytest.mark.parametrize("cell", LOGIC)
def test_swapped_timing_sense_is_caught(waves, cell):
    """Each logic cell's sense written as another (a buffer's as negative_unate) fails at every point."""
    right = expected_sense(cell)
    for sense in {"negative_unate", "positive_unate", "non_unate"} - {right}:
        for corner in CORNERS:
            text = set_attr(committed(corner).read_text(), cell, "timing_sense", sense)
            figs = judge_text(text, waves[corner.name], corner)
            bad = [f.name for f in figs if not f.ok]
            assert bad == [f"timing_sense@{p}" for p in R.POINTS], (corner.name, sense, bad)


def test_a_buffer_written_negative_unate_is_caught(waves):
    assert BUFFERS
    for cell in BUFFERS:
        text = set_attr(committed(TYP).read_text(), cell, "timing_sense", "negative_unate")
        assert not verdict(text, waves[TYP.name], TYP)


@pytest.mark.parametrize("cell", LOGIC + TIES)
@pytest.mark.parametrize("reducer", [least, greatest])
def test_min_or_max_for_the_mean_leakage_is_caught(waves, cell, reducer):
    """cell_leakage_power written as the least or the greatest state fails (logic cells, whose states differ
    by more than twice the limit); a tie cell has one state, so its figure is held to that one."""
    for corner in CORNERS:
        text = committed(corner).read_text()
        if cell in TIES:
            v = float(attr(text, cell, "cell_leakage_power")[0])
            text = set_attr(text, cell, "cell_leakage_power", repr(v * (1 + 2 * R.POWER_REL)))
        else:
            leak = [float(v) for v in attr(text, cell, "value")]
            assert abs(leak[0] - leak[1]) > 4 * R.POWER_REL * max(leak), (corner.name, leak)
            text = set_attr(text, cell, "cell_leakage_power", repr(reducer(leak)))
        bad = [f.name for f in judge_text(text, waves[corner.name], corner) if not f.ok]
        assert bad == ["cell_leakage_power (mean)"], (corner.name, bad)


@pytest.mark.parametrize("cell", LOGIC)
@pytest.mark.parametrize("name", ["rise_capacitance", "fall_capacitance", "capacitance"])
def test_capacitance_factor_of_two_is_caught(waves, cell, name):
    for corner in CORNERS:
        text = committed(corner).read_text()
        v = float(attr(text, cell, name)[0])
        for factor in (2.0, 0.5):
            bad = [f.name for f in judge_text(set_attr(text, cell, name, repr(v * factor)), waves[corner.name], corner)
                   if not f.ok]
            assert bad == [name], (corner.name, bad)


@pytest.mark.parametrize("cell", LOGIC)
@pytest.mark.parametrize("how", ["least", "swapped"])
def test_capacitance_min_for_max_or_swapped_edges(waves, cell, how):
    """capacitance written as the lesser of rise and fall, or rise and fall exchanged, is caught wherever the
    two differ by more than twice the limit; where they lie closer, the figure is printed and within it."""
    separable, close = False, True
    for corner in CORNERS:
        text = committed(corner).read_text()
        cr, cf = (float(attr(text, cell, n)[0]) for n in ("rise_capacitance", "fall_capacitance"))
        if how == "least":
            assert float(attr(text, cell, "capacitance")[0]) == max(cr, cf)
            text = set_attr(text, cell, "capacitance", repr(min(cr, cf)))
            want = ["capacitance"]
        else:
            text = set_attr(set_attr(text, cell, "rise_capacitance", repr(cf)), cell, "fall_capacitance", repr(cr))
            want = ["fall_capacitance", "rise_capacitance"]
        apart = abs(cr - cf) / max(cr, cf)
        bad = sorted(f.name for f in judge_text(text, waves[corner.name], corner) if not f.ok)
        print(f"{corner.name} {cell}: rise and fall capacitance {apart:.2%} apart; {how} caught: {bad == want}")
        if apart > 2 * R.CAP_REL:
            assert bad == want, (corner.name, bad)
            separable = True
        elif apart < R.CAP_REL / 2:
            assert bad == [], (corner.name, bad)
        close &= apart < R.CAP_REL / 2
    assert separable or close          # either caught somewhere, or harmless everywhere


@pytest.mark.parametrize("cell", TIES)
def test_tie_constant_flipped_is_caught(waves, cell):
    (pin,) = outputs(cell)
    flipped = "0" if CELLS[cell].FUNCTIONS[pin] == "1" else "1"
    for corner in CORNERS:
        text = set_attr(committed(corner).read_text(), cell, "function", f'"{flipped}"')
        bad = [f.name for f in judge_text(text, waves[corner.name], corner) if not f.ok]
        assert bad == [f"function[{pin}]"], (corner.name, bad)


@pytest.mark.parametrize("cell", LOGIC)
def test_logic_function_flipped_is_caught(waves, cell):
    pin_in, pin_out = arc(cell)
    func = CELLS[cell].FUNCTIONS[pin_out]
    other = pin_in if func.startswith("!") else f"!{pin_in}"
    text = set_attr(committed(TYP).read_text(), cell, "function", f'"{other}"')
    bad = [f.name for f in judge_text(text, waves[TYP.name], TYP) if not f.ok]
    assert sorted(bad) == sorted([f"function[{pin_in}]", f"function[!{pin_in}]"]), bad


# ------------------------------------------------------------------ the limit on each side

@pytest.mark.parametrize("cell", LOGIC)
@pytest.mark.parametrize("corner", CORNERS, ids=lambda k: k.name)
@pytest.mark.parametrize("k,side,passes", [(1.01, +1, False), (0.99, +1, True), (1.01, -1, False), (0.99, -1, True)])
def test_relative_limit_each_side(waves, cell, corner, k, side, passes):
    """Scale the four entries that cell_fall@P1 reads so the table lies k times 5 % above (+1) or below (-1)
    the simulated figure; those entries are read by no other point."""
    pin_in, pin_out = arc(cell)
    text = committed(corner).read_text()
    figs = judge_text(text, waves[corner.name], corner)
    f = next(x for x in figs if x.cell == cell and x.name == "cell_fall@P1")
    assert f.limit > R.ABS_LIMIT_NS                      # the 5 % branch decides here
    target = f.simulated / (1 - side * R.REL_LIMIT * k)
    factor = target / f.table
    t = L.timing_table(L.parse(text), cell, pin_out, pin_in, "cell_fall")
    used = set(_entries(t, f))
    text = edit_entries(text, cell, "cell_fall", lambda a, b, v: v * factor if (a, b) in used else v)
    figs2 = judge_text(text, waves[corner.name], corner)
    g = next(x for x in figs2 if x.cell == cell and x.name == "cell_fall@P1")
    assert g.table == pytest.approx(target, rel=1e-9)
    assert g.ok == passes
    assert R.worst(figs2).ok == passes
    assert [(x.cell, x.name) for x in figs2 if not x.ok] == ([] if passes else [(cell, "cell_fall@P1")])


@pytest.mark.parametrize("table_ns", [0.03, 0.5])
@pytest.mark.parametrize("k,passes", [(1.01, False), (0.99, True)])
@pytest.mark.parametrize("side", [+1, -1])
def test_limit_branches_of_the_gate(table_ns, k, passes, side):
    """Below 40 ps the 2 ps branch is the larger (the bench has no point there, see resim.POINTS)."""
    limit = R.time_limit(table_ns, 1.0)
    assert limit == (0.002 if table_ns < 0.04 else 0.05 * table_ns)
    f = R.Figure(INV, "x", table_ns + side * k * limit, table_ns, limit)
    assert f.ok == passes


@pytest.mark.parametrize("factor,passes", [(1.01, False), (0.99, True)])
@pytest.mark.parametrize("side", [+1, -1])
def test_leakage_limit_each_side(waves, factor, passes, side):
    text = committed(SLOW).read_text()
    v = float(attr(text, INV, "cell_leakage_power")[0])
    fig = next(f for f in judge_text(text, waves[SLOW.name], SLOW)
               if f.cell == INV and f.name == "cell_leakage_power (mean)")
    new = fig.simulated / (1 - side * factor * R.POWER_REL)       # the limit is POWER_REL of the table value
    assert abs(new - v) > 0
    figs = judge_text(set_attr(text, INV, "cell_leakage_power", repr(new)), waves[SLOW.name], SLOW)
    assert R.worst(figs).ok == passes


@pytest.mark.parametrize("value,passes", [(1.01, False), (0.99, True)])
def test_tap_leakage_floor(waves, value, passes):
    text = set_attr(committed(TYP).read_text(), TAP, "cell_leakage_power", repr(value * R.POWER_FLOOR_PW))
    figs = judge_text(text, waves[TYP.name], TYP)
    tap = next(f for f in figs if f.cell == TAP)
    assert tap.ok == passes and R.worst(figs).ok == passes


@pytest.mark.parametrize("order", [0, 1])
def test_worst_takes_the_figure_furthest_past_its_limit(order):
    good = R.Figure(INV, "good", 1.0, 1.0, 0.05)
    bad = R.Figure(INV, "bad", 1.2, 1.0, 0.05)
    figs = [good, bad] if order == 0 else [bad, good]
    assert R.worst(figs) is bad
    with pytest.raises(CheckError):
        R.worst([])


@pytest.mark.parametrize("order", [0, 1])
def test_interpolation_needs_a_bracket(order):
    xs, ys = ([0.1, 0.2, 0.3], [1.0, 2.0, 3.0]) if order == 0 else ([0.3, 0.2, 0.1], [3.0, 2.0, 1.0])
    assert R.interpolate_at(0.25, xs, ys, "x") == pytest.approx(2.5)
    for x in (0.09, 0.31):
        with pytest.raises(CheckError, match="bracket"):
            R.interpolate_at(x, xs, ys, "x")


# ------------------------------------------------------------------ garbled input

def test_garbled_liberty_fails(waves, tmp_path):
    text = committed(TYP).read_text()
    bad = tmp_path / "bad.lib"
    bad.write_text(text[: len(text) // 3])
    with pytest.raises(CheckError):
        R.check(bad, waves[TYP.name], TYP)
    with pytest.raises(CheckError):
        R.check(tmp_path / "none.lib", waves[TYP.name], TYP)
    for cell in LOGIC:
        bad.write_text(drop_group(text, cell, "cell_fall"))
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
    bad[INV] = tmp_path / "none.spice"
    with pytest.raises(CheckError):
        R.simulate(bad, TYP, tmp_path / "run", cells=[INV])
    with pytest.raises(CheckError, match="no extracted netlist"):
        R.simulate({}, TYP, tmp_path / "run2", cells=[INV])


if __name__ == "__main__":
    if "--write-patch" in sys.argv:
        print(f"wrote {write_halved_patch()}")
