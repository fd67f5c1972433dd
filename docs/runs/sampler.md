# Sampler bench at the four corners

The bench `sampler` (`benches/sampler/run.sh`, registered in signoff/obrix.toml) on the
schematic of `cells/cml_sampler.spice` (transistors with the cell's estimated wire loads;
nothing extracted), run on 2026-12-19 with

    signoff sim signoff/obrix.toml sampler --corner CORNER --out FOLDER -j 1

Nine runs a corner (one folder each under FOLDER/spec/sampler/; FOLDER was a scratch folder
that a clone does not have, and the tables below copy the figures that each run printed):
the nominal run, which the two trim range rows judge, and the eight mismatch samples,
seeds 1 to 8, which the offset_after_trim row judges. Each run is one ngspice session: the
trim search of the
sequencer (six steps, eight decisions a step with the input shorted at the CTLE's output
common mode), then the offset by bisection at the found code and at codes 32, 63 and 0
(the bench's header says how). The figures are the schematic's; none comes from the model.

Two cells were run. The cell as it stands has rsil master loads (96 ohm at typ, 133 ohm at
slow; the note "cml_sampler: half-clocked regeneration gain at slow" says why); the
earlier cell of the same date had 90 ohm rppd master loads, and its runs are kept below.
Every other device, the DAC and the bench script are the same in both; the
demultiplexer input stage that loads q, which the bench takes from the demultiplexer's cell
at run time, was being edited in the same tree between and during these runs (a redesign
of it that was then set aside; the demultiplexer cell is again the committed one).
`bash benches/cml_sampler/gain.sh CORNER RUNDIR` with the committed demultiplexer gives
the same half-clocked gains as the hand deck that was run during those edits (below,
"Regeneration gain").

## The cell with the preamplifier (2026-12-22)

cml_sampler with its preamplifier (the cell's header; docs/notes/cml_sampler-search-pace.md,
Fix), the bench with the search at the logic's pace, on the working tree of the commit that
brings the preamplifier:

    signoff sim signoff/obrix.toml sampler -j 3 --out FOLDER

(the 36 runs, three at a time, on a machine running five to eight other ngspice processes).
Schematic figures, as signoff printed them:

| corner | trim_up_mv / trim_down_mv (nominal) | offset_after_trim_mv, 8 samples | hysteresis_after_trim_mv, 8 samples | trim_code, 8 samples | bench_cpu_s |
|---|---|---|---|---|---|
| typ | 62.75 / 65.75 | 0 to 2.0 | 9.125 to 9.875 | 28 to 35 | 107 to 127 |
| slow | 68.5 / 71 | 0.125 to 2.25 | 9.0 to 9.875 | 28 to 38 | 108 to 136 |
| slow_cold | 66.5 / 70.25 | 0.25 to 2.0 | 8.125 to 8.875 | 28 to 35 | 117 to 145 |
| fast | 58 / 60.75 | 0.125 to 2.375 | 10.375 to 11.5 | 28 to 35 | 119 to 144 |

Rows: offset_after_trim and offset_after_trim_paced met, 2.375 mV at fast sample 5 (32
values from 0 to 2.375); trim_range_up met, 58 mV at fast; trim_range_down met, 60.75 mV
at fast. weak_decisions 0 in every run but the slow nominal run's and one slow sample's, 1 each.
The runs' CPU: about 4300 s for the 36 (from the per-run figures above), against 4322 in the whole run on 9e91e9f.
The same bench by hand with the seeds 9 to 16 at each corner, on the cell with 44 ohm base
resistors in place of its 100 ohm (not run on the cell as committed): 31 of 32 runs to their
end, offset after trim 0.125 to 2.75 mV; fast seed 10 stopped in its search with "Timestep
too small" (docs/notes/cml_sampler-preamp.md).

## A shorter search start and shorter bisection steps (2026-12-21)

The bench's search now starts after 4 clock periods instead of 16, and each bisection step
is a 0.37 ns transient instead of 0.62 ns (the input steps at 180..190 ps, sampled at the
crossing at 250 ps, read at 360 ps; before at 430..440, 500 and 610 ps), both still at the 5
ps step (benches/sampler/run.sh, "Cuts"). Schematic figures; cml_sampler as on main at
bd8c5cf. CPU is user time (`/usr/bin/time`, and each run's bench_cpu_s), one run at a time,
other simulations on the machine (load average 4 to 6.5 on 8 cores).

**Where a sample's time went** (the bench of bd8c5cf through signoff, below; each
session's share from its files' times): the search session about 9.5 s of a sample's 21
(its transient 78 clock periods at the 5 ps step, 1952 time points and about 7250 Newton
iterations, then the two states' operating points by gmin stepping, 0.7 s), each of the two
state sessions about 5.5 s (0.5 s reading and expanding the deck, its operating point from
the .nodeset, then 8 bisection steps of 0.62 ns at the 5 ps step). The nominal run does the
same with eight states. So the 5 ps step over the search's 9.75 ns and the 16 or 72 steps of
0.62 ns are the time.

**The candidates** (scratch copies of the bench's script with the settings of each row, by
hand on the nine headers and cell files of the typ run of bd8c5cf below, with `rusage all`
in each session; scratch folders):

| change | nominal run | the 8 samples | CPU s, nominal / samples |
|---|---|---|---|
| none (the run below) | - | - | 71.7 / 21.1 to 31.1 |
| search at a 10 ps step, start after 4 periods | stopped: "Timestep too small" in xs.xqmd1 (an npn13G2 of the sampler) | all 8 stopped the same way, 0.64 to 5.0 ns into the search, each just after a pause (an `alter` of the trim pins and `resume`) | - |
| bisections at a 10 ps step, 0.37 ns each | trim_up 61 and trim_down 63.5 mV (one step from 61.5 and 64) | sample 3 stopped ("Timestep too small" in xl.xdb.xq2, the demultiplexer's input stage, 259 ps into a step); samples 6 and 7 one bisection step apart (offset 1.875 and 4.625 mV for 2 and 4.75, hysteresis 7 for 7.125); the others the same | 38.1 / 14.7 to 16.0 |
| start after 4 periods, bisections 0.37 ns, both at 5 ps (kept) | trim_down 63.75 mV for 64, the rest the same | every figure the same | 42.2 / 16.2 to 22.0 |

The kept row's search took 1652 time points and about 6150 Newton iterations a session (1952
and 7255 before), each state session's 8 steps 712 points and 2507 iterations.

**Before and after through signoff.** `signoff sim signoff/obrix.toml sampler --corner typ
-j 1 --out build/signoff/h-deser-sampler-typ-before` with the bench of bd8c5cf and `...
--out build/signoff/h-deser-sampler-typ-after` with this one (folders scratch, not kept):

| run | figures before (bd8c5cf) | after | bench_cpu_s before / after |
|---|---|---|---|
| typ (nominal) | offset_after_trim 1.875, trim_up 61.5, trim_down 64, raw_offset 0.25, trim_code 31, offset_at_0 -63.75, offset_at_63 61.75, hysteresis 7, cal_fail 0, weak_decisions 0 | the same but trim_down 63.75 and offset_at_0 -63.5 | 71.7 / 51.4 |
| typ_sample_1 | offset 0, code 31, hysteresis 7.125 | the same | 21.1 / 24.3 |
| typ_sample_2 | offset 4.125, code 32, hysteresis 7.25 | the same | 25.4 / 19.3 |
| typ_sample_3 | offset 2, code 30, hysteresis 7.125 | the same | 22.7 / 17.0 |
| typ_sample_4 | offset 1.5, code 31, hysteresis 7.375 | the same | 21.9 / 20.5 |
| typ_sample_5 | offset 0.5, code 32, hysteresis 7.125 | the same | 22.0 / 21.6 |
| typ_sample_6 | offset 2, code 38, hysteresis 7.125 | the same | 23.9 / 22.7 |
| typ_sample_7 | offset 4.75, code 24, hysteresis 7.125 | the same | 31.1 / 18.9 |
| typ_sample_8 | offset 0.125, code 31, hysteresis 7 | the same | 26.5 / 22.5 |

(mV; cal_fail 0 and weak_decisions 0 in every run.) Every search step of the nine runs, with
its count of ones, is the same, so every code; of the 24 bisected thresholds 23 are the same
and one, the nominal run's at code 0 after ones, is 55.75 mV against 56.25 (one step of its
0.5 mV bisection). The rows: offset_after_trim 4.75 mV (sample 7) both, trim_range_up 61.5
mV both, trim_range_down 63.75 against 64 mV. The whole command: 214.8 against 262.7 CPU s
of user time (18 % less; 220.8 and 267.7 s wall), the sum of the runs' bench_cpu_s 218.2
against 266.3. At that share the 36 runs of e0837a8 (812 CPU s) come to about 665: its share
of about 400 CPU s in a whole run of about 12,000 (what CI's 30 minutes on 8 cores hold,
with some margin) is not met. What is left is the search's 60 clock periods of six steps
(two flushed and NDEC = 8 counted decisions each, as the sequencer does) at the 5 ps step
that the sampler's npn13G2 needs, and each state's 8 steps; a shorter search would no longer
be the sequencer's, and fewer or coarser bisection steps would move the figures. slow,
slow_cold and fast were not run with the change.


## Rows (the cell as it stands)

| row | limit | worst | where |
|---|---|---|---|
| offset_after_trim | at most 6 mV, 8 samples, typ slow slow_cold fast | 4.75 mV | typ_sample_7 (of the runs at slow, typ, slow_cold, fast) |
| trim_range_up | at least 40 mV | 59.5 mV | slow_cold (least of the nominal runs of slow, typ, slow_cold, fast) |
| trim_range_down | at least 40 mV | 62 mV | slow_cold (least of the nominal runs of slow, typ, slow_cold, fast) |

## Slow again, 2026-12-20 (the cell as it stands)

    signoff sim signoff/obrix.toml sampler --corner slow --out FOLDER -j 1

run from the project root at 23:39 on 2026-12-19, done about 19 minutes later on a shared
machine (load about 12 on 8 cores), with cells/cml_demux4.spice as committed (the stage
that the bench took from it, five lines, was the same in all nine runs). Exit 0; signoff's
lines: "row offset_after_trim, met on the schematic: 3.5 mV (at most 6) at slow sample 6;
8 values from 0.125 to 3.5", "row trim_range_up, met on the schematic: 61.75 mV (at least
40) at slow", "row trim_range_down, met on the schematic: 64.5 mV (at least 40) at slow".
Every figure of every run (the eight columns of the table below, the nominal run and the
samples 1 to 8) is the same as in the earlier run of slow in "Per run (the cell as it
stands)": offset after trim 0.125 mV nominal and 0.125 to 3.5 mV over the samples, trim
range 61.75 / 64.5 mV nominal and at least 59.75 / 61.25 mV over the samples, weak
decisions 0 nominal and 1 to 4 a sample, no calibration failure, no retried step.

