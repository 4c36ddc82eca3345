# Own layout check tests
import shutil
import subprocess
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from scirect import grid, kit
from scirect.build import build_all, new_layout
from scirect.checks import FAIL, NOTHING, PASS, CheckError, dummies, fingers, guard_ring, region
from scirect.checks.__main__ import main
from scirect.layout import cells, centroid
from scirect.layout.draw import GRID, Canvas
from scirect.layout.mos import draw_mos
from scirect.layout.route import via

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "fingers"


def cut(layout, cell, layer_name, box):
    """Remove a box from one layer of a drawn cell."""
    shapes = cell.shapes(layout.layer(*kit.layer(layer_name)))
    kept = db.Region(shapes) - db.Region(box)
    shapes.clear()
    shapes.insert(kept)


def clear(layout, cell, layer_name):
    cell.shapes(layout.layer(*kit.layer(layer_name))).clear()


def isolated(name="isolated", x0=0):
    """An nMOS in an isolated p-well, with the rings' boxes kept for the cases."""
    layout = new_layout()
    canvas = Canvas(layout, name)
    mos = draw_mos(canvas, "sg13_lv_nmos", 2.0, 0.13, 2, x0=x0)
    iso = cells.isolation(canvas, cells.keepout(mos))
    cells.substrate_ring(canvas, iso)
    return layout, canvas.cell, iso


def middle(box):
    return (box.bottom + box.top) // 2 // GRID * GRID


def nwell_cut(iso, through=True):
    """A cut of one grid step across the left side of the NWell ring, through it or leaving one grid step."""
    y = middle(iso.window)
    inner = iso.window.left if through else iso.window.left - GRID
    return db.Box(iso.nwell.left - 1000, y, inner, y + GRID)


def pplus_cut(iso, through=True):
    ring = iso.pwell_ring
    y = middle(ring.activ_inner)
    inner = ring.activ_inner.left if through else ring.activ_inner.left - GRID
    return db.Box(ring.activ_outer.left - GRID, y, inner, y + GRID)


def write(layout, tmp_path, name):
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


# What the schematics of the drawn cases ask: the isolated nMOS on PW, or every nMOS on the substrate
ISOLATED = guard_ring.Isolation("GND", {"PW": 2})
ON_SUBSTRATE = guard_ring.Isolation("GND", {})


def run_ring(path, needed=ISOLATED):
    outcome = guard_ring.check_layout(path, needed)
    print(outcome.line())
    return outcome


# Guard ring on the built cells
@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    build_all(folder, ROOT / "tests" / "cases" / "mos_grid.csv")
    return folder


@pytest.mark.parametrize("cell, body, gates", [("isolated_pwell", "PW", 2), ("cc_pair", "IN", 20)])
def test_built_isolated_wells_pass(built, cell, body, gates):
    outcome = run_ring(built / f"{cell}.gds", guard_ring.Isolation("GND", {body: gates}))
    assert outcome.status == PASS
    assert f"around {gates} gates" in outcome.line()


def test_built_cells_without_buried_layer_say_so(built):
    for path in sorted(built.glob("*v[np]_*.gds")):
        outcome = run_ring(path, guard_ring.Isolation("B", {}))
        assert outcome.status == NOTHING
        assert "no nBuLay" in outcome.line()


# Guard ring just past and just inside each limit
def test_nwell_gap_of_one_grid_step_fails(tmp_path):
    layout, cell, iso = isolated()
    box = nwell_cut(iso)
    cut(layout, cell, "NWell", box)
    outcome = run_ring(write(layout, tmp_path, "nwell_gap"))
    assert outcome.failed
    assert "isolated: layer NWell ring" in outcome.line()
    assert "not closed" in outcome.line()
    assert f"{box.bottom / 1000:.3f}" in outcome.line()


def test_nwell_notch_leaving_one_grid_step_passes(tmp_path):
    layout, cell, iso = isolated()
    cut(layout, cell, "NWell", nwell_cut(iso, through=False))
    assert run_ring(write(layout, tmp_path, "nwell_notch")).status == PASS


def test_pplus_gap_of_one_grid_step_fails(tmp_path):
    layout, cell, iso = isolated()
    box = pplus_cut(iso)
    cut(layout, cell, "Activ", box)
    outcome = run_ring(write(layout, tmp_path, "pplus_gap"))
    assert outcome.failed
    assert "layer Activ with pSD ring" in outcome.line()
    assert f"gap at ({box.left / 1000 + GRID / 1000:.3f}, {box.bottom / 1000:.3f}" in outcome.line()


def test_pplus_notch_leaving_one_grid_step_passes(tmp_path):
    layout, cell, iso = isolated()
    cut(layout, cell, "Activ", pplus_cut(iso, through=False))
    assert run_ring(write(layout, tmp_path, "pplus_notch")).status == PASS


def test_pplus_ring_without_psd_fails(tmp_path):
    layout, cell, iso = isolated()
    cut(layout, cell, "pSD", iso.window)
    outcome = run_ring(write(layout, tmp_path, "no_psd"))
    assert outcome.failed
    assert "no p+ ring" in outcome.line()
    assert "has no pSD" in outcome.line()


def test_psd_gap_of_one_grid_step_fails(tmp_path):
    layout, cell, iso = isolated()
    cut(layout, cell, "pSD", pplus_cut(iso))
    outcome = run_ring(write(layout, tmp_path, "psd_gap"))
    assert outcome.failed
    assert "not closed" in outcome.line()


def test_missing_pplus_ring_fails(tmp_path):
    layout, cell, iso = isolated()
    ring = iso.pwell_ring
    for box in (db.Box(ring.activ_outer.left, ring.activ_outer.bottom, ring.activ_outer.right, ring.activ_inner.bottom),
                db.Box(ring.activ_outer.left, ring.activ_inner.top, ring.activ_outer.right, ring.activ_outer.top),
                db.Box(ring.activ_outer.left, ring.activ_outer.bottom, ring.activ_inner.left, ring.activ_outer.top),
                db.Box(ring.activ_inner.right, ring.activ_outer.bottom, ring.activ_outer.right, ring.activ_outer.top)):
        cut(layout, cell, "Activ", box)
    outcome = run_ring(write(layout, tmp_path, "no_pplus"))
    assert outcome.failed
    assert "no p+ ring (Activ with pSD)" in outcome.line()


def test_missing_nwell_fails(tmp_path):
    layout, cell, iso = isolated()
    clear(layout, cell, "NWell")
    outcome = run_ring(write(layout, tmp_path, "no_nwell"))
    assert outcome.failed
    assert "layer NWell is empty" in outcome.line()


def test_device_outside_pplus_ring_fails(tmp_path):
    layout, cell, iso = isolated()
    ring = iso.pwell_ring
    x = ring.activ_outer.right + 50
    y = middle(ring.activ_inner)
    Canvas.box(type("C", (), {"cell": cell, "layer_index": lambda self, name: layout.layer(*kit.layer(name))})(),
               "Activ", x, y, x + 100, y + 300)
    outcome = run_ring(write(layout, tmp_path, "outside"))
    assert outcome.failed
    assert "outside the closed p+ ring" in outcome.line()


def test_buried_layer_short_of_the_ring_fails(tmp_path):
    layout, cell, iso = isolated()
    clear(layout, cell, "nBuLay")
    cell.shapes(layout.layer(*kit.layer("nBuLay"))).insert(iso.window)
    outcome = run_ring(write(layout, tmp_path, "short_buried"))
    assert outcome.failed
    assert "nBuLay does not reach under the NWell ring" in outcome.line()


def test_buried_layer_under_nwell_only_has_nothing_to_check(tmp_path):
    layout, cell, iso = isolated()
    clear(layout, cell, "nBuLay")
    cell.shapes(layout.layer(*kit.layer("nBuLay"))).insert(iso.nwell_ring.activ_outer.enlarged(-10, -10)
                                                          & db.Box(iso.nwell_ring.activ_outer.left,
                                                                   iso.nwell_ring.activ_outer.bottom,
                                                                   iso.window.left,
                                                                   iso.nwell_ring.activ_outer.top))
    outcome = run_ring(write(layout, tmp_path, "buried_in_nwell"), ON_SUBSTRATE)
    assert outcome.status == NOTHING
    assert "under NWell only" in outcome.line()


@pytest.mark.parametrize("broken", [0, 1])
def test_one_open_ring_of_two_fails_in_both_orders(tmp_path, broken):
    layout = new_layout()
    canvas = Canvas(layout, "two_wells")
    wells = []
    for index in range(2):
        mos = draw_mos(canvas, "sg13_lv_nmos", 2.0, 0.13, 2, x0=index * 20000)
        wells.append(cells.isolation(canvas, cells.keepout(mos)))
    cut(layout, canvas.cell, "NWell", nwell_cut(wells[broken]))
    two_bodies = guard_ring.Isolation("GND", {"W1": 2, "W2": 2})
    outcome = run_ring(write(layout, tmp_path, f"two_wells_{broken}"), two_bodies)
    assert outcome.failed
    assert outcome.line().count("not closed") == 1
    assert f"p-well at ({wells[broken].buried.left / 1000:.3f}" in outcome.line()
    assert f"({wells[1 - broken].buried.left / 1000:.3f}" not in outcome.line()


