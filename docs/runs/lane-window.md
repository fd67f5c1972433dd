# The lane bench's compared window: bits from 4.5 ns after the dividers' release

Schematic (ngspice on the transistors, estimated wire loads, nothing extracted), typ, no
mismatch. The waveforms are those of the whole-lane run 3 of docs/runs/timebase.md (the lane
bench at typ on the trained codes, cells of 49ea9c7, started 2026-12-20; its lane.txt and
sent.txt, 30.2 ns of the clocked run "run" with the dividers' reset falling at 2.7 ns on the
run's axis). The bench's own measurements were run again on them, 2026-12-20, with only the
start of the compared window changed:

    obrix-meas bits --wave lane.txt --sent sent.txt --ui 62.5e-12 --t0 0.2e-9 --settle S \
      --threshold 0.6 (the lane bench's clock and data groups) --positions 8 --max-latency 128
    obrix-meas energy --wave lane.txt --from F --to F+2e-9 --rate 16e9 \
      --supply i(vcc):2.5 --supply i(vdd):1.2

## Bits against the window's start S (run's axis; the reset falls at 2.7 ns)

| S, ns | after the release, ns | data bits wrong / compared | edge bits wrong / compared |
|---|---|---|---|
| 4.2 | 1.5 | 3 / 416 | 1 / 204 |
| 5.2 | 2.5 | 0 / 400 | 0 / 197 |
| 6.2 | 3.5 | 0 / 384 | 0 / 190 |
| 7.2 | 4.5 | 0 / 368 | 0 / 182 |
| 13.2 | 10.5 (the bench's window before) | 0 / 272 | 0 / 135 |

## The lane's power over 2 ns from F

| F, ns | 4.2 | 6.2 | 8.2 | 10.2 | 12.2 | 13.2 | 20 | 28 |
|---|---|---|---|---|---|---|---|---|
| mW | 219.3 | 231.3 | 237.5 | 240.8 | 242.5 | 242.8 | 243.9 | 243.8 |

The demultiplexers' tails fill their gate lines after the release, so the power rises for
about 9.5 ns (within 1 % of its final value from about 10 ns after the release), while the
words are right from 2.5 ns after it. The bench therefore compares the bits from 4.5 ns after
the release (2 ns after they came right at typ) over the same 17 ns (272 bits, 34 words a
data stream), and measures the energy from 10.5 ns after the release to the end of the run
(11 ns). The clocked run is then 24.2 ns long instead of 30.2 ns. The check against the
bench's window before, on the same waveforms at typ: 0 wrong in both (368 bits from 7.2 ns,
272 from 13.2 ns). The other corners were not compared; a corner whose words come right later
shows its wrong bits in the bench's count.

## After the series tail switch: the window from 3.0 ns after the release

Schematic with the extracted interpolator, typ, no mismatch. The waveforms are those of the
lane bench's typ run `signoff sim signoff/obrix.toml lane --corner typ --samples 2 -j 2` on
2026-12-21 (the cells of bd8c5cf, the demultiplexers' latch tails switched in series; the
bench as committed after it with the calibration scan's and the failure messages' changes,
which a nominal run does not reach): its figures equal the whole run on e0837a8 to the last
digit (0 of 272 bits wrong, eye 516.24914 mV / 0.6484375 UI, margin_error_pct 11.7901443,
energy_pj_per_bit 15.3593). The reset falls at 2.7 ns on the run's axis. The same obrix-meas
calls as above, with only the window changed:

| S, ns | after the release, ns | data bits wrong / compared | edge bits wrong / compared |
|---|---|---|---|
| 3.2 | 0.5 | no alignment (three streams on one word position) | |
| 3.7 | 1.0 | 2 / 328 | 1 / 162 |
| 4.2 | 1.5 | 0 / 320 | 0 / 158 |
| 4.7 | 2.0 | 0 / 312 | 0 / 153 |
| 5.2 | 2.5 | 0 / 304 | 0 / 150 |
| 6.2 | 3.5 | 0 / 288 | 0 / 142 |
| 7.2 | 4.5 (the bench's window before) | 0 / 272 | 0 / 133 |

The lane's power over 2 ns from F (mW): 232.19 (3.2 ns), 231.91 (4.2), 231.79 (5.2), 231.46
(6.2), 231.24 (7.2), 231.25 (8.2), 231.36 (10.2), 231.37 (12.2), 231.54 (13.2), 231.07 (16.2),
231.35 (20.2), 231.26 (22.2): within 0.4 % of its last 2 ns from 0.5 ns after the release on,
where the demultiplexers before took about 9.5 ns. The energy per bit over other windows:
14.45587 pJ from 13.2 to 24.2 ns (the bench's energy window before), 14.45812 from 5.7 to
22.7 ns (+0.016 %), 14.45562 from 7.2 to 24.2 ns.

So the bench compares from 3.0 ns after the release (SETTLE 5.7 ns; twice the 1.5 ns the words
took) over the same 17 ns, to 22.7 ns in place of 24.2, and measures the energy over the
compared window itself. On these waveforms cut at 22.7 ns, with the bench's settings: 0 of 272
data bits and 0 of 136 edge bits wrong, eye 517.167 mV / 0.640625 UI (from 4.2 ns, as the bench),
lane margin 235.456 mV and margin_error_pct 11.7901443 (both as over 7.2 to 24.2 ns),
clock_phase_error_ui -0.01495 (-0.01488 over 7.2 to 24.2 ns). The other corners were not
compared; a corner whose words come right later shows its wrong bits in the bench's count.
