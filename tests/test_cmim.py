# cap_cmim array tests
import dataclasses
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from scirect import grid, kit, mim_deck, schematic
from scirect.build import new_layout
from scirect.layout import cmim, inspect
from scirect.layout.mos import LayoutError

ROOT = Path(__file__).resolve().parent.parent
GRID = ROOT / "tests" / "cases" / "cmim_grid.csv"
NETLIST = ROOT / "scripts" / "netlist.sh"
ENTRIES = grid.read_cmim_grid(GRID)

# Kit coefficients as the kit's documentation gives them, in fF/um2 and fF/um
AREA_FF = 1.5
EDGE_FF = 0.040


def write_array(tmp_path, rows, columns, total_ff):
    entry = grid.CmimEntry(rows, columns, total_ff)
    canvas = cmim.cmim_cell(new_layout(), entry)
    path = tmp_path / f"{entry.cell}.gds"
    canvas.layout.write(str(path))
    return path


def shapes(layout, top, name):
    number, datatype = kit.layer(name)
    index = layout.find_layer(number, datatype)
    if index is None:
        return []
    return [shape for shape in top.shapes(index).each()]


def labels(layout, top, metal):
    return {shape.text.string: shape.text for shape in shapes(layout, top, f"{metal}.text") if shape.is_text()}


# Unit size from the total
@pytest.mark.parametrize("total_ff, count", [(600, 1), (600, 4), (600, 6), (54.96, 1), (1000, 9), (250, 2)])
def test_unit_side_matches_formula(total_ff, count):
    side = cmim.unit_side_um(total_ff, count)
    value = count * (AREA_FF * side**2 + EDGE_FF * 4 * side)
    step = kit.grid()
    below = count * (AREA_FF * (side - step) ** 2 + EDGE_FF * 4 * (side - step))
    above = count * (AREA_FF * (side + step) ** 2 + EDGE_FF * 4 * (side + step))
    print(f"{total_ff} fF in {count} units: side {side} um gives {value:.4f} fF")
    assert kit.on_grid(side)
    assert below < total_ff < above
    assert abs(value - total_ff) <= min(abs(below - total_ff), abs(above - total_ff))
    assert cmim.unit_capacitance_ff(side) * count == pytest.approx(value, rel=1e-12)


def test_stage_capacitor_unit_by_hand():
    # 1.5 x 19.945^2 + 0.04 x 4 x 19.945 = 596.7045 + 3.1912 fF
    assert cmim.unit_side_um(600, 1) == pytest.approx(19.945)
    assert cmim.unit_capacitance_ff(19.945) == pytest.approx(599.8957375, rel=1e-9)
    assert cmim.unit_side_um(600, 4) == pytest.approx(9.945)


def test_rule_values_come_from_the_kit():
    rules = cmim.mim_rules()
    print(rules)
    assert rules.area_c == pytest.approx(AREA_FF)
    assert rules.edge_c == pytest.approx(EDGE_FF)
    assert rules.width == 1140 and rules.space == 600 and rules.metal5_enclosure == 600
    assert rules.min_area == pytest.approx(1.3) and rules.max_area == pytest.approx(5625)
    assert rules.max_c == pytest.approx(8000)


@pytest.mark.parametrize("text, value", [("1.5m", 1.5e-3), ("40p", 40e-12), ("1.14u", 1.14e-6), ("8p", 8e-12), (5625.0, 5625.0)])
def test_quantity_reads_si_prefixes(monkeypatch, text, value):
    monkeypatch.setattr(kit, "rules", lambda kit_name=kit.KIT_NAME: {"x": text})
    assert kit.quantity("x") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["1.5 mF", "40x", "", "m"])
def test_quantity_refuses_a_garbled_value(monkeypatch, text):
    monkeypatch.setattr(kit, "rules", lambda kit_name=kit.KIT_NAME: {"x": text})
    with pytest.raises(kit.KitError, match="unreadable"):
        kit.quantity("x")
    with pytest.raises(kit.KitError, match="not in the kit's tech file"):
        kit.quantity("absent")


