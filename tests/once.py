"""Expensive kit runs of a test file, done once per pytest session and shared by every pytest-xdist worker.

With `pytest -n N` and the default distribution, the tests of one file land on several workers, and a
module-scoped fixture would run its whole batch of DRC/LVS runs again in each. batch() runs it once: the first
worker takes a lock in the session's shared temporary folder, runs the batch and stores the outcomes there; the
others wait and read them. Every kit run takes one of os.cpu_count() slots shared by all workers (core_slot),
so the runs at once never exceed the cores whatever -n and however many files run batches together.
"""
from __future__ import annotations

import fcntl
import os
import pickle
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path


class Outcome:
    """A finished run: result() returns its value or raises what it raised (as a Future would)."""

    def __init__(self, value=None, error: BaseException | None = None):
        self.value, self.error = value, error

    def result(self):
        if self.error is not None:
            raise self.error
        return self.value


def shared_root(tmp_path_factory) -> Path:
    """The session's temporary folder that every xdist worker sees (the workers' folders are inside it)."""
    base = tmp_path_factory.getbasetemp()
    return base.parent if os.environ.get("PYTEST_XDIST_WORKER") else base


@contextmanager
def _locked(path: Path):
    with open(path, "a") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(fh, fcntl.LOCK_UN)


@contextmanager
def core_slot(root: Path):
    """One of os.cpu_count() slots, shared by all workers of the session, held for the duration of a run."""
    folder = root / "core_slots"
    folder.mkdir(exist_ok=True)
    n = max(1, os.cpu_count() or 1)
    while True:
        for i in range(n):
            fh = open(folder / str(i), "a")
            try:
                fcntl.flock(fh, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                fh.close()
                continue
            try:
                yield
            finally:
                fcntl.flock(fh, fcntl.LOCK_UN)
                fh.close()
            return
        time.sleep(0.1)


def batch(tmp_path_factory, key: str, jobs) -> dict[str, Outcome]:
    """Run jobs(folder, submit) once per session: jobs calls submit(name, fn, *deps) for each run, where fn
    takes the results of the named deps (runs submitted before it) and runs in its own thread, holding a core
    slot only while it is not waiting for deps. Returns {name: Outcome}."""
    root = shared_root(tmp_path_factory)
    folder = root / f"batch_{key}"
    folder.mkdir(exist_ok=True)
    stored = folder / "outcomes.pickle"
    with _locked(folder / "lock"):
        if stored.is_file():
            return pickle.loads(stored.read_bytes())
        futures = {}
        with ThreadPoolExecutor(max(1, os.cpu_count() or 1) * 2) as pool:
            def submit(name, fn, *deps):
                def go():
                    args = [futures[d].result() for d in deps]
                    with core_slot(root):
                        return fn(*args)
                futures[name] = pool.submit(go)
            jobs(folder, submit)
            outcomes = {}
            for name, fut in futures.items():
                try:
                    outcomes[name] = Outcome(fut.result())
                except (KeyboardInterrupt, SystemExit):
                    raise
                except BaseException as exc:      # kept (pytest.fail too): the test that reads it re-raises it
                    outcomes[name] = Outcome(error=exc)
        try:
            stored.write_bytes(pickle.dumps(outcomes))
        except (pickle.PicklingError, TypeError, AttributeError):
            pass                                  # not shareable: the other workers run the batch themselves
        return outcomes
