# ngspice batch runs
import os
import re

from . import kit


def environment():
    # Pin OpenMP as well as num_threads, because ngspice starts two threads by default
    return dict(os.environ, PDK_ROOT=str(kit.pdk_root()), PDK=kit.KIT_NAME, OMP_NUM_THREADS="1")


def log_failure(returncode, text):
    """A message when ngspice exited non-zero or printed error lines, else None."""
    errors = [line.strip() for line in text.splitlines() if re.search(r"\berror\b", line, re.I)]
    if returncode == 0 and not errors:
        return None
    lines = "".join(f"\n  {line}" for line in errors[:10])
    return f"ngspice exited with {returncode} and {len(errors)} error lines{lines}"
