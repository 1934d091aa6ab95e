"""The block's reported timing against an independent ngspice simulation of the whole block (plaxel.signoff.block_sim,
block_read, block_cells, block_paths, block_deck, block_sta): every path from a data input through its stage, its
multiplexer or switch and the output stage (the flow's port buffers too), under the configuration written through the
block's write port, each edge and corner within 5 % of OpenSTA, each output edge as the cells' functions give it, the
reported worst delay equal to the simulated greatest, each constant output (tie cells) on its rail, each
configuration bit at its written value under the data edges; the paths to and from the configuration bits and the
selects found and not compared; the multiplexers' and switches' passing read from their functions; a factor of 2, min
for max, swapped edges, a swapped sense, a function of the other sense, one path, level or corner just past the limit
on each side, a select not driven by a configuration bit, two selects that are not complements, nets with two
drivers, and a missing or garbled input are caught. The block is run once per session (tests/block_common.py)."""
import re
import shutil
import types
from dataclasses import replace
from pathlib import Path

import pytest

from block_common import block_result, data_pins, source_latch_inputs, source_netlist, source_paths
from conftest import REPO
from plaxel import CheckError
from plaxel import cells as C
from plaxel.corners import SLOW, TYP
from plaxel.signoff import block
from plaxel.signoff import block_cells as K
from plaxel.signoff import block_deck as D
from plaxel.signoff import block_paths as P
from plaxel.signoff import block_read as R
from plaxel.signoff import block_sim as B
from plaxel.signoff import block_sta as S

LIMIT = B.REL_LIMIT
NETLIST = REPO / "blocks" / "plx_route" / "plx_route.v"
INPUTS, _, INSTS = source_netlist(NETLIST)
SOURCE = source_paths(NETLIST)
TIMED = {f"{s}->{o}": stages for o, ps in SOURCE.items() for s, stages in ps if s in INPUTS}
CONSTANT = {o: ps[0] for o, ps in SOURCE.items() if all(s.startswith("1'b") for s, _ in ps)}


def _selects() -> dict[str, list]:
    """Each select pin of a multiplexer or switch of the structural netlist, traced to the latch output driving
    it: "<latch>/<pin>-><inst>/<select>" -> [] (no stage between them in this block)."""
    out = {}
    for name, (master, pins) in INSTS.items():
        if C.CELLS[master].KIND not in ("logic", "switch") or not getattr(C.CELLS[master], "COMPLEMENTS", None):
            continue
        for sel in (p for p in C.inputs(master) if p not in data_pins(master)):
            (latch,) = [f"{n}/{q}" for n, (m, ps) in INSTS.items() if C.CELLS[m].KIND == "latch"
                        for q in C.outputs(m) if ps.get(q) == pins[sel]]
            out[f"{latch}->{name}/{sel}"] = []
    return out


# paths that end at a latch input, and the selects from the latches: not compared
LATCHED = {**{f"{s[0]}->{pin}": s[1] for pin, s in source_latch_inputs(NETLIST).items()}, **_selects()}


@pytest.fixture(scope="module")
def blk(tmp_path_factory):
    return block_result(tmp_path_factory)


@pytest.fixture(scope="module")
def res(blk, tmp_path_factory):
    r = B.run_block_sim(blk.run_dir, tmp_path_factory.mktemp("block_sim"))
    print(r.summary())
    return r


def judged(sim, sta, paths=None):
    """The verdict on the path figures: True within the limit, False past it."""
    try:
        B.verdict(B.compare_paths(sim, sta, paths))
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
    return t.corner, t.path, t.edge


def flips(stages) -> bool:
    """An odd number of inverting stages, by the cell modules' functions (read here, not through block_sim): a
    stage whose function is its input's complement inverts; a multiplexer's or switch's function is not one."""
    inverting = 0
    for _, master in stages:
        (out,) = C.outputs(master)
        inverting += C.CELLS[master].FUNCTIONS[out].startswith("!")
    return inverting % 2 == 1


# --- the block as routed ---------------------------------------------------------------------------------

def test_every_path_edge_and_corner_within_limit(res):
    names = {c.name: c for c in res.compared}
    assert sorted(names) == sorted(TIMED)
    keys = sorted(key(t) for t in res.sim)
    assert keys == sorted((k.name, c, e) for k in (TYP, SLOW) for c in names for e in ("rise", "fall"))
    assert keys == sorted(key(t) for t in res.sta)
    for f in res.paths:
        assert f.sim_edge == f.sta_edge == f.want_edge, f
        assert f.ok, f
    B.verdict(res.figures)
    assert res.ok
    print(f"greatest STA-to-simulation difference {res.worst_error * 100:.2f} %")


