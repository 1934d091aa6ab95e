"""The sign-off report (plaxel.report) over every cell of plaxel.cells and every composition of plaxel.library:
its figures against the Liberty files and an independent simulation, its ratios and target verdicts, the rows
it writes and the failures it must raise."""
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from plaxel import CheckError
from plaxel import cells
from plaxel.cells import CELLS, inputs
from plaxel.corners import CORNERS, SLOW, TYP
from plaxel.report import __main__ as report_main
from plaxel.report import block_section, mux_goal, picture, runs
from plaxel.report import ratios as R
from plaxel.report import render as W
from plaxel.signoff import resim
from plaxel.views import liberty as L
from views_common import INV, VIEWS, cell_span, drop_group, extracted, set_attr, shared_dir

CORNER_LIST = list(CORNERS.values())
LOGIC = [n for n, m in CELLS.items() if m.KIND == "logic"]
# Cells of one input and one arc: the report's figure of each is re-simulated here at the report's point. The
# multiplexers' and the switch's tables are re-simulated by plaxel.signoff.resim_mux / resim_switch at three
# other points (tests/test_resim_mux.py); at the report's point they are not (MISSES.md, figure:report_mux_resim).
SINGLE = [n for n in LOGIC if len(inputs(n)) == 1]
# The bench's first driver capacitor, per um of the driving cell's output device width (resim scales it so):
# 0.020 pF and 0.0095 pF on plx_inv_1's 1.78 um put its input slew near the report's (0.0966 ns).
DRIVER_FF_PER_UM = {TYP.name: 11.2, SLOW.name: 5.3}


@pytest.fixture(scope="module")
def libs():
    return R.read_libraries(R.liberty_files())


# ------------------------------------------------------------------ figures against the Liberty files

@pytest.mark.parametrize("name", list(CELLS))
def test_every_cell_has_its_figures_from_both_liberty_files(libs, name):
    """Area, kit area and each delay at the report point are the files' own entries (read here by index, not
    through the report's lookup), and each ratio is ours over the kit's."""
    fig = R.read_cell(name, libs)
    mod = CELLS[name]
    ours_typ, kits_typ = libs[TYP.name]
    assert fig.area == ours_typ.one("cell", name).number("area")
    if mod.KIT_NEAREST:
        assert fig.kit_area == kits_typ.one("cell", mod.KIT_NEAREST).number("area")
        assert R.area_ratio(fig) == pytest.approx(fig.area / fig.kit_area, rel=1e-12)
    else:
        assert R.area_ratio(fig) is None
    if mod.KIND in ("logic", "switch"):
        assert fig.arcs and set(fig.delays) == {(c.name, a.name, t) for c in CORNER_LIST for a in fig.arcs
                                                 for t in R.DELAY_TABLES}
    else:
        assert not fig.arcs and not fig.delays, f"{name} ({mod.KIND}) has no arc, so no delay"
    for (corner, arc_name, table), (ours, kits) in fig.delays.items():
        arc = next(a for a in fig.arcs if a.name == arc_name)
        slew, load, interpolated = fig.points[corner, arc_name]
        ours_lib, kits_lib = libs[corner]
        t = L.timing_table(ours_lib, name, arc.pin, arc.related, table)
        if interpolated:
            assert load not in t.index_2 and ours == pytest.approx(t.lookup(slew, load), rel=1e-12)
        else:
            assert ours == t.values[t.index_1.index(slew)][t.index_2.index(load)]
        if mod.KIT_NEAREST:
            # The kit's arc may be several timing groups, one per `when` (its multiplexers' selects): the greatest.
            pin = kits_lib.one("cell", mod.KIT_NEAREST).one("pin", arc.kit_pin)
            ks = [L.table_of(t.one(table)) for t in pin.sub("timing") if t.simple("related_pin") == arc.kit_related]
            assert ks and all((slew, load) == (R.SLEW_NS, k.index_2[1]) for k in ks)
            assert kits == max(k.values[k.index_1.index(slew)][k.index_2.index(load)] for k in ks)
            assert R.delay_ratios(fig)[corner, arc_name, table] == pytest.approx(ours / kits, rel=1e-12)


@pytest.fixture(scope="session")
def shared(tmp_path_factory):
    return shared_dir(tmp_path_factory)


def _bench(libs, built, shared, name, corner, load, k, monkeypatch, run_dir):
    """The re-simulation bench of one cell at one point (driver capacitor k fF per um, the load in pF)."""
    monkeypatch.setattr(resim, "POINTS", {"R": (k, load)})
    waves = resim.simulate(extracted(shared, built), corner, run_dir, cells=[name])
    figs = {f.name: f for f in resim.judge_logic(libs[corner.name][0], name, waves[name], corner)}
    return {t: figs[f"{t}@R"] for t in R.DELAY_TABLES}


