"""Logic of every extracted cell at both corners against the Verilog model's truth table (Icarus): one corner
planted wrong, a damaged netlist, output levels bounded on both sides by each corner's supply (just past each
bound on each side fails), each corner's written deck checked for its own models, supply and temperature (a
slow-corner deck run with the typical supply fails: tests/cases/logic_slow_typ_supply.patch), the stated DC
test of tap and fill at its bound, and garbled or missing input. The new cells (switch, multiplexers) are
checked by tests/test_logic_switch.py on their schematics and here among every extracted cell; the Icarus rows
keep x and z for them while the truth table of every other cell refuses both."""
import re
from pathlib import Path

import pytest

from conftest import REPO, patched_repo, run_in
from views_common import FILLS, INV, LOGIC, TAP, TIES, extracted, kind
from plaxel import CheckError
from plaxel.cells import CELLS, inputs, outputs
from plaxel.corners import SLOW, TYP
from plaxel.signoff import logic, spice

CORNERS = (TYP, SLOW)
VERILOG = REPO / "views" / "plaxel.v"
PATCH = "logic_slow_typ_supply.patch"
SWITCHES = kind("switch")
SWITCH_MODELS = REPO / "tests" / "cases" / "logic_switch_models.v"


@pytest.fixture(scope="module")
def netlists(tmp_path_factory, built):
    return extracted(tmp_path_factory, built)


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return logic.verilog_truth_table(VERILOG, INV, tmp_path_factory.mktemp("tt"))


def test_every_cell_at_both_corners(netlists, tmp_path):
    results = logic.check_all(netlists, VERILOG, tmp_path)
    assert sorted((r.cell, r.corner) for r in results) == sorted((c, k.name) for c in CELLS for k in CORNERS)
    assert all(r.ok for r in results)
    for r in results:
        pairs = getattr(CELLS[r.cell], "COMPLEMENTS", {})
        if r.cell in LOGIC and not pairs:
            assert len(r.rows) == 3 * 2 ** len(inputs(r.cell)) - 1    # DC vectors, transient 0..n..0
        elif r.cell in LOGIC + SWITCHES:
            # a note, a switch's load, the legal vectors in DC and in the transient 0..n..0
            legal = 2 ** (len(inputs(r.cell)) - len(pairs))
            assert len(r.rows) == 1 + (r.cell in SWITCHES) + legal * 3 - 1
        elif r.cell in TIES:
            assert len(r.rows) == 2          # no input: one DC point, one transient step


def test_truth_table_is_read_from_the_verilog(tmp_path, model, netlists):
    ins, outs, table = model
    assert (ins, outs, len(table)) == (inputs(INV), outputs(INV), 2)
    # A model with another function gives another table, and the extracted inverter then fails it.
    other = tmp_path / "other.v"
    text = VERILOG.read_text()
    assign = f"assign {outs[0]} = ~{ins[0]};"
    assert assign in text
    other.write_text(text.replace(assign, f"assign {outs[0]} = {ins[0]};"))
    _, _, t2 = logic.verilog_truth_table(other, INV, tmp_path / "tt")
    assert t2 != table and set(t2) == set(table)
    with pytest.raises(logic.LogicMismatch):
        logic.check_all({INV: netlists[INV]}, other, tmp_path / "run")


@pytest.mark.parametrize("cell", TIES)
def test_tie_constant_flipped_in_the_model_fails(tmp_path, netlists, cell):
    (pin,) = outputs(cell)
    const = CELLS[cell].FUNCTIONS[pin]
    other = tmp_path / "other.v"
    line = f"assign {pin} = 1'b{const};"
    assert line in VERILOG.read_text()
    other.write_text(VERILOG.read_text().replace(line, f"assign {pin} = 1'b{1 - int(const)};"))
    with pytest.raises(logic.LogicMismatch, match=cell):
        logic.check_all({cell: netlists[cell]}, other, tmp_path / "run")


