# cml_demux4 benches

Hand-run decks for `cells/cml_demux4.spice` (schematic). Run each one with

    benches/common/kit.sh run benches/cml_demux4/DECK CORNER RUNDIR [SEED]

and read its outputs in RUNDIR with the two scripts below. Every deck drives the block as
the lane does (and `rst`, the dividers' reset, from a CMOS source through 200 ohm: high
through the operating point, released at 0.3 ns in the decks that start with ibias on, at
15 ns in those that start from power-down): d from a source through 100 ohm a side (the sampler's load resistors) with
20 ps edges, ck from a source through 50 ohm a side with 30 ps edges, 100 uA into ibias from
a vdd-side current source, and 25 fF a side on every output (one cml2cmos input, estimated
at 10 fF, plus 15 fF of wire). The single-block decks put the block in the lane's even role
(`shr` at vss): its `c4m` back into its own `c4` over the lane's 4 fF a side, and on `c4s` the
lane's 20 fF a side to the odd demultiplexer plus that one's `c4` input, 60 fF a side (an
estimate: the charge an odd block's `c4` drew a 4 GHz edge in a scratch deck, 51 to 66 fF at
fast, typ and slow; docs/notes/cml_demux4-shared-divider.md). `tran_pair.spice` has both roles.

| deck | what it measures | outputs |
|---|---|---|
| `pd_op.spice` | the power-down state: no current into ibias, rst high, d and ck at vcc; the operating point alone (it must converge without help) | `pd_op.raw` for `check_limits.py` |
| `tran_startup.spice` | from the power-down state: 100 uA into ibias from 0.2 ns, the clock from 1 ns, rst released at 15 ns, PRBS7 on, 22 ns with every node kept | `startup.raw` (limits over power-down, start-up, reset with the clock running, release and run), `words.txt` (`--skip 17 --tck0 1000 --min-words 8`), `tails.txt` (time and the four dividers' latch currents, the clock pairs' collector currents) |
| `tran_settle.spice` | the lane's settle run at block level: the power-down state, then 100 uA into ibias from 0.2 ns with rst held high and ck still at its common mode, 80 ns at a largest step of 100 ps; `dstate` sets d static at a CML level (-1, 1, as the sampler's output in the lane's settled state) or at its common mode on both sides (0) | `settle.raw` (limits in reset with the clock still); it must run to 80 ns |
| `tran_prbs.spice` | 8 Gb/s PRBS7 (launched `tl` = 30 ps after each rising ck crossing), started from the power-down state as in the lane (current from 0.2 ns, rst released at 15 ns), 50 ns: the words from 17 ns, and the average vcc current from 18 to 50 ns | `words.txt` (`--skip 17`); `ivcc` in the log; `prbs.raw` (every node, for `check_limits.py`) |
| `tran_pair.spice` | an even (`xe`, `shr` at vss) and an odd (`xo`, `shr` at vdd) block wired as in levels/lane.spice, the odd one on the even one's 4 GHz clock: one ckd pair through 50 ohm a side (xo's ck swapped), a 16 Gb/s PRBS7 split as the two samplers pass it on (even bits into xe tl after the rising ckd crossings, odd bits into xo tl after the falling ones, 100 ohm a side), started as `tran_startup.spice` (power-down, current from 0.2 ns, clock from 1 ns, rst released at 15 ns), 30 ns with every node kept | `pair.raw` (`check_limits.py` on `xe` and on `xo`; `clock_delay.py`), `words_even.txt`, `words_odd.txt` (`check_pair.py`); `ivcc_even`, `ivcc_odd` (18 to 30 ns) in the log |
| `tran_window.spice` | the same for 10 ns at each data launch `tl` in its list (one period): where the captured bit changes | `words_TL.txt` |
| `tran_levels.spice` | 8 ns at three input cases at the edges of the CML window (lowest and smallest, largest, highest common mode) | `levels_N.raw`, `words_N.txt` |
| `tran_limits.spice` | 6 ns with every node kept, for the device limits and the inner clock timing | `limits.raw` |
| `tran_sampler.spice` | `tran_prbs.spice` with the real `cells/cml_sampler.spice` (trim code 32) as the driver of d, on the same ck (with `rshunt=1e10`, which the sampler's operating point needs) | `words.txt`; `ivcc`, `ivcc_sampler` |
| `ac_cin.spice` | per-side capacitance of d and ck under differential drive, at the DC operating point (in reset), of an even block (`cd`, `cck`) and of an odd one on its 4 GHz clock (`cdo`, `ccko`: its clock buffers carry no current) | log |

`pd_op.spice`, `tran_startup.spice`, `tran_prbs.spice`, `tran_settle.spice`, `tran_pair.spice`
and `ac_cin.spice` start with every npn13G2 off (one `alter @q....[off]=1` line an HBT of the cell, 134,
before the analysis; docs/notes/hbt-off-rule.md, the rule for a start from no .nodeset):
without it the start-up deck's operating point at slow failed every method
(docs/notes/cml_demux4-reset-tail-switch.md). The lines name the cell's HBTs by their paths
(xdut.xa1.xc.xq1, xdut.xm1.xl.xc.xq1, xdut.xdb.xq1, ...): a change of the cell's hierarchy
changes them too. Even so ngspice may still use dynamic or true gmin stepping for the
power-down state at some corners; the logs say which.

Scripts (each has `--selftest`: a known answer, swapped and reversed outputs, a word clock
at half the rate, too few words, a garbled file; and for the limits: a clean case, a
saturation and a VCE excess at one time point, a missing net, a garbled raw file):

- `check_words.py WORDS [--skip NS] [--tl PS] [--min-words N]`: samples q0..q3 at every
  rising ckw crossing after `--skip`, and passes only if at least N words are all four
  consecutive PRBS7 bits at one alignment, q0 the earliest. It also prints the smallest |q|
  at the sampling instants, where q changes against the nearest falling ckw crossing, and
  the latency from the launch of a word's last bit (for `tran_prbs.spice`, `--tl` is the
  deck's `tl`).
- `check_pair.py WORDS_EVEN WORDS_ODD [--skip NS] [--min-words N] [--offset BITS]`: for
  `tran_pair.spice`: each block's words at its own rising ckw crossings must be right (the
  even one on the even bits of the 16 Gb/s PRBS7, the odd one on the odd bits), and each
  even word and the odd word nearest it in time must be in received order: the odd word's
  q0 the bit right after the even word's q0 (offset +1, what docs/logic.md takes). It prints
  the offsets and the odd ckw edge less the even one. Self-test: the known answer (+1, 62.5
  ps), an odd word one odd bit late (+3) and early (-1), the streams swapped, q0/q1 swapped,
  too few words, a garbled file.
