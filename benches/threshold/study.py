# Threshold against channel length
import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from scirect import kit
from scirect.measure.threshold import CURRENT_PER_SQUARE, ThresholdError, dibl, threshold
from scirect.measure.wrdata import TableError, read_table

ROOT = Path(__file__).resolve().parents[2]

RUNS = ROOT / "build" / "runs" / "threshold"
RESULTS = RUNS / "thresholds.csv"
TABLE = ROOT / "doc" / "threshold_table.rst"
OFFSET_TABLE = ROOT / "doc" / "threshold_offset.rst"
COMMAND = "make threshold"

CORNERS = {"tt": 27, "ss": -40, "ff": 85}
LENGTHS = (0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 5.0)
MAX_LENGTH = 5.0
WIDTH = 1.0
LINEAR_DRAIN = 0.05
SUPPLY = {"lv": 1.2, "hv": 3.3}
STEP = 1e-3
MAX_JOBS = 3

SHORT_NAMES = {"sg13_lv_nmos": "lvn", "sg13_lv_pmos": "lvp", "sg13_hv_nmos": "hvn", "sg13_hv_pmos": "hvp"}
CORNER_LIBRARIES = {"lv": "cornerMOSlv.lib", "hv": "cornerMOShv.lib"}

LP_LENGTH = 0.5
HP_LENGTH = 1.0
OFFSET_DEVICE = "sg13_lv_nmos"

# Typical lv nMOS thresholds at 27 C quoted in the architecture's sizing section
ARCHITECTURE_CLAIM = {0.13: 0.37, 0.5: 0.19, 2.0: 0.13}

# Sweep a wide single-finger device at the quoted lengths as well, because the threshold depends on finger width
WIDE = 10.0

DECK = """\
* Threshold sweep, {corner} at {temperature} C
.lib {lv_library} mos_{corner}
.lib {hv_library} mos_{corner}
.temp {temperature}

Vglv glv 0 0
Eglvp glvp 0 glv 0 -1
Vghv ghv 0 0
Eghvp ghvp 0 ghv 0 -1

{instances}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
dc Vglv 0 {lv_supply} {step}
wrdata lv.txt {lv_vectors}
{lv_measures}
dc Vghv 0 {hv_supply} {step}
wrdata hv.txt {hv_vectors}
{hv_measures}
.endc
.end
"""


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Instance:
    device: str
    length: float
    bias: str
    width: float = WIDTH

    @property
    def voltage_class(self):
        return "hv" if kit.device(self.device).thick_oxide else "lv"

    @property
    def polarity(self):
        return kit.device(self.device).polarity

    @property
    def drain(self):
        """|Vds| in V."""
        return LINEAR_DRAIN if self.bias == "lin" else SUPPLY[self.voltage_class]

    @property
    def name(self):
        return f"{SHORT_NAMES[self.device]}_w{self.width:.2f}_l{self.length:.2f}_{self.bias}".replace(".", "p")

    @property
    def vector(self):
        return f"i(vd_{self.name})"

    def lines(self):
        sign = 1 if self.polarity == "n" else -1
        gate = "g" + self.voltage_class + ("p" if self.polarity == "p" else "")
        return (
            f"Vd_{self.name} d_{self.name} 0 {sign * self.drain:g}\n"
            f"X{self.name} d_{self.name} {gate} 0 0 {self.device} w={self.width:g}u l={self.length:g}u ng=1"
        )


def model_min_length(device):
    """The shortest L in um of the valid range stated in the kit's corner library."""
    entry = kit.device(device)
    voltage_class = "hv" if entry.thick_oxide else "lv"
    path = kit.kit_path() / "libs.tech" / "ngspice" / "models" / CORNER_LIBRARIES[voltage_class]
    if not path.is_file():
        raise StudyError(f"corner library {path} missing")
    ranges = re.findall(r"L\s*=\s*\(\s*([0-9.]+)\s*-\s*([0-9.]+)\s*\)\s*um[ \t]*(nmos|pmos)?", path.read_text())
    kind = "nmos" if entry.polarity == "n" else "pmos"
    found = [float(low) for low, _high, polarity in ranges if polarity in ("", kind)]
    if len(found) != 1:
        raise StudyError(f"{path} states {len(found)} L ranges for {device}, expected 1")
    return found[0]


def lengths(device):
    """Channel lengths in um from the kit's minimum to MAX_LENGTH."""
    shortest = kit.device(device).min_length
    stated = model_min_length(device)
    if abs(shortest - stated) > 1e-9:
        raise StudyError(f"{device}: tech file minimum L {shortest} um, model range starts at {stated} um")
    return [shortest] + [length for length in LENGTHS if shortest < length <= MAX_LENGTH]


def instances():
    chosen = [
        Instance(device, length, bias)
        for device in SHORT_NAMES
        for length in lengths(device)
        for bias in ("lin", "sat")
    ]
    chosen += [Instance(OFFSET_DEVICE, length, bias, WIDE) for length in ARCHITECTURE_CLAIM for bias in ("lin", "sat")]
    return chosen


