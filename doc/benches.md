# gyrosar: the benches

What each bench runs and what it prints, one section a bench. The decks are plain ngspice decks;
signoff supplies the models, the corner, `.param vdd` and `vref`, and the cells' netlists, and runs
each deck once for each corner and point of the rows that use it (`signoff help spec`).

## benches/bpsw.sp

bpsw design bench: one bottom-plate switch loaded by a 16 Cu plate (the largest, B9 / B4).

```
signoff supplies the models, the corner, .param vdd and vref, and the cells' netlists.
Prints:
  ron_max_kohm     worst TG on-resistance over VIN 0 to 1.2 V (SAMP high), across the cell's pins
  vin_at_max_v     VIN where that worst lies
  c_plate_ff       the 16 Cu MIM at this corner (kit model value)
  rc_ns            ron_max * c_plate; budget 11.7 ns at ss_cold (8.3 tau in the 94 ns track)
  ron_vref_kohm    M45 (plate to VREF, D = 1), plate settled at VREF
  ron_vssa_kohm    M46 (plate to VSSA, D = 0), plate settled at VSSA
  t_vref_ns        SAMP falls and D rises on one edge: plate from VIN to within 0.5 mV of VREF
  t_vssa_ns        D falls: plate from VREF to within 0.5 mV of VSSA
  t_track_ns       SAMP rises: plate from VREF to within 0.5 mV of the VIN source (500 ohm included)
  bbm_*_ns         break-before-make gaps between 50 % crossings of the switch gates (> 0 = gap)
  q_short_fc       charge drawn from VREF while the plate goes VREF -> VSSA or VREF -> VIN
                   (no path from VREF to VSSA or VIN: a few fC of gate coupling, against 770 fC of plate)
  q_plate_fc       charge drawn from VREF while the plate goes VSSA -> VREF (C_plate * VREF)
  idle_na          worst mean VDDA current over the four static (SAMP, D) states (transient)
Sources: VIN through 500 ohm, SAMP and D through 50 ohm with 1 ns edges, VREFBUF as {vref}
behind 100 ohm (an estimate of the buffer's output impedance with its decap), supply {vdd}.
The plate's top (c0) sits on a stiff 0.6 V VCM node, the heaviest load the switch can see.
```

## benches/bufloop.sp

bufloop: loop gain of the reference buffer (bias + ota2) at one corner, load {cload}, Rz trim {rz} (row buf_pm)

```
The loop is broken at OUT -> INN: 1 TH closes it at DC (so the operating point is the unity-gain buffer's),
1 F couples the AC source into INN. Loop gain T = -v(out)/v(inn) with v(inn) = 1 from the source.
The bias cell feeds IB (IB follows the corner: about 0.7 x typical at ss_cold, 1.4 x at ff_hot).
signoff sets .param cload and .param rz from the row (a run without them stops on the missing parameter).
Figures: ib_ua, iota_ua (ota2 supply: stage one + stage two), ibias_ua (bias supply, IB included),
itot_ua, verr_mv (OUT - INP at DC), dc_gain_db (|T| at 10 Hz), rz_ratio (Rz x Cc at this RZT over
Rz x Cc at RZT = 00, from the AC voltages across Rz and Cc at 100 kHz), rzcc_ns; the post script
benches/pm.py reads bufloop_t.dat from the run folder and prints pm_deg, fu_mhz, gain_db.
```

## benches/comp.sp

comp: design bench of the StrongARM comparator with its 5-bit trim (signoff sim ... comp --corner ss_cold)

