"""The sign-off report's text: the summary table, the cells (area and delay against the kit's nearest cell, the
area target, DRC, LVS), the compositions, the picture and the routed block. Writes nothing: it returns text."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from plaxel import CheckError, cells
from plaxel.corners import CORNERS
from plaxel.report import mux_goal, ratios as F
from plaxel.report.paths import shown
from plaxel.report.runs import Composition, Job, has_devices

# The rules a tapless cell alone is expected to fire (no tie within reach: SG13G2 Layout Rules, 7.2 Latch-up
# Guidelines); it is DRC-checked between taps.
TAPLESS_ALONE = {"LU.a", "LU.b"}


@dataclass
class Provenance:
    """Which run made the figures: the command, the commit, the date, and where each input came from."""
    command: str                     # Markdown, e.g. "`make` (its report step `python -m plaxel.report ...`)"
    commit: str
    date: str
    kit: str
    run_dir: Path
    liberty: dict[str, str]          # corner name -> how the Plaxel Liberty file stands (file, last commit)
    kit_liberty: dict[str, str]      # corner name -> the kit Liberty file read


def ps(ns: float) -> str:
    return f"{ns * 1000:.1f}"


def r3(x: float | None) -> str:
    return "-" if x is None else f"{x:.3f}"


def _drc_text(res) -> str:
    if res.clean:
        return "0"
    return f"{res.count} (" + ", ".join(f"{k} {v}" for k, v in sorted(res.by_rule.items())) + ")"


def unexpected_alone(cell: str, res) -> set[str]:
    """Rules a cell alone fires that it should not: any rule for a cell with ties, any beyond LU.a/LU.b for a
    tapless one."""
    allowed = TAPLESS_ALONE if cells.tapless(cell) else set()
    return set(res.by_rule) - allowed


def _in(comps: dict[str, Composition], cell: str) -> list[Composition]:
    found = [c for c in comps.values() if cell in c.cells]
    if not found:
        raise CheckError(f"{cell} is in no composition of plaxel.library: its DRC in a row and its LVS in rows "
                         f"cannot be reported")
    return found


def drc_cell(cell: str, comps: dict[str, Composition], results: dict) -> str:
    alone = results[Job("drc", cell, "alone")]
    parts = []
    if cells.tapless(cell):
        rows = [c for c in _in(comps, cell) if c.between_taps(cell)]
        if not rows:
            raise CheckError(f"{cell} is tapless and no composition of plaxel.library puts it between taps")
        parts.append("between taps: " + ", ".join(f"{c.top} {_drc_text(results[Job('drc', c.top, 'composition')])}"
                                                   for c in rows))
    others = [c for c in _in(comps, cell) if not (cells.tapless(cell) and c.between_taps(cell))]
    if others:
        parts.append("in " + ", ".join(f"{c.top} {_drc_text(results[Job('drc', c.top, 'composition')])}"
                                       for c in others))
    bad = unexpected_alone(cell, alone)
    note = "" if alone.clean else (f", UNEXPECTED {sorted(bad)}" if bad else ", expected (no tie)")
    parts.append(f"alone {_drc_text(alone)}{note}")
    return "; ".join(parts)


def _lvs(res) -> str:
    return "match" if res.match else "MISMATCH"


def lvs_cell(cell: str, comps: dict[str, Composition], results: dict) -> str:
    parts = [f"alone {_lvs(results[Job('lvs', cell, 'alone')])}" if has_devices(cell)
             else "no devices (not comparable alone)"]
    for c in _in(comps, cell):
        parts.append(f"{c.top} flat {_lvs(results[Job('lvs', c.top, 'flat')])}, "
                     f"hierarchical {_lvs(results[Job('lvs', c.top, 'hierarchical')])}")
    return "; ".join(parts)


def no_arc(fig: F.CellFigures) -> str:
    """What a cell with no compared arc shows in place of its delays."""
    return "not compared (a latch)" if fig.kind == "latch" else "no arc"


def _delays(fig: F.CellFigures, corner: str, side: int) -> str:
    """rise / fall (ps) of each arc at one corner, ours (side 0) or the kit's (side 1)."""
    if not fig.arcs:
        return no_arc(fig)
    if side == 1 and fig.kit is None:
        return "no kit cell"
    out = []
    for arc in fig.arcs:
        v = [fig.delays[corner, arc.name, t][side] for t in F.DELAY_TABLES]
        head = f"{arc.name} " if len(fig.arcs) > 1 else ""
        out.append(f"{head}{ps(v[0])} / {ps(v[1])}")
    return "; ".join(out)


