# cml_sampler: half-clocked regeneration gain at slow

**What failed.** At the balanced DC state (the capacitor-coupled clock splits each tail
equally) the master's regenerative loop gain gm*RL is 0.91 at slow (100 C), against 1.32 at
slow_cold and 1.75 at fast (benches/cml_sampler/gain.sh at the lane's levels, code 32,
schematic, run folders build/h4/gain_CORNER, 2026-12-19; at typ the iteration found a
latched state, 1.27). Below 1 the latch has no regeneration at the clock crossing itself,
only once the clock has moved the tail into the regenerative pair. In the sampler bench at
slow (no mismatch, build/h4/bA_slow2) 4 of the run's decisions ended with |q_p - q_n| under
50 mV at their read instant; none at typ (build/h4/s7) or fast (build/h4/bA_fast).

**Cause.** For a bipolar latch the half-clocked gain is (I_tail/4) RL / VT = swing / (4 VT).
The swing I_tail RL is held over corners by the bias block (rppd-referenced current into
rppd loads), while VT is 32 mV at 100 C against 22 mV at -20 C.

**What bounds the swing.** With the contract's top input (docs/blocks.md: input high at
vcc), the master tracking and code 63 (the whole DAC current into one output), the data
transistor sees VBC = RL (I_tail + I_dac) plus the tail-current ripple: 0.295 V at fast
(benches/cml_sampler/stress.sh case hi, build/h4/st0_fast), 5 mV under the limit. More swing
needs the same amount less of RL I_dac: a smaller DAC, whose range is 55 mV up and 57.5 mV
down at slow with the lane's bias (84 uA; sampler bench, build/h4/bA_slow2) against the
40 mV rows, or more emitter degeneration for the same range per current. The variant with
115 ohm degeneration, a DAC unit of w=0.85u (57% of the current) and 100 ohm loads was run:
with a 0.4 V clock the master clock pair's VBC reached 0.326 V at fast and 0.303 V at
slow_cold (stress.sh case hi, build/h4/st1_CORNER), because the degeneration drop lowers
the data pair's emitters under the clock bases. It was dropped.

**Status.** Not fixed: the loads stay 90 ohm, the DAC unit 1.5u, the degeneration 65 ohm.
The fully clocked gain (the whole tail in the regenerative pair) is about twice the
half-clocked one, about 1.8 at slow (estimate). A swing that rises with temperature
(a proportional-to-absolute-temperature part in the master tail's bias) would hold the
half-clocked gain, and VBC is least at slow (0.251 V, stress.sh case hi, slow); that is a
change of the bias block's outputs, not made here.
