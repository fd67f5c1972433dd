# Deserialiser: device limits and the reset retimer (2026-12-21)

deser8 (cells/deser8.spice) of this change against the cell before it (main at aa07174):
node a and b of every TSPC flip-flop now driven (xn6, xp5), the NAND2s' series node tied,
two inverters ahead of each input's NAND2, and a static reset retimer in every cell
(cells/deser8.spice, "TSPC flip-flop", "Reset retimer"). levels/deser.spice: header text
only. Every figure is the schematic's; none comes from the model or a layout. CPU is the
user time of the command and its children (`/usr/bin/time`), on a machine shared with a CI
run and other simulations (load average 14 to 20 on 8 cores), at most two of these runs at
once: the shared cores raise every CPU figure by a share that was not measured.

## Device limits

`bash benches/deser/stress.sh CORNER DIR` (one deser8, obrix-meas stress against the limits
of docs/blocks.md, "Supplies and device limits"). Before: the cell and the deck of main at
aa07174 (the transient alone, 2699 points, 280 devices). After: this change's cell and deck
(four power-down operating points, ck and d static at each combination of levels with rst
high, then the transient: 2703 points, 350 devices). The largest |Vds| of any device over
all plots was read from the same rawfile and device list by a scratch script (not kept);
before, it equals obrix-meas stress's worst figure at every corner, whose quantity was
|Vds| there.

| corner | before: devices over | before: worst margin | before: largest \|Vds\| | after: devices over | after: worst margin | after: largest \|Vds\| | after: CPU s |
|---|---|---|---|---|---|---|---|
| typ | 1 of 280 | -0.96 mV (xs0.xp2, \|Vds\|) | 1.5010 V, xs0.xp2, 1.65 ns | 0 of 350 | 111.3 mV (xs2.xn2, \|Vgd\|) | 1.3649 V, xo0.xp2, 8.39 ns | 26 |
| slow | 0 of 280 | 104.4 mV (xc2.xp2, \|Vds\|) | 1.3956 V, xc2.xp2, 10.78 ns | 0 of 350 | 190.6 mV (xc0.xp5, \|Vds\|) | 1.3094 V, xc0.xp5, 7.98 ns | 35 |
| slow_cold | 0 of 280 | 48.9 mV (xo0.xp2, \|Vds\|) | 1.4511 V, xo0.xp2, 6.64 ns | 0 of 350 | 159.9 mV (xs0.xp5, \|Vds\|) | 1.3401 V, xs0.xp5, 6.45 ns | 24 |
| fast | 16 of 280 | -53.8 mV (xs0.xp2, \|Vds\|) | 1.5538 V, xs0.xp2, 1.55 ns | 0 of 350 | 46.2 mV (xs2.xn2, \|Vgd\|) | 1.4355 V, xo7.xp3, 4.29 ns | 37 |

The sixteen devices over at fast before: the stage-1 clock PMOS xp2 of xs0 (1.5538 V), xc0
(1.5486), xc2 (1.5392), xc3 (1.5389), xo0 (1.5258), xs3, xs1, xo5, xo6, xs2, xo7 (1.5124
to 1.5125), xs6, xs7, xs4, xs5 (1.5098 to 1.5099), and xs0's stage-2 data NMOS xn2
(1.5172 V); at typ xs0.xp2 alone. After, no device is over in any of the five plots at any
corner; ngspice found the five operating points with no nodeset, by dynamic gmin stepping at typ
and slow_cold, by source stepping at fast, by either at slow (its own continuation: the stress
deck sets no solver option).

## Deserialiser bench

`signoff sim signoff/obrix.toml deser --corner CORNER --out DIR` (benches/deser/run.sh: the
sixteen deser8 of levels/deser.spice, 2048 bits, group clocks in phase). Before, at typ and
slow_cold: the record "Deserialiser bench at the four corners" (docs/runs/deser.md),
section "Step cap", its 40 ps rows (2026-12-20); at slow and fast: the same command on main
at aa07174 (2026-12-21, scratch folders). After: this change.

| corner | before: bits wrong | before: pJ/bit | before: CPU s | after: bits wrong | after: pJ/bit | after: CPU s |
|---|---|---|---|---|---|---|
| typ | 0 of 2048 | 0.6611 | 1014 | 0 of 2048 | 0.9091 | 1049 |
| slow | 0 of 2048 | 0.5679 | 661 | 0 of 2048 | 0.7842 | 723 |
| slow_cold | 0 of 2048 | 0.5660 | 932 | 0 of 2048 | 0.7857 | 886 |
| fast | 0 of 2048 | 0.7593 | 783 | 0 of 2048 | 1.0236 | 1250 |

