# ---------------------------------------------------------------------------
# test_netcompare.py  Known-answer and fault tests of tools/netcompare.py
# ---------------------------------------------------------------------------
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

TOOLS = Path(__file__).resolve().parent.parent / "tools"
sys.path.insert(0, str(TOOLS))
import netcompare  # noqa: E402

# ---------------------------------------------------------------------------
# A small mirror cell
# ---------------------------------------------------------------------------
REFERENCE = """* mirror.spice  reference
.subckt mirror VDD VSS IN OUT VB
XD  G   G   VSS VSS sg13_lv_nmos w=2u l=1u ng=2 m=1 ; diode
XC  OUT G   K   VSS sg13_lv_nmos w=2u l=1u ng=2 m=1
XK  K   VB  VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XR  IN  G   VSS rppd w=0.5u l=10u m=1 b=0
XW  G   VSS cparasitic C=10f
.ends
"""

HIERARCHICAL = """** sch_path: mirror.sch
.subckt mirror VDD VSS IN OUT VB
XD G G VSS VSS sg13_lv_nmos w=2e-6 l=1u ng=2 m=1
xpart OUT G VB VSS part
XR IN G VSS rppd w=0.5u l=10u m=1 b=0
XW G VSS cparasitic C=10f
.ends

.subckt part D GATE BIAS VSS
XC D GATE K VSS sg13_lv_nmos w=2u l=1u ng=2 m=1
XK K BIAS VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
.ends
"""


def compare(candidate, names=False, flat=False):
    reference = netcompare.parse(REFERENCE, "reference")
    parsed = netcompare.parse(candidate, "candidate")
    candidate_cell = netcompare.flatten(parsed, "candidate") if flat else parsed[0]
    return netcompare.compare(reference[0], candidate_cell, names)[0]


class Match(unittest.TestCase):
    def test_identical(self):
        self.assertEqual(compare(REFERENCE, names=True), [])

    def test_renamed_internal_net(self):
        renamed = REFERENCE.replace(" K ", " KX ")
        self.assertEqual(compare(renamed), [])
        differences = compare(renamed, names=True)
        self.assertEqual(differences, ["internal net KX, expected K"])

    def test_same_value_other_notation(self):
        self.assertEqual(compare(REFERENCE.replace("C=10f", "C=1e-14"), names=True), [])

    def test_flattened_hierarchy(self):
        self.assertEqual(compare(HIERARCHICAL, names=True, flat=True), [])


class Mismatch(unittest.TestCase):
    def test_swapped_drain_and_source(self):
        swapped = REFERENCE.replace("XK  K   VB  VSS", "XK  VSS VB  K  ")
        differences = compare(swapped)
        self.assertTrue(differences)
        self.assertTrue(all(line.startswith("XK pin") for line in differences), differences)

    def test_swapped_ports(self):
        swapped = REFERENCE.replace("VDD VSS IN OUT VB", "VDD VSS OUT IN VB")
        self.assertIn("ports VDD VSS OUT IN VB, expected VDD VSS IN OUT VB", compare(swapped))

    def test_size_off_by_two(self):
        doubled = REFERENCE.replace("w=1u l=0.5u", "w=2u l=0.5u")
        self.assertEqual(compare(doubled), ["XK: w=2e-06, expected 1e-06"])

    def test_model_changed(self):
        changed = REFERENCE.replace("XW  G   VSS cparasitic", "XW  G   VSS cap_cmim")
        self.assertIn("XW: model cap_cmim, expected cparasitic", compare(changed))

    def test_missing_and_extra_device(self):
        missing = REFERENCE.replace("XW  G   VSS cparasitic C=10f\n", "")
        self.assertEqual(compare(missing), ["XW is missing"])
        extra = REFERENCE.replace(".ends", "XW2 G VSS cparasitic C=10f\n.ends")
        self.assertEqual(compare(extra), ["XW2 is not in the reference"])

    def test_two_nets_merged(self):
        merged = REFERENCE.replace("XC  OUT G   K ", "XC  OUT G   G ")
        self.assertTrue(any("XC pin 3" in line for line in compare(merged)))

    def test_pin_on_port_instead_of_internal_net(self):
        moved = REFERENCE.replace("XW  G   VSS", "XW  IN  VSS")
        self.assertIn("XW pin 1: on IN, expected G", compare(moved))


class Garbled(unittest.TestCase):
    def check_error(self, text, fragment):
        with self.assertRaises(netcompare.NetlistError) as raised:
            netcompare.parse(text, "bad")
        self.assertIn(fragment, str(raised.exception))

    def test_no_subckt(self):
        self.check_error("* nothing\n", "no .subckt")

    def test_no_ends(self):
        self.check_error(REFERENCE.replace(".ends\n", ""), "no .ends")

    def test_device_outside(self):
        self.check_error("XA A B sg13_lv_nmos w=1u\n" + REFERENCE, "device outside")

    def test_parameter_without_value(self):
        self.check_error(REFERENCE.replace("C=10f", "C="), "cannot read parameter")

    def test_flatten_clash(self):
        clash = HIERARCHICAL.replace("XD G G VSS", "XD K G VSS").replace("XR IN G", "XR IN K")
        parsed = netcompare.parse(clash, "clash")
        with self.assertRaises(netcompare.NetlistError):
            netcompare.flatten(parsed, "clash")


class CommandLine(unittest.TestCase):
    def run_tool(self, reference, candidate, *options):
        with tempfile.TemporaryDirectory() as directory:
            paths = []
            for name, text in (("reference.spice", reference), ("candidate.spice", candidate)):
                path = Path(directory) / name
                path.write_text(text)
                paths.append(str(path))
            return subprocess.run([sys.executable, str(TOOLS / "netcompare.py"), *paths, *options],
                                  capture_output=True, text=True)

    def test_exit_codes(self):
        self.assertEqual(self.run_tool(REFERENCE, REFERENCE, "--names").returncode, 0)
        self.assertEqual(self.run_tool(REFERENCE, REFERENCE.replace("w=2u", "w=4u")).returncode, 1)
        self.assertEqual(self.run_tool(REFERENCE, "garbage\n").returncode, 2)
        self.assertEqual(self.run_tool(REFERENCE, HIERARCHICAL).returncode, 2)
        self.assertEqual(self.run_tool(REFERENCE, HIERARCHICAL, "--flatten", "--names").returncode, 0)

    def test_missing_file(self):
        result = subprocess.run([sys.executable, str(TOOLS / "netcompare.py"), "/nonexistent/a.spice",
                                 "/nonexistent/b.spice"], capture_output=True, text=True)
        self.assertEqual(result.returncode, 2)
        self.assertIn("cannot read", result.stderr)


if __name__ == "__main__":
    unittest.main()
