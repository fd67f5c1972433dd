# Channel: netlist writer left out the balancing branches

**What failed.** After the ladder was balanced (see `channel-ladder-balance.md`), the first
netlist written still carried only the original skin and dielectric branches. The dual
branches were in the generator's numpy model but not in the file. A 25 ns single-bit
transient of the channel alone, 50 ohm per side at both ends, 1 V open-circuit
differential source, peaked at 0.318 V where the model expected about 0.20 V: about half the
loss was missing.

**Cause.** The model and the writer read the same element table, but the writer's loop only
went over the two original branch lists, not the new dual lists.

**Fix.** The writer now writes every list of the section table (R_dc, skin sections,
dielectric duals in series; C, R_dc dual, dielectric branches, skin duals in shunt). The
channel test checks ngspice's .ac S21dd of the written file against the generator's ABCD
cascade within 0.001 dB to 32 GHz, so a writer that drops or changes an element fails it.
(A deliberate test bug that dropped the dielectric duals again, applied to a copy, failed
that check by 22 dB, and the 8 GHz loss check with 9.5 dB.)

**Run that showed it.** A scratch transient deck of the channel alone (PWL single bit,
`tran 0.5p 25n 0 1p`, ngspice 45), no process corner. It is not part of the project.
