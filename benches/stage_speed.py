# Stage pair simulation speed
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from scirect import kit, ngspice
from scirect.measure import power

ROOT = Path(__file__).resolve().parents[1]

RUNS = ROOT / "build" / "runs" / "stage_speed"
NETLISTS = {
    "schematic": ROOT / "build" / "netlist" / "cc_pair.spice",
    "extracted": ROOT / "build" / "extracted" / "cc_pair.spice",
}
REGENERATE = {
    "schematic": "bash scripts/netlist.sh xschem/cc_pair.sch build/netlist",
    "extracted": "signoff extract signoff/primitives.toml cc_pair",
}

FREQUENCY = 900e6
AMPLITUDE = 0.8
STOP = 1e-6
MAX_STEP = 1 / FREQUENCY / 40
WINDOW = 100e-9
LOAD_RESISTANCE = "147k"
LOAD_CAPACITANCE = "2p"
TEMPERATURE = 27
HEARTBEAT = 30.0
POLL = 0.5

DECK = """\
* cc_pair speed bench, {name} netlist
.lib cornerMOSlv.lib mos_tt
.include {netlist}
.temp {temperature}

Xdut 0 out a b 0 cc_pair
Vrf a b sin(0 {amplitude} {frequency:.6e})
Rdc b 0 1g
Rload out 0 {load_resistance}
Cload out 0 {load_capacitance}

.control
set num_threads=1
tran {max_step:.6e} {stop:.6e} 0 {max_step:.6e}
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata vout.txt v(out)
rusage all
.endc
.end
"""


class BenchError(RuntimeError):
    pass


def device_lines(netlist):
    count = 0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words or words[0][0].upper() not in "XM":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if positional and positional[-1].lower().startswith("sg13_"):
            count += 1
    return count


def write_deck(name, netlist, folder):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # Copy the kit's init at run time so the OSDI models and sourcepath load
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")

    deck = folder / "bench.cir"
    deck.write_text(DECK.format(
        name=name,
        netlist=netlist,
        temperature=TEMPERATURE,
        amplitude=AMPLITUDE,
        frequency=FREQUENCY,
        load_resistance=LOAD_RESISTANCE,
        load_capacitance=LOAD_CAPACITANCE,
        max_step=MAX_STEP,
        stop=STOP,
    ))
    return deck


def thread_count(pid):
    try:
        status = Path(f"/proc/{pid}/status").read_text()
    except OSError:
        return 0
    match = re.search(r"^Threads:\s+(\d+)", status, re.M)
    return int(match.group(1)) if match else 0


def run_ngspice(name, deck, folder):
    env = ngspice.environment()
    log = folder / "ngspice.log"
    threads = 0
    with open(log, "w") as output:
        start = time.perf_counter()
        process = subprocess.Popen(
            ["ngspice", "-b", deck.name],
            cwd=folder, env=env, stdout=output, stderr=subprocess.STDOUT,
        )
        next_report = start + HEARTBEAT
        while process.poll() is None:
            threads = max(threads, thread_count(process.pid))
            now = time.perf_counter()
            if now >= next_report:
                print(f"  {name}: ngspice running, {now - start:.0f} s", flush=True)
                next_report += HEARTBEAT
            time.sleep(POLL)
        wall = time.perf_counter() - start
    return log, process.returncode, wall, threads, log.read_text()


def check_log(name, log, returncode, text, threads):
    failure = ngspice.log_failure(returncode, text)
    if failure:
        raise BenchError(f"{name}: {failure}, see {log}")
    if threads > 1:
        raise BenchError(f"{name}: ngspice ran {threads} threads, expected 1")

    match = re.search(r"^Accepted timepoints\s*=\s*(\d+)", text, re.M)
    if not match:
        raise BenchError(f"{name}: no accepted time point count in the ngspice log")
    return int(match.group(1))


def read_output(name, folder):
    path = folder / "vout.txt"
    if not path.is_file() or path.stat().st_size == 0:
        raise BenchError(f"{name}: ngspice wrote no waveform")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2:
        raise BenchError(f"{name}: waveform has shape {data.shape}")
    times, vout = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(vout)):
        raise BenchError(f"{name}: VOUT is not finite")
    return times, vout


def window_mean(times, values, begin):
    return power.window_mean(times, values, begin, times[-1])

def bench(name, netlist):
    if not netlist.is_file():
        raise BenchError(f"{name}: {netlist} missing; run `{REGENERATE[name]}` from {ROOT}")
    devices = device_lines(netlist)
    if devices == 0:
        raise BenchError(f"{name}: no sg13_* device lines in {netlist}")

    # Write the deck
    folder = RUNS / name
    deck = write_deck(name, netlist, folder)
    print(f"{name}: {netlist.relative_to(ROOT)}, {devices} device lines", flush=True)
    print(f"  {name}: running ngspice in {folder.relative_to(ROOT)}", flush=True)

    # Run and check
    log, returncode, wall, threads, text = run_ngspice(name, deck, folder)
    points = check_log(name, log, returncode, text, threads)
    times, vout = read_output(name, folder)
    if times[-1] < STOP * (1 - 1e-9):
        raise BenchError(f"{name}: run stopped at {times[-1]:.4e} s, expected {STOP:.4e} s")
    if len(times) != points:
        raise BenchError(f"{name}: {len(times)} waveform rows but {points} accepted points")

    result = {
        "name": name,
        "netlist": str(netlist.relative_to(ROOT)),
        "devices": devices,
        "simulated": times[-1],
        "points": points,
        "wall": wall,
        "per_us": wall / (times[-1] * 1e6),
        "per_point": wall / points * 1e3,
        "vout": window_mean(times, vout, STOP - WINDOW),
    }
    print(
        f"  {name}: {result['simulated'] * 1e6:.3f} us simulated, {points} accepted points, "
        f"{wall:.2f} s wall on {threads} thread, {result['per_us']:.2f} s/us, "
        f"{result['per_point']:.4f} ms/point, VOUT mean {result['vout']:.4f} V",
        flush=True,
    )
    return result


def main():
    print(
        f"bench: {AMPLITUDE} V differential at {FREQUENCY / 1e6:.0f} MHz, "
        f"{STOP * 1e6:.0f} us, max step {MAX_STEP * 1e12:.2f} ps, tt, {TEMPERATURE} C, 1 thread",
        flush=True,
    )
    try:
        results = [bench(name, netlist) for name, netlist in NETLISTS.items()]
    except (BenchError, kit.KitError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1

    # Print the summary
    print()
    header = f"{'netlist':<32} {'devices':>7} {'sim us':>7} {'points':>7} {'wall s':>8} {'s/us':>8} {'ms/point':>9} {'VOUT V':>8}"
    print(header)
    for result in results:
        print(
            f"{result['netlist']:<32} {result['devices']:>7} {result['simulated'] * 1e6:>7.3f} "
            f"{result['points']:>7} {result['wall']:>8.2f} {result['per_us']:>8.2f} {result['per_point']:>9.4f} {result['vout']:>8.4f}"
        )
    schematic, extracted = results
    print(
        f"\nVOUT mean over the last {WINDOW * 1e9:.0f} ns: schematic {schematic['vout']:.4f} V, "
        f"extracted {extracted['vout']:.4f} V, difference {(extracted['vout'] - schematic['vout']) * 1e3:+.1f} mV"
    )
    print(f"extracted/schematic wall time: {extracted['wall'] / schematic['wall']:.1f}x")
    return 0


if __name__ == "__main__":
    sys.exit(main())
