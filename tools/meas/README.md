# obrix-meas

`obrix-meas` turns ngspice waveforms into the figures that the Obrix benches report:
bit errors at the demultiplexer outputs (data streams, and the determined edges of the
edge streams), the eye and the samplers' margin at the CTLE output, the data clock's phase against
the model's, the deserialiser's
words, and supply power and energy per bit. It also writes the PRBS stimulus (`pwl`
for the differential transmitter, `nrz` for single-ended CMOS streams). It is product code: the benches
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
  `wave.hpp`, `bits.hpp`, `joined.hpp`, `eye.hpp`, `energy.hpp`, `pwl.hpp`, `words.hpp`, `margin.hpp`, `clockphase.hpp`,
  `util.hpp`, all in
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
| 2 | any error: unknown subcommand or option, missing or repeated option, bad number, missing or garbled input file, missing column, a measurement that cannot be made (clock with no edges, sent bits too short for the compared window, window outside the waveform, a supply that absorbs power or carries no current, no determined edge). Message on stderr, nothing on stdout. |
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
number (also a number cut off at the end of a truncated file), NaN or infinity, a
time that does not increase strictly, and a last row without a line end. ngspice ends
every row with one, so a last row without it was cut off, perhaps inside its last field
(`-3.0` left of `-3.00000000e-03` still reads as a number); blanks after the last line
end hold no field and are accepted. The time step need not be uniform: sampling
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
obrix-meas prbs --order 7|15|31 --seed S --bits N
```

Prints N bits (1 to 10^8) as one line of `0`/`1`.

Form: a Fibonacci LFSR over the last `order` output bits. With polynomial
x^order + x^tap + 1 (PRBS7: x^7 + x^6 + 1; PRBS15: x^15 + x^14 + 1; PRBS31: x^31 + x^28 + 1) the output obeys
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
(hand-stepped in `tests/meas/test_prbs.cpp`); it has period 127 with 64 ones. PRBS15
from seed 1 starts `000000000000011000000000000101` (hand-stepped there too; period
32767 with 16384 ones). PRBS31
from `0x7fffffff` starts with 28 zeros, `111`, 25 zeros, `111111`. No claim is made
that this matches a particular standard's bit order or inversion; a checker that
locks onto the sequence by itself does not depend on either.

## pwl

```
obrix-meas pwl --order 7|15|31 --seed S --bits N --ui T --edge T --vcm V --vdiff V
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

## nrz

```
obrix-meas nrz --order 7|15|31 --seed S [--skip K] --bits N --ui T --edge T --low V --high V
               [--delay T] --name NAME --node NODE [--bitsout FILE]
```

Writes one single-ended source `V<NAME> NODE 0 PWL(...)` (four time-value pairs per `+`
line, closed by `+ )`) for the PRBS bits K .. K+N-1 (the first K bits are skipped,
default 0): `high` for a 1, `low` for a 0, bit k from `delay + k*ui` to
`delay + (k+1)*ui`, edges of `edge` seconds centred on the boundaries (crossing the
middle level exactly at `delay + k*ui`), the first bit's level held from time 0, the
last point at `delay + N*ui`. Requires `0 < edge < ui`, `delay >= 0`, `high > low`.
`--bitsout FILE` writes the N bits sent. This is the deserialiser bench's stream source
(CMOS levels 0 to vdd, driven through its own source resistor): stream k of that bench
is `--order 15 --seed 1 --skip 2000k+85 --bits 140`.

## bits

