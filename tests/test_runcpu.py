"""Tests of benches/runcpu.py (a run's CPU time from inside ngspice) and of CI's reader of it."""
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tests"))
import runcpu  # noqa: E402
import run  # noqa: E402

# a /proc stat line: pid 300 (ngspice) with parent 200, utime 1234 and stime 66 ticks
NGSPICE = "300 (ngspice) S 200 300 200 0 -1 4194560 500 0 0 0 1234 66 0 0 20 0 1 0 100 1000 50"
SHELL = "400 (sh) S 300 400 200 0 -1 4194560 10 0 0 0 1 2 0 0 20 0 1 0 100 1000 50"
SELF = "500 (python3) S 400 500 200 0 -1 4194560 10 0 0 0 7 3 0 0 20 0 1 0 100 1000 50"
# a command name with a space and a parenthesis, as /proc allows
ODD = "600 (ngspice (x) 2) S 200 600 200 0 -1 4194560 10 0 0 0 40 2 0 0 20 0 1 0 100 1000 50"


class Stat(unittest.TestCase):
    def test_fields(self):
        self.assertEqual(runcpu.parse_stat(NGSPICE), ("ngspice", 200, 1300))
        self.assertEqual(runcpu.parse_stat(ODD), ("ngspice (x) 2", 200, 42))

    def test_walks_up_to_ngspice(self):
        table = {500: SELF, 400: SHELL, 300: NGSPICE}
        self.assertEqual(runcpu.ngspice_ticks(500, table.__getitem__), 1300)
        # called straight from ngspice: its own line, not its parent's
        self.assertEqual(runcpu.ngspice_ticks(300, table.__getitem__), 1300)

    def test_no_ngspice_fails(self):
        table = {500: SELF, 400: SHELL.replace("S 300", "S 1")}
        with self.assertRaises(runcpu.CpuError):
            runcpu.ngspice_ticks(500, table.__getitem__)

    def test_garbled_fails(self):
        with self.assertRaises(runcpu.CpuError):
            runcpu.parse_stat("300 ngspice S 200")
        with self.assertRaises(runcpu.CpuError):
            runcpu.parse_stat("300 (ngspice) S x 300 200 0 -1 4194560 500 0 0 0 1234 66")

    def test_outside_ngspice_writes_unknown(self):
        with tempfile.TemporaryDirectory() as d:
            subprocess.run([sys.executable, os.path.join(ROOT, "benches", "runcpu.py"), "c.txt"], cwd=d, check=True)
            with open(os.path.join(d, "c.txt")) as f:
                text = f.read()
        self.assertTrue(text.startswith("run_cpu_s = unknown"), text)


class Reader(unittest.TestCase):
    def read(self, text):
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "run_cpu.txt")
            if text is not None:
                with open(path, "w") as f:
                    f.write(text)
            return run.run_cpu(path)

    def test_known(self):
        self.assertEqual(self.read("run_cpu_s = 98.4\n"), (98.4, ""))

    def test_missing_unknown_garbled(self):
        for text in (None, "run_cpu_s = unknown (no ngspice among the callers)\n", "run_cpu_s = -3\n",
                     "run_cpu_s 98\n", ""):
            seconds, why = self.read(text)
            self.assertIsNone(seconds, text)
            self.assertTrue(why, text)


class InNgspice(unittest.TestCase):
    def test_from_a_deck(self):
        deck = ("* cpu\nr1 a 0 1k\nv1 a 0 sin(0 1 1meg)\n.control\ntran 1n 20u\n"
                f"shell {sys.executable} {os.path.join(ROOT, 'benches', 'runcpu.py')}\n.endc\n.end\n")
        with tempfile.TemporaryDirectory() as d:
            with open(os.path.join(d, "t.sp"), "w") as f:
                f.write(deck)
            subprocess.run(["ngspice", "-b", "t.sp"], cwd=d, capture_output=True, check=True)
            seconds, why = run.run_cpu(os.path.join(d, "run_cpu.txt"))
        self.assertIsNotNone(seconds, why)
        self.assertLess(seconds, 60)


if __name__ == "__main__":
    unittest.main()
