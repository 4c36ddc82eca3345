# Path bench tests
import importlib.util
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from scirect import kit, pathbench, spice
from scirect.measure import raw, settle
from scirect.pathbench import PathBenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pathbench"
FIXTURES = ROOT / "tests" / "fixtures" / "raw"
PERIOD = pathbench.PERIOD
WINDOW = pathbench.WINDOW
BENCH = ("vinp", "vinn", "out", "0")

spec = importlib.util.spec_from_file_location("path_bench", ROOT / "benches" / "path.py")
path_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(path_bench)


def bench_point(cell="path_five", netlist="path_five.spice", **options):
    return pathbench.Point(f"{cell} test", CASES / netlist, ["/kit/corner.spice", ".temp 27"],
                           [pathbench.Instance("p0", cell, BENCH)], 0.4, **options)


def fake_plot(time, vectors):
    """A transient plot as raw.read_plot returns it, from numpy arrays."""
    names = ["time", *vectors]
    kinds = ["time"] + ["current" if name.startswith("i(") else "voltage" for name in vectors]
    variables = tuple(raw.Variable(index, name, kind) for index, (name, kind) in enumerate(zip(names, kinds)))
    data = {"time": np.asarray(time, dtype=float)}
    data.update({name.lower(): np.asarray(values, dtype=float) for name, values in vectors.items()})
    return raw.Plot(Path("fake.raw"), "fake", "", "Transient Analysis", ("real",), len(time), (len(time),),
                    variables, data)


def element(deck, name):
    """The words of the one deck line that starts with name."""
    found = [line.split() for line in deck.splitlines() if line.split()[:1] == [name]]
    assert len(found) == 1, f"{len(found)} lines for {name}"
    return found[0]


def last_window_ends(stop):
    return pytest.approx(stop - WINDOW, rel=1e-10), pytest.approx(stop, rel=1e-10)


# Deck
FIVE_STAGE_NETS = ({f"xp0.s{stage}" for stage in range(1, 5)} | {f"xp0.a{stage}" for stage in range(1, 6)}
                   | {f"xp0.b{stage}" for stage in range(1, 6)})


def test_deck_drives_and_loads_the_path():
    stop = 450 * PERIOD
    deck = pathbench.deck_text(bench_point(), stop, {})
    print(deck)
    assert deck.splitlines()[0].startswith("*")
    assert ".include /kit/corner.spice" in deck.splitlines()
    assert ".temp 27" in deck.splitlines()
    assert f".include {CASES / 'path_five.spice'}" in deck.splitlines()
    assert element(deck, "Xp0") == ["Xp0", "vinp", "vinn", "out", "0", "path_five"]

    # Check the floating sine of 2A
    drive = " ".join(element(deck, "Vrf"))
    match = re.fullmatch(r"Vrf vinp vinn sin\(0 (\S+) (\S+)\)", drive)
    assert match, drive
    assert spice.number(match.group(1)) == pytest.approx(0.8)
    assert spice.number(match.group(2)) == pytest.approx(900e6)
    name, first, second, value = element(deck, "Rcm")
    assert (first, second) == ("vinn", "0")
    assert spice.number(value) == pytest.approx(1e9)

    # Check the load behind its sense source
    assert element(deck, "Vsense") == ["Vsense", "out", "load", "0"]
    name, first, second, value = element(deck, "Rload")
    assert (first, second, spice.number(value)) == ("load", "0", pytest.approx(147e3))
    name, first, second, value = element(deck, "Cload")
    assert (first, second, spice.number(value)) == ("load", "0", pytest.approx(2e-12))
    sources = [words[0] for words in map(str.split, deck.splitlines()) if words and words[0][0] in "VvIi"]
    print(f"sources {sources}")
    assert sources == ["Vrf", "Vsense", "Vmark"]


def test_deck_sets_ic_on_every_inner_net():
    stop = 450 * PERIOD
    state = {"xp0.s3": 0.75, "out": 1.25, "load": 1.25, "xp0.b5": -0.125}
    deck = pathbench.deck_text(bench_point(), stop, state)
    line = next(line for line in deck.splitlines() if line.startswith(".ic "))
    values = dict(re.findall(r"v\(([^)]+)\)=(\S+)", line))
    print(f".ic on {len(values)} nets: {' '.join(sorted(values))}")
    assert len(line.split()) == len(values) + 1
    assert set(values) == FIVE_STAGE_NETS | {"vinp", "vinn", "out", "load"}
    for net, volts in values.items():
        assert float(volts) == state.get(net, 0.0), net
    assert set(pathbench.state_nets(bench_point())) == FIVE_STAGE_NETS


