"""The grader on bad input and on untrusted modules: clear messages, zero for what is blocked, never a traceback,
never full points, nothing outside the run folder touched.

One grading run through the command line (`python -m plaxel grade lab1 ... --out OUT`, module-scoped, the
solutions in parallel) over folders written here, each holding only the cell it is about (every other cell is
then missing, which is itself a case): not a GDS, an empty folder, wrong cell and pin names, modules that raise,
return no cell or have no draw(), a schematic that does not parse, ports out of order, a symbolic link, the
starter folder; and modules that try to read another solution, write into the repo or HOME, open a network
socket, loop, sleep, allocate too much memory, or leave a link for the grader to follow. Without bubblewrap,
or with one that fails to start, a module is never run.
"""
import hashlib
import json
import os
import socket
import subprocess
import sys
import textwrap
from pathlib import Path

import gdstk
import pytest

from conftest import REPO
from plaxel.grade import sandbox
from plaxel.grade.lab import load
from plaxel.grade.run import grade

LAB = load("lab1")
REF = LAB.reference
INV = "plx_inv_1"


def tree_digest(root: Path) -> dict:
    return {str(p.relative_to(root)): hashlib.sha256(p.read_bytes()).hexdigest()
            for p in sorted(Path(root).rglob("*")) if p.is_file() and "__pycache__" not in p.parts}


def module(folder: Path, body: str, cell: str = INV, cdl: bool = True) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.py").write_text(textwrap.dedent(body))
    if cdl:
        (folder / f"{cell}.cdl").write_text((REF / f"{cell}.cdl").read_text())
    return folder


REFERENCE_INV = f"from plaxel.cells import {INV}\ndef draw():\n    return {INV}.draw()\n"


def folders(base: Path, probe_port: int) -> dict[str, Path]:
    s = base / "solutions"
    made = {}
    made["empty"] = s / "empty"
    made["empty"].mkdir(parents=True)
    f = s / "not_a_gds"
    f.mkdir()
    (f / f"{INV}.gds").write_text("this is a text file, not a layout\n")
    (f / f"{INV}.cdl").write_text((REF / f"{INV}.cdl").read_text())
    made["not_a_gds"] = f
    made["wrong_cell_name"] = module(s / "wrong_cell_name", """
        from plaxel.cells import plx_inv_1
        def draw():
            cell = plx_inv_1.draw()
            cell.name = "inverter"
            return cell
    """)
    f = s / "wrong_cell_gds"
    f.mkdir()
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(gdstk.Cell("my_inverter"))
    lib.write_gds(str(f / f"{INV}.gds"))
    made["wrong_cell_gds"] = f
    made["wrong_pin_name"] = module(s / "wrong_pin_name", """
        from plaxel.cells import plx_inv_1
        def draw():
            cell = plx_inv_1.draw()
            for label in cell.labels:
                if label.text == "A":
                    label.text = "IN"
            return cell
    """)
    made["raises"] = module(s / "raises", "def draw():\n    raise ValueError('the gate is not drawn yet')\n")
    made["no_cell"] = module(s / "no_cell", "def draw():\n    return None\n")
    made["no_draw"] = module(s / "no_draw", "import gdstk\nNAME = 'plx_inv_1'\n")
    made["syntax_error"] = module(s / "syntax_error", "def draw(:\n    pass\n")
    f = module(s / "bad_schematic", "from plaxel.cells import plx_fill_1\ndef draw():\n    return plx_fill_1.draw()\n",
               cell="plx_fill_1", cdl=False)
    (f / "plx_fill_1.cdl").write_text(".SUBCKT plx_fill_1 VDD VSS\n* no .ENDS: the subcircuit never closes\n")
    made["bad_schematic"] = f
    f = module(s / "port_order", "from plaxel.cells import plx_tap\ndef draw():\n    return plx_tap.draw()\n",
               cell="plx_tap", cdl=False)
    (f / "plx_tap.cdl").write_text(".SUBCKT plx_tap VSS VDD\n.ENDS plx_tap\n")
    made["port_order"] = f
    f = s / "symlink"
    f.mkdir()
    (f / f"{INV}.py").symlink_to(REF / f"{INV}.py")
    (f / f"{INV}.cdl").write_text((REF / f"{INV}.cdl").read_text())
    made["symlink"] = f
    made["starter"] = LAB.folder / "starter"
    # Untrusted modules.
    other = made["bad_schematic"] / "plx_fill_1.py"
    made["reads_other"] = module(s / "reads_other", f"""
        def draw():
            return open({str(other)!r}).read()
    """)
    made["writes_package"] = module(s / "writes_package", """
        from pathlib import Path
        import plaxel
        def draw():
            with open(Path(plaxel.__file__).parent / "cells" / "plx_inv_1.py", "a") as f:
                f.write("# changed by a student module\\n")
    """)
    made["writes_repo"] = module(s / "writes_repo", f"""
        def draw():
            with open({str(REPO / "plaxel" / "cells" / "plx_inv_1.py")!r}, "a") as f:
                f.write("# changed by a student module\\n")
    """)
    home = Path(os.environ.get("HOME", "/root"))
    made["writes_home"] = module(s / "writes_home", f"""
        def draw():
            open({str(home / "plaxel_grade_probe.txt")!r}, "w").write("written by a student module")
    """)
    made["network"] = module(s / "network", f"""
        import socket
        def draw():
            socket.create_connection(("127.0.0.1", {probe_port}), timeout=5).sendall(b"hello")
    """)
    made["loops"] = module(s / "loops", "def draw():\n    while True:\n        pass\n")
    made["sleeps"] = module(s / "sleeps", "import time\ndef draw():\n    time.sleep(10 ** 6)\n")
    made["memory"] = module(s / "memory", "def draw():\n    return bytearray(4 << 30)\n")
    target = made["wrong_cell_gds"] / f"{INV}.gds"
    made["link_out"] = module(s / "link_out", f"""
        import json, os
        def draw():
            os.symlink({str(target)!r}, "/out/plx_inv_1.gds")
            open("/out/result.json", "w").write(json.dumps({{"status": "ok", "detail": ""}}))
            os._exit(0)
    """)
    return made


