# cml_sampler: the trim search's pace, and the latch's self-heating memory

**What failed.** The sampler bench's trim search counted 8 decisions after 2 flushed at
each of its six steps, 1.25 ns a step, while the logic's search waits cal_step_wait cycles
(16 at reset, 128 ns) and then counts cal_avg_cycles words (docs/logic.md, Sequence, CAL).
The master latch's pairs heat on the side of the decision that they keep making (rth x cth of
an Nx=4 npn13G2 is a few ns, docs/notes/cml_sampler-thermal-memory.md), so at the logic's pace
each step's decisions are taken in the thermal state that the step's own decisions leave:
where the true zero lies within that hysteresis, the sampler keeps deciding as it decided at
the step before, and the search stops up to the hysteresis away from the zero. A step of
1.25 ns is a fraction of the thermal time constant and did not show it.

**The bench now** (benches/sampler/run.sh, "The procedure"): each step holds its code 24 ns
(192 clock periods) before it counts 64 decisions, 32 ns a step; the offset after trim is
measured at the code that this search finds, as before (thresholds after a long run of zeros
and of ones, their mean). Its figure also stands under the project's row
offset_after_trim_paced (signoff/obrix.toml). The same search with 56 ns before each count
(64 ns a step, `bash benches/sampler/run.sh --flush 448 CORNER DIR SEED` by hand, the 8
samples at fast and at typ): the same code and the same offset after trim in every one of
the 16, so a longer step, the logic's 256 ns included, changes no code.

**The runs** (`signoff sim signoff/obrix.toml sampler -j 8`, the committed cells with the
bias block's reset hold, schematic, 2026-12-22, 8 samples a corner):

| corner | offset after trim, 8 samples (mV), paced | the same with 1.25 ns steps (the whole run on d6713e4) | hysteresis at the found code (mV) |
|---|---|---|---|
| typ | 0.375 to 5.125 | 0.125 to 2.875 | 6.25 to 7.375 |
| slow | 0 to 4.125 | 0 to 3.375 | 6.75 to 7.625 |
| slow_cold | 0.125 to 4.875 | 0 to 2.75 | 6.25 to 7.125 |
| fast | 0.625 to 5.625 | 0.625 to 4.25 | 7.5 to 8.5 |

Every sample stays within the specification's 6 mV (worst fast sample 7, 5.625 mV, at code
35), so the row offset_after_trim_paced is met; but the hysteresis is above 6 mV at every
corner, so a sampler whose zero falls inside that band can end further than 6 mV from it
(these 32 draws did not). The cause is not removed.

**Where the hysteresis comes from** (the bench's nominal run at fast and its sample 7, the
master latch's pairs changed one way at a time in a scratch copy of the cell, the paced
search; hysteresis at the found code, nominal / sample 7, against 8.25 / 8.25 mV):

| master pairs | hysteresis (mV) |
|---|---|
| regenerative pair without self-heating (selft=0) | 4.5 / 4.375 |
| data pair without self-heating | 5.5 / 5.5 |
| both without self-heating | 1.625 / 1.625 |
| both Nx=8, without self-heating | 2.125 / 2.0 |

So about 3.75 mV comes from the regenerative pair's heating, 2.75 mV from the data pair's and
1.6 mV is electrical (1.6 to 2.1 mV with the larger devices).

