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

## Open

- The demultiplexers are plain capacitors in the interpolator and offset decks
  (docs/notes/blocks-pi-demux-load.md).
- At slow the operating points from the settled state need source stepping (above).
- The bench costs about 1000 CPU s a corner at typ and fast.
- The pulse response takes the response to the run of 0s as the operating point's constant
  (docs/model.md's definition would subtract a second transient without the bit).
