"""views/plaxel.v over every cell of plaxel.cells: written from the Liberty file (specify delays equal its table
entries and follow a change of it), port order as the CDL without supplies and well ports, tie cells as
constant assigns without specify, tap and fill without ports; Icarus compiles it and a testbench reproduces
each logic cell's truth table with its specify delays; garbled input fails."""
import re
import subprocess
import sys

import pytest

from conftest import REPO
from views_common import FILLS, INV, LOGIC, TAPS, TIES, arc, edit_entries, entry, inverting
from plaxel import CheckError
from plaxel.cells import CELLS, SUPPLIES, WELL_PORTS, inputs, outputs
from plaxel.corners import TYP
from plaxel.views import liberty as L
from plaxel.views import verilog as V

SINGLE = [c for c in LOGIC if len(inputs(c)) == 1]     # cells of several inputs: tests/test_verilog_multi.py
VERILOG = REPO / "views" / "plaxel.v"
LIB = L.liberty_path(REPO / "views", TYP)


def _mid(cell: str, name: str) -> tuple[float, int, int]:
    pin_in, pin_out = arc(cell)
    t = L.timing_table(L.read(LIB), cell, pin_out, pin_in, name)
    i, j = V.specify_indices(t)
    return t.values[i][j], i, j


def _module(text: str, name: str) -> str:
    m = re.search(rf"^module {name}\b(.*?)^endmodule", text, re.S | re.M)
    assert m, name
    return m.group(0)


def test_committed_verilog_is_written_from_the_liberty():
    assert VERILOG.read_text() == V.verilog_text(L.read(LIB), LIB.name)


def test_a_module_for_every_cell():
    text = VERILOG.read_text()
    assert sorted(re.findall(r"^module (\w+)", text, re.M)) == sorted(CELLS)


