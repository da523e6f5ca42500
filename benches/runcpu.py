#!/usr/bin/env python3
"""Run's CPU time from inside ngspice."""
# usage, last line of a deck's .control section: shell python3 $ROOT/benches/runcpu.py [FILE]
# Writes "run_cpu_s = N" (user + system CPU of the ngspice process that called it, seconds) to FILE
# (run_cpu.txt) in the run's folder: ngspice's shell output never reaches its log in batch mode.
import os
import sys


class CpuError(Exception):
    """No ngspice among the callers, or a /proc entry that can't be read."""


def parse_stat(text):
    """(command, parent pid, user + system ticks) of one /proc/PID/stat line."""
    try:
        comm = text[text.index("(") + 1:text.rindex(")")]
        rest = text[text.rindex(")") + 2:].split()
        return comm, int(rest[1]), int(rest[11]) + int(rest[12])
    except (ValueError, IndexError):
        raise CpuError(f"not a /proc stat line: {text[:80]!r}") from None


def read_stat(pid):
    with open(f"/proc/{pid}/stat") as f:
        return f.read()


def ngspice_ticks(pid, read=read_stat):
    """CPU ticks of the nearest process named ngspice* among pid and its parents."""
    seen = 0
    while pid > 1 and seen < 16:
        comm, ppid, ticks = parse_stat(read(pid))
        if comm.startswith("ngspice"):
            return ticks
        pid, seen = ppid, seen + 1
    raise CpuError("no ngspice among the callers")


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "run_cpu.txt"
    try:
        seconds = ngspice_ticks(os.getppid()) / os.sysconf("SC_CLK_TCK")
        line = f"run_cpu_s = {seconds:.1f}\n"
    except (CpuError, OSError) as exc:
        line = f"run_cpu_s = unknown ({exc})\n"
    with open(out, "w") as f:
        f.write(line)


if __name__ == "__main__":
    main()
