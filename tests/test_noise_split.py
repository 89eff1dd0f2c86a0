# ---------------------------------------------------------------------------
# test_noise_split.py  Known-answer and fault tests of tools/noise_split.py
# ---------------------------------------------------------------------------
import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

SPLIT = Path(__file__).resolve().parent.parent / "tools" / "noise_split.py"

BLOCKS = ["--block", "bias=xdut.xbias", "--block", "dac=xdut.xdac", "--block", "rgc=xdut.xrgc",
          "--block", "core=xdut.xcore", "--block", "mult=xdut.xcore.xmult", "--block", "omirror=xdut.xcore.xomirror"]

# ---------------------------------------------------------------------------
# A made-up channel
# ---------------------------------------------------------------------------
# Output noise currents in A/rtHz at a current gain of 4. XR of the rgc is two
# elements of one kit resistor, 6 and 8 pA, so 10 pA together. Referred to the
# input: XD1 4.0, XM1 3.0, XR 2.5, XJP 2.0, RSRC 0.5 pA/rtHz, 5.958 in all.
GAIN = 4.0
DEVICES = [
    ("onoise_n.xdut.xbias.xm1.nsg13_lv_nmos", 12e-12),
    ("onoise_n.xdut.xcore.xmult.xd1.nsg13_lv_nmos", 16e-12),
    ("onoise_n.xdut.xcore.xomirror.xjp.nsg13_lv_pmos", 8e-12),
    ("onoise_n.xdut.xrgc.xr.nr1", 6e-12),
    ("onoise_r.xdut.xrgc.xr.r1", 8e-12),
    ("onoise_rsrc", 2e-12),
]
GENERATORS = [
    ("onoise_n.xdut.xbias.xm1.nsg13_lv_nmos_flicker", 5e-12),
    ("onoise_n.xdut.xbias.xm1.nsg13_lv_nmos_flicker", 4e-12),
    ("onoise_n.xdut.xbias.xm1.nsg13_lv_nmos_idid", 10e-12),
    ("onoise_n.xdut.xrgc.xr.nr1_body thermal noise", 6e-12),
    ("onoise_rsrc_thermal", 2e-12),
    ("onoise_rsrc_1overf", 0.0),
]
EXPECTED = [("XD1", "mult", 4.0), ("XM1", "bias", 3.0), ("XR", "rgc", 2.5), ("XJP", "omirror", 2.0),
            ("RSRC", "bench", 0.5)]
TOTAL = math.sqrt(4.0 ** 2 + 3.0 ** 2 + 2.5 ** 2 + 2.0 ** 2 + 0.5 ** 2)

# The deck that ran, for each instance's nets: drawn cells, then the core as an
# extraction names it. ".include cells.spice" is read from the deck's folder.
DECK = """* made-up channel
.lib /nokit/models/corner.lib mos_tt
.include /nokit/models/bondpad.lib
.include cells.spice
.subckt chan vdd vss s is1 outp outn
xbias vdd vss vbn bias
xdac vdd vss i2p i2n dac
xrgc vdd vss s vbn
+ is1 outn rgc
xcore vdd vss is1 s i2p i2n outp outn vbn core
.ends chan
xdut vdd 0 s is1 outp outn chan
RSRC src s 50k
.control
noise v(sense) iin lin 1 3meg 3meg 1
.endc
.end
"""
BIAS = """.subckt bias vdd vss vbn
xm1 vbn vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
xm2 vbt vbn vss vss sg13_lv_nmos w={2*wn} l=1u
.ends
.subckt dac vdd vss i2p i2n
xu1 i2p d0 vdd vdd sg13_lv_pmos w=1u l=1u
xu2 i2n d1 vdd vdd sg13_lv_pmos w=1u l=1u
.ends
.subckt rgc vdd vss s vbn is1 is2
XR s vss vss rppd w=1u l=5u m=1 b=0
.ends
"""
DRAWN_CORE = """.subckt core vdd vss is1 s i2p i2n outp outn vbn
xmult vdd vss is1 i2p i2n i3p i3n vbn mult
xomirror vdd vss i3p i3n s outp outn omirror
.ends
.subckt mult vdd vss is1 i2p i2n i3p i3n vbn
XD1 d1d is1 l vss sg13_lv_nmos w=9u l=0.3u
XD2 d2d v2 l vss sg13_lv_nmos w=9u l=0.3u
.ends
.subckt omirror vdd vss i3p i3n s outp outn
XJP i3p vbp vdd vdd sg13_lv_pmos w=2u l=1u
XJN i3n vbp vdd vdd sg13_lv_pmos w=2u l=1u
.ends
"""
# X0 and X1 are two fingers of one device, drain and source swapped; X2 shares
# their gate and source but not their drain, X3 their nets but not their body.
EXTRACTED_CORE = """* core, extracted
.subckt core VDD VSS IS1 S I2P I2N OUTP OUTN VBN
X0 xmult_d1d IS1 xmult_l VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=9u l=0.3u
X1 xmult_l IS1 xmult_d1d VSS sg13_lv_nmos w=9u l=0.3u
X2 xmult_d2d IS1 xmult_l VSS sg13_lv_nmos w=9u l=0.3u
X3 xmult_d1d IS1 xmult_l xmult_l sg13_lv_nmos w=9u l=0.3u
X4 xomirror_km VSS VSS rppd l=18u w=0.5u b=3
Cw0 I2N I2P 8.4e-15
Rfloat0 net_1 0 1e15
.ends core
"""


