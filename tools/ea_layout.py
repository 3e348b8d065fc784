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
TOP_METAL1 = (126, 0)
LABEL_TYPE = 25

METALS = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5}
VIAS   = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}

HIDDEN_IN_PICTURE = {51, 63}   # HeatTrans and TEXT

CUT           = 160    # contact side
VIA           = 190    # via side, Via1 to Via4
WIRE          = 300    # Metal2 to Metal4 wire width
NARROW        = 200    # wire width where d1 and o1 cross
PAD           = 500    # long side of a lone via pad, for the 0.144 um2 least area
LEAST_RUN     = 800    # least length of a narrow wire, for the same area
PITCH         = 600    # track and trunk pitch
STRIP_GAP     = 1000   # activ space between strips of one row
HEAD_TOP      = 535    # gate heads end this far above the activ
HEAD_VIA      = 380    # gate contact and via, above the activ
THICK_OX_OVER = 620    # thick oxide beyond activ and heads
WELL_TAP      = 1000   # ntap1 height, the least nBuLay width (NBL.a)
SUBSTRATE_TAP = 600    # ptap1 height
TAP_SPACE     = 1000   # tap activ to the nearest thick oxide or activ
TAP_RUN_LEFT  = 2200   # taps run past the first strip for the tie via
WELL_OVER     = 500    # n-well beyond its taps
CHANNEL_SPACE = 700    # from a row's outermost layer to its first track
ROW_GAP       = 1500   # between the channels of neighbouring rows
STRIPE_CLEAR  = 510    # stripe to gate centres for two Metal2 drops side by side

