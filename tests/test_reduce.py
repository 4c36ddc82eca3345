# Finger merging tests
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from scirect import kit, reduce, spice
from scirect.spice import NetlistError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "reduce"
FIXTURES = ROOT / "tests" / "fixtures" / "reduce"


def merged_devices(text, cell, nets=None):
    """Kit MOS lines of the reduced netlist as the shared reader sees them, by instance name."""
    devices = spice.mos_devices(text, cell, "xdut", nets)
    return {device.name.removeprefix("xdut."): device for device in devices}


def value(device, key):
    return spice.number(device.params[key])


def count(device):
    return int(device.params.get("m", "1"))


def junctions(device):
    """Diffusion area and perimeter on each of the drain and source nets, over all m fingers."""
    sides = {}
    for terminal, area, perimeter in (("d", "ad", "pd"), ("s", "as", "ps")):
        net = device.terminals[terminal]
        before = sides.get(net, (0.0, 0.0))
        sides[net] = (before[0] + count(device) * value(device, area),
                      before[1] + count(device) * value(device, perimeter))
    return sides


def reduce_case(name):
    text = (CASES / name).read_text()
    return text, reduce.reduce_text(text, name)


# Hand case
def test_hand_case_sums_fingers_in_both_orientations():
    _, result = reduce_case("hand.spice")
    print(result.text)
    print(f"{result.before} instances before, {result.after} after")
    assert (result.before, result.after) == (3, 1)
    device = merged_devices(result.text, "hand")["x1"]

    # X1 and X3 as written, X2 with its drain and source values exchanged
    assert device.terminals == {"d": "d", "g": "g", "s": "s", "b": "b"}
    assert int(device.params["m"]) == 3
    assert "ng" not in device.params
    assert value(device, "w") == pytest.approx(1e-6, rel=1e-12, abs=0)
    assert value(device, "ad") == pytest.approx((0.1 + 0.8 + 0.016) / 3 * 1e-12, rel=1e-11, abs=0)
    assert value(device, "as") == pytest.approx((0.2 + 0.4 + 0.032) / 3 * 1e-12, rel=1e-11, abs=0)
    assert value(device, "pd") == pytest.approx((1.5 + 1.8 + 1.216) / 3 * 1e-6, rel=1e-11, abs=0)
    assert value(device, "ps") == pytest.approx((1.6 + 1.4 + 1.232) / 3 * 1e-6, rel=1e-11, abs=0)
    assert spice.number(device.params["l"]) == pytest.approx(0.5e-6, rel=1e-12, abs=0)
    assert device.params["pre_layout"] == "0"


def test_reversed_first_finger_gives_the_same_totals_per_net():
    text, forward = reduce_case("hand.spice")
    lines = text.splitlines(keepends=True)

    # Put X2, drawn the other way round, first
    order = [lines[0], lines[1], lines[3], lines[2], *lines[4:]]
    backward = reduce.reduce_text("".join(order), "reordered")
    print(backward.text)
    first = merged_devices(forward.text, "hand")["x1"]
    second = merged_devices(backward.text, "hand")["x2"]
    assert second.terminals["d"] == "s"
    for net in ("d", "s"):
        print(f"{net}: {junctions(first)[net]} and {junctions(second)[net]}")
        assert junctions(second)[net] == pytest.approx(junctions(first)[net], rel=1e-12, abs=0)


def test_merged_numbers_are_printed_exactly():
    _, result = reduce_case("hand.spice")
    line = next(line for line in result.text.splitlines() if line.startswith("X1 "))
    print(line)
    assert line == ("X1 D G S B sg13_lv_nmos ad=3.05333333333e-13 pd=1.50533333333e-06 as=2.10666666667e-13 "
                    "ps=1.41066666667e-06 w=1u l=0.5u pre_layout=0 m=3")


def test_other_lines_pass_unchanged():
    text, result = reduce_case("hand.spice")
    kept = [line for line in text.splitlines(keepends=True) if not line.startswith(("X1 ", "X2 ", "X3 ", "+ "))]
    out = [line for line in result.text.splitlines(keepends=True) if not line.startswith("X1 ")]
    for line in out:
        print(repr(line))
    assert out == kept


