"""Tests of benches/logic.py."""
# usage: python3 -m unittest tests.test_logic
import importlib.util
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic)

PASSED = """logic_tb: sar_ctrl WAIT 24, model step 1.600 mV, HS shift -0.800 mV, noise off
logic_tb: group codes
logic_tb: codes passed: 148 codes and their trial sequences
logic_tb: 36233 half-cycle samples of every output
failures = 0
logic_tb: end
/work/main/model/logic_tb.sv:677: $finish called at 1132146500 (1ps)
"""

FAILED = """logic_tb: group votes
FAIL votes: 2000.000 ns: search on 16, votes 111 at T, 011 at T+1: trim 16, 17 expected
FAIL cycle_trim: 2015.000 ns: expected 17, got 16 (frame)
logic_tb: votes: 195 failed checks (23 vote patterns)
logic_tb: votes failed 5 times
failures = 195
logic_tb: end
"""

RESET = """reset_tb: 7 samples in reset, 188 after its release, codes 1
FAIL after reset: unknown: dout[1] dout[0]
x_outputs = 2
reset_tb: end
"""


def read(text, name="failures", top="logic_tb"):
    return logic.read_figure(text, name, top)


class KnownAnswers(unittest.TestCase):
    def test_pass(self):
        self.assertEqual(read(PASSED), 0)

    def test_failures_counted(self):
        # 195, not the 2 FAIL lines printed nor the 5 of one name
        self.assertEqual(read(FAILED), 195)

    def test_reset_figure(self):
        self.assertEqual(read(RESET, "x_outputs", "reset_tb"), 2)

    def test_other_figures_left_alone(self):
        # another figure, whose name may begin with this one's, is not this one
        self.assertEqual(read(PASSED.replace("failures = 0", "failures_seen = 4\nfailures = 0")), 0)
        self.assertEqual(read(PASSED.replace("failures = 0", "x_outputs = 3\nfailures = 0")), 0)


class MustFail(unittest.TestCase):
    def test_missing_figure(self):
        with self.assertRaises(logic.BenchError):
            read(PASSED.replace("failures = 0\n", ""))

    def test_garbled(self):
        for bad in ("failures = abc", "failures = 1.5", "failures = -2", "failures: 0", "failures = 0 0",
                    "failures =", "failures = 1e3"):
            with self.subTest(bad=bad), self.assertRaises(logic.BenchError):
                read(PASSED.replace("failures = 0", bad))

    def test_twice(self):
        with self.assertRaises(logic.BenchError):
            read(PASSED.replace("failures = 0", "failures = 0\nfailures = 0"))

    def test_no_end_marker(self):
        # a crash, $fatal or a time-out: the bench stops before its end marker
        with self.assertRaises(logic.BenchError):
            read(PASSED.replace("logic_tb: end\n", ""))
        with self.assertRaises(logic.BenchError):
            read(PASSED.replace("logic_tb: end", "reset_tb: end"))

    def test_figure_after_marker(self):
        text = PASSED.replace("failures = 0\nlogic_tb: end", "logic_tb: end\nfailures = 0")
        with self.assertRaises(logic.BenchError):
            read(text)

    def test_zero_with_fail_lines(self):
        with self.assertRaises(logic.BenchError):
            read(FAILED.replace("failures = 195", "failures = 0"))

    def test_count_with_no_fail_line(self):
        with self.assertRaises(logic.BenchError):
            read(PASSED.replace("failures = 0", "failures = 3"))

    def test_tool_exit_code(self):
        with tempfile.TemporaryDirectory() as d, self.assertRaises(logic.BenchError):
            logic.run_tool([sys.executable, "-c", "print('failures = 0'); raise SystemExit(1)"], d, 10, "t")

    def test_tool_time_out(self):
        with tempfile.TemporaryDirectory() as d, self.assertRaises(logic.BenchError):
            logic.run_tool([sys.executable, "-c", "import time; time.sleep(5)"], d, 0.5, "t")

    def test_tool_missing(self):
        with tempfile.TemporaryDirectory() as d, self.assertRaises(logic.BenchError):
            logic.run_tool(["no-such-tool-here"], d, 10, "t")


if __name__ == "__main__":
    unittest.main()
