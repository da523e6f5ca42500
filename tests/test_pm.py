"""Tests of benches/pm.py, the phase-margin post script of bench bufloop.

Run from the project root: python3 -m unittest tests/test_pm.py  (or discover -s tests).
Inputs are in tests/cases/pm_*, typed out by tests/cases/pm_make.py; the known answers below are
worked out here from the same analytic loops, independently of pm.py's interpolation.
"""
import importlib.util
import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "benches", "pm.py")


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


pm = load("pm", SCRIPT)
make = load("pm_make", os.path.join(CASES, "pm_make.py"))


def run(path):
    """Run pm.py as signoff does (a file in $SIGNOFF_DIR) and return (rc, stdout, stderr)."""
    env = dict(os.environ, SIGNOFF_DIR=os.path.dirname(path))
    name = os.path.basename(path)
    if name != pm.DATA_NAME:
        # the file name the bench writes is fixed: serve the case through a folder of its own
        with tempfile.TemporaryDirectory(prefix="pm_case_") as tmp:
            if os.path.exists(path):
                os.symlink(path, os.path.join(tmp, pm.DATA_NAME))
            env["SIGNOFF_DIR"] = tmp
            res = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True, cwd=ROOT)
        return res.returncode, res.stdout, res.stderr
    res = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True, cwd=ROOT)
    return res.returncode, res.stdout, res.stderr


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        out[name] = float(value)
    return out


def two_pole_answer(a0, f1, f2):
    """fu and margin of a0/((1+s/w1)(1+s/w2)) in closed form."""
    # (1 + u/f1^2)(1 + u/f2^2) = a0^2 with u = f^2
    a = 1 / (f1 * f1 * f2 * f2)
    b = 1 / (f1 * f1) + 1 / (f2 * f2)
    c = 1 - a0 * a0
    u = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    fu = math.sqrt(u)
    margin = 180 - math.degrees(math.atan(fu / f1) + math.atan(fu / f2))
    return fu, margin


def pole_answer(a0, fps):
    """fu (bisection on the exact magnitude) and margin (unwrapped phase) of a0 / prod(1 + s/wi)."""
    def mag(f):
        return a0 / math.prod(math.sqrt(1 + (f / fp) ** 2) for fp in fps)
    lo, hi = 1.0, 1e12
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if mag(mid) > 1:
            lo = mid
        else:
            hi = mid
    fu = math.sqrt(lo * hi)
    margin = 180 - sum(math.degrees(math.atan(fu / fp)) for fp in fps)
    return fu, margin


class CaseFiles(unittest.TestCase):
    def test_committed_cases_match_their_script(self):
        for name, text in make.cases().items():
            with open(os.path.join(CASES, name), encoding="ascii") as fh:
                self.assertEqual(fh.read(), text, f"{name} differs from tests/cases/pm_make.py's output")

    def test_missing_case_is_missing(self):
        self.assertFalse(os.path.exists(os.path.join(CASES, "pm_missing.dat")))


class KnownAnswers(unittest.TestCase):
    def test_two_pole(self):
        fu, margin = two_pole_answer(make.TWO_POLE["a0"], *make.TWO_POLE["fps"])
        rc, out, err = run(os.path.join(CASES, "pm_two_pole.dat"))
        self.assertEqual(rc, 0, err)
        got = figures(out)
        self.assertEqual(set(got), {"pm_deg", "fu_mhz", "gain_db"})
        # the answer is near 56 deg at 10 MHz; a factor of 2 or a swapped sign is far outside these
        self.assertAlmostEqual(got["pm_deg"], margin, delta=0.2)
        self.assertAlmostEqual(got["fu_mhz"], fu / 1e6, delta=0.003 * fu / 1e6)
        self.assertAlmostEqual(got["gain_db"], 20 * math.log10(abs(make.poles(**make.TWO_POLE)(10.0))), delta=0.01)

    def test_three_pole_negative_margin_needs_unwrapped_phase(self):
        fu, margin = pole_answer(make.THREE_POLE["a0"], make.THREE_POLE["fps"])
        self.assertLess(margin, 0)  # the phase is below -180 deg at fu
        rc, out, err = run(os.path.join(CASES, "pm_three_pole.dat"))
        self.assertEqual(rc, 0, err)
        got = figures(out)
        self.assertAlmostEqual(got["pm_deg"], margin, delta=0.2)
        self.assertAlmostEqual(got["fu_mhz"], fu / 1e6, delta=0.003 * fu / 1e6)

    def test_in_process_matches_the_command(self):
        res = pm.phase_margin(*pm.read_loop(os.path.join(CASES, "pm_two_pole.dat")))
        fu, margin = two_pole_answer(make.TWO_POLE["a0"], *make.TWO_POLE["fps"])
        self.assertAlmostEqual(res[0], margin, delta=0.2)
        self.assertAlmostEqual(res[1], fu, delta=0.003 * fu)

    def test_unwrap(self):
        self.assertEqual(pm.unwrap_deg([0.0, -100.0, -170.0, 175.0, 100.0, -20.0]),
                         [0.0, -100.0, -170.0, -185.0, -260.0, -380.0])


class MustFail(unittest.TestCase):
    def assert_fails(self, name, words):
        rc, out, err = run(os.path.join(CASES, name))
        self.assertNotEqual(rc, 0, f"{name} passed: {out}")
        self.assertEqual(out.strip(), "", f"{name} printed figures: {out}")
        self.assertIn(words, err)

    def test_missing(self):
        self.assert_fails("pm_missing.dat", "can't read")

    def test_garbled(self):
        self.assert_fails("pm_garbled.dat", "expected 3 numbers")

    def test_garbled_number(self):
        text = open(os.path.join(CASES, "pm_garbled.dat"), encoding="ascii").read().splitlines(keepends=True)
        del text[120]  # drop the short line: the mangled number must fail by itself
        with tempfile.TemporaryDirectory(prefix="pm_case_") as tmp:
            with open(os.path.join(tmp, pm.DATA_NAME), "w", encoding="ascii") as fh:
                fh.writelines(text)
            rc, out, err = run(os.path.join(tmp, pm.DATA_NAME))
        self.assertNotEqual(rc, 0)
        self.assertEqual(out.strip(), "")
        self.assertIn("not a number", err)

    def test_empty_and_header_only(self):
        for text in ("", " frequency tre tim\n"):
            with tempfile.TemporaryDirectory(prefix="pm_case_") as tmp:
                with open(os.path.join(tmp, pm.DATA_NAME), "w", encoding="ascii") as fh:
                    fh.write(text)
                rc, out, _ = run(os.path.join(tmp, pm.DATA_NAME))
            self.assertNotEqual(rc, 0)
            self.assertEqual(out.strip(), "")

    def test_swapped_sign(self):
        self.assert_fails("pm_sign.dat", "not negative feedback")

    def test_no_crossing(self):
        self.assert_fails("pm_no_crossing.dat", "never falls to 1")

    def test_gain_below_one(self):
        self.assert_fails("pm_low_gain.dat", "no unity-gain crossing")

    def test_more_than_one_crossing(self):
        self.assert_fails("pm_three_cross.dat", "3 unity-gain crossings")

    def test_no_signoff_dir(self):
        env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
        res = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True, cwd=ROOT)
        self.assertNotEqual(res.returncode, 0)
        self.assertEqual(res.stdout.strip(), "")


if __name__ == "__main__":
    unittest.main()
