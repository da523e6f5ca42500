#!/usr/bin/env python3
"""Writes the codes_*.dat test inputs of tests/test_codes.py (generated files; this is their
generator). Each is a small wrdata-style table (wr_singlescale, wr_vecnames) of piecewise-linear
waveforms: WAKE, VALID and DOUT9..DOUT0 at 1.8 V logic, 1 ns edges, VALID pulses 62.5 ns long."""
import os

VDD = 1.8
EDGE = 1e-9
HERE = os.path.dirname(os.path.abspath(__file__))


def table(wakes, pulses, end):
    """wakes: [(t_rise, t_fall or None)]; pulses: [(t_valid_rise, code)]."""
    times = {0.0, end}
    for r, f in wakes:
        times |= {r, r + EDGE} | ({f, f + EDGE} if f else set())
    for r, _ in pulses:
        times |= {r - 2 * EDGE, r, r + EDGE, r + 62.5e-9, r + 62.5e-9 + EDGE, r + 70e-9}
    rows = []
    for t in sorted(times):
        def ramp(a, b):
            return VDD * min(1.0, max(0.0, (t - a) / EDGE)) if b is None else \
                VDD * min(1.0, max(0.0, (t - a) / EDGE)) * (1 - min(1.0, max(0.0, (t - b) / EDGE)))
        wake = max([ramp(r, f) for r, f in wakes] + [0.0])
        valid = max([ramp(r, r + 62.5e-9) for r, _ in pulses] + [0.0])
        # DOUT holds the last code from its VALID's rise on (changes within the edge)
        code = 0
        for r, c in pulses:
            if t >= r:
                code = c
        bits = [VDD * ((code >> i) & 1) for i in range(9, -1, -1)]
        rows.append([t, wake, valid] + bits)
    return rows


def write(name, rows):
    head = ["time", "v(wake)", "v(valid)"] + [f"v(dout{i})" for i in range(9, -1, -1)]
    with open(os.path.join(HERE, name), "w") as f:
        f.write(" ".join(f"{h:<15}" for h in head) + "\n")
        for r in rows:
            f.write(" ".join(f"{x: .8e}" for x in r) + "\n")


# one code, 320 = 0b0101000000 (bit order matters: reversed it reads 10)
write("codes_dc_320.dat", table([(0.15e-6, None)], [(5.0e-6, 320)], 5.3e-6))
# two wakes: the first gives a wrong code first (a frame later: 7.0 us), the second is right at once (5.0 us)
write("codes_wake_slow_first.dat",
      table([(0.1e-6, 8.0e-6), (12.0e-6, None)],
            [(5.1e-6, 500), (7.1e-6, 320), (9.1e-6, 321), (17.0e-6, 319)], 17.3e-6))
# the same two times in the other order
write("codes_wake_slow_second.dat",
      table([(0.1e-6, 6.0e-6), (10.0e-6, None)],
            [(5.1e-6, 320), (7.1e-6, 321), (15.0e-6, 900), (17.0e-6, 320)], 17.3e-6))
# the second wake never gives a right code
write("codes_wake_never.dat",
      table([(0.1e-6, 6.0e-6), (10.0e-6, None)],
            [(5.1e-6, 320), (15.0e-6, 323)], 15.3e-6))
# a right code that goes wrong later: the wake has no VALID from which every code is right
write("codes_wake_relapse.dat",
      table([(0.1e-6, None)], [(5.1e-6, 320), (7.1e-6, 330)], 7.3e-6))
# garbled: the one-code table with one field that is not a number
rows = table([(0.15e-6, None)], [(5.0e-6, 320)], 5.3e-6)
write("codes_garbled.dat", rows)
with open(os.path.join(HERE, "codes_garbled.dat")) as f:
    lines = f.read().split("\n")
fields = lines[4].split()
fields[4] = "x.x"
lines[4] = " ".join(fields)
with open(os.path.join(HERE, "codes_garbled.dat"), "w") as f:
    f.write("\n".join(lines))


def write_nodes(name, rows, head=None):
    head = head or ["time", "v(xdut.xa.lp)", "v(xdut.xa.ln)"] + [f"v(xdut.trim{i})" for i in range(4, -1, -1)] + \
        ["v(xdut.xa.vrefbuf)", "v(vrefin)"]
    with open(os.path.join(HERE, name), "w") as f:
        f.write(" ".join(f"{h:<15}" for h in head) + "\n")
        for r in rows:
            f.write(" ".join(f"{x: .8e}" for x in r) + "\n")


def nodes(points, end):
    """points: [(t, lp, ln, trim code, VREFBUF)], held until the next point, 1 ns edges;
    VREFIN at 1.2 V."""
    rows = []
    for k, (t, lp, ln, code, vb) in enumerate(points):
        bits = [VDD * ((code >> i) & 1) for i in range(4, -1, -1)]
        rows.append([t, lp, ln] + bits + [vb, 1.2])
        t_next = points[k + 1][0] if k + 1 < len(points) else end
        rows.append([t_next - EDGE, lp, ln] + bits + [vb, 1.2])
    return rows


# trim code 16 until 4 us, then 22 = 0b10110 (reversed bits read 13);
# L of P lowest (-0.050 V), L of N highest (1.250 V); VREFBUF 1.1956 V from 4 us (-4.4 mV)
write_nodes("nodes_known.dat", nodes([(0.0, 0.0, 0.0, 16, 0.0), (1.0e-6, -0.05, 1.1, 16, 1.2),
                                      (4.0e-6, 0.3, 1.25, 22, 1.1956)], 5.3e-6))
# the same extremes the other way round: L of N lowest, L of P highest; VREFBUF 2.1 mV high
write_nodes("nodes_swapped.dat", nodes([(0.0, 0.0, 0.0, 16, 0.0), (1.0e-6, 1.25, -0.05, 16, 1.2),
                                        (4.0e-6, 1.1, 0.3, 22, 1.2021)], 5.3e-6))
# a trim net missing from the header
write_nodes("nodes_garbled.dat", [[0.0, 0.0, 0.0, 0, 0, 0, 0], [5.3e-6, 0.1, 0.1, 0, 0, 0, 0]],
            head=["time", "v(xdut.xa.lp)", "v(xdut.xa.ln)", "v(xdut.trim4)", "v(xdut.trim3)",
                  "v(xdut.trim2)", "v(xdut.trim1)"])
