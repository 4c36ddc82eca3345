# Path bench for signoff
import argparse
import os
import sys
import time
from pathlib import Path

from scirect import pathbench, reduce, spice
from scirect.pathbench import PathBenchError, environment

PORT_NETS = {"vinp": "vinp", "vinn": "vinn", "out": "out", "gnd": "0"}


def bench_nets(text, cell, source):
    try:
        definitions, _ = spice.read_definitions(text, source)
        return tuple(spice.port_nets(definitions, cell, PORT_NETS, source))
    except spice.NetlistError as error:
        raise PathBenchError(str(error)) from None


def grouped(text, cell, source):
    """True for a schematic netlist, whose devices carry ng and need no merging."""
    try:
        devices = spice.mos_devices(text, cell, "xdut", None, source)
    except spice.NetlistError as error:
        raise PathBenchError(str(error)) from None
    if not devices:
        raise PathBenchError(f"{source}: {cell} holds no kit MOS device")
    try:
        return any(spice.number(device.params.get("ng", "1")) > 1 for device in devices)
    except ValueError as error:
        raise PathBenchError(f"{source}: {error}") from None


def prepare(netlist, cell, folder):
    """The merged netlist of an extracted path, or a schematic netlist as it is."""
    source = Path(netlist)
    try:
        text = source.read_text()
    except OSError as error:
        raise PathBenchError(f"cannot read the netlist {source} ({error.strerror})") from None
    if grouped(text, cell, str(source)):
        print(f"{cell}: schematic netlist with grouped fingers, simulated as it is", flush=True)
        return source, text
    target = Path(folder) / f"{cell}.merged.spice"
    try:
        merged = reduce.reduce_file(source, target)
    except spice.NetlistError as error:
        raise PathBenchError(str(error)) from None
    print(f"{cell}: {merged.before} MOS device lines merged into {merged.after}, {target.name}", flush=True)
    return target, merged.text


def main(argv=None):
    parser = argparse.ArgumentParser(description="One path alone into 147 kOhm with 2 pF at 900 MHz")
    parser.add_argument("--cell", required=True, help="path subcircuit, such as path_lp")
    parser.add_argument("--amplitude", help="amplitude per side in V (default $SIGNOFF_VDD)")
    parser.add_argument("--netlist", help="netlist holding the cell (default $SIGNOFF_NETLIST)")
    parser.add_argument("--header", help="corner header (default $SIGNOFF_HEADER)")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    started = time.perf_counter()
    try:
        amplitude = pathbench.amplitude_of(environment("SIGNOFF_VDD", args.amplitude))
        folder = Path(environment("SIGNOFF_DIR", args.folder))
        header = Path(environment("SIGNOFF_HEADER", args.header)).resolve()
        netlist, text = prepare(environment("SIGNOFF_NETLIST", args.netlist), args.cell.lower(), folder)
        if not header.is_file():
            raise PathBenchError(f"corner header {header} missing")
        nets = bench_nets(text, args.cell.lower(), str(netlist))
        corner = os.environ.get("SIGNOFF_CORNER", "given header")
        print(f"{args.cell}: {amplitude:g} V per side at {pathbench.FREQUENCY / 1e6:.0f} MHz, corner {corner}, "
              f"all-zero start, step {pathbench.STEP * 1e12:.2f} ps, limit {pathbench.STEP_LIMIT} points",
              flush=True)

        # Run from all-zero until VOUT settles
        point = pathbench.Point(f"{args.cell} {corner} {amplitude:g} V", netlist.resolve(), [str(header)],
                                [pathbench.Instance("dut", args.cell.lower(), nets)], amplitude)
        result = pathbench.run(point, folder / "runs", lambda line: print(line, flush=True))
    except (PathBenchError, OSError) as error:
        print(f"FAIL {error}", file=sys.stderr, flush=True)
        return 1

    # Report the settled window
    lv = result.stress["lv"]
    print(f"{args.cell}: {result.settle.describe()}", flush=True)
    print(f"{args.cell}: P_in {result.pin * 1e6:.4f} uW, P_out {result.pout * 1e6:.4f} uW, PCE numpy "
          f"{result.pce_numpy:.4f} %, pins' common mode {result.common_mode * 1e3:.2f} mV", flush=True)
    print(f"{args.cell}: {lv.describe()}", flush=True)
    if lv.volts is None:
        print(f"FAIL {args.cell}: no lv device, so no stress figure", file=sys.stderr)
        return 1
    print(f"{args.cell}: {result.segments} segments, {result.simulated * 1e6:.2f} us simulated, "
          f"{result.points} accepted points, {time.perf_counter() - started:.1f} s in all", flush=True)
    print(f"vout_v = {result.vout:.6g}")
    print(f"pce_pct = {result.pce_meas:.6g}")
    print(f"pce_check_pp = {result.pce_check_pp:.6g}")
    print(f"lv_stress_v = {lv.volts:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
