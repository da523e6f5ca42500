"""Tables that ngspice's wrdata writes."""
import math
import os
import sys


class TableError(Exception):
    """A table that can't be read as expected."""


def read(path, header, error=TableError, min_rows=2):
    """Columns by name of the table at path: its first line must be header (in any case), its
    first column must rise, and every value must be a finite number; else error is raised."""
    try:
        with open(path, encoding="ascii") as fh:
            lines = [ln.split() for ln in fh if ln.strip()]
    except (OSError, UnicodeDecodeError) as exc:
        raise error(f"can't read {path}: {exc}") from exc
    names = [n.lower() for n in lines[0]] if lines else []
    if names != [h.lower() for h in header]:
        raise error(f"{path}: first line is {' '.join(names) or 'missing'}, expected {' '.join(header)}")
    cols = {name: [] for name in header}
    first = cols[header[0]]
    for num, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise error(f"{path}:{num}: expected {len(header)} numbers, got {len(fields)} fields")
        try:
            vals = [float(x) for x in fields]
        except ValueError as exc:
            raise error(f"{path}:{num}: not a number ({exc})") from exc
        if not all(math.isfinite(v) for v in vals):
            raise error(f"{path}:{num}: value is not finite")
        if first and vals[0] <= first[-1]:
            raise error(f"{path}:{num}: {header[0]} {vals[0]} does not rise above {first[-1]}")
        for name, v in zip(header, vals):
            cols[name].append(v)
    if len(first) < min_rows:
        raise error(f"{path}: only {len(first)} rows")
    return cols


def value_at(t, v, x, error=TableError):
    """v at time x, linear between the points of t (which rise); error outside them."""
    if not t[0] <= x <= t[-1]:
        raise error(f"t = {x:.4g} s lies outside the run ({t[0]:.4g} to {t[-1]:.4g} s)")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= x:
            lo = mid
        else:
            hi = mid
    return v[lo] + (v[hi] - v[lo]) * (x - t[lo]) / (t[hi] - t[lo])


def data_path(argv, script, name):
    """The table a post script reads: FILE from its command line, else name in $SIGNOFF_DIR;
    None (with a message) when neither is given."""
    if len(argv) > 2:
        print(f"usage: {script} [FILE]   (default: $SIGNOFF_DIR/{name})", file=sys.stderr)
        return None
    if len(argv) == 2:
        return argv[1]
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print(f"{script}: SIGNOFF_DIR is not set and no file was given", file=sys.stderr)
        return None
    return os.path.join(run_dir, name)
