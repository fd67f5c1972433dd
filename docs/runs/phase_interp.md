# phase_interp: schematic runs at four corners

`benches/phase_interp/run_corners.sh build/h8/final`, run on 2026-12-19, one ngspice
process at a time, on the schematic (transistors with the estimated wire loads of
`cells/phase_interp.spice`; nothing extracted), with the kit header that
`benches/common/kit.sh header CORNER` writes for typ, slow, slow_cold and fast (the
sections, temperatures and supplies of signoff's corners). No mismatch. The cell as in
the working tree: DAC of 128 whole fingers with unit counts
8,12,8,8,6,6,5,4,4,5,6,9,11,14,11,11 (one set for every corner), sg13_hv_nmos cascodes,
no output filter.

For each corner the script runs:
1. `benches/phase_interp/phase_interp_tb.spice`: bench I/Q clocks (50 ohm, 20 ps edges)
   into two clk_buf receivers, the interpolator under test and a second one at code 8 on
   the receivers, a clk_buf after each with 160 fF a side. Each of the 64 codes is one
   transient from its own operating point (2.5 periods of start-up, then the phase of
   the rising zero crossing after the clk_buf, averaged over two periods, against the
   bench I clock); the device limits of every analog device of the interpolator over
   every operating point and transient.
2. `benches/phase_interp/pi_power.spice`: the same circuit with every ibias at zero: the
   power-down operating point at each of the 64 codes (no option, no nodeset), its device
   limits; then one transient at code 8 in which every ibias ramps from 0 to 100 uA
   (0.2 to 1.2 ns) with the clocks running, to 8 ns, with the device limits over it.
3. `benches/phase_interp/pi_summary.py` on the two logs: it recomputes INL, DNL and
   monotonicity from the 64 rows and fails on any missing row, figure or limit, any
   check that could not be evaluated, or any disagreement with the deck's own figures.
   Every corner's summary passed (files build/h8/final/CORNER.summary).

INL: largest deviation from steps of 360/64 = 5.625 deg after the mean is removed,
degrees of the 8 GHz period, phase after the clk_buf; DNL: largest |step - 5.625 deg|
over the 64 steps, 63 -> 0 included; monotonic: every step positive. Swing: single-ended
peak to peak at the interpolator's output, least and largest over the codes; icc: the
interpolator's vcc current.

## Code-phase table and operating point

| corner | INL deg | DNL deg | steps deg | monotonic | swing se V | cm below vcc V | icc mA | VBC max V | VCE max V | lv Vgs/Vgd/Vds max V | lv Vdb/Vsb max V | hv max V | unit source drain min V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 3.65 | 1.90 | 3.83 .. 7.52 | 1 | 0.184 .. 0.252 | 0.145 .. 0.147 | 1.664 .. 1.682 | 0.214 | 1.068 | 0.883 | 0.883 | 1.683 | 0.390 |
| slow | 7.48 | 4.52 | 2.54 .. 10.15 | 1 | 0.165 .. 0.224 | 0.147 .. 0.151 | 1.534 .. 1.576 | 0.194 | 1.010 | 0.900 | 0.900 | 1.680 | 0.324 |
| slow_cold | 3.81 | 2.25 | 3.77 .. 7.87 | 1 | 0.196 .. 0.266 | 0.151 .. 0.153 | 1.579 .. 1.596 | 0.231 | 1.131 | 0.841 | 0.832 | 1.682 | 0.299 |
| fast | 4.17 | 2.44 | 3.43 .. 8.06 | 1 | 0.190 .. 0.258 | 0.138 .. 0.140 | 1.744 .. 1.763 | 0.216 | 1.100 | 0.875 | 0.875 | 1.768 | 0.454 |

The vdd current of the interpolator is below 0.6 uA in magnitude at every corner. Monotonic at every corner (63 -> 0 included).

## Power-down and enable

| corner | power-down op converged | icc in power-down uA | pd lv Vgs/Vgd/Vds max V | pd lv Vdb/Vsb max V | pd hv max V | pd VCE max V | pd VBC max V | enable: lv max V | lv bulk max V | hv max V | VCE max V | VBC max V | logic outside rails V | swing at 8 ns V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 64 of 64 | 93.54 | 1.189 | 1.189 | 2.076 | 0.538 | -0.000 | 1.205 | 1.190 | 2.076 | 0.914 | 0.155 | 0.042 | 0.144 |
| slow | 64 of 64 | 67.65 | 1.239 | 1.239 | 2.071 | 0.457 | -0.000 | 1.256 | 1.239 | 2.071 | 0.807 | 0.118 | 0.047 | 0.087 |
| slow_cold | 64 of 64 | 69.09 | 1.159 | 1.159 | 1.905 | 0.533 | -0.000 | 1.180 | 1.159 | 1.905 | 0.981 | 0.169 | 0.053 | 0.164 |
| fast | 64 of 64 | 126.41 | 1.133 | 1.133 | 2.099 | 0.609 | -0.000 | 1.146 | 1.133 | 2.099 | 0.995 | 0.176 | 0.037 | 0.192 |

Every power-down operating point converged (64 of 64 codes at each corner). The vcc current in power-down is the cascode-gate replica's (68 to 126 uA).

The device limits (kit): sg13_lv |Vgs|, |Vgd|, |Vds| at most 1.5 V, |Vdb|, |Vsb| at most
1.6 V (bulk at vss); sg13_hv (the kit's 3.3 V device) 3.3 V; npn13G2 VCE at most 1.5 V and
VBC below 0.3 V. "Logic outside rails" is how far a node of the static code logic goes
below vss or above vdd (a bound of 0.1 V is checked, stricter than the kit's, since a
logic device then sees at most vdd + 0.1 V). The lv maximum in the power-down state is
the node between a cascode and its switches, held by the cascode at vg - Vth(hv); the hv
maximum is an idle pair's tail.

## What these runs do not show

- The enable transient stops at 8 ns: the ibias nodes charge the interpolator's 140 DAC,
  diode and bleed gates (and the receivers' mirrors) from 100 uA, so at 8 ns the
  interpolator's vcc current and its output swing are still rising (column "swing at
  8 ns", against the steady swing of the code-phase table at the same corner). The
  device limits are checked over those 8 ns and, in the steady state, over every code's
  operating point and transient in the code-phase bench; the settling between 8 ns and
  the steady state is not simulated.
- Mismatch, the extracted layout (not drawn yet) and the lane around the interpolator
  were not run. The input-capacitance deck `benches/phase_interp/phase_interp_cin.spice`
  was not rerun with this cell.
- The INL is the schematic's at the four corners; the note "phase_interp: INL over
  corners" says why one set of counts leaves the most error at slow and fast, and how
  the next fit should be made.

## Least margins (all corners, all three states)

- sg13_lv |Vgs|, |Vgd|, |Vds|: 1.256 V, margin 0.244 V (slow, enable transient: a bus
  switch's gate to the node above it).
- sg13_lv |Vdb|, |Vsb|: 1.239 V, margin 0.361 V (slow, power-down: the node between a
  cascode and its bus switches).
- sg13_hv: 2.099 V against 3.3 V (fast, power-down: an idle tail).
- npn13G2 VCE: 1.131 V, margin 0.369 V (slow_cold, operating point).
- npn13G2 VBC: 0.231 V, margin 0.069 V (slow_cold, operating point).

## INL against a fit from these tables

`benches/phase_interp/fit_units.py --tables 8,12,8,8,6,6,5,4,4,5,6,9,11,14,11,11
build/h8/final/{typ,slow,slow_cold,fast}_tb.log` takes each corner's curve from these
tables instead of the curve deck. It reproduces the tables' quadrant INL of the cell's
counts (3.6 deg at typ and 7.4 deg at slow from the tables, against 3.65 and 7.48 deg
over the period), and its best single set of counts reaches 5.65 deg at slow and fast
(3.3 at typ, 3.0 at slow_cold): a refit from the cell's own tables would bring the worst
corner from 7.5 to about 5.7 deg, not below, since slow and fast bend opposite ways.
Those counts were not simulated; the cell keeps the counts above.
