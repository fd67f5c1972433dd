# Obrix: a 16 Gb/s NRZ receive lane in IHP SG13G2

Obrix is the host-side receive lane of a 16 Gb/s NRZ optical-module retimer, delivered as
IP for IHP's open SG13G2 BiCMOS process. It takes the host's signal from the pads through a
100 ohm termination with a calibration short, a two-stage CTLE with a 3-bit boost code,
four half-rate CML samplers, each behind a preamplifier that takes its 6-bit offset trim
(data and edge: an Alexander phase detector), two CML phase interpolators on 8 GHz I/Q clocks, four CML 1:4 demultiplexers and
twenty CML-to-CMOS converters to sixteen 2 Gb/s CMOS streams, and on through a CMOS 1:8
deserialiser to 64 data and 64 edge bits at 250 MHz. The high-speed path is npn13G2 CML at
2.5 V; bias, switches and the deserialiser are sg13_lv CMOS at 1.2 V. Every block is a
hand-written ngspice subcircuit of the kit's devices in `cells/`, joined in `levels/`.
SystemVerilog logic in `rtl/` (sequencer, digital CDR loop, PRBS checker, registers, behind
a 2:1 gearbox at 125 MHz) trains the lane; a C++ model in `model/`, built around that logic
compiled by Verilator, is where training, jitter tolerance and long runs are done.

**State of this release.** The phase interpolator is drawn (`layout/`: KLayout Python on
the kit's PCells and device cells, 118.6 x 177.9 um), clean in the kit's DRC deck and matching
its schematic in signoff's LVS (Magic extracts, netgen compares); its own configuration
`signoff/phase_interp.toml` holds its DRC, LVS, a layout fault and its INL row on the extracted
netlist (capacitance only, its parallel fingers merged, its isolation wells' junctions
measured from the GDS and added, the GDS's hash written in and checked by every bench that
reads it: layout/merge_parallel.py, layout/iso_wells.py, benches/common/netlist_gds.py). The lane's
configuration simulates that extracted netlist in both lane instances, in every bench; the
other blocks are schematics (transistors, and estimated wire loads where a block's header
gives them). Every deck of every bench runs once, with its settings fixed before it starts,
and every bench runs its decks one at a time (the lane's clocked runs at a 4 ps step cap
under KLU, its power-down and settle runs under the sparse solver; a deck that ngspice
stops fails its bench: docs/notes/lane-runs-once.md). The lane bench starts the lane as the
logic starts it: from the power-down state en rises and the dividers' reset falls together,
with the clocks and the transmitter running from then on, and the bias block holds the
demultiplexers' dividers in reset until it has come up (cells/bias.spice, "Divider reset
hold").

The last whole run is green with both verdicts PASS: `.ci/run` on a clean clone of 976092b
(2026-12-23 from 02:36 UTC, nothing else simulating, 4626 s): **SIGNOFF PASS obrix** (spec 30
of 30, faults 3 of 3) and **SIGNOFF PASS phase_interp**; its record docs/runs/signoff-976092b.md,
the figures in [docs/datasheet.md](docs/datasheet.md) ("Results"). It is the first with the
samplers' preamplifiers; the run before it, on 0811c4e, was red (docs/runs/signoff-0811c4e.md). The lane started as the logic
starts it (en and rst together), with the bias block's divider reset hold: 0 of 272 bits wrong
at the four corners and in both mismatch samples, each sampler pair's two words in order at
every corner (row joined_errors: 0 wrong in the joined 16 Gb/s data and edge streams), no
device over a limit in the power-down state, the start-up or the compared window at any
corner or sample, energy 16.196 pJ/bit at typ, the model's sampling margin within 11.5 % of
the lane's (slow_cold), every sampler within 2.375 mV after the trim search at the logic's
pace (32 samples), and the routed logic's setup slack +0.0542 ns at the slow corner with
the kit's Liberty (+0.1210 ns with the platform's, docs/runs/flow-loop-restructure.md).
What is not met stands in `signoff/pending`: CI's 30 minutes and its benches' 12000 CPU s
(77.1 minutes and 30200 CPU s here), the data and edge pairs' word alignment (set by nothing),
the samplers' preamplifiers' memory of a long saturating run (not measured in the lane),
the stress counts at ff and 100 C (no corner of the specification), the word-clock
converter's duty cycle at slow and a few of the model's figures. The release check `signoff
run signoff/obrix.toml --release` was last run on 5ccf506 (**SIGNOFF PASS obrix**,
docs/datasheet.md, "Release check"), not on d6713e4.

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

