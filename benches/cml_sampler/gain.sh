#!/usr/bin/env bash
# cml_sampler: operating point at the lane's levels, tail headroom and the half-clocked
# regeneration gain of both latches, then the master's regeneration in a clocked
# transient, at one corner.
#
#   benches/cml_sampler/gain.sh CORNER RUNDIR
#
# The circuit of the sampler bench (benches/sampler/run.sh, deck only: the lane's bias
# block, the CTLE's output common mode at the corner through 88 ohm on d, the 8 GHz clock
# source on ck, the demultiplexer input on q), code 32, cells from cells/.
#
# 1. Gain (deck gain.spice). In DC the clock couplings leave both clock pairs balanced
#    (whatever the clock pins do), so each latch is half-clocked: its regenerative pair
#    carries half the tail. With its loop gain above 1 the half-clocked latch has three DC
#    states, and Newton's iteration from a balanced guess can land on a latched one. So
#    the deck joins mp to mn and q_p to q_n with 0 V sources (vjm, vjq), input at zero:
#    the operating point is then the balanced state for certain. At code 32 the circuit is
#    symmetric but for the DAC's unit split, so the joins carry almost nothing; their
#    currents are printed (ij_m, ij_q) and must stay under 1 uA against the
#    loads' 0.8 mA, else the run fails. The figure is the small-signal loop gain there:
#      gain = gm * RL, gm the mean of the regenerative pair's two transconductances (the
#      model's gm at the operating point), RL the load as the operating point shows it:
#      (vcc - v(out)) / (every collector current into out + the slave divider's current).
#    The slave's is the same with its 72/77 feedback divider.
# 2. Regeneration (deck regen.spice, no joins). A constant input of 0.3 mV (d_p - d_n),
#    a transient of 24 clock periods at a 5 ps step from the operating point (which that
#    input picks); the clock source's rising crossings fall at k x 125 ps. Read: the
#    smallest |v(mp) - v(mn)| at the source's falling crossings k x 125 + 62.5 ps, where
#    the slave latches what the master has regenerated in half a period, and the smallest
#    |v(q_p) - v(q_n)| at the sampler bench's read instants k x 125 + 100 ps, over k = 4
#    to 23 (the first four periods are the start). A measure that fails fails the run.
# 3. Preamplifier (deck pre.spice, the joins of deck 1, the input sources at DC): two
#    operating points, d_p - d_n = +1 mV and -1 mV; pre_gain is the change of the
#    preamplifier's output v(xs.xp) - v(xs.xn) over the 2 mV, pre_cm_drop the drop of its
#    output common mode below vcc at zero input (a third operating point, the first).
# Prints
#   GAIN corner code32 V(trim5) tm V ts V itail_m A rl_m ohm master_gain G slave_gain G
#        balance_m V ij_m A ij_q A
#   REGEN corner min_master_v V min_q_v V
#   PRE corner pre_gain G pre_cm_drop V
# (balance_m = v(mp) - v(mn), zero with the joins). Cost: a few CPU seconds for the
# gain deck, tens for the transient.
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
corner=${1:?usage: gain.sh CORNER RUNDIR}
dir=${2:?usage: gain.sh CORNER RUNDIR}
bash "$root/benches/sampler/run.sh" --deck-only "$corner" "$dir" 2>/dev/null
cd "$dir"
vcc=$(awk 'tolower($1) == ".param" && $2 ~ /^vcc=/ { sub(/^vcc=/, "", $2); print $2 }' header.spice)
vdd=$(awk 'tolower($1) == ".param" && $2 ~ /^vdd=/ { sub(/^vdd=/, "", $2); print $2 }' header.spice)
[ -n "$vcc" ] && [ -n "$vdd" ] || { echo "gain: no vcc or vdd in $dir/header.spice" >&2; exit 2; }
vcm=$(awk '/^\.param vcm=/ { sub(/^\.param vcm=\{vcc-/, ""); sub(/\}.*/, ""); print }' sampler.spice)
[ -n "$vcm" ] || { echo "gain: no .param vcm in $dir/sampler.spice" >&2; exit 2; }
vcm=$(awk -v c="$vcc" -v d="$vcm" 'BEGIN { printf "%.6f", c - d }')
sed -n '1,/^\.control/p' sampler.spice | sed '$d' | grep -v '^\.save' > circuit.body
grep -q '^XS d_p d_n ' circuit.body || { echo "gain: no sampler XS in $dir/sampler.spice" >&2; exit 2; }

