# Raw file reader tests
import shutil
from pathlib import Path

import numpy as np
import pytest

from scirect.measure import raw

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures" / "raw"
CASES = ROOT / "tests" / "cases" / "raw"

SINE_FREQUENCY = 1e6
RC_TIME = 1e3 * 1e-9
AC_FREQUENCIES = 10e3 * 10 ** (np.arange(7) / 2)


def low_pass(frequency):
    return 1 / (1 + 2j * np.pi * frequency * RC_TIME)


def copy_fixture(tmp_path, name):
    target = tmp_path / name
    shutil.copy(FIXTURES / name, target)
    return target


def cut_header_value(path, key, value):
    # Keep ngspice's padding of No. Points so that binary offsets stay put
    content = path.read_bytes()
    start = content.index(key.encode()) + len(key)
    end = content.index(b"\n", start)
    field = value.encode().ljust(end - start) if len(value) <= end - start else value.encode()
    path.write_bytes(content[:start] + field + content[end:])


# Transient values

@pytest.mark.parametrize("name", ["tran_binary.raw", "tran_ascii.raw"])
def test_transient_matches_hand_values(name):
    plot = raw.read_plot(FIXTURES / name)
    time = plot.vector("time")
    sine = plot.vector("v(sine)")
    current = plot.vector("i(vsine)")
    out = plot.vector("v(out)")
    print(f"{name}: {plot.plotname}, {plot.points} points, {plot.names}")
    assert plot.plotname == "Transient Analysis" and plot.flags == ("real",)
    assert [vector.dtype for vector in (time, sine, current, out)] == [np.float64] * 4
    assert len(time) == plot.points == 42

    # Compare the source, its current into the + terminal and the RC step with their formulas
    expected_sine = np.sin(2 * np.pi * SINE_FREQUENCY * time)
    print(f"  largest sine error {np.max(np.abs(sine - expected_sine)):.2e} V")
    assert np.allclose(sine, expected_sine, rtol=0, atol=1e-9)
    assert np.allclose(current, -sine / 1e3, rtol=1e-9, atol=1e-15)
    expected_out = 1 - np.exp(-time / RC_TIME)
    print(f"  largest RC step error {np.max(np.abs(out - expected_out)):.2e} V")
    assert np.allclose(out, expected_out, rtol=0, atol=3e-3)
    assert time[-1] == pytest.approx(3e-6)


def test_binary_and_ascii_transients_agree():
    binary = raw.read_plot(FIXTURES / "tran_binary.raw")
    text = raw.read_plot(FIXTURES / "tran_ascii.raw")
    assert binary.names == text.names
    for name in binary.names:
        difference = np.max(np.abs(binary.vector(name) - text.vector(name)))
        print(f"{name}: binary and ASCII differ by {difference:.2e} at most")
        assert np.allclose(binary.vector(name), text.vector(name), rtol=1e-14, atol=1e-20)


# Complex values

@pytest.mark.parametrize("name", ["ac_binary.raw", "ac_ascii.raw"])
def test_ac_matches_low_pass(name):
    plot = raw.read_plot(FIXTURES / name)
    frequency = plot.vector("frequency")
    out = plot.vector("v(out)")
    current = plot.vector("i(v1)")
    print(f"{name}: {plot.plotname}, {plot.points} points, {plot.names}")
    assert plot.complex and plot.flags == ("complex",)
    assert frequency.dtype == np.float64 and out.dtype == np.complex128 and current.dtype == np.complex128
    assert np.allclose(frequency, AC_FREQUENCIES, rtol=1e-12)

    # Check the response and that real and imaginary parts are not swapped
    expected = low_pass(frequency)
    for point in (0, 3, 6):
        print(f"  {frequency[point]:.4e} Hz: read {out[point]:.6f}, expected {expected[point]:.6f}")
    assert np.allclose(out, expected, rtol=1e-9, atol=1e-15)
    assert np.all(out.imag < 0) and out.real[0] > 0.99
    assert np.allclose(current, -(1 - expected) / 1e3, rtol=1e-9, atol=1e-15)


@pytest.mark.parametrize("name", ["batch_binary.raw", "batch_ascii.raw"])
def test_batch_output_holds_two_plots(name):
    plots = raw.read(FIXTURES / name)
    print(f"{name}: {[plot.plotname for plot in plots]}")
    assert [plot.plotname for plot in plots] == ["AC Analysis", "Operating Point"]

    # Drop the scale's imaginary part, which ngspice -r leaves uninitialised
    ac = raw.read_plot(FIXTURES / name, "ac analysis")
    frequency = ac.vector("frequency")
    print(f"  frequency {frequency}")
    assert frequency.dtype == np.float64
    assert np.allclose(frequency, [10e3, 100e3, 1e6], rtol=1e-12)
    assert np.allclose(ac.vector("v(out)"), low_pass(frequency), rtol=1e-9)
    assert np.allclose(ac.vector("v(in)"), 1)

    operating = raw.read_plot(FIXTURES / name, "Operating Point")
    assert operating.points == 1
    assert operating.vector("v(out)")[0] == pytest.approx(1.0)
    assert operating.vector("i(v1)")[0] == pytest.approx(0.0, abs=1e-12)


