=========================
gyrosar: the review table
=========================

Every case that a review of gyrosar has raised, one row a case: the failing case, how much it
matters (high: a wrong code or a missed limit; medium: a margin or a figure that can't be trusted;
low: a document or a bench that can mislead), the fix or the reason for none, the test or run that
covers it, and its status. The cases come from four readings:

- DR1-DR8, the design review of the plan, before any circuit was drawn;
- R2.1-R2.5, a second reading of the plan and the specification;
- DR9-DR14, held-out runs of the first landed converter and a reading of the next plan;
- R3.1-R3.13, one reviewer with no part in the change, who read only the specification and the
  changed plan (the README's block, sampling and timing tables: the CDAC's sampling, the shared
  bottom-plate phases, node L's switch, the wake timing) and worked cases through it by hand
  before it was built. No simulation was run for that reading; each case's run came after.
- R4.1-R4.3, a second reviewer with no part in the design, who read only the specification and the
  same README sections after two later changes (L's switch moved onto TN; ota2 sized for offset),
  by hand, after those changes were built.
- R5.1-R5.4, held-out runs and checks of the model, its fault and the controller's bench: inputs and
  slips that the rows themselves do not use.
- DR15-DR20, held-out runs and a reading of the built specification and of the plan past it (the
  sign-off made cheaper, the CDAC drawn, its mismatch in the model, the comparator next).
- R6.1-R6.5, one reviewer with no part in the change, who read only the specification and the
  changed plan (the README's block, sampling and timing tables with WAIT cut to 8 cycles and the VCM
  boost, the vcm cell's notes, the controller's RTL) and worked the wake, the trim and the first
  frame through it at ss_cold and ff_hot, with runs of the first and wake benches on copies of the
  project (2026-12-26).

Unless a row names another source, a figure is from the schematic (xschem netlists of the leaf
cells with estimated wire loads) through ``signoff sim`` or ``signoff run`` on 2026-12-25, at the
corner named. bias and ota2 are drawn (layout/core.tcl); where a figure is from their extracted
netlists (capacitance only), the row says "extracted". Runs named "CI" are the ``signoff run`` of
the clean-clone ``.ci/run`` recorded in the README's results.

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 25 25 10

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and its figure
     - status
   * - DR1
     - the PMOS-input StrongARM resets its outputs low, and a NAND SR latch behind it forgets each
       decision at reset: codes stick at a rail, the trim runs to 0 or 31
     - high
     - CLKC high = evaluate, inverter inside comp; each output inverted into a NAND SR latch, which
       holds Q through reset; CLKC falls on the falling CLK edge after the register edge
     - comp bench (``make comp-bench``), +-0.23 mV inputs: Q right after CLKC falls (q_hold = 1),
       decide_ns 4.17 at ss_cold, 3.44 tt, 3.16 ff_hot; every dc level right (DR9 row below)
     - met
   * - DR2
     - the sampling TG is off in mid-range at ss_cold with regular devices
     - high
     - lvt TG: nfet_01v8_lvt 4/0.15 and pfet_01v8_lvt 8/0.35 in bpsw
     - bpsw bench (``make bpsw-bench``): ron_max 2.48 k at VIN 0.92 V, rc_ns 1.60 against 11.7
       (ss_cold); 1.08 k / 0.59 ns (tt); 0.73 k / 0.34 ns (ff_hot)
     - met
   * - DR3
     - trim reach, a step that moves across corners, a search that ends on the lower code
     - high
     - trim step as a slice of the input pair; HS half-step slice on during the search and votes;
       three votes at T and three at T + 1; SAMP low during the trim
     - comp bench: step 1.42 / 1.68 / 1.96 mV at ss_cold / tt / ff_hot (inside 1.34-2.0), reach
       thr0 -21.9 / -23.5 / -25.7 mV, thr31 +20.7 / +22.1 / +24.1 mV; trim bench: comp_offset
       (bisection, 30 fixed-seed samples, tt) worst 1.020 mV, raw sigma 2.617 mV; comp_offset_ss
       and comp_offset_ff (10 samples each) worst 1.062 and 1.304 mV; HS shifts 1.19 mV against
       a 1.80 mV step at ff_hot sample 2, so a threshold 0.90-1.19 mV above zero lands one code
       high. The largest raw offset drawn is 12.6 mV (ff_hot sample 8, trim code 9); the reach of
       +-20 mV is shown by the comp bench alone
     - met at every corner (at most 1.5 mV); over the 1.0 mV budget (listed: trim_nearest_code)
   * - DR4
     - the buffer's NMOS pair near triode at ss_cold with a regular PMOS mirror
     - high
     - M3, M4, M6 pfet_01v8_lvt; Cc and Rz re-derived; RZT switches lvt PMOS
     - bufloop at ss_cold, 5 pF: DC loop gain 75.6 dB (schematic), 75.1 dB (extracted); ``make
       bufloop-regions`` (--schematic, ota2 as resized for offset, R2.2), VDS - VDSAT at unity gain,
       tt / ss_cold / ff_hot: pair M1/M2 481/587, 323/393, 618/761 mV; mirror M3/M4 497/391,
       703/632, 312/169 mV; M6 417, 372, 455 mV: every device saturated with at least 169 mV to
       spare
     - met
   * - DR5
     - the StrongARM's four-high stack too slow at ss_cold with regular PMOS
     - high
     - input pair and cross-coupled PMOS lvt (pair 81/0.5, M3/M4 4/0.35)
     - comp bench, ss_cold: decide_ns 4.17 at +-0.23 mV against 30 ns
     - met
   * - DR6
     - a wake bench that times the controller's counter passes a wrong first code
     - high
     - wake_us from WAKE to the first VALID from which every code is within 2 LSB, two wakes a run;
       WAIT set from VCM and VREFBUF settling (DR12)
     - wake bench at each corner (signoff run): 5.059 us at tt, ss_cold and ff_hot, three codes
       seen each. Design run ``make dr6-wait4`` at ss_cold with four fixed-seed mismatch samples
       of seed 11, whose samples 4 and 7 need trim code 18 in the dc bench at ss_cold (the wake deck
       holds the same netlist, so its draw is expected to match; the wake bench prints no trim code
       to confirm it): WAIT 24 gave 5.059 us and WAIT 4 gave 3.809 us on every sample, every code
       right (2026-12-25, resized ota2). With the default seed and the first ota2, both WAITs gave
       1005 for 1002 on sample 1 (its VREFBUF offset, R2.2). The bench's handling of a wrong first
       code is tested on written waveforms (tests/test_codes.py)
     - wake met; no run yet shows a WAIT too short (listed: dr6_wait_cut)
   * - DR7
     - a CDAC step dips a VREFBUF node of about 1 pF too far to settle in 125 ns
     - high
     - a fixed MIM decap on VREFBUF, 2 x 27 x 27 um (2.95 pF); buf_pm swept over 1-5 pF
     - refsettle bench (row refsettle_err, IB from the bias cell, the analog core with its idle
       comparator): err_lsb 0.009 (tt), 0.026 (ss_cold), 0.009 (ff_hot), limit 0.25 (``signoff sim``
       after the bench took the core whole; 0.011 / 0.028 / 0.008 in the signoff run before, with
       10 fF standing for the comparator). The planted fault decap_m20 (m=20 for
       m=2, 29.5 pF) gives 0.89 to 4.27 LSB and fails the row. A decap of about 30 fF still gave
       0.042 LSB at ss_cold (first ota2), so the decap keeps the node inside buf_pm's
       1-5 pF rather than the 125 ns settling; the node's capacitance range over codes and phases is
       not printed yet
     - met; capacitance range pending (refsettle)
   * - DR8
     - whole-circuit runs too slow for CI's budget, the model's own transistor runs and its fault
       among them
     - medium
     - KLU; the shared phase generator (DR11); CI prints each whole-circuit run's wall time and its
       CPU time. The model bench takes its eight transistor codes from two transients a corner
       (levels 1-4 and 5-8, each after its own wake, side by side, steps up to 2 ns between edges)
       in place of eight runs: one transient of all eight (19.5 us) made the model's fault, which
       signoff runs two corners at a time, the longest part of CI
     - model bench at three corners (``signoff sim``, -j 3): 175-204 s a transient, 3.5 min wall and
       23.4 CPU-minutes for the three corners, the same transistor codes as one transient of eight
       with 0.5 ns steps (380-424 s each); 323-352 s each in CI, eight to ten runs side by side.
       CI: see DR11
     - see DR11
   * - DR9
     - node L of the split CDAC had no reset and the LSB-side plates sampled VIN: the first code after
       a wake 3-4 LSB high just below 64-code boundaries (tt: 60, 188, 444, 699-701 gave 63, 191,
       447, 703), L down to -0.80 V through a junction
     - high
     - the LSB-side plates sample VSSA while the MSB side samples VIN; L tied to VSSA by an NMOS on
       TN, the net of the sampling gates, and asleep (PD); a 1 Cu sampling dummy BS on the MSB side
       keeps the full scale at +-1.2 V; the junction D1 removed; the bridge CB sized for the load on
       L ((32 Cu + 0.86 Cu) / 31)
     - first bench at codes 60, 188, 444, 699, 700, 701, 2 and 1021 (with the first form of the L
       switch): every code exact at tt and at ss_cold; ff_hot exact but 2 and 1021 (3 and 1020,
       1 LSB, DR10). Row dc_first (codes 2, 444, 700, 1021, every corner; signoff run): exact at tt and ss_cold; ff_hot 3 for 2 and 1019 for 1021, 444 and 700 exact. cdac
       bench, L over both frames: -0.058..1.339 V (tt), -0.065..1.278 (ss_cold), -0.045..1.402
       (ff_hot), inside the supply; LSB side -0.11 / +0.06 / -0.35 %, DNL at 32-code boundaries
       +0.02 / -0.03 / +0.10 LSB, at mid-scale +0.12 / +0.10 / +0.18 LSB (was -1.55 % and +0.47
       LSB at tt before CB was sized for L's load). In the converter, L of the N half dips below
       VSSA for about 1 ns at each track start, where its LSB plates fall from VREF to VSSA as its
       switch closes: -0.29 V with the first form (SL = ST AND TN into a topsw, four gate delays
       late), -0.155 V with the switch on TN (first bench, tt; -0.20 V ss_cold, -0.08 V ff_hot,
       -0.22 V at ss_cold_1v9). L is being set then, so no charge it held is used, and a junction
       at -0.2 V for 1 ns passes far below a femtocoulomb
     - met (dc_first); the track-start dip is listed (pending: l_track_dip)
   * - DR10
     - the comparator's kickback lifts both top plates and VCM by 100-150 mV common mode at each
       CLKC rise; with unequal bottom-switch resistances it turns differential
     - medium
     - less kickback at the source was to be judged after DR9's fix: the only first-code errors
       left are at the ends of the range at ff_hot, so the comparator was not changed
     - scratch copy with an ideal comparator (the sign of TOP_N - TOP_P at the CLKC rise, no
       kickback), first bench at ff_hot: codes 2 and 1021 exact, with the first ota2 and with the
       resized one, where the transistor comparator gives 3 and 1020 (first ota2) and 3 and 1019
       (resized ota2, signoff run). VREFBUF's error at the code reads 0.10 mV with the ideal
       comparator and 0.41 mV with the real one: the kicks reach VREFBUF through the CDAC. The
       kickback (with the comparator's input-dependent offset) makes up to 2 LSB at the range's
       ends at ff_hot and none at the other codes run
     - met: 0 LSB at both ends at ff_hot since R7.1 (dc_first, CI of 9811ba4)
   * - DR11
     - the sign-off cost 227 CPU-minutes (clean-clone CI on 91a0bb3), near the 120-minute limit on a
       2-core machine
     - high
     - one break-before-make phase generator (bpph) for the 24 bottom-plate switches in place of
       one in each (about 1,000 MOS down to about 420); the trim's raw offset and residual by
       bisection; L defined at every sample (no junction conduction to integrate)
     - first bench, tt, code 700: 278 CPU-s before (one run, 2026-12-25, before the change), about
       60-70 s after (eight runs at tt, four side by side: 8 runs in about 160 s of wall time); dc
       at ss_cold 615 CPU-s for eight runs, ff_hot 904 CPU-s for eight. Trim bench, the same 30 seeds at tt: 5842 CPU-s with the ramps, 488.5 with bisection, the same trim codes and residuals. Clean-clone
       CI: clean-clone `.ci/run` of commit 959c2f1 under `time`, empty HOME, 8 cores, 2026-12-25: 15.4 min wall (924 s), 6,995 s user + 82 s system = 118 CPU-minutes (227 on 91a0bb3); CI itself printed 117.9 min; 68 passed, 0 failed; signoff run signoff/gyrosar.toml 906 s, SIGNOFF OPEN, every figure the same as in the results table; dc runs 89-140 s each, first 103-128 s, wake 249-274 s, power 161 s, pd 71-83 s, eight to ten side by side
     - met: 118 CPU-minutes against 150, 15.4 min against 30 on 8 cores. With the model, its fault,
       the controller's benches and flow (clean-clone ``.ci/run`` of commit 9edc4a2 under ``time``,
       empty HOME, 8 cores, 2026-12-25): 22.7 min wall, 9,470 s user + 156 s system = 160.4
       CPU-minutes against 180; 117 passed, 0 failed; SIGNOFF PASS for both configurations. After
       the review's mends (the comparator's two-phase noise run added), clean-clone CI of commit
       1a4c700: 24.1 min, 10,053 s user + 163 s system = 170.2 CPU-minutes; 120 passed, 0 failed;
       SIGNOFF PASS for both. A signoff run of the tree before the model's transistor run was split
       (one transient of eight levels a corner) took 30.8 min, its faults check 810 s, as signoff
       ran the model's fault two corners at a time
   * - DR12
     - one-cycle trim comparisons can't keep DR1 (CLKC must fall after the register edge)
     - high
     - trim comparisons stay two cycles; WAIT from measured settling
     - settling at ss_cold (scratch deck of the whole converter, code 700, first ota2): VREFBUF within 1 mV of
       its final value 0.4 us after PD falls; VCM at -112, -60, -24, -16 mV from VREFBUF / 2 at
       0.5, 0.7, 1.1, 1.5 us after PD falls, where its own final offset is -14 mV (the divider's
       switch drop); the comparator's kicks then move VCM by up to +-30 mV within the trim. With
       WAIT = 24 (1.5 us) VCM is within 2.4 mV of its final value when the trim starts; a shorter
       WAIT was not taken then, since the dc runs already cost less than the 100 s aimed at. Later
       the vcm cell got a boost divider for the wait (DR19) and WAIT went to 10: VCM within 0.1 mV
       of its boosted level 0.5 us after PD falls at ss_cold, the trim comparisons two cycles apart
       as before (R6.1, R6.2)
     - met (WAIT 10 with the boost)
   * - DR13
     - a device vector in bufloop voids buf_pm on the extracted ota2; o1 and z exist only if
       labelled
     - medium
     - regions from a design run on the schematic (bufregions); o1 and z labelled on metal3 in the
       top cell of the drawn ota2
     - buf_pm on the extracted bias and ota2 (signoff run): worst 51.11 deg (ff_hot, 5 pF, Rz x0.8;
       57.33 tt, 66.17 ss_cold) with ota2 resized for offset (58.46 before); core_pm in
       signoff/core.toml: the same 51.11 deg, DRC clean in KLayout and Magic, LVS match
     - met
   * - DR14
     - once buf_pm simulates the extracted ota2, the Rz patch on the schematic goes dead
     - medium
     - the Rz slip moved into the layout script (tests/faults/rz_short_layout.patch: RA drawn 2 um
       for 10 um); the circuit fault moved to the VREFBUF decap (tests/faults/decap_m20.patch),
       caught by refsettle
     - faults check (signoff run): rz_short_layout caught by buf_pm (32.6 deg at ff_hot, 5 pF,
       Rz x0.8; 25 of 45 points under 50) and by core_pm in signoff/core.toml, where LVS also
       reports RA's length; decap_m20 caught by refsettle_err (4.27 LSB at ss_cold, every corner
       outside)
     - met
   * - R2.1
     - the eight DC levels left the six low bits untested
     - high
     - the levels add 1, 2, 4, 8, 16, 32, 21 and 42 in turn (benches/levels.inc)
     - dc at every corner (signoff run): 23 of 24 levels exact, ff_hot level 8 1001 for 1002 (1 LSB)
     - met
   * - R2.2
     - no whole-circuit run gives the trim an offset to remove
     - high
     - dc at levels 1 and 8 with four fixed-seed mismatch samples of the whole converter (row
       dc_mismatch), each run printing the trim code that the controller found and VREFBUF's error.
       The first runs showed the converter's gain following ota2's own offset (sample 1: VREFBUF
       7.56 mV low, 62 and 1005 for 65 and 1002, 3 LSB); ota2's pair and mirror were resized for
       offset (pair 12/2.4, mirror 12/2.5 and 12.2/2.5): sigma of its offset 3.21 to 1.49 mV over 30
       samples at tt, buf_pm 58.5 to 51.1 deg (notes, ota2 8)
     - dc_mismatch (signoff run): codes 65, 65, 64, 65 and 1002, 1002, 1003, 1002, at most 1 LSB;
       VREFBUF -3.46 to +0.62 mV from VREFIN; trim codes 16, 16, 15, 16. The fixed seeds of this
       netlist give no trim code two or more steps from neutral on either side; an earlier netlist
       of the same design (before dac2 reordered its devices) drew 14, 16, 12 and 19, two or more
       steps on both sides, with every code within 2 LSB. ss_cold, four samples (``signoff sim``,
       resized ota2): at most 1 LSB, VREFBUF -3.38 to +0.73 mV. Wake with mismatch: ``make
       dr6-wait4`` (DR6)
     - met at 1 LSB; no sample two steps from neutral in the row's own draw
   * - R2.3
     - a fixed half-step offset can't make the search land on the nearest code
     - medium
     - HS, a half-step slice of the input pair, high during the search and votes only
     - comp bench, ss_cold: HS shifts the threshold by 0.90 mV against a 1.42 mV step
     - met
   * - R2.4
     - the buffer benches left out the bias
     - medium
     - bufloop and refsettle hold the transistor bias cell at the same corner
     - IB 14.1 / 19.9 / 27.5 uA at ss_cold / tt / ff_hot (bufloop); refsettle's VDDA current while
       tracking 76.6 / 107.5 / 146.3 uA
     - met
   * - R2.5
     - a majority vote on the last trim bit leaves half the boundaries to noise
     - medium
     - three votes at the code found and three at one above
     - trim bench, the controller's full sequence; ngspice has no device noise, so the noise case
       itself is not simulated
     - met by design; noise not simulated
   * - R3.1
     - a WAIT of 4-12 cycles leaves VCM 25-100 mV short at ss_cold with the top plates on it
     - high
     - VCM's decap split between VREF and VSSA, so that VCM follows VREFBUF capacitively; WAIT kept
       at 24 (DR12)
     - settling run of DR12: VCM -112 mV at 0.5 us, -16 mV at 1.5 us from VREFBUF / 2 (its own
       final offset -14 mV); the split does not act while VREFBUF is under about 0.65 V, where the
       N half's PMOS plate switches are still off
     - met with WAIT 24
   * - R3.2
     - the trim runs with DP = 0 and the top plates held, unlike a conversion: VREFBUF's kick
       through the CDAC may differ
     - medium
     - none yet: the residual is read in the converter's own codes instead
     - dc_mismatch and dc_first: no error beyond the buffer's gain error and the ends at ff_hot
     - listed (held by the runs)
   * - R3.3
     - L tied by ST alone races the plates at the track start
     - high
     - first SL = ST AND TN from bpph; then L's switch on TN itself, so that it closes with the
       sampling gates and lets go after the top plates have floated (DR9)
     - first bench, dc: every code as in DR9; L's dip at the track start is the DR9 row's
     - met; dip listed
   * - R3.4
     - VREFBUF loaded by more than 5 pF in WAIT and trim with L tied
     - medium
     - L floats in WAIT and the trim (TN low with SAMP low)
     - settling run: VREFBUF within 1 mV 0.4 us after PD falls
     - met
   * - R3.5
     - lvt top and L switches leak at ff_hot: 0.1-0.7 LSB over a conversion
     - medium
     - none: the first codes at ff_hot are exact except at the range's ends (DR10)
     - dc_first and dc at ff_hot (CI)
     - held by the runs
   * - R3.6
     - shared phases reach 24 cells: the break-before-make gaps must exceed the skew 3-4 times
     - medium
     - bpph's delay chain x1..x3
     - bpsw bench with bpph and 23 loaded dummy cells: gaps at SAMP fall 1.49 / 1.12 / 0.91 ns and
       at SAMP rise 2.14 / 1.63 / 1.32 ns (ss_cold / tt / ff_hot); the D-edge gaps inside each cell
       0.15-0.20, 0.10-0.15 and 0.05-0.15 ns, local to the cell
     - met (shared gaps); the local D-edge gap at ff_hot is thin but positive
   * - R3.7
     - the trim step must track the tail after the changes
     - medium
     - unchanged comparator
     - comp bench: 1.42 / 1.68 / 1.96 mV
     - met
   * - R3.8
     - the wake budget of 4.7 us needs a shorter WAIT
     - low
     - none: 6 us is the limit, and 5.06 us is met with WAIT 24
     - wake bench (CI)
     - met at 6 us
   * - R3.9
     - a wake edge inside a frame, a second wake before sleep: edge cases of the controller
     - low
     - covered by the wake bench's second wake (WAKE dropped mid-frame, 2 us asleep)
     - wake bench (CI)
     - met for the cases run
   * - R3.10
     - L's switch adds DNL at the 32-code boundaries (0.07-0.14 LSB)
     - low
     - CB sized for the load on L
     - cdac bench: DNL at 32-code boundaries +0.02 / -0.03 / +0.10 LSB
     - met
   * - R3.11
     - EN and TN handshake on TP only: a slow TP edge at the far cell
     - low
     - none: bpsw bench with the full load shows the gaps of R3.6
     - bpsw bench
     - met
   * - R3.12
     - the coupling from the LSB side is 1/32 as seen from L, not 1/33; L_N can reach 1.18 V
     - low
     - documented in the sampling table; L's range printed
     - cdac bench, L up to 1.41 V at ff_hot (1.9 V supply)
     - met
   * - R3.13
     - DN has two sources in the plan's text (controller and dinv)
     - low
     - the README names one: dinv cells from DP; the controller's dn output is unused in the
       converter
     - reading
     - met

   * - R4.1
     - with L's switch on TN, L keeps its charge only if that switch is off before EN lets the
       plates move at the end of the track: a fraction f of the N half's first-trial swing seen by L
       while held costs about f x 32 LSB of offset on every code, which the trim (run with TOP on
       VCM) does not remove
     - medium
     - none yet: bpph's gap between TN's fall and EN's rise is 0.91 ns at ff_hot, 1.12 at tt and
       1.49 at ss_cold (bpsw bench, 50 % points), and the lvt switch conducts until TN is below
       about 0.35 V
     - no converter run shows a common offset: dc at 24 levels exact but one (1 LSB at ff_hot,
       level 8), the first codes at 12 points exact but the range's ends at ff_hot (DR10), both
       signs of error there. The direct test (TOP_N after the first trial against a copy with L
       released at the ST fall, fast-hot at 1.7 V and slow-cold) has not been run
     - listed (l_release_gap)
   * - R4.2
     - buf_pm's 1-5 pF may leave out the VREFBUF decap, or cover the CDAC only to 1.5-2 pF
     - high if so
     - bufloop's cload is the whole VREFBUF node: the decap (2.6-3.3 pF over the cap corners), the
       CDAC with its switches, vcm's divider cap in series and the wire (0.08 pF). The node's whole
       range is not yet measured. M6's headroom at 1.7 V is run at ss_cold (66.2 deg) and at the
       ff_hot_1v7 crossing (50.77 deg, extracted)
     - bufloop at 1-5 pF, every corner, extracted (signoff run): 51.11 deg worst; crossings
     - open (pending: refsettle)
   * - R4.3
     - the README's range of L, about 0 to 1.35 V, is loose (charge balance gives -0.02 to 1.18 V),
       and it did not say that L floats through WAIT and the trim
     - low
     - the sampling table names L's state in WAIT and the trim; the range stays as measured
     - cdac bench: up to 1.34 V at tt and 1.40 V at ff_hot (frame B, with each plate stepped alone
       from a track at 1.2 V); dc runs 1.19-1.32 V
     - met

   * - R5.1
     - the model's agreement is judged at the eight levels only; at other inputs it could hide a
       fault of the model
     - medium
     - none needed at 1 LSB; the kickback that the model leaves out is listed
     - the model (each corner's parameters from the model bench) at dc_first's codes 2, 444, 700 and
       1021, the first code after a wake, against the first bench's transistor codes (CI of
       9edc4a2): tt and ss_cold exact at all four; ff_hot 2 and 1021 where the transistors read 3
       and 1019 (2 LSB at 1021, the kickback of DR10), 444 and 700 exact. With the first noise
       estimate (R5.2), also 60, 188, 699, 701: exact at tt and ss_cold
     - listed (model_kickback)
   * - R5.2
     - the comparator's noise estimate from .noise at one held state spread 5 to 1 over the corners
       (0.38 / 0.07 / 0.58 mV at tt / ss_cold / ff_hot, outputs held at 0.2 V); the first mend, four
       held output levels over a window from CLKC's rise, counted 2 ns of the tail turning on and
       left out the pair's own integration on its drains (0.45 / 0.13 / 0.66 mV, ENOB 9.26 at
       ff_hot in the CI of 9edc4a2)
     - medium
     - the window's two phases measured (model_tint.sp: the pair charging X, then the outputs);
       held states in each; the noise charge over the signal charge (doc/notes.md, model bench)
     - comparator waveform at ff_hot (model_tint's transient): tail on 2 ns after CLKC, X phase
       0.24 ns, output phase 0.19 ns; estimate 0.147 / 0.103 / 0.189 mV at tt / ss_cold / ff_hot,
       ENOB 9.79 / 9.81 / 9.72 (CI of 1a4c700)
     - met (enob, and the stretch row at 9.3)
   * - R5.3
     - the planted model fault must move a figure that the transistors can't hide: the transistor run
       converts with the same faulty bridge, so model_agree does not see it
     - medium
     - the fault fails enob, the model's own figure
     - bridge_unit (CB drawn as one unit): enob 8.76 / 8.83 / 8.67 at tt / ss_cold / ff_hot against
       9.79 / 9.81 / 9.72 without it (signoff's faults check, CI of 1a4c700); the transistor run
       converts with the same bridge, so model_agree can't see it
     - met
   * - R5.4
     - the controller's bench could pass a trim that lands one code off after split votes
     - medium
     - the bench forces 23 vote patterns through the model's threshold, and runs 16 searches with the
       comparator's noise on
     - trim_vote_count (T+1 kept on its first two votes): logic_bench 579 failures; 0 without it;
       13 other slips tried on copies (the decision a bit late or early, CLKC a cycle early, DOUT's
       bit 0 stale, WAIT one short, the trim wrapping at 31 and 0, WAKE unsynchronised) were all caught
     - met
   * - DR15
     - a figure is BENCH.NAME, and the locked model_agree read ``model.agree_lsb``: moving the
       transistor run to its own bench would leave the row without a figure
     - medium
     - the lock names ``agree.agree_lsb``; the project copies it; benches/model.py has two modes over
       the same functions, ``model`` (block runs, spectrum: enob) and ``agree`` (block runs, the model
       at the eight levels, the transistor runs: model_agree), so the bridge fault reruns no
       transistor run
     - ``signoff lock`` LOCK PASS; model_agree 0 LSB at every corner, the eight codes the same as the transistors' (65, 194, 324, 456, 592, 736, 853, 1002 at tt, ss_cold and ff_hot; CI of commit 7104acd); faults check: bridge_unit caught (enob under 8.8; the slip moved into layout/cdac.tcl, since the schematic's CB is no longer simulated: enob 8.57 at ff_hot with it, 9.73 without, signoff sim on a copy, 2026-12-26); the faults check reran no transistor run
     - met
   * - DR16
     - run-equivalents against the design's own dc run hide what drawn cells cost, and a bound of 60
       leaves a 2-core machine of the slower kind past CI's 120 minutes
     - high
     - the reference is frozen: the dc run at tt, level 5 of commit 13e6400, alone; cuts at the
       causes: the agree split (DR15), WAIT 24 to 10 with the VCM boost (DR19), whole-circuit decks
       stepping at most 2 ns and stopping just past their last VALID, pd's transient cut to where it
       is measured, the trim decks with device bypass, the model's CDAC run in one instance
     - clean-clone CI, empty HOME, 8 cores (2026-12-26): 7104acd 5,991 CPU-s, 14.4 min, 73.7
       run-equivalents (reference 79.2 and 83.5 CPU-s, run before and after it); 80bbedd 6,494 CPU-s,
       16.0 min, 54.8 (reference 114.9 and 122.3); 13e6400 and 7104acd side by side, the same
       hour: 11,061 and 7,957 CPU-s, 28 % fewer. CI prints each whole-circuit run's own CPU time
     - not met: 28 % fewer against 40 % (pending: ci_cost)
   * - DR17
     - the schematics wrote each multi-unit MIM as MF=N m=N, which the kit's combined models read as
       one unit's draw for all N copies (0.107 % where 16 units give 0.030 %)
     - medium
     - xschem/cdac.sch writes each unit as its own instance (C9[15:0] and so on); the VREFBUF decap
       and the bpsw bench's plate take mult=; the drawn CDAC extracts unit by unit; Cc and the vcm
       decaps are single MIMs
     - cdac bench at tt, 10 fixed-seed samples (2026-12-26): before (13e6400, MF=16 m=16) mid-scale
       DNL -0.78 to +0.51 LSB (sd 0.43), LSB side -0.33 to +0.20 %, w8 sd 0.235 LSB, w7 0.156, w5
       0.072, w4 0.031; after (each unit its own instance, schematic) DNL -0.20 to +0.21 LSB (sd
       0.13), LSB side -0.24 to +0.04 %, w8 sd 0.076, w7 0.101, w5 0.038, w4 0.019. The model takes
       each half's weights; enob_mismatch at least 9.61 over its 10 samples (CI); ``make mismatch-100`` (ff_hot, 2026-12-26):
       least 9.598 (sample 16), median 9.717
     - met
   * - DR18
     - the trim step is a fixed share of the pair; shrinking the pair to cut kickback raises the step
       and moves the slices into another width bin; half the step at ff_hot is already 0.975 mV
     - medium
     - for the comparator's redesign: keep the pair's and the slices' geometry, cut the kick at the
       slices' gates and the tail's clock edge, or a neutralising pair; HS to half a step
     - not run: the comparator is not changed here
     - open (pending: trim_nearest_code)
   * - DR19
     - a calibration at power-up has no event but RST_N; a VCM boost driven by the controller would
       take the 32nd bit of d_cosim's output vector
     - high
     - the VCM boost decoded in the vcm cell from PD low, ST high, SAMP low and HS low (true only in
       the controller's wait), no new controller output (the vector stays at 31 bits); the
       calibration sequence is not built yet
     - wake 4.184 us at every corner (was 5.059); dc, first and power unchanged; pd_current 0.441 uA at ff_hot, the boost's decoder off asleep (CI); first bench at ss_cold, code 700: the boost on 0.56 us, VCM within 0.1 mV of its level before the trim (2026-12-26)
     - met for the boost; calibration not built
   * - DR20
     - at the top of the range at ff_hot the codes after the first are still 1 LSB low, and the first
       2 LSB low
     - medium
     - for the comparator's redesign (kickback at its source); R6.4 finds one cause of the first
       code's error in the trim's last reset
     - first bench at ff_hot (CI): 1019 for 1021, 3 for 2; dc at ff_hot level 8: 1001 for 1002; the agree bench's transistor run, whose frames come after a first, reads 1002 at level 8
     - met (R7.1): 2 and 1021 exact, dc level 8 at ff_hot 1002 (CI of 9811ba4)
   * - R6.1
     - the boost turned off on the edge of the trim's first trial: letting go of its 37 uA lifted
       VREFBUF 36 mV (ss_cold) and 46 mV (ff_hot) and VCM 17-22 mV, so the first comparison saw the
       recovery (VREFBUF 3.2 mV high at its CLKC at ss_cold, the top plates 0.22 mV apart against
       0.04 at the other ten comparisons)
     - medium
     - HS, from which the boost is decoded, rises a cycle before the first trial; WAIT 10 (R6.2), so
       that the boost is on for 9 cycles and lets go two cycles before the first CLKC
     - reviewer's first bench at ss_cold and ff_hot, code 700, probes on VREFBUF, VCM, TOP_P, TOP_N,
       CLKC, and a copy with HS a cycle early (2026-12-26); after the fix, first bench at ss_cold,
       code 700: VREFBUF 1.20004 V and 0.006 mV between the top plates at the first CLKC, code right
       at ss_cold and ff_hot; logic_bench 0 failures with the bench's HS timing moved with it
     - met
   * - R6.2
     - WAIT 8 left VREFBUF 48 ns and VCM 5 ns of margin at ss_cold before the trim (VREFBUF within
       1 mV 452 ns after PD falls; the boost's PMOS sources from VREFBUF, so VCM settles after it,
       within 0.1 mV at 495 ns; the trim at 500 ns), shown matched only
     - medium
     - WAIT 10 (4.19 us to the first code): VREFBUF about 0.2 us past its settling at the first
       comparison; a wake with mismatch samples at ss_cold is still a design run only
     - first bench at ss_cold (reviewer, 2026-12-26); wake row 4.184 us in the clean-clone CI
     - met matched; with mismatch listed (pending: wake_mismatch)
   * - R6.3
     - through the trim, the comparator's kicks at each CLKC edge set VCM more than its divider
       (it walks 24 mV at ss_cold and 96 mV at ff_hot over the eleven decisions), and at ff_hot the
       top plates sit 0.44 mV apart at every decision (VREFBUF still ringing from the last CLKC fall,
       while only TOP_N has plates on VREF): 0.23 of the 1.95 mV step taken as offset
     - medium
     - older than the boost (HS is high through the trim, so the boost is off there before and after
       the change); for the comparator's redesign: less kick at the source, or more time between a
       reset and the next CLKC. Keeping the boost on through the trim (decode without HS) was
       suggested; the plan keeps it off before the trim
     - first bench at ss_cold, ff_hot, code 700 and 1002 (reviewer, 2026-12-26)
     - met (R7.1)
   * - R6.4
     - the trim's last CLKC falls half a cycle into the first track, and its reset kick drops VCM
       183 mV at ff_hot (50 mV at ss_cold): the first frame samples VCM at 0.50 V at ff_hot, and the
       first codes read 1019 for 1021, 1001 for 1002 and 3 for 2 there
     - medium
     - three more cycles (ST high, SAMP low) between the trim's last decision and the first track
       gave every one of those codes right in a copy, with the boost on or off through them, so the
       timing makes the error, not the boost; the design mends the kick at the comparator, not in
       the logic, in its next step
     - reviewer's first bench at ff_hot (codes 1002, 2, 1021) and ss_cold (1021, 2), three copies,
       and the wake bench at ff_hot (1001, 1002, 1001) (2026-12-26)
     - met (R7.1): every first code exact (CI of 9811ba4)
   * - R6.5
     - the documents did not match the changed plan: the results still gave the wake of WAIT 24; the
       RTL said WAIT was set from the wake run, which does not bound it (DR6); the vcm notes gave M1
       a 10 mV drop where VCM sits 14-15 mV below VREFBUF/2, called the boosted VCM "at VREFBUF/2",
       and said VCM follows VREFBUF at once, which fails during the wake's ramp
     - low
     - the README and datasheet take the new CI run; the RTL comment names VREFBUF's and VCM's
       settling; the vcm notes give the measured figures
     - reading of the changed files
     - met
   * - R7.1
     - in the analog core at ff_hot the trim ended a code off (1.87 mV): plates held on VCM, DP 0,
       long first reset
     - high
     - comparisons as in conversion, one uncounted, votes walk
     - comp_offset_place
     - met

Crossings
=========

``make crossings`` runs each block's shortest bench once at four crossings (benches/crossings.toml):
ss_cold_1v9 (ss, -40 C, 1.9 V), ff_hot_1v7 (ff, 85 C, 1.7 V), ss_cold_rclow (ss, -40 C, 1.7 V,
resistors and capacitors low) and ff_hot_rchigh (ff, 85 C, 1.9 V, resistors and capacitors high).
Run 2026-12-25, schematic with bias and ota2 extracted; startup, refsettle, bufloop and first
again after ota2 was sized for offset; CI does not run it.

- startup: bias start 0.016 to 0.068 us (row bias_start, at most 1 us).
- comp: decide_ns 3.16 to 4.17, Q held through reset at each; step 1.40 to 1.98 mV, the average
  step 1.34 mV at ss_cold_1v9 (the bottom of DR3's 1.34-2.0 mV window); HS 0.84 to 1.18 mV; reach
  -21.3 to -25.7 mV and +20.3 to +24.3 mV.
- bpsw: ron_max 0.73 to 2.48 k (rc 0.46 to 1.16 ns against 11.7); the shared break-before-make gaps
  0.91 to 1.49 ns (SAMP fall) and 1.32 to 2.13 ns (SAMP rise); the cell's own D-edge gap down to
  0.052 ns at ff_hot_rchigh, thin but positive.
- cdac: weights within 0.074 LSB of binary; DNL at the 32-code boundaries -0.06 to +0.15 LSB, at
  mid-scale up to +0.32 LSB (ss_cold_rclow, where the LSB side weighs -0.52 %); L from -0.065 to
  1.40 V.
- refsettle: 0.003 to 0.077 LSB (row refsettle_err, at most 0.25).
- bufloop at 1 and 5 pF, Rz x0.8 and x1.2: worst 50.77 deg (ff_hot_1v7, 5 pF, Rz x0.8; row buf_pm,
  at least 50): met, with 0.8 deg to spare, after ota2 was sized for offset (58.1 deg before).
- first, code 700: exact at all four; L down to -0.224 V at ss_cold_1v9 (the track-start dip of
  DR9); VREFBUF 3.47 mV low at ff_hot_rchigh with no mismatch.

Every block works at every crossing and every row it holds is met there; nothing needed mending.
The cases stay runnable as the make target; none is a row.

Run again on 2026-12-26 for the blocks that changed (the CDAC drawn and extracted, the vcm cell
with its wake boost, WAIT 10), cdac and first only:

- cdac (drawn, extracted): mid-scale DNL -0.22 to +0.10 LSB (row cdac_dnl_mid, within +-0.5), the
  LSB side -0.27 to +0.54 %, weights within 0.092 LSB of binary, L from -0.050 to 1.36 V.
- first, code 700: exact at all four; L down to -0.215 V at ss_cold_1v9; VREFBUF 3.95 mV low at
  ff_hot_rchigh.
