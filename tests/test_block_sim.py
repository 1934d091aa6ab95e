"""The block's reported timing against an independent ngspice simulation of its chains (plaxel.signoff.block_sim):
every chain (inverters and buffers of both drives, the flow's port buffers), edge and corner within 5 % of
OpenSTA, each output edge as the cells' functions give it, the reported worst delay equal to the simulated
greatest, each constant output (tie cells) on its rail; the paths to and from the configuration bit (a latch)
found and not compared; a factor of 2, min for max, swapped edges, a swapped sense, a function of the other
sense, one path or corner just past the limit on each side, a chain net that also feeds a latch, and a missing
or garbled input are caught. The block is run once per session (tests/block_common.py)."""
import re
import shutil
import types
from dataclasses import replace
from pathlib import Path

import pytest

from block_common import block_result, source_chains, source_latch_inputs, source_netlist
from conftest import REPO
from plaxel import CheckError
from plaxel import cells as C
from plaxel.corners import SLOW, TYP
from plaxel.signoff import block
from plaxel.signoff import block_sim as B

LIMIT = B.REL_LIMIT
NETLIST = REPO / "blocks" / "plx_chain" / "plx_chain.v"
SOURCE = source_chains(NETLIST)
TIMED = {o: s for o, s in SOURCE.items() if s[0] in source_netlist(NETLIST)[0]}     # from an input port
CONSTANT = {o: s for o, s in SOURCE.items() if s[0].startswith("1'b")}
# paths that start from a latch output (to an output port) or end at a latch input: not compared
LATCHED = {**{f"{s[0]}->{o}": s[1] for o, s in SOURCE.items() if "/" in s[0]},
           **{f"{s[0]}->{pin}": s[1] for pin, s in source_latch_inputs(NETLIST).items()}}


@pytest.fixture(scope="module")
def blk(tmp_path_factory):
    return block_result(tmp_path_factory)


@pytest.fixture(scope="module")
def res(blk, tmp_path_factory):
    r = B.run_block_sim(blk.run_dir, tmp_path_factory.mktemp("block_sim"))
    print(r.summary())
    return r


def judged(sim, sta, chains=None):
    """The verdict on the path figures: True within the limit, False past it."""
    try:
        B.verdict(B.compare_paths(sim, sta, chains))
        return True
    except B.BlockSimMismatch:
        return False


def judged_reported(reported, sim):
    try:
        B.verdict(B.compare_reported(reported, sim))
        return True
    except B.BlockSimMismatch:
        return False


def key(t):
    return t.corner, t.chain, t.edge


def flips(stages) -> bool:
    """An odd number of inverting stages, by the cell modules' functions (read here, not through block_sim)."""
    inverting = 0
    for _, master in stages:
        (out,) = C.outputs(master)
        inverting += C.CELLS[master].FUNCTIONS[out].startswith("!")
    return inverting % 2 == 1


# --- the block as routed ---------------------------------------------------------------------------------

def test_every_chain_edge_and_corner_within_limit(res):
    names = {c.name: c for c in res.chains}
    assert sorted(names) == sorted(f"{s[0]}->{o}" for o, s in TIMED.items())
    keys = sorted(key(t) for t in res.sim)
    assert keys == sorted((k.name, c, e) for k in (TYP, SLOW) for c in names for e in ("rise", "fall"))
    assert keys == sorted(key(t) for t in res.sta)
    for f in res.paths:
        assert f.sim_edge == f.sta_edge == f.want_edge, f
        assert f.ok, f
    B.verdict(res.figures)
    assert res.ok
    print(f"greatest STA-to-simulation difference {res.worst_error * 100:.2f} %")


def test_output_edges_follow_the_cell_functions(res):
    """Chains of both senses are in the block; each simulated output edge is the input edge, turned over by an
    odd number of inverting stages of the structural netlist (the flow's port buffers do not invert)."""
    senses = set()
    for ch in res.chains:
        inverting = flips(TIMED[ch.out][1])
        senses.add(inverting)
        for t in res.sim:
            if t.chain == ch.name:
                assert t.out_edge == ({"rise": "fall", "fall": "rise"}[t.edge] if inverting else t.edge), t
    assert senses == {True, False}


