"""Tests of benches/trimplace.py."""
# usage: python3 -m unittest tests.test_trimplace (inputs written here)
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import trimplace  # noqa: E402
from trim import BenchError  # noqa: E402

VDD = 1.9
TCLK = 62.5e-9


def wave(decisions):
    """A wrdata-like dict of CLKC pulses, each with (dif, topn, topp, q): CLKC rises at 100 ns + k
    TCLK with 1 ns edges and stays up 31 ns; the inputs hold their values from 20 ns before the
    rise, Q takes the decision 2 ns after it."""
    cols = {k: [] for k in ["time"] + trimplace.NAMES}
    q = 0.0

    def row(t, ck, qq, d, n, p):
        vals = {"time": t, "v(clkc)": ck, "v(q)": qq, "v(dif)": d, "v(topn)": n, "v(topp)": p,
                "v(vcm)": (n + p) / 2, "v(st)": 0.0, "v(hs)": 0.0, "v(ndec)": 0.0}
        for k in range(5):
            vals[f"v(trim{k})"] = 0.0
        for k, v in vals.items():
            cols[k].append(v)

    for k, (d, n, p, dec) in enumerate(decisions):
        tr = 100e-9 + k * TCLK
        new = VDD * dec
        for t, ck, qq in ((tr - 20e-9, 0.0, q), (tr - 0.5e-9, 0.0, q), (tr + 0.5e-9, VDD, q),
                          (tr + 2.1e-9, VDD, new), (tr + 30.5e-9, VDD, new), (tr + 31.5e-9, 0.0, new)):
            row(t, ck, qq, d, n, p)
        q = new
    return cols


def frame(theta, drift=0.0, gain=0.95, cm=0.55):
    """The bench's bisection of one frame (trimplace.sp's schedule) on a comparator whose threshold
    at its input is theta, with its input gain times the bench's plus drift a decision: the
    decisions after the first, as (dif, topn, topp, q)."""
    out, x = [], 0.0
    for n in range(1, trimplace.NBIS + 3):
        vin = gain * x + drift * n
        d = 1 if vin > theta else 0
        out.append((x, cm + vin / 2, cm - vin / 2, d))
        step = 0.0
        if n <= trimplace.NBIS:
            step = (-1 if d else 1) * trimplace.SPAN / 2 ** n
        if n == trimplace.NBIS:
            step += 0.1e-3
        if n == trimplace.NBIS + 1:
            step -= 0.2e-3
        x += step
    return out


def threshold(decisions):
    dif, vin, cm, dec = trimplace.plate_strobes(wave(decisions), VDD)
    return trimplace.plate_bisection(vin, dec)


class PlateStrobes(unittest.TestCase):
    def test_known(self):
        # TOPN - TOPP at each rise (not TOPP - TOPN, not the bench's dif), the mean of the two
        dif, vin, cm, dec = trimplace.plate_strobes(wave([(1e-3, 0.6010, 0.5990, 1), (-2e-3, 0.55, 0.56, 0)]), VDD)
        self.assertEqual(dec, [1, 0])
        self.assertAlmostEqual(vin[0] * 1e3, 2.0, delta=1e-9)
        self.assertAlmostEqual(vin[1] * 1e3, -10.0, delta=1e-9)
        self.assertAlmostEqual(cm[1], 0.555, delta=1e-12)
        self.assertEqual([round(v * 1e3, 6) for v in dif], [1.0, -2.0])

    def test_from(self):
        dif, vin, cm, dec = trimplace.plate_strobes(wave([(0, 0.6, 0.6, 1), (0, 0.6, 0.6, 0)]), VDD, t_from=150e-9)
        self.assertEqual(dec, [0])


class PlateBisection(unittest.TestCase):
    def test_positive(self):
        # +1.94 mV: a factor of 2 or a swapped sign misses by far more than the 0.1 mV allowed
        self.assertAlmostEqual(threshold(frame(1.94e-3)) * 1e3, 1.94, delta=0.1)

    def test_negative(self):
        self.assertAlmostEqual(threshold(frame(-1.56e-3)) * 1e3, -1.56, delta=0.1)

    def test_drift(self):
        # the input moving 0.02 mV a decision: still bracketed within the tolerance
        self.assertAlmostEqual(threshold(frame(0.50e-3, drift=0.02e-3)) * 1e3, 0.50, delta=0.1)

    def test_too_few(self):
        with self.assertRaises(BenchError):
            threshold(frame(0.5e-3)[:-1])

    def test_contradicting(self):
        # a 1 far below a 0: the decisions contradict each other at the comparator's input
        bad = frame(0.5e-3)
        x, n, p, d = bad[3]
        bad[3] = (x, 0.55 - 1e-3, 0.55 + 1e-3, 1)
        with self.assertRaises(BenchError):
            threshold(bad)

    def test_out_of_reach(self):
        # beyond the bench's reach every decision is 1: no bracket
        with self.assertRaises(BenchError):
            threshold(frame(-6e-3))

    def test_wide_drift(self):
        # 0.2 mV a decision: the bracket at the comparator's input opens past the tolerance
        with self.assertRaises(BenchError):
            threshold(frame(0.5e-3, drift=0.2e-3))


if __name__ == "__main__":
    unittest.main()
