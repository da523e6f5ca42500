# gyrosar: design notes

Each design failure met on the way: what missed, the cause seen in the waveforms or the netlist, and
the fix. Figures are from schematic runs (estimated wire loads) through `signoff sim`, at the corner
named.

## ota2 and bias (reference buffer)

1. **Phase margin at 1 pF, Rz x1.2, was 24-43 deg in the first cut** (gm1 about 0.2 mS, M6 64/1).
   Cause: above the left-half-plane zero the loop gain flattens, so fu ran out to 60-100 MHz, onto
   the pole of o1 (1/(2 pi Rz Cgs6)). Fix: input pair cut to 10/2 and M6 to 48/1 (four 12/1).
2. **PM at ff_hot, 5 pF, Rz x0.8, was 50-52 deg.** Cause: a low mirror pole, M3/M4 24/2 with
   190 fF each. Fix: M3/M4 12/1, about +7 deg (now 12/2.5 and 12.2/2.5: note 8).
3. **The bias core settled at 0.8 uA in a scratch netlist.** Cause: the kit's FET subcircuit ignores
   `mult`; only `m=` multiplies, so the beta multiplier's K was 1 (seen as 6 mV across the source
   resistor). Fix: `m=` on the kit device (the kit's xschem symbols write both).
4. **Power-down current at ff_hot was 199 nA for bias and ota2.** Cause: regular PMOS at L = 0.15
   leak about 45 nA each at 85 C, and the lvt M6 leaked 56 nA into the OUT pull-down. Fix: PMOS at
   L = 0.35 and a series PMOS switch (MPS) in M6's source, open asleep: 8.8 nA.
5. **Rz ratios at ss_cold were 0.819 / 1.189** with 4 um segment switches, whose on-resistance is
   high where o1 sits at 0.91 V. Fix: switches W = 10: 0.806 / 1.202.
6. **The first Rz (9.84 k) put the zero at or below the 5 pF pole** (12.3 against 13.0 MHz at tt).
   Fix: Rz 9.0 k, so that it sits just above at tt, and the pair widened to 10 um to keep fu at 5 pF
   above 10 MHz at tt. Cost: worst PM 65.7 -> 60.2 deg (ff_hot). At ss_cold the zero still falls
   below the pole (11.2 against 12.6 MHz); the margin there is 74 deg.
7. **The IB ammeter rang by +-0.5 uA asleep** in the start-up bench: trapezoidal ringing, not the
   circuit. Fix: gear integration in benches/startup.sp.

8. **ota2's input offset spread was sigma 3.21 mV at tt** (bufregions, 30 fixed-seed samples,
   schematic; range -7.52 to +7.79 mV; M1/M2 10/2, M3/M4 12/1). In the converter (dc, tt, four
   mismatch samples) sample 1's VREFBUF sat 7.56 mV low and gave 62 and 1005 for 65 and 1002
   (3 LSB, dc_mismatch): the converter's gain follows VREFBUF. Cause, from a sweep: the lvt mirror's
   VT mismatch (10.9 mV um, against 3.4 for the pair's nfet_01v8) reaches the input as
   dVT x gm3/gm1, with gm3/gm1 = 0.69. With a 40/8 pair, so that the pair's own share is small, the
   mirror alone gave 3.15 (12/1), 1.62 (12/2), 1.05 (12/3) and 0.80 (6/4) mV: it falls as 1/L
   and hardly with W (6/3, 8/3 and 12/3 gave 1.05, 1.07 and 1.05 mV). Attempts (bufloop and
   bufregions, schematic, at ff_hot, 5 pF, Rz x0.8 unless named):
   - Mirror 6/4 (high VSG): d1 fell to 0.82 V at tt while o1 stayed at M6's 1.15 V; M4 left
     saturation at ff_hot (VDS - VDSAT -44 mV), the offset with no mismatch was +2.6 mV at tt and
     +7.1 mV at ff_hot, and the DC gain at ff_hot 59 dB. The mirror's W/L stays near 4 to 5.
   - With a 20/4 pair: mirror 12/3, 16/3, 16/4 gave 48.1, 46.6, 43.2 deg (sigma 1.12, 1.11,
     0.89 mV). Cause: the mirror pole, gm3 over Cgg3 + Cgg4.
   - With mirror 12/3: pair 10/2, 14/2.8, 20/4 gave 51.8, 50.6, 48.1 deg (sigma 1.44, 1.23, 1.12
     mV). With mirror 12/2.75, a higher-gm pair, 18/1.8 and 24/2.4, gave 49.2 and 47.6 deg (sigma
     1.20, 1.07 mV).
   - M6 shorter at the same W/L: L 0.5 and 0.7 gained 5.5 and 3.6 deg but cost DC gain at ff_hot
     (56.4 and 64.1 dB against 68.1) and lifted o1; L 0.9 gained 0.7 deg on the extracted core for
     2.1 dB of gain at ff_hot. Not taken.
   - The extracted core costs 2.0 to 2.4 deg against the schematic at the worst point.
   Fix: M1/M2 12/2.4, M3 12/2.5, M4 12.2/2.5, M6 unchanged: sigma 1.49 mV (range -3.34 to +3.00
   mV); core_pm on the extracted core 51.1 deg (58.5 before); DC loop gain, extracted, 75.1 / 75.1
   / 69.4 dB at tt / ss_cold / ff_hot (68.9 / 68.6 / 67.0 before). The mirror at L = 2.5 puts d1
   0.11 V below o1 (tt), which gave +0.84 mV of offset with equal halves; M4 1.7 % wider than M3
   brings the offset with no mismatch to -0.30 / -0.30 / +0.10 mV (-0.33 / -0.30 / -0.32 before).
   Converter, dc at levels 1 and 8, four samples: at most 1 LSB at tt and at ss_cold (VREFBUF
   -3.46 to +0.62 and -3.38 to +0.73 mV). Not reached: sigma 1.2 mV, which would keep three sigma
   of the gain error under 2 LSB at the range's ends; mirror L = 2.75 gave 1.39 mV with 50.1 deg
   on the extracted core, too thin a margin for buf_pm.

## cdac, bpsw, topsw

1. **Idle current of bpsw read about 2 nA at every corner, cold as well as hot.** Cause: i(vdd)
   alternated +-15 uA between time steps (trapezoidal ringing), then a slow tail from floating PMOS
   stack nodes settling. Fix (bench): gear integration, each static state held 1.5 us, mean over its
   last 0.3 us.
2. **(Superseded by note 5.) The cdac bench's operating point failed** ("singular matrix" at the LSB-side node L; gmin and
   source stepping failed) and the transient started with VCM at 0.41 V. Cause: L touches only MIM
   plates and has no DC path. Fix: a 0.5 x 0.5 um n+/substrate diode D1 on L; L settles once near
   0 V and the junction stays reverse-biased (charge error far below 0.01 LSB). Remaining limit: an
   operating point taken with the LSB plates above ground clamps L once through D1 and spoils that
   one conversion, so the converter benches start from reset with SAMP low.