def test_chains_are_the_netlist_and_the_flow_buffers(res, blk):
    """Each chain runs through the structural netlist's instances in order, in their masters, with only the
    flow's buffers added; both drives of the inverter and the buffer are among the stages."""
    start = {name for s in SOURCE.values() for name, _ in s[1]}
    masters = set()
    for ch in res.chains + res.constants:
        own = [(s, m) for s, m in zip(ch.stages, ch.masters) if s in start]
        assert own == SOURCE[ch.out][1], ch.name
        added = [m for s, m in zip(ch.stages, ch.masters) if s not in start]
        assert all(block.cell_role(m) == "buffer" for m in added), (ch.name, added)
        masters |= set(ch.masters)
    assert masters == {n for n, m in C.CELLS.items() if m.KIND == "logic"}


def test_paths_of_the_latch_are_found_and_not_compared(res):
    """The paths to the configuration bit's inputs (d to D and DB, we to WE) and from its outputs (Q, QB to qb, q)
    are traced through the netlist's stages and the flow's buffers, and none is simulated or compared."""
    start = {name for name in source_netlist(NETLIST)[2]}
    assert sorted(c.name for c in res.latched) == sorted(LATCHED) == [
        "b0/Q->qb", "b0/QB->q", "d->b0/D", "d->b0/DB", "we->b0/WE"]
    for ch in res.latched:
        assert [(s, m) for s, m in zip(ch.stages, ch.masters) if s in start] == LATCHED[ch.name], ch.name
        assert all(block.cell_role(m) == "buffer" for s, m in zip(ch.stages, ch.masters) if s not in start)
    compared = {t.chain for t in res.sim} | {t.chain for t in res.sta} | {f.what.split()[1] for f in res.paths}
    assert not compared & set(LATCHED) and not {c.out for c in res.chains} & {"q", "qb"}
    assert "b0/QB->q" in res.summary()


def _latch_netlist(**extra) -> B.Netlist:
    """A chain a -> y of two inverters beside a latch written from d (D, DB through an inverter) and we."""
    insts = {"u0": ("plx_inv_1", {"A": "a", "Y": "n0"}), "u1": ("plx_inv_1", {"A": "n0", "Y": "y"}),
             "w0": ("plx_buf_1", {"A": "d", "X": "bd"}), "w1": ("plx_inv_1", {"A": "bd", "Y": "bdb"}),
             "b0": ("plx_cfgbit", {"D": "bd", "DB": "bdb", "WE": "we", "Q": "bq", "QB": "bqb"}),
             "w3": ("plx_inv_1", {"A": "bqb", "Y": "q"})}
    insts.update(extra)
    return B.Netlist("x", ["a", "d", "we"], ["y", "q"], insts)


def test_trace_stops_at_a_latch():
    chains, constants, latched = B.trace_all(_latch_netlist())
    assert [c.name for c in chains] == ["a->y"] and constants == []
    assert sorted((c.name, tuple(c.stages)) for c in latched) == [
        ("b0/QB->q", ("w3",)), ("d->b0/D", ("w0",)), ("d->b0/DB", ("w0", "w1")), ("we->b0/WE", ())]
    assert B.trace(_latch_netlist()) == (chains, constants)


def test_chain_net_that_feeds_a_latch_raises():
    """A compared chain's net has one sink: a chain net that also reaches the latch is refused."""
    net = _latch_netlist()
    net.instances["b0"][1]["WE"] = "n0"
    with pytest.raises(CheckError, match="a chain net has one"):
        B.trace_all(net)


def test_latch_with_an_open_input_or_a_bare_output_raises():
    net = _latch_netlist()
    del net.instances["b0"][1]["DB"]
    del net.instances["w1"]
    with pytest.raises(CheckError, match="unconnected"):
        B.trace_all(net)
    bare = _latch_netlist()
    bare.instances["b0"][1]["QB"] = "q"
    del bare.instances["w3"]
    with pytest.raises(CheckError, match="latch output directly"):
        B.trace_all(bare)


