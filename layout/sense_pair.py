# -----------------------------------------------------------------------------
# sense_pair.py      sense core layout from the kit's PCells
# -----------------------------------------------------------------------------

import pathlib

import pya

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "layout" / "sense_pair.gds"

# -----------------------------------------------------------------------------
# Layers and spacings (um)
# -----------------------------------------------------------------------------

POLY, CONT, PSD, NWELL = (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: 8, 2: 10, 3: 30, 4: 50}
VIA = {1: 19, 2: 29, 3: 49}

MARGIN      = 1.2     # outer edge to first device
GAP         = 0.3     # between devices of a row
TRACK       = 0.42    # channel track pitch
CUT         = 0.19    # via size
END         = 0.145   # wire end beyond a via centre
STUB_PITCH  = 0.41    # Metal2 stubs closer than this must not overlap
RISER_PITCH = 0.45    # Metal4 risers
TRACK_SPACE = 0.25    # Metal3 line ends on one track
SPINE       = 0.7     # VSS spine from the outer edge

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("sense_pair")


def snap(value):
    return round(value / 0.005) * 0.005


def shape(layer, x1, y1, x2, y2, side=0):
    if side:
        x1, x2 = -x2, -x1
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*layer)).insert(box)


def metal(level, x1, y1, x2, y2, side=0):
    shape((METAL[level], 0), x1, y1, x2, y2, side)


def via(level, x, y, side=0):
    half = CUT / 2
    shape((VIA[level], 0), x - half, y - half, x + half, y + half, side)


