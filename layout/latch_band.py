import os

import klayout.db as db

from shapes import Canvas, ENDCAP, IMPLANT, WELL, contacts, gate_contact, mcon, stack, tap, via1, via2, via3, wire

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "layout", "latch_band.gds")

# FLOOR PLAN
# The core's levels are from the band's centre line. Its RBL half is the upper pair row and the
# left column, with p above the centre line and n below, and the turn about the centre draws the
# TH half. The driver stack stands above the core and the output latch below it.
WIDTH = 14.0
AXIS = 7.0
CORE_HALF = 4.4
REGION = 6.75
VSS_RAIL = 3.0
VDD_RAIL = 3.65
RAIL = 0.45

# LATCH
PAIR_FINGER = 1.5
SIZES = {  # finger widths: two for XRXR, XQ and XQD, three a half for XTAIL, one a half for XTCUT and XRTAIL
    "XRXR": 1.5, "XRTAIL": 0.42, "XPR": 1.0, "XROUTR": 0.42, "XOUTRP": 1.26, "XOUTRN": 0.42, "XNR": 1.0,
    "XTAIL": 1.15, "XTCUT": 1.15, "XNRR": 2.0, "XQDN": 0.84, "XQDP": 1.68, "XSN1": 0.84, "XSP1": 1.68,
    "XCUTN1": 0.42, "XCUTP1": 0.84, "XQN": 0.84, "XQP": 1.68,
}
TAIL_FINGERS = 3  # a half's XTAIL fingers, under the p row's three SAE gates
PAIR_LEFT = 6.425
PAIR_BOTTOM = 0.135
PAD_Y = 2.225  # input and dummy contacts above the upper pair row
COLUMNS = (1.385, 2.375, 3.845)  # output inverter, pull-up and output reset, node and tail resets
P_BOTTOM = 1.0
N_TOP = -1.0
XR_Y = 1.6
OUTR_Y = 0.6  # OUTR crosses to the TH half in met2, OUTT at its image
OUTT_X = 2.085
RBL_X = 5.9  # over the top edge's VDD line, clear of the enable lines
RBL_Y = 4.2
SAE_X = 3.71  # SAE's stack and its riser to XNRR, between two p islands
TAIL_CUT = False  # XTCUT under each tail half, gated by a NOR of OUTRB and OUTTB
CUT_PAD_Y = -0.65
CUT_X = 4.685
CUT_Y = -2.445
CUT_RISER = 5.1
CUT_CROSS = 0.8

# OUTPUT LATCH
LOGIC_VSS = 2.575
LOGIC_N = 3.05
LOGIC_P = 5.27
TRACKS = {"OUTRB": 4.18, "OUTTB": 4.18, "QS": 4.56, "QSB": 4.94}
TURN = 5.45
LOGIC_LEFT = 1.95
Q_LEFT = 8.975
OUTRB_X = 1.75  # clear of the lanes
OUTTB_X = 12.3

# SECOND DRIVER STAGE
DRIVERS = {  # bit: length, n finger, p finger, fingers
    5: (0.15, 1.68, 3.36, 4), 4: (0.15, 1.68, 3.36, 2), 3: (0.15, 1.68, 3.36, 1),
    2: (0.15, 0.84, 1.68, 1), 1: (0.15, 0.42, 0.84, 1), 0: (0.3, 0.42, 0.84, 1),
}
ISLANDS = [[3, 5, 4, 2], [1, 0]]  # a single-finger bit at either end
P_EDGE = 5.5
N_EDGE = 9.0
VDD_BAR = 4.9
VSS_BAR = 9.2
ISLAND_GAP = 0.27
RESET_TAP = 5.77  # XNRR's own n tap, so that XNRT's well is tapped too

# EDGES
TD_X = {0: 8.62, 1: 7.94, 2: 7.26, 3: 6.92, 4: 7.60, 5: 8.28}
TB_X = {0: 5.38, 1: 6.06, 2: 6.74, 3: 7.08, 4: 6.40, 5: 5.72}
LANES = {5: 0.15, 4: 0.55, 2: 0.95, 3: 1.35, 1: 12.65, 0: 13.0}
# Each line's jog and its layer, lowest first. The met1 jogs to the right pass under and over
# XNRT's SAE stack and VDD link, and the two met3 jogs above the output latch's rail find their
# neighbours gone.
JOGS = {0: (0.35, "met1"), 2: (1.04, "met1"), 1: (1.4, "met1"), 4: (1.84, "met1"), 5: (2.5, "met3"),
        3: (3.15, "met3")}