def test_deck_step_breakpoints_and_meas_window():
    stop = 450 * PERIOD
    deck = pathbench.deck_text(bench_point(), stop, {})

    # Check the step against 1/40 of the RF period, allowing for the nine printed digits
    words = element(deck, "tran")
    step, end, start, largest = (spice.number(word) for word in words[1:])
    print(f"tran step {step:.4g} s, stop {end:.6g} s, start {start:.6g} s, max step {largest:.6g} s, "
          f"T/40 {PERIOD / 40:.6g} s")
    assert largest <= PERIOD / 40 * (1 + 1e-9)
    assert end == pytest.approx(stop, rel=1e-10)
    assert start == pytest.approx(stop - 3 * WINDOW, rel=1e-10)

    # Check the breakpoints on the window edges
    pwl = re.search(r"pwl\(([^)]*)\)", " ".join(element(deck, "Vmark"))).group(1).split()
    corners = [float(word) for word in pwl[0::2]]
    print(f"Vmark corners {corners}")
    expected = [0.0] + [stop - count * WINDOW for count in (3, 2, 1)] + [stop]
    assert corners == pytest.approx(expected, rel=1e-10)
    assert corners == sorted(corners)

    # Check the meas lines over the last window of 100 periods
    meas = re.findall(r"^meas tran (\w+) avg (\w+) from=(\S+) to=(\S+)$", deck, re.M)
    print(f"meas lines {meas}")
    assert [(name, vector) for name, vector, _, _ in meas] == [("pin", "pin_w"), ("pout", "pout_w")]
    for _, _, start, end in meas:
        assert (float(start), float(end)) == last_window_ends(stop)
        assert (float(end) - float(start)) / PERIOD == pytest.approx(100, rel=1e-9)
    assert "let pin_w = -(v(vinp) - v(vinn)) * i(vrf)" in deck
    assert "let pout_w = v(out) * i(vsense)" in deck
    assert "print pce" in deck


def test_segment_shorter_than_three_windows_fails():
    with pytest.raises(PathBenchError, match="shorter than 3 windows") as error:
        pathbench.deck_text(bench_point(), 299 * PERIOD, {})
    print(error.value)


def test_segment_of_exactly_three_windows_is_written():
    deck = pathbench.deck_text(bench_point(segment_periods=300), 300 * PERIOD, {})
    print(element(deck, "tran"))
    marks = next(line for line in deck.splitlines() if line.startswith("Vmark"))
    times = [float(word) for word in marks.split("(")[1].rstrip(")").split()[0::2]]
    print(f"Vmark corners at {times}")
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_start_state_on_an_unknown_net_fails(tmp_path):
    point = bench_point(start={"xp0.nowhere": 0.5})
    with pytest.raises(PathBenchError, match="xp0.nowhere") as error:
        pathbench.run(point, tmp_path)
    print(error.value)


@pytest.mark.parametrize("text", ["0.4", "400m", 0.4], ids=["text", "scaled", "float"])
def test_amplitude_reads_spice_numbers(text):
    print(f"{text!r}: {pathbench.amplitude_of(text)} V")
    assert pathbench.amplitude_of(text) == pytest.approx(0.4)


@pytest.mark.parametrize("text", ["0", "-0.4", float("nan")])
def test_amplitude_out_of_range_fails(text):
    with pytest.raises(PathBenchError) as error:
        pathbench.amplitude_of(text)
    print(error.value)


def test_garbled_amplitude_fails_as_a_bench_error():
    with pytest.raises(PathBenchError):
        pathbench.amplitude_of("0.4x")


# Step limit
def test_step_count_at_the_limit_passes():
    pathbench.within_limit(18_200, 18_200, "limit")
    print("18200 points within a limit of 18200")


def test_step_count_one_above_the_limit_fails():
    with pytest.raises(PathBenchError, match="18201 accepted time points") as error:
        pathbench.within_limit(18_201, 18_200, "limit")
    print(error.value)


