"""The logic check of cells with complementary inputs and of switches (plaxel.signoff.logic_switch), on the
hand-written schematics used as netlists (the extracted cells are tested by tests/test_logic.py) against the
hand-written models of tests/cases/logic_switch_models.v.

Models: x on every vector with a complement pair equal, 0/1 (a switch's also z) on the others; a multiplexer
model giving 0 on S = SB (tests/cases/logic_mux2_sel_equal_zero.patch), x on a legal vector, a switch model
giving z or a level on C = CB, or z on a multiplexer, all fail. Switches: passing against PULL_OHM and isolating
within ISOLATION_FRAC, in DC and in the transient; the schematic passes with margin; a PMOS gate tied to VSS
(logic_tgsw_pmos_gate_on_vss.patch) fails isolation alone; a missing NMOS (logic_tgsw_nmos_missing.patch)
fails passing a 0 alone; just past and just inside each bound on each side; one corner failing while the
other passes; garbled and missing input."""
import re
from pathlib import Path

import pytest

from conftest import CASES, REPO, patched_repo, run_in
from plaxel import CheckError
from plaxel.cells import CELLS, inputs, outputs
from plaxel.corners import SLOW, TYP
from plaxel.signoff import logic, logic_switch as ls, spice

CORNERS = (TYP, SLOW)
MODELS = CASES / "logic_switch_models.v"
SW, MUX2, MUX4 = "plx_tgsw", "plx_mux2_1", "plx_mux4_1"
SCHEM = {c: REPO / "schematics" / f"{c}.cdl" for c in (SW, MUX2, MUX4)}
PMOS_ON = "logic_tgsw_pmos_gate_on_vss.patch"
NO_NMOS = "logic_tgsw_nmos_missing.patch"
MUX_ZERO = "logic_mux2_sel_equal_zero.patch"


@pytest.fixture(scope="module")
def sw_model(tmp_path_factory):
    return ls.model_table(MODELS, SW, tmp_path_factory.mktemp("tt"))


def mismatches(r: logic.CornerResult) -> list[str]:
    return [row for row in r.rows if "MISMATCH" in row]


def vec_of(row: str) -> dict:
    """The input values of a result row ("dc {'A': 0, ...} -> ...")."""
    return {k: int(v) for k, v in re.findall(r"'(\w+)': ([01])", row.split("->")[0])}


def edited_models(tmp_path: Path, old: str, new: str) -> Path:
    text = MODELS.read_text()
    assert text.count(old) == 1, old
    out = tmp_path / "models.v"
    out.write_text(text.replace(old, new))
    return out


def fake_switch(tmp_path: Path, ron: float, roff: float, extra: str = "", src: str = "A") -> Path:
    """A resistive stand-in for plx_tgsw: an ideal switch from src to Y, closed while C is high (ron, roff),
    with extra lines inside the subcircuit."""
    p = tmp_path / f"fake_{ron:g}_{roff:g}.spice"
    p.write_text(f".subckt {SW} A C CB Y VDD VSS\nS1 {src} Y C VSS plx_sw\n"
                 f".model plx_sw sw vt=0.5 vh=0 ron={ron:.9g} roff={roff:.9g}\n{extra}\n.ends\n")
    return p


def run_switch(netlist: Path, corner, model, tmp_path: Path, **kw) -> logic.CornerResult:
    ins, outs, table = model
    return ls.check_switch(netlist, SW, corner, ins, outs, table, tmp_path / corner.name, **kw)


# ------------------------------------------------------------------ the models

def test_hand_written_models_pass(tmp_path):
    for cell, legal, outside in ((SW, 4, 4), (MUX2, 8, 8), (MUX4, 64, 192)):
        ins, outs, table = ls.model_table(MODELS, cell, tmp_path / cell)
        assert (ins, outs) == (inputs(cell), outputs(cell))
        assert len(table) == legal and 2 ** len(ins) - len(table) == outside
        assert all(ls.legal(v, ins, CELLS[cell].COMPLEMENTS) for v in table)
    ins, _, table = ls.model_table(MODELS, SW, tmp_path / "sw")
    assert table == {(0, 0, 1): ("z",), (1, 0, 1): ("z",), (0, 1, 0): (0,), (1, 1, 0): (1,)}


