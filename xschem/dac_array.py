#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# dac_array.py  Types out the DAC's binary unit array and its symbol
# ---------------------------------------------------------------------------
"""Write dac_array.sch and dac_array.sym, beside this script or in DIRECTORY.

The array is six binary groups of the 2u/4u PMOS unit, each with its switch
pair, two inverters and two switch drivers; a driver is a NAND with PDB, so
both switches of every group are open while the channel is down. Only this regular part is generated; the
reference mirror and the tail line are drawn in dac.sch, which places the
array as one instance.
"""
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
BITS = 6
PITCH = 900
VERSION = "v {xschem version=3.4.8RC file_version=1.3}"
HEADER = f"{VERSION}\nG {{}}\nK {{}}\nV {{}}\nS {{}}\nE {{}}"
NMOS = "sg13g2_pr/sg13_lv_nmos.sym"
PMOS = "sg13g2_pr/sg13_lv_pmos.sym"

# ---------------------------------------------------------------------------
# Sizes and reasons
# ---------------------------------------------------------------------------
# inverter: (PMOS name, NMOS name, input, output, PMOS w/l, NMOS w/l)
INVERTERS = [
    ("IP{k}A", "IN{k}A", "D{k}", "B{k}", ("0.6u", "0.13u"), ("0.3u", "0.13u")),
    ("IP{k}B", "IN{k}B", "B{k}", "A{k}", ("0.6u", "0.13u"), ("0.3u", "0.13u")),
    ("DP{k}P", "DN{k}P", "A{k}", "GP{k}", ("0.3u", "0.5u"), ("1u", "0.13u")),
    ("DP{k}N", "DN{k}N", "B{k}", "GN{k}", ("0.3u", "0.5u"), ("1u", "0.13u")),
]
BIT0 = {
    "U": "unit 2u/4u: sigma 0.9%,\n7% of an LSB at the\n31 to 32 step",
    "SP": "0.5u/0.5u a unit: the pair\ncascodes its group alike",
    "SN": "as XSP0",
    "IP0A": "XIP0A: input\nbuffer, minimum\nlength\nXIN0A: NMOS, half\nthe PMOS width",
    "IP0B": "XIP0B, XIN0B:\nsecond inverter,\nas the first",
    "DP0P": "XDN0P: fast fall,\na switch turns\non quickly\nXDP0P: slow rise,\nit turns off late,\nmake before break",
    "DP0N": "XDN0N: as XDN0P\nXDP0N: as XDP0P",
    "FOOT": "XFN0P: footer, 2u so\nthe fall stays fast\nXFP0P: holds GP0\nhigh while down:\nthe unit is off at\nits switch (R25)",
}


def device(symbol, x, y, flip, name, model, w, l, ng):
    return (f"C {{{symbol}}} {x} {y} 0 {flip} {{name={name} model={model} spiceprefix=X "
            f"w={w} l={l} ng={ng} m=1}}")


def label(x, y, flip, name, net):
    return f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name={name} sig_type=std_logic lab={net}}}"


def text(body, x, y, flip=0):
    return f"T {{{body}}} {x} {y} 0 {flip} 0.2 0.2 {{layer=8}}"


def wire(x1, y1, x2, y2):
    return f"N {x1} {y1} {x2} {y2} {{}}"


def width(units, per_unit):
    number = units * per_unit
    return f"{number:g}u"


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------

