"""Lab 3's grader on its reference and on its broken solutions (tests/cases/grader_lab3_*.patch).

Each broken solution is a copy of the repo with its deliberate test bug applied to plaxel/labs/lab3/reference/
(conftest.patched_repo); that folder of the copy is graded as a student's solution by this tree's grader, beside
the reference, in one grading run (module-scoped, grade_common.graded_run with its WORKERS workers). Each is
compared with the reference item by item (grade_common.check_broken): the named items lose points, the items that
need a lost item lose theirs, every other item keeps exactly the reference's points and status. Neither broken
solution loses another item: both keep LVS (the schematic follows the layout) and area (the same 4 sites).
Also here, without ngspice: the switch bench's sequences, expected levels, settled steps, Pass levels and the
isolation bound (just inside and just past each limit, on each side), one bad sample among good ones failing a
corner with exactly one mismatched row, one corner failing while the other passes (both orders: no point, only
the failing corner in the reasons), the step against the stated greatest capacitance on Y, its refusals (not a
switch, a netlist missing or with other pins, a sequence that does not write first), the handout and the starter
against the lab's definition and the bench's figures, and the reference against the library.
"""
import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from conftest import REPO
from grade_common import (by_item, check_broken, check_deliberate, check_reference_equals_library,
                          check_reference_full, check_reports, check_starter, graded_run, says, table)
from plaxel import CheckError
from plaxel.cells import CELLS
from plaxel.corners import SLOW, TYP
from plaxel.grade import switch as gsw
from plaxel.grade import switch_bench as sb
from plaxel.grade.items import AREA_BANDS, Reference, corner_reasons
from plaxel.grade.lab import load
from plaxel.library import instance_ports
from plaxel.signoff import logic, logic_switch, spice, storage

LAB = load("lab3")
LAB3 = REPO / "plaxel" / "labs" / "lab3"
CELL = "plx_tgsw"

# patch -> {cell: named items that must lose points}, {cell: {item: why it loses too}}
BROKEN = {
    "grader_lab3_pmos_gate_on_c": ({CELL: {"pass", "isolate"}}, {}),
    "grader_lab3_pmos_missing": ({CELL: {"pass"}}, {}),
}
# Broken solutions that keep the points of their named item (listed misses; none today).
KEEPS_POINTS: set[str] = set()


@pytest.fixture(scope="module")
def graded(tmp_path_factory):
    """The reference and every broken solution graded once, in one run."""
    return graded_run(LAB, BROKEN, tmp_path_factory.mktemp("grade3"))


def test_reference_scores_full_points(graded):
    check_reference_full(LAB, graded)
    _, ref, _, _ = graded
    assert all(ref.figures[CELL, k] == tuple(sb.bench_cells()) for k in ("pass", "isolate"))


@pytest.mark.parametrize("patch", sorted(BROKEN))
def test_broken_solution_loses_its_item_and_keeps_the_others(graded, patch):
    check_broken(LAB, graded[0], patch, BROKEN, KEEPS_POINTS)


def _samples(score) -> list[tuple[int, float, str, int]]:
    """(step, volts, reads, expected) of every output row quoted in the reasons."""
    found = []
    for r in score.reasons:
        m = re.match(r"step (\d+) \([^)]*\): Y = ([-\d.]+) V, reads (\w+), expected (\d)", r)
        if m:
            found.append((int(m.group(1)), float(m.group(2)), m.group(3), int(m.group(4))))
    return found


def test_lost_items_say_why(graded):
    """Each item lost at both corners, for the fault its patch plants, with the samples that show it."""
    result, _, _, _ = graded
    on_c = by_item(result["grader_lab3_pmos_gate_on_c"])
    for key in ("pass", "isolate"):
        assert says(on_c[CELL, key], TYP) and says(on_c[CELL, key], SLOW), on_c[CELL, key].reasons
    # Pass: a 1 through the NMOS alone stops between the levels (its Vth below VDD), against the load.
    passed = _samples(on_c[CELL, "pass"])
    assert passed and all(reads == "None" and want == 1 for _, _, reads, want in passed), passed
    # Isolate: with the bit at 0 the PMOS conducts: right after the write of 0, Y still reads A's 1.
    isolated = _samples(on_c[CELL, "isolate"])
    assert any(k == 3 and reads == "1" and want == 0 for k, _, reads, want in isolated), isolated
    assert "C and CB driven by the reference plx_cfgbit's Q and QB" in on_c[CELL, "pass"].reasons[0]

    missing = by_item(result["grader_lab3_pmos_missing"])
    assert says(missing[CELL, "pass"], TYP) and says(missing[CELL, "pass"], SLOW)
    assert all(reads == "None" and want == 1 for _, _, reads, want in _samples(missing[CELL, "pass"]))
    assert sum(f"at {c.name}" in i for c in gsw.CORNERS for i in missing[CELL, "isolate"].info) == 2


