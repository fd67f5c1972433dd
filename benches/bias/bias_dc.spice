* bias bench (DC): the 35 outputs of cells/bias.spice at one corner. Every output
* drives a block's reference, a diode-connected sg13_lv_nmos w=2u l=1u, through a 0 V probe
* and 20 fF of line (levels/lane.spice's estimate).
* Figures: every output current (mean, least, largest, spread), I times the measured
* resistance of a probe rppd at the same corner and temperature (the CML-swing product;
* normalise by the typ run), I times the corner's rppd sheet resistance over 260 ohm,
* supply current, the inner nodes, and then en low: every output current, the supply
* current and the inner nodes (no gate left floating).
* Compliance (0.3 to 0.9 V) is benches/bias/bias_compliance.spice.

* ---- include
.include header.spice
.include cells/bias.spice

* ---- supplies and enable (vdd-level CMOS through 100 ohm)
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Ven ensrc 0 {vdd}
Ren ensrc en 100

* ---- DUT
X1 ib_ctle ib_samp0 ib_samp1 ib_samp2 ib_samp3 ib_pi0 ib_pi1 ib_clk0 ib_clk1 ib_clk2
+ ib_clk3 ib_demux0 ib_demux1 ib_demux2 ib_demux3 ib_conv0 ib_conv1 ib_conv2 ib_conv3
+ ib_conv4 ib_conv5 ib_conv6 ib_conv7 ib_conv8 ib_conv9 ib_conv10 ib_conv11 ib_conv12
+ ib_conv13 ib_conv14 ib_conv15 ib_conv16 ib_conv17 ib_conv18 ib_conv19 en 0 rdiv vcc vdd 0
+ bias

* ---- loads: a block's reference diode per output, through a 0 V probe
Vm0 ib_ctle l0 0
XL0 l0 l0 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw0 ib_ctle 0 20f
Vm1 ib_samp0 l1 0
XL1 l1 l1 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw1 ib_samp0 0 20f
Vm2 ib_samp1 l2 0
XL2 l2 l2 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw2 ib_samp1 0 20f
Vm3 ib_samp2 l3 0
XL3 l3 l3 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw3 ib_samp2 0 20f
Vm4 ib_samp3 l4 0
XL4 l4 l4 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw4 ib_samp3 0 20f
Vm5 ib_pi0 l5 0
XL5 l5 l5 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw5 ib_pi0 0 20f
Vm6 ib_pi1 l6 0
XL6 l6 l6 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw6 ib_pi1 0 20f
Vm7 ib_clk0 l7 0
XL7 l7 l7 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw7 ib_clk0 0 20f
Vm8 ib_clk1 l8 0
XL8 l8 l8 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw8 ib_clk1 0 20f
Vm9 ib_clk2 l9 0
XL9 l9 l9 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw9 ib_clk2 0 20f
Vm10 ib_clk3 l10 0
XL10 l10 l10 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw10 ib_clk3 0 20f
Vm11 ib_demux0 l11 0
XL11 l11 l11 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw11 ib_demux0 0 20f
Vm12 ib_demux1 l12 0
XL12 l12 l12 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw12 ib_demux1 0 20f
Vm13 ib_demux2 l13 0
XL13 l13 l13 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw13 ib_demux2 0 20f
Vm14 ib_demux3 l14 0
XL14 l14 l14 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw14 ib_demux3 0 20f
Vm15 ib_conv0 l15 0
XL15 l15 l15 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw15 ib_conv0 0 20f
Vm16 ib_conv1 l16 0
XL16 l16 l16 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw16 ib_conv1 0 20f
Vm17 ib_conv2 l17 0
XL17 l17 l17 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw17 ib_conv2 0 20f
Vm18 ib_conv3 l18 0
XL18 l18 l18 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw18 ib_conv3 0 20f
Vm19 ib_conv4 l19 0
XL19 l19 l19 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw19 ib_conv4 0 20f
Vm20 ib_conv5 l20 0
XL20 l20 l20 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw20 ib_conv5 0 20f
Vm21 ib_conv6 l21 0
XL21 l21 l21 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw21 ib_conv6 0 20f
Vm22 ib_conv7 l22 0
XL22 l22 l22 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw22 ib_conv7 0 20f
Vm23 ib_conv8 l23 0
XL23 l23 l23 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw23 ib_conv8 0 20f
Vm24 ib_conv9 l24 0
XL24 l24 l24 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw24 ib_conv9 0 20f
Vm25 ib_conv10 l25 0
XL25 l25 l25 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw25 ib_conv10 0 20f
Vm26 ib_conv11 l26 0
XL26 l26 l26 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw26 ib_conv11 0 20f
Vm27 ib_conv12 l27 0
XL27 l27 l27 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw27 ib_conv12 0 20f
Vm28 ib_conv13 l28 0
XL28 l28 l28 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw28 ib_conv13 0 20f
Vm29 ib_conv14 l29 0
XL29 l29 l29 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw29 ib_conv14 0 20f
Vm30 ib_conv15 l30 0
XL30 l30 l30 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw30 ib_conv15 0 20f
Vm31 ib_conv16 l31 0
XL31 l31 l31 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw31 ib_conv16 0 20f
Vm32 ib_conv17 l32 0
XL32 l32 l32 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw32 ib_conv17 0 20f
Vm33 ib_conv18 l33 0
XL33 l33 l33 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw33 ib_conv18 0 20f
Vc19 ib_conv19 l34 0
XL34 l34 l34 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw34 ib_conv19 0 20f

* ---- probe rppd, the geometry of a CML load (w=2u l=4u, 552 ohm at typ), at the same
* ---- corner and temperature; fed 100 uA by an ideal source
Iprobe 0 rp 100u
XRP rp 0 0 rppd w=2u l=4u b=0
* ---- the corner's sheet resistance as a number (the kit's rsh_rppd parameter)
Vrsh rsh 0 {rsh_rppd}