3. **A first tracking error of 0.33 mV was the bench's.** The waveform showed VCM kicked from 0.593
   to 0.81 V: the previous code moved both halves' plates up together, a common-mode kick that VCM
   (60 k, 3.6 pF) was still recovering from. Fix (bench): start from a tracked 0.6 V state, balanced
   codes, input steps at 0.6 V common mode.
4. **Charge injection of the top switch:** a lone lvt NMOS stepped TOP by -1.33 mV when ST fell (tt).
   A transmission gate can't cancel it here (the lvt PMOS has VSG = 0.6 V at VCM, below its |VT| of
   0.74 V at ss_cold). Fix: a half-size lvt dummy on TOP, closed as the switch opens: -0.05 mV.
5. **The first code after a wake was 3 to 4 LSB high just below 64-code boundaries** (dc deck at
   other codes, tt: 60, 188, 444, 699-701 gave 63, 191, 447, 703; the second frame exact). Cause, in
   the waveform of node L at code 700: L had no reset, only the junction D1, and the LSB-side
   plates sampled VIN and then swung to the rails, so L followed them about one to one: L of the N
   half sat at +0.22 V in the trim and fell to -0.80 V in the first conversion, forward-biasing D1
   (and any junction on L). Fix at the cause: the LSB-side plates (B4..B0, BD) sample VSSA while
   the MSB side samples VIN; L is tied to VSSA while ST and TN are both high (SL = ST AND TN, so the
   tie opens with the top plates at the sampling instant and never while the plates move); a 1 Cu
   sampling dummy BS on the MSB side keeps the full scale at +-1.2 V; D1 is gone. First run (the
   first bench, codes 60, 188, 444, 699, 700, 701, 2, 1021): every code exact at tt and at ss_cold.
6. **L of the N half fell to -0.47 V (tt) and -0.90 V (ss_cold) before the wake** (first bench,
   l_min_v, with the fix of note 5). Cause: asleep, ST is high but SAMP low, so SL is low and L
   floats; the N half's LSB plates sit on VREFBUF (DN = 1), and the buffer's output falls when
   PD rises, taking L below VSSA. Fix: a topsw on each L, closed by PD, holds L at VSSA asleep;
   after the wake L rises with VREFBUF by at most 32/33 of it and is set again at the first track.

7. **In the converter, L of the N half dipped to -0.29 V for about 1 ns at each track start** (dc
   at tt, l_min_v, with SL = ST AND TN driving a topsw). Cause, in the waveform at the first track:
   the N half's LSB plates fall from VREF to VSSA as soon as TN closes their sampling gates, and the
   tie of L followed four gate delays later (bpph's NAND and inverter, then the topsw's own
   inverter pair), so L followed its plates down first. Fix: L's switch sits on TN itself, the
   net of the sampling gates, as an lvt NMOS 8/0.15 with a 4/0.15 dummy on TP (spice/dac2.spice);
   bpph loses its SL logic and its ST input. L now lets go at TN's fall, half a cycle after TOP
   floats, with L and its plates held meanwhile, so the sampled charge is the same. Scratch runs,
   dc at tt, level 1: l_min_v -0.293 V (SL), -0.194 V (TN, 4/0.15), -0.154 V (TN, 8/0.15); codes
   65 in each. The bridge CB was sized again for the larger load on L (note 8).
