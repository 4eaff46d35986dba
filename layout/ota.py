#!/usr/bin/env python3
# ============================================================================
# ota.py   residue OTA leaf drawn with klayout.db
# ============================================================================

import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers and rule values (um)
# ----------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
LABEL_DATATYPE = 5
PIN_DATATYPE = 16

END      = 0.29     # diffusion beyond the outer gate
INNER    = 0.28     # diffusion between two gates
CUT      = 0.17     # licon and mcon
CUT_STEP = 0.36
HEAD     = 0.235    # diffusion to poly contact
PITCH    = 0.46     # met2 track pitch
TRACK    = 0.30     # met2 track width
STUB     = 0.26     # met1 stub width
TRUNK    = 0.34     # met3 and met4 route width
TAP      = 0.29     # tap strip width
RING_GAP = 0.45     # device diffusion to ring tap
MARGIN_SD   = 0.30  # first track centre beyond a source/drain edge
MARGIN_GATE = 0.765 # last track centre before a gate-contact edge
VIA_STEP = 9        # cuts from one via of a met2 strap to the next


def nm(value):
    return int(round(value * 200.0)) * 5


def grid(value):
    return nm(value) / 1000.0


# ----------------------------------------------------------------------------
# Canvas: flat drawing with an optional mirror about a horizontal axis
# ----------------------------------------------------------------------------
class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.axis = None

    def y(self, value):
        return value if self.axis is None else 2 * self.axis - value

    def box(self, layer, x1, y1, x2, y2, net=None):
        """net names the shape for the reader only; connectivity comes from the shapes"""
        y1, y2 = self.y(y1), self.y(y2)
        shape = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.cell.shapes(self.index[layer]).insert(shape)

    def centred(self, layer, x, y, width, height, net=None):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2, net)

    def label(self, layer, name, x1, y1, x2, y2):
        number, _ = LAYERS[layer]
        pin = self.layout.layer(number, PIN_DATATYPE)
        text = self.layout.layer(number, LABEL_DATATYPE)
        y1, y2 = self.y(y1), self.y(y2)
        self.cell.shapes(pin).insert(db.Box(nm(x1), nm(min(y1, y2)), nm(x2), nm(max(y1, y2))))
        self.cell.shapes(text).insert(db.Text(name, db.Trans(nm((x1 + x2) / 2), nm((y1 + y2) / 2))))

    def text(self, layer, name, x, y):
        number, _ = LAYERS[layer]
        text = self.layout.layer(number, LABEL_DATATYPE)
        self.cell.shapes(text).insert(db.Text(name, db.Trans(nm(x), nm(self.y(y)))))


# ----------------------------------------------------------------------------
# Cuts and vias
# ----------------------------------------------------------------------------
def cut_column(canvas, x, y1, y2, net, strap="met1"):
    """licon and li over one source/drain column from y1 to y2, strapped on met1 over its
    length, on met2 through a via every VIA_STEP cuts, or on li alone; the two cuts at the
    stub end always carry met1"""
    count = max(1, int((y2 - y1 - 0.2 - CUT) / CUT_STEP) + 1)
    span = CUT + (count - 1) * CUT_STEP
    start = grid(y1 + (y2 - y1 - span) / 2)
    first = 0 if strap == "met1" else max(0, count - 2)
    vias = list(range(count - 1, 1, -VIA_STEP)) if strap == "met2" else []
    for k in range(count):
        y = start + k * CUT_STEP
        canvas.box("licon", x - CUT / 2, y, x + CUT / 2, y + CUT)
        if k >= first or k in vias:
            canvas.box("mcon", x - CUT / 2, y, x + CUT / 2, y + CUT)
        if k in vias:
            canvas.centred("via1", x, y + CUT / 2, 0.15, 0.15)
            canvas.centred("met1", x, y + CUT / 2, STUB, 0.32, net)
    low, high = start - 0.08, start + span + 0.08
    if high - low < 0.36:
        high = low + 0.36
    canvas.box("li", x - CUT / 2, low, x + CUT / 2, high, net)
    canvas.box("met1", x - STUB / 2, start + first * CUT_STEP - 0.06, x + STUB / 2,
               start + span + 0.06, net)
    if len(vias) > 1:
        bottom = start + min(vias) * CUT_STEP + CUT / 2 - 0.16
        canvas.box("met2", x - 0.13, bottom, x + 0.13, start + span - CUT / 2 + 0.16, net)
    return start + span + 0.06


def via1(canvas, x, y, net):
    canvas.centred("via1", x, y, 0.15, 0.15)
    canvas.centred("met1", x, y, STUB, 0.32, net)
    canvas.centred("met2", x, y, 0.32, TRACK, net)


def via2(canvas, x, y, net):
    canvas.centred("via2", x, y, 0.2, 0.2)
    canvas.centred("met2", x, y, 0.38, TRACK, net)
    canvas.centred("met3", x, y, TRUNK, 0.4, net)


def via3(canvas, x, y, net):
    canvas.centred("via3", x, y, 0.2, 0.2)
    canvas.centred("met3", x, y, TRUNK, 0.4, net)
    canvas.centred("met4", x, y, 0.4, TRUNK, net)


def stack(canvas, x, y, net):
    """met1 to met3 over one point"""
    via1(canvas, x, y, net)
    via2(canvas, x, y, net)


def wire(canvas, layer, x1, y1, x2, y2, net, width=TRUNK):
    """straight route of one width between two points"""
    if abs(y1 - y2) < 1e-6:
        canvas.box(layer, min(x1, x2) - width / 2, y1 - width / 2, max(x1, x2) + width / 2,
                   y1 + width / 2, net)
    else:
        canvas.box(layer, x1 - width / 2, min(y1, y2) - width / 2, x1 + width / 2,
                   max(y1, y2) + width / 2, net)


