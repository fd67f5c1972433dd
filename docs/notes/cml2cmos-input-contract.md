# cml2cmos: the input contract was the general CML window, which no demultiplexer drives

**What failed.** With the cell and its decks as committed at aa07174 (schematic, runs of
2026-12-21, docs/runs/cml2cmos.md, "Runs of 2026-12-21: the input contract narrowed to the
demultiplexer's outputs"):
- benches/cml2cmos/powerdown.spice at slow_cold: x1's Q3/Q4 at VCE 1.525 V once its clock
  ran (limits.py and obrix-meas stress: 2 devices over the 1.5 V limit), with 32 mV left in
  the start-up as its inputs reached their common mode;
- clk.spice and prbs.spice at slow_cold: Q3/Q4 at VCE 1.493 V (7 mV inside); at slow Q3's VBC
  0.264 V (36 mV inside); powerdown.spice at fast: x2's Q3 at VBC 0.286 V (14 mV inside);
- the header stated figures that its decks did not give, among them Rce as 375 ohm dropping
  75 mV; the kit's card gives 403.3 ohm at typ and clk.spice 81 mV at typ.

**Cause.** The cell's Ports and the decks' input cases took the general window of
docs/blocks.md ("CML signals between blocks": common mode vcc-0.45 to vcc-0.10 V, 150 to
400 mV single-ended), whose corners put the input's high level anywhere from vcc-0.375 V to
vcc+0.10 V and its low level down to vcc-0.65 V. Q3/Q4's VCE and VBC sum to about their swing
plus a Vbe (header, step 2), so no vtop holds both ends of a 0.475 V range of high levels at
every corner; the two failing corners of the window were its lowest input (VCE) and its
highest (VBC). But this cell has one driver only, a cml_demux4 output: its outputs hang from
vcc on rppd loads, so their high level stays within 10 mV of vcc and their low level 0.19 to
0.24 V under it when running, and both sides sit at vcc in reset (data) and power-down; the
word clock is split by 0.19 to 0.24 V in reset (the demultiplexer's pd_op.spice,
tran_settle.spice, tran_startup.spice and tran_prbs.spice at the four corners, the same runs).
The decks also drove each side through 100 ohm, where that block's outputs are its loads,
1.05 kohm (ckw) and 1.39 kohm (q0..q3) at typ. The 375 ohm was not the kit's figure: by the card
(resistors_mod.lib, subcircuit rppd) the resistor is rsh * l / (w + 0.012 um) + 2 * 35e-6 / w,
368.3 + 35.0 ohm for w=2u l=2.85u at rsh 260 ohm/sq, and an operating point of the resistor
alone gives the same 403.3 ohm.

**Fix.** No device changed. The cell's Ports now give the demultiplexer's outputs in each state
(running: high level vcc-0.01 to vcc+0.01 V, swing 0.18 to 0.26 V; reset and power-down as
above). clk.spice and prbs.spice take the five corners and middle of that window through the
demultiplexer's own loads and the lane's 15 fF of wire; powerdown.spice drives its four
converters through the lane's sequence as the demultiplexer does (data at vcc until the
release at 40 ns, the word clock split from 5 to 10 ns); clk.spice and prbs.spice write their
raw files, and benches/cml2cmos/limits.py reads the worst margin of every limit in each
state. docs/blocks.md's CML section names this cell as an exception to the general window.
Every figure of the header was rerun at the four corners and corrected (Rce 403.3 ohm, 81 mV
at typ; the rest in the header).

**After** (the same circuit, the decks as changed, typ, slow, slow_cold and fast, 2026-12-21,
schematic): no device over a limit in power-down, start-up, release or running in any of the
four decks (limits.py; obrix-meas stress agrees). Q3/Q4's VCE at most 1.312 V
(powerdown.spice, slow_cold, x4 in the start-up) and VBC at most 0.178 V (fast, at the
release); the least HBT margin is now Q5/Q6's VCE, 1.382 V at fast (powerdown.spice, the
release; 1.367 V in wordclk.spice); the least MOS margin the step-4 NMOS's Vgb, 1.444 V at slow
in power-down and start-up, as before. Delays, duty cycles and currents moved only as far as
the cases moved (docs/runs/cml2cmos.md, "Printed figures, before and after").

**Not done.** The lane (benches/lane/run.sh) with these files. The contract rests on the
demultiplexer's schematic at nominal models; its kit mismatch, and a change of its output
stages (its cell was being changed on the same day), would need the demultiplexer's decks
rerun against the window above. The word clock's duty cycle at slow in wordclk.spice (note
"cml2cmos: the word clock's duty cycle at slow").