8. **The LSB side weighed -1.55 % (tt) and the 32-code boundaries were +0.47 LSB wide** in the cdac
   bench with CB = 32/31 Cu, after the three switches moved onto L. Cause: the load Cp on L
   (Cw2 and the switches' junctions) shrinks each LSB-side weight by Cp / (32 Cu + CB + Cp). Fix:
   CB = (32 Cu + Cp) / 31, from the measured error: 4.10 um for the SL switches, then 4.12 um for
   the TN switch with its dummy (LSB side -1.01 % before, -0.11 % after at tt; +0.06 % ss_cold,
   -0.35 % ff_hot; 32-code boundaries +0.02 / -0.03 / +0.10 LSB).

9. **On its first extraction the drawn half weighed -0.895 % on its LSB side, and the mid-scale
   step was +0.60 LSB** (cdac bench at tt, CB 4.12 um as sized on the schematic's wire loads,
   2026-12-26). Cause, read from the extracted coupling capacitors: the load on L is not the
   schematic's estimate; each unit's metal4 contact over its own plate adds about 2.1 fF on both
   sides alike, the bridge's adds 2.05 fF from L to TOP, and L has 13.9 fF to VSSA in the cell.
   Fix: CB re-sized to 4.14 um from the measured error (the arithmetic is in xschem/cdac.sch):
   LSB side +0.20 / +0.42 / -0.10 %, mid-scale DNL -0.10 / -0.11 / -0.04 LSB at tt / ss_cold /
   ff_hot (`signoff run signoff/cdac.toml`).
10. **B8..B5 weighed 0.11-0.15 % short against B9 in the drawn half.** Cause: the TOP and L bars
   ran 0.5 um above the top row, whose units are all B9 and B8, and each of those units picked up
   about 0.05 fF more (2.12 fF a unit against 2.08 for B7..B5). Fix: the top dummy row moved up
   2 um, so that the bars run 2 um from the top row (B9 2.078, B8 2.094, B7 2.076 fF a unit).

## bpph and bpsw (bottom-plate switch drivers)

1. **The first code at tt read 512 for 700 after the drivers moved into one bpph.** The waveform
   showed the plate code of bit 8 of the N half stuck at 0.34 V, two drivers fighting. Cause: the
   inner net of bpsw named `d`, beside the port `D`; ngspice's names are case-insensitive, so the
   inverter's output was shorted to its input. Fix: the inner net renamed `di`.
2. **The netlist of bpsw kept its old pin order after the symbol changed.** Cause: the Makefile
   rule for build/xschem/NAME.spice depended on the .sch only. Fix: it depends on the .sym too.

## Controller in ngspice

1. **The first whole-circuit run stalled at its first time step, with no message.** Cause: the
   controller's d_cosim output vector had 41 bits (DN included); ngspice 45's d_cosim with Icarus
   stalls for any output vector over 32 bits (seen with a one-line module: 32 bits run, 33 hang).
   Fix: DN (always not DP) left out of the vector; the N half's plate codes come from DP through
   ten dinv cells in spice/gyrosar.spice. The output vector is 31 bits.

## vcm and the top plates at wake

1. **VCM was 25-30 mV short of its final value when the trim started, at ss_cold** (scratch run of
   the converter with the wake sequence). Two causes, seen in v(vcm): the first cut's divider
   (2 x 240 k, 3.6 pF: tau 0.55 us at ss_cold, res high) was slow; and with ST low through sleep and
   WAIT the top plates floated, so at the trim's first edge they took VCM from 0.58 to 0.45 V. Fix:
   the controller holds ST high asleep and through WAIT (the top plates charge with VCM), the
   divider is 2 x 120 k (5 uA, the budget) and the decap 1 pF, since the top plates are most of the
   load and their track kicks cancel between the halves. VCM at the trim's start: 0.5835 V against
   0.5857 V final (ss_cold, scratch run with the comparator not yet drawn).

2. **The first vcm with a wake boost did not simulate**: "could not find a valid modelname" for
   its PMOS switch. Cause: pfet_01v8_lvt has no model bin below L = 0.35 um, and the first cut drew
   the boost's top switch 4/0.15. Fix: 6/0.35.
3. **The boost's release kicked VREFBUF into the trim's first comparison** (a held-out reading of
   the changed plan with runs, review table R6.1). With the boost ending on the edge of the first
   trial, letting go of its 37 uA lifted VREFBUF 36 mV (ss_cold) and 46 mV (ff_hot); at the first
   CLKC, 62.5 ns later, VREFBUF was still 3.2 mV high at ss_cold and the top plates 0.22 mV apart,
   against 0.04 mV at the other ten comparisons. Fix: HS, from which the boost is decoded, rises a
   cycle before the first trial, and WAIT is 10 (the boost on for 9 cycles): at ss_cold the first
   CLKC sees VREFBUF at 1.20004 V and 0.006 mV between the top plates (first bench at code 700,
   code right at ss_cold and ff_hot, 2026-12-26).

## Trim bench

1. **The trim bench cost about 158-195 CPU-s a sample** (30 samples at tt), most of it in two slow
   input ramps that read the raw and the trimmed threshold one 0.15-0.25 mV step a decision. Fix:
   both thresholds by bisection inside one run each: a B-source integrating into 1 nF moves the
   input after each CLKC fall by 30 mV / 2^(n+1), down after Q = 1 and up after Q = 0 (11
   decisions, a 0.029 mV bracket), then two checks at +-0.1 mV that must give 1 and 0. Before and
   after, the same 30 seeds (`signoff sim ... trim --corner tt -j 1`, 2026-12-25, the machine at
   load 8-13): 5842 CPU-s with the ramps, 488.5 CPU-s with bisection; every sample the same trim
   code, every new threshold inside the ramp's own interval (widest difference 0.12 mV, under the
   ramp's step); worst residual 1.042 and 1.020 mV, raw sigma 2.608 and 2.617 mV.
2. **A residual read with the bench's 50 % clock came out 0.63 mV where the ramp had read 0.67-0.82
   mV** (tt sample 5). Cause: the comparator's threshold depends on the clock's timing. Fix: the
   residual is read in the controller's own conversion frames, as the ramp was (0.699 mV).
3. **The first decision after the operating point can be wrong** (ff_hot sample 3 said 1 at 0 mV
   with a +0.414 mV threshold; the check caught it). Fix: two warm-up decisions not counted. The
   comparator also remembers its previous decision by about 0.03 mV; the checks allow 0.06 mV.
4. **The search's last vote was taken for a bisection step** (its CLKC falls half a cycle after HS
   falls, and moved the input 15 mV). Fix: the bisection waits for HS low for 100 ns.
