"""The characterizer's flow: GDS -> extracted netlists -> ngspice decks in parallel -> Liberty files.

Phase 1, per corner: the driver shape of each single-input logic cell, and one DC deck of every cell in every
legal input state.
Phase 2, per corner, single-input logic cell and slew index: one table deck holding every load index; per
corner, latch cell, arc kind and slew index the same (plaxel.characterizer.latch); per corner and cell of several
inputs (plaxel.characterizer.multi) the screening decks of each arc of several sensitising states (every state
at the first, middle and last slew and load indices), the table decks of an arc of one state, and one deck per
configuration pin.
Phase 3, cells of several inputs: the table decks (every slew and load) of each screened arc's candidate states
(plaxel.characterizer.screen: the worst, or within its margin of the worst, at some screened point).
Phase 4, latch cells only: setup and hold by bisection, every search of every corner advanced together.
Decks run in parallel, one ngspice process with one thread each, each in its own folder; the number of
workers defaults to os.cpu_count(). Each written deck is checked to be its corner's (models, temperature,
supply: plaxel.signoff.spice.check_corner) before its results are read.
"""
from __future__ import annotations

import os
import time
from pathlib import Path

from plaxel import BUILD, CheckError
from plaxel.cells import CELLS
from plaxel.corners import SLOW, TYP
from plaxel.signoff import spice
from plaxel.views.liberty import (TABLES, CellData, Table, cell_area, fmt, kit_facts, liberty_path, liberty_text,
                                  parse, read, table_of)
from plaxel.characterizer import decks, latch, multi, multi_read
from plaxel.characterizer.shape import read_shape, shape_deck

CELL_NAMES = tuple(CELLS)


def default_workers() -> int:
    return max(1, os.cpu_count() or 1)


def extracted_netlists(gds_dir: Path, run_dir: Path, cells=CELL_NAMES) -> dict[str, Path]:
    """Magic netlists of each cell, with the floating well and substrate of tapless cells as ports (VNW, VPW),
    which the benches tie to VDD and VSS as the taps of a row do (plaxel.signoff.spice.WELL_TIES)."""
    from plaxel.signoff import pex
    return {c: Path(pex.extract(Path(gds_dir) / f"{c}.gds", c, Path(run_dir) / "pex" / c, well_ports=True))
            for c in cells}


def netlists_for(items: list[str], gds_dir: Path | None, run_dir: Path, cells=CELL_NAMES) -> dict[str, Path]:
    """The netlists a command line names (CELL=PATH items), else the cells extracted from gds_dir (built into
    run_dir/gds when None); CheckError on an item that is not CELL=PATH."""
    if items:
        netlists = {}
        for item in items:
            cell, sep, path = item.partition("=")
            if not sep or not cell or not path:
                raise CheckError(f"--netlist takes CELL=PATH, not {item!r}")
            netlists[cell] = Path(path)
        return netlists
    if gds_dir is None:
        from plaxel import library
        gds_dir = Path(run_dir) / "gds"
        library.build(gds_dir)
    return extracted_netlists(gds_dir, run_dir, cells)


def _log(msg: str) -> None:
    print(msg, flush=True)


