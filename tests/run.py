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


def run_times(name):
    """Each whole-circuit run's wall time, from the files signoff leaves in its folder: from the
    deck written (run.sp) to the simulator's log last written (run.log). ngspice's own rusage
    report does not reach run.log in the runs with d_cosim, so the files' times stand in."""
    out = []
    for log in sorted(glob.glob(os.path.join(ROOT, "build", "signoff", name, "spec", "*", "*", "run.log"))):
        bench = log.split(os.sep)[-3]
        if bench.split(".")[0] not in WHOLE_CIRCUIT:
            continue
        deck = os.path.join(os.path.dirname(log), "run.sp")
        try:
            seconds = os.path.getmtime(log) - os.path.getmtime(deck)
        except OSError:
            seconds = None
        out.append((os.path.relpath(os.path.dirname(log), os.path.join(ROOT, "build", "signoff", name, "spec")),
                    seconds))
    # the model bench's two transistor runs a corner
    for deck in sorted(glob.glob(os.path.join(ROOT, "build", "signoff", name, "spec", "model", "*",
                                              "model_tran_*.sp"))):
        log = deck[:-3] + ".log"
        try:
            seconds = os.path.getmtime(log) - os.path.getmtime(deck)
        except OSError:
            seconds = None
        out.append((os.path.relpath(deck, os.path.join(ROOT, "build", "signoff", name, "spec")), seconds))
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
            print(f"Whole-circuit runs of {rel} (wall time, deck written to log closed, runs side by side):")
            for run, seconds in times:
                print(f"  {run:40s} {'%.0f s' % seconds if seconds is not None else 'no run.sp or run.log'}")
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
