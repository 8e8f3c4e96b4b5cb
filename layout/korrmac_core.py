#!/usr/bin/env python3
import os
import pathlib
import subprocess

import gdstk

# device sizes, as in blocks/korrmac_ota.spice, blocks/korrmac_bias.spice and blocks/korrmac_core.spice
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
    "aux": ("nfet_01v8_lvt", 8, 1, 1),              # xauxr1..2, xauxs1..2
    "aux_edge": ("nfet_01v8_lvt", 8, 1, 1),         # the dummies beside them
    "aux_tail": ("nfet_01v8", 6, 3, 1),             # xauxtail
    "az": ("nfet_01v8_lvt", 1, 0.15, 1),            # xnaz, xnazt
    "az_dummy": ("nfet_01v8_lvt", 0.5, 0.15, 1),    # xnazd
}

# A full-length contact stripe couples to the gate beside it by about 60 aF per um. The auxiliary
# pair takes a 1.7 um contact in the middle of each 8 um finger, which adds about 0.2 kOhm of source
# resistance (under 1 % of its gm), and the az switches take their two vias at opposite ends.
CONTACTS = {
    "aux": "diffcov 17 viasrc 17 viadrn 17",
    "az": "diffcov 40 viasrc +40 viadrn -40",
}

LOAD_UNITS = 40                                     # xload1..40
LOAD_UNIT_SIZE = 6.92
LOAD_COLUMNS = 4
CAZ_UNITS = 10                                      # xcaz1..10, one column left of the load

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
VIA_REACH = 0.1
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


def aux(gate, drain):
    return ("aux", "aux_common", gate, drain)


R = aux("vcm", "mirror_left")
S = aux("azs", "mirror_right")
AUX_DUMMY = ("aux_edge", "vss", None, None)

# the auxiliary pair and the az switches, above the load and Caz
AUX_REGION = {
    "name": "aux",
    "ring": ("p", "vss"),
    "rows": [
        {
            # fingers of 1 um hold no more than two tracks, so this row packs its tracks
            # closer and sets each device where its own tracks land on its stripes. vcm is
            # drawn over the whole azs track to keep the gate tracks off it.
            "pitch": 0.5,
            "fitted": True,
            "shield": ("vcm", "azs"),
            "tracks": ["az_in", "azs", "vcm"],
            "gates": ["az_n", "az_p", "az_tie"],
            "devices": [
                ("az", "vcm", "az_tie", "azs"),
                ("az_dummy", "azs", "az_p", "azs"),
                ("az", "azs", "az_n", "az_in"),
            ],
        },
        {
            # short contacts: every device sits on the aux_common track with mirror_left and
            # mirror_right one pitch either side, and the free slot keeps the met4 exits apart
            "pitch": 0.5,
            "centre": "aux_common",
            "tracks": ["mirror_left", "aux_common", "mirror_right", None, "vss"],
            "gates": ["vcm", "azs", "vbn"],
            "devices": [AUX_DUMMY, R, S, S, R, AUX_DUMMY, ("aux_tail", "vss", "vbn", "aux_common")],
        },
    ],
}

# channel order, from the rings outward to the load
TRUNKS = ["common", "fold_left", "fold_right", "sink_drain", "diode", "mirror_left", "mirror_right",
          "vbp", "vbpc", "vbnc", "vbn", "iref", "inp", "inn", "vss", "out"]

# trunks over Caz, from azs on the Caz strap outward, and the switch ports on stubs right of
# the switches, so that az_in and the gate tracks leave away from azs
AUX_TRUNKS = ["azs", "vcm"]
AUX_PORTS = ["az_in", "az_n", "az_p", "az_tie"]
PORTS = ["vdd", "vss", "iref", "inp", "inn", "out"] + AUX_TRUNKS + AUX_PORTS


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
            f"l {format_size(length)} nf {fingers} guard 0 topc 1 botc 0 {CONTACTS.get(key, '')}",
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
        self.reach = [(b.y0 + VIA_REACH, b.y1 - VIA_REACH) for b in self.stripes]
        self.pad_low = min(b.y0 for b in self.pads)
        self.pad_high = max(b.y1 for b in self.pads)


class Layout:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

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


def add_track(tracks, net, y, x0, x1):
    key = (net, snap(y))
    if key in tracks:
        x0 = min(x0, tracks[key][0])
        x1 = max(x1, tracks[key][1])
    tracks[key] = [snap(x0), snap(x1)]


