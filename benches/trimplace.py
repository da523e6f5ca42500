#!/usr/bin/env python3
"""Comparator trimmed in place."""
# usage: signoff runs it from the project's root once for each corner and sample (SIGNOFF_* set)
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import trim  # noqa: E402
from trim import BenchError  # noqa: E402

ROOT = HERE.parent
VVP = ROOT / "build" / "rtl" / "sar_ctrl.vvp"
# tolerances: TOL_RUN, those of the rows; TOL_MID and TOL_FINE, those that gave the same decisions
# on the runs that CHECKED names (TRIMPLACE_TOL=mid or fine in the environment runs them)
TOL_RUN = {"RELTOL": "1e-4", "ABSTOL": "1e-13", "VNTOL": "1e-6", "BYPASS": "1", "TMAX": "1n"}
TOL_MID = {"RELTOL": "1e-5", "ABSTOL": "1e-14", "VNTOL": "1e-8", "BYPASS": "0", "TMAX": "1n"}
TOL_FINE = {"RELTOL": "1e-6", "ABSTOL": "1e-14", "VNTOL": "1e-8", "BYPASS": "0", "TMAX": "0.25n"}
CHECKED = "trimplace.sp at ff_hot, sample 20, before and after the trim's comparisons were mended, 2026-12-26"
TSTEP = "0.1n"
TSTOP = 8e-6                # bound; the run stops after the last check (near 5.6 us)
NDEC = 10                   # decisions of the frame read: one after the track (not used), then
NBIS = 7                    # the bisection's, then two checks
SPAN = 3.75e-3              # -SPAN .. +SPAN; the bench's input closes within 4 SPAN / 2**NBIS = 0.117 mV
TOL_IN = 0.15e-3            # widest bracket at the comparator's input: the bench's, and what a
                            # decision's kick leaves on the floating plates before the servo acts
NAMES = ["v(clkc)", "v(q)", "v(dif)", "v(topn)", "v(topp)", "v(vcm)", "v(st)", "v(hs)"] + \
        [f"v(trim{k})" for k in range(4, -1, -1)] + ["v(ndec)"]


def plate_strobes(w, vdd, t_from=0.0, t_to=float("inf")):
    """Decisions from t_from on (benches/trim.py's strobes): the bench's input (dif), the
    comparator's own input (TOPN - TOPP) and the top plates' common mode at each CLKC rise, and Q."""
    tr, dif, dec = trim.strobes(w, vdd, t_from, t_to)
    n = [trim.value_at(w["time"], w["v(topn)"], r) for r in tr]
    p = [trim.value_at(w["time"], w["v(topp)"], r) for r in tr]
    return dif, [a - b for a, b in zip(n, p)], [(a + b) / 2 for a, b in zip(n, p)], dec


def plate_bisection(vin, dec, n=NBIS + 2, tol=TOL_IN):
    """The frame's threshold at the comparator's own input, from its n decisions after the first
    (the bisection, then its two checks): halfway between the highest input decided 0 and the
    lowest decided 1, which must lie within tol of each other."""
    if len(vin) != len(dec) or len(dec) != n:
        raise BenchError(f"bisection: {len(dec)} decisions, {n} expected")
    return trim.bisect_threshold(vin, dec, tol)


def in_place(work, env, vdd, name="trimplace", template="trimplace.sp", cmp="xa.xcmp", vcm="xa.vcm", tol=None):
    """The controller's search in place (template, then the controller and its first frame from
    trim_frames.inc), then the threshold at the code found in that first conversion frame, the
    one that gives the first code after a wake; cmp is the comparator's instance in the template,
    vcm the VCM node.
    Returns (code, threshold V, delvto readings, figures)."""
    if not VVP.is_file():
        raise BenchError(f"{VVP}: no such file (make rtl)")
    ndec = NDEC
    fields = {"HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"], "ROOT": ROOT, "VVP": VVP,
              "TSTEP": TSTEP, "TSTOP": f"{TSTOP:.6g}", "CHECKED": CHECKED, **(tol or TOL_RUN),
              "NSTOP": f"{ndec - 0.5:g}", "OUT": f"{name}.dat", "CMP": cmp, "VCM": vcm,
              "S0": f"{SPAN / 2 / trim.WIN_US:.9g}", "C0": f"{trim.CHECK / trim.WIN_US:.9g}",
              "SPAN": f"{SPAN * 1e3:g}m", "CHECK": f"{trim.CHECK * 1e3:g}m"}
    deck = Path(work) / f"{name}.sp"
    deck.write_text(trim.fill(HERE / template, fields) + trim.fill(HERE / "trim_frames.inc", fields))
    delv = trim.run_ngspice(deck, work, f"{name}.dat", stops=True)
    w = trim.read_wave(Path(work) / f"{name}.dat", [f"v({vcm})" if n == "v(vcm)" else n for n in NAMES])
    w["v(vcm)"] = w.pop(f"v({vcm})")
    code, t_end = trim.search_code(w, vdd)
    trim.held_at_zero(w["time"], w["v(dif)"], t_end)
    print(f"trimplace: search ended at {t_end * 1e6:.3f} us on code {code}", file=sys.stderr, flush=True)
    _, vin_s, cm_s, dec_s = plate_strobes(w, vdd, 0.0, t_end)
    dif, vin, cm, dec = plate_strobes(w, vdd, t_end)
    print(f"trimplace: decisions {''.join(map(str, dec_s))} {''.join(map(str, dec))}", file=sys.stderr, flush=True)
    if len(dec) != NDEC:
        raise BenchError(f"bisection: {len(dec)} decisions after the search, {NDEC} expected")
    thr = plate_bisection(vin[1:], dec[1:])
    figs = {"in_trim_min_mv": min(vin_s) * 1e3, "in_trim_max_mv": max(vin_s) * 1e3,
            "cm_trim_min_v": min(cm_s), "cm_trim_max_v": max(cm_s),
            "cm_conv_min_v": min(cm), "cm_conv_max_v": max(cm)}
    return code, thr, delv, figs


def print_figures(code, thr, figs):
    print(f"offset_mv = {abs(thr) * 1e3:.4f}")
    print(f"residual_mv = {thr * 1e3:.4f}")
    print(f"trim_code = {code}")
    for k, v in figs.items():
        print(f"{k} = {v:.4f}")


def main():
    env, work, vdd = trim.bench_env()
    tols = {"run": TOL_RUN, "mid": TOL_MID, "fine": TOL_FINE}
    which = os.environ.get("TRIMPLACE_TOL", "run")
    if which not in tols:
        raise BenchError(f"TRIMPLACE_TOL={which}: one of {', '.join(tols)} expected")
    code, thr, delv, figs = in_place(work, env, vdd, tol=tols[which])
    print_figures(code, thr, figs)
    print(f"m1_delvto_mv = {delv['delvto_m1'] * 1e3:.6f}")
    print(f"m2_delvto_mv = {delv['delvto_m2'] * 1e3:.6f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as e:
        print(f"trimplace: {e}", file=sys.stderr)
        sys.exit(1)