```
The comparator alone, loaded as in the converter: each input on a 1.1 pF cap_mim_m3_1 (the CDAC top
plate) fed from VCM = 0.6 V through 500 ohm; CLKC, TRIM4..0 and HS through 50 ohm with 1 ns edges;
Q into an adc_bridge (the controller's input) and 5 fF. CLKC runs at 16 MHz, 50 % duty, from a
defined reset (CLKC low for the first 100 ns). Print step 0.113 ns, off the clock's breakpoints (a print
time 1e-22 s from a breakpoint stops ngspice: timestep too small).
Cycle k: CLKC rises at 100 ns + k * 62.5 ns. The differential input changes 26.25 ns before a rise,
in the middle of the reset phase.
  cycles 0-3    -10 mV, +0.23 mV, -0.23 mV, -10 mV: decision time at +-0.23 mV and Q held through reset
  cycles 6-86   TRIM 16, HS 0, ramp -0.8 .. +0.8 mV      (0.02 mV a decision)
  cycles 88-168 TRIM 17, ramp +0.9 .. +2.5 mV
  cycles 170-250 TRIM 15, ramp -2.5 .. -0.9 mV
  cycles 252-332 TRIM 16, HS 1, ramp -1.6 .. 0 mV
  cycles 334-414 TRIM 0, ramp -36 .. -20 mV               (0.2 mV a decision)
  cycles 416-496 TRIM 31, ramp +18 .. +34 mV
  then CLKC stays low with both inputs at VCM: the idle current.
A threshold is the ramp value halfway between the last decision Q = 0 and the first Q = 1 (the ramp
rises); a ramp whose first decision is already 1, or that never flips, prints no figure.
Prints: decide_ns (the worse of +0.23 mV and -0.23 mV, CLKC at VDDA/2 to Q at 90 % / 10 % of VDDA),
q_hold, thr16_mv, thr17_mv, thr15_mv, thr16hs_mv, thr0_mv, thr31_mv, step_mv (TRIM 16 -> 17),
step_lo_mv (15 -> 16), step_avg_mv ((thr31 - thr0) / 31), hs_mv (shift by HS at TRIM 16),
idd_16m_ua (mean VDDA current clocked at 16 MHz), q_dec_fc (charge a decision), idd_conv_ua (at the
converter's 5 decisions a microsecond), idd_off_na (CLKC low, inputs at 0.6 V).
```

## benches/startup.sp

startup: bias start-up from a supply ramp and from a PD release (row bias_start)

```
The bias feeds its next stage, ota2 (IB into ota2's NMOS diode), with ota2 closed as the buffer on
VREFBUF (3.7 pF as one load: the 2.95 pF decap and part of the CDAC). IB is read through a 0 V
ammeter.

Supply ramp: 0 -> {vdd} in 10 us with PD low. An on-chip regulator's soft start ramps in 10 us to
1 ms; 10 us is the fast end of that range. The start-up kick follows the supply through the kick
inverter and a MIM capacitor, so the ramp's speed sets when, not whether, the core starts.
PD release: PD high at 12 us (everything asleep), low again at 15 us with the supply up,
50 ohm source with 1 ns edges.

Time to within 10 % of the final IB: the last crossing of abs(IB - IBfinal) = 0.1 IBfinal, with
IBfinal the mean over the last 200 ns before each window's end.
  t_ramp_us  from the end of the ramp (10 us); 0 when IB is already in band as the ramp ends
  t_pd_us    from the PD release (15 us, 50 % of the edge)
  start_us   the worse of the two
Also: isleep_na, isleep_ref_na = mean supply current and magnitude of the VREFIN current while
asleep (13 to 15 us).
A final IB under 5 uA (the core never started; it runs at 14 to 28 uA over the corners) ends the
run with no figure, as does a crossing that is never found.
```

## benches/wake.sp

wake: the whole converter on transistors, two wakes in one run (DR6)

```
Input at level 8. Wake from sleep at 150 ns; WAKE dropped at 6.6 us, in the middle of the second
frame (the converter finishes the frame and sleeps at ~7.79 us); 2 us asleep; wake again at 9.85
us; the run ends at 15.6 us, just past the second wake's first VALID.
wake_us (benches/codes.py) = the worse of the two times from WAKE to the first VALID from which
every code is within 2 LSB of the level's code: the bench times a correct code, not the counter.
```

## benches/power.sp

power: analog supply power of the whole converter converting at 500 kS/s (typical, 1.8 V, 27 C)

```
Input at level 5. Wake at 150 ns; the mean VDDA current over the whole frame that follows the
first VALID (5.78 to 7.78 us; the run ends at 7.9 us) (VALID to VALID: the track, ten bit cycles, the buffer and the comparator).
avdd_uw = vdd * mean I(VDDA). The controller's own power is the digital supply's (it runs in
d_cosim); the bridges' drive of the leaf cells' input gates is counted there too.
```

## benches/pd.sp

pd: power-down current of the whole converter (row at 85 C and 1.9 V, every corner)

```
Reset released at 100 ns, WAKE held low, the clock running: the converter sleeps with PD high.
idd_ua = mean of I(VDDA) + I(VREFIN) over 1 us (16 clock periods) after 2 us asleep, from a
transient (an operating point could hide a metastable latch); the current is settled within about
1.5 us. Steps up to 2 ns: the clock pin's 1 ns edges set their own.
```

## benches/gyrosar_tb.inc

