* Bench parts shared by the ctle decks (bench only, not IP).
*
* ctle_bench_bias: the lane's bias block (cells/bias.spice), enabled (en at vdd). Its
*   ib_ctle output feeds the ctle's ibias port through a 0 V probe (vam_ib), its four
*   ib_samp outputs feed the four load samplers, each line with the 20 fF that
*   levels/lane.spice gives it; its other 30 outputs each end in a diode-connected
*   sg13_lv_nmos w=2u l=1u, as in the bias block's own bench.
* ctle_load: what the ctle output drives in the lane, levels/lane.spice's four
*   cml_sampler d inputs in parallel (cells/cml_sampler.spice, trims at the middle code
*   32) and 30 fF of wire per side (the 150 um route to the samplers); each sampler
*   output carries the lane's 20 fF of wire and no demultiplexer. The clocks: data
*   even on ck, data odd on ck swapped, edge even on ckq, edge odd on ckq swapped, as in
*   the lane. ac.spice holds both clock pairs at one DC level (the samplers couple their
*   clocks through capacitors, so each latch then sits half on); eye.spice runs them at
*   8 GHz from benches/parts/clocks.spice.
.subckt ctle_bench_bias ibias is0 is1 is2 is3 vcc vdd vss
xb ibo iso0 iso1 iso2 iso3 ibx0 ibx1 ibx2 ibx3 ibx4 ibx5 ibx6 ibx7 ibx8 ibx9 ibx10 ibx11 ibx12 ibx13 ibx14 ibx15 ibx16 ibx17 ibx18 ibx19 ibx20 ibx21 ibx22 ibx23 ibx24 ibx25 ibx26 ibx27 ibx28 ibx29 vdd vss rdiv vcc vdd vss bias
vam_ib ibo ibias 0
cw_ib ibias vss 20f
vam_is0 iso0 is0 0
cw_is0 is0 vss 20f
vam_is1 iso1 is1 0
cw_is1 is1 vss 20f
vam_is2 iso2 is2 0
cw_is2 is2 vss 20f
vam_is3 iso3 is3 0
cw_is3 is3 vss 20f
xdl0 ibx0 ibx0 vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdl1 ibx1 ibx1 vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdl2 ibx2 ibx2 vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdl3 ibx3 ibx3 vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdl4 ibx4 ibx4 vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdl5 ibx5 ibx5 vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdl6 ibx6 ibx6 vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdl7 ibx7 ibx7 vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdl8 ibx8 ibx8 vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdl9 ibx9 ibx9 vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdl10 ibx10 ibx10 vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdl11 ibx11 ibx11 vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdl12 ibx12 ibx12 vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdl13 ibx13 ibx13 vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdl14 ibx14 ibx14 vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdl15 ibx15 ibx15 vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdl16 ibx16 ibx16 vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdl17 ibx17 ibx17 vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdl18 ibx18 ibx18 vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdl19 ibx19 ibx19 vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdl20 ibx20 ibx20 vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdl21 ibx21 ibx21 vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdl22 ibx22 ibx22 vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdl23 ibx23 ibx23 vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdl24 ibx24 ibx24 vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdl25 ibx25 ibx25 vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdl26 ibx26 ibx26 vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdl27 ibx27 ibx27 vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdl28 ibx28 ibx28 vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdl29 ibx29 ibx29 vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends ctle_bench_bias

.subckt ctle_load p n ck_p ck_n ckq_p ckq_n is0 is1 is2 is3 vcc vdd vss
cw_p p vss 30f
cw_n n vss 30f
xsde p n ck_p ck_n vss vss vss vss vss vdd sde_p sde_n is0 vcc vdd vss cml_sampler
xsdo p n ck_n ck_p vss vss vss vss vss vdd sdo_p sdo_n is1 vcc vdd vss cml_sampler
xsee p n ckq_p ckq_n vss vss vss vss vss vdd see_p see_n is2 vcc vdd vss cml_sampler
xseo p n ckq_n ckq_p vss vss vss vss vss vdd seo_p seo_n is3 vcc vdd vss cml_sampler
cw_sde_p sde_p vss 20f
cw_sde_n sde_n vss 20f
cw_sdo_p sdo_p vss 20f
cw_sdo_n sdo_n vss 20f
cw_see_p see_p vss 20f
cw_see_n see_n vss 20f
cw_seo_p seo_p vss 20f
cw_seo_n seo_n vss 20f
.ends ctle_load