def _ratios(fig: F.CellFigures) -> str:
    if not fig.arcs:
        return no_arc(fig)
    r = F.delay_ratios(fig)
    if not r:
        return "no kit cell"
    out = []
    for corner in CORNERS.values():
        for arc in fig.arcs:
            head = f"{arc.name} " if len(fig.arcs) > 1 else ""
            out.append(f"{head}{r3(r[corner.name, arc.name, 'cell_rise'])} / "
                       f"{r3(r[corner.name, arc.name, 'cell_fall'])} {corner.name.split('_')[0]}")
    return "; ".join(out)


def point_text(fig: F.CellFigures) -> str:
    """The delay point(s) of a cell's arcs: slew / load, and whether our figure was interpolated."""
    if not fig.arcs:
        return no_arc(fig)
    seen = []
    for (_, _), (slew, load, interp) in fig.points.items():
        t = f"{slew:g} / {load:g}" + (" (ours interpolated)" if interp else "")
        if t not in seen:
            seen.append(t)
    return "; ".join(seen)


# Why a cell kind has no kit counterpart.
NO_KIT_CELL = {"tap": "the kit's cells are tapped", "switch": "the kit has no transmission-gate switch"}


def kit_cell_text(fig: F.CellFigures) -> str:
    if fig.kit is not None:
        return f"{fig.kit} ({fig.kit_area:.4f})"
    if fig.kind not in NO_KIT_CELL:
        raise CheckError(f"{fig.name}: no kit cell, and no reason for a {fig.kind} cell to have none")
    return f"none ({NO_KIT_CELL[fig.kind]})"


def summary_rows(figs: dict[str, F.CellFigures], comps: dict[str, Composition], results: dict) -> list[list[str]]:
    rows = []
    for name, fig in figs.items():
        v = F.verdict(fig)
        alone = results[Job("drc", name, "alone")]
        comp_drc = [results[Job("drc", c.top, "composition")] for c in _in(comps, name)]
        drc_ok = all(r.clean for r in comp_drc) and not unexpected_alone(name, alone)
        lvs = [results[Job("lvs", c.top, m)] for c in _in(comps, name) for m in ("flat", "hierarchical")]
        if has_devices(name):
            lvs.append(results[Job("lvs", name, "alone")])
        rows.append([name, kit_cell_text(fig).split(" (")[0], r3(F.area_ratio(fig)),
                     no_arc(fig) if not fig.arcs else r3(F.delay_ratio(fig)), v.text(),
                     "clean" if drc_ok else "VIOLATIONS", f"{sum(r.match for r in lvs)}/{len(lvs)} match"])
    return rows


SUMMARY_HEAD = ["cell", "kit's nearest", "area ratio", "delay ratio", "area target", "DRC", "LVS"]


def table(head: list[str], rows: list[list[str]]) -> list[str]:
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head), *("| " + " | ".join(r) + " |" for r in rows)]


def plain_table(head: list[str], rows: list[list[str]]) -> str:
    """The same table for a terminal: columns padded."""
    widths = [max(len(str(x)) for x in col) for col in zip(head, *rows)]
    fmt = "  ".join("{:<%d}" % w for w in widths)
    return "\n".join([fmt.format(*head), fmt.format(*("-" * w for w in widths)), *(fmt.format(*r) for r in rows)])


