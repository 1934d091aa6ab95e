"""A student's cell module run under bubblewrap, in a process of its own, and only its GDS kept.

What the module sees (everything else of the machine is absent): the Python interpreter's prefix and its
site-packages read-only, /usr (with the /bin, /lib, /lib64 links of this machine) read-only, the plaxel package
read-only at /sandbox/lib/plaxel (so that `import plaxel` works, as reference modules need), the solution's
files read-only at /solution, and the run folder writable at /out; / is remounted read-only, so nothing else
can be written. No network (--unshare-all: its own empty network namespace), its own PID namespace, every
capability dropped, killed with the grader (--die-with-parent). Limits, set in the child before the module is
imported (plaxel.grade.child): CPU_S of CPU time, MEMORY_B of address space, FILE_B per written file; WALL_S
of wall-clock time is enforced here.

If bwrap is missing or does not start, the module is not run: never unsandboxed. The GDS that the module leaves
in /out is read back only if it is a regular file (no link, no FIFO) of at most GDS_MAX_B, and copied out
of the run folder before anything reads it.
"""
from __future__ import annotations

import json
import os
import shutil
import signal
import stat
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from plaxel import REPO

CPU_S = 10                  # CPU seconds of the module (drawing a cell takes well under one)
WALL_S = 40                 # wall-clock seconds, for a module that sleeps or waits
MEMORY_B = 1 << 30          # 1 GiB of address space (Python with gdstk and numpy reserves about 0.4 GiB)
FILE_B = 64 << 20           # largest file the module may write
GDS_MAX_B = 32 << 20        # largest GDS read back
RESULT_MAX_B = 16 << 10

SANDBOX_LIB = "/sandbox/lib"
ENV = {"PATH": "/usr/bin:/bin", "HOME": "/out", "LANG": "C.UTF-8", "PYTHONPATH": SANDBOX_LIB,
       "PYTHONNOUSERSITE": "1", "PYTHONDONTWRITEBYTECODE": "1", "OPENBLAS_NUM_THREADS": "1",
       "OMP_NUM_THREADS": "1"}

SANDBOX_NOTE = ("The grader runs your module in a sandbox: it may read only its own solution folder and "
                "Python's libraries, may write only its run folder, and has no network.")


@dataclass
class ModuleRun:
    gds: Path | None        # the cell's GDS, copied out of the sandbox; None when the module gave none
    message: str            # for the student; empty when it worked
    ran: bool               # False: the module was never started (the sandbox could not start)
    imported: list[str]     # what it took from plaxel.cells beyond plaxel.cells.draw (plaxel.grade.imports)


def python_dirs() -> list[Path]:
    """Folders the interpreter needs: its prefixes and every site-packages on sys.path (never the repo)."""
    dirs = {Path(p).resolve() for p in (sys.prefix, sys.base_prefix, sys.exec_prefix)}
    for entry in sys.path:
        p = Path(entry or ".").resolve()
        if p.name in ("site-packages", "dist-packages") and p.is_dir():
            dirs.add(p)
    repo = REPO.resolve()
    keep = sorted(d for d in dirs if d.is_dir() and not (d == repo or repo in d.parents or d in repo.parents)
                  and d != Path("/"))
    # Drop a folder already inside another that is kept.
    return [d for d in keep if not any(o != d and o in d.parents for o in keep)]


def bwrap_command(bwrap: str, solution: Path, out: Path, args: list[str]) -> list[str]:
    cmd = [bwrap, "--unshare-all", "--die-with-parent", "--new-session", "--cap-drop", "ALL", "--clearenv"]
    for k, v in ENV.items():
        cmd += ["--setenv", k, v]
    cmd += ["--ro-bind", "/usr", "/usr"]
    for top in ("/bin", "/sbin", "/lib", "/lib32", "/lib64"):
        p = Path(top)
        if p.is_symlink():
            cmd += ["--symlink", os.readlink(p), top]
        elif p.is_dir():
            cmd += ["--ro-bind", top, top]
    for d in python_dirs():
        if not str(d).startswith("/usr/"):
            cmd += ["--ro-bind", str(d), str(d)]
    cmd += ["--ro-bind", str((REPO / "plaxel").resolve()), f"{SANDBOX_LIB}/plaxel",
            "--ro-bind", str(solution.resolve()), "/solution",
            "--bind", str(out.resolve()), "/out",
            "--proc", "/proc", "--dev", "/dev", "--chdir", "/out", "--remount-ro", "/"]
    return cmd + [str(Path(sys.executable).resolve()), "-s", "-m", "plaxel.grade.child", *args]


