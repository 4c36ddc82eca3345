# ngspice batch runs
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np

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


# Transient speed runs
HEARTBEAT = 30.0
POLL = 0.5


class BenchError(RuntimeError):
    pass


def device_lines(netlist):
    """Kit device lines (X or M lines of an sg13_ model) of a netlist file."""
    count = 0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words or words[0][0].upper() not in "XM":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if positional and positional[-1].lower().startswith("sg13_"):
            count += 1
    return count


def run_folder(folder):
    """An empty run folder with the kit's init, copied at run time so the OSDI models and sourcepath load."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    return folder


def thread_count(pid):
    try:
        status = Path(f"/proc/{pid}/status").read_text()
    except OSError:
        return 0
    match = re.search(r"^Threads:\s+(\d+)", status, re.M)
    return int(match.group(1)) if match else 0


def run_batch(name, deck, heartbeat=HEARTBEAT):
    """Run a deck in its folder, timing the whole process and watching its thread count."""
    if shutil.which("ngspice") is None:
        raise BenchError(f"{name}: ngspice is not on the PATH")
    folder = deck.parent
    log = folder / "ngspice.log"
    threads = 0
    with open(log, "w") as output:
        start = time.perf_counter()
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=environment(), stdout=output,
                                   stderr=subprocess.STDOUT)
        next_report = start + heartbeat
        while process.poll() is None:
            threads = max(threads, thread_count(process.pid))
            now = time.perf_counter()
            if now >= next_report:
                print(f"  {name}: ngspice running, {now - start:.0f} s", flush=True)
                next_report += heartbeat
            time.sleep(POLL)
        wall = time.perf_counter() - start
    return log, process.returncode, wall, threads, log.read_text()


def check_log(name, log, returncode, text, threads):
    """Accepted time points of a clean one-thread run."""
    failure = log_failure(returncode, text)
    if failure:
        raise BenchError(f"{name}: {failure}, see {log}")
    if threads > 1:
        raise BenchError(f"{name}: ngspice ran {threads} threads, expected 1")

    match = re.search(r"^Accepted timepoints\s*=\s*(\d+)", text, re.M)
    if not match:
        raise BenchError(f"{name}: no accepted time point count in the ngspice log")
    return int(match.group(1))


def read_output(name, folder, filename="vout.txt"):
    """Time and VOUT as wrdata wrote them."""
    path = folder / filename
    if not path.is_file() or path.stat().st_size == 0:
        raise BenchError(f"{name}: ngspice wrote no waveform")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2:
        raise BenchError(f"{name}: waveform has shape {data.shape}")
    times, vout = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(vout)):
        raise BenchError(f"{name}: VOUT is not finite")
    return times, vout


def run_transient(name, deck, stop):
    """Run a deck that writes vout.txt and check that it reached stop with one row per accepted point."""
    log, returncode, wall, threads, text = run_batch(name, deck)
    points = check_log(name, log, returncode, text, threads)
    times, vout = read_output(name, deck.parent)
    if times[-1] < stop * (1 - 1e-9):
        raise BenchError(f"{name}: run stopped at {times[-1]:.4e} s, expected {stop:.4e} s")
    if len(times) != points:
        raise BenchError(f"{name}: {len(times)} waveform rows but {points} accepted points")
    return times, vout, points, wall, threads
