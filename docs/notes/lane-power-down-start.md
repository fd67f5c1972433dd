# lane: the operating point from the power-down state, and the start-up it costs

**What failed.** The lane bench found the whole lane's DC operating point only at typ, and
only from a guess made of two parts of the lane solved alone
(lane-operating-point.md, lane-corner-operating-point.md, lane-clock-part-op-codes.md).
Tried on op-only copies of the slow part deck, gmin and source stepping failed in every
variant (clocks held differentially, self-heating off, the default solver, no transmitter
and channel, slow models at 27 C, typ models at 100 C), while the same deck converged at typ.

**Cause.** With the bias on and the clocks still, about 80 regenerative loops (the
samplers' latches, the demultiplexers' latches, the eight dividers) sit half-clocked: the
samplers' clocks are capacitor-coupled, so no held clock reaches them, and each divider has
only a saddle solution (a divider master at 66 uV differential in the typ print). The DC
problem has many solutions and a saddle among them; which one Newton's iteration reaches,
if any, depends on the corner and the starting point.

**Fix.** The bench (benches/lane/run.sh) solves the operating point in the power-down
state and starts the lane from it, in two ngspice runs of one deck:
- run "settle": op with the bias block's `en` low (every ibias port carries no current, so
  no latch can regenerate), the dividers' reset `rst` high (a new port of cml_demux4 and of
  the lane: cml_demux4-reset-power-down.md), the bench clocks still at their common mode and
  the transmitter idle at its common mode. ngspice finds this state with its own iteration
  (dynamic gmin stepping), with no .nodeset and no per-corner setting. Then `en` rises at
  0.1 ns and the lane settles for 80 ns with the clocks still, at a largest step of 100 ps;
  the last time point (every node) is written;
- run "run": the same deck with `en` high; its op starts from the settle run's last node
  voltages (.nodeset) and converges to them without stepping (the bench checks that the
  vcc currents agree to 1 %); the transmitter's first bit leaves at 0.2 ns, the bench
  clocks (now sinusoids) start at 2.2 ns, `rst` falls at 2.7 ns, the bits are compared
  from 13.2 ns on, at a largest step of 5 ps. At typ with the cells committed at 09:08 and
  cml_demux4 as changed: 0 of 272 bits wrong, cpu_s_per_bit 0.768 over both runs, 2.62 over
  the running run alone (docs/runs/lane-power-down-typ.md).

The two seeded parts, their awk and the .nodeset from parts are gone from the bench.

**Met on the way** (each a scratch run, folder not kept, typ unless said, schematic):
- one run with the 40 ns of settling at a 10 ps largest step cost 322 CPU s for the
  settling alone (a run of 07:58, the cells of the working tree), so the settling moved
  to its own run at 100 ps;
- at 100 ps the settle run stopped with "Timestep too small" in a stage-1 latch of the
  first demultiplexer (xmde.xb3) at 16.5 ns, where the bias current came up under latches
  holding balanced states (a bifurcation); cml_demux4 now holds every latch unbiased while
  `rst` is high, and the settle run then passed (83 CPU s for 80 ns);
- with the committed bias block, the lane's vcc current was still rising at 150 ns after
  `en` (55 mA against about 84 mA; op_typ_statichead): its start-up takes longer than any
  bench can wait. The runs recorded with this bench use the bias block of the working tree
  of that day (its new start-up), the other blocks as committed, and cml_demux4 as changed;
- at a 10 ps largest step the run "run" stopped 0.2 ns after the clocks started ("Timestep
  too small" in xlane.xcweo.xq6, a converter's HBT, after "The temperature limiting function
  received NaN"); the same deck passed at 5 ps (r2test_5e-12);
- with the bits compared from 1.5 ns after the reset's release, 2 of 272 bits were wrong at
  typ (one in each of two data-odd streams), none from 2.5 ns on (256 bits): after the
  release the demultiplexers' latch gate line fills from each block's ibias line, and the
  lane's vcc current took 9.3 ns to come within 1 % of its final 89.9 mA (lane_typ_0845;
  docs/runs/lane-power-down-typ.md). The bench now compares from 10.5 ns after the release.
  A series switch in each latch's tail, with the mirror gates left on the ibias line in
  reset, would make the release immediate; not built.

**Runs** (op of the power-down state; schematic; scratch folders, not kept):
- with the cells committed at 09:08 on 2026-12-19 (bias, rx_term, ctle, clk_buf, cml2cmos
  with their new power-down states) and cml_demux4 as changed (rppd tails, see
  cml_demux4-reset-power-down.md), the bench's own settle deck converges by dynamic gmin
  stepping at typ (lane_typ), fast, slow and slow_cold (sopf_fast, sopf_slow,
  sopf_slow_cold; 15 to 31 CPU s), the same way at each corner;
- with the kit's mismatch at typ it did not converge, seed 1 in every cell set tried (op_typ_s1,
  op_typ_s1_new, op_typ_s1_head and the variants without samplers, CTLE, converters or
  demultiplexers, with rshunt 1e9, 1e8, 1e6, gmin 1e-9, the sparse solver) and seed 2 with
  the cells committed before 09:08 (op_typ_s2_head); dynamic and true gmin stepping, source
  stepping and the transient operating point all fail. The clock path alone converged
  (op_typ_s1_clk), the data path with its clocks held did not (op_typ_s1_data). In the
  power-down state the converters sit with their output latch (cml2cmos o3, o3b, both
  0.99 V; o1, o2 at 0.41 V) at its balanced point and draw 14.9 to 15.1 mA from vdd, with the
  cells committed before 09:08 (op_typ_head, op_typ_static) and with those committed at 09:08
  (op_typ_nh): a regenerative CMOS latch at its saddle, which mismatch pushes to one side,
  the likeliest cause (cml2cmos, typ, seeds 1 and 2), not proven. A .nodeset from the
  nominal power-down state let seed 1 converge (op_typ_s1_ns) but not seed 2 (op_typ_s2_ns);
  the bench does not use it. With the cells committed at 09:08 and cml_demux4 as changed,
  the bench's settle deck fails the same way at seeds 1 and 2 (sopm_s1, sopm_s2), so the
  rows with mismatch samples stay without a figure.

**Settling after en rises** (the lane with the clocks still and the transmitter idle, en at
0.1 ns, op-only scratch decks with a transient, op_typ_static and op_slow_cold_static (not kept),
tmax 20 ps; schematic):

| | typ | slow_cold |
|---|---|---|
| bias gate line pb within 1 % | 19.6 ns | 19.7 ns |
| CTLE ibias line within 1 % | 24.3 ns | 24.6 ns |
| sampler ibias line (ib_samp0) within 1 % | 38.3 ns | 49.7 ns |
| demultiplexer ibias line (ib_demux0) within 1 % | 36.9 ns (units of 2u/1u) | 26.4 ns |
| lane vcc current within 1 % of final | 38.4 ns | 48.0 ns |
| vcc current with en low (power-down) | 5.5 mA | 4.6 mA |
| vdd current with en low (power-down) | 14.9 mA | 10.8 mA |

The first 8 to 10 ns are the bias block's own start (pb falls from vdd before any output
conducts); after that each block's mirror line charges from its 100 uA. The samplers'
line is the slowest. The bench waits BIAS_SETTLE after en before it starts the clocks (the
figure and its reason are in the bench's header).

The power-down state still draws current from both supplies (5.5 mA from vcc and 14.9 mA
from vdd at typ, with every ibias at zero): some block's supply path does not depend on its
bias. Which block was not measured here.
