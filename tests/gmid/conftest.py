"""gm/ID test set-up."""

import os
import stat
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[2]
# Make the tools package and the stand-in simulator importable.
for folder in (REPOSITORY, Path(__file__).resolve().parent):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from tools.gmid import kit  # noqa: E402

STAND_IN = Path(__file__).with_name("stand_in_ngspice.py")


def pytest_configure(config):
    config.addinivalue_line("markers", "kit: runs ngspice on the SKY130 models")


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """Put a square-law ngspice and an empty model folder in place; return a mode setter."""
    binary = tmp_path / "bin"
    binary.mkdir()
    script = binary / "ngspice"
    script.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{STAND_IN}" "$@"\n')
    script.chmod(script.stat().st_mode | stat.S_IXUSR | stat.S_IXGRP | stat.S_IXOTH)
    monkeypatch.setenv("PATH", f"{binary}{os.pathsep}{os.environ.get('PATH', '')}")

    root = tmp_path / "pdk"
    folder = root / kit.MODEL_FOLDER
    folder.mkdir(parents=True)
    for name in ("parameters_fet_tt.spice", "parameters_fet_ss.spice", *kit.SHARED_MODEL_FILES):
        (folder / name).write_text("* stand-in model file\n")
    monkeypatch.setenv("PDK_ROOT", str(root))

    def set_mode(mode: str) -> None:
        monkeypatch.setenv("GMID_STAND_IN_MODE", mode)

    set_mode("square")
    return set_mode
