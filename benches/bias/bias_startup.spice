* bias bench (start-up): vdd and vcc ramp from 0 to their corner values in 1 us (en tied
* to vdd through 100 ohm, so the generator is enabled as the supplies come up); all 35
* outputs drive diode-connected w=2u l=1u NMOS through 0 V probes and 20 fF of line. Then
* en falls at 6 us (50 ps edge) and rises again at 8 us with the supplies up: the outputs'
* turn-off and the enable that the lane pays in every run.
*   benches/common/kit.sh run benches/bias/bias_startup.spice CORNER RUNDIR
*   build/bin/obrix-meas stress --devices RUNDIR/devices.txt --raw RUNDIR/stress.raw
* Figures: the time at which the outputs (ib_ctle and ib_conv19 probed) come within 1 % of
* their final value after the ramp ends and after en rises, the peak output current
* (overshoot), the current left 1 us after en falls, the extremes of pb and y, and the
* divider reset hold: rst_div's fall after the ramp and after en rises (rst, the logic's
* div_rst_o, is the complement of en), and its rise after en falls. The
* run also writes devices.txt (ngspice's flattened netlist) and stress.raw (every node
* over the whole run: supply ramp, en low, en high) for obrix-meas stress.
* Time step: at most 0.5 ns, so that a settling of a few ns after en is resolved.

* ---- include
.include header.spice
.include cells/bias.spice

* ---- supplies: vdd ramp of 1 us, then en low from 6 to 8 us
Vvcc vcc 0 PWL(0 0 1u {vcc})
Vvdd vdd 0 PWL(0 0 1u {vdd})
Ven ensrc 0 PWL(0 0 1u {vdd} 6u {vdd} 6.00005u 0 8u 0 8.00005u {vdd})
Ren ensrc en 100
* rst: the logic's div_rst_o, the complement of en (rtl/obrix_ctrl.sv), through 100 ohm
Vrst rstsrc 0 PWL(0 0 6u 0 6.00005u {vdd} 8u {vdd} 8.00005u 0)
Rrst rstsrc rst 100
* rst_div's load: the four demultiplexers' rst inputs (about 0.1 pF each, cells/cml_demux4.spice)
* and the lane's 200 um of line (40 fF)
Crdiv rst_div 0 0.44p

* ---- DUT
X1 ib_ctle_o ib_samp0 ib_samp1 ib_samp2 ib_samp3 ib_pi0 ib_pi1 ib_clk0 ib_clk1 ib_clk2
+ ib_clk3 ib_demux0 ib_demux1 ib_demux2 ib_demux3 ib_conv0 ib_conv1 ib_conv2 ib_conv3
+ ib_conv4 ib_conv5 ib_conv6 ib_conv7 ib_conv8 ib_conv9 ib_conv10 ib_conv11 ib_conv12
+ ib_conv13 ib_conv14 ib_conv15 ib_conv16 ib_conv17 ib_conv18 ib_conv19_o en rst rst_div vcc vdd 0 bias

* ---- loads (two probed)
Vma ib_ctle_o ib_ctle 0
Vmb ib_conv19_o ib_conv19 0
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
XL34 ib_conv19 ib_conv19 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw34 ib_conv19 0 20f

* ---- control
.control
listing e > devices.txt
tran 0.1n 10u 0 0.5n
write stress.raw
let ia = i(vma)
let ib = i(vmb)
* final value of the first start: mean over 5 to 6 us
meas tran ia_fin1 avg ia from=5u to=6u
meas tran ia_fin2 avg ia from=9.5u to=10u
print ia_fin1 ia_fin2
* settling: last time before 6 us (resp. after 8 us) that ia lies outside +-1 %
let n = length(ia)
let k = 0
let tlast1 = 0
let tlast2 = 8u
while k < n
  if time[k] < 6u
    if abs(ia[k]-ia_fin1) > 0.01*ia_fin1
      let tlast1 = time[k]
    end
  end
  if time[k] >= 8u
    if abs(ia[k]-ia_fin2) > 0.01*ia_fin2
      let tlast2 = time[k]
    end
  end
  let k = k + 1
end
let t_settle_from_ramp_end = tlast1 - 1u
let t_settle_from_en = tlast2 - 8u
print t_settle_from_ramp_end t_settle_from_en
let ipk = vecmax(ia)
let ipkb = vecmax(ib)
print ipk ipkb
meas tran ioff7 find ia at=7u
meas tran ib_fin1 avg ib from=5u to=6u
* extremes of the inner nodes over the whole run (all nodes lie between vss and vdd)
* the divider reset's hold: rst_div's fall through 0.55 V after the ramp ends and after en
* rises (the release), its rise after en falls (the edge itself is not resolved at this
* deck's 0.5 ns step: the lane bench's run has it)
meas tran trdiv_ramp when v(rst_div)=0.55 fall=1
meas tran trdiv_en when v(rst_div)=0.55 fall=1 td=8u
meas tran trdiv_off when v(rst_div)=0.55 rise=1 td=6u
let t_release_from_ramp_end = trdiv_ramp - 1u
let t_release_from_en = trdiv_en - 8u
let t_hold_from_en_fall = trdiv_off - 6u
print t_release_from_ramp_end t_release_from_en t_hold_from_en_fall
let pbmin = vecmin(v(x1.pb))
let pbmax = vecmax(v(x1.pb))
let ymax = vecmax(v(x1.y))
print pbmin pbmax ymax
.endc
.end
