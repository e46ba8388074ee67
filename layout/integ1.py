"""integ1 drawn from the kit's PCells: OTA1, both choppers, the plate switches and the capacitor array.

Devices stand in rows, each with a bus of horizontal Metal3 tracks for its gates below it and one
for its sources, drains and ties above it, and every pin reaches its track on a vertical stub. Nets
that meet in more than one bus rise on Metal4 at the right-hand side, where the ports are labelled,
each pair of twins between two grounded shields.

    python layout/integ1.py build/gds/integ1.gds
"""

import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers the library SG13_dev

PORTS = ("AVDD VSS VINP VINN REFP REFN X2P X2N X1P X1N VCMI VCMO VBP VBPC VBN VBNC PH1 PH1B PH1E PH1EB "
         "PH2 PH2B PH2E PH2EB DACP DACPB DACN DACNB CA CAB CB CBB CAO CAOB CBO CBOB").split()

LAYERS = {"poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
          "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
          "topvia1": (125, 0), "topmetal1": (126, 0), "nwell": (31, 0), "thickox": (44, 0)}
CUTS = {"cont": 0.16, "via1": 0.19, "via2": 0.19, "via3": 0.19, "via4": 0.19, "topvia1": 0.42}

PITCH = 1.0          # tracks and risers
HALF = 0.1           # half the width of stubs, tracks and risers
CHANNEL_PITCH = 2.0  # between the capacitors, where few tracks run long
GAP = 0.8            # between device outlines in a row
TAP_EVERY = 12.0     # well and substrate ties, well inside the 20 um latch-up distance
UNIT = 18.2          # 0.5 pF capacitor unit
UNIT_PITCH = 20.4    # capacitor rows
COLUMN_PITCH = 23.4  # wider, to keep the two sides of Ci1 apart
RIGHT = 2.0 + 9 * COLUMN_PITCH + UNIT

# Order of the gate and capacitor tracks, mirrored about the middle, and of the pairs in the other
# buses and among the risers. Nets that float while the choppers reverse (the summing side) lie
# far from those that the reversal swaps (OTA1's outputs and their mirrors), since any charge
# coupled from the one to the other is integrated with a sign that alternates with the chopper
# state. Other P and N nets join the middle, and the rest go first.
SIDE = ["CDLEFTP", "LEFTP", "RIGHTP", "SUMP", "OTAINP", "REFP", "VINP", "X2P", "GLEFTP", "X1P", "OTAOUTP", "UPP", "FOLDP", "*P"]
MIDDLE = ["VSS", "AVDD", "VCMI", "TAIL", "VCMO"]
SUMMING = {"LEFTN", "RIGHTN", "SUMN", "OTAINN"}
ORDER = ["*"] + SIDE + MIDDLE + [net[:-1] + "N" for net in reversed(SIDE)]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("integ1")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
buses = []
variants = {}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cut(name, x, y):
    half = CUTS[name] / 2
    box(name, x - half, y - half, x + half, y + half)


def variant(pcell, **parameters):
    """One kit PCell variant, made once and reused."""
    key = (pcell, tuple(sorted(parameters.items())))
    if key not in variants:
        variants[key] = layout.create_cell(pcell, "SG13_dev", parameters)
    return variants[key]


def shapes(cell, name):
    found = (item.shape().bbox().transformed(item.trans()).to_dtype(layout.dbu)
             for item in cell.begin_shapes_rec(layout.layer(*LAYERS[name])) if not item.shape().is_text())
    return sorted(found, key=lambda one: one.left)


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def rank(net):
    if net in ORDER:
        return ORDER.index(net), net
    if net[-1] in "PN":
        return ORDER.index("*" + net[-1]), net if net[-1] == "P" else "".join(chr(255 - ord(c)) for c in net)
    return 0, net


def order(nets):
    return sorted(set(nets), key=rank)


def twin(net):
    return net[:-1] + {"P": "N", "N": "P"}.get(net[-1], net[-1])


def riser_order(nets):
    """Each N net beside its P twin, in the order of the P side, and the rest last."""
    def key(net):
        lead = net[:-1] + "P" if twin(net) in nets and net != twin(net) else net
        return rank(lead)[0] == 0, rank(lead), net[-1] == "N"

    return sorted(set(nets), key=key)


