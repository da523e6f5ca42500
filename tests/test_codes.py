"""Tests of benches/codes.py, the code reader of the dc and wake benches.
Inputs: tests/cases/codes_* (written by tests/cases/make_codes_cases.py)."""
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import codes  # noqa: E402


def run(mode, data, target, nodes="nodes_known.dat"):
    """Runs the script as signoff does, on a folder holding codes.dat, nodes.dat and target.txt."""
    with tempfile.TemporaryDirectory() as d:
        if data:
            shutil.copy(os.path.join(CASES, data), os.path.join(d, "codes.dat"))
        if nodes:
            shutil.copy(os.path.join(CASES, nodes), os.path.join(d, "nodes.dat"))
        if target is not None:
            with open(os.path.join(d, "target.txt"), "w") as f:
                f.write(f"{target}\n")
        p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "codes.py"), mode],
                           env={**os.environ, "SIGNOFF_DIR": d}, capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in p.stdout.splitlines() if " = " in line)
    return p.returncode, figures


class KnownAnswers(unittest.TestCase):
    def test_dc_reads_code_in_bit_order(self):
        rc, fig = run("dc", "codes_dc_320.dat", 320)
        self.assertEqual(rc, 0)
        self.assertEqual(fig["code"], "320")        # reversed bits would read 10
        self.assertEqual(fig["err_lsb"], "0")

    def test_dc_error_both_signs(self):
        self.assertEqual(run("dc", "codes_dc_320.dat", 322)[1]["err_lsb"], "2")
        self.assertEqual(run("dc", "codes_dc_320.dat", 317)[1]["err_lsb"], "3")

    def test_dc_trim_code_at_first_valid(self):
        # 16 until 4 us, 22 from then; the first VALID is at 5.0 us
        self.assertEqual(run("dc", "codes_dc_320.dat", 320)[1]["trim_code"], "22")

    def test_dc_l_range_either_half(self):
        for nodes in ("nodes_known.dat", "nodes_swapped.dat"):
            fig = run("dc", "codes_dc_320.dat", 320, nodes)[1]
            self.assertEqual(fig["l_min_v"], "-0.050", nodes)
            self.assertEqual(fig["l_max_v"], "1.250", nodes)

    def test_dc_vref_error_sign(self):
        self.assertEqual(run("dc", "codes_dc_320.dat", 320)[1]["vref_err_mv"], "-4.400")
        self.assertEqual(run("dc", "codes_dc_320.dat", 320, "nodes_swapped.dat")[1]["vref_err_mv"], "2.100")

    def test_wake_wrong_first_code_costs_a_frame(self):
        # first wake: WAKE 0.1 us, codes 500 (wrong), 320, 321 -> 7.1 - 0.1 = 7.0 us
        rc, fig = run("wake", "codes_wake_slow_first.dat", 320)
        self.assertEqual(rc, 0)
        self.assertAlmostEqual(float(fig["wake_us"]), 7.0, places=3)

    def test_wake_worst_in_either_order(self):
        # the slow wake second: 15.0 us code 900 is wrong, 17.0 us right -> 17.0 - 10.0 = 7.0 us
        rc, fig = run("wake", "codes_wake_slow_second.dat", 320)
        self.assertEqual(rc, 0)
        self.assertAlmostEqual(float(fig["wake_us"]), 7.0, places=3)

    def test_codes_list(self):
        cols = codes.read_wrdata(os.path.join(CASES, "codes_wake_slow_first.dat"))
        self.assertEqual([c for _, c in codes.codes(cols)], [500, 320, 321, 319])

    def test_wake_tolerance(self):
        # target 322: 320 and 321 are within 2 LSB, 319 is 3 off, so the first wake has no good run
        self.assertEqual(run("wake", "codes_wake_slow_first.dat", 322), (1, {}))


class MustFail(unittest.TestCase):
    def test_missing_data(self):
        self.assertEqual(run("dc", None, 320), (1, {}))

    def test_missing_target(self):
        self.assertEqual(run("dc", "codes_dc_320.dat", None), (1, {}))

    def test_garbled_data(self):
        self.assertEqual(run("dc", "codes_garbled.dat", 320), (1, {}))

    def test_garbled_target(self):
        self.assertEqual(run("dc", "codes_dc_320.dat", "3x0"), (1, {}))

    def test_missing_nodes(self):
        self.assertEqual(run("dc", "codes_dc_320.dat", 320, None), (1, {}))

    def test_garbled_nodes(self):
        self.assertEqual(run("dc", "codes_dc_320.dat", 320, "nodes_garbled.dat"), (1, {}))

    def test_wake_never_right(self):
        self.assertEqual(run("wake", "codes_wake_never.dat", 320), (1, {}))

    def test_wake_right_then_wrong(self):
        self.assertEqual(run("wake", "codes_wake_relapse.dat", 320), (1, {}))


if __name__ == "__main__":
    unittest.main()
