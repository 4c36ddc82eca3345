# Comparator and selector layout tests
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from scirect import kit, paths, schematic, spice
from scirect.build import new_layout
from scirect.checks import Outcome, dummies
from scirect.layout import comparator, inspect
from scirect.layout.comparator import Group, Strip, Terminal, matched
from scirect.layout.draw import Canvas, GRID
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
        for (left, gate, right), length in zip(strip.fingers, strip.lengths):
            pair = tuple(sorted((plain(left), plain(right))))
            counts[(strip.device, plain(gate), plain(body), pair, round(length, 4))] += 1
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
        inward = {"below": 50, "above": -50}.get(terminal.side, 0)
        canvas.label("Metal1.text", terminal.net, terminal.x, terminal.y + inward)
    path = tmp_path / "row.gds"
    canvas.layout.write(str(path))
    return path


MATCHED_ROWS = [(strip, body) for strip, body in strips() if (strip.w, strip.l) in (comparator.MATCHED, comparator.LV_PAIR)]
ROW_IDS = [f"{body}-{'-'.join(strip.gates[1:-1])}" for strip, body in MATCHED_ROWS]
OWN_ISLAND = pytest.mark.xfail(strict=True, reason="the row ends on a drain (or on MN7's source h), so the dummy "
                                                   "there stands on its own island; the dummy check reads every "
                                                   "diffusion island as a row and wants a gate on the body at each "
                                                   "end of it, which the matched island lacks")


@pytest.mark.parametrize("strip, body", [
    pytest.param(strip, body, marks=[OWN_ISLAND] if strip.breaks else []) for strip, body in MATCHED_ROWS
], ids=ROW_IDS)
def test_matched_row_passes_the_dummy_check(tmp_path, strip, body):
    outcome = dummies.check_cell(labelled_strip(tmp_path, strip), "row", port=body)
    print(outcome.line())
    assert outcome.status == "PASS"


@pytest.mark.parametrize("strip, body", MATCHED_ROWS, ids=ROW_IDS)
def test_matched_row_dummies_have_their_diffusion_on_the_body(tmp_path, strip, body):
    layout, top = inspect.read_cell(labelled_strip(tmp_path, strip), "row")
    extractor, layers = dummies.connectivity(layout, top)
    outcome = Outcome("dummies", "row")
    dummies.check_diffusion(outcome, dummies.Probe(extractor, layers), body, dummies.rows_of(layout, top))
    print(outcome.line())
    assert outcome.status == "PASS"


def test_every_matched_row_ends_in_short_dummies_on_the_body():
    for strip, body in MATCHED_ROWS:
        first, last = strip.fingers[0], strip.fingers[-1]
        ends = (strip.lengths[0], strip.lengths[-1])
        print(f"{strip.device} row on {body}: dummies {first} and {last}, L {ends} um, breaks {strip.breaks}")
        assert first == (body, body, body) and last == (body, body, body)
        assert all(length <= comparator.DUMMY_L for length in ends)
    assert len(MATCHED_ROWS) == 10


@pytest.mark.parametrize("fingers, breaks, columns", [
    ([("B", "G", "D"), ("D", "G", "B")], (), ["B", "B", "D", "B", "B"]),
    ([("B", "G", "D")], (2,), ["B", "B", "D", "B", "B"]),
    ([("D", "G", "B")], (1,), ["B", "B", "D", "B", "B"]),
    ([("D", "G", "S")], (1, 2), ["B", "B", "D", "S", "B", "B"]),
])
def test_dummy_shares_only_a_column_on_the_body(fingers, breaks, columns):
    strip = matched("sg13_hv_nmos", (0.3, 2.0), fingers, "B", 1.0)
    print(f"{fingers}: breaks {strip.breaks}, columns {strip.columns}, lengths {strip.lengths}")
    assert strip.breaks == breaks
    assert strip.columns == columns
    assert strip.lengths == [1.0, *[2.0] * len(fingers), 1.0]


