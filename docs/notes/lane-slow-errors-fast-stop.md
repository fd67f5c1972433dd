# lane: two bits wrong at slow, and the clocked run at fast stops

**What failed.** In the whole signoff run on a clean clone of 41bf9a2 (docs/runs/signoff-41bf9a2.md,
schematic, the lane at the codes its logic trained on the model), the lane bench gave:
- at slow: 2 of 272 data bits wrong, one in stream 1 and one in stream 4 (its bits.txt); the
  eight edge streams 0 of 134; the least sampling margin at the CTLE output at the data clock's
  crossings 85.8 mV (margin.txt), the eye 383 mVppd and 0.602 UI;
- at fast: no figures. The clocked run stopped at 14.2 ns with "Timestep too small ...
  trouble with xlane.xcweo.xq6" (an npn13G2 in the converter of the eo word clock), after
  ngspice's "The temperature limiting function received NaN".

**Cause.** Not found; neither was traced further.
- Slow: with 85.8 mV at the CTLE output at every decision, the errors arise after it. The
  sampler master's half-clocked regeneration gain is 0.91 at slow in the committed cell
  (docs/notes/cml_sampler-regeneration.md), and its master-to-slave handover with 0.3 mV in
  carried only 34 mV there (the same note's deck, scratch); slow decisions that the
  demultiplexer then reads wrong are the first suspect, not checked in the lane.
- Fast: the NaN of the npn13G2 thermal model also starts every operating point's stepping at
  slow (docs/notes/blocks-power-down-op.md); why it stops the transient at fast in that device
  is not known.

**Fix.** Not made. A sampler with rsil master loads (gain 1.25 at slow, handover 97 to 118 mV;
schematic) and a power-down redesign of the demultiplexers and converters
exist as uncommitted scratch cells; the lane was not run on either. The rows prbs_errors, prbs_bits and
model_agreement stand in signoff/pending with these figures.

**State (2026-12-20).** Both mended in the committed cells: the sampler with rsil master
loads (half-clocked gain 1.25 at slow, benches/cml_sampler/gain.sh; docs/notes/
cml_sampler-regeneration.md) and cml2cmos with Q5/Q6 on their own collector tap and its
supply nodes decoupled (docs/notes/cml2cmos-word-clock-fast-stop.md). In the whole signoff
run on 81672c6 the lane carried 0 wrong bits in 272 at slow and at fast, the fast run to its
end (docs/runs/signoff-81672c6.md). Which of the two changes mended the slow errors was not
separated (the time base changed in the same run: the trained data code went from 51 to 14).