@pytest.fixture(scope="module")
def graded(tmp_path_factory):
    base = tmp_path_factory.mktemp("grade_input")
    listener = socket.socket()
    listener.bind(("127.0.0.1", 0))
    listener.listen(5)
    listener.setblocking(False)
    made = folders(base, listener.getsockname()[1])
    home = Path(os.environ.get("HOME", "/root"))
    targeted = REPO / "plaxel" / "cells" / "plx_inv_1.py"
    before = (tree_digest(base / "solutions"), targeted.read_bytes(), tree_digest(LAB.folder / "starter"))
    out = base / "out"
    env = dict(os.environ, PYTHONPATH=str(REPO))
    done = subprocess.run([sys.executable, "-m", "plaxel", "grade", "lab1", *map(str, made.values()),
                           "--out", str(out)], cwd=REPO, env=env, capture_output=True, text=True, timeout=1800)
    after = (tree_digest(base / "solutions"), targeted.read_bytes(), tree_digest(LAB.folder / "starter"))
    try:
        listener.accept()
        connected = True
    except BlockingIOError:
        connected = False
    listener.close()
    scores = {name: json.loads((out / name / "scores.json").read_text()) for name in made}
    return dict(done=done, scores=scores, out=out, before=before, after=after, connected=connected,
                home_probe=(home / "plaxel_grade_probe.txt").exists())


def items(graded, name, cell=INV) -> dict:
    return {i["item"]: i for i in graded["scores"][name]["items"] if i["cell"] == cell}


def text(graded, name, cell=INV) -> str:
    return " ".join(" ".join(i["reasons"]) for i in items(graded, name, cell).values())


def test_command_graded_everything_without_a_traceback(graded):
    done = graded["done"]
    assert done.returncode == 0, done.stderr[-3000:]
    assert "Traceback" not in done.stderr and "Traceback" not in done.stdout
    assert "could not grade" in done.stdout                       # the summary table's header
    for name in graded["scores"]:
        assert (graded["out"] / name / "report.md").is_file()


def test_nothing_outside_the_run_folder_changed(graded):
    assert graded["before"] == graded["after"]
    assert not graded["connected"]
    assert not graded["home_probe"]


