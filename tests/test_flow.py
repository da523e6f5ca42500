"""Tests of flow/flow.py's readers, on the hand-written logs and reports in tests/cases/flow_*."""
import importlib.util
import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "flow", "flow.py")

spec = importlib.util.spec_from_file_location("flow", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return flow.read_file(os.path.join(CASES, name))


def timing(name, corner):
    return flow.read_timing(case(name), corner)


class Timing(unittest.TestCase):
    def test_known_answer(self):
        # to 0.1 ps: a swapped sign or a factor of 2 is far outside
        s = timing("flow_sta_slow.txt", "slow")
        self.assertAlmostEqual(s["setup"], 15.6691, delta=1e-4)
        self.assertAlmostEqual(s["hold"], 0.5743, delta=1e-4)
        self.assertEqual(s["antenna"], 0)
        s = timing("flow_sta_fast_setup.txt", "fast")
        self.assertAlmostEqual(s["setup"], -1.125, delta=1e-4)
        self.assertAlmostEqual(s["hold"], 0.31, delta=1e-4)
        self.assertEqual(s["antenna"], 2)

    def test_garbled(self):
        with self.assertRaises(flow.FlowError):
            timing("flow_sta_garbled.txt", "slow")

    def test_no_hold(self):
        with self.assertRaises(flow.FlowError):
            timing("flow_sta_no_hold.txt", "slow")

    def test_two_runs_in_one_log(self):
        with self.assertRaises(flow.FlowError):
            timing("flow_sta_twice.txt", "fast")

    def test_wrong_corner(self):
        with self.assertRaises(flow.FlowError):
            timing("flow_sta_fast.txt", "slow")

    def test_missing(self):
        with self.assertRaises(flow.FlowError):
            case("flow_sta_nokit.txt")


class Route(unittest.TestCase):
    def test_three(self):
        self.assertEqual(flow.read_route(case("flow_drc_three.txt"), case("flow_route_three.txt")), 3)

    def test_clean(self):
        self.assertEqual(flow.read_route(case("flow_drc_none.txt"), case("flow_route_clean.txt")), 0)

    def test_garbled_report(self):
        with self.assertRaises(flow.FlowError):
            flow.read_route(case("flow_drc_garbled.txt"), case("flow_route_three.txt"))

    def test_report_and_log_differ(self):
        with self.assertRaises(flow.FlowError):
            flow.read_route(case("flow_drc_three.txt"), case("flow_route_clean.txt"))
        with self.assertRaises(flow.FlowError):
            flow.read_route(case("flow_drc_none.txt"), case("flow_route_three.txt"))

    def test_log_cut(self):
        with self.assertRaises(flow.FlowError):
            flow.read_route(case("flow_drc_none.txt"), case("flow_route_cut.txt"))


class Worst(unittest.TestCase):
    def test_slow_setup_fast_hold(self):
        # the flow's own run: setup worst at slow, hold worst at fast
        f = flow.figures({"slow": timing("flow_sta_slow.txt", "slow"),
                          "fast": timing("flow_sta_fast.txt", "fast")}, 0)
        self.assertEqual(f["violations"], 0)
        self.assertAlmostEqual(f["setup_slack_ns"], 15.6691, delta=1e-4)
        self.assertAlmostEqual(f["hold_slack_ns"], 0.1034, delta=1e-4)

    def test_fast_setup_slow_hold(self):
        f = flow.figures({"slow": timing("flow_sta_slow_hold.txt", "slow"),
                          "fast": timing("flow_sta_fast_setup.txt", "fast")}, 3)
        self.assertEqual(f["violations"], 5)
        self.assertAlmostEqual(f["setup_slack_ns"], -1.125, delta=1e-4)
        self.assertAlmostEqual(f["hold_slack_ns"], -0.042, delta=1e-4)

    def test_corner_missing(self):
        with self.assertRaises(flow.FlowError):
            flow.figures({"slow": timing("flow_sta_slow.txt", "slow")}, 0)


class Script(unittest.TestCase):
    def test_no_flow_fails(self):
        env = dict(os.environ, FLOW_HOME=os.path.join(CASES, "nokit"))
        res = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=env, capture_output=True, text=True,
                             timeout=60)
        self.assertNotEqual(res.returncode, 0)
        self.assertNotIn(" = ", res.stdout)
        self.assertIn("nokit", res.stderr)


if __name__ == "__main__":
    unittest.main()
