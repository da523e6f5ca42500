#!/usr/bin/env python3
"""Model and agree benches: block runs at the corner, the real-number model, its transistor run."""
# usage: signoff runs it from the project's root once for each corner (SIGNOFF_* set):
#   python3 benches/model.py          the model bench: block runs, the model's spectrum (enob)
#   python3 benches/model.py agree    the agree bench: block runs, the model and the transistors
#                                     at the eight DC levels (agree_lsb)
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import codes  # noqa: E402
import ngrun  # noqa: E402
import settle  # noqa: E402
import trim  # noqa: E402
import wrdata  # noqa: E402

ROOT = HERE.parent
VVP = ROOT / "build" / "rtl" / "sar_ctrl.vvp"
MODEL_SRC = [ROOT / "rtl" / "sar_ctrl.sv", ROOT / "model" / "gyrosar_model.sv", ROOT / "model" / "bench_clock.sv",
             ROOT / "model" / "model_tb.sv"]

BITS = 10
VREF = 1.2                   # the bench's reference, V
LSB = 2 * VREF / 2 ** BITS
F_AC = 1e6                   # model_cdac: AC currents read at 1 MHz
V_START = 0.05               # model_tint: the pair's drains X, then the outputs O, start to rise here,
V_END = 0.4                  # and the integration ends with the outputs' mean here
NSLICE = 4                   # model_noise: held levels a phase, the middles of equal slices of its rise
F_GAIN = 1e6                 # the held states' transconductance read here, below their poles
R_OUT = 1e6                  # model_noise: volts per ampere of its outputs
TCLK = 62.5e-9
T_EDGE0 = 20.5e-9            # the benches' first rising clock edge
T_WAKE = 150e-9              # the benches' WAKE rise
SAR_CTRL = ROOT / "rtl" / "sar_ctrl.sv"
VALID_TOL = 10e-9            # VALID rises within this of its clock edge
T_FRAME = 2e-6
STEP_AFTER_VALID = 20e-9     # the input steps in the track, 20 ns after VALID
# the dc bench's eight levels: centre of code 64 + 128 (level - 1) + the low bits of levels.inc
LEVEL_LOW_BITS = [1, 2, 4, 8, 16, 32, 21, 42]
LEVEL_CODES = [64 + 128 * k + a for k, a in enumerate(LEVEL_LOW_BITS)]
# the spectrum: a -1 dBFS tone in bin 501 of 4096 (61.157 kHz at 500 kS/s), coherent
N_FFT = 4096
TONE_BIN = 501
FS = 500e3
AMP_DBFS = -1.0
MODEL_SEED = 1
NGSPICE_TIMEOUT = 3600
TRAN = []                    # the transistor runs, ended if a block run fails
# one transient of the eight levels after one wake (two of four, side by side, took 17 % more CPU)
TRAN_RUNS = [("a", LEVEL_CODES)]
# the CDAC's halves: P on VINP, N on VINN; each has its own capacitances
SIDES = ("p", "n")
CAPS = [f"c{k}" for k in range(BITS)] + ["cs", "cd", "cb", "cpt", "cpl"]
PARAMS = [f"{h}_{c}" for h in SIDES for c in CAPS] + ["vref", "ref_err_msb", "thr16", "step", "hs_shift",
                                                      "sigma_n", "temp_k", "seed"]


class ModelError(Exception):
    """A run failed or a figure can't be read."""


# ---- timing of the first VALID

