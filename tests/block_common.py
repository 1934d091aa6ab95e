"""One routed block run (plaxel.signoff.block.run_block) per test session, shared by the modules that need it.

    from block_common import block_result
    @pytest.fixture(scope="module")
    def result(tmp_path_factory):
        return block_result(tmp_path_factory)

A pytest fixture imported into two modules is set up once per module, so the run is cached here instead:
the first caller runs the block in a folder of the session's tmp dir, later callers get the same result.
A run that raised is not cached as a result: each caller sees the error again (a run that cannot finish fails).
"""
from __future__ import annotations

import threading

_LOCK = threading.Lock()
_CACHE: dict = {}


def block_result(tmp_path_factory):
    """The session's BlockResult of plx_chain, run once in <session tmp>/block_shared*/run."""
    from plaxel.signoff import block
    with _LOCK:
        if "result" not in _CACHE:
            if "error" in _CACHE:
                raise _CACHE["error"]
            try:
                _CACHE["result"] = block.run_block(tmp_path_factory.mktemp("block_shared") / "run")
            except Exception as e:      # noqa: BLE001 - kept and raised again for every caller
                _CACHE["error"] = e
                raise
        return _CACHE["result"]