class Bus:
    """Horizontal Metal3 tracks, one a net, stepping away from the pins that reach them.

    In a paired bus each N net lies beside its P twin, so that the stubs of the two reach alike
    far, and pairs stand further apart."""

    def __init__(self, nets, pitch=PITCH, paired=False):
        nets = set(nets)
        self.offsets, offset = {}, 0.0
        for net in riser_order(nets) if paired else order(nets):
            self.offsets[net] = offset
            offset += pitch if not paired or twin(net) in nets and net[-1] == "P" else gap(net, pitch)
        self.size, self.tracks, self.pins = offset, {}, []
        buses.append(self)

    def depth(self):
        return self.size + 0.6

    def lay(self, first, direction):
        self.tracks = {net: first + direction * offset for net, offset in self.offsets.items()}


def gap(net, pitch):
    """After a pair, wider after one of the summing side, since the reversal integrates any charge
    that crosses from it."""
    return 4 * pitch if net in SUMMING else 2 * pitch


# Devices

def mos(kind, w, l, ng, a, gate, b):
    """A MOS whose outer source and drain stripes are a and the inner ones b."""
    return ("nmosHV" if kind == "n" else "pmosHV", dict(w=f"{w}u", l=f"{l}u", ng=str(ng)), (a, gate, b))


def draw_mos(cell, nets, x, y, up, down):
    a, gate, b = nets
    stripes = [one for one in shapes(cell, "metal1") if one.height() > one.width()]
    gates = shapes(cell, "poly")
    height = stripes[0].top
    for n, stripe in enumerate(stripes):
        middle = x + stripe.center().x
        box("metal1", middle - 0.13, y + height - 0.31, middle + 0.13, y + height + 0.05)
        cut("via1", middle, y + height - 0.13)
        up.append((middle, y + height - 0.13, b if n % 2 else a))

    # gate fingers joined under the active area, contacted once a finger
    left, right = x + gates[0].left, x + gates[-1].right
    box("poly", left, y - 0.50, right, y - 0.10)
    for one in gates:
        cut("cont", x + one.center().x, y - 0.33)
    box("metal1", x + gates[0].center().x - 0.2, y - 0.46, x + gates[-1].center().x + 0.2, y - 0.20)
    cut("via1", x + gates[0].center().x, y - 0.33)
    down.append((x + gates[0].center().x, y - 0.33, gate))
    return height


def draw_tap(cell, net, x, y, up):
    middle = x + cell.dbbox().center().x
    cut("via1", middle, y + 0.5)
    up.append((middle, y + 0.5, net))


def draw_rppd(cell, nets, x, y, up, down):
    heads = sorted((one for one in shapes(cell, "metal1") if one.width() > one.height()), key=lambda one: one.bottom)
    lower, upper = heads[0], heads[-1]
    for head, pins, net in ((upper, up, nets[0]), (lower, down, nets[1])):
        cut("via1", x + head.center().x, y + head.center().y)
        pins.append((x + head.center().x, y + head.center().y, net))
    return upper.top


def row(y, parts, tie, well=False):
    """One row of devices with ties every TAP_EVERY um; returns the top of its band."""
    # ties as tall as the row's tallest finger, so that no part of a device lies further from one
    # than the latch-up rule's 20 um (LU.a)
    fingers = [float(p["w"][:-1]) / int(p["ng"]) for pcell, p, _ in parts if pcell in ("nmosHV", "pmosHV")]
    tap = ("ntap1" if well else "ptap1", dict(w="1u", l=f"{max([1.0, *fingers]):g}u"), tie)
    items, since = [], TAP_EVERY
    for part in parts:
        if since >= TAP_EVERY:
            items.append(tap)
            since = 0
        items.append(part)
        since += variant(part[0], **part[1]).dbbox().width() + GAP
    items.append(tap)

    gates = Bus([nets[1] for pcell, _, nets in items if pcell != items[0][0]])
    base = y + gates.depth() + 1.0
    gates.lay(base - 1.0, -1)

    # rows end at the array's right edge, next to the risers
    start = RIGHT - sum(variant(pcell, **parameters).dbbox().width() + GAP for pcell, parameters, _ in items)
    up, down, x, height = [], [], start, 1.0
    for pcell, parameters, nets in items:
        cell = variant(pcell, **parameters)
        x -= cell.dbbox().left
        place(cell, x, base)
        if pcell in ("nmosHV", "pmosHV"):
            height = max(height, draw_mos(cell, nets, x, base, up, down))
        elif pcell == "rppd":
            height = max(height, draw_rppd(cell, nets, x, base, up, down))
        else:
            draw_tap(cell, nets, x, base, up)
        x += cell.dbbox().right + GAP
    # one thick-oxide region for the row, since the devices' own lie closer than its 0.86 um space
    box("thickox", start - 1.0, base - 0.9, x, base + height + 0.9)
    if well:
        box("nwell", start - 1.0, base - 0.9, x, base + height + 0.9)

    gates.pins = [(px, py, net, "metal2") for px, py, net in down]
    sources = Bus([net for _, _, net in up], paired=True)
    sources.lay(base + height + 1.0, 1)
    sources.pins = [(px, py, net, "metal2") for px, py, net in up]
    return base + height + 1.0 + sources.depth()


