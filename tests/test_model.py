"""Tests of benches/model.py."""
# usage: python3 -m unittest tests.test_model
import math
import re
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import mismatch  # noqa: E402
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
    # the N half unlike the P half in every value, so that a reading taken from the wrong half shows
    P = dict(cu=34e-15, cs=35e-15, cb=36e-15, cpt=90e-15, cpl=30e-15)
    N = dict(cu=33e-15, cs=32e-15, cb=37e-15, cpt=95e-15, cpl=28e-15, cd=31e-15)

    def figs(self):
        """The readings of model_cdac.sp for two halves of known capacitances: the current into a
        holding source over j 2 pi f, as the deck prints them."""
        f = {}
        half = {"p": self.P, "n": self.N}
        cd = {"p": self.P["cu"], "n": self.N["cd"]}

        def c_k(h, k):
            return half[h]["cu"] * (1 << (k % 5)) * (1 + 0.01 * k if h == "n" else 1)
        for step, given in model.cdac_steps():
            for h in "pn":
                on = [k for k in range(10) if given.get(f"d{k}")]
                t = -sum(c_k(h, k) for k in on if k >= 5)
                l = -sum(c_k(h, k) for k in on if k < 5)
                if h == "n" and given.get("aref"):
                    l -= cd[h]                      # BD of the N half on VREFBUF
                if given.get("ain"):
                    t = -(sum(c_k(h, k) for k in range(5, 10)) + half[h]["cs"])
                whole_t = sum(c_k(h, k) for k in range(5, 10)) + half[h]["cs"] + half[h]["cb"] + half[h]["cpt"]
                whole_l = sum(c_k(h, k) for k in range(5)) + cd[h] + half[h]["cb"] + half[h]["cpl"]
                if given.get(f"at{h}"):
                    t, l = whole_t, -half[h]["cb"]
                if given.get(f"al{h}"):
                    t, l = -half[h]["cb"], whole_l
                f[f"c_{step}_t{h}"], f[f"c_{step}_l{h}"] = t, l
        for k in list(f):
            f[k + "_re"] = 0.0
        return f

    def test_known(self):
        c = model.capacitances(self.figs())
        for h, want in (("p", self.P), ("n", self.N)):
            scale = 1.09 if h == "n" else 1.0
            self.assertAlmostEqual(c[f"{h}_c9"], 16 * want["cu"] * scale, delta=1e-18)
            self.assertAlmostEqual(c[f"{h}_c4"], 16 * want["cu"] * (1.04 if h == "n" else 1.0), delta=1e-18)
            self.assertAlmostEqual(c[f"{h}_c0"], want["cu"], delta=1e-18)
            for name in ("cs", "cb", "cpt", "cpl"):
                self.assertAlmostEqual(c[f"{h}_{name}"], want[name], delta=1e-18, msg=f"{h}_{name}")
        self.assertAlmostEqual(c["n_cd"], 31e-15, delta=1e-18)
        self.assertAlmostEqual(c["p_cd"], c["p_c0"], delta=1e-18)

    def test_every_parameter(self):
        c = model.capacitances(self.figs())
        self.assertEqual(sorted(c), sorted(p for p in model.PARAMS if p[:2] in ("p_", "n_")))

    def test_swapped_sign(self):
        f = self.figs()
        f["c_b3_ln"] = -f["c_b3_ln"]
        with self.assertRaises(model.ModelError):
            model.capacitances(f)

    def test_lossy(self):
        f = self.figs()
        f["c_b9_tp_re"] = 0.2 * abs(f["c_b9_tp"])
        with self.assertRaises(model.ModelError):
            model.capacitances(f)

    def test_draw_changed(self):
        # the last reading repeats the first: a run that drew again between them fails
        f = self.figs()
        f["c_again_tn"] *= 1.0003
        with self.assertRaises(model.ModelError):
            model.capacitances(f)

    def test_control_prints_every_reading(self):
        control, names = model.cdac_control()
        self.assertEqual(control.count("\nreset\n"), len(model.cdac_steps()))
        self.assertEqual(sorted(n for n in names if not n.endswith("_re")), sorted(k for k in self.figs()
                                                                                 if not k.endswith("_re")))

    def test_read_figure(self):
        self.assertAlmostEqual(model.read_figure("c_b9_tp = -5.02246E-13\n", "c_b9_tp", "log"), -5.02246e-13)
        for text in ("c_b9_tp = nan\n", "c_b9_tp = x1\n", "c_b9_tn = 1e-13\n", ""):
            with self.assertRaises(model.ModelError):
                model.read_figure(text, "c_b9_tp", "log")


