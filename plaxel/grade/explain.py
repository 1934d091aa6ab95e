"""Kit tool results turned into sentences for a student: LVS cross-reference, DRC rule descriptions."""
from __future__ import annotations

from pathlib import Path

MAX_LINES = 8


def _name(obj) -> str:
    return obj.expanded_name() if obj is not None else ""


def lvs_sentences(lvsdb: Path) -> list[str]:
    """What the kit LVS's cross-reference says differs: unmatched or mismatched nets, devices and pins, and nets
    matched under another name (a pin label on the wrong net). [] when it cannot be read."""
    import klayout.db as kdb
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except RuntimeError:
        return []
    xref = lvs.xref()
    if xref is None:
        return []
    ok = kdb.NetlistCrossReference.Match
    out = []
    for cp in xref.each_circuit_pair():
        if cp.first() is None or cp.second() is None:
            side = "layout" if cp.first() is not None else "schematic"
            out.append(f"Circuit {_name(cp.first() or cp.second())} exists only in the {side}.")
            continue
        for kind, pairs in (("device", xref.each_device_pair(cp)), ("net", xref.each_net_pair(cp)),
                            ("pin", xref.each_pin_pair(cp))):
            for pair in pairs:
                lay, sch = _name(pair.first()), _name(pair.second())
                if pair.first() is None:
                    out.append(f"The schematic's {kind} {sch} has no counterpart in the layout.")
                elif pair.second() is None:
                    out.append(f"The layout's {kind} {lay} has no counterpart in the schematic.")
                elif pair.status() != ok:
                    out.append(f"The layout's {kind} {lay} and the schematic's {sch} differ "
                               f"({str(pair.status()).split('.')[-1]}).")
                elif kind == "net" and not lay.startswith("$") and lay.upper() != sch.upper():
                    out.append(f"The layout's net labelled {lay} is wired as the schematic's net {sch}: "
                               f"a pin label sits on the wrong net, or the schematic names the wrong net.")
    seen, unique = set(), []
    for line in out:
        if line not in seen:
            seen.add(line)
            unique.append(line)
    if len(unique) > MAX_LINES:
        unique = unique[:MAX_LINES] + [f"... and {len(unique) - MAX_LINES} more differences."]
    return unique


def drc_descriptions(lyrdb: Path) -> dict[str, str]:
    """Rule name -> the deck's description of it (e.g. 'M1.b': 'Min. Metal1 space = 0.18'); {} if unreadable."""
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("")
    try:
        db.load(str(lyrdb))
    except RuntimeError:
        return {}
    out = {}
    for cat in db.each_category():
        stack = [cat]
        while stack:
            c = stack.pop()
            out[c.name().strip("'")] = (c.description or "").strip()
            stack.extend(c.each_sub_category())
    return out
