# Comparator bench for signoff
import argparse
import os
import sys
import time
from pathlib import Path

from scirect import compbench, pathbench
from scirect.compbench import CompBenchError


def environment(name, given):
    return pathbench.environment(name, given, CompBenchError)


def say(line):
    print(line, flush=True)


class Clock:
    """Wall time of each part of the bench."""

    def __init__(self):
        self.parts = {}
        self.begin = time.perf_counter()

    def start(self, name):
        self.name, self.since = name, time.perf_counter()
        say(f"{name}:")

    def stop(self):
        self.parts[self.name] = time.perf_counter() - self.since
        say(f"{self.name}: done in {self.parts[self.name]:.1f} s")

    def summary(self):
        listing = ", ".join(f"{name} {seconds:.1f} s" for name, seconds in self.parts.items())
        return f"wall time: {listing}, {time.perf_counter() - self.begin:.1f} s in all"


def run(args, clock):
    netlist = Path(environment("SIGNOFF_NETLIST", args.netlist))
    header = Path(environment("SIGNOFF_HEADER", args.header)).resolve()
    folder = Path(environment("SIGNOFF_DIR", args.folder)).resolve()
    corner = environment("SIGNOFF_CORNER", args.corner)
    amplitude, drop = compbench.corner_values(corner)
    if not header.is_file():
        raise CompBenchError(f"corner header {header} missing")
    if args.full and corner != "tt":
        raise CompBenchError(f"the full transient runs at tt only, not at {corner}")
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    say(f"comparator bench: {args.cell} from {netlist}, corner {corner}, seed {seed}, {amplitude:g} V per side at "
        f"{pathbench.FREQUENCY / 1e6:.0f} MHz, VOUT {compbench.VOUT_HELD:g} V")

    # Split the cell and merge the REF part's fingers
    clock.start("split")
    parts = compbench.write_parts(netlist, folder / "parts", args.cell, say)
    ref = compbench.ref_netlist(parts, not args.unmerged, say)
    clock.stop()

    # Settle the REF part open from all-zero
    clock.start("REF open")
    opened = compbench.open_run(ref, header, amplitude, folder / "open", say)
    say(f"REF open: VREF {opened.last:.5f} V in the last window, {opened.volts:.5f} V extrapolated, "
        f"{opened.run.segments} segments, {opened.run.points} points")
    clock.stop()

    # Cross the REF current with the comparator's DC current
    clock.start("crossing")
    comparator = compbench.ComparatorCurve(parts, header, folder / "dc", say)
    reference = compbench.RefCurve(ref, header, amplitude, opened, folder / "ref", say)
    found = compbench.operating_point(reference, comparator, opened.volts)
    dc = comparator.point(found.volts)
    ref_current = compbench.interpolated(found.points, found.volts)
    say(f"crossing: VREF {found.volts:.5f} V after {len(found.points)} points ({found.reason}), REF "
        f"{ref_current * 1e9:.4f} nA, comparator {dc.from_vref * 1e9:.4f} nA from VREF and "
        f"{dc.from_vout * 1e9:.4f} nA from VOUT")
    clock.stop()

    if args.full:
        clock.start("full transient")
        start = comparator.point(opened.state["out"]).state
        full = compbench.full_run(ref, parts, header, amplitude, opened, start, folder / "full", say)
        clock.stop()
        say(f"full transient: VREF {full.vref:.5f} V, {full.from_vref * 1e9:.4f} nA from VREF, "
            f"{full.from_vout * 1e9:.4f} nA from VOUT, {full.run.segments} segments, {full.run.points} points")
        say(f"full against crossing: VREF {(full.vref - found.volts) * 1e3:+.3f} mV, current ratio "
            f"{full.total / dc.total:.4f}")
        say(clock.summary())
        print(f"vref_op_v = {found.volts:.6g}")
        print(f"i_na = {dc.total * 1e9:.6g}")
        print(f"full_vref_v = {full.vref:.6g}")
        print(f"full_i_na = {full.total * 1e9:.6g}")
        return

    # Find both trips at the operating VREF
    clock.start("trips")
    found_trips = compbench.trips(parts, header, found.volts, folder / "trips", say)
    say(f"trips: rising {found_trips.rising:.5f} V, falling {found_trips.falling:.5f} V, {found_trips.points} points "
        f"in all ramps")
    clock.stop()

    # Find both trips at the switch point's VREF too
    clock.start("switch trips")
    switch = compbench.switch_vref(corner)
    switch_trips = compbench.trips(parts, header, switch, folder / "switch_trips", say)
    say(f"switch trips at VREF {switch:g} V: rising {switch_trips.rising:.5f} V, falling {switch_trips.falling:.5f} V")
    clock.stop()

    result = compbench.Result(opened.volts, found.volts, dc, found_trips, drop, switch, switch_trips)
    say(clock.summary())
    for name, value in result.figures().items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="REF path against the comparator: operating VREF, current and trips")
    parser.add_argument("--cell", default=compbench.CELL, help="cell holding the REF path and the comparator")
    parser.add_argument("--netlist", help="netlist holding the cell (default $SIGNOFF_NETLIST)")
    parser.add_argument("--header", help="corner header (default $SIGNOFF_HEADER)")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--corner", help="corner name, tt, ss or ff (default $SIGNOFF_CORNER)")
    parser.add_argument("--full", action="store_true", help="also run the REF part into the comparator in one "
                        "transient at tt, in place of the trips")
    parser.add_argument("--unmerged", action="store_true", help="simulate the REF part without merging its fingers")
    args = parser.parse_args(argv)
    clock = Clock()
    try:
        run(args, clock)
    except (CompBenchError, pathbench.PathBenchError, OSError) as error:
        print(f"FAIL {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