def stripe_nets(shape, source, gate, drain):
    if gate is None:
        return [source] * len(shape.stripes)
    return [source if index % 2 == 0 else drain for index in range(len(shape.stripes))]


# the offset that puts every track of a device on its own stripe, midway in the range that allows
def fit_device(key, shape, nets, track_y):
    low, high = -1e9, 1e9
    for (reach_low, reach_high), net in zip(shape.reach, nets):
        low = max(low, track_y[net] - reach_high)
        high = min(high, track_y[net] - reach_low)
    if low > high:
        raise SystemExit(f"{key}: its tracks do not fit on its stripes")
    return (low + high) / 2


def place_row(layout, tracks, shapes, cells, row, x_start, y_bottom, flip):
    devices = row["devices"]
    names = row["tracks"]
    gates = row["gates"]
    pitch = row.get("pitch", TRACK_PITCH)

    # local frame: y = 0 on the middle of the over-device tracks
    track_y = {net: (index - (len(names) - 1) / 2) * pitch for index, net in enumerate(names)}
    offsets = []
    for key, source, gate, drain in devices:
        shape = shapes[key]
        if row.get("fitted"):
            offsets.append(fit_device(key, shape, stripe_nets(shape, source, gate, drain), track_y))
        else:
            centre = track_y[row["centre"]] if "centre" in row else 0.0
            offsets.append(centre - (shape.via_low + shape.via_high) / 2)
    pad_top = max(shapes[key].pad_high + dy for (key, *_), dy in zip(devices, offsets))
    gate_y = {net: pad_top + 0.55 + index * TRACK_PITCH for index, net in enumerate(gates)}
    plate_top = (max(gate_y.values()) if gate_y else pad_top) + 0.3
    local_bottom = min(shapes[key].bounds.y0 + dy for (key, *_), dy in zip(devices, offsets))
    local_top = plate_top

    def to_y(y):
        return y_bottom + (local_top - y if flip else y - local_bottom)

    def rect(layer, x0, y0, x1, y1):
        layout.rect(layer, x0, to_y(y0), x1, to_y(y1))

    x = x_start
    for (key, source, gate, drain), dy in zip(devices, offsets):
        shape = shapes[key]
        origin_x = x - shape.bounds.x0
        origin_y = to_y(dy)
        layout.cell.add(gdstk.Reference(cells[key], (snap(origin_x), snap(origin_y)), x_reflection=flip))

        nets = stripe_nets(shape, source, gate, drain)
        for stripe, (reach_low, reach_high), net in zip(shape.stripes, shape.reach, nets):
            if net not in track_y:
                raise SystemExit(f"{key}: net {net} has no track in its row")
            ty = track_y[net]
            if not reach_low + dy <= ty <= reach_high + dy:
                raise SystemExit(f"{key}: track {net} lies outside its stripe")
            sx = origin_x + stripe.cx
            layout.via1(sx, to_y(ty))
            add_track(tracks, net, to_y(ty), sx, sx)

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
            add_track(tracks, gate, to_y(gate_y[gate]), gx, gx)
        x += shape.bounds.width + DEVICE_GAP

    # shield track over the span of another
    if "shield" in row:
        shield, net = row["shield"]
        span = tracks[(net, snap(to_y(track_y[net])))]
        add_track(tracks, shield, to_y(track_y[shield]), span[0], span[1])

    height = local_top - local_bottom
    return x - DEVICE_GAP, height


def place_region(layout, tracks, shapes, cells, region, x, y):
    ring_y0 = y
    y += RING_WIDTH + RING_MARGIN
    right = x
    region["bars"] = []
    for row in region["rows"]:
        row_right, height = place_row(layout, tracks, shapes, cells, row, x, y, row.get("flip", False))
        right = max(right, row_right)
        y += height + ROW_GAP
        region["bars"].append(y - ROW_GAP / 2)
    region["bars"].pop()
    y += RING_MARGIN - ROW_GAP + RING_WIDTH
    return ring_y0, y, right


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


def draw_region(layout, region, x0, y0, x1, y1):
    kind = region["ring"][0]
    draw_ring(layout, kind, x0, y0, x1, y1)
    for bar_y in region["bars"]:
        draw_tap(layout, kind, x0, bar_y - RING_WIDTH / 2, x1, bar_y + RING_WIDTH / 2)
    region["ring_box"] = (x0, y0, x1, y1)


