# lane: the clocked run's stop above 4 ps names the last self-heating HBT, not a converter at fault

**What failed.** Every clocked run of the lane bench with a step cap above 5 ps stopped 2.3 to
4.4 ns in ("The temperature limiting function received NaN", then "Timestep too small ...
trouble with xlane.xcweo.xq6"), and typ sample 1 once at 10.67 ns with a 5 ps cap (notes "lane:
the clocked run stops in the eo word-clock converter, and the retry at 4 ps" and "lane: every
deck runs once, and the fast clocked run's stop"; docs/notes/ci-cost.md, attempts 10, 23 and
24). So the cap is 4 ps, and the clocked run costs 2.3 to 4 CPU s a simulated bit.

**What was run** (2026-12-21, schematic with the extracted interpolator, typ, no mismatch).
The typ run's own clocked deck (lane.cir of `signoff sim signoff/obrix.toml lane --corner typ
--samples 2 -j 2` on bd8c5cf with the bench of f48c4c7, its settled state as its .nodeset, the
stress .save left out), cut to 4 ns (3.4 ns at 4 ps), one change a copy, run by hand with
ngspice 45 one at a time (scratch copies, not kept). CPU s from the shell's time, the
operating point included; the machine had a load of 5 to 7 on 8 cores.

| copy | cap | end | CPU s |
|---|---|---|---|
| as in the run | 4 ps | ran to 3.4 ns | 170.9 |
| as in the run | 10 ps | 3.22711 ns, xlane.xcweo.xq6 | 168.7 |
| fp and fn wire 8 fF in place of 2 fF (every converter) | 10 ps | 3.22711 ns, xlane.xcweo.xq6 | 157.1 |
| c3 and c4 wire 15 fF in place of 3 fF (every converter) | 10 ps | 3.22711 ns, xlane.xcweo.xq6 | 157.2 |
| Q5/Q6 sinks 112 uA in place of 75 uA (xm5p/xm5n w=4.5u, every converter) | 10 ps | 3.22711 ns, xlane.xcweo.xq6 | 156.3 |
| Q5/Q6 of xcweo alone with selft=0 | 10 ps | 3.22711 ns, xlane.xcweo.xq4 | 186.7 |
| xcweo's instance line moved before xcde0 in levels/lane.spice (the same circuit) | 10 ps | 3.22711 ns, xlane.xceo3.xq6 | 194.7 |
| the channel's two T lines with rel=1e6 abs=1e6 (no breakpoints of their own) | 10 ps | 3.22711 ns, xlane.xcweo.xq6 | 190.2 |
| every npn13G2 of the lane with selft=0 (53 instance lines) | 10 ps | ran to 4 ns | 168.6 |
| selft=0 in the demultiplexers and converters (16 lines) | 10 ps | 3.22711 ns, xlane.xseo.xqghn (a sampler) | 181.0 |
| selft=0 in the samplers alone (23 lines) | 10 ps | 3.60338 ns, xlane.xcweo.xq6 | 215.1 |
| selft=0 in the samplers, demultiplexers and converters (39 lines) | 10 ps | ran to 4 ns | 180.5 |
| selft=0 in the demultiplexers, converters and the two edge samplers (xsee, xseo) | 10 ps | ran to 4 ns | 181.2 |
| selft=0 in the demultiplexers, converters and xseo | 10 ps | 3.35342 ns, xlane.xsee.xqghn | 233.3 |
| as the row before, but in xseo only its 12 latch HBTs (XQMD1 .. XQSC2), to 3.4 ns | 10 ps | 3.05608 ns, node xch.p_c (the channel), no NaN message | 204.9 |
| as the row before, but in xseo only its other 11 (XQEP .. XQGHN), to 3.4 ns | 10 ps | 2.47711 ns, xlane.xseo.xqsc2 | 165.4 |

**What sets xcweo apart: nothing of its circuit.**
- Its drive, load and edges are those of the other three word-clock converters. In the 4 ps
  copy, from the release of the dividers' reset (2.7 ns) to 3.4 ns, each of the four word
  clocks (mwde, mwee, mwdo, mweo) swings -0.215 to +0.220 V differential from its first edge;
  each converter's c3 swings 1.605 to 1.852 V and falls at most 6.55 to 6.60 V/ns; Q6's VBE
  (c3 - fn) falls to 0.7130 to 0.7134 V on that edge, where its collector current drops from
  81 uA to 8 uA (its 75 uA sink discharging fn slower than c3 falls; the base current goes to
  -13.8 uA) and comes back within about 60 ps. Only the instants differ: c3's first falling
  crossing at 3.1050 (de), 3.1455 (ee), 3.1775 (do) and 3.2080 ns (eo), one quarter of the
  8 GHz period apart (the edge clock's code is the data clock's plus 16, the odd
  demultiplexers' 4 GHz is the even ones' second latch).
- The node time constants: fn is about 350 ohm (1/gm at 75 uA) into about 8 fF. Four times
  that capacitance on fp/fn, five times c3's, or 1.5 times the followers' current left the stop
  where it was, to the femtosecond.
- The device named is the last self-heating npn13G2 that ngspice read. xcweo is the last of
  the twenty converters in levels/lane.spice, xq6 the last HBT of cml2cmos, and the bias block
  after them has none. With xq5/xq6 of xcweo without self-heating the same stop named xq4 of
  the same converter; with xcweo's line moved first, xceo3.xq6 (a data converter, whose inputs
  stand still in reset and whose follower was not switching there). ngspice's temperature
  limiter of the self-heating models tests its input for NaN and prints the message once a
  process; the observations fit a NaN that arises elsewhere in the solution and is met first
  at the thermal node of the HBT that ngspice takes first, the last one read (not shown in
  ngspice's code here). The same pattern was met before: with the converter's HBTs without
  self-heating, its tail clamp D2 and then the demultiplexer's xbw2.xq2 were named
  (note "lane: the clocked run stops in the eo word-clock converter, and the retry at 4 ps").
- The time: 3.22711 ns, the last accepted time point in every copy at 10 ps (3.227 ns at 10
  ps on 0c62f9b too), whatever the change; the step after it is cut down to 1.25e-23 s without
  one converging, so from that point the iteration meets a NaN at any step. The T lines' own
  break points (rel, abs) did not move it. Where that time point comes from (many accepted
  points of these runs end in ...2711: 1.02711, 1.52711, 2.02711 ns), and which element's
  evaluation first gives the NaN, were not found.

- Where the NaN comes from: the self-heating models of more than one block. With every HBT's
  self-heating off the 10 ps copy ran to its end; with it off in the demultiplexers and
  converters alone the stop stayed at 3.22711 ns (and named the last sampler's last HBT, the
  last self-heating one left); with it off in the samplers alone the stop moved to 3.60338 ns
  and named xcweo.xq6 again; with it off in all three it ran. So at a 10 ps cap there are at
  least two such points in 4 ns, one needing the samplers' self-heating and one the
  demultiplexers' or converters', and no device of xcweo is one of them by itself. Within
  the samplers: with the demultiplexers' and converters' self-heating off, the 3.22711 ns
  point went with the edge samplers' self-heating off, and with xseo's alone off a new point
  came at 3.35342 ns, named in xsee; with half of xseo's HBTs off, either half, the run stopped
  earlier (3.05608 ns at a channel node without the NaN, 2.47711 ns with it). Each change
  moves the step sequence and uncovers another such point: a fragility of the run at this
  cap, spread over the lane, not one node.

**Fix.** None in the circuit: no load, follower or sink change above moved the stop, and the
self-heating of the converter's HBTs is left on (turning it off moved only the name). The
clocked runs keep the 4 ps cap (benches/lane/run.sh, "Time step"), which ran every corner and
both samples to the end on e0837a8, and typ, typ sample 1 and the shortened typ run on
2026-12-21 (docs/notes/ci-cost.md, attempts 31 and 32).

The samplers' self-heating is the physics of their hysteresis, and turning it off in every
block would change the devices' model everywhere, which these copies do only to find the
source; no such copy is a candidate for the bench.

**Left.** Why the iteration fails at these points: bisecting by device did not converge (each
half moved the failure), so the next try is ngspice's own first failing iteration at 3.22711
ns on the unchanged cut deck (its matrix and the solution's first NaN entry), about 3 minutes
a try at 10 ps. A cap above 4 ps needs the whole
24.2 ns (now 22.7 ns) and the samples, not a 4 ns cut: typ sample 1 stopped at 10.67 ns
at 5 ps on efa90c4.
