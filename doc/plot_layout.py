"""Picture of a drawn leaf, from its GDS, in the kit's KLayout colours."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# devices, wiring and the MIM array; implants and wells would hide the rows
SHOWN = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (64, 20)}


def main(gds, png, size=1200):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    layout = view.active_cellview().layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = layout.top_cell().dbbox().enlarged(2.0, 2.0)
    # the longer side gets size pixels, so a tall row of resistors stays small
    scale = size / max(box.width(), box.height())
    width, height = max(int(box.width() * scale), 1), max(int(box.height() * scale), 1)
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds PICTURE.png")
    main(*sys.argv[1:])