# Refuse sizes just past each kit limit
@pytest.mark.parametrize(
    "side, message",
    [
        (1.135, "minimum MIM width"),
        (1.14, "minimum MIM area"),
        (72.98, "outside the kit's range"),
        (75.005, "maximum MIM area"),
        (10.0025, "grid"),
        (5.995, "array's minimum 6.0 um"),
    ],
)
def test_unit_past_a_limit_is_refused(side, message):
    print(f"side {side} um must be refused: {message}")
    with pytest.raises(LayoutError, match=message):
        cmim.check_unit(side)


@pytest.mark.parametrize("side", [6.0, 72.975, 20.0])
def test_unit_at_a_limit_passes(side):
    print(f"side {side} um is legal, {cmim.unit_capacitance_ff(side):.2f} fF")
    assert cmim.check_unit(side) == side


def test_kit_minimum_unit_is_refused():
    # The kit's smallest unit read c_ratio 1.27 to 1.33 on the earlier drawing
    entry = grid.CmimEntry(1, 1, 2.15)
    print(f"{entry.cell}: the kit allows 1.145 um, the array refuses it")
    message = "extracted parasitic of a smaller unit exceeds the mim_value accuracy"
    with pytest.raises(LayoutError, match=message):
        cmim.check_unit(1.145)
    with pytest.raises(LayoutError, match=message):
        cmim.cmim_cell(new_layout(), entry)
    with pytest.raises(LayoutError, match=message):
        mim_deck.deck([entry])


def test_limits_that_do_not_bind_today(monkeypatch):
    # The kit's cmim_maxLW and cmim_minC lie beyond its area rules; move them in to reach them
    rules = cmim.mim_rules()
    monkeypatch.setattr(cmim, "mim_rules", lambda: dataclasses.replace(rules, max_side=10.0))
    cmim.check_unit(10.0)
    with pytest.raises(LayoutError, match="above the kit's maximum 10.0 um"):
        cmim.check_unit(10.005)
    monkeypatch.setattr(cmim, "mim_rules", lambda: dataclasses.replace(rules, min_c=149.9))
    cmim.check_unit(9.945)
    with pytest.raises(LayoutError, match="outside the kit's range"):
        cmim.check_unit(9.94)


@pytest.mark.parametrize(
    "total_ff, count, message",
    [
        (2.14, 1, "minimum MIM area"),
        (2.15, 1, "array's minimum"),
        (50, 2, "array's minimum"),
        (54.9, 1, "array's minimum"),
        (8002, 1, "outside the kit's range"),
        (2 * 8002, 2, "outside the kit's range"),
        (600, 0, "unit count"),
        (600, 1.0, "unit count"),
        (0, 1, "positive"),
        (-600, 1, "positive"),
    ],
)
def test_total_past_a_limit_is_refused(total_ff, count, message):
    print(f"{total_ff} fF in {count} units must be refused: {message}")
    with pytest.raises(LayoutError, match=message):
        cmim.unit_side_um(total_ff, count)


@pytest.mark.parametrize("rows, columns", [(0, 1), (1, 0), (2.0, 1)])
def test_bad_array_shape_is_refused(rows, columns):
    with pytest.raises(LayoutError, match="whole number"):
        cmim.draw_cmim_array(cmim.Canvas(new_layout(), "bad"), rows, columns, 600)


