# cml_demux4: base-collector forward bias above 0.3 V with a 0.27 V swing

**What failed.** In the first cut every latch and buffer was sized for about 0.25 V of
single-ended swing (tail current times rppd load, with the mirror giving some 5 % more than its
nominal 50 uA a unit). The stage-2 data pairs then reached VBC = 0.304 to 0.306 V, above the
0.3 V limit of docs/blocks.md (xsb1, xsb4, xsa1, xsa4, transistor xq1).
Run: `benches/cml_demux4/tran_limits.spice`, corner typ, checked with `check_limits.py`
(schematic).

**Cause.** In direct-coupled CML the conducting transistor of a data or hold pair has its base
at the driver's high level and its collector at its own low level, so VBC equals the swing of its
own latch, plus whatever the driving node overshoots above vcc. The overshoot (collector
feed-through of the clock and data edges) was 10 to 30 mV at typ: 0.27 V + 0.03 V.

**Fix.** Every load resistor shortened by a factor of about 0.81 (target I x R = 0.22 V with the
nominal unit current), giving 0.21 to 0.25 V of differential amplitude over the corners. After
the fix (and in the final design) the same deck gives worst VBC 0.255 V (typ), 0.276 V (slow),
0.271 V (slow_cold) and 0.229 V (fast), all schematic. The worst seen anywhere is 0.286 V, in
the d input pair at slow_cold with d's high level 25 mV above vcc (`tran_levels.spice` case 3):
the margin left to 0.3 V is small. The cost is a smaller output swing at the fast corner (about
0.21 V single-ended with a fixed 100 uA bias, common mode 0.10 to 0.11 V below vcc), which is at
the upper edge of the CML common-mode window; with the bias block's rppd-tracking current the
swing stays near its typ value.