5. **The trim lands one code high when the threshold sits 0.90-1.19 mV above zero** (ff_hot sample
   2: 1.304 mV residual where the code below gives 0.63 mV). Cause: HS shifts the threshold by 1.19
   mV against a 1.80 mV step (0.66 of it), chosen above half a step so that a gap widened by the
   slices' mismatch still lands within 1.5 mV. Not mended: the residual stays under the 1.5 mV
   limit at every corner (1.020 / 1.062 / 1.304 mV at tt / ss_cold / ff_hot), over the 1.0 mV
   budget; listed (trim_nearest_code).

6. **The model bench's threshold at TRIM 16 failed its own check at tt** (a matched comparator:
   threshold 0.027 mV). Cause: every decision after the first one (at 0 V) said 1, so the bracket
   ended on 0 V and was 0.054 mV wide; the deck sets its checks from its last input, 0.027 mV from
   the threshold found, and the check allowed only 0.01 mV. Fix: the checks allow 0.1 of their
   step plus half the bracket (case trim_bisect_near0.dat); the trim rows' figures do not move,
   since their brackets are 0.015-0.029 mV wide.

## Trim in place

1. **The trim bench passed where the converter's own trim left the code off.** The bench fed both
   comparator inputs from a stiff 0.6 V through 500 ohm, so the top plates' common mode could not
   walk and nothing reached one plate alone. Fix: two benches that trim in place, both with the
   controller through d_cosim and the residual read by bisection in the first conversion frame
   after the search, with the plates floating: benches/trimplace.py (bench trimplace, row
   comp_offset_place, 20 samples at ff_hot) runs the analog core, spice/analog.spice itself,
   the plate switches and VREFBUF included, and puts the bench's input on the top plates through
   20 fF; benches/trim.py (the comp_offset rows) keeps the comparator alone for the raw threshold
   and trims it beside its own neighbours (reference buffer, vcm cell, top switches, both CDAC
   halves, their bottom plates from the bench).
2. **The first in-place bench showed no failing sample in 40 at ff_hot** (the trim.py deck above,
   2026-12-26, residuals up to 1.15 mV). Cause: with the bottom plates on a bench source, VREFBUF
   could not reach one top plate alone. In the analog core it does: with DP = 0 in the trim, every
   N plate sat on VREFBUF and every P plate on VSSA, and VREFBUF's ringing after each CLKC fall put
   TOP_N 0.42 to 0.47 mV below TOP_P at every trim decision but the first (0 mV). Fix: the row's
   bench holds the analog core. Over 38 samples at ff_hot there (the design as it stood, design
   runs at reltol 1e-4 with bypass), samples 20 and 29 failed: code 15 with +1.87 mV where 14 is
   nearest, code 16 with -1.61 mV where 17 is nearest; samples 1 and 5 were a code off within the
   limit (-1.31 and -1.06 mV). The row as committed, on the design as it stood (`signoff sim ...
   trimplace --corner ff_hot --samples 20` on 06b5a4b with the benches of 9811ba4): missed, 1.8726
   mV at sample 20, the other 19 from 0.06 to 1.32 mV, TOP_N 0.34 to 0.51 mV below TOP_P at the
   trim's decisions.