def test_crlf_endings_are_kept():
    text = (CASES / "hand.spice").read_text().replace("\n", "\r\n")
    result = reduce.reduce_text(text, "crlf")
    print(repr(result.text))
    assert result.text.count("\r\n") == result.text.count("\n") == len(text.splitlines()) - 3
    assert "Cw1 D  GND   2.25e-16\r\n" in result.text


def test_reduced_netlist_reduces_to_itself():
    _, result = reduce_case("apart.spice")
    again = reduce.reduce_text(result.text, "again")
    print(again.text)
    assert again.text == result.text
    assert (again.before, again.after) == (7, 7)


# Fingers that must stay apart
def test_fingers_differing_in_one_thing_stay_apart():
    _, result = reduce_case("apart.spice")
    print(result.text)
    devices = merged_devices(result.text, "apart")
    assert (result.before, result.after) == (8, 7)
    assert sorted(devices) == ["x1", "x2", "x3", "x4", "x5", "x7", "x8"]
    for name in ("x2", "x3", "x4", "x5", "x7", "x8"):
        print(f"{name} alone: {devices[name].params}")
        assert "m" not in devices[name].params

    # X6 is written in nanometres and drawn the other way round
    merged = devices["x1"]
    assert int(merged.params["m"]) == 2
    assert value(merged, "w") == pytest.approx(1e-6, rel=1e-12, abs=0)
    assert value(merged, "ad") == pytest.approx(0.38e-12 / 2, rel=1e-12, abs=0)
    assert value(merged, "as") == pytest.approx(0.53e-12 / 2, rel=1e-12, abs=0)
    assert value(merged, "pd") == pytest.approx(2.76e-6 / 2, rel=1e-12, abs=0)
    assert value(merged, "ps") == pytest.approx(4.06e-6 / 2, rel=1e-12, abs=0)


FIRST = "ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.5u pre_layout=0"


def reduce_pair(second):
    """X1 as FIRST and X2, drawn the other way round, with FIRST's parameters changed by `second`."""
    words = dict(word.split("=") for word in FIRST.split())
    words.update(word.split("=") for word in second.split())
    params = " ".join(f"{key}={item}" for key, item in words.items())
    text = (".subckt two D S G B\n"
            f"X1 D G S B sg13_lv_nmos {FIRST}\n"
            f"X2 S G D B sg13_lv_nmos {params}\n"
            ".ends two\n")
    result = reduce.reduce_text(text, "two")
    print(f"{second}: {result.after} instances")
    return result


@pytest.mark.parametrize("second, merged", [
    ("w=1u m=2", True),
    ("w=1.001u m=2", False),
    ("w=1u l=0.501u", False),
    ("w=1u pre_layout=1", False),
])
def test_finger_width_and_parameters_decide(second, merged):
    result = reduce_pair(second)
    assert result.after == (1 if merged else 2)
    if merged:
        assert "m=3" in result.text


def test_fingers_whose_diffusion_the_model_computes_merge_apart():
    _, result = reduce_case("computed.spice")
    print(result.text)
    devices = merged_devices(result.text, "drain")
    assert (result.before, result.after) == (3, 2)
    assert "m" not in devices["x1"].params
    computed = devices["x2"]
    assert count(computed) == 2
    assert all(value(computed, key) == 0 for key in ("ad", "as", "pd", "ps"))


@pytest.mark.parametrize("diffusion, merged", [
    ("ps=1.11u", True),
    ("ps=1.09u", False),
    ("ps=0", False),
    ("ad=0.0011p", True),
    ("ad=0.0009p", False),
    ("ad=0", False),
])
def test_small_area_or_clamped_perimeter_merges_apart(diffusion, merged):
    assert reduce_pair(diffusion).after == (1 if merged else 2)


def test_fingers_of_different_subcircuits_stay_apart():
    line = "X1 D G S B sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.5u\n"
    text = f".subckt one D S G B\n{line}.ends\n.subckt two D S G B\n{line}.ends\n"
    result = reduce.reduce_text(text, "scopes")
    print(f"two subcircuits: {result.before} instances before, {result.after} after")
    assert (result.before, result.after) == (2, 2)
    assert result.text == text


# Inputs that must fail
GOOD = "X1 D G S B sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.5u\n"


