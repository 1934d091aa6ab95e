"""The kit's KLayout DRC (run_drc.py, maximal deck, --no_density) on one GDS, read back from its report.

    python -m plaxel.signoff.drc GDS TOP RUN_DIR     prints the count and the per-rule table;
                                                     exit 0 clean, 1 violations, 2 the check could not decide

The count is the number of <item> entries of the merged report RUN_DIR/<gds stem>_<top>_full.lyrdb (the report
lists every rule that ran as a category, so categories are not counted). The kit script's exit code (1 on any
violation, 0 when clean) must agree with that count. Anything else raises CheckError: a missing GDS or tool, a
crash or time-out, a missing, empty or unparsable report, an item of no known rule, or a disagreement.
"""
from __future__ import annotations

import sys
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from plaxel import CheckError
from plaxel import kit

# Safety net against a hung run (a check that cannot finish fails); not a pass/fail limit.
TIMEOUT_S = 900


@dataclass
class DrcItem:
    rule: str
    cell: str
    where: str          # the report's geometry text (edge pair or polygon, in um)


@dataclass
class DrcResult:
    count: int
    by_rule: dict[str, int]
    report: Path
    items: list[DrcItem] = field(default_factory=list)

    @property
    def clean(self) -> bool:
        return self.count == 0

    def table(self) -> str:
        lines = [f"DRC violations: {self.count}  ({self.report})"]
        for rule, n in sorted(self.by_rule.items()):
            lines.append(f"  {rule:<24} {n}")
        return "\n".join(lines)


def deck() -> Path:
    return kit.tech() / "klayout" / "tech" / "drc" / "run_drc.py"


def report_path(gds: Path, top: str, run_dir: Path) -> Path:
    """Where run_drc.py writes its merged report (layout stem, top cell)."""
    return Path(run_dir) / f"{Path(gds).stem}_{top}_full.lyrdb"


def _category_names(categories: ET.Element, prefix: str = "") -> set[str]:
    names = set()
    for cat in categories.findall("category"):
        name = (cat.findtext("name") or "").strip()
        if not name:
            raise CheckError("DRC report has a category without a name")
        full = f"{prefix}{name}"
        names.add(full)
        sub = cat.find("categories")
        if sub is not None:
            names |= _category_names(sub, full + ".")
    return names


def parse_lyrdb(path: Path, top: str | None = None) -> tuple[dict[str, int], list[DrcItem]]:
    """Violations per rule and the items of a KLayout report database; CheckError on anything unreadable."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"DRC report missing: {path}")
    if path.stat().st_size == 0:
        raise CheckError(f"DRC report is empty: {path}")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise CheckError(f"DRC report cannot be parsed ({e}): {path}") from e
    if root.tag != "report-database":
        raise CheckError(f"DRC report has root <{root.tag}>, not <report-database>: {path}")
    sections = {tag: root.find(tag) for tag in ("categories", "cells", "items")}
    missing = [tag for tag, el in sections.items() if el is None]
    if missing:
        raise CheckError(f"DRC report lacks section(s) {missing}: {path}")
    if top is not None and (root.findtext("top-cell") or "").strip() != top:
        raise CheckError(f"DRC report is for top cell {root.findtext('top-cell')!r}, not {top!r}: {path}")
    rules = _category_names(sections["categories"])
    if not rules:
        raise CheckError(f"DRC report lists no rules (the deck did not run): {path}")
    items = []
    for el in sections["items"]:
        if el.tag != "item":
            raise CheckError(f"DRC report has <{el.tag}> among its items: {path}")
        rule = (el.findtext("category") or "").strip().strip("'")
        if not rule:
            raise CheckError(f"DRC report has an item without a rule: {path}")
        if rule not in rules:
            raise CheckError(f"DRC report has an item of rule {rule!r} that it does not list: {path}")
        values = el.find("values")
        where = " ".join((v.text or "").strip() for v in values) if values is not None else ""
        items.append(DrcItem(rule, (el.findtext("cell") or "").strip(), where))
    return dict(Counter(i.rule for i in items)), items


def run_drc(gds: Path, top: str, run_dir: Path, timeout: float = TIMEOUT_S, threads: int = 1) -> DrcResult:
    """Run the kit's DRC (--no_density) on top in gds, in run_dir; violations counted from the merged report.

    threads: KLayout threads of the deck (run_drc.py passes its --density_thr to the deck as its thread count;
    unset, it takes every core). One by default: the deck in deep mode crashed (signal 11 in KLayout 0.30.8's
    worker threads) on the routed block at 5 threads, and parallel work runs several decks at once instead."""
    gds = Path(gds).resolve()
    run_dir = Path(run_dir).resolve()
    if not gds.is_file():
        raise CheckError(f"DRC input GDS missing: {gds}")
    exe = kit.python_exe()
    kit.tool("klayout")                       # run_drc.py calls the klayout binary
    script = deck()
    if not script.is_file():
        raise CheckError(f"kit DRC script missing: {script}")
    run_dir.mkdir(parents=True, exist_ok=True)
    report = report_path(gds, top, run_dir)
    for old in list(run_dir.glob("*.lyrdb")) + list(run_dir.glob("*.log")):
        old.unlink()                          # a report left by an earlier run is never read
    cmd = [exe, str(script), f"--path={gds}", f"--topcell={top}", "--no_density", f"--run_dir={run_dir}"]
    cmd.append(f"--density_thr={max(1, int(threads))}")
    out = run_dir / "run_drc.out"
    rc, _ = kit.run(cmd, run_dir, out, f"DRC of {top}", timeout, env=kit.kit_env())
    if rc not in (0, 1):
        raise CheckError(f"DRC of {top} crashed with exit code {rc} (log {out})")
    if not report.is_file():
        raise CheckError(f"DRC of {top} wrote no report {report.name} (exit {rc}, log {out})")
    by_rule, items = parse_lyrdb(report, top)
    count = len(items)
    if rc == 1 and count == 0:
        raise CheckError(f"DRC of {top} exited 1 but its report has no violation (log {out})")
    if rc == 0 and count > 0:
        raise CheckError(f"DRC of {top} exited 0 but its report has {count} violation(s) (log {out})")
    return DrcResult(count, by_rule, report, items)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python -m plaxel.signoff.drc GDS TOP RUN_DIR", file=sys.stderr)
        return 2
    try:
        res = run_drc(Path(argv[0]), argv[1], Path(argv[2]))
    except CheckError as e:
        print(f"DRC could not decide: {e}", file=sys.stderr)
        return 2
    print(res.table())
    return 0 if res.clean else 1


if __name__ == "__main__":
    sys.exit(main())
