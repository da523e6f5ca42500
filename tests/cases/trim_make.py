#!/usr/bin/env python3
"""Writes the test inputs of tests/test_trim.py (trim_*.dat here), in the format benches/trim.py reads:
ngspice wrdata with wr_singlescale and wr_vecnames, columns time v(clkc) v(q) v(dif).
A comparator clocked at 16 MHz (CLKC rises at 100 ns + k * 62.5 ns, 1 ns edges, high for half a period)
sees a differential ramp; Q takes each decision 2 ns after CLKC rises and holds it.
  trim_known.dat      ramp -2 .. +2 mV in 100 steps, Q = 1 from the first input above +0.734 mV
                      (threshold read as the midpoint of 0.72 and 0.76 mV: +0.74 mV)
  trim_known_neg.dat  the same ramp, flip above -1.37 mV (midpoint of -1.40 and -1.36: -1.38 mV)
  trim_chatter.dat    the same ramp, decisions 0 1 0 1 at +0.40 +0.44 +0.48 +0.52 mV, then 1
                      (midpoints 0.42, 0.46, 0.50: +0.46 mV)
  trim_noflip.dat     the same ramp, Q always 0
  trim_above.dat      the same ramp, Q always 1 (the ramp starts above the threshold)
  trim_garbled.dat    trim_known.dat with one row cut short and one field not a number
Run from anywhere: python3 tests/cases/trim_make.py
"""
from pathlib import Path

HERE = Path(__file__).resolve().parent
VDD = 1.8
TCLK = 62.5e-9
T0 = 100e-9
N = 100
VA, VB = -2e-3, 2e-3


def vin(k):
    return VA + (VB - VA) * k / N


def wave(decide):
    """Rows (t, clkc, q, dif) for decisions decide(k) -> 0/1 at the inputs vin(k), k = 0..N."""
    rows = []
    q = 0.0

    def dif(t):
        if t <= T0:
            return VA
        return VA + (VB - VA) * min(t - T0, N * TCLK) / (N * TCLK)

    rows.append((0.0, 0.0, q, dif(0.0)))
    for k in range(N + 1):
        tr = T0 + k * TCLK
        new = VDD * decide(k)
        for t, ck, qq in ((tr - 0.5e-9, 0.0, q), (tr + 0.5e-9, VDD, q), (tr + 1.9e-9, VDD, q),
                          (tr + 2.1e-9, VDD, new), (tr + 30.75e-9, VDD, new), (tr + 31.75e-9, 0.0, new)):
            rows.append((t, ck, qq, dif(t)))
        q = new
    rows.append((T0 + (N + 1) * TCLK, 0.0, q, dif(T0 + (N + 1) * TCLK)))
    return rows


def write(name, rows, garble=False):
    lines = [" time v(clkc) v(q) v(dif)"]
    for i, r in enumerate(rows):
        line = " ".join(f"{x:.9e}" for x in r)
        if garble and i == 40:
            line = " ".join(line.split()[:3])
        if garble and i == 80:
            line = line.replace(line.split()[2], "nan?", 1)
        lines.append(line)
    (HERE / name).write_text("\n".join(lines) + "\n")


def main():
    known = wave(lambda k: 1 if vin(k) > 0.734e-3 else 0)
    write("trim_known.dat", known)
    write("trim_known_neg.dat", wave(lambda k: 1 if vin(k) > -1.37e-3 else 0))
    pattern = {60: 0, 61: 1, 62: 0, 63: 1}          # vin 0.40, 0.44, 0.48, 0.52 mV
    write("trim_chatter.dat", wave(lambda k: pattern.get(k, 1 if k > 63 else 0)))
    write("trim_noflip.dat", wave(lambda k: 0))
    write("trim_above.dat", wave(lambda k: 1))
    write("trim_garbled.dat", known, garble=True)


if __name__ == "__main__":
    main()
