# ---------------------------------------------------------------------------
# rgc.py  Drawn rgc: cascode, VS replica and copy mirror
# ---------------------------------------------------------------------------
# Run: klayout -zz -r layout/rgc.py -rd gds=build/gds/rgc.gds -rd png=doc/rgc_layout.png
# with KLAYOUT_PATH set to the kit's klayout folder, so that SG13_dev loads.
import sys

import pya

# ---- Devices ---------------------------------------------------------------
# Sizes as in xschem/rgc.sch; w is the total width.
DEVICES = {
    #  name    type    drain  gate     source  w     l     ng
    "XMC":  ("nmos", "DC",  "GC",    "S",    80,   0.3,  16),
    "XRC":  ("nmos", "VDD", "GR",    "VS",   40,   0.3,  8),
    "XMA":  ("nmos", "GC",  "SA",    "VSS",  2,    0.5,  1),
    "XRA":  ("nmos", "GR",  "VS",    "VSS",  2,    0.5,  1),
    "XSS":  ("nmos", "S",   "VBN",   "VSS",  12,   1,    12),
    "XRS":  ("nmos", "VS",  "VBN",   "VSS",  12,   1,    12),
    "XCGC": ("nmos", "GC",  "PWRDN", "VSS",  0.5,  0.5,  1),
    "XCGR": ("nmos", "GR",  "PWRDN", "VSS",  0.5,  0.5,  1),
    "XMAL": ("pmos", "GC",  "VBTP",  "VDD",  2,    1,    1),
    "XRL":  ("pmos", "GR",  "VBTP",  "VDD",  2,    1,    1),
    "XPR":  ("pmos", "PRD", "DC",    "VDD",  36,   0.5,  6),
    "XP1":  ("pmos", "IS1", "DC",    "VDD",  18,   0.5,  3),
    "XP2":  ("pmos", "IS2", "DF",    "VDD",  36,   0.5,  6),
}
# XRF folds once. Folded three times, its centre line, which LVS reads, lies
# 2.9 % over the schematic's l, past the 1 % that LVS allows.
RESISTORS = {
    #  name    plus   minus  body   w    l    bends
    "XRPR": ("PRD", "DC",  "VSS", 1,   5,   0),
    "XRF":  ("DF",  "DC",  "VSS", 1,   48,  1),
}
CAPACITORS = {
    #  name    top   bottom  w    l
    "XCC":  ("GC", "VSS",  4,   4),
    "XRCC": ("GR", "VSS",  10,  10),
}
PORTS = ["VDD", "VSS", "S", "SA", "VS", "VBN", "VBTP", "IS1", "IS2", "PWRDN"]

# ---- Rows ------------------------------------------------------------------
# An island is its diffusion strips and gate fingers in turn, left to right;
# "*" is a dummy finger, tied with its gate to the strips on either side.
# Islands of a row share their bottom edge. Stacks are listed bottom to top.
# A row of kind "rppd" names resistors, drawn one above the other, and one of
# kind "cmim" capacitors, drawn side by side.

# sinks: the two rows mirror each other, so XSS and XRS share one centroid
SINK_A = "XSS S XSS VSS "
SINK_B = "XRS VS XRS VSS "

# copy mirror: the odd finger of XP1 shares its drain strip with the end
# dummy, so no order centres all three. XPR and XP2 lie 0.17 finger left of
# the island's centre and XP1 0.67 finger right of it.
MIRROR = ("IS1 * IS1 XP1 VDD XP2 IS2 XP2 VDD XPR PRD XPR VDD XP2 IS2 XP2 VDD XPR PRD XPR "
          "VDD XPR PRD XPR VDD XP1 IS1 XP1 VDD XP2 IS2 XP2 VDD * VDD")

