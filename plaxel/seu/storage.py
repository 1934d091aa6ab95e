"""The storage cells the charge-injection bench runs on: which nets hold the bit, how the write port is held off,
which pins drive a load.

A plaxel cell states this in its intent (plaxel/cells/<cell>.py): STORAGE_NODES; FUNCTIONS, where "IQ" marks the
node that is high while the cell stores 1 and "IQN" its complement; LATCH (the enable, held low, and the data
input, held low) and COMPLEMENTS (a pin driven as the complement of another: DB high beside D low). Every
output of FUNCTIONS drives one load.

The kit's sg13g2_dlhq_1 is stated here from its schematic (the kit's CDL): qint is the latch node, qint_b its
inverse, Q = !qint_b follows qint; GATE low closes the latch and D is held low.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from plaxel import CheckError, kit

SUPPLIES = ("VDD", "VSS")
HIT_OF_LEVEL = {1: "n", 0: "p"}     # an n-hit on a high node (charge out), a p-hit on a low node (charge in)


@dataclass(frozen=True)
class Case:
    """One bisection: a hit on `node` while the cell stores `bit` (the node is then at `level`)."""
    node: str
    bit: int
    level: int
    hit: str

    @property
    def label(self) -> str:
        return f"{self.node}={self.level} {self.hit}-hit"


@dataclass(frozen=True)
class StorageCell:
    name: str                                # subcircuit name
    nodes: tuple[tuple[str, int], ...]       # (schematic net, its level while the cell stores 1)
    held: tuple[tuple[str, int], ...]        # (input pin, logic level) with the write port off
    outputs: tuple[str, ...]                 # pins that each drive one load
    pins: tuple[str, ...]                    # every pin of the cell (signals and supplies)

    def levels(self, bit: int) -> dict[str, int]:
        """Each storage node's logic level while the cell stores bit."""
        if bit not in (0, 1):
            raise CheckError(f"a stored bit is 0 or 1, got {bit!r}")
        return {n: (lv if bit else 1 - lv) for n, lv in self.nodes}

    def cases(self) -> list[Case]:
        """Every storage node in each stored state, with the hit its level calls for."""
        out = []
        for node, _ in self.nodes:
            for bit in (1, 0):
                level = self.levels(bit)[node]
                out.append(Case(node, bit, level, HIT_OF_LEVEL[level]))
        return out

    @property
    def holding(self) -> str:
        """How the write port is held, for the report: "WE=0, D=0, DB=1"."""
        return ", ".join(f"{p}={v}" for p, v in self.held)


def from_intent(mod) -> StorageCell:
    """The bench's view of a plaxel cell, read from its intent; CheckError when a level cannot be read."""
    name = getattr(mod, "NAME", None)
    nodes = tuple(getattr(mod, "STORAGE_NODES", ()) or ())
    if not name or not nodes:
        raise CheckError(f"{mod.__name__}: no NAME or no STORAGE_NODES: not a storage cell")
    funcs = dict(getattr(mod, "FUNCTIONS", {}))
    levels = []
    for n in nodes:
        f = funcs.get(n)
        if f not in ("IQ", "IQN"):
            raise CheckError(f"{name}: storage node {n} has function {f!r}; its level in each state is read from "
                             f"FUNCTIONS (\"IQ\" high while the cell stores 1, \"IQN\" its complement)")
        levels.append((n, 1 if f == "IQ" else 0))
    latch = dict(getattr(mod, "LATCH", {}))
    if "enable" not in latch or "data_in" not in latch:
        raise CheckError(f"{name}: LATCH must name its enable and data_in pins (the write port held off)")
    held = {latch["enable"]: 0, latch["data_in"]: 0}
    for pin, of in dict(getattr(mod, "COMPLEMENTS", {})).items():
        if of not in held:
            raise CheckError(f"{name}: {pin} is the complement of {of}, which has no held level")
        held[pin] = 1 - held[of]
    pins = tuple(mod.PINS)
    inputs = [p for p in pins if p not in SUPPLIES and p not in funcs]
    missing = [p for p in inputs if p not in held]
    if missing:
        raise CheckError(f"{name}: no held level for input(s) {missing}")
    return StorageCell(name, tuple(levels), tuple((p, held[p]) for p in inputs), tuple(funcs), pins)


# The kit's latch, read from its schematic (see the module's docstring).
KIT_DLHQ_1 = StorageCell("sg13g2_dlhq_1", (("qint", 1), ("qint_b", 0)), (("GATE", 0), ("D", 0)), ("Q",),
                         ("Q", "D", "GATE", "VDD", "VSS"))


def kit_cdl() -> Path:
    """The kit's standard-cell CDL (its schematics), read in place."""
    path = kit.stdcell() / "cdl" / "sg13g2_stdcell.cdl"
    if not path.is_file():
        raise CheckError(f"the kit's standard-cell CDL is missing: {path}")
    return path
