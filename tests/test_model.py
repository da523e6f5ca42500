"""Tests of benches/model.py."""
# usage: python3 -m unittest tests.test_model
import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

N, BIN = 4096, 501


def tone(amp_lsb, noise_lsb=0.0, h3_dbc=None, seed=3):
    """A quantised coherent tone about mid-scale, in codes."""
    k = np.arange(N)
    x = amp_lsb * np.sin(2 * np.pi * BIN * k / N)
    if h3_dbc is not None:
        x += amp_lsb * 10 ** (h3_dbc / 20) * np.sin(2 * np.pi * 3 * BIN * k / N)
    x += np.random.default_rng(seed).normal(0.0, noise_lsb, N) if noise_lsb else 0.0
    return np.clip(np.floor(512 + x), 0, 1023).astype(int)


class Spectrum(unittest.TestCase):
    FS_AMP = 512 * 10 ** (-1 / 20)          # -1 dBFS in LSB

    def test_quantisation_only(self):
        # 10 bits at -1 dBFS: SINAD 6.02 x 10 + 1.76 - 1 = 60.96 dB, ENOB 9.83
        sndr, _, enob = model.spectrum(tone(self.FS_AMP), BIN)
        self.assertAlmostEqual(sndr, 60.96, delta=0.3)
        self.assertAlmostEqual(enob, 9.83, delta=0.05)

    def test_known_noise(self):
        # 2 LSB rms beside 1/sqrt(12): SINAD = 20 log10(A / sqrt(2) / sqrt(4 + 1/12))
        want = 20 * math.log10(self.FS_AMP / math.sqrt(2) / math.sqrt(4 + 1 / 12))
        sndr, _, _ = model.spectrum(tone(self.FS_AMP, noise_lsb=2.0), BIN)
        self.assertAlmostEqual(sndr, want, delta=0.3)

    def test_half_amplitude(self):
        # a tone of half the amplitude loses 6 dB: a factor of 2 in the signal is seen
        a, _, _ = model.spectrum(tone(self.FS_AMP, noise_lsb=2.0), BIN)
        b, _, _ = model.spectrum(tone(self.FS_AMP / 2, noise_lsb=2.0), BIN)
        self.assertAlmostEqual(a - b, 6.02, delta=0.4)

    def test_sfdr_third_harmonic(self):
        _, sfdr, _ = model.spectrum(tone(self.FS_AMP, h3_dbc=-60), BIN)
        self.assertAlmostEqual(sfdr, 60.0, delta=0.5)

    def test_wrong_bin(self):
        sndr, _, _ = model.spectrum(tone(self.FS_AMP), BIN + 1)
        self.assertLess(sndr, 0.0)

    def test_too_short(self):
        with self.assertRaises(model.ModelError):
            model.spectrum([1, 2, 3], 1)


class Capacitances(unittest.TestCase):
    def figs(self, cu=34e-15, cb=36e-15, cpt=90e-15, cpl=30e-15):
        f = {}
        for k in range(10):
            ck = cu * (1 << (k % 5))
            on, off = ("t", "l") if k >= 5 else ("l", "t")
            f[f"c_b{k}_{on}"] = -ck               # current into the holding source
            f[f"c_b{k}_{off}"] = 0.0
        f["c_top_t"] = 31 * cu + cu + cb + cpt
        f["c_top_l"] = -cb
        f["c_l_l"] = 31 * cu + cu + cb + cpl
        f["c_l_t"] = -cb
        for k in list(f):
            f[k + "_re"] = 0.0
        return f

    def test_known(self):
        c = model.capacitances(self.figs())
        self.assertAlmostEqual(c["c9"], 16 * 34e-15, delta=1e-18)
        self.assertAlmostEqual(c["c4"], 16 * 34e-15, delta=1e-18)
        self.assertAlmostEqual(c["cb"], 36e-15, delta=1e-18)
        self.assertAlmostEqual(c["cpt"], 90e-15, delta=1e-18)
        self.assertAlmostEqual(c["cpl"], 30e-15, delta=1e-18)

    def test_swapped_sign(self):
        f = self.figs()
        f["c_b3_l"] = -f["c_b3_l"]
        with self.assertRaises(model.ModelError):
            model.capacitances(f)

    def test_lossy(self):
        f = self.figs()
        f["c_b9_t_re"] = 0.2 * abs(f["c_b9_t"])
        with self.assertRaises(model.ModelError):
            model.capacitances(f)


