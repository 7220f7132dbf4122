import os
import sys
import tempfile

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
sys.path[:0] = [os.path.join(KIT, "libs.tech/klayout/python"),
                os.path.join(KIT, "libs.tech/klayout/python/pycell4klayout-api/source/python")]

# the PCell library writes helper files under fixed names into the temporary folder, so each
# run takes a private one to stay clear of concurrent builds
scratch = tempfile.TemporaryDirectory(prefix="core-layout-")
tempfile.tempdir = scratch.name
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

GDS = "build/layout/core.gds"
PNG = "doc/core_layout.png"
PORTS = ["VDD", "VSS", "VH", "VL", "ICHG", "IDIS", "ITAILH", "ITAILL", "ILOADH", "ILOADL"]

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
}
PITCH = 0.6
WIRE = 0.3
GAP = 1.0
NPN_X, NPN_Y = 6.6, 7.0
TIE_REACH = 18.0


def snap(value):
    return round(value / 0.005) * 0.005


class Sheet:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.channels = []
        self.npn = None

    def box(self, layer, x1, y1, x2, y2, purpose=None):
        number, datatype = LAYERS[layer]
        index = self.layout.layer(number, datatype if purpose is None else purpose)
        self.top.shapes(index).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))

    def wire(self, layer, x1, y1, x2, y2, width=WIRE):
        half = width / 2
        self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via(self, level, x, y):
        if level == 5:
            self.box("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            self.box("m5", x - 0.35, y - 0.35, x + 0.35, y + 0.35)
            self.box("tm1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)
            return
        self.box(f"via{level}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in (level, level + 1):
            half = 0.15 if metal == 1 else 0.19
            self.box(f"m{metal}", x - half, y - half, x + half, y + half)

    def device(self, name, x, y, **params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))
        return cell

    def npn13g2(self, x, y):
        # the kit's fixed cell, since the generated npn13G2 fails the deck
        if self.npn is None:
            kit = db.Layout()
            kit.read(os.path.join(KIT, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
            self.npn = self.layout.create_cell("npn13G2")
            self.npn.copy_tree(kit.cell("npn13G2"))
        self.top.insert(db.DCellInstArray(self.npn.cell_index(), db.DTrans(snap(x), snap(y))))

    def label(self, net, metal, x, y):
        self.box(metal, x - 0.15, y - 0.15, x + 0.15, y + 0.15, purpose=2)
        number, _ = LAYERS[metal]
        self.top.shapes(self.layout.layer(number, 25)).insert(db.DText(net, db.DTrans(snap(x), snap(y))))


class Channel:
    """Metal3 tracks beside a row; Metal2 (or Metal4/5) stubs drop onto them."""

    def __init__(self, sheet, base, up=True):
        self.sheet, self.base, self.sign = sheet, base, 1 if up else -1
        self.tracks, self.spans = [], {}
        sheet.channels.append(self)

    def y(self, track):
        if track not in self.tracks:
            self.tracks.append(track)
        return self.base + self.sign * (self.tracks.index(track) + 0.5) * PITCH

    @property
    def edge(self):
        return self.base + self.sign * len(self.tracks) * PITCH

    def stub(self, net, x, y, level=1, track=None):
        track = track or net
        ty = self.y(track)
        if level == 1:
            self.sheet.via(1, x, y)
        self.sheet.wire({1: "m2", 2: "m2", 4: "m4", 5: "m5"}[level], x, y, x, ty)
        if level == 5:
            self.sheet.via(4, x, ty)
        self.sheet.via(3 if level >= 4 else 2, x, ty)
        low, high = self.spans.get((track, net), (x, x))
        self.spans[(track, net)] = (min(low, x), max(high, x))


def finish(sheet):
    """Draw the tracks, join each net's tracks with a Metal4 spine left of the bands, label the ports."""
    channels = {}
    for channel in sheet.channels:
        for track, net in channel.spans:
            if track == net:
                channels.setdefault(net, []).append(channel)
    shared = [net for net, found in channels.items() if len(found) > 1]
    spine = {net: -2.0 - index * PITCH for index, net in enumerate(shared)}

    for channel in sheet.channels:
        for (track, net), (low, high) in channel.spans.items():
            y = channel.y(track)
            if track == net and net in spine:
                low = spine[net]
                sheet.via(3, low, y)
            if low == high and net in PORTS:
                low -= 2.0
            elif low == high:
                raise ValueError(f"net {net} has one terminal")
            sheet.wire("m3", low, y, high, y)
    for net, x in spine.items():
        ys = [channel.y(net) for channel in channels[net]]
        sheet.wire("m4", x, min(ys), x, max(ys))

    for net in PORTS:
        if net in spine:
            sheet.label(net, "m4", spine[net], max(channel.y(net) for channel in channels[net]))
        elif net in channels:
            channel = channels[net][0]
            sheet.label(net, "m3", channel.spans[(net, net)][0], channel.y(net))


# devices

def gate_head(sheet, x, y, length):
    sheet.box("gatpoly", x, y, x + length, y + 0.6)
    count = int((length + 0.06) / 0.36)
    start = x + (length - count * 0.36 + 0.2) / 2
    for index in range(count):
        left = start + index * 0.36
        sheet.box("cont", left, y + 0.3, left + 0.16, y + 0.46)
    sheet.box("m1", start - 0.05, y + 0.235, start + count * 0.36 - 0.15, y + 0.525)


def mos_band(sheet, kind, y, devices):
    """One row of single-finger HV MOS, tap below and channel above; devices are (w, l, gate, source, drain)."""
    rail = "VDD" if kind == "p" else "VSS"
    height = max(device[0] for device in devices)
    width = sum(device[1] + 0.68 + GAP for device in devices) - GAP
    bottom = y + 3.0
    # a tall nmos row needs a second substrate tie above it to keep every N+ point within LU.b reach
    top_tie = kind == "n" and height + 1.5 > TIE_REACH
    channel = Channel(sheet, bottom + height + (3.4 if top_tie else 1.4))

    sheet.device("ntap1" if kind == "p" else "ptap1", -1.5, y + 0.5, w=f"{width + 2.0:.2f}u", l="1u")
    channel.stub(rail, -1.0, y + 1.0)
    if top_tie:
        sheet.device("ptap1", -1.5, bottom + height + 1.5, w=f"{width + 2.0:.2f}u", l="1u")
        channel.stub(rail, -1.0, bottom + height + 2.0)
    sheet.box("tgo", -0.8, bottom - 0.8, width + 0.8, bottom + height + 0.8)
    if kind == "p":
        sheet.box("nwell", -1.9, y, width + 0.9, bottom + height + 0.8)

    x = 0.0
    for w, length, gate, source, drain in devices:
        sheet.device("pmosHV" if kind == "p" else "nmosHV", x, bottom, w=f"{w}u", l=f"{length}u", ng=1)
        gate_head(sheet, x + 0.34, bottom + w, length)
        channel.stub(source, x + 0.15, bottom + w - 0.15)
        channel.stub(gate, x + 0.34 + length / 2, bottom + w + 0.38)
        channel.stub(drain, x + length + 0.49, bottom + w - 0.15)
        x += length + 0.68 + GAP
    return channel.edge


def dummy(w, length, rail):
    return (w, length, rail, rail, rail)


def resistor_band(sheet, y, order, resistors, x0=0.0, base=None, height=None):
    """Straight rppd segments, left to right as in order, each resistor's segments joined in series.

    Neighbouring segments of one resistor share a Metal1 bar; interleaved ones meet on a
    track of their own in the channel above or below."""
    segments = {}
    for index, name in enumerate(order):
        segments.setdefault(name, []).append(index)
    resistors = {name: resistors[name] for name in segments}
    length = {name: round(total / len(segments[name]), 2) for name, (_, total, _, _) in resistors.items()}

    # segments of unequal length stand apart, because the longer one's SalBlock would pass
    # within 0.2 um of the shorter one's head (Sal.d)
    x, place = x0, []
    for index, name in enumerate(order):
        if index and length[order[index - 1]] != length[name]:
            x += 0.54
        place.append(x)
        x += resistors[name][0] + 0.36

    joints, ends = [], []
    for name, indices in segments.items():
        w, total, first, last = resistors[name]
        for k in range(len(indices) - 1):
            joints.append((name, k, "top" if k % 2 == 0 else "bottom", indices[k], indices[k + 1]))
        ends.append((first, "bottom", indices[0]))
        ends.append((last, "bottom" if len(indices) % 2 == 0 else "top", indices[-1]))
    below = {name for name, _, end, i, j in joints if end == "bottom" and j != i + 1}
    below |= {net for net, end, _ in ends if end == "bottom"}

    if base is None:
        base = y + len(below) * PITCH + 1.2
    if height is None:
        height = max(total / len(segments[name]) for name, (_, total, _, _) in resistors.items())
    channels = {"bottom": Channel(sheet, base - 0.9, up=False), "top": Channel(sheet, base + height + 0.9)}

    def head(index, end):
        name = order[index]
        w = resistors[name][0]
        return place[index] + w / 2, base - 0.28 if end == "bottom" else base + length[name] + 0.28

    for index, name in enumerate(order):
        sheet.device("rppd", place[index], base, w=f"{resistors[name][0]}u", l=f"{length[name]}u", b=0, ps="0.18u")
    for name, k, end, i, j in joints:
        (xi, yi), (xj, _) = head(i, end), head(j, end)
        if j == i + 1:
            sheet.box("m1", xi, yi - 0.15, xj, yi + 0.15)
        else:
            channels[end].stub(f"{name}.{k}", xi, yi, track=name)
            channels[end].stub(f"{name}.{k}", xj, yi, track=name)
    for net, end, index in ends:
        channels[end].stub(net, *head(index, end))
    return channels["top"].edge


def npn_array(sheet, channel, x, y, pattern, nets):
    """npn13G2 units in a common-centroid pattern: a and b are the two diode groups, d the dummy ring."""
    rows = pattern.split()
    width = len(rows[0]) * NPN_X + 3.0
    sheet.device("ptap1", x, y, w=f"{width:.2f}u", l="1u")
    channel.stub("VSS", x + 0.5, y + 0.5)

    def centre(row, column):
        return x + 1.5 + 3.35 + column * NPN_X, y + 2.0 + 3.33 + (len(rows) - 1 - row) * NPN_Y

    active = [c for c in range(len(rows[0])) if any(row[c] != "d" for row in rows)]
    right = centre(0, active[-1])[0]
    bus = {"a": right + 1.6, "b": right + 2.3, "e": right + 3.0}
    line = {"a": 1.13, "b": -1.14}
    lowest = {}
    for r, row in enumerate(rows):
        for c, kind in enumerate(row):
            cx, cy = centre(r, c)
            sheet.npn13g2(cx, cy)
            if kind == "d":
                sheet.box("m1", cx - 0.35, cy - 1.26, cx + 0.35, cy + 1.25)
                continue
            sheet.box("m1", cx - 1.75, cy - 1.26, cx - 0.975, cy - 1.02)
            sheet.box("m1", cx - 1.75, cy + 1.01, cx - 0.8, cy + 1.25)
            sheet.box("m1", cx - 1.75, cy - 1.26, cx - 1.45, cy + 1.25)
            sheet.via(1, cx - 1.6, cy)
            sheet.box("m2", cx - 1.79, cy - 1.26, cx - 1.41, cy + 1.25)
            sheet.via(2, cx - 1.6, cy + line[kind])
            sheet.via(2, cx, cy)
            sheet.via(3, cx, cy)
        cy = centre(r, 0)[1]
        used = [c for c, kind in enumerate(row) if kind != "d"]
        if not used:
            continue
        left = centre(r, used[0])[0]
        for kind in {row[c] for c in used}:
            sheet.wire("m3", left - 1.6, cy + line[kind], bus[kind], cy + line[kind])
            sheet.via(2, bus[kind], cy + line[kind])
            lowest[kind] = cy + line[kind]
        sheet.wire("m4", left, cy, bus["e"], cy, width=0.4)
        lowest["e"] = cy

    # the kit cell's substrate ring has no contacts, so each row's upper ring band gets a contacted
    # Metal1 bar, which the dummy columns tie to VSS, because the collectors count as N+ for LU.b
    for r in range(len(rows)):
        cy = centre(r, 0)[1]
        sheet.box("m1", centre(r, 0)[0] - 3.0, cy + 3.08, centre(r, len(rows[0]) - 1)[0] + 3.0, cy + 3.38)
        for c in range(len(rows[0])):
            cx = centre(r, c)[0]
            for index in range(12):
                left = cx - 2.06 + index * 0.36
                sheet.box("cont", left, cy + 3.15, left + 0.16, cy + 3.31)

    for r in (0, len(rows) - 1):
        cy = centre(r, 0)[1]
        sheet.box("m1", centre(r, 0)[0] - 0.975, cy - 1.26, centre(r, len(rows[0]) - 1)[0] + 0.975, cy - 1.02)
    for c in (0, len(rows[0]) - 1):
        cx, top = centre(0, c)
        sheet.box("m1", cx - 0.35, y + 0.3, cx + 0.35, top + 1.25)

    channel.stub(nets["a"], bus["a"], lowest["a"], level=2)
    channel.stub(nets["b"], bus["b"], lowest["b"], level=2)
    channel.stub(nets["e"], bus["e"], lowest["e"], level=4)
    return width


def cap_band(sheet, y, caps):
    """cmim capacitors in a row; top plate through TopMetal1 and TopVia1, bottom plate by a Metal5 tongue."""
    size = max(cap[0] for cap in caps)
    channel = Channel(sheet, y + size + 5.0)
    x = 0.0
    for side, top_net, bottom_net in caps:
        sheet.device("cmim", x + 0.6, y + 0.6, w=f"{side}u", l=f"{side}u")
        channel.stub(bottom_net, x + 2.0, y + side + 0.9, level=5)
        xt, yt = x + side - 2.0, y + side + 3.2
        sheet.box("tm1", xt - 0.82, y + side - 2.0, xt + 0.82, yt)
        sheet.via(5, xt, yt)
        channel.stub(top_net, xt, yt, level=5)
        x += side + 4.0
    return channel.edge


# functional groups

def ota(prefix, inp, inn, out, ibias):
    def n(name):
        return f"{prefix}.{name}"
    tail, load, stage = n("tail"), n("load"), n("stage")
    return {
        "pair_a": [dummy(10, 10, "VSS"), (10, 10, inn, tail, load), (10, 10, inp, tail, stage), dummy(10, 10, "VSS")],
        "pair_b": [dummy(10, 10, "VSS"), (10, 10, inp, tail, stage), (10, 10, inn, tail, load), dummy(10, 10, "VSS")],
        "nmos": [(5, 5, ibias, "VSS", ibias), (5, 5, ibias, "VSS", tail), (10, 5, ibias, "VSS", out)],
        "pmos": [dummy(2, 10, "VDD"), (2, 10, load, "VDD", load), (2, 10, load, "VDD", stage), dummy(2, 10, "VDD"),
                 (16, 4, stage, "VDD", out)],
        "rz": (0.5, 1500, stage, n("zero")),
        "cc": (43, n("zero"), out),
    }


PTAT_ARRAY = """
dddddddd
dbbbbbbd
dbbbbbbd
dbbaabbd
dbbaabbd
dbbbbbbd
dbbbbbbd
dddddddd
"""

VREF_ARRAY = """
dddddddd
dbbbbbbd
dbbaabbd
dbbbbbbd
dddddddd
"""

# the threshold string: 15 equal rppd units, VL tapped 9 units up from VSS, in a common-centroid order
STRING_UNIT = 228.46
STRING_ORDER = ["r6", "r5", "r6", "r6", "r5", "r6", "r5", "r6", "r5", "r6", "r5", "r6", "r6", "r5", "r6"]


def ptat():
    amp = ota("p.a", inp="p.top8", inn="p.top1", out="pbias", ibias="p.nbias")
    return {
        "amp": amp,
        "mirror": [dummy(3, 10, "VDD"), (3, 10, "pbias", "VDD", "p.mid1a"), (3, 10, "pbias", "VDD", "p.mid8"),
                   (3, 10, "pbias", "VDD", "p.mid1b"), dummy(3, 10, "VDD"), (0.75, 10, "pbias", "VDD", "p.nbias")],
        "cascode": [(3, 1, "pcasc", "p.mid1a", "p.top1"), (3, 1, "pcasc", "p.mid8", "p.top8"),
                    (3, 1, "pcasc", "p.mid1b", "p.top1"),
                    (0.3, 10, "pcasc", "VDD", "p.cascref"), (0.3, 10, "pcasc", "p.cascref", "pcasc")],
        "nmos": [(5, 5, "p.nbias", "VSS", "pcasc")],
        "array": (PTAT_ARRAY, {"a": "p.top1", "b": "p.base8", "e": "p.emit"}),
        "resistors": {"rptat": (1, 1428, "p.top8", "p.base8"), "re": (0.5, 812, "p.emit", "VSS")},
    }


def vref():
    amp = ota("v.a", inp="v.top8", inn="v.top1", out="v.drive", ibias="v.bias")
    return {
        "amp": amp,
        "mirror": [dummy(4, 7.5, "VDD"), (4, 7.5, "v.drive", "VDD", "v.mirror1"), (4, 7.5, "v.drive", "VDD", "v.mirror8"),
                   (4, 7.5, "v.drive", "VDD", "v.mirrorout"), dummy(4, 7.5, "VDD")],
        "bias": [(0.75, 10, "pbias", "VDD", "v.biasmirror")],
        "cascode": [(4, 1, "pcasc", "v.mirror1", "v.top1"), (4, 1, "pcasc", "v.mirror8", "v.top8"),
                    (4, 1, "pcasc", "v.mirrorout", "VH"), (0.75, 1, "pcasc", "v.biasmirror", "v.bias")],
        "array": (VREF_ARRAY, {"a": "v.top1", "b": "v.diode8", "e": "v.emitter"}),
        "resistors": {"r1": (0.5, 741, "v.top8", "v.diode8"), "r2": (0.5, 5935, "v.top1", "v.emitter"),
                      "r3": (0.5, 5935, "v.top8", "v.emitter"), "r4": (0.5, 621, "v.emitter", "VSS"),
                      "r5": (0.5, STRING_ORDER.count("r5") * STRING_UNIT, "VH", "VL"),
                      "r6": (0.5, STRING_ORDER.count("r6") * STRING_UNIT, "VL", "VSS"), "r7": (0.5, 295, "VDD", "v.limit")},
        "caps": [(36, "VH", "VSS"), (36, "VL", "VSS")],
    }


def bias_bank():
    return {
        "mirror": [dummy(1.5, 10, "VDD"), (1.5, 10, "pbias", "VDD", "disrail"), (1.5, 10, "pbias", "VDD", "refrail"),
                   (0.75, 10, "pbias", "VDD", "cascrail"), dummy(1.5, 10, "VDD")],
        "cascode": [(1.5, 1, "pcasc", "disrail", "IDIS"), (1.5, 1, "pcasc", "refrail", "nref"),
                    (0.75, 1, "pcasc", "cascrail", "ncasc")],
        "sinks": [dummy(2, 10, "VSS"), (2, 10, "nref", "VSS", "reflow"), (2, 10, "nref", "VSS", "chglow"),
                  (2, 10, "nref", "VSS", "tailhlow"), (2, 10, "nref", "VSS", "taillow"),
                  (1, 10, "nref", "VSS", "ILOADH"), (1, 10, "nref", "VSS", "ILOADL"),
                  (0.3, 10, "ncasc", "VSS", "casclow"), (0.3, 10, "ncasc", "casclow", "ncasc"), dummy(2, 10, "VSS")],
        "cascodes": [(8, 4, "ncasc", "reflow", "nref"), (8, 4, "ncasc", "chglow", "ICHG"),
                     (8, 4, "ncasc", "tailhlow", "ITAILH"), (8, 4, "ncasc", "taillow", "ITAILL")],
    }


def ptat_startup():
    stack = ["VDD"] + [f"p.pull{i}" for i in range(1, 8)] + ["p.start"]
    return {
        "pmos": [(0.3, 10, "p.top1", stack[i], stack[i + 1]) for i in range(8)]
        + [(2, 2, "p.kick", "VDD", "p.kick"), (0.5, 2, "p.kick", "VDD", "p.top1"), (0.5, 4, "p.kick", "VDD", "p.nbias")],
        "nmos": [(2, 2, "p.base8", "VSS", "p.start"), (0.3, 10, "p.start", "VSS", "p.start"),
                 (5, 2, "p.start", "VSS", "p.kick_low"), (5, 1, "pbias", "p.kick_low", "p.kick"),
                 (1, 1, "p.top1", "pbias", "VDD")],
    }


def vref_startup():
    return {
        "pmos": [(0.3, 15, "pbias", "VDD", "v.sense"), (1, 5, "v.kick", "VDD", "v.kick"),
                 (1.8, 2, "pbias", "v.limit", "v.inject"), (4, 1, "v.kick", "v.inject", "v.top1"),
                 (0.3, 15, "pbias", "VDD", "v.kick")],
        "nmos": [(0.5, 10, "v.sense", "VSS", "v.sense"), (20, 2, "VH", "VSS", "v.sense"),
                 (5, 10, "v.sense", "VSS", "v.pull"), (8, 2, "pbias", "v.pull", "v.kick"),
                 (0.3, 15, "v.bias", "VSS", "v.pull")],
    }


def split(resistors, segment):
    """Segments of at most segment length for each resistor."""
    return {name: int(-(-total // segment)) for name, (_, total, _, _) in resistors.items()}


def core():
    sheet = Sheet("core")
    p, v, bank = ptat(), vref(), bias_bank()
    p_start, v_start = ptat_startup(), vref_startup()

    y = 0.0
    y = cap_band(sheet, y, v["caps"] + [p["amp"]["cc"], v["amp"]["cc"]]) + 2.0

    channel = Channel(sheet, y + 2.0 + 8 * NPN_Y + 1.0)
    width = npn_array(sheet, channel, 0.0, y, PTAT_ARRAY, p["array"][1])
    npn_array(sheet, channel, width + 3.0, y, VREF_ARRAY, v["array"][1])
    y = channel.edge + 2.0

    rows = [
        ("n", p["amp"]["pair_a"] + v["amp"]["pair_a"] + p["amp"]["nmos"] + v["amp"]["nmos"]),
        ("n", p["amp"]["pair_b"] + v["amp"]["pair_b"] + bank["cascodes"] + p["nmos"]),
        ("n", bank["sinks"]),
        ("p", p["mirror"] + bank["mirror"] + v["bias"]),
        ("p", p["cascode"] + bank["cascode"] + v["cascode"]),
        ("p", v["mirror"] + p["amp"]["pmos"] + v["amp"]["pmos"]),
        ("n", p_start["nmos"] + v_start["nmos"]),
        ("p", p_start["pmos"] + v_start["pmos"]),
    ]
    for kind, devices in rows:
        y = mos_band(sheet, kind, y, devices) + 2.0

    # resistor column
    # the segments run the full height beside the other bands, so its two channels pass below and above
    # them; few long segments matter, because each rppd instance costs time in every whole-circuit run
    resistors = {**p["resistors"], **v["resistors"], "rzp": p["amp"]["rz"], "rzv": v["amp"]["rz"]}
    count = split(resistors, y - 2.0)
    half = count["r2"] // 2
    matched = ["r2", "r3"] * half + ["r1"] * count["r1"] + ["r2", "r3"] * (count["r2"] - half)
    rest = (STRING_ORDER + ["r4"] * count["r4"] + ["r7"] * count["r7"] + ["re"] * count["re"]
            + ["rzp"] * count["rzp"] + ["rzv"] * count["rzv"] + ["rptat"] * count["rptat"])
    right = sheet.top.dbbox().right + 4.0
    resistor_band(sheet, 0.0, matched + rest, resistors, x0=right, base=0.0, height=y - 1.0)

    finish(sheet)
    return sheet


def picture(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(KIT, "libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 640, 800)


def main():
    sheet = core()
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    sheet.layout.write(GDS)
    bbox = sheet.top.dbbox()
    print(f"core {bbox.width():.1f} x {bbox.height():.1f} um, {bbox.area() / 1e6:.4f} mm2")
    picture(GDS, PNG)


if __name__ == "__main__":
    main()
