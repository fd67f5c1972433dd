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
SystemVerilog logic in `rtl/` (sequencer, digital CDR loop, PRBS checker, registers, behind
a 2:1 gearbox at 125 MHz) trains the lane; a C++ model in `model/`, built around that logic
compiled by Verilator, is where training, jitter tolerance and long runs are done.

**State of this release.** Everything is the schematic (transistors with estimated wire
loads); nothing is drawn or extracted yet, so the rows that want the extracted interpolator
are judged on its schematic. The lane reaches its operating point from its power-down state
at typ, slow, slow_cold and fast (docs/notes/lane-power-down-start.md); with the kit's
mismatch it does not yet: ngspice's path from its own start fails at the demultiplexers'
data latches (docs/notes/lane-mismatch-operating-point.md). The lane bench
now takes its codes from the logic trained on the model (bench `blocks`, the same script,
measures the blocks first). The block benches (`blocks`, `sampler`, `deser`) and the logic
bench run at every corner they are judged at. `signoff/pending` lists every row or part that
is not met or not built, with its best figure. Not built yet: the drawn interpolator, the
logic's OpenROAD flow, the modes and margin-scan target, two of the four faults, the
datasheet.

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

Every figure below names the run that made it and says where it comes from: the schematic
(ngspice on the transistors, estimated wire loads, nothing extracted), the model
(`obrix-model` on a parameter file that the block bench wrote at that corner), or the logic.
"CI" is the whole `signoff run signoff/obrix.toml` of `.ci/run` on a clean clone of 41bf9a2
(2026-12-19, from 15:47 UTC; its figures are copied in docs/runs/signoff-41bf9a2.md); the
lane there ran at the codes that its logic trained on the model at each corner. Where a
later run differs, the sign-off's own record of that run holds.

| row (limit) | typ | slow | slow_cold | fast | source, run |
|---|---|---|---|---|---|
| PRBS7 errors / bits compared, lane (0 / at least 254) | 0 / 272 | 2 / 272 | 0 / 272 | no figure (the clocked run stopped at 14.2 ns, "Timestep too small" in a word-clock converter's npn13G2) | schematic, CI |
| PRBS7 with mismatch, 2 samples at typ (0) | no operating point | | | | CI; docs/notes/lane-mismatch-operating-point.md |
| eye at the CTLE output (at least 80 mVppd, 0.5 UI; judged at slow and slow_cold) | 513 mV, 0.648 UI | 383 mV, 0.602 UI | 464 mV, 0.594 UI | no figure | schematic, CI |
| edge streams, errors / bits where determined | 0 / 134 | 0 / 134 | 0 / 134 | no figure | schematic, CI |
| energy, typ (at most 24 pJ/bit) | 15.87 (lane 15.22, deserialiser 0.65) | | | | schematic, CI |
| deserialiser errors / bits (0 / at least 2048) | 0 / 2048 | 0 / 2048 | 0 / 2048 | 0 / 2048 | schematic, CI (and build/h2/so_CORNER, docs/runs/deser.md); before the deser8's output-register fix, 21 and 52 bits wrong at slow and slow_cold |
| CTLE boost at 8 GHz, code 7 (at least 14 dB) | 18.02 | 15.63 | 17.67 | 19.93 | schematic, CI (bench blocks) |
| return loss to 8 GHz (at least 8 dB) | 9.07 | 8.67 | 8.75 | 9.44 | schematic, CI (bench blocks) |
| interpolator monotonic / INL in the lane's load (1 / at most 16 deg) | 1 / 5.51 | 1 / 7.93 | 1 / 4.34 | 1 / 7.88 | schematic, CI (bench blocks) |
| offset after trim, 8 samples, worst (at most 6 mV) | 4.75 | 3.0 | 2.75 | 4.125 | schematic, CI (bench sampler) |
| trim range up / down (at least 40 mV each) | 60 / 62.5 | 55 / 57.5 | 60.5 / 62.5 | 65.5 / 67 | schematic, CI (bench sampler, nominal run) |
| jitter tolerance at 1 MHz, +-200 ppm (at least 0.3 UIpp) | 0.750 | 0.656 | 0.656 | 0.8125 | model on each corner's block figures, CI |
| random jitter the model assumes (at least 0.01 UI rms) | 0.0107 | 0.0106 | 0.0108 | 0.0113 | model: 0.625 ps of the host transmitter (an assumption, stated in benches/blocks/run.sh) and the clock path's .noise at the corner |
| model against lane, sampling margin (at most 20 %) | 73.1 (lane 114.0 mV, model 197.4) | 93.3 (85.8, 165.9) | 48.3 (123.2, 182.7) | no figure | schematic and model, CI |
| logic scenarios / failures / unknown outputs after reset (at least 8 / 0 / 0) | 12 / 0 / 0 | | | | logic, CI (bench logic) |
| flow slack and violations | not built | | | | |

The model's sampling margin is 1.5 to 2 times the transistor lane's: the lane samples far
from its eye's best phase at the trained code (eye_phase_ui 0.81 at typ, 0.03 at slow, 0.97
at slow_cold: docs/runs/signoff-41bf9a2.md), so the model's time reference between the data
and the interpolator's clock does not yet match the lane's; not traced yet. The two errors
at slow come with a positive margin at the CTLE output (85.8 mV), so they arise after it;
the sampler master's regeneration gain at slow (0.91, signoff/pending) is the first suspect,
not checked.

