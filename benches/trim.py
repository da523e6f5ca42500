#!/usr/bin/env python3
"""trim: command bench of the comparator's offset trim (rows comp_offset and comp_offset_raw).

signoff runs it from the project's root, once for each corner and mismatch sample, with SIGNOFF_CORNER,
SIGNOFF_VDD, SIGNOFF_SEED, SIGNOFF_DIR (the work folder), SIGNOFF_HEADER (models, corner, temperature,
seed, .param vdd/vref, mismatch on) and SIGNOFF_NETLIST (the cells' netlists) set. Two decks, written
out from the templates benches/trim_raw.sp and benches/trim_ctrl.sp, both with the same header and seed
and comp instantiated first and identically, so that both draw the same mismatch sample:
  1. comp at TRIM = 16, HS = 0 from 50-ohm sources, CLKC from a 16 MHz bench clock, and a slow
     differential ramp on the inputs (-30 .. +30 mV, 0.25 mV a decision): the raw threshold;
  2. the same comp and loads driven by the controller rtl/sar_ctrl.sv through d_cosim: wake, wait, the
     trim search with the inputs on VCM, then conversion frames while the input ramps -4 .. +4 mV
     (0.16 mV a decision): the residual threshold at the code the controller found, HS off.
Both decks drive the inputs through 500 ohm onto 1.1 pF MIM loads, as the converter's top switches hold
the top plates on VCM during its trim; the residual here is therefore read with driven inputs, not with
the floating top plates of a conversion, whose kickback is seen only by the whole-circuit benches.
A threshold is where the strobed Q flips on the rising ramp (threshold()): each decision is Q just
before CLKC falls, against the ramp's value when CLKC rose.
Prints raw_offset_mv (signed), offset_mv (abs of the residual), residual_mv, trim_code, and the delvto of
XM1 and XM2 (the input pair) from each deck, which must agree. Exits non-zero when a simulation fails,
a file is missing or garbled, or a threshold can't be read.
"""
import bisect
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from codes import crossings  # noqa: E402  (the same edge finder as the converter benches)
ROOT = HERE.parent
VVP = ROOT / "build" / "rtl" / "sar_ctrl.vvp"

TCLK = 62.5e-9          # bench and controller clock period
T_FIRST = 100e-9        # deck 1: first CLKC rise
RAW_VA, RAW_VB, RAW_N = -30e-3, 30e-3, 240        # deck 1 ramp and its number of steps
CTL_TR0, CTL_TEND = 4.0e-6, 14.0e-6                # deck 2 ramp window (the search ends by ~3.3 us)
CTL_VA, CTL_VB = -4e-3, 4e-3
STROBE_BEFORE_FALL = 1e-9
NGSPICE_TIMEOUT = 3600


class BenchError(Exception):
    """A simulation failed or a figure can't be read."""


def read_wave(path, names):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames): a header line, then one row of
    floats for each time point. Returns a dict name -> list; 'time' is the first column."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    with open(path) as f:
        header = f.readline().split()
        want = ["time"] + list(names)
        if [h.lower() for h in header] != [w.lower() for w in want]:
            raise BenchError(f"{path}: header {header} is not {want}")
        cols = [[] for _ in want]
        for n, line in enumerate(f, start=2):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != len(want):
                raise BenchError(f"{path}:{n}: {len(parts)} fields, {len(want)} expected")
            try:
                vals = [float(p) for p in parts]
            except ValueError:
                raise BenchError(f"{path}:{n}: not a number: {line.strip()}") from None
            if any(v != v or v in (float("inf"), float("-inf")) for v in vals):
                raise BenchError(f"{path}:{n}: not a finite number: {line.strip()}")
            if cols[0] and vals[0] < cols[0][-1]:
                raise BenchError(f"{path}:{n}: time runs backwards")
            for c, v in zip(cols, vals):
                c.append(v)
    if len(cols[0]) < 2:
        raise BenchError(f"{path}: no data")
    return dict(zip(want, cols))


