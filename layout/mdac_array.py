#!/usr/bin/env python3
# ============================================================================
# mdac_array.py   MDAC capacitor array leaf drawn with klayout.db
# ============================================================================

import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
LABEL = 5
PIN = 16

layout = db.Layout()
layout.dbu = 0.001
INDEX = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def nm(value):
    return int(round(value * 200.0)) * 5


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(INDEX[layer]).insert(
        db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def centred(cell, layer, x, y, width, height):
    rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def pin(cell, layer, name, x1, y1, x2, y2):
    number = LAYERS[layer][0]
    rect(cell, layer, x1, y1, x2, y2)
    cell.shapes(layout.layer(number, PIN)).insert(
        db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))
    cell.shapes(layout.layer(number, LABEL)).insert(
        db.Text(name, db.Trans(nm((x1 + x2) / 2), nm((y1 + y2) / 2))))


# ----------------------------------------------------------------------------
# Rule values (um)
# ----------------------------------------------------------------------------
CUT    = 0.17     # licon and mcon
END    = 0.29     # diffusion beyond the gate
PAD    = 0.33     # gate contact centre beyond the diffusion edge
STRIP  = 0.26     # met1 source/drain strip
TRACK  = 0.28     # met2 track
LANE   = 0.33     # met3 lane
STRAP  = 0.35     # met4 summing strap


# ----------------------------------------------------------------------------
# Vias, each with its own landing pads
# ----------------------------------------------------------------------------
def via1(cell, x, y):
    centred(cell, "via1", x, y, 0.15, 0.15)
    centred(cell, "met1", x, y, 0.26, 0.32)
    centred(cell, "met2", x, y, 0.32, 0.28)


def via2(cell, x, y):
    centred(cell, "via2", x, y, 0.2, 0.2)
    centred(cell, "met2", x, y, 0.37, 0.28)
    centred(cell, "met3", x, y, LANE, 0.37)


def via3(cell, x, y):
    centred(cell, "via3", x, y, 0.2, 0.2)
    centred(cell, "met3", x, y, 0.5, 0.5)
    centred(cell, "met4", x, y, 0.33, 0.33)


def stack12(cell, x, y):
    via1(cell, x, y)
    via2(cell, x, y)


def hwire(cell, layer, x1, x2, y, width):
    rect(cell, layer, x1, y - width / 2, x2, y + width / 2)


def vwire(cell, layer, x, y1, y2, width):
    rect(cell, layer, x - width / 2, y1, x + width / 2, y2)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
def contacts(cell, x, y1, y2):
    """licon, li, mcon and met1 on one source/drain column"""
    count = max(1, int((y2 - y1 - 0.12 - CUT) / 0.34 + 1e-6) + 1)
    span = CUT + (count - 1) * 0.34
    start = (y1 + y2 - span) / 2
    for k in range(count):
        centred(cell, "licon", x, start + CUT / 2 + k * 0.34, CUT, CUT)
    low, high = start - 0.08, start + span + 0.08
    if high - low < 0.34:
        low, high = (low + high) / 2 - 0.17, (low + high) / 2 + 0.17
    rect(cell, "li", x - CUT / 2, low, x + CUT / 2, high)
    count = max(1, int((span - CUT) / 0.36 + 1e-6) + 1)
    mspan = CUT + (count - 1) * 0.36
    mstart = (y1 + y2 - mspan) / 2
    for k in range(count):
        centred(cell, "mcon", x, mstart + CUT / 2 + k * 0.36, CUT, CUT)
    rect(cell, "met1", x - STRIP / 2, mstart - 0.06, x + STRIP / 2, mstart + mspan + 0.06)


def gate(cell, xg, l, y1, y2, yp, xc):
    """poly line from y1 to y2 with its contact at yp, li over to column xc"""
    rect(cell, "poly", xg - l / 2, min(y1, yp), xg + l / 2, max(y2, yp))
    width = max(0.33, l)
    centred(cell, "poly", xg, yp, width, 0.33)
    centred(cell, "licon", xg, yp, CUT, CUT)
    centred(cell, "npc", xg, yp, 0.37, 0.37)
    if xc < xg:
        rect(cell, "li", xc - CUT / 2, yp - CUT / 2, xg + 0.165, yp + CUT / 2)
    else:
        rect(cell, "li", xg - 0.165, yp - CUT / 2, xc + CUT / 2, yp + CUT / 2)
    centred(cell, "mcon", xc, yp, CUT, CUT)
    centred(cell, "met1", xc, yp, 0.29, 0.29)


class Mos:
    """one-finger transistor, diffusion from (x, y), gate contact above or below"""

    def __init__(self, cell, x, y, w, l, up=True, column="d"):
        self.bottom = y
        self.xs = x + 0.15
        self.xd = x + 2 * END + l - 0.15
        self.xg = x + END + l / 2
        rect(cell, "diff", x, y, x + 2 * END + l, y + w)
        contacts(cell, self.xs, y, y + w)
        contacts(cell, self.xd, y, y + w)
        self.yp = y + w + PAD if up else y - PAD
        self.xc = self.xd if column == "d" else self.xs
        gate(cell, self.xg, l, y - 0.13, y + w + 0.13, self.yp, self.xc)


