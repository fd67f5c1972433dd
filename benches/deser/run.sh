#!/usr/bin/env bash
# Bench "deser": the CMOS deserialiser (levels/deser.spice, sixteen deser8) on transistors.
#
# Reads  $SIGNOFF_HEADER   kit sections, temperature, .param vdd (and vcc) of the corner
#        $SIGNOFF_NETLIST  the cells' subcircuits (cells/deser8.spice)
# Works  in $SIGNOFF_DIR   (writes its own .spiceinit, the deck, the log and the waveforms)
# Uses   build/bin/obrix-meas (make tools): nrz writes the streams, words compares
# Prints bit_errors = N, bits = N, deser_energy_pj_per_bit = X
#
# Stimulus (ideal sources, each through a real source impedance with real edges):
#   sixteen 2 Gb/s streams, each its own segment of one PRBS15 (x^15+x^14+1, seed 1, as
#   obrix-meas prbs --order 15 writes it; stream k is bits 2000k+85 .. 2000k+224 of it; fixed,
#   no random seed), written by obrix-meas nrz (0 to vdd, 60 ps linear edges) through 1 kohm
#   (about a cml2cmos output), and the four 2 GHz group clocks, each from a source with 60 ps
#   linear edges through 1 kohm; each bit centred on its clock's rising edge. By default the four
#   group clocks are in phase (each deser8 works on its own clock alone; in phase, the run
#   takes about half the time steps). The argument --phases lane gives the lane's offsets instead:
#   data even 0, edge even +31.25 ps, data odd +62.5 ps, edge odd +93.75 ps (written for
#   that case, which needs about twice the run time).
#   rst through 200 ohm with 100 ps edges, crossing vdd/2 at nrel*ui + 275 ps at its
#   source: 275 ps after the falling edges of the data-even clock at its source and 225 ps
#   before the next, and with --phases lane 181 ps after the edge-odd clock's falling edge
#   and 225 ps before the data-even one's next. deser8 retimes the release on its own ck
#   (cells/deser8.spice, "Reset retimer"): a fall 50 ps or more before a falling edge of ck
#   at the sources is taken at that edge and one at or after it at the next (the cell's
#   release deck, benches/deser/release.sh, at every corner), so every deser8 of every group
#   is released at its clock's falling edge F1 = (nrel+1)*ui (plus its group's offset) and
#   its divider starts at the next, F2. (Before the retimer the release had to fall while
#   ck was low, early in that phase, at 75 ps after the falling edges; that instant lies
#   19 ps before the edge-odd clock's falling edge with --phases lane.)
# Operating point: the power-down state, with rst high (every deser8 held in its set state,
#   docs/notes/deser8-slow-cold-op.md), the clocks low and the data static: ngspice's own
#   op, with no nodeset and no initial condition. Its one option, noopiter, skips the
#   plain Newton iteration from zero, which fails here (it ends in dynamic gmin stepping
#   without the option too; under KLU the failed iteration warns of a singular matrix,
#   which this bench takes for an error), and starts at gmin stepping.
# Solver: KLU (.option klu), as the lane's and the blocks' decks: the same waveforms and
#   energy as the default sparse solver at a third less CPU time (docs/runs/deser.md, "KLU");
#   the time is then nine tenths device evaluation.
# Tolerance: reltol=3e-3 (ngspice's default 1e-3). Where the time goes (4 words at typ,
#   `rusage all`, schematic, 2026-12-21; docs/runs/deser.md, "Where the CPU goes"): the
#   devices' load is nine tenths of the transient, 42 ms a Newton iteration (the 5600 PSP
#   MOSFETs of the sixteen cells), about 5 iterations a time point; the operating point 205
#   iterations, reading and expanding the netlist 24 s. With the default reltol the
#   truncation error sets the steps (150 of 1351 time points rejected); with 3e-3 the
#   breakpoints and the 40 ps cap set them (1 rejected of 1076) and the transient takes a
#   fifth fewer iterations (4998 against 6253). Against the default (4 words, and the
#   whole bench through signoff at typ, same record): the same words and 0 bits wrong, the
#   energy within the bench's tolerance of 1 % (+0.54 % on 4 words, +0.53 % on 16: 0.9139
#   against 0.9091 pJ/bit), ckw's falling crossings (the read instants) 1.9 to 5.1 ps later,
#   against the cell's 199 ps or more of set-up and hold at every corner
#   (cells/deser8.spice, "Output register"); 826.5 CPU s against 1020.8. At slow_cold
#   with it: 0 of 2048 wrong, 0.7872 pJ/bit (0.7857 in the cell's record, +0.19 %), 849.6
#   CPU s. Slow and fast were not run with it. Not kept: reltol=1e-2 (3 % fewer iterations
#   than 3e-3, the same energy), a 100 ps cap (with 3e-3: 2 % more iterations, 39 points
#   rejected, energy -0.66 %; with 1e-3: no fewer points), B sources' pwl(time) with a
#   200 ps cap (a fifth less CPU, but the read instants 6.7 to 12.5 ps later and the
#   energy -1.3 %).
# Saved vectors: ckw, the 128 outputs and vvdd's current alone (.save), what the bench
#   reads: no CPU time that the runs could see (313.6 against 310.3 s on 4 words at about
#   the same iterations), a third less memory (461 MB against 642 on 4 words; the whole
#   bench held about 1 GB).
# Processes: one ngspice process, this deck's one run (no two ngspice processes of this
#   bench at once); signoff runs the corners side by side. benches/lane/run.sh runs this
#   script on 4 words beside its own deck at typ.
# Time step: capped at 40 ps (.tran's fourth field); the print step stays 20 ps, so the
#   written waveforms keep their 20 ps grid and the read instants are found as before. Every
#   corner of the sources' linear edges (each clock edge's start and end, where the data
#   edges also fall) is a breakpoint of ngspice, after which the steps start at a few ps, so
#   the edges and the switching they start are resolved as with the 20 ps cap; the cap sets
#   the steps between them. Against the 20 ps cap (schematic, the whole bench, 2026-12-20,
#   run record "Deserialiser bench at the four corners", section "Step cap"): the same bits
#   wrong (0 of 2048) and output levels (least distance from vdd/2 at a read 0.5994 V at typ,
#   0.5694 V at slow_cold), energy +0.06 % at typ and -0.16 % at slow_cold, ckw's falling
#   crossings (the read instants) within 0.6 ps, and 1014 and 932 CPU s against 1252 and
#   1204 (a fifth less). ckw's rising crossings, which no figure uses, are 2.5 to 6 ps later.
#   Not kept: a 50 ps cap (read instants 1.9 ps later), and the same edges from B sources'
#   pwl(time), which set no breakpoints (a fifth fewer Newton iterations on 4 words, but read
#   instants 1.3 ps later at slow_cold); slow and fast were not run with the 40 ps cap.
# Loads: the level's own wire estimates, plus the logic's input, estimated at 2 fF on each
#   data/edge output and 5 fF on ckw.
# Coverage (docs/runs/deser.md, "The stimulus"): the 2048 bits of the row deser_bits are 16
#   words of the sixteen cells, 128 bits at each input; every word position of every output
#   changes both ways over them, and each input's bits hold all four bit pairs, but only 66
#   to 98 of the 128 7-bit patterns. A PRBS7 period at each input (127 bits, one period in
#   the 128 compared) would hold every 7-bit pattern but all-zeros: the better stimulus,
#   not made here (it changes the words and the energy that the lane takes from this
#   script, and needs its own runs at every corner).
# Check: at each falling edge of the level's ckw (the middle of the word for every group)
#   the 128 outputs are read (threshold vdd/2; a level within 10% of vdd of the threshold
#   counts as an error) and compared with the bits sent: output data(8k+i) of word m must
#   be bit N+8m-6+k of stream d(i), N being the number of whole ck periods before the
#   release of rst (deser8's documented word timing: the word after the rise of ckw at
#   F(8m+2) holds R(8m-5) .. R(8m+2)). Words 1..16 are compared: 16 x 8 x 16 = 2048 bits.
#   The comparison is obrix-meas words (tools/meas/README.md); its read instants are the
#   first falling crossing of ckw in the 1 ns after each word's nominal falling edge,
#   ui*(N + 8m + 6).
# Energy: from the vdd source over the compared word periods (sixteen: 64 ns) in the compared stretch,
#   divided by the bits that the lane carries in that time at 16 Gb/s (1024): the
#   deserialiser's share of the lane's energy per bit.
# Exits non-zero when ngspice fails, a figure can't be read, or a count is not as planned.
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/../common/no_env.sh"; no_obrix_env deser   # (benches/common/no_env.sh)
source "$(dirname "${BASH_SOURCE[0]}")/../common/ng_log.sh"   # ng_log_check (benches/common/ng_log.sh)

