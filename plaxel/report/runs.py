"""The sign-off runs of the report: the kit's DRC and LVS of every cell and every composition of plaxel.library.

What runs is derived from the built library, never typed: every cell of plaxel.cells.CELLS and every
composition that plaxel.library.compose() writes, each composition's rows read back from its GDS.
- DRC (plaxel.signoff.drc.run_drc): each cell alone, each composition.
- LVS (plaxel.signoff.lvs.run_lvs): each cell with devices alone (its well ports made inner nets), each
  composition flattened and hierarchical (flatten=False). Tap and fill have no devices: the kit's LVS cannot
  compare them alone, only inside compositions.
Jobs run in parallel, one run folder each, as many at once as this process may use cores, each tool run on
one thread (the DRC deck is told threads=1; the LVS deck sets none, KLayout's default of one); each job prints
a progress line as it finishes.
"""
from __future__ import annotations

import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import gdstk

from plaxel import CheckError
from plaxel import cells, kit
from plaxel import library
from plaxel import template as T
from plaxel.signoff.drc import run_drc
from plaxel.signoff.lvs import run_lvs


@dataclass(frozen=True)
class Job:
    check: str      # "drc" or "lvs"
    top: str
    mode: str       # "alone" or "composition" (DRC); "alone", "flat" or "hierarchical" (LVS)

    @property
    def label(self) -> str:
        return f"{self.check.upper()} {self.top}" + ("" if self.mode == "composition" else f" {self.mode}")


@dataclass
class Composition:
    top: str
    gds: Path
    cdl: Path
    rows: list[list[str]]           # cell names per row, bottom row first, left to right

    @property
    def cells(self) -> set[str]:
        return {c for row in self.rows for c in row}

    def between_taps(self, cell: str) -> bool:
        """One row holding the cell and a tap cell (a tapless cell's DRC between taps)."""
        taps = {n for n, m in cells.CELLS.items() if m.KIND == "tap"}
        return len(self.rows) == 1 and cell in self.cells and bool(taps & self.cells)


def layout_rows(gds: Path, top: str) -> list[list[str]]:
    """The rows of a composition as placed in its GDS: instances of the top cell by row (mirrored rows have
    their origin on the row's upper edge), each row left to right."""
    found = [c for c in gdstk.read_gds(str(gds)).cells if c.name == top]
    if len(found) != 1:
        raise CheckError(f"{gds}: {len(found)} cells named {top}")
    rows: dict[int, list[tuple[float, str]]] = {}
    for ref in found[0].references:
        name = ref.cell.name if isinstance(ref.cell, gdstk.Cell) else str(ref.cell)
        r = round(ref.origin[1] / T.HEIGHT) - (1 if ref.x_reflection else 0)
        rows.setdefault(r, []).append((ref.origin[0], name))
    if not rows:
        raise CheckError(f"{gds}: composition {top} places no cell")
    return [[n for _, n in sorted(rows[r])] for r in sorted(rows)]


def build(gds_dir: Path) -> tuple[dict[str, Path], dict[str, Composition]]:
    """Every cell's GDS and every composition (GDS, CDL, rows), written by plaxel.library into gds_dir."""
    paths = library.build(gds_dir)
    missing = [c for c in cells.CELLS if c not in paths]
    if missing:
        raise CheckError(f"plaxel.library.build wrote no GDS for {missing}")
    comps = {top: Composition(top, Path(g), Path(c), layout_rows(Path(g), top))
             for top, (g, c) in library.compose(gds_dir).items()}
    if not comps:
        raise CheckError("plaxel.library.compose wrote no composition")
    return {c: Path(paths[c]) for c in cells.CELLS}, comps


def has_devices(name: str) -> bool:
    return cells.tapless(name)


def plan(cell_names, comps: dict[str, Composition]) -> list[Job]:
    jobs = [Job("drc", c, "alone") for c in cell_names]
    jobs += [Job("drc", t, "composition") for t in comps]
    jobs += [Job("lvs", c, "alone") for c in cell_names if has_devices(c)]
    jobs += [Job("lvs", t, mode) for t in comps for mode in ("flat", "hierarchical")]
    return jobs


def workers() -> int:
    return kit.cpus()


def describe(job: Job, res) -> str:
    if job.check == "drc":
        if res.clean:
            return "0 violations"
        return f"{res.count} violations (" + ", ".join(f"{k} {v}" for k, v in sorted(res.by_rule.items())) + ")"
    return "match" if res.match else "MISMATCH"


class Progress:
    """Numbered progress lines, "[3/9] DRC plx_array ... 0 violations (12 s)", printed as steps finish."""

    def __init__(self, total: int, stream=None):
        self.total, self.done, self.stream = total, 0, stream or sys.stdout

    def line(self, label: str, outcome: str, seconds: float) -> None:
        self.done += 1
        print(f"[{self.done}/{self.total}] {label} ... {outcome} ({seconds:.0f} s)", file=self.stream, flush=True)


def run_job(job: Job, cell_gds: dict[str, Path], comps: dict[str, Composition], run_dir: Path):
    where = Path(run_dir) / job.check / f"{job.top}_{job.mode}"
    if job.check == "drc":
        gds = cell_gds[job.top] if job.mode == "alone" else comps[job.top].gds
        return run_drc(gds, job.top, where, threads=1)
    if job.mode == "alone":
        cdl = library.SCHEMATICS / f"{job.top}.cdl"
        return run_lvs(cell_gds[job.top], cdl, job.top, where, well_nets=cells.tapless(job.top))
    comp = comps[job.top]
    return run_lvs(comp.gds, comp.cdl, job.top, where, flatten=job.mode == "flat")


def run_jobs(jobs: list[Job], cell_gds: dict[str, Path], comps: dict[str, Composition], run_dir: Path,
             progress: Progress, n_workers: int | None = None) -> dict[Job, object]:
    """Run every job; CheckError (after the jobs already started have ended) when any could not decide."""
    results: dict[Job, object] = {}
    errors: list[str] = []
    with ThreadPoolExecutor(max_workers=n_workers or workers()) as pool:
        started = {pool.submit(_timed, run_job, job, cell_gds, comps, run_dir): job for job in jobs}
        for fut in as_completed(started):
            job = started[fut]
            if fut.cancelled():
                continue
            try:
                res, secs = fut.result()
            except CheckError as e:
                errors.append(f"{job.label}: {e}")
                progress.line(job.label, f"could not decide: {e}", 0)
                for other in started:
                    other.cancel()           # those not started yet; the running ones end on their own
                continue
            results[job] = res
            progress.line(job.label, describe(job, res), secs)
    if errors:
        raise CheckError("sign-off runs could not decide:\n  " + "\n  ".join(errors))
    return results


def _timed(fn, *args):
    t0 = time.monotonic()
    return fn(*args), time.monotonic() - t0
