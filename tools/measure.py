#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# measure.py  Gain, THD, noise, ramp and copy-match figures from bench tables
# ---------------------------------------------------------------------------
"""Figures from the tables that ngspice's wrdata writes.

The tables are written after 'set wr_singlescale' and 'set wr_vecnames': a line
of column names, then rows of numbers with the scale first.
"""
import argparse
import bisect
import cmath
import math
import os
import sys
from pathlib import Path

CODES = 64
MIN_STEP_S = 100e-9


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------------------
# Input tables
# ---------------------------------------------------------------------------

def input_path(name):
    path = Path(name)
    base = os.environ.get("SIGNOFF_DIR")
    if not path.is_absolute() and base:
        path = Path(base) / path
    return path


def read_table(name):
    """Column names and rows of one wrdata file, every cell a finite number."""
    path = input_path(name)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror or error})") from None
    lines = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    names = lines[0][1]
    rows = []
    for number, words in lines[1:]:
        if len(words) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(words)} values for {len(names)} columns")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric: {' '.join(words)[:60]}") from None
        if not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}: line {number} holds a NaN or infinite value")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no rows of data")
    return path, names, rows


def column(table, name):
    path, names, rows = table
    found = [index for index, title in enumerate(names) if title == name]
    if not found:
        found = [index for index, title in enumerate(names) if title.lower() == name.lower()]
    if not found:
        raise MeasureError(f"{path}: no column '{name}' (columns: {' '.join(names)})")
    if len(found) > 1:
        raise MeasureError(f"{path}: column '{name}' appears {len(found)} times (complex data? write its magnitude)")
    return [row[found[0]] for row in rows]


def scale(table):
    """The first column, which must rise."""
    path, names, rows = table
    values = [row[0] for row in rows]
    if any(later < earlier for earlier, later in zip(values, values[1:])):
        raise MeasureError(f"{path}: the scale '{names[0]}' does not rise")
    return values


# ---------------------------------------------------------------------------
# Numerics
# ---------------------------------------------------------------------------

def db(value):
    if value <= 0:
        raise MeasureError(f"cannot take dB of {value:g}")
    return 20 * math.log10(value)


def fit_line(x, y):
    """Least-squares straight line: (slope, intercept)."""
    count = len(x)
    mean_x, mean_y = sum(x) / count, sum(y) / count
    spread = sum((value - mean_x) ** 2 for value in x)
    if spread == 0:
        raise MeasureError("a straight line needs two distinct abscissae")
    slope = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / spread
    return slope, mean_y - slope * mean_x


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting for a small dense system."""
    size = len(vector)
    rows = [list(line) + [value] for line, value in zip(matrix, vector)]
    for pivot in range(size):
        best = max(range(pivot, size), key=lambda row: abs(rows[row][pivot]))
        if abs(rows[best][pivot]) < 1e-12 * max(1.0, max(abs(v) for line in rows for v in line[:size])):
            raise MeasureError("singular fit: too few or badly spread points")
        rows[pivot], rows[best] = rows[best], rows[pivot]
        for row in range(pivot + 1, size):
            factor = rows[row][pivot] / rows[pivot][pivot]
            for index in range(pivot, size + 1):
                rows[row][index] -= factor * rows[pivot][index]
    result = [0.0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][index] * result[index] for index in range(row + 1, size))
        result[row] = (rows[row][size] - known) / rows[row][row]
    return result


def fit_sine_offset(times, values, frequency):
    """Amplitude and offset of a sine of known frequency, by least squares on sin, cos and offset."""
    if len(times) < 4:
        raise MeasureError("a sine fit needs at least four points")
    omega = 2 * math.pi * frequency
    origin = times[0]
    basis = [(math.sin(omega * (t - origin)), math.cos(omega * (t - origin)), 1.0) for t in times]
    normal = [[sum(b[i] * b[j] for b in basis) for j in range(3)] for i in range(3)]
    right = [sum(b[i] * v for b, v in zip(basis, values)) for i in range(3)]
    sine, cosine, offset = solve(normal, right)
    return math.hypot(sine, cosine), offset


def fit_sine(times, values, frequency):
    """Amplitude of a sine of known frequency, by least squares on sin, cos and offset."""
    return fit_sine_offset(times, values, frequency)[0]


def window_fit(times, values, frequency, begin, end):
    """Amplitude and offset fitted over the samples from begin to end."""
    picked = [index for index, time in enumerate(times) if begin <= time <= end]
    if len(picked) < 8:
        raise MeasureError(f"only {len(picked)} points from {begin:g} to {end:g} s")
    return fit_sine_offset([times[i] for i in picked], [values[i] for i in picked], frequency)


def recovery_time(times, values, frequency, burst_end, reference, amplitude_share, offset_share):
    """Time after burst_end until every later whole cycle fits the reference window's amplitude
    and offset, within amplitude_share of that amplitude for both."""
    ref_amp, ref_offset = window_fit(times, values, frequency, *reference)
    if ref_amp <= 0:
        raise MeasureError("the reference window holds no tone")
    period = 1.0 / frequency
    cycles = int((times[-1] - burst_end) / period)
    if cycles < 2:
        raise MeasureError("fewer than two whole cycles after the burst")
    settled = None
    for cycle in range(cycles):
        begin = burst_end + cycle * period
        amp, offset = window_fit(times, values, frequency, begin, begin + period)
        good = (abs(amp - ref_amp) <= amplitude_share * ref_amp
                and abs(offset - ref_offset) <= offset_share * ref_amp)
        if not good:
            settled = None
        elif settled is None:
            settled = begin
    if settled is None:
        raise MeasureError("the output does not recover within the record")
    return settled - burst_end


def cycle_fits(times, values, frequency, begin, end):
    """(start, amplitude, offset) of each whole cycle from begin to end."""
    period = 1.0 / frequency
    cycles = int((end - begin) / period + 1e-9)
    return [(begin + k * period, *window_fit(times, values, frequency, begin + k * period,
                                              begin + (k + 1) * period)) for k in range(cycles)]


def wake_figures(times, values, frequency, up, reference, tolerance_db, offset_after, settled_cycles):
    """Wake-up time of the tone's amplitude, and the offset's largest move from before the power-down.

    The amplitude is settled when every later whole cycle lies within tolerance_db of the
    mean of the record's last settled_cycles cycles. The offset is read on every whole
    cycle from up + offset_after and compared with the reference window's."""
    ref_amp, ref_offset = window_fit(times, values, frequency, *reference)
    if ref_amp <= 0:
        raise MeasureError("the reference window holds no tone")
    fits = cycle_fits(times, values, frequency, up, times[-1])
    if len(fits) < settled_cycles + 2:
        raise MeasureError(f"{len(fits)} whole cycles after the wake-up, fewer than {settled_cycles + 2}")
    final = sum(amp for _, amp, _ in fits[-settled_cycles:]) / settled_cycles
    if final <= 0:
        raise MeasureError("the tone is gone at the end of the record")
    settled = None
    for start, amp, _ in fits:
        if amp <= 0 or abs(db(amp / final)) > tolerance_db:
            settled = None
        elif settled is None:
            settled = start
    if settled is None or settled > fits[-settled_cycles][0]:
        raise MeasureError("the gain does not settle within the record")
    late = [offset for start, _, offset in fits if start >= up + offset_after]
    if not late:
        raise MeasureError(f"no whole cycle starts {offset_after:g} s after the wake-up")
    moves = [offset - ref_offset for offset in late]
    worst = max(moves, key=abs)
    curve = [(start - up, db(amp / final) if amp > 0 else float("-inf"), offset - ref_offset)
             for start, amp, offset in fits]
    return {"wake_us": (settled - up) * 1e6, "offset_move": worst,
            "gain_shift_db": db(final / ref_amp), "curve": curve}


