# ---------------------------------------------------------------------------
# test_rules.py  Known-answer and fault tests of tools/rules.py
# ---------------------------------------------------------------------------
import random
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as kdb

RULES = Path(__file__).resolve().parent.parent / "tools" / "rules.py"

# Kit layers are typed out again here, apart from the tool's table, so that a
# swapped layer in the tool shows.
ACTIV     = (1, 0)
CONT      = (6, 0)
NSD_BLOCK = (7, 21)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)

RULE_NAMES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f",
              "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]
MARKER = re.compile(r"rules\.py: (\S+) at \(([-\d.]+), ([-\d.]+); ([-\d.]+), ([-\d.]+)\) um")


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

def tie(x, y, contact=True, implant=True):
    """A 1 um square of Activ at (x, y), under pSD, with one contact."""
    shapes = [(ACTIV, (x, y, x + 1, y + 1))]
    if implant:
        shapes.append((PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2)))
    if contact:
        shapes.append((CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58)))
    return shapes


def pair(layer, width, gap, run, second_width=None, offset=0.0):
    """Two horizontal lines, the second above the first, overlapping by run."""
    second_width = width if second_width is None else second_width
    return [(layer, (0, 0, run, width)),
            (layer, (offset, width + gap, offset + run, width + gap + second_width))]


class Case(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def path(self, name):
        return str(Path(self.folder.name) / name)

    def draw(self, shapes, name="core.gds", top="core", dbu=0.001):
        layout = kdb.Layout()
        layout.dbu = dbu
        cell = layout.create_cell(top)
        for layer, box in shapes:
            cell.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))
        layout.write(self.path(name))
        return self.path(name)

    def run_tool(self, *args):
        return subprocess.run([sys.executable, str(RULES), *args], capture_output=True, text=True)

    def counts(self, *args):
        """Every rule's count, after checking that the output has exactly the expected lines."""
        done = self.run_tool(*args)
        lines = done.stdout.splitlines()
        self.assertEqual([line.split(" = ")[0] for line in lines], RULE_NAMES, done.stdout + done.stderr)
        counts = {}
        for line in lines:
            match = re.fullmatch(r"(\S+) = (\d+)", line)
            self.assertIsNotNone(match, line)
            counts[match.group(1)] = int(match.group(2))
        self.assertEqual(done.returncode, 1 if any(counts.values()) else 0, done.stderr)
        return counts, done

    def only(self, path, expected, *args):
        """Counts equal expected for the rules named, zero for all others."""
        counts, done = self.counts(path, *args)
        wanted = {name: expected.get(name, 0) for name in RULE_NAMES}
        self.assertEqual(counts, wanted, done.stderr)
        return done

    def markers(self, done, rule):
        return [tuple(float(value) for value in match.groups()[1:])
                for match in MARKER.finditer(done.stderr) if match.group(1) == rule]


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------

