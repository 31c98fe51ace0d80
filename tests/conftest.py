"""Shared test fixtures."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

# Put the checkout on the path so that pytest works from any folder
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def cases():
    return CASES


@pytest.fixture(scope="session")
def simulate(tmp_path_factory):
    """Run a deck from tests/cases once per session and return its folder."""
    folders = {}

    def run(deck):
        if deck in folders:
            return folders[deck]
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not on PATH, so the deck tests can't run")
        folder = tmp_path_factory.mktemp(Path(deck).stem)
        (folder / ".spiceinit").write_text(SPICEINIT)
        result = subprocess.run(
            ["ngspice", "-b", str(CASES / deck)],
            cwd=folder,
            capture_output=True,
            text=True,
            timeout=60,
        )
        if result.returncode != 0:
            pytest.fail(f"ngspice failed on {deck}:\n{result.stdout}\n{result.stderr}")
        folders[deck] = folder
        return folder

    return run
