#!/usr/bin/env python3
"""Known-answer inputs of tests/test_settle.py."""
import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))
# the layout of refsettle.sp's wrdata (wr_singlescale, wr_vecnames); SAMP and DP9 as its sources;
# VREFBUF (vb) 1.2 V plus a decaying exponential from the 50 % point of each edge
VDD = 1.8
V0 = 1.2
LSB = 2 * 1.2 / 1024
T_END = 1000e-9
# 50 % points of the bench's edges: MSB trial, bit 8, the jump to code 1023 (not judged), reset
T_MSB, T_B8, T_JUMP, T_RESET = 80.5e-9, 268.0e-9, 455.5e-9, 830.5e-9

# steps as (edge time, amplitude in V, tau in s); amplitude from the wanted error 125 ns later
def _amp(err_lsb, tau):
    return err_lsb * LSB * math.exp(125e-9 / tau)


MSB_WORST = [(T_MSB, _amp(-0.3, 20e-9), 20e-9), (T_B8, _amp(0.1, 25e-9), 25e-9),
             (T_JUMP, -0.08, 15e-9), (T_RESET, _amp(-0.05, 30e-9), 30e-9)]
RESET_WORST = [(T_MSB, _amp(-0.1, 20e-9), 20e-9), (T_B8, _amp(0.05, 25e-9), 25e-9),
               (T_JUMP, 0.06, 15e-9), (T_RESET, _amp(0.4, 30e-9), 30e-9)]


def vb(t, steps):
    v = V0
    for te, a, tau in steps:
        if t >= te:
            v += a * math.exp(-(t - te) / tau)
    return v


def pwl(t, points):
    """A piecewise-linear source as ngspice's pwl: (time, value) pairs, flat after the last."""
    if t <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t <= t1:
            return v0 + (t - t0) / (t1 - t0) * (v1 - v0)
    return points[-1][1]


SAMP = [(0, VDD), (80e-9, VDD), (81e-9, 0), (830e-9, 0), (831e-9, VDD)]
DP9 = [(0, 0), (80e-9, 0), (81e-9, VDD), (267.5e-9, VDD), (268.5e-9, 0), (455e-9, 0), (456e-9, VDD),
       (830e-9, VDD), (831e-9, 0)]


def times():
    """A 5 ns grid with the edges' corners and each strobe (edge + 125 ns) on it."""
    pts = {round(k * 5e-9, 15) for k in range(int(T_END / 5e-9) + 1)}
    for t, _ in SAMP + DP9:
        pts.add(round(t, 15))
    for te in (T_MSB, T_B8, T_JUMP, T_RESET):
        pts.add(round(te, 15))
        pts.add(round(te + 125e-9, 15))
    return sorted(p for p in pts if p <= T_END)


def table(steps, samp=SAMP):
    lines = [" time              vb                samp              dp9              "]
    for t in times():
        lines.append(f" {t:.10e}  {vb(t, steps):.10e}  {pwl(t, samp):.10e}  {pwl(t, DP9):.10e} ")
    return lines


def write(name, lines):
    with open(os.path.join(HERE, name), "w", encoding="ascii") as fh:
        fh.write("\n".join(lines) + "\n")


def main():
    # the MSB step's error is the worst, then the reset step's
    msb = table(MSB_WORST)
    write("settle_msb.dat", msb)
    write("settle_reset.dat", table(RESET_WORST))
    # one line cut short and one number mangled
    garbled = list(msb)
    garbled[40] = " ".join(garbled[40].split()[:3])
    garbled[150] = garbled[150].replace("e-0", "x-0", 1)
    write("settle_garbled.dat", garbled)
    # SAMP stays high: no step
    write("settle_no_edge.dat", table(MSB_WORST, samp=[(0, VDD)]))
    # cut at 900 ns, before the reset step's strobe at 955.5 ns
    write("settle_short.dat", msb[:1] + [ln for ln in msb[1:] if float(ln.split()[0]) <= 900e-9])
    # no point at 0 s, the operating point
    write("settle_late.dat", msb[:1] + msb[2:])
    # settle_missing.dat is never written
    missing = os.path.join(HERE, "settle_missing.dat")
    if os.path.exists(missing):
        os.remove(missing)


if __name__ == "__main__":
    main()
