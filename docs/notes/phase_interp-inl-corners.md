# phase_interp: INL over corners

**What failed.** The DAC's unit sizes had been fitted at typ only, as single devices
scaled by width. With the first fit the quadrant INL came out 4.9 deg at slow and 5.1 deg
at fast against 0.38 deg at typ (the note "phase_interp: INL of 15 deg from mixing nearly
square clocks", schematic), and no period figure at the other corners was recorded.
Two more faults lay under it: the PSP model's width dependence makes width ratios differ
from current ratios (the note "cml2cmos: tail current 17% high from one wide mirror
device"), so each unit's current was not the fitted one; and one fit at one corner says
nothing of the others.

**Cause.** The phase of two mixed, nearly square clocks against the weight split depends
on the clocks' edges against the period, and the receivers' edges change with the corner:
sharp at fast (cold, fast HBTs, low resistors and capacitors), soft at slow (hot, slow
HBTs, high R and C). Over one quadrant, in steps of 1/16 of the current, the step sizes of
the curve run from 2.6 to 13.5 deg at fast, 3.3 to 9.8 deg at typ and 4.3 to 7.4 deg at
slow (benches/phase_interp/pi_curve.spice at the four corners, 2026-12-19, schematic). Counts that
straighten one corner's curve bend another's: the typ-only fit, taken to whole fingers
(11,10,8,7,5,5,5,4,5,5,7,7,11,12,14,12), gives 0.44 deg at typ, 6.0 deg at slow, 1.7 deg
at slow_cold and 5.7 deg at fast over the quadrant on those curves; equal units give 7.8,
3.8, 7.1 and 12.5 deg.

**Fix.**
1. Whole fixed fingers: every current of the cell is a count of one sg13_lv_nmos finger
   (w=0.5u l=1u, 12.5 uA): the ibias diode is 8, each unit n(j) (its switches are n(j)
   slices too), each keep-alive bleed 1; 128 in all for the DAC.
2. One set of counts for every corner: benches/phase_interp/fit_units.py takes the curves
   of all four corners (17 points each, monotone cubic between them) and makes the worst
   quadrant error over the four corners least (mean of each corner removed). The counts
   8,12,8,8,6,6,5,4,4,5,6,9,11,14,11,11 give, on the curves, 2.2 deg at typ, 5.4 deg at
   slow, 2.6 deg at slow_cold and 5.5 deg at fast; slow and fast bend opposite ways, so
   about 5.5 deg is the least that one set reaches with these curves.
3. Tried and not kept: an output filter to make the curves alike. cap_cmim on each output
   makes the summed current smoother, and the curves of fast and slow come closer (fits
   over fast and slow only, 9 points, scratch copies of the cell, 2026-12-19, schematic):

   | loads, filter, DAC | worst quadrant error, fast and slow | least single-ended swing (slow) | VBC (slow_cold, codes 6 and 7) |
   |---|---|---|---|
   | 185 ohm, none, 1.6 mA | 5.5 deg (17 points, four corners) | 0.196 V | 0.231 V (all 64 codes, the cell's bench) |
   | 250 ohm, 50 fF, 1.6 mA | 3.2 deg | 0.176 V | 0.306 V |
   | 250 ohm, 100 fF, 1.6 mA | 2.4 deg | 0.128 V | |
   | 200 ohm, 60 fF, 1.6 mA | 3.5 deg | 0.144 V | 0.238 V |
   | 185 ohm, 50 fF, 1.6 mA | 4.0 deg | 0.145 V | 0.221 V |
   | 185 ohm, 50 fF, 1.9 mA | 3.9 deg | 0.152 V | 0.261 V |

   The filter costs swing in the ratio it gains INL, and a larger load or current to win
   the swing back lowers the output common mode and raises VBC: no row keeps both the
   0.15 V least swing of the CML contract and VBC below 0.3 V with margin. With 185 ohm,
   50 fF and 2.0 mA in the cell's own bench at slow the swing was 0.136 to 0.155 V over
   codes 0, 1, 14 and 15 (a four-code run, 2026-12-19). The cell keeps no filter.

**Result and what is left.** The cell's own bench over the 64 codes gave INL 3.65 deg at
typ, 7.48 at slow, 3.81 at slow_cold and 4.17 at fast, monotonic at every corner
(schematic, 2026-12-19, the version with the hv bulk at vss; the run record
"phase_interp: schematic runs at four corners"): well inside the 16 deg limit, but slow keeps more than the curves predicted.
The curves come from the mixer core with two behavioural sinks in place of the DAC, and
at typ they predicted 2.2 deg over a quadrant against the bench's 3.65 deg: the real steps are 0.4 to 0.8 deg larger than
predicted for the first five units and 0.4 to 0.8 deg smaller for units 7 to 11, the same
in all four quadrants (the same run, typ, schematic), so the sinks do not stand for the
DAC closely enough (the buses' capacitance and the fingers' drain voltages are the likely
causes; not looked into). The next fit should take the curves from the cell's own
code-phase tables at the four corners (each table gives the phase at its 17 cumulative
counts of a quadrant; `fit_units.py --tables`) rather than from the sinks: on these
tables the best single set reaches about 5.7 deg at slow and fast, so a refit alone
would not bring the worst corner to the 2 to 3 deg of typ; that needs curves that change
less with the corner (not found within the swing and VBC limits, item 3).

**Runs** (2026-12-19, all schematic): `benches/common/kit.sh run
benches/phase_interp/pi_curve.spice CORNER RUNDIR` at typ, slow, slow_cold and fast (the
cell without filter, 17 points); the filter variants (scratch copies of the cell, not
kept); 185 ohm, 50 fF, 2.0 mA at the four corners, 9 points: worst 4.1 deg (scratch copy,
not kept). The full-period figures of the cell at the four corners are in the run record
"phase_interp: schematic runs at four corners".
