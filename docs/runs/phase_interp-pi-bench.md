# phase_interp: the bench pi of signoff/phase_interp.toml, on the schematic

The interpolator's own configuration (signoff/phase_interp.toml, kind analog) names its
layout build/gds/phase_interp.gds, which is not drawn yet, so its row pi_inl_extracted has no
extracted netlist to measure. Its bench `pi` (benches/phase_interp/pi_bench.sh) was run on
the schematic instead. Runs of 2026-12-20 on branch pi-layout at 8ad9352 with the bench's
files as committed with this record (uncommitted then; the deck since differs only in where
its limit lines print, which the bench turns off), schematic, no mismatch, one ngspice
process a corner, four corners at once on a machine shared with other runs.

The bench: benches/phase_interp/phase_interp_tb.spice (the schematic bench's deck) on
signoff's header and netlist, without its device limits: the bench I/Q clocks through 50 ohm
with 20 ps edges, two clk_buf receivers with 40 fF of wire a side, the interpolator and a
second one at code 8 on them, 20 fF of wire a side to a clk_buf after each; after the
measured one, the lane's data-clock load: 60 fF of wire a side, two cml_sampler instances
(one on the swapped clock; data held at vcc-0.38 V through 88 ohm, 10 mV apart; trims at 32)
and the two demultiplexers as 2 x 15.8 fF a side (no operating point with their instances:
docs/notes/phase_interp-pi-bench-op.md); after the second, 60 fF of wire a side. Each of the
64 codes a transient of 4.75 periods from its own operating point, at most 1 ps a step; the
phase of o_p - o_n after the clk_buf against the bench I clock, averaged over two rising
crossings from 2.5 periods on. Degrees of the 8 GHz period (LSB 5.625 deg), mean removed,
63 -> 0 included.

## Sparse solver (the deck as before)

`signoff sim signoff/phase_interp.toml pi --schematic -j 4` (10:08 to 10:28 UTC):

| corner | inl_deg | monotonic | minstep_deg | maxstep_deg | dnl_deg | pi_cpu_s |
|---|---|---|---|---|---|---|
| typ | 2.9670 | 1 | 4.3501 | 7.3910 | 1.7660 | 1026.8 |
| slow | 6.4488 | 1 | 2.7216 | 9.5750 | 3.9500 | 1116.4 |
| slow_cold | 3.1843 | 1 | 4.1111 | 7.3950 | 1.7700 | 1068.6 |
| fast | 5.7371 | 1 | 3.1892 | 8.0750 | 2.4500 | 1074.6 |

signoff: "row pi_inl_extracted, met on the schematic: 6.4488 deg (at most 16) at slow".

Again at typ on the committed bench (6f053e2), `signoff sim signoff/phase_interp.toml pi
--corner typ --schematic` (10:46 to 11:05 UTC): "pi typ: inl_deg=2.967, monotonic=1,
minstep_deg=4.3501, maxstep_deg=7.391, dnl_deg=1.766, pi_cpu_s=1133.3", the same figures.
Without --schematic the same command measures nothing while the GDS is missing ("layout of
phase_interp: there is no file build/gds/phase_interp.gds", exit 1).

At typ the same schematic with the deck's earlier load (a clk_buf with 160 fF a side after
each interpolator, no sampler) gave INL 3.20, steps 4.05 .. 7.16 deg
(docs/runs/phase_interp-no-ideal-caps.md).

## KLU and .save (tried; not kept)

The deck's first four codes at typ, by hand (`ngspice -b` on the deck that pi_bench.sh
writes, ncode 4), each variant once, partly at the same time as the runs above: sparse
solver 46.8 CPU s; `.save` of the measured vectors alone 45.3 s; `.option klu` 41.8 s; both
42.1 s. Every variant printed the same four rows (phase after the clk_buf and at the
interpolator's output, to the six digits printed).

The whole bench with `.option klu` in the deck, `signoff sim signoff/phase_interp.toml pi
--schematic -j 4 --out FOLDER` (10:29 to 10:47 UTC): at slow and slow_cold the
same figures as the sparse solver to every digit printed (slow: inl_deg 6.4488, steps 2.7216
.. 9.5750, dnl_deg 3.9500; slow_cold: 3.1843, 4.1111 .. 7.3950, 1.7700) in 927.0 and 989.2
CPU s against 1116.4 and 1068.6; but at typ the operating point of one of the last
codes failed ("Transient op failed, timestep too small", trouble with xri.xq1a), which the
bench reported as a failure (exit 1), and at fast the first code's went into source
stepping after "singular matrix" at a PSP noise node (stopped after 7 minutes on its third
code). So the deck keeps the sparse solver, and the `.save` saved too little to tell from
the scatter of the machine's load.

## Cost

About 1030 to 1120 CPU s a corner with the sparse solver (the table), a transient of about
12 to 16 s and an operating point of about 2.6 s a code (dynamic gmin stepping from nothing);
a session a code from a neighbouring code's operating point was tried and not kept
(docs/notes/ci-cost.md, attempt 19).
