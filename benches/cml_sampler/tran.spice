* cml_sampler bench: 16 Gb/s PRBS7 data and an 8 GHz clock, q loaded as by one cml_demux4
*
* Data: bits b0..b79 of PRBS7 (x^7+x^6+1, register seeded with ones), UI 62.5 ps, bit i
* centred at i*62.5 ps, 20 ps linear edges, d_p = vcm + sw/2 and d_n = vcm - sw/2 for a one
* (d_p - d_n = +-sw at the bit centre), each side through 50 ohm.
* Clock: 8 GHz sine, ack peak to peak on each side around ckcm, through 50 ohm a side;
* ck_p - ck_n rises through zero at k*125 ps, the centre of the even bits b(2k).
* Load: 15 fF (estimate of one cml_demux4 d input) + 20 fF wire, per side of q.
* Trim code 32. ibias: 100 uA from an ideal source (the bias block's output).
* Run 1: sw = 0.3 V (typical CML). Run 2: sw = 0.01 V, i.e. +-10 mV at the sampling
* instant (the sensitivity case). For each clock edge from 1 ns on, q is read 110 ps after
* the edge and compared with the bit at that edge; the clock-to-q delay is taken from the
* ck_p - ck_n zero crossing to the q_p - q_n zero crossing, both at the cell's pins. The
* settled swing is the smallest |q_p - q_n| (= single-ended swing) from 55 to 124 ps after
* each edge, i.e. after q has settled and before it can move again.
* Run: benches/common/kit.sh run benches/cml_sampler/tran.spice CORNER RUNDIR
.include header.spice
.include cells/cml_sampler.spice
.param vcm={vcc-0.25} sw=0.3 ckcm={vcc-0.2} ack=0.3
VCC vcc 0 {vcc}
VDD vdd 0 {vdd}
IB vdd ibias 100u
VDP sdp 0 PWL(0.00p {vcm+0.5*sw} 396.25p {vcm+0.5*sw} 416.25p {vcm-0.5*sw} 771.25p {vcm-0.5*sw} 791.25p {vcm+0.5*sw} 833.75p {vcm+0.5*sw} 853.75p {vcm-0.5*sw} 1146.25p {vcm-0.5*sw} 1166.25p {vcm+0.5*sw} 1271.25p {vcm+0.5*sw} 1291.25p {vcm-0.5*sw} 1521.25p {vcm-0.5*sw} 1541.25p {vcm+0.5*sw} 1583.75p {vcm+0.5*sw} 1603.75p {vcm-0.5*sw} 1646.25p {vcm-0.5*sw} 1666.25p {vcm+0.5*sw} 1708.75p {vcm+0.5*sw} 1728.75p {vcm-0.5*sw} 1896.25p {vcm-0.5*sw} 1916.25p {vcm+0.5*sw} 2146.25p {vcm+0.5*sw} 2166.25p {vcm-0.5*sw} 2271.25p {vcm-0.5*sw} 2291.25p {vcm+0.5*sw} 2333.75p {vcm+0.5*sw} 2353.75p {vcm-0.5*sw} 2521.25p {vcm-0.5*sw} 2541.25p {vcm+0.5*sw} 2583.75p {vcm+0.5*sw} 2603.75p {vcm-0.5*sw} 2646.25p {vcm-0.5*sw} 2666.25p {vcm+0.5*sw} 2771.25p {vcm+0.5*sw} 2791.25p {vcm-0.5*sw} 2896.25p {vcm-0.5*sw} 2916.25p {vcm+0.5*sw} 3083.75p {vcm+0.5*sw} 3103.75p {vcm-0.5*sw} 3146.25p {vcm-0.5*sw} 3166.25p {vcm+0.5*sw} 3208.75p {vcm+0.5*sw} 3228.75p {vcm-0.5*sw} 3271.25p {vcm-0.5*sw} 3291.25p {vcm+0.5*sw} 3333.75p {vcm+0.5*sw} 3353.75p {vcm-0.5*sw} 3458.75p {vcm-0.5*sw} 3478.75p {vcm+0.5*sw} 3771.25p {vcm+0.5*sw} 3791.25p {vcm-0.5*sw} 3833.75p {vcm-0.5*sw} 3853.75p {vcm+0.5*sw} 3896.25p {vcm+0.5*sw} 3916.25p {vcm-0.5*sw} 4146.25p {vcm-0.5*sw} 4166.25p {vcm+0.5*sw} 4333.75p {vcm+0.5*sw} 4353.75p {vcm-0.5*sw} 4521.25p {vcm-0.5*sw} 4541.25p {vcm+0.5*sw} 4583.75p {vcm+0.5*sw} 4603.75p {vcm-0.5*sw} 4708.75p {vcm-0.5*sw} 4728.75p {vcm+0.5*sw} 4771.25p {vcm+0.5*sw} 4791.25p {vcm-0.5*sw} 4896.25p {vcm-0.5*sw} 4916.25p {vcm+0.5*sw})
VDN sdn 0 PWL(0.00p {vcm-0.5*sw} 396.25p {vcm-0.5*sw} 416.25p {vcm+0.5*sw} 771.25p {vcm+0.5*sw} 791.25p {vcm-0.5*sw} 833.75p {vcm-0.5*sw} 853.75p {vcm+0.5*sw} 1146.25p {vcm+0.5*sw} 1166.25p {vcm-0.5*sw} 1271.25p {vcm-0.5*sw} 1291.25p {vcm+0.5*sw} 1521.25p {vcm+0.5*sw} 1541.25p {vcm-0.5*sw} 1583.75p {vcm-0.5*sw} 1603.75p {vcm+0.5*sw} 1646.25p {vcm+0.5*sw} 1666.25p {vcm-0.5*sw} 1708.75p {vcm-0.5*sw} 1728.75p {vcm+0.5*sw} 1896.25p {vcm+0.5*sw} 1916.25p {vcm-0.5*sw} 2146.25p {vcm-0.5*sw} 2166.25p {vcm+0.5*sw} 2271.25p {vcm+0.5*sw} 2291.25p {vcm-0.5*sw} 2333.75p {vcm-0.5*sw} 2353.75p {vcm+0.5*sw} 2521.25p {vcm+0.5*sw} 2541.25p {vcm-0.5*sw} 2583.75p {vcm-0.5*sw} 2603.75p {vcm+0.5*sw} 2646.25p {vcm+0.5*sw} 2666.25p {vcm-0.5*sw} 2771.25p {vcm-0.5*sw} 2791.25p {vcm+0.5*sw} 2896.25p {vcm+0.5*sw} 2916.25p {vcm-0.5*sw} 3083.75p {vcm-0.5*sw} 3103.75p {vcm+0.5*sw} 3146.25p {vcm+0.5*sw} 3166.25p {vcm-0.5*sw} 3208.75p {vcm-0.5*sw} 3228.75p {vcm+0.5*sw} 3271.25p {vcm+0.5*sw} 3291.25p {vcm-0.5*sw} 3333.75p {vcm-0.5*sw} 3353.75p {vcm+0.5*sw} 3458.75p {vcm+0.5*sw} 3478.75p {vcm-0.5*sw} 3771.25p {vcm-0.5*sw} 3791.25p {vcm+0.5*sw} 3833.75p {vcm+0.5*sw} 3853.75p {vcm-0.5*sw} 3896.25p {vcm-0.5*sw} 3916.25p {vcm+0.5*sw} 4146.25p {vcm+0.5*sw} 4166.25p {vcm-0.5*sw} 4333.75p {vcm-0.5*sw} 4353.75p {vcm+0.5*sw} 4521.25p {vcm+0.5*sw} 4541.25p {vcm-0.5*sw} 4583.75p {vcm-0.5*sw} 4603.75p {vcm+0.5*sw} 4708.75p {vcm+0.5*sw} 4728.75p {vcm-0.5*sw} 4771.25p {vcm-0.5*sw} 4791.25p {vcm+0.5*sw} 4896.25p {vcm+0.5*sw} 4916.25p {vcm-0.5*sw})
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
* next stage: cml_demux4 d input (estimate 15 fF) plus 20 fF wire, per side
CLP q_p 0 35f
CLN q_n 0 35f
.control
option rshunt=1e10
compose bits values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 
foreach swv 0.3 0.01
  alterparam sw=$swv
  reset
  tran 0.5p 5n
  let qdv = v(q_p) - v(q_n)
  let ckv = v(ck_p) - v(ck_n)
  let nerr = 0
  let nedge = 0
  let nfail = 0
  let ntr = 0
  let tsum = 0
  let tmin = 1
  let tmax = 0
  let qmin = 10
  let qset = 10
  let qabs = abs(qdv)
  let k = 8
  while k <= 38
    let tfrom = k * 125e-12 - 30e-12
    let te = -1
    meas tran te when ckv=0 rise=1 from=$&tfrom
    if te < 0
      let nfail = nfail + 1
    else
      let ts = te + 110e-12
      let qs = 0
      meas tran qs find qdv at=$&ts
      let nedge = nedge + 1
      let ex = 2 * bits[2 * k] - 1
      if qs * ex <= 0
        let nerr = nerr + 1
      end
      if abs(qs) < qmin
        let qmin = abs(qs)
      end
      let tw1 = te + 55e-12
      let tw2 = te + 124e-12
      let qw = 0
      meas tran qw min qabs from=$&tw1 to=$&tw2
      if qw < qset
        let qset = qw
      end
      if bits[2 * k] <> bits[2 * k - 2]
        let tq = -1
        meas tran tq when qdv=0 cross=1 from=$&te
        if tq < te
          let nfail = nfail + 1
        else
          let dt = tq - te
          let tsum = tsum + dt
          let ntr = ntr + 1
          if dt < tmin
            let tmin = dt
          end
          if dt > tmax
            let tmax = dt
          end
        end
      end
    end
    let k = k + 1
  end
  let tcq = 1e12 * tsum / ntr
  let tmin = 1e12 * tmin
  let tmax = 1e12 * tmax
  meas tran qph max v(q_p) from=1n to=5n
  meas tran qpl min v(q_p) from=1n to=5n
  meas tran ivcc avg i(vcc) from=1n to=5n
  meas tran ivdd avg i(vdd) from=1n to=5n
  let swq = qph - qpl
  let ivcc = -1000 * ivcc
  let ivdd = -1000 * ivdd
  echo "RESULT sw=$swv V: edges $&nedge errors $&nerr failed-measures $&nfail"
  echo "RESULT sw=$swv V: clock-to-q mean $&tcq ps (min $&tmin max $&tmax, $&ntr transitions)"
  echo "RESULT sw=$swv V: q_p peak to peak $&swq V; smallest |q_p-q_n| at edge+110 ps $&qmin V; smallest settled |q_p-q_n| $&qset V"
  echo "RESULT sw=$swv V: i(vcc) $&ivcc mA, i(vdd) $&ivdd mA"
end
.endc
.end
