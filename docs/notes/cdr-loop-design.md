# CDR loop design: gains, latency and dither

The second-order bang-bang loop of the logic (cdr_loop; the logic's contract page, section
"Phase detector and loop"), its analysis, and the model runs that chose the reset value of
GAINS, 0xa372 (kp_acq 2, ki_acq 7, kp_trk 3, ki_trk 10). All figures here are from the
C++ model (obrix-model, around the Verilated logic) on parameter files that stand for no
corner of the lane, unless said otherwise; none is from a transistor simulation.

## Units

One code is 1/64 of the 8 GHz period, 1/32 UI. The loop runs once a 125 MHz cycle, 128 UI.
A frequency offset of x ppm moves the data by 128 x 32 x 1e-6 x = 4.096e-3 x codes a cycle:
+-200 ppm is 0.82 codes a cycle, and 1 code a cycle is 244 ppm. Sinusoidal jitter of A UIpp
at 1 MHz is a phase of 16 A codes amplitude; its steepest slope is
2 pi 1e6 x 16 A x 8 ns = 0.804 A codes a cycle (0.3 UIpp: 0.24 codes a cycle).

## The equations (as built)

v is the vote sum of a 128-bit word (early minus late, -128..128; a PRBS word has about 64
transitions; with the 0.35 code rms of random jitter of the synthetic file the mean sum is
64 (2 Phi(e / 0.35) - 1) at a phase error of e codes, so it reaches the saturation of 16
once the phase is more than about 0.1 code off the crossing). Every running cycle:

    u     = clamp(v, -16, 16)                        saturated vote sum
    p     = (u / 16) * 4 * 2^-kp        codes        proportional step
    f    <- clamp(f + (u / 16) * 2^-ki, -2, 2)       codes a cycle (integral, the frequency)
    phi  <- phi + clamp(p + f, -4, 4)                codes, modulo 64
    code  = floor(phi) + code_offset

p and the increment of f are rounded toward zero at 2^-16 codes. The earlier loop used the
vote sum itself (p = v / 2^kp, f += v / 2^ki), so its steps grew with the number of
transitions and its proportional step at kp 3 (64 / 8 = 8 codes) was always clamped at 4.

Saturating the vote sum keeps the loop a bang-bang loop whose step is set by kp alone for
every word with a clear majority, and lets a word whose votes nearly balance (the clock on
the crossing, or a word of few transitions) move it less. Its quantities:

| | acquisition (kp 2, ki 7) | tracking (kp 3, ki 10) |
|---|---|---|
| proportional step delta | 1 code | 0.5 code |
| slew limit of the proportional path | 1 code a cycle (244 ppm; SJ at 1 MHz: 1.24 UIpp) | 0.5 code a cycle (122 ppm; 0.62 UIpp) |
| integral step alpha (a clear word) | 2^-7 = 0.0078 code a cycle per cycle (1.9 ppm) | 2^-10 = 0.00098 (0.24 ppm) |
| smallest nonzero increment (abs u = 1) | 2^-11 code a cycle | 2^-14 code a cycle |
| frequency register | resolution 2^-16 code a cycle (0.0037 ppm), range +-2 codes a cycle (+-488 ppm) | same |
| time constant of a frequency error, delta / alpha | 128 cycles (1.0 us) | 512 cycles (4.1 us) |
| predicted dither (2d+1) delta, d = 2.4 | 5.8 codes + 1 of rounding | 2.9 codes + 1 |
| seen in the model | 8 codes pp (ACQ) | 3 codes pp (TRACK, CHECK, LOCKED at 0 ppm) |

## Latency

