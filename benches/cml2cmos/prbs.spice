* cml2cmos bench: 2 Gb/s PRBS7 CML data in, CMOS data out (delays over a pattern)
*
* Run: benches/common/kit.sh run benches/cml2cmos/prbs.spice CORNER RUNDIR
*      python3 benches/cml2cmos/limits.py --devices RUNDIR/devices.txt --raw RUNDIR/prbs_K.raw
*        --prefix x1.   (K = 1 .. 5, one raw file a case; every device limit of the cell)
* Source: 2 Gb/s PRBS7 (x^7 + x^6 + 1, seed 1, the first 40 bits), 50 ps linear edges, as a
*   data output q0..q3 of a cml_demux4 (its output latches' rppd loads, w=2u l=10.5u to vcc):
*   each side a source through the same rppd (1.40 kohm at typ) with the lane's 15 fF of wire
*   a side (levels/lane.spice), for the five input cases of clk.spice (high level vcc+hi, low
*   level vcc+hi-sw).
* Bias: as clk.spice (1 V / rppd of 10 kohm nominal into ibias).
* Load: a data converter drives one deser8 d input and 10 fF of wire (levels/deser.spice):
*   here one real deser8 (its d input) and 10 fF.
* Prints per case: the shortest and longest delay of rising and of falling edges over the
*   pattern (input differential crossing to out at vdd/2), over its first seven rising
*   and seven falling input edges; writes devices.txt (`listing e`) and prbs_K.raw for the
*   limits of every device.
* A measure that fails leaves its sentinel -1, which shows in the printout.
.include header.spice
.include cells/cml2cmos.spice
.include cells/deser8.spice
.param hi=0 sw=0.22
* PRBS7 seed 1, 500 ps a bit, +-1 levels with 50 ps edges (the first 40 bits:
* 0000001000001100001010001111001000101100, bit n from n*500 ps)
vpat pat 0 pwl(0 -1 2975p -1 3025p 1 3475p 1 3525p -1 5975p -1 6025p 1 6975p 1 7025p -1 8975p -1 
+ 9025p 1 9475p 1 9525p -1 9975p -1 10025p 1 10475p 1 10525p -1 11975p -1 12025p 1 13975p 1 
+ 14025p -1 14975p -1 15025p 1 15475p 1 15525p -1 16975p -1 17025p 1 17475p 1 17525p -1 
+ 17975p -1 18025p 1 18975p 1 19025p -1)
bip sp 0 v={vcc+hi-0.5*sw}+{0.5*sw}*v(pat)
bin sn 0 v={vcc+hi-0.5*sw}-{0.5*sw}*v(pat)
* the demultiplexer's output-latch loads (w=2u l=10.5u) as the source impedance, and the wire
xrsp sp inp 0 rppd w=2u l=10.5u b=0
xrsn sn inn 0 rppd w=2u l=10.5u b=0
cwip inp 0 15f
cwin inn 0 15f
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vrb rbp 0 1
xrb rbp rbm 0 rppd w=2u l=76.9u b=0
vsense rbm 0 0
fib 0 ibias vsense 1
x1 inp inn out ibias vcc vdd 0 cml2cmos
cwire out 0 10f
xl out ckl vddl q0 q1 q2 q3 q4 q5 q6 q7 ckw vddl 0 deser8
* the load deser8 is powered up in the transient (a plain operating point of the two
* together did not converge at some corners)
vvddl vddl 0 pwl(0 0 100p 0 300p {vdd})
vckl ckl 0 0
.tran 5p 21n
.control
set filetype=binary
listing e > devices.txt
set his = ( 0.01 0.01 -0.01 -0.01 0 )
set sws = ( 0.26 0.18 0.26 0.18 0.22 )
foreach k 1 2 3 4 5
  alterparam hi = $his[$k]
  alterparam sw = $sws[$k]
  reset
  tran 5p 21n
  write prbs_{$k}.raw
  let vh = 0.5*v(vdd)[0]
  let vd = v(inp)-v(inn)
  let rmin = 1
  let rmax = 0
  let fmin = 1
  let fmax = 0
  let j = 1
  while j <= 7
    let tin = -1
    let tout = -1
    meas tran tin when vd=0 rise=$&j
    meas tran tout when v(out)=$&vh rise=1 td=$&tin
    let d = tout - tin
    if tin < 0 | tout < 0
      let d = -1
    end
    if d < rmin
      let rmin = d
    end
    if d > rmax
      let rmax = d
    end
    let tin = -1
    let tout = -1
    meas tran tin when vd=0 fall=$&j
    meas tran tout when v(out)=$&vh fall=1 td=$&tin
    let d = tout - tin
    if tin < 0 | tout < 0
      let d = -1
    end
    if d < fmin
      let fmin = d
    end
    if d > fmax
      let fmax = d
    end
    let j = j + 1
  end
  echo "case $k: high level vcc+($his[$k]), swing $sws[$k]"
  print rmin rmax fmin fmax
end
.endc
.end
