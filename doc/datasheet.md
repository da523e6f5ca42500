# gyrosar datasheet

gyrosar is a 10-bit, 500 kS/s differential successive-approximation ADC for SKY130 (sky130A,
sky130_fd_pr and sky130_fd_sc_hd), made for the duty-cycled readout of a MEMS gyroscope. You keep
it asleep between bursts; when you raise WAKE it powers up its reference buffer, trims its
comparator's offset and gives you a valid code within 6 us, then a new code every 2 us for as long
as you hold WAKE high.

You supply one 1.7 to 1.9 V analog supply, a 1.2 V reference and a 16 MHz clock. It works from -40
to 85 C. The input range is +-1.2 V differential (VINP - VINN) about a 0.6 V common mode, so one LSB
is 2.34 mV.

## Pins

| pin | direction | what you connect |
|---|---|---|
| VDDA | supply | 1.7 to 1.9 V analog supply |
| VSSA | supply | analog ground |
| VREFIN | input | 1.2 V reference; the benches drive it through 1 kohm. It loads only ota2's gate |
| VINP, VINN | input | the differential input, each side 0 to 1.2 V, common mode 0.6 V; the benches drive each side through 500 ohm. The sampling capacitance is about 1.1 pF a side |
| CLK | input | 16 MHz clock (62.5 ns); both edges are used. It may keep running while the converter sleeps |
| WAKE | input | high: wake and convert; low: sleep at the end of the frame under way |
| RST_N | input | asynchronous reset, active low: asleep, every output known |
| RZT1, RZT0 | input | the reference buffer's Rz trim: 00 x1.0 (use this), 01 x0.8, 10 x1.2, 11 x0.93 |
| DOUT9..DOUT0 | output | the last code, offset binary: 0 at VINP - VINN = -1.2 V, 1023 at +1.2 V |
| VALID | output | high for one clock cycle with each new code |

Codes: code c covers VINP - VINN from -1.2 V + c x 2.34375 mV to -1.2 V + (c + 1) x 2.34375 mV.

## Operating modes

| mode | how you get there | what happens |
|---|---|---|
| sleep | RST_N low, or WAKE low at the end of a frame, or WAKE low while it waits | PD high: the bias, the buffer, the VCM divider and the comparator draw no current; the top plates sit on VCM; DOUT holds the last code |
| wait | WAKE high while asleep (two flops: up to 3 cycles) | PD falls; 10 cycles (0.625 us) for the bias, VREFBUF and VCM to settle, VCM's divider boosted for the first 9 (37 uA from VREFBUF) |
| trim | at the end of the wait | 15 comparisons, each made as a conversion makes its decisions (the top plates take VCM for half a cycle, then float through the decision, with the plates at the mid-scale trial code); the first is not counted, a 5-bit binary search of the trim code follows, then three rounds of three votes that walk from the code found up or down to the nearest code (45 cycles) |
| convert | after the trim, and after each frame while WAKE is high | one frame of 32 cycles: track, sample, ten bit trials; DOUT and VALID at its end |

If you drop WAKE in the middle of a frame, the frame finishes and gives its code, then the converter
sleeps and the trim code goes back to neutral. Raising WAKE again starts the whole wake again: wait,
trim and the first frame. If you drop WAKE during the wait, it sleeps at once; during the trim, the
trim finishes and one frame is converted before it sleeps. RST_N low at any time puts it to sleep at
once, with every output at its reset value.

## Timing

CLK edges of a frame are numbered 0..31 from the frame's start; "k.5" is the falling edge after k.

| step | edge | what |
|---|---|---|
| track | 0 to 2 | the MSB-side plates follow VIN, the top plates sit on VCM |
| sampling instant | 1.5 | the top plates float: this is the instant your input is taken |
| bit b (9..0) | 2 + 3 (9 - b) | the trial code goes out; 125 ns later the comparator decides |
| new code | 32 (= 0 of the next frame) | DOUT and a one-cycle VALID; tracking starts again |
| first VALID | 90 cycles after WAKE rises (3 + 10 + 45 + 32) | 5.63 us |

![wake](wake.png)

*The wake bench at ss_cold: WAKE rises at 0.15 us, the first VALID comes 5.62 us later with its
code right; WAKE drops in the middle of a frame, the converter sleeps for 2 us and wakes again.
Run: the clean-clone CI of commit 9811ba4 (2026-12-26), build/signoff/gyrosar/spec/wake/ss_cold.*

## Specification

