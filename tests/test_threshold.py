# Threshold measurement tests
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from scirect.measure.threshold import ThresholdError, dibl, target_current, threshold

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("threshold_study", ROOT / "benches" / "threshold" / "study.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

# 80 mV per decade from 1 pA at 0 V
SLOPE = 0.08
FLOOR = 1e-12


def exponential(gate):
    return FLOOR * 10 ** (np.asarray(gate) / SLOPE)


def test_target_is_100_na_per_square():
    print("W = 1 um, L = 0.5 um: 200 nA; W = 2, L = 8: 25 nA")
    assert target_current(1.0, 0.5) == pytest.approx(200e-9, rel=1e-12)
    assert target_current(2.0, 8.0) == pytest.approx(25e-9, rel=1e-12)


def test_exponential_crossing_matches_hand_value():
    # 200 nA is 5.30103 decades above 1 pA, so Vth = 0.08 V x 5.30103
    gate = np.arange(0.0, 0.8001, 0.01)
    value = threshold(gate, exponential(gate), 1.0, 0.5, "n")
    print(f"exponential: {value:.6f} V, hand value 0.424082 V")
    assert value == pytest.approx(0.424082, abs=1e-6)

    # A doubled target or W/L taken as L/W moves it by 24 mV or 48 mV
    assert abs(value - (0.424082 + SLOPE * math.log10(2))) > 0.02
    assert abs(value - SLOPE * math.log10(50e-9 / FLOOR)) > 0.04


def test_square_law_crossing_matches_hand_value():
    # Id = 2 x 100 uA/V2 x (Vgs - 0.3)^2 reaches 200 nA at 0.3 + sqrt(1e-3)
    gate = np.arange(0.305, 0.6, 0.001)
    drain = 2 * 100e-6 * (gate - 0.3) ** 2
    value = threshold(gate, drain, 1.0, 0.5, "n")
    print(f"square law: {value:.6f} V, hand value 0.331623 V")
    assert value == pytest.approx(0.3 + math.sqrt(1e-3), abs=1e-5)


def test_pmos_sign_is_handled():
    gate = np.arange(0.0, 0.8001, 0.01)
    nmos = threshold(gate, exponential(gate), 1.0, 0.5, "n")
    pmos = threshold(-gate, -exponential(gate), 1.0, 0.5, "p")
    print(f"nMOS {nmos:.6f} V, pMOS mirror {pmos:.6f} V")
    assert pmos == pytest.approx(nmos, abs=1e-12)
    assert pmos > 0


@pytest.mark.parametrize("gate_sign, drain_sign, polarity", [(1, 1, "p"), (-1, -1, "n"), (-1, 1, "p"), (1, -1, "n")])
def test_wrong_sign_fails(gate_sign, drain_sign, polarity):
    gate = np.arange(0.01, 0.8001, 0.01)
    print(f"gate sign {gate_sign}, drain sign {drain_sign}, polarity {polarity}")
    with pytest.raises(ThresholdError, match="wrong sign"):
        threshold(gate_sign * gate, drain_sign * exponential(gate), 1.0, 0.5, polarity)


def test_unknown_polarity_fails():
    gate = np.arange(0.0, 0.8001, 0.01)
    print("polarity 'nmos' instead of 'n'")
    with pytest.raises(ThresholdError, match="polarity"):
        threshold(gate, exponential(gate), 1.0, 0.5, "nmos")


def test_descending_sweep_gives_the_same_value():
    gate = np.arange(0.0, 0.8001, 0.01)
    rising = threshold(gate, exponential(gate), 1.0, 0.5, "n")
    falling = threshold(gate[::-1], exponential(gate)[::-1], 1.0, 0.5, "n")
    print(f"rising sweep {rising:.6f} V, falling sweep {falling:.6f} V")
    assert falling == pytest.approx(rising, abs=1e-12)


def test_crossing_at_a_sweep_point():
    gate = [0.1, 0.2, 0.3, 0.4]
    drain = [1e-9, 1e-8, 2e-7, 1e-6]
    print("target 200 nA sits on the third point")
    assert threshold(gate, drain, 1.0, 0.5, "n") == 0.3
    assert threshold([-value for value in gate], [-value for value in drain], 1.0, 0.5, "p") == 0.3
    assert threshold([0.3, 0.4], [2e-7, 1e-6], 1.0, 0.5, "n") == 0.3


def test_just_past_each_end_fails():
    gate = np.arange(0.0, 0.8001, 0.01)
    drain = exponential(gate)

    # Top just below the target, then the first point just above it
    top = drain * (200e-9 * 0.999 / drain[-1])
    print(f"largest current {top[-1]:.4e} A, target 2e-7 A")
    with pytest.raises(ThresholdError, match="never reaches"):
        threshold(gate, top, 1.0, 0.5, "n")
    bottom = drain * (200e-9 * 1.001 / drain[0])
    with pytest.raises(ThresholdError, match="first point"):
        threshold(gate, bottom, 1.0, 0.5, "n")

    # Just inside at either end still measures
    assert threshold(gate, drain * (200e-9 * 1.001 / drain[-1]), 1.0, 0.5, "n") < gate[-1]
    assert threshold(gate, drain * (200e-9 * 0.999 / drain[0]), 1.0, 0.5, "n") > gate[0]


def test_leakage_floor_before_the_rise_is_accepted():
    # GIDL falls from 5 pA while the channel current rises from 1 pA
    gate = np.arange(0.0, 0.8001, 0.01)
    drain = exponential(gate) + 5e-12 * np.exp(-gate / 0.02)
    value = threshold(gate, drain, 1.0, 0.5, "n")
    print(f"with a falling floor: {value:.6f} V")
    assert value == pytest.approx(0.424082, abs=1e-4)


@pytest.mark.parametrize("where", ["dip after the rise", "bump in the floor", "flat step", "peak then fall"])
def test_non_monotonic_curve_fails(where):
    gate = np.arange(0.0, 0.8001, 0.01)
    drain = exponential(gate)
    if where == "dip after the rise":
        drain[50] = drain[48]
    elif where == "bump in the floor":
        drain = drain + 5e-12 * np.exp(-gate / 0.02)
        drain[2] = drain[0] * 1.01
    elif where == "flat step":
        drain[40] = drain[41]
    else:
        drain[-5:] = drain[-6] * np.linspace(0.9, 0.5, 5)
    print(f"curve with a {where}")
    with pytest.raises(ThresholdError, match="monotonic|rise strictly"):
        threshold(gate, drain, 1.0, 0.5, "n")


@pytest.mark.parametrize("where", ["current", "gate"])
@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_nan_fails(where, bad):
    gate = np.arange(0.0, 0.8001, 0.01)
    drain = exponential(gate)
    (drain if where == "current" else gate)[30] = bad
    print(f"{bad} in the {where}")
    with pytest.raises(ThresholdError, match="NaN"):
        threshold(gate, drain, 1.0, 0.5, "n")


@pytest.mark.parametrize(
    "gate, drain, width, length, message",
    [
        ([0.1, 0.2, 0.3], [1e-9, 1e-8], 1.0, 0.5, "one length"),
        ([0.1], [1e-9], 1.0, 0.5, "at least 2"),
        ([], [], 1.0, 0.5, "at least 2"),
        ([[0.1, 0.2]], [[1e-9, 1e-6]], 1.0, 0.5, "1-D"),
        (["a", "b"], [1e-9, 1e-6], 1.0, 0.5, "not numeric"),
        ([0.1, 0.2], [1e-9, 0.0], 1.0, 0.5, "zero"),
        ([0.1, 0.1], [1e-9, 1e-6], 1.0, 0.5, "strictly monotonic"),
        ([0.1, 0.2], [1e-9, 1e-6], 0.0, 0.5, "width"),
        ([0.1, 0.2], [1e-9, 1e-6], 1.0, -0.5, "length"),
        ([0.1, 0.2], [1e-9, 1e-6], math.nan, 0.5, "width"),
        ([0.1, 0.2], [1e-9, 1e-6], 1.0, "0.5", "length"),
    ],
)
def test_garbled_input_fails(gate, drain, width, length, message):
    print(f"garbled: {message}")
    with pytest.raises(ThresholdError, match=message):
        threshold(gate, drain, width, length, "n")


def test_dibl_matches_hand_value():
    # 44 mV over 1.15 V is 38.26 mV/V, and swapping the thresholds flips the sign
    print("DIBL of 0.262 V at 50 mV and 0.218 V at 1.2 V")
    assert dibl(0.262, 0.218, 0.05, 1.2) == pytest.approx(0.0382609, abs=1e-6)
    assert dibl(0.218, 0.262, 0.05, 1.2) == pytest.approx(-0.0382609, abs=1e-6)
    assert dibl(0.262, 0.218, -0.05, -1.2) == pytest.approx(0.0382609, abs=1e-6)
    with pytest.raises(ThresholdError, match="not above"):
        dibl(0.262, 0.218, 1.2, 0.05)
    with pytest.raises(ThresholdError, match="not above"):
        dibl(0.262, 0.218, 0.05, 0.05)
    with pytest.raises(ThresholdError, match="finite"):
        dibl(math.nan, 0.218, 0.05, 1.2)


# Study helpers
def rows_with(low, high):
    rows = []
    for length, value in ((study.LP_LENGTH, low), (study.HP_LENGTH, high)):
        rows.append({"device": study.OFFSET_DEVICE, "width": study.WIDTH, "fingers": 1, "corner": "tt",
                     "length": length, "bias": "lin", "threshold": value})
    return rows


def test_offset_sign_in_both_orders():
    print("LP 0.30 V against HP 0.25 V, then swapped")
    assert study.offset(rows_with(0.30, 0.25), "tt", "lin") == pytest.approx(0.05, abs=1e-12)
    assert study.offset(rows_with(0.25, 0.30), "tt", "lin") == pytest.approx(-0.05, abs=1e-12)


def test_lookup_fails_on_missing_or_repeated_rows():
    rows = rows_with(0.30, 0.25)
    print("offset at a corner with no rows, then with every row twice")
    with pytest.raises(study.StudyError, match="0 thresholds"):
        study.offset(rows, "ss", "lin")
    with pytest.raises(study.StudyError, match="2 thresholds"):
        study.offset(rows + rows_with(0.31, 0.26), "tt", "lin")


def test_lengths_start_at_the_kit_minimum():
    for device in study.SHORT_NAMES:
        lengths = study.lengths(device)
        print(f"{device}: {lengths}")
        assert lengths[0] == study.kit.device(device).min_length
        assert lengths[-1] == 5.0
        assert all(later > earlier for earlier, later in zip(lengths, lengths[1:]))
    assert study.lengths("sg13_lv_nmos")[0] == 0.13
    assert study.lengths("sg13_hv_nmos")[0] == 0.45
    assert study.lengths("sg13_hv_pmos")[0] == 0.40


def test_unknown_corner_fails(tmp_path):
    print("deck for corner sf, which the study does not run")
    with pytest.raises(study.StudyError, match="unknown corner"):
        study.write_deck(tmp_path / "run", "sf", [])


GOOD_LOG = "No. of Data Rows : 1201\nvth = 2.5e-01\nNo. of Data Rows : 3301\n"


@pytest.mark.parametrize(
    "returncode, text, message",
    [
        (1, GOOD_LOG, "exited with 1"),
        (0, GOOD_LOG + "Error: no such vector i(vd_x)\n", "error lines"),
        (0, "No. of Data Rows : 1201\n", "data rows \\[1201\\]"),
        (0, "No. of Data Rows : 1200\nNo. of Data Rows : 3301\n", "data rows"),
        (0, "", "data rows \\[\\]"),
    ],
)
def test_bad_log_fails(tmp_path, returncode, text, message):
    print(f"log case: {message}")
    with pytest.raises(study.StudyError, match=message):
        study.check_log(tmp_path / "log", returncode, text)


def test_measured_values():
    print("reading vth from a log, then a missing and a failed value")
    assert study.measured(GOOD_LOG, "vth") == 0.25
    with pytest.raises(study.StudyError, match="0 values"):
        study.measured(GOOD_LOG, "vt2")
    with pytest.raises(study.StudyError, match="not a number"):
        study.measured("vth = failed\n", "vth")


def test_missing_results_fail(tmp_path):
    print("missing and garbled results file")
    with pytest.raises(study.StudyError, match="missing"):
        study.read_results(tmp_path / "thresholds.csv")
    (tmp_path / "garbled.csv").write_text(
        "device,width,fingers,corner,length,bias,drain,threshold\nlvn,1,1,tt,x,lin,0.05,0.2\n")
    with pytest.raises(study.StudyError, match="unreadable"):
        study.read_results(tmp_path / "garbled.csv")


def test_too_many_jobs_fail():
    print("four corners at once")
    with pytest.raises(SystemExit):
        study.main(["--jobs", "4"])


# Second simulation
def test_matches_ngspice_meas(tmp_path):
    chosen = [
        study.Instance("sg13_lv_nmos", 0.5, "lin"),
        study.Instance("sg13_lv_nmos", 0.5, "sat"),
        study.Instance("sg13_hv_pmos", 1.0, "lin"),
    ]

    # Write the targets by hand, 200 nA for W/L = 2 and 100 nA for W/L = 1, with the source's sign
    measures = {
        "lv": [
            "meas dc vth_lvn_lin when i(vd_lvn_w1p00_l0p50_nf1_lin)=-200n",
            "meas dc vth_lvn_sat when i(vd_lvn_w1p00_l0p50_nf1_sat)=-200n",
        ],
        "hv": ["meas dc vth_hvp_lin when i(vd_hvp_w1p00_l1p00_nf1_lin)=100n"],
    }
    folder = tmp_path / "tt"
    deck = study.write_deck(folder, "tt", chosen, measures)
    print(f"running ngspice on {deck}")
    text = study.run_ngspice(folder, deck)
    rows = study.measure(folder, "tt", chosen)

    for row, name in zip(rows, ("vth_lvn_lin", "vth_lvn_sat", "vth_hvp_lin")):
        reference = study.measured(text, name)
        difference = (row["threshold"] - reference) * 1e6
        print(f"{name}: ngspice meas {reference:.5f} V, threshold() {row['threshold']:.5f} V, {difference:+.1f} uV")
        assert row["threshold"] == pytest.approx(reference, abs=1e-3)
