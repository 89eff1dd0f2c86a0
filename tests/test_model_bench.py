# ---------------------------------------------------------------------------
# test_model_bench.py  Known-answer and fault tests of the model and its bench
# ---------------------------------------------------------------------------
import math
import os
import subprocess
import sys
import tempfile
import textwrap
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import model_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

MODEL = ROOT / "model" / "kitegain_model.sv"
STEP_BENCH = ROOT / "tests" / "model" / "tb_model_step.sv"


# ---------------------------------------------------------------------------
# Reference answers, worked out here without the tool's own functions
# ---------------------------------------------------------------------------

def ideal_x(code):
    return 0.01 * (2 * code - 63)


def law_db(code, scale=1.0, ff_is=1.0, ff_fb=1.0):
    t = scale * ideal_x(code)
    return 20 * math.log10((ff_is + ff_fb * t) / (1 - t))


def table(x_values=None, scale=1.0, ff_is=1.0, ff_fb=1.0, pole_hz=100e6, noise=(10.0, 12.0, 16.0)):
    x_values = x_values or [ideal_x(code) for code in range(64)]
    return model_bench.table_text(x_values, scale, ff_is, ff_fb, pole_hz, dict(zip((0, 32, 63), noise)), "test")


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.path = Path(self.folder.name)

    def write(self, name, text):
        (self.path / name).write_text(text)


# ---------------------------------------------------------------------------
# Model in Icarus
# ---------------------------------------------------------------------------

class ModelTest(Folder):
    def gains(self, text):
        self.write("model.tab", text)
        return model_bench.run_model(self.path)["gain_db"]

    def test_ideal_law(self):
        gains = self.gains(table())
        for code in (0, 17, 31, 32, 63):
            self.assertAlmostEqual(gains[code], law_db(code), places=6)
        self.assertAlmostEqual(gains[63], 12.8797, places=3)

    def test_loop_scale_and_split(self):
        gains = self.gains(table(scale=1.1, ff_is=0.9, ff_fb=1.2))
        for code in (0, 20, 63):
            self.assertAlmostEqual(gains[code], law_db(code, 1.1, 0.9, 1.2), places=6)

    def test_measured_x_per_code(self):
        x_values = [ideal_x(code) * (1.05 if code % 2 else 1.0) for code in range(64)]
        gains = self.gains(table(x_values=x_values))
        t = 1.05 * ideal_x(41)
        self.assertAlmostEqual(gains[41], 20 * math.log10((1 + t) / (1 - t)), places=6)
        self.assertAlmostEqual(gains[40], law_db(40), places=6)

    def test_comments_anywhere(self):
        text = "# heading\n" + table().replace("k 1.000000000e+00", "k 1.0 # loop scale\n# spare line\n#")
        self.assertAlmostEqual(self.gains(text)[63], law_db(63), places=6)

    def fails(self, text, word):
        self.write("model.tab", text)
        with self.assertRaises(MeasureError) as caught:
            model_bench.run_model(self.path)
        self.assertIn(word, str(caught.exception))

    def test_missing_table(self):
        with self.assertRaises(MeasureError) as caught:
            model_bench.run_model(self.path)
        self.assertIn("cannot open", str(caught.exception))

    def test_garbled_value(self):
        self.fails(table().replace("a 1.000000000e+00", "a one"), "unreadable")

    def test_trailing_junk(self):
        self.fails(table().replace("pole_hz 1.000000000e+08", "pole_hz 1.0e8q"), "unknown")

    def test_missing_code(self):
        lines = [line for line in table().splitlines() if not line.startswith("x 40 ")]
        self.fails("\n".join(lines) + "\n", "code 40")

    def test_repeated_code(self):
        self.fails(table() + "x 5 0.1\n", "repeated")

    def test_repeated_key(self):
        self.fails(table() + "k 1\n", "repeated")

    def test_missing_key(self):
        lines = [line for line in table().splitlines() if not line.startswith("b ")]
        self.fails("\n".join(lines) + "\n", "each needed")

    def test_noise_off_its_codes(self):
        self.fails(table().replace("noise 32", "noise 31"), "noise")

    def test_latching_loop(self):
        self.fails(table(scale=1.6), "latches")

    def test_empty_table(self):
        self.fails("", "no x line")