3. **The bisection did not close at the comparator's input.** The bench stepped its own source,
   but on floating plates each decision's kick left 0.02 to 0.1 mV, so the inputs that the
   comparator saw strayed from the steps and the bracket at its input opened to 0.22 mV (ff_hot
   sample 37). Fix: in each bisection window a servo (u in benches/trim_frames.inc) moves the
   injection until TOPN - TOPP equals the bench's input, and the threshold is read at the
   comparator's own input. The frame's first decision, after the track, is not used.
4. **Eleven of the first CI run's trim runs gave no figure** (clean-clone CI of 7215451: brackets
   of 0.111 to 0.121 mV against a 0.1 mV tolerance). Cause: the tolerance was set from a wrong
   bracket: seven bisection decisions from 3.75 mV close the bench's input within 0.117 mV, not
   0.059. Fix: 0.15 mV at the comparator's input, the figure within 0.075 mV.
5. **The trim's comparisons were not made as a conversion makes them** (cause of 2, read in the
   waveforms of samples 1 and 20): the top plates were held on VCM through each decision, so each
   kick went into VCM's divider and walked it from 0.587 to 0.49 V over the eleven decisions; DP = 0
   put the VREFBUF ringing on TOP_N alone; and the first comparison followed a reset as long as the
   wait, which shifted its threshold by more than 2.6 mV (sample 20: 1 at trial 16, where every
   later vote at 16 said 0). The search keeps its first decision and the votes tested only T and
   T + 1, so one early decision left the code two off. Fix (rtl/sar_ctrl.sv): DP at mid-scale from
   PD's fall to the first frame, so that each top plate has half its plates on VREFBUF; each trim
   comparison takes three cycles, ST high for half a cycle before it (the plates sample VCM) and
   the plates floating through the decision and the comparator's reset; one comparison first whose
   decision is not taken, so that every counted one follows a 94 ns reset as in a conversion; and
   the votes walk, three rounds of three from T, up while codes win and down while they lose, so
   that a search two codes off either way still ends on the nearest code. The trim takes 45 cycles
   (22 before): the first VALID comes 90 cycles after WAKE, 5.63 us. In the analog core at ff_hot
   (design runs): sample 20 code 14, +0.38 mV; sample 29 code 17, 0.69 mV; samples 1 and 5, 0.89
   and 0.70 mV; the top plates 0.01 to 0.06 mV apart at the trim's decisions, their common mode
   0.585 to 0.597 V through the trim and 0.572 V at the first frame's decisions.
6. **A run stopped on its condition reported "Too many iterations without convergence"** on the
   line after the stop (ff_hot, reltol 1e-5): the time point that the stop cut short. Fix: that one
   line, right after "condition met", is read as the stop's (benches/trim.py); any other such line
   still voids the run.
7. **The operating point failed, "singular matrix: check node ln"**, and became a transient one:
   the CDAC's node L had no DC path in the first bench. Fix: L's switches on PD, as in dac2.
8. **Tolerances.** A run of the analog core at ff_hot (sample 1, the design as it stood, alone on
   the machine) took 353 CPU-s at reltol 1e-5 with bypass and 211 at 1e-4 with bypass, with the
   same 31 decisions; at 1e-5 without bypass it had not finished after 600 CPU-s and was stopped.
   The rows run at 1e-4 with bypass. Sample 20, the design as it stood: the same trim and frame
   decisions at 1e-4 with bypass, at 1e-5 and at 1e-6 with 0.25 ns steps (1.873, 1.870 and 1.871
   mV); as mended: the same trim decisions at all three, the frame's differing in one bisection
   step at 1e-4 (0.384 mV against 0.447 and 0.446 mV at 1e-5 and 1e-6; design runs, 2026-12-26).

## refsettle bench

1. **The bench wired the analog core a second time, with 10 fF standing for the comparator.** Fix:
   it instantiates spice/analog.spice itself, the comparator idle at TRIM 16. err_lsb 0.009 /
   0.026 / 0.009 at tt / ss_cold / ff_hot against 0.011 / 0.028 / 0.008 before (signoff sim).
2. **With the idle comparator, VDDA read 224 uA at ff_hot, 81 uA above the same bench without it**,
   while the comparator bench reads 7 nA with CLKC low. Cause: the operating point leaves the
   comparator's latch balanced, drawing current through both sides, and with CLKC never rising
   nothing unbalances it. Fix (bench): one CLKC pulse at 10-30 ns while the top plates sit on VCM,
   and the current read as the mean over 40-50 ns: 107.5 / 76.6 / 146.3 uA at tt / ss_cold /
   ff_hot.

## Comparator kickback in the converter

