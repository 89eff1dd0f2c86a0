#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# netcompare.py  Compares two SPICE subcircuits device by device
# ---------------------------------------------------------------------------
"""Compare a schematic's netlist with its reference.

Both files hold one .subckt, or with --flatten a top subcircuit and the
subcircuits it places, which are expanded in place. They match when the
ports are the same and in the same order, every device is in both with the
same model and parameters, and the devices' pins join the same nets, where
an internal net of one file may carry another name in the other. With
--names the internal nets must keep their names too, because benches probe
some of them.
"""
import argparse
import re
import sys
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$")


class NetlistError(Exception):
    pass


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def value(word):
    """A SPICE number as a float, or the word itself when it is not one."""
    match = NUMBER.match(word.lower())
    if not match:
        return word.lower()
    number = float(match.group(1))
    if match.group(2):
        number *= SUFFIXES[match.group(2)]
    return number


def parse(text, source):
    """Subcircuits of text in file order, as a list of (name, ports, devices);
    devices maps each lower-case device name to (nets, model, parameters)."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append((number, line))

    subckts, current = [], None
    for number, line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if current is not None:
                raise NetlistError(f"{source}:{number}: .subckt inside {current[0]}")
            if len(words) < 2:
                raise NetlistError(f"{source}:{number}: .subckt with no name")
            current = (words[1].lower(), [word.upper() for word in words[2:]], {})
        elif key.startswith(".ends"):
            if current is None:
                raise NetlistError(f"{source}:{number}: .ends before .subckt")
            if not current[2]:
                raise NetlistError(f"{source}:{number}: subcircuit {current[0]} holds no device")
            subckts.append(current)
            current = None
        elif key.startswith("."):
            raise NetlistError(f"{source}:{number}: unexpected control line '{words[0]}'")
        elif current is None:
            raise NetlistError(f"{source}:{number}: device outside a subcircuit")
        else:
            positional = [word for word in words[1:] if "=" not in word]
            assigned = [word for word in words[1:] if "=" in word]
            if len(positional) < 2 or words[1 + len(positional):] != assigned:
                raise NetlistError(f"{source}:{number}: cannot read device line '{line.strip()}'")
            devices = current[2]
            if key in devices:
                raise NetlistError(f"{source}:{number}: device {words[0]} given twice")
            parameters = {}
            for word in assigned:
                left, _, right = word.partition("=")
                if not left or not right:
                    raise NetlistError(f"{source}:{number}: cannot read parameter '{word}'")
                parameters[left.lower()] = value(right)
            nets = [net.upper() for net in positional[:-1]]
            devices[key] = (nets, positional[-1].lower(), parameters)
    if current is not None:
        raise NetlistError(f"{source}: no .ends for {current[0]}")
    if not subckts:
        raise NetlistError(f"{source}: no .subckt")
    return subckts


def flatten(subckts, source):
    """The first subcircuit with the instances of the others expanded in place.
    Expanded devices and internal nets keep their own names, so a name that
    is already taken is an error rather than a silent merge."""
    library = {name: (ports, devices) for name, ports, devices in subckts}
    if len(library) != len(subckts):
        raise NetlistError(f"{source}: a subcircuit is defined twice")

    def expand(name, nets_of_ports, devices, nets, stack):
        ports, body = library[name]
        for device, (pins, model, parameters) in body.items():
            mapped = [nets_of_ports.get(net, net) for net in pins]
            if model in library:
                if model in stack:
                    raise NetlistError(f"{source}: subcircuit {model} holds itself")
                if parameters:
                    raise NetlistError(f"{source}: instance {device.upper()} of {model} has parameters")
                child_ports = library[model][0]
                if len(mapped) != len(child_ports):
                    raise NetlistError(f"{source}: {device.upper()} gives {len(mapped)} nets "
                                       f"to the {len(child_ports)} ports of {model}")
                child_nets = set()
                for _, (child_pins, _, _) in library[model][1].items():
                    child_nets.update(child_pins)
                clash = sorted((child_nets - set(child_ports)) & nets)
                if clash:
                    raise NetlistError(f"{source}: internal net {clash[0]} of {device.upper()} "
                                       f"is already a net of {name}")
                expand(model, dict(zip(child_ports, mapped)), devices, nets, stack | {model})
            else:
                if device in devices:
                    raise NetlistError(f"{source}: device {device.upper()} occurs twice when flattened")
                devices[device] = (mapped, model, parameters)
                nets.update(mapped)

    top, ports, _ = subckts[0]
    devices, nets = {}, set(ports)
    for _, (pins, model, _) in subckts[0][2].items():
        if model not in library:
            nets.update(pins)
    expand(top, {}, devices, nets, {top})
    return top, ports, devices


def read(path, flat=False):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read ({error.strerror or error})") from None
    subckts = parse(text, str(path))
    if flat:
        return flatten(subckts, str(path))
    if len(subckts) != 1:
        raise NetlistError(f"{path}: {len(subckts)} subcircuits; use --flatten")
    return subckts[0]


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def same_value(left, right):
    if isinstance(left, float) and isinstance(right, float):
        return abs(left - right) <= 1e-9 * max(abs(left), abs(right))
    return left == right


def compare(reference, candidate, names=False):
    """(differences, renamed) between two parsed subcircuits; renamed maps
    internal nets of the reference to their names in the candidate."""
    (ref_name, ref_ports, ref_devices), (name, ports, devices) = reference, candidate
    differences = []
    if ref_name != name:
        differences.append(f"subcircuit {name}, expected {ref_name}")
    if ref_ports != ports:
        differences.append(f"ports {' '.join(ports)}, expected {' '.join(ref_ports)}")
    for device in sorted(set(ref_devices) - set(devices)):
        differences.append(f"{device.upper()} is missing")
    for device in sorted(set(devices) - set(ref_devices)):
        differences.append(f"{device.upper()} is not in the reference")

    port_set = set(ref_ports) | set(ports)
    forward, backward = {}, {}
    for device in sorted(set(ref_devices) & set(devices)):
        ref_nets, ref_model, ref_parameters = ref_devices[device]
        nets, model, parameters = devices[device]
        label = device.upper()
        if ref_model != model:
            differences.append(f"{label}: model {model}, expected {ref_model}")
        for key in sorted(set(ref_parameters) | set(parameters)):
            if key not in parameters:
                differences.append(f"{label}: no {key}")
            elif key not in ref_parameters:
                differences.append(f"{label}: {key} is not in the reference")
            elif not same_value(ref_parameters[key], parameters[key]):
                differences.append(f"{label}: {key}={parameters[key]}, expected {ref_parameters[key]}")
        if len(ref_nets) != len(nets):
            differences.append(f"{label}: {len(nets)} pins, expected {len(ref_nets)}")
            continue
        for pin, (ref_net, net) in enumerate(zip(ref_nets, nets), 1):
            if ref_net in port_set or net in port_set:
                if ref_net != net:
                    differences.append(f"{label} pin {pin}: on {net}, expected {ref_net}")
                continue
            if forward.setdefault(ref_net, net) != net:
                differences.append(f"{label} pin {pin}: on {net}, expected the net "
                                   f"{forward[ref_net]} that holds {ref_net}")
            elif backward.setdefault(net, ref_net) != ref_net:
                differences.append(f"{label} pin {pin}: on {net}, which also holds "
                                   f"{backward[net]}, expected {ref_net} alone")
    renamed = {ref_net: net for ref_net, net in forward.items() if ref_net != net}
    if names:
        differences += [f"internal net {net}, expected {ref_net}" for ref_net, net in sorted(renamed.items())]
    return differences, renamed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("reference")
    parser.add_argument("candidate")
    parser.add_argument("--names", action="store_true", help="internal nets must keep their names")
    parser.add_argument("--flatten", action="store_true",
                        help="expand instances of the subcircuits that each file defines")
    args = parser.parse_args(argv)
    try:
        reference = read(args.reference, args.flatten)
        candidate = read(args.candidate, args.flatten)
    except NetlistError as error:
        print(f"netcompare: {error}", file=sys.stderr)
        return 2
    differences, renamed = compare(reference, candidate, args.names)
    if differences:
        for line in differences:
            print(f"{args.candidate}: {line}")
        print(f"{args.candidate}: {len(differences)} differences from {args.reference}")
        return 1
    note = f", {len(renamed)} internal nets renamed" if renamed else ""
    print(f"{args.candidate}: matches {args.reference}: {len(candidate[2])} devices{note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