# 1. the balanced state, joined
{
  cat circuit.body
  echo "* joins: the balanced state for certain"
  echo "vjm xs.mp xs.mn 0"
  echo "vjq q_p q_n 0"
  awk -v c="$vcc" 'BEGIN { printf ".nodeset v(xs.mp)=%.4f v(xs.mn)=%.4f v(q_p)=%.4f v(q_n)=%.4f\n", c - 0.12, c - 0.12, c - 0.17, c - 0.17 }'
  echo ".control"
  echo "alter vt5 dc = $vdd"
  cat <<'EOF'
set noaskquit
option rshunt=1e10
op
let vccv = v(vcc)
* master: out = mp, fed by XQMD2 (data) and XQML2 (regenerative)
let imp = @q.xs.xqmd2.qnpn13g2[ic] + @q.xs.xqml2.qnpn13g2[ic] + v(xs.mp) / 77e3
let rlm = (vccv - v(xs.mp)) / imp
let gmm = (@q.xs.xqml1.qnpn13g2[gm] + @q.xs.xqml2.qnpn13g2[gm]) / 2
let gm_m = gmm * rlm
* slave: out = q_p, fed by XQSD2 and XQSL2; its feedback divider takes 72/77 of q
let iqp = @q.xs.xqsd2.qnpn13g2[ic] + @q.xs.xqsl2.qnpn13g2[ic] + v(q_p) / 77e3
let rls = (vccv - v(q_p)) / iqp
let gms = (@q.xs.xqsl1.qnpn13g2[gm] + @q.xs.xqsl2.qnpn13g2[gm]) / 2
let gm_s = gms * rls * 72 / 77
let itm = @n.xs.xmtm.nsg13_lv_nmos[ids]
let bal = v(xs.mp) - v(xs.mn)
let ijm = i(vjm)
let ijq = i(vjq)
echo "GAIN code32 $&v(trim5) tm $&v(xs.tm) ts $&v(xs.ts) itail_m $&itm rl_m $&rlm master_gain $&gm_m slave_gain $&gm_s balance_m $&bal ij_m $&ijm ij_q $&ijq"
.endc
.end
EOF
} > gain.spice

# 2. the clocked transient, 0.3 mV of input
{
  sed -e "s/^VDP sdp 0 PWL(0 {vcm} 1n {vcm})\$/VDP sdp 0 DC {vcm+0.00015}/" \
      -e "s/^VDN sdn 0 PWL(0 {vcm} 1n {vcm})\$/VDN sdn 0 DC {vcm-0.00015}/" circuit.body
  echo ".control"
  echo "alter vt5 dc = $vdd"
  cat <<'EOF'
set noaskquit
option rshunt=1e10
tran 5p 3.01n
let dm = v(xs.mp) - v(xs.mn)
let dq = v(q_p) - v(q_n)
let mm = 9
let mq = 9
let nf = 0
foreach k 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
  let tf = $k * 125e-12 + 62.5e-12
  let tr = $k * 125e-12 + 100e-12
  let a = 99
  meas tran a find dm at=$&tf
  if a = 99
    let nf = nf + 1
  end
  if abs(a) < mm
    let mm = abs(a)
  end
  let b = 99
  meas tran b find dq at=$&tr
  if b = 99
    let nf = nf + 1
  end
  if abs(b) < mq
    let mq = abs(b)
  end
end
echo "REGEN min_master_v $&mm min_q_v $&mq failed $&nf"
.endc
.end
EOF
} > regen.spice
grep -q '^VDP sdp 0 DC ' regen.spice && grep -q '^VDN sdn 0 DC ' regen.spice \
  || { echo "gain: the input sources of $dir/sampler.spice are not the ones expected" >&2; exit 2; }

