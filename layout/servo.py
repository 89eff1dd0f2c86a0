# ---------------------------------------------------------------------------
# servo.py  Drawn servo: sensing OTA, hold capacitors, steering
# ---------------------------------------------------------------------------
# Run: klayout -zz -r layout/servo.py -rd gds=build/gds/servo.gds -rd png=doc/servo_layout.png
# with KLAYOUT_PATH set to the kit's klayout folder, so that SG13_dev loads.
import sys

import pya

# ---- Devices ---------------------------------------------------------------
# Sizes as in xschem/servo.sch; w is the total width.
DEVICES = {
    #  name    type    drain  gate     source  w      l     ng
    # sensing pair and tail
    "XSA":  ("nmos", "DA",  "SP",    "TS",   20,    10,   4),
    "XSB":  ("nmos", "DB",  "SN",    "TS",   20,    10,   4),
    "XST":  ("nmos", "TS",  "VBN",   "TE",   0.5,   60,   1),
    "XSTE": ("nmos", "TE",  "EN",    "VSS",  1,     0.5,  1),
    # loads and copies
    "XPA":  ("pmos", "DA",  "DA",    "VDD",  8,     20,   1),
    "XPB":  ("pmos", "DB",  "DB",    "VDD",  8,     20,   1),
    "XQA1": ("pmos", "QA",  "DA",    "VDD",  2,     15,   1),
    "XQB1": ("pmos", "QB",  "DB",    "VDD",  2,     15,   1),
    "XQA2": ("pmos", "NA",  "DA",    "QA",   8,     5,    2),
    "XQB2": ("pmos", "O",   "DB",    "QB",   8,     5,    2),
    # mirror into O
    "XNA2": ("nmos", "NA",  "NA",    "NXA",  4,     10,   2),
    "XNB2": ("nmos", "O",   "NA",    "NXB",  4,     10,   2),
    "XNA1": ("nmos", "NXA", "NA",    "VSS",  1,     30,   1),
    "XNB1": ("nmos", "NXB", "NA",    "VSS",  1,     30,   1),
    # integrate switch and hold
    "XSW":  ("nmos", "O",   "AZG",   "HM",   0.5,   0.5,  1),
    "XSWE": ("nmos", "HM",  "PDB",   "H",    0.3,   0.3,  1),
    "XPHM": ("pmos", "HM",  "PDB",   "VDD",  0.3,   10,   1),
    # O held at H while XSW is open; XSW closes on AZ and EN
    "XSWB": ("nmos", "O",   "AZB",   "OB",   0.5,   0.5,  1),
    "XBT":  ("pmos", "BS",  "VBP",   "VDD",  0.5,   10,   1),
    "XBA":  ("pmos", "BD",  "H",     "BS",   2,     2,    1),
    "XBB":  ("pmos", "OB",  "OB",    "BS",   2,     2,    1),
    "XBM1": ("nmos", "BD",  "BD",    "VSS",  1,     2,    1),
    "XBM2": ("nmos", "OB",  "BD",    "VSS",  1,     2,    1),
    "XAIP": ("pmos", "AZB", "AZ",    "VDD",  0.3,   0.13, 1),
    "XAEP": ("pmos", "AZB", "EN",    "VDD",  0.3,   0.13, 1),
    "XAIN": ("nmos", "AZB", "AZ",    "AX",   0.3,   0.13, 1),
    "XAEN": ("nmos", "AX",  "EN",    "VSS",  0.3,   0.13, 1),
    "XAGP": ("pmos", "AZG", "AZB",   "VDD",  0.3,   0.13, 1),
    "XAGN": ("nmos", "AZG", "AZB",   "VSS",  0.3,   0.13, 1),
    # reference
    "XRT":  ("pmos", "VRD", "VR",    "RR",   2.6,   0.5,  1),
    "XHR":  ("nmos", "VRD", "PDB",   "VR",   0.5,   0.13, 1),
    "XRS":  ("nmos", "VR",  "VBN",   "VSS",  1,     12,   1),
    # fold-source slice steering
    "XUA":  ("pmos", "SA",  "VBP",   "VDD",  2,     1,    1),
    "XUB":  ("pmos", "SB",  "VBP",   "VDD",  2,     1,    1),
    "XTA":  ("pmos", "I3N", "H",     "SA",   20,    0.5,  4),
    "XTB":  ("pmos", "I3P", "VR",    "SB",   20,    0.5,  4),
    # power-down and wake-up
    "XDS":  ("pmos", "DL",  "VBP",   "VDD",  0.5,   20,   1),
    "XDR":  ("nmos", "DL",  "PWRDN", "VSS",  0.5,   0.5,  1),
    "XE1P": ("pmos", "DLB", "DL",    "VDD",  0.3,   1,    1),
    "XDF":  ("pmos", "DL",  "DLB",   "VDD",  0.3,   2,    1),
    "XE1N": ("nmos", "DLB", "DL",    "VSS",  0.3,   1,    1),
    "XE2P": ("pmos", "EN",  "DLB",   "VDD",  0.3,   0.13, 1),
    "XE2N": ("nmos", "EN",  "DLB",   "VSS",  0.3,   0.13, 1),
    "XIVP": ("pmos", "PDB", "PWRDN", "VDD",  0.6,   0.13, 1),
    "XIVN": ("nmos", "PDB", "PWRDN", "VSS",  0.3,   0.13, 1),
}
# Magic reads each bend about 0.23 um long, so the bends are few enough to
# keep every resistor within the 1 % that LVS allows.
RESISTORS = {
    #  name    plus   minus  body   w     l     bends
    "XRSP": ("OUTP", "SP",  "VSS", 0.5,  200,  3),
    "XRSN": ("OUTN", "SN",  "VSS", 0.5,  200,  3),
    "XRZ":  ("H",    "HC",  "VSS", 0.5,  193,  3),
    "XRD":  ("SA",   "SB",  "VSS", 0.5,  58,   1),
    "XRR":  ("VDD",  "RR",  "VSS", 0.5,  470,  9),
}
# MIM.g allows 5625 um2 of MIM in one device, so XCH and XCH2 are drawn as two
# pieces each. LVS adds parallel pieces by area; the band sets their shape.
CAPACITORS = {
    #  name    plus  minus  w     l     pieces
    "XCH":  ("HC", "VSS", 80,   80,   2),
    "XCH2": ("HC", "VSS", 80,   80,   2),
    "XCF":  ("H",  "VSS", 36,   36,   1),
    "XCR":  ("VR", "VSS", 40,   40,   1),
    "XDC":  ("DL", "VSS", 20,   20,   1),
}
PORTS = ["VDD", "VSS", "OUTP", "OUTN", "I3P", "I3N", "AZ", "VBN", "VBP", "PWRDN"]

