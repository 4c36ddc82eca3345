# Path study
import argparse
import csv
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from scirect import kit, paths, reduce, schematic
from scirect.measure import raw
from scirect.pathbench import Instance, Load, PathBenchError, Point, final_state, run

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "runs" / "path_study"
LIMITS = ROOT / "signoff" / "paths.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"

# About 40 us, because points at 0.19 V per side and below at ss settle slowly from all-zero
STUDY_STEP_LIMIT = 1_500_000

# 0.60 V per side down to 0.12 V in 1 dB steps
AMPLITUDES = tuple(round(0.6 * 10 ** (-k / 20), 5) for k in range(15))
PATH_NETS = ("vinp", "vinn", "out", "0")
FIELDS = ("job", "design", "corner", "branch", "order", "amplitude", "vout", "pin_uw", "pout_uw", "pce", "pce_numpy",
          "check_pp", "lv_stress", "common_mode", "rail", "segments", "points", "wall", "settle")


def corners():
    """Corners of the locked path limits, by name."""
    data = tomllib.loads(LIMITS.read_text())
    return {item["name"]: item for item in data["corner"]}


def header(corner):
    """Kit library lines and temperature of a corner, as signoff writes them."""
    item = corners()[corner]
    models = kit.pdk_root() / kit.KIT_NAME / "libs.tech" / "ngspice" / "models"
    process = item["process"]
    cap = {"tt": "typ"}.get(corner, item.get("cap", "typ"))
    res = {"tt": "typ"}.get(corner, item.get("res", "typ"))
    return [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".temp {item['temp']}",
    ]


@dataclass(frozen=True)
class Design:
    """A path sizing under study, netlisted from its xschem schematic or from an extracted layout."""

    label: str
    path: paths.Path
    extracted: bool = False

    @property
    def cell(self):
        return self.path.name


def design(label, nmos, pmos, coupling_ff, dc_stage1=False):
    name = "study_" + label.replace(".", "p").replace("-", "_")
    return Design(label, paths.Path(name, nmos=nmos, pmos=pmos, coupling_ff=coupling_ff, dc_stage1=dc_stage1))


def netlist(item, force=False):
    """The design's netlist file: xschem's netlist of its generated schematic, or the merged extracted one."""
    folder = RUNS / "netlist"
    folder.mkdir(parents=True, exist_ok=True)
    if item.extracted:
        source = EXTRACTED / f"{item.cell}.spice"
        if not source.is_file():
            raise PathBenchError(f"{source} missing; run `signoff extract signoff/paths.toml {item.cell}`")
        target = folder / f"{item.cell}.merged.spice"
        if force or not target.is_file():
            reduce.reduce_file(source, target)
        return target
    target = folder / f"{item.cell}.spice"
    if target.is_file() and not force:
        return target
    paths.check(item.path)
    sheets = RUNS / "xschem"
    sheets.mkdir(parents=True, exist_ok=True)
    for name, text in schematic.path_texts(item.path, "benches/path_study.py"):
        (sheets / name).write_text(text)

    # The path's netlist holds its stage pair too
    subprocess.run(["bash", str(ROOT / "scripts" / "netlist.sh"), str(sheets / f"{item.cell}.sch"), str(folder)],
                   check=True, capture_output=True, text=True)
    return target


def combined(items):
    """One netlist file holding every design of a bench."""
    files = [netlist(item) for item in items]
    if len(files) == 1:
        return files[0]
    target = RUNS / "netlist" / ("__".join(item.cell for item in items) + ".spice")
    text = ""
    seen = set()
    for item, file in zip(items, files):
        if item.cell in seen:
            continue
        seen.add(item.cell)
        text += file.read_text() + "\n"
    target.write_text(text)
    return target


@dataclass
class Job:
    """A continuation: designs in parallel on one output, at one corner, through amplitudes in order."""

    name: str
    designs: list
    corner: str
    branch: str
    amplitudes: tuple
    load: Load = field(default_factory=Load)
    start: dict = field(default_factory=dict)
    nets: dict = field(default_factory=dict)
    step_limit: int = STUDY_STEP_LIMIT
    carry_on: bool = False

    @property
    def label(self):
        return " + ".join(item.label for item in self.designs)


