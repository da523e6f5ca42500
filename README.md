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
                                                                                        comp <--+ TRIM[4:0], HS
 CLK, WAKE, RST_N --> sar_ctrl (SystemVerilog) <-- decision -----------------------------+
                       +--> PD, SAMP, ST, DP[9:0], CLKC, TRIM, HS --> DOUT[9:0], VALID
```

## Results

Figures from `signoff run signoff/gyrosar.toml` as CI ran it on a clean clone (`.ci/run` on commit
d9f3d68, 2026-12-25; report in build/signoff/gyrosar/report.json), on the schematic: xschem netlists of
the leaf cells with estimated wire loads, no extracted layout. Worst over the corners and points each row runs at, unless a corner
is named. Source is the schematic of the cells named; "whole" is spice/gyrosar.spice with every cell.

| row | limit | figure | corner | source | run |
|---|---|---|---|---|---|
| buf_pm | >= 50 deg | 60.3 deg (66.4 tt, 74.5 ss_cold) | ff_hot, 1 pF ... 5 pF, rz 0.8/1.0/1.2 | bias, ota2 | signoff run, bench bufloop |
| bias_start | <= 1.0 us | 0.039 us | tt (0.032 ss_cold, 0.037 ff_hot) | bias | signoff run, bench startup |
| comp_offset | <= 1.5 mV | 1.04 mV | tt, 30 mismatch samples | comp, sar_ctrl | signoff run, bench trim |
| comp_offset_raw | stretch, sigma | 2.61 mV | tt, 30 samples | comp | signoff run, bench trim |
| wake | <= 6.0 us | 5.059 us | every corner | whole | signoff run, bench wake |
| dc_codes_typ | <= 2 LSB | 1 LSB (level 5; 0 at the other seven) | tt, eight levels | whole | signoff run, bench dc |
| dc_codes | <= 2 LSB | 1 LSB (tt and ss_cold level 5: 593 for 592; ff_hot level 8: 1001 for 1002; 0 at the other 21) | every corner, eight levels | whole | signoff run, bench dc |
| power | <= 400 uW | 205.0 uW | tt | whole | signoff run, bench power |
| pd_current | <= 1.0 uA | 0.443 uA | ff_hot at 85 C, 1.9 V | whole | signoff run, bench pd |
| enob, enob_stretch | >= 8.8 bit, 9.3 stretch | not measured: the model is not built yet | - | - | pending |
| model_agree | <= 1 LSB | not measured: the model is not built yet | - | - | pending |
| logic_bench, logic_reset | 0 | not measured: the controller's benches are not built yet | - | - | pending |
| flow_violations, flow_setup, flow_hold | 0, >= 0 ns | not measured: the flow is not built yet | - | - | pending |

## What it needs

- `signoff`, the project's sign-off command (`signoff help`). Its last line is the verdict, and only
  **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands in
  signoff/pending, which is not a sign-off.
- ngspice 45 with XSPICE and d_cosim (its Icarus bridge ivlng), Icarus Verilog, xschem, Python 3, and
  the sky130A kit under $PDK_ROOT.

## Two commands

    make          netlists the leaf cells, builds the controller for d_cosim, then converts the eight
                  DC levels at tt on transistors and prints their codes (a 5.5 us transient a level;
                  207-262 s each with eight runs side by side in CI's signoff run on d9f3d68)
    make test     the tests of the project's measurement scripts, the build, `signoff run` on each
                  configuration in signoff/, the pending list (.ci/run calls this)

Design benches that have no row: `make comp-bench`, `make bpsw-bench` (one corner each, ss_cold), and
`make dr6-wait4` (the wake bench at ss_cold on a copy whose controller has WAIT cut to 4 cycles).

## Where things are

| folder | what |
|---|---|
| xschem/ | leaf cells, one a file (hand-written schematics and symbols): bias, ota2, cdac, bpsw, topsw, vcm, comp, dinv |
| spice/ | hand-written levels above them: refbuf.spice (bias + ota2 + VREFBUF decap), gyrosar.spice (the converter) |
| rtl/ | sar_ctrl.sv (synthesisable controller), sar_ctrl_ng.sv (its d_cosim view) |
| benches/ | plain ngspice decks, the trim command bench, post scripts (pm.py, codes.py) |
| signoff/ | gyrosar.toml (kind models), the locked gyrosar.limits.toml, pending |
| tests/ | tests of the measurement scripts, their inputs (cases/), planted faults (faults/), runner |
| docs/ | notes.md (each design failure, cause and fix), review.md (the review table: DR1-DR8 and their runs) |
| doc/ | design_review.rst (the second reading of the plan, R2.1-R2.5, and what was done) |

## Status

The sign-off's verdict is SIGNOFF OPEN at best while anything stands in signoff/pending, and OPEN is
not a sign-off. Not built yet: the real-number model (enob, enob_stretch, model_agree, and the
refsettle bench of DR7), the controller's self-checking bench and reset test (logic_bench,
logic_reset), its flow (flow_*), the drawn core, the datasheet, and three of the four planted faults.
Open on what is built: comp_offset is drawn at tt only; whole-circuit runs with a mismatched
comparator (so that the trim has an offset to remove) have not been run; a whole-circuit dc run takes
3.5-4.5 minutes beside seven others (CI on d9f3d68), over the 2 minutes aimed at. signoff/pending lists each, and CI
prints it whole.