class TieReachTest(Case):
    # the only tie spans x = 0 to 1, so a strip ending at x = 1 + d has its far end d away

    def test_strip_within_reach_passes(self):
        for far in (15.0, 19.5):
            with self.subTest(far=far):
                self.only(self.draw(tie(0, 0) + [(ACTIV, (far - 1, 0, far + 1, 1))]), {})

    def test_strip_beyond_reach_fails(self):
        for near in (25.0, 20.5):
            with self.subTest(near=near):
                self.only(self.draw(tie(0, 0) + [(ACTIV, (near + 1, 0, near + 3, 1))]), {"LU.b": 1})

    def test_every_part_of_a_strip_counts(self):
        done = self.only(self.draw(tie(0, 0) + [(ACTIV, (6, 0, 31, 1))]), {"LU.b": 1})
        (left, bottom, right, top), = self.markers(done, "LU.b")
        self.assertAlmostEqual(left, 21.0, delta=0.01)
        self.assertAlmostEqual(right, 31.0, delta=0.01)
        self.assertEqual((bottom, top), (0.0, 1.0))

    def test_reach_is_round(self):
        # corner to corner: 14 um off on each axis is 19.8 um away, 15 um is 21.2 um away
        self.only(self.draw(tie(0, 0) + [(ACTIV, (14, 14, 15, 15))]), {})
        self.only(self.draw(tie(0, 0) + [(ACTIV, (15, 15, 16, 16))]), {"LU.b": 1})

    def test_each_far_area_is_counted(self):
        shapes = tie(0, 0) + [(ACTIV, (30, 0, 31, 1)), (ACTIV, (0, 30, 1, 31)), (ACTIV, (10, 0, 11, 1))]
        self.only(self.draw(shapes), {"LU.b": 2})

    def test_n_plus_in_nwell_is_exempt(self):
        shapes = tie(0, 0) + [(ACTIV, (26, 0, 28, 1)), (NWELL, (25, -1, 29, 2))]
        self.only(self.draw(shapes), {})

    def test_p_plus_and_blocked_activ_are_not_n_plus(self):
        for implant in (PSD, NSD_BLOCK):
            with self.subTest(implant=implant):
                shapes = tie(0, 0) + [(ACTIV, (26, 0, 28, 1)), (implant, (25.8, -0.2, 28.2, 1.2))]
                self.only(self.draw(shapes), {})

    def test_no_tie_without_a_contact(self):
        self.only(self.draw(tie(0, 0, contact=False) + [(ACTIV, (5, 0, 6, 1))]), {"LU.b": 1})

    def test_no_tie_inside_nwell(self):
        shapes = tie(0, 0) + [(NWELL, (-1, -1, 2, 2)), (ACTIV, (5, 0, 6, 1))]
        self.only(self.draw(shapes), {"LU.b": 1})

    def test_no_tie_without_psd(self):
        # the would-be tie is N+ itself, so two areas are out of reach
        self.only(self.draw(tie(0, 0, implant=False) + [(ACTIV, (5, 0, 6, 1))]), {"LU.b": 2})

    def test_a_second_tie_brings_the_strip_into_reach(self):
        shapes = tie(0, 0) + tie(40, 0) + [(ACTIV, (6, 0, 38, 1))]
        self.only(self.draw(shapes), {})


# ---------------------------------------------------------------------------
# Wide-line spacing
# ---------------------------------------------------------------------------

