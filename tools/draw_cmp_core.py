#!/usr/bin/env python3
"""Comparator core layout."""

import argparse
import dataclasses
import pathlib
import re

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
}
LABEL_LAYERS = {"met2": {"text": (69, 5), "pin": (69, 16)}, "met3": {"text": (70, 5), "pin": (70, 16)}}
NETLISTS = ["circuits/cmp_core.spice", "circuits/comparator.spice", "circuits/cal_pump.spice"]
PORTS = "top_p top_n clk_a clk_b pump_a pump_b coarse_a coarse_b rst_n cmp_a cmp_b vref avdd vss".split()
INNER_LABELS = {
    "calp_a": "calp_a", "caln_a": "caln_a", "calp_b": "calp_b", "caln_b": "caln_b",
    "xcmp_a/fn": "xcmp_a_fn", "xcmp_a/fp": "xcmp_a_fp",
    "outp_a": "outp_a", "outn_a": "outn_a", "outp_b": "outp_b", "outn_b": "outn_b",
}
SHARED = {"top_p", "top_n", "vss", "avdd", "vref", "rst_n"}
BRANCH_NODES = {"up_p", "up_n", "dn_p", "dn_n", "upc_p", "upc_n", "dnc_p", "dnc_n"}
CALIBRATION_NODES = {"calp_a", "caln_a"}
INTEGRATION_NODES = {"xcmp_a/fn", "xcmp_a/fp"}

# Rows of comparator A, bottom to top. Each row is mirror symmetric about
# x = 0: the centre devices sit on the axis, and each pair left|right is listed
# from the axis outwards. Comparator B is A mirrored about a horizontal axis
# just above the last row, whose pins face down but for the input pair's gates,
# so that top_p and top_n run on that axis. A suffix /2 draws one of two
# parallel half-width fingers, devices joined by + share one diffusion in
# series (pump branches facing up only), a prefix ~ draws a dummy finger of
# that size with every terminal on vss, and a suffix < draws the drain on the
# side towards the axis. The outermost dummy of a row carries its tap.

# Input row from the axis outwards, drawn again in mirror image on the left:
# the main pair as m1 m2 | m2 m1 and the calibration pair as c2 c1 | c1 c2,
# each pair common-centroid about the axis, with a dummy at both ends of each.
# The two pairs nest in opposite order, so that fn and fp each join one inner
# and one outer pair of fingers, and the two fingers of a pair on one side
# face each other with their drains, so that fn and fp see the same
# neighbours.
INPUT_FINGERS = [
    "xcmp_a.xm2/2", "xcmp_a.xm1/2<", "~xcmp_a.xm1/2",
    "~xcmp_a.xc1/2", "xcmp_a.xc1/2", "xcmp_a.xc2/2<", "~xcmp_a.xc1/2",
]
ROWS = [
    ("n", "", "xpump_a.xcpn1|xpump_a.xcnn1 xpump_a.xcpn2|xpump_a.xcnn2", "up"),
    ("p", "", "xpump_a.xcpp|xpump_a.xcnp " + "+".join(["xpump_a.xrp/4"] * 4) + "|" + "+".join(["xpump_a.xrn/4"] * 4), "up"),
    ("n", "xpump_a.xd1n xpump_a.xd1cn xpump_a.xd2n xpump_a.xd2cn xpump_a.xi1n xpump_a.xi2n xpump_a.xi3n xpump_a.xkn",
     "xpump_a.xtdp+xpump_a.xcdp+xpump_a.xpdp|xpump_a.xtdn+xpump_a.xcdn+xpump_a.xpdn "
     "xpump_a.xkdp+xpump_a.xccdp|xpump_a.xkdn+xpump_a.xccdn "
     "xpump_a.xb1n|xpump_a.xa1n xpump_a.xb2n|xpump_a.xa2n xpump_a.xb3n|xpump_a.xa3n xpump_a.xb4n|xpump_a.xa4n", "up"),
    ("p", "xpump_a.xd1p xpump_a.xd1cp xpump_a.xd2p xpump_a.xd2cp xpump_a.xi1p xpump_a.xi2p xpump_a.xi3p xpump_a.xkp",
     "xpump_a.xtup+xpump_a.xcup+xpump_a.xpup|xpump_a.xtun+xpump_a.xcun+xpump_a.xpun "
     "xpump_a.xkup+xpump_a.xccup|xpump_a.xkun+xpump_a.xccun "
     "xpump_a.xb1p|xpump_a.xa1p xpump_a.xb2p|xpump_a.xa2p xpump_a.xb3p|xpump_a.xa3p xpump_a.xb4p|xpump_a.xa4p", "up"),
    ("p", "",
     "xcmp_a.xip/2|xcmp_a.xip/2 xcmp_a.xlt/2|xcmp_a.xlt/2 xcmp_a.xr1|xcmp_a.xr2 xcmp_a.xlp1|xcmp_a.xlp2 xba1p|xda1p xba2p|xda2p", "up"),
    ("n", "xcmp_a.xin xcmp_a.xtailc",
     "xcmp_a.xtail/2|xcmp_a.xtail/2 xcmp_a.xi1|xcmp_a.xi2 xcmp_a.xcap1|xcmp_a.xcap2 xcmp_a.xln1|xcmp_a.xln2 xba1n|xda1n xba2n|xda2n", "up"),
    ("n", "", " ".join(f"{word}|{word}" for word in INPUT_FINGERS), "down"),
]

