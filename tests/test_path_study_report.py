# Path study tables
import csv
import math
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


# REF sizing
GRID = (0.2, 0.24, 0.28, 0.32, 0.36, 0.4, 0.5, 0.6)


def study(switch=0.3, both=lambda a: 10 * (a - 0.1), hp=lambda a: 10 * (a - 0.1) - 0.2):
    return {"both": [(a, both(a)) for a in GRID], "hp": [(a, hp(a)) for a in GRID], "switch": switch,
            "switch_vout": both(switch), "source": "test"}


def write_ref(folder, name, vref, unsettled=()):
    data = [{"amplitude": str(a), "vout": "" if a in unsettled else str(vref(a)), "pce": "", "branch": "rising"}
            for a in GRID]
    write_rows(folder, name, data)


def test_ref_crossing_slopes_and_margins(tmp_path, monkeypatch):
    # VREF = 5 (A - 0.1) + 1 meets VOUT of both, 10 (A - 0.1), halfway in dB between 0.28 and 0.32 V
    monkeypatch.setattr(report, "RESULTS", tmp_path)
    write_ref(tmp_path, "refsize_x_tt", lambda a: 5 * (a - 0.1) + 1)
    result = report.ref_figures("x", "tt", study())
    print(f"crossing {result['crossing']:.5f} V, {result['offset_db']:+.3f} dB, slopes {result['slope_ref']:.2f} "
          f"and {result['slope_both']:.2f} V/V, margins {result['margins']}")
    assert result["crossing"] == pytest.approx((0.28 * 0.32) ** 0.5)
    assert result["offset_db"] == pytest.approx(20 * math.log10((0.28 * 0.32) ** 0.5 / 0.3))
    assert result["bracket"] == (0.28, 0.32)
    assert result["slope_ref"] == pytest.approx(5.0)
    assert result["slope_both"] == pytest.approx(10.0)
    assert result["margins"][0.4] == pytest.approx(2.5 - 2.8)
    assert result["margins"][0.6] == pytest.approx(3.5 - 4.8)
    assert result["largest_gap"] == pytest.approx(5 * 0.22 + 1 - 10 * 0.22 + 0.2)
    assert result["note"] == ""


@pytest.mark.parametrize("switch, sign", [(0.28, 1), (0.32, -1)])
def test_ref_offset_takes_the_side_of_the_switch_point(tmp_path, monkeypatch, switch, sign):
    monkeypatch.setattr(report, "RESULTS", tmp_path)
    write_ref(tmp_path, "refsize_x_tt", lambda a: 5 * (a - 0.1) + 1)
    result = report.ref_figures("x", "tt", study(switch))
    print(f"switch point {switch} V: offset {result['offset_db']:+.3f} dB")
    assert math.copysign(1, result["offset_db"]) == sign


@pytest.mark.parametrize("vref, note", [(lambda a: 10 * a, "stays below VREF"),
                                        (lambda a: 0.5 * a, "below"),
                                        (lambda a: 10 * (a - 0.1) + (0.1 if a in (0.2, 0.28) else -0.1),
                                         "crosses VREF 3 times")])
def test_ref_without_one_crossing_is_noted(tmp_path, monkeypatch, vref, note):
    monkeypatch.setattr(report, "RESULTS", tmp_path)
    write_ref(tmp_path, "refsize_x_tt", vref)
    result = report.ref_figures("x", "tt", study())
    print(f"note: {result['note']}")
    assert result["crossing"] is None
    assert note in result["note"]


def test_ref_point_unsettled_beside_the_crossing_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(report, "RESULTS", tmp_path)
    write_ref(tmp_path, "refsize_x_tt", lambda a: 5 * (a - 0.1) + 1, unsettled=(0.28,))
    result = report.ref_figures("x", "tt", study())
    print(f"note: {result['note']}")
    assert result["crossing"] is None
    assert "did not settle" in result["note"]


def test_ref_point_unsettled_far_below_is_listed(tmp_path, monkeypatch):
    monkeypatch.setattr(report, "RESULTS", tmp_path)
    write_ref(tmp_path, "refsize_x_tt", lambda a: 5 * (a - 0.1) + 1, unsettled=(0.2,))
    result = report.ref_figures("x", "tt", study())
    print(f"crossing {result['crossing']:.5f} V, {report.notes(result)}")
    assert result["crossing"] == pytest.approx((0.28 * 0.32) ** 0.5)
    assert report.notes(result) == "not settled at 0.2000 V"


