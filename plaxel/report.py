"""The sign-off report: reports/signoff.md, one row per cell, written by `make`.

    python -m plaxel.report [--out reports/signoff.md] [--run-dir build/runs/report]

It builds the cells, runs the kit's DRC and LVS on each cell and composition, reads the inverter's
delays from the committed Liberty files, runs the routed block, and compares area and delay with the
kit's nearest cell. Any step that cannot run stops the report (nothing is written as a pass or a zero).
"""
import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

from plaxel import BUILD, REPO, CheckError
from plaxel import kit, library
from plaxel.corners import SLOW, TYP
from plaxel.signoff.drc import run_drc
from plaxel.signoff.lvs import run_lvs
from plaxel.views import liberty as lib

# The delay point of the report: an index point of both the kit's and the Plaxel tables (ns, pF).
SLEW_NS = 0.0966
LOAD_PF = 0.0234
# The kit's nearest cell to each Plaxel cell (None: the kit has no such cell; its cells are tapped).
NEAREST = {"plx_inv_1": "sg13g2_inv_1", "plx_fill_1": "sg13g2_fill_1", "plx_tap": None}

# (check, layout top, gds stem, cdl, options): what each cell is signed off in.
DRC_RUNS = ["plx_tap", "plx_fill_1", "plx_inv_1", "plx_row_inv", "plx_array"]
LVS_RUNS = {  # top -> (cdl, well_nets)
    "plx_inv_1": ("schematic", True),
    "plx_row_inv": ("composition", False),
    "plx_array": ("composition", False),
}
# The rules a tapless cell alone is expected to fire (no tie: SG13G2 Layout Rules 7.2).
TAPLESS_ALONE = {"LU.a", "LU.b"}


def commit() -> str:
    def git(*args):
        return subprocess.run(["git", *args], cwd=REPO, capture_output=True, text=True).stdout.strip()
    head = git("rev-parse", "--short=12", "HEAD") or "no commit"
    dirty = git("status", "--porcelain", "--untracked-files=no")
    return head + (" with uncommitted changes" if dirty else "")


def delays(corner) -> dict:
    """Inverter and kit inv_1 cell_rise / cell_fall (ns) at the report point, from the Liberty tables."""
    ours = lib.read(REPO / "views" / f"plaxel_{corner.name}.lib")
    kits = lib.read(lib.kit_liberty(corner))
    out = {}
    for name, cell, pin, rel in (("plx", "plx_inv_1", "Y", "A"), ("kit", NEAREST["plx_inv_1"], "Y", "A")):
        src = ours if name == "plx" else kits
        for table in ("cell_rise", "cell_fall"):
            out[name, table] = lib.timing_table(src, cell, pin, rel, table).lookup(SLEW_NS, LOAD_PF)
    return out


def areas() -> dict:
    """Cell area (um2) from the Plaxel and the kit Liberty files (both read from their cells' boundary)."""
    ours = lib.read(REPO / "views" / f"plaxel_{TYP.name}.lib")
    kits = lib.read(lib.kit_liberty(TYP))
    out = {}
    for cell, near in NEAREST.items():
        out[cell] = ours.one("cell", cell).number("area")
        if near:
            out[near] = kits.one("cell", near).number("area")
    return out


def signoff(run_dir: Path) -> dict:
    gds = run_dir / "gds"
    library.build(gds)
    comps = library.compose(gds)
    jobs = {}
    with ThreadPoolExecutor(max_workers=8) as pool:
        for top in DRC_RUNS:
            jobs["drc", top] = pool.submit(run_drc, gds / f"{top}.gds", top, run_dir / "drc" / top)
        for top, (kind, wells) in LVS_RUNS.items():
            cdl = REPO / "schematics" / f"{top}.cdl" if kind == "schematic" else comps[top][1]
            jobs["lvs", top] = pool.submit(run_lvs, gds / f"{top}.gds", cdl, top, run_dir / "lvs" / top,
                                           well_nets=wells, flatten=kind != "schematic")
        results = {k: f.result() for k, f in jobs.items()}
    return results


