#!/usr/bin/env python3
"""INL and DNL of the model over all codes, from a ramp's code histogram."""
# usage: python3 benches/linearity.py RUN_FOLDER   (a model bench run: its model_params.txt)
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import model  # noqa: E402

HITS = 16                    # conversions per code
OVER = 0.01                  # the ramp runs 1 % past each end of the range


def main(argv):
    if len(argv) != 2:
        print("usage: python3 benches/linearity.py RUN_FOLDER", file=sys.stderr)
        return 2
    run = Path(argv[1]).resolve()
    params = model.read_params(run / "model_params.txt")
    work = run / "linearity"
    work.mkdir(exist_ok=True)
    print(f"linearity: model parameters from {run / 'model_params.txt'}", flush=True)
    vvp = model.compile_model(work)
    span = 2 * model.VREF * (1 + OVER)
    n = int(HITS * 2 ** model.BITS * (1 + OVER))
    slope = span / (n * model.T_FRAME)
    start = -model.VREF * (1 + OVER) - slope * model.T_FIRST_VALID
    print(f"linearity: {n} conversions on a ramp of {slope:.4g} V/s", flush=True)
    rows = model.run_model(work, vvp, params, [f"+start={start:.9g}", f"+slope={slope:.9g}"], "ramp.txt", n)
    dnl, inl = model.linearity([c for _, c in rows])
    with open(run / "linearity.csv", "w") as f:
        f.write("code,dnl_lsb,inl_lsb\n")
        for k, (d, i) in enumerate(zip(dnl, inl), start=1):
            f.write(f"{k},{d:.4f},{i:.4f}\n")
    print(f"linearity: {run / 'linearity.csv'}")
    print(f"dnl_max_lsb = {abs(dnl).max():.3f}")
    print(f"inl_max_lsb = {abs(inl).max():.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except model.ModelError as exc:
        print(f"linearity: {exc}", file=sys.stderr)
        sys.exit(1)