class ModelStepTest(Folder):
    def run_step(self, code, wait_ns):
        self.write("model.tab", table(pole_hz=100e6))
        image = self.path / "step.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(image), str(MODEL), str(STEP_BENCH)], check=True)
        done = subprocess.run(["vvp", "-n", image.name, f"+code={code}", f"+wait_ns={wait_ns}"],
                              cwd=self.path, capture_output=True, text=True, check=True)
        figures = {}
        for line in done.stdout.splitlines():
            words = line.split()
            if len(words) == 2:
                figures[words[0]] = float(words[1])
            elif words and words[0] == "unknown":
                figures["unknown_gain_db"] = float(words[2])
                figures["unknown_iout"] = float(words[4])
        return figures

    def test_step_at_code_63(self):
        figures = self.run_step(63, 4)
        gain = (1 + 0.63) / (1 - 0.63)
        bandwidth = 100e6 * (1 - 0.63)
        # forty updates of 0.1 ns after the step
        expected = gain * 1e-6 * (1 - math.exp(-2 * math.pi * bandwidth * 4e-9))
        self.assertAlmostEqual(figures["bw_hz"], bandwidth, delta=1)
        self.assertAlmostEqual(figures["iout"] / expected, 1, places=6)
        self.assertAlmostEqual(figures["noise_pa"], 16.0, places=9)

    def test_low_code_is_faster_and_settles(self):
        figures = self.run_step(0, 200)
        self.assertAlmostEqual(figures["bw_hz"], 163e6, delta=1)
        self.assertAlmostEqual(figures["iout"], 1e-6 * 0.37 / 1.63, delta=1e-15)
        self.assertLess(figures["gain_db"], 0)

    def test_noise_between_codes(self):
        self.assertAlmostEqual(self.run_step(16, 1)["noise_pa"], 11.0, places=7)
        self.assertAlmostEqual(self.run_step(47, 1)["noise_pa"], 12.0 + 4.0 * 15 / 31, places=7)

    def test_unknown_code(self):
        figures = self.run_step(63, 1)
        self.assertTrue(math.isnan(figures["unknown_gain_db"]))
        self.assertEqual(figures["unknown_iout"], 0.0)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

class LoopScaleTest(unittest.TestCase):
    def test_known_scale(self):
        self.assertAlmostEqual(model_bench.loop_scale([-0.6, 0.6], [-0.66, 0.66]), 1.1)

    def test_least_squares_through_origin(self):
        # (0.5 * 0.6 + 1 * 0.9) / (0.25 + 1)
        self.assertAlmostEqual(model_bench.loop_scale([0.5, 1.0], [0.6, 0.9]), 0.96)

    def test_half_scale(self):
        self.assertAlmostEqual(model_bench.loop_scale([-0.6, 0.6], [-0.3, 0.3]), 0.5)

    def test_swapped_sign_fails(self):
        with self.assertRaises(MeasureError):
            model_bench.loop_scale([-0.6, 0.6], [0.6, -0.6])

    def test_unequal_lengths_fail(self):
        with self.assertRaises(MeasureError):
            model_bench.loop_scale([-0.6, 0.6], [0.6])

    def test_zero_x_fails(self):
        with self.assertRaises(MeasureError):
            model_bench.loop_scale([0.0, 0.0], [0.1, 0.2])


class FallTest(unittest.TestCase):
    @staticmethod
    def first_order(pole, low=0.64, points=40):
        frequencies = [1e5 * 10 ** (index / points) for index in range(4 * points + 1)]
        return frequencies, [low / math.sqrt(1 + (f / pole) ** 2) for f in frequencies]

    def test_first_order_pole(self):
        for pole in (90e6, 180e6):
            self.assertAlmostEqual(model_bench.fall_3db(*self.first_order(pole)) / pole, 1, delta=0.005)

    def test_peaking_then_roll_off(self):
        frequencies, magnitudes = self.first_order(100e6)
        magnitudes = [m * (1.3 if 10e6 < f < 50e6 else 1) for f, m in zip(frequencies, magnitudes)]
        self.assertAlmostEqual(model_bench.fall_3db(frequencies, magnitudes) / 100e6, 1, delta=0.005)

    def test_no_roll_off_fails(self):
        frequencies, magnitudes = self.first_order(1e12)
        with self.assertRaises(MeasureError):
            model_bench.fall_3db(frequencies, magnitudes)

    def test_zero_first_point_fails(self):
        with self.assertRaises(MeasureError):
            model_bench.fall_3db([1e5, 1e6], [0.0, 0.0])

    def test_one_point_fails(self):
        with self.assertRaises(MeasureError):
            model_bench.fall_3db([1e5], [0.6])


