"""python -m plaxel.characterizer: characterize the library and write views/plaxel_<corner>.lib."""
import argparse
import sys
from pathlib import Path

from plaxel import CheckError
from plaxel.characterizer.run import default_workers, generate, netlists_for, summary
from plaxel.views.liberty import check_same


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m plaxel.characterizer", description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, required=True, help="folder for plaxel_<corner>.lib")
    ap.add_argument("--run", type=Path, default=None, help="run folder (default build/runs/liberty)")
    ap.add_argument("--gds", type=Path, default=None, help="folder with <cell>.gds (default: build them)")
    ap.add_argument("--compare", type=Path, default=None,
                    help="folder of committed Liberty files to compare with the ones written")
    ap.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH",
                    help="characterize these netlists (a schematic or an extracted one) instead of extracting "
                         "every cell; the Liberty files then hold these cells only")
    ap.add_argument("--workers", type=int, default=default_workers(),
                    help="parallel ngspice runs, one thread each (default: os.cpu_count())")
    args = ap.parse_args(argv)
    try:
        netlists = netlists_for(args.netlist, None, None) if args.netlist else None
        paths = generate(args.out, args.run, args.gds, netlists=netlists, workers=args.workers)
    except CheckError as exc:
        print(f"FAIL characterization: {exc}", file=sys.stderr)
        return 1
    for p in paths.values():
        print(f"wrote {p}")
    print(summary(paths))
    if args.compare:
        try:
            check_same(args.compare, args.out)
        except CheckError as exc:
            print(f"FAIL: {exc}", file=sys.stderr)
            return 1
        print(f"Liberty in {args.compare} agrees with the regenerated files (1 % or 0.5 ps)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
