# Device stress at ff and 100 C (make stress-hot)

ff at 100 C is no corner of the specification (its fast corner is ff at -20 C, its slow one ss
at 100 C). There the power-down nodes float highest and the drain-to-bulk junctions are worst,
so the lane bench's three stress counts are run there too: `make stress-hot`
(benches/lane/stress_hot.sh: the fast corner's kit sections, .temp 100, vdd 1.26 V, vcc
2.625 V; every leaf cell, the interpolator extracted; fixed codes, data code 18 and every trim
32, since no model parameters exist at this corner). Schematic cells, extracted interpolator.
Each device over is listed with its figure in the run's lane/stress_worst.txt; the tables here
group them by block. Failures are recorded as they came.

## Run 1 (2026-12-21, 11:54 to 13:20 UTC, the machine shared with a CI run and other simulations)

The tree of main at aa07174 with the lane bench's three-state stress check of c16b007 (before
its commit: benches/lane/run.sh, tools/meas) and the interpolator as extracted at aa07174
(before the layout changes and the isolation-well junctions of c16b007). The cells were the
committed ones of aa07174.

Bench figures: 0 of 272 data bits and 0 of 133 edge bits wrong (fixed codes), settled_max_dv_mv
18.6, lane_power_mw 306.4, CPU 314 s (settle) and 1088 s (run).

| state | devices over | where |
|---|---|---|
| power-down (device_overstress_powerdown) | 280 | each demultiplexer 50: the buffer and follower tail NMOS (xmt of xdb xcb1 xcb2 xbw0 xbw1 xbw2; xmp xmn of xe8 xe4 xe2) and the divider latches' devices, Vds up to 2.161 V (xbw1's xmt); every latch's keep-alive xka (Vds) and series switch xsw (Vgd, down to -1.542 V); and in every one of the twenty converters the four NMOS of step 4, Vgb 1.6154 V against the kit card's 1.6 V |
| start-up (device_overstress_startup) | 296 | the same during the settle run (Vds up to 2.164 V, converters' Vgb 1.6162 V), and while the dividers' reset falls and after it 5 devices a demultiplexer: xe2's tail xmp (Vds 1.508 V, 2.86 ns into the run, as its current comes up) and the dummy keep-downs xkdd of the four dividers (Vds up to 1.502 V) |
| run (device_overstress_run) | 32 | 8 a demultiplexer: the dividers' reset-sink keep-downs xkd and xkdd, Vds 1.5009 to 1.5022 V |
| any state (device_overstress) | 312 | |

Not met: every count above. The demultiplexers' cells of aa07174 hold the buffer and follower
tails open in power-down at every corner (its header); at 100 C with the fast devices the
latches' keep-alives and switches and the converters' input pairs go over too, which the four
corners of the specification do not show.

## Run 2 (2026-12-21, 14:58 to 16:14 UTC, at nice 19 beside a whole CI run)

`bash benches/lane/stress_hot.sh build/stress-hot2` (what `make stress-hot` runs) on the cells
of e0837a8 (the demultiplexers' tail cascodes and shared first divider, the deser8 with its
retimer) and the interpolator as extracted at e0837a8 (GDS sha256 a00d4d85...1bfa5994). The
lane bench ran to its end and printed its figures; then its shell stopped with "benches/lane/
run.sh: line 770: unexpected EOF while looking for matching `"'" (that file was edited, a
comment, during the run; bash reads the lines after a script's main function only when it
returns), so the script exited 2 after the figures below.

Bench figures: 0 of 272 data bits wrong (fixed codes), settled_max_dv_mv 18.6, lane_power_mw
293.2.

| state | devices over | where |
|---|---|---|
| power-down (device_overstress_powerdown) | 80 | in every one of the twenty converters the four NMOS of step 4 (xm1 xm1b xm2 xm2b), Vgb 1.6154 V against the kit card's 1.6 V; no demultiplexer device |
| start-up (device_overstress_startup) | 88 | the same 80 through the settle run (Vgb up to 1.6162 V), and while the dividers' reset falls the even demultiplexers' divider keep-downs xkdd (Vds up to 1.5016 V) |
| run (device_overstress_run) | 16 | the even demultiplexers' divider keep-downs xkd and xkdd, Vds up to 1.5019 V |
| any state (device_overstress) | 96 | |

Not met: every count above. The demultiplexers' tail cascodes took their 200 power-down
devices to 0 at this corner too; what is left is the converters' input pairs by 15 to 16 mV of
gate-to-bulk and the dividers' keep-downs by 2 mV of Vds, both only at 100 C with the fast
devices and supplies.
