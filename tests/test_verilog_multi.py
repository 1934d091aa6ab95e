"""Verilog models of the cells of several inputs (plx_tgsw, plx_mux2_1, plx_mux4_1), written from a Liberty file
that holds them (synthetic figures from the Liberty writer): under Icarus, every 0/1 input vector gives the
function, 1'bx where a complementary pair is equal (or x, z), and plx_tgsw's Y is A when C=1,CB=0, 1'bz when
C=0,CB=1, 1'bx otherwise; the specify block holds one path per timing group (the non_unate selects too) at the
Liberty's middle entries, and Icarus delays a data edge by them; a Liberty without three_state or a cell without
its COMPLEMENTS gives a model that the same check rejects; a three_state naming no input fails; the command
line writes the same file."""
import itertools
import re
import subprocess
import sys

import pytest

from conftest import REPO
from multi_common import MULTI, MUXES, SWITCHES, multi_liberty
from plaxel import CheckError
from plaxel.cells import CELLS, inputs, outputs
from plaxel.corners import TYP
from plaxel.views import liberty as L
from plaxel.views import states as ST
from plaxel.views import verilog as V


def expected(cell: str, values: dict[str, str]) -> str:
    """The contract's value of the output for an input vector of '0', '1', 'x', 'z'."""
    (out,) = outputs(cell)
    comps = ST.complements(cell)
    if any(values[c] not in "01" or values[p] not in "01" or values[c] == values[p] for c, p in comps.items()):
        return "x"
    bits = {p: int(v) for p, v in values.items() if v in "01"}
    tri = ST.three_state(cell, out)
    if tri and L.evaluate(tri, bits) == 1:
        return "z"
    func = CELLS[cell].FUNCTIONS[out]
    if func in values and values[func] in "xz":   # Y = A passes A's x or z as it is
        return values[func]
    unknown = [p for p, v in values.items() if v in "xz"]
    got = {L.evaluate(func, {**bits, **dict(zip(unknown, sub))})
           for sub in itertools.product((0, 1), repeat=len(unknown))}
    return str(got.pop()) if len(got) == 1 else "x"      # an x or z on an input the output does not read is no x


def vectors(cell: str) -> list[dict[str, str]]:
    """Every 0/1 vector, and each input at x and at z with the others at a legal state."""
    ins = inputs(cell)
    out = [dict(zip(ins, bits)) for bits in itertools.product("01", repeat=len(ins))]
    for st in ST.legal_states(cell):
        for p in ins:
            for v in "xz":
                out.append({**{q: str(b) for q, b in st.items()}, p: v})
    return out


def simulate(verilog_text: str, folder, cells=MULTI) -> dict[str, list[tuple[str, str]]]:
    """{cell: [(input vector as the pins' values in port order, output)]} from Icarus."""
    lines = ["`timescale 1ns/1ps", "module tb;"]
    for n, c in enumerate(cells):
        ins, (out,) = inputs(c), outputs(c)
        lines += [f"  reg [{len(ins) - 1}:0] v{n}; wire y{n};",
                  f"  {c} d{n} (" + ", ".join(f".{p}(v{n}[{k}])" for k, p in enumerate(ins)) + f", .{out}(y{n}));"]
    lines.append("  initial begin")
    for n, c in enumerate(cells):
        ins = inputs(c)
        for vec in vectors(c):
            lit = "".join(vec[p] for p in reversed(ins))
            lines.append(f"    v{n} = {len(ins)}'b{lit}; #5 $display(\"V {c} %b %b\", v{n}, y{n});")
    lines += ["    $finish;", "  end", "endmodule", ""]
    (folder / "tb.v").write_text("\n".join(lines))
    (folder / "cells.v").write_text(verilog_text)
    comp = subprocess.run(["iverilog", "-gspecify", "-o", "tb.vvp", "tb.v", "cells.v"], cwd=folder,
                          capture_output=True, text=True)
    assert comp.returncode == 0, comp.stderr
    sim = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=folder, capture_output=True, text=True)
    assert sim.returncode == 0, sim.stderr
    got: dict = {}
    for cell, vec, y in re.findall(r"^V (\S+) (\S+) (\S)$", sim.stdout, re.M):
        got.setdefault(cell, []).append((vec[::-1], y.lower()))
    return got


def mismatches(got, cells=MULTI) -> list[str]:
    """Every simulated vector whose output is not the contract's; a cell with a missing vector counts too."""
    bad = []
    for c in cells:
        ins = inputs(c)
        want = [("".join(v[p] for p in ins), expected(c, v)) for v in vectors(c)]
        rows = got.get(c, [])
        if len(rows) != len(want):
            bad.append(f"{c}: {len(rows)} vectors simulated, {len(want)} expected")
            continue
        bad += [f"{c} {dict(zip(ins, vec))}: {y}, expected {w}" for (vec, y), (_, w) in zip(rows, want)
                if (vec, y) != (vec, w)]
    return bad


@pytest.fixture(scope="module")
def lib_text():
    return multi_liberty(TYP)


def test_models_follow_the_contract_under_icarus(lib_text, tmp_path):
    text = V.verilog_text(L.parse(lib_text), "synthetic.lib")
    got = simulate(text, tmp_path)
    assert sorted(got) == MULTI
    assert mismatches(got) == []
    # The contract's plx_tgsw values, spelled out: A when C=1,CB=0; z when C=0,CB=1; x otherwise.
    for c in SWITCHES:
        rows = dict(got[c])
        assert {rows["010"], rows["110"]} == {"0", "1"} and rows["010"] == "0"
        assert rows["001"] == rows["101"] == "z"
        assert rows["000"] == rows["011"] == rows["100"] == rows["111"] == "x"


