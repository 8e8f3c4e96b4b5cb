import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = f"{PDK_ROOT}/sky130A/libs.tech/klayout/tech/sky130A.lyp"

# layers worth seeing at this scale; implants, ids and cuts only add noise
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def plot(gds, png, width=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    node = view.begin_layers()
    while not node.at_end():
        props = node.current().dup()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(node, props)
        node.next()
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image_with_options(str(png), width, height, 0, 0, 0, db.DBox(), True)


if __name__ == "__main__":
    gds = ROOT / "build" / "layout" / "korrmac_core.gds"
    png = ROOT / "layout" / "korrmac_core.png"
    if len(sys.argv) > 1:
        png = pathlib.Path(sys.argv[1])
    plot(gds, png)
    print(png, png.stat().st_size, "bytes")
