import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import latch_band  # noqa: E402
import trim_field  # noqa: E402
from shapes import Canvas, Fingers, gate_contact, mcon, mim, tap, via1, via2, via3, wire  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "layout", "sense_slice.gds")

# FLOOR PLAN
# From the bottom: the threshold end, the XT field, the latch band, the XR field and the bitline end.
# The XT field is the XR field turned about the band's centre, so their wiring matches.
WIDTH = trim_field.WIDTH
BOTTOM_END = 17.9
TOP_END = 8.4
# The XT field's extra lines: the first driver stage's outputs and the supplies run its whole
# height, and Q passes it under the groups' plates, 3.4 um from TH. Q leaves the band and enters
# the threshold end at Q_ENDS and jogs in met2 in the field's margins. Beside TH, each change of Q
# was coupled onto TH after the restore and reached VREF, which held it for several decisions.
THROUGH = ["EN0", "EN1", "EN2", "EN3", "EN4", "EN5", "VDD", "VSS", "Q"]
XT_TRACKS = dict(trim_field.TRACKS, Q=2.5)
Q_ENDS = 4.88  # in the XR field's frame
Q_JOG = 0.3  # into the field from either edge

# BITLINE AND THRESHOLD ENDS
# XPCH and XCAL share their RBL strip, as XTHS and XTHD share their TH strip. Row lines run in met2
# at the bitline end and in met3 at the threshold end, where the XT field's lines pass down.
SWITCH_LEFT = 1.0
RAIL_END = 9.0  # the bitline end's VDD rail, short of the RBL pad; VSS reaches under its corner
SWITCH_WIDTH = 2.0
PAD = (3.9, 6.14)  # XCPAD, narrow so that RBL passes 1.34 um clear of it
TH_PAD = 6.13  # XCTH


def rail(canvas, kind, y):
    """Tap rail across the slice, with met1 over it so abutted slices share it."""
    tap(canvas, kind, 0.2, WIDTH - 0.2, y)
    canvas.box("li", 0.0, y - 0.165, WIDTH, y + 0.165)
    canvas.box("met1", 0.0, y - 0.165, WIDTH, y + 0.165)
    x = 0.45
    while x < WIDTH - 0.3:
        canvas.square("mcon", x, y, 0.17)
        x += 0.6


def bitline_end(canvas, y0):
    """XPCH, XCAL and the RBL pad above the XR field, with VDD and VSS rails in met1 next to the
    field, where its lines land. The devices' nwell joins the last switch cell's, which taps it."""
    vdd_y, vss_y = y0 + 0.5, y0 + 1.1
    for net, y, end in (("VDD", vdd_y, RAIL_END), ("VSS", vss_y, RAIL_END + 1.2)):
        canvas.box("met1", 0.2, y - 0.165, end, y + 0.165)
        x = trim_field.TRACKS[net]
        canvas.box("met2", x - 0.07, y0, x + 0.07, y)
        via1(canvas, x, y)
        canvas.label("met1", net, 0.3, y)
    canvas.box("nwell", 0.0, y0 - 0.4, RAIL_END + 0.2, y0 + 5.0)
    lines = {"PCHB": y0 + 6.6, "CALB": y0 + 7.3, "VREF": y0 + 8.0}
    for net, y in lines.items():
        canvas.box("met2", 0.0, y - 0.1, WIDTH, y + 0.1)
        canvas.label("met2", net, 0.2, y)

    # strips VREF, RBL, VDD under gates CALB and PCHB
    device = Fingers(canvas, "p", SWITCH_LEFT, y0 + 2.0, SWITCH_WIDTH, 0.15, 3)
    for x, net in zip(device.gates, ("CALB", "PCHB")):
        canvas.box("poly", x - 0.075, device.top, x + 0.075, lines[net])
        gate_contact(canvas, x, lines[net])
        mcon(canvas, x, lines[net])
        via1(canvas, x, lines[net])
    vref_x, rbl_x, vdd_strip = device.strips
    mcon(canvas, vref_x, y0 + 3.4)
    wire(canvas, "met1", vref_x, y0 + 3.4, 0.5, y0 + 3.4, 0.26)
    wire(canvas, "met1", 0.5, y0 + 3.4, 0.5, lines["VREF"], 0.26)
    via1(canvas, 0.5, lines["VREF"])
    canvas.box("li", vdd_strip - 0.085, vdd_y, vdd_strip + 0.085, device.bottom + 0.2)
    mcon(canvas, vdd_strip, vdd_y)
    mcon(canvas, rbl_x, y0 + 3.0)
    wire(canvas, "met1", rbl_x, y0 + 3.0, trim_field.INPUT_X, y0 + 3.0, 0.26)
    via1(canvas, trim_field.INPUT_X, y0 + 3.0)
    via2(canvas, trim_field.INPUT_X, y0 + 3.0)

    # RBL pad, its bottom plate down to the VSS rail
    left = WIDTH - 0.4 - PAD[0]
    mim(canvas, left, y0 + 1.6, PAD[0], PAD[1])
    canvas.box("met3", left - 0.14, vss_y - 0.2, left + 0.4, y0 + 1.6)
    via2(canvas, left + 0.1, vss_y)
    via1(canvas, left + 0.1, vss_y)
    wire(canvas, "met4", trim_field.INPUT_X, y0 + 3.6, left + 0.5, y0 + 3.6, 0.5)
    via3(canvas, trim_field.INPUT_X, y0 + 3.6)
    top = y0 + TOP_END
    canvas.box("met3", trim_field.INPUT_X - 0.17, y0, trim_field.INPUT_X + 0.17, top)
    canvas.label("met3", "RBL", trim_field.INPUT_X, top - 0.2)


