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
