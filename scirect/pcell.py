# Comparison with the kit's PCells
import argparse
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import grid, kit
from .layout import inspect

ROOT = Path(__file__).resolve().parent.parent
DRAW_SCRIPT = ROOT / "scripts" / "pcell_draw.py"
MOS_GRID = ROOT / "tests" / "cases" / "mos_grid.csv"
CMIM_GRID = ROOT / "tests" / "cases" / "cmim_grid.csv"
LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
DRAW_TIMEOUT = 600

PCELLS = {
    "sg13_lv_nmos": "nmos",
    "sg13_lv_pmos": "pmos",
    "sg13_hv_nmos": "nmosHV",
    "sg13_hv_pmos": "pmosHV",
}


class MeasureError(ValueError):
    pass


@dataclass(frozen=True)
class Job:
    name: str
    pcell: str
    params: dict
    entry: object


def um_text(value):
    """A length as the PCells take it, such as '10u'."""
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


def mos_job(entry):
    if entry.device not in PCELLS:
        raise MeasureError(f"{entry.cell}: no SG13_dev PCell for {entry.device}")

    # Pass the total width, because the MOS PCells divide w by ng to get the finger width
    params = {"w": um_text(entry.w), "l": um_text(entry.l), "ng": str(entry.nf)}
    return Job(entry.cell, PCELLS[entry.device], params, entry)


def cmim_job(entry):
    from .layout import cmim

    side = um_text(cmim.unit_side_um(entry.total_ff, entry.count))
    return Job(entry.cell, "cmim", {"w": side, "l": side}, entry)


def jobs(mos_grid=MOS_GRID, cmim_grid=CMIM_GRID):
    """One PCell per grid entry; cmim_grid None leaves the capacitors out."""
    found = [mos_job(entry) for entry in grid.read_mos_grid(mos_grid)]
    if cmim_grid is not None:
        found += [cmim_job(entry) for entry in grid.read_cmim_grid(cmim_grid)]
    return found


# Draw the PCells in KLayout
def draw_pcells(out, mos_grid=MOS_GRID, cmim_grid=CMIM_GRID, timeout=DRAW_TIMEOUT):
    """Run the drawing script in batch KLayout and return the GDS paths it wrote."""
    binary = shutil.which("klayout")
    if binary is None:
        raise MeasureError("klayout is not on the PATH")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    expected = [out / f"{job.name}.gds" for job in jobs(mos_grid, cmim_grid)]
    for path in expected:
        path.unlink(missing_ok=True)
    environment = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_tech()))
    command = [
        binary, "-zz", "-r", str(DRAW_SCRIPT),
        "-rd", f"out={out}", "-rd", f"mos_grid={mos_grid}", "-rd", f"cmim_grid={cmim_grid or 'none'}",
    ]
    try:
        result = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise MeasureError(f"PCell drawing did not end within {timeout} s") from error
    if result.returncode != 0:
        raise MeasureError(f"PCell drawing failed with exit {result.returncode}:\n{result.stdout}{result.stderr}")
    missing = [str(path) for path in expected if not path.is_file()]
    if missing:
        raise MeasureError(f"PCell drawing wrote no {', '.join(missing)}")
    return expected


# Read layers back
def read_top(path):
    try:
        return inspect.read_cell(path)
    except (FileNotFoundError, ValueError) as error:
        raise MeasureError(str(error)) from None


def read_layer(layout, top, name, path):
    """A merged layer; a layer that is absent or empty cannot be measured."""
    number, datatype = kit.layer(name)
    index = layout.find_layer(number, datatype)
    if index is None:
        raise MeasureError(f"{path}: no {name} layer ({number}/{datatype})")
    region = db.Region(top.begin_shapes_rec(index)).merged()
    if region.is_empty():
        raise MeasureError(f"{path}: {name} layer is empty")
    return region


