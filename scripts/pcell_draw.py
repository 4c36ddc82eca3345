# SG13_dev PCells of the grid
#
# Run in batch KLayout with the kit's KLayout folder on KLAYOUT_PATH:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r scripts/pcell_draw.py -rd out=build/pcell
# The PCells are drawn for comparison only and never enter a project layout.
import sys
from pathlib import Path

import klayout.db as db

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root))

from scirect import pcell  # noqa: E402

settings = globals()
out = Path(settings.get("out") or root / "build" / "pcell")
mos_grid = settings.get("mos_grid") or pcell.MOS_GRID
cmim_grid = settings.get("cmim_grid") or pcell.CMIM_GRID
cmim_grid = None if str(cmim_grid) == "none" else cmim_grid
out.mkdir(parents=True, exist_ok=True)

if db.Library.library_by_name(pcell.LIBRARY, pcell.TECHNOLOGY) is None:
    sys.exit(f"library {pcell.LIBRARY} is not loaded: set KLAYOUT_PATH to the kit's KLayout folder")

for job in pcell.jobs(mos_grid, cmim_grid):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = pcell.TECHNOLOGY
    device = layout.create_cell(job.pcell, pcell.LIBRARY, job.params)
    if device is None:
        sys.exit(f"{job.name}: {pcell.LIBRARY} has no PCell {job.pcell}")

    # Refuse a variant that did not take every parameter as given
    taken = device.pcell_parameters_by_name()
    for key, value in job.params.items():
        if taken.get(key) != value:
            sys.exit(f"{job.name}: PCell {job.pcell} took {key}={taken.get(key)!r}, asked {value!r}")

    # Flatten into a plain cell, so the GDS reads without the kit's library
    top = layout.create_cell(job.name)
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    top.flatten(-1, True)
    path = out / f"{job.name}.gds"
    layout.write(str(path))
    print(f"wrote {path} ({job.pcell} {' '.join(f'{k}={v}' for k, v in job.params.items())})")