# Pitches and rule margins, um
GRID = 0.005
SD_EXTENSION = 0.29
TAP_WIDTH = 0.41
TAP_GAP = 0.45
EDGE = 0.15
PIN_JOG = 0.30
LINE = 0.30
TRACK = 0.40
MET3_AREA = 0.24
TRACK_PITCH = 0.75
SPINE = 0.40
SPINE_PITCH = 1.00
PAD = 1.18
MET5 = 1.60
SHIELD = 2.40


def snap(value):
    return round(round(value / GRID) * GRID, 3)


@dataclasses.dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float
    l: float
    members: tuple = ()


# Read the netlists

def read_subcircuits(paths):
    circuits = {}
    for path in paths:
        text = re.sub(r"\n\+", " ", pathlib.Path(path).read_text())
        current = None
        for line in text.splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = circuits[words[1]] = {"ports": words[2:], "elements": []}
            elif keyword.startswith(".ends"):
                current = None
            elif current is not None and keyword.startswith("x"):
                nets = [word for word in words[1:] if "=" not in word]
                params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                current["elements"].append((words[0], nets[:-1], nets[-1], params))
    return circuits


def flatten(circuits, top):
    devices = {}

    def walk(name, prefix, mapping):
        for element, nets, model, params in circuits[name]["elements"]:
            here = [mapping.get(net, f"{prefix}{net}") for net in nets]
            if model in circuits:
                walk(model, f"{prefix}{element}/", dict(zip(circuits[model]["ports"], here)))
            else:
                label = f"{prefix}{element}".replace("/", ".")
                devices[label] = Device(label, *here, model, float(params["w"]), float(params["l"]))

    walk(top, "", {port: port for port in circuits[top]["ports"]})
    return devices


# Draw one device