def write_deck(folder, corner, chosen, measures=None):
    if corner not in CORNERS:
        raise StudyError(f"unknown corner {corner!r}: expected one of {', '.join(CORNERS)}")
    measures = measures or {}
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # Copy the kit's init at run time so the OSDI models and sourcepath load
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")

    # Give every analysis at least one vector, because wrdata needs one
    vectors = {}
    for voltage_class in SUPPLY:
        names = [instance.vector for instance in chosen if instance.voltage_class == voltage_class]
        vectors[voltage_class] = " ".join(names) or "v(g" + voltage_class + ")"

    deck = folder / "threshold.cir"
    deck.write_text(DECK.format(
        corner=corner,
        temperature=CORNERS[corner],
        lv_library=CORNER_LIBRARIES["lv"],
        hv_library=CORNER_LIBRARIES["hv"],
        instances="\n".join(instance.lines() for instance in chosen),
        lv_supply=SUPPLY["lv"],
        hv_supply=SUPPLY["hv"],
        step=STEP,
        lv_vectors=vectors["lv"],
        hv_vectors=vectors["hv"],
        lv_measures="\n".join(measures.get("lv", [])),
        hv_measures="\n".join(measures.get("hv", [])),
    ))
    return deck


def sweep_points(voltage_class):
    return round(SUPPLY[voltage_class] / STEP) + 1


def run_ngspice(folder, deck):
    # Pin OpenMP as well as num_threads, because ngspice starts two threads by default
    environment = dict(os.environ, PDK=kit.KIT_NAME, OMP_NUM_THREADS="1")
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on the PATH")
    log = folder / "ngspice.log"
    with open(log, "w") as output:
        process = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, env=environment, stdout=output, stderr=subprocess.STDOUT,
        )
    return check_log(log, process.returncode, log.read_text())


def check_log(log, returncode, text):
    errors = [line.strip() for line in text.splitlines() if re.search(r"\berror\b", line, re.I)]
    if returncode != 0 or errors:
        lines = "".join(f"\n  {line}" for line in errors[:10])
        raise StudyError(f"ngspice exited with {returncode} and {len(errors)} error lines, see {log}{lines}")

    # Expect one row count per sweep, in the order of the deck
    rows = [int(count) for count in re.findall(r"^No\. of Data Rows\s*:\s*(\d+)", text, re.M)]
    expected = [sweep_points(voltage_class) for voltage_class in SUPPLY]
    if rows != expected:
        raise StudyError(f"ngspice wrote data rows {rows}, expected {expected}, see {log}")
    return text