def storage_lines(figs: dict[str, F.CellFigures]) -> list[str]:
    """Each storage cell's least critical charge beside the kit latch's, per corner (from its SEU report)."""
    rows = [[n, f.kit, corner, f"{ours:.3f}", f"{kits:.3f}", r3(F.ratio(ours, kits))]
            for n, f in figs.items() if f.qcrit for corner, (ours, kits) in f.qcrit.items()]
    if not rows:
        return []
    return ["## Storage cells: critical charge against the kit's nearest latch", "",
            "The least critical charge of every storage node (n-hits on high nodes, p-hits on low nodes) as the "
            "charge-injection bench found it on the extracted cell, beside the same bench's figure for the kit "
            "latch's storage node qint under an n-hit on the kit's schematic, read from each cell's SEU report "
            "(reports/seu_<cell>.md, which names its command and commit).", "",
            *table(["cell", "kit's nearest latch", "corner", "least Qcrit (fC)", "kit latch's Qcrit (fC)",
                    "ratio"], rows), ""]


def missed(figs: dict[str, F.CellFigures]) -> list[str]:
    return [n for n, f in figs.items() if F.verdict(f).met is False]


def render(prov: Provenance, figs: dict[str, F.CellFigures], comps: dict[str, Composition], results: dict,
           picture: tuple[Path, Path | None] | None = None, block_lines: list[str] | None = None) -> str:
    corners = list(CORNERS.values())
    area_rows, check_rows = [], []
    for name, fig in figs.items():
        a = F.area_ratio(fig)
        area_rows.append([name, fig.kind, str(fig.sites), f"{fig.area:.4f}", kit_cell_text(fig), r3(a),
                          point_text(fig), *[_delays(fig, c.name, 0) for c in corners],
                          *[_delays(fig, c.name, 1) for c in corners],
                          _ratios(fig), F.verdict(fig).text()])
        check_rows.append([name, drc_cell(name, comps, results), lvs_cell(name, comps, results)])
    comp_rows = [[c.top, " / ".join(" ".join(r) for r in c.rows) if len(c.rows) == 1 else f"{len(c.rows)} rows",
                  _drc_text(results[Job("drc", c.top, "composition")]),
                  _lvs(results[Job("lvs", c.top, "flat")]), _lvs(results[Job("lvs", c.top, "hierarchical")])]
                 for c in comps.values()]
    miss = missed(figs)
    lib_lines = [f"- {c.name}: {prov.liberty[c.name]}; the kit's {prov.kit_liberty[c.name]}" for c in corners]
    text = [
        "# Plaxel sign-off report",
        "",
        f"Written by {prov.command} at commit {prov.commit} on {prov.date}; kit {prov.kit}; run folder "
        f"{shown(prov.run_dir)}.",
        "DRC, LVS and the routed block were run by this command; areas and delays were read from the Liberty "
        "files of views/ and the kit's:",
        *lib_lines,
        "",
        "## Summary",
        "",
        *table(SUMMARY_HEAD, summary_rows(figs, comps, results)),
        "",
        "## Cells: area and delay against the kit's nearest cell",
        "",
        f"Delays are the Liberty tables' cell_rise / cell_fall at an input slew of {F.SLEW_NS} ns and the kit "
        "cell's second load index (0.0234 pF for its drive-1 cells, 0.0468 pF for its drive-2 cells: the kit "
        "scales its load indices with the drive), an index point of the kit's table, read from the kit's own "
        "Liberty file at the same corner; where the kit writes an arc once per state of the other inputs "
        "(`when`, its multiplexers' selects), its figure is the greatest of them, as ours is the worst over the "
        "side-input states. Ours is a table entry where the point is one of our indices, else a "
        "bilinear interpolation between our neighbouring indices (marked; on these tables the same "
        "interpolation over a wider gap came within 1.5 % of the entry). Areas are the Liberty `area` (the "
        "cell's boundary). A ratio is ours over the kit's: below 1, smaller or faster.",
        f"Area target of the library (a goal, not a gate): area at most {F.AREA_TARGET:.2f}x the kit's nearest cell "
        f"at a delay at most {F.DELAY_TARGET:.2f}x. The delay ratio judged is the greatest of the rise and fall "
        "ratios over the cell's arcs and both corners (each is listed); a cell with no arc (tie, fill) is "
        "judged on its area alone; a cell with no kit counterpart is not judged. A storage cell (kind latch) has its own goal: area at "
        f"most {F.LATCH_AREA_GOAL:.2f}x the kit's nearest latch with a least critical charge at least the kit "
        "latch's; its area is judged here, its critical charge in its SEU report (reports/seu_<cell>.md), and "
        "its delays are not compared with the kit latch's.",
        "",
        *table(["cell", "kind", "sites", "area (um2)", "kit's nearest cell (area, um2)", "area ratio",
                "delay point: slew / load (ns / pF)",
                *[f"delay {c.name}, rise / fall (ps)" for c in corners],
                *[f"kit delay {c.name}, rise / fall (ps)" for c in corners],
                "delay ratio, rise / fall", "area target"], area_rows),
        "",
        "Cells that miss the area target: " + (", ".join(
            f"{n} {F.verdict(figs[n]).text().removeprefix('missed ')}" for n in miss) if miss else "none") + ".",
        "",
        *storage_lines(figs),
        *mux_goal.lines(figs),
        "## Cells: DRC and LVS",
        "",
        "DRC is the kit's run_drc.py with --no_density (maximal deck), figures are violation counts; LVS the "
        "kit's run_lvs.py (deep mode). A tapless cell alone is not DRC-clean by design: with no tie it fires "
        "LU.a and LU.b (SG13G2 Layout Rules, 7.2 Latch-up Guidelines); it is checked between taps. Alone, a "
        "tapless cell is compared with its schematic with the well ports VNW and VPW made inner nets; in rows, "
        "its well ports join the rails that the taps tie.",
        "",
        *table(["cell", "DRC violations", "LVS"], check_rows),
        "",
        "## Compositions",
        "",
        "Every composition that plaxel.library writes, rows read back from its GDS. LVS flat: the layout's top "
        "cell flattened in a copy that keeps only its own labels, the schematic's cells flattened by the deck; "
        "hierarchical: the layout as drawn (run_lvs flatten=False), each cell's extracted subcircuit against "
        "its schematic with its well ports.",
        "",
        *table(["composition", "rows", "DRC violations", "LVS flat", "LVS hierarchical"], comp_rows),
        "",
    ]
    if picture is not None:
        png, dest = picture
        if dest is not None:
            text += [f"![the abutment array]({dest.name})", "",
                     f"The abutment array {dest.stem}, drawn with matplotlib from the GDS this run checked.", ""]
        else:
            text += [f"The picture of the abutment array is over 200 kB and is not linked: {png}.", ""]
    else:
        text += ["No composition of plaxel.library has more than one row: there is no abutment array to draw.", ""]
    text += block_lines or []
    return "\n".join(text) + "\n"


def failures(figs: dict, comps: dict[str, Composition], results: dict) -> list[str]:
    """Sign-off misses: DRC violations of a composition or a cell alone (beyond the expected tapless rules) and
    every LVS mismatch. The area target is a goal and is not among them."""
    out = []
    for job, res in results.items():
        if job.check == "lvs" and not res.match:
            out.append(job.label + " mismatch")
        elif job.check == "drc" and job.mode == "composition" and not res.clean:
            out.append(job.label + f" {res.count} violations")
        elif job.check == "drc" and job.mode == "alone" and unexpected_alone(job.top, res):
            out.append(job.label + f" fires {sorted(unexpected_alone(job.top, res))}")
    return out
