# cml2cmos: its own benches at the four corners

## Runs of 2026-12-21: the input contract narrowed to the demultiplexer's outputs

What changed (every figure below is the schematic's, ngspice 45 on the transistors, one deck
at one corner by hand with `benches/common/kit.sh run DECK CORNER RUNDIR`, two runs at a time,
on a machine loaded to 16 to 20 by other simulations; CPU is ngspice's user time from
`/usr/bin/time`):

- cells/cml2cmos.spice: its header only (the Ports' input contract, every figure rerun here,
  Rce's value); not one device line changed, so the runs "after" are of the same circuit as
  the runs "before".
- benches/cml2cmos/clk.spice and prbs.spice: the five input cases are the corners and the
  middle of the new contract (high level vcc+hi, low level vcc+hi-sw, (hi, sw) = (+0.01,
  0.26), (+0.01, 0.18), (-0.01, 0.26), (-0.01, 0.18), (0, 0.22) V); each side drives through
  the demultiplexer's own output load (rppd w=2u, l=7.83u for the word clock in clk.spice,
  10.5u for data in prbs.spice) and the lane's 15 fF of wire, in place of 100 ohm; both now
  write devices.txt and one raw file a case for the limits.
- benches/cml2cmos/powerdown.spice: its four converters get the demultiplexer's sequence
  (below, "powerdown.spice's inputs") through the same loads; it writes what it wrote before.
- benches/cml2cmos/limits.py (new): the worst margin of every device limit of one instance in
  each time window (state), from `listing e` and the raw file; `--selftest` passes (known
  answers for an NMOS over Vgs, a PMOS at -1.45 V, a forward VBC of 0.31 V, VCE, the windows
  and the prefix; a missing node, a raw file cut short or garbled, a window without a point,
  a missing listing, an hv device and a prefix without a device each fail).
- benches/cml2cmos/wordclk.spice: not changed here. Its driver line `xbw2 ... ib2 vcc vdd 0
  cml_demux4_buf` takes the vdd port that the working tree's cells/cml_demux4.spice gave
  cml_demux4_buf on 2026-12-21 (a tail cascode xmc in every buffer, not committed when these
  runs were made); the runs "after" used that cml_demux4.spice (md5 63dfa804...), the runs
  "before" the committed one (aa07174). cml_demux4_buf was the same in the working tree's
  later copy of 12:46 UTC.
- The other files the decks include (cells/bias.spice, cells/deser8.spice,
  benches/bias/bias_lane.spice) were as committed in aa07174 for every run.

The runs "before" are the decks and the cell as committed at aa07174, with only the `listing`
and `write` lines of clk.spice and prbs.spice added (so that their limits could be read). Their
first clk.spice and prbs.spice runs wrote no raw file ("Error: k.raw: no such variable": ngspice
reads `$k.raw` as a variable of that name) and were set aside; the decks now write
`clk_{$k}.raw`, and the clk.spice and prbs.spice figures "before" are from the second runs.

Every log (before and after) carries "The temperature limiting function received NaN." once,
during an operating point's gmin stepping, OSDI vmax warnings of rppd resistors and
"Warning: output of command 'listing' will be truncated"; no log has an error, "Timestep too
small" or a transient that stopped before its end. The operating points: powerdown.spice by
dynamic gmin stepping at every corner, before and after; wordclk.spice by source stepping at
typ, slow_cold and fast and dynamic gmin stepping at slow before, and by dynamic gmin stepping at
typ and slow, source stepping at slow_cold and fast after (the driver stage differs).

### The input contract (the demultiplexer's outputs in every state)

The demultiplexer's own decks, unchanged, by the same kit.sh (benches/cml_demux4; pd_op.spice
and tran_startup.spice on the committed cells/cml_demux4.spice of aa07174; tran_settle.spice
and a copy of tran_prbs.spice that also writes q0..q3 and ckw single-ended, on the working
tree's cell of 11:56 UTC, the buffers with their tail cascode). Levels in mV from vcc; a
"median" is the time-weighted median over the stretches above (high) or below (low) vcc-0.1 V,
17 to 50 ns of tran_prbs.spice and 17 to 22 ns of tran_startup.spice:

| corner | power-down, all outputs (pd_op) | reset, clocks still: q0..q3 / ckw_p / ckw_n at 80 ns (tran_settle) | reset, dividers clocked: ckw_p lowest (tran_startup) | running q0..q3: high median, highest; low median, lowest (tran_prbs) | running ckw: the same (tran_prbs) | the same, committed cell (tran_startup) q / ckw |
|---|---|---|---|---|---|---|
| typ | -1.6 (q), 0.0 (ckw) | -1.6 / -205.7 / -0.1 | -225.6 | -3.5, +5.3; -206.8, -219.9 | -5.9, +2.0; -203.0, -207.2 | -3.7, +5.6; -206.9, -219.1 / -5.6, +2.4; -222.0, -228.2 |
| slow | -1.1, 0.0 | -1.1 / -219.3 / -0.8 | -236.1 | -5.5, +5.4; -218.2, -232.4 | -9.6, +1.2; -212.4, -220.8 | -5.6, +5.6; -218.1, -232.5 / -9.1, +1.7; -232.3, -243.4 |
| slow_cold | -1.5, 0.0 | -1.5 / -214.9 / 0.0 | -238.3 | -3.0, +6.2; -216.4, -231.8 | -7.5, +2.5; -210.5, -217.2 | -3.0, +6.6; -216.7, -230.9 / -7.2, +2.8; -231.9, -241.1 |
| fast | -2.2, 0.0 | -2.2 / -191.5 / 0.0 | -211.4 | -2.4, +4.7; -193.5, -203.9 | -3.5, +2.1; -190.6, -192.8 | -2.5, +4.9; -193.6, -203.2 / -3.4, +2.4; -209.0, -212.8 |

While the bias comes up in tran_settle.spice, ckw_n dips by at most 20.6 (fast) to 32.4 mV
(slow) before it returns to vcc. tran_prbs.spice's words were right (check_words.py --skip 17:
66 words, 0 bit errors at every corner; smallest |q| at the word clock 204.8 / 213.9 / 214.7 /
191.9 mV typ / slow / slow_cold / fast; vcc current 6.66 / 6.40 / 6.37 / 6.92 mA, 18 to 50 ns).
CPU: pd_op 0.7 to 1.7 s, tran_startup 130 to 176 s, tran_settle 5 to 8 s, tran_prbs 344 to
433 s.

