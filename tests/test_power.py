# Mean power and PCE tests
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from scirect.measure import power, raw

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures" / "raw"

RESISTOR_POWER = 0.5 ** 2 / (2 * 1e3)
DIVIDER_PCE = 100 * 3e3 / (600 + 3e3 + 1 / (1 / 400 + 1 / 1e9))
GIGAHERTZ_PERIOD = 1e-9


def sine_grid(periods=10, per_period=200, seed=None):
    if seed is None:
        return np.linspace(0, periods, periods * per_period + 1)
    rng = np.random.default_rng(seed)
    return np.sort(np.concatenate([[0.0, float(periods)], rng.uniform(0, periods, periods * per_period)]))


def sine_mean_square(start, end):
    # Mean of sin(2 pi t)^2 from start to end, in periods
    omega = 2 * np.pi
    return 0.5 - (np.sin(2 * omega * end) - np.sin(2 * omega * start)) / (4 * omega * (end - start))


def output(name):
    return (FIXTURES / f"{name}.out").read_text()


def bench_plot(name):
    plot = raw.read_plot(FIXTURES / f"{name}.raw")
    return (
        plot.vector("time"),
        plot.vector("v(vinp)") - plot.vector("v(vinn)"),
        plot.vector("i(vrf)"),
        plot.vector("v(out)"),
        plot.vector("i(vload)"),
    )


def run_deck(ngspice, tmp_path, deck):
    shutil.copy(FIXTURES / deck, tmp_path / deck)
    result = ngspice(tmp_path / deck)
    assert "error" not in (result.stdout + result.stderr).lower()
    return result.stdout


# Hand check on a resistor

def check_resistor(plot, text):
    time, voltage, current = plot.vector("time"), plot.vector("v(p)"), plot.vector("i(v1)")
    numpy_power = power.source_power(time, voltage, current, 1e-6, 2)
    meas = power.meas_values(text, ["pin"])["pin"]
    print(f"  numpy {numpy_power * 1e6:.4f} uW, meas avg {meas.value * 1e6:.4f} uW, "
          f"V^2/2R {RESISTOR_POWER * 1e6:.4f} uW, {len(time)} points")
    assert numpy_power == pytest.approx(RESISTOR_POWER, rel=1e-3)
    assert meas.value == pytest.approx(numpy_power, rel=1e-5)
    assert (meas.start, meas.end) == (2e-6, 4e-6)

    # Show that the source's own current has the opposite sign to the power it delivers
    assert power.mean_power(time, voltage, current, 1e-6, 2) == pytest.approx(-numpy_power)


def test_resistor_power_matches_hand_value():
    print("resistor.raw: 0.5 V sine into 1 kOhm, last 2 periods")
    check_resistor(raw.read_plot(FIXTURES / "resistor.raw"), output("resistor"))


@pytest.mark.ngspice
def test_resistor_deck_matches_hand_value(ngspice, tmp_path):
    text = run_deck(ngspice, tmp_path, "resistor.cir")
    check_resistor(raw.read_plot(tmp_path / "resistor.raw"), text)


def test_meas_avg_starts_on_a_sample():
    # ngspice's avg skips to the first sample at or after from, so only a grid with a point there gives whole periods
    plot = raw.read_plot(FIXTURES / "resistor_offgrid.raw")
    time, voltage, current = plot.vector("time"), plot.vector("v(p)"), plot.vector("i(v1)")
    meas = power.meas_values(output("resistor_offgrid"), ["pin"])["pin"]
    first = time[time >= 2e-6][0]
    last = time[time <= 4e-6][-1]
    ngspice_window = power.window_mean(time, -voltage * current, first, last)
    whole_periods = power.source_power(time, voltage, current, 1e-6, 2)
    print(f"first sample {first * 1e6:.4f} us, meas avg {meas.value * 1e6:.4f} uW, numpy over its window "
          f"{ngspice_window * 1e6:.4f} uW, numpy over whole periods {whole_periods * 1e6:.4f} uW")
    assert first > 2e-6
    assert ngspice_window == pytest.approx(meas.value, rel=1e-6)
    assert whole_periods == pytest.approx(RESISTOR_POWER, rel=1e-3)
    assert abs(meas.value / RESISTOR_POWER - 1) > 2e-3


# PCE with known answers

