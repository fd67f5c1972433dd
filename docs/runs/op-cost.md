# Operating points' cost before and after the HBT start rule (2026-12-20)

What was run: bench blocks at typ and slow, before and after the rule of
docs/notes/hbt-off-rule.md, and the lane bench's mismatch sample (typ, seed 1) after it.
Schematic (ngspice 45 on the transistors, estimated wires; nothing extracted). The machine
was shared with other runs (load 3 to 12 on 8 cores), so CPU seconds carry some noise.

- Before: a clean copy of commit 49ea9c7 (`git archive 49ea9c7`), in it
  `BLOCKS_JOBS=1 signoff sim signoff/obrix.toml blocks --corner CORNER --samples 0 --out OUT -j 1`
  (CORNER typ, then slow).
- After: the same copy with this change alone (benches/common/hbt_off.awk, blocks_settle and
  blocks_hbt_off in benches/blocks/run.sh, settle() in benches/lane/run.sh), the same command.
- Per deck, OUT/spec/blocks/CORNER/cpu.txt gives its CPU seconds; "stepped" counts the ops
  whose log says "gmin stepping completed" or "source stepping completed" (an op that needed
  none prints neither), "source" those that needed source stepping.

## Bench blocks at slow (100 C)

Before, the bench did not finish: with one ngspice process signoff stopped it at its 60
minutes, in deck pi_2 (32 of 46 decks done, 2773.6 CPU s). After, it finished: blocks_cpu_s
1793.6 for all 46 decks, every row figure as in the signoff run on 41bf9a2
(docs/runs/signoff-41bf9a2.md: ctle_boost_db 15.63, return_loss_db 8.67, pi_inl_deg 7.93,
jtol_1mhz_uipp 0.656, hmargin_ui 0.375). On the 32 decks that both ran: 2773.6 against
1357.5 CPU s.

| decks | before: CPU s, stepped (source) | after: CPU s, stepped (source) |
|---|---|---|
| fe_ac_b0..7 (4 ops each) | 573.5, 32 of 32 (16) | 21.9, 0 of 32 |
| off_0..5 (18 transients each) | 5 decks: 478.9, 45 (0) | 6 decks: 363.6, 45 (0); the same 5: 314.4 |
| pi_0..3 (16 transients each) | 3 decks: 1238.4, 48 (5) | 4 decks: 942.2, 63 (14); the same 3: 705.1 |
| pulse_c0..7 | 5 decks: 325.0, 5 (4) | 8 decks: 284.6, 0; the same 5: 162.5 |
| sat (DC sweep) | 18.8, 2 | 6.7, 2 |
| noise_fe_b0..7, noise_ck | not reached | 24.0 and 3.7, 0 |
| settle decks *_pd (own start, unchanged) | 139.0, 10 (0) | 146.9, 10 (0) |

The rule put 96 of 96 HBTs of the front-end part off, 78 of 78 of the interpolator part and
92 of 92 of the offset part (100 C). Deck fe_ac_b0 alone (scratch copy of its deck, the
before state's settle files): 88.0 CPU s and source stepping before, 2.9 CPU s and no stepping
after. Its op without the rule (source stepping, 19.2 CPU s) landed on another state than
the settled one: the four samplers' outputs balanced (sde_p - sde_n = 0.6 mV against the
settled 142 mV) and their hold transistors' thermal nodes 3.2 K apart; with the rule (1.2
CPU s) it is the settled state: 3.1 mV at most on the electrical nodes, except the input's
common-mode chain (pads, rx_term, the CTLE's first-stage inputs and emitters: 47 mV, the same
in both ops), which the 80 ns settle transient does not finish charging through the bench's
100 nF board capacitors; thermal nodes 0.37 K at most. That
state changed ctle_boost_db_b0's 8 GHz gain by 0.05 dB; ctle_boost_db at code 7 moved from
15.6261 to 15.6269 dB and return_loss_db from 8.6714 to 8.6715 dB.

## Bench blocks at typ (27 C)

