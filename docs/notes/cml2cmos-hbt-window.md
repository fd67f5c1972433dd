# cml2cmos: VBC and VCE of the HBTs at the edges of the input window

**What failed.** benches/cml2cmos/clk.spice (schematic) reported, for the first sizes, a
VBC of 0.40 V on the pair at typ with the input at vcc-0.10 V and 400 mV, and a VCE of
1.44 V on the input followers at typ with vcc-0.45 V and 400 mV (1.49 V expected at
slow_cold); the limits are VBC < 0.3 V and VCE <= 1.5 V.

**Cause.** The contract's window puts the input's high level anywhere from vcc-0.375 V
(vcc-0.45 V, 150 mV) to vcc+0.1 V (vcc-0.10 V, 400 mV), and its low level down to
vcc-0.65 V. A pair behind followers must keep its collectors above its highest base less
0.3 V (hot, low Vbe) and within 1.5 V of its lowest emitter (cold, two high Vbe), which
leaves about 0.3 V for the sum of the pair's swing and all margins. The followers'
collectors at vcc gave them 0.65 V + Vbe of VCE at the lowest input.

**Fix.** The followers' collectors sit 0.1 V under vcc (500 ohm carrying their constant
200 uA); the pair has Nx=4 (lower Vbe, lower VCE), a 0.21 V swing (700 ohm loads) and a
0.65 V drop to the loads' top. The same bench then gave at most VBC 0.29 V (slow,
vcc-0.10 V, 400 mV) and VCE 1.50 V (slow_cold, vcc-0.45 V, 150 mV, on the pair); both are
at their limits, at the window's corners.

**State (2026-12-21).** The cell no longer takes the general window: its inputs are a
cml_demux4 output's (high level within 10 mV of vcc, 0.18 to 0.26 V of swing), and over those
Q3/Q4's VBC is at most 0.178 V and their VCE at most 1.312 V at every corner in the cell's four
decks (note "cml2cmos: the input contract was the general CML window, which no demultiplexer
drives"; schematic).