def test_paths_run_through_the_multiplexers_and_switches(res):
    """Every data input of the 4:1 and 2:1 multiplexer and both switches is on a compared path, each under the
    configuration that selects it: a<k> under {cfg1, cfg0} = k, b<k> under cfg2 = k, e0 under cfg3 = 1, e1 under
    cfg3 = 0 (the block's intent, typed here)."""
    want = {**{f"a{k}->y0": {"cfg0": k & 1, "cfg1": k >> 1} for k in range(4)},
            **{f"b{k}->y1": {"cfg2": k} for k in range(2)}, "e0->y2": {"cfg3": 1}, "e1->y2": {"cfg3": 0}}
    assert {c.name: c.config for c in res.compared} == want
    through = {c.name: c.through for c in res.compared}
    assert through == {**{f"a{k}->y0": [f"mx4/A{k}"] for k in range(4)},
                       **{f"b{k}->y1": [f"mx2/A{k}"] for k in range(2)}, "e0->y2": ["sw0/A"], "e1->y2": ["sw1/A"]}
    # four configurations written, each path measured under one that opens it
    assert len(res.configs) == 4
    for c in res.compared:
        cfg = res.configs[res.config_of[c.name]]
        assert all(cfg[lt] == v for lt, v in c.config.items()), c.name


def test_output_edges_follow_the_cell_functions(res):
    """Paths of both senses are in the block; each simulated output edge is the input edge, turned over by an
    odd number of inverting stages of the structural netlist (the flow's port buffers do not invert)."""
    senses = set()
    for p in res.compared:
        inverting = flips(TIMED[p.name])
        senses.add(inverting)
        for t in res.sim:
            if t.path == p.name:
                assert t.out_edge == ({"rise": "fall", "fall": "rise"}[t.edge] if inverting else t.edge), t
    assert senses == {True, False}


def test_paths_are_the_netlist_and_the_flow_buffers(res):
    """Each path runs through the structural netlist's instances in order, in their masters, with only the
    flow's buffers added; every logic and switch cell of the library is among the stages."""
    start = set(INSTS)
    masters = set()
    for p in res.compared + res.constants:
        own = [(s, m) for s, m in zip(p.stages, p.masters) if s in start]
        want = TIMED[p.name] if p.name in TIMED else CONSTANT[p.out][1]
        assert own == want, p.name
        added = [m for s, m in zip(p.stages, p.masters) if s not in start]
        assert all(block.cell_role(m) == "buffer" for m in added), (p.name, added)
        masters |= set(p.masters)
    assert masters == {n for n, m in C.CELLS.items() if m.KIND in ("logic", "switch")}


def test_paths_of_the_latches_are_found_and_not_compared(res):
    """The paths to the configuration bits' inputs (c<i> to D and DB, we to WE) and from their outputs to the
    selects are traced through the netlist's stages and the flow's buffers, and none is simulated or compared."""
    start = set(INSTS)
    assert sorted(c.name for c in res.latched) == sorted(LATCHED)
    assert len(LATCHED) == 4 * 3 + 10                  # D, DB, WE of four bits; ten selects
    for p in res.latched:
        assert [(s, m) for s, m in zip(p.stages, p.masters) if s in start] == LATCHED[p.name], p.name
        assert all(block.cell_role(m) == "buffer" for s, m in zip(p.stages, p.masters) if s not in start)
    compared = {t.path for t in res.sim} | {t.path for t in res.sta} | {f.what.split()[1] for f in res.paths}
    assert not compared & set(LATCHED)
    assert "cfg3/QB->sw1/C" in res.summary()


def test_configuration_bits_hold_their_values(res):
    """Each bit's Q and QB, in each configuration and corner, at the value written through the write port,
    settled before each data edge and at the phase's end, and never near mid-rail while the data pass."""
    want = sorted((k.name, f"cfg{i}/{p} configuration {n}") for k in (TYP, SLOW) for i in range(4)
                  for p in ("Q", "QB") for n in range(len(res.configs)))
    assert sorted((b.corner, b.path) for b in res.bits) == want
    for b in res.bits:
        n = int(b.path.rsplit(" ", 1)[1])
        latch, pin = b.path.split()[0].split("/")
        assert b.want == str(res.configs[n][latch] ^ (pin == "QB"))
        assert b.ok, b
    top = max(res.bits, key=lambda b: b.peak_v)
    print(f"greatest disturbance of a bit under the data edges: {top}")
    B.verdict_levels(res.bits)


