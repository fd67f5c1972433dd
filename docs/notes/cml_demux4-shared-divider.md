# cml_demux4: the odd demultiplexers on the even ones' first divider

**What changed.** The odd demultiplexer of each sampler pair (xmdo, xmeo in levels/lane.spice)
runs on the inverted clock, so its first divider (8 to 4 GHz, xm1 xs1, with the buffers
xcb1 xcb2 and followers xe8 that feed only it) gave the even one's s1 up to the phase at
which it started. The cell got the ports `c4` (the 4 GHz clock of stage 1 and the second
divider, at follower level), `c4m` and `c4s` (its own m1 and s1 through followers xe4 and the
new xe4s) and `shr` (static CMOS). The even block (shr at vss) has its c4m back into its c4
(20 um, 4 fF a side in the level) and drives the odd one's c4 from its c4s (100 um, 20 fF a
side: the two blocks side by side, as a sampler-to-demultiplexer route); in the odd block
(shr at vdd) the section's mirror gate line nb1 is held at vss, so xcb1 xcb2 xe8 xm1 xs1 xe4
xe4s carry no current. The second dividers stay: the odd one needs changes 62.5 ps from any
even output's. The port list in docs/blocks.md and the cell's header say the rest.

**What failed on the way** (benches/cml_demux4/tran_pair.spice, an even and an odd block
wired as in the level, schematic, 2026-12-21):
1. The odd block's first-divider latches, their tail switches on rst_b as before: at the
   release rst_b's edge lifted their tail nodes et to 1.91 V (xka Vds, xsw Vdb: six limits
   over, typ), and with no tail current only the keep-alives' 1.4 to 3.5 uA took the charge
   back, over nanoseconds. Cause: in the block that divides the tail current takes that
   charge at once. Fix: those two latches' switches on rst1_b = not (rst or shr), a CMOS
   NOR: as rst_b with shr low, held low with shr high, so the latches stay as in reset.
2. With xe4s as xe4 (m=6, 0.3 mA a side) the odd c4 crossed 2.9 ps after the even one's
   (46.3 against 43.4 ps after their clock edges, typ, before fix 1): xe4s drives the odd
   block's c4 (about 60 fF a side, 51 to 66 fF at fast, typ and slow in a scratch deck from
   the charge of an edge) and the 20 fF route, xe4 60 fF and the 4 fF loop. Fix: xe4s m=8
   (0.4 mA a side); the two c4 then cross within 0.2 ps of each other (scratch copies of
   the deck to 21 ns, m=6 against m=8, typ).
3. With a 2u/4u transmission gate from ibias to nb1 and 150 fF on nb1, nb1 lagged the
   still-rising ibias by 6 mV at the release and xm1's current came up 5 % low at typ and
   11 % at slow_cold, back within 1 % only 3 to 5 ns later (tran_startup.spice). Cause: the
   gate's resistance, its gates driven by only 0.4 to 0.7 V at the ibias level. Fix: 10u/20u
   and 96 fF on nb1: 1 to 2 mV of lag (typ, slow_cold).
4. In the lane (signoff sim, lane, typ, --samples 0, 2026-12-21) the bench refused the
   clocked run's start: the odd blocks' xcb1 emitter nodes (xlane.xmdo.xcb1.e, xmeo's) stood
   at 1.952 V at the end of the 80 ns settle run and at 1.820 V in the clocked run's
   operating point, 132 mV apart against the bench's 100 mV. Cause: with no tail current the
   node hangs on leakage currents; the running clock's common mode sits 0.13 V under the
   power-down level of vcc, and the node had not followed it in 80 ns. Fix: a keep-alive
   (w=0.15u l=10u, gate vdd, 1.4 to 3.5 uA) on every buffer and follower cascode's source, as
   the latches have: the node sits at a conducting VBE under its bases.

**What the sharing fixes.** With two dividers, which of the two blocks' first dividers
toggled first after the release depended on where in the clock period the release fell (each
toggles first in its own half of the period), so the odd word's q0 came either right after
the even word's q0 or right before it (the odd word one odd bit early): that follows from
the circuit's operation and was not simulated here. Now the odd block's 4 GHz is the even one's s1, which
changes half a period after the even one's m1 from the first toggle on: the odd word's q(j) is
the bit received right after the even word's q(j) (check_pair.py, offset +1 at every corner).
That is the order that the logic takes (docs/logic.md, "Words from the deserialiser": data
bit 2j from the even sampler, 2j+1 from the odd one; the bbpd, the PRBS checker and the
calibration read the bits in that order) and that the model builds (model/lane.hpp: 64
successive data decisions make one word). It holds for each pair; between the data pair
and the edge pair, and between the deserialiser's groups (docs/logic.md, "Open: alignment
of the deserialiser's groups"), nothing here fixes the phase. The single release instant of
the decks (15 ns) was the only one run.

**Runs**: docs/runs/cml_demux4-2026-12-21.md.
