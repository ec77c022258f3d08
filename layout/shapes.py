import klayout.db as db

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# RULES
# Contacted finger step is the gate length plus 0.28 um: a 0.17 um licon with 0.055 um to the poly
# on either side. Implants keep 0.125 um around their diffusion, and the nwell 0.18 um around pdiff.
CONTACT_STEP = 0.28
IMPLANT = 0.125
WELL = 0.18
ENDCAP = 0.13


def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    """Boxes in um through the present transform, so one drawing serves both halves of the slice."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.label_index = {key: self.layout.layer(*value) for key, value in LABELS.items()}
        self.trans = db.DCplxTrans()

    def box(self, layer, x0, y0, x1, y1):
        shape = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.top.shapes(self.index[layer]).insert(self.trans * shape)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        point = self.trans * db.DPoint(snap(x), snap(y))
        self.top.shapes(self.label_index[layer]).insert(db.DText(text, db.DTrans(point.x, point.y)))

    def write(self, path):
        self.top.flatten(True)
        self.layout.write(path)


# VIAS
def mcon(canvas, x, y):
    canvas.square("mcon", x, y, 0.17)
    canvas.box("li", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    canvas.box("met1", x - 0.115, y - 0.145, x + 0.115, y + 0.145)


def via1(canvas, x, y):
    canvas.square("via1", x, y, 0.15)
    canvas.box("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    canvas.box("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(canvas, x, y):
    canvas.square("via2", x, y, 0.2)
    canvas.box("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    canvas.box("met3", x - 0.17, y - 0.17, x + 0.17, y + 0.17)


def via3(canvas, x, y):
    canvas.square("via3", x, y, 0.2)
    canvas.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    canvas.box("met4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def stack(canvas, x, y, top):
    """Vias from li up to met2, met3 or met4 at one point."""
    mcon(canvas, x, y)
    via1(canvas, x, y)
    if top in ("met3", "met4"):
        via2(canvas, x, y)
    if top == "met4":
        via3(canvas, x, y)


def wire(canvas, layer, x0, y0, x1, y1, width):
    """A straight wire between two points, one of the coordinates shared."""
    half = width / 2
    canvas.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


# DEVICES
def contacts(canvas, x, y0, y1):
    """Licons up a diffusion strip at the 0.36 um pitch, with li over them. Returns their centres."""
    count = max(1, int((y1 - y0 - 0.12 - 0.17) / 0.36) + 1)
    span = 0.17 + (count - 1) * 0.36
    first = y0 + (y1 - y0 - span) / 2 + 0.085
    centres = [first + index * 0.36 for index in range(count)]
    for y in centres:
        canvas.square("licon", x, y, 0.17)
    canvas.box("li", x - 0.085, centres[0] - 0.165, x + 0.085, centres[-1] + 0.165)
    return centres


class Fingers:
    """One diffusion with gate fingers across it. strips[i] is the x of the i-th source or drain."""

    def __init__(self, canvas, kind, left, bottom, width, length, strips, contacted=None):
        self.kind = kind
        self.bottom = bottom
        self.top = bottom + width
        self.length = length
        step = length + CONTACT_STEP
        self.strips = [left + 0.145 + index * step for index in range(strips)]
        self.gates = [x + step / 2 for x in self.strips[:-1]]
        self.left = left
        self.right = self.strips[-1] + 0.145
        canvas.box("diff", self.left, bottom, self.right, self.top)
        canvas.box("nsdm" if kind == "n" else "psdm", self.left - IMPLANT, bottom - IMPLANT,
                   self.right + IMPLANT, self.top + IMPLANT)
        for x in self.gates:
            canvas.box("poly", x - length / 2, bottom - ENDCAP, x + length / 2, self.top + ENDCAP)
        self.contacts = {}
        for index, x in enumerate(self.strips):
            if contacted is None or contacted[index]:
                self.contacts[index] = contacts(canvas, x, bottom, self.top)


def gate_contact(canvas, x, y):
    """Poly pad with its licon, npc and li, at (x, y)."""
    canvas.box("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    canvas.square("licon", x, y, 0.17)
    canvas.square("npc", x, y, 0.37)
    canvas.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)


def tap(canvas, kind, x0, x1, y):
    """A tap rail centred on y, 0.41 um tall, li on top. kind "p" taps the substrate, "n" the nwell."""
    canvas.box("tap", x0, y - 0.205, x1, y + 0.205)
    canvas.box("psdm" if kind == "p" else "nsdm", x0 - IMPLANT, y - 0.205 - IMPLANT, x1 + IMPLANT, y + 0.205 + IMPLANT)
    x = x0 + 0.15
    while x < x1 - 0.1:
        canvas.square("licon", x, y, 0.17)
        x += 0.5
    canvas.box("li", x0, y - 0.165, x1, y + 0.165)


# MIM
def mim(canvas, x, y, width, height, plate=True):
    """cap_mim_m3_1 with its lower left corner at (x, y), via3 to met4 on a grid, and its met3 plate."""
    canvas.box("capm", x, y, x + width, y + height)
    if plate:
        canvas.box("met3", x - 0.14, y - 0.14, x + width + 0.14, y + height + 0.14)
    columns = max(1, int((width - 0.6) / 0.8) + 1)
    rows = max(1, int((height - 0.6) / 0.8) + 1)
    pitch_x = (width - 0.6) / (columns - 1) if columns > 1 else 0
    pitch_y = (height - 0.6) / (rows - 1) if rows > 1 else 0
    first_x = x + 0.3 if columns > 1 else x + width / 2
    first_y = y + 0.3 if rows > 1 else y + height / 2
    for column in range(columns):
        for row in range(rows):
            canvas.square("via3", first_x + column * pitch_x, first_y + row * pitch_y, 0.2)
    canvas.box("met4", first_x - 0.165, first_y - 0.165,
               first_x + (columns - 1) * pitch_x + 0.165, first_y + (rows - 1) * pitch_y + 0.165)
