# ctle: output swing over the CML contract, and the HBT current margin

What failed:
1. With the first stage-2 load (rc 110 ohm), the output at code 3 reached 840 mVppd,
   420 mV peak to peak a side, above the 400 mV of docs/blocks.md (benches/ctle/eye.spice
   at typ, schematic). The pads see 670 mVppd of the 800 mVppd transmitter: this
   channel loses only about 1.3 dB at 250 MHz, more than the 500 mVppd first assumed.
   With rc 95 ohm the slow_cold corner still gave 405 mV a side at code 3.
2. With Nx=2 in stage 2, the fast corner at code 7 put 2.97 mA an emitter through the
   stage-2 HBTs at the pattern's edges (terminal current, charging of the collector
   node included), against the 3 mA limit (benches/ctle/eye.spice at fast, code 7).
   At slow_cold, code 7, stage 2's VBC reached 0.29 V against 0.3 V.

Cause: stage 2 carries the whole equalised swing; its largest output is set by
2 x tail x rc plus the overshoot of the boosted edges, and both its VCE and VBC move
with its input and output swings together (VCE + VBC = VBE + the swings), so no
choice of common modes alone gives margin on both.

Fix: stage 2 now uses Nx=3 (2.0 mA an emitter at the same case), and its load is
88 ohm (2 x tail x rc = 0.375 V a side) with its common-mode resistor raised to 44 ohm
so that the output common mode stays at vcc-0.38 V; the DC gain went from -0.3 dB to
-0.9 dB. After it: code 3 gives 360 to 380 mV a side over the corners, and at code 7
stage 2's VBC is 0.28 V at slow_cold and its current 1.75 mA an emitter or less
(figures and runs in ctle-design.md).