def test_divider_pce_matches_resistor_ratio():
    time, source_voltage, source_current, load_voltage, load_current = bench_plot("divider")
    pce = power.pce_percent(time, source_voltage, source_current, load_voltage, load_current, GIGAHERTZ_PERIOD, 2)
    meas = power.meas_values(output("divider"), ["pin", "pout", "pce"])
    check = power.pce_check_pp(pce, meas["pce"].value)
    print(f"divider: numpy {pce:.6f} %, meas {meas['pce'].value:.6f} %, hand {DIVIDER_PCE:.6f} %, "
          f"check {check:.2e} pp")
    assert pce == pytest.approx(DIVIDER_PCE, abs=1e-4)
    assert check < 1e-4

    # Compare each power with meas and with the hand value 0.8^2 / 2 / 4 kOhm
    power_in = power.source_power(time, source_voltage, source_current, GIGAHERTZ_PERIOD, 2)
    power_out = power.mean_power(time, load_voltage, load_current, GIGAHERTZ_PERIOD, 2)
    print(f"  P_in {power_in * 1e6:.4f} uW, P_out {power_out * 1e6:.4f} uW")
    assert power_in == pytest.approx(meas["pin"].value, rel=1e-5)
    assert power_out == pytest.approx(meas["pout"].value, rel=1e-5)
    assert power_in == pytest.approx(0.8 ** 2 / 2 / 4e3, rel=1e-3)


def test_bridge_pce_agrees_with_meas():
    time, source_voltage, source_current, load_voltage, load_current = bench_plot("bridge")
    pce = power.pce_percent(time, source_voltage, source_current, load_voltage, load_current, GIGAHERTZ_PERIOD, 2)
    meas = power.meas_values(output("bridge"), ["pin", "pout", "pce"])
    check = power.pce_check_pp(pce, meas["pce"].value)
    print(f"diode bridge: numpy {pce:.5f} %, meas {meas['pce'].value:.5f} %, check {check:.2e} pp")
    assert 10 < pce < 90
    assert check < 1e-3
    assert power.source_power(time, source_voltage, source_current, GIGAHERTZ_PERIOD, 2) == pytest.approx(
        meas["pin"].value, rel=1e-5)


def test_swapped_source_sign_fails():
    time, source_voltage, source_current, load_voltage, load_current = bench_plot("divider")
    with pytest.raises(power.PowerError, match="source delivers -.*wrong sign"):
        power.pce_percent(time, source_voltage, -source_current, load_voltage, load_current, GIGAHERTZ_PERIOD, 2)
    with pytest.raises(power.PowerError, match="source delivers -"):
        power.pce_percent(time, -source_voltage, source_current, load_voltage, load_current, GIGAHERTZ_PERIOD, 2)
    print("swapped source current and swapped source voltage refused")


def test_source_power_at_and_just_past_zero():
    times = sine_grid(2)
    voltage = np.sin(2 * np.pi * times)
    with pytest.raises(power.PowerError, match="source delivers 0.000000e\\+00 W"):
        power.pce_percent(times, voltage, np.zeros_like(times), voltage, np.zeros_like(times), 1.0, 2)

    # A source that delivers a nanowatt still gives a PCE
    current = -1e-9 * 2 * voltage
    pce = power.pce_percent(times, voltage, current, voltage, -current / 2, 1.0, 2)
    print(f"zero source power refused, 1 nW source gives {pce:.4f} %")
    assert pce == pytest.approx(50, rel=1e-6)


def test_pce_at_and_just_past_100():
    times = sine_grid(2)
    voltage = np.sin(2 * np.pi * times)
    current = -voltage / 1e3
    assert power.pce_percent(times, voltage, current, voltage, -current, 1.0, 2) == pytest.approx(100)
    with pytest.raises(power.PowerError, match="PCE is 100.1000 %"):
        power.pce_percent(times, voltage, current, voltage, -1.001 * current, 1.0, 2)
    print("100 % accepted, 100.1 % refused")


# Window

def test_whole_periods_give_the_mean_and_a_cut_window_does_not():
    times = sine_grid(10)
    voltage = np.sin(2 * np.pi * times)
    whole = power.mean_power(times, voltage, voltage, 1.0, 4)
    cut = power.window_mean(times, voltage * voltage, 10 - 3.4, 10.0)
    expected_cut = sine_mean_square(10 - 3.4, 10.0)
    print(f"4 whole periods {whole:.6f}, 3.4 periods {cut:.6f} (closed form {expected_cut:.6f})")
    assert whole == pytest.approx(0.5, rel=1e-6)
    assert cut == pytest.approx(expected_cut, rel=1e-4)
    assert abs(cut - 0.5) > 0.01

    # A period that is not the source's cuts the window too
    wrong = power.mean_power(times, voltage, voltage, 0.85, 4)
    print(f"4 periods of 0.85 give {wrong:.6f}")
    assert wrong == pytest.approx(expected_cut, rel=1e-4)


