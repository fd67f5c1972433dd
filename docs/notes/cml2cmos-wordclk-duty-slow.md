# cml2cmos: the word clock's duty cycle at slow

**What failed.** benches/cml2cmos/wordclk.spice (one converter driven by the demultiplexer's
word-clock stage, the lane's bias block, 66 fF; schematic) gives out a duty cycle of 55.64 %
at slow with the committed driver stage (aa07174) and 55.98 % with the working tree's
cml_demux4_buf of 2026-12-21 (its tail cascode), over the 45 to 55 % of note "cml2cmos: duty
cycle out of 45..55% at slow_cold". The driver's differential output, the converter's input,
crosses at 49.99 % in both runs (read from each run's stress.raw, 20 to 30 ns). At typ, fast
and slow_cold the same deck gives 49.5, 48.8 and 53.2 %. clk.spice at slow gives 51.82 to
52.42 % over its five cases (runs of 2026-12-21, docs/runs/cml2cmos.md).

**Cause: not found.** What differs between the two decks at slow: the bias (the lane's bias
block against 1 V over an rppd of 10 kohm: vtop sits 0.607 V under vcc in wordclk.spice
against 0.646 V in clk.spice, about 6 % less current, and 10 % more at fast, 0.734 against
0.670 V); the input (the stage's own edges and 0.19 V of swing at slow, against 50 ps PWL
edges through the same 1.05 kohm load); the load (66 fF of capacitors against one real deser8
ck input and 60 fF). Which of them skews the output was not run.

**Fix: none yet.** Runs that would separate the causes: wordclk.spice with the bench's bias
source, and clk.spice with the lane's bias block, at slow.
