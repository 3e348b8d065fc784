#!/usr/bin/env python3
# ==============================================================================
# ea_layout.py : draws the error amplifier from its netlist
# ==============================================================================

import argparse
import os
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

KLAYOUT_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
sys.path.append(str(KLAYOUT_ROOT / "python"))
sys.path.append(str(KLAYOUT_ROOT / "python/pycell4klayout-api/source/python"))

import klayout.db as db  # noqa: E402


class LayoutError(Exception):
    pass


# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------
# Dimensions are integer nanometres until they are written out.

POLY       = (5, 0)
CONT       = (6, 0)
METAL1     = (8, 0)
VIA1       = (19, 0)
METAL2     = (10, 0)
VIA2       = (29, 0)
METAL3     = (30, 0)
NWELL      = (31, 0)
THICK_OX   = (44, 0)
VIA3       = (49, 0)
METAL4     = (50, 0)
VIA4       = (66, 0)
METAL5     = (67, 0)
TOP_VIA1   = (125, 0)
TOP_METAL1 = (126, 0)
LABEL_TYPE = 25

HIDDEN_IN_PICTURE = {51, 63}   # HeatTrans and TEXT

CUT           = 160    # contact side
VIA           = 190    # via side, Via1 to Via4
TOP_VIA       = 420    # TopVia1 side
WIRE          = 300    # Metal2 to Metal4 wire width
PITCH         = 600    # track and trunk pitch
STRIP_GAP     = 1000   # activ space between strips of one row
HEAD_TOP      = 535    # gate heads end this far above the activ
THICK_OX_OVER = 620    # thick oxide beyond activ and heads
WELL_TAP      = 1000   # ntap1 height, the least nBuLay width (NBL.a)
SUBSTRATE_TAP = 600    # ptap1 height
TAP_SPACE     = 1000   # tap activ to the nearest thick oxide or activ
TAP_RUN_LEFT  = 2200   # taps run past the first strip for the tie via
WELL_OVER     = 500    # n-well beyond its taps
CHANNEL_SPACE = 700    # from a row's outermost layer to its first track
ROW_GAP       = 1500   # between the channels of neighbouring rows

MODELS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
PCELLS = {"n": "nmosHV", "p": "pmosHV"}

# matched groups, drawn as interleaved strips
PAIR  = ["Xin_ref", "Xin_ss", "Xin_fb"]
LOADS = ["Xload1_hi", "Xload1_lo", "Xload2_hi", "Xload2_lo"]

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", text.lower())
    if not match:
        raise LayoutError(f"cannot read the value {text}")
    return float(match[1]) * SCALE.get(match[2], 1)


def nanometres(text):
    return round(number(text) * 1e9)


@dataclass
class Device:
    name: str
    model: str
    nets: list
    values: dict


def read_netlist(path, top):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LayoutError(f"{path}: {error.strerror}")
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())

    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == top:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends" and inside:
            inside = False
        elif inside:
            if words[0][0].lower() != "x":
                raise LayoutError(f"{words[0]}: only kit devices (X lines) can be drawn")
            split = next((n for n, word in enumerate(words) if "=" in word), len(words))
            values = dict(word.lower().split("=", 1) for word in words[split:])
            if number(values.get("m", "1")) != 1:
                raise LayoutError(f"{words[0]}: m= is not drawn; repeat the instance instead")
            devices.append(Device(words[0], words[split - 1], words[1:split - 1], values))
    if ports is None:
        raise LayoutError(f"{path} has no .subckt {top}")
    return ports, devices


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

