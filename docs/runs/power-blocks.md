# The lane's power by block at typ

`make power-blocks` (benches/lane/power_blocks.sh build/power-blocks) on 2e041b8, run on
2026-12-20, on the schematic: ngspice on the transistors of `cells/` as committed, with the
estimated wire loads of `levels/lane.spice` (nothing extracted), at typ with the kit header
that `benches/common/kit.sh header typ` writes (the sections, temperature and supplies of
signoff's typ corner: vcc 2.5 V, vdd 1.2 V, 27 C). No mismatch.

What ran: the lane bench (`benches/lane/run.sh`) on a copy of `levels/lane.spice` in the run
folder in which every block instance's vcc and vdd pins are fed through a 0 V source of
their own (70 sources; clk_buf has no vdd pin), its settle run (80 ns, the clocks still) and
its clocked run "run" to 19.2 ns on the run's time base (`OBRIX_WINDOW=12e-9`: bits compared
from 7.2 ns, 192 data bits). The codes are the bench's `OBRIX_CODE_DATA` mechanism: data
clock 18 (the code scan's choice at typ, docs/runs/code-scan-typ.md), edge clock 34, every
trim 32, boost 7; the model did not run. The solver is ngspice's sparse one
(`OBRIX_SOLVER=sparse`): under the bench's KLU the sources made the settle run over 17 times
slower. The mean currents, powers and energies are over the bench's energy window, 13.2 to
19.2 ns (E_FROM of `benches/lane/run.sh`, 6 ns, 96 bit times at 16 Gb/s, 12 words), read by
`benches/lane/power_blocks.py summarise` from the kept waveforms; the deserialiser's share is
the figure deser_energy_pj_per_bit of its own bench (`benches/deser/run.sh`, 4 words, 0 of 512
bits wrong), which the lane bench ran beside the lane.

| block | vcc mA | vdd mA | mW | pJ/bit at 16 Gb/s |
|---|---|---|---|---|
| cml_demux4 x4 | 28.461 | -0.000 | 71.15 | 4.447 |
| cml_sampler x4 | 21.316 | 0.000 | 53.29 | 3.331 |
| clk_buf x4 | 16.321 | 0.000 | 40.80 | 2.550 |
| cml2cmos x16 (data) | 10.657 | 6.342 | 34.25 | 2.141 |
| ctle | 7.480 | 0.001 | 18.70 | 1.169 |
| cml2cmos x4 (word clocks) | 2.663 | 2.847 | 10.07 | 0.630 |
| phase_interp x2 | 3.423 | 0.000 | 8.56 | 0.535 |
| bias | 0.000 | 4.826 | 5.79 | 0.362 |
| rx_term | 0.174 | 0.000 | 0.43 | 0.027 |
| sum of the blocks | 90.496 | 14.015 | 243.06 | 15.191 |
| lane supplies (vcc, vdd sources) | 90.496 | 14.015 | 243.06 | 15.191 |
| deserialiser (its own bench) | | | | 0.655 |
| lane and deserialiser | | | | 15.846 |

(The script's own table, as it printed it; the figures to more digits are in
build/power-blocks/power_blocks.txt of a run. cml_demux4's vdd current is -0.03 uA, ctle's
+0.58 uA: leakage of the CMOS parts at vdd.)

Checks of the run: the blocks' sum against the supplies' total, -0.0000 % (the script fails
above 0.5 %); the supplies' total, 243.058 mW, against the lane bench's own lane_power_mw
(obrix-meas energy over the same window), 243.058 mW (the script fails above 0.1 %). The
lane's power over the window's first 2 ns against its last 2 ns (settle_power_change_pct):
-0.303 %. The bench's other figures in this run: 0 of 192 data bits and 0 of 92 edge bits
wrong, 32 devices over a kit limit (device_overstress, as in CI at typ), no retry of the
clocked run.

Cost: 1,145 CPU s for the lane's two ngspice runs (settle 122.8 s, clocked run 1,022.2 s:
3.33 CPU s a simulated bit of the clocked run), 931 s of wall time for the whole script on a
machine shared with about twenty other simulations (load average 19 to 23 on 8 cores); the
deserialiser bench ran beside the settle run for about 4 minutes of wall time (its CPU time
is not recorded by the bench).

## Run on the cells of e0837a8 (2026-12-21, 14:58 to about 16:10 UTC)

`bash benches/lane/power_blocks.sh build/power-blocks` (what `make power-blocks` runs) on the
working tree of main as committed in e0837a8 (the demultiplexers' tail cascodes and shared first
divider, the converters' header, the deser8 with its reset retimer), at nice 19 beside a whole
CI run. The lane bench ran to its end (its figures file complete: 0 of 272 bits wrong,
device_overstress 0 in all three states, lane_power_mw 231.26, bench_cpu_s 1402.0); then the
bench's shell stopped with "benches/lane/run.sh: line 770: unexpected EOF while looking for
matching `"'": that file had been edited during the run (a comment, in 1ebf6ac), and bash
reads the lines after a script's main function only when it returns. So the script's last step,
`power_blocks.py summarise`, was run by hand on that run's own waveforms and figures, with the
script's arguments (vcc 2.5, vdd 1.2, the bench's energy_from_s and energy_to_s, its
deser_energy_pj_per_bit):

| block | vcc mA | vdd mA | mW | pJ/bit at 16 Gb/s |
|---|---|---|---|---|
| cml_demux4 x4 | 23.722 | 0.000 | 59.30 | 3.707 |
| cml_sampler x4 | 21.321 | 0.000 | 53.30 | 3.331 |
| clk_buf x4 | 16.327 | 0.000 | 40.82 | 2.551 |
| cml2cmos x16 (data) | 10.660 | 6.347 | 34.27 | 2.142 |
| ctle | 7.483 | 0.001 | 18.71 | 1.169 |
| cml2cmos x4 (word clocks) | 2.664 | 2.845 | 10.07 | 0.630 |
| phase_interp x2 | 3.424 | 0.000 | 8.56 | 0.535 |
| bias | 0.000 | 4.827 | 5.79 | 0.362 |
| rx_term | 0.174 | 0.000 | 0.43 | 0.027 |
| sum of the blocks | 85.774 | 14.020 | 231.26 | 14.454 |
| lane supplies (vcc, vdd sources) | 85.774 | 14.020 | 231.26 | 14.454 |
| deserialiser (its own bench) | | | | 0.903 |
| lane and deserialiser | | | | 15.357 |

The blocks' sum equals the supplies' total (blocks_minus_supplies_pct 0.0000). Against
2e041b8 (above): the demultiplexers 71.15 to 59.30 mW, every other block within 0.05 mW.
