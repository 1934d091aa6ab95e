"""Helpers shared by the grader's tests (tests/test_grade*.py): a broken solution made from a lab's reference
folder, the scores by item, the items that need a lost one, a broken solution compared with the reference, the
files a grading run writes, the handout's tables and the shapes of a drawn cell."""
import csv
import json
import shutil
from pathlib import Path

import gdstk
import pytest

from conftest import patched_repo
from plaxel.grade.lab import FACTS, Lab


def broken_solution(lab: Lab, patch: str, base: Path) -> Path:
    """The lab's reference folder of a repo copy with tests/cases/<patch>.patch applied, as a student's folder."""
    copy = patched_repo(f"{patch}.patch", base / "copies" / patch)
    dest = base / "solutions" / patch
    shutil.copytree(copy / "plaxel" / "labs" / lab.name / "reference", dest)
    return dest


def by_item(g) -> dict:
    return {(s.cell, s.item): s for s in g.scores}


def dependents(lab: Lab, cell: str, lost: set[str]) -> set[str]:
    """Items of the cell that need (directly or through another) an item in lost (the lab's definition)."""
    out = set()
    grew = True
    while grew:
        grew = False
        for item in lab.items_for(cell):
            if item.key not in out and any(n in lost | out for n in item.needs if n not in FACTS):
                out.add(item.key)
                grew = True
    return out


def check_broken(lab: Lab, result: dict, patch: str, broken: dict, keeps_points: set[str]) -> None:
    """The broken solution `patch` against the reference, item by item: its named items lose points, the items
    that need them lose theirs, its stated consequences lose theirs, every other item keeps exactly the
    reference's points and status. broken: patch -> ({cell: named items}, {cell: {item: why it loses too}})."""
    named, consequences = broken[patch]
    ref, got = by_item(result["reference"]), by_item(result[patch])
    assert set(ref) == set(got)
    expected = {(c, i) for c, keys in named.items()
                for i in keys | dependents(lab, c, keys) | set(consequences.get(c, {}))}
    lost = {k for k in got if got[k].points < ref[k].points}
    kept_named = {(c, i) for c, keys in named.items() for i in keys} - lost
    if patch in keeps_points:
        pytest.xfail(f"listed miss: {patch} keeps the points of {sorted(kept_named)}")
    assert not kept_named, f"{patch} keeps the points of {sorted(kept_named)}"
    assert lost == expected, {k: (got[k].status, got[k].reasons) for k in lost ^ expected}
    for k in lost:
        assert got[k].reasons, f"{k} lost points without a reason"
    for k in set(ref) - lost:
        assert got[k].points == ref[k].points and got[k].status == ref[k].status, (k, got[k])


def check_reports(lab: Lab, graded) -> None:
    """What a grading run of several solutions writes: scores.csv with every solution, each solution's
    scores.json adding up, its report.md with the total and every reason for a lost point, a PNG of each cell,
    the DRC marker database, and the progress line of every (solution, cell)."""
    result, _, out, said = graded
    names = sorted(result)
    rows = list(csv.DictReader(open(out / "scores.csv")))
    assert sorted(r["solution"] for r in rows) == names
    for g in result.values():
        data = json.loads((g.out / "scores.json").read_text())
        assert data["total"] == pytest.approx(sum(i["points"] for i in data["items"]))
        assert data["max"] == lab.max_points()
        report = (g.out / "report.md").read_text()
        assert f"**Total: {data['total']:g} / {data['max']} points.**" in report
        assert (g.out / "drc.lyrdb").is_file()
        for cell in lab.cells:
            assert (g.out / f"{cell}.png").stat().st_size > 0, cell
        for s in g.scores:
            for r in s.reasons if s.points < s.max else []:
                assert r in report
    jobs = len(names) * len(lab.cells)
    assert f"[{jobs}/{jobs}]" in said


def table(text: str, head: str) -> list[list[str]]:
    """The rows of the handout's Markdown table whose header line starts with `head`."""
    lines = text.splitlines()
    start = next(k for k, ln in enumerate(lines) if ln.startswith(head))
    rows = []
    for ln in lines[start + 2:]:
        if not ln.startswith("|"):
            break
        rows.append([c.strip() for c in ln.strip("|").split("|")])
    return rows


def shapes(cell: gdstk.Cell) -> list:
    """A drawn cell's name, polygons and labels, rounded, in a comparable order."""
    polys = sorted((p.layer, p.datatype, p.points.round(6).tolist()) for p in cell.get_polygons())
    labels = sorted((lb.text, lb.layer, lb.texttype, tuple(round(v, 6) for v in lb.origin)) for lb in cell.labels)
    return [cell.name, polys, labels]


def load_module(path: Path, name: str):
    """A reference folder's cell module, loaded from its file."""
    import importlib.util
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod
