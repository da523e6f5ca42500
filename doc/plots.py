#!/usr/bin/env python3
"""The datasheet's curves."""
# usage: python3 doc/plots.py SIGNOFF_FOLDER MODEL_FOLDER MISMATCH_FOLDER
#   SIGNOFF_FOLDER   build/signoff/gyrosar of a signoff run (bufloop, wake)
#   MODEL_FOLDER     build/model-bench of make model-bench and make model-linearity
#   MISMATCH_FOLDER  build/mismatch-100 of make mismatch-100
# Writes doc/loopgain.png, doc/pm.png, doc/wake.png, doc/spectrum.png, doc/linearity.png,
# doc/mismatch.png.
import csv
import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import codes  # noqa: E402
import mismatch  # noqa: E402
import model  # noqa: E402
import pm  # noqa: E402

DOC = ROOT / "doc"
CORNERS = ["tt", "ss_cold", "ff_hot"]
SIZE = (6.4, 3.6)


def label(path):
    """The run's folder from its project's root (the folder above build/)."""
    parts = Path(path).resolve().parts
    return str(Path(*parts[parts.index("build"):])) if "build" in parts else str(path)


def save(fig, name, source):
    fig.text(0.01, 0.01, f"run: {label(source)}", fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(DOC / name, dpi=100)
    plt.close(fig)
    print(f"plots: doc/{name} from {label(source)}")


def loop_gain(spec):
    fig, (ag, ap) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for cl in ("1p", "5p"):
        run = spec / "bufloop" / f"tt_cload_{cl}_rz_1.0"
        f, re, im = pm.read_loop(run / "bufloop_t.dat")
        t = np.array(re) + 1j * np.array(im)
        pmd, fu, _ = pm.phase_margin(f, re, im)
        ag.semilogx(f, 20 * np.log10(np.abs(t)), label=f"{cl}F: fu {fu / 1e6:.1f} MHz, PM {pmd:.1f} deg")
        ap.semilogx(f, pm.unwrap_deg([math.degrees(math.atan2(b, a)) for a, b in zip(re, im)]))
    ag.axhline(0, color="0.6", lw=0.5)
    ag.set_ylabel("loop gain (dB)")
    ag.legend(fontsize=7)
    ap.set_ylabel("phase (deg)")
    ap.set_xlabel("frequency (Hz)")
    ag.set_title("Reference buffer loop gain, tt, Rz nominal (extracted core)", fontsize=9)
    save(fig, "loopgain.png", spec / "bufloop")


def pm_table(spec):
    fig, ax = plt.subplots(figsize=SIZE)
    rows = list(csv.DictReader(open(spec / "values.csv")))
    for c in CORNERS:
        for rz in ("0.8", "1.0", "1.2"):
            pts = []
            for r in rows:
                w = r["where"].split()
                if r["row"] == "buf_pm" and w[0] == c and w[2] == f"rz={rz}":
                    pts.append((float(w[1].split("=")[1].rstrip("p")), float(r["value"])))
            pts.sort()
            if pts:
                ax.plot(*zip(*pts), marker="o", ms=3, label=f"{c} Rz x{rz}")
    ax.axhline(50, color="r", lw=0.8, ls="--")
    ax.set_xlabel("load (pF)")
    ax.set_ylabel("phase margin (deg)")
    ax.set_title("Reference buffer phase margin over load and Rz (limit 50 deg)", fontsize=9)
    ax.legend(fontsize=6, ncol=3)
    save(fig, "pm.png", spec / "values.csv")


def wake(spec, corner="ss_cold"):
    run = spec / "wake" / corner
    cols = codes.read_wrdata(run / "codes.dat")
    t = np.array(cols["time"]) * 1e6
    found = codes.codes(cols)
    fig, (al, ac) = plt.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [1, 2]})
    al.plot(t, cols["v(wake)"], label="WAKE")
    al.plot(t, cols["v(valid)"], label="VALID")
    al.set_ylabel("V")
    al.legend(fontsize=7)
    ac.step([x * 1e6 for x, _ in found], [c for _, c in found], where="post", marker="o", ms=3)
    ac.set_ylabel("code at VALID")
    ac.set_xlabel("time (us)")
    al.set_title(f"Wake from sleep, WAKE dropped mid-frame and raised again, {corner}, transistors", fontsize=9)
    save(fig, "wake.png", run)