Every figure below names the run that made it and says where it comes from: the extracted
layout (the phase interpolator: Magic's netlist of the drawn block, capacitance only), the
schematic (the other blocks: ngspice on the transistors, estimated wire loads), the model
(`obrix-model` on a parameter file that the block bench wrote at that corner), or the logic.
"CI" is the whole `signoff run signoff/obrix.toml` of `.ci/run` on a clean clone of 976092b
with an empty HOME (2026-12-23 from 02:36 UTC, SIGNOFF PASS, 4626 s; its record
docs/runs/signoff-976092b.md). The lane there ran at the
codes that its logic trained on the model at each corner and sample, on the committed
parameter file of the corner, which bench blocks of the same run reproduced line for line
(row model_params_current). The table is the datasheet's ([docs/datasheet.md](docs/datasheet.md),
"Results"), where each row's words and margin stand.

| row | limit | unit | typ | slow | slow_cold | fast | samples | worst (signoff), where | bench, source | status |
|---|---|---|---|---|---|---|---|---|---|---|
| prbs_errors_typ | at most 0 | bits | 0 |  |  |  |  | 0 at typ | lane | met |
| prbs_errors | at most 0 | bits | 0 | 0 | 0 | 0 |  | 0 at typ | lane | met |
| prbs_bits | at least 254 | bits | 272 | 272 | 272 | 272 |  | 272 at typ | lane | met |
| prbs_errors_mismatch | at most 0 | bits |  |  |  |  | 2: 0 to 0 | 0 at typ sample 1 | lane | met |
| device_overstress | at most 0 | devices | 0 | 0 | 0 | 0 |  | 0 at typ | lane | met |
| device_overstress_mismatch | at most 0 | devices |  |  |  |  | 2: 0 to 0 | 0 at typ sample 1 | lane | met |
| eye_height | at least 80 | mV |  | 412.7 | 501.1 |  |  | 412.74 at slow | lane | met |
| eye_width | at least 0.5 | UI |  | 0.6016 | 0.6016 |  |  | 0.60156 at slow | lane | met |
| ctle_boost | at least 14 | dB | 18.65 | 16.32 | 18.33 | 19.97 |  | 16.316 at slow | blocks | met |
| offset_after_trim | at most 6 | mV |  |  |  |  | 32: 0 to 2.375 | 2.375 at fast sample 5 | sampler: schematic, mismatch | met |
| offset_after_trim_paced | at most 6 | mV |  |  |  |  | 32: 0 to 2.375 | 2.375 at fast sample 5 | sampler: schematic, mismatch, the search at the logic's pace | met |
| trim_range_up | at least 40 | mV | 62.75 | 68.5 | 66.5 | 58 |  | 58 at fast | sampler | met |
| trim_range_down | at least 40 | mV | 65.75 | 71 | 70.25 | 60.75 |  | 60.75 at fast | sampler | met |
| pi_monotonic | at least 1 |  | 1 | 1 | 1 | 1 |  | 1 at typ | blocks (extracted interpolator) | met |
| pi_inl | at most 16 | deg | 7.285 | 10.86 | 8.737 | 2.672 |  | 10.86 at slow | blocks (extracted interpolator) | met |
| return_loss | at least 8 | dB | 9.074 | 8.674 | 8.754 | 9.436 |  | 8.6738 at slow | blocks | met |
| jtol_1mhz | at least 0.3 | UIpp | 0.5938 | 0.5312 | 0.4375 | 0.8125 |  | 0.4375 at slow_cold | blocks: model | met |
| model_rj | at least 0.01 | UI | 0.01067 | 0.01064 | 0.01071 | 0.01117 |  | 0.010637 at slow | blocks: model | met |
| energy | at most 24 | pJ/bit | 16.2 |  |  |  |  | 16.196 at typ | lane + deser | met |
| deser_errors | at most 0 | bits | 0 | 0 | 0 | 0 |  | 0 at typ | deser | met |
| deser_bits | at least 2048 | bits | 2048 | 2048 | 2048 | 2048 |  | 2048 at typ | deser | met |
| model_agreement | at most 20 | % | 2.967 | 6.903 | 11.54 | 2.665 |  | 11.536 at slow_cold | lane and model | met |
| logic_scenarios | at least 8 |  | 12 |  |  |  |  | 12 at typ | logic | met |
| logic_failures | at most 0 |  | 0 |  |  |  |  | 0 at typ | logic | met |
| logic_reset | at most 0 |  | 0 |  |  |  |  | 0 at typ | logic (Icarus) | met |
| flow_setup_slack | at least 0 | ns | 0.0542 |  |  |  |  | 0.0542 at typ | flow (routed) | met |
| flow_hold_slack | at least 0 | ns | 0.0995 |  |  |  |  | 0.0995 at typ | flow (routed) | met |
| flow_route_violations | at most 0 |  | 0 |  |  |  |  | 0 at typ | flow (routed) | met |
| model_params_current | at most 0 | lines | 0 | 0 | 0 | 0 |  | 0 at typ | blocks | met |
| pi_inl_extracted | at most 16 | deg | 7.387 | 10.54 | 8.106 | 4.4 |  | 10.54 at slow | pi: extracted layout | met |
| joined_errors | at most 0 | bits | 0 | 0 | 0 | 0 |  | 0 at typ | lane (the start as the logic makes it) | met |

