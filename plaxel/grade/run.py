"""A grading run: the lab's reference prepared once, then every (solution, cell) graded by a pool of workers.

    python -m plaxel grade LAB SOLUTION_DIR [SOLUTION_DIR ...] --out OUT_DIR [--workers N]

Order: the reference's cells (once, with the lab's support cells, then the lab's prepare steps); each solution's
cells taken in (modules run in the sandbox, GDS and schematics read, template checked); one kit DRC run per
solution over all its cells' arrays; then every other item of every cell. Each step's jobs share one pool of
workers (os.cpu_count() unless told); each job runs one tool process at a time (DRC, LVS, Magic or ngspice), in a
run folder of its own.
Writes OUT_DIR/<solution folder name>/ (report.md, scores.json, <cell>.png, drc.lyrdb with the drc.gds it
marks, <cell>.lvsdb, and run/ with every tool's run folder), OUT_DIR/scores.csv when several solutions are
graded, and OUT_DIR/.reference/ (the reference's run folders).
Exit 0 when every solution was graded, whatever it scored; 1 when the lab's reference could not be prepared
(the items that compare with it could not be graded); 2 for a wrong command (unknown lab, an output folder that
the grader did not write).
"""
from __future__ import annotations

import os
import shutil
import sys
import time
import traceback
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from plaxel import CheckError
from plaxel.grade import bench, intake, plot
from plaxel.grade.items import CellRun, Reference, grade_cell, model_file, prepare_cell, solution_drc
from plaxel.grade.lab import Lab, load
from plaxel.grade.report import Graded, summary, write_csv, write_solution
from plaxel.signoff import logic, pex
from plaxel.views.liberty import cell_area

MARK = ".plaxel-grade"          # written into every folder the grader made, so it may clear it next time


def workers_default() -> int:
    return max(1, os.cpu_count() or 1)


def _fresh(folder: Path) -> Path:
    """An empty folder that the grader owns; CheckError if the folder holds something the grader did not write."""
    folder = Path(folder)
    if folder.exists():
        if not (folder / MARK).is_file() and any(folder.iterdir()):
            raise CheckError(f"{folder} exists and was not written by the grader; choose another --out")
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / MARK).write_text("written by python -m plaxel grade\n")
    return folder


def _names(paths: list[Path]) -> list[str]:
    names, seen = [], {}
    for p in paths:
        base = Path(p).resolve().name or "solution"
        seen[base] = seen.get(base, 0) + 1
        names.append(base if seen[base] == 1 else f"{base}-{seen[base]}")
    return names


def _check_out(out: Path, solutions: list[Path]) -> None:
    o = out.resolve()
    for s in solutions:
        s = Path(s).resolve()
        if o == s or s in o.parents:
            raise CheckError(f"--out {out} lies inside the solution folder {s}; choose another --out")


def _prepare(lab: Lab, cell: str, sol: intake.Solution, run: Path, ref: Reference) -> None:
    given = intake.take_cell(sol, cell, run)
    if given.problem or given.cdl_problem:
        ref.problems[cell] = given.problem or given.cdl_problem
        return
    ref.gds[cell], ref.cdl[cell] = given.gds, given.cdl
    ref.area[cell] = cell_area(given.gds, cell)
    # the library's delay bench, unless the lab has a delay check of its own (its prepare step then runs it)
    if cell in lab.cells and "delay" not in lab.extra and any(i.key == "delay" for i in lab.items_for(cell)):
        netlist = pex.extract(given.gds, cell, run / "pex", well_ports=True)
        ins, outs, table = logic.verilog_truth_table(model_file(lab, cell), cell, run / "verilog")
        ref.delays[cell] = bench.delays(netlist, cell, ins, outs, table, run / "delay")


def prepare_reference(lab: Lab, run: Path, pool) -> Reference:
    """Every reference cell taken in (the lab's cells and its support cells), then each prepare step of the lab
    for each cell that has its item (a step may share its own jobs out to the pool)."""
    ref = Reference()
    cells = lab.cells + lab.support
    sol = intake.copy_solution(lab.reference, run, cells)

    def one(cell):
        try:
            _prepare(lab, cell, sol, run / cell, ref)
        except CheckError as e:
            ref.problems[cell] = str(e)
    list(pool.map(one, cells))
    missing = [c for c in lab.support if c in ref.problems]
    for key, step in lab.prepare.items():
        for cell in lab.cells:
            if key not in {i.key for i in lab.items_for(cell)} or cell in ref.problems:
                continue
            if missing:
                ref.failed[cell, key] = f"the reference's {', '.join(missing)} could not be prepared"
                continue
            try:
                step(lab, ref, cell, run / cell / key, pool)
            except CheckError as e:
                ref.failed[cell, key] = str(e)
            except Exception as e:                      # an error of the grader: kept with its traceback
                (run / cell).mkdir(parents=True, exist_ok=True)
                (run / cell / f"error_{key}.txt").write_text(traceback.format_exc())
                ref.failed[cell, key] = f"the grader failed ({type(e).__name__}: {e})"
    return ref


