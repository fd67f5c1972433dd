# Lane bench from the power-down state, typical corner

The lane bench (`benches/lane/run.sh`, the two-run version: run "settle" from the
power-down operating point, then run "run" from the settled state; see its header and
docs/notes/lane-power-down-start.md) at typ on the schematic, run by hand on 2026-12-19
with the kit header that `benches/common/kit.sh header typ` writes and these cells:
cml_demux4 and bias from the working tree of that day (the reset demultiplexer in its
version with npn13G2 tail cascodes, since taken out, cells/cml_demux4.spice; the bias block
with its new start-up, as committed later that day; its version committed before does not
settle within 150 ns), every other cell as committed before 09:08. Codes: data clock 18, edge clock 34, trims 32, boost 7. Run folder
scratch, not kept in the repository.

This run used DIV_SETTLE = 0.5 ns (bits compared from 4.2 ns of the run "run", 1.5 ns after
the reset's release); the bench now waits 9.5 ns, from what this run showed.

| figure | value | note |
|---|---|---|
| settle run | op (power-down) by dynamic gmin stepping, 80 ns at a 100 ps largest step | 77.5 CPU s |
| run "run" | op from the settled state, no stepping; vcc current 75.43 mA at its start, 75.4 mA at the end of the settle run | 814.6 CPU s for 21.2 ns |
| prbs_errors | 2 of 272 (stream 5, do1, and stream 6, do2, one each), bits compared from 4.2 ns | the bench's own bits command |
| the same from 5.2 ns | 0 of 256 | by hand, same command, --settle 5.2e-9 |
| eye_height_mv (CTLE output) | 529.7 | |
| eye_width_ui | 0.648 | |
| lane power | 235.6 mW over 4.2 to 21.2 ns, while the demultiplexers still recovered from the reset | |
| lane energy | 14.73 pJ/bit (deserialiser share not measured: its bench was stopped by hand) | |
| lane vcc current after the reset's release at 2.7 ns | 71.4 mA at 2.8 ns, 80.7 at 5 ns, 86.8 at 8 ns, 89.3 at 12 ns, 89.9 mA at 20 ns | |
| cpu_s_per_bit | 0.551 (892 CPU s over 80 + 21.2 ns, 1619 bit times); the run "run" alone 2.40 (814.6 s over 339 bit times) | before: 4.87 to 4.69 (docs/runs/code-scan-typ.md, one 22 ns run with every node saved and a 2 ps largest step) |

The machine ran 10 to 15 other simulations at the same time (load average 10 to 15 on 8
cores); CPU seconds, not wall time, are the figure.

Per-block supply currents (a 6 ns copy of the run "run" with a 0 V probe on each
instance's vcc and vdd, a scratch deck power.cir, not kept, averaged over 4 to 6 ns, i.e. 1.3 to
3.3 ns after the reset's release, so the demultiplexers are low):

| block | vcc mA | vdd mA | mW | share |
|---|---|---|---|---|
| cml_sampler (4) | 21.22 | 0.00 | 53.1 | 24.6 % |
| clk_buf (4) | 17.27 | 0.00 | 43.2 | 20.0 % |
| cml_demux4 (4), 4.14 mA each | 16.57 | 0.01 | 41.4 | 19.2 % |
| cml2cmos, data (16) | 11.07 | 6.25 | 35.2 | 16.3 % |
| ctle | 7.53 | 0.00 | 18.8 | 8.7 % |
| cml2cmos, word clocks (4) | 2.77 | 2.52 | 9.9 | 4.6 % |
| phase_interp (2) | 3.20 | 0.00 | 8.0 | 3.7 % |
| bias | 0.00 | 4.83 | 5.8 | 2.7 % |
| rx_term | 0.17 | 0.00 | 0.4 | 0.2 % |
| total | 79.80 | 13.62 | 215.8 | |

Settled, the lane's vcc current is 10 mA higher (89.9 mA at 20 ns of the run "run"), about
2.5 mA more for each demultiplexer, near the 6.1 to 6.8 mA each of their block bench
(cells/cml_demux4.spice); the four would then take about 26.6 mA, some 27 % of the lane's
settled 89.9 mA from vcc (an estimate from the totals, not a probe).

## The bench as it stands (final run of the day)

`benches/lane/run.sh` as in the working tree at 09:24 on 2026-12-19 (DIV_SETTLE 9.5 ns:
bits and energy from 13.2 ns of the run "run", 10.5 ns after the reset's release; largest
steps 100 ps settling, 5 ps running), typ, schematic, kit header of
`benches/common/kit.sh header typ`, every cell as committed at 09:08 that day (bias, rx_term,
ctle, clk_buf, cml2cmos with their power-down states) except cml_demux4 from the working
tree (reset, rppd tails). Run folder scratch, not kept. The bench's own output:

| figure | value | row and limit |
|---|---|---|
| prbs_errors | 0 | prbs_errors_typ: at most 0 |
| prbs_bits | 272 (eight data streams, latencies 47 to 53 UI, positions 0 to 7 each once) | prbs_bits: at least 254 |
| eye_height_mv | 512.2 | judged at slow and slow_cold only |
| eye_width_ui | 0.648 | judged at slow and slow_cold only |
| energy_pj_per_bit | 15.756 (lane 15.162, deserialiser 0.594) | energy: at most 24 |
| lane_power_mw | 242.6 | |
| settle_power_change_pct | -0.436 (first 2 ns of the compared window against the last 2 ns) | |
| cpu_s_per_bit | 0.768 (86.9 CPU s settling, 1268.0 CPU s running, over 80 + 30.2 ns) | cost: at most 1.0 |
| cpu_s_per_bit_run | 2.624 (the running run alone over its 30.2 ns) | |

cpu_s_per_bit counts the bit times of both runs' simulated spans, settling included, as the
old figure counted its whole 22 ns run with its 5 ns of settling. Over the clocked run alone
the cost is 2.62 CPU s a bit against 4.69 to 4.87 before, on a machine loaded with 10 to 15
other simulations.

The same bench run by scaffold/run.sh on the behavioural stand-ins (scratch folder, not kept):
0 of 272 bits wrong, eye 506.8 mV and 0.875 UI.

Per-block supply currents of that final run (a 13.5 ns copy of its run "run" with a 0 V probe
on each instance's vcc and vdd, a scratch deck power.cir, not kept, averaged over 12.5 to
13.5 ns, 9.8 to 10.8 ns after the reset's release, clocks and data running; typ):

| block | vcc mA | vdd mA | mW | share of power |
|---|---|---|---|---|
| cml_demux4 (4), 7.02 mA each | 28.10 | 0.00 | 70.2 | 29.1 % |
| cml_sampler (4) | 21.16 | 0.00 | 52.9 | 21.9 % |
| clk_buf (4) | 16.32 | 0.00 | 40.8 | 16.9 % |
| cml2cmos, data (16) | 10.65 | 6.71 | 34.7 | 14.4 % |
| ctle | 7.42 | 0.00 | 18.5 | 7.7 % |
| cml2cmos, word clocks (4) | 2.66 | 2.86 | 10.1 | 4.2 % |
| phase_interp (2) | 3.19 | 0.00 | 8.0 | 3.3 % |
| bias | 0.00 | 4.82 | 5.8 | 2.4 % |
| rx_term | 0.17 | 0.00 | 0.4 | 0.2 % |
| total | 89.67 | 14.41 | 241.5 | |

The four demultiplexers take 28.1 mA of the lane's 89.7 mA from vcc (31 %). The table
further up (cascode version, 1.3 to 3.3 ns after the release) is superseded by this one.