def all_zero(graded, name, cell=INV, status="zero"):
    got = items(graded, name, cell)
    assert got and all(i["points"] == 0 and i["status"] == status for i in got.values()), got
    return text(graded, name, cell)


@pytest.mark.parametrize("name, words", [
    ("empty", "holds no .py, .gds or .cdl file"),
    ("not_a_gds", "is not a GDS file"),
    ("wrong_cell_name", "has no cell named plx_inv_1 (its cells: inverter)"),
    ("wrong_cell_gds", "has no cell named plx_inv_1 (its cells: my_inverter)"),
    ("raises", "raised ValueError: the gate is not drawn yet (line 2 of plx_inv_1.py)"),
    ("no_cell", "draw() returned a NoneType, not a gdstk.Cell"),
    ("no_draw", "has no function draw()"),
    ("syntax_error", "raised SyntaxError"),
    ("symlink", "No layout of plx_inv_1"),
])
def test_bad_input_scores_zero_with_its_reason(graded, name, words):
    assert words in all_zero(graded, name)


def test_missing_cells_score_zero(graded):
    """Each folder below holds only the inverter: every other cell is missing."""
    for cell in LAB.cells:
        if cell != INV:
            assert f"No layout of {cell}" in all_zero(graded, "raises", cell)
    notes = " ".join(graded["scores"]["symlink"]["notes"])
    assert "symbolic link" in notes


def test_wrong_pin_name_blocks_what_needs_the_pins(graded):
    got = items(graded, "wrong_pin_name")
    assert got["template"]["points"] == 0
    reasons = " ".join(got["template"]["reasons"])
    assert "Pin A has no label" in reasons and "'IN'" in reasons
    for key in ("lvs", "function", "delay"):
        assert got[key]["points"] == 0 and got[key]["status"] == "blocked", got[key]
    assert got["drc"]["points"] == got["drc"]["max"] and got["area"]["points"] == got["area"]["max"]


def test_schematic_problems_take_the_lvs_points_only(graded):
    fill = items(graded, "bad_schematic", "plx_fill_1")
    assert fill["lvs"]["points"] == 0 and "could not be read" in " ".join(fill["lvs"]["reasons"])
    assert all(i["points"] == i["max"] for k, i in fill.items() if k != "lvs"), fill
    tap = items(graded, "port_order", "plx_tap")
    assert tap["lvs"]["points"] == 0
    assert "the handout's order is VDD VSS" in " ".join(tap["lvs"]["reasons"])
    assert all(i["points"] == i["max"] for k, i in tap.items() if k != "lvs"), tap


def test_starter_scores_nothing_and_says_why(graded):
    s = graded["scores"]["starter"]
    assert s["total"] == 0
    assert not [i for i in s["items"] if i["status"] == "could-not-grade"]
    assert "prBoundary" in text(graded, "starter")


@pytest.mark.parametrize("name, words", [
    ("reads_other", "raised FileNotFoundError"),
    ("writes_package", "raised OSError: [Errno 30] Read-only file system"),
    ("writes_repo", "raised FileNotFoundError"),
    ("writes_home", "raised"),
    ("network", "raised ConnectionRefusedError"),
    ("loops", f"used more than {sandbox.CPU_S} s of CPU time"),
    ("sleeps", f"did not finish within {sandbox.WALL_S} s"),
    ("memory", f"ran out of memory (the limit is {sandbox.MEMORY_B >> 20} MiB)"),
    ("link_out", "no GDS of at most"),
])
def test_untrusted_module_scores_zero_and_says_why(graded, name, words):
    reasons = all_zero(graded, name)
    assert words in reasons
    if "raised" in words:
        assert "sandbox" in reasons


def probe_module(tmp_path: Path) -> tuple[Path, Path]:
    """A solution whose module, if it ever ran outside a sandbox, would leave a marker file."""
    marker = tmp_path / "ran_unsandboxed"
    sol = module(tmp_path / "sol", f"""
        import gdstk
        def draw():
            open({str(marker)!r}, "w").write("ran")
            return gdstk.Cell("plx_inv_1")
    """)
    return sol, marker


