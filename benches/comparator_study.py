# Comparator study
import argparse
import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from scirect import kit, ngspice, spice
from scirect.measure import stress as device_stress

sys.path.insert(0, str(Path(__file__).resolve().parent))
import path_study  # noqa: E402
from path_study_report import table  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "runs" / "comparator_study"
NETLIST = ROOT / "build" / "netlist" / "comparator.spice"
PORTS = ("vout", "vref", "vdrv", "vo", "drv", "0")

# VOUT of both paths at the study's switch point, and the drops there and 0.5 dB below
SWITCH_VREF = {"tt": 2.128, "ss": 2.655, "ff": 1.473}
DROP = {"tt": 0.205, "ss": 0.202, "ff": 0.186}
DROP_LOW = {"tt": 0.259, "ss": 0.294, "ff": 0.211}

# Highest VOUT of the path study (HP mode, 0.6 V per side, ss) and the driver's clamped supply
TOP_VOUT = 4.4
TOP_VDRV = 3.63

# Slow ramps, 1.2 V in 10 ms each way, keep the trip lag near 1 mV at these currents
RAMP_SPAN = (-1.0, 0.2)
RAMP_TIME = 10e-3
RAMP_STEP = 2e-6

# Sizings tried: (label, pull-up fingers, hysteresis fingers, length of the long devices, MN6 on VO)
VARIANTS = (
    ("k15_l20", 16, 15, 20.0, False),
    ("k4_l20", 5, 4, 20.0, False),
    ("k4_l40", 5, 4, 40.0, False),
    ("k3_l40", 4, 3, 40.0, False),
    ("k2_l40_mn6_on_vo", 3, 2, 40.0, True),
    ("k2_l40", 3, 2, 40.0, False),
    ("k3_l60", 4, 3, 60.0, False),
    ("k4_l80", 5, 4, 80.0, False),
    ("k3_l80", 4, 3, 80.0, False),
)
LONG_DEVICES = ("xmp1", "xmp2", "xmp4", "xmn5", "xmn8", "xmn9", "xmn7")


class StudyError(RuntimeError):
    pass


