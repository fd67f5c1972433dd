# phase_interp: the code-phase bench with and without the ideal capacitors

What dropping the schematic's ideal capacitors does to the code-phase curve, at typ. Commit
8ad9352 took them out of `cells/phase_interp.spice` (the drawn cell's extraction is to
carry the wire and well capacitance instead): the estimated wire loads (5 fF on each
output, 10 fF on each bus, 2 fF on each tail and cascode source node) and the isolation
wells' junction estimates (160 fF from each cascode source and 60 fF from vr to vcc).
Magic does not extract the junction estimates: the kit's Magic deck has no isolation-box
device, so an extracted netlist lacks them as the current schematic does.

Runs of 2026-12-20 (09:31 to 09:48 UTC), schematic, no mismatch, the same bench for both:
`benches/phase_interp/phase_interp_tb.spice` as committed in 8ad9352 (bench I/Q clocks
through 50 ohm with 20 ps edges, two clk_buf receivers, the interpolator and a second one
at code 8, a clk_buf after each with 160 fF a side; each of the 64 codes a transient from
its own operating point), with its `.include cells/phase_interp.spice` line pointed at each
schematic in turn:
- previous: `git show 0fd67f3:cells/phase_interp.spice` (with the ideal capacitors);
- current: `cells/phase_interp.spice` of 8ad9352 (without them; the DAC as its own
  subcircuit `phase_interp_dac`, each unit of separate slices).

Command for each, from the project root (DECK the bench with its include line so changed):
`benches/common/kit.sh run DECK typ RUNDIR`. One ngspice process each, two at once.

Phase after the clk_buf, deg of the 8 GHz period (LSB 5.625 deg), mean removed, 63 -> 0
included; the deck's own figure lines:

| schematic | INL | DNL | steps | monotonic | swing se V | icc mA | CPU s |
|---|---|---|---|---|---|---|---|
| previous (0fd67f3, ideal capacitors) | 3.75 | 1.97 | 3.80 .. 7.59 | 1 | 0.184 .. 0.252 | 1.682 .. 1.700 | 933 |
| current (8ad9352, none) | 3.20 | 1.57 | 4.05 .. 7.16 | 1 | 0.185 .. 0.256 | 1.678 .. 1.696 | 1033 |

The previous schematic's figures are those of its header (INL 3.75, DNL 1.97, steps 3.80 ..
7.59 at typ), so the bench reproduces them. Without the capacitors the curve is straighter
at typ: INL 0.55 deg and the largest step 0.43 deg lower, the least step 0.25 deg higher.
The unit counts were fitted with the capacitors in (benches/phase_interp/fit_units.py), so
the figures with the extracted capacitance will differ again; the other corners were not
run.

The device-limit lines of the current schematic's run were not evaluated: the limit block
of that commit (pi_limits.ctl) named the DAC's inner nodes as the schematic had them before
(xpi.xu1.u, xpi.g1, ...), and the run printed 15360 unchecked checks (fig lim_unchecked),
so `pi_summary.py` would fail that log. The block now names them as the current schematic
does (xpi.xdac.xuJ.xsl.u, xpi.xdac.g1, ...). The limits of the previous schematic's run
passed every check (lim_unchecked 0).
