#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# noise_split.py  Input-referred noise by device and block
# ---------------------------------------------------------------------------
"""Input-referred noise of each device from an ngspice noise plot.

The input is an ASCII rawfile of the plot noise1 of a one-point noise analysis
run with a summary point, so that it holds a vector onoise_DEVICE for every
device, the totals onoise_spectrum and inoise_spectrum, and the channel's
current gain at that frequency. Each device's output noise current divided by
the gain is its input-referred share.

A device is a group of instance lines. The deck that ran (with --netlist) gives
each instance its nets, and within one subcircuit the instances of one model
that share their nets are one device: for a transistor the same gate and body
and the same two channel nets in either order, for any other element the same
nets in the same order. So the fingers that an extraction splits out of one
drawn transistor add up again. A group of one drawn instance keeps its name.
A group that holds an extractor's numbered instance (X0, X1, ...) is named by
its nets, channel/gate/channel/body for a transistor with the channel nets in
alphabetical order, and its nets in order for any other element.
"""
import argparse
import math
import re
import sys
from pathlib import Path

PLOT = "noise spectral density curves"
PREFIX = "onoise_"
TOTAL = "onoise_spectrum"
INPUT_TOTAL = "inoise_spectrum"
AGREEMENT = 0.01
NUMBERED = re.compile(r"x\d+")
TRANSISTOR = re.compile(r"(^|_)[np](mos|fet)($|_)", re.I)
TWO_TERMINALS = set("rclvi")


class SplitError(Exception):
    pass


# ---------------------------------------------------------------------------
# Rawfile
# ---------------------------------------------------------------------------

def read_raw(name):
    """{vector: value} of the one point of an ASCII rawfile, with its plot name.

    A name may hold spaces (the generators of the kit's resistor), so the
    variable lines are split on tabs. A name written twice keeps its first
    value; the caller decides whether that matters.
    """
    path = Path(name)
    try:
        text = path.read_text()
    except OSError as error:
        raise SplitError(f"{path}: cannot read ({error.strerror or error})") from None
    head, marker, body = text.partition("\nValues:\n")
    if not marker:
        raise SplitError(f"{path}: no 'Values:' section, so not an ASCII rawfile")
    fields = {}
    lines = head.split("\n")
    for number, line in enumerate(lines, 1):
        if line.startswith("Variables:"):
            variables = lines[number:]
            break
        key, colon, value = line.partition(":")
        if colon:
            fields[key.strip().lower()] = value.strip()
    else:
        raise SplitError(f"{path}: no 'Variables:' section")

    plot = fields.get("plotname", "")
    if plot.lower() != PLOT:
        raise SplitError(f"{path}: plot '{plot}' is not the noise spectra ('{PLOT}')")
    if "complex" in fields.get("flags", "").lower():
        raise SplitError(f"{path}: complex data, where noise densities are real")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise SplitError(f"{path}: the counts of variables and points are missing or garbled") from None
    if points != 1:
        raise SplitError(f"{path}: {points} points; the split reads a one-point analysis")

    names = []
    for line in variables:
        parts = line.strip("\n").split("\t")
        if len(parts) < 4 or not parts[1].strip().isdigit():
            raise SplitError(f"{path}: garbled variable line '{line.strip()[:60]}'")
        if int(parts[1]) != len(names):
            raise SplitError(f"{path}: variable {parts[1]} out of order")
        names.append(parts[2])
    if len(names) != count:
        raise SplitError(f"{path}: {len(names)} variables listed where the header gives {count}")

    words = body.split()
    if len(words) != count + 1:
        raise SplitError(f"{path}: {len(words) - 1} values for {count} variables")
    values = {}
    for name, word in zip(names, words[1:]):
        try:
            value = float(word)
        except ValueError:
            raise SplitError(f"{path}: value of {name} is not a number: {word[:30]}") from None
        if not math.isfinite(value) or value < 0 and name.startswith(("onoise", "inoise")):
            raise SplitError(f"{path}: {name} is {word}, not a noise density")
        values.setdefault(name, value)
    return path, names, values


