#!/usr/bin/env python3
import os
import pathlib
import subprocess

import gdstk

# device sizes, as in blocks/korrmac_ota.spice and blocks/korrmac_bias.spice
# key: (kit device, total w of one schematic instance, l, fingers)
DEVICES = {
    "pair": ("pfet_01v8", 35, 0.5, 4),              # xinp1..4, xinn1..4 and the dummies
    "tail": ("pfet_01v8", 16, 2, 2),                # xtail1..4, xtailunit, xfeedvbnc, xfeedvbn
    "mirror": ("pfet_01v8", 18, 1, 2),              # xmirrorl1..2, xmirrorr1..2
    "cascp": ("pfet_01v8_lvt", 54, 2, 4),           # xcascpl1..2, xcascpr1..2, xcascprep1..2
    "cascp_top": ("pfet_01v8_lvt", 9, 2, 1),        # xcascptop
    "sink": ("nfet_01v8", 15, 3, 1),                # xsinkl1..3, xsinkr1..3, xsinkunit
    "cascn": ("nfet_01v8", 24, 1.5, 2),             # xcascnl1..2, xcascnr1..2, xcascnrep1..2
    "ref": ("nfet_01v8", 7.5, 2, 1),                # xirefdiode, xpullvbp, xpullvbpc
    "vbnc_diode": ("nfet_01v8", 2.2, 2, 1),         # xvbncdiode
}
LOAD_UNITS = 40                                     # xload1..40
LOAD_UNIT_SIZE = 6.92
LOAD_COLUMNS = 4

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = f"{PDK_ROOT}/sky130A/libs.tech/magic/sky130A.magicrc"

# gds layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

GRID = 0.005
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.7
TRUNK_WIDTH = 0.5
TRUNK_PITCH = 1.0
DEVICE_GAP = 0.8
ROW_GAP = 2.0
RING_WIDTH = 0.6
RING_MARGIN = 1.0
REGION_GAP = 3.0
LOAD_GAP = 1.4


# placement: each row lists its devices left to right as (key, source, gate, drain);
# a gate of None marks a dummy, which is tied to its source on every terminal
def pair(gate, drain):
    return ("pair", "common", gate, drain)


A = pair("inp", "fold_left")
B = pair("inn", "fold_right")
DUMMY = ("pair", "common", None, None)

REGIONS = [
    {
        "name": "nmos",
        "ring": ("p", "vss"),
        "rows": [
            {
                "tracks": ["iref", "vss", "vbnc", "vbp", "vbpc"],
                "gates": ["iref", "vbnc"],
                "devices": [
                    ("vbnc_diode", "vss", "vbnc", "vbnc"),
                    ("ref", "vss", "iref", "vbp"),
                    ("ref", "vss", "iref", "iref"),
                    ("ref", "vss", "iref", "vbpc"),
                ],
            },
            {
                # one centroid for the left sinks, the right sinks and the reference unit
                "tracks": ["fold_left", "vss", "sink_drain", "fold_right"],
                "gates": ["vbn"],
                "devices": [
                    ("sink", "vss", "vbn", "fold_left"),
                    ("sink", "vss", "vbn", "fold_right"),
                    ("sink", "vss", "vbn", "fold_right"),
                    ("sink", "vss", "vbn", "sink_drain"),
                    ("sink", "vss", "vbn", "fold_left"),
                    ("sink", "vss", "vbn", "fold_left"),
                    ("sink", "vss", "vbn", "fold_right"),
                ],
            },
            {
                "tracks": ["fold_left", "diode", "fold_right", "out", "sink_drain", "vbn"],
                "gates": ["vbnc"],
                "devices": [
                    ("cascn", "fold_left", "vbnc", "diode"),
                    ("cascn", "fold_right", "vbnc", "out"),
                    ("cascn", "sink_drain", "vbnc", "vbn"),
                    ("cascn", "sink_drain", "vbnc", "vbn"),
                    ("cascn", "fold_right", "vbnc", "out"),
                    ("cascn", "fold_left", "vbnc", "diode"),
                ],
            },
        ],
    },
    {
        "name": "pmos",
        "ring": ("n", "vdd"),
        "rows": [
            {
                "tracks": ["mirror_left", "diode", "out", "mirror_right"],
                "gates": ["vbpc"],
                "devices": [
                    ("cascp", "mirror_left", "vbpc", "diode"),
                    ("cascp", "mirror_right", "vbpc", "out"),
                    ("cascp", "mirror_right", "vbpc", "out"),
                    ("cascp", "mirror_left", "vbpc", "diode"),
                ],
            },
            {
                # the mirror between the replica cascodes of the bias
                "tracks": ["cascp_source", "mirror_left", "vdd", "mirror_right", "vbpc"],
                "gates": ["diode", "vbpc"],
                "devices": [
                    ("cascp_top", "vdd", "vbpc", "cascp_source"),
                    ("cascp", "cascp_source", "vbpc", "vbpc"),
                    ("mirror", "vdd", "diode", "mirror_left"),
                    ("mirror", "vdd", "diode", "mirror_right"),
                    ("mirror", "vdd", "diode", "mirror_right"),
                    ("mirror", "vdd", "diode", "mirror_left"),
                    ("cascp", "cascp_source", "vbpc", "vbpc"),
                ],
            },
            {
                "tracks": ["vbnc", "common", "vdd", "vbp", "vbn"],
                "gates": ["vbp"],
                "devices": [
                    ("tail", "vdd", "vbp", "vbnc"),
                    ("tail", "vdd", "vbp", "common"),
                    ("tail", "vdd", "vbp", "common"),
                    ("tail", "vdd", "vbp", "vbp"),
                    ("tail", "vdd", "vbp", "common"),
                    ("tail", "vdd", "vbp", "common"),
                    ("tail", "vdd", "vbp", "vbn"),
                ],
            },
        ],
    },
    {
        # the input pair in its own well, which is tied to the common source
        "name": "pair",
        "ring": ("n", "common"),
        "rows": [
            {
                "tracks": ["fold_left", "common", "fold_right"],
                "gates": ["inp", "inn"],
                "devices": [DUMMY, A, B, B, A, DUMMY],
            },
            {
                "flip": True,
                "tracks": ["fold_left", "common", "fold_right"],
                "gates": ["inp", "inn"],
                "devices": [DUMMY, B, A, A, B, DUMMY],
            },
        ],
    },
]

# channel order, from the rings outward to the load
TRUNKS = ["common", "fold_left", "fold_right", "sink_drain", "diode", "mirror_left", "mirror_right",
          "vbp", "vbpc", "vbnc", "vbn", "iref", "inp", "inn", "vss", "out"]
PORTS = ["vdd", "vss", "iref", "inp", "inn", "out"]


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def format_size(value):
    return f"{snap(value):g}"


def generate_devices():
    device_dir = BUILD / "devices"
    device_dir.mkdir(parents=True, exist_ok=True)
    lines = []
    for key, (device, width, length, fingers) in DEVICES.items():
        lines += [
            f"load korrmac_device_{key} -force",
            "box 0 0 0 0",
            f"magic::gencell sky130::sky130_fd_pr__{device} x{key} w {format_size(width / fingers)} "
            f"l {format_size(length)} nf {fingers} guard 0 topc 1 botc 0",
            f"gds write {device_dir / key}.gds",
        ]
    lines += [
        "load korrmac_device_load -force",
        "box 0 0 0 0",
        f"magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xload w {LOAD_UNIT_SIZE} l {LOAD_UNIT_SIZE}",
        f"gds write {device_dir / 'load'}.gds",
        "quit -noprompt",
    ]
    script = BUILD / "devices.tcl"
    script.write_text("\n".join(lines) + "\n")
    log = BUILD / "devices.log"
    with open(log, "w") as out:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, str(script)],
                       stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                       check=True, timeout=600)
    cells = {}
    by_name = {}
    for key in list(DEVICES) + ["load"]:
        path = device_dir / f"{key}.gds"
        if not path.exists():
            raise SystemExit(f"magic wrote no {path.name}, see {log}")
        wrapper = gdstk.read_gds(str(path), unit=1e-6)
        device = wrapper.top_level()[0].references[0].cell
        # equal sizes give equal generator cells, which the GDS may hold once only
        cells[key] = by_name.setdefault(device.name, device)
    return cells


class Box:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = x0, y0, x1, y1

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0


def polygon_box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return Box(x0, y0, x1, y1)


# terminals of one generated transistor, in its own coordinates
class DeviceShape:
    def __init__(self, cell):
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.bounds = Box(x0, y0, x1, y1)
        diff = [polygon_box(p) for p in cell.polygons if (p.layer, p.datatype) == DIFF][0]
        metal = [polygon_box(p) for p in cell.polygons if (p.layer, p.datatype) == MET1]
        self.stripes = sorted((b for b in metal if b.height > b.width and b.y1 <= diff.y1 + 0.05),
                              key=lambda b: b.cx)
        self.pads = sorted((b for b in metal if b.y0 >= diff.y1), key=lambda b: b.cx)
        self.via_low = min(b.y0 for b in self.stripes) + 0.2
        self.via_high = max(b.y1 for b in self.stripes) - 0.2
        self.pad_low = min(b.y0 for b in self.pads)
        self.pad_high = max(b.y1 for b in self.pads)


class Layout:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.tracks = {}

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        half = size / 2
        self.rect(layer, x - half, y - half, x + half, y + half)

    def via1(self, x, y):
        self.square(VIA1, x, y, 0.15)
        self.rect(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.2)

    def via3(self, x, y):
        self.square(VIA3, x, y, 0.2)

    def label(self, layer, text, x, y):
        self.square(PIN[layer], x, y, 0.2)
        lab = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=lab[0], texttype=lab[1]))

    def track(self, net, y, x0, x1):
        key = (net, snap(y))
        if key in self.tracks:
            x0 = min(x0, self.tracks[key][0])
            x1 = max(x1, self.tracks[key][1])
        self.tracks[key] = [snap(x0), snap(x1)]


def place_row(layout, shapes, cells, row, x_start, y_bottom, flip):
    devices = row["devices"]
    tracks = row["tracks"]
    gates = row["gates"]

    # local frame: y = 0 on the middle of the over-device tracks
    offsets = {}
    for key, *_ in devices:
        shape = shapes[key]
        offsets[key] = -(shape.via_low + shape.via_high) / 2
    track_y = {net: (index - (len(tracks) - 1) / 2) * TRACK_PITCH for index, net in enumerate(tracks)}
    pad_top = max(shapes[key].pad_high + offsets[key] for key, *_ in devices)
    gate_y = {net: pad_top + 0.55 + index * TRACK_PITCH for index, net in enumerate(gates)}
    plate_top = (max(gate_y.values()) if gate_y else pad_top) + 0.3
    local_bottom = min(shapes[key].bounds.y0 + offsets[key] for key, *_ in devices)
    local_top = plate_top

    def to_y(y):
        return y_bottom + (local_top - y if flip else y - local_bottom)

    def rect(layer, x0, y0, x1, y1):
        layout.rect(layer, x0, to_y(y0), x1, to_y(y1))

    x = x_start
    for key, source, gate, drain in devices:
        shape = shapes[key]
        dy = offsets[key]
        origin_x = x - shape.bounds.x0
        origin_y = to_y(dy)
        layout.cell.add(gdstk.Reference(cells[key], (snap(origin_x), snap(origin_y)), x_reflection=flip))

        for index, stripe in enumerate(shape.stripes):
            net = source if index % 2 == 0 else drain
            if gate is None:
                net = source
            if net not in track_y:
                raise SystemExit(f"{key}: net {net} has no track in its row")
            ty = track_y[net]
            if not shape.via_low + dy <= ty <= shape.via_high + dy:
                raise SystemExit(f"{key}: track {net} lies outside the device")
            sx = origin_x + stripe.cx
            layout.via1(sx, to_y(ty))
            layout.track(net, to_y(ty), sx, sx)

        pads_x0 = origin_x + shape.pads[0].x0
        pads_x1 = origin_x + shape.pads[-1].x1
        if gate is None:
            # dummy: one met1 plate over its pads and the top of every stripe
            stripes_x0 = origin_x + shape.stripes[0].x0
            stripes_x1 = origin_x + shape.stripes[-1].x1
            rect(MET1, stripes_x0, shape.via_high + dy, stripes_x1, shape.pad_high + dy)
        else:
            # a bar over the pads and a narrow riser to the gate track; a plate over 3 um wide
            # would need the wide-metal spacing to the stripes below it
            gx = (pads_x0 + pads_x1) / 2
            rect(MET1, pads_x0, shape.pad_low + dy, pads_x1, shape.pad_high + dy)
            rect(MET1, gx - 0.3, shape.pad_low + dy, gx + 0.3, plate_top)
            layout.via1(gx, to_y(gate_y[gate]))
            layout.track(gate, to_y(gate_y[gate]), gx, gx)
        x += shape.bounds.width + DEVICE_GAP

    height = local_top - local_bottom
    return x - DEVICE_GAP, height


