# Deserialiser bench at the four corners

The bench `deser` (benches/deser/run.sh: the sixteen deser8 of levels/deser.spice after
their cml2cmos converters, 16 words of 128 bits at 250 MHz). Schematic figures; none from
the model.

## Where the CPU goes, and reltol 3e-3 (2026-12-21)

The bench's deck now carries `.option klu noopiter reltol=3e-3` (ngspice's default reltol is
1e-3) and saves only what the bench reads (`.save` of ckw, the 128 outputs and i(vvdd));
benches/deser/run.sh, "Tolerance" and "Saved vectors". The cell is the deser8 with its reset
retimer (main at bd8c5cf). Schematic figures. CPU is the user time of `/usr/bin/time` around
the command; every run was made alone on its core, with other simulations on the machine
(load average 4 to 6.5 on 8 cores), so CPU figures differ by up to about a tenth for the same
work: the Newton iteration counts are the steadier measure.

**Where the time goes** (4 words at typ: `SIGNOFF_HEADER=H SIGNOFF_NETLIST=N SIGNOFF_DIR=D
bash S --words 4` from the project root, H and N the header and cells of the typ run below,
S a scratch copy of the bench's script of bd8c5cf that adds `rusage all` after `run` and
changes the deck's lines of each row; scratch folders). The bench as it was: 310 CPU s;
reading and expanding the netlist 24.1 s (parsing 8.8, subcircuits and parameters 15.3),
the operating point 205 Newton iterations and 9.7 s (dynamic gmin stepping), the transient
285 s: 1201 time points accepted and 150 rejected by the truncation error, 6253 Newton
iterations (4.6 a point), of which the devices' load 261 s (42 ms an iteration, the 5600 PSP
MOSFETs of the sixteen cells), factoring 8.5 s, solving 2.8 s, the truncation error 6.4 s.
Writing the waveforms (four wrdata files on the 20 ps grid, linearized) is under a second.
The print step (20 ps) is only that grid: the time points are ngspice's own. So the cost is
the cells' devices times the Newton iterations, about 280 an ns of simulated time with the
default reltol (230 with 3e-3), and the simulated time is set by the 2048 bits: 16 words of the sixteen
cells from R(3) (3.25 ns) to the last read (69.45 ns at typ) in a run of 70 ns. Before the
first compared bit the run spends 2.3 ns up to the release of rst (two clock periods in
reset, `nrel` = 4) and 1 ns after it; after the last read 0.55 ns (ckw's falling crossings
at typ lie 0.449 ns after their nominal instants, and the bench looks for them in a 1 ns
window). A release one period after the start (`nrel` = 1, with the streams' skip moved by
three bits so that the same bits are compared) would save 1.5 ns, 2 % of the run: not made
(not run). The tail was kept, for the slower corners' later crossings.

