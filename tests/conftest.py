import shutil
import subprocess

import pytest


@pytest.fixture
def run_ngspice(tmp_path):
    """Runs a deck text in batch mode in the test's folder and returns what ngspice printed."""

    def run(text, name="deck.sp"):
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not installed")
        deck = tmp_path / name
        deck.write_text(text)
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
        return result.stdout + result.stderr

    return run
