# logic: six binary-search steps cannot see a sampler beyond the range at code 0

**What failed.** The calibration of docs/logic.md ("Sequence", step 2) declares a sampler
beyond the trim range when its code ends at 63 with a majority of zeros or at 0 with a
majority of ones, after six steps. The six trial codes of a search are never 0 (the
last trial of a search that clears every bit is 1), so at 0 there is no count to judge:
a sampler whose zero crossing lies between codes 0 and 1 and one that is still high at
code 0 end alike.

**Cause.** A binary search from the top bit measures at kept-bits-plus-this-bit; the
smallest trial is 1.

**Fix.** A seventh step (verify) applies the final codes and counts the same way; the
mask bit is set for a sampler at 63 with more zeros than ones or at 0 with more ones than
zeros (rtl/sequencer.sv; docs/logic.md, "Sequence", step 2).

**Run that showed it.** None failed in simulation: found while writing the search. The
verify step is checked in Icarus by tests/logic/tb_seq.sv (`make rtl-test`, work in
build/rtl/test/sequencer): "ee beyond the trim range at code 0: CAL_FAIL, mask 0100".
