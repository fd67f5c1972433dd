# phase_interp: INL of 15 deg from mixing nearly square clocks

**What failed.** The first full run of `benches/phase_interp/phase_interp_tb.spice` at typ
(equal DAC units, undegenerated mixing pairs, 156 ohm loads under a 33 ohm common
resistor) was monotonic but had an INL of 15.0 deg (mean removed) against the
specification's 16 deg, with per-code steps from 1.77 to 15.06 deg: the phase bunched
near I and Q and jumped in the middle of each quadrant (schematic, typ).

**Cause.** The receivers' 8 GHz clocks have edges of about 29 ps (10 to 90%), and an
undegenerated npn13G2 pair switches its whole tail current over some 100 mV of that edge,
in about 10 ps; the output pole (156 ohm by about 70 fF, 11 ps) does not smooth the sum
of two such nearly square currents a quarter period apart, so the zero crossing stays
near whichever clock has the larger weight. A behavioural model (trapezoid currents
through one pole, scratch script) gave the same 14 to 16 deg.

**Fix.** Three changes, each measured over one quadrant (codes 0 to 16) at typ:
1. 150 ohm rppd in each emitter of the mixing pairs, so that each pair's current follows
   its input edge: INL 9.3 deg, steps 3.0 to 10.7 deg.
2. Loads straight from vcc (no common resistor) and raised to 200 ohm for swing and a
   slower output pole: INL 8.9 deg.
3. Unequal DAC units fitted to the measured phase-against-weight curve (each unit sets
   one step in every quadrant, see the cell's comments). The first fit assumed a curve
   symmetric about its middle and was wrong (INL 5.5 deg): the curve is not symmetric.
   The fit to the measured curve gave INL 0.6 deg; after the headroom fix of
   `phase_interp-unit-headroom.md` and 185 ohm loads (for VBC margin) a second fit gave
   0.38 deg over the quadrant, steps 5.44 to 5.75 deg (typ).
The fitted sizes were a typ fit: over one quadrant the slow corner came out over-corrected
(INL 4.9 deg) and fast under-corrected (5.1 deg) with the first fit. The DAC is now built of
whole fingers with one set of counts chosen over all four corners: the note
"phase_interp: INL over corners", and the run record "phase_interp: schematic runs at four
corners" for the full-period figures.
