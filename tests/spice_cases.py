# ---------------------------------------------------------------------------
# spice_cases.py: runs the known-answer decks of tests/cases
# ---------------------------------------------------------------------------
"""ngspice must be on PATH. Without it the tests that use this fail, they are not skipped."""

import re
import shutil
import subprocess
from pathlib import Path

CASES  = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def run(name):
    """Runs one case deck and returns (figures, log)."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    result = subprocess.run([ngspice, "-b", name], cwd=CASES, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, log