# Accepted points
def test_accepted_points_reads_one_count():
    text = "Total analysis time (seconds) = 2.1\nAccepted timepoints = 12057\nRejected timepoints = 3\n"
    assert pathbench.accepted_points(text, "one") == 12057
    print("one count read as 12057")


@pytest.mark.parametrize("text", ["Total analysis time (seconds) = 2.1\n",
                                  "Accepted timepoints = 12057\nAccepted timepoints = 11000\n"],
                         ids=["none", "two"])
def test_accepted_points_other_than_one_count_fails(text):
    with pytest.raises(PathBenchError, match="accepted time point counts") as error:
        pathbench.accepted_points(text, "count")
    print(error.value)


# Segment output
DIVIDER_STOP = 4e-9


@pytest.fixture
def divider(tmp_path):
    """A folder holding the divider fixture as bench.raw, and its ngspice output."""
    shutil.copy(FIXTURES / "divider.raw", tmp_path / "bench.raw")
    return tmp_path, (FIXTURES / "divider.out").read_text()


def test_read_segment_of_a_whole_run(divider):
    folder, text = divider
    measured, pce, plot = pathbench.read_segment("divider", folder, text, DIVIDER_STOP)
    print(f"pin {measured['pin'].value:.6g} W, pout {measured['pout'].value:.6g} W, pce {pce} %, "
          f"{len(plot.scale)} points")
    assert pce == pytest.approx(75.0)
    assert measured["pin"].value == pytest.approx(7.998957e-05)


def test_missing_raw_file_fails(divider):
    folder, text = divider
    (folder / "bench.raw").unlink()
    with pytest.raises(PathBenchError, match="cannot read the raw file") as error:
        pathbench.read_segment("divider", folder, text, DIVIDER_STOP)
    print(error.value)


