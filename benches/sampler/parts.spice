* Bench parts of the sampler bench (bench only, not IP).
*
* sampler_bias: the lane's bias block (cells/bias.spice) with en at the pin `en`. Its
*   ib_samp0 output feeds the sampler's ibias port, ib_demux0 the demultiplexer input
*   stage (sampler_demux_in), each line with the 20 fF of bias wire of levels/lane.spice.
*   Its other 33 outputs each end in a diode-connected sg13_lv_nmos w=2u l=0.5u, the
*   geometry of a block's ibias diode, so that every output sits at a block's pin
*   voltage as in the lane.
.subckt sampler_bias is0 id0 en vcc vdd vss
xb ib_ctle is0 isx1 isx2 isx3 ipx0 ipx1 icx0 icx1 icx2 icx3 id0 idx1 idx2 idx3
+ ivx0 ivx1 ivx2 ivx3 ivx4 ivx5 ivx6 ivx7 ivx8 ivx9 ivx10 ivx11 ivx12 ivx13 ivx14 ivx15
+ ivx16 ivx17 ivx18 ivx19 en vss rdiv vcc vdd vss bias
cw_is0 is0 vss 20f
cw_id0 id0 vss 20f
xd0 ib_ctle ib_ctle vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd1 isx1 isx1 vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd2 isx2 isx2 vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd3 isx3 isx3 vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd4 ipx0 ipx0 vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd5 ipx1 ipx1 vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd6 icx0 icx0 vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd7 icx1 icx1 vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd8 icx2 icx2 vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd9 icx3 icx3 vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd10 idx1 idx1 vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd11 idx2 idx2 vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd12 idx3 idx3 vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd13 ivx0 ivx0 vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd14 ivx1 ivx1 vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd15 ivx2 ivx2 vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd16 ivx3 ivx3 vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd17 ivx4 ivx4 vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd18 ivx5 ivx5 vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd19 ivx6 ivx6 vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd20 ivx7 ivx7 vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd21 ivx8 ivx8 vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd22 ivx9 ivx9 vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd23 ivx10 ivx10 vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd24 ivx11 ivx11 vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd25 ivx12 ivx12 vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd26 ivx13 ivx13 vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd27 ivx14 ivx14 vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd28 ivx15 ivx15 vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd29 ivx16 ivx16 vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd30 ivx17 ivx17 vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd31 ivx18 ivx18 vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd32 ivx19 ivx19 vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends sampler_bias
