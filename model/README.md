# obrix-model: the bit-by-bit model of the Obrix lane around the Verilated logic

`obrix-model` simulates the receive lane one bit at a time, in C++17, with the real logic
(rtl/, top `obrix_ctrl`, compiled by Verilator) closing every loop: the offset calibration,
the bang-bang clock and data recovery, the PRBS check. It reads one parameter file per corner
(format: the project's page "Obrix model: the parameter file that the block benches write"),
which the block benches write from ngspice runs of the blocks. Training, jitter tolerance,
the horizontal margin scan and long runs are done on it; the transistor lane runs with the
codes that the logic found on it and is compared with it on the sampling margin.

Everything it prints about error rates is an **estimate** from the margin with Gaussian
tails of the noise and random jitter that the parameter file states, not a count of errors.

## Build and run

    make model          # Verilates rtl/*.sv into build/model/, builds build/bin/obrix-model
    make model-test     # the model's tests (tests/model/), last line 'N passed, N failed'
    make logic-bench    # the logic bench (benches/logic/run.sh): every scenario, the reset test

    build/bin/obrix-model run --params FILE [--seed S] [--boost K] [--prbs 7|31]
                              [--trace TRACE.csv] [--scan SCAN.csv] [--jtol-steps N] [--ppm P]
                              [--gains G] [--front-end tables|direct]
    build/bin/obrix-model scenario list
    build/bin/obrix-model scenario NAME --params FILE [--seed S]

    /usr/bin/python3 model/plot.py trace TRACE.csv trace.png   # codes against time
    /usr/bin/python3 model/plot.py scan SCAN.csv bathtub.png   # log10 BER against code offset
    /usr/bin/python3 model/plot.py scans [--run TEXT] OUT.png LABEL=SCAN.csv ...   # several in one

`make modes` (model/modes.py) runs the model at every corner's committed parameter file, at
each boost code (`--boost`) and at two GAINS settings (`--gains`), and writes
docs/runs/modes.md and the four corners' bathtub docs/plots/bathtub.png (tests:
tests/modes/test_modes.py).

The build uses `g++ -std=c++17 -O2 -Wall -Wextra -Werror` for the model's own sources
(Verilator's headers are included as system headers) and Verilator's own flags for the code
it generates; it links `build/lib/libobrix_meas.a` (`make tools`) for the PRBS generator.
`--seed` seeds the random draws (noise, random jitter); the PRBS itself always starts from
seed 1 of tools/meas's generator. `--ppm` sets the frequency offset of the first training
(0 by default; for looking at a training trace at an offset). `--jtol-steps` is the number
of bisection steps of the jitter-tolerance search (8 by default). `--gains` writes the
logic's GAINS register before each training (its reset value 0xa372 otherwise).
`--front-end direct` sums every bit of a long pulse one by one (below; `tables`, the
default, uses the two-part sum): for checking the tables, at about a seventh of the speed.

## The equations (lane.hpp, frontend.hpp, estimate.hpp hold them beside the code)

Transmitter. Bit k is s_k = +1 for a 1, -1 for a 0 (tools/meas's PRBS7 or PRBS31, bit k its
k-th output; injected errors invert chosen bits), starting at

    T_k = k UI_tx + sj(k UI_tx) + r_k,   UI_tx = UI / (1 + ppm 1e-6),
    sj(t) = (A/2) UI sin(2 pi f (t - t_on)) for t >= t_on,   r_k ~ N(0, rj_tx_s_rms).

Front end (a Wiener model): v_lin(t) = sum_k s_k p_B(t - T_k), p_B = `pulse_bB` at the
logic's boost code B, linearly interpolated between its samples and zero outside them;
v(t) = f(v_lin(t)), f = `sat_lin_v` -> `sat_out_v`, linear between points and extended with
its end slopes. With `cal_o` high the input is shorted: v = f(0). With `afe_en_o` low, v = 0.
A pulse whose samples of 1 uV or more span more than 64 UI is summed in two parts (cost: a
512-UI pulse ran at 0.16 million bits a CPU second summed bit by bit): the bits up to 8 UI
past its cursor one by one as above, the older bits on the transmitter's grid
k UI_tx + c (c the sinusoidal jitter at that boundary; their random jitter and the change
of the sinusoidal jitter over the tail left out) from per-phase tap tables (32 phases a UI,
4-bit groups of bits, the nearest phase). It differs from the bit-by-bit sum by at most
0.1 % of the pulse's peak (the tests below: 0.086 % seen with a 1 % tail over 40 UI and a
+-3 uV floor, at 0 and +-200 ppm, up to 8 UIpp of sinusoidal jitter). Pulses of 64 UI or
less are summed bit by bit.