@pytest.mark.parametrize("corner", [TYP, SLOW])
@pytest.mark.parametrize("term", ["worst_v", "peak_v"])
def test_bit_level_just_past_limit_fails(res, corner, term):
    b = next(x for x in res.bits if x.corner == corner.name)
    edge = D.SETTLE_FRAC * b.vdd if term == "worst_v" else b.vdd / 2
    assert replace(b, **{term: edge * 0.999}).ok and not replace(b, **{term: edge * 1.001}).ok
    bad = [replace(x, **{term: edge * 1.001}) if x is b else x for x in res.bits]
    with pytest.raises(B.BlockSimMismatch, match="latch"):
        B.verdict_levels(bad)


def test_constant_outputs_on_their_rails(res):
    """Each output the tie cells hold is simulated at its level (tie constant through the path's functions),
    not timed; each tie cell is the one of that constant."""
    assert sorted(c.out for c in res.constants) == sorted(CONSTANT)
    assert not {c.out for c in res.constants} & {t.path.split("->")[1] for t in res.sta}
    for p in res.constants:
        lit, stages = CONSTANT[p.out]
        const = lit[-1]
        assert set(C.CELLS[p.tie].FUNCTIONS.values()) == {const}
        assert p.level == ({"1": "0", "0": "1"}[const] if flips(stages) else const)
    assert sorted((lv.corner, lv.path) for lv in res.levels) == sorted(
        (k.name, c.name) for k in (TYP, SLOW) for c in res.constants)
    for lv in res.levels:
        assert lv.ok, lv
        assert abs(lv.volts - (lv.vdd if lv.want == "1" else 0.0)) <= lv.worst_v + 1e-12


@pytest.mark.parametrize("corner", [TYP, SLOW])
def test_constant_level_just_past_limit_fails(res, corner):
    lv = next(x for x in res.levels if x.corner == corner.name)
    edge = D.SETTLE_FRAC * lv.vdd
    assert replace(lv, worst_v=edge * 0.999).ok and not replace(lv, worst_v=edge * 1.001).ok
    bad = [replace(x, worst_v=edge * 1.001) if x is lv else x for x in res.levels]
    with pytest.raises(B.BlockSimMismatch, match="constant"):
        B.verdict_levels(bad)
    B.verdict_levels(res.levels)


def test_inputs_as_the_block_states_them(res, blk):
    """The SDC's transition and load; every signal net of the deck carries the SPEF's capacitors (their sum its
    total) and resistors; every path net is one of them."""
    assert res.setup.slew_ns == 0.1 and res.setup.load_pf == 0.005
    assert (res.setup.vin_th, res.setup.vout_th, res.setup.slew_lo, res.setup.slew_hi) == (0.5, 0.5, 0.2, 0.8)
    spef = R.read_spef(blk.results / "6_final.spef")
    deck = (res.run_dir / "spice" / TYP.name / "deck.cir").read_text()
    nets = sorted({n for c in res.compared + res.constants for n in c.nets})
    assert sorted(res.networks) == nets
    for n in nets:
        tag = re.escape(re.sub(r"\W", "_", n))
        caps = [float(v) for v in re.findall(rf"^C{tag}_\d+ \S+ 0 (\S+)$", deck, re.M)]
        assert sum(caps) == pytest.approx(spef[n].total_f, rel=1e-5), n
        assert len(re.findall(rf"^R{tag}_\d+ ", deck, re.M)) == len(spef[n].res) > 0, n
    # the wire resistance is small: R x C/2 summed over the longest path is under 0.1 % of its delay
    p = res.longest()
    assert res.wire_rc(p) * 1e9 < 1e-3 * min(t.delay_ns for t in res.sim if t.path == p.name)


