* Obrix receive lane, pads to the sixteen 2 Gb/s CMOS outputs (one level, not a leaf block).
*
* Data path:  pad -> rx_term -> ctle -> four cml_sampler (data even/odd, edge even/odd:
*             the Alexander phase detector) -> four cml_demux4 -> twenty cml2cmos.
* Clock path: bench I/Q (8 GHz) -> two clk_buf receivers -> two phase_interp (data and
*             edge codes) -> two clk_buf drivers -> the samplers and demultiplexers.
*             The odd sampler of each pair and its demultiplexer take the clock with p
*             and n swapped, so they capture half a clock period (one UI) later.
* Bias:       one bias block, one 100 uA output for every ibias port; it also holds the
*             demultiplexers' divider reset (rst_div) until its outputs have come up.
*
* Wire loads: every net between blocks carries an estimated wire capacitance to vss,
* a plain C named cw_*, from a floorplan estimate of the route length at about
* 0.2 fF/um (Metal3-Metal5 over substrate): pad to CTLE 50 um, CTLE to the four
* samplers 150 um, sampler to demultiplexer 100 um, clock receivers to the two
* interpolators 200 um, interpolator to its driver 100 um, clock drivers to two
* samplers and two demultiplexers 300 um, demultiplexer to converter 75 um, bias
* lines 100 um, the 4 GHz clock from an even demultiplexer to the odd one 100 um and back
* into its own c4 20 um. These are estimates, not extraction.
*
* Ports (the supplies first: ngspice 45 can take a late port named like a .param, such as
* vdd, for that parameter in a long port list; docs/notes/deser8-level-ports.md):
*   vcc vdd vss
*   pad_p pad_n            the receiver pads
*   cki_p cki_n ckq_p ckq_n  the bench's 8 GHz I and Q clocks
*   cal en                 calibration short, bias enable (CMOS at vdd)
*   rst                    reset of the demultiplexers' dividers, high in reset (CMOS at vdd,
*                          the logic's div_rst_o); the bias block holds the dividers' own
*                          reset rst_div high until its outputs have come up
*   boost0..2              CTLE boost code
*   cd0..5 ce0..5          data and edge interpolator codes
*   tde0..5 tdo0..5 tee0..5 teo0..5   offset trims: data even, data odd, edge even, edge odd
*   de0..3 do0..3 ee0..3 eo0..3       the sixteen 2 Gb/s CMOS outputs (demux q0..q3 of
*                          the data even, data odd, edge even and edge odd samplers)
*   wde wdo wee weo        the four 2 GHz CMOS word clocks of those demultiplexers

.subckt lane vcc vdd vss pad_p pad_n cki_p cki_n ckq_p ckq_n cal en rst boost0 boost1 boost2 cd0 cd1
+ cd2 cd3 cd4 cd5 ce0 ce1 ce2 ce3 ce4 ce5 tde0 tde1 tde2 tde3 tde4 tde5 tdo0 tdo1 tdo2 tdo3
+ tdo4 tdo5 tee0 tee1 tee2 tee3 tee4 tee5 teo0 teo1 teo2 teo3 teo4 teo5 de0 de1 de2 de3
+ do0 do1 do2 do3 ee0 ee1 ee2 ee3 eo0 eo1 eo2 eo3 wde wdo wee weo

* Pads and termination
xterm pad_p pad_n rin_p rin_n cal vcc vdd vss rx_term
cw_rin_p rin_p vss 10f
cw_rin_n rin_n vss 10f

* Equaliser
xctle rin_p rin_n ctl_p ctl_n boost0 boost1 boost2 ib_ctle vcc vdd vss ctle
cw_ctl_p ctl_p vss 30f
cw_ctl_n ctl_n vss 30f

