# logic: afe_en_o and div_rst_o could not be made by registers on the lane's clocks

**What failed.** The first reading of the logic's contract (docs/logic.md, "Codes and
controls to the lane" and "Sequence", step 1) had `afe_en_o` rise after reset and
`div_rst_o` stay high for a fixed count of `clk_i` cycles, both as registered outputs.
Checked against the levels before any RTL was simulated: such a design never leaves
reset in the chip.

**Cause.** `clk_250_i` is the deserialiser's word clock and `clk_i` is derived from it.
levels/deser.spice (its `rst`) holds every divider and keeps `ckw` low while `rst`
(`div_rst_o`) is high, and the bias enable (`afe_en_o`) turns on the current of every
block, the demultiplexers and converters that make the 2 GHz clocks included
(docs/blocks.md, "bias"). With the enable low or the deserialiser in reset there is no
clock edge, so a register could neither raise `afe_en_o` nor count `div_rst_o` down.

**Fix.** `afe_en_o` = `rst_ni` and `div_rst_o` = not `rst_ni`, without a register
(rtl/obrix_ctrl.sv); the fixed wait after reset is the RESET state's
RESET_WAIT_CYCLES, counted once the clocks run; docs/logic.md, "Clocks and reset", says
so, and what the caller must do with the release of `rst_ni`.

**Run that showed it.** None: found by reading the levels' headers. The fix is checked by
tests/logic/tb_seq.sv ("in reset afe_en_o low, div_rst_o high", "after reset afe_en_o
high, div_rst_o low") and by the reset test (Icarus, `make rtl-test`, build/rtl/test).
