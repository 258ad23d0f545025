#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import Drawing, centre, levels, load_kit  # noqa: E402

# creturn row at the bottom, ccouple row on top, the active band between them, drawn
# around the centre of m1. cin, cvb and cdecap stack up on the right, cin beside creturn
# and cdecap beside ccouple, so that rfin faces ac grounds rather than d1.
ROW_PITCH = 66.0
ROW_HEIGHT = 66.2
COUPLE_ROW_Y = 88.4
SIDE_X = 265.8
GATE_FEED_LANDING = (318.0, 18.0, 330.0, 33.0)
STACK = (152.5, 77.7)

# enb, wake_b and the logic's vdd run from the mode gates on the left to the right under the
# creturn row, where its vss plate shields them and they stay well away from g1 and src
ENABLE_Y = 56.0
SUPPLY_Y = 58.0
WAKE_LINE_Y = 54.0

load_kit()
drawing = Drawing.new("peggain_core")
frame, rect, place, cut_array = drawing.frame, drawing.rect, drawing.place, drawing.cut_array
vias, via_stack, one_cut = drawing.vias, drawing.via_stack, drawing.one_cut
label, tie, tie_ring = drawing.label, drawing.tie, drawing.tie_ring


# transistor rows

# gate zone, measured from the active edge on the gate side
GATE_BAR = (-0.495, -0.18)
GATE_PAD = (-0.5, -0.19)
GATE_CONTACT = (-0.425, -0.265)
GATE_VIA = (-0.44, -0.25)
GATE_STRAP = (-0.49, -0.2)
FAR_BUS = -1.0


class Row:
    # a multi-finger pcell in its own frame, active from v = 0 to v = height and the gate
    # bar at negative v. a flipped row has its gate bar above the active in the layout.
    # the pcell draws a finger under 0.3 um as a dog bone, with 0.3 um of active at the
    # contacts, a wider pitch and poly that ends 0.105 um past the active.

    def __init__(self, device, x, y, finger, length, fingers, flip=False):
        self.x, self.y, self.flip = x, y, flip
        self.length, self.fingers = length, fingers
        narrow = finger < 0.3
        self.height = max(finger, 0.3)
        self.pitch = (0.44 if narrow else 0.38) + length
        self.reach = -0.105 if narrow else GATE_BAR[1]
        params = {"w": f"{finger * fingers:.2f}u", "l": f"{length}u", "ng": fingers}
        if flip:
            place(device, x, y + self.height, mirror=True, **params)
        else:
            place(device, x, y, **params)

    def box(self, u1, v1, u2, v2):
        if self.flip:
            v1, v2 = self.height - v1, self.height - v2
        return self.x + u1, self.y + min(v1, v2), self.x + u2, self.y + max(v1, v2)

    def rect(self, layer, u1, v1, u2, v2):
        rect(layer, *self.box(u1, v1, u2, v2))

    def column(self, index):
        return 0.15 + index * self.pitch

    def gate_bar(self, pads, fingers=None, vias=True):
        # the pcell leaves its fingers uncontacted
        fingers = fingers or range(self.fingers)
        first = self.column(fingers[0]) + (self.pitch - self.length) / 2
        last = self.column(fingers[-1]) + (self.pitch + self.length) / 2
        for index in pads:
            first = min(first, self.column(index) - 0.15)
            last = max(last, self.column(index) + 0.15)
        self.rect("GatPoly", first, GATE_BAR[0], last, self.reach)
        for index in pads:
            center = self.column(index)
            self.rect("Metal1", center - 0.15, GATE_PAD[0], center + 0.15, GATE_PAD[1])
            self.rect("Cont", center - 0.08, GATE_CONTACT[0], center + 0.08, GATE_CONTACT[1])
            if vias:
                self.rect("Via1", center - 0.095, GATE_VIA[0], center + 0.095, GATE_VIA[1])

    def gate_strap(self, u1, u2):
        self.rect("Metal2", u1, GATE_STRAP[0], u2, GATE_STRAP[1])

    def extend(self, columns, v1, v2):
        for index in columns:
            center = self.column(index)
            self.rect("Metal1", center - 0.08, v1, center + 0.08, v2)

    def far_bus(self, columns, high="Metal3", height=1.74):
        # bus beyond the gate strap for the columns that pass the gate bar
        left = self.column(columns[0]) - 0.08
        right = self.column(columns[-1]) + 0.08
        self.extend(columns, FAR_BUS, 0)
        self.rect("Metal1", left, FAR_BUS - height, right, FAR_BUS)
        via_stack(*self.box(left, FAR_BUS - height, right, FAR_BUS - 0.2), "Metal1", high)


# input device, mirror and cascode, with d1 between them

M1_FINGER = 0.86
M1_HALF = 70
M1_HALVES_X = (-38.2, 2.2)
MREF_X = -0.66
DUMMY_X = (-39.92, 38.6)
CASCODE_X = -31.65
CASCODE_Y = 2.76
D1_BUS = (-37.8, 1.25, 37.8, 2.56)
SRC_BUS = (-2.74, -1.2)
G1_STRAP = (-0.6, GATE_STRAP[1])
RING = (-41.2, -4.05, 41.2, 9.7)
MCAS_X = 18.5
RB_X = 16.9
CEX_X = 45.7
SPINE_X = 61.0
BIAS_STACK_X = 111.85
VCAS_RISER_X = 106.6