def tap_strip(cell, x1, x2, yc, kind):
    """substrate or well tap with its met1 rail, centred on yc"""
    rect(cell, "psdm" if kind == "p" else "nsdm", x1, yc - 0.33, x2, yc + 0.33)
    x1, x2 = x1 + 0.2, x2 - 0.2
    rect(cell, "tap", x1, yc - 0.205, x2, yc + 0.205)
    count = int((x2 - x1 - 0.24 - CUT) / 0.34 + 1e-6) + 1
    start = (x1 + x2 - CUT - (count - 1) * 0.34) / 2
    for k in range(count):
        centred(cell, "licon", start + CUT / 2 + k * 0.34, yc, CUT, CUT)
    rect(cell, "li", x1 - 0.2, yc - CUT / 2, x2 + 0.2, yc + CUT / 2)
    count = int((x2 - x1 - 0.3 - CUT) / 0.36 + 1e-6) + 1
    start = (x1 + x2 - CUT - (count - 1) * 0.36) / 2
    for k in range(count):
        centred(cell, "mcon", start + CUT / 2 + k * 0.36, yc, CUT, CUT)
    rect(cell, "met1", x1 - 0.2, yc - 0.24, x2 + 0.2, yc + 0.24)


# ----------------------------------------------------------------------------
# Unit slice: the switches of one P and one N plate and their driver
# ----------------------------------------------------------------------------
# Slice coordinates have the array side up; the tier above the array uses the
# slice mirrored about a horizontal axis.
SLICE_W = 12.6
SLICE_H = 21.1
VDDD_Y, XBAR_Y, VSSD_Y, VSSA_Y, VDDA_Y = 0.49, 1.03, 7.7, 8.4, 20.65
LOW_Y, HIGH_Y = 9.0, 20.1
DRIVER_P_TOP, DRIVER_N_BOTTOM, DRIVER_PAD = 3.03, 6.85, 4.94
SWITCH_N_BOTTOM, SWITCH_P_BOTTOM = 9.4, 15.8
GAP = {net: 3.33 + 0.46 * k for k, net in
       enumerate(["t", "tb", "phi2db", "a", "b", "ab", "bb", "vcm"])}
MID = {net: 10.85 + 0.5 * k for k, net in
       enumerate(["a", "b", "phi1", "phi1b", "vinp", "vinn", "vrefp", "vrefn", "ab", "bb"])}
PAIRS = [0.9, 2.15, 3.4, 4.65]
DRIVER_X = 3.0
LANE_X = (1.5, 7.8)
JUMPER_X = {"a": 2.2, "b": 2.85, "ab": 3.5, "bb": 4.15, "t": 4.8}


def switch_pair(cell, x0, n_width, p_width, source, n_gate, p_gate, dummy=False):
    """nfet below and pfet above sharing one source strip, drains to the plate"""
    nfet = Mos(cell, x0, SWITCH_N_BOTTOM, n_width, 0.15, up=True, column="s" if dummy else "d")
    pfet = Mos(cell, x0, SWITCH_P_BOTTOM, p_width, 0.35, up=False, column="d")
    n_mid, p_mid = nfet.bottom + n_width / 2, pfet.bottom + p_width / 2

    # drains down to the low plate track and up to the high one
    for x in ([nfet.xs, nfet.xd] if dummy else [nfet.xd]):
        vwire(cell, "met1", x, LOW_Y - 0.16, n_mid, STRIP)
        via1(cell, x, LOW_Y)
    for x in ([pfet.xs, pfet.xd] if dummy else [pfet.xd]):
        vwire(cell, "met1", x, p_mid, HIGH_Y + 0.16, STRIP)
        via1(cell, x, HIGH_Y)

    # shared source and the two gates
    if not dummy:
        vwire(cell, "met1", nfet.xs, n_mid, p_mid, STRIP)
        via1(cell, nfet.xs, source)
    vwire(cell, "met1", nfet.xc, nfet.yp, n_gate + 0.16, STRIP)
    via1(cell, nfet.xc, n_gate)
    vwire(cell, "met1", pfet.xc, p_gate - 0.16, pfet.yp, STRIP)
    via1(cell, pfet.xc, p_gate)


