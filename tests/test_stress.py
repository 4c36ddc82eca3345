# Device stress tests
import math
from pathlib import Path

import numpy as np
import pytest

from scirect import spice
from scirect.measure import stress
from scirect.measure.stress import StressError

CASES = Path(__file__).resolve().parent / "cases" / "stress"
PERIOD = 1 / 900e6
TIME = np.linspace(0.0, 2 * PERIOD, 81)
SINE = np.sin(2 * np.pi * TIME / PERIOD)
WINDOW = (0.0, 2 * PERIOD)


def mos(name, model, d, g, s, b):
    return spice.Mos(name, model, {"d": d, "g": g, "s": s, "b": b}, {}, "test")


def show(results):
    for result in results.values():
        print(result.describe())
    return results


# Hand figures
def test_sine_against_ground_gives_its_amplitude():
    devices = [mos("x1", "sg13_lv_nmos", "a", "0", "0", "0")]
    lv = show(stress.stress(devices, {"a": 1.2 * SINE}, TIME, WINDOW))["lv"]
    assert lv.volts == pytest.approx(1.2)
    assert lv.terminals == ("d", "g")
    assert lv.time == pytest.approx(PERIOD / 4)


def test_antiphase_sines_give_twice_their_amplitude():
    devices = [mos("x1", "sg13_lv_nmos", "a", "0", "b", "0")]
    lv = show(stress.stress(devices, {"a": 0.6 * SINE, "b": -0.6 * SINE}, TIME, WINDOW))["lv"]
    assert lv.volts == pytest.approx(1.2)
    assert lv.terminals == ("d", "s")
    assert lv.nets == ("a", "b")


# Worst device and pair
@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_worst_device_in_either_place(order):
    devices = [mos("xbig", "sg13_lv_pmos", "a", "b", "0", "0"), mos("xsmall", "sg13_lv_pmos", "c", "0", "0", "0"),
               mos("xsmaller", "sg13_lv_nmos", "0", "c", "0", "0")]
    if order == "worst last":
        devices = devices[::-1]
    voltages = {"a": 0.7 * SINE, "b": -0.6 * SINE, "c": 0.9 * SINE}
    lv = show(stress.stress(devices, voltages, TIME, WINDOW))["lv"]
    assert lv.device == "xbig"
    assert lv.volts == pytest.approx(1.3)
    assert lv.count == 3


def test_gate_to_bulk_can_be_the_worst_pair():
    devices = [mos("x1", "sg13_lv_nmos", "n1", "g1", "n1", "body")]
    voltages = {"n1": np.full_like(TIME, 0.3), "g1": 0.8 * SINE, "body": np.full_like(TIME, -0.5)}
    lv = show(stress.stress(devices, voltages, TIME, WINDOW))["lv"]
    assert lv.terminals == ("g", "b")
    assert lv.volts == pytest.approx(1.3)


@pytest.mark.parametrize("swap", [False, True])
def test_kinds_are_judged_apart(swap):
    first, second = ("sg13_hv_nmos", "sg13_lv_nmos") if swap else ("sg13_lv_nmos", "sg13_hv_pmos")
    devices = [mos("xlow", first, "a", "0", "0", "0"), mos("xhigh", second, "b", "0", "0", "0")]
    results = show(stress.stress(devices, {"a": 1.0 * SINE, "b": 3.0 * SINE}, TIME, WINDOW))
    low_kind, high_kind = ("hv", "lv") if swap else ("lv", "hv")
    assert results[low_kind].device == "xlow"
    assert results[low_kind].volts == pytest.approx(1.0)
    assert results[high_kind].device == "xhigh"
    assert results[high_kind].volts == pytest.approx(3.0)


def test_empty_kind_gives_no_figure():
    results = show(stress.stress([mos("x1", "sg13_lv_nmos", "a", "0", "0", "0")], {"a": SINE}, TIME, WINDOW))
    assert results["hv"].volts is None
    assert results["hv"].count == 0
    assert results["hv"].note == "no hv device in the list"
    assert results["lv"].volts == pytest.approx(1.0)


# Window
@pytest.mark.parametrize("window, volts", [((0.0, PERIOD), 0.5), ((0.0, 2 * PERIOD), 4.0)])
def test_window_leaves_out_a_spike_outside_it(window, volts):
    values = 0.5 * SINE
    values[60] = 4.0
    devices = [mos("x1", "sg13_hv_nmos", "a", "0", "0", "0")]
    hv = show(stress.stress(devices, {"a": values}, TIME, window))["hv"]
    print(f"window {window[0] * 1e9:.3f} to {window[1] * 1e9:.3f} ns: {hv.volts} V")
    assert hv.volts == pytest.approx(volts)


