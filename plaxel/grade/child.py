"""Runs inside the sandbox: load one student module, call draw(), write the cell's GDS into the run folder.

    python -m plaxel.grade.child MODULE_FILE CELL CPU_S MEMORY_B FILE_B

The sandbox (plaxel.grade.sandbox) shows the solution folder read-only at /solution and the run folder
writable at /out. Limits are set here, first, with resource.setrlimit, before the student's code is imported.
Writes /out/started at once, then /out/<CELL>.gds and /out/result.json ({"status", "detail"}; with "ok", the detail
lists what the module takes from the library beyond the allowed helpers, plaxel.grade.imports); the grader treats
both as untrusted (the student's code ran in the same process and could have written them).
"""
import json
import resource
import sys
import traceback
from pathlib import Path

from plaxel.grade.imports import library_imports

OUT = Path("/out")
SOLUTION = Path("/solution")


def _limit(what: int, value: int, hard_extra: int = 0) -> None:
    resource.setrlimit(what, (value, value + hard_extra))


def _where(exc: BaseException) -> str:
    """The last line of the student's files in the traceback, as 'line N of FILE'."""
    frames = [f for f in traceback.extract_tb(exc.__traceback__) if f.filename.startswith(str(SOLUTION) + "/")]
    if not frames:
        return ""
    f = frames[-1]
    return f" (line {f.lineno} of {Path(f.filename).name})"


def _result(status: str, detail: str = "") -> int:
    (OUT / "result.json").write_text(json.dumps({"status": status, "detail": detail[:800]}))
    return 0


def main(argv: list[str]) -> int:
    module_file, cell, cpu_s, memory_b, file_b = argv[0], argv[1], int(argv[2]), int(argv[3]), int(argv[4])
    (OUT / "started").write_text("1")
    _limit(resource.RLIMIT_CORE, 0)
    _limit(resource.RLIMIT_CPU, cpu_s, 2)          # SIGXCPU at the soft limit, SIGKILL two seconds later
    _limit(resource.RLIMIT_AS, memory_b)
    _limit(resource.RLIMIT_FSIZE, file_b)
    import importlib.util
    import gdstk
    sys.path.insert(0, str(SOLUTION))
    try:
        spec = importlib.util.spec_from_file_location(f"student_{cell}", SOLUTION / module_file)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        draw = getattr(module, "draw", None)
        if not callable(draw):
            return _result("no-draw")
        cell_obj = draw()
    except MemoryError as e:
        return _result("memory", f"{type(e).__name__}{_where(e)}")
    except BaseException as e:                       # the student's code: anything it raises is reported
        return _result("raised", f"{type(e).__name__}: {e}{_where(e)}")
    if not isinstance(cell_obj, gdstk.Cell):
        return _result("not-a-cell", type(cell_obj).__name__)
    try:
        lib = gdstk.Library("student", unit=1e-6, precision=1e-9)
        lib.add(cell_obj, *cell_obj.dependencies(True))
        lib.write_gds(str(OUT / f"{cell}.gds"))
    except MemoryError as e:
        return _result("memory", type(e).__name__)
    except Exception as e:
        return _result("unwritable", f"{type(e).__name__}: {e}")
    return _result("ok", " ".join(library_imports(module, SOLUTION)))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
