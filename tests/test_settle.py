# Settle test tests
import math

import numpy as np
import pytest

from scirect.measure import settle
from scirect.measure.settle import SettleError

PERIOD = 1 / 900e6
WINDOW = 100 * PERIOD
STEP = PERIOD / 40


def uneven_grid(start, stop, seed, step=4 * STEP):
    """Time points from start to stop with steps of 0.3 to 1.7 times step."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3 * step, 1.7 * step, int(2 * (stop - start) / step) + 10)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def exponential(final, amplitude, tau, residual, seed=1):
    """v = final + amplitude exp(-t / tau), timed so that the last window mean is residual from final.

    The means of equal windows on an exponential form a geometric series, so the extrapolated
    residual equals |m3 - final| exactly.
    """
    ratio = math.exp(-WINDOW / tau)
    scale = abs(amplitude) * tau / WINDOW * (1 - ratio)
    last_start = -tau * math.log(residual / scale)
    stop = last_start + WINDOW
    time = uneven_grid(stop - 3.3 * WINDOW, stop, seed)
    return time, final + amplitude * np.exp(-time / tau)


def residual_for(fraction, final, rising):
    """The residual that is fraction of |m3| when m3 lies below (rising) or above the final value."""
    return fraction * final / (1 + fraction) if rising else fraction * final / (1 - fraction)


# Window means
def test_window_means_of_a_ramp_and_a_step():
    time = np.array([0.0, 0.7, 1.0, 2.2, 3.0])
    means = settle.window_means(time, time, 1.0)
    print(f"ramp means {means}")
    assert means == pytest.approx((0.5, 1.5, 2.5))

    # Edges fall inside a sample interval and are interpolated
    time = np.array([0.0, 0.5, 1.4, 3.0])
    values = np.array([0.0, 0.0, 1.0, 1.0])
    means = settle.window_means(time, values, 1.0)
    print(f"step means {means}")
    assert means == pytest.approx((0.5 * (0.5 / 0.9) / 2, 0.4 * (0.5 / 0.9 + 1) / 2 + 0.6, 1.0))


def test_ramp_has_not_settled():
    time = np.linspace(0, 3 * WINDOW, 301)
    result = settle.settle(time, 1.0 + time / WINDOW * 1e-3, WINDOW, 5e-6)
    print(result.describe())
    assert not result.settled
    assert "not shrinking" in result.reason


# Exponential approach at the 0.2 % limit
@pytest.mark.parametrize("rising", [True, False], ids=["rising", "falling"])
@pytest.mark.parametrize("fraction, settled", [(0.0019, True), (0.0021, False)])
def test_exponential_at_the_relative_limit(rising, fraction, settled):
    final, tau = 1.0, 300e-9
    residual = residual_for(fraction, final, rising)
    time, values = exponential(final, -0.8 if rising else 0.8, tau, residual)
    result = settle.settle(time, values, WINDOW, 5e-6)
    print(f"{'rising' if rising else 'falling'} to {final} V, residual {100 * fraction} % of m3: {result.describe()}")
    assert result.residual == pytest.approx(residual, rel=1e-4)
    assert result.residual / abs(result.means[2]) == pytest.approx(fraction, rel=1e-4)
    assert result.final == pytest.approx(final, abs=1e-7)
    assert result.tau == pytest.approx(tau, rel=1e-4)
    assert result.settled is settled


# Tau against an RC step
def test_tau_of_an_rc_step_matches_rc():
    resistance, capacitance = 147e3, 2e-12
    tau = resistance * capacitance
    time = uneven_grid(0.0, 1.2e-6, 5)
    values = 1.0 - np.exp(-time / tau)
    result = settle.settle(time, values, WINDOW, 5e-6)
    print(f"RC {tau * 1e9:.1f} ns: {result.describe()}")
    assert result.tau == pytest.approx(tau, rel=0.01)
    assert result.final == pytest.approx(1.0, abs=1e-6)


def test_tau_of_a_simulated_rc_step_matches_rc(ngspice, tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(
        "* RC step\n"
        "V1 in 0 pulse(0 1 10n 1p 1p 1 2)\n"
        "R1 in out 147k\n"
        "C1 out 0 2p\n"
        ".control\n"
        "set num_threads=1\n"
        "tran 1n 1.2u\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "set numdgt=12\n"
        "wrdata rc.txt v(out)\n"
        ".endc\n"
        ".end\n"
    )
    ngspice(deck)
    data = np.loadtxt(tmp_path / "rc.txt", skiprows=1)
    time, values = data[:, 0], data[:, 1]
    steps = np.diff(time)
    print(f"ngspice wrote {len(time)} points, steps {steps.min() * 1e12:.1f} to {steps.max() * 1e12:.1f} ps")
    result = settle.settle(time, values, WINDOW, 5e-6)
    print(f"RC {147e3 * 2e-12 * 1e9:.1f} ns: {result.describe()}")
    assert result.tau == pytest.approx(147e3 * 2e-12, rel=0.01)
    assert result.final == pytest.approx(1.0, abs=1e-3)


# Accelerating node of design review finding 15
def test_accelerating_node_has_not_settled():
    means = (100.00e-3, 100.02e-3, 100.10e-3)
    d1, d2 = means[1] - means[0], means[2] - means[1]
    ratio = d2 / d1
    print(f"signed residual by the old rule {d2 * ratio / (1 - ratio) * 1e3:.3f} mV")
    output = settle.judge_output(means, WINDOW, 5e-6, node="V_O")
    print(output.describe())
    assert not output.settled
    assert output.reason == "the change is not shrinking"
    assert output.residual == math.inf
    chosen = settle.judge_selection(means, WINDOW, 0.6, 5e-6)
    print(chosen.describe())
    assert not chosen.settled
    assert chosen.reason == "the change is not shrinking"


# Changes of opposite sign
@pytest.mark.parametrize("floor, settled", [(10e-6, True), (1e-6, False)])
def test_changes_of_opposite_sign(floor, settled):
    time = uneven_grid(0.0, 3.2 * WINDOW, 11)
    rng = np.random.default_rng(3)
    values = 0.5 + rng.normal(0.0, 20e-6, len(time))
    middle = (time >= time[-1] - 2 * WINDOW) & (time < time[-1] - WINDOW)
    values[middle] += 5e-6
    result = settle.settle(time, values, WINDOW, floor)
    print(f"floor {floor * 1e6:g} uV: {result.describe()}")
    assert result.d1 * result.d2 < 0
    assert max(abs(result.d1), abs(result.d2)) < 10e-6
    assert min(abs(result.d1), abs(result.d2)) > 1e-6
    assert result.settled is settled
    if not settled:
        assert result.reason == "the change reverses sign"


# Absolute floor at 1 mV
@pytest.mark.parametrize("residual, settled", [(4.9e-6, True), (5.1e-6, False)])
def test_absolute_floor(residual, settled):
    tau = WINDOW / math.log(1 / 0.7)
    time, values = exponential(1e-3, -1e-3, tau, residual, seed=2)
    result = settle.settle(time, values, WINDOW, 5e-6)
    print(f"1 mV output, residual {residual * 1e6:g} uV, floor 5 uV: {result.describe()}")
    assert abs(result.d1) < 5e-6 and abs(result.d2) < 5e-6
    assert result.residual > 0.002 * abs(result.means[2])
    assert result.residual == pytest.approx(residual, rel=1e-4)
    assert result.limit == pytest.approx(5e-6)
    assert result.settled is settled


def test_relative_limit_wins_above_the_floor():
    result = settle.judge_output((0.9, 0.95, 0.975), WINDOW, 1e-6, relative=0.1)
    print(result.describe())
    assert result.limit == pytest.approx(0.0975)
    assert result.residual == pytest.approx(0.025)
    assert result.settled


# Selection against the switching level
@pytest.mark.parametrize("last, final, settled", [
    (0.3, 0.8, False),
    (0.3, 0.4, True),
    (0.9, 0.4, False),
    (0.7, 0.9, True),
], ids=["below, heading up across", "below, staying", "above, heading down across", "above, staying"])
def test_selection_node_against_the_level(last, final, settled):
    level, tau = 0.6, 300e-9
    time, values = exponential(final, (last - final) * 10, tau, abs(last - final), seed=4)
    result = settle.selection(time, values, WINDOW, level, 10e-6)
    print(f"V_O last mean {last} V, heading to {final} V, level {level} V: {result.describe()}")
    assert result.means[2] == pytest.approx(last, abs=1e-6)
    assert result.final == pytest.approx(final, abs=1e-6)
    assert result.settled is settled
    if not settled:
        assert "crosses the level" in result.reason


@pytest.mark.parametrize("level, settled", [(0.51, True), (0.49, False), (0.29, True), (0.31, False)])
def test_selection_margin_against_the_residual(level, settled):
    means = (0.0, 0.2, 0.3)
    result = settle.judge_selection(means, WINDOW, level, 1e-6)
    print(f"level {level} V: {result.describe()}")
    assert result.residual == pytest.approx(0.1)
    assert result.final == pytest.approx(0.4)
    assert result.settled is settled


def test_quiet_selection_node_settles_away_from_the_level():
    means = (1e-6, -2e-6, 0.5e-6)
    result = settle.judge_selection(means, WINDOW, 0.6, 10e-6)
    print(result.describe())
    assert result.settled
    assert result.reason.startswith("both changes within the floor")
    assert settle.judge_selection(means, WINDOW, 0.0, 10e-6).settled is False


# Missing and garbled input
def good_record():
    time = np.linspace(0.0, 3.5 * WINDOW, 400)
    return time, 1.0 - np.exp(-time / 300e-9)


@pytest.mark.parametrize("case, message", [
    ("short", "shorter than 3 windows"),
    ("nan value", "not finite"),
    ("nan time", "not finite"),
    ("time repeats", "does not increase"),
    ("time falls", "does not increase"),
    ("zero window", "must be positive"),
    ("negative window", "must be positive"),
    ("nan window", "not a finite number"),
    ("negative floor", "must not be negative"),
    ("nan floor", "not a finite number"),
    ("lengths differ", "points, values"),
    ("one point", "has no windows"),
    ("text values", "unreadable record"),
])
def test_garbled_record_fails(case, message):
    time, values = good_record()
    window, floor = WINDOW, 5e-6
    if case == "short":
        time = time[time > 0.6 * WINDOW]
        values = values[-len(time):]
    elif case == "nan value":
        values[200] = np.nan
    elif case == "nan time":
        time[100] = np.nan
    elif case == "time repeats":
        time[101] = time[100]
    elif case == "time falls":
        time[[100, 101]] = time[[101, 100]]
    elif case == "zero window":
        window = 0.0
    elif case == "negative window":
        window = -WINDOW
    elif case == "nan window":
        window = math.nan
    elif case == "negative floor":
        floor = -1e-6
    elif case == "nan floor":
        floor = math.nan
    elif case == "lengths differ":
        values = values[:-1]
    elif case == "one point":
        time, values = time[:1], values[:1]
    elif case == "text values":
        values = ["a"] * len(time)
    print(f"garbled record: {case}")
    with pytest.raises(SettleError, match=message):
        settle.settle(time, values, window, floor)


def test_record_of_exactly_three_windows_is_read():
    time = np.linspace(0.0, 3 * WINDOW, 301)
    result = settle.settle(time, 1.0 - np.exp(-time / 300e-9), WINDOW, 5e-6)
    print(result.describe())
    assert result.tau == pytest.approx(300e-9, rel=1e-3)


@pytest.mark.parametrize("means, level, message", [
    ((1.0, 1.0), 0.5, "2 window means"),
    ((1.0, math.nan, 1.0), 0.5, "not a finite number"),
    (None, 0.5, "not a sequence"),
    ((0.1, 0.2, 0.25), math.nan, "switching level"),
])
def test_garbled_means_fail(means, level, message):
    print(f"means {means}, level {level}")
    with pytest.raises(SettleError, match=message):
        settle.judge_selection(means, WINDOW, level, 1e-6)


@pytest.mark.parametrize("relative", [-0.001, 1.0, math.nan])
def test_bad_relative_limit_fails(relative):
    with pytest.raises(SettleError, match="relative limit"):
        settle.judge_output((0.1, 0.2, 0.25), WINDOW, 1e-6, relative=relative)
