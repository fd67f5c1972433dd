# cml_demux4: tail cascodes and the shared first divider, runs of 2026-12-21

Schematic everywhere (transistors with estimated wire loads; nothing extracted but the
interpolator inside the lane bench). Block decks by `benches/common/kit.sh run DECK CORNER
DIR`, one ngspice thread each, at most two at once on a machine shared with a CI run; CPU
seconds are user + system of each ngspice run. Limits by `check_limits.py` (docs/blocks.md
and the kit's cards; since this change also |VCE| and |VBE|, as obrix-meas stress), words by
`check_words.py` and `check_pair.py`, clock instants by `clock_delay.py`
(benches/cml_demux4/README.md gives the port nets).

## 1. The cell with the tail cascodes (before the shared divider)

cells/cml_demux4.spice with the isolated-well cascodes (gate vdd) under the buffers' and
followers' tails, no keep-alive on them yet, no shared divider (docs/notes/cml_demux4-tail-cascodes.md).

| deck | typ | slow | slow_cold | fast |
|---|---|---|---|---|
| pd_op: devices over a limit (the committed cell: 36 at every corner) | 0 | 0 | 0 | 0 |
| tran_settle (dstate -1, 80 ns): over a limit | 0 | 0 | 0 | 0 |
| tran_startup: over a limit; words | 0; 10 of 10 | 0; 10 of 10 | 0; 10 of 10 | 0; 10 of 10 |
| tran_prbs: over a limit; words | 0; 66 of 66 | 0; 66 of 66 | 0; 66 of 66 | 0; 66 of 66 |
| tran_prbs: vcc current, 18 to 50 ns (mA) | 6.66 | 6.40 | 6.37 | 6.92 |
| tran_prbs: smallest abs(q) at ckw (mV) | 205 | 214 | 215 | 192 |
| tran_startup: e4 after the falling ck crossing (ps) | 42.3 | 53.5 | 46.6 | 33.8 |
| tran_prbs CPU (s) | 365 | 396 | 361 | 423 |

The committed cell's e4 in the same deck (its own tran_startup.spice run by hand, for the
comparison): 40.4 / 51.3 / 44.7 / 32.3 ps.

Lane bench at typ on this cell (`signoff sim signoff/obrix.toml lane --corner typ --samples 0`,
run folder /tmp/h_demux/lane_typ_a, its raw files deleted afterwards): the power-down operating point of its settle
run converged (dynamic gmin stepping); prbs_errors 0 of 272, edge_errors 0 of 133,
device_overstress 0 (power-down 0, start-up 0, run 0), settled_max_dv_mv 19.90,
lane_power_mw 239.43, energy_pj_per_bit 15.619 (lane 14.964, deserialiser share 0.655),
bench_cpu_s 1493.8 (settle 171.9 CPU s, clocked run 1263.2); 21.5 minutes of wall time.

## 2. The shared first divider, first lane run

The cell with the shared divider but no keep-alives on the tail cascodes. Lane bench at typ
as above (/tmp/h_demux/lane_typ_b): the settle run's power-down operating point converged
(dynamic gmin stepping), and the clocked run ran to its end, but the bench refused its start:
xlane.xmdo.xcb1.e and xlane.xmeo.xcb1.e (and their t) stood at 1.952 V at the end of the
settle run and at 1.820 V in the clocked run's operating point, 132 mV apart against its
100 mV; no figure was printed. The fix (keep-alives) is in docs/notes/cml_demux4-shared-divider.md.

## 3. The present cell (cascodes with keep-alives, shared divider)

Block decks, the block alone in the even role (shr at vss) unless said:

