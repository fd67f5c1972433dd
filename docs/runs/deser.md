# Deserialiser bench at the four corners

The bench `deser` (benches/deser/run.sh: the sixteen deser8 of levels/deser.spice after
their cml2cmos converters, 16 words of 128 bits at 250 MHz). Schematic figures; none from
the model.

## The cell with ckp's three-inverter chain (2026-12-19)

The deser8 whose shift register's clock ckp comes from ckn through three inverters and
whose d passes seven after its input gate (note "deser8: bits wrong at slow and slow_cold
after the reset change"), run with `signoff sim signoff/obrix.toml deser --corner CORNER
--samples 0 --out build/h2/so_CORNER -j 1` (run folders build/h2/so_CORNER, scratch). CPU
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
slow and 0.4713 at slow_cold on 4 words, build/h2/d4_sl and build/h2/d4_sc, scratch copies
of the bench's script that also write internal nodes; 0.5937 at typ in the earlier record):
the two inverters of ckp's chain switch at 2 GHz and the four added in d's path with the
data.

## The cell before (reset holding the TSPC flip-flops' dynamic nodes)

Run on 2026-12-19 with `signoff sim signoff/obrix.toml deser --corner CORNER --samples 0`
(typ, slow, fast; run folders build/me/deser_CORNER, scratch) and by hand at slow_cold
(build/h6/so4_slow_cold, scratch).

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
