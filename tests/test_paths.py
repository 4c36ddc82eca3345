# Rectifier path layout tests
import dataclasses
import math
import subprocess
from collections import Counter
import sys
from pathlib import Path

import klayout.db as db
import pytest

from scirect import kit, paths
from scirect.build import new_layout
from scirect.layout import inspect
from scirect.layout import path as path_layout

PORTS = ["VINP", "VINN", "OUT", "GND"]
FLOORPLAN = Path(__file__).resolve().parent.parent / "scripts" / "floorplan.py"


def write_path(tmp_path, path):
    canvas = path_layout.path_cell(new_layout(), path)
    gds = tmp_path / f"{path.name}.gds"
    canvas.layout.write(str(gds))
    return inspect.read_cell(gds, path.name)


def texts(layout, cell):
    """Every text of `cell` itself, as {string: [(layer info, point)]}."""
    infos = dict(zip(layout.layer_indexes(), layout.layer_infos()))
    found = {}
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                point = db.Point(shape.text.x, shape.text.y)
                found.setdefault(shape.text.string, []).append((infos[index], point))
    return found


def layer_name(info):
    for name, pair in kit.layers().items():
        if pair == (info.layer, info.datatype):
            return name
    raise KeyError(f"layer {info} is not in the kit's table")


def mim_sides(layout, top):
    sides = []
    for polygon in inspect.layer_region(layout, top, "MIM").each():
        box = polygon.bbox()
        assert polygon.is_box()
        assert box.width() == box.height()
        sides.append(box.width() / 1000)
    return sorted(sides)


# Refuse what the generator cannot draw
@pytest.mark.parametrize("stages", [4, 6])
def test_stage_count_other_than_five_is_refused(stages):
    path = dataclasses.replace(paths.PATHS["path_lp"], stages=stages)
    print(f"checking a path of {stages} stages is refused")
    with pytest.raises(paths.PathError, match="5 stages"):
        path_layout.path_cell(new_layout(), path)


def test_coupling_below_smallest_cap_cmim_is_refused():
    smallest = paths.smallest_cmim_ff()
    path = dataclasses.replace(paths.PATHS["path_ref"], coupling_ff=smallest - 0.01)
    print(f"checking a coupling of {path.coupling_ff:.2f} fF, below {smallest:.2f} fF, is refused")
    with pytest.raises(paths.PathError, match="below the smallest"):
        path_layout.path_cell(new_layout(), path)


def test_coupling_at_smallest_cap_cmim_draws(tmp_path):
    smallest = paths.smallest_cmim_ff()
    path = dataclasses.replace(paths.PATHS["path_ref"], coupling_ff=smallest)
    layout, top = write_path(tmp_path, path)
    sides = mim_sides(layout, top)
    print(f"coupling of {smallest:.2f} fF: MIM sides {sorted(set(sides))} um")
    assert path_layout.coupling_units(path) == (1, paths.cap_side_um(smallest))
    assert sides.count(paths.cap_side_um(smallest)) == 10


@pytest.mark.parametrize("value", [math.inf, -math.inf, math.nan])
def test_coupling_that_is_no_finite_number_is_refused(value):
    path = dataclasses.replace(paths.PATHS["path_lp"], coupling_ff=value)
    print(f"checking a coupling of {value} fF is refused")
    with pytest.raises(paths.PathError):
        path_layout.path_cell(new_layout(), path)


def test_coupling_that_cannot_be_drawn_is_refused():
    path = dataclasses.replace(paths.PATHS["path_ref"], nmos=(20.0, 1.0, 4), pmos=(40.0, 1.0, 8))
    print("checking a coupling over a stage pair of 5 um fingers is refused")
    with pytest.raises(path_layout.LayoutError, match="cannot be drawn in a stage band of path_ref"):
        path_layout.path_cell(new_layout(), path)
    with pytest.raises(path_layout.LayoutError, match="cannot be drawn in a stage band of path_ref"):
        path_layout.coupling_units(path)


def test_wrong_kit_is_refused():
    path = dataclasses.replace(paths.PATHS["path_lp"], kit="nokit")
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        path_layout.path_cell(new_layout(), path)