LEFT = [
    ("nmos", ["VSS * VSS " + SINK_A + SINK_B * 2 + SINK_A * 2 + SINK_B + "* VSS"]),
    ("nmos", ["VSS * VSS " + SINK_B + SINK_A * 2 + SINK_B * 2 + SINK_A + "* VSS"]),
    ("nmos", ["VDD * VDD " + "XRC VS XRC VDD " * 4 + "* VDD", "S * S " + "XMC DC XMC S " * 8 + "* S"]),
    ("nmos", ["GC XCGC VSS XCGR GR", "GC * GC XMA VSS XRA GR * GR"]),
]
RIGHT = [
    ("rppd", ["XRPR", "XRF"]),
    ("pmos", [MIRROR, "GC * GC XMAL VDD XRL GR * GR"]),
    ("cmim", ["XCC", "XRCC"]),
]

# ---- Rules and pitches (um) ------------------------------------------------
GRID = 0.005
STRIP = 0.30           # PCell Activ beyond the gate pitch: contact row and enclosures
ISLAND_GAP = 0.8
TRACK = 0.5            # Metal2 tracks in a row
COLUMN = 0.7           # Metal3 columns, spaced to keep coupling down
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
WELL_MARGIN = 0.5
WELL_GAP = 1.2
STRIPE_SPACE = 0.18    # the PCell's ps
KAPPA = 1.85           # the rppd model's bend factor
RESISTOR_GAP = 0.6
PLATE = 0.6            # Metal5 bottom plate beyond the MIM
TOP_VIA = 0.42         # TopVia1, enclosed 0.42 by TopMetal1 and 0.1 by Metal5
LEAD = 1.64            # TopMetal1 width
PAD_REACH = 1.2        # plate edge to the pad column's vias
CAP_GAP = 1.2          # keeps a top plate 1.64 from the next lead

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "Metal1.pin": (8, 2), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("rgc")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
pcells = {}


def fail(message):
    # klayout -r exits 0 on SystemExit with a message, so leave through sys.exit(1)
    sys.stderr.write(f"rgc.py: {message}\n")
    sys.exit(1)


def snap(value):
    return round(value / GRID) * GRID


def rect(name, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layer[name]).insert(box)
    return box


def square(name, x, y, size):
    return rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def finger(kind, width, length, x, y):
    key = (kind, width, length)
    if key not in pcells:
        params = {"w": f"{width:g}u", "l": f"{length:g}u", "ng": "1"}
        pcells[key] = layout.create_cell(kind, "SG13_dev", params)
        if pcells[key] is None:
            fail("the kit's PCell library SG13_dev is not loaded: set KLAYOUT_PATH")
    top.insert(pya.DCellInstArray(pcells[key].cell_index(), pya.DTrans(x, y)))
    return pcells[key].dbbox().moved(x, y)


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