def test_reports_written(graded):
    check_reports(LAB, graded)
    g = graded[0]["reference"]
    for name in ("pass", "isolate"):
        for corner in gsw.CORNERS:
            assert (g.out / "run" / CELL / "switch" / name / corner.name / "deck.cir").is_file()


# ------------------------------------------------------------------ the bench, without ngspice

def test_roles_come_from_the_intents():
    r = sb.roles(CELL)
    assert (r.data, r.control, r.complement, r.out, r.bit_out, r.bit_comp) == ("A", "C", "CB", "Y", "Q", "QB")
    assert sb.bench_cells() == ["plx_buf_1", "plx_cfgbit", "plx_inv_1"]
    for cell in ("plx_inv_1", "plx_mux2_1", "plx_cfgbit"):
        with pytest.raises(CheckError, match="not a switch"):
            sb.roles(cell)


@pytest.mark.parametrize("name", sorted(sb.SEQUENCES))
def test_sequences_write_first_and_change_one_of_we_and_d_a_step(name):
    seq = sb.SEQUENCES[name]
    assert seq[0][0] == 1
    for prev, cur in zip(seq, seq[1:]):
        assert (prev[0] != cur[0]) + (prev[1] != cur[1]) <= 1, (prev, cur)
    with pytest.raises(CheckError, match="first step"):
        sb.stored(((0, 1, 0, 0),) + seq, 0)


def test_expected_levels_follow_the_bit():
    passing = sb.expected(CELL, sb.PASS)
    assert all(row["C"] == 1 and row["CB"] == 0 and row["Y"] == row["A"] for row in passing)
    assert {row["A"] for row in passing} == {0, 1}
    assert all(row["Y"] != h for row, (*_, h) in zip(passing, sb.PASS))           # the load pulls against
    isolating = sb.expected(CELL, sb.ISOLATE)
    off = [k for k, row in enumerate(isolating) if row["C"] == 0]
    assert off == list(range(3, len(sb.ISOLATE)))
    for k, row in enumerate(isolating):
        assert row["CB"] == 1 - row["C"]
        assert row["Y"] == (sb.ISOLATE[k][3] if k in off else row["A"])
    # While off, A takes the level opposite to H at a settled step under each level of H.
    assert {h for k in off if sb.settled(sb.ISOLATE, k) for *_, a, h in [sb.ISOLATE[k]] if a != h} == {0, 1}


def test_the_output_is_judged_only_for_its_item():
    for name, seq in sb.SEQUENCES.items():
        for want in sb.expected(CELL, seq):
            judged = sb.judged(CELL, name, want)
            assert {"C", "CB", "A"} <= set(judged)
            assert ("Y" in judged) == ((want["C"] == 1) == (name == "pass"))


def test_settled_steps():
    # In ISOLATE: step 2 (the switch still on, where Y is not judged for isolation), and three steps under each H.
    assert [k for k in range(len(sb.ISOLATE)) if sb.settled(sb.ISOLATE, k)] == [2, 5, 6, 7, 10, 11, 12]
    # A change of H or of the bit at the start of a step, or of the step before, unsettles it.
    seq = ((1, 0, 0, 0), (0, 0, 0, 0), (0, 0, 0, 0), (0, 0, 0, 1), (0, 0, 0, 1), (0, 0, 0, 1), (1, 1, 0, 1),
           (0, 1, 0, 1), (0, 1, 0, 1))
    assert [k for k in range(len(seq)) if sb.settled(seq, k)] == [2, 5, 8]


