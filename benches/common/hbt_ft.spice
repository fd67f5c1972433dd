* npn13G2 (Nx=1) transit frequency against collector current, VCE 1.2 V, at the corner
* of the header: fT = f |h21(f)| at 10 GHz, well above the beta corner and below fT, where
* |h21| falls at 20 dB a decade (h21 = ic / ib, small signal). The collector current of
* each point is set by a DC base current (a bench source; the emitter at ground); the
* base is driven by an ac current and the collector held at DC by a voltage source.
* Run: benches/common/kit.sh run benches/common/hbt_ft.spice CORNER RUNDIR
* Prints, for each collector current, "ft_ghz ic_ma=I ft=F".
.include header.spice
vc c 0 1.2
ib 0 b dc 1u ac 1
xq c b 0 0 npn13G2 Nx=1
.control
option rshunt=1e12
foreach ibv 1u 2u 3u 4u 5u 6u 8u 10u 12u 15u
  alter ib dc = $ibv
  op
  let icv = -1000 * i(vc)
  ac lin 1 10e9 10e9
  let h21 = mag(-i(vc)) / 1
  let ft = 10 * h21
  echo "ft_ghz ic_ma=$&op1.icv ft=$&ft"
  destroy all
end
.endc
.end
