# Deserialiser bench at the four corners

The bench `deser` (benches/deser/run.sh: the sixteen deser8 of levels/deser.spice after
their cml2cmos converters, 16 words of 128 bits at 250 MHz). Schematic figures; none from
the model.

## Step cap (2026-12-20)

The bench's deck now caps the time step at 40 ps (`.tran 20p T 0 40p`; before, `.tran 20p T`,
whose cap is the 20 ps step); the print step, and so the 20 ps grid of the written waveforms,
is unchanged (benches/deser/run.sh, "Time step"). Schematic figures; cell and level as in the
sections below. CPU is the user time of the script (or of `signoff sim`) and its children
(`/usr/bin/time`); the runs were made two at a time side by side, with other simulations on
the machine (load average 2 to 6 on 8 cores), so CPU figures of different pairs differ by up
to a tenth for the same work: the Newton iteration counts are the steadier measure.

**Where the time points go** (4 words at typ, 20 ps cap; `SIGNOFF_HEADER=H SIGNOFF_NETLIST=N
SIGNOFF_DIR=D DESER_WORDS=4 bash benches/deser/run.sh` from the project root, H from `bash
benches/common/kit.sh header typ`, N the cat of cells/*.spice, with a scratch copy of the
bench's script as it was before this change that adds `rusage all` and a write of ckw's raw
time points after `run`; every row below changes that copy's deck alone, scratch folders).
1563 time points, none rejected, 6287 Newton iterations in the transient (4.0 a point); of the
transient's 324 s, the devices' load 293 s, factoring 10 s, solving 3.4 s, the truncation
error 8.3 s, and reading and expanding the netlist 22 s. 772 steps are at the cap and 790
below it; 173 points sit on a corner of a source's linear edge (the clocks' four corners a
500 ps period, where the data edges also fall, over 43 periods, and rst's two), and 693 fall
within 40 ps after one: after each breakpoint ngspice starts again at a tenth of the last step
and doubles it. 21.5 ns / 20 ps = 1075, so the breakpoints add about 490 points, a third.
With the same edges from B sources (`v = pwl(time, ...)`, which set no breakpoints) 1069 of
the 1088 steps are at the cap: the truncation error never asks for less than 20 ps here.

**The candidates, 4 words** (the same commands; "read instants" are ckw's falling crossings at
vdd/2 on the 20 ps grid, as obrix-meas words finds them, each run's minus the 20 ps run's; a
scratch script compared the runs' out.dat):

| corner | deck | points (rejected) | iterations | CPU s | bits wrong | energy, pJ/bit | read instants, ps |
|---|---|---|---|---|---|---|---|
| typ | 20 ps cap (before) | 1563 (0) | 6287 | 348 | 0 of 512 | 0.6545 | - |
| typ | 10 ps cap | 2677 (0) | 9739 | 520 | 0 | 0.6519 | -0.43 |
| typ | 40 ps cap | 1081 (57) | 5127 | 263 | 0 | 0.6549 | -0.53 to +0.57 |
| typ | B sources (data and clocks), 20 ps | 1089 (0) | 4909 | 249 | 0 | 0.6535 | +0.94 |
| typ | B sources, vntol=1e-5 abstol=1e-10 | 1089 (0) | 4838 | 284 | 0 | 0.6535 | +0.94 |
| typ | B sources, trtol=1 | 1399 (537) | 7695 | 408 | 0 | 0.6522 | -0.01 to +0.47 |
| typ | B sources for the clocks alone | 1347 (0) | 5663 | 322 | 0 | 0.6570 | +0.39 |
| slow_cold | 20 ps cap (before) | 1563 (0) | 6251 | 391 | 0 of 512 | 0.5615 | - |
| slow_cold | 30 ps cap | 1222 (0) | 5145 | 319 | 0 | 0.5588 | -0.04 |
| slow_cold | 40 ps cap | 1049 (30) | 4657 | 296 | 0 | 0.5600 | +0.01 to +0.14 |
| slow_cold | B sources, 20 ps | 1089 (0) | 4790 | 307 | 0 | 0.5614 | +1.31 |
| slow_cold | B sources, trtol=3 | 1089 (0) | 4790 | 302 | 0 | 0.5614 | +1.31 |
| slow_cold | B sources, chgtol=1e-15 | 1231 (327) | 6343 | 385 | 0 | 0.5613 | +0.71 to +1.30 |

In every row the least distance of an output from vdd/2 at a read instant is that of the 20 ps
run (0.5994 V at typ, 0.5695 V at slow_cold; 0.5694 V with the 40 ps cap at slow_cold), and no
output at a read instant differs from the 20 ps run's by more than 50 uV. The 10 ps run shows
the 20 ps run's own step error: read instants 0.4 ps and energy 0.4 % from it. B sources cut a
fifth of the iterations but leave the clocks' edges to 20 ps steps, and the read instants move
by 1.3 ps at slow_cold; a tighter truncation error (trtol, chgtol) only adds rejected points,
and looser vntol and abstol save nothing. The 30 ps cap moved the energy by 0.48 %; the 40 ps
cap keeps the breakpoints' short steps at every edge and saves a quarter of the iterations at
slow_cold and a fifth at typ. Not run: the 50 ps cap again (1.9 ps, section "KLU"), other
corners on 4 words.

**The whole bench, 40 ps cap against 20 ps.** The 40 ps cap through `signoff sim
signoff/obrix.toml deser --corner CORNER --samples 0 --out FOLDER -j 1` (the bench's script of
this change, a scratch FOLDER); beside it, the 20 ps cap by hand as above on 16 words (the
scratch copy, its header from kit.sh, equal to signoff's but for its comment line), typ first,
then slow_cold:

| corner | cap | bits wrong | bits compared | energy, pJ/bit | read instants vs 20 ps, ps | ckw rising crossings, ps | least distance from vdd/2 | CPU s | wall |
|---|---|---|---|---|---|---|---|---|---|
| typ | 20 ps | 0 | 2048 | 0.6607 | - | - | 0.5994 V | 1252 | 21 min |
| typ | 40 ps | 0 | 2048 | 0.6611 (+0.06 %) | -0.54 to +0.57 | +3.0 to +6.0 | 0.5994 V | 1014 | 17 min |
| slow_cold | 20 ps | 0 | 2048 | 0.5669 | - | - | 0.5694 V | 1204 | 20 min |
| slow_cold | 40 ps | 0 | 2048 | 0.5660 (-0.16 %) | +0.01 to +0.24 | +2.5 to +3.3 | 0.5694 V | 932 | 16 min |

The 20 ps runs give the energies and levels of the section "KLU" (0.6607 and 0.5669 pJ/bit).
Output levels also by obrix-meas words on each run's out.dat with the bench's arguments and
a wider guard: `--guard 0.599` at typ and `0.569` at slow_cold give 0 bits wrong in all four
runs; `0.5995` gives 774 (20 ps) and 796 (40 ps) at typ, `0.5695` 104 and 136 at slow_cold.
ckw's rising crossings feed no figure. Slow and fast were not run with the 40 ps cap, nor
the lane bench, which runs this script on 4 words at typ.

## KLU (2026-12-19 and 2026-12-20)

The bench's deck now carries `.option klu noopiter` (benches/deser/run.sh, "Operating point"
and "Solver"); the cell and the level are those of the section below. CPU is the user time
of the bench's script and its children (`/usr/bin/time`), on a machine loaded by other
simulations (load average 8 to 12 on 8 cores), the runs made two at a time side by side:
the shared cores inflate every figure by a share that was not measured.

**Against the default solver, 4 words at typ.** `SIGNOFF_HEADER=H SIGNOFF_NETLIST=N
SIGNOFF_DIR=D DESER_WORDS=4 bash benches/deser/run.sh` from the project root, H from `bash
benches/common/kit.sh header typ`, N the cat of cells/*.spice; the first row with the
bench's script before this change, the others with scratch copies of it that differ in the
deck's option lines alone (scratch run folders).

| deck options | bits wrong | energy, pJ/bit | CPU s | kept |
|---|---|---|---|---|
| none (sparse solver) | 0 of 512 | 0.6545 | 533 | before |
| klu | 0 of 512 | 0.6545 | 338 | no: the op's first iteration warns "singular matrix", which the bench takes for an error |
| klu noopiter | 0 of 512 | 0.6545 | 358, and 304 in a second run | yes |
| klu noopiter, `.save` of ckw, the 128 outputs and i(vvdd) alone | 0 of 512 | 0.6545 | 297 (beside the 304) | no: no gain beyond the spread |
| klu noopiter, `.tran 20p T 0 50p` (a 50 ps step cap) | 0 of 512 | 0.6554 | 301 | no: ckw's read instants 1.9 ps later, and the outputs up to 115 mV apart on the 20 ps grid at their edges |

With klu, and with klu noopiter with or without `.save`, every written waveform (ckw and the
128 outputs on the bench's 20 ps grid, compared by a scratch script) equals the sparse run's
within 0.5 uV, as do the read instants, and every value of the operating point's table (node
voltages and branch currents) is within 2.5e-13 of it (the sparse run's op also ends in
dynamic gmin stepping). Output levels: the least distance of an output from vdd/2 at a read
instant is 0.5994 V in each of the five runs (the scratch script); in the sparse and the klu
noopiter runs obrix-meas words on the run's out.dat with the bench's arguments and `--guard
0.599` gives 0 of 512 bits wrong, and with `--guard 0.5995` 196. ngspice's own account of
the klu noopiter run (`rusage all` after `run`): 1563 time points, none rejected, 6287
Newton iterations; of 349 s of transient, 314 s are the devices' load, 10 s factoring, 4 s
solving and 9 s the truncation error, and reading and expanding the netlist takes 23 s. The
time is now the devices' evaluation, at about four iterations a time point; the 20 ps cap on
the step sets most of the time points (21.5 ns / 20 ps = 1075 of the 1563).

**The whole bench.** `signoff sim signoff/obrix.toml deser --corner CORNER --samples 0
--out FOLDER -j 1` (a scratch FOLDER), both corners at once:

| corner | bits wrong | bits compared | energy, pJ/bit | CPU s | wall |
|---|---|---|---|---|---|
| typ | 0 | 2048 | 0.6607 | 1114 | 21 min |
| slow_cold | 0 | 2048 | 0.5669 | 1111 | 21 min |

The same errors and the same energies to the fourth digit as the default solver's runs of
the section below (1821 and 1947 CPU s, 31 and 35 minutes, on a machine about as loaded),
and the same output levels: every output at least 0.599 V from vdd/2 at typ and 0.569 V at
slow_cold at every read instant (obrix-meas words on each run's out.dat, the bench's
arguments with `--guard 0.599`, or 0.569 at slow_cold: 0 bits wrong; with 0.5995 and 0.5695:
774 and 104). At slow_cold the operating point now ends in dynamic gmin stepping, where the
default solver's needed source stepping after both gmin steppings failed. Neither run was
made at slow or fast.

## The cell with ckp's three-inverter chain (2026-12-19)

The deser8 whose shift register's clock ckp comes from ckn through three inverters and
whose d passes seven after its input gate (note "deser8: bits wrong at slow and slow_cold
after the reset change"), run with `signoff sim signoff/obrix.toml deser --corner CORNER
--samples 0 --out build/h2/so_CORNER -j 1` (the --out folders scratch, not kept). CPU
is the user time of the whole `signoff sim` process and its children (`/usr/bin/time`),
on a machine shared with 8 to 10 other simulations (load average about 10 on 8 cores);
CPU time suffers less from that than wall time, but shared cores and caches still raise it
by a share that was not measured. The operating point is included.

| corner | bits wrong | bits compared | energy, pJ/bit | CPU s | wall |
|---|---|---|---|---|---|
| typ | 0 | 2048 | 0.6607 | 1821 | 31 min |
| slow | 0 | 2048 | 0.5697 | 1731 | 31 min |
| slow_cold | 0 | 2048 | 0.5669 | 1947 | 35 min |
| fast | 0 | 2048 | 0.7515 | 2335 | 39 min |

At every read instant every one of the 128 outputs sat at full level: at least 0.599 V
from vdd/2 at typ, 0.569 V at slow and slow_cold, 0.629 V at fast (read from each run's
out.dat at the bench's instants; the bench's guard band is a tenth of vdd). The runs were
made in the order slow and slow_cold together, then typ and fast together, each with
another bench of the same kind running beside it. The slow_cold operating point was
found with no nodeset, by ngspice's source stepping after both gmin steppings failed, as
with the cell before. The energy is 0.08 to 0.10 pJ/bit above the cell before (0.4860 at
slow and 0.4713 at slow_cold on 4 words, from scratch copies
of the bench's script that also write internal nodes, not kept; 0.5937 at typ in the earlier record):
the two inverters of ckp's chain switch at 2 GHz and the four added in d's path with the
data.

## The cell before (reset holding the TSPC flip-flops' dynamic nodes)

Run on 2026-12-19 with `signoff sim signoff/obrix.toml deser --corner CORNER --samples 0`
(typ, slow, fast; run folders scratch, not kept) and by hand at slow_cold
(scratch folder, not kept).

| corner | bits wrong | bits compared |
|---|---|---|
| typ | 0 | 2048 |
| slow | 21 (1 to 5 a stream) | 2048 |
| slow_cold | 52 (1 to 7 a stream) | 2048 |
| fast | 0 | 2048 |

The deser8 before that one gave 0 of 2048 at typ, slow and fast and found no operating
point at slow_cold. The errors at the two slow corners came with the reset change: a hold
race of the output register's q0 (note "deser8: bits wrong at slow and slow_cold after the
reset change").
