"""The latch cell's views: its Liberty entry in the contract's shape (the fixture in tests/cases until the
characterizer writes it), the Verilog model written from it (behaviour under Icarus: write, hold, X while
D == DB, X on a setup or hold violation just past each limit and none just inside; specify delays and timing
check limits equal to the Liberty's), the other cells' models unchanged, a Liberty without the latch group or
with a garbled constraint failing, Yosys reading both corners' files, and OpenSTA timing a path through the
latch (a borrow, a setup check at the closing edge, hold, paths through D and WE) and failing when its report
holds no latch check."""
import re
import subprocess
from pathlib import Path

import pytest

from latch_common import CELL, CORNERS, liberty_files, merged_text, merged_verilog, views_lib
from plaxel import CheckError
from plaxel.signoff import latch_sta, yosys_read
from plaxel.views import liberty as L
from plaxel.views import verilog as V
from plaxel.views import verilog_latch as VL
from plaxel.cells import plx_cfgbit as INTENT
from plaxel.cells import SUPPLIES
from plaxel.corners import TYP

REPO = Path(__file__).resolve().parents[1]
ARCS = {"Q": {"WE": ("rising_edge", "non_unate"), "D": ("combinational", "positive_unate"),
              "DB": ("combinational", "negative_unate")},
        "QB": {"WE": ("rising_edge", "non_unate"), "D": ("combinational", "negative_unate"),
               "DB": ("combinational", "positive_unate")}}
STATES = {"!D&DB&!WE&!Q", "!D&DB&!WE&Q", "D&!DB&!WE&!Q", "D&!DB&!WE&Q", "!D&DB&WE&!Q", "D&!DB&WE&Q"}


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    """(merged Liberty, Verilog written from it) at the typical corner."""
    return merged_verilog(tmp_path_factory.mktemp("model"))


def _cell(lib: L.Group) -> L.Group:
    return lib.one("cell", CELL)


def _constraint_group(cell: L.Group, pin: str, ttype: str) -> L.Group:
    (t,) = [t for t in cell.one("pin", pin).sub("timing") if t.simple("timing_type") == ttype]
    return t


# ------------------------------------------------------------------ the Liberty entry (the contract's shape)

@pytest.mark.parametrize("corner", CORNERS, ids=lambda k: k.name)
def test_liberty_entry_follows_the_contract(corner):
    lib = L.read(liberty_files(corner)[-1])          # the file that holds plx_cfgbit
    views = L.read(views_lib(corner))
    for a in L.UNIT_ATTRS + L.THRESHOLD_ATTRS:
        assert lib.simple(a) == views.simple(a), a
    cell = _cell(lib)
    pins = [p.name for p in cell.sub("pin")]
    assert pins == [p for p in INTENT.PINS if p not in SUPPLIES]
    latch = cell.one("latch")
    assert latch.args == ["IQ", "IQN"]
    assert {"enable": latch.simple("enable"), "data_in": latch.simple("data_in")} == INTENT.LATCH
    assert cell.one("pin", "WE").simple("clock") == "true"
    for out, func in INTENT.FUNCTIONS.items():
        p = cell.one("pin", out)
        assert p.simple("function") == func
        got = {t.simple("related_pin"): (t.simple("timing_type"), t.simple("timing_sense")) for t in p.sub("timing")}
        assert got == ARCS[out]
        (delay,) = [t for t in views.sub("lu_table_template") if t.name != "constraint_2x2"]
        for t in p.sub("timing"):
            for name in L.TABLES:
                tab = L.table_of(t.one(name))
                assert tab.index_1 == L.numbers(",".join(delay.complex("index_1")[0]))
                assert tab.index_2 == L.numbers(",".join(delay.complex("index_2")[0]))
    kit = L.kit_facts(corner)
    want = [kit.kit_index_1[1], kit.kit_index_1[3]]
    tmpl = lib.one("lu_table_template", "constraint_2x2")
    assert (tmpl.simple("variable_1"), tmpl.simple("variable_2")) == ("related_pin_transition",
                                                                      "constrained_pin_transition")
    for pin in ("D", "DB"):
        p = cell.one("pin", pin)
        assert sorted(t.simple("timing_type") for t in p.sub("timing")) == ["hold_falling", "setup_falling"]
        for t in p.sub("timing"):
            assert t.simple("related_pin") == "WE"
            for name in ("rise_constraint", "fall_constraint"):
                tab = L.table_of(t.one(name))
                assert tab.index_1 == want and tab.index_2 == want
    for ttype in ("setup_falling", "hold_falling"):       # DB's rise_constraint is D's fall_constraint
        d, db = _constraint_group(cell, "D", ttype), _constraint_group(cell, "DB", ttype)
        assert L.table_of(db.one("rise_constraint")).values == L.table_of(d.one("fall_constraint")).values
        assert L.table_of(db.one("fall_constraint")).values == L.table_of(d.one("rise_constraint")).values
    leak = {g.simple("when"): float(g.simple("value")) for g in cell.sub("leakage_power")}
    assert set(leak) == STATES
    assert float(cell.simple("cell_leakage_power")) == pytest.approx(sum(leak.values()) / len(leak), rel=1e-5)
    for pin in ("D", "DB", "WE"):
        p = cell.one("pin", pin)
        rc, fc = float(p.simple("rise_capacitance")), float(p.simple("fall_capacitance"))
        assert float(p.simple("capacitance")) == max(rc, fc) and rc != fc


