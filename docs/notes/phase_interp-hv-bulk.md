# phase_interp: sg13_hv cascodes over the kit card's drain-to-bulk limit

**What failed.** The interpolator's four tail cascodes and the replica that sets their gate
(sg13_hv_nmos, bulk at vss) had their drains 1.63 to 1.69 V above the bulk at typ (an idle
tail, and vg on the replica's drain) and 2.08 to 2.10 V in power-down (the tails float up to
their bases minus the Vbe of a leakage current), against 1.6 V. The kit's hv model card
(sg13g2_hv_nmos_psp) sets VGS_MAX = VGD_MAX = VDS_MAX = VGB_MAX = 3.0 and
VDB_MAX = VSB_MAX = 1.6, the same 1.6 V to the bulk as the lv card; the cell's header, the
bench's device check (benches/phase_interp/pi_limits.ctl) and the demultiplexer's limit
script held every hv voltage against 3.3 V, the "maximum drain-source voltage" of the card's
comment header, so the benches reported a margin of 1.2 V where there was none. Figures of
that version: the run record "phase_interp: schematic runs at four corners" before this
change (hv largest 1.683 V at typ, 2.099 V at fast in power-down; schematic).

**Cause.** The hv device was chosen for its drain-to-source rating; its junction to the bulk
has the lv limit, and a tail node follows an emitter whose base is near vcc.

**Fix.**
1. Every hv device is an isolated NMOS: an sg13_hv_nmos in its own p-well (the kit's
   isolation box, n-well ring and buried layer at vcc), the p-well tied to its source, as
   cells/rx_term.spice and cells/cml2cmos.spice do for their lv cascodes. Its drain-to-bulk
   voltage is then its Vds. The p-well to n-well junction is modelled by its capacitance
   alone, an estimate from the kit's box figures (160 fF for a cascode's box, 60 fF for the
   replica's; the cell's header has the arithmetic), and the bench now checks that the
   junction stays reverse-biased.
2. With the body effect gone, a cascode in power-down lets its source rise nearer vg: the
   node between a cascode and its bus switches went from 1.24 to 1.45 V at slow, and to
   1.48 V in the enable transient (an off bus switch's gate to that node), 22 mV inside the
   1.5 V of sg13_lv (schematic, slow, benches/phase_interp/pi_power.spice on the cell with
   the isolated wells alone). So each cascode source now has a keep-down, a long
   sg13_lv_nmos (w=0.15u l=10u, gate at vdd) to vss: a cascode then conducts 1.4 to 3.5 uA
   in power-down, and its source sits a subthreshold Vgs of that current below
   vg (figures in the cell's header).
3. The checks use the card's figures: pi_limits.ctl (hv 3.0 V between terminals, 1.6 V to
   the bulk, and the isolation well's junction), pi_summary.py and its tests,
   benches/cml_demux4/check_limits.py (hv 3.0 / 1.6 V, and Vgb for lv and hv) with new
   self-test cases, one over each limit alone. obrix-meas stress already had the card's
   figures; its test now pins each hv figure, so a changed constant fails.

**Runs that showed it.** The cell's header and the run record "phase_interp: schematic runs
at four corners" (the commands, 2026-12-19/20). The same 3.3 V error stood in the
demultiplexer's check_limits.py, whose sg13_hv reset switches (cells/cml_demux4.spice as
of this change: bulk at vss, drain on a divider output near vcc) the corrected script now
holds against 1.6 V to the bulk; no demultiplexer deck was rerun here.