def test_reported_worst_delay_equals_simulated_greatest(res, blk):
    """The figure reports/signoff.md prints, per corner and over corners, against the simulated greatest."""
    assert res.reported == {name: t.worst_delay for name, t in blk.timing.items()}
    over = [f for f in res.worst if f.what == "worst delay over corners"]
    assert len(over) == 1 and over[0].sta == blk.worst_delay and over[0].ok, over
    assert over[0].simulated == max(t.delay_ns for t in res.sim)
    assert max(res.sim, key=lambda t: t.delay_ns).corner == SLOW.name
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
    """The least path delay reported as the worst (at each corner) fails; so does each corner's figure put in the
    other's place, and the least over corners in place of the greatest."""
    least = {c: min(t.delay_ns for t in res.sta if t.corner == c) for c in res.reported}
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
    fails exactly where the path's two edges differ by more than the limit, so a delay swap alone is caught
    only on such paths (how many is printed); the limit check itself is shown to catch a synthetic pair 20 %
    apart."""
    flip = {"rise": "fall", "fall": "rise"}
    relabeled = [replace(t, edge=flip[t.edge]) for t in res.sta]
    assert all(not f.ok for f in B.compare_paths(res.sim, relabeled))
    by = {key(t): t for t in res.sta}
    delays_only = [replace(t, delay_ns=by[t.corner, t.path, flip[t.edge]].delay_ns) for t in res.sta]
    sim_by = {key(t): t for t in res.sim}
    caught = 0
    for f, t in zip(B.compare_paths(res.sim, delays_only), res.sim):
        other = by[t.corner, t.path, flip[t.edge]].delay_ns
        assert f.ok == (abs(other - t.delay_ns) <= LIMIT * other), f
        caught += not f.ok
    spread = max(abs(sim_by[c, p, "rise"].delay_ns - sim_by[c, p, "fall"].delay_ns) / sim_by[c, p, "rise"].delay_ns
                 for c, p, _ in sim_by)
    print(f"greatest simulated rise/fall difference: {spread * 100:.2f} % (limit {LIMIT:.0%}); a delay swap "
          f"alone caught on {caught} of {len(res.sim)} path edges")
    # a pair that differs by 20 %: the delay swap is caught
    sim = [replace(t, delay_ns=t.delay_ns * (1.1 if t.edge == "rise" else 0.9)) for t in res.sim]
    sta = [replace(t, delay_ns=sim_by[key(t)].delay_ns * (1.1 if t.edge == "fall" else 0.9)) for t in res.sta]
    assert all(not f.ok for f in B.compare_paths(sim, sta))


def test_function_of_the_other_sense_fails(res):
    """One stage of one path read as a cell of the other sense (an inverter for a buffer or the reverse): the
    output edges the functions give for that path are the other ones, and its figures fail; the rest pass."""
    p = res.longest()
    swapped = replace(p, senses=[not p.senses[0], *p.senses[1:]])
    paths = [swapped if c is p else c for c in res.compared]
    figs = B.compare_paths(res.sim, res.sta, paths)
    assert [f.ok for f in figs] == [t.path != p.name for t in res.sim]
    assert not judged(res.sim, res.sta, paths) and judged(res.sim, res.sta, res.compared)


def test_swapped_sense_fails(res):
    """OpenSTA's output edge inverted on one path (an inverting sense where the path is not) fails."""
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


# --- the cells and the tracing, on netlists written here --------------------------------------------------------

def test_stage_and_routing_cells_read_from_the_cell_modules(monkeypatch):
    for name, mod in C.CELLS.items():
        cls = K.cell_class(name)
        if mod.KIND == "logic" and not getattr(mod, "COMPLEMENTS", None):
            cell = K.stage_cell(name)
            assert cls == "stage" and [cell.pin_in] == C.inputs(name) and [cell.pin_out] == C.outputs(name)
            assert cell.inverting == (mod.FUNCTIONS[cell.pin_out] == f"!{cell.pin_in}")
        elif cls == "routing":
            rc = K.routing_cell(name)
            assert rc.switch == (mod.KIND == "switch")
            assert sorted(rc.data) == sorted(data_pins(name)) and not any(p.inverting for p in rc.passes)
            with pytest.raises(CheckError):
                K.stage_cell(name)
        elif mod.KIND == "tie":
            assert cls == "tie" and K.tie_value(name) in ("1", "0")
        elif mod.KIND == "latch":
            assert cls == "latch" and K.is_latch(name) and not K.is_physical(name)
        else:
            assert cls == "physical" and K.is_physical(name) and not K.is_latch(name)
    # a cell whose function is neither its input nor the complement, with no selects, is not followed
    nand = types.SimpleNamespace(NAME="plx_nand2_1", PINS=["A", "B", "Y", "VDD", "VSS"], KIND="logic",
                                 FUNCTIONS={"Y": "!(A&B)"})
    monkeypatch.setitem(C.CELLS, "plx_nand2_1", nand)
    with pytest.raises(CheckError, match="only one-input"):
        K.cell_class("plx_nand2_1")
    with pytest.raises(CheckError, match="not a cell of the library"):
        K.stage_cell("plx_xyz_1")