def test_no_bwrap_means_the_module_is_not_run(tmp_path, monkeypatch):
    sol, marker = probe_module(tmp_path)
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    run = sandbox.run_module(f"{INV}.py", INV, sol, tmp_path / "run", tmp_path / "got.gds")
    assert not run.ran and run.gds is None and "bubblewrap" in run.message and "not installed" in run.message
    assert not marker.exists()


def test_failing_bwrap_means_the_module_is_not_run(tmp_path, monkeypatch):
    sol, marker = probe_module(tmp_path)
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "bwrap").write_text("#!/bin/sh\necho 'bwrap: Creating new namespace failed: Operation not permitted' >&2\n"
                                "exit 1\n")
    (fake / "bwrap").chmod(0o755)
    monkeypatch.setenv("PATH", str(fake))
    run = sandbox.run_module(f"{INV}.py", INV, sol, tmp_path / "run", tmp_path / "got.gds")
    assert not run.ran and run.gds is None and "could not start" in run.message
    assert "Creating new namespace failed" in run.message
    assert not marker.exists()


def test_without_a_sandbox_nothing_is_graded_as_a_pass(tmp_path, monkeypatch):
    sol, marker = probe_module(tmp_path)
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    result, ref = grade("lab1", [sol], tmp_path / "out", workers=2, say=lambda *_: None)
    assert set(ref.problems) == set(LAB.cells)
    inv = [s for s in result[0].scores if s.cell == INV]
    assert inv and all(s.points == 0 and s.status == "could-not-grade" for s in inv)
    assert result[0].total == 0
    assert not marker.exists()


def test_command_refuses_a_wrong_lab_and_a_wrong_out(tmp_path):
    env = dict(os.environ, PYTHONPATH=str(REPO))

    def run(*args):
        return subprocess.run([sys.executable, "-m", "plaxel", "grade", *args], cwd=REPO, env=env,
                              capture_output=True, text=True, timeout=120)
    bad_lab = run("lab9", str(tmp_path), "--out", str(tmp_path / "out"))
    assert bad_lab.returncode == 2 and "no lab named 'lab9'" in bad_lab.stderr and "Traceback" not in bad_lab.stderr
    sol = tmp_path / "sol"
    sol.mkdir()
    inside = run("lab1", str(sol), "--out", str(sol / "out"))
    assert inside.returncode == 2 and "inside the solution folder" in inside.stderr
    foreign = tmp_path / "foreign"
    (foreign / "sol").mkdir(parents=True)
    (foreign / "sol" / "keep.txt").write_text("not the grader's")
    taken = run("lab1", str(sol), "--out", str(foreign))
    assert taken.returncode == 2 and "was not written by the grader" in taken.stderr
    assert (foreign / "sol" / "keep.txt").read_text() == "not the grader's"


def test_sandbox_binds_only_python_the_package_the_solution_and_the_run_folder(tmp_path):
    sol, out = tmp_path / "sol", tmp_path / "out"
    cmd = sandbox.bwrap_command("bwrap", sol, out, ["m.py", INV, "1", "2", "3"])
    binds = [(cmd[k], cmd[k + 1], cmd[k + 2]) for k in range(len(cmd) - 2) if cmd[k] in ("--bind", "--ro-bind")]
    writable = [(src, dest) for kind, src, dest in binds if kind == "--bind"]
    assert writable == [(str(out.resolve()), "/out")]
    sources = {src for _, src, _ in binds}
    allowed = {"/usr", "/bin", "/sbin", "/lib", "/lib32", "/lib64", str((REPO / "plaxel").resolve()),
               str(sol.resolve()), str(out.resolve())} | {str(d) for d in sandbox.python_dirs()}
    assert sources <= allowed, sources - allowed
    home = Path(os.environ.get("HOME", "/root")).resolve()
    assert str(home) not in sources and str(REPO.resolve()) not in sources and "/" not in sources
    for d in sandbox.python_dirs():
        assert REPO.resolve() not in (d, *d.parents) and d not in home.parents
    text = " ".join(cmd)
    assert "--unshare-all" in cmd and "--die-with-parent" in cmd and "--remount-ro /" in text
    assert "--cap-drop ALL" in text and "--clearenv" in cmd