def test_constant_outputs_on_their_rails(res):
    """Each output the tie cells hold is simulated at its level (tie constant through the chain's functions),
    not timed; each tie cell is the one of that constant."""
    assert sorted(c.out for c in res.constants) == sorted(CONSTANT)
    assert not {c.out for c in res.constants} & {t.chain.split("->")[1] for t in res.sta}
    for ch in res.constants:
        lit, stages = CONSTANT[ch.out]
        const = lit[-1]
        assert set(C.CELLS[ch.tie].FUNCTIONS.values()) == {const}
        assert ch.level == ({"1": "0", "0": "1"}[const] if flips(stages) else const)
    assert sorted((lv.corner, lv.chain) for lv in res.levels) == sorted(
        (k.name, c.name) for k in (TYP, SLOW) for c in res.constants)
    for lv in res.levels:
        assert lv.ok, lv
        assert abs(lv.volts - (lv.vdd if lv.want == "1" else 0.0)) <= lv.worst_v + 1e-12


@pytest.mark.parametrize("corner", [TYP, SLOW])
def test_constant_level_just_past_limit_fails(res, corner):
    lv = next(x for x in res.levels if x.corner == corner.name)
    edge = B.SETTLE_FRAC * lv.vdd
    assert replace(lv, worst_v=edge * 0.999).ok and not replace(lv, worst_v=edge * 1.001).ok
    bad = [replace(x, worst_v=edge * 1.001) if x is lv else x for x in res.levels]
    with pytest.raises(B.BlockSimMismatch, match="constant"):
        B.verdict_levels(bad)
    B.verdict_levels(res.levels)


def test_inputs_as_the_block_states_them(res, blk):
    """The SDC's transition and load; every chain net carries the SPEF total as a pi model."""
    assert res.setup.slew_ns == 0.1 and res.setup.load_pf == 0.005
    assert (res.setup.vin_th, res.setup.vout_th, res.setup.slew_lo, res.setup.slew_hi) == (0.5, 0.5, 0.2, 0.8)
    spef = B.read_spef(blk.results / "6_final.spef")
    every = res.chains + res.constants
    nets = [n for c in every for n in c.nets]
    assert sorted(res.wires) == sorted(nets) and len(nets) == sum(len(c.stages) + 1 for c in every)
    for n in nets:
        assert res.wires[n].c_f == spef[n].total_f > 0
        assert res.wires[n].r_ohm > 0
    # the wire resistance is small: R x C/2 summed over the longest chain is under 0.1 % of its delay
    ch = res.longest()
    rc_ns = sum(res.wires[n].r_ohm * res.wires[n].c_f / 2 for n in ch.nets) * 1e9
    assert rc_ns < 1e-3 * min(t.delay_ns for t in res.sim if t.chain == ch.name)


def test_reported_worst_delay_equals_simulated_greatest(res, blk):
    """The figure reports/signoff.md prints, per corner and over corners, against the simulated greatest."""
    assert res.reported == {name: t.worst_delay for name, t in blk.timing.items()}
    over = [f for f in res.worst if f.what == "worst delay over corners"]
    assert len(over) == 1 and over[0].sta == blk.worst_delay and over[0].ok, over
    assert over[0].simulated == max(t.delay_ns for t in res.sim)
    # the greatest is the longest chain at the slow corner, in the simulation and in STA alike
    top = max(res.sim, key=lambda t: t.delay_ns)
    assert (top.corner, top.chain) == (SLOW.name, res.longest().name)
    for f in res.worst:
        assert f.ok, f


# --- damaged figures that must fail -------------------------------------------------------------------------

@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_fails(res, factor):
    sta = [replace(t, delay_ns=t.delay_ns * factor) for t in res.sta]
    assert not judged(res.sim, sta)
    assert all(not f.ok for f in B.compare_paths(res.sim, sta))
    reported = {c: v * factor for c, v in res.reported.items()}
    assert not judged_reported(reported, res.sim)