Both finished; no saving: blocks_cpu_s 1377.3 before, 1435.1 after (4 % more, within the
shared machine's spread), every row figure the same (ctle_boost_db 18.0185, return_loss_db
9.0727, pi_inl_deg 5.5112, jtol_1mhz_uipp 0.75, hmargin_ui 0.469).

| decks | before: CPU s, stepped | after: CPU s, stepped |
|---|---|---|
| fe_ac_b0..7 | 19.2, 0 | 21.7, 0 |
| off_0..5 | 270.6, 36 | 257.7, 36 |
| pi_0..3 | 638.7, 63 | 663.0, 63 |
| pulse_c0..7 | 285.8, 0 | 294.8, 0 |
| sat | 3.7, 1 | 4.7, 1 |
| noise_fe_b0..7, noise_ck | 19.4, 2.9 | 17.0, 3.4 |
| settle decks *_pd | 137.0 | 172.8 |

At 27 C the front end's ops needed no stepping before either; the interpolator's and
offset's transients step (dynamic gmin) with or without the rule, as at slow.

## The lane's power-down operating point

The lane bench's settle deck (deck settle for the calibration scan, codes 18/34, trims 32,
its `.control` replaced by `op`; the cells of 49ea9c7), ngspice's own start against every HBT off
(816 HBTs), op CPU s and the way it converged:

| corner | own start | every HBT off |
|---|---|---|
| typ | 18.4, dynamic gmin | 31.8, dynamic gmin |
| slow | 30.0, dynamic gmin | 34.0, dynamic gmin |
| slow_cold | 17.2, dynamic gmin | 21.8, dynamic gmin |
| fast | 26.4, dynamic gmin | 16.0, dynamic gmin |
| typ, mismatch seed 1 | 108.2, fails every method (dynamic and true gmin, source stepping, transient op: "Timestep too small", xlane.xctle.xs1.xcore.xq1) | 99.8, source stepping (3289 iterations) |
| typ, mismatch seed 2 | fails every method (run on 41bf9a2) | 116.4, source stepping (3756 iterations) |

At the four nominal corners the two starts give the same vcc and vdd currents to six digits.
Seed 2 with its own start was not rerun here: it failed every method in the signoff run on
41bf9a2 (docs/runs/signoff-41bf9a2.md), whose cells, levels and lane bench are those of
49ea9c7 (no change to cells/, levels/ or benches/ between them).

## The lane with the kit's mismatch, typ, seed 1 (row prbs_errors_mismatch)

`SIGNOFF_HEADER=H SIGNOFF_NETLIST=N SIGNOFF_DIR=D SIGNOFF_CORNER=typ SIGNOFF_SEED=1
BLOCKS_JOBS=1 PDK=ihp-sg13g2 bash benches/lane/run.sh` in the copy with this change, H from
`benches/common/kit.sh header typ 1`, N the nine cells of 49ea9c7 in one file (signoff sim
takes `--samples` 0 or 2 and more, and 2 would also run the nominal lane). Every operating
point was found: the power-down op of the calibration scan's settle run (every HBT off,
source stepping; 247.6 CPU s with its 80 ns), the calibration scan's op from its settled
state (815 of 816 HBTs off, no stepping; 464.8 CPU s with the scan), the clocked run's
settle run (209.8 CPU s, source stepping) and the clocked run's op (no stepping; 1213.2 CPU s
with the run). Bench blocks inside it (the training, BLOCKS_TRAIN): 1637.9 CPU s. Wall time
about 67 minutes on the shared machine, under the bench's 90.

Printed: prbs_errors 0 of 272 bits, edge_errors 0 of 134, eye_height_mv 521.3,
eye_width_ui 0.641, cal flips 34 35 42 43 (de do ee eo), trained trims 31 34 41 42, data
code 52, edge code 4, boost 7, model_margin_mv 161.5 against lane_margin_mv 48.1
(margin_error_pct 235.8), device_overstress 41 (the demultiplexers' hv MOS vdb, 2.51 V
against 1.6 V, as in the nominal runs' 38), cpu_s_per_bit 0.649, cpu_s_per_bit_run 2.51,
settle_power_change_pct -0.433. Seed 2 was not run.
