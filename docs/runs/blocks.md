# Bench blocks: the lane's blocks at each corner, and the model on them

The bench `blocks` (benches/blocks/run.sh) on the schematic (transistors with the estimated
wire loads of levels/lane.spice and the cells; nothing extracted), run by hand on
2026-12-19 with the kit header that `benches/common/kit.sh header CORNER` writes (the same
sections, temperature and supplies as signoff's header for that corner) and the cells of
the working tree copied into the run folder at the run's start, by a scratch driver
(build/h3/corners.sh; the run folders are build/h3/run_CORNER, each with its decks, logs,
figure files, model.params and the model's output). No mismatch. Block figures come from
ngspice; the last six rows come from the model (build/bin/obrix-model run) fed with that
corner's parameter file.

Why by hand and not through `signoff sim signoff/obrix.toml blocks`: at the time of these
runs cells/ctle.spice chooses its tail devices with `.if (casc == 1)` / `.else` on subcircuit
parameters, and the netlist that signoff writes for a command bench ($SIGNOFF_NETLIST) moves
the `.if`, `.else` and `.endif` lines to the head of the subcircuit, away from the devices,
so both branches' xt1/xt2 are kept and ngspice stops ("device already exists":
build/signoff/obrix.sim.blocks/spec/blocks/fast/fe_ac.log, 08:39 UTC). The cells as
written run in ngspice directly, which is what these runs did.

## Figures (schematic; model rows from the model)

| figure | row | typ | slow | slow_cold | fast |
|---|---|---|---|---|---|
| ctle_boost_db | min 14 | no figure | 15.63 | 17.67 | 20.50 |
| return_loss_db (least, 10 MHz to 8 GHz, over the 8 codes) | min 8 | no figure | 8.67 | 8.75 | 9.43 |
| pi_monotonic | min 1 | no figure | 1 | not run | not run |
| pi_inl_deg | max 16 | no figure | 8.03 | not run | not run |
| pi_dnl_deg | | no figure | 4.86 | not run | not run |
| pi_delay_min_s / max_s | | no figure | 36.1 / 158.3 ps | not run | not run |
| clk_t0_s | | no figure | 50.35 ps | not run | not run |
| pulse peak at full swing, codes 0 / 7 | | no figure | 0.133 / 0.452 V | not run | not run |
| CTLE output at full steering (DC sweep, boost 7) | | no figure | +-0.309 V | not run | not run |
| offset at trim 0 / 32 / 63 (mV) | | no figure | -61.33 / 0.00 / 61.13 | not run | not run |
| line fit's largest residual at the measured codes | | no figure | 0.58 mV | not run | not run |
| noise_mv_rms (1 MHz to 40 GHz, top code) | | no figure | 1.596 | not run | not run |
| rj_clk_s_rms | | no figure | 0.216 ps | not run | not run |
| rj_tx_s_rms (assumed) | | | 0.625 ps | | |
| latency_ui (structure) | | | 25 | | |
| jtol_1mhz_uipp (model) | min 0.3 | no figure | 0.656 | not run | not run |
| model_rj_ui_rms (model) | min 0.01 | no figure | 0.01058 | not run | not run |
| model_noise_mv_rms (model) | stretch | no figure | 1.596 | not run | not run |
| lock_time_us (model) | stretch, max 100 | no figure | 46.90 | not run | not run |
| hmargin_ui (model) | stretch | no figure | 0.375 | not run | not run |
| trained codes (model): trims de/do/ee/eo, data, edge, boost | | no figure | 32 32 32 32, 51, 3, 7 | not run | not run |
| CPU seconds of the bench's ngspice runs | |  | 2864 | | |

Runs: slow, build/h3/run_slow, 08:59 to 09:31 UTC, the whole bench (exit 0), on the cells
of the working tree copied at 08:59 (build/h3/run_slow/cells.spice). typ: no figure. Two
runs of the whole bench at typ stopped in deck fe_ac, whose operating point failed (gmin and
source stepping, then the transient fallback, naming the CTLE's first input transistor
xlane.xctle.xs1.xq1): on the cells of 09:31 and on the slow run's copy of the cells of 08:59
(build/h3/run_typ, 09:39 UTC), and so did a trial with .nodeset values from the front end and
the samplers solved apart (build/h3/t_fes; that trial is not in the bench). An earlier run at
typ on the cells of 08:28 had passed deck fe_ac (ctle_boost_db 18.02 dB, return_loss_db
9.07 dB: build/h3/run_typ1, stopped before its other decks finished, with an earlier state
of the script). slow_cold and fast: only the bench's deck fe_ac (the function blocks_fe_ac
of the same script, run alone by build/h3/fe_only.sh into build/h3/fe_slow_cold and
build/h3/fe_fast at 09:28 UTC, on the cells of the working tree at that time, a later state
of cells/ctle.spice than the slow run's); the rest of the bench was not run at those corners
in the time there was (a whole corner took 32 minutes of wall time on this shared machine),
so their interpolator, model and other rows have no figure here. An earlier whole run at fast
(build/h3/run_fast, a superseded state of the script) stopped at the pulse response's check:
code 0's output moved by 1.7 mV (1.05 % of its 163 mV peak, against the check's 1 %) before
the bit reached the CTLE; see "Open" below.