def test_uneven_grid_and_end_time():
    times = sine_grid(10, seed=11)
    voltage = 0.2 + np.sin(2 * np.pi * times)
    for end in (10.0, 7.5, 5.25):
        mean = power.mean_power(times, voltage, voltage, 1.0, 3, end=end)
        print(f"uneven grid, 3 periods ending at {end}: {mean:.6f}, expected {0.2 ** 2 + 0.5:.6f}")
        assert mean == pytest.approx(0.2 ** 2 + 0.5, rel=2e-3)


def test_window_edges_are_interpolated():
    # A ramp from 0 to 10 over 10 s, window 2.5 s to 7.5 s: mean of 2.5 and 7.5
    times = np.linspace(0, 10, 11)
    assert power.window_mean(times, times, 2.5, 7.5) == pytest.approx(5.0)

    # Square of t on whole seconds, 0.5 s to 1.5 s: edges at 0.5 and 2.5 on the straight segments
    assert power.window_mean(times, times * times, 0.5, 1.5) == pytest.approx((0.5 + 1) / 2 * 0.5 + (1 + 2.5) / 2 * 0.5)
    print("ramp means with interpolated edges match")


@pytest.mark.parametrize("periods, end, message", [
    (11, None, "not covered by the data"),
    (3, 2.5, "not covered by the data"),
    (3, 10.5, "not covered by the data"),
    (3, -1.0, "not covered by the data"),
])
def test_window_not_covered_fails(periods, end, message):
    times = sine_grid(10)
    with pytest.raises(power.PowerError, match=message):
        power.mean_power(times, times, times, 1.0, periods, end=end)
    print(f"{periods} periods ending at {end} refused")


def test_window_at_and_just_past_the_first_point():
    times = sine_grid(10)
    values = np.ones_like(times)
    assert power.mean_power(times, values, values, 1.0, 10) == pytest.approx(1.0)
    assert power.mean_power(times, values, values, 1.0 + 1e-11, 10) == pytest.approx(1.0)
    with pytest.raises(power.PowerError, match="not covered"):
        power.mean_power(times, values, values, 1.0 + 1e-6, 10)
    print("window from the first point accepted, a millionth of a period before it refused")


def test_points_per_period_at_and_just_past_the_limit():
    for per_period, allowed in ((10, True), (9, False)):
        times = np.linspace(0, 4, 4 * per_period + 1)
        values = np.ones_like(times)
        print(f"{per_period} points per period")
        if allowed:
            assert power.mean_power(times, values, values, 1.0, 2) == pytest.approx(1.0)
        else:
            with pytest.raises(power.PowerError, match="at least 10 per period"):
                power.mean_power(times, values, values, 1.0, 2)


@pytest.mark.parametrize("periods", [0, -1, 1.5, 2.0, True, "2", None])
def test_bad_period_count_fails(periods):
    times = sine_grid(4)
    with pytest.raises(power.PowerError, match="periods is"):
        power.mean_power(times, times, times, 1.0, periods)
    print(f"periods {periods!r} refused")


@pytest.mark.parametrize("period, message", [
    (0.0, "period is 0.0"), (-1.0, "period is -1.0"), (math.nan, "period is nan"), (math.inf, "period is inf"),
    ("1", "period must be a number"), (None, "period must be a number"),
])
def test_bad_period_fails(period, message):
    times = sine_grid(4)
    with pytest.raises(power.PowerError, match=message):
        power.mean_power(times, times, times, period, 1)
    print(f"period {period!r} refused")


@pytest.mark.parametrize("target", ["time", "voltage", "current"])
@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_not_finite_values_fail(target, bad):
    waveforms = {name: sine_grid(4).copy() for name in ("time", "voltage", "current")}
    waveforms[target][100] = bad
    with pytest.raises(power.PowerError, match=f"{target} is not finite at point 100"):
        power.mean_power(waveforms["time"], waveforms["voltage"], waveforms["current"], 1.0, 2)
    print(f"{bad} in {target} refused")