The time base (figures of the lane bench in CI, against the model's prediction):

| figure | typ | slow | slow_cold | fast | typ seed 1 | typ seed 2 |
|---|---|---|---|---|---|---|
| trained data code | 10 | 13 | 13 | 7 | 11 | 10 |
| clock_phase_error_ui: the lane's data clock against clk_t0_s + pi_delay_s[code] | -0.015 | -0.016 | -0.014 | -0.014 | -0.015 | -0.004 |
| sample_offset_ui: the trained sampling instant after the eye's best phase | +0.081 | +0.010 | +0.045 | +0.137 | +0.099 | +0.064 |
| margin_error_pct (lane mV, model mV) | 11.8 (235.5, 207.7) | 13.4 (191.1, 165.5) | 17.6 (216.5, 178.5) | 7.6 (274.0, 253.1) | 14.7 (235.7, 201.2) | 6.3 (222.0, 207.9) |

The model's margin is 7 to 18 % under the lane's at the nominal corners, where the row
model_agreement is judged (the samples' figures are printed, not judged). Before the model
held the front end's large-signal delay (fe_delay_s) it was 18.6 % at typ on the schematic
(76bc796) and 26.2 % at slow_cold on the extracted interpolator (1386952): note
docs/notes/model-front-end-delay.md. What remains is not traced; the pulse's shape at full
swing, the sampler's hysteresis and its sampling instant are not in the model. A sample
trains on the typical corner's nominal parameter file with its own samplers' offsets from its
calibration scan (bench blocks has no mismatch), so the model does not see the sample's own
interpolator.

Device stress (obrix-meas stress over every device terminal node; limits in docs/blocks.md,
"Supplies and device limits"): the lane bench counts the devices over a limit in three states,
the power-down state (`device_overstress_powerdown`: en low, dividers in reset, clocks
still), the start-up (`device_overstress_startup`: en rising and the logic's divider reset
falling together, the clocks and data starting, the currents coming up and the bias block
releasing the dividers) and the compared window
(`device_overstress_run`), and lists each device over with its figure; the rows
device_overstress and device_overstress_mismatch hold their sum to 0. In the whole run on
d6713e4 (docs/runs/signoff-d6713e4.md): 0, 0 and 0 at every corner and sample (before
the demultiplexers' tail cascodes their own decks had 36 limits a corner over in power-down:
docs/notes/cml_demux4-tail-cascodes.md). At ff and 100 C, no corner of the specification,
`make stress-hot` on the cells of e0837a8 gives 80, 88 and 16 (the converters' input pairs
16 mV over the card's gate-to-bulk 1.6 V, the even dividers' keep-downs 2 mV over 1.5 V of
Vds), against 280, 296 and 32 before the cascodes (docs/runs/stress-hot.md; signoff/pending,
stress_hot).

Plots (docs/plots/): the drawn interpolator (`phase_interp_layout.png`, from the GDS by
`make layout-png`); the channel's loss (`channel_loss.png`, the channel's own ac run); the
eye at the CTLE output at slow_cold (`eye_ctle_slow_cold.png`) and at typ (`eye_ctle_typ.png`,
the code-18 run of docs/runs/code-scan-typ.md); the training trace (`training_trace.png`: the
codes against time from reset); the bathtub (`bathtub.png`: the model's estimated error rate
against the data-clock code offset at the four corners, `make modes`, docs/runs/modes.md); the
slow_cold eye and the training trace come from
earlier runs of 2026-12-19 whose folders are not kept (the lane bench at slow_cold and the model
on the slow corner's parameter file, before the one time base and the cells of this release); `make plots` remakes them from a lane run at
slow_cold (`make lane CORNER=slow_cold` first); it was not run for this release. The model's
error rates are estimates from the margin with Gaussian tails of the noise and jitter stated
above, not counted errors; a run of 272 transistor bits proves no low error rate.

### Power per block

At typ, settled, on the schematic (ngspice on the transistors of `cells/`, the interpolator's
schematic included, with the estimated wire loads of `levels/lane.spice`): `make power-blocks`
on the cells of e0837a8 (2026-12-21, docs/runs/power-blocks.md), the lane bench on a copy of
the lane level with a 0 V source at every block's vcc and vdd pin, data clock code 18, trims
32, over the bench's energy window (6 ns after the demultiplexers' currents settled): 231.26 mW
in all, the blocks' sum equal to the supplies' total. In CI on e0837a8 the lane's power was
231.29 mW at typ (lane_power_mw, the extracted interpolator, the trained codes).

| block | vcc mA | vdd mA | mW | pJ/bit at 16 Gb/s |
|---|---|---|---|---|
| cml_demux4 x4 | 23.72 | 0 | 59.30 | 3.71 |
| cml_sampler x4 | 21.32 | 0 | 53.30 | 3.33 |
| clk_buf x4 | 16.33 | 0 | 40.82 | 2.55 |
| cml2cmos x16 (data) | 10.66 | 6.35 | 34.27 | 2.14 |
| ctle | 7.48 | 0 | 18.71 | 1.17 |
| cml2cmos x4 (word clocks) | 2.66 | 2.85 | 10.07 | 0.63 |
| phase_interp x2 | 3.42 | 0 | 8.56 | 0.54 |
| bias | 0 | 4.83 | 5.79 | 0.36 |
| rx_term | 0.17 | 0 | 0.43 | 0.03 |
| lane (sum) | 85.77 | 14.02 | 231.26 | 14.45 |
| deserialiser (its own bench, in the same run) | | | | 0.90 |

The samplers' preamplifiers came after this run, which was not repeated: a sampler draws 6.7
mA from vcc at typ on its own bench (`bash benches/cml_sampler/stress.sh typ DIR`, case lane,
schematic) against 5.3 mA before, about 14 mW more for the four; in CI on 976092b the lane's
power was 244.60 mW at typ (lane_power_mw).

The demultiplexers took 71.15 mW on 2e041b8; now 59.30 mW: the odd demultiplexers take their
4 GHz clock from the even ones' first divider, whose own first divider and clock buffers carry
no current (the shr pin), less the new tail cascodes' keep-alives (their second dividers stay,
since the odd 2 GHz clock needs a 62.5 ps shift that no even output gives). The deserialiser's
share rose from 0.65 to 0.90 pJ/bit with its reset retimer and input inverters
(docs/runs/deser-retimer.md).