Clocks and samplers. Each interpolator's edges keep the parameter file's instants
clk_t0_s + pi_delay_s[code] + n 2 UI: an edge falls one UI after the last one, moved by
pi_delay_s[code now] - pi_delay_s[code at the last edge], wrapped into (-UI, UI] (a code
step is a phase step, so 63 -> 0 is one step, not a jump of a period). Even edges belong to
the even samplers, odd edges to the odd ones; the data clock has `code_data_o`, the edge
clock `code_edge_o`. The first edge-even edge is the one within (-UI/2, 3 UI/2] of the
first data-even edge, so edge bit n is the one half a UI after data bit n. A sampler s
decides at its edge t plus a clock jitter draw j ~ N(0, rj_clk_s_rms):

    bit = [ f(v_lin(t + j)) + offset_mv_s[trim_s] / 1000 + n > 0 ],   n ~ N(0, noise_mv_rms).

Deserialisers and gearbox. 64 successive data decisions (bit n the n-th) make a data word,
64 edge decisions an edge word; the pair is presented to the logic for one 250 MHz period
from a rising edge of `clk_250_i` that comes `latency_ui` UI after the later of the two
words' last decisions (the word clock is the lane's, so it follows the data clock). While
`div_rst_o` is high the words are zero. `clk_i` rises with every second rising edge of
`clk_250_i`. The logic's gearbox (rtl/gearbox.sv) joins two words into one 128-bit word.

The logic. The Verilated `obrix_ctrl` is ticked at those word edges; its registered outputs
(trims, codes, boost, cal, enable) are taken after each tick and used by every decision
after it: the loop latency is the real one (latency_ui, the word time, the logic's
pipeline). The register port is driven one clk_i cycle a write (logic.hpp).

Events (decisions of either clock, ticks of the logic) run in time order on the
transmitter's time axis. Each block's state is one member group of `Lane`; `Lane::reset()`
rebuilds the transmitter, the random generators, the clocks, the deserialisers and a fresh
Verilated model, and asserts `rst_ni`.

The estimate (estimate.hpp). At each data decision of a measuring window, the decision
variable without its random parts is taken at the deterministic instant and bit starts:
d = s (f(v_lin) + offset), s the sign of the bit the sampler is meant for (the bit whose
pulse cursor, the middle of the span where the pulse stays above half its peak, lies
nearest the instant). The random parts enter as Gaussian tails:

    P = Q(d / sigma),  sigma = sqrt(noise^2 + (slope rj)^2),  rj = sqrt(rj_tx^2 + rj_clk^2),

slope = dv/dt at the instant (central difference over one pulse sample). The estimated BER
is the mean of P. The random draws still run in the loop meanwhile, so the loop's dither
and wander are in the instants.

## Figures of `run` (each as `name = number`)

1. Training at 0 ppm, no sinusoidal jitter, noise and random jitter on: reset, CTRL.start,
   calibration (binary search of the logic on the model's samplers with the input
   shorted), acquisition, tracking, PRBS check. `cal_fail`, `locked`, `trim_de` ..
   `trim_eo`, `boost`, `lock_time_us` (reset to `lock_o`), `code_data` (the mean of the
   locked loop's data code over 256 cycles, since a bang-bang loop dithers),
   `code_edge` (= code_data + 16), `code_data_at_lock`, `code_data_pp` (the dither, peak
   to peak, codes, about the ramp of the frequency offset: -ppm x 4.096e-3 codes a cycle,
   none at 0 ppm).
2. `model_margin_mv` (with `model_margin_de_mv`, `model_margin_do_mv`): at the trained data
   code and trims, for each data sampler the least signed distance s (v + offset(trim))
   over 1016 successive data decisions of PRBS7 (4096 of PRBS31), no noise, no jitter, no
   SJ, 0 ppm; the smaller of the two samplers. The transistor lane is measured the same
   way.
3. `hmargin_ui`: CTRL.hold_codes, then OVERRIDE.code_offset from -32 to 31 (each after 32
   ticks to settle, estimated over 64 words = 4096 data decisions), the offsets read
   relative to the trained (mean) code; the span of the passing run (estimate at or below
   1e-12) that holds offset 0, from its first to its last code, at 1/32 UI a code.
   `hmargin_codes`, `hmargin_bits`; `--scan` writes the scan as `code_offset,log10_ber`
   (log10 floored at -300 where the estimate is 0).
4. `jtol_1mhz_uipp`: the worse of `jtol_plus200_uipp` and `jtol_minus200_uipp`, each the
   largest sinusoidal jitter at 1 MHz tolerated at +200 or -200 ppm: a bisection over the
   amplitude in [0, 8] UIpp with a fixed count of steps (trials at 0 and 8 first, then
   `jtol_steps` halvings). Each trial trains afresh at that offset, switches the jitter on,
   lets one period pass, and estimates over four periods (64000 data decisions); it passes
   when it locked and the estimate is at or below 1e-12. `jtol_bits` counts the decisions
   estimated over all trials. A top reached or a training that did not lock is said in a
   `note:` line. `code_data_pp_plus200`, `code_data_pp_minus200`: the first trial of each
   search (no sinusoidal jitter) gives the locked loop's dither at that offset, the data
   code's peak to peak over its 500 estimated cycles about the ramp of the offset (nan if
   it did not lock).