def output_total(devices):
    return math.sqrt(sum(value ** 2 for _, value in devices))


def raw_text(devices=DEVICES, generators=GENERATORS, gain=GAIN, plot="Noise Spectral Density Curves",
             inoise=None, onoise=None, points=1, extra=()):
    onoise = output_total(devices) if onoise is None else onoise
    inoise = onoise / gain if inoise is None else inoise
    vectors = [("frequency", "frequency", 3e6), ("current_gain", "notype", gain),
               ("inoise_spectrum", "current-density", inoise)]
    vectors += [(name, "voltage-density", value) for name, value in [*devices, *generators]]
    vectors += [("onoise_spectrum", "voltage-density", onoise), *extra]
    lines = ["Title: * made-up channel", "Date: none", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(vectors)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind, _) in enumerate(vectors)]
    lines += ["Values:", f" 0\t{vectors[0][2]:.15e}"]
    lines += [f"\t{value:.15e}" for _, _, value in vectors[1:]]
    return "\n".join(lines) + "\n\n"


class Case(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, text, name="noise_split.raw"):
        path = Path(self.folder.name) / name
        path.write_text(text)
        return str(path)

    def deck(self, cells=BIAS + DRAWN_CORE, deck=DECK):
        self.write(cells, "cells.spice")
        return self.write(deck, "run.sp")

    def run_split(self, path, *extra, netlist=None):
        netlist = self.deck() if netlist is None else netlist
        return subprocess.run([sys.executable, str(SPLIT), path, "--netlist", netlist, "--gain", "current_gain",
                               *BLOCKS, *extra], capture_output=True, text=True)

    def table(self, path, *extra, netlist=None):
        """(device rows, block rows, figures) of a run that must pass; figures holds
        the largest device's name under 'largest'."""
        done = self.run_split(path, *extra, netlist=netlist)
        self.assertEqual(done.returncode, 0, done.stderr)
        devices, blocks, figures, part = [], [], {}, 0
        for line in done.stdout.splitlines():
            words = line.split()
            if not words:
                part += 1
            elif line.startswith("largest device: "):
                figures["largest"] = (words[2], words[4])
            elif "=" in words:
                figures[words[0]] = float(words[2])
            elif part == 1 and words[0] != "device":
                devices.append((words[0], words[1], float(words[2])))
            elif part == 2 and words[0] not in ("block", "total"):
                blocks.append((words[0], float(words[1])))
        return devices, blocks, figures

    def fails(self, path, says, *extra, netlist=None):
        done = self.run_split(path, *extra, netlist=netlist)
        self.assertNotEqual(done.returncode, 0, done.stdout)
        self.assertEqual(done.stdout, "")
        self.assertEqual(len(done.stderr.strip().splitlines()), 1, done.stderr)
        self.assertIn(says.lower(), done.stderr.lower())


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