def build():
    canvas = Canvas("sense_slice")
    band_bottom = BOTTOM_END + trim_field.HEIGHT
    band_height = latch_band.draw_band(canvas, band_bottom)
    centre = band_bottom + band_height / 2
    xr = db.DCplxTrans(db.DVector(0, band_bottom + band_height))
    turn = db.DCplxTrans(1, 180, False, db.DVector(WIDTH, 2 * centre))
    canvas.label("met4", "SAE", 0.2, centre)
    trim_field.draw_field(canvas, xr, through=["VDD", "VSS"])
    trim_field.draw_field(canvas, turn * xr, XT_TRACKS, THROUGH, trim_field.HEIGHT - 1.0)
    canvas.trans = db.DCplxTrans()
    ends, field = WIDTH - Q_ENDS, WIDTH - XT_TRACKS["Q"]
    for edge, inward in ((band_bottom, -Q_JOG), (BOTTOM_END, Q_JOG)):
        canvas.box("met2", ends - 0.07, min(edge, edge + inward), ends + 0.07, max(edge, edge + inward))
        wire(canvas, "met2", ends, edge + inward, field, edge + inward, 0.14)
    bitline_end(canvas, band_bottom + band_height + trim_field.HEIGHT)
    threshold_end(canvas)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    canvas.write(OUTPUT)
    return canvas


# THRESHOLD END
# From the bottom: the T and Q ports, the first driver stage on its own rails, XTR on a VSS rail,
# the jogs that bring the stage's outputs to their lines, the THB and VREF lines in met3, and
# XTHS and XTHD beside the TH pad. TH runs in met4 from the XT field's input to all of them.
INVERTERS = [  # bit, n finger, p finger, fingers, length, left edge
    (5, 0.84, 1.68, 8, 0.15, 0.5),
    (4, 0.84, 1.68, 4, 0.15, 4.625),  # its riser on T4B's line
    (3, 0.84, 1.68, 2, 0.15, 7.04),
    (2, 0.84, 1.68, 1, 0.15, 9.5),
    (1, 0.42, 0.84, 1, 0.15, 10.62),
    (0, 0.42, 0.84, 1, 0.3, 11.74),
]
DRIVE_VSS, DRIVE_N, DRIVE_GATE, DRIVE_P, DRIVE_OUT, DRIVE_VDD = 0.6, 1.08, 2.22, 2.55, 2.95, 4.71
DRIVE_NWELL = (2.26, 5.1)
JOG_Y = {5: 6.9, 4: 7.4, 3: 7.9, 2: 8.4, 1: 8.9, 0: 9.4}  # each line's jog, 0.5 um apart so no two vias meet
DUMMY_VSS, DUMMY_N, DUMMY_FINGERS = 5.65, 6.125, 16
TH_RAIL = 10.0  # TH in met4
LINES = {"VREF": 8.75, "THB": 9.45}  # met3, 1.34 um under the TH pad
TH_SWITCH = (11.0, 10.6)  # XTHS and XTHD, left edge and bottom