- `clock_delay.py RAW REF_P REF_N rise|fall SIG_P SIG_N FROM_NS TO_NS`: the delay of a
  differential signal's crossings after the last crossing of a reference in the given
  direction, e.g. the 4 GHz c4 (the instants at which stage 1 captures) after ck. Self-test:
  a synthetic raw file with known crossings (100 ps after the rising reference, 37.5 ps after
  the falling one, the signal's sides swapped), a missing node, a garbled file.
- `check_limits.py RAW cells/cml_demux4.spice xdut PORTNETS...`: flattens the block to its
  kit devices and prints the worst |VCE|, VBC and |VBE| of every npn13G2 (docs/blocks.md; |VBE|
  at most 1.6 V, the kit's card), and |Vgs|,
  |Vgd|, |Vds|, |Vgb|, |Vdb|, |Vsb| of every MOS over all time points: sg13_lv 1.5 V between
  gate, drain and source (docs/blocks.md) and 1.6 V to the bulk; sg13_hv_nmos 3.0 V between
  its terminals (gate to bulk included) and 1.6 V drain or source to the bulk (the kit's
  model cards sg13g2_lv_nmos_psp and sg13g2_hv_nmos_psp: VGS_MAX ... VSB_MAX).
- `prbs7_pwl.py`: prints the PRBS7 PWL that the decks carry inline.

The decks tran_window, tran_levels, tran_limits and tran_sampler were not rerun after the
reset, the tail cascodes, the smaller mirror units, the latches' tail switches and the shared
divider (their block instance has the present ports, in the even role, and nothing more was
changed in them); they still start with ibias on at the operating point (which at typ did not
converge for tran_prbs with an earlier cell), with ngspice's own HBT start.

Port nets for `check_limits.py`, in the cell's port order: the single-block decks
`d_p d_n ck_p ck_n q0_p q0_n q1_p q1_n q2_p q2_n q3_p q3_n ckw_p ckw_n c4_p c4_n c4_p c4_n
c4s_p c4s_n 0 rst ibias vcc vdd 0`; `tran_pair.spice`, xe: `de_p de_n ckd_p ckd_n qe0_p qe0_n
qe1_p qe1_n qe2_p qe2_n qe3_p qe3_n wke_p wke_n c4e_p c4e_n c4e_p c4e_n c4x_p c4x_n 0 rst ibe
vcce vdd 0`, xo: `do_p do_n ckd_n ckd_p qo0_p qo0_n qo1_p qo1_n qo2_p qo2_n qo3_p qo3_n wko_p
wko_n c4x_p c4x_n c4mo_p c4mo_n c4so_p c4so_n vdd rst ibo vcco vdd 0`.

Not covered here: noise and jitter (ngspice's transient is noiseless), mismatch beyond one
seed, supply ramps, and the real cml2cmos as the load.