1. **dc at tt missed at level 8 (999 for 1002) while the comparator bench met every figure.** An
   ideal comparator in a scratch copy of the converter gave 1002. In the waveforms, the PMOS pair's
   kickback at the CLKC rise lifted both top plates by about 100 mV common mode within 1 ns. The top
   plates float during the search, so that charge flows on through the CDAC into the bottom-plate
   switches, whose resistances depend on the code (VREF side: PMOS ~0.69 k; VSSA side: NMOS ~0.44 k).
   The two halves hold different codes, so the common-mode kick came back as a differential error
   of -12 to -17 mV at the decision; with equal bottom resistances (scratch run) there was no shift.
   First fix: the clock inverter's pull-down MC2 made weak (W/L 0.42/4), so the tail turns on over
   a few ns. dc at tt then within 1 LSB at all eight levels, but ff_hot level 8 gave 998 (4 LSB).
   A weaker MC2 still (L 8 or 12, scratch runs at ff_hot level 8) gave 999: the edge rate is not the
   cause. Fix at the cause: M46, the bottom-plate switch to VSSA, narrowed from 2/0.15 to 1/0.15, : its
   resistance is now 0.94-0.97 k over the corners against M45's 0.62-0.69 k (bpsw bench), 1.4 to 1.6
   times M45's instead of 0.6 times, and M46 gets VGS = VDDA where M45 has only VREF. ff_hot level 8: 1001. dc at tt, all eight levels
   (`signoff sim ... dc --corner tt`): errors 0, 0, 0, 0, 1, 0, 0, 0 LSB. MC2 stays at 0.42/4
   (comparator bench at ss_cold: decide 4.17 ns, step 1.42 mV, Q held through reset).

2. **After the CDAC's sampling changed (DR9), codes 2 and 1021 read 3 and 1020 at ff_hot**, every
   other code run exact at every corner (first bench). A scratch copy with an ideal comparator (the
   sign of TOP_N - TOP_P at the CLKC rise, through a d_dff, no kickback) gave 2 and 1021 there: the
   comparator's kickback, with its input-dependent offset, still makes up to 1 LSB at the ends of
   the range at ff_hot; with ota2 resized for offset (ota2, note 8) it reads 1019 for 1021 (2 LSB),
   and the ideal comparator still gives 2 and 1021 there. Not mended: the row (dc_first) holds
   2 LSB and the error sits at the range's ends at ff_hot (listed as kickback_ends until the trim's change: Trim in place, 5).

## A whole-circuit run that never finished

1. **dc at ff_hot, level 5, ran past signoff's 30 minute time-out** (the whole sign-off run), where
   every other dc run takes 4 to 5 minutes. Runs of the same deck cut at 1.5 to 5.2 us finished at
   the usual pace; a run stopped at 5.2097 us and then advanced five time points at a time showed where: at
   the frame's last edge (VALID, DOUT, SAMP and ST rising, DP falling to 0, all through dac_bridges
   with 1 ns edges, every bridge input far from its threshold), ngspice's time step fell to about
   1e-16 s and stayed there, with no error. Gear integration (instead of trapezoidal) did not help,
   nor a print step of 0.4 ns; 0.5 ns bridge edges, or a hysteresis on the adc_bridge, each let the
   same deck run through. The mechanism inside ngspice was not found. Fix: the dac_bridges of the
   controller's outputs have 0.5 ns edges, about the output slew of a small standard-cell driver;
   the hysteresis was not taken, since between its thresholds the bridge hands the controller an
   unknown value. Still open: any other run may meet the same stall; CI prints each run's time.

## Sign-off cost

