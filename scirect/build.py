# Layout build
import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import grid, paths
from .layout import cells, centroid, cmim, comparator
from .layout import path as path_layout


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def write(canvas, folder):
    path = Path(folder) / f"{canvas.cell.name}.gds"
    canvas.layout.write(str(path))
    return path


def build_all(folder, grid_path, pair_grid_path="tests/cases/pair_grid.csv",
              cmim_grid_path="tests/cases/cmim_grid.csv"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []

    # Draw the MOS grid
    for entry in grid.read_mos_grid(grid_path):
        written.append(write(cells.mos_cell(new_layout(), entry), folder))

    # Draw the common-centroid pairs
    for entry in grid.read_pair_grid(pair_grid_path):
        written.append(write(centroid.pair_cell(new_layout(), entry), folder))

    # Draw the cap_cmim grid
    for entry in grid.read_cmim_grid(cmim_grid_path):
        written.append(write(cmim.cmim_cell(new_layout(), entry), folder))

    # Draw the well and stage cells
    written.append(write(cells.isolated_pwell_cell(new_layout()), folder))
    written.append(write(cells.cc_pair_cell(new_layout()), folder))

    # Draw the rectifier paths
    for name in paths.PATHS:
        written.append(write(path_layout.path_cell(new_layout(), paths.path(name)), folder))

    # Draw the comparator, and the REF path beside it
    written.append(write(comparator.comparator_cell(new_layout()), folder))
    written.append(write(comparator.selector_cell(new_layout()), folder))
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw every layout of the project")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--grid", default="tests/cases/mos_grid.csv")
    parser.add_argument("--pairs", default="tests/cases/pair_grid.csv")
    parser.add_argument("--cmim-grid", default="tests/cases/cmim_grid.csv")
    args = parser.parse_args(argv)
    for path in build_all(args.out, args.grid, args.pairs, args.cmim_grid):
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