def test_window_edges_are_interpolated():
    time = np.array([0.0, 0.5, 1.0])
    devices = [mos("x1", "sg13_lv_nmos", "a", "0", "0", "0")]
    lv = show(stress.stress(devices, {"a": time.copy()}, time, (0.1, 0.8)))["lv"]
    assert lv.volts == pytest.approx(0.8)
    assert lv.time == pytest.approx(0.8)


# Net names
def test_net_names_follow_the_raw_file():
    devices = [mos("xdut.x1", "sg13_lv_nmos", "xdut.s1", "GND", "0", "Out")]
    voltages = {"V(XDUT.S1)": 0.4 * SINE, "v(out)": np.full_like(TIME, 1.1)}
    lv = show(stress.stress(devices, voltages, TIME, WINDOW))["lv"]
    assert lv.volts == pytest.approx(1.5)
    assert lv.nets == ("xdut.s1", "out")


def test_flattened_case_netlist():
    devices = spice.mos_devices((CASES / "path.spice").read_text(), "path_lp", "xdut",
                                ["vinp", "vinn", "vout", "0", "vg"])
    voltages = {name: np.zeros_like(TIME) for name in
                ("vinp", "vinn", "xdut.na1", "xdut.nb1", "xdut.na2", "xdut.nb2", "xdut.x1.mid", "xdut.x2.mid")}
    voltages.update({"xdut.s1": np.full_like(TIME, 0.9), "vout": np.full_like(TIME, 1.8),
                     "vg": np.full_like(TIME, 3.3), "xdut.na2": 0.9 + 0.5 * SINE, "xdut.nb2": 0.9 - 0.5 * SINE})
    results = show(stress.stress(devices, voltages, TIME, WINDOW))

    # Stage 2 sees its nodes at 0.9 V +- 0.5 V against its output at 1.8 V, so 1.4 V from drain to source
    assert results["lv"].volts == pytest.approx(1.4)
    assert results["lv"].device.startswith("xdut.x2.xmp")
    assert results["hv"].device == "xdut.xs3"
    assert results["hv"].volts == pytest.approx(3.3)
    assert results["hv"].terminals == ("g", "b")


# Missing and garbled input
def test_missing_net_fails():
    devices = [mos("xdut.x1", "sg13_lv_nmos", "a", "xdut.s1", "0", "0")]
    with pytest.raises(StressError, match="net xdut.s1 of xdut.x1 has no voltage"):
        stress.stress(devices, {"a": SINE}, TIME, WINDOW)


@pytest.mark.parametrize("case, message", [
    ("nan voltage", "not finite"),
    ("short voltage", "has shape"),
    ("text voltage", "not numeric"),
    ("net twice", "given twice"),
    ("window reversed", "start before end"),
    ("window nan", "start before end"),
    ("window past the end", "not inside the record"),
    ("window before the start", "not inside the record"),
    ("window garbled", "is not \\(start, end\\)"),
    ("time falls", "does not increase"),
    ("time nan", "not finite"),
    ("unknown model", "no kit MOS device"),
    ("missing terminal", "terminals d, g, s"),
])
def test_garbled_input_fails(case, message):
    devices = [mos("x1", "sg13_lv_nmos", "a", "0", "0", "0")]
    voltages = {"a": SINE.copy()}
    time, window = TIME.copy(), WINDOW
    if case == "nan voltage":
        voltages["a"][5] = math.nan
    elif case == "short voltage":
        voltages["a"] = SINE[:-1]
    elif case == "text voltage":
        voltages["a"] = ["x"] * len(TIME)
    elif case == "net twice":
        voltages["V(A)"] = SINE
    elif case == "window reversed":
        window = (PERIOD, 0.0)
    elif case == "window nan":
        window = (0.0, math.nan)
    elif case == "window past the end":
        window = (0.0, 3 * PERIOD)
    elif case == "window before the start":
        window = (-PERIOD, PERIOD)
    elif case == "window garbled":
        window = (0.0,)
    elif case == "time falls":
        time[[10, 11]] = time[[11, 10]]
    elif case == "time nan":
        time[3] = math.nan
    elif case == "unknown model":
        devices = [mos("x1", "sg13_xx_nmos", "a", "0", "0", "0")]
    elif case == "missing terminal":
        devices = [spice.Mos("x1", "sg13_lv_nmos", {"d": "a", "g": "0", "s": "0"}, {}, "test")]
    print(f"garbled input: {case}")
    with pytest.raises(StressError, match=message):
        stress.stress(devices, voltages, time, window)