def value_at(t, v, x):
    """v at time x, linear between samples (t sorted)."""
    if x <= t[0]:
        return v[0]
    if x >= t[-1]:
        return v[-1]
    i = bisect.bisect_right(t, x)
    t0, t1 = t[i - 1], t[i]
    if t1 == t0:
        return v[i]
    return v[i - 1] + (v[i] - v[i - 1]) * (x - t0) / (t1 - t0)


def strobes(w, vdd, t_from=0.0, t_to=float("inf")):
    """Decisions of the comparator: for each CLKC rise in [t_from, t_to] followed by a fall, Q just
    before the fall (1 above VDDA/2) against the differential input when CLKC rose.
    Returns (times of the rises, inputs, decisions)."""
    t, ck, q, dif = w["time"], w["v(clkc)"], w["v(q)"], w["v(dif)"]
    rises = crossings(t, ck, vdd / 2, True)
    falls = crossings(t, ck, vdd / 2, False)
    tr, vin, dec = [], [], []
    for r in rises:
        if r < t_from or r > t_to:
            continue
        j = bisect.bisect_right(falls, r)
        if j == len(falls):
            continue
        tq = falls[j] - STROBE_BEFORE_FALL
        tr.append(r)
        vin.append(value_at(t, dif, r))
        dec.append(1 if value_at(t, q, tq) > vdd / 2 else 0)
    return tr, vin, dec


def threshold(vin, dec):
    """Threshold of a comparator from decisions on a rising input ramp: the mean of the midpoints
    between neighbouring inputs where the decision changes (one for a clean flip; a few when the
    decisions chatter near the threshold). The ramp must start below the threshold (first decision 0)
    and end above it (last decision 1)."""
    if len(vin) != len(dec) or len(vin) < 2:
        raise BenchError("threshold: fewer than two decisions")
    if any(d not in (0, 1) for d in dec):
        raise BenchError("threshold: a decision is neither 0 nor 1")
    if any(b <= a for a, b in zip(vin, vin[1:])):
        raise BenchError("threshold: the input does not rise from one decision to the next")
    if dec[0] != 0:
        raise BenchError("threshold: the first decision is already 1 (the ramp starts above it)")
    if dec[-1] != 1:
        raise BenchError("threshold: the last decision is still 0 (the ramp ends below it)")
    mids = [(vin[i - 1] + vin[i]) / 2 for i in range(1, len(dec)) if dec[i] != dec[i - 1]]
    return sum(mids) / len(mids)


def fill(template, fields):
    text = Path(template).read_text()
    for k, v in fields.items():
        text = text.replace(f"@{k}@", str(v))
    left = re.findall(r"@[A-Z0-9]+@", text)
    if left:
        raise BenchError(f"{template}: fields left unfilled: {sorted(set(left))}")
    return text


def run_ngspice(deck, workdir, tstop, out):
    log = deck.with_suffix(".log")
    try:
        with open(log, "w") as f:
            rc = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=f,
                                stderr=subprocess.STDOUT, timeout=NGSPICE_TIMEOUT).returncode
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck.name}: ngspice ran past {NGSPICE_TIMEOUT} s") from None
    text = log.read_text(errors="replace")
    if rc != 0:
        raise BenchError(f"{deck.name}: ngspice exit code {rc}; see {log}")
    for bad in ("aborted", "Timestep too small", "doAnalyses", "fatal", "Error on line"):
        if bad in text:
            raise BenchError(f"{deck.name}: '{bad}' in {log}")
    delv = {}
    for k in ("delvto_m1", "delvto_m2"):
        m = re.search(rf"^{k} = (\S+)", text, re.M)
        if not m:
            raise BenchError(f"{deck.name}: no {k} in {log}")
        delv[k] = float(m.group(1))
    if not Path(workdir, out).is_file():
        raise BenchError(f"{deck.name}: no {out}")
    return delv