def read_wait(path=SAR_CTRL):
    """WAIT, the cycles from PD's fall to the trim, as rtl/sar_ctrl.sv sets it."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise ModelError(f"can't read {path}: {exc}") from None
    found = re.findall(r"^\s*parameter\s+int\s+WAIT\s*=\s*([^\s,;/)]+)", text, re.M)
    if len(found) != 1:
        raise ModelError(f"{path}: {len(found)} lines 'parameter int WAIT = N', one expected")
    if not re.fullmatch(r"\d+", found[0]) or int(found[0]) < 1:
        raise ModelError(f"{path}: WAIT = {found[0]} is not a whole number of cycles")
    return int(found[0])


CYCLES_A_COMPARISON = 3      # the trim: ST, CLKC up, decision (rtl/sar_ctrl.sv, its phases tph)


def read_trim(path=SAR_CTRL):
    """The trim's cycles, as rtl/sar_ctrl.sv sets them: (NWARM + NSEARCH + NVOTE NROUND)
    comparisons of CYCLES_A_COMPARISON cycles."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise ModelError(f"can't read {path}: {exc}") from None
    n = {}
    for name in ("NWARM", "NSEARCH", "NVOTE", "NROUND"):
        found = re.findall(rf"^\s*localparam\s+int\s+{name}\s*=\s*([^\s,;/)]+)\s*;", text, re.M)
        if len(found) != 1 or not re.fullmatch(r"\d+", found[0]) or int(found[0]) < (0 if name == "NWARM" else 1):
            raise ModelError(f"{path}: {found} for 'localparam int {name} = N;', one whole number expected")
        n[name] = int(found[0])
    return CYCLES_A_COMPARISON * (n["NWARM"] + n["NSEARCH"] + n["NVOTE"] * n["NROUND"])


def first_valid(wait, ntrim):
    """The clock edge of the first VALID after the benches' wake: two flops and PD's fall (3
    cycles), WAIT, the trim (ntrim) and one frame (32) after the last edge before WAKE."""
    edge = math.floor((T_WAKE - T_EDGE0) / TCLK) + 3 + wait + ntrim + 32
    return T_EDGE0 + edge * TCLK


T_FIRST_VALID = first_valid(read_wait(), read_trim())


def fill(template, fields):
    try:
        return trim.fill(template, fields)
    except trim.BenchError as exc:
        raise ModelError(str(exc)) from None


def run_ngspice(deck, work, want=()):
    """Runs deck in work; its log must be clean and hold every 'name = number' in want."""
    print(f"model: ngspice {deck.name}", flush=True)
    text = ngrun.run(deck, work, NGSPICE_TIMEOUT, ModelError, bad=ngrun.BAD + ("failed",))
    return {k: read_figure(text, k, deck.with_suffix(".log")) for k in want}


def read_figure(text, name, where):
    m = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.M)
    if not m:
        raise ModelError(f"no {name} in {where}")
    try:
        v = float(m[-1])
    except ValueError:
        raise ModelError(f"{name} = {m[-1]} in {where}: not a number") from None
    if not math.isfinite(v):
        raise ModelError(f"{name} = {m[-1]} in {where}: not finite")
    return v


# ---- CDAC: capacitances from AC currents

CDAC_NODES = {"tp": "vtp", "tn": "vtn", "lp": "vlp", "ln": "vln"}
CDAC_PARAMS = dict({f"d{k}": 0 for k in range(BITS - 1, -1, -1)}, samp=0, aref=0, ain=0, atp=0, atn=0, alp=0, aln=0)


def cdac_steps():
    """The readings of model_cdac.sp in order: (name, parameters apart from their defaults). The
    last repeats the first: the draw must not change across alterparam and reset."""
    steps = [(f"b{k}", {f"d{k}": 1, "aref": 1}) for k in range(BITS - 1, -1, -1)]
    steps += [("z", {"aref": 1}), ("trk", {"samp": 1, "ain": 1}), ("tp", {"atp": 1}), ("tn", {"atn": 1}),
              ("lp", {"alp": 1}), ("ln", {"aln": 1}), ("again", {"d9": 1, "aref": 1})]
    return steps


def cdac_control():
    """The control lines of model_cdac.sp and the names of the figures they print."""
    lines, names = [], []
    for step, given in cdac_steps():
        lines += [f"* {step}"] + [f"alterparam {k} = {v}" for k, v in dict(CDAC_PARAMS, **given).items()]
        lines += ["reset", "ac lin 1 1meg 1meg"]
        for node, src in CDAC_NODES.items():
            var = f"c_{step}_{node}"
            lines += [f"let {var} = -imag(i({src})) / (2 * pi * {F_AC:g})",
                      f"let {var}_re = abs(real(i({src})) / (2 * pi * {F_AC:g}))",
                      f"echo \"{var} = $&{var}\"", f"echo \"{var}_re = $&{var}_re\""]
            names += [var, var + "_re"]
    return "\n".join(lines), names


