"""How the report names a folder: relative to the repo, never a path of this machine."""
from pathlib import Path

from plaxel import REPO


def shown(path) -> str:
    path = Path(path).resolve()
    try:
        return str(path.relative_to(REPO.resolve()))
    except ValueError:
        return f"{path.name} (outside the repo)"