def draw_tap(layout, kind, x0, y0, x1, y1):
    for layer in (TAP, LI, MET1):
        layout.rect(layer, x0, y0, x1, y1)
    layout.rect(PSDM if kind == "p" else NSDM, x0 - 0.13, y0 - 0.13, x1 + 0.13, y1 + 0.13)
    horizontal = (x1 - x0) > (y1 - y0)
    start, stop = (x0, x1) if horizontal else (y0, y1)
    start += RING_WIDTH + 0.3
    stop -= RING_WIDTH + 0.3
    count = int((stop - start) / 0.5) + 1
    for index in range(count):
        along = start + index * 0.5
        x, y = (along, (y0 + y1) / 2) if horizontal else ((x0 + x1) / 2, along)
        layout.square(LICON, x, y, 0.17)
        layout.square(MCON, x, y, 0.17)


def draw_ring(layout, kind, x0, y0, x1, y1):
    w = RING_WIDTH
    for side in ((x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1), (x0, y0, x0 + w, y1), (x1 - w, y0, x1, y1)):
        draw_tap(layout, kind, *side)
    if kind == "n":
        layout.rect(NWELL, x0 - 0.4, y0 - 0.4, x1 + 0.4, y1 + 0.4)


def draw_load(layout, cells, x_right, y_bottom):
    unit = cells["load"]
    (ux0, uy0), (ux1, uy1) = unit.bounding_box()
    metal4 = sorted((polygon_box(p) for p in unit.polygons if (p.layer, p.datatype) == MET4),
                    key=lambda b: b.width)
    bottom_strip, top_plate = metal4[0], metal4[-1]
    pitch_x = (ux1 - ux0) + LOAD_GAP
    pitch_y = (uy1 - uy0) + LOAD_GAP
    columns = LOAD_COLUMNS
    rows = -(-LOAD_UNITS // columns)
    x_left = x_right - columns * pitch_x + LOAD_GAP
    bus = 1.0
    bottom_bus_y = y_bottom
    first_y = bottom_bus_y + bus + 1.0 - uy0
    top_bus_y = first_y + (rows - 1) * pitch_y + uy1 + 1.0

    placed = 0
    for column in range(columns):
        cx = x_left - ux0 + column * pitch_x
        count = min(rows, LOAD_UNITS - placed)
        if count <= 0:
            break
        for row in range(count):
            layout.cell.add(gdstk.Reference(unit, (snap(cx), snap(first_y + row * pitch_y))))
        placed += count
        last_y = first_y + (count - 1) * pitch_y
        layout.rect(MET4, cx + top_plate.cx - 1.0, first_y + top_plate.y0,
                    cx + top_plate.cx + 1.0, top_bus_y + bus)
        layout.rect(MET4, cx + bottom_strip.x0, bottom_bus_y, cx + bottom_strip.x1, last_y + bottom_strip.y1)
    return x_left, bottom_bus_y, top_bus_y, bus


def build():
    cells = generate_devices()
    shapes = {key: DeviceShape(cells[key]) for key in DEVICES}
    layout = Layout("korrmac_core")

    rings = []
    content_x = 0.0
    y = 0.0
    for region in REGIONS:
        ring_y0 = y
        y += RING_WIDTH + RING_MARGIN
        right = content_x
        region["bars"] = []
        for row in region["rows"]:
            row_right, height = place_row(layout, shapes, cells, row, content_x, y, row.get("flip", False))
            right = max(right, row_right)
            y += height + ROW_GAP
            region["bars"].append(y - ROW_GAP / 2)
        region["bars"].pop()
        y += RING_MARGIN - ROW_GAP + RING_WIDTH
        rings.append((region, ring_y0, y, right))
        y += REGION_GAP

    ring_x0 = content_x - RING_MARGIN - RING_WIDTH
    for region, ring_y0, ring_y1, right in rings:
        ring_x1 = right + RING_MARGIN + RING_WIDTH
        kind, net = region["ring"]
        draw_ring(layout, kind, ring_x0, ring_y0, ring_x1, ring_y1)
        for bar_y in region["bars"]:
            draw_tap(layout, kind, ring_x0, bar_y - RING_WIDTH / 2, ring_x1, bar_y + RING_WIDTH / 2)
        region["ring_box"] = (ring_x0, ring_y0, ring_x1, ring_y1)
        if net in PORTS:
            layout.label(MET1, net, (ring_x0 + ring_x1) / 2, ring_y1 - RING_WIDTH / 2)

    # tracks of a ring's own net drop onto the ring where they cross it
    for region in REGIONS:
        kind, net = region["ring"]
        bx0, by0, bx1, by1 = region["ring_box"]
        ring_x = bx0 + RING_WIDTH / 2
        for (track_net, ty), span in layout.tracks.items():
            if track_net == net and by0 + RING_WIDTH < ty < by1 - RING_WIDTH and span[0] > ring_x:
                layout.via1(ring_x, ty)
                span[0] = ring_x

    channel_right = ring_x0 - 0.4 - 1.5
    trunk_x = {net: channel_right - (index + 0.5) * TRUNK_PITCH for index, net in enumerate(TRUNKS)}

    load_right = channel_right - len(TRUNKS) * TRUNK_PITCH - 2.0
    load_left, bottom_bus_y, top_bus_y, bus = draw_load(layout, cells, load_right, 0.0)
    layout.rect(MET4, load_left, top_bus_y, trunk_x["out"] + 0.5, top_bus_y + bus)
    layout.rect(MET4, load_left, bottom_bus_y, trunk_x["vss"] + 0.5, bottom_bus_y + bus)
    layout.via3(trunk_x["out"], top_bus_y + bus / 2)
    layout.via3(trunk_x["vss"], bottom_bus_y + bus / 2)
    trunk_ends = {net: [] for net in TRUNKS}
    trunk_ends["out"].append(top_bus_y + bus / 2)
    trunk_ends["vss"].append(bottom_bus_y + bus / 2)

    for (net, ty), (tx0, tx1) in layout.tracks.items():
        if net in trunk_x:
            tx = trunk_x[net]
            layout.via2(tx, ty)
            trunk_ends[net].append(ty)
            tx0 = tx
        layout.rect(MET2, tx0 - 0.25, ty - TRACK_WIDTH / 2, tx1 + 0.25, ty + TRACK_WIDTH / 2)

    for net, ends in trunk_ends.items():
        if len(ends) < 2 and net not in PORTS:
            raise SystemExit(f"trunk {net} joins nothing")
        tx = trunk_x[net]
        layout.rect(MET3, tx - TRUNK_WIDTH / 2, min(ends) - 0.4, tx + TRUNK_WIDTH / 2, max(ends) + 0.4)
        if net in PORTS and net != "vss":
            layout.label(MET3, net, tx, max(ends) + 0.2)

    library = gdstk.Library("korrmac", unit=1e-6, precision=1e-9)
    library.add(layout.cell, *layout.cell.dependencies(True))
    BUILD.mkdir(parents=True, exist_ok=True)
    target = BUILD / "korrmac_core.gds"
    library.write_gds(str(target))
    return target


if __name__ == "__main__":
    print(build())