def main():
    env = {}
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if not os.environ.get(k):
            raise BenchError(f"{k} is not set")
        env[k] = os.environ[k]
    work = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    for p in (env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]):
        if not Path(p).is_file():
            raise BenchError(f"{p}: no such file")
    if not VVP.is_file():
        raise BenchError(f"{VVP}: no such file (make rtl)")
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

    # deck 1: raw threshold at TRIM 16, HS 0
    t_end = T_FIRST + RAW_N * TCLK
    raw_deck = work / "trim_raw.sp"
    raw_deck.write_text(fill(HERE / "trim_raw.sp", {
        "HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"],
        "VA": f"{RAW_VA:g}", "VB": f"{RAW_VB:g}", "TEND": f"{t_end:.6g}",
        "NCLK": RAW_N + 1, "TSTOP": f"{t_end + 50e-9:.6g}", "OUT": "trim_raw.dat"}))
    d_raw = run_ngspice(raw_deck, work, t_end + 50e-9, "trim_raw.dat")
    w = read_wave(work / "trim_raw.dat", ["v(clkc)", "v(q)", "v(dif)"])
    if w["time"][-1] < t_end:
        raise BenchError("trim_raw.dat ends before the ramp")
    _, vin, dec = strobes(w, vdd)
    if len(dec) < RAW_N:
        raise BenchError(f"trim_raw: {len(dec)} decisions, {RAW_N + 1} expected")
    raw = threshold(vin, dec)

    # deck 2: the controller's search, then the residual in conversion frames
    tstop = CTL_TEND + 100e-9
    ctl_deck = work / "trim_ctrl.sp"
    ctl_deck.write_text(fill(HERE / "trim_ctrl.sp", {
        "HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"], "VVP": VVP,
        "VA": f"{CTL_VA:g}", "VB": f"{CTL_VB:g}", "TR0": f"{CTL_TR0:.6g}",
        "TR0P": f"{CTL_TR0 + 1e-9:.6g}", "TEND": f"{CTL_TEND:.6g}", "TSTOP": f"{tstop:.6g}",
        "OUT": "trim_ctrl.dat"}))
    d_ctl = run_ngspice(ctl_deck, work, tstop, "trim_ctrl.dat")
    names = ["v(clkc)", "v(q)", "v(dif)", "v(hs)", "v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)",
             "v(trim0)"]
    w = read_wave(work / "trim_ctrl.dat", names)
    if w["time"][-1] < CTL_TEND:
        raise BenchError("trim_ctrl.dat ends before the ramp")
    tr, vin, dec = strobes(w, vdd, t_from=CTL_TR0 + 2e-9, t_to=CTL_TEND)
    if len(dec) < 40:
        raise BenchError(f"trim_ctrl: {len(dec)} decisions in the ramp, at least 40 expected")
    codes = set()
    for x in tr:
        if value_at(w["time"], w["v(hs)"], x) > vdd / 2:
            raise BenchError(f"trim_ctrl: HS still high at {x:.4g} s, in a conversion frame")
        bits = [value_at(w["time"], w[f"v(trim{k})"], x) > vdd / 2 for k in range(5)]
        codes.add(sum(1 << k for k, b in enumerate(bits) if b))
    if len(codes) != 1:
        raise BenchError(f"trim_ctrl: the trim code changes during the frames: {sorted(codes)}")
    code = codes.pop()
    res = threshold(vin, dec)

    # both decks must hold the same mismatch sample
    for k in d_raw:
        if abs(d_raw[k] - d_ctl[k]) > 1e-9 + 1e-6 * abs(d_raw[k]):
            raise BenchError(f"{k}: {d_raw[k]} in trim_raw, {d_ctl[k]} in trim_ctrl: not the same sample")

    print(f"raw_offset_mv = {raw * 1e3:.4f}")
    print(f"offset_mv = {abs(res) * 1e3:.4f}")
    print(f"residual_mv = {res * 1e3:.4f}")
    print(f"trim_code = {code}")
    print(f"m1_delvto_raw_mv = {d_raw['delvto_m1'] * 1e3:.6f}")
    print(f"m1_delvto_ctrl_mv = {d_ctl['delvto_m1'] * 1e3:.6f}")
    print(f"m2_delvto_raw_mv = {d_raw['delvto_m2'] * 1e3:.6f}")
    print(f"m2_delvto_ctrl_mv = {d_ctl['delvto_m2'] * 1e3:.6f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as e:
        print(f"trim: {e}", file=sys.stderr)
        sys.exit(1)
