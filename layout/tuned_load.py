#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import CUTS, Drawing, load_kit  # noqa: E402

# csupply: two rows of 72 fingers, 16.8 by 1 um, in one nwell with the well tie between them.
# every gate finger is contacted at both ends, on vss bars that reach the side straps.
FINGER = 16.8
LENGTH = 1.0
FINGERS = 72
PITCH = 0.38 + LENGTH
ROW_LENGTH = FINGERS * PITCH + 0.3
SIDE = 3.0
ROW_X = SIDE + 0.8
ROW_Y = (3.2, 3.2 + FINGER + 4.7)
WIDTH = ROW_X + ROW_LENGTH + 0.8 + SIDE
CENTRE = WIDTH / 2

# gate zone beyond the active edge: poly bar, contacts, metal1 bar and the metal2 strip on it.
# the strip keeps 0.65 um from the metal2 plate over the row (M2.f beside a wide plate).
POLY_BAR = (0.18, 0.495)
GATE_CONTACT = (0.265, 0.425)
GATE_BAR = (0.19, 1.6)
GATE_STRIP = (0.65, 1.6)
TOP_BAR = ROW_Y[1] + FINGER + GATE_BAR[1]
BUS_TOP = ROW_Y[0] - GATE_STRIP[0]
WELL_TIE_Y = ROW_Y[0] + FINGER + 1.85

# vload columns joined on metal3 between the rows
CONNECTORS = (8.0, 47.0, 86.0)
CONNECTOR_WIDTH = 6.0

# rdamp above the top bar, vload head down
RESISTOR = (CENTRE - 25.0, TOP_BAR + 0.8)

# cout over the bottom row. the out pad sits on cout at the middle of the bottom edge, and the
# rfout and vload pads beside it.
COUT_SIZE = 22.0
COUT = (CENTRE - 11.0, 0.6)
COUT_TOP_PLATE = (COUT[0] + 0.29, COUT[1] + 0.29, COUT[0] + COUT_SIZE - 0.29, COUT[1] + COUT_SIZE - 0.29)
OUT_PAD = (CENTRE - 5.0, 0.0, CENTRE + 5.0, 10.0)
RFOUT_PAD = (CENTRE + 12.4, 0.0, CENTRE + 22.4, 10.0)
VLOAD_PAD = (CENTRE - 22.4, 0.0, CENTRE - 12.4, 10.0)


def column(index):
    return ROW_X + 0.15 + index * PITCH


def gate(index):
    return ROW_X + 0.34 + index * PITCH


def draw_row(draw, y):
    draw.place("pmos", ROW_X, y, w=f"{FINGER * FINGERS:.1f}u", l=f"{LENGTH}u", ng=FINGERS)

    # source and drain columns up to the plate on metal2, and on to metal3
    for index in range(FINGERS + 1):
        x = column(index)
        draw.rect("Metal1", x - 0.125, y, x + 0.125, y + FINGER)
        for cut in ("Via1", "Via2"):
            draw.cut_array(cut, x - 0.095, y + 0.15, x + 0.095, y + FINGER - 0.15, 0.19, 0.29)
    for metal in ("Metal2", "Metal3"):
        draw.rect(metal, column(0) - 0.125, y, column(FINGERS) + 0.125, y + FINGER)

    # gate bars at both ends
    for edge, sign in ((y, -1), (y + FINGER, 1)):
        poly = sorted(edge + sign * offset for offset in POLY_BAR)
        draw.rect("GatPoly", gate(0), poly[0], gate(FINGERS - 1) + LENGTH, poly[1])
        contact = sorted(edge + sign * offset for offset in GATE_CONTACT)
        for index in range(FINGERS):
            middle = gate(index) + LENGTH / 2
            draw.rect("Cont", middle - 0.08, contact[0], middle + 0.08, contact[1])
        if edge == ROW_Y[0]:
            continue
        bar = sorted(edge + sign * offset for offset in GATE_BAR)
        strip = sorted(edge + sign * offset for offset in GATE_STRIP)
        draw.rect("Metal1", 0, bar[0], WIDTH, bar[1])
        draw.rect("Metal2", 0, strip[0], WIDTH, strip[1])
        draw.cut_array("Via1", SIDE + 0.3, strip[0] + 0.05, WIDTH - SIDE - 0.3, strip[1] - 0.05, 0.19, 0.29)