```
obrix-meas bits --wave FILE --sent FILE --ui T --t0 T --settle T --threshold V
                --clock NAME --data NAME[,NAME...] [--clock NAME --data NAME[,...]] ...
                [--edge-clock NAME --edge-data NAME[,NAME...]] ...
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
   0..K (default 64) for the fewest mismatches; ties go to the smallest L. The sent
   bits must reach every sample's slot (`nsent > max r_k`: latency 0, a path without
   delay, is a candidate), else it is an error: a shorter sequence would leave the right
   latency untried and count errors at another. A latency above the smallest slot
   (a bit sent before t0) is not tried; if none is left, that is an error. With this slot, L is the number of whole UI between the slot in which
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
errors and some latencies of 0..K were not tried (they would put samples before the
first sent bit: `--settle` too early for so large a latency), a note says so on stderr.

**Edge streams** (`--edge-clock NAME --edge-data NAME[,...]` groups, sampled and read as
the data groups are, with the same thresholds and settle). An edge sampler decides half
a UI after the data sampler, between two sent bits. Edge sample k gets its slot r_k as in
step 4 (from its own median phase) and lies between sent bits `n_k = r_k - L` and
`n_k + 1`. Where those two bits are equal the edge is determined and must equal them;
where they differ it is not determined and is never counted, whatever it reads. L is
searched over 0..K for the fewest wrong determined edges (ties: the smallest L); the
sent bits must reach bit `r_k + 1` for every sample. No determined edge at all is an
error. `--positions` checks the data streams only. The edge figures, printed only when
edge groups are given:

| figure | meaning |
|--------|---------|
| `edge_errors` | sum over the edge streams of the wrong determined edges at each one's best latency |
| `edge_bits` | determined edges compared, over all edge streams |
| `edge_latency_<i>`, `edge_errors_<i>`, `edge_bits_<i>`, `edge_phase_ui_<i>` | edge stream i (numbered from 0 in the order given, across edge groups) |

A limit of the edge latency search: an edge sampler that sits well past the crossing
reads the later bit at every transition, and then latency L - 1 fits its determined
edges as well as L (both pairs hold the same bit); the search takes the smaller. A bench
that knows how its edge streams follow its data streams should check `edge_latency_<i>`
against `latency_<i>`. A sampler at the crossing reads either bit at a transition and
the search finds L (the tests use such a stream).

For the lane (outputs ee0..ee3 on wee, eo0..eo3 on weo, written with the data columns),
the edge groups are
`--edge-clock 'v(wee)' --edge-data 'v(ee0),v(ee1),v(ee2),v(ee3)' --edge-clock 'v(weo)' --edge-data 'v(eo0),v(eo1),v(eo2),v(eo3)'`.

The sample is taken at the clock crossing itself. A demultiplexer output that
changes on the same clock edge is a race: sample it on the opposite phase of its
clock (for a differential clock, swap the two sides or use the other output clock).

A note on the definition: the slot of step 4 is `round((t_k - t0)/ui - phase)`. Writing
the offset as "the median phase plus half a UI" and rounding would put the rounding
boundary on the typical sample itself; the tool keeps the rounding boundary half a UI
away from the samples as intended, and with it latency 0 for a sampler without delay.

## joined

```
obrix-meas joined --wave FILE --sent FILE --ui T --t0 T --settle T --threshold V
                  [--data-threshold V] --even-clock NAME --even-data NAME[,NAME...]
                  --odd-clock NAME --odd-data NAME[,NAME...] [--kind data|edge] [--max-latency K]
