# deser8: output register sampled while the shift register moved

**What failed.** The first deser8 delivered wrong words at typ in a one-instance scratch
deck (2 Gb/s PRBS7 through 1 kohm, 2 GHz clock through 1 kohm; schematic): e.g. 11110011
where 01010001 was sent.

**Cause.** The divider's clock ckn was ck through three inverters and the word clock
passed two more buffers: the output register's clock rose about 0.55 ns after the
falling edge of ck at the port, i.e. just when the shift register changed after the next
rising edge.

**Fix.** ckn is the first inverter's output (about 90 ps after the falling edge of ck),
the word clock comes from one inverter on Q0, and the flip-flops' clock devices were made
smaller (lighter clock nets). The register's clock then rises about 300 ps after the
shift register's change and 200 ps before the next (typ), and the words were right at
typ, slow, slow_cold and fast in the same deck, and at typ, slow_cold and fast with the
data moved by +-150 ps from the middle of the bit (at +-200 ps typ failed at -200 ps and
slow_cold at both; fast passed both).