def test_control_script_writes_two_plots():
    plots = raw.read(FIXTURES / "two_plots.raw")
    operating, transient = plots
    print(f"two_plots.raw: {operating.plotname} {operating.names}, {transient.plotname} {transient.names}")

    # An operating point written with write names its first vector twice
    assert operating.names == ["v(in)", "v(in)", "v(out)", "i(v1)"]
    assert operating.vector("v(out)")[0] == pytest.approx(0.75)
    assert operating.vector("i(v1)")[0] == pytest.approx(-0.25e-3)
    assert transient.plotname == "Transient Analysis"
    assert np.allclose(transient.vector("v(out)"), 0.75 * transient.vector("v(in)"), rtol=1e-9, atol=1e-15)
    assert np.allclose(transient.vector("i(v1)"), -transient.vector("v(in)") / 4e3, rtol=1e-9, atol=1e-18)


def test_names_match_without_case():
    plot = raw.read_plot(FIXTURES / "tran_binary.raw")
    assert plot.vector("V(OUT)") is plot.vector("v(out)")
    assert plot.vector("TIME") is plot.scale
    assert plot.kind("I(VSINE)") == "current"
    print("V(OUT), TIME and I(VSINE) found")


# Lookup errors

def test_unknown_vector_fails():
    plot = raw.read_plot(FIXTURES / "tran_binary.raw")
    with pytest.raises(raw.RawError, match=r"tran_binary.raw: no vector 'v\(nowhere\)'.*v\(out\)"):
        plot.vector("v(nowhere)")
    print("v(nowhere) refused")


def test_plot_choice_fails_when_ambiguous_or_absent():
    with pytest.raises(raw.RawError, match="2 plots.*name the one"):
        raw.read_plot(FIXTURES / "two_plots.raw")
    with pytest.raises(raw.RawError, match="0 plots named 'DC transfer characteristic'"):
        raw.read_plot(FIXTURES / "two_plots.raw", "DC transfer characteristic")
    print("unnamed plot of two and absent plotname refused")


# Damaged files

def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(raw.RawError, match="absent.raw: cannot read"):
        raw.read(tmp_path / "absent.raw")
    for content in (b"", b"\n  \n"):
        (tmp_path / "empty.raw").write_bytes(content)
        with pytest.raises(raw.RawError, match="empty.raw: empty raw file"):
            raw.read(tmp_path / "empty.raw")
    print("missing, empty and blank files refused")


@pytest.mark.parametrize("name", ["tran_binary.raw", "ac_binary.raw", "tran_ascii.raw", "ac_ascii.raw"])
@pytest.mark.parametrize("cut", [2, 8, 200])
def test_truncated_data_fails(tmp_path, name, cut):
    path = copy_fixture(tmp_path, name)
    content = path.read_bytes()
    path.write_bytes(content[:len(content) - cut])
    print(f"{name} cut by {cut} bytes")
    with pytest.raises(raw.RawError, match=f"{name}: plot 1: (truncated|point index|value)"):
        raw.read(path)


def test_truncated_header_fails(tmp_path):
    path = copy_fixture(tmp_path, "tran_binary.raw")
    content = path.read_bytes()
    path.write_bytes(content[:content.index(b"v(out)")])
    with pytest.raises(raw.RawError, match="garbled variable line|ends inside the variable list"):
        raw.read(path)
    path.write_bytes(content[:content.index(b"\nVariables:") + 1])
    with pytest.raises(raw.RawError, match="ends inside the header"):
        raw.read(path)
    print("headers cut in the variable list and before it refused")


def test_second_plot_cut_fails(tmp_path):
    path = copy_fixture(tmp_path, "two_plots.raw")
    content = path.read_bytes()
    path.write_bytes(content[:-100])
    with pytest.raises(raw.RawError, match="plot 2: truncated"):
        raw.read(path)
    print("second plot cut by 100 bytes refused")


@pytest.mark.parametrize("name", ["tran_binary.raw", "tran_ascii.raw"])
@pytest.mark.parametrize("points, message", [
    ("43", "truncated.*41 of the 43 points|truncated.*42 of the 43 points"),
    ("41", "wrong point count"),
])
def test_wrong_point_count_fails(tmp_path, name, points, message):
    path = copy_fixture(tmp_path, name)
    cut_header_value(path, "No. Points: ", points)
    print(f"{name} with No. Points {points}")
    with pytest.raises(raw.RawError, match=message):
        raw.read(path)


