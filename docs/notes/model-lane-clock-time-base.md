# The model's data clock 50 ps from the lane's: two time bases for one clock

What failed: at typ the model trained the data interpolator on a parameter file whose
clk_t0_s (50.33 ps) placed the data clock about 0.8 UI from where the transistor lane had it
at the same code. At the trained code 51 the parameter file put the data clock's rising
crossing at clk_t0_s + pi_delay_s[51] = 54.83 ps (mod 125 ps) after the transmitter's first
bit; the lane's clocks, started 16 whole periods after that bit, cross at the lane's pins
0.41 ps after multiples of 125 ps, and code 51 delays them by 5.81 ps (mod 125 ps), so the
lane's clock rose near 6.2 ps (the interpolator decks of docs/runs/timebase.md, runs 1 and
3, schematic, typ). The model's margin (197.4 mV) and the lane's (114.0 mV) then described
two different sampling phases, and margin_error_pct was 73.1 % (the whole signoff run on
41bf9a2, docs/runs/signoff-41bf9a2.md).

Cause: the two benches had two clock starts and two clock sources. Bench blocks measured
the interpolator with the trapezoid bench clocks (bench_clocks, 20 ps edges) starting at the
deck's 0 and took clk_t0_s as the I crossing less the lane bench's T0 (0.2 ns): (0.33 ps
- 0.2 ns) mod 125 ps = 50.33 ps. The lane bench started its sinusoidal clocks
(bench_clocks_sine) at T_CLK = T0 + 2 ns, 16 whole periods after the first bit, so its I
crossings lie near 0 mod 125 ps on the transmitter's axis. The sine's slope at its crossing
(7.5 mV/ps) is half the trapezoid's (15 mV/ps), so the clock receivers' delay differs
between the two sources too: 0.33 to 1.37 ps longer with the sine over the 64 codes.

Fix: one time base, benches/parts/timebase.sh, sourced by both benches: the transmitter's
first bit at TB_T0 (0.2 ns) in the lane's clocked run, the clocks starting TB_CLK_AFTER_T0
(2 ns) after it, one clock source (bench_clocks_sine, 300 mV peak to peak a side about
vcc - 0.3 V, 125 ps) printed by one function (tb_clocks) for both decks. Bench blocks'
interpolator decks start that source at their 0, so their transmitter's axis starts at
-2 ns, and clk_t0_s is the I crossing less -2 ns, reduced to one period. The lane bench now
prints clock_phase_error_ui (obrix-meas clockphase: the lane's ckd crossings against
clk_t0_s + pi_delay_s[code]) so that the two time bases are compared on every trained run.
After the fix (docs/runs/timebase.md, run 3, schematic, typ): clk_t0_s 0.408 ps, the model
trains code 12 (the same sampling instant as before, 53.97 against 54.83 ps), the lane at
that code puts its clock 0.012 UI before the model's (clock_phase_error_ui -0.0122), and
margin_error_pct is 16.6 (lane 242.5 mV, model 202.2 mV). Other corners were not run.
