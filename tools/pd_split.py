#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# pd_split.py  Supply current by transistor from an operating point
# ---------------------------------------------------------------------------
"""Each transistor's current drawn from the supply nets, from ngspice's 'show'.

The deck runs an operating point and writes 'show all : ide ise ibe ige' to a
file. PSP gives every terminal's current, and reports a PMOS in the NMOS sign,
so a PMOS's values are negated here to read as current into the device. A
transistor's supply current is the sum over its terminals on a supply net,
which must be the circuit's highest potential (see supply_current).
ngspice cuts a device name to its column's width, so a shown name is matched
to the one transistor of the netlist that begins with it.
"""
import argparse
import math
import re
import sys
from pathlib import Path

TOOLS = Path(__file__).resolve().parent
sys.path.insert(0, str(TOOLS))
from noise_split import SplitError, TRANSISTOR, deck_lines, element  # noqa: E402

TERMINALS = ("ide", "ige", "ise", "ibe")    # in the order of a transistor's nets: d g s b


class PdError(Exception):
    pass


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def read_deck(path):
    """({subcircuit: (ports, [Instance])}, [top-level Instance]), names in lower case."""
    try:
        lines = deck_lines(Path(path).resolve(), set())
    except SplitError as error:
        raise PdError(str(error)) from None
    cells, top, current = {}, [], None
    for source, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise PdError(f"{source}: garbled .subckt line '{line[:60]}'")
            current = ([word.lower() for word in words[2:] if "=" not in word], [])
            cells[words[1].lower()] = current
        elif keyword == ".ends":
            current = None
        elif keyword == ".control":
            break
        elif not keyword.startswith("."):
            try:
                instance = element(source, line)
            except SplitError as error:
                raise PdError(str(error)) from None
            if instance is None:
                continue
            instance.nets = [net.lower() for net in instance.nets]
            instance.model = instance.model.lower()
            (top if current is None else current[1]).append(instance)
    if current is not None:
        raise PdError(f"{path}: a subcircuit has no .ends")
    return cells, top


def transistors(cells, top):
    """{ngspice device name: (model, [d, g, s, b] as top-level or inner net names)}."""
    found = {}

    def walk(instances, path, nets, above):
        for instance in instances:
            mapped = [nets.get(net, ".".join([*path, net])) for net in instance.nets]
            if instance.model in cells:
                if instance.model in above:
                    raise PdError(f"subcircuit {instance.model} holds itself")
                ports, inner = cells[instance.model]
                if len(ports) != len(mapped):
                    raise PdError(f"{'.'.join([*path, instance.name])}: {len(mapped)} nets for the "
                                  f"{len(ports)} ports of {instance.model}")
                walk(inner, (*path, instance.name), dict(zip(ports, mapped)), (*above, instance.model))
            elif TRANSISTOR.search(instance.model):
                if len(mapped) != 4:
                    raise PdError(f"{'.'.join([*path, instance.name])}: {len(mapped)} nets, not d g s b")
                name = f"n.{'.'.join([*path, instance.name])}.n{instance.model}"
                found[name] = (instance.model, mapped)

    walk(top, (), {}, ())
    if not found:
        raise PdError("the netlist holds no transistor")
    return found


# ---------------------------------------------------------------------------
# Terminal currents
# ---------------------------------------------------------------------------

