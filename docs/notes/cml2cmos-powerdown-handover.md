# cml2cmos: the power-down sinks' handover while the bias starts

What failed: the first forms of the power-down sinks (step 7 of the cell's header, note
"cml2cmos: the power-down state over the device limits") took Q3/Q4 past VBC 0.3 V while the
bias came up, in benches/cml2cmos/powerdown.spice (the lane's bias block, en rising at 5 ns;
obrix-meas stress, schematic): with their gates on pdk itself, which only XMDET's few
microamperes pull down, they let go tens of nanoseconds after the bias had come up; with a
buffered gate (pds) and the detector XMDET at w=0.3u or 0.4u they still let go late, at fast
most of all, where the sinks are strongest; and with XMDET at 0.6u, a converter whose inputs
stand apart as the bias comes up (a word-clock converter: the demultiplexer's word-clock stage
is biased while its dividers are held in reset, so its outputs split) went past the limit on the
side that carries the whole tail. These were runs on scratch copies of the cell made while the
sinks were designed; their figures are not kept.

Cause: in the overlap both the mirror and the power-down sinks pull current through Rc, so
Q3/Q4's collectors (under vtop) fall while their bases, the step-1 followers, still sit a VBE
under inputs at vcc. The sooner the sinks let go and the less they draw, the smaller the dip;
but the less they draw, the higher fp sits in power-down (fp one VBE under vtop, which only
their current pulls down), towards the step-4 NMOS's Vgb limit of 1.6 V.

Fix: pds, a buffered copy of pdk (one more inverter), on the sinks' gates; XMDET at w=0.6u
l=4u, so that pds falls early in the bias's rise; the step-3 sinks as small as fp's bound in
power-down allows. Since Q5/Q6's collectors moved to the tap vq (note "cml2cmos: the lane's
clocked run at fast stopped in a word-clock converter"), those sinks draw through RCA alone
(0.87 kohm, against the single Rc's 1.42 kohm), and their size went from w=1u to 1.6u (l=1u)
for the same drop.

After (powerdown.spice at typ, slow, slow_cold and fast on the present cell, four converters:
the lowest, highest and middle inputs of the window and x4 with the split input; docs/runs/
cml2cmos.md): no device over a limit in power-down or while the bias starts at any corner. Read
from each run's stress.raw over 5 to 39.9 ns (the handover, before the clock starts), the
highest Q3/Q4 VBC is 0.150 V at fast, 0.086 V at typ, 0.073 V at slow and -0.054 V at
slow_cold, each for x4 (the split input); over 0 to 39.9 ns fp is at most 1.378 V at fast,
1.400 V at typ, 1.446 V at slow (Vgb 154 mV inside the card's 1.6 V, the least margin of the
power-down state) and 1.248 V at slow_cold. The step-6 latch side uses the same detector: in the
power-down op o3b sits within 20 mV of vdd at all four corners.

Not run: the lane bench's settle run (the lane in power-down and start-up) with these cells.
