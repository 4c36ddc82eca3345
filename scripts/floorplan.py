# Path floorplans
# build/venv/bin/python scripts/floorplan.py --gds build/gds --out doc
import argparse
import sys
from pathlib import Path

import klayout.lay as lay

from scirect import kit, paths

# Layers of the floorplan, drawn in the kit's colours
SHOWN = ["nBuLay", "NWell", "Activ", "GatPoly", "Metal3", "Metal4", "Metal5", "MIM", "TopMetal1"]
WIDTH = 520
HEIGHT = 620
SIZE_LIMIT = 150_000


def draw(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), False)
    view.load_layer_props(str(kit.klayout_tech() / "tech" / "sg13g2.lyp"))

    # Show only the floorplan's layers
    shown = {kit.layer(name) for name in SHOWN}
    shown |= {kit.layer(f"{metal}.text") for metal in ("Metal1", "Metal4", "Metal5")}
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        layer.next()

    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), WIDTH, HEIGHT)
    size = png.stat().st_size
    if size >= SIZE_LIMIT:
        raise RuntimeError(f"{png} is {size} bytes, over {SIZE_LIMIT}")
    return size


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the floorplan picture of every rectifier path")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    for name in paths.PATHS:
        gds = Path(args.gds) / f"{name}.gds"
        if not gds.is_file():
            print(f"floorplan: {gds} missing, run make gds first", file=sys.stderr)
            return 1
        png = Path(args.out) / f"{name}.png"
        size = draw(gds, png)
        print(f"wrote {png}, {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