* Clock receivers (I and Q) and the two interpolators
xcbi cki_p cki_n ci_p ci_n ib_clk0 vcc vss clk_buf
xcbq ckq_p ckq_n cq_p cq_n ib_clk1 vcc vss clk_buf
cw_ci_p ci_p vss 40f
cw_ci_n ci_n vss 40f
cw_cq_p cq_p vss 40f
cw_cq_n cq_n vss 40f
xpid ci_p ci_n cq_p cq_n cd0 cd1 cd2 cd3 cd4 cd5 pd_p pd_n ib_pi0 vcc vdd vss phase_interp
xpie ci_p ci_n cq_p cq_n ce0 ce1 ce2 ce3 ce4 ce5 pe_p pe_n ib_pi1 vcc vdd vss phase_interp
cw_pd_p pd_p vss 20f
cw_pd_n pd_n vss 20f
cw_pe_p pe_p vss 20f
cw_pe_n pe_n vss 20f

* Clock drivers: data clock ckd, edge clock cke
xcbd pd_p pd_n ckd_p ckd_n ib_clk2 vcc vss clk_buf
xcbe pe_p pe_n cke_p cke_n ib_clk3 vcc vss clk_buf
cw_ckd_p ckd_p vss 60f
cw_ckd_n ckd_n vss 60f
cw_cke_p cke_p vss 60f
cw_cke_n cke_n vss 60f

* Samplers (Alexander phase detector): odd ones on the swapped clock
xsde ctl_p ctl_n ckd_p ckd_n tde0 tde1 tde2 tde3 tde4 tde5 sde_p sde_n ib_samp0 vcc vdd vss cml_sampler
xsdo ctl_p ctl_n ckd_n ckd_p tdo0 tdo1 tdo2 tdo3 tdo4 tdo5 sdo_p sdo_n ib_samp1 vcc vdd vss cml_sampler
xsee ctl_p ctl_n cke_p cke_n tee0 tee1 tee2 tee3 tee4 tee5 see_p see_n ib_samp2 vcc vdd vss cml_sampler
xseo ctl_p ctl_n cke_n cke_p teo0 teo1 teo2 teo3 teo4 teo5 seo_p seo_n ib_samp3 vcc vdd vss cml_sampler
cw_sde_p sde_p vss 20f
cw_sde_n sde_n vss 20f
cw_sdo_p sdo_p vss 20f
cw_sdo_n sdo_n vss 20f
cw_see_p see_p vss 20f
cw_see_n see_n vss 20f
cw_seo_p seo_p vss 20f
cw_seo_n seo_n vss 20f

