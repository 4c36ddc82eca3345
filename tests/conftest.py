# Shared test fixtures
import shutil
import subprocess

import pytest

from scirect import ngspice as ngspice_runs


@pytest.fixture
def ngspice():
    """Run a deck in batch in its own folder with one thread, failing when ngspice is missing or exits non-zero."""
    def run(deck, check=True):
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not on the PATH")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=ngspice_runs.environment(),
                                capture_output=True, text=True)
        print(f"{deck.name}: ngspice exited with {result.returncode}")
        if check:
            assert result.returncode == 0, result.stdout + result.stderr
        return result
    return run