def test_mux_model_giving_0_on_equal_selects_fails(tmp_path):
    """The deliberate test bug: the plx_mux2_1 model gives 0 on S = SB. The check fails on the model, naming
    each of the eight vectors, before any simulation; the clean models pass through the same command."""
    assert (CASES / MUX_ZERO).read_text().startswith("# Deliberate test bug")
    copy = patched_repo(MUX_ZERO, tmp_path / "copy")
    args = ["-m", "plaxel.signoff.logic", "--verilog", str(copy / "tests" / "cases" / MODELS.name),
            "--run", str(tmp_path / "run"), "--netlist", f"{MUX2}={SCHEM[MUX2]}"]
    done = run_in(copy, *args, check=False)
    assert done.returncode == 1, done.stdout + done.stderr
    bad = re.findall(r"^\s+([01]{4}) -> 0 \(a complement pair equal: x expected\)$", done.stderr, re.M)
    ins = inputs(MUX2)
    assert sorted(bad) == sorted(f"{a0}{a1}{s}{s}" for a0 in "01" for a1 in "01" for s in "01")
    assert ins[2:] == ["S", "SB"] and not (tmp_path / "run" / TYP.name).exists()
    args[3] = str(MODELS)
    clean = run_in(REPO, *args, check=False)
    assert clean.returncode == 0, clean.stdout + clean.stderr


@pytest.mark.parametrize("cell,old,new,bad", [
    # a multiplexer model giving x on a legal vector (A1 = 1 with S = 1)
    (MUX2, "(A1 & S)) : 1'bx", "(A1 & S & 1'bx)) : 1'bx", "legal vector"),
    # a switch model giving z, or the level of A, where C = CB
    (SW, "? 1'bz : 1'bx;", "? 1'bz : 1'bz;", "x expected"),
    (SW, "? 1'bz : 1'bx;", "? 1'bz : A;", "x expected"),
    # a switch model giving x where it should isolate
    (SW, "? 1'bz : 1'bx;", "? 1'bx : 1'bx;", "legal vector"),
    # z is a switch's value only: a multiplexer giving z on its legal vectors
    (MUX2, "? ((A0 & ~S) | (A1 & S)) :", "? 1'bz :", "legal vector"),
])
def test_wrong_model_values_fail(tmp_path, cell, old, new, bad):
    v = edited_models(tmp_path, old, new)
    with pytest.raises(ls.ModelMismatch, match=bad):
        ls.model_table(v, cell, tmp_path / "tt")
    with pytest.raises(ls.ModelMismatch, match=cell):
        logic.check_all({cell: SCHEM[cell]}, v, tmp_path / "run")


@pytest.mark.parametrize("where", [0, -1])
def test_one_wrong_vector_among_good_ones(where):
    """judge_model on rows built here: one vector outside the use giving 1, first or last among them."""
    ins, outs = inputs(MUX2), outputs(MUX2)
    rows = {}
    for k in range(16):
        vec = tuple(int(c) for c in f"{k:04b}")
        rows[vec] = str(vec[1] if vec[2] else vec[0]) if vec[2] != vec[3] else "x"
    table, outside = ls.judge_model(MUX2, ins, outs, rows, switch=False)
    assert (len(table), outside) == (8, 8)
    wrong = [v for v in sorted(rows) if v[2] == v[3]][where]
    rows[wrong] = "1"
    with pytest.raises(ls.ModelMismatch) as exc:
        ls.judge_model(MUX2, ins, outs, rows, switch=False)
    assert str(exc.value).count("x expected") == 1 and "".join(map(str, wrong)) + " -> 1" in str(exc.value)


