# Current-starved ring layout

import os
import sys
from collections import defaultdict

import klayout.db as db

# device groups: finger width, fingers per device (or per unit), length, all in nm
# The PMOS starving fingers stop at 22.5 um, because the n-taps sit only above and
# below that row and every point of its diffusion must lie within 15 um of one (LU.3).
SIZES = {
    "stage_pmos": (22500, 6, 700),     # XPT0..4, XPD
    "stage_nmos": (5640, 6, 700),      # XNT0..4, XND
    "inverter_pmos": (4000, 2, 350),   # XPI0..4
    "inverter_nmos": (2500, 2, 150),   # XNI0..4
    "leg_pmos": (4700, 2, 700),        # one unit of XPLB, XPL0..3
    "leg_nmos": (1060, 2, 1200),       # one unit of XNLB, XNL0..3
    "switch_pmos": (4700, 2, 150),     # one unit of XPW0..3
    "switch_nmos": (1060, 3, 150),     # one unit of XNW0..3
    "logic_pmos": (840, 1, 150),
    "logic_nmos": (420, 1, 150),
    "park": (420, 1, 150),
}
# Neighbouring tracks carry taps two stages apart, which swing only 72 degrees
# apart, so their coupling adds far less delay than a neighbouring stage's would.
TRACK_ORDER = [0, 2, 4, 1, 3]
LEG_UNITS = {"base": 4, "leg0": 1, "leg1": 2, "leg2": 4, "leg3": 8}

# left half of the common-centroid leg order; leg0 sits in the middle
LEG_HALF = ["leg3", "base", "leg2", "leg3", "leg3",
            "leg2", "leg3", "leg1", "base"]

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5)}

SD = 300          # contacted source or drain strip
TAP = 410         # tap ring width
STRIP = 115       # half width of a metal1 strip
PAD = 160         # half width of a via1 landing pad
TRACK = 1200      # tap track pitch
TRACK_WIDTH = 340
COLUMN = 2400     # logic column pitch
# tap to tap between n-wells on different supplies: enclosure, nwell.2a, enclosure
WELL_GAP = 180 + 1270 + 180
NPC = 100         # nitride cut around a poly contact (licon.15)


class Frame:
    def __init__(self, shapes, dx=0, dy=0, flip=False):
        self.shapes, self.dx, self.dy, self.flip = shapes, dx, dy, flip

    def y(self, y):
        return self.dy - y if self.flip else self.dy + y

    def box(self, layer, x1, y1, x2, y2):
        y1, y2 = self.y(y1), self.y(y2)
        self.shapes[layer].insert(db.Box(self.dx + min(x1, x2), min(y1, y2),
                                         self.dx + max(x1, x2), max(y1, y2)))


