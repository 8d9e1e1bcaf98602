# stadua_core layout from the SG13G2 PCells: python3 layout/stadua_core.py OUT.gds
import atexit
import os
import shutil
import sys
import tempfile

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout"
sys.path += [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]

# The kit's PCell library writes and deletes a file of fixed name in the temporary folder
# while it loads, so two drawings at once (two faults' builds) break each other. Each run
# gets a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="stadua_layout_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

# Row devices, left to right: name, kind, w, l, fingers, drain, gate, source. An NMOS and
# the PMOS listed right after it share one column. Inner nets that two blocks both call
# en_b carry the block's name.
FEED = None
RECEIVER = [
    ("XMFC", "nmos", "0.3u", "0.13u", 1, "cfoot", "en", "vss"),
    ("XMHS", "pmos", "6u", "0.13u", 3, "stop", "rx.en_b", "vdd1"),
    ("XMNE", "nmos", "0.15u", "0.13u", 1, "rx.en_b", "en", "vss"),
    ("XMPE", "pmos", "0.3u", "0.13u", 1, "rx.en_b", "en", "vdd1"),
    ("XMFR", "nmos", "4.8u", "0.13u", 4, "rfoot", "en", "vss"),
    ("XMHR", "pmos", "3u", "0.13u", 2, "rtop", "rx.en_b", "vdd1"),
    FEED,
    # The signal footer stands alone under the divider's drops. Its gate is strapped up to
    # vdd1 on Metal1 and its drain reaches the signal NMOS on a Metal2 bar under the row.
    ("XMFS", "nmos", "9.6u", "0.13u", 8, "sfoot", "vdd1", "vss"),
    # unit array: a dummy finger at each end, and the replica between the two signal
    # devices, each of them two unit fingers about one shared drain
    ("XMDN1", "nmos", "0.3u", "0.26u", 1, "vss", "vss", "vss"),
    ("XMDP1", "pmos", "1.2u", "0.26u", 1, "vdd1", "vdd1", "vdd1"),
    ("XMNS1", "nmos", "0.6u", "0.26u", 2, "x1", "inp", "sfoot"),
    ("XMPS1", "pmos", "2.4u", "0.26u", 2, "x1", "inp", "stop"),
    ("XMNR", "nmos", "0.6u", "0.26u", 2, "trip", "trip", "rfoot"),
    ("XMPR", "pmos", "2.4u", "0.26u", 2, "trip", "trip", "rtop"),
    ("XMNS2", "nmos", "0.6u", "0.26u", 2, "x1", "inp", "sfoot"),
    ("XMPS2", "pmos", "2.4u", "0.26u", 2, "x1", "inp", "stop"),
    ("XMDN2", "nmos", "0.3u", "0.26u", 1, "vss", "vss", "vss"),
    ("XMDP2", "pmos", "1.2u", "0.26u", 1, "vdd1", "vdd1", "vdd1"),
    ("XMN2", "nmos", "0.55u", "0.26u", 1, "x2", "x1", "vss"),
    ("XMP2", "pmos", "1.2u", "0.13u", 1, "x2", "x1", "vdd1"),
    ("XMN3", "nmos", "1.7u", "0.26u", 2, "rx_out", "x2", "vss"),
    ("XMP3", "pmos", "3u", "0.13u", 2, "rx_out", "x2", "vdd1"),
]

OOK = [
    ("XMND", "nmos", "0.15u", "0.13u", 1, "data_b", "data", "vss"),
    ("XMPD", "pmos", "0.3u", "0.13u", 1, "data_b", "data", "vdd1"),
    ("XMNE", "nmos", "0.15u", "0.13u", 1, "ook.en_b", "en", "vss"),
    ("XMPE", "pmos", "0.3u", "0.13u", 1, "ook.en_b", "en", "vdd1"),
    ("XMNK1", "nmos", "1u", "0.26u", 1, "pass_b", "data", "nand_mid"),
    ("XMPK1", "pmos", "0.3u", "0.13u", 1, "pass_b", "data", "vdd1"),
    ("XMNK2", "nmos", "1u", "0.26u", 1, "nand_mid", "en", "vss"),
    ("XMPK2", "pmos", "0.3u", "0.13u", 1, "pass_b", "en", "vdd1"),
    ("XMNP", "nmos", "0.15u", "0.13u", 1, "pass", "pass_b", "vss"),
    ("XMPP", "pmos", "0.3u", "0.13u", 1, "pass", "pass_b", "vdd1"),
    ("XMNPASS", "nmos", "1u", "0.26u", 1, "rx_out", "pass", "drv_in"),
    ("XMPPASS", "pmos", "3u", "0.13u", 2, "rx_out", "pass_b", "drv_in"),
    ("XMNOFFD", "nmos", "0.3u", "0.13u", 1, "drv_in", "data_b", "vss"),
    ("XMNOFFE", "nmos", "0.3u", "0.13u", 1, "drv_in", "ook.en_b", "vss"),
]