@pytest.mark.parametrize("corner", CORNER_LIST, ids=lambda c: c.name)
@pytest.mark.parametrize("name", SINGLE)
def test_report_delays_match_an_independent_simulation(libs, built, shared, name, corner, monkeypatch, tmp_path):
    """Each logic cell's cell_rise / cell_fall in the report lie within 5 % of the re-simulation bench
    (plaxel.signoff.resim: the cell driving itself) at the report's point. The driver capacitor starts at
    DRIVER_FF_PER_UM and is moved by at most two secant steps until the bench's mean input slew lies within
    5 % of the point's. A factor of 2 or min for max fails here; rise and fall stay apart by name (the
    bench's edges)."""
    fig = R.read_cell(name, libs)
    (arc,) = fig.arcs
    slew, load, _ = fig.points[corner.name, arc.name]
    tried = []
    k = DRIVER_FF_PER_UM[corner.name]
    for step in range(3):
        sims = _bench(libs, built, shared, name, corner, load, k, monkeypatch, tmp_path / f"run{step}")
        mean = sum(f.slew for f in sims.values()) / len(sims)
        tried.append((k, mean))
        if abs(mean / slew - 1) <= 0.05:
            break
        (k0, s0), (k1, s1) = tried[-2:] if len(tried) > 1 else ((0.0, 0.0), tried[-1])
        k = k1 + (slew - s1) * (k1 - k0) / (s1 - s0)
    for table, sim in sims.items():
        assert sim.slew == pytest.approx(slew, rel=0.10), f"bench slews {tried} (k fF/um, ns): not near {slew} ns"
        assert fig.delays[corner.name, arc.name, table][0] == pytest.approx(sim.simulated, rel=0.05), table
        assert sim.ok, str(sim)


def test_report_point_is_an_index_point_of_every_kit_table(libs):
    for name in LOGIC:
        fig = R.read_cell(name, libs)      # raises when the point is not an index point of the kit's table
        assert fig.delays and set(fig.points) == {(c.name, a.name) for c in CORNER_LIST for a in fig.arcs}


def test_report_slew_off_the_kit_index_raises(libs, monkeypatch):
    monkeypatch.setattr(R, "SLEW_NS", 0.1)
    name = next(n for n in LOGIC if CELLS[n].KIT_NEAREST)
    with pytest.raises(CheckError, match="not an index"):
        R.read_cell(name, libs)


def test_table_value_exact_interpolated_and_outside(libs):
    ours = libs[TYP.name][0]
    arc = R.read_cell(INV, libs).arcs[0]
    t = L.timing_table(ours, INV, arc.pin, arc.related, "cell_rise")
    i, j = 3, 4
    assert R.table_value(ours, INV, arc.pin, arc.related, "cell_rise", t.index_1[i], t.index_2[j], True) == \
        (t.values[i][j], False)
    mid = (t.index_2[j] + t.index_2[j + 1]) / 2
    v, interp = R.table_value(ours, INV, arc.pin, arc.related, "cell_rise", t.index_1[i], mid, False)
    assert interp and min(t.values[i][j], t.values[i][j + 1]) < v < max(t.values[i][j], t.values[i][j + 1])
    with pytest.raises(CheckError, match="not an index point"):
        R.table_value(ours, INV, arc.pin, arc.related, "cell_rise", t.index_1[i], mid, True)
    for slew, load in ((t.index_1[i], t.index_2[-1] * 1.01), (t.index_1[-1] * 1.01, t.index_2[j]),
                       (t.index_1[i], t.index_2[0] * 0.99)):
        with pytest.raises(CheckError, match="outside the table"):
            R.table_value(ours, INV, arc.pin, arc.related, "cell_rise", slew, load, False)


def _kit_of_two_conditions(first: float, second: float) -> L.Group:
    """A kit library of one cell whose arc S -> X is two timing groups (two `when`s) of 2 x 2 tables."""
    def arc(when, v):
        rows = f'"{v}, {v}", "{v}, {v}"'
        return (f'timing () {{ related_pin : "S"; when : "{when}"; cell_rise (t) {{ index_1 ("0.1, 0.2"); '
                f'index_2 ("0.01, 0.02"); values ({rows}); }} }}')
    return L.parse(f"library (k) {{ cell (kmux) {{ pin (X) {{ direction : output; {arc('A0', first)} "
                   f"{arc('!A0', second)} }} }} }}")


@pytest.mark.parametrize("first,second", [(0.3, 0.5), (0.5, 0.3)])
def test_kit_value_is_the_greatest_over_the_kits_conditions(first, second):
    """The kit's figure of an arc it writes once per condition is the greatest of them, in either order."""
    kit = _kit_of_two_conditions(first, second)
    assert len(R.kit_tables(kit, "kmux", "X", "S", "cell_rise")) == 2
    assert R.kit_value(kit, "kmux", "X", "S", "cell_rise", 0.2, 0.02) == 0.5



