# Full and merged extracted netlist speed
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import stage_speed
from scirect import kit, ngspice, paths, reduce, spice
from scirect.ngspice import BenchError, device_lines

ROOT = stage_speed.ROOT
RUNS = ROOT / "build" / "runs" / "path_speed"
EXTRACTED = ROOT / "build" / "extracted"
VARIANTS = ("full", "merged")
LIMIT_PCT = 0.5

# Bench nets on each cell's ports
STAGE_NETS = {"in": "0", "out": "out", "a": "a", "b": "b", "gnd": "0"}
PATH_NETS = {"vinp": "vinp", "vinn": "vinn", "out": "out", "gnd": "0"}

LIBRARIES = {
    "sg13_lv_nmos": stage_speed.MOS_LIBRARY,
    "sg13_lv_pmos": stage_speed.MOS_LIBRARY,
    "sg13_hv_nmos": ".lib cornerMOShv.lib mos_tt",
    "sg13_hv_pmos": ".lib cornerMOShv.lib mos_tt",
    "cap_cmim": ".lib cornerCAP.lib cap_typ",
}


@dataclass(frozen=True)
class Cell:
    name: str
    nets: dict
    drive: tuple
    config: str

    @property
    def extracted(self):
        return EXTRACTED / f"{self.name}.spice"

    @property
    def merged(self):
        return RUNS / self.name / f"{self.name}.merged.spice"


def shown(path):
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def find_cell(name):
    if name == "cc_pair":
        return Cell(name, STAGE_NETS, stage_speed.STAGE_DRIVE, "signoff/primitives.toml")
    if name in paths.PATHS:
        return Cell(name, PATH_NETS, ("vinp", "vinn"), "signoff/paths.toml")
    raise BenchError(f"unknown cell {name!r}: expected cc_pair or one of {', '.join(paths.PATHS)}")


def bench_nets(cell, definitions, source):
    """The bench nets in the order of the netlist's own ports."""
    try:
        return spice.port_nets(definitions, cell.name, cell.nets, source)
    except spice.NetlistError as error:
        raise BenchError(str(error)) from None


def libraries(definitions, source):
    """Corner libraries of the kit devices the netlist instantiates, each once."""
    lines = []
    for definition in definitions.values():
        for item in definition.instances:
            if item.model in definitions:
                continue
            if item.model not in LIBRARIES:
                raise BenchError(f"{item.where}: no corner library for {item.model}")
            if LIBRARIES[item.model] not in lines:
                lines.append(LIBRARIES[item.model])
    if not lines:
        raise BenchError(f"{source}: no kit device")
    return lines


@dataclass
class Run:
    cell: Cell
    variant: str
    netlist: Path
    deck: Path
    devices: int
    instances: int

    @property
    def label(self):
        return f"{self.cell.name} {self.variant}"


def prepare(cell, variant):
    netlist = cell.extracted if variant == "full" else cell.merged
    text = netlist.read_text()
    source = shown(netlist)
    try:
        definitions, _ = spice.read_definitions(text, source)
        nets = bench_nets(cell, definitions, source)
        instances = len(spice.mos_devices(text, cell.name, "xdut", nets, source))
    except spice.NetlistError as error:
        raise BenchError(str(error)) from None
    devices = device_lines(netlist)
    if devices == 0:
        raise BenchError(f"{source}: no sg13_* device lines")

    # Write the deck
    instance = f"Xdut {' '.join(nets)} {cell.name}"
    deck = stage_speed.write_deck(RUNS / cell.name / variant, f"{cell.name} speed bench, {variant} netlist",
                                  netlist, instance, cell.drive, libraries(definitions, source))
    return Run(cell, variant, netlist, deck, devices, instances)


def simulate(run):
    print(f"  {run.label}: running ngspice in {shown(run.deck.parent)}", flush=True)
    times, vout, points, wall, threads = ngspice.run_transient(run.label, run.deck, stage_speed.STOP)
    result = {
        "cell": run.cell.name,
        "variant": run.variant,
        "devices": run.devices,
        "instances": run.instances,
        "simulated": times[-1],
        "points": points,
        "wall": wall,
        "per_us": wall / (times[-1] * 1e6),
        "vout": stage_speed.window_mean(times, vout, stage_speed.STOP - stage_speed.WINDOW),
    }
    print(f"  {run.label}: {run.devices} device lines, {points} accepted points, {wall:.2f} s wall on "
          f"{threads} thread, {result['per_us']:.2f} s per simulated us, VOUT mean {result['vout'] * 1e3:.2f} mV",
          flush=True)
    return result


