# Sampler bench at the four corners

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
transient reaches: fast and slow ran with the bisection's retry (build/h4/so2_fast,
build/h4/so2_slow), typ with both retries, i.e. the bench as it stands (build/h4/so3_typ),
slow_cold with neither (build/h4/so_slow_cold: no transient failed in any of its nine
runs, so neither retry would have run there; it was not run again for lack of time).
Earlier runs of the same cell that do not count: build/h4/so_typ (the first bench; all
nine runs passed, worst 4.75 mV, the same figures as so3_typ except sample 8),
build/h4/so_slow (sample 1 ended with exit 127 after its figures, because its script
file was rewritten while it ran; the script now ends on one line that bash has read
before it runs), build/h4/so_fast (the nominal run failed on a transient that stopped
short; the retry came from it).

The cell is the one of this date: trim sign as docs/logic.md and docs/model.md (vos rises
with the code), master clock bias one VBE under the input common mode, 90 ohm master
loads, 65 ohm degeneration, DAC unit 1.5u.

The figures are the schematic's; none comes from the model.

## Rows

| row | limit | worst | where |
|---|---|---|---|
| offset_after_trim | at most 6 mV, 8 samples, typ slow slow_cold fast | 4.75 mV | typ_sample_7 |
| trim_range_up | at least 40 mV | 55 mV | slow (least of the four nominal runs) |
| trim_range_down | at least 40 mV | 57.5 mV | slow (least of the four nominal runs) |

## What the runs show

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
  An earlier signoff run of slow (build/h4/so_slow) ended at 32 where this one ends at 31:
  the same tie, with a bench whose bisection had not yet the retry below.
- Typ sample 8 failed in a first signoff run of this bench (build/h4/so2_typ): its first
  operating point, at zero input, was not found; the bench now starts that transient
  again from 1 mV of input (docs/notes/cml_sampler-bench-history.md), and the typ run
  below is the one after that change.
- One bisection transient stopped short with "timestep too small" (npn13G2, fast nominal,
  in an earlier run, build/h4/so_fast, which therefore failed); the bench now runs such a
  step once more with a 1 ps time step: retried_steps counts them (the same step of the
  fast nominal run here, which then succeeded; at typ sample 8 the search's restart; none elsewhere).
- Cost: about 90 s of one CPU a run on the shared machine (nine runs of a corner took
  14 minutes), most of it the 2 x (8 + 3 x 9) bisection transients with their operating
  points.

## Per run

### fast (run folder build/h4/so2_fast/spec/sampler)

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

### slow (run folder build/h4/so2_slow/spec/sampler)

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

### typ (run folder build/h4/so3_typ/spec/sampler)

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

### slow_cold (run folder build/h4/so_slow_cold/spec/sampler)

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
