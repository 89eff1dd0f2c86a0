# ---------------------------------------------------------------------------
# test_measure.py  Known-answer and fault tests of tools/measure.py
# ---------------------------------------------------------------------------
import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

TOOLS = Path(__file__).resolve().parent.parent / "tools"
MEASURE = TOOLS / "measure.py"
sys.path.insert(0, str(TOOLS))
import measure  # noqa: E402


# ---------------------------------------------------------------------------
# Reference answers, worked out here without the tool's own functions
# ---------------------------------------------------------------------------

def law_db(code):
    x = 0.01 * (2 * code - 63)
    return 20 * math.log10((1 + x) / (1 - x))


def largest_line_deviation(y):
    """Largest |residual| from the least-squares line over x = 0, 1, ..., by the normal sums."""
    n = len(y)
    sx = sum(range(n))
    sxx = sum(x * x for x in range(n))
    sy = sum(y)
    sxy = sum(x * v for x, v in enumerate(y))
    slope = (n * sxy - sx * sy) / (n * sxx - sx * sx)
    offset = (sy - slope * sx) / n
    return max(abs(v - (slope * x + offset)) for x, v in enumerate(y))


def write_table(path, names, rows):
    lines = [" ".join(f"{name:<16}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


class Case(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def path(self, name):
        return str(Path(self.folder.name) / name)

    def run_tool(self, *args, env=None):
        done = subprocess.run([sys.executable, str(MEASURE), *args], capture_output=True, text=True,
                              env=env or {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"})
        figures = {}
        for line in done.stdout.splitlines():
            name, _, value = line.partition(" = ")
            figures[name] = float(value)
        return done, figures

    def figures(self, *args):
        done, figures = self.run_tool(*args)
        self.assertEqual(done.returncode, 0, done.stderr)
        return figures

    def fails(self, *args, says=""):
        done, figures = self.run_tool(*args)
        self.assertNotEqual(done.returncode, 0)
        message = done.stderr.strip()
        self.assertEqual(len(message.splitlines()), 1, message)
        self.assertIn(says.lower(), message.lower())
        return figures


# ---------------------------------------------------------------------------
# gain
# ---------------------------------------------------------------------------

class GainTest(Case):
    def gain_file(self, gains_db, name="gain.txt", linear=True, order=None):
        rows = [[code, 10 ** (g / 20) if linear else g] for code, g in enumerate(gains_db)]
        if order:
            rows = [rows[index] for index in order]
        write_table(self.path(name), ["code", "gain"], rows)
        return self.path(name)

    def test_ideal_law(self):
        law = [law_db(code) for code in range(64)]
        figures = self.figures("gain", self.gain_file(law), "--code", "code", "--gain", "gain")
        self.assertAlmostEqual(figures["range_db"], law[63] - law[0], places=4)
        self.assertAlmostEqual(figures["range_db"], 25.76, delta=0.01)
        self.assertAlmostEqual(figures["line_dev_db"], largest_line_deviation(law), places=4)
        self.assertAlmostEqual(figures["line_dev_db"], 0.83, delta=0.03)
        self.assertAlmostEqual(figures["min_step_db"], law[32] - law[31], places=5)

    def test_db_column_and_any_row_order(self):
        law = [law_db(code) for code in range(64)]
        path = self.gain_file(law, linear=False, order=list(reversed(range(64))))
        figures = self.figures("gain", path, "--code", "code", "--gain", "gain", "--db")
        self.assertAlmostEqual(figures["range_db"], law[63] - law[0], places=4)
        self.assertAlmostEqual(figures["min_step_db"], law[32] - law[31], places=5)

    def test_line_deviation_takes_the_larger_side(self):
        for up, down in ((0.5, -0.3), (0.3, -0.5)):
            with self.subTest(up=up, down=down):
                gains = [0.4 * code for code in range(64)]
                gains[10] += up
                gains[50] += down
                figures = self.figures("gain", self.gain_file(gains), "--code", "code", "--gain", "gain")
                self.assertAlmostEqual(figures["line_dev_db"], largest_line_deviation(gains), places=4)
                self.assertGreater(figures["line_dev_db"], 0.45)

    def test_range_from_extremes_inside(self):
        for high, low in ((10, 50), (50, 10)):
            with self.subTest(high=high, low=low):
                gains = [0.1 * code for code in range(64)]
                gains[high] = 30.0
                gains[low] = -5.0
                figures = self.figures("gain", self.gain_file(gains), "--code", "code", "--gain", "gain")
                self.assertAlmostEqual(figures["range_db"], 35.0, places=4)

    def test_smallest_step_either_order(self):
        for first, second in ((-0.2, -0.1), (-0.1, -0.2), (0.05, 0.02), (0.02, 0.05)):
            with self.subTest(first=first, second=second):
                steps = [0.4] * 63
                steps[20], steps[40] = first, second
                gains = [0.0]
                for step in steps:
                    gains.append(gains[-1] + step)
                figures = self.figures("gain", self.gain_file(gains), "--code", "code", "--gain", "gain")
                self.assertAlmostEqual(figures["min_step_db"], min(first, second), places=5)

    def test_codes_must_be_0_to_63_once(self):
        law = [law_db(code) for code in range(64)]
        rows = [[code, 10 ** (g / 20)] for code, g in enumerate(law)]
        for label, broken in (("missing", rows[:63]), ("repeated", rows[:63] + [rows[5]]),
                              ("beyond", rows[:63] + [[64, 1.0]])):
            with self.subTest(label):
                write_table(self.path("codes.txt"), ["code", "gain"], broken)
                self.fails("gain", self.path("codes.txt"), "--code", "code", "--gain", "gain", says="codes")


# ---------------------------------------------------------------------------
# thd
# ---------------------------------------------------------------------------

F0 = 5e6


def wave(time, harmonics):
    return 2e-6 + sum(size * math.sin(2 * math.pi * order * F0 * time + 0.3 * order)
                      for order, size in harmonics.items())


def uneven_times(stop):
    times, time, index = [], 0.0, 0
    while time < stop:
        times.append(time)
        time += (0.3e-9, 1.1e-9, 0.7e-9)[index % 3]
        index += 1
    times.append(stop)
    return times


class ThdTest(Case):
    def thd_file(self, harmonics, cycles=12, spoiled=2):
        """A record whose first cycles are clipped, so only the last ones give the answer."""
        rows = []
        for time in uneven_times(cycles / F0):
            value = wave(time, harmonics)
            if time < spoiled / F0:
                value = max(min(value, 5e-6), -5e-6)
            rows.append([time, value])
        write_table(self.path("thd.txt"), ["time", "i(vout)"], rows)
        return self.path("thd.txt")

    def test_known_harmonics(self):
        path = self.thd_file({1: 1e-5, 2: 1e-7, 3: 5e-8})
        figures = self.figures("thd", path, "--signal", "i(vout)", "--f0", "5e6", "--cycles", "10")
        self.assertAlmostEqual(figures["thd_dbc"], 20 * math.log10(math.hypot(0.01, 0.005)), delta=0.05)

    def test_harmonic_count_is_inclusive(self):
        path = self.thd_file({1: 1e-5, 2: 1e-7, 9: 3e-8, 10: 2e-7})
        figures = self.figures("thd", path, "--signal", "i(vout)", "--f0", "5e6", "--cycles", "10")
        self.assertAlmostEqual(figures["thd_dbc"], 20 * math.log10(math.hypot(0.01, 0.003)), delta=0.05)
        figures = self.figures("thd", path, "--signal", "i(vout)", "--f0", "5e6", "--cycles", "10",
                               "--harmonics", "2")
        self.assertAlmostEqual(figures["thd_dbc"], -40.0, delta=0.05)

    def test_window_is_the_last_cycles(self):
        path = self.thd_file({1: 1e-5, 2: 1e-7}, spoiled=3)
        figures = self.figures("thd", path, "--signal", "i(vout)", "--f0", "5e6", "--cycles", "9")
        self.assertAlmostEqual(figures["thd_dbc"], -40.0, delta=0.05)
        self.fails("thd", path, "--signal", "i(vout)", "--f0", "5e6", "--cycles", "13", says="cycles")

    def test_h2_and_h3_apart(self):
        path = self.thd_file({1: 1e-5, 2: 1e-7, 3: 1e-8})
        figures = self.figures("thd", path, "--signal", "i(vout)", "--f0", "5e6", "--cycles", "10")
        self.assertAlmostEqual(figures["h2_dbc"], -40.0, delta=0.05)
        self.assertAlmostEqual(figures["h3_dbc"], -60.0, delta=0.05)
        path = self.thd_file({1: 1e-5, 2: 1e-8, 3: 1e-7})
        figures = self.figures("thd", path, "--signal", "i(vout)", "--f0", "5e6", "--cycles", "10")
        self.assertAlmostEqual(figures["h2_dbc"], -60.0, delta=0.05)
        self.assertAlmostEqual(figures["h3_dbc"], -40.0, delta=0.05)

    def test_swing_of_a_second_column(self):
        rows = []
        for time in uneven_times(12 / F0):
            node = 0.33 + 1.5e-3 * math.sin(2 * math.pi * F0 * time) + 0.4e-3 * math.sin(4 * math.pi * F0 * time)
            if time < 1.5 / F0:
                node += 0.1
            rows.append([time, wave(time, {1: 1e-5, 2: 1e-7}), node])
        write_table(self.path("swing.txt"), ["time", "i(vout)", "v(vs)"], rows)
        figures = self.figures("thd", self.path("swing.txt"), "--signal", "i(vout)", "--f0", "5e6",
                               "--cycles", "10", "--swing", "v(vs)")
        peak = max(abs(1.5e-3 * math.sin(a) + 0.4e-3 * math.sin(2 * a))
                   for a in [2 * math.pi * k / 10000 for k in range(10000)])
        self.assertAlmostEqual(figures["swing_mv"], peak * 1e3, delta=0.01)
        self.assertNotIn("swing_mv", self.figures("thd", self.path("swing.txt"), "--signal", "i(vout)",
                                                  "--f0", "5e6", "--cycles", "10"))
        self.fails("thd", self.path("swing.txt"), "--signal", "i(vout)", "--f0", "5e6", "--cycles", "10",
                   "--swing", "v(vx)", says="v(vx)")


# ---------------------------------------------------------------------------
# noise
# ---------------------------------------------------------------------------

def log_points(low, high, per_decade):
    count = round(math.log10(high / low) * per_decade)
    return [low * 10 ** (index / per_decade) for index in range(count + 1)]


class NoiseTest(Case):
    def noise_file(self, density):
        rows = [[f, density(f)] for f in log_points(1e5, 1e8, 10)]
        write_table(self.path("noise.txt"), ["frequency", "inoise_spectrum"], rows)
        return self.path("noise.txt")

    def test_flat_density(self):
        path = self.noise_file(lambda f: 8e-12)
        figures = self.figures("noise", path, "--density", "inoise_spectrum", "--f1", "1e6", "--f2", "10e6")
        self.assertAlmostEqual(figures["in_avg_pa"], 8.0, places=6)

    def test_power_rising_with_frequency(self):
        # S^2 = k f is integrated exactly by trapezoids, also between grid points.
        k = (12e-12) ** 2 / 5.5e6
        path = self.noise_file(lambda f: math.sqrt(k * f))
        for low, high in ((1e6, 10e6), (1.5e6, 7e6)):
            with self.subTest(low=low, high=high):
                figures = self.figures("noise", path, "--density", "inoise_spectrum",
                                       "--f1", str(low), "--f2", str(high))
                self.assertAlmostEqual(figures["in_avg_pa"], math.sqrt(k * (low + high) / 2) * 1e12, places=4)
        figures = self.figures("noise", path, "--density", "inoise_spectrum", "--f1", "1e6", "--f2", "1e7",
                               "--scale", "1")
        self.assertAlmostEqual(figures["in_avg_pa"] * 1e12, 12.0, places=5)

    def test_band_outside_record(self):
        path = self.noise_file(lambda f: 8e-12)
        self.fails("noise", path, "--density", "inoise_spectrum", "--f1", "1e6", "--f2", "1e9", says="band")


# ---------------------------------------------------------------------------
# ramp
# ---------------------------------------------------------------------------

VDD = 1.2
STEP = 500e-9
BITS = ["d0", "d1", "d2", "d3", "d4", "d5"]


def ramp_rows(segments, swap=False):
    """Rows of time, six code pins, input and output for (code, duration, gain in dB) segments."""
    edges, start = [], 0.0
    for code, duration, gain in segments:
        edges.append((start, code, gain))
        start += duration
    stop = start
    times = {index * 2e-9 for index in range(int(stop / 2e-9) + 1)}
    for begin, _, _ in edges[1:]:
        times.update((begin, begin + 50e-12, begin + 100e-12))
    rows, segment = [], 0
    for time in sorted(times):
        while segment + 1 < len(edges) and time >= edges[segment + 1][0]:
            segment += 1
        begin, code, gain = edges[segment]
        previous = edges[segment - 1][1] if segment else code
        share = min(1.0, (time - begin) / 100e-12) if segment else 1.0
        levels = [VDD * (((previous >> bit) & 1) * (1 - share) + ((code >> bit) & 1) * share) for bit in range(6)]
        if swap:
            levels[0], levels[5] = levels[5], levels[0]
        if share < 1:
            begin, gain = edges[segment - 1][0], edges[segment - 1][2]
        into = 1e-5 * math.sin(2 * math.pi * F0 * time)
        out = 10 ** (gain / 20) * 1e-5 * math.sin(2 * math.pi * F0 * time - 0.7) + 1e-6
        out += 3e-6 * math.exp(-(time - begin) / 20e-9)
        rows.append([time, *levels, into, out])
    return rows


class FfmatchTest(Case):
    """Known splits of g = a + b T: the copy error is |b - 1| with the sign of a."""

    def table(self, rows, names=("code", "t", "g")):
        write_table(self.path("ffmatch.txt"), list(names), rows)
        return self.path("ffmatch.txt")

    def split(self, a, b, order=(0, 63)):
        t = {0: -0.62, 63: 0.63}
        path = self.table([[code, t[code], a + b * t[code]] for code in order])
        return self.figures("ffmatch", path, "--loop", "t", "--output", "g")

    def test_known_copy_error(self):
        figures = self.split(1.0, 0.97)
        self.assertAlmostEqual(figures["ff_is_ratio"], 1.0, places=9)
        self.assertAlmostEqual(figures["ff_fb_ratio"], 0.97, places=9)
        self.assertAlmostEqual(figures["ff_fb_err_pct"], 3.0, places=7)

    def test_excess_reads_as_error_too(self):
        self.assertAlmostEqual(self.split(1.0, 1.03)["ff_fb_err_pct"], 3.0, places=7)

    def test_half_copy_and_swapped_sign(self):
        self.assertAlmostEqual(self.split(1.0, 0.5)["ff_fb_err_pct"], 50.0, places=7)
        # an output read with the other sign flips a and b alike
        figures = self.split(-0.99, -0.98)
        self.assertAlmostEqual(figures["ff_is_ratio"], 0.99, places=9)
        self.assertAlmostEqual(figures["ff_fb_ratio"], 0.98, places=9)
        # a copy of the wrong sign against the feedback is a 200 % error, not 0
        self.assertAlmostEqual(self.split(1.0, -1.0)["ff_fb_err_pct"], 200.0, places=7)

    def test_row_order(self):
        self.assertAlmostEqual(self.split(1.0, 0.97, order=(63, 0))["ff_fb_err_pct"], 3.0, places=7)

    def test_one_code_fails(self):
        path = self.table([[63, 0.63, 1.6]])
        self.fails("ffmatch", path, "--loop", "t", "--output", "g", says="two codes")

    def test_codes_on_one_side_fail(self):
        path = self.table([[62, 0.61, 1.6], [63, 0.63, 1.62]])
        self.fails("ffmatch", path, "--loop", "t", "--output", "g", says="both sides")

    def test_missing_column_fails(self):
        path = self.table([[0, -0.62, 0.4], [63, 0.63, 1.6]], names=("code", "t", "gout"))
        self.fails("ffmatch", path, "--loop", "t", "--output", "g", says="no column 'g'")


class RampTest(Case):
    def ramp_file(self, segments, swap=False):
        write_table(self.path("ramp.txt"), ["time", *BITS, "i(vin)", "i(vout)"], ramp_rows(segments, swap))
        return self.path("ramp.txt")

    def ramp_args(self, path):
        return ("ramp", path, "--signal", "i(vout)", "--input", "i(vin)", "--bits", ",".join(BITS),
                "--vdd", str(VDD), "--f0", str(F0))

    def law_segments(self):
        return [(code, STEP, law_db(code)) for code in range(64)]

    def test_ideal_law(self):
        figures = self.figures(*self.ramp_args(self.ramp_file(self.law_segments())))
        self.assertEqual(figures["steps"], 64)
        self.assertAlmostEqual(figures["range_db"], law_db(63) - law_db(0), places=3)
        self.assertAlmostEqual(figures["min_step_db"], law_db(32) - law_db(31), places=3)

    def test_swapped_bits_fail(self):
        figures = self.fails(*self.ramp_args(self.ramp_file(self.law_segments(), swap=True)), says="order")
        self.assertGreater(figures["ramp_order_errors"], 0)
        self.assertNotIn("range_db", figures)

    def test_falling_step_is_counted(self):
        segments = self.law_segments()
        segments[40] = (40, STEP, law_db(39) - 0.1)
        segments[63] = (63, STEP, law_db(62) - 2.0)
        figures = self.figures(*self.ramp_args(self.ramp_file(segments)))
        self.assertEqual(figures["nonmonotonic_steps"], 2)
        self.assertAlmostEqual(figures["min_step_db"], -2.0, places=3)
        self.assertAlmostEqual(figures["range_db"], law_db(62) - 2.0 - law_db(0), places=3)

    def test_ideal_law_has_no_falling_step(self):
        figures = self.figures(*self.ramp_args(self.ramp_file(self.law_segments())))
        self.assertEqual(figures["nonmonotonic_steps"], 0)

    def test_smallest_step_either_order(self):
        for first, second in ((0.05, 0.02), (0.02, 0.05)):
            with self.subTest(first=first, second=second):
                gains = [0.0]
                for code in range(1, 64):
                    gains.append(gains[-1] + {20: first, 45: second}.get(code, 0.4))
                segments = [(code, STEP, gain) for code, gain in enumerate(gains)]
                figures = self.figures(*self.ramp_args(self.ramp_file(segments)))
                self.assertAlmostEqual(figures["min_step_db"], 0.02, places=3)

    def test_broken_orders_fail(self):
        law = self.law_segments()
        cases = {
            "skipped": law[:17] + law[18:],
            "short": law[:30] + [(30, 50e-9, law_db(30))] + law[31:],
            "glitch": law[:32] + [(63, 2e-9, law_db(63))] + law[32:],
            "repeated": law + [(0, STEP, law_db(0))],
        }
        for label, segments in cases.items():
            with self.subTest(label):
                figures = self.fails(*self.ramp_args(self.ramp_file(segments)), says="order")
                self.assertGreater(figures["ramp_order_errors"], 0)


# ---------------------------------------------------------------------------
# Overload recovery
# ---------------------------------------------------------------------------

TONE = 4e6


def recovery_rows(settle, offset_step=5e-6, amp_dip=0.5, burst=(1e-6, 1.2e-6), stop=4e-6):
    """A 2 uA tone whose offset and amplitude are disturbed from the burst's end and come back,
    each in one jump, at burst end + settle."""
    rows = []
    for index in range(int(stop / 1e-9) + 1):
        time = index * 1e-9
        amp, offset = 2e-6, 0.0
        if burst[0] <= time < burst[1]:
            amp = 1e-4
        elif burst[1] <= time < burst[1] + settle:
            amp, offset = 2e-6 * amp_dip, offset_step
        rows.append([time, amp * math.sin(2 * math.pi * TONE * time) + offset])
    return rows


class RecoveryTest(Case):
    def recovery_args(self, rows, burst_end=1.2e-6):
        write_table(self.path("overload.txt"), ["time", "iout"], rows)
        return ("recovery", self.path("overload.txt"), "--signal", "iout", "--f0", str(TONE),
                "--burst-end", str(burst_end), "--reference", "0.2e-6", "0.95e-6")

    def test_known_recovery(self):
        # the disturbance ends 1 us after the burst, on a whole cycle of the 4 MHz tone
        figures = self.figures(*self.recovery_args(recovery_rows(1e-6)))
        self.assertAlmostEqual(figures["recovery_us"], 1.0, delta=0.01)

    def test_offset_alone_counts(self):
        figures = self.figures(*self.recovery_args(recovery_rows(0.5e-6, amp_dip=1.0)))
        self.assertAlmostEqual(figures["recovery_us"], 0.5, delta=0.01)

    def test_amplitude_alone_counts(self):
        figures = self.figures(*self.recovery_args(recovery_rows(1.5e-6, offset_step=0.0)))
        self.assertAlmostEqual(figures["recovery_us"], 1.5, delta=0.01)

    def test_until_cuts_the_record(self):
        rows = recovery_rows(1e-6)
        for row in rows:
            if row[0] > 3e-6:
                row[1] += 2e-5
        self.fails(*self.recovery_args(rows), says="recover")
        figures = self.figures(*self.recovery_args(rows), "--until", "3e-6")
        self.assertAlmostEqual(figures["recovery_us"], 1.0, delta=0.01)

    def test_no_recovery_fails(self):
        self.fails(*self.recovery_args(recovery_rows(5e-6)), says="recover")

    def test_reference_after_burst_fails(self):
        write_table(self.path("overload.txt"), ["time", "iout"], recovery_rows(1e-6))
        self.fails("recovery", self.path("overload.txt"), "--signal", "iout", "--f0", str(TONE),
                   "--burst-end", "1.2e-6", "--reference", "1.3e-6", "1.9e-6", says="reference")


# ---------------------------------------------------------------------------
# Wake-up after a power-down
# ---------------------------------------------------------------------------

DOWN, UP = 2e-6, 4e-6


def wake_rows(tau, offset_move=0.0, late_offset=None, stop=14e-6, dip=0.5):
    """A 2 uA tone, off while down, whose amplitude comes back as 1 - dip exp(-t/tau)
    after UP; its offset moves by offset_move from UP on, and by late_offset too
    from 8 us after UP."""
    rows = []
    for index in range(int(stop / 2e-9) + 1):
        time = index * 2e-9
        amp, offset = 2e-6, 0.1e-6
        if DOWN <= time < UP:
            amp = 0.0
        elif time >= UP:
            amp *= 1 - dip * math.exp(-(time - UP) / tau)
            offset += offset_move
            if late_offset is not None and time >= UP + 8e-6:
                offset += late_offset
        rows.append([time, amp * math.sin(2 * math.pi * TONE * time) + offset])
    return rows


class WakeTest(Case):
    def wake_args(self, rows, *extra):
        write_table(self.path("pd.txt"), ["time", "iout"], rows)
        return ("wake", self.path("pd.txt"), "--signal", "iout", "--f0", str(TONE), "--down", str(DOWN),
                "--up", str(UP), "--reference", "0.5e-6", "1.9e-6", "--settled-cycles", "8", *extra)

    def test_known_wake_time(self):
        # 0.5 exp(-t/tau) falls under 1 - 10^(-0.2/20) = 2.276% at t = 3.09 tau; cycles are 0.25 us
        figures = self.figures(*self.wake_args(wake_rows(1e-6)))
        self.assertAlmostEqual(figures["wake_us"], 3.09, delta=0.26)
        figures = self.figures(*self.wake_args(wake_rows(0.5e-6)))
        self.assertAlmostEqual(figures["wake_us"], 1.55, delta=0.26)

    def test_tolerance_sets_the_time(self):
        figures = self.figures(*self.wake_args(wake_rows(1e-6), "--tolerance-db", "1"))
        # 1 - 10^(-1/20) = 10.9%: 0.5 exp(-t/tau) under it from 1.52 tau
        self.assertAlmostEqual(figures["wake_us"], 1.52, delta=0.26)

    def test_offset_move_keeps_its_sign(self):
        figures = self.figures(*self.wake_args(wake_rows(0.5e-6, offset_move=0.3e-6)))
        self.assertAlmostEqual(figures["wake_offset_ua"], 0.3, delta=0.005)
        self.assertAlmostEqual(figures["wake_offset_signed_ua"], 0.3, delta=0.005)
        figures = self.figures(*self.wake_args(wake_rows(0.5e-6, offset_move=-0.3e-6)))
        self.assertAlmostEqual(figures["wake_offset_signed_ua"], -0.3, delta=0.005)

    def test_offset_worst_in_both_orders(self):
        # early +0.2 uA then late -0.5 uA, and early -0.5 uA then late +0.7 uA (a +0.2 uA net)
        figures = self.figures(*self.wake_args(wake_rows(0.5e-6, 0.2e-6, -0.7e-6)))
        self.assertAlmostEqual(figures["wake_offset_signed_ua"], -0.5, delta=0.005)
        figures = self.figures(*self.wake_args(wake_rows(0.5e-6, -0.5e-6, 0.7e-6)))
        self.assertAlmostEqual(figures["wake_offset_signed_ua"], -0.5, delta=0.005)

    def test_offset_read_only_after_its_start(self):
        # the offset is read from 5 us after UP; the settling tone's own error comes before
        figures = self.figures(*self.wake_args(wake_rows(0.5e-6, 0.0, 0.4e-6)))
        self.assertAlmostEqual(figures["wake_offset_ua"], 0.4, delta=0.005)

    def test_curve_is_written(self):
        self.figures(*self.wake_args(wake_rows(1e-6), "--curve", self.path("wake.txt")))
        lines = Path(self.path("wake.txt")).read_text().splitlines()
        self.assertEqual(lines[0], "t_us gain_db offset_ua")
        first = [float(word) for word in lines[1].split()]
        self.assertEqual(first[0], 0.0)
        self.assertLess(first[1], -3.0)

    def test_never_settles_fails(self):
        self.fails(*self.wake_args(wake_rows(20e-6, dip=0.9)), says="settle")

    def test_gain_shift_is_reported(self):
        figures = self.figures(*self.wake_args(wake_rows(0.5e-6)))
        self.assertAlmostEqual(figures["wake_gain_shift_db"], 0.0, delta=0.01)

    def test_reference_inside_down_fails(self):
        write_table(self.path("pd.txt"), ["time", "iout"], wake_rows(1e-6))
        self.fails("wake", self.path("pd.txt"), "--signal", "iout", "--f0", str(TONE), "--down", str(DOWN),
                   "--up", str(UP), "--reference", "1e-6", "3e-6", says="reference")

    def test_up_before_down_fails(self):
        write_table(self.path("pd.txt"), ["time", "iout"], wake_rows(1e-6))
        self.fails("wake", self.path("pd.txt"), "--signal", "iout", "--f0", str(TONE), "--down", str(UP),
                   "--up", str(DOWN), "--reference", "0.5e-6", "1.9e-6", says="--up")


# ---------------------------------------------------------------------------
# Faulty input
# ---------------------------------------------------------------------------

class InputTest(Case):
    COMMANDS = {
        "gain": ["--code", "a", "--gain", "b"],
        "thd": ["--signal", "b", "--f0", "1e6", "--cycles", "1"],
        "noise": ["--density", "b", "--f1", "1", "--f2", "2"],
        "ramp": ["--signal", "b", "--input", "b", "--bits", "a,a,a,a,a,a", "--vdd", "1.2", "--f0", "1e6"],
        "wake": ["--signal", "b", "--f0", "1e6", "--down", "0.5", "--up", "0.8", "--reference", "0", "0.4"],
    }

    def broken(self, lines):
        Path(self.path("in.txt")).write_text("\n".join(["time a b", "0 0 1", "1 1 2", *lines]) + "\n")
        return self.path("in.txt")

    def each_command(self, path, says, options=None):
        for command, extra in self.COMMANDS.items():
            with self.subTest(command):
                self.fails(command, path, *(options or extra), says=says)

    def test_missing_file(self):
        self.each_command(self.path("absent.txt"), "cannot read")

    def test_missing_column(self):
        path = self.broken([])
        for command, extra in self.COMMANDS.items():
            with self.subTest(command):
                self.fails(command, path, *[("zz" if word in ("a", "b") else word) for word in extra],
                           says="no column")

    def test_garbled_line(self):
        self.each_command(self.broken(["2 x7 3"]), "not numeric")

    def test_short_record(self):
        self.each_command(self.broken(["2 3"]), "2 values for 3 columns")

    def test_nan(self):
        self.each_command(self.broken(["2 nan 3"]), "nan")

    def test_header_only(self):
        Path(self.path("in.txt")).write_text("time a b\n")
        self.each_command(self.path("in.txt"), "no rows")

    def test_relative_path_under_signoff_dir(self):
        rows = [[f, 5e-12] for f in log_points(1e5, 1e8, 10)]
        write_table(self.path("noise.txt"), ["frequency", "s"], rows)
        env = dict(os.environ, SIGNOFF_DIR=self.folder.name)
        done, figures = self.run_tool("noise", "noise.txt", "--density", "s", "--f1", "1e6", "--f2", "1e7", env=env)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figures["in_avg_pa"], 5.0, places=6)


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

class HelperTest(unittest.TestCase):
    def test_fit_sine_on_a_partial_cycle(self):
        times = [index * 1e-9 for index in range(120)]
        values = [3.0 * math.cos(2 * math.pi * 2e6 * t + 1.0) - 0.5 for t in times]
        self.assertAlmostEqual(measure.fit_sine(times, values, 2e6), 3.0, places=6)

    def test_dft_amplitude(self):
        samples = [2.0 * math.sin(2 * math.pi * 3 * index / 96) + 0.5 * math.cos(2 * math.pi * 6 * index / 96)
                   for index in range(96)]
        self.assertAlmostEqual(measure.dft_amplitude(samples, 3), 2.0, places=9)
        self.assertAlmostEqual(measure.dft_amplitude(samples, 6), 0.5, places=9)
        self.assertAlmostEqual(measure.dft_amplitude(samples, 4), 0.0, places=9)

    def test_fit_line(self):
        slope, offset = measure.fit_line([0, 1, 2, 3], [1.0, 3.0, 5.0, 7.0])
        self.assertAlmostEqual(slope, 2.0)
        self.assertAlmostEqual(offset, 1.0)


if __name__ == "__main__":
    unittest.main()
