# Path speed bench tests
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import path_speed  # noqa: E402
from path_speed import BenchError  # noqa: E402
from scirect import spice  # noqa: E402

FIXTURE = ROOT / "tests" / "fixtures" / "reduce" / "cc_pair.spice"

PATH_CELL = """.subckt path_lp OUT GND VINN VINP
X1 S1 VINP GND GND sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u
XC1 S1 GND cap_cmim w=19.945u l=19.945u
.ends path_lp
"""


def definitions(text):
    return spice.read_definitions(text, "case")[0]


# Cells and their nets
def test_cells_are_known():
    for name in ("cc_pair", "path_lp", "path_hp", "path_ref"):
        item = path_speed.find_cell(name)
        print(f"{name}: drive {item.drive}, nets {item.nets}, {item.config}")
    assert path_speed.find_cell("cc_pair").drive == ("a", "b")
    assert path_speed.find_cell("path_hp").drive == ("vinp", "vinn")
    assert path_speed.find_cell("path_ref").config == "signoff/paths.toml"
    with pytest.raises(BenchError, match="unknown cell 'path_xx'"):
        path_speed.find_cell("path_xx")


def test_nets_follow_the_netlist_port_order():
    nets = path_speed.bench_nets(path_speed.find_cell("path_lp"), definitions(PATH_CELL), "case")
    print(nets)
    assert nets == ["out", "0", "vinn", "vinp"]
    stage = definitions(FIXTURE.read_text())
    assert path_speed.bench_nets(path_speed.find_cell("cc_pair"), stage, "case") == ["0", "out", "a", "b", "0"]


@pytest.mark.parametrize("text, message", [
    (PATH_CELL.replace(" VINN VINP", " VINN"), "has ports out gnd vinn, the bench drives"),
    (PATH_CELL.replace(" VINN VINP", " VINN VINP VDD"), "has ports out gnd vinn vinp vdd"),
    (PATH_CELL.replace("path_lp", "path_hp"), "no subcircuit path_lp"),
])
def test_wrong_ports_fail(text, message):
    print(f"must fail with {message!r}")
    with pytest.raises(BenchError, match=message):
        path_speed.bench_nets(path_speed.find_cell("path_lp"), definitions(text), "case")


def test_libraries_follow_the_devices():
    lines = path_speed.libraries(definitions(PATH_CELL), "case")
    print(lines)
    assert lines == [".lib cornerMOSlv.lib mos_tt", ".lib cornerCAP.lib cap_typ"]
    nested = PATH_CELL + ".subckt top A\nX1 A A A A path_lp\nX2 A A A A sg13_hv_pmos w=1u l=0.4u\n.ends\n"
    assert path_speed.libraries(definitions(nested), "case")[-1] == ".lib cornerMOShv.lib mos_tt"


@pytest.mark.parametrize("text, message", [
    (".subckt a A B\nX1 A B rppd w=1u l=2u\n.ends\n", "no corner library for rppd"),
    (".subckt a A B\nC1 A B 1f\n.ends\n", "no kit device"),
])
def test_libraries_fail_on_devices_without_a_corner(text, message):
    print(f"must fail with {message!r}")
    with pytest.raises(BenchError, match=message):
        path_speed.libraries(definitions(text), "case")


# Merged against full
@pytest.mark.parametrize("full, merged, fails", [
    (0.6677, 0.6677 * 1.0049, False),
    (0.6677, 0.6677 * 1.0051, True),
    (0.6677, 0.6677 * 0.9951, False),
    (0.6677, 0.6677 * 0.9949, True),
    (0.6677 / 0.9951, 0.6677, False),
    (0.6677 / 0.9949, 0.6677, True),
])
def test_difference_limit_in_both_orders(full, merged, fails):
    difference = path_speed.difference_pct(full, merged)
    print(f"full {full * 1e3:.3f} mV, merged {merged * 1e3:.3f} mV: {difference:+.4f} %")
    if fails:
        with pytest.raises(BenchError, match="more than 0.5 %"):
            path_speed.compare("case", full, merged)
    else:
        assert path_speed.compare("case", full, merged) == pytest.approx(difference)


def test_difference_is_signed_against_full():
    print("merged above full is positive, below is negative")
    assert path_speed.difference_pct(0.5, 0.501) == pytest.approx(0.2)
    assert path_speed.difference_pct(0.501, 0.5) == pytest.approx(-100 * 0.001 / 0.501)


@pytest.mark.parametrize("full", [0.0, -0.1, float("nan")])
def test_non_positive_full_output_fails(full):
    print(f"full VOUT {full} must fail")
    with pytest.raises(BenchError, match="must be positive"):
        path_speed.compare("case", full, 0.5)


@pytest.mark.parametrize("text", ["0", "-1", "two", "1.5"])
def test_bad_job_count_fails(text):
    print(f"--jobs {text} must fail")
    with pytest.raises(SystemExit):
        path_speed.main(["--jobs", text])


# Decks and missing inputs
def test_missing_extracted_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(path_speed, "EXTRACTED", tmp_path)
    monkeypatch.setattr(path_speed, "RUNS", tmp_path / "runs")
    assert path_speed.main(["--cells", "path_lp"]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "path_lp.spice missing; run `signoff extract signoff/paths.toml path_lp`" in error


def test_garbled_extracted_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(path_speed, "EXTRACTED", tmp_path)
    monkeypatch.setattr(path_speed, "RUNS", tmp_path / "runs")
    (tmp_path / "cc_pair.spice").write_text(FIXTURE.read_text().replace("w=1u", "w=1q", 1))
    assert path_speed.main(["--cells", "cc_pair"]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "cc_pair.spice:4: w=1q of X0 is not a number" in error


def test_decks_drive_the_ports_by_name(tmp_path, monkeypatch):
    monkeypatch.setattr(path_speed, "EXTRACTED", tmp_path)
    monkeypatch.setattr(path_speed, "RUNS", tmp_path / "runs")
    shutil.copy(FIXTURE, tmp_path / "cc_pair.spice")
    item = path_speed.find_cell("cc_pair")
    path_speed.reduce.reduce_file(item.extracted, item.merged)
    for variant, devices in (("full", 60), ("merged", 4)):
        run = path_speed.prepare(item, variant)
        deck = run.deck.read_text()
        print(deck)
        assert (run.devices, run.instances) == (devices, devices)
        assert "Xdut 0 out a b 0 cc_pair\n" in deck
        assert "Vrf a b sin(0 0.8 9.000000e+08)\nRdc b 0 1g\n" in deck
        assert "set num_threads=1\ntran 2.777778e-11 1.000000e-06 0 2.777778e-11\n" in deck
        assert f".include {run.netlist}\n" in deck
        assert (run.deck.parent / ".spiceinit").is_file()
