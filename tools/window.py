#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# window.py  Stack windows of the signal path, codes 0 and 63
# ---------------------------------------------------------------------------
"""Smallest vds - vdss of the channel's signal-path transistors.

Run by signoff as a command bench, from the project's root, with SIGNOFF_DIR,
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD set.
"""
import argparse
import math
import os
import re
import sys
from pathlib import Path

TOOLS = Path(__file__).resolve().parent
ROOT = TOOLS.parent
sys.path.insert(0, str(TOOLS))
import model_bench  # noqa: E402
from measure import MeasureError  # noqa: E402
from netcompare import value as spice_value  # noqa: E402
from noise_split import Instance, SplitError, TRANSISTOR, deck_lines, element, group_key, group_name  # noqa: E402

CODES = (0, 63)
SCHEMATICS = [ROOT / "build" / "netlist" / "rgc.spice", ROOT / "spice" / "core.spice",
              ROOT / "build" / "netlist" / "mult.spice", ROOT / "build" / "netlist" / "omirror.spice"]

# the channel's instances of rgc and core, as spice/kitegain.spice places them
ROOTS = {"rgc": "xdut.xrgc", "core": "xdut.xcore"}
BLOCK_ROOT = {"rgc": "rgc", "mult": "core", "omirror": "core"}

# Signal-path transistors: each carries the signal or sits in a stack that does.
DEVICES = [
    # rgc: input cascode, S and VS sinks, VS replica cascode, signal mirror
    ("rgc", "XMC"), ("rgc", "XSS"), ("rgc", "XRS"), ("rgc", "XRC"),
    ("rgc", "XPR"), ("rgc", "XP1"), ("rgc", "XP2"),
    # mult: stacked tops, the second stack's load, the L sink
    ("mult", "XC1"), ("mult", "XC2"), ("mult", "XCR"), ("mult", "XPD"), ("mult", "XML"),
    # mult: pairs and tails
    ("mult", "XA1"), ("mult", "XA2"), ("mult", "XB1"), ("mult", "XB2"), ("mult", "XTA"), ("mult", "XTB"),
    # omirror: fold sources and common gates
    ("omirror", "XJN"), ("omirror", "XJP"), ("omirror", "XCN"), ("omirror", "XCP"),
    # omirror: diodes with their cascodes, feedback copies
    ("omirror", "XMNC"), ("omirror", "XMPC"), ("omirror", "XMN"), ("omirror", "XMP"), ("omirror", "XFN"),
    ("omirror", "XTNC"), ("omirror", "XTN"), ("omirror", "XTP"), ("omirror", "XFP"),
    # omirror: output copies, cascodes and the OUTP source
    ("omirror", "XON"), ("omirror", "XKN"), ("omirror", "XOP"), ("omirror", "XKP"), ("omirror", "XQP"),
]

# Left out of the list:
# translinear bottoms XD1, XD2, XDR: weak inversion a few UT over L under their stacked tops, by design
# XK2: a cascode for PD's rise at 1.32 V and a closed switch at 1.2 V and below; XC2 under it holds XD2's drain
# V2 replica and XK2's gate line XPV, XLR, XPV2, XK2R: bias lines, XPV2 meant to leave saturation at low VDD
# VK line XPK, XKC: a bias line, its level set for the copies' drains
# gain-boost and rgc amplifiers XAN, XAP, XMA, XMAL, XRA, XRL: they drive gates; rows steps and rgc_loop judge their loops
# the dac: its units feed the tails a DC current set by the code, and its reference runs under vdss by design


class Transistor:
    """One transistor under a root cell: its instance path, the cell that holds it,
    and an Instance whose nets carry the root's names."""

    def __init__(self, path, cell, instance, width):
        self.path, self.cell, self.instance, self.width = path, cell, instance, width

    @property
    def key(self):
        return group_key(self.instance)


# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

