#!/usr/bin/env python3
"""CDAC mismatch bench: the model's spectrum on one mismatch sample's weights."""
# usage: signoff runs it from the project's root once for each corner and mismatch sample
#   (SIGNOFF_* set); `python3 benches/mismatch.py summary FOLDER [N]` prints the least and the
#   median enob of a run's N samples (FOLDER/spec/mismatch/*/command.log).
# What it runs, each through signoff's header and netlist, so on the sample's draw: both CDAC
# halves' capacitances from one dac2 with its comparator, by AC currents (model_cdac.sp: one
# instance, the readings by alterparam and reset in one run); the comparator's integration times
# and .noise (model_tint.sp, model_noise.sp); then the model's -1 dBFS spectrum on those parameters.
# What it leaves out: any whole-circuit transient; the comparator's threshold runs and refsettle
# (about 75 CPU-s of the model bench's 100 at ff_hot): the trim step, the HS shift and the threshold
# at TRIM 16 stay at the model's round design values, and VREFBUF at 1.2 V and settled. The trim
# leaves only an offset, which the spectrum (DC left out) does not see; the model's noise keeps
# one seed, so the samples differ by their draw alone. The model's agreement with the
# transistors is not checked on a sample.
import re
import statistics
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import model  # noqa: E402

BITS = model.BITS


def weight_errors(params, h):
    """Errors of bits 9..5 of half h against their share of the MSB side's 32 units (31 and CS), in
    LSB of the converter (one MSB-side unit is 32 LSB)."""
    msb = sum(params[f"{h}_c{k}"] for k in range(5, BITS)) + params[f"{h}_cs"]
    return {k: (params[f"{h}_c{k}"] / msb * 32 - 2 ** (k - 5)) * 32 for k in range(5, BITS)}


def bench():
    env, work, vdd, temp_k = model.environment()
    common = model.fields(env)
    caps = model.cdac_run(work, common)
    sigma_n, t_x, t_o = model.comparator_noise(work, common)
    params = dict(caps, sigma_n=sigma_n, temp_k=temp_k, seed=model.MODEL_SEED)
    model.write_params(work / "mismatch_params.txt", params)
    sndr, sfdr, enob = model.tone_run(work, model.compile_model(work), params)
    figs = model.cap_figures(caps) + model.noise_figures(sigma_n, t_x, t_o)
    for h in model.SIDES:
        err = weight_errors(params, h)
        figs.append((f"w_{h}_err_lsb", max(err.values(), key=abs), 4))
    model.print_figures(figs + [("sndr_db", sndr, 3), ("sfdr_db", sfdr, 3), ("enob", enob, 4)])


def read_enob(log):
    """The enob that one sample's run printed; its log must hold exactly one."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as exc:
        raise model.ModelError(f"can't read {log}: {exc}") from None
    found = re.findall(r"^enob = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise model.ModelError(f"{log}: {len(found)} lines 'enob = N', one expected")
    try:
        return float(found[0])
    except ValueError:
        raise model.ModelError(f"{log}: enob = {found[0]} is not a number") from None


def least_and_median(values):
    """(least, median, index of the least) of the samples' enob."""
    if not values:
        raise model.ModelError("no samples")
    least = min(range(len(values)), key=lambda i: values[i])
    return values[least], statistics.median(values), least


def summary(folder, want=None):
    """Least and median enob over the sample runs under folder; every run must have printed one."""
    runs = sorted(Path(folder).glob("spec/mismatch/*_sample_*"),
                  key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if want is not None and len(runs) != want:
        raise model.ModelError(f"{folder}: {len(runs)} sample runs, {want} expected")
    values = [read_enob(r / "command.log") for r in runs]
    least, median, i = least_and_median(values)
    print(f"mismatch: {len(values)} samples in {folder}")
    print(f"mismatch: least enob {least:.4f} ({runs[i].name}), median {median:.4f}")
    return least, median


def main(argv):
    if argv[1:] == []:
        bench()
    elif len(argv) in (3, 4) and argv[1] == "summary":
        summary(argv[2], int(argv[3]) if len(argv) == 4 else None)
    else:
        raise model.ModelError("usage: python3 benches/mismatch.py [summary FOLDER [SAMPLES]]")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except model.ModelError as e:
        print(f"mismatch: {e}", file=sys.stderr)
        sys.exit(1)
