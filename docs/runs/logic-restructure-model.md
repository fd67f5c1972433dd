# The restructured logic against the previous one: the model's figures at four corners

The logic of commits 7911f2b and 02f5943 (the loop's cycle and bbpd restructured for timing:
rtl/cdr_loop.sv, rtl/bbpd.sv, rtl/gearbox.sv, rtl/regs.sv, rtl/sequencer.sv,
rtl/obrix_ctrl.sv; 02f5943 adds the gains' thermometer registers and the edge code's own
pick) against the logic of bd8c5cf (rtl/ and model/ as on main's d0d0c30), each Verilated
into the model (`make JOBS=1 tools model`, build/bin/obrix-model), 2026-12-21.

## Commands

The model's command of bench blocks (benches/blocks/run.sh, blocks_model) and of the lane's
training step (benches/lane/run.sh, "Training, part 1"), on each committed parameter file
model/params/CORNER.params (unchanged between the two commits), in a folder of its own, one
run at a time:

    cp model/params/CORNER.params WORK/model.params
    cd WORK && obrix-model run --params model.params > model.txt 2> model.err

with the model of bd8c5cf, then with the model of 7911f2b, then with the model of 02f5943,
for CORNER = typ, slow, slow_cold, fast. All twelve runs exited 0.

## Result

At every corner the three model.txt files are the same line for line (33 lines each) but
for `bits_per_cpu_s`, the model's speed, which is a CPU-time figure and differs between any
two runs; model.err is the same. So jtol_1mhz_uipp, lock_time_us and hmargin_ui are equal bit
for bit, and so are the trims and codes that bench blocks reports and that the lane trains on
(the lane's training runs this same command on the same file).

The model's figures (the same with either logic):

| corner | jtol_1mhz_uipp | lock_time_us | hmargin_ui | code_data | code_edge | trim_de | trim_do | trim_ee | trim_eo | boost |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.6875 | 46.9016 | 0.5 | 10 | 26 | 31 | 31 | 31 | 31 | 7 |
| slow | 0.53125 | 46.9016 | 0.4375 | 13 | 29 | 32 | 32 | 32 | 32 | 7 |
| slow_cold | 0.40625 | 46.9016 | 0.40625 | 13 | 29 | 32 | 32 | 32 | 32 | 7 |
| fast | 0.8125 | 46.9016 | 0.5625 | 7 | 23 | 31 | 31 | 31 | 31 | 7 |

CPU seconds of a run (user + system, bash `time`): bd8c5cf 29.7, 27.4, 20.0, 26.5; 7911f2b
23.4, 20.6, 33.6, 20.9 (typ, slow, slow_cold, fast); 02f5943 120 s for the four, on the
shared machine.

## The logic bench on 7911f2b

`signoff sim signoff/obrix.toml logic --out build/signoff/h-flow-logic` (no corners; the
model's synthetic parameter file): 12 scenarios run, scenario_failures 0,
reset_unknown_outputs 0, bench_cpu_s 6.8; rows logic_scenarios, logic_failures and
logic_reset met.

`make rtl-test` on 7911f2b: 98 passed, 0 failed (341 CPU s, most of it the loop's
equivalence proof, tests/logic/cdr_equiv.sh).

On 92df6ed (the logic of 02f5943): `make rtl-test` 98 passed, 0 failed (335 CPU s);
`signoff sim signoff/obrix.toml logic --out build/signoff/h-flow-logic`: 12 scenarios,
scenario_failures 0, reset_unknown_outputs 0, bench_cpu_s 50.1; the three rows met.