@pytest.mark.parametrize("name,reason", [("plx_tap", "the kit's cells are tapped"),
                                         ("plx_tgsw", "the kit has no transmission-gate switch")])
def test_a_cell_without_a_kit_cell_says_why(libs, name, reason):
    assert W.kit_cell_text(R.read_cell(name, libs)) == f"none ({reason})"


def test_a_cell_without_a_kit_cell_and_no_reason_raises(libs):
    fig = R.read_cell("plx_tap", libs)
    fig.kind = "logic"
    with pytest.raises(CheckError, match="no reason"):
        W.kit_cell_text(fig)


# ------------------------------------------------------------------ a missing or damaged input raises

def test_missing_liberty_file_raises(tmp_path):
    with pytest.raises(CheckError, match="Liberty file missing"):
        R.read_libraries(R.liberty_files(views=tmp_path))


def _lib_without(tmp_path, cell=None, edit=None):
    """Copies of the committed Liberty files with one cell dropped or one edit made; parsed."""
    for c in CORNER_LIST:
        text = (VIEWS / f"plaxel_{c.name}.lib").read_text()
        if cell:
            lines = text.split("\n")
            s, e = cell_span(lines, cell)
            text = "\n".join(lines[:s] + lines[e + 1:])
        if edit:
            text = edit(text)
        (tmp_path / f"plaxel_{c.name}.lib").write_text(text)
    return R.read_libraries(R.liberty_files(views=tmp_path))


@pytest.mark.parametrize("name", list(CELLS))
def test_cell_missing_from_liberty_raises(tmp_path, name):
    libs = _lib_without(tmp_path, cell=name)
    with pytest.raises(CheckError, match=name):
        R.read_cell(name, libs)


@pytest.mark.parametrize("name", LOGIC)
def test_arc_missing_from_liberty_raises(tmp_path, name):
    libs = _lib_without(tmp_path, edit=lambda t: drop_group(t, name, "timing"))
    with pytest.raises(CheckError):
        R.read_cell(name, libs)


