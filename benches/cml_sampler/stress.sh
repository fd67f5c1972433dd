#!/usr/bin/env bash
# cml_sampler: power-down state, start-up and device stress, at one corner.
#
#   benches/cml_sampler/stress.sh CORNER RUNDIR [SEED]
#
# Writes RUNDIR/stress.spice (kit header of benches/common/kit.sh, the cell, the lane's
# bias block from cells/bias.spice with the bench parts of benches/sampler/parts.spice)
# and runs it. The sampler sits as in the sampler bench: d through 88 ohm with 30 fF a
# side, ck through 80 ohm with 60 fF a side, q into the demultiplexer's input stage
# (left out here: q carries 20 fF of wire and 15 fF for that input a side).
# Cases (one ngspice session):
#   pd    operating point with the bias block's en low (every ibias current off), the
#         inputs as the lane's power-down leaves them: the CTLE and the clock drivers are
#         off too, so d and ck sit at vcc (through their source resistors). No rshunt.
#   up    the transient from that state: en rises at 1 ns; the CTLE output common mode
#         falls from vcc to its operating level and the clock drivers' output common mode
#         to vcc-0.2 V while their clock amplitude grows to 0.26 V a side, both over
#         [1 ns, 41 ns] (the bias of those blocks settles with the same bias block); from
#         60 ns the data toggles (0.38 V peak to peak a side, 16 Gb/s, 1100 pattern);
#         to 80 ns, time step at most 5 ps. Code 32. rshunt 1e10 from here on.
#   hi    the contract's top (docs/blocks.md): input common mode vcc-0.10 V with 0.2 V
#         (d high at vcc), clock 0.4 V at vcc-0.2 V (ck high at vcc), code 63 (the whole
#         DAC current on one side), 2 ns.
#   lo    the contract's bottom: vcc-0.45 V with 80 mV, clock 0.15 V at vcc-0.45 V,
#         code 0, 2 ns.
#   lane  the lane's own levels: the CTLE's output common mode at the corner (as in the
#         sampler bench) with 0.38 V, clock 0.26 V at vcc-0.2 V, code 63, 2 ns.
# For every device of the cell (benches/cml_sampler/devchecks.py, from the cell's
# netlist) the largest VBC and VCE (npn13G2) and |Vgs|, |Vgd|, |Vds|, |Vdb|, |Vsb|
# (sg13_lv MOS, bulk as connected) over the case, and the worst of each class with its
# device: a line "STRESS case vbc V dev vce V dev mos V dev bulk V dev devices N".
# Limits (docs/blocks.md): VBC < 0.3 V, VCE <= 1.5 V, MOS |V| <= 1.5 V, |Vdb|,|Vsb| <= 1.6 V.
# Also per case: the lowest master and slave tail node (headroom of XMTM, XMTS) over the
# last 1 ns, the master tail current, ibias and the vcc current at the end.
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
corner=${1:?usage: stress.sh CORNER RUNDIR [SEED]}
dir=${2:?usage: stress.sh CORNER RUNDIR [SEED]}
seed=${3:-}
case $corner in
  typ) cmdrop=0.380 ;; slow) cmdrop=0.344 ;; slow_cold) cmdrop=0.351 ;; fast) cmdrop=0.419 ;;
  *) echo "stress: no CTLE output common mode known for corner '$corner'" >&2; exit 2 ;;
esac
mkdir -p "$dir"
dir=$(cd "$dir" && pwd)
bash "$root/benches/common/kit.sh" header "$corner" "$seed" > "$dir/header.spice"
bash "$root/benches/common/kit.sh" spiceinit "$dir"
checks=$(python3 "$root/benches/cml_sampler/devchecks.py" "$root/cells/cml_sampler.spice" xs \
  d_p d_n ck_p ck_n trim0 trim1 trim2 trim3 trim4 trim5 q_p q_n is0 vcc vdd 0)