# Ports and labels
@pytest.mark.parametrize("name", list(paths.PATHS))
def test_ports_and_stage_labels_in_top_cell_only(tmp_path, name):
    layout, top = write_path(tmp_path, paths.path(name))
    found = texts(layout, top)
    print(f"{name}: top-cell labels {sorted(found)}")
    expected = PORTS + [f"S{k}" for k in range(1, 6)]
    expected += [f"{node}{k}" for node in "AB" for k in range(1, 6)]
    assert sorted(found) == sorted(expected)

    # Put each label on a metal text layer over its own pin shape
    for text, places in found.items():
        assert len(places) == 1, f"{text} is labelled {len(places)} times"
        info, point = places[0]
        name_text = layer_name(info)
        metal, purpose = name_text.split(".")
        assert purpose == "text" and metal.startswith(("Metal", "TopMetal"))
        pins = inspect.layer_region(layout, top, f"{metal}.pin")
        metal_region = inspect.layer_region(layout, top, metal)
        spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not (pins & spot).is_empty(), f"{text} has no pin shape"
        assert not (metal_region & spot).is_empty(), f"{text} is not on {metal}"

    # Keep every subcell free of labels
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            print(f"{name}: subcell {cell.name} has {len(texts(layout, cell))} labels")
            assert texts(layout, cell) == {}


def test_dc_stage1_has_no_a1_or_b1_label(tmp_path):
    path = dataclasses.replace(paths.PATHS["path_hp"], dc_stage1=True)
    layout, top = write_path(tmp_path, path)
    found = texts(layout, top)
    print(f"dc_stage1: labels {sorted(found)}")
    assert "A1" not in found and "B1" not in found
    assert {"A2", "B2", "VINP", "VINN"} <= set(found)


# Wells
@pytest.mark.parametrize("name", list(paths.PATHS))
def test_buried_layer_leaves_no_pocket(tmp_path, name):
    layout, top = write_path(tmp_path, paths.path(name))
    pockets = inspect.buried_pockets(layout, top)
    print(f"{name}: {pockets.count()} nBuLay pockets")
    assert pockets.is_empty()


def nearest_um(region, reach_um):
    """Smallest distance between two different polygons of `region`, within `reach_um`."""
    pairs = region.isolated_check(int(reach_um * 1000))
    return min((pair.distance() / 1000 for pair in pairs.each()), default=None)


@pytest.mark.parametrize("name", list(paths.PATHS))
def test_stage_wells_keep_the_kit_spacing(tmp_path, name):
    layout, top = write_path(tmp_path, paths.path(name))
    for layer, rule in (("nBuLay", "NBL_c"), ("NWell", "NW_b1")):
        region = inspect.layer_region(layout, top, layer)
        nearest = nearest_um(region, 50.0)
        print(f"{name}: {region.count()} {layer} shapes, nearest two {nearest} um apart, {rule} {kit.rule(rule)} um")
        assert region.count() == 5
        assert nearest is not None and nearest >= kit.rule(rule)


def test_nearest_distance_sees_two_boxes_just_inside_the_rule():
    rule = kit.rule("NBL_c")
    gap = int(round(rule * 1000)) - 5
    region = db.Region([db.Box(0, 0, 2000, 2000), db.Box(2000 + gap, 0, 4000 + gap, 2000)])
    print(f"two boxes {gap / 1000} um apart against {rule} um")
    assert nearest_um(region, 50.0) == pytest.approx(gap / 1000)
    assert nearest_um(region, 50.0) < rule


# Capacitor units
def expected_sides(path, coupling_nodes):
    count, side = path_layout.coupling_units(path)
    return Counter({paths.cap_side_um(paths.STAGE_CAP_FF): 5}) + Counter({side: coupling_nodes * count})


@pytest.mark.parametrize("name", list(paths.PATHS))
def test_units_of_the_schematic_sides(tmp_path, name):
    path = paths.path(name)
    layout, top = write_path(tmp_path, path)
    sides = mim_sides(layout, top)
    print(f"{name}: {len(sides)} MIM units, sides {sorted(set(sides))} um, "
          f"{path_layout.coupling_units(path)} per coupling node")
    assert Counter(sides) == expected_sides(path, 10)


