# cml2cmos: the CMOS stage had no headroom for a tail transistor

**What failed.** The first cut moved the HBT pair's outputs into the vdd domain with a
resistive divider (ratio 0.54) into an NMOS pair with an NMOS current-source tail and a
PMOS mirror load. In benches/cml2cmos/clk.spice at typ (schematic) the tail node sat at
0.15 to 0.2 V, the tail transistor left saturation, the mirror output swung only 0.3 to
1.07 V and slewed in about 200 ps, and the duty cycle of the output was 71%.

**Cause.** With 1.2 V and an NMOS gate-source voltage of 0.65 to 0.75 V, a pair whose
common mode is 0.8 to 1.0 V leaves too little for a current source below it; the divider
also halved the signal, to about 0.1 V on each side.

**Fix.** Second emitter followers (collectors at the loads' top node) instead of the
divider, so the whole 0.21 V swing reaches the pair, and an rppd resistor (1.2 kohm)
instead of the tail transistor: the pair's current then follows its common mode (about
110 uA at slow_cold, 170 uA at typ, 300 uA at fast per pair) but it always switches fully.
