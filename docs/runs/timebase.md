# One time base for the model and the lane: runs of 2026-12-19/20

All runs on the schematic (ngspice 45 on the transistors of the cells with the estimated
wire loads of levels/lane.spice; nothing extracted), corner typ, no mismatch, on a machine
of 8 cores shared with other runs (load 10 to 14), so CPU seconds are this load's. The cells
are those of commit 49ea9c7 (`git show 49ea9c7:cells/NAME.spice` for each cell, joined into
one netlist file N); the benches, parts, levels and obrix-meas are the working tree with
the time base of this record (benches/parts/timebase.sh). The header H is
`benches/common/kit.sh header typ`. Figures marked (model) come from build/bin/obrix-model on
the parameter file that bench blocks wrote in the same run.

## What was run

1. Before: bench blocks' interpolator part alone on the state of 49ea9c7 (trapezoid bench
   clocks starting at the deck's 0, clk_t0_s = I crossing less 0.2 ns): in a bash shell,
   `export SIGNOFF_HEADER=H SIGNOFF_NETLIST=N SIGNOFF_CORNER=typ PDK=ihp-sg13g2; source
   benches/blocks/run.sh` (the file of 49ea9c7), then with a pool of 2 ngspice processes
   (`BLOCKS_POOL=1` and two tokens on file descriptor 9, as blocks_main makes them)
   `blocks_fe_ac W; blocks_pi W`; 2026-12-19 23:34 to 23:45 UTC.