NRR_X = 9.30
TOP_VDD = 5.90
TOP_VSS = 5.22
BOTTOM_VSS = 8.78
BOTTOM_VDD = 8.10
Q_X = 9.12
VDD_LINK = 1.75  # the bottom VDD line's link to the right edge, over T1B's jog
LINKS = {"VDD": 13.4, "VSS": 13.75}  # both halves' rails joined up the right edge


# DEVICES
def diffusion(canvas, kind, left, base, gates, bare=(), down=False, implant=True):
    """Gates (length, width) on one diffusion from base, up or down. Returns strip and gate x.

    A strip between unequal gates is widened, so that the wide gate's drain reaches 0.25 um past
    its poly and the notch keeps 0.075 um from the narrow gate."""
    sign = -1 if down else 1
    widths = [width for length, width in gates]
    strips, centres = [left + 0.145], []
    edge = strips[0] + 0.14
    for index, (length, width) in enumerate(gates):
        centres.append(edge + length / 2)
        half = 0.14 if index == len(gates) - 1 or widths[index + 1] == width else 0.165
        strips.append(edge + length + half)
        edge += length + 2 * half
    for index, (length, width) in enumerate(gates):
        reach = []
        for other in (index - 1, index + 1):
            if other < 0 or other == len(gates):
                reach.append(0.285)
            elif widths[other] < width:
                reach.append(0.25)
            else:
                reach.append(2 * abs(strips[max(index, other)] - centres[index]) - length)
        canvas.box("diff", centres[index] - length / 2 - reach[0], base, centres[index] + length / 2 + reach[1],
                   base + sign * width)
        canvas.box("poly", centres[index] - length / 2, base - sign * ENDCAP, centres[index] + length / 2,
                   base + sign * (width + ENDCAP))
    if implant:
        canvas.box("nsdm" if kind == "n" else "psdm", left - IMPLANT, base - sign * IMPLANT,
                   strips[-1] + 0.145 + IMPLANT, base + sign * (max(widths) + IMPLANT))
    for index, x in enumerate(strips):
        if index not in bare:
            near = min(widths[max(index - 1, 0):index + 1])
            contacts(canvas, x, min(base, base + sign * near), max(base, base + sign * near))
    return strips, centres


def poly(canvas, x, y0, y1):
    canvas.box("poly", x - 0.075, y0, x + 0.075, y1)


def li(canvas, x0, y0, x1, y1):
    wire(canvas, "li", x0, y0, x1, y1, 0.17)


def m1(canvas, x0, y0, x1, y1, width=0.14):
    wire(canvas, "met1", x0, y0, x1, y1, width)


def m2(canvas, x0, y0, x1, y1, width=0.14):
    wire(canvas, "met2", x0, y0, x1, y1, width)


def m3(canvas, x0, y0, x1, y1):
    wire(canvas, "met3", x0, y0, x1, y1, 0.3)


