#!/usr/bin/env bash
# Does cml_sampler's input-referred offset rise with every step of its trim code, 0 to 63?
# The command of the fault sampler_trim_legs_swapped (signoff/obrix.toml), which signoff
# runs once on a clean copy of the project (it must pass) and once on a copy with the
# fault's patch (it must fail). The sequencer's trim search (docs/logic.md, Sequence, CAL)
# and the model (docs/model.md) take an offset that rises with the code; no row of the
# specification states that every step rises, and this script reads no limit.
#
# The circuit is the sampler bench's (benches/sampler/run.sh, its deck written with
# --deck-only: the lane's bias block, the CTLE's output common mode through
# 88 ohm on d, the clock source on ck, the demultiplexer's input stage on q, the trim pins
# through 2 kohm), cells from cells/, kit sections of benches/common/kit.sh at typ. In DC
# the clock couplings leave each latch half-clocked, so its state is not unique; the deck
# joins mp to mn and q_p to q_n with 0 V sources (as benches/cml_sampler/gain.sh does), which
# makes the operating point the balanced one for certain. The differential input d_p - d_n
# is then swept from -120 to +120 mV in 10 mV steps at each of the 64 codes, and the offset
# at a code is minus the input at which the current of the master's join crosses zero
# (tests/sampler/trim_steps.awk): the input at which the preamplifier's pair, whose
# outputs the DAC's current leaves (the cell's header, Offset DAC), balances the master's
# data pair. One corner is enough: what it checks is the DAC's sign and its
# binary weights, which every corner scales alike; a leg of the DAC or of one of its bits
# swapped reverses that bit's sign at every corner.
#
# Prints the step check's figures (trim_offset_mv = the 64 offsets in mV, trim_step_min_mv,
# trim_step_min_code), the deck's CPU seconds (trim_steps_cpu_s), and one line "offset does
# not rise from code K-1 to code K (X mV)" for each step that does not rise. Exits 1 when a
# step does not rise; 2 when the deck fails or a figure is missing. One ngspice process.
# Work folder: build/trim_steps/ (relative to the project root that the script is in, so
# that it stays inside a copy).
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/../../benches/common/no_env.sh"; no_obrix_env trim_steps   # (benches/common/no_env.sh)
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cd "$root"
die() { echo "trim_steps: $*" >&2; exit 2; }
corner=typ
export PDK=ihp-sg13g2   # the kit of every deck here (the machine may set another)
work=build/trim_steps
rm -rf "$work"; mkdir -p "$work"
work=$(cd "$work" && pwd)
bash benches/sampler/run.sh --deck-only "$corner" "$work" 2> "$work/deck.err" \
  || { cat "$work/deck.err" >&2; die "the sampler bench wrote no deck at $corner"; }
cd "$work"
[ -s bench.spice ] || die "no bench.spice in $work"
vdd=$(awk 'tolower($1) == ".param" && $2 ~ /^vdd=/ { sub(/^vdd=/, "", $2); print $2 }' header.spice)
vcc=$(awk 'tolower($1) == ".param" && $2 ~ /^vcc=/ { sub(/^vcc=/, "", $2); print $2 }' header.spice)
[ -n "$vdd" ] && [ -n "$vcc" ] || die "no .param vdd or vcc in $work/header.spice"
# the bench's circuit less its two input sources (PWL at the common mode) and its .save
grep -c -E '^VD[PN] sd[pn] 0 PWL\(0 \{vcm\} 1n \{vcm\}\)$' bench.spice | grep -qx 2 \
  || die "the input sources of $work/bench.spice are not the ones expected"
grep -q '^XS d_p d_n ck_p ck_n trim0 trim1 trim2 trim3 trim4 trim5 q_p q_n ' bench.spice \
  || die "no sampler XS in $work/bench.spice"
codes=$(seq -s ' ' 0 63)
{
  grep -v -E '^(VD[PN] sd[pn] 0 PWL|\.save )' bench.spice
  cat <<EOF
* the input: the common mode, and the differential input vid split on the two sides
VCMS vm 0 {vcm}
VID vid 0 DC 0
EDP sdp vm vid 0 0.5
EDN sdn vm vid 0 -0.5
* joins: the balanced state for certain
vjm xs.mp xs.mn 0
vjq q_p q_n 0
$(awk -v c="$vcc" 'BEGIN { printf ".nodeset v(xs.mp)=%.4f v(xs.mn)=%.4f v(q_p)=%.4f v(q_n)=%.4f\n", c - 0.12, c - 0.12, c - 0.17, c - 0.17 }')
.control
set noaskquit
option rshunt=1e10
set vddv = $vdd
foreach code $codes
  set c = \$code
  foreach p 0 1 2 3 4 5
    let lvl = (\$c - 2 * floor(\$c / 2)) * \$vddv
    alter vt\$p dc = \$&lvl
    let cn = floor(\$c / 2)
    set c = "\$&cn"
  end
  dc vid -0.12 0.1201 0.01
  let sv = v(vid)
  let iv = i(vjm)
  let iq = abs(i(vjq))
  let npt = length(sv)
  let k = 0
  while k < npt
    let a = sv[k]
    let b = iv[k]
    echo "R trim \$code \$&a \$&b"
    let k = k + 1
  end
  let mq = vecmax(iq)
  echo "R slave \$code \$&mq"
  destroy all
end
echo "R done"
.endc
.end
EOF
} > trim_steps.spice
bash "$root/benches/common/kit.sh" spiceinit "$work" || die "can't write $work/.spiceinit"
TIMEFORMAT='%3U %3S'
set +e
{ time ngspice -b trim_steps.spice < /dev/null > trim_steps.log 2>&1; } 2> cpu.txt
rc=$?
set -e
[ "$rc" = 0 ] || die "ngspice exited $rc on $work/trim_steps.spice (see $work/trim_steps.log)"
grep -qx 'R done' trim_steps.log || die "the deck did not reach its end ($work/trim_steps.log)"
# the slave's join carries next to nothing at every code (the slave balanced by the master's join)
awk '$1 == "R" && $2 == "slave" { n++; if (!($4 + 0 < 1e-6)) bad = 1 } END { exit !(n == 64 && !bad) }' trim_steps.log \
  || die "the slave's join carries 1 uA or more, or a code's line is missing ($work/trim_steps.log)"
set +e
awk -f "$root/tests/sampler/trim_steps.awk" trim_steps.log
rc=$?
set -e
awk 'NF == 2 { printf "trim_steps_cpu_s = %.1f\n", $1 + $2 }' cpu.txt
[ "$rc" = 0 ] || [ "$rc" = 1 ] || die "the step check could not read $work/trim_steps.log"
exit "$rc"
