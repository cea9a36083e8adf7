import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run_ngspice(deck, folder):
    """Run a deck in batch mode inside folder; fail on any ngspice error."""
    program = shutil.which("ngspice")
    if program is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run([program, "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        pytest.fail(f"ngspice failed on {deck.name}:\n{log}")
    return log


def run_module(module, *args, env=None):
    """Run a giadu CLI from the project root, as a bench's post line does."""
    return subprocess.run([sys.executable, "-m", module, *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, env=env)


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def assert_failed(result):
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert result.stderr.strip()
