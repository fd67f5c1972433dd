# Bench blocks: the lane's blocks at each corner, and the model on them

The bench `blocks` (benches/blocks/run.sh) on the schematic (transistors with the estimated
wire loads of levels/lane.spice and the cells; nothing extracted), run through
`signoff sim signoff/obrix.toml blocks --corner CORNER` on 2026-12-19 on the cells of the
working tree of that hour. No mismatch. Block figures come from ngspice; the rows marked
(model) come from the model (build/bin/obrix-model run) fed with that corner's parameter
file (model.params in the run folder).

Every deck's operating point now comes from the power-down state (an op with the bias
block's `en` low, `en` rising in an 80 ns transient with the clocks still, its last point as
.nodeset of the deck with `en` high: docs/notes/blocks-power-down-op.md), the same at every
corner.

Two states of the script ran:
- state A (typ and fast): one settle deck for the front-end part (at boost 7) whose
  .nodeset held the lane's nodes only; front-end decks fe_ac, noise_fe, pulse_a/pulse_b of
  four codes each.
- state B (the script as it now stands; slow, and the fault runs): one settle deck a boost
  code for the front-end part (fe_c0_pd .. fe_c7_pd), each deck of the front end one code
  (fe_ac_b0..7, noise_fe_b0..7, pulse_c0..7), and the .nodeset of every node of the settle
  deck for the decks on the same bench lines (the lane's nodes alone for pulse and sat).
  The interpolator and offset decks are the same in both states.
Typ and fast were not rerun in state B (time); they ran on the same decks for the
interpolator, offsets, sat and noise_ck.

Run folders:
- typ: build/signoff/obrix.sim.blocks/spec/blocks/typ (state A, 10:06 to 10:19 UTC);
- fast: a scratch folder, not kept (state A, 10:13 to 10:26 UTC);
- slow: a scratch folder, not kept (state B, 10:29 to 10:52 UTC; exit 1 at the
  interpolator's measurement, see "slow and slow_cold" below; earlier attempts at slow were
  stopped, the last of them in a scratch folder, not kept);
- slow_cold: not run (see below).

## Figures (schematic; rows marked (model) from the model)

| figure | row | typ | slow | slow_cold | fast |
|---|---|---|---|---|---|
| ctle_boost_db | min 14 | 18.02 | 15.63 | not run | 19.93 |
| return_loss_db (least, 10 MHz to 8 GHz, over the 8 codes) | min 8 | 9.07 | 8.67 | not run | 9.44 |
| op_ivcc_change_pct (fe_ac's op against its settled state) | | 0.027 | 0.47 | not run | 0.0028 |
| pi_monotonic | min 1 | 1 | no figure (below) | not run | 1 |
| pi_inl_deg | max 16 | 5.51 | no figure (below) | not run | 7.88 |
| pi_dnl_deg | | 4.57 | | not run | 2.80 |
| pi_delay_min_s / max_s | | 29.7 / 152.9 ps | | not run | 24.8 / 148.4 ps |
| clk_t0_s | | 50.33 ps | | not run | 50.33 ps |
| ckd_swing_min_v | | 0.475 | | not run | 0.577 |
| pulse peak at full swing, codes 0 / 7 | | 0.134 / 0.531 V | 0.133 / 0.452 V | not run | 0.150 / 0.562 V |
| CTLE output at full steering (DC sweep, boost 7) | | +-0.369 V | +-0.309 V | not run | +-0.429 V |
| offset at trim 0 / 32 / 63 (mV) | | -66.80 / 0.59 / 67.19 | -61.33 / 0.00 / 61.13 | not run | -67.19 / -1.56 / 67.58 |
| hysteresis at trim 32 (half the thresholds' difference) | | 9.38 mV | 6.84 mV | not run | 7.62 mV |
| line fit's largest residual at the measured codes | | 0.45 mV | 0.58 mV | not run | 1.88 mV |
| noise_mv_rms (1 MHz to 40 GHz, top code) | | 1.974 | | not run | 2.401 |
| noise to 100 GHz, top code | | 2.056 | | not run | 2.538 |
| rj_clk_s_rms | | 0.244 ps | | not run | 0.333 ps |
| rj_tx_s_rms (assumed) | | 0.625 ps | 0.625 ps | | 0.625 ps |
| latency_ui (structure) | | 25 | 25 | | 25 |
| jtol_1mhz_uipp (model) | min 0.3 | 0.750 | no figure | not run | 0.8125 |
| model_rj_ui_rms (model) | min 0.01 | 0.01074 | no figure | not run | 0.01133 |
| model_noise_mv_rms (model) | | 1.974 | | not run | 2.401 |
| lock_time_us (model) | max 100 | 46.90 | | not run | 46.90 |
| hmargin_ui (model) | | 0.469 | | not run | 0.531 |
| model_margin_mv (model) | | 197.4 | | not run | 232.7 |
| trained codes (model): trims de/do/ee/eo, data, edge, boost | | 31 31 31 31, 51, 3, 7 | | not run | 32 32 32 32, 51, 3, 7 |
| CPU seconds of the bench's ngspice runs (blocks_cpu_s) | | 949.8 | 3153 (the decks that ran) | | 1030.9 |

Every locked row is met at typ and fast (signoff's own lines: "row ctle_boost, met on the
schematic: 18.0185 dB (at least 14) at typ", and so on for pi_monotonic, pi_inl,
return_loss, jtol_1mhz and model_rj; the same at fast).

## CPU seconds a deck (cpu.txt of each run folder)

| deck | typ | fast | before (slow, the bench's first whole run) |
|---|---|---|---|
| settle decks fe_ac_pd, pi_op_pd, off_op_pd | 9.1, 19.7, 7.3 | 7.1, 17.5, 5.7 | (seeds: 5.8) |
| fe_ac | 8.7 | 7.6 | 34.8 |
| interpolator pi_0..pi_3 (16 codes each) | 126 to 132, 519 in all | 116 to 136, 495 in all | 455 to 515, 1922 in all |
| offsets off_0..off_5 (one search each) | 23 to 40, 189 in all | 31 to 48, 244 in all | 167 to 234 a code, 586 in all |
| pulse_a, pulse_b | 103, 81 | 127, 105 | 104, 128 |
| sat | 3.2 | 9.4 | 4.7 |
| noise_fe, noise_ck | 7.4, 2.5 | 10.7, 3.4 | 43.0, 34.8 |
| the bench | 949.8 | 1030.9 | 2864 |

The interpolator costs less by its largest step (4 ps instead of 1 ps) and by operating
points started from the settled state; each code is still one fresh transient (the stepped
codes did not give the curve: docs/notes/blocks-pi-code-step.md). The offsets cost less by
their operating points (the same 9 bisection steps at 2 ps). The bench is still about
1000 CPU s a corner at typ and fast, not the few hundred that signoff's many runs of it
want; the interpolator's 64 operating points (about 5 CPU s each, gmin stepping) and the
pulse decks (2 ps largest step over 6.2 ns) are the most of what is left.

## The interpolator's largest step against the method before

Codes 0 to 15 at typ, one fresh transient a code at a largest step of 1 ps (the method
before) and of 4 ps (the bench's now), the same part and .nodeset (scratch decks fr_t1 and
fr_t4, folder not kept, schematic, the cells of about 10:00 UTC): the delays differ by
0.26 ps at most (0.76 deg, code 15). Codes 16 to 63 were not compared at 1 ps (the
comparison cost 210 CPU s a deck of 16 codes and the machine's time went to the corners).

## slow and slow_cold

In state A at slow, the operating points of deck fe_ac from the settled state's .nodeset
failed dynamic and true gmin stepping at every boost code but the first and fell back to
source stepping (the run of 10:13 UTC, stopped and restarted in state B). In state B at
slow, they still do (scratch decks, folder not kept: an op of the front-end part at boost 0
from its own settled state converged only by source stepping, 25 CPU s, with the settle
deck run for 80, 200 or 400 ns; its vcc current 23.61 mA against 23.63 mA in the settled
state, so the solution found is that state). The bench at slow is therefore robust
(every op converges) but slow: its front-end decks took 35 to 93 CPU s each (fe_ac_b0..7,
559 in all), the offsets 506, the pulse decks 396, and the interpolator decks 339 to 436 CPU s each (1590 in all; some codes' ops by
source stepping). The run then stopped: pi_curve.awk found code 46's delay at -0.24 ps, an
I-clock crossing missed by the deck's measure at 4 ps steps (the crossing searched from
exactly one period before the clock's crossing, a fraction of a step after the search's
start). The deck now searches from 10 ps earlier and moves the crossing on by one period
when it lies a whole period or more before (benches/blocks/run.sh, section 3; checked on
codes 0 and 46 at typ, scratch deck, not kept: 29.75 ps, as before, and 120.0 ps); slow was not
rerun after that, so slow has no interpolator, noise or model figure here. Its block figures
that ran: ctle_boost_db 15.63, return_loss_db 8.67 (the same as the bench's first run on the
cells of 08:59), the offsets, pulse and DC sweep above. slow_cold was not run in the time there was.
docs/notes/blocks-power-down-op.md has what was tried.

## Fault: tests/faults/ctle_quarter_degen_cap.patch

The patch (the CTLE's top boost bit written with bit 0's size) on a copy of the tree
(a scratch copy, not kept: the working tree of 10:25 UTC with the patch applied and the bench of
state B), and the bench's boost deck alone (blocks_fe_ac with its settle decks, by a
scratch driver script; run folders scratch, not kept):

| corner | ctle_boost_db, faulty copy | codes 4 to 7 | clean (this page's runs) | caught (row min 14) |
|---|---|---|---|---|
| typ | 14.78 | 5.69, 9.91, 12.88, 14.78 | 18.02 | no |
| fast | 15.33 | 5.48, 9.66, 12.99, 15.33 | 19.93 | no |
| slow | 13.55 | 6.12, 9.86, 12.15, 13.55 | 15.63 | yes |
| slow_cold | 15.13 | 6.54, 10.79, 13.50, 15.13 | not run here (17.67 in the earlier deck-fe_ac-only scratch run) | no |

CPU seconds: 91 at typ, 95 at fast, 613 at slow, 96 at slow_cold (eight settle decks and eight boost decks;
at slow the boost decks' operating points need source stepping). The row
catches this fault only at slow, the corner of least boost; at typ, fast and slow_cold the
faulty CTLE still gives more than 14 dB. At slow_cold the boost decks' operating points
converged without source stepping (2.6 CPU s a deck), unlike slow's. The signoff fault test of this patch reruns its row at every
corner, so it is caught when any corner fails (slow, in the earlier scratch fault run:
13.55 dB).

## Earlier runs (before the power-down start)

The bench's first whole run, slow (08:59 to 09:31 UTC, scratch folder not kept, by hand with the
kit header of benches/common/kit.sh, the cells of 08:59; schematic; each code's operating
point from seeds solved with the bias on): ctle_boost_db 15.63, return_loss_db 8.67,
pi_monotonic 1, pi_inl_deg 8.03, jtol_1mhz_uipp 0.656 (model), model_rj_ui_rms 0.01058
(model), 2864 CPU s. On copies of that state at slow, deck fe_ac alone: bit 2's capacitor
halved (tests/faults/ctle_half_degen_cap.patch) 14.64 dB, not caught; bit 2 at bit 0's size
(ctle_quarter_degen_cap.patch) 13.55 dB, caught (scratch fault run, not kept). At typ those runs stopped
in deck fe_ac (its operating point failed: docs/notes/blocks-power-down-op.md).

## Noise band

noise_mv_rms integrates the front end's output noise from 1 MHz to 40 GHz; to 100 GHz it is
4 % higher at typ (2.056 against 1.974 mV) and 6 % at fast (2.538 against 2.401 mV), top
code. The clock path's noise is integrated from 10 MHz to 100 GHz.

## Offsets between the measured codes

The bench measures trim codes 0, 32 and 63 and fills the others from a straight line
(benches/blocks/run.sh, section 5). The line's largest residual at those three codes: 0.45 mV
at typ, 1.88 mV at fast (this run), 0.58 mV at slow (the bench's first whole run,
above). Codes 15, 31, 47 and 56 measured once at slow on the cells of 08:59
(a scratch run, not kept) lay within 1.72 mV of that run's line (code 56); not checked at the
other corners.

## Cheaper decks (2026-12-20)

Three changes to benches/blocks/run.sh, each checked against the bench of commit 710c37d
(schematic, ngspice on the transistors, nothing extracted; one ngspice process a bench):
1. Offsets: each search deck off_K (one code, one pre-level) first solves its operating point
   once at its pre-level (deck off_K_op, from off.nodeset), and its nine bisection steps
   start from that solution's .nodeset with the HBT off rule; before, each step's op was
   dynamic gmin stepping from off.nodeset.
2. Pulses: the largest time step of the eight 6.2 ns pulse transients 3 ps instead of 2 ps
   (in the after runs below; then taken back, see check 2: the bench keeps 2 ps).
3. Front end: one settle deck (boost 7) in place of one a boost code; the AC, pulse, sat and
   noise decks of every code start from boost 7's settled state.
The variable BLOCKS_TRAIN (the front end at code 7 alone) is gone: the bench measures all
codes always.

**Runs.** `signoff sim signoff/obrix.toml blocks --corner CORNER --samples 0 -j 1`, on a
clean copy of 710c37d (before) and on the working tree with the changes (after), typ and
slow, 2026-12-20 between 04:49 and 06:25 UTC, on this 8-core machine shared with other
simulations (load average 2 to 6): before at typ and slow at once (04:49 to 05:12), after
at typ and slow at once (05:28 to 05:51), then before and after at typ at once (05:55 to
06:25; the same figures as the first runs, to the printed digit). The after runs printed
every figure of the before runs; they exit 1 on the project's row model_params_current
(31 lines), since the committed parameter files of model/params are the before runs' (the
pulse lines differ).

| figure | typ before | typ after | slow before | slow after |
|---|---|---|---|---|
| ctle_boost_db / return_loss_db | 18.1124 / 9.0731 | same | 15.5651 / 8.6714 | same |
| pi_monotonic / pi_inl_deg | 1 / 4.6913 | same | 1 / 8.5613 | same |
| offset_mv_c0 / c32 / c63, offset_hys_mv_c32 | -68.7500 / 0.3906 / 68.9453, 9.1797 | same | -71.4844 / -0.3906 / 70.1172, 7.6172 | same |
| noise_mv_rms, rj_clk_s_rms | 1.98517, 0.2496 ps | same | 1.59185, 0.2267 ps | same |
| sat_out_max_v | 0.369073 | same | 0.309063 | same |
| pulse_peak_v_b0 / b7 | 0.136835 / 0.526136 | 0.136740 / 0.525318 | 0.127665 / 0.427912 | 0.127668 / 0.427595 |
| jtol_1mhz_uipp (model) | 0.75 | 0.71875 | 0.625 | same |
| model_margin_mv (model) | 186.888 | 185.932 | 161.208 | 160.607 |
| hmargin_ui, model_rj_ui_rms (model) | 0.46875, 0.0107677 | same | 0.40625, 0.0106373 | same |
| trained trims, data, edge, boost (model) | 31 (all), 13, 29, 7 | same | 32 (all), 14, 30, 7 | same |
| op_ivcc_change_pct | 0.0275 | 0.0269 | 0.4655 | 0.4633 |

CPU seconds a deck group (cpu.txt of each run folder; the first pair of columns ran at
once, as did the second and the third; the interpolator decks did not change and show how
much the load moved the CPU seconds between the pairs):

| decks | typ before, after (run at once) | typ before (with slow) | typ after (with slow) | slow before | slow after |
|---|---|---|---|---|---|
| front-end settle decks fe_cK_pd | 108.1 (8), 14.8 (1) | 124.2 | 14.2 | 117.9 | 14.2 |
| AC decks fe_ac_b0..7 | 20.7, 19.1 | 21.2 | 21.2 | 21.0 | 21.4 |
| offset settle off_op_pd | 11.3, 7.8 | 11.2 | 11.4 | 12.1 | 12.0 |
| offset searches off_0..5 (and their op decks off_K_op) | 314.8, 229.2 + 16.0 | 256.3 | 215.8 + 16.2 | 245.3 | 218.1 + 16.0 |
| pulse decks pulse_c0..7 | 321.6, 222.3 | 268.1 | 211.1 | 267.1 | 212.7 |
| sat | 9.0, 8.8 | 9.4 | 9.0 | 8.0 | 6.0 |
| interpolator settle and pi_0..3 (unchanged) | 30.6 + 603.9, 28.3 + 589.1 | 29.1 + 482.2 | 31.8 + 587.6 | 24.1 + 513.5 | 29.7 + 598.6 |
| noise decks | 20.3, 25.0 | 25.5 | 26.1 | 25.9 | 24.9 |
| blocks_cpu_s | 1440.3, 1160.4 | 1227.2 | 1144.4 | 1234.9 | 1153.6 |

So, on the same load, about 280 CPU s less at typ (19 %): 93 in the front end's settle
decks, 73 in the offsets, 99 in the pulses; with the pulses at 2 ps again (check 2), about
170 CPU s (12 %). The interpolator's 64 operating points and
transients (about 600 CPU s) are now half the bench.

**Checks** (each change alone, then in the runs above):
1. Offsets: every R offth line (six thresholds a corner) and offset.fig equal to the printed
   digits before and after, at typ and at slow; the R offstep lines differ in the sixth
   digit (the sampler's output at 0.36 ns). No step of the 54 a corner printed "Starting
   dynamic gmin stepping" after; 45 did before, all but those of code 32 after a run of 0s
   (off_2), whose ops converged by Newton already; the op decks off_K_op step where their
   search's steps did (five of six). Checked first in scratch decks on the before runs' own
   off.nodeset (typ and slow, folder not kept): the same thresholds.
2. Pulses: the eight pulse decks of the before run at typ, rerun with their largest step at
   4 ps and at 3 ps (scratch decks on that run's own settled states, folder not kept), the
   model then run on that run's other figures with each pulse.fig (blocks_params and
   blocks_model; the before run's own figures give its model figures again, to the digit):

   | largest step | largest pulse change, share of the peak (code) | mV (code 7) | trained codes | jtol_1mhz_uipp | model_margin_mv | CPU s, 8 decks |
   |---|---|---|---|---|---|---|
   | 2 ps (before) | - | - | 31 (all), 13, 29, 7 | 0.75 | 186.9 | 268 |
   | 3 ps | 0.23 % (4) | 0.28 | 31 (all), 13, 29, 7 | 0.71875 | 185.9 | 208 |
   | 4 ps | 0.58 % (4) | 0.71 | 31 (all), 11, 27, 7 | 0.71875 | 208.6 | 170 |

   (the pulse change is the largest |difference| of the differential output ctl_p - ctl_n
   over the deck, at an eighth of the full swing, over its largest excursion). 4 ps moved
   the pulses by more than 0.5 % of the peak and the trained data and edge codes. At slow,
   the after run's 3 ps pulses lie within 0.19 % of the peak of the before run's (code 3),
   with the same trained codes. But 3 ps moved jtol_1mhz_uipp by one step of the model's
   search at typ (0.75 to 0.71875) and model_margin_mv by 1.0 mV at typ and 0.6 mV at slow,
   the margin that the lane's row model_agreement compares (19.1 % at typ in the whole
   signoff run on 81672c6, against its 20 %), for 100 CPU s a corner: so 2 ps is kept, and
   the committed bench's pulse and model figures are the before runs'.
3. Front end: at typ, slow, slow_cold and fast, the eight settle decks of the present bench
   (at slow_cold and fast run for this check) and, beside them, every code's AC deck, noise
   deck and the operating point of its pulse deck, once from its own code's settled state
   and once from boost 7's (scratch decks of bench blocks' own functions, folders not kept).
   From boost 7's state, no op printed gmin or source stepping or a transient op at any
   corner; the pulse decks' ops took 13 (typ), 12 (slow), 11 (slow_cold) and 10 (fast)
   Newton iterations, as from each code's own state; fe_ac.fig and the noise of every code
   (to 40 GHz and to 100 GHz) equal to the printed digits at all four corners; the pulse
   decks' operating points within 0.15 uV at every node at typ and slow, 0.94 uV at
   slow_cold and 3.6 uV at fast (the largest at HBT thermal nodes). In the after run at typ
   the pulses differ from 3 ps pulses from each code's own state by 26 nV at most.

## The interpolator's crossings read as bench pi reads them (2026-12-21)

Bench blocks' interpolator curve measured as bench pi measures its own
(benches/phase_interp/phase_interp_tb.spice), on the lane's own instances and loads as before
(benches/blocks/run.sh, section 3), and every deck of the bench one at a time:
1. One deck `pi` of the 64 codes, in order, in place of four decks of 16 (pi_0 .. pi_3).
2. Each code's operating point from the deck's own start: no .nodeset, dynamic gmin stepping
   straight (`.option noopiter`), the npn13G2 started off by the HBT off rule on the settled
   state (pi.hbt_off). Before, each started from the settled state's pi.nodeset (codes 0/16),
   failed Newton, and about half the codes then failed dynamic and true gmin stepping too and
   ended by source stepping (the before run's four logs: 37 lines "Starting source
   stepping" for the 64 codes). Each code's vcc current (its transient's first point) must lie within
   1 % of the settled state's (pi_op_ivcc_change_pct, new).
3. The sampler clock's crossing read from t0 - 10 ps, one read before t0 passed over, and the
   I clock's from t0 - 1 period - 10 ps (its rising crossing near 1 period then lies some
   70 ps after that start), moved on by a period where the sampler clock's lies a period or
   more after it. Before: `meas ... td=t0` and the I clock from 10 ps more than a period before
   the sampler clock's crossing, the form that ngspice 45 misreads for a crossing within about
   a step after td (docs/notes/phase_interp-meas-td.md).
4. Each code's transient after the first ends 30 deg after the crossing that the code before
   predicts (bench pi's tpred); the swing over the last whole period of each transient.
5. No ngspice process beside another inside the bench: no `--jobs`, no pool of tokens; each
   measurement's decks in a fixed order.
Bench pi's 2 ps step and its cheaper loads (the second interpolator as pi_load and the data
samplers as their capacitance) were not taken: the deck keeps the lane's instances and its
4 ps step, so that pi_delay_s means what it meant.

**Runs.** `signoff sim signoff/obrix.toml blocks --corner typ --out build/signoff/h-blocks-typ`
(the before run with `--out` on a folder of its own): before on a copy of bd8c5cf (main as it
was; 21:05 to 21:39 UTC, 2007 s of wall time), after on 83a25dd (21:44 to 22:02 UTC, 1039 s).
The extracted interpolator in both (signoff's copy of build/extracted/phase_interp.merged.spice,
GDS sha256 a00d4d85...1bfa5994 from `make layout`), the other cells' schematics. The machine ran
other helpers' simulations beside each (load average about 5 of 8 cores). The number of
ngspice processes inside each run, sampled every 10 s from its folder: at most 1 in both (the
bench as signoff ran it before had a pool of one token, so its measurements, each a job of
its own, waited for it; `--jobs` could ask for up to 4).

| figure | before | after |
|---|---|---|
| pi_monotonic | 1 | 1 |
| pi_inl_deg | 7.2622 | 7.2887 |
| pi_dnl_deg | 4.1699 | 4.1699 |
| pi_step_min_deg / max_deg / wrap_step_deg | 2.6266 / 9.7949 / 8.1216 | the same |
| pi_delay_min_s / max_s (code 0 / 63) | 37.248 / 159.428 ps | 37.242 / 159.422 ps |
| clk_t0_s | 0.409 ps | 0.415 ps |
| ckd_slew_v_per_s | 1.834247e10 | 1.833759e10 |
| ckd_swing_min_v | 0.475029 | 0.474927 |
| pi_op_ivcc_change_pct | (not measured) | 0.1489 |
| rj_clk_s_rms | 0.2333 ps | 0.2334 ps |
| params_changed_lines (against model/params/typ.params of bd8c5cf) | 0 | 3 (pi_delay_s, clk_t0_s, rj_clk_s_rms) |
| trained codes (model): trims de/do/ee/eo, data, edge, boost | 31 31 31 31, 10, 26, 7 | the same |
| jtol_1mhz_uipp, model_margin_mv, hmargin_ui, lock_time_us (model) | 0.6875, 207.695, 0.5, 46.9016 | the same |
| every other block figure (boost, return loss, offsets, noise, pulses, sat, fe_delay) | | the same to the printed digits |

The curve, code by code (the rows R pi of the logs): every sampler-clock crossing the same to
the printed digits but two:
- code 14: its crossing lies 1.11 ps after t0 (188.610 ps), in the 4 ps step that holds t0:
  the deck before passed it over and read the next period's, 313.608 ps; its delay moved by
  -0.004 ps;
- code 15: its crossing lies 3.6 ps after t0: the deck before read it 0.445 ps early (190.652
  against 191.097 ps), its delay +0.445 ps, +1.28 deg: the largest difference of the curve. The
  steps 14 -> 15 and 15 -> 16 read 7.16 and 7.82 deg now, 5.87 and 9.11 deg before.
The I clock's crossing: at codes 48 and 49 it lay 4.0 and 1.7 ps after the start of the deck
before's measure, which read it 0.028 ps early (250.381 against the 250.409 ps of the other
codes); their delays moved by -0.034 ps. The deck now takes the first period's I crossing,
125.415 ps, at every code (moved on by a period where needed); the second period's lay 0.006 ps
earlier (250.409 ps), and the deck before took it at codes 0 to 14 and 50 to 63: their delays
moved by -0.006 ps (0.017 deg), and clk_t0_s (code 0's I crossing) by +0.006 ps. So
clk_t0_s + pi_delay_s, the data clock's time on the transmitter's axis that the model and the
lane bench's clock_phase_error_ui use (benches/parts/timebase.sh's time base, unchanged), is the
deck's sampler-clock crossing at every code now, where before it lay 0.006 ps early at codes
15 to 47. In pi_delay_s: the largest difference 0.445 ps (1.28 deg, code 15), mean +0.003 ps.

**Where the time went**, CPU s a deck group (cpu.txt of each run folder; one process at a time
in both, so the decks that did not change show the machine's scatter):

| decks | before | after |
|---|---|---|
| interpolator curve (pi_0 .. pi_3; pi) | 1396.0 (346.9, 381.3, 299.0, 368.8) | 479.5 |
| interpolator settle deck pi_op_pd | 54.0 | 52.3 |
| offset settle deck, searches and their op decks | 166.9 | 168.3 |
| pulse decks pulse_c0..7 | 223.9 | 188.7 |
| fe_prbs | 79.1 | 62.5 |
| front-end settle deck, AC decks, sat, noise decks | 53.8 | 53.6 |
| blocks_cpu_s (all ngspice runs) | 1973.7 | 1004.9 |
| bench_cpu_s (the bench with its children) | 2002.9 | 1032.4 |

The bench took 51 % of its CPU before; the curve 34 %, about 7.5 CPU s a code (deck read
about 7 s once).

**The operating point's start**, by hand before the change (one ngspice run a variant, one
code a deck, on the before run's own part_pi.spice, header, netlist, pi.nodeset and HBT off
lines, an `op` alone; CPU s of the whole run, of which about 6.7 s read the deck, measured by a
run with no analysis):

| start | code 17: CPU s, iterations, stepping | code 6 |
|---|---|---|
| pi.nodeset, Newton first (the deck before) | 37.2, 2248, dynamic gmin, true gmin, source | 30.1, 2251, the same |
| pi.nodeset, noopiter | 29.2, 2147, the same | not run |
| nothing, noopiter (bench pi's start) | 9.9, 517, dynamic gmin | 13.4, 596, dynamic gmin |
| nothing, Newton first | 13.4, 521, dynamic gmin | not run |
| nothing but the HBT off rule, noopiter (the deck now) | 9.0, 288, dynamic gmin | 12.3, 402, dynamic gmin |

Every variant gave the same solution at the nodes printed (vcc current 30.3173 mA at code 17,
30.3438 mA at code 6; the data clock's pins, the interpolator's output, its bias pin; the data
samplers' outputs 0.300047 V against 0.300051 V from pi.nodeset).

**The parameter files at the four corners.** `make model-params BLOCKS_JOBS=2 JOBS=2` on
83a25dd (22:03 to 22:53 UTC, two corners at once, typ and slow, then slow_cold and fast; at most
2 ngspice processes at any 10 s sample): bench blocks through `signoff sim ... --corner C
--samples 0 -j 1` at each corner (build/model-params/C), model/params/C.params rewritten; at
typ the file equals the after run's above line for line. Each file differs from the one of
bd8c5cf in three lines (pi_delay_s, clk_t0_s, rj_clk_s_rms). The old curve's figures are
pi_curve.awk's on the old file's pi_delay_s (at typ they give the before run's figures):

| corner | pi_inl_deg old / new | pi_dnl_deg old / new | least step, deg, old / new | largest pi_delay_s difference (code) | codes moved by more than 0.01 ps (ps) | clk_t0_s old / new | blocks_cpu_s (the curve) |
|---|---|---|---|---|---|---|---|
| typ | 7.2622 / 7.2887 | 4.1699 / 4.1699 | 2.6266 / 2.6266 | +0.445 ps, 1.28 deg (15) | 15 +0.445, 48 and 49 -0.034 | 0.409 / 0.415 ps | 1142.2 (586.4) |
| slow | 11.2761 / 10.8803 | 6.1657 / 6.1657 | 1.9325 / 1.9325 | +0.170 ps, 0.49 deg (13) | 11 -0.033, 12 -0.034, 13 +0.170, 46 and 47 -0.066 | 0.415 / 0.417 ps | 1353.3 (801.6) |
| slow_cold | 8.7335 / 8.7442 | 4.9792 / 4.9792 | 2.2752 / 2.2752 | +0.194 ps, 0.56 deg (14) | 13 -0.067, 14 +0.194, 47 -0.029 | 0.406 / 0.410 ps | 1275.4 (648.7) |
| fast | 5.1639 / 2.6639 | 5.4371 / 2.1020 | 1.2154 / 4.0291 | +1.375 ps, 3.96 deg (17) | 0 to 15 and 53 to 63 -0.011, 16 +0.028, 17 +1.375, 18 +0.135 | 0.409 / 0.420 ps | 1564.2 (933.3) |

The other codes moved by the I clock's reference alone: by 0 where the deck before took the
first period's I crossing too, else by the second period's crossing against the first's plus a
period (-0.006 ps at typ, -0.002 at slow, -0.004 at slow_cold, -0.011 at fast). At fast, code 17's crossing lies 2.4 ps after t0
(189.906 ps), and the deck before read it 1.375 ps early: it set that corner's INL, DNL and least
step (bench pi found the same code at fast 0.57 ps off at 4 ps steps,
docs/runs/phase_interp-pi-bench.md). The CPU seconds of this table ran two benches at once
(typ 1142.2 here against 1004.9 alone, the same decks); in the whole run on e0837a8 the bench
took 1733.0 (typ), 1234.3 (slow), 1296.5 (slow_cold) and 1232.1 (fast) CPU s
(docs/runs/signoff-e0837a8.md, a loaded machine). No code's operating point went to source
stepping at any corner (every code one "Starting dynamic gmin stepping"); pi_op_ivcc_change_pct
0.1489, 0.4227, 0.1451 and 0.1534 %.

**The lane's training on the old and the new files** (benches/lane/run.sh, "Training, part 1":
`build/bin/obrix-model run --params model.params` on a copy of each corner's file, one run at a
time; the old files those of bd8c5cf):

| corner | trims de do ee eo, code_data, code_edge, boost, cal_fail: old | new | model_margin_mv old / new | jtol_1mhz_uipp old / new |
|---|---|---|---|---|
| typ | 31 31 31 31, 10, 26, 7, 0 | the same | 207.695 / 207.695 | 0.6875 / 0.6875 |
| slow | 32 32 32 32, 13, 29, 7, 0 | the same | 166.539 / 165.478 | 0.53125 / 0.5625 |
| slow_cold | 32 32 32 32, 13, 29, 7, 0 | the same | 177.979 / 178.466 | 0.40625 / 0.40625 |
| fast | 31 31 31 31, 7, 23, 7, 0 | the same | 253.124 / 253.124 | 0.8125 / 0.84375 |

So the lane trains on the same codes at every corner; the model's margin moved by up to 1.1 mV
(slow) and its tolerance at 1 MHz by one step of its search at slow and at fast. The time base
(benches/parts/timebase.sh, the lane's clock start and the decks' transmitter origin) is
unchanged, and clk_t0_s + pi_delay_s moved only where the curve did (above).

## Open

- The demultiplexers are plain capacitors in the interpolator and offset decks
  (docs/notes/blocks-pi-demux-load.md).
- At slow the operating points from the settled state need source stepping (above).
- The bench costs about 1000 CPU s at typ (the extracted interpolator, "The interpolator's
  crossings read as bench pi reads them" above); the interpolator's curve is about half of it,
  the pulse decks and offset searches most of the rest.
- The pulse response takes the response to the run of 0s as the operating point's constant
  (docs/model.md's definition would subtract a second transient without the bit).