# Read the arrays back from GDS
@pytest.mark.parametrize("entry", ENTRIES, ids=[entry.cell for entry in ENTRIES])
def test_array_reads_back(tmp_path, entry):
    path = write_array(tmp_path, entry.rows, entry.columns, entry.total_ff)
    layout, top = inspect.read_cell(path)
    side = cmim.unit_side_um(entry.total_ff, entry.count)
    rules = cmim.mim_rules()
    mim = inspect.layer_region(layout, top, "MIM")
    vias = inspect.layer_region(layout, top, "Vmim")
    metal5 = inspect.layer_region(layout, top, "Metal5")
    metal6 = inspect.layer_region(layout, top, "TopMetal1")
    units = [polygon.bbox() for polygon in mim.each()]
    area = mim.area() * layout.dbu**2
    print(f"{entry.cell}: {len(units)} units of {side} um, MIM {area:.3f} um2, "
          f"{vias.count()} Vmim merged regions, cell {top.bbox().width() / 1000} x {top.bbox().height() / 1000} um")

    # Count equal square units
    assert len(units) == entry.count
    for unit in units:
        assert unit.width() == unit.height() == round(side * 1000)
    assert area == pytest.approx(entry.count * side**2, rel=1e-9)

    # Connect every unit through its own vias to one sheet of each plate
    for unit in units:
        inside = vias & db.Region(unit.enlarged(-rules.via_enclosure, -rules.via_enclosure))
        assert not inside.is_empty()
    assert (vias - mim.sized(-rules.via_enclosure)).is_empty()
    assert (vias - metal6).is_empty()
    assert (mim - metal5.sized(-rules.metal5_enclosure)).is_empty()
    assert metal5.count() == 1
    assert metal6.count() == 1

    # Keep TopMetal1 inside every MIM edge but for the bridges, whose area adds up by hand
    inset = cmim.TOP_INSET / 1000
    bridge = rules.top_width / 1000
    gap = rules.space / 1000
    reach = rules.metal5_enclosure / 1000 + bridge
    patches = entry.count * (side - 2 * inset) ** 2
    joins = (entry.count - 1) * bridge * (gap + 2 * inset)
    port = bridge * (inset + reach)
    metal6_area = metal6.area() * layout.dbu**2
    print(f"TopMetal1 {metal6_area:.4f} um2: patches {patches:.4f}, bridges {joins:.4f}, port {port:.4f}")
    assert metal6_area == pytest.approx(patches + joins + port, abs=1e-6)
    assert (vias.sized(rules.top_via_enclosure) - metal6).is_empty()
    assert (vias - mim.sized(-cmim.TOP_INSET - rules.top_via_enclosure)).is_empty()
    outside = (metal6 - mim).area() * layout.dbu**2
    assert outside == pytest.approx((entry.count - 1) * bridge * gap + bridge * reach, abs=1e-6)

    # Label both ports on their plates' metal
    plus = labels(layout, top, "TopMetal1")
    minus = labels(layout, top, "Metal5")
    assert sorted(plus) == ["PLUS"] and sorted(minus) == ["MINUS"]
    plus_point = db.Box(plus["PLUS"].x, plus["PLUS"].y, plus["PLUS"].x + 1, plus["PLUS"].y + 1)
    minus_point = db.Box(minus["MINUS"].x, minus["MINUS"].y, minus["MINUS"].x + 1, minus["MINUS"].y + 1)
    assert not (metal6 & db.Region(plus_point)).is_empty()
    assert not (metal5 & db.Region(minus_point)).is_empty()
    assert (inspect.layer_region(layout, top, "TopMetal1.pin") - metal6).is_empty()
    assert (inspect.layer_region(layout, top, "Metal5.pin") - metal5).is_empty()

    # Give PLUS a pad of TopMetal1's minimum width beyond the bottom plate
    plus_pin = inspect.layer_region(layout, top, "TopMetal1.pin").bbox()
    plate = metal5.bbox()
    assert plus_pin.width() == plus_pin.height() == rules.top_width
    assert plus_pin.bottom == plate.top

    # Keep the port strips clear of the other plate
    assert (inspect.layer_region(layout, top, "Metal5.pin") & metal6).is_empty()
    assert (inspect.layer_region(layout, top, "TopMetal1.pin") & metal5).is_empty()


def test_ports_of_the_canvas():
    canvas = cmim.cmim_cell(new_layout(), grid.CmimEntry(2, 3, 600))
    print(f"ports {sorted(canvas.ports)}")
    assert sorted(canvas.ports) == ["MINUS", "PLUS"]
    assert canvas.ports["PLUS"][0][0] == "TopMetal1"
    assert canvas.ports["MINUS"][0][0] == "Metal5"