def via1_narrow(canvas, x, y):
    """via1 whose met2 keeps within 0.13 um in x, for lines at a 0.34 um pitch."""
    canvas.square("via1", x, y, 0.15)
    canvas.box("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    canvas.box("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def pad(canvas, x, y, contact=None):
    """Gate contact on the poly at x, with its licon at contact."""
    contact = x if contact is None else contact
    canvas.box("poly", min(x - 0.075, contact - 0.135), y - 0.165, max(x + 0.075, contact + 0.135), y + 0.165)
    gate_contact(canvas, contact, y)


# LATCH
def latch_half(canvas, half):
    """The RBL half of the latch and the core's rails, in core levels."""
    # input pair
    # The dummy gates are poly stripes on the field. On the diffusion they would be devices that
    # the schematic lacks, which LVS does not drop, and the outer strips would load XR and XT.
    (node, tail, far), gates = diffusion(canvas, "n", PAIR_LEFT, PAIR_BOTTOM, [(0.15, PAIR_FINGER)] * 2, implant=False)
    top = PAIR_BOTTOM + PAIR_FINGER
    canvas.box("nsdm", PAIR_LEFT - IMPLANT, 0.0, far + 0.145 + IMPLANT, top + IMPLANT)
    stripes = [PAIR_LEFT - 0.15, far + 0.295]
    for x in gates + stripes:
        poly(canvas, x, 0.0, top + ENDCAP)
    for x in (node, tail, far):
        li(canvas, x, 0.0, x, PAIR_BOTTOM + 0.3)
    for x in (gates[0], stripes[1]):
        poly(canvas, x, top, PAD_Y)
        pad(canvas, x, PAD_Y)
    li(canvas, RBL_X, PAD_Y, gates[0], PAD_Y)
    li(canvas, RBL_X, PAD_Y, RBL_X, RBL_Y)
    stack(canvas, RBL_X, RBL_Y, "met3")
    canvas.box("met3", RBL_X - 0.15, RBL_Y - 0.2, RBL_X + 0.15, half)
    mcon(canvas, stripes[1], PAD_Y)
    m1(canvas, stripes[1], PAD_Y, stripes[1], VSS_RAIL, 0.23)

    # p row
    inverter, outputs, resets = COLUMNS
    (outrb, vdd_inverter), (gate_inverter,) = diffusion(
        canvas, "p", inverter, P_BOTTOM, [(0.15, SIZES["XOUTRP"])], implant=False)
    (vdd_pull, outr_p, vdd_reset), (gate_outt, gate_reset) = diffusion(
        canvas, "p", outputs, P_BOTTOM, [(0.15, SIZES["XPR"]), (0.15, SIZES["XROUTR"])], implant=False)
    (vdd_node, node_p, vdd_tail, tail_p), sae_gates = diffusion(
        canvas, "p", resets, P_BOTTOM, [(0.15, SIZES["XRXR"])] * 2 + [(0.15, SIZES["XRTAIL"])], implant=False)
    tallest = max(SIZES[name] for name in ("XOUTRP", "XPR", "XROUTR", "XRXR", "XRTAIL"))
    canvas.box("psdm", inverter - IMPLANT, P_BOTTOM - IMPLANT, tail_p + 0.145 + IMPLANT, P_BOTTOM + tallest + IMPLANT)

    # n row
    diffusion(canvas, "n", inverter, N_TOP, [(0.15, SIZES["XOUTRN"])], down=True, implant=False)
    (node_n, outr_n), _ = diffusion(canvas, "n", outputs, N_TOP, [(0.15, SIZES["XNR"])], down=True, implant=False)
    if TAIL_CUT:
        tail_gates = [(0.15, SIZES["XTAIL"]), (0.15, SIZES["XTCUT"])]
    else:
        tail_gates = [(0.15, SIZES["XTAIL"])] * TAIL_FINGERS
    strips, tail_centres = diffusion(canvas, "n", tail_p - 0.43 * len(tail_gates) - 0.145, N_TOP, tail_gates,
                                     bare=(1,) if TAIL_CUT else (), down=True, implant=False)
    gate_cut = tail_centres[0]
    # from tail_p leftwards the strips are TAIL, VSS, TAIL, VSS ...
    tail_vss = [strips[0]] if TAIL_CUT else strips[-2::-2]
    tail_inner = [] if TAIL_CUT else strips[-3::-2]
    deepest = max(SIZES[name] for name in ("XOUTRN", "XNR", "XTAIL", "XTCUT"))
    canvas.box("nsdm", inverter - IMPLANT, N_TOP + IMPLANT, PAIR_LEFT - IMPLANT, N_TOP - deepest - IMPLANT)

    # tail, its inner strips joined to tail_p in met1 across the fingers, and the fingers' gates up
    # to the SAE bar under the p row
    li(canvas, tail_p, N_TOP - 0.3, tail_p, P_BOTTOM + 0.3)
    for x in tail_inner:
        mcon(canvas, x, N_TOP - 0.6)
        mcon(canvas, tail_p, N_TOP - 0.6)
        m1(canvas, x, N_TOP - 0.6, tail_p, N_TOP - 0.6)
    for x in tail_centres[:-1] if not TAIL_CUT else []:
        canvas.box("poly", x - 0.075, N_TOP, x + 0.075, P_BOTTOM - 0.2)
    mcon(canvas, tail, 0.0)
    mcon(canvas, tail_p, 0.0)
    m1(canvas, tail_p, 0.0, tail, 0.0)

    # SAE gates joined under the p row
    poly(canvas, sae_gates[2], N_TOP, P_BOTTOM)
    canvas.box("poly", gate_reset - 0.075, P_BOTTOM - 0.28, sae_gates[2] + 0.075, P_BOTTOM - ENDCAP)
    poly(canvas, SAE_X, 0.0, P_BOTTOM - 0.2)
    pad(canvas, SAE_X, 0.0)
    stack(canvas, SAE_X, 0.0, "met4")
    canvas.box("met3", SAE_X - 0.2, -0.31, SAE_X + 0.2, 0.31)

    # tail cut's gate
    # Both halves' gates are joined in met3 through the centre, so CUT couples to both sides alike.
    if TAIL_CUT:
        poly(canvas, gate_cut, N_TOP, CUT_PAD_Y)
        pad(canvas, gate_cut, CUT_PAD_Y)
        mcon(canvas, gate_cut, CUT_PAD_Y)
        m1(canvas, gate_cut, CUT_PAD_Y, gate_cut, CUT_Y)
        via1(canvas, gate_cut, CUT_Y)
        m2(canvas, gate_cut, CUT_Y, CUT_RISER, CUT_Y, 0.37)
        via2(canvas, CUT_RISER, CUT_Y)
        m3(canvas, CUT_RISER, CUT_Y, CUT_RISER, -CUT_CROSS)
        m3(canvas, CUT_RISER, -CUT_CROSS, AXIS, -CUT_CROSS)
        m3(canvas, AXIS, -CUT_CROSS, AXIS, 0.0)

    # integrating node and its spine
    li(canvas, node, 0.0, node, XR_Y)
    mcon(canvas, node_n, -1.5)
    m1(canvas, node_n, -1.5, node_n, XR_Y)
    for x in (node_p, node):
        mcon(canvas, x, XR_Y)
    m1(canvas, node_n, XR_Y, tail + 0.16, XR_Y)
    via1(canvas, tail, XR_Y)
    via2(canvas, tail, XR_Y)
    via3(canvas, tail, XR_Y)
    canvas.box("met3", tail - 0.2, XR_Y - 0.31, tail + 0.2, XR_Y + 0.31)
    canvas.box("met4", tail - 0.15, XR_Y, tail + 0.15, half)

    # OUTT gate, contacted beside the node's met1
    poly(canvas, gate_outt, N_TOP, P_BOTTOM)
    pad(canvas, gate_outt, -OUTR_Y, node_n - 0.07)
    li(canvas, OUTT_X, -OUTR_Y, node_n - 0.07, -OUTR_Y)
    mcon(canvas, OUTT_X, -OUTR_Y)
    via1(canvas, OUTT_X, -OUTR_Y)

    # OUTR
    mcon(canvas, outr_p, 1.2)
    mcon(canvas, outr_n, -1.2)
    m1(canvas, outr_p, 0.0, outr_p, 1.2)
    m1(canvas, outr_n, -1.2, outr_n, 0.0)
    via1(canvas, outr_p, OUTR_Y)
    poly(canvas, gate_inverter, N_TOP, P_BOTTOM)
    pad(canvas, gate_inverter, OUTR_Y, vdd_inverter + 0.04)
    mcon(canvas, vdd_inverter + 0.04, OUTR_Y)
    via1(canvas, vdd_inverter + 0.04, OUTR_Y)
    m2(canvas, vdd_inverter + 0.04, OUTR_Y, WIDTH - OUTT_X, OUTR_Y)
    li(canvas, outrb, N_TOP - 0.3, outrb, P_BOTTOM + 0.3)

    # supplies
    for x in (vdd_inverter, vdd_pull, vdd_reset, vdd_node, vdd_tail):
        li(canvas, x, P_BOTTOM + 0.3, x, VDD_RAIL)
    for x in [vdd_inverter] + tail_vss:
        li(canvas, x, N_TOP - 0.3, x, -VSS_RAIL)
    tap(canvas, "n", inverter, tail_p + 0.115, VDD_RAIL)
    tap(canvas, "p", inverter, tail_p + 0.115, -VSS_RAIL)
    for x in (1.55, 2.45, 3.45, 4.45, 5.3):
        mcon(canvas, x, VDD_RAIL)
        mcon(canvas, x, -VSS_RAIL)
    canvas.box("nwell", inverter - 0.2, P_BOTTOM - WELL, PAIR_LEFT - 0.77, VDD_RAIL + 0.205 + WELL)
    canvas.box("met1", 0.0, VSS_RAIL - RAIL / 2, WIDTH, VSS_RAIL + RAIL / 2)
    canvas.box("met1", 0.0, VDD_RAIL - RAIL / 2, WIDTH, VDD_RAIL + RAIL / 2)


# OUTPUT LATCH
# One row, n on its own VSS rail and p under the core's VDD rail, with met2 tracks between them
# for OUTRB and OUTTB, QS and QSB. Each NOR's output climbs past the tracks in met1 to its p drain.
def cell(canvas, left, n_width, p_width, count, mid=()):
    strips, gates = diffusion(canvas, "n", left, LOGIC_N, [(0.15, n_width)] * count, implant=False)
    diffusion(canvas, "p", left, LOGIC_P, [(0.15, p_width)] * count, bare=mid, implant=False)
    for x in gates:
        poly(canvas, x, LOGIC_N + n_width, LOGIC_P)
    return strips, gates


def track_pad(canvas, gate, contact, net):
    pad(canvas, gate, TRACKS[net], contact)
    mcon(canvas, contact, TRACKS[net])
    via1_narrow(canvas, contact, TRACKS[net])


def output(canvas, n_strip, p_strip, nets=()):
    mcon(canvas, n_strip, LOGIC_N + 0.21)
    mcon(canvas, p_strip, LOGIC_P + 0.3)
    m1(canvas, n_strip, LOGIC_N + 0.21, n_strip, TURN)
    m1(canvas, n_strip, TURN, p_strip, TURN)
    m1(canvas, p_strip, TURN, p_strip, LOGIC_P + 0.3)
    for net in nets:
        via1_narrow(canvas, n_strip, TRACKS[net])


BUFFER_WIDTH = 1.15  # two fingers


def buffer(canvas, left, n_name, p_name, net):
    """An inverter of two fingers with its output on both outer strips, joined over the middle VSS
    strip, and its gates joined at the input's track, contacted over that strip. Returns its x."""
    (out, vss, out_far), gates = cell(canvas, left, SIZES[n_name], SIZES[p_name], 2)
    y = TRACKS[net]
    canvas.box("poly", gates[0] - 0.075, y - 0.165, gates[1] + 0.075, y + 0.165)
    track_pad(canvas, gates[0], vss, net)
    for x in (out, out_far):
        output(canvas, x, x)
    m1(canvas, out, TURN, out_far, TURN)
    return vss


def logic(canvas, vdd_rail):
    """QD, the NOR latch, the cut's NOR and Q, in band levels. Returns where CUT lands, if cut."""
    supplies_n, supplies_p = [], []

    # QS dummy load, drawn as the Q buffer is
    qd_vss = buffer(canvas, LOGIC_LEFT, "XQDN", "XQDP", "QS")
    supplies_n.append(qd_vss)
    supplies_p.append(qd_vss)

    # NOR latch, set side
    left = LOGIC_LEFT + BUFFER_WIDTH + ISLAND_GAP
    (vss, qs, vss_right), (gate_outrb, gate_qsb) = cell(canvas, left, SIZES["XSN1"], SIZES["XSP1"], 2, mid=(1,))
    track_pad(canvas, gate_outrb, vss, "OUTRB")
    track_pad(canvas, gate_qsb, vss_right, "QSB")
    output(canvas, qs, vss_right, ["QS"])
    supplies_n += [vss, vss_right]
    supplies_p.append(vss)
    qsb_start = vss_right
    outrb_end, landing = vss, None

    # tail cut NOR
    left += 1.15 + ISLAND_GAP
    if TAIL_CUT:
        (vss, cut, vss_right), (gate_outrb, gate_outtb) = cell(
            canvas, left, SIZES["XCUTN1"], SIZES["XCUTP1"], 2, mid=(1,))
        track_pad(canvas, gate_outrb, vss, "OUTRB")
        track_pad(canvas, gate_outtb, vss_right, "OUTTB")
        output(canvas, cut, vss_right)
        supplies_n += [vss, vss_right]
        supplies_p.append(vss)
        outrb_end, landing = vss, vss_right

    # NOR latch, reset side, mirrored
    left += 1.15 + ISLAND_GAP + 0.1
    (vss, qsb, vss_right), (gate_qs, gate_outtb) = cell(canvas, left, SIZES["XSN1"], SIZES["XSP1"], 2, mid=(1,))
    track_pad(canvas, gate_qs, vss, "QS")
    track_pad(canvas, gate_outtb, vss_right, "OUTTB")
    output(canvas, qsb, vss, ["QSB"])
    supplies_n += [vss, vss_right]
    supplies_p.append(vss_right)
    qs_end = vss
    outtb_start = landing or vss_right

    # Q buffer
    vss = buffer(canvas, Q_LEFT, "XQN", "XQP", "QSB")
    via1_narrow(canvas, Q_X, LOGIC_N + 0.3)
    supplies_n.append(vss)
    supplies_p.append(vss)

    # tracks
    m2(canvas, OUTRB_X, TRACKS["OUTRB"], outrb_end, TRACKS["OUTRB"])
    m2(canvas, outtb_start, TRACKS["OUTTB"], OUTTB_X, TRACKS["OUTTB"])
    m2(canvas, qd_vss, TRACKS["QS"], qs_end, TRACKS["QS"])
    m2(canvas, qsb_start, TRACKS["QSB"], vss, TRACKS["QSB"])

    # supplies, well and implants
    right = Q_LEFT + BUFFER_WIDTH
    for x in supplies_n:
        li(canvas, x, LOGIC_VSS, x, LOGIC_N + 0.2)
        mcon(canvas, x, LOGIC_VSS)
    for x in supplies_p:
        li(canvas, x, LOGIC_P + 0.5, x, vdd_rail)
        mcon(canvas, x, vdd_rail)
    tap(canvas, "p", LOGIC_LEFT - 0.05, right + 0.05, LOGIC_VSS)
    canvas.box("met1", 0.0, LOGIC_VSS - RAIL / 2, WIDTH, LOGIC_VSS + RAIL / 2)
    n_widths = [SIZES[name] for name in ("XQDN", "XSN1", "XCUTN1", "XQN")]
    p_widths = [SIZES[name] for name in ("XQDP", "XSP1", "XCUTP1", "XQP")]
    canvas.box("nsdm", LOGIC_LEFT - IMPLANT, LOGIC_N - IMPLANT, right + IMPLANT, LOGIC_N + max(n_widths) + IMPLANT)
    canvas.box("psdm", LOGIC_LEFT - IMPLANT, LOGIC_P - IMPLANT, right + IMPLANT, LOGIC_P + max(p_widths) + IMPLANT)
    canvas.box("nwell", LOGIC_LEFT - WELL, LOGIC_P - WELL, right + WELL, vdd_rail - 0.35)
    return landing


# SECOND DRIVER STAGE
# Inverters turned a quarter and stacked up from the core. Their fingers run across the band with
# p on the left and n on the right, and each drain is joined in li over the middle, where its edge
# line lands.
def drivers(canvas, base, top):
    """The stack from base up, in band levels. Returns each bit's gate contact and the stack's height."""
    outer = canvas.trans
    canvas.trans = outer * db.DCplxTrans(1, 90, True, db.DVector(0.0, base))
    level = 0.0
    pads, drains = {}, {}
    for island in ISLANDS:
        nets, owners = ["D" if DRIVERS[island[0]][3] % 2 else "S"], []
        for bit in island:
            for finger in range(DRIVERS[bit][3]):
                nets.append("D" if nets[-1] == "S" else "S")
                owners.append(bit)
        lengths = [DRIVERS[bit][0] for bit in owners]
        p_gates = [(length, DRIVERS[bit][2]) for length, bit in zip(lengths, owners)]
        n_gates = [(length, DRIVERS[bit][1]) for length, bit in zip(lengths, owners)]
        strips, gates = diffusion(canvas, "p", level, P_EDGE, p_gates, down=True, implant=False)
        diffusion(canvas, "n", level, N_EDGE, n_gates, implant=False)
        for x, length in zip(gates, lengths):
            canvas.box("poly", x - length / 2, P_EDGE, x + length / 2, N_EDGE)
        for index, (x, net) in enumerate(zip(strips, nets)):
            if net == "D":
                li(canvas, x, P_EDGE - 0.3, x, N_EDGE + 0.3)
                drains.setdefault(owners[max(index - 1, 0)], []).append(base + x)
            else:
                mcon(canvas, x, VDD_BAR)
                mcon(canvas, x, VSS_BAR)

        # gate bars toward the lanes
        nearest = {}
        for bit in island:
            length, n_width, p_width, fingers = DRIVERS[bit]
            mine = [x for x, owner in zip(gates, owners) if owner == bit]
            middle = (mine[0] + mine[-1]) / 2
            if LANES[bit] < AXIS:
                own, edge, sign = P_EDGE - p_width, P_EDGE - max(DRIVERS[other][2] for other in island), -1
            else:
                own, edge, sign = N_EDGE + n_width, N_EDGE + max(DRIVERS[other][1] for other in island), 1
            further = 0.7 if abs(middle - nearest.get(sign, -9.0)) < 0.64 else 0.0  # npc clear of the last contact
            nearest[sign] = middle
            bar = edge + sign * (0.205 + further)
            contact = edge + sign * (0.445 + further)
            for x in mine:
                canvas.box("poly", x - length / 2, own, x + length / 2, bar)
            canvas.box("poly", mine[0] - length / 2, bar - 0.075, mine[-1] + length / 2, bar + 0.075)
            poly(canvas, middle, bar, contact)
            pad(canvas, middle, contact)
            pads[bit] = (contact, base + middle)
        level = strips[-1] + 0.145 + ISLAND_GAP

    # supplies, well and implants
    widest = max(DRIVERS[bit][2] for bit in DRIVERS)
    stack_top = level - ISLAND_GAP
    canvas.box("psdm", -IMPLANT, P_EDGE - widest - IMPLANT, stack_top + IMPLANT, P_EDGE + IMPLANT)
    canvas.box("nsdm", -IMPLANT, N_EDGE - IMPLANT, stack_top + IMPLANT, N_EDGE + widest / 2 + IMPLANT)
    canvas.box("nwell", VDD_RAIL - CORE_HALF, P_EDGE - widest - WELL, stack_top + WELL, P_EDGE + WELL)
    canvas.box("met1", VDD_RAIL - CORE_HALF, VDD_BAR - 0.07, stack_top, VDD_BAR + 0.07)
    canvas.box("met1", 0.0, VSS_BAR - 0.07, stack_top, VSS_BAR + 0.07)
    canvas.trans = outer

    # lanes and edge lines
    for bit, (x, y) in pads.items():
        mcon(canvas, x, y)
        m1(canvas, x, y, LANES[bit], y, 0.26)
        via1_narrow(canvas, LANES[bit], y)
    for bit, levels in drains.items():
        for y in levels:
            mcon(canvas, TD_X[bit], y)
            via1_narrow(canvas, TD_X[bit], y)
        canvas.box("met2", TD_X[bit] - 0.07, min(levels), TD_X[bit] + 0.07, top)
    return pads, level


def reset(canvas, base, centre, height):
    """XNRR at the top edge, turned like the drivers, in band levels."""
    outer = canvas.trans
    canvas.trans = outer * db.DCplxTrans(1, 90, True, db.DVector(0.0, base))
    (vdd, nrr), (gate,) = diffusion(canvas, "p", 0.0, P_EDGE, [(0.15, SIZES["XNRR"])], down=True, implant=False)
    edge = P_EDGE - SIZES["XNRR"]
    canvas.box("psdm", -IMPLANT - ISLAND_GAP, edge - IMPLANT, nrr + 0.145 + IMPLANT, P_EDGE + IMPLANT)
    canvas.box("nwell", -WELL - ISLAND_GAP, edge - WELL, nrr + 0.145 + WELL, RESET_TAP + 0.48 + WELL)
    li(canvas, nrr, P_EDGE - 0.3, nrr, NRR_X + 0.1)
    li(canvas, vdd, P_EDGE - 0.3, vdd, RESET_TAP + 0.2)
    poly(canvas, gate, edge - 0.445, edge)
    pad(canvas, gate, edge - 0.445)
    canvas.trans = outer
    tap(canvas, "n", RESET_TAP, RESET_TAP + 0.48, base + vdd)
    mcon(canvas, VDD_BAR, base + vdd)
    m1(canvas, VDD_BAR, base + vdd, TOP_VDD, base + vdd)
    via1_narrow(canvas, TOP_VDD, base + vdd)
    canvas.box("met2", TOP_VDD - 0.07, base + vdd, TOP_VDD + 0.07, height)
    mcon(canvas, NRR_X, base + nrr)
    via1_narrow(canvas, NRR_X, base + nrr)
    canvas.box("met2", NRR_X - 0.07, base + nrr, NRR_X + 0.07, height)

    # SAE from the centre line, clear of XR
    stack(canvas, edge - 0.445, base + gate, "met4")
    canvas.box("met3", edge - 0.645, base + gate - 0.31, edge - 0.245, base + gate + 0.31)
    canvas.box("met4", min(SAE_X - 0.15, edge - 0.61), base + gate - 0.165, max(SAE_X + 0.15, edge - 0.28),
               base + gate + 0.165)
    canvas.box("met4", SAE_X - 0.15, centre, SAE_X + 0.15, base + gate)


# BAND
def draw_band(canvas, bottom):
    height = 2 * (CORE_HALF + REGION)
    centre = height / 2
    outer = canvas.trans
    band = outer * db.DCplxTrans(db.DVector(0.0, bottom))
    for turn in (0, 180):
        canvas.trans = band * db.DCplxTrans(1, turn, False, db.DVector(WIDTH if turn else 0.0, centre))
        latch_half(canvas, centre)
    canvas.trans = band
    canvas.box("met4", 0.0, centre - 0.15, WIDTH, centre + 0.15)
    pads, level = drivers(canvas, centre + CORE_HALF, height)
    for turn in (0, 180):
        canvas.trans = band * db.DCplxTrans(1, turn, False, db.DVector(WIDTH if turn else 0.0, height if turn else 0.0))
        reset(canvas, centre + CORE_HALF + level, centre, height)
    canvas.trans = band

    # top edge supplies
    # VDD leaves from XNRR's tap, above the RBL stack that stands on this line's place
    canvas.box("met2", TOP_VSS - 0.07, centre + VSS_RAIL, TOP_VSS + 0.07, height)
    via1_narrow(canvas, TOP_VSS, centre + VSS_RAIL)
    # the drivers' VSS bar joins the core's rail in met2, over the VDD rail between them
    m2(canvas, VSS_BAR, centre + VSS_RAIL, VSS_BAR, centre + CORE_HALF)
    via1_narrow(canvas, VSS_BAR, centre + VSS_RAIL)
    via1_narrow(canvas, VSS_BAR, centre + CORE_HALF)

    # output latch
    landing = logic(canvas, centre - VDD_RAIL)
    if TAIL_CUT:
        m2(canvas, CUT_X, centre + CUT_Y, CUT_X, LOGIC_P + 2.0)
        m2(canvas, CUT_X, LOGIC_P + 2.0, landing, LOGIC_P + 2.0)
        m2(canvas, landing, LOGIC_P + 0.3, landing, LOGIC_P + 2.0)
        via1_narrow(canvas, landing, LOGIC_P + 0.3)
    outrb = COLUMNS[0] + 0.145
    mcon(canvas, outrb, centre - 1.1)
    m1(canvas, outrb, centre - 1.1, OUTRB_X, centre - 1.1, 0.26)
    via1_narrow(canvas, OUTRB_X, centre - 1.1)
    m2(canvas, OUTRB_X, TRACKS["OUTRB"], OUTRB_X, centre - 1.1)
    mcon(canvas, WIDTH - outrb, centre - 1.3)
    m1(canvas, OUTTB_X, centre - 1.3, WIDTH - outrb, centre - 1.3, 0.26)
    via1_narrow(canvas, OUTTB_X, centre - 1.3)
    m2(canvas, OUTTB_X, TRACKS["OUTTB"], OUTTB_X, centre - 1.3)

    # bottom edge and rail links
    canvas.box("met2", BOTTOM_VSS - 0.07, 0.0, BOTTOM_VSS + 0.07, LOGIC_VSS)
    via1_narrow(canvas, BOTTOM_VSS, LOGIC_VSS)
    canvas.box("met2", BOTTOM_VDD - 0.07, 0.0, BOTTOM_VDD + 0.07, VDD_LINK)
    canvas.box("met2", Q_X - 0.07, 0.0, Q_X + 0.07, LOGIC_N + 0.3)
    m1(canvas, BOTTOM_VDD, VDD_LINK, LINKS["VDD"], VDD_LINK)
    for x in (BOTTOM_VDD, LINKS["VDD"]):
        via1_narrow(canvas, x, VDD_LINK)
    m2(canvas, LINKS["VDD"], VDD_LINK, LINKS["VDD"], centre + VDD_RAIL)
    m2(canvas, LINKS["VSS"], LOGIC_VSS, LINKS["VSS"], centre + VSS_RAIL)
    via1_narrow(canvas, LINKS["VSS"], LOGIC_VSS)
    for net, rail in (("VDD", VDD_RAIL), ("VSS", VSS_RAIL)):
        via1_narrow(canvas, LINKS[net], centre - rail)
        via1_narrow(canvas, LINKS[net], centre + rail)

    # T0B to T5B up to the drivers' gates
    for bit, (jog, layer) in JOGS.items():
        x, lane = TB_X[bit], LANES[bit]
        canvas.box("met2", x - 0.07, 0.0, x + 0.07, jog)
        if layer == "met3":
            m2(canvas, x, jog, x - 0.05, jog)
            via2(canvas, x - 0.05, jog)
            m3(canvas, lane, jog, x - 0.05, jog)
            via2(canvas, lane, jog)
        else:
            via1_narrow(canvas, x, jog)
            m1(canvas, x, jog, lane, jog)
            via1_narrow(canvas, lane, jog)
        m2(canvas, lane, jog, lane, pads[bit][1])
    canvas.trans = outer
    return height


if __name__ == "__main__":
    canvas = Canvas("latch_band")
    height = draw_band(canvas, 0.0)
    top, bottom = height - 0.1, 0.1
    labels = [("met4", "XR", AXIS, top), ("met4", "XT", AXIS, bottom), ("met4", "SAE", 0.1, height / 2),
              ("met3", "RBL", RBL_X, top), ("met3", "TH", WIDTH - RBL_X, bottom),
              ("met2", "NRR", NRR_X, top), ("met2", "NRT", WIDTH - NRR_X, bottom), ("met2", "Q", Q_X, bottom),
              ("met2", "VDD", TOP_VDD, top), ("met2", "VDD", BOTTOM_VDD, bottom),
              ("met2", "VSS", TOP_VSS, top), ("met2", "VSS", BOTTOM_VSS, bottom)]
    for bit in DRIVERS:
        labels += [("met2", "T%dD" % bit, TD_X[bit], top), ("met2", "T%dB" % bit, TB_X[bit], bottom)]
    for layer, text, x, y in labels:
        canvas.label(layer, text, x, y)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    canvas.write(OUTPUT)
