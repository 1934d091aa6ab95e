"""The routing multiplexers against the kit's: the data-arc and select-arc delay ratios and the area ratio of
plx_mux2_1 and plx_mux4_1, and the project's goal for the 4:1 multiplexer (issue 7, section 1: a goal, not a
gate): at most MUX_DELAY_GOAL of sg13g2_mux4_1's delay and at most its area.

Read from the CellFigures of plaxel.report.ratios (the Liberty tables at the report's point). The delay judged
is that of the data arcs (A0.. -> X, the path a routed signal takes): the greatest ratio over the data arcs,
rise and fall and both corners. The select arcs (S -> X) are configuration arcs, listed beside it.
"""
from __future__ import annotations

from plaxel import CheckError
from plaxel import cells
from plaxel.figures import greatest
from plaxel.report import ratios as F

MUX_DELAY_GOAL = 0.70
MUX_AREA_GOAL = 1.0
REPORTED = ("plx_mux2_1", "plx_mux4_1")
JUDGED = ("plx_mux4_1",)


def select_pins(name: str) -> set[str]:
    """A multiplexer's selects and their complements (its COMPLEMENTS pairs)."""
    comps = getattr(cells.CELLS[name], "COMPLEMENTS", {})
    return set(comps) | set(comps.values())


def arc_ratio(fig: F.CellFigures, data: bool) -> float:
    """The greatest delay ratio over the data arcs (data=True) or the select arcs of a multiplexer."""
    sel = select_pins(fig.name)
    r = [v for (_, arc, _), v in F.delay_ratios(fig).items()
         if (arc.split("->")[0] not in sel) == data]
    if not r:
        raise CheckError(f"{fig.name}: no {'data' if data else 'select'} arc compared with {fig.kit}")
    return greatest(r)


def goal_text(fig: F.CellFigures) -> str:
    a, d = F.area_ratio(fig), arc_ratio(fig, data=True)
    if fig.name not in JUDGED:
        return "not judged (the goal names the 4:1 multiplexer)"
    met = d <= MUX_DELAY_GOAL and a <= MUX_AREA_GOAL
    return ("met" if met else "missed") + f" (data delay {d:.3f}, area {a:.3f})"


def lines(figs: dict[str, F.CellFigures]) -> list[str]:
    """The report's section; none when the report holds neither multiplexer (a report of chosen cells)."""
    rows = []
    for name in (n for n in REPORTED if n in figs):
        fig = figs[name]
        rows.append([name, fig.kit, f"{F.area_ratio(fig):.3f}", f"{arc_ratio(fig, True):.3f}",
                     f"{arc_ratio(fig, False):.3f}", goal_text(fig)])
    head = ["cell", "kit's cell", "area ratio", "data delay ratio", "select delay ratio", "goal"]
    return ["## Routing multiplexers against the kit's", "",
            f"The goal of the project for the 4:1 multiplexer (a goal, not a gate): at most {MUX_DELAY_GOAL:.2f}x "
            f"the delay of the kit's sg13g2_mux4_1 and at most {MUX_AREA_GOAL:.2f}x its area. A delay ratio is the "
            "greatest of ours over the kit's over the arcs of its kind, rise and fall and both corners, at the "
            "report's point (the table above); data arcs are A0.. -> X, select arcs S.. -> X (ours driven with "
            "its complement, the kit's inverting it inside). The 2:1 multiplexer is shown against the same bar.",
            "", "| " + " | ".join(head) + " |", "|" + "---|" * len(head),
            *("| " + " | ".join(r) + " |" for r in rows), ""] if rows else []
