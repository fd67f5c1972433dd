# cml_sampler: offset DAC current acting while the master latches

This note is the record of the cell before the preamplifier (2026-12-22), whose DAC fed the
master's outputs; the DAC now feeds the preamplifier's outputs, continuously, without the
gating below (cells/cml_sampler.spice, Offset DAC).

**What failed.** The first trim DAC pulled its differential current from the master
outputs all the time (through cascodes). In the offset binary search (a draft of
`benches/cml_sampler/offset.spice`, typ, schematic) codes 0 and 63 could not be resolved
within +-300 mV of input, while codes 31..33 gave about 2.2 mV a step. A transient at
code 63 with +250 mV of input showed the master following the input while tracking and
flipping back to the DAC's side at each latching edge, so q toggled at 8 GHz.

**Cause.** At the clock crossing the data pair's current fades while the regenerative
pair's current is still small; during that handover the static DAC current (0.6 mA
differential at code 63) is the largest drive on the master outputs and decides the
latch. The DAC also shifts the latch's own threshold while it holds.

**Fix.** The DAC current is now clock-gated: XQGTP/XQGTN (bases on the slave clock node
that is high while the master tracks) pass it through the cascodes to mp/mn, and
XQGHP/XQGHN dump it through XQCD into vcc while the master latches. The offset is then close
to dI*(re+RE): with 0.89 mA of DAC current the codes 63 and 0 move the threshold by
+63/-64 mV at typ, +55/-58 mV at fast, +66/-67 mV at slow and +69/-70 mV at slow_cold,
about 2 mV a code at the middle (`benches/cml_sampler/offset.spice`, schematic).
