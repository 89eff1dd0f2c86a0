#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# results.py  Results table from the typical-corner bench runs
# ---------------------------------------------------------------------------
"""Collect `BENCH tt: name=value, ...` lines that `signoff sim` printed into
files BENCH.txt and write a Markdown table of the figures the README quotes."""
import re
import sys
from pathlib import Path

ROWS = [
    ("Gain range", "gain", "range_db", "dB", ">= 24"),
    ("dB-line deviation (least squares)", "gain", "line_dev_db", "dB", "<= 1.5"),
    ("Smallest gain step", "gain", "min_step_db", "dB", ">= 0"),
    ("-3 dB bandwidth, code 63", "ac", "bw_mhz", "MHz", ">= 15 (40 stretch)"),
    ("THD, 10 uA at 5 MHz, code 63", "thd", "thd_dbc", "dBc", "<= -34"),
    ("THD, code 63, hold node after repeated lines", "thd_lines", "thd_dbc", "dBc", "<= -34"),
    ("Output offset, code 63, after repeated lines", "thd_lines", "lines_offset_ua", "uA", "<= 1 (own row)"),
    ("THD, code 63, after a cold start", "thd_cold", "thd_dbc", "dBc", "<= -34"),
    ("Input noise, 1 to 10 MHz, code 63", "noise", "in_avg_pa", "pA/rtHz", "<= 20"),
    ("Loop-gain peak, all codes", "loop", "peak_mag", "", "<= 0.8"),
    ("Loop gain at DC, code 0", "loop", "t_dc_c0", "", "about -0.63"),
    ("Loop gain at DC, code 63", "loop", "t_dc_c63", "", "about +0.63"),
    ("Supply current", "idd", "idd_ma", "mA", "<= 1"),
    ("Output offset, code 63", "offset", "iout_ua", "uA", "<= 1 (stretch)"),
    ("DC current into S", "offset", "s_dc_ua", "uA", "<= 1 (own row)"),
    ("rgc phase margin", "rgc_loop", "pm_deg", "deg", ">= 45"),
    ("Start-up time, ramps and held start", "startup", "t_start_us", "us", "<= 10"),
    ("Ramp range, sequencer in the loop", "ramp", "range_db", "dB", ">= 24"),
    ("Ramp smallest step, sequencer in the loop", "ramp", "min_step_db", "dB", ">= 0 (own row)"),
    ("Multiplier law error", "mult", "x_dev_pct", "%", "<= 3 (own row)"),
    ("DAC smallest step", "dac", "dnl_min_lsb", "LSB", ">= 0 (own row)"),
    ("Sequencer START cases, failed checks", "seq_rtl", "restart_failures", "", "0 (own row)"),
    ("Supply current while PWRDN is high", "pd", "idd_down_ua", "uA", "<= 1"),
    ("Wake-up time after 1 ms down, code 63", "pd", "wake_us", "us", "<= 5 (at ss_cold)"),
]
# where a figure comes from: the sequencer's bench simulates its RTL; the mult
# bench holds mult alone, from its schematic; every other bench holds the
# five drawn blocks as their extractions
SOURCE = {"seq_rtl": "RTL", "mult": "schematic"}
LINE = re.compile(r"^(\w+) tt: (.*)$")


def figures(folder):
    found = {}
    for path in Path(folder).glob("*.txt"):
        for line in path.read_text().splitlines():
            match = LINE.match(line.strip())
            if not match:
                continue
            bench = match.group(1)
            for item in match.group(2).split(", "):
                name, _, value = item.partition("=")
                found[(bench, name.strip())] = value.strip()
    return found


def main(argv):
    if len(argv) != 2 or not Path(argv[1]).is_dir():
        sys.exit("usage: results.py FOLDER (the folder of BENCH.txt files)")
    found = figures(argv[1])
    print("| Figure | Value at tt | Unit | Limit | Run | Source |")
    print("|---|---|---|---|---|---|")
    missing = 0
    for label, bench, name, unit, limit in ROWS:
        source = SOURCE.get(bench, "extracted")
        value = found.get((bench, name))
        if value is None:
            value = "not measured"
            missing += 1
        else:
            try:
                value = f"{float(value):.4g}"
            except ValueError:
                pass
        print(f"| {label} | {value} | {unit} | {limit} | `signoff sim signoff/kitegain.toml {bench} --corner tt` | {source} |")
    if missing:
        print(f"\n{missing} figures were not measured; see build/results/*.txt.")
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv)