# Grid file
def test_grid_names():
    names = [entry.cell for entry in ENTRIES]
    print(names)
    assert "cmim_1x1_600f" in names and "cmim_2x2_600f" in names
    assert any(entry.rows != entry.columns for entry in ENTRIES)
    smallest = min(cmim.unit_side_um(entry.total_ff, entry.count) for entry in ENTRIES)
    assert smallest == pytest.approx(cmim.MIN_SIDE_UM)
    assert "cmim_1x1_54p96f" in names
    assert grid.CmimEntry(1, 2, 2.15).cell == "cmim_1x2_2p15f"


@pytest.mark.parametrize(
    "text, error, message",
    [
        ("rows,columns,total_ff\n2,two,600\n", ValueError, "unreadable row"),
        ("rows,columns,total_ff\n2,2\n", ValueError, "unreadable row"),
        ("rows,columns,total_ff\n2,2,6e2f\n", ValueError, "unreadable row"),
        ("rows,columns,total_ff\n0,2,600\n", ValueError, "at least 1"),
        ("rows,columns,total_ff\n2,2,-600\n", ValueError, "at least 1"),
        ("rows,columns\n2,2\n", ValueError, "columns"),
        ("columns,rows,total_ff\n2,3,600\n", ValueError, "columns"),
        ("rows,columns,total_ff\n", ValueError, "no entries"),
        ("rows,columns,total_ff\n2,2,600\n2,2,600.0\n", ValueError, "repeated"),
    ],
)
def test_bad_grid_fails(tmp_path, text, error, message):
    path = tmp_path / "grid.csv"
    path.write_text(text)
    print(f"grid case: {message}")
    with pytest.raises(error, match=message):
        grid.read_cmim_grid(path)


def test_missing_grid_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        grid.read_cmim_grid(tmp_path / "absent.csv")


