#!/usr/bin/env python3
"""Test runner of the project (make test)."""
import glob
import os
import pty
import resource
import subprocess
import sys
import time
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WHOLE_CIRCUIT = ("wake", "dc", "first", "power", "pd")     # benches that simulate the whole converter


class Tally:
    def __init__(self):
        self.passed = 0
        self.failed = []

    def item(self, name, ok, detail=""):
        print(f"{'PASS' if ok else 'FAIL'}  {name}{'  ' + detail if detail else ''}", flush=True)
        if ok:
            self.passed += 1
        else:
            self.failed.append(name)


def unit_tests(tally):
    suite = unittest.defaultTestLoader.discover(os.path.join(ROOT, "tests"), pattern="test_*.py",
                                                top_level_dir=ROOT)

    class Result(unittest.TextTestResult):
        def addSuccess(self, test):
            super().addSuccess(test)
            tally.item(f"unit {test.id()}", True)

        def addFailure(self, test, err):
            super().addFailure(test, err)
            tally.item(f"unit {test.id()}", False, self._exc_info_to_string(err, test).splitlines()[-1])

        def addError(self, test, err):
            super().addError(test, err)
            tally.item(f"unit {test.id()}", False, self._exc_info_to_string(err, test).splitlines()[-1])

    runner = unittest.TextTestRunner(stream=open(os.devnull, "w"), resultclass=Result)
    result = runner.run(suite)
    if result.testsRun == 0:
        tally.item("unit tests found", False, "no test ran")


def cpu_minutes():
    """User plus system CPU of every process this runner has waited for, in minutes."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (r.ru_utime + r.ru_stime) / 60


def stream(cmd):
    """Runs cmd with its output on a terminal, so that it reports each step as it comes; echoes
    and returns the output and the exit status."""
    try:
        master, slave = pty.openpty()
    except OSError:
        # no terminal to be had: a pipe, which signoff fills only at its end
        master, slave = os.pipe()
    p = subprocess.Popen(cmd, cwd=ROOT, stdout=slave, stderr=slave, close_fds=True)
    os.close(slave)
    chunks = []
    while True:
        try:
            data = os.read(master, 4096)
        except OSError:
            break
        if not data:
            break
        text = data.decode(errors="replace").replace("\r\n", "\n")
        sys.stdout.write(text)
        sys.stdout.flush()
        chunks.append(text)
    os.close(master)
    return "".join(chunks), p.wait()


def build(tally):
    t0 = time.time()
    p = subprocess.run(["make", "netlists", "rtl", "layout"], cwd=ROOT, capture_output=True, text=True)
    tally.item("build (make netlists rtl layout)", p.returncode == 0, f"{time.time() - t0:.0f} s")
    if p.returncode:
        print(p.stdout[-3000:], p.stderr[-3000:])
    return p.returncode == 0


def run_cpu(path):
    """CPU seconds that benches/runcpu.py wrote for one ngspice run ("run_cpu_s = N"), or None with
    the reason when the file is missing or holds anything else."""
    try:
        with open(path) as f:
            text = f.read().strip()
    except OSError:
        return None, "no CPU record"
    parts = text.split()
    if len(parts) == 3 and parts[:2] == ["run_cpu_s", "="]:
        try:
            seconds = float(parts[2])
        except ValueError:
            seconds = None
        if seconds is not None and seconds >= 0:
            return seconds, ""
    return None, f"CPU record unreadable: {text[:60]!r}"


def run_times(name):
    """Each whole-circuit run's CPU time (its own, from run_cpu.txt, which the deck's last line
    writes) and wall time (deck written to log closed) from the files signoff leaves in its folder;
    then the agree bench's transistor runs, which write <deck>_cpu.txt beside their decks."""
    spec = os.path.join(ROOT, "build", "signoff", name, "spec")
    out = []
    for log in sorted(glob.glob(os.path.join(spec, "*", "*", "run.log"))):
        bench = log.split(os.sep)[-3]
        if bench.split(".")[0] not in WHOLE_CIRCUIT:
            continue
        folder = os.path.dirname(log)
        try:
            wall = os.path.getmtime(log) - os.path.getmtime(os.path.join(folder, "run.sp"))
        except OSError:
            wall = None
        out.append((os.path.relpath(folder, spec), wall) + run_cpu(os.path.join(folder, "run_cpu.txt")))
    for deck in sorted(glob.glob(os.path.join(spec, "agree", "*", "model_tran_*.sp"))):
        try:
            wall = os.path.getmtime(deck[:-3] + ".log") - os.path.getmtime(deck)
        except OSError:
            wall = None
        out.append((os.path.relpath(deck, spec), wall) + run_cpu(deck[:-3] + "_cpu.txt"))
    return out


def signoff(tally):
    configs = sorted(c for c in glob.glob(os.path.join(ROOT, "signoff", "*.toml"))
                     if not c.endswith(".limits.toml"))
    if not configs:
        tally.item("signoff configurations", False, "none in signoff/")
    for config in configs:
        rel = os.path.relpath(config, ROOT)
        name = os.path.basename(config)[:-5]
        t0 = time.time()
        print(f"== signoff run {rel} ==", flush=True)
        out, rc = stream(["signoff", "run", rel])
        lines = out.strip().splitlines()
        last = lines[-1].strip() if lines else ""
        ok = rc == 0 and (last.startswith("SIGNOFF PASS") or last.startswith("SIGNOFF OPEN"))
        tally.item(f"signoff run {rel}", ok, f"{last or 'no verdict'} ({time.time() - t0:.0f} s)")
        times = run_times(name)
        if times:
            print(f"Whole-circuit runs of {rel}: own CPU time, then wall time (runs side by side):")
            for run, wall, cpu, why in times:
                cpu_s = f"{cpu:.0f} CPU-s" if cpu is not None else why
                wall_s = f"{wall:.0f} s" if wall is not None else "no run.sp or run.log"
                print(f"  {run:44s} {cpu_s:>12s}  {wall_s}")
            known = [cpu for _, _, cpu, _ in times if cpu is not None]
            print(f"  {len(times)} runs, {sum(known) / 60:.1f} CPU-minutes in the {len(known)} with a CPU record")
        print(f"CPU time of CI so far (user + system, every process waited for): {cpu_minutes():.1f} min",
              flush=True)


def pending():
    path = os.path.join(ROOT, "signoff", "pending")
    print("\n== signoff/pending: what is not met (printed whole) ==")
    try:
        with open(path) as f:
            print(f.read().rstrip())
    except OSError:
        print("(signoff/pending is missing)")


def main():
    tally = Tally()
    unit_tests(tally)
    if build(tally):
        signoff(tally)
    pending()
    print(f"\nCPU time of CI's tests (user + system): {cpu_minutes():.1f} min")
    print(f"\n{tally.passed} passed, {len(tally.failed)} failed")
    return 1 if tally.failed else 0


if __name__ == "__main__":
    sys.exit(main())
