# cml_sampler: trim direction against the sequencer's search

**What failed.** The cell's DAC raised the sampler's threshold (the input d_p - d_n at
which q flips) as the code rose: code 63 gave the most positive threshold, i.e. the fewest
ones with the input at zero. The sequencer (docs/logic.md, Sequence, CAL) clears a bit
when the decisions at zero input have more ones than zeros, which assumes the opposite: an
input-referred offset (docs/model.md: the sampler decides 1 when v_in + offset > 0) that
rises with the code. With the cell as it was, every step of the search would have moved
the code away from the balance point, to 0 or 63 and a calibration failure. Found by
reading the three documents side by side before the sampler bench existed; no run of the
search on the old sign was made.

**Cause.** The cascode XQCP (fed by dacp, which carries the units of the set bits) pulled
its current from mp, the output that is low when d_n is high: more current from mp
favours q_n, i.e. a higher threshold.

**Fix.** XQCP now takes its collector current from mn and XQCN from mp: a higher code
pulls more current from mn and favours q_p, so the input-referred offset rises with the
code, zero at code 32 by design. The sampler bench (benches/sampler/run.sh, typ,
schematic, no mismatch, by hand, 2026-12-19) then found code 32 with
vos(63) - vos(32) = +66.4 mV and vos(32) - vos(0) = +68.5 mV.
