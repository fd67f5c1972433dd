# obrix-meas

`obrix-meas` turns ngspice waveforms into the figures that the Obrix benches report:
bit errors at the demultiplexer outputs, the eye at the CTLE output, and supply power
and energy per bit. It also writes the PRBS stimulus. It is product code: the benches
run it after ngspice, and the C++ model can link the same library.

- Sources: `tools/meas/` (C++17, standard library only). Tests: `tests/meas/`, with
  small hand-written inputs in `tests/cases/meas/`.
- Build: `make -C tools/meas BUILD=/abs/build/dir` makes `BUILD/bin/obrix-meas`,
  `BUILD/bin/obrix-meas-tests` and the library `BUILD/lib/libobrix_meas.a`. BUILD
  defaults to `../../build` from this folder (the checkout's `build/`); a
  relative BUILD is taken from this folder too. Flags: `g++ -std=c++17 -O2 -Wall -Wextra -Werror`.
- Tests: `make -C tools/meas test BUILD=...` builds and runs them; the test binary's
  last line is `N passed, N failed` and its exit code is non-zero on any failure (make
  then adds its own error line after it). `NGSPICE=...` names the simulator of the
  round-trip test (default `ngspice` on PATH).
- Library use: `-I tools/meas -L BUILD/lib -lobrix_meas`; headers `prbs.hpp`,
  `wave.hpp`, `bits.hpp`, `eye.hpp`, `energy.hpp`, `pwl.hpp`, `util.hpp`, all in
  namespace `obrix::meas`. Errors are thrown as `obrix::meas::Error`. Each header
  states the definitions it implements; this page repeats them.

## Common rules

**Output.** Figures go to stdout as `name = number` lines and nothing else (`prbs`
prints its bit line, `pwl` its netlist lines). Figures are printed only when the whole
measurement succeeded. Messages go to stderr.

**Exit codes.**

| code | meaning |
|------|---------|
| 0 | figures printed |
| 2 | any error: unknown subcommand or option, missing or repeated option, bad number, missing or garbled input file, missing column, a measurement that cannot be made (clock with no edges, sent bits too short, window outside the waveform, a supply that absorbs power). Message on stderr, nothing on stdout. |
| 3 | `bits --positions`: the streams do not carry distinct bit positions covering 0..N-1 (a wiring error). The clash and each stream's latency, errors and position go to stderr, nothing to stdout. |

**Numbers.** Plain decimals or exponents (`62.5e-12`), optionally with one SPICE
scale suffix, any case: `t g meg k m u n p f` (`m` is milli, `meg` is mega), so
`62.5p`, `16g`, `1n`. Nothing may follow the suffix (`62.5ps` is refused). Counts
(`--bits`, `--max-latency`, `--positions`, `--bins`) are decimal integers; `--seed`
is decimal or `0x` hexadecimal.

**Waveform files** (`--wave`) are ngspice `wrdata` tables written after `linearize`
with `set wr_singlescale` and `set wr_vecnames`:

```
 time            v(outp)         v(outn)         d               i(vcc)
 0.00000000e+00  3.50000000e-01  5.50000000e-01 -2.00000000e-01 -5.00000000e-03
```

The first non-blank line is the header; its first name must be `time`. Each further
non-blank line is one row with exactly as many numbers as names. Each of these is an
error (exit 2), with the file (and the line, where there is one) in the message: missing or empty file, a header
name that looks like a number (no `wr_vecnames`), first column not `time`, fewer
than two data rows, a short row, a row with extra fields, a field that is not a
number (also a number cut off at the end of a truncated file), NaN or infinity, and
a time that does not increase strictly. The time step need not be uniform: sampling
uses linear interpolation between rows, power the trapezoidal rule.

**Column names** are matched ignoring case (ngspice writes lower case). A name given
on the command line is tried as written, then as a voltage `v(NAME)` (bits, eye) or
as a current `i(NAME)` and `NAME#branch` (energy). So `--p xlane.ctle_p` finds
`v(xlane.ctle_p)`, and `--supply vcc:2.5` finds `i(vcc)`. A name matching two columns
is an error. A vector made in ngspice with `let d = v(a) - v(b)` is written as column
`d`, and `wrdata ... v(a)-v(b)` as column `v(a)-v(b)`: both can be named directly.
Use this for differential clocks and data in `bits`.

**Sent-bit files** (`--sent`, `--bitsout`) hold `0` and `1` characters; spaces and
line ends are skipped, any other character is an error, and an empty file is an error.

## prbs

```
obrix-meas prbs --order 7|31 --seed S --bits N
```

Prints N bits (1 to 10^8) as one line of `0`/`1`.

Form: a Fibonacci LFSR over the last `order` output bits. With polynomial
x^order + x^tap + 1 (PRBS7: x^7 + x^6 + 1; PRBS31: x^31 + x^28 + 1) the output obeys
`b[k] = b[k-order] XOR b[k-tap]`. The state is an `order`-bit integer whose bit 0 is
the most recent bit and bit `order-1` the oldest. One step:

```
new   = ((state >> (order-1)) ^ (state >> (tap-1))) & 1
state = ((state << 1) | new) & (2^order - 1)
output new
```

The seed is the initial state, nonzero and below 2^order (else exit 2). The seed's
own bits are the `order` bits before the first output, so the first bit printed is
the first new bit. PRBS7 from seed `0x7f` starts `00000010000011000010100011110010`
(hand-stepped in `tests/meas/test_prbs.cpp`); it has period 127 with 64 ones. PRBS31
from `0x7fffffff` starts with 28 zeros, `111`, 25 zeros, `111111`. No claim is made
that this matches a particular standard's bit order or inversion; a checker that
locks onto the sequence by itself does not depend on either.

## pwl

```
obrix-meas pwl --order 7|31 --seed S --bits N --ui T --edge T --vcm V --vdiff V
               [--delay T] [--lead first|idle] --name NAME --nodes "NP NN" [--bitsout FILE]
```

Writes two ngspice voltage sources, `V<NAME>_p NP 0 PWL(...)` and
`V<NAME>_n NN 0 PWL(...)`, four time-value pairs per `+` continuation line, closed
by `+ )`. For the PRBS bits b[0..N-1] (s = +1 for a 1, -1 for a 0):

- `p = vcm + vdiff/2 * s`, `n = vcm - vdiff/2 * s`: each side swings vdiff peak to
  peak and p - n swings between -vdiff and +vdiff, so the differential peak-to-peak
  swing is 2 * vdiff (an 800 mVppd transmitter is `--vdiff 0.4`);
- bit k lasts from `delay + k*ui` to `delay + (k+1)*ui`;
- where the bit changes, the level moves linearly over `edge` seconds (0 to 100 %)
  centred on the boundary, crossing vcm exactly at `delay + k*ui`;
- from time 0 to the first bit the first bit's level is held (`--lead first`, the
  default), or, with `--lead idle`, both sides sit at vcm (a transmitter in electrical
  idle) and move to the first bit's level over `edge` centred on `delay`, which must
  then be at least `edge/2`; an AC-coupled receiver's operating point then charges its
  coupling capacitors to the common mode, not to the first bit;