def read_cells(paths):
    """{subcircuit: (ports, [(Instance, width)])} of the files, every name in lower case."""
    cells = {}
    for path in map(Path, paths):
        current = None
        try:
            lines = deck_lines(path.resolve(), set())
        except SplitError as error:
            raise MeasureError(str(error)) from None
        for source, line in lines:
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None or len(words) < 2:
                    raise MeasureError(f"{source}: garbled .subckt line '{line[:60]}'")
                name = words[1].lower()
                if name in cells:
                    raise MeasureError(f"{source}: subcircuit {name} defined twice")
                current = ([word.lower() for word in words[2:] if "=" not in word], [])
                cells[name] = current
            elif keyword == ".ends":
                current = None
            elif keyword == ".control":
                break
            elif current is not None and not keyword.startswith("."):
                try:
                    instance = element(source, line)
                except SplitError as error:
                    raise MeasureError(str(error)) from None
                if instance is not None:
                    instance.nets = [net.lower() for net in instance.nets]
                    instance.model = instance.model.lower()
                    current[1].append((instance, width(source, line, instance)))
        if current is not None:
            raise MeasureError(f"{path}: a subcircuit has no .ends")
    return cells


def width(source, line, instance):
    """Drawn width of a transistor line times its m, or None for any other element."""
    if not TRANSISTOR.search(instance.model):
        return None
    found = dict(re.findall(r"(?i)\b(w|m)\s*=\s*(\S+)", line))
    found = {name.lower(): text for name, text in found.items()}
    numbers = [spice_value(found.get("w", "")), spice_value(found.get("m", "1"))]
    if not all(isinstance(number, float) and number > 0 for number in numbers):
        raise MeasureError(f"{source}: transistor {instance.name} has no readable w or m")
    return numbers[0] * numbers[1]


def flatten(cells, root):
    """Transistors under the cell root. An inner cell's own nets are named as an
    extraction names them, instance and net joined by '_' (xmult_d1d)."""
    if root not in cells:
        raise MeasureError(f"the netlist has no subcircuit {root}")
    found = []

    def walk(name, path, nets, above):
        for instance, drawn in cells[name][1]:
            mapped = [nets.get(net, "_".join([*path, net])) for net in instance.nets]
            if instance.model in cells:
                if instance.model in above:
                    raise MeasureError(f"subcircuit {instance.model} holds itself")
                ports = cells[instance.model][0]
                if len(ports) != len(mapped):
                    raise MeasureError(f"{'.'.join([*path, instance.name])}: {len(mapped)} nets for the "
                                       f"{len(ports)} ports of {instance.model}")
                walk(instance.model, (*path, instance.name), dict(zip(ports, mapped)), (*above, instance.model))
            elif drawn is not None:
                leaf = Instance(".".join([*path, instance.name]), mapped, instance.model)
                found.append(Transistor((*path, instance.name), name, leaf, drawn))

    ports = cells[root][0]
    walk(root, (), dict(zip(ports, ports)), (root,))
    return found


def assign(table, reference, run):
    """Fingers in the run of each listed device, in table order.

    reference and run map a root cell to its transistors. A device is found by
    its nets in the schematic; every transistor of the run on the same nets is
    one of its fingers, and together they must make up its drawn width.
    """
    assigned = []
    for block, name in table:
        root = BLOCK_ROOT.get(block)
        if root is None:
            raise MeasureError(f"block {block} is not one of {', '.join(BLOCK_ROOT)}")
        drawn = [item for item in reference.get(root, []) if item.cell == block and item.path[-1] == name.lower()]
        if len(drawn) != 1:
            raise MeasureError(f"the schematic has {len(drawn) or 'no'} transistor {name} in {block}")
        device = drawn[0]
        twins = [item for item in reference[root] if item is not device and item.key == device.key]
        if twins:
            raise MeasureError(f"{block} {name} shares its nets with {twins[0].instance.name}, "
                               f"so their fingers can't be told apart")
        fingers = [item for item in run.get(root, []) if item.key == device.key]
        if not fingers:
            raise MeasureError(f"{block} {name} ({' '.join(device.instance.nets)}) has no transistor "
                               f"on its nets in the run's netlist")
        total = sum(item.width for item in fingers)
        if abs(total - device.width) > 1e-3 * device.width:
            raise MeasureError(f"{block} {name}: its fingers in the run add up to {total * 1e6:.4g} um "
                               f"where it is drawn {device.width * 1e6:.4g} um wide")
        assigned.append(fingers)
    return assigned