def sized(text, pull_up, hysteresis, length, switch_on_vo=False):
    """The comparator netlist with other finger counts for MP4 and MN7, another length for the long devices and,
    if asked, MN6 on VO with MN7 below it."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        name = words[0].lower() if words else ""
        if switch_on_vo and name == "xmn6":
            line = " ".join([words[0], "VO", "DRV", "h", "GND"] + words[5:])
        if switch_on_vo and name == "xmn7":
            line = " ".join([words[0], "h", "a3", "GND", "GND"] + words[5:])
        if name in LONG_DEVICES:
            line = re.sub(r"\bl=\S+", f"l={length:g}u", line)
        fingers = {"xmp4": pull_up, "xmn7": hysteresis}.get(name)
        if fingers is not None:
            line = re.sub(r"\bng=\S+", f"ng={fingers}", line)
            line = re.sub(r"\bw=\S+", f"w={0.3 * fingers:g}u", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def header(corner, seed=None):
    lines = path_study.header(corner)
    if seed is not None:
        lines = [re.sub(r"(mos_\w+)$", r"\1_mismatch", line) if "cornerMOS" in line else line for line in lines]
        lines.insert(0, f".option seed={seed}")
    return "\n".join(lines)


def run_deck(name, text):
    folder = ngspice.run_folder(RUNS / name)
    deck = folder / "deck.sp"
    deck.write_text(text)
    log, returncode, wall, threads, output = ngspice.run_batch(name, deck)
    failure = ngspice.log_failure(returncode, output)
    if failure:
        raise StudyError(f"{name}: {failure}, see {log}")
    if threads > 1:
        raise StudyError(f"{name}: ngspice ran {threads} threads")
    return folder, output


def result_values(name, text, count):
    """Run a deck that echoes one RESULT line and return its count numbers."""
    _, output = run_deck(name, text)
    match = re.search(r"^RESULT (.+)$", output, re.M)
    if not match:
        raise StudyError(f"{name}: no result line")
    try:
        values = [float(value) for value in match.group(1).split()]
    except ValueError:
        raise StudyError(f"{name}: garbled result line {match.group(1)!r}") from None
    if len(values) != count:
        raise StudyError(f"{name}: {len(values)} values in the result line, expected {count}")
    return values


def crossings(values, level):
    """Indices where values pass level downwards and upwards."""
    above = values > level
    down = np.flatnonzero(above[:-1] & ~above[1:]) + 1
    up = np.flatnonzero(~above[:-1] & above[1:]) + 1
    return down, up


def trips(netlist_text, corner, vref, label, seed=None):
    """Rising and falling trips of VOUT at a fixed VREF, judged where DRV passes half of its supply."""
    low, high = vref + RAMP_SPAN[0], vref + RAMP_SPAN[1]
    name = f"trips_{label}_{corner}_{vref:.3f}" + (f"_seed{seed}" if seed is not None else "")
    text = f"""* comparator trips
{header(corner, seed)}
{netlist_text}
vref vref 0 {vref}
vout vout 0 pwl(0 {low} {RAMP_TIME} {high} {2 * RAMP_TIME} {low})
xdut vout vref vref vo drv 0 comparator
.control
set num_threads=1
tran {RAMP_STEP} {2 * RAMP_TIME}
wrdata ramp.txt v(vout) v(drv)
.endc
.end
"""
    folder, _ = run_deck(name, text)
    data = np.loadtxt(folder / "ramp.txt", ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != 4:
        raise StudyError(f"{name}: ramp output has shape {data.shape}")
    vout, drv = data[:, 1], data[:, 3]
    down, up = crossings(drv, vref / 2)
    if len(down) != 1 or len(up) != 1 or not down[0] < up[0]:
        raise StudyError(f"{name}: expected one falling then one rising edge of DRV, found {len(down)} and {len(up)}")

    # DRV falls on the rising trip of VOUT and rises again on the falling trip
    return float(vout[up[0]]), float(vout[down[0]])


def low_state_current(netlist_text, corner, vref, label):
    """Currents drawn from VREF and VOUT at VOUT = 1.0 V with V_O low, VDRV on VREF."""
    name = f"current_{label}_{corner}_{vref:.3f}"
    text = f"""* comparator current
{header(corner)}
{netlist_text}
vref vref 0 {vref}
vout vout 0 1.0
xdut vout vref vref vo drv 0 comparator
.nodeset v(vo)=0 v(drv)={vref}
.control
set num_threads=1
op
echo RESULT $&i(vref) $&i(vout) $&v(vo)
.endc
.end
"""
    from_vref, from_vout, vo = result_values(name, text, 3)
    if vo > vref / 10:
        raise StudyError(f"{name}: V_O is {vo:.3f} V, not in its low state")
    return -from_vref, -from_vout


def top_stress(netlist_text, corner, vout, vref, vdrv, label):
    """Largest terminal voltage of every lv and hv device at a DC point, V_O in the state the circuit takes."""
    name = f"stress_{label}_{corner}_{vout:.2f}_{vref:.2f}"
    devices = spice.mos_devices(netlist_text, "comparator", "xdut", PORTS, name)
    nets = sorted({net for device in devices for net in device.terminals.values()} - {"0"})
    text = f"""* comparator stress
{header(corner)}
{netlist_text}
vref vref 0 {vref}
vout vout 0 {vout}
vdrv vdrv 0 {vdrv}
xdut vout vref vdrv vo drv 0 comparator
.control
set num_threads=1
op
echo RESULT {' '.join(f'$&v({net})' for net in nets)}
.endc
.end
"""
    values = result_values(name, text, len(nets))
    voltages = {net: np.array([value, value]) for net, value in zip(nets, values)}
    return device_stress.stress(devices, voltages, np.array([0.0, 1.0]), (0.0, 1.0))


def write_rows(name, fields, rows):
    path = RUNS / "results" / f"{name}.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        writer.writerows(rows)
    print(f"wrote {path}", flush=True)


def study_trips(text, label, jobs):
    levels = {corner: sorted({round(SWITCH_VREF[corner], 3), 1.2, 1.5, 1.8, 2.1, 2.4, 2.7, 3.0})
              for corner in SWITCH_VREF}
    tasks = [(corner, vref) for corner in levels for vref in levels[corner]]

    def one(task):
        corner, vref = task
        try:
            fall, rise = trips(text, corner, vref, label)
        except StudyError as error:
            print(f"{label} {corner} VREF {vref:.3f} V: no trip pair, {error}", flush=True)
            return {"design": label, "corner": corner, "vref": vref, "rise": "", "fall": "", "hysteresis": "",
                    "offset": "", "margin": "", "margin_low": ""}
        row = {"design": label, "corner": corner, "vref": vref, "rise": rise, "fall": fall,
               "hysteresis": rise - fall, "offset": rise - vref,
               "margin": rise - fall - DROP[corner], "margin_low": rise - fall - DROP_LOW[corner]}
        print(f"{label} {corner} VREF {vref:.3f} V: rise {rise:.4f} V, fall {fall:.4f} V, hysteresis "
              f"{(rise - fall) * 1e3:.1f} mV, offset {(rise - vref) * 1e3:+.1f} mV", flush=True)
        return row

    with ThreadPoolExecutor(jobs) as pool:
        rows = list(pool.map(one, tasks))
    write_rows(f"trips_{label}", list(rows[0]), rows)
    return rows


def study_current(text, label, jobs):
    tasks = [(corner, vref) for corner in SWITCH_VREF for vref in np.round(np.arange(1.1, 2.81, 0.1), 3)]

    def one(task):
        corner, vref = task
        from_vref, from_vout = low_state_current(text, corner, vref, label)
        print(f"{label} {corner} VREF {vref:.2f} V, VOUT 1.0 V: {from_vref * 1e9:.3f} nA from VREF, "
              f"{from_vout * 1e9:.3f} nA from VOUT", flush=True)
        return {"design": label, "corner": corner, "vref": vref, "from_vref": from_vref, "from_vout": from_vout}

    with ThreadPoolExecutor(jobs) as pool:
        rows = list(pool.map(one, tasks))
    write_rows(f"current_{label}", list(rows[0]), rows)


def study_stress(text, label):
    rows = []
    for corner in SWITCH_VREF:
        for vout in (3.4, TOP_VOUT):
            for vref in (3.0, 3.6, TOP_VOUT):
                result = top_stress(text, corner, vout, vref, TOP_VDRV, label)
                for kind in ("lv", "hv"):
                    worst = result[kind]
                    print(f"{corner} VOUT {vout} V VREF {vref} V: {worst.describe()}", flush=True)
                    rows.append({"design": label, "corner": corner, "vout": vout, "vref": vref, "vdrv": TOP_VDRV,
                                 "kind": kind, "volts": worst.volts, "device": worst.device,
                                 "terminals": " ".join(worst.terminals or ())})
    write_rows(f"stress_{label}", list(rows[0]), rows)


def study_samples(text, label, count, jobs):
    def one(seed):
        fall, rise = trips(text, "tt", SWITCH_VREF["tt"], label, seed)
        print(f"{label} tt seed {seed}: rise {rise:.4f} V, hysteresis {(rise - fall) * 1e3:.1f} mV", flush=True)
        return {"design": label, "seed": seed, "rise": rise, "fall": fall, "hysteresis": rise - fall,
                "offset": rise - SWITCH_VREF["tt"]}

    with ThreadPoolExecutor(jobs) as pool:
        rows = list(pool.map(one, range(1, count + 1)))
    write_rows(f"samples_{label}", list(rows[0]), rows)


def driver_level(netlist_text, corner, vdrv, label):
    """V_O at which DRV passes half of its supply, from a DC sweep of V_O with the comparator's inverter alone."""
    name = f"driver_{label}_{corner}_{vdrv:.2f}"
    lines = [line for line in netlist_text.splitlines() if line.split() and line.split()[0].lower() in ("xmpd", "xmnd")]
    if len(lines) != 2:
        raise StudyError(f"{name}: expected the driver devices XMPD and XMND, found {len(lines)}")
    body = "\n".join(line.replace(" VDRV ", " vdrv ").replace(" VO ", " vo ").replace(" DRV ", " drv ")
                      .replace(" GND", " 0") for line in lines)
    text = f"""* driver switching level
{header(corner)}
vdrv vdrv 0 {vdrv}
vo vo 0 0
{body}
.control
set num_threads=1
dc vo 0 2.0 0.001
wrdata driver.txt v(drv)
.endc
.end
"""
    folder, _ = run_deck(name, text)
    data = np.loadtxt(folder / "driver.txt", ndmin=2)
    down, up = crossings(data[:, 1], vdrv / 2)
    if len(down) != 1 or len(up) != 0:
        raise StudyError(f"{name}: expected DRV to fall once, found {len(down)} falls and {len(up)} rises")
    return float(data[down[0], 0])