## Regeneration gain, the same day's command

    bash benches/cml_sampler/gain.sh CORNER RUNDIR

(schematic, 2026-12-19; the sampler bench's circuit at code 32; the script's header says
how it finds the balanced state and what it prints; a few CPU seconds a corner). The cell
as it stands, and the cell with 90 ohm rppd master loads (commit 49ea9c7's
cells/cml_sampler.spice put in place of the cell, the same script):

| corner | master_gain | slave_gain | rl_m (ohm) | min_master_v (V) | min_q_v (V) | rppd cell: master_gain | min_master_v (V) |
|---|---|---|---|---|---|---|---|
| typ | 1.371 | 2.743 | 95.4 | 0.127 | 0.373 | 1.292 | 0.122 |
| slow | 1.247 | 2.008 | 132.7 | 0.092 | 0.319 | 0.911 | 0.034 |
| slow_cold | 1.258 | 2.882 | 92.3 | 0.090 | 0.325 | 1.322 | 0.104 |
| fast | 1.491 | 3.545 | 70.8 | 0.120 | 0.417 | 1.750 | 0.142 |

The joins carried at most 0.12 uA (ij_m) in every run. Master tail node (tm): 0.523,
0.559, 0.334, 0.529 V. The variants of the note "cml_sampler: half-clocked regeneration
gain at slow" (the cell with XRLMP and XRLMN at l=38u, and at l=33.714u, the same
script), and `bash benches/cml_sampler/stress.sh slow RUNDIR` on each (2026-12-20):