# Capacitors

def draw_cap(size, x, y, top_net, bottom_net, pins):
    """A cap_cmim with its top plate brought out below on a TopMetal1 tab; x, y is the MIM's corner."""
    place(variant("cmim", w=f"{size}u", l=f"{size}u"), x, y)
    middle = round(x + size / 2, 2)
    box("topmetal1", middle - 0.9, y - 2.45, middle + 0.9, y + max(size - 0.375, 0.8))
    cut("topvia1", middle, y - 1.8)
    box("metal5", middle - 0.31, y - 2.11, middle + 0.31, y - 1.49)
    pins.append((middle, y - 1.8, top_net, "metal5"))
    pins.append((x - 0.35, y - 0.45, bottom_net, "metal5"))


def cap_row(y, caps):
    """Capacitors side by side over their channel; caps are (size, x, top net, bottom net)."""
    channel = Bus([net for cap in caps for net in cap[2:]], CHANNEL_PITCH)
    base = y + channel.depth() + 2.6
    channel.lay(base - 3.1, -1)
    for size, x, top_net, bottom_net in caps:
        draw_cap(size, x, base, top_net, bottom_net, channel.pins)
    return base + max(size for size, *_ in caps) + 1.6


# Ci1 stands in columns, each of one side, in an order whose two sides share one centroid and whose
# end columns, one of each side, meet the dummies alike (with P P N N N N P P the summing nodes
# differed by 7.7 fF to VSS). Cs1 is one row above it, next to its switches. Cd stands one row above
# Cs1 in the same column order, so that the two differ only by one row pitch, and its own channel
# keeps its left plates off the tracks of the summing side.
CI1 = "P N N P N P P N"
CS1 = "a b b a b a a b"
CD = "c d d c d c c d"
PLATES = {"P": ("SUMP", "X1P"), "N": ("SUMN", "X1N"), "a": ("RIGHTP", "LEFTP"), "b": ("RIGHTN", "LEFTN"),
          "c": ("VSS", "CDLEFTP"), "d": ("VSS", "CDLEFTN"), "-": ("VSS", "VSS")}
ROWS = 4


def columns(y):
    """Ci1 columns between dummy rows, with top plates joined on TopMetal1 and bottom plates on Metal5.

    A column leaves through its end dummies, each tied to the net that passes it: top plates rise
    through the upper dummy and bottom plates fall through the lower one."""
    keys = ["-", *CI1.split(), "-"]
    below = Bus((net for key in keys for net in PLATES[key][1:]), CHANNEL_PITCH)
    base = y + below.depth() + 3.2
    below.lay(base - 3.2, -1)
    last = base + (ROWS + 1) * UNIT_PITCH
    above = Bus((PLATES[key][0] for key in keys), CHANNEL_PITCH)
    above.lay(last + UNIT + 3.0, 1)
    for c, key in enumerate(keys):
        x = 2.0 + c * COLUMN_PITCH
        middle = x + UNIT / 2
        top_net, bottom_net = PLATES[key]
        for r in range(ROWS + 2):
            place(variant("cmim", w=f"{UNIT}u", l=f"{UNIT}u"), x, base + r * UNIT_PITCH)

        # bottom plates and the lower dummy's top plate, down to the channel below
        box("metal5", x - 0.6, base - 2.2, x + UNIT + 0.6, last - UNIT_PITCH + UNIT + 0.6)
        box("topmetal1", middle - 0.9, base - 2.05, middle + 0.9, base + 0.5)
        cut("topvia1", middle, base - 1.4)
        below.pins.append((middle, base - 1.4, bottom_net, "metal5"))

        # top plates and the upper dummy's bottom plate, up to the channel above
        box("topmetal1", middle - 0.9, base + UNIT_PITCH + 0.28, middle + 0.9, last + UNIT + 2.05)
        box("metal5", x - 0.6, last + UNIT, x + UNIT + 0.6, last + UNIT + 2.0)
        cut("topvia1", middle, last + UNIT + 1.4)
        above.pins.append((middle, last + UNIT + 1.4, top_net, "metal5"))
    return last + UNIT + 3.0 + above.depth()


