# Comparator bench tests
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from scirect import compbench, kit, pathbench
from scirect.compbench import CompBenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "comparator"

spec = importlib.util.spec_from_file_location("comparator_bench", ROOT / "benches" / "comparator.py")
comparator_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(comparator_bench)

REF_LINES = [
    "XCA a VINP cap_cmim w=10u l=10u",
    "XCB b VINN cap_cmim w=10u l=10u",
    "XMN a b GND GND sg13_lv_nmos w=1u l=1u",
    "XMP VREF a b VREF sg13_lv_pmos w=1u l=1u",
    "Cw1 a b 2f",
]
COMPARATOR_LINES = [
    "XMP1 n1 n1 VREF VREF sg13_hv_pmos w=0.3u l=40u",
    "XMN1 n1 n1 GND GND sg13_hv_nmos w=0.3u l=40u",
    "XMP2 VO n1 VOUT VOUT sg13_hv_pmos w=0.3u l=40u",
    "XMPD DRV VO VDRV VDRV sg13_hv_pmos w=0.3u l=3u",
    "XMND DRV VO GND GND sg13_hv_nmos w=3u l=0.45u",
]


def selector(*extra, ports="VINP VINN VOUT VREF VO DRV VDRV GND"):
    body = "\n".join([*REF_LINES, *COMPARATOR_LINES, *extra])
    return f"* test selector\n.subckt selector {ports}\n{body}\n.ends selector\n"


def element(deck, name):
    """The words of the one deck line that starts with name."""
    found = [line.split() for line in deck.splitlines() if line.split()[:1] == [name]]
    assert len(found) == 1, f"{len(found)} lines for {name}"
    return found[0]


def split_of(text):
    return compbench.split(compbench.read_cell(text, "selector", "test").elements)


def names(items):
    return {item.name for item in items}


# Split

def test_split_places_every_element():
    result = split_of(selector())
    print(f"REF {sorted(names(result.ref))}, comparator {sorted(names(result.comparator))}")
    assert names(result.ref) == {"XCA", "XCB", "XMN", "XMP", "Cw1"}
    assert names(result.comparator) == {"XMP1", "XMN1", "XMP2", "XMPD", "XMND"}
    assert result.dropped == [] and result.loads == []


def test_device_reached_from_both_parts_fails():
    with pytest.raises(CompBenchError, match="reached from both") as error:
        split_of(selector("XMX a VO GND GND sg13_hv_nmos w=1u l=1u"))
    print(error.value)


def test_drawn_capacitor_between_the_parts_joins_them_and_fails():
    with pytest.raises(CompBenchError, match="reached from both"):
        split_of(selector("XCX a VO cap_cmim w=10u l=10u"))


def test_wiring_capacitance_just_inside_the_limit_is_dropped():
    result = split_of(selector("Cx1 VINP VOUT 0.6f", "Cx2 b n1 0.39f"))
    print(f"dropped {sorted(names(result.dropped))}, {result.dropped_total * 1e15:.4f} fF")
    assert names(result.dropped) == {"Cx1", "Cx2"}
    assert result.dropped_total == pytest.approx(0.99e-15)
    assert "Cx1" not in names(result.ref) | names(result.comparator)


def test_wiring_capacitance_just_past_the_limit_fails():
    with pytest.raises(CompBenchError, match="1.01 fF, more than 1 fF"):
        split_of(selector("Cx1 VINP VOUT 1.01f"))


def test_small_capacitances_past_the_limit_together_fail():
    with pytest.raises(CompBenchError, match="3 capacitors between the parts add up to 1.1 fF"):
        split_of(selector("Cx1 a VO 0.4f", "Cx2 b VOUT 0.4f", "Cx3 VINN n1 0.3f"))


def test_vref_to_gnd_devices_go_with_the_comparator():
    result = split_of(selector("Cl VREF GND 5f", "XML VREF VREF GND GND sg13_hv_nmos w=1u l=1u"))
    assert {"Cl", "XML"} <= names(result.comparator)
    assert names(result.loads) == {"Cl", "XML"}
    assert not {"Cl", "XML"} & names(result.ref)


