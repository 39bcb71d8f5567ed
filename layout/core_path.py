import math
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "core_path.gds")
PNG = os.path.join(ROOT, "doc", "core_path.png")


# DEVICE SIZES
# Finger width (um), length (um) and fingers of one device, beside the instances drawn.
MOS = {
    "doubler": (0.5, 0.3, 16),          # tripler_core XM1, XM2
    "doubler_ref": (0.5, 0.3, 4),       # tripler_core XMDR
    "switch_bias": (1.0, 0.3, 1),       # tripler_core XMSH
    "tune_mirror": (0.5, 0.3, 2),       # tripler_core XMR1, XMR2
    "tune_diode": (2.0, 1.0, 3),        # tripler_core XRP
    "tune_out": (2.0, 1.0, 8),          # tripler_core XRO
    "casc_out": (2.0, 1.0, 4),          # tripler_core XRV
    "switch": (4.0, 0.13, 24),          # tripler_core XM3, XM4
    "fold": (3.0, 0.13, 80),            # cur_buf XMF1, XMF2
    "fold_ref": (3.0, 0.13, 4),         # cur_buf XMFR1 to XMFR4
    "fold_cascode": (2.0, 0.13, 4),     # cur_buf XMFC
    "common_gate": (3.0, 0.13, 34),     # cur_buf XMC1, XMC2
    "cascode_triode": (1.0, 0.5, 1),    # cur_buf XMCT
    "cascode_ref": (0.6, 0.13, 1),      # cur_buf XMCR
    "tune_ref": (2.0, 0.5, 12),         # vec_tuner XREF
    "tune_cascode": (1.2, 0.13, 12),    # vec_tuner XRC
    "tune_sink_switch": (2.0, 0.13, 12),  # vec_tuner XRS
    "tune_foot_switch": (2.0, 0.13, 18),  # vec_tuner XRF
    "casc_diode": (0.6, 0.13, 4),       # vec_tuner XVD
    "casc_switch": (2.0, 0.13, 6),      # vec_tuner XVS
    "casc_tail": (2.0, 0.5, 8),         # vec_tuner XVT
    "leg_tail": (2.0, 0.5, 1),          # vec_tuner_leg XT, fingers a unit
    "leg_float": (2.0, 0.13, 1),        # vec_tuner_leg XTS, XTF, fingers a unit
    "leg_cascode": (1.2, 0.13, 1),      # vec_tuner_leg XCS, XCX, fingers a unit
    "leg_switch": (1.2, 0.13, 1),       # vec_tuner_leg XSS, XSX, fingers a unit
    "leg_pair": (0.3, 0.13, 1),         # vec_tuner_leg XPS1, XPS2, XPX1, XPX2, fingers a unit
    "logic_n": (0.3, 0.13, 1),          # vec_tuner_inv XN, vec_tuner_nor XNA, XNB
    "logic_p": (0.6, 0.13, 1),          # vec_tuner_inv XP
    "nor_p": (1.2, 0.13, 1),            # vec_tuner_nor XPA, XPB
}
RPPD = {                                # length (um), width 0.5 um
    "doubler_gate": 15.0,               # tripler_core XRD1, XRD2
    "switch_sense": 11.5,               # tripler_core XRX1, XRX2
    "switch_gate": 19.0,                # tripler_core XRS1, XRS2
    "second_gate": 19.0,                # vec_tuner XRSP, XRSN
}
CMIM = {                                # side (um)
    "doubler": 14.0,                    # tripler_core XCD1, XCD2
    "switch": 20.0,                     # tripler_core XCS1, XCS2
    "second": 12.0,                     # vec_tuner XCSP, XCSN
}
LEGS = [5, 4, 3, 2, 1, 0]               # code bits of the binary legs, 2**bit units each
SIDE_LEG = 4                            # leg whose cascode row sits among the tail switches

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

TRACK = 0.3         # routing track width
PITCH = 0.6         # track pitch beside a row
GAP = 0.6           # between diffusion islands of a row

assert pya.Library.library_by_name("SG13_dev"), "KLAYOUT_PATH must hold the kit's klayout folder"
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("core_path")
drawn = {}


# DRAWING HELPERS

def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2, net=None):
    index = layout.layer(*LAYERS[layer])
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(index).insert(box)
    if net and layer in METALS:
        drawn.setdefault(layer, {}).setdefault(net, pya.Region()).insert(box.to_itype(layout.dbu))


def wire(level, x1, y1, x2, y2, net=None, width=TRACK):
    """Straight wire on MetalN (1 to 6) between two points, squared off half a width beyond them."""
    half = width / 2
    if abs(x2 - x1) < 0.2 and abs(y2 - y1) < 0.2:
        y1, y2 = min(y1, y2) - 0.1, max(y1, y2) + 0.1  # a stub alone must meet the minimum area
    rect(METALS[level - 1], min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half, net)