def array(y):
    y = columns(y)
    y = cap_row(y, [(UNIT, 2.0 + c * COLUMN_PITCH, *PLATES[key]) for c, key in enumerate(["-", *CS1.split(), "-"])])
    y = cap_row(y, [(UNIT, 2.0 + c * COLUMN_PITCH, *PLATES[key]) for c, key in enumerate(["-", *CD.split(), "-"])])
    return cap_row(y, [(UNIT, 2.0 + c * COLUMN_PITCH, "VSS", "VSS") for c in range(10)])


def small_caps(y):
    """OTA1's CMFB and lead capacitors and Cg, each beside its twin, Cg next to the risers."""
    caps = [(8.2, "SHARE2_TOPP", "SHARE2_BOTP"), (8.2, "SHARE2_TOPN", "SHARE2_BOTN"),
            (8.2, "SHARE1_TOPP", "SHARE1_BOTP"), (8.2, "SHARE1_TOPN", "SHARE1_BOTN"),
            (11.5, "OTAOUTP", "CMSENSE"), (11.5, "OTAOUTN", "CMSENSE"), (18.2, "OTAOUTP", "LEADP"),
            (18.2, "OTAOUTN", "LEADN"), (2.015, "RIGHTN", "GLEFTP"), (2.015, "RIGHTP", "GLEFTN")]
    x, placed = RIGHT - sum(size + 6.0 for size, *_ in caps), []
    for size, top_net, bottom_net in caps:
        placed.append((size, x, top_net, bottom_net))
        x += size + 6.0
    return cap_row(y, placed)


# Wiring

def wire(right):
    """Stubs from the pins to their tracks, the tracks, and a riser for each port and each net in two buses."""
    count = {}
    for bus in buses:
        for net in bus.tracks:
            count[net] = count.get(net, 0) + 1
    # a VSS shield stands halfway between neighbouring pairs, so that each net of a pair has its
    # twin on one side and the shield on the other, as its twin has
    risers, shields, x = {}, [], right
    for net in riser_order({*PORTS, *(net for net in count if count[net] > 1)}):
        risers[net] = x
        if twin(net) in count and net[-1] == "P":
            x += 1.5 * PITCH
        else:
            shields.append(x + gap(net, PITCH) / 2)
            x += gap(net, PITCH)
    shields.pop()
    height = top.dbbox().top
    low = min(track for bus in buses for track in bus.tracks.values())
    high = max([height, *(track + 0.5 for bus in buses for track in bus.tracks.values())])

    for bus in buses:
        for x, y, net, metal in bus.pins:
            track = bus.tracks[net]
            box(metal, x - HALF, min(y, track) - 0.15, x + HALF, max(y, track) + 0.15)
            if metal == "metal2":
                cut("via2", x, track)
            else:
                cut("via4", x, track)
                box("metal4", x - 0.15, track - 0.25, x + 0.15, track + 0.25)
                cut("via3", x, track)
        # twins span the same length, so that their neighbours couple to both alike
        for net, track in bus.tracks.items():
            pair = {net, twin(net)} & set(bus.tracks)
            xs = [x for x, _, name, _ in bus.pins if name in pair] + [risers[name] for name in pair if name in risers]
            if net == "VSS":
                xs += shields
                for x in shields:
                    cut("via3", x, track)
            box("metal3", min(xs) - 0.5, track - HALF, max(xs) + 0.5, track + HALF)
            if net in risers:
                cut("via3", risers[net], track)

    for x in shields:
        box("metal4", x - HALF, low - 0.5, x + HALF, high + 0.5)
    for net, x in risers.items():
        # PH1EB and PH2EB drive nothing here, and are labelled on a wire of their own
        ys = [bus.tracks[net] for bus in buses if net in bus.tracks] or [height]
        box("metal4", x - HALF, min(ys) - 0.5, x + HALF, max(ys) + 0.5)
        if net in PORTS:
            top.shapes(layout.layer(50, 25)).insert(db.DText(net, db.DTrans(db.DVector(x, max(ys) + 0.3))))


