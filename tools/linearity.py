#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# linearity.py  dB-line deviation split into law, loop, DAC and mismatch
# ---------------------------------------------------------------------------
"""Run the real-number model on variants of each corner's table and split its
deviation from the least-squares dB line by source.

The residual from a least-squares line is linear in the data, so the residual
of the model's gain is, code by code, the sum of the residuals of its parts:
the law alone (x ideal, k = a = b = 1), the loop and copies (the corner's k,
a, b), the DAC (the corner's measured x) and mismatch (a sample's x against
the nominal x at the same corner).
"""
import argparse
import math
import sys
from pathlib import Path

TOOLS = Path(__file__).resolve().parent
sys.path.insert(0, str(TOOLS))
import measure  # noqa: E402
import model_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

CODES = model_bench.CODES
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def read_model_table(path):
    """The parameters of a model.tab: x by code, k, a, b, pole_hz and noise by code."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror or error})") from None
    x_values, noise, scalars = {}, {}, {}
    for number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        try:
            if words[0] in ("x", "noise") and len(words) == 3:
                target, code, value = (x_values if words[0] == "x" else noise), int(words[1]), float(words[2])
            elif words[0] in ("k", "a", "b", "pole_hz") and len(words) == 2:
                target, code, value = scalars, words[0], float(words[1])
            else:
                raise ValueError
        except ValueError:
            raise MeasureError(f"{path}: line {number} is garbled: {line.strip()[:60]}") from None
        if code in target or not math.isfinite(value):
            raise MeasureError(f"{path}: line {number} repeats a key or holds no finite value")
        target[code] = value
    if sorted(x_values) != list(range(CODES)):
        raise MeasureError(f"{path}: x is given at {len(x_values)} codes, not 0..{CODES - 1}")
    if sorted(noise) != list(model_bench.NOISE_CODES) or len(scalars) != 4:
        raise MeasureError(f"{path}: k, a, b, pole_hz and noise at codes 0, 32, 63 are each needed once")
    return {"x": [x_values[code] for code in range(CODES)], "noise": noise, **scalars}


def table_text(parameters, corner):
    return model_bench.table_text(parameters["x"], parameters["k"], parameters["a"], parameters["b"],
                                  parameters["pole_hz"], parameters["noise"], corner)


def ideal_x():
    return [0.01 * (2 * code - 63) for code in range(CODES)]


# ---------------------------------------------------------------------------
# Split
# ---------------------------------------------------------------------------

def residuals(gains_db):
    slope, intercept = measure.fit_line(list(range(len(gains_db))), gains_db)
    return [gain - (slope * code + intercept) for code, gain in enumerate(gains_db)]


def largest(values):
    return max(abs(value) for value in values)


def part(total, base):
    """Largest |total - base| over the codes: the share that total adds to base."""
    return largest([a - b for a, b in zip(total, base)])


def model_residuals(parameters, folder, corner):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model.tab").write_text(table_text(parameters, corner))
    return residuals(model_bench.run_model(folder)["gain_db"])


def corner_split(parameters, folder, corner):
    """Residuals and shares of one corner's table."""
    law = model_residuals({**parameters, "x": ideal_x(), "k": 1.0, "a": 1.0, "b": 1.0}, folder / "law", corner)
    loop = model_residuals({**parameters, "x": ideal_x()}, folder / "loop", corner)
    measured = model_residuals(parameters, folder / "measured", corner)
    return {
        "law": largest(law),
        "loop_part": part(loop, law),
        "dac_part": part(measured, loop),
        "total": largest(measured),
        "residuals": measured,
    }