def read_show(path):
    """{shown device name: {terminal: current}} of every device 'show' gave all four currents."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PdError(f"{path}: cannot read ({error.strerror or error})") from None
    shown, names = {}, None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            names = [word.lower() for word in words[1:]]
            for name in names:
                if name in shown:
                    raise PdError(f"{path}: line {number}: device {name} shown twice")
                shown[name] = {}
        elif words[0] in TERMINALS:
            if names is None or len(words) != len(names) + 1:
                raise PdError(f"{path}: line {number} is garbled: {line.strip()[:60]}")
            for name, word in zip(names, words[1:]):
                if set(word) == {"?"}:
                    continue
                try:
                    value = float(word)
                except ValueError:
                    raise PdError(f"{path}: line {number}: {word[:20]} is not a number") from None
                if not math.isfinite(value):
                    raise PdError(f"{path}: line {number}: {name} {words[0]} is {word}")
                shown[name][words[0]] = value
    currents = {name: values for name, values in shown.items() if values}
    if not currents:
        raise PdError(f"{path}: no device with terminal currents")
    for name, values in currents.items():
        if set(values) != set(TERMINALS):
            missing = sorted(set(TERMINALS) - set(values))
            raise PdError(f"{path}: {name} has no {', '.join(missing)}")
    return currents


def match(currents, devices):
    """{netlist device: its terminal currents}; every transistor found exactly once."""
    matched = {}
    for shown, values in currents.items():
        hits = [name for name in devices if name == shown or name.startswith(shown)]
        exact = [name for name in hits if name == shown]
        hits = exact or hits
        if len(hits) != 1:
            raise PdError(f"shown device {shown} matches {len(hits) or 'no'} transistors of the netlist")
        if hits[0] in matched:
            raise PdError(f"{hits[0]} is shown twice under cut names")
        matched[hits[0]] = values
    missing = sorted(set(devices) - set(matched))
    if missing:
        raise PdError(f"no terminal currents for {missing[0]} ({len(missing)} transistors missing)")
    return matched


def supply_current(values, nets, supplies, pmos):
    """Current into one transistor from its terminals on the supply nets.

    PSP names the channel's ends by the current's direction, not by the netlist:
    its drain is the higher end of an NMOS and the lower end of a PMOS. The
    supply is the circuit's highest potential, so a channel end on it is the
    drain of an NMOS and the source of a PMOS; with both ends on it, both count."""
    sign = -1.0 if pmos else 1.0
    drain, gate, source, body = (net in supplies for net in nets)
    total = 0.0
    if drain and source:
        total += values["ide"] + values["ise"]
    elif drain or source:
        total += values["ise"] if pmos else values["ide"]
    if gate:
        total += values["ige"]
    if body:
        total += values["ibe"]
    return sign * total


def supply_split(matched, devices, supplies):
    """[(current from the supply nets, device name)], largest first."""
    rows = []
    for name, values in matched.items():
        model, nets = devices[name]
        pmos = "pmos" in model or "pfet" in model
        rows.append((supply_current(values, nets, supplies, pmos), name))
    rows.sort(key=lambda row: (-abs(row[0]), row[1]))
    return rows


def short(name):
    """n.xbias.xivp.nsg13_lv_pmos reads xbias.xivp."""
    return re.sub(r"^n\.|\.n[^.]*$", "", name)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(prog="pd_split.py", description=__doc__.split("\n")[0])
    top.add_argument("show", help="the file that 'show all : ide ise ibe ige' wrote")
    top.add_argument("--netlist", required=True, help="the deck that ran, with its included cells")
    top.add_argument("--supply", required=True, help="supply nets of the deck, comma separated")
    top.add_argument("--total", type=float, help="the deck's supply current in A, to print what the transistors leave")
    top.add_argument("--top", type=int, default=10, help="devices printed")
    top.add_argument("--out", help="write every transistor's share here")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    supplies = {net.strip().lower() for net in args.supply.split(",") if net.strip()}
    try:
        if not supplies:
            raise PdError("--supply names no net")
        devices = transistors(*read_deck(args.netlist))
        matched = match(read_show(args.show), devices)
        rows = supply_split(matched, devices, supplies)
    except PdError as error:
        print(f"pd_split.py: {error}", file=sys.stderr)
        return 1
    total = sum(current for current, _ in rows)
    lines = [f"{current * 1e6:12.6f} uA  {short(name)}" for current, name in rows]
    if args.out:
        Path(args.out).write_text("supply current by transistor, largest first\n" + "\n".join(lines) + "\n")
    print(f"supply current of the {len(rows)} transistors, largest first:")
    for line in lines[:args.top]:
        print(line)
    print(f"pd_split_total_ua = {total * 1e6:.6g}")
    print(f"pd_split_top_ua = {rows[0][0] * 1e6:.6g}")
    if args.total is not None:
        print(f"pd_split_other_ua = {(args.total - total) * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