class SpacingTest(Case):
    def test_metal1_pair(self):
        self.only(self.draw(pair(METAL1, 0.5, 0.21, 2.0)), {"M1.e": 1})
        self.only(self.draw(pair(METAL1, 0.5, 0.23, 2.0)), {})

    def test_metal1_marker_is_the_gap(self):
        done = self.only(self.draw(pair(METAL1, 0.5, 0.21, 2.0)), {"M1.e": 1})
        self.assertEqual(self.markers(done, "M1.e"), [(0.0, 0.5, 2.0, 0.71)])

    def test_metal2_to_5_space_is_0_24(self):
        for layer, rule in ((METAL2, "M2.e"), (METAL3, "M3.e"), (METAL4, "M4.e"), (METAL5, "M5.e")):
            with self.subTest(rule=rule):
                self.only(self.draw(pair(layer, 0.5, 0.23, 2.0)), {rule: 1})
                self.only(self.draw(pair(layer, 0.5, 0.25, 2.0)), {})

    def test_width_threshold(self):
        self.only(self.draw(pair(METAL1, 0.29, 0.21, 5.0)), {})
        self.only(self.draw(pair(METAL1, 0.31, 0.21, 5.0)), {"M1.e": 1})
        self.only(self.draw(pair(METAL2, 0.38, 0.22, 5.0)), {})
        self.only(self.draw(pair(METAL2, 0.40, 0.22, 5.0)), {"M2.e": 1})

    def test_one_wide_line_is_enough_either_side(self):
        for first, second in ((0.2, 0.5), (0.5, 0.2)):
            with self.subTest(first=first, second=second):
                self.only(self.draw(pair(METAL1, first, 0.21, 5.0, second_width=second)), {"M1.e": 1})

    def test_parallel_run_threshold(self):
        # the upper line is shifted, so the lines overlap by 0.9 or 1.1 um
        self.only(self.draw(pair(METAL1, 0.5, 0.21, 5.0, offset=4.1)), {})
        self.only(self.draw(pair(METAL1, 0.5, 0.21, 5.0, offset=3.9)), {"M1.e": 1})
        self.only(self.draw(pair(METAL1, 0.5, 0.21, 0.6)), {})
        self.only(self.draw(pair(METAL2, 0.5, 0.23, 5.0, offset=4.1)), {})
        self.only(self.draw(pair(METAL2, 0.5, 0.23, 5.0, offset=3.9)), {"M2.e": 1})

    def test_limits_themselves_pass(self):
        self.only(self.draw(pair(METAL1, 0.5, 0.22, 5.0)), {})
        self.only(self.draw(pair(METAL2, 0.5, 0.24, 5.0)), {})
        self.only(self.draw(pair(METAL1, 0.30, 0.21, 5.0)), {})
        self.only(self.draw(pair(METAL2, 0.39, 0.21, 5.0)), {})
        self.only(self.draw(pair(METAL1, 0.5, 0.21, 5.0, offset=4.0)), {})
        self.only(self.draw(pair(TOPMETAL2, 6.0, 5.0, 60.0)), {})
        self.only(self.draw(pair(TOPMETAL2, 5.0, 4.0, 60.0)), {})
        self.only(self.draw(pair(TOPMETAL2, 6.0, 4.0, 60.0, offset=10.0)), {})

    def test_notch_counts(self):
        shapes = pair(METAL1, 0.5, 0.21, 10.0) + [(METAL1, (10, 0, 11, 1.21))]
        self.only(self.draw(shapes), {"M1.e": 1})

    def test_one_polygon_alone_passes(self):
        tee = [(METAL1, (0, 0, 10, 1)), (METAL1, (4.9, 1, 5.1, 5))]
        step = [(METAL1, (0, 0, 10, 1)), (METAL1, (10, 0, 20, 0.25))]
        comb = [(METAL1, (0, 0, 10, 1))] + [(METAL1, (0.4 * i, 1, 0.4 * i + 0.2, 5)) for i in range(25)]
        for name, shapes in (("tee", tee), ("step", step), ("comb", comb)):
            with self.subTest(name):
                self.only(self.draw(shapes), {})

    def test_very_wide_lines(self):
        self.only(self.draw(pair(METAL1, 11.0, 0.5, 12.0)), {"M1.f": 1})
        self.only(self.draw(pair(METAL1, 11.0, 0.61, 12.0)), {})
        self.only(self.draw(pair(METAL1, 9.0, 0.5, 12.0)), {})
        self.only(self.draw(pair(METAL1, 11.0, 0.5, 9.0)), {})
        for layer, rule in ((METAL2, "M2.f"), (METAL3, "M3.f"), (METAL4, "M4.f"), (METAL5, "M5.f")):
            with self.subTest(rule=rule):
                self.only(self.draw(pair(layer, 11.0, 0.5, 12.0)), {rule: 1})
                self.only(self.draw(pair(layer, 11.0, 0.61, 12.0)), {})

    def test_topmetal2(self):
        self.only(self.draw(pair(TOPMETAL2, 6.0, 4.0, 60.0)), {"TM2.bR": 1})
        self.only(self.draw(pair(TOPMETAL2, 6.0, 5.1, 60.0)), {})
        self.only(self.draw(pair(TOPMETAL2, 6.0, 4.0, 40.0)), {})
        self.only(self.draw(pair(TOPMETAL2, 4.5, 4.0, 60.0)), {})
        self.only(self.draw(pair(TOPMETAL1, 6.0, 4.0, 60.0)), {})

    def test_other_database_unit(self):
        self.only(self.draw(pair(METAL1, 0.5, 0.21, 2.0), dbu=0.0005), {"M1.e": 1})
        self.only(self.draw(pair(METAL1, 0.5, 0.23, 2.0), dbu=0.0005), {})

    def test_lines_in_placed_cells(self):
        layout = kdb.Layout()
        top = layout.create_cell("core")
        line = layout.create_cell("line")
        line.shapes(layout.layer(*METAL1)).insert(kdb.DBox(0, 0, 0.5, 3))
        top.insert(kdb.DCellInstArray(line.cell_index(), kdb.DTrans()))
        top.insert(kdb.DCellInstArray(line.cell_index(), kdb.DTrans(kdb.DTrans.M90, 1.21, 0)))
        layout.write(self.path("placed.gds"))
        self.only(self.path("placed.gds"), {"M1.e": 1})


# ---------------------------------------------------------------------------
# A dense field
# ---------------------------------------------------------------------------