class Kit:
    """The kit's PCells, made one at a time and copied into the gdstk library."""

    def __init__(self, library):
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

        self.library = library
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.cells = {}

    def cell(self, pcell, **params):
        key = (pcell, *sorted(params.items()))
        if key in self.cells:
            return self.cells[key]
        made = self.layout.create_cell(pcell, "SG13_dev", {name: str(value) for name, value in params.items()})
        if made is None:
            raise LayoutError(f"the kit has no PCell {pcell}")
        name = pcell + "_" + "_".join(f"{name}{value}" for name, value in sorted(params.items()))
        copy = gdstk.Cell(re.sub(r"[^\w]", "p", name))
        boxes = defaultdict(list)
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            for shape in made.begin_shapes_rec(index).each():
                shape_object, moved = shape.shape(), shape.trans()
                if shape_object.is_text():
                    text = shape_object.text.transformed(moved)
                    copy.add(gdstk.Label(text.string, (text.x / 1000, text.y / 1000),
                                         layer=info.layer, texttype=info.datatype))
                elif shape_object.is_box() or shape_object.is_polygon() or shape_object.is_path():
                    polygon = shape_object.polygon.transformed(moved)
                    points = [(point.x / 1000, point.y / 1000) for point in polygon.each_point_hull()]
                    copy.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
                    boxes[info.layer, info.datatype].append(polygon.bbox())
        self.library.add(copy)
        self.cells[key] = (copy, boxes)
        return self.cells[key]


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