# ------------------------------------------------------------------ the Verilog model, written from it

def test_other_cells_models_are_unchanged(model):
    committed = (REPO / "views" / "plaxel.v").read_text()
    assert V.verilog_text(L.read(views_lib(TYP)), views_lib(TYP).name) == committed
    lib, verilog = model
    text = verilog.read_text()
    block = re.search(rf"`celldefine\nmodule {CELL} \(.*?endmodule\n`endcelldefine\n\n", text, re.S)
    assert block
    if CELL not in committed:
        assert text.replace(block.group(0), "") == committed


def test_specify_delays_equal_the_liberty(model):
    lib_path, verilog = model
    cell = _cell(L.read(lib_path))
    want = {}
    for out, arcs in ARCS.items():
        for rel in arcs:
            rise = L.timing_table(L.read(lib_path), CELL, out, rel, "cell_rise")
            fall = L.timing_table(L.read(lib_path), CELL, out, rel, "cell_fall")
            i, j = V.specify_indices(rise)
            assert (rise.index_1[i], rise.index_2[j]) == (0.174, 0.039)
            want[(CELL, rel, out)] = (rise.values[i][j], fall.values[i][j])
    got = {k: v for k, v in V.specify_delays(verilog).items() if k[0] == CELL}
    assert got == want
    checks = {k: v for k, v in VL.timing_checks(verilog.read_text()).items() if k[0] == CELL}
    want = {}
    for pin in ("D", "DB"):
        for kind in ("setup", "hold"):
            t = _constraint_group(cell, pin, f"{kind}_falling")
            for edge, name in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
                tab = L.table_of(t.one(name))
                want[(CELL, kind, edge, pin)] = max(tab.values[1][1], 0.0)     # both 0.3294 ns transitions
    assert checks == want
    assert len(set(want.values())) >= 3 and 0.0 in want.values()           # unequal, one negative entry


def test_negative_constraint_is_written_as_zero_with_its_value_in_the_comment(model):
    text = model[1].read_text()
    lines = [l for l in text.splitlines() if "(negative: written as 0)" in l]
    assert lines and all(re.search(r", 0, notifier\);", l) for l in lines)
    assert all(re.search(r"_constraint -0\.\d+ at", l) for l in lines)