def test_min_for_max_fails(res):
    """The shortest chain's delay reported as the worst (at each corner) fails; so does each corner's figure
    put in the other's place, and the least over corners in place of the greatest."""
    short = res.shortest().name
    least = {c: min(t.delay_ns for t in res.sta if t.corner == c and t.chain == short) for c in res.reported}
    assert not judged_reported(least, res.sim)
    for c in res.reported:                                    # one corner alone
        one = dict(res.reported, **{c: least[c]})
        assert not judged_reported(one, res.sim)
    swapped = {TYP.name: res.reported[SLOW.name], SLOW.name: res.reported[TYP.name]}
    assert not judged_reported(swapped, res.sim)
    over = B.compare_reported(res.reported, res.sim)[-1]
    wrong = B.Figure(over.what, over.simulated, min(res.reported.values()))
    assert not wrong.ok


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_greatest_on_unequal_inputs_both_orders(res, order):
    assert B.greatest(order) == 2
    sim = res.sim if order == (1, 2) else list(reversed(res.sim))
    figs = B.compare_reported(res.reported, sim)
    assert [f.simulated for f in figs] == [f.simulated for f in B.compare_reported(res.reported, res.sim)]
    assert figs[-1].simulated == max(t.delay_ns for t in res.sim)
    with pytest.raises(CheckError):
        B.greatest([])


def test_swapped_edges(res):
    """Rise and fall figures of OpenSTA exchanged. With the output edges carried along (the rise path now
    claims the other output edge), every figure fails on its edge. With the delays alone exchanged, a figure
    fails exactly where the chain's two edges differ by more than the limit, so a delay swap alone is caught
    only on such chains (how many is printed); the limit check itself is shown to catch a synthetic pair 20 %
    apart."""
    flip = {"rise": "fall", "fall": "rise"}
    relabeled = [replace(t, edge=flip[t.edge]) for t in res.sta]
    assert all(not f.ok for f in B.compare_paths(res.sim, relabeled))
    by = {key(t): t for t in res.sta}
    delays_only = [replace(t, delay_ns=by[t.corner, t.chain, flip[t.edge]].delay_ns) for t in res.sta]
    sim_by = {key(t): t for t in res.sim}
    caught = 0
    for f, t in zip(B.compare_paths(res.sim, delays_only), res.sim):
        other = by[t.corner, t.chain, flip[t.edge]].delay_ns
        assert f.ok == (abs(other - t.delay_ns) <= LIMIT * other), f
        caught += not f.ok
    spread = max(abs(sim_by[c, ch, "rise"].delay_ns - sim_by[c, ch, "fall"].delay_ns) / sim_by[c, ch, "rise"].delay_ns
                 for c, ch, _ in sim_by)
    print(f"greatest simulated rise/fall difference: {spread * 100:.2f} % (limit {LIMIT:.0%}); a delay swap "
          f"alone caught on {caught} of {len(res.sim)} path edges")
    # a pair that differs by 20 %: the delay swap is caught
    sim = [replace(t, delay_ns=t.delay_ns * (1.1 if t.edge == "rise" else 0.9)) for t in res.sim]
    sta = [replace(t, delay_ns=sim_by[key(t)].delay_ns * (1.1 if t.edge == "fall" else 0.9)) for t in res.sta]
    assert all(not f.ok for f in B.compare_paths(sim, sta))


def test_function_of_the_other_sense_fails(res):
    """One stage of one chain read as a cell of the other sense (an inverter for a buffer or the reverse): the
    output edges the functions give for that chain are the other ones, and its figures fail; the rest pass."""
    other = {}
    for name, mod in C.CELLS.items():
        if mod.KIND == "logic":
            other.setdefault(B.stage_cell(name).inverting, []).append(name)
    ch = res.longest()
    swapped = replace(ch, masters=[other[not B.stage_cell(ch.masters[0]).inverting][0], *ch.masters[1:]])
    chains = [swapped if c is ch else c for c in res.chains]
    figs = B.compare_paths(res.sim, res.sta, chains)
    assert [f.ok for f in figs] == [t.chain != ch.name for t in res.sim]
    assert not judged(res.sim, res.sta, chains) and judged(res.sim, res.sta, res.chains)