def capacitances(figs):
    """Capacitances of each half (F, keys p_NAME and n_NAME) from the AC readings, a reading being
    the current into a holding source over j 2 pi f: positive where that source moves, less the
    coupling into it where another moves. C_k is plate k's reading less the one with no plate on
    VREFBUF (where the N half's BD sits); CS is the track's reading less the MSB side; the bridge
    from TOP's reading into L; TOP's and L's parasitics are their whole less what the array accounts
    for. The P half's BD sits on VSSA at every step, so only L's whole counts: CD is one unit (c0)."""
    first = cdac_steps()[0][0]
    for node in CDAC_NODES:
        a, b = figs[f"c_{first}_{node}"], figs[f"c_again_{node}"]
        if abs(a - b) > 1e-6 * abs(a) + 1e-19:
            raise ModelError(f"cdac: {first} read {a:.6g} F at {node} first, {b:.6g} F last: "
                             "the draw changed inside the run")
    c = {}
    for h in SIDES:
        t, l = f"t{h}", f"l{h}"
        for k in range(BITS):
            node = t if k >= 5 else l
            c[f"{h}_c{k}"] = figs[f"c_z_{node}"] - figs[f"c_b{k}_{node}"]
        msb = sum(c[f"{h}_c{k}"] for k in range(5, BITS))
        lsb = sum(c[f"{h}_c{k}"] for k in range(5))
        c[f"{h}_cs"] = -figs[f"c_trk_{t}"] - msb
        c[f"{h}_cd"] = -figs[f"c_z_{l}"] if h == "n" else c[f"{h}_c0"]
        c[f"{h}_cb"] = -figs[f"c_{t}_{l}"]
        c[f"{h}_cpt"] = figs[f"c_{t}_{t}"] - msb - c[f"{h}_cs"] - c[f"{h}_cb"]
        c[f"{h}_cpl"] = figs[f"c_{l}_{l}"] - lsb - c[f"{h}_cd"] - c[f"{h}_cb"]
    for name, v in c.items():
        if not v > 0:
            raise ModelError(f"cdac: {name} = {v:.4g} F is not positive")
    for name, v in figs.items():
        if name.endswith("_re") and v > 0.05 * abs(figs[name[:-3]]) + 1e-18:
            raise ModelError(f"cdac: {name[:-3]} has a real part of {v:.3g} F-equivalent (not a capacitance)")
    return c


def cdac_run(work, common):
    """The capacitances of both halves, one draw, from model_cdac.sp."""
    control, names = cdac_control()
    deck = work / "model_cdac.sp"
    deck.write_text(fill(HERE / "model_cdac.sp", dict(common, STEPS=control)))
    return capacitances(run_ngspice(deck, work, names))


# ---- comparator noise

def noise_state(path):
    """One held state of model_noise: frequencies, its output current's noise (A/rtHz) and its
    transconductance (A/V, from output over input-referred noise at F_GAIN)."""
    cols = wrdata.read(path, ["frequency", "onoise_spectrum", "inoise_spectrum"], ModelError, 20)
    f = np.array(cols["frequency"])
    i_n = np.array(cols["onoise_spectrum"]) / R_OUT
    v_n = np.array(cols["inoise_spectrum"])
    if np.any(i_n <= 0) or np.any(v_n <= 0):
        raise ModelError(f"{path}: a noise density is not positive")
    k = int(np.argmin(np.abs(f - F_GAIN)))
    return f, i_n, i_n[k] / v_n[k]


def comp_noise(states):
    """Input-referred noise (V rms) of one decision, from held states (path, dt): the comparator
    spends dt in each. The charge that the input puts on the integrating nodes is v sum(g dt); the
    noise current's, with its PSD averaged over the window T = sum(dt), has the variance
    integral(S(f) T^2 sinc^2(f T) df) (white noise S: S T / 2). sigma is their ratio."""
    if not states or any(dt <= 0 for _, dt in states):
        raise ModelError(f"noise: held states and times {states}")
    t = sum(dt for _, dt in states)
    f0, s_bar, g_dt = None, 0.0, 0.0
    for path, dt in states:
        f, i_n, g = noise_state(path)
        if f0 is None:
            f0 = f
        elif len(f) != len(f0) or np.any(np.abs(f / f0 - 1) > 1e-6):
            raise ModelError(f"{path}: frequencies unlike the first state's")
        s_bar = s_bar + dt * i_n ** 2 / t
        g_dt += dt * g
    y = s_bar * (t * np.sinc(f0 * t)) ** 2           # numpy's sinc(x) = sin(pi x) / (pi x)
    q2 = float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(f0)))
    return math.sqrt(q2) / g_dt


