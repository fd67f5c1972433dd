# deser level: the supply port read as a parameter

**What failed.** The first `levels/deser.spice` had its 152 ports in the order
`d0 .. d7 e0 .. e7 ck_de ck_do ck_ee ck_eo rst data0 .. data63 edge0 .. edge63 ckw vdd vss`.
In the deser bench at typ (benches/deser/run.sh, schematic) every deser8 came out unsupplied:
the operating point had all inner nodes near 0 V and the vdd source delivered no current,
so the energy measure read 0.

**Cause.** ngspice 45, expanding that subcircuit, wrote the inner supply node as `{vdd}`
(seen with `listing e`: the PMOS sources read `{vdd}`), i.e. it took the port `vdd` for the
parameter `vdd` that the corner header defines. A scratch deck with a plain two-level
subcircuit showed the same with about 100 ports or more before `vdd`, and not with 80 or
fewer, nor with `vdd` as the first port. No error or warning is printed.

**Fix.** The level's ports start with the supplies:
`.subckt deser vdd vss rst ck_de ck_do ck_ee ck_eo d0 .. d7 e0 .. e7 ckw data0 .. data63 edge0 .. edge63`.
The deser bench then has the supplies at their levels (operating point: vdd 1.2 V, inner
clock inverters at 1.2 V with ck low) at typ.

**For other decks.** A long port list that ends in a port named like a `.param` (vdd, vcc)
is at risk; put such ports first, or check the supply current at the operating point.