def test_garbled_or_missing_model_fails(tmp_path):
    with pytest.raises(CheckError, match="not found"):
        ls.model_table(tmp_path / "none.v", SW, tmp_path / "a")
    v = tmp_path / "renamed.v"          # CB renamed: the cell's complement pair is not among the inputs
    v.write_text(f"module {SW} (A, C, CX, Y);\n  input A;\n  input C;\n  input CX;\n  output Y;\n"
                 "  assign Y = (C === 1'b1 && CX === 1'b0) ? A : (C === 1'b0 && CX === 1'b1) ? 1'bz : 1'bx;\n"
                 "endmodule\n")
    with pytest.raises(CheckError, match="complement pins"):
        ls.model_table(v, SW, tmp_path / "b")
    v.write_text(MODELS.read_text().replace("endmodule", "endmodul", 1))
    with pytest.raises(CheckError):
        ls.model_table(v, SW, tmp_path / "c")


# ------------------------------------------------------------------ the schematics as netlists

def test_schematics_pass_at_both_corners(tmp_path):
    results = logic.check_all(SCHEM, MODELS, tmp_path)
    assert sorted((r.cell, r.corner) for r in results) == sorted((c, k.name) for c in SCHEM for k in CORNERS)
    rows = {SW: 1 + 1 + 4 + 7, MUX2: 1 + 8 + 15, MUX4: 1 + 64 + 127}   # note, load, DC, transient 0..n..0
    outside = {SW: 4, MUX2: 8, MUX4: 192}
    for r in results:
        assert r.ok and len(r.rows) == rows[r.cell], r
        assert r.rows[0].startswith(f"model x on the {outside[r.cell]} vectors with")
    sw = [r for r in results if r.cell == SW]
    for r in sw:
        assert sum("model z" in row for row in r.rows) == 2 + 4 and sum("model 1" in row for row in r.rows) == 1 + 1


def test_switch_passes_with_margin_and_fails_a_tenth_of_the_load(tmp_path, sw_model):
    """The stated margin of PULL_OHM: the schematic still passes at 30 % of it at both corners; at 10 % the
    slow corner's 1 is below HIGH_FRAC."""
    for k in CORNERS:
        assert run_switch(SCHEM[SW], k, sw_model, tmp_path / "m30", pull_ohm=0.3 * ls.PULL_OHM).ok
    r = run_switch(SCHEM[SW], SLOW, sw_model, tmp_path / "m10", pull_ohm=0.1 * ls.PULL_OHM)
    assert not r.ok and any("model 1" in row for row in mismatches(r))


def test_open_switch_fails_every_passing_vector(tmp_path, sw_model):
    """Both devices removed: the output sits at the pull's level, the opposite one, on every vector where the
    model gives A; the isolating vectors pass."""
    nl = tmp_path / "open.cdl"
    nl.write_text("\n".join(l for l in SCHEM[SW].read_text().splitlines() if not l.startswith("M")) + "\n")
    for k in CORNERS:
        r = run_switch(nl, k, sw_model, tmp_path, pull_ohm=ls.PULL_OHM)
        bad = mismatches(r)
        assert not r.ok and len(bad) == 2 + 3 and all(vec_of(row)["C"] == 1 for row in bad)


def _cli_rows(copy: Path, tmp_path: Path) -> tuple[int, list[str]]:
    done = run_in(copy, "-m", "plaxel.signoff.logic", "--verilog", str(MODELS), "--run", str(tmp_path / "run"),
                  "--netlist", f"{SW}={copy / 'schematics' / f'{SW}.cdl'}", check=False)
    assert "Traceback" not in done.stderr, done.stderr
    for k in CORNERS:
        assert f"{SW} {k.name}: FAIL" in done.stderr, done.stderr
    return done.returncode, [l for l in done.stderr.splitlines() if "MISMATCH" in l]


def test_pmos_gate_on_vss_fails_isolation(tmp_path):
    """The deliberate test bug: MP0's gate on VSS, the switch always on. Every isolating row fails (DC and
    transient, both corners), every passing row passes."""
    assert (CASES / PMOS_ON).read_text().startswith("# Deliberate test bug")
    copy = patched_repo(PMOS_ON, tmp_path / "copy")
    rc, bad = _cli_rows(copy, tmp_path)
    assert rc == 1
    assert all("model z" in row and vec_of(row)["C"] == 0 for row in bad)
    assert len(bad) == 2 * (2 + 4)            # per corner: 2 DC vectors, 4 transient steps