def test_a_changed_constraint_changes_the_verilog(model, tmp_path):
    lib_path, verilog = model
    text = lib_path.read_text()
    cell_block = text[text.index(f"  cell ({CELL})"):]
    head = cell_block.index("timing_type : setup_falling;")
    rows = re.search(r'rise_constraint \(constraint_2x2\) \{.*?values \( \\\n\s*"([^"]*)", \\\n\s*"([^"]*)"',
                     cell_block[head:], re.S)
    old = rows.group(2)
    new = old.split(",")[0] + ", 0.123"
    cell = cell_block[:head] + cell_block[head:].replace(f'"{old}"', f'"{new}"', 1)
    edited = tmp_path / "edited.lib"
    edited.write_text(text[:text.index(f"  cell ({CELL})")] + cell)
    out = V.write(edited, tmp_path / "edited.v")
    checks = VL.timing_checks(out.read_text())
    assert checks[(CELL, "setup", "posedge", "D")] == 0.123
    before = VL.timing_checks(verilog.read_text())
    assert all(checks[k] == v for k, v in before.items() if k != (CELL, "setup", "posedge", "D"))


# ------------------------------------------------------------------ behaviour under Icarus

def _simulate(verilog: Path, tmp: Path, body: str) -> str:
    tb = tmp / "tb.v"
    tb.write_text("\n".join(["`timescale 1ns/1ps", "module tb;", "  reg D, DB, WE; wire Q, QB; realtime t;",
                             f"  {CELL} u (.D(D), .DB(DB), .WE(WE), .Q(Q), .QB(QB));",
                             "  initial begin", body, "    $finish;", "  end", "endmodule", ""]))
    comp = subprocess.run(["iverilog", "-gspecify", "-o", "tb.vvp", "tb.v", str(verilog)], cwd=tmp,
                          capture_output=True, text=True)
    assert comp.returncode == 0, comp.stderr
    sim = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp, capture_output=True, text=True)
    assert sim.returncode == 0, sim.stderr
    return sim.stdout


def _rows(out: str) -> list[tuple[str, str, str]]:
    return re.findall(r"ROW (\w+) (\S) (\S)", out)


def test_write_hold_and_x_while_d_equals_db(model, tmp_path):
    show = lambda tag: f'    #5 $display("ROW {tag} %b %b", Q, QB);'
    body = "\n".join([
        "    WE = 1; D = 0; DB = 1;", show("write0"),
        "    D = 1; DB = 0;", show("transparent1"),
        "    WE = 0;", show("closed"),
        "    D = 0; DB = 1;", show("hold1_d0"), "    D = 1; DB = 0;", show("hold1_d1"),
        "    D = 0; DB = 1;", show("hold1_d0b"),
        "    WE = 1;", show("write0b"), "    WE = 0;", "    D = 1; DB = 0;", show("hold0_d1"),
        "    WE = 1; D = 1; DB = 1;", show("equal11"), "    D = 0; DB = 0;", show("equal00"),
        "    D = 0; DB = 1;", show("write0c"), "    WE = 0; D = 1; DB = 0;", show("hold0"),
        "    WE = 1'bx;", show("we_x_would_change"),
        "    WE = 1; D = 1; DB = 0;", show("write1"), "    WE = 1'bx;", show("we_x_same"),
    ])
    rows = dict((tag, (q, qb)) for tag, q, qb in _rows(_simulate(model[1], tmp_path, body)))
    assert rows == {
        "write0": ("0", "1"), "transparent1": ("1", "0"), "closed": ("1", "0"),
        "hold1_d0": ("1", "0"), "hold1_d1": ("1", "0"), "hold1_d0b": ("1", "0"),
        "write0b": ("0", "1"), "hold0_d1": ("0", "1"),
        "equal11": ("x", "x"), "equal00": ("x", "x"), "write0c": ("0", "1"), "hold0": ("0", "1"),
        "we_x_would_change": ("x", "x"), "write1": ("1", "0"), "we_x_same": ("1", "0"),
    }


