"""Where the process kit and the tools are, and the kit's layer numbers."""
import os
import shutil
from pathlib import Path

from plaxel import CheckError

KIT = "ihp-sg13g2"

# GDS layer/datatype by the kit's layer name (the kit's sg13g2.lyp and the DRC deck's layers_def.drc).
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "DigiBnd": (16, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}


class KitNotFound(CheckError):
    pass


class ToolMissing(CheckError):
    pass


def cpus() -> int:
    """The CPUs this process may use (os.cpu_count() where the affinity cannot be read): what pools of tool runs
    are sized by."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return os.cpu_count() or 1


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitNotFound("PDK_ROOT is not set")
    return Path(root)


def kit_root(name: str = KIT) -> Path:
    """The installed kit folder; a clear error for a kit that is not installed."""
    path = pdk_root() / name
    if not (path / "libs.tech").is_dir():
        raise KitNotFound(f"process kit '{name}' is not installed under {pdk_root()}")
    return path


def tech(name: str = KIT) -> Path:
    return kit_root(name) / "libs.tech"


def stdcell(name: str = KIT) -> Path:
    """The kit's own standard-cell library (read for comparison only, never copied)."""
    return kit_root(name) / "libs.ref" / "sg13g2_stdcell"


def tool(name: str) -> str:
    """Full path of a command on PATH, or ToolMissing."""
    path = shutil.which(name)
    if not path:
        raise ToolMissing(f"tool '{name}' is not on PATH")
    return path


def python_exe() -> str:
    """The Python that has the klayout module, for the kit's run_drc.py and run_lvs.py."""
    exe = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    if not exe or not Path(exe).exists():
        raise ToolMissing("no Python for the kit's scripts (set PYTHON_EXE)")
    return exe


def kit_env() -> dict:
    """Environment for kit tools: PDK names this kit (the machine default names another)."""
    env = dict(os.environ)
    env["PDK"] = KIT
    env["PDK_ROOT"] = str(pdk_root())
    return env


def run(cmd: list, run_dir: Path, log: Path, what: str, timeout: float, env: dict | None = None) -> tuple[int, str]:
    """Run a tool in run_dir with its output (stdout and stderr) written to log; returns (exit code, output).

    A tool that cannot start or runs past the timeout (a safety net, not a limit) raises CheckError."""
    import subprocess
    try:
        proc = subprocess.run([str(c) for c in cmd], cwd=run_dir, env=env, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace",
                              timeout=timeout)
    except subprocess.TimeoutExpired as e:
        raise CheckError(f"{what} timed out after {timeout} s (log {log})") from e
    except OSError as e:
        raise CheckError(f"{what} could not start: {e}") from e
    Path(log).write_text(proc.stdout)
    return proc.returncode, proc.stdout


def read_layout(gds: Path):
    """A GDS read with KLayout; CheckError when it is missing or unreadable."""
    import klayout.db as kdb
    gds = Path(gds)
    if not gds.is_file():
        raise CheckError(f"GDS not found: {gds}")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as e:
        raise CheckError(f"cannot read GDS {gds}: {e}") from e
    return layout