gyrosar_tb.inc: the bench around the whole converter, shared by dc, wake, power and pd.

```
The deck sets: vdiff (VINP - VINN, V), and tw1, tw2, tw3 (WAKE rises at tw1, falls at tw2,
rises again at tw3; a time past the run's end leaves that edge out). The inputs are one-point PWL
sources at vdiff, which a deck may step (alter @vinp[pwl], as benches/model_tran.sp does).
Sources: inputs through 500 ohm, VREFIN through 1 kohm, CLK, WAKE and RST_N through 50 ohm with
1 ns edges. Each output loaded by a logic input and its wire (10 fF). The decks step at most 2 ns;
the file's first comment gives the runs that showed the same codes as with 0.5 ns, and why device
bypass stays off. Each deck's last line, `shell python3 $ROOT/benches/runcpu.py`, writes the run's
own CPU time to run_cpu.txt in its folder, which CI lists.
```

## benches/levels.inc

levels.inc: the eight DC levels of the dc, wake and power benches.

```
Level l (1..8) puts the input at the centre of code 64 + 128 (l - 1) + a(l), a = 1, 2, 4, 8, 16,
32, 21, 42: the eight codes also differ in each of the low six bits, so a miswired or misweighted
LSB-side plate shows (codes of the form 64 + 128 k alone leave bits 5..0 rejected every time).
Sets tcode (the target code) and vdiff (VINP - VINN at its centre); needs level and vref.
```
## benches/dc.sp and benches/first.sp

Both set the input and include benches/first_run.inc, the run they share. The first code after a
wake, whole converter on transistors, controller in the loop: reset, wake at
150 ns, WAIT (the VCM boost on), the offset trim, one frame; the run ends at 5.9 us, just past the
first VALID. dc puts the input at one of the eight DC levels
(benches/levels.inc); first at the centre of any code (`.param code`). Both save the DOUT and VALID
waveforms (codes.dat), and node L of both halves with the trim nets TRIM4..TRIM0 (nodes.dat).
benches/codes.py then prints:

```
code        the first code, read at the middle of the first VALID pulse
err_lsb     |code - target|
trim_code   TRIM4..TRIM0 at that VALID: the code the controller's trim search found (16 = none)
l_min_v     the lowest voltage of either half's node L over the run
l_max_v     the highest
```

The logic threshold is half the highest WAKE level seen (WAKE is driven from the supply). A missing
or garbled file, a run with no VALID, or a header that is not the one expected prints no figure and
exits with status 1.

## benches/codes.py wake

For the wake bench: wake_us is the worse of the two wakes' times from the WAKE rise to the first
VALID from which every code up to the next wake is within 2 LSB of the target; a wake with no such
VALID prints no figure and fails. codes_seen counts the codes of the run.

## benches/cdac.sp

Both halves of the split array as in the converter (the drawn cell, extracted, wherever signoff
has its layout), each with its 12 bottom-plate switches, the shared phase generator bpph, the top
switch and the two switches of node L (SL and PD), on one VCM from the vcm cell (its wake boost off,
ST held low at the cell). signoff/cdac.toml holds its row cdac_dnl_mid on dnl_b9_lsb. Frame A tracks 0.9 / 0.3 V after a frame at 0.6 / 0.6 V; frame B samples
0 / 1.2 V, then steps each P-side plate alone to VREF for 125 ns (B9 .. B0, then BD).

```
ron_top_kohm   top switch on-resistance, TOP at VCM, ST high
trk_top_mv     worst |TOP - VCM| of the two halves when ST falls (frame A)
trk_plate_mv   worst |plate - its sampled level| when ST falls: MSB side and BS against VIN,
               LSB side and BD against VSSA (frame A)
inj_mv         TOP_P step when ST falls (frame B): the top switch's charge
step_msb_v     TOP step of the MSB plate (ideal VREF x 16/33 with no load on TOP)
atten_pct      1 - step_msb_v / (VREF x 16/33): the load on TOP
w8_lsb .. w0_lsb, wd_lsb   plate weights against the MSB (ideal 256 .. 1, 1)
err_max_lsb    worst |w_k - 2^k| over B8 .. B0 and BD
dnl_b5_lsb     w5 - (w4 + .. + w0) - 1: the code step at each 32-code boundary, less 1 LSB
dnl_b9_lsb     the same at mid-scale
lsbside_pct    (w4 + .. + w0 + wd) / 32 - 1: the LSB side's weight error (load on L)
l_min_v, l_max_v   lowest and highest voltage of either node L over both frames
```

