# gyrosar

A 10-bit, 500 kS/s differential SAR ADC on SKY130 (sky130A, sky130_fd_pr) for the duty-cycled readout
of a MEMS gyroscope. It sleeps between bursts; on each wake it trims its comparator offset and gives a
valid code within 6 us. One 1.7 to 1.9 V supply, -40 to 85 C, a 1.2 V reference and a 16 MHz clock
from the system; input range +-1.2 V differential (1 LSB = 2.34 mV), common mode 0.6 V.

Its reference buffer is a two-stage Miller op-amp whose nulling resistor Rz sits well above 1/gm6, so
that the left-half-plane zero lands just above the output pole at the heaviest (5 pF) load: the second
stage keeps its original 40 uA, and the margin holds over a 1 to 5 pF load with Rz 20 % off either way
(after "Capstone: compensate a two-stage op-amp", section "Use the zero").

```
 VREFIN 1.2 V --> ota2 (unity gain) --> VREFBUF --+--> bottom-plate switches (P, N) --> CDAC P -+
     bias --IB 20 uA--+    ^ RZT[1:0]              +--> vcm (VREFBUF/2) --> top switches ---------+
 VINP, VINN -----------------------------------------> bottom-plate TGs              CDAC N -+
 SAMP --> bpph (break-before-make phases, shared by the 24 switches)                    comp <--+ TRIM[4:0], HS
 CLK, WAKE, RST_N --> sar_ctrl (SystemVerilog) <-- decision -----------------------------+
                       +--> PD, SAMP, ST, DP[9:0], CLKC, TRIM, HS --> DOUT[9:0], VALID
```

## Results