# tracks of a ring's own net drop onto the side of the ring that they leave by
def drop_onto_ring(layout, tracks, region, side):
    net = region["ring"][1]
    bx0, by0, bx1, by1 = region["ring_box"]
    left_x = bx0 + RING_WIDTH / 2
    right_x = bx1 - RING_WIDTH / 2
    for (track_net, ty), span in tracks.items():
        if track_net != net or not by0 + RING_WIDTH < ty < by1 - RING_WIDTH:
            continue
        if side == "left" and span[0] > left_x:
            layout.via1(left_x, ty)
            span[0] = left_x
        if side == "right" and span[1] < right_x:
            layout.via1(right_x, ty)
            span[1] = right_x


def draw_load(layout, unit, x_right, y_bottom, units, columns):
    (ux0, uy0), (ux1, uy1) = unit.bounding_box()
    metal4 = sorted((polygon_box(p) for p in unit.polygons if (p.layer, p.datatype) == MET4),
                    key=lambda b: b.width)
    bottom_strip, top_plate = metal4[0], metal4[-1]
    pitch_x = (ux1 - ux0) + LOAD_GAP
    pitch_y = (uy1 - uy0) + LOAD_GAP
    rows = -(-units // columns)
    x_left = x_right - columns * pitch_x + LOAD_GAP
    bus = 1.0
    bottom_bus_y = y_bottom
    first_y = bottom_bus_y + bus + 1.0 - uy0
    top_bus_y = first_y + (rows - 1) * pitch_y + uy1 + 1.0

    placed = 0
    straps = []
    for column in range(columns):
        cx = x_left - ux0 + column * pitch_x
        count = min(rows, units - placed)
        if count <= 0:
            break
        for row in range(count):
            layout.cell.add(gdstk.Reference(unit, (snap(cx), snap(first_y + row * pitch_y))))
        placed += count
        last_y = first_y + (count - 1) * pitch_y
        layout.rect(MET4, cx + top_plate.cx - 1.0, first_y + top_plate.y0,
                    cx + top_plate.cx + 1.0, top_bus_y + bus)
        layout.rect(MET4, cx + bottom_strip.x0, bottom_bus_y, cx + bottom_strip.x1, last_y + bottom_strip.y1)
        straps.append(cx + top_plate.cx)
    return x_left, bottom_bus_y, top_bus_y, bus, straps


def draw_trunk(layout, net, x, ends):
    layout.rect(MET3, x - TRUNK_WIDTH / 2, min(ends) - 0.4, x + TRUNK_WIDTH / 2, max(ends) + 0.4)
    if net in PORTS and net != "vss":
        layout.label(MET3, net, x, max(ends) + 0.2)


def build():
    cells = generate_devices()
    shapes = {key: DeviceShape(cells[key]) for key in DEVICES}
    layout = Layout("korrmac_core")
    tracks = {}

    rings = []
    content_x = 0.0
    y = 0.0
    for region in REGIONS:
        ring_y0, y, right = place_region(layout, tracks, shapes, cells, region, content_x, y)
        rings.append((region, ring_y0, y, right))
        y += REGION_GAP

    ring_x0 = content_x - RING_MARGIN - RING_WIDTH
    for region, ring_y0, ring_y1, right in rings:
        ring_x1 = right + RING_MARGIN + RING_WIDTH
        draw_region(layout, region, ring_x0, ring_y0, ring_x1, ring_y1)
        kind, net = region["ring"]
        if net in PORTS:
            layout.label(MET1, net, (ring_x0 + ring_x1) / 2, ring_y1 - RING_WIDTH / 2)
    for region in REGIONS:
        drop_onto_ring(layout, tracks, region, "left")

    channel_right = ring_x0 - 0.4 - 1.5
    trunk_x = {net: channel_right - (index + 0.5) * TRUNK_PITCH for index, net in enumerate(TRUNKS)}

    # load, with Caz as one more column on its left
    load_right = channel_right - len(TRUNKS) * TRUNK_PITCH - 2.0
    unit = cells["load"]
    load_left, bottom_bus_y, top_bus_y, bus, _ = draw_load(layout, unit, load_right, 0.0,
                                                          LOAD_UNITS, LOAD_COLUMNS)
    caz_left, _, _, _, (caz_strap,) = draw_load(layout, unit, load_left - LOAD_GAP, 0.0, CAZ_UNITS, 1)
    layout.rect(MET4, load_left, top_bus_y, trunk_x["out"] + 0.5, top_bus_y + bus)
    layout.rect(MET4, caz_left, bottom_bus_y, trunk_x["vss"] + 0.5, bottom_bus_y + bus)
    layout.via3(trunk_x["out"], top_bus_y + bus / 2)
    layout.via3(trunk_x["vss"], bottom_bus_y + bus / 2)
    trunk_ends = {net: [] for net in TRUNKS}
    trunk_ends["out"].append(top_bus_y + bus / 2)
    trunk_ends["vss"].append(bottom_bus_y + bus / 2)

    # the azs trunk lands on the Caz strap above the out bus; any other met3 must keep
    # 1.2 um from the bottom plates
    landing_y = top_bus_y + bus + 0.5
    layout.rect(MET4, caz_strap - 1.0, top_bus_y + bus, caz_strap + 1.0, landing_y + 0.5)
    layout.via3(caz_strap, landing_y)
    aux_trunk_x = {net: caz_strap - index * TRUNK_PITCH for index, net in enumerate(AUX_TRUNKS)}
    aux_ends = {net: [] for net in AUX_TRUNKS}
    aux_ends["azs"].append(landing_y)

    # aux region over the load, left of the channel
    aux_tracks = {}
    aux_x0 = aux_trunk_x["azs"] + TRUNK_WIDTH / 2 + 1.5
    aux_content_x = aux_x0 + RING_WIDTH + RING_MARGIN
    aux_y0, aux_y1, aux_right = place_region(layout, aux_tracks, shapes, cells, AUX_REGION,
                                             aux_content_x, top_bus_y + bus + 1.0)
    aux_x1 = aux_right + RING_MARGIN + RING_WIDTH
    draw_region(layout, AUX_REGION, aux_x0, aux_y0, aux_x1, aux_y1)
    drop_onto_ring(layout, aux_tracks, AUX_REGION, "right")

    for (net, ty), (tx0, tx1) in tracks.items():
        if net in trunk_x:
            tx = trunk_x[net]
            layout.via2(tx, ty)
            trunk_ends[net].append(ty)
            tx0 = tx
        layout.rect(MET2, tx0 - 0.25, ty - TRACK_WIDTH / 2, tx1 + 0.25, ty + TRACK_WIDTH / 2)

    # aux nets of the channel rise to met4 beside the region and cross over the channel's met2
    stack_x = aux_x1 + 1.0
    if stack_x + 1.0 > trunk_x["out"] - TRUNK_WIDTH / 2:
        raise SystemExit("the aux region runs into the channel")
    port_x = max(span[1] for (net, _), span in aux_tracks.items() if net in AUX_PORTS) + 1.5
    for (net, ty), (tx0, tx1) in aux_tracks.items():
        if net in aux_trunk_x:
            tx = aux_trunk_x[net]
            layout.via2(tx, ty)
            aux_ends[net].append(ty)
            tx0 = tx
        elif net in AUX_PORTS:
            tx1 = port_x + AUX_PORTS.index(net) * TRUNK_PITCH
            layout.via2(tx1, ty)
            draw_trunk(layout, net, tx1, [ty])
        elif net in trunk_x:
            tx = trunk_x[net]
            layout.via2(stack_x, ty)
            layout.rect(MET3, stack_x - 0.2, ty - 0.18, stack_x + 0.65, ty + 0.18)
            layout.via3(stack_x + 0.45, ty)
            layout.rect(MET4, stack_x + 0.25, ty - 0.18, tx + 0.2, ty + 0.18)
            layout.via3(tx, ty)
            trunk_ends[net].append(ty)
            tx1 = stack_x
        layout.rect(MET2, tx0 - 0.25, ty - TRACK_WIDTH / 2, tx1 + 0.25, ty + TRACK_WIDTH / 2)

    for net, ends in trunk_ends.items():
        if len(ends) < 2 and net not in PORTS:
            raise SystemExit(f"trunk {net} joins nothing")
        draw_trunk(layout, net, trunk_x[net], ends)
    for net, ends in aux_ends.items():
        draw_trunk(layout, net, aux_trunk_x[net], ends)

    library = gdstk.Library("korrmac", unit=1e-6, precision=1e-9)
    library.add(layout.cell, *layout.cell.dependencies(True))
    BUILD.mkdir(parents=True, exist_ok=True)
    target = BUILD / "korrmac_core.gds"
    library.write_gds(str(target))
    return target


if __name__ == "__main__":
    print(build())
