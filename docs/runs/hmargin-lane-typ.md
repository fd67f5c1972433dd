# The horizontal margin scan on the transistor lane at typ, beside the model's

`benches/lane/hmargin_scan.sh` (`make hmargin-lane`), run on 2026-12-20 from 15:35 UTC in
six calls, each on a scan folder of its own, with the offsets (-12, +8), (+10, +12), (0),
(-10, -14), (+9) and (-11, -13), the later ones chosen from the earlier results
(`JOBS=N bash benches/lane/hmargin_scan.sh build/hmargin-bK OFFSET ...`, N the number of its
offsets, at most three lane runs at once; the folders are scratch, not kept). The scripts are
those of commit 1cc3098 (the first call's, on 999e296, differ only in where the 11 ns window
is set); the lane, its cells and the parameter files are those of 1a8ee5c. The machine was
shared (load average 6 to 22 on 8 cores).

What each call does: the model (build/bin/obrix-model, around the Verilated logic) trains on
model/params/typ.params, the file that the lane bench trains on at typ, and gives the data
code 13 (trims 31) and its margin scan; then the lane bench (benches/lane/run.sh, through
the code scan benches/lane/code_scan.sh) runs at the data code (13 + offset) mod 64, the edge
code 16 after it as the logic sets it, boost 7, every trim 32 (the code scan's; one trim
step, about 2 mV, from the trained 31), over an 11 ns compared window (176 data bits, 22 a
stream), without the deserialiser bench beside it (OBRIX_NO_DESER), no mismatch. The lane's
figures are the schematic's (ngspice on the transistors with the estimated wire loads;
nothing extracted): data bits wrong in one short transient, which has no device noise, not
an error rate. The model's are its estimates from the margin with Gaussian tails of 1.985 mV
rms of noise and 0.0108 UI rms of random jitter (both from the parameter file), over 4096
data decisions an offset (262144 in the scan), pass at or below 1e-12. Rows joined by
benches/lane/hmargin_join.py into docs/runs/hmargin-lane-typ.csv (generated: its first line
says so) from the calls' lane/scan.csv rows.

| offset | lane codes, data / edge | model: log10 BER estimate (pass at 1e-12) | lane: data bits wrong / compared | lane: CTLE eye, mVppd / UI | lane CPU s |
|---|---|---|---|---|---|
| -14 | 63 / 15 | -0.86 (fail) | every stream wrong: no set of latencies gives the eight bit positions (obrix-meas bits) | | 95 |
| -13 | 0 / 16 | -1.05 (fail) | the same | | 96 |
| -12 | 1 / 17 | -2.19 (fail) | no figure: ngspice stopped, "Timestep too small" in the word-clock converter xlane.xcweo.xq6 at 3.175 ns of the clocked run (0.5 ns after the dividers' reset fell), after "The temperature limiting function received NaN" | | 222 |
| -11 | 2 / 18 | -7.46 (fail) | 0 / 176 | 513.1 / 0.648 | 583 |
| -10 | 3 / 19 | -15.8 (pass) | 0 / 176 | 512.3 / 0.648 | 625 |
| 0 | 13 / 29 | estimate 0 (pass) | 0 / 176 | 514.0 / 0.648 | 639 |
| +8 | 21 / 37 | -2.16 (fail) | 0 / 176 | 514.0 / 0.648 | 625 |
| +9 | 22 / 38 | -1.01 (fail) | 0 / 176 | 515.5 / 0.648 | 608 |
| +10 | 23 / 39 | -0.90 (fail) | 1 / 176 | 516.6 / 0.641 | 600 |
| +12 | 25 / 41 | -0.84 (fail) | 9 / 176 | 516.4 / 0.648 | 582 |

Offsets -9 to -1 and +1 to +7 were not run on the lane. The model's scan passes from -10 to
+6 (hmargin_ui 0.500, 16 codes); the whole scan at the four corners is in docs/runs/modes.md.
The lane CPU seconds are the sum of each run's ngspice runs (its cpu.txt); a run took 10 to 14
minutes of wall time.

**Reading.** Of the offsets run, the lane carries the pattern with no error from -11 to
+9 and has its first errors at +10 (one bit) and +12 (nine); below -11 it fails at -13 and
-14 (every stream wrong) and at -12 the simulation stopped. That is at least 20 codes, 0.625 UI,
with no error in these short runs, against the model's 16 codes at 1e-12 (-10 to +6). The
model's estimate turns to about 1e-2 at -12 and +8, where some of its decisions already lie on
the wrong side without noise; the lane's first failures lie at -13 (-12 gave no figure) and
+10, one code and two codes further out, as a lane margin larger than the model's would put
them (at the trained code the lane's margin was 19 % over
the model's in CI on f27e4e8: docs/runs/signoff-f27e4e8.md). A lane run without noise has no
Gaussian tail, so its window is the deterministic one: the model's 1e-12 window is narrower by
its tails by construction, and the two are to be compared at their edges, not their widths.

The stop at -12 is the word-clock converter's: the same device and message as the fast
corner's stop on a73ee15 (xlane.xcweo.xq6, 3.345 ns, docs/runs/signoff-a73ee15.md; docs/notes/
cml2cmos-word-clock-fast-stop.md). Here it comes at the typical corner with the data code 1
and the edge code 17, codes the trained lane does not use; it is a finding about the lane
bench at those codes, not a margin, and was not traced further.
