# ---------------------------------------------------------------------------
# dac.py  Drawn DAC: unit array, reference and tail line
# ---------------------------------------------------------------------------
# Run: klayout -zz -r layout/dac.py -rd gds=build/gds/dac.gds -rd png=doc/dac_layout.png
# with KLAYOUT_PATH set to the kit's klayout folder, so that SG13_dev loads.
import sys

import pya

# ---- Devices ---------------------------------------------------------------
# Sizes as in xschem/dac.sch and dac_array.sch; w is the total width.
DEVICES = {
    #  name    type    drain  gate     source  w     l     ng
    # reference and the PMOS diode
    "XNR":  ("nmos", "NX",   "IREF",  "VSS",  75,   9,    50),
    "XNRC": ("nmos", "IREF", "IREF",  "NX",   400,  2,    50),
    "XNM":  ("nmos", "NY",   "IREF",  "VSS",  9,    9,    6),
    "XNMC": ("nmos", "PGD",  "IREF",  "NY",   48,   2,    6),
    "XPD":  ("pmos", "PGD",  "PG",    "VDD",  8,    4,    4),
    # tail line
    "XUT":  ("pmos", "CT",   "PG",    "VDD",  24,   4,    12),
    "XST":  ("pmos", "TD",   "PWRDN", "CT",   6,    0.5,  3),
    "XNT":  ("nmos", "TD",   "TD",    "VSS",  2,    1,    2),
    # power-down and wake-up
    "XIVP": ("pmos", "PDB",  "PWRDN", "VDD",  0.6,  0.13, 1),
    "XIVN": ("nmos", "PDB",  "PWRDN", "VSS",  0.3,  0.13, 1),
    "XHP":  ("nmos", "PGD",  "PDB",   "PG",   1,    0.13, 1),
    "XHT":  ("nmos", "TD",   "PDB",   "TR",   0.5,  1,    1),
    "XBT":  ("nmos", "TD",   "BYP",   "VTN",  0.5,  1,    1),
    "XOSS": ("pmos", "OS1",  "PWRDN", "VDD",  0.5,  0.13, 1),
    "XOS":  ("pmos", "DL",   "PG",    "OS1",  0.5,  20,   1),
    "XOR":  ("nmos", "DL",   "PWRDN", "VSS",  0.5,  0.5,  1),
    "XO1P": ("pmos", "DLB",  "DL",    "VDD",  0.3,  1,    1),
    "XOF":  ("pmos", "DL",   "DLB",   "VDD",  0.3,  2,    1),
    "XO1N": ("nmos", "DLB",  "DL",    "VSS",  0.3,  1,    1),
    "XO2P": ("pmos", "DLK",  "DLB",   "VDD",  0.3,  0.13, 1),
    "XO2N": ("nmos", "DLK",  "DLB",   "VSS",  0.3,  0.13, 1),
    "XN1P": ("pmos", "NB1",  "PWRDN", "VDD",  0.6,  0.13, 1),
    "XN2P": ("pmos", "BYP",  "DLK",   "NB1",  0.6,  0.13, 1),
    "XN1N": ("nmos", "BYP",  "PWRDN", "VSS",  0.3,  0.13, 1),
    "XN2N": ("nmos", "BYP",  "DLK",   "VSS",  0.3,  0.13, 1),
}
# each bit k: its unit group, switch pair, two inverters and two switch drivers
for k in range(6):
    units = 2 ** k
    DEVICES |= {
        f"XU{k}":   ("pmos", f"C{k}",   "PG",     "VDD",    2 * units,   4,    units),
        f"XSP{k}":  ("pmos", "I2P",     f"GP{k}", f"C{k}",  units / 2,   0.5,  max(units // 4, 1)),
        f"XSN{k}":  ("pmos", "I2N",     f"GN{k}", f"C{k}",  units / 2,   0.5,  max(units // 4, 1)),
        f"XIP{k}A": ("pmos", f"B{k}",   f"D{k}",  "VDD",    0.6,         0.13, 1),
        f"XIN{k}A": ("nmos", f"B{k}",   f"D{k}",  "VSS",    0.3,         0.13, 1),
        f"XIP{k}B": ("pmos", f"A{k}",   f"B{k}",  "VDD",    0.6,         0.13, 1),
        f"XIN{k}B": ("nmos", f"A{k}",   f"B{k}",  "VSS",    0.3,         0.13, 1),
        f"XDN{k}P": ("nmos", f"GP{k}",  f"A{k}",  f"FGP{k}", 1,          0.13, 1),
        f"XDP{k}P": ("pmos", f"GP{k}",  f"A{k}",  "VDD",    0.3,         0.5,  1),
        f"XFN{k}P": ("nmos", f"FGP{k}", "PDB",    "VSS",    2,           0.13, 1),
        f"XFP{k}P": ("pmos", f"GP{k}",  "PDB",    "VDD",    0.3,         0.13, 1),
        f"XDN{k}N": ("nmos", f"GN{k}",  f"B{k}",  f"FGN{k}", 1,          0.13, 1),
        f"XDP{k}N": ("pmos", f"GN{k}",  f"B{k}",  "VDD",    0.3,         0.5,  1),
        f"XFN{k}N": ("nmos", f"FGN{k}", "PDB",    "VSS",    2,           0.13, 1),
        f"XFP{k}N": ("pmos", f"GN{k}",  "PDB",    "VDD",    0.3,         0.13, 1),
    }
RESISTORS = {
    #  name    plus   minus  body   w     l     bends
    "XRT":  ("TR",  "VTN", "VSS", 0.5,  960,  9),
}
CAPACITORS = {
    #  name    top    bottom  w    l
    "XCT":  ("VTN", "VSS",  52,  52),
    "XOC":  ("DL",  "VSS",  10,  10),
}
PORTS = ["VDD", "VSS", "IREF", "D0", "D1", "D2", "D3", "D4", "D5", "I2P", "I2N", "VTN", "PWRDN"]

# ---- Rows ------------------------------------------------------------------
# An island is its diffusion strips and gate fingers in turn, left to right;
# "*" is a dummy finger, tied with its gate to the strips on either side; its
# gate meets the strip on its left in Metal1, so it takes no gate track.
# Islands of a row share their bottom edge. Stacks are listed bottom to top.
# "|" ends a slice: the slices of a stack's sliced rows line up, so that a
# bit's switches and drivers lie one above the other, bit 0 nearest the
# channel and under XU0. An "array" row is one block of rows, bottom to top,
# in a single ring and well. Rows of kind "rppd" and "cmim" name resistors
# and capacitors.

# The reference row is split about the channel: the left half and its mirror
# on the right put the centroids of XNR and XNM at the channel's centre.
REF_PAIR = "XNR NX XNR VSS "
REF_MATCH = "XNM NY XNM VSS "
REF_LEFT = "NX * NX XNR VSS " + REF_PAIR * 6 + REF_MATCH + REF_PAIR * 6 + "XNM NY * NY"
REF_RIGHT = " ".join(reversed(REF_LEFT.split()))
CASCODE = ["NX * NX " + "XNRC IREF XNRC NX " * 25 + "* NX",
           "NY * NY " + "XNMC PGD XNMC NY " * 3 + "* NY"]

# Unit pairs share their drain; a code names the group of each pair: 0 to 5
# for XU0 to XU5, T for XUT and P for XPD. The rows under the centre row are
# those above it turned through 180 degrees, so every group's centroid is the
# array's centre, and XU5's halves lie above and below it. XU0, a single unit,
# takes one end of the centre row and a dummy the other.
GROUPS = {**{str(k): (f"XU{k}", f"C{k}") for k in range(6)}, "T": ("XUT", "CT"), "P": ("XPD", "PGD")}
ABOVE = ["35255P53", "545TT545"]
CENTRE = "4T414T4"


def pairs(codes):
    return "".join(f"{GROUPS[c][0]} {GROUPS[c][1]} {GROUPS[c][0]} VDD " for c in codes)


UNIT = (2, 4)          # w and l of a dummy finger in an island of dummies alone
DUMMY_ROW = "VDD" + " * VDD" * 18
ARRAY = ([DUMMY_ROW] + ["VDD * VDD " + pairs(codes[::-1]) + "* VDD" for codes in reversed(ABOVE)]
         + ["C0 * C0 XU0 VDD " + pairs(CENTRE) + "* VDD * VDD"]
         + ["VDD * VDD " + pairs(codes) + "* VDD" for codes in ABOVE] + [DUMMY_ROW])


def switches(k):
    fingers = max(2 ** k // 4, 1)
    if fingers == 1:
        return [f"I2P XSP{k} C{k} XSN{k} I2N"]
    return ["I2P" + f" XSP{k} C{k} XSN{k} I2N XSN{k} C{k} XSP{k} I2P" * (fingers // 2)]


def drivers_p(k):
    return [f"B{k} XIP{k}A VDD XIP{k}B A{k}", f"GP{k} XDP{k}P VDD XDP{k}N GN{k}",
            f"GP{k} XFP{k}P VDD XFP{k}N GN{k}"]


def drivers_n(k):
    return [f"B{k} XIN{k}A VSS XIN{k}B A{k}", f"GP{k} XDN{k}P FGP{k}",
            f"FGP{k} XFN{k}P VSS XFN{k}N FGN{k}", f"FGN{k} XDN{k}N GN{k}"]


def sliced(each, last):
    return [island for k in range(6) for island in each(k) + ["|"]] + last


LEFT = [
    ("nmos", [REF_LEFT]),
    ("nmos", CASCODE),
    ("pmos", ["PDB XIVP VDD XN1P NB1 XN2P BYP", "OS1 XOSS VDD", "DL XOS OS1", "DL XOF VDD", "DLB XO1P VDD",
              "VDD XO2P DLK"]),
    ("nmos", ["DLB XO1N VSS", "DL XOR VSS", "BYP XN1N VSS XN2N BYP", "PDB XIVN VSS XO2N DLK",
              "PGD XHP PG", "TR XHT TD XBT VTN", "VSS XNT TD XNT VSS"]),
    ("rppd", ["XRT"]),
    ("cmim", ["XOC", "XCT"]),
]
RIGHT = [
    ("nmos", [REF_RIGHT]),
    ("nmos", sliced(drivers_n, [])),
    ("pmos", sliced(drivers_p, [])),
    ("pmos", sliced(switches, ["CT XST TD XST CT XST TD"])),
    ("array", ARRAY),
]

# ---- Rules and pitches (um) ------------------------------------------------
GRID = 0.005
STRIP = 0.30           # PCell Activ beyond the gate pitch: contact row and enclosures
ISLAND_GAP = 0.8
SLICE_GAP = 1.2
TRACK = 0.5            # Metal2 tracks in a row
LEVEL_GAP = 0.6        # between two tracks that share a level, via centre to via centre
COLUMN = 0.7           # Metal3 columns, spaced to keep coupling down
STRAP = 0.7            # Metal3 straps between the rows of a stack
WIRE = 0.26
VIA = 0.19
CUT = 0.16
SD_TRACK0 = -0.75      # first source/drain track below the diffusion
GATE_TRACK0 = 0.95     # first gate track above the tallest island
HEAD = 0.30            # gate contact head
RING = 0.36            # tap ring diffusion
RING_METAL = 0.26
RING_MARGIN = 0.45
ROW_GAP = 0.6
ARRAY_GAP = 0.7        # between the rows of the unit array, for a well tie
WELL_MARGIN = 0.5
WELL_GAP = 1.2
STRIPE_SPACE = 0.18    # the rppd PCell's ps
KAPPA = 1.85           # the rppd model's bend factor
PLATE_TAB = 2.0        # MIM plate edge to the centre of its top-plate via stack
CAP_GAP = 2.6          # between two MIMs' bottom plates

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
    "Metal1.pin": (8, 2), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("dac")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
pcells = {}


def fail(message):
    # klayout -r exits 0 on SystemExit with a message, so leave through sys.exit(1)
    sys.stderr.write(f"dac.py: {message}\n")
    sys.exit(1)


def snap(value):
    return round(value / GRID) * GRID


def rect(name, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layer[name]).insert(box)
    return box


def square(name, x, y, size):
    return rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(kind, params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", params)
        if pcells[key] is None:
            fail("the kit's PCell library SG13_dev is not loaded: set KLAYOUT_PATH")
    return pcells[key]


def place(cell, transform):
    top.insert(pya.DCellInstArray(cell.cell_index(), transform))
    return cell.dbbox().transformed(transform)


def finger(kind, width, length, x, y):
    cell = pcell(kind, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": "1"})
    return place(cell, pya.DTrans(x, y))


def region(box):
    return pya.Region(pya.Box.from_dbox(box * (1 / layout.dbu)))


def pitch(length):
    # a contact strip and its spaces to the gates on both sides
    return length + 0.38


def via1(x, y):
    square("Via1", x, y, VIA)
    rect("Metal1", x - WIRE / 2, y - VIA / 2 - 0.05, x + WIRE / 2, y + VIA / 2 + 0.05)


def via2(x, y):
    square("Via2", x, y, VIA)


def via3(x, y):
    square("Via3", x, y, VIA)


# ---- Islands ---------------------------------------------------------------

def parse(text):
    tokens = text.split()
    strips, fingers = tokens[0::2], tokens[1::2]
    if len(strips) != len(fingers) + 1:
        fail(f"island '{text}' must start and end on a strip")
    if unknown := [name for name in fingers if name != "*" and name not in DEVICES]:
        fail(f"island '{text}' names {', '.join(unknown)}, which the device table lacks")
    sizes = {(round(DEVICES[name][4] / DEVICES[name][6], 4), DEVICES[name][5]) for name in fingers if name != "*"}
    sizes = sizes or {UNIT}
    if len(sizes) != 1:
        fail(f"island '{text}' mixes finger sizes")
    width, length = sizes.pop()
    for n, name in enumerate(fingers):
        ends = {strips[n], strips[n + 1]}
        if name == "*":
            if len(ends) != 1:
                fail(f"a dummy in '{text}' lies between two nets")
        elif ends != {DEVICES[name][1], DEVICES[name][3]} or strips[n] == strips[n + 1]:
            fail(f"{name} in '{text}' does not lie between its drain and source")
    return strips, fingers, width, length


def island_width(text):
    _, fingers, _, length = parse(text)
    return len(fingers) * pitch(length) + STRIP


def slices(islands):
    """The row's islands split at each "|"."""
    groups = [[]]
    for text in islands:
        if text == "|":
            groups.append([])
        else:
            groups[-1].append(text)
    return groups


def slice_width(group):
    return sum(island_width(text) for text in group) + ISLAND_GAP * max(len(group) - 1, 0)


def plan_line(kind, islands, x0, offsets):
    """Fingers, strips and gates of one row of islands, from x0 at its left."""
    line = {"kind": kind, "fingers": [], "strips": [], "gates": [], "dummies": [], "height": 0.0}
    for group, offset in zip(slices(islands), offsets):
        x = x0 + offset
        for text in group:
            strips, fingers, width, length = parse(text)
            step = pitch(length)
            for n, name in enumerate(fingers):
                line["fingers"].append((width, length, x + n * step))
                gate = (x + n * step + 0.34 + length / 2, width, length)
                if name == "*":
                    line["dummies"].append((*gate, x + n * step + 0.15))
                else:
                    line["gates"].append((*gate, DEVICES[name][2]))
            line["strips"] += [(x + n * step + 0.15, net) for n, net in enumerate(strips)]
            line["height"] = max(line["height"], width)
            x += len(fingers) * step + STRIP + ISLAND_GAP
    line["tracks"] = {}
    for x, net in line["strips"]:
        line["tracks"].setdefault(("sd", net), []).append(x)
    for x, *_, net in line["gates"]:
        line["tracks"].setdefault(("gate", net), []).append(x)
    return line


def line_nets(kind, islands):
    """The (use, net) tracks of each drawn line of a row."""
    if kind == "rppd":
        return [{("pad", net) for name in islands for net in RESISTORS[name][:2]}]
    if kind == "cmim":
        return [{("pad", net) for name in islands for net in CAPACITORS[name][:2]}]
    lines = []
    for texts in ([[text] for text in islands] if kind == "array" else [islands]):
        tracks = set()
        for text in texts:
            if text == "|":
                continue
            strips, fingers, _, _ = parse(text)
            tracks |= {("sd", net) for net in strips}
            tracks |= {("gate", DEVICES[name][2]) for name in fingers if name != "*"}
        lines.append(tracks)
    return lines


# ---- Tracks ----------------------------------------------------------------

def pack(intervals):
    """Levels for (key, low, high) intervals, first fit from the left."""
    ends, level = [], {}
    for key, low, high in sorted(intervals, key=lambda item: (item[1], item[2], item[0])):
        for n, end in enumerate(ends):
            if low - end >= LEVEL_GAP:
                ends[n], level[key] = high, n
                break
        else:
            level[key] = len(ends)
            ends.append(high)
    return level, len(ends)


def span(line, key, channel_nets, side):
    """The via centres that a track's Metal2 covers, as draw_line draws it."""
    xs = line["tracks"][key]
    middle = (min(xs) + max(xs)) / 2
    half = max((max(xs) - min(xs)) / 2, 0.3)
    low, high = middle - half, middle + half
    if key[1] in channel_nets:
        if side == "left":
            high = 1e9
        else:
            low = -1e9
    return low, high


def assign_levels(line, channel_nets, side):
    for use in ("sd", "gate"):
        keys = [key for key in line["tracks"] if key[0] == use]
        level, count = pack([(key, *span(line, key, channel_nets, side)) for key in keys])
        line[use + "_level"], line[use + "_count"] = level, count


def place_line(line, y0):
    """Track heights of a planned line whose diffusion starts at y0."""
    line["y0"] = y0
    line["track_y"] = {}
    for key, n in line["sd_level"].items():
        line["track_y"][key] = y0 + SD_TRACK0 - n * TRACK
    for key, n in line["gate_level"].items():
        line["track_y"][key] = y0 + line["height"] + GATE_TRACK0 + n * TRACK


def line_below(line):
    """From the diffusion's bottom down to the lowest track's lower edge."""
    return -SD_TRACK0 + (line["sd_count"] - 1) * TRACK + WIRE / 2


def line_above(line):
    return line["height"] + GATE_TRACK0 + (max(line["gate_count"], 1) - 1) * TRACK + WIRE / 2


def draw_line(line, channel_nets):
    """Fingers, strips, gate heads and the in-row tracks of a placed line."""
    kind, y0, height = line["kind"], line["y0"], line["height"]
    boxes = [finger(kind, width, length, x, y0) for width, length, x in line["fingers"]]

    # strips down to their tracks
    for x, net in line["strips"]:
        y = line["track_y"]["sd", net]
        rect("Metal1", x - 0.08, y0 + 0.2, x + 0.08, y)
        via1(x, y)

    # gate heads up to their tracks
    for x, width, length, net in line["gates"]:
        top_y, y = y0 + width, line["track_y"]["gate", net]
        head(x, top_y, length)
        rect("Metal1", x - WIRE / 2, top_y + 0.22, x + WIRE / 2, y)
        via1(x, y)

    # dummy gates over to the strip on their left
    for x, width, length, strip_x in line["dummies"]:
        top_y = y0 + width
        head(x, top_y, length)
        rect("Metal1", strip_x - 0.08, top_y - 0.2, strip_x + 0.08, top_y + 0.48)
        rect("Metal1", strip_x - 0.08, top_y + 0.22, x + WIRE / 2, top_y + 0.48)

    # tracks that stay in the stack; a channel net's is drawn with its stub
    for key in line["tracks"]:
        if key[1] not in channel_nets:
            low, high = span(line, key, channel_nets, None)
            y = line["track_y"][key]
            rect("Metal2", low - 0.15, y - WIRE / 2, high + 0.15, y + WIRE / 2)

    content = pya.DBox()
    for box in boxes:
        content += box

    # one pSD over the islands and their gate heads
    if kind == "pmos":
        rect("pSD", content.left, y0 - 0.3, content.right, y0 + height + 0.2 + HEAD + 0.3)
    return pya.DBox(content.left, y0 - line_below(line), content.right, y0 + line_above(line))


def head(x, top_y, length):
    """Poly above a finger to a contacted head."""
    rect("GatPoly", x - length / 2, top_y, x + length / 2, top_y + 0.2)
    rect("GatPoly", x - max(length, HEAD) / 2, top_y + 0.2, x + max(length, HEAD) / 2, top_y + 0.2 + HEAD)
    square("Cont", x, top_y + 0.2 + HEAD / 2, CUT)


def tap_ring(kind, box):
    """A substrate or well tie around box: diffusion, contacts and Metal1."""
    outer = box.enlarged(RING_MARGIN + RING, RING_MARGIN + RING)
    inner = box.enlarged(RING_MARGIN, RING_MARGIN)
    middle = outer.enlarged(-RING / 2, -RING / 2)
    top.shapes(layer["Activ"]).insert(region(outer) - region(inner))
    top.shapes(layer["Metal1"]).insert(region(middle.enlarged(RING_METAL / 2, RING_METAL / 2))
                                       - region(middle.enlarged(-RING_METAL / 2, -RING_METAL / 2)))
    if kind == "nmos":
        top.shapes(layer["pSD"]).insert(region(outer.enlarged(0.1, 0.1)) - region(inner.enlarged(-0.1, -0.1)))
    for y in (middle.bottom, middle.top):
        x = middle.left + 0.4
        while x < middle.right - 0.4:
            square("Cont", x, y, CUT)
            x += 0.5
    for x in (middle.left, middle.right):
        y = middle.bottom + 0.4
        while y < middle.top - 0.4:
            square("Cont", x, y, CUT)
            y += 0.5
    return outer, middle


def tie_strip(left, right, y):
    """A well tie across the unit array between two of its rows, joined to the
    ring at both ends: the middle rows lie too far from the ring alone (LU.a)."""
    rect("Activ", left, y - RING / 2, right, y + RING / 2)
    rect("Metal1", left, y - RING_METAL / 2, right, y + RING_METAL / 2)
    x = left + 0.4
    while x < right - 0.4:
        square("Cont", x, y, CUT)
        x += 0.5


# ---- Resistors and capacitors ----------------------------------------------

def stripe(width, length, bends):
    """PCell l of one stripe. Magic's centre line, which LVS reads, and the
    model's length, which counts a bend shorter, straddle the schematic's l."""
    return snap((length - bends * (width + width / KAPPA + STRIPE_SPACE)) / (bends + 1))


def draw_bank(names, side, x_edge, y0):
    """Resistors one above the other, stripes along the row, pads towards the channel."""
    rotation = pya.DTrans.R270 if side == "right" else pya.DTrans.R90
    pads, boxes, y = [], [], y0
    for name in names:
        plus, minus, _, width, length, bends = RESISTORS[name]
        params = {"w": f"{width:g}u", "l": f"{stripe(width, length, bends):g}u", "b": str(bends),
                  "ps": f"{STRIPE_SPACE:g}u"}
        cell = pcell("rppd", params)
        turned = cell.dbbox().transformed(pya.DTrans(rotation))
        dx = x_edge - turned.left if side == "right" else x_edge - turned.right
        transform = pya.DTrans(rotation, dx, y - turned.bottom)
        boxes.append(place(cell, transform))
        ends = sorted((shape.dbbox() for shape in cell.shapes(layer["Metal1.pin"]).each()), key=lambda box: box.left)
        if len(ends) != 2:
            fail(f"the rppd PCell of {name} has {len(ends)} pins, not 2")
        for net, end in zip((plus, minus), ends):
            centre = end.transformed(transform).center()
            via1(centre.x, centre.y)
            pads.append((net, centre.y, centre.x))
        y = boxes[-1].top + ROW_GAP
    content = pya.DBox()
    for box in boxes:
        content += box
    return content, pads


def via_stack(top_layer, x, y):
    params = {"b_layer": "Metal2", "t_layer": top_layer, "vn_columns": 2, "vn_rows": 2}
    return place(pcell("via_stack", params), pya.DTrans(x, y))


def draw_caps(names, side, x_edge, y0):
    """MIMs side by side from the channel edge outwards. Each plate leaves on a
    tab towards the channel and drops to Metal2 there; the top plate's stack
    lands on Metal5 clear of the bottom plate. The pads of a far MIM sit above
    the nearer ones, so its stubs pass over them."""
    if side != "left":
        fail("MIMs are drawn in the left stack only")
    pads, boxes, edge, floor = [], [], x_edge, y0
    for name in names:
        plate, bottom, width, length = CAPACITORS[name]
        x = edge - 0.82 - PLATE_TAB - width
        boxes.append(place(pcell("cmim", {"w": f"{width:g}u", "l": f"{length:g}u"}), pya.DTrans(x, y0 + 0.6)))
        bottom_y = max(y0 + 0.6 + 0.3 * length, floor + 1.5)
        plate_y = max(y0 + 0.6 + 0.7 * length, bottom_y + 3)

        # bottom plate: a Metal5 tab and its stack
        boxes.append(rect("Metal5", x + width, bottom_y - 0.4, x + width + 1.95, bottom_y + 0.4))
        via_stack("Metal5", x + width + 1.6, bottom_y)
        pads.append((bottom, bottom_y, x + width + 1.6))

        # top plate: a TopMetal1 tab over the plate's edge
        boxes.append(rect("TopMetal1", x + width - 1.5, plate_y - 0.82, x + width + PLATE_TAB + 0.82, plate_y + 0.82))
        boxes.append(via_stack("TopMetal1", x + width + PLATE_TAB, plate_y))
        pads.append((plate, plate_y, x + width + PLATE_TAB))

        floor = y0 + length + 2.2
        edge = x - 0.6 - CAP_GAP
    content = pya.DBox()
    for box in boxes:
        content += box
    return content, pads


# ---- Stacks ----------------------------------------------------------------

def stack_lines(rows, side, edge):
    """Plan the x of every transistor line; passive rows stay as they are."""
    inner = edge - RING_MARGIN - RING if side == "left" else edge + RING_MARGIN + RING
    sliced_rows = [slices(islands) for kind, islands in rows if kind in ("nmos", "pmos") and "|" in islands]
    count = max((len(groups) for groups in sliced_rows), default=0)
    widths = [max((slice_width(groups[n]) for groups in sliced_rows if n < len(groups)), default=0)
              for n in range(count)]
    planned = []
    for kind, islands in rows:
        if kind in ("rppd", "cmim"):
            planned.append((kind, islands, []))
            continue
        texts = islands if kind == "array" else [islands]
        lines = []
        for text in texts:
            items = [text] if isinstance(text, str) else text
            groups = slices(items)
            if len(groups) > 1:
                offsets = [sum(widths[:n]) + SLICE_GAP * n for n in range(len(groups))]
                total = offsets[-1] + widths[len(groups) - 1]
            else:
                offsets, total = [0.0], slice_width(groups[0])
            x0 = inner - total if side == "left" else inner
            lines.append(plan_line("pmos" if kind == "array" else kind, items, x0, offsets))
        planned.append((kind, islands, lines))
    return planned


def choose_straps(planned, strap_nets):
    """An x for each strap net, clear of the straps whose rows it shares; the
    net's tracks are stretched to reach it."""
    flat = [line for _, _, lines in planned for line in lines]
    chosen = {}
    for net in sorted(strap_nets):
        held = [(n, line, key) for n, line in enumerate(flat) for key in line["tracks"] if key[1] == net]
        rows = (min(n for n, *_ in held), max(n for n, *_ in held))
        xs = sorted({x for _, line, key in held for x in line["tracks"][key]})
        candidates = set(xs) | {snap((a + b) / 2) for a, b in zip(xs, xs[1:])}
        candidates |= {snap(x + d) for x in xs for d in (-0.35, 0.35, -0.7, 0.7)}

        def cost(x):
            return sum(max(0, min(line["tracks"][key]) - x) + max(0, x - max(line["tracks"][key]))
                       for _, line, key in held)

        middle = (xs[0] + xs[-1]) / 2
        for x in sorted(candidates, key=lambda x: (round(cost(x), 3), abs(x - middle))):
            if all(abs(x - other) >= STRAP for other, low, high in chosen.values()
                   if low <= rows[1] and rows[0] <= high):
                break
        else:
            fail(f"no room for the strap of {net}")
        chosen[net] = (x, *rows)
        for _, line, key in held:
            line["tracks"][key].append(x)
    return {net: x for net, (x, *_) in chosen.items()}


def draw_stack(planned, side, edge, channel_nets):
    """Rows bottom to top against the channel edge; side 'left' lies left of it."""
    y, connections, wells, previous, drawn = 0.0, [], [], None, []
    for kind, islands, lines in planned:
        well_kind = "pmos" if kind in ("pmos", "array") else "nmos"
        if previous and (previous == "pmos") != (well_kind == "pmos"):
            y += WELL_GAP
        previous = well_kind
        inner = edge - RING_MARGIN - RING if side == "left" else edge + RING_MARGIN + RING
        ties = []
        if kind in ("rppd", "cmim"):
            draw = draw_bank if kind == "rppd" else draw_caps
            if kind == "rppd" and any(RESISTORS[name][2] != "VSS" for name in islands):
                fail("a resistor body other than VSS has no tie here")
            content, pads = draw(islands, side, inner, y + RING + RING_MARGIN)
            connections += pads
        else:
            base = y + RING + RING_MARGIN
            content, ties = pya.DBox(), []
            for line in lines:
                if kind == "array":
                    line["sd_count"] = max(other["sd_count"] for other in lines)
                    line["gate_count"] = max(other["gate_count"] for other in lines)
                place_line(line, base + line_below(line))
                content += draw_line(line, channel_nets)
                base = line["y0"] + line_above(line) + ARRAY_GAP
                ties.append(base - ARRAY_GAP / 2)
                for (use, net), track in line["track_y"].items():
                    if net in channel_nets:
                        xs = line["tracks"][use, net]
                        connections.append((net, track, min(xs) if side == "left" else max(xs)))
                drawn.append(line)
        if kind == "cmim":
            y = content.top + ROW_GAP
            continue
        outer, middle = tap_ring(well_kind, content)
        for tie in ties[:-1]:
            tie_strip(middle.left, middle.right, tie)
        supply = "VDD" if well_kind == "pmos" else "VSS"
        ring_x = middle.right if side == "left" else middle.left
        via1(ring_x, middle.bottom)
        connections.append((supply, middle.bottom, ring_x))
        if well_kind == "pmos":
            wells.append(outer.enlarged(WELL_MARGIN, WELL_MARGIN))
        y = outer.top + ROW_GAP + (WELL_GAP if well_kind == "pmos" else 0)
    return connections, wells, drawn


def draw_straps(drawn, straps):
    for net, x in straps.items():
        ys = [line["track_y"][key] for line in drawn for key in line["track_y"] if key[1] == net]
        rect("Metal3", x - WIRE / 2, min(ys) - 0.15, x + WIRE / 2, max(ys) + 0.15)
        for y in ys:
            via2(x, y)


def draw_channel(connections, side, x0):
    """One Metal3 column for each net; Metal2 from each row out to its net's column."""
    nets = sorted({net for net, *_ in connections}, key=lambda net: (net not in ("VSS", "VDD"), net))
    if side == "right":
        nets.reverse()
    column_x = {net: x0 + n * COLUMN for n, net in enumerate(nets)}
    reach = {}
    for net, y, inner_x in connections:
        x = column_x[net]
        rect("Metal2", min(inner_x, x) - 0.15, y - WIRE / 2, max(inner_x, x) + 0.15, y + WIRE / 2)
        via2(x, y)
        low, high = reach.get(net, (y, y))
        reach[net] = (min(low, y), max(high, y))
    return column_x, reach


def classify():
    """Channel nets: ports, and nets held by both stacks or by a passive row or
    across one. A net held in one stack only, by two tracks or more, is
    strapped on Metal3 inside its stack; one of a single track stays there."""
    held = {}
    for side, rows in (("left", LEFT), ("right", RIGHT)):
        n = 0
        for kind, islands in rows:
            for tracks in line_nets(kind, islands):
                for use, net in tracks:
                    held.setdefault(net, []).append((side, n, use, kind in ("rppd", "cmim")))
                n += 1
    if missing := set(PORTS) - set(held):
        fail(f"no row reaches the ports {', '.join(sorted(missing))}")
    passive = {(side, n) for net, places in held.items() for side, n, _, is_passive in places if is_passive}
    channel, strap = set(PORTS), set()
    for net, places in held.items():
        if net in channel or len(places) < 2:
            continue
        sides = {side for side, *_ in places}
        lines = [n for _, n, *_ in places]
        side = next(iter(sides))
        crosses = any((side, n) in passive for n in range(min(lines), max(lines) + 1))
        if len(sides) > 1 or crosses:
            channel.add(net)
        else:
            strap.add(net)
    return held, channel, strap


def build():
    held, channel_nets, strap_nets = classify()
    left_nets = {net for net in channel_nets if any(side == "left" for side, *_ in held[net])} | {"VSS"}
    right_nets = {net for net in channel_nets if any(side == "right" for side, *_ in held[net])} | {"VSS"}
    left_nets |= {"VDD"} if any(kind in ("pmos", "array") for kind, _ in LEFT) else set()
    right_nets |= {"VDD"} if any(kind in ("pmos", "array") for kind, _ in RIGHT) else set()

    channel_left = 0.6
    channel_right = channel_left + len(left_nets) * COLUMN + 0.6
    right_edge = channel_right + len(right_nets) * COLUMN + 0.6
    stacks = {}
    for side, rows, edge in (("left", LEFT, 0.0), ("right", RIGHT, right_edge)):
        planned = stack_lines(rows, side, edge)
        straps = choose_straps(planned, {net for net in strap_nets if held[net][0][0] == side})
        for _, _, lines in planned:
            for line in lines:
                assign_levels(line, channel_nets, side)
        connections, wells, drawn = draw_stack(planned, side, edge, channel_nets)
        draw_straps(drawn, straps)
        stacks[side] = connections, wells
    left_x, left_span = draw_channel(stacks["left"][0], "left", channel_left)
    right_x, right_span = draw_channel(stacks["right"][0], "right", channel_right)

    # bridges over the channel on Metal4, each where its two columns come closest
    wanted = {}
    for net in set(left_x) & set(right_x):
        (low_a, high_a), (low_b, high_b) = left_span[net], right_span[net]
        wanted[net] = min(max(low_a, low_b), min(high_a, high_b))
    bridge_y = -1e9
    for net in sorted(wanted, key=lambda net: (wanted[net], net)):
        bridge_y = max(wanted[net], bridge_y + TRACK)
        for column_x, span in ((left_x, left_span), (right_x, right_span)):
            low, high = span[net]
            span[net] = (min(low, bridge_y), max(high, bridge_y))
            via3(column_x[net], bridge_y)
        rect("Metal4", left_x[net] - 0.15, bridge_y - WIRE / 2, right_x[net] + 0.15, bridge_y + WIRE / 2)

    # columns; a port's reaches at least 2 um, to hold its pin
    for net in PORTS:
        span = left_span if net in left_x else right_span
        low, high = span[net]
        span[net] = (low, max(high, low + 2))
    for column_x, span in ((left_x, left_span), (right_x, right_span)):
        for net, (low, high) in span.items():
            x = column_x[net]
            rect("Metal3", x - WIRE / 2, low - 0.15, x + WIRE / 2, max(high, low + 0.3) + 0.15)

    # wells
    for well in stacks["left"][1] + stacks["right"][1]:
        rect("NWell", well.left, well.bottom, well.right, well.top)

    # port labels on Metal3
    for net in PORTS:
        column_x, span = (left_x, left_span) if net in left_x else (right_x, right_span)
        x, (low, high) = column_x[net], span[net]
        rect("Metal3.pin", x - WIRE / 2, high - 1, x + WIRE / 2, high)
        top.shapes(layer["Metal3.text"]).insert(pya.DText(net, x, high - 0.5))


def check_devices():
    counted = dict.fromkeys(DEVICES, 0)
    placed = dict.fromkeys(list(RESISTORS) + list(CAPACITORS), 0)
    for kind, islands in LEFT + RIGHT:
        if kind in ("rppd", "cmim"):
            table = RESISTORS if kind == "rppd" else CAPACITORS
            for name in islands:
                if name not in table:
                    fail(f"the {kind} row names {name}, which its table lacks")
                placed[name] += 1
            continue
        for text in islands:
            if text == "|":
                continue
            for name in parse(text)[1]:
                if name != "*":
                    if DEVICES[name][0] != ("pmos" if kind == "array" else kind):
                        fail(f"{name} is a {DEVICES[name][0]} in a {kind} row")
                    counted[name] += 1
    wrong = [f"{name} {count} of {DEVICES[name][6]}" for name, count in counted.items() if count != DEVICES[name][6]]
    wrong += [f"{name} {count} of 1" for name, count in placed.items() if count != 1]
    if wrong:
        fail("devices drawn do not match the device tables: " + ", ".join(wrong))


if "gds" not in globals():
    fail("name the output with -rd gds=PATH")
check_devices()
build()
box = top.dbbox()
print(f"dac: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
layout.write(gds)

if "png" in globals():
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
    view.max_hier()
    view.zoom_fit()
    # twice core's width: the cell is more than five times as wide as it is tall
    view.save_image(png, 1800, int(1800 * box.height() / box.width()))