From these, the converter's contract (its header, Ports): running, high level vcc-0.01 to
vcc+0.01 V and single-ended swing 0.18 to 0.26 V (both cells of the demultiplexer, all four
corners, inside it by 0.4 mV at least: the median high of ckw at slow, -9.6 mV); in reset the
data inputs both at vcc and the word clock's in_p 0.19 to 0.24 V under its in_n at vcc; in
power-down both at vcc. The general window of docs/blocks.md (common mode vcc-0.45 to
vcc-0.10 V, 150 to 400 mV, high levels up to vcc+0.1 V and low levels down to vcc-0.65 V) holds
levels that no demultiplexer output reaches in any state.

powerdown.spice's inputs now: x1, x2, x3 are data converters (both inputs at vcc through
power-down and the reset, then from 40 ns, the release, a 2 GHz clock: x1 high level
vcc+0.01 V and swing 0.26 V, x2 vcc-0.01 V and 0.18 V, x3 vcc and 0.22 V); x4 is a word-clock
converter (in_p falls to vcc-0.26 V from 5 to 10 ns while in_n stays at vcc, then from 40 ns
the clock at vcc+0.01 V and 0.26 V). Before: x1 at common mode vcc-0.45 V and 150 mV, x2
vcc-0.10 V and 400 mV, x3 vcc-0.275 V and 275 mV, reached from vcc over 20 to 30 ns with the
bias on; x4 in_n at vcc-0.25 V from 5 to 10 ns, then vcc-0.125 V and 250 mV; every side through
100 ohm.

### Worst margin of every device limit, each state, before and after

benches/cml2cmos/limits.py on each run's devices.txt and raw file(s), prefix x1. .. x4. for
powerdown.spice (the least over the four converters), x1. elsewhere (the least over the five
cases of clk.spice and prbs.spice). Margins in mV to the limit (sg13_lv: 1.5 V for Vgs, Vgd,
Vds, 1.6 V for Vgb, Vdb, Vsb; npn13G2: VCE 1.5 V, VBC +0.3 V, VBE 1.6 V); a negative margin is a
device over its limit. States: powerdown.spice power-down 0 to 5 ns (en low; the first point is
the operating point), start-up 5 to 40 ns (the bias comes up, the demultiplexer in reset),
release 40 to 45 ns (the inputs move from their reset levels to running), running 45 to 60 ns;
wordclk.spice reset 0 to 2.7 ns (the word clock held apart, bias on) and running 2.7 to 30 ns.
obrix-meas stress (build/bin/obrix-meas of 2026-12-21 11:52 UTC) on the whole of each run gives
the same count of devices over a limit in every run.

Before (aa07174):