def test_truncated_raw_file_fails(divider):
    folder, text = divider
    content = (folder / "bench.raw").read_bytes()
    (folder / "bench.raw").write_bytes(content[:len(content) // 2])
    with pytest.raises(PathBenchError, match="truncated") as error:
        pathbench.read_segment("divider", folder, text, DIVIDER_STOP)
    print(error.value)


def test_raw_file_that_ends_before_the_stop_time_fails(divider):
    folder, text = divider
    with pytest.raises(PathBenchError, match="ends at") as error:
        pathbench.read_segment("divider", folder, text, DIVIDER_STOP + 100 * PERIOD)
    print(error.value)


@pytest.mark.parametrize("change", [
    (r"^pin .*\n", "", "no pin"),
    (r"^pce = .*\n", "", "0 lines 'pce = number'"),
    (r"^(pce = )7.500000e\+01", r"\g<1>7.5e+01x", "garbled line 'pce = 7.5e\\+01x'"),
    (r"^(pout\s+=\s+)5.999218e-05", r"\g<1>5.99x-05", "garbled measurement line"),
    (r"^(pce = .*\n)", r"\1\1", "2 lines 'pce = number'"),
], ids=["no pin", "no pce", "garbled pce", "garbled pout", "two pce"])
def test_missing_or_garbled_output_fails(divider, change):
    folder, text = divider
    pattern, replacement, message = change
    edited = re.sub(pattern, replacement, text, flags=re.M)
    assert edited != text
    with pytest.raises(PathBenchError, match=message) as error:
        pathbench.read_segment("divider", folder, edited, DIVIDER_STOP)
    print(error.value)


@pytest.mark.parametrize("line", ["pce = nan", "pce = inf", "pce = 7,5"])
def test_print_value_that_is_no_number_fails(line):
    with pytest.raises(PathBenchError) as error:
        pathbench.print_value(f"Doing analysis\n{line}\n", "pce", "print")
    print(error.value)


# Settle
RELATIVE_STEP = 2 ** -10
RELATIVE_VOUT = 500 * RELATIVE_STEP


def means_with(residual, vout, rising):
    # Halve the change each window, so the extrapolated residual equals the last change
    sign = 1 if rising else -1
    return (vout - sign * 3 * residual, vout - sign * residual, vout)


@pytest.mark.parametrize("rising", [True, False], ids=["rising", "falling"])
@pytest.mark.parametrize("scale, settled", [(1.0, True), (1 + 1e-9, False)], ids=["at 0.2 %", "above 0.2 %"])
def test_vout_at_the_relative_limit(rising, scale, settled):
    means = means_with(RELATIVE_STEP * scale, RELATIVE_VOUT, rising)
    verdict = settle.judge_output(means, WINDOW, floor=pathbench.FLOOR)
    print(verdict.describe())
    assert 0.002 * RELATIVE_VOUT > pathbench.FLOOR
    assert verdict.limit == 0.002 * RELATIVE_VOUT
    assert verdict.settled is settled
    if settled:
        assert verdict.residual == verdict.limit


@pytest.mark.parametrize("scale, settled", [(1 - 1e-6, True), (1 + 1e-6, False)], ids=["below", "above"])
def test_small_vout_is_judged_against_the_floor(scale, settled):
    means = means_with(pathbench.FLOOR * scale, 2e-3, True)
    verdict = settle.judge_output(means, WINDOW, floor=pathbench.FLOOR)
    print(verdict.describe())
    assert verdict.limit == pathbench.FLOOR
    assert verdict.settled is settled


def test_growing_change_has_not_settled():
    verdict = settle.judge_output((1.000, 1.001, 1.003), WINDOW, floor=pathbench.FLOOR)
    print(verdict.describe())
    assert not verdict.settled
    assert verdict.reason == "the change is not shrinking"


# Stress
STRESS_TIME = np.linspace(0.0, 3 * WINDOW, 300 * 40 + 1)
STRESS_SINE = np.sin(2 * np.pi * STRESS_TIME / PERIOD)


def stress_plot(skip=None):
    vectors = {"v(vinp)": 0.4 * STRESS_SINE, "v(vinn)": -0.4 * STRESS_SINE, "v(out)": np.full_like(STRESS_TIME, 0.5),
               "v(xp0.na)": 0.7 * STRESS_SINE, "v(xp0.nb)": -0.6 * STRESS_SINE, "v(xp0.nc)": 0.9 * STRESS_SINE,
               "i(vrf)": np.zeros_like(STRESS_TIME)}
    vectors.pop(skip, None)
    return fake_plot(STRESS_TIME, vectors)


@pytest.mark.parametrize("cell", ["big_first", "big_last"])
def test_stress_picks_the_larger_device_in_either_order(cell):
    point = bench_point(cell, "stress_pair.spice")
    print(f"{cell}: devices {[device.name for device in pathbench.devices(point)]}")
    lv = pathbench.path_stress(point, stress_plot())["lv"]
    print(lv.describe())
    assert lv.device == "xp0.xbig"
    assert lv.volts == pytest.approx(1.3)
    assert lv.nets == ("xp0.na", "xp0.nb")
    assert lv.count == 2


def test_stress_on_a_net_without_voltage_fails():
    point = bench_point("big_first", "stress_pair.spice")
    with pytest.raises(PathBenchError, match="xp0.nc") as error:
        pathbench.path_stress(point, stress_plot(skip="v(xp0.nc)"))
    print(error.value)


# PCE from the raw record
SERIES = 600.0
LOAD = 3e3


def divider_plot(load_before=1e3):
    """Sine of 0.8 V through 600 Ohm into the load, 1 kOhm before the last window and 3 kOhm in it."""
    time = np.linspace(0.0, 300 * PERIOD, 300 * 40 + 1)
    drive = 0.8 * np.sin(2 * np.pi * time / PERIOD)
    load = np.where(time < time[-1] - WINDOW - 2 * PERIOD, load_before, LOAD)
    current = drive / (SERIES + load)
    vectors = {"v(vinp)": drive + 0.05, "v(vinn)": np.full_like(time, 0.05), "i(vrf)": -current,
               "v(out)": current * load, "i(vsense)": current}
    return fake_plot(time, vectors), vectors


def test_numpy_pce_of_a_divider_matches_hand_value():
    plot, _ = divider_plot()
    pce = pathbench.numpy_pce(plot)
    hand = 100 * LOAD / (SERIES + LOAD)
    print(f"numpy PCE {pce:.9f} %, hand {hand:.9f} %")
    assert pce == pytest.approx(hand, rel=1e-6)


def test_numpy_pce_with_garbled_source_current_sign_fails():
    _, vectors = divider_plot()
    vectors["i(vrf)"] = -vectors["i(vrf)"]
    plot = fake_plot(np.linspace(0.0, 300 * PERIOD, 300 * 40 + 1), vectors)
    with pytest.raises(PathBenchError, match="wrong sign") as error:
        pathbench.numpy_pce(plot)
    print(error.value)


# Signoff command helpers
@pytest.mark.parametrize("cell, nets", [("in_order", ("vinp", "vinn", "out", "0")),
                                        ("reordered", ("out", "0", "vinn", "vinp"))])
def test_bench_nets_follow_the_port_order(cell, nets):
    found = path_bench.bench_nets((CASES / "ports.spice").read_text(), cell, "ports.spice")
    print(f"{cell}: {found}")
    assert found == nets


@pytest.mark.parametrize("cell", ["no_vinn", "extra_port", "absent"])
def test_bench_nets_with_wrong_ports_fail(cell):
    with pytest.raises(PathBenchError) as error:
        path_bench.bench_nets((CASES / "ports.spice").read_text(), cell, "ports.spice")
    print(error.value)


def test_grouped_tells_schematic_from_extracted():
    schematic = path_bench.grouped((CASES / "path_five.spice").read_text(), "path_five", "path_five.spice")
    extracted_file = ROOT / "tests" / "cases" / "fingers" / "path_case_extracted.spice"
    extracted = path_bench.grouped(extracted_file.read_text(), "path_case", extracted_file.name)
    print(f"schematic grouped {schematic}, extracted grouped {extracted}")
    assert schematic is True
    assert extracted is False


def test_grouped_without_mos_device_fails():
    with pytest.raises(PathBenchError, match="no kit MOS device") as error:
        path_bench.grouped((CASES / "ports.spice").read_text(), "in_order", "ports.spice")
    print(error.value)


def test_environment_reads_a_variable_or_an_option(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "/runs/path_lp.spice")
    assert path_bench.environment("SIGNOFF_NETLIST", None) == "/runs/path_lp.spice"
    assert path_bench.environment("SIGNOFF_NETLIST", "given.spice") == "given.spice"
    print("variable and option read")


@pytest.mark.parametrize("value", [None, ""], ids=["unset", "empty"])
def test_missing_environment_variable_fails(monkeypatch, capsys, value):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    if value is not None:
        monkeypatch.setenv("SIGNOFF_VDD", value)
    with pytest.raises(PathBenchError, match="SIGNOFF_VDD is not set"):
        path_bench.environment("SIGNOFF_VDD", None)
    assert path_bench.main(["--cell", "path_five"]) == 1
    message = capsys.readouterr().err
    print(message)
    assert message.startswith("FAIL $SIGNOFF_VDD is not set")


# Simulated tiny path
def tiny_point(**options):
    models = kit.pdk_root() / kit.KIT_NAME / "libs.tech" / "ngspice" / "models"
    header = [f".lib {models / 'cornerMOSlv.lib'} mos_tt", f".lib {models / 'cornerCAP.lib'} cap_typ", ".temp 27"]
    return pathbench.Point("tiny_path tt 0.4 V", CASES / "tiny_path.spice", header,
                           [pathbench.Instance("p0", "tiny_path", BENCH)], 0.4, segment_periods=301, **options)


@pytest.fixture(scope="module")
def tiny_run(tmp_path_factory):
    point = tiny_point()
    print(f"{point.label}: segments of {point.segment_periods} periods from all-zero")
    return point, pathbench.run(point, tmp_path_factory.mktemp("tiny"))


@pytest.mark.ngspice
def test_tiny_path_settles_with_agreeing_pce(tiny_run):
    point, result = tiny_run
    lv = result.stress["lv"]
    print(f"VOUT {result.vout:.5f} V, PCE meas {result.pce_meas:.4f} %, numpy {result.pce_numpy:.4f} %, "
          f"check {result.pce_check_pp:.4f} pp, {result.points} points in {result.segments} segments")
    print(lv.describe())
    assert result.settle.settled
    assert result.vout > 0
    assert 0 < result.pce_meas < 100
    assert result.pce_check_pp < 0.2
    assert lv.count == 4
    assert lv.volts <= 2 * point.amplitude + result.vout
    assert set(result.state) == {"vinp", "vinn", "out", "load", "xp0.a", "xp0.b"}


@pytest.mark.ngspice
def test_tiny_path_one_point_below_its_count_fails(tiny_run, tmp_path):
    _, result = tiny_run
    point = tiny_point(step_limit=result.points - 1)
    with pytest.raises(PathBenchError, match=f"{result.points} accepted time points") as error:
        pathbench.run(point, tmp_path)
    print(error.value)