def label(level, text, x, y, port):
    purpose = 2 if port else 25
    if port:
        shape((METAL[level], 2), x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(layout.layer(METAL[level], purpose)).insert(pya.DText(text, snap(x), snap(y)))


def pcell(name, params, x, y, side=0, flip=False):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError("no SG13_dev PCells; set KLAYOUT_PATH to the kit's klayout folder")
    code = {(0, False): pya.DTrans.R0, (1, False): pya.DTrans.M90,
            (0, True): pya.DTrans.M0, (1, True): pya.DTrans.R180}[(side, flip)]
    trans = pya.DTrans(code, pya.DVector(-x if side else x, y))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def um(value):
    return f"{value:.3f}u"


# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
# name, kind, total width, length, diffusion nodes left to right, gates.
# '#' stands for the line number and None for an inner stack node. Rows are
# listed from the centre line outwards and drawn for line 0, left of it.

# ABABABA in finger pairs, with a dummy finger at each end
TRIODE_ORDER = "AABBAABBAABBAA"
TRIODE_GATES = ["vss"] + [{"A": "ml#", "B": "vref"}[f] for f in TRIODE_ORDER] + ["vss"]
TRIODE_NODES = ["vss", "vss"]
for pair in TRIODE_ORDER[::2]:
    TRIODE_NODES += [{"A": "sa#", "B": "sb#"}[pair], "vss"]
TRIODE_NODES += ["vss"]
TRIODE = ("xw", "nmos", 0.22 * (len(TRIODE_ORDER) + 2), 0.40, TRIODE_NODES, TRIODE_GATES)

# NMOS facing the VVDD well: precharge and completion gates, enables, latch
# quad ABBA, then the set and reset pull-downs, the output latch and its
# output gate. The precharge NAND keeps its sae gate on the inner side, away
# from the completion NAND, so that out and outb see sae alike. The output
# latch's two pull-downs on the match path have a diffusion of their own, so
# that the pull-downs beside them can be narrow.
ROW_N = [
    ("xpn", "nmos", 0.60, 0.13, ["pren#", None, "vss"], ["done#", "sae"]),
    ("xdn", "nmos", 0.60, 0.13, ["done#", None, "vss"], ["out#", "outb#"]),
    ("xena", "nmos", 1.50, 0.13, ["la#", "sa#"], ["sae"]),
    ("xenb", "nmos", 1.50, 0.13, ["lb#", "sb#"], ["sae"]),
    ("xna", "nmos", 0.90, 0.40, ["la#", "outb#"], ["out#"]),
    ("xnb", "nmos", 0.90, 0.40, ["out#", "lb#"], ["outb#"]),
    ("xnb", "nmos", 0.90, 0.40, ["lb#", "out#"], ["outb#"]),
    ("xna", "nmos", 0.90, 0.40, ["outb#", "la#"], ["out#"]),
    ("xnor", "nmos", 2.10, 0.13, ["vss", "q#", "vss", "reset#", "vss", "set#", "vss", "qb#"],
     ["qb#", "clamp", "out#", "capn", "capn", "outb#", "q#"]),
    ("xset", "nmos", 1.80, 0.13, ["q#", "vss", "qb#"], ["reset#", "set#"]),
    ("xon", "nmos", 2.00, 0.13, ["vss", "match#", "vss"], ["qb#", "clamp"]),
]

# PMOS on VVDD, latch quad BAAB beside its reset pair. The reset pair puts
# outb on its inner drain, so out and outb run equally far over this row.
ROW_P = [
    ("xpp", "pmos", 0.60, 0.13, ["vvdd", "pren#", "vvdd"], ["done#", "sae"]),
    ("xdp", "pmos", 2.40, 0.13, ["vvdd", "done#", "vvdd"], ["out#", "outb#"]),
    ("xr", "pmos", 0.60, 0.13, ["out#", "vvdd", "outb#"], ["sae", "sae"]),
    ("xp", "pmos", 2.40, 0.13, ["out#", "vvdd", "outb#", "vvdd", "out#"], ["outb#", "out#", "out#", "outb#"]),
    ("xsrp", "pmos", 3.60, 0.13, ["reset#", None, "vvdd", None, "set#"], ["out#", "capn", "capn", "outb#"]),
    ("xbp", "pmos", 4.00, 0.13, ["vvdd", None, "qb#"], ["set#", "q#"]),
    ("xqp", "pmos", 1.80, 0.13, ["q#", None, None, "vvdd"], ["qb#", "reset#", "clamp"]),
    ("xpre", "pmos", 0.60, 0.13, ["ml#", "vvdd"], ["pren#"]),
    ("xkeep", "pmos", 0.30, 1.00, ["vvdd", None, "ml#"], ["vss", "vss"]),
]

# PMOS on VDD
OUTPUT_GATE = ("xop", "pmos", 6.00, 0.13, ["vdd", None, "match#"], ["clamp", "qb#"])

# capture inverter, shared by both lines on the centre line
CAPTURE_N = ("xcapn", "nmos", 1.20, 0.13, ["vss", "capn"], ["capture"])
CAPTURE_P = ("xcapp", "pmos", 0.90, 0.13, ["vvdd", "capn"], ["capture"])

CHANNELS = ["gate_n1", "mid", "shared", "diff_p", "gate_o", "diff_o"]


def net_of(name, side):
    return name.replace("#", str(side)) if name else None


def finger_pitch(width, length):
    # the PCell keeps gates further from the widened contacts of narrow fingers
    gap = 0.11 if width >= 0.3 - 1e-6 else 0.14
    return 0.16 + 2 * gap + length


def geometry(spec):
    _, _, width, length, _, gates = spec
    finger = round(width / len(gates), 3)
    return finger, finger_pitch(finger, length)


def span(spec):
    return 0.30 + len(spec[5]) * geometry(spec)[1]


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

class Row:
    def __init__(self, name, flip, gate, diff, rail):
        self.name, self.flip, self.gate, self.diff, self.rail = name, flip, gate, diff, rail
        self.edge = 0.0          # y of the diffusion edge on the gate side
        self.height = 0.30
        self.near_rail = None    # rail edge beyond the gates, if any
        self.far_rail = None     # rail edge beyond the contacts

    def y(self, offset):
        return self.edge - offset if self.flip else self.edge + offset

    def gate_dir(self):
        return 1 if self.flip else -1


# The NMOS facing the VVDD well is flipped, so its gates and the PMOS gates
# share one channel across the well edge.
ROW_N1 = Row("n1", False, "gate_n1", "mid", "vss")
ROW_N2 = Row("n2", True, "shared", "mid", "vss")
ROW_PV = Row("p", False, "shared", "diff_p", "vvdd")
ROW_PO = Row("o", False, "gate_o", "diff_o", "vdd")

placed = []      # (spec, x0 of line 0, row, side)


def place(spec, x0, row, side):
    x0 = snap(x0)
    placed.append((spec, x0, row, side))
    finger = geometry(spec)[0]
    row.height = max(row.height, finger)


def place_outwards(specs, start, row):
    right = start
    for spec in specs:
        for side in (0, 1):
            place(spec, right - span(spec), row, side)
        right -= span(spec) + GAP
    return right


centre = max(span(CAPTURE_N), span(CAPTURE_P)) / 2
n_end = place_outwards(ROW_N, -centre - GAP, ROW_N2)
p_end = place_outwards(ROW_P, -centre - GAP, ROW_PV)
HALF = round((max(-n_end, -p_end, span(TRIODE) + 2 * MARGIN) + MARGIN - GAP + 0.2) / 0.01) * 0.01

# the triode pair centred in its half, so ml and vref run alike
triode_left = -HALF / 2 - span(TRIODE) / 2
triode_right = triode_left + span(TRIODE)
for side in (0, 1):
    place(TRIODE, triode_left, ROW_N1, side)
place(CAPTURE_N, -span(CAPTURE_N) / 2, ROW_N2, 0)
place(CAPTURE_P, -span(CAPTURE_P) / 2, ROW_PV, 0)

# output gate over its pull-down
xon = next(item for item in placed if item[0][0] == "xon" and item[3] == 0)
xop_left = xon[1] + span(xon[0]) / 2 - span(OUTPUT_GATE) / 2
for side in (0, 1):
    place(OUTPUT_GATE, xop_left, ROW_PO, side)

# -----------------------------------------------------------------------------
# Pins and channels
# -----------------------------------------------------------------------------

pins = {}        # (channel, net) -> [(x, dir)], dir +1 where the stub runs up
reach = {}       # (channel, net) -> extra x the track must span


def pin_list(spec, x0, row, side):
    _, _, _, _, nodes, gates = spec
    _, pitch = geometry(spec)
    sign = -1 if side else 1
    for index, gate in enumerate(gates):
        net = net_of(gate, side)
        if net != "vss":
            yield row.gate, net, sign * (x0 + 0.15 + (index + 0.5) * pitch), row.gate_dir()
    for index, node in enumerate(nodes):
        net = net_of(node, side)
        if net is not None and net != row.rail:
            yield row.diff, net, sign * (x0 + 0.15 + index * pitch), -row.gate_dir()


for spec, x0, row, side in placed:
    for channel, net, x, direction in pin_list(spec, x0, row, side):
        pins.setdefault((channel, net), []).append((snap(x), direction))

for side in (0, 1):
    sign = -1 if side else 1
    reach[("gate_n1", net_of("ml#", side))] = [sign * (END - HALF), sign * triode_right]
reach[("gate_n1", "vref")] = [triode_left, -triode_left]


def interval(channel, net, extra=()):
    xs = [x for x, _ in pins.get((channel, net), [])] + reach.get((channel, net), []) + list(extra)
    left, right = min(xs) - END, max(xs) + END
    if right - left < 0.8:
        middle = (left + right) / 2
        left, right = middle - 0.4, middle + 0.4
    return left, right


# -----------------------------------------------------------------------------
# Risers between channels
# -----------------------------------------------------------------------------
# Line 1 takes the mirror image of every choice made for line 0. A net of
# both lines rises on the centre line, or at a mirrored pair of places.

def mirror(net):
    if net[-1] in "01" and net[:-1] + "#" in TEMPLATES:
        return net[:-1] + ("1" if net[-1] == "0" else "0")
    return net


TEMPLATES = {name for spec in ROW_N + ROW_P + [TRIODE, OUTPUT_GATE] for name in spec[4] + spec[5]
             if name and "#" in name}

net_channels = {}
for channel, net in pins:
    net_channels.setdefault(net, set()).add(channel)

risers = {}      # net -> x of each riser


def riser_cost(net, x):
    cost = 0.0
    for channel in net_channels[net]:
        left, right = interval(channel, net)
        cost += max(0.0, left + END - x, x - right + END)
    return cost


def riser_clear(net, xs):
    levels = [CHANNELS.index(channel) for channel in net_channels[net]]
    for other, other_xs in risers.items():
        other_levels = [CHANNELS.index(channel) for channel in net_channels[other]]
        if min(levels) <= max(other_levels) and min(other_levels) <= max(levels):
            if any(abs(a - b) < RISER_PITCH for a in xs for b in other_xs):
                return False
    return True


def riser_places(net, x):
    if mirror(net) != net:
        return [x]
    return [0.0] if abs(x) < 1e-6 else [-abs(x), abs(x)]


order = sorted((net for net in net_channels if len(net_channels[net]) > 1 and not net.endswith("1")),
               key=lambda net: (-len(net_channels[net]), net))
for net in order:
    candidates = [0.0] if mirror(net) == net else []
    for channel in net_channels[net]:
        candidates += [x + END * (1 if x < 0 else -1) for x in interval(channel, net)]
    best = min(candidates, key=lambda x: (riser_cost(net, x), abs(x)))
    choices = [snap(best + step * 0.05 * sign) for step in range(200) for sign in (1, -1)]
    for x in sorted(choices, key=lambda x: riser_cost(net, x) + 0.01 * abs(x - best)):
        if riser_clear(net, riser_places(net, x)):
            break
    else:
        raise RuntimeError(f"no room for the riser of {net}")
    risers[net] = riser_places(net, x)
    if mirror(net) != net:
        risers[mirror(net)] = [-x]
    for name in {net, mirror(net)}:
        for channel in net_channels[name]:
            reach.setdefault((channel, name), []).extend(risers[name])

# The two sides of each latch get the same track length in every channel, so
# that their wiring stays equal and the trip point follows W2/W1 and VREF. The
# shorter track is lengthened towards the outer edge.
for side in (0, 1):
    sign = -1 if side else 1
    for pair in (("out#", "outb#"), ("la#", "lb#")):
        names = [net_of(template, side) for template in pair]
        for channel in CHANNELS:
            if not all((channel, name) in pins for name in names):
                continue
            length = {name: interval(channel, name)[1] - interval(channel, name)[0] for name in names}
            short, long = sorted(names, key=lambda name: length[name])
            left, right = interval(channel, short)
            edge = left + END if side == 0 else right - END
            reach.setdefault((channel, short), []).append(edge - sign * (length[long] - length[short]))

# -----------------------------------------------------------------------------
# Track assignment
# -----------------------------------------------------------------------------
# Stubs that face each other from the rows either side of a channel must not
# meet, so the lower pin's net takes a track at least two below the other.
# The latch outputs never run beside each other, beside sae or beside the long
# capn and clamp tracks, to keep their coupling low. No latch or triode source
# runs beside a latch output either: the output that rises in the reset would
# lift the source beside it, and the latch would lean against its last decision.

APART = {frozenset((net_of(latch, side), other)) for side in (0, 1) for latch in ("out#", "outb#")
         for other in (net_of("out#", side), net_of("outb#", side), "capn", "clamp", "sae")}
APART |= {frozenset((net_of(source, side), net_of(latch, side))) for side in (0, 1)
          for source in ("la#", "lb#", "sa#", "sb#") for latch in ("out#", "outb#")}

tracks = {}      # (channel, net) -> track index
track_count = {}


def assign(channel):
    nets = sorted(net for ch, net in pins if ch == channel)
    spans = {net: interval(channel, net) for net in nets}
    below = sorted((x, net) for net in nets for x, d in pins[(channel, net)] if d > 0)
    above = sorted((x, net) for net in nets for x, d in pins[(channel, net)] if d < 0)

    for group in (below, above):
        for (xa, a), (xb, b) in zip(group, group[1:]):
            if a != b and xb - xa < STUB_PITCH:
                raise RuntimeError(f"{channel}: stubs of {a} and {b} at {xa:.3f} and {xb:.3f} collide")

    under = {net: set() for net in nets}
    for xa, a in below:
        for xb, b in above:
            if a != b and abs(xa - xb) < STUB_PITCH:
                under[b].add(a)

    def overlap(a, b, space):
        return spans[a][0] < spans[b][1] + space and spans[b][0] < spans[a][1] + space

    done = {}
    while len(done) < len(nets):
        ready = [net for net in nets if net not in done and not net.endswith("1")
                 and under[net] | under.get(mirror(net), set()) <= set(done)]
        if not ready:
            stuck = sorted(net for net in nets if net not in done)
            raise RuntimeError(f"{channel}: stubs of {' '.join(stuck)} block each other")
        net = min(ready, key=lambda n: (spans[n][0], n))
        group = {net, mirror(net)} & set(nets)
        index = max([done[other] + 2 for name in group for other in under[name]] + [0])
        while any(overlap(name, other, TRACK_SPACE) for name in group for other, t in done.items() if t == index) \
                or any(frozenset((name, other)) in APART and abs(t - index) == 1 and overlap(name, other, 0.0)
                       for name in group for other, t in done.items()):
            index += 1
        for name in group:
            done[name] = index
    for net, index in done.items():
        tracks[(channel, net)] = index
    track_count[channel] = max(done.values(), default=0) + 1


for channel in CHANNELS:
    assign(channel)

# -----------------------------------------------------------------------------
# Rows, ties and wells, bottom to top
# -----------------------------------------------------------------------------

channel_base = {}


def tie(kind, y):
    pcell(kind, {"w": um(2 * HALF - 0.6), "l": "0.78u"}, -HALF + 0.3, y)
    return y + 0.09, y + 0.69


def channel_top(name, base):
    channel_base[name] = base
    return base + (track_count[name] - 1) * TRACK


def track_y(channel, net):
    return channel_base[channel] + tracks[(channel, net)] * TRACK


vss_rails = [tie("ptap1", 0.0)]

last = channel_top("gate_n1", vss_rails[-1][1] + 0.45)
ROW_N1.near_rail = vss_rails[-1][1] - 0.1
ROW_N1.edge = last + 0.82
via_n1 = ROW_N1.y(ROW_N1.height + 0.36)

# the middle tie sits under the tracks between the two NMOS rows
last = channel_top("mid", via_n1 + 0.56)
via_n2 = max(last + 0.56, via_n1 + 1.45)
vss_rails.append(tie("ptap1", (via_n1 + via_n2) / 2 - 0.39))
ROW_N1.far_rail = vss_rails[-1][0] + 0.1
ROW_N2.far_rail = vss_rails[-1][1] - 0.1
ROW_N2.edge = via_n2 + 0.36 + ROW_N2.height

last = channel_top("shared", ROW_N2.edge + 0.82)
ROW_PV.edge = max(last + 0.82, ROW_N2.edge + 2.0)
well_bottom = (ROW_N2.edge + ROW_PV.edge) / 2

last = channel_top("diff_p", ROW_PV.y(ROW_PV.height + 0.36) + 0.56)
vvdd_rail = tie("ntap1", last + 0.4)
ROW_PV.far_rail = vvdd_rail[0] + 0.1
# The tie's buried layer must clear the VDD well by 2.2 um (NBL.d), so the well
# reaches 0.66 um past the tie and the wells keep the 1.8 um of NW.b1.
well_top = vvdd_rail[1] + 0.09 + 0.66
shape(NWELL, -HALF, well_bottom, HALF, well_top)

# ties between the wells
vss_rails.append(tie("ptap1", well_top + 0.51))
vdd_well_bottom = vss_rails[-1][1] + 0.09 + 0.51

last = channel_top("gate_o", vss_rails[-1][1] + 0.45)
ROW_PO.edge = last + 0.82
last = channel_top("diff_o", ROW_PO.y(ROW_PO.height + 0.36) + 0.56)
vdd_rail = tie("ntap1", last + 0.4)
ROW_PO.far_rail = vdd_rail[0] + 0.1
vdd_well_top = vdd_rail[1] + 0.09 + 0.4
shape(NWELL, -HALF, vdd_well_bottom, HALF, vdd_well_top)

# top edge ties
vss_rails.append(tie("ptap1", vdd_well_top + 0.6))

# P+ implant over each PMOS row, gate contacts included
for row in (ROW_PV, ROW_PO):
    shape(PSD, -HALF + 0.3, row.y(-0.6), HALF - 0.3, row.y(row.height + 0.16))

# -----------------------------------------------------------------------------
# Device drawing
# -----------------------------------------------------------------------------

def device(spec, x0, row, side):
    name, kind, width, length, nodes, gates = spec
    finger, pitch = geometry(spec)
    pcell(kind, {"w": um(width), "l": um(length), "ng": str(len(gates))}, x0, row.edge, side, row.flip)

    # gate contacts beyond the gate edge
    poly_end = -0.18 + max(0.0, (0.30 - finger) / 2) + 0.01
    for index, gate in enumerate(gates):
        gx = x0 + 0.15 + (index + 0.5) * pitch
        half = max(length, 0.30) / 2
        shape(POLY, gx - half, row.y(-0.52), gx + half, row.y(poly_end), side)
        shape(CONT, gx - 0.08, row.y(-0.44), gx + 0.08, row.y(-0.28), side)
        metal(1, gx - 0.15, row.y(-0.52), gx + 0.15, row.y(-0.20), side)
        net = net_of(gate, side)
        if net != "vss":
            via(1, gx, row.y(-0.36), side)
        elif row.near_rail is not None:
            metal(1, gx - 0.08, row.near_rail, gx + 0.08, row.y(-0.40), side)
        else:
            # no rail on this side, so the gate runs out to the VSS spine
            spine = -HALF + SPINE
            metal(1, spine - 0.15, row.y(-0.52), gx, row.y(-0.20), side)
            via(1, spine, row.y(-0.36), side)

    # source and drain contacts
    strip_end = max(finger, 0.30) - 0.02
    via_offset = row.height + 0.36
    for index, node in enumerate(nodes):
        sx = x0 + 0.15 + index * pitch
        net = net_of(node, side)
        if net is None:
            # stack nodes of short fingers fall below the Metal1 minimum area
            metal(1, sx - 0.08, row.y(0.0), sx + 0.08, row.y(0.60), side)
        elif net == row.rail:
            metal(1, sx - 0.08, row.y(strip_end), sx + 0.08, row.far_rail, side)
        else:
            metal(1, sx - 0.08, row.y(strip_end), sx + 0.08, row.y(via_offset), side)
            metal(1, sx - 0.13, row.y(via_offset - 0.16), sx + 0.13, row.y(via_offset + 0.16), side)
            via(1, sx, row.y(via_offset), side)


for spec, x0, row, side in placed:
    device(spec, x0, row, side)

# -----------------------------------------------------------------------------
# Stubs, tracks and risers
# -----------------------------------------------------------------------------

pin_y = {}
for row in (ROW_N1, ROW_N2, ROW_PV, ROW_PO):
    pin_y[(row.gate, row.gate_dir())] = row.y(-0.36)
    pin_y[(row.diff, -row.gate_dir())] = row.y(row.height + 0.36)

# pins of one net closer than a via pitch share one Via2, joined on Metal2
for (channel, net), points in pins.items():
    y = track_y(channel, net)
    left, right = interval(channel, net)
    metal(3, left, y - 0.1, right, y + 0.1)
    previous = None
    for x, direction in sorted(points):
        start = pin_y[(channel, direction)]
        metal(2, x - 0.1, min(y, start) - END, x + 0.1, max(y, start) + END)
        if previous is not None and x - previous < STUB_PITCH:
            metal(2, previous - 0.1, y - END, x + 0.1, y + END)
        else:
            via(2, x, y)
        previous = x

for net, places in risers.items():
    levels = [track_y(channel, net) for channel in net_channels[net]]
    for x in places:
        for y in levels:
            via(3, x, y)
        metal(4, x - 0.1, min(levels) - END, x + 0.1, max(levels) + END)

# -----------------------------------------------------------------------------
# VSS rails joined on Metal2 at both edges
# -----------------------------------------------------------------------------

for x in (-HALF + SPINE, HALF - SPINE):
    for bottom, top_edge in vss_rails:
        via(1, x, (bottom + top_edge) / 2)
    metal(2, x - 0.1, sum(vss_rails[0]) / 2 - END, x + 0.1, sum(vss_rails[-1]) / 2 + END)

# -----------------------------------------------------------------------------
# Labels
# -----------------------------------------------------------------------------

def first_pin(channel, net):
    return min(pins[(channel, net)], key=lambda point: abs(point[0]))[0]


label(3, "ml0", -HALF + 0.2, track_y("gate_n1", "ml0"), True)
label(3, "ml1", HALF - 0.2, track_y("gate_n1", "ml1"), True)
label(3, "vref", 0.0, track_y("gate_n1", "vref"), True)
label(3, "sae", 0.0, track_y("shared", "sae"), True)
label(3, "capture", 0.0, track_y("shared", "capture"), True)
label(3, "clamp", risers["clamp"][0], track_y("gate_o", "clamp"), True)
for side in (0, 1):
    net = net_of("match#", side)
    label(3, net, first_pin("diff_o", net), track_y("diff_o", net), True)
label(1, "vss", 0.0, sum(vss_rails[0]) / 2, True)
label(1, "vvdd", 0.0, sum(vvdd_rail) / 2, True)
label(1, "vdd", 0.0, sum(vdd_rail) / 2, True)
for side in (0, 1):
    for template in ("out#", "outb#", "done#", "q#", "qb#"):
        net = net_of(template, side)
        label(3, net, first_pin("shared", net), track_y("shared", net), False)

OUTPUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUTPUT))
print(f"wrote {OUTPUT}: {2 * HALF:.2f} x {vss_rails[-1][1] + 0.09:.2f} um, tracks "
      + " ".join(f"{name} {track_count[name]}" for name in CHANNELS))