Figures from the clean-clone CI run of commit 9811ba4 (`.ci/run` under `time`, empty HOME, 8 cores,
2026-12-26, side by side with the clean-clone CI of 06b5a4b): `signoff run` SIGNOFF PASS for
signoff/gyrosar.toml (4,317 s), signoff/core.toml and signoff/cdac.toml; 156 passed, 0 failed;
73.1 minutes and 335.4 CPU-minutes (user 19,905 s, system 222 s). The clean-clone CI of b82691a
(the bench's analog core taken from spice/analog.spice, its top plates now ports), alone on the
machine, gave every figure below the same: 156 passed, 0 failed, 41.1 minutes, 18,070 CPU-s. Worst
over the corners and points each row runs at, unless a corner is named. Source:
"extracted" is a drawn cell (bias and ota2 by layout/core.tcl, one CDAC half by layout/cdac.tcl,
extracted by Magic, capacitance only) with every other cell on its schematic; "schematic" is the
xschem netlists with their estimated wire loads; "whole" is spice/gyrosar.spice, which holds bias,
ota2 and both CDAC halves as drawn and the rest as schematics; "model" is model/gyrosar_model.sv
with its parameters from block runs at the same corner (the CDAC drawn, the comparator on its
schematic, refsettle with the drawn cells).

| row | limit | figure | corner | source | bench |
|---|---|---|---|---|---|
| buf_pm | >= 50 deg | 51.11 deg | ff_hot, 5 pF, Rz x0.8 (1-5 pF, Rz x0.8/1.0/1.2, every corner) | extracted | bufloop |
| bias_start | <= 1.0 us | 0.048 us (0.039 tt, 0.038 ff_hot) | ss_cold | extracted | startup |
| comp_offset | <= 1.5 mV | 1.4996 mV (sample 25, code 14; the next, 1.225 mV; ss_cold and ff_hot: own rows below) | tt, 30 mismatch samples | in place: comp, vcm, top switches on their schematics, refbuf and both CDAC halves extracted | trim |
| comp_offset_raw | stretch, sigma | 2.615 mV | tt, 30 samples | schematic (comp alone) | trim |
| wake | <= 6.0 us | 5.622 us (ss_cold; 5.622 tt and ff_hot) | every corner | whole | wake |
| dc_codes_typ | <= 2 LSB | 0 LSB at all eight levels | tt, eight levels | whole | dc |
| dc_codes | <= 2 LSB | 0 LSB at all 24 | every corner, eight levels | whole | dc |
| power | <= 400 uW | 202.6 uW | tt | whole | power |
| pd_current | <= 1.0 uA | 0.441 uA | ff_hot at 85 C, 1.9 V | whole | pd |
| dc_first (own) | <= 2 LSB | 0 LSB at all 12 | every corner, codes 2, 444, 700, 1021 | whole | first |
| dc_mismatch (own) | <= 2 LSB | 2 LSB (sample 3: 63 for 65, 1003 for 1002) | tt, levels 1 and 8, 4 mismatch samples | whole | dc |
| comp_offset_ss (own) | <= 1.5 mV | 0.842 mV (sample 5) | ss_cold, 10 mismatch samples | in place, as comp_offset | trim |
| comp_offset_ff (own) | <= 1.5 mV | 1.055 mV (sample 2) | ff_hot, 10 mismatch samples | the analog core: refbuf, both CDAC halves extracted, the rest on schematics | trimplace |
| comp_offset_place (own) | <= 1.5 mV | 1.055 mV (sample 2; 20 samples, 0.10 to 1.06 mV) | ff_hot, 20 mismatch samples | the analog core, as comp_offset_ff | trimplace |
| refsettle_err (own) | <= 0.25 LSB | 0.025 LSB (0.009 tt) | ss_cold | extracted bias, ota2, CDAC with the rest on schematics | refsettle |
| enob_mismatch (own) | >= 8.8 bit | 9.60 bit (sample 8; greatest 9.74) | ff_hot, 10 CDAC mismatch samples | model on each sample's extracted halves | mismatch |
| core_pm (signoff/core.toml) | >= 50 deg | 51.11 deg | ff_hot, 5 pF, Rz x0.8 | extracted | bufloop |
| cdac_dnl_mid (signoff/cdac.toml) | within +-0.5 LSB | -0.113 LSB (-0.039 at its best corner) | ss_cold | extracted | cdac |
| enob | >= 8.8 bit | 9.72 bit (9.78 tt, 9.79 ss_cold) | ff_hot (worst corner), -1 dBFS at 61.157 kHz, 4096 points | model | model |
| enob_stretch | 9.3 bit, stretch | 9.72 bit: met (a stretch row gates nothing) | ff_hot | model | model |
| model_agree | <= 1 LSB | 0 LSB: the same eight codes as the transistors at each corner (65, 194, 324, 456, 592, 736, 853, 1002) | every corner, the eight levels | model against whole | agree |
| logic_bench | 0 failures | 0 failures | no corner (Icarus) | RTL and model | logic |
| logic_reset | 0 unknown output bits | 0 | no corner (Icarus) | RTL | logic |
| flow_violations | 0 | 0 | slow and fast Liberty | stock flow, routed | flow |
| flow_setup, flow_hold | >= 0 ns | 15.49 ns, 0.105 ns | worst of ss_n40C_1v60 and ff_100C_1v95, 5 % derate | stock flow, routed | flow |

The sign-off's own checks of the drawn cells (signoff/core.toml, signoff/cdac.toml): zero DRC
errors in KLayout and Magic, LVS match for bias, ota2 and the CDAC half (112 devices, the units
one by one), the planted layout fault caught. Four planted faults, each a patch on a copy
(tests/faults/), are caught (same run): the Rz strip drawn short (buf_pm: 32.6 deg at ff_hot, 5 pF,
Rz x0.8; core_pm), the VREFBUF decap written m=20 (refsettle_err: 4.81 LSB at ss_cold), the
CDAC's bridge drawn as a plain unit in layout/cdac.tcl (enob, through the model: 8.56 bit at
ff_hot, every corner under 8.8), and each round of the trim's walk won from its first two votes
alone (logic_bench: 2,035 failures).

The model's parameters, read by the model bench from its block runs at each corner (same run; with
no mismatch the two halves read alike, and the table gives one):