* Demultiplexers, each on its sampler's clock. The even one of each pair (shr at vss) divides
* the 8 GHz clock itself: its first divider's 4 GHz c4m comes back into its own c4. The odd one
* (shr at vdd) has its first divider and its clock buffers off and takes its 4 GHz c4 from the
* even one's c4s (the first divider's other latch, half a clock period later: the instants
* at which the odd one's own divider would have changed); its own c4m and c4s drive nothing.
xmde sde_p sde_n ckd_p ckd_n mde0_p mde0_n mde1_p mde1_n mde2_p mde2_n mde3_p mde3_n mwde_p mwde_n
+ c4de_p c4de_n c4de_p c4de_n c4dx_p c4dx_n vss rst_div ib_demux0 vcc vdd vss cml_demux4
xmdo sdo_p sdo_n ckd_n ckd_p mdo0_p mdo0_n mdo1_p mdo1_n mdo2_p mdo2_n mdo3_p mdo3_n mwdo_p mwdo_n
+ c4dx_p c4dx_n c4mdo_p c4mdo_n c4sdo_p c4sdo_n vdd rst_div ib_demux1 vcc vdd vss cml_demux4
xmee see_p see_n cke_p cke_n mee0_p mee0_n mee1_p mee1_n mee2_p mee2_n mee3_p mee3_n mwee_p mwee_n
+ c4ee_p c4ee_n c4ee_p c4ee_n c4ex_p c4ex_n vss rst_div ib_demux2 vcc vdd vss cml_demux4
xmeo seo_p seo_n cke_n cke_p meo0_p meo0_n meo1_p meo1_n meo2_p meo2_n meo3_p meo3_n mweo_p mweo_n
+ c4ex_p c4ex_n c4meo_p c4meo_n c4seo_p c4seo_n vdd rst_div ib_demux3 vcc vdd vss cml_demux4
* the 4 GHz clocks between the demultiplexers: the even one's c4m to its own c4 (the two
* pins side by side, 20 um: 4 fF a side) and its c4s to the odd one's c4 (the two
* demultiplexers of a pair side by side, the pins on their facing edges: 100 um, 20 fF a
* side, as a sampler-to-demultiplexer route)
cw_c4de_p c4de_p vss 4f
cw_c4de_n c4de_n vss 4f
cw_c4dx_p c4dx_p vss 20f
cw_c4dx_n c4dx_n vss 20f
cw_c4ee_p c4ee_p vss 4f
cw_c4ee_n c4ee_n vss 4f
cw_c4ex_p c4ex_p vss 20f
cw_c4ex_n c4ex_n vss 20f
* the dividers' reset: the logic's rst into the bias block (100 um), the bias block's rst_div
* (rst held high until the bias has come up, cells/bias.spice) to the four demultiplexers
* (200 um)
cw_rst rst vss 20f
cw_rst_div rst_div vss 40f
cw_mde0_p mde0_p vss 15f
cw_mde0_n mde0_n vss 15f
cw_mde1_p mde1_p vss 15f
cw_mde1_n mde1_n vss 15f
cw_mde2_p mde2_p vss 15f
cw_mde2_n mde2_n vss 15f
cw_mde3_p mde3_p vss 15f
cw_mde3_n mde3_n vss 15f
cw_mwde_p mwde_p vss 15f
cw_mwde_n mwde_n vss 15f
cw_mdo0_p mdo0_p vss 15f
cw_mdo0_n mdo0_n vss 15f
cw_mdo1_p mdo1_p vss 15f
cw_mdo1_n mdo1_n vss 15f
cw_mdo2_p mdo2_p vss 15f
cw_mdo2_n mdo2_n vss 15f
cw_mdo3_p mdo3_p vss 15f
cw_mdo3_n mdo3_n vss 15f
cw_mwdo_p mwdo_p vss 15f
cw_mwdo_n mwdo_n vss 15f
cw_mee0_p mee0_p vss 15f
cw_mee0_n mee0_n vss 15f
cw_mee1_p mee1_p vss 15f
cw_mee1_n mee1_n vss 15f
cw_mee2_p mee2_p vss 15f
cw_mee2_n mee2_n vss 15f
cw_mee3_p mee3_p vss 15f
cw_mee3_n mee3_n vss 15f
cw_mwee_p mwee_p vss 15f
cw_mwee_n mwee_n vss 15f
cw_meo0_p meo0_p vss 15f
cw_meo0_n meo0_n vss 15f
cw_meo1_p meo1_p vss 15f
cw_meo1_n meo1_n vss 15f
cw_meo2_p meo2_p vss 15f
cw_meo2_n meo2_n vss 15f
cw_meo3_p meo3_p vss 15f
cw_meo3_n meo3_n vss 15f
cw_mweo_p mweo_p vss 15f
cw_mweo_n mweo_n vss 15f