| master loads | rl_m at typ (ohm) | master_gain typ / slow / slow_cold / fast | VBC at slow, case hi | case lane |
|---|---|---|---|---|
| l=38u | 109.3 | 1.570 / 1.429 / 1.441 / no operating point (NaN) | 0.333 V (XQMD1) | 0.315 V (XQML1) |
| l=33.714u | 97.4 | 1.399 / 1.273 / 1.284 / 1.521 | 0.301 V (XQMD1) | 0.285 V (XQML1) |
| l=33u (the cell) | 95.4 | 1.371 / 1.247 / 1.258 / 1.491 | 0.296 V (XQMD1) | 0.280 V (XQML1) |

The last row's stress figures are the cell's own run of stress.sh at slow that day; its
other corners gave the figures in the cell's header (the same as the stress runs of
2026-12-19).

## What the runs of the cell as it stands show

- The trim range at slow grew with the master loads: up 61.75 mV and down 64.5 mV in the
  nominal run (55 and 57.5 mV with the rppd loads); 61.5 and 64 mV at typ (60 and 62.5 mV
  before), 59.5 and 62 mV at slow_cold (60.5 and 62.5 mV before), 63.25 and 64.5 mV at
  fast (65.5 and 67 mV before), so slow_cold is now the least. The DAC is unchanged and
  the nominal run has no mismatch; why the range grew at slow with the master's load was
  not examined. The least over the samples: 59.75 / 61.25 mV at slow, 59 / 60.25 mV at
  typ, 57.25 / 58 mV at slow_cold, 60.25 / 61.25 mV at fast.
