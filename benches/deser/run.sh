#!/usr/bin/env bash
# Bench "deser": the CMOS deserialiser (levels/deser.spice, sixteen deser8) on transistors.
#
# Reads  $SIGNOFF_HEADER   kit sections, temperature, .param vdd (and vcc) of the corner
#        $SIGNOFF_NETLIST  the cells' subcircuits (cells/deser8.spice)
# Works  in $SIGNOFF_DIR   (writes its own .spiceinit, the deck, the log and the waveforms)
# Prints bit_errors = N, bits = N, deser_energy_pj_per_bit = X
#
# Stimulus (ideal sources, each through a real source impedance with real edges):
#   sixteen 2 Gb/s streams, each its own segment of one PRBS15 (x^15+x^14+1, seed 1; stream
#   k from bit 2000k+100; fixed, no random seed), and the four 2 GHz group clocks, each from a source with 60 ps linear edges through 1 kohm (about a
#   cml2cmos output); each bit centred on its clock's rising edge. By default the four
#   group clocks are in phase (each deser8 works on its own clock alone; in phase, the run
#   takes about half the time steps). DESER_PHASES=lane gives the lane's offsets instead:
#   data even 0, edge even +31.25 ps, data odd +62.5 ps, edge odd +93.75 ps (written for
#   that case, which needs about twice the run time).
#   rst through 200 ohm with 100 ps edges, released in the gap between the groups'
#   falling clock edges, so every deser8 starts at the same numbered edge.
# Loads: the level's own wire estimates, plus the logic's input, estimated at 2 fF on each
#   data/edge output and 5 fF on ckw.
# Check: at each falling edge of the level's ckw (the middle of the word for every group)
#   the 128 outputs are read (threshold vdd/2; a level within 10% of vdd of the threshold
#   counts as an error) and compared with the bits sent: output data(8k+i) of word m must
#   be bit N+8m-7+k of stream d(i), N being the number of whole ck periods before the
#   release of rst (deser8's documented word timing). Words 1..16 are compared: 16 x 8 x 16
#   = 2048 bits. The comparison is the awk step benches/deser/compare.awk.
# Energy: from the vdd source over the compared word periods (sixteen: 64 ns) in the compared stretch,
#   divided by the bits that the lane carries in that time at 16 Gb/s (1024): the
#   deserialiser's share of the lane's energy per bit.
# Exits non-zero when ngspice fails, a figure can't be read, or a count is not as planned.
set -euo pipefail

# The whole script is one function, read before it runs, so that an edit of this file
# during a run can't change what the running bench does.
fail() { echo "deser bench: $*" >&2; exit 1; }

