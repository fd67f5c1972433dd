# deser8: reset retimer, the device limits on its way

All runs: benches/deser/stress.sh's deck on scratch variants of the cell (one deser8, its
power-down state, 12 ns of start-up, running and a second reset with the clock running),
at fast unless said, schematic, 2026-12-21, run folders scratch and not kept.

**What failed.**
1. The retimer's first form (master mb = !(rst | ckf & mbn), slave y = !(mb & (ckf | yk)),
   with no more devices) was inside every limit, but by 0.36 mV at fast: |Vds| = 1.4996 V
   on the master's clocked NMOS at the release (1.51 ns), and 1.4855 V on the slave's
   clocked PMOS at 1.76 ns.
2. With that retimer and its output rbc gating ck's NAND2 (then at the port), one device was
   over at fast: |Vds| = 1.5195 V on the NAND2's upper NMOS (gate ck) at 10.64 ns, after the
   second reset (worst margin -19.5 mV; 28.6 mV on d's NAND2, gated then by rstb).
3. With the two inverters ahead of the NAND2s (note "deser8: shift register's clock cut
   short at slow_cold by the retimer's clock load"), the NAND2s' lower NMOS: |Vds| = 1.487 V
   on d's (13.1 mV of margin, in reset) and 1.462 V on ck's (37.8 mV).

**Cause.** The same as in the TSPC flip-flops (note "deser8: inner stack nodes of the TSPC
flip-flops pushed past the rails"): an inner node of a series stack floats when both its
devices are off, and the gates' edges push it past a rail while the far end of the stack
sits at the other rail. (1) At the release mbn falls while ckf is low: the master's NMOS
branch node nm, at vss until then, floats and mbn's edge pushes it below vss while mb rises
to vdd; likewise the slave's PMOS branch node ps, at vdd, floats when yk rises while ckf is
high, and is pushed above vdd while y falls. (2) In reset (rbc low) the NAND2's series node
m floats between an off lower NMOS and an upper NMOS switched by ck; rbc's fall at the
second reset left it at vss, and ck's falling edge pushed it below. (3) Tied to the output
by a 0.3u PMOS in reset (below), m was pushed above vdd by the sharp internal clock ckb
(and by d's buffered edges) on the upper NMOS.

**Fix** (cells/deser8.spice). xmp4, a PMOS (0.3u, gate mbn) from nm to mb, ties nm to mb
while mbn is low; xsn4, an NMOS (0.3u, gate yk) from ps to y, ties ps to y while yk is high;
neither adds a path between the rails. In the NAND2, xpm, a PMOS (gate b) from m to the
output, ties m to the output while b is low; at 0.3u it left 37.8 mV (failure 3); at 0.6u
the NAND2s are no longer among the five devices nearest a limit at fast (the least margin,
46 mV, is then on the shift register's stage-2 NMOS, |Vgd| with x below vss). d's NAND2
now has its second input tied to vdd (d's path holds no state, so it needs no reset), so
its m stays at vss. With these, benches/deser/stress.sh on this change's cell gives 0
devices over at every corner (docs/runs/deser-retimer.md, "Device limits").
