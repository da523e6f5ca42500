#!/usr/bin/env python3
"""Test inputs of tests/test_trim.py."""
# usage: python3 tests/cases/trim_make.py (writes trim_*.dat beside it)
from pathlib import Path

HERE = Path(__file__).resolve().parent
VDD = 1.8
TCLK = 62.5e-9
T0 = 100e-9             # first CLKC rise, mid-edge
SPAN = 30e-3
NSTEP = 11
CHECK = 0.1e-3


def bisection_rows(decide, nstep=NSTEP, checks=True, lead=0):
    """Rows (t, clkc, q, dif) of a comparator clocked at 16 MHz (1 ns edges, high 31.25 ns, Q taking
    each decision 2 ns after CLKC rises and holding it) whose input starts at 0 and moves, 3 to 13 ns
    after each fall, down by SPAN / 2**(k+1) after Q = 1 and up after Q = 0; after the last of nstep
    decisions, two checks at the estimate + CHECK and - CHECK; lead decisions (1 0 1 ..) before
    them at -5 mV, which the search starts after. decide(k, x, previous decision) -> 0/1."""
    rows = [(0.0, 0.0, 0.0, -5e-3 if lead else 0.0)]
    q, prev = 0.0, None
    for j in range(lead):
        tr = T0 + j * TCLK
        new = VDD * ((j + 1) % 2)
        for t, ck, qq in ((tr - 0.5e-9, 0.0, q), (tr + 0.5e-9, VDD, q), (tr + 2.1e-9, VDD, new),
                          (tr + 30.75e-9, VDD, new), (tr + 31.75e-9, 0.0, new)):
            rows.append((t, ck, qq, -5e-3))
        q = new
    if lead:
        rows.append((T0 + lead * TCLK - 20e-9, 0.0, q, 0.0))
    x = 0.0
    n = nstep + 2 if checks else nstep
    for k in range(n):
        tr = T0 + (lead + k) * TCLK
        d = decide(k, x, prev)
        new = VDD * d
        for t, ck, qq in ((tr - 0.5e-9, 0.0, q), (tr + 0.5e-9, VDD, q), (tr + 1.9e-9, VDD, q),
                          (tr + 2.1e-9, VDD, new), (tr + 30.75e-9, VDD, new),
                          (tr + 31.75e-9, 0.0, new)):
            rows.append((t, ck, qq, x))
        q, prev = new, d
        dv = 0.0
        if k < nstep:
            dv += (-1 if d else 1) * SPAN / 2 ** (k + 1)
        if checks and k == nstep - 1:
            dv += CHECK
        if checks and k == nstep:
            dv -= 2 * CHECK
        if dv:
            rows.append((tr + 34.25e-9, 0.0, q, x))
            x += dv
            rows.append((tr + 44.25e-9, 0.0, q, x))
    rows.append((T0 + (lead + n) * TCLK - 10e-9, 0.0, q, x))
    return rows


def threshold_rule(theta):
    return lambda k, x, prev: 1 if x > theta else 0


def wrong_at(theta, step):
    """A comparator that decides once the wrong way, at the given step."""
    return lambda k, x, prev: (1 if x > theta else 0) ^ (k == step)


def history_rule(theta, shift):
    """A comparator whose threshold moves by +shift after a 1 and -shift after a 0."""
    def decide(k, x, prev):
        th = theta if prev is None else theta + (shift if prev else -shift)
        return 1 if x > th else 0
    return decide


def write(name, header, rows, garble=False):
    lines = [" " + " ".join(header)]
    for i, r in enumerate(rows):
        line = " ".join(f"{v:.9e}" for v in r)
        if garble and i == 20:
            line = " ".join(line.split()[:3])
        if garble and i == 40:
            line = line.replace(line.split()[2], "nan?", 1)
        lines.append(line)
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"trim_make: {name}, {len(rows)} rows")


def ctrl_rows(code, hs_falls=True, late=None):
    """Rows (t, hs, trim4..trim0) of the controller: HS up at 1.7 us, trial codes every 125 ns,
    HS down at 3.21 us with TRIM at code; late = (time, code): TRIM changes again after HS fell."""
    def level(c, k):
        return VDD if c >> k & 1 else 0.0
    rows = []
    trials = [16, 24, 20, 18, 19, 19, 19, 19, 20, 20, 20]
    t = 0.0
    while t < 3.3e-6 + 1e-12:
        hs = VDD if 1.7e-6 <= t < 3.21e-6 or (not hs_falls and t >= 1.7e-6) else 0.0
        if t < 1.7e-6:
            c = 16
        elif t < 3.21e-6:
            c = trials[min(int((t - 1.7e-6) / 125e-9), len(trials) - 1)]
        else:
            c = code
        if late and t >= late[0]:
            c = late[1]
        rows.append((t, hs) + tuple(level(c, k) for k in range(4, -1, -1)))
        t += 5e-9
    return rows


def main():
    wave = ["time", "v(clkc)", "v(q)", "v(dif)"]
    write("trim_bisect_pos.dat", wave, bisection_rows(threshold_rule(2.80e-3)))
    write("trim_bisect_neg.dat", wave, bisection_rows(threshold_rule(-11.30e-3)))
    # just above the first input (0 V): every decision after it is 1, the bracket ends on 0 V
    write("trim_bisect_near0.dat", wave, bisection_rows(threshold_rule(0.027e-3)))
    write("trim_bisect_history.dat", wave, bisection_rows(history_rule(0.60e-3, 0.015e-3)))
    write("trim_bisect_wrong.dat", wave, bisection_rows(wrong_at(2.80e-3, 4)))
    write("trim_bisect_nocheck.dat", wave, bisection_rows(threshold_rule(2.80e-3), checks=False))
    write("trim_bisect_above.dat", wave, bisection_rows(threshold_rule(40e-3)))
    write("trim_bisect_below.dat", wave, bisection_rows(threshold_rule(-40e-3)))
    write("trim_bisect_short.dat", wave, bisection_rows(threshold_rule(2.80e-3), nstep=8))
    write("trim_bisect_late.dat", wave, bisection_rows(threshold_rule(2.80e-3), lead=5))
    write("trim_bisect_garbled.dat", wave, bisection_rows(threshold_rule(2.80e-3)), garble=True)
    ctrl = ["time", "v(hs)"] + [f"v(trim{k})" for k in range(4, -1, -1)]
    write("trim_ctrl_13.dat", ctrl, ctrl_rows(13))
    write("trim_ctrl_nofall.dat", ctrl, ctrl_rows(13, hs_falls=False))
    write("trim_ctrl_moves.dat", ctrl, ctrl_rows(13, late=(3.25e-6, 14)))
    write("trim_ctrl_garbled.dat", ctrl, ctrl_rows(13), garble=True)


if __name__ == "__main__":
    main()