def characterize(netlists: dict[str, Path], areas: dict[str, float], corners=(TYP, SLOW),
                 run_dir: Path | None = None, workers: int | None = None) -> dict[str, dict[str, CellData]]:
    """Characterize every cell at every corner: {corner.name: {cell: CellData}}."""
    run_dir = Path(run_dir or BUILD / "runs" / "liberty")
    workers = workers or default_workers()
    subs = {c: spice.read_subckt(Path(p), c) for c, p in netlists.items()}
    for c in subs:
        if c not in CELLS:
            raise CheckError(f"no cell module for {c} in plaxel.cells")
    facts = {k.name: kit_facts(k) for k in corners}
    several = [c for c in subs if multi.handles(c)]
    logic = [c for c in subs if CELLS[c].KIND == "logic" and c not in several]
    latches = [c for c in subs if CELLS[c].KIND == "latch"]
    for c in logic:
        decks.arc_of(c)                           # single-input arcs only, with a unate function
    for c in several:
        multi.experiments(c)                      # every arc sensitised by some state
    driver = latch.driver_cell(logic) if latches or several else None

    # Phase 1: the driver shape per corner and logic cell, and the DC states of every cell.
    jobs, meta = [], []
    for k in corners:
        for c in logic:
            pin_in, pin_out, _, _ = decks.arc_of(c)
            body, names, (t1, t2) = shape_deck(subs[c], pin_in, pin_out, k, facts[k.name])
            jobs.append((decks.deck_dir(run_dir, k, c, "shape"), f"{c} shape {k.name}", body, names, k))
            meta.append(("shape", k, c, t2))
        plain = {c: s for c, s in subs.items() if c not in latches}
        if plain:
            body, names, states = decks.dc_deck(plain, k)
            jobs.append((decks.deck_dir(run_dir, k, "dc"), f"dc states {k.name}", body, names, k))
            meta.append(("dc", k, None, states))
        for c in latches:
            job, states = latch.dc_job(subs[c], c, k, run_dir)
            jobs.append(job)
            meta.append(("latch dc", k, c, states))
    t0 = time.monotonic()
    _log(f"characterizer: phase 1, {len(jobs)} decks (driver shapes, DC states) on {workers} workers")
    results = spice.run_decks(jobs, workers, progress="characterizer phase 1")

    data = {k.name: {c: CellData(c, areas[c]) for c in subs} for k in corners}
    shapes = {}
    for (what, k, c, extra), res, job in zip(meta, results, jobs):
        f = facts[k.name]
        if what == "shape":
            shapes[(k.name, c)] = read_shape(job[0], k, f, extra, res)
        elif what == "latch dc":
            data[k.name][c].leakage = latch.LD.read_dc(c, extra, res, k, f.power_w)
        else:
            for cell, leak in decks.read_dc(extra, res, k, f.power_w).items():
                data[k.name][cell].leakage = leak

    # Phase 2: the single-input logic cells' tables (one deck per corner, cell and slew, every load in it), the
    # latch cells' table decks, and the first round of the cells of several inputs (multi.table_jobs: screening
    # decks, the table decks of an arc of one state, a deck per configuration pin).
    jobs, meta = [], []
    for k in corners:
        f = facts[k.name]
        for c in logic:
            for i, slew in enumerate(f.index_1):
                body, names, times = decks.table_deck(subs[c], c, k, f, shapes[(k.name, c)], slew, f.index_2)
                jobs.append((decks.deck_dir(run_dir, k, c, f"slew{i}"), f"{c} {k.name} slew {slew}", body, names, k))
                meta.append((k, c, i, times))
    n_logic = len(jobs)
    latch_meta, multi_meta = {}, {}
    for k in corners:
        for c in latches:
            lj, lm = latch.table_jobs(subs[c], c, k, facts[k.name], shapes[(k.name, driver)], run_dir)
            latch_meta[(k.name, c)] = (len(jobs), lm)
            jobs += lj
        for c in several:
            mj, mm = multi.table_jobs(subs[c], c, k, facts[k.name], shapes[(k.name, driver)], run_dir)
            multi_meta[(k.name, c)] = (len(jobs), mm)
            jobs += mj
    _log(f"characterizer: phase 2, {len(jobs)} table and screening decks ({len(logic)} single-input, {len(several)} "
         f"several-input and {len(latches)} latch cells x {len(corners)} corners x arcs x slews) on {workers} "
         "workers")
    results = spice.run_decks(jobs, workers, progress="characterizer phase 2")
    for (kname, c), (start, lm) in latch_meta.items():
        latch.read_tables(lm, results[start:start + len(lm)], facts[kname], data[kname][c])
    if several:
        _full_tables(several, subs, corners, facts, shapes, driver, run_dir, workers, data, multi_meta, results)
    results = results[:n_logic]
    acc: dict = {}
    seen: dict = {}
    for (k, c, i, times), res in zip(meta, results):
        f = facts[k.name]
        pin_in, pin_out, _, _ = decks.arc_of(c)
        a = acc.setdefault((k.name, c), {n: [[0.0] * len(f.index_2) for _ in f.index_1] for n in TABLES})
        for j in range(len(f.index_2)):
            sense, figs = decks.read_table_point(c, res, j, k.vdd)
            seen.setdefault((k.name, c), set()).add(sense)
            for n in ("cell_rise", "cell_fall"):
                a[n][i][j] = figs[n] / f.time_s
            for n in ("rise_transition", "fall_transition"):
                a[n][i][j] = figs[n] / f.derate / f.time_s
        if i == len(f.index_1) // 2:
            j = len(f.index_2) // 2
            cr = decks.pin_charge_cap(res[f"qr{j}"], times["dv_r"])
            cf = decks.pin_charge_cap(res[f"qf{j}"], times["dv_f"])
            data[k.name][c].cap[pin_in] = (cr / f.cap_f, cf / f.cap_f)
    for (kname, c), tabs in acc.items():
        f = facts[kname]
        pin_in, pin_out, _, _ = decks.arc_of(c)
        senses = seen[(kname, c)]
        if len(senses) != 1:
            raise CheckError(f"{c} at {kname}: the measured timing_sense differs between table points: {senses}")
        arc = (pin_out, pin_in)
        data[kname][c].tables[arc] = {n: Table(list(f.index_1), list(f.index_2), v) for n, v in tabs.items()}
        data[kname][c].senses[arc] = senses.pop()
    if latches:
        n = len(latch.constraint_keys(latches, corners, facts))
        _log(f"characterizer: phase 4, setup and hold of {len(latches)} latch cells: {n} bisections, "
             f"{latch.ITERATIONS + 1} rounds on {workers} workers")
        tables, _ = latch.constraints(subs, latches, corners, facts,
                                      {k.name: shapes[(k.name, driver)] for k in corners}, run_dir, workers)
        for (kname, c), cons in tables.items():
            data[kname][c].constraints = cons
    _log(f"characterizer: {len(subs)} cells at {len(corners)} corners in {time.monotonic() - t0:.0f} s")
    return data