@pytest.mark.parametrize("line, message", [
    ("X2 D G S sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.5u", r"two:3: sg13_lv_nmos X2 needs 4 nets"),
    ("X2 D G S B sg13_lv_nmos ad=0.2q pd=1.4u as=0.2p ps=1.4u w=1u l=0.5u", r"two:3: ad=0.2q of X2 is not a number"),
    ("X2 D G S B sg13_lv_nmos ad= pd=1.4u as=0.2p ps=1.4u w=1u l=0.5u", r"two:3: unreadable parameter 'ad='"),
    ("X2 D G S B sg13_lv_nmos pd=1.4u as=0.2p ps=1.4u w=1u l=0.5u", r"two:3: sg13_lv_nmos X2 has no ad"),
    ("X2 D G S B sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=0 l=0.5u", r"two:3: w=0 of X2 must be positive"),
    ("X2 D G S B sg13_lv_nmos ad=-1p pd=1.4u as=0.2p ps=1.4u w=1u l=0.5u", r"two:3: ad=-1p of X2 must be at least"),
    ("X2 D G S B sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.5u ng=1.5", r"two:3: ng=1.5 of X2 is not"),
    ("X2 D G S B sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.5u m=1.5", r"two:3: m=1.5 of X2 is not"),
    ("X2 D G S B sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.5u ng=2", r"two:3: X2 has ng=2; only single"),
    ("X2", r"two:3: device line 'X2' needs nets and a model"),
    ("M2 D G S B sg13_lv_nmos w=1u l=0.5u", r"two:3: M2 is a MOS primitive"),
    ("X2 D G S B sg13_lv_nfet ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.5u",
     r"two:3: X2 names sg13_lv_nfet, which is neither a kit device nor a subcircuit"),
    ("X2 D G S B nokit_nmos w=1u l=0.5u", r"two:3: X2 names nokit_nmos"),
])
def test_garbled_or_unknown_device_line_fails(line, message):
    text = f".subckt two D S G B\n{GOOD}{line}\n.ends two\n"
    print(f"{line!r} must fail with {message!r}")
    with pytest.raises(NetlistError, match=message):
        reduce.reduce_text(text, "two")


@pytest.mark.parametrize("text, message", [
    ("", r"empty: no \.subckt"),
    ("* title only\n", r"empty: no \.subckt"),
    (GOOD, r"empty: no \.subckt"),
    (".subckt none A B\n.ends none\n", r"empty: no device line"),
    (".subckt none A B\nCw0 A B 1f\nR0 A B 1k\n.ends none\n", r"empty: no device line"),
    (f".subckt open D S G B\n{GOOD}", r"empty: subcircuit open has no \.ends"),
    (f".subckt a D\n.subckt b D\n{GOOD}.ends\n.ends\n", r"empty:2: \.subckt inside \.subckt a"),
    (f"{GOOD}.ends\n", r"empty:2: \.ends without \.subckt"),
    ("+ w=1u\n.subckt a D\n.ends\n", r"empty:1: continuation with no line before it"),
])
def test_empty_or_broken_netlist_fails(text, message):
    print(f"{text!r} must fail with {message!r}")
    with pytest.raises(NetlistError, match=message):
        reduce.reduce_text(text, "empty")


def test_kit_devices_and_own_subcircuits_pass():
    text = (".subckt leaf A B\nXC1 A B cap_cmim w=5u l=5u\n.ends leaf\n"
            ".subckt top A B\nX1 A B leaf\nXR1 A B rppd w=0.5u l=2u\n.ends top\n")
    result = reduce.reduce_text(text, "leaves")
    print(f"kit leaves and own subcircuits: {result.before} MOS instances")
    assert result.text == text
    assert (result.before, result.after) == (0, 0)


# Extracted stage pair
def row_totals(fingers, width=1.0):
    """Diffusion of one row of an even number of fingers, in um2 and um, counted from the drawing.

    The row has fingers + 1 diffusion columns, sources at both ends. An inner column is 0.38 um wide
    (two contact-to-gate spaces of 0.11 um around a 0.16 um contact) and is shared by two fingers; an
    end column is 0.34 um wide (0.07 + 0.16 + 0.11) and belongs to one. Each column counts its whole
    outline as perimeter.
    """
    inner, end = 0.38, 0.34
    source_inner = fingers // 2 - 1
    drain_inner = fingers // 2
    source = (2 * end * width + source_inner * inner * width,
              2 * 2 * (end + width) + source_inner * 2 * (inner + width))
    drain = (drain_inner * inner * width, drain_inner * 2 * (inner + width))
    return source, drain


