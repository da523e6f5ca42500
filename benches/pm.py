#!/usr/bin/env python3
"""Phase margin of the reference buffer's loop gain (post script of bench bufloop).

benches/bufloop.sp writes bufloop_t.dat into its run folder ($SIGNOFF_DIR): a header line
"frequency tre tim", then one line per frequency with the real and imaginary parts of the loop
gain T = -v(out)/v(inn). This script prints

    pm_deg = N    180 + phase of T at the unity-gain crossing
    fu_mhz = N    the unity-gain frequency
    gain_db = N   |T| at the lowest frequency, in dB

The crossing is interpolated linearly in (log f, dB); the phase is unwrapped from the lowest
frequency, where it must lie within +-90 deg (negative feedback at DC), and interpolated in log f
at the crossing. It prints no figure and exits non-zero on a missing or garbled file, on
frequencies that do not rise, on a loop that is not negative feedback at DC, on no crossing, or on
more than one crossing.

Usage: python3 benches/pm.py [FILE]   (default: $SIGNOFF_DIR/bufloop_t.dat)
"""
import math
import os
import sys

DATA_NAME = "bufloop_t.dat"
HEADER = ["frequency", "tre", "tim"]
MIN_POINTS = 10


class PmError(Exception):
    """The data can't give a phase margin."""


def read_loop(path):
    """Return (freqs, re, im) from a bufloop data file; raise PmError on anything unexpected."""
    try:
        with open(path, encoding="ascii") as fh:
            lines = [ln.split() for ln in fh if ln.strip()]
    except (OSError, UnicodeDecodeError) as exc:
        raise PmError(f"can't read {path}: {exc}") from exc
    if not lines or lines[0] != HEADER:
        raise PmError(f"{path}: first line is not '{' '.join(HEADER)}'")
    freqs, res, ims = [], [], []
    for num, fields in enumerate(lines[1:], start=2):
        if len(fields) != 3:
            raise PmError(f"{path}:{num}: expected 3 numbers, got {len(fields)} fields")
        try:
            f, re_, im_ = (float(x) for x in fields)
        except ValueError as exc:
            raise PmError(f"{path}:{num}: not a number ({exc})") from exc
        if not all(math.isfinite(v) for v in (f, re_, im_)):
            raise PmError(f"{path}:{num}: value is not finite")
        if f <= 0 or (freqs and f <= freqs[-1]):
            raise PmError(f"{path}:{num}: frequency {f} does not rise above {freqs[-1] if freqs else 0}")
        freqs.append(f)
        res.append(re_)
        ims.append(im_)
    if len(freqs) < MIN_POINTS:
        raise PmError(f"{path}: only {len(freqs)} points")
    return freqs, res, ims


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
    if len(argv) > 2:
        print("usage: pm.py [FILE]", file=sys.stderr)
        return 2
    if len(argv) == 2:
        path = argv[1]
    else:
        run_dir = os.environ.get("SIGNOFF_DIR")
        if not run_dir:
            print("pm.py: SIGNOFF_DIR is not set and no file was given", file=sys.stderr)
            return 2
        path = os.path.join(run_dir, DATA_NAME)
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