@pytest.mark.parametrize("corner", [TYP, SLOW])
def test_isolation_bound_just_inside_and_just_outside_on_each_side(corner):
    """At a settled step of ISOLATE, Y must lie within ISOLATION_FRAC x VDD of H's rail, from either side of the
    rail; at an unsettled step and in PASS only the level is judged."""
    vdd, bound = corner.vdd, logic_switch.ISOLATION_FRAC * corner.vdd
    eps = bound * 1e-3
    settled = next(k for k in range(len(sb.ISOLATE)) if sb.settled(sb.ISOLATE, k) and sb.ISOLATE[k][3] == 0)
    high = next(k for k in range(len(sb.ISOLATE)) if sb.settled(sb.ISOLATE, k) and sb.ISOLATE[k][3] == 1)
    for k, rail in ((settled, 0), (high, 1)):
        for side in (-1, 1):
            v_in, v_out = rail * vdd + side * (bound - eps), rail * vdd + side * (bound + eps)
            assert logic.level(v_in, vdd) == rail
            assert sb.judge(CELL, "isolate", sb.ISOLATE, k, "Y", v_in, rail, vdd)[0], (k, side)
            assert not sb.judge(CELL, "isolate", sb.ISOLATE, k, "Y", v_out, rail, vdd)[0], (k, side)
    unsettled = 4
    assert not sb.settled(sb.ISOLATE, unsettled) and sb.ISOLATE[unsettled][3] == 0
    assert sb.judge(CELL, "isolate", sb.ISOLATE, unsettled, "Y", 2 * bound, 0, vdd)[0]
    assert sb.judge(CELL, "pass", sb.PASS, 1, "Y", 2 * bound, 0, vdd)[0]


@pytest.mark.parametrize("corner", [TYP, SLOW])
def test_pass_levels_just_inside_and_just_past_each_threshold(corner):
    """In PASS, Y reads its level from HIGH_FRAC x VDD up (a 1) and up to LOW_FRAC x VDD (a 0): a sample a
    microvolt inside each threshold passes, one a microvolt past it fails."""
    vdd, eps = corner.vdd, 1e-6
    rows = sb.expected(CELL, sb.PASS)
    for want, limit, inside in ((1, logic.HIGH_FRAC * vdd, 1), (0, logic.LOW_FRAC * vdd, -1)):
        k = next(k for k, row in enumerate(rows) if row["Y"] == want and "Y" in sb.judged(CELL, "pass", row))
        assert sb.judge(CELL, "pass", sb.PASS, k, "Y", limit + inside * eps, want, vdd)[0], (want, k)
        assert not sb.judge(CELL, "pass", sb.PASS, k, "Y", limit - inside * eps, want, vdd)[0], (want, k)


def _fake_run(values):
    """A stand-in for spice.run_deck that writes the deck (so that logic.check_deck reads it) and returns values."""
    def run(run_dir, title, body, names, corner=None, **kw):
        spice.write_deck(Path(run_dir), title, body)
        assert set(names) == set(values)
        return dict(values)
    return run


def _good_samples(name: str, vdd: float) -> dict[str, float]:
    """Every sample of a sequence at its expected rail (the output where it is not judged too)."""
    rows = sb.expected(CELL, sb.SEQUENCES[name])
    return {f"s{k}_{p.lower()}": row[p] * vdd for k, row in enumerate(rows) for p in sb.shown(CELL)}


@pytest.mark.parametrize("name", sorted(sb.SEQUENCES))
def test_check_corner_flags_one_bad_sample_among_good_ones(tmp_path, monkeypatch, name):
    """One judged sample off (Y between the levels, or in ISOLATE at a settled step past the bound) among good
    ones: the corner fails with exactly that one MISMATCH row; with every sample good it passes."""
    subs = sb.subckts(sb.schematic_netlists(CELL, REPO), CELL)
    seq, vdd = sb.SEQUENCES[name], SLOW.vdd
    good = _good_samples(name, vdd)
    monkeypatch.setattr(spice, "run_deck", _fake_run(good))
    res = sb.check_corner(subs, CELL, SLOW, name, tmp_path / "good")
    assert res.ok and not [r for r in res.rows if r.endswith("MISMATCH")], res.rows
    rows = sb.expected(CELL, seq)
    judged_y = [k for k, row in enumerate(rows) if "Y" in sb.judged(CELL, name, row)]
    bad = {judged_y[-1]: vdd / 2}
    if name == "isolate":
        k = next(k for k in judged_y if sb.settled(seq, k))
        bad[k] = rows[k]["Y"] * vdd + (1 - 2 * rows[k]["Y"]) * 2 * logic_switch.ISOLATION_FRAC * vdd
    for k, v in bad.items():
        monkeypatch.setattr(spice, "run_deck", _fake_run({**good, f"s{k}_y": v}))
        res = sb.check_corner(subs, CELL, SLOW, name, tmp_path / f"bad{k}")
        mism = [r for r in res.rows if r.endswith("MISMATCH")]
        assert not res.ok and len(mism) == 1 and mism[0].startswith(f"step {k} "), mism


def _switch_run(tmp_path) -> SimpleNamespace:
    ref = Reference(netlists={c: tmp_path / f"{c}.spice" for c in sb.bench_cells()})
    for key in ("pass", "isolate"):
        ref.figures[CELL, key] = tuple(sb.bench_cells())
    return SimpleNamespace(cell=CELL, ref=ref, run=tmp_path)