def test_specify_delays_equal_the_liberty_entries():
    want = {}
    for cell in SINGLE:
        pin_in, pin_out = arc(cell)
        rise, i, j = _mid(cell, "cell_rise")
        fall, _, _ = _mid(cell, "cell_fall")
        t = L.timing_table(L.read(LIB), cell, pin_out, pin_in, "cell_rise")
        assert (i, j) == (len(t.index_1) // 2, len(t.index_2) // 2)
        want[(cell, pin_in, pin_out)] = (rise, fall)
    assert {k: v for k, v in V.specify_delays(VERILOG).items() if k[0] in SINGLE} == want   # latches: test_latch_views


@pytest.mark.parametrize("cell", TIES)
def test_tie_cells_are_constant_assigns_without_specify(cell):
    (pin,) = outputs(cell)
    body = _module(VERILOG.read_text(), cell)
    assert f"assign {pin} = 1'b{CELLS[cell].FUNCTIONS[pin]};" in body
    assert "specify" not in body and "input" not in body


@pytest.mark.parametrize("cell", SINGLE)
def test_a_changed_liberty_changes_the_verilog(tmp_path, cell):
    pin_in, pin_out = arc(cell)
    _, i, j = _mid(cell, "cell_rise")
    text = LIB.read_text()
    new_rise = entry(text, cell, "cell_rise", i, j) * 1.37
    text = edit_entries(text, cell, "cell_rise", lambda a, b, v: new_rise if (a, b) == (i, j) else v)
    lib = tmp_path / LIB.name
    lib.write_text(text)
    out = V.write(lib, tmp_path / "plaxel.v")
    delays = V.specify_delays(out)
    rise, fall = delays[(cell, pin_in, pin_out)]
    assert rise == pytest.approx(new_rise, rel=1e-6) and fall == _mid(cell, "cell_fall")[0]
    assert all(delays[k] == v for k, v in V.specify_delays(VERILOG).items() if k[0] != cell)


def test_port_order_is_the_cdl_order_without_supplies_and_wells():
    text = VERILOG.read_text()
    for name, mod in CELLS.items():
        cdl = (REPO / "schematics" / f"{name}.cdl").read_text()
        m = re.search(rf"^\.SUBCKT\s+{name}\s+(.*)$", cdl, re.M | re.I)
        ports = [p for p in m.group(1).split() if p not in SUPPLIES + WELL_PORTS]
        assert ports == [p for p in mod.PINS if p not in SUPPLIES]
        decl = re.search(rf"^module {name}\b\s*(\(([^)]*)\))?\s*;", text, re.M)
        got = [p.strip() for p in decl.group(2).split(",")] if decl.group(2) else []
        assert got == ports, name
    for name in TAPS + FILLS:
        assert re.search(rf"^module {name};", text, re.M)


def _testbench(cells: list[str]) -> str:
    """Each logic cell: its input set 0, then 1, then 0; the output after each step and each edge's delay."""
    lines = ["`timescale 1ns/1ps", "module tb;"]
    for n, c in enumerate(cells):
        pin_in, pin_out = arc(c)
        lines += [f"  reg a{n}; wire y{n}; realtime t{n};", f"  {c} d{n} (.{pin_in}(a{n}), .{pin_out}(y{n}));"]
    for n, c in enumerate(TIES):
        (pin,) = outputs(c)
        lines += [f"  wire z{n};", f"  {c} t{n}_ (.{pin}(z{n}));"]
    lines += [f"  {c} x{n} ();" for n, c in enumerate(TAPS + FILLS)]
    lines.append("  initial begin")
    for n, c in enumerate(cells):
        lines += [f'    a{n} = 0; #10 $display("ROW {c} %b %b", a{n}, y{n});',
                  f'    a{n} = 1; t{n} = $realtime; @(y{n}) $display("EDGE {c} %b %0.4f", y{n}, $realtime - t{n});',
                  f'    #10 $display("ROW {c} %b %b", a{n}, y{n});',
                  f'    a{n} = 0; t{n} = $realtime; @(y{n}) $display("EDGE {c} %b %0.4f", y{n}, $realtime - t{n});',
                  f'    #10 $display("ROW {c} %b %b", a{n}, y{n});']
    for n, c in enumerate(TIES):
        lines.append(f'    $display("TIE {c} %b", z{n});')
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def test_icarus_reproduces_every_truth_table_with_the_specify_delays(tmp_path):
    delays = V.specify_delays(VERILOG)
    tb = tmp_path / "tb.v"
    tb.write_text(_testbench(SINGLE))
    comp = subprocess.run(["iverilog", "-gspecify", "-o", "tb.vvp", "tb.v", str(VERILOG)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert comp.returncode == 0, comp.stderr
    sim = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp_path, capture_output=True, text=True)
    assert sim.returncode == 0, sim.stderr
    for c in SINGLE:
        pin_in, pin_out = arc(c)
        rise, fall = delays[(c, pin_in, pin_out)]
        rows = re.findall(rf"ROW {c} (\S) (\S)", sim.stdout)
        inv = inverting(c)
        assert rows == ([("0", "1"), ("1", "0"), ("0", "1")] if inv else [("0", "0"), ("1", "1"), ("0", "0")]), c
        edges = re.findall(rf"EDGE {c} (\S) (\S+)", sim.stdout)
        assert [e[0] for e in edges] == (["0", "1"] if inv else ["1", "0"]), c
        for value, t in edges:
            assert float(t) == pytest.approx(rise if value == "1" else fall, abs=0.0005), (c, value)
    for c in TIES:
        (pin,) = outputs(c)
        assert re.search(rf"TIE {c} (\S)", sim.stdout).group(1) == CELLS[c].FUNCTIONS[pin]


def test_cli_writes_the_same_file(tmp_path):
    out = tmp_path / "plaxel.v"
    proc = subprocess.run([sys.executable, "-m", "plaxel.views.verilog", "--lib", str(LIB), "--out", str(out)],
                          cwd=REPO, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    assert out.read_text() == VERILOG.read_text()


@pytest.mark.parametrize("expr,want", [("!A", "~A"), ("!(A)", "~(A)"), ("(A&B)|!C", "(A & B) | ~C"),
                                       ("A*B+C^D", "A & B | C ^ D"), ("1", "1'b1"), ("0", "1'b0"), ("A", "A")])
def test_function_translation(expr, want):
    assert V.function_to_verilog(expr) == want


@pytest.mark.parametrize("expr", ["A B", "A'", "", "A & $"])
def test_unsupported_function_fails(expr):
    with pytest.raises(CheckError):
        V.function_to_verilog(expr)


def test_garbled_or_missing_liberty_fails(tmp_path):
    bad = tmp_path / "bad.lib"
    bad.write_text(LIB.read_text()[:5000])
    with pytest.raises(CheckError):
        V.write(bad, tmp_path / "a.v")
    with pytest.raises(CheckError):
        V.write(tmp_path / "none.lib", tmp_path / "b.v")
    pin_in, pin_out = arc(INV)
    bad.write_text(LIB.read_text().replace(f'function : "{CELLS[INV].FUNCTIONS[pin_out]}";', ""))
    with pytest.raises(CheckError):
        V.write(bad, tmp_path / "c.v")
