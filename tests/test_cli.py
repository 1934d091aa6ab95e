"""The one command line, python -m plaxel: every command reaches a module with a main(argv); bad input fails."""
import importlib
import subprocess
import sys

import pytest

from conftest import REPO
from plaxel.__main__ import COMMANDS, main


@pytest.mark.parametrize("command", sorted(COMMANDS))
def test_every_command_has_a_main(command):
    assert callable(importlib.import_module(COMMANDS[command]).main)


def test_unknown_command_fails_with_a_message(capsys):
    assert main(["nosuch"]) == 2
    assert "unknown command 'nosuch'" in capsys.readouterr().err


def test_no_command_fails_and_help_passes(capsys):
    assert main([]) == 2
    assert main(["--help"]) == 0
    assert "python -m plaxel grade" in capsys.readouterr().out


def test_a_command_passes_its_arguments_on():
    """drc with no arguments: the runner's own usage line and exit 2 (could not decide), never a pass."""
    done = subprocess.run([sys.executable, "-m", "plaxel", "drc"], cwd=REPO, capture_output=True, text=True)
    assert done.returncode == 2 and "usage: python -m plaxel.signoff.drc" in done.stderr
