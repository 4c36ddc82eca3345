# Shared test fixtures
import os
import shutil
import subprocess

import pytest

from scirect import kit


@pytest.fixture
def ngspice():
    """Run a deck in batch in its own folder with one thread, failing when ngspice is missing or exits non-zero."""
    def run(deck, check=True):
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not on the PATH")
        environment = dict(os.environ, PDK_ROOT=str(kit.pdk_root()), PDK=kit.KIT_NAME, OMP_NUM_THREADS="1")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
                                capture_output=True, text=True)
        print(f"{deck.name}: ngspice exited with {result.returncode}")
        if check:
            assert result.returncode == 0, result.stdout + result.stderr
        return result
    return run
