"""Lab 3's grader on its reference and on its broken solutions (tests/cases/grader_lab3_*.patch).

Each broken solution is a copy of the repo with its deliberate test bug applied to plaxel/labs/lab3/reference/
(conftest.patched_repo); that folder of the copy is graded as a student's solution by this tree's grader, beside
the reference, in one grading run (module-scoped, WORKERS workers). Each is compared with the reference item by
item (grade_common.check_broken): the named items lose points, the items that need a lost item lose theirs, every
other item keeps exactly the reference's points and status. Neither broken solution loses another item: both
keep LVS (the schematic follows the layout) and area (the same 4 sites).
Also here: the switch bench's sequences, expected levels, settled steps and isolation bound (just inside and just
outside on each side), its refusals (not a switch, a netlist missing or with other pins, a sequence that does not
write first), the handout and the starter against the lab's definition and the bench's figures, and the
reference against the library.
"""
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import REPO
from grade_common import broken_solution, by_item, check_broken, check_reports, load_module, shapes, table
from plaxel import CheckError
from plaxel.cells import CELLS
from plaxel.corners import SLOW, TYP
from plaxel.grade import switch as gsw
from plaxel.grade import switch_bench as sb
from plaxel.grade.items import AREA_BANDS, Reference
from plaxel.grade.lab import load
from plaxel.grade.run import grade
from plaxel.library import instance_ports
from plaxel.signoff import logic, logic_switch, storage

LAB = load("lab3")
LAB3 = REPO / "plaxel" / "labs" / "lab3"
CELL = "plx_tgsw"
WORKERS = 2                      # the team's rule while tests share the machine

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
    base = tmp_path_factory.mktemp("grade3")
    with ThreadPoolExecutor(WORKERS) as pool:
        folders = list(pool.map(lambda patch: broken_solution(LAB, patch, base), BROKEN))
    lines = []
    result, ref = grade("lab3", [LAB.reference, *folders], base / "out", workers=WORKERS, say=lines.append)
    return {g.name: g for g in result}, ref, base / "out", "\n".join(lines)


def test_reference_scores_full_points(graded):
    result, ref, _, _ = graded
    assert not ref.all_problems(), ref.all_problems()
    g = result["reference"]
    missed = [(s.cell, s.item, s.status, s.reasons) for s in g.scores if s.points != s.max]
    assert not missed, missed
    assert g.total == g.max == LAB.max_points()
    assert {s.item for s in g.scores} == {i.key for i in LAB.items}
    assert all(ref.figures[CELL, k] == tuple(sb.bench_cells()) for k in ("pass", "isolate"))


@pytest.mark.parametrize("patch", sorted(BROKEN))
def test_broken_solution_loses_its_item_and_keeps_the_others(graded, patch):
    check_broken(LAB, graded[0], patch, BROKEN, KEEPS_POINTS)


def _says(score, corner) -> bool:
    return any(r.startswith(f"At {corner.name} ") for r in score.reasons)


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
        assert _says(on_c[CELL, key], TYP) and _says(on_c[CELL, key], SLOW), on_c[CELL, key].reasons
    # Pass: a 1 through the NMOS alone stops between the levels (its Vth below VDD), against the load.
    passed = _samples(on_c[CELL, "pass"])
    assert passed and all(reads == "None" and want == 1 for _, _, reads, want in passed), passed
    # Isolate: with the bit at 0 the PMOS conducts: right after the write of 0, Y still reads A's 1.
    isolated = _samples(on_c[CELL, "isolate"])
    assert any(k == 3 and reads == "1" and want == 0 for k, _, reads, want in isolated), isolated
    assert "C and CB driven by the reference plx_cfgbit's Q and QB" in on_c[CELL, "pass"].reasons[0]

    missing = by_item(result["grader_lab3_pmos_missing"])
    assert _says(missing[CELL, "pass"], TYP) and _says(missing[CELL, "pass"], SLOW)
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
    assert not sb.judge(CELL, "pass", sb.PASS, 1, "Y", (logic.LOW_FRAC + 0.01) * vdd, 0, vdd)[0]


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
    assert (LAB.reference / f"{CELL}.py").read_text() == (REPO / "plaxel" / "cells" / f"{CELL}.py").read_text()
    for cell in (CELL, *LAB.support):
        assert (LAB.reference / f"{cell}.cdl").read_text() == (REPO / "schematics" / f"{cell}.cdl").read_text(), cell
    for cell in LAB.support:
        mod = load_module(LAB.reference / f"{cell}.py", f"ref3_{cell}")
        assert shapes(mod.draw()) == shapes(CELLS[cell].draw()), cell
    assert sorted(p.name for p in LAB.reference.iterdir() if p.suffix in (".py", ".cdl")) == sorted(
        f"{c}{s}" for c in (CELL, *LAB.support) for s in (".py", ".cdl"))


def test_starter_has_the_cell_with_the_handout_ports():
    assert sorted(p.name for p in (LAB3 / "starter").iterdir()) == [f"{CELL}.cdl", f"{CELL}.py"]
    text = (LAB3 / "starter" / f"{CELL}.cdl").read_text()
    head = re.search(rf"^\.SUBCKT {CELL} (.*)$", text, re.M | re.I)
    assert head and head.group(1).split() == instance_ports(CELL)
    assert "def draw()" in (LAB3 / "starter" / f"{CELL}.py").read_text()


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
    for patch in BROKEN:
        assert (REPO / "tests" / "cases" / f"{patch}.patch").read_text().startswith("# Deliberate test bug"), patch
