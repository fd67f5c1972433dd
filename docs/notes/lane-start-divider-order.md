# lane: the demultiplexer pairs' word order left to the power-up race

**What failed.** Started as the logic starts it, the lane's demultiplexer pairs did not
always present their words in order. rtl/obrix_ctrl.sv drives `afe_en_o = rst_ni` and
`div_rst_o = !rst_ni`, so en rises and the dividers' reset falls at the same instant, with
the clocks and the host already running. The lane bench did not start the lane so: it
settled the bias for 80 ns with the clocks still and rst high, then started the clocks and
released rst 0.5 ns later, which the logic cannot do (its clocks start only after the
release). Bench lane started from the power-down state as the logic drives it (en rising and
rst falling together at 0.2 ns, the clocks and the transmitter starting then; words read
from 32 ns; the cells before the fix; scratch runs of benches/lane/run.sh on 2026-12-22,
schematic with the extracted interpolator, `--no-deser`, trained codes):

| corner | data pair: odd word after even (UI) | edge pair | joined data bits wrong | joined edges wrong | devices over a limit in the start-up |
|---|---|---|---|---|---|
| typ | 1.00 | 5.00 | 0 of 264 | 34 of 130 | 104 |
| slow | 0.99 | 0.99 | 0 of 264 | 0 of 130 | 120 |
| slow_cold | 1.00 | 1.00 | 0 of 264 | 0 of 130 | 0 |
| fast | 5.00 | 5.00 | 67 of 264 | 33 of 130 | 120 |

(obrix-meas joined: the 16 Gb/s streams joined as the deserialiser joins each pair's two
words, one latency a stream.) The per-stream count that the row prbs_errors judges was 0 at
each of these, since it searches each stream's latency on its own. Which of the two orders a
pair takes follows from where each block's current comes up against the 4 GHz clock, which
nothing in the lane set. The devices over their limits were the demultiplexers' tail keep-alives
(xka, Vds up to 1.74 V at typ, 0.3 ns after the release): rst_b's edge lifted their tails'
nodes with no current to take the charge, as in docs/notes/cml_demux4-shared-divider.md
(item 1).

**Cause.** cells/cml_demux4.spice needs rst high until ibias has settled and the clock
runs. Released with en, every divider latch left reset before its tail or its reset sink
carried current; each block's second divider (4 to 2 GHz) then started in whatever state it
held when its own current came up, so the odd block's 2 GHz phase against the even one's was
either of two, 4 UI apart. The shared first divider keeps a pair in order only when the
release comes after the currents and the clock are up.

**Fix.** The bias block holds the dividers' reset: a new input `rst` (the logic's
div_rst_o) and output `rst_div` (to the four demultiplexers' rst), rst_div = rst or not rdy,
where rdy comes from a timer that counts from the bias outputs' own rise: one finger of an
output unit on pb charges 216 fF of cap_cmim, a Schmitt trigger gives the edge, three
tapered inverters drive the four demultiplexers (cells/bias.spice, "Divider reset hold").
The release comes 42.5 / 53.3 / 52.8 / 33.5 ns after en (typ / slow / slow_cold / fast,
benches/bias/bias_startup.spice, 0.5 ns steps), after the demultiplexers' and the clock
path's mirror lines have come within 2 mV of their level (32.7 to 34.0, 36.1 to 44.3, 29.3
to 36.2 and 23.4 to 27.4 ns, the lane with the clocks still). The lane bench now starts the
lane as the logic does (run "pd", then one clocked run from the power-down state,
benches/lane/run.sh, "Start-up timing"), reads the words from 57 ns (3 ns after the latest
release), fails when the release came later than 3 ns before them, and prints
joined_errors, the row of signoff/obrix.toml that holds the joined streams to 0 wrong bits
at every corner. Released so, every pair of tran_pair.spice (benches/cml_demux4) kept its
order at every release instant tried: eight instants an eighth of the 8 GHz period apart
at typ, four at slow, slow_cold and fast, offset +1 in each (check_pair.py).

With the first output stage (the NOR straight into a 2 x 10u / 10u inverter) the lane ran:

| corner / sample | release after en (ns) | data pair (UI) | edge pair (UI) | joined data wrong | joined edges wrong | devices over a limit |
|---|---|---|---|---|---|---|
| typ | 42.79 | 1.00 | 1.00 | 0 of 264 | 0 of 129 | 0 |
| slow | 53.57 | 1.00 | 1.00 | 0 of 264 | 0 of 130 | 0 |
| slow_cold | 53.17 | 1.00 | 1.00 | 0 of 264 | 0 of 129 | 0 |
| fast | 33.98 | 1.00 | 1.00 | 0 of 264 | 0 of 129 | 2 |
| typ sample 1 | 43.44 | 0.96 | 1.07 | 0 of 264 | 0 of 128 | 0 |
| typ sample 2 | 43.35 | 1.18 | 1.19 | 0 of 264 | 0 of 128 | 0 |

Every other figure stayed as before the change (0 of 272 bits wrong per stream; margins,
eye and clock phase within a few tenths of a percent). At fast two second dividers' slave
latches (xmee.xs2, xmeo.xs2) reached VBC 0.309 and 0.303 V 0.17 ns after the release,
against 0.3 V (the same block at fast in tran_pair.spice, with the bench's 100 uA into
ibias: 0.241 V).

Two causes, two fixes:
1. rst_div fell from 1.0 to 0.15 V in about 200 ps, slower than the logic driver of the
   bench before (100 ps through 100 ohm). A demultiplexer's steering switches (gate rst) let
   go of the tail mirrors' drains while rst is still near 0.9 V; its tails' series switches
   (gate rst_b) conduct only once rst has passed the inverter's threshold; in that gap the
   mirrors' drains fell from 0.55 to 0.05 V. Fix: two tapered inverters before a doubled
   output stage (cells/bias.spice); rst_div's fall 77 ps, xmee.xs2 0.274 V in the same deck
   to 35.2 ns. The whole run at fast then still had xmde.xs2 at 0.305 V and xmdo.xs2 at
   0.303 V: their release fell at another phase of their clock.
2. At the release the tail comes on while the reset sink still holds, both into q_n's load,
   and at fast the bias block gives 122 uA where the demultiplexer's benches give 100 uA.
   tran_pair.spice at fast with 122 uA into each ibias and the release at eight instants an
   eighth of the clock period apart: xs2's hold pair 0.274 to 0.304 V (over at one instant,
   0.300 at another). Fix: half a sink unit at xm2 xs2 (w=0.5u): 0.274 to 0.287 V over the
   same eight instants; at four of them at fast (122 uA) and at slow_cold (85 uA) every word
   right and the pair's order +1 (cells/cml_demux4.spice, "Sizes and why").

With both fixes, the whole run on d6713e4 (docs/runs/signoff-d6713e4.md): the release 42.77 /
53.54 / 53.15 / 33.97 ns after en (typ / slow / slow_cold / fast; 43.42 and 43.32 in the typ
samples), each pair's odd words 0.96 to 1.19 UI after its even ones, joined_errors 0 and no
device over a limit in any state at every corner and sample, every other row met.

**Not fixed here.** Which word of the data pair goes with which word of the edge pair: each
pair's first divider starts at its own clock's first falling edge after the release, and
the edge clock runs a quarter period after the data clock (docs/logic.md, "Open: alignment
of the deserialiser's groups"; signoff/pending, word_alignment).

**Runs**: docs/runs/lane-logic-start.md; the whole run docs/runs/signoff-d6713e4.md.
