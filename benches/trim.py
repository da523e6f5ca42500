#!/usr/bin/env python3
"""Comparator offset trim bench."""
# usage: signoff runs it from the project's root once for each corner and sample (SIGNOFF_* set)
import bisect
import os
import resource
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from codes import crossings  # noqa: E402  (the same edge finder as the converter benches)
import ngrun  # noqa: E402
ROOT = HERE.parent
VVP = ROOT / "build" / "rtl" / "sar_ctrl.vvp"

TCLK = 62.5e-9          # bench and controller clock period
T_FALL0 = 131.25e-9     # trim_raw: first CLKC fall (mid-edge)
NWARM = 2               # trim_raw: warm-up decisions before the bisection (the deck's HOLD)
SPAN = 30e-3            # bisection range: -SPAN .. +SPAN around 0
NSTEP = 11              # bisection decisions: final bracket 2 * SPAN / 2**NSTEP = 0.029 mV
CHECK = 0.1e-3          # two check decisions, at the threshold found + CHECK and - CHECK
TOL = 0.06e-3           # widest bracket accepted (lowest 1 minus highest 0, either sign)
WIN_US = 0.01           # each move takes 10 ns (the decks' window)
TSTEP, TMAX = "0.113n", "2n"
STROBE_BEFORE_FALL = 1e-9
NGSPICE_TIMEOUT = 1800


class BenchError(Exception):
    """A simulation failed or a figure can't be read."""


def read_wave(path, names):
    """Rows of an ngspice wrdata file (wr_singlescale, wr_vecnames) as a dict name -> list,
    'time' first."""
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
    """Decisions: for each CLKC rise in [t_from, t_to] followed by a fall, Q just before the fall
    (1 above VDDA/2) against the differential input at the rise. Returns (rise times, inputs,
    decisions)."""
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


def bisect_threshold(vin, dec, tol=TOL):
    """Threshold from decisions at any inputs: halfway between the highest input decided 0 and the
    lowest decided 1. Both must exist, and they must lie within tol of each other (a wider gap is a
    search that did not close, a wider overlap decisions that contradict each other)."""
    if len(vin) != len(dec) or len(vin) < 2:
        raise BenchError("threshold: fewer than two decisions")
    if any(d not in (0, 1) for d in dec):
        raise BenchError("threshold: a decision is neither 0 nor 1")
    lo = [v for v, d in zip(vin, dec) if d == 0]
    hi = [v for v, d in zip(vin, dec) if d == 1]
    if not lo:
        raise BenchError(f"threshold: every decision is 1, down to {min(vin) * 1e3:.3f} mV")
    if not hi:
        raise BenchError(f"threshold: every decision is 0, up to {max(vin) * 1e3:.3f} mV")
    a, b = max(lo), min(hi)
    if abs(b - a) > tol:
        what = "apart" if b > a else "overlap"
        raise BenchError(f"threshold: highest 0 at {a * 1e3:.4f} mV, lowest 1 at {b * 1e3:.4f} mV, "
                         f"{abs(b - a) * 1e3:.4f} mV {what} (at most {tol * 1e3:.3f})")
    return (a + b) / 2


def bisection(w, vdd, t_from=0.0, nstep=NSTEP, check=CHECK, tol=TOL):
    """Threshold from the decisions from t_from on: nstep bisection decisions, then the two checks,
    1 at check above the threshold found and 0 at check below it."""
    _, vin, dec = strobes(w, vdd, t_from)
    if len(dec) != nstep + 2:
        raise BenchError(f"bisection: {len(dec)} decisions, {nstep + 2} expected")
    thr = bisect_threshold(vin[:nstep], dec[:nstep], tol)
    # the deck sets the checks from its last input, which lies up to half the bracket from thr
    lo = max(v for v, d in zip(vin[:nstep], dec[:nstep]) if d == 0)
    hi = min(v for v, d in zip(vin[:nstep], dec[:nstep]) if d == 1)
    slack = 0.1 * check + abs(hi - lo) / 2
    for x, d, want in ((vin[nstep], dec[nstep], 1), (vin[nstep + 1], dec[nstep + 1], 0)):
        off = x - thr
        if abs(abs(off) - check) > slack or (off > 0) != (want == 1):
            raise BenchError(f"bisection: a check at {x * 1e3:.4f} mV, {thr * 1e3:.4f} mV found, "
                             f"{'+' if want else '-'}{check * 1e3:.3f} mV expected")
        if d != want:
            raise BenchError(f"bisection: decision {d} at {x * 1e3:.4f} mV, {off * 1e3:+.4f} mV from "
                             f"the threshold found ({thr * 1e3:.4f} mV)")
    return thr


def search_code(w, vdd):
    """The controller's trim code after its search: HS must rise (the search) and fall again (the
    first frame), and TRIM must hold one code from HS's fall to the end."""
    t, hs = w["time"], w["v(hs)"]
    up = crossings(t, hs, vdd / 2, True)
    down = crossings(t, hs, vdd / 2, False)
    if len(up) != 1 or len(down) != 1 or down[0] < up[0]:
        raise BenchError(f"trim_ctrl: HS rises at {up} and falls at {down}, one search expected")
    codes = set()
    for i, x in enumerate(t):
        if x < down[0] + 2e-9:
            continue
        bits = [w[f"v(trim{k})"][i] for k in range(5)]
        if any(0.1 * vdd < b < 0.9 * vdd for b in bits):
            raise BenchError(f"trim_ctrl: a TRIM line between levels at {x:.4g} s")
        codes.add(sum(1 << k for k, b in enumerate(bits) if b > vdd / 2))
    if len(codes) != 1:
        raise BenchError(f"trim_ctrl: TRIM after the search: {sorted(codes)}, one code expected")
    return codes.pop(), down[0]