def test_multiplexer_passing_from_its_function():
    """Which data input each select level passes, read from the cells' functions: plx_mux4_1 A<k> at S1 S0 = k,
    plx_mux2_1 A<k> at S = k, plx_tgsw A at C = 1 and nothing at C = 0."""
    mux4 = {p.pin: dict(p.selects) for p in K.routing_cell("plx_mux4_1").passes}
    assert mux4 == {f"A{k}": {"S0": k & 1, "S0B": 1 - (k & 1), "S1": k >> 1, "S1B": 1 - (k >> 1)} for k in range(4)}
    mux2 = {p.pin: dict(p.selects) for p in K.routing_cell("plx_mux2_1").passes}
    assert mux2 == {"A0": {"S": 0, "SB": 1}, "A1": {"S": 1, "SB": 0}}
    sw = K.routing_cell("plx_tgsw")
    assert [(p.pin, dict(p.selects)) for p in sw.passes] == [("A", {"C": 1, "CB": 0})]
    assert [dict(o) for o in sw.off] == [{"C": 0, "CB": 1}]


@pytest.mark.parametrize("expr,values,want", [
    ("(A0&!S)|(A1&S)", {"A0": 1, "A1": 0, "S": 0}, 1), ("(A0&!S)|(A1&S)", {"A0": 1, "A1": 0, "S": 1}, 0),
    ("!A", {"A": 0}, 1), ("A'", {"A": 1}, 0), ("A^B&C", {"A": 1, "B": 1, "C": 0}, 1), ("!(A|B)", {"A": 0, "B": 0}, 1),
])
def test_boolean_functions(expr, values, want):
    """The routing cells' functions are read by the Liberty writer's own evaluator (plaxel.views.liberty)."""
    assert K.evaluate(expr, values) == want


@pytest.mark.parametrize("expr", ["(A", "A B", "A&", "A&Z", "A$B"])
def test_boolean_function_not_read_raises(expr):
    with pytest.raises(CheckError):
        K.evaluate(expr, {"A": 1, "B": 0})


def _route_netlist(**change) -> R.Netlist:
    """A small routing netlist: a 2:1 multiplexer (bit g0) and two switches on one net (bit g1), each bit written
    from its own port through a buffer (DB through an inverter), one write enable."""
    insts = {"wd0": ("plx_buf_1", {"A": "c0", "X": "d0"}), "wn0": ("plx_inv_1", {"A": "d0", "Y": "db0"}),
             "g0": ("plx_cfgbit", {"D": "d0", "DB": "db0", "WE": "we", "Q": "q0", "QB": "qb0"}),
             "wd1": ("plx_buf_1", {"A": "c1", "X": "d1"}), "wn1": ("plx_inv_1", {"A": "d1", "Y": "db1"}),
             "g1": ("plx_cfgbit", {"D": "d1", "DB": "db1", "WE": "we", "Q": "q1", "QB": "qb1"}),
             "m": ("plx_mux2_1", {"A0": "a", "A1": "b", "S": "q0", "SB": "qb0", "X": "nm"}),
             "o": ("plx_inv_1", {"A": "nm", "Y": "y"}),
             "s0": ("plx_tgsw", {"A": "e", "C": "q1", "CB": "qb1", "Y": "ns"}),
             "s1": ("plx_tgsw", {"A": "f", "C": "qb1", "CB": "q1", "Y": "ns"}),
             "o2": ("plx_buf_1", {"A": "ns", "X": "z"})}
    for name, pins in change.items():
        insts[name] = (insts[name][0], {**insts[name][1], **pins})
    return R.Netlist("x", ["a", "b", "e", "f", "c0", "c1", "we"], ["y", "z"], insts)


