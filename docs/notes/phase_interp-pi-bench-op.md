# phase_interp bench: no operating point with the two demultiplexers on the clock

**What failed.** The code-phase deck benches/phase_interp/phase_interp_tb.spice was given
the lane's data-clock load after the interpolator's clk_buf (levels/lane.spice: 60 fF of
wire a side, two cml_sampler and two cml_demux4 instances on ckd, one of each on the
swapped clock; the samplers' data held through 88 ohm at vcc-0.38 V, 10 mV apart; the
demultiplexers' data from the samplers, rst high, on their own vcc source). Its operating
point at typ, code 0 (schematic of 8ad9352, 2026-12-20 09:47 to 10:05 UTC, scratch folders,
not kept) did not converge:
- from scratch (the deck's transient, as each code runs): dynamic gmin stepping, true gmin
  stepping and source stepping all failed ("Transient op failed, timestep too small"),
  593 CPU s;
- the same with the demultiplexers' data held through 215 ohm at vcc-0.3 V, 10 mV apart,
  instead of the samplers' outputs (an `op`): every method failed;
- the power-down state (every ibias at zero through the operating point, the clocks held at
  their common mode): every method failed ("trouble with xri.xq1a"); with every npn13G2
  started off (benches/common/hbt_off.awk, mode all) it converged by source stepping
  (33 CPU s), and a 30 ns transient with the bias rising settled;
- code 0 from that settled state as .nodeset (the off rule on): Newton and dynamic and true
  gmin stepping failed, source stepping converged (127 CPU s for the deck); code 1 from the
  solution of a DC sweep that carried code 0's operating point to code 1 failed Newton and
  dynamic gmin stepping too (stopped after a minute).
With the two demultiplexers replaced by their clock-input capacitance (2 x 15.8 fF a side)
and the samplers kept, the operating point converged from scratch by dynamic gmin stepping
(475 iterations, 2.6 s of analysis).

**Cause.** Not found; bench blocks met the same (docs/notes/blocks-pi-demux-load.md: the
clock path with a sampler and a demultiplexer together had no operating point).

**What the bench does instead.** The demultiplexers are their clock inputs' capacitance,
a plain C of 2 x 15.8 fF a side on each side of ckd (15.8 fF a side is the largest
clock-input load of cml_demux4 over the four corners in its header, from its ac_cin deck,
schematic), as bench blocks has them; the two samplers stay as instances.

**State.** Open: the deck should take the demultiplexer instances back once their operating
point converges beside the samplers.

Commands: `signoff`-free scratch runs of the deck that benches/phase_interp/pi_bench.sh
builds (its function pi_deck) at typ, each by `ngspice -b DECK` in a folder with the kit
header of `benches/common/kit.sh header typ` and `benches/common/kit.sh spiceinit`.
