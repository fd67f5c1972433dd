# Scan of the data-clock code on the transistor lane at typ

`benches/lane/code_scan.sh` (`make code-scan`), run on 2026-12-19 on the schematic
(transistors with the estimated wire loads of `levels/lane.spice`; nothing extracted),
with the kit header that `benches/common/kit.sh header typ` writes (the sections,
temperature and supplies of signoff's typ corner) and every cell of `cells/` as
committed. Each code is one run of the lane bench (`benches/lane/run.sh`) with that
data-clock code and the edge-clock code 16 above it; trims 32, boost 7; the same seeded
PRBS7 pattern in every run. No mismatch.

Three passes, each a call of the script on its own output folder:
1. every fourth code, 0 to 60, over 15 ns (bits compared from 5 ns: 160 data bits,
   20 a stream), eight runs at once on 8 cores; 52 minutes of wall time;
2. codes 5, 6, 7, 25, 26 and 27 over 15 ns, to find the window's edges; 28 minutes;
3. codes 17 and 18, the middle of the window, over the bench's own 22 ns (272 bits,
   34 a stream), as signoff runs it; 30 minutes.

| code | data bits wrong | bits compared | note |
|---|---|---|---|
| 0 | failed | 160 | every stream wrong: 1 to 4 errors of 20 at each stream's best latency, and no set of latencies gives the eight bit positions |
| 4 | failed | 160 | the same, 1 to 4 errors a stream |
| 5 | failed | 160 | the same, 0 to 5 errors a stream |
| 6 | failed | | no operating point: part "clock" (docs/notes/lane-clock-part-op-codes.md) |
| 7 | 5 | 160 | in four streams |
| 8 | 0 | 160 | |
| 12 | 0 | 160 | |
| 16 | 0 | 160 | |
| 17 | 0 | 272 | 22 ns |
| 18 | 0 | 272 | 22 ns |
| 20 | 0 | 160 | |
| 24 | 0 | 160 | |
| 25 | 0 | 160 | |
| 26 | 0 | 160 | |
| 27 | 0 | 160 | |
| 28 | 1 | 160 | in one stream |
| 32 | failed | | no operating point: part "clock" (the same note) |
| 36 | failed | 160 | every stream wrong, 1 to 4 errors a stream |
| 40 | 0 | 160 | |
| 44 | 0 | 160 | |
| 48 | 0 | 160 | |
| 52 | 0 | 160 | |
| 56 | 0 | 160 | |
| 60 | 1 | 160 | in one stream |

**Reading.** Codes 8 to 27 carry the pattern with no error; 7 and 28 give the first
errors, and 0 to 5 fail in every stream. The 64 codes span one 8 GHz period, two UI, so
a UI is 32 codes: the window repeats at 40 to 56 (60 gives one error, 36 fails), where
each half-rate sampler takes the other parity's bits. 20 error-free codes of 32 are
0.63 UI; the eye at the CTLE output in the same runs is 0.64 to 0.66 UI wide at 0 V. The
errors rise faster below the window (five at code 7) than above it (one at code 28), so
its middle lies at 17.5 or a little above.

**Chosen.** Data-clock code 18 and edge-clock code 34, in `benches/lane/run.sh`: ten
codes (0.31 UI) from code 28 and eleven from code 7. Code 8, the scaffold's code that the
lane ran before, sat at the window's lower edge, one code from errors. The trained codes
from the logic on the model replace this fixed code when they are built
(signoff/pending).

**Code 18 over 22 ns**, the run that the results table of the README names:

| figure | value |
|---|---|
| prbs_errors | 0 |
| prbs_bits | 272 (eight data streams, 34 words each; latencies 47 to 53 UI, bit positions 0 to 7 once each) |
| eye_height_mv, eye_width_ui (CTLE output) | 538.3 mVppd, 0.641 UI |
| lane power, lane energy | 244.5 mW, 15.28 pJ/bit |
| deserialiser share | 0.594 pJ/bit (its bench over 4 words inside the lane bench) |
| energy_pj_per_bit | 15.87 |
| cpu_s_per_bit | 4.87 (1714 CPU seconds for 352 simulated bits, two lanes at once on 8 cores) |

Code 17 over 22 ns gave the same counts (0 of 272), 539.0 mVppd and 0.641 UI.

The eye at the CTLE output moves a little with the code (535 to 542 mVppd over the
scan): the samplers' clock edges couple back into the CTLE's output through their
inputs. `cpu_s_per_bit` was 5.9 to 6.3 in the 15 ns passes, where seven or eight lanes
and their deserialiser benches shared the 8 cores.

A short run proves no low error rate: 160 or 272 bits without an error say nothing about
a rate, and ngspice's devices make no noise in a transient.