# Rows, from the capacitor array up to OTA1's nMOS

def tgates(kind, w, l, ng, table):
    """One side of several transmission gates: (a, gate, b) for each."""
    return [mos(kind, w, l, ng, *nets) for nets in table]


# Cd's plate switches first, outside Cs1's
PLATE = [("VINN", "PH1", "CDLEFTP"), ("REFP", "DACP", "CDLEFTP"), ("REFN", "DACN", "CDLEFTP"),
         ("REFP", "DACN", "CDLEFTN"), ("REFN", "DACP", "CDLEFTN"), ("VINP", "PH1", "CDLEFTN"),
         ("VINP", "PH1", "LEFTP"), ("REFP", "DACP", "LEFTP"), ("REFN", "DACN", "LEFTP"),
         ("REFP", "DACN", "LEFTN"), ("REFN", "DACP", "LEFTN"), ("VINN", "PH1", "LEFTN")]
CHOPIN = [("OTAINN", "CA", "SUMP"), ("OTAINP", "CB", "SUMP"), ("OTAINN", "CB", "SUMN"), ("OTAINP", "CA", "SUMN")]
CHOPOUT = [("X1P", "CAO", "OTAOUTP"), ("X1N", "CBO", "OTAOUTP"), ("X1P", "CBO", "OTAOUTN"), ("X1N", "CAO", "OTAOUTN")]
SMALL = [("X2P", "PH1", "GLEFTP"), ("GLEFTN", "PH2", "GLEFTP"), ("X2N", "PH1", "GLEFTN")]
COMPLEMENT = {"PH1": "PH1B", "PH2": "PH2B", "DACP": "DACPB", "DACN": "DACNB", "CA": "CAB", "CB": "CBB", "CAO": "CAOB",
              "CBO": "CBOB"}


def complement(table):
    return [(a, COMPLEMENT[gate], b) for a, gate, b in table]


# CMFB refresh switches of OTA1: (a, gate, b), nMOS and pMOS
REFRESH_N = [("VCMO", "PH1", "SHARE2_TOPP"), ("OTAOUTP", "PH2", "SHARE2_TOPP"), ("CMREF", "PH1", "SHARE2_BOTP"),
             ("CMSENSE", "PH2", "SHARE2_BOTP"), ("VCMO", "PH2", "SHARE1_TOPP"), ("OTAOUTP", "PH1", "SHARE1_TOPP"),
             ("CMREF", "PH2", "SHARE1_BOTP"), ("CMSENSE", "PH1", "SHARE1_BOTP"),
             ("CMSENSE", "PH1", "SHARE1_BOTN"), ("CMREF", "PH2", "SHARE1_BOTN"), ("OTAOUTN", "PH1", "SHARE1_TOPN"),
             ("VCMO", "PH2", "SHARE1_TOPN"), ("CMSENSE", "PH2", "SHARE2_BOTN"), ("CMREF", "PH1", "SHARE2_BOTN"),
             ("OTAOUTN", "PH2", "SHARE2_TOPN"), ("VCMO", "PH1", "SHARE2_TOPN")]
REFRESH_P = [(a, COMPLEMENT[gate], b) for a, gate, b in REFRESH_N if "TOP" in b]

# switch rows run from the plate switches to the chopper, which stands next to the risers
# Switches are drawn with as few fingers as their row allows: each finger is a device of its own
# in the extraction, and every bench that holds integ1 pays for each (see the simulation-time note).
SWITCHES_N = (tgates("n", 6, 0.45, 1, PLATE) + tgates("n", 0.6, 0.45, 1, SMALL)
              + [mos("n", 1.2, 0.45, 1, "VCMI", "PH1E", "RIGHTP"), mos("n", 3.6, 0.45, 1, "SUMP", "PH2E", "RIGHTP"),
                 mos("n", 3.6, 0.45, 1, "SUMN", "PH2E", "RIGHTN"), mos("n", 1.2, 0.45, 1, "VCMI", "PH1E", "RIGHTN")]
              + tgates("n", 1.5, 0.45, 1, CHOPIN) + tgates("n", 8, 0.45, 1, CHOPOUT))
