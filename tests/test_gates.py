# ---------------------------------------------------------------------------
# test_gates.py  Known-answer and fault tests of tools/gates.py
# ---------------------------------------------------------------------------
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

TOOLS = Path(__file__).resolve().parent.parent / "tools"
sys.path.insert(0, str(TOOLS))
import gates  # noqa: E402
from netcompare import NetlistError, parse  # noqa: E402

# ---------------------------------------------------------------------------
# Two mirror lines, A with three gates and B with two
# ---------------------------------------------------------------------------
CELL = """* lines.spice
.subckt lines VDD VSS IA IB OA OB
XDA  A   A   VSS VSS sg13_lv_nmos w=10u l=1u ng=2 m=1
XCA  OA  A   VSS VSS sg13_lv_nmos w=10u l=1u ng=2 m=1
XFA  OB  A   VSS VSS sg13_lv_nmos w=20u l=1u ng=4 m=1
XDB  B   B   VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1 m=1
XCB  OA  B   VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1 m=1
XRA  A   B   VSS rppd w=0.5u l=20u m=1 b=0
XWA  A   VSS cparasitic C=15f
.ends
"""


def devices(text=CELL):
    return {name: found for name, _, found in parse(text, "cell")}["lines"]


def run(text, *args):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "cell.spice"
        if text is not None:
            path.write_text(text)
        result = subprocess.run([sys.executable, str(TOOLS / "gates.py"), str(path), *args],
                                capture_output=True, text=True)
    return result


class Count(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(gates.count(devices(), ["A", "B"]), {"A": 3, "B": 2})

    def test_fingers_and_resistors_do_not_count(self):
        # XFA has four fingers and XRA ends on A: A still drives three gates
        self.assertEqual(gates.count(devices(), ["a"])["A"], 3)

    def test_line_with_no_gate_fails(self):
        with self.assertRaises(NetlistError):
            gates.count(devices(), ["A", "OA"])


class Command(unittest.TestCase):
    def test_worst_line_in_both_orders(self):
        for order in (["--line", "A", "--line", "B"], ["--line", "B", "--line", "A"]):
            result = run(CELL, "--cell", "lines", *order)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("max_gates = 3", result.stdout)
            self.assertIn("most gates on line A", result.stdout)
        swapped = CELL.replace("XFA  OB  A", "XFA  OB  B")
        result = run(swapped, "--cell", "lines", "--line", "A", "--line", "B")
        self.assertIn("gates_a = 2", result.stdout)
        self.assertIn("gates_b = 3", result.stdout)
        self.assertIn("most gates on line B", result.stdout)

    def test_missing_file_fails(self):
        result = run(None, "--cell", "lines", "--line", "A")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("max_gates", result.stdout)

    def test_missing_cell_fails(self):
        result = run(CELL, "--cell", "other", "--line", "A")
        self.assertNotEqual(result.returncode, 0)

    def test_garbled_netlist_fails(self):
        result = run(CELL.replace(".ends\n", ""), "--cell", "lines", "--line", "A")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("max_gates", result.stdout)


if __name__ == "__main__":
    unittest.main()
