import klayout.db as db

from shapes import Fingers, gate_contact, mcon, mim, tap, via1, via2, via3, wire

# FLOOR PLAN
# Field coordinates: x as in the slice, y up from the field's edge at the latch band. A period holds
# two groups of four units, one either side of the switch corridor, in two rows mirrored about the
# groups' M plate. A unit is XCA on X and XCB beside it on one H plate, and XCC on the group's M
# plate, with G joining the tops of XCB and XCC in met4. X sheets cover the XCA rows of two periods.
WIDTH = 14.0
COLUMNS = [0.74, 3.22]  # capm left edges of the left group; the right group mirrors them
PERIOD = 12.96
MARGIN = 0.9  # the band keeps its met3 0.45 um inside its edge
CA, CB, CC = 0.0, 1.84, 4.32  # lower row, from the period's base; the upper row mirrors them
UPPER = PERIOD - 2.48  # the upper row's XCA
PERIODS = [5, 5, 5, 5, 4, 4, 3, None]  # from the latch out; None is the small bits' period
HEIGHT = MARGIN + (len(PERIODS) - 1) * PERIOD + UPPER + 1.0 + 1.5

# SWITCH CELLS
# XS under XO on shared gates, sources on the outer strips and M between them. Both groups' cells
# of a period share its tap rails across the corridor. The M plate drops to the cell's M bar
# between its two MIM rows, clear of the corridor. Levels are from the cell's bottom, and a 0.42 um
# cell keeps the 0.84 um cell's rails and bars.
CELL_LEFT = 4.95
PLATE_VIA = (4.0, 5.74)  # in the left group's plate, between its XCC rows
VSS_Y = 0.205
N_BOTTOM = 0.68
GATE_Y = 1.82
P_BOTTOM = 2.15
VDD_Y = 3.465
NWELL = (1.86, 3.85)
M_Y = N_BOTTOM + 0.21
NR_Y = P_BOTTOM + 0.21
CELL_Y = PLATE_VIA[1] - M_Y
SMALL_CELL_Y = CELL_Y + 4.1  # bit 0's cell, above bit 1's
SMALL_VIA = (1.24, 6.8)  # bit 0's plate, over the outer column's free upper place

# CORRIDOR
# met2 lines 0.34 um apart. The input runs in met3 over VDD among static lines, a track clear of
# the enable lines, because a code change coupled onto it reaches VREF through the restore and
# is still there at the next decision. NR floats with the off units in every decision, so it keeps
# to the corridor's edge with two free tracks beside it. These are the XR field's lines; the XT
# field is the same drawing turned about the band's centre, so there its lines read 14 - x, and Q
# passes it beside VSS.
TRACKS = {"VSS": 5.22, "SHIELD": 5.56, "VDD": 5.90, "GUARD": 6.24, "SUPPLY": 6.58, "EN3": 6.92, "EN2": 7.26,
          "EN4": 7.60, "EN1": 7.94, "EN5": 8.28, "EN0": 8.62, "NR": 9.30}  # EN2 short of the small bits' cell
INPUT_X = 5.9
GROUNDS = ("VSS", "SHIELD", "GUARD")
BAND_X = 7.0  # where the band takes X
SPINE_X = 0.25  # X climbs the slice's edge, away from the corridor
STRAP_WIDTH = 0.5

MIRROR = db.DCplxTrans(1, 180, True, db.DVector(WIDTH, 0))


def base_of(index):
    return MARGIN + index * PERIOD


# UNITS
def unit(canvas, x, base, upper):
    def at(offset):
        return base + UPPER - offset if upper else base + offset

    low = min(at(CA), at(CB))
    canvas.box("met3", x - 0.14, low - 0.14, x + 1.14, low + 2.98)
    for offset in (CA, CB):
        mim(canvas, x, at(offset), 1.0, 1.0, plate=False)
    wire(canvas, "met4", x + 0.5, at(CB) + 0.5, x + 0.5, at(CC) + 0.5, 0.33)


def plate(canvas, columns, base, rows, via):
    """XCC MIMs of one group on their M plate, and the plate's via down to met1 at via."""
    for x in columns:
        for offset, present in zip((CC, UPPER - CC), rows):
            if present:
                mim(canvas, x, base + offset, 1.0, 1.0, plate=False)
    canvas.box("met3", min(columns) - 0.14, base + CC - 0.14, max(columns) + 1.14, base + UPPER - CC + 1.14)
    x, y = via
    via2(canvas, x, base + y)
    via1(canvas, x, base + y)


