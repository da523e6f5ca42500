#!/usr/bin/env python3
"""refsettle: VREFBUF error 125 ns after each CDAC step."""
import math
import sys

import wrdata

DATA_NAME = "refsettle.dat"
HEADER = ["time", "vb", "samp", "dp9"]
MIN_POINTS = 20
# 125 ns from a code edge to CLKC's rise (architecture: timing)
T_STROBE = 125e-9
# 1 LSB = 2 * 1.2 V / 1024, the input range over the codes
LSB = 2 * 1.2 / 1024
# steps: name, logic column, direction of its edge
STEPS = [("msb", "samp", "fall"), ("b8", "dp9", "fall"), ("reset", "samp", "rise")]


class SettleError(Exception):
    """The data can't give the settling errors."""


def read_wave(path):
    """Columns of a refsettle.dat file by name; raise SettleError on anything unexpected."""
    cols = wrdata.read(path, HEADER, SettleError, MIN_POINTS)
    if cols["time"][0] != 0.0:
        raise SettleError(f"{path}: the first point is at {cols['time'][0]} s, not at the operating point (0 s)")
    return cols


def crossing(t, v, edge, after):
    """Time of the first edge ('rise' or 'fall') of v through half its high level after time 'after'."""
    thr = max(v) / 2
    if thr <= 0.0:
        raise SettleError("a logic column never rises above 0 V")
    for k in range(len(t) - 1):
        if t[k + 1] <= after:
            continue
        a, b = v[k], v[k + 1]
        hit = (a >= thr > b) if edge == "fall" else (a < thr <= b)
        if hit:
            tc = t[k] + (thr - a) / (b - a) * (t[k + 1] - t[k])
            if tc > after:
                return tc
    return None


def value_at(t, v, when):
    """v at time 'when', linear between points."""
    return wrdata.value_at(t, v, when, SettleError)


def settle(cols):
    """Per step (name, edge time, signed error in V) and the worst error in LSB."""
    t, vb = cols["time"], cols["vb"]
    v0 = vb[0]
    out = []
    after = -1.0
    for name, col, edge in STEPS:
        te = crossing(t, cols[col], edge, after)
        if te is None:
            raise SettleError(f"step {name}: no {edge} of {col} after {max(after, 0.0) * 1e9:.1f} ns")
        err = value_at(t, vb, te + T_STROBE) - v0
        out.append((name, te, err))
        after = te
    worst = max(abs(e) for _, _, e in out) / LSB
    return out, worst


def main(argv):
    path = wrdata.data_path(argv, "settle.py", DATA_NAME)
    if path is None:
        return 2
    try:
        steps, worst = settle(read_wave(path))
    except SettleError as exc:
        print(f"settle.py: {exc}", file=sys.stderr)
        return 1
    for name, te, err in steps:
        print(f"t_{name}_ns = {te * 1e9:.3f}")
        print(f"err_{name}_mv = {err * 1e3:.5f}")
        print(f"err_{name}_lsb = {abs(err) / LSB:.5f}")
    print(f"err_lsb = {worst:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
