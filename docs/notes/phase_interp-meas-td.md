# phase_interp benches: ngspice's `meas ... when ... td=T` misreads a crossing just after T

**What failed.** Bench pi (signoff/phase_interp.toml) with the cheaper loads gave at
slow_cold an INL of 8.0777 deg against 8.5868 for the deck as it was, while every other code's
phase moved by -1.12 deg in common and by -0.15 .. +0.11 deg about that: code 13 alone moved by
-0.475 deg (the runs of 2026-12-21 in docs/runs/phase_interp-pi-bench.md, "Cheaper loads").
Code 13 set the earlier INL (its error -8.587 deg).

**Cause.** Code 13's rising crossing of o_p - o_n at slow_cold lies about 1 ps after the
deck's t0 = 1.5 periods = 187.5 ps, and ngspice 45's `meas tran X when V=0 rise=1 td=T` does
not read it as the crossing of the two time points around it. The deck as it was (by hand, its
pi.cir of the slow_cold run, code 13 alone, at most 2 ps a step, points at 186.56, 188.56 and
190.56 ps with o_p - o_n at -48.20, -5.13 and +35.24 mV, so the crossing is 188.814 ps by the
line between the last two):

| measure | result (ps) |
|---|---|
| rise=1 td=180p | 188.814 |
| rise=1 td=187.5p (t0, the deck's) | 188.609 |
| rise=1 td=188.6p | 313.851 (the next period's) |
| rise=2 td=100p | 313.851 |
| rise=1 td=312.5p (t0 + a period) | 313.785 |

So a crossing in the step after the one that holds T is read 0.07 to 0.21 ps early, and one in
the step that holds T is passed over. The deck with the cheaper loads had its crossing at
188.400 ps, in the step that holds t0, and read the next period's (313.444 ps, the same phase
within 0.13 deg); the deck as it was had it in the next step and read it 0.205 ps (0.59 deg)
early. Taken by the line between the points in both decks (the waveforms of the same runs
written out), every one of code 13's crossings after 1.5, 2.5, 3.5 and 4.5 periods moved by
-1.17 to -1.20 deg, as its neighbours did. In the runs of the deck as it was, the codes whose
crossing lay within 4 ps after t0 were 14 and 15 at typ, 11 to 13 at slow, 13 at slow_cold
and 16 and 17 at fast.

**Fix.** The deck (benches/phase_interp/phase_interp_tb.spice) reads each code's crossings
from tdm = t0 - 10 ps (five steps earlier) and passes over one read before t0: the crossing is
still the first rising one after t0, and no crossing that counts lies within a step of the
measure's start. With it code 13 at slow_cold reads 182.593 deg, the crossing at 188.400 ps,
and codes 12 and 14 read as before (by hand, the bench's deck with the cheaper loads, codes 12
to 14). Bench blocks read its I clock crossing from 10 ps more than a period before the sampler
clock's, and the sampler clock's from t0 itself, so it had the same fault; its interpolator
deck now reads both as bench pi does (the sampler clock from t0 - 10 ps, one read before t0
passed over; the I clock from some 70 ps before its crossing), with a test of the reading on
known sine waves (tests/blocks/run.sh) and the runs of docs/runs/blocks.md, "The
interpolator's crossings read as bench pi reads them".