def test_device_reached_from_neither_part_fails():
    with pytest.raises(CompBenchError, match="reached from neither part: XMZ"):
        split_of(selector("XMZ z z GND GND sg13_hv_nmos w=1u l=1u"))


def test_missing_parts_fail():
    only_comparator = "\n".join(COMPARATOR_LINES)
    with pytest.raises(CompBenchError, match="no REF part"):
        compbench.split(compbench.read_cell(
            f".subckt selector VINP VINN VOUT VREF VO DRV VDRV GND\n{only_comparator}\n.ends\n").elements)
    only_ref = "\n".join(REF_LINES)
    with pytest.raises(CompBenchError, match="no comparator part"):
        compbench.split(compbench.read_cell(
            f".subckt selector VINP VINN VOUT VREF VO DRV VDRV GND\n{only_ref}\n.ends\n").elements)


@pytest.mark.parametrize("line, message", [
    ("L1 a b 1n", "does not read"),
    ("Cw9 a b 2x", "not a number"),
    ("Cw9 a b", "needs two nets and a value"),
    ("X9 a b GND unknown_cell", "neither a kit device"),
    ("X9 a b GND sg13_lv_nmos w=1u l=1u", "needs 4 nets"),
    (".include other.spice", "inside selector"),
])
def test_garbled_or_unknown_statement_fails(line, message):
    with pytest.raises(CompBenchError, match=message):
        compbench.read_cell(selector(line), "selector", "test")


def test_wrong_ports_missing_cell_and_empty_netlist_fail(tmp_path):
    with pytest.raises(CompBenchError, match="the bench needs"):
        compbench.read_cell(selector(ports="VINP VINN VOUT VREF VO DRV GND"), "selector", "test")
    with pytest.raises(CompBenchError, match="no subcircuit selector"):
        compbench.read_cell(selector().replace("selector", "other"), "selector", "test")
    with pytest.raises(CompBenchError, match="no subcircuit selector"):
        compbench.read_cell("", "selector", "test")
    with pytest.raises(CompBenchError, match="cannot read the netlist"):
        compbench.write_parts(tmp_path / "missing.spice", tmp_path / "parts", report=print)


def test_ref_net_named_out_fails(tmp_path):
    netlist = tmp_path / "selector.spice"
    netlist.write_text(selector().replace(" a ", " out "))
    with pytest.raises(CompBenchError, match="named OUT"):
        compbench.write_parts(netlist, tmp_path / "parts", report=print)


def test_part_files_rename_vref_and_keep_the_comparator_whole(tmp_path):
    netlist = tmp_path / "selector.spice"
    netlist.write_text(selector("Cx1 VINP VOUT 0.2f"))
    parts = compbench.write_parts(netlist, tmp_path / "parts", report=print)
    ref = parts.ref.read_text()
    comparator = parts.comparator.read_text()
    print(ref + comparator)
    assert ".subckt selector_ref VINP VINN OUT GND" in ref
    assert "XMP OUT a b OUT sg13_lv_pmos w=1u l=1u" in ref
    assert "VREF" not in ref and "Cx1" not in ref + comparator
    assert ".subckt selector_comparator VOUT VREF VDRV VO DRV GND" in comparator
    assert all(line in comparator for line in COMPARATOR_LINES)


def test_stand_in_splits_into_the_extracted_ref_path_and_the_comparator(tmp_path):
    lines = []
    parts = compbench.write_parts(CASES / "selector_flat.spice", tmp_path, report=lines.append)
    print(lines)
    result = parts.split
    mos = [item for item in result.ref if item.kind == "mos"]
    assert len(mos) == 120 and len(result.ref) == 217
    assert names(result.loads) == {"Cw0"}
    assert len(result.comparator) == 18 and result.dropped == []
    assert all(item.name.startswith("XM") for item in result.comparator if item.kind == "mos")

    # Merge the REF part but never the comparator
    simulated = compbench.ref_netlist(parts, True, lines.append)
    print(lines[-1])
    assert simulated.name == "selector_ref.merged.spice" and "120 MOS device lines merged into 20" in lines[-1]
    assert compbench.ref_netlist(parts, False, print) == parts.ref