1. **The clean-clone CI run on 91a0bb3 took 227 CPU-minutes** (29.8 min on 8 cores), over the 150
   that a 2-core machine can land in CI's 120 minutes. Causes, by where the CPU went: 24 dc runs
   (100 CPU-minutes), 30 trim samples (79), three wake runs (32). Of the converter's ~1,250 MOS,
   the 22 bottom-plate switch cells held ~1,000, each with its own break-before-make chain, and
   device evaluation took 72 % of a dc run (ngspice's profile, old dc at tt). Steps, each with a
   named run before and after:
   - One phase generator (bpph) for the 24 plate switches, and node L defined at every sample
     (DR9): dc at tt, level 5, old (git archive of 91a0bb3) and new side by side on the same
     machine (`signoff sim ... dc --corner tt --at level=5`, 2026-12-25): 239 CPU-s, code 593
     before; 122 CPU-s, code 592 (the level's own code) after.
   - The trim bench's raw offset and residual by bisection (trim bench, note 1): 5842 CPU-s for
     30 samples before, 488.5 after, the same codes and residuals.
   - WAIT stays 24 cycles: the settling run at ss_cold (review table, DR12) leaves VCM 16 mV short
     at 1.5 us, and the dc runs already cost less than the 100 s aimed at.
   Clean-clone CI after the steps, with the rows added here (the first codes, mismatch, the trim
   at two more corners, refsettle, the drawn core): clean-clone `.ci/run` of commit 959c2f1 under `time`, empty HOME, 8 cores, 2026-12-25: 15.4 min wall (924 s), 6,995 s user + 82 s system = 118 CPU-minutes (227 on 91a0bb3); CI itself printed 117.9 min; 68 passed, 0 failed; signoff run signoff/gyrosar.toml 906 s, SIGNOFF OPEN, every figure the same as in the results table; dc runs 89-140 s each, first 103-128 s, wake 249-274 s, power 161 s, pd 71-83 s, eight to ten side by side.

2. **With the model, a signoff run of gyrosar took 30.8 minutes** (163.7 CPU-minutes, the tree
   before the fix, 2026-12-25), over the 30 aimed at. Cause: signoff runs each fault's rows with two
   jobs, so the model's fault (bridge_unit) ran its three corners in two waves of one transistor run
   each, 19.5 us of eight levels after one wake (380-444 s a run): its faults check took 810 s. Fix:
   the model bench takes its eight codes from two transients a corner (levels 1-4 and 5-8, each after
   its own wake) side by side, with steps up to 2 ns between edges (175-204 s each, the same
   transistor codes as before at the three corners). Clean-clone CI of commit 9edc4a2: 22.7 minutes,
   160.4 CPU-minutes (the faults check 310 s); of 1a4c700, with the comparator's two-phase noise
   runs: 24.1 minutes, 170.2 CPU-minutes (the faults check 334 s).

3. **The sign-off of the specification's build (13e6400) cost about 84 run-equivalents**, and every
   cell drawn adds to each whole-circuit run. Steps, each with a run that gives the same codes
   before and after (2026-12-26):
   - The model's transistor run moved to its own bench, agree, so that the bridge fault reruns the
     model's block runs alone; then one transient of the eight levels a corner in place of two of
     four (two side by side took 17 % more CPU). agree at the three corners: 0 LSB, the same codes.
   - WAIT 24 to 10 cycles, with VCM boosted through the wait (vcm cell, DR19): dc at tt, level 5,
     code 592 either way, 99.0 and 93.9 CPU-s side by side (WAIT 8 then): only 5 %, as the wait is
     the cheapest stretch of a run (the same step density, fewer Newton iterations). Every
     whole-circuit run is 1 us shorter, and the wake row 4.184 us.
   - Steps up to 2 ns in the whole-circuit decks, which stop just past their last VALID: the same
     codes for two thirds of the CPU (gyrosar_tb.inc names the runs). Profiled (perf, dc at tt): 85 %
     in ngspice's device evaluation and 9 % in libm's exp and log (BSIM4); d_cosim and Icarus do not
     show.
   - pd: 3 us of transient, averaged from 2 to 3 us, steps up to 2 ns: 0.441 uA at ff_hot in CI
     against 0.440 before; 24-31 CPU-s a run in CI against 62 for the 4 us run (ff_hot).
   - The trim decks with device bypass: 21 to 13.4 CPU-s a sample, thresholds within the
     bisection's bracket, the same codes (trim_raw.sp names the runs).
   - The model's CDAC run in one instance of dac2 (17 AC readings by alterparam and reset) in place
     of twelve copies, which also keeps a mismatch sample's one draw.
   Tried and not taken: device bypass in the whole-circuit decks (another 28 % at tt) moved the first
   code at ff_hot, code 2, from 3 to 4: ngspice skips a device whose terminals moved less than
   reltol x V + vntol, about 0.6 mV at the comparator's gates, more than the 0.23 mV that it must
   decide; steps up to 4 ns (3 %, inside the machine's drift); trtol = 10, method = gear and chgtol
   = 1e-14 (51.5 / 52.2 / 62.4 / 50.8 CPU-s against 51.5, dc at tt). Clean-clone CI (empty HOME, 8
   cores): 80bbedd 6,494 CPU-s, 16.0 min, 54.8 run-equivalents (reference 114.9 and 122.3 CPU-s,
   run before and after it); 7104acd 5,991 CPU-s, 14.4 min, 73.7 run-equivalents (reference 79.2 and
   83.5). This machine's speed drifts by up to a third within an hour, the lone reference run more
   than CI's eight side by side, so the figure moves with the hour. The clean-clone CI of 13e6400
   and of 7104acd run side by side, each meeting the same machine: 11,061 and 7,957 CPU-s, 28 %
   fewer, where 40 % is the bound (listed: ci_cost). Whole-circuit runs are about two thirds of
   CI's CPU (54 runs, 65 % in the run of 7104acd), each one that a row asks for.

## Model bench

1. **The comparator's noise estimate from one operating point spread 5 to 1 between corners**
   (0.38 mV at tt, 0.07 mV at ss_cold, 0.58 mV at ff_hot; outputs held at 0.2 V, model bench at
   each corner, 2026-12-25). Cause: with its outputs held at 0.2 V the input pair sits at the edge
   of triode at tt (VDS 71 mV) and in saturation at ss_cold (116 mV), and the input-referred
   noise of the held state follows the pair's gain: 25 nV/rtHz at tt, 5.4 at ss_cold. A first
   mend held the outputs at four levels of their rise and took the mean of the variances over a
   window from CLKC's rise (0.45 / 0.13 / 0.66 mV); it went into the clean-clone CI of 9edc4a2
   and gave ENOB 9.26 at ff_hot.
2. **That window and those held states were the wrong ones** (the comparator's waveform in the
   model bench's transient at ff_hot, read after CI). The tail turns on through clkb about 2 ns
   after CLKC's rise, and nothing integrates before it; then the pair charges its drains X for
   0.24 ns, saturated (gm 2.2 mS, 4 nV/rtHz), and only the last 0.19 ns charges the outputs, with
   the pair near triode (0.06-0.16 mS, 26-66 nV/rtHz). The first mend weighted that last phase's
   input-referred noise over a 2.41 ns window, which makes it about three times too large. Fix:
   benches/model_tint.sp measures both phases; model_noise.sp holds X at four levels of its rise
   (the outputs on VSSA) and then the outputs at four levels (X free); the estimate is the noise
   charge of the held states' currents, their PSD averaged over the window, over the signal charge
   sum(g dt) (tests: two phases in both orders): 0.147 / 0.103 / 0.189 mV at tt / ss_cold /
   ff_hot, windows 0.45 / 0.61 / 0.43 ns, ENOB 9.79 / 9.81 / 9.72 (clean-clone CI of 1a4c700).
   Still an estimate.
3. **A measure written `when v(clkct) = {vdd / 2}` failed in .control**: braces are not evaluated
   there. Fix: `.csparam vhalf = {vdd / 2}` and `when v(clkct) = vhalf`.
4. **NumPy 2 has no trapz**; the script integrates by the trapezoid rule itself.
5. **The first run's bit caps came out negative**: the current into a holding source is the
   negative of the plate's charge current. Fix: the sign taken per reading (tests: the swapped
   sign must fail).
6. **The transistor run's input stepped 12.5 ns before the sampling instant, not 20 ns after
   VALID** (its waveform at ss_cold, read after CI: VALID rises at 5.2097 us, the bench's constant
   said 5.2705 us, the time the model's record logs a code, one cycle after the edge). The reader's
   one-cycle tolerance hid it. Fix: the first VALID's clock edge (5.2080 us, 81 cycles after WAKE)
   as the constant, and each VALID must come within 10 ns after its edge; the steps now come 74 ns
   before the sampling instant. The transistor codes at ss_cold level 2 went from 193 to 194, the
   level's own code (CI of 1a4c700): the run had sampled an input still settling.
7. **Under mismatch, the CDAC run would have read each weight from another array**: model_cdac.sp
   held twelve copies of dac2, one for each reading, and each copy draws its own units in a
   mismatch sample, so C9 would have come from one array and C8 from the next; it also read the P
   half alone. Fix: one dac2 with its comparator, the readings in turn by alterparam and reset in
   one run (17 AC analyses), both halves read at once, and a last reading that repeats the first
   and must match it (it matched to every printed digit on ff_hot samples 1 and 2; tests: a
   changed repeat must fail).
8. **The model carried its own WAIT**: gyrosar_model passed WAIT = 24 to sar_ctrl, so a WAIT cut in
   rtl/sar_ctrl.sv would have left the model's first VALID 16 cycles late, and model.py's
   T_FIRST_VALID was typed in (81 cycles). Fix: the model instantiates sar_ctrl with its own
   default, and model.py reads WAIT from rtl/sar_ctrl.sv (3 + WAIT + 22 + 32 cycles after the last
   edge before WAKE); a file with no such whole number, or two, fails.
9. **The mismatch bench's summary read run.log**, which a command bench doesn't write (its output is
   command.log); seen on the 2-sample run before the 100-sample run ended. Fix: command.log, and the
   tests write their logs under that name.

10. **The model's agreement ran levels 6-8 at codes 704, 789 and 938, not the dc bench's 736, 853
   and 1002** (read while the transistor run moved to the agree bench, 2026-12-26). Cause: the
   codes were typed into benches/model.py under a comment that called them the dc bench's, and no
   test held them to levels.inc; model_agree so compared the model with the transistors at three
   codes that no dc row runs. Fix: the codes are computed from levels.inc's low bits (1, 2, 4, 8,
   16, 32, 21, 42), and a test reads levels.inc and holds them to it.

## Flow

1. **OpenROAD's own DRC check on 6_final.odb flags one metal spacing item at a cell pin** (li1 at
   the Y pin of an a22oi_1) where the detailed router ends at 0 violations and Magic's and KLayout's
   decks find the spot clean; with or without pin access in detailed routing. Fix: violations counts
   the router's own report, checked against its log, plus check_antennas.
2. **Pin access ran twice** (global and detailed routing, about 37 CPU-s each). Fix:
   -no_pin_access in DETAILED_ROUTE_ARGS; the router's violations per pass were the same.
3. **Detailed routing took 5 passes from 172 violations at a placement density of 0.6**; at 0.45 it
   takes 30 s. A flow run: 1:49 wall, 147 CPU-s.