def worst_model(mdir):
    best = None
    for c in CORNERS:
        log = mdir / "spec" / "model" / c / "command.log"
        text = log.read_text()
        enob = model.read_figure(text, "enob", log)
        if best is None or enob < best[1]:
            best = (c, enob)
    return best


def spectrum(mdir):
    c, enob = worst_model(mdir)
    run = mdir / "spec" / "model" / c
    rows = model.read_codes(run / "model_tone.txt", model.N_FFT + 4)
    x = np.array([v for _, v in rows[4:]], dtype=float)
    p = np.abs(np.fft.rfft(x - x.mean())) ** 2
    p /= p.max()
    f = np.arange(len(p)) * model.FS / model.N_FFT
    sndr, sfdr, enob = model.spectrum(x, model.TONE_BIN)
    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot(f[1:] / 1e3, 10 * np.log10(p[1:] + 1e-20) + model.AMP_DBFS, lw=0.6)
    ax.set_ylim(-130, 5)
    ax.set_xlabel("frequency (kHz)")
    ax.set_ylabel("dBFS")
    ax.set_title(f"Model spectrum at {c} (worst corner): {model.N_FFT} points, -1 dBFS at "
                 f"{model.TONE_BIN / model.N_FFT * model.FS / 1e3:.2f} kHz\nSNDR {sndr:.1f} dB, "
                 f"SFDR {sfdr:.1f} dB, ENOB {enob:.2f}", fontsize=8)
    save(fig, "spectrum.png", run)


def linearity(mdir):
    fig, (ad, ai) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for c in CORNERS:
        path = mdir / "spec" / "model" / c / "linearity.csv"
        rows = list(csv.DictReader(open(path)))
        k = [int(r["code"]) for r in rows]
        ad.plot(k, [float(r["dnl_lsb"]) for r in rows], lw=0.5, label=c)
        ai.plot(k, [float(r["inl_lsb"]) for r in rows], lw=0.7, label=c)
    ad.set_ylabel("DNL (LSB)")
    ai.set_ylabel("INL (LSB)")
    ai.set_xlabel("code")
    ad.legend(fontsize=7, ncol=3)
    ad.set_title("Model INL and DNL, ramp histogram of 16 conversions a code", fontsize=9)
    save(fig, "linearity.png", mdir / "spec" / "model")


def mismatch_hist(folder):
    runs = sorted(Path(folder).glob("spec/mismatch/*_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    values = [mismatch.read_enob(r / "command.log") for r in runs]
    least, median, _ = mismatch.least_and_median(values)
    fig, ax = plt.subplots(figsize=SIZE)
    ax.hist(values, bins=20)
    ax.axvline(8.8, color="r", lw=1, label="limit 8.8")
    ax.set_xlabel("ENOB (bit)")
    ax.set_ylabel("samples")
    ax.legend(fontsize=7)
    ax.set_title(f"Model ENOB over {len(values)} fixed-seed CDAC mismatch samples at ff_hot: least "
                 f"{least:.2f}, median {median:.2f}", fontsize=9)
    save(fig, "mismatch.png", Path(folder) / "spec" / "mismatch")


def main(argv):
    if len(argv) != 4:
        print(__doc__ + "usage: python3 doc/plots.py SIGNOFF_FOLDER MODEL_FOLDER MISMATCH_FOLDER",
              file=sys.stderr)
        return 2
    spec = Path(argv[1]) / "spec"
    mdir = Path(argv[2])
    loop_gain(spec)
    pm_table(spec)
    wake(spec)
    spectrum(mdir)
    linearity(mdir)
    mismatch_hist(argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
