======================================
gyrosar: design review, second reading
======================================

A second reading of the plan and the specification, by reading only, brought five cases. Each held
for the plan as it stood. Below, each case in short, what the design does about it now, and the run
that shows it. The first review's eight findings (DR1-DR8) and their runs are in the project's review
table (gyrosar: review table).

R2.1  The DC levels left the six low bits untested
---------------------------------------------------
The plan's eight targets, 64 + 128 (level - 1), all end in 000000: after the upper bits the residue
is half an LSB, every low bit is rejected, and a CDAC whose bits 4..0 were wired in reverse would
still give every target code.

Now: the levels add 1, 2, 4, 8, 16, 32, 21 and 42 in turn (benches/levels.inc, used by dc, wake and
power), so every low bit is kept at some level and rejected at others. The model's transistor run,
when it is built, takes the same levels. Run: dc at every corner, all eight levels, controller in the
loop (signoff run in CI, 2026-12-25): at tt codes 65, 194, 324, 456, 593, 736, 853, 1002, errors 0
except 1 LSB at level 5; ss_cold the same; ff_hot 1 LSB at level 8 (1001) and 0 at the other seven.
Status: fixed.

R2.2  No whole-circuit run gives the trim an offset to remove
--------------------------------------------------------------
Mismatch is drawn only in the trim bench, which holds the comparator alone with its own wiring; the
whole-circuit runs have a matched comparator. A TRIM bus reversed in gyrosar, or a WAIT that ends
before VCM settles, would pass wake and dc.

Now: not yet run. The rule stands in the pending list (whole_circuit_mismatch): wake and dc each run
also with two fixed-seed comparator mismatch samples of large raw offset, one of each sign, trimmed by
sar_ctrl through gyrosar's own wiring. Status: still open, listed.

R2.3  A fixed half-step offset cannot make the search land on the nearest code
-------------------------------------------------------------------------------
A half-step built into the comparator shifts the search and the conversions alike, so the residue
still spans a full step.

Now: the comparator has an HS input (a half-step slice of the input pair) that sar_ctrl drives high
during the trim search and its votes only, and low in every conversion. The trim bench runs the same
controller through d_cosim, so its residual is taken with HS low, as in the converter. Runs: comp
bench at ss_cold, HS shifts the threshold by 0.90 mV against a 1.42 mV step; trim bench at tt, 30
fixed-seed mismatch samples (figures in the review table; ss_cold and ff_hot not run). Status: fixed.

R2.4  The buffer benches left out the bias
------------------------------------------
With IB supplied as an ideal 20 uA, the phase margin and settling at ss_cold, where the bias gives
about half, are optimistic.

Now: bufloop holds the transistor bias cell at the same corner, which feeds ota2 as in the
converter (IB 14.1 uA at ss_cold, 19.9 uA at tt, 27.5 uA at ff_hot in bufloop). The refsettle bench
comes with the model and takes the same bias; until then it stands in the pending list (model).
Status: fixed for bufloop; refsettle not built yet.

R2.5  A majority vote on the last trim bit leaves half the boundaries to noise
-----------------------------------------------------------------------------
With votes only on the last bit, a boundary below an even code is decided by one comparison, and a
wrong one is never revisited.

Now: after the 5-bit search, sar_ctrl takes three votes at the final code T and three at T + 1, and
moves one step if either majority disagrees with the search (rtl/sar_ctrl.sv, TRIM state). The first
valid code still comes 5.06 us after WAKE by the count (3 + WAIT + 22 + 32 cycles of 62.5 ns, WAIT
24). ngspice has no device noise, so the noise case itself is not simulated here; the trim bench runs
the full sequence. Status: fixed.
