#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# guasm_core.py  GUASM core layout, headers, ring, level shifter
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import gdstk

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

DNWELL = (64, 18)
NWELL  = (64, 20)
DIFF   = (65, 20)
TAP    = (65, 44)
POLY   = (66, 20)
LICON  = (66, 44)
NPC    = (95, 20)
NSDM   = (93, 44)
PSDM   = (94, 20)
LI     = (67, 20)
MCON   = (67, 44)
MET1   = (68, 20)
VIA1   = (68, 44)
MET2   = (69, 20)
VIA2   = (69, 44)
MET3   = (70, 20)
VIA3   = (70, 44)
MET4   = (71, 20)
CAPM   = (89, 44)
LABEL  = 5                    # text purpose of a metal

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

MIM_SIDE   = 1.76             # ring load, every node
MIM_PITCH  = MIM_SIDE + 0.84  # capm spacing

W_HEADER   = 8.0              # header finger, eight a side
L_HEADER   = 0.25
FINGERS    = 8
NAND       = (1.68, 0.40)     # every NAND device, w and l
# Ring fingers stay at 0.84 um. Fingers of 0.42 um fall in the kit's
# narrow-width bins, whose wider process and temperature spread cost about
# 12% of df/dV at ss, 105 C, 1.98 V for the same fastest corner.
RING_P     = (0.84, 0.40)     # stage PMOS finger, two a stage
RING_N     = (0.84, 0.40)     # stage NMOS finger, two a stage
TAP_P      = (0.84, 0.15)     # tap PMOS
TAP_N      = (0.84, 0.15)     # tap NMOS
STRIPS     = 1                # PMOS diffusion strips under the ring fingers
INPUT_P    = (0.84, 0.25)     # up-shifter input inverter
INPUT_N    = (0.42, 0.15)
PAIR_N     = (1.00, 0.15)     # up-shifter input pair
LOAD_P     = (0.42, 0.25)     # up-shifter cross-coupled loads
PULL_P     = (0.84, 0.50)     # up-shifter power-up pull
KEEP_N     = (0.42, 0.15)     # up-shifter keeper
DRIVER_P   = (1.00, 0.25)     # header gate driver
DRIVER_N   = (0.50, 0.15)
SHIFT_IN   = (0.84, 0.15)     # level shifter input pair
SHIFT_LOAD = (0.42, 0.15)     # level shifter loads
OUT_P      = (0.84, 0.15)     # level shifter output buffer
OUT_N      = (1.26, 0.15)

# ------------------------------------------------------------------------------
# Rules and pitches
# ------------------------------------------------------------------------------

GRID       = 0.005
CHANNEL    = 1.15             # two gate pad levels between the diffusions
PAD_SHIFT  = 0.30             # gate pad off the gate, over the source
SD_END     = 0.30             # diffusion beyond the outer gates
SD_MID     = 0.31             # diffusion between two gates
SD_SHARE   = 0.33             # tap and stage source
RAIL       = 0.41             # tap and rail height
DNW_GAP    = 4.60             # deep n-well to other n-well, 4.5 in the kit
DNW_OUT    = 0.40             # tub n-well beyond the deep n-well
DNW_IN     = 1.03             # tub n-well inside the deep n-well


def snap(value):
    return round(value / GRID) * GRID


# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------