@pytest.mark.parametrize("name", sorted(sb.SEQUENCES))
@pytest.mark.parametrize("failing", [TYP, SLOW])
def test_one_corner_failing_costs_the_item_and_is_named_alone(tmp_path, monkeypatch, name, failing):
    """The switch items at typ and slow, one failing and the other passing, in both orders: no point, the
    failing corner (and only it) in the reasons, the passing one in the info."""
    good = next(c for c in gsw.CORNERS if c is not failing)

    def check_cell(nets, cell, item, run_dir, corners):
        return [logic.CornerResult(cell, c.name, c is not failing,
                                   [] if c is not failing else ["step 3 (write 0, A 1, H 0): Y = 0.60000 V, "
                                                                "reads None, expected 0  MISMATCH"]) for c in corners]
    monkeypatch.setattr(sb, "check_cell", check_cell)
    monkeypatch.setattr(gsw, "student_netlist", lambda r: tmp_path / "student.spice")
    share, reasons, info = gsw._item(_switch_run(tmp_path), name)
    assert share == 0.0
    assert says(SimpleNamespace(reasons=reasons), failing) and not says(SimpleNamespace(reasons=reasons), good)
    assert reasons[1].startswith("step 3 ") and len(reasons) == 2, reasons
    assert len(info) == 1 and f"at {good.name} " in info[0] and failing.name not in info[0], info


def test_corner_reasons_refuse_results_that_do_not_match_the_corners():
    one = [logic.CornerResult(CELL, TYP.name, True)]
    with pytest.raises(CheckError, match="1 results for the 2 corners"):
        corner_reasons(gsw.CORNERS, one, str, lambda label, n: label)


def test_the_step_settles_the_stated_capacitance():
    """Y settles through HOLD_R_OHM on C_MAX_F: to its level (LOW_FRAC from the rail, the same as 1 - HIGH_FRAC)
    within the step that changes the bit or H, and within ISOLATION_FRAC of the rail by the first settled step's
    end, as many steps after as settled() says."""
    tau = sb.HOLD_R_OHM * sb.C_MAX_F
    assert sb.STEP_S == logic_switch.SWITCH_PERIOD_S
    assert sb.STEP_S >= math.log(1 / logic.LOW_FRAC) * tau and logic.LOW_FRAC == pytest.approx(1 - logic.HIGH_FRAC)
    change = 3                                        # H changes at the start of this step, nothing after it
    seq = ((1, 1, 0, 0),) + ((0, 1, 0, 0),) * (change - 1) + ((0, 1, 0, 1),) * 4
    first = next(k for k in range(change, len(seq)) if sb.settled(seq, k))
    steps = first - change + 1
    assert steps == 3
    assert steps * sb.STEP_S >= math.log(1 / logic_switch.ISOLATION_FRAC) * tau
    # And not far below what the three steps settle (less than 10 fF below it): the stated figure is not idle.
    assert (steps * sb.STEP_S) / (math.log(1 / logic_switch.ISOLATION_FRAC) * sb.HOLD_R_OHM) < sb.C_MAX_F + 10e-15


def test_the_bench_refuses_missing_or_wrong_netlists(tmp_path):
    nets = sb.schematic_netlists(CELL, REPO)
    assert set(nets) == {CELL, *sb.bench_cells()}
    with pytest.raises(CheckError, match="no netlist of"):
        sb.subckts({c: p for c, p in nets.items() if c != "plx_cfgbit"}, CELL)
    other = tmp_path / "other.cdl"
    other.write_text((REPO / "schematics" / f"{CELL}.cdl").read_text().replace(" CB Y ", " CX Y "))
    with pytest.raises(logic.LogicMismatch, match="differ"):
        sb.subckts({**nets, CELL: other}, CELL)
    garbled = tmp_path / "garbled.cdl"
    garbled.write_text(f".SUBCKT {CELL} A C CB Y VDD VSS VNW VPW\nMN0 Y C A VPW nonesuch w=1u l=1u\n.ENDS\n")
    with pytest.raises(CheckError):
        sb.subckts({**nets, CELL: garbled}, CELL)