def test_ref_margin_across_an_unsettled_point_is_none(tmp_path, monkeypatch):
    monkeypatch.setattr(report, "RESULTS", tmp_path)
    write_ref(tmp_path, "refsize_x_tt", lambda a: 5 * (a - 0.1) + 1, unsettled=(0.5,))
    result = report.ref_figures("x", "tt", study())
    print(f"margins {result['margins']}")
    assert result["margins"][0.4] is not None
    assert result["margins"][0.5] is None


@pytest.mark.parametrize("shift, passes", [(4e-5, True), (-4e-5, True), (6e-5, False), (-6e-5, False)])
def test_sink_run_must_sit_on_the_switch_point(tmp_path, monkeypatch, shift, passes):
    monkeypatch.setattr(report, "RESULTS", tmp_path)
    for current in report.SINKS_NA:
        write_rows(tmp_path, f"refsize_x_tt_{current}na", [{"amplitude": str(0.3 + shift), "vout": "2.0",
                                                            "pce": "", "branch": "load"}])
    print(f"sink runs {shift * 1e3:+.2f} mV off the switch point")
    if passes:
        assert report.sink_figures("x", "tt", study()) == {0: 2.0, 10: 2.0, 50: 2.0}
    else:
        with pytest.raises(report.ReportError, match="but the switch point"):
            report.sink_figures("x", "tt", study())


def test_largest_offset_of_the_candidates_in_either_order(tmp_path, monkeypatch):
    # Crossings 0.1 dB above and 0.3 dB below the switch point in the two orders of corner
    monkeypatch.setattr(report, "RESULTS", tmp_path)
    write_ref(tmp_path, "refsize_x_tt", lambda a: 5 * (a - 0.1) + 1)
    for label in ("up", "down"):
        for corner in report.CORNERS:
            write_ref(tmp_path, f"refsize_{label}_{corner}", lambda a: 5 * (a - 0.1) + 1)
    crossing = (0.28 * 0.32) ** 0.5
    small, large = crossing / 10 ** (0.1 / 20), crossing * 10 ** (0.3 / 20)
    orders = {"up": {"tt": small, "ss": large, "ff": crossing}, "down": {"tt": large, "ss": small, "ff": crossing}}
    for label, switches in orders.items():
        studies = {corner: study(switches[corner]) for corner in report.CORNERS}
        text = report.candidates_table([(label, "schematic")], studies)
        header, cells = next(iter(report.list_tables(text, "candidates").values()))
        print(f"{label}: {cells}")
        assert cells[header.index("Largest offset dB")] == "0.30"


def test_together_doc_reads_the_study_table():
    found = {corner: report.together_doc(corner) for corner in report.CORNERS}
    tt = found["tt"]
    print(f"tt: switch point {tt['switch']} V at {tt['switch_vout']} V, {len(tt['both'])} points of both")
    assert (tt["switch"], tt["switch_vout"]) == (0.2919, 2.128)
    assert dict(tt["both"])[0.30071] == 2.209
    assert dict(tt["hp"])[0.6] == 4.124
    assert (found["ss"]["switch"], found["ff"]["switch"]) == (0.3453, 0.2198)
    assert len(found["ss"]["both"]) == 15


@pytest.mark.parametrize("old, new, message", [
    ("     - 2.209 / 71.2", "     - 2.209 - 71.2", "garbled cell"),
    ("     - 2.209 / 71.2", "     - 2.2o9 / 71.2", "garbled figure"),
    ("   * - 0.3007", "   *  - 0.3007", "unparsed table line"),
    ("   * - 0.3007", "   * - 0.3009", "no amplitude of the study"),
    ("extracted, tt: VOUT", "extracted at tt: VOUT", "no table titled"),
    (".. list-table:: Switch point:", ".. list-table:: Switch level:", "no switch point table"),
    ("     - Rising: crossover V", "     - Rising: crossing V", "no column"),
])
def test_together_doc_that_is_garbled_fails(tmp_path, old, new, message):
    text = report.TOGETHER_DOC.read_text()
    assert old in text
    path = tmp_path / "together.rst"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(report.ReportError, match=message) as error:
        report.together_doc("tt", path)
    print(error.value)


