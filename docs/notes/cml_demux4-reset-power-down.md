# cml_demux4: dividers without a reset, tails over their limits in power-down, a slow bias line

**State (2026-12-21).** Both items left open below are closed: the latch tails are switched in
series at reset (note "cml_demux4: a slow tail start after the reset, a reset sink outside its
card") and the buffer and follower tails sit under isolated-NMOS cascodes (note "cml_demux4: the
buffers' and followers' tail NMOS over their limits in power-down"); in the block's decks no device is over a limit at any corner
(docs/runs/cml_demux4-2026-12-21.md).

**What failed.**
1. The two CML dividers (xm1 xs1, xm2 xs2) had no reset: in DC their only solution with the
   clock at its common mode is the saddle (a master at 66 uV differential in the lane's typ
   print), and their phase after start-up was whatever noise or mismatch left. The lane's
   operating point could not be found from that (lane-power-down-start.md).
2. With no current into ibias (the lane's power-down state, every CML output in front at
   vcc) the tails of the input buffers, the word-clock buffers and the emitter followers
   saw their drains float up to vcc less one leakage VBE: 1.97 V at typ and 2.01 V at fast on
   xdb's tail NMOS (an sg13_lv device: Vds, Vgd at most 1.5 V, Vdb 1.6 V). Their rppd tail
   resistors, there for the operating point, carry no current then and drop nothing.
3. After the first fix (npn13G2 cascodes, below) the latches' tails, which hang two
   leakage VBE under vcc, still reached 1.50 to 1.55 V at slow (100 C, where a leakage VBE
   is smallest): 31 devices over 1.5 V (benches/cml_demux4/pd_op.spice, slow).
4. In the start-up deck the cascodes' VCE overshot to 1.52 V at typ while the tail
   current came up, with the pair's emitter node still at its power-down level
   (tran_startup.spice, typ).
5. The ibias line took 30 ns or more to charge from the bias block's 100 uA: 150 mirror
   units of w=2u l=1u and 600 fF of cap_cmim (about 4.5 pF); in the lane its 1 % settling came
   36.9 ns after en rose, one of the two slowest lines (build/h5/op_typ_static).

6. In the lane's settle run (the lane biased, clocks still, reset held) the stage-1 latch
   xb3 of the first demultiplexer stopped ngspice with "Timestep too small" at 16.5 ns, as
   the bias current came up (typ, 100 ps largest step; a run in build/h5/lane_typ, since
   overwritten): with the
   dividers held, c4 stands still, so xb2 holds a balanced state and becomes regenerative
   as its current rises, a bifurcation that Newton must cross.
7. With a 2u/2u transmission gate on nbr (its gates see only 0.4 to 0.7 V of drive at the
   ibias level) the dividers started 1.7 ns after the release at slow_cold, and the first
   words of tran_prbs.spice were wrong (3 bits, build/h5/dmf/prbs_slow_cold).

**Fixes** (cells/cml_demux4.spice, its header has the reasons and the figures).
1. Reset `rst` (new port, CMOS at vdd, high in reset; the cell gets `vdd` for it): in reset
   every latch's tail (the dividers' and, since fix 6, the data latches' too) hangs from a
   gate line nbr that a transmission gate switches from ibias to vss, so none carries
   current or can regenerate, and a reset sink
   on each (an sg13_lv mirror unit on ibias under an sg13_hv_nmos switch with rst on its
   gate; the hv device takes q_n's 2.5 V, its source stays below vdd - Vth) pulls q_n down
   through the load: m1 = s1 = m2 = s2 = high, a state that does not depend on anything
   else. An hv device held off loads q_p the same for symmetry. Released, the dividers toggle
   from the first clock edges at one phase (tran_startup.spice, typ: 12 of 12 words right from
   the first after the release, alignment 65 at each run).
2. Buffers' and followers' tails: an npn13G2 cascode with its base at vdd over the mirror
   NMOS instead of the rppd tail resistor; it takes the 2 V in power-down (VCE 1.25 to 1.38 V)
   while the NMOS drain stays under vdd less a VBE.
3. A keep-alive NMOS (w=0.15u l=10u, gate at vdd, 1 to 3 uA) under each follower's cascode:
   the followers, and through them every latch's clock pair, then sit a conducting VBE lower
   in power-down; the latch tails fall to 1.17 to 1.42 V.
4. The same keep-alive under each buffer's cascode: the emitter node is at a conducting
   VBE already when the current rises; the start-up deck's worst VCE fell to 1.33 V (typ).
5. Mirror units w=1u l=0.5u (the same W/L, a quarter of the gate area; the output current
   against Vds within 2 % of the old unit's from 0.3 to 1.3 V at slow_cold and fast, scratch
   deck build/h5/hvchar/lv.cir) and xcib 294 fF: the line is within 1 % of its final
   voltage 13.6 ns after a 100 uA step at typ (tran_startup.spice).
6. The data latches' tails on nbr too (fix 1): in reset no latch of the block is biased.
7. Transmission gate 4u (NMOS) and 8u (PMOS): at slow_cold the words of tran_prbs.spice are
   then right from 1.7 ns after the release (build/h5/dmf/prbs3_slow_cold).

**Withdrawn: fixes 2, 3 and 4.** With the cascodes the lane's power-down operating point
failed at typ (in the bench's settle deck) and at fast (op-only copy), through gmin stepping,
source stepping and the transient operating point, while the same lane decks with the rppd
tails converged (build/h5/sop_typ_D, sop_fast_D, op_fast_dmD; variants without the reset
sinks, without the keep-alives, with the old mirror units and with rst low all failed at fast
as well). The buffers and followers are back to their rppd tails; their tail NMOS again see
up to 2.02 V of Vds in power-down (pd_op.spice, build/h5/dmr: 36 to 74 devices over a limit
by corner), which is left open: a tail device that takes 2 V without making the power-down
state hard for Newton is still to be found (the hv NMOS, below, is no mirror at these
currents).

**Left open.** In the lane the nbr line, filled from each block's ibias line after the
release, took the lane's vcc current 9.3 ns to settle (typ, build/h5/lane_typ_0845); the lane
bench waits for it. A series switch in each latch's tail (gate rst_b) with the mirror gates
left on ibias in reset would make the release immediate. (Built: cml_demux4-reset-tail-switch.md, which also
replaces the reset sink and the transmission gate.)

sg13_hv_nmos was tried as the tail itself and dropped: at 50 uA in w=2u l=1u it needs
Vgs 1.28 to 1.30 V (typ, slow_cold), and at w=10u l=0.45u still 0.80 to 0.89 V with 20 % of
current change from Vds 0.3 to 1.0 V (scratch decks build/h5/hvchar/hv*.cir), outside the
ibias port's 0.45 to 0.85 V and poor as a mirror.

**Runs** (benches/common/kit.sh, run folders build/h5/dmf/ and build/h5/dm/, schematic,
figures in the cell's header): pd_op.spice at typ, slow, slow_cold, fast (power-down, the
present cell's power-down state); tran_startup.spice at typ, slow, slow_cold with the cell
before fixes 6 and 7 (reset released at 8 ns; at slow 2 of 12 words were wrong in the 2 ns
after the release, with the ibias line still 8 % low, the reason the deck now releases at
15 ns); tran_prbs.spice at fast and slow before fixes 6 and 7, at slow_cold with them.
Not rerun with the present cell: tran_startup.spice at any corner, tran_prbs.spice at typ
(its old start, with ibias on at the operating point, did not converge at typ; the deck now
starts from power-down), tran_window, tran_levels, tran_limits, tran_sampler, ac_cin.