def test_trace_through_multiplexer_and_switches():
    tr = P.trace_paths(_route_netlist())
    got = {p.name: (p.stages, p.config, p.inverting) for p in tr.paths}
    assert got == {"a->y": (["m", "o"], {"g0": 0}, True), "b->y": (["m", "o"], {"g0": 1}, True),
                   "e->z": (["s0", "o2"], {"g1": 1}, False), "f->z": (["s1", "o2"], {"g1": 0}, False)}
    assert {w.latch: (w.data_port, w.data_sense, w.enable_port, w.enable_sense) for w in tr.writes.values()} == {
        "g0": ("c0", 0, "we", 0), "g1": ("c1", 0, "we", 0)}
    configs, index = P.configurations(tr.paths, tr.latches)
    assert configs == [{"g0": 0, "g1": 1}, {"g0": 1, "g1": 0}]
    assert index == {"a->y": 0, "e->z": 0, "b->y": 1, "f->z": 1}
    assert P.constant_outputs(_route_netlist()) == []


def test_sources_write_each_configuration_then_drive_its_paths():
    """The deck's inputs: per phase the configuration ports at the configuration's values from the phase's start,
    the enable high (from time 0 in the first phase) then low, the inputs of the phase's paths up and down."""
    tr = P.trace_paths(_route_netlist())
    configs, index = P.configurations(tr.paths, tr.latches)
    ramp = 0.1e-9
    phases = D.schedule(configs, ramp)
    lv = D.source_levels(["a", "b", "e", "f", "c0", "c1", "we"], tr, phases, index)
    p0, p1 = phases
    assert lv["c0"] == [(0.0, 0), (p1.start, 1)] and lv["c1"] == [(0.0, 1), (p1.start, 0)]
    assert lv["we"] == [(0.0, 1), (p0.write_fall, 0), (p1.write_rise, 1), (p1.write_fall, 0)]
    assert lv["a"] == lv["e"] == [(0.0, 0), (p0.t_rise, 1), (p0.t_fall, 0)]
    assert lv["b"] == lv["f"] == [(0.0, 0), (p1.t_rise, 1), (p1.t_fall, 0)]
    assert p0.write_fall + ramp < p0.t_rise and p1.start + ramp < p1.write_rise < p1.write_fall < p1.t_rise
    assert D.pwl(lv["we"], 1.2, ramp).startswith("PWL(0.000000e+00 1.2 ")
    with pytest.raises(CheckError, match="overlap"):
        D.pwl([(0.0, 0), (1e-9, 1), (1.05e-9, 0)], 1.2, ramp)


@pytest.mark.parametrize("change,match", [
    ({"m": {"S": "c0"}}, "not by a configuration bit"),             # a select straight from a port
    ({"m": {"SB": "q1"}}, "not the complement"),                    # SB from another bit
    ({"m": {"SB": "q0"}}, "not the complement"),                    # S and SB equal
    ({"s1": {"C": "q1", "CB": "qb1"}}, "no configuration opens"),    # both switches on together
    ({"o": {"Y": "nm"}}, "drivers"),                                 # two drivers that are not switches
    ({"g0": {"WE": "c1"}}, "both"),                                  # an enable that writes another bit
])
def test_netlist_the_tracer_refuses(change, match):
    net = _route_netlist(**change)
    with pytest.raises(CheckError, match=match):
        tr = P.trace_paths(net)
        configs, index = P.configurations(tr.paths, tr.latches)
        D.source_levels(net.inputs, tr, D.schedule(configs, 1e-10), index)


def test_configurations_group_paths_without_sharing_an_output():
    mk = lambda name, cfg: P.BlockPath(name.split("->")[0], name.split("->")[1], [], [], config=cfg)  # noqa: E731
    paths = [mk("a->y", {"g0": 0}), mk("b->y", {"g0": 1}), mk("c->w", {}), mk("d->v", {"g0": 1, "g1": 0})]
    configs, index = P.configurations(paths, ["g0", "g1"])
    assert configs == [{"g0": 0, "g1": 0}, {"g0": 1, "g1": 0}]
    assert index == {"a->y": 0, "b->y": 1, "c->w": 0, "d->v": 1}
    with pytest.raises(CheckError, match="no latches"):
        P.configurations([mk("a->y", {"h": 1})], ["g0"])
    with pytest.raises(CheckError, match="two paths"):            # a path every configuration opens, beside one
        P.configurations([mk("a->y", {}), mk("b->y", {"g0": 1})], ["g0"])


