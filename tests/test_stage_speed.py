# Stage speed bench tests
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("stage_speed", ROOT / "benches" / "stage_speed.py")
stage_speed = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stage_speed)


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


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(stage_speed.BenchError, match="missing"):
        stage_speed.bench("schematic", tmp_path / "absent.spice")