def test_every_band_centres_its_matched_fingers_on_the_group_axis():
    for number, tier in enumerate(comparator.draw_tiers(comparator.scratch_canvas(), comparator.comparator_tiers())):
        for group in tier.groups:
            centres = []
            for row in group:
                cores = [island.core for island in row if island.core is not None]
                if cores:
                    centres.append((min(low for low, _ in cores) + max(high for _, high in cores)) // 2)
            print(f"tier {number}: centres {centres} nm")
            assert not centres or max(centres) - min(centres) <= GRID


def test_anchor_spans_the_centred_fingers_of_a_band_in_either_order():
    left = comparator.measure(matched("sg13_hv_nmos", (0.3, 2.0), [("B", "G", "D")], "B", 1.0))
    right = left.moved(10000, 0)
    clamp = comparator.measure(Strip("sg13_hv_nmos", 0.3, 1.0, [("B", "G", "D")])).moved(20000, 0)
    middle = (left.core[0] + right.core[1]) // 2
    print(f"cores {left.core} and {right.core}, anchor {comparator.anchor([left, right, clamp])}")
    assert comparator.anchor([left, right, clamp]) == comparator.anchor([clamp, right, left]) == middle
    assert comparator.anchor([clamp]) == clamp.extent.center().x
    assert comparator.anchor([]) == 0


@pytest.mark.parametrize("first, second, gap", [
    ("substrate", "well", comparator.SUBSTRATE_GAP),
    ("well", "substrate", comparator.SUBSTRATE_GAP),
    ("isolated", "substrate", comparator.SUBSTRATE_GAP),
    ("isolated", "isolated", comparator.BURIED_GAP),
    ("well", "isolated", comparator.RING_GAP),
    ("isolated", "well", comparator.RING_GAP),
])
def test_ring_gap_depends_on_both_kinds_in_either_order(first, second, gap):
    print(f"{first} beside {second}: {comparator.ring_gap(first, second)} nm")
    assert comparator.ring_gap(first, second) == gap


def test_strip_of_two_lengths_draws_every_column_once(tmp_path):
    strip = matched("sg13_hv_nmos", (0.3, 2.0), [("B", "G", "D")], "B", 1.0)
    canvas = Canvas(new_layout(), "row")
    comparator.draw_strip(canvas, strip)
    path = tmp_path / "row.gds"
    canvas.layout.write(str(path))
    layout, top = inspect.read_cell(path, "row")
    shapes = {name: db.Region(top.shapes(layout.find_layer(*kit.layer(name)))) for name in ("Activ", "Cont")}
    summary = inspect.gates(path)
    print(f"{shapes['Activ'].merged().count()} islands, {shapes['Cont'].count()} contacts, "
          f"gate L {sorted(summary.lengths)}")
    assert shapes["Activ"].merged().count() == 2
    assert shapes["Cont"].count() == shapes["Cont"].merged().count()
    assert sorted(round(value, 4) for value in summary.lengths) == [1.0, 1.0, 2.0]


def test_local_net_joins_its_gate_to_its_column(tmp_path):
    strip = Strip("sg13_hv_nmos", 0.3, 1.0, [("A", "A", "c"), ("c", "c", "B")], local=("c",))
    island = comparator.measure(strip)
    sides = {(terminal.net, terminal.side) for terminal in island.terminals}
    print(f"terminals {sorted(sides)}")
    assert ("c", "inside") in sides and not {("c", "above"), ("c", "below")} & sides
    layout, top = inspect.read_cell(labelled_strip(tmp_path, strip), "row")
    extractor, layers = dummies.connectivity(layout, top)
    _, boxes = dummies.rows_of(layout, top)[0]
    gate = dummies.net_names(dummies.Probe(extractor, layers).gate(boxes[1]))
    print(f"second gate on {gate}")
    assert gate == {"c"}


# Refuse what cannot be drawn
def test_strip_refuses_fingers_that_do_not_share_a_column():
    with pytest.raises(LayoutError, match="found b beside c"):
        Strip("sg13_hv_nmos", 0.3, 1.0, [("a", "g", "b"), ("c", "g", "d")])
    with pytest.raises(LayoutError, match="at least one finger"):
        Strip("sg13_hv_nmos", 0.3, 1.0, [])


@pytest.mark.parametrize("lengths, breaks, message", [
    ([1.0], (), "needs as many lengths"),
    (None, (0,), "must fall between two fingers"),
    (None, (2,), "must fall between two fingers"),
])
def test_strip_refuses_lengths_and_breaks_that_do_not_fit(lengths, breaks, message):
    with pytest.raises(LayoutError, match=message):
        Strip("sg13_hv_nmos", 0.3, 1.0, [("a", "g", "b"), ("b", "g", "c")], lengths, breaks)


@pytest.mark.parametrize("fingers, local, message", [
    ([("a", "c", "b")], ("c",), "the gate of finger 0 has no column of c"),
    ([("c", "c", "b"), ("b", "g", "c")], ("c",), "column 2 joins no gate of c"),
    ([("c", "g", "b"), ("b", "c", "c")], ("c",), "column 0 joins no gate of c"),
    ([("a", "g", "b")], ("c",), "local net c gates no finger"),
])
def test_strip_refuses_a_local_net_it_cannot_join(fingers, local, message):
    with pytest.raises(LayoutError, match=message):
        Strip("sg13_hv_nmos", 0.3, 1.0, fingers, local=local)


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