class Noise(unittest.TestCase):
    F = np.logspace(2, 10.5, 400)

    def state(self, g, e_n, f=None):
        """A held state of transconductance g (A/V) and white input-referred noise e_n (V/rtHz)."""
        f = self.F if f is None else f
        p = Path(tempfile.mkdtemp()) / "noise.dat"
        p.write_text(" frequency onoise_spectrum inoise_spectrum\n"
                     + "".join(f" {x:.6e} {e_n * g * model.R_OUT:.6e} {e_n:.6e}\n" for x in f))
        return p

    def test_white(self):
        # one state, 20 nV/rtHz integrated over 3 ns: sqrt(S / (2 t)) = 0.258 mV
        s = model.comp_noise([(self.state(2e-3, 20e-9), 3e-9)])
        self.assertAlmostEqual(s * 1e3, 20e-9 / math.sqrt(6e-9) * 1e3, delta=0.005)

    def test_longer_integration(self):
        p = self.state(2e-3, 20e-9)
        self.assertAlmostEqual(model.comp_noise([(p, 3e-9)]) / model.comp_noise([(p, 12e-9)]), 2.0, delta=0.05)

    def test_two_phases_both_orders(self):
        # 0.2 ns at 2 mS and 4 nV, 0.3 ns at 0.1 mS and 40 nV: the charges add, so
        # sigma^2 = sum(dt (g e)^2) / (2 sum(dt g)^2); swapping the times changes it
        x, o = self.state(2e-3, 4e-9), self.state(1e-4, 40e-9)

        def want(dx, do):
            return math.sqrt((dx * (2e-3 * 4e-9) ** 2 + do * (1e-4 * 40e-9) ** 2) / 2) / (dx * 2e-3 + do * 1e-4)
        a = model.comp_noise([(x, 0.2e-9), (o, 0.3e-9)])
        b = model.comp_noise([(x, 0.3e-9), (o, 0.2e-9)])
        self.assertAlmostEqual(a / want(0.2e-9, 0.3e-9), 1.0, delta=0.02)
        self.assertAlmostEqual(b / want(0.3e-9, 0.2e-9), 1.0, delta=0.02)
        self.assertGreater(a, 1.2 * b)

    def test_frequencies_differ(self):
        with self.assertRaises(model.ModelError):
            model.comp_noise([(self.state(2e-3, 4e-9), 1e-9), (self.state(2e-3, 4e-9, self.F * 1.1), 1e-9)])

    def test_garbled(self):
        p = Path(tempfile.mkdtemp()) / "noise.dat"
        p.write_text(" frequency onoise_spectrum inoise_spectrum\n 1e2 x 1e-9\n")
        with self.assertRaises(model.ModelError):
            model.comp_noise([(p, 1e-9)])

    def test_missing(self):
        with self.assertRaises(model.ModelError):
            model.comp_noise([(Path("/nonexistent/noise.dat"), 1e-9)])

    def test_no_time(self):
        with self.assertRaises(model.ModelError):
            model.comp_noise([(self.state(2e-3, 4e-9), 0.0)])


class Codes(unittest.TestCase):
    def test_agreement_both_orders(self):
        a = [65, 194, 324, 456, 592, 704, 789, 938]
        b = [65, 195, 324, 453, 592, 704, 790, 938]
        self.assertEqual(model.agreement(a, b), 3)
        self.assertEqual(model.agreement(b, a), 3)

    def test_agreement_short(self):
        with self.assertRaises(model.ModelError):
            model.agreement([1, 2], [1, 2])

    def test_read_codes(self):
        d = Path(tempfile.mkdtemp())
        (d / "c.txt").write_text("5270.500 65\n7270.500 194\n")
        self.assertEqual(model.read_codes(d / "c.txt", 2), [(5270.5, 65), (7270.5, 194)])
        with self.assertRaises(model.ModelError):
            model.read_codes(d / "c.txt", 3)
        (d / "g.txt").write_text("5270.500 65\n7270.500 x94\n")
        with self.assertRaises(model.ModelError):
            model.read_codes(d / "g.txt", 2)

    def test_tran_codes(self):
        # VALID pulses about 5 ns after their clock edges with the eight codes on DOUT; then one a cycle late
        d = Path(tempfile.mkdtemp())
        rows, t = [], 0.0
        valid = [model.T_FIRST_VALID + i * model.T_FRAME for i in range(8)]
        while t < valid[-1] + 200e-9:
            k = max([i for i, v in enumerate(valid) if v + 5e-9 <= t], default=None)
            on = k is not None and t < valid[k] + 67.5e-9
            code = model.LEVEL_CODES[k] if k is not None else 0
            rows.append([t, 1.8, 1.8 if on else 0.0] + [1.8 if code >> b & 1 else 0.0 for b in range(9, -1, -1)])
            t += 5e-9
        head = " time v(wake) v(valid) " + " ".join(f"v(dout{b})" for b in range(9, -1, -1))
        (d / "t.dat").write_text(head + "\n" + "".join(" ".join(f"{v:.9e}" for v in r) + "\n" for r in rows))
        self.assertEqual(model.tran_codes(d / "t.dat", 8), model.LEVEL_CODES)
        late = [list(r) for r in rows]
        for r in late:
            r[0] += 62.5e-9
        (d / "l.dat").write_text(head + "\n" + "".join(" ".join(f"{v:.9e}" for v in r) + "\n" for r in late))
        with self.assertRaises(model.ModelError):
            model.tran_codes(d / "l.dat", 8)

    def test_linearity(self):
        # one code twice as wide as the rest: DNL +1 there, -1/1022 elsewhere
        codes = [c for c in range(1, 1023) for _ in range(32 if c == 300 else 16)]
        dnl, inl = model.linearity(codes)
        self.assertAlmostEqual(dnl[300 - 1], 1.0, delta=0.01)
        self.assertAlmostEqual(dnl[10], 0.0, delta=0.01)
        self.assertAlmostEqual(inl[0], 0.0, delta=1e-9)
        self.assertAlmostEqual(inl[-1], 0.0, delta=1e-9)
        # the step of 1 LSB after code 300, less the end-point line (1 LSB over 1021 codes)
        self.assertAlmostEqual(inl[400], 1 - 400 / 1021, delta=0.01)
        self.assertAlmostEqual(inl[200], -200 / 1021, delta=0.01)

    def test_params_missing(self):
        d = Path(tempfile.mkdtemp())
        (d / "p.txt").write_text("c0 3e-14\n")
        with self.assertRaises(model.ModelError):
            model.read_params(d / "p.txt")


if __name__ == "__main__":
    unittest.main()
