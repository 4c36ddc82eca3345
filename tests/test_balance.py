# Pair balance bench tests
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from scirect import balance
from scirect.balance import BalanceError
from scirect.build import new_layout
from scirect.layout import cells
from scirect.layout.route import pad_half, wire

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "balance"
BENCH = ROOT / "benches" / "balance.py"

# Metal3 to substrate in the kit's Magic extraction rules, aF/um2 and aF/um
METAL3_AREA = 11.994
METAL3_PERIMETER = 31.352

MINIMAL = ".subckt cc_pair IN OUT A B GND\n{body}.ends\n"


def write(tmp_path, text, name="cells.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def swapped(text):
    """The same netlist with nets A and B exchanged."""
    return re.sub(r"\b[AB]\b", lambda match: "B" if match.group(0) == "A" else "A", text)


def run_bench(*args, env=None):
    result = subprocess.run([sys.executable, str(BENCH), *args], capture_output=True, text=True,
                            cwd=ROOT, env=env)
    print(result.stdout + result.stderr)
    return result


def figures(stdout):
    return [float(value) for value in re.findall(r"^cap_pct = (\S+)$", stdout, re.MULTILINE)]


# Planted difference against the hand figure
def test_planted_difference_matches_hand_figure():
    results = balance.balance(CASES / "planted.spice", ["cc_pair", "centroid_test"])
    for result in results:
        print(result.describe(), f"{result.cap_pct:.4f} %")
    pair, drains, gates = results
    assert (pair.first.name, pair.second.name) == ("A", "B")
    assert pair.first.wiring == pytest.approx(10.0e-15)
    assert pair.second.wiring == pytest.approx(10.3e-15)
    assert pair.mutual == pytest.approx(2.0e-15)
    assert pair.cap_pct == pytest.approx(3.0, abs=1e-9)
    assert (drains.first.name, drains.second.name) == ("DA", "DB")
    assert drains.cap_pct == pytest.approx(0.0, abs=1e-9)
    assert (gates.first.name, gates.second.name) == ("GA", "GB")
    assert gates.cap_pct == pytest.approx(1.0, abs=1e-9)


def test_diffusion_is_summed_per_net():
    pair = balance.balance(CASES / "planted.spice", ["cc_pair"])[0]
    print(pair.describe())
    assert pair.first.area == pytest.approx(0.38e-12)
    assert pair.first.perimeter == pytest.approx(2.76e-6)
    assert pair.second.area == pytest.approx(0.38e-12)
    assert pair.second.perimeter == pytest.approx(2.76e-6)


# Limit neighbours, with the larger net first and last
@pytest.mark.parametrize("case, expected", [("inside", 1.9), ("past", 2.1)])
@pytest.mark.parametrize("swap", [False, True], ids=["B larger", "A larger"])
def test_just_inside_and_past_the_limit(tmp_path, case, expected, swap):
    text = (CASES / f"{case}.spice").read_text()
    path = write(tmp_path, swapped(text) if swap else text)
    result = balance.balance(path, ["cc_pair"])[0]
    larger = result.first if swap else result.second
    print(result.describe(), f"{result.cap_pct:.4f} %, larger {larger.name}")
    assert larger.wiring == pytest.approx(10.0e-15 + expected * 1e-16)
    assert result.cap_pct == pytest.approx(expected, abs=1e-9)
    assert (result.cap_pct > 2) == (case == "past")


def test_smaller_net_is_the_denominator(tmp_path):
    path = write(tmp_path, MINIMAL.format(body="C0 A GND 10f\nC1 B GND 15f\n"))
    result = balance.balance(path, ["cc_pair"])[0]
    print(f"10 fF against 15 fF gives {result.cap_pct:.4f} %")
    assert result.cap_pct == pytest.approx(50.0)


def test_capacitor_between_matched_nets_adds_to_both(tmp_path):
    plain = write(tmp_path, MINIMAL.format(body="C0 A GND 10f\nC1 B GND 10.5f\n"), "plain.spice")
    joined = write(tmp_path, MINIMAL.format(body="C0 A GND 10f\nC1 B GND 10.5f\nC2 A B 5f\n"), "joined.spice")
    without = balance.balance(plain, ["cc_pair"])[0]
    with_mutual = balance.balance(joined, ["cc_pair"])[0]
    print(f"without {without.cap_pct:.4f} %, with 5 fF between A and B {with_mutual.cap_pct:.4f} %")
    assert with_mutual.first.wiring - without.first.wiring == pytest.approx(5e-15)
    assert with_mutual.second.wiring - without.second.wiring == pytest.approx(5e-15)
    assert with_mutual.cap_pct == pytest.approx(100 * 0.5 / 15)


def test_capacitor_on_one_net_alone_is_ignored(tmp_path):
    path = write(tmp_path, MINIMAL.format(body="C0 A GND 10f\nC1 B GND 10f\nC2 A A 3f\n"))
    result = balance.balance(path, ["cc_pair"])[0]
    assert result.cap_pct == pytest.approx(0.0)


def test_pieces_of_a_net_count_as_the_net(tmp_path):
    body = "C0 A GND 4f\nC1 A__1 GND 6f\nC2 A A__1 2f\nR0 A A__1 10\nC3 B GND 10.2f\nC4 A__2 B 1f\n"
    path = write(tmp_path, MINIMAL.format(body=body))
    result = balance.balance(path, ["cc_pair"])[0]
    print(result.describe())
    assert result.first.wiring == pytest.approx(11e-15)
    assert result.second.wiring == pytest.approx(11.2e-15)
    assert result.mutual == pytest.approx(1e-15)


def test_names_are_read_without_case(tmp_path):
    path = write(tmp_path, ".SUBCKT CC_PAIR in out a b gnd\nC0 a gnd 10F\nC1 b gnd 10.1F\n.ENDS\n")
    result = balance.balance(path, ["cc_pair"])[0]
    assert result.cap_pct == pytest.approx(1.0)


# Inputs that must fail
@pytest.mark.parametrize(
    "text, cells, message",
    [
        ("", ["cc_pair"], "is empty"),
        ("* only a title\n", ["cc_pair"], "not in"),
        (MINIMAL.format(body="C0 A GND 10f\nC1 B GND 10f\n"), ["centroid_missing"], "centroid_missing not in"),
        (MINIMAL.format(body="C0 A GND 10f\nC1 B GND 10f\n"), [], "no cell listed"),
        (MINIMAL.format(body="C0 A GND 10f\nC1 B GND 10f\n"), ["cc_quad"], "no pair kind"),
        (".subckt cc_pair IN OUT A GND\nC0 A GND 10f\n.ends\n", ["cc_pair"], "net B not in"),
        (MINIMAL.format(body="X0 B A IN IN sg13_lv_nmos w=1u l=0.5u\nC0 A GND 10f\n"), ["cc_pair"],
         "net B of cc_pair has no capacitance"),
        (MINIMAL.format(body="C0 A GND 10f\nC1 B GND\n"), ["cc_pair"], "is not 'name net net value'"),
        (MINIMAL.format(body="C0 A GND 10f\nC1 B GND 10f m=2\n"), ["cc_pair"], "is not 'name net net value'"),
        (MINIMAL.format(body="C0 A GND 10f\nC1 B GND cap_cmim\n"), ["cc_pair"], "cannot read the value"),
        (MINIMAL.format(body="C0 A GND 10f\nC1 B GND -1f\n"), ["cc_pair"], "negative capacitance"),
        (MINIMAL.format(body="C0 A GND 10f\nC1 B GND 10f\nX0 A B IN IN sg13_lv_nmos ad=0.1q pd=1u as=0.1p ps=1u\n"),
         ["cc_pair"], "cannot read the value '0.1q'"),
        (MINIMAL.format(body="C0 A GND 10f\nC1 B GND 10f\nX0 A B IN IN sg13_lv_nmos ad=0.1p as=0.1p ps=1u\n"),
         ["cc_pair"], "has no pd"),
        (".subckt half A\nC0 A 0 1f\n.ends\n" + MINIMAL.format(body="C0 A GND 10f\nC1 B GND 10f\nX1 B half\n"),
         ["cc_pair"], "flat cells only"),
        (MINIMAL.format(body="C0 A GND 10f\nC1 B GND 10f\n").replace(".ends\n", ""), ["cc_pair"], "no .ends"),
        ("+ C0 A GND 10f\n", ["cc_pair"], "continuation"),
    ],
    ids=["empty", "no subcircuit", "missing cell", "no cell", "unknown kind", "missing net", "net without capacitance",
         "capacitor without value", "capacitor with parameter", "capacitor model", "negative", "garbled diffusion",
         "missing perimeter", "hierarchy", "unclosed", "stray continuation"],
)
def test_bad_input_fails(tmp_path, text, cells, message):
    path = write(tmp_path, text)
    print(f"expecting a failure with {message!r}")
    with pytest.raises(BalanceError, match=re.escape(message)):
        balance.balance(path, cells)


def test_garbled_capacitor_case_fails():
    with pytest.raises(BalanceError, match="cannot read the value '6.x2f'"):
        balance.balance(CASES / "garbled.spice", ["cc_pair"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BalanceError, match="missing"):
        balance.balance(tmp_path / "absent.spice", ["cc_pair"])


# Command line as signoff runs it
def test_bench_prints_one_figure_per_pair():
    result = run_bench(str(CASES / "planted.spice"), "--cell", "cc_pair", "--cell", "centroid_test")
    assert result.returncode == 0
    assert figures(result.stdout) == pytest.approx([3.0, 0.0, 1.0])
    readable = [line for line in result.stdout.splitlines() if line.startswith("balance: ")]
    assert len(readable) == 3
    assert all("=" not in line for line in readable)
    assert "A 10.000 fF, B 10.300 fF" in readable[0]


def test_bench_reads_signoff_netlist_and_config(tmp_path):
    config = write(tmp_path, '[[bench]]\nname = "balance"\ncommand = "x"\ncell = ["cc_pair", "centroid_test"]\n',
                   "pair.toml")
    env = dict(os.environ, SIGNOFF_NETLIST=str(CASES / "planted.spice"))
    result = run_bench("--config", str(config), env=env)
    assert result.returncode == 0
    assert figures(result.stdout) == pytest.approx([3.0, 0.0, 1.0])


@pytest.mark.parametrize(
    "args, environment, message",
    [
        (["--cell", "cc_pair"], {}, "SIGNOFF_NETLIST is not set"),
        (["absent.spice", "--cell", "cc_pair"], {}, "missing"),
        ([str(CASES / "garbled.spice"), "--cell", "cc_pair"], {}, "cannot read"),
        ([str(CASES / "planted.spice"), "--cell", "centroid_absent"], {}, "not in"),
        ([str(CASES / "planted.spice")], {}, "no cell listed"),
        ([str(CASES / "planted.spice"), "--config", "absent.toml"], {}, "configuration absent.toml missing"),
    ],
    ids=["no netlist", "missing netlist", "garbled", "missing cell", "no cell", "missing config"],
)
def test_bench_exits_non_zero(args, environment, message):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    env.update(environment)
    result = run_bench(*args, env=env)
    assert result.returncode != 0
    assert message in result.stderr
    assert figures(result.stdout) == []


# Figure on an extracted layout against the kit's Metal3 capacitance
def extract(folder, canvas):
    """Write the cell and extract it with signoff in its own folder."""
    schematic = ROOT / "build" / "netlist" / "cc_pair.spice"
    assert schematic.is_file(), f"{schematic} missing: run make netlists"
    assert shutil.which("signoff"), "signoff is not on the PATH"
    folder.mkdir()
    canvas.layout.write(str(folder / "cc_pair.gds"))
    (folder / "pair.toml").write_text(
        'kind = "analog"\nkit = "ihp-sg13g2"\n\n[library]\ncells = ["cc_pair"]\n'
        f'layout = "cc_pair.gds"\nschematic = "{schematic}"\n'
    )
    run = subprocess.run(["signoff", "extract", "pair.toml", "cc_pair"], cwd=folder, capture_output=True, text=True)
    print(run.stdout + run.stderr)
    assert run.returncode == 0
    return balance.balance(folder / "build" / "extracted" / "cc_pair.spice", ["cc_pair"])[0]


def test_planted_plate_against_kit_capacitance(tmp_path):
    clean = extract(tmp_path / "clean", cells.cc_pair_cell(new_layout()))

    # Plant a Metal3 plate on A above the cell, over bare substrate
    side = 40000
    canvas = cells.cc_pair_cell(new_layout())
    pin = canvas.ports["A"][0][1]
    x = pin.center().x
    metal3 = canvas.cell.shapes(canvas.layer_index("Metal3"))
    trunk_top = max(shape.bbox().top for shape in metal3.each() if shape.bbox().contains(pin.center()))
    base = canvas.cell.bbox().top + 2000
    wire(canvas, "Metal3", x, trunk_top - pad_half("Metal3"), x, base)
    canvas.box("Metal3", x - side // 2, base, x + side // 2, base + side)
    planted = extract(tmp_path / "planted", canvas)

    # Compare with area and fringe capacitance of the plate
    plate_um = side / 1000
    hand = (METAL3_AREA * plate_um**2 + METAL3_PERIMETER * 4 * plate_um) * 1e-18
    added = planted.first.wiring - clean.first.wiring
    hand_pct = 100 * (clean.first.wiring + hand - clean.second.wiring) / clean.second.wiring
    print(f"clean: {clean.describe()}, {clean.cap_pct:.3f} %")
    print(f"planted: {planted.describe()}, {planted.cap_pct:.3f} %")
    print(f"plate adds {added * 1e15:.3f} fF to A, hand {hand * 1e15:.3f} fF; "
          f"cap_pct {planted.cap_pct:.2f} %, hand {hand_pct:.2f} %")
    assert planted.first.wiring > planted.second.wiring
    assert added == pytest.approx(hand, rel=0.1)
    assert planted.second.wiring == pytest.approx(clean.second.wiring, rel=0.02)
    assert planted.cap_pct == pytest.approx(hand_pct, rel=0.1)