| deck | typ | slow | slow_cold | fast |
|---|---|---|---|---|
| pd_op: over a limit; vcc current (uA) | 0; 111 | 0; 68 | 0; 96 | 0; 164 |
| pd_op: xdb's emitter node / cascode source (V) | 1.83 / 0.90 | 1.82 / 0.86 | 1.64 / 0.73 | 1.89 / 0.96 |
| tran_settle (80 ns): over a limit | 0 | 0 | 0 | 0 |
| tran_startup: over a limit; words; alignment | 0; 10 of 10; 123 | 0; 10 of 10; 123 | 0; 10 of 10; 123 | 0; 10 of 10; 123 |
| tran_startup: first right word after rst starts to fall (ns) | 1.33 | 1.36 | 1.34 | 1.30 |
| tran_startup: dividers within 1 % of running from (ns after the release) | 1.5 | 3.75 | 2.0 | 0.375 |
| tran_startup: vcc current in reset, 10 to 14.9 ns (mA) | 3.57 | 3.06 | 3.27 | 3.95 |
| tran_prbs: over a limit; words; alignment | 0; 66 of 66; 3 | 0; 66 of 66; 3 | 0; 66 of 66; 3 | 0; 66 of 66; 3 |
| tran_prbs: vcc current, 18 to 50 ns (mA) | 7.47 | 7.16 | 7.14 | 7.78 |
| tran_prbs: smallest abs(q) at ckw (mV); latency (ps) | 203; 545 | 207; 580 | 212; 558 | 192; 519 |
| tran_pair: over a limit, even / odd | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| tran_pair: words even / odd (from 17 ns) | 26 / 26 right | 26 / 26 right | 26 / 26 right | 26 / 26 right |
| tran_pair: pair offset (check_pair.py), pairs | +1, 26 | +1, 26 | +1, 25 | +1, 26 |
| tran_pair: odd ckw after even ckw (ps) | 62.3 to 62.6 | 61.3 to 62.5 | 62.3 to 62.7 | 62.6 to 62.7 |
| tran_pair: vcc current even / odd, 18 to 30 ns (mA) | 7.47 / 4.24 | 7.13 / 4.06 | 7.14 / 4.05 | 7.78 / 4.43 |
| tran_pair: c4 after its own falling ck crossing, even / odd (ps) | 43.4 / 43.4 | 55.1 / 54.9 | 47.7 / 47.7 | 34.7 / 34.9 |
| ac_cin: ck per side, even / odd, 2 to 8 GHz (fF) | 13.5-11.7 / 6.6 | 13.8-11.8 / 7.2-7.1 | 15.3-12.6 / 7.3-7.2 | 12.9-11.5 / 6.1 |
| ac_cin: d per side, 2 to 8 GHz (fF) | 13.6-12.5 | 14.1-12.6 | 15.3-13.6 | 13.0-12.3 |
| CPU (s): pd_op, settle, startup, prbs, pair, ac_cin | 1, 12, 146, 354, 588, 32 | 2, 8, 155, 362, 567, 10 | 2, 5, 150, 333, 503, 35 | 1, 7, 163, 315, 519, 32 |

Least margins over all of these (both roles): npn13G2 VBC 0.279 V of 0.3 (xo.xs2, tran_pair,
slow_cold), VCE 1.12 V, abs(VBE) 0.92 V; sg13_lv Vds and Vdb 1.38 V (a keep-down, fast), Vgs
and Vgd 1.35 V (xidp, fast); sg13_hv Vdb 1.46 V (xhc, slow_cold).

Operating points: pd_op by dynamic gmin stepping at every corner; tran_startup, tran_prbs,
tran_settle and tran_pair by dynamic gmin stepping, or true gmin stepping after a failed
dynamic one (typ and fast for most, slow for startup and prbs); ac_cin (rst high, ibias on, two
blocks) by source stepping after failed gmin stepping at typ, slow_cold and fast. The logs of
tran_prbs and tran_pair at fast, tran_settle at fast and ac_cin at typ, slow_cold and fast
carry the rppd model's "V(i1,c) voltage is greater than specified by vmax" warnings from the
operating point's iterations.

Power saved: by the design units 1.7 mA from vcc a pair (the odd block 3.3 mA less, its
section off; the even one 0.8 mA more, xe4s's 0.4 mA a side: 7.55 + 4.25 mA against twice
6.75 mA), 8.5 mW for the two pairs; in the decks, tran_pair's even and odd against twice section 1's
tran_prbs current: 1.61 / 1.61 / 1.55 / 1.63 mA a pair (typ / slow / slow_cold / fast).

Lane bench at typ on this cell (/tmp/h_demux/lane_typ_c, a scratch folder): the settle run's power-down
operating point converged (dynamic gmin stepping); prbs_errors 0 of 272, edge_errors 0 of
133, device_overstress 0 (power-down 0, start-up 0, run 0), settled_max_dv_mv 19.90,
lane_power_mw 231.29, energy_pj_per_bit 15.359 (lane 14.456, deserialiser share 0.903),
eye 516.2 mV and 0.648 UI, model_agreement 11.79 %, trained codes data 10 and edge 26 (11
and 27 in section 1), bench_cpu_s 1517.1 (settle 145.9 CPU s, clocked run 1322.0); 20.6
minutes of wall time. Against section 1's run: 8.14 mW less lane power. Between the two runs
other files of the working tree changed too (the deserialiser cell, which its bench's share
shows, and the extracted interpolator netlist that signoff writes at each run, whose element
names differ); the lane's cells other than cml_demux4, deser8 (not in the lane level) and the
extracted interpolator were the same text, and the lane level differed only in the
demultiplexers' lines.

Not run: tran_window, tran_levels, tran_limits, tran_sampler on any of these cells; the lane
at slow, slow_cold and fast; tran_settle with d at its common mode (dstate 0); any mismatch
sample; a release of rst at another instant in the clock period than the decks' 15 ns.