def test_a_pair_equal_is_x_in_every_mux(lib_text, tmp_path):
    got = simulate(V.verilog_text(L.parse(lib_text), "synthetic.lib"), tmp_path, MUXES)
    for c in MUXES:
        ins = inputs(c)
        for vec, y in got[c]:
            values = dict(zip(ins, vec))
            if set(vec) <= set("01") and not ST.is_legal(c, {p: int(v) for p, v in values.items()}):
                assert y == "x", (c, values)


def test_the_check_rejects_a_model_without_three_state(lib_text, tmp_path):
    damaged = lib_text.replace('three_state : "!C";', "")
    assert damaged != lib_text
    got = simulate(V.verilog_text(L.parse(damaged), "damaged.lib"), tmp_path, SWITCHES)
    bad = mismatches(got, SWITCHES)
    assert bad and all("expected z" in b for b in bad)


def test_the_check_rejects_a_model_without_complements(lib_text, tmp_path, monkeypatch):
    for c in MULTI:
        monkeypatch.setattr(CELLS[c], "COMPLEMENTS", {})
    text = V.verilog_text(L.parse(lib_text), "synthetic.lib")
    monkeypatch.undo()
    bad = mismatches(simulate(text, tmp_path), MULTI)
    assert {b.split()[0] for b in bad} == set(MULTI)


@pytest.mark.parametrize("damage", ['three_state : "!Q";', 'three_state : "!C &";', 'three_state : "";'])
def test_a_garbled_three_state_fails(lib_text, damage):
    with pytest.raises(CheckError):
        V.verilog_text(L.parse(lib_text.replace('three_state : "!C";', damage)), "damaged.lib")


def test_a_missing_function_fails(lib_text):
    with pytest.raises(CheckError):
        V.verilog_text(L.parse(re.sub(r'function : "\(A0&!S\)\|\(A1&S\)";', "", lib_text)), "damaged.lib")


def test_specify_has_every_timing_group_at_the_middle_entries(lib_text, tmp_path):
    lib_path = tmp_path / "synthetic.lib"
    lib_path.write_text(lib_text)
    out = V.write(lib_path, tmp_path / "plaxel.v")
    delays = V.specify_delays(out)
    lib = L.parse(lib_text)
    want = {}
    for c in MULTI:
        (o,) = outputs(c)
        for rel in ST.related_pins(c, o):
            r = L.timing_table(lib, c, o, rel, "cell_rise")
            f = L.timing_table(lib, c, o, rel, "cell_fall")
            i, j = V.specify_indices(r)
            want[(c, rel, o)] = (r.values[i][j], f.values[i][j])
    assert delays == want
    assert ("plx_mux2_1", "S", "X") in delays and ("plx_mux2_1", "SB", "X") in delays
    assert not [k for k in delays if k[0] in SWITCHES and k[1] != "A"]       # no arc from C or CB


def test_icarus_delays_a_data_edge_by_the_specify_entry(lib_text, tmp_path):
    text = V.verilog_text(L.parse(lib_text), "synthetic.lib")
    (tmp_path / "cells.v").write_text(text)
    delays = V.specify_delays(tmp_path / "cells.v")
    (tmp_path / "tb.v").write_text("""`timescale 1ns/1ps
module tb;
  reg a0, a1, s, sb, a, c, cb; wire x, y; realtime t;
  plx_mux2_1 m (.A0(a0), .A1(a1), .S(s), .SB(sb), .X(x));
  plx_tgsw g (.A(a), .C(c), .CB(cb), .Y(y));
  initial begin
    a0 = 0; a1 = 0; s = 0; sb = 1; a = 0; c = 1; cb = 0;
    #5 a0 = 1; t = $realtime; @(x) $display("E X %b %0.4f", x, $realtime - t);
    #5 a0 = 0; t = $realtime; @(x) $display("E X %b %0.4f", x, $realtime - t);
    #5 a = 1; t = $realtime; @(y) $display("E Y %b %0.4f", y, $realtime - t);
    #5 a = 0; t = $realtime; @(y) $display("E Y %b %0.4f", y, $realtime - t);
    $finish;
  end
endmodule
""")
    assert subprocess.run(["iverilog", "-gspecify", "-o", "tb.vvp", "tb.v", "cells.v"], cwd=tmp_path).returncode == 0
    sim = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp_path, capture_output=True, text=True)
    edges = re.findall(r"E (\S) (\S) (\S+)", sim.stdout)
    want = {"X": delays[("plx_mux2_1", "A0", "X")], "Y": delays[("plx_tgsw", "A", "Y")]}
    assert [(p, v) for p, v, _ in edges] == [("X", "1"), ("X", "0"), ("Y", "1"), ("Y", "0")]
    for pin, value, t in edges:
        # timescale 1ns/1ps: a delay is rounded to the picosecond
        assert float(t) == pytest.approx(want[pin][0 if value == "1" else 1], abs=0.0005 + 1e-9), (pin, value)


def test_cli_regenerates_the_models_from_a_liberty_with_the_new_cells(lib_text, tmp_path):
    lib_path = tmp_path / "plaxel_typ.lib"
    lib_path.write_text(lib_text)
    out = tmp_path / "plaxel.v"
    proc = subprocess.run([sys.executable, "-m", "plaxel.views.verilog", "--lib", str(lib_path), "--out", str(out)],
                          cwd=REPO, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    assert out.read_text() == V.verilog_text(L.parse(lib_text), lib_path.name)
    assert sorted(re.findall(r"^module (\w+)", out.read_text(), re.M)) == MULTI
