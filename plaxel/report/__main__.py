"""The sign-off report: one row per cell of plaxel.cells, one per composition of plaxel.library, the routed block.

    python -m plaxel.report [--out reports/signoff.md] [--run-dir build/runs/report] [--no-block]

It reads every cell's area and delays from the committed Liberty files and the kit's (first, so that a
missing cell stops it before any run), builds the cells and compositions, runs the kit's DRC and LVS on each
(in parallel, a progress line as each finishes), draws the abutment array, runs the routed block and its
simulation, writes the report and prints its summary table. Any step that cannot run stops the report with
exit 2 (nothing is written as a pass or a zero); exit 1 when a sign-off check failed; the area target is a
goal and changes no exit code.
"""
import argparse
import os
import subprocess
import sys
import time
from datetime import datetime, timezone
from pathlib import Path

from plaxel import BUILD, REPO, CheckError
from plaxel import cells, kit
from plaxel.report import picture, ratios, runs
from plaxel.report.block_section import block_lines
from plaxel.report.render import SUMMARY_HEAD, Provenance, failures, plain_table, render, summary_rows


def git(*args) -> str:
    return subprocess.run(["git", *args], cwd=REPO, capture_output=True, text=True).stdout.strip()


def commit() -> str:
    """HEAD, and whether the source differs from it (the report's own outputs in reports/ do not count)."""
    head = git("rev-parse", "--short=12", "HEAD") or "no commit"
    dirty = git("status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)reports")
    return head + (" with uncommitted changes" if dirty else "")


def file_state(path: Path) -> str:
    """A committed file's last commit, and whether the working tree changed it since."""
    rel = path.resolve().relative_to(REPO) if path.resolve().is_relative_to(REPO) else path
    last = git("log", "-1", "--format=%h", "--", str(rel))
    changed = git("status", "--porcelain", "--", str(rel))
    if not last:
        return f"{rel} (not committed)"
    return f"{rel} (last written at commit {last}" + (", changed in the working tree)" if changed else ")")


def command(argv: list[str]) -> str:
    """The command that wrote the report, as Markdown: `make` (with its step) when run under make."""
    cmd = "python -m plaxel.report" + "".join(f" {a}" for a in argv)
    return f"`make` (its report step `{cmd}`)" if os.environ.get("MAKELEVEL") else f"`{cmd}`"


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    ap = argparse.ArgumentParser(prog="python -m plaxel.report", description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=REPO / "reports" / "signoff.md")
    ap.add_argument("--run-dir", type=Path, default=BUILD / "runs" / "report")
    ap.add_argument("--no-block", action="store_true", help="leave the routed block out (the report says so)")
    args = ap.parse_args(argv)
    t0 = time.monotonic()
    block = bsim = None
    head = commit()          # the source this run reads, taken before the runs (a commit during them is not it)
    try:
        files = ratios.liberty_files()
        states = {c: file_state(p) for c, (p, _) in files.items()}
        figs = ratios.read_cells(ratios.read_libraries(files))
        print(f"report: areas and delays of {len(figs)} cells read from the Liberty files", flush=True)
        cell_gds, comps = runs.build(args.run_dir / "gds")
        jobs = runs.plan(cells.CELLS, comps)
        n = runs.workers()
        progress = runs.Progress(len(jobs) + (0 if args.no_block else 2))
        print(f"report: {len(cells.CELLS)} cells, {len(comps)} compositions ({', '.join(comps)}); "
              f"{len(jobs)} DRC and LVS runs, {n} at once, in {args.run_dir}", flush=True)
        results = runs.run_jobs(jobs, cell_gds, comps, args.run_dir, progress, n)
        arrays = sorted((c for c in comps.values() if len(c.rows) > 1), key=lambda c: -len(c.rows))
        pic = picture.place(arrays[0].gds, arrays[0].top, args.out.parent, args.run_dir) if arrays else None
        extra = []
        if not args.no_block:
            from plaxel.signoff import block as block_mod
            from plaxel.signoff.block_sim import run_block_sim
            name = block_mod.BLOCK_DIR.name
            print(f"report: block {name}: flow, DRC, LVS and STA started (minutes)", flush=True)
            t = time.monotonic()
            block = block_mod.run_block(args.run_dir / "block")
            progress.line(f"block {block.design}", "signed off" if block.signed_off else "NOT signed off",
                          time.monotonic() - t)
            t = time.monotonic()
            bsim = run_block_sim(block.run_dir, args.run_dir / "block_sim")
            progress.line(f"block {block.design} against ngspice", "agrees" if bsim.ok else "DISAGREES",
                          time.monotonic() - t)
            extra = block_lines(block, bsim)
        else:
            extra = ["The routed block was left out of this run (--no-block).", ""]
        prov = Provenance(command(argv), head, datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
                          kit.KIT, args.run_dir, states, {c: k.name for c, (_, k) in files.items()})
        text = render(prov, figs, comps, results, pic, extra)
        summary = plain_table(SUMMARY_HEAD, summary_rows(figs, comps, results))
    except CheckError as e:
        print(f"sign-off report could not be written: {e}", file=sys.stderr)
        return 2
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    if pic:
        picture.publish(*pic)
    failed = failures(figs, comps, results)
    if block is not None and not block.signed_off:
        failed.append("the routed block is not signed off")
    if bsim is not None and not bsim.ok:
        failed.append("the routed block's ngspice comparison failed (a path past 5 %, or a constant output or a "
                      "configuration bit off its rail)")
    print(f"\nwrote {args.out} in {time.monotonic() - t0:.0f} s"
          + (f"; picture {pic[1] or pic[0]}" + ("" if pic[1] else " (over 200 kB, not linked)") if pic else ""))
    print(f"\nSign-off summary ({args.out.name}; the area target is a goal, not a gate):")
    print(summary)
    if failed:
        print("sign-off misses:\n  " + "\n  ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