```

The full-rate stream as the deserialiser joins it from the two half-rate demultiplexers,
checked with one latency for the whole joined stream. Each demultiplexer presents an
N-bit word q0..q(N-1) (q0 the earliest) with a word clock whose rising edge falls
mid-word; joined bit 2j of a word is the even demultiplexer's q(j) and joined bit 2j + 1
the odd one's q(j). That order holds only when the odd word clock runs one UI after the
even one. `bits` finds each stream's latency on its own and so cannot see odd bits that
land out of place (an odd word clock 5 UI after the even one puts them 4 UI late);
`joined` counts them as errors. `--even-data` and `--odd-data` must list the same number
N >= 1 of columns, q0 first; names resolve as in `bits`. `--kind` is `data` (default) or
`edge`, `--max-latency` defaults to 128, `--data-threshold` to `--threshold`. With
x = (t - t0)/ui:

1. **Even instants.** The rising crossings of the even clock through `--threshold` at or
   after `--settle`, times interpolated linearly, as in `bits`. Word m is read at even
   instant t_e(m). The last instants, whose window t_e(m) + 2N ui runs past the last row
   of the table, are not words. No even crossing, or no word left, is an error.
2. **Odd instant.** The first rising crossing of the odd clock through `--threshold`
   strictly after t_e(m) and no later than t_e(m) + 2N ui (one word period). A word
   with no such crossing has a missing odd clock: its 2N bits all count as errors (N among
   the even bits, N among the odd ones), so a missing clock cannot pass; the count of such
   words goes to stderr and to `joined_missing_odd`. No word with an odd instant at all
   is an error.
3. **Decisions.** Each column is interpolated linearly at its instant (the even columns at
   t_e(m), the odd ones at t_o(m)) and read as 1 above `--data-threshold`. Joined bit
   i = 0..2N-1 of word m: b(m, 2j) = even column j, b(m, 2j+1) = odd column j.
4. **Slot.** S_m = floor(x_e(m) - phase + 1/2), with phase the circular median of
   x_e(m) over the words (as in `bits`).
5. **Data** (`--kind data`). Joined bit (m, i) is compared with sent bit S_m + i - L.
   L is searched over 0..K for the fewest mismatches; ties go to the smallest L. The sent
   bits must reach S_m + 2N - 1 for every word at L = 0, else it is an error (as in
   `bits`). A latency that puts a word's S_m - L below 0 is not tried; if none is left,
   that is an error.
6. **Edge** (`--kind edge`). The columns are the edge samplers' demultiplexer outputs.
   Joined edge (m, i) lies between sent bits a = S_m + i - L and a + 1: where they are
   equal the edge is determined and must equal them, where they differ it is never
   counted. L is searched over 0..K for the fewest wrong determined edges (ties: the
   smallest L); the sent bits must reach a + 1 for every edge at L = 0. No determined
   edge at the best latency is an error. The bits of a word with a missing odd clock are
   compared bits and errors here too.

| figure | meaning |
|--------|---------|
| `joined_errors` | mismatches (data) or wrong determined edges (edge) at the best latency, plus 2N for each word with a missing odd clock |
| `joined_bits` | bits compared: data, 2N a word; edge, the determined edges plus 2N for each word with a missing odd clock |
| `joined_latency` | L, in UI |
| `joined_words` | words read |
| `joined_missing_odd` | words with no odd crossing in their window |
| `joined_errors_even`, `joined_errors_odd` | the errors among the joined bits at even i and at odd i |
| `odd_lag_ui` | the median of (t_o - t_e)/ui over the words with an odd instant (the mean of the middle two for an even count): near 1 for a lane in order |

When there are errors and latencies above min(S_m) were left out of 0..K (they would put
words before the first sent bit), a note says so on stderr.

The split into `joined_errors_even` and `joined_errors_odd` shows which half disagrees at
the best latency, not which demultiplexer is at fault. With the odd word 4 UI late, the
even bits fit at one latency and the odd bits at the latency 4 lower; for a PRBS the two
counts are about equal, and the search takes whichever is smaller. `odd_lag_ui` gives the
timing of the word clocks themselves.

For the lane (data outputs de0..de3 on wde, do0..do3 on wdo; edge outputs ee0..ee3 on
wee, eo0..eo3 on weo), the data call takes
`--even-clock 'v(wde)' --even-data 'v(de0),v(de1),v(de2),v(de3)' --odd-clock 'v(wdo)' --odd-data 'v(do0),v(do1),v(do2),v(do3)'`
and the edge call
`--even-clock 'v(wee)' --even-data 'v(ee0),v(ee1),v(ee2),v(ee3)' --odd-clock 'v(weo)' --odd-data 'v(eo0),v(eo1),v(eo2),v(eo3)' --kind edge`.
As in `bits`, each word is read at the clock crossing itself: a demultiplexer output that
changes on the same clock edge is a race.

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
or bit in the window, no bit sent as 1 or as 0 in it, sent bits too short for the window
(they must reach the window's last whole UI slot, counted from t0: latency 0 is a
candidate, and a shorter sequence would leave the right latency untried), `--p` and `--n` the same column, missing columns.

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
means a swapped sign, a wrong voltage or the wrong source. So is a supply whose current
is exactly 0 at every row of the window and at its interpolated ends: it carries no
current (the wrong source, or a block left unsupplied), and its power of 0 would pass a
lone max. So is a supply given twice,
a window outside the waveform, `--rate` not positive, or a `--supply` not `NAME:VOLTS`.

## words

```
obrix-meas words --wave FILE --clock NAME --sample-on rising|falling --threshold V --guard V
                 --first T --period T --window T --count M --bit-offset K
                 --stream SENTFILE=NAME[,NAME...] [--stream ...]
