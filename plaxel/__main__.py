"""The command line of plaxel: one entry for what a user runs.

    python -m plaxel grade LAB SOLUTION_DIR [SOLUTION_DIR ...] --out OUT_DIR [--workers N]
    python -m plaxel build [OUT_DIR]                 every cell's GDS and the compositions (plaxel.library)
    python -m plaxel characterize --out views ...    Liberty at both corners (plaxel.characterizer)
    python -m plaxel lef | verilog ...               the other views (plaxel.views.lef, plaxel.views.verilog)
    python -m plaxel drc | lvs | pex | xor | tie ...  one sign-off runner (plaxel.signoff.<step>)
    python -m plaxel latch-sta ...                   OpenSTA times a path through each latch cell
    python -m plaxel block [BLOCK_DIR]               place, route and sign off a block (plaxel.signoff.block)
    python -m plaxel gate-level [BLOCK_RUN_DIR]      the routed block against its behavioural model (Icarus)
    python -m plaxel report [--out reports/signoff.md]
    python -m plaxel qcrit [--netlist N] ...         critical charge of plx_cfgbit, reports/seu_plx_cfgbit.md
Each command other than grade passes its arguments on to the module named; `python -m plaxel CMD --help`
prints that module's usage.
"""
import argparse
import importlib
import sys
from pathlib import Path

COMMANDS = {
    "build": "plaxel.library",
    "characterize": "plaxel.characterizer.__main__",
    "lef": "plaxel.views.lef",
    "verilog": "plaxel.views.verilog",
    "drc": "plaxel.signoff.drc",
    "lvs": "plaxel.signoff.lvs",
    "pex": "plaxel.signoff.pex",
    "logic": "plaxel.signoff.logic",
    "latch-sta": "plaxel.signoff.latch_sta",
    "resim": "plaxel.signoff.resim",
    "xor": "plaxel.signoff.xor",
    "tie": "plaxel.signoff.tie",
    "block": "plaxel.signoff.block",
    "block-sim": "plaxel.signoff.block_sim",
    "gate-level": "plaxel.signoff.gate_level",
    "report": "plaxel.report.__main__",
    "qcrit": "plaxel.seu.qcrit",
}


def grade(argv) -> int:
    ap = argparse.ArgumentParser(prog="python -m plaxel grade",
                                 description="Grade solution folders of a lab; writes OUT_DIR/<solution>/report.md, "
                                             "scores.json, a PNG and the DRC marker database of each cell, and "
                                             "OUT_DIR/scores.csv for several solutions.")
    ap.add_argument("lab", help="the lab, e.g. lab1")
    ap.add_argument("solutions", nargs="+", type=Path, metavar="SOLUTION_DIR")
    ap.add_argument("--out", type=Path, required=True, metavar="OUT_DIR")
    ap.add_argument("--workers", type=int, default=None, help="parallel workers (default: os.cpu_count())")
    args = ap.parse_args(argv)
    from plaxel.grade.run import main as run
    return run(args.lab, args.solutions, args.out, args.workers)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    if not argv or argv[0] in ("-h", "--help") or (argv[0] != "grade" and argv[0] not in COMMANDS):
        print(__doc__.strip(), file=sys.stderr if argv and argv[0] not in ("-h", "--help") else sys.stdout)
        if argv and argv[0] not in ("-h", "--help"):
            print(f"\nunknown command {argv[0]!r}", file=sys.stderr)
            return 2
        return 0 if argv else 2
    if argv[0] == "grade":
        return grade(argv[1:])
    return importlib.import_module(COMMANDS[argv[0]]).main(argv[1:])


if __name__ == "__main__":
    sys.exit(main())
