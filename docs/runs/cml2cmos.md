# cml2cmos: its own benches at the four corners

Runs of 2026-12-20 on cells/cml2cmos.spice with Q5/Q6's collectors on the tap vq, vc1/vq/vtop
decoupled and the step-3 power-down sinks at w=1.6u (the cell's header, steps 1 to 3 and 7).
Schematic figures (ngspice 45 on the transistors); none from the model, no layout. Each run is
one deck at one corner by hand, from the project root:

    export PDK=ihp-sg13g2
    bash benches/common/kit.sh run benches/cml2cmos/DECK.spice CORNER RUNDIR
    build/bin/obrix-meas stress --devices RUNDIR/devices.txt --raw RUNDIR/stress.raw --prefix xK.

CPU is ngspice's user time (`/usr/bin/time`), on a machine shared with other simulations
(load average about 10 on 8 cores), two of these runs at a time.

## clk.spice (2 GHz clock, five input cases)

| corner | delay, ns | duty cycle, % | vcc mA | vdd mA | Q3/Q4 VCE max | Q3/Q4 VBC max | Q1 VBC max | Q5 VBC max | Q5 VCE max | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.296 to 0.301 | 49.31 to 49.99 | 0.639 to 0.660 | 0.720 to 0.752 | 1.350 | 0.212 | 0.210 | -0.198 | 1.285 | 125 |
| slow | 0.388 to 0.412 | 51.15 to 54.68 | 0.564 to 0.582 | 0.600 to 0.621 | 1.204 | 0.265 | 0.203 | -0.192 | 1.205 | 118 |
| slow_cold | 0.384 to 0.413 | 52.15 to 53.87 | 0.557 to 0.585 | 0.506 to 0.540 | 1.492 | 0.137 | 0.207 | -0.179 | 1.324 | 118 |
| fast | 0.222 to 0.229 | 48.80 to 49.09 | 0.728 to 0.753 | 0.883 to 0.922 | 1.433 | 0.188 | 0.212 | -0.207 | 1.340 | 134 |

Q3/Q4's VCE is largest for the input at vcc-0.45 V and 150 mV, their VBC for vcc-0.10 V and
400 mV (the window trade of the header's step 2).

## wordclk.spice (one word-clock converter as in the lane, 30 ns, TMAX 5 ps)

| corner | completed | delay rise / fall, ns | duty, % | vc1 / vtop / vq p-p 20-30 ns, mV | Q5/Q6 VBC max | Q5/Q6 VCE max | operating point | CPU s |
|---|---|---|---|---|---|---|---|---|
| typ | yes | 0.2996 / 0.2971 | 49.49 | 15.7 / 14.7 / 8.9 | -0.242 | 1.273 | source stepping | 36 |
| slow | yes | 0.3908 / 0.4187 | 55.56 | 13.0 / 12.5 / 5.9 | -0.225 | 1.152 | gmin stepping | 30 |
| slow_cold | yes | 0.3888 / 0.4042 | 53.07 | 15.2 / 14.1 / 7.9 | -0.215 | 1.274 | source stepping | 34 |
| fast | yes | 0.2271 / 0.2209 | 48.73 | 17.3 / 16.0 / 11.8 | -0.264 | 1.370 | source stepping | 46 |

The cell before (the present cell with these lines instead: `xrc vcc vtop vss rppd w=4u
l=21.65u b=0` for xrca and xrcb, `xq5 vtop c4 fp ...` and `xq6 vtop c3 fn ...`, no xcvc1,
xcvq or xcvtop, xpd5p/xpd5n at w=1u ad=as=0.34p pd=ps=2.68u), run on a copy of wordclk.spice
with x1.vq read as x1.vtop, at fast: completed; delay 0.2261 / 0.2197 ns, duty 48.71 %;
vc1 / vtop p-p 60.5 / 47.1 mV; Q5/Q6 VBC max +0.015 V, VCE max 1.062 V; vcc current
1.08979 mA (after: 1.08976 mA); source stepping; CPU 44 s. The same at slow: completed, delay
0.3893 / 0.4201 ns, duty 56.16 % (after: 55.56 %; the duty cycle at slow with the lane's bias
block and 0.21 V of word clock is over the 54.7 % of clk.spice before and after); CPU 27 s. The lane's stop at fast was not
reproduced by this deck (note "cml2cmos: the lane's clocked run at fast stopped in a
word-clock converter").

## powerdown.spice (power-down, start-up and clock; four converters)

obrix-meas stress on each converter over the whole run (power-down op and 60 ns transient):

| corner | devices over, x1 / x2 / x3 / x4 | least margin x1 | x2 | x3 | x4 | en-low op: vtop, fp | CPU s |
|---|---|---|---|---|---|---|---|
| typ | 0 / 0 / 0 / 0 | Q4 VCE 1.337 V | Q3 VBC 0.238 V | Q1 VBC 0.122 V | Q1 VBC 0.122 V | 2.206, 1.399 | 65 |
| slow | 0 / 0 / 0 / 0 | xm1 Vgb 1.445 V | Q3 VBC 0.217 V | xm1 Vgb 1.445 V | xm1 Vgb 1.446 V | 2.173, 1.445 | 77 |
| slow_cold | 2 / 0 / 0 / 0 | Q4 VCE 1.524 V (over) | Q2 VBC 0.205 V | Q1 VBC 0.111 V | Q4 VCE 1.326 V | 2.101, 1.248 | 82 |
| fast | 0 / 0 / 0 / 0 | Q3 VCE 1.373 V | Q3 VBC 0.291 V | Q6 VCE 1.381 V | Q5 VCE 1.368 V | 2.231, 1.377 | 75 |

The two devices over at slow_cold are x1's Q3/Q4 at 40.3 and 45.0 ns, with the clock running
(the lowest input). Read from each run's stress.raw over 5 to 39.9 ns (the handover, before the
clock starts; ngspice `meas ... max` on v(xK.e1p)-v(xK.c3) and v(xK.e1n)-v(xK.c4)): Q3/Q4's
VBC at most 0.150 V fast, 0.086 V typ, 0.073 V slow, -0.054 V slow_cold, each for x4.

## prbs.spice (2 Gb/s PRBS7, first seven rising and falling edges, five input cases)

| corner | rising-edge delay, ns | falling-edge delay, ns | spread over the pattern, at most | CPU s |
|---|---|---|---|---|
| typ | 0.2734 to 0.2769 | 0.2715 to 0.2769 | 0.2 ps | 200 |
| fast | 0.2084 to 0.2105 | 0.2033 to 0.2063 | 0.1 ps | 206 |

slow and slow_cold were not run (stopped for time).
