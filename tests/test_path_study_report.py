# Path study tables
import csv
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load():
    spec = importlib.util.spec_from_file_location("path_study_report", ROOT / "benches" / "path_study_report.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


report = load()


def rows(points, branch="rising"):
    return [{"amplitude": str(amplitude), "vout": str(vout), "pce": "50", "branch": branch}
            for amplitude, vout in points]


def write_rows(folder, name, data):
    with open(folder / f"{name}.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, ["amplitude", "vout", "pce", "branch", "pin_uw"])
        writer.writeheader()
        writer.writerows(data)


# Two steady states
def test_two_states_takes_the_largest_gap_in_either_order():
    rising = rows([(0.3, 1.0), (0.4, 2.0), (0.5, 3.0)])
    falling = rows([(0.5, 3.0), (0.4, 2.3), (0.3, 0.9)], "falling")
    forward = report.two_states(rising + falling)
    backward = report.two_states(falling[::-1] + rising[::-1])
    print(f"gaps 0.1 V and 0.3 V: picked {forward:.3f} V, reversed {backward:.3f} V")
    assert forward == pytest.approx(0.3)
    assert backward == pytest.approx(0.3)


def test_two_states_without_a_falling_branch_is_none():
    assert report.two_states(rows([(0.3, 1.0), (0.4, 2.0)])) is None


def test_unsettled_points_are_left_out():
    data = rows([(0.3, 1.0), (0.4, 2.0)]) + [{"amplitude": "0.5", "vout": "", "pce": "", "branch": "rising"}]
    print(f"curve {report.curve(data, 'vout')}, failures {len(report.failures(data))}")
    assert report.curve(data, "vout") == [(0.3, 1.0), (0.4, 2.0)]
    assert len(report.failures(data)) == 1


# VOUT hand check
def test_handcheck_recovers_a_known_drop(tmp_path, monkeypatch):
    # VOUT = 10 (A - 0.1) exactly, so the fit gives 100 mV and the check point 0 %
    monkeypatch.setattr(report, "RESULTS", tmp_path)
    points = [(a, 10 * (a - 0.1)) for a in (0.30071, 0.3374, 0.37857)]
    write_rows(tmp_path, "confirm_path_lp_tt", rows(points))
    text = report.handcheck_table()
    print(text)
    assert "dV = 100.0 mV" in text
    assert "+0.00" in text


def test_handcheck_shows_a_wrong_slope(tmp_path, monkeypatch):
    # VOUT = 5 (A - 0.1) has half the slope, which the check point must show far off
    monkeypatch.setattr(report, "RESULTS", tmp_path)
    points = [(a, 5 * (a - 0.1)) for a in (0.30071, 0.3374, 0.37857)]
    write_rows(tmp_path, "confirm_path_lp_tt", rows(points))
    text = report.handcheck_table()
    differences = [float(line.split()[-1]) for line in text.splitlines() if line.strip().startswith("- +")
                   or line.strip().startswith("- -")]
    print(f"differences {differences}")
    assert max(abs(value) for value in differences) > 1.0


def test_missing_results_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(report, "RESULTS", tmp_path)
    with pytest.raises(report.ReportError, match="missing"):
        report.handcheck_table()
    assert report.main(["handcheck"]) == 1


# One sweep table for two equal paths
def test_sweeps_that_differ_in_one_figure_are_not_the_same(tmp_path, monkeypatch):
    monkeypatch.setattr(report, "RESULTS", tmp_path)
    points = [(0.3, 2.0), (0.4, 2.8)]
    for corner in ("tt", "ss", "ff"):
        write_rows(tmp_path, f"first_{corner}", rows(points))
        write_rows(tmp_path, f"second_{corner}", rows(points if corner != "ff" else [(0.3, 2.0), (0.4, 2.81)]))
    print("ff differs at 0.4 V by 10 mV")
    assert not report.same_sweeps("first", "second")
    for corner in ("tt", "ss", "ff"):
        write_rows(tmp_path, f"second_{corner}", rows(points))
    assert report.same_sweeps("first", "second")
