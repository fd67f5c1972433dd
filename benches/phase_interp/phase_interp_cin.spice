* phase_interp input capacitance: small-signal admittance of the i inputs at 8 GHz,
* driven differentially about the common mode that a clk_buf output has (vcc-0.2 V), with
* the q inputs held at that common mode and the output loaded by a clk_buf plus 20 fF of
* wire a side. Codes 0 (all 16 units on the I pairs), 8 (half) and 16 (none).
* Run: benches/common/kit.sh run benches/phase_interp/phase_interp_cin.spice CORNER RUNDIR
.include header.spice
.include cells/clk_buf.spice
.include cells/phase_interp.spice
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
ibp 0 ibp 100u
ibo 0 ibo 100u
vip ip 0 dc {vcc-0.2} ac 0.5
vin in 0 dc {vcc-0.2} ac 0.5 180
vq q 0 dc {vcc-0.2}
xp ip in q q c0 0 0 c3 c4 0 p_p p_n ibp vcc vdd 0 phase_interp
vc0 c0 0 dc 0
vc3 c3 0 dc 0
vc4 c4 0 dc 0
cwp p_p 0 20f
cwn p_n 0 20f
xo p_p p_n o_p o_n ibo vcc 0 clk_buf
clp o_p 0 160f
cln o_n 0 160f
.control
set noaskquit
* 1e12 ohm from every node to ground: without it the operating point of this deck (ideal
* sources straight on the bases) fails at slow (docs/notes/phase_interp-cin-op.md)
option rshunt=1e12
echo "---- phase_interp i input, small signal at 8 GHz, differential drive, per side (F)"
let vddv = @vvdd[dc]
* code 0
ac lin 1 8e9 8e9
let cin_code0 = imag(-i(vip))/(2*pi*8e9*0.5)
echo "cin_code0 = $&cin_code0"
* code 8 (code3 high)
alter vc3 dc = $&vddv
ac lin 1 8e9 8e9
let cin_code8 = imag(-i(vip))/(2*pi*8e9*0.5)
echo "cin_code8 = $&cin_code8"
* code 16 (code4 high, code3 low)
alter vc3 dc = 0
alter vc4 dc = $&vddv
ac lin 1 8e9 8e9
let cin_code16 = imag(-i(vip))/(2*pi*8e9*0.5)
echo "cin_code16 = $&cin_code16"
.endc
.end
