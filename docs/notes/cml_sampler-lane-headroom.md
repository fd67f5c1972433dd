# cml_sampler: master tail headroom at the lane's input common mode

**What failed.** The cell's levels had been set for an input common mode of vcc-0.25 V; the
CTLE delivers vcc-0.380 V at typ, vcc-0.344 V at slow, vcc-0.351 V at slow_cold and
vcc-0.419 V at fast (benches/ctle/op.spice with rx_term in front and the four samplers as
load, schematic, 2026-12-19). With the master clock
bias at input common mode minus one VBE minus 0.1 V, the master tail node (drain of XMTM)
sat at 0.434 V at typ and 0.255 V at slow_cold in the operating point at that common mode
(a scratch deck of the sampler bench's circuit, op, code 32, by hand), and at
0.252 V at its lowest in a 1.5 ns transient at slow_cold with the input at zero and code
32 (the same scratch deck, the cell as it was):
XMTM (0.5 um channel, 100 uA a finger) needs about 0.25 V to stay in saturation.

**Cause.** The 0.1 V drop XRDM (3.2k in the emitter of the tap follower XQRM) held the
master clock pair's VBC near 0.1 V at the cost of the same 0.1 V of tail headroom; at the
lower common mode and at slow_cold, where every VBE is largest, that left too little.

**Fix.** XRDM is removed: the master clock bases sit one VBE under the input common mode.
The same transient at slow_cold then gave 0.329 V at the lowest; the clock pair's VBC
rose from 0.120 to 0.202 V at slow_cold and from 0.125 to 0.216 V at fast with the input
at zero (same decks, cells_mod.spice). In the stress deck (benches/cml_sampler/stress.sh, schematic;
the same figures from `bash benches/cml_sampler/stress.sh CORNER RUNDIR` on the cell with
its later rsil master loads, 2026-12-20) the lowest master tail node over the last ns with the lane's levels
is 0.521 V typ, 0.557 V slow, 0.331 V slow_cold, 0.526 V fast, and the clock pair stays
below the worst VBC of the cell (0.295 V, XQMD1, case hi at fast).

Tried and dropped: more emitter degeneration (XRE1/2 115 ohm) with a smaller DAC unit
(w=0.85u) and 100 ohm loads, for more master swing: with the contract's top input and a
0.4 V clock the clock pair reached VBC 0.326 V at fast and 0.303 V at slow_cold
(stress.sh, case hi, on that variant by hand), since a larger degeneration drop lowers the
data pair's emitters under the clock bases. See docs/notes/cml_sampler-regeneration.md.