class LoopPoleTest(unittest.TestCase):
    @staticmethod
    def loop(pole, low):
        frequencies = [1e5 * 10 ** (index / 200) for index in range(4 * 200 + 1)]
        return frequencies, [low / complex(1, f / pole) for f in frequencies]

    @staticmethod
    def closed_3db(pole, low, ff_is=1.0, ff_fb=1.0):
        """f where |(a + b T)/(1 - T)| is 3 dB down, T = low/(1 + j f/p): the zero at p (a + b low)/a
        and the pole at p (1 - low), solved for u = f/p."""
        zero, pole_share = (ff_is + ff_fb * low) / ff_is, 1 - low
        ratio = (zero / pole_share) ** 2 / 2
        u2 = (zero ** 2 - ratio * pole_share ** 2) / (ratio - 1)
        return pole * math.sqrt(u2)

    def test_single_pole_loop(self):
        for pole in (80e6, 160e6):
            expected = self.closed_3db(pole, 0.64) / (1 - 0.64)
            found = model_bench.loop_pole(*self.loop(pole, 0.64), 1.0, 1.0)
            self.assertAlmostEqual(found / expected, 1, delta=1e-3)
        # the zero of the feed-forward path puts p 5 % above the loop's own pole
        self.assertAlmostEqual(self.closed_3db(100e6, 0.64) / 0.36 / 100e6, 1.052, delta=0.001)

    def test_split_moves_the_zero(self):
        expected = self.closed_3db(100e6, 0.6, 0.9, 1.1) / 0.4
        found = model_bench.loop_pole(*self.loop(100e6, 0.6), 0.9, 1.1)
        self.assertAlmostEqual(found / expected, 1, delta=1e-3)

    def test_negative_loop_fails(self):
        with self.assertRaises(MeasureError):
            model_bench.loop_pole(*self.loop(100e6, -0.6), 1.0, 1.0)

    def test_no_points_fail(self):
        with self.assertRaises(MeasureError):
            model_bench.loop_pole([], [], 1.0, 1.0)


class DifferenceTest(unittest.TestCase):
    def test_largest_either_order(self):
        model = [0.0] * 64
        early = [0.0] * 64
        early[0] = -0.4
        early[63] = 0.2
        late = list(reversed(early))
        self.assertAlmostEqual(model_bench.largest_difference(model, early), 0.4)
        self.assertAlmostEqual(model_bench.largest_difference(model, late), 0.4)
        self.assertAlmostEqual(model_bench.largest_difference(early, model), 0.4)

    def test_unequal_lengths_fail(self):
        with self.assertRaises(MeasureError):
            model_bench.largest_difference([0.0] * 64, [0.0] * 63)


class ModelOutputTest(unittest.TestCase):
    @staticmethod
    def output(rows):
        return "code gain_db bw_hz noise_pa\n" + "".join(f"{c} {g} 1e8 10\n" for c, g in rows) + "$finish\n"

    def test_known_table_any_order(self):
        rows = [(code, code * 0.5) for code in reversed(range(64))]
        figures = model_bench.model_figures(self.output(rows))
        self.assertEqual(figures["gain_db"][10], 5.0)
        self.assertEqual(figures["bw_hz"][10], 1e8)
        self.assertEqual(len(figures["gain_db"]), 64)

    def test_missing_code_fails(self):
        with self.assertRaises(MeasureError):
            model_bench.model_figures(self.output([(code, 0.0) for code in range(63)]))

    def test_repeated_code_fails(self):
        with self.assertRaises(MeasureError):
            model_bench.model_figures(self.output([(code, 0.0) for code in range(63)] + [(5, 0.0)]))

    def test_garbled_line_fails(self):
        with self.assertRaises(MeasureError):
            model_bench.model_figures(self.output([(code, "x" if code == 7 else 0.0) for code in range(64)]))

    def test_nan_fails(self):
        with self.assertRaises(MeasureError):
            model_bench.model_figures(self.output([(code, "nan" if code == 7 else 0.0) for code in range(64)]))

    def test_short_line_fails(self):
        text = self.output([(code, 0.0) for code in range(64)]).replace("\n7 0.0 1e8 10\n", "\n7 0.0 1e8\n")
        with self.assertRaises(MeasureError):
            model_bench.model_figures(text)

    def test_no_table_fails(self):
        with self.assertRaises(MeasureError):
            model_bench.model_figures("FATAL: no table\n")


