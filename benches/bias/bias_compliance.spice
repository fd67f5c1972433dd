* bias bench (compliance): one output (ib_conv19) forced from 0.3 to 0.9 V while the
* other 34 drive their diode-connected w=2u l=1u NMOS; first at the corner's vdd, then at
* vdd = 1.14 V (the contract's compliance condition). Figures: the forced output's current
* at 0.3, 0.6 and 0.9 V and its least and largest value over the sweep; the current of a
* diode-loaded output (ib_ctle, through a 0 V probe) for reference.

* ---- include
.include header.spice
.include cells/bias.spice

* ---- supplies and enable
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Ven ensrc 0 {vdd}
Ren ensrc en 100

* ---- DUT
X1 ib_ctle_o ib_samp0 ib_samp1 ib_samp2 ib_samp3 ib_pi0 ib_pi1 ib_clk0 ib_clk1 ib_clk2
+ ib_clk3 ib_demux0 ib_demux1 ib_demux2 ib_demux3 ib_conv0 ib_conv1 ib_conv2 ib_conv3
+ ib_conv4 ib_conv5 ib_conv6 ib_conv7 ib_conv8 ib_conv9 ib_conv10 ib_conv11 ib_conv12
+ ib_conv13 ib_conv14 ib_conv15 ib_conv16 ib_conv17 ib_conv18 ib_conv19 en 0 rdiv vcc vdd 0
+ bias

* ---- loads
Vmref ib_ctle_o ib_ctle 0
XL0 ib_ctle ib_ctle 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw0 ib_ctle 0 20f
XL1 ib_samp0 ib_samp0 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw1 ib_samp0 0 20f
XL2 ib_samp1 ib_samp1 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw2 ib_samp1 0 20f
XL3 ib_samp2 ib_samp2 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw3 ib_samp2 0 20f
XL4 ib_samp3 ib_samp3 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw4 ib_samp3 0 20f
XL5 ib_pi0 ib_pi0 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw5 ib_pi0 0 20f
XL6 ib_pi1 ib_pi1 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw6 ib_pi1 0 20f
XL7 ib_clk0 ib_clk0 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw7 ib_clk0 0 20f
XL8 ib_clk1 ib_clk1 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw8 ib_clk1 0 20f
XL9 ib_clk2 ib_clk2 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw9 ib_clk2 0 20f
XL10 ib_clk3 ib_clk3 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw10 ib_clk3 0 20f
XL11 ib_demux0 ib_demux0 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw11 ib_demux0 0 20f
XL12 ib_demux1 ib_demux1 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw12 ib_demux1 0 20f
XL13 ib_demux2 ib_demux2 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw13 ib_demux2 0 20f
XL14 ib_demux3 ib_demux3 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw14 ib_demux3 0 20f
XL15 ib_conv0 ib_conv0 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw15 ib_conv0 0 20f
XL16 ib_conv1 ib_conv1 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw16 ib_conv1 0 20f
XL17 ib_conv2 ib_conv2 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw17 ib_conv2 0 20f
XL18 ib_conv3 ib_conv3 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw18 ib_conv3 0 20f
XL19 ib_conv4 ib_conv4 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw19 ib_conv4 0 20f
XL20 ib_conv5 ib_conv5 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw20 ib_conv5 0 20f
XL21 ib_conv6 ib_conv6 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw21 ib_conv6 0 20f
XL22 ib_conv7 ib_conv7 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw22 ib_conv7 0 20f
XL23 ib_conv8 ib_conv8 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw23 ib_conv8 0 20f
XL24 ib_conv9 ib_conv9 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw24 ib_conv9 0 20f
XL25 ib_conv10 ib_conv10 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw25 ib_conv10 0 20f
XL26 ib_conv11 ib_conv11 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw26 ib_conv11 0 20f
XL27 ib_conv12 ib_conv12 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw27 ib_conv12 0 20f
XL28 ib_conv13 ib_conv13 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw28 ib_conv13 0 20f
XL29 ib_conv14 ib_conv14 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw29 ib_conv14 0 20f
XL30 ib_conv15 ib_conv15 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw30 ib_conv15 0 20f
XL31 ib_conv16 ib_conv16 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw31 ib_conv16 0 20f
XL32 ib_conv17 ib_conv17 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw32 ib_conv17 0 20f
XL33 ib_conv18 ib_conv18 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw33 ib_conv18 0 20f
Vc19 ib_conv19 0 0.6

* ---- control
.control
op
let iref = i(vmref)
print iref
dc vc19 0.3 0.9 0.01
let ic = i(vc19)
let ic03 = ic[0]
let ic06 = ic[30]
let ic09 = ic[60]
let icmin = vecmin(ic)
let icmax = vecmax(ic)
print ic03 ic06 ic09 icmin icmax
* ---- the same at vdd = 1.14 V (the enable follows vdd)
alter vvdd dc = 1.14
alter ven dc = 1.14
op
let iref = i(vmref)
print iref
dc vc19 0.3 0.9 0.01
let ic = i(vc19)
let ic03 = ic[0]
let ic06 = ic[30]
let ic09 = ic[60]
let icmin = vecmin(ic)
let icmax = vecmax(ic)
print ic03 ic06 ic09 icmin icmax
.endc
.end