def _take(lab: Lab, sol: intake.Solution, cell: str, ref: Reference, out: Path) -> CellRun:
    run = out / "run" / cell
    return prepare_cell(lab, cell, intake.take_cell(sol, cell, run), ref, run, out)


def _grade(r: CellRun) -> tuple[list, list[str], str]:
    scores = grade_cell(r)
    picture = ""
    if r.given.gds is not None and not r.given.problem:
        try:
            found = r.drc.shapes if r.drc is not None else []
            array = r.check.arrays.get(r.cell) if r.check is not None else None
            note = "" if r.drc is not None else "DRC did not run on it"
            picture = plot.draw(r.given.gds, r.cell, r.out / f"{r.cell}.png", found,
                                array.placements if array else [], note).name
        except Exception as e:                          # a picture that cannot be drawn is noted, not fatal
            r.given.notes.append(f"The picture of {r.cell} could not be drawn ({type(e).__name__}: {e}).")
    return scores, r.given.notes, picture


def grade(lab_name: str, solutions: list[Path], out: Path, workers: int | None = None,
          say=print) -> tuple[list[Graded], Reference]:
    """Grade every solution; returns the graded solutions and the reference (with its problems, if any)."""
    lab = load(lab_name)
    out = Path(out)
    _check_out(out, solutions)
    out.mkdir(parents=True, exist_ok=True)
    names = _names(solutions)
    folders = {name: _fresh(out / name) for name in names}
    ref_run = _fresh(out / ".reference")
    workers = workers or workers_default()
    graded = [Graded(n, Path(p), folders[n]) for n, p in zip(names, solutions)]
    start = time.monotonic()

    def stamp() -> str:
        return f"{time.monotonic() - start:.0f} s"

    with ThreadPoolExecutor(max_workers=workers) as pool:
        say(f"grading {len(graded)} solution(s) of {lab.name} with {workers} worker(s); preparing the reference")
        ref = prepare_reference(lab, ref_run, pool)
        for cell, why in sorted(ref.all_problems().items()):
            say(f"  reference {cell}: could not be prepared: {why}")
        sols = {g.name: intake.copy_solution(g.path, g.out / "run", lab.cells) for g in graded}
        for g in graded:
            g.notes += sols[g.name].notes
        say(f"taking in the solutions' cells  {stamp()}")
        taken = {(g.name, c): pool.submit(_take, lab, sols[g.name], c, ref, g.out) for g in graded for c in lab.cells}
        runs = {k: f.result() for k, f in taken.items()}
        say(f"kit DRC of each solution's arrays  {stamp()}")
        drc = {pool.submit(solution_drc, [runs[g.name, c] for c in lab.cells], ref, g.out / "run", g.out): g
               for g in graded}
        for k, fut in enumerate(as_completed(drc), start=1):
            fut.result()
            say(f"[{k}/{len(drc)}] DRC of {drc[fut].name} done  {stamp()}")
        jobs = {pool.submit(_grade, runs[k]): k for k in runs}
        results = {}
        for k, fut in enumerate(as_completed(jobs), start=1):
            name, cell = jobs[fut]
            scores, notes, picture = fut.result()
            results[name, cell] = (scores, notes, picture)
            got = sum(s.points for s in scores)
            lost = ", ".join(f"{s.item} {s.points:g}/{s.max}" for s in scores if s.points < s.max)
            say(f"[{k}/{len(jobs)}] {name} {cell}: {got:g}/{sum(s.max for s in scores)}"
                f"{'  (' + lost + ')' if lost else ''}  {stamp()}")
    for g in graded:
        for cell in lab.cells:
            scores, notes, picture = results[g.name, cell]
            g.scores += scores
            g.notes += notes
            if picture:
                g.pictures[cell] = picture
        write_solution(lab, g)
    if len(graded) > 1:
        write_csv(lab, graded, out / "scores.csv")
    say("")
    say(summary(lab, graded))
    say(f"\nreports in {out}/<solution>/report.md; {stamp()}")
    return graded, ref


def main(lab: str, solutions: list[Path], out: Path, workers: int | None = None) -> int:
    try:
        _, ref = grade(lab, solutions, out, workers)
    except CheckError as e:
        print(f"plaxel grade: {e}", file=sys.stderr)
        return 2
    if ref.all_problems():
        print(f"plaxel grade: the lab's reference could not be prepared for {', '.join(sorted(ref.all_problems()))}; "
              f"the items that compare with it could not be graded", file=sys.stderr)
        return 1
    return 0