def test_missing_nmos_fails_passing_a_zero(tmp_path):
    """The deliberate test bug: MN0 removed. The PMOS alone cannot pull Y down against the load: the rows with
    A = 0, C = 1 fail (DC and both transient steps, both corners); passing a 1 and isolating pass."""
    assert (CASES / NO_NMOS).read_text().startswith("# Deliberate test bug")
    copy = patched_repo(NO_NMOS, tmp_path / "copy")
    rc, bad = _cli_rows(copy, tmp_path)
    assert rc == 1
    assert all(vec_of(row) == {"A": 0, "C": 1, "CB": 0} and "model 0" in row for row in bad)
    assert len(bad) == 2 * (1 + 2)


def test_switch_decks_with_the_typical_supply_fail_at_slow(tmp_path):
    """The logic decks' deliberate test bug (logic_slow_typ_supply.patch) reaches the switch's decks too."""
    copy = patched_repo("logic_slow_typ_supply.patch", tmp_path / "copy")
    done = run_in(copy, "-m", "plaxel.signoff.logic", "--verilog", str(MODELS), "--run", str(tmp_path / "run"),
                  "--netlist", f"{SW}={SCHEM[SW]}", check=False)
    assert done.returncode == 1 and f"not a {SLOW.name} deck" in done.stderr, done.stderr


def test_switch_decks_are_the_corners(tmp_path, sw_model):
    ins, outs, table = sw_model
    sub = spice.read_subckt(SCHEM[SW], SW)
    for k in CORNERS:
        decks = ls.switch_decks(sub, SW, k, ins, outs, table, ls.PULL_OHM)
        for folder, body, _ in decks:
            logic.check_deck(spice.write_deck(tmp_path / k.name / folder, "t", body), k)
            loads = re.findall(r"^R(?:pl\d+|tr_pl)_Y \S+ \S+ (\S+)$", body, re.M)
            assert loads and set(loads) == {f"{ls.PULL_OHM:g}"}
        dc = decks[0][1]
        for n, vec in enumerate(sorted(table)):       # the pull opposite to the model's level, or to A for z
            want = table[vec][0]
            level = 1 - (vec[0] if want == "z" else want)
            assert f"Vpl{n}_Y dc{n}_pl_Y 0 {k.vdd * level}\n" in dc


def test_pull_levels():
    assert ls.pull_levels(SW, ["A", "C", "CB"], ["Y"], (1, 1, 0), (1,)) == (0,)
    assert ls.pull_levels(SW, ["A", "C", "CB"], ["Y"], (0, 1, 0), (0,)) == (1,)
    assert ls.pull_levels(SW, ["A", "C", "CB"], ["Y"], (1, 0, 1), ("z",)) == (0,)
    assert ls.pull_levels(SW, ["A", "C", "CB"], ["Y"], (0, 0, 1), ("z",)) == (1,)


# ------------------------------------------------------------------ each bound, each side

@pytest.mark.parametrize("corner", CORNERS, ids=lambda k: k.name)
def test_judge_each_bound_each_side(corner):
    v, m, iso = corner.vdd, logic.MARGIN_FRAC, ls.ISOLATION_FRAC
    eps = 1e-5 * v
    cases = [  # (voltage, model value, pull level, passes)
        (logic.HIGH_FRAC * v, 1, 0, True), (logic.HIGH_FRAC * v - eps, 1, 0, False),
        ((1 + m) * v, 1, 0, True), ((1 + m) * v + eps, 1, 0, False),
        (logic.LOW_FRAC * v, 0, 1, True), (logic.LOW_FRAC * v + eps, 0, 1, False),
        (-m * v, 0, 1, True), (-m * v - eps, 0, 1, False),
        # isolation: within ISOLATION_FRAC of the pull's rail, on the side the leakage moves it to
        (iso * v - eps, "z", 0, True), (iso * v + eps, "z", 0, False),
        ((1 - iso) * v + eps, "z", 1, True), ((1 - iso) * v - eps, "z", 1, False),
        # and on the other side of the rail: the same move, the level's margin
        (-(iso * v - eps), "z", 0, True), (-(iso * v + eps), "z", 0, False),
        ((1 + iso) * v - eps, "z", 1, True), ((1 + iso) * v + eps, "z", 1, False),
        (v, "z", 0, False), (0.0, "z", 1, False),              # the level the switch would give if on
    ]
    for volts, want, pull, passes in cases:
        assert ls.judge(volts, want, pull, v)[0] == passes, (volts, want, pull)


