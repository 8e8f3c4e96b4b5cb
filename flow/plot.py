import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent

# (layer, datatype): fill colour, dither pattern (0 solid, 1 hollow, 5 and 9 hatched)
STYLE = {
    (65, 20): (0x2e9e3e, 0),     # diff
    (66, 20): (0xd03030, 0),     # poly
    (67, 20): (0x808080, 1),     # li1
    (68, 20): (0x3050e0, 5),     # met1
    (69, 20): (0xc040c0, 9),     # met2
    (70, 20): (0x40b0c0, 5),     # met3
    (71, 20): (0xe09020, 1),     # met4
}


def plot(gds, png, width=800):
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox().enlarged(1, 1)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.max_hier()
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        style = STYLE.get((props.source_layer, props.source_datatype))
        props.visible = style is not None
        if style:
            colour = 0xff000000 | style[0]
            props.fill_color = colour
            props.frame_color = colour
            props.dither_pattern = style[1]
        node.next()

    height = int(width * box.height() / box.width())
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    gds = ROOT / "build" / "flow" / "results" / "sky130hd" / "korrmac_ctrl" / "base" / "6_final.gds"
    png = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "flow" / "korrmac_ctrl.png"
    plot(gds, png)
    print(png, png.stat().st_size, "bytes")