- the last point is at `delay + N*ui`, after which ngspice holds the last level.

Requires `0 < edge < ui` and `delay >= 0` (default 0). `--bitsout FILE` writes the
bits sent, one line of 0/1, for `bits` and `eye`. The bench must still drive the pad
through its real source impedance (for example 50 ohm per side to the pad); these
are ideal sources.

## bits

```
obrix-meas bits --wave FILE --sent FILE --ui T --t0 T --settle T --threshold V
                --clock NAME --data NAME[,NAME...] [--clock NAME --data NAME[,...]] ...
                [--data-threshold V] [--positions N] [--max-latency K]
```

Each `--data` list goes with the `--clock` before it (a group). For each data column
(a stream), with x = (t - t0)/ui the time in UI from t0:

1. **Clock edges.** A rising crossing is a row pair with `clk[i] < threshold <=
   clk[i+1]`; its time is interpolated linearly. Crossings before `settle` are
   dropped. A clock with no crossing after settle is an error. There is no
   hysteresis: ringing that recrosses the threshold makes extra edges.
2. **Samples.** Each data column is interpolated linearly at every crossing time and
   read as 1 when above `--data-threshold` (default: `--threshold`).
3. **Phase.** `phase` is the median of the fractional parts of x over the stream's
   samples, taken on the circle (unwrapped around their circular mean), in [0, 1).
4. **Slot.** Sample k is given the UI slot `r_k = round(x_k - phase)` =
   `floor(x_k - phase + 1/2)`. The rounding boundary thus sits half a UI from the
   median sampling phase, away from where the clock edges fall, and a sample at the
   median phase gets the slot `[t0 + r*ui, t0 + (r+1)*ui)` that it falls in.
