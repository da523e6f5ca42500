"""Tests of the threshold finder of benches/trim.py (python3 -m unittest tests.test_trim).
Inputs in tests/cases/trim_*.dat, written by tests/cases/trim_make.py: a 16 MHz clocked comparator on a
-2 .. +2 mV ramp in 0.04 mV steps, with known flips."""
import importlib.util
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
_spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
trim = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trim)

NAMES = ["v(clkc)", "v(q)", "v(dif)"]
VDD = 1.8


def threshold_of(case):
    w = trim.read_wave(CASES / case, NAMES)
    _, vin, dec = trim.strobes(w, VDD)
    return trim.threshold(vin, dec), len(dec)


class KnownAnswers(unittest.TestCase):
    def test_positive_flip(self):
        # flip above +0.734 mV: midpoint of 0.72 and 0.76 mV. A factor of 2, a swapped sign or a
        # decision read one clock early or late (0.04 mV) all miss the 0.01 mV window.
        thr, n = threshold_of("trim_known.dat")
        self.assertEqual(n, 101)
        self.assertAlmostEqual(thr * 1e3, 0.74, delta=0.01)

    def test_negative_flip(self):
        thr, _ = threshold_of("trim_known_neg.dat")
        self.assertAlmostEqual(thr * 1e3, -1.38, delta=0.01)

    def test_chatter_is_averaged(self):
        # decisions 0 1 0 1 at 0.40 .. 0.52 mV: midpoints 0.42, 0.46, 0.50
        thr, _ = threshold_of("trim_chatter.dat")
        self.assertAlmostEqual(thr * 1e3, 0.46, delta=0.01)

    def test_threshold_on_lists(self):
        vin = [-0.3, -0.1, 0.1, 0.3]
        self.assertAlmostEqual(trim.threshold(vin, [0, 0, 1, 1]), 0.0)
        self.assertAlmostEqual(trim.threshold(vin, [0, 1, 1, 1]), -0.2)
        self.assertAlmostEqual(trim.threshold(vin, [0, 0, 0, 1]), 0.2)


class MustFail(unittest.TestCase):
    def test_missing_file(self):
        with self.assertRaises(trim.BenchError):
            trim.read_wave(CASES / "trim_no_such_file.dat", NAMES)

    def test_garbled_file(self):
        with self.assertRaises(trim.BenchError):
            trim.read_wave(CASES / "trim_garbled.dat", NAMES)

    def test_wrong_columns(self):
        with self.assertRaises(trim.BenchError):
            trim.read_wave(CASES / "trim_known.dat", ["v(clkc)", "v(q)", "v(dif)", "v(hs)"])

    def test_no_flip(self):
        with self.assertRaises(trim.BenchError):
            threshold_of("trim_noflip.dat")

    def test_starts_above(self):
        with self.assertRaises(trim.BenchError):
            threshold_of("trim_above.dat")

    def test_falling_input(self):
        with self.assertRaises(trim.BenchError):
            trim.threshold([0.3, 0.1, -0.1], [0, 1, 1])

    def test_too_few_decisions(self):
        with self.assertRaises(trim.BenchError):
            trim.threshold([0.1], [1])


if __name__ == "__main__":
    unittest.main()
