"""Yosys reading Liberty files (`read_liberty -lib`): every cell becomes a blackbox module with the Liberty's
signal pins and directions.

One Yosys run per set of files (one corner: a cell is defined once in it). The run reads each file with
`read_liberty -lib`, optionally a structural netlist checked against those cells (`hierarchy -check -top`),
and writes the design as JSON. The check fails (CheckError) on a missing yosys or file, a non-zero exit, an
ERROR or Warning line, an `Imported N cell types` line whose N is not the file's count of cells (as
plaxel.views.liberty reads it), a cell defined twice, or a module whose ports or directions differ from its
Liberty pins (pg_pins are not ports).
"""
from __future__ import annotations

import json
import re
from pathlib import Path

from plaxel import CheckError
from plaxel import kit
from plaxel.views import liberty as lib_mod

TIMEOUT_S = 120          # safety net against a hung run; not a pass/fail limit


def liberty_pins(paths: list[Path]) -> tuple[dict[str, dict[str, str]], list[int]]:
    """{cell: {pin: direction}} over the files, and each file's cell count; CheckError on a cell twice."""
    cells: dict[str, dict[str, str]] = {}
    counts = []
    for p in paths:
        lib = lib_mod.read(p)
        found = lib.sub("cell")
        counts.append(len(found))
        for c in found:
            if c.name in cells:
                raise CheckError(f"cell {c.name} is defined in two of the files read together ({Path(p).name})")
            cells[c.name] = {pin.name: pin.simple("direction", required=True) for pin in c.sub("pin")}
    return cells, counts


def script(paths: list[Path], out_json: Path, netlist: Path | None, top: str | None) -> str:
    lines = [f"read_liberty -lib {Path(p).resolve()}" for p in paths]
    if netlist is not None:
        lines += [f"read_verilog {Path(netlist).resolve()}", f"hierarchy -check -top {top}"]
    lines.append(f"write_json {out_json}")
    return "\n".join(lines) + "\n"


def read_liberty_files(paths: list[Path], run_dir: Path, netlist: Path | None = None,
                       top: str | None = None) -> dict[str, dict[str, str]]:
    """Yosys reads the files (and the netlist); returns {cell: {port: direction}} as Yosys holds them."""
    paths = [Path(p) for p in paths]
    if not paths:
        raise CheckError("no Liberty file for Yosys to read")
    for p in paths:
        if not p.is_file():
            raise CheckError(f"Liberty file not found: {p}")
    if netlist is not None and (not Path(netlist).is_file() or not top):
        raise CheckError(f"netlist not found or no top module: {netlist}")
    want, counts = liberty_pins(paths)
    exe = kit.tool("yosys")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    out_json = run_dir / "design.json"
    out_json.unlink(missing_ok=True)
    ys = run_dir / "read_liberty.ys"
    ys.write_text(script(paths, out_json, netlist, top))
    rc, log = kit.run([exe, "-s", ys.name], run_dir, run_dir / "yosys.log", "Yosys reading Liberty", TIMEOUT_S)
    bad = [l.strip() for l in log.splitlines() if re.match(r"\s*(ERROR|Warning)\b", l, re.I)]
    if rc != 0 or bad:
        what = "the Liberty files and the netlist" if netlist is not None else "the Liberty files"
        raise CheckError(f"Yosys did not read {what} cleanly (exit {rc}): "
                         + "; ".join(bad or log.strip().splitlines()[-3:]) + f" ({run_dir / 'yosys.log'})")
    imported = [int(n) for n in re.findall(r"^Imported (\d+) cell types from liberty file\.", log, re.M)]
    if imported != counts:
        raise CheckError(f"Yosys imported {imported} cell types from the files, which hold {counts}")
    if not out_json.is_file():
        raise CheckError(f"Yosys wrote no {out_json.name}")
    try:
        modules = json.loads(out_json.read_text())["modules"]
    except (ValueError, KeyError) as e:
        raise CheckError(f"Yosys JSON not readable: {e}") from None
    got = {}
    for cell, pins in want.items():
        m = modules.get(cell)
        if m is None or "blackbox" not in m.get("attributes", {}):
            raise CheckError(f"Yosys holds no blackbox module {cell}")
        got[cell] = {p: v.get("direction") for p, v in m.get("ports", {}).items()}
        if got[cell] != pins:
            raise CheckError(f"Yosys module {cell} has ports {got[cell]}, the Liberty pins {pins}")
    return got
