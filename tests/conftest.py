"""Shared fixtures: the library built from the working tree, and damaged copies of the repo."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
sys.path.insert(0, str(REPO))


@pytest.fixture(scope="session")
def built(tmp_path_factory) -> Path:
    """Every cell and composition built once from this working tree (GDS and CDL)."""
    from plaxel import library
    out = tmp_path_factory.mktemp("built")
    library.build(out)
    library.compose(out)
    return out


def copy_repo(dest: Path) -> Path:
    """A copy of the source tree without build outputs."""
    ignore = shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache", "*.gds")
    shutil.copytree(REPO, dest, ignore=ignore)
    return dest


def patched_repo(patch: str, dest: Path) -> Path:
    """A copy of the repo with the deliberate test bug tests/cases/<patch> applied; fails if it does not apply."""
    copy = copy_repo(dest)
    path = CASES / patch
    if not path.is_file():
        pytest.fail(f"deliberate test bug {path} is missing")
    done = subprocess.run(["git", "apply", "--unsafe-paths", "--directory=.", str(path)],
                          cwd=copy, capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"deliberate test bug {patch} no longer applies to the source (its context lines changed; "
                    f"write the patch again against today's files): {done.stderr.strip()}")
    return copy


def run_in(copy: Path, *args: str, check: bool = True) -> subprocess.CompletedProcess:
    """Run `python -m ...` inside a repo copy, importing that copy's plaxel."""
    env = dict(os.environ, PYTHONPATH=str(copy))
    return subprocess.run([sys.executable, *args], cwd=copy, env=env, check=check,
                          capture_output=True, text=True)


def pool_size(side_by_side: int = 1) -> int:
    """Tool processes (ngspice, the grader's runs) for each of side_by_side runs a test starts at once: the cores
    over the pytest-xdist workers (PYTEST_XDIST_WORKER_COUNT) and those runs; 1 when the worker count cannot be read (pytest alone, or
    a count that is not a number), since other test processes may share the cores."""
    try:
        n = int(os.environ["PYTEST_XDIST_WORKER_COUNT"])
    except (KeyError, ValueError):
        return 1
    return max(1, (os.cpu_count() or 1) // (max(1, n) * side_by_side))