# ---------------------------------------------------------------------------
# Deck and results
# ---------------------------------------------------------------------------

def vector(root, item):
    return f"@n.{ROOTS[root]}.{'.'.join(item.path)}.n{item.instance.model}[vsat]"


def window_deck(header, netlist, supply, run):
    """Operating points at codes 0 and 63, no signal, the servo held at its settled level (model_bench.hold_control); every transistor's vsat into vsat.txt."""
    text = model_bench.preamble("window: operating points of the channel at codes 0 and 63", header, netlist)
    text += model_bench.channel() + f"""\
XDUT vdd 0 sig vs outp outn ib iref d0 d1 d2 d3 d4 d5 az pwrdn kitegain
IIN vs src dc 0
{model_bench.CODE_SOURCES}{model_bench.hold_net("xdut.xservo")}
{model_bench.SOURCE_STEPPING}
.control
set num_threads=1
let margin = 0
{model_bench.HOLD_VECTORS}{model_bench.hold_control("xdut.xservo", supply)}echo "code device vsat" > vsat.txt
"""
    for code in CODES:
        text += model_bench.fixed_code(code, supply) + "op\n"
        for root in ROOTS:
            for item in run[root]:
                text += f"let margin = {vector(root, item)}\n"
                text += f'echo "{code} {ROOTS[root]}.{".".join(item.path)} $&margin" >> vsat.txt\n'
        text += "destroy\n"
    return text + ".endc\n.end\n"


