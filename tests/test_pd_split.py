#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# test_pd_split.py  Tests of the supply split by transistor
# ---------------------------------------------------------------------------
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "pd_split.py"

# two blocks on their own supply probes; xa.xp has its drain on the supply,
# xb.xn is an NMOS with its drain on it, xb.xq has both channel ends on it
DECK = """\
split test
.subckt blocka vdd vss in out
xp out in vdd vdd sg13_lv_pmos w=1u l=1u
xn out in vss vss sg13_lv_nmos w=1u l=1u
.ends
.subckt blockb vdd vss in
xn vdd in mid vss sg13_lv_nmos w=1u l=1u
xq vdd in vdd vdd sg13_lv_pmos w=1u l=1u
xw mid in vdd vdd sg13_lv_pmos w=1u l=1u
.ends
vpa vdd vdd_a 0
xa vdd_a 0 in out blocka
xb vdd 0 in blockb
.control
op
.endc
.end
"""

# PSP's sign: a PMOS reads as an NMOS would; a channel end is named by the current
SHOW = """\
 Vsource: Independent voltage source
     device                   vpa
        ide             ?????????
        ise             ?????????
        ibe             ?????????
        ige             ?????????

 PSP103VA: A simulator independent device loaded with OSDI
     device    n.xa.xp.nsg13_lv_pmos n.xa.xn.nsg13_lv_nmos n.xb.xn.nsg13_lv_nmos
      model   a                      b                     c
        ide           3.0e-09           1.0e-09           2.0e-09
        ise          -2.9e-09          -1.0e-09          -2.0e-09
        ibe          -1.0e-10           0.0               0.0
        ige           0.0               0.0               1.0e-11

 PSP103VA: A simulator independent device loaded with OSDI
     device    n.xb.xq.nsg13_lv_pmo  n.xb.xw.nsg13_lv_pmo
      model   d                      e
        ide           4.0e-12           5.0e-09
        ise          -3.0e-12          -5.0e-09
        ibe          -1.0e-12           0.0
        ige           0.0               0.0
"""

SUPPLY = "vdd,vdd_a"


class Case(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.deck = self.write("run.sp", DECK)

    def write(self, name, text):
        path = Path(self.folder.name) / name
        path.write_text(text)
        return str(path)

    def run_tool(self, show_text, supply=SUPPLY):
        show = self.write("devs.txt", show_text)
        done = subprocess.run([sys.executable, str(TOOL), show, "--netlist", self.deck, "--supply", supply,
                               "--out", str(Path(self.folder.name) / "split.txt")],
                              capture_output=True, text=True)
        figures = {}
        for line in done.stdout.splitlines():
            if " = " in line:
                name, _, value = line.partition(" = ")
                figures[name] = float(value)
        return done, figures

    def figures(self, show_text, supply=SUPPLY):
        done, figures = self.run_tool(show_text, supply)
        self.assertEqual(done.returncode, 0, done.stderr)
        return done.stdout, figures

    def fails(self, show_text, says, supply=SUPPLY):
        done, _ = self.run_tool(show_text, supply)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn(says, done.stderr)


class KnownSplit(Case):
    def test_known_total_and_order(self):
        # xa.xp: source on vdd_a, -(ise + ibe) = 2.9n + 0.1n; xb.xn: drain on vdd, ide (its gate is off it);
        # xb.xq: both ends and body on vdd, -(ide + ise + ibe); xb.xw: source on vdd, -ise
        text, figures = self.figures(SHOW)
        expected = 3.0e-9 + 2.0e-9 + 0.0 + 5.0e-9
        self.assertAlmostEqual(figures["pd_split_total_ua"], expected * 1e6, places=6)
        self.assertAlmostEqual(figures["pd_split_top_ua"], 5.0e-3, places=6)
        lines = [line.split()[-1] for line in text.splitlines() if line.endswith(("xb.xw", "xa.xp", "xb.xn"))]
        self.assertEqual(lines, ["xb.xw", "xa.xp", "xb.xn"])

    def test_off_supply_device_counts_nothing(self):
        # xa.xn has no terminal on a supply: its 1 nA must not be counted
        text, _ = self.figures(SHOW)
        share = [line for line in text.splitlines() if line.endswith("xa.xn")]
        self.assertEqual(len(share), 1)
        self.assertAlmostEqual(float(share[0].split()[0]), 0.0, places=9)

    def test_pmos_sign(self):
        # a PMOS whose ise reads positive would be current out of the supply
        flipped = SHOW.replace("-5.0e-09", "+5.0e-09")
        _, figures = self.figures(flipped)
        self.assertAlmostEqual(figures["pd_split_top_ua"], -5.0e-3, places=6)

    def test_probe_supply_must_be_named(self):
        # without vdd_a, block a's PMOS is not on a supply
        _, figures = self.figures(SHOW, supply="vdd")
        self.assertAlmostEqual(figures["pd_split_total_ua"], (2.0e-9 + 5.0e-9) * 1e6, places=6)


class BadInput(Case):
    def test_missing_device(self):
        short = SHOW.split(" PSP103VA: A simulator independent device loaded with OSDI\n     device    n.xb.xq")[0]
        self.fails(short, "missing")

    def test_garbled_row(self):
        self.fails(SHOW.replace("        ibe          -1.0e-10           0.0               0.0",
                                "        ibe          -1.0e-10           0.0"), "garbled")

    def test_not_a_number(self):
        self.fails(SHOW.replace("3.0e-09", "3.0e-0x"), "not a number")

    def test_unknown_device(self):
        self.fails(SHOW.replace("n.xb.xw.nsg13_lv_pmo", "n.xc.xw.nsg13_lv_pmo"), "matches no")

    def test_missing_file(self):
        done = subprocess.run([sys.executable, str(TOOL), "/nonexistent/devs.txt", "--netlist", self.deck,
                               "--supply", SUPPLY], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("cannot read", done.stderr)

    def test_empty_show(self):
        self.fails("nothing here\n", "no device")


if __name__ == "__main__":
    unittest.main()
