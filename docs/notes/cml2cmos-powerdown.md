# cml2cmos: the power-down state over the device limits

What failed: with ibias at zero current (the lane's operating point with the bias block's
en low) and both inputs at vcc (the demultiplexer's outputs while its tails are off), every
follower and tail current of the converter is off and its vcc-side nodes float up:
the first followers' emitters e1p/e1n to 1.98 V, the pair's tail t1 to 1.50 V, the second
followers' outputs fp/fn to 1.99 V, vtop to vcc (benches/cml2cmos/powerdown.spice, typ,
first version; 2.04, 1.39 (after the clamp) and 2.02 V at fast). Nine of 34 devices were
over a limit: the follower sinks xm1p/xm1n and xm5p/xm5n (Vds 1.98 V), the tail xmt (Vds
1.50 V, 1.6 V at fast) and the four NMOS inputs xm1, xm2, xm1b, xm2b of step 4, whose gates
take fp/fn: Vgs about 1.6 V (their pair conducts through its tail resistor) and Vgb 1.99 V
against the kit card's 1.6 V.

Cause: the converter shifts its signal from the vcc domain into the vdd domain by follower
Vbe drops and load drops, which all vanish with the currents. With the currents off, the
vdd-side gates see a level near vcc - 0.5 V.

Fix, as far as it went:
- The first followers' sinks sit under isolated-NMOS cascodes (the kit's isolation box,
  p-well tied to the cascode's source, n-well at vcc; gate at vdd). The first version's
  5 kohm resistors above the sinks are removed: they kept the sink under 1.5 V at the
  operating point only, and the cascode needs the room.
