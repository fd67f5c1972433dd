# CDR loop dither and the +-200 ppm trials of GAINS 0xb783

What failed. With the earlier loop (proportional step v / 2^kp and integral increment
v / 2^ki of the raw vote sum v) the model showed, at the reset GAINS 0xb583, a dither of
about +-14 codes in ACQ and 13 codes peak to peak in LOCKED (0.4 UI, most of a transistor
eye of about 20 codes): `obrix-model run --params tests/cases/model/synthetic.params`,
scratch output run.out, not kept (code_data_pp 13; model figures, 2026-12-19). Lowering the tracking
gain to kp_trk 7 (GAINS 0xb783) brought the dither to 1 code but made every
jitter-tolerance trial fail: jtol_plus200_uipp = jtol_minus200_uipp = 0 (scratch output
run.out), because the training at +-200 ppm no longer locked (`--ppm 200`: TIMEOUT in
CHECK, scratch outputs run200.out and trace200.csv, the code running at about -3.6 codes a
cycle against the -0.82 that 200 ppm asks).

Cause. A bang-bang loop with a step of delta codes and a latency of d cycles (d about 2.5
here: the vote at j+1, the codes at j+2, plus the deserialiser and the word) dithers over
about (2d + 1) delta. With ~64 transitions a word the proportional step at kp_trk 5 was
64 / 32 = 2 codes (dither 13), at kp_acq 3 8 codes clamped to 4. The acquisition pair was
also too fast in its integral (alpha = 64 / 256 = 0.25 code a cycle per cycle against a
step of 4: a ratio alpha H / (2 delta) of 0.19 over a dither half period H of 6 cycles),
so ACQ swung the frequency widely; at kp_trk 5 the tracking step of 2 codes a cycle could
still pull it back, at kp_trk 7 (0.5 code a cycle) the frequency error left by ACQ was
beyond the step and the loop slipped for good.

Fix. The loop now saturates the vote sum at +-16 (steps independent of the transition
count), the proportional step is 4 >> kp codes and the integral increment 1 >> ki codes a
cycle for a clear word, the frequency range is +-2 codes a cycle (+-488 ppm), and the reset
GAINS is 0xa372: acquisition step 1 code, integral 2^-7; tracking step 0.5 code, integral
2^-10. The analysis and the runs that chose them are in the note "CDR loop design: gains,
latency and dither": dither 3 codes peak to peak at 0 ppm and about 4.6 at +-200 ppm,
jitter tolerance 1.0 UIpp at +-200 ppm on the synthetic file (scratch output syn.out, not kept).