## benches/refsettle.sp

The analog core (spice/analog.spice: refbuf with the real bias cell, vcm, both CDAC halves with
their switches, the comparator idle at TRIM 16 after one CLKC pulse), driven by ideal logic: the
MSB trial after a track at mid-scale, bit 8 after a rejected MSB, and the reset of every plate to
the track state from code 1023. benches/settle.py reads VREFBUF 125 ns after each step, against its
value at the operating point, and prints err_msb_lsb, err_b8_lsb, err_reset_lsb and err_lsb, the
worst (1 LSB = 2.34 mV). idd_ua is the VDDA current while tracking.

## benches/bufregions.sp

An operating point of bias and ota2 at unity gain with the vcm divider as the load; prints
VDS - VDSAT of ota2's input pair, mirror, tail, M6 and M7 in mV. It reads device vectors, so it runs
on the schematic only (`make bufloop-regions`, `--schematic`).

## benches/pm.py

The post script of bufloop. bufloop.sp writes bufloop_t.dat: a header line "frequency tre tim",
then one line per frequency with the real and imaginary parts of the loop gain T = -v(out)/v(inn).

```
pm_deg    180 + phase of T at the unity-gain crossing
fu_mhz    the unity-gain frequency
gain_db   |T| at the lowest frequency, in dB
```

The crossing is interpolated linearly in (log f, dB); the phase is unwrapped from the lowest
frequency, where it must lie within +-90 deg (negative feedback at DC), and interpolated in log f at
the crossing. It prints no figure and exits non-zero on a missing or garbled file, on frequencies
that do not rise, on a loop that is not negative feedback at DC, on no crossing, or on more than one
crossing.

## benches/trim.py

The command bench of the trim rows (comp_offset, comp_offset_raw, comp_offset_ss, comp_offset_ff):
once for each corner and mismatch sample it runs trim_raw.sp, the comparator alone, for the raw
threshold at TRIM 16 (raw_offset_mv), then trim_ctrl.sp with benches/trim_frames.inc, the
comparator trimmed in place by the controller, for the residual at the code found in the first
conversion frame (offset_mv, residual_mv, trim_code), through benches/trimplace.py's reading. The
raw threshold is found by bisection: a B-source integrating into 1 nF moves the input after each
CLKC fall by 30 mV / 2^(n+1), down after Q = 1 and up after Q = 0, for 11 decisions (a 0.029 mV
bracket), then two checks at +-0.1 mV that must give 1 and 0. The two decks hold different
netlists, so each draws its own mismatch: it prints the input pair's delvto from each. It exits
non-zero when a simulation fails, a file is missing or garbled, or a check fails.

## benches/trim_raw.sp

trim_raw: threshold of comp at one trim code (TRIM and HS held), by bisection

```
Template of benches/trim.py, which fills the @...@ fields. The comparator's inputs from VCM = 0.6 V
through 500 ohm onto two MIM loads, the bench's clock; the model bench runs it too, at TRIM 15, 16
and 17 and at 16 with HS, for the model's step and shift.
```

## benches/trim_ctrl.sp

trim_ctrl: comp trimmed by the controller beside its own neighbours

```
Template of benches/trim.py, ahead of benches/trim_frames.inc. The reference buffer (VREFIN 1.2 V
through 1 kohm), the vcm cell, the two top switches and both CDAC halves (drawn, extracted) on the
comparator's inputs, L's switches on PD; each half's twelve bottom plates tied to a bench source
at 0.6 V -+ u/2 through 100 ohm, stepped from each frame's SAMP fall to its next track.
```

## benches/trimplace.py and benches/trimplace.sp

