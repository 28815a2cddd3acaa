#!/usr/bin/env python3
# Capacitor array of circuits/array.sp, drawn from the SG13G2 PCells: $PYTHON_EXE layout/array.py OUT.gds
import os
import shutil
import sys
import tempfile

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")

# This file's name hides the standard library's array module, which the kit's PCell code
# needs through socket, so its folder comes off the search path before the kit is loaded.
sys.path[:] = [entry for entry in sys.path if os.path.abspath(entry or os.curdir) != HERE]
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))

# The kit's PCell library writes each preprocessed module into the temp folder under a fixed
# name and deletes it after the import, so two builds side by side (as the planted faults are
# built) remove each other's file. The import gets a folder of its own under build/.
PCELL_TEMP = os.path.join(os.path.dirname(HERE), "build")
os.makedirs(PCELL_TEMP, exist_ok=True)
PCELL_TEMP = tempfile.mkdtemp(prefix="pcells_", dir=PCELL_TEMP)
tempfile.tempdir = PCELL_TEMP
try:
    import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)
finally:
    tempfile.tempdir = None
    shutil.rmtree(PCELL_TEMP)

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0), "via1": (19, 0),
    "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "via3": (49, 0), "m4": (50, 0),
    "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0), "topvia2": (133, 0), "tm2": (134, 0),
}
LABEL = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "tm2": (134, 25)}

# floor plan, in um
PITCH = 15.0                 # main and dummy units
UNIT = 11.55                 # 200 fF
TRIM = 1.6
BRIDGE = 1.40
TRIM_PITCH = 3.4
MARGIN = 0.6                 # Metal5 around the MIM, as the PCell draws it
BAND = 4.0                   # summing node lines at +-BAND, as far apart as the top plates allow

# The eight main units sit in one row, mirrored about x = 0: the n side's unit at
# position 7 - k is the mirror image of the p side's unit at position k, and each
# side's centroid is the row's centre. A unit's plate couples about 0.03 fF to each
# neighbour's, so a unit's charge depends on how many neighbours are its own side's.
# The feedback units take the ends, where they differ from every DAC unit by one
# neighbour, which leaves each DAC unit within 0.015 % of them.
ROW = ["bfp", "en2", "en1", "ep0", "en0", "ep1", "ep2", "bfn"]

# switch band above the row, from south to north
Y_NGATE = 25.0               # NMOS gate lines
Y_NROW = 40.6                # NMOS bottoms
Y_NSOURCE = 45.8             # NMOS source lines
Y_PTAP = (51.6, 52.3)
Y_NWELL = 53.0
Y_NTAP = (53.4, 54.1)
Y_PSOURCE = 55.0             # PMOS source lines
Y_PROW = 69.5                # PMOS tops
Y_PGATE = 70.8               # PMOS gate lines
TRACK = 0.7
BAND_X = 128.0

# reset switches and their lines, south of the row
Y_RROW = -19.0
SOUTH = {"p1e": -21.5, "vcmi": -22.5, "vss": -23.5}

NGATE = ["bootp", "bootn", "p1", "p2", "dn0", "dn1", "dn2", "dp0", "dp1", "dp2", "dz0", "dz1", "dz2",
         "t0", "t1", "t2", "t3", "tb0", "tb1", "tb2", "tb3"]
PGATE = ["p1b", "p2b", "dpb0", "dpb1", "dpb2", "dnb0", "dnb1", "dnb2", "dzb0", "dzb1", "dzb2",
         "t0", "t1", "t2", "t3", "tb0", "tb1", "tb2", "tb3"]

# The outputs are kept away from the inputs, with a reference between, and the inputs
# take the tracks nearest their own devices, so that no input's Metal1 crosses under an
# output. In the settle bench the inputs step by 0.4 V at the read instant, and each fF
# between vinp and outp puts a few tenths of a mV on the residue. Over both buses outp
# sees vinp as far as outn sees vinn. outp runs left of the axis and outn right of it,
# so their tracks can be neighbours, and bfp and bfn have pieces at the trim switches
# only.
NSOURCE = ["vrefn", "vinp", "vinn", "vcm", "bfp", "outp", "outn", "bfn"]
PSOURCE = ["bfp", "outp", "outn", "bfn", "vcm", "vinn", "vinp", "vrefp"]

