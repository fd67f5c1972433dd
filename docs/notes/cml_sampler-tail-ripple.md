# cml_sampler: tail-current ripple from the tail node capacitance

**What failed.** In the first cut the latch tails were long, wide NMOS mirrors (w=2u l=1u,
20 uA a finger, 90 fingers for 1.8 mA). In the 16 Gb/s PRBS transient (a draft of
`benches/cml_sampler/tran.spice`, typ, schematic) the low level of q and of the master
outputs bounced by about 0.15 V at twice the clock frequency; q_p ranged 2.10..2.50 V and
the smallest |q_p - q_n| at the sampling point was 0.30 V against a 0.40 V swing.

**Cause.** With a sinusoidal clock the common emitter node of each clock pair follows the
higher base, so it moves by about the clock amplitude at twice the clock frequency. The
tail NMOS drain (171 fF for the 90-finger device, from an AC run of the device alone at
16 GHz, typ) is charged and discharged by the clock pair, so the pairs carry the NMOS
current plus C*dV/dt (about +-0.6 mA on 1.8 mA, seen in the clock-pair collector currents
with an intermediate 40-finger tail). Replacing the tails by ideal current sources
in the same deck removed the bounce (q_p 2.19..2.50 V), which isolated the cause.

**Fix.** The tails now run at 100 uA a finger of w=2u l=0.5u (16 and 17 fingers), with the
ibias diode of the same geometry (port at 0.68 V typ), which cuts the drain capacitance to
about a fifth. A bounce remains. With 200 ohm slave loads it left a settled q swing of 0.252 V at
its lowest at typ and 0.245 V at fast (`benches/cml_sampler/tran.spice`, schematic),
under the 0.25 V asked of q; the slave loads are now 215 ohm with the slave dividers at
5k/72k (so VBC does not rise), and the settled single-ended swing of q is 0.33 V on
average and at its lowest 0.271 V at typ, 0.267 V at slow, 0.286 V at slow_cold and
0.265 V at fast (same bench, schematic).
The price is about 0.25 V of drain voltage for the tails; see the headroom note in the
cell's header (slow_cold with the input common mode at vcc-0.45 V).