```

Parallel outputs read once a word, at a word clock, against the bits sent on each
serial stream (the deserialiser bench's check):

1. **Word instants.** The crossings of the clock through `--threshold` in the direction
   of `--sample-on` (falling: `clk[i] >= threshold > clk[i+1]`; rising: `clk[i] <
   threshold <= clk[i+1]`), interpolated linearly. Word m (1..M) is read at the first
   crossing in `[first + (m-1)*period, first + (m-1)*period + window]`. A word with no
   crossing there is not read: all its bits count as errors, and stderr names it.
2. **Streams.** Each `--stream` names a sent-bit file and its W output columns, word bit
   0 first. At word m, column k must carry sent bit `bit-offset + m*W + k` of that file.
   Each column is interpolated at the word's instant and read as 1 above the threshold;
   a level within `--guard` of the threshold (`|v - threshold| < guard`) is an error
   whatever the bit.

Figures: `bit_errors`, `bits` (over all streams), `words` (words read), and
`errors_<i>`, `bits_<i>` for stream i (numbered from 0 in the order given).
Errors (exit 2): a sent-bit index outside its file for any compared word (the sent bits
too short), a missing column or file, a clock with no crossing at all, `--count` below 1,
`--period`, `--window` or `--guard` not positive, no `--stream`, and a further column
named `time` that differs from the first by more than 1 fs at any row: tables written
in pieces (ngspice `wrdata` of many vectors) and pasted side by side must share their
rows. For the deserialiser bench (`benches/deser/run.sh`): clock `v(ckw)` falling at
vdd/2, guard vdd/10, first `ui*(nrel+14)`, period `8*ui`, window 1 ns, bit offset
`nrel - 6`, and per stream d(i) the columns `v(data(8k+i))`, k = 0..7.

## margin

```
obrix-meas margin --wave FILE --p NAME --n NAME --sent FILE --ui T --t0 T --from T --to T
                  --clock NAME --even-offset-mv MV --odd-offset-mv MV
                  [--threshold V] [--max-latency K]
```

The sampling margin of the two data samplers, with v = p - n (the CTLE output):

1. **Bit alignment** as `eye` finds it over [from, to] (same steps, B = 128): latency L
   and best phase c, so that the best instant of bit n is `t0 + (n + L + c)*ui`.
2. **Decisions.** The clock column is the data clock at the samplers, differential
   (`v(xlane.ckd_p)-v(xlane.ckd_n)` written by `wrdata`, or a `let` vector). The even
   sampler decides at its rising crossings of `--threshold` (default 0 V), the odd one at
   its falling crossings, inside [from, to], times interpolated linearly. A decision at
   u = (t - t0)/ui carries bit `n = round(u - L - c)`.
3. **Margin** of a decision: `s_n * (v + offset)`, s_n = +1 for a sent 1 and -1 for a 0,
   offset the sampler's residual input-referred offset (given in mV; the sampler decides
   1 when v + offset > 0). A wrong decision has a negative margin.

| figure | meaning |
|--------|---------|
| `margin_mv` | the smaller of the two samplers' least margins |
| `margin_even_mv`, `margin_odd_mv` | each sampler's least margin over its decisions |
| `margin_decisions_even`, `margin_decisions_odd` | decisions counted |
| `margin_worst_even_ns`, `margin_worst_odd_ns` | the instant of each least margin |
| `margin_latency_ui`, `margin_phase_ui` | the alignment used (as `eye_latency_ui`, `eye_phase_ui`) |
| `margin_sample_offset_ui` | the decisions' mean distance from their bits' best instants, `u - L - c - n` in [-1/2, 1/2) UI, over both samplers: positive when the samplers decide after the eye's best phase |
| `margin_sample_offset_even_ui`, `margin_sample_offset_odd_ui` | the same for each sampler's decisions |

Errors (exit 2): a sampler with no decision in the window, a decision whose bit lies
outside the sent bits, `--clock` equal to `--p` or `--n`, a missing offset, and all that
`eye` refuses.

## margin-error

```
obrix-meas margin-error --model-mv MV --lane-mv MV
```

`margin_error_pct = 100 |model - lane| / lane`: the model's sampling margin against the
transistor lane's, as a share of the lane's. A lane margin at or below 0 (a wrong decision
in the lane) has no share to take: exit 2 and no figure. A missing or garbled margin
(not a finite number) is exit 2 too.

## clockphase

```
obrix-meas clockphase --wave FILE --clock NAME --ui T --t0 T --from T --to T
                      --params FILE --code N [--threshold V]