def draw_input_pair():
    # one row, two halves of 70 fingers with the two mirror fingers between them. the mirror
    # sits at the centroid, and d1 stays a single straight bus under the cascode.
    drains = range(1, M1_HALF, 2)
    sources = range(0, M1_HALF + 1, 2)
    for x in M1_HALVES_X:
        half = Row("nmos", x, 0, M1_FINGER, 0.13, M1_HALF)
        half.gate_bar(drains)
        half.extend(drains, M1_FINGER, 1.4)
        # src metal1 stays split where the mirror leads pass between the halves
        half.far_bus(sources)

    # src joined over the mirror, and on to cex
    rect("Metal2", -38.13, SRC_BUS[0] + 0.3, 38.13, SRC_BUS[1])
    rect("Metal3", -38.13, SRC_BUS[0], 46.2, SRC_BUS[1])

    # g1 strap over the gate contacts, from the rb end. it stays on metal2 alone, since metal3
    # and metal4 above it added 12 fF at g1, most of it beside the src bus.
    rect("Metal2", -43.53, GATE_STRAP[0], -38.13, GATE_STRAP[1])
    rect("Metal2", -38.13, G1_STRAP[0], 38.13, G1_STRAP[1])

    # d1 bus, and up to the ccouple top plates at both ends
    x1, y1, x2, y2 = D1_BUS
    for metal in levels("Metal1", "Metal3"):
        rect(metal, x1, y1, x2, y2)
    vias(-33.0, y1, 33.0, y2, "Metal1", "Metal3")
    for x in (x1, x2 - 4.6):
        via_stack(x, y1, x + 4.6, 5.2, "Metal1", "TopMetal1")
        rect("TopMetal1", x, y1, x + 4.6, COUPLE_ROW_Y - STACK[1] + 3.3)

    for x in DUMMY_X:
        draw_dummy(x)
    draw_mirror_pair()


def draw_dummy(x):
    # gate, drain and source on the tie ring
    place("nmos", x, 0, w="1.72u", l="0.13u", ng=2)
    rect("GatPoly", x + 0.34, GATE_BAR[0], x + 0.98, GATE_BAR[1])
    rect("Cont", x + 0.58, GATE_CONTACT[0], x + 0.74, GATE_CONTACT[1])
    rect("Metal1", x + 0.07, RING[1] + 0.4, x + 1.25, M1_FINGER)


def draw_mirror_pair():
    # mref_a and mref_b as one two-finger device on a shared dref drain. its sources go
    # straight down to the ring, and its gate contact sits left of the active.
    place("nmos", MREF_X, 0, w="1.72u", l="0.13u", ng=2)
    rect("GatPoly", -1.37, GATE_BAR[0], 0.32, GATE_BAR[1])
    rect("Cont", -1.235, GATE_CONTACT[0], -1.075, GATE_CONTACT[1])
    for x in (-0.51, 0.51):
        rect("Metal1", x - 0.08, RING[1] + 0.8, x + 0.08, 0)
    rect("Metal1", -1.3, -3.05, -1.0, GATE_PAD[1])
    rect("Metal1", -0.08, -3.05, 0.08, 0)

    # vb and dref leave on metal2 over the ring
    for x in (-1.15, 0):
        rect("Metal1", x - 0.2, -3.05, x + 0.2, -2.65)
        rect("Via1", x - 0.095, -2.945, x + 0.095, -2.755)
        rect("Metal2", x - 0.2, -3.05, x + 0.2, -2.65)

    # floating dummy poly beside the outer fingers, at 0.54 um rather than m1's 0.51 um
    # pitch because poly must keep 0.07 um from the active; it starts above the gate bar
    for x in (MREF_X - 0.2, -MREF_X + 0.07):
        rect("GatPoly", x, 0.0, x + 0.13, 1.04)


def draw_cascode():
    cascode = Row("nmos", CASCODE_X, CASCODE_Y, 3.0, 0.25, 100, flip=True)
    sources = range(0, 101, 2)
    drains = range(1, 100, 2)
    cascode.gate_bar(sources)
    cascode.gate_strap(0, SPINE_X + 0.8 - CASCODE_X)
    cascode.extend(sources, 3.0, 3.3)
    cascode.far_bus(drains)


def draw_bias():
    rect("Metal2", -0.15, -4.7, 0.15, -2.65)
    rect("Metal2", -0.15, -4.7, MCAS_X + 0.35, -4.4)
    rect("Metal2", -1.3, -5.3, -1.0, -2.65)
    rect("Metal2", -1.3, -5.3, BIAS_STACK_X, -5.0)

    # mcas, gate contact to its right
    place("nmos", MCAS_X, -8.93, w="4.28u", l="0.25u", ng=1)
    rect("Metal1", MCAS_X, -4.95, MCAS_X + 0.3, -4.4)
    rect("Via1", MCAS_X + 0.055, -4.645, MCAS_X + 0.245, -4.455)
    rect("Metal1", MCAS_X + 0.63, -5.45, MCAS_X + 0.93, -4.85)
    rect("Via1", MCAS_X + 0.685, -5.245, MCAS_X + 0.875, -5.055)
    rect("GatPoly", MCAS_X + 0.34, -9.49, MCAS_X + 1.6, -9.11)
    rect("Cont", MCAS_X + 1.35, -9.38, MCAS_X + 1.51, -9.22)
    rect("Metal1", MCAS_X + 1.28, -9.46, MCAS_X + 1.58, -9.14)
    rect("Via1", MCAS_X + 1.335, -9.395, MCAS_X + 1.525, -9.205)
    rect("Metal2", MCAS_X + 1.28, -9.45, VCAS_RISER_X + 0.6, -9.15)

    # rb straight from vb to the end of the g1 strap
    place("rppd", RB_X, -6.5, rotation=1, w="0.5u", l="60u")
    rect("Metal2", RB_X + 0.13, -6.48, RB_X + 0.43, -5.0)
    rect("Via1", RB_X + 0.185, -6.345, RB_X + 0.375, -6.155)
    rect("Metal2", RB_X - 60.43, -6.48, RB_X - 60.13, GATE_STRAP[1])
    rect("Via1", RB_X - 60.375, -6.345, RB_X - 60.185, -6.155)

    # vcas from the cascode gate strap down to the mcas gate line
    strap_y = CASCODE_Y + 3.0 - sum(GATE_STRAP) / 2
    rect("Metal3", SPINE_X, -9.45, SPINE_X + 0.8, strap_y + 0.3)
    for y in (strap_y, -9.3):
        cut_array("Via2", SPINE_X + 0.05, y - 0.095, SPINE_X + 0.75, y + 0.095, 0.19, 0.29)

    tie(RING[0], -10.6, RING[2], -9.8)
    tie(RING[2] - 0.8, -9.8, RING[2], RING[1])
    # vss down to the creturn bottom plates
    via_stack(-30.0, -10.6, -10.0, -9.8, "Metal1", "Metal5")
    rect("Metal5", -30.0, -12.0, -10.0, -9.8)


