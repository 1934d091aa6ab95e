"""The rule table is generated from the kit's DRC deck: regenerating it gives the committed table."""
import subprocess
import sys

import pytest

from plaxel import CheckError, REPO
from plaxel.kit import KitNotFound
from plaxel.rules import RULES, TABLE, Rules, load
from plaxel.rules import extract


def test_committed_table_equals_regenerated():
    assert TABLE.read_text() == extract.render(extract.table()), \
        "plaxel/rules/sg13g2.tsv differs from the kit's deck: run `make rules`"


def test_cli_writes_the_same_table(tmp_path):
    out = tmp_path / "rules.tsv"
    subprocess.run([sys.executable, "-m", "plaxel.rules.extract", "--out", str(out)], cwd=REPO, check=True)
    assert out.read_text() == TABLE.read_text()


def test_one_changed_value_is_a_difference(tmp_path):
    rows = TABLE.read_text().splitlines()
    i = next(k for k, r in enumerate(rows) if r.startswith("M1.b\t"))
    rows[i] = rows[i].replace("\t0.18\t", "\t0.175\t")
    assert "\n".join(rows) + "\n" != extract.render(extract.table())


def test_unknown_kit_is_a_clear_error():
    with pytest.raises(KitNotFound, match="nokit"):
        extract.table("nokit")
    r = subprocess.run([sys.executable, "-m", "plaxel.rules.extract", "--kit", "nokit", "--out", "/dev/null"],
                       cwd=REPO, capture_output=True, text=True)
    assert r.returncode != 0 and "nokit" in r.stderr and "not installed" in r.stderr


def test_missing_table_and_missing_rule_fail(tmp_path):
    with pytest.raises(CheckError):
        load(tmp_path / "absent.tsv")
    with pytest.raises(CheckError, match="M1.zz"):
        RULES["M1.zz"]


@pytest.mark.parametrize("name, value, source", [
    ("Act.b", 0.21, "json"),              # main deck, from the JSON
    ("Act.c", 0.23, "json+maximal"),      # stated in the maximal deck too
    ("M1.b", 0.18, "json"),
    ("pSD.i", 0.30, "json+maximal"),
    ("LU.a", 20.0, "json+maximal"),
    ("NW.c", 0.31, "json+maximal"),
])
def test_values_and_sources(name, value, source):
    rows = {r[0]: r for r in extract.table()}
    assert rows[name][1] == pytest.approx(value) and rows[name][4] == source


@pytest.mark.parametrize("kind, json_v, deck_v, kept", [
    ("Min.", 0.30, 0.40, 0.40), ("Min.", 0.40, 0.30, 0.40),      # a minimum keeps the larger
    ("Max.", 20.0, 10.0, 10.0), ("Max.", 10.0, 20.0, 10.0),      # a maximum keeps the smaller
])
def test_conflict_keeps_the_stricter_value(monkeypatch, kind, json_v, deck_v, kept):
    monkeypatch.setattr(extract, "json_rules", lambda kit: {"X.a": json_v})
    monkeypatch.setattr(extract, "maximal_rules", lambda kit: {"X.a": (deck_v, f"{kind} something = {deck_v}")})
    monkeypatch.setattr(extract, "deck_descriptions", lambda kit: {})
    (row,) = extract.table()
    assert row[1] == kept and row[4] == "json+maximal(stricter)"


def test_garbled_maximal_deck_fails(monkeypatch, tmp_path):
    deck = tmp_path / "klayout" / "tech" / "drc" / "rule_decks"
    deck.mkdir(parents=True)
    (deck / "sg13g2_maximal.drc").write_text("garbage without any rule output\n")
    monkeypatch.setattr(extract, "tech", lambda kit: tmp_path)
    with pytest.raises(CheckError, match="no rule values"):
        extract.maximal_rules("ihp-sg13g2")


def test_rules_lazy_load_from_table(tmp_path):
    t = tmp_path / "r.tsv"
    t.write_text(extract.HEADER + "\nAct.a\t0.15\tum\tmin\tjson\tx\n")
    assert load(t) == {"Act.a": 0.15}
    assert isinstance(RULES, Rules) and RULES["grid"] == 0.005