def draw_row(kind, islands, x0, y0):
    """Draw one row of islands from (x0, y0) at the diffusion's bottom left; return its tracks."""
    parsed = [parse(text) for text in islands]
    height = max(width for _, _, width, _ in parsed)
    strips_at, gates_at, boxes, x = [], [], [], x0

    # fingers
    for strips, fingers, width, length in parsed:
        step = pitch(length)
        for n, name in enumerate(fingers):
            boxes.append(finger(kind, width, length, x + n * step, y0))
            gate_x = x + n * step + 0.34 + length / 2
            gates_at.append((gate_x, width, length, strips[n] if name == "*" else DEVICES[name][2]))
        strips_at += [(x + n * step + 0.15, net) for n, net in enumerate(strips)]
        x += len(fingers) * step + STRIP + ISLAND_GAP

    # tracks
    sd_nets = list(dict.fromkeys(net for _, net in strips_at))
    gate_nets = list(dict.fromkeys(net for *_, net in gates_at))
    track_y = {("sd", net): y0 + SD_TRACK0 - k * TRACK for k, net in enumerate(sd_nets)}
    track_y |= {("gate", net): y0 + height + GATE_TRACK0 + k * TRACK for k, net in enumerate(gate_nets)}
    reach = {key: [] for key in track_y}

    # strips down to their tracks
    for strip_x, net in strips_at:
        y = track_y["sd", net]
        rect("Metal1", strip_x - 0.08, y0 + 0.2, strip_x + 0.08, y)
        via1(strip_x, y)
        reach["sd", net].append(strip_x)

    # gate heads up to their tracks
    for gate_x, width, length, net in gates_at:
        top_y, y = y0 + width, track_y["gate", net]
        rect("GatPoly", gate_x - length / 2, top_y, gate_x + length / 2, top_y + 0.2)
        rect("GatPoly", gate_x - max(length, HEAD) / 2, top_y + 0.2, gate_x + max(length, HEAD) / 2, top_y + 0.2 + HEAD)
        square("Cont", gate_x, top_y + 0.2 + HEAD / 2, CUT)
        rect("Metal1", gate_x - WIRE / 2, top_y + 0.22, gate_x + WIRE / 2, y)
        via1(gate_x, y)
        reach["gate", net].append(gate_x)

    content = pya.DBox()
    for box in boxes:
        content += box

    # one pSD over the islands and their gate heads
    if kind == "pmos":
        rect("pSD", content.left, y0 - 0.3, content.right, y0 + height + 0.2 + HEAD + 0.3)

    # outline with the tracks
    low = min(track_y.values()) - WIRE / 2
    high = max(track_y.values()) + WIRE / 2
    content += pya.DBox(content.left, low, content.right, high)
    return content, track_y, reach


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


# ---- Resistors -------------------------------------------------------------

def stripe(width, length, bends):
    """PCell l of one stripe. Magic's centre line, which LVS reads, and the
    model's length, which counts a bend shorter, straddle the schematic's l."""
    return snap((length - bends * (width + width / KAPPA + STRIPE_SPACE)) / (bends + 1))


def draw_bank(names, side, x_edge, y0):
    """Resistors one above the other, pads towards the channel. A folded one
    lies along the row. A straight one stands upright, so that its two pads
    lie at different heights."""
    pads, boxes, y = [], [], y0
    for name in names:
        plus, minus, _, width, length, bends = RESISTORS[name]
        if bends % 2 == 0 and bends:
            fail(f"{name} folds an even number of times, which puts its pads on opposite sides")
        params = {"w": f"{width:g}u", "l": f"{stripe(width, length, bends):g}u", "b": str(bends),
                  "ps": f"{STRIPE_SPACE:g}u"}
        cell = layout.create_cell("rppd", "SG13_dev", params)
        if cell is None:
            fail("the kit's PCell library SG13_dev is not loaded: set KLAYOUT_PATH")
        rotation = pya.DTrans.R0
        if bends:
            rotation = pya.DTrans.R270 if side == "right" else pya.DTrans.R90
        turned = cell.dbbox().transformed(pya.DTrans(rotation))
        dx = x_edge - turned.left if side == "right" else x_edge - turned.right
        place = pya.DTrans(rotation, dx, y - turned.bottom)
        top.insert(pya.DCellInstArray(cell.cell_index(), place))
        boxes.append(cell.dbbox().transformed(place))
        ends = sorted((shape.dbbox() for shape in cell.shapes(layer["Metal1.pin"]).each()),
                      key=lambda box: (box.left, box.bottom))
        if len(ends) != 2:
            fail(f"the rppd PCell of {name} has {len(ends)} pins, not 2")
        for net, end in zip((plus, minus), ends):
            centre = end.transformed(place).center()
            via1(centre.x, centre.y)
            pads.append((net, centre.y, centre.x))
        y = boxes[-1].top + RESISTOR_GAP
    content = pya.DBox()
    for box in boxes:
        content += box
    return content, pads


# ---- Capacitors ------------------------------------------------------------

def via_stack(x, y):
    """Metal2 up to Metal5 at one point."""
    via2(x, y)
    square("Metal3", x, y, 0.5)
    via3(x, y)
    square("Metal4", x, y, 0.5)
    square("Via4", x, y, VIA)