@pytest.mark.parametrize("wrong", CORNERS, ids=lambda k: k.name)
def test_one_corner_wrong_fails_alone(netlists, model, tmp_path, wrong):
    ins, outs, table = model
    flipped = {v: tuple(1 - b for b in o) for v, o in table.items()}
    with pytest.raises(logic.LogicMismatch) as exc:
        logic.check_all({INV: netlists[INV]}, VERILOG, tmp_path, tables={wrong.name: flipped})
    msg = str(exc.value)
    right = SLOW if wrong is TYP else TYP
    assert f"{INV} {wrong.name}: FAIL" in msg and right.name not in msg
    ok = logic.check_logic(netlists[INV], INV, right, ins, outs, table, tmp_path / "right")
    bad = logic.check_logic(netlists[INV], INV, wrong, ins, outs, flipped, tmp_path / "wrong")
    assert ok.ok and not bad.ok


def test_netlist_without_its_pull_up_fails(netlists, model, tmp_path):
    ins, outs, table = model
    text = Path(netlists[INV]).read_text()
    damaged = tmp_path / "inv.spice"
    damaged.write_text("\n".join(l for l in text.splitlines() if "sg13_lv_pmos" not in l) + "\n")
    for k in CORNERS:
        r = logic.check_logic(damaged, INV, k, ins, outs, table, tmp_path / k.name)
        assert not r.ok and any("MISMATCH" in row and f"'{ins[0]}': 0" in row for row in r.rows)


# ------------------------------------------------------------------ levels bounded by the corner's supply

@pytest.mark.parametrize("corner", CORNERS, ids=lambda k: k.name)
def test_level_bounds_each_side(corner):
    v, m = corner.vdd, logic.MARGIN_FRAC
    eps = 1e-4 * v
    cases = [  # (voltage, reads)
        (logic.HIGH_FRAC * v, 1), (logic.HIGH_FRAC * v - eps, None),          # a 1 from below
        ((1 + m) * v, 1), ((1 + m) * v + eps, None),                          # a 1 from above
        (logic.LOW_FRAC * v, 0), (logic.LOW_FRAC * v + eps, None),            # a 0 from above
        (-m * v, 0), (-m * v - eps, None),                                     # a 0 from below
    ]
    for volts, reads in cases:
        assert logic.level(volts, v) == reads, (volts, reads)


def test_the_other_corners_supply_reads_as_no_level():
    """A slow-corner output at the typical supply (1.20 V against 1.08 V) is past the upper bound."""
    assert logic.level(TYP.vdd, SLOW.vdd) is None
    assert logic.level(SLOW.vdd, SLOW.vdd) == 1 and logic.level(TYP.vdd, TYP.vdd) == 1


# ------------------------------------------------------------------ each corner's deck is its own

def _deck(tmp_path: Path, corner, edit=lambda s: s) -> Path:
    sub = spice.read_subckt(extracted_inv(tmp_path), INV)
    ins, outs = inputs(INV), outputs(INV)
    folder, body, _ = logic.logic_decks(sub, corner, ins, outs, [(0,), (1,)])[1]
    return spice.write_deck(tmp_path / corner.name, "t", edit(body))


def extracted_inv(tmp_path: Path) -> Path:
    p = tmp_path / "inv.spice"
    (pin_in,), (pin_out,) = inputs(INV), outputs(INV)
    p.write_text(f".subckt {INV} {pin_in} {pin_out} VDD VSS\nR1 {pin_out} VDD 1k\n.ends\n")
    return p


@pytest.mark.parametrize("corner", CORNERS, ids=lambda k: k.name)
def test_written_deck_of_each_corner_passes(tmp_path, corner):
    logic.check_deck(_deck(tmp_path, corner), corner)


@pytest.mark.parametrize("corner", CORNERS, ids=lambda k: k.name)
@pytest.mark.parametrize("what", ["models", "temperature", "supply", "input level", "two temperatures",
                                  "no models"])
