"""Routed block runs (plaxel.signoff.block.run_block) shared by the test modules that need them, run side by side.

    from block_common import block_result
    @pytest.fixture(scope="module")
    def result(tmp_path_factory):
        return block_result(tmp_path_factory)

The library's block is run once per test session: the first caller runs it in <root>/block_shared/run, where
<root> is the session's tmp root common to all pytest-xdist workers, under a file lock; it keeps the result
(pickled) beside the run, and every later caller, in this process or another worker, waits for the lock and
reads the same result. A run that raised is kept as its error: every caller sees the error again (a run that
cannot finish fails). Other runs (background) overlap in threads of this process, as many as
plaxel.signoff.block.flow_runs allows (at most 3, their flow threads within the CPUs).

sleeping_tool puts a hung tool (a script of that name that sleeps) first on PATH, for the time-out tests.
"""
from __future__ import annotations

import os
import threading
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

from plaxel.signoff.block import flow_runs

_LOCK = threading.Lock()
_RUNS: dict[str, Future] = {}
# Runs at once: each is a flow (NUM_CORES threads, plaxel.signoff.block.num_cores), then DRC and LVS; at most 3,
# and the runs times their threads within the CPUs.
_POOL = ThreadPoolExecutor(max_workers=flow_runs(3))


def background(key: str, fn) -> Future:
    """The run named key, started with fn() on its first call."""
    with _LOCK:
        if key not in _RUNS:
            _RUNS[key] = _POOL.submit(fn)
        return _RUNS[key]


def _session_root(tmp_path_factory) -> Path:
    """The session's tmp root: under pytest-xdist each worker's base folder is <root>/popen-gw<N>."""
    base = Path(tmp_path_factory.getbasetemp())
    return base.parent if os.environ.get("PYTEST_XDIST_WORKER") else base


def _shared_library_run(root: Path):
    import fcntl
    import pickle

    from plaxel.signoff import block
    folder = root / "block_shared"
    folder.mkdir(exist_ok=True)
    kept = folder / "result.pickle"
    with open(root / "block_shared.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            if not kept.is_file():
                try:
                    out = {"result": block.run_block(folder / "run")}
                except Exception as e:      # noqa: BLE001 - kept and raised again for every caller
                    out = {"error": e}
                kept.write_bytes(pickle.dumps(out))
            out = pickle.loads(kept.read_bytes())
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)
    if "error" in out:
        raise out["error"]
    return out["result"]


def start_block(tmp_path_factory) -> Future:
    """The library's block (blocks/plx_route), run once per session (see the module's description)."""
    root = _session_root(tmp_path_factory)
    return background("library block", lambda: _shared_library_run(root))


def block_result(tmp_path_factory):
    """The session's BlockResult of the library's block."""
    return start_block(tmp_path_factory).result()


def source_netlist(netlist) -> tuple[list[str], list[str], dict[str, tuple[str, dict[str, str]]]]:
    """A block's structural netlist (the file handed to the flow) read here with its own few lines apart from
    plaxel.signoff.block_sim: inputs, outputs and instance -> (master, pin -> net)."""
    import re
    text = re.sub(r"//[^\n]*", "", Path(netlist).read_text())
    ins = [n.strip() for d in re.findall(r"\binput\s+([^;]+);", text) for n in d.split(",")]
    outs = [n.strip() for d in re.findall(r"\boutput\s+([^;]+);", text) for n in d.split(",")]
    insts = {name: (master, dict(re.findall(r"\.(\w+)\(\s*([^)\s]+)\s*\)", conns)))
             for master, name, conns in re.findall(r"^\s*(plx_\w+)\s+(\w+)\s*\((.*?)\)\s*;", text, re.M | re.S)}
    return ins, outs, insts


def data_pins(master: str) -> list[str]:
    """The inputs a path follows through a cell: every input of a cell with one input; of a multiplexer or switch
    (a cell with COMPLEMENTS) its inputs named A, A0, A1... (the library's data pins; the others are selects)."""
    import re
    from plaxel import cells
    ins = cells.inputs(master)
    mod = cells.CELLS[master]
    if mod.KIND not in ("logic", "switch") or not getattr(mod, "COMPLEMENTS", None):
        return ins
    return [p for p in ins if re.fullmatch(r"A\d*", p)]


def source_paths(netlist) -> dict[str, list[tuple[str, list[tuple[str, str]]]]]:
    """Each output port of a block's structural netlist traced back through every data input: output -> [(the
    input port, the constant 1'b1/1'b0 or the latch output inst/pin it starts from, [(instance, master), ...]
    from there to the output), ...]. Pins by the cell modules (plaxel.cells)."""
    _, outs, _ = source_netlist(netlist)
    return {o: _back(netlist, o) for o in outs}


def source_latch_inputs(netlist) -> dict[str, tuple[str, list[tuple[str, str]]]]:
    """Each input pin of a latch instance (inst/pin) traced back as source_paths traces an output (one path)."""
    from plaxel import cells
    _, _, insts = source_netlist(netlist)
    out = {}
    for name, (master, pins) in insts.items():
        if cells.CELLS[master].KIND == "latch":
            for p in cells.inputs(master):
                (out[f"{name}/{p}"],) = _back(netlist, pins[p])
    return out


def _back(netlist, net: str) -> list[tuple[str, list[tuple[str, str]]]]:
    from plaxel import cells
    ins, _, insts = source_netlist(netlist)
    drivers: dict[str, list] = {}
    for name, (master, pins) in insts.items():
        for out in cells.outputs(master):
            drivers.setdefault(pins[out], []).append((name, master, pins))
    if net in ins or net.startswith("1'b"):
        return [(net, [])]
    found = []
    for name, master, pins in drivers[net]:
        if cells.CELLS[master].KIND == "latch":
            (out,) = [p for p in cells.outputs(master) if pins[p] == net]
            found.append((f"{name}/{out}", []))
            continue
        for pin in data_pins(master):
            found += [(start, stages + [(name, master)]) for start, stages in _back(netlist, pins[pin])]
    return found


def sleeping_tool(monkeypatch, folder: Path, *names: str) -> None:
    """Scripts of these names that never return in time (each sleeps a minute, exec'd so that a time-out's kill
    ends it), put first on PATH: a hung tool."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        script = folder / name
        script.write_text("#!/bin/sh\nexec sleep 60\n")
        script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ.get('PATH', '')}")