cat > "$dir/stress.spice" <<EOF
cml_sampler power-down, start-up and device stress
.include $dir/header.spice
.include $root/cells/cml_sampler.spice
.include $root/cells/bias.spice
.include $root/benches/sampler/parts.spice
.param en0=0 cm0={vcc} cm1={vcc} sw=0 ck0={vcc} ck1={vcc} ack=0 tramp=40n tdat=60n
VCC vcc 0 {vcc}
VDD vdd 0 {vdd}
VEN en 0 PWL(0 {en0} 1n {en0} 1.05n {vdd})
xbias is0 id0 en vcc vdd 0 sampler_bias
xdl id0 id0 0 0 sg13_lv_nmos w=2u l=1u m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
BCM cmx 0 V = {cm0} + ({cm1} - {cm0}) * min(1, max(0, (time - 1n) / {tramp}))
VPP sdp cmx PULSE({-sw/2} {sw/2} {tdat} 20p 20p 105p 250p)
VPN cmx sdn PULSE({-sw/2} {sw/2} {tdat} 20p 20p 105p 250p)
RDP sdp d_p 88
RDN sdn d_n 88
CWDP d_p 0 30f
CWDN d_n 0 30f
BCP sckp 0 V = {ck0} + ({ck1} - {ck0}) * min(1, max(0, (time - 1n) / {tramp})) + {ack / 2} * min(1, max(0, (time - 1n) / {tramp})) * sin(6.283185307e9 * 8 * time)
BCN sckn 0 V = {ck0} + ({ck1} - {ck0}) * min(1, max(0, (time - 1n) / {tramp})) - {ack / 2} * min(1, max(0, (time - 1n) / {tramp})) * sin(6.283185307e9 * 8 * time)
RCP sckp ck_p 80
RCN sckn ck_n 80
CWCP ck_p 0 60f
CWCN ck_n 0 60f
VT0 st0 0 DC 0
VT1 st1 0 DC 0
VT2 st2 0 DC 0
VT3 st3 0 DC 0
VT4 st4 0 DC 0
VT5 st5 0 DC {vdd}
RT0 st0 trim0 2k
RT1 st1 trim1 2k
RT2 st2 trim2 2k
RT3 st3 trim3 2k
RT4 st4 trim4 2k
RT5 st5 trim5 2k
XS d_p d_n ck_p ck_n trim0 trim1 trim2 trim3 trim4 trim5 q_p q_n is0 vcc vdd 0 cml_sampler
CWQP q_p 0 35f
CWQN q_n 0 35f
.control
set noaskquit
let vddv = $(awk -v c=$corner 'BEGIN { print (c == "typ") ? 1.2 : (c == "fast") ? 1.26 : 1.14 }')
foreach cn 1 2 3 4 5
  if \$cn = 1
    set case = pd
    op
  end
  if \$cn = 2
    set case = up
    alterparam cm1={vcc-$cmdrop}
    alterparam ck1={vcc-0.2}
    alterparam ack=0.26
    alterparam sw=0.38
    option rshunt=1e10
    reset
    tran 5p 80n 0 5p
  end
  if \$cn = 3
    set case = hi
    alterparam en0={vdd}
    alterparam cm0={vcc-0.10}
    alterparam cm1={vcc-0.10}
    alterparam sw=0.2
    alterparam ck0={vcc-0.2}
    alterparam ck1={vcc-0.2}
    alterparam ack=0.4
    alterparam tramp=1p
    alterparam tdat=0.1n
    reset
    foreach p 0 1 2 3 4 5
      alter vt\$p dc = \$&vddv
    end
    tran 2p 2n
  end
  if \$cn = 4
    set case = lo
    alterparam cm0={vcc-0.45}
    alterparam cm1={vcc-0.45}
    alterparam sw=0.08
    alterparam ck0={vcc-0.45}
    alterparam ck1={vcc-0.45}
    alterparam ack=0.15
    reset
    foreach p 0 1 2 3 4 5
      alter vt\$p dc = 0
    end
    tran 2p 2n
  end
  if \$cn = 5
    set case = lane
    alterparam cm0={vcc-$cmdrop}
    alterparam cm1={vcc-$cmdrop}
    alterparam sw=0.38
    alterparam ck0={vcc-0.2}
    alterparam ck1={vcc-0.2}
    alterparam ack=0.26
    reset
    foreach p 0 1 2 3 4 5
      alter vt\$p dc = \$&vddv
    end
    tran 2p 2n
  end
$checks
  if \$cn = 1
    echo "STATE pd tm \$&v(xs.tm) ts \$&v(xs.ts) tmd \$&v(xs.tmd) tml \$&v(xs.tml) mp \$&v(xs.mp) q_p \$&v(q_p) dacp \$&v(xs.dacp) ibias \$&v(is0) ivcc \$&i(vcc)"
  else
    let tend = time[length(time) - 1]
    let tfrom = tend - 1n
    meas tran tmmin min v(xs.tm) from=\$&tfrom to=\$&tend
    meas tran tsmin min v(xs.ts) from=\$&tfrom to=\$&tend
    meas tran ivcc avg i(vcc) from=\$&tfrom to=\$&tend
    let ibv = v(is0)
    let ibe = ibv[length(ibv) - 1]
    echo "STATE \$case tm_min \$&tmmin ts_min \$&tsmin ivcc_avg \$&ivcc ibias_end \$&ibe"
  end
  if \$cn = 2
    foreach tt 10n 20n 30n 40n 50n 60n 70n
      let ibt = -1
      let tmt = -1
      meas tran ibt find v(is0) at=\$tt
      meas tran tmt find v(xs.tm) at=\$tt
      echo "SETTLE at \$tt ibias \$&ibt tm \$&tmt"
    end
  end
end
.endc
.end
EOF
cd "$dir"
PDK=ihp-sg13g2 ngspice -b stress.spice > stress.log 2>&1 || { echo "stress: ngspice failed (see $dir/stress.log)" >&2; exit 1; }
grep -E '^(STRESS|STATE|SETTLE) ' stress.log || { echo "stress: no result lines (see $dir/stress.log)" >&2; exit 1; }
n=$(grep -c '^STRESS ' stress.log)
[ "$n" = 5 ] || { echo "stress: $n of 5 cases gave a result (see $dir/stress.log)" >&2; exit 1; }
