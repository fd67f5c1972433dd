# Channel: a short, unbalanced loss ladder misses the line's S21

**What failed.** In the first version of `benches/parts/channel_gen.py`, the delay was moved
into a T line and a short RLGC ladder carried all of the line's loss. The ladder held the
conductor loss (R_dc plus parallel R-L sections) in series and the dielectric loss
(series R-C branches) in shunt, as the line does. Its S21dd missed that of a truly
distributed line with the same per-metre model (numpy, the generator's `s21_distributed`):
with 16 sections of 4 ps, by -0.3 dB at 4 GHz, +1.1 dB at 16 GHz and -2.8 dB at 32 GHz.
Making the sections finer (2 ps or 1 ps) made it worse, not better.

**Cause.** The ladder holds the loss of the whole 2 ns line in only tens of picoseconds of
its own delay. Its series loss over its own reactance (R/(wL)) and its shunt loss over its
own susceptance (G/(wC)) are then each about 100 to 200 times the line's. Second-order terms
in the propagation constant, about (z - y)^2/8 with z = Z_loss/(jwL) and y = Y_loss/(jwC),
grow as one over the ladder's share of the delay, and the ladder's impedance departs from
50 ohm. Even a ladder holding a fifth of the delay (200 sections of 2 ps) still missed by
0.4 dB at 16 GHz.

**Fix.** Each section is balanced to Heaviside's distortionless condition,
Z_series/(jwL) = Y_shunt/(jwC): half of each loss stays in its own arm, and the other half
sits in the other arm as its dual scaled by Z0^2 (the skin R-L sections as series R-C
branches in shunt, the dielectric R-C branches as parallel R-L sections in series, R_dc/2 as
a shunt resistor). A section is then 50 ohm at every frequency and its propagation is
jw tau + (Z' + Z0^2 Y')/(2 Z0) per share of line, the line's attenuation and dispersion to
first order in the loss, whatever the ladder's share of the delay. With 10 sections of 1 ps
the ladder is within 0.22 dB of the distributed line up to 20 GHz (largest near 11 GHz,
0.17 dB at 8 GHz), and its single-bit pulse response (inverse FFT, numpy) within 0.7 % of
the peak at every cursor. That is 36 elements a section.

**Run that showed it.** The generator's own ABCD cascade (numpy), no process corner: the
netlist header states the unbalanced ladder's error for the chosen sections
(`balanced=False`: up to 2.3 dB below 16 GHz with 10 sections of 1 ps).