class Shapes:
    def __init__(self):
        self.rects = []
        self.pins = []

    def add(self, layer, x0, y0, x1, y1):
        self.rects.append((layer, snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def contact_column(shapes, center, bottom, top, enclosure=0.06):
    """Licons, li, mcons and met1 along a column; returns the met1 top."""
    count = int((top - bottom - 2 * enclosure - 0.17) / 0.34 + 1e-9) + 1
    span = (count - 1) * 0.34 + 0.17
    first = snap((bottom + top - span) / 2)
    for n in range(count):
        y = first + n * 0.34
        shapes.add("licon", center - 0.085, y, center + 0.085, y + 0.17)
    li_low, li_high = first - 0.08, first + span + 0.08
    shapes.add("li", center - 0.085, li_low, center + 0.085, li_high)
    count = int((li_high - li_low - 0.17) / 0.36 + 1e-9) + 1
    span = (count - 1) * 0.36 + 0.17
    start = snap((li_low + li_high - span) / 2)
    for n in range(count):
        y = start + n * 0.36
        shapes.add("mcon", center - 0.085, y, center + 0.085, y + 0.17)
    return start - 0.06, start + span + 0.06


def pin_pad(shapes, net, x, low, high, up):
    """A via pad at the top or the bottom of a column; the pin line leaves from there."""
    if up:
        shapes.add("via1", x - 0.075, high - 0.235, x + 0.075, high - 0.085)
        shapes.pins.append((net, x, high - 0.32, True))
    else:
        shapes.add("via1", x - 0.075, low + 0.085, x + 0.075, low + 0.235)
        shapes.pins.append((net, x, low + 0.32, False))


def draw_tap(shapes, left, height, body, polarity, up):
    center = left + TAP_WIDTH / 2
    shapes.add("tap", left, 0, left + TAP_WIDTH, height)
    low, high = contact_column(shapes, center, 0, height)
    shapes.add("met1", center - 0.145, min(low, high - 0.32), center + 0.145, max(high, low + 0.32))
    pin_pad(shapes, body, center, low, high, up)
    return "nsdm" if polarity == "p" else "psdm"


def draw_unit(device, taps, gate_up=True, sd_up=True):
    """Draw a device with its own taps from x = 0; returns its shapes, width, implants and polarity."""
    shapes = Shapes()
    polarity = "p" if "pfet" in device.model else "n"
    width, length = device.w, device.l
    tap_height = max(width, TAP_WIDTH)
    implants = []
    x = EDGE

    # Left tap
    if "left" in taps:
        implant = draw_tap(shapes, x, tap_height, device.body, polarity, sd_up)
        x += TAP_WIDTH + TAP_GAP
        implants.append((implant, 0, x - TAP_GAP / 2))
        device_left = x - TAP_GAP / 2
    else:
        x += PIN_JOG + LINE / 2 - 0.145
        device_left = 0
    diff_left = x
    diff_right = snap(diff_left + 2 * SD_EXTENSION + length)

    # Diffusion, gate and gate contact
    shapes.add("diff", diff_left, 0, diff_right, width)
    gate_left = diff_left + SD_EXTENSION
    gate_x = snap(gate_left + length / 2)
    shapes.add("poly", gate_left, -0.13, gate_left + length, width + 0.13)
    # The gate contact sits above or below the diffusion, on the side of its pin line
    edge, sign = (width, 1) if gate_up else (0, -1)
    shapes.add("poly", gate_x - 0.165, edge + sign * 0.13, gate_x + 0.165, edge + sign * 0.60)
    shapes.add("licon", gate_x - 0.085, edge + sign * 0.35, gate_x + 0.085, edge + sign * 0.52)
    shapes.add("npc", gate_x - 0.185, edge + sign * 0.25, gate_x + 0.185, edge + sign * 0.62)
    shapes.add("li", gate_x - 0.085, edge + sign * 0.27, gate_x + 0.085, edge + sign * 0.60)
    shapes.add("mcon", gate_x - 0.085, edge + sign * 0.35, gate_x + 0.085, edge + sign * 0.52)
    shapes.add("met1", gate_x - 0.145, edge + sign * 0.26, gate_x + 0.145, edge + sign * 0.61)
    shapes.add("via1", gate_x - 0.075, edge + sign * 0.36, gate_x + 0.075, edge + sign * 0.51)
    shapes.pins.append((device.gate, gate_x, snap(edge + sign * 0.275), gate_up))
    if "lvt" in device.model:
        shapes.add("lvtn", gate_left - 0.18, -0.18, gate_left + length + 0.18, width + 0.18)

    # Source and drain columns with their pin jogs
    for net, column, side in ((device.source, diff_left + 0.145, -1), (device.drain, diff_right - 0.145, 1)):
        low, high = contact_column(shapes, column, 0, width)
        pin_x = column + side * PIN_JOG
        shapes.add("met1", column - 0.115, low, column + 0.115, high)
        bar = (high - 0.32, high) if sd_up else (low, low + 0.32)
        shapes.add("met1", pin_x + side * 0.13, bar[0], column - side * 0.115, bar[1])
        pin_pad(shapes, net, pin_x, low, high, sd_up)

    # Right tap
    x = diff_right
    if "right" in taps:
        x += TAP_GAP
        device_right = x - TAP_GAP / 2
        implant = draw_tap(shapes, x, tap_height, device.body, polarity, sd_up)
        x += TAP_WIDTH + EDGE
        implants.append((implant, device_right, x))
    else:
        x += PIN_JOG - 0.145 + LINE / 2 + EDGE
        device_right = x
    x = snap(x)
    implants.append(("psdm" if polarity == "p" else "nsdm", device_left, device_right))
    return shapes, x, implants, polarity


def draw_chain(devices):
    """Draw devices in series on one diffusion from x = 0 behind a left tap,
    each inner region shared by its two neighbours; returns what draw_unit
    returns."""
    shapes = Shapes()
    first = devices[0]
    polarity = "p" if "pfet" in first.model else "n"
    width = first.w
    implants = []
    x = EDGE

    # Nets of the regions between the gates, from the left
    # Parallel fingers share both nets, and start from the source so that the
    # drains lie inside, between two gates.
    def other(device, net):
        return device.source if device.drain == net else device.drain

    shared = {first.drain, first.source} & {devices[1].drain, devices[1].source}
    regions = [first.source if len(shared) > 1 else other(first, shared.pop())]
    for device in devices:
        regions.append(other(device, regions[-1]))

    # Left tap
    implant = draw_tap(shapes, x, max(width, TAP_WIDTH), first.body, polarity, True)
    x += TAP_WIDTH + TAP_GAP
    implants.append((implant, 0, x - TAP_GAP / 2))
    device_left = x - TAP_GAP / 2
    diff_left = x

    # Gates, with each inner region wide enough to keep its pin line 0.14 from
    # the gate pin lines on either side
    columns, gate_left = [(diff_left + 0.145, -1)], diff_left + SD_EXTENSION
    for n, device in enumerate(devices):
        length = device.l
        gate_x = snap(gate_left + length / 2)
        shapes.add("poly", gate_left, -0.13, gate_left + length, width + 0.13)
        shapes.add("poly", gate_x - 0.165, width + 0.13, gate_x + 0.165, width + 0.60)
        shapes.add("licon", gate_x - 0.085, width + 0.35, gate_x + 0.085, width + 0.52)
        shapes.add("npc", gate_x - 0.185, width + 0.25, gate_x + 0.185, width + 0.62)
        shapes.add("li", gate_x - 0.085, width + 0.27, gate_x + 0.085, width + 0.60)
        shapes.add("mcon", gate_x - 0.085, width + 0.35, gate_x + 0.085, width + 0.52)
        shapes.add("met1", gate_x - 0.145, width + 0.26, gate_x + 0.145, width + 0.61)
        shapes.add("via1", gate_x - 0.075, width + 0.36, gate_x + 0.075, width + 0.51)
        shapes.pins.append((device.gate, gate_x, snap(width + 0.275), True))
        if "lvt" in device.model:
            shapes.add("lvtn", gate_left - 0.18, -0.18, gate_left + length + 0.18, width + 0.18)
        gate_left += length
        if n + 1 < len(devices):
            following = devices[n + 1]
            region = max(SD_EXTENSION, 0.88 - min(length, following.l))
            if "lvt" in device.model or "lvt" in following.model:
                region = max(region, 0.5)
            region = snap(region)
            columns.append((snap(gate_left + region / 2), 0))
            gate_left += region
    diff_right = snap(gate_left + SD_EXTENSION)
    columns.append((diff_right - 0.145, 1))
    shapes.add("diff", diff_left, 0, diff_right, width)

    # Region columns; the outer two jog outwards like a single device's
    for net, (column, side) in zip(regions, columns):
        low, high = contact_column(shapes, column, 0, width)
        shapes.add("met1", column - 0.115, low, column + 0.115, high)
        if side:
            pin_x = column + side * PIN_JOG
            shapes.add("met1", pin_x + side * 0.13, high - 0.32, column - side * 0.115, high)
        else:
            pin_x = column
            shapes.add("met1", column - 0.145, high - 0.32, column + 0.145, high)
        pin_pad(shapes, net, pin_x, low, high, True)

    x = diff_right + PIN_JOG - 0.145 + LINE / 2 + EDGE
    device_right = x
    implants.append(("psdm" if polarity == "p" else "nsdm", device_left, device_right))
    return shapes, snap(x), implants, polarity


# Place rows and route channels

def mirror_name(name):
    return (name.replace("xcmp_a", "xcmp_b").replace("xpump_a", "xpump_b")
            .replace("xba", "xbb").replace("xda", "xdb"))


def make_device(word, devices):
    if "+" in word:
        members = tuple(make_device(part, devices)[0] for part in word.split("+"))
        return dataclasses.replace(members[0], name=word, members=members), ("left",)
    name, _, split = word.rstrip("<").partition("/")
    if name.startswith("~"):
        shape = devices[name[1:]]
        device = Device("dummy", "vss", "vss", "vss", "vss", shape.model, snap(shape.w / int(split or 1)), shape.l)
        return device, ()
    device = dataclasses.replace(devices[name])
    if word.endswith("<"):
        device.source, device.drain = device.drain, device.source
    if split:
        device.w = snap(device.w / int(split))
    if device.l >= 5:
        return device, ("left", "right")
    return device, () if split else ("left",)


def draw_facing(device, taps, facing):
    """In a row that faces down, only the input pair's gates leave upwards."""
    if device.members:
        return draw_chain(device.members)
    if facing == "up":
        return draw_unit(device, taps)
    return draw_unit(device, taps, gate_up=device.gate in ("top_p", "top_n"), sd_up=False)


def place_row(center_text, pair_text, facing, devices):
    """Units of one row as (device, shapes, x offset, mirrored)."""
    placed = []
    centre = [make_device(word, devices) for word in center_text.split()]
    drawn = [draw_facing(device, taps, facing) for device, taps in centre]
    centre_width = sum(width for _, width, _, _ in drawn)
    x = -centre_width / 2
    for (device, _), unit in zip(centre, drawn):
        placed.append((device, unit, snap(x), False))
        x += unit[1]
    x = max(centre_width / 2, 0.3)
    words = pair_text.split()
    for index, word in enumerate(words):
        left_word, right_word = word.split("|")
        left, _ = make_device(left_word, devices)
        right, taps = make_device(right_word, devices)
        if right.name == "dummy" and index == len(words) - 1:
            taps = ("right",)
        unit = draw_facing(right, taps, facing)
        placed.append((right, unit, snap(x), False))
        placed.append((left, draw_facing(left, taps, facing), snap(-x), True))
        x += unit[1]
    return placed, snap(x)


def add_channel(channels, pins, partner, y):
    """Stack the tracks of one channel from y, the first slots nearest the
    row whose pins they take; returns the y above it."""
    slots = channel_slots(pins, partner)
    if pins and not pins[0][3]:
        slots = slots[::-1]
    tracks = {net: snap(y + TRACK_PITCH * n) for n, slot in enumerate(slots) for net in slot}
    channels.append({"pins": pins, "tracks": tracks})
    return snap(y + TRACK_PITCH * (len(slots) - 1) + TRACK / 2 + 0.6)


def build(devices):
    rects, channels, partner = [], [], {}
    y = 0.0
    for polarity, center_text, pair_text, facing in ROWS:
        placed, half_width = place_row(center_text, pair_text, facing, devices)
        tallest = max(device.w for device, *_ in placed)

        # Pair the nets of mirrored devices
        for word in pair_text.split():
            left_word, right_word = word.split("|")
            left, _ = make_device(left_word, devices)
            right, _ = make_device(right_word, devices)
            for one, other in zip(left.members or [left], right.members or [right]):
                for field in ("drain", "gate", "source", "body"):
                    first, second = getattr(one, field), getattr(other, field)
                    # A finger drawn on both sides keeps the partner its net has elsewhere
                    if first == second and partner.get(first, first) != first:
                        continue
                    partner[first] = second
                    partner[second] = first

        # Align the tops of the devices so that every pin line is short
        shapes, pins = [], []
        for device, (unit, width, implants, _), offset, mirrored in placed:
            sign = -1 if mirrored else 1
            lift = snap(tallest - device.w)
            for layer, x0, y0, x1, y1 in unit.rects:
                shapes.append((layer, offset + sign * x0, lift + y0, offset + sign * x1, lift + y1))
            for layer, x0, x1 in implants:
                shapes.append((layer, offset + sign * x0, -0.2, offset + sign * x1, tallest + 0.2))
            for net, px, py, up in unit.pins:
                pins.append((net, snap(offset + sign * px), snap(lift + py), up))
        if polarity == "p":
            shapes.append(("nwell", -half_width - 0.2, -0.3, half_width + 0.2, tallest + 0.3))
        bottom = min(shape[2] for shape in shapes)
        top = max(shape[4] for shape in shapes)

        # Lay the channel below a row that faces down, then the row and the channel above
        down = [pin for pin in pins if not pin[3]]
        if down:
            y = add_channel(channels, [(net, x, snap(y + 0.6 - bottom + py), up) for net, x, py, up in down],
                            partner, y + 0.6)
            y += 0.2
        y = snap(y + 0.6 - bottom)
        rects += [(layer, x0, y + y0, x1, y + y1) for layer, x0, y0, x1, y1 in shapes]
        for pin_list in ([pin for pin in pins if pin[3]], down):
            for n, (net, x, py, up) in enumerate(pin_list):
                pin_list[n] = (net, x, snap(y + py), up)
        if down:
            channels[-1]["pins"] = down
        through, up, link = join_inner_plate([(net, x, snap(y + py), up) for net, x, py, up in pins if up])
        rects += link
        y = add_channel(channels, up, partner, y + top + 0.8)
        channels[-1]["through"] = through
    return rects, channels, partner, max(channels[-1]["tracks"].values())


def channel_slots(pins, partner):
    """Nets on each track of a channel, from the track nearest the row. A pair
    whose pins lie on opposite sides of the axis shares one track."""
    sides = {}
    for net, x, *_ in pins:
        sides.setdefault(net, set()).add(x < 0)
    slots, done = [], set()
    top = bool({"top_p", "top_n"} & set(sides))
    if top:
        done |= {"top_p", "top_n"}
    # Keep the pump branch nodes on the tracks nearest their row, where their
    # pin lines are shortest, then vss and the integration nodes, and hold the
    # calibration nodes between vss or the integration nodes and avdd, so that
    # no clock track runs beside either
    branch = sorted(net for net in sides if net.rpartition("/")[2] in BRANCH_NODES)
    integration = sorted(net for net in sides if net in INTEGRATION_NODES)
    calibration = sorted(net for net in sides if net in CALIBRATION_NODES)
    first = branch + [net for net in ("vss",) if net in sides] + integration + calibration
    first += [net for net in ("avdd",) if net in sides]
    for net in first + sorted(sides):
        if net in done:
            continue
        other = partner.get(net, net)
        done |= {net, other}
        if other == net or other not in sides:
            slots.append((net,))
        elif sides[net] == {True} and sides[other] == {False} or sides[net] == {False} and sides[other] == {True}:
            slots.append((net, other))
        else:
            # Keep a free track on each side of an overlapping pair, and give
            # the track nearer the row to the net with the wider span, so that
            # the longer track gets the shorter pin lines
            span = {name: max(x for pin_net, x, *_ in pins if pin_net == name)
                    - min(x for pin_net, x, *_ in pins if pin_net == name) for name in (net, other)}
            pair = [(net,), (other,)] if span[net] >= span[other] else [(other,), (net,)]
            slots += pair + [()] if slots and slots[-1] == () else [()] + pair + [()]

    # The top plates share the last track, on the axis itself, so that
    # comparator B's mirror image shares it too and needs no spine. With
    # interleaved fingers the inner plate crosses the axis on its own line
    # (join_inner_plate) and the track is the outer plate's alone.
    if not top:
        return slots
    if "top_p" in sides and "top_n" in sides:
        return slots + [(), ("top_p", "top_n")]
    return slots + [tuple(net for net in ("top_p", "top_n") if net in sides)]


def join_inner_plate(pins):
    """With the input fingers interleaved, join the gates of the inner plate
    along the row and carry that plate across the axis on a single met2 line,
    so that it runs beside the outer plate nowhere. Returns the line's pin,
    the other pins and the shapes."""
    sides, reach = {}, {}
    for net, x, *_ in pins:
        if net in ("top_p", "top_n"):
            sides.setdefault(net, set()).add(x < 0)
            reach[net] = max(reach.get(net, 0), abs(x))
    if len(sides) < 2 or sides["top_p"] != sides["top_n"]:
        return [], pins, []
    inner = min(reach, key=reach.get)
    gates = [pin for pin in pins if pin[0] == inner]
    xs = [x for _, x, *_ in gates]
    y_pin = gates[0][2]
    middle = snap(sum(xs) / len(xs))
    shapes = [("met2", min(xs) - LINE / 2, y_pin, max(xs) + LINE / 2, y_pin + 0.32)]
    return [(inner, middle, y_pin, True)], [pin for pin in pins if pin[0] != inner], shapes


def route(rects, rows, partner, axis):
    channels = {}
    for index, row in enumerate(rows):
        for net, x, *_ in row["pins"]:
            channels.setdefault(net, {}).setdefault(index, []).append(x)

    # Put each calibration spine inward of its share switches, with its
    # shield's outer edge where the branch tracks end: its tracks then stop
    # short of the switches' gate pins, and the branch nodes keep their wiring.
    # Keep the slots under the shield free.
    spines, taken, calibration_x = {}, [], -1e9
    slots = [-0.6 - SPINE_PITCH * k for k in range(200)]
    pump_rows = [row for row in rows if any(net.rpartition("/")[2] in BRANCH_NODES for net in row["tracks"])]
    branch_end = max(x for row in pump_rows for net, x, *_ in row["pins"]
                     if net.rpartition("/")[2] in BRANCH_NODES and x < 0) + 0.25
    for net in sorted(CALIBRATION_NODES):
        if all(x < 0 for row in pump_rows for pin_net, x, *_ in row["pins"] if pin_net == net):
            slot = calibration_x = snap(branch_end + SHIELD / 2)
            taken += [s for s in slots if abs(s - slot) < SHIELD / 2 + SPINE / 2 + 0.3]
            spines[net], spines[partner[net]] = [slot], [-slot]

    # Choose mirrored spines for nets that span several channels or reach comparator B
    edge = max(abs(x) for row in rows for _, x, *_ in row["pins"])
    for net in sorted(channels, key=lambda net: (-len(channels[net]), net)):
        if net in spines or net in ("top_p", "top_n") or len(channels[net]) < 2 and net not in SHARED:
            continue
        xs = [x for group in channels[net].values() for x in group]
        other = partner.get(net, net)
        mean = sum(xs) / len(xs)
        if mean > 0 and other != net:
            net, other, mean, xs = other, net, -mean, [-x for x in xs]
        wanted = min(mean if other != net else -abs(mean), -0.6)

        # Keep the spines that reach comparator B clear of the input pairs
        if net in SHARED:
            wanted = -edge
        # Keep the two spines of a pair apart, since they run side by side
        free = [s for s in slots if all(abs(s - t) > SPINE_PITCH - 1e-6 for t in taken)]
        free = [s for s in free if other == net or s <= -2.0]
        # Keep a net whose pins all lie inward of a calibration spine from
        # crossing it with its tracks
        if min(xs if other != net else [-abs(x) for x in xs]) > calibration_x:
            free = [s for s in free if s > calibration_x] or free
        slot = snap(min(free, key=lambda s: abs(s - wanted)))
        taken.append(slot)
        if other == net:
            spines[net] = [slot, -slot]
        else:
            spines[net], spines[other] = [slot], [-slot]


    # Draw tracks, pin lines and vias of comparator A
    shapes, labels = [], {}
    for row in rows:
        for net, y_track in row["tracks"].items():
            # Integration nodes on tracks of their own span the same width, so that their loads match
            names = [net]
            if net in INTEGRATION_NODES and row["tracks"].get(partner[net], y_track) != y_track:
                names.append(partner[net])
            xs = [x for pin_net, x, *_ in row["pins"] if pin_net in names] + [x for name in names for x in spines.get(name, [])]
            left, right = min(xs) - 0.25, max(xs) + 0.25
            # Stretch a one-pin stub to the met3 minimum area (met3.6)
            if right - left < MET3_AREA / TRACK:
                stretch = (MET3_AREA / TRACK - (right - left)) / 2 + GRID
                left, right = snap(left - stretch), snap(right + stretch)
            shapes.append(("met3", left, y_track - TRACK / 2, right, y_track + TRACK / 2))
            labels.setdefault(net, (snap((left + right) / 2), y_track, "met3"))
        for net, x, y_pin, up in row["pins"]:
            y_track = row["tracks"][net]
            end = y_track + 0.185 if up else y_track - 0.185
            shapes.append(("met2", x - LINE / 2, y_pin, x + LINE / 2, end))
            shapes.append(("via2", x - 0.1, y_track - 0.1, x + 0.1, y_track + 0.1))
    grounds = [row["tracks"]["vss"] for row in rows if "vss" in row["tracks"]]
    for net, xs in spines.items():
        ys = [row["tracks"][net] for row in rows if net in row["tracks"]]
        if net in CALIBRATION_NODES or partner.get(net) in CALIBRATION_NODES:
            shapes += shielded_spine(xs[0], ys, grounds)
            continue
        high = axis + 0.2 if net in SHARED else max(ys) + 0.2
        for x in xs:
            shapes.append(("met4", x - SPINE / 2, min(ys) - 0.2, x + SPINE / 2, high))
            for y_track in ys:
                shapes.append(("via3", x - 0.1, y_track - 0.1, x + 0.1, y_track + 0.1))

    # Carry an inner top plate straight across the axis to comparator B
    for net, x, y_pin, _ in rows[-1]["through"]:
        shapes.append(("met2", x - LINE / 2, y_pin, x + LINE / 2, axis))
        labels.setdefault(net, (x, snap((y_pin + axis) / 2), "met2"))
    return rects + shapes, labels


def shielded_spine(x, ys, grounds):
    """A calibration spine on met5 over a vss shield on met4, which runs whole
    past every pump and clock track the spine crosses and opens only around
    the via stacks down to the spine's own tracks."""
    shapes = []
    for y in ys:
        shapes.append(("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        shapes.append(("met4", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2))
        shapes.append(("via4", x - 0.4, y - 0.4, x + 0.4, y + 0.4))
    shapes.append(("met5", x - MET5 / 2, min(ys) - 0.71, x + MET5 / 2, max(ys) + 0.71))

    # Side strips along the whole spine, joined between the stacks
    hole = PAD / 2 + 0.3
    low, high = min(ys) - hole, max(ys) + hole
    shapes.append(("met4", x - SHIELD / 2, low, x - hole, high))
    shapes.append(("met4", x + hole, low, x + SHIELD / 2, high))
    edges = [low] + [edge for y in sorted(ys) for edge in (y - hole, y + hole)] + [high]
    for bottom, top in zip(edges[::2], edges[1::2]):
        if top > bottom:
            shapes.append(("met4", x - hole, bottom, x + hole, top))

    # Tie the shield to each vss track that crosses it clear of the stacks
    for y in grounds:
        if low + 0.165 <= y <= high - 0.165 and all(abs(y - stack) >= hole + 0.165 for stack in ys):
            shapes.append(("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    return shapes


def mirror_b(rects, labels, devices, axis):
    """Comparator B: comparator A mirrored about the horizontal axis."""
    rename = {net: net for net in SHARED}
    for name, device in devices.items():
        other = devices.get(mirror_name(name))
        if other is not None and other is not device:
            for field in ("drain", "gate", "source", "body"):
                rename.setdefault(getattr(device, field), getattr(other, field))
    flipped = [(layer, x0, 2 * axis - y1, x1, 2 * axis - y0) for layer, x0, y0, x1, y1 in rects]
    points = dict(labels)
    for net, (x, y, layer) in labels.items():
        if rename.get(net, net) != net:
            points[rename[net]] = (x, snap(2 * axis - y), layer)
    return rects + flipped, points


# Write the GDS

def write(rects, labels, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("cmp_core")
    for layer, x0, y0, x1, y1 in rects:
        number, datatype = LAYERS[layer]
        cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=datatype))
    for net, text in [(port, port) for port in PORTS] + list(INNER_LABELS.items()):
        x, y, layer = labels[net]
        pin, label = LABEL_LAYERS[layer]["pin"], LABEL_LAYERS[layer]["text"]
        cell.add(gdstk.rectangle((snap(x - 0.15), snap(y - 0.15)), (snap(x + 0.15), snap(y + 0.15)), *pin))
        cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=label[0], texttype=label[1]))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    box = cell.bounding_box()
    return box


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout/cmp_core.gds")
    args = parser.parse_args()

    # Read sizes and nets
    devices = flatten(read_subcircuits(NETLISTS), "cmp_core")
    print(f"draw_cmp_core: {len(devices)} devices in the schematic")

    # Check that every device is placed once
    words = [word for _, centre, pairs, _ in ROWS for word in (centre + " " + pairs.replace("|", " ")).split()]
    placed = [part.partition("/")[0] for word in words if not word.startswith("~") for part in word.split("+")]
    placed += [mirror_name(name) for name in placed]
    fingers = {name: placed.count(name) for name in set(placed)}
    missing = sorted(set(devices) - set(fingers))
    if missing:
        raise SystemExit(f"draw_cmp_core: not placed: {' '.join(missing)}")

    # Place, route and write
    rects, rows, partner, axis = build(devices)
    rects, labels = route(rects, rows, partner, axis)
    rects, labels = mirror_b(rects, labels, devices, axis)
    box = write(rects, labels, pathlib.Path(args.out))
    width, height = box[1][0] - box[0][0], box[1][1] - box[0][1]
    print(f"draw_cmp_core: wrote {args.out}, {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main()