class KnownAnswerTest(Case):
    def test_devices_blocks_and_total(self):
        devices, blocks, figures = self.table(self.write(raw_text()))
        self.assertEqual([(device, block) for device, block, _ in devices],
                         [(device, block) for device, block, _ in EXPECTED])
        for (_, _, got), (_, _, want) in zip(devices, EXPECTED):
            self.assertAlmostEqual(got, want, delta=0.002)
        self.assertEqual([block for block, _ in blocks], ["mult", "bias", "rgc", "omirror", "bench"])
        self.assertAlmostEqual(figures["in_total"], TOTAL, delta=1e-4)
        self.assertAlmostEqual(figures["in_total"], 5.9582, delta=1e-3)
        self.assertAlmostEqual(figures["in_rgc"], 2.5, delta=1e-4)
        self.assertAlmostEqual(figures["in_device_max"], 4.0, delta=1e-4)
        self.assertEqual(figures["largest"], ("XD1", "mult"))

    def test_bench_is_not_a_device_of_the_channel(self):
        devices = [(name, 40e-12 if name == "onoise_rsrc" else value) for name, value in DEVICES]
        rows, _, figures = self.table(self.write(raw_text(devices=devices, generators=[])))
        self.assertEqual(rows[0][:2], ("RSRC", "bench"))
        self.assertAlmostEqual(figures["in_device_max"], 4.0, delta=1e-4)
        self.assertEqual(figures["largest"], ("XD1", "mult"))

    def test_block_is_a_quadrature_sum(self):
        devices = [*DEVICES, ("onoise_n.xdut.xbias.xm2.nsg13_lv_nmos", 16e-12)]
        _, blocks, figures = self.table(self.write(raw_text(devices=devices)))
        self.assertAlmostEqual(figures["in_bias"], 5.0, delta=1e-4)
        self.assertEqual(blocks[0][0], "bias")

    def test_scale_and_gain_both_count(self):
        doubled = [(name, 2 * value) for name, value in DEVICES]
        _, _, figures = self.table(self.write(raw_text(devices=doubled, gain=2 * GAIN)))
        self.assertAlmostEqual(figures["in_total"], TOTAL, delta=1e-4)
        _, _, figures = self.table(self.write(raw_text()), "--scale", "1e15", "--unit", "fA/rtHz")
        self.assertAlmostEqual(figures["in_total"], 1000 * TOTAL, delta=0.1)


# ---------------------------------------------------------------------------
# Largest first, in either order
# ---------------------------------------------------------------------------

class OrderTest(Case):
    def test_devices_in_both_orders(self):
        pair = [("onoise_n.xdut.xdac.xu1.nsg13_lv_pmos", 20e-12), ("onoise_n.xdut.xdac.xu2.nsg13_lv_pmos", 28e-12)]
        for order in (pair, pair[::-1]):
            with self.subTest(first=order[0][0]):
                devices, blocks, figures = self.table(self.write(raw_text(devices=[*DEVICES, *order])))
                self.assertEqual([device for device, _, _ in devices[:2]], ["XU2", "XU1"])
                self.assertAlmostEqual(devices[0][2], 7.0, delta=0.002)
                self.assertAlmostEqual(devices[1][2], 5.0, delta=0.002)
                self.assertEqual(blocks[0][0], "dac")
                self.assertAlmostEqual(figures["in_dac"], math.hypot(7.0, 5.0), delta=1e-4)
                self.assertAlmostEqual(figures["in_device_max"], 7.0, delta=1e-4)
                self.assertEqual(figures["largest"], ("XU2", "dac"))

    def test_blocks_in_both_orders(self):
        for bias, mult in ((24e-12, 20e-12), (20e-12, 24e-12)):
            with self.subTest(bias=bias, mult=mult):
                devices = [("onoise_n.xdut.xbias.xm1.nsg13_lv_nmos", bias),
                           ("onoise_n.xdut.xcore.xmult.xd1.nsg13_lv_nmos", mult)]
                _, blocks, figures = self.table(self.write(raw_text(devices=devices, generators=[])))
                want = ["bias", "mult"] if bias > mult else ["mult", "bias"]
                self.assertEqual([block for block, _ in blocks], want)
                self.assertAlmostEqual(blocks[0][1], 6.0, delta=1e-4)
                self.assertAlmostEqual(blocks[1][1], 5.0, delta=1e-4)
                self.assertAlmostEqual(figures["in_device_max"], 6.0, delta=1e-4)
                self.assertEqual(figures["largest"], ("XM1", "bias") if bias > mult else ("XD1", "mult"))


