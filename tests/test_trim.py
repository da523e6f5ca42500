"""Tests of benches/trim.py."""
# usage: python3 -m unittest tests.test_trim (inputs from tests/cases/trim_make.py)
import importlib.util
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
_spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
trim = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trim)

WAVE = ["v(clkc)", "v(q)", "v(dif)"]
CTRL = ["v(hs)"] + [f"v(trim{k})" for k in range(4, -1, -1)]
VDD = 1.8


def threshold_of(case):
    return trim.bisection(trim.read_wave(CASES / case, WAVE), VDD)


class Bisection(unittest.TestCase):
    def test_positive(self):
        # +2.80 mV: a factor of 2, a swapped sign or a decision paired with the wrong input all miss
        self.assertAlmostEqual(threshold_of("trim_bisect_pos.dat") * 1e3, 2.80, delta=0.015)

    def test_negative(self):
        self.assertAlmostEqual(threshold_of("trim_bisect_neg.dat") * 1e3, -11.30, delta=0.015)

    def test_near_zero(self):
        # every decision after the first (at 0 V) is 1: the bracket ends on 0 V
        self.assertAlmostEqual(threshold_of("trim_bisect_near0.dat") * 1e3, 0.027, delta=0.03)

    def test_history_within_tolerance(self):
        # threshold 0.60 mV, moved 0.015 mV by the previous decision
        self.assertAlmostEqual(threshold_of("trim_bisect_history.dat") * 1e3, 0.60, delta=0.03)

    def test_bracket_in_any_order(self):
        vin = [0.0, 15e-3, 7.5e-3, 0.9e-3, 0.93e-3]
        dec = [0, 1, 1, 0, 1]
        self.assertAlmostEqual(trim.bisect_threshold(vin, dec) * 1e3, 0.915, delta=1e-9)
        self.assertAlmostEqual(trim.bisect_threshold(vin[::-1], dec[::-1]) * 1e3, 0.915, delta=1e-9)

    def test_small_overlap_accepted(self):
        # 1 at 0.90 mV and 0 at 0.92 mV: 0.02 mV of overlap, the midpoint 0.91 mV
        thr = trim.bisect_threshold([0.0, 0.90e-3, 0.92e-3, 2e-3], [0, 1, 0, 1])
        self.assertAlmostEqual(thr * 1e3, 0.91, delta=1e-9)

    def test_starts_after_the_search(self):
        # five decisions before 100 ns + 5 clocks belong to the search, and are left out
        w = trim.read_wave(CASES / "trim_bisect_late.dat", WAVE)
        thr = trim.bisection(w, VDD, t_from=100e-9 + 5 * 62.5e-9 - 10e-9)
        self.assertAlmostEqual(thr * 1e3, 2.80, delta=0.015)
        with self.assertRaises(trim.BenchError):
            trim.bisection(w, VDD)


class BisectionMustFail(unittest.TestCase):
    def test_missing_file(self):
        with self.assertRaises(trim.BenchError):
            trim.read_wave(CASES / "trim_no_such_file.dat", WAVE)

    def test_garbled_file(self):
        with self.assertRaises(trim.BenchError):
            trim.read_wave(CASES / "trim_bisect_garbled.dat", WAVE)

    def test_wrong_columns(self):
        with self.assertRaises(trim.BenchError):
            trim.read_wave(CASES / "trim_bisect_pos.dat", WAVE + ["v(hs)"])

    def test_one_wrong_decision(self):
        # a 1 at 1.875 mV under a 2.80 mV threshold: the search closes near 1.875 mV, the check
        # above it decides 0
        with self.assertRaises(trim.BenchError):
            threshold_of("trim_bisect_wrong.dat")

    def test_above_span(self):
        with self.assertRaises(trim.BenchError):
            threshold_of("trim_bisect_above.dat")

    def test_below_span(self):
        with self.assertRaises(trim.BenchError):
            threshold_of("trim_bisect_below.dat")

    def test_too_few_decisions(self):
        with self.assertRaises(trim.BenchError):
            threshold_of("trim_bisect_short.dat")

    def test_no_checks(self):
        with self.assertRaises(trim.BenchError):
            threshold_of("trim_bisect_nocheck.dat")

    def test_gap_too_wide(self):
        with self.assertRaises(trim.BenchError):
            trim.bisect_threshold([0.0, 0.9e-3, 1.0e-3], [0, 0, 1])

    def test_overlap_too_wide(self):
        with self.assertRaises(trim.BenchError):
            trim.bisect_threshold([0.0, 0.9e-3, 1.0e-3, 2e-3], [0, 1, 0, 1])

    def test_all_one(self):
        with self.assertRaises(trim.BenchError):
            trim.bisect_threshold([0.1e-3, 0.2e-3], [1, 1])


class Stopped(unittest.TestCase):
    def test_stop_lines(self):
        for line in ("doAnalyses: pause requested", "doAnalyses: Too many iterations without convergence"):
            text = f"Reference value :  6.49323e-0615: condition met: stop  when v(ndec) > 9.5\n{line}\n\ntran"
            self.assertNotIn("doAnalyses", trim.stopped(text, "x"))

    def test_other_failures_stay(self):
        # an iteration failure anywhere else, or a second one, still voids the run
        text = "doAnalyses: Too many iterations without convergence\n1e-6: condition met: stop when v(x) > 1\n"
        self.assertIn("doAnalyses", trim.stopped(text, "x"))
        text = "2e-6: condition met: stop when v(x) > 1\ndoAnalyses: Timestep too small\n"
        self.assertIn("doAnalyses", trim.stopped(text, "x"))

    def test_no_stop(self):
        with self.assertRaises(trim.BenchError):
            trim.stopped("tran simulation done\n", "x")


class SearchCode(unittest.TestCase):
    def test_code(self):
        # 13 = 01101: bits read in the wrong order give 22
        code, t_end = trim.search_code(trim.read_wave(CASES / "trim_ctrl_13.dat", CTRL), VDD)
        self.assertEqual(code, 13)
        self.assertAlmostEqual(t_end * 1e6, 3.21, delta=0.01)

    def test_hs_never_falls(self):
        with self.assertRaises(trim.BenchError):
            trim.search_code(trim.read_wave(CASES / "trim_ctrl_nofall.dat", CTRL), VDD)

    def test_code_moves(self):
        with self.assertRaises(trim.BenchError):
            trim.search_code(trim.read_wave(CASES / "trim_ctrl_moves.dat", CTRL), VDD)

    def test_garbled(self):
        with self.assertRaises(trim.BenchError):
            trim.read_wave(CASES / "trim_ctrl_garbled.dat", CTRL)

    def test_input_held(self):
        t = [0.0, 1e-6, 2e-6, 3e-6, 4e-6]
        trim.held_at_zero(t, [0.0, 0.0, 2e-7, 0.0, 15e-3], 3e-6)
        with self.assertRaises(trim.BenchError):
            trim.held_at_zero(t, [0.0, 0.0, -2e-6, 0.0, 15e-3], 3e-6)
        with self.assertRaises(trim.BenchError):
            trim.held_at_zero(t, [0.0, 0.0, 2e-6, 0.0, 15e-3], 3e-6)
        with self.assertRaises(trim.BenchError):
            trim.held_at_zero(t, [0.0] * 5, -1.0)


if __name__ == "__main__":
    unittest.main()