def test_trace_stops_at_a_latch():
    net = R.Netlist("x", ["a", "d", "we"], ["y", "q"], {
        "u0": ("plx_inv_1", {"A": "a", "Y": "n0"}), "u1": ("plx_inv_1", {"A": "n0", "Y": "y"}),
        "w0": ("plx_buf_1", {"A": "d", "X": "bd"}), "w1": ("plx_inv_1", {"A": "bd", "Y": "bdb"}),
        "b0": ("plx_cfgbit", {"D": "bd", "DB": "bdb", "WE": "we", "Q": "bq", "QB": "bqb"}),
        "w3": ("plx_inv_1", {"A": "bqb", "Y": "q"})})
    tr = P.trace_paths(net)
    assert [c.name for c in tr.paths] == ["a->y"] and tr.constants == [] and tr.paths[0].config == {}
    assert sorted((c.name, tuple(c.stages)) for c in tr.latched) == [
        ("b0/QB->q", ("w3",)), ("d->b0/D", ("w0",)), ("d->b0/DB", ("w0", "w1")), ("we->b0/WE", ())]
    assert tr.latches == ["b0"] and P.constant_outputs(net) == []
    del net.instances["b0"][1]["DB"]
    with pytest.raises(CheckError, match="unconnected"):
        P.trace_paths(net)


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
                                        ("gds", "GDS of plx_mux4_1"), ("sta_report", "STA report is missing"),
                                        ("record", "no block run")])
def test_missing_input_raises(blk, tmp_path, what, match):
    run = fake_run(blk, tmp_path / "run")
    if what == "gds":
        (run / "gds" / "plx_mux4_1.gds").unlink()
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
    assert S.parse_sta_edges(text, res.compared, TYP.name)        # the report as written parses
    with pytest.raises(CheckError):
        S.parse_sta_edges(text[: len(text) // 2], res.compared, TYP.name)
    row = re.search(r"^.*mx4/X \(plx_mux4_1\)\n", text, re.M).group(0)
    with pytest.raises(CheckError):
        S.parse_sta_edges(text.replace(row, "", 1), res.compared, TYP.name)
    first = re.search(r"^(.*\^ a0 \(in\))$", text, re.M).group(1)
    with pytest.raises(CheckError):
        S.parse_sta_edges(text.replace(first, first.replace("^", "v"), 1), res.compared, TYP.name)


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
            R.read_spef(p)
    # a path net without parasitics
    nets = R.read_spef(spef)
    paths = P.trace_paths(R.read_verilog(blk.results / "6_final.v")).paths
    B.check_path_parasitics(paths, nets)
    del nets["nm4"]
    with pytest.raises(CheckError, match="nm4"):
        B.check_path_parasitics(paths, nets)


def test_garbled_netlist_raises(blk, tmp_path):
    v = blk.results / "6_final.v"
    text = v.read_text()
    tie = _tie_net(text)
    cases = {
        "broken_connection": text.replace(".A(nm4)", ".A(nm4", 1),
        "cut": text[: text.index("endmodule")],
        "two_drivers": text.replace(".X(nm2)", ".X(nm4)", 1),            # nm4 driven by both multiplexers
        "unknown_cell": re.sub(r"^(\s*)plx_\w+ ia2\b", r"\1plx_nand2_1 ia2", text, count=1, flags=re.M),
        "select_from_a_tie": text.replace(".S(q2)", f".S({tie})", 1),
    }
    for name, bad in cases.items():
        assert bad != text, name
        p = tmp_path / f"{name}.v"
        p.write_text(bad)
        with pytest.raises(CheckError):
            P.trace_paths(R.read_verilog(p))
    tr = P.trace_paths(R.read_verilog(v))
    assert sorted(c.name for c in tr.paths) == sorted(TIMED) and sorted(c.out for c in tr.constants) == sorted(CONSTANT)


def _tie_net(text: str) -> str:
    """The net of the first tie cell's output in a routed netlist."""
    ties = "|".join(n for n, m in C.CELLS.items() if m.KIND == "tie")
    return re.search(rf"^\s*(?:{ties}) \S+ \(\.\w+\((\S+?)\)\)", text, re.M).group(1)


def test_command_without_a_block_run_cannot_decide(tmp_path, capsys):
    assert B.main([str(tmp_path / "no_run"), str(tmp_path / "sim")]) == 2
    assert "could not decide" in capsys.readouterr().err
