"""Plaxel: an open cell library and graded layout labs for IHP SG13G2."""
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
BUILD = REPO / "build"


class CheckError(RuntimeError):
    """A check could not run or could not decide; never read as a pass."""