| parameter | tt | ss_cold | ff_hot | block run |
|---|---|---|---|---|
| unit capacitor Cu | 36.52 fF | 42.26 fF | 31.34 fF | model_cdac (AC currents, the drawn halves) |
| bridge CB | 38.86 fF (1.064 Cu) | 44.93 fF (1.063 Cu) | 33.38 fF (1.065 Cu) | model_cdac |
| TOP to ground | 84.7 fF | 90.0 fF | 80.5 fF | model_cdac |
| comparator noise (estimate) | 0.147 mV rms | 0.103 mV rms | 0.189 mV rms | model_tint (0.28 + 0.17 / 0.41 + 0.20 / 0.24 + 0.19 ns in its two phases), model_noise (.noise, eight held states) |
| comparator trim step, HS shift | 1.67, -0.98 mV | 1.44, -0.85 mV | 1.95, -1.16 mV | thr_15/16/17/16_hs (bisection) |
| threshold at TRIM 16 | -0.025 mV | -0.029 mV | -0.018 mV | thr_16 |
| VREFBUF offset, error after the MSB step | -0.22 mV, +0.000 mV | -0.04 mV, +0.036 mV | +0.10 mV, -0.029 mV | refsettle |
| SNDR, SFDR | 60.6, 79.9 dB | 60.7, 80.3 dB | 60.3, 80.0 dB | model, 4096 points |
| INL, DNL (histogram, 16 a code) | 0.31, 0.25 LSB | 0.22, 0.25 LSB | 0.36, 0.31 LSB | benches/linearity.py on the same run's parameters |

The datasheet's curves are in doc/datasheet.md. The CDAC's mismatch over 100 fixed-seed samples at
ff_hot (`make mismatch-100`, 2026-12-26, on the tree of commit 67da695, whose CDAC and comparator
are those of 9811ba4; its controller's trim and the model's reading of it are older, and the run was
not repeated): least ENOB 9.60 (sample 16), median 9.72.

### Sign-off cost

The cost of `.ci/run` is counted in run-equivalents: its CPU time over that of one frozen reference
run, the dc bench at tt, level 5 of commit 13e6400 run alone, on the same machine. This machine's
speed drifts within an hour (on 2026-12-26 the reference took 79.2 to 122.3 CPU-s in the morning,
and 211, 132 and 143 CPU-s at 19:39, 20:30 and 21:49), so a CI run is set against the reference
run just before and just after it, and against the CI run of another commit in the same hour. The
run above ran side by side with the clean-clone CI of 06b5a4b (the commit before the trim's
change), 20:31 to 21:44: 20,127 and 13,312 CPU-s, 51 % more; over the reference's 132 and 143
CPU-s, 146 and 97 run-equivalents (CI's sixteen-way runs inflate the CPU time of each). The bound
is 50 run-equivalents, 40 % under the 84 of commit 13e6400; it is not met (listed: ci_cost). Of the
6,815 CPU-s more, the whole-circuit runs, each 1.45 us longer with the trim's 45 cycles, take 2,643;
the trim bench in place 1,137 more than the comparator alone; trimplace's 20 runs of the analog
core 3,109. CI prints each whole-circuit run's own CPU time (benches/runcpu.py, the decks' last
line): in the run above a dc run 144-240 CPU-s, first 192-218, wake 518-539, the agree bench's one
transient of eight levels 679-688, pd 63-78. The clean-clone CI of b82691a, alone on the machine
(22:17 to 22:58), took 41.1 minutes and 18,070 CPU-s, 111 run-equivalents over the reference's
162.8 and 162.4 CPU-s before and after it; on two cores its simulations would take about two and a
half hours if their CPU time held there.

## What it needs

- `signoff`, the project's sign-off command (`signoff help`). Its last line is the verdict, and only
  **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands in
  signoff/pending, which is not a sign-off.
