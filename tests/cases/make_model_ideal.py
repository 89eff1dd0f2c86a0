#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_model_ideal.py  Writes the ideal-law table of the channel model
# ---------------------------------------------------------------------------
"""Writes model_ideal.tab beside this script: the multiplier on its ideal law
x(c) = 0.01 (2c - 63), with unit copy ratios (k = a = b = 1)."""
import sys
from pathlib import Path

POLE_HZ = 40e6
NOISE_PA = {0: 20.0, 32: 20.0, 63: 20.0}


def table():
    lines = ["# model_ideal.tab  written by tests/cases/make_model_ideal.py",
             "# Ideal multiplier law x(c) = 0.01 (2c - 63), k = a = b = 1.",
             "# The pole and the noise are placeholders that no bench judges.",
             ""]

    # multiplier gains
    for code in range(64):
        lines.append(f"x {code:2d} {0.01 * (2 * code - 63):+.4f}")
    lines.append("")

    # copy ratios
    lines += ["k 1.0", "a 1.0", "b 1.0", ""]

    # bandwidth and noise
    lines.append(f"pole_hz {POLE_HZ:.6g}")
    for code, density in NOISE_PA.items():
        lines.append(f"noise {code:2d} {density:.4g}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("model_ideal.tab")
    out.write_text(table())
