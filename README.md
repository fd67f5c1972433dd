# Obrix: a 16 Gb/s NRZ receive lane in IHP SG13G2

Obrix is the host-side receive lane of a 16 Gb/s NRZ optical-module retimer, delivered as
IP for IHP's open SG13G2 BiCMOS process. It takes the host's signal from the pads through a
100 ohm termination with a calibration short, a two-stage CTLE with a 3-bit boost code,
four half-rate CML samplers with 6-bit offset trims (data and edge: an Alexander phase
detector), two CML phase interpolators on 8 GHz I/Q clocks, four CML 1:4 demultiplexers and
twenty CML-to-CMOS converters to sixteen 2 Gb/s CMOS streams, and on through a CMOS 1:8
deserialiser to 64 data and 64 edge bits at 250 MHz. The high-speed path is npn13G2 CML at
2.5 V; bias, switches and the deserialiser are sg13_lv CMOS at 1.2 V. Every block is a
hand-written ngspice subcircuit of the kit's devices in `cells/`, joined in `levels/`.

**State of this release.** The whole lane exists as transistors (the schematic, with
estimated wire loads) and carries PRBS7 from the bench transmitter through a 15 dB channel
to the demultiplexer outputs at the typical corner, with no error in 272 bits compared
(docs/runs/code-scan-typ.md). At slow, slow_cold and fast, and with mismatch, ngspice finds no
operating point for the lane yet (docs/notes/lane-corner-operating-point.md). Its codes
are fixed in the bench, not yet trained; the data-clock code is the middle of the
error-free window of a recorded scan on the transistor lane. The SystemVerilog logic (sequencer, digital CDR loop, PRBS checker,
registers), the C++ model, the drawn interpolator, the block and sampler benches, the modes
and the datasheet are not built yet: `signoff/pending` lists each of them, and each
specification row not met yet, with its best figure.

## Block diagram

```
                        pads                                                    16 x 2 Gb/s CMOS
 TX ─► channel ─► rx_term ─► ctle ──┬─► cml_sampler data even ─► cml_demux4 ─► 4+1 cml2cmos ─┐
 (bench)          100 ohm,  2 stages├─► cml_sampler data odd  ─► cml_demux4 ─► 4+1 cml2cmos ─┤
                  ESD, cal  boost   ├─► cml_sampler edge even ─► cml_demux4 ─► 4+1 cml2cmos ─┼─► deser (16 deser8)
                  short     0..7    └─► cml_sampler edge odd  ─► cml_demux4 ─► 4+1 cml2cmos ─┘   64 data + 64 edge
                                          ▲ trim0..5 each                                        at 250 MHz
 I/Q 8 GHz ─► clk_buf x2 ─┬─► phase_interp data ─► clk_buf ─► data samplers, data demuxes
 (bench)                  └─► phase_interp edge ─► clk_buf ─► edge samplers, edge demuxes
                                    ▲ code0..5 each
 bias ─► one 100 uA output for every ibias port (35)
```

Ports, levels, currents and timing between the blocks: [docs/blocks.md](docs/blocks.md).

## Results

Every figure here is the schematic's (transistors with estimated wire loads; nothing is
drawn or extracted yet) and names the run that made it. The lane's own figures at each
corner are what `signoff run signoff/obrix.toml` prints in CI; the last recorded run is in
[docs/runs/](docs/runs/).

| specification row | limit | figure | run |
|---|---|---|---|
| PRBS7 errors at the demultiplexer outputs, typ | 0 | 0 of 272 bits at data-clock code 18 | lane bench at typ by hand, docs/runs/code-scan-typ.md |
| PRBS7 data bits compared, every corner | at least 254 | 272 at typ; none at slow, slow_cold, fast (no operating point) | the same; docs/notes/lane-corner-operating-point.md |
| eye height / width at the CTLE output, slow | at least 80 mV / 0.5 UI | no figure at slow (no operating point); 538 mV / 0.64 UI at typ | the same |
| energy per bit, typ, clock buffers included | at most 24 pJ/bit | 15.9 pJ/bit (lane 15.3, deserialiser 0.6) | the same |
| CTLE boost at 8 GHz, top code | at least 14 dB | 18.1 dB typ; 15.6 dB slow, the least of the four corners | benches/ctle/ac.spice at each corner (docs/notes/ctle-design.md); not the signoff bench `blocks`, which is not built |
| sampler trim range up / down | at least 40 mV each | +63.5 / -64.4 mV (typ); +55.4 / -58.1 mV (fast) | benches/cml_sampler/offset.spice, each corner; not the signoff bench `sampler`, which is not built |
| return loss to 8 GHz | at least 8 dB | 9.45 dB typ, 8.95 dB slow, with the CTLE as load | benches/rx_term/rl_ctle.spice; not the signoff bench `blocks` |
| deserialiser bit errors / bits | 0 / at least 2048 | 0 of 2048 at typ, slow and fast; no operating point at slow_cold | benches/deser/run.sh by hand, each corner |