With the lane's clock offsets: `SIGNOFF_HEADER=H SIGNOFF_NETLIST=N SIGNOFF_DIR=D bash
benches/deser/run.sh --phases lane` from the project root (data even 0, edge even +31.25 ps,
data odd +62.5 ps, edge odd +93.75 ps; rst 275 ps after the data-even clock's falling edges,
181 ps after the edge-odd one's), H the header of the signoff sim run of the same corner
above, N the cells (cells/deser8.spice and cells/cml2cmos.spice), scratch folders. Every
stream's words matched at the same bit offset, so every cell of every group took its own
clock's edge F1. Before the retimer this case was never run (its release fell 19 ps before
the edge-odd clock's falling edge).

| corner | bits wrong | pJ/bit | CPU s |
|---|---|---|---|
| typ | 0 of 2048 | 0.9023 | 2142 |
| slow | 0 of 2048 | 0.7855 | 1820 |
| slow_cold | 0 of 2048 | 0.7868 | 1846 |
| fast | 0 of 2048 | 1.0264 | 2312 |

The energy per bit rose by 0.22 to 0.26 pJ/bit (38 % at typ): a little more than half from
the two inverters ahead of each NAND2 (ck's toggle at 2 GHz), the rest from the retimer's
clocked gates, xp5's precharge of b and xn6 (group deck below: 2.32 mA for four cells with the
retimer and the flip-flop devices, 2.74 mA with the inverters, 1.99 mA before, at
slow_cold). The lane's energy row (at most 24 pJ/bit at typ, lane and deserialiser summed)
stood at 15.86 pJ/bit with the cell before (docs/datasheet.md); the lane bench runs this
bench on 4 words for its share and was not run here.

## Release window

`bash benches/deser/release.sh CORNER DIR` (one deser8; rst's fall crossing vdd/2 at T at
its source, T from 1350 to 1600 ps in 25 ps steps; ck's falling edges at 1000, 1500, 2000
ps at its source). ri falls just after the falling edge of ck that took the release:

| corner | T taken at the 1500 ps edge | T taken at the 2000 ps edge | ri's fall, ps after the edge | ckw's first rise | ckw's second rise | CPU s |
|---|---|---|---|---|---|---|
| typ | 1350 to 1475 | 1500 to 1600 | 265 to 297 | 2.4331 / 2.9331 ns | 4.0000 ns later | 149 |
| slow | 1350 to 1450 | 1475 to 1600 | 341 to 378 | 2.5823 to 2.5824 / 3.0822 ns | 3.9993 to 3.9994 ns later | 122 |
| slow_cold | 1350 to 1450 | 1475 to 1600 | 340 to 397 | 2.5913 to 2.5914 / 3.0912 ns | 3.9994 to 3.9995 ns later | 116 |
| fast | 1350 to 1475 | 1500 to 1600 | 209 to 211 | 2.3281 / 2.8281 ns | 4.0000 ns later | 133 |

(The later figure of ri's fall in each row is the release just before the boundary, which
the retimer resolves a little later; the next step beyond it moves the release to the next
edge.) So a fall 50 ps or more before a falling edge of ck at the sources is taken at that
edge at every corner, and one at or after the edge at the next. Inside the last 50 ps a cell
may take either: a scratch sweep of the same kind of deck in 5 ps steps at slow_cold, on an
earlier variant of the retimer (clocked by its own inverter on the ck port), took the
1500 ps edge on time up to T = 1460 ps; at 1465 ps it resolved that edge 140 ps late and
the divider, its first low phase cut short, started at 2500 ps, as it does for a release
taken at the next edge (from 1470 ps). ckw's second rise came 4 ns after its first in every
case: either start is clean, with the divider's eight states.

## Group deck

A scratch deck (not kept): four deser8 on one ck net from 1 kohm with 30 fF of wire (as one
clock group of levels/deser.spice and the deser bench), each d from 1 kohm with 10 fF
carrying its own PRBS15 segment (obrix-meas nrz), rst from 200 ohm and 15 fF, released at
2275 ps at its source, 12 fF on each q and 7 fF on each ckw; 14 ns (ten words), KLU, step
cap 10 ps. Figures read from its rawfile by scratch scripts (not kept), the least over the
four cells: the sent bit's edges (at the shift register's input di) before and after ckp's
rising edge; ckwi's rise after the last change of any s(k) and before the next; every s0
capture and output word checked against its input.

| corner | words and captures | di's edges before / after ckp's rise | ckwi after / before the shift register's change | ck at the cells | ckn | ckp | vdd current, four cells | CPU s |
|---|---|---|---|---|---|---|---|---|
| typ | all right | 290 / 200 ps | 227 / 221 ps | 0.03 to 1.17 V | -0.05 to 1.25 V | -0.03 to 1.25 V | 2.99 mA | 78 |
| slow | all right | 274 / 208 ps | 217 / 209 ps | 0.03 to 1.11 V | -0.04 to 1.18 V | -0.01 to 1.18 V | 2.74 mA | 64 |
| slow_cold | all right | 279 / 204 ps | 199 / 201 ps | 0.03 to 1.11 V | -0.05 to 1.20 V | -0.03 to 1.20 V | 2.74 mA | 83 |
| fast | all right | 294 / 199 ps | 230 / 233 ps | 0.03 to 1.24 V | -0.05 to 1.30 V | -0.03 to 1.30 V | 3.24 mA | 72 |

"All right": 21 captures of s0 and 16 output bits a cell (two words after the release's
first) against their inputs, and every output at least 0.57 V (slow, slow_cold), 0.60 V
(typ) or 0.63 V (fast) from vdd/2. Clock levels over 4 to 14 ns in cell x1; current over
6 to 14 ns. The same deck at slow_cold on the cell before: ck 0.10 to 1.04 V, ckn -0.04 to
1.14 V, ckp -0.04 to 1.20 V, 1.99 mA, edges 241 / 238 ps and ckwi 245 / 215 ps (the
figures that cells/deser8.spice gave for it: 239 / 238 and 192 to 249 / 212 to 223 ps); on
the variant of note "deser8: shift register's clock cut short at slow_cold by the
retimer's clock load": ck 0.13 to 1.01 V, ckn -0.02 to 1.02 V, ckp 0.06 to 1.19 V, four
bits wrong in three cells; with xp5 at 0.15u and the retimer's port inverter at
0.3u/0.6u: ck 0.12 to 1.02 V, ckn -0.02 to 1.07 V, ckp 0.01 to 1.19 V, 2.32 mA, no bit
wrong.

## Input charge

A scratch deck (not kept), typ: one deser8 running (rst falls at 1.25 ns), ck and d from
ideal sources with no series resistance (ck pulse 0 to vdd, 60 ps edges, 2 GHz; d toggling
at 1 GHz), the charge from each source over 300 ps from the start of one rising edge
(`meas tran integ i(vck) from=4.72n to=5.02n`, likewise for d from 4.47 ns), over vdd. It
includes the Miller charge of the first gate, so it depends on the edge: not a small-signal
capacitance.

| cell | ck | d |
|---|---|---|
| before (main at aa07174) | 4.8 fF | 12.3 fF |
| this change | 1.8 fF | 4.5 fF |

## Logic and model

rtl/, model/ and the other decks were read, not changed. What they count on:
- docs/logic.md, "Clocks and reset": the caller releases `rst_ni` (and so `div_rst_o`, the
  deserialiser's rst) "where no 2 GHz group clock of the deserialiser falls within about
  100 ps". With the retimer the rule is now one-sided: not within the 50 ps before a falling
  edge of any group's clock (levels/deser.spice, `rst`). The page would need that change.
- docs/logic.md, "Open: alignment of the deserialiser's groups", and the PRBS checker, bbpd
  and the calibration: they take `data_i` and `edge_i` in received order. The retimer makes
  every cell start at the same edge of its own clock when the release is outside that window;
  whether edge k of the four groups' clocks carries the same received bits is set by the
  demultiplexers' dividers and their own reset, not by the deserialiser: still open.
- In the chip the clocks stand still while `rst_ni` is low (docs/logic.md): each retimer then
  releases its cell at the first falling edge that its converter gives once the clocks run.
  A short pulse on one group's converted clock at start-up could reach some retimers and not
  others; no deck here starts the clocks after the release.
- The word framing after the release moved by one ck period (one bit of each 2 Gb/s stream,
  eight bits of the lane): the word after ckw's rise at F(8m+2) holds R(8m-5) .. R(8m+2). The
  logic does not count on that framing (rtl/gearbox.sv pairs words by its clocks alone; the
  checker synchronises itself; the RESET state's wait of 256 cycles uses no word), and bit
  parity inside a word is unchanged. tools/meas/README.md, section "words", still gives the
  deser bench's former arguments (first `ui*(nrel+13)`, bit offset `nrel - 7`); the bench now
  passes `ui*(nrel+14)` and `nrel - 6`.
- model/: "the dividers and deserialisers are a fixed latency (latency_ui) and a fixed word
  framing from time 0", with latency_ui = 25 UI from benches/blocks/run.sh (a structural
  estimate, rounded up). The cell's clock path is two inverters longer: in the release deck
  ckw rises 0.59 ns after ck's falling edge at the source at slow_cold and 0.33 ns at fast
  (ckw's first rise less 2.0 ns), against 0.45 ns at slow_cold for the cell before in a
  scratch deck of the same kind with 66 fF on ck (scratch, not kept): about 0.1 ns, 2 UI,
  more, which that estimate does not name. The model also delivers zero words while
  `div_rst_o` is high, where the cell's q outputs sit at 1 in reset (ckw is low then, so the
  gearbox takes no word).
- benches/lane/run.sh loads each converted word clock with 66 fF, "the ck inputs of its
  group's four deser8 and 30 fF of wire": with 1.8 fF a ck input (above) that estimate is now
  on the heavy side.
