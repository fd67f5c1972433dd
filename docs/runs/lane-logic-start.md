# The lane started as the logic starts it (2026-12-22)

Scratch runs by hand on the work tree that became the commit "Bias block: hold the
demultiplexers' divider reset until the bias has come up" (main before it: 10ae55e), all
schematic with the extracted interpolator in both instances, each an ngspice process of its
own, several at once on this 8-core machine. The lane bench runs (benches/lane/run.sh) took
the headers and netlists that `signoff sim signoff/obrix.toml lane --corner C` writes, with
the cells named below, and `--no-deser` (no deserialiser run for the energy share); every
other setting as signoff runs the bench. Note docs/notes/lane-start-divider-order.md says
what the runs show.

## 1. The start of the logic on the cells of 10ae55e

The bench as committed but with `T_WORDS=32e-9` (the words read from 32.2 ns), the cells and
levels/lane.spice of 10ae55e (no reset hold: the demultiplexers take the logic's rst, which
falls with en's rise at 0.2 ns):

| figure | typ | slow | slow_cold | fast |
|---|---|---|---|---|
| prbs_errors (per stream) | 0 | 0 | 0 | 0 |
| joined_data_errors (of 264) | 0 | 0 | 0 | 67 |
| joined_edge_errors (of 130) | 34 | 0 | 0 | 33 |
| joined_data_odd_lag_ui | 1.0001 | 0.9889 | 0.9984 | 5.0038 |
| joined_edge_odd_lag_ui | 5.0003 | 0.9896 | 0.9979 | 5.0036 |
| device_overstress_startup | 104 | 120 | 0 | 120 |
| CPU s of the clocked run (49.2 ns) | 1373.5 | 1196.3 | 1586.7 | 1743.2 |

The devices over their limits at typ, slow and fast are the demultiplexers' tail
keep-alives (xka) and latches just after the release (typ: xmde.xm1.xl.xka Vds 1.739 V at
0.54 ns, stress_startup_worst.txt).

## 2. The blocks' mirror lines with the clocks still

The power-down run's deck of each corner (cells of 10ae55e) with en rising at 0.1 ns and the
clocks still, 80 ns at 100 ps steps, the lines written by wrdata: the time after which each
stays within 2 mV of its value at 80 ns (currents: within 1 %).

| line | typ | slow | slow_cold | fast |
|---|---|---|---|---|
| bias pb | 23.2 | 29.1 | 23.5 | 19.2 |
| ib_demux0, xmde.nb1 | 32.7, 33.0 | 42.3, 42.6 | 35.3, 36.2 | 26.2, 26.3 |
| ib_demux1 | 28.8 | 36.7 | 29.3 | 23.5 |
| ib_clk0, ib_clk2 | 34.0 | 44.3 | 34.0 | 27.4 |
| ib_pi0 | 29.9 | 38.6 | 30.4 | 24.3 |
| ib_ctle | 28.5 | 36.1 | 28.7 | 23.4 |
| ib_conv0 | 26.9 | 34.1 | 26.9 | 22.0 |
| ib_samp0 | 59.3 | 72.3 | 62.0 | 48.6 |
| vcc current (1 %) | 47.8 | 61.1 | 51.0 | 43.3 |

## 3. Bench bias with the reset hold

`benches/common/kit.sh run benches/bias/bias_startup.spice C DIR` (0.5 ns steps) on the cell
as committed: rst_div's fall through 0.55 V after en rises 42.5 / 53.3 / 52.8 / 33.5 ns (typ /
slow / slow_cold / fast), its rise after en falls 0.29 / 0.40 / 0.38 / 0.22 ns; obrix-meas
stress over the run: 0 devices over, least margin 70 mV (fast, XSN3). bias_dc.spice: each
output 100.19 / 82.06 / 84.67 / 121.82 uA, as before the hold.

## 4. The lane with the reset hold, first output stage

The bench as committed (words from 57.2 ns, 17 ns window, 74.2 ns clocked run), the bias
block with the NOR straight into a 2 x 10u / 10u output inverter:

| figure | typ | slow | slow_cold | fast | typ sample 1 | typ sample 2 |
|---|---|---|---|---|---|---|
| div_release_after_en_s (ns) | 42.79 | 53.57 | 53.17 | 33.98 | 43.44 | 43.35 |
| prbs_errors, prbs_bits | 0, 272 | 0, 272 | 0, 272 | 0, 272 | 0, 272 | 0, 272 |
| joined_errors (data of 264, edges of 128 to 130) | 0 | 0 | 0 | 0 | 0 | 0 |
| joined_data_odd_lag_ui | 1.0004 | 0.9959 | 1.0000 | 1.0047 | 0.9562 | 1.1844 |
| device_overstress (startup) | 0 | 0 | 0 | 2 (2) | 0 | 0 |
| eye_height_mv, eye_width_ui | 519.3, 0.6406 | 388.1, 0.6016 | 472.7, 0.5938 | 572.5, 0.7031 | 522.3, 0.6484 | 520.5, 0.6172 |
| margin_error_pct | 11.80 | 13.40 | 17.56 | 7.61 | 14.65 | 6.35 |
| lane_energy_pj_per_bit | 14.438 | 11.137 | 11.169 | 18.667 | 14.295 | 14.244 |
| settle_power_change_pct | -0.132 | -0.635 | -0.122 | -0.039 | -0.144 | -0.173 |
| bench_cpu_s | 2192.5 | 2060.5 | 2496.3 | 2742.5 | 2870.2 | 2842.1 |

