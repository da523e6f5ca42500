#!/usr/bin/env python3
"""Types out the known-answer inputs of tests/test_pm.py (benches/pm.py) in tests/cases/.

Each file has the layout that benches/bufloop.sp writes with ngspice's wrdata (wr_singlescale,
wr_vecnames): a header " frequency tre tim", then frequency, Re T, Im T, 50 points a decade from
10 Hz to 2 GHz, as the bench sweeps. The loops are analytic pole products, so the test can work out
fu and the margin in closed form (two poles) or by bisection on the exact magnitude (three poles):

  pm_two_pole.dat      T = A0 / ((1 + s/w1)(1 + s/w2)), A0 = 3000, f1 = 4 kHz, f2 = 15 MHz
  pm_three_pole.dat    A0 = 3000, f1 = 4 kHz, f2 = f3 = 5 MHz: the phase passes -180 deg below fu,
                       so the margin is negative and only an unwrapped phase gives it
  pm_sign.dat          the two-pole loop with its sign swapped (positive feedback at DC)
  pm_no_crossing.dat   A0 = 1e9 with poles above the sweep: |T| > 1 everywhere
  pm_low_gain.dat      A0 = 0.5: |T| < 1 everywhere
  pm_three_cross.dat   the two-pole loop times a resonance at 100 MHz (Q = 50) that lifts |T|
                       back above 1 after fu: three crossings
  pm_garbled.dat       the two-pole file with one line cut short and one number mangled
  pm_missing.dat       never written: the test checks that it does not exist

Run: python3 tests/cases/pm_make.py   (writes beside itself)
"""
import cmath
import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))


def freqs():
    """50 points a decade, 10 Hz to 2 GHz, as in bufloop.sp's 'ac dec 50 10 2G'."""
    n = int(round(50 * math.log10(2e9 / 10))) + 1
    return [10.0 * 10 ** (k / 50.0) for k in range(n) if 10.0 * 10 ** (k / 50.0) <= 2e9 * (1 + 1e-9)]


def poles(a0, fps):
    """T(f) for a DC gain a0 and real poles at fps (Hz)."""
    def t(f):
        s = 2j * math.pi * f
        v = complex(a0)
        for fp in fps:
            v /= 1 + s / (2 * math.pi * fp)
        return v
    return t


TWO_POLE = dict(a0=3000.0, fps=[4e3, 15e6])
THREE_POLE = dict(a0=3000.0, fps=[4e3, 5e6, 5e6])


def resonance(f0, q):
    """1 + a second-order band-pass bump: lifts |T| near f0."""
    def r(f):
        s = 2j * math.pi * f
        w0 = 2 * math.pi * f0
        return 1 + 200.0 * (s * w0 / q) / (s * s + s * w0 / q + w0 * w0)
    return r


def table(tfun):
    lines = [" frequency         tre               tim              "]
    for f in freqs():
        v = tfun(f)
        lines.append(f" {f:.10e}  {v.real:.10e}  {v.imag:.10e} ")
    return "\n".join(lines) + "\n"


def cases():
    two = poles(**TWO_POLE)
    res = resonance(100e6, 50.0)
    good = table(two)
    garbled = good.splitlines(keepends=True)
    garbled[120] = " ".join(garbled[120].split()[:2]) + "\n"
    garbled[200] = garbled[200].replace("e+0", "e+O", 1)
    return {
        "pm_two_pole.dat": good,
        "pm_three_pole.dat": table(poles(**THREE_POLE)),
        "pm_sign.dat": table(lambda f: -two(f)),
        "pm_no_crossing.dat": table(poles(1e9, [1e10, 2e10])),
        "pm_low_gain.dat": table(poles(0.5, [4e3])),
        "pm_three_cross.dat": table(lambda f: two(f) * res(f)),
        "pm_garbled.dat": "".join(garbled),
    }


def main():
    for name, text in cases().items():
        with open(os.path.join(HERE, name), "w", encoding="ascii") as fh:
            fh.write(text)


if __name__ == "__main__":
    main()