Each figure is the worst over the corners and points that its row runs at, from the run named. A
"whole" figure is the converter on transistors with the controller in the loop (spice/gyrosar.spice),
the bias, the buffer and both CDAC halves as drawn and extracted (capacitance only) and the other
cells as schematics with estimated wire loads; "extracted" is a drawn cell; "schematic" a cell alone
on its schematic; "model" the real-number model with its parameters from block runs at the same
corner.

All from the clean-clone CI run of commit 9811ba4 (`signoff run` of signoff/gyrosar.toml,
signoff/core.toml and signoff/cdac.toml, 2026-12-26); each gave SIGNOFF PASS. The comparator's
offset after trim is read in place: trimmed by the controller with the converter's own parts on its
inputs, then read in the first conversion frame, its top plates floating.

| figure | limit | value | corner | source |
|---|---|---|---|---|
| reference buffer phase margin, 1 to 5 pF, Rz nominal and +-20 % | >= 50 deg | 51.1 deg (57.3 tt, 66.2 ss_cold) | ff_hot, 5 pF, Rz x0.8 | extracted |
| bias start-up | <= 1.0 us | 0.048 us | ss_cold | extracted |
| comparator offset after trim, 30 mismatch samples | <= 1.5 mV | 1.50 mV (sample 25; the next 1.23; ss_cold 0.84, 10 samples) | tt | in place, comparator schematic |
| comparator offset after trim in the analog core, 20 samples | <= 1.5 mV | 1.06 mV | ff_hot | analog core, comparator schematic |
| comparator offset before trim, sigma | reported | 2.62 mV | tt | schematic, comparator alone |
| wake to first valid code, trim included | <= 6.0 us | 5.62 us | every corner | whole |
| code error at eight DC levels | <= 2 LSB | 0 | every corner | whole |
| first code after a wake at codes 2, 444, 700, 1021 | <= 2 LSB | 0 | every corner | whole |
| code error with mismatch, levels 1 and 8, 4 samples | <= 2 LSB | 2 (sample 3, level 1: 63 for 65) | tt | whole |
| analog supply power at 500 kS/s | <= 400 uW | 203 uW | tt, 1.8 V | whole |
| power-down current | <= 1.0 uA | 0.44 uA | ff_hot at 85 C, 1.9 V | whole |
| VREFBUF error 125 ns after the worst steps | <= 0.25 LSB | 0.025 LSB | ss_cold | extracted bias, ota2 and CDAC, the rest schematic |
| ENOB, -1 dBFS at 61.157 kHz | >= 8.8 bit | 9.72 bit (9.78 tt, 9.79 ss_cold) | ff_hot | model |
| ENOB with the CDAC's mismatch, 10 fixed-seed samples | >= 8.8 bit | 9.60 bit (least; greatest 9.74) | ff_hot | model on each sample's extracted halves |
| ENOB stretch | 9.3 bit | 9.72 bit | ff_hot | model |
| SNDR, SFDR | - | 60.3 dB, 80.0 dB | ff_hot | model |
| model codes against transistor codes, eight levels | <= 1 LSB | 0 LSB | every corner | model, whole |
| INL, DNL over codes 1-1022 | - | 0.36 LSB, 0.31 LSB (histogram, 16 conversions a code) | ff_hot | model |
| comparator noise, input-referred (estimate) | - | 0.19 mV rms (0.15 tt, 0.10 ss_cold) | ff_hot | schematic, .noise |
| mid-scale DNL of one drawn CDAC half, no mismatch | within +-0.5 LSB | -0.11 LSB | ss_cold | extracted (signoff/cdac.toml) |
| controller's self-checking bench | 0 failures | 0 | - | RTL with the model |
| output bits unknown after reset | 0 | 0 | - | RTL |
| controller after the stock flow: routing, DRC and antenna violations | 0 | 0 | slow and fast Liberty | routed |
| setup, hold slack with a 5 % derate | >= 0 ns | 15.49 ns, 0.105 ns | worst of ss_n40C_1v60 and ff_100C_1v95 | routed |

The controller's routed area: a 112.9 um square die (`make flow`).

Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, high R and C), ff_hot (ff, 1.9 V, 85 C, low R
and C); the reference input is 1.2 V at each.

## Curves

doc/plots.py makes them (`make plots`) from the runs named under each.

### Reference buffer

![loop gain](loopgain.png)

*Loop gain of the reference buffer (bias and ota2 as drawn and extracted) at tt with Rz nominal,
at 1 and 5 pF. Run: the clean-clone CI of commit 7104acd (2026-12-26), build/signoff/gyrosar/spec/bufloop.*

![phase margin](pm.png)

*Phase margin over the load (1 to 5 pF) and Rz (x0.8, x1.0, x1.2) at each corner; the limit is 50
deg. Run: the clean-clone CI of commit 7104acd (2026-12-26), build/signoff/gyrosar/spec/bufloop.*

