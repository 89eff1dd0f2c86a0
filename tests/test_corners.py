# ---------------------------------------------------------------------------
# test_corners.py  Corner table from a sign-off run
# ---------------------------------------------------------------------------
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

TOOL = Path(__file__).resolve().parent.parent / "tools" / "corners.py"

LIMITS = """
[[spec]]
name = "floor"
figure = "b.x"
min = 24
unit = "dB"

[[spec]]
name = "ceiling"
figure = "b.y"
max = 0.8
"""

CONFIG = """
include = "limits.toml"

[[spec]]
name = "window"
figure = "b.z"
min = 3.5
max = 7
unit = "uA"
"""


class CornersTest(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        (self.folder / "limits.toml").write_text(LIMITS)
        (self.folder / "kitegain.toml").write_text(CONFIG)

    def run_tool(self, values, *extra):
        (self.folder / "values.csv").write_text(values)
        return subprocess.run([sys.executable, str(TOOL), "values.csv", "kitegain.toml", *extra],
                              cwd=self.folder, capture_output=True, text=True)

    def rows(self, values, *extra):
        result = self.run_tool(values, *extra)
        self.assertEqual(result.returncode, 0, result.stderr)
        found = {}
        for line in result.stdout.splitlines()[2:]:
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            found[cells[0]] = cells
        return found

    def test_worst_side_follows_the_limit(self):
        rows = self.rows("row,where,value,unit,netlist\n"
                         "floor,tt,26.0,dB,schematic\nfloor,ss_cold,25.1,dB,schematic\nfloor,ff_cold,26.9,dB,schematic\n"
                         "ceiling,tt,0.61,,schematic\nceiling,ff_cold,0.67,,schematic\nceiling,ss_cold,0.54,,schematic\n")
        self.assertEqual(rows["floor"][1:6], [">= 24", "25.1", "26.9", "25.1", "ss_cold"])
        self.assertEqual(rows["ceiling"][1:6], ["<= 0.8", "0.54", "0.67", "0.67", "ff_cold"])

    def test_worst_in_either_order(self):
        for order in (("tt,4.0", "ss_cold,6.9"), ("ss_cold,6.9", "tt,4.0")):
            rows = self.rows("row,where,value,unit,netlist\n" + "".join(
                f"window,{entry},uA,schematic\n" for entry in order))
            self.assertEqual(rows["window"][4:6], ["6.9", "ss_cold"])
            self.assertEqual(rows["window"][1], "3.5 to 7")

    def test_included_rows_and_order(self):
        rows = self.rows("row,where,value,unit,netlist\nwindow,tt,5,uA,extracted\nfloor,tt,25,dB,schematic\n")
        self.assertEqual(list(rows), ["floor", "window"])
        self.assertEqual(rows["window"][7], "extracted")

    def test_netlist_label_replaced(self):
        values = "row,where,value,unit,netlist\nwindow,tt,5,uA,schematic\nwindow,ff_hot,6,uA,schematic\n"
        found = self.rows(values, "--netlist", "schematic=core extracted")
        self.assertEqual(found["window"][7], "core extracted")
        self.assertEqual(self.rows(values)["window"][7], "schematic")
        result = self.run_tool(values, "--netlist", "schematic")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("LABEL=TEXT", result.stderr)

    def test_typical_column(self):
        values = ("row,where,value,unit,netlist\nwindow,ff_hot,6,uA,schematic\n"
                  "window,tt,5,uA,schematic\nwindow,ss_cold,4,uA,schematic\n")
        found = self.rows(values, "--typical")
        self.assertEqual(found["window"][2:5], ["4", "5", "6"])
        self.assertEqual(len(self.rows(values)["window"]), 8)

    def test_bad_inputs_fail(self):
        self.assertNotEqual(self.run_tool("row,where,value\nfloor,tt,25\n").returncode, 0)
        self.assertNotEqual(self.run_tool("row,where,value,unit,netlist\nfloor,tt,abc,dB,schematic\n").returncode, 0)
        self.assertNotEqual(self.run_tool("row,where,value,unit,netlist\n").returncode, 0)
        (self.folder / "values.csv").unlink()
        missing = subprocess.run([sys.executable, str(TOOL), "values.csv", "kitegain.toml"],
                                 cwd=self.folder, capture_output=True, text=True)
        self.assertNotEqual(missing.returncode, 0)
        (self.folder / "kitegain.toml").write_text("include = [\n")
        self.assertNotEqual(self.run_tool("row,where,value,unit,netlist\nfloor,tt,25,dB,schematic\n").returncode, 0)


if __name__ == "__main__":
    unittest.main()