Stretch figures: lock time 46.9 us (model, slow parameters: reset to verified lock);
horizontal margin 0.375 UI (12 codes, model, slow parameters); noise at the samplers 1.60 mV
rms (the front end's .noise at slow, 1 MHz to 40 GHz, top code).

Device stress (the lane bench's `device_overstress`, the count of devices over a kit limit at
any time of its clocked run, operating point included, obrix-meas stress): 38 at typ, 38 at
slow and 34 at slow_cold in CI (no figure at fast); 38 of 2390 at typ in an earlier short run
(build/me/lt). The worst are the
demultiplexers' reset switches (sg13_hv_nmos, drain to bulk 2.51 V against the kit card's
1.6 V) and their tails in power-down (docs/notes/cml_demux4-reset-power-down.md), and the
four NMOS inputs of each converter's CMOS stage, whose gates see up to 2.0 V with the bias off
(docs/notes/cml2cmos-powerdown.md). A redesign of both blocks' power-down states (no device
over in their own decks, build/h3) is not in the committed cells: the lane's clocked run was
not made on it (signoff/pending, device_stress).

Plots (docs/plots/): the channel's loss (`channel_loss.png`, the channel's own ac run); the
eye at the CTLE output at slow_cold (`eye_ctle_slow_cold.png`, build/h5/lane_slow_cold,
schematic) and at typ (`eye_ctle_typ.png`, the earlier code-18 run of
docs/runs/code-scan-typ.md); the training trace (`training_trace.png`: the codes against
time from reset, model on the slow corner's block figures, build/me/model_slow) and the
bathtub (`bathtub.png`: the estimated error rate against the data-clock code offset, the
same run). The model's error rates are estimates from the margin with Gaussian tails of the
noise and jitter stated above, not counted errors; a run of 272 transistor bits proves no
low error rate.

### Power per block

At typ, settled (lane bench, build/h5/lane_typ, schematic): 241.5 mW in all.

| block | vcc mA | vdd mA | mW | pJ/bit at 16 Gb/s |
|---|---|---|---|---|
| cml_demux4 x4 | 28.10 | 0 | 70.2 | 4.39 |
| cml_sampler x4 | 21.16 | 0 | 52.9 | 3.31 |
| clk_buf x4 | 16.32 | 0 | 40.8 | 2.55 |
| cml2cmos x16 (data) | 10.65 | 6.71 | 34.7 | 2.17 |
| ctle | 7.42 | 0 | 18.5 | 1.16 |
| cml2cmos x4 (word clocks) | 2.66 | 2.86 | 10.1 | 0.63 |
| phase_interp x2 | 3.19 | 0 | 8.0 | 0.50 |
| bias | 0 | 4.82 | 5.8 | 0.36 |
| rx_term | 0.17 | 0 | 0.4 | 0.03 |
| deserialiser (its own bench) | | | | 0.59 |

The demultiplexers' dividers are not shared yet: the odd demultiplexer's first divider
could take the even one's (about 1.9 mA each), its second cannot (its 2 GHz clock needs a
62.5 ps shift); not built.

