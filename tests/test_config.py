# Sign-off configuration tests
import tomllib
from pathlib import Path

from scirect import grid, paths

ROOT = Path(__file__).resolve().parent.parent


def test_every_drawn_cell_is_signed_off():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    listed = config["library"]["cells"]
    block = tomllib.loads((ROOT / "signoff" / "dualpath.toml").read_text())["library"]["cells"]
    expected = [entry.cell for entry in grid.read_mos_grid(ROOT / "tests" / "cases" / "mos_grid.csv")]
    expected += [entry.cell for entry in grid.read_pair_grid(ROOT / "tests" / "cases" / "pair_grid.csv")]
    expected += [entry.cell for entry in grid.read_cmim_grid(ROOT / "tests" / "cases" / "cmim_grid.csv")]
    expected += sorted(path.stem for path in (ROOT / "xschem").glob("*.sch") if path.stem not in block)
    print(f"{len(listed)} cells listed, {len(expected)} drawn, {len(block)} in the block's configuration")
    assert sorted(listed) == sorted(expected)
    assert len(listed) == len(set(listed))


def test_block_cells_are_laid_out_and_signed_off():
    library = tomllib.loads((ROOT / "signoff" / "dualpath.toml").read_text())["library"]
    print(f"dualpath cells: {library['cells']}")
    assert library["cells"] == ["comparator", "selector"]
    assert library["layout"] == "build/gds/{cell}.gds"
    assert library["schematic"] == "build/netlist/{cell}.spice"
    for cell in library["cells"]:
        assert (ROOT / "xschem" / f"{cell}.sch").is_file()



def test_every_path_is_signed_off_against_its_budget():
    config = tomllib.loads((ROOT / "signoff" / "paths.toml").read_text())
    listed = config["library"]["cells"]
    print(f"paths listed: {listed}")
    assert listed == list(paths.PATHS)
    assert config["library"]["layout"] == "build/gds/{cell}.gds"
    assert config["library"]["schematic"] == "build/netlist/{cell}.spice"

    # Bound each area by the budget, rounded down to 0.01 um2
    goals = {goal["figure"]: goal["max"] for goal in config["goal"]}
    for name in paths.PATHS:
        budget = paths.budget_um2(paths.path(name))
        print(f"{name}: goal {goals[f'{name}.area_um2']} um2, budget {budget:.4f} um2")
        assert budget - 0.01 < goals[f"{name}.area_um2"] <= budget
    assert len(goals) == len(paths.PATHS)