def via(x, y, low, high, net=None):
    """Via stack from metal level low to high, with pads that meet enclosure and area rules."""
    for level in range(low, high):
        if level == 5:
            rect("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            rect("Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31, net)
            rect("TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82, net)
            continue
        rect(VIAS[level - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in range(low, min(high, 5) + 1):
        half = 0.19 if low < level < high else 0.145
        rect(METALS[level - 1], x - half, y - half, x + half, y + half, net)


def check_shorts():
    """Wiring of two nets that touches on one layer, found before LVS does."""
    clashes = []
    for layer, nets in drawn.items():
        names = sorted(nets)
        for index, first in enumerate(names):
            for second in names[index + 1:]:
                touching = nets[first].interacting(nets[second])
                for polygon in touching.each():
                    clashes.append("%s %s/%s at %s" % (layer, first, second, polygon.bbox().to_dtype(layout.dbu)))
    assert not clashes, "\n".join(clashes)


def label(level, net, x, y):
    index = layout.layer(LAYERS[METALS[level - 1]][0], 25)
    top.shapes(index).insert(pya.DText(net, pya.DTrans(snap(x), snap(y))))


def device(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))
    return cell


def boxes(cell, layer):
    index = layout.layer(*LAYERS[layer])
    found = []
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        found.append(shapes.shape().dbbox().transformed(shapes.dtrans()))
        shapes.next()
    return found


# ROWS
# A row is one or more diffusion islands side by side, each one PCell with its fingers in a line.
# Every diffusion stripe goes on Metal1 to a Metal2 track of its net above or below the row. A
# gate net alone on its side is joined by a poly strip; several gate nets on one side are
# contacted gate by gate, and that side then takes no diffusion. A dummy finger has its gate
# tied to the diffusion on both its sides, which must be one net. Local nets get no track, and
# None in a track list leaves that track empty. A twisted pair of nets exchanges sides halfway along
# the row, which balances their coupling to the gate strips and tracks beside them.

class Row:
    def __init__(self, kind, x, base, islands, top=(), bottom=(), tap=None, local=(), contact=None, twist=None):
        self.kind = kind
        self.twist = twist
        self.contact = contact
        self.top = list(top)
        self.bottom = list(bottom)
        self.tap = tap
        self.local = set(local)
        self.tracks = {}
        self.ys = {}
        self.pieces = {}
        self.gates = []
        self.stripes = []
        self.dummies = []
        self.height = height = max(island[0] for island in islands)
        self.y = y = base + self.reach("bottom")

        left = x
        for width, length, gates, diffusions in islands:
            assert len(diffusions) == len(gates) + 1
            cell = device(kind, left, y, w="%gu" % snap(width * len(gates)), l="%gu" % length, ng=len(gates))
            polys = sorted({(round(b.left, 3), round(b.right, 3)) for b in boxes(cell, "GatPoly")})
            metals = sorted({round(b.center().x, 3) for b in boxes(cell, "Metal1")})
            assert len(polys) == len(gates) and len(metals) == len(diffusions), (polys, metals)
            for (x1, x2), net in zip(polys, gates):
                self.gates.append((left + x1, left + x2, net, width, length))
            for xc, net in zip(metals, diffusions):
                self.stripes.append((left + xc, net, width))
            for index, net in enumerate(gates):
                if net == "d":
                    assert diffusions[index] == diffusions[index + 1], "dummy between two nets"
                    self.dummies.append((left + sum(polys[index]) / 2, max(length / 2, 0.15),
                                         left + metals[index], left + metals[index + 1], width, diffusions[index]))
            right = left + max(b.right for b in boxes(cell, "Activ"))
            left = right + GAP
        self.x1 = x
        self.x2 = right

        self.pin_left = self.x1 - 1.0
        self.pin_right = self.x2 + 1.0
        if twist:
            self.draw_twist(*twist)
        for side in ("top", "bottom"):
            for index, net in enumerate(self.side(side)):
                if net is None or net in (twist or ()):
                    continue
                track = self.track_y(side, index)
                self.tracks.setdefault(net, track)
                self.ys.setdefault(net, []).append(track)
                self.pieces.setdefault(net, []).append((self.pin_left, self.pin_right, track))
                wire(2, self.pin_left - 0.3, track, self.pin_right + 0.3, track, net)
        for dummy in self.dummies:
            self.dummy(*dummy)
        self.draw_gates()
        self.draw_stripes()
        if tap:
            self.draw_tap(*tap)
        if kind == "pmos":
            bottom_edge = self.edge("bottom") - 0.4
            top_edge = self.edge("top") + 0.4
            rect("NWell", self.pin_left - 0.9, bottom_edge, self.pin_right + 0.9, top_edge)
            rect("pSD", self.x1 - 0.18, y - 0.3, self.x2 + 0.18, y + height + 0.3)

    def side(self, side):
        return self.top if side == "top" else self.bottom

    def draw_twist(self, upper, lower):
        """Tracks of upper (top) and lower (bottom) change sides at the stripe of upper nearest the
        middle. upper crosses on a Metal3 column there; lower crosses on Metal4 one stripe pair on,
        and steps back along the bottom track to its last stripe before the split."""
        middle = (self.x1 + self.x2) / 2
        self.split = min((xc for xc, net, _ in self.stripes if net == upper), key=lambda xc: abs(xc - middle))
        before = max(xc for xc, net, _ in self.stripes if net == lower and xc < self.split)
        after = min(xc for xc, net, _ in self.stripes if net == lower and xc > self.split)
        cross = snap(self.split + 0.6)
        assert self.split - before >= 0.55 and after >= cross, "twist: stripes too close"
        high = self.track_y("top", self.top.index(upper))
        low = self.track_y("bottom", self.bottom.index(lower))
        for net, y in ((upper, high), (lower, low)):
            self.tracks[net] = y
            self.ys[net] = [high, low]
        self.pieces[upper] = [(self.pin_left, self.split, high), (self.split, self.pin_right, low)]
        self.pieces[lower] = [(self.pin_left, before, low), (cross, self.pin_right, high)]
        for net, pieces in self.pieces.items():
            for x1, x2, y in pieces:
                wire(2, x1 - (0.3 if x1 == self.pin_left else 0), y, x2 + (0.3 if x2 == self.pin_right else 0), y, net)

        wire(3, self.split, high, self.split, low, upper)
        via(self.split, high, 2, 3, upper)
        via(self.split, low, 2, 3, upper)
        wire(4, cross, high, cross, low, lower)
        wire(4, before, low, cross, low, lower)
        via(cross, high, 2, 4, lower)
        via(before, low, 2, 4, lower)

    def track_side(self, net, xc):
        """Side of a stripe's track, after the twist for stripes past the split."""
        if self.twist and net in self.twist and xc > self.split:
            net = self.twist[1] if net == self.twist[0] else self.twist[0]
        return [side for side in ("top", "bottom") if net in self.side(side)], net

    def track_y(self, side, index):
        if side == "top":
            return self.y + self.height + 1.35 + PITCH * index
        return self.y - 1.35 - PITCH * index

    def reach(self, side):
        """How far the tracks and tap of one side reach out from the diffusion."""
        count = len(self.side(side))
        if self.tap and self.tap[0] == side:
            count += 2
        return 1.2 + PITCH * count

    def edge(self, side):
        if side == "top":
            return self.y + self.height + self.reach("top")
        return self.y - self.reach("bottom")

    def dummy(self, xc, half, stripe_left, stripe_right, width, net):
        y = self.y + width
        rect("GatPoly", xc - half, y + 0.08, xc + half, y + 0.38)
        rect("Cont", xc - 0.08, y + 0.15, xc + 0.08, y + 0.31)
        rect("Metal1", stripe_left - 0.08, y - 0.2, stripe_right + 0.08, y + 0.38, net)

    def draw_gates(self):
        nets = {net for _, _, net, _, _ in self.gates if net != "d"}
        sides = {}
        self.contact_sides = set()
        for net in nets:
            side = self.contact or ("top" if net in self.top else "bottom")
            assert net in self.side(side), "gate net without a track: " + net
            sides.setdefault(side, []).append(net)
        for side, names in sides.items():
            if len(names) == 1 and not self.contact:
                self.strip(side, names[0])
            else:
                self.contact_sides.add(side)
                self.contacts(side, names)

    def strip(self, side, net):
        track = self.track_y(side, self.side(side).index(net))
        strip = self.y + self.height + 0.75 if side == "top" else self.y - 0.75
        rect("GatPoly", self.pin_left - 0.15, strip - 0.15, self.pin_right + 0.15, strip + 0.15)
        for x1, x2, gate_net, width, _ in self.gates:
            if gate_net == net:
                rect("GatPoly", x1, self.y + width if side == "top" else self.y, x2, strip)
        for pin in (self.pin_left, self.pin_right):
            rect("Cont", pin - 0.08, strip - 0.08, pin + 0.08, strip + 0.08)
            wire(1, pin, strip, pin, track, net, 0.26)
            via(pin, track, 1, 2, net)

    def contacts(self, side, names):
        assert not (side == "top" and self.dummies), "dummies and gate contacts on one side"
        for x1, x2, net, width, length in self.gates:
            if net not in names:
                continue
            track = self.track_y(side, self.side(side).index(net))
            xc, half = (x1 + x2) / 2, max(length / 2, 0.15)
            pad = self.y + width + 0.35 if side == "top" else self.y - 0.35
            rect("GatPoly", x1, self.y + width if side == "top" else self.y, x2, pad)
            rect("GatPoly", xc - half, pad - 0.15, xc + half, pad + 0.15)
            rect("Cont", xc - 0.08, pad - 0.08, xc + 0.08, pad + 0.08)
            wire(1, xc, pad, xc, track, net, 0.26)
            via(xc, track, 1, 2, net)

    def draw_stripes(self):
        for xc, net, width in self.stripes:
            ends = []
            sides, alias = self.track_side(net, xc)
            for side in sides:
                if side not in self.contact_sides:
                    ends.append(self.track_y(side, self.side(side).index(alias)))
            if self.tap and net == self.tap[1]:
                ends.append(self.tap_y)
            assert ends or net in self.local, "diffusion net without a track: " + net
            for end in ends:
                base = self.y + width - 0.1 if end > self.y else self.y + 0.1
                rect("Metal1", xc - 0.08, base, xc + 0.08, end, net)
                if not (self.tap and net == self.tap[1] and end == self.tap_y):
                    via(xc, end, 1, 2, net)

    @property
    def tap_y(self):
        side = self.tap[0]
        index = len(self.side(side)) + 0.5
        return self.track_y(side, index)

    def draw_tap(self, side, net):
        y = self.tap_y
        length = snap(self.pin_right - self.pin_left + 0.6)
        name = "ntap1" if self.kind == "pmos" else "ptap1"
        device(name, self.pin_left - 0.3, y - 0.5, w="%gu" % length, l="1u")
        rect("Metal2", self.pin_left - 0.3, y - 0.4, self.pin_left - 0.3 + length, y + 0.4, net)
        rect("Metal1", self.pin_left - 0.3, y - 0.4, self.pin_left - 0.3 + length, y + 0.4, net)
        count = int((length - 0.6) / 1.0)
        for index in range(count + 1):
            xv = self.pin_left + index * 1.0
            rect("Via1", xv - 0.095, y - 0.095, xv + 0.095, y + 0.095)
        self.tracks[net] = y
        self.ys.setdefault(net, []).append(y)
        self.pieces.setdefault(net, []).append((self.pin_left, self.pin_right, y))


# ROUTING

def riser(x, net, rows, level=3):
    """Vertical wire on one metal level joining the net's Metal2 tracks of the rows that reach x."""
    ys = [row.tracks[net] for row in rows if row.pin_left - 0.3 < x < row.pin_right + 0.3]
    wire(level, x, min(ys), x, max(ys), net)
    for y in ys:
        via(x, y, 2, level, net)


def spread(row, count, offset=0.0):
    """count x positions spread evenly along a row, kept on the routing pitch."""
    step = (row.x2 - row.x1) / count
    return [snap(round((row.x1 + step * (index + 0.5) + offset) / PITCH) * PITCH) for index in range(count)]


def free(layer, box, net, clearance=0.22):
    """No wiring of another net on the layer within clearance of box, and no column of the same net
    beside it, whose vias would crowd this one's."""
    probe = box.enlarged(clearance, clearance)
    region = pya.Region(probe.to_itype(layout.dbu))
    own = drawn.get(layer, {}).get(net)
    if own is not None and box.width() < 0.4:
        for polygon in own.interacting(region).each():
            other = polygon.bbox().to_dtype(layout.dbu)
            if other.width() < 0.4 and 0.01 < abs(other.center().x - box.center().x) < 0.59:
                return False
    for other, shapes in drawn.get(layer, {}).items():
        if other != net and shapes.bbox().to_dtype(layout.dbu).overlaps(probe) and not shapes.interacting(region).is_empty():
            return False
    return True


def column(x, y1, y2):
    return pya.DBox(x - 0.15, min(y1, y2) - 0.15, x + 0.15, max(y1, y2) + 0.15)


def candidates(x1, x2):
    """Metal3 column positions on a 0.3 um grid inside x1..x2, middle first."""
    first, last = int(math.ceil(x1 / 0.3 - 1e-6)), int(math.floor(x2 / 0.3 + 1e-6))
    middle = (first + last) / 2
    return [snap(index * 0.3) for index in sorted(range(first, last + 1), key=lambda index: abs(index - middle))]


def pins(row, net):
    """Points of a net's Metal2 tracks in a row, as (x1, x2, y, level)."""
    return [(x1, x2, y, 2) for x1, x2, y in row.pieces[net]]


def window(points, x1, x2):
    """Points narrowed to the span x1..x2, which steers their column there."""
    return [(max(left, x1), min(right, x2), y, level) for left, right, y, level in points]


def link(net, points):
    """Joins points of one net by one Metal3 column, or by Metal3 columns to one Metal4 line.
    Points that share a span share a column."""
    groups = {}
    for x1, x2, y, level in points:
        groups.setdefault((x1, x2), []).append((y, level))
    ys = [y for _, _, y, _ in points]
    for x in candidates(max(p[0] for p in points), min(p[1] for p in points)):
        if free("Metal3", column(x, min(ys), max(ys)), net):
            wire(3, x, min(ys), x, max(ys), net)
            for _, _, y, level in points:
                via(x, y, level, 3, net)
            return
    middle = sum(ys) / len(ys)
    failed = None
    for step in range(600):
        line = snap(round(middle / 0.3) * 0.3 + 0.3 * ((step + 1) // 2) * (1 if step % 2 else -1))
        xs = []
        for (x1, x2), ends in groups.items():
            span = [y for y, _ in ends] + [line]
            for x in candidates(x1, x2):
                if all(abs(x - taken) >= 0.6 for taken in xs) and free("Metal3", column(x, min(span), max(span)), net):
                    xs.append(x)
                    break
            else:
                break
        if len(xs) < len(groups):
            failed = list(groups)[len(xs)]
            continue
        # Long lines are kept a few tracks apart, because side coupling between them dominates their load.
        if not free("Metal4", pya.DBox(min(xs) - 0.15, line - 0.15, max(xs) + 0.15, line + 0.15), net, 1.5):
            continue
        wire(4, min(xs), line, max(xs), line, net)
        for x, ends in zip(xs, groups.values()):
            span = [y for y, _ in ends] + [line]
            wire(3, x, min(span), x, max(span), net)
            via(x, line, 3, 4, net)
            for y, level in ends:
                via(x, y, level, 3, net)
        return
    raise AssertionError("no route for %s, last blocked at %s of %s" % (net, failed, list(groups)))


# PASSIVES

def resistor(x, y, length, bottom_net, top_net, columns):
    """Vertical rppd from y; each head goes up a Metal3 column beside the body."""
    device("rppd", x, y, w="0.5u", l="%gu" % length, b="0", ps="0.18u")
    heads = [(x + 0.25, y - 0.28, bottom_net, x - 0.35), (x + 0.25, y + length + 0.28, top_net, x + 0.85)]
    for head_x, head_y, net, column in heads:
        via(head_x, head_y, 1, 3, net)
        wire(3, head_x, head_y, column, head_y, net)
        columns.append((column, head_y, net))


def capacitor(x, y, size):
    """MIM of one side size with its lower left MIM corner at (x, y)."""
    device("cmim", x, y, w="%gu" % size, l="%gu" % size)


def bottom_plate(x, y, net):
    """Tab below a MIM's Metal5 plate, stepped down to Metal3 at (x, y)."""
    rect("Metal5", x - 0.5, y - 0.5, x + 0.5, y + 2.0, net)
    via(x, y, 3, 5, net)


def run(x1, y1, x2, y2, net):
    """Metal3 up or down from (x1, y1), then Metal4 across to (x2, y2)."""
    wire(3, x1, y1, x1, y2, net)
    via(x1, y2, 3, 4, net)
    wire(4, x1, y2, x2, y2, net)




# TRIPLER_CORE

def pairs(pattern, net_a, net_b, common, drain_a, drain_b):
    """Two devices with a common source, two fingers a drain, pairs of fingers in pattern."""
    gates, diffusions = [], [common]
    for letter in pattern:
        gates += [net_a if letter == "A" else net_b] * 2
        diffusions += [drain_a if letter == "A" else drain_b, common]
    return gates, diffusions


def common_centroid(pattern, net_a, net_b, common, drain_a, drain_b):
    """As pairs, with a dummy at each end."""
    gates, diffusions = pairs(pattern, net_a, net_b, common, drain_a, drain_b)
    return ["d"] + gates + ["d"], [common] + diffusions + [common]


def doubler_islands():
    """Doubler pair ABBA on each side of the tuner mirror, itself ABBA in the middle."""
    width, length, fingers = MOS["doubler"]
    assert fingers % 8 == 0, "doubler: two ABBA halves of finger pairs need a multiple of 8"
    assert MOS["tune_mirror"] == (width, length, 2)
    half = "ABBA" * (fingers // 8)
    left, left_diffusions = pairs(half, "dbl_gate_p", "dbl_gate_n", "VSS", "dbl_drain", "dbl_drain")
    right, right_diffusions = pairs(half, "dbl_gate_p", "dbl_gate_n", "VSS", "dbl_drain", "dbl_drain")
    gates = ["d"] + left + ["dbl_gate_p", "dbl_gate_n", "dbl_gate_n", "dbl_gate_p"] + right + ["d"]
    diffusions = ["VSS"] + left_diffusions + ["rep", "VSS", "rep"] + right_diffusions + ["VSS"]
    return [(width, length, gates, diffusions)]


def bias_islands_core():
    width, length, fingers = MOS["doubler_ref"]
    assert fingers == 4
    reference = (width, length, ["d"] + ["IB_SW"] * 4 + ["d"],
                 ["IB_SW", "IB_SW", "VSS", "IB_SW", "VSS", "IB_SW", "IB_SW"])
    width, length, _ = MOS["switch_bias"]
    copy = (width, length, ["d", "IB_SW", "d"], ["VSS", "VSS", "sw_bias", "sw_bias"])
    return [reference, copy]


def replica_islands():
    """Tuner reference diode, its output and the cascode bias output on one gate, sources on VDD."""
    width, length, fingers = MOS["tune_diode"]
    assert fingers == 3 and MOS["tune_out"] == (width, length, 8) and MOS["casc_out"] == (width, length, 4)
    gates = ["d"] + ["rep"] * 15 + ["d"]
    diffusions = ["rep", "rep", "VDD", "rep", "VDD"] + ["ib_tune", "VDD"] * 4 + ["ib_casc", "VDD"] * 2 + ["VDD"]
    return [(width, length, gates, diffusions)]


def draw_core(x, base):
    rows = {}
    rows["replica"] = Row("pmos", x, base, replica_islands(), top=["rep"], bottom=["ib_tune", "ib_casc"],
                          tap=("top", "VDD"))
    rows["bias"] = Row("nmos", x, rows["replica"].edge("top") + 2.0, bias_islands_core(),
                       top=["IB_SW", "sw_bias"], tap=("bottom", "VSS"))
    rows["doubler"] = Row("nmos", x, rows["bias"].edge("top") + 0.4, doubler_islands(), top=["dbl_drain", None, "rep"],
                          bottom=["dbl_gate_p", "dbl_gate_n"], tap=("top", "VSS"), contact="bottom")

    width, length, fingers = MOS["switch"]
    assert fingers % 4 == 0, "switch: ABBA of finger pairs needs a multiple of 4"
    gates, diffusions = pairs("ABBA" * (fingers // 4), "sw_gate_p", "sw_gate_n", "dbl_drain", "x_p", "x_n")
    # Dummies stand apart on VSS, so the doubler drain carries no diffusion beyond its own.
    dummy = (width, length, ["d"], ["VSS", "VSS"])
    rows["switch"] = Row("nmos", x, rows["doubler"].edge("top") + 0.4, [dummy, (width, length, gates, diffusions), dummy],
                         top=["x_p", None, "x_n", None, "sw_gate_p"], bottom=["dbl_drain", None, "sw_gate_n"],
                         tap=("bottom", "VSS"))

    doubler, switch = rows["doubler"], rows["switch"]
    for anchor in spread(doubler, 2):
        riser(anchor, "dbl_drain", [doubler, switch])
    link("VSS", pins(rows["bias"], "VSS") + pins(doubler, "VSS") + pins(switch, "VSS"))
    link("rep", pins(doubler, "rep") + pins(rows["replica"], "rep"))
    label(2, "VSS", switch.pin_left, switch.tracks["VSS"])
    label(2, "IB_SW", rows["bias"].pin_left, rows["bias"].tracks["IB_SW"])
    return rows


# PASSIVE BANKS

def draw_resistors(x, y):
    """Gate and sense resistors side by side, heads as Metal3 points."""
    bank = [("doubler_gate", "IB_SW", "dbl_gate_p"), ("doubler_gate", "IB_SW", "dbl_gate_n"),
            ("switch_sense", "sw_bias", "x_p"), ("switch_sense", "sw_bias", "x_n"),
            ("switch_gate", "sw_bias", "sw_gate_p"), ("switch_gate", "sw_bias", "sw_gate_n"),
            ("second_gate", "sw_bias", "gate2_p"), ("second_gate", "sw_bias", "gate2_n")]
    columns = []
    for index, (name, bottom_net, top_net) in enumerate(bank):
        resistor(x + 2.4 * index, y, RPPD[name], bottom_net, top_net, columns)
    points = {}
    for column_x, head_y, net in columns:
        points.setdefault(net, []).append((column_x, column_x, head_y, 3))
    return points


def draw_capacitors(x, y, bank):
    """MIMs in a line, bottom-plate tabs below, top plates of one LO input joined on TopMetal1."""
    points = {}
    centres = {}
    left = x
    for name, top_net, bottom_net in bank:
        size = CMIM[name]
        capacitor(left, y, size)
        tab = snap(round((left + size / 2) / 0.3) * 0.3)
        bottom_plate(tab, y - 1.6, bottom_net)
        points.setdefault(bottom_net, []).append((tab, tab, y - 1.6, 3))
        centre = (snap(left + size / 2), snap(y + size / 2))
        if top_net in centres:
            previous = centres[top_net]
            rect("TopMetal1", previous[0], previous[1] - 1.0, centre[0], previous[1] + 1.0, top_net)
        else:
            centres[top_net] = centre
            rect("TopMetal1", centre[0] - 1.0, centre[1] - 1.0, centre[0] + 1.0, centre[1] + 1.0, top_net)
            label(6, top_net, *centre)
        left += size + 3.0
    return points


# CUR_BUF

def fold_islands(first):
    """Fold sources: pairs of fingers alternating between the two drains, starting from first."""
    width, length, fingers = MOS["fold"]
    pattern = "".join(first if index % 2 == 0 else "BA"[first == "B"] for index in range(fingers // 2))
    gates, diffusions = common_centroid(pattern, "IB_FOLD", "IB_FOLD", "VDD", "x_p", "x_n")
    return [(width, length, gates, diffusions)]


def common_gate_islands(first):
    """Common-gate pair: one island of two fingers a drain, islands alternating from first."""
    width, length, fingers = MOS["common_gate"]
    dummy = (width, length, ["d", "d"], ["VDD"] * 3)
    islands = [dummy]
    for index in range(fingers // 2):
        side = first if index % 2 == 0 else "BA"[first == "B"]
        source, drain = ("x_p", "S_P") if side == "A" else ("x_n", "S_N")
        islands.append((width, length, ["IB_CAS", "IB_CAS"], [source, drain, source]))
    return islands + [dummy]


def bias_islands():
    islands = []
    width, length, fingers = MOS["fold_ref"]
    diffusions = ["VDD"] + ["VDD", "fold_ref"] * (fingers // 2) + ["VDD", "VDD"]
    islands.append((width, length, ["d"] + ["IB_FOLD"] * fingers + ["d"], diffusions))
    width, length, fingers = MOS["fold_cascode"]
    islands.append((width, length, ["IB_CAS"] * fingers, ["fold_ref", "IB_FOLD"] * (fingers // 2) + ["fold_ref"]))
    width, length, _ = MOS["cascode_triode"]
    islands.append((width, length, ["IB_CAS"], ["VDD", "cas_mid"]))
    width, length, _ = MOS["cascode_ref"]
    islands.append((width, length, ["IB_CAS"], ["cas_mid", "IB_CAS"]))
    return islands


def draw_buffer(x, base, below):
    rows = {}
    rows["cg_low"] = Row("pmos", x, base, common_gate_islands("A"),
                         top=["x_n", None, "IB_CAS", "S_P", None, "S_N"], bottom=["x_p"], tap=("top", "VDD"))
    rows["cg_high"] = Row("pmos", x, rows["cg_low"].edge("top") + 0.4, common_gate_islands("B"),
                          top=["x_p", None, "IB_CAS", "S_P", None, "S_N"], bottom=["x_n"], tap=("top", "VDD"))
    rows["fold_low"] = Row("pmos", x, rows["cg_high"].edge("top") + 0.4, fold_islands("A"),
                           top=["x_n", None, "IB_FOLD"], bottom=["x_p"], tap=("top", "VDD"))
    rows["fold_high"] = Row("pmos", x, rows["fold_low"].edge("top") + 0.4, fold_islands("B"),
                            top=["x_p", None, "IB_FOLD"], bottom=["x_n"], tap=("top", "VDD"))
    rows["bias"] = Row("pmos", x, rows["fold_high"].edge("top") + 0.4, bias_islands(),
                       top=["IB_FOLD", "fold_ref"], bottom=["IB_CAS", "cas_mid"], tap=("top", "VDD"))
    left = min(row.pin_left for row in rows.values()) - 2.0
    right = max(row.pin_right for row in rows.values()) + 2.0
    rect("NWell", left, base - 0.4, right, rows["bias"].edge("top") + 1.6)

    cg = [rows["cg_low"], rows["cg_high"]]
    fold = [rows["fold_low"], rows["fold_high"]]
    bias = rows["bias"]
    riser(x + 1.2, "IB_FOLD", fold + [bias])
    riser(x + 2.4, "IB_CAS", cg + [bias])
    riser(x + 3.6, "VDD", rows.values())
    label(3, "IB_FOLD", x + 1.2, bias.tracks["IB_FOLD"])
    label(3, "IB_CAS", x + 2.4, bias.tracks["IB_CAS"])

    anchors = spread(cg[0], 2)
    for anchor in anchors:
        riser(anchor - 1.2, "S_P", cg)
        riser(anchor, "x_p", cg + fold + below)
        riser(anchor + 4.2, "VDD", rows.values())
        riser(anchor + 1.8, "x_n", cg + fold + below)
        riser(anchor + 3.0, "S_N", cg)
    label(3, "VDD", x + 3.6, bias.tracks["VDD"])
    label(3, "S_P", anchors[0] - 1.2, cg[0].tracks["S_P"])
    label(3, "S_N", anchors[0] + 3.0, cg[0].tracks["S_N"])
    return rows


# VEC_TUNER

def binary_order(count):
    """Leg bit of each of count slots along a line, common-centroid for every leg."""
    top = count.bit_length() - 1
    return [top - ((slot & -slot).bit_length() - 1) for slot in range(1, count + 1)]


def leg_nets(axis, bit):
    names = ("mag_b", "sel_s", "sel_x", "tail", "sink", "foot", "cas_s", "cas_x", "src_s", "src_x", "mid_s", "mid_x")
    nets = {name: "%s%d_%s" % (axis, bit, name) for name in names}
    nets["mag"] = "C_%s%d" % (axis, bit)
    nets["sign"], nets["sign_b"] = axis + "_sign", axis + "_sign_b"
    return nets


def logic_cell(nets, x, base):
    """One leg's inverter and NORs, NMOS row below PMOS row, gates contacted facing each other."""
    n_width, n_length, _ = MOS["logic_n"]
    p_width, p_length, _ = MOS["logic_p"]
    nor_width, nor_length, _ = MOS["nor_p"]
    mag, mag_b, sel_s, sel_x = nets["mag"], nets["mag_b"], nets["sel_s"], nets["sel_x"]
    sign, sign_b = nets["sign"], nets["sign_b"]
    nmos = [(n_width, n_length, [mag, mag_b, sign, sign_b, mag_b], [mag_b, "VSS", sel_s, "VSS", sel_x, "VSS"])]
    pmos = [(p_width, p_length, [mag], [mag_b, "VDD"]),
            (nor_width, nor_length, [sign, mag_b, mag_b, sign_b], [sel_s, nets["mid_s"], "VDD", nets["mid_x"], sel_x])]
    gates = [mag, mag_b, sign, sign_b]
    outputs = [mag_b, sel_s, sel_x]
    lower = Row("nmos", x, base, nmos, top=gates, bottom=outputs, tap=("bottom", "VSS"), contact="top")
    upper = Row("pmos", x, lower.edge("top") + 2.0, pmos, top=outputs, bottom=gates, tap=("top", "VDD"),
                local=(nets["mid_s"], nets["mid_x"]), contact="bottom")
    for net in (mag, mag_b):
        link(net, pins(lower, net) + pins(upper, net))
    label(2, mag, lower.pin_left, lower.tracks[mag])
    return lower, upper


def sign_cell(axis, x, base):
    n_width, n_length, _ = MOS["logic_n"]
    p_width, p_length, _ = MOS["logic_p"]
    code, sign, sign_b = "C_%s6" % axis, axis + "_sign", axis + "_sign_b"
    lower = Row("nmos", x, base, [(n_width, n_length, [code, sign_b], [sign_b, "VSS", sign])],
                top=[code, sign_b], bottom=[sign_b, sign], tap=("bottom", "VSS"), contact="top")
    upper = Row("pmos", x, lower.edge("top") + 2.0, [(p_width, p_length, [code, sign_b], [sign_b, "VDD", sign])],
                top=[sign_b, sign], bottom=[code, sign_b], tap=("top", "VDD"), contact="bottom")
    link(code, pins(lower, code) + pins(upper, code))
    label(2, code, lower.pin_left, lower.tracks[code])
    return lower, upper


def switch_islands(nets, units):
    """Cascodes and steering switches of one leg stacked in one island, each side's cascode on a
    tail shared with the other side's, two units a group."""
    width, length, _ = MOS["leg_switch"]
    assert MOS["leg_cascode"][:2] == (width, length), "leg: cascode and switch share an island"
    tail, cas_s, cas_x, src_s, src_x = (nets[name] for name in ("tail", "cas_s", "cas_x", "src_s", "src_x"))
    sel_s, sel_x = nets["sel_s"], nets["sel_x"]
    if units == 1:
        return [(width, length, [sel_s, "ib_casc", "ib_casc", sel_x], [src_s, cas_s, tail, cas_x, src_x])]
    group = ["ib_casc", sel_s, sel_s, "ib_casc", "ib_casc", sel_x, sel_x, "ib_casc"]
    diffusions = [cas_s, src_s, cas_s, tail, cas_x, src_x, cas_x, tail]
    return [(width, length, group * (units // 2), [tail] + diffusions * (units // 2))]


def switch_row(nets, units, x, base):
    """One leg's stacked row, gates contacted above, diffusions on tracks below. The cascode
    drains of a single unit are local."""
    bottom = [nets["tail"], nets["src_s"], nets["src_x"]]
    local = ()
    if units == 1:
        bottom += [None, None]
        local = (nets["cas_s"], nets["cas_x"])
    else:
        bottom += [nets["cas_s"], nets["cas_x"]]
    return Row("nmos", x, base, switch_islands(nets, units), top=[nets["sel_s"], nets["sel_x"], "ib_casc"],
               bottom=bottom, tap=("bottom", "VSS"), local=local, contact="top")


def alternate(first, second, fingers):
    """Diffusions of an island whose fingers all join first to second, first at both ends."""
    return [(first, second)[index % 2] for index in range(fingers + 1)]


def tail_islands(axis):
    """Leg tails in slots of two fingers on a shared drain, in binary order, a slot to an island
    because each leg's sources go to its own foot switch. Dummies end the line on the sources of
    the slots beside them. Leg 0 has one finger, so it sits at the end beside the reference (main
    axis), which shares its sources with the cascode bias tail."""
    width, length, _ = MOS["leg_tail"]
    slots = binary_order(31)
    islands = []
    for index, bit in enumerate(slots):
        sink, foot = "%s%d_sink" % (axis, bit + 1), "%s%d_foot" % (axis, bit + 1)
        gates, diffusions = ["ib_tune", "ib_tune"], [foot, sink, foot]
        if index == 0:
            gates, diffusions = ["d"] + gates, [foot] + diffusions
        if index == len(slots) - 1:
            gates, diffusions = gates + ["d"], diffusions + [foot]
        islands.append((width, length, gates, diffusions))
    sink, foot = "%s0_sink" % axis, "%s0_foot" % axis
    islands.append((width, length, ["d", "ib_tune", "d"], [sink, sink, foot, foot]))
    if axis == "M":
        assert MOS["tune_ref"] == (width, length, 12) and MOS["casc_tail"] == (width, length, 8)
        islands.append((width, length, ["d"] + ["ib_tune"] * 20 + ["d"],
                        ["ref_foot"] * 2 + ["ref_sink", "ref_foot"] * 6 + ["vb_sink", "ref_foot"] * 4 + ["ref_foot"]))
    return islands


def tail_tracks(axis):
    """Tracks above the tails, largest legs nearest. Each leg's drain lies beside its own source or
    a VSS shield, never beside another leg's drain, which rides at 2fo while that leg is selected.
    The reference nets lie outside a shield of their own, because they wander by a few mV while the
    reference settles, which the main axis' unselected leg 0 passed as 1.1 to 1.3% of a tail's current."""
    tracks = []
    for first, second in ((5, 4), (3, 2), (1, 0)):
        if tracks:
            tracks.append("VSS")
        tracks += ["%s%d_sink" % (axis, first), "%s%d_foot" % (axis, first),
                   "%s%d_foot" % (axis, second), "%s%d_sink" % (axis, second)]
    return tracks + (["VSS", "ref_sink", "vb_sink", "ref_foot"] if axis == "M" else [None] * 4)


def float_rows(nets, units, x, base):
    """One leg's foot switches in a row under its drain switches, both gated by the magnitude bit
    on strips that face each other. The floating drain and source face the tails below, and the
    tail faces the cascodes above."""
    width, length, _ = MOS["leg_float"]
    mag, sink, foot, tail = nets["mag"], nets["sink"], nets["foot"], nets["tail"]
    lower = Row("nmos", x, base, [(width, length, [mag] * units, alternate("VSS", foot, units))],
                top=[mag], bottom=[foot], tap=("bottom", "VSS"))
    upper = Row("nmos", x, lower.edge("top") + 0.4, [(width, length, [mag] * units, alternate(tail, sink, units))],
                top=[tail], bottom=[sink, mag])
    link(mag, pins(lower, mag) + pins(upper, mag))
    return lower, upper


def reference_rows(x, base):
    """Always-on copies of a leg's switches for the reference and the cascode bias tail, as a leg's
    float rows, with the reference cascode and the bias diode beside the drain switches."""
    width, length, fingers = MOS["tune_foot_switch"]
    lower = Row("nmos", x, base, [(width, length, ["VDD"] * fingers, alternate("VSS", "ref_foot", fingers))],
                top=["VDD"], bottom=["ref_foot"], tap=("bottom", "VSS"))
    islands = []
    width, length, fingers = MOS["tune_cascode"]
    assert fingers == 12
    islands.append((width, length, ["d"] + ["ib_casc"] * 12 + ["d"],
                    ["ref_b"] + ["ref_b", "ib_tune"] * 6 + ["ref_b", "ref_b"]))
    width, length, fingers = MOS["tune_sink_switch"]
    islands.append((width, length, ["VDD"] * fingers, alternate("ref_b", "ref_sink", fingers)))
    width, length, fingers = MOS["casc_switch"]
    islands.append((width, length, ["VDD"] * fingers, alternate("vb_mid", "vb_sink", fingers)))
    width, length, fingers = MOS["casc_diode"]
    islands.append((width, length, ["ib_casc"] * fingers, alternate("vb_mid", "ib_casc", fingers)))
    upper = Row("nmos", x, lower.edge("top") + 0.4, islands, top=["ref_b", "vb_mid", "ib_tune", "ib_casc"],
                bottom=["ref_sink", "vb_sink", "VDD"])
    link("VDD", pins(lower, "VDD") + pins(upper, "VDD"))
    return lower, upper


def span(kind, islands):
    """Length of a row of islands from its first diffusion to its last, before it is drawn."""
    ends = []
    for width, length, gates, _ in islands:
        cell = layout.create_cell(kind, "SG13_dev", {"w": "%gu" % snap(width * len(gates)), "l": "%gu" % length,
                                                     "ng": str(len(gates))})
        ends.append(max(b.right for b in boxes(cell, "Activ")))
    return sum(ends) + GAP * (len(ends) - 1)


def pair_islands(gate_p, gate_n, axis, x_top):
    """LO pairs of every leg, one unit of four fingers a slot, in binary order, between dummy
    islands on VSS. The island ends on x_top, which the two axes take in turn, so both x nets
    carry the same diffusion."""
    width, length, _ = MOS["leg_pair"]
    outer, inner = (gate_p, gate_n) if x_top == "x_p" else (gate_n, gate_p)
    x_bottom = "x_n" if x_top == "x_p" else "x_p"
    gates, diffusions = [], [x_top]
    for bit in binary_order(63):
        gates += [outer, inner, outer, inner]
        diffusions += ["%s%d_src_s" % (axis, bit), x_bottom, "%s%d_src_x" % (axis, bit), x_top]
    dummy = (width, length, ["d"], ["VSS", "VSS"])
    return [dummy, (width, length, gates, diffusions), dummy]


def draw_axis(axis, x, base, gate_p, gate_n, x_top, floor=0.0):
    """One tuner axis: logic, tails, tail switches, cascodes and LO pairs from bottom to top. The
    cascodes start no lower than floor, so that both axes' pair rows line up."""
    rows = {}
    logic = {}
    lefts = {}
    left = x
    for bit in LEGS:
        if bit == SIDE_LEG:
            continue
        nets = leg_nets(axis, bit)
        logic[bit] = logic_cell(nets, left, base)
        lefts[bit] = left
        right = max(left + span("nmos", switch_islands(nets, 2 ** bit)) + 1.0, logic[bit][1].pin_right)
        if bit == SIDE_LEG - 1:
            logic[SIDE_LEG] = logic_cell(leg_nets(axis, SIDE_LEG), logic[bit][1].pin_right + 4.5, base)
            right = max(right, logic[SIDE_LEG][1].pin_right)
        left = right + 4.5
    rows["logic"] = [row for bit in LEGS for row in logic[bit]] + list(sign_cell(axis, left, base))
    for net in (axis + "_sign", axis + "_sign_b"):
        link(net, [point for row in rows["logic"] for point in pins(row, net) if net in row.ys])

    top_logic = max(row.edge("top") for row in rows["logic"])
    tails = Row("nmos", x, top_logic + 2.0, tail_islands(axis), top=tail_tracks(axis), bottom=["ib_tune"],
                tap=("bottom", "VSS"))

    # The tail switches sit right above the tails and within their length, so the floating nodes
    # only run up short columns, and the long runs to the cascodes carry the tail, which the switch
    # opens. The stacked cascodes make the six cascode rows longer than the pair row, so leg 4's
    # cascode row sits on this level, after its own tail switches.
    floats = {}
    left = x
    switches = {}
    for bit in [bit for bit in LEGS if bit != SIDE_LEG] + [SIDE_LEG]:
        floats[bit] = float_rows(leg_nets(axis, bit), 2 ** bit, left, tails.edge("top") + 0.4)
        left = floats[bit][1].pin_right + 3.5
    switches[SIDE_LEG] = switch_row(leg_nets(axis, SIDE_LEG), 2 ** SIDE_LEG, left, tails.edge("top") + 0.4)
    left = switches[SIDE_LEG].pin_right + 3.5
    rows["float"] = [row for bit in LEGS for row in floats[bit]]
    if axis == "M":
        rows["reference"] = reference_rows(left, tails.edge("top") + 0.4)
        rows["float"] += list(rows["reference"])

    cascodes = max(max(row.edge("top") for row in rows["float"] + list(switches.values())) + 0.4, floor)
    for bit in LEGS:
        if bit != SIDE_LEG:
            switches[bit] = switch_row(leg_nets(axis, bit), 2 ** bit, lefts[bit], cascodes)
    rows["switch"] = [switches[bit] for bit in LEGS]
    rows["cascodes"] = cascodes

    x_bottom = "x_n" if x_top == "x_p" else "x_p"
    pair = Row("nmos", x, max(row.edge("top") for row in rows["switch"]) + 0.4,
               pair_islands(gate_p, gate_n, axis, x_top),
               top=[x_top, None, gate_p, None] + ["%s%d_src_s" % (axis, bit) for bit in LEGS],
               bottom=[x_bottom, None, gate_n, None] + ["%s%d_src_x" % (axis, bit) for bit in LEGS],
               tap=("top", "VSS"), twist=(x_top, x_bottom))

    # LEG LINKS
    # The select lines rise from the logic past the tails first, while their columns are free.
    for bit, switch in zip(LEGS, rows["switch"]):
        nets = leg_nets(axis, bit)
        lower, upper = logic[bit]
        for name in ("sel_s", "sel_x"):
            net = nets[name]
            link(net, pins(lower, net) + pins(upper, net) + pins(switch, net))
    for bit, switch in zip(LEGS, rows["switch"]):
        nets = leg_nets(axis, bit)
        foot, drain = floats[bit]
        link(nets["mag"], pins(logic[bit][1], nets["mag"]) + pins(foot, nets["mag"]))
        link(nets["foot"], pins(tails, nets["foot"]) + pins(foot, nets["foot"]))
        link(nets["sink"], pins(tails, nets["sink"]) + pins(drain, nets["sink"]))
        link(nets["tail"], pins(drain, nets["tail"]) + pins(switch, nets["tail"]))
        for name in ("src_s", "src_x"):
            link(nets[name], pins(switch, nets[name]) + pins(pair, nets[name]))
    if axis == "M":
        foot, drain = rows["reference"]
        link("ref_foot", pins(tails, "ref_foot") + pins(foot, "ref_foot"))
        for net in ("ref_sink", "vb_sink", "ib_tune"):
            link(net, pins(tails, net) + pins(drain, net))
    rows.update(tails=tails, pair=pair)
    rows["levels"] = [rows["logic"], [tails] + rows["float"] + [switches[SIDE_LEG]],
                      [switches[bit] for bit in LEGS if bit != SIDE_LEG] + [pair]]
    rows["all"] = rows["logic"] + [tails] + rows["float"] + rows["switch"] + [pair]
    rows["right"] = max(row.pin_right for row in rows["all"])
    return rows


# TOP LEVEL

def every(rows, net):
    return [point for row in rows if net in row.ys for point in pins(row, net)]


tuner = {"M": draw_axis("M", 0.0, 0.0, "sw_gate_p", "sw_gate_n", "x_p")}
tuner["S"] = draw_axis("S", tuner["M"]["right"] + 6.0, 0.0, "gate2_p", "gate2_n", "x_n", tuner["M"]["cascodes"])

# AXIS BRIDGE
# The pair rows of the two axes line up and twist in opposite senses, so the x tracks that end the
# main axis join straight across the gap to those that begin the second.
for net in ("x_p", "x_n"):
    left, right = tuner["M"]["pair"].pieces[net][-1], tuner["S"]["pair"].pieces[net][0]
    assert abs(left[2] - right[2]) < 1e-6
    wire(2, left[1], left[2], right[0], right[2], net)

# Supplies are joined a level at a time, and the levels by the first row of each.
for axis in tuner.values():
    for level in axis["levels"]:
        link("VSS", every(level, "VSS"))
    link("VSS", [every(level, "VSS")[0] for level in axis["levels"]])
    link("VDD", every(axis["all"], "VDD"))
    link("ib_casc", every(axis["all"], "ib_casc"))

floor = max(axis["pair"].edge("top") for axis in tuner.values()) + 3.0
switch_caps = draw_capacitors(16.0, floor + 4.0, [("switch", "LOSW_P", "sw_gate_p"), ("switch", "LOSW_N", "sw_gate_n")])
core = draw_core(70.0, floor)
switch = core["switch"]
buffer = draw_buffer(60.0, switch.edge("top") + 1.5, [switch])

right = max(row.pin_right for row in list(core.values()) + list(buffer.values()))
bank = snap(math.ceil((right + 6.0) / 0.3) * 0.3 - 0.85)
resistors = draw_resistors(bank, floor + 4.0)
capacitors = draw_capacitors(bank + 2.4 * 8 + 6.0, floor + 4.0,
                             [("doubler", "LODB_P", "dbl_gate_p"), ("second", "LODB_P", "gate2_p"),
                              ("doubler", "LODB_N", "dbl_gate_n"), ("second", "LODB_N", "gate2_n")])

# JOINS BETWEEN BLOCKS
axes = list(tuner.values())
pair = {name: axis["pair"] for name, axis in tuner.items()}
def below(net, x1, x2):
    """The main axis x track under the span x1..x2 of the switch row."""
    under = [point for point in pins(pair["M"], net) if point[0] < x1 and point[1] > x2]
    return window(pins(switch, net) + under[:1], x1, x2)


joins = [
    ("x_p", below("x_p", switch.pin_left, switch.pin_left + 6.0)),
    ("x_n", below("x_n", switch.pin_right - 6.0, switch.pin_right)),
    ("x_p", pins(switch, "x_p") + resistors["x_p"]),
    ("x_n", pins(switch, "x_n") + resistors["x_n"]),
    ("sw_gate_p", pins(switch, "sw_gate_p") + pins(pair["M"], "sw_gate_p")),
    ("sw_gate_n", pins(switch, "sw_gate_n") + pins(pair["M"], "sw_gate_n")),
    ("sw_gate_p", pins(switch, "sw_gate_p") + switch_caps["sw_gate_p"]),
    ("sw_gate_n", pins(switch, "sw_gate_n") + switch_caps["sw_gate_n"]),
    ("sw_gate_p", pins(switch, "sw_gate_p") + resistors["sw_gate_p"]),
    ("sw_gate_n", pins(switch, "sw_gate_n") + resistors["sw_gate_n"]),
    ("gate2_p", pins(pair["S"], "gate2_p") + resistors["gate2_p"] + capacitors["gate2_p"]),
    ("gate2_n", pins(pair["S"], "gate2_n") + resistors["gate2_n"] + capacitors["gate2_n"]),
    ("dbl_gate_p", pins(core["doubler"], "dbl_gate_p") + resistors["dbl_gate_p"] + capacitors["dbl_gate_p"]),
    ("dbl_gate_n", pins(core["doubler"], "dbl_gate_n") + resistors["dbl_gate_n"] + capacitors["dbl_gate_n"]),
    ("IB_SW", pins(core["bias"], "IB_SW") + resistors["IB_SW"]),
    ("sw_bias", pins(core["bias"], "sw_bias") + resistors["sw_bias"]),
    ("ib_tune", [pins(axis["tails"], "ib_tune")[0] for axis in tuner.values()]),
    ("ib_tune", pins(core["replica"], "ib_tune") + pins(tuner["M"]["reference"][1], "ib_tune")),
    ("ib_casc", [pins(axis["switch"][0], "ib_casc")[0] for axis in tuner.values()]),
    ("ib_casc", pins(core["replica"], "ib_casc") + pins(tuner["M"]["reference"][1], "ib_casc")),
    ("VSS", [pins(axis["pair"], "VSS")[0] for axis in tuner.values()]),
    ("VSS", pins(switch, "VSS")[:1] + pins(pair["M"], "VSS")),
    ("VDD", [pins(axis["logic"][1], "VDD")[0] for axis in tuner.values()]),
    ("VDD", pins(core["replica"], "VDD") + pins(buffer["cg_low"], "VDD")[:1]),
    ("VDD", pins(core["replica"], "VDD") + pins(tuner["M"]["logic"][1], "VDD")),
]
for net, points in joins:
    link(net, points)

check_shorts()
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)

# PICTURE
view = pya.LayoutView()
view.load_layout(GDS, "sg13g2")
view.load_layer_props(pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
view.max_hier()
view.zoom_fit()
extent = top.dbbox()
view.save_image(PNG, 1200, round(1200 * extent.height() / extent.width()) + 60)
