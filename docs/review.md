# gyrosar: review table

The design review of the plan found eight faults, DR1-DR8 (each fixed in the plan before any circuit
was drawn). The five cases of a second reading of the plan stand in "gyrosar: design review, second reading"
(one section a case, R2.1-R2.5). For each finding here: the test or run that shows the fix holds, its
figure, where it was run, and whether it is met or pending. Every figure here is from the schematic (xschem netlists with estimated wire loads)
through `signoff sim` or `signoff run`, at the corner named; none is from an extracted layout.

## First review (DR1-DR8)

| id | finding | fix in the design | test or run | figure, where | status |
|---|---|---|---|---|---|
| DR1 | a NAND SR latch behind the reset-low StrongARM forgot each decision at reset | CLKC high = evaluate, inverter inside comp; each output inverted (o1b, o2b) into a NAND SR latch, which with the inverters holds Q through reset (the plan's NOR on the raw outputs, in another form); CLKC falls on the falling CLK edge after the register edge (rtl/sar_ctrl.sv) | comp bench (`make comp-bench`), +-0.23 mV inputs; dc at tt | comp bench, ss_cold: Q right after CLKC falls (q_hold = 1), decide_ns 4.17; also tt 3.44, ff_hot 3.16 (`signoff sim ... comp`); dc at tt, eight levels: errors 0, 0, 0, 0, 1, 0, 0, 0 LSB (signoff run) | met |
| DR2 | the sampling TG is off in mid-range at ss_cold with regular devices | lvt TG: nfet_01v8_lvt 4/0.15 and pfet_01v8_lvt 8/0.35 in bpsw | bpsw bench (`make bpsw-bench`), ss_cold; dc at ss_cold, levels 2, 3, 6, 7 | bpsw bench, ss_cold: ron_max 2.48 k at VIN 0.92 V, rc_ns 1.60 against 11.7 (tt 0.59, ff_hot 0.34); dc at ss_cold: 194, 324, 736, 853, each error 0 (signoff run) | met |
| DR3 | offset-binary trim reach, a step that moves across corners, a search that ends on the lower code | trim step as a slice of the input pair (tracks the tail); HS half-step slice driven by sar_ctrl during the search and votes only; three votes at T and three at T+1; SAMP low during the trim | comp bench at each corner (step and reach); trim bench, 30 fixed-seed mismatch samples, controller in the loop | comp bench: step 1.42 / 1.68 / 1.96 mV at ss_cold / tt / ff_hot (inside 1.34-2.0), HS 0.90 / 1.00 / 1.18 mV, reach thr0 -21.9 / -23.5 / -25.7 mV and thr31 +20.7 / +22.1 / +24.1 mV; trim bench at tt (signoff run): worst residual 1.04 mV (comp_offset, at most 1.5), raw sigma 2.61 mV. The mismatch samples run at tt only, as signoff draws them; no sample came near +20 mV raw (largest 6.4 mV), so the reach is shown by the comp bench alone | met at tt; residual at ss_cold and ff_hot not run |
| DR4 | the buffer's NMOS pair near triode at ss_cold with a regular PMOS mirror | M3, M4, M6 pfet_01v8_lvt; Cc, Rz re-derived; RZT switches lvt PMOS | bufloop at ss_cold (signoff run) | ss_cold, 5 pF, rz 1.0: DC loop gain 69.5 dB, PM 81.7 deg; worst PM over 1-5 pF and rz 0.8-1.2: 74.5 deg (ss_cold), 66.4 (tt), 60.3 (ff_hot); rz_ratio 0.806 reached for 0.8; IB from the bias cell 14.1 uA. The pair's operating-point regions are not printed yet | met; regions open (pending) |
| DR5 | the StrongARM's four-high stack too slow at ss_cold with regular PMOS | input pair and cross-coupled PMOS pfet_01v8_lvt (pair 81/0.5, M3/M4 4/0.35) | comp bench (`make comp-bench`), ss_cold | decide_ns 4.17 at +-0.23 mV against 30 ns | met |
| DR6 | a wake bench that times the controller's counter passes a wrong first code | wake_us from WAKE to the first VALID from which every code is within 2 LSB, two wakes a run (from sleep; after WAKE drops mid-frame and 2 us asleep); WAIT = 24 set from the ss_cold wake run | wake bench at each corner (signoff run); design run `make dr6-wait4` (WAIT cut to 4, ss_cold) | wake_us 5.059 (tt), 5.059 (ss_cold), 5.059 (ff_hot), 3 codes seen each, at most 6.0; WAIT 4 (`make dr6-wait4`, ss_cold, 2026-12-25): wake_us 3.809, 4 codes seen, every code right: with a matched comparator the trim still lands when it starts ~0.44 us after WAKE, so this run did not print a later wake_us. The bench's handling of a wrong first code is tested on written waveforms (tests/test_codes.py: a wrong first code costs a frame; never right; right then wrong) | wake met; the design run with WAIT cut is a listed miss (its trim needs an offset to remove: whole_circuit_mismatch, pending) |
| DR7 | a CDAC step dips a VREFBUF node of ~1 pF too far to settle in 125 ns | fixed MIM decap on VREFBUF: 2 x cap_mim_m3_1 27 x 27 um, ~2.95 pF (spice/refbuf.spice); buf_pm still swept 1-5 pF | refsettle bench (VREFBUF error at 125 ns at the worst steps, each corner; the node's capacitance range from the netlist) | not built yet: the refsettle bench comes with the model (pending: model). dc codes at every corner are the only whole-circuit evidence so far | pending |
| DR8 | whole-circuit runs too slow for CI's budget | 5.5 us dc run with KLU; CI prints each whole-circuit run's wall time (tests/run.py) | signoff run in CI on a clean clone (commit d9f3d68, 2026-12-25), 8 cores, eight runs side by side: dc 207-262 s each (5.5 us), wake 587-620 s (14.6 us), power 332 s (7.4 us), pd 141-149 s (4 us); dc at tt, level 5, with one other run beside it (`signoff sim`, 2026-12-25): 180 s with KLU, 307 s without. Over the 2 min aimed at for 4.7 us | open (pending: run_time) |
