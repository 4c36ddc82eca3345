# Comparator and selector layout tests
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from scirect import paths, schematic, spice
from scirect.build import new_layout
from scirect.checks import dummies
from scirect.layout import comparator, inspect
from scirect.layout.comparator import Group, Strip, Terminal, matched
from scirect.layout.draw import Canvas
from scirect.layout.mos import LayoutError

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "scripts" / "netlist.sh"
PATCH = ROOT / "tests" / "faults" / "no_hysteresis.patch"


@pytest.fixture(scope="session")
def xschem():
    path = shutil.which("xschem")
    if path is None:
        pytest.fail("xschem is not on PATH; the netlist tests need it")
    return path


def netlist(schematic_path, out_dir):
    result = subprocess.run(["bash", str(NETLIST), str(schematic_path), str(out_dir)], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return out_dir / f"{schematic_path.stem}.spice"


def plain(net):
    net = net.lower().removeprefix("xdut.")
    return "gnd" if net == "0" else net


def strips():
    """Every strip of the comparator with the body net of its group."""
    for tier in comparator.comparator_tiers():
        for group in tier:
            for band in group.bands:
                for strip in band:
                    yield strip, group.net


def drawn_fingers():
    """Fingers of the generator by model, gate, body, source and drain, and L in um."""
    counts = Counter()
    for strip, body in strips():
        for left, gate, right in strip.fingers:
            pair = tuple(sorted((plain(left), plain(right))))
            counts[(strip.device, plain(gate), plain(body), pair, round(strip.l, 4))] += 1
    return counts


# Compare the generator with the schematic
def test_layout_draws_every_finger_of_the_schematic(xschem, tmp_path):
    path = netlist(ROOT / "xschem" / "comparator.sch", tmp_path)
    counts = Counter()
    for leaf in spice.kit_devices(path.read_text(), "comparator"):
        drain, gate, source, body = (plain(net) for net in leaf.nets)
        length = round(spice.number(leaf.params["l"]) * 1e6, 4)
        counts[(leaf.model, gate, body, tuple(sorted((drain, source))), length)] += int(leaf.params["ng"])
    drawn = drawn_fingers()
    print(f"schematic {sum(counts.values())} fingers in {len(counts)} keys, layout {sum(drawn.values())} fingers")
    assert drawn == counts


def test_comparator_ports_and_gates(tmp_path):
    canvas = comparator.comparator_cell(new_layout())
    path = tmp_path / "comparator.gds"
    canvas.layout.write(str(path))
    summary = inspect.gates(path)
    box = canvas.cell.bbox()
    print(f"comparator {box.width() / 1000} x {box.height() / 1000} um, {summary.count} gates, "
          f"ports {sorted(canvas.ports)}")
    assert sorted(canvas.ports) == sorted(comparator.PORTS)
    assert summary.count == sum(drawn_fingers().values())
    assert sorted({round(value, 4) for value in summary.lengths}) == [0.35, 0.45, 1.0, 3.0, 80.0]


def test_selector_labels_every_port_in_its_top_cell(tmp_path):
    canvas = comparator.selector_cell(new_layout())
    path = tmp_path / "selector.gds"
    canvas.layout.write(str(path))
    layout, top = inspect.read_cell(path, "selector")
    children = sorted(layout.cell(instance.cell_index).name for instance in top.each_inst())
    found = set()
    for index in layout.layer_indexes():
        found |= {shape.text.string for shape in top.shapes(index).each() if shape.is_text()}
    print(f"selector places {children}, labels {sorted(found)}")
    assert children == ["comparator", "path_ref"]
    assert found == set(comparator.SELECTOR_PORTS)


# Dummies of every matched row, as the own dummy check reads them
def labelled_strip(tmp_path, strip):
    canvas = Canvas(new_layout(), "row")
    island = comparator.draw_strip(canvas, strip)
    for terminal in island.terminals:
        inward = 50 if terminal.side == "below" else -50
        canvas.label("Metal1.text", terminal.net, terminal.x, terminal.y + inward)
    path = tmp_path / "row.gds"
    canvas.layout.write(str(path))
    return path


MATCHED_ROWS = [(strip, body) for strip, body in strips() if (strip.w, strip.l) in (comparator.MATCHED, comparator.LV_PAIR)]
OFF_BODY = pytest.mark.xfail(strict=True, reason="the row ends on a net other than the body (the drain of a "
                                                 "single finger, or MN7's source h), so the dummy there has its "
                                                 "diffusion on that net, which the dummy check refuses")


@pytest.mark.parametrize("strip, body", [
    pytest.param(strip, body, marks=[] if {strip.columns[0], strip.columns[-1]} == {body} else [OFF_BODY])
    for strip, body in MATCHED_ROWS
], ids=[f"{body}-{'-'.join(strip.gates[1:-1])}" for strip, body in MATCHED_ROWS])
def test_matched_row_passes_the_dummy_check(tmp_path, strip, body):
    outcome = dummies.check_cell(labelled_strip(tmp_path, strip), "row", port=body)
    print(outcome.line())
    assert outcome.status == "PASS"


def test_every_matched_row_ends_in_dummies_gated_by_the_body():
    for strip, body in MATCHED_ROWS:
        first, last = strip.fingers[0], strip.fingers[-1]
        print(f"{strip.device} row on {body}: dummies {first} and {last}")
        assert first[1] == body and last[1] == body
        assert first[0] == first[2] and last[0] == last[2]
    assert len(MATCHED_ROWS) == 10


# Refuse what cannot be drawn
def test_strip_refuses_fingers_that_do_not_share_a_column():
    with pytest.raises(LayoutError, match="found b beside c"):
        Strip("sg13_hv_nmos", 0.3, 1.0, [("a", "g", "b"), ("c", "g", "d")])
    with pytest.raises(LayoutError, match="at least one finger"):
        Strip("sg13_hv_nmos", 0.3, 1.0, [])


def test_dummies_take_the_net_of_the_column_beside_them():
    strip = matched("sg13_hv_nmos", (0.3, 2.0), [("D", "G", "S")], "B")
    print(f"fingers {strip.fingers}")
    assert strip.fingers == [("D", "B", "D"), ("D", "G", "S"), ("S", "B", "S")]
    assert strip.columns == ["D", "D", "S", "S"]


@pytest.mark.parametrize("below, above, order", [
    (["x", "s"], ["s", "y"], ["x", "s", "y"]),
    (["s", "y"], ["x", "s"], ["y", "s", "x"]),
])
def test_channel_keeps_shared_tracks_between_the_others(below, above, order):
    print(f"below {below}, above {above}: {comparator.channel_order(below, above)}")
    assert comparator.channel_order(below, above) == order


def test_gate_stub_moves_off_a_column_stub():
    levels = {"a": 1000, "b": 1500}
    column = Terminal("a", 5000, 3000, "below", 5000, 5000)
    gate = Terminal("b", 5000, 0, "above", 4000, 9000)
    placed = comparator.place_stubs(0, levels, [gate], [column])
    x = dict((terminal.net, span[0]) for terminal, span in placed)
    print(f"column stub at {x['a']}, gate stub moved to {x['b']}")
    assert x["a"] == 5000 and abs(x["b"] - 5000) >= 400
    with pytest.raises(LayoutError, match="no room for the gate stub of b"):
        comparator.place_stubs(0, levels, [Terminal("b", 5000, 0, "above", 5000, 5000)], [column])


@pytest.mark.parametrize("group, message", [
    (Group("moat", "sg13_hv_nmos", "GND", []), "substrate, well or isolated"),
    (Group("substrate", "sg13_hv_pmos", "GND", []), "holds nMOS"),
    (Group("well", "sg13_lv_nmos", "VDD", []), "holds pMOS"),
    (Group("isolated", "sg13_hv_nmos", "PW", [], ring_net="NR"), "lv nMOS only"),
])
def test_ring_refuses_the_wrong_device(group, message):
    with pytest.raises(LayoutError, match=message):
        comparator.ring_margin(group)


def test_bus_refuses_a_port_that_no_device_reaches():
    canvas = comparator.scratch_canvas()
    tier = comparator.Tier(db.Box(0, 0, 1000, 1000), [comparator.Track("VO", 500, 800)])
    with pytest.raises(LayoutError, match="no device reaches the ports VOUT, GND"):
        comparator.draw_bus(canvas, [tier], ("VOUT", "VO", "GND"))


# Schematics of the selector
def test_path_symbol_pins_in_port_order():
    text = schematic.path_symbol(paths.path("path_ref"))
    pins = [line.split("name=")[1].split()[0] for line in text.splitlines() if line.startswith("B 5")]
    print(f"path_ref.sym pins {pins}")
    assert pins == ["VINP", "VINN", "OUT", "GND"]


def test_selector_netlist_holds_its_cells(xschem, tmp_path):
    for name, text in schematic.path_texts(paths.path("path_ref")):
        (tmp_path / name).write_text(text)
    for name in ("selector.sch", "comparator.sch", "comparator.sym"):
        shutil.copy(ROOT / "xschem" / name, tmp_path / name)
    text = netlist(tmp_path / "selector.sch", tmp_path / "spice").read_text()
    definitions, _ = spice.read_definitions(text)
    print(f"selector netlist defines {sorted(definitions)}, ports {definitions['selector'].ports}")
    assert {"selector", "comparator", "path_ref", "path_ref_stage"} <= set(definitions)
    assert definitions["selector"].ports == [port.lower() for port in comparator.SELECTOR_PORTS]


# Fault patch
def test_no_hysteresis_patch_applies():
    text = PATCH.read_text()
    touched = sorted({line.split()[1] for line in text.splitlines() if line.startswith("+++ ")})
    print(f"{PATCH.name}: touches {touched}")
    assert "deliberate test bug" in text.splitlines()[0].lower()
    assert touched == ["b/scirect/layout/comparator.py", "b/xschem/comparator.sch"]
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(PATCH)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