def instances(job):
    found = []
    for index, item in enumerate(job.designs):
        nets = job.nets.get(item.label, PATH_NETS)
        found.append(Instance(f"p{index}", item.cell, nets))
    return found


def run_job(job):
    """Every point of a job in order, each starting from the state the one before left."""
    file = combined(job.designs)
    state = dict(job.start)
    rows = []
    folder = RUNS / "jobs" / job.name
    peak = job.amplitudes.index(max(job.amplitudes))
    for order, amplitude in enumerate(job.amplitudes):
        branch = "falling" if job.branch == "rising" and order > peak else job.branch
        point = Point(f"{job.name} {amplitude:g} V", file, header(job.corner), instances(job), amplitude,
                      load=job.load, start=state, step_limit=job.step_limit)
        try:
            result = run(point, folder / f"{order:02d}", lambda line: print(line, flush=True))
        except PathBenchError as error:
            print(f"FAIL {job.name} {amplitude:g} V: {error}", flush=True)
            rows.append({"job": job.name, "design": job.label, "corner": job.corner, "branch": branch,
                         "order": order, "amplitude": amplitude, "settle": f"failed: {error}"})
            state = unsettled_state(point, folder / f"{order:02d}") if job.carry_on else None
            if state is None:
                break
            print(f"{job.name}: going on from the unsettled state of {amplitude:g} V", flush=True)
            continue
        state = result.state
        rows.append({
            "job": job.name, "design": job.label, "corner": job.corner, "branch": branch, "order": order,
            "amplitude": amplitude, "vout": f"{result.vout:.6g}", "pin_uw": f"{result.pin * 1e6:.6g}",
            "pout_uw": f"{result.pout * 1e6:.6g}", "pce": f"{result.pce_meas:.5g}",
            "pce_numpy": f"{result.pce_numpy:.5g}", "check_pp": f"{result.pce_check_pp:.3g}",
            "lv_stress": f"{result.stress['lv'].volts:.5g}", "common_mode": f"{result.common_mode:.5g}",
            "rail": f"{min(result.rails.values()):.5g}", "segments": result.segments, "points": result.points,
            "wall": f"{result.wall:.1f}", "settle": result.settle.reason,
        })
        print(f"{job.name}: {amplitude:g} V, VOUT {result.vout:.4f} V, PCE {result.pce_meas:.2f} %, "
              f"stress {result.stress['lv'].volts:.3f} V, {result.segments} segments", flush=True)
    write_rows(RUNS / "results" / f"{job.name}.csv", rows)
    return rows


def unsettled_state(point, folder):
    """Final state of the last segment a point left, or None when that segment wrote no raw file."""
    segments = sorted(folder.glob("segment*/bench.raw"), key=lambda path: int(path.parent.name[7:]))
    if not segments:
        return None
    try:
        return final_state(raw.read_plot(segments[-1]), point)
    except (raw.RawError, IndexError) as error:
        print(f"{point.label}: no state in {segments[-1]} ({error})", flush=True)
        return None


def written(job):
    """True when the job's result rows hold every amplitude of the job, in order."""
    path = RUNS / "results" / f"{job.name}.csv"
    if not path.is_file():
        return False
    with open(path, newline="") as handle:
        return [float(row["amplitude"]) for row in csv.DictReader(handle)] == list(job.amplitudes)


