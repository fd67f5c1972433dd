* cml_sampler bench: setup and hold window (aperture) and clock-to-q against data timing
*
* 26 trials, one every 500 ps: trial i has its test clock edge at 1.0 ns + i*0.5 ns and
* one data transition at tau_i = -30, -28, ..., +20 ps from that edge (negative: data
* earlier than the clock), alternating in direction so that both latches see balanced
* activity. Data 0.3 V a side (d_p - d_n = +-0.3 V), 20 ps linear edges, common mode
* vcc-0.25 V; clock 8 GHz sine 0.3 V a side at vcc-0.2 V; 50 ohm a side for both; q
* loaded with 35 fF a side; code 32. tau is measured at the cell's pins (d_p - d_n zero
* crossing minus ck_p - ck_n zero crossing). Captured new: q crosses zero within 120 ps of
* the test edge (clock-to-q recorded). Captured old: q keeps the old sign (its smallest
* magnitude in that window over its value at the edge is recorded as the disturbance).
* Setup time: the data lead (-tau) at the latest trial that, with all earlier ones,
* captures the new bit with clock-to-q within 10 % of trial 0's. Hold time: the data lag
* (tau) at the earliest trial that, with all later ones, keeps the old bit with a dip of
* q no more than 10 % of its value deeper than in the last trial (tau = +20 ps, where the
* dip is the output's own ripple). Aperture = setup + hold (2 ps steps).
* Run: benches/common/kit.sh run benches/cml_sampler/aperture.spice CORNER RUNDIR
.include header.spice
.include cells/cml_sampler.spice
.param vcm={vcc-0.25} sw=0.3 ckcm={vcc-0.2} ack=0.3
VCC vcc 0 {vcc}
VDD vdd 0 {vdd}
IB vdd ibias 100u
VDP sdp 0 PWL(0.0p {vcm+sw/2} 960.0p {vcm+sw/2} 980.0p {vcm-sw/2} 1462.0p {vcm-sw/2} 1482.0p {vcm+sw/2} 1964.0p {vcm+sw/2} 1984.0p {vcm-sw/2} 2466.0p {vcm-sw/2} 2486.0p {vcm+sw/2} 2968.0p {vcm+sw/2} 2988.0p {vcm-sw/2} 3470.0p {vcm-sw/2} 3490.0p {vcm+sw/2} 3972.0p {vcm+sw/2} 3992.0p {vcm-sw/2} 4474.0p {vcm-sw/2} 4494.0p {vcm+sw/2} 4976.0p {vcm+sw/2} 4996.0p {vcm-sw/2} 5478.0p {vcm-sw/2} 5498.0p {vcm+sw/2} 5980.0p {vcm+sw/2} 6000.0p {vcm-sw/2} 6482.0p {vcm-sw/2} 6502.0p {vcm+sw/2} 6984.0p {vcm+sw/2} 7004.0p {vcm-sw/2} 7486.0p {vcm-sw/2} 7506.0p {vcm+sw/2} 7988.0p {vcm+sw/2} 8008.0p {vcm-sw/2} 8490.0p {vcm-sw/2} 8510.0p {vcm+sw/2} 8992.0p {vcm+sw/2} 9012.0p {vcm-sw/2} 9494.0p {vcm-sw/2} 9514.0p {vcm+sw/2} 9996.0p {vcm+sw/2} 10016.0p {vcm-sw/2} 10498.0p {vcm-sw/2} 10518.0p {vcm+sw/2} 11000.0p {vcm+sw/2} 11020.0p {vcm-sw/2} 11502.0p {vcm-sw/2} 11522.0p {vcm+sw/2} 12004.0p {vcm+sw/2} 12024.0p {vcm-sw/2} 12506.0p {vcm-sw/2} 12526.0p {vcm+sw/2} 13008.0p {vcm+sw/2} 13028.0p {vcm-sw/2} 13510.0p {vcm-sw/2} 13530.0p {vcm+sw/2})
VDN sdn 0 PWL(0.0p {vcm-sw/2} 960.0p {vcm-sw/2} 980.0p {vcm+sw/2} 1462.0p {vcm+sw/2} 1482.0p {vcm-sw/2} 1964.0p {vcm-sw/2} 1984.0p {vcm+sw/2} 2466.0p {vcm+sw/2} 2486.0p {vcm-sw/2} 2968.0p {vcm-sw/2} 2988.0p {vcm+sw/2} 3470.0p {vcm+sw/2} 3490.0p {vcm-sw/2} 3972.0p {vcm-sw/2} 3992.0p {vcm+sw/2} 4474.0p {vcm+sw/2} 4494.0p {vcm-sw/2} 4976.0p {vcm-sw/2} 4996.0p {vcm+sw/2} 5478.0p {vcm+sw/2} 5498.0p {vcm-sw/2} 5980.0p {vcm-sw/2} 6000.0p {vcm+sw/2} 6482.0p {vcm+sw/2} 6502.0p {vcm-sw/2} 6984.0p {vcm-sw/2} 7004.0p {vcm+sw/2} 7486.0p {vcm+sw/2} 7506.0p {vcm-sw/2} 7988.0p {vcm-sw/2} 8008.0p {vcm+sw/2} 8490.0p {vcm+sw/2} 8510.0p {vcm-sw/2} 8992.0p {vcm-sw/2} 9012.0p {vcm+sw/2} 9494.0p {vcm+sw/2} 9514.0p {vcm-sw/2} 9996.0p {vcm-sw/2} 10016.0p {vcm+sw/2} 10498.0p {vcm+sw/2} 10518.0p {vcm-sw/2} 11000.0p {vcm-sw/2} 11020.0p {vcm+sw/2} 11502.0p {vcm+sw/2} 11522.0p {vcm-sw/2} 12004.0p {vcm-sw/2} 12024.0p {vcm+sw/2} 12506.0p {vcm+sw/2} 12526.0p {vcm-sw/2} 13008.0p {vcm-sw/2} 13028.0p {vcm+sw/2} 13510.0p {vcm+sw/2} 13530.0p {vcm-sw/2})
RDP sdp d_p 50
RDN sdn d_n 50
VCP sckp 0 SIN({ckcm} {ack/2} 8G 0 0 0)
VCN sckn 0 SIN({ckcm} {ack/2} 8G 0 0 180)
RCP sckp ck_p 50
RCN sckn ck_n 50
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
* trial i: tau_i = -30 ps + i*2 ps, i = 0..25 (as written into the PWL above)
let ntr = 26
tran 0.5p 14n
let qdv = v(q_p) - v(q_n)
let ckv = v(ck_p) - v(ck_n)
let ddv = v(d_p) - v(d_n)
let tauv = 0 * vector(ntr)
let capv = 0 * vector(ntr)
let tcqv = 0 * vector(ntr)
let glv = 0 * vector(ntr)
set nfail = 0
let i = 0
while i < ntr
  let tt = 1.0e-9 + 0.5e-9 * i
  let tf = tt - 40e-12
  let te = -1
  meas tran te when ckv=0 rise=1 from=$&tf
  let tf2 = tt - 45e-12
  let tdx = -1
  meas tran tdx when ddv=0 cross=1 from=$&tf2
  if te < 0
    let nf = $nfail + 1
    set nfail = "$&nf"
  end
  if tdx < 0
    let nf = $nfail + 1
    set nfail = "$&nf"
  end
  let tauv[i] = tdx - te
  let exo = 1 - 2 * (i - 2 * floor(i / 2))
  let qs = qdv * exo
  let tw = te + 120e-12
  let tq = -1
  meas tran tq when qdv=0 cross=1 from=$&te
  let q0 = 0
  meas tran q0 find qs at=$&te
  if tq > te
    if tq < tw
      let capv[i] = 1
      let tcqv[i] = tq - te
    end
  end
  if capv[i] = 0
    let qx = 0
    meas tran qx min qs from=$&te to=$&tw
    let glv[i] = qx / q0
  end
  let a1 = 1e12 * tauv[i]
  let a2 = 1e12 * tcqv[i]
  let a3 = glv[i]
  let a4 = capv[i]
  echo "trial tau $&a1 ps: captured_new $&a4 clock-to-q $&a2 ps, old-bit q kept at $&a3 of its value"
  let i = i + 1
end
let tnom = tcqv[0]
let isu = -1
let i = 0
let ok = 1
while i < ntr
  if ok = 1
    if capv[i] = 1
      if tcqv[i] <= 1.1 * tnom
        let isu = i
      else
        let ok = 0
      end
    else
      let ok = 0
    end
  end
  let i = i + 1
end
let iho = -1
let gref = glv[ntr - 1]
let i = ntr - 1
let ok = 1
while i >= 0
  if ok = 1
    if capv[i] = 0
      if glv[i] >= gref - 0.1
        let iho = i
      else
        let ok = 0
      end
    else
      let ok = 0
    end
  end
  let i = i - 1
end
let tn = 1e12 * tnom
echo "RESULT clock-to-q with early data $&tn ps"
if isu < 0
  echo "RESULT setup not found: trial 0 already fails"
else
  if iho < 0
    echo "RESULT hold not found: the last trial already fails"
  else
    let tsu = -1e12 * tauv[isu]
    let tho = 1e12 * tauv[iho]
    let ap = tsu + tho
    echo "RESULT setup $&tsu ps, hold $&tho ps, aperture $&ap ps (failed measures $nfail)"
  end
end
.endc
.end