def draw_input_capacitor():
    # cex, top plate on g1 and bottom plate on src
    place("cmim", CEX_X, -4.4, w="13.7u", l="13.7u")
    via_stack(44.9, -2.44, 46.2, -1.2, "Metal3", "Metal5")


# landings of the off-core coils on topmetal2, side by side below the input pair

SRC_LANDING = (-16.0, -9.5, -1.2, -3.3)
G1_LANDING = (1.2, -10.5, 9.7, -4.5)
G1_FEED = (-0.9, GATE_STRAP[1], 16.0)
CEX_TOP_FEED = (-9.0, -5.5, 58.0, -3.5)
CEX_BOTTOM_FEED = (-2.86, 40.6, -0.39)


def draw_landings():
    # metal4 comes down from the g1 strap over the src bus, so g1 is fed near the middle of m1.
    # the strap is widened under it, and the feed runs on past the landing, for more cuts.
    x1, y1, x2, y2 = G1_LANDING
    via_stack(x1, G1_FEED[0], G1_FEED[2], G1_FEED[1], "Metal2", "Metal4")
    rect("Metal4", x1, y2, G1_FEED[2], G1_FEED[1])
    rect("Metal4", x1, y1, x2, y2)
    via_stack(x1, y1, x2, y2, "Metal4", "TopMetal2")

    # cex carries a share of the input current like the gate, so each plate has its own
    # topmetal1 bar from its landing rather than a path along the end of a strap
    bottom, bar_top, right, top = CEX_TOP_FEED
    rect("TopMetal1", x2, bottom, right, bar_top)
    rect("TopMetal1", CEX_X - 3.4, bar_top, right, top)

    # src on metal3 and metal4 under the whole landing and along the bus beside it
    x1, y1, x2, y2 = SRC_LANDING
    rect("Metal3", x1, y1, x2, SRC_BUS[1])
    rect("Metal4", x1, y1, x2, SRC_BUS[1])
    vias(x1, y1, x2, SRC_BUS[1], "Metal3", "Metal4")
    via_stack(x1, y1, x2, y2, "Metal4", "TopMetal2")
    for left, right in ((-38.13, x1 - 0.6), (G1_FEED[2] + 0.6, 38.13)):
        via_stack(left, SRC_BUS[0], right, SRC_BUS[1], "Metal3", "Metal4")

    # the bottom plate's bar passes over the g1 landing and drops to metal5 short of cex,
    # clear of the top plate
    bottom, right, top = CEX_BOTTOM_FEED
    rect("TopMetal1", x1, y2, x2, top)
    rect("TopMetal1", x2, bottom, right, top)
    via_stack(right - 3.6, bottom, right, top, "Metal5", "TopMetal1")
    rect("Metal5", right - 3.6, bottom, CEX_X, top)


def draw_stack():
    draw_input_pair()
    draw_cascode()
    tie_ring(*RING)
    draw_bias()
    draw_input_capacitor()
    draw_landings()


# low-gain switch with its hold and gate resistors

SWITCH_X = -98.5
SWITCH_Y = 2.76
MID_FINGERS = range(0, 33)
REST_FINGERS = range(33, 100)
MID_RESISTOR = (37.43, -7.76)
REST_RESISTOR = (47.43, -10.26)