def test_together_doc_missing_fails(tmp_path):
    with pytest.raises(report.ReportError, match="missing"):
        report.together_doc("tt", tmp_path / "absent.rst")


def test_together_prefers_the_result_rows(tmp_path, monkeypatch):
    monkeypatch.setattr(report, "RESULTS", tmp_path)
    print("without result rows the study table is read")
    assert "LP and HP together" in report.together("tt")["source"]
    pce = {0.2: (60, 40), 0.3: (55, 50), 0.4: (40, 55)}
    write_rows(tmp_path, "together_lp_hp_tt", [{"amplitude": str(a), "vout": str(10 * a), "pce": str(both),
                                                "branch": "rising"} for a, (both, _) in pce.items()])
    write_rows(tmp_path, "confirm_path_hp_tt", [{"amplitude": str(a), "vout": str(9 * a), "pce": str(hp),
                                                 "branch": "rising"} for a, (_, hp) in pce.items()])
    found = report.together("tt")
    print(f"with result rows: switch point {found['switch']:.4f} V from {found['source']}")
    assert "result rows" in found["source"]
    assert 0.3 < found["switch"] < 0.4


def test_refsize_without_runs_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(report, "RESULTS", tmp_path)
    monkeypatch.setattr(report, "REF_DOC", tmp_path / "comparator_ref.rst")
    assert report.main(["refsize"]) == 1
    message = capsys.readouterr().err
    print(message)
    assert "missing" in message
    assert not (tmp_path / "comparator_ref.rst").exists()