class FirstValid(unittest.TestCase):
    def write(self, text):
        p = Path(tempfile.mkdtemp()) / "sar_ctrl.sv"
        p.write_text(text)
        return p

    def test_known(self):
        # WAIT 24, trim 22: edge 83, 81 cycles after the wake at 150 ns (5.208 us); WAIT 8: 16
        # cycles sooner; trim 42: 20 cycles later
        p = self.write("module sar_ctrl #(\n    parameter int WAIT = 24   // cycles\n) ();\n")
        self.assertEqual(model.read_wait(p), 24)
        self.assertAlmostEqual(model.first_valid(24, 22), 5.2080e-6, delta=1e-12)
        self.assertAlmostEqual(model.first_valid(8, 22), 4.2080e-6, delta=1e-12)
        self.assertAlmostEqual(model.first_valid(8, 42), 5.4580e-6, delta=1e-12)

    def test_trim_cycles(self):
        # 1 + 5 + 3 x 3 comparisons of 3 cycles; 1 + 5 + 3 x 2; none first
        text = "    localparam int NWARM   = 1;   // x\n    localparam int NSEARCH = 5;   // x\n" \
               "    localparam int NVOTE   = 3;\n    localparam int NROUND  = {};\n"
        self.assertEqual(model.read_trim(self.write(text.format(3))), 45)
        self.assertEqual(model.read_trim(self.write(text.format(2))), 36)
        self.assertEqual(model.read_trim(self.write(text.replace("NWARM   = 1", "NWARM   = 0").format(3))), 42)
        for bad in (text.format("x"), text.format(0), text.replace("NVOTE", "NVOTES").format(3),
                    text.replace("NWARM   = 1", "NWARM   = -1").format(3),
                    text.format(3) + "    localparam int NROUND = 2;\n"):
            with self.assertRaises(model.ModelError, msg=bad):
                model.read_trim(self.write(bad))
        with self.assertRaises(model.ModelError):
            model.read_trim(Path("/nonexistent/sar_ctrl.sv"))

    def test_product(self):
        self.assertEqual(model.read_trim(), 45)
        self.assertAlmostEqual(model.T_FIRST_VALID, model.first_valid(model.read_wait(), model.read_trim()),
                               delta=1e-15)

    def test_levels_are_the_dc_benchs(self):
        # levels.inc: acode = {level == 1 ? 1 : level == 2 ? 2 : ... : 42}, tcode = 64 + 128 (level - 1) + acode
        text = (Path(model.ROOT) / "benches" / "levels.inc").read_text()
        expr = re.search(r"^\.param acode = \{(.*)\}$", text, re.M).group(1)
        low = [int(v) for v in re.findall(r"\? (\d+)", expr)] + [int(expr.rsplit(":", 1)[1])]
        self.assertEqual(len(low), 8)
        self.assertIn("64 + 128 * (level - 1) + acode", text)
        self.assertEqual(model.LEVEL_CODES, [64 + 128 * k + a for k, a in enumerate(low)])
        self.assertEqual(model.LEVEL_CODES[5:], [736, 853, 1002])

    def test_cosim_view_same_wait(self):
        # the transistor runs take WAIT from sar_ctrl_ng's own default, the model from sar_ctrl's
        text = (Path(model.ROOT) / "rtl" / "sar_ctrl_ng.sv").read_text()
        found = re.findall(r"parameter\s+int\s+WAIT\s*=\s*(\d+)", text)
        self.assertEqual([int(w) for w in found], [model.read_wait()])

    def test_missing_or_garbled(self):
        for text in ("module sar_ctrl;\n", "parameter int WAIT = x8\n", "parameter int WAIT = 0\n",
                     "parameter int WAIT = 8\nparameter int WAIT = 9\n"):
            with self.assertRaises(model.ModelError, msg=text):
                model.read_wait(self.write(text))
        with self.assertRaises(model.ModelError):
            model.read_wait(Path("/nonexistent/sar_ctrl.sv"))


class Mismatch(unittest.TestCase):
    def folder(self, enobs):
        d = Path(tempfile.mkdtemp())
        for i, e in enumerate(enobs, start=1):
            r = d / "spec" / "mismatch" / f"ff_hot_sample_{i}"
            r.mkdir(parents=True)
            (r / "command.log").write_text(f"model: corner ff_hot\nsndr_db = 60.1\nenob = {e}\n")
        return d

    def test_least_and_median_both_orders(self):
        a = [9.71, 9.52, 9.66, 9.60, 9.70]
        self.assertEqual(mismatch.least_and_median(a), (9.52, 9.66, 1))
        self.assertEqual(mismatch.least_and_median(a[::-1]), (9.52, 9.66, 3))

    def test_summary(self):
        # eleven samples, the least in sample 10 (sorted by number, not by name)
        enobs = [9.7, 9.6, 9.5, 9.72, 9.71, 9.69, 9.68, 9.67, 9.66, 9.1, 9.65]
        least, median = mismatch.summary(self.folder(enobs), 11)
        self.assertEqual((least, median), (9.1, 9.67))

    def test_summary_wrong_count(self):
        with self.assertRaises(model.ModelError):
            mismatch.summary(self.folder([9.7, 9.6]), 3)

    def test_garbled_or_missing(self):
        d = self.folder([9.7, 9.6])
        (d / "spec" / "mismatch" / "ff_hot_sample_2" / "command.log").write_text("enob = 9.x\n")
        with self.assertRaises(model.ModelError):
            mismatch.summary(d)
        (d / "spec" / "mismatch" / "ff_hot_sample_2" / "command.log").write_text("enob = 9.6\nenob = 9.7\n")
        with self.assertRaises(model.ModelError):
            mismatch.summary(d)
        (d / "spec" / "mismatch" / "ff_hot_sample_2" / "command.log").unlink()
        with self.assertRaises(model.ModelError):
            mismatch.summary(d)
        with self.assertRaises(model.ModelError):
            mismatch.summary(Path(tempfile.mkdtemp()))

    def test_weight_errors(self):
        # MSB side of 31 units and CS; bit 9 one unit heavy: +1 unit of 32 LSB, less its share of it
        p = {f"p_c{k}": 30e-15 * (1 << (k - 5)) for k in range(5, 10)}
        p["p_cs"] = 30e-15
        self.assertAlmostEqual(max(abs(v) for v in mismatch.weight_errors(p, "p").values()), 0.0, delta=1e-9)
        p["p_c9"] += 30e-15
        err = mismatch.weight_errors(p, "p")
        self.assertAlmostEqual(err[9], (17 / 33 * 32 - 16) * 32, delta=1e-9)
        self.assertAlmostEqual(err[5], (1 / 33 * 32 - 1) * 32, delta=1e-9)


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
