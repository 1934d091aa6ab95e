"""The sign-off report: its delay figures against an independent simulation, its ratios and its verdicts."""
from types import SimpleNamespace

import pytest

from plaxel import CheckError
from plaxel import report
from plaxel.corners import SLOW, TYP
from plaxel.signoff import resim
from plaxel.views import liberty as L
from views_common import VIEWS, extracted

# A driving inverter with this much load gives an input slew near the report's (0.0966 ns) at each corner.
DRIVER_PF = {TYP.name: 0.020, SLOW.name: 0.0095}


@pytest.mark.parametrize("corner", [TYP, SLOW], ids=lambda c: c.name)
def test_report_delays_match_an_independent_simulation(built, corner, monkeypatch, tmp_path):
    """The report's cell_rise / cell_fall at its point lie within 5 % of the re-simulation bench there.

    A factor of 2 or min for max fails here; rise and fall stay apart by name (the bench's edges), and the
    order in the report's row is checked by the ratio test below."""
    monkeypatch.setattr(resim, "POINTS", {"R": (DRIVER_PF[corner.name], report.LOAD_PF)})
    monkeypatch.setattr(resim, "CAP_POINT", "R")
    waves = resim.simulate(extracted(str(built)), corner, tmp_path)
    figs = {f.name: f for f in resim.judge(L.read(VIEWS / f"plaxel_{corner.name}.lib"), waves, corner)}
    d = report.delays(corner)
    for table in ("cell_rise", "cell_fall"):
        sim = figs[f"{table}@R"]
        assert sim.slew == pytest.approx(report.SLEW_NS, rel=0.10), f"bench slew {sim.slew} ns is not near the point"
        assert d["plx", table] == pytest.approx(sim.simulated, rel=0.05), table
        assert sim.ok, str(sim)


def test_report_point_is_an_index_point_of_both_tables():
    for path in (VIEWS / f"plaxel_{TYP.name}.lib", L.kit_liberty(TYP)):
        t = L.timing_table(L.read(path), "plx_inv_1" if "plaxel" in path.name else "sg13g2_inv_1", "Y", "A",
                           "cell_rise")
        assert report.SLEW_NS in t.index_1 and report.LOAD_PF in t.index_2


def _res(inv_alone_rules=None, lvs_ok=True):
    def drc(rules):
        return SimpleNamespace(count=sum(rules.values()), by_rule=rules, clean=not rules)
    res = {("drc", t): drc({}) for t in report.DRC_RUNS}
    res["drc", "plx_inv_1"] = drc(inv_alone_rules if inv_alone_rules is not None else {"LU.a": 1, "LU.b": 1})
    for t in report.LVS_RUNS:
        res["lvs", t] = SimpleNamespace(match=lvs_ok)
    return res


def _delays(rise, fall, kit_rise, kit_fall):
    return {("plx", "cell_rise"): rise, ("plx", "cell_fall"): fall,
            ("kit", "cell_rise"): kit_rise, ("kit", "cell_fall"): kit_fall}


AREAS = {"plx_inv_1": 4.0, "plx_tap": 3.0, "plx_fill_1": 1.0, "sg13g2_inv_1": 5.0, "sg13g2_fill_1": 2.0}


@pytest.mark.parametrize("ours, kits, want", [
    ((0.1, 0.3), (0.2, 0.2), "0.500 / 1.500 typ"),
    ((0.3, 0.1), (0.2, 0.2), "1.500 / 0.500 typ"),
])
def test_ratios_are_ours_over_the_kits_and_keep_their_edge(ours, kits, want):
    d = {TYP: _delays(*ours, *kits), SLOW: _delays(*ours, *kits)}
    text = report.render(_res(), None, d, AREAS, "make")
    row = next(line for line in text.splitlines() if line.startswith("| plx_inv_1 "))
    assert want in row and "ratio 0.800" in row
    assert f"{ours[0] * 1000:.1f} / {ours[1] * 1000:.1f}" in row


def test_unexpected_rule_on_the_lone_inverter_fails():
    d = {TYP: _delays(.1, .1, .1, .1), SLOW: _delays(.1, .1, .1, .1)}
    with pytest.raises(CheckError, match="M1.b"):
        report.render(_res({"LU.a": 1, "LU.b": 1, "M1.b": 1}), None, d, AREAS, "make")


def test_a_mismatch_is_written_as_one():
    d = {TYP: _delays(.1, .1, .1, .1), SLOW: _delays(.1, .1, .1, .1)}
    text = report.render(_res(lvs_ok=False), None, d, AREAS, "make")
    assert "MISMATCH" in text and "| match" not in text


def test_committed_report_names_its_command_and_commit():
    text = (VIEWS.parent / "reports" / "signoff.md").read_text()
    assert "Written by `make` at commit " in text
    for cell in ("plx_inv_1", "plx_tap", "plx_fill_1"):
        assert f"| {cell} |" in text
    assert "## Routed block" in text and "compared with ngspice" in text
