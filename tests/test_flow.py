"""Report parsing of the OpenROAD flow bench"""

import importlib.util
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

# Load the bench under a name of its own, since flow/ is no package
spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "flow" / "bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def case(name):
    return (CASES / name).read_text()


class SlackReport(unittest.TestCase):

    def test_known_values(self):
        corners = bench.parse_slack(case("slack_slow_worse.rpt"))
        self.assertEqual(corners, {"slow": (0.125, 0.045), "fast": (1.8, 0.012)})

    def test_worst_at_slow_setup_and_fast_hold(self):
        setup, setup_corner, hold, hold_corner = bench.worst_slack(
            bench.parse_slack(case("slack_slow_worse.rpt")))
        self.assertEqual((setup, setup_corner), (0.125, "slow"))
        self.assertEqual((hold, hold_corner), (0.012, "fast"))

    def test_worst_with_corners_swapped(self):
        setup, setup_corner, hold, hold_corner = bench.worst_slack(
            bench.parse_slack(case("slack_fast_worse.rpt")))
        self.assertEqual((setup, setup_corner), (0.125, "fast"))
        self.assertEqual((hold, hold_corner), (0.012, "slow"))

    def test_negative_slack_keeps_its_sign(self):
        setup, setup_corner, hold, hold_corner = bench.worst_slack(
            bench.parse_slack(case("slack_negative.rpt")))
        self.assertEqual((setup, setup_corner), (-0.25, "slow"))
        self.assertEqual((hold, hold_corner), (-0.004, "fast"))

    def test_missing_corner_fails(self):
        with self.assertRaises(bench.FlowError):
            bench.parse_slack(case("slack_one_corner.rpt"))

    def test_garbled_line_fails(self):
        with self.assertRaises(bench.FlowError):
            bench.parse_slack(case("slack_garbled.rpt"))

    def test_unconstrained_corner_fails(self):
        with self.assertRaises(bench.FlowError):
            bench.parse_slack(case("slack_unconstrained.rpt"))

    def test_not_a_number_fails(self):
        with self.assertRaises(bench.FlowError):
            bench.parse_slack(case("slack_not_number.rpt"))

    def test_empty_report_fails(self):
        with self.assertRaises(bench.FlowError):
            bench.parse_slack("")

    def test_repeated_corner_fails(self):
        text = case("slack_slow_worse.rpt")
        with self.assertRaises(bench.FlowError):
            bench.parse_slack(text + text)


class RouteMetrics(unittest.TestCase):

    def test_clean_route(self):
        self.assertEqual(bench.parse_violations(case("route_clean.json")), 0)

    def test_violation_count(self):
        self.assertEqual(bench.parse_violations(case("route_violations.json")), 17)

    def test_missing_count_fails(self):
        with self.assertRaises(bench.FlowError):
            bench.parse_violations(case("route_no_count.json"))

    def test_truncated_file_fails(self):
        with self.assertRaises(bench.FlowError):
            bench.parse_violations(case("route_truncated.json"))

    def test_negative_count_fails(self):
        with self.assertRaises(bench.FlowError):
            bench.parse_violations('{"detailedroute__route__drc_errors": -1}')


class Script(unittest.TestCase):
    """The bench script on report folders without running the flow"""

    def run_bench(self, slack, route):
        with tempfile.TemporaryDirectory() as folder:
            work = Path(folder)
            for name, place in ((slack, "reports"), (route, "logs")):
                if name is None:
                    continue
                target = work / place / bench.DESIGN
                target.mkdir(parents=True, exist_ok=True)
                shutil.copy(CASES / name,
                            target / ("cicla_slack.rpt" if place == "reports" else "5_2_route.json"))
            return subprocess.run([sys.executable, str(ROOT / "flow" / "bench.py"), "--reuse",
                                   "--work", str(work)],
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    def test_figures_printed(self):
        done = self.run_bench("slack_negative.rpt", "route_violations.json")
        self.assertEqual(done.returncode, 0, done.stdout)
        self.assertIn("setup_slack_ns = -0.25\n", done.stdout)
        self.assertIn("hold_slack_ns = -0.004\n", done.stdout)
        self.assertIn("route_violations = 17\n", done.stdout)
        self.assertIn("cpu_minutes = ", done.stdout)

    def test_missing_route_report_fails(self):
        done = self.run_bench("slack_slow_worse.rpt", None)
        self.assertNotEqual(done.returncode, 0, done.stdout)
        self.assertNotIn("route_violations =", done.stdout)

    def test_missing_slack_report_fails(self):
        done = self.run_bench(None, "route_clean.json")
        self.assertNotEqual(done.returncode, 0, done.stdout)
        self.assertNotIn("setup_slack_ns =", done.stdout)


if __name__ == "__main__":
    unittest.main()
