import math
import os
import re

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "cells", "sense_slice.spice")
OUTPUT = os.path.join(ROOT, "build", "layout", "sense_slice.gds")

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# FLOOR PLAN
PITCH = 3.5
SLICE_PITCHES = 8  # the sixteen slices stand in one row, 448 um wide, centred under the array
WIDTH = PITCH * SLICE_PITCHES
AXIS = WIDTH / 2
FINGER_MAX = 2.0  # widest drawn finger, wider devices are split
FINGER_WIDE = 3.4  # the large pull-up drivers, so that all of them fit one row
WIDE = {"XD3P1", "XD3P2", "XD4P1", "XD4P2", "XD5P1", "XD5P2"}
RESERVE = 0.8  # clear at each row's ends for the rail's riser
DEVICE_GAP = 0.3
INNER = 0.35  # clear of the axis, so the implants of the two halves keep 0.38 um
TRACK = 0.7
SPINE = 0.7
BAND_GAP = 0.6  # a p row's rail to the next n row's rail
CHANNEL_OVERLAP = 0.55  # the first and last tracks reach over the pins' own rows
ROW_GAP = 0.45  # least space between two rows that face each other


def snap(value):
    return round(value / 0.005) * 0.005


# NETLIST
def read_netlist(path):
    subckts = {}
    name = None
    for raw in open(path):
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            subckts[name] = {"ports": words[2:], "items": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            params = dict(re.findall(r"(\w+)=([\w.]+)", line))
            nodes = [word for word in words[1:] if "=" not in word]
            subckts[name]["items"].append((words[0], nodes[:-1], nodes[-1], params))
    return subckts


def flatten(subckts, top):
    devices = {}
    for name, nodes, model, params in subckts[top]["items"]:
        if model in subckts:
            ports = dict(zip(subckts[model]["ports"], nodes))
            for inner, inner_nodes, inner_model, inner_params in subckts[model]["items"]:
                mapped = [ports.get(node, name + "_" + node) for node in inner_nodes]
                devices[name + "_" + inner] = (inner_model, mapped, inner_params)
        else:
            devices[name] = (model, nodes, params)
    return devices


# DRAWING
class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("sense_slice")
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.label_index = {key: self.layout.layer(*value) for key, value in LABELS.items()}
        self.mirror = False
        self.flip = None  # (bottom, height) of a row drawn upside down

    def box(self, layer, x0, y0, x1, y1):
        if self.mirror:
            x0, x1 = 2 * AXIS - x1, 2 * AXIS - x0
        if self.flip:
            y0, y1 = self.real_y(y1), self.real_y(y0)
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.top.shapes(self.index[layer]).insert(box)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        x, y = self.real_x(x), self.real_y(y)
        self.top.shapes(self.label_index[layer]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def real_x(self, x):
        return 2 * AXIS - x if self.mirror else x

    def real_y(self, y):
        return 2 * self.flip[0] + self.flip[1] - y if self.flip else y


def via1(canvas, x, y):
    canvas.square("via1", x, y, 0.15)
    canvas.box("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    canvas.box("met2", x - 0.14, y - 0.16, x + 0.14, y + 0.16)


def via2(canvas, x, y):
    canvas.square("via2", x, y, 0.2)
    canvas.box("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    canvas.box("met3", x - 0.17, y - 0.17, x + 0.17, y + 0.17)


def via3(canvas, x, y):
    canvas.square("via3", x, y, 0.2)
    canvas.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    canvas.box("met4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def contact_column(canvas, x, y0, y1):
    """Licons up a diffusion strip, centred between y0 and y1."""
    count = max(1, int((y1 - y0 - 0.12 - 0.17) / 0.36) + 1)
    span = 0.17 + (count - 1) * 0.36
    start = y0 + (y1 - y0 - span) / 2 + 0.085
    for index in range(count):
        canvas.square("licon", x, start + index * 0.36, 0.17)
    return start - 0.085, start + span - 0.085, count, start


# MOSFET
def mosfet(canvas, kind, left, row_y, finger_width, length, fingers, drain, gate, source, row):
    """One device with its fingers side by side, its pins added to the row."""
    supply = "VSS" if kind == "n" else "VDD"
    y_d = row_y + 1.05
    y_t = y_d + finger_width
    diff_left = left + 0.75
    step = length + 0.28
    strips = [diff_left + 0.145 + index * step for index in range(fingers + 1)]
    diff_right = strips[-1] + 0.145
    canvas.box("diff", diff_left, y_d, diff_right, y_t)
    canvas.box("nsdm" if kind == "n" else "psdm", diff_left - 0.125, y_d - 0.125, diff_right + 0.125, y_t + 0.125)

    # gates
    gate_x = diff_left - 0.35
    bar_y0 = y_t + 0.13
    gate_y = bar_y0 + 0.165
    for index in range(fingers):
        finger_left = diff_left + 0.285 + index * step
        canvas.box("poly", finger_left, y_d - 0.13, finger_left + length, bar_y0 + 0.33)
    canvas.box("poly", gate_x - 0.165, bar_y0, diff_left + 0.285 + (fingers - 1) * step + length, bar_y0 + 0.33)
    canvas.square("licon", gate_x, gate_y, 0.17)
    canvas.square("npc", gate_x, gate_y, 0.37)
    canvas.box("li", gate_x - 0.165, gate_y - 0.085, gate_x + 0.165, gate_y + 0.085)
    canvas.square("mcon", gate_x, gate_y, 0.17)
    canvas.box("met1", gate_x - 0.16, gate_y - 0.13, gate_x + 0.16, gate_y + 0.13)

    # source and drain strips
    drains = []
    for index, x in enumerate(strips):
        low, high, count, start = contact_column(canvas, x, y_d, y_t)
        if index % 2 == 0:
            canvas.box("li", x - 0.085, row_y + 0.65, x + 0.085, high + 0.08)
            if source == supply:
                canvas.box("li", x - 0.085, row_y + 0.2, x + 0.085, row_y + 0.82)
        else:
            canvas.box("li", x - 0.085, low - 0.08, x + 0.085, high + 0.08)
            for index_m in range(count):
                canvas.square("mcon", x, start + index_m * 0.36, 0.17)
            canvas.box("met1", x - 0.115, low - 0.06, x + 0.115, y_t + 0.84)
            drains.append(x)
    canvas.box("li", strips[0] - 0.085, row_y + 0.65, strips[-1 if fingers % 2 == 0 else -2] + 0.085, row_y + 0.82)
    bar_left = min(drains[0] - 0.115, drains[-1] - 0.16)
    bar_right = max(drains[-1] + 0.115, drains[0] + 0.16)
    canvas.box("met1", bar_left, y_t + 0.55, bar_right, y_t + 0.84)

    pins = [(drain, drains[-1], y_t + 0.695)]
    if gate == supply:
        canvas.box("met1", gate_x - 0.07, row_y + 0.2, gate_x + 0.07, gate_y)
    else:
        pins.append((gate, gate_x, gate_y))
    if source != supply:
        pin_x = strips[0]
        canvas.square("mcon", pin_x, row_y + 0.735, 0.17)
        canvas.box("met1", pin_x - 0.16, row_y + 0.605, pin_x + 0.16, row_y + 0.865)
        pins.append((source, pin_x, row_y + 0.735))
    for net, x, y in pins:
        via1(canvas, x, y)
        row.pins.append((net, canvas.real_x(x), canvas.real_y(y)))


def device_extent(length, fingers):
    return 0.75 + 0.29 + fingers * (length + 0.28)


class Row:
    def __init__(self, name, kind, y):
        self.name = name
        self.kind = kind
        self.y = y
        self.pins = []


def split(model, params, name=None):
    width = float(params["w"])
    length = float(params["l"])
    fingers = int(params.get("nf", 1))
    finger_width = width / fingers
    widest = FINGER_WIDE if name in WIDE else FINGER_MAX
    if finger_width > widest:
        extra = math.ceil(finger_width / widest)
        fingers *= extra
        finger_width /= extra
    return snap(finger_width), length, fingers


# WIRING
def channel_order(below, above):
    """Nets of the row below alone, then shared nets, then those of the row above alone."""
    nets_below = [net for net, x, y in below]
    nets_above = [net for net, x, y in above]
    order = []
    for group in ([net for net in nets_below if net not in nets_above],
                  [net for net in nets_below if net in nets_above],
                  [net for net in nets_above if net not in nets_below]):
        group = list(dict.fromkeys(group))
        # Twin nets nest about the group's middle, so each side couples to its image's neighbours alike.
        lefts = [net for net in group if rbl_side(net) and twin_net(net) in group]
        rights = [twin_net(net) for net in lefts][::-1]
        plain = [net for net in group if net not in lefts and net not in rights]
        order += plain + ([None] if plain and lefts else []) + lefts + rights
    return order


def settle(order, below, above):
    """Reorder tracks so a riser from below ends under any riser from above beside it."""
    order = list(order)
    for attempt in range(100):
        clash = [(net, other) for net, x, y in below for other, other_x, other_y in above
                 if abs(other_x - x) < 0.45 and other != net and order.index(net) > order.index(other)]
        if not clash:
            return order
        net, other = clash[0]
        order.remove(net)
        order.insert(order.index(other), net)
    return None


def track_extent(span):
    """The met3 that finish() draws for a track over these pins, with a via3 pad at either end."""
    low, high = span
    middle = (low + high) / 2
    return min(low - 0.2, middle - 0.4), max(high + 0.2, middle + 0.4)


def apart(span, other):
    left, right = sorted((track_extent(span), track_extent(other)))
    return left[1] + 0.35 < right[0]


def track_rows(order, below, above, local, known):
    """Each net's track row, lowest first. Nets with known ends share a row where their spans leave room."""
    spans = {}
    for net, x, y in list(below) + list(above):
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net, x in known.items():
        if net in spans:
            spans[net] = (min(spans[net][0], x), max(spans[net][1], x))
    shared = set(local) | set(known)
    under = {net: set() for net in order if net}
    for net, x, y in below:
        for other, other_x, other_y in above:
            if abs(other_x - x) < 0.45 and other != net and other in under:
                under[other].add(net)
    rows = {}
    members = []
    for net in order:
        if net is None:
            continue
        low, high = spans[net]
        row = max([rows[other] + 1 for other in under[net] if other in rows], default=0)
        while True:
            if row == len(members):
                members.append([])
            clear = net in shared and all(
                other in shared and apart(spans[net], spans[other]) for other in members[row])
            if not members[row] or clear:
                break
            row += 1
        rows[net] = row
        members[row].append(net)
    return rows, len(members)


def direct_nets(below, above, local):
    """Local nets whose pins all face each other across the channel, joined by a straight met2 riser."""
    found = {}
    pins = list(below) + list(above)
    for net in local:
        xs = [x for other, x, y in pins if other == net]
        if not xs or net in PORTS:
            continue
        if max(xs) - min(xs) > 0.01:
            continue
        if not any(other == net for other, x, y in below) or not any(other == net for other, x, y in above):
            continue
        if any(other != net and abs(x - xs[0]) < 0.45 for other, x, y in pins):
            continue
        found[net] = xs[0]
    return found


class Wiring:
    def __init__(self, canvas, known):
        self.canvas = canvas
        self.known = known  # net -> spine x, for the nets whose spines are placed before the channels
        self.tracks = {}  # (channel, net) -> (y, xs)
        self.channel_top = {}

    def channel(self, name, y0, below=(), above=(), lanes=(), local=()):
        """Tracks between two rows, with risers from the pins below and above."""
        canvas = self.canvas
        canvas.mirror = False
        canvas.flip = None
        order = settle(channel_order(below, list(above) + list(lanes)), below, above)
        if order is None:
            raise SystemExit("risers cross in channel " + name)
        direct = direct_nets(below, above, local)
        order = [net for net in order if net not in direct]
        rows, count = track_rows(order, below, list(above) + list(lanes), local, self.known)
        for net, index in rows.items():
            track_y = y0 + 0.35 + index * TRACK
            self.tracks[(name, net)] = [track_y, []]
        for net, x in direct.items():
            ys = [y for other, pin_x, y in list(below) + list(above) if other == net]
            canvas.box("met2", x - 0.07, min(ys), x + 0.07, max(ys))
        for net, x, y in list(below) + list(above):
            if net in direct:
                continue
            track_y = self.tracks[(name, net)][0]
            low, high = (y - 0.16, track_y + 0.185) if y < track_y else (track_y - 0.185, y + 0.16)
            # A short riser takes the pads' width, so no notch is left between the two pads.
            half = 0.14 if high - low < 0.84 else 0.07
            canvas.box("met2", x - half, low, x + half, high)
            via2(canvas, x, track_y)
            self.tracks[(name, net)][1].append(x)
        for net, x, y in lanes:
            track_y = self.tracks[(name, net)][0]
            canvas.box("met2", x - 0.15, track_y - 0.185, x + 0.15, y)
            via2(canvas, x, track_y)
            self.tracks[(name, net)][1].append(x)
        self.channel_top[name] = y0 + 0.35 + count * TRACK
        return self.channel_top[name]

    def finish(self, spines, labels):
        canvas = self.canvas
        canvas.mirror = False
        for (name, net), (track_y, xs) in self.tracks.items():
            if net in spines:
                xs.append(spines[net])
                via3(canvas, spines[net], track_y)
            middle = (min(xs) + max(xs)) / 2
            left = min(min(xs) - 0.17, middle - 0.4)
            right = max(max(xs) + 0.17, middle + 0.4)
            canvas.box("met3", left, track_y - 0.17, right, track_y + 0.17)
            if net in labels:
                canvas.label("met3", net, min(xs), track_y)
                labels.discard(net)


# MIM
def mim(canvas, x, y, size, contacts=1):
    """One cap_mim_m3_1 with its corner at (x, y): capm on a met3 plate, via3 to met4."""
    canvas.box("capm", x, y, x + size, y + size)
    canvas.box("met3", x - 0.14, y - 0.14, x + size + 0.14, y + size + 0.14)
    if contacts == 1:
        canvas.square("via3", x + size / 2, y + size / 2, 0.2)
        canvas.square("met4", x + size / 2, y + size / 2, 0.33)
    else:
        pitch = snap((size - 1.0) / (contacts - 1))
        for row in range(contacts):
            for column in range(contacts):
                canvas.square("via3", x + 0.5 + column * pitch, y + 0.5 + row * pitch, 0.2)
        canvas.box("met4", x + 0.3, y + 0.3, x + 0.7 + (contacts - 1) * pitch, y + 0.7 + (contacts - 1) * pitch)


# TRIM FIELD
# A group is two series units on one column, mirrored about their M plates in the middle.
# A unit climbs from XCA on X: each MIM's bottom plate reaches past its capm to a via3 whose met4
# is the next MIM's top plate, and its last MIM sits on M. Unrelated met3 keeps 1.34 um from any
# capm, which sets the column pitch and the step from one MIM to the next.
def unit_chain(subckts):
    """MIMs in series in one trim unit."""
    items = subckts["sense_trim_1"]["items"]
    return sum(1 for name, nodes, model, params in items if model.startswith("sky130_fd_pr__cap_mim"))


def trim_enables(subckts):
    """The gate net of each trim bank instance."""
    items = subckts["sense_slice"]["items"]
    return {name: nodes[1] for name, nodes, model, params in items if model.startswith("sense_trim")}


SUBCKTS = read_netlist(NETLIST)
CHAIN = unit_chain(SUBCKTS)
ENABLES = trim_enables(SUBCKTS)
MIM_STEP = 2.76
UNIT_HEIGHT = (CHAIN - 1) * MIM_STEP + 1.0
COLUMN_PITCH = 2.5
COLUMN_LEFT = 1.0

# DEVICE STRIP
# In the bottom row a strip across the slice parts each group's lower and upper unit, and holds the
# group's XS and XO fingers on shared gates under its own M band. Levels are from the top edge of
# the lower units' capm.
STRIP = 3.5
VSS_TAP = (0.13, 0.54)
N_DIFF = (0.81, 1.23)
GATE_BAR = (1.36, 1.69)
GATE_Y = 1.525  # EN in met1
MID = 1.75  # M bridges in met3, via stacks to the spines, 1.58 um from the capm on either side
P_DIFF = (1.77, 2.19)
NR_Y = 2.53  # NR in met1
VDD_TAP = (2.83, 3.24)
NWELL = (1.57, 3.42)
FINGER_STEP = 0.43

STRIP_GROUP_HEIGHT = 2 * UNIT_HEIGHT + STRIP
GROUP_HEIGHT = 2 * UNIT_HEIGHT + 0.84
GROUP_MIDDLE = GROUP_HEIGHT / 2
ROW_GAP_FIELD = 1.48

# Rows from the bottom up, columns from the slice's edge to the device column. The bottom row holds
# the three small bits, each group with its own switches in the row's strip. Every other row holds
# one bit, whose switches stand in one cell in the device column between the inner column and the
# axis, so a row's M net is its plates, the met3 between them and a few um to the cell.
FIELD = [
    [2, 2, 1, 0],
    [3, 3, 3, 3],
    [4, 4, 4, 4],
    [4, 4, 4, 4],
    [5, 5, 5, 5],
    [5, 5, 5, 5],
    [5, 5, 5, 5],
    [5, 5, 5, 5],
]

# Vertical met2 lines of the left bank. An EN line rises from the lanes to the bit's top row and
# lands on its gate contacts. In the device column each line keeps to one source or drain strip of
# the cells, so it passes the other rows' cells. NR keeps to the column's outer edge and the M links
# of bits 4 and 5 to its inner edge, with the EN lines between them. NR beside the M links, or
# beside the EN line of bit 5, took 1.2 to 2 mV of span.
DEVICE_LEFT = 9.75  # the cells' diffusion, clear of the inner column's capm with the nwell
EN_X = {0: 8.075, 1: 5.575, 2: 3.075}
CELL_GATE = {3: 6, 4: 2, 5: 4}  # the source strip under each bit's gate contact
M_VIA = 1  # next to the inner column, so the met3 from its band stays short
M_LINK = 7
NR_STRIP = 0
CELL_PITCH = 3.3
CELL_FINGERS = 2 * len(FIELD[1])  # two a group in every single-bit row
X_SPINE = 7.75
RESET_LEFT = 12.4


def cell_strips(fingers):
    return [DEVICE_LEFT + 0.145 + index * FINGER_STEP for index in range(fingers + 1)]


def series_unit(canvas, x, base, height, upper):
    """The unit's MIMs from XCA up, each bottom plate joined by a via3 to the next top plate."""
    def at(offset):
        return base + height - offset if upper else base + offset

    def band(layer, x0, low, high, x1):
        canvas.box(layer, x0, min(at(low), at(high)), x1, max(at(low), at(high)))

    for index in range(CHAIN):
        low = index * MIM_STEP
        mim(canvas, x, min(at(low), at(low + 1.0)), 1.0)
        if index == CHAIN - 1:
            break
        band("met3", x - 0.14, low + 0.5, low + 1.42, x + 1.14)
        canvas.square("via3", x + 0.5, at(low + 1.26), 0.2)
        band("met4", x + 0.335, low + 1.095, low + MIM_STEP + 0.665, x + 0.665)


def group(canvas, x, base, height, units):
    series_unit(canvas, x, base, height, False)
    plate = UNIT_HEIGHT - 1.14
    if units == 2:
        series_unit(canvas, x, base, height, True)
        canvas.box("met3", x - 0.14, base + plate, x + 1.14, base + height - plate)
    else:
        canvas.box("met3", x - 0.14, base + plate, x + 1.14, base + UNIT_HEIGHT + MID + 0.17)


def switches(canvas, x, strip, units):
    """The group's XS fingers under its XO fingers on shared gates, drains on M in the middle.
    Returns the gate contact's x and the XO sources' x."""
    centre = x + 0.5
    strips = [centre - FINGER_STEP, centre, centre + FINGER_STEP][:units + 1]
    diff_left = strips[0] - 0.145
    diff_right = strips[-1] + 0.145
    gate_x = diff_left - 0.35
    for low, high in (N_DIFF, P_DIFF):
        canvas.box("diff", diff_left, strip + low, diff_right, strip + high)

    # gates
    for left, right in zip(strips, strips[1:]):
        middle = (left + right) / 2
        canvas.box("poly", middle - 0.075, strip + N_DIFF[0] - 0.13, middle + 0.075, strip + P_DIFF[1] + 0.13)
    canvas.box("poly", gate_x - 0.165, strip + GATE_BAR[0], (strips[-2] + strips[-1]) / 2 + 0.075, strip + GATE_BAR[1])
    gate_pad(canvas, gate_x, strip + GATE_Y, True)
    canvas.box("met1", gate_x - 0.16, strip + GATE_Y - 0.13, gate_x + 0.16, strip + GATE_Y + 0.13)

    # sources and the M drain
    sources = []
    for x_strip in strips:
        ends = {}
        for name, (low, high) in (("n", N_DIFF), ("p", P_DIFF)):
            bottom, top, count, start = contact_column(canvas, x_strip, strip + low, strip + high)
            ends[name] = (bottom - 0.08, top + 0.08, start)
        if x_strip == centre:
            canvas.box("li", x_strip - 0.085, ends["n"][0], x_strip + 0.085, ends["p"][1])
            canvas.square("mcon", x_strip, ends["n"][2], 0.17)
            via1(canvas, x_strip, ends["n"][2])
            via2(canvas, x_strip, ends["n"][2])
        else:
            canvas.box("li", x_strip - 0.085, strip + VSS_TAP[0] + 0.04, x_strip + 0.085, ends["n"][1])
            canvas.box("li", x_strip - 0.085, ends["p"][0], x_strip + 0.085, ends["p"][1])
            sources.append(x_strip)
    return gate_x, sources


def rails(canvas, bottom, left, right, vss, vdd, nwell):
    """Tap and li rails from left to right with their implants and the nwell. Yields each rail's net
    and the mcon and via1 that start its way to the crossing spine."""
    canvas.mirror = False
    for (low, high), kind, implant in ((vss, "VSS", "psdm"), (vdd, "VDD", "nsdm")):
        canvas.box("tap", left, bottom + low, right, bottom + high)
        canvas.box(implant, left - 0.125, bottom + low - 0.125, right + 0.125, bottom + high + 0.125)
        canvas.box("li", left, bottom + low + 0.04, right, bottom + high - 0.04)
        x = left + 0.15
        while x < right - 0.1:
            canvas.square("licon", x, bottom + (low + high) / 2, 0.17)
            x += 0.5
        rail_x = CROSSING[kind]
        rail_y = bottom + (low + high) / 2
        canvas.square("mcon", rail_x, rail_y, 0.17)
        via1(canvas, rail_x, rail_y)
        yield kind, rail_x, rail_y
    canvas.box("nwell", nwell[0], bottom + nwell[1], nwell[2], bottom + nwell[3])


def draw_strip(canvas, strip):
    """Rails, wells and implants of the bottom row's strip across the slice."""
    for kind, rail_x, rail_y in rails(canvas, strip, 0.2, WIDTH - 0.2, VSS_TAP, VDD_TAP, (0.0, NWELL[0], WIDTH, NWELL[1])):
        # Rails are tap and li only. The via stack stands at MID, where its met3 clears the capm.
        canvas.box("met2", rail_x - 0.07, min(rail_y, strip + MID), rail_x + 0.07, max(rail_y, strip + MID))
        via2(canvas, rail_x, strip + MID)
        via3(canvas, rail_x, strip + MID)
        canvas.box("met3", rail_x - 0.2, strip + MID - 0.31, rail_x + 0.2, strip + MID + 0.31)
    canvas.box("nsdm", 0.075, strip + VSS_TAP[1] + 0.125, WIDTH - 0.075, strip + N_DIFF[1] + 0.125)
    canvas.box("psdm", 0.075, strip + P_DIFF[0] - 0.125, WIDTH - 0.075, strip + VDD_TAP[0] - 0.125)


def draw_reset(canvas, strip):
    """XNRR and its image XNRT, two fingers each, gates joined across the axis to the SAE spine."""
    params = flatten(SUBCKTS, "sense_slice")["XNRR"][2]
    fingers = 2
    finger_width = snap(float(params["w"]) / fingers)
    high = P_DIFF[0] + finger_width
    for mirror in (False, True):
        canvas.mirror = mirror
        strips = [RESET_LEFT + 0.145 + index * FINGER_STEP for index in range(fingers + 1)]
        canvas.box("diff", RESET_LEFT, strip + P_DIFF[0], strips[-1] + 0.145, strip + high)
        for left, right in zip(strips, strips[1:]):
            middle = (left + right) / 2
            canvas.box("poly", middle - 0.075, strip + GATE_BAR[0], middle + 0.075, strip + high + 0.13)
        canvas.box("poly", (strips[0] + strips[1]) / 2 - 0.075, strip + GATE_BAR[0], AXIS, strip + GATE_BAR[1])
        for index, x_strip in enumerate(strips):
            bottom, top, count, start = contact_column(canvas, x_strip, strip + P_DIFF[0], strip + high)
            if index % 2:
                canvas.box("li", x_strip - 0.085, bottom - 0.08, x_strip + 0.085, strip + VDD_TAP[0] + 0.1)
            else:
                canvas.box("li", x_strip - 0.085, bottom - 0.08, x_strip + 0.085, top + 0.08)
    canvas.mirror = False
    gate_pad(canvas, AXIS, strip + GATE_Y, True)
    via1(canvas, AXIS, strip + GATE_Y)
    via2(canvas, AXIS, strip + GATE_Y)
    via3(canvas, AXIS, strip + GATE_Y)
    canvas.box("met3", AXIS - 0.2, strip + GATE_Y - 0.31, AXIS + 0.2, strip + GATE_Y + 0.31)
    return strips[0], strips[-1]


# DEVICE CELL
# One bit's XS fingers under its XO fingers in the device column, M on the odd strips, VSS and NR
# on the even ones. Each strip's n and p contacts are joined in li only where they carry M, and the
# gate contact stands on the poly bar between the diffusions. Levels are from the cell's bottom.
CELL_VSS = (0.13, 0.54)
CELL_N = (0.81, 1.23)
CELL_BAR = (1.365, 1.695)
CELL_GATE_Y = 1.53
CELL_P = (1.86, 2.28)  # 0.235 um from the gate contact
CELL_VDD = (2.55, 2.96)
CELL_NWELL = (1.57, 3.14)


def device_cell(canvas, bottom, fingers, gate_strip, bridged):
    """Returns the height of its M bar, its NR bar and its gate contact."""
    strips = cell_strips(fingers)
    left = strips[0] - 0.145
    right = strips[-1] + 0.145
    for low, high in (CELL_N, CELL_P):
        canvas.box("diff", left, bottom + low, right, bottom + high)
    canvas.box("nsdm", left - 0.125, bottom + CELL_VSS[1] + 0.125, right + 0.125, bottom + CELL_N[1] + 0.125)
    canvas.box("psdm", left - 0.125, bottom + CELL_P[0] - 0.125, right + 0.125, bottom + CELL_VDD[0] - 0.125)

    # gates
    middles = [(one + other) / 2 for one, other in zip(strips, strips[1:])]
    for middle in middles:
        canvas.box("poly", middle - 0.075, bottom + CELL_N[0] - 0.13, middle + 0.075, bottom + CELL_P[1] + 0.13)
    gate_x = strips[gate_strip]
    canvas.box("poly", min(middles[0] - 0.075, gate_x - 0.165), bottom + CELL_BAR[0],
               max(middles[-1] + 0.075, gate_x + 0.165), bottom + CELL_BAR[1])
    gate_y = bottom + CELL_GATE_Y
    canvas.square("licon", gate_x, gate_y, 0.17)
    canvas.square("npc", gate_x, gate_y, 0.37)
    canvas.box("li", gate_x - 0.165, gate_y - 0.085, gate_x + 0.165, gate_y + 0.085)
    canvas.square("mcon", gate_x, gate_y, 0.17)
    via1(canvas, gate_x, gate_y)

    # strips
    m_y = nr_y = None
    for index, x_strip in enumerate(strips):
        ends = {}
        for name, (low, high) in (("n", CELL_N), ("p", CELL_P)):
            first, last, count, start = contact_column(canvas, x_strip, bottom + low, bottom + high)
            ends[name] = (first - 0.08, last + 0.08, start)
        if index % 2:
            canvas.box("li", x_strip - 0.085, ends["n"][0], x_strip + 0.085, ends["p"][1])
            canvas.square("mcon", x_strip, ends["n"][2], 0.17)
            m_y = ends["n"][2]
        else:
            canvas.box("li", x_strip - 0.085, bottom + CELL_VSS[0] + 0.04, x_strip + 0.085, ends["n"][1])
            canvas.box("li", x_strip - 0.085, ends["p"][0], x_strip + 0.085, ends["p"][1])
            canvas.square("mcon", x_strip, ends["p"][2], 0.17)
            nr_y = ends["p"][2]
    canvas.box("met1", strips[1] - 0.16, m_y - 0.13, strips[-2] + 0.16, m_y + 0.13)
    canvas.box("met1", strips[0] - 0.16, nr_y - 0.13, strips[-1] + 0.16, nr_y + 0.13)
    if bridged:
        via1(canvas, strips[M_VIA], m_y)
        via2(canvas, strips[M_VIA], m_y)
    via1(canvas, strips[M_LINK], m_y)
    via1(canvas, strips[NR_STRIP], nr_y)
    return m_y, nr_y, gate_y


def cell_rails(canvas, bottom, fingers):
    """The cells' rails across the axis, and their via stacks to the crossing spines."""
    left = cell_strips(fingers)[0] - 0.145
    nwell = (left - 0.18, CELL_NWELL[0], WIDTH - left + 0.18, CELL_NWELL[1])
    for kind, rail_x, rail_y in rails(canvas, bottom, left, WIDTH - left, CELL_VSS, CELL_VDD, nwell):
        via2(canvas, rail_x, rail_y)
        via3(canvas, rail_x, rail_y)
        canvas.box("met3", rail_x - 0.31, rail_y - 0.2, rail_x + 0.31, rail_y + 0.2)


def draw_field(canvas, field_y):
    """Both banks with their switches, mirrored about the axis. Returns the EN lanes, the SAE contact's
    height and the pads' row."""
    lanes = []
    heights = [STRIP_GROUP_HEIGHT] + [GROUP_HEIGHT] * (len(FIELD) - 1)
    bases = [field_y]
    for height in heights[:-1]:
        bases.append(bases[-1] + height + ROW_GAP_FIELD)
    strip = field_y + UNIT_HEIGHT
    draw_strip(canvas, strip)
    reset_sources = draw_reset(canvas, strip)
    # A bit's cells stack up from its lowest row, the first cell's M bar at that row's middle, in line
    # with the groups' met3. The bit's other rows reach the stack over its M link, so NR and the EN
    # lines stop at the stacks.
    cells = {}
    for bit in sorted(set(bit for bits in FIELD[1:] for bit in bits)):
        found = [row for row in range(1, len(FIELD)) if FIELD[row][0] == bit]
        first = bases[found[0]] + GROUP_MIDDLE - sum(CELL_N) / 2
        cells[found[0]] = [first + index * CELL_PITCH for index in range(len(found))]
    for bottoms in cells.values():
        for bottom in bottoms:
            cell_rails(canvas, bottom, CELL_FINGERS)

    for mirror, side in ((False, "XBR"), (True, "XBT")):
        canvas.mirror = mirror
        groups = {bit: 0 for bit in BITS}
        stripes = {}
        ends = {}  # bit -> (M via, NR via, gate) heights per row

        # bottom row, switches in the strip
        bits = FIELD[0]
        gates = {}
        sources = []
        for column, bit in enumerate(bits):
            x = COLUMN_LEFT + column * COLUMN_PITCH
            units = 1 if bit == 0 else 2
            group(canvas, x, field_y, STRIP_GROUP_HEIGHT, units)
            gate_x, found = switches(canvas, x, strip, units)
            gates.setdefault(bit, []).append(gate_x)
            sources += found
            groups[bit] += units
            for level in [0.5, STRIP_GROUP_HEIGHT - 0.5][:units]:
                stripes.setdefault(field_y + level, []).append(x + 0.5)
            if column + 1 < len(bits) and bits[column + 1] == bit:
                canvas.box("met3", x + 1.14, strip + MID - 0.17, x + COLUMN_PITCH - 0.14, strip + MID + 0.17)
        for bit, xs in gates.items():
            reach = xs + [EN_X[bit]]
            canvas.box("met1", min(reach) - 0.16, strip + GATE_Y - 0.13, max(reach) + 0.16, strip + GATE_Y + 0.13)
            via1(canvas, EN_X[bit], strip + GATE_Y)
        nr_left = min(sources)
        canvas.box("met1", nr_left - 0.16, strip + NR_Y - 0.13, reset_sources[1] + 0.16, strip + NR_Y + 0.13)
        for x in sources + list(reset_sources):
            canvas.box("li", x - 0.085, strip + P_DIFF[0] + 0.2, x + 0.085, strip + NR_Y + 0.165)
            canvas.square("mcon", x, strip + NR_Y, 0.17)
        nr_ys = [strip + NR_Y]

        # rows of one bit, switches in the device column
        for row in range(1, len(FIELD)):
            base = bases[row]
            bit = FIELD[row][0]
            assert set(FIELD[row]) == {bit}, FIELD[row]
            for column in range(len(FIELD[row])):
                x = COLUMN_LEFT + column * COLUMN_PITCH
                group(canvas, x, base, GROUP_HEIGHT, 2)
                groups[bit] += 2
                for level in (0.5, GROUP_HEIGHT - 0.5):
                    stripes.setdefault(base + level, []).append(x + 0.5)
                if column + 1 < len(FIELD[row]):
                    plate = UNIT_HEIGHT - 1.14
                    if x + 1.0 < X_SPINE < x + COLUMN_PITCH:
                        # Under the X spine the run is joined in met2, as a met3 bridge there adds 0.5 fF of M to X.
                        y = base + GROUP_MIDDLE
                        via2(canvas, x + 0.97, y)
                        via2(canvas, x + COLUMN_PITCH + 0.03, y)
                        canvas.box("met2", x + 0.83, y - 0.185, x + COLUMN_PITCH + 0.17, y + 0.185)
                    else:
                        canvas.box("met3", x + 1.14, base + plate, x + COLUMN_PITCH - 0.14, base + GROUP_HEIGHT - plate)
            last = COLUMN_LEFT + (len(FIELD[row]) - 1) * COLUMN_PITCH
            middle = base + GROUP_MIDDLE
            if row in cells:
                for index, bottom in enumerate(cells[row]):
                    m_y, nr_y, gate_y = device_cell(canvas, bottom, CELL_FINGERS, CELL_GATE[bit], not index)
                    ends.setdefault(bit, []).append((m_y, nr_y, gate_y))
                    nr_ys.append(nr_y)
                reach = cell_strips(CELL_FINGERS)[M_VIA]
            else:
                reach = cell_strips(CELL_FINGERS)[M_LINK]
                via2(canvas, reach, middle)
                ends.setdefault(bit, []).append((middle, None, None))
            canvas.box("met3", last + 1.14, middle - 0.17, reach + 0.2, middle + 0.17)
        assert all(groups[bit] == 2 ** bit for bit in BITS), groups

        # vertical lines
        for bit in BITS:
            if bit in EN_X:
                x = EN_X[bit]
                top = strip + GATE_Y
            else:
                x = cell_strips(CELL_FINGERS)[CELL_GATE[bit]]
                top = max(gate for m_y, nr_y, gate in ends[bit] if gate)
                m_ys = [m_y for m_y, nr_y, gate in ends[bit]]
                link_x = cell_strips(CELL_FINGERS)[M_LINK]
                canvas.box("met2", link_x - 0.07, min(m_ys), link_x + 0.07, max(m_ys))
            canvas.box("met2", x - 0.07, field_y - 0.6, x + 0.07, top)
            lanes.append((ENABLES["%s%d" % (side, bit)], canvas.real_x(x), field_y - 0.6))
        nr_x = cell_strips(CELL_FINGERS)[NR_STRIP]
        via1(canvas, nr_x, strip + NR_Y)
        canvas.box("met2", nr_x - 0.07, nr_ys[0], nr_x + 0.07, nr_ys[-1])

        # X stripes to the spine
        for level, centres in stripes.items():
            left = min(centres + [X_SPINE])
            right = max(centres + [X_SPINE])
            canvas.box("met4", left - 0.165, level - 0.165, right + 0.165, level + 0.165)
        canvas.box("met4", X_SPINE - 0.15, min(stripes) - 0.165, X_SPINE + 0.15, max(stripes) + 0.165)
    canvas.mirror = False
    return lanes, strip + GATE_Y, bases[-1] + heights[-1] + ROW_GAP_FIELD


# PLACEMENT
# The inputs are their own images, so each input's fingers mirror about the axis (T R | R T) and RBL
# and TH couple alike to TAIL; T R | T R left them 0.9 fF apart and the trip 12 mV off centre at ff_hot.
TWINS = {"XPCH": "XTHS", "XCAL": "XTHD", "XRXR": "XRXT", "XPR": "XPT", "XROUTR": "XROUTT",
         "XNRR": "XNRT", "XNR": "XNT", "XOUTRN": "XOUTTN", "XOUTRP": "XOUTTP", "XINR": "XINR", "XINT": "XINT",
         "XTAIL": "XTAIL", "XRTAIL": "XRTAIL"}
BITS = range(6)

DUMMY = "dummy poly"  # a field poly stripe beside the input pair, as tall as the named device's fingers
SPLIT = "split"
GAP = "gap"  # an empty place, so that a device lines up with its partner in the row across the channel

# Each band is a row, a shared channel and a row drawn upside down, whose pins face the channel.
# Entries are a device, or a device with the fingers drawn on each side and, for a split tail, their width.
# The drivers stand below the field, the switches in the field itself.
BELOW = [
    (("drivers_n", "n", False, ["XD0N1", "XD0N2", "XD1N1", "XD1N2", "XD2N1", "XD2N2", "XD3N1", "XD3N2",
                                "XD4N1", "XD4N2", "XD5N1", "XD5N2"]),
     ("drivers_p", "p", False, ["XD0P1", "XD0P2", "XD1P1", "XD1P2", "XD2P1", "XD2P2", "XD3P1", "XD3P2",
                                "XD4P1", "XD4P2", "XD5P1", "XD5P2"])),
]

ABOVE = [
    (("pair", "n", True, [SPLIT, ("XTAIL", 1), (DUMMY, "XINT"), ("XINT", 1), ("XINR", 1)]),
     ("reset", "p", True, ["XPCH", "XCAL", SPLIT, ("XRTAIL", 1, 0.75), "XRXR", (GAP, 0.45)])),
]

PORTS = ["RBL", "VREF", "PCHB", "CALB", "THB", "SAE", "T0", "T1", "T2", "T3", "T4", "T5", "Q"]

# Nets on both sides of the field cross it in the gap between the banks.
CROSSING = {"VDD": AXIS - SPINE, "SAE": AXIS, "VSS": AXIS + SPINE}
FIXED = ["RBL", "TH", "XR", "XT"]
SPINES = dict(CROSSING, RBL=1.0, TH=WIDTH - 1.0, XR=X_SPINE, XT=WIDTH - X_SPINE)


NET_TWINS = [("XBR", "XBT"), ("OUTRB", "OUTTB"), ("OUTR", "OUTT"), ("NRR", "NRT"), ("XR", "XT"), ("RBL", "TH")]
NET_TWINS += [("T%dD" % bit, "T%dB" % bit) for bit in BITS]


def twin_net(net):
    """The net's image on the other side of the latch, or None."""
    for left, right in NET_TWINS:
        if net.startswith(left):
            return right + net[len(left):]
        if net.startswith(right):
            return left + net[len(right):]
    return None


def rbl_side(net):
    return any(net.startswith(left) for left, right in NET_TWINS)


def twin(name):
    if name.startswith("XBR"):
        return "XBT" + name[3:]
    return TWINS[name]


def entry_parts(entry):
    if not isinstance(entry, tuple):
        return entry, None, None
    return (entry + (None, None))[:3]


def entry_width(devices, entry):
    name, fingers_drawn, width_drawn = entry_parts(entry)
    if name == DUMMY:
        return 0.5 + DEVICE_GAP
    if name == GAP:
        return fingers_drawn
    finger_width, length, fingers = split(*devices[name][::2], name)
    return device_extent(length, fingers_drawn or fingers) + DEVICE_GAP


def segments(names):
    """The row's entries cut at each SPLIT: from the left edge, to the axis (or centred), from the right edge."""
    parts = [[]]
    for entry in names:
        if entry == SPLIT:
            parts.append([])
        else:
            parts[-1].append(entry)
    return parts + [[]] * (3 - len(parts))


def place_row(canvas, devices, row, names, mirrored):
    canvas.mirror = False
    kind = row.kind
    tallest = 0.0
    outer, inner, right = segments(names)
    widths = [sum(entry_width(devices, entry) for entry in part) for part in (outer, inner, right)]
    if mirrored:
        starts = [RESERVE, AXIS - INNER + DEVICE_GAP - widths[1], AXIS]
        ends = [RESERVE + widths[0], AXIS - INNER + DEVICE_GAP, AXIS]
        assert not right
    else:
        starts = [RESERVE, AXIS - widths[1] / 2, WIDTH - RESERVE + DEVICE_GAP - widths[2]]
        ends = [start + width for start, width in zip(starts, widths)]
    used = [(start, end) for start, end, width in zip(starts, ends, widths) if width]
    assert all(left[1] <= right_part[0] for left, right_part in zip(used, used[1:])), row.name
    assert used[-1][1] - DEVICE_GAP <= (AXIS - INNER if mirrored else WIDTH - RESERVE), row.name
    for x, part in zip(starts, (outer, inner, right)):
        for entry in part:
            name, fingers_drawn, width_drawn = entry_parts(entry)
            if name == GAP:
                x += entry_width(devices, entry)
                continue
            if name == DUMMY:
                height = split(*devices[fingers_drawn][::2], fingers_drawn)[0]
                for mirror in ([False, True] if mirrored else [False]):
                    canvas.mirror = mirror
                    canvas.box("poly", x + 0.05, row.y + 0.92, x + 0.2, row.y + 1.18 + height)
                canvas.mirror = False
                x += entry_width(devices, entry)
                continue
            model, nodes, params = devices[name]
            finger_width, length, fingers = split(model, params, name)
            if fingers_drawn:
                fingers = fingers_drawn
            if width_drawn:
                finger_width = width_drawn
            copies = [(False, nodes)]
            if mirrored:
                copies.append((True, devices[twin(name)][1]))
            for mirror, copy_nodes in copies:
                canvas.mirror = mirror
                mosfet(canvas, kind, x, row.y, finger_width, length, fingers, copy_nodes[0], copy_nodes[1], copy_nodes[2], row)
            canvas.mirror = False
            tallest = max(tallest, finger_width)
            x += entry_width(devices, entry)
    return tallest


def draw_rails(canvas, row):
    canvas.mirror = False
    kind = row.kind
    canvas.box("tap", 0.2, row.y, WIDTH - 0.2, row.y + 0.41)
    canvas.box("psdm" if kind == "n" else "nsdm", 0.075, row.y - 0.125, WIDTH - 0.075, row.y + 0.535)
    canvas.box("li", 0.2, row.y + 0.04, WIDTH - 0.2, row.y + 0.37)
    canvas.box("met1", 0.0, row.y, WIDTH, row.y + 0.41)
    x = 0.35
    while x < WIDTH - 0.3:
        canvas.square("licon", x, row.y + 0.205, 0.17)
        canvas.square("mcon", x, row.y + 0.205, 0.17)
        x += 0.5
    rail = "VSS" if kind == "n" else "VDD"
    row.rail = (rail, canvas.real_y(row.y + 0.205))
    via1(canvas, CROSSING[rail], row.y + 0.205)
    via2(canvas, CROSSING[rail], row.y + 0.205)
    via3(canvas, CROSSING[rail], row.y + 0.205)
    canvas.box("met3", CROSSING[rail] - 0.2, row.y - 0.105, CROSSING[rail] + 0.2, row.y + 0.515)
    canvas.label("met1", rail, 1.0, row.y + 0.205)


def row_tallest(devices, spec):
    name, kind, mirrored, names = spec
    widths = []
    for entry in names:
        device, fingers_drawn, width_drawn = entry_parts(entry)
        if device not in (DUMMY, SPLIT, GAP):
            widths.append(width_drawn or split(*devices[device][::2], device)[0])
    return max(widths)


def draw_row(canvas, devices, spec, y, height, flipped):
    name, kind, mirrored, names = spec
    row = Row(name, kind, y)
    flip = (y, height) if flipped else None
    canvas.flip = flip
    draw_rails(canvas, row)
    canvas.flip = flip
    place_row(canvas, devices, row, names, mirrored)
    if kind == "p":
        canvas.mirror = False
        canvas.flip = flip
        canvas.box("nwell", 0.0, y - 0.3, WIDTH, y + height - 0.54)
    canvas.flip = None
    return row


def band_nets(devices, band):
    nets = set()
    for spec in band:
        trial = draw_row(Canvas(), devices, spec, 0.0, 3.0, False)
        nets |= {net for net, x, y in trial.pins}
    return nets


def local_nets(devices, bands, band):
    """Nets met only in this band's channel, which need no spine."""
    elsewhere = set(FIXED) | set(CROSSING)
    elsewhere |= set(ENABLES.values())
    for other in bands:
        if other is not band:
            elsewhere |= band_nets(devices, other)
    return band_nets(devices, band) - elsewhere


def draw_bands(canvas, wiring, devices, bands, y):
    rows = []
    everything = BELOW + ABOVE
    for lower, upper in bands:
        local = local_nets(devices, everything, next(band for band in everything if band[0] is lower))
        heights = [1.05 + row_tallest(devices, spec) + 0.84 for spec in (lower, upper)]
        band = [draw_row(canvas, devices, lower, y, heights[0], False)]
        trial = draw_row(Canvas(), devices, upper, 0.0, heights[1], True)
        order = settle(channel_order(band[0].pins, trial.pins), band[0].pins, trial.pins)
        if order is None:
            # Risers that cross both ways cannot share the channel, so the upper row gets its own.
            channel_y = y + heights[0] - 0.3
            y = wiring.channel(lower[0], channel_y, below=band[0].pins) + 0.6
            band.append(draw_row(canvas, devices, upper, y, heights[1], False))
            y = wiring.channel(upper[0], y + heights[1] + 0.3, below=band[1].pins) + 1.0
        else:
            direct = direct_nets(band[0].pins, trial.pins, local)
            order = [net for net in order if net not in direct]
            count = track_rows(order, band[0].pins, trial.pins, local, wiring.known)[1]
            overlap = min(CHANNEL_OVERLAP, (0.35 + count * TRACK - ROW_GAP) / 2)
            channel_y = y + heights[0] - overlap
            upper_y = channel_y + 0.35 + count * TRACK - overlap
            band.append(draw_row(canvas, devices, upper, upper_y, heights[1], True))
            wiring.channel(lower[0], channel_y, below=band[0].pins, above=band[1].pins, local=local)
            y = upper_y + heights[1] + BAND_GAP
        rows += band
    return y, rows


# OUTPUT LATCH
# The inverters, the NOR latch and the Q loads form one cell: n islands under p islands on shared
# gates, local nets in li, QS and QSB on met1 across the middle. The right half mirrors the left.
# A strip that carries a middle net keeps 0.4 um from the gates beside it, so li and pads pass.
LATCH_LEFT = [
    {"gates": ["QS"], "n": ["XQDN"], "p": ["XQDP"], "strips": [("VSS", "VDD"), ("QD", "QD")], "steps": [0.215, 0.4]},
    {"gates": ["OUTR"], "n": ["XOUTRN"], "p": ["XOUTRP"], "strips": [("VSS", "VDD"), ("OUTRB", "OUTRB")],
     "steps": [0.215, 0.4]},
    {"gates": ["OUTRB", "QSB"], "n": ["XSN1", "XSN2"], "p": ["XSP1", "XSP2"],
     "strips": [("VSS", "VDD"), ("QS", "SA"), ("VSS", "QS")], "steps": [0.215, 0.4, 0.4, 0.4]},
]
LATCH_TWINS = {"QS": "QSB", "QSB": "QS", "OUTR": "OUTT", "OUTRB": "OUTTB", "SA": "RA", "QD": "Q",
               "XQDN": "XQN", "XQDP": "XQP", "XOUTRN": "XOUTTN", "XOUTRP": "XOUTTP",
               "XSN1": "XRN1", "XSN2": "XRN2", "XSP1": "XRP1", "XSP2": "XRP2"}
ISLAND_GAP = 0.4
CENTRE_GAP = 0.5
LATCH_MIDDLE = 1.95  # n diffusion top to p diffusion bottom
LATCH_LEVELS = {"QS": 0.35, "QSB": 0.9, "pad": 1.45}  # above the n diffusion


def cell_islands(left_half):
    """The left half's islands with their strip and gate x, the innermost island against the axis."""
    islands = []
    for island in left_half:
        width = 0.29 + sum(island["steps"])
        islands.append(dict(island, width=width))
    x = AXIS - CENTRE_GAP / 2 - sum(island["width"] for island in islands) - ISLAND_GAP * (len(islands) - 1)
    for island in islands:
        island["left"] = x
        positions = [x + 0.145]
        for step in island["steps"]:
            positions.append(positions[-1] + step)
        island["strip_x"] = positions[0::2]
        island["gate_x"] = positions[1::2]
        x += island["width"] + ISLAND_GAP
    return islands


def gate_pad(canvas, x, y, metal):
    """Gate contact on the poly at (x, y), with an mcon where the net goes on in met1."""
    canvas.box("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    canvas.square("licon", x, y, 0.17)
    canvas.square("npc", x, y, 0.37)
    canvas.box("li", x - 0.085, y - 0.175, x + 0.085, y + 0.175)
    if metal:
        canvas.square("mcon", x, y, 0.17)


def draw_latch_half(canvas, devices, islands, base, mirror):
    """One half of the output latch. Returns the pins that the wiring across the middle joins."""
    canvas.mirror = mirror
    name = (lambda item: LATCH_TWINS.get(item, item)) if mirror else (lambda item: item)
    own = name("QS")
    other = name("QSB")
    n_top = base["n_top"]
    p_bottom = n_top + LATCH_MIDDLE
    pins = []
    for island in islands:
        length = float(devices[name(island["n"][0])][2]["l"])
        n_width = float(devices[name(island["n"][0])][2]["w"])
        p_width = float(devices[name(island["p"][0])][2]["w"])
        assert all(float(devices[name(item)][2]["w"]) == n_width for item in island["n"])
        assert all(float(devices[name(item)][2]["w"]) == p_width for item in island["p"])
        left = island["left"]
        right = island["strip_x"][-1] + 0.145
        spans = {"n": (n_top - n_width, n_top), "p": (p_bottom, p_bottom + p_width)}
        for kind, (low, high) in spans.items():
            canvas.box("diff", left, low, right, high)

        # gates
        for x in island["gate_x"]:
            canvas.box("poly", x - length / 2, spans["n"][0] - 0.13, x + length / 2, spans["p"][1] + 0.13)

        # strips
        for x, (n_net, p_net) in zip(island["strip_x"], island["strips"]):
            n_net, p_net = name(n_net), name(p_net)
            ends = {}
            for kind, (low, high) in spans.items():
                bottom, top, count, start = contact_column(canvas, x, low, high)
                ends[kind] = (bottom - 0.08, top + 0.08)
                canvas.box("li", x - 0.085, bottom - 0.08, x + 0.085, top + 0.08)
            if n_net == "VSS":
                canvas.box("li", x - 0.085, base["vss"] + 0.2, x + 0.085, ends["n"][1])
            if p_net == "VDD":
                canvas.box("li", x - 0.085, ends["p"][0], x + 0.085, base["vdd"] + 0.21)
            if n_net == p_net:
                canvas.box("li", x - 0.085, ends["n"][0], x + 0.085, ends["p"][1])
            # The Q port's label pad, and its image on QD so both latch nodes see the same load.
            if n_net == name("QD"):
                level = n_top + LATCH_LEVELS["pad"]
                canvas.square("mcon", x, level, 0.17)
                canvas.box("met1", x - 0.115, level - 0.185, x + 0.115, level + 0.185)
                pins.append((n_net, canvas.real_x(x), level))
            if n_net == own:
                level = n_top + LATCH_LEVELS[own]
                canvas.box("li", x - 0.085, ends["n"][0], x + 0.085, level + 0.165)
                canvas.square("mcon", x, level, 0.17)
            if p_net == own:
                level = n_top + LATCH_LEVELS[own]
                canvas.box("li", x - 0.085, level - 0.165, x + 0.085, ends["p"][1])
                canvas.square("mcon", x, level, 0.17)

        # gate contacts
        for x, net in zip(island["gate_x"], island["gates"]):
            net = name(net)
            level = n_top + LATCH_LEVELS[net if net in (own, other) else "pad"]
            gate_pad(canvas, x, level, net in (own, other))
            pins.append((net, canvas.real_x(x), level))

    # OUTRB from the inverter's strip to the NOR gate
    y = n_top + LATCH_LEVELS["pad"]
    canvas.box("li", islands[1]["strip_x"][1] - 0.085, y - 0.085, islands[2]["gate_x"][0] + 0.085, y + 0.085)
    canvas.mirror = False
    return pins


def draw_output_latch(canvas, wiring, devices, y, risers):
    """The cell and the TH dummy between a VSS rail and a VDD rail. Returns the two rail rows."""
    islands = cell_islands(LATCH_LEFT)
    nodes, params = devices["XTR"][1:]
    fingers = 8
    finger_width = float(params["w"]) / fingers
    n_high = max([finger_width] + [float(devices[item][2]["w"]) for island in LATCH_LEFT for item in island["n"]])
    p_high = max(float(devices[item][2]["w"]) for island in LATCH_LEFT for item in island["p"])
    n_top = y + 1.05 + n_high
    vdd_y = n_top + LATCH_MIDDLE + p_high + 0.64
    lower = Row("latch_n", "n", y)
    upper = Row("latch_p", "p", vdd_y)
    canvas.mirror = False
    canvas.flip = None
    draw_rails(canvas, lower)
    draw_rails(canvas, upper)
    canvas.box("nwell", 0.0, n_top + LATCH_MIDDLE - 0.3, WIDTH, vdd_y + 0.71)
    base = {"n_top": n_top, "vss": y, "vdd": vdd_y}
    left = islands[0]["left"] - 0.125
    canvas.box("nsdm", left, n_top - n_high - 0.125, 2 * AXIS - left, n_top + 0.125)
    canvas.box("psdm", left, n_top + LATCH_MIDDLE - 0.125, 2 * AXIS - left, n_top + LATCH_MIDDLE + p_high + 0.125)
    pins = []
    for mirror in (False, True):
        pins += draw_latch_half(canvas, devices, islands, base, mirror)

    # QS and QSB across the middle
    for net in ("QS", "QSB"):
        xs = [x for pin_net, x, pin_y in pins if pin_net == net]
        level = n_top + LATCH_LEVELS[net]
        canvas.box("met1", min(xs) - 0.145, level - 0.115, max(xs) + 0.145, level + 0.115)

    # latch outputs up from the core, and the Q port
    for net, x, pin_y in pins:
        if net in ("OUTR", "OUTT"):
            riser_x, riser_y = risers[net]
            canvas.square("mcon", x, pin_y, 0.17)
            via1(canvas, x, pin_y)
            canvas.box("met2", riser_x - 0.07, riser_y, riser_x + 0.07, pin_y + 0.07)
            canvas.box("met2", min(x, riser_x) - 0.07, pin_y - 0.07, max(x, riser_x) + 0.07, pin_y + 0.07)
        if net == "Q":
            canvas.label("met1", "Q", x, pin_y)

    # TH dummy against the right rail
    row = Row("latch_tr", "n", n_top - 1.05 - finger_width)
    left = WIDTH - RESERVE - device_extent(float(params["l"]), fingers)
    mosfet(canvas, "n", left, row.y, finger_width, float(params["l"]), fingers, nodes[0], nodes[1], nodes[2], row)
    for net, x, pin_y in row.pins:
        via2(canvas, x, pin_y)
        wiring.tracks[("latch", net)] = [pin_y, [x]]
    return [lower, upper]


# LATCH CORE
# The cross-coupled pair above the input pair and the output resets, drawn as the output latch is:
# OUTR and OUTT cross on met1 and rise on met2 to the inverters, XR and XT leave on met3 to their spines.
CORE_LEFT = [
    {"gates": ["SAE"], "n": [], "p": ["XROUTR"], "strips": [(None, "VDD"), (None, "OUTR")], "steps": [0.215, 0.4]},
    {"gates": ["OUTT"], "n": ["XNR"], "p": ["XPR"], "strips": [("OUTR", "OUTR"), ("XR", "VDD")], "steps": [0.4, 0.4]},
]
CORE_TWINS = {"OUTR": "OUTT", "OUTT": "OUTR", "XR": "XT", "XNR": "XNT", "XPR": "XPT", "XROUTR": "XROUTT"}
CORE_MIDDLE = 2.5
CORE_LEVELS = {"XR": 0.35, "OUTR": 0.9, "OUTT": 1.45, "SAE": 2.0}


def draw_core_half(canvas, devices, islands, base, mirror):
    canvas.mirror = mirror
    name = (lambda item: CORE_TWINS.get(item, item)) if mirror else (lambda item: item)
    own = name("OUTR")
    n_top = base["n_top"]
    p_bottom = n_top + CORE_MIDDLE
    pins = []
    for island in islands:
        length = float(devices[name(island["p"][0])][2]["l"])
        spans = {}
        for kind in ("n", "p"):
            if island[kind]:
                width = float(devices[name(island[kind][0])][2]["w"])
                spans[kind] = (n_top - width, n_top) if kind == "n" else (p_bottom, p_bottom + width)
        left = island["left"]
        right = island["strip_x"][-1] + 0.145
        for low, high in spans.values():
            canvas.box("diff", left, low, right, high)

        # gates
        for x, net in zip(island["gate_x"], island["gates"]):
            net = name(net)
            level = n_top + CORE_LEVELS[net]
            bottom = spans["n"][0] - 0.13 if "n" in spans else level
            canvas.box("poly", x - length / 2, bottom, x + length / 2, spans["p"][1] + 0.13)
            gate_pad(canvas, x, level, True)
            pins.append((net, canvas.real_x(x), level))

        # strips
        for x, nets in zip(island["strip_x"], island["strips"]):
            ends = {}
            for kind, (low, high) in spans.items():
                bottom, top, count, start = contact_column(canvas, x, low, high)
                ends[kind] = (bottom - 0.08, top + 0.08)
                canvas.box("li", x - 0.085, bottom - 0.08, x + 0.085, top + 0.08)
            n_net, p_net = (name(net) if net else None for net in nets)
            if p_net == "VDD":
                canvas.box("li", x - 0.085, ends["p"][0], x + 0.085, base["vdd"] + 0.21)
            if n_net == p_net:
                canvas.box("li", x - 0.085, ends["n"][0], x + 0.085, ends["p"][1])
            if own in (n_net, p_net):
                level = n_top + CORE_LEVELS[own]
                low = ends["n"][0] if n_net == own else level - 0.165
                high = ends["p"][1] if p_net == own else level + 0.165
                canvas.box("li", x - 0.085, low, x + 0.085, high)
                canvas.square("mcon", x, level, 0.17)
                pins.append((own, canvas.real_x(x), level))
            if n_net == name("XR"):
                level = n_top + CORE_LEVELS["XR"]
                canvas.box("li", x - 0.085, ends["n"][0], x + 0.085, level + 0.165)
                canvas.square("mcon", x, level, 0.17)
                pins.append((n_net, canvas.real_x(x), level))
    canvas.mirror = False
    return pins


def draw_core(canvas, wiring, devices, y):
    """The latch core between a VSS and a VDD rail. Returns the next free y, the OUTR/OUTT risers and the rails."""
    islands = cell_islands(CORE_LEFT)
    n_high = max(float(devices[item][2]["w"]) for island in CORE_LEFT for item in island["n"])
    p_high = max(float(devices[item][2]["w"]) for island in CORE_LEFT for item in island["p"])
    n_top = y + 1.05 + n_high
    vdd_y = n_top + CORE_MIDDLE + p_high + 0.64
    lower = Row("core_n", "n", y)
    upper = Row("core_p", "p", vdd_y)
    canvas.mirror = False
    canvas.flip = None
    draw_rails(canvas, lower)
    draw_rails(canvas, upper)
    canvas.box("nwell", 0.0, n_top + CORE_MIDDLE - 0.3, WIDTH, vdd_y + 0.71)
    left = islands[0]["left"] - 0.125
    n_left = min(island["left"] for island in islands if island["n"]) - 0.125
    canvas.box("nsdm", n_left, n_top - n_high - 0.125, 2 * AXIS - n_left, n_top + 0.125)
    canvas.box("psdm", left, n_top + CORE_MIDDLE - 0.125, 2 * AXIS - left, n_top + CORE_MIDDLE + p_high + 0.125)
    base = {"n_top": n_top, "vss": y, "vdd": vdd_y}
    pins = []
    for mirror in (False, True):
        pins += draw_core_half(canvas, devices, islands, base, mirror)

    # OUTR and OUTT across the middle, each rising at its outer end
    risers = {}
    for net in ("OUTR", "OUTT"):
        xs = [x for pin_net, x, pin_y in pins if pin_net == net]
        level = n_top + CORE_LEVELS[net]
        canvas.box("met1", min(xs) - 0.145, level - 0.115, max(xs) + 0.145, level + 0.115)
        riser_x = min(xs) if net == "OUTR" else max(xs)
        via1(canvas, riser_x, level)
        risers[net] = (riser_x, level)

    # XR, XT and SAE to their spines
    for net in ("XR", "XT", "SAE"):
        xs = [x for pin_net, x, pin_y in pins if pin_net == net]
        level = [pin_y for pin_net, x, pin_y in pins if pin_net == net][0]
        for x in xs:
            via1(canvas, x, level)
            via2(canvas, x, level)
        wiring.tracks[("core", net)] = [level, xs]
    return vdd_y + 0.41 + BAND_GAP, risers, [lower, upper]


def plan_spines(devices, lanes):
    """Spine slots for the nets of the switch and driver bands, chosen before the channels are drawn."""
    reach = {}
    centres = {}
    for index, band in enumerate(BELOW):
        for spec in band:
            for net, x, y in draw_row(Canvas(), devices, spec, 0.0, 3.0, False).pins:
                first, last = reach.get(net, (index, index))
                reach[net] = (min(first, index), max(last, index))
                centres.setdefault(net, []).append(x)
    for net, x, y in lanes:
        first, last = reach.get(net, (len(BELOW), len(BELOW)))
        reach[net] = (min(first, len(BELOW)), max(last, len(BELOW)))
    nets = [net for net, (first, last) in reach.items() if first < last and net not in SPINES]
    taken = [(x, -1, len(BELOW) + 1) for x in CROSSING.values()]

    def free(x, first, last):
        return all(abs(x - other_x) > SPINE - 0.01 or last < other_first or first > other_last
                   for other_x, other_first, other_last in taken)

    slots = [1.4 + index * SPINE for index in range(int((WIDTH - 2.8) / SPINE) + 1)]
    planned = {}
    for net in sorted(nets, key=lambda name: reach[name][0] - reach[name][1]):
        if net in planned:
            continue
        image = twin_net(net)
        first, last = reach[net]
        if image in reach and image not in planned:
            if not rbl_side(net):
                net, image = image, net
            first = min(first, reach[image][0])
            last = max(last, reach[image][1])
            choices = [(x, 2 * AXIS - x) for x in slots if x < AXIS - 0.5]
        else:
            image = None
            choices = [(x, None) for x in slots]
        centre = sum(centres.get(net, [AXIS])) / len(centres.get(net, [AXIS]))
        choices.sort(key=lambda choice: abs(choice[0] - centre))
        for x, x_image in choices:
            if free(x, first, last) and (x_image is None or free(x_image, first, last)):
                break
        else:
            raise SystemExit("no planned spine slot for " + net)
        for name, position in ((net, x), (image, x_image)):
            if name is not None:
                planned[name] = position
                taken.append((position, first, last))
    return planned


def build():
    devices = flatten(SUBCKTS, "sense_slice")
    canvas = Canvas()
    known = dict(SPINES)
    known.update(plan_spines(devices, draw_field(Canvas(), 0.0)[0]))

    wiring = Wiring(canvas, known)

    # switches and drivers
    y, rows = draw_bands(canvas, wiring, devices, BELOW, 0.0)

    # trim banks over their lanes
    stub = draw_field(Canvas(), 0.0)[0]
    lane_count = track_rows(settle(channel_order([], stub), [], stub), [], stub, (), known)[1]
    # The last lane track keeps 1.2 um of met3 space to the first row's bottom plates.
    field_y = snap(y + 0.35 + lane_count * TRACK + 0.85)
    lanes, reset_gate, pad_y = draw_field(canvas, field_y)
    field_top = pad_y + max(float(devices[name][2]["w"]) for name in ("XCPAD", "XCTH"))
    wiring.channel("lanes", y, lanes=lanes)

    # input pair and resets
    # At 0.8 um the head's met3 came within 1.34 um of the top row's capm.
    head_y = snap(field_top + 1.1)
    top, head = draw_bands(canvas, wiring, devices, ABOVE, head_y)
    rail_y = head[0].y + 0.205

    # latch core, output latch and Q buffer
    top, risers, rails = draw_core(canvas, wiring, devices, top)
    head += rails
    head += draw_output_latch(canvas, wiring, devices, top, risers)

    # pads above the top row's outer columns, bottom plates to the head's first rail
    pads = {}
    for mirror, size in ((False, float(devices["XCPAD"][2]["w"])), (True, float(devices["XCTH"][2]["w"]))):
        canvas.mirror = mirror
        mim(canvas, 0.5, pad_y, size, contacts=3)
        canvas.box("met3", 0.36, pad_y + size, 0.7, rail_y + 0.17)
        via1(canvas, 0.4, rail_y)
        via2(canvas, 0.4, rail_y)
        pads[mirror] = pad_y + size / 2
    canvas.mirror = False

    # spines
    spans = {}
    centres = {}
    for (channel, net), (track_y, xs) in wiring.tracks.items():
        low, high = spans.get(net, (track_y, track_y))
        spans[net] = (min(low, track_y), max(high, track_y))
        centres.setdefault(net, []).extend(xs)
    for row in rows + head:
        net, rail_y = row.rail
        low, high = spans.get(net, (rail_y, rail_y))
        spans[net] = (min(low, rail_y), max(high, rail_y))
    spans["SAE"] = (min(spans["SAE"][0], reset_gate), spans["SAE"][1])
    crossing = {net for net, (low, high) in spans.items() if low < field_y < high}
    assert crossing <= set(CROSSING), crossing
    stripe_low = field_y + 0.5 - 0.165
    ends = dict(RBL=pads[False], TH=pads[True], XR=stripe_low, XT=stripe_low)
    fixed = {net: (x, ends.get(net, spans[net][0])) for net, x in known.items()}
    spines = {}
    slots = [1.4 + index * SPINE for index in range(int((WIDTH - 2.8) / SPINE) + 1)]
    taken = {x: [(field_y - 1.0, field_top + 0.2)] for x in slots}
    for key, (x, end) in fixed.items():
        low, high = spans[key]
        low, high = min(low, end), max(high, end)
        canvas.box("met4", x - 0.15, low, x + 0.15, high)
        spines[key] = x
        taken.setdefault(x, []).append((low, high))

    def free(x, low, high):
        return all(high + 1.0 < other_low or low - 1.0 > other_high
                   for slot_x, busy in taken.items() if abs(slot_x - x) < SPINE - 0.01
                   for other_low, other_high in busy)

    # Each spine takes the free slot nearest its pins, so the tracks stay short, and twins take mirrored slots.
    for key in sorted(spans, key=lambda name: spans[name][0]):
        low, high = spans[key]
        if key in spines or low == high:
            continue
        image = twin_net(key)
        if image in spans and image not in spines:
            if not rbl_side(key):
                key, image = image, key
            low = min(low, spans[image][0])
            high = max(high, spans[image][1])
            centre = sum(centres[key]) / len(centres[key])
            pair = [(x, 2 * AXIS - x) for x in slots if x < AXIS - 0.5]
        else:
            image = None
            centre = sum(centres[key]) / len(centres[key])
            pair = [(x, None) for x in slots]
        pair.sort(key=lambda slot: abs(slot[0] - centre))
        for x, x_image in pair:
            if free(x, low, high) and (x_image is None or free(x_image, low, high)):
                break
        else:
            raise SystemExit("no spine slot for " + key)
        for net, position in ((key, x), (image, x_image)):
            if position is None:
                continue
            taken.setdefault(position, []).append((low, high))
            spines[net] = position
            canvas.box("met4", position - 0.15, low, position + 0.15, high)
    wiring.finish(spines, set(PORTS) - {"Q"})

    canvas.top.flatten(True)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    canvas.layout.write(OUTPUT)
    return canvas


if __name__ == "__main__":
    build()
