import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# drawn layers shown in the plot; fills, markers and the via cuts are left out
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (31, 0), (14, 0), (128, 0), (24, 0)}


def plot(gds, png, width=1600):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    layout = view.active_cellview().layout()
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        info = layout.get_info(props.layer_index()) if props.layer_index() >= 0 else None
        props.visible = info is not None and (info.layer, info.datatype) in SHOWN
        view.set_layer_properties(layer, props)
        layer.next()
    view.max_hier()
    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width()) + 20
    view.resize(width, height)
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds PLOT.png")
    plot(sys.argv[1], sys.argv[2])