def test_open_ring_around_empty_well_fails(tmp_path):
    layout = new_layout()
    canvas = Canvas(layout, "empty_well")
    content = db.Box(0, 0, 2000, 2000)
    iso = cells.isolation(canvas, content)
    cut(layout, canvas.cell, "NWell", nwell_cut(iso))
    outcome = run_ring(write(layout, tmp_path, "empty_well"), ON_SUBSTRATE)
    assert outcome.failed
    assert "not closed" in outcome.line()


def test_missing_garbled_or_empty_layout_fails(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        guard_ring.check_layout(tmp_path / "absent.gds", ISOLATED)
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(CheckError, match="unreadable"):
        guard_ring.check_layout(garbled, ISOLATED)
    layout = new_layout()
    layout.create_cell("empty")
    with pytest.raises(CheckError, match="empty"):
        guard_ring.check_layout(write(layout, tmp_path, "empty"), ISOLATED)


# Five stage pairs in one cell, as in a path
REF_STAGE = {"nmos": (4.0, 1.0, 4), "pmos": (8.0, 1.0, 8)}


def stage_well(layout, stage):
    """The p-well of a drawn stage pair: the largest region of nBuLay outside NWell."""
    wells = (region(layout, stage, "nBuLay") - region(layout, stage, "NWell")).merged()
    return max(wells.each(), key=lambda polygon: polygon.area()).bbox()


def five_stages(tmp_path, name="path_case", broken=None):
    """Five stage pairs side by side, with the NWell ring of stage `broken` cut through on its left side."""
    layout = new_layout()
    stage = cells.cc_pair_cell(layout, name="stage", **REF_STAGE).cell
    open_stage = None
    if broken is not None:
        open_stage = cells.cc_pair_cell(layout, name="stage_open", **REF_STAGE).cell
        well = stage_well(layout, open_stage)
        y = middle(well)
        cut(layout, open_stage, "NWell", db.Box(well.left - 3000, y, well.left, y + GRID))
    top = layout.create_cell(name)
    pitch = stage.bbox().width() + 5000
    for index in range(5):
        placed = open_stage if index == broken else stage
        top.insert(db.CellInstArray(placed.cell_index(), db.Trans(index * pitch, 0)))
    return write(layout, tmp_path, name), pitch, stage_well(layout, stage)


# Each of the five stages has its nMOS pair on its own body
FIVE_WELLS = guard_ring.Isolation("GND", {f"S{stage}": 8 for stage in range(1, 6)})


def test_five_stage_wells_are_found_closed(tmp_path):
    path, _, _ = five_stages(tmp_path)
    outcome = run_ring(path, FIVE_WELLS)
    assert outcome.status == PASS
    assert outcome.line().count("NWell ring and p+ ring closed and contacted around 8 gates") == 5


@pytest.mark.parametrize("broken", [0, 4])
def test_one_open_ring_of_five_fails_in_both_orders(tmp_path, broken):
    path, pitch, well = five_stages(tmp_path, broken=broken)
    outcome = run_ring(path, FIVE_WELLS)
    assert outcome.failed
    assert outcome.line().count("not closed") == 1
    assert f"{(broken * pitch + well.right) / 1000:.3f}, {well.top / 1000:.3f}) um is not closed" in outcome.line()


# Isolation asked by the schematic
def test_well_without_any_isolation_fails(tmp_path):
    layout, cell, iso = isolated()
    clear(layout, cell, "nBuLay")
    clear(layout, cell, "NWell")
    outcome = run_ring(write(layout, tmp_path, "no_isolation"))
    assert outcome.failed
    assert ("the schematic puts 2 nMOS fingers on bodies other than the substrate net GND (2 on PW), "
            "but the layout has 0 gates in 0 closed isolated p-wells") in outcome.line()


def test_well_without_isolation_on_the_substrate_has_nothing_to_check(tmp_path):
    layout, cell, iso = isolated()
    clear(layout, cell, "nBuLay")
    clear(layout, cell, "NWell")
    outcome = run_ring(write(layout, tmp_path, "on_substrate"), ON_SUBSTRATE)
    assert outcome.status == NOTHING
    assert "no nBuLay, so no isolated p-well to check, and the schematic puts every nMOS on the substrate" \
        in outcome.line()


@pytest.mark.parametrize("fingers_needed, status", [(2, PASS), (3, FAIL)])
def test_isolated_gates_just_past_the_schematic_count_fail(tmp_path, fingers_needed, status):
    layout, cell, iso = isolated()
    needed = guard_ring.Isolation("GND", {"PW": fingers_needed})
    outcome = run_ring(write(layout, tmp_path, "count"), needed)
    assert outcome.status == status
    if status == FAIL:
        assert "but the layout has 2 gates in 1 closed isolated p-well" in outcome.line()


@pytest.mark.parametrize("bodies", [{"PW": 1, "NX": 1}, {"NX": 1, "PW": 1}])
def test_two_bodies_in_one_well_fail_in_both_orders(tmp_path, bodies):
    layout, cell, iso = isolated()
    outcome = run_ring(write(layout, tmp_path, "two_bodies"), guard_ring.Isolation("GND", bodies))
    assert outcome.failed
    assert "but the layout has 2 gates in 1 closed isolated p-well" in outcome.line()


def test_sixth_stage_missing_from_the_layout_fails(tmp_path):
    path, _, _ = five_stages(tmp_path)
    six = guard_ring.Isolation("GND", {**FIVE_WELLS.bodies, "S6": 8})
    outcome = run_ring(path, six)
    assert outcome.failed
    assert "but the layout has 40 gates in 5 closed isolated p-wells" in outcome.line()


@pytest.mark.parametrize("schematic, substrate, bodies", [
    ("isolated_schematic.spice", "GND", {"PW": 2}),
    ("cc_pair_schematic.spice", "GND", {"IN": 20}),
])
def test_isolation_is_read_from_the_schematic(schematic, substrate, bodies):
    cell = "isolated" if schematic.startswith("isolated") else "cc_pair"
    needed = guard_ring.isolation_needed(WELLS / schematic, cell)
    print(needed.describe())
    assert needed.substrate == substrate
    assert needed.bodies == bodies


def test_isolation_of_a_path_skips_the_first_stage_on_ground():
    needed = guard_ring.isolation_needed(CASES / "path_case_schematic.spice", "path_case")
    print(needed.describe())
    assert needed.substrate == "GND"
    assert sorted(needed.bodies) == ["S1", "S2", "S3", "S4"]


def test_single_body_without_ground_port_is_the_substrate():
    needed = guard_ring.isolation_needed(CASES / "pair_schematic.spice", "pair")
    assert needed.substrate == "B"
    assert needed.bodies == {}


def test_undecidable_or_missing_schematic_fails(tmp_path):
    two_bodies = write_netlist(tmp_path, "two_bodies.spice", [
        ".subckt twin D G S P Q", "XM1 D G S P sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
        "XM2 D G S Q sg13_lv_nmos w=1u l=0.13u ng=1 m=1", ".ends"])
    with pytest.raises(CheckError, match="no GND port and its nMOS sit on several body nets"):
        guard_ring.isolation_needed(two_bodies, "twin")
    with pytest.raises(CheckError, match="missing"):
        guard_ring.isolation_needed(tmp_path / "absent.spice", "twin")
    garbled = write_netlist(tmp_path, "garbled.spice", [".subckt twin D G", "XM1 D G sg13_lv_nmos w=1u", ".ends"])
    with pytest.raises(CheckError):
        guard_ring.isolation_needed(garbled, "twin")
    with pytest.raises(CheckError, match="no .subckt other"):
        guard_ring.isolation_needed(two_bodies, "other")


# Contacts of the rings
def keep_contacts(layout, cell, ring_box, inner_box, keep):
    """Remove every Cont on the ring between the two boxes except the first `keep`."""
    shapes = cell.shapes(layout.layer(*kit.layer("Cont")))
    ring = db.Region(ring_box) - db.Region(inner_box)
    on_ring = [shape for shape in shapes.each() if not (db.Region(shape.polygon) & ring).is_empty()]
    on_ring.sort(key=lambda shape: (shape.bbox().left, shape.bbox().bottom))
    for shape in on_ring[keep:]:
        shapes.erase(shape)
    return len(on_ring)


@pytest.mark.parametrize("ring_name, message", [
    ("pwell_ring", "has no contact (no Cont on the ring's Activ)"),
    ("nwell_ring", "has no contact (no Cont on n+ Activ over the ring)"),
], ids=["pplus", "nwell"])
@pytest.mark.parametrize("keep, status", [(1, PASS), (0, FAIL)])
def test_ring_with_one_contact_passes_and_with_none_fails(tmp_path, ring_name, message, keep, status):
    layout, cell, iso = isolated()
    ring = getattr(iso, ring_name)
    found = keep_contacts(layout, cell, ring.activ_outer, ring.activ_inner, keep)
    print(f"{found} contacts on the {ring_name}, {keep} kept")
    assert found > 1
    outcome = run_ring(write(layout, tmp_path, f"{ring_name}_contacts_{keep}"))
    assert outcome.status == status
    assert (message in outcome.line()) == (status == FAIL)
    assert outcome.line().count("has no contact") == (status == FAIL)


@pytest.mark.parametrize("bare", [0, 1])
def test_one_uncontacted_ring_of_two_fails_in_both_orders(tmp_path, bare):
    layout = new_layout()
    canvas = Canvas(layout, "two_wells")
    wells = []
    for index in range(2):
        mos = draw_mos(canvas, "sg13_lv_nmos", 2.0, 0.13, 2, x0=index * 20000)
        wells.append(cells.isolation(canvas, cells.keepout(mos)))
    ring = wells[bare].pwell_ring
    keep_contacts(layout, canvas.cell, ring.activ_outer, ring.activ_inner, 0)
    outcome = run_ring(write(layout, tmp_path, f"two_wells_{bare}"), guard_ring.Isolation("GND", {"W1": 2, "W2": 2}))
    assert outcome.failed
    assert outcome.line().count("has no contact") == 1
    assert f"p+ ring in the p-well at ({wells[bare].window.left / 1000:.3f}" in outcome.line()


# Floating wells in the extracted netlist
WELLS = ROOT / "tests" / "cases" / "wells"
FIXTURES = ROOT / "tests" / "fixtures" / "extracted"


def run_wells(path, cell="isolated"):
    failures, summary = guard_ring.floating_wells(cell, path)
    print("; ".join(failures) or summary)
    return failures


def test_tied_wells_pass():
    assert run_wells(WELLS / "tied.spice") == []


def test_one_floating_well_fails():
    failures = run_wells(WELLS / "one_floating.spice")
    assert failures == [f"isolated: floating well node well_4_05_1_2 in {WELLS / 'one_floating.spice'}, "
                        f"ended by Rfloat0 and tied by nothing else"]


def test_two_floating_wells_fail_and_both_are_named():
    failures = run_wells(WELLS / "two_floating.spice")
    assert len(failures) == 2
    assert "isolated: floating well node well_4_05_1_2" in failures[0]
    assert "isolated: floating well node well_n2_1_1_2" in failures[1]


def test_extracted_cc_pair_fixture_fails():
    failures = run_wells(FIXTURES / "cc_pair.spice", cell="cc_pair")
    assert len(failures) == 2
    assert "cc_pair: floating well node well_30_17_3_28" in failures[0]
    assert "cc_pair: floating well node well_n4_19_3_28" in failures[1]


def test_node_on_capacitors_only_fails(tmp_path):
    lines = [line for line in (WELLS / "one_floating.spice").read_text().splitlines()
             if not line.startswith("Rfloat")]
    failures = run_wells(write_netlist(tmp_path, "no_rfloat.spice", lines))
    assert len(failures) == 1
    assert "floating node well_4_05_1_2" in failures[0]
    assert "on parasitic capacitors only" in failures[0]


def test_device_body_does_not_tie_a_well(tmp_path):
    lines = [line.replace("X1 S G D PW", "X1 S G D well_4_05_1_2")
             for line in (WELLS / "one_floating.spice").read_text().splitlines()]
    failures = run_wells(write_netlist(tmp_path, "body.spice", lines))
    assert len(failures) == 1
    assert "floating well node well_4_05_1_2" in failures[0]


@pytest.mark.parametrize("keep, floating", [(True, False), (False, True)])
def test_substrate_is_tied_by_its_resistor_only(tmp_path, keep, floating):
    lines = [line for line in (WELLS / "tied.spice").read_text().splitlines()
             if keep or not line.startswith("Rsubstrate")]
    failures = run_wells(write_netlist(tmp_path, "substrate.spice", lines))
    assert bool(failures) == floating
    if floating:
        assert "floating well node untied_substrate" in failures[0]


def test_rfloat_on_a_port_passes(tmp_path):
    lines = (WELLS / "tied.spice").read_text().splitlines()
    lines.insert(-1, "Rfloat1 NR 0 1e15")
    assert run_wells(write_netlist(tmp_path, "port.spice", lines)) == []


@pytest.mark.parametrize("line, message", [
    ("Rfloat0 well_4_05_1_2 0", "unreadable parasitic line"),
    ("Rfloat0 well_4_05_1_2 0 big", "not a number"),
    ("Rfloat0 well_4_05_1_2 NR 1e15", "unreadable Rfloat line"),
    ("Rfloat0 0 0 1e15", "unreadable Rfloat line"),
    ("V1 well_4_05_1_2 0 1", "not a device or parasitic line"),
    (".param big=1e15", "unexpected control line"),
    ("X9 well_4_05_1_2 0 sg13_lv_nmos w=1u l=", "unreadable parameter"),
])
def test_garbled_extracted_line_fails(tmp_path, line, message):
    lines = [line if text.startswith("Rfloat0") else text
             for text in (WELLS / "one_floating.spice").read_text().splitlines()]
    print(f"line {line!r}")
    with pytest.raises(CheckError, match=message):
        guard_ring.floating_wells("isolated", write_netlist(tmp_path, "garbled.spice", lines))


def test_missing_or_unended_extracted_netlist_fails(tmp_path):
    with pytest.raises(CheckError, match="isolated: extracted netlist .* missing"):
        guard_ring.floating_wells("isolated", tmp_path / "absent.spice")
    with pytest.raises(CheckError, match="has no .subckt other"):
        guard_ring.floating_wells("other", WELLS / "tied.spice")
    lines = (WELLS / "tied.spice").read_text().splitlines()[:-1]
    with pytest.raises(CheckError, match="has no .ends"):
        guard_ring.floating_wells("isolated", write_netlist(tmp_path, "unended.spice", lines))
    binary = tmp_path / "binary.spice"
    binary.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(CheckError, match="unreadable"):
        guard_ring.floating_wells("isolated", binary)


def test_cell_fails_on_a_floating_well_with_closed_rings(tmp_path):
    layout, cell, iso = isolated()
    path = write(layout, tmp_path, "isolated")
    schematic = WELLS / "isolated_schematic.spice"
    outcome = guard_ring.check_cell(path, WELLS / "tied.spice", schematic)
    print(outcome.line())
    assert outcome.status == PASS
    assert "NWell ring and p+ ring closed and contacted around 2 gates; the schematic puts 2 nMOS" in outcome.line()
    assert "1 closed isolated p-well hold 2 gates; no floating well node" in outcome.line()
    outcome = guard_ring.check_cell(path, WELLS / "one_floating.spice", schematic)
    print(outcome.line())
    assert outcome.failed
    assert "floating well node well_4_05_1_2" in outcome.line()
    with pytest.raises(CheckError, match="missing"):
        guard_ring.check_cell(path, tmp_path / "absent.spice", schematic)
    with pytest.raises(CheckError, match="missing"):
        guard_ring.check_cell(path, WELLS / "tied.spice", tmp_path / "absent.spice")


def test_built_cc_pair_fails_on_its_extracted_fixture(built, capsys):
    outcome = guard_ring.check_cell(built / "cc_pair.gds", FIXTURES / "cc_pair.spice", WELLS / "cc_pair_schematic.spice")
    print(outcome.line())
    assert outcome.failed
    assert "well_30_17_3_28" in outcome.line() and "well_n4_19_3_28" in outcome.line()

    # Run the same through the command line
    status = main(["guard-ring", str(built / "cc_pair.gds"), "--extracted", str(FIXTURES / "{cell}.spice"),
                   "--schematic", str(WELLS / "{cell}_schematic.spice")])
    out = capsys.readouterr().out
    print(out)
    assert status == 1
    assert "FAIL  guard_ring cc_pair: cc_pair: floating well node well_30_17_3_28" in out


# Finger counts
def netlist_lines(name):
    return (CASES / name).read_text().splitlines()


def write_netlist(tmp_path, name, lines):
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def run_fingers(extracted, schematic, cell="pair"):
    outcome = fingers.check_cell(cell, extracted, schematic)
    print(outcome.line())
    return outcome


def test_pair_fingers_match():
    outcome = run_fingers(CASES / "pair_extracted.spice", CASES / "pair_schematic.spice")
    assert outcome.status == PASS
    assert "3 device keys, 10 fingers" in outcome.line()


@pytest.mark.parametrize("drop, extra, message", [
    ("X7 ", None, "layout has 3 fingers, schematic 4"),
    (None, "X10 D1 G1 S B sg13_lv_nmos w=1u l=0.5u", "layout has 5 fingers, schematic 4"),
    ("X9 ", None, "layout has 1 fingers, schematic 2"),
    (None, "X10 B B B B sg13_lv_nmos w=1u l=0.5u", "layout has 3 fingers, schematic 2"),
])
def test_one_finger_missing_or_extra_fails(tmp_path, drop, extra, message):
    lines = [line for line in netlist_lines("pair_extracted.spice") if not (drop and line.startswith(drop))]
    if extra:
        lines.insert(2, extra)
    outcome = run_fingers(write_netlist(tmp_path, "extracted.spice", lines), CASES / "pair_schematic.spice")
    assert outcome.failed
    assert "pair: sg13_lv_nmos gate" in outcome.line()
    assert message in outcome.line()


@pytest.mark.parametrize("ng, message", [(5, "layout has 4 fingers, schematic 5"), (3, "layout has 4 fingers, schematic 3")])
def test_schematic_ng_off_by_one_fails_in_both_orders(tmp_path, ng, message):
    lines = [line.replace("ng=4", f"ng={ng}") if line.startswith("XM2") else line
             for line in netlist_lines("pair_schematic.spice")]
    outcome = run_fingers(CASES / "pair_extracted.spice", write_netlist(tmp_path, "schematic.spice", lines))
    assert outcome.failed
    assert "gate G2" in outcome.line()
    assert message in outcome.line()


def test_device_on_one_side_only_fails_both_ways(tmp_path):
    extracted = netlist_lines("pair_extracted.spice") + []
    extracted.insert(2, "X10 D1 G1 S B sg13_lv_pmos w=1u l=0.5u")
    outcome = run_fingers(write_netlist(tmp_path, "extracted.spice", extracted), CASES / "pair_schematic.spice")
    assert "sg13_lv_pmos gate G1" in outcome.line()
    assert "layout has 1 fingers, schematic has no such device" in outcome.line()

    schematic = netlist_lines("pair_schematic.spice")
    schematic.insert(3, "XM3 D1 G1 S B sg13_lv_nmos w=1u l=1u ng=1 m=1")
    outcome = run_fingers(CASES / "pair_extracted.spice", write_netlist(tmp_path, "schematic.spice", schematic))
    assert "L 1 um: schematic has 1 fingers, layout has no such device" in outcome.line()


def test_length_differing_by_one_grid_step_fails(tmp_path):
    lines = [line.replace("l=0.5u", "l=0.505u") if line.startswith("X1 ") else line
             for line in netlist_lines("pair_extracted.spice")]
    outcome = run_fingers(write_netlist(tmp_path, "extracted.spice", lines), CASES / "pair_schematic.spice")
    assert outcome.failed
    assert "L 0.505 um: layout has 1 fingers, schematic has no such device" in outcome.line()
    assert "L 0.5 um: layout has 3 fingers, schematic 4" in outcome.line()


def test_multiplier_and_fingers_count_together(tmp_path):
    lines = [line.replace("w=4u l=0.5u ng=4 m=1", "w=2u l=0.5u ng=2 m=2") if line.startswith("XM1") else line
             for line in netlist_lines("pair_schematic.spice")]
    assert run_fingers(CASES / "pair_extracted.spice", write_netlist(tmp_path, "schematic.spice", lines)).status == PASS


@pytest.mark.parametrize("line, message", [
    ("X10 D1 G1 S sg13_lv_nmos w=1u l=0.5u", "needs 4 nets"),
    ("X10 D1 G1 S B sg13_lv_nmos w=1u", "without l"),
    ("X10 D1 G1 S B sg13_lv_nmos w=1u l=half", "not a number"),
    ("X10 D1 G1 S B sg13_lv_nmos w=1u l=0.5u ng=1.5", "not a whole number"),
    ("X10 D1 G1 S B sg13_lv_nmos w=1u l=0.5u B", "unreadable parameter "),
    ("X10 D1 G1 S B nfet w=1u l=0.5u", "model nfet is not a kit device"),
    ("Cw9 B D1", "unreadable parasitic line"),
    ("V1 B 0 1", "not a kit device instance"),
    (".param w=1u", "unexpected control line"),
    ("X10 D1 G1 S B sg13_lv_nmos w=1u l=0.5u m=0", "not a whole number"),
    ("X10 D1 G1 S B sg13_lv_nmos w=-1u l=0.5u", "must be positive"),
])
def test_unreadable_extracted_line_fails(tmp_path, line, message):
    lines = netlist_lines("pair_extracted.spice")
    lines.insert(2, line)
    path = write_netlist(tmp_path, "extracted.spice", lines)
    print(f"line {line!r}")
    with pytest.raises(CheckError, match=message):
        fingers.check_cell("pair", path, CASES / "pair_schematic.spice")


def test_garbled_schematic_fails(tmp_path):
    lines = [line.replace(" ng=4", "") if line.startswith("XM1") else line for line in netlist_lines("pair_schematic.spice")]
    with pytest.raises(CheckError, match="XM1 has no ng"):
        run_fingers(CASES / "pair_extracted.spice", write_netlist(tmp_path, "no_ng.spice", lines))
    lines = netlist_lines("pair_schematic.spice") + []
    lines.insert(3, "C1 D1 S 1p")
    with pytest.raises(CheckError, match="C1 is not a kit device"):
        run_fingers(CASES / "pair_extracted.spice", write_netlist(tmp_path, "ideal.spice", lines))


def test_missing_or_empty_netlist_fails(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        run_fingers(tmp_path / "absent.spice", CASES / "pair_schematic.spice")
    with pytest.raises(CheckError, match="missing"):
        run_fingers(CASES / "pair_extracted.spice", tmp_path / "absent.spice")
    empty = write_netlist(tmp_path, "empty.spice", [".subckt pair D1 D2 G1 G2 S B", "Cw0 B D1 1e-16", ".ends"])
    with pytest.raises(CheckError, match="no devices"):
        run_fingers(empty, CASES / "pair_schematic.spice")
    with pytest.raises(CheckError, match="no .subckt other"):
        run_fingers(CASES / "pair_extracted.spice", CASES / "pair_schematic.spice", cell="other")
    leading = write_netlist(tmp_path, "leading.spice", ["+ w=1u"] + netlist_lines("pair_extracted.spice"))
    with pytest.raises(CheckError, match="continuation with no line before it"):
        run_fingers(leading, CASES / "pair_schematic.spice")
    unended = write_netlist(tmp_path, "unended.spice", netlist_lines("pair_extracted.spice")[:-1])
    with pytest.raises(CheckError, match="no .ends"):
        run_fingers(unended, CASES / "pair_schematic.spice")


def test_mim_units_are_counted_by_size(tmp_path):
    schematic = write_netlist(tmp_path, "caps_schematic.spice", [
        ".subckt caps TOP BOT", "XC1 TOP BOT cap_cmim w=5u l=5u m=1", "XC2 TOP BOT cap_cmim w=5u l=5u m=1", ".ends"])
    extracted = write_netlist(tmp_path, "caps_extracted.spice", [
        ".subckt caps TOP BOT", "X0 TOP BOT cap_cmim w=5u l=5u", "X1 BOT TOP cap_cmim w=5u l=5u", ".ends"])
    assert run_fingers(extracted, schematic, cell="caps").status == PASS
    smaller = write_netlist(tmp_path, "caps_smaller.spice", [
        ".subckt caps TOP BOT", "X0 TOP BOT cap_cmim w=5u l=5u", "X1 TOP BOT cap_cmim w=5u l=4.995u", ".ends"])
    outcome = run_fingers(smaller, schematic, cell="caps")
    assert outcome.failed
    assert "cap_cmim between BOT and TOP, W 5 um, L 5 um: layout has 1 fingers, schematic 2" in outcome.line()


# Signoff's LVS merges parallel MIM units and compares their total area only, so the unit count is checked here
@pytest.mark.parametrize("count, side", [(1, "28.23u"), (3, "16.275u")])
def test_coupling_units_of_equal_area_but_another_count_fail(tmp_path, count, side):
    extracted = write_netlist(tmp_path, "coupling_extracted.spice", [
        ".subckt coupling A VINP", "X0 A VINP cap_cmim w=19.945u l=19.945u", "X1 A VINP cap_cmim w=19.945u l=19.945u",
        "Cw0 A VINP 1.1e-15", ".ends"])
    units = [f"XCA1_{unit} A VINP cap_cmim w={side} l={side} m=1" for unit in range(1, count + 1)]
    schematic = write_netlist(tmp_path, "coupling_schematic.spice", [".subckt coupling A VINP", *units, ".ends"])
    outcome = run_fingers(extracted, schematic, cell="coupling")
    print(f"{count} units of {side} against 2 of 19.945u: {outcome.line()}")
    assert outcome.failed
    assert "W 19.945 um, L 19.945 um: layout has 2 fingers, schematic has no such device" in outcome.line()
    assert f"schematic has {count} fingers, layout has no such device" in outcome.line()


# Right count and total W, unequal fingers
@pytest.mark.parametrize("narrow, wide", [("X1 ", "X2 "), ("X2 ", "X1 ")])
def test_unequal_finger_widths_fail(tmp_path, narrow, wide):
    lines = netlist_lines("pair_extracted.spice")
    lines = [line.replace("w=1u", "w=0.5u") if line.startswith(narrow) else line for line in lines]
    lines = [line.replace("w=1u", "w=1.5u") if line.startswith(wide) else line for line in lines]
    outcome = run_fingers(write_netlist(tmp_path, "extracted.spice", lines), CASES / "pair_schematic.spice")
    print(outcome.line())
    assert outcome.failed
    assert "1 fingers of 0.5 um in the layout, schematic fingers of 1 um" in outcome.line()
    assert "1 fingers of 1.5 um in the layout, schematic fingers of 1 um" in outcome.line()


def test_finger_width_one_grid_step_off_fails(tmp_path):
    lines = netlist_lines("pair_extracted.spice")
    lines = [line.replace("w=1u", "w=1.005u") if line.startswith("X1 ") else line for line in lines]
    outcome = run_fingers(write_netlist(tmp_path, "extracted.spice", lines), CASES / "pair_schematic.spice")
    print(outcome.line())
    assert "fingers of 1.005 um in the layout" in outcome.line()


# Parallel devices told apart by the layout
def parallel_rows(tmp_path, rows, labels=None, name="pair"):
    """Rows of 1 um nMOS fingers at L = 0.5 um, one diffusion island each, with ports labelled per row."""
    layout = new_layout()
    canvas = Canvas(layout, name)
    for index, count in enumerate(rows):
        mos = draw_mos(canvas, "sg13_lv_nmos", float(count), 0.5, count, y0=index * 10000)
        row_labels = (labels or {}).get(index, {"G": "G1", "D": "D1", "S": "S"})
        for port, net in row_labels.items():
            if net:
                metal, box = mos.ports[port]
                canvas.pin(metal, net, box)
    return write(layout, tmp_path, name)


def parallel_netlists(tmp_path, first, second):
    """The pair with XM2 moved onto the nets of XM1, XM1 of `first` fingers and XM2 of `second`."""
    lines = netlist_lines("pair_schematic.spice")
    for device, count in (("XM1", first), ("XM2", second)):
        lines = [line.replace("D2 G2", "D1 G1").replace("w=4u", f"w={count}u").replace("ng=4", f"ng={count}")
                 if line.startswith(device) else line for line in lines]
    extracted = [line.replace("D2 G2 S", "D1 G1 S").replace("S G2 D2", "S G1 D1")
                 for line in netlist_lines("pair_extracted.spice")]
    return (write_netlist(tmp_path, "extracted.spice", extracted),
            write_netlist(tmp_path, f"schematic_{first}_{second}.spice", lines))


def run_parallel(tmp_path, first, second, layout):
    extracted, schematic = parallel_netlists(tmp_path, first, second)
    print(f"schematic {first} + {second} against {layout.name}")
    outcome = fingers.check_cell("pair", extracted, schematic, layout)
    print(outcome.line())
    return outcome


def test_parallel_devices_in_their_own_islands_pass(tmp_path):
    outcome = run_parallel(tmp_path, 4, 4, parallel_rows(tmp_path, [4, 4]))
    assert outcome.status == PASS
    assert "2 device keys, 10 fingers as in the schematic" in outcome.line()
    assert "parallel devices of 1 key in their own diffusion islands" in outcome.line()


@pytest.mark.parametrize("first, second", [(5, 3), (3, 5)])
def test_fingers_moved_between_parallel_devices_fail(tmp_path, first, second):
    outcome = run_parallel(tmp_path, first, second, parallel_rows(tmp_path, [4, 4]))
    assert outcome.failed
    assert ("pair: sg13_lv_nmos gate G1, body B, source/drain D1/S, L 0.5 um: the parallel devices XM1 and XM2 "
            f"have {first} and {second} fingers in the schematic, their diffusion islands 4 and 4 in the layout"
            in outcome.line())


def test_parallel_devices_in_one_island_fail(tmp_path):
    outcome = run_parallel(tmp_path, 4, 4, parallel_rows(tmp_path, [8]))
    assert outcome.failed
    assert "the parallel devices XM1 and XM2 lie in 1 diffusion island for 2 devices" in outcome.line()


def test_parallel_device_over_two_islands_fails(tmp_path):
    outcome = run_parallel(tmp_path, 4, 4, parallel_rows(tmp_path, [4, 2, 2]))
    assert outcome.failed
    assert "the 2 parallel devices XM1 and XM2 spread over 3 diffusion islands" in outcome.line()


@pytest.mark.parametrize("port, net", [("G", "G1"), ("D", "D1"), ("S", "S")])
def test_parallel_device_net_without_label_fails(tmp_path, port, net):
    labels = {index: {"G": "G1", "D": "D1", "S": "S"} for index in range(2)}
    for row in labels.values():
        row[port] = None
    outcome = run_parallel(tmp_path, 4, 4, parallel_rows(tmp_path, [4, 4], labels))
    assert outcome.failed
    assert f"net {net} has no metal label in {tmp_path / 'pair.gds'}" in outcome.line()
    assert "so the parallel devices XM1 and XM2 cannot be told apart" in outcome.line()


def test_parallel_row_on_another_net_fails(tmp_path):
    labels = {0: {"G": "G1", "D": "D1", "S": "S"}, 1: {"G": "G1", "D": "D2", "S": "S"}}
    outcome = run_parallel(tmp_path, 4, 4, parallel_rows(tmp_path, [4, 4], labels))
    assert outcome.failed
    assert "the layout's labels show 4 fingers of the parallel devices XM1 and XM2, the extracted netlist 8" \
        in outcome.line()


def test_parallel_devices_without_readable_layout_fail(tmp_path):
    extracted, schematic = parallel_netlists(tmp_path, 4, 4)
    with pytest.raises(CheckError, match="missing"):
        fingers.check_cell("pair", extracted, schematic, tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(CheckError, match="unreadable"):
        fingers.check_cell("pair", extracted, schematic, garbled)
    other = parallel_rows(tmp_path, [4, 4], name="other")
    with pytest.raises(CheckError, match="has no cell pair"):
        fingers.check_cell("pair", extracted, schematic, other)
    outcome = fingers.check_cell("pair", extracted, schematic)
    print(outcome.line())
    assert outcome.failed
    assert "no layout given, so the parallel devices XM1 and XM2 cannot be told apart" in outcome.line()


def test_dummies_are_counted_by_key_only():
    outcome = run_fingers(CASES / "pair_extracted.spice", CASES / "pair_schematic.spice")
    assert outcome.status == PASS
    assert "parallel devices" not in outcome.line()


def test_parallel_capacitors_with_multiplier_fail(tmp_path):
    schematic = write_netlist(tmp_path, "caps_schematic.spice", [
        ".subckt caps TOP BOT", "XC1 TOP BOT cap_cmim w=5u l=5u m=2", "XC2 TOP BOT cap_cmim w=5u l=5u m=1", ".ends"])
    extracted = write_netlist(tmp_path, "caps_extracted.spice", [
        ".subckt caps TOP BOT", *(f"X{unit} TOP BOT cap_cmim w=5u l=5u" for unit in range(3)), ".ends"])
    outcome = run_fingers(extracted, schematic, cell="caps")
    assert outcome.failed
    assert "parallel capacitors XC1 and XC2 have m above 1" in outcome.line()


def test_cli_fingers_reads_the_layout(tmp_path, capsys):
    parallel_rows(tmp_path, [4, 4])
    for first, second, status in ((4, 4, 0), (5, 3, 1)):
        extracted, schematic = parallel_netlists(tmp_path, first, second)
        assert main(["fingers", "pair", "--extracted", str(extracted), "--schematic", str(schematic),
                     "--layout", str(tmp_path / "{cell}.gds")]) == status
        out = capsys.readouterr().out
        print(out)
        assert ("PASS" if status == 0 else "FAIL") + "  fingers    pair:" in out


# Finger counts of the real stage pair
@pytest.fixture(scope="module")
def extracted_cc_pair():
    """Build the layouts and netlists and extract cc_pair, as make check does."""
    for command in (["make", "--no-print-directory", "gds", "netlists"],
                    ["signoff", "extract", "signoff/primitives.toml", "cc_pair"]):
        if shutil.which(command[0]) is None:
            pytest.fail(f"{command[0]} is not on PATH, so cc_pair cannot be extracted")
        print("running", " ".join(command))
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if result.returncode:
            pytest.fail(f"{' '.join(command)} failed: {result.stdout[-2000:]}{result.stderr[-2000:]}")
    return ROOT / "build" / "extracted" / "cc_pair.spice", ROOT / "build" / "netlist" / "cc_pair.spice"


def test_extracted_cc_pair_matches(extracted_cc_pair):
    extracted, schematic = extracted_cc_pair
    outcome = run_fingers(extracted, schematic, cell="cc_pair")
    assert outcome.status == PASS
    assert "4 device keys, 60 fingers" in outcome.line()


def test_extracted_cc_pair_with_one_finger_less_fails(tmp_path, extracted_cc_pair):
    extracted, schematic = extracted_cc_pair
    lines = extracted.read_text().splitlines()
    first = next(index for index, line in enumerate(lines) if "sg13_lv_nmos" in line)
    del lines[first]
    outcome = run_fingers(write_netlist(tmp_path, "cc_pair.spice", lines), schematic, cell="cc_pair")
    assert outcome.failed
    assert "layout has 4 fingers, schematic 5" in outcome.line() or "layout has 9 fingers, schematic 10" in outcome.line()


def test_extracted_cc_pair_has_no_floating_well(extracted_cc_pair):
    extracted, _ = extracted_cc_pair
    assert run_wells(extracted, cell="cc_pair") == []


# Finger counts of a hierarchical path schematic
def run_path(extracted=None, schematic=None):
    return run_fingers(extracted or CASES / "path_case_extracted.spice",
                       schematic or CASES / "path_case_schematic.spice", cell="path_case")


def test_path_fingers_match_the_flat_extraction():
    outcome = run_path()
    assert outcome.status == PASS
    assert "35 device keys, 45 fingers" in outcome.line()


@pytest.mark.parametrize("drop, extra, message", [
    ("X14 ", None, "layout has 1 fingers, schematic 2"),
    (None, "X45 S3 A3 B3 S3 sg13_lv_pmos w=1u l=0.5u", "layout has 3 fingers, schematic 2"),
])
def test_path_stage_finger_missing_or_extra_fails(tmp_path, drop, extra, message):
    lines = [line for line in netlist_lines("path_case_extracted.spice") if not (drop and line.startswith(drop))]
    if extra:
        lines.insert(2, extra)
    outcome = run_path(extracted=write_netlist(tmp_path, "extracted.spice", lines))
    assert outcome.failed
    assert outcome.line().count("fingers, schematic") == 1
    assert f"path_case: sg13_lv_pmos gate A3, body S3, source/drain B3/S3, L 0.5 um: {message}" in outcome.line()


@pytest.mark.parametrize("ng, message", [(3, "layout has 2 fingers, schematic 3"), (1, "layout has 2 fingers, schematic 1")])
def test_stage_ng_off_by_one_fails_in_every_stage_in_both_orders(tmp_path, ng, message):
    lines = [line.replace("ng=2", f"ng={ng}") if line.startswith("XMP2") else line
             for line in netlist_lines("path_case_schematic.spice")]
    outcome = run_path(schematic=write_netlist(tmp_path, "schematic.spice", lines))
    assert outcome.failed
    assert outcome.line().count(message) == 5
    assert "gate A1, body S1, source/drain B1/S1" in outcome.line()
    assert "gate A5, body OUT, source/drain B5/OUT" in outcome.line()


def test_stage_capacitor_on_the_wrong_node_fails(tmp_path):
    lines = [line.replace("XCS3 S3 S2", "XCS3 S3 S1") for line in netlist_lines("path_case_schematic.spice")]
    outcome = run_path(schematic=write_netlist(tmp_path, "schematic.spice", lines))
    assert outcome.failed
    assert "cap_cmim between S1 and S3, W 19.945 um, L 19.945 um: schematic has 1 fingers" in outcome.line()
    assert "cap_cmim between S2 and S3, W 19.945 um, L 19.945 um: layout has 1 fingers" in outcome.line()


def test_net_inside_an_instance_takes_the_extracted_name(tmp_path):
    schematic = write_netlist(tmp_path, "schematic.spice", [
        ".subckt top A B", "x1 A B half", "x2 A B half", ".ends",
        ".subckt half P Q", "XM1 P Q mid Q sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
        "XM2 mid P Q Q sg13_lv_nmos w=1u l=0.13u ng=1 m=1", ".ends"])
    extracted = ["* top, flat", ".subckt top A B",
                 "X0 A B x1_mid B sg13_lv_nmos w=1u l=0.13u", "X1 x1_mid A B B sg13_lv_nmos w=1u l=0.13u",
                 "X2 A B x2_mid B sg13_lv_nmos w=1u l=0.13u", "X3 B A x2_mid B sg13_lv_nmos w=1u l=0.13u",
                 "Cw0 A x1_mid 1e-17", ".ends top"]
    outcome = run_fingers(write_netlist(tmp_path, "extracted.spice", extracted), schematic, cell="top")
    assert outcome.status == PASS
    assert "4 device keys, 4 fingers" in outcome.line()
    swapped = [line.replace("x2_mid", "x1_mid") for line in extracted]
    outcome = run_fingers(write_netlist(tmp_path, "swapped.spice", swapped), schematic, cell="top")
    assert outcome.failed
    assert "source/drain A/x2_mid" in outcome.line()


def test_parallel_devices_inside_an_instance_need_a_layout(tmp_path):
    schematic = write_netlist(tmp_path, "schematic.spice", [
        ".subckt top A B", "x1 A B half", ".ends",
        ".subckt half P Q", "XM1 P Q mid Q sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
        "XM2 mid Q P Q sg13_lv_nmos w=1u l=0.13u ng=1 m=1", ".ends"])
    extracted = write_netlist(tmp_path, "extracted.spice", [
        ".subckt top A B", "X0 A B x1_mid B sg13_lv_nmos w=1u l=0.13u",
        "X1 x1_mid B A B sg13_lv_nmos w=1u l=0.13u", ".ends top"])
    outcome = run_fingers(extracted, schematic, cell="top")
    assert outcome.failed
    assert "source/drain A/x1_mid, L 0.13 um: no layout given, so the parallel devices x1.XM1 and x1.XM2" \
        in outcome.line()


@pytest.mark.parametrize("old, new, message", [
    ("x3 S2 S3 A3 B3 GND path_case_stage", "x3 S2 S3 A3 B3 GND path_other_stage", "model path_other_stage is not"),
    ("x3 S2 S3 A3 B3 GND path_case_stage", "x3 S2 S3 A3 GND path_case_stage", "gives 4 nets to path_case_stage"),
    ("x3 S2 S3 A3 B3 GND path_case_stage", "x3 S2 S3 A3 B3 S1 path_case_stage", "ties every net named gnd"),
    ("XMN2 B A IN IN sg13_lv_nmos w=1u l=0.5u ng=1 m=1", "C1 B IN 1p", "C1 is not a kit device instance"),
    ("XMP2 B A OUT OUT sg13_lv_pmos w=2u l=0.5u ng=2 m=1", "XMP2 B A OUT OUT sg13_lv_pmos w=2u l=0.5u m=1",
     "x1.XMP2 has no ng"),
    ("* expanding", ".subckt path_case_stage IN OUT A B GND\n.ends\n* expanding", "defined twice"),
    (".subckt path_case_stage IN OUT A B GND", ".subckt path_case_stage IN OUT A B GND\nx9 IN OUT A B GND path_case",
     "instantiates itself"),
])
def test_garbled_hierarchical_schematic_fails(tmp_path, old, new, message):
    text = (CASES / "path_case_schematic.spice").read_text()
    assert old in text
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(text.replace(old, new))
    print(f"{old!r} -> {new!r}")
    with pytest.raises(CheckError, match=message):
        run_path(schematic=schematic)


@pytest.mark.parametrize("cell, fingers_total", [("path_lp", 325), ("path_hp", 325), ("path_ref", 135)])
def test_built_path_schematics_are_flattened(extracted_cc_pair, cell, fingers_total):
    schematic = ROOT / "build" / "netlist" / f"{cell}.spice"
    devices, spelled = fingers.read_netlist(schematic, cell, extracted=False)
    counts = fingers.schematic_counts(devices, schematic, spelled)
    print(f"{cell}: {len(counts)} device keys, {sum(counts.values())} fingers")
    assert len(counts) == 35
    assert sum(counts.values()) == fingers_total


# Dummy gates
GATE = 500
PITCH = 1200

# One pair row as the real cells draw it, A B B A with a dummy at each end
PAIR_GATES = ["B", "G1", "G1", "G2", "G2", "G2", "G2", "G1", "G1", "B"]
PAIR_DIFFUSION = ["S", "S", "D1", "S", "D2", "S", "D2", "S", "D1", "S", "S"]
DUMMY_ROW = ["B", "B", "B", "B"]


def diffusion_centres(count):
    """Middle of each diffusion column of a row of `count` gates."""
    return [175] + [index * PITCH for index in range(1, count)] + [count * PITCH - 75]


def draw_row(canvas, nets, y0=0, top_metal="Metal2", diffusion=None):
    """A diffusion row with one gate per entry of `nets`, each gate joined to its net's line in `top_metal`.

    `diffusion` names the net of each diffusion column, left to right, None leaving one unconnected.
    Every column is on S when it is not given.
    """
    width = 1000
    if diffusion is None:
        diffusion = ["S"] * (len(nets) + 1)
    assert len(diffusion) == len(nets) + 1
    canvas.box("Activ", 0, y0, PITCH * len(nets) + 200, y0 + width)
    names = sorted(set(nets) | {net for net in diffusion if net})

    def level(net):
        return y0 + width + 1500 + 1000 * names.index(net)

    # Gates with their contacts above the diffusion
    for index, net in enumerate(nets):
        left = 350 + index * PITCH
        centre = left + GATE // 2
        canvas.box("GatPoly", left, y0 - 200, left + GATE, y0 + width + 600)
        canvas.box("Cont", centre - 80, y0 + width + 300, centre + 80, y0 + width + 460)
        canvas.box("Metal1", centre - 150, y0 + width + 230, centre + 150, level(net) + 150)
        via(canvas, centre, level(net), "Metal1", top_metal)

    # Source and drain contacts between the gates
    for centre, net in zip(diffusion_centres(len(nets)), diffusion):
        if net is None:
            continue
        canvas.box("Cont", centre - 80, y0 + 420, centre + 80, y0 + 580)
        canvas.box("Metal1", centre - 150, y0 + 350, centre + 150, level(net) + 150)
        via(canvas, centre, level(net), "Metal1", top_metal)

    # Net lines with their pins
    for net in names:
        line = canvas.box(top_metal, 0, level(net) - 150, PITCH * len(nets) + 200, level(net) + 150)
        canvas.pin(top_metal, net, line)


def row_layout(tmp_path, rows, name="centroid_case", top_metal="Metal2", diffusion=None):
    layout = new_layout()
    canvas = Canvas(layout, name)
    for index, nets in enumerate(rows):
        draw_row(canvas, nets, y0=index * 8000, top_metal=top_metal,
                 diffusion=diffusion[index] if diffusion else None)
    return write(layout, tmp_path, name)


def run_dummies(path):
    outcome = dummies.check_cell(path)
    print(outcome.line())
    return outcome


def test_row_with_both_dummies_passes(tmp_path):
    outcome = run_dummies(row_layout(tmp_path, [["B", "G1", "G2", "G2", "G1", "B"]]))
    assert outcome.status == PASS
    assert "6 gates, both end gates on B" in outcome.line()
    assert "no gate overlaps a gate of another row in x, so no column to check" in outcome.line()
    assert "2 dummy gates, source and drain on S" in outcome.line()


def test_dummies_joined_through_the_metal_stack_pass(tmp_path):
    path = row_layout(tmp_path, [["B", "G1", "G2", "B"]], top_metal="Metal5")
    assert run_dummies(path).status == PASS


@pytest.mark.parametrize("nets, side", [
    (["G1", "G2", "G2", "G1", "B"], "first gate"),
    (["B", "G1", "G2", "G2", "G1"], "last gate"),
])
def test_row_without_one_dummy_fails(tmp_path, nets, side):
    outcome = run_dummies(row_layout(tmp_path, [nets]))
    assert outcome.failed
    assert f"centroid_case: {side} of the diffusion row" in outcome.line()
    assert "layer GatPoly at" in outcome.line()


def test_dummy_on_another_net_fails(tmp_path):
    outcome = run_dummies(row_layout(tmp_path, [["S", "G1", "G2", "G2", "G1", "B"]]))
    assert outcome.failed
    assert "is on S, not on B" in outcome.line()


@pytest.mark.parametrize("bad", [0, 1])
def test_one_bad_row_of_two_fails_in_both_orders(tmp_path, bad):
    rows = [DUMMY_ROW, ["B", "G1", "G2", "B"], DUMMY_ROW, ["B", "G1", "G2", "B"], DUMMY_ROW]
    rows[1 + 2 * bad] = ["B", "G1", "G2", "G1"]
    outcome = run_dummies(row_layout(tmp_path, rows))
    assert outcome.failed
    assert outcome.line().count("not on B") == 1
    assert f"row at (0.000, {(1 + 2 * bad) * 8:.3f}" in outcome.line()


# Columns of matched fingers
CROSS = [["B", "G1", "G2", "B"], ["B", "G2", "G1", "B"]]


def test_cross_without_dummy_rows_fails(tmp_path):
    outcome = run_dummies(row_layout(tmp_path, CROSS))
    assert outcome.failed
    assert outcome.line().count("bottom gate of the column") == 2
    assert outcome.line().count("top gate of the column") == 2
    assert "of the diffusion row" not in outcome.line()


@pytest.mark.parametrize("dummy_diffusion, nets", [("S", "S"), ("B", "B, S")])
def test_cross_with_dummy_rows_passes(tmp_path, dummy_diffusion, nets):
    rows = [DUMMY_ROW] + CROSS + [DUMMY_ROW]
    diffusion = [[dummy_diffusion] * 5, ["S"] * 5, ["S"] * 5, [dummy_diffusion] * 5]
    outcome = run_dummies(row_layout(tmp_path, rows, diffusion=diffusion))
    assert outcome.status == PASS
    assert "4 columns, both end gates of each on B" in outcome.line()
    assert f"12 dummy gates, source and drain on {nets}" in outcome.line()


@pytest.mark.parametrize("missing, kept", [("top", "bottom"), ("bottom", "top")])
def test_cross_without_one_dummy_row_fails(tmp_path, missing, kept):
    rows = [DUMMY_ROW] + CROSS if missing == "top" else CROSS + [DUMMY_ROW]
    outcome = run_dummies(row_layout(tmp_path, rows))
    assert outcome.failed
    assert outcome.line().count(f"{missing} gate of the column") == 2
    assert f"{kept} gate of the column" not in outcome.line()


def test_column_that_cannot_be_ordered_fails(tmp_path):
    layout = new_layout()
    canvas = Canvas(layout, "garbled")
    draw_row(canvas, ["B", "G1", "G2", "B"])

    # Wide gate above, over the first two gates of the row
    canvas.box("Activ", 0, 8000, 5000, 9000)
    canvas.box("GatPoly", 300, 7800, 2100, 9200)
    outcome = run_dummies(write(layout, tmp_path, "garbled"))
    assert outcome.failed
    assert "column at (0.300, 0.000; 2.100, 9.000) um cannot be ordered" in outcome.line()


def test_row_that_cannot_be_ordered_fails(tmp_path):
    layout = new_layout()
    canvas = Canvas(layout, "garbled")
    draw_row(canvas, ["B", "G1", "G2", "B"])

    # Two gates across one island, one above the other
    canvas.box("Activ", 0, 8000, 2000, 11000)
    canvas.box("GatPoly", -200, 8500, 2200, 9000)
    canvas.box("GatPoly", -200, 10000, 2200, 10500)
    outcome = run_dummies(write(layout, tmp_path, "garbled"))
    assert outcome.failed
    assert "row at (0.000, 8.000; 2.000, 11.000) um cannot be ordered" in outcome.line()


def test_floating_dummy_fails(tmp_path):
    layout = new_layout()
    canvas = Canvas(layout, "floating")
    draw_row(canvas, ["B", "G1", "G2", "B"])
    canvas.box("Activ", 0, 6000, 2000, 7000)
    canvas.box("GatPoly", 300, 5800, 800, 7200)
    canvas.box("GatPoly", 1200, 5800, 1700, 7200)
    outcome = run_dummies(write(layout, tmp_path, "floating"))
    assert outcome.failed
    assert "is on an unlabelled net, not on B" in outcome.line()


# Source and drain of the dummies
def pair_row(tmp_path, changes=()):
    diffusion = list(PAIR_DIFFUSION)
    for index, net in changes:
        diffusion[index] = net
    return run_dummies(row_layout(tmp_path, [PAIR_GATES], diffusion=[diffusion]))


@pytest.mark.parametrize("changes, nets", [
    ((), "S"),
    (((0, "B"), (10, "B")), "B, S"),
    (((0, "B"), (1, "B"), (9, "B"), (10, "B")), "B"),
])
def test_dummy_source_and_drain_on_body_or_common_source_pass(tmp_path, changes, nets):
    outcome = pair_row(tmp_path, changes)
    assert outcome.status == PASS
    assert f"2 dummy gates, source and drain on {nets}" in outcome.line()


@pytest.mark.parametrize("index, side", [(0, "first"), (1, "first"), (9, "last"), (10, "last")])
def test_floating_dummy_diffusion_fails(tmp_path, index, side):
    outcome = pair_row(tmp_path, [(index, None)])
    assert outcome.failed
    assert outcome.line().count("floating") == 1
    gate = 0 if side == "first" else len(PAIR_GATES) - 1
    assert f"dummy gate at ({(350 + gate * PITCH) / 1000:.3f}, 0.000" in outcome.line()


@pytest.mark.parametrize("index, net, reason", [
    (0, "D1", "D1, which only the fingers on G1 touch"),
    (0, "D2", "D2, which only the fingers on G2 touch"),
    (10, "D1", "D1, which only the fingers on G1 touch"),
    (10, "D2", "D2, which only the fingers on G2 touch"),
    (1, "G1", "G1, the gate of matched fingers"),
    (9, "G2", "G2, the gate of matched fingers"),
    (0, "X", "X, which no matched finger touches"),
])
def test_dummy_diffusion_on_a_matched_net_fails(tmp_path, index, net, reason):
    outcome = pair_row(tmp_path, [(index, net)])
    assert outcome.failed
    assert outcome.line().count("diffusion of the dummy gate") == 1
    assert f"is on {reason}" in outcome.line()


def test_dummy_diffusion_of_a_single_device_fails(tmp_path):
    outcome = run_dummies(row_layout(tmp_path, [["B", "G1", "G1", "B"]], diffusion=[["S", "S", "D1", "S", "S"]]))
    assert outcome.failed
    assert "is on S, which only the fingers on G1 touch" in outcome.line()


def test_dummy_without_diffusion_beside_it_fails(tmp_path):
    layout = new_layout()
    canvas = Canvas(layout, "no_diffusion")
    draw_row(canvas, PAIR_GATES, diffusion=[None] + PAIR_DIFFUSION[1:])

    # Poly of the first dummy over the end of the diffusion
    canvas.box("GatPoly", -200, -200, 850, 1600)
    outcome = run_dummies(write(layout, tmp_path, "no_diffusion"))
    assert outcome.failed
    assert "no diffusion left of the dummy gate at (0.000, 0.000" in outcome.line()


def test_built_pairs_pass(built):
    for cell in dummies.pair_cells(ROOT / "tests" / "cases" / "pair_grid.csv"):
        outcome = run_dummies(built / f"{cell}.gds")
        assert outcome.status == PASS
        assert "no column to check" in outcome.line()
        assert "2 dummy gates, source and drain on S" in outcome.line()


def test_pair_drawn_without_dummies_fails(tmp_path, monkeypatch):
    # Draw the first pair without dummy gates
    entry = grid.read_pair_grid(ROOT / "tests" / "cases" / "pair_grid.csv")[0]
    monkeypatch.setattr(centroid, "with_dummies", lambda groups: groups)
    path = write(centroid.pair_cell(new_layout(), entry).layout, tmp_path, "no_dummy")
    outcome = run_dummies(path)
    assert outcome.failed
    assert "first gate of the diffusion row" in outcome.line()
    assert "is on GA, not on B" in outcome.line()
    assert "is on GB, not on B" not in outcome.line()


def test_layout_without_port_or_gate_fails(tmp_path):
    layout = new_layout()
    canvas = Canvas(layout, "no_port")
    draw_row(canvas, ["G1", "G2"])
    with pytest.raises(CheckError, match="no metal label B"):
        run_dummies(write(layout, tmp_path, "no_port"))
    layout = new_layout()
    canvas = Canvas(layout, "no_gate")
    canvas.box("Activ", 0, 0, 1000, 1000)
    with pytest.raises(CheckError, match="no diffusion row holds a gate"):
        run_dummies(write(layout, tmp_path, "no_gate"))
    with pytest.raises(CheckError, match="missing"):
        run_dummies(tmp_path / "absent.gds")


def test_pair_listing(tmp_path):
    grid_path = tmp_path / "pair_grid.csv"
    grid_path.write_text("device,w_um,l_um,nf\nsg13_lv_nmos,4.0,0.5,4\n")
    assert dummies.pair_cells(grid_path) == ["centroid_lvn_w4p00_l0p50_nf4"]
    grid_path.write_text("device,w_um,l_um\nsg13_lv_nmos,4.0,0.5\n")
    with pytest.raises(CheckError, match="unreadable"):
        dummies.pair_cells(grid_path)
    with pytest.raises(CheckError, match="no pair is listed"):
        dummies.pair_cells(tmp_path / "absent.csv")


def test_centroid_cell_without_pair_grid_fails(tmp_path):
    path = row_layout(tmp_path, [["B", "G1", "B"]])
    with pytest.raises(CheckError, match="no pair grid lists the pairs"):
        dummies.check_listed(path, "centroid_case", None)
    with pytest.raises(CheckError, match="does not list"):
        dummies.check_listed(path, "centroid_case", ["centroid_other"])
    outcome = dummies.check_listed(path, "cc_pair", None)
    print(outcome.line())
    assert outcome.status == NOTHING
    assert "no pair is listed" in outcome.line()


# Command line
def write_config(tmp_path, cells_listed, name="case", extra=""):
    config = tmp_path / f"{name}.toml"
    config.write_text(
        "[library]\n"
        f"cells = [{', '.join(repr(cell) for cell in cells_listed)}]\n"
        f"layout = \"{tmp_path}/{{cell}}.gds\"\n"
        f"schematic = \"{CASES}/{{cell}}_schematic.spice\"\n"
        f"{extra}"
    )
    return config


def test_cli_reports_every_cell_and_check(tmp_path, capsys):
    row_layout(tmp_path, [["B", "G1", "G2", "G2", "G1", "B"]], name="pair")
    config = write_config(tmp_path, ["pair"])
    status = main(["all", str(config), "--pairs", str(tmp_path / "absent.csv"),
                   "--extracted", str(CASES / "{cell}_extracted.spice")])
    out = capsys.readouterr().out
    print(out)
    assert status == 0
    assert ("PASS  guard_ring pair: no nBuLay, so no isolated p-well to check, and the schematic puts every nMOS "
            "on the substrate net B; no floating well node") in out
    assert "PASS  fingers    pair:" in out
    assert "N/A   dummies    pair: no pair grid, so no pair is listed" in out


def test_cli_checks_a_path_configuration(tmp_path, capsys):
    five_stages(tmp_path)
    config = write_config(tmp_path, ["path_case"])
    status = main(["all", str(config), "--pairs", str(ROOT / "tests" / "cases" / "pair_grid.csv"),
                   "--extracted", str(CASES / "{cell}_extracted.spice")])
    out = capsys.readouterr().out
    print(out)
    assert status == 0
    assert out.count("NWell ring and p+ ring closed and contacted around 8 gates") == 5
    assert "no floating well node among the 18 nodes" in out
    assert "PASS  fingers    path_case: 35 device keys, 45 fingers" in out
    assert "N/A   dummies    path_case: not a pair of the pair grid" in out


def test_cli_notes_a_cell_that_is_not_laid_out(tmp_path, capsys):
    row_layout(tmp_path, [["B", "G1", "G2", "G2", "G1", "B"]], name="pair")
    config = write_config(tmp_path, ["pair"], extra='\n[[cell]]\nname = "later"\nlayout = ""\n')
    status = main(["all", str(config), "--pairs", str(tmp_path / "absent.csv"),
                   "--extracted", str(CASES / "{cell}_extracted.spice")])
    out = capsys.readouterr().out
    print(out)
    assert status == 0
    assert "PASS  fingers    pair:" in out
    assert 'N/A   checks     later: layout = "", not laid out' in out


def test_configs_lists_only_laid_out_configurations(tmp_path, capsys):
    laid_out = write_config(tmp_path, ["pair"], name="laid_out")
    block = tmp_path / "block.toml"
    block.write_text('[library]\ncells = ["block"]\nlayout = ""\n')
    assert main(["configs", str(block), str(laid_out)]) == 0
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    assert captured.out.splitlines() == [str(laid_out)]
    assert f"N/A   {block}: no cell is laid out, so no own check runs" in captured.err


@pytest.mark.parametrize("text, message", [
    ('[library]\ncells = ["pair"]\n', 'gives no layout for pair'),
    ('kind = "analog"\n', "has no readable [library] cells"),
    ('[library]\ncells = []\nlayout = "x"\n', "lists no cells"),
    ('[library\n', "has no readable [library] cells"),
    (None, "missing"),
])
def test_configs_fails_an_unreadable_configuration(tmp_path, capsys, text, message):
    laid_out = write_config(tmp_path, ["pair"], name="laid_out")
    broken = tmp_path / "broken.toml"
    if text is not None:
        broken.write_text(text)
    assert main(["configs", str(laid_out), str(broken)]) == 1
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    assert captured.out.splitlines() == [str(laid_out)]
    assert message in captured.err
    assert main(["all", str(broken)]) == 1
    assert message in capsys.readouterr().out


def test_cli_fails_a_centroid_cell_without_pair_grid(tmp_path, capsys):
    row_layout(tmp_path, [["B", "G1", "B"]], name="centroid_case")
    config = write_config(tmp_path, ["centroid_case"])
    status = main(["all", str(config), "--pairs", str(tmp_path / "absent.csv")])
    out = capsys.readouterr().out
    print(out)
    assert status == 1
    assert "FAIL  dummies    centroid_case: centroid_case is a common-centroid cell but no pair grid" in out
    assert "FAIL  fingers    centroid_case:" in out


def test_cli_checks_listed_pairs(tmp_path, capsys):
    grid_path = tmp_path / "pair_grid.csv"
    grid_path.write_text("device,w_um,l_um,nf\nsg13_lv_nmos,4.0,0.5,4\n")
    row_layout(tmp_path, [["B", "G1", "G2", "B"]], name="centroid_lvn_w4p00_l0p50_nf4")
    status = main(["dummies", "--pairs", str(grid_path), "--layout", str(tmp_path / "{cell}.gds")])
    out = capsys.readouterr().out
    print(out)
    assert status == 0
    assert "PASS  dummies    centroid_lvn_w4p00_l0p50_nf4" in out
    status = main(["dummies", "--pairs", str(tmp_path / "absent.csv")])
    out = capsys.readouterr().out
    print(out)
    assert status == 0
    assert "so no pair is listed" in out


def test_cli_fails_missing_inputs(tmp_path, capsys):
    assert main(["guard-ring", str(tmp_path / "absent.gds")]) == 1
    assert main(["fingers", "pair", "--extracted", str(tmp_path / "{cell}.spice"),
                 "--schematic", str(CASES / "{cell}_schematic.spice")]) == 1
    assert main(["all", str(tmp_path / "absent.toml")]) == 1
    out = capsys.readouterr().out
    print(out)
    assert out.count("FAIL") == 3


# Faults of the own checks
def test_check_faults_are_listed_and_apply():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    faults = {fault["name"]: fault for fault in config.get("fault", [])}
    for name in ("no_guard_ring", "no_guard_ring_pplus", "fingers_halved", "no_dummy"):
        fault = faults[name]
        patch = ROOT / fault["patch"]
        print(f"{name}: {patch.name}, says {fault['says']!r}")
        assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
        assert fault["command"] == "make check"
        assert fault["build"] == "make gds"
        result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