**The candidates, 4 words at typ** (the same commands; "read instants" are ckw's falling
crossings at vdd/2 as obrix-meas words finds them, each run's minus the first row's, from
the runs' out.dat by a scratch script; "points" accepted, rejected in brackets):

| deck | points | transient iterations | CPU s | bits wrong | energy, pJ/bit | read instants, ps | largest program size |
|---|---|---|---|---|---|---|---|
| as on bd8c5cf (reltol 1e-3, 40 ps cap) | 1201 (150) | 6253 | 310.3 | 0 of 512 | 0.9034 | - | 643 MB |
| reltol=3e-3 | 1075 (1) | 4998 | 259.6 | 0 | 0.9083 (+0.54 %) | +1.88 to +5.06 | 623 MB |
| reltol=1e-2 | 1074 (0) | 4840 | 227.4 | 0 | 0.9083 (+0.54 %) | +1.89 to +5.07 | 623 MB |
| 100 ps cap, `.save` | 1183 (122) | 6142 | 313.6 | 0 | 0.9025 (-0.10 %) | -0.29 to -0.26 | 461 MB |
| reltol=3e-3, 100 ps cap, `.save` | 978 (39) | 5047 | 251.0 | 0 | 0.8974 (-0.66 %) | +1.68 to +2.17 | 461 MB |
| B sources' pwl(time) for data and clocks, 200 ps cap | 536 (186) | 4849 | 250.4 | 0 | 0.8918 (-1.28 %) | +6.66 to +12.45 | 544 MB |

In every row the least distance of an output from vdd/2 at a read instant is 0.5994 V (0.5995
V in the fourth), and no output at a read instant differs from the first row's by more than
50 uV. With the default reltol the truncation error sets the steps (the 100 ps cap gives
no fewer points); with 3e-3 the sources' breakpoints and the 40 ps cap set them and the
rejected points go, a fifth fewer iterations; 1e-2 saves 3 % more and 100 ps with 3e-3
nothing (more rejected points). B sources set no breakpoints and leave the clocks' edges to
the truncation error, which then lets the read instants slip by up to 12 ps. Saving only the
read vectors changes the CPU time by nothing that these runs can see (313.6 against 310.3 s
at about the same iterations; section "KLU": 297 against 304) and the memory by a third, so
it is kept for the memory (the whole bench held about 1 GB).

**The whole bench at typ, before and after.** `signoff sim signoff/obrix.toml deser --corner
typ --out build/signoff/h-deser-typ-before` with the bench of bd8c5cf and `... --out
build/signoff/h-deser-typ-after` with this one (folders scratch, not kept; a scratch script
compared their out.dat):

| bench | bits wrong | bits compared | words | energy, pJ/bit | read instants vs before | least distance from vdd/2 | CPU s (signoff sim, user) | bench_cpu_s | wall |
|---|---|---|---|---|---|---|---|---|---|
| bd8c5cf | 0 | 2048 | 16 | 0.9091 | - | 0.5994 V | 1020.8 | 1018.9 | 17:00 |
| this one (reltol=3e-3, `.save`) | 0 | 2048 | 16, the same | 0.9139 (+0.53 %) | +1.88 to +5.06 ps | 0.5994 V | 826.5 | 824.9 | 13:46 |

At every read instant every output of the run after is within 25 uV of the run before, and
every output of both at least 0.5994 V from vdd/2: the 16 words read are the same bits, and
obrix-meas words finds 0 of 2048 wrong in both. The energy moves by +0.53 %, within the 1 %
tolerance that the bench's header states (the 20 ps cap's own step error was 0.4 %: section
"Step cap"); the read instants by 1.9 to 5.1 ps, against the cell's 199 ps or more of set-up
and hold to ckwi. CPU 19 % less (826.5 against 1020.8 s), about as the 4-word runs' fifth
fewer iterations. Both runs' operating points ended in dynamic gmin stepping. At slow_cold,
`signoff sim signoff/obrix.toml deser --corner slow_cold --out
build/signoff/h-deser-slow_cold-after` with this bench (no run before it on this day): 0 of
2048 bits wrong, 0.7872 pJ/bit (the cell's record with the default reltol: 0.7857, +0.19 %),
every output at least 0.5694 V from vdd/2 at every read instant, ckw's falling crossings
0.585 ns after their nominal instants, 849.6 CPU s of user time (bench_cpu_s 847.7),
14:09 wall, its operating point by dynamic gmin stepping. Not run with the change: slow and
fast, and the lane bench (its deserialiser share is this script on 4 words at typ, which
moved by +0.54 % above). At the same fifth the four corners
of e0837a8 (3762 CPU s) would take about 3050: its share of about 1000 in a whole run of
about 12,000 CPU s (what CI's 30 minutes on 8 cores hold, with some margin) is not met. What
is left is the devices' evaluation, about 230 Newton iterations an ns at about 42 ms each,
over the 66 ns that 2048 bits of sixteen cells need; no setting tried cuts it further
without moving the read instants or the energy more (table above).

**The stimulus.** What proves a 1:8 deserialiser is every word position in both phases of
its word clock (four of a word's eight bits are captured while ckw is high and four while it
is low) and every transition at each input; the 2048 bits of the locked row deser_bits are
16 words of the sixteen cells, 128 bits at each input. Each input's 128 compared bits of its
PRBS15 segment (a scratch count over the runs' sent_*.txt, 2026-12-21) hold all four bit
pairs (22 to 48 of each), and every word position of every output changes both ways over
the 16 words; but they hold only 66 to 98 of the 128 7-bit patterns (d0 66, e1 98). A PRBS7
period at each input would be the better stimulus: 127 bits, so the 128 compared bits of an
input are one period, and the 134 bits that reach an input up to the last compared one hold
all 127 patterns but all-zeros (a scratch generator of x^7 + x^6 + 1: 127 in 134 bits, 122
inside the compared 128), with every word position changing both ways (2 to 5 times each
way over the 16 words), each stream its own phase of the period. Not made here: it changes
the words and the energy figure (the lane takes the energy from this script), which the
check above holds fixed; it would be its own change with its own run at every corner.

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