@pytest.mark.parametrize("name", ["batch_binary.raw", "batch_ascii.raw"])
def test_interrupted_run_fails(tmp_path, name):
    # Leave No. Points at 0 over written data, as an ngspice -r run that is stopped does
    path = copy_fixture(tmp_path, name)
    cut_header_value(path, "No. Points: ", "0")
    with pytest.raises(raw.RawError, match="plot 1: wrong point count"):
        raw.read(path)
    print(f"{name} with No. Points 0 refused")


def test_duplicate_with_other_values_fails(tmp_path):
    path = copy_fixture(tmp_path, "two_plots.raw")
    content = bytearray(path.read_bytes())
    start = content.index(b"Binary:\n") + len(b"Binary:\n")
    content[start:start + 8] = np.float64(0.5).tobytes()
    path.write_bytes(bytes(content))
    with pytest.raises(raw.RawError, match=r"vector 'v\(in\)' appears twice with different values"):
        raw.read(path)
    print("repeated v(in) with another value refused")


def test_hand_written_case_reads():
    plot = raw.read_plot(CASES / "small.raw")
    print(f"small.raw: {plot.names}, {plot.vector('v(out)')}")
    assert np.array_equal(plot.vector("time"), [0.0, 1e-9, 2e-9])
    assert np.array_equal(plot.vector("v(out)"), [1.0, 2.0, 3.0])


@pytest.mark.parametrize("case, message", [
    ("no_points", "no No. Points: line"),
    ("points_word", "No. Points 'three' is not a whole number"),
    ("no_variable_count", "no No. Variables: line"),
    ("no_flags", "no Flags: line"),
    ("unknown_flag", "unknown flag 'sideways'"),
    ("two_kinds", "exactly one of real and complex"),
    ("index_order", "variable index '1' where 0 was expected"),
    ("no_variables", "no Variables: section"),
    ("variable_short", "garbled variable line"),
    ("stray_key", "unknown header line 'Backannotation: none'"),
    ("stray_text", "garbled header line 'written by hand'"),
    ("no_title", "header begins with 'Date: none'"),
    ("bad_value", "value '2.0x' in point 1 is not a real number"),
    ("complex_value", "value '2.0,0.0' in point 1 is not a real number"),
    ("point_order", "point index '2' where 1 was expected"),
    ("missing_value", "point index '2.0e-9' where 2 was expected"),
    ("extra_point", "wrong point count"),
    ("short_points", "truncated, ASCII data holds 3 of the 4 points"),
    ("zero_points", "No. Points is 0"),
    ("bad_dimensions", "Dimensions '2,2' do not multiply to No. Points 3"),
    ("duplicate", r"vector 'v\(out\)' appears twice"),
])
def test_garbled_case_fails(case, message):
    path = CASES / f"{case}.raw"
    with pytest.raises(raw.RawError, match=message) as error:
        raw.read(path)
    print(f"{case}: {error.value}")
    assert str(path) in str(error.value)


def test_garbled_binary_header_fails(tmp_path):
    path = copy_fixture(tmp_path, "ac_binary.raw")
    cut_header_value(path, "Flags: ", "complex unpadded")
    with pytest.raises(raw.RawError, match="unpadded plots are not read"):
        raw.read(path)
    path = copy_fixture(tmp_path, "ac_binary.raw")
    cut_header_value(path, "No. Variables: ", "x")
    with pytest.raises(raw.RawError, match="No. Variables 'x' is not a whole number"):
        raw.read(path)
    print("unpadded flag and garbled variable count refused")


# Fixtures against a fresh run

@pytest.mark.ngspice
@pytest.mark.parametrize("deck, names", [("tran.cir", ["tran_binary.raw", "tran_ascii.raw"]),
                                         ("ac.cir", ["ac_binary.raw", "ac_ascii.raw"])])
def test_fixtures_match_a_fresh_run(ngspice, tmp_path, deck, names):
    shutil.copy(FIXTURES / deck, tmp_path / deck)
    result = ngspice(tmp_path / deck)
    assert "error" not in (result.stdout + result.stderr).lower()
    for name in names:
        fresh = raw.read_plot(tmp_path / name)
        committed = raw.read_plot(FIXTURES / name)
        assert fresh.names == committed.names
        for vector in fresh.names:
            assert np.array_equal(fresh.vector(vector), committed.vector(vector)), f"{name} {vector}"
        print(f"  {name}: {fresh.points} points equal to the fixture")
