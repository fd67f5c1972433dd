* The bias block as the lane has it, for the power-down and start-up decks of the blocks:
* cells/bias.spice with each output that the deck does not use loaded by a diode-connected
* sg13_lv_nmos w=2u l=1u (a block's reference stand-in) and 20 fF of line, so that every
* output sits at a block pin's level. Ports: the first five outputs (ib_ctle ib_samp0..3
* of the cell, each with 20 fF of line), en, vcc, vdd, vss. en is the enable that the lane
* drives.
.subckt bias_lane o0 o1 o2 o3 o4 en vcc vdd vss
xb o0 o1 o2 o3 o4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22
+ u23 u24 u25 u26 u27 u28 u29 u30 u31 u32 u33 u34 en vss rdiv vcc vdd vss bias
xl5 u5 vss bias_lane_load
xl6 u6 vss bias_lane_load
xl7 u7 vss bias_lane_load
xl8 u8 vss bias_lane_load
xl9 u9 vss bias_lane_load
xl10 u10 vss bias_lane_load
xl11 u11 vss bias_lane_load
xl12 u12 vss bias_lane_load
xl13 u13 vss bias_lane_load
xl14 u14 vss bias_lane_load
xl15 u15 vss bias_lane_load
xl16 u16 vss bias_lane_load
xl17 u17 vss bias_lane_load
xl18 u18 vss bias_lane_load
xl19 u19 vss bias_lane_load
xl20 u20 vss bias_lane_load
xl21 u21 vss bias_lane_load
xl22 u22 vss bias_lane_load
xl23 u23 vss bias_lane_load
xl24 u24 vss bias_lane_load
xl25 u25 vss bias_lane_load
xl26 u26 vss bias_lane_load
xl27 u27 vss bias_lane_load
xl28 u28 vss bias_lane_load
xl29 u29 vss bias_lane_load
xl30 u30 vss bias_lane_load
xl31 u31 vss bias_lane_load
xl32 u32 vss bias_lane_load
xl33 u33 vss bias_lane_load
xl34 u34 vss bias_lane_load
cw0 o0 vss 20f
cw1 o1 vss 20f
cw2 o2 vss 20f
cw3 o3 vss 20f
cw4 o4 vss 20f
.ends bias_lane
.subckt bias_lane_load a vss
xd a a vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
cw a vss 20f
.ends bias_lane_load