# REF sizing runs
def load_study():
    spec = importlib.util.spec_from_file_location("path_study", ROOT / "benches" / "path_study.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


path_study = load_study()


def test_refsize_jobs_sweep_rising_and_sink_at_the_switch_points():
    item = path_study.REF_CANDIDATES[0]
    jobs = path_study.refsize_jobs([item])
    sweeps = [job for job in jobs if job.branch == "rising"]
    sinks = [job for job in jobs if job.branch == "load"]
    print(f"{len(sweeps)} sweeps of {len(sweeps[0].amplitudes)} points, {len(sinks)} sink runs")
    assert [job.corner for job in sweeps] == ["tt", "ss", "ff"]
    # Start from 0.2 V, and at ff 3 dB below its switch point of 0.2198 V
    starts = {job.corner: job.amplitudes[0] for job in sweeps}
    print(f"sweeps start at {starts}")
    assert starts == {"tt": 0.21289, "ss": 0.21289, "ff": 0.1691}
    for job in sweeps:
        assert job.amplitudes == tuple(sorted(job.amplitudes)) and job.amplitudes[-1] == 0.6
        assert set(job.amplitudes) <= set(path_study.AMPLITUDES)
        assert job.load.resistance is None and job.load.current == 0 and job.carry_on
    assert sorted((job.corner, job.load.current) for job in sinks) == sorted(
        (corner, current) for corner in ("tt", "ss", "ff") for current in (0.0, 10e-9, 50e-9))
    for job in sinks:
        assert job.amplitudes == (path_study.SWITCH_POINTS[job.corner],) and not job.carry_on


def test_switch_points_of_the_sink_runs_match_the_study():
    for corner, amplitude in path_study.SWITCH_POINTS.items():
        found = report.together_doc(corner)["switch"]
        print(f"{corner}: sink runs at {amplitude} V, study table {found} V")
        assert abs(found - amplitude) <= report.SWITCH_TOLERANCE


@pytest.mark.parametrize("nmos, pmos, coupling, label", [
    ((4.0, 0.35, 4), (8.0, 0.35, 8), 250.0, "ref_c250"),
    ((4.0, 1.0, 4), (8.0, 1.0, 8), 500.0, "ref_l1_c500"),
    ((6.0, 0.35, 6), (12.0, 0.35, 12), 250.0, "ref_n6_p12_c250"),
])
def test_ref_labels_name_what_differs_from_the_hp_type(nmos, pmos, coupling, label):
    assert path_study.ref_label(path_study.paths.Path("x", nmos=nmos, pmos=pmos, coupling_ff=coupling)) == label


def fake_run(fail_at):
    starts = []

    def run(point, folder, report_line):
        starts.append((point.amplitude, dict(point.start)))
        if point.amplitude == fail_at:
            raise path_study.PathBenchError(f"{point.label}: 3000001 accepted time points, not settled")
        return type("Result", (), {"state": {"out": 10 * point.amplitude}, "vout": 10 * point.amplitude,
                                   "pin": 1e-6, "pout": 0.0, "pce_meas": 0.0, "pce_numpy": 0.0,
                                   "pce_check_pp": 0.0, "stress": {"lv": type("Stress", (), {"volts": 0.5})},
                                   "common_mode": 0.0, "rails": {"vinp": 0.2}, "segments": 1, "points": 1,
                                   "wall": 1.0, "settle": type("Settle", (), {"reason": "the change shrinks"})})()
    return run, starts


@pytest.mark.parametrize("carry_on, count", [(True, 3), (False, 1)])
def test_sweep_goes_on_from_an_unsettled_point_only_when_asked(tmp_path, monkeypatch, carry_on, count):
    run, starts = fake_run(0.2)
    monkeypatch.setattr(path_study, "RUNS", tmp_path)
    monkeypatch.setattr(path_study, "combined", lambda items: tmp_path / "netlist.spice")
    monkeypatch.setattr(path_study, "header", lambda corner: [])
    monkeypatch.setattr(path_study, "run", run)
    monkeypatch.setattr(path_study, "unsettled_state", lambda point, folder: {"out": 1.5})
    job = path_study.Job("sweep", [path_study.REF_CANDIDATES[0]], "tt", "rising", (0.2, 0.3, 0.4), carry_on=carry_on)
    rows = path_study.run_job(job)
    print(f"carry_on {carry_on}: rows {[(row['amplitude'], row.get('vout')) for row in rows]}, starts {starts}")
    assert len(rows) == count
    assert rows[0]["settle"].startswith("failed:")
    if carry_on:
        assert starts[1] == (0.3, {"out": 1.5})
        assert starts[2] == (0.4, {"out": 3.0})


def test_unsettled_state_without_a_raw_file_is_none(tmp_path):
    (tmp_path / "segment1").mkdir()
    assert path_study.unsettled_state(None, tmp_path) is None


@pytest.mark.ngspice
def test_unsettled_state_is_where_the_last_segment_ended(tmp_path):
    models = path_study.kit.pdk_root() / path_study.kit.KIT_NAME / "libs.tech" / "ngspice" / "models"
    header = [f".lib {models / 'cornerMOSlv.lib'} mos_tt", f".lib {models / 'cornerCAP.lib'} cap_typ", ".temp 27"]
    point = path_study.Point("tiny_path tt 0.4 V", ROOT / "tests" / "cases" / "pathbench" / "tiny_path.spice", header,
                             [path_study.Instance("p0", "tiny_path", path_study.PATH_NETS)], 0.4,
                             segment_periods=301, step_limit=1000)
    with pytest.raises(path_study.PathBenchError, match="more than the limit of 1000"):
        path_study.run(point, tmp_path)
    state = path_study.unsettled_state(point, tmp_path)
    plot = path_study.raw.read_plot(tmp_path / "segment1" / "bench.raw")
    print(f"state after one segment: {state}")
    assert set(state) == {"vinp", "vinn", "out", "load", "xp0.a", "xp0.b"}
    assert state["out"] == state["load"] == float(plot.vector("v(out)")[-1]) > 0


@pytest.mark.parametrize("written, done", [(None, False), ((0.2, 0.3, 0.4), True), ((0.2, 0.3), False),
                                           ((0.2, 0.4, 0.3), False)])
def test_resume_leaves_out_only_jobs_with_every_row(tmp_path, monkeypatch, written, done):
    monkeypatch.setattr(path_study, "RUNS", tmp_path)
    job = path_study.Job("sweep", [path_study.REF_CANDIDATES[0]], "tt", "rising", (0.2, 0.3, 0.4))
    if written is not None:
        path_study.write_rows(tmp_path / "results" / "sweep.csv",
                              [{"job": "sweep", "amplitude": amplitude} for amplitude in written])
    print(f"rows at {written}: written {path_study.written(job)}")
    assert path_study.written(job) == done