- The tail node t1 is clamped by two diode-connected npn13G2 in series to vss: with the
  first followers' sinks off, the pair's bases are soft (a follower sourcing only the
  pair's base current), so holding t1 at 1.3 to 1.4 V costs about a microampere, not the
  milliamperes a clamp under a stiff base would draw.
- The second followers' sinks sit under isolated-NMOS cascodes with the gate at
  vk = 0.75*vdd (an rppd divider): fp is only 0.8 to 0.9 V at the operating point, so a
  gate at vdd would leave the cascode no room.

Not fixed: the four NMOS inputs of step 4 still see fp/fn at about 2.0 V on their gates
with their bulk at vss (Vgb 2.0 V, over the kit card's 1.6 V) in the power-down state and
while the bias starts. The ways out that were weighed and not taken: an isolated p-well
for those NMOS (Vgb becomes Vgs, but the pairs then conduct through their 1.2 kohm tail
resistors, about 1 mA each, 2.3 mA a converter and 46 mA over the lane's 20 converters in
power-down); resistive sinks for the second followers (fp about 1.4 V in power-down, but
again the NMOS pairs conduct, and about 0.3 mA a converter more in the vcc branch); a
clamp of fp under a stiff base (Q5's base is vtop, which sits at vcc with no current: a
clamp there would draw about 140 uA a side). A fix needs a different shift into the vdd
domain, one that holds the vdd-side inputs low when the currents are off.

After the fix (powerdown.spice, obrix-meas stress, per converter): 4 devices over at every
corner for the middle input (the four NMOS inputs, Vgb 1.83 to 2.03 V), 6 for the highest
input (the same four, and the first followers Q1/Q2 at VBC 0.304 to 0.31 V with the
pattern: the input's high level vcc + 0.1 V against their collectors at vcc - 0.1 V), and 6
for the lowest input at slow_cold (the four, and Q3/Q4 at VCE 1.528 V with the pattern;
4 at the other corners).
The first version had 9 for every input. Every other device is inside its limits in
power-down, start-up and operation (the least: the tail xmt at Vgd -1.44 V at fast, the
cascodes K5P/K5N at Vds 1.42 V typ).

Q3/Q4 at the operating point (clk.spice, with its ideal-source bias): the sinks under
their cascodes first lost about 5 % of current at vk = 0.75*vdd, which raised vtop and
Q3/Q4's VCE to 1.535 V at slow_cold (first version 1.495 V); with vk = 0.85*vdd, Q3/Q4 at
Nx=6 and loads of 660 ohm the final figures are VCE 1.497 V (slow_cold) and VBC 0.276 V
(slow), duty cycle 49.0 to 54.8 %. Nx=10 gave VCE 1.489 V but a duty cycle of 56 % at
slow, Nx=8 a VBC of 0.31 V in transient at slow. These margins are not fixed: VCE and VBC
of that pair sum to about its swing plus a Vbe, so they trade through vtop.

Runs: benches/cml2cmos/powerdown.spice at typ, slow, slow_cold and fast (first version,
and after each step), obrix-meas stress on each; benches/cml2cmos/clk.spice at the four
corners for the converter's function after each change, and scratch copies of the cell
(not kept) for the Q3/Q4 variants at slow and slow_cold.

## The step-4 gates and Q1/Q2's VBC (fixed)

What was left: the four NMOS inputs of step 4 with fp/fn near 2.0 V on their gates in
power-down (Vgb over the kit card's 1.6 V), and Q1/Q2's VBC over 0.3 V on the highest input's
edges with Rce at 500 ohm. In the lane these were the converters' share of the
device_overstress count.

Cause: fp follows c4 one VBE down, and c4 sits at vtop, which sits at vcc when no current flows
in Rc. Nothing at fp itself can pull it lower without a current through Q5 and Rc (a clamp at
fp only raises the current in Q5; its base stays at vcc).

Fix (step 7 of the cell's header): power-down sinks. While pdk is high (ibias at zero) four
NMOS on a buffered copy of pdk (pds) draw current from the cascodes' sources of steps 1 and 3;
the current of step 3's pair flows in Rc (now in RCA, above the collector tap vq), so vtop drops
to 2.10 to 2.23 V and fp/fn sit a conducting VBE under it: 1.25 (slow_cold) to 1.45 V (slow).
The step-1 followers then also sit a conducting VBE under the inputs instead of floating. Rce
went from 500 to 375 ohm (Q1/Q2's collectors 75 mV under vcc). The pairs of step 4 conduct in
power-down as before (their gates now at 1.25 to 1.45 V instead of 2.0 V). The handover while
the bias starts needed a change of the detector: note "cml2cmos: the power-down sinks' handover
while the bias starts".

After (benches/cml2cmos/powerdown.spice at typ, slow, slow_cold and fast, obrix-meas stress on
each of its four converters, schematic; docs/runs/cml2cmos.md): no device over a limit in
power-down or start-up at any corner. Q1/Q2's VBC with the highest input (x2): 0.214 V typ,
0.221 V fast, 0.205 V slow_cold (less than Q3/Q4's 0.217 V at slow). Over a limit in the whole
run, only at the lowest edge of the input window once the clock runs (the trade of step 2, not
changed here): Q3/Q4 of x1 at VCE 1.522 and 1.524 V at slow_cold (2 devices). The highest
input's Q3 reaches VBC 0.291 V at fast as the clock starts (x2), inside the limit. The
demultiplexer's outputs in the lane lie inside the two extremes of the window (its header: high
level vcc plus up to 30 mV, 0.21 to 0.25 V a side).

The price is power-down current: with en low each converter draws the step-3 sinks' current
through RCA and the step-1 sinks' through Rce from vcc; the lane's power-down current with the
present cells was not measured.

Runs: powerdown.spice at the four corners on the present cell, obrix-meas stress on each
converter (docs/runs/cml2cmos.md). The counts of the cell before step 7 are not repeated here:
the runs that gave them were made on a scratch copy and are not kept.

**State (2026-12-21).** The tail clamp D1/D2 of the first fix above is no longer in the cell:
XPDT, a pds-gated sg13_lv_nmos from t1 to vss, holds t1 in power-down instead (note
"cml2cmos: the tail clamp's near-floating midpoint"; docs/runs/cml2cmos.md, runs of
2026-12-21).

**State (2026-12-21, the input contract).** The counts and figures of "After the fix" above (the
step-4 gates at Vgb 1.83 to 2.03 V, Q1/Q2 at VBC 0.304 to 0.31 V, Q3/Q4 at VCE 1.528 V) are of
the cell before step 7 and the general input window; powerdown.spice on the cell as committed at
aa07174 showed none of them (its only devices over a limit were x1's Q3/Q4 at slow_cold once the
clock ran), and with the demultiplexer's inputs none at any corner (note "cml2cmos: the input
contract was the general CML window, which no demultiplexer drives"; docs/runs/cml2cmos.md).