def measured(text, name):
    """A value printed by a .meas or meas line of the log."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M | re.I)
    if len(found) != 1:
        raise StudyError(f"log has {len(found)} values of {name}, expected 1")
    try:
        return float(found[0])
    except ValueError:
        raise StudyError(f"{name} = {found[0]!r} is not a number") from None


def measure(folder, corner, chosen):
    rows = []
    tables = {}
    for voltage_class in SUPPLY:
        names = [instance.vector for instance in chosen if instance.voltage_class == voltage_class]
        tables[voltage_class] = read_table(folder / f"{voltage_class}.txt", ["v-sweep"] + names)
    for instance in chosen:
        table = tables[instance.voltage_class]
        sign = 1 if instance.polarity == "n" else -1

        # Take the current into the drain, the negative of the source's branch current
        gate = sign * table["v-sweep"]
        drain = -table[instance.vector]
        try:
            value = threshold(gate, drain, instance.width, instance.length, instance.polarity)
        except ThresholdError as error:
            raise StudyError(f"{corner} {instance.name}: {error}") from None
        rows.append({
            "device": instance.device,
            "width": instance.width,
            "corner": corner,
            "temperature": CORNERS[corner],
            "length": instance.length,
            "bias": instance.bias,
            "drain": instance.drain,
            "threshold": value,
        })
    return rows


def run_corner(corner, chosen):
    folder = RUNS / corner
    deck = write_deck(folder, corner, chosen)
    print(f"{corner}: running ngspice in {folder.relative_to(ROOT)}", flush=True)
    run_ngspice(folder, deck)
    rows = measure(folder, corner, chosen)
    print(f"{corner}: {len(rows)} thresholds", flush=True)
    return rows


def lookup(rows, device, corner, length, bias, width=WIDTH):
    found = [row["threshold"] for row in rows
             if row["device"] == device and row["corner"] == corner and abs(row["width"] - width) < 1e-9
             and abs(row["length"] - length) < 1e-9 and row["bias"] == bias]
    if len(found) != 1:
        raise StudyError(
            f"{len(found)} thresholds for {device} {corner} W = {width} um L = {length} um {bias}, expected 1")
    return found[0]


def offset(rows, corner, bias):
    """Vth(LP length) - Vth(HP length) of the offset device, in V."""
    return (lookup(rows, OFFSET_DEVICE, corner, LP_LENGTH, bias)
            - lookup(rows, OFFSET_DEVICE, corner, HP_LENGTH, bias))


def write_results(rows, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as output:
        writer = csv.DictWriter(output, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def read_results(path):
    if not path.is_file():
        raise StudyError(f"{path} missing; run `{COMMAND}`")
    with open(path, newline="") as source:
        rows = list(csv.DictReader(source))
    if not rows:
        raise StudyError(f"{path} has no rows")
    try:
        for row in rows:
            for key in ("width", "temperature", "length", "drain", "threshold"):
                row[key] = float(row[key])
    except (KeyError, TypeError, ValueError) as error:
        raise StudyError(f"{path} has an unreadable row: {error}") from None
    return rows


def list_table(title, header, body, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines) + "\n"


def threshold_tables(rows):
    parts = [f".. Generated by {COMMAND} (benches/threshold/study.py); do not edit.\n"]
    for device in SHORT_NAMES:
        supply = SUPPLY["hv" if kit.device(device).thick_oxide else "lv"]
        header = ["L um"]
        for corner, temperature in CORNERS.items():
            header += [f"{corner} {temperature} C, 50 mV", f"{corner}, {supply:g} V", f"{corner} DIBL mV/V"]
        body = []
        for length in lengths(device):
            cells = [f"{length:g}"]
            for corner in CORNERS:
                linear = lookup(rows, device, corner, length, "lin")
                saturated = lookup(rows, device, corner, length, "sat")
                cells += [f"{linear:.3f}", f"{saturated:.3f}",
                          f"{dibl(linear, saturated, LINEAR_DRAIN, supply) * 1e3:.0f}"]
            body.append(cells)
        parts.append(list_table(f"``{device}``, \\|Vth\\| in V", header, body))
    return "\n".join(parts)


def offset_tables(rows):
    parts = [f".. Generated by {COMMAND} (benches/threshold/study.py); do not edit.\n"]
    supply = SUPPLY["lv"]
    body = []
    for corner, temperature in CORNERS.items():
        cells = [f"{corner}, {temperature} C"]
        for bias in ("lin", "sat"):
            low = lookup(rows, OFFSET_DEVICE, corner, LP_LENGTH, bias)
            high = lookup(rows, OFFSET_DEVICE, corner, HP_LENGTH, bias)
            cells += [f"{low:.3f}", f"{high:.3f}", f"{offset(rows, corner, bias) * 1e3:+.0f}"]
        body.append(cells)
    header = ["Corner"]
    for drain in (f"{LINEAR_DRAIN * 1e3:g} mV", f"{supply:g} V"):
        header += [f"Vth({LP_LENGTH:g} um), {drain}", f"Vth({HP_LENGTH:g} um), {drain}", f"Offset mV, {drain}"]
    parts.append(list_table(f"``{OFFSET_DEVICE}`` threshold difference of the LP and HP lengths", header, body))

    claim = []
    for length, value in ARCHITECTURE_CLAIM.items():
        cells = [f"{length:g}", f"{value:.2f}"]
        for width in (WIDTH, WIDE):
            cells += [f"{lookup(rows, OFFSET_DEVICE, 'tt', length, bias, width):.3f}" for bias in ("lin", "sat")]
        claim.append(cells)
    header = ["L um", "Architecture V"]
    for width in (WIDTH, WIDE):
        header += [f"W {width:g} um, {LINEAR_DRAIN * 1e3:g} mV", f"W {width:g} um, {supply:g} V"]
    parts.append(list_table(f"``{OFFSET_DEVICE}`` at 27 C against the architecture's figures", header, claim))
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Constant-current threshold against channel length")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"corners run at once, 1 to {MAX_JOBS}")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")

    try:
        chosen = instances()
        for device in SHORT_NAMES:
            print(f"{device}: L = {', '.join(f'{length:g}' for length in lengths(device))} um", flush=True)
        print(
            f"sweep: W = {WIDTH:g} um, 1 finger, |Vds| = {LINEAR_DRAIN * 1e3:g} mV and the supply, "
            f"step {STEP * 1e3:g} mV, target {CURRENT_PER_SQUARE * 1e9:g} nA x W/L, "
            f"{len(CORNERS)} corners, {arguments.jobs} at a time",
            flush=True,
        )

        # Run the corners
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            results = list(pool.map(lambda corner: run_corner(corner, chosen), CORNERS))
        rows = [row for result in results for row in result]

        # Write the tables
        write_results(rows, RESULTS)
        TABLE.write_text(threshold_tables(rows))
        OFFSET_TABLE.write_text(offset_tables(rows))
    except (StudyError, TableError, kit.KitError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1

    print(f"wrote {RESULTS.relative_to(ROOT)}, {TABLE.relative_to(ROOT)} and {OFFSET_TABLE.relative_to(ROOT)}")
    for corner in CORNERS:
        print(
            f"{corner}: {OFFSET_DEVICE} Vth({LP_LENGTH:g} um) - Vth({HP_LENGTH:g} um) = "
            f"{offset(rows, corner, 'lin') * 1e3:+.1f} mV at {LINEAR_DRAIN * 1e3:g} mV, "
            f"{offset(rows, corner, 'sat') * 1e3:+.1f} mV at {SUPPLY['lv']:g} V"
        )
    return 0


if __name__ == "__main__":
    sys.exit(main())