# core
SPLIT_GAP     = 1000   # d1 strap to the o1 links
WELL_GAP      = 500    # o1 links to the pair's n-well
TRACK_SPACE   = 1000   # loads' tap to the o1 track under it
DROP_CLEAR    = 800    # a d1 drop of the pair to an o1 riser of the loads
COLUMN_GAP    = 2500   # second-stage column to the loads
CAP_GAP       = 1500   # capacitor plate to its neighbours
TRUNK_SPACE   = 1200   # pitch of the trunks that reach the second stage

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

    def finger(self, kind, width, length):
        """One finger's PCell, its boxes and its two Metal1 stripe centres."""
        size = {"w": f"{width / 1000:g}u", "l": f"{length / 1000:g}u", "ng": 1}
        cell, boxes = self.cell(PCELLS[kind], **size)
        rails = sorted((box.left + box.right) // 2 for box in boxes[METAL1])
        if len(rails) != 2:
            raise LayoutError(f"the {PCELLS[kind]} PCell drew {len(rails)} Metal1 stripes, not 2")
        return cell, boxes, rails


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

    def stack(self, x, y, low, high):
        """Vias from metal low up to metal high at one point, with a pad on each metal between."""
        for metal in range(low, high):
            self.square(VIAS[metal], x, y, VIA)
        for metal in range(low + 1, high):
            self.box(METALS[metal], x - WIRE // 2, y - PAD // 2, x + WIRE // 2, y + PAD // 2)

    def taps(self, kit, x0, x1, y, well):
        """A row of the kit's well or substrate ties from x0 to x1, bottom at y. Returns its height."""
        height = WELL_TAP if well else SUBSTRATE_TAP
        cell, _ = kit.cell("ntap1" if well else "ptap1", w=f"{(x1 - x0) / 1000:g}u", l=f"{height / 1000:g}u")
        self.place(cell, x0, y)
        return height


def tap_metal(y, well):
    """(bottom, top) of the Metal1 of a tap whose activ starts at y."""
    return (y + 30, y + 970) if well else (y + 170, y + 430)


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


@dataclass
class Placed:
    """A strip as drawn: stripe and gate centres as (net, x), and its activ's edges."""
    stripes: list
    gates: list
    left: int
    right: int
    bottom: int
    top: int


def strip_span(kit, strip):
    """Width of the strip's activ."""
    span = 0
    for finger in strip.fingers:
        _, _, rails = kit.finger(strip.kind, strip.width, finger.length)
        span += rails[1] - rails[0]
    _, _, rails = kit.finger(strip.kind, strip.width, strip.fingers[0].length)
    return span + 2 * rails[0]


def draw_head(canvas, centre, length, top, via):
    """Gate head above the PCell's end cap: poly, contact and a Metal1 pad, with a Via1 if asked.

    The head narrows to the contact's pad whatever the gate length, which keeps
    its poly, and so its fringe to the substrate and to wires nearby, small.
    """
    canvas.box(POLY, centre - 150, top + 100, centre + 150, top + 530)
    canvas.square(CONT, centre, top + HEAD_VIA, CUT)
    canvas.box(METAL1, centre - 150, top + 225, centre + 150, top + HEAD_TOP)
    if via:
        canvas.square(VIA1, centre, top + HEAD_VIA, VIA)


def place_fingers(canvas, kit, strip, x, y, vias=True):
    """Place the fingers with activ from (x, y), and a head on each gate."""
    strip.check()
    stripes, gates, stripe_x = [], [], None
    top = y + strip.width
    for n, finger in enumerate(strip.fingers):
        cell, boxes, rails = kit.finger(strip.kind, strip.width, finger.length)
        if stripe_x is None:
            stripe_x = x + rails[0]
        origin = stripe_x - rails[0]
        canvas.place(cell, origin, y)
        stripes.append((strip.stripes[n], stripe_x))

        # Every finger has its own head, since neighbouring fingers of the
        # input pair have different gates.
        gate = boxes[POLY][0]
        centre = origin + (gate.left + gate.right) // 2
        draw_head(canvas, centre, finger.length, top, vias)
        gates.append((finger.gate, centre))
        stripe_x = origin + rails[1]
    stripes.append((strip.stripes[-1], stripe_x))
    return Placed(stripes, gates, x, stripe_x + 150, y, top)


def stripe_extension(canvas, x, y0, y1):
    """A stripe's Metal1 carried on beyond its activ."""
    canvas.box(METAL1, x - 80, y0, x + 80, y1)


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# The input pair sits in a row above the loads, the bias devices in rows left
# of the core. Stripes drop to a channel below the row, and gates and the
# nets in up rise to one above.

@dataclass
class Row:
    kind: str
    tie: str
    strips: list
    up: frozenset = frozenset()
    bottom_taps: bool = True


def draw_row(kit, row, index):
    """Draw a row in a cell of its own, bottom activ edge at y = 0: (cell, pins, extent).

    Pins are (net, x, y, upward).
    """
    cell = gdstk.Cell(f"ea_row{index}")
    local = Canvas(cell)
    pins, x, top = [], 0, 0
    for strip in row.strips:
        placed = place_fingers(local, kit, strip, x, 0)
        pins += [(net, centre, strip.width + 230, True) for net, centre in placed.gates]
        for net, sx in placed.stripes:
            if net not in row.up:
                local.box(METAL1, sx - 145, 0, sx + 145, 290)
                local.square(VIA1, sx, 145, VIA)
                pins.append((net, sx, 290, False))
                continue
            if min(abs(sx - centre) for _, centre in placed.gates) < STRIPE_CLEAR:
                raise LayoutError(f"{strip.fingers[0].device}: gates are too short for {net} to rise between them")
            local.box(METAL1, sx - 145, strip.width - 290, sx + 145, strip.width)
            local.square(VIA1, sx, strip.width - 145, VIA)
            pins.append((net, sx, strip.width - 290, True))
        x = placed.right + STRIP_GAP
        top = max(top, strip.width + HEAD_TOP)
    left, right = 0, x - STRIP_GAP

    # thick oxide over every strip and head
    local.box(THICK_OX, left - THICK_OX_OVER, -THICK_OX_OVER, right + THICK_OX_OVER, top + THICK_OX_OVER)

    # taps above, and below unless the row's underside is wired by the core
    well = row.kind == "p"
    height = WELL_TAP if well else SUBSTRATE_TAP
    bottom_tap = -THICK_OX_OVER - TAP_SPACE - height
    top_tap = top + THICK_OX_OVER + TAP_SPACE
    tie_x = left - TAP_RUN_LEFT + 400
    for tap_y, upward in ((bottom_tap, False), (top_tap, True)):
        if not upward and not row.bottom_taps:
            continue
        local.taps(kit, left - TAP_RUN_LEFT, right + 300, tap_y, well)
        middle = tap_y + height // 2
        local.box(METAL1, tie_x - 145, middle - 150, tie_x + 145, middle + 150)
        local.square(VIA1, tie_x, middle, VIA)
        # The drop starts beyond the via's far edge, so that its end encloses the via (M2.c1).
        pins.append((row.tie, tie_x, middle + (-145 if upward else 145), upward))
    lowest = bottom_tap if row.bottom_taps else -THICK_OX_OVER
    highest = top_tap + height
    if well:
        if row.bottom_taps:
            lowest -= WELL_OVER
        highest += WELL_OVER
        local.box(NWELL, left - TAP_RUN_LEFT - WELL_OVER, lowest, right + 300 + WELL_OVER, highest)
    kit.library.add(cell)
    return cell, pins, (left - TAP_RUN_LEFT - WELL_OVER, right + 300 + WELL_OVER, lowest, highest)


# ------------------------------------------------------------------------------
# Channels and trunks
# ------------------------------------------------------------------------------
# Each row has a channel of Metal3 tracks below it (for its stripes) and one
# above it (for its gates), a track for each net. Metal2 drops from each pin
# to its track. Nets in more than one channel, and those that reach the second
# stage, meet on Metal4 trunks between the bias rows and the core. A port in
# one channel only is labelled on its track.

@dataclass
class Channel:
    pins: list
    pitch: int = PITCH
    last: tuple = ()    # nets whose tracks lie farthest from the row
    tracks: dict = field(default_factory=dict)

    def nets(self):
        return sorted({net for net, *_ in self.pins}, key=lambda net: (net in self.last, net))

    def height(self):
        return len(self.nets()) * self.pitch


def draw_channel(canvas, channel, edge, downward, trunks):
    """Tracks from edge away from the row, and the drops from the pins to them."""
    step = -channel.pitch if downward else channel.pitch
    for n, net in enumerate(channel.nets()):
        channel.tracks[net] = edge + step * n + step // 2
    for net, x, y in channel.pins:
        canvas.via_column(x, y, channel.tracks[net])
    for net, track in channel.tracks.items():
        xs = [x for pin_net, x, _ in channel.pins if pin_net == net]
        start, end = min(xs), max(xs)
        if net in trunks:
            start, end = min(start, trunks[net]), max(end, trunks[net])
        canvas.box(METAL3, start - WIRE // 2 - 50, track - WIRE // 2, end + WIRE // 2 + 50, track + WIRE // 2)


def draw_trunks(canvas, trunks, reaches):
    for net, x in trunks.items():
        ys = reaches[net]
        low, high = min(ys), max(ys)
        if high - low < 1000:
            high = low + 1000
        canvas.box(METAL4, x - WIRE // 2, low - WIRE // 2, x + WIRE // 2, high + WIRE // 2)


# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------
# The core is the loads, the second stage and the capacitors, wired by hand
# below the rows. The rest is found from the netlist's connections.

@dataclass
class Plan:
    loads: Strip
    stage: Strip        # second stage, gate on the feedback drain
    driver: Strip       # its diode load
    clamp: Strip        # holds the feedback drain low while off
    capacitors: dict    # split node: device
    rows: list
    nets: dict
    split: list         # core nets that a row's device also holds


def plan_amplifier(devices, ground, supply):
    """Sort every device into the core or a row, or say why it has none."""
    by_name = {device.name: device for device in devices}
    matched = set(PAIR + LOADS)
    missing = sorted(matched - set(by_name))
    if missing:
        raise LayoutError(f"the matched groups lack {', '.join(missing)}")
    pair = pair_strip(by_name)
    loads = load_strip(by_name)
    tail = by_name[PAIR[0]].nets[2]
    upper1, lower1, upper2, lower2 = (by_name[name] for name in LOADS)
    nets = {"d1": upper1.nets[0], "o1": upper2.nets[0], "xa": lower1.nets[0], "xb": lower2.nets[0],
            "tail": tail, "ground": ground, "supply": supply}
    if by_name[PAIR[2]].nets[0] != nets["o1"] or by_name[PAIR[0]].nets[0] != nets["d1"]:
        raise LayoutError("the pair's drains must be the loads' drains, Xin_ref's on the diode side")

    for name in matched:
        device = by_name[name]
        kind, body = ("p", tail) if name in PAIR else ("n", ground)
        if MODELS.get(device.model) != kind or device.nets[3] != body:
            raise LayoutError(f"{name} must be a {kind}MOS with its body on {body}")

    # second stage, by its connections
    def only(found, what):
        if len(found) != 1:
            raise LayoutError(f"the core needs one {what}, not {len(found)}: {', '.join(d.name for d in found)}")
        return found[0]

    rest = [device for device in devices if device.name not in matched]
    mos = [device for device in rest if device.model in MODELS]
    stage = only([d for d in mos if MODELS[d.model] == "n" and d.nets[1] == nets["o1"]],
                 f"NMOS gated by {nets['o1']}")
    nets["drive"] = stage.nets[0]
    driver = only([d for d in mos if MODELS[d.model] == "p" and d.nets[0] == nets["drive"]],
                  f"PMOS load on {nets['drive']}")
    clamp = only([d for d in mos if MODELS[d.model] == "n" and d.nets[0] == nets["o1"]],
                 f"NMOS clamp on {nets['o1']}")
    if stage.nets[2:] != [ground, ground] or clamp.nets[2:] != [ground, ground]:
        raise LayoutError(f"{stage.name} and {clamp.name} must have source and body on {ground}")
    if driver.nets[1:] != [nets["drive"], supply, supply]:
        raise LayoutError(f"{driver.name} must be a diode with source and body on {supply}")
    if finger_size(clamp)[2] != 1:
        raise LayoutError(f"{clamp.name} is drawn as one finger")
    nets["clamp_gate"] = clamp.nets[1]

    capacitors = {}
    for device in rest:
        if device.model != "cap_cmim":
            continue
        bottom = device.nets[1]
        if bottom not in (nets["xa"], nets["xb"]) or bottom in capacitors:
            raise LayoutError(f"{device.name}: each split node takes one capacitor's bottom plate, "
                              f"not {bottom}")
        capacitors[bottom] = device
    if set(capacitors) != {nets["xa"], nets["xb"]}:
        raise LayoutError("each split node needs a capacitor")

    core = {stage.name, driver.name, clamp.name}
    nmos, pmos = [], []
    for device in rest:
        if device.name in core or device.model == "cap_cmim":
            continue
        if device.model not in MODELS:
            raise LayoutError(f"{device.name}: no place for a {device.model}; "
                              "this script draws sg13_hv_nmos, sg13_hv_pmos and cap_cmim")
        kind = MODELS[device.model]
        body = ground if kind == "n" else supply
        if device.nets[3] != body:
            raise LayoutError(f"{device.name} has its body on {device.nets[3]}; "
                              f"no row here holds a body other than {body}")
        (nmos if kind == "n" else pmos).append(device_strip(device, kind))

    # The widest strips sit in the middle of each row.
    def centred(strips):
        strips = sorted(strips, key=lambda strip: -strip.width * len(strip.fingers))
        return strips[1::2][::-1] + strips[0::2]

    rows = [Row("p", tail, [pair], up=frozenset({tail}), bottom_taps=False),
            Row("p", supply, centred(pmos)), Row("n", ground, centred(nmos))]

    # d1 and the split nodes reach a row only through their hold switches
    held = {net for strip in nmos + pmos for net in strip.stripes}
    split = [nets[name] for name in ("d1", "xa", "xb") if nets[name] in held]
    return Plan(loads, device_strip(stage, "n"), device_strip(driver, "p"), device_strip(clamp, "n"),
                capacitors, [row for row in rows if row.strips], nets, split)


# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------
# The loads' activ starts at (0, 0). Their gates and diode drains share a
# Metal2 strap over the gate heads, which the pair's d1 drains drop onto.
# d1 and o1 never run side by side: each o1 drain of the pair meets the next
# o1 stripe of the loads through a short link above the strap, and the loads'
# o1 stripes join on a track below their tap. The split nodes leave on Metal2
# straps over the loads' own activ, which sees no substrate, for capacitors
# below and right of the loads. The second stage stands left of the loads,
# its gates level with theirs and its diode load below it, so that drive
# meets nothing but vss and vin.

@dataclass
class Core:
    left: int
    pair_x: int
    pair_y: int
    links: dict         # net: [(x, y)] where its trunk must reach it; x is None on a tap
    taps: list          # (net, y, right end, well) of taps that run left to their trunk
    well_top: int


def draw_run(canvas, layer, x0, x1, y):
    """A narrow horizontal wire over the vias at x0 and x1, long enough for the least area."""
    reach = max(WIRE // 2 + 50, (LEAST_RUN - x1 + x0) // 2)
    canvas.box(layer, x0 - reach, y - NARROW // 2, x1 + reach, y + NARROW // 2)


def pair_offset(pair_pins, risers, stage_riser, heads, nets):
    """The pair's shift that joins its o1 drains to the loads' o1 stripes across the fewest d1 drains.

    Each o1 drain links to the nearest o1 stripe of the loads, and the stage's
    riser to the leftmost of them. Among equal counts, the shortest d1 strap,
    then the best centred, wins.
    """
    drops = [x for net, x, _, upward in pair_pins if not upward and net == nets["d1"]]
    outputs = [x for net, x, _, upward in pair_pins if not upward and net == nets["o1"]]
    low, high = min(heads), max(heads)
    best = None
    for shift in range(low - (max(drops) - min(drops)) - 2000, high + 2000, 10):
        moved = [x + shift for x in drops]
        if min(moved) < stage_riser + DROP_CLEAR:
            continue
        if any(abs(x - riser) < DROP_CLEAR for x in moved for riser in risers):
            continue
        # An o1 drain stands right over an o1 riser or clear of it, so that their vias neither touch nor crowd.
        if any(0 < abs(x + shift - riser) < STRIPE_CLEAR for x in outputs for riser in risers + [stage_riser]):
            continue
        links = [(x + shift, min(risers, key=lambda riser: abs(riser - x - shift))) for x in outputs]
        links.append((stage_riser, min([x + shift for x in outputs] + risers)))
        crossed = sum(1 for a, b in links for y in moved if min(a, b) < y < max(a, b))
        extension = max(0, max(moved) - high) + max(0, low - min(moved))
        centre = abs(min(moved) + max(moved) - low - high)
        if best is None or (crossed, extension, centre) < best[0]:
            best = (crossed, extension, centre), shift
    if best is None:
        raise LayoutError("no shift of the pair keeps its d1 drains clear of the o1 risers")
    return best[1]


def draw_core(canvas, kit, plan, pair_pins):
    nets = plan.nets
    d1, o1, xa, xb, ground = (nets[name] for name in ("d1", "o1", "xa", "xb", "ground"))
    links = defaultdict(list)

    # loads
    loads = place_fingers(canvas, kit, plan.loads, 0, 0)
    top = loads.top
    head_y = top + HEAD_VIA
    o1_y = top + HEAD_TOP + SPLIT_GAP + WIRE // 2
    split_y = {xa: top * 2 // 3 // 5 * 5, xb: top // 3 // 5 * 5}
    canvas.box(THICK_OX, loads.left - THICK_OX_OVER, -THICK_OX_OVER,
               loads.right + THICK_OX_OVER, top + HEAD_TOP + THICK_OX_OVER)
    tap_y = -THICK_OX_OVER - TAP_SPACE - SUBSTRATE_TAP
    tap_low, tap_high = tap_metal(tap_y, False)
    o1_low = tap_y - TRACK_SPACE - NARROW // 2

    # Diode drains join the strap, o1 stripes rise through it, ground stripes
    # reach the tap on Metal1, and each split node picks up its strap.
    risers = []
    for net, x in loads.stripes:
        if net == d1:
            stripe_extension(canvas, x, top - 100, top + HEAD_TOP)
            canvas.box(METAL1, x - 145, top + 225, x + 145, top + HEAD_TOP)
            canvas.square(VIA1, x, head_y, VIA)
        elif net == o1:
            stripe_extension(canvas, x, top - 100, o1_y + 145)
            canvas.box(METAL1, x - 145, o1_y - 145, x + 145, o1_y + 145)
            canvas.stack(x, o1_y, 1, 3)
            risers.append(x)
        elif net == ground:
            stripe_extension(canvas, x, tap_low, 100)
        elif net in split_y:
            canvas.box(METAL1, x - 145, split_y[net] - 145, x + 145, split_y[net] + 145)
            canvas.square(VIA1, x, split_y[net], VIA)
        else:
            raise LayoutError(f"the loads have a stripe on {net}, which the core does not wire")

    # Links for the hold switches in the rows: Metal2 from the left, level
    # with each split node's strap, and for d1 halfway up its outer stripe.
    link_y = {d1: top // 2 // 5 * 5, **split_y}
    for net in plan.split:
        x = min(x for stripe_net, x in loads.stripes if stripe_net == net)
        if net == d1:
            canvas.box(METAL1, x - 145, link_y[net] - 145, x + 145, link_y[net] + 145)
            canvas.square(VIA1, x, link_y[net], VIA)
        links[net].append((x, link_y[net]))

    # o1 stripes joined under the tap
    if len(risers) > 1:
        for x in risers:
            canvas.box(METAL1, x - 145, 0, x + 145, 290)
            canvas.square(VIA1, x, 145, VIA)
            canvas.via_column(x, 290, o1_low)
        draw_run(canvas, METAL3, min(risers), max(risers), o1_low)

    # column position, left of the loads and of the capacitor below them
    xb_x = loads.right + 700
    below = plan.capacitors[xb]
    below_right = xb_x + 1000
    below_left = below_right - plate_width(kit, below)
    stage_right = min(loads.left - COLUMN_GAP, below_left - CAP_GAP - THICK_OX_OVER)
    stage_x = stage_right - strip_span(kit, plan.stage)
    clamp_x = stage_x - STRIP_GAP - strip_span(kit, plan.clamp)

    # second stage, its gates level with the loads' gates
    stage = place_fingers(canvas, kit, plan.stage, stage_x, top - plan.stage.width, vias=False)
    clamp = place_fingers(canvas, kit, plan.clamp, clamp_x, top - plan.clamp.width)
    if [net for net, _ in clamp.stripes] != [ground, o1]:
        raise LayoutError(f"the clamp's source must lie left of its drain on {o1}")
    clamp_drain = clamp.stripes[1][1]
    stripe_extension(canvas, clamp_drain, top - 100, top + HEAD_TOP)
    canvas.box(METAL1, clamp_drain - 80, top + 225, stage.gates[-1][1] + 150, top + HEAD_TOP)
    riser = stage.gates[-1][1]
    canvas.square(VIA1, riser, head_y, VIA)
    canvas.box(METAL2, riser - NARROW // 2, top + 230, riser + NARROW // 2, o1_y + PAD // 2)
    canvas.stack(riser, o1_y, 2, 3)
    canvas.box(THICK_OX, clamp.left - THICK_OX_OVER, stage.bottom - THICK_OX_OVER,
               stage.right + THICK_OX_OVER, top + HEAD_TOP + THICK_OX_OVER)

    # pair drains onto the d1 strap, or by a short link to an o1 stripe of the loads
    heads = [x for _, x in loads.gates] + [x for net, x in loads.stripes if net == d1]
    shift = pair_offset(pair_pins, risers, riser, heads, nets)
    pair_y = o1_y + WIRE // 2 + WELL_GAP + THICK_OX_OVER
    strap, groups = list(heads), defaultdict(list)
    for net, x, y, upward in pair_pins:
        if upward:
            continue
        x, y = x + shift, y + pair_y
        if net == d1:
            canvas.box(METAL2, x - NARROW // 2, head_y - NARROW // 2, x + NARROW // 2, y)
            strap.append(x)
        elif net == o1:
            canvas.box(METAL2, x - NARROW // 2, o1_y - PAD // 2, x + NARROW // 2, y)
            canvas.stack(x, o1_y, 2, 3)
            groups[min(risers, key=lambda mate: abs(mate - x))].append(x)
        else:
            raise LayoutError(f"the pair has a drain on {net}, which the core does not wire")
    canvas.box(METAL2, min(strap) - WIRE // 2, head_y - NARROW // 2, max(strap) + WIRE // 2, head_y + NARROW // 2)
    first = min(groups, key=lambda mate: min([mate] + groups[mate]))
    groups[first].append(riser)
    for mate, xs in groups.items():
        draw_run(canvas, METAL3, min([mate] + xs), max([mate] + xs), o1_y)

    # clamp gate up to its trunk's level, clamp source to the ground trunk
    clamp_gate = clamp.gates[0][1]
    canvas.via_column(clamp_gate, top + 230, o1_y)
    links[nets["clamp_gate"]].append((clamp_gate, o1_y))
    source = clamp.stripes[0][1]
    canvas.box(METAL1, source - 145, clamp.bottom, source + 145, clamp.bottom + 290)
    canvas.square(VIA1, source, clamp.bottom + 145, VIA)
    links[ground].append((source, clamp.bottom + 145))

    # Metal1 joins the loads' tap to the stage's outer source stripe
    tap_left = stage.right + THICK_OX_OVER + TAP_SPACE
    canvas.taps(kit, tap_left, loads.right + 300, tap_y, False)
    canvas.box(METAL1, stage.stripes[-1][1] - 80, tap_low, tap_left + 300, tap_high)

    # stage sources to the tap below it, drains down to the driver
    stage_tap = stage.bottom - THICK_OX_OVER - TAP_SPACE - SUBSTRATE_TAP
    stage_tap_low, stage_tap_high = tap_metal(stage_tap, False)
    driver_top = stage_tap - TAP_SPACE - HEAD_TOP - THICK_OX_OVER
    driver_x = (stage.left + stage.right) // 2 - strip_span(kit, plan.driver) // 2
    driver = place_fingers(canvas, kit, plan.driver, driver_x, driver_top - plan.driver.width, vias=False)
    drains = []
    for net, x in stage.stripes:
        if net == ground:
            stripe_extension(canvas, x, stage_tap_low, stage.bottom + 100)
        else:
            canvas.box(METAL1, x - 145, stage.bottom, x + 145, stage.bottom + 290)
            canvas.square(VIA1, x, stage.bottom + 145, VIA)
            canvas.box(METAL2, x - WIRE // 2, driver_top + 230, x + WIRE // 2, stage.bottom + 290)
            canvas.square(VIA1, x, driver_top + HEAD_VIA, VIA)
            drains.append(x)
    links[ground].append((None, (stage_tap_low + stage_tap_high) // 2))

    # driver: gates and drains on one Metal1 bar, sources to the n-tap below
    well_tap = driver.bottom - THICK_OX_OVER - TAP_SPACE - WELL_TAP
    well_low, well_high = tap_metal(well_tap, True)
    bar = drains + [x for _, x in driver.gates]
    for net, x in driver.stripes:
        if net == nets["drive"]:
            stripe_extension(canvas, x, driver_top - 100, driver_top + HEAD_TOP)
            bar.append(x)
        else:
            stripe_extension(canvas, x, well_low, driver.bottom + 100)
    canvas.box(METAL1, min(bar) - 150, driver_top + 225, max(bar) + 150, driver_top + HEAD_TOP)
    canvas.label(METAL1, nets["drive"], (min(bar) + max(bar)) // 2, driver_top + HEAD_VIA)
    canvas.box(THICK_OX, driver.left - THICK_OX_OVER, driver.bottom - THICK_OX_OVER,
               driver.right + THICK_OX_OVER, driver_top + HEAD_TOP + THICK_OX_OVER)
    links[nets["supply"]].append((None, (well_low + well_high) // 2))

    # capacitors: the one on xb below the loads, the one on xa right of them
    xa_y, xb_y = split_y[xa], split_y[xb]
    xs = [x for net, x in loads.stripes if net == xb]
    canvas.box(METAL2, min(xs) - WIRE // 2, xb_y - WIRE // 2, xb_x + WIRE // 2, xb_y + WIRE // 2)
    plate_top = o1_low - NARROW // 2 - CAP_GAP
    draw_capacitor(canvas, kit, below, below_left, plate_top, (xb_x, plate_top + 300), "top")
    canvas.box(METAL2, xb_x - WIRE // 2, plate_top + 300 - WIRE // 2, xb_x + WIRE // 2, xb_y + WIRE // 2)

    right = plan.capacitors[xa]
    right_left = below_right + CAP_GAP
    tab_x = right_left - 600
    xs = [x for net, x in loads.stripes if net == xa]
    canvas.box(METAL2, min(xs) - WIRE // 2, xa_y - WIRE // 2, tab_x + WIRE // 2, xa_y + WIRE // 2)
    draw_capacitor(canvas, kit, right, right_left, xa_y + 2000, (tab_x, xa_y), "left")

    taps = [(ground, stage_tap, stage.right + 300, False), (nets["supply"], well_tap, driver.right + 300, True)]
    return Core(min(clamp.left, driver.left) - THICK_OX_OVER, shift, pair_y, links, taps,
                driver_top + HEAD_TOP + THICK_OX_OVER)


# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------
# The MIM's top plate is TopMetal1 and is labelled where it lies. The bottom
# plate, Metal5, takes its net through a Metal5 tab on one edge.

def plate_width(kit, device):
    """Width of the capacitor's Metal5 plate."""
    width, length = nanometres(device.values["w"]), nanometres(device.values["l"])
    _, boxes = kit.cell("cmim", w=f"{width / 1000:g}u", l=f"{length / 1000:g}u")
    plate = boxes[METAL5][0]
    return plate.right - plate.left


def draw_capacitor(canvas, kit, device, left, top, tab, side):
    """Place the capacitor with its Metal5 plate's top-left corner at (left, top), and a tab at tab."""
    width, length = nanometres(device.values["w"]), nanometres(device.values["l"])
    cell, boxes = kit.cell("cmim", w=f"{width / 1000:g}u", l=f"{length / 1000:g}u")
    plate, top_plate = boxes[METAL5][0], boxes[TOP_METAL1][0]
    origin_x, origin_y = left - plate.left, top - plate.top
    canvas.place(cell, origin_x, origin_y)
    tx, ty = tab
    if side == "top":
        canvas.box(METAL5, tx - 400, top - 100, tx + 400, ty + 400)
    else:
        canvas.box(METAL5, tx - 400, ty - 400, left + 100, ty + 400)
    canvas.stack(tx, ty, 2, 5)
    middle_x = origin_x + (top_plate.left + top_plate.right) // 2
    middle_y = origin_y + (top_plate.bottom + top_plate.top) // 2
    canvas.box(TOP_METAL1, middle_x - 1000, middle_y - 1000, middle_x + 1000, middle_y + 1000)
    canvas.label(TOP_METAL1, device.nets[0], middle_x, middle_y)


# ------------------------------------------------------------------------------
# Whole amplifier
# ------------------------------------------------------------------------------

def draw(netlist, top):
    ports, devices = read_netlist(netlist, top)
    for name in ("vss", "vin"):
        if name not in ports:
            raise LayoutError(f".subckt {top} has no port {name}")
    plan = plan_amplifier(devices, "vss", "vin")

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    kit = Kit(library)
    cell = gdstk.Cell(top)
    library.add(cell)
    canvas = Canvas(cell)

    drawn = [draw_row(kit, row, n) for n, row in enumerate(plan.rows)]
    core = draw_core(canvas, kit, plan, drawn[0][1])

    # The pair's gates and tail share the channel above it. Its tracks lie two
    # pitches apart, and the tail's farthest out, since the tail's coupling
    # to each input costs phase margin.
    pair_cell, pins, (_, _, _, highest) = drawn[0]
    cell.add(gdstk.Reference(pair_cell, (core.pair_x / 1000, core.pair_y / 1000)))
    above = Channel([(net, x + core.pair_x, y + core.pair_y) for net, x, y, upward in pins if upward],
                    2 * PITCH, (plan.nets["tail"],))
    placed = [(above, core.pair_y + highest + CHANNEL_SPACE, False)]
    block_top = core.pair_y + highest + CHANNEL_SPACE - ROW_GAP

    # the other rows stacked down from below that channel, left of the trunks
    stacked = []
    for row_cell, pins, extent in drawn[1:]:
        below = Channel([(net, x, y) for net, x, y, upward in pins if not upward])
        above = Channel([(net, x, y) for net, x, y, upward in pins if upward])
        stacked.append((row_cell, below, above, extent))

    # trunks: those that reach the core nearest it
    seen = defaultdict(int)
    for channel in [placed[0][0]] + [channel for _, below, above, _ in stacked for channel in (below, above)]:
        for net in channel.nets():
            seen[net] += 1
    labelled = {plan.nets["drive"]} | {device.nets[0] for device in plan.capacitors.values()}
    for port in ports:
        if port not in seen and port not in labelled:
            raise LayoutError(f"the port {port} reaches no device")
    reaching = [plan.nets["clamp_gate"], plan.nets["ground"], plan.nets["supply"]] + plan.split
    for net in reaching:
        if net not in seen:
            raise LayoutError(f"{net} reaches the second stage but no row")
    others = sorted({net for net, count in seen.items() if count > 1} - set(reaching),
                    key=lambda net: (net not in ports, net))
    trunk_right = core.left - 2000
    trunks = {net: trunk_right - n * TRUNK_SPACE for n, net in enumerate(reaching)}
    first = trunk_right - len(reaching) * TRUNK_SPACE
    trunks.update({net: first - n * PITCH for n, net in enumerate(others)})
    rows_right = min(trunks.values()) - 2000
    reaches = defaultdict(list)

    y = block_top
    for row_cell, below, above, (_, row_right, lowest, highest) in stacked:
        row_y = y - above.height() - CHANNEL_SPACE - highest
        row_x = rows_right - row_right
        cell.add(gdstk.Reference(row_cell, (row_x / 1000, row_y / 1000)))
        for channel in (below, above):
            channel.pins = [(net, x + row_x, pin_y + row_y) for net, x, pin_y in channel.pins]
        placed.append((above, row_y + highest + CHANNEL_SPACE, False))
        placed.append((below, row_y + lowest - CHANNEL_SPACE, True))
        y = row_y + lowest - CHANNEL_SPACE - below.height() - ROW_GAP

    # channels, with the ports that have no trunk labelled on their track
    for channel, edge, downward in placed:
        draw_channel(canvas, channel, edge, downward, trunks)
        for net, track in channel.tracks.items():
            if net in trunks:
                canvas.square(VIA3, trunks[net], track, VIA)
                reaches[net].append(track)
            elif net in ports:
                canvas.label(METAL3, net, min(x for pin, x, _ in channel.pins if pin == net), track)

    # links from the core to its trunks
    for net, points in core.links.items():
        x = trunks[net]
        for point_x, point_y in points:
            if net == plan.nets["clamp_gate"]:
                canvas.box(METAL3, x - WIRE // 2, point_y - WIRE // 2, point_x + WIRE // 2 + 50, point_y + WIRE // 2)
                canvas.square(VIA3, x, point_y, VIA)
            elif point_x is not None:
                canvas.box(METAL2, x - WIRE // 2, point_y - WIRE // 2, point_x + WIRE // 2, point_y + WIRE // 2)
                canvas.stack(x, point_y, 2, 4)
            else:
                canvas.box(METAL1, x - 145, point_y - 145, x + 145, point_y + 145)
                canvas.stack(x, point_y, 1, 4)
            reaches[net].append(point_y)

    # the column's taps run left to their trunks
    for net, tap_y, tap_right, well in core.taps:
        tap_left = trunks[net] - 400
        canvas.taps(kit, tap_left, tap_right, tap_y, well)
        if well:
            canvas.box(NWELL, tap_left - WELL_OVER, tap_y - WELL_OVER, tap_right + WELL_OVER, core.well_top)

    # trunks and port labels
    draw_trunks(canvas, trunks, reaches)
    for net in ports:
        if net in trunks:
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
    extent = view.cellview(0).layout().top_cell().dbbox()
    view.save_image(str(png), size, max(1, round(size * extent.height() / extent.width())))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the error amplifier from its netlist.")
    parser.add_argument("--netlist", default="spice/ea.sp")
    parser.add_argument("--top", default="ea")
    parser.add_argument("--out", default="build/layout/ea.gds")
    parser.add_argument("--png", help="also write a picture of the layout")
    parser.add_argument("--png-size", type=int, default=900, help="picture width in pixels")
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