# ----------------------------------------------------------------------------
# Guard rings and tap strips
# ----------------------------------------------------------------------------
def tap_strip(canvas, x1, y1, x2, y2, kind, net):
    """tap under li and met1 along a strip, n+ (kind n) or p+ (kind p)"""
    canvas.box("tap", x1, y1, x2, y2)
    implant = "nsdm" if kind == "n" else "psdm"
    canvas.box(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    horizontal = (x2 - x1) > (y2 - y1)
    length = (x2 - x1) if horizontal else (y2 - y1)
    count = max(1, int((length - 0.24 - CUT) / CUT_STEP) + 1)
    span = CUT + (count - 1) * CUT_STEP
    for k in range(count):
        offset = grid((length - span) / 2) + k * CUT_STEP
        if horizontal:
            x, y = x1 + offset, (y1 + y2) / 2 - CUT / 2
        else:
            x, y = (x1 + x2) / 2 - CUT / 2, y1 + offset
        canvas.box("licon", x, y, x + CUT, y + CUT)
        canvas.box("mcon", x, y, x + CUT, y + CUT)
    if horizontal:
        ym = (y1 + y2) / 2
        canvas.box("li", x1, ym - CUT / 2, x2, ym + CUT / 2, net)
        canvas.box("met1", x1, ym - 0.15, x2, ym + 0.15, net)
    else:
        xm = (x1 + x2) / 2
        canvas.box("li", xm - CUT / 2, y1, xm + CUT / 2, y2, net)
        canvas.box("met1", xm - 0.15, y1, xm + 0.15, y2, net)


def ring(canvas, x1, y1, x2, y2, kind, net):
    """tap ring whose inner edge is the box x1..x2, y1..y2"""
    tap_strip(canvas, x1 - TAP, y1 - TAP, x2 + TAP, y1, kind, net)
    tap_strip(canvas, x1 - TAP, y2, x2 + TAP, y2 + TAP, kind, net)
    tap_strip(canvas, x1 - TAP, y1 + 0.4, x1, y2 - 0.4, kind, net)
    tap_strip(canvas, x2, y1 + 0.4, x2 + TAP, y2 - 0.4, kind, net)
    implant = "nsdm" if kind == "n" else "psdm"
    for x in (x1 - TAP, x2):
        canvas.box("tap", x, y1, x + TAP, y2)
        canvas.box(implant, x - 0.125, y1 - TAP - 0.125, x + TAP + 0.125, y2 + TAP + 0.125)
    for x in (x1 - TAP / 2, x2 + TAP / 2):
        canvas.box("met1", x - 0.15, y1 - TAP / 2, x + 0.15, y2 + TAP / 2, net)
        canvas.box("li", x - CUT / 2, y1 - TAP / 2, x + CUT / 2, y2 + TAP / 2, net)


# ----------------------------------------------------------------------------
# Devices: one diffusion island with its fingers
# ----------------------------------------------------------------------------
class Island:
    """Fingers on one diffusion with the gate contacts below.

    Neighbouring fingers on one gate net share a contact bar. A bar at an end
    of the island on the net of the outer column is tied to it in li, which
    is how dummies and diodes are drawn. stub picks the finger that takes each
    bar down to its track ("first", "last", or a map from net to either).
    straps maps a source/drain net to the strap of its columns, and pads keeps the
    met1 of each bar to the stub's own contact.
    """

    def __init__(self, w, l, sd, gates, stub="first", inner=INNER, lvt=None, straps=None,
                 pads=False):
        assert len(sd) == len(gates) + 1
        self.w, self.l, self.sd, self.gates, self.stub = w, l, list(sd), list(gates), stub
        self.inner, self.lvt, self.straps, self.pads = inner, lvt, straps, pads
        self.length = 2 * END + len(gates) * l + (len(gates) - 1) * inner

    def gate_x(self, x0, i):
        return x0 + END + i * (self.l + self.inner)

    def column_x(self, x0, i):
        if i == 0:
            return x0 + 0.15
        return self.gate_x(x0, i - 1) + self.l + (0.14 if i == len(self.gates) else self.inner / 2)

    def groups(self):
        groups, start = [], 0
        for i in range(1, len(self.gates) + 1):
            if i == len(self.gates) or self.gates[i] != self.gates[start]:
                groups.append((self.gates[start], start, i - 1))
                start = i
        return groups

    def draw(self, canvas, x0, y0):
        """returns the terminals as (net, x, y, side)"""
        w, l = self.w, self.l
        canvas.box("diff", x0, y0, x0 + self.length, y0 + w)
        terminals = []

        # source and drain columns
        for i, net in enumerate(self.sd):
            x = self.column_x(x0, i)
            strap = (self.straps or {}).get(net, "met1")
            high = cut_column(canvas, x, y0, y0 + w, net, strap)
            terminals.append((net, x, high, "up"))

        # gates and their contact heads
        head = max(l, 0.27)
        yc = y0 - HEAD - CUT
        for i in range(len(self.gates)):
            gx = self.gate_x(x0, i)
            cx = gx + l / 2
            canvas.box("poly", gx, yc - 0.08, gx + l, y0 + w + 0.13)
            canvas.box("poly", cx - head / 2, yc - 0.08, cx + head / 2, yc + CUT + 0.08)
            canvas.box("licon", cx - CUT / 2, yc, cx + CUT / 2, yc + CUT)
        first = self.gate_x(x0, 0) + l / 2
        last = self.gate_x(x0, len(self.gates) - 1) + l / 2
        canvas.box("npc", first - head / 2 - 0.1, yc - 0.1, last + head / 2 + 0.1, yc + CUT + 0.1)

        for net, start, stop in self.groups():
            left = self.gate_x(x0, start) + l / 2
            right = self.gate_x(x0, stop) + l / 2
            canvas.box("li", left - CUT / 2, yc - 0.08, right + CUT / 2, yc + CUT + 0.08, net)
            tied = None
            if start == 0 and net == self.sd[0]:
                tied = self.column_x(x0, 0)
            elif stop == len(self.gates) - 1 and net == self.sd[-1]:
                tied = self.column_x(x0, len(self.sd) - 1)
            if tied is not None:
                canvas.box("li", min(tied, left) - CUT / 2, yc - 0.08, max(tied, right) + CUT / 2,
                           yc + CUT + 0.08, net)
                canvas.box("li", tied - CUT / 2, yc - 0.08, tied + CUT / 2, y0 + 0.2, net)
                continue
            choice = self.stub.get(net, "first") if isinstance(self.stub, dict) else self.stub
            x = left if choice == "first" else right
            if self.pads:
                left = right = x
            for i in range(start, stop + 1):
                cx = self.gate_x(x0, i) + l / 2
                if left - 1e-6 <= cx <= right + 1e-6:
                    canvas.box("mcon", cx - CUT / 2, yc, cx + CUT / 2, yc + CUT)
            canvas.box("met1", left - STUB / 2, yc + CUT / 2 - 0.145, right + STUB / 2,
                       yc + CUT / 2 + 0.145, net)
            terminals.append((net, x, yc + CUT / 2, "down"))
        return terminals


# ----------------------------------------------------------------------------
# Blocks: rows of islands in one well or substrate region, inside a ring
# ----------------------------------------------------------------------------
class Block:
    """Rows of islands, bottom first, inside a tap ring on net tie.

    Source/drain columns reach met2 tracks in the channel above their row and
    gate bars those in the channel below. ("flip", row) turns a row upside
    down and ("lvt", row) puts lvtn over it. width is the least inner width,
    pitches gives a channel its own track pitch, and stub is the stubs' width.
    """

    def __init__(self, kind, tie, rows, gap=0.3, orders=None, width=0.0, pitches=None, stub=STUB):
        self.kind, self.tie, self.gap, self.width, self.stub = kind, tie, gap, width, stub
        self.pitches = pitches or {}
        self.orders = orders or {}
        self.rows = []
        for row in rows:
            flags = set()
            while isinstance(row, tuple):
                flags.add(row[0])
                row = row[1]
            for island in row:
                if island.lvt is None:
                    island.lvt = "lvt" in flags
            self.rows.append(("flip" in flags, row, max(island.w for island in row)))
        self.tracks = {}

    def positions(self, islands, x0):
        """left edge of every island in a row; lvt and standard islands sit 1 um apart"""
        xs, x = [], x0
        for i, island in enumerate(islands):
            if i:
                x += self.gap if island.lvt == islands[i - 1].lvt else 1.0
            xs.append(x)
            x += island.length
        return xs

    def row_width(self, islands):
        xs = self.positions(islands, 0.0)
        return xs[-1] + islands[-1].length

    def inner_width(self):
        widest = max(self.row_width(islands) for _, islands, _ in self.rows)
        return max(widest + 2 * RING_GAP, self.width)

    def terminals(self, index, x0):
        flip, islands, w = self.rows[index]
        found = []
        for island, x in zip(islands, self.positions(islands, x0)):
            for net, tx, ty, side in island.draw(_Collector(), x, 0.0):
                if flip:
                    ty, side = w - ty, ("down" if side == "up" else "up")
                found.append((net, tx, ty, side))
        return found

    def order(self, up, down, fixed=None):
        """track order of one channel, lowest first"""
        up_nets = {net for net, _ in up}
        down_nets = {net for net, _ in down}
        nets = up_nets | down_nets
        # a stub from below must end under any other net's stub from above at its x
        above = {net: set() for net in nets}
        for net_b, xb in up:
            for net_a, xa in down:
                if net_a != net_b and abs(xa - xb) < STUB + 0.14 + 1e-6:
                    above[net_a].add(net_b)
        rank = {net: (0 if net not in down_nets else 1 if net in up_nets else 2) for net in nets}
        pending = sorted(nets, key=lambda net: (rank[net], net))
        if rank and max(rank.values()) == 2:
            tail = [net for net in pending if rank[net] == 2][::-1]
            pending = [net for net in pending if rank[net] < 2] + tail
        if fixed:
            assert set(fixed) == nets, (fixed, nets)
            pending = list(fixed)
        result = []
        while pending:
            for net in pending:
                if above[net] <= set(result):
                    result.append(net)
                    pending.remove(net)
                    break
            else:
                raise RuntimeError("stub conflict in channel: %s" % pending)
        return result

    def place(self, canvas, x, y, width=None):
        """ring's inner corner at x, y; returns the ring's outer box"""
        self.tracks = {}
        width = max(width or 0, self.inner_width())
        x, y = grid(x), grid(y)
        x0 = grid(x + (width - self.inner_width()) / 2 + RING_GAP)
        count = len(self.rows)
        relative = [self.terminals(index, x0) for index in range(count)]

        # channel k lies below row k, channel count above the last row
        channels = []
        for k in range(count + 1):
            up = [(net, tx) for net, tx, _, side in relative[k - 1] if side == "up"] if k else []
            down = [(net, tx) for net, tx, _, side in relative[k] if side == "down"] if k < count else []
            channels.append(self.order(up, down, self.orders.get(k)))

        # stack rows and channels
        row_y, channel_y = [], []
        first = y + 0.35
        for k in range(count + 1):
            pitch = self.pitches.get(k, PITCH)
            tracks = {net: first + i * pitch for i, net in enumerate(channels[k])}
            channel_y.append(tracks)
            last = first + (len(channels[k]) - 1) * pitch
            if k == count:
                ytop = max(last + 0.35, row_y[-1] + self.rows[-1][2] + 0.7)
                break
            flip, _, w = self.rows[k]
            y0 = last + (MARGIN_SD if flip else MARGIN_GATE)
            if k == 0:
                y0 = max(y0, y + 0.7)
            row_y.append(y0)
            first = y0 + w + (MARGIN_GATE if flip else MARGIN_SD)

        # ring and well
        ring(canvas, x, y, x + width, ytop, "n" if self.kind == "p" else "p", self.tie)
        if self.kind == "p":
            canvas.box("nwell", x - TAP - 0.18, y - TAP - 0.18, x + width + TAP + 0.18,
                       ytop + TAP + 0.18)

        # rows with their implants
        implant = "psdm" if self.kind == "p" else "nsdm"
        for k, (flip, islands, w) in enumerate(self.rows):
            y0 = row_y[k]
            length = self.row_width(islands)
            canvas.box(implant, x0 - 0.125, y0 - 0.125, x0 + length + 0.125, y0 + w + 0.125)
            target = _Mirror(canvas, y0 + w / 2) if flip else canvas
            for island, xs in zip(islands, self.positions(islands, x0)):
                island.draw(target, xs, y0)
                if island.lvt:
                    canvas.box("lvtn", xs - 0.18, y0 - 0.18, xs + island.length + 0.18, y0 + w + 0.18)

        # stubs, vias and tracks
        for k in range(count + 1):
            tracks = channel_y[k]
            spans = {net: [] for net in tracks}
            if k:
                for net, tx, ty, side in relative[k - 1]:
                    if side == "up":
                        yt = tracks[net]
                        canvas.box("met1", tx - self.stub / 2, row_y[k - 1] + ty - 0.1,
                                   tx + self.stub / 2, yt + 0.16, net)
                        via1(canvas, tx, yt, net)
                        spans[net].append(tx)
            if k < count:
                for net, tx, ty, side in relative[k]:
                    if side == "down":
                        yt = tracks[net]
                        canvas.box("met1", tx - self.stub / 2, yt - 0.16, tx + self.stub / 2,
                                   row_y[k] + ty + 0.1, net)
                        via1(canvas, tx, yt, net)
                        spans[net].append(tx)
            for net, yt in tracks.items():
                xs = spans[net]
                if net == self.tie:
                    for xr in (x - TAP / 2, x + width + TAP / 2):
                        via1(canvas, xr, yt, net)
                        xs.append(xr)
                canvas.box("met2", min(xs) - 0.16, yt - TRACK / 2, max(xs) + 0.16,
                           yt + TRACK / 2, net)
                self.tracks.setdefault(net, []).append((yt, min(xs), max(xs)))
        self.box = (x - TAP, y - TAP, x + width + TAP, ytop + TAP)
        return self.box

    def connect(self, canvas, net, x):
        """extends every track of net to x and drops it onto a met3 trunk there"""
        ys = []
        for yt, x1, x2 in self.tracks[net]:
            if x < x1 + 0.2 or x > x2 - 0.2:
                canvas.box("met2", min(x, x1) - 0.2, yt - TRACK / 2, max(x, x2) + 0.2,
                           yt + TRACK / 2, net)
            via2(canvas, x, yt, net)
            ys.append(yt)
        if len(ys) > 1:
            wire(canvas, "met3", x, min(ys), x, max(ys), net)
        return sorted(ys)


class _Collector:
    """stands in for a canvas while terminals are gathered"""

    def box(self, *args, **kwargs):
        pass

    def centred(self, *args, **kwargs):
        pass


class _Mirror:
    """forwards to a canvas with y mirrored about one axis first"""

    def __init__(self, canvas, axis):
        self.canvas, self.axis = canvas, axis

    def box(self, layer, x1, y1, x2, y2, net=None):
        self.canvas.box(layer, x1, 2 * self.axis - y1, x2, 2 * self.axis - y2, net)

    def centred(self, layer, x, y, width, height, net=None):
        self.canvas.centred(layer, x, 2 * self.axis - y, width, height, net)


# ----------------------------------------------------------------------------
# MIM capacitors
# ----------------------------------------------------------------------------
def mim(canvas, x, y, side, top, bottom, plate=0.2):
    """cap_mim_m3_1, side by side um, capm corner at x, y; returns the plate box"""
    canvas.box("capm", x, y, x + side, y + side)
    canvas.box("met3", x - plate, y - plate, x + side + plate, y + side + plate, bottom)
    count = max(1, int((side - 0.28 - 0.2) / 0.8) + 1)
    span = 0.2 + (count - 1) * 0.8
    start = grid((side - span) / 2)
    for i in range(count):
        for j in range(count):
            vx, vy = x + start + i * 0.8, y + start + j * 0.8
            canvas.box("via3", vx, vy, vx + 0.2, vy + 0.2)
    canvas.box("met4", x + start - 0.1, y + start - 0.1, x + start + span + 0.1,
               y + start + span + 0.1, top)
    return (x - plate, y - plate, x + side + plate, y + side + plate)


# ----------------------------------------------------------------------------
# Devices of the OTA
# ----------------------------------------------------------------------------
def units(pairs, w, l, tie, gate):
    """two-unit islands sharing the tie column; None marks a dummy unit"""
    islands = []
    for left, right in pairs:
        sd = [left or tie, tie, right or tie]
        gates = [gate(left) if left else tie, gate(right) if right else tie]
        islands.append(Island(w, l, sd, gates))
    return islands


def pair_row(groups):
    """one row of the input pair: groups of two fingers around a drain"""
    sd, gates = ["cs", "cs"], ["cs"]
    for drain, gate in groups:
        sd += [drain, "cs"]
        gates += [gate, gate]
    sd.append("cs")
    gates.append("cs")
    return [Island(10, 0.35, sd, gates, stub={"inp": "first", "inn": "last"},
                   straps={"cs": "met2", "d1": "li", "d2": "li"}, pads=True)]


def pair_block():
    # Metal beside the gate fingers is most of the inputs' wiring capacitance. The drains
    # run on li alone and the tail node on met2, the inputs alternate in runs of four
    # groups so that fewer of their fingers face each other, and the two input tracks
    # sit 1.2 um apart.
    a, b = ("d1", "inp"), ("d2", "inn")
    top = pair_row([b, b, a, a, a, a, b, b] * 2)
    bottom = pair_row([a, a, b, b, b, b, a, a] * 2)
    return Block("p", "cs", [("flip", ("lvt", bottom)), ("lvt", top)],
                 orders={0: ["d2", "d1", "cs"], 1: ["inp", "inn"], 2: ["cs", "d2", "d1"]},
                 pitches={1: 1.2}, stub=0.14)


def tail_block():
    gate = lambda net: "vbp"
    cs, D = "cs", None
    r1 = [(cs, cs), (cs, cs), (cs, "vm1"), ("vm1", cs), (cs, cs), (cs, cs), (cs, D)]
    r2 = [(cs, cs)] * 3 + [(cs, "vbnc")] + [(cs, cs)] * 4
    r3 = [(cs, cs), (cs, cs), (cs, "sn"), ("sn", cs), (cs, "sn"), ("sn", cs), (cs, cs), (cs, cs)]
    r4 = [[pair[0].replace("sn", "sp") if pair[0] else None,
           pair[1].replace("sn", "sp") if pair[1] else None] for pair in r3]
    r5 = [(cs, cs)] * 3 + [(cs, "vbp")] + [(cs, cs)] * 4
    r6 = [(cs, cs), ("rcs", "rcs"), ("rcs", cs), (cs, cs), (cs, cs)]
    rows = [units(r, 3, 1, "vdda", gate) for r in (r1, r2, r3, r4, r5, r6)]
    # XMPC and XMVC share the well and finish the outer rows
    rows[0] = [Island(1, 1.5, ["vbpc", "vdda"], ["vbpc"])] + rows[0]
    rows[5] = rows[5] + [Island(3, 0.5, ["vm1", "va"] * 5 + ["vm1"], ["vbpc"] * 10)]
    # The ring keeps its former width, because the middle column is routed by coordinate.
    return Block("p", "vdda", [("flip", rows[0]), ("flip", rows[1]), ("flip", rows[2]),
                               rows[3], rows[4], rows[5]], width=26.4)


def sink_block():
    gate = lambda net: "vcmfb"
    A, B, D = ("fn", "fp"), ("fp", "fn"), (None, None)

    def row(pattern):
        return units(pattern, 3, 3, "vssa", gate)

    below = [row([A, B, A, B]) for _ in range(4)]
    below.append(row([A, D, D, B]))
    below.append(row([A]) + [Island(3, 3, ["rn1", "vssa", "rn1"], ["vbn", "vbn"]),
                             Island(3, 3, ["vssa", "vssa", "ibias"], ["vssa", "ibias"])] + row([B]))
    above = [row([B]) + [Island(3, 3, ["rn1", "vssa", "vbp"], ["vbn", "ibias"]),
                         Island(3, 3, ["vbpc", "vssa", "vssa"], ["ibias", "vssa"])] + row([A])]
    above.append(row([B, D, D, A]))
    above += [row([B, A, B, A]) for _ in range(4)]
    rows = below + above
    return Block("n", "vssa", [("flip", r) if k % 2 else r for k, r in enumerate(rows)])


def half_blocks():
    """blocks of one half; nets carry the P half's generic names (d2 is d, fp is f)"""
    cascode = Block("p", "d", [("lvt", [Island(18.75, 1, ["d", "d"] + ["f", "d"] * 8 + ["d"],
                                                ["d"] + ["vbpi"] * 16 + ["d"])])])
    # The outputs' columns are strapped on met2, away from the gates.
    nside = Block("n", "vssa", [[
        Island(10, 1, ["f", "f", "out", "f", "out", "f", "f"],
               ["f", "vbnc", "vbnc", "vbnc", "vbnc", "f"], lvt=True, straps={"out": "met2"}),
        Island(8, 0.5, ["vcmfb", "vdda", "vcmfb"], ["out", "out"]),
        Island(1, 0.15, ["cmref", "t1", "out", "t2", "cmref"], ["phi1", "phi2", "phi1", "phi2"],
               inner=0.34, lvt=True)]])
    pside = Block("p", "vdda", [[
        Island(15, 0.5, ["s", "s", "out", "s", "out", "s", "s"], ["s"] + ["vbpc"] * 4 + ["s"],
               straps={"out": "met2"}),
        Island(0.42, 0.35, ["cmref", "t1", "out", "t2", "cmref"],
               ["phi1b", "phi2b", "phi1b", "phi2b"], lvt=True)]])
    return cascode, nside, pside


def bias_blocks():
    nbias = Block("n", "vssa", [("lvt", [
        Island(1, 3, ["vbnc", "vssa"], ["vbnc"]),
        Island(5, 1, ["rn1", "vbn"] * 3 + ["rn1"], ["vbnc"] * 6),
        Island(5, 0.5, ["vn1", "va", "vn1"], ["va", "va"]),
        Island(5, 0.5, ["vssa", "vn1", "vssa"], ["vn1", "vn1"])])])
    nstack = Block("n", "vssa", [[
        Island(3, 6, ["vcmi", "vssa"], ["ibias"]),
        Island(3, 6, ["vbpi", "vssa"], ["ibias"]),
        Island(1, 0.15, ["vbn", "x1", "vcmfb", "x2", "vbn"], ["phi1", "phi2", "phi1", "phi2"],
               inner=0.34, lvt=True)]])
    pswitch = Block("p", "vdda", [("lvt", [
        Island(0.42, 0.35, ["vbn", "x1", "vcmfb", "x2", "vbn"], ["phi1b", "phi2b", "phi1b", "phi2b"])])])
    rcs = Block("p", "rcs", [("lvt", [Island(3, 0.35, ["rcs", "vbn"] * 5, ["vcmi"] * 9)])])
    va = Block("p", "va", [("lvt", [Island(2.35, 0.35, ["va", "vcmi", "va"], ["vcmi", "vcmi"]),
                                    Island(0.5, 1, ["va", "vbpi"], ["vbpi"])])])
    return nbias, nstack, pswitch, rcs, va


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
AXIS   = 43.0     # P half above, N half mirrored below
HEIGHT = 88.0
WELL_GAP = 1.7    # between ring boxes of two different n-wells


def size(block):
    saved = dict(block.__dict__)
    scratch = db.Layout()
    box = block.place(Canvas(scratch, scratch.create_cell("scratch")), 0, 0)
    block.__dict__.update(saved)
    return box[2] - box[0], box[3] - box[1]


def put(canvas, block, left, bottom):
    """places a block by the lower-left corner of its ring"""
    return block.place(canvas, left + TAP, bottom + TAP)


class Floorplan:
    def __init__(self, canvas):
        self.canvas = canvas
        self.blocks = {}
        self.boxes = {}

    def add(self, name, block, left, bottom):
        self.blocks[name] = block
        self.boxes[name] = put(self.canvas, block, left, bottom)
        return self.boxes[name]


def place_centre(plan):
    pair, tail, sink = pair_block(), tail_block(), sink_block()
    nbias, nstack, pswitch, rcs, _ = bias_blocks()
    left = 1.3
    middle = left + size(tail)[0] + 1.0
    right = middle + size(sink)[0] + 1.0
    plan.columns = (left, middle, right, max(size(pair)[0], size(half_blocks()[0])[0]))
    plan.add("tail", tail, left, AXIS - size(tail)[1] / 2)
    sink_box = plan.add("sink", sink, middle, AXIS - size(sink)[1] / 2)
    offset = (plan.columns[3] - size(pair)[0]) / 2
    plan.add("pair", pair, right + offset, AXIS - size(pair)[1] / 2)
    box = plan.add("nbias", nbias, middle, sink_box[3] + 1.0)
    plan.add("rcs", rcs, box[2] + 1.0, sink_box[3] + 1.0)
    box = plan.add("nstack", nstack, middle, sink_box[1] - 1.0 - size(nstack)[1])
    plan.add("pswitch", pswitch, box[2] + 1.0, sink_box[1] - 1.0 - size(pswitch)[1])


def place_half(plan, mirror):
    canvas = plan.canvas
    canvas.axis = AXIS if mirror else None
    suffix = "_n" if mirror else "_p"
    left, _, right, _ = plan.columns
    cascode, nside, pside = half_blocks()
    tail_box, pair_box = plan.boxes["tail"], plan.boxes["pair"]
    casc = plan.add("cascode" + suffix, cascode, right, pair_box[3] + WELL_GAP)
    nbox = plan.add("nside" + suffix, nside, left, tail_box[3] + 0.6)
    plan.add("pside" + suffix, pside, nbox[2] + 1.0, tail_box[3] + WELL_GAP)
    if not mirror:
        plan.add("va", bias_blocks()[4], right + 9.0, casc[3] + WELL_GAP)
    canvas.axis = None


# ----------------------------------------------------------------------------
# Routing: met3 trunks up and down, met4 links across
# ----------------------------------------------------------------------------
FOLD_X = {"fp": 58.6, "fn": 57.9}
IO_X   = 85.3     # input and output jogs, just over 2 um from the seam


def hook(canvas, block, net, x):
    """every track of net in block onto a trunk at x; returns the tracks' y"""
    return block.connect(canvas, net, x)


def trunk(canvas, net, x, y1, y2):
    wire(canvas, "met3", x, y1, x, y2, net)


def link(canvas, net, y, x1, x2, width=TRUNK):
    """met4 from one trunk to another, with via3 at both ends"""
    wire(canvas, "met4", x1, y, x2, y, net, width)
    for x in (x1, x2):
        via3(canvas, x, y, net)


def land(canvas, block, net, x, side):
    """via stack onto the top or bottom strip of a block's ring; returns its y"""
    box = block.box
    y = box[3] - TAP / 2 if side == "top" else box[1] + TAP / 2
    stack(canvas, x, y, net)
    return y


def route_half(plan, mirror):
    canvas = plan.canvas
    canvas.axis = AXIS if mirror else None
    suffix = "_n" if mirror else "_p"
    nside, pside = plan.blocks["nside" + suffix], plan.blocks["pside" + suffix]
    cascode = plan.blocks["cascode" + suffix]
    fold = FOLD_X["fn" if mirror else "fp"]
    top = 76.7

    # output: both cascode drains, the follower gates, CA and the seam pin
    ys = hook(canvas, nside, "out", 5.6)
    trunk(canvas, "out", 5.6, min(ys), max(ys))
    ys = hook(canvas, pside, "out", 20.6)
    trunk(canvas, "out", 20.6, 70.0, max(ys))
    link(canvas, "out", 70.0, 5.6, IO_X)
    via3(canvas, 20.6, 70.0, "out")
    trunk(canvas, "out", IO_X, 52.0, 70.0)
    via2(canvas, IO_X, 52.0, "out")
    canvas.box("met2", IO_X - 0.19, 52.0 - TRACK / 2, plan.width, 52.0 + TRACK / 2, "out")
    via3(canvas, 20.6, top, "out")
    wire(canvas, "met4", 20.6, top, 20.6, 83.5, "out", TRUNK)

    # fold node
    ys = hook(canvas, nside, "f", 3.0)
    trunk(canvas, "f", 3.0, 71.0, max(ys))
    link(canvas, "f", 71.0, 3.0, fold)
    hook(canvas, cascode, "f", fold)

    # CMFB node: follower sources and the CA plate
    ys = hook(canvas, nside, "vcmfb", 18.5)
    trunk(canvas, "vcmfb", 18.5, 72.0, 83.0)
    link(canvas, "vcmfb", 72.0, 18.5, 31.9)

    # CB top plates
    hook(canvas, nside, "t1", 14.49)
    ys = hook(canvas, pside, "t1", 23.76)
    trunk(canvas, "t1", 23.76, 69.0, max(ys))
    link(canvas, "t1", 69.0, 14.49, 23.76)
    trunk(canvas, "t1", 14.49, 69.0, top)
    via3(canvas, 14.49, top, "t1")
    wire(canvas, "met4", 14.49, top, 7.5, top, "t1", TRUNK)
    wire(canvas, "met4", 7.5, top, 7.5, 79.5, "t1", TRUNK)
    hook(canvas, nside, "t2", 15.47)
    ys = hook(canvas, pside, "t2", 25.02)
    trunk(canvas, "t2", 15.47, 68.3, top)
    link(canvas, "t2", 68.3, 15.47, 25.02)
    trunk(canvas, "t2", 25.02, 68.3, max(ys))
    via3(canvas, 15.47, top, "t2")
    wire(canvas, "met4", 15.47, top, 15.47, 79.5, "t2", TRUNK)

    # capacitors: CB plates on x1 and x2, CA on the CMFB node
    y = 78.5
    mim(canvas, 1.1, y, 6.92, "t1", "x1")
    mim(canvas, 9.62, y, 6.92, "t2", "x2")
    mim(canvas, 18.14, 82.6, 3.39, "out", "vcmfb")

    # shared nets reach the axis from this half
    for net, block, x in (("cmref", nside, 16.45),
                          ("phi1", nside, 13.2), ("phi2", nside, 13.9),
                          ("phi1b", pside, 22.2), ("phi2b", pside, 22.9),
                          ("vbpc", pside, 20.6), ("vbnc", nside, 4.11)):
        ys = hook(canvas, block, net, x)
        trunk(canvas, net, x, AXIS, max(ys))
    # The pside's tracks lie level with the CB plates, which keep met3 1.2 um away, so its
    # cmref comes down beside the well on met2 and only turns to met3 below the plates.
    low, high, turn = nside.tracks["cmref"][0][0], pside.tracks["cmref"][0][0], 76.65
    wire(canvas, "met2", 17.25, high, pside.tracks["cmref"][0][1], high, "cmref", TRACK)
    wire(canvas, "met2", 17.25, turn, 17.25, high, "cmref", TRACK)
    via2(canvas, 17.25, turn, "cmref")
    trunk(canvas, "cmref", 17.25, low, turn)
    via2(canvas, 17.25, low, "cmref")
    wire(canvas, "met2", 16.45, low, 17.25, low, "cmref", TRACK)
    trunk(canvas, "x1", 0.86, AXIS, 78.6)
    trunk(canvas, "x2", 10.0, AXIS, 78.6)

    # supplies: pside ring and the follower drains from the tail ring, nside ring to the outer ring
    tail = plan.blocks["tail"]
    y1 = land(canvas, tail, "vdda", 18.1, "top")
    y2 = land(canvas, pside, "vdda", 18.1, "bottom")
    trunk(canvas, "vdda", 18.1, y1, y2)
    ys = hook(canvas, nside, "vdda", 11.0)
    trunk(canvas, "vdda", 11.0, y1, max(ys))
    stack(canvas, 11.0, y1, "vdda")
    via1(canvas, 0.27, 70.0, "vssa")
    via1(canvas, nside.box[0] + TAP / 2, 70.0, "vssa")
    wire(canvas, "met2", 0.27, 70.0, nside.box[0] + TAP / 2, 70.0, "vssa", TRACK)
    canvas.axis = None


def route_centre(plan):
    canvas = plan.canvas
    b = plan.blocks
    tail, sink, pair = b["tail"], b["sink"], b["pair"]
    right = plan.width

    # inputs: middle channel of the pair to the seam pins
    # The jogs sit 0.7 um apart, because their tracks are only one pitch apart.
    for net, pin, x in (("inp", 40.0, IO_X - 0.7), ("inn", 46.0, IO_X)):
        ys = hook(canvas, pair, net, x)
        trunk(canvas, net, x, pin, ys[0])
        via2(canvas, x, pin, net)
        canvas.box("met2", x - 0.19, pin - TRACK / 2, right, pin + TRACK / 2, net)

    # tail node: tail drains to the pair's well
    ys = hook(canvas, tail, "cs", 24.9)
    trunk(canvas, "cs", 24.9, min(ys), max(ys))
    ys = hook(canvas, pair, "cs", 61.5)
    trunk(canvas, "cs", 61.5, min(ys), max(ys))
    link(canvas, "cs", AXIS, 24.9, 61.5, 0.8)

    # pair drains onto the cascode wells
    for net, x, block, side in (("d2", 72.86, "cascode_p", "bottom"), ("d1", 72.16, "cascode_n", "top")):
        ys = hook(canvas, pair, net, x)
        cascode = b[block]
        if side == "bottom":
            y = cascode.box[1] + TAP / 2
        else:
            y = 2 * AXIS - (cascode.box[1] + TAP / 2)
        stack(canvas, x, y, net)
        trunk(canvas, net, x, min(ys + [y]), max(ys + [y]))

    # fold nodes through the sink array
    for net in ("fn", "fp"):
        ys = hook(canvas, sink, net, FOLD_X[net])
        y = b["cascode_p"].tracks["f"][0][0]
        if net == "fn":
            y = 2 * AXIS - y
        trunk(canvas, net, FOLD_X[net], min(ys + [y]), max(ys + [y]))

    # CMFB node
    ys = hook(canvas, sink, "vcmfb", 31.9)
    trunk(canvas, "vcmfb", 31.9, 2 * AXIS - 72.0, 72.0)
    for block, x in (("nstack", 45.58), ("pswitch", 52.0)):
        ys = hook(canvas, b[block], "vcmfb", x)
        trunk(canvas, "vcmfb", x, ys[0], 14.24)
        via2(canvas, x, sink.tracks["vcmfb"][0][0], "vcmfb")

    # bias lines
    ys = hook(canvas, tail, "vbp", 25.6)
    trunk(canvas, "vbp", 25.6, min(ys), max(ys))
    hook(canvas, sink, "vbp", 55.9)
    trunk(canvas, "vbp", 55.9, 47.0, sink.tracks["vbp"][0][0])
    link(canvas, "vbp", 47.0, 25.6, 55.9)

    hook(canvas, tail, "vbpc", 20.6)
    hook(canvas, sink, "vbpc", 56.6)
    trunk(canvas, "vbpc", 56.6, 46.0, sink.tracks["vbpc"][0][0])
    link(canvas, "vbpc", 46.0, 20.6, 56.6)

    ys = hook(canvas, tail, "vbnc", 4.11)
    trunk(canvas, "vbnc", 4.11, AXIS, 66.5)
    ys = hook(canvas, b["nbias"], "vbnc", 32.6)
    trunk(canvas, "vbnc", 32.6, 66.5, max(ys))
    link(canvas, "vbnc", 66.5, 4.11, 32.6)

    ys = hook(canvas, tail, "vm1", 12.0)
    trunk(canvas, "vm1", 12.0, min(ys), max(ys))

    for net, x in (("sp", 19.2), ("sn", 19.2)):
        ys = hook(canvas, tail, net, x)
        half = b["pside_p"]
        y = half.tracks["s"][0][0]
        if net == "sn":
            y = 2 * AXIS - y
        trunk(canvas, net, x, min(ys + [y]), max(ys + [y]))
    canvas.axis = AXIS
    hook(canvas, b["pside_n"], "s", 19.2)
    canvas.axis = None
    hook(canvas, b["pside_p"], "s", 19.2)

    ys = hook(canvas, sink, "vbn", 29.8)
    ys += hook(canvas, b["nbias"], "vbn", 29.8)
    ys += hook(canvas, b["nstack"], "vbn", 29.8)
    trunk(canvas, "vbn", 29.8, 1.7, 86.6)
    ys = hook(canvas, b["rcs"], "vbn", 53.0)
    trunk(canvas, "vbn", 53.0, ys[0], 86.6)
    link(canvas, "vbn", 86.6, 29.8, 53.0)
    ys = hook(canvas, b["pswitch"], "vbn", 49.0)
    trunk(canvas, "vbn", 49.0, 1.7, ys[0])
    link(canvas, "vbn", 1.7, 29.8, 49.0)

    ys = hook(canvas, sink, "rn1", 30.5) + hook(canvas, b["nbias"], "rn1", 30.5)
    trunk(canvas, "rn1", 30.5, min(ys), max(ys))

    ys = hook(canvas, sink, "ibias", 31.2) + hook(canvas, b["nstack"], "ibias", 31.2)
    trunk(canvas, "ibias", 31.2, 0.17, max(ys))
    canvas.box("met3", 31.2 - TRUNK / 2, 0.0, 31.2 + TRUNK / 2, 0.5, "ibias")

    ys = hook(canvas, b["nbias"], "vn1", 45.0)
    trunk(canvas, "vn1", 45.0, min(ys), max(ys))

    # va: XMVC drain, the stacked diodes and the replica well
    ys = hook(canvas, tail, "va", 27.3)
    trunk(canvas, "va", 27.3, ys[0], 73.0)
    ys = hook(canvas, b["nbias"], "va", 43.0)
    trunk(canvas, "va", 43.0, 73.0, 85.8)
    link(canvas, "va", 73.0, 27.3, 43.0)
    ys = hook(canvas, b["va"], "va", 71.5)
    trunk(canvas, "va", 71.5, ys[0], 85.8)
    link(canvas, "va", 85.8, 43.0, 71.5)

    # rcs: XMRT drains to the XMRI well
    ys = hook(canvas, tail, "rcs", 9.0)
    trunk(canvas, "rcs", 9.0, ys[0], 73.7)
    ys = hook(canvas, b["rcs"], "rcs", 52.0)
    trunk(canvas, "rcs", 52.0, 73.7, ys[0])
    link(canvas, "rcs", 73.7, 9.0, 52.0)

    # vbpi: cascode gates, XMG and XMGS
    for name in ("cascode_p", "cascode_n"):
        canvas.axis = AXIS if name.endswith("_n") else None
        hook(canvas, b[name], "vbpi", 60.4)
        if name == "cascode_p":
            hook(canvas, b[name], "vbpi", 74.5)
    canvas.axis = None
    y = b["cascode_p"].tracks["vbpi"][0][0]
    trunk(canvas, "vbpi", 60.4, 5.5, y)
    trunk(canvas, "vbpi", 74.5, y, b["va"].tracks["vbpi"][0][0])
    hook(canvas, b["va"], "vbpi", 74.5)
    ys = hook(canvas, b["nstack"], "vbpi", 37.05)
    trunk(canvas, "vbpi", 37.05, 5.5, ys[0])
    link(canvas, "vbpi", 5.5, 37.05, 60.4)

    # vcmi: pin, XCV, XMRI and XMVR gates, XMVS drain
    mim(canvas, 34.2, 48.5, 20.0, "vcmi", "vssa")
    pin_x = 86.7
    top = b["va"].tracks["vcmi"][0][0]
    trunk(canvas, "vcmi", pin_x, 28.0, top)
    via2(canvas, pin_x, 28.0, "vcmi")
    canvas.box("met2", pin_x - 0.19, 28.0 - TRACK / 2, right, 28.0 + TRACK / 2, "vcmi")
    via2(canvas, pin_x, top, "vcmi")
    ys = hook(canvas, b["va"], "vcmi", 70.5)
    trunk(canvas, "vcmi", 70.5, min(ys), max(ys))
    hook(canvas, b["rcs"], "vcmi", 59.6)
    trunk(canvas, "vcmi", 59.6, b["rcs"].tracks["vcmi"][0][0], top)
    wire(canvas, "met2", 59.6, top, pin_x, top, "vcmi", TRACK)
    via2(canvas, 59.6, top, "vcmi")
    wire(canvas, "met4", 53.0, 60.0, pin_x, 60.0, "vcmi", TRUNK)
    via3(canvas, pin_x, 60.0, "vcmi")
    ys = hook(canvas, b["nstack"], "vcmi", 40.0)
    trunk(canvas, "vcmi", 40.0, ys[0], 28.0)
    link(canvas, "vcmi", 28.0, 40.0, pin_x)

    # XCV plate to the sink ring
    y = 68.7
    trunk(canvas, "vssa", 44.2, y, sink.box[3] - TAP / 2)
    stack(canvas, 44.2, sink.box[3] - TAP / 2, "vssa")

    # CB bottom plates to the x switches
    for net, x, y, drop in (("x1", 0.86, 10.2, 47.6), ("x2", 10.0, 10.9, 48.3)):
        trunk(canvas, net, x, 2 * AXIS - 78.6, 78.6)
        ys = hook(canvas, b["nstack"], net, drop)
        hook(canvas, b["pswitch"], net, drop)
        trunk(canvas, net, drop, y, ys[0])
        link(canvas, net, y, x, drop)

    # clocks from the seam
    for net, x, y, pin, drops in (("phi1", 13.2, 12.0, 12.0, [("nstack", 44.9)]),
                                  ("phi2", 13.9, 20.0, 20.0, [("nstack", 46.3)]),
                                  ("phi1b", 22.2, 18.6, 16.0, [("pswitch", 50.2)]),
                                  ("phi2b", 22.9, 24.0, 24.0, [("pswitch", 51.2)])):
        trunk(canvas, net, x, y, AXIS)
        link(canvas, net, y, x, pin_x)
        trunk(canvas, net, pin_x, min(pin, y) - 0.2, max(pin, y) + 0.2)
        via2(canvas, pin_x, pin, net)
        canvas.box("met2", pin_x - 0.19, pin - TRACK / 2, right, pin + TRACK / 2, net)
        for block, drop in drops:
            ys = hook(canvas, b[block], net, drop)
            trunk(canvas, net, drop, ys[0], y)
            via3(canvas, drop, y, net)

    # cmref pin on the left edge
    trunk(canvas, "cmref", 16.45, AXIS - 0.5, AXIS + 0.5)
    via3(canvas, 16.45, AXIS, "cmref")
    canvas.box("met4", 0.0, AXIS - TRUNK / 2, 16.65, AXIS + TRUNK / 2, "cmref")

    # vdda: seam pin, the switch well and the tail ring
    vdda_x = 86.0
    trunk(canvas, "vdda", vdda_x, 6.5, 8.0)
    via2(canvas, vdda_x, 8.0, "vdda")
    canvas.box("met2", vdda_x - 0.19, 8.0 - TRACK / 2, right, 8.0 + TRACK / 2, "vdda")
    link(canvas, "vdda", 6.5, 28.78, vdda_x)
    y = land(canvas, b["pswitch"], "vdda", 52.5, "bottom")
    trunk(canvas, "vdda", 52.5, 6.5, y)
    via3(canvas, 52.5, 6.5, "vdda")
    y = tail.tracks["vdda"][0][0]
    via2(canvas, tail.box[2] - TAP / 2, y, "vdda")
    wire(canvas, "met3", tail.box[2] - TAP / 2, y, 28.78, y, "vdda")
    trunk(canvas, "vdda", 28.78, 6.5, y)

    # vssa: seam pin on the outer ring, block rings strapped to it
    via1(canvas, right - 0.27, 4.0, "vssa")
    canvas.box("met2", right - 0.27 - 0.19, 4.0 - TRACK / 2, right, 4.0 + TRACK / 2, "vssa")
    for x, y1, y2 in ((30.0, 0.27, b["nstack"].box[1] + TAP / 2),
                      (36.5, b["nstack"].box[3] - TAP / 2, sink.box[1] + TAP / 2),
                      (36.5, sink.box[3] - TAP / 2, b["nbias"].box[1] + TAP / 2),
                      (30.0, b["nbias"].box[3] - TAP / 2, HEIGHT - 0.27)):
        via1(canvas, x, y1, "vssa")
        via1(canvas, x, y2, "vssa")
        wire(canvas, "met2", x, y1, x, y2, "vssa", TRACK)


def pins(plan):
    canvas = plan.canvas
    right = plan.width
    for net, y in (("vssa", 4), ("vdda", 8), ("phi1", 12), ("phi1b", 16), ("phi2", 20),
                   ("phi2b", 24), ("vcmi", 28), ("outn", 34), ("inp", 40), ("inn", 46),
                   ("outp", 52)):
        canvas.box("met2", right - 0.5, y - 0.25, right, y + 0.25, net)
        canvas.label("met2", net, right - 0.5, y - 0.25, right, y + 0.25)
    canvas.label("met4", "cmref", 0.0, AXIS - 0.17, 0.5, AXIS + 0.17)
    canvas.label("met3", "ibias", 31.03, 0.0, 31.37, 0.5)


# inner nets that benches probe, each named at the middle of one of its tracks
PROBES = (("vcmfb", "sink"), ("cs", "tail"), ("d1", "pair"), ("d2", "pair"), ("fn", "sink"),
          ("fp", "sink"), ("sn", "tail"), ("sp", "tail"), ("vbp", "tail"), ("vbpc", "tail"),
          ("vbnc", "tail"), ("vbn", "nbias"), ("vbpi", "nstack"), ("va", "tail"))


def probes(plan):
    for net, block in PROBES:
        y, x1, x2 = plan.blocks[block].tracks[net][0]
        plan.canvas.text("met2", net, (x1 + x2) / 2, y)


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ota")
    canvas = Canvas(layout, top)
    plan = Floorplan(canvas)
    place_centre(plan)
    place_half(plan, False)
    place_half(plan, True)
    right = max(box[2] for box in plan.boxes.values()) + 2.6
    plan.width = right
    ring(canvas, 0.415, 0.415, right - 0.415, HEIGHT - 0.415, "p", "vssa")
    route_half(plan, False)
    route_half(plan, True)
    route_centre(plan)
    pins(plan)
    probes(plan)
    print("cell %.2f x %.2f = %.0f um2" % (right, HEIGHT, right * HEIGHT))
    layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
