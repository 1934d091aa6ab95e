"""The compositions' nets (plaxel.library.compose_rows): each signal pin of an instance on a net <pin>_<k>, or
<pin> when one instance has signal pins, as its docstring states; and the guard that refuses two signal nets,
or a signal net and a rail, of one name (case aside). Pure Python: no kit tool runs.
"""
import re

import pytest

from plaxel import CheckError
from plaxel.cells import CELLS
from plaxel.library import compose_rows, instance_ports, schematic

INV, TAP = "plx_inv_1", "plx_tap"


def _relabelled(name: str, texts: dict[str, str]):
    """A copy of the inverter named `name` whose pin labels are renamed by texts (old -> new)."""
    cell = CELLS[INV].draw().copy(name, deep_copy=True)
    for label in cell.labels:
        label.text = texts.get(label.text, label.text)
    return cell


def _compose(rows, ports: dict, drawn: dict | None = None):
    drawn = {TAP: CELLS[TAP].draw(), INV: CELLS[INV].draw(), **(drawn or {})}
    cdl = {n: schematic(n) if n in CELLS else f".SUBCKT {n} {' '.join(ports[n])}\n.ENDS {n}" for n in drawn}
    return compose_rows("plx_test", rows, drawn, cdl, {TAP: instance_ports(TAP), INV: instance_ports(INV), **ports})


def _top_pins(cdl: str) -> list[str]:
    return re.search(r"^\.SUBCKT plx_test (.*)$", cdl, re.M).group(1).split()


def test_nets_are_pin_and_instance():
    _, one = _compose([[(TAP, 0), (INV, 2), (TAP, 5)]], {})
    assert _top_pins(one) == ["A", "Y", "VDD", "VSS"]
    _, two = _compose([[(TAP, 0), (INV, 2), (INV, 5), (TAP, 8)]], {})
    assert _top_pins(two) == ["A_0", "Y_0", "A_1", "Y_1", "VDD", "VSS"]


@pytest.mark.parametrize("texts, shared", [
    ({"Y": "a"}, "A and a"),                 # two pins of one instance, equal but for case
    ({"A": "vdd"}, "VDD and vdd"),           # a signal pin on a rail's name
    ({"A": "Vss"}, "VSS and Vss"),
])
def test_nets_of_one_name_are_refused(texts, shared):
    odd = _relabelled("plx_odd", texts)
    ports = {"plx_odd": [texts.get(p, p) for p in instance_ports(INV)]}
    with pytest.raises(CheckError, match=f"share a name and would be joined: {shared}"):
        _compose([[(TAP, 0), ("plx_odd", 2), (TAP, 5)]], ports, {"plx_odd": odd})


def test_nets_of_distinct_names_pass_beside_a_refused_case():
    """Just inside the guard: the same relabelled cell with names that differ passes."""
    odd = _relabelled("plx_odd", {"A": "vdd_in"})
    ports = {"plx_odd": ["vdd_in" if p == "A" else p for p in instance_ports(INV)]}
    _, cdl = _compose([[(TAP, 0), ("plx_odd", 2), (TAP, 5)]], ports, {"plx_odd": odd})
    assert _top_pins(cdl) == ["vdd_in", "Y", "VDD", "VSS"]
