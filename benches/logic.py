#!/usr/bin/env python3
"""SAR controller benches in Icarus."""
# usage: python3 benches/logic.py from the project's root; signoff runs it with SIGNOFF_DIR set, and
# without it the bench works in build/logic. Prints failures = N (model/logic_tb.sv) and
# x_outputs = N (model/reset_tb.sv).
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "sar_ctrl.sv", ROOT / "model" / "gyrosar_model.sv", ROOT / "model" / "bench_clock.sv"]
BENCHES = (("logic_tb", "failures"), ("reset_tb", "x_outputs"))     # top module, its figure
COMPILE_TIMEOUT = 120        # s
RUN_TIMEOUT = 300            # s; the logic bench takes about 1 s


class BenchError(Exception):
    """A compile or a run failed, or a figure can't be read."""


def progress(msg):
    print(f"logic: {msg}", file=sys.stderr, flush=True)


def child_cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def run_tool(cmd, cwd, timeout, what):
    """Runs cmd in cwd and returns its output (stdout and stderr); a missing tool, a non-zero exit
    or a time-out is an error."""
    if shutil.which(cmd[0]) is None:
        raise BenchError(f"{what}: {cmd[0]} not found")
    try:
        p = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                           errors="replace", timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what}: ran past {timeout} s") from None
    if p.returncode != 0:
        tail = "\n".join(p.stdout.strip().splitlines()[-20:])
        raise BenchError(f"{what}: exit code {p.returncode}\n{tail}")
    return p.stdout


def read_figure(text, name, top):
    """The figure name from the output of bench top: one line "name = N", N a whole number, before
    the line "top: end". A missing, repeated or garbled figure, a missing end marker, or a figure
    that disagrees with the FAIL lines printed (none under a non-zero figure, some under zero)
    is an error."""
    lines = [line.strip() for line in text.splitlines()]
    marker = f"{top}: end"
    if marker not in lines:
        raise BenchError(f"{top}: no '{marker}' line: the run did not finish")
    values = []
    for n, line in enumerate(lines):
        if re.match(rf"{re.escape(name)}\b", line):
            m = re.fullmatch(rf"{re.escape(name)} = (\d+)", line)
            if not m:
                raise BenchError(f"{top}: garbled figure line: {line!r}")
            values.append((n, int(m.group(1))))
    if not values:
        raise BenchError(f"{top}: no '{name} = N' line")
    if len(values) > 1:
        raise BenchError(f"{top}: {name} printed {len(values)} times")
    at, value = values[0]
    if at > lines.index(marker):
        raise BenchError(f"{top}: {name} printed after '{marker}'")
    nfail = sum(1 for line in lines if line.startswith("FAIL"))
    if value == 0 and nfail:
        raise BenchError(f"{top}: {name} = 0 with {nfail} FAIL lines")
    if value > 0 and not nfail:
        raise BenchError(f"{top}: {name} = {value} with no FAIL line")
    return value


def bench(top, figure, work):
    """Compiles bench top with the controller and the model, runs it, returns its figure."""
    src = ROOT / "model" / f"{top}.sv"
    for p in SOURCES + [src]:
        if not p.is_file():
            raise BenchError(f"{p}: no such file")
    vvp = work / f"{top}.vvp"
    if vvp.exists():
        vvp.unlink()
    progress(f"compiling {top} (iverilog -g2012)")
    out = run_tool(["iverilog", "-g2012", "-s", top, "-o", str(vvp)] + [str(p) for p in SOURCES + [src]],
                   work, COMPILE_TIMEOUT, f"iverilog {top}")
    if out.strip():
        print(out.rstrip(), file=sys.stderr)
    if not vvp.is_file():
        raise BenchError(f"iverilog {top}: no {vvp}")
    progress(f"running {top}")
    cpu0 = child_cpu()
    log = work / f"{top}.log"
    try:
        text = run_tool(["vvp", "-n", str(vvp)], work, RUN_TIMEOUT, f"vvp {top}")
    except BenchError as e:
        log.write_text(str(e) + "\n")
        raise
    log.write_text(text)
    for line in text.splitlines():
        if line.startswith(("FAIL", f"{top}:")):
            print(f"  {line}", file=sys.stderr)
    value = read_figure(text, figure, top)
    progress(f"{top}: {figure} {value}, {child_cpu() - cpu0:.1f} CPU-s (log {log})")
    return value


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    work.mkdir(parents=True, exist_ok=True)
    progress(f"working in {work}")
    figures = [(figure, bench(top, figure, work)) for top, figure in BENCHES]
    for figure, value in figures:
        print(f"{figure} = {value}")
    progress(f"done, {child_cpu():.1f} CPU-s")


if __name__ == "__main__":
    try:
        main()
    except BenchError as e:
        print(f"logic: {e}", file=sys.stderr)
        sys.exit(1)
