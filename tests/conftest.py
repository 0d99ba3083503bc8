# =============================================================================
# conftest.py    ngspice tables written afresh for the reader's tests
# =============================================================================
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def tables(tmp_path_factory):
    """Folder holding rc_wrdata.txt and rc_wrdata_multiscale.txt, written by
    ngspice from tests/cases/rc_wrdata.sp for this session."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed; the reader's tests need it")
    folder = tmp_path_factory.mktemp("wrdata")
    shutil.copy(CASES / "rc_wrdata.sp", folder)
    done = subprocess.run(["ngspice", "-b", "rc_wrdata.sp"], cwd=folder,
                          capture_output=True, text=True, timeout=120)
    if done.returncode != 0 or not (folder / "rc_wrdata.txt").exists():
        pytest.fail(f"ngspice did not write the tables:\n{done.stdout}\n{done.stderr}")
    return folder
