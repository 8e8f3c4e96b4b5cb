import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent

# (layer, datatype): fill colour, dither pattern (0 solid, 1 hollow, 5 and 9 hatched)
STYLE = {
    (64, 20): (0xd8d8c0, 0),     # nwell
    (65, 20): (0x2e9e3e, 0),     # diff
    (65, 44): (0x1f6e2a, 0),     # tap
    (66, 20): (0xd03030, 0),     # poly
    (68, 20): (0x3050e0, 5),     # met1
    (69, 20): (0xc040c0, 9),     # met2
    (70, 20): (0x40b0c0, 5),     # met3
    (89, 44): (0x909090, 9),     # capm
    (71, 20): (0xe09020, 1),     # met4
}


def plot(gds, png, width=1000, style=STYLE, margin=2):
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox().enlarged(margin, margin)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.max_hier()
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        shown = style.get((props.source_layer, props.source_datatype))
        props.visible = shown is not None
        if shown:
            colour = 0xff000000 | shown[0]
            props.fill_color = colour
            props.frame_color = colour
            props.dither_pattern = shown[1]
        node.next()

    height = int(width * box.height() / box.width())
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    gds = ROOT / "build" / "layout" / "korrmac_core.gds"
    png = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "layout" / "korrmac_core.png"
    plot(gds, png)
    print(png, png.stat().st_size, "bytes")