def test_hierarchical_netlist_splits_by_instance(tmp_path):
    parts = compbench.write_parts(CASES / "selector_hier.spice", tmp_path, report=print)
    assert names(parts.split.ref) == {"xref"} and names(parts.split.comparator) == {"xcomp"}
    ref = parts.ref.read_text()
    assert ".subckt path_ref VINP VINN OUT GND" in ref and ".subckt path_ref_stage" in ref
    assert "xref VINP VINN OUT GND path_ref" in ref and ".subckt comparator" not in ref
    assert ".subckt comparator" in parts.comparator.read_text()

    # Keep the schematic's grouped fingers as they are
    lines = []
    assert compbench.ref_netlist(parts, True, lines.append) == parts.ref
    assert "grouped fingers" in lines[0]


def test_subcircuit_used_by_both_parts_fails(tmp_path):
    netlist = tmp_path / "selector.spice"
    netlist.write_text(selector("XU1 a GND unit", "XU2 n1 GND unit")
                       + ".subckt unit A B\nXM A A B B sg13_hv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(CompBenchError, match="unit are used by both parts"):
        compbench.write_parts(netlist, tmp_path / "parts", report=print)


# Crossing

def ref_curve(volts, top=1.63, resistance=0.6e6):
    return (top - volts) / resistance


def comparator_curve(volts, current=2e-9, top=1.63, slope=0.136):
    return current * math.exp((volts - top) / slope)


def exact_root(first, second, low, high):
    for _ in range(200):
        middle = (low + high) / 2
        if (first(middle) - second(middle) > 0) == (first(high) - second(high) > 0):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def close_enough(found, first, second, root):
    # Either stop rule leaves the root within its tolerance
    return (abs(first(found.volts) - second(found.volts)) <= compbench.CURRENT_TOLERANCE
            or abs(found.volts - root) <= compbench.VOLTS_TOLERANCE)


@pytest.mark.parametrize("current", [2e-9, 40e-9])
def test_crossing_finds_the_operating_vref(current):
    def comparator(volts):
        return comparator_curve(volts, current)

    root = exact_root(ref_curve, comparator, 1.3, 1.63)
    found = compbench.crossing(ref_curve, comparator, 1.63, 1.48, step=1e-3)
    print(f"{current * 1e9:g} nA: root {root:.6f} V, found {found.volts:.6f} V in {len(found.points)} points, "
          f"{found.reason}")
    assert close_enough(found, ref_curve, comparator, root)


def test_crossing_is_the_same_with_the_currents_in_either_order():
    one = compbench.crossing(ref_curve, comparator_curve, 1.63, 1.48, step=1e-3)
    other = compbench.crossing(comparator_curve, ref_curve, 1.63, 1.48, step=1e-3)
    print(f"{one.volts:.6f} V and {other.volts:.6f} V")
    assert one.volts == pytest.approx(other.volts, abs=1e-12)


def test_crossing_is_approached_from_both_sides():
    def comparator(volts):
        return comparator_curve(volts, 40e-9, slope=0.03)

    root = exact_root(ref_curve, comparator, 1.3, 1.63)
    found = compbench.crossing(ref_curve, comparator, 1.63, 1.48, step=1e-3, current_tolerance=1e-14,
                               volts_tolerance=1e-9, limit=40)
    tried = [volts for volts, _, _ in found.points]
    print(f"root {root:.6f} V, tried {[round(volts, 6) for volts in tried]}")
    assert any(volts > root for volts in tried[2:]) and any(volts < root for volts in tried[2:])
    assert found.volts == pytest.approx(root, abs=1e-6)


def test_crossing_above_the_curves_rising_slope_is_found():
    # A second curve that falls faster than the first puts the crossing where the difference rises
    def first(volts):
        return 1e-8 * (1.7 - volts)

    def second(volts):
        return 5e-8 * (1.62 - volts)

    found = compbench.crossing(first, second, 1.65, 1.5, step=2e-3)
    assert found.volts == pytest.approx(1.6, abs=compbench.VOLTS_TOLERANCE)


def test_no_crossing_in_range_fails():
    def comparator(volts):
        return 1e-6

    with pytest.raises(CompBenchError, match="no crossing between") as error:
        compbench.crossing(ref_curve, comparator, 1.63, 1.48, step=20e-3)
    print(error.value)


def test_crossing_past_its_point_limit_fails():
    def comparator(volts):
        return comparator_curve(volts, 40e-9)

    found = compbench.crossing(ref_curve, comparator, 1.63, 1.48, step=1e-3)
    needed = len(found.points)
    print(f"{needed} points needed")
    compbench.crossing(ref_curve, comparator, 1.63, 1.48, step=1e-3, limit=needed)
    with pytest.raises(CompBenchError, match=f"no crossing within {needed - 1} points"):
        compbench.crossing(ref_curve, comparator, 1.63, 1.48, step=1e-3, limit=needed - 1)


def test_crossing_refuses_a_garbled_current_and_an_empty_range():
    with pytest.raises(CompBenchError, match="not a finite number"):
        compbench.crossing(ref_curve, lambda volts: float("nan"), 1.63, 1.48)
    with pytest.raises(CompBenchError, match="is empty"):
        compbench.crossing(ref_curve, comparator_curve, 1.48, 1.63)


def test_operating_point_steps_by_the_comparator_current_times_the_output_resistance():
    found = compbench.operating_point(ref_curve, comparator_curve, 1.63)
    second = found.points[1][0]
    print(f"first step to {second:.6f} V")
    assert 1.63 - second == pytest.approx(comparator_curve(1.63) * compbench.OUTPUT_RESISTANCE)


# Trips

def ramp(start, stop, trip_at, rising, points=1001, level=0.8):
    """VOUT from start to stop and DRV switching between 2 x level and 0 at VOUT = trip_at."""
    times = np.linspace(0.0, 1e-3, points)
    vout = np.linspace(start, stop, points)
    past = vout >= trip_at if rising else vout <= trip_at
    before = 2 * level if rising else 0.0
    drv = np.where(past, 2 * level - before, before)
    return times, vout, drv


def test_rising_trip_is_read_where_drv_falls():
    times, vout, drv = ramp(1.0, 2.0, 1.6005, True)
    found = compbench.trip(times, vout, drv, 0.8, True)
    print(f"rising trip {found.volts:.5f} V")
    assert found.volts == pytest.approx(1.6005, abs=1e-3)


def test_falling_trip_is_read_where_drv_rises():
    times, vout, drv = ramp(2.0, 1.0, 1.3005, False)
    found = compbench.trip(times, vout, drv, 0.8, False)
    assert found.volts == pytest.approx(1.3005, abs=1e-3)


def test_trip_interpolates_between_samples():
    times = np.array([0.0, 1.0, 2.0])
    found = compbench.trip(times, np.array([1.0, 1.1, 1.2]), np.array([1.6, 1.2, 0.0]), 0.8, True)
    assert found.moment == pytest.approx(4 / 3) and found.volts == pytest.approx(1.1 + 0.1 / 3)


def test_missing_trip_fails():
    times, vout, drv = ramp(1.0, 2.0, 2.5, True)
    with pytest.raises(CompBenchError, match="never crosses"):
        compbench.trip(times, vout, drv, 0.8, True)


def test_doubled_trip_fails():
    times, vout, drv = ramp(1.0, 2.0, 1.5, True)
    drv[(vout > 1.6) & (vout < 1.7)] = 1.6
    with pytest.raises(CompBenchError, match="3 times") as error:
        compbench.trip(times, vout, drv, 0.8, True)
    print(error.value)


def test_swapped_edge_is_caught():
    times, vout, _ = ramp(1.0, 2.0, 1.6, True)
    _, _, drv = ramp(2.0, 1.0, 1.6, False)
    with pytest.raises(CompBenchError, match="swapped edge"):
        compbench.trip(times, vout, drv, 0.8, True)


def test_ramp_in_the_wrong_direction_and_garbled_records_fail():
    times, vout, drv = ramp(2.0, 1.0, 1.6, False)
    with pytest.raises(CompBenchError, match="not up"):
        compbench.trip(times, vout, drv, 0.8, True)
    drv[10] = np.nan
    with pytest.raises(CompBenchError, match="not finite"):
        compbench.trip(times, vout, drv, 0.8, False)
    with pytest.raises(CompBenchError, match="points"):
        compbench.trip(times, vout[:-1], drv[:-1], 0.8, False)


def delayed_comparator(rise, fall, delay, rest=True):
    """A ramp_run stand-in: DRV switches a fixed delay after VOUT passes its static trip.

    With rest, a ramp that asks for a start state begins at rest in it where that state exists.
    """
    def run(parts, header, vref, corners, step, folder, label, state=None):
        moments = np.array([moment for moment, _ in corners])
        levels = np.array([volts for _, volts in corners])
        times = np.linspace(0.0, moments[-1], 20001)
        vout = np.interp(times, moments, levels)
        late = np.interp(times - delay, moments, levels)
        high = np.empty_like(times)
        low_state = late[0] < rise
        if rest and state == "low":
            low_state = levels[0] < rise
        elif rest and state == "high":
            low_state = not levels[0] > fall
        elif not rest and state is not None:
            low_state = state == "high"
        high[0] = low_state
        for index, volts in enumerate(late[1:], start=1):
            low_state = volts < rise if low_state else volts <= fall
            high[index] = low_state
        return times, vout, vref * high, len(times)
    return run


def test_slow_ramps_find_both_trips_of_a_lagging_comparator(monkeypatch):
    lines = []
    monkeypatch.setattr(compbench, "ramp_run", delayed_comparator(1.6313, 1.3702, 50e-6))
    found = compbench.trips(None, None, 1.6312, Path("unused"), lines.append)
    print("\n".join(lines))
    assert found.rising == pytest.approx(1.6313, abs=0.5e-3)
    assert found.falling == pytest.approx(1.3702, abs=0.5e-3)
    assert found.coarse_rising > found.rising and found.coarse_falling < found.falling
    assert sum("slow falling ramp" in line for line in lines) == 1


def test_slow_ramp_moves_out_when_the_coarse_lag_exceeds_its_reach(monkeypatch):
    # A 1 ms lag puts the coarse trips 90 mV late, beyond the first slow ramp's 60 mV reach
    lines = []
    monkeypatch.setattr(compbench, "ramp_run", delayed_comparator(1.6313, 1.3702, 1e-3))
    found = compbench.trips(None, None, 1.6312, Path("unused"), lines.append)
    print("\n".join(lines))
    assert found.coarse_falling < 1.3702 - compbench.REFINE_SPAN
    assert found.rising == pytest.approx(1.6313, abs=4e-3)
    assert found.falling == pytest.approx(1.3702, abs=4e-3)
    assert sum("slow falling ramp" in line for line in lines) == 2
    assert any("starts switched" in line for line in lines)


def test_slow_ramp_that_always_starts_switched_fails(monkeypatch):
    monkeypatch.setattr(compbench, "ramp_run", delayed_comparator(1.6313, 1.3702, 50e-6, rest=False))
    with pytest.raises(CompBenchError, match=f"in {compbench.REFINE_TRIES} ramps"):
        compbench.trips(None, None, 1.6312, Path("unused"), print)


def test_unknown_start_state_fails():
    with pytest.raises(CompBenchError, match="unknown start state"):
        compbench.ramp_deck(compbench.Parts(Path("ref.spice"), Path("comparator.spice"), None), "header.spice", 1.6,
                            [(0.0, 1.0), (1e-3, 1.1)], 1e-6, "middle")


# Comparator DC

def write_raw(path, plotname, names, rows):
    lines = ["Title: * comparator test case", "Date: none", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'current' if name.startswith('i(') else 'voltage'}"
              for index, name in enumerate(names)]
    lines.append("Values:")
    for number, row in enumerate(rows):
        lines.append(f" {number}\t{row[0]!r}")
        lines += [f"\t{value!r}" for value in row[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


DC_NAMES = ["v(vo)", "v(drv)", "i(vref)", "i(vout)", "v(xcomp.n1)"]


def test_source_currents_are_printed_as_magnitudes(tmp_path):
    path = write_raw(tmp_path / "dc.raw", "Operating Point", DC_NAMES, [[0.7e-3, 1.63, -2.1e-9, -0.16e-9, 0.9]])
    point = compbench.read_dc(path, 1.63, ["xcomp.n1"])
    print(point)
    assert point.from_vref == pytest.approx(2.1e-9) and point.from_vout == pytest.approx(0.16e-9)
    assert point.state == {"xcomp.n1": 0.9}

    # A current that flows back into VOUT still adds as a magnitude
    path = write_raw(tmp_path / "back.raw", "Operating Point", DC_NAMES, [[0.7e-3, 1.63, -2.1e-9, 0.16e-9, 0.9]])
    assert compbench.read_dc(path, 1.63, ["xcomp.n1"]).total == pytest.approx(2.26e-9)


def test_result_prints_the_current_as_a_magnitude_in_na():
    dc = compbench.DcPoint(1.63, compbench.drawn(-2.1e-9), compbench.drawn(-0.16e-9), 0.7e-3, 1.63, {})
    trips = compbench.Trips(1.6313, 1.3702, 1.6524, 1.3255, 0)
    result = compbench.Result(1.6335, 1.6312, dc, trips, 0.205)
    figures = result.figures()
    print(figures)
    assert figures["i_na"] == pytest.approx(2.26)
    assert figures["hysteresis_mv"] == pytest.approx(261.1)
    assert figures["offset_mv"] == pytest.approx(0.1)
    assert figures["margin_mv"] == pytest.approx(56.1)


def test_switch_margin_is_read_from_the_switch_point_trips():
    dc = compbench.DcPoint(1.63, 2e-9, 0.1e-9, 0.7e-3, 1.63, {})
    low = compbench.Trips(1.6313, 1.4303, 1.65, 1.4, 0)
    switch = compbench.Trips(2.6585, 2.2544, 2.68, 2.23, 0)
    figures = compbench.Result(2.05, 2.04, dc, low, 0.202, 2.655, switch).figures()
    print(figures)
    assert figures["margin_mv"] == pytest.approx(-1.0)
    assert figures["switch_hysteresis_mv"] == pytest.approx(404.1)
    assert figures["switch_offset_mv"] == pytest.approx(3.5)
    assert figures["switch_margin_mv"] == pytest.approx(202.1)
    assert "switch_margin_mv" not in compbench.Result(2.05, 2.04, dc, low, 0.202).figures()


def test_switch_point_of_an_unknown_corner_fails():
    assert compbench.switch_vref("ss") == pytest.approx(2.655)
    with pytest.raises(CompBenchError, match="no switch point"):
        compbench.switch_vref("sf")


def test_margin_is_negative_just_below_the_drop():
    dc = compbench.DcPoint(1.63, 2e-9, 0.1e-9, 0.7e-3, 1.63, {})
    trips = compbench.Trips(1.6313, 1.6313 - 0.2049, 1.65, 1.4, 0)
    result = compbench.Result(1.6335, 1.6312, dc, trips, 0.205)
    assert result.figures()["margin_mv"] == pytest.approx(-0.1)


def test_v_o_just_above_a_tenth_of_vref_fails_as_the_high_state(tmp_path):
    volts = 1.6
    inside = write_raw(tmp_path / "inside.raw", "Operating Point", DC_NAMES, [[0.1599, volts, -2e-9, -1e-10, 0.9]])
    low = compbench.read_dc(inside, volts, ["xcomp.n1"])
    assert compbench.chosen_state(low, None) is low
    past = write_raw(tmp_path / "past.raw", "Operating Point", DC_NAMES, [[0.1601, volts, -2e-9, -1e-10, 0.9]])
    with pytest.raises(CompBenchError, match="above a tenth of VREF"):
        compbench.chosen_state(compbench.read_dc(past, volts, ["xcomp.n1"]), None)


def dc_point(vo, from_vref=2e-9, volts=1.6):
    return compbench.DcPoint(volts, from_vref, 1e-10, vo, 0.9, {})


def test_one_operating_point_from_both_sides_is_accepted_above_a_tenth():
    # Without hysteresis the comparator has one state near its trip, reached from either nodeset
    low, high = dc_point(0.1652), dc_point(0.1652 + 0.9e-3)
    assert compbench.chosen_state(low, high) is low
    assert compbench.chosen_state(high, low) is high


@pytest.mark.parametrize("high", [dc_point(0.1652 + 1.1e-3), dc_point(1.0), dc_point(0.1652, 2.01e-9)],
                         ids=["V_O 1.1 mV apart", "high state", "current 0.5 % apart"])
def test_two_operating_points_above_a_tenth_fail(high):
    with pytest.raises(CompBenchError, match="above a tenth of VREF"):
        compbench.chosen_state(dc_point(0.1652), high)


def test_unknown_dc_start_state_fails(tmp_path):
    parts = compbench.Parts(tmp_path / "ref.spice", tmp_path / "comparator.spice", None)
    with pytest.raises(CompBenchError, match="unknown start state"):
        compbench.dc_deck(parts, tmp_path / "header.spice", 1.6, [], "middle")


def test_missing_empty_or_garbled_simulator_output_fails(tmp_path):
    with pytest.raises(CompBenchError, match="cannot read"):
        compbench.read_dc(tmp_path / "none.raw", 1.6, [])
    (tmp_path / "empty.raw").write_text("")
    with pytest.raises(CompBenchError, match="empty"):
        compbench.read_dc(tmp_path / "empty.raw", 1.6, [])
    nan = write_raw(tmp_path / "nan.raw", "Operating Point", DC_NAMES, [[0.7e-3, 1.6, float("nan"), -1e-10, 0.9]])
    with pytest.raises(CompBenchError, match=r"i\(vref\) is not finite"):
        compbench.read_dc(nan, 1.6, ["xcomp.n1"])
    short = write_raw(tmp_path / "short.raw", "Operating Point", DC_NAMES[:3], [[0.7e-3, 1.6, -2e-9]])
    with pytest.raises(CompBenchError, match=r"no vector 'i\(vout\)'"):
        compbench.read_dc(short, 1.6, [])
    two = write_raw(tmp_path / "two.raw", "Operating Point", DC_NAMES, [[0.7e-3, 1.6, -2e-9, -1e-10, 0.9]] * 2)
    with pytest.raises(CompBenchError, match="2 points, expected 1"):
        compbench.read_dc(two, 1.6, ["xcomp.n1"])
    ramp_nan = write_raw(tmp_path / "trip.raw", "Transient Analysis", ["time", "v(vout)", "v(drv)"],
                         [[0.0, 1.0, 1.6], [1e-6, float("nan"), 1.6]])
    with pytest.raises(CompBenchError, match=r"v\(vout\) is not finite"):
        compbench.read_vectors(ramp_nan, ["v(vout)", "v(drv)"], "ramp")


# Decks

def test_comparator_decks_ground_the_whole_ref_part_ahead_of_the_comparator(tmp_path):
    parts = compbench.Parts(tmp_path / "ref.spice", tmp_path / "comparator.spice", None)
    deck = compbench.dc_deck(parts, tmp_path / "header.spice", 1.63, ["xcomp.n1"]).splitlines()
    print("\n".join(deck))
    instances = [line for line in deck if line.startswith("X")]
    assert instances == ["Xref 0 0 0 0 selector_ref", "Xcomp vout vref vref vo drv 0 selector_comparator"]
    assert "Vout vout 0 dc 1" in deck and ".nodeset v(vo)=0 v(drv)=1.63" in deck
    ramp_deck = compbench.ramp_deck(parts, tmp_path / "header.spice", 1.63, [(0.0, 0.93), (1e-3, 1.83)], 2e-6)
    assert [line for line in ramp_deck.splitlines() if line.startswith("X")] == instances


def test_forced_deck_holds_out_and_starts_there(tmp_path):
    netlist = tmp_path / "ref.spice"
    netlist.write_text(".subckt selector_ref VINP VINN OUT GND\nXM OUT s VINP GND sg13_lv_nmos w=1u l=1u\n.ends\n")
    point = compbench.ref_point("forced", netlist, tmp_path / "header.spice", 0.2153, compbench.Forced(1.62),
                                {"out": 1.62, "load": 1.62, "xref.s": 0.5}, 1000)
    deck = pathbench.deck_text(point, compbench.SEGMENT_PERIODS * pathbench.PERIOD, point.start)
    print(deck)
    assert "Vforce load 0 dc 1.62" in deck.splitlines()
    assert "v(out)=1.62" in deck and "v(load)=1.62" in deck and "v(xref.s)=0.5" in deck

    # Break early, well before the first settle window
    corners = element(deck, "Vbreak")[3:]
    moments = [float(word.strip("pwl()")) for word in corners[::2]]
    assert moments == pytest.approx([0, 20 * pathbench.PERIOD, 40 * pathbench.PERIOD])
    assert max(moments) < (compbench.SEGMENT_PERIODS - 3 * pathbench.WINDOW_PERIODS) * pathbench.PERIOD


def test_unknown_corner_fails():
    assert compbench.corner_values("tt") == (0.2153, 0.205)
    with pytest.raises(CompBenchError, match="corner 'fs' has no amplitude"):
        compbench.corner_values("fs")


def test_bench_fails_on_an_unknown_corner_or_a_missing_netlist(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    options = ["--netlist", str(CASES / "selector_flat.spice"), "--header", str(header), "--folder", str(tmp_path)]
    assert comparator_bench.main(options + ["--corner", "fs"]) == 1
    assert "corner 'fs' has no amplitude" in capsys.readouterr().err
    assert comparator_bench.main(options[2:] + ["--corner", "tt"]) == 1
    assert "$SIGNOFF_NETLIST is not set" in capsys.readouterr().err


@pytest.mark.ngspice
def test_comparator_dc_of_the_stand_in_is_in_its_low_state(tmp_path):
    parts = compbench.write_parts(CASES / "selector_flat.spice", tmp_path / "parts", report=print)
    header = tmp_path / "tt.spice"
    header.write_text("\n".join(compbench_header("tt")) + "\n")
    curve = compbench.ComparatorCurve(parts, header, tmp_path / "dc", print)
    point = curve.point(1.63)
    assert 0 < point.from_vref < 100e-9 and 0 < point.from_vout < 100e-9
    assert point.vo < 0.1 * 1.63 and point.drv == pytest.approx(1.63, abs=0.01)
    assert set(point.state) == set(curve.nets) and "xcomp.xcomp_a3" in point.state


def compbench_header(corner):
    models = kit.pdk_root() / kit.KIT_NAME / "libs.tech" / "ngspice" / "models"
    return [f".lib {models}/cornerMOSlv.lib mos_{corner}", f".lib {models}/cornerMOShv.lib mos_{corner}",
            f".lib {models}/cornerRES.lib res_typ", f".lib {models}/cornerCAP.lib cap_typ", ".temp 27"]