def test_stage_cells_read_from_the_cell_modules(monkeypatch):
    for name, mod in C.CELLS.items():
        if mod.KIND == "logic":
            cell = B.stage_cell(name)
            assert [cell.pin_in] == C.inputs(name) and [cell.pin_out] == C.outputs(name)
            assert cell.inverting == (mod.FUNCTIONS[cell.pin_out] == f"!{cell.pin_in}")
        elif mod.KIND == "tie":
            assert B.tie_value(name) in ("1", "0")
            with pytest.raises(CheckError, match="not a logic cell"):
                B.stage_cell(name)
        elif mod.KIND == "latch":
            assert B.is_latch(name) and not B.is_physical(name) and B.tie_value(name) is None
            with pytest.raises(CheckError, match="not a logic cell"):
                B.stage_cell(name)
        else:
            assert B.is_physical(name) and not B.is_latch(name)
    # a cell whose function is neither its input nor the complement is not followed; an unknown cell fails
    nand = types.SimpleNamespace(NAME="plx_nand2_1", PINS=["A", "B", "Y", "VDD", "VSS"], KIND="logic",
                                 FUNCTIONS={"Y": "!(A&B)"})
    monkeypatch.setitem(C.CELLS, "plx_nand2_1", nand)
    with pytest.raises(CheckError, match="only one-input"):
        B.stage_cell("plx_nand2_1")
    with pytest.raises(CheckError, match="not a cell of the library"):
        B.stage_cell("plx_xyz_1")


def test_swapped_sense_fails(res):
    """OpenSTA's output edge inverted on one path (an inverting sense where the chain is not) fails."""
    flip = {"rise": "fall", "fall": "rise"}
    sta = [replace(t, out_edge=flip[t.out_edge]) if k == 0 else t for k, t in enumerate(res.sta)]
    figs = B.compare_paths(res.sim, sta)
    assert [f.ok for f in figs].count(False) == 1
    assert not judged(res.sim, sta)


@pytest.mark.parametrize("side", [+1, -1], ids=["sta_above", "sta_below"])
@pytest.mark.parametrize("corner", [TYP.name, SLOW.name])
def test_single_path_just_past_limit_fails_just_inside_passes(res, side, corner):
    """One path of one corner moved to just past (fails) and just inside (passes) the limit on each side,
    every other path as simulated."""
    target = (corner, res.longest().name, "fall")
    sim = {key(t): t.delay_ns for t in res.sim}[target]

    def at(excess):
        # |sta - sim| = excess x LIMIT x sta
        d = sim / (1 - side * excess * LIMIT)
        return [replace(t, delay_ns=d) if key(t) == target else t for t in res.sta]
    assert judged(res.sim, at(0.999))
    assert not judged(res.sim, at(1.001))


@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
@pytest.mark.parametrize("corner", [TYP.name, SLOW.name])
def test_reported_worst_just_past_limit_fails(res, side, corner):
    greatest = max(t.delay_ns for t in res.sim if t.corner == corner)

    def at(excess):
        return dict(res.reported, **{corner: greatest / (1 - side * excess * LIMIT)})
    assert judged_reported(at(0.999), res.sim)
    assert not judged_reported(at(1.001), res.sim)


# --- missing or garbled input ----------------------------------------------------------------------------

def fake_run(blk, dest: Path) -> Path:
    """A copy of the files of a block run that block_sim reads."""
    dst_res = block.results_dir(dest, blk.design)
    dst_res.mkdir(parents=True)
    for name in ("6_final.v", "6_final.spef"):
        shutil.copy(blk.results / name, dst_res / name)
    shutil.copy(blk.run_dir / block.RECORD, dest / block.RECORD)
    shutil.copytree(blk.run_dir / "gds", dest / "gds")
    shutil.copytree(blk.run_dir / "sta", dest / "sta")
    return dest


@pytest.mark.parametrize("what,match", [("6_final.spef", "SPEF"), ("6_final.v", "routed netlist"),
                                        ("gds", "GDS of plx_buf_2"), ("sta_report", "STA report is missing"),
                                        ("record", "no block run")])
def test_missing_input_raises(blk, tmp_path, what, match):
    run = fake_run(blk, tmp_path / "run")
    if what == "gds":
        (run / "gds" / "plx_buf_2.gds").unlink()
    elif what == "sta_report":
        (run / "sta" / f"sta_{SLOW.name}.rpt").unlink()
    elif what == "record":
        (run / block.RECORD).unlink()
    else:
        (block.results_dir(run, blk.design) / what).unlink()
    with pytest.raises(CheckError, match=match):
        B.run_block_sim(run, tmp_path / "sim")