def held_at_zero(t, dif, t_end, tol=1e-6):
    """The differential input stays at 0 (both inputs on VCM) up to t_end, through the search."""
    moved = max((abs(v) for x, v in zip(t, dif) if x <= t_end), default=None)
    if moved is None:
        raise BenchError("trim_ctrl: no input before the search ended")
    if moved > tol:
        raise BenchError(f"trim_ctrl: the input moved by {moved * 1e3:.4f} mV before the search ended")


def fill(template, fields):
    text = Path(template).read_text()
    for k, v in fields.items():
        text = text.replace(f"@{k}@", str(v))
    left = re.findall(r"@[A-Z0-9]+@", text)
    if left:
        raise BenchError(f"{template}: fields left unfilled: {sorted(set(left))}")
    return text


def child_cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def stopped(text, what):
    """A log of a run that must end on its stop condition, less the line with which the analysis
    reports the stop right after it: a pause, or the time point that the stop cut short."""
    if not re.search(r"condition met: stop +when", text):
        raise BenchError(f"{what}: the run did not reach its stop condition")
    return re.sub(r"(condition met: stop +when[^\n]*\n)doAnalyses: (pause requested|Too many iterations "
                  r"without convergence)$", r"\1", text, count=1, flags=re.M)


def run_ngspice(deck, workdir, out, stops=False):
    print(f"trim: ngspice {deck.name}", file=sys.stderr, flush=True)
    cpu0 = child_cpu()
    text = ngrun.run(deck, workdir, NGSPICE_TIMEOUT, BenchError, bad=())
    log = deck.with_suffix(".log")
    if stops:
        text = stopped(text, f"{deck.name} (see {log})")
    print(f"trim: {deck.name} done, {child_cpu() - cpu0:.1f} CPU-s", file=sys.stderr, flush=True)
    for bad in ngrun.BAD + ("doAnalyses",):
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


def common_fields(env):
    """Fields that every deck of the comparator shares."""
    return {"HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"],
            "TSTEP": TSTEP, "TMAX": TMAX, "NSTEP": NSTEP, "S0": f"{SPAN / 2 / WIN_US:.9g}",
            "C0": f"{CHECK / WIN_US:.9g}", "SPAN": f"{SPAN * 1e3:g}m", "CHECK": f"{CHECK * 1e3:g}m"}


def raw_threshold(work, common, vdd, code, hs, name):
    """The comparator's threshold (V, INP - INN) at one trim code and HS, by bisection in the deck
    trim_raw.sp written as work/name.sp; returns it with the deck's mismatch (delvto) readings."""
    if not 0 <= code <= 31:
        raise BenchError(f"trim code {code} outside 0..31")
    nclk = NWARM + NSTEP + 2
    levels = {f"T{k}": ("{vdd}" if code >> k & 1 else "0") for k in range(5)}
    deck = Path(work) / f"{name}.sp"
    deck.write_text(fill(HERE / "trim_raw.sp", dict(
        common, **levels, HS="{vdd}" if hs else "0", NCLK=nclk,
        TSTOP=f"{(T_FALL0 + (nclk - 1) * TCLK + 5e-9) * 1e9:.4f}n", OUT=f"{name}.dat")))
    delv = run_ngspice(deck, work, f"{name}.dat")
    names = ["v(clkc)", "v(q)", "v(dif)"]
    thr = bisection(read_wave(Path(work) / f"{name}.dat", names), vdd, t_from=T_FALL0 + (NWARM - 1) * TCLK)
    return thr, delv


def bench_env():
    """signoff's settings for a command bench of the comparator, checked, and its run folder made
    with one thread a run: (env, folder, VDDA)."""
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
    return env, work, vdd


def main():
    env, work, vdd = bench_env()
    common = common_fields(env)

    # raw threshold: TRIM 16, HS 0, bench clock
    raw, d_raw = raw_threshold(work, common, vdd, 16, False, "trim_raw")
    print(f"trim: raw threshold {raw * 1e3:.4f} mV", file=sys.stderr, flush=True)

    # the controller's search beside the comparator's own neighbours, then the threshold at the
    # code found in the first conversion frame that follows (benches/trimplace.py)
    import trimplace
    code, res, d_ctl, figs = trimplace.in_place(work, env, vdd, name="trim_ctrl", template="trim_ctrl.sp", cmp="xcmp",
                                             vcm="vcm")

    print(f"raw_offset_mv = {raw * 1e3:.4f}")
    trimplace.print_figures(code, res, figs)
    # the comparator's mismatch in each run: the two netlists differ, so each draws its own
    print(f"m1_delvto_raw_mv = {d_raw['delvto_m1'] * 1e3:.6f}")
    print(f"m1_delvto_ctrl_mv = {d_ctl['delvto_m1'] * 1e3:.6f}")
    print(f"m2_delvto_raw_mv = {d_raw['delvto_m2'] * 1e3:.6f}")
    print(f"m2_delvto_ctrl_mv = {d_ctl['delvto_m2'] * 1e3:.6f}")


if __name__ == "__main__":
    # run as the module that benches/trimplace.py imports, so that both raise one BenchError
    import trim
    try:
        trim.main()
    except trim.BenchError as e:
        print(f"trim: {e}", file=sys.stderr)
        sys.exit(1)