The command bench of comp_offset_place, once for each corner and sample: the comparator trimmed in
the analog core, spice/analog.spice itself with its top plates brought out (reference buffer, vcm
cell, the ten DN inverters, both halves with their plate switches, bpph, the top and L switches),
with both inputs at 0.6 V through 500 ohm; the bench's input reaches the top plates through 20 fF from a source at
60 x -+u/2. Through the wait and the search the plates take the controller's DP; after HS falls
the bench holds them at the bit 9 trial (mid-scale), so that in the frame the comparator sees the
bench's input alone. Prints offset_mv, residual_mv, trim_code, in_trim_min_mv and in_trim_max_mv
(TOPN - TOPP at the trim's decisions), cm_trim_min_v and cm_trim_max_v (the top plates' common mode
there), cm_conv_min_v and cm_conv_max_v (at the frame's decisions), and the input pair's delvto.
Tolerances: reltol 1e-4 with bypass; TRIMPLACE_TOL=mid (1e-5) or fine (1e-6, 0.25 ns steps) in
the environment runs the same deck tighter.

## benches/trim_frames.inc

trim_frames.inc: the controller, its trim and a frame read by bisection

```
Shared by trim_ctrl.sp and trimplace.sp. CLK 16 MHz, RST_N released at 50 ns, WAKE up at 150 ns,
each through 50 ohm; rtl/sar_ctrl.sv in Icarus through d_cosim, its outputs through 0.5 ns bridges.
After the search (HS low for 100 ns), 3.2 to 13.2 ns after each CLKC fall: the frame's first
decision follows the track and is not used; the bench's input dif moves by 3.75 mV / 2^n after
decision n (1..7), down after Q = 1, then checks at +0.1 and -0.1 mV from where it ended. In each
of those windows a servo moves u, the source onto the plates, until TOPN - TOPP equals dif, so that
what each decision's kick leaves on the floating plates does not add up. The run stops after the
last check. benches/trimplace.py reads the threshold at the comparator's own input (TOPN - TOPP at
each CLKC rise): halfway between the highest input decided 0 and the lowest decided 1 over the
bisection and the checks, which must lie within 0.15 mV of each other (the bisection alone
closes within 0.117 mV).
```

## benches/model.py

The command bench of the model rows, once for each corner, in two modes over the same functions:
`model` (enob, enob_stretch) runs the block runs and the model's spectrum; `agree` (model_agree,
`python3 benches/model.py agree`) starts its transistor runs (benches/model_tran.sp), runs the same
block runs while they run, then the model and the transistors at the eight DC levels. A planted
fault on the model (bridge_unit, judged by enob) so reruns only the block runs and the spectrum. The
block runs, each through signoff's header and netlist at the corner:

```
model_cdac.sp    one dac2 with its comparator, so that every reading is of one mismatch draw: TOP
                 and L of each half held by sources that read their currents at 1 MHz, in the
                 converting state; alterparam and reset between readings set what moves: VREFBUF
                 with one plate of each half on it (C_k), VREFBUF with none (the N half's BD), VINP
                 and VINN in the track with ST low (the MSB side and CS), TOP of each half (its
                 whole, and the bridge into L), L of each half (its whole). The last reading repeats
                 the first and must match it (the draw kept). The parasitics cpt and cpl are the
                 wholes less what the array accounts for; the P half's CD is one unit (c0), as only
                 L's whole counts where BD sits on VSSA. The CDAC is the drawn cell, extracted.
model_tint.sp    one decision of the comparator at 1 mV: how long its pair charges its drains X (from
                 X's mean at 0.05 V to the outputs' mean at 0.05 V, t_x) and then its outputs O (on to
                 0.4 V, where regeneration takes over, t_o), and X at the outputs' start.
model_noise.sp   the comparator evaluating with its integrating nodes held by sources: X at the middles
                 of four slices of its rise (the outputs at VSSA), then the outputs at 0.09 to 0.32 V
                 (X free); .noise of the difference of the currents into the holding sources, and the
                 held state's transconductance from it over the input-referred noise at 1 MHz.
                 sigma_n is the noise charge, its PSD averaged over the window t_x + t_o and weighted
                 by that window's sinc^2(pi f t), over the signal charge sum(g dt). An estimate:
                 ngspice has no periodic noise analysis and its devices are silent in transient.
thr_*.sp         trim_raw.sp at TRIM 16, 17, 15 and at 16 with HS: the threshold, the step
                 (half of T17 - T15) and HS's shift
refsettle.sp     benches/refsettle.sp: VREFBUF's offset from VREFIN (voff_mv) and its error 125 ns
                 after the MSB trial from mid-scale (settle.py)
```

