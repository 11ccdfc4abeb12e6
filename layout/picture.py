"""Pictures of the drawn cells for the datasheet: python3 layout/picture.py [CELL PNG [WIDTH]].
With no arguments it writes every cell's doc/plots/CELL_layout.png."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

KLAYOUT = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech")


def main(name, output, width=1600):
    view = lay.LayoutView()
    view.load_layout(f"build/gds/{name}.gds")
    view.load_layer_props(str(KLAYOUT / "sg13g2.lyp"))
    view.max_hier()
    # device names and the thermal marker hide the wiring
    for layer in view.each_layer():
        if layer.source_layer in (51, 63):
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    view.save_image(output, width, int(width * box.height() / box.width()))


# picture widths in pixels; clapp_core's is smaller to stay under 150 kB
PICTURES = {"tail_dac": 1600, "clapp_core": 1000}

if __name__ == "__main__":
    if len(sys.argv) > 2:
        main(sys.argv[1], sys.argv[2], *map(int, sys.argv[3:4]))
    else:
        for name, width in PICTURES.items():
            main(name, f"doc/plots/{name}_layout.png", width)