### Benchmarks

- The lane bench's `cpu_s_per_bit` (CPU seconds of its ngspice runs over the bit times of
  their spans, the 80 ns of settling with the clocks still included, as the bench has always
  counted it) in CI on f27e4e8: 0.857 at typ, 0.636 at slow, 0.766 at slow_cold, 0.823 at
  fast; the clocked run alone (`cpu_s_per_bit_run`) 3.40, 2.42, 2.99 and 3.25 CPU s a bit
  (on a machine loaded by the whole run; 2.45, 2.32, 2.74 and 2.99 on 81672c6). The aim is 1.0: the clocked run alone does not
  meet it. Before: 4.69 (typ, a 2 ps largest step, every waveform kept), then 0.945 at typ
  in CI on 41bf9a2 (docs/runs/signoff-41bf9a2.md); the clocked run is now 22.7 ns in place
  of 30.2 (its bits compared from 3.0 ns after the dividers' release: docs/runs/lane-window.md).
  In CI on 5ccf506, on a machine with every core busy: 0.952, 0.884, 1.115 and 1.180 at typ,
  slow, slow_cold and fast, the clocked run alone 3.68, 3.23, 4.39 and 4.74. Since the lane
  starts as the logic starts it (d6713e4) the clocked run is 74.2 ns long, its first 20 ns
  or so, while the bias comes up, at about a third of the later cost: the clocked run alone
  2.02, 1.74, 2.29 and 2.55 CPU s a bit in CI on d6713e4.
- The whole `.ci/run`: 4626 s on a clean clone of 976092b with an empty HOME, green, at most
  9 tool processes at once (docs/runs/signoff-976092b.md, with every bench's CPU seconds, 30212
  CPU s); 4497 s on 0811c4e, red (docs/runs/signoff-0811c4e.md); 4230 s on 9e91e9f, at most
  9 tool processes at once in two samples 20 and 30 s after its start, 8 or fewer in the other
  418 (docs/runs/signoff-9e91e9f.md, with every bench's CPU seconds); 3927 s on d6713e4
  (docs/runs/signoff-d6713e4.md); 4595 s on 5ccf506 (at most 8, docs/runs/signoff-5ccf506.md);
  4497 s on e0837a8; 3323 s on a clean clone of efa90c4 with an empty HOME, a red run (the
  tests beside the signoff runs; docs/runs/signoff-efa90c4.md, with every bench's CPU
  seconds), 4195 s on a clean clone of 6745b2f with an empty HOME (the flow's
  rows first, so bench flow starts first; docs/runs/signoff-6745b2f.md), 4656 s on d43ed06
  (with the flow and the extracted interpolator; docs/runs/signoff-d43ed06.md), 3078 s on f27e4e8 before
  them (4615 s on 81672c6, 5509 s on 41bf9a2, 8381 s in a loaded run of 49ea9c7); the aim is
  30 minutes (1800 s), not met: docs/notes/ci-cost.md gives the attempts and where the time
  goes. On d43ed06 the lane's `cpu_s_per_bit` was 0.716, 0.557, 0.667 and 0.997 at typ, slow,
  slow_cold and fast, its clocked run alone 2.83, 2.11, 2.59 and 3.07 (fast: the stopped try's
  CPU seconds included in the first, the run again at 4 ps in the second).
- The model's `bits_per_cpu_s`: 0.43 to 0.57 million on the four corners' parameter files
  (bench blocks in CI on f27e4e8, a machine loaded by the whole run), 1.6 million earlier on
  the synthetic file of the logic bench. The aim is 1 million or more: not met on the
  corners' files under that load (not measured on an idle machine for this release).

## Sign-off

The project's sign-off is `signoff`, a tool that the project needs and that is installed
on its machines (`signoff help`); the project writes no runner, parser or judge for what it
checks. `signoff run signoff/obrix.toml` runs the benches at the specification's corners
(typ; slow hot and cold; fast) and mismatch samples, and holds each figure to the locked
limits in `signoff/obrix.limits.toml`. `signoff run signoff/phase_interp.toml` is the drawn
interpolator's own configuration (kind analog, limits `signoff/phase_interp.limits.toml`): the
kit's DRC deck, LVS against `cells/phase_interp.spice`, the extraction that the benches of both
configurations simulate, the layout fault (the -I pair's bases on the Q lines, which LVS must
refuse) and its bench `pi` at the four corners. The faults that `signoff/obrix.toml` plants,
each in a copy (`tests/faults/`): the phase detector's early and late votes swapped, which
the row logic_failures (bench logic) must fail on; the CTLE's top boost bit drawn with one unit of degeneration
capacitance, which `tests/blocks/boost_steps.sh` must refuse (the boost rising with every
code step); the sampler's trim DAC legs swapped at its cascodes, which `tests/sampler/trim_steps.sh`
must refuse (the offset rising with every trim code step, at typ, 34 to 39 CPU s a run).
Each last line is the verdict:
**only SIGNOFF PASS is signed off.** SIGNOFF OPEN means that everything that failed is on the pending list,
`signoff/pending`, which says for each row why and with what best figure.

## Use

Two commands do all the set-up on a fresh machine of this kind (Debian with ngspice 45,
Verilator, Icarus and Yosys, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`):

    make lane     # the whole transistor lane at the typical corner, trained on the model: bits, errors, eye, energy
    make test     # the project's own tests (measurements, logic, model, benches' scripts); .ci/run calls it

On a fresh clone `make lane` first builds what the lane's configuration names: the measurement
tool, the model and the drawn and extracted interpolator (about one minute), then runs the lane
at typ. On a fresh clone of a792cfa with an empty HOME (2026-12-21, this 8-core machine shared
with other runs, a load of 5 to 6) it ended after 1160 s, 19 minutes, with exit 0 (the bench's
own CPU seconds: 1324).

`make lane` prints every figure of the lane bench through `signoff sim`, which exits 1 (and
make then says "Error 1") whenever a row that it judges at that corner is missed (a row
that `signoff/pending` lists as unmet, for example); the figures that it printed are still
the run's. `make tools` and `make model` build with as many jobs as the
machine has cores (`JOBS=N` to change it).

`make layout` draws the interpolator (its GDS, through KLayout with the kit's technology) and
extracts it (the merged netlist that both configurations name, `extracted`); drawing
(`make layout-gds`, `make layout-png`) needs KLayout and the kit alone, the extraction also
`signoff` and Magic; `make test` runs it first, and `make layout-png` also writes docs/plots/phase_interp_layout.png from the
GDS. `make help` lists the other targets: `make lane CORNER=slow`, `make deser`, `make model`,
`make logic-bench`, `make rtl-lint`, `make rtl-synth`, `make rtl-test`, `make flow`, `make code-scan`,
`make power-blocks`, `make stress-hot` (the lane's three stress counts at ff and 100 C),
`make modes` and `make plots` (both install matplotlib), `make hmargin-lane`, `make scaffold-lane`. `.ci/run` is what CI runs:
set-up, `make test`, `signoff run` on every configuration in `signoff/`, and
`signoff/pending`; it prints its own wall time.

## The benches

- `lane` (`benches/lane/run.sh`): the whole transistor lane at the corner or mismatch sample,
  from the bench transmitter (`benches/parts/tx.spice`: seeded PRBS7 as PWL, 800 mVppd into
  100 ohm, 20 ps edges, 50 ohm per side, 200 fF of pad) through the channel
  (`benches/parts/channel.spice`, the project's own RLGC ladder with skin and dielectric
  branches and a lumped edge connector, 15 dB at 8 GHz, checked against an FFT of its S21 by
  `tests/channel/`) to the sixteen demultiplexer outputs, each loaded by a deserialiser
  input, on the bench I/Q clocks (`benches/parts/clocks.spice`). First the model's logic
  trains the codes on the corner's parameter file, `model/params/CORNER.params` (typ for a
  mismatch sample): bench `blocks`' own file at that corner, committed by `make model-params`;
  bench `blocks` prints in every run how many lines of its fresh file differ from the
  committed one (`params_changed_lines`, held to 0 by the project's row
  `model_params_current` in `signoff/obrix.toml`), so the lane's model has the parameters of
  the same run's block simulations without the lane running them again. For a mismatch
  sample the samplers' offsets are first measured in the lane's own devices, with the input
  shorted and the trims stepped (run "cal", `benches/lane/calscan.awk`). The lane then
  starts from its power-down operating point (en low, dividers in reset), settles 80 ns with
  the clocks still, and runs 22.7 ns with the clocks and data (the clocks start 2 ns after
  the first bit, on the time base that bench `blocks` shares: `benches/parts/timebase.sh`);
  the bits of the eight data streams are compared from 3.0 ns after the dividers' reset
  falls (5.7 ns), the eight edge streams where the edge is determined, and the energy over
  the same compared window (docs/runs/lane-window.md, "After the series tail switch"). At
  typ its 4-word deserialiser run for the energy comes first and the model's training after
  it, so the bench runs one process at a time. It
  prints the errors and bits, the eye, the energy (typ), `device_overstress`, the sampling
  margin of the transistor lane against the model's (`margin_error_pct`), the data clock's
  phase against the model's prediction (`clock_phase_error_ui`), the trained sampling
  instant's distance from the eye's best phase (`sample_offset_ui`), and its cost. Every
  operating point from a settled state starts the rule's npn13G2 off, and the power-down
  operating point every npn13G2 (`benches/common/hbt_off.awk`, docs/notes/hbt-off-rule.md).
  Every deck runs once: a clocked run that ngspice stops fails the bench
  (docs/notes/lane-runs-once.md). The clocked run must start where the settle run ended: its
  vcc current within 1 % and every device terminal node within 100 mV (`settled_max_dv_mv`).
  Its arguments (`--code-data`, `--window`, `--lane-level`, `--save`, `--solver`, `--no-deser`)
  serve the make targets' scans alone; signoff passes none, and every bench that signoff runs
  refuses an `OBRIX_` variable in its environment (benches/common/no_env.sh).
- `blocks` (`benches/blocks/run.sh`): every analog block on the lane's own instances at the
  corner, on one ngspice process: the CTLE's boost, the return loss, the interpolator's
  64-code curve (on the lane's own sine clocks and start), the front end's
  pulse response at each boost code, its large-signal curve and its large-signal delay (a
  full-swing PRBS7 against the model's output, `benches/blocks/fe_delay.py`), the samplers'
  offset curve,
  the noise of the front end and of the clock path; then the model's parameter file
  (`docs/model.md`) and the model's figures (jitter tolerance, lock time, margin), and
  `params_changed_lines` against the committed `model/params/CORNER.params`. After a change
  of a block of the front end, the clock path or bench `blocks`, `make model-params` (bench
  `blocks` through `signoff sim` at the four corners, BLOCKS_JOBS of them at once, default 1;
  about 50 minutes with BLOCKS_JOBS=2 on a machine shared with other runs)
  writes the files anew; they are committed with the change.
- `sampler` (`benches/sampler/run.sh`): one sampler with the kit's mismatch, the sequencer's
  binary search for its trim and the offset left: one ngspice session for the search, then
  one a bisection's starting state, each from that state's own operating point, with the
  sample's drawn mismatch checked equal in every session (a mismatch sample measures the
  offset at the found code alone; the nominal run also at codes 32, 63 and 0, for the trim
  range).
- `pi` (`benches/phase_interp/pi_bench.sh`, in `signoff/phase_interp.toml`): the extracted
  interpolator's 64-code curve at the corner, each code a transient from its own operating
  point on the lane's sine I/Q clocks through the two clk_buf receivers (the second
  interpolator their other load), its clk_buf loaded with two cml_sampler instances, the
  demultiplexers' clock-input capacitance and the lane's wire: `inl_deg`, `monotonic`, the
  smallest and largest step, `dnl_deg` (the deck benches/phase_interp/phase_interp_tb.spice,
  which the hand run shares; docs/runs/phase_interp-pi-bench.md).
- `deser` (`benches/deser/run.sh`): the CMOS 1:8 deserialiser after its converters, 2048
  bits at 250 MHz.
- `logic` (`benches/logic/run.sh`): twelve scenarios of the logic closed around the model
  (calibration that succeeds and one that must fail, PRBS7, PRBS31, +-200 ppm, sinusoidal
  jitter, a boost code through the registers, counted errors, a time-out) and the reset test
  in Icarus.
- `flow` (`flow/run.sh`, `make flow`): the logic (rtl/, top obrix_ctrl) through Yosys
  (read_slang) and the kit's stock OpenROAD flow (ORFS in `$FLOW_HOME`, platform ihp-sg13g2,
  `flow/config.mk`, `flow/constraint.sdc`) to the routed design, on 3 cores: the Liberty
  corners slow and fast in every step, clk_i at 125 MHz and clk_250_i at 250 MHz, a 5 %
  derate early and late on cells and nets, the clock tree held to the fanout of 8. It prints
  the worst setup and hold slack of the two corners in the final timing after extraction, the
  detailed router's violations and the core's area (`flow/flow_figures.py`, tests in
  `tests/flow/`). It signs off with the kit's own Liberty (libs.ref) at both corners and times
the routed design again with the platform's copies (flow/kit_lib_slack.tcl; flow/config.mk
says why). In the whole run on 5ccf506 (docs/runs/signoff-5ccf506.md): setup +0.0542 ns at
slow (+0.1210 with the platform's Liberty), hold +0.0995 ns, 0 route violations, core 492083
um2, 4718 CPU s; the loop's cycle restructured with the same behaviour and latency (proven
equal to the chain: tests/logic/cdr_equiv.sh; docs/notes/flow-setup-prbs-check.md, attempts
5 to 7). Before: -0.9669 ns on 6745b2f, in the CDR loop's cycle, and, before the logic's
timing changes, `time bash flow/run.sh` on 4e948e9 (docs/runs/flow.md): setup
-5.210 ns in prbs_check's one-cycle error count; 2432 s of wall time and 5458 CPU s, 70 % of
  it in detailed routing.

Every bench's script says in its header what it prints and how it drives and loads what it
simulates. The measurements are the tool obrix-meas (`tools/meas/`, built by `make tools`,
tests in `tests/meas/`).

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
| `layout/` | the drawn interpolator: `phase_interp.py` (the top cell) with `pi_core.py` and `pi_dac.py` (its two parts) and `pi_common.py` (their one drawing helper), `merge_parallel.py` (the simulated netlist from Magic's), `iso_wells.py` (the isolation boxes read from the GDS: their junctions and their tie to vcc), `extract.toml` (`make layout`'s extraction) |
| `levels/` | `lane.spice` (pads to the twenty converter outputs), `deser.spice` (16 deser8) |
| `benches/` | the signoff benches (`lane/`, `blocks/`, `sampler/`, `deser/`, `logic/`), each block's own design decks, the bench parts (`parts/`) |
| `rtl/` | the SystemVerilog logic |
| `flow/` | the logic's ORFS flow: `run.sh` (bench `flow`, `make flow`), `config.mk`, `constraint.sdc`, the track, global-route and per-corner slack scripts, the reports' parser `flow_figures.py` |
| `model/` | the C++ model around the Verilated logic |
| `tools/meas/` | `obrix-meas`, the measurements, in C++ |
| `tests/` | the project's tests (`run.sh` runs them all); `cases/` inputs written here; `faults/` the planted faults |
| `signoff/` | the configuration, the locked limits' copies, the pending list |
| `scaffold/` | behavioural stand-ins used to bring the bench up; not IP, in no signoff bench |
| `docs/` | `blocks.md`, `logic.md`, `model.md`, notes on each design failure (`notes/`), recorded runs (`runs/`), plots |

No package named by the specification was missing; nothing was replaced.