def _drc_cell(res: dict, top: str) -> str:
    r = res["drc", top]
    return f"{r.count}" + ("" if r.clean else " (" + ", ".join(f"{k} {v}" for k, v in sorted(r.by_rule.items())) + ")")


def render(res: dict, block, d: dict, a: dict, made: str, bsim=None) -> str:
    inv_alone = res["drc", "plx_inv_1"]
    unexpected = set(inv_alone.by_rule) - TAPLESS_ALONE
    if unexpected:
        raise CheckError(f"plx_inv_1 alone fires rules other than the tapless ones: {sorted(unexpected)}")
    lvs = {t: ("match" if res["lvs", t].match else "MISMATCH") for t in LVS_RUNS}

    def ps(v):
        return f"{v * 1000:.1f}"

    def ratio(x, y):
        return f"{x / y:.3f}"

    rows = []
    for cell in ("plx_inv_1", "plx_tap", "plx_fill_1"):
        near = NEAREST[cell]
        if cell == "plx_inv_1":
            drc = f"{_drc_cell(res, 'plx_row_inv')} between taps; alone {_drc_cell(res, 'plx_inv_1')}, expected"
            lv = f"{lvs['plx_inv_1']} alone; {lvs['plx_row_inv']} between taps; {lvs['plx_array']} in the array"
            typ = f"{ps(d[TYP]['plx', 'cell_rise'])} / {ps(d[TYP]['plx', 'cell_fall'])}"
            slow = f"{ps(d[SLOW]['plx', 'cell_rise'])} / {ps(d[SLOW]['plx', 'cell_fall'])}"
            kit_d = (f"{ratio(d[TYP]['plx', 'cell_rise'], d[TYP]['kit', 'cell_rise'])} / "
                     f"{ratio(d[TYP]['plx', 'cell_fall'], d[TYP]['kit', 'cell_fall'])} typ; "
                     f"{ratio(d[SLOW]['plx', 'cell_rise'], d[SLOW]['kit', 'cell_rise'])} / "
                     f"{ratio(d[SLOW]['plx', 'cell_fall'], d[SLOW]['kit', 'cell_fall'])} slow")
        else:
            drc = f"{_drc_cell(res, cell)} alone"
            lv = f"no devices: {lvs['plx_array']} in the array" + (
                f", {lvs['plx_row_inv']} between-taps row" if cell == "plx_tap" else "")
            typ = slow = kit_d = "no logic"
        kit_a = f"{near} {a[near]:.4f} um2, ratio {ratio(a[cell], a[near])}" if near else "none (the kit's cells are tapped)"
        rows.append(f"| {cell} | {a[cell]:.4f} | {drc} | {lv} | {typ} | {slow} | {kit_a} | {kit_d} |")

    comp = [f"| {t} | {_drc_cell(res, t)} | {lvs[t]} |" for t in ("plx_row_inv", "plx_array")]
    text = [
        "# Plaxel sign-off report",
        "",
        f"Written by `{made}` at commit {commit()} on "
        f"{datetime.now(timezone.utc).strftime('%Y-%m-%d %H:%M UTC')}; kit {kit.KIT}.",
        "DRC is the kit's run_drc.py with --no_density (maximal deck); LVS the kit's run_lvs.py (deep mode).",
        f"Delays are the Liberty tables' cell_rise / cell_fall of A to Y at an input slew of {SLEW_NS} ns and a "
        f"load of {LOAD_PF} pF, an index point of both the Plaxel and the kit tables; the kit's figures are "
        "read from its own Liberty files at the same corner. A ratio below 1 means smaller or faster than the kit.",
        "",
        "## Cells",
        "",
        "| cell | area (um2) | DRC errors | LVS | delay typ, rise / fall (ps) | delay slow, rise / fall (ps) "
        "| kit's nearest cell: area | delay ratio to it, rise / fall |",
        "|---|---|---|---|---|---|---|---|",
        *rows,
        "",
        "A tapless cell alone is not DRC-clean by design: with no tie it fires LU.a and LU.b (SG13G2 Layout "
        "Rules, 7.2 Latch-up Guidelines); it is checked between taps. The inverter alone is compared with its "
        "schematic with the transistor bulks on inner well nets; in rows, bulks are on the rails.",
        "",
        "## Compositions",
        "",
        "| composition | DRC errors | LVS |",
        "|---|---|---|",
        *comp,
        "",
        "LVS compares each composition flat: the layout's top cell is flattened in a copy that keeps only its own "
        "labels, and the deck flattens the schematic's cells, so a port-order error in a cell's .subckt line "
        "still miswires the row. (Hierarchically, a tapless cell's wells become extra pins of its extracted "
        "subcircuit.)",
        "",
    ]
    if block is not None:
        text += [
            "## Routed block (plx_chain)",
            "",
            "| figure | value |",
            "|---|---|",
            "| instances | " + ", ".join(f"{m} {n}" for m, n in sorted(block.instances.items())) + " |",
            f"| die / core area (um2) | {block.die_area_um2:.2f} / {block.core_area_um2:.2f} |",
            f"| farthest cell from a tap in its row (um) | {block.tap_reach_um:.2f} (limit {block.lu_limit_um:g}) |",
            f"| DRC errors | {block.drc.count} |",
            f"| LVS | {'match' if block.lvs.match else 'MISMATCH'} |",
            *[f"| {name}: worst setup slack / worst delay (ns) | {t.worst_setup_slack:.4f} / {t.worst_delay:.4f} |"
              for name, t in block.timing.items()],
            "",
        ]
    if bsim is not None:
        worst = {f.what: f for f in bsim.worst}
        text += [
            "The block's delays were compared with ngspice (plaxel.signoff.block_sim): every chain, both input "
            "edges, both corners, extracted inverters and the SPEF's wire RC, limit 5 % of the OpenSTA figure.",
            "",
            "| compared | OpenSTA (ns) | ngspice (ns) |",
            "|---|---|---|",
            *[f"| {w} | {f.sta:.4f} | {f.simulated:.4f} |" for w, f in sorted(worst.items())],
            f"| largest difference over {len(bsim.paths)} path edges, as a share of the limit | "
            f"{max(f.excess for f in bsim.figures):.2f} | |",
            "",
        ]
    return "\n".join(text) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=REPO / "reports" / "signoff.md")
    ap.add_argument("--run-dir", type=Path, default=BUILD / "runs" / "report")
    ap.add_argument("--no-block", action="store_true", help="leave the routed block out (the report says so)")
    args = ap.parse_args(argv)
    try:
        res = signoff(args.run_dir)
        d = {c: delays(c) for c in (TYP, SLOW)}
        a = areas()
        block = bsim = None
        if not args.no_block:
            from plaxel.signoff.block import run_block
            from plaxel.signoff.block_sim import run_block_sim
            block = run_block()
            bsim = run_block_sim(block.run_dir)
        made = "make" if not args.no_block else "python -m plaxel.report --no-block"
        text = render(res, block, d, a, made, bsim)
        if block is None:
            text += "\nThe routed block was left out of this run (--no-block).\n"
    except CheckError as e:
        print(f"sign-off report could not be written: {e}", file=sys.stderr)
        return 2
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"wrote {args.out}")
    failed = [k for k, r in res.items() if (k[0] == "lvs" and not r.match)
              or (k[0] == "drc" and k[1] != "plx_inv_1" and not r.clean)]
    if block is not None and not block.signed_off:
        failed.append(("block", "plx_chain"))
    if bsim is not None and not bsim.ok:
        failed.append(("block_sim", "plx_chain"))
    if failed:
        print(f"sign-off misses: {failed}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
