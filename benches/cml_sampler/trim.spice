* cml_sampler bench: raw offset at code 32 and the trim code that cancels it
*
* Meant for mismatch runs (kit.sh ... SEED): the offsets of one sample are measured and
* trimmed in one ngspice session, so that every step sees the same mismatch draw.
* The offset at a code is measured as in offset.spice: binary search (10 steps over
* +-100 mV, 0.2 mV resolution) of the DC differential input
* vid = d_p - d_n at which q flips. Each step is a fresh 0.62 ns transient: the input sits
* at the opposite of the searched side (-sgn*50 mV) at the operating point and over the
* edges at 0..375 ps (so the latch and its self-heating start from a long run of the
* opposite bit), steps to vid at 0.43-0.44 ns, is sampled at the clock edge at 0.5 ns and
* q is read at 0.61 ns. The search is made twice, after a run of zeros (threshold
* th_up) and after a run of ones (th_dn); the offset is their mean, the hysteresis half
* their difference. The code search is a binary search for the largest code whose offset
* is at or above zero (the threshold falls as the code rises), then the better of it and
* the next code is kept; a sample whose offset lies outside the trim range is reported. Data and clock through 50 ohm a side; clock 8 GHz sine, 0.3 V peak
* to peak a side; input common mode vcc-0.25 V; q loaded with 35 fF a side.
* Sign: the offset here is the value of d_p - d_n at which q flips (minus the input-referred
* offset of docs/model.md); a higher code moves it down (more ones at zero input).
* Run: benches/common/kit.sh run benches/cml_sampler/trim.spice CORNER RUNDIR SEED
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
set lo = 0
set hi = 63
set step = 0
* codes visited: 32 first (the raw offset), then the bisection, then the two ends
foreach it 1 2 3 4 5 6 7 8 9 10
  if $it = 1
    set code = 32
  end
  if $it > 1
    if $it < 9
      let d = $hi - $lo
      if d > 1
        let cm = floor(($lo + $hi) / 2)
        set code = "$&cm"
      else
        set code = -1
      end
    end
  end
  if $it = 9
    set code = $lo
  end
  if $it = 10
    set code = $hi
  end
  if $code >= 0
    set c = $code
    foreach b 0 1 2 3 4 5
      let lvl = ($c - 2 * floor($c / 2)) * $vddv
      alter vt$b dc = $&lvl
      let cn = floor($c / 2)
      set c = "$&cn"
    end
    foreach pre -0.05 0.05
      set vlo = -0.1
      set vhi = 0.1
      foreach k 1 2 3 4 5 6 7 8 9 10
        let mid = ($vlo + $vhi) / 2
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
          set vhi = $mid
        else
          set vlo = $mid
        end
      end
      let th = 1000 * ($vlo + $vhi) / 2
      if $pre < 0
        set thup = "$&th"
      else
        set thdn = "$&th"
      end
    end
    let off = ($thup + $thdn) / 2
    let hys = ($thup - $thdn) / 2
    echo "step code $code: offset $&off mV (th_up $thup, th_dn $thdn, hysteresis +-$&hys mV)"
    if $it = 1
      set raw = "$&off"
    end
    if $it > 1
      if $it < 9
        if off >= 0
          set lo = $code
        else
          set hi = $code
        end
      end
    end
    if $it = 9
      set offlo = "$&off"
    end
    if $it = 10
      set offhi = "$&off"
    end
  end
end
echo "RESULT raw offset (code 32) $raw mV"
let alo = abs($offlo)
let ahi = abs($offhi)
if alo <= ahi
  echo "RESULT trimmed: code $lo, offset $offlo mV (next code $hi: $offhi mV)"
else
  echo "RESULT trimmed: code $hi, offset $offhi mV (previous code $lo: $offlo mV)"
end
if $offlo < 0
  echo "RESULT offset beyond the trim range (code 0 still below zero)"
end
if $offhi > 0
  echo "RESULT offset beyond the trim range (code 63 still above zero)"
end
echo "RESULT failed measures: $nfail"
.endc
.end
