"""Generates the layout PNG of a drawn block (docs/ifm_ota-layout.png) from its GDS.

    python scripts/layout_png.py build/layout/ifm_ota.gds docs/ifm_ota-layout.png
    python scripts/layout_png.py 6_final.gds docs/ifm_encoder-layout.png 500

Needs the klayout module (KLayout's own Python or the klayout wheel). Colours
from the kit's layer properties (sky130A.lyp) when $PDK_ROOT is set.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers worth seeing at block scale: wells, diffusion, poly, li, metals
# 1 to 5 (met4 and met5 carry a routed block's power straps)
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (72, 20)}


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    layout = view.active_cellview().layout()
    for node in view.each_layer():
        idx = node.layer_index()
        info = layout.get_info(idx) if idx >= 0 else None
        node.visible = bool(info) and (info.layer, info.datatype) in SHOWN
    view.max_hier()
    box = layout.top_cell().dbbox().enlarged(2.0, 2.0)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: layout_png.py LAYOUT.gds OUT.png [WIDTH_PX]")
    main(sys.argv[1], sys.argv[2], *(int(a) for a in sys.argv[3:]))