| deck, state | corner | vgs | vgd | vds | vgb | vdb | vsb | vce | vbc | vbe | least margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| powerdown.spice, power-down 0-5 ns | typ | 300 | 300 | 300 | 210 | 400 | 1252 | 378 | 230 | 794 | x4.xm1 vgb 1.391 V |
| powerdown.spice, power-down 0-5 ns | slow | 358 | 360 | 348 | 158 | 448 | 1300 | 482 | 254 | 872 | x4.xm2 vgb 1.442 V |
| powerdown.spice, power-down 0-5 ns | slow_cold | 360 | 360 | 360 | 360 | 460 | 1329 | 236 | 234 | 747 | x4.xq1 vbc 0.067 V |
| powerdown.spice, power-down 0-5 ns | fast | 240 | 240 | 240 | 235 | 340 | 1204 | 358 | 205 | 747 | x4.xq1 vbc 0.095 V |
| powerdown.spice, start-up 5-40 ns | typ | 253 | 250 | 253 | 207 | 353 | 1252 | 230 | 178 | 787 | x3.xq1 vbc 0.122 V |
| powerdown.spice, start-up 5-40 ns | slow | 316 | 316 | 316 | 156 | 416 | 1300 | 289 | 209 | 862 | x4.xm1 vgb 1.444 V |
| powerdown.spice, start-up 5-40 ns | slow_cold | 314 | 310 | 314 | 357 | 414 | 1329 | 32 | 185 | 742 | x1.xq3 vce 1.468 V |
| powerdown.spice, start-up 5-40 ns | fast | 192 | 192 | 192 | 231 | 292 | 1203 | 150 | 128 | 742 | x4.xq3 vbc 0.172 V |
| powerdown.spice, release 40-45 ns | typ | 279 | 276 | 252 | 379 | 352 | 1342 | 163 | 67 | 760 | x2.xq3 vbc 0.233 V |
| powerdown.spice, release 40-45 ns | slow | 340 | 336 | 308 | 440 | 408 | 1355 | 260 | 86 | 813 | x2.xq3 vbc 0.214 V |
| powerdown.spice, release 40-45 ns | slow_cold | 332 | 324 | 261 | 432 | 361 | 1421 | **-25** | 94 | 711 | **x1.xq4 vce 1.525 V (over)** |
| powerdown.spice, release 40-45 ns | fast | 212 | 212 | 192 | 312 | 292 | 1318 | 96 | 14 | 728 | x2.xq3 vbc 0.286 V |
| powerdown.spice, running 45-60 ns | typ | 279 | 278 | 252 | 379 | 352 | 1342 | 163 | 76 | 760 | x2.xq4 vbc 0.224 V |
| powerdown.spice, running 45-60 ns | slow | 346 | 347 | 309 | 446 | 409 | 1358 | 261 | 87 | 813 | x2.xq4 vbc 0.213 V |
| powerdown.spice, running 45-60 ns | slow_cold | 340 | 340 | 261 | 440 | 361 | 1422 | **-24** | 99 | 711 | **x1.xq4 vce 1.524 V (over)** |
| powerdown.spice, running 45-60 ns | fast | 212 | 212 | 192 | 312 | 292 | 1318 | 111 | 29 | 728 | x2.xq4 vbc 0.271 V |
| wordclk.spice, reset (split input) 0-2.7 ns | typ | 300 | 300 | 300 | 400 | 400 | 1374 | 244 | 214 | 809 | x1.xq4 vbc 0.086 V |
| wordclk.spice, reset (split input) 0-2.7 ns | slow | 360 | 360 | 360 | 460 | 460 | 1385 | 361 | 224 | 880 | x1.xq4 vbc 0.076 V |
| wordclk.spice, reset (split input) 0-2.7 ns | slow_cold | 360 | 360 | 360 | 460 | 460 | 1455 | 245 | 227 | 762 | x1.xq2 vbc 0.073 V |
| wordclk.spice, reset (split input) 0-2.7 ns | fast | 240 | 240 | 240 | 340 | 340 | 1352 | 149 | 167 | 765 | x1.xq5 vce 1.351 V |
| wordclk.spice, running 2.7-30 ns | typ | 270 | 271 | 251 | 370 | 351 | 1355 | 228 | 197 | 776 | x1.xq3 vbc 0.103 V |
| wordclk.spice, running 2.7-30 ns | slow | 334 | 335 | 320 | 434 | 420 | 1366 | 349 | 210 | 841 | x1.xq3 vbc 0.090 V |
| wordclk.spice, running 2.7-30 ns | slow_cold | 321 | 321 | 265 | 421 | 365 | 1439 | 227 | 222 | 731 | x1.xq2 vbc 0.077 V |
| wordclk.spice, running 2.7-30 ns | fast | 211 | 211 | 194 | 311 | 294 | 1329 | 131 | 150 | 737 | x1.xq6 vce 1.369 V |
| clk.spice, running 1-8 ns, 5 cases | typ | 279 | 278 | 251 | 379 | 351 | 1324 | 130 | 88 | 760 | x1.xq3 vbc 0.211 V |
| clk.spice, running 1-8 ns, 5 cases | slow | 344 | 345 | 304 | 444 | 404 | 1368 | 196 | 36 | 811 | x1.xq3 vbc 0.264 V |
| clk.spice, running 1-8 ns, 5 cases | slow_cold | 340 | 340 | 261 | 440 | 361 | 1427 | 7 | 93 | 710 | x1.xq4 vce 1.493 V |
| clk.spice, running 1-8 ns, 5 cases | fast | 213 | 213 | 197 | 313 | 297 | 1264 | 67 | 88 | 729 | x1.xq3 vce 1.433 V |
| prbs.spice, running 1-21 ns, 5 cases | typ | 270 | 271 | 251 | 370 | 351 | 1321 | 131 | 87 | 760 | x1.xq2 vbc 0.213 V |
| prbs.spice, running 1-21 ns, 5 cases | slow | 331 | 331 | 304 | 431 | 404 | 1364 | 197 | 41 | 811 | x1.xq4 vbc 0.259 V |
| prbs.spice, running 1-21 ns, 5 cases | slow_cold | 320 | 320 | 259 | 420 | 359 | 1424 | 7 | 87 | 710 | x1.xq4 vce 1.493 V |
| prbs.spice, running 1-21 ns, 5 cases | fast | 213 | 213 | 194 | 313 | 294 | 1263 | 66 | 87 | 729 | x1.xq3 vce 1.434 V |

After (the narrowed contract):