# ---- spectrum

def spectrum(codes_list, tone_bin):
    """SNDR, SFDR (dB) and ENOB of a coherent record: no window, DC left out, the tone one bin."""
    x = np.asarray(codes_list, dtype=float)
    n = len(x)
    if n < 16 or tone_bin <= 0 or tone_bin >= n // 2:
        raise ModelError(f"spectrum: {n} codes, tone in bin {tone_bin}")
    p = np.abs(np.fft.rfft(x - x.mean())) ** 2
    p[0] = 0.0
    sig = p[tone_bin]
    rest = p.sum() - sig
    if sig <= 0 or rest <= 0:
        raise ModelError("spectrum: no tone or no noise")
    others = np.delete(p, [0, tone_bin])
    sndr = 10 * math.log10(sig / rest)
    sfdr = 10 * math.log10(sig / others.max())
    return sndr, sfdr, (sndr - 1.76) / 6.02


# ---- model runs

def compile_model(work):
    out = work / "model.vvp"
    p = subprocess.run(["iverilog", "-g2012", "-o", str(out)] + [str(s) for s in MODEL_SRC],
                       capture_output=True, text=True)
    if p.returncode or not out.is_file():
        raise ModelError(f"iverilog: {p.stdout}{p.stderr}")
    return out


def run_model(work, vvp, params, args, out_name, n):
    """The model's codes: list of (time_ns, code)."""
    cmd = ["vvp", "-n", str(vvp)] + [f"+{k}={v:.9g}" for k, v in params.items()] + args + \
          [f"+out={out_name}", f"+n={n}"]
    (work / f"{out_name}.cmd").write_text(" ".join(cmd) + "\n")
    p = subprocess.run(cmd, cwd=work, capture_output=True, text=True, timeout=NGSPICE_TIMEOUT)
    (work / f"{out_name}.log").write_text(p.stdout + p.stderr)
    if p.returncode or "codes in" not in p.stdout:
        raise ModelError(f"model: vvp failed; see {work / out_name}.log")
    return read_codes(work / out_name, n)


def read_codes(path, n):
    rows = []
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as exc:
        raise ModelError(f"can't read {path}: {exc}") from None
    for num, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        parts = line.split()
        try:
            t, c = float(parts[0]), int(parts[1])
        except (ValueError, IndexError):
            raise ModelError(f"{path}:{num}: not 'time code': {line!r}") from None
        if len(parts) != 2 or not 0 <= c < 2 ** BITS:
            raise ModelError(f"{path}:{num}: not 'time code': {line!r}")
        rows.append((t, c))
    if len(rows) != n:
        raise ModelError(f"{path}: {len(rows)} codes, {n} expected")
    return rows


def write_params(path, params):
    """The model's parameters, one 'name value' line each (benches/linearity.py reads them)."""
    Path(path).write_text("".join(f"{k} {v:.9g}\n" for k, v in params.items()))


def read_params(path):
    params = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as exc:
        raise ModelError(f"can't read {path}: {exc}") from None
    for num, line in enumerate(lines, start=1):
        parts = line.split()
        try:
            if len(parts) != 2:
                raise ValueError
            params[parts[0]] = float(parts[1])
        except ValueError:
            raise ModelError(f"{path}:{num}: not 'name value': {line!r}") from None
    missing = sorted(set(PARAMS) - set(params))
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    return params


def linearity(codes_list, lo=1, hi=2 ** BITS - 2):
    """DNL and INL (LSB) of codes lo..hi from a ramp's code histogram; INL has its end points
    at zero. The ends outside lo..hi take the ramp's overrange and are left out."""
    h = np.bincount(np.asarray(codes_list, dtype=int), minlength=2 ** BITS)[lo:hi + 1].astype(float)
    if h.sum() <= 0 or np.any(h == 0) and h.mean() < 4:
        raise ModelError(f"linearity: {int(h.sum())} hits on {hi - lo + 1} codes, too few")
    dnl = h / h.mean() - 1
    inl = np.concatenate(([0.0], np.cumsum(dnl)[:-1]))
    inl -= np.linspace(inl[0], inl[-1], len(inl))
    return dnl, inl