Plots: the channel's loss (docs/plots/channel_loss.png, from the channel's own ac run)
and the eye at the CTLE output at typ (docs/plots/eye_ctle_typ.png, from the code-18 run of
docs/runs/code-scan-typ.md).

The interpolator's monotonicity and INL, the offset after trim with mismatch, jitter
tolerance, the model's agreement, the logic and the flow have no figure yet: their parts
are not built (signoff/pending).

## Sign-off

The project's sign-off is `signoff`, a tool that the project needs and that is installed
on its machines (`signoff help`); the project writes no runner, parser or judge for what it
checks. `signoff run signoff/obrix.toml` runs the benches at the specification's corners
(typ; slow hot and cold; fast) and mismatch samples, and holds each figure to the locked
limits in `signoff/obrix.limits.toml`. Its last line is the verdict: **only SIGNOFF PASS is
signed off.** SIGNOFF OPEN means that everything that failed is on the pending list,
`signoff/pending`, which says for each row why and with what best figure.

## Use

Two commands do all the set-up on a fresh machine of this kind (Debian with ngspice 45,
the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`):

    make lane     # the whole transistor lane at the typical corner: bits compared, errors, eye, energy
    make test     # the project's own tests (measurements, channel); .ci/run calls it

`make help` lists the other targets (`make lane CORNER=slow`, `make deser`,
`make code-scan`, `make plots`, `make scaffold-lane`; `make plots` installs matplotlib). `.ci/run` is what CI runs: set-up,
`make test`, `signoff run` on every configuration in `signoff/`, and `signoff/pending`.

## The lane bench

`benches/lane/run.sh` (the signoff bench `lane`) builds the deck for the corner from
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`: the bench transmitter (`benches/parts/tx.spice`,
seeded PRBS7 as PWL, 800 mVppd into 100 ohm, 20 ps edges, 50 ohm per side, 200 fF of pad),
the channel (`benches/parts/channel.spice`, the project's own RLGC ladder with skin and
dielectric branches and a lumped edge connector, 15 dB at 8 GHz, checked against an FFT of
its S21 by `tests/channel/`), the bench I/Q clocks (`benches/parts/clocks.spice`, 50 ohm per
side, 20 ps edges) and the lane (`levels/lane.spice`), each CMOS output loaded by a
deserialiser input. It then measures with `build/bin/obrix-meas` (`tools/meas/`, with its
tests in `tests/meas/`): the bits at the eight data outputs, sampled at their own converted
word clocks and compared with those sent after an alignment search; the eye at the CTLE
output; the energy from the supplies. It runs the deserialiser bench alongside for that
bench's share of the energy.

### Codes

The lane runs with fixed codes, set in `benches/lane/run.sh`, until the logic trains them
on the model and its trained codes replace these: data-clock code 18 and edge-clock code 34
(a quarter period later), every trim at its middle code 32, boost at its top code 7.
Code 18 is the middle of the error-free window in the recorded scan of the data-clock code
on the transistor lane at typ (`make code-scan`; docs/runs/code-scan-typ.md, schematic):
codes 8 to 27 carried PRBS7 with no error, 7 and 28 gave the first errors, and the window
repeats one UI (32 codes) later. At codes 6 and 32 the lane bench found no operating point
(docs/notes/lane-clock-part-op-codes.md). The trims' middle code adds no offset by design
(the sampler's own offset deck gives +0.77 mV at code 32, typ). No scan of the boost code
has been run on the lane.

### Simulation cost

The lane bench prints `cpu_s_per_bit`, the CPU seconds of its ngspice run per simulated
bit, as a benchmark of the lane's simulation: 4.87 at typ, code 18 (1714 CPU seconds for
22 ns, 352 bit times, of which the bits after the first 5 ns are compared; about 30
minutes of wall time with two lanes at once on 8 cores; docs/runs/code-scan-typ.md). The
first recorded typ run lost its CPU time (docs/runs/lane-typ.md). The deserialiser bench
takes some 18 to 23 minutes a corner (16 streams of 2 Gb/s over 70 ns, its own runs by
hand). At slow, slow_cold, fast and with mismatch the lane bench stops at its operating
point within minutes, so a whole `signoff run` is now about one typical lane run long;
`.ci/run` prints its own wall time at its end. The 30 minutes that CI aims at will not
hold once the other corners run their transients, unless the lane's simulation gets
cheaper.

## Repository

| path | what |
|---|---|
| `cells/` | the leaf blocks, one subcircuit a file |
| `levels/` | `lane.spice` (pads to the twenty converter outputs), `deser.spice` (16 deser8) |
| `benches/` | the signoff benches (`lane/`, `deser/`), each block's own design decks, the bench parts (`parts/`) |
| `tools/meas/` | `obrix-meas`, the measurements, in C++ |
| `tests/` | the project's tests (`run.sh` runs them all); `cases/` inputs written here |
| `signoff/` | the configuration, the locked limits' copy, the pending list |
| `scaffold/` | behavioural stand-ins used to bring the bench up; not IP, in no signoff bench |
| `docs/` | `blocks.md`, notes on each design failure (`notes/`), recorded runs (`runs/`), plots |

No package named by the specification was missing; nothing was replaced.
