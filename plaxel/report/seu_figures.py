"""A storage cell's least critical charge beside the kit latch's, read from its SEU report.

reports/seu_<cell>.md is written by the charge-injection bench (plaxel.seu.qcrit); its table "Against the
kit's nearest storage cell" holds one row per corner: our least Qcrit (with its case), the kit latch's figure
and their ratio. A missing report, a missing corner, an unparsed row or a ratio that is not ours over the
kit's raises CheckError.
"""
from __future__ import annotations

import re
from pathlib import Path

from plaxel import REPO, CheckError
from plaxel.corners import CORNERS

REPORTS = REPO / "reports"
HEADING = "## Against the kit's nearest storage cell"
_NUM = r"[0-9]+(?:\.[0-9]+)?"
ROW = re.compile(rf"^\|\s*(?P<corner>[A-Za-z0-9_]+)\s*\|\s*(?P<ours>{_NUM})\s*\((?P<case>[^)]*)\)\s*\|"
                 rf"\s*(?P<kit>{_NUM})\s*\|\s*(?P<ratio>{_NUM})\s*\|\s*(?P<goal>met|missed)\s*\|\s*$")
RATIO_TOL = 0.0015          # the report prints three decimals


def report_path(cell: str, folder: Path = REPORTS) -> Path:
    return Path(folder) / f"seu_{cell}.md"


def read(cell: str, folder: Path = REPORTS) -> dict[str, tuple[float, float]]:
    """{corner name: (our least Qcrit fC, the kit latch's fC)} for every corner of plaxel.corners."""
    path = report_path(cell, folder)
    if not path.is_file():
        raise CheckError(f"{cell}: its SEU report {path} is missing (python -m plaxel.seu.qcrit writes it)")
    text = path.read_text()
    if HEADING not in text:
        raise CheckError(f"{path}: no section '{HEADING[3:]}'")
    lines = text.split(HEADING, 1)[1].split("\n## ", 1)[0].splitlines()
    start = next((k for k, ln in enumerate(lines) if ln.startswith("| corner")), None)
    if start is None:
        raise CheckError(f"{path}: '{HEADING[3:]}' has no table (a '| corner' header)")
    rows = []                                         # the first table of the section: its rows after the header
    for ln in lines[start + 1:]:
        if not ln.startswith("|"):
            break
        if not ln.startswith("|---"):
            rows.append(ln)
    out = {}
    for ln in rows:
        m = ROW.match(ln)
        if m is None:
            raise CheckError(f"{path}: a row of '{HEADING[3:]}' does not parse: {ln!r}")
        ours, kit, ratio = (float(m.group(k)) for k in ("ours", "kit", "ratio"))
        if kit <= 0 or abs(ours / kit - ratio) > RATIO_TOL:
            raise CheckError(f"{path}: ratio {ratio} is not {ours} / {kit} at {m.group('corner')}")
        out[m.group("corner")] = (ours, kit)
    want = {c.name for c in CORNERS.values()}
    if set(out) != want:
        raise CheckError(f"{path}: corners {sorted(out)}, expected {sorted(want)}")
    return out