5. **Latency.** Sample k is compared with sent bit `n_k = r_k - L`. L is searched over
   0..K (default 64) for the fewest mismatches; ties go to the smallest L. A latency
   that maps any sample outside the sent sequence is not tried; if none is left, that
   is an error. With this slot, L is the number of whole UI between the slot in which
   a bit is sent (from t0) and the slot in which it is sampled, so a causal path has
   L >= 0 and a path without delay, sampled in mid-bit, has L = 0.
6. **Positions** (`--positions N`). Each stream must carry one position, `n_k mod N`
   equal over all its samples (true when its clock period is N UI), and the positions
   of all streams of the call must be distinct and cover 0..N-1. Otherwise exit 3
   with the clash on stderr (two outputs carrying the same bit, a missing output, or
   a stream that carries more than one position).

Figures:

| figure | meaning |
|--------|---------|
| `bit_errors` | sum over the streams of the mismatches at each stream's best latency |
| `bits` | samples compared, over all streams |
| `latency_<i>` | stream i's latency L, in UI |
| `errors_<i>` | stream i's mismatches |
| `bits_<i>` | stream i's samples |
| `phase_ui_<i>` | stream i's median sampling phase in [0, 1), from t0 |
| `position_<i>` | stream i's position (only with `--positions`) |

Streams are numbered from 0 in the order given, across groups. When a stream has
errors and some latencies of 0..K were not tried, a note says so on stderr (a
sequence that stops before the samples do can hide the right latency; the error
count then stays high, it is never hidden).

The sample is taken at the clock crossing itself. A demultiplexer output that
changes on the same clock edge is a race: sample it on the opposite phase of its
clock (for a differential clock, swap the two sides or use the other output clock).

A note on the definition: the slot of step 4 is `round((t_k - t0)/ui - phase)`. Writing
the offset as "the median phase plus half a UI" and rounding would put the rounding
boundary on the typical sample itself; the tool keeps the rounding boundary half a UI
away from the samples as intended, and with it latency 0 for a sampler without delay.

## eye

```
obrix-meas eye --wave FILE --p NAME --n NAME --sent FILE --ui T --t0 T --from T --to T
               [--max-latency K] [--bins B] [--csv FILE]
```

The differential signal v = p - n over [from, to], with u = (t - t0)/ui:

1. **Latency and rough phase.** The UI slots [m, m+1) wholly inside [from, to] are
   sampled at B phases j/B (linear interpolation). For every latency L in 0..K
   (default 64) that keeps the bits m - L inside the sent sequence, and every phase,
   the agreement is the sum over the slots of (v - mean v) times +1 for a sent 1 and
   -1 for a sent 0. The largest agreement gives L and the rough bit centre c (ties:
   smallest L, then smallest phase). This works for a closed eye too.
2. **Where each UI starts.** For every pair of differing sent bits n-1, n, the crossing
   of v through the mid level (halfway between the mean v of ones and of zeros at c)
   in the expected direction is found between the two bit centres (the crossing
   nearest the middle when there are several). Their median s, as a phase from slot
   n + L, is where bit n's UI starts (c - 1/2 if no crossing is found). The folded eye
   is cut there, so for an open eye the cut falls in the crossing, not in the opening.
3. **Folded eye.** Bit n is sampled at the B phases `s + (k + 1/2)/B`, k = 0..B-1
   (default B = 128). Bits used: those whose UI lies wholly in [from, to] and in the
   sent sequence. At each phase, inner eye = min of v over bits sent as 1 minus max of
   v over bits sent as 0; the eye is open at 0 V when the min of ones > 0 and the max of
   zeros < 0.

Figures:

| figure | meaning |
|--------|---------|
| `eye_height_mv` | the largest inner eye over the B phases, in mV (negative when closed) |
| `eye_width_ui` | the longest circular run of phases open at 0 V, as a share of the UI (resolution 1/B; 1 when open at every phase) |
| `eye_phase_ui` | the phase of the best height, in [0, 1): the centre of the longest circular run of phases whose inner eye is within 1 nV of the largest (so a flat-topped eye reports its middle) |
| `eye_latency_ui` | L, such that the best sampling instant of bit n is `t0 + (n + L + eye_phase_ui) * ui` |
| `eye_bits` | bits in the folded eye |

