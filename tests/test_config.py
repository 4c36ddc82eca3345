# Sign-off configuration tests
import tomllib
from pathlib import Path

from scirect import grid

ROOT = Path(__file__).resolve().parent.parent


def test_every_drawn_cell_is_signed_off():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    listed = config["library"]["cells"]
    expected = [entry.cell for entry in grid.read_mos_grid(ROOT / "tests" / "cases" / "mos_grid.csv")]
    expected += [entry.cell for entry in grid.read_pair_grid(ROOT / "tests" / "cases" / "pair_grid.csv")]
    expected += [entry.cell for entry in grid.read_cmim_grid(ROOT / "tests" / "cases" / "cmim_grid.csv")]
    expected += sorted(path.stem for path in (ROOT / "xschem").glob("*.sch"))
    print(f"{len(listed)} cells listed, {len(expected)} drawn")
    assert sorted(listed) == sorted(expected)
    assert len(listed) == len(set(listed))

