# Comparator study helpers
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def load():
    sys.path.insert(0, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location("comparator_study", ROOT / "benches" / "comparator_study.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


study = load()

NETLIST = """.subckt comparator VOUT VREF VDRV VO DRV GND
XMP4 VO b1 VOUT VOUT sg13_hv_pmos w=1.2u l=80u ng=4 m=1
XMN6 h DRV GND GND sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMN7 VO a3 h GND sg13_hv_nmos w=0.9u l=80u ng=3 m=1
XMC1 VO VO c1 GND sg13_hv_nmos w=0.3u l=1u ng=1 m=1
.ends
"""


def test_crossings_in_both_directions():
    values = np.array([0.0, 1.0, 2.0, 1.0, 0.0, 2.0])
    down, up = study.crossings(values, 1.5)
    print(f"down at {down}, up at {up}")
    assert list(up) == [2, 5]
    assert list(down) == [3]


def test_no_crossing_and_a_level_touched_only():
    down, up = study.crossings(np.array([0.0, 1.0, 1.5, 1.0]), 1.5)
    assert len(down) == 0 and len(up) == 0


def test_sized_changes_only_the_named_devices():
    text = study.sized(NETLIST, 5, 2, 40.0)
    print(text)
    assert "XMP4 VO b1 VOUT VOUT sg13_hv_pmos w=1.5u l=40u ng=5" in text
    assert "XMN7 VO a3 h GND sg13_hv_nmos w=0.6u l=40u ng=2" in text
    assert "XMC1 VO VO c1 GND sg13_hv_nmos w=0.3u l=1u" in text
    assert "XMN6 h DRV GND GND sg13_hv_nmos w=1u l=0.45u" in text


def test_sized_puts_the_switch_on_vo_when_asked():
    text = study.sized(NETLIST, 4, 3, 80.0, switch_on_vo=True)
    assert "XMN6 VO DRV h GND sg13_hv_nmos w=1u l=0.45u" in text
    assert "XMN7 h a3 GND GND sg13_hv_nmos w=0.9u l=80u ng=3" in text


def ramp_file(folder, drv):
    folder.mkdir(parents=True, exist_ok=True)
    drv = np.repeat(drv, 5)
    times = np.linspace(0.0, 1.0, len(drv))
    vout = 1.0 + 0.5 * np.sin(np.pi * times)
    data = np.column_stack([times, vout, times, drv])
    np.savetxt(folder / "ramp.txt", data)


@pytest.mark.parametrize("drv, expected", [
    ([2.0, 2.0, 0.0, 0.0, 2.0, 2.0], None),
    ([2.0, 0.0, 2.0, 0.0, 2.0, 2.0], "found 2 and 2"),
    ([2.0, 2.0, 2.0, 2.0, 2.0, 2.0], "found 0 and 0"),
    ([0.0, 0.0, 2.0, 2.0, 0.0, 0.0], "found 1 and 1"),
], ids=["one trip each way", "chatter", "no trip", "swapped edges"])
def test_trips_need_one_fall_then_one_rise_of_drv(monkeypatch, tmp_path, drv, expected):
    def fake_run(name, text):
        ramp_file(tmp_path / name, np.array(drv))
        return tmp_path / name, ""

    monkeypatch.setattr(study, "run_deck", fake_run)
    if expected is None:
        fall, rise = study.trips(NETLIST, "tt", 2.0, "test")
        print(f"rise {rise:.4f} V, fall {fall:.4f} V")
        # DRV falls at sample 10 and rises at sample 20 of 30
        assert rise == pytest.approx(1.0 + 0.5 * np.sin(np.pi * 10 / 29))
        assert fall == pytest.approx(1.0 + 0.5 * np.sin(np.pi * 20 / 29))
    else:
        with pytest.raises(study.StudyError, match=expected):
            study.trips(NETLIST, "tt", 2.0, "test")


def test_missing_or_short_ramp_output_fails(monkeypatch, tmp_path):
    def short_run(name, text):
        folder = tmp_path / name
        folder.mkdir(parents=True, exist_ok=True)
        np.savetxt(folder / "ramp.txt", np.zeros((3, 4)))
        return folder, ""

    monkeypatch.setattr(study, "run_deck", short_run)
    with pytest.raises(study.StudyError, match="shape"):
        study.trips(NETLIST, "tt", 2.0, "short")


def test_report_without_results_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(study, "RUNS", tmp_path)
    with pytest.raises(study.StudyError, match="no results"):
        study.write_report(tmp_path / "out.rst")


@pytest.mark.parametrize("output, expected", [
    ("RESULT 1.5 -2e-9 0.01\n", None),
    ("no result here\n", "no result line"),
    ("RESULT 1.5 high 0.01\n", "garbled"),
    ("RESULT 1.5 -2e-9\n", "2 values"),
], ids=["three values", "missing", "garbled", "one short"])
def test_result_line_is_read_or_refused(monkeypatch, tmp_path, output, expected):
    monkeypatch.setattr(study, "run_deck", lambda name, text: (tmp_path, output))
    if expected is None:
        assert study.result_values("deck", "", 3) == [1.5, -2e-9, 0.01]
    else:
        with pytest.raises(study.StudyError, match=expected):
            study.result_values("deck", "", 3)