# ---- Rows ------------------------------------------------------------------
# An island is its diffusion strips and gate fingers in turn, left to right;
# "*" is a dummy finger, tied with its gate to the strips on either side.
# Islands of a row share their bottom edge. Stacks are listed bottom to top.
# A row of kind "rppd" names resistors, drawn one above the other.

# sensing pair as a cross-quad over two rows
SENSE_AB = "TS * TS XSA DA XSA TS XSB DB XSB TS * TS"
SENSE_BA = "TS * TS XSB DB XSB TS XSA DA XSA TS * TS"

LEFT = [
    ("nmos", [SENSE_AB]),
    ("nmos", [SENSE_BA]),
    ("nmos", ["TS XST TE"]),
    ("nmos", ["NXA XNA1 VSS XNB1 NXB"]),
    ("nmos", ["NXA XNA2 NA XNA2 NXA", "NXB XNB2 O XNB2 NXB", "VR XRS VSS"]),
    ("pmos", ["DA * DA XPA VDD XPB DB * DB"]),
    ("pmos", ["QA XQA1 VDD XQB1 QB", "NA XQA2 QA XQA2 NA", "O XQB2 QB XQB2 O"]),
]
RIGHT = [
    ("rppd", ["XRSP", "XRSN", "XRZ", "XRD", "XRR"]),
    ("nmos", ["HM XSW O XSWB OB", "BD XBM1 VSS XBM2 OB", "AZB XAIN AX XAEN VSS XAGN AZG", "HM XSWE H", "TE XSTE VSS", "DL XDR VSS", "DLB XE1N VSS", "EN XE2N VSS XIVN PDB",
              "VRD XHR VR"]),
    ("pmos", ["SA * SA XTA I3N XTA SA XTA I3N XTA SA", "SB XTB I3P XTB SB XTB I3P XTB SB * SB",
              "SA * SA XUA VDD XUB SB * SB"]),
    ("pmos", ["DL XDS VDD", "DL XDF VDD", "VRD XRT RR", "DLB XE1P VDD", "EN XE2P VDD", "VDD XPHM HM", "PDB XIVP VDD",
              "BS XBT VDD", "BD XBA BS XBB OB", "AZB XAIP VDD XAEP AZB", "AZG XAGP VDD"]),
]

