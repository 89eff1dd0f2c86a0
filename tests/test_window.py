# ---------------------------------------------------------------------------
# test_window.py  Known-answer and fault tests of tools/window.py
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import window  # noqa: E402
from measure import MeasureError  # noqa: E402

SCHEMATIC = CASES / "window_schematic.spice"
EXTRACTED = CASES / "window_extracted.spice"
VSAT = CASES / "window_vsat.txt"
TABLE = [("rgc", "XMC"), ("rgc", "XSS"), ("mult", "XA1"), ("mult", "XML"), ("omirror", "XMNC"), ("omirror", "XMN")]

# Worked by hand from window_vsat.txt: the worst finger at the worse code, in mV.
# XD1 (-62) and XFN (10) lie lower but are not listed.
EXPECTED = {"XMC": 110.0, "XSS": 90.0, "XA1": 140.0, "XML": 55.0, "XMNC": 25.0, "XMN": 80.0}


class Case(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.path = Path(self.folder.name)

    def write(self, name, text):
        path = self.path / name
        path.write_text(text)
        return path

    def vsat(self, changes=None, drop=None):
        """The case's vsat file with some values changed, {(code, instance): volts}, or a line dropped."""
        lines = VSAT.read_text().splitlines()
        out = [lines[0]]
        for line in lines[1:]:
            code, device, value = line.split()
            if (int(code), device) == drop:
                continue
            value = (changes or {}).get((int(code), device), value)
            out.append(f"{code} {device} {value}")
        return self.write("vsat.txt", "\n".join(out) + "\n")

    def measure(self, vsat=None, table=TABLE, netlist=EXTRACTED):
        return window.measure_window(table, [SCHEMATIC], netlist, VSAT if vsat is None else vsat)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

class KnownAnswerTest(Case):
    def test_devices_and_figures(self):
        rows, _, figures = self.measure()
        self.assertEqual([row[1] for row in rows], [name for _, name in TABLE])
        for block, name, count, _, worst in rows:
            self.assertAlmostEqual(1e3 * worst, EXPECTED[name], places=6, msg=name)
        self.assertEqual([row[2] for row in rows], [1, 1, 2, 2, 2, 1])
        self.assertAlmostEqual(figures["window_min_mv"], 25.0, places=6)
        self.assertEqual(figures["window_device"], 5)
        self.assertAlmostEqual(figures["window_rgc_mv"], 90.0, places=6)
        self.assertAlmostEqual(figures["window_mult_mv"], 55.0, places=6)
        self.assertAlmostEqual(figures["window_omirror_mv"], 25.0, places=6)

    def test_each_code_keeps_its_worst_finger(self):
        rows, _, _ = self.measure()
        by_name = {row[1]: row[3] for row in rows}
        self.assertAlmostEqual(1e3 * by_name["XML"][0], 60.0, places=6)
        self.assertAlmostEqual(1e3 * by_name["XML"][1], 55.0, places=6)
        self.assertAlmostEqual(1e3 * by_name["XMNC"][0], 25.0, places=6)
        self.assertAlmostEqual(1e3 * by_name["XMNC"][1], 40.0, places=6)

    def test_others_are_named_by_their_schematic_device(self):
        _, others, _ = self.measure()
        names = {name: by_code for name, _, by_code in others}
        self.assertIn("mult XD1", names)
        self.assertAlmostEqual(1e3 * min(names["mult XD1"]), -62.0, places=6)
        self.assertIn("omirror XFN", names)
        self.assertIn("core vss/vss/vss/vss", names)

    def test_a_schematic_run_finds_one_instance_each(self):
        rows, _, _ = window.measure_window(TABLE, [SCHEMATIC], SCHEMATIC, self.schematic_vsat())
        self.assertEqual([row[2] for row in rows], [1] * len(TABLE))
        self.assertAlmostEqual(1e3 * rows[4][4], 33.0, places=6)

    def schematic_vsat(self):
        names = ["xrgc.xmc", "xrgc.xma", "xrgc.xss", "xrgc.xpr", "xrgc.xp1", "xcore.xmult.xd1", "xcore.xmult.xa1",
                 "xcore.xmult.xml", "xcore.xomirror.xmnc", "xcore.xomirror.xmn", "xcore.xomirror.xfn"]
        lines = ["code device vsat"]
        lines += [f"{code} xdut.{name} {0.033 if name.endswith('xmnc') else 0.2}" for code in (0, 63) for name in names]
        return self.write("vsat.txt", "\n".join(lines) + "\n")

    def test_real_table_against_the_reviewed_netlists(self):
        schematics = [ROOT / "tests" / "netlists" / "rgc.spice", ROOT / "spice" / "core.spice",
                      ROOT / "tests" / "netlists" / "mult.spice", ROOT / "tests" / "netlists" / "omirror.spice"]
        cells = window.read_cells(schematics)
        reference = {root: window.flatten(cells, root) for root in window.ROOTS}
        assigned = window.assign(window.DEVICES, reference, reference)
        self.assertEqual([len(fingers) for fingers in assigned], [1] * len(window.DEVICES))


# ---------------------------------------------------------------------------
# The worst is picked in either order
# ---------------------------------------------------------------------------

class OrderTest(Case):
    def test_two_devices_both_ways(self):
        low = {(63, "xdut.xrgc.xmc"): "0.020", (0, "xdut.xcore.x8"): "0.030",
               (0, "xdut.xcore.x6"): "0.2", (0, "xdut.xcore.x7"): "0.2"}
        _, _, figures = self.measure(self.vsat(low))
        self.assertAlmostEqual(figures["window_min_mv"], 20.0, places=6)
        self.assertEqual(figures["window_device"], 1)
        high = {**low, (63, "xdut.xrgc.xmc"): "0.030", (0, "xdut.xcore.x8"): "0.020"}
        _, _, figures = self.measure(self.vsat(high))
        self.assertAlmostEqual(figures["window_min_mv"], 20.0, places=6)
        self.assertEqual(figures["window_device"], 6)

    def test_two_fingers_both_ways(self):
        for finger, other in (("x2", "x3"), ("x3", "x2")):
            changes = {(0, f"xdut.xcore.{finger}"): "-0.015", (0, f"xdut.xcore.{other}"): "0.015"}
            rows, _, figures = self.measure(self.vsat(changes))
            self.assertAlmostEqual(1e3 * rows[2][4], -15.0, places=6, msg=finger)
            self.assertEqual(figures["window_device"], 3)
            self.assertAlmostEqual(figures["window_min_mv"], -15.0, places=6)

    def test_two_codes_both_ways(self):
        for code, other in ((0, 63), (63, 0)):
            changes = {(code, "xdut.xrgc.xss"): "0.004", (other, "xdut.xrgc.xss"): "0.009"}
            rows, _, figures = self.measure(self.vsat(changes))
            self.assertAlmostEqual(figures["window_min_mv"], 4.0, places=6)
            self.assertAlmostEqual(figures["window_rgc_mv"], 4.0, places=6)
            self.assertEqual(figures["window_device"], 2)


# ---------------------------------------------------------------------------
# Faults
# ---------------------------------------------------------------------------

class FaultTest(Case):
    def fails(self, says, **kwargs):
        with self.assertRaises(MeasureError) as caught:
            self.measure(**kwargs)
        self.assertIn(says.lower(), str(caught.exception).lower())

    def test_listed_device_missing_from_the_schematic(self):
        self.fails("no transistor XON in omirror", table=[*TABLE, ("omirror", "XON")])

    def test_listed_device_missing_from_the_run(self):
        text = "\n".join(line for line in EXTRACTED.read_text().splitlines() if not line.startswith("X8 "))
        self.fails("omirror xmn (xomirror_mn i3n vss vss) has no transistor", netlist=self.write("cells.spice", text))

    def test_a_finger_missing_from_the_run(self):
        text = "\n".join(line for line in EXTRACTED.read_text().splitlines() if not line.startswith("X7 "))
        self.fails("add up to 5 um where it is drawn 10 um", netlist=self.write("cells.spice", text))

    def test_unknown_block(self):
        self.fails("block dac is not one of", table=[("dac", "XST")])

    def test_garbled_value(self):
        self.fails("line 13 is garbled", vsat=self.vsat({(0, "xdut.xcore.x6"): "0.0x3"}))

    def test_value_not_a_number(self):
        self.fails("vsat of xdut.xcore.x6 is nan", vsat=self.vsat({(0, "xdut.xcore.x6"): "nan"}))

    def test_value_missing(self):
        self.fails("no vsat for xdut.xcore.x7 at code 63", vsat=self.vsat(drop=(63, "xdut.xcore.x7")))

    def test_value_twice(self):
        path = self.vsat()
        path.write_text(path.read_text() + "0 xdut.xcore.x2 0.3\n")
        self.fails("given twice", vsat=path)

    def test_heading_missing(self):
        path = self.vsat()
        path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
        self.fails("no 'code device vsat' heading", vsat=path)

    def test_ngspice_failure(self):
        header = self.write("header.spice", ".include /nonexistent/models.lib\n")
        run = window.measure_window(TABLE, [SCHEMATIC], EXTRACTED)
        with self.assertRaises(MeasureError) as caught:
            window.model_bench.run_deck("window", window.window_deck(header, EXTRACTED, 1.2, run), self.path)
        self.assertIn("ngspice failed", str(caught.exception))

    def test_transient_fallback(self):
        with self.assertRaises(MeasureError) as caught:
            window.check_log(CASES / "window_transient.log")
        self.assertIn("no operating point", str(caught.exception))

    def test_not_run_by_signoff(self):
        environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
        done = subprocess.run([sys.executable, str(ROOT / "tools" / "window.py")], capture_output=True, text=True,
                              env=environment, cwd=self.path)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")
        self.assertIn("not run by signoff", done.stderr)


if __name__ == "__main__":
    unittest.main()