def test_garbled_liberty_raises(tmp_path):
    with pytest.raises(CheckError):
        _lib_without(tmp_path, edit=lambda t: t[: len(t) // 2])


def test_kit_cell_missing_raises(libs, monkeypatch):
    name = next(n for n, m in CELLS.items() if m.KIT_NEAREST)
    monkeypatch.setattr(CELLS[name], "KIT_NEAREST", "sg13g2_no_such_cell")
    with pytest.raises(CheckError, match="sg13g2_no_such_cell"):
        R.read_cell(name, libs)


@pytest.mark.parametrize("name", list(CELLS))
def test_liberty_area_off_its_sites_raises(tmp_path, name):
    """The Liberty area must be the cell's SITES x SITE x HEIGHT (a wrong area would move every area ratio)."""
    libs = _lib_without(tmp_path, edit=lambda t: set_attr(t, name, "area", "9.9999"))
    with pytest.raises(CheckError, match="sites"):
        R.read_cell(name, libs)


def test_a_cell_with_no_input_and_an_arc_raises(libs, monkeypatch):
    """A tie cell is written "no arc"; a Liberty file that gives it an arc stops the report instead."""
    inv = libs[TYP.name][0].one("cell", INV)
    fake = SimpleNamespace(NAME="plx_fake_tie", SITES=CELLS[INV].SITES, PINS=["Y", "VDD", "VSS"], KIND="tie",
                           FUNCTIONS={"Y": "1"}, KIT_NEAREST=None)
    monkeypatch.setitem(CELLS, fake.NAME, fake)
    faked = {}
    for c, (ours, kits) in libs.items():
        cell = L.Group("cell", [fake.NAME], inv.attrs, [g for g in ours.one("cell", INV).groups])
        faked[c] = (L.Group("library", ours.args, ours.attrs, ours.groups + [cell]), kits)
    with pytest.raises(CheckError, match="no input has a timing arc"):
        R.read_cell(fake.NAME, faked)


def test_unknown_cell_raises(libs):
    with pytest.raises(CheckError, match="not a cell"):
        R.read_cell("plx_nothing_1", libs)


# ------------------------------------------------------------------ ratios and the area target

def test_ratio_is_ours_over_the_kits_in_both_orders():
    assert R.ratio(2.0, 4.0) == pytest.approx(0.5)
    assert R.ratio(4.0, 2.0) == pytest.approx(2.0)
    with pytest.raises(CheckError):
        R.ratio(1.0, 0.0)


def _fig(area=4.0, kit_area=5.0, delays=None, kind="logic", kit="sg13g2_inv_1", name="plx_x", selects=()):
    """A cell's figures: one arc A->Y with the given delays, and the same delays from each of `selects` (a
    multiplexer's select pins, so that its section has a select arc)."""
    arcs = [R.Arc(p, "Y", p, "Y") for p in ("A", *selects)] if delays else []
    d, points = {}, {}
    for corner, (rise, fall, krise, kfall) in (delays or {}).items():
        for arc in arcs:
            d[corner, arc.name, "cell_rise"] = (rise, krise)
            d[corner, arc.name, "cell_fall"] = (fall, kfall)
            points[corner, arc.name] = (R.SLEW_NS, R.LOAD_PF, False)
    return R.CellFigures(name, kind, 3, area, kit, kit_area, arcs, d, points)


@pytest.mark.parametrize("area, kit_area, want", [(4.0, 5.0, 0.8), (5.0, 4.0, 1.25)])
def test_area_ratio_in_both_orders(area, kit_area, want):
    assert R.area_ratio(_fig(area, kit_area)) == pytest.approx(want)


@pytest.mark.parametrize("typ, slow, want", [
    ((0.09, 0.12, 0.10, 0.10), (0.10, 0.10, 0.10, 0.10), 1.2),     # fall worse than rise
    ((0.12, 0.09, 0.10, 0.10), (0.10, 0.10, 0.10, 0.10), 1.2),     # rise worse than fall
    ((0.10, 0.10, 0.10, 0.10), (0.13, 0.10, 0.10, 0.10), 1.3),     # slow worse than typ
    ((0.13, 0.10, 0.10, 0.10), (0.10, 0.10, 0.10, 0.10), 1.3),     # typ worse than slow
    ((0.10, 0.10, 0.08, 0.10), (0.10, 0.10, 0.10, 0.10), 1.25),    # the kit's side faster: ratio above 1
    ((0.08, 0.10, 0.10, 0.10), (0.10, 0.10, 0.10, 0.10), 1.0),     # ours faster: the other ratios rule
])
def test_delay_ratio_is_the_greatest_over_edges_and_corners(typ, slow, want):
    fig = _fig(delays={TYP.name: typ, SLOW.name: slow})
    assert R.delay_ratio(fig) == pytest.approx(want)


EPS = 1e-6


@pytest.mark.parametrize("a, d, met", [
    (R.AREA_TARGET, 1.0, True),
    (R.AREA_TARGET - EPS, 1.0, True),                   # area just inside
    (R.AREA_TARGET + EPS, 1.0, False),                  # area just past
    (0.5, R.DELAY_TARGET, True),
    (0.5, R.DELAY_TARGET - EPS, True),                  # delay just inside
    (0.5, R.DELAY_TARGET + EPS, False),                 # delay just past
    (R.AREA_TARGET + EPS, R.DELAY_TARGET + EPS, False),
    (R.AREA_TARGET - EPS, R.DELAY_TARGET - EPS, True),
    (R.AREA_TARGET - EPS, None, True),                  # no arc: judged on area
    (R.AREA_TARGET + EPS, None, False),
    (None, 0.5, None),                                  # no kit cell: not judged
])
def test_target_verdict_at_its_limits(a, d, met):
    v = R.target(a, d)
    assert v.met is met
    assert v.text().startswith({True: "met", False: "missed", None: "not judged"}[met])


def test_target_limits_are_the_issues():
    assert (R.AREA_TARGET, R.DELAY_TARGET) == (0.75, 1.10)


@pytest.mark.parametrize("a, q, met", [
    (R.LATCH_AREA_GOAL - EPS, 1 + EPS, True),           # both just inside
    (R.LATCH_AREA_GOAL + EPS, 1 + EPS, False),          # area just past
    (R.LATCH_AREA_GOAL - EPS, 1 - EPS, False),          # critical charge just under the kit latch's
    (None, None, None),                                 # no kit latch: not judged
])
def test_latch_goal_at_its_limits(a, q, met):
    v = R.latch_target(a, q)
    assert v.met is met
    assert v.text().startswith({True: "met", False: "missed", None: "not judged"}[met])
    if met is not None:
        assert "no arc" not in v.text() and "critical charge" in v.text()


@pytest.mark.parametrize("typ, slow, want", [((30.0, 15.0), (20.0, 11.0), 20.0 / 11.0),
                                             ((20.0, 11.0), (30.0, 15.0), 20.0 / 11.0)])
def test_qcrit_ratio_is_the_least_over_corners_in_both_orders(typ, slow, want):
    fig = R.CellFigures("plx_cfgbit", "latch", 7, 11.2896, "sg13g2_dlhq_1", 30.8448,
                        qcrit={TYP.name: typ, SLOW.name: slow})
    assert R.qcrit_ratio(fig) == pytest.approx(want)


def test_latch_goal_is_the_issues_and_the_committed_cell_meets_it():
    assert R.LATCH_AREA_GOAL == 0.5
    libs = R.read_libraries(R.liberty_files())
    for name in [n for n, m in CELLS.items() if m.KIND == "latch"]:
        fig = R.read_cell(name, libs)
        assert set(fig.qcrit) == {TYP.name, SLOW.name} and not fig.arcs
        assert R.verdict(fig).area_ratio == pytest.approx(fig.area / fig.kit_area)


SEU_ROWS = ("| typ_1p20V_25C | 30.395 (Q=1 n-hit) | 15.691 | 1.937 | met |\n"
            "| slow_1p08V_125C | 21.522 (Q=1 n-hit) | 10.790 | 1.995 | met |\n")


def _seu(tmp_path, rows=SEU_ROWS, heading=True):
    head = "## Against the kit's nearest storage cell\n\n" if heading else ""
    (tmp_path / "seu_plx_cfgbit.md").write_text(
        "# x\n\n" + head + "| corner | a | b | ratio | goal |\n|---|---|---|---|---|\n" + rows + "\n## next\n")
    return tmp_path


def test_seu_figures_read_both_corners(tmp_path):
    from plaxel.report import seu_figures
    got = seu_figures.read("plx_cfgbit", _seu(tmp_path))
    assert got == {TYP.name: (30.395, 15.691), SLOW.name: (21.522, 10.790)}


@pytest.mark.parametrize("rows, heading, why", [
    (SEU_ROWS, False, "no section"),
    (SEU_ROWS.splitlines(True)[0], True, "corners"),                               # one corner missing
    (SEU_ROWS.replace("1.937", "1.837"), True, "is not"),                          # ratio not ours / kit's
    (SEU_ROWS.replace("30.395 (Q=1 n-hit)", "> 200"), True, "does not parse"),
])
def test_seu_figures_refuse_a_bad_report(tmp_path, rows, heading, why):
    from plaxel.report import seu_figures
    with pytest.raises(CheckError, match=why):
        seu_figures.read("plx_cfgbit", _seu(tmp_path, rows, heading))


def test_seu_figures_missing_report_raises(tmp_path):
    from plaxel.report import seu_figures
    with pytest.raises(CheckError, match="missing"):
        seu_figures.read("plx_cfgbit", tmp_path)


# ------------------------------------------------------------------ compositions and runs

def test_every_cell_is_in_a_composition_and_every_tapless_cell_between_taps(built):
    """What the report needs of plaxel.library: each cell placed in a composition, each tapless cell in a row
    between taps (its DRC there), the rows read back from the GDS."""
    from plaxel import library
    comps = {t: runs.Composition(t, Path(g), Path(c), runs.layout_rows(Path(g), t))
             for t, (g, c) in library.compose(built).items()}
    for name in CELLS:
        holders = [c for c in comps.values() if name in c.cells]
        assert holders, f"{name} is in no composition"
        if cells.tapless(name):
            assert any(c.between_taps(name) for c in holders), f"{name} is between taps in no composition"
    assert any(len(c.rows) > 1 for c in comps.values()), "no abutment array (a composition of several rows)"


def test_plan_covers_every_cell_and_composition():
    comps = {"row_a": runs.Composition("row_a", Path("a.gds"), Path("a.cdl"), [list(CELLS)])}
    jobs = runs.plan(CELLS, comps)
    for name in CELLS:
        assert runs.Job("drc", name, "alone") in jobs
        assert (runs.Job("lvs", name, "alone") in jobs) == cells.tapless(name)
    for mode in ("flat", "hierarchical"):
        assert runs.Job("lvs", "row_a", mode) in jobs
    assert runs.Job("drc", "row_a", "composition") in jobs


def test_progress_lines_are_numbered_and_an_undecided_run_raises(monkeypatch, capsys):
    jobs = [runs.Job("drc", "c1", "alone"), runs.Job("lvs", "c1", "alone"), runs.Job("lvs", "r", "flat")]

    def fake(job, *_):
        if job == jobs[1]:
            raise CheckError("LVS log has no verdict line")
        return _drc({}) if job.check == "drc" else SimpleNamespace(match=True)
    monkeypatch.setattr(runs, "run_job", fake)
    with pytest.raises(CheckError, match="LVS c1 alone: LVS log has no verdict line"):
        runs.run_jobs(jobs, {}, {}, Path("."), runs.Progress(len(jobs)), n_workers=1)
    out = capsys.readouterr().out
    assert re.search(r"^\[1/3\] DRC c1 alone \.\.\. 0 violations \(\d+ s\)$", out, re.M), out
    assert re.search(r"^\[[23]/3\] LVS c1 alone \.\.\. could not decide: LVS log has no verdict line", out, re.M), out


def test_progress_counts_every_job(monkeypatch, capsys):
    jobs = [runs.Job("drc", f"c{k}", "alone") for k in range(5)]
    monkeypatch.setattr(runs, "run_job", lambda job, *_: _drc({"M1.b": 2} if job.top == "c3" else {}))
    res = runs.run_jobs(jobs, {}, {}, Path("."), runs.Progress(len(jobs)), n_workers=2)
    assert set(res) == set(jobs)
    out = capsys.readouterr().out
    assert [int(m) for m in re.findall(r"^\[(\d+)/5\]", out, re.M)] == [1, 2, 3, 4, 5]
    assert "DRC c3 alone ... 2 violations (M1.b 2)" in out


def test_each_drc_runs_on_one_thread(monkeypatch, tmp_path):
    """Runs x threads stay within the cores: the report runs as many jobs as cores, so each DRC gets one thread."""
    seen = {}
    monkeypatch.setattr(runs, "run_drc", lambda gds, top, where, **kw: seen.update(kw) or _drc({}))
    runs.run_job(runs.Job("drc", INV, "alone"), {INV: tmp_path / "x.gds"}, {}, tmp_path)
    assert seen == {"threads": 1}


# ------------------------------------------------------------------ the text: a row for every cell

def _drc(rules):
    return SimpleNamespace(count=sum(rules.values()), by_rule=rules, clean=not rules)


def _comps():
    """One row between taps holding every cell, and a two-row array holding every cell."""
    names = list(CELLS)
    tap = next(n for n, m in CELLS.items() if m.KIND == "tap")
    return {"plx_row_all": runs.Composition("plx_row_all", Path("r.gds"), Path("r.cdl"), [[tap, *names, tap]]),
            "plx_array": runs.Composition("plx_array", Path("a.gds"), Path("a.cdl"), [names, names[::-1]])}


def _results(comps, alone=None, drc=None, lvs_bad=()):
    """Clean results for every job; alone: cell -> its rules alone (tapless cells fire LU.a, LU.b by default)."""
    out = {}
    for job in runs.plan(CELLS, comps):
        if job.check == "drc" and job.mode == "alone":
            rules = (alone or {}).get(job.top, {"LU.a": 1, "LU.b": 1} if cells.tapless(job.top) else {})
            out[job] = _drc(rules)
        elif job.check == "drc":
            out[job] = _drc((drc or {}).get(job.top, {}))
        else:
            out[job] = SimpleNamespace(match=job not in lvs_bad)
    return out


def _figs(miss=None):
    """Figures for every cell of CELLS: logic cells meet the target except miss."""
    figs = {}
    for name, mod in CELLS.items():
        if mod.KIND == "logic":
            slow = (0.12, 0.10, 0.10, 0.10) if name == miss else (0.10, 0.10, 0.10, 0.10)
            selects = [p for p in getattr(mod, "COMPLEMENTS", {}).values()]
            figs[name] = _fig(3.0, 5.0, {TYP.name: (0.10, 0.10, 0.10, 0.10), SLOW.name: slow}, "logic",
                              mod.KIT_NEAREST or "sg13g2_x", name, selects)
        else:
            figs[name] = _fig(3.0, 5.0 if mod.KIT_NEAREST else None, None, mod.KIND, mod.KIT_NEAREST, name)
    return figs


PROV = W.Provenance("`python -m plaxel.report --out reports/signoff.md`", "0123456789ab",
                    "2026-01-01 00:00 UTC", "ihp-sg13g2", Path("build/runs/report"),
                    {c.name: f"views/plaxel_{c.name}.lib (last written at commit 0123456)" for c in CORNER_LIST},
                    {c.name: f"sg13g2_stdcell_{c.name}.lib" for c in CORNER_LIST})


def _rows(text, name):
    return [ln for ln in text.splitlines() if ln.startswith(f"| {name} |")]


def test_a_row_for_every_cell_in_each_table():
    comps = _comps()
    text = W.render(PROV, _figs(), comps, _results(comps))
    for name in CELLS:
        # summary, area and delay, DRC and LVS; a multiplexer also in the multiplexers' section
        assert len(_rows(text, name)) == 3 + (name in mux_goal.REPORTED), name
    assert "Written by `python -m plaxel.report --out reports/signoff.md` at commit 0123456789ab" in text
    for c in CORNER_LIST:
        assert f"views/plaxel_{c.name}.lib (last written at commit" in text


def test_cells_without_an_arc_say_so_never_zero():
    comps = _comps()
    text = W.render(PROV, _figs(), comps, _results(comps))
    for name, mod in CELLS.items():
        if mod.KIND != "logic":
            row = _rows(text, name)[1]
            said = "not compared (a latch)" if mod.KIND == "latch" else "no arc"
            assert said in row and not re.search(r"\| 0\.0* / 0\.0* \|", row), row


@pytest.mark.skipif(not LOGIC, reason="no logic cell")
def test_one_cell_past_the_target_is_the_only_one_missed():
    comps = _comps()
    miss = LOGIC[-1]
    figs = _figs(miss)
    text = W.render(PROV, figs, comps, _results(comps))
    for name in LOGIC:
        verdict = _rows(text, name)[0].split(" | ")[4]
        assert verdict.startswith("missed" if name == miss else "met"), (name, verdict)
    assert f"miss the area target: {miss} (area 0.600, delay 1.200)" in text
    assert "1.200 / 1.000 slow" in _rows(text, miss)[1]          # rise / fall in their order


def test_delay_ratio_rise_and_fall_keep_their_order():
    fig = _fig(delays={TYP.name: (0.1, 0.3, 0.2, 0.2), SLOW.name: (0.3, 0.1, 0.2, 0.2)})
    assert W._ratios(fig) == "0.500 / 1.500 typ; 1.500 / 0.500 slow"
    assert W._delays(fig, TYP.name, 0) == "100.0 / 300.0" and W._delays(fig, TYP.name, 1) == "200.0 / 200.0"


def test_one_hierarchical_mismatch_is_written_and_fails():
    comps = _comps()
    bad = runs.Job("lvs", "plx_array", "hierarchical")
    res = _results(comps, lvs_bad=(bad,))
    text = W.render(PROV, _figs(), comps, res)
    row = next(ln for ln in text.splitlines() if ln.startswith("| plx_array |"))
    assert row.endswith("| match | MISMATCH |")
    assert W.failures(_figs(), comps, res) == ["LVS plx_array hierarchical mismatch"]


def test_one_composition_drc_violation_fails():
    comps = _comps()
    res = _results(comps, drc={"plx_row_all": {"M1.b": 1}})
    assert W.failures(_figs(), comps, res) == ["DRC plx_row_all 1 violations"]
    assert "between taps: plx_row_all 1 (M1.b 1)" in W.render(PROV, _figs(), comps, res)


@pytest.mark.parametrize("name", list(CELLS))
def test_an_unexpected_rule_on_a_lone_cell_fails(name):
    comps = _comps()
    rules = {"LU.a": 1, "LU.b": 1, "M1.b": 1} if cells.tapless(name) else {"M1.b": 1}
    res = _results(comps, alone={name: rules})
    assert W.failures(_figs(), comps, res) == [f"DRC {name} alone fires ['M1.b']"]
    assert "UNEXPECTED ['M1.b']" in W.render(PROV, _figs(), comps, res)


def test_clean_results_fail_nothing():
    comps = _comps()
    assert W.failures(_figs(), comps, _results(comps)) == []


def test_a_cell_in_no_composition_raises():
    comps = _comps()
    name = list(CELLS)[-1]
    for c in comps.values():
        c.rows = [[n for n in row if n != name] for row in c.rows]
    with pytest.raises(CheckError, match=name):
        W.render(PROV, _figs(), comps, _results(comps))


def test_a_tapless_cell_never_between_taps_raises():
    comps = _comps()
    del comps["plx_row_all"]
    name = next(n for n in CELLS if cells.tapless(n))
    with pytest.raises(CheckError, match=f"{name} is tapless"):
        W.render(PROV, _figs(), comps, _results(comps))


def test_block_section_without_what_the_flow_did_raises():
    """A block result that does not say what the flow did with buffers and ties stops the report rather than
    leave the section out."""
    blk = SimpleNamespace(instances={"plx_inv_1": 3}, unused_cells=[], run_dir=Path("b"))
    with pytest.raises(CheckError, match="buffers inserted"):
        block_section.block_lines(blk, None)


def _block(steps):
    from plaxel.signoff import block as B
    timing = {c.name: SimpleNamespace(worst_setup_slack=1.0, worst_delay=0.5, latch_paths=[]) for c in CORNER_LIST}
    return B.BlockResult(Path("run"), Path("b.gds"), Path("b.cdl"), {"plx_buf_1": 2, "plx_inv_1": 4, "plx_tap": 3},
                         [], 100.0, 50.0, 20.0, 10.0, _drc({}), SimpleNamespace(match=True), timing,
                         design="plx_route", lvs_hier=SimpleNamespace(match=False), steps=steps,
                         constant_outputs=["y9"])


def test_block_section_says_what_the_flow_did():
    from plaxel.signoff.block import StepChange
    steps = [StepChange("repair_design", "buffers on long nets", added={"plx_buf_1": 2}),
             StepChange("place", "no change")]
    text = "\n".join(block_section.block_lines(_block(steps), None))
    assert "## Routed block (plx_route)" in text
    assert "| buffers the flow inserted | repair_design: plx_buf_1 2 |" in text
    assert "| tie cells the flow inserted | none |" in text
    assert "| flow step repair_design | +2 plx_buf_1 (buffers on long nets) |" in text
    assert "flow step place" not in text
    assert "| outputs held constant by tie cells (not timed) | y9 |" in text
    assert "| match / MISMATCH |" in text                       # flat / hierarchical, each as it came out
    assert "| buffer instances | plx_buf_1 2 |" in text and "| inverter instances | plx_inv_1 4 |" in text


def test_block_section_with_no_buffer_inserted_says_none():
    text = "\n".join(block_section.block_lines(_block([]), None))
    assert "| buffers the flow inserted | none |" in text



def _bsim(excess_order, bit_order):
    """A block ngspice result of two path figures 0.3 and 0.8 of the limit apart and two bits at each corner with
    unequal distances from the rail, each pair in the order given."""
    from plaxel.signoff.block_deck import BitLevel, Level
    from plaxel.signoff.block_sim import Figure, REL_LIMIT
    figs = [Figure(f"typ a{k}->y0 rise", 1.0 + e * REL_LIMIT, 1.0, "rise", "rise") for k, e in enumerate(excess_order)]
    bits = [BitLevel(c.name, f"cfg{k}/Q", "1", c.vdd, v * 1e-3, c.vdd, peak_v=p * 1e-3)
            for c in CORNER_LIST for k, (v, p) in enumerate(bit_order)]
    levels = [Level(TYP.name, "t0->k0", "1", TYP.vdd, 0.0, TYP.vdd)]
    return SimpleNamespace(run_dir=Path("s"), worst=[figs[0]], paths=figs, figures=figs, levels=levels, bits=bits)


@pytest.mark.parametrize("order", [0, 1])
def test_block_section_reports_the_greatest_difference_and_bit_distances(order):
    excess, bits = [0.3, 0.8], [(2.0, 100.0), (5.0, 40.0)]
    if order:
        excess, bits = excess[::-1], bits[::-1]
    text = "\n".join(block_section.block_lines(_block([]), _bsim(excess, bits)))
    assert "| largest difference over 2 path edges, as a share of the limit | 0.80 | |" in text
    assert f"| {TYP.name} | 2 / 2 | 5.00 (limit 24.0) | 100.0 (limit 600) |" in text
    assert "| corner | path | constant |" in text and f"| {TYP.name} | t0->k0 | 1 | 0.00 | 24.0 |" in text
    assert "is not run by this command" in text


def test_block_section_with_no_bit_judged_raises():
    bsim = _bsim([0.3], [(1.0, 1.0)])
    bsim.bits = []
    with pytest.raises(CheckError, match="no configuration bit"):
        block_section.block_lines(_block([]), bsim)


# ------------------------------------------------------------------ the command

def test_command_names_make_when_run_by_make(monkeypatch):
    monkeypatch.setenv("MAKELEVEL", "1")
    assert report_main.command(["--out", "r.md"]) == "`make` (its report step `python -m plaxel.report --out r.md`)"
    monkeypatch.delenv("MAKELEVEL")
    assert report_main.command(["--out", "r.md"]) == "`python -m plaxel.report --out r.md`"


def test_main_without_liberty_writes_nothing_and_exits_2(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(R, "VIEWS", tmp_path / "no_views")
    out = tmp_path / "signoff.md"
    assert report_main.main(["--out", str(out), "--no-block", "--run-dir", str(tmp_path / "run")]) == 2
    assert not out.exists()
    assert "Liberty file missing" in capsys.readouterr().err


def test_picture_of_the_array_is_small(built, tmp_path):
    """The abutment array drawn from its GDS; under 200 kB it goes beside the report."""
    from plaxel import library
    comps = library.compose(built)
    top, (gds, _) = max(comps.items(), key=lambda kv: len(runs.layout_rows(Path(kv[1][0]), kv[0])))
    png, dest = picture.place(Path(gds), top, tmp_path / "reports", tmp_path / "run")
    assert png.stat().st_size > 0 and png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert dest == tmp_path / "reports" / f"{top}.png", f"{png.stat().st_size} bytes"


def test_committed_report_names_its_command_and_commit_and_every_cell():
    text = (VIEWS.parent / "reports" / "signoff.md").read_text()
    assert re.search(r"Written by `make` \(its report step `python -m plaxel\.report[^`]*`\) at commit [0-9a-f]{12}",
                     text), "the committed report does not name the command and commit that wrote it"
    for name, mod in CELLS.items():           # summary, area and check rows; a latch's critical charge a corner
        want = 3 + (len(CORNER_LIST) if mod.KIND == "latch" else 0) + (name in mux_goal.REPORTED)
        assert len(_rows(text, name)) == want, f"the committed report has no full row for {name}"
    assert "## Routed block" in text and "compared with ngspice" in text
    assert "## Storage cells: critical charge against the kit's nearest latch" in text
