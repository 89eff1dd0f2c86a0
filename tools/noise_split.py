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
"""
import argparse
import math
import sys
from pathlib import Path

PLOT = "noise spectral density curves"
PREFIX = "onoise_"
TOTAL = "onoise_spectrum"
INPUT_TOTAL = "inoise_spectrum"
AGREEMENT = 0.01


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
# Split
# ---------------------------------------------------------------------------

def device_totals(names):
    """Names of the devices' own totals: every onoise vector that is not a
    generator of another, that is not another's name followed by '_'."""
    noise = [name for name in dict.fromkeys(names) if name.startswith(PREFIX) and name != TOTAL]
    return [name for name in noise if not any(name != other and name.startswith(other + "_") for other in noise)]


def place(vector, blocks, outside):
    """(block, device) of one device vector.

    The path in the vector is the kind of the element, then the instances,
    then the element itself (onoise_n.xdut.xbias.xm1.nsg13_lv_nmos). A device
    is the first instance below its block, so every element inside one kit
    subcircuit counts as that device.
    """
    path = vector[len(PREFIX):]
    kind, dot, rest = path.partition(".")
    parts = rest.split(".") if dot else [path]
    for block, prefix in blocks:
        depth = len(prefix)
        if parts[:depth] == prefix and len(parts) > depth:
            return block, parts[depth].upper()
    if len(parts) == 1 or parts[0] not in {prefix[0] for _, prefix in blocks}:
        return outside, parts[0].upper()
    raise SplitError(f"{vector}: the device lies in no block given by --block")


def split(values, names, gain_name, blocks, outside):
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

    power = {}
    for vector in totals:
        key = place(vector, blocks, outside)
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
        gain, devices, sums, total = split(values, names, args.gain, blocks, args.outside)
    except SplitError as error:
        message = str(error)
        if not message.startswith(str(args.file)):
            message = f"{args.file}: {message}"
        print(f"noise_split.py: {message}", file=sys.stderr)
        return 1

    scale = args.scale
    print(f"Noise at {frequency / 1e6:g} MHz, current gain {gain:.4g}, referred to the input in {args.unit}")
    print()
    print(f"{'device':<12} {'block':<10} {'density':>10}")
    for density, block, device in devices:
        print(f"{device:<12} {block:<10} {density * scale:10.3f}")
    print()
    print(f"{'block':<23} {'density':>10}")
    for density, block in sums:
        print(f"{block:<23} {density * scale:10.3f}")
    print(f"{'total':<23} {total * scale:10.3f}")
    print()
    for density, block in sums:
        print(f"in_{block} = {density * scale:.6g}")
    print(f"in_total = {total * scale:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
