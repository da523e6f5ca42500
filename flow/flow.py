#!/usr/bin/env python3
"""flow: sar_ctrl through the stock flow"""
# usage: python3 flow/flow.py, from the project's root; prints violations, setup_slack_ns, hold_slack_ns
import os
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
STA = os.path.join(ROOT, "flow", "sta.tcl")
WORK = os.path.join(ROOT, "build", "flow")
LOG = os.path.join(WORK, "flow.log")
CORNERS = ("slow", "fast")
NUM_CORES = 2
STEPS = [("synth", "synthesis"), ("floorplan", "floorplan"), ("place", "placement"),
         ("cts", "clock tree"), ("route", "routing"), ("finish", "final report and GDS")]
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    """The flow failed, or a figure can't be read."""


def one(pattern, text, what):
    """The single match of pattern in text (a line, with its groups); FlowError if none or several."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: {len(found)} lines match, one expected")
    return found[0]


def read_timing(text, corner):
    """Figures of sta.tcl's log for one corner: setup and hold slack (ns), antenna nets."""
    name = one(r"^corner (\S+)$", text, "corner line")
    if name != corner:
        raise FlowError(f"the log is of corner {name}, not {corner}")
    setup = float(one(rf"^worst slack max {NUMBER}$", text, f"{corner}: worst setup slack"))
    hold = float(one(rf"^worst slack min {NUMBER}$", text, f"{corner}: worst hold slack"))
    nets = int(one(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", text, f"{corner}: antenna nets"))
    return {"setup": setup, "hold": hold, "antenna": nets}


def read_drc(text):
    """Violations in the detailed router's report: each starts 'violation type: X', its lines indented."""
    count = 0
    for n, line in enumerate(text.splitlines(), 1):
        if re.match(r"violation type: \S", line):
            count += 1
        elif line.strip() and not (line[0].isspace() and count):
            raise FlowError(f"DRC report, line {n}: unparsed: {line!r}")
    return count


def read_route(report, log):
    """The detailed router's violations: its report, and its log's last iteration, which must agree."""
    count = read_drc(report)
    last = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", log, re.MULTILINE)
    if not last:
        raise FlowError("the router's log has no count of violations")
    if int(last[-1]) != count:
        raise FlowError(f"the router's log ends at {last[-1]} violations, its report lists {count}")
    return count


def figures(timing, drc):
    """The three figures from the router's count and each corner's timing: the worst of the corners."""
    if sorted(timing) != sorted(CORNERS):
        raise FlowError(f"corners {sorted(timing)}, expected {sorted(CORNERS)}")
    return {
        "violations": drc + max(timing[c]["antenna"] for c in CORNERS),
        "setup_slack_ns": min(timing[c]["setup"] for c in CORNERS),
        "hold_slack_ns": min(timing[c]["hold"] for c in CORNERS),
    }


def read_file(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise FlowError(f"can't read {path}: {e.strerror}")


def cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def say(text):
    print(f"flow: {text}", flush=True)


def run(cmd, what, env):
    """Runs cmd with its output appended to the log; FlowError with the log's tail if it fails."""
    t0, c0 = time.time(), cpu()
    with open(LOG, "a") as log:
        log.write(f"\n### {' '.join(cmd)}\n")
        log.flush()
        rc = subprocess.run(cmd, cwd=ROOT, env=env, stdout=log, stderr=subprocess.STDOUT).returncode
    if rc:
        with open(LOG) as log:
            tail = "".join(log.readlines()[-30:])
        raise FlowError(f"{what} failed (exit {rc}); the end of {os.path.relpath(LOG, ROOT)}:\n{tail}")
    return time.time() - t0, cpu() - c0


def main():
    flow_home = os.environ.get("FLOW_HOME", "")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on PATH")
    if not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError(f"no flow in FLOW_HOME ({flow_home or 'unset'})")
    make = ["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
            f"NUM_CORES={NUM_CORES}"]
    # yosys-abc can hang under a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp")

    # fresh run
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    t0, c0 = time.time(), cpu()
    for target, what in STEPS:
        say(f"{what} ...")
        wall, used = run(make + [target], what, env)
        say(f"{what} done, {wall:.0f} s, CPU {used:.0f} s")

    # where the flow put its results and libraries
    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"] + [f"{c.upper()}_LIB_FILES" for c in CORNERS]
    out = subprocess.run(make + ["-s"] + [f"print-{n}" for n in names], cwd=ROOT, env=env,
                         capture_output=True, text=True).stdout
    var = dict(line.split(": ", 1) for line in out.splitlines() if ": " in line)
    missing = [n for n in names if not var.get(n)]
    if missing:
        raise FlowError(f"the flow does not say {', '.join(missing)}")
    results = var["RESULTS_DIR"]

    # routing
    drc = read_route(read_file(os.path.join(var["REPORTS_DIR"], "5_route_drc.rpt")),
                     read_file(os.path.join(var["LOG_DIR"], "5_2_route.log")))
    say(f"detailed routing: {drc} violations")

    # each corner alone
    timing = {}
    for corner in CORNERS:
        libs = var[f"{corner.upper()}_LIB_FILES"].split()
        if len(libs) != 1 or not os.path.isfile(libs[0]):
            raise FlowError(f"{corner} corner: Liberty {libs} is not one readable file")
        log = os.path.join(WORK, f"sta_{corner}.log")
        say(f"{corner} corner: timing and antennas of 6_final.odb ...")
        cenv = dict(env, FLOW_CORNER=corner, FLOW_LIB=libs[0], FLOW_RESULTS=results)
        with open(log, "w") as f:
            rc = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", str(NUM_CORES), STA],
                                cwd=ROOT, env=cenv, stdout=f, stderr=subprocess.STDOUT).returncode
        if rc:
            raise FlowError(f"{corner} corner: openroad failed (exit {rc}); see {os.path.relpath(log, ROOT)}")
        timing[corner] = s = read_timing(read_file(log), corner)
        say(f"{corner} corner: setup {s['setup']:.3f} ns, hold {s['hold']:.3f} ns, {s['antenna']} antenna nets")

    say(f"whole run {time.time() - t0:.0f} s, CPU {cpu() - c0:.0f} s (user and system)")
    for name, value in figures(timing, drc).items():
        print(f"{name} = {value}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except FlowError as e:
        print(f"flow: FAILED: {e}", file=sys.stderr, flush=True)
        sys.exit(1)