def study_driver(text, label):
    rows = []
    for corner in SWITCH_VREF:
        for vdrv in (1.2, 2.0, 2.7, TOP_VDRV):
            level = driver_level(text, corner, vdrv, label)
            print(f"{corner} VDRV {vdrv:.2f} V: DRV passes half its supply at V_O = {level:.3f} V", flush=True)
            rows.append({"design": label, "corner": corner, "vdrv": vdrv, "level": level})
    write_rows(f"driver_{label}", list(rows[0]), rows)


def study_top(text, label):
    """V_O, DRV and the currents drawn at the top input, VOUT at its highest and VDRV clamped."""
    rows = []
    for corner in SWITCH_VREF:
        name = f"top_{label}_{corner}"
        deck = f"""* comparator at the top input
{header(corner)}
{text}
vref vref 0 3.6
vout vout 0 {TOP_VOUT}
vdrv vdrv 0 {TOP_VDRV}
xdut vout vref vdrv vo drv 0 comparator
.control
set num_threads=1
op
echo RESULT $&v(vo) $&v(drv) $&i(vout) $&i(vref)
.endc
.end
"""
        vo, drv, from_vout, from_vref = result_values(name, deck, 4)
        print(f"{corner} VOUT {TOP_VOUT} V, VREF 3.6 V: V_O {vo:.3f} V, DRV {drv:.3f} V, {-from_vout * 1e6:.3f} uA "
              f"from VOUT, {-from_vref * 1e6:.3f} uA from VREF", flush=True)
        rows.append({"design": label, "corner": corner, "vo": vo, "drv": drv, "from_vout": -from_vout,
                     "from_vref": -from_vref})
    write_rows(f"top_{label}", list(rows[0]), rows)


