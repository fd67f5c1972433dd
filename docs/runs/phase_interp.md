# phase_interp: schematic runs at four corners

Runs of 2026-12-19/20 on the schematic (transistors with the estimated loads of
`cells/phase_interp.spice`; nothing extracted; no mismatch), with the kit header that
`benches/common/kit.sh header CORNER` writes for typ, slow, slow_cold and fast (the
sections, temperatures and supplies of signoff's corners), one ngspice process a deck.
DAC of 128 whole fingers with unit counts 8,12,8,8,6,6,5,4,4,5,6,9,11,14,11,11 (one set for
every corner), no output filter.

Cell versions:
- **this cell**: sg13_hv_nmos cascodes and replica each in an isolated p-well tied to its
  source (junction estimates 160 and 60 fF to vcc), and a keep-down (sg13_lv_nmos
  w=0.15u l=10u, gate at vdd) from every cascode source to vss;
- **(a)**: the isolated wells without the keep-downs (2026-12-19/20);
- **(b)**: the version before, hv bulk at vss (2026-12-19), its figures checked against
  3.3 V for every hv voltage, which is not the kit card's limit (the note "phase_interp:
  sg13_hv cascodes over the kit card's drain-to-bulk limit").

Commands, each from the project root:
- `benches/phase_interp/run_corners.sh RUNDIR CORNER...`: both decks below at each corner,
  then `benches/phase_interp/pi_summary.py` on the two logs (it recomputes INL, DNL and
  monotonicity from the 64 rows and fails on any missing row, figure or limit line, any
  check that could not be evaluated, or a disagreement with the deck's own figures);
- or each deck alone, `benches/common/kit.sh run DECK CORNER RUNDIR` with DECK
  `benches/phase_interp/phase_interp_tb.spice` (code-phase) or
  `benches/phase_interp/pi_power.spice` (power-down and enable), then
  `python3 benches/phase_interp/pi_summary.py TB_LOG POWER_LOG`.

Runs: (a) at typ and fast with run_corners.sh (both decks), and pi_power.spice at slow and
slow_cold; this cell: pi_power.spice at all four corners and phase_interp_tb.spice at slow
and typ, then pi_summary.py on the slow and typ pairs (both passed). The code-phase deck was
not run on this cell at fast or slow_cold (the keep-downs add 1.4 to 3.5 uA each to a tail, next to its 12.5 uA
bleed and the DAC's 1.6 mA). CPU time: 31 to 35 minutes a corner for the code-phase deck and 6.5
to 9.5 minutes for the power deck.

## Code-phase table and operating point

`phase_interp_tb.spice`: bench I/Q clocks (50 ohm, 20 ps edges) into two clk_buf
receivers, the interpolator under test and a second one at code 8 on the receivers, a
clk_buf after each with 160 fF a side; each of the 64 codes one transient from its own
operating point (2.5 periods of start-up, then the phase of the rising zero crossing after
the clk_buf, averaged over two periods, against the bench I clock); the device limits of
every analog device of the interpolator over every operating point and transient
(benches/phase_interp/pi_limits.ctl). INL: largest deviation from steps of 360/64 = 5.625
deg after the mean is removed (deg of the 8 GHz period); DNL: largest |step - 5.625 deg|
over the 64 steps, 63 -> 0 included; monotonic: every step positive.

| corner | cell | INL deg | DNL deg | steps deg | monotonic | swing se V | cm below vcc V | icc mA | VBC max V | VCE max V | lv Vgs/Vgd/Vds max V | lv Vdb/Vsb max V | hv between terminals max V | hv drain to bulk max V | isolation well reverse bias min V | unit source drain min V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow | this | 7.60 | 4.63 | 2.53 .. 10.25 | 1 | 0.165 .. 0.225 | 0.148 .. 0.152 | 1.551 .. 1.592 | 0.195 | 1.009 | 1.140 (vdd) | 0.999 | 1.019 | 0.909 | 1.376 | 0.328 |
| typ | this | 3.75 | 1.97 | 3.80 .. 7.59 | 1 | 0.184 .. 0.252 | 0.146 .. 0.148 | 1.682 .. 1.700 | 0.215 | 1.067 | 1.200 (vdd) | 0.962 | 0.953 | 0.891 | 1.538 | 0.396 |
| typ | (a) | 3.72 | 1.97 | 3.81 .. 7.59 | 1 | 0.184 .. 0.253 | 0.145 .. 0.147 | 1.674 .. 1.692 | 0.214 | 1.068 | 0.968 | 0.968 | 0.953 | 0.891 | 1.532 | 0.396 |
| fast | (a) | 4.09 | 2.38 | 3.46 .. 8.01 | 1 | 0.190 .. 0.259 | 0.138 .. 0.140 | 1.758 .. 1.776 | 0.217 | 1.100 | 0.950 | 0.949 | 0.877 | 0.863 | 1.676 | 0.464 |
| typ | (b) | 3.65 | 1.90 | 3.83 .. 7.52 | 1 | 0.184 .. 0.252 | 0.145 .. 0.147 | 1.664 .. 1.682 | 0.214 | 1.068 | 0.883 | 0.883 | 1.683 (bulk at vss) | | | 0.390 |
| slow | (b) | 7.48 | 4.52 | 2.54 .. 10.15 | 1 | 0.165 .. 0.224 | 0.147 .. 0.151 | 1.534 .. 1.576 | 0.194 | 1.010 | 0.900 | 0.900 | 1.680 (bulk at vss) | | | 0.324 |
| slow_cold | (b) | 3.81 | 2.25 | 3.77 .. 7.87 | 1 | 0.196 .. 0.266 | 0.151 .. 0.153 | 1.579 .. 1.596 | 0.231 | 1.131 | 0.841 | 0.832 | 1.682 (bulk at vss) | | | 0.299 |
| fast | (b) | 4.17 | 2.44 | 3.43 .. 8.06 | 1 | 0.190 .. 0.258 | 0.138 .. 0.140 | 1.744 .. 1.763 | 0.216 | 1.100 | 0.875 | 0.875 | 1.768 (bulk at vss) | | | 0.454 |

The vdd current of the interpolator is below 0.6 uA in magnitude at every corner run. The
isolated wells moved the INL by 0.07 deg at typ and -0.08 deg at fast; this cell's INL is
0.10 deg above (b)'s at typ and 0.12 deg above at slow. In this cell the largest lv |Vgs| is vdd itself, the
keep-downs' (and the logic's) gate.

## Power-down and enable

`pi_power.spice`: the same circuit with every ibias at zero: the power-down operating point
at each of the 64 codes (no option, no nodeset; ngspice's own gmin stepping where its first
attempt fails), its device limits; then one transient at code 8 in which every ibias ramps
from 0 to 100 uA (0.2 to 1.2 ns) with the clocks running, to 8 ns, with the device limits
over it. "lv": largest sg13_lv |Vgs|, |Vgd|, |Vds|; "lv bulk": largest sg13_lv |Vdb|, |Vsb|
(bulk at vss); "hv": largest sg13_hv |Vgs|, |Vgd|, |Vds|; "hv bulk": largest sg13_hv drain
to bulk (the isolated p-well at its source); "iso": least reverse bias of an isolation
well's junction (vcc minus the p-well).

| corner | cell | pd op converged | icc pd uA | pd lv | pd lv bulk | pd hv | pd hv bulk | pd iso | pd VCE | pd VBC | en lv | en lv bulk | en hv | en hv bulk | en iso | en VCE | en VBC | en logic outside rails | swing at 8 ns V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | this | 64 of 64 | 112.4 | 1.200 | 1.026 | 0.886 | 0.886 | 1.474 | 0.668 | 0.001 | 1.200 | 1.026 | 0.934 | 0.934 | 1.474 | 0.910 | 0.154 | 0.036 | 0.140 |
| slow | this | 64 of 64 | 82.0 | 1.140 | 1.102 | 0.904 | 0.904 | 1.273 | 0.558 | 0.001 | 1.140 | 1.102 | 0.904 | 0.904 | 1.273 | 0.806 | 0.118 | 0.039 | 0.086 |
| slow_cold | this | 64 of 64 | 85.9 | 1.140 | 0.956 | 0.931 | 0.931 | 1.419 | 0.736 | 0.001 | 1.140 | 0.957 | 0.939 | 0.931 | 1.418 | 0.975 | 0.170 | 0.047 | 0.159 |
| fast | this | 64 of 64 | 150.8 | 1.260 | 0.985 | 0.903 | 0.903 | 1.640 | 0.736 | 0.001 | 1.260 | 1.013 | 1.014 | 1.014 | 1.640 | 0.988 | 0.179 | 0.028 | 0.187 |
| typ | (a) | 64 of 64 | 103.2 | 1.349 | 1.349 | 0.886 | 0.886 | 1.151 | 0.538 | -0.000 | 1.376 | 1.349 | 0.975 | 0.975 | 1.151 | 0.916 | 0.153 | 0.037 | 0.144 |
| slow | (a) | 64 of 64 | 76.5 | 1.449 | 1.449 | 0.904 | 0.904 | 0.926 | 0.457 | -0.000 | 1.478 | 1.449 | 0.907 | 0.907 | 0.926 | 0.807 | 0.118 | 0.040 | 0.087 |
| slow_cold | (a) | 64 of 64 | 77.8 | 1.299 | 1.299 | 0.931 | 0.931 | 1.076 | 0.534 | -0.000 | 1.334 | 1.300 | 0.938 | 0.931 | 1.075 | 0.981 | 0.169 | 0.048 | 0.165 |
| fast | (a) | 64 of 64 | 136.9 | 1.262 | 1.262 | 0.858 | 0.858 | 1.363 | 0.610 | -0.000 | 1.286 | 1.262 | 1.054 | 1.054 | 1.363 | 0.995 | 0.178 | 0.033 | 0.193 |

In (a) the lv node under a cascode (with no body effect, the cascode lets it rise towards
vg - Vth while only leakage flows) reached 1.449 V in power-down at slow, and an off bus
switch's gate-to-drain 1.478 V in the enable transient, 22 mV inside 1.5 V; the keep-downs
hold it at 1.10 V at most. The version (b) had the hv drains 2.07 to 2.10 V above their
bulk (vss) in power-down. The vcc current in power-down is the cascode-gate replica's and
the keep-downs' (82 to 151 uA); the rise over (a), 5.5 uA at slow to 13.9 uA at fast, is
the four keep-downs' current (1.4 to 3.5 uA each).

Device limits: sg13_lv |Vgs|, |Vgd|, |Vds| at most 1.5 V (docs/blocks.md), |Vdb|, |Vsb| at
most 1.6 V (the kit's lv card, VDB_MAX and VSB_MAX); sg13_hv 3.0 V between terminals and
1.6 V drain or source to the bulk (the kit's hv card sg13g2_hv_nmos_psp: VGS_MAX = VGD_MAX
= VDS_MAX = VGB_MAX = 3.0, VDB_MAX = VSB_MAX = 1.6); npn13G2 VCE at most 1.5 V and VBC
below 0.3 V. "Logic outside rails" is how far a node of the static code logic goes below
vss or above vdd (a bound of 0.1 V is checked).

## Least margins, this cell (power-down, enable at four corners; operating at slow and typ)

- sg13_lv |Vgs|, |Vgd|, |Vds|: 1.260 V (vdd at fast), margin 0.240 V.
- sg13_lv |Vdb|, |Vsb|: 1.102 V, margin 0.498 V (slow, power-down and enable: a cascode
  source, the drain of a bleed and of a keep-down).
- sg13_hv between terminals: 1.019 V against 3.0 V (slow, operating: vg to a cascode source).
- sg13_hv drain to bulk: 1.014 V, margin 0.586 V (fast, enable: a tail over its cascode's
  source).
- Isolation wells: reverse-biased by 1.273 V at least (slow, power-down).
- npn13G2 VCE 1.009 V and VBC 0.195 V at slow (operating); over the corners of (a) and (b)
  VCE 1.131 V and VBC 0.231 V (slow_cold, operating), margin 0.069 V.

## Cross-check with obrix-meas stress

A deck made of `pi_power.spice` up to its `.control` line (this cell, typ, by
`benches/common/kit.sh run DECK typ RUNDIR`) with this control block instead:
`listing e > devices.txt`, `op`, `write pd_code0.raw`, the six code sources altered to vdd,
`op`, `write pd_code63.raw`, code 8 (c3 at vdd, the others at 0), `tran 0.5p 8n 0 1p`,
`write en_code8.raw`. Each raw file read by
`build/bin/obrix-meas stress --devices devices.txt --raw RAW --prefix xpi.`, which takes
each device's terminals (the hv bulks included) from the netlist rather than from the
bench's node list: 251 devices, none over a limit in either power-down point (least
margin 0.299 V, a pair's VBC near 0); the hv drain-to-bulk voltages 0.886 V (replica) and
0.805 V (cascodes), as pi_limits.ctl reports.
Over the enable transient (9865 points): none over a limit, least margin 0.146 V (a pair's
VBC at 0.154 V, as the table's), the largest hv drain to bulk 0.934 V (a cascode at 4 ns,
the table's 0.934 V), the largest lv terminal voltage 1.236 V (a quadrant decoder gate's
device, its output 36 mV over vdd for a moment at 2.9 ns: the table's "logic outside
rails").

## What these runs do not show

- The enable transient stops at 8 ns: the ibias nodes charge the interpolator's DAC,
  diode and bleed gates (and the receivers' mirrors) from 100 uA, so at 8 ns the vcc
  current and the output swing are still rising ("swing at 8 ns" against the steady
  swing of the code-phase table); the settling after 8 ns is not simulated.
- The code-phase deck on this cell at fast and slow_cold; mismatch; the extracted
  layout (not drawn: the isolation boxes' junctions are estimates); the lane around the
  interpolator; the input-capacitance deck `benches/phase_interp/phase_interp_cin.spice`
  and the curve deck `benches/phase_interp/pi_curve.spice` were not rerun with this cell.
- The supplies' own ramp (vdd and vcc are on in every run; power-down here is ibias at zero).
- The INL is the schematic's; the note "phase_interp: INL over corners" says why one set of
  counts leaves the most error at slow and fast.

## INL against a fit from the code-phase tables (version (b), 2026-12-19)

`python3 benches/phase_interp/fit_units.py --tables 8,12,8,8,6,6,5,4,4,5,6,9,11,14,11,11
RUNDIR/{typ,slow,slow_cold,fast}_tb.log` on version (b)'s four code-phase logs takes each
corner's curve from those tables instead of the curve deck. It reproduced the tables'
quadrant INL of the cell's counts (3.6 deg at typ and 7.4 deg at slow from the tables,
against 3.65 and 7.48 deg over the period), and its best single set of counts reached 5.65
deg at slow and fast (3.3 at typ, 3.0 at slow_cold): a refit from the cell's own tables
would bring the worst corner from about 7.5 to about 5.7 deg, not below, since slow and
fast bend opposite ways. Those counts were not simulated; the cell keeps the counts above.