def sample_split(parameters, sample_x, nominal, folder, corner):
    """A mismatch sample: the nominal table with the sample's x."""
    sampled = model_residuals({**parameters, "x": sample_x}, folder, corner)
    return {"total": largest(sampled), "mismatch_part": part(sampled, nominal)}


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def report(corners, samples, command, nominal):
    lines = [
        "# Kitegain dB-line deviation by source",
        "",
        f"Written by tools/linearity.py from `{command}`; regenerate it rather than edit it.",
        "",
        "## 1. Method",
        "",
        "The real-number model (model/kitegain_model.sv) is run in Icarus over the 64 codes on its",
        "table from each corner, and on variants of that table. Each figure is the largest deviation",
        "from the least-squares straight dB line over the 64 codes. Because that deviation is linear",
        "in the gain curve, the curve's deviation is, code by code, the sum of one part from each",
        "source below; a share is the largest magnitude of its own part, so the shares need not add",
        "up to the total.",
        "",
        "| Source | Variant of the table | Part |",
        "|---|---|---|",
        "| Law | x = 0.01 (2c - 63), k = a = b = 1 | G = (1 + x)/(1 - x) alone |",
        "| Loop and copies | ideal x, the corner's k, a and b | loop scale and the output split |",
        "| DAC | the corner's measured x(c) | DAC and multiplier against the ideal x |",
        "| Mismatch | a sample's measured x(c) with the tt table | against the nominal x at tt |",
        "",
        "## 2. Corners",
        "",
        "The table below gives the shares at the five corners of the specification, with the",
        "core extracted and the other blocks as schematics.",
        "",
        "| Corner | Law, dB | Loop and copies, dB | DAC, dB | Model total, dB |",
        "|---|---:|---:|---:|---:|",
    ]
    for name, split in corners.items():
        lines.append(f"| {name} | {split['law']:.3f} | {split['loop_part']:.3f} | "
                     f"{split['dac_part']:.3f} | {split['total']:.3f} |")
    lines += [
        "",
        "## 3. Mismatch",
        "",
        f"The table below gives the {len(samples)} fixed-seed mismatch samples at tt, each with the",
        "tt table's k, a and b and its own measured x(c).",
        "",
        "| Sample | Mismatch, dB | Model total, dB |",
        "|---|---:|---:|",
    ]
    for name, split in samples.items():
        lines.append(f"| {name} | {split['mismatch_part']:.3f} | {split['total']:.3f} |")
    worst = max(samples.values(), key=lambda split: split["total"])
    law = corners[next(iter(corners))]["law"]
    largest_corner = max(split["total"] for split in corners.values())
    lines += [
        "",
        "## 4. Summary",
        "",
        f"The law alone lies {law:.3f} dB from its line. The model's largest deviation is",
        f"{largest_corner:.3f} dB over the corners and {worst['total']:.3f} dB over the mismatch samples,",
        "against the specification's 1.5 dB. The loop and copies act at every code through k, a",
        "and b, the DAC and multiplier through the shape of x(c), and mismatch here only through",
        "x(c), since k, a and b are not drawn per sample.",
        "",
        "## 5. Run",
        "",
        f"`{command}` ran the model bench (tools/model_bench.py) through `signoff sim` at the",
        f"corners {', '.join(corners)}, and its x deck alone at {nominal} on the fixed-seed mismatch",
        "samples of sweeps/linearity.toml. Both took the core as its Magic extraction and the",
        "bias, DAC and rgc as schematics. No other corner, sample or crossing was run for this page.",
        "",
    ]
    return "\n".join(lines)


def pair(text):
    name, _, folder = text.partition("=")
    if not name or not folder:
        raise argparse.ArgumentTypeError(f"{text} is not NAME=FOLDER")
    return name, Path(folder)


def main(argv=None):
    top = argparse.ArgumentParser(prog="linearity.py", description=__doc__.split("\n")[0])
    top.add_argument("--corner", type=pair, action="append", required=True,
                     help="NAME=FOLDER holding the model bench's model.tab at that corner")
    top.add_argument("--sample", type=pair, action="append", default=[],
                     help="NAME=FOLDER holding an x-only run's x.txt at the nominal corner")
    top.add_argument("--nominal", default="tt", help="the corner whose table the samples take")
    top.add_argument("--work", type=Path, required=True, help="folder for the model runs")
    top.add_argument("--command", default="make linearity", help="the command named in the report")
    args = top.parse_args(argv)
    try:
        tables = {name: read_model_table(folder / "model.tab") for name, folder in args.corner}
        if args.nominal not in tables:
            raise MeasureError(f"no table for the nominal corner {args.nominal}")
        if args.sample and len(args.sample) < 2:
            raise MeasureError("a mismatch split needs at least two samples")
        corners = {name: corner_split(table, args.work / name, name) for name, table in tables.items()}
        samples = {}
        for name, folder in args.sample:
            sample_x = model_bench.by_code(measure.read_table(folder / "x.txt"), "x")
            samples[name] = sample_split(tables[args.nominal], sample_x, corners[args.nominal]["residuals"],
                                         args.work / name, args.nominal)
        if not samples:
            raise MeasureError("no mismatch samples given")
        print(report(corners, samples, args.command, args.nominal))
    except MeasureError as error:
        print(f"linearity.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