`eye_latency_ui` and `eye_phase_ui` are normalised together so that the phase lies in
[0, 1); when the eye centre sits just past a slot boundary the latency is one more than
the L of step 1 (so it can be K + 1, or -1 at the other end).

`--csv FILE` writes the folded eye: a header `phase_ui,min_ones_v,max_zeros_v`, then B
rows in phase order, phases relative to `t0 + eye_latency_ui * ui` (they run from
about s to s + 1, so they may go below 0 or above 1), levels in volts.

Errors (exit 2): window not inside the waveform, `--to` not after `--from`, no whole UI
or bit in the window, no bit sent as 1 or as 0 in it, sent bits too short for every
latency, `--p` and `--n` the same column, missing columns.

## energy

```
obrix-meas energy --wave FILE --from T --to T --rate BITS_PER_S --supply NAME:VOLTS [--supply ...]
```

The column of each supply is ngspice's current through that voltage source, positive
when it flows into the source's + node (through the source to its - node); a source
that delivers power therefore has a negative current. For a source of value V (the
voltage of its + node over its - node; a negative supply is given with its sign):

- `power = -V * mean(I)`, with `mean(I)` the trapezoidal integral of I over
  [from, to] (end points interpolated) divided by (to - from);
- `power_mw_<name>` per supply, in mW, `<name>` being NAME in lower case without `i( )`
  or `#branch`, other characters than letters and digits as `_`
  (`i(xlane.vcc)` gives `power_mw_xlane_vcc`);
- `power_mw`: the sum; `energy_pj_per_bit = power / rate`, in pJ.

A supply whose power comes out negative (it absorbs power) is an error (exit 2): it
means a swapped sign, a wrong voltage or the wrong source. So is a supply given twice,
a window outside the waveform, `--rate` not positive, or a `--supply` not `NAME:VOLTS`.

## Worked example

A resistive divider (1k/1k per side) driven by the PWL source, with two clocks rising
at the centres of the even and the odd bits, and a 2.5 V source loaded by 500 ohm.
This is the round-trip test's deck (`tests/meas/test_roundtrip.cpp`), run here by hand
in a scratch folder outside the repository:

```
$ obrix-meas prbs --order 7 --seed 0x7f --bits 32
00000010000011000010100011110010
$ obrix-meas pwl --order 7 --seed 0x7f --bits 400 --ui 62.5p --edge 20p --vcm 0.9 \
      --vdiff 0.4 --delay 1n --name src --nodes "inp inn" --bitsout sent.txt > src.spice
$ head -3 src.spice
Vsrc_p inp 0 PWL(
+ 0 0.7 1.365e-09 0.7 1.385e-09 1.1 1.4275e-09 1.1
+ 1.4475e-09 0.7 1.74e-09 0.7 1.76e-09 1.1 1.865e-09 1.1
$ cat deck.cir
obrix-meas example
.include src.spice
Rp1 inp outp 1k
Rp2 outp 0 1k
Rn1 inn outn 1k
Rn2 outn 0 1k
Vclka clka 0 PULSE(-0.5 0.5 1.02625n 10p 10p 52.5p 125p)
Vclkb clkb 0 PULSE(-0.5 0.5 1.08875n 10p 10p 52.5p 125p)
Vcc vcc 0 2.5
Rload vcc 0 500
.control
set wr_singlescale
set wr_vecnames
tran 1p 25.5n
linearize
let d = v(outp) - v(outn)
wrdata wave.txt v(outp) v(outn) d v(clka) v(clkb) i(vcc)
.endc
.end
$ ngspice -b deck.cir > ngspice.log
$ obrix-meas bits --wave wave.txt --sent sent.txt --ui 62.5p --t0 1n --settle 2n \
      --threshold 0 --clock clka --data d --clock clkb --data d --positions 2
bit_errors = 0
bits = 376
latency_0 = 0
errors_0 = 0
bits_0 = 188
phase_ui_0 = 0.5
position_0 = 0
latency_1 = 0
errors_1 = 0
bits_1 = 188
phase_ui_1 = 0.5
position_1 = 1
$ obrix-meas eye --wave wave.txt --p outp --n outn --sent sent.txt --ui 62.5p --t0 1n \
      --from 2n --to 25n --csv eye.csv
eye_height_mv = 400
eye_width_ui = 1
eye_phase_ui = 0.5
eye_latency_ui = 0
eye_bits = 368
$ obrix-meas energy --wave wave.txt --from 2n --to 25n --rate 16g --supply vcc:2.5
power_mw_vcc = 12.5
power_mw = 12.5
energy_pj_per_bit = 0.78125
$ obrix-meas bits --wave wave.txt --sent sent.txt --ui 62.5p --t0 1n --settle 2n \
      --threshold 0 --clock clka --data d,d --positions 2; echo "exit $?"
obrix-meas bits: positions mod 2: position 0 is carried by streams 0 (d) 1 (d); position 1 is carried by no stream
  stream 0 d on clka: latency 0 errors 0 position 0
  stream 1 d on clka: latency 0 errors 0 position 0
exit 3
$ obrix-meas energy --wave wave.txt --from 2n --to 25n --rate 16g --supply vcc:-2.5; echo "exit $?"
obrix-meas energy: error: supply 'vcc' (column i(vcc), -2.5 V) absorbs 12.5 mW: a swapped sign or the wrong source
exit 2
```

