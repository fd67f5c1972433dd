# phase_interp: DAC unit sources out of saturation at slow_cold

**What failed.** Over codes 0 to 16 of `benches/phase_interp/phase_interp_tb.spice` at
slow_cold, the lowest drain voltage of the sixteen unit current sources was 0.186 V
(0.33 V at typ): the sources (w=4u l=1u, overdrive about 0.2 V cold) were at the edge of
triode, so each unit's current depended on its bus's voltage (schematic, slow_cold).

**Cause.** The stack under a mixing pair is cascode (gate at vdd), bus switch, unit
switch, unit source, all from vdd = 1.14 V at slow. With a 20 um cascode at 1.6 mA (Vgs
about 0.76 V cold), 40 um bus switches and 2 um unit switches carrying up to 177 uA, the
drops left only 0.19 V for the source. Also, the 20 and 40 um devices were each beyond the
sg13_lv model's 10 um width range.

**Fix.** Cascodes 6 x 10u/0.13u, bus switches 4 x 10u/0.13u (every device within the
model's range), unit switches scaled with the unit (w = 4u*ws). The lowest unit-source
drain became 0.30 V at slow_cold and 0.40 V at typ. The units' currents then grew a few per
cent, the output swing and VBC with them (0.25 V at typ with 200 ohm loads), and the loads
went to 185 ohm (VBC 0.23 V at typ, 0.27 V at slow_cold).
