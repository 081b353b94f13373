# ---------------------------------------------------------------------------
# kit.py: IHP SG13G2 model loading for design runs
# ---------------------------------------------------------------------------
"""Runs plain ngspice decks on the kit's models, outside sign-off."""

import functools
import os
import re
import subprocess
from pathlib import Path

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

CORNERS = {
    "tt":        {"mos": "tt", "res": "typ", "cap": "typ", "hbt": "typ", "vdd": 3.3, "temp": 27},
    "slow_cold": {"mos": "ss", "res": "wcs", "cap": "wcs", "hbt": "wcs", "vdd": 3.0, "temp": -40},
    "fast_hot":  {"mos": "ff", "res": "bcs", "cap": "bcs", "hbt": "bcs", "vdd": 3.6, "temp": 125},
}


def model_lines(corner="tt"):
    """The .lib cards of one corner."""
    chosen = CORNERS[corner]
    folder = MODELS / "models"
    return [
        f".lib {folder}/cornerMOShv.lib mos_{chosen['mos']}",
        f".lib {folder}/cornerMOSlv.lib mos_{chosen['mos']}",
        f".lib {folder}/cornerRES.lib res_{chosen['res']}",
        f".lib {folder}/cornerCAP.lib cap_{chosen['cap']}",
        f".lib {folder}/cornerHBT.lib hbt_{chosen['hbt']}",
    ]


def spiceinit(folder):
    """Write the start-up file that loads the kit's compiled models, one thread a run."""
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in sorted((MODELS / "osdi").glob("*.osdi"))]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, name="run"):
    """Run one deck in its own folder and return the log. Any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if re.search(r"^\s*(Error|error:)|Timestep too small|aborted", line)]
    if done.returncode or bad:
        raise RuntimeError(f"ngspice failed in {path}: {bad[:2] or done.returncode}")
    return log


@functools.lru_cache(maxsize=None)
def pcell_python():
    """$PYTHON_EXE, checked to import klayout.db, since the kit's PCells run only in a Python that has it."""
    python = os.environ.get("PYTHON_EXE", "")
    if not python:
        raise SystemExit("Error: PYTHON_EXE is not set; the kit's PCells need a Python with the klayout module")
    try:
        done = subprocess.run([python, "-c", "import klayout.db"], capture_output=True, text=True, timeout=300)
    except OSError as error:
        raise SystemExit(f"Error: PYTHON_EXE ({python}) does not run: {error}") from None
    if done.returncode:
        raise SystemExit(f"Error: PYTHON_EXE ({python}) has no klayout module, which the kit's PCells need")
    return python


def open_pcell(kind, params):
    """Runs inside $PYTHON_EXE: one flattened SG13_dev PCell of the kit, with its layout and klayout.db."""
    import sys
    base = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.path[:0] = [str(base), str(base / "pycell4klayout-api/source/python")]
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    cell = layout.create_cell(kind, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"Error: SG13_dev has no PCell {kind}")
    cell.flatten(True)
    return db, layout, cell

