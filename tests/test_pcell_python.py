# ---------------------------------------------------------------------------
# test_pcell_python.py: the Python that runs the kit's PCells
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import kit                                     # noqa: E402


@pytest.fixture(autouse=True)
def fresh_cache():
    kit.pcell_python.cache_clear()
    yield
    kit.pcell_python.cache_clear()


def test_unset_python_stops_with_its_name(monkeypatch):
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    with pytest.raises(SystemExit, match="PYTHON_EXE is not set"):
        kit.pcell_python()


def test_python_without_klayout_stops(monkeypatch, tmp_path):
    bare = tmp_path / "python"
    bare.write_text("#!/bin/sh\necho 'No module named klayout' >&2\nexit 1\n")
    bare.chmod(0o755)
    monkeypatch.setenv("PYTHON_EXE", str(bare))
    with pytest.raises(SystemExit, match="has no klayout module"):
        kit.pcell_python()


def test_missing_python_stops(monkeypatch, tmp_path):
    monkeypatch.setenv("PYTHON_EXE", str(tmp_path / "no_such_python"))
    with pytest.raises(SystemExit, match="does not run"):
        kit.pcell_python()


def test_python_with_klayout_is_returned(monkeypatch, tmp_path):
    good = tmp_path / "python"
    good.write_text("#!/bin/sh\nexit 0\n")
    good.chmod(0o755)
    monkeypatch.setenv("PYTHON_EXE", str(good))
    assert kit.pcell_python() == str(good)
    assert os.access(kit.pcell_python(), os.X_OK)