RON_HIGH = ls.PULL_OHM * (1 / logic.HIGH_FRAC - 1)          # ron putting a passed 1 at HIGH_FRAC x VDD
ROFF_ISO = ls.PULL_OHM * (1 / ls.ISOLATION_FRAC - 1)        # roff moving an isolated output by the bound


@pytest.mark.parametrize("corner", CORNERS, ids=lambda k: k.name)
@pytest.mark.parametrize("scale,passes", [(0.99, True), (1.01, False)])
def test_passing_bound_just_inside_and_past(tmp_path, sw_model, corner, scale, passes):
    """An on-resistance 1 % under / over the one that puts a passed 1 at HIGH_FRAC (and a passed 0 at LOW_FRAC,
    the same divider) against PULL_OHM: both passing vectors pass / fail, in DC and transient."""
    r = run_switch(fake_switch(tmp_path, RON_HIGH * scale, 1e12), corner, sw_model, tmp_path)
    driven = [row for row in r.rows if "model 0" in row or "model 1" in row]
    assert len(driven) == 2 + 3 and {vec_of(row)["A"] for row in driven} == {0, 1}
    assert r.ok == passes and all(("MISMATCH" in row) != passes for row in driven)


@pytest.mark.parametrize("corner", CORNERS, ids=lambda k: k.name)
@pytest.mark.parametrize("factor,passes", [(1 + logic.MARGIN_FRAC - 2e-3, True), (1 + logic.MARGIN_FRAC + 2e-3, False)])
def test_passing_beyond_the_rails_just_inside_and_past(tmp_path, sw_model, corner, factor, passes):
    """A switch passing a level beyond the rails (a 1 above VDD, a 0 below VSS by the same part of VDD): within
    the margin passes, past it fails."""
    b = f"Bp P VSS V = {factor}*V(A) - {factor - 1}*(V(VDD)-V(A))"
    r = run_switch(fake_switch(tmp_path, 1, 1e12, b, src="P"), corner, sw_model, tmp_path)
    driven = [row for row in r.rows if "model 0" in row or "model 1" in row]
    assert len(driven) == 2 + 3 and all(("MISMATCH" in row) != passes for row in driven)
    assert all("MISMATCH" not in row for row in r.rows if "model z" in row)


@pytest.mark.parametrize("corner", CORNERS, ids=lambda k: k.name)
@pytest.mark.parametrize("scale,passes", [(1.01, True), (0.99, False)])
def test_isolation_bound_just_inside_and_past(tmp_path, sw_model, corner, scale, passes):
    """An off-resistance 1 % over / under the one that moves the pulled output by ISOLATION_FRAC x VDD: every
    isolating row (both pull levels, DC and transient) passes / fails; the level alone would read right."""
    r = run_switch(fake_switch(tmp_path, 100, ROFF_ISO * scale), corner, sw_model, tmp_path)
    iso = [row for row in r.rows if "model z" in row]
    assert len(iso) == 2 + 4 and {vec_of(row)["A"] for row in iso} == {0, 1}
    assert r.ok == passes and all(("MISMATCH" in row) != passes for row in iso)
    assert all(re.search(r"reads (\d)", row).group(1) == str(1 - vec_of(row)["A"]) for row in iso)