# ---------------------------------------------------------------------------
# Fingers of an extracted core
# ---------------------------------------------------------------------------
# Input-referred at a gain of 4: X0 3.0 and X1 4.0, one device of 5.0; X2 4.5
# and X3 2.0 stand alone.
EXTRACTED = [
    ("onoise_n.xdut.xbias.xm1.nsg13_lv_nmos", 12e-12),
    ("onoise_n.xdut.xcore.x0.nsg13_lv_nmos", 12e-12),
    ("onoise_n.xdut.xcore.x1.nsg13_lv_nmos", 16e-12),
    ("onoise_n.xdut.xcore.x2.nsg13_lv_nmos", 18e-12),
    ("onoise_n.xdut.xcore.x3.nsg13_lv_nmos", 8e-12),
    ("onoise_n.xdut.xcore.x4.nr1", 2e-12),
    ("onoise_r.xdut.xcore.rfloat0", 0.0),
]


class GroupTest(Case):
    def extracted(self):
        return self.deck(cells=BIAS + EXTRACTED_CORE)

    def test_fingers_are_one_device(self):
        devices, blocks, figures = self.table(self.write(raw_text(devices=EXTRACTED, generators=[])),
                                              netlist=self.extracted())
        found = {device: (block, density) for device, block, density in devices}
        self.assertEqual(found["xmult_d1d/IS1/xmult_l/VSS"][0], "core")
        self.assertAlmostEqual(found["xmult_d1d/IS1/xmult_l/VSS"][1], 5.0, delta=0.002)
        self.assertAlmostEqual(figures["in_device_max"], 5.0, delta=1e-4)
        self.assertEqual(figures["largest"], ("xmult_d1d/IS1/xmult_l/VSS", "core"))

    def test_other_devices_are_not_merged(self):
        devices, _, _ = self.table(self.write(raw_text(devices=EXTRACTED, generators=[])),
                                   netlist=self.extracted())
        found = {device: density for device, _, density in devices}
        self.assertAlmostEqual(found["xmult_d2d/IS1/xmult_l/VSS"], 4.5, delta=0.002)
        self.assertAlmostEqual(found["xmult_d1d/IS1/xmult_l/xmult_l"], 2.0, delta=0.002)
        self.assertAlmostEqual(found["xomirror_km/VSS/VSS"], 0.5, delta=0.002)
        self.assertIn("RFLOAT0", found)
        self.assertEqual(len(devices), 6)

    def test_largest_finger_pair_in_both_orders(self):
        # X2 alone at 4.5 against X0 and X1 together, 3.0 and 4.0 one way, 1.5 and 2.0 the other
        for pair, want in ((1.0, ("xmult_d1d/IS1/xmult_l/VSS", 5.0)), (0.5, ("xmult_d2d/IS1/xmult_l/VSS", 4.5))):
            with self.subTest(pair=pair):
                devices = [(name, value * pair if ".x0." in name or ".x1." in name else value)
                           for name, value in EXTRACTED]
                _, _, figures = self.table(self.write(raw_text(devices=devices, generators=[])),
                                           netlist=self.extracted())
                self.assertEqual(figures["largest"], (want[0], "core"))
                self.assertAlmostEqual(figures["in_device_max"], want[1], delta=1e-4)

    def test_drawn_devices_keep_their_names(self):
        cells = BIAS + DRAWN_CORE.replace("XD2 d2d v2 l vss", "XD2 l is1 d1d vss")
        devices, _, _ = self.table(self.write(raw_text()), netlist=self.deck(cells=cells))
        self.assertIn(("XD1", "mult"), [(device, block) for device, block, _ in devices])
        devices = [*DEVICES, ("onoise_n.xdut.xcore.xmult.xd2.nsg13_lv_nmos", 12e-12)]
        rows, _, figures = self.table(self.write(raw_text(devices=devices)), netlist=self.deck(cells=cells))
        self.assertEqual(rows[0][:2], ("XD1+XD2", "mult"))
        self.assertAlmostEqual(rows[0][2], 5.0, delta=0.002)


