# cml_sampler: the preamplifier's loads, tail and numerics

The preamplifier ahead of the master latch (cells/cml_sampler.spice, Preamplifier; why it
is there: docs/notes/cml_sampler-search-pace.md) went through five versions in scratch
copies of the cell, each run through the sampler bench (`bash benches/sampler/run.sh
CORNER DIR [SEED]` by hand, or `signoff sim signoff/obrix.toml sampler -j 8`), schematic,
2026-12-22. Three things failed on the way.

**1. The trim range at slow_cold.** The first version had a 1.0 mA tail (m=10), 151 ohm
loads and 10 ohm of emitter degeneration. At slow_cold the bench's nominal run stopped: the
bisection of the offset at code 63 ended at the edge of its +-128 mV range. Cause: the DAC's
difference current at code 63 (62 units) was 0.97 of the preamplifier's tail there (0.78
against 0.81 mA, from the operating point's collector currents: the DAC's long-channel units
give 14.7 uA a unit per 100 uA at ss and -20 C, against 13.4 nominal, and the tail gave
0.81 mA against the 0.86 mA of its mirror ratio), so no input could balance it. Fix: the tail at m=13 (1.3 mA at 100 uA),
which puts the ratio near two thirds at every corner.

**2. VBC at the contract's top.** With 131 ohm loads, `bash benches/cml_sampler/stress.sh
fast DIR` gave VBC 0.346 V in XQPD1 in case hi (d_p at vcc, code 63: the tail and the DAC's
whole current in XQPD1's collector load), 0.307 V at typ. Cause: the load times that current
is bounded by the base at vcc, and the bias block's current times the rppd's resistance is
about 13 % higher at fast than at typ. Fix: 108 ohm, 0.283 V at fast. The gain falls with
it, most at slow (1.31, VT highest).

**3. The simulator's stops.** With the tail and loads of 1 and 2, and no base resistors:

| version | runs | stopped |
|---|---|---|
| no emitter degeneration, master with its 65 ohm | `signoff sim ... sampler -j 8`, 36 | slow samples 2 and 4: the search's operating point (gmin stepping, source stepping, then "Transient op failed, timestep too small" with "trouble with xs.xqpd1") |
| 5 ohm degeneration, master with its 65 ohm | the same, 36; the 36 operating points of the run above with this cell | none |
| 5 ohm, master without its 65 ohm | fast and slow by hand, 18 | fast sample 1: "Timestep too small ... trouble with xs.xqpd1" at 1.89 ns in the search |
| the same with 100 ohm between the tail node and the cascode (XRPT) | the signoff run, 36; seeds 9 to 16 by hand at fast, slow, typ and slow_cold, 17 done | the nominal fast run's bisection at code 32 after ones, its step at -8 mV, in the demultiplexer's input stage (xl.xdb.xq2) at 0.2675 ns; fast seed 13 in the search, in XQPD1 at 0.89 ns |
| the same with 44 ohm base resistors (XRBP/N) | the signoff run, 36; seeds 9 to 16 at the four corners, 32 | none; but bench blocks (make model-params) at fast: the interpolator deck's operating points (every code's from scratch, straight to dynamic gmin stepping) needed source stepping at every code from 37 on and failed at codes 38 and 40 ("Timestep too small; initial timepoint: trouble with xlane.xcbi.xq1a", a clock buffer's HBT), and a scratch deck of that part's operating point at six other codes failed at all six |
| 44 ohm base resistors without the tail's 100 ohm | bench blocks' scratch operating points at fast (code 38 and the six codes): all by dynamic gmin stepping; make model-params, the four corners; the signoff run, 36; seeds 9 to 16 at the four corners, 32; the whole run of CI on 0811c4e | fast seed 10: the search, "Timestep too small ... trouble with xs.xqpd1" at 164.27 ns (the same deck with reltol 5e-4 ran through its search; with method=gear it stopped at 128.8 ns, with itl4=100 at the same instant); in the CI run, the phase interpolator's bench pi (signoff/phase_interp.toml) at slow_cold: its deck pi_cin (the clock pins' capacitance of two samplers, an operating point from scratch, then AC) lost its operating point (gmin and source stepping, then "trouble with xsde.xqpd1"); and the lane's mismatch sample 2 lost its power-down operating point (deck settle_cal, every one of its 780 HBTs started off: gmin and source stepping, then the transient op, "trouble with xlane.xctle.xs1.xcore.xq1"), which converged with seeds 3 to 8 in its place; the lane at the four corners and sample 1 ran to its end, every row of theirs met |
| 100 ohm base resistors without the tail's 100 ohm: the cell | the screen below; the sixth row's failing decks of the CI run (pi_cin at the four corners; the lane's power-down operating point of mismatch samples 1 and 2, deck settle_cal, the CI run's netlist with this cell in place); the signoff run, 36; make model-params, the four corners | none |

The screen: the small decks that had stopped, run on each candidate (2026-12-23): pi_cin at
the four corners; the operating point of bench blocks' interpolator part at fast at seven
codes; the three searches that had stopped (the third row's fast sample 1, the fourth's
fast seed 13, the sixth's fast seed 10, each deck with the candidate cell in place, its draw
then another) and the bisection step (the fourth row's nominal fast run, code 32 after
ones); the two slow operating points of the first row. The sixth row's cell failed pi_cin at slow_cold
and the fast seed 10 search; with the master's 65 ohm and no base resistors, the search;
with the master's 65 ohm restored, with 10 or 20 ohm of degeneration, or with 100 ohm base
resistors, every deck ran through. Kept: the 100 ohm base resistors, which change neither
the gain nor the trim range (they carry base current alone), where the degeneration lowers
the gain and the master's 65 ohm lowers its tracking gain.

Cause: not found. It is not the self-heating: the fast sample 1 deck with XQPD1/2 at
selft=0 stopped the same way (at 0.89 ns). The waveforms up to the stop are smooth (fast
seed 13, every node of the preamplifier and the master saved: no ringing, the thermal
node at +6.3 K), and the stop is a single collapse of the time step (to 6.25e-24 s) at one
instant. Any small change moved it: the failing bisection step of the nominal fast run
ran through with the master's 65 ohm restored, with XRPT removed, or with the base
resistors added; the fast sample 1 search ran through with XRPT, with the base resistors
or with 20 ohm of degeneration, and still stopped with 5 fF on each emitter node (at
2.52 ns), with the pair at Nx=1 (2.14 ns) or with the cascode's bulk at vss (1.64 ns).
The kit's tracker has npn13G2 transients that stop with "Timestep too small" (IHP-Open-PDK issue
765). The same holds for the operating points of bench blocks' interpolator part at fast:
that part's scratch deck at code 38 converged by dynamic gmin stepping with the fifth row's
cell less its base resistors, less XRPT, or with the master's 65 ohm restored, and failed
with that cell as it was. What was kept: 5 ohm of degeneration (which the operating points
at 100 C needed) and XRBP/N at 100 ohm, without XRPT.

**Runs.** The commands above on the scratch cells named, 2026-12-22 and 23; the logs were not
kept. The cell as committed: the screen, the decks of the sixth row's CI run that had failed,
`signoff sim signoff/obrix.toml sampler -j 3` (36 runs, every figure in the cell's header)
and make model-params, each to its end. The seeds 9 to 16 by hand were run on the sixth
row's cell, not on this one. So the simulator's stops come and go with the draw and with any
change to the cell; CI's whole run is the check of the decks that it runs.