### Benchmarks

- The lane bench's `cpu_s_per_bit`: 4.69 before (typ, the whole lane at a 2 ps largest
  step over 22 ns, every node's waveform kept), 0.768 after (build/h5/lane_typ: 87 CPU s of
  settling and 1268 CPU s of the clocked run over 80 + 30.2 ns). The 0.768 meets the aim of
  1.0 only because the 80 ns of settling with the clocks still count as simulated bit times,
  as the bench has always counted its settling; the clocked run alone costs 2.62 CPU s a bit
  (`cpu_s_per_bit_run`). The changes: a 5 ps largest step (a quarter of the 20 ps edges; at
  10 ps an npn13G2 stopped the run), only the measured vectors saved, the settling done with
  the clocks still at a 100 ps step. Both figures were taken on a machine running 10 to 15
  other simulations. In CI (docs/runs/signoff-41bf9a2.md, the machine loaded by the whole
  run) it was 0.945 at typ (2.18 for the clocked run alone), 1.22 at slow (4.22) and 0.748 at
  slow_cold (2.52): the typical corner's, the figure of the aim, stays under 1.0.
- The whole `.ci/run`: 5509 s on a clean clone of 41bf9a2 (5980 s on 5f25a73; docs/notes/ci-cost.md: not under the 60 minutes yet; the
  slow corner's operating points and bench blocks run again inside every lane run cost most).
- The model's `bits_per_cpu_s`: 0.91 million on the slow corner's parameter file
  (build/me/model_slow, 17.8 million bits in 19.6 CPU s, machine loaded), 1.6 million on the
  synthetic file of the logic bench. The aim is 1 million or more.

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
Verilator, Icarus and Yosys, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`):

    make lane     # the whole transistor lane at the typical corner, trained on the model: bits, errors, eye, energy
    make test     # the project's own tests (measurements, logic, model, benches' scripts); .ci/run calls it

`make lane` prints every figure of the lane bench through `signoff sim`, which exits 1 (and
make then says "Error 1") whenever a row that it judges at that corner is missed (a row
that `signoff/pending` lists as unmet, for example); the figures that it printed are still
the run's. `make tools` and `make model` build with as many jobs as the
machine has cores (`JOBS=N` to change it).

`make help` lists the other targets: `make lane CORNER=slow`, `make deser`, `make model`,
`make logic-bench`, `make rtl-lint`, `make rtl-synth`, `make rtl-test`, `make code-scan`,
`make plots` (it installs matplotlib), `make scaffold-lane`. `.ci/run` is what CI runs:
set-up, `make test`, `signoff run` on every configuration in `signoff/`, and
`signoff/pending`; it prints its own wall time.

## The benches

- `lane` (`benches/lane/run.sh`): the whole transistor lane at the corner or mismatch sample,
  from the bench transmitter (`benches/parts/tx.spice`: seeded PRBS7 as PWL, 800 mVppd into
  100 ohm, 20 ps edges, 50 ohm per side, 200 fF of pad) through the channel
  (`benches/parts/channel.spice`, the project's own RLGC ladder with skin and dielectric
  branches and a lumped edge connector, 15 dB at 8 GHz, checked against an FFT of its S21 by
  `tests/channel/`) to the sixteen demultiplexer outputs, each loaded by a deserialiser
  input, on the bench I/Q clocks (`benches/parts/clocks.spice`). First bench `blocks` (the
  same script, with the front end's AC and noise decks at the lane's boost code alone)
  measures the blocks and the model's logic trains the codes; for a mismatch
  sample the samplers' offsets are first measured in the lane's own devices, with the input
  shorted and the trims stepped (run "cal", `benches/lane/calscan.awk`). The lane then
  starts from its power-down operating point (en low, dividers in reset), settles 80 ns with
  the clocks still, and runs 30 ns with the clocks and data; the bits of the eight data
  streams are compared after 13 ns, the eight edge streams where the edge is determined. It
  prints the errors and bits, the eye, the energy (typ), `device_overstress`, the sampling
  margin of the transistor lane against the model's (`margin_error_pct`), and its cost.
- `blocks` (`benches/blocks/run.sh`): every analog block on the lane's own instances at the
  corner: the CTLE's boost, the return loss, the interpolator's 64-code curve, the front end's
  pulse response at each boost code and its large-signal curve, the samplers' offset curve,
  the noise of the front end and of the clock path; then the model's parameter file
  (`docs/model.md`) and the model's figures (jitter tolerance, lock time, margin).
- `sampler` (`benches/sampler/run.sh`): one sampler with the kit's mismatch, the sequencer's
  binary search for its trim and the offset left, in one ngspice session a sample.
- `deser` (`benches/deser/run.sh`): the CMOS 1:8 deserialiser after its converters, 2048
  bits at 250 MHz.
- `logic` (`benches/logic/run.sh`): twelve scenarios of the logic closed around the model
  (calibration that succeeds and one that must fail, PRBS7, PRBS31, +-200 ppm, sinusoidal
  jitter, a boost code through the registers, counted errors, a time-out) and the reset test
  in Icarus.

Every bench's script says in its header what it prints and how it drives and loads what it
simulates. The measurements are `build/bin/obrix-meas` (`tools/meas/`, tests in
`tests/meas/`).

## The logic and the model

`rtl/` holds one module a file: `gearbox`, `bbpd` (Alexander votes), `cdr_loop`
(proportional and saturated integral paths, the step clamped to 4 codes a cycle, the edge
code 16 after the data code), `sequencer` (reset, offset calibration by binary search with
the input shorted, acquisition, tracking, PRBS check, a time-out in every state, a reported
calibration failure naming the sampler), `prbs_check` (PRBS7 and PRBS31, self-synchronising)
and `regs`, under the top `obrix_ctrl`. Its ports and registers: `docs/logic.md`. Verilator
lints it with -Wall clean and Yosys (read_slang) synthesises it with no latch
(`make rtl-lint`, `make rtl-synth`); `make rtl-test` runs its Icarus benches. The loop's
design and the runs that chose its gains: `docs/notes/cdr-loop-design.md`.

`model/` is a bit-by-bit C++17 simulator around the Verilated `obrix_ctrl`: the transmitter
(PRBS with sinusoidal jitter, frequency offset and random jitter), the front end as the sum
of the measured pulse responses followed by the CTLE's measured large-signal curve (a
Wiener model: the CTLE limits at about +-0.3 to 0.4 V on runs of equal bits, which a sum of
pulses alone would not show), four samplers with their measured offset curves, noise and
the interpolator's measured curve, the latency of the demultiplexers, deserialiser and
gearbox, and the logic, whose codes return with the loop's real latency. Its parameter file
comes from bench `blocks` at the corner (`docs/model.md`); `model/README.md` gives its
equations and what it leaves out.

## Repository

| path | what |
|---|---|
| `cells/` | the leaf blocks, one subcircuit a file |
| `levels/` | `lane.spice` (pads to the twenty converter outputs), `deser.spice` (16 deser8) |
| `benches/` | the signoff benches (`lane/`, `blocks/`, `sampler/`, `deser/`, `logic/`), each block's own design decks, the bench parts (`parts/`) |
| `rtl/` | the SystemVerilog logic |
| `model/` | the C++ model around the Verilated logic |
| `tools/meas/` | `obrix-meas`, the measurements, in C++ |
| `tests/` | the project's tests (`run.sh` runs them all); `cases/` inputs written here; `faults/` the planted faults |
| `signoff/` | the configuration, the locked limits' copies, the pending list |
| `scaffold/` | behavioural stand-ins used to bring the bench up; not IP, in no signoff bench |
| `docs/` | `blocks.md`, `logic.md`, `model.md`, notes on each design failure (`notes/`), recorded runs (`runs/`), plots |

No package named by the specification was missing; nothing was replaced.
