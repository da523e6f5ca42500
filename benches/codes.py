#!/usr/bin/env python3
"""Codes of the whole-converter benches, read from their waveforms."""
import os
import sys

import wrdata

TOL_LSB = 2          # the dc and wake rows' tolerance on a code
BITS = 10


class CodesError(Exception):
    pass


def read_table(path, want):
    """Columns of a wrdata file whose header must be want."""
    return wrdata.read(path, want, CodesError)


def read_wrdata(path):
    """codes.dat: time, WAKE, VALID, DOUT9..DOUT0."""
    return read_table(path, ["time", "v(wake)", "v(valid)"] + [f"v(dout{i})" for i in range(BITS - 1, -1, -1)])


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
    return wrdata.value_at(t, v, x, CodesError)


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


NODES = ["time", "v(xdut.xa.lp)", "v(xdut.xa.ln)"] + [f"v(xdut.trim{i})" for i in range(4, -1, -1)] + \
    ["v(xdut.xa.vrefbuf)", "v(vrefin)"]


def read_nodes(path):
    """nodes.dat: time, both halves' node L, TRIM4..TRIM0, VREFBUF and VREFIN."""
    return read_table(path, NODES)


def trim_code(nodes, when, level):
    """The trim code on TRIM4..TRIM0 at time when."""
    code = 0
    for i in range(4, -1, -1):
        code = 2 * code + (value_at(nodes["time"], nodes[f"v(xdut.trim{i})"], when) > level)
    return code


def vref_error(nodes, when):
    """VREFBUF - VREFIN at time when: the buffer's offset, which sets the converter's gain."""
    t = nodes["time"]
    return value_at(t, nodes["v(xdut.xa.vrefbuf)"], when) - value_at(t, nodes["v(vrefin)"], when)


def l_range(nodes):
    """Lowest and highest voltage of either half's node L over the run."""
    both = nodes["v(xdut.xa.lp)"] + nodes["v(xdut.xa.ln)"]
    return min(both), max(both)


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


USAGE = """usage: codes.py dc|wake [DIR]    (DIR defaults to $SIGNOFF_DIR)
  dc    code, err_lsb, trim_code and node L's range of the first code (codes.dat, nodes.dat)
  wake  codes_seen, wake_us (codes.dat)"""


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in ("dc", "wake"):
        print(USAGE, file=sys.stderr)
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
            nodes = read_nodes(os.path.join(folder, "nodes.dat"))
            level = max(cols["v(wake)"]) / 2
            lo, hi = l_range(nodes)
            print(f"code = {code}")
            print(f"err_lsb = {err}")
            print(f"trim_code = {trim_code(nodes, found[0][0], level)}")
            print(f"l_min_v = {lo:.3f}")
            print(f"l_max_v = {hi:.3f}")
            print(f"vref_err_mv = {vref_error(nodes, found[0][0]) * 1e3:.3f}")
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
