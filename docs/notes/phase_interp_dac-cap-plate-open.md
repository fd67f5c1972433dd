# phase_interp_dac: the bias capacitor's bottom plate left open

**What failed.** LVS of the first drawn phase_interp_dac (layout/pi_dac.py): "214 nets in
the layout, 213 in the schematic; in the layout, port vss lacks 1 cap_cmim bottom plate;
unmatched nets of the layout: net@(99.01,85.13)m4 (1 cap_cmim bottom plate)". The same
run's DRC reported 2 M4.c1 (Metal4 endcap enclosure of Via3) at (107.905, 85.53) and
(108.315, 85.53), the two Via3 that take the plate's vss down to the logic's vss vertical.

**Cause.** The Metal4 strip from the bottom plate's Metal5 tab (Via4 down to Metal4) to
the logic's vss vertical was drawn from the tab to the vertical's left edge, so it stopped
0.2 um short of the Via3 row on the vertical: the vias stood outside Metal4 and the plate
(cap_cmim's MINUS, vss in the schematic) reached no other net.

**Fix.** The strip runs from the tab to 1.0 um past the vertical's left edge, over the
whole Via3 row. The next run: LVS passed (538 devices and 9 ports match), no M4.c1.

**Run that showed it.**
`KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -t -r layout/pi_dac.py`,
then `signoff run CONFIG --only drc,lvs` on a scratch configuration of kind analog with
cells = ["phase_interp_dac"], layout build/gds/{cell}.gds and schematic
cells/phase_interp.spice.
