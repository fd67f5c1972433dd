# cml_demux4: the buffers' and followers' tail NMOS over their limits in power-down

**What failed.** With no current into ibias (the lane's power-down state: the bias block's en
low, rst high, every CML input at vcc) the tail NMOS of the input and word-clock buffers
(xmt of xdb xcb1 xcb2 xbw0 xbw1 xbw2) and of the emitter followers (xmp, xmn of xe8 xe4 xe2)
had their drains at vcc less a leakage VBE: Vds and Vdb 1.92 to 1.99 V, Vgd 1.85 to 1.92 V
(benches/cml_demux4/pd_op.spice, typ, schematic, 2026-12-21, the cell as committed at
aa07174: 36 limits over, check_limits.py), against 1.5 V (Vds, Vgd) and 1.6 V (Vdb). The
cell's header had the same 36 at every corner, up to 2.02 V at fast, and the same devices
over 1.5 V in tran_startup.spice until about 10 ns after the current starts.

**Cause.** The rppd resistor in series with each of those tails keeps the NMOS under 1.5 V
only while the tail carries current; with none it drops nothing, and an NMOS from the
floating emitter node to vss takes the whole 2 V on its drain, to the bulk as well.

**Fix** (cells/cml_demux4.spice, cml_demux4_buf and cml_demux4_ef; the reasons and sizes at
the subcircuits). Under each tail's rppd an sg13_lv_nmos cascode in its own isolated p-well
(the kit's isolation box, the well tied to its source, its junction to the n-well a plain C
estimate to vcc, 20 fF + 2.5 fF a finger, as docs/notes/rx_term-isolbox-op.md does), gate at
vdd, 2.5 um a 50 uA unit at l=0.13u; then the mirror NMOS. In power-down the cascode's source
stays at vdd less a subthreshold Vgs: 1.08 / 1.03 / 0.88 / 1.13 V (xdb's, typ / slow /
slow_cold / fast, pd_op.spice), so the cascode takes about 0.9 V and the mirror about 1.1 V.
Running, the source sits at 0.47 to 0.69 V (a scratch deck of one finger at 50 uA, four
corners), the cascode keeps 0.3 V or more of Vds, and the mirror, nearer the diode's Vds than
before, gives its units a few % less current (vcc current in tran_prbs.spice 6.66 / 6.40 /
6.37 / 6.92 mA against 6.94 / 6.67 / 6.66 / 7.21 mA). The rppd tail resistors stay, so that
the cascode's drain and well are off the emitter nodes. The pattern is the one that
converges in the lane in cells/ctle.spice and cells/clk_buf.spice; an npn13G2 cascode with
keep-alives, tried before, had made the lane's power-down operating point fail
(docs/notes/cml_demux4-reset-power-down.md).

**Runs** (benches/common/kit.sh, schematic, 2026-12-21, the cell with the cascodes and
without the shared divider; check_limits.py, which now also checks |VCE| and |VBE| as
obrix-meas stress does): pd_op, tran_settle, tran_startup and tran_prbs at typ, slow,
slow_cold and fast: every device of the cell inside every limit, the words right (66 of 66
in tran_prbs.spice, 10 of 10 in tran_startup.spice, alignments 3 and 123 as before). The
operating points of tran_startup, tran_prbs and tran_settle, converged before without
stepping, now take dynamic gmin stepping at slow, and true gmin stepping after a failed
dynamic one at typ and fast (none at slow_cold, nor in tran_settle at fast), from the same
power-down state. The lane bench at typ (signoff sim, lane,
--samples 0, this cell, 2026-12-21): its power-down operating point converged (dynamic gmin
stepping), device_overstress 0 in every state, prbs_errors 0, edge_errors 0 (figures in
docs/runs/cml_demux4-2026-12-21.md, section 1).

**Later.** Each cascode's source got a keep-alive (w=0.15u l=10u, gate vdd, 1.4 to 3.5 uA),
so that an emitter node with no tail current sits at a conducting VBE under its bases instead
of hanging on leakage: with the shared divider the odd block's xcb1 runs unbiased under the
running clock, and its emitter node had not settled in the lane's 80 ns
(docs/notes/cml_demux4-shared-divider.md, item 4). The present cell's figures are in its
header and in that record's section 3.