def driver(cell):
    """t to a = t.phi2d, b = !t.phi2d and their complements ab, bb"""
    columns = [  # gate, p width, p left, p right, n right
        ("t", 0.84, "vddd", "tb", "tb"),
        ("tb", 1.68, "vddd", "xa", "a"),
        ("phi2db", 1.68, "xa", "a", "a"),
        ("t", 1.68, "vddd", "xb", "b"),
        ("phi2db", 1.68, "xb", "b", "b"),
        ("a", 0.84, "vddd", "ab", "ab"),
        ("b", 0.84, "vddd", "bb", "bb"),
    ]
    bars = {}
    for j, (net, p_width, p_left, p_right, n_right) in enumerate(columns):
        x0 = DRIVER_X + j
        xs, xd, xg = x0 + 0.15, x0 + 2 * END, x0 + END + 0.075
        p_bottom = DRIVER_P_TOP - p_width
        n_top = DRIVER_N_BOTTOM + 0.42
        rect(cell, "diff", x0, p_bottom, x0 + 0.73, DRIVER_P_TOP)
        rect(cell, "diff", x0, DRIVER_N_BOTTOM, x0 + 0.73, n_top)
        for x in (xs, xd):
            contacts(cell, x, p_bottom, DRIVER_P_TOP)
            contacts(cell, x, DRIVER_N_BOTTOM, n_top)
        gate(cell, xg, 0.15, p_bottom - 0.13, n_top + 0.13, DRIVER_PAD, xs)
        p_mid, n_mid = (p_bottom + DRIVER_P_TOP) / 2, DRIVER_N_BOTTOM + 0.21

        # gate to its track
        track = GAP[net]
        vwire(cell, "met1", xs, min(track, DRIVER_PAD) - 0.16, max(track, DRIVER_PAD) + 0.16, STRIP)
        via1(cell, xs, track)

        # sources to rails, or to the series node
        vwire(cell, "met1", xs, DRIVER_N_BOTTOM, VSSD_Y, STRIP)
        if p_left == "vddd":
            vwire(cell, "met1", xs, VDDD_Y, p_mid, STRIP)
        else:
            vwire(cell, "met1", xs, XBAR_Y - 0.13, p_mid, STRIP)
            bars.setdefault(p_left, []).append(xs)

        # outputs
        if p_right == n_right:
            vwire(cell, "met1", xd, p_mid, n_mid, STRIP)
        else:
            vwire(cell, "met1", xd, XBAR_Y - 0.13, p_mid, STRIP)
            bars.setdefault(p_right, []).append(xd)
            vwire(cell, "met1", xd, GAP[n_right] - 0.16, n_mid, STRIP)
        via1(cell, xd, GAP[n_right])
    for xs in bars.values():
        hwire(cell, "met1", min(xs) - STRIP / 2, max(xs) + STRIP / 2, XBAR_Y, 0.26)

    # wells and implants
    rect(cell, "psdm", DRIVER_X - 0.125, DRIVER_P_TOP - 1.68 - 0.125,
         DRIVER_X + 6.855, DRIVER_P_TOP + 0.125)
    rect(cell, "nsdm", DRIVER_X - 0.125, DRIVER_N_BOTTOM - 0.125,
         DRIVER_X + 6.855, DRIVER_N_BOTTOM + 0.545)


def unit_slice(name, vcm_unit=False):
    cell = layout.create_cell(name)
    width = SLICE_W

    # rails, wells and global tracks
    tap_strip(cell, 0, width, VDDD_Y, "n")
    tap_strip(cell, 0, width, VSSA_Y, "p")
    tap_strip(cell, 0, width, VDDA_Y, "n")
    hwire(cell, "met1", 0, width, VSSD_Y, 0.48)
    rect(cell, "nwell", 0, 0, width, 3.6)
    rect(cell, "nwell", 0, 15.0, width, SLICE_H)
    for net in ("phi2db", "vcm"):
        hwire(cell, "met2", 0, width, GAP[net], TRACK)
    for net in ("phi1", "phi1b", "vinp", "vinn", "vrefp", "vrefn"):
        hwire(cell, "met2", 0, width, MID[net], TRACK)

    # plate tracks and lanes, P half left
    for lane, (x1, x2) in zip(LANE_X, ((0.3, 6.0), (6.6, 12.3))):
        hwire(cell, "met2", x1, x2, LOW_Y, TRACK)
        hwire(cell, "met2", x1, x2, HIGH_Y, TRACK)
        vwire(cell, "met3", lane, LOW_Y - 0.185, SLICE_H, LANE)
        via2(cell, lane, LOW_Y)
        via2(cell, lane, HIGH_Y)

    # switches
    rect(cell, "nsdm", 0, SWITCH_N_BOTTOM - 0.125, width, SWITCH_N_BOTTOM + 2.125)
    rect(cell, "lvtn", 0, SWITCH_N_BOTTOM - 0.18, width, SWITCH_N_BOTTOM + 2.18)
    rect(cell, "psdm", 0, SWITCH_P_BOTTOM - 0.125, width, SWITCH_P_BOTTOM + 4.125)
    rect(cell, "lvtn", 0, SWITCH_P_BOTTOM - 0.18, width, SWITCH_P_BOTTOM + 4.18)
    for half, (vin, high, low) in enumerate((("vinp", "vrefp", "vrefn"), ("vinn", "vrefn", "vrefp"))):
        offset = 6.3 * half
        switch_pair(cell, offset + PAIRS[0], 2, 4, MID[vin], MID["phi1"], MID["phi1b"])
        switch_pair(cell, offset + PAIRS[1], 1, 2, None, MID["phi1b"], MID["phi1"], dummy=True)
        if vcm_unit:
            switch_pair(cell, offset + PAIRS[2], 1, 2, MID["b"], MID["a"], MID["ab"])
        else:
            switch_pair(cell, offset + PAIRS[2], 1, 2, MID[high], MID["a"], MID["ab"])
            switch_pair(cell, offset + PAIRS[3], 1, 2, MID[low], MID["b"], MID["bb"])

    # local tracks and jumpers
    if vcm_unit:
        # a carries phi2d, b carries vcm and ab carries phi2db in this slice
        hwire(cell, "met2", 0.3, width, MID["a"], TRACK)
        for net in ("b", "ab"):
            hwire(cell, "met2", 0.3, 12.3, MID[net], TRACK)
        for source, target, x in (("vcm", "b", JUMPER_X["b"]), ("phi2db", "ab", JUMPER_X["ab"])):
            vwire(cell, "met3", x, GAP[source] - 0.185, MID[target] + 0.185, LANE)
            via2(cell, x, GAP[source])
            via2(cell, x, MID[target])
        return cell
    driver(cell)
    for net in ("t", "tb", "a", "b", "ab", "bb"):
        hwire(cell, "met2", 0.3, 12.3, GAP[net], TRACK)
    for net in ("a", "b", "ab", "bb"):
        hwire(cell, "met2", 0.3, 12.3, MID[net], TRACK)
        x = JUMPER_X[net]
        vwire(cell, "met3", x, GAP[net] - 0.185, MID[net] + 0.185, LANE)
        via2(cell, x, GAP[net])
        via2(cell, x, MID[net])
    vwire(cell, "met3", JUMPER_X["t"], 0, GAP["t"] + 0.185, LANE)
    via2(cell, JUMPER_X["t"], GAP["t"])
    return cell


# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------
# Columns of P and N units in the order below put both centroids on the array
# centre; Cf sits in the middle row at active columns 2, 3, 8 and 9.
PATTERN  = "PNNPPNNPPNNP"
PITCH_X  = 6.3
PLATE    = 5.1
CAPM     = 4.82
ARRAY_X  = 7.7                 # left dummy column
ARRAY_Y  = 24.9                # bottom dummy row
ROW_Y    = {-1: 0.0, 0: 8.9, 1: 15.55, 2: 22.2, 3: 31.1}   # plate bottoms
COLLECTOR_Y = {"n": ARRAY_Y + 7.0, "p": ARRAY_Y + 29.2}
HEIGHT   = 86.0
CENTRE_Y = HEIGHT / 2
JOG_Y    = {0: 21.5, 1: 21.96, 4: 22.42, 5: 22.88, 7: 21.5, 6: 21.96, 11: 22.42, 10: 22.88}
TIE_X    = ARRAY_X - 0.2      # vssa tie of the left dummy column
CF_X     = 8.3                # feedback plate lane under the left dummy column
OUT_X    = 12.4               # outp lane from the P core down to the output short
FEEDBACK = {(1, 2): "cfn", (1, 3): "cfp", (1, 8): "cfp", (1, 9): "cfn"}
TAB      = 0.33                # plate tab that carries the lane's via2


def plate_x(column):
    """left edge of the plate in array column 0 .. 13"""
    return ARRAY_X + PITCH_X * column


def plate_y(row):
    return ARRAY_Y + ROW_Y[row]