class FieldTest(Case):
    def field(self, hole=range(0)):
        """A 200 um field of lines at 0.3 um spaces on Metal1 to Metal5, with an N+ strip
        and a tie in every 10 um square. Three Metal2 lines are widened to 0.2 um spaces."""
        generator = random.Random(7)
        shapes = []
        for layer in (METAL1, METAL3, METAL4, METAL5):
            y = 0.0
            while y < 199:
                width = generator.choice([0.2, 0.25, 0.4, 0.5, 1.0])
                shapes.append((layer, (0, y, 200, y + width)))
                y += width + 0.3
        for row in range(250):
            shapes.append((METAL2, (0, 0.8 * row, 200, 0.8 * row + 0.5)))
        for row in (60, 150, 220):
            shapes.append((METAL2, (20 + row / 10, 0.8 * row, 60 + row / 10, 0.8 * row + 0.6)))
        for column in range(20):
            for row in range(20):
                x, y = 10 * column, 10 * row
                shapes.append((ACTIV, (x + 3, y + 3, x + 7, y + 4)))
                if column not in hole or row not in hole:
                    shapes += tie(x + 3, y + 6)
        return shapes

    def test_planted_gaps_in_200_um(self):
        done = self.only(self.draw(self.field()), {"M2.e": 3})
        lefts = sorted(marker[0] for marker in self.markers(done, "M2.e"))
        self.assertEqual(lefts, [26.0, 35.0, 42.0])

    def test_tie_hole_in_200_um(self):
        # Without the ties of the middle 3 by 3 squares every strip is still in
        # reach. Without those of the middle 5 by 5, six strips lie beyond it,
        # from 20.2 to 27.1 um away, as point sampling of the strips gives.
        self.only(self.draw(self.field(hole=range(9, 12))), {"M2.e": 3})
        self.only(self.draw(self.field(hole=range(8, 13))), {"M2.e": 3, "LU.b": 6})


# ---------------------------------------------------------------------------
# Input that can't be measured
# ---------------------------------------------------------------------------

class InputTest(Case):
    def refused(self, *args, says=""):
        done = self.run_tool(*args)
        self.assertEqual(done.returncode, 2, done.stdout + done.stderr)
        self.assertEqual(done.stdout, "")
        self.assertIn(says, done.stderr)

    def test_missing_file(self):
        self.refused(self.path("absent.gds"), says="no such file")

    def test_empty_file(self):
        Path(self.path("empty.gds")).write_bytes(b"")
        self.refused(self.path("empty.gds"), says="empty file")

    def test_garbled_file(self):
        Path(self.path("garbled.gds")).write_bytes(random.Random(3).randbytes(4096))
        self.refused(self.path("garbled.gds"), says="can't be read")

    def test_truncated_file(self):
        whole = Path(self.draw(pair(METAL1, 0.5, 0.21, 2.0))).read_bytes()
        Path(self.path("cut.gds")).write_bytes(whole[:len(whole) // 2])
        self.refused(self.path("cut.gds"), says="can't be read")

    def test_top_cell_not_found(self):
        path = self.draw(pair(METAL1, 0.5, 0.23, 2.0), top="other")
        self.refused(path, "--top", "core", says="no cell core")

    def test_two_top_cells_need_a_name(self):
        layout = kdb.Layout()
        for name in ("core", "spare"):
            layout.create_cell(name).shapes(layout.layer(*METAL1)).insert(kdb.DBox(0, 0, 1, 1))
        layout.write(self.path("two.gds"))
        self.refused(self.path("two.gds"), says="2 top cells")
        self.only(self.path("two.gds"), {}, "--top", "core")

    def test_empty_top_cell(self):
        layout = kdb.Layout()
        layout.create_cell("core")
        layout.write(self.path("blank.gds"))
        self.refused(self.path("blank.gds"), says="holds no shapes")

    def test_no_klayout_module(self):
        hide = ("import runpy, sys; sys.modules['klayout'] = None; sys.modules['klayout.db'] = None; "
                f"sys.argv = ['rules.py', {self.path('x.gds')!r}]; "
                f"runpy.run_path({str(RULES)!r}, run_name='__main__')")
        self.draw(pair(METAL1, 0.5, 0.23, 2.0), name="x.gds")
        done = subprocess.run([sys.executable, "-c", hide], capture_output=True, text=True)
        self.assertEqual(done.returncode, 2, done.stderr)
        self.assertEqual(done.stdout, "")
        self.assertIn("no klayout", done.stderr)

    def test_no_argument(self):
        self.refused()


if __name__ == "__main__":
    unittest.main()