The model takes each half's capacitances (p_c0..p_c9, p_cs, p_cd, p_cb, p_cpt, p_cpl and the n_
ones) and converts with the two halves as they are. It is compiled (model/gyrosar_model.sv,
rtl/sar_ctrl.sv, model/model_tb.sv) in Icarus; the model bench runs 4100 conversions of a -1 dBFS
tone in bin 501 of 4096 (61.157 kHz), drops the first four, and takes the spectrum with NumPy's FFT
(no window, coherent, DC left out, the tone one bin); the agree bench runs the eight levels of the
dc bench in turn after one wake, as the transistor runs have them. The first VALID's clock edge is
3 + WAIT + 22 + 32 cycles after the last edge before the benches' WAKE (150 ns), WAIT read from
rtl/sar_ctrl.sv's `parameter int WAIT`; a file without exactly one such whole number fails (a unit
test holds rtl/sar_ctrl_ng.sv's WAIT, which the transistor runs use, to the same number). The model
bench prints the parameters it read (cb_ff, cpt_ff, cu_ff of the P half, cb_n_ff, cpt_n_ff, cu_n_ff
of the N half, comp_noise_mv, t_x_ns, t_o_ns, trim_step_mv, hs_shift_mv, thr16_mv, vref_off_mv,
ref_err_msb_mv), then sndr_db, sfdr_db and enob ((SNDR - 1.76) / 6.02, no correction for the
tone's -1 dBFS); the agree bench prints agree_lsb. Each exits non-zero when a run fails, a file is
missing or garbled, or a figure can't be read; a failing block run ends the transistor runs. Both
write model_params.txt in the run's folder, which `make model-linearity` reads.

## benches/model_tran.sp

model_tran: the eight DC levels in turn after one wake, whole circuit on transistors

```
Template of benches/model.py's agree mode, one run a corner (the eight levels). The bench of
gyrosar_tb.inc (its levels written in) with WAKE up at 150 ns; the input steps 20 ns after each
VALID's clock edge to the next level's code centre (levels.inc's codes 65, 194, 324, 456, 592, 736,
853, 1002), one frame a level, 74 ns before the next sampling instant; the first level is the first
code after the wake. Writes VALID and DOUT for codes.py's reader, which must find each VALID within
10 ns after its clock edge (3 + WAIT + 22 + 32 cycles after WAKE, then every 32). Ends with
`shell python3 @ROOT@/benches/runcpu.py model_tran_a_cpu.txt`, the run's CPU time, which
the agree bench prints as it reads the codes and CI lists.
```

## benches/mismatch.py

The command bench of enob_mismatch, once for each fixed-seed sample at ff_hot: model_cdac.sp (both
halves from one instance, on the sample's draw), model_tint.sp and model_noise.sp, then the model's
-1 dBFS spectrum on those parameters. It runs no whole-circuit transient, no threshold run and no
refsettle: the trim step, HS shift and the threshold at TRIM 16 stay at the model's round design
values and VREFBUF at 1.2 V, settled (the trim leaves an offset, which the spectrum does not see);
the model's noise keeps one seed, so the samples differ by their draw. Prints the CDAC and noise
figures of the model bench, w_p_err_lsb and w_n_err_lsb (the largest error of bits 9..5 against
their share of the MSB side, in LSB), sndr_db, sfdr_db and enob.
`python3 benches/mismatch.py summary FOLDER [N]` prints the least and the median enob of a run's
samples (FOLDER/spec/mismatch/*_sample_*/command.log), and fails on a log without exactly one enob
or on a count other than N (`make mismatch-100`).

## benches/runcpu.py

Called from a deck's .control section (`shell python3 $ROOT/benches/runcpu.py [FILE]`): walks up
from its own process to the ngspice that called it and writes `run_cpu_s = N`, that process's user
plus system CPU seconds, to FILE (run_cpu.txt) in the run's folder; ngspice's shell output never
reaches its log in batch mode. Where no ngspice is among its callers it writes `run_cpu_s = unknown
(...)`, which CI lists as unreadable.

## benches/linearity.py

`make model-linearity`: the model from a model bench run's parameters (model_params.txt) on a ramp
from 1 % below to 1 % above the range, 16 conversions a code (16,547 in all); DNL of codes 1 to 1022
from their histogram, INL as its running sum with the end points at zero. Writes linearity.csv in
the run's folder and prints dnl_max_lsb, inl_max_lsb.

## flow/flow.py

The command bench of the flow rows (flow_violations, flow_setup, flow_hold), no corners: the
stock OpenROAD flow on rtl/sar_ctrl.sv (flow/config.mk, flow/sar_ctrl.sdc: 16 MHz, 5 % derate),
each step a make call with its wall and CPU time, results in build/flow/; then flow/sta.tcl loads
6_final.odb and its SPEF with one corner's Liberty at a time (ss_n40C_1v60, ff_100C_1v95) and
reports the worst setup and hold slack and the antenna check. Prints violations (the detailed
router's count, checked against its log, plus antenna nets), setup_slack_ns and hold_slack_ns.
