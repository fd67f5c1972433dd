# bias: output unit sized from an out-of-range model

What failed: the output PMOS was first sized from a characterisation run of single
devices 20 to 400 um wide with ng=1 (a scratch deck outside the project, typ to fast).
Those runs gave |Vgs| near 0.76 V for 100 uA in a 100u/1u device, and the first cell used
that unit split into ng=10. In benches/bias/bias_dc.spice at typ the same 100u/1u unit
(now in 10 um fingers) needed only 0.51 V, so pb sat far higher than planned and pushed
the amplifier out of its range (bias-ota-headroom.md).

Cause: the kit's sg13_lv models are valid for W from 0.15 to 10 um per finger. A single
100 um finger is outside that range; the model then gives about a seventh of the current
of ten 10 um fingers at the same bias (95.8 uA against 658 uA at Vsg 0.76 V, typ,
scratch run). Passing ng splits w into fingers (the kit's subcircuit hands w and nf to
PSP, which scales per finger), and ten 10 um fingers behave exactly as ten separate
10 um devices.

Fix: every device wider than 10 um is given ng so its fingers are 5 or 6 um wide (bias
output unit 80u/1u as 16 fingers, rx_term switch halves 48u as 8 fingers), and the
output unit was re-characterised with valid fingers before sizing (80u/1u, Vsg 0.48 to
0.58 V at 100 uA over the corners).

Runs that showed it: a scratch characterisation deck (single and multi-finger PMOS at
typ) and benches/bias/bias_dc.spice at typ with the first cell.