# SWITCH CELL
def cell(canvas, bottom, fingers, width, en_x, nr_x, m_x):
    """One group's XS and XO with its gate, M and NR bars. x are in the drawing's own frame."""
    n = Fingers(canvas, "n", CELL_LEFT, bottom + N_BOTTOM, width, 0.15, fingers + 1)
    p = Fingers(canvas, "p", CELL_LEFT, bottom + P_BOTTOM, width, 0.15, fingers + 1)
    for x in n.gates:
        canvas.box("poly", x - 0.075, n.bottom - 0.13, x + 0.075, p.top + 0.13)
    gate_x = n.strips[-1] if fingers % 2 == 0 else n.strips[0]
    gate_y = bottom + GATE_Y
    canvas.box("poly", min(n.gates[0] - 0.075, gate_x - 0.135), gate_y - 0.165,
               max(n.gates[-1] + 0.075, gate_x + 0.135), gate_y + 0.165)
    gate_contact(canvas, gate_x, gate_y)
    mcon(canvas, gate_x, gate_y)
    wire(canvas, "met1", gate_x, gate_y, en_x, gate_y, 0.26)
    via1(canvas, en_x, gate_y)

    # M on the odd strips, VSS and NR on the even ones
    m_y = bottom + M_Y
    for index, x in enumerate(n.strips):
        if index % 2:
            canvas.box("li", x - 0.085, n.contacts[index][0] - 0.165, x + 0.085, p.contacts[index][-1] + 0.165)
            mcon(canvas, x, m_y)
        else:
            canvas.box("li", x - 0.085, bottom + VSS_Y, x + 0.085, n.contacts[index][-1] + 0.165)
            mcon(canvas, x, bottom + NR_Y)
    wire(canvas, "met1", m_x, m_y, n.strips[1::2][-1], m_y, 0.26)
    evens = n.strips[0::2] + [nr_x]
    wire(canvas, "met1", min(evens), bottom + NR_Y, max(evens), bottom + NR_Y, 0.26)
    via1(canvas, nr_x, bottom + NR_Y)


def rails(canvas, bottom, left, right, tracks):
    """Tap rails and nwell of a cell row, with their vias to the VSS and VDD lines."""
    tap(canvas, "p", left, right, bottom + VSS_Y)
    tap(canvas, "n", left, right, bottom + VDD_Y)
    canvas.box("nwell", left - 0.2, bottom + NWELL[0], right + 0.2, bottom + NWELL[1])
    mcon(canvas, tracks["VDD"], bottom + VDD_Y)
    wire(canvas, "met1", tracks["VDD"], bottom + VDD_Y, tracks["SUPPLY"], bottom + VDD_Y, 0.26)
    for net in ("VDD", "SUPPLY"):
        via1(canvas, tracks[net], bottom + VDD_Y)
    mcon(canvas, tracks["VSS"], bottom + VSS_Y)
    grounds = [tracks[net] for net in GROUNDS]
    wire(canvas, "met1", min(grounds), bottom + VSS_Y, max(grounds), bottom + VSS_Y, 0.26)
    for x in grounds:
        via1(canvas, x, bottom + VSS_Y)
    canvas.box("met2", tracks["VSS"], bottom + VSS_Y - 0.16, tracks["SHIELD"], bottom + VSS_Y + 0.16)