def test_edge_delays_are_the_specify_delays(model, tmp_path):
    delays = V.specify_delays(model[1])
    body = "\n".join([
        "    WE = 0; D = 0; DB = 1; #5 WE = 1; #5 WE = 0; #5;",            # stored 0
        "    D = 1; DB = 0; #5 t = $realtime; WE = 1;",
        '    @(Q) $display("EDGE WE Q %b %0.4f", Q, $realtime - t);',
        "    #5 t = $realtime; D = 0; DB = 1;",
        '    @(Q) $display("EDGE D Q %b %0.4f", Q, $realtime - t);',
        "    #5 t = $realtime; D = 1; DB = 0;",
        '    @(QB) $display("EDGE D QB %b %0.4f", QB, $realtime - t);',
        "    #5;"])
    out = _simulate(model[1], tmp_path, body)
    edges = re.findall(r"EDGE (\w+) (\w+) (\S) (\S+)", out)
    assert [e[:3] for e in edges] == [("WE", "Q", "1"), ("D", "Q", "0"), ("D", "QB", "0")]
    (_, _, _, t_we), (_, _, _, t_d), (_, _, _, t_qb) = edges
    assert float(t_we) == pytest.approx(delays[(CELL, "WE", "Q")][0], abs=5e-4)
    # D and DB change together: the shorter of the two paths' delays (IEEE 1364 module paths)
    assert float(t_d) == pytest.approx(min(delays[(CELL, "D", "Q")][1], delays[(CELL, "DB", "Q")][1]), abs=5e-4)
    assert float(t_qb) == pytest.approx(min(delays[(CELL, "D", "QB")][1], delays[(CELL, "DB", "QB")][1]),
                                        abs=5e-4)


STEP = 0.002    # ns: just inside and just past each limit (Icarus runs at 1 ps)


def _setup_case(edge: str, limit: float, margin: float) -> str:
    """Stored the other value, the data change at t0 with WE high, WE falls limit + margin after."""
    new = 1 if edge == "posedge" else 0
    return "\n".join([f"    WE = 1; D = {1 - new}; DB = {new}; #5;",
                      f"    D = {new}; DB = {1 - new}; #{limit + margin:.4f} WE = 0; #5;",
                      '    $display("ROW r %b %b", Q, QB);'])


@pytest.mark.parametrize("edge", ["posedge", "negedge"])
def test_setup_violation_makes_x_just_past_the_limit_only(model, tmp_path, edge):
    checks = VL.timing_checks(model[1].read_text())
    limit = max(checks[(CELL, "setup", edge, "D")], checks[(CELL, "setup", "negedge" if edge == "posedge"
                                                            else "posedge", "DB")])
    assert limit > 2 * STEP
    new = "1" if edge == "posedge" else "0"
    past = _rows(_simulate(model[1], tmp_path, _setup_case(edge, limit, -STEP)))
    (tmp_path / "in").mkdir()
    inside = _rows(_simulate(model[1], tmp_path / "in", _setup_case(edge, limit, +STEP)))
    assert past == [("r", "x", "x")]
    assert inside == [("r", new, "1" if new == "0" else "0")]


def _hold_case(pin: str, edge: str, delay: float) -> str:
    """Stored 1 with D=1, DB=0 (or 0 with D=0, DB=1); WE falls at t0; pin takes its edge delay later."""
    start = {"D": 0 if edge == "posedge" else 1, "DB": 0 if edge == "posedge" else 1}[pin]
    d = start if pin == "D" else 1 - start
    return "\n".join([f"    WE = 1; D = {d}; DB = {1 - d}; #5;",
                      f"    WE = 0; #{delay:.4f} {pin} = {1 - start}; #5;",
                      '    $display("ROW r %b %b", Q, QB);'])