def read_rows(name):
    path = RUNS / "results" / f"{name}.csv"
    if not path.is_file():
        raise StudyError(f"no results {path}; run that stage first")
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def millivolts(value):
    return f"{float(value) * 1e3:.0f}" if value != "" else "no trip"


def write_report(path):
    trips_rows = read_rows("trips_drawn")
    switch = [row for row in trips_rows if abs(float(row["vref"]) - SWITCH_VREF[row["corner"]]) < 1e-6]
    parts = [f".. Generated by build/venv/bin/python benches/comparator_study.py report from the runs of "
             f"benches/comparator_study.py; do not edit.\n"]
    parts.append(table("Trips at the switch point's VREF, schematic, VDRV on VREF",
                       ["Corner", "VREF V", "Rising mV", "Falling mV", "Hysteresis mV", "Offset mV",
                        "Margin at the crossover mV", "Margin 0.5 dB low mV"],
                       [[row["corner"], f"{float(row['vref']):.3f}", millivolts(row["rise"]), millivolts(row["fall"]),
                         millivolts(row["hysteresis"]), f"{float(row['offset']) * 1e3:+.1f}",
                         millivolts(row["margin"]), millivolts(row["margin_low"])] for row in switch]))
    levels = sorted({float(row["vref"]) for row in trips_rows})
    by_level = {(row["corner"], float(row["vref"])): row for row in trips_rows}
    parts.append(table("Hysteresis in mV against VREF, schematic", ["VREF V", "tt", "ss", "ff"],
                       [[f"{level:.3f}"] + [millivolts(by_level[(corner, level)]["hysteresis"])
                                            if (corner, level) in by_level else "not run"
                                            for corner in SWITCH_VREF] for level in levels]))
    current = read_rows("current_drawn")
    by_vref = {(row["corner"], round(float(row["vref"]), 3)): row for row in current}
    vrefs = sorted({round(float(row["vref"]), 3) for row in current})
    parts.append(table("Current in nA from VREF and from VOUT, VOUT at 1.0 V and V_O low, schematic",
                       ["VREF V", "tt", "ss", "ff"],
                       [[f"{vref:.1f}"] + [f"{float(by_vref[(corner, vref)]['from_vref']) * 1e9:.3g} + "
                                           f"{float(by_vref[(corner, vref)]['from_vout']) * 1e9:.3g}"
                                           for corner in SWITCH_VREF] for vref in vrefs]))
    stress_rows = read_rows("stress_drawn")
    worst = {}
    for row in stress_rows:
        key = (row["corner"], row["kind"])
        if key not in worst or float(row["volts"]) > float(worst[key]["volts"]):
            worst[key] = row
    parts.append(table(f"Largest terminal voltage, VOUT and VREF from 3.0 to {TOP_VOUT} V, VDRV at {TOP_VDRV} V",
                       ["Corner", "Kind", "Volts", "Device", "Terminals", "VOUT V", "VREF V"],
                       [[corner, kind, f"{float(worst[(corner, kind)]['volts']):.3f}", worst[(corner, kind)]["device"],
                         worst[(corner, kind)]["terminals"], worst[(corner, kind)]["vout"], worst[(corner, kind)]["vref"]]
                        for corner in SWITCH_VREF for kind in ("lv", "hv")]))
    variants = read_rows("variants")
    parts.append(table("Sizings tried, trips at the switch point's VREF and current at VOUT = 1.0 V with VREF at "
                       "1.6 V (tt), 2.0 V (ss) and 1.2 V (ff)",
                       ["Sizing", "Corner", "MP4 fingers", "MN7 fingers", "Long L um", "MN6 on VO", "Hysteresis mV",
                        "Current nA"],
                       [[row["design"], row["corner"], row["pull_up"], row["hysteresis_fingers"], row["length"],
                         "yes" if row["switch_on_vo"] == "True" else "no",
                         millivolts(row["hysteresis"]) if row["hysteresis"] != "" else row["note"],
                         f"{float(row['current']) * 1e9:.2f}" if row["current"] != "" else "not run"]
                        for row in variants]))
    top = read_rows("top_drawn")
    parts.append(table(f"At the top input, VOUT {TOP_VOUT} V, VREF 3.6 V, VDRV {TOP_VDRV} V, schematic",
                       ["Corner", "V_O V", "DRV V", "From VOUT uA", "From VREF uA"],
                       [[row["corner"], f"{float(row['vo']):.3f}", f"{float(row['drv']):.3f}",
                         f"{float(row['from_vout']) * 1e6:.3f}", f"{float(row['from_vref']) * 1e6:.3f}"]
                        for row in top]))
    driver = read_rows("driver_drawn")
    supplies = sorted({float(row["vdrv"]) for row in driver})
    by_supply = {(row["corner"], float(row["vdrv"])): float(row["level"]) for row in driver}
    parts.append(table("V_O at which DRV passes half of VDRV, driver alone", ["VDRV V", "tt", "ss", "ff"],
                       [[f"{vdrv:.2f}"] + [f"{by_supply[(corner, vdrv)]:.3f}" for corner in SWITCH_VREF]
                        for vdrv in supplies]))
    samples = read_rows("samples_drawn")
    hysteresis = np.array([float(row["hysteresis"]) for row in samples]) * 1e3
    offset = np.array([float(row["offset"]) for row in samples]) * 1e3
    parts.append(table(f"{len(samples)} mismatch samples at tt, VREF {SWITCH_VREF['tt']} V, schematic",
                       ["Figure", "Mean mV", "Sigma mV", "Least mV", "Greatest mV"],
                       [[name, f"{values.mean():.1f}", f"{values.std(ddof=1):.1f}", f"{values.min():.1f}",
                         f"{values.max():.1f}"] for name, values in (("Hysteresis", hysteresis),
                                                                    ("Offset", offset))]))
    path.write_text("\n".join(parts))
    print(f"wrote {path}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Comparator study at schematic level, outside CI")
    parser.add_argument("stage", choices=["trips", "current", "stress", "top", "samples", "variants", "driver", "crosscheck", "report"])
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="comparator schematic netlist")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time, one thread each")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--part", type=Path, help="crosscheck: the comparator part that the bench wrote")
    parser.add_argument("--vref", type=float, help="crosscheck: VREF in V")
    parser.add_argument("--corner", default="tt", help="crosscheck: corner")
    parser.add_argument("--ramp-ms", type=float, help="crosscheck: length of each ramp in ms (default 10)")
    args = parser.parse_args(argv)
    if args.stage == "report":
        write_report(ROOT / "doc" / "comparator_study.rst")
        return 0
    if args.stage == "crosscheck":
        if args.part is None or args.vref is None or not args.part.is_file():
            raise SystemExit("comparator_study: crosscheck needs --part (an existing file) and --vref")
        part = re.sub(r"(?im)^\.subckt\s+\S+", ".subckt comparator", args.part.read_text(), count=1)
        if args.ramp_ms is not None:
            global RAMP_TIME, RAMP_STEP
            RAMP_TIME = args.ramp_ms * 1e-3
            RAMP_STEP = RAMP_TIME / 5000
        fall, rise = trips(part, args.corner, args.vref, "crosscheck")
        print(f"crosscheck {args.part} at {args.corner}, VREF {args.vref} V: rising trip {rise * 1e3:.2f} mV, "
              f"falling trip {fall * 1e3:.2f} mV, hysteresis {(rise - fall) * 1e3:.2f} mV", flush=True)
        return 0
    if not args.netlist.is_file():
        raise SystemExit(f"comparator_study: no netlist {args.netlist}; run make netlists first")
    text = args.netlist.read_text()
    label = "drawn"
    if args.stage == "trips":
        study_trips(text, label, args.jobs)
    elif args.stage == "current":
        study_current(text, label, args.jobs)
    elif args.stage == "stress":
        study_stress(text, label)
    elif args.stage == "top":
        study_top(text, label)
    elif args.stage == "driver":
        study_driver(text, label)
    elif args.stage == "samples":
        study_samples(text, label, args.samples, args.jobs)
    elif args.stage == "variants":
        rows = []
        for variant, pull_up, hysteresis, length, switch_on_vo in VARIANTS:
            variant_text = sized(text, pull_up, hysteresis, length, switch_on_vo)
            for corner in SWITCH_VREF:
                try:
                    fall, rise = trips(variant_text, corner, SWITCH_VREF[corner], variant)
                except StudyError as error:
                    print(f"{variant} {corner}: no trip pair, {error}", flush=True)
                    rows.append({"design": variant, "corner": corner, "pull_up": pull_up,
                                 "hysteresis_fingers": hysteresis, "length": length, "switch_on_vo": switch_on_vo,
                                 "rise": "", "fall": "", "hysteresis": "", "current": "",
                                 "note": str(error).split(": ", 1)[-1]})
                    continue
                from_vref, from_vout = low_state_current(variant_text, corner, 1.6 if corner == "tt" else
                                                         2.0 if corner == "ss" else 1.2, variant)
                print(f"{variant} {corner}: hysteresis {(rise - fall) * 1e3:.1f} mV, offset "
                      f"{(rise - SWITCH_VREF[corner]) * 1e3:+.1f} mV, {(from_vref + from_vout) * 1e9:.2f} nA",
                      flush=True)
                rows.append({"design": variant, "corner": corner, "pull_up": pull_up, "hysteresis_fingers": hysteresis,
                             "length": length, "switch_on_vo": switch_on_vo, "rise": rise, "fall": fall,
                             "hysteresis": rise - fall, "current": from_vref + from_vout, "note": ""})
        write_rows("variants", list(rows[0]), rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