class ByCodeTest(Folder):
    def read(self, rows):
        self.write("t.txt", "code x\n" + "".join(f"{c} {v}\n" for c, v in rows))
        return model_bench.by_code(model_bench.measure.read_table(self.path / "t.txt"), "x")

    def test_rows_in_any_order(self):
        values = self.read([(code, code / 100) for code in reversed(range(64))])
        self.assertEqual(values[0], 0.0)
        self.assertEqual(values[63], 0.63)

    def test_missing_code_fails(self):
        with self.assertRaises(MeasureError):
            self.read([(code, 0.0) for code in range(1, 64)])

    def test_fractional_code_fails(self):
        with self.assertRaises(MeasureError):
            self.read([(code + (0.5 if code == 3 else 0), 0.0) for code in range(64)])

    def test_garbled_file_fails(self):
        self.write("t.txt", "code x\n0 0.1\n1 abc\n")
        with self.assertRaises(MeasureError):
            model_bench.by_code(model_bench.measure.read_table(self.path / "t.txt"), "x")


class DeckTest(unittest.TestCase):
    def test_fixed_code_bits(self):
        text = model_bench.fixed_code(37, 1.2)
        # 37 = 100101: bits 0, 2 and 5 high
        for bit, level in enumerate(("1.2", "0", "1.2", "0", "0", "1.2")):
            self.assertIn(f"alter vd{bit} dc = {level}\n", text)

    def test_channel_drops_includes(self):
        text = model_bench.channel()
        self.assertNotIn(".include", text.lower())
        self.assertIn(".subckt kitegain", text)

    def test_log_errors(self):
        self.assertEqual(model_bench.log_errors("Note: Starting dynamic gmin stepping\nNo. of Data Rows : 1\n"), [])
        self.assertEqual(len(model_bench.log_errors("Error: no such vector t\nok\n")), 1)
        self.assertEqual(len(model_bench.log_errors("doAnalyses: TRAN:  Timestep too small\n")), 1)

    def test_outside_signoff_fails(self):
        env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        done = subprocess.run([sys.executable, str(ROOT / "tools" / "model_bench.py")], capture_output=True,
                              text=True, env=env)
        self.assertEqual(done.returncode, 1)
        self.assertIn("not run by signoff", done.stderr)


# ---------------------------------------------------------------------------
# Decks side by side
# ---------------------------------------------------------------------------

# A stand-in for ngspice that reads what to do from its deck's lines: how long
# to run, what to print and how to exit. It notes when it started and ended.
FAKE_NGSPICE = """\
#!/usr/bin/env python3
import sys, time
from pathlib import Path
deck = Path(sys.argv[-1])
orders = dict(line[2:].split(" ", 1) for line in deck.read_text().splitlines() if line.startswith("* "))
start = time.time()
time.sleep(float(orders.get("sleep", "0")))
print(orders.get("print", "Note: done"))
Path(deck.stem + ".times").write_text(f"{start} {time.time()}")
sys.exit(int(orders.get("exit", "0")))
"""