| deck, state | corner | vgs | vgd | vds | vgb | vdb | vsb | vce | vbc | vbe | least margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| powerdown.spice, power-down 0-5 ns | typ | 300 | 300 | 300 | 210 | 400 | 1252 | 378 | 230 | 794 | x4.xm2 vgb 1.391 V |
| powerdown.spice, power-down 0-5 ns | slow | 358 | 360 | 349 | 158 | 449 | 1300 | 481 | 254 | 872 | x4.xm1 vgb 1.442 V |
| powerdown.spice, power-down 0-5 ns | slow_cold | 360 | 360 | 360 | 360 | 460 | 1329 | 236 | 234 | 747 | x4.xq1 vbc 0.066 V |
| powerdown.spice, power-down 0-5 ns | fast | 240 | 240 | 240 | 235 | 340 | 1204 | 358 | 205 | 747 | x4.xq2 vbc 0.095 V |
| powerdown.spice, start-up 5-40 ns | typ | 253 | 250 | 253 | 207 | 353 | 1252 | 244 | 178 | 787 | x3.xq1 vbc 0.122 V |
| powerdown.spice, start-up 5-40 ns | slow | 316 | 316 | 316 | 156 | 416 | 1300 | 363 | 209 | 862 | x4.xm2 vgb 1.444 V |
| powerdown.spice, start-up 5-40 ns | slow_cold | 314 | 310 | 314 | 357 | 414 | 1329 | 188 | 185 | 742 | x3.xq1 vbc 0.115 V |
| powerdown.spice, start-up 5-40 ns | fast | 192 | 192 | 192 | 231 | 292 | 1203 | 150 | 127 | 742 | x4.xq4 vbc 0.173 V |
| powerdown.spice, release 40-45 ns | typ | 271 | 272 | 251 | 371 | 351 | 1351 | 213 | 168 | 772 | x1.xq3 vbc 0.133 V |
| powerdown.spice, release 40-45 ns | slow | 334 | 335 | 318 | 434 | 418 | 1360 | 335 | 184 | 832 | x1.xq3 vbc 0.117 V |
| powerdown.spice, release 40-45 ns | slow_cold | 321 | 322 | 266 | 421 | 366 | 1433 | 210 | 211 | 725 | x1.xq6 vce 1.290 V |
| powerdown.spice, release 40-45 ns | fast | 212 | 213 | 194 | 312 | 294 | 1329 | 118 | 122 | 737 | x1.xq6 vce 1.382 V |
| powerdown.spice, running 45-60 ns | typ | 280 | 277 | 251 | 380 | 351 | 1353 | 223 | 180 | 773 | x4.xq3 vbc 0.120 V |
| powerdown.spice, running 45-60 ns | slow | 347 | 347 | 319 | 447 | 419 | 1365 | 342 | 192 | 833 | x4.xq3 vbc 0.108 V |
| powerdown.spice, running 45-60 ns | slow_cold | 340 | 339 | 267 | 440 | 367 | 1436 | 220 | 212 | 725 | x4.xq2 vbc 0.087 V |
| powerdown.spice, running 45-60 ns | fast | 212 | 213 | 194 | 312 | 294 | 1331 | 128 | 135 | 737 | x4.xq6 vce 1.372 V |
| wordclk.spice, reset (split input) 0-2.7 ns | typ | 300 | 300 | 300 | 400 | 400 | 1374 | 244 | 214 | 809 | x1.xq4 vbc 0.086 V |
| wordclk.spice, reset (split input) 0-2.7 ns | slow | 360 | 360 | 360 | 460 | 460 | 1385 | 361 | 224 | 880 | x1.xq4 vbc 0.076 V |
| wordclk.spice, reset (split input) 0-2.7 ns | slow_cold | 360 | 360 | 360 | 460 | 460 | 1455 | 245 | 227 | 762 | x1.xq2 vbc 0.073 V |
| wordclk.spice, reset (split input) 0-2.7 ns | fast | 240 | 240 | 240 | 340 | 340 | 1352 | 149 | 167 | 765 | x1.xq5 vce 1.351 V |
| wordclk.spice, running 2.7-30 ns | typ | 270 | 271 | 251 | 370 | 351 | 1357 | 230 | 199 | 778 | x1.xq3 vbc 0.101 V |
| wordclk.spice, running 2.7-30 ns | slow | 334 | 335 | 321 | 434 | 421 | 1368 | 352 | 213 | 844 | x1.xq3 vbc 0.087 V |
| wordclk.spice, running 2.7-30 ns | slow_cold | 321 | 321 | 265 | 421 | 365 | 1441 | 230 | 222 | 733 | x1.xq2 vbc 0.078 V |
| wordclk.spice, running 2.7-30 ns | fast | 211 | 211 | 194 | 311 | 294 | 1331 | 133 | 152 | 738 | x1.xq6 vce 1.367 V |
| clk.spice, running 1-8 ns, 5 cases | typ | 280 | 278 | 252 | 380 | 352 | 1346 | 231 | 192 | 773 | x1.xq3 vbc 0.107 V |
| clk.spice, running 1-8 ns, 5 cases | slow | 345 | 345 | 311 | 445 | 411 | 1387 | 312 | 141 | 831 | x1.xq3 vbc 0.159 V |
| clk.spice, running 1-8 ns, 5 cases | slow_cold | 340 | 340 | 263 | 440 | 363 | 1455 | 191 | 209 | 724 | x1.xq6 vce 1.309 V |
| clk.spice, running 1-8 ns, 5 cases | fast | 213 | 214 | 199 | 313 | 299 | 1287 | 177 | 207 | 739 | x1.xq6 vce 1.323 V |
| prbs.spice, running 1-21 ns, 5 cases | typ | 271 | 271 | 252 | 371 | 352 | 1346 | 232 | 197 | 776 | x1.xq3 vbc 0.103 V |
| prbs.spice, running 1-21 ns, 5 cases | slow | 331 | 332 | 311 | 431 | 411 | 1385 | 313 | 145 | 835 | x1.xq3 vbc 0.155 V |
| prbs.spice, running 1-21 ns, 5 cases | slow_cold | 320 | 321 | 260 | 420 | 360 | 1455 | 192 | 212 | 727 | x1.xq6 vce 1.308 V |
| prbs.spice, running 1-21 ns, 5 cases | fast | 213 | 213 | 194 | 313 | 294 | 1288 | 178 | 206 | 740 | x1.xq6 vce 1.322 V |

So: before, 2 devices over a limit (x1's Q3/Q4 at VCE 1.525 V at slow_cold, the general
window's lowest input, once the clock ran); after, none in any state at any corner in the four
decks. The margins that moved: Q3/Q4's VCE (the lowest input gone: 7 to 32 mV before at
slow_cold, 188 mV and more after) and VBC (the highest input gone: 14 mV at fast before, 122 mV
and more after); the least HBT margin is now Q5/Q6's VCE at fast (1.382 V in powerdown.spice at
the release, 1.367 V in wordclk.spice), which was 1.404 V before (x2, the 400 mV input). The
power-down and start-up states are the same circuit in the same state before and after
(inputs at vcc): the step-4 NMOS's Vgb at slow, 1.442 V in power-down and 1.444 V in the
start-up, stays the least MOS margin of those states (156 mV).

### Printed figures, before and after

| deck | corner | before (aa07174) | after |
|---|---|---|---|
| clk.spice delay, ns | typ | 0.2959 to 0.3011 | 0.2945 to 0.2992 |
| | slow | 0.3882 to 0.4124 | 0.3886 to 0.4036 |
| | slow_cold | 0.3842 to 0.4134 | 0.3909 to 0.4105 |
| | fast | 0.2218 to 0.2294 | 0.2203 to 0.2273 |
| clk.spice duty cycle, % | typ | 49.32 to 50.00 | 49.46 to 49.58 |
| | slow | 51.18 to 54.71 | 51.82 to 52.42 |
| | slow_cold | 52.16 to 53.88 | 53.27 to 53.83 |
| | fast | 48.80 to 49.09 | 48.84 to 48.89 |
| clk.spice vcc / vdd current, mA | typ | 0.639 to 0.660 / 0.720 to 0.752 | 0.656 to 0.657 / 0.723 to 0.725 |
| | fast | 0.728 to 0.753 / 0.883 to 0.922 | 0.748 to 0.749 / 0.886 to 0.889 |
| prbs.spice delay, ns | typ | 0.2717 to 0.2772 | 0.2705 to 0.2756 |
| | slow | 0.3697 to 0.3866 | 0.3705 to 0.3800 |
| | slow_cold | 0.3696 to 0.3866 | 0.3763 to 0.3857 |
| | fast | 0.2034 to 0.2107 | 0.2020 to 0.2089 |
| prbs.spice spread over the pattern, ps | typ / slow / slow_cold / fast | 0.15 / 0.23 / 1.19 / 0.14 | 0.09 / 0.10 / 0.36 / 0.10 |
| wordclk.spice delay rise / fall, ns | typ | 0.2998 / 0.2974 | 0.3000 / 0.2977 |
| | slow | 0.3910 / 0.4192 | 0.3914 / 0.4213 |
| | slow_cold | 0.3889 / 0.4044 | 0.3886 / 0.4049 |
| | fast | 0.2272 / 0.2210 | 0.2271 / 0.2209 |
| wordclk.spice duty cycle, % | typ / slow / slow_cold / fast | 49.50 / 55.64 / 53.10 / 48.74 | 49.53 / 55.98 / 53.25 / 48.76 |
| wordclk.spice vc1 / vtop / vq p-p 20-30 ns, mV | typ; fast | 15.9 / 14.1 / 8.7; 17.4 / 15.3 / 11.5 | 13.9 / 12.5 / 7.8; 15.6 / 13.8 / 10.5 |
| wordclk.spice vcc current 20-30 ns (with the driver stage), mA | typ / fast | 0.886 / 1.090 | 0.865 / 1.067 |
| powerdown.spice out swing 55-60 ns, V | slow | 0.966 (x1) to 1.166 | 1.153 to 1.161 |
| CPU s, before / after | | powerdown 39 to 50, wordclk 19 to 25, clk 60 to 78, prbs 111 to 146 | powerdown 36 to 45, wordclk 18 to 19, clk 56 to 63, prbs 112 to 141 |