@pytest.mark.parametrize("pin,edge", [("D", "posedge"), ("D", "negedge"), ("DB", "posedge"), ("DB", "negedge")])
def test_hold_violation_makes_x_just_past_the_limit_only(model, tmp_path, pin, edge):
    limit = VL.timing_checks(model[1].read_text())[(CELL, "hold", edge, pin)]
    stored_d = (0 if edge == "posedge" else 1) if pin == "D" else (1 if edge == "posedge" else 0)
    held = (str(stored_d), str(1 - stored_d))
    inside = _rows(_simulate(model[1], tmp_path, _hold_case(pin, edge, limit + STEP)))
    assert inside == [("r", *held)]
    if limit == 0:      # a negative Liberty hold: no hold check fires, even at the same instant
        (tmp_path / "zero").mkdir()
        assert _rows(_simulate(model[1], tmp_path / "zero", _hold_case(pin, edge, 0.0))) == [("r", *held)]
        return
    (tmp_path / "past").mkdir()
    assert _rows(_simulate(model[1], tmp_path / "past", _hold_case(pin, edge, limit - STEP))) == [("r", "x", "x")]


def test_setup_of_db_alone(model, tmp_path):
    """D changes first (D == DB: X while WE is high), DB after it; WE falls just past DB's setup limit."""
    limit = VL.timing_checks(model[1].read_text())[(CELL, "setup", "negedge", "DB")]
    case = lambda m: "\n".join(["    WE = 1; D = 0; DB = 1; #5;", "    D = 1; #1 DB = 0;",
                                f"    #{limit + m:.4f} WE = 0; #5;", '    $display("ROW r %b %b", Q, QB);'])
    assert _rows(_simulate(model[1], tmp_path, case(-STEP))) == [("r", "x", "x")]
    (tmp_path / "in").mkdir()
    assert _rows(_simulate(model[1], tmp_path / "in", case(+STEP))) == [("r", "1", "0")]


# ------------------------------------------------------------------ a Liberty the writer must refuse

def _refused(tmp_path: Path, text: str, match: str | None = None) -> None:
    bad = tmp_path / "bad.lib"
    bad.write_text(text)
    with pytest.raises(CheckError, match=match):
        V.write(bad, tmp_path / "bad.v")


def _latch_edit(old: str, new: str) -> str:
    text = merged_text(TYP)
    assert text.count(old) >= 1, old
    start = text.index(f"  cell ({CELL})")
    return text[:start] + text[start:].replace(old, new, 1)


def test_liberty_without_the_latch_group_fails(tmp_path):
    text = merged_text(TYP)
    group = re.search(r"\n    latch \(IQ,IQN\) \{.*?\n    \}", text, re.S).group(0)
    _refused(tmp_path, text.replace(group, ""), "IQ")


@pytest.mark.parametrize("old,new", [
    ('data_in : "D";', ""),                                       # no data_in
    ('data_in : "D";', 'data_in : "D&WE";'),                      # an expression
    ('data_in : "D";', 'data_in : "Q";'),                         # not an input
    ('enable : "WE";', 'enable : "D";'),                          # enable and data_in one pin
    ('enable : "WE";', 'enable : "WE"; clear : "D";'),            # a clear
    ("timing_type : hold_falling;", "timing_type : hold_rising;"),
    ("timing_type : setup_falling;", ""),
    ("timing_sense : negative_unate;", "timing_sense : positive_unate;"),   # DB no longer a complement
    ("timing_type : rising_edge;", "timing_type : falling_edge;"),
])
def test_liberty_with_a_latch_it_cannot_say_fails(tmp_path, old, new):
    _refused(tmp_path, _latch_edit(old, new))


