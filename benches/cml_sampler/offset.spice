* cml_sampler bench: input-referred offset at trim codes 0, 31, 32, 33, 63
*
* Binary search (12 steps over +-150 mV, 0.07 mV resolution) of the DC differential input
* vid = d_p - d_n at which q flips. Each step is a fresh 0.62 ns transient: the input sits
* at the opposite of the searched side (-sgn*50 mV) at the operating point and over the
* edges at 0..375 ps (so the latch and its self-heating start from a long run of the
* opposite bit), steps to vid at 0.43-0.44 ns, is sampled at the clock edge at 0.5 ns and
* q is read at 0.61 ns. The search is made twice, after a run of zeros (threshold
* th_up) and after a run of ones (th_dn); the offset is their mean, the hysteresis half
* their difference. Data and clock through 50 ohm a side; clock 8 GHz sine, 0.3 V peak
* to peak a side; input common mode vcc-0.25 V; q loaded with 35 fF a side.
* Sign: the offset here is the value of d_p - d_n at which q flips (minus the input-referred
* offset of docs/model.md); a higher code moves it down (more ones at zero input), so
* trim_up_mv below is negative and trim_down_mv positive in this sign.
* Run: benches/common/kit.sh run benches/cml_sampler/offset.spice CORNER RUNDIR [SEED]
.include header.spice
.include cells/cml_sampler.spice
.param vcm={vcc-0.25} ckcm={vcc-0.2} ack=0.3
VCC vcc 0 {vcc}
VDD vdd 0 {vdd}
IB vdd ibias 100u
VCM vm 0 {vcm}
VDP sdp vm PWL(0 -0.025 0.43n -0.025 0.44n 0)
VDN sdn vm PWL(0 0.025 0.43n 0.025 0.44n 0)
RDP sdp d_p 50
RDN sdn d_n 50
VCP sckp 0 SIN({ckcm} {ack/2} 8G 0 0 0)
VCN sckn 0 SIN({ckcm} {ack/2} 8G 0 0 180)
RCP sckp ck_p 50
RCN sckn ck_n 50
VT0 trim0 0 DC 0
VT1 trim1 0 DC 0
VT2 trim2 0 DC 0
VT3 trim3 0 DC 0
VT4 trim4 0 DC 0
VT5 trim5 0 DC 0
XS d_p d_n ck_p ck_n trim0 trim1 trim2 trim3 trim4 trim5 q_p q_n ibias vcc vdd 0 cml_sampler
CLP q_p 0 35f
CLN q_n 0 35f
.control
option rshunt=1e10
op
let vddv = v(vdd)
set vddv = "$&vddv"
set nfail = 0
foreach code 0 31 32 33 63
  set c = $code
  foreach b 0 1 2 3 4 5
    let lvl = ($c - 2 * floor($c / 2)) * $vddv
    alter vt$b dc = $&lvl
    let cn = floor($c / 2)
    set c = "$&cn"
  end
  foreach pre -0.05 0.05
    set lo = -0.15
    set hi = 0.15
    foreach k 1 2 3 4 5 6 7 8 9 10 11 12
      let mid = ($lo + $hi) / 2
      let hp = $pre / 2
      let hx = mid / 2
      let nhp = -hp
      let nhx = -hx
      alter @vdp[pwl] = [ 0 $&hp 0.43e-9 $&hp 0.44e-9 $&hx ]
      alter @vdn[pwl] = [ 0 $&nhp 0.43e-9 $&nhp 0.44e-9 $&nhx ]
      set mid = "$&mid"
      tran 1p 0.62n
      let qdv = v(q_p) - v(q_n)
      let qd = 0
      meas tran qd find qdv at=0.61n
      if qd = 0
        let nf = $nfail + 1
        set nfail = "$&nf"
      end
      if qd > 0
        set hi = $mid
      else
        set lo = $mid
      end
    end
    let th = 1000 * ($lo + $hi) / 2
    if $pre < 0
      set thup = "$&th"
    else
      set thdn = "$&th"
    end
  end
  let off = ($thup + $thdn) / 2
  let hys = ($thup - $thdn) / 2
  set off$code = "$&off"
  echo "RESULT code $code: th_up $thup mV, th_dn $thdn mV, offset $&off mV, hysteresis +-$&hys mV"
end
let up = $off63 - $off32
let dn = $off0 - $off32
let lsb = ($off33 - $off31) / 2
echo "RESULT trim_up_mv (63 vs 32) $&up, trim_down_mv (0 vs 32) $&dn, LSB at the middle $&lsb mV"
echo "RESULT failed measures: $nfail"
.endc
.end
