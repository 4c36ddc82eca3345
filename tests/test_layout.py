# Layout generator tests
import klayout.db as db
import pytest

from scirect import grid, kit
from scirect.build import new_layout
from scirect.layout import cells, inspect
from scirect.layout.draw import Canvas
from scirect.layout.mos import LayoutError, check_size, draw_mos


def write_mos(tmp_path, device, w, l, nf):
    entry = grid.MosEntry(device, w, l, nf)
    canvas = cells.mos_cell(new_layout(), entry)
    path = tmp_path / f"{entry.cell}.gds"
    canvas.layout.write(str(path))
    return path


# Reject bad sizes
@pytest.mark.parametrize(
    "device, w, l, nf, message",
    [
        ("sg13_lv_nmos", 1.0, 0.13, 0, "nf must be"),
        ("sg13_lv_nmos", 1.0, 0.13, -2, "nf must be"),
        ("sg13_lv_nmos", 1.0, 0.13, 1.5, "nf must be"),
        ("sg13_lv_nmos", 0.28, 0.13, 2, "below the kit's minimum"),
        ("sg13_hv_nmos", 0.5, 0.45, 2, "below the kit's minimum"),
        ("sg13_lv_pmos", 1.0, 0.12, 1, "L=0.12 um"),
        ("sg13_hv_pmos", 1.0, 0.395, 1, "L=0.395 um"),
        ("sg13_lv_nmos", 1.0, 0.1325, 1, "grid"),
        ("sg13_lv_nmos", 0.0, 0.13, 1, "positive"),
    ],
)
def test_bad_size_is_rejected(device, w, l, nf, message):
    print(f"checking {device} W={w} L={l} nf={nf} is refused")
    with pytest.raises(LayoutError, match=message):
        check_size(device, w, l, nf)


def test_smallest_legal_sizes_pass():
    for device in kit.devices().values():
        print(f"checking {device.name} at its minimum finger and length")
        check_size(device.name, device.min_finger_width, device.min_length, 1)


def test_unknown_device_is_rejected():
    with pytest.raises(kit.KitError, match="unknown device"):
        check_size("sg13_lv_nfet", 1.0, 0.13, 1)


def test_wrong_kit_is_rejected():
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        check_size("sg13_lv_nmos", 1.0, 0.13, 1, kit_name="nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.layers("nokit")


def test_missing_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.kit_path()


def test_grid_with_bad_row_fails(tmp_path):
    path = tmp_path / "grid.csv"
    path.write_text("device,w_um,l_um,nf\nsg13_lv_nmos,one,0.13,1\n")
    with pytest.raises(ValueError, match="unreadable row"):
        grid.read_mos_grid(path)
    path.write_text("device,w_um,l_um\nsg13_lv_nmos,1,0.13\n")
    with pytest.raises(ValueError, match="columns"):
        grid.read_mos_grid(path)
    with pytest.raises(FileNotFoundError):
        grid.read_mos_grid(tmp_path / "absent.csv")


# Read the drawn gates back from GDS
@pytest.mark.parametrize(
    "device, w, l, nf",
    [
        ("sg13_lv_nmos", 0.15, 0.13, 1),
        ("sg13_lv_nmos", 10.0, 0.5, 10),
        ("sg13_lv_pmos", 20.0, 0.5, 20),
        ("sg13_lv_nmos", 40.0, 0.13, 40),
        ("sg13_hv_nmos", 4.0, 1.0, 4),
        ("sg13_hv_pmos", 0.6, 0.4, 2),
        ("sg13_lv_pmos", 2.5, 2.0, 5),
    ],
)
def test_gates_read_back(tmp_path, device, w, l, nf):
    path = write_mos(tmp_path, device, w, l, nf)
    summary = inspect.gates(path)
    print(f"{path.name}: {summary.count} gates, L {summary.shortest}..{summary.longest}, "
          f"W {summary.narrowest}..{summary.widest}")
    assert summary.count == nf
    assert summary.shortest == pytest.approx(l, abs=1e-6)
    assert summary.longest == pytest.approx(l, abs=1e-6)
    assert summary.narrowest == pytest.approx(w / nf, abs=1e-6)
    assert summary.widest == pytest.approx(w / nf, abs=1e-6)


def two_gates(tmp_path, first, second):
    """Two single-finger devices of different length side by side."""
    layout = new_layout()
    canvas = Canvas(layout, "pair")
    left = draw_mos(canvas, "sg13_lv_nmos", 1.0, first, 1)
    draw_mos(canvas, "sg13_lv_nmos", 2.0, second, 1, x0=left.extent.right + 2000)
    path = tmp_path / f"pair_{first}_{second}.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("first, second", [(0.13, 0.5), (0.5, 0.13)])
def test_extremes_in_both_orders(tmp_path, first, second):
    summary = inspect.gates(two_gates(tmp_path, first, second))
    print(f"lengths {summary.lengths}, widths {summary.widths}")
    assert summary.shortest == pytest.approx(0.13)
    assert summary.longest == pytest.approx(0.5)
    assert summary.narrowest == pytest.approx(1.0)
    assert summary.widest == pytest.approx(2.0)


def test_readback_of_missing_or_empty_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        inspect.gates(tmp_path / "absent.gds")
    layout = new_layout()
    canvas = Canvas(layout, "empty")
    canvas.box("Metal1", 0, 0, 1000, 1000)
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(ValueError, match="no gate"):
        inspect.gates(path)


# Stage pair and isolated well
def test_cc_pair_ports_and_devices(tmp_path):
    canvas = cells.cc_pair_cell(new_layout())
    path = tmp_path / "cc_pair.gds"
    canvas.layout.write(str(path))
    summary = inspect.gates(path)
    print(f"cc_pair: {summary.count} gates, ports {sorted(canvas.ports)}")
    assert sorted(canvas.ports) == ["A", "B", "GND", "IN", "OUT"]
    assert summary.count == 10 + 10 + 20 + 20
    assert sorted(set(round(value, 4) for value in summary.lengths)) == [0.5]


def test_cc_pair_sizes_are_parameters(tmp_path):
    canvas = cells.cc_pair_cell(new_layout(), nmos=(4.0, 0.5, 4), pmos=(8.0, 0.5, 8))
    path = tmp_path / "small_pair.gds"
    canvas.layout.write(str(path))
    assert inspect.gates(path).count == 4 + 4 + 8 + 8


def test_isolated_pwell_has_buried_layer_and_rings(tmp_path):
    canvas = cells.isolated_pwell_cell(new_layout())
    path = tmp_path / "isolated_pwell.gds"
    canvas.layout.write(str(path))
    layout, top = inspect.read_cell(path)
    buried = inspect.layer_region(layout, top, "nBuLay")
    nwell = inspect.layer_region(layout, top, "NWell")
    gate_region = inspect.layer_region(layout, top, "Activ") & inspect.layer_region(layout, top, "GatPoly")
    print(f"ports {sorted(canvas.ports)}, nBuLay {buried.bbox()}, NWell holes {nwell.holes().count()}")
    assert nwell.holes().count() == 1
    assert sorted(canvas.ports) == ["D", "G", "GND", "NR", "PW", "S"]
    assert not gate_region.is_empty()
    assert (gate_region - buried).is_empty()
    assert (gate_region & nwell).is_empty()


def test_isolated_pwell_refuses_pmos():
    with pytest.raises(LayoutError, match="nMOS only"):
        cells.isolated_pwell_cell(new_layout(), device="sg13_lv_pmos")
