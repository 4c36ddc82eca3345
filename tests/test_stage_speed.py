# Stage speed bench tests
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("stage_speed", ROOT / "benches" / "stage_speed.py")
stage_speed = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stage_speed)

GOOD_LOG = "Accepted timepoints = 36008\nTotal analysis time = 1.0\n"


def test_device_lines_count_only_kit_devices(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(
        "* cell\n.subckt cell A B\n"
        "X0 A B 0 0 sg13_lv_nmos w=1u l=0.13u\n"
        "XM1 A B 0 0 sg13_lv_pmos w=1u l=0.13u ng=2 m=1\n"
        "M2 A B 0 0 sg13_hv_nmos w=1u l=0.45u\n"
        "Cw0 A B 1e-15\n"
        "Xsub A B other_cell\n"
        ".ends\n"
    )
    print("counting three kit devices among five instances")
    assert stage_speed.device_lines(netlist) == 3


def test_window_mean_matches_hand_values():
    # Uneven steps over whole periods of a sine: the mean is its offset
    rng = np.random.default_rng(7)
    times = np.sort(np.concatenate([[0.0, 10.0], rng.uniform(0, 10, 4000)]))
    values = 0.5 + np.sin(2 * np.pi * times)
    mean = stage_speed.window_mean(times, values, 2.0)
    print(f"sine mean {mean:.5f}, expected 0.5")
    assert mean == pytest.approx(0.5, abs=2e-3)

    # A ramp from 0 to 10 V over 10 s, last 4 s: mean of 6 V and 10 V
    ramp_times = np.linspace(0, 10, 11)
    assert stage_speed.window_mean(ramp_times, ramp_times, 6.0) == pytest.approx(8.0)
    assert stage_speed.window_mean(ramp_times, ramp_times, 5.5) == pytest.approx(7.75)


@pytest.mark.parametrize(
    "returncode, text, threads, message",
    [
        (1, GOOD_LOG, 1, "exited with 1"),
        (0, GOOD_LOG + "Error: no such vector v(x)\n", 1, "error lines"),
        (0, GOOD_LOG, 2, "2 threads"),
        (0, "Total analysis time = 1.0\n", 1, "no accepted time point"),
        (0, "", 1, "no accepted time point"),
    ],
)
def test_bad_log_fails(tmp_path, returncode, text, threads, message):
    print(f"log case: {message}")
    with pytest.raises(stage_speed.BenchError, match=message):
        stage_speed.check_log("case", tmp_path / "log", returncode, text, threads)


def test_good_log_gives_points(tmp_path):
    assert stage_speed.check_log("case", tmp_path / "log", 0, GOOD_LOG, 1) == 36008


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(stage_speed.BenchError, match="no waveform"):
        stage_speed.read_output("case", tmp_path)
    (tmp_path / "vout.txt").write_text("time v(out)\n0 1 2\n1 2 3\n")
    with pytest.raises(stage_speed.BenchError, match="shape"):
        stage_speed.read_output("case", tmp_path)
    (tmp_path / "vout.txt").write_text("time v(out)\n0 nan\n1 2\n")
    with pytest.raises(stage_speed.BenchError, match="not finite"):
        stage_speed.read_output("case", tmp_path)
    (tmp_path / "vout.txt").write_text("time v(out)\n0 x\n1 y\n")
    with pytest.raises(ValueError):
        stage_speed.read_output("case", tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(stage_speed.BenchError, match="missing"):
        stage_speed.bench("schematic", tmp_path / "absent.spice")
