"""What a student's cell module takes from the library beyond the helpers the handouts allow.

The handouts allow plaxel.rules, plaxel.template and plaxel.cells.draw. Everything else under plaxel.cells is
flagged: the finished cells (plaxel.cells.plx_*), the plans and helpers that hold a reference cell's
coordinates (plaxel.cells.mux4_plan, plaxel.cells.tgate), the package's own names (plaxel.cells.CELLS) and any
module added there later. Two readings, both reported: the import statements of every file of the solution that
the module loaded (by name, as written), and the values the module binds (a module, a function or class, an
instance of one, or an object of the package's namespace such as CELLS), which also shows an import made at run
time. Runs inside the sandbox (plaxel.grade.child), after the module ran.
"""
from __future__ import annotations

import ast
import sys
from pathlib import Path
from types import ModuleType

LIBRARY = "plaxel.cells"
ALLOWED = ("plaxel.cells.draw",)
SCALARS = (int, float, complex, str, bytes, bool, type(None))


def flagged(name: str) -> bool:
    """A module or name under plaxel.cells (the package itself included) other than the allowed helpers."""
    inside = name == LIBRARY or name.startswith(LIBRARY + ".")
    return inside and not any(name == a or name.startswith(a + ".") for a in ALLOWED)


def statements(source: str | bytes) -> set[str]:
    """The flagged names of a source's import statements: the module imported from, or for a name taken from
    the package (or the package from plaxel) the package's name with it."""
    found = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            found |= {a.name for a in node.names if flagged(a.name)}
        elif isinstance(node, ast.ImportFrom) and node.module and not node.level:
            for a in node.names:
                full = f"{node.module}.{a.name}"
                if flagged(full):
                    found.add(full if node.module in ("plaxel", LIBRARY) else node.module)
    return found


def _bound(value) -> str | None:
    """The flagged origin of a value a module binds, or None."""
    if isinstance(value, ModuleType):
        name = value.__name__
    elif isinstance(value, SCALARS):
        return None
    else:
        name = getattr(value, "__module__", None)
        if name == LIBRARY:
            name = f"{LIBRARY}.{getattr(value, '__name__', type(value).__name__)}"
    if isinstance(name, str) and flagged(name):
        return name
    package = sys.modules.get(LIBRARY)
    for attr, held in (vars(package).items() if package is not None else ()):
        if held is value and not isinstance(held, ModuleType) and not attr.startswith("__"):
            return f"{LIBRARY}.{attr}"
    return None


def bindings(module: ModuleType) -> set[str]:
    found = {_bound(v) for k, v in vars(module).items() if not k.startswith("__")}
    return found - {None}


def solution_files(root: Path) -> list[Path]:
    """The files under root of every module loaded so far (the student's module and the helpers it imported)."""
    root = Path(root).resolve()
    files = set()
    for mod in list(sys.modules.values()):
        path = getattr(mod, "__file__", None)
        if isinstance(path, str) and Path(path).resolve().is_relative_to(root):
            files.add(Path(path).resolve())
    return sorted(files)


def library_imports(module: ModuleType, root: Path) -> list[str]:
    """Every flagged name the module and the solution's files it loaded take from the library, sorted."""
    found = bindings(module)
    files = set(solution_files(root))
    main = getattr(module, "__file__", None)
    if isinstance(main, str):
        files.add(Path(main).resolve())
    for path in sorted(files):
        if path.suffix == ".py":    # a sourceless module shows in its bindings only
            found |= statements(path.read_bytes())
    return sorted(found)