@pytest.mark.parametrize("garble", ["short row", "not a number", "no index", "missing table"])
def test_garbled_constraint_fails(tmp_path, garble):
    text = merged_text(TYP)
    start = text.index(f"  cell ({CELL})")
    cell = text[start:]
    m = re.search(r'(rise_constraint \(constraint_2x2\) \{\n\s*index_1 \("[^"]*"\);\n)(\s*index_2 \("[^"]*"\);\n)'
                  r'(\s*values \( \\\n\s*)"([^"]*)"', cell)
    assert m
    a, b = m.span()
    row = m.group(4)
    new = {"short row": m.group(1) + m.group(2) + m.group(3) + '"' + row.split(",")[0] + '"',
           "not a number": m.group(1) + m.group(2) + m.group(3) + '"' + row.replace(",", ", x", 1) + '"',
           "no index": m.group(1) + m.group(3) + '"' + row + '"',
           "missing table": None}[garble]
    if new is None:
        table = re.search(r"\n\s*rise_constraint \(constraint_2x2\) \{.*?\n\s*\}", cell, re.S)
        cell = cell[:table.start()] + cell[table.end():]
    else:
        cell = cell[:a] + new + cell[b:]
    _refused(tmp_path, text[:start] + cell)


# ------------------------------------------------------------------ Yosys and OpenSTA read both corners

@pytest.mark.parametrize("corner", CORNERS, ids=lambda k: k.name)
def test_yosys_reads_the_liberty_files(tmp_path, corner):
    ports = yosys_read.read_liberty_files(liberty_files(corner), tmp_path)
    assert ports[CELL] == {"D": "input", "DB": "input", "WE": "input", "Q": "output", "QB": "output"}
    assert "plx_inv_1" in ports and "plx_buf_1" in ports
    cells = latch_sta.latch_cells(liberty_files(corner))
    net = tmp_path / "net.v"
    net.write_text(latch_sta.netlist_text(cells))
    yosys_read.read_liberty_files(liberty_files(corner), tmp_path / "net", net, latch_sta.TOP)


def test_yosys_fails_on_garbled_or_missing_input(tmp_path):
    files = liberty_files(TYP)
    bad = tmp_path / "bad.lib"
    bad.write_text(files[-1].read_text()[:4000])
    with pytest.raises(CheckError):
        yosys_read.read_liberty_files([*files[:-1], bad], tmp_path / "a")
    with pytest.raises(CheckError, match="not found"):
        yosys_read.read_liberty_files([tmp_path / "none.lib"], tmp_path / "b")
    net = tmp_path / "net.v"
    net.write_text(latch_sta.netlist_text(latch_sta.latch_cells(files)).replace(".WE(", ".WEN("))
    with pytest.raises(CheckError):
        yosys_read.read_liberty_files(files, tmp_path / "c", net, latch_sta.TOP)
    with pytest.raises(CheckError, match="two of the files"):
        yosys_read.read_liberty_files([files[0], files[0]], tmp_path / "d")


@pytest.mark.parametrize("corner", CORNERS, ids=lambda k: k.name)
def test_opensta_reads_the_liberty_files(tmp_path, corner):
    out = L.sta_read(liberty_files(corner), tmp_path)
    assert "cells" in out


@pytest.fixture(scope="module")
def timed(tmp_path_factory):
    base = tmp_path_factory.mktemp("latch_sta")
    return {k.name: latch_sta.run(liberty_files(k), base / k.name, k.name) for k in CORNERS}


@pytest.mark.parametrize("corner", CORNERS, ids=lambda k: k.name)
def test_opensta_times_a_path_through_the_latch(timed, corner):
    res = timed[corner.name]
    assert {(c.pin, c.edge) for c in res.of("borrow")} == {("D", "^"), ("D", "v")}
    assert {(c.pin, c.edge) for c in res.of("closing_setup")} == {("DB", "^"), ("DB", "v")}
    assert {(c.pin, c.edge) for c in res.of("hold")} == {("D", "^"), ("D", "v"), ("DB", "^"), ("DB", "v")}
    assert {(c.pin, c.out) for c in res.of("through")} == {("D", "Q"), ("D", "QB"), ("WE", "Q"), ("WE", "QB")}
    assert all(c.value > 0 for c in res.of("borrow") + res.of("closing_setup"))
    assert res.met


def test_the_slow_corner_is_timed_slower(timed):
    typ, slow = timed[CORNERS[0].name], timed[CORNERS[1].name]
    s = lambda r: {(c.pin, c.edge): c.value for c in r.of("closing_setup")}
    assert all(s(slow)[k] > s(typ)[k] for k in s(typ))


