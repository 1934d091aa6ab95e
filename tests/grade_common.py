"""Helpers shared by the grader's tests (tests/test_grade*.py): a broken solution made from a lab's reference
folder, a grading run of the reference and the broken solutions, the scores by item, the items that need a lost
one, a broken solution compared with the reference, a reason naming a corner, the files a grading run writes,
the reference against the library, the broken solutions' first line, the handout's tables and the shapes of a
drawn cell."""
import csv
import json
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk
import pytest

from conftest import REPO, patched_repo, pool_size
from plaxel.grade.lab import FACTS, Lab
from plaxel.grade.run import grade

WORKERS = pool_size()            # the cores over the pytest-xdist workers


def broken_solution(lab: Lab, patch: str, base: Path) -> Path:
    """The lab's reference folder of a repo copy with tests/cases/<patch>.patch applied, as a student's folder."""
    copy = patched_repo(f"{patch}.patch", base / "copies" / patch)
    dest = base / "solutions" / patch
    shutil.copytree(copy / "plaxel" / "labs" / lab.name / "reference", dest)
    return dest


def graded_run(lab: Lab, broken: dict, base: Path, workers: int = WORKERS):
    """The lab's reference and every broken solution of `broken` graded once, in one run: ({solution: graded},
    the prepared reference, the output folder, the progress lines)."""
    with ThreadPoolExecutor(workers) as pool:
        folders = list(pool.map(lambda patch: broken_solution(lab, patch, base), broken))
    lines = []
    result, ref = grade(lab.name, [lab.reference, *folders], base / "out", workers=workers, say=lines.append)
    return {g.name: g for g in result}, ref, base / "out", "\n".join(lines)


def says(score, corner) -> bool:
    """A reason of the score opens with the corner's name."""
    return any(r.startswith(f"At {corner.name} ") for r in score.reasons)


def check_reference_equals_library(lab: Lab, prefix: str) -> None:
    """The lab's reference folder holds the library's modules of its graded cells (the same text), the library's
    schematics of every cell, support modules drawing the library's shapes, and nothing else of those kinds."""
    cells = REPO / "plaxel" / "cells"
    for cell in lab.cells:
        assert (lab.reference / f"{cell}.py").read_text() == (cells / f"{cell}.py").read_text(), cell
    for cell in (*lab.cells, *lab.support):
        assert (lab.reference / f"{cell}.cdl").read_text() == (REPO / "schematics" / f"{cell}.cdl").read_text(), cell
    from plaxel.cells import CELLS
    for cell in lab.support:
        mod = load_module(lab.reference / f"{cell}.py", f"{prefix}_{cell}")
        assert shapes(mod.draw()) == shapes(CELLS[cell].draw()), cell
    assert sorted(p.name for p in lab.reference.iterdir() if p.suffix in (".py", ".cdl")) == sorted(
        f"{c}{s}" for c in (*lab.cells, *lab.support) for s in (".py", ".cdl"))


def check_deliberate(broken) -> None:
    """Each broken solution's patch opens by saying it is a deliberate test bug."""
    for patch in broken:
        assert (REPO / "tests" / "cases" / f"{patch}.patch").read_text().startswith("# Deliberate test bug"), patch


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
    """What a grading run of several solutions writes: scores.csv with every solution and its total, each
    solution's scores.json adding up, its report.md with the total and every reason for a lost point, a PNG of each cell,
    the DRC marker database, and the progress line of every (solution, cell)."""
    result, _, out, said = graded
    names = sorted(result)
    rows = list(csv.DictReader(open(out / "scores.csv")))
    assert sorted(r["solution"] for r in rows) == names
    for g in result.values():
        data = json.loads((g.out / "scores.json").read_text())
        assert data["total"] == pytest.approx(sum(i["points"] for i in data["items"]))
        assert data["max"] == lab.max_points()
        row = next(r for r in rows if r["solution"] == g.name)
        assert float(row["total"]) == pytest.approx(data["total"])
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


def check_reference_full(lab: Lab, graded) -> None:
    """The reference scores every point of every item and cell, with no problem in its preparation."""
    result, ref, _, _ = graded
    assert not ref.all_problems(), ref.all_problems()
    g = result["reference"]
    missed = [(s.cell, s.item, s.status, s.reasons) for s in g.scores if s.points != s.max]
    assert not missed, missed
    assert g.total == g.max == lab.max_points()
    assert {s.item for s in g.scores} == {i.key for i in lab.items} and {s.cell for s in g.scores} == set(lab.cells)


def check_starter(lab_dir: Path, cells) -> None:
    """The starter holds each cell's module and schematic, its .SUBCKT ports in the library's instance order."""
    from plaxel.library import instance_ports
    assert sorted(p.name for p in (lab_dir / "starter").iterdir()) == sorted(f"{c}{s}" for c in cells
                                                                            for s in (".cdl", ".py"))
    for cell in cells:
        text = (lab_dir / "starter" / f"{cell}.cdl").read_text()
        head = re.search(rf"^\.SUBCKT {cell} (.*)$", text, re.M | re.I)
        assert head and head.group(1).split() == instance_ports(cell), cell
        assert "def draw()" in (lab_dir / "starter" / f"{cell}.py").read_text()