5. `model_rj_ui_rms` = sqrt(rj_tx_s_rms^2 + rj_clk_s_rms^2) / ui_s and
   `model_noise_mv_rms` = noise_mv_rms, both from the parameter file (a `note:` says so).
6. `model_bits` (bits sent by every simulated transmitter of the command) and
   `bits_per_cpu_s` (those over the process's CPU seconds).

A training that does not lock prints what it has (cal_fail, trims, state on stderr) and
exits 1. A bad parameter file or option prints one message naming the file, line and field
on stderr, nothing on stdout, and exits 2.

## Scenarios (`scenario NAME`), the logic bench's

Each checks the logic against its contract page ("Obrix logic: ports, registers and the
contract with the lane and the model") through its ports only, prints a `check:` line for
each thing checked (expected, seen) and ends with `scenario NAME = 1` or `= 0`:
`cal_ok` (calibration ends in ACQ, each trim within one code of the code whose offset is
nearest zero), `cal_fail_eo_high` and `cal_fail_de_low` (a sampler beyond the trim range
either way: CAL_FAIL with exactly its mask bit, its trim at the end of the range, and it
stays there), `prbs7_lock`, `prbs31_lock` (lock, then 1000 words with no error and BITS
advancing one a word), `ppm_plus200`, `ppm_minus200` (the same, and the code moving at
0.82 codes a cycle the right way), `sj_1mhz` (0.3 UIpp at 1 MHz after lock: no error, lock
kept, and the code following the jitter in phase with 9.6 codes peak to peak within 25%),
`boost_register` (CTRL.boost = 3 reaches boost_o and the model's waveform is pulse_b3's, not
pulse_b7's), `error_count` (7 single-bit errors injected into the sent stream: ERRORS counts
exactly 7), `timeout_no_data` (no data: TIMEOUT, naming CHECK, at the programmed time),
`reset_restores` (a lane reset in mid-run trains exactly as a fresh lane).

## Assumptions (what the model leaves out)

- The front end is linear time-invariant (one pulse response a boost code, measured at an
  eighth of the full swing) followed by one static compression curve and one delay
  (`fe_delay_s`, the large-signal delay at full swing, docs/notes/model-front-end-delay.md):
  no other memory in the compression (the pulse's shape at full swing is not held), no
  pattern-dependent common mode, no supply noise, no crosstalk between the data and clock
  paths.
- Jitter is a shift of each bit's whole pulse: two equal neighbours with different shifts
  leave a small doublet (of the order of slope x shift difference) where a wave with edge
  jitter would have none. Random jitter is white (an independent draw each bit and each
  clock edge); the transmitter has no duty-cycle distortion and no ISI of its own beyond
  the pulse response.
- The samplers are ideal comparators at an instant: no aperture, no metastability, no
  hysteresis, no clock-to-q; offset and noise are input-referred, the same on every clock
  edge; the trim acts at once.
- The interpolators follow the parameter file's 64-code delay curve (the edge one the same
  curve at its own code); a code change acts at the next edge, with no settling; the code
  and trim lines from the logic add no delay.
- The dividers and deserialisers are a fixed latency (`latency_ui`) and a fixed word
  framing from time 0; the gearbox pairing is the logic's own.
- Errors are estimated from the margin with Gaussian tails (noise and random jitter of the
  parameter file); the tails of real noise and jitter may be heavier. A cycle slip of the
  loop that would come only after the simulated windows is not seen.
- Clocks run during reset in the model (the chip stops them); the logic does not depend on
  them there.

## Figures on the synthetic parameter file

Model figures, not a corner of the lane: `build/bin/obrix-model run --params
tests/cases/model/synthetic.params --trace trace.csv --scan scan.csv`, run in
build/h9/final2/ (syn.out) on 2026-12-19 with rtl/ at the loop of the note "CDR loop
design: gains, latency and dither" (reset GAINS 0xa372, default TIMEOUT): locked, cal_fail
0, trims de 29, do 33, ee 30, eo 35 (ideal 29, 34, 30, 36: each within a code), lock_time_us
46.9,
code_data 3 (mean), code_data_pp 3 (the locked loop's dither, codes peak to peak),
code_data_pp_plus200 4.56 and code_data_pp_minus200 4.56 (at +-200 ppm, about the ramp),
model_margin_mv 143.9, hmargin_ui 0.75 (24 codes), jtol_plus200_uipp 1.0,
jtol_minus200_uipp 1.0, jtol_1mhz_uipp 1.0 (1.28 million decisions estimated),
model_rj_ui_rms 0.0111, model_noise_mv_rms 1 (both from the file), 17.8 million bits at
1.66 million bits a CPU second. The trace (trace.csv there) dithers over 8 codes in ACQ and
3 in TRACK and CHECK. The synthetic file's eye is wide on purpose: these figures say that
the model and the logic work together, nothing about the transistor lane.

The earlier loop (steps proportional to the raw vote sum, GAINS 0xb583; build/h2/final/
and build/h9/base/) gave code_data_pp 13 and jtol_1mhz_uipp 2.44 on the same file: it
tolerated more jitter on this wide eye but dithered over 0.4 UI, most of a transistor eye of
about 20 codes. The loop's note has the analysis and the runs between the two.

Cost with a long pulse (the most the block bench writes: 8192 samples at UI/16, 512 UI),
on the file that `/usr/bin/python3 tests/model/gen_long_pulse.py long.params` writes (the
synthetic front end with a 1 % tail over 40 UI and a +-3 uV floor on every sample), run in
build/h9/final2/ on 2026-12-19: with the two-part sum (long_tables.out) 1.06 million bits a
CPU second; summed bit by bit (`--front-end direct`, long_direct.out) 0.16 million. Three
more runs each of the long and the synthetic file (build/h9/cost2/, the machine shared, a
load of 14 to 15 on 8 cores): 1.02, 1.05 and 1.10 million for the long pulse against 1.58
to 1.70 million for the synthetic file. The figure moves with the machine's load; the two
files' ratio, about 0.65, less so.
Their figures agree: model_margin_mv 131.92 and 131.90, hmargin_codes 24, jtol_plus200_uipp
and jtol_minus200_uipp 1.0, trims and lock time equal (the dither figures differ by a few
tenths of a code where a decision flips: 4.68 / 4.95 against 4.50 / 4.90).

## Files

| file | what |
|---|---|
| params.hpp/.cpp | the strict reader of the parameter file |
| frontend.hpp/.cpp | transmitter, pulse superposition (bit by bit, or in two parts with tap tables for a long pulse), compression |
| logic.hpp/.cpp | the Verilated obrix_ctrl: clocks, reset, register port |
| lane.hpp/.cpp | clocks, samplers, deserialisers, the event loop, the measuring window |
| estimate.hpp | the Gaussian-tail estimate, worst-of-two, the margin span |
| session.hpp/.cpp | training, deterministic margin, jitter-tolerance search, margin scan |
| scenarios.hpp/.cpp | the logic bench's scenarios |
| main.cpp | the command line |
| plot.py | PNGs from --trace and --scan |
| modes.py | `make modes`: the boost and GAINS modes and the bathtubs, docs/runs/modes.md |
| Makefile | Verilator, then the model and its tests |
| ../tests/model/gen_long_pulse.py | writes the long-pulse parameter file of the cost figures |

Tests: tests/model/test_model.cpp (a lossless channel's ideal eye and margin, known offsets
giving known trims, worst-of-two picks in both orders, the estimate at a known 4 sigma,
the loop latency; the two-part sum of a 512-UI pulse within 0.1 % of the pulse's peak of the
bit-by-bit sum at 0, +200 ppm with 1 UIpp and -200 ppm with 8 UIpp of sinusoidal jitter,
its far part mattering (more than ten times that without it), a silent transmitter, the
margin through either sum, and the synthetic file's pulse summed bit by bit, unchanged; the
ramp-removed dither of known codes, with the wrong, half and no ramp, and bad input; the
locked loop at the reset gains on the synthetic file at 0 and +-200 ppm dithering 1 to 6
codes, and a doubled tracking step dithering at least 1.5 times as much; bad parameter
files of each kind and a bad --front-end). The committed synthetic parameter
file tests/cases/model/synthetic.params is written by tests/cases/model/gen_synthetic.py.