def test_garbled_block_sta_report_raises(blk, tmp_path):
    run = fake_run(blk, tmp_path / "run")
    rpt = run / "sta" / f"sta_{TYP.name}.rpt"
    text = rpt.read_text()
    rpt.write_text(text[: text.index("data arrival time") + 30])
    with pytest.raises(CheckError, match="sections"):
        B.run_block_sim(run, tmp_path / "sim")


def test_garbled_edge_report_raises(res):
    """The OpenSTA report of the per-edge paths cut short, a stage row lost, or a path's start edge wrong."""
    text = (res.run_dir / "sta" / f"sta_edges_{TYP.name}.rpt").read_text()
    assert B.parse_sta_edges(text, res.chains, TYP.name)        # the report as written parses
    with pytest.raises(CheckError):
        B.parse_sta_edges(text[: len(text) // 2], res.chains, TYP.name)
    row = re.search(r"^.*c3_7/\w+ \(plx_\w+\)\n", text, re.M).group(0)
    with pytest.raises(CheckError):
        B.parse_sta_edges(text.replace(row, "", 1), res.chains, TYP.name)
    first = re.search(r"^(.*\^ a0 \(in\))$", text, re.M).group(1)
    with pytest.raises(CheckError):
        B.parse_sta_edges(text.replace(first, first.replace("^", "v"), 1), res.chains, TYP.name)


def test_garbled_spef_raises(blk, tmp_path):
    spef = blk.results / "6_final.spef"
    text = spef.read_text()
    cases = {
        # a capacitor value that is not a number
        "nan_cap": re.sub(r"^(1 \S+ )(\S+)$", r"\1x0.1", text, count=1, flags=re.M),
        # a net's total that its capacitors do not add up to
        "total": re.sub(r"^(\*D_NET \S+ )(\S+)$", lambda m: m.group(1) + str(float(m.group(2)) * 2), text,
                        count=1, flags=re.M),
        # a section cut off before its *END
        "cut": text[: text.rindex("*END")],
        # no capacitance unit
        "unit": text.replace("*C_UNIT 1 PF", "*C_UNIT 1 QF"),
    }
    for name, bad in cases.items():
        assert bad != text, name
        p = tmp_path / f"{name}.spef"
        p.write_text(bad)
        with pytest.raises(CheckError):
            B.read_spef(p)
    # a chain net without parasitics
    nets = B.read_spef(spef)
    chains = B.find_chains(B.read_verilog(blk.results / "6_final.v"))
    del nets["n3_7"]
    with pytest.raises(CheckError, match="n3_7"):
        B.wires(chains, nets)


def test_garbled_netlist_raises(blk, tmp_path):
    v = blk.results / "6_final.v"
    text = v.read_text()
    cases = {
        "broken_connection": text.replace(".A(n3_6)", ".A(n3_6", 1),
        "cut": text[: text.index("endmodule")],
        "fanout": text.replace(".A(n3_8)", ".A(n3_6)", 1),        # n3_6 drives two stages, n3_8 none
        "unknown_cell": re.sub(r"^(\s*)plx_\w+ c2_3\b", r"\1plx_nand2_1 c2_3", text, count=1, flags=re.M),
        "tie_fanout": re.sub(r"\.A\((n2_5)\)", lambda m: "." + "A(" + _tie_net(text) + ")", text, count=1),
    }
    for name, bad in cases.items():
        assert bad != text, name
        p = tmp_path / f"{name}.v"
        p.write_text(bad)
        with pytest.raises(CheckError):
            B.find_chains(B.read_verilog(p))
    chains, constants = B.trace(B.read_verilog(v))
    assert sorted(c.out for c in chains) == sorted(TIMED) and sorted(c.out for c in constants) == sorted(CONSTANT)


def _tie_net(text: str) -> str:
    """The net of the first tie cell's output in a routed netlist."""
    ties = "|".join(n for n, m in C.CELLS.items() if m.KIND == "tie")
    return re.search(rf"^\s*(?:{ties}) \S+ \(\.\w+\((\S+?)\)\)", text, re.M).group(1)


def test_command_without_a_block_run_cannot_decide(tmp_path, capsys):
    assert B.main([str(tmp_path / "no_run"), str(tmp_path / "sim")]) == 2
    assert "could not decide" in capsys.readouterr().err
