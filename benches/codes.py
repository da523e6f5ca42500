#!/usr/bin/env python3
"""Codes of the whole-converter benches, read from their waveforms (post script of dc and wake).

    python3 benches/codes.py dc   [DIR]    code and err_lsb of the first code
    python3 benches/codes.py wake [DIR]    wake_us: the worse wake, WAKE rise to the first VALID
                                           from which every code is within TOL_LSB of the target

DIR defaults to $SIGNOFF_DIR. The deck leaves there:
    codes.dat   ngspice wrdata with wr_singlescale and wr_vecnames: time, v(wake), v(valid),
                v(dout9) .. v(dout0)
    target.txt  the target code (the centre of which the input sits at)
The logic threshold is half the highest WAKE level seen (WAKE is driven from the supply).
A code is read at the middle of its VALID pulse. Any missing or garbled input, a run with no VALID,
or (wake) a wake with no run of correct codes prints no figure and exits with status 1.
"""
import os
import sys

TOL_LSB = 2          # the dc and wake rows' tolerance on a code
BITS = 10


class CodesError(Exception):
    pass


def read_wrdata(path):
    """Columns of a wrdata file with a header line of vector names, as a dict of lists."""
    try:
        with open(path) as f:
            lines = [line.split() for line in f if line.strip()]
    except OSError as e:
        raise CodesError(f"{path}: {e.strerror}")
    if len(lines) < 3:
        raise CodesError(f"{path}: fewer than two data rows")
    names = [n.lower() for n in lines[0]]
    want = ["time", "v(wake)", "v(valid)"] + [f"v(dout{i})" for i in range(BITS - 1, -1, -1)]
    if names != want:
        raise CodesError(f"{path}: columns {names}, expected {want}")
    cols = {n: [] for n in names}
    for k, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise CodesError(f"{path}:{k}: {len(row)} fields, expected {len(names)}")
        try:
            values = [float(x) for x in row]
        except ValueError:
            raise CodesError(f"{path}:{k}: not a number")
        for n, v in zip(names, values):
            cols[n].append(v)
    t = cols["time"]
    if any(b <= a for a, b in zip(t, t[1:])):
        raise CodesError(f"{path}: time does not increase")
    return cols


def crossings(t, v, level, rising):
    """Times where v crosses level upward (rising) or downward, by linear interpolation."""
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        if (rising and a < 0 <= b) or (not rising and a >= 0 > b):
            out.append(t[i - 1] + (t[i] - t[i - 1]) * a / (a - b))
    return out


def value_at(t, v, x):
    """v at time x, by linear interpolation."""
    if not t[0] <= x <= t[-1]:
        raise CodesError(f"no sample at t = {x:.4g} s")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= x:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[lo]
    return v[lo] + (v[hi] - v[lo]) * (x - t[lo]) / (t[hi] - t[lo])


def codes(cols):
    """(time of VALID's rise, code) for each complete VALID pulse."""
    t = cols["time"]
    top = max(cols["v(wake)"])
    if top <= 0:
        raise CodesError("WAKE never rises: no logic level to judge by")
    level = top / 2
    rises = crossings(t, cols["v(valid)"], level, True)
    falls = crossings(t, cols["v(valid)"], level, False)
    out = []
    for r in rises:
        after = [f for f in falls if f > r]
        if not after:
            break                              # pulse cut off by the end of the run
        mid = (r + after[0]) / 2
        code = 0
        for i in range(BITS - 1, -1, -1):
            code = 2 * code + (value_at(t, cols[f"v(dout{i})"], mid) > level)
        out.append((r, code))
    return out


def dc_error(found, target):
    """The first code and its error in LSB."""
    if not found:
        raise CodesError("no VALID in the run")
    code = found[0][1]
    return code, abs(code - target)


def wake_time(cols, found, target, tol=TOL_LSB):
    """The worse of the wakes: WAKE rise to the first VALID from which every code up to the next
    wake is within tol of target. A wake with no such VALID is an error."""
    t = cols["time"]
    level = max(cols["v(wake)"]) / 2
    wakes = crossings(t, cols["v(wake)"], level, True)
    if not wakes:
        raise CodesError("WAKE never rises")
    worst = None
    for k, w in enumerate(wakes):
        end = wakes[k + 1] if k + 1 < len(wakes) else float("inf")
        seg = [(tv, c) for tv, c in found if w < tv < end]
        first = None
        for j in range(len(seg)):
            if all(abs(c - target) <= tol for _, c in seg[j:]):
                first = seg[j][0]
                break
        if first is None:
            raise CodesError(f"wake {k + 1} at {w * 1e6:.3f} us: no VALID from which every code is "
                             f"within {tol} LSB of {target} (codes {[c for _, c in seg]})")
        worst = max(worst or 0.0, first - w)
    return worst


def read_target(folder):
    path = os.path.join(folder, "target.txt")
    try:
        with open(path) as f:
            text = f.read().split()
    except OSError as e:
        raise CodesError(f"{path}: {e.strerror}")
    if len(text) != 1:
        raise CodesError(f"{path}: expected one number")
    try:
        value = float(text[0])
    except ValueError:
        raise CodesError(f"{path}: not a number")
    if value != int(value) or not 0 <= value < 2 ** BITS:
        raise CodesError(f"{path}: {text[0]} is not a {BITS}-bit code")
    return int(value)


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in ("dc", "wake"):
        print(__doc__, file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("codes.py: no folder (SIGNOFF_DIR unset)", file=sys.stderr)
        return 1
    try:
        target = read_target(folder)
        cols = read_wrdata(os.path.join(folder, "codes.dat"))
        found = codes(cols)
        if argv[1] == "dc":
            code, err = dc_error(found, target)
            print(f"code = {code}")
            print(f"err_lsb = {err}")
        else:
            wake = wake_time(cols, found, target)
            print(f"codes_seen = {len(found)}")
            print(f"wake_us = {wake * 1e6:.4f}")
    except CodesError as e:
        print(f"codes.py: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