@dataclass
class MosMeasure:
    gate_count: int
    gate_area: int
    activ_area: int
    column_contacts: list
    dbu: float


def measure_mos(path):
    """The transistor alone, in database units.

    The device is the Activ that a gate crosses, so a body ring or tap, which no
    GatPoly crosses, drops out. Contacts count when they lie inside that diffusion,
    so contacts on the gate poly and on the ring drop out too.
    """
    layout, top = read_top(path)
    activ = read_layer(layout, top, "Activ", path)
    poly = read_layer(layout, top, "GatPoly", path)
    cont = read_layer(layout, top, "Cont", path)
    device = activ.interacting(poly)
    gates = device & poly
    if gates.is_empty():
        raise MeasureError(f"{path}: no GatPoly crosses Activ, so there is no transistor")
    contacts = cont.inside(device)
    if contacts.is_empty():
        raise MeasureError(f"{path}: no contact on the transistor's diffusion")

    # Group contacts into columns by their centre
    columns = {}
    for polygon in contacts.each():
        centre = polygon.bbox().center().x
        columns[centre] = columns.get(centre, 0) + 1
    counts = [columns[x] for x in sorted(columns)]
    return MosMeasure(gates.count(), gates.area(), device.area(), counts, layout.dbu)


def measure_mim(path):
    """Area of every MIM unit, in database units squared."""
    layout, top = read_top(path)
    mim = read_layer(layout, top, "MIM", path)
    return [polygon.area() for polygon in mim.each()], layout.dbu


# Tolerances
def grid_dbu(dbu):
    return round(kit.grid() / dbu)