```

The data clock's phase in a lane run against the model's prediction for it. t0 is the
transmitter's first bit on the waveform's time axis; the clock's period is 2 ui.

1. **Crossings**: the rising crossings of the clock column (a differential column, e.g.
   `ckd = v(xlane.ckd_p) - v(xlane.ckd_n)`) through `--threshold` (0 V by default) inside
   [from, to], times interpolated linearly.
2. **Prediction**: the model's parameter file (`--params`, its format as the model's
   parameter page gives it: `name = numbers` lines, `#` comments; any other line, a
   repeated name or a field that is not a finite number is an error) gives `clk_t0_s` (one
   value) and `pi_delay_s` (64 values); the model's data-even sampler decides at
   `clk_t0_s + pi_delay_s[code] + n 2 ui` on the transmitter's axis.
3. **Error** of a crossing: `wrap(tc - t0 - prediction)`, with `wrap(x) = x - P floor((x +
   P/2)/P)`, P = 2 ui, in [-ui, ui). The errors are unwrapped about the first one, averaged,
   and the mean wrapped again.

| figure | meaning |
|--------|---------|
| `clock_phase_error_ui` | the mean error in UI, in [-1, 1): positive when the lane's clock is later than the model's |
| `clock_phase_lane_ui`, `clock_phase_model_ui` | the lane's mean phase and the model's, on the transmitter's axis, in [0, 2) UI |
| `clock_phase_spread_ui` | the largest less the smallest unwrapped error |
| `clock_phase_crossings` | the crossings counted |

Errors (exit 2): no rising crossing in the window, a window outside the waveform or empty,
a spread of half a UI or more (no single phase), a code outside 0..63, a parameter file
without `clk_t0_s` (one value) or `pi_delay_s` (64 values), and the file and wave faults
above.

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

`tests/meas/` holds the tests, run by `make -C tools/meas test` (the last line counts
them). Each measurement has a signal with a known answer tight enough to catch a factor
of 2, a swapped edge or a swapped sign:

- PRBS: hand-stepped first 32 bits of PRBS7, 30 of PRBS15 and 63 of PRBS31; period 127
  with 64 ones and every state once; PRBS15's period 32767 with 16384 ones; the
  recurrences; the full PRBS31 period 2^31 - 1 shown from the generator's own state
  matrix (its power 2^31 - 1 is the identity, 2^31 - 1 is prime and no nonzero state
  maps to itself), plus 10^6 steps without return.
- PWL and NRZ: levels at every bit centre, an edge centred on its boundary (quarter
  points), the level held before the delay, p + n = 2 vcm; `nrz` with a skip, a delay,
  and the bits it writes.