# 3. the preamplifier's gain and output common mode, joined as in 1
{
  sed -e "s/^VDP sdp 0 PWL(0 {vcm} 1n {vcm})\$/VDP sdp 0 DC {vcm}/" \
      -e "s/^VDN sdn 0 PWL(0 {vcm} 1n {vcm})\$/VDN sdn 0 DC {vcm}/" circuit.body
  echo "vjm xs.mp xs.mn 0"
  echo "vjq q_p q_n 0"
  awk -v c="$vcc" 'BEGIN { printf ".nodeset v(xs.mp)=%.4f v(xs.mn)=%.4f v(q_p)=%.4f v(q_n)=%.4f\n", c - 0.12, c - 0.12, c - 0.17, c - 0.17 }'
  echo ".control"
  echo "alter vt5 dc = $vdd"
  awk -v m="$vcm" 'BEGIN { printf "let vcmv = %.6f\n", m }'
  cat <<'EOF'
set noaskquit
option rshunt=1e10
* every result goes into a variable: a vector belongs to its analysis's plot
let vhi = vcmv + 0.0005
let vlo = vcmv - 0.0005
set vhis = "$&vhi"
set vlos = "$&vlo"
op
let cm0 = v(vcc) - (v(xs.xp) + v(xs.xn)) / 2
set cms = "$&cm0"
alter vdp dc = $vhis
alter vdn dc = $vlos
op
let xplus = v(xs.xp) - v(xs.xn)
set xps = "$&xplus"
alter vdp dc = $vlos
alter vdn dc = $vhis
op
let g = ($xps - (v(xs.xp) - v(xs.xn))) / 0.002
echo "PRE pre_gain $&g pre_cm_drop $cms"
.endc
.end
EOF
} > pre.spice
grep -q '^VDP sdp 0 DC ' pre.spice && grep -q '^VDN sdn 0 DC ' pre.spice \
  || { echo "gain: the input sources of $dir/sampler.spice are not the ones expected (pre)" >&2; exit 2; }

PDK=ihp-sg13g2 ngspice -b gain.spice > gain.log 2>&1 || { echo "gain: ngspice failed ($dir/gain.log)" >&2; exit 1; }
line=$(grep '^GAIN ' gain.log) || { echo "gain: no GAIN line ($dir/gain.log)" >&2; exit 1; }
# every field a number (a failed operating point prints empty or NaN values), the joins'
# currents under 1 uA
echo "$line" | awk 'function num(x) { return x ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }
  BEGIN { split("code32 tm ts itail_m rl_m master_gain slave_gain balance_m ij_m ij_q", k, " ") }
  { if (NF != 21) exit 1
    for (i = 2; i < NF; i += 2) { if (!num($(i + 1))) exit 1; v[$i] = $(i + 1) }
    for (j in k) if (!(k[j] in v)) exit 1
    a = v["ij_m"] < 0 ? -v["ij_m"] : v["ij_m"]; b = v["ij_q"] < 0 ? -v["ij_q"] : v["ij_q"]
    ok = (a < 1e-6 && b < 1e-6 && v["rl_m"] > 0 && v["master_gain"] > 0) }
  END { exit !ok }' \
  || { echo "gain: the GAIN line is garbled or not a number, or a join carries 1 uA or more (not the balanced state): $dir/gain.log" >&2; exit 1; }
echo "${line/GAIN/GAIN $corner}"

PDK=ihp-sg13g2 ngspice -b regen.spice > regen.log 2>&1 || { echo "gain: ngspice failed ($dir/regen.log)" >&2; exit 1; }
line=$(grep '^REGEN ' regen.log) || { echo "gain: no REGEN line ($dir/regen.log)" >&2; exit 1; }
echo "$line" | awk 'function num(x) { return x ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }
  NF == 7 && $2 == "min_master_v" && $4 == "min_q_v" && $6 == "failed" && $7 == 0 && num($3) && num($5) && $3 < 9 && $5 < 9 { ok = 1 } END { exit !ok }' \
  || { echo "gain: a measure of the transient failed ($dir/regen.log)" >&2; exit 1; }
echo "REGEN $corner min_master_v $(echo "$line" | awk '{ print $3 }') min_q_v $(echo "$line" | awk '{ print $5 }')"

PDK=ihp-sg13g2 ngspice -b pre.spice > pre.log 2>&1 || { echo "gain: ngspice failed ($dir/pre.log)" >&2; exit 1; }
line=$(grep '^PRE ' pre.log) || { echo "gain: no PRE line ($dir/pre.log)" >&2; exit 1; }
echo "$line" | awk 'function num(x) { return x ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }
  NF == 5 && $2 == "pre_gain" && $4 == "pre_cm_drop" && num($3) && num($5) && $3 > 0 && $5 > 0 { ok = 1 } END { exit !ok }' \
  || { echo "gain: the PRE line is garbled or not positive ($dir/pre.log)" >&2; exit 1; }
echo "${line/PRE/PRE $corner}"
