# deser8: bits wrong at slow and slow_cold after the reset change

**What failed.** The deserialiser bench (benches/deser/run.sh, 2048 bits) gave 21 wrong
bits at slow and 52 at slow_cold, 1 to 7 a stream, with the deser8 whose reset holds every
clock and floating node (note "deser8: no operating point at slow_cold with a static
clock"); typ and fast gave none (record "Deserialiser bench at the four corners"). The cell
before that change gave none at typ, slow and fast (it had no operating point at
slow_cold).

**Where.** Hand runs of the bench's own deck with internal nodes written out (scratch
copies of the script, folders not kept, 4 words, schematic, 2026-12-19): 7 wrong of 512 at slow
and 11 of 512 at slow_cold. Every wrong bit is q0 (the
output flip-flop xo0, which takes s7), and every one is a 0 read as 1: a full 1.14 V at
slow_cold, 0.51 to 1.07 V at slow. The first capture stage is not the cause: s0 took the
right bit at every rising edge of ckp in all sixteen streams at both corners (the last
edge, cut off by the end of the run, excepted), and s1 followed s0.

**Cause.** A hold race of the output register. ckwi (the output register's clock) comes
from the falling edge of ck through ckn's NAND, the divider's Q0 and one inverter; the
shift register changes after the next rising edge of ck through ckn's NAND, one inverter
(ckp) and its own clock-to-q. At slow (a scratch run, 1 word, xd2) ck fell at the cell
at 6.543 ns, ckn rose at 6.671, Q0 fell at 6.889 and ckwi crossed vdd/2 at 7.037 ns; ck
rose at 6.791, ckp at 6.957 and s7 crossed vdd/2 at 7.101 ns, 64 ps after ckwi (63 to
76 ps over the four cells of the group deck below, at slow and at slow_cold alike). ckwi's own edge
takes about 220 ps from 10 to 90 % (a 1u/2u inverter driving eight flip-flops' clocks),
so s7 rose while ckwi was at 0.7 to 0.9 V: xo0's x fell and cut short the discharge of
its y, which stopped at 0.5 V. At slow_cold y stayed high enough to give qb = 0, a full
wrong 1; at slow (100 C) qb was left half-way and q0 read 0.51 to 1.07 V. s7 is the
lightest-loaded shift stage (one input, not two) and changes first (s5 about 10 ps later), so only xo0 failed. The reset change lengthened
ckwi's path against the shift register's (a NAND in place of ckn's inverter, set devices
on the divider's x and y; their shares were not measured one by one), which took the race
over the edge at the slow corners; the cell's own comment had given ckwi only 200 ps
before the shift register's change at typ.

**Fix** (cells/deser8.spice). ckp comes from ckn through three inverters (0.5u/1u, 1u/2u,
3u/6u) instead of one (3u/6u), so that the shift register changes about two inverter
delays later and ckwi's path and the shift register's path hold the same kinds of stage;
ckn is also lighter (3u of gate instead of 9u for ckp's chain), so the divider is a little
faster. d passes seven small inverters after its NAND instead of three, to keep s0's
capture in the middle of the bit (two for ckp's two, and two more since ck's path is the
slower beyond that: the group's heavier clock net at the port and ckn's load of the
divider). Nothing in the reset or the divider changed: the set devices, the DC state and the
release rule are as before, and every added gate is a static inverter.

Scratch group deck (not kept; four deser8 of one clock group with the level's wire
loads, the bench's stimulus and rst loaded as in the level, 2 words, schematic):

| deck | corner | sent bit's edges before / after ckp's rise | ckwi after / before the shift register's change | errors |
|---|---|---|---|---|
| before (grp/orig_slow) | slow | 264 / 204 ps | 311 / 63 ps | 1 of 64 (q0 of d2, 0.74 V) |
| before (grp/orig_sc) | slow_cold | 265 / 204 ps | 311 / 63 ps | 1 of 64 (q0 of d2, 1.14 V) |
| after (grp/b_sc) | slow_cold | 239 / 238 ps | 192 / 212 ps | 0 of 64 |
| after (grp/b_fast) | fast | 277 / 215 ps | 241 / 234 ps | 0 of 64 |
| one step (grp/a_slow: ckp fixed, d with five inverters) | slow | 310 / 167 ps | 207 / 211 ps | 0 of 64 |

(Least figures over the four cells and the words after the release; "after" the change is
from the last s(k) that moved.)

**Bench runs with the fixed cell** (deser bench, 2048 bits, `signoff sim signoff/obrix.toml
deser --corner CORNER --samples 0 --out build/h2/so_CORNER -j 1`, the --out folders scratch and
not kept, schematic, 2026-12-19):
0 wrong of 2048 at typ, slow, slow_cold and fast, every output at full level at every read
instant; 0.6607, 0.5697, 0.5669 and 0.7515 pJ/bit (record "Deserialiser bench at the four
corners"). The slow_cold operating point is found with no nodeset, as before.

**Left open.** deser8's stress deck on the fixed cell: 0 devices over a limit at slow and
slow_cold, 1 at typ (by 0.96 mV, at start-up) and 16 at fast, the mechanism of the TSPC
stack nodes (note "deser8: the first shift stage's clock PMOS 1 mV over 1.5 V at typ, at
start-up"). The bench with the lane's clock phases (DESER_PHASES=lane) was not run.