def draw_switch():
    # one row, the mid segment on the left 33 fingers and the rest on the other 67, each with
    # its own gate bar and strap. the drain column between them is shared.
    switch = Row("pmos", SWITCH_X, SWITCH_Y, 2.0, 0.13, 100)
    drains = range(1, 100, 2)
    mid_pads = range(1, 32, 2)
    rest_pads = range(35, 100, 2)
    switch.gate_bar(mid_pads, MID_FINGERS)
    switch.gate_bar(rest_pads, REST_FINGERS)
    switch.gate_strap(-3.0, switch.column(mid_pads[-1]) + 0.15)
    switch.gate_strap(switch.column(rest_pads[0]) - 0.15, 51.3)
    switch.extend(drains, 2.0, 2.3)
    switch.far_bus(range(0, 101, 2), high="Metal1")
    with frame(SWITCH_X, SWITCH_Y):
        # the well tie lies under the vsw bus, so source and bulk meet on metal
        place("ntap1", 0.3, -2.6, w="50.7u", l="1u")
        rect("NWell", -0.31, -2.84, 51.61, 2.31)
        via_stack(20.0, -2.74, 30.0, -0.98, "Metal1", "TopMetal1")
        rect("TopMetal1", 20.0, -16.0, 30.0, -0.98)

        # nsw bus up to the ccouple bottom plates
        rect("Metal1", 0.4, 2.2, 52.7, 3.4)
        via_stack(10.0, 2.2, 40.0, 3.4, "Metal1", "Metal5")
        rect("Metal5", 15.0, 2.2, 35.0, 9.0)

        # rhold from the vsw bus to nsw
        hold_x = 52.17
        place("rppd", hold_x, -5.26, rotation=1, w="1u", l="40u")
        rect("Metal1", hold_x - 40.43, -5.24, hold_x - 40.13, -2.0)
        rect("Metal1", hold_x + 0.13, -5.24, hold_x + 0.43, -4.28)
        rect("Metal2", hold_x + 0.13, -5.24, hold_x + 0.43, 3.4)
        rect("Via1", hold_x + 0.185, -4.855, hold_x + 0.375, -4.665)
        rect("Via1", hold_x + 0.185, 2.705, hold_x + 0.375, 2.895)

        # rgate_mid from gate_mid to the left end of the mid strap
        x, y = MID_RESISTOR
        place("rppd", x, y, rotation=1, w="1u", l="40u")
        rect("Metal2", x - 40.43, y + 0.02, x - 40.13, GATE_STRAP[1])
        one_cut("Via1", x - 40.28, y + 0.5)
        head_cuts(x + 0.28, y + 0.5)

        # rgate_rest from gate_rest, rising into the rest strap across rhold and the vsw bus
        x, y = REST_RESISTOR
        place("rppd", x, y, rotation=1, w="1u", l="40u")
        rect("Metal2", x + 0.13, y + 0.02, x + 0.43, GATE_STRAP[1])
        one_cut("Via1", x + 0.28, y + 0.5)
        head_cuts(x - 40.28, y + 0.5)


