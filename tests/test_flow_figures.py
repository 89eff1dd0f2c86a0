# ---------------------------------------------------------------------------
# test_flow_figures.py  Known answers of flow/flow_figures.py
# ---------------------------------------------------------------------------
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

TOOL = Path(__file__).resolve().parent.parent / "flow" / "flow_figures.py"

SLACK = """slow   setup 11.2500
slow   hold  0.3100
fast   setup 15.7500
fast   hold  0.1200
"""

DRC_TWO = """violation type: Short
	srcs: net12 net40
	bbox = ( 10.1, 4.2 ) - ( 10.4, 4.5 ) on Layer Metal2
violation type: Metal1.b
	srcs: net7
	bbox = ( 3.0, 8.4 ) - ( 3.2, 8.6 ) on Layer Metal1
"""

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 14.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {count}.
"""


class FlowFiguresTest(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        self.reports = self.folder / "reports"
        self.logs = self.folder / "logs"
        self.reports.mkdir()
        self.logs.mkdir()

    def write(self, slack=SLACK, drc="", count=0):
        if slack is not None:
            (self.reports / "6_corner_slack.rpt").write_text(slack)
        if drc is not None:
            (self.reports / "5_route_drc.rpt").write_text(drc)
        if count is not None:
            (self.logs / "5_2_route.log").write_text(ROUTE_LOG.format(count=count))

    def run_tool(self):
        run = subprocess.run([sys.executable, str(TOOL), str(self.reports), str(self.logs)],
                             capture_output=True, text=True)
        figures = {}
        for line in run.stdout.splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
        return run, figures

    # ---- known answers ----
    def test_worst_setup_and_hold(self):
        self.write()
        run, figures = self.run_tool()
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertEqual(figures["setup_slack_ns"], 11.25)
        self.assertEqual(figures["hold_slack_ns"], 0.12)
        self.assertEqual(figures["setup_slack_slow_ns"], 11.25)
        self.assertEqual(figures["hold_slack_fast_ns"], 0.12)
        self.assertEqual(figures["route_violations"], 0)

    def test_worst_in_the_other_order(self):
        self.write(slack="fast hold 0.31\nfast setup 11.25\nslow hold 0.12\nslow setup 15.75\n")
        run, figures = self.run_tool()
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertEqual(figures["setup_slack_ns"], 11.25)
        self.assertEqual(figures["hold_slack_ns"], 0.12)
        self.assertEqual(figures["setup_slack_fast_ns"], 11.25)

    def test_negative_slack_is_kept(self):
        self.write(slack=SLACK.replace("fast   hold  0.1200", "fast   hold  -0.0400"))
        run, figures = self.run_tool()
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertEqual(figures["hold_slack_ns"], -0.04)

    def test_violations_counted(self):
        self.write(drc=DRC_TWO, count=2)
        run, figures = self.run_tool()
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertEqual(figures["route_violations"], 2)

    # ---- broken input ----
    def assert_fails(self):
        run, figures = self.run_tool()
        self.assertNotEqual(run.returncode, 0)
        self.assertEqual(figures, {})
        self.assertIn("flow_figures:", run.stderr)

    def test_report_and_log_disagree(self):
        self.write(drc=DRC_TWO, count=0)
        self.assert_fails()

    def test_missing_slack_report(self):
        self.write(slack=None)
        self.assert_fails()

    def test_missing_drc_report(self):
        self.write(drc=None)
        self.assert_fails()

    def test_missing_route_log(self):
        self.write(count=None)
        self.assert_fails()

    def test_missing_corner(self):
        self.write(slack="slow setup 11.25\nslow hold 0.31\n")
        self.assert_fails()

    def test_garbled_value(self):
        self.write(slack=SLACK.replace("0.3100", "0.31O0"))
        self.assert_fails()

    def test_unread_line(self):
        self.write(slack=SLACK + "worst slack max 11.25\n")
        self.assert_fails()

    def test_unconstrained_path(self):
        self.write(slack=SLACK.replace("0.1200", "1e+30"))
        self.assert_fails()


if __name__ == "__main__":
    unittest.main()
