# ---------------------------------------------------------------------------
# test_linearity.py  Known-answer and fault tests of tools/linearity.py
# ---------------------------------------------------------------------------
import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import linearity  # noqa: E402
import model_bench  # noqa: E402
from measure import MeasureError  # noqa: E402


def ideal_x(code):
    return 0.01 * (2 * code - 63)


def largest_residual(y):
    """Largest |residual| from the least-squares line over x = 0, 1, ..., by the normal sums."""
    n = len(y)
    sx, sxx = sum(range(n)), sum(x * x for x in range(n))
    sy, sxy = sum(y), sum(x * v for x, v in enumerate(y))
    slope = (n * sxy - sx * sy) / (n * sxx - sx * sx)
    offset = (sy - slope * sx) / n
    return max(abs(v - (slope * x + offset)) for x, v in enumerate(y))


def parameters(x_values=None, scale=1.0, ff_is=1.0, ff_fb=1.0):
    return {"x": x_values or [ideal_x(code) for code in range(64)], "k": scale, "a": ff_is, "b": ff_fb,
            "pole_hz": 1e8, "noise": {0: 50.0, 32: 20.0, 63: 16.0}}


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.path = Path(self.folder.name)


class SplitTest(Folder):
    def test_ideal_table_is_the_law(self):
        split = linearity.corner_split(parameters(), self.path, "tt")
        law = largest_residual([20 * math.log10((1 + ideal_x(c)) / (1 - ideal_x(c))) for c in range(64)])
        self.assertAlmostEqual(split["law"], law, places=5)
        self.assertAlmostEqual(split["law"], 0.8335, places=3)
        self.assertAlmostEqual(split["loop_part"], 0, places=6)
        self.assertAlmostEqual(split["dac_part"], 0, places=6)
        self.assertAlmostEqual(split["total"], law, places=5)

    def test_loop_scale_part(self):
        split = linearity.corner_split(parameters(scale=1.05), self.path, "tt")
        gains = [20 * math.log10((1 + 1.05 * ideal_x(c)) / (1 - 1.05 * ideal_x(c))) for c in range(64)]
        law = [20 * math.log10((1 + ideal_x(c)) / (1 - ideal_x(c))) for c in range(64)]
        self.assertAlmostEqual(split["total"], largest_residual(gains), places=5)
        self.assertGreater(split["loop_part"], 0.05)
        self.assertAlmostEqual(split["dac_part"], 0, places=6)
        self.assertLess(abs(split["law"] - largest_residual(law)), 1e-5)

    def test_dac_step_part(self):
        # one unit missing from the bit 5 group: x + 0.01 below code 32, - 0.01 above
        x_values = [ideal_x(c) + (0.01 if c < 32 else -0.01) for c in range(64)]
        split = linearity.corner_split(parameters(x_values=x_values), self.path, "tt")
        gains = [20 * math.log10((1 + x) / (1 - x)) for x in x_values]
        law = [20 * math.log10((1 + ideal_x(c)) / (1 - ideal_x(c))) for c in range(64)]
        self.assertAlmostEqual(split["total"], largest_residual(gains), places=5)
        self.assertAlmostEqual(split["loop_part"], 0, places=6)
        expected = max(abs(a - b) for a, b in zip(linearity.residuals(gains), linearity.residuals(law)))
        self.assertAlmostEqual(split["dac_part"], expected, places=5)
        self.assertGreater(split["dac_part"], 0.15)

    def test_sample_against_nominal(self):
        nominal = linearity.corner_split(parameters(), self.path / "tt", "tt")["residuals"]
        same = linearity.sample_split(parameters(), parameters()["x"], nominal, self.path / "s1", "tt")
        self.assertAlmostEqual(same["mismatch_part"], 0, places=6)
        bent = [x + 0.005 * math.sin(c) for c, x in enumerate(parameters()["x"])]
        other = linearity.sample_split(parameters(), bent, nominal, self.path / "s2", "tt")
        self.assertGreater(other["mismatch_part"], 0.05)


class PartTest(unittest.TestCase):
    def test_largest_either_order(self):
        self.assertAlmostEqual(linearity.part([0.0, 0.3, 0.0], [0.0, 0.0, 0.1]), 0.3)
        self.assertAlmostEqual(linearity.part([0.0, 0.0, 0.1], [0.0, 0.3, 0.0]), 0.3)
        self.assertAlmostEqual(linearity.part([0.5, 0.0], [0.0, -0.2]), 0.5)

    def test_residuals_of_a_line_vanish(self):
        self.assertLess(linearity.largest(linearity.residuals([0.4 * c - 3 for c in range(64)])), 1e-9)


class TableTest(Folder):
    def write(self, text):
        path = self.path / "model.tab"
        path.write_text(text)
        return path

    def test_round_trip(self):
        path = self.write(linearity.table_text(parameters(scale=1.02, ff_fb=0.99), "tt"))
        table = linearity.read_model_table(path)
        self.assertAlmostEqual(table["k"], 1.02)
        self.assertAlmostEqual(table["b"], 0.99)
        self.assertAlmostEqual(table["x"][63], 0.63)
        self.assertEqual(table["noise"][32], 20.0)

    def test_missing_file(self):
        with self.assertRaises(MeasureError):
            linearity.read_model_table(self.path / "none.tab")

    def test_garbled_line(self):
        text = linearity.table_text(parameters(), "tt").replace("k 1.000000000e+00", "k one")
        with self.assertRaises(MeasureError):
            linearity.read_model_table(self.write(text))

    def test_missing_code(self):
        text = "\n".join(line for line in linearity.table_text(parameters(), "tt").splitlines()
                         if not line.startswith("x 9 "))
        with self.assertRaises(MeasureError):
            linearity.read_model_table(self.write(text))

    def test_repeated_key(self):
        with self.assertRaises(MeasureError):
            linearity.read_model_table(self.write(linearity.table_text(parameters(), "tt") + "a 1\n"))

    def test_nan(self):
        text = linearity.table_text(parameters(), "tt").replace("a 1.000000000e+00", "a nan")
        with self.assertRaises(MeasureError):
            linearity.read_model_table(self.write(text))


if __name__ == "__main__":
    unittest.main()
