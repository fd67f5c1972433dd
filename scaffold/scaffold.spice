* Behavioural scaffold of the lane's leaf blocks (see scaffold/README.md). Not IP.

.model sc_adc adc_bridge(in_low=-1m in_high=1m rise_delay=1p fall_delay=1p)
.model sc_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=10p t_fall=10p)
.model sc_dff d_dff(clk_delay=5p set_delay=5p reset_delay=5p ic=0 rise_delay=1p fall_delay=1p)
.model sc_inv d_inverter(rise_delay=1p fall_delay=1p)

.subckt rx_term pad_p pad_n out_p out_n cal vcc vdd vss
bcm cm vss v = 0.7*v(vcc)
r1 pad_p cm 50
r2 pad_n cm 50
c1 pad_p vss 200f
c2 pad_n vss 200f
r3 pad_p out_p 1
r4 pad_n out_n 1
.ends rx_term

* A shelf: gain 1 at DC rising to about 5.6 (15 dB) above 8 GHz, then a 25 GHz pole.
.subckt ctle in_p in_n out_p out_n boost0 boost1 boost2 ibias vcc vdd vss
bin x vss v = v(in_p)-v(in_n)
r1 x y 560
c1 x y 200f
r2 y vss 100
bbuf z vss v = 5.6*v(y)
r3 z w 100
c3 w vss 64f
bop out_p vss v = v(vcc)-0.25+0.5*v(w)
bon out_n vss v = v(vcc)-0.25-0.5*v(w)
rib ibias vss 5k
.ends ctle

.subckt cml_sampler d_p d_n ck_p ck_n trim0 trim1 trim2 trim3 trim4 trim5 q_p q_n ibias vcc vdd vss
bd dd vss v = v(d_p)-v(d_n)
bc cc vss v = v(ck_p)-v(ck_n)
aad [dd cc] [ddig cdig] sc_adc
aff ddig cdig null null qdig nqdig sc_dff
ada [qdig] [qa] sc_dac
bqp q_p vss v = v(vcc)-0.3+0.3*v(qa)
bqn q_n vss v = v(vcc)-0.3*v(qa)
rib ibias vss 5k
.ends cml_sampler

* q0..q3: four consecutive bits (q0 earliest), registered on the rising edge of an
* internal 2 GHz clock; ckw is that clock inverted, so q changes on ckw's falling edge.
* rst (CMOS at vdd, high in reset) resets the two dividing flip-flops, as the cell's reset does.
* The cell's shared-divider ports (c4 in, c4m and c4s out, shr) are not modelled: each stand-in
* divides its own clock; the c4 nets get 1 Mohm to vss each so that they have a DC path.
.subckt cml_demux4 d_p d_n ck_p ck_n q0_p q0_n q1_p q1_n q2_p q2_n q3_p q3_n ckw_p ckw_n
+ c4_p c4_n c4m_p c4m_n c4s_p c4s_n shr rst ibias vcc vdd vss
rc4p c4_p vss 1meg
rc4n c4_n vss 1meg
rc4mp c4m_p vss 1meg
rc4mn c4m_n vss 1meg
rc4sp c4s_p vss 1meg
rc4sn c4s_n vss 1meg
bd dd vss v = v(d_p)-v(d_n)
bc cc vss v = v(ck_n)-v(ck_p)
br rr vss v = v(rst)-0.5*v(vdd)
aad [dd cc rr] [ddig cfall rdig] sc_adc
* shift register on the falling edge of ck (half a period after the sampler launches)
as0 ddig cfall null null s0 ns0 sc_dff
as1 s0 cfall null null s1 ns1 sc_dff
as2 s1 cfall null null s2 ns2 sc_dff
as3 s2 cfall null null s3 ns3 sc_dff
* divide by four: two toggling flip-flops
ad1 nd1 cfall null rdig d1 nd1 sc_dff
ad2 nd2 nd1 null rdig d2 nd2 sc_dff
ao0 s3 d2 null null o0 no0 sc_dff
ao1 s2 d2 null null o1 no1 sc_dff
ao2 s1 d2 null null o2 no2 sc_dff
ao3 s0 d2 null null o3 no3 sc_dff
ada [o0 o1 o2 o3 nd2] [a0 a1 a2 a3 aw] sc_dac
bq0p q0_p vss v = v(vcc)-0.3+0.3*v(a0)
bq0n q0_n vss v = v(vcc)-0.3*v(a0)
bq1p q1_p vss v = v(vcc)-0.3+0.3*v(a1)
bq1n q1_n vss v = v(vcc)-0.3*v(a1)
bq2p q2_p vss v = v(vcc)-0.3+0.3*v(a2)
bq2n q2_n vss v = v(vcc)-0.3*v(a2)
bq3p q3_p vss v = v(vcc)-0.3+0.3*v(a3)
bq3n q3_n vss v = v(vcc)-0.3*v(a3)
bwp ckw_p vss v = v(vcc)-0.3+0.3*v(aw)
bwn ckw_n vss v = v(vcc)-0.3*v(aw)
rib ibias vss 5k
.ends cml_demux4

.subckt phase_interp i_p i_n q_p q_n code0 code1 code2 code3 code4 code5 out_p out_n ibias vcc vdd vss
bth th vss v = 6.283185307/64*((v(code0)>0.6)+2*(v(code1)>0.6)+4*(v(code2)>0.6)+8*(v(code3)>0.6)+16*(v(code4)>0.6)+32*(v(code5)>0.6))
bmix m vss v = tanh(10*(cos(v(th))*(v(i_p)-v(i_n))+sin(v(th))*(v(q_p)-v(q_n))))
bop out_p vss v = v(vcc)-0.15+0.15*v(m)
bon out_n vss v = v(vcc)-0.15-0.15*v(m)
rib ibias vss 5k
.ends phase_interp

.subckt clk_buf in_p in_n out_p out_n ibias vcc vss
bm m vss v = tanh(10*(v(in_p)-v(in_n)))
r1 m m2 100
c1 m2 vss 50f
bop out_p vss v = v(vcc)-0.15+0.15*v(m2)
bon out_n vss v = v(vcc)-0.15-0.15*v(m2)
rib ibias vss 5k
.ends clk_buf

.subckt cml2cmos in_p in_n out ibias vcc vdd vss
bm m vss v = 0.5*v(vdd)*(1+tanh(30*(v(in_p)-v(in_n))))
r1 m out 500
c1 out vss 10f
rib ibias vss 5k
.ends cml2cmos

.subckt bias ib_ctle ib_samp0 ib_samp1 ib_samp2 ib_samp3 ib_pi0 ib_pi1 ib_clk0 ib_clk1
+ ib_clk2 ib_clk3 ib_demux0 ib_demux1 ib_demux2 ib_demux3 ib_conv0 ib_conv1 ib_conv2
+ ib_conv3 ib_conv4 ib_conv5 ib_conv6 ib_conv7 ib_conv8 ib_conv9 ib_conv10 ib_conv11
+ ib_conv12 ib_conv13 ib_conv14 ib_conv15 ib_conv16 ib_conv17 ib_conv18 ib_conv19 en rst
+ rst_div vcc vdd vss
ren en vss 1meg
rrst rst rst_div 100
.ends bias