The gearbox presents word j after clk_i edge j; bbpd registers its vote sum at j+1;
cdr_loop moves phi and the codes at j+2 (no register could be taken out without merging
bbpd's output register into the loop, which the phase detector's bench and its fault test
rely on). Counting from the word's middle bit: 64 UI to its last bit, latency_ui (50 UI in
the synthetic file) to the deserialiser's word edge, 64 UI to the gearbox's edge j, 256 UI
to edge j+2: 434 UI, 3.4 cycles. In the discrete form phi[n+1] = phi[n] - delta sgn(e[n-d])
the step that word n causes reaches the phase one update after n+d; the old loop's dither
fits d = 2.5 (13 codes peak to peak at a step of 2 codes: (2d+1) x 2 + 1 = 13), and the new
one's 3 codes at a step of 0.5 are consistent with d = 1.5 to 2.5. A longer deserialiser
latency adds latency_ui / 128 to d.

## Dither and slew of a bang-bang loop

With a pure delay of d cycles, a loop that steps delta toward the crossing keeps stepping
the old way for d cycles after it passes the crossing: a triangle of (2d + 1) delta peak to
peak and period 2 (2d + 1) cycles (exact for integer d; the output code adds up to one code
of rounding, floor(phi)). The dither is thus set by the latency and delta alone: for +-2
codes (4 peak to peak) with d = 2.4, delta can be at most 0.5 code.

The slew limit of the proportional path is delta codes a cycle: a ramp or a jitter faster
than that makes the phase fall behind. The integral path takes over the static part: a
frequency offset is learnt into f (range +-488 ppm, 2.4 times the +-200 ppm asked), and
the proportional step then only corrects the residue. At 1 MHz, sinusoidal jitter of A UIpp
needs 0.804 A codes a cycle; the tracking step alone follows 0.62 UIpp, and what is beyond
that appears as phase error until it leaves the eye (so the tolerance grows with the eye's
width: see the runs below).

Stability: over one half period of the dither (about 2d + 1 = 6 cycles, H) the integral
moves the frequency by alpha H and the phase by alpha H^2 / 2, against delta H from the
proportional path. Their ratio alpha H / (2 delta) is 0.006 for the tracking gains and 0.023
for the acquisition gains: the proportional path sets the dither, and the integral only
moves its centre. The earlier acquisition gains (kp 3, ki 8 of the vote sum: a step clamped
at 4 codes and alpha = 64 / 256 = 0.25) had a ratio of 0.19: the frequency could swing by
alpha H = 1.5 codes a cycle within one half period, and at +200 ppm it was left far off
(the note "CDR loop dither and the +-200 ppm trials of GAINS 0xb783").

Acquisition: with delta_acq = 1 code a cycle above the 0.82 codes a cycle of 200 ppm, the
phase locks at once and the vote's mean, (f_error / delta), drives f with a time constant of
delta / alpha = 128 cycles; the ACQ state lasts 4096 cycles. Beyond 244 ppm the phase slips,
but the slip is slower on the side where the step opposes it, so the mean vote still pulls f
the right way.

## Model runs

All with `build/bin/obrix-model run --params FILE [--gains G] [--ppm P]` (model, not
schematic; PRBS7, seed 1, jtol_steps 8 unless said), on 2026-12-19, rtl/ with the
saturated vote sum unless said. `synthetic` is tests/cases/model/synthetic.params; `narrow`
is it with rj_tx_s_rms 1.2 ps (hmargin 21 codes, like the transistor lane's eye of about 20
codes); `lat150` with latency_ui 150. "pp" is code_data_pp at 0 ppm (codes peak to peak
over 256 locked cycles); jtol is jtol_plus200_uipp / jtol_minus200_uipp.

