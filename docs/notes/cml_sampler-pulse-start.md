# cml_sampler: the pulse deck's start at slow

**What failed.** With the rsil master loads (the note "cml_sampler: half-clocked
regeneration gain at slow"), bench blocks stopped at slow in its pulse measurement, inside
the lane's training: "code 0 moves by 0.00137017 V before the bit arrives (peak
0.135905)", against the 1% of the peak (1.359 mV) that benches/blocks/pulse.awk allowed
between 0 and t0 + 16 UI.

**Cause.** The pulse deck's operating point is not the state that the front end keeps. In
the front-end part the samplers' clock nets are held, so each sampler's master is a
half-clocked latch; its loop gain there is now 1.25 at slow (0.91 with the earlier rppd
loads, when the balanced state was the only one). At slow the deck's operating point fails
dynamic and true gmin stepping and is found by source stepping, which lands on the
balanced (metastable) state of the four masters: v(mp) - v(mn) = 0.18 mV at t = 0, where the
settle deck it starts from had ended latched (v(mn) - v(mp) = 53 mV). In the transient the
four masters, alike, fall from that state into a latched one (v(mp) - v(mn) = 0.4 mV at
0.375 ns, 33 mV at 0.75 ns, 52 mV from 1 ns) and their slaves with them, and that
kicks the CTLE's output through the samplers' inputs: p (the pulse's scaling, (v - v0)/2
x 8) moved by up to 1.96 mV from its settled level between 0.25 and 1.1 ns. From 1.34 ns
to the window's start at 1.84 ns it stayed within 0.67 uV of p; the bit reaches the CTLE's
output at about 2.12 ns. Taken into the
baseline v0 (the mean from 0 to t0 + 16 UI, as pulse.awk did), the kick put 0.57 mV on
every sample of code 0's pulse. The model sums the pulse over every cursor of its window
(64 UI), so such an error is up to 64 times larger in its sum: the check was right to stop
the bench. The bias's settling was not the cause: ib_samp0 stayed within 20 uV over the
whole transient.

**Fix.** pulse.awk takes v0 as the mean of the 8 UI just before the window's start (6 UI
before the earliest peak), where the model's sum begins, and requires every sample there
to lie within 1% of the code's peak divided by the window's cursors (64): a baseline error
whose sum over the window stays within 1% of the peak. That is tighter than the old bound
(1% a sample) where it matters and no longer judges the deck's start, which enters no
figure; pulse.awk's header gives the reasoning, and it prints each code's largest movement
in that stretch (pulse_base_move_v_bK) and before it (pulse_start_move_v_bK). Tests in
tests/blocks/run.sh: a start kick that has died out is left out of v0 (the peak exact); 1 uV
in the stretch passes and 2 uV fails (p 4.0e-6 and 7.9e-6 V against a bound of 6.25e-6 V);
a precursor that starts before the window fails. The old pulse.awk fails the new known
answers (five tests).

**Runs** (schematic, 2026-12-19, the cell with the rsil loads, cells/cml_demux4.spice as
committed). From the project root, in a work folder W:

    export PDK=ihp-sg13g2
    bash benches/common/kit.sh header slow > W/header.spice
    cat cells/*.spice > W/netlist.spice
    export SIGNOFF_HEADER=W/header.spice SIGNOFF_NETLIST=W/netlist.spice SIGNOFF_CORNER=slow SIGNOFF_DIR=W
    source benches/blocks/run.sh; bash benches/common/kit.sh spiceinit W
    blocks_fe_ac W; blocks_pulse W

(with BLOCKS_POOL and a pool of one token on file descriptor 9, as blocks_main makes it,
for one ngspice process at a time). The figures of the cause are from the same run at
boost code 0 alone (BLOCKS_FE_CODES=0, then blocks_pulse_deck W pulse_c0 0 and the deck's
wrdata extended by the four samplers' mp, mn, q and ib_samp0).
With the fixed pulse.awk, that run (2026-12-19/20, 1279 CPU s for its 24 decks) measured
all eight codes: peaks 0.135 V (code 0) to 0.428 V (code 7); the baseline stretch moved by
at most 0.70 uV of p (code 6; the bound is 21 uV at code 0), and the start by 1.97 mV at
codes 0 to 6. Code 7's operating point was found without source stepping and on a latched
state: its start moved by 0.01 uV. Code 0's peak is 0.135334 V against 0.135905 V with the
old baseline, the 0.57 mV above.

**Left.** The fe_ac and noise decks of bench blocks start the same way, so at slow their
small-signal analyses may be taken at the masters' balanced state, where a latch's
small-signal admittance has no meaning (the header of benches/cml_sampler/cin.spice); their
samplers load the CTLE through the data pair's base, so the effect on the boost, return
loss and noise is expected to be small, but it was not measured. Holding each master
latched in those decks (a .nodeset that Newton's iteration keeps, or a small input) is a
change of benches/blocks/run.sh, not made here.