def level_vdiff(code):
    return -VREF + (code + 0.5) * LSB


def step_times(n):
    """Each of n levels' start: the first at 0, the next ones 20 ns after each VALID."""
    return [0.0] + [T_FIRST_VALID + (i - 1) * T_FRAME + STEP_AFTER_VALID for i in range(1, n)]


def agreement(model_codes, tran_codes):
    """Largest code difference at the eight levels, level by level in order."""
    if len(model_codes) != len(LEVEL_CODES) or len(tran_codes) != len(LEVEL_CODES):
        raise ModelError(f"agreement: {len(model_codes)} model and {len(tran_codes)} transistor codes, "
                         f"{len(LEVEL_CODES)} expected")
    return max(abs(a - b) for a, b in zip(model_codes, tran_codes))


def tran_codes(path, n):
    """The n codes of a transistor run, one for each VALID in the frames that follow the steps."""
    cols = codes.read_wrdata(path)
    found = codes.codes(cols)
    if len(found) < n:
        raise ModelError(f"{Path(path).name}: {len(found)} VALID pulses, {n} expected")
    for (t, _), want in zip(found, [T_FIRST_VALID + i * T_FRAME for i in range(n)]):
        if not 0 <= t - want <= VALID_TOL:
            raise ModelError(f"{Path(path).name}: a VALID at {t * 1e6:.4f} us, {want * 1e6:.4f} us expected")
    return [c for _, c in found[:n]]


def start_tran(work, common, half, levels):
    """One transistor run: a wake, then the levels in turn, one frame each."""
    pwl_p, pwl_n = [], []
    prev = None
    for t, code in zip(step_times(len(levels)), levels):
        vd = level_vdiff(code)
        if prev is not None:
            pwl_p.append(f"{t:.6g} {0.6 + prev / 2:.6f}")
            pwl_n.append(f"{t:.6g} {0.6 - prev / 2:.6f}")
        at = t + 1e-9 if prev is not None else 0.0
        pwl_p.append(f"{at:.6g} {0.6 + vd / 2:.6f}")
        pwl_n.append(f"{at:.6g} {0.6 - vd / 2:.6f}")
        prev = vd
    tstop = T_FIRST_VALID + (len(levels) - 1) * T_FRAME + 4 * TCLK
    deck = work / f"model_tran_{half}.sp"
    deck.write_text(fill(HERE / "model_tran.sp", dict(
        common, BENCH=work / "tb.inc", PWLP=" ".join(pwl_p), PWLN=" ".join(pwl_n), TSTOP=f"{tstop:.6g}",
        OUT=f"model_tran_{half}.dat", CPU=f"model_tran_{half}_cpu.txt")))
    proc = subprocess.Popen(["ngspice", "-b", deck.name], cwd=work,
                            stdout=open(work / f"model_tran_{half}.log", "w"), stderr=subprocess.STDOUT)
    TRAN.append(proc)
    return proc


def end_tran(work, half, proc, n):
    rc = proc.wait(timeout=NGSPICE_TIMEOUT)
    log = work / f"model_tran_{half}.log"
    text = log.read_text(errors="replace")
    if rc != 0 or any(b in text for b in ngrun.BAD):
        raise ModelError(f"model_tran_{half}.sp: ngspice failed (exit {rc}); see {log}")
    cpu = work / f"model_tran_{half}_cpu.txt"
    print(f"model: model_tran_{half}: {cpu.read_text().strip() if cpu.is_file() else 'no ' + cpu.name}", flush=True)
    return tran_codes(work / f"model_tran_{half}.dat", n)


def bench_text(root):
    """benches/gyrosar_tb.inc with the SPICE levels it includes written in, $ROOT resolved."""
    text = (HERE / "gyrosar_tb.inc").read_text()

    def inline(m):
        return (root / m.group(1)).read_text().replace("$ROOT", str(root))
    text = re.sub(r"^\.include \$ROOT/(\S+)$", inline, text, flags=re.M)
    if "$ROOT" in text:
        raise ModelError("gyrosar_tb.inc: $ROOT left after its includes")
    return text