@pytest.mark.parametrize("name, count, side", [("path_lp", 2, 19.945), ("path_hp", 2, 19.945), ("path_ref", 1, 12.855)])
def test_coupling_units_of_each_path(name, count, side):
    units = path_layout.coupling_units(paths.path(name))
    print(f"{name}: {units[0]} units of {units[1]} um per coupling node")
    assert units == (count, side)


def fits(path, count):
    layout = new_layout()
    band = path_layout.draw_band(layout, path)
    cell = path_layout.coupling_cap_cell(layout, "trial", path.coupling_ff, count)
    return path_layout.coupling_misfit(path, band, cell)


@pytest.mark.parametrize("coupling_ff", [54.96, 500.0, 616.0, 617.0, 1200.0, 1240.0, 2500.0])
def test_coupling_count_is_the_least_that_fits(coupling_ff):
    path = dataclasses.replace(paths.PATHS["path_lp"], coupling_ff=coupling_ff)
    count, side = path_layout.coupling_units(path)
    print(f"{coupling_ff} fF: {count} units of {side} um")
    assert fits(path, count) is None
    if count > 1:
        assert fits(path, count - 1) is not None


def test_single_unit_limit_lies_between_616_and_617_ff():
    lp = paths.PATHS["path_lp"]
    below = path_layout.coupling_units(dataclasses.replace(lp, coupling_ff=616.0))
    above = path_layout.coupling_units(dataclasses.replace(lp, coupling_ff=617.0))
    print(f"616 fF: {below}, 617 fF: {above}")
    assert below[0] == 1 and above[0] == 2


def test_unit_taller_than_the_band_misfits():
    path = dataclasses.replace(paths.PATHS["path_lp"], coupling_ff=1200.0)
    reason = fits(path, 1)
    print(f"one unit of 1200 fF: {reason}")
    assert reason == "coupling capacitor of 1200.0 fF is taller than a stage band"


def test_unit_landing_on_the_stage_pair_misfits():
    path = dataclasses.replace(paths.PATHS["path_ref"], nmos=(16.0, 1.0, 4), pmos=(32.0, 1.0, 8), coupling_ff=500.0)
    reason = fits(path, 1)
    print(f"one unit over a pair of 4 um fingers: {reason}")
    assert "more than its band leaves below the coupling lines" in reason
    assert fits(path, path_layout.coupling_units(path)[0]) is None


@pytest.mark.parametrize("name", list(paths.PATHS))
def test_dc_stage1_draws_without_stage_1_coupling(tmp_path, name):
    path = dataclasses.replace(paths.PATHS[name], dc_stage1=True)
    layout, top = write_path(tmp_path, path)
    sides = mim_sides(layout, top)
    gates = inspect.layer_region(layout, top, "Activ") & inspect.layer_region(layout, top, "GatPoly")
    print(f"{name} with dc_stage1: {len(sides)} MIM units, {gates.count()} gates")
    assert path.coupling_count == 8
    assert Counter(sides) == expected_sides(path, 8)
    assert gates.count() == 5 * 2 * (path.nmos[2] + path.pmos[2])


# Stage pairs that do not fit a band
def test_stage_pair_too_tall_for_its_band_is_refused():
    path = dataclasses.replace(paths.PATHS["path_ref"], nmos=(40.0, 1.0, 4), pmos=(80.0, 1.0, 8))
    print("checking a stage pair of 10 um fingers is refused")
    with pytest.raises(path_layout.LayoutError, match="apart, below the kit's NBL_c"):
        path_layout.path_cell(new_layout(), path)


# Floorplan pictures
def test_floorplan_pictures_draw_and_stay_small(tmp_path):
    gds = tmp_path / "gds"
    gds.mkdir()
    for name in paths.PATHS:
        path_layout.path_cell(new_layout(), paths.path(name)).layout.write(str(gds / f"{name}.gds"))
    result = subprocess.run([sys.executable, str(FLOORPLAN), "--gds", str(gds), "--out", str(tmp_path)],
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    for name in paths.PATHS:
        size = (tmp_path / f"{name}.png").stat().st_size
        assert 0 < size < 150_000


def test_floorplan_without_layouts_fails(tmp_path):
    result = subprocess.run([sys.executable, str(FLOORPLAN), "--gds", str(tmp_path / "absent"), "--out", str(tmp_path)],
                            capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0
    assert "missing" in result.stderr
