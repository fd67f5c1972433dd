#!/usr/bin/env bash
# cml_sampler: operating point at the lane's levels, tail headroom and the half-clocked
# regeneration gain of both latches, at one corner.
#
#   benches/cml_sampler/gain.sh CORNER RUNDIR
#
# The circuit of the sampler bench (benches/sampler/run.sh, deck only: the lane's bias
# block, the CTLE's output common mode at the corner through 88 ohm on d, the 8 GHz clock
# source on ck, the demultiplexer input on q), code 32, input at zero. In DC the clock
# couplings leave both clock pairs balanced (whatever the clock pins do), so each latch is
# half-clocked: its regenerative pair carries half the tail. The operating point starts
# from a balanced guess (.nodeset of mp = mn and q_p = q_n), so that Newton's iteration
# finds the metastable balanced state, whose small-signal loop gain is the figure:
#   gain = gm * RL, gm the mean of the regenerative pair's two transconductances (the
#   model's gm at the operating point), RL the load as the operating point shows it:
#   (vcc - v(out)) / (every collector current into out + the slave divider's current).
# Prints "GAIN corner code32 V(trim5) tm V ts V itail_m A rl_m ohm master_gain G
# slave_gain G balance_m V" (balance_m = v(mp) - v(mn): near zero when the balanced state
# was found).
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
corner=${1:?usage: gain.sh CORNER RUNDIR}
dir=${2:?usage: gain.sh CORNER RUNDIR}
OBRIX_SAMPLER_DECK_ONLY=1 bash "$root/benches/sampler/run.sh" "$corner" "$dir" 2>/dev/null
cd "$dir"
vcc=$(awk 'tolower($1) == ".param" && $2 ~ /^vcc=/ { sub(/^vcc=/, "", $2); print $2 }' header.spice)
vdd=$(awk 'tolower($1) == ".param" && $2 ~ /^vdd=/ { sub(/^vdd=/, "", $2); print $2 }' header.spice)
[ -n "$vcc" ] && [ -n "$vdd" ] || { echo "gain: no vcc or vdd in $dir/header.spice" >&2; exit 2; }
sed -n '1,/^\.control/p' sampler.spice | sed '$d' | grep -v '^\.save' > gain.spice
awk -v c="$vcc" 'BEGIN { printf ".nodeset v(xs.mp)=%.4f v(xs.mn)=%.4f v(q_p)=%.4f v(q_n)=%.4f\n", c - 0.12, c - 0.12, c - 0.17, c - 0.17 }' >> gain.spice
echo ".control" >> gain.spice
echo "alter vt5 dc = $vdd" >> gain.spice
cat >> gain.spice <<'EOF'
set noaskquit
option rshunt=1e10
op
let vccv = v(vcc)
* master: out = mp, fed by XQMD2 (data), XQML2 (regenerative), XQCN (DAC cascode)
let imp = @q.xs.xqmd2.qnpn13g2[ic] + @q.xs.xqml2.qnpn13g2[ic] + @q.xs.xqcn.qnpn13g2[ic] + v(xs.mp) / 77e3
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
echo "GAIN code32 $&v(trim5) tm $&v(xs.tm) ts $&v(xs.ts) itail_m $&itm rl_m $&rlm master_gain $&gm_m slave_gain $&gm_s balance_m $&bal"
.endc
.end
EOF
PDK=ihp-sg13g2 ngspice -b gain.spice > gain.log 2>&1 || { echo "gain: ngspice failed ($dir/gain.log)" >&2; exit 1; }
line=$(grep '^GAIN ' gain.log) || { echo "gain: no GAIN line ($dir/gain.log)" >&2; exit 1; }
echo "${line/GAIN/GAIN $corner}"
