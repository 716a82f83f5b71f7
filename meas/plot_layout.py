"""Layout picture of a drawn block from its GDS, with the kit's KLayout layer colours.

Usage: $PYTHON_EXE meas/plot_layout.py CELL.gds OUT.png [WIDTH_PX]
"""
from __future__ import annotations

import os
import sys

import klayout.db as db
import klayout.lay as lay

# drawing layers shown; implants, markers and the cell outline are left out so the wiring reads
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
         (89, 44), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44)}


def main(gds: str, out: str, width: int = 900) -> None:
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(lyp)
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        it.next()
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(out, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 900)