def test_switch_step_lets_wiring_capacitance_settle(tmp_path, sw_model):
    """10 fF added on the schematic's Y (5 ns steps failed it): the transient still passes at both corners."""
    nl = tmp_path / "sw.cdl"
    nl.write_text(SCHEM[SW].read_text().replace(".ENDS", "CY Y VSS 10f\n.ENDS"))
    for k in CORNERS:
        assert run_switch(nl, k, sw_model, tmp_path).ok


def test_transient_is_judged(tmp_path, sw_model):
    """1 nF on Y (100 us through PULL_OHM): every DC row passes, the transient steps after the first fail,
    passing and isolating ones."""
    r = run_switch(fake_switch(tmp_path, 100, 1e12, "C1 Y VSS 1n"), TYP, sw_model, tmp_path)
    bad = mismatches(r)
    assert not any(row.startswith("dc") for row in bad)
    assert {row.split()[0] for row in bad} == {"tr"}
    assert any("model z" in row for row in bad) and any("model 1" in row or "model 0" in row for row in bad)


# ------------------------------------------------------------------ one corner failing, the other passing

@pytest.mark.parametrize("what", ["passing", "isolation"])
def test_one_corner_fails_the_other_passes(tmp_path, sw_model, what):
    """A resistor with a temperature coefficient (tc1): in series, on at 25 C, too weak at 125 C; across the
    switch, isolating at 25 C, leaking past the bound at 125 C."""
    if what == "passing":        # tnom 27 C: 9.92 kOhm at 25 C (90.97 % of VDD), 13.9 kOhm at 125 C (87.8 %)
        nl = fake_switch(tmp_path, 1, 1e12, "R1 M Y 10k tc1=0.004", src="M")
        nl.write_text(nl.read_text().replace("S1 M Y", "S1 A M"))
    else:                        # 121 MOhm at 25 C (0.083 %), 73 MOhm at 125 C (0.137 %)
        nl = fake_switch(tmp_path, 100, 1e12, "R1 A Y 120meg tc1=-0.004")
    typ, slow = (run_switch(nl, k, sw_model, tmp_path / what) for k in CORNERS)
    assert typ.ok and not slow.ok
    assert all(("model z" in row) == (what == "isolation") for row in mismatches(slow))
    with pytest.raises(logic.LogicMismatch) as exc:
        logic.check_all({SW: nl}, MODELS, tmp_path / "all")
    assert f"{SW} {SLOW.name}: FAIL" in str(exc.value) and TYP.name not in str(exc.value)


@pytest.mark.parametrize("wrong", CORNERS, ids=lambda k: k.name)
def test_mux_one_corner_planted_wrong_fails_alone(tmp_path, wrong):
    ins, outs, table = ls.model_table(MODELS, MUX2, tmp_path / "tt")
    flipped = {v: tuple(1 - b for b in o) for v, o in table.items()}
    with pytest.raises(logic.LogicMismatch) as exc:
        logic.check_all({MUX2: SCHEM[MUX2]}, MODELS, tmp_path / "run", tables={wrong.name: flipped})
    right = SLOW if wrong is TYP else TYP
    assert f"{MUX2} {wrong.name}: FAIL" in str(exc.value) and right.name not in str(exc.value)


# ------------------------------------------------------------------ garbled and missing netlists

def test_missing_or_mismatched_switch_netlist_fails(tmp_path, sw_model):
    with pytest.raises(CheckError, match="not found"):
        run_switch(tmp_path / "none.spice", TYP, sw_model, tmp_path)
    renamed = tmp_path / "sw.cdl"
    renamed.write_text(re.sub(r"\bCB\b", "CX", SCHEM[SW].read_text()))
    with pytest.raises(logic.LogicMismatch, match="pins"):
        run_switch(renamed, TYP, sw_model, tmp_path)
    broken = tmp_path / "broken.cdl"
    broken.write_text(SCHEM[SW].read_text().replace("sg13_lv_pmos", "sg13_lv_pmos_nosuch"))
    with pytest.raises(CheckError):
        run_switch(broken, TYP, sw_model, tmp_path / "b")