- Offset after trim: at most 3.5 mV at slow (sample 6; 3.0 mV before), 4.75 mV at typ
  (sample 7, as before), 3.875 mV at slow_cold (sample 2; 2.75 mV before), 4.5 mV at fast
  (sample 7; 4.125 mV before). As with the earlier cell it is set by the self-heating
  memory during the search, not by the code step: the hysteresis at the found code is 6.9
  to 7.75 mV at slow, typ and slow_cold, and 8.25 to 8.6 mV at fast (7.1 to 7.5 mV there
  before: the master's gain at fast fell from 1.75 to 1.49 with its load; the cause of the
  rise was not examined further).
- Weak decisions (|q_p - q_n| under 50 mV at the read instant) at slow: 0 in the nominal
  run and 1 to 4 a sample (4 to 6 a run before); none at typ, slow_cold or fast. The bench
  counts the bisection's decisions too, whose last steps put the input within a fraction
  of a mV of the threshold; which decisions were the weak ones was not examined.
- No run reported a calibration failure; every raw offset (-12.75 to +13.5 mV) lies well
  inside the trim range. No transient was retried (retried_steps 0 in every run).
- Every run loaded q with the same demultiplexer input stage line, which the bench takes
  from the demultiplexer's cell at run time (one demux_in.body in all the runs of the cell
  as it stands); that cell was being edited in the same tree during these runs, so the
  stage's subcircuit may differ between corners.

## Per run (the cell as it stands)

### slow (`--corner slow`, 2026-12-19)