def environment():
    """signoff's settings for this run: (env, work folder, vdd, temperature in K)."""
    env = {}
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"):
        if not os.environ.get(k):
            raise ModelError(f"{k} is not set")
        env[k] = os.environ[k]
    work = Path(env["SIGNOFF_DIR"])
    for p in (env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], VVP):
        if not Path(p).is_file():
            raise ModelError(f"{p}: no such file")
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    print(f"model: corner {env['SIGNOFF_CORNER']}", flush=True)
    return env, work, float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]) + 273.15


def comparator_noise(work, common):
    """The comparator's input-referred noise (V rms) and its integration times (s)."""
    deck = work / "model_tint.sp"
    deck.write_text(fill(HERE / "model_tint.sp", dict(common, VSTART=V_START, VEND=V_END)))
    tint = run_ngspice(deck, work, ["t_x_ns", "t_o_ns", "x_at_o0"])
    t_x, t_o = tint["t_x_ns"] * 1e-9, tint["t_o_ns"] * 1e-9
    if not tint["x_at_o0"] > V_START:
        raise ModelError(f"model_tint: X at {tint['x_at_o0']} V when the outputs start, below {V_START} V")
    x_levels = [V_START + (tint["x_at_o0"] - V_START) * (k + 0.5) / NSLICE for k in range(NSLICE)]
    o_levels = [V_START + (V_END - V_START) * (k + 0.5) / NSLICE for k in range(NSLICE)]
    runs, states = [], []
    for phase, levels, src, out, vin, dt in (("x", x_levels, "vxha", "noa", "vina", t_x),
                                             ("o", o_levels, "vohb", "nob", "vinb", t_o)):
        for k, v in enumerate(levels):
            runs += [f"alter {src} dc = {v:.4f}", f"noise v({out}) {vin} dec 20 100 10g",
                     f"setplot noise{2 * len(states) + 1}",
                     f"wrdata model_noise_{phase}{k}.dat onoise_spectrum inoise_spectrum"]
            states.append((work / f"model_noise_{phase}{k}.dat", dt / NSLICE))
    deck = work / "model_noise.sp"
    deck.write_text(fill(HERE / "model_noise.sp", dict(
        common, XLEVELS=", ".join(f"{v:.3f}" for v in x_levels), OLEVELS=", ".join(f"{v:.3f}" for v in o_levels),
        NOISE_RUNS="\n".join(runs))))
    run_ngspice(deck, work)
    return comp_noise(states), t_x, t_o


def comparator_thresholds(work, env, vdd):
    """The comparator's thresholds (V) at TRIM 16, 17, 15 and at 16 with HS."""
    tcom = trim.common_fields(env)
    try:
        return {(c, h): trim.raw_threshold(work, tcom, vdd, c, h, f"thr_{c}{'_hs' if h else ''}")[0]
                for c, h in ((16, False), (17, False), (15, False), (16, True))}
    except trim.BenchError as exc:
        raise ModelError(f"comparator: {exc}") from None


def reference_run(work, env):
    """VREFBUF's offset (mV) and its error 125 ns after the MSB trial (V), from refsettle.sp."""
    rs = (HERE / "refsettle.sp").read_text().replace("$ROOT", str(ROOT))
    deck = work / "refsettle.sp"
    deck.write_text(f"{rs.splitlines()[0]}\n.include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n"
                    + "\n".join(rs.splitlines()[1:]) + "\n")
    voff_mv = run_ngspice(deck, work, ["voff_mv"])["voff_mv"]
    try:
        steps, _ = settle.settle(settle.read_wave(str(work / "refsettle.dat")))
    except settle.SettleError as exc:
        raise ModelError(f"refsettle: {exc}") from None
    return voff_mv, dict((n, e) for n, _, e in steps)["msb"]


def fields(env):
    """Fields that the model's block decks share."""
    return {"HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"], "ROOT": ROOT}