- ngspice 45 with XSPICE and d_cosim (its Icarus bridge ivlng), Icarus Verilog, xschem, Magic, Netgen,
  KLayout (with its Python module, for the pictures), Python 3 with NumPy (the model's spectrum),
  OpenROAD, Yosys and OpenROAD-flow-scripts under $FLOW_HOME (the controller's flow), and the sky130A
  kit under $PDK_ROOT (with sky130_fd_sc_hd). `.ci/run` installs with apt whichever of these apt can
  give and is missing, and NumPy from PyPI; matplotlib (PyPI) only for `make plots`.

## Two commands

    make          netlists the leaf cells, builds the controller for d_cosim, draws bias, ota2 and
                  the CDAC, then converts the eight DC levels at tt on transistors, once each (no
                  mismatch samples): a 5.9 us transient a level, nproc of them side by side. It
                  says first how long that should take on your machine, prints a line each minute
                  while it runs, each code as its run ends, and at the end how long it took
                  (a clean clone on 8 cores, 2026-12-26: 133 s, every code right)
    make test     the tests of the project's measurement scripts, the build, `signoff run` on each
                  configuration in signoff/, the pending list, the CPU time (.ci/run calls this)

Design runs that have no row, each printing what it measures:

| target | what it runs |
|---|---|
| `make comp-bench` | the comparator alone at ss_cold: decision time, trim step and reach, HS |
| `make bpsw-bench` | one bottom-plate switch with bpph and 23 loaded cells, ss_cold and ff_hot |
| `make cdac-bench` | both CDAC halves with their switches, three corners: weights, tracking, node L |
| `make refsettle-bench` | the refsettle row's bench at three corners |
| `make bufloop-regions` | VDS - VDSAT of ota2's devices at unity gain, three corners, schematic |
| `make crossings` | each block's shortest bench at the crossings (benches/crossings.toml) |
| `make dr6-wait4` | the wake bench at ss_cold with four mismatch samples, WAIT as built and cut to 4 |
| `make layout-png` | the pictures doc/bias.png, doc/ota2.png and doc/cdac.png from the drawn cells |
| `make model-bench` | the model bench at three corners: block runs, spectrum (the agree bench holds the transistor runs) |
| `make mismatch-100` | the mismatch bench on 100 fixed-seed CDAC mismatch samples at ff_hot, then the least and the median enob |
| `make model-linearity` | INL and DNL of the model over all codes at each corner, from the model bench's parameters |
| `make plots` | the datasheet's curves (doc/*.png) from the last signoff run and the model bench |
| `make flow` | the controller through the stock OpenROAD flow (build/flow/), with its violations and slack |

## Blocks and ports

Each leaf cell is one xschem schematic (xschem/NAME.sch); the levels above are hand-written SPICE.

| block | file | ports | what it does |
|---|---|---|---|
| bias | xschem/bias.sch, layout/bias.tcl | VDDA VSSA PD IB | beta multiplier with start-up; sinks IB (20 uA at tt) from ota2's NMOS diode; PD high: off |
| ota2 | xschem/ota2.sch, layout/ota2.tcl | VDDA VSSA INP INN OUT IB PD RZT1 RZT0 | two-stage Miller op-amp, Rz well above 1/gm6; RZT1/0 trim Rz: 00 x1.0, 01 x0.8, 10 x1.2, 11 x0.93; PD high: off, OUT pulled low |
| refbuf | spice/refbuf.spice | VDDA VSSA PD VREFIN VREFBUF RZT1 RZT0 | bias + ota2 at unity gain + the VREFBUF decap (2 x 27 x 27 um MIM, 2.95 pF) |
| vcm | xschem/vcm.sch | VDDA VREF VSSA PD ST SAMP HS VCM | VREFBUF / 2 by 2 x 120 k; decap split 0.55 pF to VREF and 0.45 pF to VSSA, so that VCM follows VREFBUF at once; a boost divider of 2 x 16 k, on only while PD is low, ST high, SAMP low and HS low (the controller's wait, and nowhere else), decoded in the cell from the controller's own outputs |
| cdac | xschem/cdac.sch, layout/cdac.tcl | TOP L B9..B0 BD BS VSSA | one half, each unit its own device: MSB side B9..B5 (16..1 Cu) and the sampling dummy BS (1 Cu) on TOP; LSB side B4..B0 (16..1 Cu) and BD (1 Cu) on L; bridge CB (32 Cu + the extracted load on L) / 31, top plate on TOP and bottom plate on L; 47 dummy units in a ring, both plates on VSSA |
| bpph | xschem/bpph.sch | VDDA VSSA SAMP TN TP EN ENB | the break-before-make phases of all 24 bottom-plate switches |
| bpsw | xschem/bpsw.sch | VDDA VSSA VIN VREF BP D TN TP EN ENB | one bottom plate: lvt TG to VIN while TN is high; after it, VREF (D = 1) or VSSA (D = 0) while EN is high |
| topsw | xschem/topsw.sch | TOP VCM ST VSSA VDDA | lvt NMOS from a node to a level while ST is high, with a half-size dummy against its charge |
| dac2 | spice/dac2.spice | VDDA VSSA VINP VINN VREF VCM PD SAMP ST DP9..DP0 DPD DN9..DN0 TOPP TOPN LP LN | both halves with their switches, bpph, the top switches, and node L's switches (on TN, and on PD) |
| comp | xschem/comp.sch | VDDA VSSA INP INN CLKC Q TRIM4..0 HS | StrongARM with the NAND latch; 5-bit trim as slices of the input pair; HS half-step slice |
| dinv | xschem/dinv.sch | VDDA VSSA A Y | inverter: the N half's plate codes, and the pin buffers |
| analog | spice/analog.spice | VDDA VSSA VREFIN VINP VINN RZT1 RZT0 PD SAMP ST DP9..DP0 CLKC TRIM4..0 HS Q TOPP TOPN | refbuf, vcm, dac2, the ten dinv of DN, comp; TOPP and TOPN, the top plates, brought out for benches (open in gyrosar) |
| gyrosar | spice/gyrosar.spice | VDDA VSSA VREFIN VINP VINN CLK WAKE RST_N RZT1 RZT0 DOUT9..0 VALID | analog + sar_ctrl through d_cosim, two inverters on each pin into the logic |
| sar_ctrl | rtl/sar_ctrl.sv | clk rst_n wake comp; pd samp st dp[9:0] dn[9:0] clkc trim[4:0] hs dout[9:0] valid | the controller (synthesisable); sar_ctrl_ng.sv packs it for d_cosim, without dn |

The comparator's convention: Q = 1 when V(INP) - V(INN) > Vos + s (TRIM - 16) - s/2 HS, with INP on
the N half's top plate and INN on the P half's, so Q = 1 keeps a trial bit (conversion) and keeps a
trial trim bit (search). The N half's plate codes DN = not DP come from ten dinv cells in analog, not
from the controller: d_cosim in ngspice 45 stalls on an output vector of more than 32 bits.

## Sampling

Both halves sample at once, the P half on VINP and the N half on VINN.

| node | while TN is high (track) | after the track |
|---|---|---|
| B9..B5 (MSB side, 31 Cu) | VIN of the half | VREF or VSSA by the trial code |
| BS (MSB side, 1 Cu) | VIN of the half | VSSA |
| B4..B0 (LSB side, 31 Cu) | VSSA | VREF or VSSA by the trial code |
| BD (LSB side, 1 Cu) | VSSA | P half: VSSA; N half: VREF |
| TOP | VCM while ST is high | floats from the ST fall, the sampling instant |
| L | VSSA (its switch on TN) | floats from TN's fall, half a cycle after TOP |
| L asleep (PD high) | VSSA (its switch on PD) | - |
| plates in WAIT and the trim | DP = 1000000000 (the bit 9 trial): B9 of the P half and B8..B0, BD of the N half on VREF, so each TOP has about half its capacitance on VREFBUF, as at mid-scale | - |
| L in WAIT and the trim | floats (TN and PD low); TOP takes VCM before each comparison, so it holds nothing | - |

Only the MSB side takes the input: 32 Cu of the 33 Cu that TOP sees (31 Cu, BS, and the bridge's
1 Cu), so each half's full scale is about +-0.6 V around its track level, and the differential one
+-1.2 V. L's charge is set at every sample with its plates on VSSA, so no memory of the previous code
or of the time before the first conversion stays on it, and after the track L follows its plates
inside about 0 to 1.35 V. At each track start, L of the N half dips below VSSA for about 1 ns (down
to -0.16 V at tt, -0.22 V at worst) as its plates fall while its switch closes; L is being set then
(listed in signoff/pending as l_track_dip). BD on the N half goes to VREF after the track, so that the code boundaries
fall at VINP - VINN = -1.2 V + code x 2.34 mV.

## Timing

CLK is 16 MHz (62.5 ns). One frame is 32 cycles = 2 us = 500 kS/s. Rising edges of a frame are
numbered 0..31; "k.5" is the falling edge after edge k.

| step | edges | what |
|---|---|---|
| track | 0 to 2 | SAMP high: EN falls first, then TN closes the sampling gates and holds L; ST high: TOP on VCM |
| sampling instant | 1.5 | ST falls: the top plates float |
| end of track | 2 | SAMP falls: TN opens the gates and lets L go, then EN lets the plates follow DP |
| bit b (9..0) | f = 2 + 3 (9 - b), f + 1, f + 2 | f: the trial code on DP; f + 2: CLKC rises (125 ns for the DAC and VREFBUF); f + 3: the decision registered; f + 3.5: CLKC falls, after the register edge, never on it |
| new code | 32 (= 0 of the next frame) | bit 0 registered; DOUT and a one-cycle VALID; tracking again, or PD high if WAKE is low |
| wake | from the WAKE rise | two flops, then PD falls and DP goes to mid-scale; WAIT = 10 cycles for bias, VREFBUF and VCM, with ST high; HS rises at WAIT's last edge but one, a cycle before the trim's first trial, so the vcm cell's boost divider (on while PD is low, ST high, SAMP low and HS low) is on for 9 cycles and lets go of VREFBUF three cycles before the first CLKC |
| trim | 45 cycles | SAMP low, HS high, fifteen comparisons of three cycles, each made as a conversion makes its decisions: the trial code on TRIM at e, ST high from e + 1 to e + 1.5 (both top plates take VCM), CLKC up at e + 2, the decision registered at e + 3, CLKC down at e + 3.5, the plates floating from e + 1.5 through the decision and the comparator's reset. The first comparison, after a reset as long as the wait, is not counted; a 5-bit search gives T; three rounds of three votes then walk from T, up while codes win (the result: the highest that won) or down while they lose (the first that wins, or after the third round the code below the last loser), so that a search two codes off either way still ends on the nearest code |
| first VALID | 3 + WAIT + 45 + 32 = 90 cycles after WAKE | 5.63 us |

CLKC and ST are each the OR of a rising-edge flop and its copy on the falling edge, so each rises on
a rising edge and falls on a falling edge with no glitch; the trim's half-cycle ST is a rising-edge
flop ANDed with the inverse of its falling-edge copy, ORed in. Asleep and through WAIT, ST stays high: the
top plates sit on VCM and charge with it. RST_N low (asynchronous) puts every output at a known
value: asleep, PD high, ST high.

## The drawn cells

`make layout` runs layout/core.tcl in Magic, which draws bias, ota2 and one CDAC half
(layout/bias.tcl, layout/ota2.tcl, layout/cdac.tcl) with the kit's device generators and writes
build/layout/bias.gds, ota2.gds and cdac.gds; nothing it makes is committed. A cell is rows of devices between tap bars: p+ in the substrate, n+
in the n-well. In a row, gates rise on metal1 to metal2 tracks above the row, sources and drains
fall to tracks below it; the tracks run right, across the guard ring, to one metal3 spine a net in a
channel beside the rows, and the capacitors reach their spines on metal4. ota2's input pair is
common-centroid (ABBA over BAAB), its mirrors interdigitated with dummies, Rz's strips side by side
with a dummy strip at each end, Cc one MIM. Every port, and o1 and z, is labelled on metal3 in the
top cell. signoff/core.toml checks both cells (DRC in KLayout and Magic, LVS, the loop on the
extracted netlists), and signoff/gyrosar.toml simulates their extracted netlists (capacitance
only) wherever a bench holds them.

The CDAC half (used twice by spice/dac2.spice) is a grid of 4 x 4 um cap_mim_m3_1 units, each its
own device: the MSB side (B9..B5 and BS) common-centroid in one block of 4 rows of 8, point
symmetric, the LSB side (B4..B0 and BD) likewise in a second block, the bridge CB (4.14 um, sized
for the extracted load on L) in the column between them with its top plate on TOP and its bottom
plate on L, and a ring of 47 dummy units, both plates on VSSA, inside a p+ guard ring. TOP and L
touch top plates only, joined on metal4 bars above the blocks that cross no bottom-plate line; each
bottom plate runs by a met3 stub to a metal2 track beside its column and down to its met3 bus below
the array. signoff/cdac.toml checks the cell (DRC in KLayout and Magic, LVS, its row cdac_dnl_mid
on the extracted netlist at every corner).

![bias](doc/bias.png) ![ota2](doc/ota2.png)

![cdac](doc/cdac.png)

## Where things are

| folder | what |
|---|---|
| xschem/ | leaf cells, one a file (hand-written schematics and symbols) |
| spice/ | hand-written levels above them: refbuf, dac2, analog, gyrosar |
| layout/ | the Magic scripts of the drawn cells (bias, ota2, cdac), and their picture script |
| rtl/ | sar_ctrl.sv (synthesisable controller), sar_ctrl_ng.sv (its d_cosim view) |
| model/ | the real-number model (gyrosar_model.sv), its record bench (model_tb.sv), the controller's self-checking bench (logic_tb.sv) and reset test (reset_tb.sv), the benches' clock |
| flow/ | the controller's stock-flow script, its config and SDC, and its timing script |
| benches/ | plain ngspice decks, the trim, model and logic command benches, post scripts; crossings.toml for `make crossings` |
| signoff/ | gyrosar.toml (kind models), core.toml and cdac.toml (kind analog), the locked gyrosar.limits.toml, pending |
| tests/ | tests of the measurement scripts, their inputs (cases/), planted faults (faults/), the runner |
| doc/ | datasheet.md (the user guide and its curves), design_review.rst (the review table), notes.md (each design failure, cause and fix), benches.md (what each bench runs and prints), plots.py and the pictures |

## Status

Every part of the specification is built, with bias, ota2 and the CDAC drawn, and `signoff run`
gives SIGNOFF PASS for the three configurations (the CI run named under Results): every binding
row, the project's own rows, the drawn cells' checks and the four planted faults. signoff/pending
holds the project's own open review checks, each with its figure: the model leaves out the
comparator's kickback, which no run now shows (model_kickback); node L dips below VSSA for about a
nanosecond at each track start (l_track_dip); L's release before the plates move at the track's end
is not tested directly (l_release_gap); the trim's search turns on HS's half step, whose slice and
the smallest trim slice are small enough for mismatch to move it, so comp_offset reads 1.4996 mV at
tt sample 25, met within the bench's resolution of the limit (trim_nearest_code); the wake row runs
with a matched converter (wake_mismatch); the refsettle bench does not yet print the VREFBUF node's
capacitance range (refsettle); the design run with WAIT cut short still shows no wrong code
(dr6_wait_cut); and the sign-off's cost, in run-equivalents, is above the bound set for it and
grew with the trim in place (ci_cost). CI prints the pending list whole.