2. Sinusoidal clocks, checks at codes 0, 18 and 51 (the same shell on the working tree's
   benches/blocks/run.sh, fe_ac.fig of run 1, then blocks_pi_setup W and one
   blocks_pi_deck with BLOCKS_PI_TMAX, BLOCKS_PI_STOP, BLOCKS_PI_NX and BLOCKS_PI_T0 set):
   (a) 1 ps, 6.6 periods, five crossings from 1.5 periods; (b) 4 ps, 2.6 periods, one crossing
   from 1.5 periods (the bench's setting); (c) 4 ps, 6.6 periods, six crossings from 0.5
   periods; (d) 4 ps with a transient of 0.02 periods (the operating points alone; its
   measures fail, as they must); 2026-12-19 23:46 to 2026-12-20 00:08 UTC.
3. The whole lane bench at typ on the working tree's benches (its bench blocks with the
   time base, then the trained lane): `SIGNOFF_HEADER=H SIGNOFF_NETLIST=N SIGNOFF_DIR=W
   SIGNOFF_CORNER=typ PDK=ihp-sg13g2 BLOCKS_JOBS=1 bash benches/lane/run.sh`, started
   2026-12-19 23:49 UTC (BLOCKS_JOBS=1: one ngspice process for bench blocks beside the
   deserialiser bench's).

## Interpolator (bench blocks' blocks_pi, schematic, typ)

| figure | before (trapezoid clocks, 49ea9c7) | after (the lane's sinusoidal clocks and start) |
|---|---|---|
| clk_t0_s | 50.33 ps | 0.408 ps |
| pi_monotonic | 1 | 1 |
| pi_inl_deg | 5.51 | 4.61 |
| pi_dnl_deg | 4.57 | 4.65 |
| pi_delay_min_s / max_s | 29.75 / 152.91 ps | 30.92 / 153.95 ps |
| pi_delay_s[51] (mod 125 ps) | 129.50 (4.50) ps | 130.81 (5.81) ps |
| ckd_slew_v_per_s | 1.914e10 | 1.861e10 |
| CPU s of the four decks of 16 codes | 155.0, 157.4, 184.2, 174.2 (670.8) | 109.3, 116.8, 129.1, 129.7 (484.9) |
| CPU s of the settle deck pi_op_pd | 26.2 | 30.5 |

"After" is the interpolator part of bench blocks inside run 3. Over the 64 codes the
sinusoidal clocks' delays are 0.33 to 1.37 ps longer (mean 0.84 ps) than the trapezoid
clocks': the sine's slope at its crossing (7.5 mV/ps) is half the trapezoid's, and the
clock receivers' delay grows with it. clk_t0_s moved by 49.9 ps: the I crossing at the
lane's pins is 0.41 ps after the source's (0.33 ps with the trapezoid) and now lies on
multiples of 125 ps from the transmitter's first bit, as in the lane.

Checks of run 2 (delay = ckd's rising crossing less the I crossing before it, ps):

| code | (a) 1 ps, crossings 1..5 | (b) 4 ps, bench setting | (c) 4 ps, crossings 1..6 from 0.5 periods |
|---|---|---|---|
| 0 | 30.521 30.522 30.523 30.524 30.525 | 30.915 | 30.929 30.915 30.977 30.970 30.929 30.918 |
| 18 | 65.956 65.971 65.965 65.966 65.971 | 66.059 | 66.332 66.313 66.335 66.361 66.346 66.319 |
| 51 | 5.464 5.451 5.447 5.451 5.457 | 5.805 | 5.760 5.805 5.723 5.762 5.775 5.798 |

So the phase has settled by the first crossing measured; the 4 ps step lengthens the
delays by 0.10 to 0.39 ps against 1 ps (the bench keeps 4 ps: 0.006 UI at most at these
codes) and scatters them by up to 0.3 ps from deck to deck (code 18 in (b) and (c)). CPU s:
(a) 77.5 for three codes, (b) 19.4, (c) 36.6, (d) 14.8: a code's operating point (gmin
stepping from pi.nodeset) costs about 4.9 CPU s and its 2.6-period transient at 4 ps about
1.6, so the operating point is now three quarters of the interpolator's cost.

## The model on it (run 3's bench blocks, model)

model_margin_mv 202.2 (model), trained codes: trims 31 31 31 31, code_data 12, code_edge
28, boost 7 (model). With the parameter file of 49ea9c7's time base the model trained code
51 (docs/runs/signoff-41bf9a2.md): clk_t0_s moved by 49.9 ps, about 25.5 codes, and
51 + 25 = 12 modulo 64. The model's data instant at the trained code is
clk_t0_s + pi_delay_s[12] = 0.41 + 53.57 = 53.97 ps on the transmitter's axis, against 54.83 ps
before: the model's loop finds the same sampling instant; the code that reaches it changed.

## The lane (run 3, schematic, typ, trained codes of the model above)

Ended 2026-12-20 00:36 UTC, exit 0. CPU s: bench blocks 1184.6 (blocks_cpu_s), the settle
run 108.3, the clocked run 1225.9 (cpu_s_per_bit 0.757, cpu_s_per_bit_run 2.54), the
deserialiser bench beside it not counted.

| figure | before (the whole signoff run on 41bf9a2 at typ, docs/runs/signoff-41bf9a2.md; code 51) | after (run 3; code 12) |
|---|---|---|
| lane_margin_mv / model_margin_mv (model) | 114.0 / 197.4 | 242.5 / 202.2 |
| margin_error_pct (row: at most 20) | 73.1 | 16.6 |
| clock_phase_error_ui | not printed; the lane's I crossings at 0.41 ps mod 125 ps and code 51's delay of 5.81 ps mod 125 ps (runs 1 and 3's interpolator decks) put its clock near 6.2 ps against the parameter file's 54.83 ps: about -0.78 UI | -0.0122 (lane 0.8513 UI, model 0.8636 UI: 53.21 against 53.97 ps; spread 0.003 UI over 136 crossings) |
| sample_offset_ui (even / odd) | not printed | +0.0497 (+0.0497 / +0.0498) |
| eye_best_phase_ui (eye_phase_ui before), eye_latency_ui | 0.809, not recorded | 0.803, 33 |
| prbs_errors / prbs_bits | 0 / 272 | 0 / 272 |
| edge_errors / edge_bits | not compared | 0 / 135 |
| eye_height_mv / eye_width_ui | not compared | 514.9 / 0.648 |
| energy_pj_per_bit (lane + deserialiser) | 15.87 | 15.87 (15.22 + 0.65) |
| device_overstress | 38 | 38 |
| settle_power_change_pct | not compared | -0.40 |

With one time base the lane's data clock at the trained code falls 0.76 ps (0.012 UI)
before the model's prediction, and the lane samples 0.05 UI (3.1 ps) after its eye's best
phase. The remaining difference of the margins (the lane's 40 mV above the model's, 16.6 %
of the lane's) is not traced; the clock sources are now one and the same, so it is not the
trapezoid against the sine. Not run: any other corner, any mismatch sample, signoff's own
`signoff sim` of the lane (the cells of the working tree were then being changed by other
work, so run 3 used the cells of 49ea9c7).

## The interpolator part on the later working tree

`blocks_fe_ac W; blocks_pi W` as in run 1, on the working tree's benches/blocks/run.sh of
2026-12-20 00:14 UTC (with the time base, and with the operating-point start of the HBTs
off by the rule of benches/common/hbt_off.awk in its decks), one ngspice process, cells of
49ea9c7: the same curve as run 3's to the printed digits (clk_t0_s 0.408 ps, pi_inl_deg
4.608, pi_dnl_deg 4.646); the four decks 114.6, 140.8, 163.4 and 155.6 CPU s, the settle deck
25.9. In those decks 15 of each deck's 16 operating points still started ngspice's dynamic
gmin stepping (their logs).