def draw_caps(names, side, x_edge, y0):
    """MIMs side by side, each with a pad column on its channel side: a Metal5
    tab off the bottom plate at its foot, and near its head a TopMetal1 lead
    from the top plate down through TopVia1. Both pads go down to Metal2."""
    toward = -1 if side == "right" else 1
    pads, boxes, x = [], [], x_edge
    for name in names:
        plus, minus, width, length = CAPACITORS[name]
        cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{width:g}u", "l": f"{length:g}u"})
        if cell is None:
            fail("the kit's PCell library SG13_dev is not loaded: set KLAYOUT_PATH")
        pad_x = x - toward * (TOP_VIA / 2 + TOP_VIA)
        edge = pad_x - toward * PAD_REACH
        left = edge + PLATE if toward < 0 else edge - PLATE - width
        bottom = y0 + PLATE
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(left, bottom)))
        plate = cell.dbbox().moved(left, bottom)

        # bottom plate
        rect("Metal5", edge, y0, pad_x + toward * 0.3, y0 + 1.0)
        via_stack(pad_x, y0 + 0.5)
        pads.append((minus, y0 + 0.5, pad_x))

        # top plate
        lead_top = bottom + length - 0.2
        centre = lead_top - LEAD / 2
        rect("TopMetal1", x, lead_top - LEAD, edge - toward * (PLATE + 1.2), lead_top)
        square("TopVia1", pad_x, centre, TOP_VIA)
        rect("Metal5", pad_x - 0.45, centre - 1.2, pad_x + 0.45, centre + TOP_VIA / 2 + 0.1)
        via_stack(pad_x, centre - 0.9)
        pads.append((plus, centre - 0.9, pad_x))

        boxes.append(plate + pya.DBox(x, y0, edge, plate.top))
        x = plate.right + CAP_GAP if toward < 0 else plate.left - CAP_GAP
    content = pya.DBox()
    for box in boxes:
        content += box
    return content, pads


# ---- Stacks ----------------------------------------------------------------

def row_nets(kind, islands):
    """The (use, net) tracks that a row holds."""
    if kind == "rppd":
        return {("pad", net) for name in islands for net in RESISTORS[name][:2]}
    if kind == "cmim":
        return {("pad", net) for name in islands for net in CAPACITORS[name][:2]}
    tracks = set()
    for strips, fingers, _, _ in map(parse, islands):
        tracks |= {("sd", net) for net in strips}
        tracks |= {("gate", strips[n] if name == "*" else DEVICES[name][2]) for n, name in enumerate(fingers)}
    return tracks


def row_width(islands):
    widths = [len(fingers) * pitch(length) + STRIP for _, fingers, _, length in map(parse, islands)]
    return sum(widths) + ISLAND_GAP * (len(widths) - 1)


def draw_stack(rows, side, edge, channel_nets):
    """Rows bottom to top against the channel edge; side 'left' lies left of it.
    A net of one track alone stays in its row; the others go out to the channel."""
    y, connections, wells, previous = 0.0, [], [], None
    for kind, islands in rows:
        if previous and (previous == "pmos") != (kind == "pmos"):
            y += WELL_GAP
        previous = kind
        inner = edge - RING_MARGIN - RING if side == "left" else edge + RING_MARGIN + RING
        if kind == "cmim":
            content, pads = draw_caps(islands, side, inner, y)
            connections += pads
            y = content.top + ROW_GAP
            continue
        if kind == "rppd":
            if any(RESISTORS[name][2] != "VSS" for name in islands):
                fail("a resistor body other than VSS has no tie here")
            content, pads = draw_bank(islands, side, inner, y + RING + RING_MARGIN)
            connections += pads
        else:
            x0 = inner - row_width(islands) if side == "left" else inner
            sd_count = len({net for text in islands for net in parse(text)[0]})
            y0 = y + RING + RING_MARGIN - SD_TRACK0 + (sd_count - 1) * TRACK + WIRE / 2
            content, track_y, reach = draw_row(kind, islands, x0, y0)
            for (use, net), track in track_y.items():
                xs = reach[use, net]
                if net in channel_nets:
                    connections.append((net, track, min(xs) if side == "left" else max(xs)))
                else:
                    middle = (min(xs) + max(xs)) / 2
                    half = max((max(xs) - min(xs)) / 2, 0.3)
                    rect("Metal2", middle - half - 0.15, track - WIRE / 2, middle + half + 0.15, track + WIRE / 2)
        outer, middle = tap_ring("pmos" if kind == "pmos" else "nmos", content)
        supply = "VDD" if kind == "pmos" else "VSS"
        ring_x = middle.right if side == "left" else middle.left
        via1(ring_x, middle.bottom)
        connections.append((supply, middle.bottom, ring_x))
        if kind == "pmos":
            wells.append(outer.enlarged(WELL_MARGIN, WELL_MARGIN))
        y = outer.top + ROW_GAP + (WELL_GAP if kind == "pmos" else 0)
    return connections, wells, y


