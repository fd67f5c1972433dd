* cml_sampler bench: small-signal input capacitance of the d and ck pins
*
* AC analysis at an operating point with a decided input: d common mode vcc-0.25 V with
* d_p - d_n = +0.2 V (d_p's data transistor conducting, d_n's nearly off), both clock
* pins at vcc-0.2 V. The clock reaches the clock pairs through coupling capacitors, so at
* DC both halves of each latch conduct (the mid-state between tracking and latching); a
* balanced input would leave the latches at their metastable point, where the
* small-signal admittance has no meaning, hence the decided input. Each pin is driven by
* an ideal AC source in turn (the other pins AC-grounded through their DC sources); the
* input capacitance is Im(Y)/w and the parallel resistance 1/Re(Y), per pin, at 2 and
* 8 GHz. Trim code 32, q loaded with 35 fF a side.
* Run: benches/common/kit.sh run benches/cml_sampler/cin.spice CORNER RUNDIR
.include header.spice
.include cells/cml_sampler.spice
.param vcm={vcc-0.25} ckcm={vcc-0.2}
VCC vcc 0 {vcc}
VDD vdd 0 {vdd}
IB vdd ibias 100u
VDP d_p 0 DC {vcm+0.1} AC 0
VDN d_n 0 DC {vcm-0.1} AC 0
VCP ck_p 0 DC {ckcm} AC 0
VCN ck_n 0 DC {ckcm} AC 0
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 0
VT4 trim4 0 0
VT5 trim5 0 {vdd}
XS d_p d_n ck_p ck_n trim0 trim1 trim2 trim3 trim4 trim5 q_p q_n ibias vcc vdd 0 cml_sampler
CLP q_p 0 35f
CLN q_n 0 35f
.control
option rshunt=1e10
foreach pin 1 2 3 4
  alter vdp ac = 0
  alter vdn ac = 0
  alter vcp ac = 0
  alter vcn ac = 0
  if $pin = 1
    alter vdp ac = 1
  end
  if $pin = 2
    alter vdn ac = 1
  end
  if $pin = 3
    alter vcp ac = 1
  end
  if $pin = 4
    alter vcn ac = 1
  end
  ac lin 4 2e9 8e9
  if $pin = 1
    let y = -i(vdp)
  end
  if $pin = 2
    let y = -i(vdn)
  end
  if $pin = 3
    let y = -i(vcp)
  end
  if $pin = 4
    let y = -i(vcn)
  end
  let cin = 1e15 * imag(y) / (2 * pi * frequency)
  let rin = 1 / real(y)
  let c2 = cin[0]
  let c8 = cin[3]
  let r8 = rin[3]
  echo "RESULT pin $pin (1 d_p, 2 d_n, 3 ck_p, 4 ck_n): Cin $&c2 fF at 2 GHz, $&c8 fF at 8 GHz; parallel R $&r8 ohm at 8 GHz"
end
.endc
.end