def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, side):
    x, y = snap(x), snap(y)
    rect(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def wire(cell, layer, points, width):
    """Manhattan path as rectangles, square ends grown by half the width."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        rect(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=LABEL))


# ------------------------------------------------------------------------------
# Contacts and vias
# ------------------------------------------------------------------------------

def via1(cell, x, y, vertical=True):
    square(cell, VIA1, x, y, 0.15)
    long, short = 0.32, 0.26
    wx, wy = (short, long) if vertical else (long, short)
    rect(cell, MET1, x - wx / 2, y - wy / 2, x + wx / 2, y + wy / 2)
    rect(cell, MET2, x - long / 2, y - short / 2, x + long / 2, y + short / 2)


def via2(cell, x, y):
    square(cell, VIA2, x, y, 0.20)
    rect(cell, MET2, x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    square(cell, MET3, x, y, 0.50)


def via3(cell, x, y):
    square(cell, VIA3, x, y, 0.20)
    square(cell, MET3, x, y, 0.50)
    square(cell, MET4, x, y, 0.50)


def stack(cell, x, y, top=MET4):
    """met2 to met3 or met4 at one point."""
    via2(cell, x, y)
    if top == MET4:
        via3(cell, x, y)


def pad(cell, x, y, stub=None):
    """Poly contact up to met1, with an optional met1 stub to height stub."""
    rect(cell, POLY, x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    square(cell, LICON, x, y, 0.17)
    rect(cell, LI, x - 0.165, y - 0.125, x + 0.165, y + 0.125)
    square(cell, MCON, x, y, 0.17)
    square(cell, MET1, x, y, 0.29)
    if stub is not None:
        rect(cell, MET1, x - 0.13, y, x + 0.13, stub)


def column(cell, x, y0, y1, kind, reach=None):
    """Contacts of one source or drain: licons over y0..y1 of diffusion, then
    li to height reach ('li'), or a met1 strip over reach ('m1')."""
    count = max(1, int((y1 - y0 - 0.33) / 0.34 + 1e-6) + 1)
    span = 0.17 + (count - 1) * 0.34
    first = snap((y0 + y1) / 2 - span / 2)
    for index in range(count):
        rect(cell, LICON, x - 0.085, first + index * 0.34, x + 0.085, first + index * 0.34 + 0.17)
    low, high = first - 0.10, first + span + 0.10
    if kind == "li" and reach is not None:
        low, high = min(low, reach), max(high, reach)
    rect(cell, LI, x - 0.085, low, x + 0.085, high)
    if kind == "m1":
        extent = first - 0.10, first + span + 0.10
        mcons = max(1, int((extent[1] - extent[0] - 0.17) / 0.36 + 1e-6) + 1)
        mspan = 0.17 + (mcons - 1) * 0.36
        mfirst = snap((extent[0] + extent[1]) / 2 - mspan / 2)
        for index in range(mcons):
            rect(cell, MCON, x - 0.085, mfirst + index * 0.36, x + 0.085, mfirst + index * 0.36 + 0.17)
        low, high = mfirst - 0.06, mfirst + mspan + 0.06
        if reach is not None:
            low, high = min(low, reach[0]), max(high, reach[1])
        if high - low < 0.40:
            middle = (low + high) / 2
            low, high = middle - 0.20, middle + 0.20
        rect(cell, MET1, x - 0.13, low, x + 0.13, high)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def mos(cell, x, y, w, l, columns, fingers=1, poly=None):
    """Transistor with diffusion from (x, y), w tall, fingers vertical.
    columns: one (kind, reach) a source or drain, left to right, or None.
    poly: (low, high) of every finger, default the 0.13 um end caps.
    Returns the finger centres, the column centres and the right edge."""
    width = 2 * SD_END + fingers * l + (fingers - 1) * SD_MID
    rect(cell, DIFF, x, y, x + width, y + w)
    low, high = poly if poly else (y - 0.13, y + w + 0.13)
    gates = [x + SD_END + l / 2 + index * (l + SD_MID) for index in range(fingers)]
    for gate in gates:
        rect(cell, POLY, gate - l / 2, min(low, y - 0.13), gate + l / 2, max(high, y + w + 0.13))
    centres = [x + 0.145] + [gate + l / 2 + 0.155 for gate in gates]
    for centre, spec in zip(centres, columns):
        if spec:
            column(cell, centre, y, y + w, *spec)
    return gates, centres, x + width


def link(cell, x0, x1, y, height=0.15):
    """Poly strip joining a pad to a finger in the channel; a pad's own
    bridge is full height, so no notch is left beside the finger."""
    rect(cell, POLY, min(x0, x1) - 0.075, y - height / 2, max(x0, x1) + 0.075, y + height / 2)


def rail(cell, x0, x1, y0, y1, tap=None):
    """li and met1 supply rail, over a tap strip of type tap ('n', 'p')."""
    rect(cell, LI, x0, y0, x1, y1)
    rect(cell, MET1, x0, y0, x1, y1)
    middle = (y0 + y1) / 2
    count = int((x1 - x0 - 0.17 - 0.12) / 0.36) + 1
    start = snap((x0 + x1) / 2 - (count - 1) * 0.18)
    for index in range(count):
        square(cell, MCON, start + index * 0.36, middle, 0.17)
    if tap:
        rect(cell, TAP, x0, y0, x1, y1)
        count = int((x1 - x0 - 0.17 - 0.24) / 0.34) + 1
        start = snap((x0 + x1) / 2 - (count - 1) * 0.17)
        for index in range(count):
            square(cell, LICON, start + index * 0.34, middle, 0.17)
        implant = PSDM if tap == "p" else NSDM
        rect(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)


def mim(cell, x, y, side, contact):
    """MIM capacitor centred on (x, y), its via3 at height contact; the met3
    plate below is drawn by the caller."""
    rect(cell, CAPM, x - side / 2, y - side / 2, x + side / 2, y + side / 2)
    square(cell, VIA3, x, contact, 0.20)
    square(cell, MET4, x, contact, 0.50)


# ------------------------------------------------------------------------------
# Row frame
# ------------------------------------------------------------------------------
# Every row has its NMOS below a gate channel and its PMOS above, each band
# aligned on the channel, with a rail at both ends. Sources reach their rail in
# li, so met1 is free over them for the gate stubs.

N_TOP    = 2.38
P_BOT    = N_TOP + CHANNEL
PAD_N    = N_TOP + 0.28
PAD_P    = P_BOT - 0.325
RAIL_N   = (0.0, RAIL)
RAIL_P   = (P_BOT + 1.68 + 0.27, P_BOT + 1.68 + 0.27 + RAIL)
MID_N    = sum(RAIL_N) / 2
MID_P    = sum(RAIL_P) / 2
LOW      = RAIL_N[1] + 0.14
HIGH     = RAIL_P[0] - 0.14
TRACKS_N = (0.75, 1.15, 1.55, 1.95)
TRACKS_P = (3.73, 4.15, 4.57, 4.99)


def fet(cell, kind, drain, w, l, reach, pad_at=None, stub=None, shared=False):
    """Row transistor with its drain column at x = drain and source to the left.
    reach: the drain's met1 strip (low, high). pad_at: 'n' or 'p' pad level.
    shared: the finger runs through the channel to the other band's device."""
    right = drain + 0.145
    left = right - 2 * SD_END - l
    bottom = N_TOP - w if kind == "n" else P_BOT
    gate = right - SD_END - l / 2
    level = {"n": PAD_N, "p": PAD_P}.get(pad_at)
    if shared:
        extent = (N_TOP - w, P_BOT - 0.15) if kind == "n" else (N_TOP + 0.15, P_BOT + w)
    elif level is not None:
        extent = (N_TOP - w, level + 0.165) if kind == "n" else (level - 0.165, P_BOT + w)
    else:
        extent = None
    source = ("li", MID_N if kind == "n" else MID_P)
    mos(cell, left, bottom, w, l, [source, ("m1", reach)], poly=extent)
    if level is not None:
        pad(cell, gate - PAD_SHIFT, level, stub)
        link(cell, gate - PAD_SHIFT, gate, level, 0.33)
    return gate


def pad_x(drain, device):
    """Gate pad of a row transistor with its drain column at drain."""
    return drain - 0.155 - device[1] / 2 - PAD_SHIFT


def track(cell, y, xs, span=None):
    """met2 track at height y with a via1 to met1 at every x of xs."""
    low, high = min(xs), max(xs)
    if span:
        low, high = min(low, span[0]), max(high, span[1])
    rect(cell, MET2, low - 0.16, y - 0.13, high + 0.16, y + 0.13)
    for x in xs:
        via1(cell, x, y)


def implants(cell, x0, x1, n_low, p_high, p_bot=P_BOT):
    rect(cell, NSDM, x0, n_low - 0.125, x1, N_TOP + 0.125)
    rect(cell, PSDM, x0, p_bot - 0.125, x1, p_high + 0.125)
    rect(cell, NPC, x0, N_TOP + 0.06, x1, p_bot - 0.06)


# ------------------------------------------------------------------------------
# Ring row in the tub
# ------------------------------------------------------------------------------
# The ring is folded, NAND, s2, s5, s3, s4, so no node spans the row, and every
# node gets a track of the same length. The ring has a channel of its own, as
# short as one pad level allows. Each stage is two fingers about its drain over
# one NMOS and one PMOS strip, and shares a source with the tap of its input
# node; the pad between the tap and the stage is the node's input. Stages pair
# up back to back on their outer sources.

P_RING   = N_TOP + 0.61       # ring PMOS band, one pad level below it
P_STRIPS = [P_RING + (RING_P[0] + 0.27) * k for k in range(STRIPS)]
P_TOP    = P_STRIPS[-1] + RING_P[0]
T0       = -6.325             # tap buffer at the row's start
P_NAND   = T0 + 1.02
TAP_GATE = (SD_END, SD_END + TAP_P[1])
STAGE_G1 = (TAP_GATE[1] + SD_SHARE, TAP_GATE[1] + SD_SHARE + RING_P[1])
STAGE_G2 = (STAGE_G1[1] + SD_MID, STAGE_G1[1] + SD_MID + RING_P[1])
STAGE_W  = STAGE_G2[1] + SD_END   # tap and two stage fingers on one diffusion
PITCH    = STAGE_W + 0.27
PAIR     = STAGE_W - 0.29     # second stage of a pair, sharing a source
SLOTS    = [P_NAND + 3.0 + offset for offset in (0.0, PAIR, PITCH + PAIR, PITCH + 2 * PAIR)]
MIRRORED = [False, True, False, True]
LATCH    = SLOTS[-1] + STAGE_W + 0.88
# Node wiring is trimmed to n1's, which carries the NAND's drain and its first
# metal, so n1's track spans its pins alone. The other tracks grow past their
# pins (negative to the left), and n2 and n5, boxed in on their lines, also get
# a met2 stub under the MIM riser (negative downwards). Set on the extracted
# core to hold every node within 5% of the others.
GROW     = {"n1": 0.00, "n2": 0.00, "n3": 3.50, "n4": 0.90, "n5": 0.20}
STUB     = {"n2": 1.70, "n5": -0.80}
RING_UP  = (PAD_N - 0.42, PAD_N + 0.42)    # node tracks beside the pads
CAPM_LOW = RING_UP[1] + 0.25 + 1.35        # capm spacing to the node stacks


def strip_columns(cell, x, kind, reach):
    """Contacts of one column over every PMOS strip, joined across the gaps."""
    for bottom in P_STRIPS:
        column(cell, x, bottom, bottom + RING_P[0], kind, reach if bottom == P_RING else None)
    rect(cell, LI, x - 0.085, P_RING + 0.1, x + 0.085, P_TOP - 0.1)


def ring_tap(cell, drain, stub=None):
    """Tap buffer: one finger over the PMOS strips and the NMOS."""
    right = drain + 0.145
    left = right - 2 * SD_END - TAP_P[1]
    gate = right - SD_END - TAP_P[1] / 2
    for bottom in P_STRIPS:
        rect(cell, DIFF, left, bottom, right, bottom + TAP_P[0])
    rect(cell, DIFF, left, N_TOP - TAP_N[0], right, N_TOP)
    rect(cell, POLY, gate - TAP_P[1] / 2, N_TOP - TAP_N[0] - 0.13, gate + TAP_P[1] / 2, P_TOP + 0.13)
    strip_columns(cell, left + 0.145, "li", MID_P)
    strip_columns(cell, drain, "m1", (N_TOP - 0.20, P_TOP))
    column(cell, left + 0.145, N_TOP - TAP_N[0], N_TOP, "li", MID_N)
    column(cell, drain, N_TOP - TAP_N[0], N_TOP, "m1", (LOW, P_RING + 0.20))
    pad(cell, gate - PAD_SHIFT, PAD_N, stub)
    link(cell, gate - PAD_SHIFT, gate, PAD_N, 0.33)
    return gate


def slot(cell, x, mirrored, stub):
    """Tap and stage on one diffusion, tap on the left unless mirrored.
    Returns the input pad and the stage drain."""
    at = (lambda u: x + STAGE_W - u) if mirrored else (lambda u: x + u)
    box = lambda layer, u0, y0, u1, y1: rect(cell, layer, at(u0), y0, at(u1), y1)
    gates = [TAP_GATE, STAGE_G1, STAGE_G2]

    for bottom in P_STRIPS:
        box(DIFF, 0.0, bottom, STAGE_W, bottom + RING_P[0])
    box(DIFF, 0.0, N_TOP - RING_N[0], STAGE_W, N_TOP)
    for low, high in gates:
        box(POLY, low, N_TOP - RING_N[0] - 0.13, high, P_TOP + 0.13)

    spare = at(0.145)
    source = at((TAP_GATE[1] + STAGE_G1[0]) / 2)
    drain = at((STAGE_G1[1] + STAGE_G2[0]) / 2)
    end = at(STAGE_G2[1] + 0.155)
    for x_col, kind in ((spare, "m1"), (drain, "m1")):
        strip_columns(cell, x_col, kind, (N_TOP - 0.20, P_TOP))
        column(cell, x_col, N_TOP - RING_N[0], N_TOP, kind, (N_TOP - RING_N[0], P_RING + 0.20))
    for x_col in (source, end):
        strip_columns(cell, x_col, "li", MID_P)
        column(cell, x_col, N_TOP - RING_N[0], N_TOP, "li", MID_N)

    pad(cell, source, PAD_N, stub)
    box(POLY, TAP_GATE[0], PAD_N - 0.165, STAGE_G1[1], PAD_N + 0.165)
    box(POLY, STAGE_G1[1], PAD_N - 0.075, STAGE_G2[0], PAD_N + 0.075)
    return source, drain


def ring_row(cell):
    heights = node_heights()
    pins = {}

    # tap buffer driving the shifter
    drain = T0 + 2 * SD_END + TAP_P[1] - 0.145
    gate = ring_tap(cell, drain, TRACKS_N[0])
    pins["tap6"] = (gate - PAD_SHIFT, drain)

    # NAND, enable then n5; n1 leaves the NMOS stack on the right and joins
    # the PMOS drain between the fingers
    w, l = NAND
    gates, centres, right = mos(cell, P_NAND, N_TOP - w, w, l,
                                [("li", MID_N), ("li", None), ("m1", (N_TOP - w, RING_UP[1] + 0.16))],
                                fingers=2, poly=(N_TOP - w, P_RING - 0.15))
    mos(cell, P_NAND, P_RING, w, l, [("li", MID_P), ("m1", (PAD_N, P_RING + w)), ("li", MID_P)],
        fingers=2, poly=(N_TOP + 0.15, P_RING + w))
    wire(cell, MET1, [(centres[2], PAD_N), (centres[1], PAD_N)], 0.26)
    pad(cell, gates[0] - PAD_SHIFT, PAD_N, TRACKS_N[1])
    link(cell, gates[0] - PAD_SHIFT, gates[0], PAD_N, 0.33)

    # tap buffer of n5 beside it, its gate joined to the NAND's second finger
    drain = right + 0.27 + 2 * SD_END + TAP_P[1] - 0.145
    gate = ring_tap(cell, drain, heights["n5"])
    link(cell, gates[1], gate, PAD_N)
    pins["n1"] = centres[2]
    pins["en"] = gates[0] - PAD_SHIFT
    pins["n5_in"] = gate - PAD_SHIFT
    pins["inb"] = drain

    # stages, each with the tap of its input node
    stages = [("s2", "n1", "n2"), ("s5", "n4", "n5"), ("s3", "n2", "n3"), ("s4", "n3", "n4")]
    for (stage, node_in, node_out), x, mirrored in zip(stages, SLOTS, MIRRORED):
        pins[node_in + "_in"], pins[node_out] = slot(cell, x, mirrored, heights[node_in])
    ring_end = SLOTS[-1] + STAGE_W
    implants(cell, T0 - 0.125, ring_end + 0.135, N_TOP - NAND[0], P_RING + NAND[0], P_RING)

    # enable latch, the up-shifter's own part in the tub
    d1, d2, d3 = LATCH + 0.595, LATCH + 1.715, LATCH + 3.085
    fet(cell, "p", d1, *LOAD_P, (N_TOP - 0.20, HIGH), "p", TRACKS_P[2])
    fet(cell, "n", d1, *PAIR_N, (LOW, P_BOT + 0.20), "n", TRACKS_N[2])
    fet(cell, "p", d2, *LOAD_P, (N_TOP - 0.20, HIGH), "p", TRACKS_P[1])
    fet(cell, "n", d2, *PAIR_N, (LOW, P_BOT + 0.20), "n", TRACKS_N[3])
    fet(cell, "p", d3, *PULL_P, (P_BOT, HIGH), "p", TRACKS_P[3])
    fet(cell, "n", d3, *KEEP_N, (LOW, N_TOP), "n", TRACKS_N[0])
    pins["latch"] = dict(d1=d1, d2=d2, d3=d3, p1=pad_x(d1, LOAD_P), n1=pad_x(d1, PAIR_N),
                         p2=pad_x(d2, LOAD_P), n2=pad_x(d2, PAIR_N), p3=pad_x(d3, PULL_P), n3=pad_x(d3, KEEP_N))
    right = d3 + 0.145
    implants(cell, ring_end + 0.135, right + 0.125, N_TOP - PAIR_N[0], P_BOT + PULL_P[0])
    return pins, ring_end, right


def node_heights():
    return {"n1": RING_UP[1], "n2": RING_UP[1], "n3": RING_UP[1], "n4": RING_UP[0], "n5": RING_UP[0]}


def tub(cell):
    pins, ring_end, right = ring_row(cell)
    latch = pins["latch"]

    # deep n-well tub, its n-well ring at VR and the PMOS bands
    dnw = (T0 - 0.39 - DNW_IN, RAIL_N[0] - 0.18 - DNW_IN, right + 0.39 + DNW_IN, RAIL_P[1] + 0.18 - DNW_OUT)
    rect(cell, DNWELL, *dnw)
    outer = (dnw[0] - DNW_OUT, dnw[1] - DNW_OUT, dnw[2] + DNW_OUT, dnw[3] + DNW_OUT)
    hole = (dnw[0] + DNW_IN, dnw[1] + DNW_IN, dnw[2] - DNW_IN, P_BOT - 0.18)
    rect(cell, NWELL, outer[0], outer[1], outer[2], hole[1])
    rect(cell, NWELL, outer[0], outer[1], hole[0], outer[3])
    rect(cell, NWELL, hole[2], outer[1], outer[2], outer[3])
    rect(cell, NWELL, outer[0], hole[3], outer[2], outer[3])
    rect(cell, NWELL, outer[0], P_RING - 0.18, ring_end + 0.18, hole[3])

    # VSS1 taps and VR taps
    rail(cell, hole[0] + 0.17, hole[2] - 0.17, *RAIL_N, tap="p")
    rail(cell, T0 - 0.30, right + 0.30, *RAIL_P, tap="n")

    # ring nodes, tracks beside the pads, grown at their free ends
    heights = node_heights()
    spans = {}
    for node, grow in GROW.items():
        out, into = pins[node], pins[node + "_in"]
        low, high = min(out, into), max(out, into)
        spans[node] = (low + min(grow, 0.0), high + max(grow, 0.0))
        track(cell, heights[node], [out, into], spans[node])
    for a in spans:
        for b in spans:
            if a < b and heights[a] == heights[b]:
                assert spans[a][1] + 0.46 <= spans[b][0] or spans[b][1] + 0.46 <= spans[a][0], (a, b)

    # MIMs in a row above, one on each node's track, capm at its spacing from
    # the stacks. The row is slid so that every MIM falls on its own track; a
    # MIM too wide for that is reached by a met4 jog, outer nodes lowest.
    mim_y = CAPM_LOW + MIM_SIDE / 2
    contact = CAPM_LOW + 0.24
    nodes = sorted(spans, key=lambda node: min(pins[node], pins[node + "_in"]))
    low = max(spans[node][0] + 0.25 - MIM_PITCH * k for k, node in enumerate(nodes))
    high = min(spans[node][1] - 0.25 - MIM_PITCH * k for k, node in enumerate(nodes))
    placed = [(low + high) / 2 + MIM_PITCH * k for k in range(len(nodes))]
    centre = (len(nodes) - 1) / 2
    for k, (node, mim_x) in enumerate(zip(nodes, placed)):
        y = heights[node]
        x = min(max(mim_x, spans[node][0] + 0.25), spans[node][1] - 0.25)
        bend = [RING_UP[1] + 0.70, RING_UP[1] + 1.30, contact][min(2, int(centre - abs(k - centre)))]
        stack(cell, x, y)
        if node in STUB:
            rect(cell, MET2, x - 0.13, y, x + 0.13, y + STUB[node])
        wire(cell, MET4, [(x, y), (x, bend), (mim_x, bend), (mim_x, contact)], 0.50 if x == mim_x else 0.30)
        mim(cell, mim_x, mim_y, MIM_SIDE, contact)
    plate = (placed[0] - MIM_SIDE / 2 - 0.14, CAPM_LOW - 0.14,
             placed[-1] + MIM_SIDE / 2 + 0.14, CAPM_LOW + MIM_SIDE + 0.14)
    rect(cell, MET3, *plate)

    # enable and the latch
    track(cell, TRACKS_N[1], [pins["en"], latch["d2"], latch["d3"]])
    track(cell, TRACKS_P[1], [latch["d1"], latch["p2"], latch["d3"]])
    track(cell, TRACKS_N[0], [latch["d1"], latch["n3"]])
    track(cell, TRACKS_P[2], [latch["d2"], latch["p1"]])
    return pins, dnw, plate, right


# ------------------------------------------------------------------------------
# Level shifter, left of the tub
# ------------------------------------------------------------------------------

SHIFT_X = -12.65              # input pair drain, nearest the tub
VSS_X    = -16.60             # vss riser in met4, left side
VDD_X    = -15.80             # vdd riser in met4, left side


def shifter(cell):
    a = SHIFT_X
    b = a - 1.02
    c = b - 1.02
    fet(cell, "p", a, *SHIFT_LOAD, (N_TOP - 0.20, HIGH), "p", TRACKS_P[2])
    fet(cell, "n", a, *SHIFT_IN, (LOW, P_BOT + 0.20), "n", TRACKS_N[2])
    fet(cell, "p", b, *SHIFT_LOAD, (N_TOP - 0.20, HIGH), "p", TRACKS_P[1])
    fet(cell, "n", b, *SHIFT_IN, (LOW, P_BOT + 0.20), "n", TRACKS_N[0])
    fet(cell, "p", c, *OUT_P, (N_TOP - 0.20, HIGH), shared=True)
    fet(cell, "n", c, *OUT_N, (LOW, P_BOT + 0.20), "n", TRACKS_P[1], shared=True)
    gate = lambda drain: pad_x(drain, SHIFT_IN)
    left, right = c - 0.605 - 0.30, a + 0.145
    implants(cell, left, right + 0.125, N_TOP - OUT_N[0], P_BOT + OUT_P[0])
    outer = VSS_X - 0.35
    rect(cell, NWELL, outer - 0.18, P_BOT - 0.18, right + 0.18, RAIL_P[1] + 0.18)
    rail(cell, outer, right, *RAIL_P, tap="n")
    rail(cell, outer, c + 0.15, *RAIL_N, tap="p")
    track(cell, TRACKS_P[1], [a, gate(b), gate(c)])
    track(cell, TRACKS_P[2], [b, gate(a)])
    return dict(x=a, y=b, out=c, pad_in=gate(a), pad_inb=gate(b), left=left, vss1_from=c + 0.45)


# ------------------------------------------------------------------------------
# Enable input inverter, right of the tub
# ------------------------------------------------------------------------------

def enable_inverter(cell, x_left):
    drain = x_left + 2 * SD_END + INPUT_P[1] - 0.145
    fet(cell, "p", drain, *INPUT_P, (N_TOP - 0.20, HIGH), shared=True)
    gate = fet(cell, "n", drain, *INPUT_N, (LOW, P_BOT + 0.20), shared=True)
    pad(cell, pad_x(drain, INPUT_P), PAD_N, TRACKS_N[2])
    link(cell, pad_x(drain, INPUT_P), gate, PAD_N, 0.33)
    right = drain + 0.145
    implants(cell, x_left - 0.125, right + 0.125, N_TOP - INPUT_N[0], P_BOT + INPUT_P[0])
    rect(cell, NWELL, x_left - 0.18, P_BOT - 0.18, right + 2.8, RAIL_P[1] + 0.18)
    rail(cell, x_left, right + 2.6, *RAIL_P, tap="n")
    rail(cell, x_left - 0.2, right + 2.6, *RAIL_N, tap="p")
    return dict(pad=pad_x(drain, INPUT_P), drain=drain, right=right)


# ------------------------------------------------------------------------------
# Header half, PA side; PB is its mirror
# ------------------------------------------------------------------------------

ROW_TOP   = 14.79             # header row, flipped over the array
PA_RIGHT  = -2.63             # array diffusion edge, nwell spacing to vdd's
GATE_RISE = -9.00             # gate wire beside the array
VSS1_UP   = 7.00              # VSS1 riser from each header rail


def header_row():
    cell = gdstk.Cell("header_row")
    d0, d1, d2, d3, d4 = -0.295, -2.80, -3.92, -5.29, -6.41

    # input inverter on vdd, at the axis
    fet(cell, "p", d0, *INPUT_P, (N_TOP - 0.20, HIGH), shared=True)
    gate = fet(cell, "n", d0, *INPUT_N, (LOW, P_BOT + 0.20), shared=True)
    pad(cell, pad_x(d0, INPUT_P), PAD_N, TRACKS_N[2])
    link(cell, pad_x(d0, INPUT_P), gate, PAD_N, 0.33)

    # latch on the header's rail
    fet(cell, "p", d1, *LOAD_P, (N_TOP - 0.20, HIGH), "p", TRACKS_P[2])
    fet(cell, "n", d1, *PAIR_N, (LOW, P_BOT + 0.20), "n", TRACKS_N[2])
    fet(cell, "p", d2, *PULL_P, (P_BOT, HIGH), "p", TRACKS_P[3])
    fet(cell, "n", d2, *KEEP_N, (LOW, N_TOP), "n", TRACKS_N[0])
    fet(cell, "p", d3, *LOAD_P, (N_TOP - 0.20, HIGH), "p", TRACKS_P[1])
    fet(cell, "n", d3, *PAIR_N, (LOW, P_BOT + 0.20), "n", TRACKS_N[1])

    # gate driver
    fet(cell, "p", d4, *DRIVER_P, (N_TOP - 0.20, HIGH), shared=True)
    gate = fet(cell, "n", d4, *DRIVER_N, (LOW, P_BOT + 0.20), shared=True)
    pad(cell, pad_x(d4, DRIVER_P), PAD_N, TRACKS_P[2])
    link(cell, pad_x(d4, DRIVER_P), gate, PAD_N, 0.33)

    # wiring
    track(cell, TRACKS_N[2], [pad_x(d0, INPUT_P), pad_x(d1, PAIR_N)])
    track(cell, TRACKS_N[1], [d0, pad_x(d3, PAIR_N)])
    track(cell, TRACKS_P[1], [d1, d2, pad_x(d3, LOAD_P)])
    track(cell, TRACKS_N[0], [d1, pad_x(d2, KEEP_N)])
    track(cell, TRACKS_P[2], [d3, pad_x(d1, LOAD_P), pad_x(d4, DRIVER_P)])
    track(cell, TRACKS_N[3], [d3, d2])
    track(cell, TRACKS_P[3], [pad_x(d2, PULL_P)], (-0.80, -0.80))
    wire(cell, MET2, [(-0.80, TRACKS_P[3]), (-0.80, MID_P)], 0.26)
    via1(cell, -0.80, MID_P)
    track(cell, TRACKS_P[0], [d4], (GATE_RISE, GATE_RISE))

    # rails, wells and implants
    rail(cell, -7.30, -1.30, *RAIL_N)
    rail(cell, -1.00, 0.00, *RAIL_N, tap="p")
    rail(cell, -8.52, PA_RIGHT, *RAIL_P, tap="n")
    rail(cell, -1.00, 0.00, *RAIL_P, tap="n")
    rect(cell, NWELL, -8.70, P_BOT - 0.18, PA_RIGHT + 0.18, RAIL_P[1] + 0.18)
    rect(cell, NWELL, -1.18, P_BOT - 0.18, 0.00, RAIL_P[1] + 0.18)
    implants(cell, -7.30, 0.00, N_TOP - PAIR_N[0], P_BOT + DRIVER_P[0])
    return cell


def header_array(cell, finger):
    """Eight fingers between two dummies on one diffusion, drains at VR."""
    width = 2 * SD_END + (FINGERS + 2) * L_HEADER + (FINGERS + 1) * SD_MID
    left = PA_RIGHT - width
    top = finger
    columns = [("m1", None)] * (FINGERS + 3)
    drains = list(range(2, FINGERS + 1, 2))
    for index in drains:
        columns[index] = ("m1", (-0.75, top))
    gates, centres, _ = mos(cell, left, 0.0, finger, L_HEADER, columns, fingers=FINGERS + 2)
    active = gates[1:-1]

    # gate bar over the fingers
    bar = top + 0.335
    for gate in active:
        rect(cell, POLY, gate - L_HEADER / 2, top, gate + L_HEADER / 2, bar)
        square(cell, LICON, gate, bar, 0.17)
        square(cell, MCON, gate, bar, 0.17)
    rect(cell, POLY, active[0] - 0.185, bar - 0.165, active[-1] + 0.185, bar + 0.165)
    rect(cell, LI, active[0] - 0.165, bar - 0.125, active[-1] + 0.165, bar + 0.125)
    rect(cell, MET1, active[0] - 0.145, bar - 0.145, active[-1] + 0.145, bar + 0.145)
    rect(cell, NPC, active[0] - 0.185, bar - 0.185, active[-1] + 0.185, bar + 0.185)
    via1(cell, active[0], bar, vertical=False)

    # dummies tied to the rail in li
    for gate, centre in ((gates[0], centres[0]), (gates[-1], centres[-1])):
        low = -0.36
        rect(cell, POLY, gate - L_HEADER / 2, low, gate + L_HEADER / 2, 0.0)
        rect(cell, POLY, gate - 0.135, low - 0.165, gate + 0.135, low + 0.165)
        square(cell, LICON, gate, low, 0.17)
        rect(cell, NPC, gate - 0.185, low - 0.185, gate + 0.185, low + 0.185)
        rect(cell, LI, min(gate, centre) - 0.165, low - 0.125, max(gate, centre) + 0.165, low + 0.125)
        rect(cell, LI, centre - 0.085, low, centre + 0.085, 0.4)

    # VR bus below, rail bus across the middle
    rect(cell, MET1, centres[drains[0]] - 0.13, -0.75, 0.0, -0.45)
    via1(cell, 0.0, -0.60, vertical=False)
    sources = [centre for index, centre in enumerate(centres) if index not in drains]
    track(cell, finger / 2, sources)
    wire(cell, MET2, [(centres[-1], finger / 2), (centres[-1], ROW_TOP - MID_P)], 0.26)
    via1(cell, centres[-1], ROW_TOP - MID_P)

    # gate wire up to the driver
    wire(cell, MET2, [(active[0], bar), (GATE_RISE, bar), (GATE_RISE, ROW_TOP - TRACKS_P[0])], 0.26)

    rect(cell, NWELL, left - 0.18, -0.18, PA_RIGHT + 0.18, ROW_TOP - RAIL_P[1] - 0.18 + 0.01)
    rect(cell, PSDM, left - 0.125, -0.125, PA_RIGHT + 0.125, top + 0.125)


def header_half(name, finger):
    cell = gdstk.Cell(name)
    header_array(cell, finger)
    cell.add(gdstk.Reference(header_row(), (0, ROW_TOP), x_reflection=True))
    return cell


# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------

Y_HEADER = 10.80              # array bottom, deep n-well spacing to the tub


def riser(cell, x, y0, y1, top=MET4):
    """Stack from a met1 rail at (x, y0) to top, then a wire to y1."""
    via1(cell, x, y0)
    stack(cell, x, y0, top)
    width = 0.40 if top == MET4 else 0.30
    rect(cell, top, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def core():
    cell = gdstk.Cell("guasm_core")
    pins, dnw, plate, right = tub(cell)
    latch = pins["latch"]
    shift = shifter(cell)
    x_enable = dnw[2] + DNW_GAP + 0.18
    enable = enable_inverter(cell, x_enable)
    vss_x = (VSS_X, x_enable + 2.30)
    vdd_x = (VDD_X, x_enable + 1.50)

    # VSS1 rail from the shifter's pair into the tub
    rail(cell, shift["vss1_from"], T0 - 0.22, *RAIL_N)

    # tap outputs to the shifter
    track(cell, TRACKS_N[2], [pins["tap6"][1], shift["pad_in"]])
    track(cell, TRACKS_N[0], [pins["inb"], pins["tap6"][0], shift["pad_inb"]])

    # enable input and vdd into the tub
    track(cell, TRACKS_N[2], [latch["n1"], enable["pad"]])
    track(cell, TRACKS_N[3], [latch["n2"], enable["drain"]])
    track(cell, TRACKS_P[3], [latch["p3"]], (x_enable + 0.30, x_enable + 0.30))
    wire(cell, MET2, [(x_enable + 0.30, TRACKS_P[3]), (x_enable + 0.30, MID_P)], 0.26)
    via1(cell, x_enable + 0.30, MID_P)

    # headers
    pa = header_half("header_pa", W_HEADER)
    pb = header_half("header_pb", W_HEADER)
    cell.add(gdstk.Reference(pa, (0, Y_HEADER)))
    cell.add(gdstk.Reference(pb, (0, Y_HEADER), rotation=3.141592653589793, x_reflection=True))
    cell.flatten()

    # VR from the headers' drain bus into the tub
    wire(cell, MET2, [(0.0, Y_HEADER - 0.60), (0.0, MID_P)], 0.26)
    via1(cell, 0.0, MID_P)

    # VSS1 risers in met3, one joining the MIM plate
    top_rail = Y_HEADER + ROW_TOP - MID_N
    for x in (-VSS1_UP, VSS1_UP):
        via1(cell, x, top_rail)
        via2(cell, x, top_rail)
    rect(cell, MET3, -VSS1_UP - 0.15, MID_N, -VSS1_UP + 0.15, top_rail)
    middle = (plate[1] + plate[3]) / 2
    rect(cell, MET3, -VSS1_UP, plate[1], plate[0], plate[3])
    via1(cell, -VSS1_UP, MID_N)
    via2(cell, -VSS1_UP, MID_N)
    rect(cell, MET3, VSS1_UP - 0.15, middle, VSS1_UP + 0.15, top_rail)
    rect(cell, MET3, plate[2], plate[1], VSS1_UP, plate[3])

    # vss and vdd in met4, vss up to the highest p-tap row
    rows = [dnw[3] + DNW_OUT + 0.23 + RAIL / 2, Y_HEADER - 1.40 + RAIL / 2, Y_HEADER + ROW_TOP + 0.63 + RAIL / 2]
    via1(cell, 0.0, top_rail)
    stack(cell, 0.0, top_rail)
    rect(cell, MET4, vss_x[0] - 0.2, top_rail - 0.2, vss_x[1] + 0.2, top_rail + 0.2)
    vdd_rail = Y_HEADER + ROW_TOP - MID_P
    via1(cell, 0.0, vdd_rail)
    stack(cell, 0.0, vdd_rail)
    rect(cell, MET4, vdd_x[0] - 0.2, vdd_rail - 0.2, vdd_x[1] + 0.2, vdd_rail + 0.2)
    for x in vss_x:
        riser(cell, x, MID_N, rows[-1])
    for x in vdd_x:
        riser(cell, x, MID_P, vdd_rail)

    # p-tap rows at vss along the tub, under the header arrays and over the
    # header rows, each stacked up to both vss risers
    for y in rows:
        rail(cell, vss_x[0] - 0.30, vss_x[1] + 0.30, y - RAIL / 2, y + RAIL / 2, tap="p")
        for x in vss_x:
            via1(cell, x, y)
            stack(cell, x, y)

    # ports
    label(cell, MET1, "vdd1", -5.0, vdd_rail)
    label(cell, MET1, "vcal", 5.0, vdd_rail)
    label(cell, MET1, "vss1", T0 + 2.0, MID_N)
    label(cell, MET1, "vdd", shift["left"], MID_P)
    label(cell, MET1, "vss", shift["left"], MID_N)
    label(cell, MET2, "sel_vdd1", -2.0, Y_HEADER + ROW_TOP - TRACKS_N[2])
    label(cell, MET2, "sel_cal", 2.0, Y_HEADER + ROW_TOP - TRACKS_N[2])
    label(cell, MET2, "ring_en", enable["pad"] - 1.0, TRACKS_N[2])
    label(cell, MET1, "lvl_out", shift["out"], N_TOP + 0.55)
    return cell


def write(cell, default):
    """Top cell to the GDS named on the command line, or to default."""
    out = Path(sys.argv[1] if len(sys.argv) > 1 else default)
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(out)


def main():
    write(core(), "build/gds/guasm_core.gds")


if __name__ == "__main__":
    main()