def draw_channel(connections, side, x0):
    """One Metal3 column for each net; Metal2 from each row out to its net's column."""
    nets = sorted({net for net, *_ in connections}, key=lambda net: (net not in ("VSS", "VDD"), net))
    if side == "right":
        nets.reverse()
    column_x = {net: x0 + n * COLUMN for n, net in enumerate(nets)}
    span = {}
    for net, y, inner_x in connections:
        x = column_x[net]
        rect("Metal2", min(inner_x, x) - 0.15, y - WIRE / 2, max(inner_x, x) + 0.15, y + WIRE / 2)
        via2(x, y)
        low, high = span.get(net, (y, y))
        span[net] = (min(low, y), max(high, y))
    return column_x, span


def build():
    # nets that leave their row: ports, supplies, and any net of two tracks or more
    tracks = {}
    for side, rows in (("left", LEFT), ("right", RIGHT)):
        for n, (kind, islands) in enumerate(rows):
            for use, net in row_nets(kind, islands):
                tracks.setdefault(net, set()).add((side, n, use))
    if missing := set(PORTS) - set(tracks):
        fail(f"no row reaches the ports {', '.join(sorted(missing))}")
    channel_nets = set(PORTS) | {net for net, held in tracks.items() if len(held) > 1}
    left_nets = {net for net in channel_nets if any(side == "left" for side, *_ in tracks.get(net, ()))} | {"VSS"}
    right_nets = {net for net in channel_nets if any(side == "right" for side, *_ in tracks.get(net, ()))} | {"VSS"}
    left_nets |= {"VDD"} if any(kind == "pmos" for kind, _ in LEFT) else set()
    right_nets |= {"VDD"} if any(kind == "pmos" for kind, _ in RIGHT) else set()

    left_connections, left_wells, left_top = draw_stack(LEFT, "left", 0.0, channel_nets)
    channel_left = 0.6
    channel_right = channel_left + len(left_nets) * COLUMN + 0.6
    right_edge = channel_right + len(right_nets) * COLUMN + 0.6
    right_connections, right_wells, right_top = draw_stack(RIGHT, "right", right_edge, channel_nets)
    left_x, left_span = draw_channel(left_connections, "left", channel_left)
    right_x, right_span = draw_channel(right_connections, "right", channel_right)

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
    for well in left_wells + right_wells:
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
    tables = {"rppd": (RESISTORS, "resistor"), "cmim": (CAPACITORS, "capacitor")}
    for kind, islands in LEFT + RIGHT:
        if kind in tables:
            table, what = tables[kind]
            for name in islands:
                if name not in table:
                    fail(f"the {what} row names {name}, which the {what} table lacks")
                placed[name] += 1
            continue
        for text in islands:
            for name in parse(text)[1]:
                if name != "*":
                    if DEVICES[name][0] != kind:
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
print(f"rgc: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
layout.write(gds)

if "png" in globals():
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, int(900 * box.height() / box.width()))