# FIELD
def draw_field(canvas, field, tracks=TRACKS, through=(), input_end=HEIGHT):
    """The whole field through the transform field. Lines named in through run its whole height, and
    the input leaves in met4 where it ends short of the far edge."""
    reach = dict.fromkeys(tracks, 0.0)
    sides = {"left": field, "right": field * MIRROR}

    def local(x, side):
        return WIDTH - x if side == "right" else x

    for index, bit in enumerate(PERIODS):
        base = base_of(index)
        bottom = base + CELL_Y
        canvas.trans = field
        rails(canvas, bottom, CELL_LEFT - 0.2, WIDTH - CELL_LEFT + 0.2, tracks)
        for side, trans in sides.items():
            canvas.trans = trans
            small = bit is None and side == "right"
            for x in COLUMNS:
                for upper in (False, True):
                    if not (small and x == COLUMNS[0] and upper):
                        unit(canvas, x, base, upper)
            if small:
                small_bits(canvas, base, tracks, reach, local)
                continue
            en = "EN%d" % (2 if bit is None else bit)
            plate(canvas, COLUMNS, base, (True, True), PLATE_VIA)
            cell(canvas, bottom, 2, 0.84, local(tracks[en], side), local(tracks["NR"], side), PLATE_VIA[0])
            reach[en] = max(reach[en], bottom + GATE_Y)
        for net in GROUNDS + ("VDD", "SUPPLY", "NR"):
            reach[net] = max(reach[net], bottom + VDD_Y)

    # X sheets over the XCA rows, joined up both edges of the slice. Only the row at the band crosses
    # the corridor, so the input meets X once.
    canvas.trans = field
    lows = [base_of(0)] + [base_of(index) - 2.48 for index in range(1, len(PERIODS))]
    highs = [base_of(index) + 1.0 for index in range(len(PERIODS))]
    lows.append(base_of(len(PERIODS) - 1) + UPPER)
    highs.append(lows[-1] + 1.0)
    inner = COLUMNS[1] + 1.0
    for low, high in zip(lows, highs):
        canvas.box("met4", SPINE_X - 0.15, low, inner, high)
        canvas.box("met4", WIDTH - inner, low, WIDTH - SPINE_X + 0.15, high)
    middle = [(low + high) / 2 for low, high in zip(lows, highs)]
    wire(canvas, "met4", inner, middle[0], WIDTH - inner, middle[0], STRAP_WIDTH)
    for x in (SPINE_X, WIDTH - SPINE_X):
        canvas.box("met4", x - 0.15, middle[0], x + 0.15, middle[-1])
    wire(canvas, "met4", BAND_X, 0.0, BAND_X, middle[0], 0.3)

    # corridor lines
    for net, x in tracks.items():
        top = HEIGHT if net in through else reach.get(net, 0.0) + 0.16
        canvas.box("met2", x - 0.07, 0.0, x + 0.07, top)

    # the input
    canvas.box("met3", INPUT_X - 0.17, 0.0, INPUT_X + 0.17, input_end)
    if input_end < HEIGHT:
        via3(canvas, INPUT_X, input_end)
        wire(canvas, "met4", INPUT_X, input_end, INPUT_X, HEIGHT, 0.3)


def small_bits(canvas, base, tracks, reach, local):
    """Bit 1 on the right's inner column, bit 0 on its outer column's lower row, drawn in the right's
    own frame. Bit 0's plate reaches over the outer column's free upper place, drops to met2 there
    and passes under bit 1's plate to the corridor. Bit 0's cell stands above bit 1's, on rails of
    its own. Bit 2 takes the left, so its gate bar and bit 1's run to their lines without crossing."""
    bottom = base + CELL_Y
    outer, inner = COLUMNS
    plate(canvas, [inner], base, (True, True), PLATE_VIA)
    cell(canvas, bottom, 2, 0.42, local(tracks["EN1"], "right"), local(tracks["NR"], "right"), PLATE_VIA[0])
    reach["EN1"] = max(reach["EN1"], bottom + GATE_Y)

    plate(canvas, [outer], base, (True, False), SMALL_VIA)
    top = base + SMALL_CELL_Y
    link = PLATE_VIA[0] + 0.3
    wire(canvas, "met2", SMALL_VIA[0], base + SMALL_VIA[1], link, base + SMALL_VIA[1], 0.14)
    via1(canvas, link, base + SMALL_VIA[1])
    wire(canvas, "met1", link, base + SMALL_VIA[1], link, top + M_Y, 0.14)
    cell(canvas, top, 1, 0.42, local(tracks["EN0"], "right"), local(tracks["NR"], "right"), link)
    reach["EN0"] = max(reach["EN0"], top + GATE_Y)
    trans = canvas.trans
    canvas.trans = trans * MIRROR
    rails(canvas, top, min(tracks["VDD"], tracks["VSS"]) - 0.2, WIDTH - CELL_LEFT + 0.2, tracks)
    canvas.trans = trans
    for net in GROUNDS + ("VDD", "SUPPLY", "NR"):
        reach[net] = max(reach[net], top + VDD_Y)
