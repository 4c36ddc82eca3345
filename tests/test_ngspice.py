# ngspice run tests
import pytest

from scirect import ngspice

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
    assert ngspice.device_lines(netlist) == 3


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
    with pytest.raises(ngspice.BenchError, match=message):
        ngspice.check_log("case", tmp_path / "log", returncode, text, threads)


def test_good_log_gives_points(tmp_path):
    assert ngspice.check_log("case", tmp_path / "log", 0, GOOD_LOG, 1) == 36008


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(ngspice.BenchError, match="no waveform"):
        ngspice.read_output("case", tmp_path)
    (tmp_path / "vout.txt").write_text("time v(out)\n0 1 2\n1 2 3\n")
    with pytest.raises(ngspice.BenchError, match="shape"):
        ngspice.read_output("case", tmp_path)
    (tmp_path / "vout.txt").write_text("time v(out)\n0 nan\n1 2\n")
    with pytest.raises(ngspice.BenchError, match="not finite"):
        ngspice.read_output("case", tmp_path)
    (tmp_path / "vout.txt").write_text("time v(out)\n0 x\n1 y\n")
    with pytest.raises(ValueError):
        ngspice.read_output("case", tmp_path)