def write_rows(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        writer.writerows(rows)


def run_jobs(jobs, workers):
    print(f"{len(jobs)} jobs, {workers} at a time, one ngspice thread each", flush=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return [row for rows in pool.map(run_job, jobs) for row in rows]


# Sizings pruned at schematic level
PRUNE = (
    design("lp_w10_l0.5_c500", (10.0, 0.5, 10), (20.0, 0.5, 20), 500.0),
    design("lp_w10_l0.5_c1000", (10.0, 0.5, 10), (20.0, 0.5, 20), 1000.0),
    design("lp_w10_l0.35_c1000", (10.0, 0.35, 10), (20.0, 0.35, 20), 1000.0),
    design("lp_w10_l0.35_c1400", (10.0, 0.35, 10), (20.0, 0.35, 20), 1400.0),
    design("lp_w20_l0.5_c1400", (20.0, 0.5, 20), (40.0, 0.5, 40), 1400.0),
    design("lp_w10_l0.5_c1000_dc", (10.0, 0.5, 10), (20.0, 0.5, 20), 1000.0, True),
    design("hp_w20_l1_c500", (20.0, 1.0, 20), (40.0, 1.0, 40), 500.0),
    design("hp_w20_l1_c1000", (20.0, 1.0, 20), (40.0, 1.0, 40), 1000.0),
    design("hp_w40_l0.5_c500", (40.0, 0.5, 40), (80.0, 0.5, 80), 500.0),
    design("hp_w20_l2_c1000", (20.0, 2.0, 20), (40.0, 2.0, 40), 1000.0),
    design("hp_w5_l0.5_c500", (5.0, 0.5, 5), (10.0, 0.5, 10), 500.0),
    design("hp_w20_l1_c1000_dc", (20.0, 1.0, 20), (40.0, 1.0, 40), 1000.0, True),
)
RISING = tuple(reversed(AMPLITUDES))

# Single points at 0.25 V per side, ss and tt, run before and after the prune to choose among couplings
EXPLORE = (
    design("w10l0.5c500", (10.0, 0.5, 10), (20.0, 0.5, 20), 500.0),
    design("w10l0.5c1000", (10.0, 0.5, 10), (20.0, 0.5, 20), 1000.0),
    design("w20l0.5c1000", (20.0, 0.5, 20), (40.0, 0.5, 40), 1000.0),
    design("w10l1c1000", (10.0, 1.0, 10), (20.0, 1.0, 20), 1000.0),
    design("w20l1c1000", (20.0, 1.0, 20), (40.0, 1.0, 40), 1000.0),
    design("w10l2c1000", (10.0, 2.0, 10), (20.0, 2.0, 20), 1000.0),
    design("w20l2c1000", (20.0, 2.0, 20), (40.0, 2.0, 40), 1000.0),
    design("w40l2c1000", (40.0, 2.0, 40), (80.0, 2.0, 80), 1000.0),
    design("w10l0.5c1500", (10.0, 0.5, 10), (20.0, 0.5, 20), 1500.0),
    design("w10l0.5c2000", (10.0, 0.5, 10), (20.0, 0.5, 20), 2000.0),
    design("w5l0.5c1000", (5.0, 0.5, 5), (10.0, 0.5, 10), 1000.0),
    design("w10l0.35c1000", (10.0, 0.35, 10), (20.0, 0.35, 20), 1000.0),
    design("w10l0.5p10c1000", (10.0, 0.5, 10), (10.0, 0.5, 10), 1000.0),
    design("w20l0.5c2000", (20.0, 0.5, 20), (40.0, 0.5, 40), 2000.0),
    design("w10l0.5c1000dc", (10.0, 0.5, 10), (20.0, 0.5, 20), 1000.0, True),
    design("w5l0.5c500", (5.0, 0.5, 5), (10.0, 0.5, 10), 500.0),
    design("w10l0.35c1200", (10.0, 0.35, 10), (20.0, 0.35, 20), 1200.0),
    design("w20l0.35c1200", (20.0, 0.35, 20), (40.0, 0.35, 40), 1200.0),
    design("w10l0.5c1200", (10.0, 0.5, 10), (20.0, 0.5, 20), 1200.0),
    design("w15l0.35c1200", (15.0, 0.35, 15), (30.0, 0.35, 30), 1200.0),
    design("w10l0.25c1200", (10.0, 0.25, 10), (20.0, 0.25, 20), 1200.0),
    design("w10l0.35p10c1200", (10.0, 0.35, 10), (10.0, 0.35, 10), 1200.0),
    design("w20l0.35p20c1200", (20.0, 0.35, 20), (20.0, 0.35, 20), 1200.0),
)

# The LP sizing chosen from the prune and the HP candidates run beside it
LP_CHOICE = design("lp_w10_l0.35_c1200", (10.0, 0.35, 10), (20.0, 0.35, 20), 1200.0)
HP_CANDIDATES = (
    design("hp_w20_l1_c500", (20.0, 1.0, 20), (40.0, 1.0, 40), 500.0),
    design("hp_w20_l1_c1000", (20.0, 1.0, 20), (40.0, 1.0, 40), 1000.0),
    design("hp_w40_l0.5_c500", (40.0, 0.5, 40), (80.0, 0.5, 80), 500.0),
    design("hp_w5_l0.5_c500", (5.0, 0.5, 5), (10.0, 0.5, 10), 500.0),
    design("hp_w5_l0.35_c600", (5.0, 0.35, 5), (10.0, 0.35, 10), 600.0),
    design("hp_w10_l0.35_c1200", (10.0, 0.35, 10), (20.0, 0.35, 20), 1200.0),
)
PAIR_AMPLITUDES = tuple(reversed(AMPLITUDES[:11])) + AMPLITUDES[1:11]

# Prune from 0.19 V up, because the points below take up to 10 us each to settle
PRUNE_RISING = tuple(reversed(AMPLITUDES[:11]))


def prune_jobs(corner_names=("tt", "ss")):
    return [Job(f"prune_{item.label}_{corner}", [item], corner, "rising", PRUNE_RISING)
            for corner in corner_names for item in PRUNE]


def floor_runs(count=6):
    """Window-mean changes of VOUT on settled points continued from their own final state."""
    rows = []
    for corner, amplitude in (("tt", 0.4), ("ss", 0.25), ("tt", 0.12)):
        item = PRUNE[0]
        file = netlist(item)
        point = Point(f"floor {corner} {amplitude:g} V", file, header(corner), [Instance("p0", item.cell, PATH_NETS)],
                      amplitude)
        result = run(point, RUNS / "floor" / f"{corner}_{amplitude:g}", lambda line: print(line, flush=True))
        for repeat in range(count):
            point = replace(point, start=result.state)
            result = run(point, RUNS / "floor" / f"{corner}_{amplitude:g}_{repeat}", lambda line: print(line, flush=True))
            rows.append((corner, amplitude, repeat, result.vout, result.settle.d1, result.settle.d2))
            print(f"floor {corner} {amplitude:g} V repeat {repeat}: VOUT {result.vout * 1e3:.4f} mV, "
                  f"d1 {result.settle.d1 * 1e6:+.3f} uV, d2 {result.settle.d2 * 1e6:+.3f} uV", flush=True)
    return rows


# Extracted, merged paths of scirect.paths
def extracted(name):
    return Design(name.removeprefix("path_"), paths.path(name), extracted=True)


FALLING = AMPLITUDES


def confirm_jobs(corner_names=("tt", "ss", "ff")):
    return [Job(f"confirm_{name}_{corner}", [extracted(name)], corner, "rising", RISING)
            for corner in corner_names for name in ("path_lp", "path_hp")]


def together_jobs(corner_names=("tt", "ss", "ff"), designs=None):
    designs = designs or [extracted("path_lp"), extracted("path_hp")]
    tag = "_".join(item.label for item in designs)
    return [Job(f"together_{tag}_{corner}", designs, corner, "rising", RISING + FALLING[1:])
            for corner in corner_names]


TENTH_AMPLITUDES = (0.2, 0.25, 0.3, 0.4)


def tenth(item):
    """The LP design with its nMOS at a tenth of the width, as the lp_nmos_tenth fault draws it."""
    width, length, fingers = item.path.nmos
    fingers = max(1, fingers // 10)
    return Design(f"{item.label}_tenth", replace(item.path, name=item.path.name + "_tenth",
                                                    nmos=(width / 10, length, fingers)))


def tenth_jobs(lp, hp):
    sets = {"both": [lp, hp], "hp": [hp], "tenth": [tenth(lp), hp]}
    return [Job(f"tenth_{key}", designs, "tt", "rising", TENTH_AMPLITUDES) for key, designs in sets.items()]


REF_CURRENTS = (50e-9, 40e-9, 30e-9, 20e-9, 10e-9, 5e-9, 0.0)
REF_CAPACITANCE = 0.2e-12

# About 80 us, because VREF's only DC load is the nanoamp sink
REF_STEP_LIMIT = 3_000_000


def ref_jobs(amplitudes, taus=(0.2, 0.4)):
    """REF path against a DC load current, highest first, at the amplitude each corner names."""
    jobs = []
    for corner, amplitude in amplitudes.items():
        for current in REF_CURRENTS:
            jobs.append(Job(f"ref_{corner}_{current * 1e9:g}na", [extracted("path_ref")], corner, "load",
                            (amplitude,), load=Load(resistance=None, capacitance=REF_CAPACITANCE, current=current),
                            step_limit=REF_STEP_LIMIT))
    for amplitude in taus:
        jobs.append(Job(f"ref_tau_ss_{amplitude:g}", [extracted("path_ref")], "ss", "tau", (amplitude,),
                        load=Load(resistance=None, capacitance=REF_CAPACITANCE, current=10e-9),
                        step_limit=REF_STEP_LIMIT))
    return jobs


# Rising crossover of both paths over HP alone (together runs), the switch level's targets
SWITCH_POINTS = {"tt": 0.2919, "ss": 0.3453, "ff": 0.2198}
REF_SINKS = (0.0, 10e-9, 50e-9)


def ref_label(path):
    """Label of a REF sizing: its coupling, and its widths and length where they differ from the HP type."""
    label = "ref"
    if (path.nmos[0], path.nmos[2], path.pmos[0], path.pmos[2]) != (4.0, 4, 8.0, 8):
        label += f"_n{path.nmos[0]:g}_p{path.pmos[0]:g}"
    if path.nmos[1] != 0.35 or path.pmos[1] != 0.35:
        label += f"_l{path.nmos[1]:g}"
    return f"{label}_c{path.coupling_ff:g}"


def ref_design(coupling_ff, length=0.35):
    item = paths.Path("ref", nmos=(4.0, length, 4), pmos=(8.0, length, 8), coupling_ff=coupling_ff)
    return design(ref_label(item), item.nmos, item.pmos, coupling_ff)


def extracted_ref():
    """The extracted path_ref at the size scirect.paths gives it, labelled by that size."""
    path = paths.path("path_ref")
    return Design(ref_label(path) + "_ex", path, extracted=True)


# REF sizings at the HP length with the starting widths, and the starting REF path beside them
REF_CANDIDATES = tuple(ref_design(coupling) for coupling in (100.0, 150.0, 200.0, 250.0, 300.0, 400.0, 500.0, 600.0))
REF_CANDIDATES += (ref_design(500.0, 1.0),)

# Couplings of path_ref drawn and extracted in turn to choose its size
REF_TRIALS = (200.0, 250.0, 300.0)


def ref_trial_labels():
    path = paths.PATHS["path_ref"]
    return [ref_label(replace(path, coupling_ff=coupling)) + "_ex" for coupling in REF_TRIALS]


def ref_rising(corner):
    """Study amplitudes from 0.2 V per side, or from 3 dB below the switch point where that is lower, up to 0.6 V."""
    lowest = min(0.2, SWITCH_POINTS[corner] * 10 ** (-3 / 20))
    return tuple(amplitude for amplitude in RISING if amplitude >= lowest)


def refsize_jobs(items, corner_names=("tt", "ss", "ff")):
    """Unloaded VREF rising from all-zero, and VREF into each sink at the switch point.

    A sweep point that does not settle within the step limit is recorded as such, and the next point starts
    from the state it reached, because at ss the first point can take longer than the limit.
    """
    jobs = [Job(f"refsize_{item.label}_{corner}", [item], corner, "rising", ref_rising(corner),
                load=Load(resistance=None, capacitance=REF_CAPACITANCE), step_limit=REF_STEP_LIMIT, carry_on=True)
            for corner in corner_names for item in items]
    for corner in corner_names:
        for item in items:
            for current in REF_SINKS:
                jobs.append(Job(f"refsize_{item.label}_{corner}_{current * 1e9:g}na", [item], corner, "load",
                                (SWITCH_POINTS[corner],),
                                load=Load(resistance=None, capacitance=REF_CAPACITANCE, current=current),
                                step_limit=REF_STEP_LIMIT))
    return jobs


def stress_check(item=None, corner="tt", amplitude=0.4):
    """The stress figure against the two terminal voltages read off the raw file at the reported instant."""
    item = item or extracted("path_lp")
    point = Point(f"stress check {item.label} {corner} {amplitude:g} V", netlist(item, force=True), header(corner),
                  [Instance("p0", item.cell, PATH_NETS)], amplitude)
    folder = RUNS / "stress_check"
    result = run(point, folder, lambda line: print(line, flush=True))
    worst = result.stress["lv"]
    plot = raw.read_plot(folder / f"segment{result.segments}" / "bench.raw")
    values = []
    for net in worst.nets:
        trace = np.zeros(len(plot.scale)) if net in ("0", "gnd") else plot.vector(f"v({net})")
        values.append(float(np.interp(worst.time, plot.scale, trace)))
    print(f"{worst.describe()}", flush=True)
    print(f"read off the raw file at {worst.time * 1e9:.4f} ns: v({worst.nets[0]}) = {values[0]:.6f} V, "
          f"v({worst.nets[1]}) = {values[1]:.6f} V, difference {abs(values[0] - values[1]):.6f} V against the "
          f"reported {worst.volts:.6f} V", flush=True)
    return worst, values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Path study runs, outside CI")
    parser.add_argument("stage", choices=["explore", "prune", "floor", "stress", "confirm", "together", "tenth", "ref",
                                          "pairs", "refsize"],
                        help="which runs")
    parser.add_argument("--jobs", type=int, default=6, help="ngspice runs at a time, one thread each")
    parser.add_argument("--corners", nargs="+", default=None)
    parser.add_argument("--candidates", nargs="+",
                        help="HP candidate labels for pairs, REF candidate labels for refsize (default every one; "
                             "'ref' is the extracted path_ref)")
    parser.add_argument("--lp", help="LP design label for pairs and tenth (schematic, from PRUNE)")
    parser.add_argument("--hp", nargs="+", help="HP design labels for pairs (schematic, from PRUNE)")
    parser.add_argument("--ref", nargs="+", help="corner=amplitude for the REF characteristic")
    parser.add_argument("--no-tau", action="store_true", help="leave out VREF's time constant runs")
    parser.add_argument("--resume", action="store_true", help="leave out refsize jobs whose rows are all written")
    args = parser.parse_args(argv)
    chosen = {item.label: item for item in PRUNE + HP_CANDIDATES + (LP_CHOICE,)}
    if args.stage == "floor":
        floor_runs()
        return 0
    if args.stage == "stress":
        stress_check(LP_CHOICE, "tt", 0.6)
        return 0
    if args.stage == "prune":
        jobs = prune_jobs(args.corners or ("tt", "ss"))
    elif args.stage == "confirm":
        jobs = confirm_jobs(args.corners or ("tt", "ss", "ff"))
    elif args.stage == "together":
        jobs = together_jobs(args.corners or ("tt", "ss", "ff"))
    elif args.stage == "explore":
        jobs = [Job(f"explore_{item.label}_{corner}", [item], corner, "single", (0.25,))
                for corner in ("ss", "tt") for item in EXPLORE]

        # Resume: keep the single points already written
        jobs = [job for job in jobs if not (RUNS / "results" / f"{job.name}.csv").is_file()]
    elif args.stage == "pairs":
        jobs = []
        for corner in args.corners or ("tt",):
            for item in HP_CANDIDATES:
                if args.candidates and item.label not in args.candidates:
                    continue
                jobs.append(Job(f"pair_{item.label}_{corner}", [LP_CHOICE, item], corner, "rising",
                                PAIR_AMPLITUDES))
                jobs.append(Job(f"alone_{item.label}_{corner}", [item], corner, "rising", PRUNE_RISING))
    elif args.stage == "tenth":
        lp = chosen[args.lp] if args.lp else extracted("path_lp")
        hp = chosen[args.hp[0]] if args.hp else extracted("path_hp")
        jobs = tenth_jobs(lp, hp)
    elif args.stage == "ref":
        amplitudes = {}
        for text in args.ref:
            corner, _, value = text.partition("=")
            amplitudes[corner] = float(value)
        jobs = ref_jobs(amplitudes, () if args.no_tau else (0.2, 0.4))
    elif args.stage == "refsize":
        labels = args.candidates or [item.label for item in REF_CANDIDATES]
        known = {item.label: item for item in REF_CANDIDATES}
        unknown = [label for label in labels if label != "ref" and label not in known]
        if unknown:
            parser.error(f"unknown REF candidates {', '.join(unknown)}; expected 'ref' or one of {', '.join(known)}")
        items = [extracted_ref() if label == "ref" else known[label] for label in labels]
        jobs = refsize_jobs(items, args.corners or ("tt", "ss", "ff"))
        if args.resume:
            jobs = [job for job in jobs if not written(job)]
    for item in {item.cell: item for job in jobs for item in job.designs}.values():
        netlist(item, force=True)
    run_jobs(jobs, args.jobs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