# The feedback plates reach the far trim switches on Metal4, one line outside each
# source bus, beside a reference. A Metal2 line in each bus put 80 fF on each output
# in hold and took 3 degrees off the phase margin at ff_cold, and Metal4 lines side by
# side coupled 11 fF between the outputs.
Y_FEEDBACK = {"bfp": Y_NSOURCE - TRACK, "bfn": Y_PSOURCE + TRACK * len(PSOURCE)}

PORTS = set("""vdd vss vinp vinn vrefp vrefn vcm vcmi xp xn outp outn p1 p1b p1e bootp bootn p2 p2b
dp0 dpb0 dn0 dnb0 dz0 dzb0 dp1 dpb1 dn1 dnb1 dz1 dzb1 dp2 dpb2 dn2 dnb2 dz2 dzb2
t0 tb0 t1 tb1 t2 tb2 t3 tb3""".split())

BUSES = {
    "ngate": {net: Y_NGATE + TRACK * k for k, net in enumerate(NGATE)},
    "nsource": {net: Y_NSOURCE + TRACK * k for k, net in enumerate(NSOURCE)},
    "psource": {net: Y_PSOURCE + TRACK * k for k, net in enumerate(PSOURCE)},
    "pgate": {net: Y_PGATE + TRACK * k for k, net in enumerate(PGATE)},
    "south": SOUTH,
}


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("array")
        self.pcells = {}
        self.local = {}
        self.taps = {}
        self.labelled = set()
        self.segment = None
        self.feedback = {}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x0, y0, x1, y1):
        self.top.shapes(self.layer(name)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, metal, text, x, y):
        self.top.shapes(self.layout.layer(*LABEL[metal])).insert(db.DText(text, x, y))

    def place(self, kind, params, x, y):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(kind, "SG13_dev", params).cell_index()
        self.top.insert(db.DCellInstArray(self.pcells[key], db.DTrans(x, y)))

    def via(self, lower, x, y, wide=0.4, tall=0.4):
        """A 0.19 um cut with its pads; pads above Metal1 meet the 0.144 um2 minimum area."""
        cut, below, above = {1: ("via1", "m1", "m2"), 2: ("via2", "m2", "m3"),
                             3: ("via3", "m3", "m4"), 4: ("via4", "m4", "m5")}[lower]
        self.box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if lower == 1:
            self.box(below, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        else:
            self.box(below, x - wide / 2, y - tall / 2, x + wide / 2, y + tall / 2)
        self.box(above, x - wide / 2, y - tall / 2, x + wide / 2, y + tall / 2)

    def tap(self, bus, net, x, lower=1):
        """A via onto a line of a bus; each line is later drawn just across its own vias."""
        self.via(lower, x, BUSES[bus][net])
        segment = self.segment if net.startswith("bf") else None
        self.taps.setdefault((bus, net, segment), []).append(x)

    def stack(self, x, y, lowest, highest, wide=0.4, tall=0.4):
        for level in range(lowest, highest):
            self.via(level, x, y, wide, tall)

    def hline(self, name, x0, x1, y, width=0.3):
        self.box(name, x0, y - width / 2, x1, y + width / 2)

    def vline(self, name, x, y0, y1, width=0.3):
        self.box(name, x - width / 2, y0, x + width / 2, y1)


def mos(d, kind, w, cx, row, gate, left, right):
    """One sg13_lv device with its gate contact and its two strips taken to tracks or to a local net.

    A terminal named like a track of the row's source bus goes to that track on Metal1;
    any other name is the row's local net, picked up on Metal2 by local_straps(). The
    reset row has no source bus, so both strips get a via to Metal2 for the caller.
    """
    ox = cx - 0.405
    if row == "n":
        y0, gate_side, gate_bus, source_bus, loc = Y_NROW, -1, "ngate", "nsource", Y_NROW + 0.25
    elif row == "p":
        y0, gate_side, gate_bus, source_bus, loc = Y_PROW - w, 1, "pgate", "psource", Y_PROW - 0.25
    else:
        y0, gate_side, gate_bus, source_bus, loc = Y_RROW, -1, "south", None, Y_RROW + w / 2
    d.place(kind, {"w": f"{w}u", "l": "0.13u"}, ox, y0)

    # gate contact beyond the end of the poly that faces the gate lines
    edge = y0 if gate_side < 0 else y0 + w
    s = gate_side
    d.box("poly", cx - 0.065, edge + s * 0.18, cx + 0.065, edge + s * 0.3)
    d.box("poly", cx - 0.15, edge + s * 0.3, cx + 0.15, edge + s * 0.6)
    d.box("cont", cx - 0.08, edge + s * 0.37, cx + 0.08, edge + s * 0.53)
    y_gate = BUSES[gate_bus][gate]
    d.box("m1", cx - 0.13, edge + s * 0.32, cx + 0.13, y_gate - s * 0.145)
    d.tap(gate_bus, gate, cx)

    for net, sx in ((left, cx - 0.255), (right, cx + 0.255)):
        # the feedback plates have bus pieces at the trim switches only
        on_track = net in BUSES.get(source_bus, {}) and (d.segment or not net.startswith("bf"))
        if on_track:
            y_track = BUSES[source_bus][net]
            d.box("m1", sx - 0.13, min(y0, y_track - 0.145), sx + 0.13, max(y0 + w, y_track + 0.145))
            d.tap(source_bus, net, sx)
        else:
            d.via(1, sx, loc, 0.26, 0.6)
            d.local.setdefault((row, net), []).append((sx, loc))


def local_straps(d, drops):
    """Metal2 straps across each local net's drains, and Metal2-to-Metal3 vias where its vertical passes."""
    for (row, net), points in d.local.items():
        if row == "r":
            continue
        xs = [x for x, _ in points] + [drops[net]]
        y = points[0][1]
        d.hline("m2", min(xs) - 0.145, max(xs) + 0.145, y)
        d.via(2, drops[net], y)


def cap(d, size, cx, cy):
    """cap_cmim centred on (cx, cy): Metal5 (MINUS) below, TopMetal1 (PLUS) above."""
    d.place("cmim", {"w": f"{size}u", "l": f"{size}u"}, cx - size / 2, cy - size / 2)


def side_of(net):
    return net[-1] if net.startswith("bf") else net[1]


def mirror(x, side):
    return x if side == "p" else -x


def draw():
    d = Drawing()
    drops = {}

    # main row and its ring of dummies
    xs = [(k - 3.5) * PITCH for k in range(8)]
    for k, net in enumerate(ROW):
        cap(d, UNIT, xs[k], 0.0)
    ring = [(-67.5 + PITCH * k, y) for k in range(10) for y in (-PITCH, PITCH)]
    ring += [(-67.5, 0.0), (67.5, 0.0)]
    for x, y in ring:
        cap(d, UNIT, x, y)

    # Dummies have both plates on vss, so LVS drops them. Their Metal5 is merged into
    # one ring and their top plates into another, joined by TopVia1 in the gaps.
    half = UNIT / 2 + MARGIN
    for y in (-PITCH, PITCH):
        d.box("m5", -67.5 - half, y - half, 67.5 + half, y + half)
        d.box("tm1", -67.5, y - 0.82, 67.5, y + 0.82)
        for k in range(9):
            gap = -60.0 + PITCH * k
            d.box("topvia1", gap - 0.21, y - 0.21, gap + 0.21, y + 0.21)
    for x in (-67.5, 67.5):
        d.box("m5", x - half, -PITCH, x + half, PITCH)
        d.box("tm1", x - 0.82, -PITCH, x + 0.82, PITCH)
        for y in (-PITCH / 2, PITCH / 2):
            d.box("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)

    # ring to vss: up to the substrate tie strip and down to the south vss line
    for x in (-67.5, 67.5):
        d.vline("m5", x, PITCH + half - 0.1, 23.0, 1.0)
        d.stack(x, 22.6, 3, 5)
        d.vline("m3", x, 22.6, Y_PTAP[0] + 0.35)
        d.stack(x, sum(Y_PTAP) / 2, 1, 3)
        d.vline("m5", x, -PITCH - half + 0.1, SOUTH["vss"] - 0.4, 1.0)
        d.stack(x, SOUTH["vss"], 3, 5)
        d.tap("south", "vss", x, 2)

    # Summing nodes on TopMetal2, one band each, reaching every own unit's top plate
    # through TopVia2; they cross only top plates and vss, and every bottom plate
    # leaves its unit northwards on the other side of the band. Both bands run the
    # whole row, onto the far dummy, because a band over the gaps beside a unit couples
    # it to that node by about 0.1 fF: bands that stopped at their last own unit put the
    # end unit 0.05 % off the others.
    for side, y_band in (("p", BAND), ("n", -BAND)):
        units = [xs[k] for k, net in enumerate(ROW) if side_of(net) == side]
        d.hline("tm2", mirror(-79.0, side), mirror(67.5, side), y_band, 2.0)
        for x in units:
            d.box("topvia2", x - 0.45, y_band - 0.45, x + 0.45, y_band + 0.45)

    # bottom plates: a Metal5 tab north, then a Metal3 line up through the band
    for k, net in enumerate(ROW):
        x = xs[k]
        d.vline("m5", x, UNIT / 2 + MARGIN - 0.1, 7.6, 0.6)
        d.stack(x, 7.3, 3, 5)
        d.vline("m3", x, 7.3, Y_PROW - 0.1)
        drops[net] = x
        if net in ("bfp", "bfn"):
            d.via(3, x, Y_FEEDBACK[net])

    for side in ("p", "n"):
        other = "n" if side == "p" else "p"
        x_of = lambda x: mirror(x, side)  # noqa: E731

        # bridge capacitor, xp/xn pad and bridge node pad
        cap(d, BRIDGE, x_of(-81.5), 0.0)
        y_pad = (-1.0, BAND + 1.0) if side == "p" else (-BAND - 1.0, 1.0)
        d.box("tm1", x_of(-79.0), y_pad[0], x_of(-76.0), y_pad[1])
        y_via = BAND if side == "p" else -BAND
        d.box("topvia2", x_of(-77.5) - 0.45, y_via - 0.45, x_of(-77.5) + 0.45, y_via + 0.45)
        d.box("tm1", x_of(-82.13), -0.82, x_of(-78.9), 0.82)
        d.box("topvia1", x_of(-77.5) - 0.21, -0.21, x_of(-77.5) + 0.21, 0.21)
        d.box("m5", x_of(-78.0), -1.2, x_of(-77.0), 0.5)
        d.via(4, x_of(-77.5), -0.9)
        d.vline("m4", x_of(-77.5), -0.9, Y_RROW + 2.0, 0.26)

        # Cb's Metal5 is the bridge node; its tab carries it up to the trim units'
        # top plates and down to the reset switch, never across a bottom plate.
        d.box("m5", x_of(-85.5), -0.6, x_of(-82.7), 0.6)
        d.box("topvia1", x_of(-84.9) - 0.21, -0.21, x_of(-84.9) + 0.21, 0.21)
        d.box("tm1", x_of(-86.0), -0.82, x_of(-83.8), 0.82)
        d.via(4, x_of(-83.5), 0.0)
        d.vline("m4", x_of(-83.5), 0.0, Y_RROW + 0.25, 0.26)

        # fifteen trim units in one row behind the bridge node, grouped by bit; the
        # bridge node's TopMetal1 strap runs over their own top plates only
        groups = [0, 1, 1, 2, 2, 2, 2, 3, 3, 3, 3, 3, 3, 3, 3]
        centres = [-89.8 - TRIM_PITCH * k for k in range(15)]
        for x in centres:
            cap(d, TRIM, x_of(x), 0.0)
        d.box("tm1", x_of(centres[-1] - 0.63), -0.82, x_of(-85.9), 0.82)
        slots = [-92.0, -100.0, -108.0, -116.0]
        for bit in range(4):
            y_track = 2.4 + 0.8 * bit
            members = [x for x, g in zip(centres, groups) if g == bit]
            for x in members:
                d.vline("m5", x_of(x), TRIM / 2 + MARGIN - 0.1, y_track + 0.25, 0.6)
                d.via(4, x_of(x), y_track)
            span = members + [slots[bit]]
            d.hline("m4", x_of(min(span) - 0.3), x_of(max(span) + 0.3), y_track, 0.4)
            d.via(3, x_of(slots[bit]), y_track)
            d.vline("m3", x_of(slots[bit]), y_track, Y_PROW - 0.1)
            drops[f"tr{side}{bit}"] = x_of(slots[bit])

        # switches of each main unit, in its own slot of the band
        def pair(cx, row, kind, w, gate, source, drain):
            # p side: source on the left strip; the n side is its mirror image
            if side == "p":
                mos(d, kind, w, cx, row, gate, source, drain)
            else:
                mos(d, kind, w, -cx, row, gate, drain, source)

        vin, boot, out = f"vin{side}", f"boot{side}", f"out{side}"
        for k, net in enumerate(ROW):
            if side_of(net) != side:
                continue
            xc = mirror(xs[k], side)
            pair(xc - 5.0, "n", "nmos", 2, boot, vin, net)
            pair(xc - 5.0, "p", "pmos", 4, "p1b", vin, net)
            if net.startswith("bf"):
                # feedback unit to its own output
                pair(xc - 2.5, "n", "nmos", 4, "p2", out, net)
                pair(xc - 2.5, "p", "pmos", 8, "p2b", out, net)
                continue
            element = net[2]
            high, low = (f"dpb{element}", f"dn{element}") if side == "p" else (f"dnb{element}", f"dp{element}")
            pair(xc - 2.5, "n", "nmos", 3, low, "vrefn", net)
            pair(xc - 2.5, "p", "pmos", 4, high, "vrefp", net)
            pair(xc + 2.5, "n", "nmos", 2, f"dz{element}", "vcm", net)
            pair(xc + 2.5, "p", "pmos", 4, f"dzb{element}", "vcm", net)

        # trim switches: a set bit joins its own feedback plate, a clear bit the other side's
        for bit in range(4):
            trim = f"tr{side}{bit}"
            d.segment = trim
            pair(slots[bit] - 1.8, "n", "nmos", 0.5, f"t{bit}", f"bf{side}", trim)
            pair(slots[bit] + 1.4, "n", "nmos", 0.5, f"tb{bit}", f"bf{other}", trim)
            pair(slots[bit] - 1.8, "p", "pmos", 1, f"tb{bit}", f"bf{side}", trim)
            pair(slots[bit] + 1.4, "p", "pmos", 1, f"t{bit}", f"bf{other}", trim)
            for net, x in ((f"bf{side}", slots[bit] - 3.0), (f"bf{other}", slots[bit] + 2.6)):
                x = x_of(x)
                ends = (BUSES["nsource"][net], BUSES["psource"][net], Y_FEEDBACK[net])
                d.vline("m3", x, min(ends), max(ends))
                d.tap("nsource", net, x, 2)
                d.tap("psource", net, x, 2)
                d.via(3, x, Y_FEEDBACK[net])
                d.feedback.setdefault(net, []).append(x)
            d.segment = None

        # top-plate and bridge resets to vcmi, beside the bridge capacitor
        for drain_x, w in ((-77.5, 4), (-83.5, 0.5)):
            cx = x_of(drain_x) - (0.255 if side == "p" else -0.255)
            drain = f"x{side}" if w == 4 else f"b{side}"
            left, right = ("vcmi", drain) if side == "p" else (drain, "vcmi")
            mos(d, "nmos", w, cx, "r", "p1e", left, right)
            y_mid = Y_RROW + w / 2
            d.stack(x_of(drain_x), y_mid, 2, 4, 0.26, 0.6)
            # the source jogs over p1e on Metal3 to the vcmi line
            source_x = x_of(drain_x) - (0.51 if side == "p" else -0.51)
            d.via(2, source_x, y_mid, 0.26, 0.6)
            d.vline("m3", source_x, SOUTH["vcmi"], y_mid, 0.26)
            d.tap("south", "vcmi", source_x, 2)

        # substrate tie for the reset switches
        tie = x_of(-91.0)
        d.box("activ", tie - 0.5, Y_RROW, tie + 0.5, Y_RROW + 0.7)
        d.box("psd", tie - 0.7, Y_RROW - 0.2, tie + 0.7, Y_RROW + 0.9)
        for dx in (-0.25, 0.25):
            d.box("cont", tie + dx - 0.08, Y_RROW + 0.27, tie + dx + 0.08, Y_RROW + 0.43)
        d.box("m1", tie - 0.45, Y_RROW + 0.05, tie + 0.45, Y_RROW + 0.65)
        d.vline("m1", tie, SOUTH["vss"] - 0.145, Y_RROW + 0.3, 0.26)
        d.tap("south", "vss", tie)

    # output short, astride the mirror axis
    mos(d, "nmos", 2, 0.0, "n", "p1", "outp", "outn")
    mos(d, "pmos", 4, 0.0, "p", "p1b", "outp", "outn")

    # each local net's drains joined on Metal2 to its Metal3 line
    local_straps(d, drops)

    # feedback plate lines
    for net, y in Y_FEEDBACK.items():
        d.hline("m4", min(d.feedback[net] + [drops[net]]) - 0.2, max(d.feedback[net] + [drops[net]]) + 0.2, y, 0.4)

    # Nets on two lines are joined by a Metal3 line just beyond the end of their vias.
    for net in ("vinp", "vinn", "vcm", "outp", "outn"):
        xs_net = d.taps[("nsource", net, None)] + d.taps[("psource", net, None)]
        x = min(xs_net) - 1.0 if net in ("vinp", "vcm") else max(xs_net) + 1.0
        if net.startswith("out"):
            x = -2.0 if net == "outp" else 2.0
        d.vline("m3", x, BUSES["nsource"][net], BUSES["psource"][net])
        d.tap("nsource", net, x, 2)
        d.tap("psource", net, x, 2)
    trim_west = min(d.taps[("ngate", "t3", None)] + d.taps[("pgate", "t3", None)])
    for k, net in enumerate(["t0", "t1", "t2", "t3", "tb0", "tb1", "tb2", "tb3"]):
        x = trim_west - 3.0 - 0.8 * k
        d.vline("m3", x, BUSES["ngate"][net], BUSES["pgate"][net])
        d.tap("ngate", net, x, 2)
        d.tap("pgate", net, x, 2)

    # lines, each across its own vias only
    for (bus, net, _), xs_net in d.taps.items():
        d.hline("m2", min(xs_net) - 0.3, max(xs_net) + 0.3, BUSES[bus][net])

    # substrate and well ties along the band
    d.box("activ", -BAND_X, Y_PTAP[0], BAND_X, Y_PTAP[1])
    d.box("psd", -BAND_X - 0.2, Y_PTAP[0] - 0.2, BAND_X + 0.2, Y_PTAP[1] + 0.2)
    d.box("m1", -BAND_X, Y_PTAP[0] + 0.05, BAND_X, Y_PTAP[1] - 0.05)
    d.box("nwell", -BAND_X - 0.5, Y_NWELL, BAND_X + 0.5, Y_PROW + 0.35)
    d.box("activ", -BAND_X, Y_NTAP[0], BAND_X, Y_NTAP[1])
    d.box("m1", -BAND_X, Y_NTAP[0] + 0.05, BAND_X, Y_NTAP[1] - 0.05)
    x = -BAND_X + 0.3
    while x < BAND_X - 0.3:
        for y0, y1 in (Y_PTAP, Y_NTAP):
            y = (y0 + y1) / 2
            d.box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        x += 0.8
    d.box("psd", -BAND_X, Y_PROW - 8.3, BAND_X, Y_PROW + 0.3)

    # port labels, at the west end of each line
    for (bus, net, _), xs_net in sorted(d.taps.items(), key=lambda item: item[0][:2]):
        if net in PORTS and net not in d.labelled:
            d.label("m2", net, min(xs_net), BUSES[bus][net])
            d.labelled.add(net)
    d.label("m1", "vdd", -BAND_X + 10.0, sum(Y_NTAP) / 2)
    d.label("tm2", "xp", -20.0, BAND)
    d.label("tm2", "xn", 20.0, -BAND)
    return d


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: array.py OUT.gds")
    d = draw()
    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
    d.layout.write(sys.argv[1])


if __name__ == "__main__":
    main()