def _full_tables(several, subs, corners, facts, shapes, driver, run_dir, workers, data, multi_meta, results):
    """Phase 3: the candidate states' full tables of the cells of several inputs (multi_read.choose from their
    screening decks in phase 2), then every table of those cells read from both rounds (multi_read.read_tables)."""
    jobs, meta, first = [], {}, {}
    for k in corners:
        for c in several:
            start, mm = multi_meta[(k.name, c)]
            first[(k.name, c)] = (mm, results[start:start + len(mm)])
            chosen = multi_read.choose(mm, results[start:start + len(mm)], facts[k.name])
            fj, fm = multi.full_jobs(subs[c], c, k, facts[k.name], shapes[(k.name, driver)], run_dir, chosen)
            if chosen:
                n = {e.pin: len(e.states) for e in multi.experiments(c)}
                _log(f"characterizer: {c} {k.name}: candidate states (output rise, fall) " + ", ".join(
                    f"{p} {len(v['rise'])}, {len(v['fall'])} of {n[p]}" for p, v in chosen.items()))
            meta[(k.name, c)] = (len(jobs), fm)
            jobs += fj
    _log(f"characterizer: phase 3, {len(jobs)} table decks of the screened arcs' candidate states on {workers} "
         "workers")
    # The decks of most measurements (instances) first, so that few workers idle at the end.
    order = sorted(range(len(jobs)), key=lambda n: -len(jobs[n][3]))
    done = spice.run_decks([jobs[n] for n in order], workers, progress="characterizer phase 3") if jobs else []
    full: list = [None] * len(jobs)
    for n, res in zip(order, done):
        full[n] = res
    for key, (start, fm) in meta.items():
        mm, res = first[key]
        multi_read.read_tables(mm + fm, res + full[start:start + len(fm)], facts[key[0]], data[key[0]][key[1]])


def generate(out_dir: Path, run_dir: Path | None = None, gds_dir: Path | None = None,
             netlists: dict[str, Path] | None = None, corners=(TYP, SLOW), workers: int | None = None
             ) -> dict[str, Path]:
    """Build (or take) the GDS, extract, characterize and write one Liberty file per corner."""
    run_dir = Path(run_dir or BUILD / "runs" / "liberty")
    if gds_dir is None:
        from plaxel import library
        gds_dir = run_dir / "gds"
        library.build(gds_dir)
    gds_dir = Path(gds_dir)
    if netlists is None:
        _log(f"characterizer: extracting {len(CELL_NAMES)} cells from {gds_dir}")
        netlists = extracted_netlists(gds_dir, run_dir)
    areas = {c: cell_area(gds_dir / f"{c}.gds", c) for c in netlists}
    data = characterize(netlists, areas, corners, run_dir / "char", workers)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = {}
    for k in corners:
        p = liberty_path(out_dir, k)
        p.write_text(liberty_text(data[k.name], k, kit_facts(k)))
        parse(p.read_text())
        paths[k.name] = p
    return paths


def summary(paths: dict[str, Path]) -> str:
    """One line per cell and corner: area, leakage (mean), and for a cell of one timing arc its sense and the
    delays at the middle of the tables. A cell of several timing groups (a latch, a multiplexer) gets a line per
    group under it: output or constrained pin <- related pin, the sense (or the timing_type of a constraint),
    and the rise and fall delays (or constraints) at the middle of the tables."""
    rows = [f"{'cell':12s} {'corner':16s} {'area um2':>9s} {'leak pW':>9s} {'sense':15s} {'rise ns':>8s} {'fall ns':>8s}"]
    for kname, p in paths.items():
        lib = read(p)
        for cell in lib.sub("cell"):
            arcs = []
            for pin in cell.sub("pin"):
                for t in pin.sub("timing"):
                    names = ("rise_constraint", "fall_constraint") if t.sub("rise_constraint") else \
                        ("cell_rise", "cell_fall")
                    r, f = table_of(t.one(names[0])), table_of(t.one(names[1]))
                    i, j = len(r.index_1) // 2, len(r.index_2) // 2
                    label = t.simple("timing_sense") or t.simple("timing_type") or ""
                    arcs.append((f"{pin.name}<-{t.simple('related_pin')}", label, fmt(r.values[i][j]),
                                 fmt(f.values[i][j])))
            head = f"{cell.name:12s} {kname:16s} {fmt(cell.number('area')):>9s} " \
                   f"{fmt(cell.number('cell_leakage_power')):>9s}"
            if len(arcs) <= 1:
                _, sense, rise, fall = arcs[0] if arcs else ("", "", "", "")
                rows.append(f"{head} {sense:15s} {rise:>8s} {fall:>8s}")
                continue
            rows.append(head)
            for name, label, rise, fall in arcs:
                rows.append(f"  {name:37s} {label:15s} {rise:>8s} {fall:>8s}")
    return "\n".join(rows)