def activ_tolerance(entry, dbu):
    """Diffusion area two minimum-rule drawings may differ by.

    Minimum rules place the diffusion's 2 nf contact-to-gate gaps, which span the
    finger width, and its 2 ends, which span the contact landing where the finger
    is narrower than that. Allow one grid step at each of these edges.
    """
    step = grid_dbu(dbu)
    finger = round(entry.w / entry.nf / dbu)
    landing = round((kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c")) / dbu)
    return 2 * entry.nf * step * finger + 2 * step * max(finger, landing)


# Compare
@dataclass
class Row:
    entry: str
    quantity: str
    layer: str
    ours: float
    pcell: float
    tolerance: float
    unit: str

    @property
    def passed(self):
        return abs(self.ours - self.pcell) <= self.tolerance + 1e-12

    def text(self, value):
        if self.unit == "um2":
            return f"{value:.6f}".rstrip("0").rstrip(".")
        return f"{value:g}"

    def describe(self):
        verdict = "ok" if self.passed else "DIFFERS"
        return (f"{self.entry}: {self.quantity} ({self.layer}) ours {self.text(self.ours)}, "
                f"PCell {self.text(self.pcell)}, tolerance {self.text(self.tolerance)} {self.unit}: {verdict}")


def compare_mos(entry, ours_path, pcell_path):
    ours = measure_mos(ours_path)
    pcell = measure_mos(pcell_path)
    if ours.dbu != pcell.dbu:
        raise MeasureError(f"{entry.cell}: database units differ, {ours.dbu} against {pcell.dbu}")
    area = ours.dbu ** 2
    name = entry.cell
    return [
        Row(name, "gate count", "GatPoly and Activ", ours.gate_count, pcell.gate_count, 0, ""),
        Row(name, "gate area", "GatPoly and Activ", ours.gate_area * area, pcell.gate_area * area, 0, "um2"),
        Row(name, "active area", "Activ", ours.activ_area * area, pcell.activ_area * area,
            activ_tolerance(entry, ours.dbu) * area, "um2"),
        Row(name, "contact columns", "Cont in Activ", len(ours.column_contacts), len(pcell.column_contacts), 0, ""),
        Row(name, "contacts per column, fewest", "Cont in Activ",
            min(ours.column_contacts), min(pcell.column_contacts), 0, ""),
        Row(name, "contacts per column, most", "Cont in Activ",
            max(ours.column_contacts), max(pcell.column_contacts), 0, ""),
    ]


def compare_cmim(entry, ours_path, pcell_path):
    ours, dbu = measure_mim(ours_path)
    pcell, pcell_dbu = measure_mim(pcell_path)
    if dbu != pcell_dbu:
        raise MeasureError(f"{entry.cell}: database units differ, {dbu} against {pcell_dbu}")
    if len(ours) != entry.count:
        raise MeasureError(f"{ours_path}: {len(ours)} MIM units, the grid asks for {entry.count}")
    if len(pcell) != 1:
        raise MeasureError(f"{pcell_path}: {len(pcell)} MIM shapes, expected one")
    area = dbu ** 2
    return [
        Row(entry.cell, "MIM area per unit, smallest", "MIM", min(ours) * area, pcell[0] * area, 0, "um2"),
        Row(entry.cell, "MIM area per unit, largest", "MIM", max(ours) * area, pcell[0] * area, 0, "um2"),
    ]


def compare(entry, ours_folder, pcell_folder):
    ours_path = Path(ours_folder) / f"{entry.cell}.gds"
    pcell_path = Path(pcell_folder) / f"{entry.cell}.gds"
    if isinstance(entry, grid.CmimEntry):
        return compare_cmim(entry, ours_path, pcell_path)
    return compare_mos(entry, ours_path, pcell_path)


def compare_all(ours_folder, pcell_folder, mos_grid=MOS_GRID, cmim_grid=CMIM_GRID):
    rows = []
    for job in jobs(mos_grid, cmim_grid):
        rows += compare(job.entry, ours_folder, pcell_folder)
    return rows


# Documentation table
def rst_table(rows, command):
    lines = [
        f".. Generated by {command}; do not edit.",
        "",
        ".. list-table:: Grid devices against the SG13_dev PCells",
        "   :header-rows: 1",
        "",
    ]
    header = ["Entry", "Quantity", "Ours", "PCell", "Tolerance", "Result"]
    cells = [header]
    for row in rows:
        unit = f" {row.unit}" if row.unit else ""
        cells.append([
            f"``{row.entry}``", row.quantity, f"{row.text(row.ours)}{unit}", f"{row.text(row.pcell)}{unit}",
            f"{row.text(row.tolerance)}{unit}", "pass" if row.passed else "differs",
        ])
    for values in cells:
        lines.append(f"   * - {values[0]}")
        lines.extend(f"     - {value}" for value in values[1:])
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the grid devices with the kit's SG13_dev PCells")
    parser.add_argument("--ours", default="build/gds", help="folder of the project's GDS")
    parser.add_argument("--pcells", default="build/pcell", help="folder of the PCell GDS")
    parser.add_argument("--mos-grid", default=str(MOS_GRID.relative_to(ROOT)))
    parser.add_argument("--cmim-grid", default=str(CMIM_GRID.relative_to(ROOT)), help="'' leaves the capacitors out")
    parser.add_argument("--draw", action="store_true", help="draw the PCells into --pcells and stop")
    parser.add_argument("--table", action="store_true", help="print an RST list-table of the comparison")
    args = parser.parse_args(argv)
    args.cmim_grid = args.cmim_grid or None
    try:
        if args.draw:
            for path in draw_pcells(args.pcells, args.mos_grid, args.cmim_grid):
                print(f"wrote {path}")
            return 0
        rows = compare_all(args.ours, args.pcells, args.mos_grid, args.cmim_grid)
    except (MeasureError, FileNotFoundError, ValueError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if args.table:
        print(rst_table(rows, "python -m scirect.pcell --table"), end="")
    else:
        for row in rows:
            print(row.describe())
    differing = [row for row in rows if not row.passed]
    if differing:
        print(f"{len(differing)} of {len(rows)} quantities differ beyond tolerance", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
