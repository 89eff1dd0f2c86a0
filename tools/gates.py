#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gates.py  MOS gates on named gate lines of a cell
# ---------------------------------------------------------------------------
"""Count the MOS gates that each named net of one subcircuit drives.

A device counts once whatever its fingers. Every line named must drive at
least one gate, so that a renamed net fails instead of reading zero. Prints
gates_NET for each line, max_gates, and the line that sets it.
"""
import argparse
import sys

from pathlib import Path

from netcompare import NetlistError, parse

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def count(devices, lines):
    """{line: gates} over devices, as read by netcompare.read."""
    counts = {line.upper(): 0 for line in lines}
    for nets, model, _ in devices.values():
        if model not in MOS:
            continue
        if len(nets) != 4:
            raise NetlistError(f"a {model} with {len(nets)} pins, not 4")
        gate = nets[1]
        if gate in counts:
            counts[gate] += 1
    missing = [line for line, gates in counts.items() if gates == 0]
    if missing:
        raise NetlistError(f"no gate on line {', '.join(missing)}")
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--cell", required=True, help="subcircuit to read")
    parser.add_argument("--line", action="append", required=True, help="gate net, repeatable")
    args = parser.parse_args(argv)
    try:
        try:
            text = Path(args.netlist).read_text()
        except OSError as error:
            raise NetlistError(f"{args.netlist}: cannot read ({error.strerror or error})") from None
        subckts = {name: devices for name, _, devices in parse(text, args.netlist)}
        if args.cell.lower() not in subckts:
            raise NetlistError(f"{args.netlist}: no subcircuit {args.cell}")
        counts = count(subckts[args.cell.lower()], args.line)
    except NetlistError as error:
        print(f"gates: {error}", file=sys.stderr)
        return 1
    for line, gates in counts.items():
        print(f"gates_{line.lower()} = {gates}")
    worst = max(counts, key=lambda line: counts[line])
    print(f"max_gates = {counts[worst]}")
    print(f"most gates on line {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