main() {


  root=$(pwd)
  here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
  : "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
  : "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
  : "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
  [ -r "$SIGNOFF_HEADER" ] || fail "no header $SIGNOFF_HEADER"
  [ -r "$SIGNOFF_NETLIST" ] || fail "no netlist $SIGNOFF_NETLIST"
  [ -r "$root/levels/deser.spice" ] || fail "run from the project root (no levels/deser.spice)"
  grep -qi '^\.subckt deser8 ' "$SIGNOFF_NETLIST" || fail "the netlist has no deser8"
  mkdir -p "$SIGNOFF_DIR"
  header=$(realpath "$SIGNOFF_HEADER"); netlist=$(realpath "$SIGNOFF_NETLIST")
  dir=$(realpath "$SIGNOFF_DIR")

  vdd=$(sed -n 's/^\.param  *vdd *= *\([0-9.eE+-]*\).*/\1/p' "$header" | tail -n 1)
  [ -n "$vdd" ] || vdd=${SIGNOFF_VDD:-}
  [[ "$vdd" =~ ^[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]] || fail "can't read vdd from the header"

  kit=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2
  {
    echo "set num_threads=1"
    echo "set ng_nomodcheck"
    echo "set numdgt=10"
    for m in mosvar psp103 psp103_nqs r3_cmc; do echo "osdi $kit/libs.tech/ngspice/osdi/$m.osdi"; done
    echo "setcs sourcepath = ( \$sourcepath '$root' )"
  } > "$dir/.spiceinit"

  # timing (ps) and counts
  # DESER_WORDS (default 16, the bench's 2048 bits) sets how many words are compared; the
  # lane bench runs this bench with 4 words for its energy share alone, to save time.
  words=${DESER_WORDS:-16}
  [[ "$words" =~ ^[0-9]+$ ]] && [ "$words" -ge 1 ] && [ "$words" -le 16 ] || fail "DESER_WORDS must be 1 to 16"
  ui=500; nrel=4; nbits=140
  phases=${DESER_PHASES:-same}
  tstop=$(( ui*(nrel + 8*words + 5) + 1000 ))
  e_from=$(( ui*(nrel + 5) )); e_to=$(( ui*(nrel + 5 + 8*words) ))

  awk -v vdd="$vdd" -v ui=$ui -v nrel=$nrel -v nbits=$nbits -v tstop=$tstop -v phases="$phases" \
      -v e_from=$e_from -v e_to=$e_to -v header="$header" -v netlist="$netlist" \
      -v level="$root/levels/deser.spice" -v bitsfile="$dir/sent.txt" \
      -f "$here/stimulus.awk" > "$dir/deser_bench.spice"

  rm -f "$dir"/out*.dat
  set +e
  ( cd "$dir" && PDK=ihp-sg13g2 ngspice -b deser_bench.spice > run.log 2>&1 )
  rc=$?
  set -e
  [ $rc -eq 0 ] || fail "ngspice exited with $rc (see $dir/run.log)"
  if grep -qiE 'timestep too small|simulation\(s\) aborted|singular matrix|^error|fatal' "$dir/run.log"; then
    fail "ngspice reported an error (see $dir/run.log)"
  fi
  for f in out1 out2 out3 out4; do [ -s "$dir/$f.dat" ] || fail "no waveform file $f.dat written"; done
  paste -d ' ' "$dir/out1.dat" "$dir/out2.dat" "$dir/out3.dat" "$dir/out4.dat" > "$dir/out.dat"

  # energy: the measure must be there and not failed
  grep -q 'meas.*evdd.*failed' "$dir/run.log" && fail "the energy measure failed"
  q=$(sed -n 's/^ *qvdd *= *\([-+0-9.eE]*\).*/\1/p' "$dir/run.log" | tail -n 1)
  [[ "$q" =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]] || fail "can't read the vdd charge"

  res=$(awk -v vdd="$vdd" -v ui=$ui -v nrel=$nrel -v words=$words -v sent="$dir/sent.txt" \
        -f "$here/compare.awk" "$dir/out.dat") || fail "the comparison failed"
  errors=$(echo "$res" | sed -n 's/^bit_errors = //p')
  bits=$(echo "$res" | sed -n 's/^bits = //p')
  [[ "$errors" =~ ^[0-9]+$ && "$bits" =~ ^[0-9]+$ ]] || fail "the comparison gave no counts"
  [ "$bits" -eq $(( words*8*16 )) ] || fail "compared $bits bits, planned $(( words*8*16 ))"

  # q is the charge drawn from vdd (the source's current is negative when it delivers)
  energy=$(awk -v q="$q" -v vdd="$vdd" -v t0=$e_from -v t1=$e_to 'BEGIN{
    e = -q*vdd; nb = 16e9*(t1-t0)*1e-12; if (e <= 0 || nb <= 0) exit 1;
    printf "%.4f", e/nb*1e12 }') || fail "the energy is not positive"

  echo "$res" | grep -v '^bit_errors = \|^bits = ' >&2 || true
  echo "bit_errors = $errors"
  echo "bits = $bits"
  echo "deser_energy_pj_per_bit = $energy"
}

main "$@"
exit