The delays, duty cycles and currents that moved did so because the five cases moved (the
general window's lowest and smallest inputs, the slowest and the most skewed at slow, are gone)
and, in prbs.spice and clk.spice, because the source is now the demultiplexer's load instead of
100 ohm; the circuit is the same. wordclk.spice's inputs are its driver's, as before: its
figures moved with the driver stage (xbw2 with its tail cascode: the deck's vcc current is 21
uA lower at typ and 23 uA at fast, and the word clock's swing at the converter smaller), not
with this cell. The word clock's duty cycle at
slow, 55.6 % before and 56.0 % after, is over the 55 % of note "cml2cmos: duty cycle out of
45..55% at slow_cold" while the driver's differential output crosses at 49.99 %: note
"cml2cmos: the word clock's duty cycle at slow" (not fixed).

### Q5/Q6 in wordclk.spice (the devices named in the lane's stops)

| corner | VBC max before / after, V | VCE max before / after, V |
|---|---|---|
| typ | -0.2421 / -0.2459 | 1.2722 / 1.2697 |
| slow | -0.2254 / -0.2293 | 1.1507 / 1.1477 |
| slow_cold | -0.2151 / -0.2193 | 1.2734 / 1.2703 |
| fast | -0.2638 / -0.2671 | 1.3690 / 1.3670 |

The cell's Q5/Q6 and latch did not change; the 3 to 4 mV are the driver's (its lower swing:
the converter's input low level 0.232 V under vcc before and 0.211 V after at typ, 0.255 and
0.234 V at fast). The lane's clocked run was not run with these files.

### Rce and the other rppd of the cell

An operating point of each resistor alone (a scratch deck, 0.08 to 1 V across each, the corner
headers of kit.sh), ohm, typ / slow / slow_cold / fast: Rce (w=2u l=2.85u) 403.3 / 443.6 /
438.8 / 365.7; the pair's loads (2u, 4.82u) 657.9 / 727.7 / 716.8 / 593.2; RCA (4u, 13.1u)
866.5 / 963.7 / 945.5 / 776.9; RCB (4u, 12.6u) 834.1 / 927.6 / 910.1 / 748.0; the step-4 tail
(2u, 9.2u) 1224 / 1359 / 1335 / 1099; the demultiplexer's data load (2u, 10.5u) 1392 / 1547 /
1519 / 1249 and word-clock load (2u, 7.83u) 1047 / 1162 / 1142 / 941; the benches' bias rppd
(2u, 76.9u) 9972 / 11123 / 10890 / 8917. By hand from the kit's card (resistors_mod.lib,
subcircuit rppd, b=0): rsh * l / (w + 0.006 um + 0.006 um) + 2 * 35e-6 / w, the first 0.006 um
the subcircuit's weff and the second the r3_cmc card's xw, the second term the head resistance
rc at each end; for Rce 260 * 2.85 / 2.012 + 2 * 17.5 = 368.3 + 35.0 = 403.3 ohm at typ, the
operating point's figure. The header's earlier 375 ohm and 75 mV were not from this card:
403 ohm times the followers' 2 x 100 uA is 81 mV, and clk.spice gives 81.0 to 81.1 mV at typ.

## Runs of 2026-12-21: the tail clamp D1/D2 replaced by XPDT

The cell as changed (cells/cml2cmos.spice, steps 2 and 7 of its header): the two
diode-connected npn13G2 D1/D2 from t1 to vss are gone; in their place `xpdt t1 pds vss vss
sg13_lv_nmos w=0.15u l=5u ad=0.051p as=0.051p pd=0.98u ps=0.98u`, on the power-down gate pds
of step 7. Every other device as in the runs of 2026-12-20 below. benches/cml2cmos/wordclk.spice
lost its two `alter` lines for x1.xd1 and x1.xd2 (the devices no longer exist); nothing else in
the decks changed. Schematic, ngspice 45 on the transistors, one deck at one corner by hand as
below, two runs at a time; CPU is ngspice's user time. Every figure here names its deck and
corner; the header's figures come from these runs. The other files these decks include
(cells/bias.spice, cells/deser8.spice, benches/bias/bias_lane.spice, and for wordclk.spice the
subcircuit cml_demux4_buf of cells/cml_demux4.spice) were as committed in 9983b55; for
cml_demux4_buf that was checked after the runs.

What every log carries (the cell before's powerdown.spice logs below alike): "The
temperature limiting function received NaN." during the operating point's gmin stepping (printed once a process), after which the
operating point converged; OSDI vmax warnings of the rppd resistors; and in the decks that
write devices.txt, "Warning: output of command 'listing' will be truncated" (the `.model` lines,
over 4 kB; the device lines that obrix-meas stress reads are whole). No run printed an error
or "Timestep too small", and every transient reached its end.

### clk.spice (2 GHz clock, five input cases)

| corner | delay, ns | duty cycle, % | vcc mA | vdd mA | Q3/Q4 VCE max | Q3/Q4 VBC max | Q1 VBC max | Q1 VCE max | Q5 VBC max | Q5 VCE max | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.296 to 0.301 | 49.32 to 50.00 | 0.639 to 0.660 | 0.720 to 0.752 | 1.351 | 0.212 | 0.210 | 1.370 | -0.199 | 1.285 | 71 |
| slow | 0.388 to 0.412 | 51.18 to 54.71 | 0.564 to 0.582 | 0.600 to 0.621 | 1.205 | 0.264 | 0.203 | 1.304 | -0.193 | 1.204 | 74 |
| slow_cold | 0.384 to 0.413 | 52.16 to 53.88 | 0.557 to 0.585 | 0.506 to 0.540 | 1.493 | 0.137 | 0.207 | 1.423 | -0.180 | 1.324 | 72 |
| fast | 0.222 to 0.229 | 48.80 to 49.09 | 0.728 to 0.753 | 0.883 to 0.922 | 1.433 | 0.188 | 0.212 | 1.409 | -0.208 | 1.339 | 85 |

Q3/Q4's VCE is largest for vcc-0.45 V and 150 mV, their VBC for vcc-0.10 V and 400 mV. The
lowest t1 (the tail's Vds) is 0.296 V (slow_cold, vcc-0.45 V and 150 mV). The HBT figures are
within 1 mV and the duty cycles within 0.03 point of the runs of 2026-12-20 below (with the bias
on pds is at vss and XPDT is off); those runs were made on an earlier checkout, and the cell
before was not rerun in this deck.

### wordclk.spice (one word-clock converter as in the lane, 30 ns, TMAX 5 ps)

| corner | completed | delay rise / fall, ns | duty, % | vc1 / vtop / vq p-p 20-30 ns, mV | vq - vtop, V | Q5/Q6 VBC max | Q5/Q6 VCE max | operating point | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| typ | yes | 0.2998 / 0.2974 | 49.50 | 15.9 / 14.1 / 8.7 | 0.266 | -0.242 | 1.272 | source stepping | 24 |
| slow | yes | 0.3910 / 0.4192 | 55.64 | 13.1 / 12.0 / 5.8 | 0.242 | -0.225 | 1.151 | gmin stepping | 20 |
| slow_cold | yes | 0.3889 / 0.4044 | 53.10 | 15.4 / 13.5 / 7.7 | 0.238 | -0.215 | 1.273 | source stepping | 24 |
| fast | yes | 0.2272 / 0.2210 | 48.74 | 17.4 / 15.3 / 11.5 | 0.292 | -0.264 | 1.369 | source stepping | 24 |

vq - vtop is the mean over 20 to 30 ns (read from stress.raw). obrix-meas stress (--prefix x1.):
0 of 51 devices over a limit at every corner; the least margin Q3's VBC 0.103 V (typ), 0.090 V
(slow), Q2's VBC 0.077 V (slow_cold), Q6's VCE 1.369 V (fast). vcc current at fast 1.08976 mA
(the demultiplexer stage's included), as before. Where the operating point says source stepping,
ngspice's dynamic and true gmin stepping failed first ("Warning: Dynamic gmin stepping failed",
"Warning: True gmin stepping failed"), as in the runs of
2026-12-20.

### powerdown.spice (power-down, start-up and clock; four converters)

obrix-meas stress on each converter over the whole run (power-down op and 60 ns transient);
the rest read from each run's stress.raw (t = 0 is the operating point with en low; the
handover is 5 to 39.9 ns, before the clock starts):

| corner | devices over, x1 / x2 / x3 / x4 | least margin x1 | x2 | x3 | x4 | en-low op: t1, vtop, fp | handover Q3/Q4 VBC max, x1..x3 / x4 | CPU s |
|---|---|---|---|---|---|---|---|---|
| typ | 0 / 0 / 0 / 0 | Q4 VCE 1.337 V | Q3 VBC 0.233 V | Q1 VBC 0.122 V | Q1 VBC 0.122 V | 1.075, 2.198, 1.390 | -0.023 / 0.086 | 39 |
| slow | 0 / 0 / 0 / 0 | xm1 Vgb 1.443 V | Q3 VBC 0.214 V | xm1 Vgb 1.443 V | xm1 Vgb 1.444 V | 1.152, 2.171, 1.442 | -0.127 / 0.073 | 44 |
| slow_cold | 2 / 0 / 0 / 0 | Q4 VCE 1.525 V (over) | Q2 VBC 0.205 V | Q2 VBC 0.111 V | Q1 VBC 0.115 V | 0.828, 2.094, 1.240 | -0.139 / -0.054 | 48 |
| fast | 0 / 0 / 0 / 0 | Q3 VCE 1.373 V | Q3 VBC 0.286 V | Q6 VCE 1.377 V | Q3 VBC 0.172 V | 1.077, 2.220, 1.365 | 0.086 / 0.172 | 52 |

- The two devices over at slow_cold are x1's Q3/Q4 at 40.3 and 40.5 ns, with the clock running
  (the lowest input), as before the change. In the handover the same converter's Q3/Q4 reach
  VCE 1.469 V at 30.5 ns, as its inputs reach vcc-0.45 V (1.469 V before the change too).
- In power-down (the op and 0 to 5 ns) the least margin is the step-4 NMOS's Vgb at slow,
  1.442 V (fp; 1.444 V in the handover); XMT and XPDT's Vds is at most 1.152 V there and
  1.157 V over 0 to 39.9 ns (slow), Q3/Q4's VCE at most 1.264 V (slow_cold), K1P's Vds 1.105 V
  (fast).
- fp (and fn) over 0 to 39.9 ns at most 1.393 V typ, 1.444 V slow, 1.243 V slow_cold, 1.369 V
  fast. vq in the en-low op 2.202 V typ, 2.174 V slow, 2.098 V slow_cold, 2.226 V fast; e1p
  1.714, 1.672, 1.539, 1.789 V; o3 / o3b 0.473 / 1.196, 0.701 / 1.120, 0.448 / 1.140, 0.391 /
  1.250 V (out at vdd).
- Q1/Q2's VBC for x2 over the whole run: 0.214 V typ, 0.202 V slow, 0.205 V slow_cold, 0.221 V
  fast. Q5/Q6's VCE at most 1.404 V (fast, x2's Q6 at 40.07 ns; x1 1.335, x3 1.377, x4 1.367 V);
  1.303 V typ, 1.178 V slow, 1.302 V slow_cold (x2's Q6 each time).
- Over the clock (45 to 60 ns) fp and fn lie between 0.72 and 1.10 V over the four corners;
  their common mode (the mean of fp and fn) is 0.858 V (slow_cold, x2) to 1.001 V (slow, x1).
  t1 is at most 1.072 V (fast, x2).
- At slow x1's out swings 0.966 V peak to peak over 55 to 60 ns (x2 .. x4 1.15 to 1.17 V), the
  same as on the cell before (0.969 V, the comparison below); not looked into here.

The cell before (cells/cml2cmos.spice as committed, with D1/D2 and no XPDT), on a scratch copy
of powerdown.spice that includes it, run the same day at all four corners (CPU 32 to 36 s at
typ and fast):

| corner | en-low op t1, V | handover Q3/Q4 VBC max, x1..x3 / x4 | fp max 0-39.9 ns | x2 Q1/Q2 VBC max | Q5/Q6 VCE max (x2's Q6) |
|---|---|---|---|---|---|
| typ | 1.185 | -0.036 / 0.086 | 1.400 | 0.214 | 1.306 |
| slow | 1.169 | -0.127 / 0.073 | 1.446 | 0.201 | 1.180 |
| slow_cold | 1.045 | -0.150 / -0.054 | 1.248 | 0.205 | 1.305 |
| fast | 1.222 | 0.069 / 0.150 | 1.378 | 0.221 | 1.409 |

So the change costs 22 mV of Q3's VBC margin in the handover at fast for the split input (x4:
0.172 against 0.150 V) and 17 mV for x1..x3 there (0.086 against 0.069 V); at typ, slow and
slow_cold the x4 figure is unchanged. The cause, from scratch copies of the cell at fast (not
kept): the cell before with a dummy NMOS of XPDT's gate area on pds and nothing at t1 gave
0.150 V, the cell before with XPDT added beside D1/D2 gave 0.172 V, so it is XPDT's own current,
which flows in Q3 and its collector path until pds falls, not the gate load or D1/D2's absence.
Other sizes on the same deck at fast (scratch copies): w=0.3u l=10u (the same current, 3 um2 of
gate) 0.197 V, with pds visibly later (0.82 against 0.63 V at 17.0 ns); w=0.15u l=10u (half the
current) 0.177 V; w=0.15u l=5u with XPDSN widened to 1u 0.178 V.

### prbs.spice (2 Gb/s PRBS7, first seven rising and falling edges, five input cases)

| corner | rising-edge delay, ns | falling-edge delay, ns | spread over the pattern, at most | CPU s |
|---|---|---|---|---|
| typ | 0.2735 to 0.2771 | 0.2717 to 0.2772 | 0.15 ps | 132 |
| slow | 0.3697 to 0.3781 | 0.3722 to 0.3866 | 0.23 ps | 104 |
| slow_cold | 0.3696 to 0.3839 | 0.3757 to 0.3866 | 1.19 ps | 98 |
| fast | 0.2085 to 0.2107 | 0.2034 to 0.2065 | 0.14 ps | 137 |

slow and slow_cold are the first runs of this deck at those corners.

### Operating points from several starts (a scratch deck, not kept in the project)

A deck of four converters with the lane's bias block (powerdown.spice's inputs held at DC:
all at vcc with en low; with en high x1 .. x3 at their common modes with no differential, x4
at vcc and vcc-0.025 V, the word-clock converter's input creeping after the dividers' reset),
`op` only, from ngspice's own start and from two .nodeset starts (o3 at vdd, o3b at 0, t1 at
1.45 V; o3 at 0, o3b at vdd, t1 at 0.2 V), at the four corners:

