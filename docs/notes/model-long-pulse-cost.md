# Model cost with a long pulse response

What failed. The block bench writes pulse responses of up to 8192 samples at UI/16 (512
UI). On such a pulse (tests/model/gen_long_pulse.py: the synthetic front end plus a tail of
1 % of the peak over 40 UI and a +-3 uV noise floor, so that no sample falls under the
front end's 1 uV cut) the model ran at bits_per_cpu_s = 0.16 million (`obrix-model run
--params long.params --front-end direct`, scratch output long_direct.out; 0.17 million in
an earlier scratch output, long.out, before the front end was changed; not kept), against 1.5 to 1.9 million on the
committed 32-UI synthetic file: below the 1 million a CPU second aimed at. With the fix it runs at
1.02 to 1.10 million (scratch outputs long_tables.out and cost2, not kept, a shared machine
at a load of 9 to 15 on 8 cores), 0.65 times the synthetic file's speed in the same runs.

Cause. Each evaluation of the front end summed every bit in the pulse's span one by one
(about 5 ns a bit, 512 bits), at 2 evaluations a UI in training and 5 in a measuring window.

Fix. A pulse whose kept span exceeds 64 UI is summed in two parts (the model's front end,
model/frontend.hpp): the bits up to 8 UI past the cursor one by one as before, the older
ones on the transmitter's grid from per-phase tap tables (32 phases a UI, 4-bit groups,
the nearest phase), leaving out only their random jitter and the change of the sinusoidal
jitter across the tail. Against the direct sum the front end's output differs by at most
0.1 % of the pulse's peak (the model's tests, at 0 and +-200 ppm with up to 8 UIpp of
sinusoidal jitter; 0.086 % the largest seen over 20000 instants a case, a scratch program
cmpfe.cpp, not kept), and the run's figures agree (model_margin_mv 131.92 against 131.90,
hmargin, jtol and the trims equal). The same run with the tables is in the model's README
("obrix-model: the bit-by-bit model of the Obrix lane around the Verilated logic", section
"Figures on the synthetic parameter file"; scratch output long_tables.out). Pulses of 64
UI or less, the committed synthetic file's included, are summed directly as before, with
unchanged answers.