The divider halves p - n = ±0.4 V to ±0.2 V, hence the 400 mV inner eye; with ideal
linear edges every pattern crosses 0 V exactly at the bit boundary, so every phase
point (each half a bin from the boundary) is open and the width is 1. The eye width is
quantised to 1/B.

## Speed

Reading is one pass over the file held in memory, cutting fields in place and
converting them with `std::from_chars` straight into reserved column vectors. A
table of 50,000 rows by 41 columns (time and 40 vectors, 33 MB, written as ngspice
writes it) takes 0.18 to 0.30 s wall for `obrix-meas energy` on this machine while
it was shared with other jobs (8 cores, load about 5.5), with 52 MB peak memory (the
file and its columns). On the same table `bits` with 16 streams took 0.27 to 0.31 s
and `eye` (128 bins, 768 bits) 0.32 s: the reading dominates.

## Tests

`tests/meas/` holds 47 tests, run by `make -C tools/meas test`. Each measurement has a
signal with a known answer tight enough to catch a factor of 2, a swapped edge or a
swapped sign:

- PRBS: hand-stepped first 32 bits of PRBS7 and 63 of PRBS31; period 127 with 64 ones
  and every state once; the recurrence over 2*10^5 PRBS31 bits; the full PRBS31 period
  2^31 - 1 shown from the generator's own state matrix (its power 2^31 - 1 is the
  identity, 2^31 - 1 is prime and no nonzero state maps to itself), plus 10^6 steps
  without return.
- PWL: levels at every bit centre, an edge centred on its boundary (quarter points),
  the level held before the delay, p + n = 2 vcm.
- bits: a half-rate clock with known edges and two data streams with 3 and 5 planted
  errors and latencies 6 and 5, listed in both orders; two clock groups in both orders;
  position clashes (same stream twice, a missing position, 4 positions on a 2-UI clock);
  a latency tie (PRBS7 period) taking the smallest; the wrong clock edge giving errors.
- eye: a trapezoid eye with a post-cursor and an offset (300 mV, 0.85 UI, phase 0.8,
  latency 5, all derived in the test's comments); the same eye past a slot boundary
  (latency 6, phase 0.1); p and n swapped (closed); a two-humped eye (200 and 300 mV
  openings) and its mirror image, so the best phase is picked in both orders; an eye
  closed by ISI (-80 mV, width 0).
- energy: a pulsed current with a known mean, a linear current between rows, two
  supplies in both orders, an absorbing supply and a negative voltage refused.
- Garbled inputs that must fail, in the library and through the built command line
  with its exit codes: missing column, NaN, infinity, short row, extra field, empty
  and blank file, header only, one row, time going backwards or repeated, non-numeric
  field, truncated file, no `time` column, no header, clock with no edges, sent file
  too short or with a bad character, window outside the waveform.
- A round trip through ngspice (`pwl` -> ngspice `wrdata` -> `bits`, `eye`, `energy`),
  which fails when ngspice cannot be run.

Each of these deliberate bugs, planted one at a time in a scratch copy of the tool,
made at least one test fail (a wrong PRBS tap, falling instead of rising clock edges, a
shifted slot, ties to the largest latency, an inverted data decision, half the eye
height, an eye "open" test by inner eye or with "or", no phase normalisation, no
re-centring, the first instead of the middle best phase, power with the wrong sign,
half the mean current, the last partial segment dropped, a pJ scale error, PWL edges
starting instead of centred on the boundary, n with p's polarity, NaN or short rows
or repeated times accepted, interpolation off by one row). Those copies are not kept.