| file | GAINS | loop | pp | jtol (UIpp) | scratch output (folder not kept) |
|---|---|---|---|---|---|
| synthetic | 0xb583 | earlier (vote sum) | 13 | 2.44 / 2.53 | base |
| synthetic | 0xb783 | earlier (vote sum) | 1 | 0 / 0 (no lock at +-200 ppm) | b783 |
| synthetic | 0x8362 | saturated | 4 | 0.97 / 0.94 | c8362 |
| synthetic | 0x9362 | saturated | 3 | 1.00 / 0.97 | sweep, f_0x9362.out |
| synthetic | 0xa362 | saturated | 3 | 1.00 / 1.03 | sweep, f_0xa362.out |
| synthetic | 0xa372 | saturated | 3 | 1.00 / 1.00 | sweep, f_0xa372.out |
| synthetic | 0xb372 | saturated | 3 | 1.03 / 1.03 | sweep, f_0xb372.out |
| synthetic | 0xa382 | saturated | 3 | 1.00 / 1.00 | sweep, f_0xa382.out |
| synthetic, 6 steps | 0x7462 (kp_trk 4) | saturated | 2 | 0.50 / 0.50 | sweep, r_0x7462.out |
| synthetic, 6 steps | 0x8462 (kp_trk 4) | saturated | 1 | 0.63 / 0.63 | sweep, r_0x8462.out |
| synthetic, 6 steps | 0x6362 (ki_trk 6) | saturated | 4 | 0.75 / 0.75 | sweep, r_0x6362.out |
| narrow | 0xb583 (kp_trk 5) | saturated | 1 | 0.66 / 0.63 | ana, x_narrow_0xb583.out |
| narrow | 0xa372 | saturated | 3 | 0.97 / 0.97 | ana, x_narrow_0xa372.out |
| lat150 | 0xa372 | saturated | 4 | 1.00 / 0.97 | ana, x_lat150_0xa372.out |
| narrow + lat150 | 0xa372 | saturated | 5 | 0.94 / 0.94 | ana, x_narrow_lat150_0xa372.out |

What they say: the tracking step sets both the dither and the tolerance: kp_trk 4 (0.25
code) dithers 1 to 2 codes but tolerates only 0.5 to 0.63 UIpp, kp_trk 3 (0.5 code) dithers
3 to 4 and tolerates about 1 UIpp; a faster tracking integral lowers the tolerance (0.75
UIpp at ki_trk 6, 0.88 at 7, 0.94 to 0.97 at 8: its corner comes near 1 MHz), ki_trk 9 to
11 give 0.97 to 1.03. ki_trk 10 was taken as the slowest integral that still removes a
frequency error in a few microseconds (delta / alpha = 4.1 us). The acquisition pair (kp 2, ki 7) learns the offset within ACQ at every offset
tried: the lane locks at +-300, +-400 and +-450 ppm and not at +600 ppm, beyond the
frequency range (`--ppm P --jtol-steps 1`, scratch outputs p_*.out with the traces tp*.csv, not kept:
dither 7.8 to 9.2 codes peak to peak in ACQ, 4.1 to 5.2 in TRACK and CHECK, ramp
removed, by a script of the run folder that unwraps the trace's code).

At the reset value 0xa372 on the synthetic file (scratch output syn.out, the same as in
an earlier scratch run; folders not kept): locked, lock_time_us 46.9, code_data_pp 3, code_data_pp_plus200 4.6 and
code_data_pp_minus200 4.6 (the locked code over 500 cycles about the ramp of the offset;
up to one code of it is the integer code against the continuous ramp), hmargin 24 codes,
jtol_plus200_uipp 1.0, jtol_minus200_uipp 1.0. With PRBS31 and with seeds 2 and 3
(scratch runs, not kept): code_data_pp 3 to 4, code_data_pp_plus200 / minus200 4.7 to 5.0, jtol
1.0 each. The logic bench's scenarios all pass (ppm_plus200 and ppm_minus200: the code
moves -819 and +822 codes in 1000 cycles against +-819 expected; sj_1mhz: 10.4 codes peak to
peak against 9.6, in phase). The spec asks for 0.3 UIpp: the model tolerates 3.3 times that
on the synthetic file and 3.2 times on the narrow one.

## Not done

The loop was not run against the transistor lane (the model's parameters at a corner come
from the block bench, not yet written when these runs were made), nor at jitter frequencies
other than 1 MHz. The delay d was fitted to the dither, not measured with a phase step. No
register was added: the loop-bandwidth modes are GAINS.