def group(k):
    """One binary group: unit, switch pair, buffers and drivers."""
    units = 2 ** k
    x0 = 600 + PITCH * k
    out = [f"T {{bit {k}, {units} unit{'s' if units > 1 else ''}}} {x0 - 280} -1000 0 0 0.3 0.3 {{layer=4}}"]

    # unit and switch pair
    switch_fingers = max(1, units // 4)
    out += [device(PMOS, x0, -800, 0, f"U{k}", "sg13_lv_pmos", width(units, 2), "4u", units),
            label(x0 + 20, -800, 1, f"lb_u{k}", "VDD"),
            wire(x0 + 20, -900, x0 + 20, -830), wire(x0 - 20, -800, x0 - 40, -800),
            wire(x0 - 40, -800, x0 - 40, -860), wire(x0 + 20, -770, x0 + 20, -700),
            wire(x0 - 80, -700, x0 + 120, -700),
            f"C {{lab_wire.sym}} {x0 + 60} -700 0 0 {{name=lw_c{k} sig_type=std_logic lab=C{k}}}",
            device(PMOS, x0 - 100, -640, 0, f"SP{k}", "sg13_lv_pmos", width(units, 0.5), "0.5u", switch_fingers),
            label(x0 - 80, -640, 1, f"lb_sp{k}", "VDD"), label(x0 - 120, -640, 0, f"lg_sp{k}", f"GP{k}"),
            wire(x0 - 80, -700, x0 - 80, -670), wire(x0 - 80, -610, x0 - 80, -560),
            device(PMOS, x0 + 140, -640, 1, f"SN{k}", "sg13_lv_pmos", width(units, 0.5), "0.5u", switch_fingers),
            label(x0 + 120, -640, 0, f"lb_sn{k}", "VDD"), label(x0 + 160, -640, 1, f"lg_sn{k}", f"GN{k}"),
            wire(x0 + 120, -700, x0 + 120, -670), wire(x0 + 120, -610, x0 + 120, -520)]
    scaled = "as bit 0, scaled\nwith the group"
    out += [text(BIT0["U"] if k == 0 else scaled, x0 + 90, -825),
            text(BIT0["SP"] if k == 0 else scaled, x0 - 170, -655, 1),
            text(BIT0["SN"] if k == 0 else scaled, x0 + 210, -655)]

    # buffers and drivers
    for index, (pname, nname, net_in, net_out, (pw, pl), (nw, nl)) in enumerate(INVERTERS):
        xi = x0 - 240 + 160 * index
        pname, nname = pname.format(k=k), nname.format(k=k)
        net_in, net_out = net_in.format(k=k), net_out.format(k=k)
        pair = [device(PMOS, xi, -400, 0, pname, "sg13_lv_pmos", pw, pl, 1),
                label(xi + 20, -400, 1, f"lb_{pname.lower()}", "VDD")]
        pair += [device(NMOS, xi, -260, 0, nname, "sg13_lv_nmos", nw, nl, 1),
                 label(xi + 20, -260, 1, f"lb_{nname.lower()}", "VSS")]
        # drivers are listed NMOS first, as the netlists always had them
        out += pair[2:] + pair[:2] if index >= 2 else pair
        out += [wire(xi + 20, -480, xi + 20, -430), wire(xi + 20, -370, xi + 20, -290),
                wire(xi - 20, -400, xi - 40, -400),
                wire(xi - 20, -260, xi - 40, -260), wire(xi - 40, -400, xi - 40, -260)]
        if index in (0, 3):
            out.append(label(xi - 40, -330, 0, f"li_{pname.lower()}", net_in))
        else:
            out += [wire(xi - 140, -330, xi - 40, -330),
                    f"C {{lab_wire.sym}} {xi - 90} -330 0 0 {{name=lw_{pname.lower()} "
                    f"sig_type=std_logic lab={net_in}}}"]
        if index >= 2:
            # a driver is a NAND with PDB: its NMOS sits on a footer and a
            # pull-up holds its switch open while down
            foot = f"F{net_out}"
            out += [label(xi + 20, -330, 1, f"lo_{pname.lower()}", net_out),
                    label(xi + 20, -230, 1, f"lf_{pname.lower()}", foot)]
            fname, uname = f"F{nname[1:]}", f"F{pname[1:]}"
            out += [device(NMOS, xi, 150, 0, fname, "sg13_lv_nmos", "2u", "0.13u", 1),
                    label(xi + 20, 120, 1, f"ld_{fname.lower()}", foot),
                    label(xi - 20, 150, 0, f"lg_{fname.lower()}", "PDB"),
                    label(xi + 20, 150, 1, f"lb_{fname.lower()}", "VSS"),
                    label(xi + 20, 180, 1, f"ls_{fname.lower()}", "VSS"),
                    device(PMOS, xi, 320, 0, uname, "sg13_lv_pmos", "0.3u", "0.13u", 1),
                    label(xi + 20, 290, 1, f"ls_{uname.lower()}", "VDD"),
                    label(xi - 20, 320, 0, f"lg_{uname.lower()}", "PDB"),
                    label(xi + 20, 320, 1, f"lb_{uname.lower()}", "VDD"),
                    label(xi + 20, 350, 1, f"ld_{uname.lower()}", net_out)]
            if k == 0 and index == 2:
                out.append(text(BIT0["FOOT"], xi + 30, 200))
        else:
            out.append(wire(xi + 20, -230, xi + 20, 0))
        reason = BIT0.get(pname) if k == 0 else "as bit 0"
        if reason:
            out.append(text(reason, xi + 30, -200))
    return out


def schematic():
    right = 600 + PITCH * (BITS - 1) + 400
    out = [HEADER,
           "T {dac_array.sch  DAC unit array, six binary groups} 0 -1300 0 0 0.45 0.45 {layer=4}",
           "T {Written by xschem/dac_array.py; edit the script, not this file.\n"
           "Each group's switch pair works as its cascode, and the skewed drivers turn a switch\n"
           "on fast and off slowly, so a group never floats.} 0 -1240 0 0 0.25 0.25 {layer=8}",
           "C {iopin.sym} 100 -900 0 1 {name=p0 lab=VDD}",
           "C {iopin.sym} 100 0 0 1 {name=p1 lab=VSS}",
           "C {ipin.sym} 100 -860 0 0 {name=p2 lab=PG}"]
    out += [f"C {{ipin.sym}} 100 -120 0 0 {{name=p11 lab=PDB}}"]
    out += [f"C {{ipin.sym}} 100 {-400 + 40 * k} 0 0 {{name=p{3 + k} lab=D{k}}}" for k in range(BITS)]
    out += [f"C {{opin.sym}} {right} -560 0 0 {{name=p9 lab=I2P}}",
            f"C {{opin.sym}} {right} -520 0 0 {{name=p10 lab=I2N}}",
            wire(100, -900, right, -900), wire(100, 0, right, 0), wire(100, -860, right - 400, -860),
            wire(200, -900, 200, -480), wire(200, -480, right, -480),
            wire(400, -560, right, -560), wire(400, -520, right, -520)]
    for k in range(BITS):
        out += group(k)
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------------------
# Symbol
# ---------------------------------------------------------------------------

def symbol():
    left = ["PG"] + [f"D{k}" for k in range(BITS)] + ["PDB"]
    out = [VERSION, "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           "V {}", "S {}", "E {}",
           "L 4 -100 -200 100 -200 {}", "L 4 -100 200 100 200 {}",
           "L 4 -100 -200 -100 200 {}", "L 4 100 -200 100 200 {}",
           "T {@symname} -60 -20 0 0 0.3 0.3 {}", "T {@name} 105 -225 0 0 0.2 0.2 {}"]
    pins = [("VDD", 0, -220, "inout"), ("VSS", 0, 220, "inout")]
    pins += [(name, -120, -160 + 40 * row + (40 if row else 0), "in") for row, name in enumerate(left)]
    pins += [("I2P", 120, -40, "out"), ("I2N", 120, 40, "out")]
    for name, x, y, direction in pins:
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
        if x:
            edge = -100 if x < 0 else 100
            out.append(f"L 7 {x} {y} {edge} {y} {{}}")
            anchor, flip = (edge + 5, 0) if x < 0 else (edge - 5, 1)
        else:
            edge = -200 if y < 0 else 200
            out.append(f"L 7 {x} {y} {x} {edge} {{}}")
            anchor, flip = (x + 5, 0)
        out.append(f"T {{{name}}} {anchor} {y - 6 if x else (edge + 5 if y < 0 else edge - 15)} 0 {flip} 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) > 2:
        sys.exit("usage: dac_array.py [DIRECTORY]")
    directory = Path(argv[1]) if len(argv) == 2 else HERE
    if not directory.is_dir():
        sys.exit(f"dac_array.py: {directory} is not a directory")
    (directory / "dac_array.sch").write_text(schematic())
    (directory / "dac_array.sym").write_text(symbol())


if __name__ == "__main__":
    main(sys.argv)
