#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py  Datasheet plots from bench records
# ---------------------------------------------------------------------------
"""Write the datasheet's PNG plots from the records of `make plots`.

The gain, THD and noise records come from the sign-off benches run by
`signoff sim`; the frequency response from sweeps/response.sp. Any missing
record stops the script with an error.
"""
import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
SIZE = (6.0, 3.6)
DPI = 100


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# ---- Gain against code -----------------------------------------------------

def plot_gain(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = measure.read_table(runs / "gain" / corner / "gain.txt")
        codes = measure.column(table, "code")
        gains = [measure.db(value) for value in measure.column(table, "gain")]
        slope, intercept = measure.fit_line(codes, gains)
        line = axes.plot(codes, gains, ".", markersize=3, label=corner)[0]
        axes.plot(codes, [slope * code + intercept for code in codes], "-", linewidth=0.8,
                  color=line.get_color())
    axes.set_xlabel("code")
    axes.set_ylabel("gain (dB)")
    axes.set_title("Gain against code, each corner with its best-fit line")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=5)
    save(figure, out / "gain_code.png")


# ---- Frequency response ----------------------------------------------------

def plot_response(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for code in (0, 32, 63):
        table = measure.read_table(runs / f"response{code}.txt")
        axes.semilogx(measure.scale(table), measure.column(table, "gain_db"), label=f"code {code}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title("Frequency response at tt")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, out / "response.png")


# ---- THD spectrum ----------------------------------------------------------

def plot_spectrum(path, out, frequency=5e6, cycles=5, points=512):
    table = measure.read_table(path)
    grid = measure.last_cycles(measure.scale(table), measure.column(table, "iout"), frequency, cycles, points)
    bins = len(grid) // 2
    amplitudes = [measure.dft_amplitude(grid, index) for index in range(1, bins)]
    fundamental = amplitudes[cycles - 1]
    figure, axes = plt.subplots(figsize=SIZE)
    orders = [index / cycles for index in range(1, bins)]
    levels = [20 * math.log10(max(value, 1e-12 * fundamental) / fundamental) for value in amplitudes]
    axes.plot(orders, levels, linewidth=0.8)
    axes.set_xlim(0, 10)
    axes.set_ylim(-100, 5)
    axes.set_xlabel("frequency / 5 MHz")
    axes.set_ylabel("dBc")
    axes.set_title("Output spectrum, 10 uA at 5 MHz, code 63, tt")
    axes.grid(True, linewidth=0.3)
    save(figure, out / "thd_spectrum.png")


# ---- Offset against code ---------------------------------------------------

OFFSET_CORNERS = ["tt", "ss_cold", "ff_hot"]


def plot_offset(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in OFFSET_CORNERS:
        table = measure.read_table(runs / f"offset_codes_{corner}" / "spec" / "offset_codes" / corner
                                   / "offset_codes.txt")
        codes = measure.column(table, "code")
        line = axes.plot(codes, measure.column(table, "held"), "-", linewidth=0.9,
                         label=f"{corner}, held from code 63")[0]
        axes.plot(codes, measure.column(table, "integrating"), "--", linewidth=0.9,
                  color=line.get_color(), label=f"{corner}, integrating")
    axes.set_xlabel("code")
    axes.set_ylabel("output offset (uA)")
    axes.set_title("Output offset against code, servo held and integrating")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, out / "offset_codes.png")


# ---- Input noise -----------------------------------------------------------

def plot_noise(path, out):
    table = measure.read_table(path)
    density = [value * 1e12 for value in measure.column(table, "density")]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(measure.scale(table), density)
    axes.axvspan(1e6, 10e6, alpha=0.1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (pA/rtHz)")
    axes.set_title("Input-referred current noise, code 63, tt (.noise estimate)")
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, out / "noise.png")


# ---- Wake-up after a power-down ----------------------------------------------

WAKE_CORNERS = ("ss_cold", "tt", "ff_hot")


def plot_wake(runs, out):
    figure, (gain_axes, offset_axes) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True)
    for corner in WAKE_CORNERS:
        table = measure.read_table(runs / "pd" / corner / "wake.txt")
        times = measure.column(table, "t_us")
        gain_axes.plot(times, measure.column(table, "gain_db"), linewidth=0.9, label=corner)
        offset_axes.plot(times, measure.column(table, "offset_ua"), linewidth=0.9, label=corner)
    gain_axes.axhspan(-0.2, 0.2, alpha=0.1)
    gain_axes.set_ylim(-2, 2)
    gain_axes.set_ylabel("gain from settled (dB)")
    gain_axes.set_title("Wake-up after 1 ms down, code 63, each 2 MHz cycle")
    offset_axes.axhspan(-1, 1, alpha=0.1)
    offset_axes.set_ylim(-3, 3)
    offset_axes.set_ylabel("offset move (uA)")
    offset_axes.set_xlabel("time after PWRDN falls (us)")
    for axes in (gain_axes, offset_axes):
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7)
    save(figure, out / "wake.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--gain", required=True, help="spec folder of the gain runs at every corner")
    parser.add_argument("--typical", required=True, help="spec folder of the thd and noise runs at tt")
    parser.add_argument("--response", required=True, help="folder of response0.txt, response32.txt and response63.txt")
    parser.add_argument("--offset", required=True, help="folder of the offset_codes_<corner> runs")
    parser.add_argument("--wake", required=True, help="spec folder of the pd runs at ss_cold, tt and ff_hot")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    args = parser.parse_args(argv)
    typical, out = Path(args.typical), Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        plot_gain(Path(args.gain), out)
        plot_response(Path(args.response), out)
        plot_spectrum(typical / "thd" / "tt" / "thd.txt", out)
        plot_noise(typical / "noise" / "tt" / "noise.txt", out)
        plot_offset(Path(args.offset), out)
        plot_wake(Path(args.wake), out)
    except measure.MeasureError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
