# cml_sampler: half-clocked regeneration gain at slow

**What failed.** At the balanced DC state (the capacitor-coupled clock splits each tail
equally) the master's regenerative loop gain gm*RL was 0.91 at slow (100 C), against 1.32 at
slow_cold and 1.75 at fast (benches/cml_sampler/gain.sh at the lane's levels, code 32,
schematic, 2026-12-19; at typ the iteration found a latched state, 1.27). Below 1 the latch
has no regeneration at the clock crossing itself, only once the clock has moved the tail
into the regenerative pair. In the sampler bench at slow 4 to 6 of a run's decisions ended
with |q_p - q_n| under 50 mV at their read instant (weak_decisions); none at typ, slow_cold
or fast. benches/cml_sampler/gain.sh as it now stands, which finds the balanced state for
certain (below), gives on that cell (commit 49ea9c7's cells/cml_sampler.spice in place of
the cell, the same command, 2026-12-19) 1.29 typ, 0.91 slow, 1.32 slow_cold, 1.75 fast, and
at slow a smallest master difference of 34 mV where the slave takes the decision, from a
0.3 mV input.

**Cause.** For a bipolar latch the half-clocked gain is (I_tail/4) RL / VT = swing / (4 VT).
The swing I_tail RL was held over corners by the bias block (rppd-referenced current into
rppd loads), while VT is 32 mV at 100 C against 22 mV at -20 C: the gain fell by the ratio
of the absolute temperatures, 1.47 from slow_cold to slow.

**What bounds the swing.** The transistor whose base is high while the tail and the whole
DAC current (code 63 or 0, master tracking) flow into the other output sees
VBC = RL (I_tail + I_dac) plus a ripple. Two transistors are in that place: the data
transistor when its input is at vcc (the top of the input window of "Obrix blocks: ports
and the electrical contract between them", section CML signals between blocks), and in
every state the regenerative transistor, whose base is the high output itself. The second
one does not depend on the input's common mode, so the lane's lower common mode (vcc-0.38 V
at typ, from the CTLE) gives no room: with 110 ohm rsil loads it reached 0.315 V at slow at
the lane's levels (benches/cml_sampler/stress.sh, case lane; "Tried and dropped", below). At a given
VBC the gain at slow is therefore fixed by I_tail / (I_tail + I_dac) and VT at 100 C, not by
the load's value: about 1.25 with the DAC that the trim range needs (55 to 65 mV at slow,
against the specification's 40 mV both ways).

**Fix.** The master loads are rsil (the kit's silicided poly, +3100 ppm/K in its model card,
against +170 ppm/K for rppd) instead of rppd: 96 ohm at typ, 133 ohm at slow, 92 ohm at
slow_cold, 71 ohm at fast. The load rises with temperature nearly as VT does, so the gain
is nearly the same at slow and slow_cold, and the VBC bound, reached first at slow, sets
the value. Tail current, DAC, degeneration, ports and every other device are unchanged;
the d and ck input capacitance is unchanged (10.23 and 19.43 fF on d, 5.51 and 5.68 fF on
ck at 8 GHz against 10.20, 19.44, 5.52 and 5.67 fF before; `bash benches/common/kit.sh run
benches/cml_sampler/cin.spice typ RUNDIR` on each cell, 2026-12-20).

**Runs after the fix** (schematic, 2026-12-19, the cell as it stands):
- half-clocked master gain gm*RL, `bash benches/cml_sampler/gain.sh CORNER RUNDIR` (the
  sampler bench's circuit with code 32 and zero input, mp joined to mn and q_p to q_n by
  0 V sources that carry 0.12 uA at most, so that the operating point is the balanced
  state; master_gain): 1.37 typ, 1.25 slow, 1.26 slow_cold, 1.49 fast. The slave's
  (slave_gain): 2.74, 2.01, 2.88, 3.54.
- the same command's clocked transient (constant input of 0.3 mV, clock periods 4 to 23):
  smallest |mp - mn| at the clock source's falling crossings 127 mV typ, 92 mV slow,
  90 mV slow_cold, 120 mV fast (min_master_v; 122, 34, 104 and 142 mV on the cell with
  the rppd loads); smallest |q_p - q_n| at the bench's read instants 0.37, 0.32, 0.33,
  0.42 V (min_q_v). A hand deck of the same circuit, run while the demultiplexer cell
  whose input stage loads q was being edited in the same tree, had given the same gains
  to three digits and 97 to 118 mV at slow.
- device stress, `bash benches/cml_sampler/stress.sh CORNER RUNDIR` (cases pd, up, hi, lo,
  lane; 2026-12-20): worst VBC 0.296 V (XQMD1, contract top, slow), margin 4 mV (before
  the fix 0.295 V, then at fast); at the lane's levels 0.280 V (XQML1, slow), 0.256 V typ,
  0.221 V slow_cold, 0.261 V fast (XQSD1); VCE 1.32 V, MOS 1.33 V, to bulk 1.28 V (fast),
  all as before. Master tail node at the lane's levels: 0.521 V typ, 0.557 V slow, 0.331 V
  slow_cold, 0.526 V fast. (The same figures as the stress runs of 2026-12-19, which a
  copy of stress.sh had made on this cell.)
- sampler bench (`signoff sim signoff/obrix.toml sampler --corner CORNER -j 1`, 8 samples
  and the nominal run a corner, 2026-12-19; slow run again on 2026-12-20 with the same
  figures): trim range up / down 61.75 / 64.5 mV at slow, 61.5 / 64 mV at typ,
  59.5 / 62 mV at slow_cold, 63.25 / 64.5 mV at fast (55 / 57.5, 60 / 62.5, 60.5 / 62.5
  and 65.5 / 67 mV before), offset after trim at most 3.5 mV at slow, 4.75 mV at typ,
  3.875 mV at slow_cold, 4.5 mV at fast (3.0, 4.75, 2.75 and 4.125 mV before), weak
  decisions 0 to 4 a run at slow (4 to 6 before), none at the other corners; the
  hysteresis at the found code rose at fast to 8.25 to 8.6 mV (7.1 to 7.5 mV before);
  every run in "Sampler bench at the four corners".

Tried and dropped (gain.sh and stress.sh on the cell with XRLMP and XRLMN changed, as
"Sampler bench at the four corners", section Regeneration gain, records): 110 ohm rsil
loads at typ (l=38u; gain 1.43 at slow, 1.44 slow_cold, 1.57 typ; at fast gain.sh found
no operating point): VBC 0.315 V at the lane's levels at slow (XQML1) and 0.333 V at the
contract's top (XQMD1, slow). 97 ohm at typ (l=33.714u): gain 1.27 at slow, but 0.301 V at
the contract's top at slow (XQMD1).

**Left.** The margin of the gain (1.25 at slow) is bounded as above; more would take a DAC
with less current for the same range, i.e. more emitter degeneration, which lowers the
data pair's emitters under the clock bases (a 115 ohm variant reached VBC 0.326 V at the
master clock pair at fast at the contract's top, in an earlier run) and was not tried
again here at the lane's levels. The contract's-top VBC margin stays 4 mV. The offset after
trim keeps 1.25 mV of margin at its worst (typ) and is set by the self-heating memory.