def draw_capacitor(draw):
    for y in ROW_Y:
        draw_row(draw, y)
    draw.rect("NWell", ROW_X - 0.31, ROW_Y[0] - 0.31, ROW_X + ROW_LENGTH + 0.31, ROW_Y[1] + FINGER + 0.31)

    # well tie between the rows, up to the metal3 connectors
    draw.well_tie(ROW_X, WELL_TIE_Y, ROW_X + ROW_LENGTH, WELL_TIE_Y + 1.0)
    tie_metal = (ROW_X + 0.21, WELL_TIE_Y + 0.03, ROW_X + ROW_LENGTH - 0.21, WELL_TIE_Y + 0.97)
    draw.rect("Metal2", *tie_metal)
    draw.cut_array("Via1", tie_metal[0] + 0.1, tie_metal[1] + 0.05, tie_metal[2] - 0.1, tie_metal[3] - 0.05, 0.19, 0.29)
    for x in CONNECTORS:
        x1, x2 = ROW_X + x, ROW_X + x + CONNECTOR_WIDTH
        draw.rect("Metal3", x1, ROW_Y[0] + FINGER, x2, ROW_Y[1])
        draw.cut_array("Via2", x1 + 0.1, tie_metal[1] + 0.05, x2 - 0.1, tie_metal[3] - 0.05, 0.19, 0.29)

    # vss: the bottom bar widens into a bus over a substrate tie, and side straps join every bar
    draw.rect("Metal1", 0, 0, WIDTH, ROW_Y[0] - GATE_BAR[0])
    draw.tie(ROW_X, 0.5, ROW_X + ROW_LENGTH, 1.5)
    for metal in ("Metal2", "Metal3", "Metal4"):
        draw.rect(metal, 0, 0, WIDTH, BUS_TOP)
    draw.vias(SIDE + 0.25, 0, WIDTH - SIDE - 0.25, BUS_TOP, "Metal1", "Metal4")
    for x in (0, WIDTH - SIDE):
        draw.via_stack(x, 0, x + SIDE, TOP_BAR, "Metal1", "Metal4")


def draw_resistor(draw):
    x, y = RESISTOR
    draw.place("rppd", x, y, w="50u", l="0.5u")

    # vload head onto the metal3 of the top row, vdd head on metal2
    for bottom, top, high in ((y - 0.43, y - 0.13, "Metal3"), (y + 0.63, y + 0.93, "Metal2")):
        draw.rect("Metal2", x + 0.02, bottom, x + 49.98, top)
        cuts = ("Via1", "Via2") if high == "Metal3" else ("Via1",)
        for cut in cuts:
            draw.cut_array(cut, x + 0.2, bottom + 0.05, x + 49.8, top - 0.05, 0.19, 0.29)
    draw.rect("Metal3", x + 0.02, ROW_Y[1] + FINGER, x + 49.98, y - 0.13)


def draw_output(draw):
    draw.place("cmim", *COUT, w=f"{COUT_SIZE}u", l=f"{COUT_SIZE}u")

    # out lands on the top plate; the pad's cuts fill its overlap with the plate's topmetal1
    x1, y1, x2, y2 = OUT_PAD
    draw.rect("TopMetal2", x1, y1, x2, y2)
    _, size, space, margin = CUTS["TopMetal1"]
    left, bottom = max(x1, COUT_TOP_PLATE[0]), max(y1, COUT_TOP_PLATE[1])
    right, top = min(x2, COUT_TOP_PLATE[2]), min(y2, COUT_TOP_PLATE[3])
    draw.cut_array("TopVia2", left + margin, bottom + margin, right - margin, top - margin, size, space)

    # rfout from the bottom plate, out past the mim on metal5
    x1, y1, x2, y2 = RFOUT_PAD
    draw.rect("Metal5", COUT[0] + COUT_SIZE, y1, x2, y2)
    draw.via_stack(x1, y1, x2, y2, "Metal5", "TopMetal2")

    # vload down to the metal3 over the bottom row, clear of the vss bus
    x1, y1, x2, y2 = VLOAD_PAD
    draw.via_stack(x1, y1, x2, y2, "Metal5", "TopMetal2")
    draw.via_stack(x1, ROW_Y[0], x2, y2, "Metal3", "Metal5")


def draw_labels(draw):
    for net, box in (("out", OUT_PAD), ("rfout", RFOUT_PAD), ("vload", VLOAD_PAD)):
        draw.label(net, "TopMetal2", (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    draw.label("vdd", "Metal2", RESISTOR[0] + 25.0, RESISTOR[1] + 0.78)
    draw.label("vss", "Metal2", SIDE / 2, 1.2)


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/tuned_load.gds")
    load_kit()
    draw = Drawing.new("tuned_load")
    draw_capacitor(draw)
    draw_resistor(draw)
    draw_output(draw)
    draw_labels(draw)
    draw.write(output)


if __name__ == "__main__":
    main()
