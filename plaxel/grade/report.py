"""What a grading run writes: OUT/<solution>/report.md and scores.json, OUT/scores.csv, the summary table."""
from __future__ import annotations

import csv
import json
from dataclasses import dataclass, field
from pathlib import Path

from plaxel.grade.items import Score
from plaxel.grade.lab import Lab


@dataclass
class Graded:
    name: str
    path: Path
    out: Path
    scores: list[Score] = field(default_factory=list)
    notes: list[str] = field(default_factory=list)
    pictures: dict[str, str] = field(default_factory=dict)      # cell -> PNG file name

    @property
    def total(self) -> float:
        return round(sum(s.points for s in self.scores), 3)

    @property
    def max(self) -> int:
        return sum(s.max for s in self.scores)

    def cell_scores(self, cell: str) -> list[Score]:
        return [s for s in self.scores if s.cell == cell]

    def undecided(self) -> int:
        return sum(s.status == "could-not-grade" for s in self.scores)


def _pts(v: float) -> str:
    return f"{v:g}"


def markdown(lab: Lab, g: Graded) -> str:
    keys = [i.key for i in lab.items]
    lines = [f"# {lab.title}: grade of {g.name}", "",
             f"Solution folder: `{g.path}`. Graded by `python -m plaxel grade {lab.name}`.", "",
             f"**Total: {_pts(g.total)} / {g.max} points.**", ""]
    if g.undecided():
        lines += [f"{g.undecided()} item(s) could not be graded; each scores zero until it can (see below).", ""]
    if g.notes:
        lines += ["## About the folder", ""] + [f"- {n}" for n in g.notes] + [""]
    titles = {i.key: i.title for i in lab.items}
    lines += ["## Summary", "", "| cell | " + " | ".join(titles[k] for k in keys) + " | total |",
              "|---" * (len(keys) + 2) + "|"]
    for cell in lab.cells:
        by = {s.item: s for s in g.cell_scores(cell)}
        row = [f"{_pts(by[k].points)}/{by[k].max}" if k in by else "-" for k in keys]
        tot = sum(s.points for s in by.values())
        lines.append(f"| {cell} | " + " | ".join(row) + f" | {_pts(tot)}/{sum(s.max for s in by.values())} |")
    lines.append("")
    for cell in lab.cells:
        mine = g.cell_scores(cell)
        lines += [f"## {cell}: {_pts(sum(s.points for s in mine))} / {sum(s.max for s in mine)}", ""]
        if cell in g.pictures:
            lines += [f"![{cell} with its DRC markers]({g.pictures[cell]})", ""]
        lines += ["| item | points | result |", "|---|---|---|"]
        for s in mine:
            lines.append(f"| {s.title} | {_pts(s.points)} / {s.max} | {s.status} |")
        lines.append("")
        lost = [s for s in mine if s.points < s.max]
        if lost:
            lines += ["Points lost:", ""]
            for s in lost:
                lines.append(f"- **{s.title}** ({_pts(s.max - s.points)} of {s.max} lost, {s.status}):")
                lines += [f"  - {r}" for r in s.reasons] or ["  - (no reason given)"]
            lines.append("")
        shown = [s for s in mine if s.info]
        if shown:
            lines += ["Figures:", ""]
            for s in shown:
                lines += [f"- {s.title}: {i}" for i in s.info]
            lines.append("")
    return "\n".join(lines)


def write_solution(lab: Lab, g: Graded) -> None:
    g.out.mkdir(parents=True, exist_ok=True)
    (g.out / "report.md").write_text(markdown(lab, g))
    data = {"lab": lab.name, "solution": g.name, "total": g.total, "max": g.max, "notes": g.notes,
            "items": [s.as_dict() for s in g.scores]}
    (g.out / "scores.json").write_text(json.dumps(data, indent=1) + "\n")


def write_csv(lab: Lab, graded: list[Graded], path: Path) -> None:
    cols = [(c, i.key) for c in lab.cells for i in lab.items_for(c)]
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["solution", "total", "max", "could_not_grade"] + [f"{c}.{k}" for c, k in cols])
        for g in graded:
            by = {(s.cell, s.item): s.points for s in g.scores}
            w.writerow([g.name, _pts(g.total), g.max, g.undecided()] + [_pts(by.get(k, 0)) for k in cols])


def summary(lab: Lab, graded: list[Graded]) -> str:
    head = ["solution", "total"] + list(lab.cells) + ["could not grade"]
    rows = []
    for g in graded:
        cells = []
        for c in lab.cells:
            mine = g.cell_scores(c)
            cells.append(f"{_pts(sum(s.points for s in mine))}/{sum(s.max for s in mine)}")
        rows.append([g.name, f"{_pts(g.total)}/{g.max}"] + cells + [str(g.undecided())])
    widths = [max(len(r[k]) for r in [head] + rows) for k in range(len(head))]
    fmt = "  ".join(f"{{:<{w}}}" for w in widths)
    return "\n".join([fmt.format(*head), fmt.format(*("-" * w for w in widths))] + [fmt.format(*r) for r in rows])