# ---------------------------------------------------------------------------
# Missing or garbled input
# ---------------------------------------------------------------------------

class FaultTest(Case):
    def test_missing_file(self):
        self.fails(str(Path(self.folder.name) / "none.raw"), "cannot read")

    def test_missing_netlist(self):
        self.fails(self.write(raw_text()), "cannot read", netlist=str(Path(self.folder.name) / "none.sp"))
        self.write(DECK, "run.sp")
        self.fails(self.write(raw_text()), "cannot read", netlist=str(Path(self.folder.name) / "run.sp"))

    def test_netlist_without_the_instance(self):
        cells = BIAS.replace("XR s vss vss rppd", "XQ s vss vss rppd")
        self.fails(self.write(raw_text()), "no instance xr", netlist=self.deck(cells=cells + DRAWN_CORE))

    def test_netlist_without_the_block(self):
        deck = DECK.replace("xrgc vdd", "xrgx vdd")
        self.fails(self.write(raw_text()), "no subcircuit instance xrgc", netlist=self.deck(deck=deck))

    def test_garbled_netlist(self):
        cells = BIAS.replace("xu2 i2n d1 vdd vdd sg13_lv_pmos", "xu2 sg13_lv_pmos")
        self.fails(self.write(raw_text()), "garbled", netlist=self.deck(cells=cells + DRAWN_CORE))
        self.fails(self.write(raw_text()), ".subckt chan inside omirror",
                   netlist=self.deck(cells=BIAS + DRAWN_CORE.rstrip()[:-len(".ends")]))
        self.fails(self.write(raw_text()), "no .ends", netlist=self.deck(deck=DECK.replace(".ends chan", "")))
        self.fails(self.write(raw_text()), "continuation", netlist=self.deck(cells="+ w=1u\n" + BIAS + DRAWN_CORE))

    def test_wrong_gain(self):
        text = raw_text(inoise=output_total(DEVICES) / GAIN, gain=GAIN / 2)
        self.fails(self.write(text), "gain")
        text = raw_text(inoise=output_total(DEVICES) / GAIN, gain=-GAIN)
        self.fails(self.write(text), "gain")

    def test_missing_gain_vector(self):
        self.fails(self.write(raw_text().replace("current_gain", "other_gain")), "current_gain")

    def test_missing_device(self):
        self.fails(self.write(raw_text(onoise=1.2 * output_total(DEVICES))), "add up")

    def test_device_in_no_block(self):
        devices = [*DEVICES, ("onoise_n.xdut.xspare.xm9.nsg13_lv_nmos", 1e-12)]
        self.fails(self.write(raw_text(devices=devices)), "no block")

    def test_not_the_noise_spectra(self):
        self.fails(self.write(raw_text(plot="Integrated Noise")), "plot")

    def test_more_than_one_point(self):
        self.fails(self.write(raw_text(points=2)), "points")

    def test_truncated_values(self):
        text = raw_text()
        self.fails(self.write(text[:text.rindex("\t")]), "values")

    def test_value_not_a_number(self):
        text = raw_text().replace("1.600000000000000e-11", "1.6e-11x", 1)
        self.fails(self.write(text), "not a number")

    def test_negative_or_nan_density(self):
        self.fails(self.write(raw_text().replace("\t1.600000000000000e-11", "\t-1.600000000000000e-11", 1)),
                   "not a noise density")
        self.fails(self.write(raw_text().replace("\t1.600000000000000e-11", "\tnan", 1)), "not a noise density")

    def test_no_values_section(self):
        text = raw_text()
        self.fails(self.write(text[:text.index("Values:")]), "values")

    def test_garbled_variable_line(self):
        self.fails(self.write(raw_text().replace("\t2\tinoise_spectrum", "\tx\tinoise_spectrum")), "garbled")

    def test_empty_file(self):
        self.fails(self.write(""), "values")

    def test_no_device_vectors(self):
        self.fails(self.write(raw_text(devices=[], generators=[], onoise=1e-12)), "no device vectors")


if __name__ == "__main__":
    unittest.main()