- En low: the three starts give the same solution at each corner (every printed node equal to
  the last digit). XPDT carries 4.51 uA typ, 2.68 uA slow, 3.85 uA slow_cold, 6.81 uA fast,
  shared by Q3 and Q4; XMT 0.1 to 48 nA.
- En high: XPDT leaks 35 pA typ, 88 pA slow, 0.15 pA slow_cold, 48 pA fast against XMT's 250 to
  390 uA. x4 meets one solution from every start. x1 .. x3, with no differential input, land
  on either side of the output latch or its saddle depending on the start, as the cell before
  did; that is the latch's own bistability with a zero input, not a power-down state.
- With x4's in_n 1 mV under its in_p and en low (a variant of the same deck), the operating
  point converged at all four corners through dynamic gmin stepping, as every run of this
  deck did; Q3 and Q4 share XPDT's current (2.29 and 2.21 uA at typ).
- The cell before (the same deck, ngspice's own start): with en low D1/D2 carried 63 nA typ,
  1.56 uA slow, 62 pA slow_cold, 5.8 nA fast (t1 1.185, 1.169, 1.045, 1.222 V). With en high at
  -20 C the midpoint td carried 0.2 to 1.1 pA of base current and 0.6 aA to 23 pA of collector
  current (fast, x4: td 0.489 V, 23 pA; fast, x1: td 0.219 V, 0.1 fA collector current).

Not run with this cell: the lane (benches/lane/run.sh), whose clocked run at fast is where the
stop was met (note "cml2cmos: the tail clamp's near-floating midpoint").

## Runs of 2026-12-20 (the cell before: D1/D2 in place of XPDT)

Runs of 2026-12-20 on cells/cml2cmos.spice with Q5/Q6's collectors on the tap vq, vc1/vq/vtop
decoupled and the step-3 power-down sinks at w=1.6u (the cell's header, steps 1 to 3 and 7).
Schematic figures (ngspice 45 on the transistors); none from the model, no layout. Each run is
one deck at one corner by hand, from the project root:

    export PDK=ihp-sg13g2
    bash benches/common/kit.sh run benches/cml2cmos/DECK.spice CORNER RUNDIR
    build/bin/obrix-meas stress --devices RUNDIR/devices.txt --raw RUNDIR/stress.raw --prefix xK.

CPU is ngspice's user time (`/usr/bin/time`), on a machine shared with other simulations
(load average about 10 on 8 cores), two of these runs at a time.

### clk.spice (2 GHz clock, five input cases)

| corner | delay, ns | duty cycle, % | vcc mA | vdd mA | Q3/Q4 VCE max | Q3/Q4 VBC max | Q1 VBC max | Q5 VBC max | Q5 VCE max | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.296 to 0.301 | 49.31 to 49.99 | 0.639 to 0.660 | 0.720 to 0.752 | 1.350 | 0.212 | 0.210 | -0.198 | 1.285 | 125 |
| slow | 0.388 to 0.412 | 51.15 to 54.68 | 0.564 to 0.582 | 0.600 to 0.621 | 1.204 | 0.265 | 0.203 | -0.192 | 1.205 | 118 |
| slow_cold | 0.384 to 0.413 | 52.15 to 53.87 | 0.557 to 0.585 | 0.506 to 0.540 | 1.492 | 0.137 | 0.207 | -0.179 | 1.324 | 118 |
| fast | 0.222 to 0.229 | 48.80 to 49.09 | 0.728 to 0.753 | 0.883 to 0.922 | 1.433 | 0.188 | 0.212 | -0.207 | 1.340 | 134 |

Q3/Q4's VCE is largest for the input at vcc-0.45 V and 150 mV, their VBC for vcc-0.10 V and
400 mV (the window trade of the header's step 2).

### wordclk.spice (one word-clock converter as in the lane, 30 ns, TMAX 5 ps)

| corner | completed | delay rise / fall, ns | duty, % | vc1 / vtop / vq p-p 20-30 ns, mV | Q5/Q6 VBC max | Q5/Q6 VCE max | operating point | CPU s |
|---|---|---|---|---|---|---|---|---|
| typ | yes | 0.2996 / 0.2971 | 49.49 | 15.7 / 14.7 / 8.9 | -0.242 | 1.273 | source stepping | 36 |
| slow | yes | 0.3908 / 0.4187 | 55.56 | 13.0 / 12.5 / 5.9 | -0.225 | 1.152 | gmin stepping | 30 |
| slow_cold | yes | 0.3888 / 0.4042 | 53.07 | 15.2 / 14.1 / 7.9 | -0.215 | 1.274 | source stepping | 34 |
| fast | yes | 0.2271 / 0.2209 | 48.73 | 17.3 / 16.0 / 11.8 | -0.264 | 1.370 | source stepping | 46 |

The cell before (the present cell with these lines instead: `xrc vcc vtop vss rppd w=4u
l=21.65u b=0` for xrca and xrcb, `xq5 vtop c4 fp ...` and `xq6 vtop c3 fn ...`, no xcvc1,
xcvq or xcvtop, xpd5p/xpd5n at w=1u ad=as=0.34p pd=ps=2.68u), run on a copy of wordclk.spice
with x1.vq read as x1.vtop, at fast: completed; delay 0.2261 / 0.2197 ns, duty 48.71 %;
vc1 / vtop p-p 60.5 / 47.1 mV; Q5/Q6 VBC max +0.015 V, VCE max 1.062 V; vcc current
1.08979 mA (after: 1.08976 mA); source stepping; CPU 44 s. The same at slow: completed, delay
0.3893 / 0.4201 ns, duty 56.16 % (after: 55.56 %; the duty cycle at slow with the lane's bias
block and 0.21 V of word clock is over the 54.7 % of clk.spice before and after); CPU 27 s. The lane's stop at fast was not
reproduced by this deck (note "cml2cmos: the lane's clocked run at fast stopped in a
word-clock converter").

### powerdown.spice (power-down, start-up and clock; four converters)

obrix-meas stress on each converter over the whole run (power-down op and 60 ns transient):

| corner | devices over, x1 / x2 / x3 / x4 | least margin x1 | x2 | x3 | x4 | en-low op: vtop, fp | CPU s |
|---|---|---|---|---|---|---|---|
| typ | 0 / 0 / 0 / 0 | Q4 VCE 1.337 V | Q3 VBC 0.238 V | Q1 VBC 0.122 V | Q1 VBC 0.122 V | 2.206, 1.399 | 65 |
| slow | 0 / 0 / 0 / 0 | xm1 Vgb 1.445 V | Q3 VBC 0.217 V | xm1 Vgb 1.445 V | xm1 Vgb 1.446 V | 2.173, 1.445 | 77 |
| slow_cold | 2 / 0 / 0 / 0 | Q4 VCE 1.524 V (over) | Q2 VBC 0.205 V | Q1 VBC 0.111 V | Q4 VCE 1.326 V | 2.101, 1.248 | 82 |
| fast | 0 / 0 / 0 / 0 | Q3 VCE 1.373 V | Q3 VBC 0.291 V | Q6 VCE 1.381 V | Q5 VCE 1.368 V | 2.231, 1.377 | 75 |

The two devices over at slow_cold are x1's Q3/Q4 at 40.3 and 45.0 ns, with the clock running
(the lowest input). Read from each run's stress.raw over 5 to 39.9 ns (the handover, before the
clock starts; ngspice `meas ... max` on v(xK.e1p)-v(xK.c3) and v(xK.e1n)-v(xK.c4)): Q3/Q4's
VBC at most 0.150 V fast, 0.086 V typ, 0.073 V slow, -0.054 V slow_cold, each for x4.

### prbs.spice (2 Gb/s PRBS7, first seven rising and falling edges, five input cases)

| corner | rising-edge delay, ns | falling-edge delay, ns | spread over the pattern, at most | CPU s |
|---|---|---|---|---|
| typ | 0.2734 to 0.2769 | 0.2715 to 0.2769 | 0.2 ps | 200 |
| fast | 0.2084 to 0.2105 | 0.2033 to 0.2063 | 0.1 ps | 206 |

slow and slow_cold were not run (stopped for time).
