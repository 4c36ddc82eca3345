# Switch check tests
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("switch_check", ROOT / "benches" / "switch_check.py")
switch_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(switch_check)

CheckError = switch_check.CheckError
PERIOD = switch_check.PERIOD


def sine_record(amplitude, offset=0.3, periods=40, seed=3):
    rng = np.random.default_rng(seed)
    stop = periods * PERIOD
    times = np.sort(np.concatenate([[0.0, stop], rng.uniform(0, stop, periods * 200)]))
    return times, offset + amplitude * np.sin(2 * np.pi * times / PERIOD)


def test_printed_values_reads_each_name():
    text = "v(d0) = -1.93838e+01\ni(vzero0) = 4.354899e-11\n"
    values = switch_check.printed_values(text, ["v(d0)", "i(vzero0)"])
    print(values)
    assert values == {"v(d0)": pytest.approx(-19.3838), "i(vzero0)": pytest.approx(4.354899e-11)}


@pytest.mark.parametrize("text, match", [
    ("i(vzero0) = 1e-9\n", "0 lines"),
    ("v(d0) = 1e-9\nv(d0) = 2e-9\n", "2 lines"),
    ("v(d0) = 1.2.3\n", "garbled"),
    ("v(d0) = nan\n", "is nan"),
])
def test_printed_values_refuses_missing_or_garbled(text, match):
    with pytest.raises(CheckError, match=match):
        switch_check.printed_values(text, ["v(d0)"])


def test_drop_just_short_of_the_current_is_the_whole_level():
    current = 0.36 / 147e3
    short = switch_check.dc_drop(0.36, current, current * (1 - 1e-9), 0.01)
    enough = switch_check.dc_drop(0.36, current, current, 0.01)
    print(short, enough)
    assert not short.conducting and short.volts == 0.36 and not short.meets
    assert enough.conducting and enough.volts == 0.01


def test_drop_past_the_level_is_the_whole_level():
    drop = switch_check.dc_drop(0.48, 1e-6, 1e-3, 19.7)
    assert drop.volts == 0.48 and drop.share == 1.0 and not drop.meets


def test_drop_just_past_five_percent_of_vout_fails():
    # VOUT is the level less the drop, so 5 % of VOUT is level / 21
    level = 0.42
    limit = level / 21
    inside = switch_check.dc_drop(level, 1e-6, 1e-3, limit * (1 - 1e-6))
    outside = switch_check.dc_drop(level, 1e-6, 1e-3, limit * (1 + 1e-6))
    print(f"limit {limit * 1e3:.4f} mV: {inside.meets}, {outside.meets}")
    assert inside.meets and not outside.meets


@pytest.mark.parametrize("arguments", [
    (0.36, 1e-6, float("nan"), 0.01),
    (0.36, 1e-6, 1e-3, None),
    (0.0, 1e-6, 1e-3, 0.01),
    (0.36, 1e-6, 1e-3, -0.01),
])
def test_drop_refuses_garbled_input(arguments):
    with pytest.raises(CheckError):
        switch_check.dc_drop(*arguments)


def test_rail_amplitude_of_a_sine():
    times, values = sine_record(0.18)
    amplitude = switch_check.rail_amplitude(times, values)
    print(f"amplitude {amplitude:.5f} V, expected 0.18 V")
    assert amplitude == pytest.approx(0.18, rel=5e-3)


def test_rail_amplitude_takes_only_the_window():
    # Double the swing in the first 20 periods: only the last 20 count, and the earlier window when asked
    times, values = sine_record(0.1)
    early = times < 20 * PERIOD
    values = np.where(early, 0.3 + 2 * (values - 0.3), values)
    assert switch_check.rail_amplitude(times, values) == pytest.approx(0.1, rel=5e-3)
    assert switch_check.rail_amplitude(times, values, end=20 * PERIOD) == pytest.approx(0.2, rel=5e-3)


def test_rail_amplitude_refuses_a_short_record():
    times, values = sine_record(0.1, periods=19)
    with pytest.raises(CheckError, match="spans"):
        switch_check.rail_amplitude(times, values)


@pytest.mark.parametrize("change, match", [
    ("nan", "not finite"),
    ("shape", "values"),
    ("gap", "gap"),
    ("order", "do not rise"),
])
def test_rail_amplitude_refuses_garbled_records(change, match):
    times, values = sine_record(0.1)
    if change == "nan":
        values[100] = np.nan
    elif change == "shape":
        values = values[:-1]
    elif change == "gap":
        keep = (times < 30 * PERIOD) | (times > 30.5 * PERIOD)
        times, values = times[keep], values[keep]
    else:
        times[[10, 11]] = times[[11, 10]]
    with pytest.raises(CheckError, match=match):
        switch_check.rail_amplitude(times, values)


def test_rail_share_just_below_ninety_percent_fails():
    assert switch_check.rail_meets(0.90)
    assert not switch_check.rail_meets(0.8999)


def test_least_gate_in_either_order():
    corner = switch_check.CORNERS[0]
    rows = [{"corner": corner, "width": 40.0, "amplitude": 0.2, "gate": gate, "share": share}
            for gate, share in ((1.0, 0.85), (1.2, 0.91), (1.4, 0.95))]
    for order in (rows, rows[::-1]):
        assert switch_check.least_gate(order, corner, 40.0, 0.2) == 1.2
    assert switch_check.least_gate(rows, corner, 100.0, 0.2) is None


def test_last_progress_reads_the_last_segment():
    lines = [
        "  ref ss segment 1: 0.50 us, 18017 points, 6 s, VOUT 0.09336 V, residual 481.2 mV (limit 0.1867 mV), "
        "not settled",
        "  ref ss segment 2: 1.00 us, 36034 points, 11 s, VOUT 0.16857 V, residual 502.4 mV (limit 0.3371 mV), "
        "not settled",
    ]
    vout, residual, limit, settled = switch_check.last_progress(lines)
    print(vout, residual, limit, settled)
    assert (vout, settled) == (0.16857, False)
    assert residual == pytest.approx(0.5024) and limit == pytest.approx(0.3371e-3)


@pytest.mark.parametrize("lines, match", [
    ([], "no segment line"),
    (["  ref ss segment 1: VOUT 0.1.2 V, residual 4 mV (limit 1 mV), settled"], "garbled"),
])
def test_last_progress_refuses_missing_or_garbled_lines(lines, match):
    with pytest.raises(CheckError, match=match):
        switch_check.last_progress(lines)


def test_fingers_refuse_a_part_finger():
    assert switch_check.fingers(200.0) == 20
    with pytest.raises(CheckError, match="fingers"):
        switch_check.fingers(15.0)


def test_missing_ref_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(switch_check, "REF_NETLIST", tmp_path / "absent.spice")
    with pytest.raises(CheckError, match="make netlists"):
        switch_check.reference(switch_check.CORNERS[0])


def test_best_share_in_either_order():
    corner = switch_check.CORNERS[1]
    rows = [{"corner": corner, "width": width, "amplitude": 0.2, "gate": 1.6, "share": share}
            for width, share in ((40.0, 0.446), (100.0, 0.774))]
    for order in (rows, rows[::-1]):
        assert switch_check.best_share(order)["width"] == 100.0
    with pytest.raises(CheckError, match="no rail rows"):
        switch_check.best_share([])