| run | offset_after_trim_mv | raw_offset_mv | trim_code | trim_up_mv | trim_down_mv | hysteresis_after_trim_mv | weak_decisions | retried_steps |
|---|---|---|---|---|---|---|---|---|
| slow | 0.125 | 0 | 32 | 61.75 | 64.5 | 7.25 | 0 | 0 |
| slow_sample_1 | 0.125 | 2.5 | 31 | 65.25 | 67.5 | 7.75 | 1 | 0 |
| slow_sample_2 | 3.375 | -5.5 | 33 | 59.75 | 62 | 7.25 | 1 | 0 |
| slow_sample_3 | 1.375 | 6.75 | 28 | 60 | 61.25 | 7 | 1 | 0 |
| slow_sample_4 | 0.25 | 0.25 | 32 | 59.75 | 62.25 | 7.375 | 4 | 0 |
| slow_sample_5 | 1.875 | 0.25 | 31 | 60.75 | 62.25 | 7.5 | 1 | 0 |
| slow_sample_6 | 3.5 | -12.75 | 40 | 61.25 | 66 | 7.625 | 2 | 0 |
| slow_sample_7 | 2.25 | 13.5 | 24 | 60 | 62.75 | 6.875 | 1 | 0 |
| slow_sample_8 | 0.5 | 3 | 31 | 61.25 | 65.25 | 7.125 | 1 | 0 |

### typ (`--corner typ`, 2026-12-19)

| run | offset_after_trim_mv | raw_offset_mv | trim_code | trim_up_mv | trim_down_mv | hysteresis_after_trim_mv | weak_decisions | retried_steps |
|---|---|---|---|---|---|---|---|---|
| typ | 1.875 | 0.25 | 31 | 61.5 | 64 | 7 | 0 | 0 |
| typ_sample_1 | 0 | 2 | 31 | 66 | 68 | 7.125 | 0 | 0 |
| typ_sample_2 | 4.125 | -4 | 32 | 59.5 | 62 | 7.25 | 0 | 0 |
| typ_sample_3 | 2 | 5.75 | 30 | 59.75 | 60.25 | 7.125 | 0 | 0 |
| typ_sample_4 | 1.5 | 0.75 | 31 | 60 | 61.5 | 7.375 | 0 | 0 |
| typ_sample_5 | 0.5 | 0.5 | 32 | 60.75 | 62 | 7.125 | 0 | 0 |
| typ_sample_6 | 2 | -10.75 | 38 | 62 | 65.25 | 7.125 | 0 | 0 |
| typ_sample_7 | 4.75 | 11.25 | 24 | 59 | 61.25 | 7.125 | 0 | 0 |
| typ_sample_8 | 0.125 | 2.25 | 31 | 61 | 64.75 | 7 | 0 | 0 |

### slow_cold (`--corner slow_cold`, 2026-12-19)

| run | offset_after_trim_mv | raw_offset_mv | trim_code | trim_up_mv | trim_down_mv | hysteresis_after_trim_mv | weak_decisions | retried_steps |
|---|---|---|---|---|---|---|---|---|
| slow_cold | 2 | 0.25 | 31 | 59.5 | 62 | 6.875 | 0 | 0 |
| slow_cold_sample_1 | 2 | 2 | 32 | 64.5 | 66 | 7.125 | 0 | 0 |
| slow_cold_sample_2 | 3.875 | -4 | 32 | 58 | 59.75 | 7.25 | 0 | 0 |
| slow_cold_sample_3 | 1.875 | 5.75 | 30 | 58.25 | 58 | 7 | 0 | 0 |
| slow_cold_sample_4 | 1.125 | 1 | 32 | 57.75 | 58.25 | 7.25 | 0 | 0 |
| slow_cold_sample_5 | 1.25 | 0.75 | 31 | 58.5 | 59.5 | 7.125 | 0 | 0 |
| slow_cold_sample_6 | 1.75 | -10.25 | 38 | 59 | 63.25 | 6.875 | 0 | 0 |
| slow_cold_sample_7 | 3.25 | 10.25 | 25 | 57.25 | 59 | 6.875 | 0 | 0 |
| slow_cold_sample_8 | 0.625 | 1.5 | 31 | 59.25 | 62.75 | 7 | 0 | 0 |

