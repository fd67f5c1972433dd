# model: the front end's output came 3.5 to 4.5 ps early (the large-signal delay)

**What failed.** The row model_agreement (the model's sampling margin against the transistor
lane's, at most 20 %) sat near its limit at typ on every whole run (19.09 % on f27e4e8, 18.61 %
on a73ee15) and failed at slow_cold with the extracted interpolator (26.18 % on 1386952); the
model's margin was the lower one at every corner (docs/notes/phase_interp-in-lane-open.md).

**What was run** (2026-12-20; scratch scripts by hand, not kept, on the lane folders of the
whole run on a73ee15: the lane's CTLE output v(xlane.ctl_p) - v(xlane.ctl_n) in lane.txt, the
bits it sent, and the parameter file the model trained on):
- The model's CTLE output for the same bits (the sum of pulse_b7 through the curve of
  sat_lin_v/sat_out_v, as docs/model.md defines it), against the lane's over 7.2 to 24 ns: the
  shift of the model's output that gives the least rms difference is +3.5 ps at typ, +3.5 ps at
  slow and +4.5 ps at slow_cold (the lane's output is later); the rms difference falls from
  57.6, 49.9 and 70.3 mV to 45.4, 42.2 and 57.7 mV (the lane's output is about 300 mV rms).
- The margin at the lane's own data-clock crossings (the lane's figure, without the samplers'
  residual offsets): on the lane's output 233.3, 178.9 and 218.3 mV at typ, slow and slow_cold;
  on the model's output 195.8, 170.1 and 194.6 mV (16, 5 and 11 % low); on the model's output
  shifted by 3.5, 3.5 and 4.5 ps, 213.4, 188.7 and 222.0 mV (9 % low, 5 % and 2 % high).
- Bench blocks' pulse deck at boost 7, slow_cold, at four swings (one 1 in a run of 0s, +-0.05
  V a side as the bench does, then 0.1, 0.2 and 0.4 V), each scaled to full swing: peak 574,
  537, 385 and 215 mV; the middle of the half-height span at 2220.7, 2220.7, 2222.7 and 2224.6 ps.
  The larger the swing, the later and wider the compressed pulse.

**Cause.** The model's front end is the small-signal pulse response (an eighth of the
transmitter's swing) followed by a static curve, and the lane's CTLE runs at full swing, where
its stages are in compression and its output crosses later. A static curve does not move a
crossing in time, so that delay was left out.

**Fix.** A field of the parameter file, fe_delay_s (docs/model.md): the model delays its CTLE
output by it. Bench blocks measures it on a deck of its own, fe_prbs (the front-end part at
boost 7 with its clocks held, as for the pulses, carrying the lane bench's full-swing PRBS7 for
12.1 ns), as the shift of least rms difference between the model's output and that deck's over
3.1 to 12 ns (benches/blocks/fe_delay.py, tests tests/blocks/test_fe_delay.py). On the slow_cold
folder of bench blocks of the whole run on a73ee15, by hand: fe_delay_s 4.42 ps, the rms
difference 58.3 mV at it against 70.3 mV at 0 (78 CPU s). The rms difference that stays is the
pulse's shape at full swing, which this form does not hold.

**After.** `make model-params` (d43ed06; the extracted interpolator): fe_delay_s 3.46, 3.36,
4.42 and 2.97 ps at typ, slow, slow_cold and fast. The whole run on d43ed06
(docs/runs/signoff-d43ed06.md): model_agreement 11.35, 11.71, 16.86 and 7.56 % (lane 226.9,
188.7, 214.2 and 274.0 mV; model 201.1, 166.6, 178.1 and 253.3 mV), against 18.61, 7.19, 13.60
and 10.69 % on 76bc796 (the interpolator's schematic, no delay) and 26.18 % at slow_cold on
1386952 (extracted, no delay). The model's margin is still the lower one at every corner; the
model's jitter tolerance at 1 MHz fell (0.6875, 0.531, 0.375 and 0.8125 UIpp, against 0.781,
0.656, 0.625 and 0.8125 on the schematic without the delay; which of the two changes, the
extracted interpolator or the delay, moved it most was not traced).