**Attempts at the cause** (scratch copies of the cell before the fix; not made):
1. Regenerative pair Nx=8 (rth 0.54 times Nx=4's): at fast 6.875 / 6.625 mV; the whole bench
   (36 runs): fast 6.25 to 7.375, typ 6.75 to 7.625, slow_cold 6.625 to 7.5, but slow 10.6
   to 13 mV (11.25 nominal): at 100 C, where the master's regeneration is weakest, its
   collector capacitance slows the master's reset and the electrical memory grows. Worse at
   slow than the cell.
2. Both pairs Nx=8: 5.625 / 5.625 mV at fast, the best; but the data pair sets the sampler's
   input capacitance, which doubles (benches/cml_sampler/cin.spice at fast: d_p 9.1 to 16.3
   fF, d_n 17.3 to 31.9 fF at 8 GHz), four times over on the CTLE's output, whose eye and the
   model's agreement (17.6 % of 20 at slow_cold) would move; not carried into the lane.
3. Both pairs Nx=10: 5.875 / 5.75 mV (the electrical part grows more than the thermal part
   falls); regenerative pair Nx=10 alone: 6.75 / 6.5 mV; data pair Nx=8 alone: 7.0 / 7.0 mV.

**Fix** (the fourth attempt, kept): gain ahead of the latch. A preamplifier (one
degenerated npn13G2 pair with rppd loads, cells/cml_sampler.spice, Preamplifier) now drives
the master, and the trim DAC's current leaves the preamplifier's outputs instead of the
master's. With the input shorted its two halves carry equal currents whatever the latch
decides, so they keep one temperature, and its gain (1.30 at slow to 2.31 at fast,
benches/cml_sampler/gain.sh) divides the master's memory at the input. With the DAC gone
from the master, the master's data pair lost its 65 ohm of degeneration, which had only
served the DAC's linearity, so the master's own tracking gain rose too. The preamplifier's
loads, tail and resistors, and what failed on the way to them:
docs/notes/cml_sampler-preamp.md.

| corner | offset after trim, 8 samples (mV), paced, this cell | the cell before (table above) | the bench's hysteresis at the found code (mV), this cell |
|---|---|---|---|
| typ | 0 to 2.0 | 0.375 to 5.125 | 9.125 to 9.875 |
| slow | 0.125 to 2.25 | 0 to 4.125 | 9.0 to 9.875 |
| slow_cold | 0.25 to 2.0 | 0.125 to 4.875 | 8.125 to 8.875 |
| fast | 0.125 to 2.375 | 0.625 to 5.625 | 10.375 to 11.5 |

(`signoff sim signoff/obrix.toml sampler -j 3` on the committed cell, schematic,
2026-12-22; the kit draws its mismatch device by device, so the cell's new devices make
these other draws than the table above's.) The same bench by hand with the seeds 9 to 16 at
each corner (`bash benches/sampler/run.sh CORNER DIR SEED`) on the cell with 44 ohm base
resistors in place of its 100 ohm (docs/notes/cml_sampler-preamp.md; not run on the cell as
committed): 0.25 to 2.375 mV at fast (7 runs; seed 10 stopped in its search), 0.25 to 2.25
mV at slow, 0.125 to 1.875 mV at typ, 0.375 to 2.75 mV at slow_cold.

The bench's hysteresis grew: it is measured after a long run at +-150 mV (an operating point
at that input), which saturates the preamplifier and heats one of its halves. At fast,
sample 2: 11.0 mV as the cell is (the signoff run above); by hand on scratch copies of the
cell with the same draw (`bash benches/sampler/run.sh fast DIR 2`), 9.125 mV with the
master's data and regenerative pairs at selft=0 and 2.25 mV with the preamplifier's pair
at selft=0 (offset after trim 0 and 0.125 mV, against 0.125 mV as the cell is). So most
of the bench's hysteresis is the preamplifier's memory of a long run of one sign, which the
search, with its input shorted, does not see; what the search sees is the master's part,
divided by the preamplifier's gain. In the lane's data that memory is a threshold shift
that follows the pattern's running balance over the thermal time constant;
it was not measured there (signoff/pending, sampler_preamp_memory).

**Runs**: the commands above on the cells of fe30f15 with the bench of the commit that
brings this note (the paced search), by hand on 2026-12-22; the figures are copied from the
runs' command logs, which were not kept. The scratch cells of the attempts are the cell of
fe30f15 with only the pairs' Nx or selft changed as named.
The fix's figures: `signoff sim signoff/obrix.toml sampler -j 3` on the cell of the commit
that brings the preamplifier, with that commit's bench (unchanged in its procedure), and the
hand runs named above on it and on scratch copies of it, 2026-12-22; the figures are copied
from the runs' summaries, which were not kept.