def read_vsat(path, run):
    """{(code, instance path): vsat in V}, one value for every transistor of the run at each code."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror or error})") from None
    if not lines or lines[0].split() != ["code", "device", "vsat"]:
        raise MeasureError(f"{path}: no 'code device vsat' heading")
    expected = {f"{ROOTS[root]}.{'.'.join(item.path)}" for root in ROOTS for item in run.get(root, [])}
    values = {}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        try:
            code, device, margin = int(words[0]), words[1].lower(), float(words[2])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}: line {number} is garbled: {line.strip()[:60]}") from None
        if len(words) != 3 or code not in CODES or device not in expected:
            raise MeasureError(f"{path}: line {number} names no transistor of the run at a code measured: "
                               f"{line.strip()[:60]}")
        if not math.isfinite(margin):
            raise MeasureError(f"{path}: line {number}: vsat of {device} is {words[2]}")
        if (code, device) in values:
            raise MeasureError(f"{path}: line {number}: {device} at code {code} given twice")
        values[code, device] = margin
    missing = sorted((code, device) for code in CODES for device in expected if (code, device) not in values)
    if missing:
        raise MeasureError(f"{path}: no vsat for {missing[0][1]} at code {missing[0][0]} "
                           f"({len(missing)} missing)")
    return values


def windows(table, assigned, values):
    """Per listed device: (worst vsat at each code over its fingers, the worst of these)."""
    rows = []
    for (block, name), fingers in zip(table, assigned):
        root = BLOCK_ROOT[block]
        by_code = [min(values[code, f"{ROOTS[root]}.{'.'.join(item.path)}"] for item in fingers)
                   for code in CODES]
        rows.append((block, name, len(fingers), by_code, min(by_code)))
    return rows


def others(reference, run, assigned, values):
    """Transistors of the run outside the list, grouped by nets and named by their schematic device."""
    listed = {id(item) for fingers in assigned for item in fingers}
    drawn = {(root, item.key): f"{item.cell} {item.path[-1].upper()}" for root in reference
             for item in reference[root]}
    groups = {}
    for root in ROOTS:
        for item in run.get(root, []):
            if id(item) not in listed:
                groups.setdefault((root, item.key), []).append(item)
    rows = []
    for (root, key), items in groups.items():
        name = drawn.get((root, key))
        if name is None:
            # a dummy, its channel shorted or tied off, or an element with no schematic twin
            name = f"{root} {group_name([item.instance for item in items])}"
        by_code = [min(values[code, f"{ROOTS[root]}.{'.'.join(item.path)}"] for item in items) for code in CODES]
        rows.append((name, len(items), by_code))
    return sorted(rows)


def report(rows, extra, corner):
    lines = [f"vds - vdss in mV at codes {' and '.join(map(str, CODES))}, corner {corner}, worst finger", ""]
    lines.append(f"{'index':>5} {'block':<8} {'device':<6} {'fingers':>7} "
                 + " ".join(f"{f'code {code}':>8}" for code in CODES) + f" {'worst':>8}")
    for index, (block, name, count, by_code, worst) in enumerate(rows, 1):
        lines.append(f"{index:>5} {block:<8} {name:<6} {count:>7} "
                     + " ".join(f"{1e3 * margin:8.1f}" for margin in by_code) + f" {1e3 * worst:8.1f}")
    lines += ["", "Outside the list", ""]
    for name, count, by_code in extra:
        lines.append(f"{name:<40} {count:>3} " + " ".join(f"{1e3 * margin:8.1f}" for margin in by_code))
    return "\n".join(lines) + "\n"


def figures(rows):
    """{figure: value}: the smallest window in mV, by block and overall, and the
    table index (from 1) of the device that sets it."""
    if not rows:
        raise MeasureError("no device listed")
    found = {}
    for block in dict.fromkeys(BLOCK_ROOT):
        own = [row[4] for row in rows if row[0] == block]
        if own:
            found[f"window_{block}_mv"] = 1e3 * min(own)
    worst = min(range(len(rows)), key=lambda index: rows[index][4])
    found["window_min_mv"] = 1e3 * rows[worst][4]
    found["window_device"] = worst + 1
    return found


def measure_window(table, schematics, netlist, vsat_file=None):
    """(device rows, the rest, figures) of a run; vsat_file None means the run is still to come,
    and only the transistors are returned, to write the deck."""
    reference_cells = read_cells(schematics)
    run_cells = read_cells([netlist])
    reference = {root: flatten(reference_cells, root) for root in ROOTS}
    run = {root: flatten(run_cells, root) for root in ROOTS}
    assigned = assign(table, reference, run)
    if vsat_file is None:
        return run
    values = read_vsat(vsat_file, run)
    rows = windows(table, assigned, values)
    return rows, others(reference, run, assigned, values), figures(rows)


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def check_log(path):
    """An operating point that ngspice reached only by its transient fallback, or
    by no stepping at all, voids the run."""
    text = Path(path).read_text(errors="replace")
    bad = re.compile(r"transient op|stepping failed|op simulation\(s\) aborted", re.I)
    found = [line.strip() for line in text.splitlines() if bad.search(line)]
    if found:
        raise MeasureError(f"{path}: no operating point ({found[0]})")


def bench():
    folder, header, netlist, supply = model_bench.environment()
    run = measure_window(DEVICES, SCHEMATICS, netlist)
    model_bench.run_deck("window", window_deck(header, netlist, supply, run), folder)
    check_log(folder / "window.log")
    rows, extra, found = measure_window(DEVICES, SCHEMATICS, netlist, folder / "vsat.txt")
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    (folder / "window.txt").write_text(report(rows, extra, corner))
    for name, number in found.items():
        print(f"{name} = {number}" if isinstance(number, int) else f"{name} = {number:.6g}")


def main(argv=None):
    top = argparse.ArgumentParser(prog="window.py", description=__doc__.split("\n")[0])
    top.parse_args(argv)
    try:
        bench()
    except MeasureError as error:
        print(f"window.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
