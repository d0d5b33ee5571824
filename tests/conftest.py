# ============================================================================
# conftest.py  shared fixtures for the package tests
# ============================================================================
import os
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def sine_raw(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("raw")
    raws = {}
    for kind in ("binary", "ascii"):
        raw = folder / f"sine_{kind}.raw"
        environment = dict(os.environ, SPICE_ASCIIRAWFILE="1" if kind == "ascii" else "0")
        subprocess.run(["ngspice", "-b", "-r", str(raw), str(CASES / "sine_tran.sp")], cwd=folder,
                       env=environment, check=True, capture_output=True, timeout=120)
        raws[kind] = raw
    return raws