def grid(low, high, size, space):
    count = max(1, (high - low + space) // (size + space))
    total = count * size + (count - 1) * space
    start = low + (high - low - total) // 2 // 5 * 5
    return [start + i * (size + space) for i in range(count)]


def cuts(f, layer, x1, y1, x2, y2, size, space):
    for x in grid(x1, x2, size, space):
        for y in grid(y1, y2, size, space):
            f.box(layer, x, y, x + size, y + size)


def strip(f, x, y1, y2, half=STRIP):
    f.box("m1", x - half, y1, x + half, y2)


def via1(f, x, y):
    f.box("via1", x - 75, y - 75, x + 75, y + 75)
    f.box("m1", x - PAD, y - PAD, x + PAD, y + PAD)
    f.box("m2", x - PAD, y - PAD, x + PAD, y + PAD)


def via2(f, x, y):
    f.box("via2", x - 100, y - 100, x + 100, y + 100)
    f.box("m2", x - 185, y - 185, x + 185, y + 185)
    f.box("m3", x - 165, y - 165, x + 165, y + 165)


def mcon(f, x, y):
    f.box("mcon", x - 85, y - 85, x + 85, y + 85)
    f.box("m1", x - 145, y - 145, x + 145, y + 145)


# draw a fingered device whose gates join in a poly bar below the diffusion
def mos(f, x0, y0, width, length, fingers, kind, dummies=(), pad=None, tie=None):
    pitch = SD + length
    implant = "psdm" if kind == "p" else "nsdm"
    right = x0 + fingers * pitch + SD
    f.box("diff", x0, y0, right, y0 + width)
    f.box(implant, x0 - 125, y0 - 125, right + 125, y0 + width + 125)

    # contact the source and drain strips
    centers = []
    for i in range(fingers + 1):
        x = x0 + i * pitch + SD // 2
        centers.append(x)
        cuts(f, "licon", x - 85, y0 + 40, x + 85, y0 + width - 40, 170, 170)
        f.box("li", x - 85, y0 - 40, x + 85, y0 + width + 40)
        cuts(f, "mcon", x - 85, y0, x + 85, y0 + width, 170, 190)
        strip(f, x, y0 - 60, y0 + width + 60)

    # draw gates and tie the dummies to their own strips
    real = []
    for j in range(fingers):
        gx = x0 + j * pitch + SD
        if j in dummies:
            cx = gx + length // 2
            half = max(length, 330) // 2
            f.box("poly", gx, y0 - 130, gx + length, y0 + width + 350)
            f.box("poly", cx - half, y0 + width + 350, cx + half, y0 + width + 620)
            low, high = y0 + width + 400, y0 + width + 570
            f.box("licon", cx - 85, low, cx + 85, high)
            f.box("npc", cx - 85 - NPC, low - NPC, cx + 85 + NPC, high + NPC)
            f.box("li", cx - 175, low, cx + 175, high)
            f.box("mcon", cx - 85, low, cx + 85, high)
            f.box("m1", centers[j] - STRIP, y0 + width + 335, centers[j + 1] + STRIP,
                  tie if tie is not None else y0 + width + 625)
        else:
            f.box("poly", gx, y0 - 350, gx + length, y0 + width + 130)
            real.append(gx)
    bar_left, bar_right = real[0] - 90, real[-1] + length + 90
    f.box("poly", bar_left, y0 - 620, bar_right, y0 - 350)
    contacts = grid(bar_left + 80, bar_right - 80, 170, 170)
    low, high = y0 - 570, y0 - 400
    for x in contacts:
        f.box("licon", x, low, x + 170, high)
    f.box("npc", contacts[0] - NPC, low - NPC, contacts[-1] + 170 + NPC, high + NPC)
    li_left, li_right = contacts[0] - 80, contacts[-1] + 250
    if pad is not None:
        li_left, li_right = min(li_left, pad - 85), max(li_right, pad + 85)
        gate_pad(f, pad, y0 - 485)
    f.box("li", li_left, low, li_right, high)
    return centers


def gate_pad(f, x, y):
    f.box("mcon", x - 85, y - 85, x + 85, y + 85)
    via1(f, x, y)


# draw a tap ring inside the box given
def ring(f, x1, y1, x2, y2, kind):
    implant = "nsdm" if kind == "n" else "psdm"
    sides = [(x1, y1, x2, y1 + TAP), (x1, y2 - TAP, x2, y2),
             (x1, y1, x1 + TAP, y2), (x2 - TAP, y1, x2, y2)]
    for sx1, sy1, sx2, sy2 in sides:
        f.box("tap", sx1, sy1, sx2, sy2)
        f.box("li", sx1, sy1, sx2, sy2)
        f.box("m1", sx1, sy1, sx2, sy2)
        f.box(implant, sx1 - 125, sy1 - 125, sx2 + 125, sy2 + 125)
    for sy in (y1, y2 - TAP):
        cuts(f, "licon", x1 + 120, sy + 120, x2 - 120, sy + 290, 170, 170)
        cuts(f, "mcon", x1 + 120, sy + 120, x2 - 120, sy + 290, 170, 190)
    for sx in (x1, x2 - TAP):
        cuts(f, "licon", sx + 120, y1 + TAP + 170, sx + 290, y2 - TAP - 170, 170, 170)
        cuts(f, "mcon", sx + 120, y1 + TAP + 190, sx + 290, y2 - TAP - 190, 170, 190)


def label(shapes, layer, text, x, y):
    shapes.setdefault("labels", []).append((layer, text, x, y))


def leg_order():
    return LEG_HALF + ["leg0"] + LEG_HALF[::-1]


# draw one band: switch row, bus channel and interleaved leg row
def leg_array(f, x0, kind, bias_gate, bottom):
    polarity = "pmos" if kind == "p" else "nmos"
    leg_width, per_unit, leg_length = SIZES["leg_" + polarity]
    switch_width, switch_fingers, switch_length = SIZES["switch_" + polarity]

    # stack the rows of the band
    line_y = [600 + 700 * k for k in range(4)]
    switch_y = 4300
    common_bar = (switch_y - 1100, switch_y - 800)
    bar_low = switch_y + switch_width + 250
    buses = [bar_low + 700 + 600 * k for k in range(5)]
    leg_y = buses[-1] + 700
    top = leg_y + leg_width + 900 + TAP

    # draw the interleaved legs with a dummy finger at each end
    order = leg_order()
    fingers = per_unit * len(order) + 2
    centers = mos(f, x0, leg_y, leg_width, leg_length, fingers, kind,
                  dummies=(0, fingers - 1), pad=x0 - 450, tie=top)
    label(f.shapes, "m1", bias_gate, x0 - 450, f.y(leg_y - 485))
    bus_of = {name: number for number, name in enumerate(LEG_UNITS)}
    reach = defaultdict(list)
    for i, x in enumerate(centers):
        unit = (i - 1) // per_unit
        if 0 <= unit < len(order) and (i - 1) % per_unit == per_unit // 2:
            bus = bus_of[order[unit]]
            strip(f, x, buses[bus] - PAD, leg_y)
            via1(f, x, buses[bus])
            reach[bus].append(x)
        else:
            strip(f, x, leg_y, top)

    # draw the switches under the channel, each island starting at a leg source
    pitch = SD + leg_length
    islands = []
    left = max(x0 + 4000, bottom + 1500)
    for k in range(4):
        count = switch_fingers * LEG_UNITS["leg%d" % k]
        sources = [x0 + i * pitch for i in range(1, len(centers), per_unit)]
        left = min(s for s in sources if s >= left)
        span = count * (SD + switch_length) + SD
        pad = left + span - SD // 2 + 500
        strips = mos(f, left, switch_y, switch_width, switch_length, count, kind, pad=pad)
        for i, x in enumerate(strips):
            if i % 2 == 0:
                strip(f, x, switch_y, bar_low + 300)
            else:
                strip(f, x, common_bar[0], switch_y)
        f.box("m1", strips[0] - STRIP, bar_low, strips[-1 if count % 2 == 0 else -2] + STRIP, bar_low + 300)
        strip(f, strips[0], bar_low, buses[k + 1] + PAD)
        via1(f, strips[0], buses[k + 1])
        reach[k + 1].append(strips[0])
        islands.append((pad, strips[-1]))
        left = pad + 1000

    # join the common drains of the switches
    last = max(x for _, x in islands)
    f.box("m1", bottom - PAD, common_bar[0], last + STRIP, common_bar[1])
    via1(f, bottom, (common_bar[0] + common_bar[1]) // 2)
    f.box("m2", bottom - 150, 0, bottom + 150, buses[0])
    reach[0].append(bottom)

    # run the channel buses
    for bus, places in reach.items():
        f.box("m2", min(places) - PAD, buses[bus] - PAD, max(places) + PAD, buses[bus] + PAD)

    # run the switch gate lines toward the logic columns
    for k, (pad, _) in enumerate(islands):
        f.box("m2", pad - 150, line_y[k], pad + 150, switch_y - 485)
        via2(f, pad, line_y[k])

    # mark the low-threshold legs
    if kind == "p":
        f.box("lvtn", x0 - 180, leg_y - 180, centers[-1] + SD // 2 + 180, leg_y + leg_width + 180)
    return top, line_y, [p for p, _ in islands], centers[-1] + SD // 2


def main(path):
    shapes = defaultdict(db.Region)
    starve_p_width, starve_p_fingers, starve_p_length = SIZES["stage_pmos"]
    starve_n_width, starve_n_fingers, starve_n_length = SIZES["stage_nmos"]
    inverter_p_width, inverter_p_fingers, inverter_p_length = SIZES["inverter_pmos"]
    inverter_n_width, inverter_n_fingers, inverter_n_length = SIZES["inverter_nmos"]
    stage = starve_p_fingers * (SD + starve_p_length)
    assert stage == starve_n_fingers * (SD + starve_n_length), "stage rows must share one pitch"
    x_stage = [10000 + k * stage for k in range(5)]
    x_left = 1500

    # stack the tracks, then the two halves around them
    track_y = [170 + TRACK * i for i in range(7)]
    tap_y = [track_y[1 + TRACK_ORDER.index(t)] for t in range(5)]
    y_pmos = track_y[-1] + 170 + 600
    y_nmos = -600
    top = Frame(shapes)
    up = Frame(shapes, 0, y_pmos)
    down = Frame(shapes, 0, y_nmos, flip=True)

    # place the rows of each half
    inverter_y = 1600
    inverter_p_top = inverter_y + inverter_p_width
    starve_p_y = inverter_p_top + 1000
    starve_p_top = starve_p_y + starve_p_width
    inverter_n_top = inverter_y + inverter_n_width
    starve_n_y = inverter_n_top + 1000
    starve_n_top = starve_n_y + starve_n_width
    up_ring = starve_p_top + 900
    down_ring = starve_n_top + 900

    # draw the starving rows: dummy, half diode, five stages, half diode, dummy; each half
    # of the NMOS diode is a whole stage wide, so it carries two stages' current
    row_ends = []
    for f, width, fingers, length, ring_top, kind in (
            (up, starve_p_width, starve_p_fingers, starve_p_length, up_ring, "p"),
            (down, starve_n_width, starve_n_fingers, starve_n_length, down_ring, "n")):
        y0 = starve_p_y if kind == "p" else starve_n_y
        pitch = SD + length
        half = fingers if kind == "n" else fingers // 2
        first = 1 + half
        count = 5 * fingers + 2 * half + 2
        x0 = x_stage[0] - first * pitch
        source = [(min(max(i, 1), count - 1) - first) % 2 == 0 for i in range(count + 1)]

        # An outer finger beside a diode drain joins the gate line, so all its
        # terminals sit on the bias net and LVS drops it as a shorted dummy.
        dummies = (0, count - 1) if source[0] else ()
        centers = mos(f, x0, y0, width, length, count, kind, dummies=dummies, tie=ring_top + TAP)
        bar = (y0 - 800, y0 - 310)
        for i, x in enumerate(centers):
            if source[i]:
                strip(f, x, y0, ring_top + TAP)
            else:
                strip(f, x, bar[0], y0)

        # join drains per device; the diode halves also tie to the gate line
        groups = [[i for i in range(first) if not source[i]],
                  [i for i in range(count - first + 1, count + 1) if not source[i]]]
        groups += [[i for i in range(first + k * fingers, first + (k + 1) * fingers) if not source[i]]
                   for k in range(5)]
        for number, group in enumerate(groups):
            left, right = centers[group[0]], centers[group[-1]]
            f.box("m1", left - STRIP, bar[0], right + STRIP, bar[1])
            if number < 2:
                for x in grid(left + 100, right - 100, 170, 190):
                    f.box("mcon", x, y0 - 570, x + 170, y0 - 400)
        if kind == "p":
            f.box("lvtn", x0 - 180, y0 - 180, centers[-1] + SD // 2 + 180, y0 + width + 180)

        # strap the two diode halves together across the row
        inner = (centers[groups[0][-1]], centers[groups[1][0]])
        middle = y0 + width // 2
        f.box("m2", inner[0], middle - 150, inner[1], middle + 150)
        for x in inner:
            via1(f, x, middle)
        diode = centers[groups[0][1]] if kind == "p" else centers[groups[0][0]]
        via1(f, diode, (bar[0] + bar[1]) // 2)
        if kind == "p":
            diode_p = (diode, f.y((bar[0] + bar[1]) // 2))
        else:
            diode_n = (diode, f.y((bar[0] + bar[1]) // 2))
        row_ends.append(centers[-1] + SD // 2)
    # The logic sits in the vdd well, beyond the stage well's own tap ring.
    x_stage_right = max(row_ends) + 900 + TAP
    x_logic = x_stage_right + WELL_GAP + TAP + 1000

    # draw each stage's inverter and its park device
    stby_line = {"p": 3500, "n": 3000}
    middle = stage // 2 + 150
    widest = max(inverter_p_fingers * (SD + inverter_p_length), inverter_n_fingers * (SD + inverter_n_length)) + SD
    gate_x = middle - widest // 2 - 550
    park_x = middle + widest // 2 + 700
    for k, origin in enumerate(x_stage):
        for f, width, fingers, length, kind in ((up, inverter_p_width, inverter_p_fingers, inverter_p_length, "p"),
                                                (down, inverter_n_width, inverter_n_fingers, inverter_n_length, "n")):
            span = fingers * (SD + length) + SD
            left = origin + middle - span // 2
            centers = mos(f, left, inverter_y, width, length, fingers, kind, pad=origin + gate_x)
            for i, x in enumerate(centers):
                if i % 2 == 0:
                    strip(f, x, inverter_y, (starve_p_y if kind == "p" else starve_n_y) - 500)
                else:
                    strip(f, x, inverter_y - 800, inverter_y)
                    via1(f, x, inverter_y - 800)
            f.box("lvtn", left - 180, inverter_y - 180, left + span + 180, inverter_y + width + 180)

        # park the input low on even stages and high on odd ones
        f = down if k % 2 == 0 else up
        kind = "n" if k % 2 == 0 else "p"
        park_width, _, park_length = SIZES["park"]
        park_pad = origin + park_x + 1100
        centers = mos(f, origin + park_x, inverter_y, park_width, park_length, 1, kind, pad=park_pad)
        strip(f, centers[0], TAP // 2, inverter_y)
        strip(f, centers[1], inverter_y - 800, inverter_y)
        via1(f, centers[1], inverter_y - 800)
        track = tap_y[k]
        drain = f.y(inverter_y - 800)
        top.box("m2", centers[1] - 150, min(track, drain), centers[1] + 150, max(track, drain))
        via2(top, centers[1], track)
        f.box("m2", park_pad - 150, inverter_y - 485, park_pad + 150, stby_line[kind])
        via2(f, park_pad, stby_line[kind])

        # drop the input and output to their tracks
        for x, track, end in ((origin + gate_x, tap_y[k], inverter_y - 485),
                              (origin + middle, tap_y[(k + 1) % 5], inverter_y - 800)):
            top.box("m2", x - 150, down.y(end), x + 150, up.y(end))
            via2(top, x, track)

    # run the tap tracks with a shield on each side
    track_left, track_right = x_stage[0] + gate_x - 700, x_stage[4] + park_x + 850
    for i, y in enumerate(track_y):
        top.box("m3", track_left, y - TRACK_WIDTH // 2, track_right, y + TRACK_WIDTH // 2)
        if 1 <= i <= 5:
            label(shapes, "m3", "tap%d" % TRACK_ORDER[i - 1], track_left + 400, y)
    for y, f in ((track_y[0], down), (track_y[-1], up)):
        x = track_left + 200
        via2(top, x, y)
        ring_mid = f.y(TAP // 2)
        top.box("m2", x - 150, min(y, ring_mid), x + 150, max(y, ring_mid))
        via1(top, x, ring_mid)

    # draw the logic inverters: b0..b3 and standby
    logic_p_width, _, logic_length = SIZES["logic_pmos"]
    logic_n_width, _, _ = SIZES["logic_nmos"]
    inputs, outputs = [], []
    for c in range(5):
        column_x = x_logic + c * COLUMN
        for f, width, kind in ((up, logic_p_width, "p"), (down, logic_n_width, "n")):
            centers = mos(f, column_x + 800, inverter_y, width, logic_length, 1, kind, pad=column_x + 300)
            strip(f, centers[0], TAP // 2, inverter_y)
            strip(f, centers[1], inverter_y - 800, inverter_y)
            via1(f, centers[1], inverter_y - 800)
        inputs.append(column_x + 300)
        outputs.append(column_x + 1400)

    # draw the two leg arrays beyond the stage rings, the PMOS legs in a well of their own
    legs_up = Frame(shapes, 0, up.y(up_ring + TAP + WELL_GAP))
    legs_down = Frame(shapes, 0, down.y(down_ring), flip=True)
    legs_p_top, legs_p_lines, legs_p_pads, legs_p_right = leg_array(legs_up, 3000, "p", "vbp", diode_n[0])
    legs_n_top, legs_n_lines, legs_n_pads, legs_n_right = leg_array(legs_down, 3000, "n", "vbn", diode_p[0])

    # join the bias diodes to their legs
    top.box("m2", diode_p[0] - 150, legs_down.y(0), diode_p[0] + 150, diode_p[1])
    top.box("m2", diode_n[0] - 150, diode_n[1], diode_n[0] + 150, legs_up.y(0))

    # wire the logic columns to the switch gates and standby lines
    for c in range(4):
        y_high = legs_up.y(legs_p_lines[c])
        y_low = legs_down.y(legs_n_lines[c])
        top.box("m2", outputs[c] - 150, down.y(inverter_y - 800), outputs[c] + 150, y_high)
        via2(top, outputs[c], y_high)
        legs_up.box("m3", legs_p_pads[c] - 165, legs_p_lines[c] - 170, outputs[c] + 165, legs_p_lines[c] + 170)
        top.box("m2", inputs[c] - 150, y_low, inputs[c] + 150, up.y(inverter_y - 485))
        via2(top, inputs[c], y_low)
        legs_down.box("m3", legs_n_pads[c] - 165, legs_n_lines[c] - 170, inputs[c] + 165, legs_n_lines[c] + 170)
        label(shapes, "m2", "b%d" % c, inputs[c], top.y(0) + 2000)
    y_high = up.y(stby_line["p"])
    y_low = down.y(stby_line["n"])
    top.box("m2", outputs[4] - 150, down.y(inverter_y - 800), outputs[4] + 150, y_high)
    via2(top, outputs[4], y_high)
    top.box("m2", inputs[4] - 150, y_low, inputs[4] + 150, up.y(inverter_y - 485))
    via2(top, inputs[4], y_low)
    label(shapes, "m2", "stby", inputs[4], 2000)

    # run both standby lines across every stage so the stages load alike
    up.box("m3", track_left, stby_line["p"] - 170, outputs[4] + 165, stby_line["p"] + 170)
    down.box("m3", track_left, stby_line["n"] - 170, inputs[4] + 165, stby_line["n"] + 170)

    # close the tap rings
    x_right = max(x_logic + 5 * COLUMN + 500, legs_p_right + 1000, legs_n_right + 1000)
    x_logic_left = x_stage_right + WELL_GAP
    ring(up, x_left, 0, x_stage_right, up_ring + TAP, "n")
    ring(up, x_logic_left, 0, x_right, up_ring + TAP + WELL_GAP, "n")
    ring(legs_up, x_left, 0, x_right, legs_p_top, "n")
    ring(down, x_left, 0, x_right, down_ring + TAP, "p")
    ring(legs_down, x_left, 0, x_right, legs_n_top, "p")

    # widen the supply straps beside the starving rows
    up.box("m1", x_left, starve_p_top + 360, x_stage_right, up_ring)
    legs_up.box("m1", x_left, 0, x_right, 2850)
    down.box("m1", x_left, starve_n_top + 360, x_right, down_ring)
    legs_down.box("m1", x_left, 0, x_right, 2850)

    # cover the stage PMOS with the vring well, and the legs, switches and logic with the vdd well
    top.box("nwell", x_left - 180, y_pmos - 180, x_stage_right + 180, up.y(up_ring + TAP) + 180)
    top.box("nwell", x_logic_left - 180, y_pmos - 180, x_right + 180, legs_up.y(0))
    top.box("nwell", x_left - 180, legs_up.y(0) - 180, x_right + 180, legs_up.y(legs_p_top) + 180)
    label(shapes, "m1", "vring", x_left + TAP // 2, up.y(up_ring // 2))
    label(shapes, "m1", "vdd", x_left + TAP // 2, legs_up.y(legs_p_top // 2))
    label(shapes, "m1", "vss", x_left + TAP // 2, down.y(down_ring // 2))

    # write the cell
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ring")
    for name, region in shapes.items():
        if name == "labels":
            continue
        index = layout.layer(*LAYERS[name])
        cell.shapes(index).insert(region.merged())
    for layer, text, x, y in shapes.get("labels", []):
        index = layout.layer(*LABELS[layer])
        cell.shapes(index).insert(db.Text(text, db.Trans(x, y)))
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    print("wrote %s" % path)


if __name__ == "__main__":
    main(sys.argv[1])