class RunDecksTest(Folder):
    def setUp(self):
        super().setUp()
        self.bin = self.path / "bin"
        self.bin.mkdir()
        fake = self.bin / "ngspice"
        fake.write_text(FAKE_NGSPICE)
        fake.chmod(0o755)
        self.runs = self.path / "runs"
        self.runs.mkdir()
        patcher = mock.patch.dict(os.environ, {"PATH": f"{self.bin}{os.pathsep}{os.environ.get('PATH', '')}"})
        patcher.start()
        self.addCleanup(patcher.stop)

    @staticmethod
    def deck(sleep=0.0, exit_code=0, printed="Note: done"):
        return textwrap.dedent(f"""\
            test deck
            * sleep {sleep}
            * exit {exit_code}
            * print {printed}
            .end
            """)

    def spans(self, names):
        return [tuple(map(float, (self.runs / f"{name}.times").read_text().split())) for name in names]

    def test_side_by_side_up_to_the_cap(self):
        names = [f"deck{index}" for index in range(10)]
        model_bench.run_decks({name: self.deck(sleep=0.4) for name in names}, self.runs)
        spans = self.spans(names)
        peak = max(sum(start <= moment < end for start, end in spans) for moment, _ in spans)
        self.assertEqual(model_bench.PARALLEL_DECKS, 8)
        self.assertEqual(peak, 8)
        for name in names:
            self.assertIn("Note: done", (self.runs / f"{name}.log").read_text())

    def test_failed_deck_fails_after_all_end(self):
        decks = {"slow": self.deck(sleep=0.6), "broken": self.deck(exit_code=1), "late": self.deck(sleep=0.3)}
        with self.assertRaises(MeasureError) as caught:
            model_bench.run_decks(decks, self.runs)
        self.assertIn("broken.sp", str(caught.exception))
        self.assertIn("1 of 3", str(caught.exception))
        self.assertNotIn("slow.sp", str(caught.exception))
        self.assertEqual(len(self.spans(["slow", "broken", "late"])), 3)

    def test_error_in_log_fails(self):
        decks = {"clean": self.deck(), "quiet": self.deck(printed="Error: no such vector t")}
        with self.assertRaises(MeasureError) as caught:
            model_bench.run_decks(decks, self.runs)
        self.assertIn("quiet.sp", str(caught.exception))
        self.assertIn("no such vector", str(caught.exception))

    def test_every_failure_named(self):
        decks = {"first": self.deck(exit_code=2), "second": self.deck(), "third": self.deck(exit_code=1)}
        with self.assertRaises(MeasureError) as caught:
            model_bench.run_decks(decks, self.runs)
        self.assertIn("2 of 3", str(caught.exception))
        self.assertIn("first.sp", str(caught.exception))
        self.assertIn("third.sp", str(caught.exception))

    def test_missing_simulator_fails(self):
        with mock.patch.dict(os.environ, {"PATH": str(self.runs)}):
            with self.assertRaises(MeasureError):
                model_bench.run_decks({"alone": self.deck()}, self.runs)


if __name__ == "__main__":
    unittest.main()


class JoinTables(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def write(self, name, text):
        (self.folder / name).write_text(text)
        return self.folder / name

    def test_rows_in_the_parts_order_under_one_header(self):
        low = self.write("low.txt", "code gain\n0 0.25\n1 0.5\n")
        high = self.write("high.txt", "code gain\n2 2.0\n3 4.0\n")
        model_bench.join_tables([low, high], self.folder / "gain.txt")
        table = model_bench.measure.read_table(self.folder / "gain.txt")
        self.assertEqual(model_bench.measure.column(table, "code"), [0, 1, 2, 3])
        self.assertEqual(model_bench.measure.column(table, "gain"), [0.25, 0.5, 2.0, 4.0])

    def test_parts_swapped_keep_their_order(self):
        low = self.write("low.txt", "code x\n0 -0.5\n")
        high = self.write("high.txt", "code x\n1 0.5\n")
        model_bench.join_tables([high, low], self.folder / "x.txt")
        self.assertEqual((self.folder / "x.txt").read_text().split("\n")[1:3], ["1 0.5", "0 -0.5"])

    def test_other_header_fails(self):
        low = self.write("low.txt", "code x\n0 -0.5\n")
        high = self.write("high.txt", "code gain\n1 0.5\n")
        with self.assertRaises(MeasureError):
            model_bench.join_tables([low, high], self.folder / "x.txt")

    def test_missing_or_empty_part_fails(self):
        low = self.write("low.txt", "code x\n0 -0.5\n")
        empty = self.write("empty.txt", "")
        with self.assertRaises(MeasureError):
            model_bench.join_tables([low, self.folder / "absent.txt"], self.folder / "x.txt")
        with self.assertRaises(MeasureError):
            model_bench.join_tables([low, empty], self.folder / "x.txt")
