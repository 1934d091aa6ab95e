"""Gate: the tie item of lab 1, "the tie output reaches its rail through a device" (plaxel.signoff.tie).

Real runs: each tie cell of the library (KIND "tie"; its output pin and rail read from FUNCTIONS) passes on the
kit LVS's layout netlist (lone cell, well nets) and on Magic's netlist, and fails when asked about the other rail.
Damage: tests/cases/tie_output_on_rail.patch wires plx_tiehi's HI straight into VDD in a copy of the repo; the
check fails on that copy's plx_tiehi and still passes its plx_tielo. Garbled input, each derived from a real
netlist: missing, empty, cut short, a device of an unknown model, another cell's name, no such output port,
Magic's naming of a merged net (rail name dropped: fails; output name dropped: cannot decide).
"""
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import patched_repo, run_in
from plaxel import CheckError
from plaxel.cells import CELLS, outputs
from plaxel.library import schematic
from plaxel.signoff import lvs, pex, tie
from plaxel.signoff.tie import RAIL_OF, check_tie

TIES = [name for name, mod in CELLS.items() if mod.KIND == "tie"]
RAILS = ("VDD", "VSS")


def _output(name: str) -> tuple[str, str]:
    """A tie cell's output pin and the rail its constant comes from, read from the cell's module."""
    (out,) = outputs(name)
    return out, RAIL_OF[CELLS[name].FUNCTIONS[out]]


def test_library_has_both_ties():
    assert sorted(TIES) == ["plx_tiehi", "plx_tielo"]
    assert {_output(n)[1] for n in TIES} == set(RAILS)


@pytest.fixture(scope="module")
def runs(built, tmp_path_factory):
    """Kit LVS and Magic netlists of the tie cells as built, and kit LVS netlists of the damaged copy."""
    base = tmp_path_factory.mktemp("tie")

    def damaged():
        copy = patched_repo("tie_output_on_rail.patch", base / "damaged")
        run_in(copy, "-m", "plaxel.library", str(copy / "out"))
        return copy

    def lvs_of(gds: Path, cdl_text: str, name: str, where: Path):
        where.mkdir(parents=True, exist_ok=True)
        cdl = where / f"{name}.cdl"
        cdl.write_text(cdl_text)
        return lvs.run_lvs(gds, cdl, name, where / "lvs", well_nets=True)

    with ThreadPoolExecutor(max(1, os.cpu_count() or 1)) as pool:
        copy = pool.submit(damaged)
        jobs = {}
        for n in TIES:
            jobs[("lvs", n)] = pool.submit(lvs_of, built / f"{n}.gds", schematic(n), n, base / f"lvs_{n}")
            jobs[("magic", n)] = pool.submit(pex.extract, built / f"{n}.gds", n, base / f"pex_{n}")
        c = copy.result()
        for n in TIES:
            jobs[("damaged", n)] = pool.submit(lvs_of, c / "out" / f"{n}.gds",
                                               (c / "schematics" / f"{n}.cdl").read_text(), n, base / f"dmg_{n}")
        return {k: f.result() for k, f in jobs.items()}


@pytest.mark.parametrize("name", TIES)
def test_tie_passes_on_kit_lvs_netlist(runs, name):
    res = runs[("lvs", name)]
    assert res.match, f"{name} does not match its schematic ({res.log})"
    out, rail = _output(name)
    verdict = check_tie(res.extracted, name, out, rail)
    assert verdict.ok, verdict.reason
    assert verdict.devices


@pytest.mark.parametrize("name", TIES)
def test_tie_passes_on_magic_netlist(runs, name):
    out, rail = _output(name)
    verdict = check_tie(runs[("magic", name)], name, out, rail)
    assert verdict.ok, verdict.reason


@pytest.mark.parametrize("name", TIES)
def test_other_rail_fails(runs, name):
    out, rail = _output(name)
    (other,) = set(RAILS) - {rail}
    for netlist in (runs[("lvs", name)].extracted, runs[("magic", name)]):
        verdict = check_tie(netlist, name, out, other)
        assert not verdict.ok and "no device" in verdict.reason


def test_output_wired_to_rail_fails(runs):
    """The patch wires plx_tiehi only: it fails, plx_tielo of the same copy still passes."""
    for name in TIES:
        out, rail = _output(name)
        verdict = check_tie(runs[("damaged", name)].extracted, name, out, rail)
        if name == "plx_tiehi":
            assert not verdict.ok, verdict.reason
            assert "one net" in verdict.reason
        else:
            assert verdict.ok, verdict.reason


def test_command_line_exit_codes(runs, tmp_path, capsys):
    out, rail = _output("plx_tiehi")
    good = str(runs[("lvs", "plx_tiehi")].extracted)
    bad = str(runs[("damaged", "plx_tiehi")].extracted)
    assert tie.main([good, "plx_tiehi", out, rail]) == 0
    assert tie.main([bad, "plx_tiehi", out, rail]) == 1
    assert tie.main([str(tmp_path / "none.cir"), "plx_tiehi", out, rail]) == 2
    assert tie.main([good, "plx_tiehi"]) == 2


def _rename(text: str, old: str, new: str) -> str:
    """Every whole-word occurrence of net old named new (a merged net as Magic names it)."""
    return re.sub(rf"(?<![\w|]){re.escape(old)}(?![\w|])", new, text)


def test_magic_merged_rail_name_dropped_fails(runs, tmp_path):
    """Magic names a wired HI+VDD net after one label: with VDD's name gone the check fails."""
    out, rail = _output("plx_tiehi")
    path = tmp_path / "merged.spice"
    text = runs[("magic", "plx_tiehi")].read_text()
    path.write_text(_rename(text, rail, out))
    verdict = check_tie(path, "plx_tiehi", out, rail)
    assert not verdict.ok and f"{rail} is no net" in verdict.reason


def _garbled(kind: str, text: str, name: str, out: str) -> str | None:
    lines = text.splitlines()
    ends = next(i for i, ln in enumerate(lines) if ln.lower().startswith(".ends"))
    dev = next(i for i, ln in enumerate(lines) if ln[:1] and ln[0].lower() in "mx")
    if kind == "missing":
        return None
    if kind == "empty":
        return ""
    if kind == "cut_short":
        return "\n".join(lines[:ends]) + "\n"
    if kind == "unknown_model":
        lines[dev] = lines[dev].replace("sg13_lv_", "nokit_")
        return "\n".join(lines) + "\n"
    if kind == "other_cell":
        return text.replace(name, "plx_other")
    if kind == "no_output_port":
        return _rename(text, out, "Z")
    if kind == "output_name_dropped":          # Magic naming a merged net after the rail
        return _rename(text, out, RAIL_OF[CELLS[name].FUNCTIONS[out]])
    if kind == "binary":
        return "\x00\x01garbage\x7f" * 20
    raise ValueError(kind)


GARBLE = ["missing", "empty", "cut_short", "unknown_model", "other_cell", "no_output_port", "output_name_dropped",
          "binary"]


@pytest.mark.parametrize("source", ["lvs", "magic"])
@pytest.mark.parametrize("kind", GARBLE)
def test_garbled_netlist_cannot_decide(runs, tmp_path, kind, source):
    name = "plx_tielo"
    out, rail = _output(name)
    real = runs[(source, name)]
    real = real.extracted if source == "lvs" else real
    text = _garbled(kind, Path(real).read_text(), name, out)
    path = tmp_path / "garbled.cir"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CheckError):
        check_tie(path, name, out, rail)