# MIM capacitors, left to right in one band above both stacks and all of one
# height, each piece with its top plate led down to the channel
BAND = ["XCH", "XCH2", "XCF", "XCR", "XDC"]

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
MIM_LARGEST = 5625     # MIM.g, um2 of one piece
MIM_GAP = 2.0          # between pieces
PLATE = 0.6            # the PCell's Metal5 beyond the MIM
SHEET_DROP = 1.2       # Metal5 sheet below the MIMs, holding the VSS vias
TAB = 1.64             # TopMetal1 tab to a top plate
TOP_VIA = 0.42
STUB = 0.6             # Metal4 stubs of the top plates

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "Metal1.pin": (8, 2), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("servo")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
pcells = {}


def fail(message):
    # klayout -r exits 0 on SystemExit with a message, so leave through sys.exit(1)
    sys.stderr.write(f"servo.py: {message}\n")
    sys.exit(1)


def snap(value):
    return round(value / GRID) * GRID


def rect(name, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layer[name]).insert(box)
    return box


def square(name, x, y, size):
    return rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(kind, width, length):
    key = (kind, width, length)
    if key not in pcells:
        params = {"w": f"{width:g}u", "l": f"{length:g}u", "ng": "1"}
        pcells[key] = layout.create_cell(kind, "SG13_dev", params)
        if pcells[key] is None:
            fail("the kit's PCell library SG13_dev is not loaded: set KLAYOUT_PATH")
    return pcells[key]


def finger(kind, width, length, x, y):
    cell = pcell(kind, width, length)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell.dbbox().moved(x, y)


def region(box):
    return pya.Region(pya.Box.from_dbox(box * (1 / layout.dbu)))


def pitch(kind, width, length):
    """Distance between the two contact rows of one finger, and the gate's
    offset from the cell's left edge. A finger under 0.3 um gets a wider
    dog-bone contact row, so both are read from the PCell."""
    cell = pcell(kind, width, length)
    contacts = [shape.dbbox().center().x for shape in cell.shapes(layer["Cont"]).each()]
    gate = pya.DBox()
    for shape in cell.shapes(layer["GatPoly"]).each():
        gate += shape.dbbox()
    return snap(max(contacts) - min(contacts)), gate.left


def via1(x, y):
    square("Via1", x, y, VIA)
    rect("Metal1", x - WIRE / 2, y - VIA / 2 - 0.05, x + WIRE / 2, y + VIA / 2 + 0.05)


def via2(x, y):
    square("Via2", x, y, VIA)


def via3(x, y):
    square("Via3", x, y, VIA)


def via4(x, y):
    square("Via4", x, y, VIA)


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
        step, gate_left = pitch(kind, width, length)
        for n, name in enumerate(fingers):
            boxes.append(finger(kind, width, length, x + n * step, y0))
            gate_x = x + n * step + gate_left + length / 2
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
    """Resistors one above the other, pads towards the channel. A bent resistor
    lies along the row with both pads at its channel end; a straight one stands
    upright with a pad at each end, so that its two Metal2 leads can't cross."""
    pads, boxes, y = [], [], y0
    for name in names:
        plus, minus, _, width, length, bends = RESISTORS[name]
        if bends % 2 == 0 and bends:
            fail(f"{name} has an even number of bends, so its pads lie at opposite ends")
        params = {"w": f"{width:g}u", "l": f"{stripe(width, length, bends):g}u", "b": str(bends),
                  "ps": f"{STRIPE_SPACE:g}u"}
        cell = layout.create_cell("rppd", "SG13_dev", params)
        if cell is None:
            fail("the kit's PCell library SG13_dev is not loaded: set KLAYOUT_PATH")
        if bends:
            rotation = pya.DTrans.R270 if side == "right" else pya.DTrans.R90
        else:
            rotation = pya.DTrans.R0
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

def draw_band(left, right, y0, stub_y):
    """The MIM pieces side by side from (left, y0), filling the width to right,
    on one Metal5 sheet; return their top-plate pads and the sheet's VSS row."""
    pieces = [(name, CAPACITORS[name][4]) for name in BAND for _ in range(CAPACITORS[name][4])]
    area = sum(CAPACITORS[name][2] * CAPACITORS[name][3] / count for name, count in pieces)
    room = right - left - 2 * PLATE - (len(pieces) - 1) * MIM_GAP
    height = snap(area / room + GRID)
    pads, x = [], left + PLATE
    for name, count in pieces:
        plus, _, width, length, _ = CAPACITORS[name]
        piece = snap(width * length / count / height)
        params = {"w": f"{piece:g}u", "l": f"{height:g}u"}
        cell = layout.create_cell("cmim", "SG13_dev", params)
        if cell is None:
            fail("the kit's PCell library SG13_dev is not loaded: set KLAYOUT_PATH")
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y0)))

        # top plate down to its pad on the net's stub
        centre, y = snap(x + piece / 2), stub_y[plus]
        rect("TopMetal1", centre - TAB / 2, y - TAB / 2, centre + TAB / 2, y0 + 2)
        square("TopVia1", centre, y, TOP_VIA)
        square("Metal5", centre, y, TOP_VIA + 0.2)
        via4(centre, y)
        pads.append((plus, centre))
        x += piece + MIM_GAP

    # one bottom-plate sheet; VSS vias in the strip below the MIMs
    sheet = rect("Metal5", left, y0 - SHEET_DROP, x - MIM_GAP + PLATE, y0 + height + PLATE)
    row_y = y0 - SHEET_DROP / 2 - 0.15
    rect("Metal4", sheet.left, row_y - WIRE / 2, sheet.right, row_y + WIRE / 2)
    via_x = sheet.left + 0.5
    while via_x < sheet.right - 0.5:
        via4(via_x, row_y)
        via_x += 2.0
    return pads, row_y