def own_lane(active):
    """lane of a top- or bottom-row unit, matched to its slice"""
    return plate_x(active + 1) + (1.5 if (active // 2) % 2 == 0 else 4.8)


def mid_lane(active):
    return plate_x(active + 1) + (0.6 if (active // 2) % 2 == 0 else 4.0)


# Magic keeps via2 0.1 um off capm, so each plate has a tab for its via2. The
# tabs point down into the row gaps, which are 1.55 um wide to keep the tab
# 1.34 um from the capm of the unit below.
def unit(cell, x, y, tabs=()):
    rect(cell, "met3", x, y, x + PLATE, y + PLATE)
    rect(cell, "capm", x + 0.14, y + 0.14, x + 0.14 + CAPM, y + 0.14 + CAPM)
    xc, yc = x + PLATE / 2, y + PLATE / 2
    for dy in (-0.2, 0.2):
        centred(cell, "via3", xc, yc + dy, 0.2, 0.2)
    for side, position in tabs:
        if side == "lane":
            rect(cell, "met3", position - 0.25, y - TAB, position + 0.25, y)
        elif side == "down":
            rect(cell, "met3", position - 0.25, y - 0.45, position + 0.25, y)
        elif side == "left":
            rect(cell, "met3", x - 0.45, position - 0.25, x, position + 0.25)
        elif side == "right":
            rect(cell, "met3", x + PLATE, position - 0.25, x + PLATE + 0.45, position + 0.25)
        elif side == "up":
            rect(cell, "met3", position - 0.25, y + PLATE, position + 0.25, y + PLATE + 0.45)
    return xc, yc


# unit positions (row, pair column) of DAC units 1 .. 15, alternating about
# the centre; unit 16 goes to vcm and Cf takes the middle row of pairs 1 and 4
ORDER = [(0, 2), (2, 3), (2, 2), (0, 3), (1, 2), (1, 3), (0, 1), (2, 4),
         (2, 1), (0, 4), (0, 0), (2, 5), (2, 0), (0, 5), (1, 0)]
VCM_UNIT = (1, 5)


def unit_at(position):
    if position == VCM_UNIT:
        return 16
    return ORDER.index(position) + 1


def array(cell):
    """units, dummies, summing straps and collectors, plate lanes to the channels"""
    # dummy ring, each one shorted on its own met4 and tied to vssa
    for column in range(14):
        for row in (-1, 0, 1, 2, 3):
            edge = column in (0, 13) or row in (-1, 3)
            if not edge:
                continue
            x, y = plate_x(column), plate_y(row)
            if column == 0:
                side, tab = "left", (x - 0.2, y + PLATE / 2)
            elif column == 13:
                side, tab = "right", (x + PLATE + 0.2, y + PLATE / 2)
            elif row == -1:
                side, tab = "down", (x + PLATE / 2, y - 0.2)
            else:
                side, tab = "up", (x + PLATE / 2, y + PLATE + 0.2)
            position = tab[1] if side in ("left", "right") else tab[0]
            xc, yc = unit(cell, x, y, [(side, position)])
            centred(cell, "via3", tab[0], tab[1], 0.2, 0.2)
            rect(cell, "met4", min(xc - 0.5, tab[0] - 0.165), min(yc - 0.5, tab[1] - 0.165),
                 max(xc + 0.5, tab[0] + 0.165), max(yc + 0.5, tab[1] + 0.165))
            if column == 0:
                via2(cell, tab[0], tab[1])
    # met4 strips join the dummies of the top and bottom rows and of the right column
    for row in (-1, 3):
        yc = plate_y(row) + PLATE / 2
        hwire(cell, "met4", plate_x(0) + PLATE / 2 - 0.5, plate_x(13) + PLATE / 2 + 0.5, yc, 1.0)
    xc = plate_x(13) + PLATE / 2
    vwire(cell, "met4", xc, plate_y(-1) + PLATE / 2, plate_y(3) + PLATE / 2, 1.0)
    # tie of the left column, down and up into the cores
    vwire(cell, "met2", TIE_X, 23.5 - 0.185, HEIGHT - 23.5 + 0.185, TRACK)

    # active units and their plate lanes
    lanes = {}
    for active, side in enumerate(PATTERN):
        column = active + 1
        pair = active // 2
        x = plate_x(column)
        for row in (0, 1, 2):
            y = plate_y(row)
            net = FEEDBACK.get((row, active))
            lane = mid_lane(active) if row == 1 else own_lane(active)
            unit(cell, x, y, [("lane", lane)])
            via2(cell, lane, y - 0.15)
            if net:
                lanes.setdefault(net, []).append(lane)
                target = 43.6 if net == "cfp" else 42.4
                vwire(cell, "met2", lane, y - 0.29, target + 0.16, TRACK)
                via1(cell, lane, target)
                continue
            plate = ("bp" if side == "P" else "bn") + str(unit_at((row, pair)))
            if row == 0:
                vwire(cell, "met2", lane, 23.5 - 0.185, y - 0.01, TRACK)
            elif row == 2:
                vwire(cell, "met2", lane, y - 0.29, HEIGHT - 23.5 + 0.185, TRACK)
            elif pair in (0, 2):
                vwire(cell, "met2", lane, JOG_Y[active] - 0.16, y - 0.01, TRACK)
                via1(cell, lane, JOG_Y[active])
            else:
                vwire(cell, "met2", lane, y - 0.29, HEIGHT - JOG_Y[active] + 0.16, TRACK)
                via1(cell, lane, HEIGHT - JOG_Y[active])
            lanes[plate] = lane
        # Each strap runs 0.8 um past its last unit, so that every unit, Cf included,
        # sees the same strap length. The extractor couples the strap over capm to
        # the bottom plate, about 0.8 fF a unit, and this keeps the ratio intact.
        xc = x + PLATE / 2
        if side == "P":
            vwire(cell, "met4", xc, plate_y(0) - 0.8, COLLECTOR_Y["p"], STRAP)
        else:
            vwire(cell, "met4", xc, COLLECTOR_Y["n"], plate_y(2) + PLATE + 0.8, STRAP)

    # collectors, out through the left dummy column
    for key in ("n", "p"):
        columns = [a for a, side in enumerate(PATTERN) if side == key.upper()]
        right = plate_x(max(columns) + 1) + PLATE / 2 + STRAP / 2
        hwire(cell, "met4", SUM_X - 0.3, right, COLLECTOR_Y[key], STRAP)

    # feedback plates under the middle row, to the left dummy column
    for net, y in (("cfp", 43.6), ("cfn", 42.4)):
        hwire(cell, "met1", CF_X - STRIP / 2, max(lanes[net]) + 0.16, y, 0.26)
        via1(cell, CF_X, y)
    vwire(cell, "met2", CF_X, 23.5 - 0.185, 42.4 + 0.16, TRACK)
    vwire(cell, "met2", CF_X, 43.6 - 0.16, HEIGHT - 23.5 + 0.185, TRACK)
    vwire(cell, "met2", OUT_X, 23.5 - 0.185, HEIGHT - 23.5 + 0.185, TRACK)


# ----------------------------------------------------------------------------
# Seam side: top-plate switch, summing and output stubs, feedback switches
# ----------------------------------------------------------------------------
# Drawn for the N half below the array centre and mirrored for the P half.
# Left of the summing verticals run the clock and vcmi lines, on met3.
LEFT_X = {"phi2": 0.4, "phi2b": 1.05, "phi1e": 1.7, "phi1eb": 2.35, "vcmi": 3.0}
HOP_X, OUT_STUB_X, SUM_X, JUMP_X = 3.65, 4.35, 6.2, 6.3
TOP_X = 5.15                  # top-plate switch, first nfet finger
PIN_Y = {"vssa": 4, "vdda": 8, "phi1": 12, "phi1b": 16, "phi2": 20, "phi2b": 24,
         "vcmi": 28, "outn": 34, "sumn": 40, "sump": 46, "outp": 52}
CORE = {"vcm": MID["vrefp"], "out": MID["vinn"], "phi2": MID["vinp"], "phi2b": MID["ab"]}


def hop(cell, x1, x2, y):
    """met2 under the met3 lines from x1, then met3 over the output stub to x2"""
    via2(cell, x1, y)
    hwire(cell, "met2", x1 - 0.185, HOP_X + 0.185, y, TRACK)
    via2(cell, HOP_X, y)
    hwire(cell, "met3", HOP_X, x2, y, LANE)
    via2(cell, x2, y)


def edge(name, side):
    cell = layout.create_cell(name)

    # feedback-plate switches on the rows of the slices
    x1, x2 = 1.4, slot_x(1)
    tap_strip(cell, x1, x2, VSSA_Y, "p")
    tap_strip(cell, x1, x2, VDDA_Y, "n")
    rect(cell, "nwell", x1, 15.0, x2, SLICE_H)
    rect(cell, "nsdm", 7.4, SWITCH_N_BOTTOM - 0.125, x2, SWITCH_N_BOTTOM + 2.125)
    rect(cell, "lvtn", 7.4, SWITCH_N_BOTTOM - 0.18, x2, SWITCH_N_BOTTOM + 2.18)
    rect(cell, "psdm", 7.4, SWITCH_P_BOTTOM - 0.125, x2, SWITCH_P_BOTTOM + 4.125)
    rect(cell, "lvtn", 7.4, SWITCH_P_BOTTOM - 0.18, x2, SWITCH_P_BOTTOM + 4.18)
    switch_pair(cell, 8.0, 1, 1, CORE["vcm"], MID["phi1"], MID["phi1b"])
    switch_pair(cell, 9.25, 2, 4, CORE["out"], CORE["phi2"], CORE["phi2b"])
    switch_pair(cell, 10.5, 2, 4, CORE["out"], CORE["phi2"], CORE["phi2b"])
    for y in (LOW_Y, HIGH_Y):
        hwire(cell, "met2", 7.6, 11.6, y, TRACK)
    for net in ("phi1", "phi1b"):
        hwire(cell, "met2", 7.6, x2, MID[net], TRACK)
    hwire(cell, "met2", JUMP_X - 0.185, x2, GAP["vcm"], TRACK)
    hwire(cell, "met2", JUMP_X - 0.185, 8.4, CORE["vcm"], TRACK)
    hwire(cell, "met2", LEFT_X["phi2"] - 0.185, 11.3, CORE["phi2"], TRACK)
    hwire(cell, "met2", LEFT_X["phi2b"] - 0.185, 11.5, CORE["phi2b"], TRACK)
    via2(cell, LEFT_X["phi2"], CORE["phi2"])
    via2(cell, LEFT_X["phi2b"], CORE["phi2b"])
    vwire(cell, "met3", JUMP_X, GAP["vcm"] - 0.185, CORE["vcm"] + 0.185, LANE)
    via2(cell, JUMP_X, GAP["vcm"])
    via2(cell, JUMP_X, CORE["vcm"])

    # output short, whole, on the N side only; the P side sends its output down
    if side == "n":
        switch_pair(cell, 11.9, 2, 4, CORE["out"], MID["phi1"], MID["phi1b"])
        for y in (LOW_Y, HIGH_Y):
            hwire(cell, "met2", 11.75, 13.6, y, TRACK)
            via2(cell, OUT_X, y)
        vwire(cell, "met3", OUT_X, LOW_Y - 0.185, 23.5 + 0.185, LANE)
        hwire(cell, "met2", OUT_STUB_X - 0.14, 12.3, CORE["out"], TRACK)
    else:
        hwire(cell, "met2", OUT_STUB_X - 0.14, OUT_X + 0.185, CORE["out"], TRACK)
        vwire(cell, "met3", OUT_X, CORE["out"] - 0.185, 23.5 + 0.185, LANE)
        via2(cell, OUT_X, CORE["out"])
    via2(cell, OUT_X, 23.5)

    # feedback plate and vssa tie from the left dummy column
    vwire(cell, "met3", CF_X, LOW_Y - 0.185, 23.5 + 0.185, LANE)
    for y in (LOW_Y, HIGH_Y, 23.5):
        via2(cell, CF_X, y)
    vwire(cell, "met3", TIE_X, VSSA_Y - 0.185, 23.5 + 0.185, LANE)
    via2(cell, TIE_X, 23.5)
    stack12(cell, TIE_X, VSSA_Y)

    # output: stub from the seam pin, down the stub line and into the switches
    hwire(cell, "met2", 0, OUT_STUB_X + 0.14, PIN_Y["outn"], 0.5)
    vwire(cell, "met2", OUT_STUB_X, 20.0 - 0.14, PIN_Y["outn"], TRACK)
    via2(cell, OUT_STUB_X, 20.0)
    vwire(cell, "met3", OUT_STUB_X, CORE["out"] - 0.185, 20.0 + 0.185, LANE)
    via2(cell, OUT_STUB_X, CORE["out"])

    # summing node: stub from the seam pin, met4 down to the collector
    hwire(cell, "met2", 0, SUM_X + 0.185, PIN_Y["sumn"], 0.5)
    via2(cell, SUM_X, PIN_Y["sumn"])
    via3(cell, SUM_X, PIN_Y["sumn"])
    vwire(cell, "met4", SUM_X, 29.1, PIN_Y["sumn"] + 0.3, 0.6)

    # top-plate switch: pfet on the feedback switches' well, two nfet fingers above
    pfet = Mos(cell, TOP_X + 0.37, 21.6, 4, 0.35, up=False, column="s")
    left = Mos(cell, TOP_X, 26.4, 4, 0.15, up=False, column="s")
    right = Mos(cell, TOP_X + 1.0, 26.4, 4, 0.15, up=False, column="d")
    rect(cell, "nwell", TOP_X + 0.19, SLICE_H, TOP_X + 1.48, 25.78)
    rect(cell, "psdm", TOP_X + 0.245, 21.475, TOP_X + 1.425, 25.725)
    rect(cell, "nsdm", TOP_X - 0.125, 26.275, TOP_X + 1.855, 30.525)
    rect(cell, "lvtn", TOP_X - 0.18, 21.42, TOP_X + 1.91, 30.58)

    # summing node: nfet drains and the pfet drain, up to the met4 line
    vwire(cell, "met1", pfet.xd, 23.6, 28.4, STRIP)
    via1(cell, left.xd, 29.4)
    via1(cell, right.xs, 29.4)
    hwire(cell, "met2", left.xd - 0.16, right.xs + 0.16, 29.4, TRACK)
    via2(cell, SUM_X - 0.2, 29.4)
    via3(cell, SUM_X - 0.2, 29.4)

    # gates and vcmi
    for x in (left.xs, right.xd):
        via1(cell, x, 26.07)
        via1(cell, x, 27.9)
    hwire(cell, "met2", left.xs - 0.16, right.xd + 0.16, 26.07, TRACK)
    hwire(cell, "met2", left.xs - 0.16, right.xd + 0.16, 27.9, TRACK)
    hop(cell, LEFT_X["phi1e"], left.xs, 26.07)
    hop(cell, LEFT_X["phi1eb"], left.xs, 21.27)
    via1(cell, left.xs, 21.27)
    hwire(cell, "met1", left.xs, pfet.xs, 21.27, 0.32)
    for y in (23.6, 27.9):
        hwire(cell, "met3", LEFT_X["vcmi"], left.xs, y, LANE)
        via2(cell, left.xs, y)
    via1(cell, pfet.xs, 23.6)
    hwire(cell, "met2", left.xs - 0.185, pfet.xs + 0.16, 23.6, TRACK)

    # substrate tap, to the dummy tie
    tap_strip(cell, TOP_X - 0.2, TOP_X + 1.93, 30.9, "p")
    via1(cell, TOP_X + 1.7, 30.9)
    hwire(cell, "met2", TOP_X + 1.54, TIE_X, 30.9, TRACK)

    # vssa shield between the collector and the lanes it crosses
    rect(cell, "met3", 7.2, COLLECTOR_Y["n"] - 0.65, 12.9, COLLECTOR_Y["n"] + 0.65)
    via2(cell, TIE_X, COLLECTOR_Y["n"])
    return cell


# ----------------------------------------------------------------------------
# Leaf
# ----------------------------------------------------------------------------
SLOT_X = 1.4
WIDTH = SLOT_X + 9 * SLICE_W
STRAP_X = [8.5 + 0.63 * k for k in range(6)]
GLOBALS = [  # net, layer, y in slice coordinates
    ("vddd", "met1", VDDD_Y), ("vssd", "met1", VSSD_Y), ("vssa", "met1", VSSA_Y),
    ("vdda", "met1", VDDA_Y), ("phi2db", "met2", GAP["phi2db"]), ("vcm", "met2", GAP["vcm"]),
    ("phi1", "met2", MID["phi1"]), ("phi1b", "met2", MID["phi1b"]), ("vinp", "met2", MID["vinp"]),
    ("vinn", "met2", MID["vinn"]), ("vrefp", "met2", MID["vrefp"]), ("vrefn", "met2", MID["vrefn"]),
]


def slot_x(slot):
    return SLOT_X + SLICE_W * slot


def tiers(cell, regular, vcm):
    """slices below the array for the bottom row and above it for the top row"""
    places = [(k + 1, "below", (0, k)) for k in range(6)] + [(k + 1, "above", (2, k)) for k in range(6)]
    places += [(7, "below", (1, 0)), (8, "below", (1, 2)), (7, "above", (1, 3)), (8, "above", (1, 5))]
    for slot, tier, position in places:
        x = slot_x(slot)
        flip = slot <= 6 and position[1] % 2 == 1
        if tier == "below":
            trans = db.Trans(db.Trans.M90, nm(x + SLICE_W), 0) if flip else db.Trans(nm(x), 0)
        else:
            trans = (db.Trans(db.Trans.R180, nm(x + SLICE_W), nm(HEIGHT)) if flip
                     else db.Trans(db.Trans.M0, nm(x), nm(HEIGHT)))
        source = vcm if position == VCM_UNIT else regular
        cell.insert(db.CellInstArray(source.cell_index(), trans))
        if position == VCM_UNIT:
            continue
        xpin = x + (SLICE_W - JUMPER_X["t"] if flip else JUMPER_X["t"])
        name = "t%d" % (unit_at(position) - 1)
        if tier == "below":
            pin(cell, "met3", name, xpin - LANE / 2, 0, xpin + LANE / 2, 0.5)
        else:
            pin(cell, "met3", name, xpin - LANE / 2, HEIGHT - 0.5, xpin + LANE / 2, HEIGHT)


def channels(cell):
    """plate lanes from the array into the slices, jogged for the middle row"""
    for active in range(12):
        for y in (23.5, HEIGHT - 23.5):
            x = own_lane(active)
            via2(cell, x, y)
            if y < CENTRE_Y:
                vwire(cell, "met3", x, SLICE_H, y + 0.185, LANE)
            else:
                vwire(cell, "met3", x, y - 0.185, HEIGHT - SLICE_H, LANE)
    targets = {0: (7, 0), 1: (7, 1), 4: (8, 0), 5: (8, 1), 7: (7, 0), 6: (7, 1), 11: (8, 0), 10: (8, 1)}
    for active, (slot, half) in targets.items():
        x1, x2 = mid_lane(active), slot_x(slot) + LANE_X[half]
        y = JOG_Y[active] if active in (0, 1, 4, 5) else HEIGHT - JOG_Y[active]
        hwire(cell, "met1", x1 - STRIP / 2, x2 + STRIP / 2, y, 0.26)
        stack12(cell, x2, y)
        if y < CENTRE_Y:
            vwire(cell, "met3", x2, SLICE_H, y + 0.185, LANE)
        else:
            vwire(cell, "met3", x2, y - 0.185, HEIGHT - SLICE_H, LANE)


def straps(cell):
    """global tracks of the two tiers joined over the slices of slots 7 and 8"""
    for k, (net, layer, y) in enumerate(GLOBALS):
        x = slot_x(7 + k // 6) + STRAP_X[k % 6]
        vwire(cell, "met3", x, y - 0.185, HEIGHT - y + 0.185, LANE)
        for level in (y, HEIGHT - y):
            if layer == "met1":
                stack12(cell, x, level)
            else:
                via2(cell, x, level)


def seam(cell):
    """pins on the seam, and the supply and clock stubs below the array centre"""
    for net, x in LEFT_X.items():
        low = {"phi2": CORE["phi2"], "phi2b": CORE["phi2b"], "vcmi": 23.6}.get(net, 0)
        high = {"phi1e": 26.07, "phi1eb": 21.27}.get(net, low)
        vwire(cell, "met3", x, low - 0.185 if low else 0, HEIGHT - high + 0.185, LANE)

    hwire(cell, "met2", 0, 5.7 + 0.16, PIN_Y["vssa"], 0.5)
    via1(cell, 5.7, PIN_Y["vssa"])
    vwire(cell, "met1", 5.7, PIN_Y["vssa"], VSSA_Y, STRIP)
    hwire(cell, "met2", 0, 5.6 + 0.185, PIN_Y["vdda"], 0.5)
    via2(cell, 5.6, PIN_Y["vdda"])
    vwire(cell, "met3", 5.6, PIN_Y["vdda"], 19.5 + 0.185, LANE)
    stack12(cell, 5.6, 19.5)
    vwire(cell, "met1", 5.6, 19.5, VDDA_Y, STRIP)
    hwire(cell, "met2", 0, 7.6, MID["phi1"], TRACK)
    hwire(cell, "met2", 0, HOP_X + 0.185, PIN_Y["phi1b"], 0.5)
    via2(cell, HOP_X, PIN_Y["phi1b"])
    vwire(cell, "met3", HOP_X, MID["phi1b"] - 0.185, PIN_Y["phi1b"] + 0.185, LANE)
    via2(cell, HOP_X, MID["phi1b"])
    hwire(cell, "met2", HOP_X, 7.6, MID["phi1b"], TRACK)
    for net in ("phi2", "phi2b", "vcmi"):
        hwire(cell, "met2", 0, LEFT_X[net] + 0.185, PIN_Y[net], 0.5)
        via2(cell, LEFT_X[net], PIN_Y[net])
    for net, y in PIN_Y.items():
        pin(cell, "met2", net, 0, y - 0.25, 0.5, y + 0.25)


def ports(cell):
    """ports on the right and bottom edges"""
    for net, layer, y in GLOBALS:
        if net in ("vddd", "vssd", "phi2db", "vcm", "vinp", "vinn", "vrefp", "vrefn"):
            height = 0.48 if layer == "met1" else TRACK
            pin(cell, layer, net, WIDTH - 0.5, y - height / 2, WIDTH, y + height / 2)
    y = HEIGHT - MID["a"]
    pin(cell, "met2", "phi2d", WIDTH - 0.5, y - TRACK / 2, WIDTH, y + TRACK / 2)
    for net in ("phi1e", "phi1eb"):
        x = LEFT_X[net]
        pin(cell, "met3", net, x - LANE / 2, 0, x + LANE / 2, 0.5)


def main(path):
    top = layout.create_cell("mdac_array")
    regular = unit_slice("mdac_array_slice")
    vcm = unit_slice("mdac_array_slice_vcm", vcm_unit=True)
    tiers(top, regular, vcm)
    array(top)
    channels(top)
    straps(top)
    lower = edge("mdac_array_edge_n", "n")
    upper = edge("mdac_array_edge_p", "p")
    top.insert(db.CellInstArray(lower.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(upper.cell_index(), db.Trans(db.Trans.M0, 0, nm(HEIGHT))))
    seam(top)
    ports(top)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