* ---- control
.control
op
let iout = vector(34)
let iout[0] = i(vm0)
let iout[1] = i(vm1)
let iout[2] = i(vm2)
let iout[3] = i(vm3)
let iout[4] = i(vm4)
let iout[5] = i(vm5)
let iout[6] = i(vm6)
let iout[7] = i(vm7)
let iout[8] = i(vm8)
let iout[9] = i(vm9)
let iout[10] = i(vm10)
let iout[11] = i(vm11)
let iout[12] = i(vm12)
let iout[13] = i(vm13)
let iout[14] = i(vm14)
let iout[15] = i(vm15)
let iout[16] = i(vm16)
let iout[17] = i(vm17)
let iout[18] = i(vm18)
let iout[19] = i(vm19)
let iout[20] = i(vm20)
let iout[21] = i(vm21)
let iout[22] = i(vm22)
let iout[23] = i(vm23)
let iout[24] = i(vm24)
let iout[25] = i(vm25)
let iout[26] = i(vm26)
let iout[27] = i(vm27)
let iout[28] = i(vm28)
let iout[29] = i(vm29)
let iout[30] = i(vm30)
let iout[31] = i(vm31)
let iout[32] = i(vm32)
let iout[33] = i(vm33)
let iout34 = i(vc19)
let imean = (mean(iout)*34 + iout34)/35
let imin = vecmin(iout)
let imax = vecmax(iout)
if iout34 < imin
  let imin = iout34
end
if iout34 > imax
  let imax = iout34
end
print imean imin imax iout34
let spread_pct = 100*(imax-imin)/imean
print spread_pct
let rprobe = v(rp)/100u
let swing_prod = imean*rprobe
let rsh_prod = imean*v(rsh)/260
print rprobe swing_prod rsh_prod
let ivdd = -i(vvdd)
let ivcc = -i(vvcc)
print ivdd ivcc
echo "nodes: pb pc nbn nse va ym y t m s, and the load voltage range"
print v(x1.pb) v(x1.pc) v(x1.nbn) v(x1.nse) v(x1.va) v(x1.ym) v(x1.y) v(x1.t) v(x1.m) v(x1.s)
print v(ib_ctle) v(ib_conv0)
let vsd_ref = v(vdd)-v(x1.y)
let vsd_out = v(vdd)-v(ib_ctle)
print vsd_ref vsd_out
* ---- en low
alter ven dc = 0
op
let ioff = vector(34)
let ioff[0] = i(vm0)
let ioff[1] = i(vm1)
let ioff[2] = i(vm2)
let ioff[3] = i(vm3)
let ioff[4] = i(vm4)
let ioff[5] = i(vm5)
let ioff[6] = i(vm6)
let ioff[7] = i(vm7)
let ioff[8] = i(vm8)
let ioff[9] = i(vm9)
let ioff[10] = i(vm10)
let ioff[11] = i(vm11)
let ioff[12] = i(vm12)
let ioff[13] = i(vm13)
let ioff[14] = i(vm14)
let ioff[15] = i(vm15)
let ioff[16] = i(vm16)
let ioff[17] = i(vm17)
let ioff[18] = i(vm18)
let ioff[19] = i(vm19)
let ioff[20] = i(vm20)
let ioff[21] = i(vm21)
let ioff[22] = i(vm22)
let ioff[23] = i(vm23)
let ioff[24] = i(vm24)
let ioff[25] = i(vm25)
let ioff[26] = i(vm26)
let ioff[27] = i(vm27)
let ioff[28] = i(vm28)
let ioff[29] = i(vm29)
let ioff[30] = i(vm30)
let ioff[31] = i(vm31)
let ioff[32] = i(vm32)
let ioff[33] = i(vm33)
let ioff_max = vecmax(abs(ioff))
let ioff34 = abs(i(vc19))
print ioff_max ioff34
let ivdd_off = -i(vvdd)
print ivdd_off
echo "en low nodes: pb pc nbn nse va ym y t m nb s"
print v(x1.pb) v(x1.pc) v(x1.nbn) v(x1.nse) v(x1.va) v(x1.ym) v(x1.y) v(x1.t) v(x1.m) v(x1.nb) v(x1.s)
.endc
.end