def check_capacitors():
    for name, (_, _, width, length, count) in CAPACITORS.items():
        if width * length / count > MIM_LARGEST:
            fail(f"a piece of {name} exceeds {MIM_LARGEST} um2 of MIM")
    if sorted(BAND) != sorted(CAPACITORS):
        fail("the band must hold every capacitor once")


# ---- Stacks ----------------------------------------------------------------

def row_nets(kind, islands):
    """The (use, net) tracks that a row holds."""
    if kind == "rppd":
        return {("pad", net) for name in islands for net in RESISTORS[name][:2]}
    tracks = set()
    for strips, fingers, _, _ in map(parse, islands):
        tracks |= {("sd", net) for net in strips}
        tracks |= {("gate", strips[n] if name == "*" else DEVICES[name][2]) for n, name in enumerate(fingers)}
    return tracks


def row_width(kind, islands):
    widths = [len(fingers) * pitch(kind, width, length)[0] + STRIP for _, fingers, width, length in map(parse, islands)]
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
        if kind == "rppd":
            if any(RESISTORS[name][2] != "VSS" for name in islands):
                fail("a resistor body other than VSS has no tie here")
            content, pads = draw_bank(islands, side, inner, y + RING + RING_MARGIN)
            connections += pads
        else:
            x0 = inner - row_width(kind, islands) if side == "left" else inner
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
    # nets that go out to the channel: ports, supplies, resistor pads, top
    # plates, and any net of two tracks or more
    tracks = {}
    for side, rows in (("left", LEFT), ("right", RIGHT)):
        for n, (kind, islands) in enumerate(rows):
            for use, net in row_nets(kind, islands):
                tracks.setdefault(net, set()).add((side, n, use))
    if missing := set(PORTS) - set(tracks):
        fail(f"no row reaches the ports {', '.join(sorted(missing))}")
    pad_nets = {net for kind, islands in LEFT + RIGHT if kind == "rppd" for name in islands for net in RESISTORS[name][:2]}
    plate_nets = {CAPACITORS[name][0] for name in BAND}
    if unheld := plate_nets - set(tracks):
        fail(f"no row reaches the top plates on {', '.join(sorted(unheld))}")
    channel_nets = set(PORTS) | pad_nets | plate_nets | {net for net, held in tracks.items() if len(held) > 1}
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

    # capacitor band over both stacks, its stubs below it on Metal4
    plates = list(dict.fromkeys(CAPACITORS[name][0] for name in BAND))
    base = max(left_top, right_top, bridge_y + TRACK) + TAB / 2
    stub_y = {net: base + k * STUB for k, net in enumerate(plates)}
    extent = top.dbbox()
    y0 = stub_y[plates[-1]] + TAB / 2 + 1.0 + SHEET_DROP
    pads, row_y = draw_band(extent.left, extent.right, y0, stub_y)
    for net in plates:
        column_x, span = (right_x, right_span) if net in right_x else (left_x, left_span)
        xs = [x for plus, x in pads if plus == net] + [column_x[net]]
        rect("Metal4", min(xs) - 0.15, stub_y[net] - WIRE / 2, max(xs) + 0.15, stub_y[net] + WIRE / 2)
        via3(column_x[net], stub_y[net])
        low, high = span[net]
        span[net] = (low, max(high, stub_y[net]))
    for column_x, span in ((left_x, left_span), (right_x, right_span)):
        via3(column_x["VSS"], row_y)
        low, high = span["VSS"]
        span["VSS"] = (low, max(high, row_y))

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
    placed = dict.fromkeys(RESISTORS, 0)
    for kind, islands in LEFT + RIGHT:
        if kind == "rppd":
            for name in islands:
                if name not in RESISTORS:
                    fail(f"the resistor row names {name}, which the resistor table lacks")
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
check_capacitors()
build()
box = top.dbbox()
print(f"servo: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
layout.write(gds)

if "png" in globals():
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, int(900 * box.height() / box.width()))