@pytest.mark.parametrize("step", [0.0, -1e-3])
def test_time_not_increasing_fails(step):
    times = sine_grid(4)
    times[51] = times[50] + step
    with pytest.raises(power.PowerError, match="time does not increase at point 51"):
        power.mean_power(times, times, times, 1.0, 2)
    print(f"time step {step} refused")


@pytest.mark.parametrize("voltage, message", [
    (np.ones(10), "voltage has 10 points"),
    (np.ones((801, 2)), "voltage must be one-dimensional"),
    (np.ones(801) * 1j, "voltage must be real numbers"),
    (np.array(["1"] * 801), "voltage must be real numbers"),
])
def test_garbled_waveform_fails(voltage, message):
    times = sine_grid(4)
    with pytest.raises(power.PowerError, match=message):
        power.mean_power(times, voltage, times, 1.0, 2)
    print(f"voltage of shape {voltage.shape} and type {voltage.dtype} refused")


def test_short_time_axis_fails():
    with pytest.raises(power.PowerError, match="time has 1 points"):
        power.window_mean([0.0], [1.0], 0.0, 1.0)
    with pytest.raises(power.PowerError, match="not before its end"):
        power.window_mean([0.0, 1.0], [1.0, 1.0], 0.5, 0.5)
    print("single point and empty window refused")


# PCE check

@pytest.mark.parametrize("numpy_pce, meas_pce", [(36.45, 36.25), (36.25, 36.45)], ids=["numpy larger", "meas larger"])
def test_pce_check_is_the_magnitude(numpy_pce, meas_pce):
    check = power.pce_check_pp(numpy_pce, meas_pce)
    print(f"numpy {numpy_pce} %, meas {meas_pce} %: {check:.4f} pp")
    assert check == pytest.approx(0.2)


def test_pce_check_of_equal_values_is_zero():
    assert power.pce_check_pp(np.float64(75.0), 75) == 0.0
    print("equal PCEs give 0 pp")


@pytest.mark.parametrize("numpy_pce, meas_pce", [
    (math.nan, 75.0), (75.0, math.nan), (math.inf, 75.0), (75.0, -math.inf),
    (None, 75.0), (75.0, None), ("75.0", 75.0), (75.0, True), (75.0, np.array([75.0])),
])
def test_pce_check_refuses_missing_or_garbled_input(numpy_pce, meas_pce):
    with pytest.raises(power.PowerError):
        power.pce_check_pp(numpy_pce, meas_pce)
    print(f"pce_check_pp({numpy_pce!r}, {meas_pce!r}) refused")


# Reading meas output

def test_meas_values_read_the_deck_output():
    values = power.meas_values(output("divider"), ["pin", "pout", "pce"])
    print(values)
    assert values["pin"].value == 7.998957e-05 and values["pin"].start == 2e-9 and values["pin"].end == 4e-9
    assert values["pce"].value == 75.0 and values["pce"].start is None


def test_meas_beyond_the_data_fails():
    # ngspice prints 0 for a window past the end of the run and reports no error
    with pytest.raises(power.PowerError, match="pbeyond was measured from 3.000000e-06 s to 2.000000e-06 s"):
        power.meas_values(output("meas_faults"), ["pbeyond"])
    print("meas window past the data refused")


def test_failed_meas_fails():
    with pytest.raises(power.PowerError, match="failed measurement: meas tran pmissing"):
        power.meas_values(output("meas_faults"), ["pmissing", "pgood"])
    assert power.meas_values(output("meas_faults"), ["pgood"])["pgood"].value == 1.250733e-04
    print("failed meas refused, the good one next to it read")


@pytest.mark.parametrize("text, message", [
    ("pin = 1e-4\n", "no pout in the ngspice output"),
    ("", "no pin, pout in the ngspice output"),
    ("pin = 1e-4\npout = nan\n", "pout is nan"),
    ("pin = 1e-4\npout = 2e-5x\n", "garbled measurement line: pout = 2e-5x"),
    ("pin = 1e-4\npout = 2e-5 from= 1e-9 to= x\n", "garbled measurement line"),
    ("pin = 1e-4\npout = 2e-5\npout = 3e-5\n", "pout is printed twice"),
])
def test_garbled_meas_output_fails(text, message):
    with pytest.raises(power.PowerError, match=message):
        power.meas_values(text, ["pin", "pout"])
    print(f"{text!r} refused")