def _report(timed) -> str:
    return Path(timed[TYP.name].report).read_text()


def test_a_report_without_a_latch_check_fails(timed):
    text = _report(timed)
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.M)
    cells = latch_sta.latch_cells(liberty_files(TYP))
    latch_end = lambda b: re.search(r"^Endpoint: \S+ \(positive level-sensitive latch", b, re.M)
    markers = lambda b: "".join(l + "\n" for l in b.splitlines() if l.startswith(latch_sta.MARK))
    kept = [markers(b) if latch_end(b) else b for b in blocks]
    assert sum(1 for b in blocks if latch_end(b)) >= 4
    with pytest.raises(CheckError, match="no latch check"):
        latch_sta.parse_report("".join(kept), TYP.name, cells)
    assert latch_sta.parse_report(text, TYP.name, cells).of("borrow")


@pytest.mark.parametrize("garble", ["setup time", "borrow", "marker", "error line", "given"])
def test_a_garbled_report_fails(timed, garble):
    text = _report(timed)
    cells = latch_sta.latch_cells(liberty_files(TYP))
    edit = {
        "setup time": lambda s: re.sub(r"(-?)(\d+\.\d+)(\s+\S+\s+library setup time)",
                                       lambda m: f"{m.group(1)}{float(m.group(2)) * 2:.4f}{m.group(3)}", s, count=1),
        "borrow": lambda s: re.sub(r"^actual time borrow\s+\S+", "actual time borrow  9.9999", s, count=1, flags=re.M),
        "marker": lambda s: s.replace(f"{latch_sta.MARK} min", ""),
        "error line": lambda s: s + "\nError: something\n",
        "given": lambda s: s.replace("time given to startpoint", "time taken from startpoint"),
    }[garble]
    bad = edit(text)
    assert bad != text
    with pytest.raises(CheckError):
        latch_sta.parse_report(bad, TYP.name, cells)


@pytest.mark.parametrize("sign", [1, -1])
def test_setup_time_off_the_liberty_just_past_the_limit_fails(timed, sign):
    """OpenSTA's first closing-edge setup time moved by just inside / just past LOOKUP_TOL, each way."""
    text = _report(timed)
    cells = latch_sta.latch_cells(liberty_files(TYP))
    rx = re.compile(r"^(\s*)(-?\d+\.\d+)(\s+\S+\s+library setup time\s*)$", re.M)
    m = rx.search(text)
    assert m and "clock en (fall edge)" in text[:m.start()].rsplit("Startpoint:", 1)[1]
    moved = lambda d: text[:m.start(2)] + f"{float(m.group(2)) + sign * d:.4f}" + text[m.end(2):]
    latch_sta.parse_report(moved(latch_sta.LOOKUP_TOL - 1e-4), TYP.name, cells)
    with pytest.raises(CheckError, match="the Liberty table"):
        latch_sta.parse_report(moved(latch_sta.LOOKUP_TOL + 1e-4), TYP.name, cells)


def test_no_latch_cell_or_missing_tool_fails(tmp_path, monkeypatch):
    text = merged_text(TYP)
    group = re.search(r"\n    latch \(IQ,IQN\) \{.*?\n    \}", text, re.S).group(0)
    lib = tmp_path / "no_latch.lib"
    lib.write_text(text.replace(group, ""))
    with pytest.raises(CheckError, match="no latch cell"):
        latch_sta.latch_cells([lib])
    with pytest.raises(CheckError, match="not found"):
        latch_sta.run([tmp_path / "none.lib"], tmp_path / "none", TYP.name)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="sta"):
        latch_sta.run(liberty_files(TYP), tmp_path / "run", TYP.name)
    with pytest.raises(CheckError, match="yosys"):
        yosys_read.read_liberty_files(liberty_files(TYP), tmp_path / "y")
