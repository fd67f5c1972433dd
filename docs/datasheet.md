# Obrix datasheet: 16 Gb/s NRZ receive lane, IHP SG13G2

The document a chip team integrates Obrix from. Every figure names the run that made it and
says whether it comes from the model, the schematic (ngspice on the transistors, estimated
wire loads) or the extracted layout (the phase interpolator only). Nothing here is measured
silicon. The channel is the project's own model; no compliance with any standard is claimed.

## What it is

The host-side receive lane of a 16 Gb/s NRZ optical-module retimer, as IP for IHP's SG13G2
BiCMOS process (npn13G2 HBTs, sg13_lv and sg13_hv MOS, rppd resistors, MIM capacitors). From
two pads to 64 data and 64 edge bits at 250 MHz:

- `rx_term`: 100 ohm differential termination to a set common mode, ESD estimate, and a
  calibration short across the pads (the `cal` input).
- `ctle`: two HBT stages with switched emitter degeneration, a 3-bit boost code.
- four `cml_sampler`: half-rate CML latches (data even, data odd, edge even, edge odd), each
  behind a preamplifier whose outputs take its 6-bit offset trim.
- two `phase_interp` (data and edge clocks, 6-bit codes, 64 steps over the 8 GHz period) on
  8 GHz I/Q clocks, each with `clk_buf` stages before and after. The interpolator is drawn
  (KLayout, the kit's cells), DRC-clean, LVS-matched; its extracted netlist is what the lane
  simulates.
- four `cml_demux4`: CML 1:4 demultiplexers, each with its 2 GHz word clock.
- twenty `cml2cmos`: CML to 1.2 V CMOS (sixteen streams and four word clocks).
- the CMOS deserialiser (16 `deser8`): 1:8 to 250 MHz words.
- `bias`: one 100 uA output for each of the 35 `ibias` ports, enabled by `en`; it holds the
  demultiplexers' dividers in reset until its outputs have come up.
- SystemVerilog logic `obrix_ctrl` (rtl/): the sequencer (calibration, acquisition, tracking,
  PRBS check), a digital bang-bang CDR loop driving the two interpolator codes, a PRBS7/31
  checker and the registers, at 125 MHz behind a 2:1 gearbox from the 250 MHz words.

## Block diagram

```
                        pads                                                    16 x 2 Gb/s CMOS
 host ─► channel ─► rx_term ─► ctle ─┬─► cml_sampler de ─► cml_demux4 ─► 4+1 cml2cmos ─┐
                    100 ohm,  2 stages├─► cml_sampler do ─► cml_demux4 ─► 4+1 cml2cmos ─┤
                    cal short boost   ├─► cml_sampler ee ─► cml_demux4 ─► 4+1 cml2cmos ─┼─► deser ─► obrix_ctrl
                              0..7    └─► cml_sampler eo ─► cml_demux4 ─► 4+1 cml2cmos ─┘  (64+64     (125 MHz,
                                            ▲ trim 0..63 each                              bits at    registers)
 I/Q 8 GHz ─► clk_buf x2 ─┬─► phase_interp data ─► clk_buf ─► data samplers, demuxes      250 MHz)      │
                          └─► phase_interp edge ─► clk_buf ─► edge samplers, demuxes                    │
                                    ▲ code 0..63 each ◄──────────────────────────────────────────────────┘
 bias ─► 35 x 100 uA                                          codes, trims, boost, cal, en, rst
```

## Pins and supplies

| pin | domain | direction | what |
|---|---|---|---|
| `vcc` | 2.5 V (2.375 to 2.625 V) | supply | the CML path: npn13G2 stages and their loads |
| `vdd` | 1.2 V (1.14 to 1.26 V) | supply | sg13_lv CMOS: bias, switches, codes, the converters' CMOS side, deserialiser, logic |
| `vss` | 0 V | ground | substrate and every sg13_lv NMOS bulk |
| `pad_p`, `pad_n` | host signal, AC-coupled on the board | in | the lane's input, 100 ohm differential; the termination sets the common mode |
| `cki_p`, `cki_n`, `ckq_p`, `ckq_n` | CML at vcc | in | 8 GHz I and Q clocks (Q a quarter period after I); the benches drive 300 mV peak to peak a side about vcc - 0.3 V through 50 ohm |
| `cal` | CMOS at vdd | in | calibration short across the pads (logic's `cal_o`) |
| `en` | CMOS at vdd | in | the bias generator on (logic's `afe_en_o`); low is the power-down state |
| `rst` | CMOS at vdd | in | the demultiplexers' dividers in reset while high (logic's `div_rst_o`); the bias block keeps them in reset after `en` rises until it has come up (its `rst_div`, 34.0 to 53.6 ns over the corners in bench lane, cells/bias.spice), so `rst` may fall together with `en`'s rise |
| `boost0..2` | CMOS at vdd | in | CTLE boost code (logic's `boost_o`) |
| `cd0..5`, `ce0..5` | CMOS at vdd | in | data and edge interpolator codes (logic's `code_data_o`, `code_edge_o`) |
| `tde0..5`, `tdo0..5`, `tee0..5`, `teo0..5` | CMOS at vdd | in | the four samplers' trims (logic's `trim_*_o`) |
| `de0..3`, `do0..3`, `ee0..3`, `eo0..3` | CMOS at vdd | out | sixteen 2 Gb/s streams into the deserialiser |
| `wde`, `wdo`, `wee`, `weo` | CMOS at vdd | out | the four 2 GHz word clocks into the deserialiser |
| deserialiser `d0..7`, `e0..7` (64 + 64 bits), its `rst` | CMOS at vdd | out / in | 250 MHz words to the logic's `data_i`, `edge_i` |
| logic `clk_i` (125 MHz), `clk_250_i`, `rst_ni`, the register port | CMOS at vdd | in / out | see docs/logic.md |

Levels between the blocks, their ports and currents: docs/blocks.md. Device limits held in
every state (the kit's): sg13_lv |Vgs|, |Vgd|, |Vds| at most 1.5 V and 1.6 V to the bulk;
npn13G2 VCE at most 1.5 V and VBC below +0.3 V. Where the lane is over them, see "What is not
met" below.

## Register map

Word addresses on the logic's register port (docs/logic.md, "Register map", has every bit):

| addr | name | access | fields [reset] |
|---|---|---|---|
| 0 | CTRL | rw | start [0], prbs31 [0], boost [7], hold_codes [0] |
| 1 | GAINS | rw | kp_acq [2], ki_acq [7], kp_trk [3], ki_trk [10] (0xa372): right shifts of the loop's proportional and integral steps |
| 2 | OVERRIDE | rw | code_offset [0] (two's complement, added to the data code: the margin scan), trim_force [0], trim_value [32] |
| 3 | TIMEOUT | rw | cal_step_wait [16], cal_avg_cycles [16], acq_cycles_x64 [64], timeout_x256 [255] |
| 4 | STATUS | r | state, lock, cal_done, cal_fail, cal_fail_mask (de do ee eo), timeout, the state that timed out, prbs_sync |
| 5 | TRIMS | r | the four trims |
| 6 | CODES | r | code_data, code_edge |
| 7 | ERRORS | r | PRBS errors counted in sync (saturating; a word is counted three clk_i cycles after it reaches the checker) |
| 8 | BITS | r | PRBS bits checked in sync / 128 (saturating) |

## Training sequence, time-outs and failure reports

A rising edge of CTRL.start runs, from RESET (docs/logic.md, "Sequence"):

1. RESET: `en` high, the dividers released (the lane's bias block holds them until its
   outputs have come up, then the word clocks start); 256 cycles.
2. CAL: `cal` high (the pads shorted); the four trims by binary search from the top bit, six
   steps and a verify, each cal_step_wait + cal_avg_cycles cycles. **The host must be in
   electrical idle from CAL's start to cal_done**: the short is a switch of finite resistance,
   and a running host leaves 129 to 215 mVppd at the CTLE (schematic, cells/rx_term.spice's
   header), far beyond the trim range. A sampler whose search ends at code 63 or 0 with its
   offset still on one side sets its bit in cal_fail_mask and the state CAL_FAIL.
3. ACQ: the loop with the acquisition gains, acq_cycles_x64 x 64 cycles.
4. TRACK: the tracking gains, 1024 cycles.
5. CHECK: the PRBS checker synchronises; 256 words in sync without an error give LOCKED
   (STATUS.lock). ERRORS and BITS count from CHECK on.
6. Every state but LOCKED, CAL_FAIL and TIMEOUT ends in TIMEOUT after timeout_x256 x 256
   cycles without its exit; STATUS names the state that timed out. LOCKED, CAL_FAIL and
   TIMEOUT are left only by another start.

The lock time from reset on the model is the stretch row lock_time (results below).

## Modes

- **Boost** (CTRL.boost, reset value 7). The logic has no boost adaptation: the chip team
  sets the code for the channel's loss. The lane runs, and every transistor figure below is
  taken, at boost 7, the top code, for the channel's 15 dB at 8 GHz. The model's margin and
  horizontal margin at each code and corner are in docs/runs/modes.md (`make modes`, model):
  there the model's margin is largest at a lower code than 7 (4 at typ and slow, 3 at
  slow_cold, 6 at fast; `make modes` on c7d9301); the
  model's front end at those codes is their pulse response through boost 7's compression curve,
  and no lane run was made at those codes, so this is no transistor finding.
- **Loop bandwidth** (GAINS). Two settings on the model, docs/runs/modes.md: the reset value
  0xa372 (the tracking step half a code), which the specification's jitter-tolerance row uses,
  and 0xa472 (a quarter code: less dither, less jitter tolerance). The lock time is set by the
  sequencer's counts, not by the loop, and is the same at both.
- **Horizontal margin scan** (OVERRIDE.code_offset about the trained code): the model's bathtub
  at each corner (docs/plots/bathtub.png, docs/runs/modes.md) and the same scan on the
  transistor lane at typ at ten offsets (`make hmargin-lane`, docs/runs/hmargin-lane-typ.md,
  schematic, an earlier commit: the lane on the interpolator's schematic).

## Energy per bit, by block

At typ, schematic (the interpolator's schematic, not its extracted netlist), the lane settled
and clocked, `make power-blocks` on 2e041b8 (docs/runs/power-blocks.md): the mean currents over
6 ns of the lane's clocked run, the deserialiser's share from its own bench.

| block | vcc mA | vdd mA | mW | pJ/bit at 16 Gb/s |
|---|---|---|---|---|
| cml_demux4 x4 | 28.461 | 0.000 | 71.15 | 4.447 |
| cml_sampler x4 | 21.316 | 0.000 | 53.29 | 3.331 |
| clk_buf x4 | 16.321 | 0.000 | 40.80 | 2.550 |
| cml2cmos x16 (data) | 10.657 | 6.342 | 34.25 | 2.141 |
| ctle | 7.480 | 0.001 | 18.70 | 1.169 |
| cml2cmos x4 (word clocks) | 2.663 | 2.847 | 10.07 | 0.630 |
| phase_interp x2 | 3.423 | 0.000 | 8.56 | 0.535 |
| bias | 0.000 | 4.826 | 5.79 | 0.362 |
| rx_term | 0.174 | 0.000 | 0.43 | 0.027 |
| lane | 90.496 | 14.015 | 243.06 | 15.191 |
| deserialiser (its own bench) | | | | 0.655 |
| lane and deserialiser | | | | 15.846 |

The samplers' preamplifiers came after this run and it was not repeated: a sampler draws
6.7 mA from vcc at typ on its own bench (`bash benches/cml_sampler/stress.sh typ DIR`, case
lane, schematic, 2026-12-22) against 5.3 mA before them, about 14 mW more for the four; the
results' energy row below is the whole run's, with them.

The logic's power was not simulated.

## Area

- The drawn phase interpolator: 21103 um2 (118.61 x 177.92 um), one instance; the lane has
  two (phase_interp.area_um2 of `signoff run signoff/phase_interp.toml --only =lvs,=pex` on
  c16b007's layout, 2026-12-21, the layout of layout/phase_interp.py; 25957 um2 before its
  code logic was drawn by hand: docs/runs/phase_interp-layout.md).
- The routed logic: a core of 492083 um2, bench `flow` in the whole runs on 5ccf506 and
  d6713e4 (docs/runs/signoff-5ccf506.md; the die and the cell count of that run not read); 443236 um2
  before the loop's cycle was restructured (6745b2f, docs/runs/signoff-6745b2f.md). Its setup
  slack at the slow corner is met (+0.0542 ns).
- No other block is drawn: their areas are not known.

## The channel the figures assume

The project's own model of a host board lane (benches/parts/channel.spice, generated by
benches/parts/channel_gen.py): a 317.5 mm differential stripline on an FR4-class laminate
(er 3.8, loss tangent 0.02, skin-effect conductor loss), a lumped edge connector and 100 nF
AC-coupling capacitors, 15.0 dB of loss at 8 GHz (docs/plots/channel_loss.png); the two sides
uncoupled. The bench transmitter: PRBS7 from seed 1, 800 mVppd into 100 ohm, 20 ps edges,
50 ohm a side, 200 fF of pad. No standard's channel is used or claimed.

## Plots

docs/plots/: channel_loss.png (the channel's loss), eye_ctle_typ.png and
eye_ctle_slow_cold.png (the eye at the CTLE output on the transistor lane), bathtub.png (the
model's horizontal margin scan at each corner), training_trace.png (the model's training
trace), phase_interp_layout.png (the drawn interpolator). Each file's generator is named in
README ("Plots").

## Results: every row at every corner

The whole `signoff run` of `.ci/run` on a clean clone of 976092b (2026-12-23, from 02:36 UTC,
4626 s, nothing else simulating; SIGNOFF PASS for signoff/obrix.toml and for
signoff/phase_interp.toml; its record docs/runs/signoff-976092b.md, with the lane's figures
at every corner and sample and the CPU seconds of every bench), the first with the samplers'
preamplifiers. The run before it, on 0811c4e, was red (docs/runs/signoff-0811c4e.md); the
last green one before them, on 9e91e9f, is docs/runs/signoff-9e91e9f.md. The table
is copied from the report and the run folders of the run on 976092b (each row's limit,
its figures at each corner and sample, and signoff's worst figure and where; the margin of a
row is the distance of that worst figure from its limit). Sources: "lane", "blocks", "deser"
and "sampler" are ngspice on the transistors, with the phase interpolator's extracted netlist
(Magic, capacitance only) in both lane instances and in bench blocks, and every other block
a schematic with estimated wire loads (signoff's report calls these rows "met on the
schematic", since those blocks have no layout); "model" is obrix-model on the parameter file
that bench blocks wrote at that corner (error rates there are estimates, with the noise and
random jitter of rows model_rj and the stretch row model_noise); "logic" the logic bench
(Verilator and Icarus); "flow" the routed logic (the worst of the slow and fast Liberty corners,
printed under typ). "pi" is the interpolator's own configuration (extracted layout alone, loaded
as in the lane). A short transistor run proves no low error rate: the lane compares 272 bits a
corner.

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

Stretch rows (no limit; same run): lock time 46.9 us at every corner (model); horizontal
margin (model) 0.46875, 0.4375, 0.40625 and 0.5625 UI at typ, slow, slow_cold and fast; noise
at the samplers 2.09, 1.72, 1.91 and 2.45 mV rms (model_noise); the routed logic's core
492083 um2; the drawn interpolator 21103 um2. The lane's power at typ 244.60 mW (lane_power_mw);
devices over a limit in the power-down state, the start-up and the compared window
(device_overstress_powerdown, _startup, _run, whose sum the rows device_overstress and
device_overstress_mismatch judge): 0, 0 and 0 at every corner and in both mismatch samples.

## What was not run, and what is not met

- **Not met** (signoff/pending holds each with its figure): CI's 30 minutes on 8 cores and its
  benches' 12000 CPU s (4626 s and 30212 CPU s on 976092b, docs/notes/ci-cost.md); the
  lane's stress counts at ff and 100 C, no corner of the specification (make stress-hot,
  docs/runs/stress-hot.md); the word-clock converter's duty cycle at slow
  (docs/notes/cml2cmos-wordclk-duty-slow.md); bench blocks' latency figure against the deser8
  with its retimer; the data and edge groups' word alignment, which neither the lane nor the
  logic sets (docs/logic.md, "Open: alignment of the deserialiser's groups"), so the phase
  detector's pairing of data and edge bits holds only where the start-up happens to give it;
  the samplers' preamplifiers' memory of a long saturating run (the sampler bench's
  hysteresis after +-150 mV, 8.1 to 11.5 mV, most of it theirs), which the trim search with its
  input shorted does not see, but which in data shifts a sampler's threshold with the
  pattern's running balance and was not measured in the lane
  (docs/notes/cml_sampler-search-pace.md).
  The logic's setup slack, open from -5.21 ns, is met since the loop's
  cycle was restructured with the same behaviour and latency (+0.0542 ns at slow with the
  kit's Liberty, docs/notes/flow-setup-prbs-check.md, attempts 5 to 7).
- **Not run**: the interpolator's response to a code step is not measured (a step across a
  quadrant edge swings its phase far beyond one step before it settles), and the model's
  jitter tolerance takes the static curve; no layout of any block but the interpolator (no extracted netlist of the rest,
  no area); no corner beyond the specification's four in the whole run (ff at 100 C, where leakage and
  stress are worst, only in make stress-hot's lane runs); mismatch of the lane only in two samples at typ, of the sampler in
  eight a corner, none in bench blocks (so none in the model's parameter files); no
  transistor run of the lane at a boost code other than 7, at another channel, or with supply
  noise; the logic's power; noise in the transistor lane (the model's error
  rates are estimates from its margin with Gaussian tails: the noise and jitter it assumes are
  printed with them). A short transistor run proves no error rate: the lane compares 272 bits a
  corner.
- **Numerical notes**: every deck of the lane bench runs once, with fixed settings (clocked runs
  at a 4 ps step cap under KLU, the power-down runs and the samples' settle runs under the
  sparse solver at every corner and sample; the lane starts from its power-down state as the
  logic starts it, en and rst together, the clocks and the transmitter running from then on); a deck that ngspice stops fails the bench (docs/notes/lane-runs-once.md). Every
  bench runs its decks one at a time. The deserialiser bench runs at reltol 3e-3
  (docs/runs/deser.md).

## Release check

- `signoff run signoff/obrix.toml --release` on 5ccf506 (the clone of its whole run, after that
  run, 2026-12-22 from 00:37 to 01:49 UTC, nothing else simulating): **SIGNOFF PASS obrix**
  (lock; spec 28 of 28, flow_setup_slack among them; faults 3 of 3 in 109 s). The release check
  of signoff/phase_interp.toml was not run on 5ccf506 (its last, below, was on 29b17b0, and
  its layout has changed since; its whole run on 5ccf506 passed, not a release check).

Earlier release checks:

- `signoff run signoff/phase_interp.toml --release` on a clean clone of 29b17b0 (2026-12-20,
  19:06 to 19:29 UTC, nothing else running): **SIGNOFF PASS phase_interp** (lock, DRC, LVS,
  pex, the row pi_inl_extracted at the four corners in 1163 s, the layout fault; inl_deg as
  in the whole run on d43ed06). None of its files (layout/, cells/phase_interp.spice,
  benches/phase_interp/, signoff/phase_interp.toml and its limits) has changed since
  29b17b0 (`git diff --stat 29b17b0 6745b2f` on them is empty); the whole run on 6745b2f
  gave SIGNOFF PASS phase_interp without --release.
- `signoff run signoff/obrix.toml --release` on a clean clone of 6745b2f (/work/rel1, an empty
  HOME, after `make setup tools model layout`; 2026-12-21, 03:43 to 04:40 UTC, alone on the
  machine but for the last five minutes of the whole run of docs/runs/signoff-6745b2f.md):
  **SIGNOFF FAIL obrix** (exit 1 after 3412 s). Lock passed; faults 3 of 3 (67 s); spec 25 of
  26 items (3301 s): the one failed item is flow_setup_slack, -0.9669 ns against at least 0,
  which the release bars do not let stand open (the row has no out_of_reach: only a grant from
  outside the project can give it one). Every figure of that run equals the whole run's on the
  same commit (its spec/values.csv, line for line).

