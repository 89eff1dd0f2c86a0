# ---------------------------------------------------------------------------
# test_seq_reset.py  Reset test of the sequencer, clean and with lost resets
# ---------------------------------------------------------------------------
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
RTL    = ROOT / "rtl" / "tgc_seq.sv"
BENCH  = ROOT / "tests" / "seq" / "tb_reset.sv"
FAULTS = ROOT / "tests" / "faults"

# Samples taken with code unknown when a register lacks its reset: the reset
# clocks and the idle clocks before the first START (tb_reset.sv). A hold
# flag left set shows in the idle clocks after the ramp.
SAMPLES       = 85
BEFORE_START  = 4 + 8
AFTER_RAMP    = 8
FIGURE        = re.compile(r"^(\w+) = (-?\d+)$", re.M)


def figures(text):
    found = {}
    for name, value in FIGURE.findall(text):
        if name in found:
            raise AssertionError(f"{name} printed twice")
        found[name] = int(value)
    return found


class ResetTest(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def planted(self, patch_name):
        """A copy of the RTL in the temporary folder, with the patch applied."""
        patch = FAULTS / patch_name
        self.assertTrue(patch.read_text().startswith("Deliberate test bug"))
        (self.folder / "rtl").mkdir()
        shutil.copy(RTL, self.folder / "rtl")
        subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=self.folder, check=True)
        return self.folder / "rtl" / "tgc_seq.sv"

    def run_bench(self, rtl, *plusargs):
        vvp = self.folder / "tb_reset.vvp"
        build = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(rtl), str(BENCH)],
                               capture_output=True, text=True)
        if build.returncode != 0:
            return build
        return subprocess.run(["vvp", "-n", str(vvp), *plusargs], capture_output=True, text=True)

    def test_clean_rtl_has_no_unknowns(self):
        run = self.run_bench(RTL)
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        self.assertEqual(figures(run.stdout), {"samples": SAMPLES, "unknowns": 0, "az_failures": 0})

    def test_code_without_reset_counts_six_bits_a_clock(self):
        run = self.run_bench(self.planted("seq_code_no_reset.patch"), "+figures")
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertEqual(figures(run.stdout)["unknowns"], 6 * BEFORE_START)

    def test_busy_without_reset_counts_one_bit_a_clock(self):
        run = self.run_bench(self.planted("seq_busy_no_reset.patch"), "+figures")
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertEqual(figures(run.stdout)["unknowns"], BEFORE_START)

    def test_az_stuck_high_counts_the_idle_clocks_after_the_ramp(self):
        run = self.run_bench(self.planted("seq_az_stuck_high.patch"), "+figures")
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertEqual(figures(run.stdout), {"samples": SAMPLES, "unknowns": 0,
                                               "az_failures": AFTER_RAMP})

    def test_az_failures_fail_the_run_without_figures(self):
        run = self.run_bench(self.planted("seq_az_stuck_high.patch"))
        self.assertNotEqual(run.returncode, 0)

    def test_unknowns_fail_the_run_without_figures(self):
        run = self.run_bench(self.planted("seq_code_no_reset.patch"))
        self.assertNotEqual(run.returncode, 0)

    def test_missing_rtl_fails(self):
        run = self.run_bench(self.folder / "tgc_seq.sv")
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("unknowns = 0", run.stdout)


if __name__ == "__main__":
    unittest.main()