def interpolate(times, values, at):
    """Linear interpolation of a rising abscissa at one point inside it."""
    index = bisect.bisect_right(times, at)
    if index <= 0:
        return values[0]
    if index >= len(times):
        return values[-1]
    t0, t1 = times[index - 1], times[index]
    if t1 == t0:
        return values[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (at - t0) / (t1 - t0)


def dft_amplitude(samples, cycles):
    """Amplitude of the component with this many cycles over a uniform record."""
    count = len(samples)
    step = -2j * math.pi * cycles / count
    total = sum(value * cmath.exp(step * index) for index, value in enumerate(samples))
    return 2 * abs(total) / count


def trapezoid(x, y):
    return sum((x1 - x0) * (y0 + y1) / 2 for x0, x1, y0, y1 in zip(x, x[1:], y, y[1:]))


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def gain_figures(codes, gains_db):
    """range_db, line_dev_db and min_step_db of a gain in dB over the codes 0..63."""
    order = sorted(range(len(codes)), key=lambda index: codes[index])
    codes = [codes[index] for index in order]
    gains_db = [gains_db[index] for index in order]
    if len(codes) != CODES or any(abs(code - expected) > 1e-6 for code, expected in zip(codes, range(CODES))):
        seen = sorted(round(code, 6) for code in codes)
        raise MeasureError(f"the codes must be 0..{CODES - 1}, each once; got {len(codes)} rows "
                           f"from {seen[0]:g} to {seen[-1]:g}")
    slope, intercept = fit_line(codes, gains_db)
    deviation = max(abs(g - (slope * c + intercept)) for c, g in zip(codes, gains_db))
    steps = [later - earlier for earlier, later in zip(gains_db, gains_db[1:])]
    return {"range_db": max(gains_db) - min(gains_db), "line_dev_db": deviation, "min_step_db": min(steps)}


def copy_match(loop_gains, output_gains):
    """Split g = iout/i_s into a + b T over the codes given (review R15).

    T is the loop's return ratio i_ret/i_s and g the output over i_s, both the
    real part at one low frequency, at codes where T differs. a is the
    feed-forward of i_s, b the feed-forward copy against the feedback copy;
    the output's sign is taken from a, so b reads 1 for a perfect match.
    """
    if len(loop_gains) < 2:
        raise MeasureError(f"needs at least two codes, got {len(loop_gains)}")
    if max(loop_gains) - min(loop_gains) < 0.1:
        raise MeasureError(f"the return ratios span only {max(loop_gains) - min(loop_gains):.3g}; "
                           "the codes must put T on both sides of zero")
    b, a = fit_line(loop_gains, output_gains)
    if abs(a) < 1e-3:
        raise MeasureError(f"the feed-forward of i_s is {a:.3g}: no output")
    sign = 1 if a > 0 else -1
    return {"ff_is_ratio": abs(a), "ff_fb_ratio": sign * b, "ff_fb_err_pct": 100 * abs(sign * b - 1)}


def last_cycles(times, values, frequency, cycles, points_per_cycle):
    """The last whole cycles of a record, resampled onto a uniform grid."""
    period = 1 / frequency
    end = times[-1]
    start = end - cycles * period
    if start < times[0] - 1e-6 * period:
        raise MeasureError(f"the record holds {(end - times[0]) / period:.2f} cycles, fewer than {cycles}")
    points = cycles * points_per_cycle
    return [interpolate(times, values, start + index * (end - start) / points) for index in range(points)]


def harmonic_amplitudes(times, values, frequency, cycles, harmonics):
    """Amplitudes of the fundamental and its harmonics up to the given order."""
    grid = last_cycles(times, values, frequency, cycles, max(256, 16 * harmonics))
    amplitudes = [dft_amplitude(grid, cycles * order) for order in range(1, harmonics + 1)]
    if amplitudes[0] == 0:
        raise MeasureError("the fundamental is zero")
    return amplitudes


def thd_dbc(times, values, frequency, cycles, harmonics):
    """THD of the last whole cycles."""
    amplitudes = harmonic_amplitudes(times, values, frequency, cycles, harmonics)
    rest = math.sqrt(sum(value ** 2 for value in amplitudes[1:]))
    if rest == 0:
        raise MeasureError("no harmonic content at all, so the THD is minus infinity")
    return 20 * math.log10(rest / amplitudes[0])


def harmonic_dbc(times, values, frequency, cycles, order):
    """One harmonic against the fundamental, in dBc."""
    amplitudes = harmonic_amplitudes(times, values, frequency, cycles, order)
    if amplitudes[-1] == 0:
        raise MeasureError(f"harmonic {order} is exactly zero")
    return 20 * math.log10(amplitudes[-1] / amplitudes[0])


def peak_swing(times, values, frequency, cycles):
    """Largest distance from the mean over the last whole cycles."""
    grid = last_cycles(times, values, frequency, cycles, 256)
    mean = sum(grid) / len(grid)
    return max(abs(value - mean) for value in grid)


def noise_average(frequencies, density, low, high):
    """RMS average of a density over low..high: sqrt of the integral of S^2 df over the band."""
    if not low < high:
        raise MeasureError(f"the band {low:g} to {high:g} Hz is empty")
    if not frequencies[0] <= low < high <= frequencies[-1]:
        raise MeasureError(f"the band {low:g} to {high:g} Hz is not inside the record, "
                           f"{frequencies[0]:g} to {frequencies[-1]:g} Hz")
    power = [value ** 2 for value in density]
    inner = [(f, p) for f, p in zip(frequencies, power) if low < f < high]
    band = [(low, interpolate(frequencies, power, low)), *inner, (high, interpolate(frequencies, power, high))]
    integral = trapezoid([f for f, _ in band], [p for _, p in band])
    return math.sqrt(integral / (high - low))


def decode(bit_columns, vdd):
    """Code at each instant from its pins, least significant first; None while a pin is mid-edge.

    A sample inside an edge can read as a code that the pins never hold, so a
    sample with any pin within a tenth of VDD of the threshold is left out.
    """
    threshold, band = vdd / 2, vdd / 10
    codes = []
    for levels in zip(*bit_columns):
        if any(abs(volts - threshold) < band for volts in levels):
            codes.append(None)
        else:
            codes.append(sum(1 << index for index, volts in enumerate(levels) if volts > threshold))
    return codes


def split_steps(codes):
    """Runs of one code: (code, first index, index where the next run starts)."""
    starts = []
    for index, code in enumerate(codes):
        if code is not None and (not starts or code != starts[-1][0]):
            starts.append((code, index))
    ends = [first for _, first in starts[1:]] + [len(codes)]
    return [(code, first, end) for (code, first), end in zip(starts, ends)]


def step_span(times, first, end):
    return times[first], times[end] if end < len(times) else times[-1]


def order_errors(times, steps):
    """Steps out of the order 0, 1, ..., 63 or shorter than 100 ns, plus codes never reached."""
    errors, expected = 0, 0
    for code, first, end in steps:
        begin, finish = step_span(times, first, end)
        if code != expected:
            errors += 1
            continue
        expected += 1
        if finish - begin < MIN_STEP_S:
            errors += 1
    return errors + CODES - expected


def step_gains_db(times, codes, signal, reference, steps, frequency, settle):
    """Gain in dB of each step, fitted after its first settle share."""
    gains = []
    for code, first, end in steps:
        begin, finish = step_span(times, first, end)
        start = begin + settle * (finish - begin)
        window = [index for index in range(first, end) if times[index] >= start and codes[index] == code]
        if len(window) < 8:
            raise MeasureError(f"code {code}: only {len(window)} points after settling")
        picked = [times[index] for index in window]
        out = fit_sine(picked, [signal[index] for index in window], frequency)
        into = fit_sine(picked, [reference[index] for index in window], frequency)
        if into == 0:
            raise MeasureError(f"code {code}: the input amplitude is zero")
        gains.append(db(out / into))
    return gains


# ---------------------------------------------------------------------------
# Commands
# ---------------------------------------------------------------------------

def show(name, value):
    text = str(value) if isinstance(value, int) else f"{value:.6g}"
    print(f"{name} = {text}", flush=True)


def command_gain(args):
    table = read_table(args.file)
    codes, gains = column(table, args.code), column(table, args.gain)
    gains_db = gains if args.db else [db(value) for value in gains]
    for name, value in gain_figures(codes, gains_db).items():
        show(name, value)


def command_thd(args):
    table = read_table(args.file)
    times, signal = scale(table), column(table, args.signal)
    show("thd_dbc", thd_dbc(times, signal, args.f0, args.cycles, args.harmonics))
    show("h2_dbc", harmonic_dbc(times, signal, args.f0, args.cycles, 2))
    show("h3_dbc", harmonic_dbc(times, signal, args.f0, args.cycles, 3))
    if args.swing:
        swing = peak_swing(times, column(table, args.swing), args.f0, args.cycles)
        show("swing_mv", swing * 1e3)


def command_ffmatch(args):
    table = read_table(args.file)
    for name, value in copy_match(column(table, args.loop), column(table, args.output)).items():
        show(name, value)


def command_noise(args):
    table = read_table(args.file)
    average = noise_average(scale(table), column(table, args.density), args.f1, args.f2)
    show("in_avg_pa", average * args.scale)


def command_ramp(args):
    table = read_table(args.file)
    times = scale(table)
    names = [name.strip() for name in args.bits.split(",")]
    if len(names) != 6:
        raise MeasureError(f"--bits names {len(names)} pins, not the six D0..D5")
    codes = decode([column(table, name) for name in names], args.vdd)
    signal, reference = column(table, args.signal), column(table, args.input)
    steps = split_steps(codes)
    errors = order_errors(times, steps)
    if errors:
        show("ramp_order_errors", errors)
        raise MeasureError(f"{errors} ramp order errors: the codes do not step 0, 1, ..., 63 "
                           f"once each with at least {MIN_STEP_S * 1e9:g} ns a step")
    gains = step_gains_db(times, codes, signal, reference, steps, args.f0, args.settle)
    rises = [later - earlier for earlier, later in zip(gains, gains[1:])]
    # a step that fails to rise is judged by its own row (min_step_db), not
    # hidden: the range is still printed, as the last step's gain over the first
    show("min_step_db", min(rises))
    show("nonmonotonic_steps", sum(1 for rise in rises if rise <= 0))
    show("steps", len(steps))
    show("range_db", gains[-1] - gains[0])


def command_recovery(args):
    table = read_table(args.file)
    if not args.reference[0] < args.reference[1] <= args.burst_end:
        raise MeasureError("the reference window must lie before the burst's end")
    times, values = scale(table), column(table, args.signal)
    if args.until is not None:
        if args.until <= args.burst_end:
            raise MeasureError("--until must lie after the burst's end")
        kept = [index for index, time in enumerate(times) if time <= args.until]
        times, values = [times[i] for i in kept], [values[i] for i in kept]
    time = recovery_time(times, values, args.f0, args.burst_end, tuple(args.reference),
                         args.tolerance, args.tolerance)
    show("recovery_us", time * 1e6)


def command_wake(args):
    table = read_table(args.file)
    if not args.reference[0] < args.reference[1] <= args.down:
        raise MeasureError("the reference window must lie before the power-down")
    if not args.down < args.up:
        raise MeasureError("--up must follow --down")
    times, values = scale(table), column(table, args.signal)
    found = wake_figures(times, values, args.f0, args.up, tuple(args.reference), args.tolerance_db,
                         args.offset_after, args.settled_cycles)
    if args.curve:
        lines = ["t_us gain_db offset_ua"]
        lines += [f"{time * 1e6:.4f} {gain:.5f} {offset * 1e6:.5f}" for time, gain, offset in found["curve"]]
        input_path(args.curve).write_text("\n".join(lines) + "\n")
    show("wake_us", found["wake_us"])
    show("wake_offset_ua", abs(found["offset_move"]) * 1e6)
    show("wake_offset_signed_ua", found["offset_move"] * 1e6)
    show("wake_gain_shift_db", found["gain_shift_db"])


def positive(text):
    value = float(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def whole(least):
    def parse(text):
        value = int(text)
        if value < least:
            raise argparse.ArgumentTypeError(f"{text} is below {least}")
        return value
    return parse


def share(text):
    value = float(text)
    if not 0 <= value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a share from 0 to below 1")
    return value


def parser():
    top = argparse.ArgumentParser(prog="measure.py", description=__doc__.split("\n")[0])
    commands = top.add_subparsers(dest="command", required=True)

    gain = commands.add_parser("gain", help="gain range, dB-line deviation and smallest step over 64 codes")
    gain.add_argument("file")
    gain.add_argument("--code", required=True)
    gain.add_argument("--gain", required=True)
    gain.add_argument("--db", action="store_true", help="the gain column is in dB already")
    gain.set_defaults(run=command_gain)

    thd = commands.add_parser("thd", help="THD of the last whole cycles of a transient")
    thd.add_argument("file")
    thd.add_argument("--signal", required=True)
    thd.add_argument("--f0", type=positive, required=True)
    thd.add_argument("--cycles", type=whole(1), required=True)
    thd.add_argument("--harmonics", type=whole(2), default=9)
    thd.add_argument("--swing", help="a voltage column whose peak swing is printed in mV")
    thd.set_defaults(run=command_thd)

    noise = commands.add_parser("noise", help="RMS average of a noise density over a band")
    noise.add_argument("file")
    noise.add_argument("--density", required=True)
    noise.add_argument("--f1", type=positive, required=True)
    noise.add_argument("--f2", type=positive, required=True)
    noise.add_argument("--scale", type=positive, default=1e12)
    noise.set_defaults(run=command_noise)

    ffmatch = commands.add_parser("ffmatch", help="feed-forward copy against feedback copy from codes 0 and 63")
    ffmatch.add_argument("file")
    ffmatch.add_argument("--loop", required=True, help="the return ratio T = i_ret/i_s at each code")
    ffmatch.add_argument("--output", required=True, help="the output over i_s at each code")
    ffmatch.set_defaults(run=command_ffmatch)

    ramp = commands.add_parser("ramp", help="gain at each step of a 64-code ramp")
    ramp.add_argument("file")
    ramp.add_argument("--signal", required=True)
    ramp.add_argument("--input", required=True)
    ramp.add_argument("--bits", required=True, help="the code pins, least significant first")
    ramp.add_argument("--vdd", type=positive, required=True)
    ramp.add_argument("--f0", type=positive, required=True)
    ramp.add_argument("--settle", type=share, default=0.4)
    ramp.set_defaults(run=command_ramp)

    recovery = commands.add_parser("recovery", help="time for a tone to recover after an overload burst")
    recovery.add_argument("file")
    recovery.add_argument("--signal", required=True)
    recovery.add_argument("--f0", type=positive, required=True)
    recovery.add_argument("--burst-end", type=positive, required=True)
    recovery.add_argument("--reference", type=float, nargs=2, required=True, metavar=("FROM", "TO"))
    recovery.add_argument("--tolerance", type=share, default=0.05)
    recovery.add_argument("--until", type=positive, help="end of the part of the record judged")
    recovery.set_defaults(run=command_recovery)

    wake = commands.add_parser("wake", help="gain and offset after a power-down, from a tone")
    wake.add_argument("file")
    wake.add_argument("--signal", required=True)
    wake.add_argument("--f0", type=positive, required=True)
    wake.add_argument("--down", type=positive, required=True, help="PWRDN rises")
    wake.add_argument("--up", type=positive, required=True, help="PWRDN falls")
    wake.add_argument("--reference", type=float, nargs=2, required=True, metavar=("FROM", "TO"))
    wake.add_argument("--tolerance-db", type=positive, default=0.2)
    wake.add_argument("--offset-after", type=float, default=5e-6)
    wake.add_argument("--settled-cycles", type=whole(2), default=20)
    wake.add_argument("--curve", help="write each cycle's gain and offset move here")
    wake.set_defaults(run=command_wake)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except MeasureError as error:
        message, path = str(error), str(input_path(args.file))
        if not message.startswith(path):
            message = f"{path}: {message}"
        print(f"measure.py {args.command}: {message}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
