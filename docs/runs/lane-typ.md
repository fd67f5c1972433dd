# Lane bench at the typical corner

The lane bench (`benches/lane/run.sh`) at typ on the schematic (transistors with the
estimated wire loads of `levels/lane.spice`; nothing extracted), run by hand on
2026-12-19 with the kit header that `benches/common/kit.sh header typ` writes (the same
sections, temperature and supplies as signoff's typ header) and every cell of `cells/`
as committed. Codes: data clock 8, edge clock 24, trims 32, boost 7. One run, 22 ns
simulated (352 bit times of 16 Gb/s), bits compared from 5 ns on.

The transient finished and wrote its waveforms; the script's own measurement step was
then lost (the script file was edited while it ran, and bash, which reads a script as it
goes, went astray and started the simulation again, which was stopped). The figures
below are the script's own measurement commands, run by hand on that run's waveforms,
with the same arguments as `benches/lane/run.sh`.

| figure | value | row and limit |
|---|---|---|
| prbs_errors | 0 | prbs_errors_typ: at most 0 |
| prbs_bits | 272 (eight data streams, 34 words each) | prbs_bits: at least 254 |
| stream latencies | 47 to 53 UI; the eight streams carry bit positions 0 to 7, each once | |
| eye_height_mv (CTLE output) | 535.3 | eye_height is judged at slow and slow_cold only |
| eye_width_ui | 0.648 | eye_width is judged at slow and slow_cold only |
| eye bits | 287 | |
| lane power | 244.5 mW (229.5 mW from vcc, 14.9 mW from vdd) | |
| lane energy | 15.28 pJ/bit | |
| deserialiser share | 0.594 pJ/bit (its bench over 4 words, 0 of 512 bits wrong) | |
| energy_pj_per_bit | 15.87 | energy: at most 24 |
| cpu_s_per_bit | not recorded: the CPU time was overwritten by the restarted run | |

The transient took about 34 minutes of wall time on a machine shared with six other
simulations; its CPU time was not kept. A 12 ns run of the clock path alone on transistors
(the rest on stand-ins) had taken 378 CPU seconds with KLU, so the whole lane costs
several CPU seconds a simulated bit.

A short run proves no low error rate: 272 bits without an error say nothing about a rate.

The eye plot was first made from this run; docs/plots/eye_ctle_typ.png now comes from the
code-18 run of docs/runs/code-scan-typ.md. That scan moved the bench's data-clock code
from 8, this run's, to 18: code 8 lies at the lower edge of the error-free window.
