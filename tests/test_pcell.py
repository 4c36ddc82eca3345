# Comparison with the kit's PCells
import klayout.db as db
import pytest

from scirect import build, grid, kit, pcell
from scirect.build import new_layout
from scirect.layout import cells
from scirect.layout.draw import Canvas

# Tolerances, in the comparison's own units
#
# Gate count and gate area are exact. Both drawings put every gate edge on the 5 nm
# grid, so a real difference is at least one grid step along a gate edge, and no
# rounding gives a smaller one.
#
# Active area may differ by one grid step at each edge that a minimum rule places.
# These are the 2 nf contact-to-gate gaps (Cnt_f, or Cnt_c + Gat_d beside a narrow
# finger), each across the finger width, and the 2 diffusion ends (Cnt_c), each
# across the finger or, where the finger is narrower, the contact landing
# (Cnt_a + 2 Cnt_c).
#
# Contact columns and contacts per column are exact. A column holds as many
# contacts as the kit's pitch Cnt_a + Cnt_b fits between the Cnt_c enclosures, and
# one contact more or less is a whole pitch, far beyond any grid rounding.
#
# MIM area per unit is exact, for the same reason as the gate area.

STEP = 5
FINGER = 1000
LENGTH = 500
CONT = 160
CONT_PITCH = 340
ENCLOSURE = 70
CONT_GATE = 110
GATE_PITCH = LENGTH + 2 * CONT_GATE + CONT


def fake_mos(path, nf=2, contacts=None, stretch=0, gate_stretch=0, ring=False):
    """A bare multi-finger device in the kit's layers; the ring is a separate tap."""
    layout = new_layout()
    canvas = Canvas(layout, "fake")
    contacts = contacts or [3] * (nf + 1)
    right = 2 * ENCLOSURE + CONT + nf * GATE_PITCH + stretch
    canvas.box("Activ", 0, 0, right, FINGER)
    for index in range(nf):
        left = ENCLOSURE + CONT + CONT_GATE + index * GATE_PITCH
        extra = gate_stretch if index == 0 else 0
        canvas.box("GatPoly", left, -180, left + LENGTH + extra, FINGER + 180)
    for index, count in enumerate(contacts):
        x = ENCLOSURE + index * GATE_PITCH
        for row in range(count):
            y = ENCLOSURE + row * CONT_PITCH
            canvas.box("Cont", x, y, x + CONT, y + CONT)

    # Tap ring with its own contacts, and a gate contact on poly outside the diffusion
    if ring:
        canvas.region("Activ", db.Region(db.Box(-2000, -2000, right + 2000, FINGER + 2000))
                      - db.Region(db.Box(-1700, -1700, right + 1700, FINGER + 1700)))
        for x in range(-1900, right + 1800, 500):
            canvas.box("Cont", x, -1900, x + CONT, -1900 + CONT)
        canvas.box("GatPoly", 0, FINGER + 500, right, FINGER + 800)
        canvas.box("Cont", 400, FINGER + 570, 400 + CONT, FINGER + 570 + CONT)
    layout.write(str(path))
    return path


def fake_entry(nf=2):
    return grid.MosEntry("sg13_lv_nmos", nf * FINGER / 1000, LENGTH / 1000, nf)


def failing(rows):
    return {row.quantity: row for row in rows if not row.passed}


def compare_fakes(tmp_path, ours, theirs, nf=2):
    return pcell.compare_mos(
        fake_entry(nf), fake_mos(tmp_path / "ours.gds", nf, **ours), fake_mos(tmp_path / "pcell.gds", nf, **theirs)
    )


# Unit tests on drawn fixtures
def test_equal_devices_pass_and_ring_is_left_out(tmp_path):
    rows = compare_fakes(tmp_path, {"ring": True}, {})
    for row in rows:
        print(row.describe())
    assert not failing(rows)
    assert [row.quantity for row in rows] == [
        "gate count", "gate area", "active area", "contact columns",
        "contacts per column, fewest", "contacts per column, most",
    ]