class Canvas:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        corners = (x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000)
        self.cell.add(gdstk.rectangle(*corners, layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, side):
        self.box(layer, x - side // 2, y - side // 2, x + side - side // 2, y + side - side // 2)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer[0], texttype=LABEL_TYPE))

    def place(self, kit_cell, x, y):
        self.cell.add(gdstk.Reference(kit_cell, (x / 1000, y / 1000)))

    def via_column(self, x, y0, y1):
        """Metal2 from y0 to y1 at x, with a Via2 at y1."""
        self.box(METAL2, x - WIRE // 2, y0, x + WIRE // 2, y1 + (WIRE // 2 if y1 > y0 else -WIRE // 2))
        self.square(VIA2, x, y1, VIA)

    def taps(self, kit, x0, x1, y, well):
        """A row of the kit's well or substrate ties from x0 to x1, bottom at y. Returns its height."""
        height = WELL_TAP if well else SUBSTRATE_TAP
        cell, _ = kit.cell("ntap1" if well else "ptap1", w=f"{(x1 - x0) / 1000:g}u", l=f"{height / 1000:g}u")
        self.place(cell, x0, y)
        return height


# ------------------------------------------------------------------------------
# Strips
# ------------------------------------------------------------------------------
# A strip is one activ of abutted single-finger PCells. Stripe k lies left of
# finger k, so neighbouring fingers share the stripe between them.

@dataclass
class Finger:
    device: str
    gate: str
    length: int


@dataclass
class Strip:
    kind: str
    width: int
    fingers: list
    stripes: list

    def check(self):
        if len(self.stripes) != len(self.fingers) + 1:
            count = len(self.fingers)
            raise LayoutError(f"strip of {self.fingers[0].device}: {count} fingers need {count + 1} stripes")


def finger_size(device):
    """(finger width, length, finger count) in nm."""
    width, count = nanometres(device.values["w"]), int(number(device.values.get("ng", "1")))
    if width % (5 * count):
        raise LayoutError(f"{device.name}: w={device.values['w']} splits into {count} fingers off the 5 nm grid")
    return width // count, nanometres(device.values["l"]), count


def device_strip(device, kind):
    width, length, count = finger_size(device)
    drain, gate, source, _ = device.nets
    stripes = [source if n % 2 == 0 else drain for n in range(count + 1)]
    return Strip(kind, width, [Finger(device.name, gate, length) for _ in range(count)], stripes)


def finger_shape(devices, names):
    """The one finger width, length and count that the named devices share."""
    shapes = {finger_size(devices[name]) for name in names}
    if len(shapes) != 1:
        raise LayoutError(f"{', '.join(names)} must share finger width, length and count to be interleaved, "
                          f"not {sorted(shapes)}")
    return shapes.pop()


def pair_strip(devices):
    """Common-centroid input pair: bricks of two fingers round a drain, mirrored about the middle.

    A dummy at each end, with gate and both sides on the tail.
    """
    width, length, count = finger_shape(devices, PAIR)
    reference, soft, feedback = (devices[name] for name in PAIR)
    tail = reference.nets[2]
    sources = {device.nets[2] for device in (reference, soft, feedback)}
    if sources != {tail} or reference.nets[0] != soft.nets[0]:
        raise LayoutError("the input pair must share its tail, and Xin_ref and Xin_ss their drain")
    if count % 2:
        raise LayoutError(f"the input pair needs an even finger count to share its drains, not {count}")
    bricks = []
    for _ in range(count // 2):
        bricks += [(reference, soft), (feedback, feedback), (soft, reference)]
    fingers, stripes = [Finger("dummy", tail, length)], [tail, tail]
    for left, right in bricks:
        fingers += [Finger(left.name, left.nets[1], length), Finger(right.name, right.nets[1], length)]
        stripes += [left.nets[0], tail]
    fingers.append(Finger("dummy", tail, length))
    stripes.append(tail)
    return Strip("p", width, fingers, stripes)


def load_strip(devices):
    """Split-length loads in the order A B B A, each unit one upper and one lower finger.

    A dummy at each end, with gate and both sides on the outer drain.
    """
    upper1, lower1, upper2, lower2 = (devices[name] for name in LOADS)
    width, upper_length, count = finger_shape(devices, LOADS[0::2])
    lower_width, lower_length, lower_count = finger_shape(devices, LOADS[1::2])
    if (lower_width, lower_count) != (width, count):
        raise LayoutError("the upper and lower load halves must share finger width and count")
    length = {upper1.name: upper_length, upper2.name: upper_length,
              lower1.name: lower_length, lower2.name: lower_length}
    ground = lower1.nets[2]
    in_series = upper1.nets[2] == lower1.nets[0] and upper2.nets[2] == lower2.nets[0] and lower2.nets[2] == ground
    if count % 2 or not in_series:
        raise LayoutError("each load must be an upper and a lower half in series to one ground, "
                          "with an even finger count")
    if len({device.nets[1] for device in (upper1, lower1, upper2, lower2)}) != 1:
        raise LayoutError("the four load halves must share one gate to be interleaved with shared diffusion")

    def unit(upper, lower, outward):
        """Stripes and fingers from the ground stripe to the drain, or back when outward is False."""
        stripes = [ground, lower.nets[0], upper.nets[0]]
        fingers = [Finger(half.name, half.nets[1], length[half.name]) for half in (lower, upper)]
        return (stripes, fingers) if outward else (stripes[::-1], fingers[::-1])

    order = []
    for _ in range(count // 2):
        order += [(upper1, lower1, False), (upper2, lower2, True),
                  (upper2, lower2, False), (upper1, lower1, True)]
    end = upper1.nets[0]
    fingers, stripes = [Finger("dummy", end, upper_length)], [end, end]
    for upper, lower, outward in order:
        unit_stripes, unit_fingers = unit(upper, lower, outward)
        if unit_stripes[0] != stripes[-1]:
            raise LayoutError("the load units do not chain through shared stripes")
        stripes += unit_stripes[1:]
        fingers += unit_fingers
    fingers.append(Finger("dummy", end, upper_length))
    stripes.append(end)
    return Strip("n", width, fingers, stripes)


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

@dataclass
class Row:
    kind: str
    tie: str
    strips: list


def plan_rows(devices, ground, supply):
    """Sort every device into the row it belongs to, or say why it has none."""
    by_name = {device.name: device for device in devices}
    matched = set(PAIR + LOADS)
    missing = sorted(matched - set(by_name))
    if missing:
        raise LayoutError(f"the matched groups lack {', '.join(missing)}")
    pair = pair_strip(by_name)
    loads = load_strip(by_name)
    tail = by_name[PAIR[0]].nets[2]

    nmos, pmos, capacitors = [], [], []
    for device in devices:
        if device.name in matched:
            kind, body = ("p", tail) if device.name in PAIR else ("n", ground)
            if MODELS.get(device.model) != kind or device.nets[3] != body:
                raise LayoutError(f"{device.name} must be a {kind}MOS with its body on {body}")
            continue
        if device.model == "cap_cmim":
            capacitors.append(device)
        elif device.model in MODELS:
            kind = MODELS[device.model]
            body = ground if kind == "n" else supply
            if device.nets[3] != body:
                raise LayoutError(f"{device.name} has its body on {device.nets[3]}; "
                                  f"no row here holds a body other than {body}")
            (nmos if kind == "n" else pmos).append(device_strip(device, kind))
        else:
            raise LayoutError(f"{device.name}: no place for a {device.model}; "
                              "this script draws sg13_hv_nmos, sg13_hv_pmos and cap_cmim")

    # The widest strips sit in the middle of each row.
    def centred(strips):
        strips = sorted(strips, key=lambda strip: -strip.width * len(strip.fingers))
        return strips[1::2][::-1] + strips[0::2]

    rows = [Row("n", ground, centred(nmos)), Row("n", ground, [loads]),
            Row("p", tail, [pair]), Row("p", supply, centred(pmos))]
    return [row for row in rows if row.strips], capacitors


def draw_strip(canvas, kit, strip, x):
    """Place the fingers with their gate heads and stripe vias: (pins as (net, x, y, upward), right edge)."""
    strip.check()
    pins, stripe_x = [], None

    def stripe_pin(net, sx):
        canvas.box(METAL1, sx - 145, 0, sx + 145, 290)
        canvas.square(VIA1, sx, 145, VIA)
        pins.append((net, sx, 290, False))

    for n, finger in enumerate(strip.fingers):
        size = {"w": f"{strip.width / 1000:g}u", "l": f"{finger.length / 1000:g}u", "ng": 1}
        cell, boxes = kit.cell(PCELLS[strip.kind], **size)
        rails = sorted((box.left + box.right) // 2 for box in boxes[METAL1])
        if len(rails) != 2:
            raise LayoutError(f"the {PCELLS[strip.kind]} PCell drew {len(rails)} Metal1 stripes, not 2")
        if stripe_x is None:
            stripe_x = x + rails[0]
        origin = stripe_x - rails[0]
        canvas.place(cell, origin, 0)
        stripe_pin(strip.stripes[n], stripe_x)

        # gate head
        # Every finger has its own head and drop, since neighbouring fingers
        # of the input pair have different gates.
        gate = boxes[POLY][0]
        centre, half = origin + (gate.left + gate.right) // 2, max(finger.length, 300) // 2
        canvas.box(POLY, centre - finger.length // 2, strip.width, centre + finger.length // 2,
                   strip.width + 530)
        canvas.box(POLY, centre - half, strip.width + 230, centre + half, strip.width + 530)
        canvas.square(CONT, centre, strip.width + 380, CUT)
        canvas.box(METAL1, centre - 150, strip.width + 225, centre + 150, strip.width + HEAD_TOP)
        canvas.square(VIA1, centre, strip.width + 380, VIA)
        pins.append((finger.gate, centre, strip.width + 230, True))
        stripe_x = origin + rails[1]
    stripe_pin(strip.stripes[-1], stripe_x)
    return pins, stripe_x + 150


def draw_row(kit, row, index):
    """Draw a row in a cell of its own, bottom activ edge at y = 0: (cell, pins, extent)."""
    cell = gdstk.Cell(f"ea_row{index}")
    local = Canvas(cell)
    pins, x, top = [], 0, 0
    for strip in row.strips:
        strip_pins, right = draw_strip(local, kit, strip, x)
        pins += strip_pins
        x = right + STRIP_GAP
        top = max(top, strip.width + HEAD_TOP)
    left, right = 0, x - STRIP_GAP

    # thick oxide over every strip and head
    local.box(THICK_OX, left - THICK_OX_OVER, -THICK_OX_OVER, right + THICK_OX_OVER, top + THICK_OX_OVER)

    # taps below and above, tied at their left ends
    well = row.kind == "p"
    height = WELL_TAP if well else SUBSTRATE_TAP
    bottom_tap = -THICK_OX_OVER - TAP_SPACE - height
    top_tap = top + THICK_OX_OVER + TAP_SPACE
    tie_x = left - TAP_RUN_LEFT + 400
    for tap_y, upward in ((bottom_tap, False), (top_tap, True)):
        local.taps(kit, left - TAP_RUN_LEFT, right + 300, tap_y, well)
        middle = tap_y + height // 2
        local.box(METAL1, tie_x - 145, middle - 150, tie_x + 145, middle + 150)
        local.square(VIA1, tie_x, middle, VIA)
        # The drop starts beyond the via's far edge, so that its end encloses the via (M2.c1).
        pins.append((row.tie, tie_x, middle + (-145 if upward else 145), upward))
    lowest, highest = bottom_tap, top_tap + height
    if well:
        lowest, highest = bottom_tap - WELL_OVER, top_tap + height + WELL_OVER
        local.box(NWELL, left - TAP_RUN_LEFT - WELL_OVER, lowest, right + 300 + WELL_OVER, highest)
    kit.library.add(cell)
    return cell, pins, (left - TAP_RUN_LEFT - WELL_OVER, right + 300 + WELL_OVER, lowest, highest)


# ------------------------------------------------------------------------------
# Channels and trunks
# ------------------------------------------------------------------------------
# Each row has a channel of Metal3 tracks below it (for its stripes) and one
# above it (for its gates), a track for each net. Metal2 drops from each pin
# to its track. Nets in more than one channel, and the ports, meet on Metal4
# trunks right of the rows.

@dataclass
class Channel:
    pins: list
    tracks: dict = field(default_factory=dict)

    def nets(self):
        return sorted({net for net, *_ in self.pins})

    def height(self):
        return len(self.nets()) * PITCH


def draw_channel(canvas, channel, edge, downward, trunks):
    """Tracks from edge away from the row, and the drops from the pins to them."""
    step = -PITCH if downward else PITCH
    for n, net in enumerate(channel.nets()):
        channel.tracks[net] = edge + step * n + step // 2
    for net, x, y in channel.pins:
        canvas.via_column(x, y, channel.tracks[net])
    for net, track in channel.tracks.items():
        xs = [x for pin_net, x, _ in channel.pins if pin_net == net]
        start, end = min(xs), max(xs)
        if net in trunks:
            end = max(end, trunks[net])
        canvas.box(METAL3, start - WIRE // 2 - 50, track - WIRE // 2, end + WIRE // 2 + 50, track + WIRE // 2)


def draw_trunks(canvas, trunks, reaches):
    for net, x in trunks.items():
        ys = reaches[net]
        low, high = min(ys), max(ys)
        if high - low < 1000:
            high = low + 1000
        canvas.box(METAL4, x - WIRE // 2, low - WIRE // 2, x + WIRE // 2, high + WIRE // 2)


# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------
# The MIM's top plate is TopMetal1 and its bottom plate Metal5. The top plate
# leaves through a TopMetal1 strap as tall as the plate, so that the strap
# adds no TopMetal1 edge near the MIM's (MIM.e). The bottom plate leaves
# through a Metal5 strap below the capacitor.

def draw_capacitor(canvas, kit, device, x, y, trunks, reaches):
    top_net, bottom_net = device.nets[:2]
    width, length = nanometres(device.values["w"]), nanometres(device.values["l"])
    cell, boxes = kit.cell("cmim", w=f"{width / 1000:g}u", l=f"{length / 1000:g}u")
    plate = boxes[METAL5][0]
    top_plate = boxes[TOP_METAL1][0]
    origin_x, origin_y = x - plate.left, y - plate.bottom + 2500
    canvas.place(cell, origin_x, origin_y)

    # top plate to its trunk
    tx = trunks[top_net]
    middle = origin_y + (top_plate.bottom + top_plate.top) // 2
    canvas.box(TOP_METAL1, tx - 1000, origin_y + top_plate.bottom,
               origin_x + top_plate.left + 10, origin_y + top_plate.top)
    canvas.square(TOP_VIA1, tx, middle, TOP_VIA)
    canvas.box(METAL5, tx - 310, middle - 310, tx + 310, middle + 1000)
    canvas.square(VIA4, tx, middle + 700, VIA)
    reaches[top_net].append(middle + 700)

    # bottom plate to its trunk
    bx = trunks[bottom_net]
    strap_top = origin_y + plate.bottom + 100
    canvas.box(METAL5, bx - 400, strap_top - 1600, origin_x + plate.right, strap_top)
    canvas.square(VIA4, bx, strap_top - 1000, VIA)
    reaches[bottom_net].append(strap_top - 1000)
    return origin_y + plate.top


# ------------------------------------------------------------------------------
# Whole amplifier
# ------------------------------------------------------------------------------

def draw(netlist, top):
    ports, devices = read_netlist(netlist, top)
    for name in ("vss", "vin"):
        if name not in ports:
            raise LayoutError(f".subckt {top} has no port {name}")
    rows, capacitors = plan_rows(devices, "vss", "vin")

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    kit = Kit(library)
    cell = gdstk.Cell(top)
    library.add(cell)
    canvas = Canvas(cell)

    # rows, each between a channel below and one above
    drawn = [draw_row(kit, row, n) for n, row in enumerate(rows)]
    y, right, placed = 0, 0, []
    for row_cell, pins, (_, row_right, lowest, highest) in drawn:
        below = Channel([pin for pin in pins if not pin[3]])
        above = Channel([pin for pin in pins if pin[3]])
        channel_top = y + below.height()
        row_y = channel_top + CHANNEL_SPACE - lowest
        cell.add(gdstk.Reference(row_cell, (0, row_y / 1000)))
        for channel in (below, above):
            channel.pins = [(net, x, pin_y + row_y) for net, x, pin_y, _ in channel.pins]
        placed.append((below, channel_top, True))
        placed.append((above, row_y + highest + CHANNEL_SPACE, False))
        y = row_y + highest + CHANNEL_SPACE + above.height() + ROW_GAP
        right = max(right, row_right)

    # trunks for nets that span channels, and for every port
    seen = defaultdict(int)
    for channel, _, _ in placed:
        for net in channel.nets():
            seen[net] += 1
    cap_nets = {net for device in capacitors for net in device.nets[:2]}
    for port in ports:
        if port not in seen and port not in cap_nets:
            raise LayoutError(f"the port {port} reaches no device")
    shared = {net for net, count in seen.items() if count > 1}
    trunk_nets = sorted(shared | set(ports) | cap_nets, key=lambda net: (net not in ports, net))
    trunk_left = right + 2000
    trunks = {net: trunk_left + n * PITCH for n, net in enumerate(trunk_nets)}
    reaches = defaultdict(list)

    # channels
    for channel, edge, downward in placed:
        draw_channel(canvas, channel, edge, downward, trunks)
        for net, track in channel.tracks.items():
            if net in trunks:
                canvas.square(VIA3, trunks[net], track, VIA)
                reaches[net].append(track)

    # capacitors right of the trunks, stacked upwards
    cap_x, cap_y = trunk_left + len(trunk_nets) * PITCH + 3000, 0
    for device in capacitors:
        cap_y = draw_capacitor(canvas, kit, device, cap_x, cap_y, trunks, reaches) + 3000

    # trunks and port labels
    draw_trunks(canvas, trunks, reaches)
    for net in ports:
        canvas.label(METAL4, net, trunks[net], min(reaches[net]))
    return library


def write_picture(gds, png, size):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KLAYOUT_ROOT / "tech/sg13g2.lyp"))

    # The PCells' device names would cover the devices.
    layers = view.begin_layers()
    while not layers.at_end():
        if layers.current().source_layer in HIDDEN_IN_PICTURE:
            properties = layers.current().dup()
            properties.visible = False
            view.set_layer_properties(layers, properties)
        layers.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), size, size)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the error amplifier from its netlist.")
    parser.add_argument("--netlist", default="spice/ea.sp")
    parser.add_argument("--top", default="ea")
    parser.add_argument("--out", default="build/layout/ea.gds")
    parser.add_argument("--png", help="also write a picture of the layout")
    parser.add_argument("--png-size", type=int, default=600)
    args = parser.parse_args(argv)
    try:
        library = draw(args.netlist, args.top)
    except LayoutError as error:
        print(f"ea_layout: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    top = library.top_level()
    print(f"wrote {out}: top cell {top[0].name}")
    if args.png:
        write_picture(out, args.png, args.png_size)
        print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
