"""The routed block's section of the sign-off report, from plaxel.signoff.block's BlockResult and
plaxel.signoff.block_sim's result: what the flow did with the cells, DRC, LVS and timing."""
from __future__ import annotations

from plaxel import CheckError
from plaxel.figures import greatest
from plaxel.report.paths import shown
from plaxel.signoff.block import latch_check_text
from plaxel.signoff.block_deck import SETTLE_FRAC

# What BlockResult must expose for the report to say what the flow did with the cells.
FLOW_FIELDS = ("design", "roles", "inserted", "steps", "constant_outputs", "lvs_hier")


def _counts(by_master: dict[str, int]) -> str:
    return ", ".join(f"{m} {n}" for m, n in sorted(by_master.items())) or "none"


def _inserted(block, role: str) -> str:
    by_step = block.inserted(role)
    if not by_step:
        return "none"
    return "; ".join(f"{step}: {_counts(ms)}" for step, ms in by_step.items())


def _step_changes(step) -> str:
    parts = [f"+{n} {m}" for m, n in sorted(step.added.items())]
    parts += [f"-{n} {m}" for m, n in sorted(step.removed.items())]
    parts += [f"{n} resized {m}" for m, n in sorted(step.resized.items())]
    return ", ".join(parts)


def flow_actions(block) -> list[list[str]]:
    """What the flow did with the cells: instances by role, buffers and ties the flow inserted (by step), each
    flow step that changed the netlist, and the outputs held by tie cells. CheckError when the BlockResult
    does not expose them: the report never leaves the section out."""
    missing = [f for f in FLOW_FIELDS if not hasattr(block, f)]
    if missing:
        raise CheckError(f"plaxel.signoff.block.BlockResult exposes no {missing}: the report cannot say what the "
                         "flow did with the cells (buffers inserted, ties)")
    rows = [[f"{role} instances", _counts(ms)] for role, ms in block.roles.items()]
    rows += [["buffers the flow inserted", _inserted(block, "buffer")],
             ["tie cells the flow inserted", _inserted(block, "tie")]]
    rows += [[f"flow step {s.step}", f"{_step_changes(s)} ({s.what})"] for s in block.steps if s.changed]
    rows += [["outputs held constant by tie cells (not timed)", ", ".join(block.constant_outputs) or "none"]]
    return rows


def _lvs(res) -> str:
    if res is None:
        return "not run"
    return "match" if res.match else "MISMATCH"


def block_lines(block, bsim) -> list[str]:
    rows = [
        *flow_actions(block),
        ["library cells not used", ", ".join(block.unused_cells) or "none"],
        ["die / core area (um2)", f"{block.die_area_um2:.2f} / {block.core_area_um2:.2f}"],
        ["area of cells with devices (um2)", f"{block.cell_area_um2:.2f}"],
        ["farthest cell from a tap in its row (um)", f"{block.tap_reach_um:.2f} (limit {block.lu_limit_um:g})"],
        ["DRC violations (merged GDS)", str(block.drc.count)],
        ["LVS flat / hierarchical (the flow's CDL)", f"{_lvs(block.lvs)} / {_lvs(block.lvs_hier)}"],
        *[[f"{name}: worst setup slack / worst delay (ns)", f"{t.worst_setup_slack:.4f} / {t.worst_delay:.4f}"]
          for name, t in block.timing.items()],
        *[[f"{name}: latch check", latch_check_text(p)] for name, t in block.timing.items() for p in t.latch_paths],
    ]
    text = [f"## Routed block ({block.design})", "",
            "Run by this command through plaxel.signoff.block (OpenROAD-flow-scripts, then the kit's DRC and LVS "
            f"on the merged GDS, OpenSTA at both corners) in {shown(block.run_dir)}.", "",
            "| figure | value |", "|---|---|", *(f"| {a} | {b} |" for a, b in rows), ""]
    if bsim is not None:
        worst = {f.what: f for f in bsim.worst}
        text += [
            "The block's delays were compared with ngspice (plaxel.signoff.block_sim, in "
            f"{shown(bsim.run_dir)}): every compared path from an input port to an output port (through the "
            "multiplexers and switches, under the configurations written through the block's write port), both "
            "input edges, both corners, extracted cells and the SPEF's wire RC, limit 5 % of the OpenSTA figure.",
            "",
            "| compared | OpenSTA (ns) | ngspice (ns) |",
            "|---|---|---|",
            *[f"| {w} | {f.sta:.4f} | {f.simulated:.4f} |" for w, f in sorted(worst.items())],
            f"| largest difference over {len(bsim.paths)} path edges, as a share of the limit | "
            f"{greatest(f.excess for f in bsim.figures):.2f} | |",
            "",
        ]
        if bsim.levels:
            text += ["Outputs held by tie cells, simulated (plaxel.signoff.block_sim): the greatest distance from "
                     "the rail over the run's second half.", "",
                     "| corner | path | constant | from its rail (mV) | limit (mV) |", "|---|---|---|---|---|",
                     *[f"| {lv.corner} | {lv.path} | {lv.want} | {lv.worst_v * 1e3:.2f} | "
                       f"{SETTLE_FRAC * lv.vdd * 1e3:.1f} |" for lv in bsim.levels], ""]
        text += bit_lines(bsim.bits)
    text += [GATE_LEVEL_NOTE, ""]
    return text


# The gate-level check is not a step of this report's run.
GATE_LEVEL_NOTE = ("The gate-level check (plaxel.signoff.gate_level: Yosys reads the routed netlist against the "
                   "Liberty cells, then Icarus simulates it against the block's behavioural model) is not run "
                   "by this command; `make block` and tests/test_gate_level.py run it.")


def bit_lines(bits) -> list[str]:
    """The configuration bits in the ngspice run, per corner: how many held their written value, the greatest
    distance from the rail at the settle instants and under the data edges, with their limits."""
    if not bits:
        raise CheckError("the block's ngspice run judged no configuration bit")
    rows = []
    for corner in sorted({b.corner for b in bits}):
        at = [b for b in bits if b.corner == corner]
        vdd = at[0].vdd
        rows.append(f"| {corner} | {sum(b.ok for b in at)} / {len(at)} | "
                    f"{greatest(b.worst_v for b in at) * 1e3:.2f} (limit {SETTLE_FRAC * vdd * 1e3:.1f}) | "
                    f"{greatest(b.peak_v for b in at) * 1e3:.1f} (limit {vdd / 2 * 1e3:.0f}) |")
    return ["Configuration bits in the same run (plaxel.signoff.block_deck.BitLevel): each latch output in each "
            "configuration against the value written through the write port.", "",
            "| corner | bits at their value | greatest settled distance from the rail (mV) | "
            "greatest distance under the data edges (mV) |", "|---|---|---|---|", *rows, ""]