# The whole script is one function, read before it runs, so that an edit of this file
# during a run can't change what the running bench does.
fail() { echo "deser bench: $*" >&2; exit 1; }

main() {


  root=$(pwd)
  meas=$root/build/bin/obrix-meas
  [ -x "$meas" ] || fail "$meas is not built (make tools)"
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
  # --words N (default 16, the bench's 2048 bits) sets how many words are compared; the lane
  # bench runs this bench with 4 words for its energy share alone, to save time. signoff runs
  # it with no argument.
  words=16 phases=same
  while [ $# -gt 0 ]; do
    case $1 in
      --words) words=${2:-}; shift 2 || fail "--words needs a value" ;;
      --phases) phases=${2:-}; shift 2 || fail "--phases needs a value" ;;
      *) fail "unknown argument '$1' (--words N, --phases same|lane)" ;;
    esac
  done
  [[ "$words" =~ ^[0-9]+$ ]] && [ "$words" -ge 1 ] && [ "$words" -le 16 ] || fail "--words must be 1 to 16"
  [ "$phases" = same ] || [ "$phases" = lane ] || fail "--phases is same or lane"
  ui=500; nrel=4; nbits=140
  tstop=$(( ui*(nrel + 8*words + 6) + 1000 ))
  e_from=$(( ui*(nrel + 6) )); e_to=$(( ui*(nrel + 6 + 8*words) ))

  # The deck: the streams' sources and the bits sent come from obrix-meas nrz, the rest
  # is written here.
  local ph_de=0 ph_do=0 ph_ee=0 ph_eo=0
  if [ "$phases" = lane ]; then ph_do=62.5; ph_ee=31.25; ph_eo=93.75; fi
  {
    echo "* deser bench: sixteen deser8 of levels/deser.spice, 2 Gb/s PRBS15 streams"
    echo ".include $header"
    echo ".include $netlist"
    echo ".include $root/levels/deser.spice"
    echo "vvdd vdd 0 $vdd"
    local k kind i grp ph
    for k in $(seq 0 15); do
      if [ "$k" -lt 8 ]; then kind=d; else kind=e; fi
      i=$(( k % 8 ))
      if [ $(( i % 2 )) = 0 ]; then grp=${kind}e; else grp=${kind}o; fi
      ph=$(eval echo "\$ph_$grp")
      # stream k: bits 2000k + 85 .. of the PRBS15 from seed 1
      "$meas" nrz --order 15 --seed 1 --skip $(( 2000*k + 85 )) --bits $nbits --ui ${ui}p \
        --edge 60p --low 0 --high "$vdd" --delay ${ph}p --name "$kind$i" --node "s$kind$i" \
        --bitsout "$dir/sent_$kind$i.txt" || fail "obrix-meas nrz failed for stream $kind$i"
      echo "r$kind$i s$kind$i $kind$i 1k"
    done
    for grp in de do ee eo; do
      ph=$(eval echo "\$ph_$grp")
      echo "vck_$grp sck_$grp 0 pulse(0 $vdd $(awk -v u=$ui -v p=$ph 'BEGIN { printf "%g", u/2 + p - 30 }')p 60p 60p 190p ${ui}p)"
      echo "rck_$grp sck_$grp ck_$grp 1k"
    done
    local t1=$(( nrel*ui + 225 ))
    echo "vrst srst 0 pwl(0 $vdd ${t1}p $vdd $(( t1 + 100 ))p 0)"
    echo "rrst srst rst 200"
    echo "xdeser vdd 0 rst ck_de ck_do ck_ee ck_eo d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 ckw"
    echo "+$(for n in $(seq 0 63); do printf ' data%d' $n; done)"
    echo "+$(for n in $(seq 0 63); do printf ' edge%d' $n; done)"
    echo "+ deser"
    echo "* the logic's inputs (estimates): 2 fF on each output, 5 fF on ckw"
    for n in $(seq 0 63); do echo "cldata$n data$n 0 2f"; echo "cledge$n edge$n 0 2f"; done
    echo "clckw ckw 0 5f"
    echo ".option klu noopiter reltol=3e-3"
    echo ".tran 20p ${tstop}p 0 40p"
    echo "* what the bench reads: ckw, the 128 outputs and the supply's current"
    echo ".save v(ckw)$(for n in $(seq 0 63); do printf ' v(data%d)' $n; done)$(for n in $(seq 0 63); do printf ' v(edge%d)' $n; done) i(vvdd)"
    echo ".control"
    echo "run"
    echo "meas tran qvdd integ i(vvdd) from=${e_from}p to=${e_to}p"
    local v1="v(ckw)$(for n in $(seq 0 31); do printf ' v(data%d)' $n; done)"
    local v2="$(for n in $(seq 32 63); do printf ' v(data%d)' $n; done)"
    local v3="$(for n in $(seq 0 31); do printf ' v(edge%d)' $n; done)"
    local v4="$(for n in $(seq 32 63); do printf ' v(edge%d)' $n; done)"
    echo "linearize $v1"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "wrdata out1.dat $v1"
    echo "setplot tran1"
    echo "linearize $v2"
    echo "wrdata out2.dat $v2"
    echo "setplot tran1"
    echo "linearize $v3"
    echo "wrdata out3.dat $v3"
    echo "setplot tran1"
    echo "linearize $v4"
    echo "wrdata out4.dat $v4"
    echo ".endc"
    echo ".end"
  } > "$dir/deser_bench.spice"

  rm -f "$dir"/out*.dat
  set +e
  ( cd "$dir" && PDK=ihp-sg13g2 ngspice -b deser_bench.spice > run.log 2>&1 )
  rc=$?
  set -e
  # ngspice's error and stop lines, and a transient-op fallback, are printed as they stand
  # (benches/common/ng_log.sh), whatever its exit code; under KLU a singular matrix too (see
  # "Operating point")
  if [ $rc -ne 0 ]; then
    ng_log_check "$dir/run.log" "deser bench" 'singular matrix' || true
    fail "ngspice exited with $rc (log $dir/run.log)"
  fi
  ng_log_check "$dir/run.log" "deser bench" 'singular matrix' \
    || fail "ngspice exited 0 with the lines above in its log (log $dir/run.log)"
  for f in out1 out2 out3 out4; do [ -s "$dir/$f.dat" ] || fail "no waveform file $f.dat written"; done
  paste -d ' ' "$dir/out1.dat" "$dir/out2.dat" "$dir/out3.dat" "$dir/out4.dat" > "$dir/out.dat"

  # energy: the measure must be there and not failed
  grep -qiE 'qvdd.*fail' "$dir/run.log" && fail "the energy measure failed"
  q=$(sed -n 's/^ *qvdd *= *\([-+0-9.eE]*\).*/\1/p' "$dir/run.log" | tail -n 1)
  [[ "$q" =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]] || fail "can't read the vdd charge"

  # Word m (1..words) is read at the first falling crossing of ckw (vdd/2) in the 1 ns
  # after its nominal falling edge, ui*(nrel + 8m + 6); output data(8k+i) of word m must be
  # bit nrel + 8m - 6 + k of stream d(i) (edge(8k+i): of e(i)), i.e. bit offset nrel - 6.
  local streams=() kind i k cols
  for kind in d e; do
    for i in $(seq 0 7); do
      cols=""
      for k in $(seq 0 7); do
        if [ $kind = d ]; then cols+=",v(data$(( 8*k + i )))"; else cols+=",v(edge$(( 8*k + i )))"; fi
      done
      streams+=(--stream "$dir/sent_$kind$i.txt=${cols#,}")
    done
  done
  local th guard
  th=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", v / 2 }')
  guard=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", v / 10 }')
  res=$("$meas" words --wave "$dir/out.dat" --clock 'v(ckw)' --sample-on falling \
        --threshold "$th" --guard "$guard" --first $(( ui*(nrel + 14) ))p --period $(( 8*ui ))p \
        --window 1n --count "$words" --bit-offset $(( nrel - 6 )) "${streams[@]}") \
    || fail "the comparison failed"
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
  source "$root/benches/common/cpu.sh"; bench_cpu_s "$dir" || exit 1   # (benches/common/cpu.sh)
}

# One line: bash has read it whole before main runs, so an edit of this file during a
# run can't feed the shell a piece of the new text when main returns.
main "$@"; exit