SWITCHES_P = (tgates("p", 18, 0.45, 1, complement(PLATE)) + tgates("p", 1.2, 0.45, 1, complement(SMALL))
              + tgates("p", 1.5, 0.45, 1, complement(CHOPIN)) + tgates("p", 24, 0.45, 2, complement(CHOPOUT)))

# input pair as ABBA ABBA in four parts a side, between shorted dummies
PAIR_A = mos("p", 40, 0.5, 2, "TAIL", "OTAINP", "FOLDN")
PAIR_B = mos("p", 40, 0.5, 2, "TAIL", "OTAINN", "FOLDP")
DUMMY = mos("p", 20, 0.5, 1, "TAIL", "TAIL", "TAIL")
PAIR = [DUMMY] + [PAIR_A, PAIR_B, PAIR_B, PAIR_A] * 2 + [DUMMY]

# OTA1's folded cascode, mirrored about the tail and the middle sinks, beside its CMFB switches.
# The degeneration resistors stand in the nMOS row, on the substrate that the schematic gives them.
LEAD_P = ("rppd", dict(w="1u", l="7.5u"), ("LEADP", "VSS"))
LEAD_N = ("rppd", dict(w="1u", l="7.5u"), ("LEADN", "VSS"))
TRIM = ("rppd", dict(w="1u", l="1u"), ("CMSENSE", "CMC"))
SINK_DEGENERATION_P = ("rppd", dict(w="1.2u", l="16u"), ("DEGP", "VSS"))
SINK_DEGENERATION_N = ("rppd", dict(w="1.2u", l="16u"), ("DEGN", "VSS"))
REFERENCE_DEGENERATION = [("rppd", dict(w="1u", l="14.2u"), nets)
                          for nets in (("AVDD", "REFDEG4"), ("REFDEG4", "REFDEG3"), ("REFDEG3", "REFDEG2"),
                                       ("REFDEG2", "REFDEG1"))]
SOURCE_DEGENERATION_P = ("rppd", dict(w="1.2u", l="14.2u"), ("AVDD", "SRCDEGP"))
SOURCE_DEGENERATION_N = ("rppd", dict(w="1.2u", l="14.2u"), ("AVDD", "SRCDEGN"))
TAIL_DEGENERATION = ("rppd", dict(w="2.4u", l="14.2u"), ("AVDD", "DEGTAIL"))
OTA_P = tgates("p", 2, 0.45, 1, REFRESH_P) + [
    mos("p", 40, 0.5, 2, "UPP", "VBPC", "OTAOUTP"), mos("p", 48, 1, 1, "SRCDEGP", "VBP", "UPP"),
    mos("p", 96, 1, 2, "DEGTAIL", "VBP", "TAIL"),
    mos("p", 48, 1, 1, "SRCDEGN", "VBP", "UPN"), mos("p", 40, 0.5, 2, "UPN", "VBPC", "OTAOUTN"),
    mos("p", 10, 1, 1, "REFDEG1", "VBP", "REFMID"), mos("p", 10, 0.5, 1, "CMREF", "VBPC", "REFMID")]
OTA_N = tgates("n", 1, 0.45, 1, REFRESH_N) + [
    LEAD_P, SOURCE_DEGENERATION_P, SINK_DEGENERATION_P, mos("n", 40, 1, 2, "FOLDP", "VBNC", "OTAOUTP"),
    mos("n", 38.4, 2, 2, "VSS", "CMC", "FOLDP"), mos("n", 38.4, 2, 2, "DEGP", "VBN", "FOLDP"), TAIL_DEGENERATION,
    mos("n", 38.4, 2, 2, "DEGN", "VBN", "FOLDN"), mos("n", 38.4, 2, 2, "VSS", "CMC", "FOLDN"),
    mos("n", 40, 1, 2, "FOLDN", "VBNC", "OTAOUTN"), SINK_DEGENERATION_N, SOURCE_DEGENERATION_N, LEAD_N, TRIM,
    mos("n", 8, 2, 1, "VSS", "CMREF", "CMREF"), *REFERENCE_DEGENERATION]


def build(path):
    y = array(0.0)
    y = small_caps(y)
    y = row(y, SWITCHES_N, "VSS")
    y = row(y, SWITCHES_P, "AVDD", well=True)
    y = row(y, PAIR, "TAIL", well=True)
    y = row(y, OTA_P, "AVDD", well=True)
    row(y, OTA_N, "VSS")
    wire(top.dbbox().right + 2.0)
    layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