At fast: xmee.xs2.xl.xc.xq3 VBC 0.3086 V and xmeo.xs2.xl.xc.xq3 0.3029 V at 34.35 ns.

## 5. The release at fast, by output stage

The clocked run's deck of section 4 at fast to 35.2 ns, the nodes of xmee's second divider
written (every other setting the same):

| output stage | rst_div from 1.0 to 0.15 V | xmee.xs2 VBC (s2_p - s2_n), max | xs2's mirror drain tm, least |
|---|---|---|---|
| NOR, then 2 x 10u / 10u | about 200 ps (with a shelf near 0.2 V) | 0.3086 V | 0.05 V |
| NOR, r1 2u/1u, r2 6u/3u, 2 x 10u / 10u | 171 ps | 0.2801 V | 0.053 V |
| NOR, r1 2u/1u, r2 8u/4u, 4 x 10u / 2 x 10u (committed) | 77 ps | 0.2739 V | 0.059 V |

For comparison, tran_pair.spice at fast (benches/cml_demux4, release by its 50 ps source
through 200 ohm): worst VBC 0.241 V, at xe.xs2.xl.xc.xq3 (check_limits.py).

## 6. The pair's order against the release instant

tran_pair.spice (benches/cml_demux4, both blocks' currents from 0.2 ns, the clock from 1 ns)
with its release moved to 15 ns + k x 15.625 ps, then check_pair.py --skip 17: offset +1 and
every word right at k = 0 to 7 at typ and at k = 0, 2, 4, 6 at slow, slow_cold and fast (the
odd word clock 62.3 to 62.4 ps after the even one at typ).

## 7. The lane at fast and typ with the committed output stage

The bench of section 4 with the committed bias block (cells of section 5's last row) and the
reset sinks of 10ae55e: typ as section 4 (0 devices over, every figure within 0.1 % of it;
div_release_after_en_s 42.77 ns); fast: 0 of 272 bits wrong, joined_errors 0, and 2 devices
over in the start-up, xmde.xs2.xl.xc.xq3 VBC 0.3048 V and xmdo.xs2.xl.xc.xq3 0.3027 V at
34.32 ns (the release at 34.17 ns), xmeo.xs2 0.2876 V; the nearest other limits the CTLE's
second stage (xctle.xs2.xcore.xq1 VCE 1.4967 V at 26.7 ns, while the bias comes up with the
data running; the same figure in section 4's fast run) and the clock drivers (VBC 0.286 V).

## 8. The second divider's reset sink against the release instant, at fast

tran_pair.spice at fast with 122 uA into each ibias (the bias block's output at fast, bench
bias_dc.spice) in place of 100 uA, the release at 15 ns + k x 15.625 ps, k = 0 to 7, to 17 ns;
check_limits.py on both blocks (worst VBC, even / odd):

| k | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| sinks of 10ae55e (xm2 xs2 one unit) | 0.290 / 0.296 | 0.288 / 0.297 | 0.274 / 0.300 | 0.276 / 0.295 | 0.278 / 0.289 | 0.279 / 0.287 | 0.304 / 0.299 | 0.299 / 0.293 |
| xm2 xs2 sinks w=0.5u | 0.276 / 0.281 | 0.279 / 0.283 | 0.274 / 0.284 | 0.276 / 0.276 | 0.278 / 0.276 | 0.280 / 0.276 | 0.287 / 0.282 | 0.279 / 0.280 |

Each worst VBC of the first row is at an xs2.xl.xc.xq3 (the slave's hold pair); in the
second, where it is below 0.28 V, at a stage-1 data latch. With w=0.5u and the deck's full
30 ns at k = 0, 2, 4, 6: at fast (122 uA) and at slow_cold (85 uA) every limit of
check_limits.py inside on both blocks (worst VBC 0.287 V at fast, 0.228 V at slow_cold) and
check_pair.py PASS with offset +1 at each.

## 9. cml_demux4's decks with the half-unit sinks

`benches/common/kit.sh run benches/cml_demux4/DECK C DIR` on the committed cell (100 uA into
ibias, as the decks give it), then check_limits.py, check_words.py and check_pair.py as
benches/cml_demux4/README.md runs them:

| deck | typ | slow | slow_cold | fast |
|---|---|---|---|---|
| tran_startup: words, worst VBC | PASS (alignment 123), 0.240 V | PASS (123), 0.254 V | PASS (123), 0.255 V | PASS (123), 0.237 V |
| tran_prbs: words, worst VBC | 66 of 66 right, 0.241 V | 66 right, 0.257 V | 66 right, 0.257 V | 66 right, 0.227 V |
| tran_pair: order, worst VBC even / odd | +1, 0.242 / 0.249 V | +1, 0.256 / 0.262 V | +1, 0.259 / 0.265 V | +1, 0.231 / 0.236 V |
| tran_pair: vcc current even / odd, 18 to 30 ns | 7.47 / 4.24 mA | 7.13 / 4.06 mA | 7.14 / 4.05 mA | 7.78 / 4.43 mA |

Every limit of check_limits.py inside in each; the vcc current in reset with the clock
running (tran_startup, 10 to 14.9 ns) 3.53 / 3.04 / 3.24 / 3.91 mA.