def test_written_deck_of_another_corner_fails(tmp_path, corner, what):
    other = SLOW if corner is TYP else TYP
    edits = {
        "models": lambda s: s.replace(f"cornerMOSlv.lib {corner.mos_lib}", f"cornerMOSlv.lib {other.mos_lib}"),
        "temperature": lambda s: s.replace(f".temp {corner.temp:g}", f".temp {other.temp:g}"),
        "supply": lambda s: s.replace(f"Vdd vdd 0 {corner.vdd}", f"Vdd vdd 0 {other.vdd}"),
        "input level": lambda s: s.replace(f" {corner.vdd} ", f" {other.vdd} ", 1),
        "two temperatures": lambda s: s + f".temp {corner.temp:g}\n",
        "no models": lambda s: s.replace(f".lib cornerMOSlv.lib {corner.mos_lib}", ""),
    }
    deck = _deck(tmp_path, corner, edits[what])
    (tmp_path / "clean").mkdir()
    assert deck.read_text() != _deck(tmp_path / "clean", corner).read_text()
    with pytest.raises(spice.CornerMismatch, match=corner.name):
        logic.check_deck(deck, corner)


def test_slow_deck_with_the_typical_supply_fails(netlists, tmp_path):
    """The deliberate test bug: every logic deck written with the typical supply. The slow corner fails on
    its written deck; the typical corner (whose supply that is) passes."""
    assert (REPO / "tests" / "cases" / PATCH).read_text().startswith("# Deliberate test bug")
    copy = patched_repo(PATCH, tmp_path / "copy")
    args = ["-m", "plaxel.signoff.logic", "--verilog", str(VERILOG), "--run", str(tmp_path / "run"),
            "--netlist", f"{INV}={netlists[INV]}"]
    done = run_in(copy, *args, check=False)
    assert done.returncode == 1, done.stdout + done.stderr
    assert f"not a {SLOW.name} deck" in done.stderr and f"supply Vdd at {TYP.vdd} V" in done.stderr
    assert f"not a {TYP.name} deck" not in done.stderr
    # Without the deck check, the levels bounded by the slow corner's supply fail it as well.
    script = (
        "import sys\nfrom pathlib import Path\nfrom plaxel.signoff import logic, spice\n"
        "from plaxel.corners import SLOW, TYP\n"
        "spice.check_corner = lambda deck, corner: None\nlogic.check_deck = lambda deck, corner: None\n"
        f"ins, outs, table = logic.verilog_truth_table(Path({str(VERILOG)!r}), {INV!r}, Path({str(tmp_path / 'tt')!r}))\n"
        "for k in (TYP, SLOW):\n"
        f"    r = logic.check_logic(Path({str(netlists[INV])!r}), {INV!r}, k, ins, outs, table,"
        f" Path({str(tmp_path / 'lv')!r}) / k.name)\n"
        "    print(k.name, r.ok)\n")
    lv = run_in(copy, "-c", script, check=False)
    assert lv.returncode == 0, lv.stderr
    assert f"{TYP.name} True" in lv.stdout and f"{SLOW.name} False" in lv.stdout
    clean = run_in(REPO, *args, check=False)
    assert clean.returncode == 0, clean.stdout + clean.stderr


def test_source_levels_read_every_form():
    text = "Va a 0 1.2\nVb b 0 DC 0\nVc c 0 PWL(0 0 1n 1.2 2n 0)\nR1 a 0 1k\n"
    assert logic.source_levels(text) == [("Va", 1.2), ("Vb", 0.0), ("Vc", 0.0), ("Vc", 1.2), ("Vc", 0.0)]
    with pytest.raises(CheckError):
        logic.source_levels("Va a 0 SIN(0 1 1g)\n")


# ------------------------------------------------------------------ tap and fill: the stated DC test

def _tap_with(tmp_path: Path, extra: str) -> Path:
    p = tmp_path / f"{TAP}.spice"
    p.write_text(f".subckt {TAP} VDD VSS\nC0 VDD VSS 0.08f\n{extra}\n.ends\n")
    return p


@pytest.mark.parametrize("corner", CORNERS, ids=lambda k: k.name)
@pytest.mark.parametrize("current,passes", [(1.01e-12, False), (0.99e-12, True)])
def test_tap_leakage_bound(tmp_path, corner, current, passes):
    r_ohm = corner.vdd / current
    r = logic.check_no_logic(_tap_with(tmp_path, f"R0 VDD VSS {r_ohm:.6e}"), TAP, corner, tmp_path / "run")
    assert r.ok == passes