## Fault: one CTLE bit's degeneration capacitor halved

tests/faults/ctle_half_degen_cap.patch (bit 2's capacitor, four units, written with bit 1's
two) on a copy of the tree (build/h3/fault/tree), and the bench's deck fe_ac at slow, the
corner of least boost (the function blocks_fe_ac of benches/blocks/run.sh, run alone on the
copy: build/h3/fault/tree/run_slow):

| | ctle_boost_db at slow | codes 4 to 7 |
|---|---|---|
| clean tree (build/h3/run_slow, the whole bench) | 15.63 | 13.81, 14.61, 15.21, 15.63 |
| clean copy of the same state as the faulty copies (build/h3/fault/tree3, deck fe_ac alone) | 15.63 | |
| bit 2 halved | 14.64 | 10.48, 12.49, 13.82, 14.64 |
| bit 2 at bit 0's size (ctle_quarter_degen_cap.patch) | 13.55 | 6.17, 9.91, 12.20, 13.55 |

Halving the one capacitor leaves the row (min 14 dB) met at slow, so that slip alone is not
caught by ctle_boost_db; jtol_1mhz_uipp was not run on it (it needs the whole bench on the
faulty copy, 30 minutes). The slip that the row does catch is the top bit written with bit
0's size, the bit-0 line copied and only its name and switch edited
(tests/faults/ctle_quarter_degen_cap.patch): 13.55 dB at slow.

## Noise band

noise_mv_rms integrates the front end's output noise from 1 MHz to 40 GHz; to 100 GHz it is
3 % higher at slow (1.644 against 1.596 mV at the top code). The clock path's noise is
integrated from 10 MHz to 100 GHz.

## Offsets between the measured codes

The bench measures trim codes 0, 32 and 63 and fills the others from a straight line
(benches/blocks/run.sh, section 5). At slow the line's largest residual at those three
codes is 0.58 mV (build/h3/run_slow). Four more codes, measured once with the bench's own
offset deck in a copy of that run folder (build/h3/offval_slow, by build/h3/offval.sh,
09:53 UTC, schematic), against the line of build/h3/run_slow/offset.fig:

| code | measured | line | measured - line |
|---|---|---|---|
| 15 | -31.84 mV | -32.46 mV | +0.62 mV |
| 31 | -1.56 mV | -1.36 mV | -0.20 mV |
| 47 | 29.10 mV | 29.74 mV | -0.64 mV |
| 56 | 45.51 mV | 47.23 mV | -1.72 mV |

The largest difference, 1.72 mV at code 56, is within one trim step (the line's step is
1.94 mV); the curve bends a little toward the top codes. Typ, slow_cold and fast: not
checked.

## Open

- The demultiplexers are plain capacitors in the interpolator and offset decks
  (docs/notes/blocks-pi-demux-load.md).
- The pulse response takes the response to the run of 0s as the operating point's constant;
  at fast the output drifted by 1.05 % of the peak before the bit arrived. Subtracting a
  second transient without the bit (docs/model.md's definition taken literally) would remove
  any such drift; not done.
- slow_cold and fast: only boost and return loss; typ: nothing (its front-end operating
  point failed on the cells of 08:59 and 09:31, see above). A bench whose every deck
  starts from the lane's power-down state (an op with `en` low, then `en` rising in a
  transient) is the repair that the corners need, as for the lane bench.
