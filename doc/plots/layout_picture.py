"""PNG picture of a drawn block, from the GDS that Magic writes."""

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def render(gds, png, width, cell=None):
    if not Path(gds).is_file():
        raise SystemExit(f"no layout at {gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))

    layout = view.cellview(index).layout()
    top = layout.cell(cell) if cell else layout.top_cell()
    if top is None:
        raise SystemExit(f"{gds} has no cell {cell}")
    view.select_cell(top.cell_index(), index)
    view.max_hier()
    view.zoom_fit()

    box = top.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(str(png), width, height)
    return box.width(), box.height()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell")
    parser.add_argument("--width", type=int, default=800)
    options = parser.parse_args()
    width, height = render(options.gds, options.png, options.width, options.cell)
    print(f"{Path(options.gds).stem}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")


if __name__ == "__main__":
    main()