DRIVER = [
    ("XMN1", "nmos", "0.9u", "0.26u", 1, "n1", "drv_in", "vss"),
    ("XMP1", "pmos", "2u", "0.13u", 1, "n1", "drv_in", "vdd1"),
    ("XMN2", "nmos", "3u", "0.26u", 2, "gate", "n1", "vss"),
    ("XMP2", "pmos", "7u", "0.13u", 4, "gate", "n1", "vdd1"),
]

# Divider, left to right: name, first end, second end, segment length, segments. All
# segments are 0.5 um wide at one pitch, so the three resistors match.
RESISTORS = [
    ("XRC", "cfoot", "trip", 41.0, 10),
    ("XRA", "trip", "inp", 35.0, 4),
    ("XRB", "inp", "vdd1", 34.3, 10),
]
# 1.4 um keeps the segments' salicide blocks 0.5 um apart (Sal.b)
SEGMENT_PITCH = 1.4

# MIM capacitors, side in um
CAPACITORS = {
    "XCIN": 11.0, "XCPAD": 41.0, "XCDC": 20.26, "XC3": 14.47, "XCT": 13.44, "XC1": 37.04,
    "XC2A": 32.02, "XC2B": 32.02, "XCH3A": 21.39, "XCH3B": 21.39,
    "XCDEC1": 44.67, "XCDEC2": 44.67,
}

# Metal3 track of each channel net; nets on one track must not overlap in x
# x1 takes the track nearest the PMOS, so that its PMOS drops are short beside the stop drops.
TRACKS = {
    "cfoot": 0, "trip": 0, "rx_out": 0, "gate": 0,
    "rtop": 1, "x2": 1, "nand_mid": 1, "pass": 1, "n1": 1,
    "inp": 2, "data_b": 2,
    "en": 3, "drv_in": 3,
    "stop": 4, "pass_b": 4,
    "rfoot": 5, "ook.en_b": 5,
    "rx.en_b": 6, "x1": 6, "data": 6,
}

# LEF pins in the schematic's port order: direction, use
PORTS = {
    "vdd1": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND"), "carrier": ("INPUT", "ANALOG"),
    "data": ("INPUT", "SIGNAL"), "en": ("INPUT", "SIGNAL"), "drain": ("INOUT", "ANALOG"),
    "trap": ("INOUT", "ANALOG"), "out": ("OUTPUT", "ANALOG"), "h2": ("INOUT", "ANALOG"),
    "h3": ("INOUT", "ANALOG"), "vss_carrier": ("INOUT", "GROUND"),
}

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0),
}
LEF_LAYERS = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1"}
VIAS = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
VIA_SIZE = {1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19, 5: 0.42}
PAD = 0.29
GRID = 0.005
TRACK_PITCH = 1.2
TRACK_WIDTH = 0.2
# TopMetal1 needs 1.64 um between nets
TOP_SPACE = 1.8

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("stadua_core")


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x1, y1, x2, y2):
    info = LAYERS[layer] if layer in LAYERS else layer
    index = layout.layer(*info)
    x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(index).insert(box)
    return box


def square(layer, x, y, side):
    rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def label(metal, text, x, y):
    layer, _ = LAYERS[metal]
    top.shapes(layout.layer(layer, 25)).insert(db.DText(text, x, y))