def test_extracted_stage_pair_reduces_to_four_devices():
    text = (FIXTURES / "cc_pair.spice").read_text()
    result = reduce.reduce_text(text, "cc_pair.spice")
    print(result.text)
    print(f"{result.before} instances before, {result.after} after")
    assert (result.before, result.after) == (60, 4)

    # Name each merged device by its model and gate
    devices = merged_devices(result.text, "cc_pair", ["in", "out", "a", "b", "gnd"])
    named = {}
    for device in devices.values():
        named[(device.model, device.terminals["g"])] = device
    expected = {
        ("sg13_lv_pmos", "b"): ("a", "out", 20),
        ("sg13_lv_pmos", "a"): ("b", "out", 20),
        ("sg13_lv_nmos", "b"): ("a", "in", 10),
        ("sg13_lv_nmos", "a"): ("b", "in", 10),
    }
    assert sorted(named) == sorted(expected)
    for key, (drain, source, fingers) in expected.items():
        device = named[key]
        source_sum, drain_sum = row_totals(fingers)
        sides = junctions(device)
        print(f"{key}: m {device.params['m']}, W {device.params['w']}, {sides}, "
              f"hand: {source} {source_sum}, {drain} {drain_sum}")
        assert device.terminals["b"] == source
        assert count(device) == fingers
        assert value(device, "w") == pytest.approx(1e-6, rel=1e-12, abs=0)
        assert sides[source] == pytest.approx((source_sum[0] * 1e-12, source_sum[1] * 1e-6), rel=1e-9, abs=0)
        assert sides[drain] == pytest.approx((drain_sum[0] * 1e-12, drain_sum[1] * 1e-6), rel=1e-9, abs=0)

    # Keep every line that is not a finger
    kept = [line for line in text.splitlines(keepends=True) if " sg13_lv_" not in line]
    assert [line for line in result.text.splitlines(keepends=True) if " sg13_lv_" not in line] == kept


def test_hand_count_of_a_row():
    source, drain = row_totals(20)
    print(f"20 fingers: source {source}, drain {drain}")
    assert source == pytest.approx((4.10, 30.2))
    assert drain == pytest.approx((3.80, 27.6))
    source, drain = row_totals(10)
    print(f"10 fingers: source {source}, drain {drain}")
    assert source == pytest.approx((2.20, 16.4))
    assert drain == pytest.approx((1.90, 13.8))


# Merged against full in ngspice
CAPACITANCE_DECK = """\
* drain capacitances of the {name} netlist
.lib cornerMOSlv.lib mos_tt
.include {netlist}
Xdut d s g b drain
Vd d 0 dc 0.6 ac 1
Vs s 0 0
Vg g 0 0
Vb b 0 0
.control
set num_threads=1
ac lin 1 100meg 100meg
let cd = imag(-i(vd)) / (2 * pi * 100e6)
let cg = imag(i(vg)) / (2 * pi * 100e6)
let cb = imag(i(vb)) / (2 * pi * 100e6)
print cd cg cb
.endc
.end
"""


def drain_capacitances(ngspice, folder, name, text):
    """Total, drain-gate and drain-body capacitance of the drain case at 100 MHz, in F."""
    folder.mkdir()
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    (folder / "drain.spice").write_text(text)
    deck = folder / "deck.sp"
    deck.write_text(CAPACITANCE_DECK.format(name=name, netlist=folder / "drain.spice"))
    run = ngspice(deck)
    values = dict(re.findall(r"^(c[dgb]) = (\S+)$", run.stdout, re.MULTILINE))
    assert sorted(values) == ["cb", "cd", "cg"], run.stdout + run.stderr
    print(f"{name}: " + ", ".join(f"{key} {float(item) * 1e15:.4f} fF" for key, item in sorted(values.items())))
    return {key: float(item) for key, item in values.items()}