def head_cuts(x, y):
    # a resistor head up to metal3, where the mode gate lines arrive
    for layer in ("Metal2", "Metal3"):
        rect(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    one_cut("Via1", x, y)
    one_cut("Via2", x, y)


# cascode gate divider, rfeed and the bias lines to cvb and cdecap

DIVIDER_X = 63.5
DIVIDER_Y = -2.5
UNITS = 20


def draw_divider():
    # unit 0 (rtop) at the right end next to cdecap, unit 19 ending on vss at the left
    for unit in range(UNITS):
        x = DIVIDER_X + 2.0 * (UNITS - 1 - unit)
        place("rppd", x, DIVIDER_Y, w="1u", l="10u")
        if unit < UNITS - 1:
            y = DIVIDER_Y - 0.43 if unit % 2 == 0 else DIVIDER_Y + 10.13
            rect("Metal1", x - 1.98, y, x + 0.98, y + 0.3)
    right = DIVIDER_X + 2.0 * (UNITS - 1)

    # vcas tap down to the mcas gate line
    rect("Metal1", right - 0.5, DIVIDER_Y - 1.5, right + 0.5, DIVIDER_Y - 0.13)
    via_stack(right - 0.5, DIVIDER_Y - 1.5, right + 0.5, DIVIDER_Y - 0.5, "Metal1", "Metal3")
    rect("Metal3", right - 0.5, -9.45, right + 0.5, DIVIDER_Y - 0.5)
    cut_array("Via2", right - 0.45, -9.4, right + 0.45, -9.2, 0.19, 0.29)

    # vss end to the tie ring
    rect("Metal1", RING[2] - 0.8, DIVIDER_Y + 10.13, DIVIDER_X + 0.98, DIVIDER_Y + 10.43)

    # rfeed, with vsw coming up from the creturn top plates
    feed_x = right + 3.0
    place("rppd", feed_x, 2.0, w="1u", l="4u")
    rect("Metal1", feed_x + 0.02, 6.13, feed_x + 0.98, DIVIDER_Y + 10.43)
    via_stack(feed_x - 0.6, -0.8, feed_x + 1.6, 1.87, "Metal1", "TopMetal1")
    rect("TopMetal1", feed_x - 0.6, -13.3, feed_x + 1.6, 1.87)

    # vb across to cvb, vcas up past rfeed to cdecap
    via_stack(BIAS_STACK_X - 4.1, -5.8, BIAS_STACK_X, -3.6, "Metal2", "TopMetal1")
    rect("TopMetal1", BIAS_STACK_X - 4.1, -5.8, BIAS_STACK_X + 2.4, -3.6)
    rect("Metal3", VCAS_RISER_X, -9.45, VCAS_RISER_X + 0.6, 6.0)
    cut_array("Via2", VCAS_RISER_X + 0.05, -9.395, VCAS_RISER_X + 0.55, -9.205, 0.19, 0.29)
    via_stack(VCAS_RISER_X, 6.0, BIAS_STACK_X - 1.15, 8.2, "Metal3", "TopMetal1")
    rect("TopMetal1", VCAS_RISER_X, 6.0, BIAS_STACK_X + 2.4, 8.2)


# standby header between vdd and the top of the divider, right of rfeed

HEADER_X = 107.5
HEADER_Y = -1.7


def draw_header():
    header = Row("pmos", HEADER_X, HEADER_Y, 5.0, 0.13, 4)
    header.gate_bar([1, 3])
    header.gate_strap(header.column(1) - 0.15, 113.3 - HEADER_X)
    rect("NWell", HEADER_X - 0.31, HEADER_Y - 0.31, 111.64, HEADER_Y + 5.31)

    # divider_top: even columns below the gate strap, then up beside rtop to its top head
    right = DIVIDER_X + 2.0 * (UNITS - 1)
    header.extend([0, 2, 4], FAR_BUS, 0)
    rect("Metal1", right + 1.4, HEADER_Y - 2.74, HEADER_X + header.column(4) + 0.08, HEADER_Y - 1.0)
    rect("Metal1", right + 1.4, HEADER_Y - 2.74, right + 1.7, DIVIDER_Y + 10.43)
    rect("Metal1", right + 0.02, DIVIDER_Y + 10.13, right + 1.7, DIVIDER_Y + 10.43)

    # vdd: odd columns and the well tie up to a line from the rfeed head
    header.extend([1, 3], 5.0, 8.13)
    place("ntap1", 110.4, -0.2, w="1u", l="3u")
    rect("Metal1", 110.48, 2.0, 111.32, 6.43)
    rect("Metal1", right + 3.98, 6.13, 112.7, 6.43)

    # vdd and enb come up from their lines under creturn
    via_stack(112.1, 5.83, 112.7, 6.43, "Metal1", "Metal4")
    rect("Metal4", 112.1, SUPPLY_Y - STACK[1], 112.5, 6.43)
    rect("Metal3", 113.0, ENABLE_Y - STACK[1], 113.3, HEADER_Y + GATE_STRAP[1])
    one_cut("Via2", 113.15, HEADER_Y + sum(GATE_STRAP) / 2)


# vb pull-down below the iref line

PULL_DOWN_X = 91.5
PULL_DOWN_Y = -7.9


def draw_vb_pull_down():
    pull_down = Row("nmos", PULL_DOWN_X, PULL_DOWN_Y, 2.0, 0.13, 1)
    pull_down.gate_bar([1])
    pull_down.gate_strap(-2.0, 0.81)
    x = PULL_DOWN_X + pull_down.column(1)
    rect("Metal1", x - 0.15, PULL_DOWN_Y + 2.0, x + 0.15, -5.0)
    one_cut("Via1", x, -5.15)

    # source and tie straight down onto the creturn bottom plate
    x = PULL_DOWN_X + pull_down.column(0)
    rect("Metal1", x - 0.08, -10.1, x + 0.08, PULL_DOWN_Y)
    tie(PULL_DOWN_X - 0.8, -10.1, PULL_DOWN_X + 0.8, -9.3)
    via_stack(PULL_DOWN_X - 0.8, -12.1, PULL_DOWN_X + 0.8, -10.1, "Metal1", "Metal5")

    # enb from its line under creturn
    rect("Metal3", PULL_DOWN_X - 2.0, ENABLE_Y - STACK[1], PULL_DOWN_X - 1.7, PULL_DOWN_Y + GATE_STRAP[1])
    one_cut("Via2", PULL_DOWN_X - 1.85, PULL_DOWN_Y + sum(GATE_STRAP) / 2)


# wake bypass left of the rb head. g1 takes the middle column alone, so that one drain
# diffusion loads it, and goes on metal2 straight into the foot of the rb riser. vb comes
# along under the stack from the mirror.

BYPASS_X = -45.7
BYPASS_Y = -10.5
WAKE_B_X = -48.3
VB_LINE_Y = -13.0


def draw_wake_bypass():
    bypass = Row("pmos", BYPASS_X, BYPASS_Y, 4.0, 0.13, 2)
    bypass.gate_bar([1])
    bypass.gate_strap(WAKE_B_X - BYPASS_X, bypass.column(1) + 0.15)
    rect("Metal2", WAKE_B_X, WAKE_LINE_Y - STACK[1], WAKE_B_X + 0.3, BYPASS_Y + GATE_STRAP[1])

    # g1
    x = BYPASS_X + bypass.column(1)
    rect("Metal1", x - 0.13, BYPASS_Y + 3.45, x + 0.13, BYPASS_Y + 3.95)
    one_cut("Via1", x, BYPASS_Y + 3.7)
    rect("Metal2", x - 0.15, BYPASS_Y + 3.55, RB_X - 60.13, -6.3)

    # vb
    bypass.far_bus([0, 2], high="Metal2")
    rect("Metal2", BYPASS_X + 0.07, VB_LINE_Y, -1.0, VB_LINE_Y + 0.3)
    rect("Metal2", -1.3, VB_LINE_Y, -1.0, -5.3)

    # well tie, vdd up from its line under creturn
    x = BYPASS_X - 1.9
    place("ntap1", x, BYPASS_Y + 0.5, w="1u", l="3u")
    via_stack(x + 0.08, BYPASS_Y + 0.7, x + 0.92, BYPASS_Y + 3.3, "Metal1", "Metal4")
    rect("Metal4", x + 0.08, SUPPLY_Y - STACK[1], x + 0.92, BYPASS_Y + 3.3)
    rect("NWell", x - 0.3, BYPASS_Y - 0.31, BYPASS_X + 1.63, BYPASS_Y + 4.31)


# capacitors

def capacitor_row(y):
    # four units on one bottom plate, top plates bridged on topmetal1
    for unit in range(4):
        place("cmim", 0.6 + unit * ROW_PITCH, y + 0.6, w="65u", l="65u")
    rect("Metal5", 0, y, 3 * ROW_PITCH + ROW_HEIGHT, y + ROW_HEIGHT)
    for unit in range(3):
        x = 0.6 + unit * ROW_PITCH + 60.0
        rect("TopMetal1", x, y + 20.6, x + 12.0, y + 45.6)


def draw_capacitors():
    capacitor_row(0)
    capacitor_row(COUPLE_ROW_Y)
    # the cmim top plate sits further in on a smaller unit, and these gaps keep
    # topmetal1 1.64 apart between cin, cvb and cdecap
    place("cmim", SIDE_X, 0.6, w="50u", l="50u")
    place("cmim", SIDE_X, 52.4, w="30u", l="30u")
    place("cmim", SIDE_X, 83.2, w="70u", l="70u")
    # creturn, cvb and cdecap share vss on metal5
    rect("Metal5", 3 * ROW_PITCH + 66.0, 52.5, SIDE_X, 66.0)

    # lg's far end lands on the cin bottom plate, beside rfin on the core's right edge
    x1, y1, x2, y2 = GATE_FEED_LANDING
    rect("Metal5", SIDE_X + 50.0, y1, x2, y2)
    via_stack(x1, y1, x2, y2, "Metal5", "TopMetal2")


# mode gates in the band left of the switch: the nmos row on a tie strip, the pmos row under
# a well tie strip, and between them metal1 across and metal2 tracks along the channel

LOGIC = (4.0, 70.0)
HG_X, EN_X, REST_X, NOR_A_X, NOR_B_X, WAKE_X = (0.0, 2.0, 4.0, 6.0, 8.5, 10.5)
LOGIC_WIDTH = 32.7
N_ROW = 2.0
P_ROW = 6.6
TRACKS = [3.25 + 0.6 * row for row in range(5)]

# input stages of hg, en and mg on the same strips, right of the wake_delay riser: the three
# buffers, then the three stacks. every pin riser then stands right of every buffer riser, and
# the metal3 lines above the pmos rows cross none of them.
BUFFER_X = (20.6, 22.2, 23.8)
STACK_X = (25.4, 27.9, 30.4)
RETURN_LINES = [6.4 + 0.6 * row for row in range(3)]
PIN_LINES = [8.2 + 0.6 * row for row in range(3)]
DROPS = (-1.0, -1.6, -2.2)
RISER_Y = 5.8


def track(row, x1, x2, *drops):
    rect("Metal2", x1, TRACKS[row], x2, TRACKS[row] + 0.3)
    for x in drops:
        one_cut("Via1", x, TRACKS[row] + 0.15)


def draw_mode_control():
    with frame(*LOGIC):
        # every gate has one nmos finger, contacted above it, source down to the tie strip
        for x in (HG_X, EN_X, REST_X, NOR_A_X, NOR_B_X, WAKE_X):
            nmos = Row("nmos", x, N_ROW, 1.0, 0.13, 1, flip=True)
            nmos.gate_bar([1], vias=False)
            nmos.extend([1], 1.0, 1.8)
            rect("Metal1", x + 0.51, N_ROW + 1.19, x + 0.81, P_ROW - 0.19)

        # inverters hg to hgb, en to enb, hgb to gate_rest, wake_delay to wake_b
        for x in (HG_X, EN_X, REST_X, WAKE_X):
            pmos = Row("pmos", x, P_ROW, 3.0, 0.13, 1)
            pmos.gate_bar([1], vias=False)
            pmos.extend([1], 3.0, 4.0)
            rect("Metal1", x, N_ROW + 1.0, x + 0.3, P_ROW)

        # nor: mmid_pa with vdd in its middle column, mmid_pb with gate_mid on its outer ones
        pmos = Row("pmos", NOR_A_X, P_ROW, 3.0, 0.13, 2)
        pmos.gate_bar([1], vias=False)
        pmos.extend([1], 3.0, 4.0)
        pmos = Row("pmos", NOR_B_X, P_ROW, 3.0, 0.13, 2)
        pmos.gate_bar([1], vias=False)
        rect("Metal1", NOR_A_X, N_ROW + 1.0, NOR_A_X + 0.3, TRACKS[0] + 0.3)
        rect("Metal1", NOR_B_X, N_ROW + 1.0, NOR_B_X + 0.3, P_ROW)
        rect("Metal1", NOR_B_X + 1.02, TRACKS[0], NOR_B_X + 1.32, P_ROW)

        # mid_stack over the top of the pmos pair
        for x in (NOR_A_X + 0.15, NOR_A_X + 1.17, NOR_B_X + 0.66):
            rect("Metal1", x - 0.13, P_ROW + 3.0, x + 0.13, P_ROW + 3.55)
            one_cut("Via1", x, P_ROW + 3.35)
        rect("Metal2", NOR_A_X + 0.02, P_ROW + 3.2, NOR_B_X + 0.79, P_ROW + 3.5)

        # buffered pins down from their lines at the left end, hgb, and the outputs
        for row, x in enumerate((HG_X, EN_X, NOR_A_X)):
            track(row, DROPS[row] - 0.15, x + 0.81, x + 0.66)
            one_cut("Via2", DROPS[row], TRACKS[row] + 0.15)
            rect("Metal3", DROPS[row] - 0.15, TRACKS[row], DROPS[row] + 0.15, RETURN_LINES[row] + 0.3)
        track(4, HG_X, NOR_B_X + 0.81, HG_X + 0.15, REST_X + 0.66, NOR_B_X + 0.66)
        track(3, 1.2, EN_X + 0.3, EN_X + 0.15)
        track(1, REST_X, 12.7, REST_X + 0.15)
        track(0, NOR_A_X, 14.3, NOR_A_X + 0.15, NOR_B_X + 0.15, NOR_B_X + 1.17)
        one_cut("Via2", 1.35, TRACKS[3] + 0.15)
        one_cut("Via2", 12.55, TRACKS[1] + 0.15)
        one_cut("Via2", 14.15, TRACKS[0] + 0.15)
        rect("Metal3", 1.2, ENABLE_Y - LOGIC[1], 1.5, TRACKS[3] + 0.3)
        rect("Metal3", 12.4, 0.55, 12.7, TRACKS[1] + 0.3)

        # wake_delay in on metal3, wake_b down the right side to its line under creturn
        track(3, WAKE_X + 0.51, 15.2, WAKE_X + 0.66)
        one_cut("Via2", 15.05, TRACKS[3] + 0.15)
        track(4, WAKE_X, 16.3, WAKE_X + 0.15)
        rect("Metal2", 16.0, WAKE_LINE_Y - LOGIC[1], 16.3, TRACKS[4] + 0.3)

        # ties, vss down onto the creturn bottom plate and vdd down to its line
        tie(-0.3, 0.4, LOGIC_WIDTH, 1.2)
        rect("Metal1", 6.0, -4.4, 9.0, 0.4)
        via_stack(6.0, -4.4, 9.0, -3.0, "Metal1", "Metal5")
        place("ntap1", -0.3, P_ROW + 4.0, w=f"{LOGIC_WIDTH + 0.3:.2f}u", l="1u")
        rect("Metal1", -0.3, P_ROW + 4.0, LOGIC_WIDTH, P_ROW + 5.0)
        rect("NWell", -0.6, P_ROW - 0.31, LOGIC_WIDTH + 0.3, P_ROW + 5.24)
        via_stack(3.0, P_ROW + 4.1, 3.6, P_ROW + 4.9, "Metal1", "Metal4")
        rect("Metal4", 3.0, SUPPLY_Y - LOGIC[1], 3.6, P_ROW + 4.9)


def riser(x, line):
    # from a metal1 link above the wake_delay line up to a metal3 line
    for layer in ("Metal2", "Metal3"):
        rect(layer, x - 0.2, RISER_Y - 0.2, x + 0.2, RISER_Y + 0.2)
    one_cut("Via1", x, RISER_Y)
    one_cut("Via2", x, RISER_Y)
    rect("Metal3", x - 0.15, RISER_Y, x + 0.15, line + 0.3)


def draw_input_stages():
    with frame(*LOGIC):
        for row, (buffer_x, stack_x) in enumerate(zip(BUFFER_X, STACK_X)):
            # three fingers in series on either side. the inner columns are wired to nothing,
            # and their metal1 is lengthened to the minimum area.
            nmos = Row("nmos", stack_x, N_ROW, 0.15, 0.13, 3, flip=True)
            nmos.gate_bar([1], vias=False)
            nmos.extend([1, 2], 0.0, 0.7)
            nmos.extend([3], 0.1, 1.1)
            pmos = Row("pmos", stack_x, P_ROW, 0.3, 0.13, 3)
            pmos.gate_bar([1], vias=False)
            pmos.extend([1, 2], 0.0, 0.7)
            pmos.extend([3], 0.2, 4.0)
            rect("Metal1", stack_x, N_ROW + 0.1, stack_x + 0.3, P_ROW + 0.1)
            rect("Metal1", stack_x + 0.54, N_ROW + 0.49, stack_x + 0.84, P_ROW - 0.19)

            # buffer back to the pin's sense
            nmos = Row("nmos", buffer_x, N_ROW, 0.3, 0.13, 1, flip=True)
            nmos.gate_bar([1], vias=False)
            nmos.extend([1], 0.2, 1.1)
            pmos = Row("pmos", buffer_x, P_ROW, 0.9, 0.13, 1)
            pmos.gate_bar([1], vias=False)
            pmos.extend([1], 0.8, 4.0)
            rect("Metal1", buffer_x, N_ROW + 0.1, buffer_x + 0.3, P_ROW + 0.1)
            rect("Metal1", buffer_x + 0.51, N_ROW + 0.49, buffer_x + 0.81, P_ROW - 0.19)
            track(row, buffer_x + 0.51, stack_x + 0.3, buffer_x + 0.66, stack_x + 0.15)

            # the pin in from metal2 at the core's left edge, the buffered pin back to its drop
            riser(stack_x + 0.69, PIN_LINES[row])
            rect("Metal3", -LOGIC[0], PIN_LINES[row], stack_x + 0.84, PIN_LINES[row] + 0.3)
            rect("Metal2", -LOGIC[0], PIN_LINES[row], 0.6 - LOGIC[0], PIN_LINES[row] + 0.3)
            one_cut("Via2", 0.4 - LOGIC[0], PIN_LINES[row] + 0.15)
            riser(buffer_x + 0.15, RETURN_LINES[row])
            rect("Metal3", DROPS[row] - 0.15, RETURN_LINES[row], buffer_x + 0.3, RETURN_LINES[row] + 0.3)


def draw_mode_lines():
    # enb and vdd under creturn
    x, y = LOGIC
    rect("Metal3", x + 1.2, ENABLE_Y, SHUNT[0] - 0.1, ENABLE_Y + 0.4)
    rect("Metal4", x + 3.0, SUPPLY_Y, STACK[0] + 112.5, SUPPLY_Y + 0.6)

    # gate_rest and gate_mid to the heads of their resistors under the switch
    switch_x = STACK[0] + SWITCH_X
    rect("Metal3", x + 12.4, y + 0.55, switch_x + REST_RESISTOR[0] - 40.08, y + 0.85)
    rect("Metal3", x + 14.0, y + TRACKS[0], switch_x + MID_RESISTOR[0] + 0.48, y + TRACKS[0] + 0.3)

    # wake_b under creturn to the bypass
    rect("Metal2", x + 16.0, WAKE_LINE_Y, STACK[0] + WAKE_B_X + 0.3, WAKE_LINE_Y + 0.3)


# wake delay: rwake_a and rwake_b lie under creturn above the enb and vdd lines, with both
# ends of the chain at the left. cwake sits over the mode gates on a bottom plate merged with
# the creturn plate.

WAKE_RESISTOR_X = 174.0
WAKE_RESISTOR_Y = (60.0, 62.0)
WAKE_CAPACITOR = (0.6, 66.4)
WAKE_DELAY_Y = LOGIC[1] + TRACKS[3]


def draw_wake_delay():
    for y in WAKE_RESISTOR_Y:
        place("rppd", WAKE_RESISTOR_X, y, rotation=1, w="0.5u", l="150u")
    head = WAKE_RESISTOR_X - 150.28
    low, high = (y + 0.25 for y in WAKE_RESISTOR_Y)

    # enb into rwake_a, wake_mid across the far heads
    head_cuts(head, low)
    rect("Metal3", head - 0.2, ENABLE_Y, head + 0.2, low + 0.2)
    rect("Metal1", WAKE_RESISTOR_X + 0.13, low - 0.23, WAKE_RESISTOR_X + 0.43, high + 0.23)

    # wake_delay from rwake_b up to its line
    one_cut("Via1", head, high)
    rect("Metal2", head - 0.15, high - 0.2, head + 0.15, WAKE_DELAY_Y + 0.3)
    one_cut("Via2", head, WAKE_DELAY_Y + 0.15)

    # cwake, its top plate out past the bottom plate and down to the wake_delay line
    x, y = WAKE_CAPACITOR
    place("cmim", x, y, w="40u", l="20u")
    rect("TopMetal1", x + 39.4, WAKE_DELAY_Y - 0.55, x + 43.8, WAKE_DELAY_Y + 1.85)
    via_stack(x + 41.4, WAKE_DELAY_Y - 0.55, x + 43.8, WAKE_DELAY_Y + 1.85, "Metal3", "TopMetal1")
    rect("Metal3", LOGIC[0] + 14.9, WAKE_DELAY_Y, x + 43.8, WAKE_DELAY_Y + 0.3)


# standby shunt on the cin bottom plate above the gate_feed landing

SHUNT = (316.0, 36.0)


def draw_standby_shunt():
    x, y = SHUNT
    shunt = Row("nmos", x, y, 2.0, 0.13, 40, flip=True)
    drains = range(1, 40, 2)
    sources = range(0, 41, 2)
    shunt.gate_bar(drains)
    shunt.gate_strap(-0.4, shunt.column(39) + 0.15)

    # drains down onto the cin bottom plate and the landing below it
    shunt.extend(drains, 2.0, 3.0)
    bus = shunt.box(shunt.column(1) - 0.08, 3.0, shunt.column(39) + 0.08, 4.8)
    via_stack(*bus, "Metal1", "Metal5")
    rect("Metal5", x, GATE_FEED_LANDING[3] - 0.5, bus[2], bus[3])

    # sources up through the gate bar to a vss plate that joins the cvb bottom plate. the plate
    # and the cuts under it keep 0.6 um from the cin plate (M5.f).
    shunt.extend(sources, FAR_BUS, 0)
    shunt.rect("Metal1", shunt.column(0) - 0.08, FAR_BUS - 1.74, shunt.column(40) + 0.08, FAR_BUS)
    x2 = x + shunt.column(40) + 0.08
    via_stack(SIDE_X + 51.2, y + 3.2, x2, y + 4.74, "Metal1", "Metal5")
    tie(x, y + 4.74, x2, y + 5.54)
    rect("Metal5", SIDE_X + 51.2, y + 3.2, x2, 52.4)
    rect("Metal5", SIDE_X + 30.2, 51.8, x2, 70.0)

    # enb down from its line
    rect("Metal3", x - 0.4, y + 2.2, x - 0.1, ENABLE_Y + 0.4)
    one_cut("Via2", x - 0.25, y + 2.0 - sum(GATE_STRAP) / 2)


# out lands on topmetal2 at the core's top edge, for the tuned load placed above the core. the
# via stack stands on the middle of m2's drain bus, clear of the d1 risers at its ends, and a
# narrow strap crosses the ccouple row, to keep out's added capacitance small.

OUT_STACK = (149.5, 84.66, 155.5, 87.5)
OUT_STRAP = (151.0, 154.0)
OUT_LANDING = (148.5, 148.6, 156.5, 154.6)


def draw_out_landing():
    x1, y1, x2, y2 = OUT_STACK
    via_stack(x1, y1, x2, y2, "Metal3", "TopMetal2")
    left, right = OUT_STRAP
    rect("TopMetal2", left, y1, right, OUT_LANDING[3])
    rect("TopMetal2", *OUT_LANDING)


def draw_labels():
    label("rfin", "TopMetal1", SIDE_X + 25.0, 25.6)
    label("gate_feed", "TopMetal2", *centre(GATE_FEED_LANDING))
    label("out", "TopMetal2", *centre(OUT_LANDING))
    with frame(*STACK):
        label("g1", "TopMetal2", *centre(G1_LANDING))
        label("src", "TopMetal2", *centre(SRC_LANDING))
        label("iref", "Metal2", 90.0, -5.15)
        label("vdd", "Metal1", DIVIDER_X + 41.5, 7.78)
        label("vss", "Metal1", 0.0, -3.65)
    with frame(*LOGIC):
        for row, net in enumerate(("hg", "en", "mg")):
            label(net, "Metal2", 0.2 - LOGIC[0], PIN_LINES[row] + 0.15)


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/peggain_core.gds")
    with frame(*STACK):
        draw_stack()
        draw_switch()
        draw_divider()
        draw_header()
        draw_vb_pull_down()
        draw_wake_bypass()
    draw_capacitors()
    draw_mode_control()
    draw_input_stages()
    draw_mode_lines()
    draw_wake_delay()
    draw_standby_shunt()
    draw_out_landing()
    draw_labels()
    drawing.write(output)


if __name__ == "__main__":
    main()
