"""Generate the rule table from the kit's KLayout DRC deck; never typed in.

Sources, as run_drc.py applies them:
- the JSON rule files (the pcell library's sg13g2_tech_mod.json, then the deck's sg13g2_tech_default.json,
  which wins where both hold a rule), read by the main deck's rule files;
- the values stated in the maximal deck's output descriptions ("... = 0.23"), which run_drc.py also runs.
Where both give a rule a value, the stricter one is kept: the larger for a minimum, the smaller for a maximum.

    python -m plaxel.rules.extract [--kit ihp-sg13g2] [--out plaxel/rules/sg13g2.tsv]
"""
import argparse
import json
import re
import sys
from pathlib import Path

from plaxel import CheckError
from plaxel.kit import KIT, tech

HEADER = "rule\tvalue\tunit\tkind\tsource\tdescription"
OUT = Path(__file__).with_name("sg13g2.tsv")

_MAXIMAL = re.compile(r'output\(\s*"([A-Za-z0-9_.]+)"\s*,\s*"(.*?)"\s*\)', re.S)
_DECK = re.compile(r"output\(\s*'([A-Za-z0-9_.]+)'\s*,\s*\"(.*?)\"\s*\)", re.S)
_VALUE = re.compile(r"=\s*(-?[0-9]+(?:\.[0-9]+)?)\s*$")


def _deck_dir(kit: str) -> Path:
    return tech(kit) / "klayout" / "tech" / "drc"


def _kind(desc: str) -> str:
    m = re.search(r"\b(Min|Max)\b", desc)
    return m.group(1).lower() if m else "other"


def _unit(desc: str) -> str:
    return "um2" if re.search(r"[µμu]m²|\barea\b", desc) else "um"


def _clean(desc: str) -> str:
    desc = re.sub(r"\s+", " ", desc).strip()
    desc = re.sub(r"#\{[a-z0-9_]+\}", "<value>", desc)
    return desc.replace("\t", " ")


def json_rules(kit: str) -> dict:
    """Rule name (Act.b) -> value, merged as the deck merges: the default file wins."""
    drc = _deck_dir(kit)
    files = [tech(kit) / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json",
             drc / "rule_decks" / "sg13g2_tech_default.json"]
    merged = {}
    for f in files:
        if not f.is_file():
            raise CheckError(f"rule file missing: {f}")
        try:
            rules = json.loads(f.read_text())["drc_rules"]
        except (ValueError, KeyError) as e:
            raise CheckError(f"cannot read drc_rules from {f}: {e}") from e
        merged.update(rules)
    out = {}
    for key, value in merged.items():
        if key == "grid":
            out["grid"] = float(value)
        elif isinstance(value, (int, float)):
            out[key.replace("_", ".", 1)] = float(value)
    return out


def deck_descriptions(kit: str) -> dict:
    """Rule name -> description from the main deck's rule files (values there come from the JSON)."""
    out = {}
    for f in sorted((_deck_dir(kit) / "rule_decks").glob("*/*.drc")):
        for name, desc in _DECK.findall(f.read_text(encoding="utf-8")):
            out.setdefault(name, _clean(desc))
    return out


def maximal_rules(kit: str) -> dict:
    """Rule name -> (value, description) stated in the maximal deck."""
    f = _deck_dir(kit) / "rule_decks" / "sg13g2_maximal.drc"
    if not f.is_file():
        raise CheckError(f"maximal deck missing: {f}")
    out = {}
    for name, desc in _MAXIMAL.findall(f.read_text(encoding="utf-8")):
        m = _VALUE.search(desc)
        if m:
            value = float(m.group(1))
            if name in out and out[name][0] != value:
                raise CheckError(f"maximal deck states two values for {name}")
            out[name] = (value, _clean(desc))
    if not out:
        raise CheckError(f"no rule values parsed from {f}")
    return out


def table(kit: str = KIT) -> list[tuple]:
    """Rows (rule, value, unit, kind, source, description), sorted by rule name."""
    js = json_rules(kit)
    mx = maximal_rules(kit)
    descs = deck_descriptions(kit)
    rows = []
    for name in sorted(set(js) | set(mx)):
        desc = mx[name][1] if name in mx else descs.get(name, "")
        kind = _kind(desc) if desc else "other"
        if name in js and name in mx:
            a, b = js[name], mx[name][0]
            value = {"min": max(a, b), "max": min(a, b)}.get(kind, b)
            source = "json+maximal" if a == b else "json+maximal(stricter)"
        elif name in js:
            value, source = js[name], "json"
        else:
            value, source = mx[name][0], "maximal"
        if name == "grid":
            desc, kind = "Manufacturing grid", "other"
        rows.append((name, value, _unit(desc), kind, source, desc))
    return rows


def render(rows) -> str:
    lines = [HEADER] + ["\t".join([r[0], f"{r[1]:g}", *r[2:]]) for r in rows]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--kit", default=KIT)
    ap.add_argument("--out", type=Path, default=OUT)
    args = ap.parse_args(argv)
    try:
        text = render(table(args.kit))
    except CheckError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    args.out.write_text(text)
    print(f"wrote {args.out} ({text.count(chr(10)) - 1} rules)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
