"""The routing multiplexers' ratios and the 4:1 multiplexer's goal in the sign-off report
(plaxel.report.mux_goal), on figures made up here: each ratio a greatest over unequal arcs in both orders,
the goal just inside and just past each of its two limits, data and select arcs kept apart."""
import pytest

from plaxel import CheckError
from plaxel.report import mux_goal
from plaxel.report import ratios as F

KIT_AREA = 38.1024


def fig(name="plx_mux4_1", area=30.0, data=(0.5, 0.6), select=(0.9,), kit=1.0):
    """A multiplexer's figures: each data arc's and select arc's delay (ns, both edges and corners equal) against
    a kit delay of `kit` ns, so each ratio is the delay over `kit`."""
    f = F.CellFigures(name, "logic", 18, area, "sg13g2_mux4_1", KIT_AREA)
    sel = ["S"] if name == "plx_mux2_1" else ["S0", "S1"]
    arcs = [(f"A{i}", d) for i, d in enumerate(data)] + list(zip(sel, select))
    for pin, d in arcs:
        arc = F.Arc(pin, "X", pin, "X")
        f.arcs.append(arc)
        for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
            for t in F.DELAY_TABLES:
                f.delays[corner, arc.name, t] = (d, kit)
    return f


@pytest.mark.parametrize("data", [(0.5, 0.6), (0.6, 0.5)])
def test_data_ratio_is_the_greatest_data_arc_in_either_order(data):
    assert mux_goal.arc_ratio(fig(data=data), data=True) == pytest.approx(0.6)


@pytest.mark.parametrize("select", [(0.9, 0.3), (0.3, 0.9)])
def test_select_ratio_is_the_greatest_select_arc_and_not_a_data_arc(select):
    f = fig(data=(0.5,), select=select)
    assert mux_goal.arc_ratio(f, data=False) == pytest.approx(0.9)
    assert mux_goal.arc_ratio(f, data=True) == pytest.approx(0.5)


def test_one_slow_edge_at_one_corner_sets_the_ratio():
    f = fig(data=(0.5,))
    f.delays["slow_1p08V_125C", "A0->X", "cell_fall"] = (0.71, 1.0)
    assert mux_goal.arc_ratio(f, data=True) == pytest.approx(0.71)
    assert mux_goal.goal_text(f).startswith("missed")


@pytest.mark.parametrize("delay, area, met", [
    (0.70, KIT_AREA, True),            # both at their limits
    (0.7001, KIT_AREA, False),         # delay just past
    (0.6999, KIT_AREA * 1.0001, False),  # area just past
    (0.69, KIT_AREA * 0.9999, True),
])
def test_goal_at_its_limits(delay, area, met):
    text = mux_goal.goal_text(fig(area=area, data=(delay,)))
    assert text.startswith("met" if met else "missed"), text


def test_the_2_1_multiplexer_is_shown_not_judged():
    assert mux_goal.goal_text(fig(name="plx_mux2_1", data=(2.0,))).startswith("not judged")


def test_a_multiplexer_without_a_data_arc_fails():
    with pytest.raises(CheckError, match="no data arc"):
        mux_goal.arc_ratio(fig(data=()), data=True)


def test_section_lists_both_multiplexers():
    text = "\n".join(mux_goal.lines({"plx_mux2_1": fig(name="plx_mux2_1"), "plx_mux4_1": fig()}))
    assert "| plx_mux2_1 |" in text and "| plx_mux4_1 |" in text and "0.70x" in text