# Schematics and their netlists
def run_netlist(schematic_path, out_dir):
    return subprocess.run(["bash", str(NETLIST), str(schematic_path), str(out_dir)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def read_units(path):
    subckt, units = None, []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            subckt = (words[1], words[2:])
        elif not words[0].startswith("."):
            units.append((words[0], words[1:3], words[3], dict(word.split("=", 1) for word in words[4:])))
    assert subckt is not None, f"{path}: no .subckt line"
    return subckt, units


@pytest.fixture(scope="module")
def cmim_netlists(tmp_path_factory):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH; the netlist tests need it")
    folder = tmp_path_factory.mktemp("cmim")
    assert schematic.main(["--cmim-grid", str(GRID), "--out", str(folder / "sch")]) == 0
    for entry in ENTRIES:
        result = run_netlist(folder / "sch" / f"{entry.cell}.sch", folder / "spice")
        print(f"netlisted {entry.cell}: exit {result.returncode}")
        assert result.returncode == 0, result.stderr
    return folder / "spice"


@pytest.mark.parametrize("entry", ENTRIES, ids=[entry.cell for entry in ENTRIES])
def test_cmim_netlist(cmim_netlists, entry):
    (name, ports), units = read_units(cmim_netlists / f"{entry.cell}.spice")
    side = cmim.unit_side_um(entry.total_ff, entry.count)
    print(f"{entry.cell}: {len(units)} units, ports {ports}")
    assert name == entry.cell
    assert ports == ["PLUS", "MINUS"]
    assert len(units) == entry.count
    assert len({unit[0] for unit in units}) == entry.count
    for instance, nets, model, params in units:
        assert instance.startswith("XC")
        assert nets == ["PLUS", "MINUS"]
        assert model == "cap_cmim"
        assert params["w"] == params["l"] == f"{side:.10g}u"
        assert params["m"] == "1"


def test_schematic_cli_refuses_a_bad_cmim_grid(tmp_path):
    path = tmp_path / "grid.csv"
    path.write_text("rows,columns,total_ff\n1,1,600\n1,1,2.14\n")
    result = subprocess.run([sys.executable, "-m", "scirect.schematic", "--grid", str(ROOT / "tests" / "cases" / "mos_grid.csv"),
                             "--cmim-grid", str(path), "--out", str(tmp_path / "out")],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(f"exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert "minimum MIM area" in result.stderr
    assert not (tmp_path / "out").exists()


def test_schematic_cli_needs_a_grid(tmp_path):
    result = subprocess.run([sys.executable, "-m", "scirect.schematic", "--out", str(tmp_path / "out")],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "--cmim-grid" in result.stderr


# Mim bench deck
def test_deck_covers_every_grid_cell():
    text = mim_deck.deck(ENTRIES)
    lines = text.splitlines()
    instances = [line.split() for line in lines if line.startswith("XL")]
    print(f"{len(instances)} arrays, {text.count('print c_ratio')} prints")
    assert sorted(words[-1] for words in instances) == sorted(entry.cell for entry in ENTRIES)
    assert text.count("print c_ratio") == len(ENTRIES)
    assert "{vdd}" in text
    for index, entry in enumerate(ENTRIES, start=1):
        side = cmim.unit_side_um(entry.total_ff, entry.count)
        units = [line for line in lines if line.startswith(f"XU{index}_")]
        assert len(units) == entry.count
        assert all(line.endswith(f"cap_cmim w={side:.10g}u l={side:.10g}u m=1") for line in units)
        assert f"XL{index} plus_l{index} 0 {entry.cell}" in lines
        assert all(f" plus_u{index} 0 cap_cmim" in line for line in units)


def test_deck_cli_refuses_a_bad_grid(tmp_path):
    path = tmp_path / "grid.csv"
    path.write_text("rows,columns,total_ff\n1,1,six\n")
    out = tmp_path / "mim.sp"
    assert mim_deck.main(["--grid", str(path), "--out", str(out)]) != 0
    assert not out.exists()
    assert mim_deck.main(["--grid", str(tmp_path / "absent.csv"), "--out", str(out)]) != 0
    assert not out.exists()


# Hand check of the measured capacitance
def test_schematic_array_capacitance_by_hand(cmim_netlists, ngspice, tmp_path):
    entry = grid.CmimEntry(2, 3, 600)
    side = cmim.unit_side_um(entry.total_ff, entry.count)
    expected = entry.count * (AREA_FF * side**2 + EDGE_FF * 4 * side)

    # Run the schematic netlist with the bench's own measurement
    shutil.copy(kit.spiceinit(), tmp_path / ".spiceinit")
    models = kit.kit_path() / "libs.tech" / "ngspice" / "models" / "cornerCAP.lib"
    deck = tmp_path / "hand.sp"
    deck.write_text("\n".join([
        "* cap_cmim array against its hand value",
        f".lib {models} cap_typ",
        f".include {cmim_netlists / (entry.cell + '.spice')}",
        "V1 plus 0 dc 1.2 ac 1",
        f"X1 plus 0 {entry.cell}",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {mim_deck.FREQUENCY:g} {mim_deck.FREQUENCY:g}",
        f"let c_ff = {mim_deck.capacitance_ff('v1')}",
        "print c_ff",
        ".endc",
        ".end",
    ]) + "\n")
    result = ngspice(deck, check=False)
    found = re.findall(r"^c_ff\s*=\s*(\S+)", result.stdout, re.M)
    assert result.returncode == 0, result.stdout + result.stderr
    assert len(found) == 1, result.stdout
    measured = float(found[0])
    print(f"{entry.cell}: ngspice {measured:.4f} fF, hand {expected:.4f} fF "
          f"({entry.count} x (1.5 x {side}^2 + 0.04 x 4 x {side}))")

    # Tight enough to miss neither the perimeter term (1.3 % here) nor a swap of the two terms
    assert measured == pytest.approx(expected, rel=0.005)
    swapped = entry.count * (EDGE_FF * side**2 + AREA_FF * 4 * side)
    area_only = entry.count * AREA_FF * side**2
    assert not math.isclose(measured, swapped, rel_tol=0.005)
    assert not math.isclose(measured, area_only, rel_tol=0.005)