### fast (`--corner fast`, 2026-12-19)

| run | offset_after_trim_mv | raw_offset_mv | trim_code | trim_up_mv | trim_down_mv | hysteresis_after_trim_mv | weak_decisions | retried_steps |
|---|---|---|---|---|---|---|---|---|
| fast | 1.625 | 0 | 31 | 63.25 | 64.5 | 8.25 | 0 | 0 |
| fast_sample_1 | 0 | 1.5 | 31 | 68 | 69.25 | 8.375 | 0 | 0 |
| fast_sample_2 | 3.5 | -3.5 | 32 | 61.5 | 62.75 | 8.625 | 0 | 0 |
| fast_sample_3 | 1.625 | 5.25 | 30 | 61.25 | 61.25 | 8.5 | 0 | 0 |
| fast_sample_4 | 1.25 | 0.5 | 31 | 61.75 | 62.25 | 8.625 | 0 | 0 |
| fast_sample_5 | 0.5 | 0.5 | 32 | 62.75 | 62.75 | 8.375 | 0 | 0 |
| fast_sample_6 | 2.75 | -9.25 | 35 | 63.5 | 66.25 | 8.375 | 0 | 0 |
| fast_sample_7 | 4.5 | 9 | 25 | 60.25 | 61.25 | 8.375 | 0 | 0 |
| fast_sample_8 | 0.125 | 1.5 | 31 | 62.75 | 65.75 | 8.25 | 0 | 0 |

## The earlier cell: 90 ohm rppd master loads (record of its runs)

The record as it was written for that cell; its figures are not those of the cell as it
stands.

The bench `sampler` (`benches/sampler/run.sh`, registered in signoff/obrix.toml) on the
schematic of `cells/cml_sampler.spice` (transistors with the cell's estimated wire loads;
nothing extracted), run on 2026-12-19 with

    signoff sim signoff/obrix.toml sampler --corner CORNER -j 1 --out FOLDER