* CML to CMOS converters: four streams and the word clock of each demultiplexer
xcde0 mde0_p mde0_n de0 ib_conv0 vcc vdd vss cml2cmos
xcde1 mde1_p mde1_n de1 ib_conv1 vcc vdd vss cml2cmos
xcde2 mde2_p mde2_n de2 ib_conv2 vcc vdd vss cml2cmos
xcde3 mde3_p mde3_n de3 ib_conv3 vcc vdd vss cml2cmos
xcwde mwde_p mwde_n wde ib_conv4 vcc vdd vss cml2cmos
xcdo0 mdo0_p mdo0_n do0 ib_conv5 vcc vdd vss cml2cmos
xcdo1 mdo1_p mdo1_n do1 ib_conv6 vcc vdd vss cml2cmos
xcdo2 mdo2_p mdo2_n do2 ib_conv7 vcc vdd vss cml2cmos
xcdo3 mdo3_p mdo3_n do3 ib_conv8 vcc vdd vss cml2cmos
xcwdo mwdo_p mwdo_n wdo ib_conv9 vcc vdd vss cml2cmos
xcee0 mee0_p mee0_n ee0 ib_conv10 vcc vdd vss cml2cmos
xcee1 mee1_p mee1_n ee1 ib_conv11 vcc vdd vss cml2cmos
xcee2 mee2_p mee2_n ee2 ib_conv12 vcc vdd vss cml2cmos
xcee3 mee3_p mee3_n ee3 ib_conv13 vcc vdd vss cml2cmos
xcwee mwee_p mwee_n wee ib_conv14 vcc vdd vss cml2cmos
xceo0 meo0_p meo0_n eo0 ib_conv15 vcc vdd vss cml2cmos
xceo1 meo1_p meo1_n eo1 ib_conv16 vcc vdd vss cml2cmos
xceo2 meo2_p meo2_n eo2 ib_conv17 vcc vdd vss cml2cmos
xceo3 meo3_p meo3_n eo3 ib_conv18 vcc vdd vss cml2cmos
xcweo mweo_p mweo_n weo ib_conv19 vcc vdd vss cml2cmos

* Bias: one output for each ibias port
xbias ib_ctle ib_samp0 ib_samp1 ib_samp2 ib_samp3 ib_pi0 ib_pi1 ib_clk0 ib_clk1 ib_clk2
+ ib_clk3 ib_demux0 ib_demux1 ib_demux2 ib_demux3 ib_conv0 ib_conv1 ib_conv2 ib_conv3
+ ib_conv4 ib_conv5 ib_conv6 ib_conv7 ib_conv8 ib_conv9 ib_conv10 ib_conv11 ib_conv12
+ ib_conv13 ib_conv14 ib_conv15 ib_conv16 ib_conv17 ib_conv18 ib_conv19 en rst rst_div vcc
+ vdd vss bias
cw_ib_ctle ib_ctle vss 20f
cw_ib_samp0 ib_samp0 vss 20f
cw_ib_samp1 ib_samp1 vss 20f
cw_ib_samp2 ib_samp2 vss 20f
cw_ib_samp3 ib_samp3 vss 20f
cw_ib_pi0 ib_pi0 vss 20f
cw_ib_pi1 ib_pi1 vss 20f
cw_ib_clk0 ib_clk0 vss 20f
cw_ib_clk1 ib_clk1 vss 20f
cw_ib_clk2 ib_clk2 vss 20f
cw_ib_clk3 ib_clk3 vss 20f
cw_ib_demux0 ib_demux0 vss 20f
cw_ib_demux1 ib_demux1 vss 20f
cw_ib_demux2 ib_demux2 vss 20f
cw_ib_demux3 ib_demux3 vss 20f
cw_ib_conv0 ib_conv0 vss 20f
cw_ib_conv1 ib_conv1 vss 20f
cw_ib_conv2 ib_conv2 vss 20f
cw_ib_conv3 ib_conv3 vss 20f
cw_ib_conv4 ib_conv4 vss 20f
cw_ib_conv5 ib_conv5 vss 20f
cw_ib_conv6 ib_conv6 vss 20f
cw_ib_conv7 ib_conv7 vss 20f
cw_ib_conv8 ib_conv8 vss 20f
cw_ib_conv9 ib_conv9 vss 20f
cw_ib_conv10 ib_conv10 vss 20f
cw_ib_conv11 ib_conv11 vss 20f
cw_ib_conv12 ib_conv12 vss 20f
cw_ib_conv13 ib_conv13 vss 20f
cw_ib_conv14 ib_conv14 vss 20f
cw_ib_conv15 ib_conv15 vss 20f
cw_ib_conv16 ib_conv16 vss 20f
cw_ib_conv17 ib_conv17 vss 20f
cw_ib_conv18 ib_conv18 vss 20f
cw_ib_conv19 ib_conv19 vss 20f
.ends lane
