# Stage pair simulation speed
import sys
from pathlib import Path

from scirect import kit, ngspice
from scirect.measure import power
from scirect.ngspice import BenchError, device_lines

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

STAGE_INSTANCE = "Xdut 0 out a b 0 cc_pair"
STAGE_DRIVE = ("a", "b")
MOS_LIBRARY = ".lib cornerMOSlv.lib mos_tt"

DECK = """\
* {title}
{libraries}
.include {netlist}
.temp {temperature}

{instance}
Vrf {plus} {minus} sin(0 {amplitude} {frequency:.6e})
Rdc {minus} 0 1g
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


def write_deck(folder, title, netlist, instance, drive, libraries=(MOS_LIBRARY,)):
    """A floating sine between the two drive nets, the lower one returned to ground through 1 GOhm."""
    plus, minus = drive
    deck = ngspice.run_folder(folder) / "bench.cir"
    deck.write_text(DECK.format(
        title=title,
        libraries="\n".join(libraries),
        netlist=netlist,
        temperature=TEMPERATURE,
        instance=instance,
        plus=plus,
        minus=minus,
        amplitude=AMPLITUDE,
        frequency=FREQUENCY,
        load_resistance=LOAD_RESISTANCE,
        load_capacitance=LOAD_CAPACITANCE,
        max_step=MAX_STEP,
        stop=STOP,
    ))
    return deck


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
    deck = write_deck(folder, f"cc_pair speed bench, {name} netlist", netlist, STAGE_INSTANCE, STAGE_DRIVE)
    print(f"{name}: {netlist.relative_to(ROOT)}, {devices} device lines", flush=True)
    print(f"  {name}: running ngspice in {folder.relative_to(ROOT)}", flush=True)

    # Run and check
    times, vout, points, wall, threads = ngspice.run_transient(name, deck, STOP)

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