@pytest.mark.parametrize("side", ["ours", "pcell"])
def test_gate_one_grid_step_longer_fails(tmp_path, side):
    ours, theirs = ({"gate_stretch": STEP}, {}) if side == "ours" else ({}, {"gate_stretch": STEP})
    rows = failing(compare_fakes(tmp_path, ours, theirs))
    print("\n".join(row.describe() for row in rows.values()))
    row = rows["gate area"]
    larger, smaller = (row.ours, row.pcell) if side == "ours" else (row.pcell, row.ours)
    assert larger - smaller == pytest.approx(STEP * FINGER * 1e-6)
    assert "gate area (GatPoly and Activ)" in row.describe() and "DIFFERS" in row.describe()
    assert "gate count" not in rows


def test_gate_count_differs(tmp_path):
    rows = pcell.compare_mos(fake_entry(2), fake_mos(tmp_path / "a.gds", 2), fake_mos(tmp_path / "b.gds", 3))
    row = failing(rows)["gate count"]
    print(row.describe())
    assert (row.ours, row.pcell) == (2, 3)


@pytest.mark.parametrize("side", ["ours", "pcell"])
@pytest.mark.parametrize("steps, passes", [(6, True), (7, False)])
def test_active_area_at_and_past_tolerance(tmp_path, side, steps, passes):
    # Allowed: one grid step at 2 nf + 2 = 6 edges of a 1 um finger
    stretch = {"stretch": steps * STEP}
    ours, theirs = (stretch, {}) if side == "ours" else ({}, stretch)
    rows = compare_fakes(tmp_path, ours, theirs)
    row = next(row for row in rows if row.quantity == "active area")
    print(row.describe())
    assert row.tolerance == pytest.approx(6 * STEP * FINGER * 1e-6)
    assert row.passed is passes
    assert [row.quantity for row in rows if not row.passed] == ([] if passes else ["active area"])


