#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# corners.py  Corner and mismatch table from a sign-off run
# ---------------------------------------------------------------------------
"""Read the values.csv that `signoff run` leaves beside its report and the
rows' limits from the configuration, and write one Markdown line per row:
limit, least and greatest value, the worst value and where it fell, and the
netlist it came from."""
import argparse
import csv
import sys
import tomllib
from pathlib import Path


class CornersError(Exception):
    pass


def load_rows(config):
    """Rows in file order: name -> (min, max, unit), following includes."""
    rows = {}
    seen = set()

    def read(path):
        path = Path(path)
        if path in seen:
            return
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CornersError(f"can't read {path}: {error}")
        include = data.get("include")
        for name in [include] if isinstance(include, str) else include or []:
            read(name)
        for spec in data.get("spec", []):
            rows[spec["name"]] = (spec.get("min"), spec.get("max"), spec.get("unit", ""))

    read(config)
    return rows


def load_values(path):
    """Row name -> list of (where, value, netlist)."""
    values = {}
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise CornersError(f"can't read {path}: {error}")
    with handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise CornersError(f"{path} lacks the columns row, where, value and netlist")
        for number, line in enumerate(reader, start=2):
            text = (line["value"] or "").strip()
            if not text:
                continue
            try:
                value = float(text)
            except ValueError:
                raise CornersError(f"{path} line {number}: value {text!r} is not a number")
            values.setdefault(line["row"], []).append((line["where"], value, line["netlist"]))
    if not values:
        raise CornersError(f"{path} holds no values")
    return values


def worst(entries, low, high):
    """The entry furthest on the failing side: lowest against a minimum, highest against a maximum."""
    if low is not None and high is None:
        return min(entries, key=lambda entry: entry[1])
    if high is not None and low is None:
        return max(entries, key=lambda entry: entry[1])
    if low is not None and high is not None:
        return min(entries, key=lambda entry: min(entry[1] - low, high - entry[1]))
    raise CornersError("a row without a limit has no worst side")


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f">= {low:g}" if low is not None else f"<= {high:g}"


def typical(entries):
    """The value at tt, blank for a row run only over mismatch samples."""
    for where, value, _ in entries:
        if where == "tt":
            return f"{value:.4g}"
    return ""


def table(rows, values, relabel=None, with_typical=False):
    if with_typical:
        lines = ["| Row | Limit | Least | Typical (tt) | Greatest | Worst | Where | Unit | Netlist |",
                 "|---|---|---|---|---|---|---|---|---|"]
    else:
        lines = ["| Row | Limit | Least | Greatest | Worst | Where | Unit | Netlist |",
                 "|---|---|---|---|---|---|---|---|"]
    for name, (low, high, unit) in rows.items():
        if name not in values or (low is None and high is None):
            continue
        entries = values[name]
        bad = worst(entries, low, high)
        nets = sorted({(relabel or {}).get(entry[2], entry[2]) for entry in entries})
        middle = f" {typical(entries)} |" if with_typical else ""
        lines.append(f"| {name} | {limit_text(low, high)} | {min(e[1] for e in entries):.4g} |{middle} "
                     f"{max(e[1] for e in entries):.4g} | {bad[1]:.4g} | {bad[0]} | {unit} | {', '.join(nets)} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="values.csv of a signoff run")
    parser.add_argument("config", help="the run's configuration, for the rows' limits")
    parser.add_argument("--typical", action="store_true", help="add the value at tt as a column")
    parser.add_argument("--netlist", action="append", default=[], metavar="LABEL=TEXT",
                        help="print TEXT for the sign-off's netlist LABEL, for example where a drawn cell ran extracted")
    args = parser.parse_args(argv)
    try:
        relabel = {}
        for item in args.netlist:
            label, sep, text = item.partition("=")
            if not sep or not label or not text:
                raise CornersError(f"--netlist takes LABEL=TEXT, not {item!r}")
            relabel[label] = text
        sys.stdout.write(table(load_rows(args.config), load_values(args.values), relabel, args.typical))
    except CornersError as error:
        print(f"corners.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