def wire(metal, x1, y1, x2, y2, width=PAD):
    """Manhattan segment, extended by half its width at each end."""
    half = width / 2
    rect(metal, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def stack(x, y, low, high):
    """Vias from metal low to metal high, with pads on every metal between."""
    x, y = snap(x), snap(y)
    for metal in range(low, high):
        square(VIAS[metal], x, y, VIA_SIZE[metal])
        for level in (metal, metal + 1):
            if metal == 5:
                side = 0.62 if level == 5 else 1.64
                square(level, x, y, side)
            else:
                # tall enough for the minimum areas (M1 0.09, M2 to M5 0.144 um2)
                height = 0.36 if level == 1 else 0.52
                rect(level, x - PAD / 2, y - height / 2, x + PAD / 2, y + height / 2)


def cut_array(via, box, size, pitch_x, pitch_y, margin):
    """Cuts on a grid centred in box, margin clear of its edges; returns how many."""
    columns = int((box.width() - 2 * margin - size) / pitch_x + 1e-6) + 1
    count = int((box.height() - 2 * margin - size) / pitch_y + 1e-6) + 1
    x0 = snap(box.center().x - (columns - 1) * pitch_x / 2)
    y0 = snap(box.center().y - (count - 1) * pitch_y / 2)
    for column in range(columns):
        for row in range(count):
            square(via, x0 + column * pitch_x, y0 + row * pitch_y, size)
    return columns * count


def pcell(name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"PCell {name} not found; is a local file shadowing sg13g2_pycell_lib?")
    return cell


def place(name, params, x, y, mirror=False):
    cell = pcell(name, params)
    trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


def shapes_of(cell, trans, layer):
    boxes = {(b.left, b.bottom, b.right, b.top) for b in
             (s.dbbox().transformed(trans) for s in cell.shapes(layout.layer(*LAYERS[layer])).each())}
    return sorted(db.DBox(*b) for b in boxes)


def activ_box(cell, trans):
    box = db.DBox()
    for shape in shapes_of(cell, trans, "activ"):
        box += shape
    return box


# LEF pin shapes: (net, metal, box), each on metal of its own net
port_shapes = []


def port(net, metal, box):
    port_shapes.append((net, metal, box))


# Channel nets collect pins: (x, y, metal) where a Metal2 or Metal4 drop starts
pins = {}
RAILS = ("vss", "vdd1")

# A net in UNDER runs on a Metal2 bar between the vss rail and the NMOS row, so it needs no
# track. Its via pads clear the rail's Metal1 by 0.2 um and the lowest drop's Metal2 pad
# (on a 0.3 um NMOS) by 0.25 um.
UNDER = ("sfoot",)
UNDER_Y = 1.38
under = {}


def pin(net, x, y, metal=2):
    pins.setdefault(net, []).append((x, y, metal))


def mos_cell(kind, w, l, fingers):
    return pcell(kind, {"w": w, "l": l, "ng": str(fingers)})


def mos(kind, w, l, fingers, drain, gate, source, x, pad_x, rows):
    """One transistor at x with its gate contact at pad_x.

    NMOS pins drop to the channel on Metal2 and PMOS pins on Metal4, so the two devices
    of a column never meet on one metal."""
    cell = mos_cell(kind, w, l, fingers)
    box = activ_box(cell, db.DTrans())
    if kind == "nmos":
        inward, edge_y, drop = 1, rows["nmos_bottom"] + box.height(), 2
        y = rows["nmos_bottom"] - box.bottom
        rail, rail_edge = "vss", rows["vss_top"]
    else:
        inward, edge_y, drop = -1, rows["pmos_top"] - box.height(), 4
        y = rows["pmos_top"] - box.top
        rail, rail_edge = "vdd1", rows["vdd1_bottom"]
    trans = db.DTrans(db.DVector(x - box.left, y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    box = activ_box(cell, trans)
    stripes = shapes_of(cell, trans, 1)
    poly = shapes_of(cell, trans, "poly")

    pad_y = edge_y + inward * 0.40
    for finger in poly:
        rect("poly", finger.left, edge_y, finger.right, edge_y + inward * 0.55)
    rect("poly", poly[0].left, edge_y + inward * 0.25, pad_x + 0.15, edge_y + inward * 0.55)
    square("cont", pad_x, pad_y, 0.16)
    if gate in RAILS:
        # gate tied off: a Metal1 strap at pad_x straight to its rail
        end_y = rows["vss_top"] - 0.1 if gate == "vss" else rows["vdd1_bottom"] + 0.1
        rect(1, pad_x - PAD / 2, min(pad_y - 0.18, end_y), pad_x + PAD / 2, max(pad_y + 0.18, end_y))
    else:
        stack(pad_x, pad_y, 1, drop)
        pin(gate, pad_x, pad_y, drop)

    # sources and drains: to the rail on Metal1, down to a bar under the row, or a drop
    # from every stripe
    via_y = edge_y - inward * 0.15
    for net, group in ((source, stripes[0::2]), (drain, stripes[1::2])):
        for stripe in group:
            if net == rail:
                outer = box.bottom if kind == "nmos" else box.top
                rect(1, stripe.left, rail_edge - inward * 0.1, stripe.right, outer + inward * 0.1)
                continue
            if net in UNDER:
                if kind != "nmos":
                    raise SystemExit(f"{net} runs under the row, which only NMOS pins reach")
                rect(1, stripe.left, UNDER_Y, stripe.right, box.bottom + 0.1)
                stack(stripe.center().x, UNDER_Y, 1, 2)
                under.setdefault(net, []).append(stripe.center().x)
                continue
            rect(1, stripe.left - 0.05, via_y - 0.18, stripe.right + 0.05, via_y + 0.18)
            stack(stripe.center().x, via_y, 1, drop)
            pin(net, stripe.center().x, via_y, drop)


def cap(name, x, y):
    """MIM capacitor with its Metal5 plate's lower left corner at (x, y)."""
    side = CAPACITORS[name]
    cell, trans = place("cmim", {"w": f"{side}u", "l": f"{side}u"}, x + 0.6, y + 0.6)
    plate = db.DBox(x, y, x + side + 1.2, y + side + 1.2)
    return plate, shapes_of(cell, trans, 6)[0]


def route(net, track_y):
    """Metal3 track over the net's pins, each pin dropped to it on Metal2 or Metal4."""
    xs = [x for x, _, _ in pins[net]]
    wire(3, min(xs), track_y, max(xs), track_y, TRACK_WIDTH)
    for x, y, metal in pins[net]:
        wire(metal, x, y, x, track_y, TRACK_WIDTH)
        square(VIAS[min(metal, 3)], x, track_y, 0.19)
        square(3, x, track_y, PAD)
        square(metal, x, track_y, PAD)
    return min(xs), max(xs)


# ---------------------------------------------------------------- floor plan
devices = [device for device in RECEIVER + OOK + DRIVER if device is not FEED]
nmos_height = max(float(w[:-1]) / n for _, k, w, _, n, *_ in devices if k == "nmos")
pmos_height = max(float(w[:-1]) / n for _, k, w, _, n, *_ in devices if k == "pmos")
track_count = max(TRACKS.values()) + 1
rows = {"vss_top": 1.0, "nmos_bottom": 2.0}
track0 = rows["nmos_bottom"] + nmos_height + 1.2
rows["pmos_top"] = track0 + (track_count - 1) * TRACK_PITCH + 1.2 + pmos_height
rows["vdd1_bottom"] = rows["pmos_top"] + 1.0
vdd1_top = rows["vdd1_bottom"] + 1.0

# input capacitor at the left end of the row
cin_plate, cin_top = cap("XCIN", 0, 0)
row_x0 = cin_plate.right + 2.0

# receiver, OOK gate and driver, a column for each NMOS and the PMOS after it
columns = []
for device in RECEIVER + OOK + DRIVER:
    last = columns[-1] if columns else FEED
    if device is not FEED and last is not FEED and len(last) == 1 \
            and (last[0][1], device[1]) == ("nmos", "pmos"):
        last.append(device)
    else:
        columns.append(device if device is FEED else [device])

# The feed is wide enough for the middle resistor's two ends to drop straight down. Only a
# lone NMOS may stand under it, because the drops pass the PMOS row on Metal4.
feed_width = 1.8 + SEGMENT_PITCH * (RESISTORS[1][4] - 1)
feed_end = None
x = row_x0
for column in columns:
    if column is FEED:
        feed_x, feed_end = x, x + feed_width
        continue
    kinds = [device[1] for device in column]
    if "pmos" in kinds and (feed_end is not None or any(
            kind == "nmos" and device[6] == "vdd1" for device, kind in zip(column, kinds))):
        raise SystemExit(f"{column[0][0]} shares its column with a PMOS, which its drops or strap would cross")
    # one gate contact x for both devices, set off from the drains so that the gate's drop
    # couples little to theirs
    width = max(activ_box(mos_cell(*device[1:5]), db.DTrans()).width() for device in column)
    pad_x = x + width + 1.0
    for name, kind, *params in column:
        mos(kind, *params, x, pad_x, rows)
    x = pad_x + PAD / 2 + 0.6
    if feed_end is not None:
        x, feed_end = max(x, feed_end), None
row_x1 = x

# bars under the row
for net, xs in under.items():
    wire(2, min(xs), UNDER_Y, max(xs), UNDER_Y, 0.26)

# well: one NWell over the PMOS row and its ties under the vdd1 rail
rect("nwell", row_x0 - 0.5, rows["pmos_top"] - pmos_height - 0.8, row_x1, vdd1_top + 0.24)
place("ntap1", {"w": f"{row_x1 - row_x0 - 0.5:.2f}u", "l": "1u"}, row_x0, rows["vdd1_bottom"])
port("vdd1", 1, rect(1, row_x0 - 0.5, rows["vdd1_bottom"], row_x1, vdd1_top))
label(1, "vdd1", row_x0, rows["vdd1_bottom"] + 0.5)

# ---------------------------------------------------------------- divider
# One array of segments above the row, ends down. XRA's two ends sit over the feed gap and
# drop straight into the channel, and cfoot runs under the trip joint to come down just left
# of trip, so that the two share a track.
res_y = vdd1_top + 2.0
end_y = res_y + 0.61 - 0.28
first_x = feed_x + 0.6 - SEGMENT_PITCH * RESISTORS[0][4]
res_x, res_top, ends = first_x, res_y, {}
for name, first, second, length, segments in RESISTORS:
    if segments % 2:
        raise SystemExit(f"{name} needs an even number of segments to end on one side")
    place("rhigh", {"w": "0.5u", "l": f"{length}u", "NumberOfSegments": str(segments),
                    "SegmentSpacing": f"{SEGMENT_PITCH}u"}, res_x + 0.2, res_y + 0.61)
    ends.setdefault(first, []).append(res_x + 0.45)
    ends.setdefault(second, []).append(res_x + 0.45 + SEGMENT_PITCH * (segments - 1))
    res_x += SEGMENT_PITCH * segments
    res_top = max(res_top, res_y + 1.22 + length)
res_right = res_x

for net in ("trip", "inp"):
    left, right = ends[net]
    rect(1, left - 0.23, end_y - 0.13, right + 0.23, end_y + 0.13)
trip_x, inp_x = ends["trip"][1], ends["inp"][0]
for net, drop_x in (("trip", trip_x), ("inp", inp_x)):
    stack(drop_x, end_y, 1, 4)
    pin(net, drop_x, end_y, 4)
cfoot_x, cfoot_y = trip_x - 1.0, end_y - 0.7
stack(ends["cfoot"][0], end_y, 1, 2)
wire(2, ends["cfoot"][0], end_y, ends["cfoot"][0], cfoot_y)
wire(2, ends["cfoot"][0], cfoot_y, cfoot_x, cfoot_y)
stack(cfoot_x, cfoot_y, 2, 4)
pin("cfoot", cfoot_x, cfoot_y, 4)
vdd_end = ends["vdd1"][0]
rect(1, vdd_end - 0.23, vdd1_top - 0.1, vdd_end + 0.23, end_y)

# input capacitor's bottom plate to the inp track
inp_y = track0 + TRACKS["inp"] * TRACK_PITCH
rect(5, cin_plate.right - 0.5, inp_y - 0.5, row_x0 - 0.5, inp_y + 0.5)
stack(row_x0 - 0.9, inp_y, 4, 5)
pin("inp", row_x0 - 0.9, inp_y, 4)

# ---------------------------------------------------------------- switch
# Two mirrored halves in one row, ringed by ptap bars. The sources drop into a Metal1 plate
# on the vss rail, the drains rise into a plate stacked up to TopMetal1, and a poly bar
# under both halves carries the gate to contacts at its two ends.
sw_y = 3.0
# XCDC, with XC3 and XCT over it, starts 2.5 um right of the ring's right tie, and it must
# stand 2.5 um clear of XCDEC1, which sits right of the divider. The ring (4.98 um and two
# halves) and its 0.78 um tie therefore start far enough right for that, however short the
# row is.
switch_width = activ_box(pcell("nmos", {"w": "16u", "l": "0.13u", "ng": "8"}), db.DTrans()).width()
dec1_right = res_right + 2.0 + CAPACITORS["XCDEC1"] + 1.2
ring_span = 4.98 + 2 * switch_width + 0.78
ring_left = max(row_x1 + 1.0, dec1_right + 2.5 - (ring_span + 2.5))
half_a = ring_left + 0.78 + 1.6
cell, trans = place("nmos", {"w": "16u", "l": "0.13u", "ng": "8"}, half_a, sw_y)
box_a = activ_box(cell, trans)
half_b = box_a.right + 1.0 + box_a.width()
cell_b, trans_b = place("nmos", {"w": "16u", "l": "0.13u", "ng": "8"}, half_b, sw_y, mirror=True)
box_b = activ_box(cell_b, trans_b)
ring_right = box_b.right + 1.6

stripes = shapes_of(cell, trans, 1) + shapes_of(cell_b, trans_b, 1)
sources = [s for k, s in enumerate(stripes) if k % 9 % 2 == 0]
drains = [s for k, s in enumerate(stripes) if k % 9 % 2 == 1]

# gate: one poly bar under both halves, two contacts at each end, Metal4 between the ends.
# The bar is about 200 ohm end to end (salicided poly at 7 ohm a square, as Rsil in 2.7 of
# the specification below), so the middle fingers see about 50 ohm that the
# capacitance-only extraction leaves out, a picosecond or two with the gate's capacitance.
strap_y = sw_y - 0.4
feed_left, feed_right = box_a.left - 0.8, box_b.right + 0.8
rect("poly", feed_left - 0.32, strap_y - 0.15, feed_right + 0.32, sw_y - 0.18)
for feed in (feed_left, feed_right):
    for offset in (-0.17, 0.17):
        square("cont", feed + offset, strap_y, 0.16)
    rect(1, feed - 0.3, strap_y - 0.15, feed + 0.3, strap_y + 0.15)
    stack(feed, strap_y, 1, 4)
label(1, "gate", feed_left, strap_y)
wire(4, feed_left, strap_y, feed_right, strap_y)
pin("gate", feed_left, strap_y, 4)

# Source strap, by the SG13G2 Process Specification (Rev. 1.2, 2.13), with Metal1 at
# 110 mohm a square: ten stripe ends of 0.22 by 0.16 um (1.4 squares each) 0.015 ohm, and
# the plate, 1.8 um down over 9.6 um, 0.020 ohm. That is 0.04 ohm to the vss rail under the
# switch, which is the vss pin, with no via.
source_top = sw_y - 0.22
for stripe in sources:
    rect(1, stripe.left, source_top, stripe.right, sw_y)
rect(1, sources[0].left, rows["vss_top"] - 0.5, sources[-1].right, source_top)

# Drain strap, by the same specification (2.13 and 2.14): eight stripe ends of 0.22 by
# 0.16 um 0.019 ohm, the Metal1 plate about 0.023 ohm, each of Via1 to Via4 as 364 vias of
# 9 ohm 0.025 ohm (0.099 ohm for the four), and 84 TopVia1s of 2.2 ohm 0.026 ohm. That is
# 0.17 ohm to the TopMetal1 plate, which is the drain pin. Metal2 to Metal5 are the same
# plate, so their own resistance is left out.
drain_bottom = sw_y + 2.0 + 0.22
drain_plate = db.DBox(box_a.left - 0.4, drain_bottom, box_b.right + 0.4, drain_bottom + 6.53)
for stripe in drains:
    rect(1, stripe.left, sw_y + 1.9, stripe.right, drain_bottom)
for metal in range(1, 6):
    rect(metal, drain_plate.left, drain_plate.bottom, drain_plate.right, drain_plate.top)
for metal in range(1, 5):
    vias = cut_array(VIAS[metal], drain_plate, 0.19, 0.41, 0.48, 0.05)
top_vias = cut_array(VIAS[5], drain_plate, 0.42, 0.84, 0.84, 0.42)
if vias < 364 or top_vias < 84:
    raise SystemExit(f"the drain plate holds {vias} vias and {top_vias} TopVia1s, fewer than its estimate")
ring_top = drain_plate.top + 1.0

# substrate ring: the vss rail below, ptap bars left, right and above
for bar_x in (ring_left, ring_right):
    place("ptap1", {"w": "0.78u", "l": f"{ring_top - 1.75:.2f}u"}, bar_x, 1.3)
    rect(1, bar_x, 0.5, bar_x + 0.78, ring_top + 0.6)
place("ptap1", {"w": f"{ring_right - ring_left + 0.78:.2f}u", "l": "0.78u"}, ring_left, ring_top)
rect(1, ring_left, ring_top + 0.1, ring_right + 0.78, ring_top + 0.68)

# vss rail with its ties, under the whole row and the switch. The pin is the stretch under
# the switch, which returns nearly all of the core's current.
rail_right = ring_right + 0.78
place("ptap1", {"w": f"{rail_right - row_x0 + 0.5:.2f}u", "l": "0.78u"}, row_x0 - 0.5, 0.11)
rect(1, row_x0 - 0.5, 0, rail_right, rows["vss_top"])
port("vss", 1, db.DBox(ring_left, 0, rail_right, rows["vss_top"]))
label(1, "vss", drain_plate.center().x, 0.5)

# ---------------------------------------------------------------- channel
spans = {}
for net, track in TRACKS.items():
    if net not in pins:
        raise SystemExit(f"net {net} has a track but no pins")
    spans[net] = (track, route(net, track0 + track * TRACK_PITCH))
for net in pins:
    if net not in TRACKS:
        raise SystemExit(f"net {net} has pins but no track")
for net, (track, (left, right)) in spans.items():
    for other, (track2, (left2, right2)) in spans.items():
        if net < other and track == track2 and left2 < right + 0.8 and left < right2 + 0.8:
            raise SystemExit(f"nets {net} and {other} overlap on track {track}")
for net in ("data", "en", "rx_out", "drv_in"):
    left, _ = spans[net][1]
    label(3, net, left, track0 + TRACKS[net] * TRACK_PITCH)
for net in ("data", "en"):
    left, right = spans[net][1]
    track_y = track0 + TRACKS[net] * TRACK_PITCH
    half = TRACK_WIDTH / 2
    port(net, 3, db.DBox(*(snap(v) for v in (left - half, track_y - half, right + half, track_y + half))))

# ---------------------------------------------------------------- drain and trap, right of the switch
cdc_plate, cdc_top = cap("XCDC", rail_right + 2.5, 0)
port("drain", 6, rect(6, drain_plate.left, drain_plate.bottom, cdc_top.left + 1.0, drain_plate.top))
label(6, "drain", drain_plate.center().x, drain_plate.center().y)
strip_top = max(cin_plate.top, cdc_plate.top, vdd1_top + 2.0)
row_a = strip_top + 3.0

# XC3 and XCT stand over XCDC. The trap via sits above XCDC's plate, clear of the
# drain on TopMetal1.
c3_plate, c3_top = cap("XC3", cdc_plate.left, row_a)
ct_plate, ct_top = cap("XCT", cdc_plate.left, c3_plate.top + 2.0)
trap_x, trap_y = cdc_plate.left + 3.0, cdc_top.top + TOP_SPACE + 0.82
if trap_y + 0.4 + 0.3 > c3_plate.bottom:
    raise SystemExit("the trap via runs into XC3's plate")
rect(5, trap_x - 1.0, cdc_plate.top - 0.5, trap_x + 1.0, trap_y + 0.4)
stack(trap_x, trap_y, 5, 6)
port("trap", 6, rect(6, trap_x - 0.82, trap_y - 0.82, trap_x + 0.82, c3_top.bottom + 1.0))
rect(6, c3_top.left + 2.0, c3_top.top - 1.0, c3_top.left + 5.0, ct_top.bottom + 1.0)
label(6, "trap", trap_x, trap_y)

# ---------------------------------------------------------------- decoupling, row A
dec1_plate, dec1_top = cap("XCDEC1", res_right + 2.0, row_a)
if dec1_plate.right + 2.0 > ct_plate.left:
    raise SystemExit("XCDEC1 runs into XC3 and XCT")
ct_y = ct_plate.center().y
rect(5, dec1_plate.right - 0.5, ct_y - 2.5, ct_plate.left + 0.5, ct_y + 2.5)

# vss: Metal5 strap from XCDEC1's plate down to the rail
vss_x, vdd_x = dec1_plate.left + 1.5, dec1_plate.left + 5.0
if vdd_x + 1.0 > row_x1:
    raise SystemExit("XCDEC1 has moved past the end of the vdd1 rail")
rect(5, vss_x - 1.0, 0.2, vss_x + 1.0, dec1_plate.bottom + 1.0)
stack(vss_x, 0.5, 1, 5)

# vdd1: TopMetal1 tab from XCDEC1's top plate to a Metal5 strap on the rail
vdd_y = row_a - 1.5
rect(6, vdd_x - 0.82, vdd_y - 0.82, vdd_x + 0.82, dec1_top.bottom + 1.0)
stack(vdd_x, vdd_y, 5, 6)
rect(5, vdd_x - 1.0, rows["vdd1_bottom"] + 0.2, vdd_x + 1.0, vdd_y + 0.31)
stack(vdd_x, rows["vdd1_bottom"] + 0.5, 1, 5)

# ---------------------------------------------------------------- carrier and decoupling, row B
row_b = max(dec1_plate.top, res_top, ct_plate.top) + 2.0
pad_plate, pad_top = cap("XCPAD", 0, row_b)
dec2_plate, dec2_top = cap("XCDEC2", pad_plate.right + 2.0, row_b)
label(6, "carrier", pad_top.center().x, pad_top.center().y)
port("carrier", 6, pad_top)

# carrier: TopMetal1 strap up the left edge from XCIN, clear of the divider
rect(6, cin_top.left, cin_top.top - 1.0, cin_top.left + 4.0, pad_top.bottom + 1.0)
if cin_top.left + 4.0 > first_x - 2.0:
    raise SystemExit("the carrier strap runs over the divider")

# XCDEC2 over XCDEC1 on both plates
shared = (max(dec1_plate.left, dec2_plate.left) + 2.0, min(dec1_plate.right, dec2_plate.right) - 2.0)
rect(5, shared[0], dec1_plate.top - 0.5, shared[1], dec2_plate.bottom + 0.5)
rect(6, shared[0], dec1_top.top - 1.0, shared[1], dec2_top.bottom + 1.0)

# XCPAD's bottom plate is the carrier's own ground and touches nothing else. It returns
# about 3 mA of carrier through a bond of its own, which on vss would reach out through XC1.
label(5, "vss_carrier", pad_plate.left + 1.0, pad_plate.center().y)
port("vss_carrier", 5, pad_plate)

# third-harmonic short, stacked at the right end of row B
h3a_plate, h3a_top = cap("XCH3A", dec2_plate.right + 2.0, row_b)
h3b_plate, h3b_top = cap("XCH3B", h3a_plate.left, h3a_plate.top + 2.0)
h3_x = h3a_plate.center().x
port("h3", 5, rect(5, h3_x - 2.5, h3a_plate.top - 0.5, h3_x + 2.5, h3b_plate.bottom + 0.5))
label(5, "h3", h3_x, h3a_plate.top + 1.0)

# ---------------------------------------------------------------- output network, row C
bus_y = max(pad_top.top, dec2_top.top, h3b_top.top) + TOP_SPACE + 1.5
row_c = bus_y + 4.0
c1_plate, c1_top = cap("XC1", 0, row_c)
c2a_plate, c2a_top = cap("XC2A", c1_plate.right + 2.0, row_c)
c2b_plate, c2b_top = cap("XC2B", c2a_plate.right + 2.0, row_c)
h2_y = c2a_plate.center().y
port("h2", 5, rect(5, c2a_plate.right - 0.5, h2_y - 2.5, c2b_plate.left + 0.5, h2_y + 2.5))
label(5, "h2", c2a_plate.right + 1.0, h2_y)

# XC1's vss plate to XCDEC2's, on Metal5 under the out bus and clear of XCPAD
link_y = bus_y - 0.5
if link_y - 1.0 < pad_plate.top + 1.0:
    raise SystemExit("XC1's vss link runs into XCPAD's plate")
link_x = dec2_plate.left + 2.0
strap_right = c1_plate.left + 7.0
if strap_right + 2.0 > c2a_plate.left:
    raise SystemExit("XC1's vss strap runs past its plate into XC2A's")
rect(5, c1_plate.left + 2.0, link_y - 1.0, strap_right, c1_plate.bottom + 0.5)
rect(5, c1_plate.left + 2.0, link_y - 1.0, link_x + 5.0, link_y + 1.0)
rect(5, link_x, dec2_plate.top - 0.5, link_x + 5.0, link_y + 1.0)

# out: TopMetal1 bus between rows B and C, and a strap down the right edge to XC3
out_x = max(h3a_top.right, h3b_top.right, c2b_plate.right) + TOP_SPACE + 0.82
port("out", 6, rect(6, 0.78, bus_y - 1.5, out_x + 0.82, bus_y + 1.5))
label(6, "out", out_x - 10.0, bus_y)
for plate_top in (c1_top, c2a_top, c2b_top):
    rect(6, plate_top.left + 2.0, bus_y, plate_top.right - 2.0, plate_top.bottom + 1.0)
rect(6, h3b_top.left + 2.0, h3b_top.top - 1.0, h3b_top.right - 2.0, bus_y)
out_y = c3_plate.center().y
rect(5, c3_plate.right - 0.5, out_y - 1.5, out_x + 0.31, out_y + 1.5)
stack(out_x, out_y, 5, 6)
rect(6, out_x - 0.82, out_y - 0.82, out_x + 0.82, bus_y)
h3a_y = h3a_plate.center().y
rect(6, h3a_top.right - 1.0, h3a_y - 2.0, out_x, h3a_y + 2.0)

# ---------------------------------------------------------------- abstract
def write_lef(path):
    """LEF of the core: its outline, a pin on each port's own metal, all other metal as OBS."""
    outline = top.dbbox()
    if outline.left != 0 or outline.bottom != 0:
        raise SystemExit(f"the core's lower left corner is at {outline.p1}, where the LEF has the origin")
    shapes = {}
    for net, metal, box in port_shapes:
        if net not in PORTS:
            raise SystemExit(f"{net} has a pin shape but is no port")
        shapes.setdefault(net, []).append((metal, box))
    for net in PORTS:
        if net not in shapes:
            raise SystemExit(f"port {net} has no pin shape")

    def rects(boxes):
        return [f"        RECT {b.left:.3f} {b.bottom:.3f} {b.right:.3f} {b.top:.3f} ;" for b in boxes]

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;',
             "UNITS", "  DATABASE MICRONS 1000 ;", "END UNITS", "",
             "MACRO stadua_core", "  CLASS BLOCK ;", "  FOREIGN stadua_core 0 0 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {outline.width():.3f} BY {outline.height():.3f} ;", "  SYMMETRY X Y ;"]
    for net, (direction, use) in PORTS.items():
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal, box in shapes[net]:
            lines += [f"      LAYER {LEF_LAYERS[metal]} ;"] + rects([box])
        lines += ["    END", f"  END {net}"]

    # every other piece of metal, pins cut out, as rectangles
    lines.append("  OBS")
    for metal, name in LEF_LAYERS.items():
        drawn = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[metal])))
        for net, boxes in shapes.items():
            drawn -= db.Region([box.to_itype(layout.dbu) for level, box in boxes if level == metal])
        pieces = drawn.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
        if not pieces.is_empty():
            lines.append(f"    LAYER {name} ;")
            lines += rects(sorted(piece.bbox().to_dtype(layout.dbu) for piece in pieces.each()))
    lines += ["  END", "END stadua_core", "", "END LIBRARY", ""]
    with open(path, "w") as lef:
        lef.write("\n".join(lines))


gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/stadua_core.gds"
layout.write(gds)
write_lef(os.path.splitext(gds)[0] + ".lef")