### Dynamic performance (model)

![spectrum](spectrum.png)

*The model's spectrum at its worst corner: 4096 codes of a -1 dBFS tone at 61.157 kHz, no window.
Run: the clean-clone CI of commit 7104acd (2026-12-26), build/signoff/gyrosar/spec/model/ff_hot.*

![INL and DNL](linearity.png)

*INL and DNL of the model over codes 1 to 1022 at each corner, from a ramp with 16 conversions a
code (the histogram's own scatter is about 1/4 LSB in DNL). Run: benches/linearity.py (what `make model-linearity` runs) on the parameters of the clean-clone CI of commit 7104acd (2026-12-26), build/signoff/gyrosar/spec/model/*.*

### The CDAC's mismatch (model)

![mismatch](mismatch.png)

*The model's ENOB over 100 fixed-seed mismatch samples of both CDAC halves at ff_hot, the corner
where ENOB is worst, each unit drawing its own mismatch: least 9.60 (sample 16), median 9.72. Run:
`make mismatch-100` (2026-12-26, build/mismatch-100), on the tree of commit 67da695, whose CDAC,
comparator and model are those of the release. Sign-off's own row, enob_mismatch, runs 10 of these
samples in CI.*

### Layout

![bias](bias.png) ![ota2](ota2.png)

*bias (left) and ota2 (right) as drawn by layout/core.tcl (`make layout-png`).*

![cdac](cdac.png)

*One CDAC half as drawn by layout/cdac.tcl: the MSB side's 32 units (left block) and the LSB side's
(right block), each common-centroid in 4 rows of 8, the bridge at the top of the column between
them, a ring of 47 dummy units, the bottom-plate buses below.*

## The model

model/gyrosar_model.sv is a real-number SystemVerilog model of the analog core, run around the
controller's own RTL (rtl/sar_ctrl.sv) in Icarus. You can use it to simulate your system with the
converter in it. It holds:

- bottom-plate sampling at ST's fall, with the kT/C noise of each top plate and of each node L;
- the split CDAC of each half from its own capacitances: each bit's C_k, the bridge CB, and the
  parasitics of TOP and L to ground, measured at the corner by AC currents in one instance of both
  drawn, extracted halves with their switches and the comparator's inputs (benches/model_cdac.sp),
  so that a mismatch sample's draw reaches the model;
- VREFBUF as VREFIN plus the buffer's offset, with an error at each decision proportional to the
  charge that the code edge before it draws, scaled from the refsettle run's MSB step;
- the comparator: its threshold at trim code 16, its trim step and HS's shift from three
  bisections at the corner, and its input-referred noise, an estimate from .noise of the comparator
  held at levels of the two phases of its integration (the pair charging its drains, then the
  outputs), each weighted by the time that a transient decision spends in it (ngspice has no
  periodic noise analysis and its devices are silent in transient). Each run is seeded and repeats
  exactly.

It leaves out the comparator's kickback, the switches' charge injection and L's dip at each track
start. Its codes equal the transistors' at the eight DC levels at each corner (model_agree, limit
1 LSB, the agree bench). At the first code after a wake at codes 2, 444, 700 and 1021 the
transistors read each code exactly (first bench), as the model did when it was last run at those
codes, before the trim's change; it has not been run there since.

## Using it

- Drive each input through about 500 ohm or less: the track lasts 94 ns and the sampling network
  is about 1.1 pF a side.
- Hold RZT at 00. The other settings are for characterisation.
- Give it at least one frame after WAKE rises before you use a code: the first VALID comes 5.63 us
  after WAKE (90 cycles) with a correct code. During the first 9 cycles of the wait its VCM divider
  is boosted and draws 37 uA from the reference buffer, not from VREFIN.
- RST_N is asynchronous: release it with CLK running; the converter then sleeps until WAKE.
- Raise WAKE, or release RST_N with WAKE high, only once VDDA is within 1.7 to 1.9 V: the trim runs
  at each wake and its code holds until the next.

## What this release leaves open

Listed in signoff/pending, each with its figure: the model's missing kickback, which no run now
shows; node L's dip below VSSA for about a nanosecond at each track start; the trim's nearest code,
which rests on a half-step slice and a smallest trim slice small enough for mismatch to move it
(1.50 mV after trim on one of 30 samples at tt, within the bench's resolution of the 1.5 mV limit);
review checks not yet run (the wake with mismatch, a WAIT cut short that shows a later wake, the
VREFBUF node's capacitance range, the release of L before the plates move); and the sign-off's
cost, above the bound set for it. The CDAC mismatch calibration is a later release.
