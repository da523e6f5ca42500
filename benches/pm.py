#!/usr/bin/env python3
"""Phase margin of the reference buffer's loop gain."""
import math
import sys

import wrdata

DATA_NAME = "bufloop_t.dat"
HEADER = ["frequency", "tre", "tim"]
MIN_POINTS = 10


class PmError(Exception):
    """The data can't give a phase margin."""


def read_loop(path):
    """Return (freqs, re, im) from a bufloop data file; raise PmError on anything unexpected."""
    cols = wrdata.read(path, HEADER, PmError, MIN_POINTS)
    if cols["frequency"][0] <= 0:
        raise PmError(f"{path}: frequency {cols['frequency'][0]} is not above 0")
    return cols["frequency"], cols["tre"], cols["tim"]


def unwrap_deg(phases):
    """Continuous phase: remove the 360 deg jumps between neighbours."""
    out = [phases[0]]
    for p in phases[1:]:
        prev = out[-1]
        p += 360.0 * round((prev - p) / 360.0)
        out.append(p)
    return out


def phase_margin(freqs, res, ims):
    """Return (pm_deg, fu_hz, gain_db) of the loop gain; raise PmError if there is no single crossing."""
    mags = [math.hypot(r, i) for r, i in zip(res, ims)]
    if any(m == 0.0 for m in mags):
        raise PmError("|T| is zero at some frequency")
    db = [20.0 * math.log10(m) for m in mags]
    phase = unwrap_deg([math.degrees(math.atan2(i, r)) for r, i in zip(res, ims)])
    if abs(phase[0]) >= 90.0:
        raise PmError(f"phase at the lowest frequency is {phase[0]:.1f} deg: not negative feedback at DC")
    if db[0] <= 0.0:
        raise PmError(f"|T| at the lowest frequency is {db[0]:.2f} dB: no unity-gain crossing")
    crossings = []
    for k in range(len(db) - 1):
        a, b = db[k], db[k + 1]
        if a == 0.0:
            crossings.append(k)
        elif (a > 0.0) != (b > 0.0) and b != 0.0:
            crossings.append(k)
    if db[-1] == 0.0:
        crossings.append(len(db) - 1)
    if not crossings:
        raise PmError(f"|T| never falls to 1 (last point {db[-1]:.2f} dB at {freqs[-1]:.4g} Hz)")
    if len(crossings) > 1:
        where = ", ".join(f"{freqs[k]:.4g} Hz" for k in crossings)
        raise PmError(f"{len(crossings)} unity-gain crossings (near {where})")
    k = crossings[0]
    if k == len(db) - 1 or db[k] == 0.0:
        frac = 0.0
    else:
        frac = db[k] / (db[k] - db[k + 1])
    k1 = min(k + 1, len(db) - 1)
    lf = math.log10(freqs[k]) + frac * (math.log10(freqs[k1]) - math.log10(freqs[k]))
    fu = 10.0 ** lf
    ph = phase[k] + frac * (phase[k1] - phase[k])
    return 180.0 + ph, fu, db[0]


def main(argv):
    path = wrdata.data_path(argv, "pm.py", DATA_NAME)
    if path is None:
        return 2
    try:
        pm, fu, gain = phase_margin(*read_loop(path))
    except PmError as exc:
        print(f"pm.py: {exc}", file=sys.stderr)
        return 1
    print(f"pm_deg = {pm:.4f}")
    print(f"fu_mhz = {fu / 1e6:.5f}")
    print(f"gain_db = {gain:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
