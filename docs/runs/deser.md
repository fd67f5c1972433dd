# Deserialiser bench at the four corners

The bench `deser` (benches/deser/run.sh: the sixteen deser8 of levels/deser.spice after
their cml2cmos converters, 16 words of 128 bits at 250 MHz). Schematic figures; none from
the model.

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
