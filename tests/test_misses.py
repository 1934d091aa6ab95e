"""MISSES.md is the one list of what the course specification asks for and is not built or met yet.

Each item of the specification below has a test of whether it is built; an item must be built or
listed in MISSES.md, never both and never neither. The items were typed from the course specification.
"""
import re


import pytest

from plaxel import REPO, CheckError
from plaxel.cells import CELLS
from plaxel.corners import SLOW, TYP

MISSES = REPO / "MISSES.md"


def _cell(pattern):
    return lambda: any(re.fullmatch(pattern, name) for name in CELLS)


def _file(path):
    return lambda: (REPO / path).exists()


def _lib_has(word):
    return lambda: any(word in p.read_text() for p in (REPO / "views").glob("*.lib"))


def _lab(n):
    return lambda: (REPO / "plaxel" / "labs" / f"lab{n}" / "grader.py").is_file()


# id -> whether it is built. Cell names follow the library's naming (plx_<function>_<drive>).
SPEC = {
    "cell:inverter": _cell(r"plx_inv_\d+"),
    "cell:buffer": _cell(r"plx_buf_\d+"),
    "cell:tie": _cell(r"plx_tie(hi|lo)?"),
    "cell:tap": _cell(r"plx_tap"),
    "cell:fill": _cell(r"plx_fill_\d+"),
    "cell:config_bit": _cell(r"plx_cfgbit"),
    "cell:tg_switch": _cell(r"plx_tgsw"),
    "cell:mux2": _cell(r"plx_mux2_\d+"),
    "cell:mux4": _cell(r"plx_mux4_\d+"),
    "cell:config_dff": _cell(r"plx_cfgdff"),
    "liberty:seq_arcs": _lib_has("setup_rising"),
    "cell:hardened_bit": _cell(r"plx_cfgbit_hard"),
    "cell:dice_bit": _cell(r"plx_dice"),
    "cell:tmr_bit": _cell(r"plx_tmr"),
    "cell:guard_ring_switch": _cell(r"plx_tgsw_gr"),
    "slice:lut4": _cell(r"plx_lut4_slice"),
    "lab:1": _lab(1), "lab:2": _lab(2), "lab:3": _lab(3), "lab:4": _lab(4), "lab:5": _lab(5),
    "grader-fault:mux_pins_swapped": _file("tests/cases/grader_mux_pins_swapped.patch"),
    "grader-fault:hardened_node_resized": _file("tests/cases/grader_hardened_node_resized.patch"),
    "grader-fault:pair_under_spacing": _file("tests/cases/grader_pair_under_spacing.patch"),
    "grader-fault:voter_input_tied": _file("tests/cases/grader_voter_input_tied.patch"),
    "seu:pulse": _file("plaxel/seu/pulse.py"),
    "seu:qcrit_bench": _file("plaxel/seu/qcrit.py"),
    "seu:node_spacing": _file("plaxel/seu/spacing.py"),
    "seu:hardening_ratio": _file("reports/seu_hardening.md"),
    "seu:tmr_pulse": _file("plaxel/seu/tmr.py"),
    "ci-fault:asymmetric_inputs_swapped": _file("tests/cases/lvs_cfgbit_inputs_swapped.patch"),
    "check:yosys_gate_level": _file("plaxel/signoff/gate_level.py"),
    "corner:slow_rc": lambda: SLOW.rc != TYP.rc,
    # Built by the spine issue; listed here so that losing one is noticed.
    "block:routed": _file("blocks/plx_route/config.mk"),
    "platform": _file("platform/config.mk"),
    "views:lef": _file("views/plaxel.lef"),
    "views:liberty": lambda: all((REPO / "views" / f"plaxel_{c.name}.lib").is_file() for c in (TYP, SLOW)),
    "views:verilog": _file("views/plaxel.v"),
    "report:signoff": _file("reports/signoff.md"),
}


def read_list(path=MISSES) -> list[str]:
    if not path.is_file():
        raise CheckError(f"{path} is missing: the list of misses cannot be read")
    return listed_ids(path.read_text())


def listed_ids(text: str) -> list[str]:
    """The ids in the first column of MISSES.md's tables."""
    ids = []
    for line in text.splitlines():
        m = re.match(r"\|\s*([a-z0-9_-]+:[A-Za-z0-9_.:-]+)\s*\|", line)
        if m:
            ids.append(m.group(1))
    return ids


def verdict(spec: dict, listed: list[str]) -> list[str]:
    problems = []
    for item, built in spec.items():
        is_built, is_listed = built(), item in listed
        if is_built and is_listed:
            problems.append(f"{item} is built but still listed in MISSES.md")
        if not is_built and not is_listed:
            problems.append(f"{item} is neither built nor listed in MISSES.md")
    dup = {i for i in listed if listed.count(i) > 1}
    problems += [f"{i} is listed twice" for i in sorted(dup)]
    return problems


def test_every_item_is_built_or_listed():
    assert verdict(SPEC, read_list()) == []


def test_a_missing_list_fails(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        read_list(tmp_path / "MISSES.md")


def test_listed_ids_are_items_or_test_misses():
    """A row is an item of the specification, or a failing test case kept in (id test:...)."""
    for i in listed_ids(MISSES.read_text()):
        assert i in SPEC or i.startswith(("test:", "figure:")), f"unknown id {i} in MISSES.md"


SMALL = {"cell:buffer": lambda: False, "cell:inverter": lambda: True}


def test_an_unlisted_missing_item_fails():
    assert verdict(SMALL, []) == ["cell:buffer is neither built nor listed in MISSES.md"]
    assert verdict(SMALL, ["cell:buffer"]) == []


def test_a_built_item_still_listed_fails():
    assert verdict(SMALL, ["cell:buffer", "cell:inverter"]) == ["cell:inverter is built but still listed in MISSES.md"]


def test_a_row_listed_twice_fails():
    assert verdict(SMALL, ["cell:buffer", "cell:buffer"]) == ["cell:buffer is listed twice"]


def test_an_empty_list_fails():
    assert verdict(SPEC, listed_ids("")) != []


def test_ids_are_read_from_table_rows_only():
    text = "| id | item |\n|---|---|\n| cell:buffer | x |\nsome cell:tie in prose\n"
    assert listed_ids(text) == ["cell:buffer"]
