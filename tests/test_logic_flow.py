import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "flow", "logic_flow.py")
sys.path.insert(0, os.path.join(ROOT, "flow"))

import logic_flow  # noqa: E402
from logic_flow import ReportError  # noqa: E402

TIMING_SLOW = "report_timing_slow.log"
TIMING_FAST = "report_timing_fast.log"
ROUTE_LOG = os.path.join("logs", logic_flow.STAGE, "5_2_route.log")
DRC_REPORT = os.path.join("reports", logic_flow.STAGE, "5_route_drc.rpt")
LAYOUT = {
    TIMING_SLOW: "logic_flow_timing_slow.log",
    TIMING_FAST: "logic_flow_timing_fast.log",
    "report_search_typical.log": "logic_flow_search.log",
    "report_done_typical.log": "logic_flow_done.log",
    "report_stopped_typical.log": "logic_flow_stopped.log",
    ROUTE_LOG: "logic_flow_route.log",
    DRC_REPORT: "logic_flow_drc.rpt",
}


class Reports(unittest.TestCase):
    def setUp(self):
        self.work = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.work)
        for target, source in LAYOUT.items():
            os.makedirs(os.path.dirname(self.path(target)), exist_ok=True)
            shutil.copy(os.path.join(CASES, source), self.path(target))

    def path(self, name):
        return os.path.join(self.work, name)

    def edit(self, name, old, new):
        with open(self.path(name)) as handle:
            text = handle.read()
        self.assertIn(old, text)
        with open(self.path(name), "w") as handle:
            handle.write(text.replace(old, new, 1))

    def figures(self):
        return {name: float(value) for name, value in logic_flow.read_figures(self.work)}

    def test_known_answer(self):
        figures = self.figures()
        self.assertEqual(figures["route_violations"], 35)
        self.assertAlmostEqual(figures["setup_slack_ns"], 296.7415, places=3)
        self.assertAlmostEqual(figures["hold_slack_ns"], 0.2150, places=3)
        self.assertAlmostEqual(figures["logic_power_uw"], 2.6105, delta=0.001)
        self.assertAlmostEqual(figures["logic_leakage_nw"], 0.84754, delta=0.001)
        self.assertAlmostEqual(figures["logic_done_power_uw"], 0.37153, delta=0.001)
        self.assertEqual(figures["cell_count"], 186)
        self.assertAlmostEqual(figures["core_area_um2"], 3716.1)

    def test_corners_swapped(self):
        shutil.move(self.path(TIMING_SLOW), self.path("slow"))
        shutil.move(self.path(TIMING_FAST), self.path(TIMING_SLOW))
        shutil.move(self.path("slow"), self.path(TIMING_FAST))
        figures = self.figures()
        self.assertAlmostEqual(figures["setup_slack_ns"], 296.7415, places=3)
        self.assertAlmostEqual(figures["hold_slack_ns"], 0.2150, places=3)

    def test_worse_corner(self):
        self.assertEqual(logic_flow.worst({"slow": -1.5, "fast": 0.2}), -1.5)
        self.assertEqual(logic_flow.worst({"slow": 0.2, "fast": -1.5}), -1.5)
        with self.assertRaises(ReportError):
            logic_flow.worst({"slow": 0.2})

    def test_negative_slack(self):
        self.assertEqual(logic_flow.worst_slack("worst slack max -0.0420\n", "max", "case"), -0.042)
        self.edit(TIMING_FAST, "worst slack max 298.9123", "worst slack max -0.0420")
        self.assertAlmostEqual(self.figures()["setup_slack_ns"], -0.042)

    def test_missing_reports(self):
        for name in (TIMING_FAST, DRC_REPORT, ROUTE_LOG):
            with self.subTest(name=name):
                shutil.copy(self.path(name), self.path("kept"))
                os.remove(self.path(name))
                with self.assertRaises(ReportError):
                    self.figures()
                shutil.move(self.path("kept"), self.path(name))

    def test_garbled_reports(self):
        edits = [
            (TIMING_SLOW, "worst slack max 296.7415", "worst slack max 29x.7415"),
            (TIMING_SLOW, "worst slack min 0.6508", "worst slack min nan"),
            (TIMING_FAST, "worst slack min 0.2150\n", "worst slack min 0.2150\nworst slack min 0.3000\n"),
            (TIMING_FAST, "Found 0 partially", "Warning: There are 12 unconstrained endpoints.\nFound 0 partially"),
            ("report_search_typical.log", "Total ", "Sum "),
            ("report_done_typical.log", "Power (Watts)", "Power (mW)"),
            ("report_stopped_typical.log", "0.0000e+00 0.0000e+00 8.4754e-10", "1.0000e-09 0.0000e+00 8.4754e-10"),
            (ROUTE_LOG, "Complete detail routing", "Stopped"),
            (DRC_REPORT, "violation type: Metal Spacing\n", ""),
        ]
        for name, old, new in edits:
            with self.subTest(name=name, old=old):
                shutil.copy(self.path(name), self.path("kept"))
                self.edit(name, old, new)
                with self.assertRaises(ReportError):
                    self.figures()
                shutil.move(self.path("kept"), self.path(name))

    def test_no_folder(self):
        environment = dict(os.environ)
        environment.pop("SIGNOFF_DIR", None)
        result = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
