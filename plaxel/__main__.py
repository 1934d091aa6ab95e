"""The command line of plaxel.

    python -m plaxel grade LAB SOLUTION_DIR [SOLUTION_DIR ...] --out OUT_DIR [--workers N]
"""
import argparse
import sys
from pathlib import Path


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m plaxel", description="Plaxel: cell library and graded labs.")
    sub = ap.add_subparsers(dest="command", required=True)
    g = sub.add_parser("grade", help="grade solution folders of a lab",
                       description="Grade solution folders of a lab; writes OUT_DIR/<solution>/report.md, "
                                   "scores.json, a PNG and the DRC marker database of each cell, and "
                                   "OUT_DIR/scores.csv for several solutions.")
    g.add_argument("lab", help="the lab, e.g. lab1")
    g.add_argument("solutions", nargs="+", type=Path, metavar="SOLUTION_DIR")
    g.add_argument("--out", type=Path, required=True, metavar="OUT_DIR")
    g.add_argument("--workers", type=int, default=None, help="parallel workers (default: os.cpu_count())")
    args = ap.parse_args(argv)
    if args.command == "grade":
        from plaxel.grade.run import main as grade
        return grade(args.lab, args.solutions, args.out, args.workers)
    return 2


if __name__ == "__main__":
    sys.exit(main())
