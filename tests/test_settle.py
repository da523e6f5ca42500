"""Tests of benches/settle.py."""
import importlib.util
import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "benches", "settle.py")
LSB = 2 * 1.2 / 1024


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


settle = load("settle", SCRIPT)
make = load("settle_make", os.path.join(CASES, "settle_make.py"))


def run(path):
    """settle.py as signoff runs it: the bench's file name in $SIGNOFF_DIR; (rc, figures, stderr)."""
    with tempfile.TemporaryDirectory(prefix="settle_case_") as tmp:
        if os.path.exists(path):
            os.symlink(path, os.path.join(tmp, settle.DATA_NAME))
        env = dict(os.environ, SIGNOFF_DIR=tmp)
        res = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True, cwd=ROOT)
    figs = {}
    for line in res.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figs[name] = float(value)
    return res.returncode, figs, res.stderr


def expected(steps, te):
    """VREFBUF error 125 ns after the edge at te, from the case's exponentials (V)."""
    t = te + 125e-9
    return sum(a * math.exp(-(t - t0) / tau) for t0, a, tau in steps if t >= t0)


class KnownAnswer(unittest.TestCase):
    def check(self, name, steps, worst):
        rc, figs, err = run(os.path.join(CASES, name))
        self.assertEqual(rc, 0, err)
        for step, te in (("msb", make.T_MSB), ("b8", make.T_B8), ("reset", make.T_RESET)):
            want = expected(steps, te)
            self.assertAlmostEqual(figs[f"t_{step}_ns"], te * 1e9, delta=0.01)
            # signed, in mV: a swapped sign or a factor of 2 is far outside 1 %
            self.assertAlmostEqual(figs[f"err_{step}_mv"], want * 1e3, delta=abs(want) * 1e3 * 0.01)
            self.assertAlmostEqual(figs[f"err_{step}_lsb"], abs(want) / LSB, delta=abs(want) / LSB * 0.01)
        self.assertAlmostEqual(figs["err_lsb"], worst, delta=worst * 0.01)

    def test_msb_worst(self):
        self.check("settle_msb.dat", make.MSB_WORST, 0.3)

    def test_reset_worst(self):
        self.check("settle_reset.dat", make.RESET_WORST, 0.4)

    def test_lsb_size(self):
        self.assertAlmostEqual(settle.LSB, 2.34375e-3, delta=1e-9)

    def test_edges(self):
        t = [0.0, 1.0, 2.0, 3.0, 4.0]
        v = [1.8, 1.8, 0.0, 0.0, 1.8]
        self.assertAlmostEqual(settle.crossing(t, v, "fall", -1.0), 1.5)
        self.assertAlmostEqual(settle.crossing(t, v, "rise", -1.0), 3.5)
        self.assertIsNone(settle.crossing(t, v, "fall", 1.5))


class BadInput(unittest.TestCase):
    def fails(self, name, words):
        path = os.path.join(CASES, name)
        rc, figs, err = run(path)
        self.assertNotEqual(rc, 0)
        self.assertEqual(figs, {})
        self.assertIn(words, err)

    def test_missing(self):
        self.assertFalse(os.path.exists(os.path.join(CASES, "settle_missing.dat")))
        self.fails("settle_missing.dat", "can't read")

    def test_garbled(self):
        self.fails("settle_garbled.dat", "expected 4 numbers")

    def test_mangled_number(self):
        with open(os.path.join(CASES, "settle_msb.dat"), encoding="ascii") as fh:
            lines = fh.read().splitlines()
        lines[150] = lines[150].replace("e-0", "x-0", 1)
        with tempfile.TemporaryDirectory(prefix="settle_case_") as tmp:
            path = os.path.join(tmp, "mangled.dat")
            with open(path, "w", encoding="ascii") as fh:
                fh.write("\n".join(lines) + "\n")
            with self.assertRaisesRegex(settle.SettleError, "not a number"):
                settle.read_wave(path)

    def test_no_edge(self):
        self.fails("settle_no_edge.dat", "no fall of samp")

    def test_short(self):
        self.fails("settle_short.dat", "outside the run")

    def test_late_start(self):
        self.fails("settle_late.dat", "operating point")

    def test_no_dir(self):
        env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
        res = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True, cwd=ROOT)
        self.assertNotEqual(res.returncode, 0)
        self.assertEqual(res.stdout, "")


if __name__ == "__main__":
    unittest.main()