def block_runs(work, env, vdd, temp_k):
    """The model's parameters from the block runs at the corner (written to model_params.txt), and
    the figures that the model bench prints of them."""
    common = fields(env)
    caps = cdac_run(work, common)
    sigma_n, t_x, t_o = comparator_noise(work, common)
    thr = comparator_thresholds(work, env, vdd)
    step = (thr[(17, False)] - thr[(15, False)]) / 2
    hs_shift = thr[(16, True)] - thr[(16, False)]
    voff_mv, err_msb = reference_run(work, env)
    params = dict(caps, vref=VREF + voff_mv * 1e-3, ref_err_msb=err_msb, thr16=thr[(16, False)], step=step,
                  hs_shift=hs_shift, sigma_n=sigma_n, temp_k=temp_k, seed=MODEL_SEED)
    for k, v in params.items():
        print(f"model: {k} = {v:.6g}", flush=True)
    write_params(work / "model_params.txt", params)
    figs = cap_figures(caps) + noise_figures(sigma_n, t_x, t_o) + [
        ("trim_step_mv", step * 1e3, 4), ("hs_shift_mv", hs_shift * 1e3, 4), ("thr16_mv", thr[(16, False)] * 1e3, 4),
        ("vref_off_mv", voff_mv, 4), ("ref_err_msb_mv", err_msb * 1e3, 5)]
    return params, figs


def cap_figures(caps):
    """(name, value, digits) of the CDAC run: the bridge, TOP's parasitic and one unit, each half."""
    return [(f"{name}{'' if h == 'p' else '_n'}_ff", caps[f"{h}_{key}"] * 1e15, 4)
            for h in SIDES for name, key in (("cb", "cb"), ("cpt", "cpt"), ("cu", "c5"))]


def noise_figures(sigma_n, t_x, t_o):
    return [("comp_noise_mv", sigma_n * 1e3, 4), ("t_x_ns", t_x * 1e9, 4), ("t_o_ns", t_o * 1e9, 4)]


def tone_run(work, vvp, params):
    """SNDR, SFDR (dB) and ENOB of the model's -1 dBFS tone."""
    amp = VREF * 10 ** (AMP_DBFS / 20)
    fin = TONE_BIN / N_FFT * FS
    rec = run_model(work, vvp, params, [f"+amp={amp:.9g}", f"+fin={fin:.9g}"], "model_tone.txt", N_FFT + 4)
    return spectrum([c for _, c in rec[4:]], TONE_BIN)


def levels_run(work, vvp, params):
    """The model's codes at the eight levels, as the transistor runs have them."""
    mcodes = []
    for half, levels in TRAN_RUNS:
        (work / f"steps_{half}.txt").write_text("".join(f"{t * 1e9:.3f} {level_vdiff(c):.6f}\n"
                                                        for t, c in zip(step_times(len(levels)), levels)))
        mcodes += [c for _, c in run_model(work, vvp, params, [f"+steps=steps_{half}.txt"],
                                           f"model_levels_{half}.txt", len(levels))]
    return mcodes


def print_figures(figs):
    for name, v, digits in figs:
        print(f"{name} = {v:.{digits}f}")


def model_bench():
    """Block runs and the model's spectrum."""
    env, work, vdd, temp_k = environment()
    params, figs = block_runs(work, env, vdd, temp_k)
    sndr, sfdr, enob = tone_run(work, compile_model(work), params)
    print_figures(figs + [("sndr_db", sndr, 3), ("sfdr_db", sfdr, 3), ("enob", enob, 4)])


def agree_bench():
    """Block runs, the model at the eight levels and its transistor runs."""
    env, work, vdd, temp_k = environment()
    common = fields(env)
    # the transistor run first, as it is the longest
    (work / "tb.inc").write_text(bench_text(ROOT))
    trans = [(half, levels, start_tran(work, common, half, levels)) for half, levels in TRAN_RUNS]
    params, _ = block_runs(work, env, vdd, temp_k)
    mcodes = levels_run(work, compile_model(work), params)
    tcodes = []
    for half, levels, proc in trans:
        tcodes += end_tran(work, half, proc, len(levels))
    print(f"model: levels {LEVEL_CODES}")
    print(f"model: model codes {mcodes}")
    print(f"model: transistor codes {tcodes}")
    print(f"agree_lsb = {agreement(mcodes, tcodes)}")


def main(argv):
    if argv[1:] == []:
        model_bench()
    elif argv[1:] == ["agree"]:
        agree_bench()
    else:
        raise ModelError(f"usage: python3 benches/model.py [agree], not {' '.join(argv[1:])}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except ModelError as e:
        print(f"model: {e}", file=sys.stderr)
        sys.exit(1)
    finally:
        for p in TRAN:
            if p.poll() is None:
                p.kill()
