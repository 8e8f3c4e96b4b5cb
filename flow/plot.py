import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from plot_core import plot  # noqa: E402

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


if __name__ == "__main__":
    gds = ROOT / "build" / "flow" / "results" / "sky130hd" / "korrmac_ctrl" / "base" / "6_final.gds"
    png = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "flow" / "korrmac_ctrl.png"
    plot(gds, png, width=800, style=STYLE, margin=1)
    print(png, png.stat().st_size, "bytes")