@pytest.fixture
def drain_runs(ngspice, tmp_path):
    full = (CASES / "drain.spice").read_text()
    merged = reduce.reduce_text(full, "drain.spice").text

    # Sum the reversed finger as written, the mistake the swap prevents
    unswapped = merged.replace("ad=1.2e-12 pd=4.4e-06 as=1e-13 ps=1.2e-06",
                               "ad=8.33333333333e-13 pd=3.33333333333e-06 as=4.66666666667e-13 ps=2.26666666667e-06")
    assert unswapped != merged

    # Merge into ng fingers, as the kit's PCell netlists do, with the totals in one instance
    fingers = merged.replace("ad=1.2e-12 pd=4.4e-06 as=1e-13 ps=1.2e-06 w=1u l=0.5u pre_layout=0 m=3",
                             "ad=3.6e-12 pd=1.32e-05 as=3e-13 ps=3.6e-06 w=3u l=0.5u pre_layout=0 ng=3")
    assert fingers != merged
    cases = (("full", full), ("merged", merged), ("unswapped", unswapped), ("ng", fingers))
    return {name: drain_capacitances(ngspice, tmp_path / name, name, text) for name, text in cases}


@pytest.mark.ngspice
def test_merged_junctions_match_the_full_netlist(drain_runs):
    full, merged, unswapped = drain_runs["full"], drain_runs["merged"], drain_runs["unswapped"]
    assert merged["cb"] == pytest.approx(full["cb"], rel=1e-6, abs=0)
    assert abs(unswapped["cb"] / full["cb"] - 1) > 0.1


@pytest.mark.ngspice
def test_merged_gate_capacitance_matches_the_full_netlist(drain_runs):
    full, merged = drain_runs["full"], drain_runs["merged"]
    print(f"drain-gate capacitance lost by merging: {(full['cg'] - merged['cg']) * 1e15:.6f} fF")
    assert merged["cg"] == pytest.approx(full["cg"], rel=1e-6, abs=0)
    assert merged["cd"] == pytest.approx(full["cd"], rel=1e-6, abs=0)


@pytest.mark.ngspice
def test_ng_merge_loses_the_fringe_of_the_other_fingers(drain_runs):
    # The lv nMOS card sets cfrw = 2e-16 / ng, about 0.2 fF per um of finger edge, so three fingers
    # merged into ng = 3 lose the fringe of two
    lost = drain_runs["full"]["cg"] - drain_runs["ng"]["cg"]
    print(f"ng form lost {lost * 1e15:.4f} fF, hand figure 0.4 fF")
    assert lost == pytest.approx(2 * 0.2e-15, rel=0.05, abs=0)
    assert drain_runs["ng"]["cb"] == pytest.approx(drain_runs["full"]["cb"], rel=1e-6, abs=0)


@pytest.mark.ngspice
@pytest.mark.parametrize("case", ["computed.spice", "short.spice"])
def test_fingers_merged_apart_match_the_full_netlist(ngspice, tmp_path, case):
    full = (CASES / case).read_text()
    merged = reduce.reduce_text(full, case)
    assert (merged.before, merged.after) == (3, 2)
    results = {name: drain_capacitances(ngspice, tmp_path / name, name, text)
               for name, text in (("full", full), ("merged", merged.text))}
    for key in ("cd", "cg", "cb"):
        assert results["merged"][key] == pytest.approx(results["full"][key], rel=1e-6, abs=0)


# Command line
def run_command(*args):
    result = subprocess.run([sys.executable, "-m", "scirect.reduce", *map(str, args)], capture_output=True,
                            text=True, cwd=ROOT)
    print(result.stdout + result.stderr)
    return result


def test_command_prints_counts(tmp_path):
    target = tmp_path / "reduced" / "cc_pair.spice"
    result = run_command(FIXTURES / "cc_pair.spice", target)
    assert result.returncode == 0
    assert "60 MOS instances before, 4 after" in result.stdout
    assert target.read_text().count("sg13_lv_") == 4


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    (".subckt two D S G B\nX1 D G S sg13_lv_nmos w=1u l=0.5u\n.ends\n", ":2: sg13_lv_nmos X1 needs 4 nets"),
    ("", "no .subckt"),
])
def test_command_fails_on_bad_input(tmp_path, text, message):
    source = tmp_path / "in.spice"
    if text is not None:
        source.write_text(text)
    result = run_command(source, tmp_path / "out.spice")
    assert result.returncode == 2
    assert message in result.stderr
    assert not (tmp_path / "out.spice").exists()