@pytest.mark.parametrize("where", ["VDD 0", "0 VSS"])
def test_dc_test_judges_the_greater_supply_current(tmp_path, where):
    """A current on one supply only, either one: the greater of |I(VDD)| and |I(VSS)| is judged."""
    r = logic.check_no_logic(_tap_with(tmp_path, f"I0 {where} DC 2p"), TAP, TYP, tmp_path / "run")
    assert not r.ok
    assert logic.greatest_current(2e-12, 0.0) == logic.greatest_current(0.0, -2e-12) == 2e-12


def test_tap_with_a_device_fails(tmp_path):
    p = _tap_with(tmp_path, "X0 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1")
    r = logic.check_no_logic(p, TAP, TYP, tmp_path / "run")
    assert not r.ok and "devices: 1" in r.rows[0]


def test_one_bad_cell_among_good_ones(netlists, tmp_path):
    nl = dict(netlists)
    nl[TAP] = _tap_with(tmp_path, "R0 VDD VSS 1e9")
    with pytest.raises(logic.LogicMismatch) as exc:
        logic.check_all(nl, VERILOG, tmp_path / "run")
    msg = str(exc.value)
    assert TAP in msg and not any(f"{c} " in msg for c in CELLS if c != TAP)
    assert FILLS


# ------------------------------------------------------------------ garbled and missing input

def test_missing_or_garbled_verilog_fails(tmp_path, netlists):
    ins, outs = inputs(INV), outputs(INV)
    with pytest.raises(CheckError):
        logic.verilog_truth_table(tmp_path / "none.v", INV, tmp_path / "a")
    v = tmp_path / "x.v"
    v.write_text(VERILOG.read_text().replace(f"module {INV} ", "module plx_other "))
    with pytest.raises(CheckError):
        logic.verilog_truth_table(v, INV, tmp_path / "b")
    v.write_text(VERILOG.read_text().replace(f"assign {outs[0]} = ~{ins[0]};", ""))     # undriven: z
    with pytest.raises(CheckError):
        logic.verilog_truth_table(v, INV, tmp_path / "c")
    v.write_text(VERILOG.read_text().replace("endmodule", "endmodul", 1))
    with pytest.raises(CheckError):
        logic.check_all({INV: netlists[INV]}, v, tmp_path / "d")


def test_missing_or_mismatched_netlist_fails(tmp_path, model, netlists):
    ins, outs, table = model
    with pytest.raises(CheckError):
        logic.check_logic(tmp_path / "none.spice", INV, TYP, ins, outs, table, tmp_path / "a")
    renamed = tmp_path / "inv.spice"
    renamed.write_text(re.sub(rf"\b{outs[0]}\b", "Z", Path(netlists[INV]).read_text()))
    with pytest.raises(logic.LogicMismatch):
        logic.check_logic(renamed, INV, TYP, ins, outs, table, tmp_path / "b")


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="iverilog"):
        logic.verilog_truth_table(VERILOG, INV, tmp_path / "a")


def test_cli_bad_netlist_argument_fails(tmp_path):
    done = run_in(REPO, "-m", "plaxel.signoff.logic", "--netlist", "nonsense", "--run", str(tmp_path), check=False)
    assert done.returncode == 1 and "CELL=PATH" in done.stderr and "Traceback" not in done.stderr


# ------------------------------------------------------------------ x and z in the model's rows

def test_icarus_rows_keep_x_and_z_and_the_truth_table_refuses_them(tmp_path):
    ins, outs, rows = logic.verilog_rows(SWITCH_MODELS, "plx_tgsw", tmp_path / "a")
    assert (ins, outs) == (["A", "C", "CB"], ["Y"]) and len(rows) == 8
    assert rows[(1, 1, 0)] == "1" and rows[(1, 0, 1)] == "z" and rows[(1, 1, 1)] == "x"
    for cell in ("plx_tgsw", "plx_mux2_1"):
        with pytest.raises(CheckError, match="Verilog output [xz]"):
            logic.verilog_truth_table(SWITCH_MODELS, cell, tmp_path / cell)


def test_module_ports_read_a_tri_output(tmp_path):
    v = tmp_path / "t.v"
    v.write_text("module m (A, C, Y);\n  input wire A, C;\n  output tri Y;\n  assign Y = C ? A : 1'bz;\nendmodule\n")
    assert logic.module_ports(v, "m") == (["A", "C"], ["Y"])