- bits: a half-rate clock with known edges and two data streams with 3 and 5 planted
  errors and latencies 6 and 5, listed in both orders; two clock groups in both orders;
  position clashes (same stream twice, a missing position, 4 positions on a 2-UI clock);
  a latency tie (PRBS7 period) taking the smallest; the best latency at the top of the
  search range (found at K, out of reach at K - 1); `--data-threshold` apart from
  `--threshold` (data at 0.9/1.5 V read at 1.25 V, the clock at 0.6 V, and each
  threshold in the other's place failing); the wrong clock edge giving errors; sent
  bits too short for the window (an error, also where some latency still fits); edge
  streams with a known count of wrong determined edges, the undetermined ones inverted
  without changing the count, two edge streams in both orders, and no determined edge.
- eye: a trapezoid eye with a post-cursor and an offset (300 mV, 0.85 UI, phase 0.8,
  latency 5, all derived in the test's comments); the same eye past a slot boundary
  (latency 6, phase 0.1); p and n swapped (closed); a two-humped eye (200 and 300 mV
  openings) and its mirror image, so the best phase is picked in both orders; an eye
  with two open runs of 0.2167 and 0.575 UI and its mirror image (the width is the longer
  run in both orders); the crossing nearest the middle picked among several in each
  direction; an eye closed by ISI (-80 mV, width 0).
- energy: a pulsed current with a known mean, a linear current between rows, two
  supplies in both orders, an absorbing supply and a negative voltage refused, a supply
  with no current (over the whole table, or over the window only) refused.
- joined: two 4-bit demultiplexers (word clocks 8 UI, the odd one 1 UI after the even
  one) carrying a PRBS7 with latency 13: no error, latency 13, 32 words, odd lag 1 UI; the
  best latency at the top of the search range (found at K = 13, out of reach at 12); the
  odd word 5 UI late (odd lag 5 UI), from two first words where the odd and where the even
  bits' count is the smaller, each count derived from the PRBS in the test (38 odd errors
  at latency 13, and 29 even errors at latency 9); 7 and 4 planted flips split between
  the even and the odd bits, also each side alone; the even and odd demultiplexers given
  in swapped roles and the columns reversed (errors); a latency tie (13 and 13 + 127 on
  PRBS7) taking the smallest; the odd clock held low for 3 words (3 missing words, 24
  errors, also in the edge kind); edge words with a known count of wrong determined
  edges, the undetermined ones inverted without changing the count, and no determined
  edge; sent bits one short of the window (data and edge); no even crossing, no word
  left, an odd clock that never crosses, no latency candidate; and through the command
  line the figures, a missing column, unequal column counts, a missing or garbled file,
  a bad `--kind`, a bad number.
- words: a word clock with a missing edge, two streams (4 and 2 columns) with planted
  wrong bits and a level inside the guard, in both orders; a wrong bit offset, the wrong
  clock edge and reversed columns giving errors; sent bits too short; a pasted time
  column that differs.
- margin: known levels at the sampling instants with known offsets (each sampler's
  least margin and the smaller, in both orders), an offset that turns a decision wrong,
  p and n swapped (negative), the clock inverted (the samplers swap), offsets read in mV;
  the sampling offset with the clock on the bits' centres (0), 0.2 UI late and 0.3 UI
  early, and with the rising crossings alone moved (each sampler its own).
- margin-error: a known share (83.4 of 114.0 mV), the model above and below the lane (the
  share of the lane's margin in both orders: 25 % and 20 %), a lane margin at 0 and below 0
  (exit 2, no figure), a missing or garbled margin.
- clockphase: a clock with known crossings against known predictions, the lane late and
  early, a prediction past the period and a lane phase across the period's end (wrapped),
  crossings straddling the wrap point (mean -1 UI, not 0), a spread too large, the
  parameter file's faults (missing, repeated, garbled, a short pi_delay_s, a code outside
  0..63), and through the command line a missing column and a clock that never crosses.
- Garbled inputs that must fail, in the library and through the built command line
  with its exit codes: missing column, NaN, infinity, short row, extra field, empty
  and blank file, header only, one row, time going backwards or repeated, non-numeric
  field, truncated file, a last row cut inside its last field, no `time` column, no
  header, clock with no edges, every edge before `--settle`, an option given twice,
  sent file too short or with a bad character, window outside the waveform.
- A round trip through ngspice (`pwl` -> ngspice `wrdata` -> `bits`, `eye`, `energy`),
  which fails when ngspice cannot be run.

Each test of a repair (a cut last row, a supply with no current, sent bits too short)
was seen to fail before the repair and to pass after it.

Each of these deliberate bugs, planted one at a time in a scratch copy of the tool,
made at least one test fail (a wrong PRBS tap, falling instead of rising clock edges, a
shifted slot, ties to the largest latency, an inverted data decision, half the eye
height, an eye "open" test by inner eye or with "or", no phase normalisation, no
re-centring, the first instead of the middle best phase, power with the wrong sign,
half the mean current, the last partial segment dropped, a pJ scale error, PWL edges
starting instead of centred on the boundary, n with p's polarity, NaN or short rows
or repeated times accepted, interpolation off by one row). So did each of these, planted
the same way for the later parts: the even and odd samplers' crossings swapped, the margin's
sign turned, its bit one off, the word clock's edge turned, no guard, undetermined edges
counted, a supply with no current accepted, a cut last row accepted, the sent-bit check
of bits or of the edges one bit short, the last or the first crossing taken instead of the
nearest, and the top latency of the range left out. And for margin-error, clockphase and the
sampling offset (2026-12-20): falling instead of rising clock crossings, the phase error's
sign turned, the errors averaged without unwrapping, the share taken of the model's margin
instead of the lane's, and the sampling offset's sign turned. And for joined: ties to the
largest latency, the even and odd columns swapped in the join, missing-odd-clock words not
counted (as errors, or in the edge kind as compared bits), undetermined edges counted, the
sent-bit check of the data or of the edges one bit short, the last windows kept past the
end of the table, a slot shifted by one, the even and odd error counts swapped, the odd lag's
sign turned, the top latency of the range left out, the odd window halved or unbounded, an
inverted even decision, no error on no determined edge, and the odd columns read at the even
instant.