@pytest.mark.parametrize("name", sorted(sb.SEQUENCES))
def test_the_deck_is_the_corners_and_wires_the_bit_to_the_switch(tmp_path, name):
    subs = sb.subckts(sb.schematic_netlists(CELL, REPO), CELL)
    body, names = sb.deck(subs, CELL, SLOW, sb.SEQUENCES[name])
    deck = tmp_path / "deck.cir"
    deck.write_text(f"* t\n{body}.end\n")
    logic.check_deck(deck, SLOW)                                 # every source at 0 or the corner's VDD
    assert f"Rhold n_Y hold {sb.HOLD_R_OHM:.4e}" in body
    lines = body.splitlines()
    bit = dict(zip(subs[sb.BIT].ports, next(ln for ln in lines if ln.startswith("Xbit ")).split()[1:-1]))
    dut = dict(zip(subs[CELL].ports, next(ln for ln in lines if ln.startswith("Xdut ")).split()[1:-1]))
    assert (bit["Q"], bit["QB"]) == (dut["C"], dut["CB"]) == ("n_C", "n_CB")
    assert len(names) == len(sb.SEQUENCES[name]) * len(sb.shown(CELL))


# ------------------------------------------------------------------ the lab's files

def test_reference_equals_the_library():
    check_reference_equals_library(LAB, "ref3")


def test_starter_has_the_cell_with_the_handout_ports():
    check_starter(LAB3, [CELL])


def test_handout_states_the_lab_definition():
    text = (LAB3 / "README.md").read_text()
    flat = " ".join(text.split())
    cells = {r[0]: r for r in table(text, "| cell | what it does |")}
    assert set(cells) == set(LAB.cells)
    assert cells[CELL][2].split() == list(CELLS[CELL].PINS)
    assert cells[CELL][3].split() == instance_ports(CELL)
    points = {r[0]: int(r[1]) for r in table(text, "| item | points |")}
    assert points == {i.title: i.points for i in LAB.items}
    bands = {r[0].split(" (")[0]: r[1:] for r in table(text, "| item | full points |")}
    (a1, _), (a2, _) = AREA_BANDS
    assert bands == {"Area": [f"up to {a1:.2f}x", f"up to {a2:.2f}x", f"beyond {a2:.2f}x"]}
    # The bench's figures, read from its modules.
    drivers = storage.DRIVERS
    assert f"D and DB are each driven by the library's {drivers['data']} and WE by its {drivers['enable']}" in flat
    assert f"A is driven by the library's {sb.SOURCE}" in flat
    assert f"Y loads a {sb.LOAD} and is tied through {sb.HOLD_R_OHM / 1e3:g} kOhm to H" in flat
    assert f"a step of {sb.STEP_S * 1e9:g} ns" in flat and f"the reference {sb.BIT}" in flat
    assert f"through the {sb.HOLD_R_OHM / 1e3:g} kOhm with up to {sb.C_MAX_F * 1e15:g} fF on Y" in flat
    assert f"within {logic_switch.ISOLATION_FRAC:.1%} of VDD of H's rail".replace("%", " %") in flat
    assert f"({TYP.vdd * logic_switch.ISOLATION_FRAC * 1e3:g} mV at typ, " \
           f"{SLOW.vdd * logic_switch.ISOLATION_FRAC * 1e3:g} mV at slow" in flat
    assert f"below {TYP.vdd * logic_switch.ISOLATION_FRAC / sb.HOLD_R_OHM * 1e9:g} nA at typ" in flat
    assert f"between {logic.HIGH_FRAC:.0%} of VDD and VDD plus {logic.MARGIN_FRAC:.0%}".replace("%", " %") in flat
    assert f"python -m plaxel grade {LAB.name} MY_SOLUTION --out OUT" in text
    assert f"`OUT/MY_SOLUTION/run/{CELL}/switch/` (`pass/` and `isolate/`" in text


def test_lab_definition():
    assert [(i.key, i.points) for i in LAB.items] == [("template", 2), ("drc", 3), ("lvs", 3), ("pass", 3),
                                                      ("isolate", 3), ("area", 2)]
    assert {k for i in LAB.items for k in i.kinds} == {CELLS[CELL].KIND} == {"switch"}
    assert sb.BIT in LAB.support and set(sb.bench_cells()) <= set(LAB.support)
    assert set(LAB.prepare) == {"pass", "isolate"} and set(LAB.extra) == {"pass", "isolate"}


def test_a_reference_without_the_bench_cannot_be_graded_against():
    ref = Reference(area={CELL: 1.0})
    for key in ("pass", "isolate"):
        with pytest.raises(CheckError, match=f"has no {key}"):
            ref.need(CELL, key)
    ref.failed[CELL, "pass"] = "planted: no bench"
    with pytest.raises(CheckError, match="planted"):
        ref.need(CELL, "pass")
    ref.need(CELL, "area")


def test_broken_solutions_say_they_are_deliberate_test_bugs():
    check_deliberate(BROKEN)