# ---------------------------------------------------------------------------
# Netlist of the run
# ---------------------------------------------------------------------------

class Instance:
    def __init__(self, name, nets, model):
        self.name, self.nets, self.model = name, nets, model


def deck_lines(path, seen):
    """The deck's logical lines, continuation lines joined, with the files that
    it includes by a relative name read in place. Absolute includes are the
    kit's models and are skipped."""
    if path in seen:
        raise SplitError(f"{path}: included twice")
    seen.add(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SplitError(f"{path}: cannot read ({error.strerror or error})") from None
    lines = []
    for raw in text.split("\n"):
        line = re.sub(r"\{[^}]*\}", "{}", raw.split(";")[0]).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SplitError(f"{path}: a continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((path, line))
    joined = []
    for source, line in lines:
        words = line.split()
        if words[0].lower() == ".include" and len(words) > 1:
            name = words[1].strip("'\"")
            if not Path(name).is_absolute():
                joined += deck_lines((source.parent / name).resolve(), seen)
            continue
        joined.append((source, line))
    return joined


def element(source, line):
    """Instance of one element line, or None for an element that makes no noise of its own."""
    words = [word for word in line.split() if "=" not in word and not word.endswith(":")]
    name = words[0].lower()
    letter = name[0]
    if letter == "x":
        if len(words) < 3:
            raise SplitError(f"{source}: garbled instance line '{line[:60]}'")
        return Instance(name, words[1:-1], words[-1])
    if letter == "m":
        if len(words) < 6:
            raise SplitError(f"{source}: garbled transistor line '{line[:60]}'")
        return Instance(name, words[1:5], words[5])
    if letter in TWO_TERMINALS or letter == "d":
        if len(words) < 3:
            raise SplitError(f"{source}: garbled element line '{line[:60]}'")
        return Instance(name, words[1:3], words[3] if letter == "d" and len(words) > 3 else letter)
    return None


def read_netlist(name):
    """({subcircuit: {instance: Instance}}, the top level's {instance: Instance})
    of the deck that ran, every name in lower case."""
    path = Path(name).resolve()
    subcircuits, top, current, where = {}, {}, None, None
    for source, line in deck_lines(path, set()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise SplitError(f"{source}: .subckt {words[1] if len(words) > 1 else ''} inside {current}")
            if len(words) < 2:
                raise SplitError(f"{source}: .subckt with no name")
            current, where = words[1].lower(), {}
            subcircuits[current] = where
        elif keyword == ".ends":
            if current is None:
                raise SplitError(f"{source}: .ends outside a subcircuit")
            current = None
        elif keyword == ".control":
            break
        elif not keyword.startswith("."):
            instance = element(source, line)
            if instance is not None:
                (top if current is None else where)[instance.name] = instance
    if current is not None:
        raise SplitError(f"{path}: subcircuit {current} has no .ends")
    if not top and not subcircuits:
        raise SplitError(f"{path}: no instances")
    return subcircuits, top


def subcircuit_at(netlist, prefix):
    """Name of the subcircuit that the instance path prefix (['xdut', 'xcore']) instantiates."""
    subcircuits, top = netlist
    level, name = top, None
    for depth, part in enumerate(prefix):
        instance = level.get(part)
        if instance is None or instance.model.lower() not in subcircuits:
            where = ".".join(prefix[:depth]) or "the top level"
            raise SplitError(f"the netlist has no subcircuit instance {part} in {where}")
        name = instance.model.lower()
        level = subcircuits[name]
    return name


def group_key(instance):
    nets = [net.lower() for net in instance.nets]
    if TRANSISTOR.search(instance.model) and len(nets) == 4:
        drain, gate, source, body = nets
        return instance.model.lower(), "mos", tuple(sorted((drain, source))), gate, body
    return instance.model.lower(), "element", tuple(nets)


def group_name(members):
    """Name of one group: its drawn names, or its nets where an extractor named an instance."""
    names = sorted(member.name for member in members)
    if not any(NUMBERED.fullmatch(name) for name in names):
        return "+".join(name.upper() for name in names)
    first = members[0]
    if group_key(first)[1] == "mos":
        drain, gate, source, body = first.nets
        ends = sorted((drain, source), key=str.lower)
        return "/".join([ends[0], gate, ends[1], body])
    return "/".join(first.nets)


# ---------------------------------------------------------------------------
# Split
# ---------------------------------------------------------------------------

def device_totals(names):
    """Names of the devices' own totals: every onoise vector that is not a
    generator of another, that is not another's name followed by '_'."""
    noise = [name for name in dict.fromkeys(names) if name.startswith(PREFIX) and name != TOTAL]
    return [name for name in noise if not any(name != other and name.startswith(other + "_") for other in noise)]


def place(vector, blocks, outside):
    """(block, instance path of the block, instance) of one device vector.

    The path in the vector is the kind of the element, then the instances,
    then the element itself (onoise_n.xdut.xbias.xm1.nsg13_lv_nmos). An instance
    is the first one below its block, so every element inside one kit
    subcircuit counts as that instance.
    """
    path = vector[len(PREFIX):]
    kind, dot, rest = path.partition(".")
    parts = rest.split(".") if dot else [path]
    for block, prefix in blocks:
        depth = len(prefix)
        if parts[:depth] == prefix and len(parts) > depth:
            return block, tuple(prefix), parts[depth]
    if len(parts) == 1 or parts[0] not in {prefix[0] for _, prefix in blocks}:
        return outside, (), parts[0]
    raise SplitError(f"{vector}: the device lies in no block given by --block")


def group(placed, netlist):
    """{(block, instance path, instance): device name}, instances of one device grouped."""
    subcircuits, top = netlist
    levels, members = {}, {}
    for block, prefix, name in placed:
        if prefix not in levels:
            levels[prefix] = subcircuits[subcircuit_at(netlist, list(prefix))] if prefix else top
        instance = levels[prefix].get(name)
        if instance is None:
            where = ".".join(prefix) or "the top level"
            raise SplitError(f"the netlist has no instance {name} in {where}, where the noise plot has one")
        members.setdefault((block, prefix, group_key(instance)), []).append(instance)
    names = {}
    for (block, prefix, _), instances in members.items():
        device = group_name(instances)
        for instance in instances:
            names[block, prefix, instance.name] = device
    return names


def split(values, names, gain_name, blocks, outside, netlist):
    """Input-referred density of each device, sorted largest first, then each block's
    quadrature sum and the total, all in A/rtHz."""
    if gain_name not in values:
        raise SplitError(f"no vector '{gain_name}' holds the current gain")
    gain = values[gain_name]
    if not gain > 0:
        raise SplitError(f"the current gain {gain:g} is not positive")
    for name in (TOTAL, INPUT_TOTAL):
        if name not in values:
            raise SplitError(f"no vector '{name}', so the split cannot be checked")

    totals = device_totals(names)
    if not totals:
        raise SplitError("no device vectors (onoise_DEVICE): run the noise analysis with a summary point")
    repeated = sorted({name for name in names if names.count(name) > 1} & set(totals))
    if repeated:
        raise SplitError(f"device vector {repeated[0]} is written twice")

    placed = {vector: place(vector, blocks, outside) for vector in totals}
    device_names = group(set(placed.values()), netlist)
    power = {}
    for vector, where in placed.items():
        key = where[0], device_names[where]
        power[key] = power.get(key, 0.0) + (values[vector] / gain) ** 2
    devices = sorted(((math.sqrt(p), block, device) for (block, device), p in power.items()),
                     key=lambda item: (-item[0], item[1], item[2]))

    block_power = {}
    for density, block, _ in devices:
        block_power[block] = block_power.get(block, 0.0) + density ** 2
    sums = sorted(((math.sqrt(p), block) for block, p in block_power.items()), key=lambda item: (-item[0], item[1]))
    total = math.sqrt(sum(p for p in block_power.values()))

    # The devices must make up ngspice's own totals, or a vector was missed or misread.
    output = values[TOTAL]
    if abs(total * gain - output) > AGREEMENT * output:
        raise SplitError(f"the devices add up to {total * gain:.4g} at the output, ngspice's total is {output:.4g}")
    referred = values[INPUT_TOTAL]
    if abs(total - referred) > AGREEMENT * referred:
        raise SplitError(f"the devices over the gain {gain:.4g} give {total:.4g} at the input, ngspice's "
                         f"{INPUT_TOTAL} is {referred:.4g}: the gain is not the channel's")
    return gain, devices, sums, total


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def block_argument(text):
    name, equals, prefix = text.partition("=")
    if not equals or not name or not prefix or "" in prefix.split("."):
        raise argparse.ArgumentTypeError(f"'{text}' is not NAME=INSTANCE.PATH")
    return name, prefix.lower().split(".")


def positive(text):
    value = float(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def parser():
    top = argparse.ArgumentParser(prog="noise_split.py", description=__doc__.split("\n")[0])
    top.add_argument("file", help="ASCII rawfile of the plot noise1")
    top.add_argument("--netlist", required=True, help="the deck that wrote the rawfile, for each instance's nets")
    top.add_argument("--gain", required=True, help="vector holding the current gain at the point")
    top.add_argument("--block", type=block_argument, action="append", required=True,
                     help="a block and its instance path, e.g. bias=xdut.xbias; repeat for each")
    top.add_argument("--outside", default="bench", help="block name of devices outside the blocks' top instance")
    top.add_argument("--scale", type=positive, default=1e12, help="factor to the printed unit")
    top.add_argument("--unit", default="pA/rtHz", help="name of the printed unit")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        path, names, values = read_raw(args.file)
        frequency = values.get("frequency")
        if frequency is None:
            raise SplitError("no frequency vector")
        # the deepest prefix first, so a block inside another wins
        blocks = sorted(args.block, key=lambda item: -len(item[1]))
        netlist = read_netlist(args.netlist)
        gain, devices, sums, total = split(values, names, args.gain, blocks, args.outside, netlist)
        own = [device for device in devices if device[1] != args.outside]
        if not own:
            raise SplitError("no device lies in a block")
    except SplitError as error:
        message = str(error)
        if not message.startswith((str(args.file), str(Path(args.netlist).resolve().parent))):
            message = f"{args.file}: {message}"
        print(f"noise_split.py: {message}", file=sys.stderr)
        return 1

    scale = args.scale
    print(f"Noise at {frequency / 1e6:g} MHz, current gain {gain:.4g}, referred to the input in {args.unit}")
    print()
    width = max(12, *(len(device) + 1 for _, _, device in devices))
    print(f"{'device':<{width}} {'block':<10} {'density':>10}")
    for density, block, device in devices:
        print(f"{device:<{width}} {block:<10} {density * scale:10.3f}")
    print()
    print(f"{'block':<{width + 11}} {'density':>10}")
    for density, block in sums:
        print(f"{block:<{width + 11}} {density * scale:10.3f}")
    print(f"{'total':<{width + 11}} {total * scale:10.3f}")
    print()
    for density, block in sums:
        print(f"in_{block} = {density * scale:.6g}")
    print(f"in_total = {total * scale:.6g}")

    # The bench's own elements are not the channel's, so the largest is taken over the blocks.
    density, block, device = own[0]
    print()
    print(f"largest device: {device} in {block}")
    print(f"in_device_max = {density * scale:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
