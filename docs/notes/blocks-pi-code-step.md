# blocks bench: the interpolator's codes stepped in one transient do not give its curve

**What failed.** To cut the cost of the bench's interpolator curve (64 transients, each from
its own operating point), the 16 codes of a deck were stepped inside one transient: the code
pins driven by PWL sources (20 ps edges), each code held 2 or 3 clock periods, the delay read
at the rising crossing of ckd_p - ckd_n in the last period of each step, from one operating
point (the bench's part, typ, schematic, the cells of the working tree of 2026-12-19 about
10:00 UTC; scratch decks pi_h2_t1, pi_h2_t4, pi_h3_t4, folder not kept). Against one fresh
transient a code (the bench's method, decks fr_t1 and fr_t4 of the same folder, same largest
step), over codes 0 to 15 the stepped delays differed by up to 4.87 ps (14.0 deg) with 2
periods a code and 3.68 ps (10.6 deg) with 3 periods a code; the stepped curve lagged the
codes (code 1's step read code 0's delay, 29.75 against 31.04 ps).

**Cause.** The interpolator's phase follows a code step slowly. With each code held 8
periods (deck pi_h8, codes 0 to 4, every period's crossing read): code 0 29.75 ps; after the
step to code 1 the delay went 29.75, 29.77, 29.79, 29.80, 29.85, 30.05 ps over the step's
periods (fresh code 1: 31.04 ps), after the step to code 2 30.51 to 33.84 ps (fresh 33.52
ps), after code 3 33.8 to 35.8 ps (fresh 35.49). The step from code 0 to 1 moves DAC unit 1
alone (cells/phase_interp.spice: bus A holds units 1..k), a few fingers of 12.5 uA each: the
nodes between that unit's switches and the cascode buses move at the rate of its own small
current, over more than a nanosecond. That is the cell's code-step response (it bears on how
often the loop may step a code, not on the static curve that the model's pi_delay_s is); a
stepped deck would need more than 8 periods a code to give the static curve, more than the
fresh transients cost.

**What the bench does.** One fresh transient a code, as before, each operating point started
from the .nodeset of the interpolator part's power-down start (blocks-power-down-op.md), at a
largest step of 4 ps instead of 1 ps: against 1 ps the delays of codes 0 to 15 moved by
0.26 ps at most (0.76 deg, code 15; decks fr_t1 and fr_t4, typ), and a deck of 16 codes
costs 144 CPU s instead of 210 (typ). The cost that remains is mostly each code's operating
point (dynamic gmin stepping from the .nodeset of code 0's state, about 5 CPU s a code).

**State.** Open: the code-step response itself is not measured by any bench (how fast a
code step settles at each corner, against the loop's update rate in docs/logic.md).
