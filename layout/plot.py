# Layout picture

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
# Layers drawn, bottom to top; the rest would hide the banks' wiring
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (67, 0), (36, 0), (126, 0), (134, 0), (128, 0)}


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT_GDS OUTPUT_PNG")
    gds, output = sys.argv[1], sys.argv[2]
    print(f"reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(str(PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()

    # Show the chosen layers only
    properties = view.begin_layers()
    while not properties.at_end():
        node = properties.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        properties.next()

    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    width = 1200
    height = int(width * box.height() / box.width()) + 40
    view.save_image_with_options(output, width, height, 0, 0, 0, db.DBox(), False)
    print(f"wrote {output} ({Path(output).stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