def read_regular(path: Path, limit: int) -> bytes | None:
    """The bytes of a regular file (never through a link, never a FIFO or device), or None; over limit: None."""
    try:
        fd = os.open(path, os.O_RDONLY | os.O_NOFOLLOW | os.O_NONBLOCK)
    except OSError:
        return None
    try:
        st = os.fstat(fd)
        if not stat.S_ISREG(st.st_mode) or st.st_size > limit:
            return None
        with os.fdopen(fd, "rb", closefd=False) as f:
            return f.read(limit + 1)[:limit]
    finally:
        os.close(fd)


def _result(out: Path) -> dict:
    raw = read_regular(out / "result.json", RESULT_MAX_B)
    try:
        res = json.loads(raw) if raw else {}
    except ValueError:
        res = {}
    if not isinstance(res, dict):
        res = {}
    return {"status": str(res.get("status", "")), "detail": str(res.get("detail", ""))[:800]}


def run_module(module_file: str, cell: str, solution: Path, run_dir: Path, gds_out: Path) -> ModuleRun:
    """Run solution/module_file's draw() in the sandbox with run_dir/sandbox writable; its GDS goes to gds_out."""
    name = module_file
    bwrap = shutil.which("bwrap")
    if not bwrap:
        return ModuleRun(None, f"Your module {name} was not run: the grader's sandbox (bubblewrap, bwrap) is not "
                               "installed on this machine. Tell the instructor.", False, [])
    out = Path(run_dir) / "sandbox"
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    cmd = bwrap_command(bwrap, solution, out, [module_file, cell, str(CPU_S), str(MEMORY_B), str(FILE_B)])
    try:
        proc = subprocess.Popen(cmd, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                start_new_session=True)
    except OSError as e:
        return ModuleRun(None, f"Your module {name} was not run: the grader's sandbox could not start ({e}). "
                               "Tell the instructor.", False, [])
    try:
        output, _ = proc.communicate(timeout=WALL_S)
        timed_out = False
    except subprocess.TimeoutExpired:
        os.killpg(proc.pid, signal.SIGKILL)
        output, _ = proc.communicate()
        timed_out = True
    text = output.decode(errors="replace")
    (Path(run_dir) / "sandbox.out").write_text(text[-20000:])
    started = read_regular(out / "started", 16) is not None
    if not started:
        first = next((ln for ln in text.splitlines() if ln.strip()), "no message")
        return ModuleRun(None, f"Your module {name} was not run: the grader's sandbox could not start "
                               f"(bwrap: {first[:200]}). Tell the instructor.", False, [])
    res = _result(out)
    rc = proc.returncode
    if timed_out:
        return ModuleRun(None, f"Your module {name} did not finish within {WALL_S} s and was stopped "
                               "(does it loop forever or wait for something?).", True, [])
    if res["status"] == "ok":
        data = read_regular(out / f"{cell}.gds", GDS_MAX_B)
        if data is None:
            return ModuleRun(None, f"Your module {name} returned a cell but no GDS of at most "
                                   f"{GDS_MAX_B >> 20} MiB could be read back from it.", True, [])
        gds_out = Path(gds_out)
        gds_out.parent.mkdir(parents=True, exist_ok=True)
        gds_out.write_bytes(data)
        return ModuleRun(gds_out, "", True, res["detail"].split())
    if res["status"] == "memory":
        why = f"ran out of memory (the limit is {MEMORY_B >> 20} MiB){': ' + res['detail'] if res['detail'] else ''}"
    elif res["status"] == "raised":
        why = f"raised {res['detail']}. {SANDBOX_NOTE}"
    elif res["status"] == "no-draw":
        why = "has no function draw() (it must define draw() returning a gdstk.Cell)"
    elif res["status"] == "not-a-cell":
        why = f"draw() returned a {res['detail']}, not a gdstk.Cell"
    elif res["status"] == "unwritable":
        why = f"returned a cell that cannot be written as GDS ({res['detail']})"
    elif rc in (-signal.SIGXCPU, 128 + signal.SIGXCPU, -signal.SIGKILL, 128 + signal.SIGKILL):
        why = f"used more than {CPU_S} s of CPU time and was stopped (does it loop forever?)"
    else:
        why = f"ended without returning a cell (exit status {rc})"
    return ModuleRun(None, f"Your module {name} {why}", True, [])