Run folders (FOLDER/spec/sampler/, one folder a run: the nominal run, which the two trim
range rows judge, and the eight mismatch samples, seeds 1 to 8, which the
offset_after_trim row judges). Each run is one ngspice session: the trim search of
docs/logic.md (six steps, eight decisions a step with the input shorted at the CTLE's
output common mode), then the offset by bisection at the found code and at codes 32, 63
and 0 (the bench's header says how).

The bench changed twice during these runs, each time in a retry that only a failed
transient reaches: fast and slow ran with the bisection's retry, typ with both retries,
i.e. the bench as it stands, slow_cold with neither (no transient failed in any of its
nine runs, so neither retry would have run there; it was not run again for lack of time).
Earlier runs of the same cell that do not count: a first run of typ (the first bench; all
nine runs passed, worst 4.75 mV, the same figures as the typ run below except sample 8),
a first run of slow (sample 1 ended with exit 127 after its figures, because its script
file was rewritten while it ran; the script now ends on one line that bash has read
before it runs), a first run of fast (the nominal run failed on a transient that stopped
short; the retry came from it).

The cell is the one of this date: trim sign as docs/logic.md and docs/model.md (vos rises
with the code), master clock bias one VBE under the input common mode, 90 ohm master
loads, 65 ohm degeneration, DAC unit 1.5u.

The figures are the schematic's; none comes from the model.

### Rows

| row | limit | worst | where |
|---|---|---|---|
| offset_after_trim | at most 6 mV, 8 samples, typ slow slow_cold fast | 4.75 mV | typ_sample_7 |
| trim_range_up | at least 40 mV | 55 mV | slow (least of the four nominal runs) |
| trim_range_down | at least 40 mV | 57.5 mV | slow (least of the four nominal runs) |

### What the runs show

- The trim range is least at slow (the lane's bias block gives the sampler 84 uA there,
  against 101 uA at typ and 123 uA at fast): up 55 mV and down 57.5 mV in the nominal run.
- The offset left after trim is not set by the code step (about 1.9 mV at typ, half of it
  at most for a perfect search) but by the sampler's self-heating memory during the
  search: with the input shorted and no noise, every decision of a step has the same
  sign, and a run of such steps warms the transistors that hold that decision
  (docs/notes/cml_sampler-thermal-memory.md), so a later trial code near the balance point
  is decided the way the earlier ones were. Example: fast sample 2 (vos -4.25 mV at code
  32, about 2.1 mV a code) kept code 32 and then cleared 48, 40, 36, 34 and 33, all with
  eight ones, though vos(33) is about -2.1 mV; it ended at 32 with 4.1 mV left. The
  hysteresis that the bisection measures at the found code (half the difference of the
  thresholds after a long run of ones and of zeros) is 6.5 to 7.6 mV at every corner.
- Weak decisions (|q_p - q_n| under 50 mV at the read instant) appear only at slow, 4 to 6
  a run: the master's half-clocked loop gain is below 1 there
  (docs/notes/cml_sampler-regeneration.md).
- No run reported a calibration failure; every raw offset (-15.8 to +17 mV, at slow)
  lies well inside the trim range.
- The nominal runs (no mismatch) have vos(32) = 0 within the bisection's resolution, as
  the symmetric cell must; their search ends at 31 or 32, since at zero offset the
  decisions at code 32 are set by the operating point's latched state, not by an input.
  The first signoff run of slow ended at 32 where this one ends at 31:
  the same tie, with a bench whose bisection had not yet the retry below.
- Typ sample 8 failed in an earlier signoff run of typ: its first
  operating point, at zero input, was not found; the bench now starts that transient
  again from 1 mV of input (docs/notes/cml_sampler-bench-history.md), and the typ run
  below is the one after that change.
- One bisection transient stopped short with "timestep too small" (npn13G2, fast nominal,
  in the first run of fast, which therefore failed); the bench now runs such a
  step once more with a 1 ps time step: retried_steps counts them (the same step of the
  fast nominal run here, which then succeeded; at typ sample 8 the search's restart; none elsewhere).
- Cost: about 90 s of one CPU a run on the shared machine (nine runs of a corner took
  14 minutes), most of it the 2 x (8 + 3 x 9) bisection transients with their operating
  points.

### Per run

#### fast (`--corner fast`, 2026-12-19)

| run | offset_after_trim_mv | raw_offset_mv | trim_code | trim_up_mv | trim_down_mv | hysteresis_after_trim_mv | weak_decisions | retried_steps |
|---|---|---|---|---|---|---|---|---|
| fast | 1.625 | 0 | 31 | 65.5 | 67 | 7.25 | 0 | 1 |
| fast_sample_1 | 1.625 | 0 | 31 | 70 | 72 | 7.25 | 0 | 0 |
| fast_sample_2 | 4.125 | -4.25 | 32 | 64.25 | 65.75 | 7.5 | 0 | 0 |
| fast_sample_3 | 1.75 | 5.25 | 30 | 64 | 63.75 | 7.375 | 0 | 0 |
| fast_sample_4 | 0.625 | 1.25 | 31 | 64 | 64.75 | 7.5 | 0 | 0 |
| fast_sample_5 | 0.375 | 0.5 | 32 | 65 | 66 | 7.25 | 0 | 0 |
| fast_sample_6 | 1.625 | -8.5 | 35 | 66 | 68.75 | 7.25 | 0 | 0 |
| fast_sample_7 | 0.25 | 7.75 | 28 | 62.25 | 64.25 | 7.125 | 0 | 0 |
| fast_sample_8 | 0.875 | 1 | 31 | 65 | 68.5 | 7.25 | 0 | 0 |

#### slow (`--corner slow`, 2026-12-19)

| run | offset_after_trim_mv | raw_offset_mv | trim_code | trim_up_mv | trim_down_mv | hysteresis_after_trim_mv | weak_decisions | retried_steps |
|---|---|---|---|---|---|---|---|---|
| slow | 1.875 | 0 | 31 | 55 | 57.5 | 7 | 4 | 0 |
| slow_sample_1 | 2.125 | 5.75 | 30 | 59.75 | 60.5 | 7.5 | 4 | 0 |
| slow_sample_2 | 3 | -10.75 | 40 | 51.75 | 55.75 | 7.125 | 4 | 0 |
| slow_sample_3 | 2.625 | 9.5 | 25 | 53.5 | 53.75 | 6.75 | 5 | 0 |
| slow_sample_4 | 0.875 | 5 | 30 | 53.5 | 54.25 | 7.25 | 6 | 0 |
| slow_sample_5 | 1.375 | 0.25 | 31 | 54 | 55 | 7 | 5 | 0 |
| slow_sample_6 | 1 | -15.75 | 40 | 54.5 | 59 | 6.875 | 5 | 0 |
| slow_sample_7 | 0.625 | 17 | 22 | 53.75 | 55.5 | 6.5 | 6 | 0 |
| slow_sample_8 | 1.125 | 3 | 31 | 54.25 | 58 | 6.75 | 5 | 0 |

#### typ (`--corner typ`, 2026-12-19)

| run | offset_after_trim_mv | raw_offset_mv | trim_code | trim_up_mv | trim_down_mv | hysteresis_after_trim_mv | weak_decisions | retried_steps |
|---|---|---|---|---|---|---|---|---|
| typ | 0.25 | 0.25 | 32 | 60 | 62.5 | 7.375 | 0 | 0 |
| typ_sample_1 | 0.25 | 1.5 | 31 | 64.75 | 66.25 | 7.375 | 0 | 0 |
| typ_sample_2 | 2 | -5.75 | 36 | 58 | 60.25 | 7.625 | 0 | 0 |
| typ_sample_3 | 0.75 | 6.75 | 28 | 58.5 | 58.5 | 7.375 | 0 | 0 |
| typ_sample_4 | 0.75 | 3 | 31 | 58.75 | 59.5 | 7.625 | 0 | 0 |
| typ_sample_5 | 1.25 | 0.25 | 31 | 59.5 | 60 | 7.375 | 0 | 0 |
| typ_sample_6 | 1.25 | -11 | 38 | 60 | 63.75 | 7.375 | 0 | 0 |
| typ_sample_7 | 4.75 | 10.5 | 24 | 57.75 | 59.5 | 7.375 | 0 | 0 |
| typ_sample_8 | 0.5 | 1.5 | 31 | 59.5 | 63.25 | 7.375 | 0 | 1 |

#### slow_cold (`--corner slow_cold`, 2026-12-19)

| run | offset_after_trim_mv | raw_offset_mv | trim_code | trim_up_mv | trim_down_mv | hysteresis_after_trim_mv | weak_decisions | retried_steps |
|---|---|---|---|---|---|---|---|---|
| slow_cold | 2 | 0 | 31 | 60.5 | 62.5 | 6.625 | 0 | none |
| slow_cold_sample_1 | 1.25 | 0.75 | 31 | 65 | 67 | 6.875 | 0 | none |
| slow_cold_sample_2 | 2.75 | -4.75 | 33 | 58.5 | 61 | 6.875 | 0 | none |
| slow_cold_sample_3 | 1.5 | 6 | 28 | 59.25 | 58.5 | 6.625 | 0 | none |
| slow_cold_sample_4 | 0.125 | 2.25 | 31 | 58.75 | 58.75 | 7 | 0 | none |
| slow_cold_sample_5 | 1.375 | 0.5 | 31 | 59.25 | 60.5 | 6.75 | 0 | none |
| slow_cold_sample_6 | 2.25 | -10 | 38 | 59.75 | 63.5 | 6.625 | 0 | none |
| slow_cold_sample_7 | 1 | 9 | 28 | 57.75 | 60.25 | 6.625 | 0 | none |
| slow_cold_sample_8 | 0.75 | 0.75 | 32 | 60 | 63.75 | 6.625 | 0 | none |