def threshold_end(canvas):
    turn = lambda x: WIDTH - x  # noqa: E731
    track = {net: turn(x) for net, x in XT_TRACKS.items()}

    # first driver stage
    rail(canvas, "p", DRIVE_VSS)
    rail(canvas, "n", DRIVE_VDD)
    canvas.box("nwell", 0.0, DRIVE_NWELL[0], WIDTH, DRIVE_NWELL[1])
    implants = []
    for bit, n_width, p_width, fingers, length, left in INVERTERS:
        n = Fingers(canvas, "n", left, DRIVE_N, n_width, length, fingers + 1)
        p = Fingers(canvas, "p", left, DRIVE_P, p_width, length, fingers + 1)
        for x in n.gates:
            canvas.box("poly", x - length / 2, n.bottom - 0.13, x + length / 2, p.top + 0.13)
        gate_x = n.strips[0]
        implants.append((n.left, p.right))
        canvas.box("poly", gate_x - 0.135, DRIVE_GATE - 0.165, n.gates[-1] + length / 2, DRIVE_GATE + 0.165)
        gate_contact(canvas, gate_x, DRIVE_GATE)
        mcon(canvas, gate_x, DRIVE_GATE)
        via1(canvas, gate_x, DRIVE_GATE)
        canvas.box("met2", gate_x - 0.07, 0.0, gate_x + 0.07, DRIVE_GATE)
        canvas.label("met2", "T%d" % bit, gate_x, 0.1)
        for index, x in enumerate(n.strips):
            if index % 2:
                canvas.box("li", x - 0.085, n.contacts[index][0] - 0.165, x + 0.085, p.contacts[index][-1] + 0.165)
                mcon(canvas, x, DRIVE_OUT)
            else:
                canvas.box("li", x - 0.085, DRIVE_VSS, x + 0.085, n.contacts[index][-1] + 0.165)
                canvas.box("li", x - 0.085, p.contacts[index][0] - 0.165, x + 0.085, DRIVE_VDD)
        drains = n.strips[1::2]
        riser = drains[len(drains) // 2]
        wire(canvas, "met1", drains[0], DRIVE_OUT, drains[-1], DRIVE_OUT, 0.26)
        via1(canvas, riser, DRIVE_OUT)
        line = track["EN%d" % bit]
        jog = JOG_Y[bit]
        canvas.box("met2", riser - 0.07, DRIVE_OUT, riser + 0.07, jog)
        canvas.box("met2", line - 0.07, jog, line + 0.07, BOTTOM_END)
        if abs(riser - line) < 0.6:
            wire(canvas, "met2", riser, jog, line, jog, 0.14)
        else:
            via1(canvas, riser, jog)
            wire(canvas, "met1", riser, jog, line, jog, 0.14)
            via1(canvas, line, jog)

    left, right = implants[0][0] - 0.125, implants[-1][1] + 0.125
    canvas.box("nsdm", left, DRIVE_N - 0.125, right, DRIVE_N + 0.84 + 0.125)
    canvas.box("psdm", left, DRIVE_P - 0.125, right, DRIVE_P + 1.68 + 0.125)

    # XTR, a dummy of the read stacks' drains on TH, gates to VSS above it
    rail(canvas, "p", DUMMY_VSS)
    dummy = Fingers(canvas, "n", 0.3, DUMMY_N, 0.42, 0.15, DUMMY_FINGERS + 1)
    bar = dummy.top + 0.3
    for x in dummy.gates:
        canvas.box("poly", x - 0.075, dummy.bottom - 0.13, x + 0.075, bar)
    canvas.box("poly", dummy.gates[0] - 0.075, bar - 0.165, dummy.right + 0.35, bar + 0.165)
    gate_contact(canvas, dummy.right + 0.25, bar)
    canvas.box("li", dummy.right + 0.165, DUMMY_VSS, dummy.right + 0.335, bar)
    middle = (dummy.bottom + dummy.top) / 2
    for index, x in enumerate(dummy.strips):
        if index % 2:
            canvas.box("li", x - 0.085, DUMMY_VSS, x + 0.085, middle)
        else:
            mcon(canvas, x, middle)
    wire(canvas, "met1", dummy.strips[0], middle, dummy.strips[-1], middle, 0.26)
    via1(canvas, dummy.strips[0], middle)
    via2(canvas, dummy.strips[0], middle)
    via3(canvas, dummy.strips[0], middle)
    canvas.square("met3", dummy.strips[0], middle, 0.5)

    # supply lines onto the rails
    for net, y in (("VSS", DUMMY_VSS), ("VDD", DRIVE_VDD)):
        via1(canvas, track[net], y)
        canvas.box("met2", track[net] - 0.07, y, track[net] + 0.07, BOTTOM_END)
    canvas.box("met2", turn(Q_ENDS) - 0.07, 0.0, turn(Q_ENDS) + 0.07, BOTTOM_END)
    canvas.label("met2", "Q", turn(Q_ENDS), 0.1)
    canvas.label("met1", "VSS", 0.2, DRIVE_VSS)
    canvas.label("met1", "VDD", 0.2, DRIVE_VDD)

    # row lines
    for net, y in LINES.items():
        canvas.box("met3", 0.0, y - 0.15, WIDTH, y + 0.15)
        canvas.label("met3", net, 0.2, y)

    # TH pad, bottom plate down to XTR's VSS rail
    pad_y = BOTTOM_END - 0.64 - TH_PAD  # 1.34 um under the via where TH leaves the XT field
    mim(canvas, 0.6, pad_y, TH_PAD, TH_PAD)
    canvas.box("met3", 4.0, pad_y - 0.65, 4.6, pad_y)
    via2(canvas, 4.3, pad_y - 0.4)
    canvas.box("met2", 4.23, DUMMY_VSS, 4.37, pad_y - 0.4)
    via1(canvas, 4.3, DUMMY_VSS)

    # XTHS and XTHD share TH: strips VDD, TH, VREF under gates VDD and THB
    left, bottom = TH_SWITCH
    device = Fingers(canvas, "p", left, bottom, SWITCH_WIDTH, 0.15, 3)
    canvas.box("nwell", left - 0.4, bottom - 0.4, WIDTH - 0.1, bottom + SWITCH_WIDTH + 1.45)
    vdd_x, th_x, vref_x = device.strips
    dummy_gate, thb_gate = device.gates
    tap_y = device.top + 1.0
    tap(canvas, "n", left - 0.2, WIDTH - 0.3, tap_y)
    canvas.box("li", vdd_x - 0.085, device.top - 0.2, vdd_x + 0.085, tap_y)
    mcon(canvas, left, tap_y)
    wire(canvas, "met1", track["VDD"], tap_y, left, tap_y, 0.26)
    via1(canvas, track["VDD"], tap_y)

    canvas.box("poly", dummy_gate - 0.075, bottom - 0.4, dummy_gate + 0.075, bottom)
    gate_contact(canvas, dummy_gate, bottom - 0.4)
    mcon(canvas, dummy_gate, bottom - 0.4)
    wire(canvas, "met1", track["VDD"], bottom - 0.4, dummy_gate, bottom - 0.4, 0.26)
    via1(canvas, track["VDD"], bottom - 0.4)

    gate_y = device.top + 0.35
    canvas.box("poly", thb_gate - 0.075, device.top, thb_gate + 0.075, gate_y)
    gate_contact(canvas, thb_gate, gate_y)
    mcon(canvas, thb_gate, gate_y)
    wire(canvas, "met1", thb_gate, gate_y, 12.45, gate_y, 0.26)
    via1(canvas, 12.45, gate_y)
    via2(canvas, 12.45, gate_y)
    canvas.box("met3", 12.3, LINES["THB"], 12.6, gate_y)

    mcon(canvas, vref_x, bottom + 0.4)
    wire(canvas, "met1", vref_x, bottom + 0.4, 13.4, bottom + 0.4, 0.26)
    wire(canvas, "met1", 13.4, bottom + 0.4, 13.4, LINES["VREF"], 0.26)
    via1(canvas, 13.4, LINES["VREF"])
    via2(canvas, 13.4, LINES["VREF"])

    # TH in met4
    stack_y = bottom + 1.0
    mcon(canvas, th_x, stack_y)
    via1(canvas, th_x, stack_y)
    via2(canvas, th_x, stack_y)
    via3(canvas, th_x, stack_y)
    canvas.square("met3", th_x, stack_y, 0.5)
    field_input = turn(trim_field.INPUT_X)
    wire(canvas, "met4", dummy.strips[0], TH_RAIL, th_x, TH_RAIL, 0.3)
    for x, y in ((dummy.strips[0], middle), (3.0, pad_y + 0.3), (th_x, stack_y), (field_input, BOTTOM_END)):
        wire(canvas, "met4", x, TH_RAIL, x, y, 0.3)


if __name__ == "__main__":
    build()
