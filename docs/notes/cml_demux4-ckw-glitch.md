# cml_demux4: output eye dipped at the rising edge of the word clock

**What failed.** With the word clock taken from the 4 -> 2 GHz divider through one buffer, the
words were right, but the smallest |q| at the ckw rising edges was 184 mV against 211 to 216 mV
a few tens of ps either side of it. The dip sat exactly on the sampling instant of the next
stage. Run: `benches/cml_demux4/tran_prbs.spice`, corner typ, profile of |q| around the
ckw rising crossings (schematic).

**Cause** (read from the timing of the dent; not isolated further). The output latches
(xsb2 xsb5 xsa2 xsa5) are transparent while c2 is high and go from track to hold at the falling
edge of c2. The hand-over of the tail current from the data pair to the hold pair dents the
output for some 25 ps. With one buffer the ckw rising edge came just as late after the c2
falling edge as that dent.

**Fix.** ckw now goes through more buffers: first two (xbw1 at 0.1 mA, xbw2 at 0.2 mA), which
moved q's change from 26 ps to 3 to 7 ps after the ckw falling crossing and gave 208 mV at the
ckw rising edges (typ). A later cut of the stage-2 currents (inner latches 0.1 mA, output latches
0.15 mA, to keep the fast corner well inside the 8 mA budget) slowed the output latches, q again
changed some 19 ps after ckw fell, and ckw rose on the tail of the dent (201 mV, typ). A third
small buffer (xbw0, 0.1 mA) puts the chain's delay back onto the output latches' clock-to-q.
Final figures, same deck, 68 words each, schematic: q changes 1.5 to 2.6 ps (typ), 1.8 to 3.7 ps
(slow), 2.4 to 3.9 ps (slow_cold), 1.4 to 2.0 ps (fast) before the ckw falling crossing; the
smallest |q| at the ckw rising edges is 214 mV (typ), 231 mV (slow), 224 mV (slow_cold),
197 mV (fast). Cost 0.2 mA in all.