def test_active_tolerance_of_narrow_finger_uses_the_landing():
    entry = grid.MosEntry("sg13_lv_nmos", 0.15, 0.13, 1)
    landing = round((kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c")) * 1000)
    print(f"landing {landing} nm, tolerance {pcell.activ_tolerance(entry, 0.001)} nm2")
    assert pcell.activ_tolerance(entry, 0.001) == 2 * STEP * 150 + 2 * STEP * landing


@pytest.mark.parametrize(
    "ours, theirs, quantity, values",
    [
        ([2, 3, 3], [3, 3, 3], "contacts per column, fewest", (2, 3)),
        ([3, 3, 2], [3, 3, 3], "contacts per column, fewest", (2, 3)),
        ([3, 3, 3], [3, 2, 3], "contacts per column, fewest", (3, 2)),
        ([3, 3, 3], [2, 2, 3], "contacts per column, fewest", (3, 2)),
        ([2, 2, 2], [2, 1, 2], "contacts per column, fewest", (2, 1)),
        ([3, 2, 2], [2, 2, 2], "contacts per column, most", (3, 2)),
        ([2, 2, 3], [2, 2, 2], "contacts per column, most", (3, 2)),
        ([2, 2, 2], [2, 3, 2], "contacts per column, most", (2, 3)),
    ],
)
def test_one_contact_more_or_less_fails(tmp_path, ours, theirs, quantity, values):
    rows = failing(compare_fakes(tmp_path, {"contacts": ours}, {"contacts": theirs}))
    print("\n".join(row.describe() for row in rows.values()))
    assert set(rows) == {quantity}
    assert (rows[quantity].ours, rows[quantity].pcell) == values


def test_missing_contact_column_fails(tmp_path):
    rows = failing(compare_fakes(tmp_path, {"contacts": [3, 0, 3]}, {}))
    print("\n".join(row.describe() for row in rows.values()))
    assert (rows["contact columns"].ours, rows["contact columns"].pcell) == (2, 3)


def test_missing_gds_fails(tmp_path):
    present = fake_mos(tmp_path / "present.gds")
    with pytest.raises(pcell.MeasureError, match="missing"):
        pcell.compare_mos(fake_entry(), tmp_path / "absent.gds", present)
    with pytest.raises(pcell.MeasureError, match="missing"):
        pcell.compare_mos(fake_entry(), present, tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout\n" * 10)
    with pytest.raises(pcell.MeasureError, match="unreadable"):
        pcell.measure_mos(path)


def edited(source, target, layer, action):
    """Drop a layer, or keep it with a label only, since GDS keeps no layer without shapes."""
    layout = db.Layout()
    layout.read(str(source))
    index = layout.find_layer(*kit.layer(layer))
    if action == "delete":
        layout.delete_layer(index)
    else:
        layout.clear_layer(index)
        layout.top_cell().shapes(index).insert(db.Text("label", db.Trans(0, 0)))
    layout.write(str(target))
    return target


@pytest.mark.parametrize("layer", ["Activ", "GatPoly", "Cont"])
@pytest.mark.parametrize("action, message", [("delete", "no {layer} layer"), ("clear", "{layer} layer is empty")])
def test_missing_or_empty_layer_fails(tmp_path, layer, action, message):
    good = fake_mos(tmp_path / "good.gds")
    bad = edited(good, tmp_path / "bad.gds", layer, action)
    print(f"{action} {layer}")
    with pytest.raises(pcell.MeasureError, match=message.format(layer=layer)):
        pcell.compare_mos(fake_entry(), bad, good)
    with pytest.raises(pcell.MeasureError, match=message.format(layer=layer)):
        pcell.compare_mos(fake_entry(), good, bad)


def test_device_without_diffusion_contacts_fails(tmp_path):
    with pytest.raises(pcell.MeasureError, match="no contact on the transistor"):
        pcell.measure_mos(fake_mos(tmp_path / "bare.gds", contacts=[0, 0, 0], ring=True))


def test_poly_that_misses_the_diffusion_fails(tmp_path):
    layout = new_layout()
    canvas = Canvas(layout, "apart")
    canvas.box("Activ", 0, 0, 1000, 1000)
    canvas.box("Cont", 70, 70, 230, 230)
    canvas.box("GatPoly", 2000, 0, 2500, 1000)
    path = tmp_path / "apart.gds"
    layout.write(str(path))
    with pytest.raises(pcell.MeasureError, match="no GatPoly crosses Activ"):
        pcell.measure_mos(path)


# MIM units
def fake_mim(path, sides):
    layout = new_layout()
    canvas = Canvas(layout, "mim")
    for index, (width, height) in enumerate(sides):
        x = index * 10000
        canvas.box("MIM", x, 0, x + width, height)
    layout.write(str(path))
    return path


UNIT = 5000


@pytest.mark.parametrize(
    "ours, theirs, quantity",
    [
        ([UNIT, UNIT + STEP, UNIT, UNIT], UNIT, "MIM area per unit, largest"),
        ([UNIT, UNIT, UNIT, UNIT + STEP], UNIT, "MIM area per unit, largest"),
        ([UNIT - STEP, UNIT, UNIT, UNIT], UNIT, "MIM area per unit, smallest"),
        ([UNIT, UNIT, UNIT, UNIT - STEP], UNIT, "MIM area per unit, smallest"),
        ([UNIT] * 4, UNIT + STEP, "both"),
        ([UNIT] * 4, UNIT - STEP, "both"),
    ],
)
def test_mim_unit_one_grid_step_off_fails(tmp_path, ours, theirs, quantity):
    entry = grid.CmimEntry(2, 2, 600.0)
    rows = pcell.compare_cmim(
        entry,
        fake_mim(tmp_path / "ours.gds", [(width, UNIT) for width in ours]),
        fake_mim(tmp_path / "pcell.gds", [(theirs, UNIT)]),
    )
    for row in rows:
        print(row.describe())
    names = {row.quantity for row in rows if not row.passed}
    expected = {"MIM area per unit, smallest", "MIM area per unit, largest"} if quantity == "both" else {quantity}
    assert names == expected


def test_equal_mim_units_pass(tmp_path):
    entry = grid.CmimEntry(1, 3, 300.0)
    rows = pcell.compare_cmim(entry, fake_mim(tmp_path / "ours.gds", [(UNIT, UNIT)] * 3),
                              fake_mim(tmp_path / "pcell.gds", [(UNIT, UNIT)]))
    assert all(row.passed for row in rows)
    assert rows[0].ours == pytest.approx(25.0)


def test_mim_unit_count_must_match_the_grid(tmp_path):
    entry = grid.CmimEntry(2, 2, 600.0)
    with pytest.raises(pcell.MeasureError, match="3 MIM units, the grid asks for 4"):
        pcell.compare_cmim(entry, fake_mim(tmp_path / "ours.gds", [(UNIT, UNIT)] * 3),
                           fake_mim(tmp_path / "pcell.gds", [(UNIT, UNIT)]))


@pytest.mark.parametrize("action, message", [("delete", "no MIM layer"), ("clear", "MIM layer is empty")])
def test_missing_or_empty_mim_layer_fails(tmp_path, action, message):
    good = fake_mim(tmp_path / "good.gds", [(UNIT, UNIT)])
    bad = edited(good, tmp_path / "bad.gds", "MIM", action)
    with pytest.raises(pcell.MeasureError, match=message):
        pcell.compare_cmim(grid.CmimEntry(1, 1, 75.0), good, bad)
    with pytest.raises(pcell.MeasureError, match="missing"):
        pcell.compare_cmim(grid.CmimEntry(1, 1, 75.0), tmp_path / "absent.gds", good)


# Drawing and command line
def test_pcell_parameters_are_totals_in_um():
    job = pcell.mos_job(grid.MosEntry("sg13_lv_pmos", 40.0, 1.0, 40))
    print(job)
    assert (job.pcell, job.params) == ("pmos", {"w": "40u", "l": "1u", "ng": "40"})
    job = pcell.mos_job(grid.MosEntry("sg13_hv_nmos", 0.3, 0.45, 1))
    assert (job.pcell, job.params) == ("nmosHV", {"w": "0.3u", "l": "0.45u", "ng": "1"})
    assert pcell.um_text(7.0711) == "7.0711u"
    assert pcell.um_text(123.4565) == "123.4565u"


def test_drawing_without_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pcell.MeasureError, match="klayout is not on the PATH"):
        pcell.draw_pcells(tmp_path / "out", cmim_grid=None)


def test_drawing_without_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not found"):
        pcell.draw_pcells(tmp_path / "out", cmim_grid=None)


def test_command_line_fails_on_missing_layouts_and_on_a_difference(tmp_path, capsys):
    code = pcell.main(["--ours", str(tmp_path / "none"), "--pcells", str(tmp_path / "none")])
    print(capsys.readouterr().err)
    assert code == 2
    grid_path = tmp_path / "grid.csv"
    grid_path.write_text("device,w_um,l_um,nf\nsg13_lv_nmos,2,0.5,2\n")
    (tmp_path / "ours").mkdir()
    (tmp_path / "pcell").mkdir()
    name = fake_entry().cell
    fake_mos(tmp_path / "ours" / f"{name}.gds", stretch=7 * STEP)
    fake_mos(tmp_path / "pcell" / f"{name}.gds")
    arguments = ["--ours", str(tmp_path / "ours"), "--pcells", str(tmp_path / "pcell"),
                 "--mos-grid", str(grid_path), "--cmim-grid", str(tmp_path / "absent.csv")]
    assert pcell.main(arguments) == 2
    arguments[-1] = ""
    assert pcell.main(arguments) == 1
    output = capsys.readouterr().out
    print(output)
    assert "active area (Activ) ours 2.095, PCell 2.06" in output
    assert pcell.main(arguments + ["--table"]) == 1
    table = capsys.readouterr().out
    assert ".. list-table::" in table and "     - differs" in table and "python -m scirect.pcell --table" in table


def test_broken_narrow_pcell_is_refused(tmp_path):
    # The kit draws no contact for a finger under 0.3 um that is no multiple of 10 nm
    # Two fingers of 0.155 um against two of 0.15 um
    grid_path = tmp_path / "narrow.csv"
    grid_path.write_text("device,w_um,l_um,nf\nsg13_lv_nmos,0.31,0.13,2\nsg13_lv_nmos,0.3,0.13,2\n")
    broken, whole = pcell.draw_pcells(tmp_path / "narrow", grid_path, None)
    with pytest.raises(pcell.MeasureError, match="no Cont layer"):
        pcell.measure_mos(broken)
    measure = pcell.measure_mos(whole)
    print(f"{broken.name} refused, {whole.name} has contact columns {measure.column_contacts}")
    assert measure.column_contacts == [1, 1, 1]


# Hand calculation of one device
def test_measures_against_hand_calculation(tmp_path):
    entry = grid.MosEntry("sg13_lv_nmos", 10.0, 0.5, 10)
    path = build.write(cells.mos_cell(new_layout(), entry), tmp_path)
    measure = pcell.measure_mos(path)
    area = measure.dbu ** 2
    finger = entry.w / entry.nf
    size, space = kit.rule("Cnt_a"), kit.rule("Cnt_b")
    enclosure, gap = kit.rule("Cnt_c"), kit.rule("Cnt_f")
    length = 2 * enclosure + size + entry.nf * (entry.l + 2 * gap + size)
    per_column = int((finger - 2 * enclosure + space) / (size + space) + 1e-9)
    print(f"gate {measure.gate_area * area} um2, active {measure.activ_area * area} um2 "
          f"against {length * finger} um2, contacts {measure.column_contacts} against {per_column}")
    assert measure.gate_count == 10
    assert measure.gate_area * area == pytest.approx(entry.w * entry.l)
    assert measure.activ_area * area == pytest.approx(length * finger)
    assert measure.column_contacts == [per_column] * (entry.nf + 1)


# Every grid entry against its PCell
MOS_ENTRIES = grid.read_mos_grid(pcell.MOS_GRID)
CMIM_CASES = [pytest.param(entry, id=entry.cell) for entry in grid.read_cmim_grid(pcell.CMIM_GRID)]


@pytest.fixture(scope="module")
def ours(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ours")
    build.build_all(folder, pcell.MOS_GRID)
    return folder


@pytest.fixture(scope="module")
def mos_pcells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mos_pcells")
    for path in pcell.draw_pcells(folder, pcell.MOS_GRID, None):
        print(f"drew {path.name}")
    return folder


def report(rows):
    for row in rows:
        print(row.describe())
    differing = [row.describe() for row in rows if not row.passed]
    assert not differing, "; ".join(differing)


@pytest.mark.parametrize("entry", MOS_ENTRIES, ids=[entry.cell for entry in MOS_ENTRIES])
def test_grid_mos_matches_pcell(entry, ours, mos_pcells):
    report(pcell.compare(entry, ours, mos_pcells))


@pytest.fixture(scope="module")
def all_pcells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("all_pcells")
    for path in pcell.draw_pcells(folder, pcell.MOS_GRID, pcell.CMIM_GRID):
        print(f"drew {path.name}")
    return folder


@pytest.mark.parametrize("entry", CMIM_CASES)
def test_grid_cmim_matches_pcell(entry, request):
    report(pcell.compare(entry, request.getfixturevalue("ours"), request.getfixturevalue("all_pcells")))
