# ---------------------------------------------------------------------------
# test_seq_bench.py  Known answers of the sequencer bench around the model
# ---------------------------------------------------------------------------
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
RTL       = ROOT / "rtl" / "tgc_seq.sv"
STANDIN   = ROOT / "tests" / "seq" / "model_standin.sv"
BENCH     = ROOT / "tests" / "seq" / "tb_seq_model.sv"
IDEAL     = ROOT / "tests" / "cases" / "model_ideal.tab"
GENERATOR = ROOT / "tests" / "cases" / "make_model_ideal.py"
FAULTS    = ROOT / "tests" / "faults"

# Code steps the bench sees: in each of three rate and hold cases, three whole
# ramps, one cut at code 20 and one cut in the hold at 63.
STEPS  = 3 * (3 * 63 + 20 + 63)
FIGURE = re.compile(r"^(\w+) = (-?\d+)$", re.M)
X_LINE = re.compile(r"^x +(\d+) +(\S+)$", re.M)


def figures(text):
    found = {}
    for name, value in FIGURE.findall(text):
        if name in found:
            raise AssertionError(f"{name} printed twice")
        found[name] = int(value)
    return found


def scaled(factor):
    """The ideal table with every multiplier gain times factor."""
    return X_LINE.sub(lambda m: f"x {m.group(1)} {factor * float(m.group(2)):+.4f}",
                      IDEAL.read_text())


class SeqBenchTest(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def table(self, text):
        path = self.folder / "model.tab"
        path.write_text(text)
        return path

    def planted(self, patch_name):
        patch = FAULTS / patch_name
        self.assertTrue(patch.read_text().startswith("Deliberate test bug"))
        (self.folder / "rtl").mkdir()
        shutil.copy(RTL, self.folder / "rtl")
        subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=self.folder, check=True)
        return self.folder / "rtl" / "tgc_seq.sv"

    def run_bench(self, table=IDEAL, rtl=RTL):
        vvp = self.folder / "tb_seq_model.vvp"
        build = subprocess.run(["iverilog", "-g2012", f'-DMODEL_TABLE="{table}"', "-o", str(vvp),
                                str(rtl), str(STANDIN), str(BENCH)],
                               capture_output=True, text=True)
        self.assertEqual(build.returncode, 0, build.stderr)
        return subprocess.run(["vvp", "-n", str(vvp), "+figures"], capture_output=True, text=True)

    def failed(self, run):
        return [line for line in run.stdout.splitlines() if line.startswith("FAIL")]

    # ---- the table ----
    def test_ideal_table_is_its_generator_output(self):
        fresh = self.folder / "ideal.tab"
        subprocess.run([sys.executable, str(GENERATOR), str(fresh)], check=True)
        self.assertEqual(fresh.read_text(), IDEAL.read_text())

    def test_ideal_table_law(self):
        x = {int(c): float(v) for c, v in X_LINE.findall(IDEAL.read_text())}
        self.assertEqual(sorted(x), list(range(64)))
        self.assertAlmostEqual(x[0], -0.63)
        self.assertAlmostEqual(x[63], 0.63)
        self.assertAlmostEqual(x[32], 0.01)

    # ---- known answers ----
    def test_ideal_law_passes(self):
        run = self.run_bench()
        self.assertEqual(run.returncode, 0, run.stderr)
        found = figures(run.stdout)
        self.assertEqual(found["failures"], 0, "\n".join(self.failed(run)[:10]))
        self.assertGreaterEqual(found["checks"], 3000)

    def test_falling_gain_fails_every_step_twice(self):
        run = self.run_bench(self.table(scaled(-1.0)))
        self.assertEqual(figures(run.stdout)["failures"], 2 * STEPS)

    def test_half_the_law_gives_steps_under_0p2_db(self):
        run = self.run_bench(self.table(scaled(0.5)))
        lines = self.failed(run)
        self.assertGreater(len(lines), 0)
        self.assertTrue(all("gain step" in line for line in lines), lines[:3])

    def test_steeper_law_gives_steps_over_0p6_db(self):
        run = self.run_bench(self.table(scaled(1.5)))
        lines = self.failed(run)
        self.assertGreater(len(lines), 0)
        self.assertTrue(all("gain step" in line for line in lines), lines[:3])
        self.assertEqual(figures(run.stdout)["failures"], len(lines))

    def test_start_ignored_when_busy_fails(self):
        run = self.run_bench(rtl=self.planted("seq_start_ignored_when_busy.patch"))
        self.assertGreater(figures(run.stdout)["failures"], 0)
        self.assertTrue(any("restart" in line for line in self.failed(run)))

    def test_code_without_reset_fails(self):
        run = self.run_bench(rtl=self.planted("seq_code_no_reset.patch"))
        self.assertTrue(any("idle at code 0 after reset" in line for line in self.failed(run)))

    # ---- broken input ----
    def test_missing_table_fails(self):
        run = self.run_bench(self.folder / "none.tab")
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("failures = 0", run.stdout)

    def test_garbled_table_fails(self):
        text = IDEAL.read_text().replace("x 17 -0.2900", "x 17 -0.29OO")
        self.assertNotEqual(text, IDEAL.read_text())
        run = self.run_bench(self.table(text))
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("failures = 0", run.stdout)

    def test_table_missing_a_code_fails(self):
        text = IDEAL.read_text().replace("x 40 +0.1700\n", "")
        self.assertNotEqual(text, IDEAL.read_text())
        run = self.run_bench(self.table(text))
        self.assertNotEqual(run.returncode, 0)


if __name__ == "__main__":
    unittest.main()