def difference_pct(full, merged):
    """Merged against full mean VOUT, in percent of the full one."""
    if not full > 0:
        raise BenchError(f"full VOUT mean is {full * 1e3:.3f} mV; a rectifier output must be positive")
    return 100.0 * (merged - full) / full


def compare(name, full, merged, limit=LIMIT_PCT):
    difference = difference_pct(full, merged)
    if not abs(difference) <= limit:
        raise BenchError(f"{name}: merged VOUT {merged * 1e3:.3f} mV differs from full {full * 1e3:.3f} mV "
                         f"by {difference:+.3f} %, more than {limit} %")
    return difference


def jobs_count(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"--jobs {text!r} is not a whole number") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"--jobs {count} must be at least 1")
    return count


def run_cells(names, jobs):
    cells = [find_cell(name) for name in names]

    # Merge the fingers of each extracted netlist
    runs = []
    for item in cells:
        if not item.extracted.is_file():
            raise BenchError(f"{item.extracted} missing; run `signoff extract {item.config} {item.name}` from {ROOT}")
        try:
            merged = reduce.reduce_file(item.extracted, item.merged)
        except spice.NetlistError as error:
            raise BenchError(str(error)) from None
        print(f"{item.name}: {merged.before} MOS device lines, {merged.after} after merging, "
              f"written to {shown(item.merged)}", flush=True)
        runs += [prepare(item, variant) for variant in VARIANTS]

    # Start the full netlists first, since they take longest
    runs.sort(key=lambda run: VARIANTS.index(run.variant))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(run, pool.submit(simulate, run)) for run in runs]
    results, failures = {}, []
    for run, future in futures:
        try:
            results[(run.cell.name, run.variant)] = future.result()
        except (BenchError, kit.KitError) as error:
            failures.append(str(error))
    return cells, results, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Speed and VOUT of full and merged extracted netlists")
    parser.add_argument("--cells", nargs="+", default=["cc_pair"], help="cc_pair and path cells")
    parser.add_argument("--jobs", type=jobs_count, default=1, help="ngspice runs at a time, one thread each")
    args = parser.parse_args(argv)
    print(f"bench: {stage_speed.AMPLITUDE} V differential at {stage_speed.FREQUENCY / 1e6:.0f} MHz, "
          f"{stage_speed.STOP * 1e6:.0f} us from zero, max step {stage_speed.MAX_STEP * 1e12:.2f} ps, tt, "
          f"{stage_speed.TEMPERATURE} C, {args.jobs} ngspice {'run' if args.jobs == 1 else 'runs'} at a time, "
          f"1 thread each", flush=True)
    try:
        cells, results, failures = run_cells(args.cells, args.jobs)
    except (BenchError, kit.KitError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1

    # Print the summary
    print()
    print(f"{'cell':<10} {'netlist':<8} {'lines':>6} {'MOS':>6} {'points':>7} {'wall s':>8} {'s/us':>8} "
          f"{'VOUT mV':>9}")
    for item in cells:
        for variant in VARIANTS:
            result = results.get((item.name, variant))
            if result is None:
                continue
            print(f"{item.name:<10} {variant:<8} {result['devices']:>6} {result['instances']:>6} "
                  f"{result['points']:>7} {result['wall']:>8.2f} {result['per_us']:>8.2f} "
                  f"{result['vout'] * 1e3:>9.2f}")

    # Compare merged with full
    print()
    for item in cells:
        full, merged = (results.get((item.name, variant)) for variant in VARIANTS)
        if full is None or merged is None:
            failures.append(f"{item.name}: no comparison, a run failed")
            continue
        try:
            difference = compare(item.name, full["vout"], merged["vout"])
        except BenchError as error:
            failures.append(str(error))
            continue
        print(f"{item.name}: merged VOUT differs from full by {difference:+.3f} % (limit {LIMIT_PCT} %), "
              f"merged runs {full['wall'] / merged['wall']:.1f} times as fast")
    for failure in failures:
        print(f"FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
