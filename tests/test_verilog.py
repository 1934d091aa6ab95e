"""views/plaxel.v: written from the Liberty file (specify delays equal its table entries and follow a change of
it), port order as the CDL without supplies, tap and fill without ports, Icarus compiles it and a testbench
reproduces the inverter's truth table with the specify delays; garbled input fails."""
import re
import subprocess
import sys

import pytest

from conftest import REPO
from views_common import INV, edit_entries, entry
from plaxel import CheckError
from plaxel.cells import CELLS
from plaxel.corners import TYP
from plaxel.views import liberty as L
from plaxel.views import verilog as V

VERILOG = REPO / "views" / "plaxel.v"
LIB = L.liberty_path(REPO / "views", TYP)


def _mid(name: str) -> tuple[float, int, int]:
    t = L.timing_table(L.read(LIB), INV, "Y", "A", name)
    i, j = V.specify_indices(t)
    return t.values[i][j], i, j


def test_committed_verilog_is_written_from_the_liberty():
    assert VERILOG.read_text() == V.verilog_text(L.read(LIB), LIB.name)


def test_specify_delays_equal_the_liberty_entries():
    rise, i, j = _mid("cell_rise")
    fall, _, _ = _mid("cell_fall")
    t = L.timing_table(L.read(LIB), INV, "Y", "A", "cell_rise")
    assert (i, j) == (len(t.index_1) // 2, len(t.index_2) // 2)
    assert V.specify_delays(VERILOG) == {(INV, "A", "Y"): (rise, fall)}


def test_a_changed_liberty_changes_the_verilog(tmp_path):
    _, i, j = _mid("cell_rise")
    text = LIB.read_text()
    new_rise = entry(text, INV, "cell_rise", i, j) * 1.37
    text = edit_entries(text, INV, "cell_rise", lambda a, b, v: new_rise if (a, b) == (i, j) else v)
    lib = tmp_path / LIB.name
    lib.write_text(text)
    out = V.write(lib, tmp_path / "plaxel.v")
    rise, fall = V.specify_delays(out)[(INV, "A", "Y")]
    assert rise == pytest.approx(new_rise, rel=1e-6) and fall == _mid("cell_fall")[0]
    assert out.read_text() != VERILOG.read_text()


def test_port_order_is_the_cdl_order_without_supplies():
    text = VERILOG.read_text()
    for name, mod in CELLS.items():
        cdl = (REPO / "schematics" / f"{name}.cdl").read_text()
        m = re.search(rf"^\.SUBCKT\s+{name}\s+(.*)$", cdl, re.M | re.I)
        ports = [p for p in m.group(1).split() if p not in ("VDD", "VSS")]
        assert ports == [p for p in mod.PINS if p not in ("VDD", "VSS")]
        decl = re.search(rf"^module {name}\b\s*(\(([^)]*)\))?\s*;", text, re.M)
        got = [p.strip() for p in decl.group(2).split(",")] if decl.group(2) else []
        assert got == ports, name
    assert re.search(r"^module plx_inv_1 \(A, Y\);", text, re.M)
    assert re.search(r"^module plx_tap;", text, re.M) and re.search(r"^module plx_fill_1;", text, re.M)


def test_icarus_reproduces_the_truth_table_with_the_specify_delays(tmp_path):
    rise, fall = V.specify_delays(VERILOG)[(INV, "A", "Y")]
    tb = tmp_path / "tb.v"
    tb.write_text("""`timescale 1ns/1ps
module tb;
  reg A; wire Y; realtime t0;
  plx_inv_1 dut (.A(A), .Y(Y));
  plx_tap tap ();
  plx_fill_1 fill ();
  initial begin
    A = 0; #10 $display("ROW %b %b", A, Y);
    A = 1; t0 = $realtime; @(Y) $display("FALL %0.3f", $realtime - t0);
    #10 $display("ROW %b %b", A, Y);
    A = 0; t0 = $realtime; @(Y) $display("RISE %0.3f", $realtime - t0);
    #10 $display("ROW %b %b", A, Y);
    $finish;
  end
endmodule
""")
    comp = subprocess.run(["iverilog", "-gspecify", "-o", "tb.vvp", "tb.v", str(VERILOG)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert comp.returncode == 0, comp.stderr
    sim = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp_path, capture_output=True, text=True)
    assert sim.returncode == 0, sim.stderr
    rows = re.findall(r"ROW (\S) (\S)", sim.stdout)
    assert rows == [("0", "1"), ("1", "0"), ("0", "1")]
    assert float(re.search(r"FALL (\S+)", sim.stdout).group(1)) == pytest.approx(fall, abs=0.0005)
    assert float(re.search(r"RISE (\S+)", sim.stdout).group(1)) == pytest.approx(rise, abs=0.0005)


def test_cli_writes_the_same_file(tmp_path):
    out = tmp_path / "plaxel.v"
    proc = subprocess.run([sys.executable, "-m", "plaxel.views.verilog", "--lib", str(LIB), "--out", str(out)],
                          cwd=REPO, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    assert out.read_text() == VERILOG.read_text()


@pytest.mark.parametrize("expr,want", [("!A", "~A"), ("!(A)", "~(A)"), ("(A&B)|!C", "(A & B) | ~C"),
                                       ("A*B+C^D", "A & B | C ^ D")])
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
    bad.write_text(LIB.read_text().replace('function : "!A";', ""))
    with pytest.raises(CheckError):
        V.write(bad, tmp_path / "c.v")
