# cml2cmos: the output latch had three DC states in power-down

**What failed.** With ibias at zero (the lane's power-down) the second followers' outputs
fp and fn float to about 2.0 V, both NMOS pairs of step 4 conduct alike, and o2 = o2b =
0.41 V. Both inverters of step 5 then sit half on, and with the weak cross-coupled pair
between them the latch had three DC solutions. In the lane's settle op (typ, no mismatch,
the cells of the working tree at 09:52; a scratch run, not kept) the twenty identical converters
took all three: o3/o3b = 1.19/0.55 V (7 of them), 0.55/1.19 V (5) and 0.993/0.993 V, the
saddle (8), whichever Newton met. Out was then high, low or at mid rail.

**Cause.** Nothing in the cell gave the latch a side with the currents off: its inputs
o2, o2b are equal by symmetry in power-down.

**Fix** (cells/cml2cmos.spice, step 6 of its header). A power-down detector and one switch:
XMDET (sg13_lv_nmos w=0.3u l=4u on the ibias gate line) against a weak PMOS load XMDL
(w=0.15u l=10u, gate at vss) makes pdk, low with the bias on and at vdd with ibias at zero;
an inverter (XMDIP/XMDIN) makes pdb; pdb low turns on XMPD (PMOS w=0.5u), which holds o3b at
vdd, so o3 falls through the cross-coupled pair and out is low. XMPD only works against
o3b's weak pull-downs. XMPDD, the same PMOS held off, loads o3 as XMPD loads o3b.

**Runs** (schematic; scratch runs, folder not kept):
- lane settle op, nominal, new cell: all twenty converters at o3 = 0.54 V, o3b = 1.194 V, out
  low, pdk = 1.20 V, pdb = 0 V at typ (n_typ_f2); o3b at 1.108, 1.139, 1.251 V at slow,
  slow_cold and fast, the same side everywhere (n_slow_f2, n_slow_cold_f2, n_fast_f2). The
  lane's vdd current with en low is 14.87 mA (15.02 mA with the old cell).
- benches/cml2cmos/clk.spice at the four corners, with the new cell (c2c/clk_CORNER) and
  with the old one (c2c/clks_CORNER), the same deser8 load: delay 1.7 to 2.5 ps longer
  (typ 294.7 to 300.5 ps, from 293.3 to 298.9 ps), duty cycle within 0.07 points of the
  old cell's at every case and corner (48.94 to 54.84 %, old 48.99 to 54.77 %), vdd current
  1.9 to 3.0 uA higher (the detector and the new junctions), vcc current unchanged.
- benches/cml2cmos/prbs.spice at the four corners with the new cell (c2c/prbs_CORNER):
  delay spread over the pattern at most 0.9 ps (slow_cold), delays 203 to 386 ps; the old
  cell was rerun at typ only (c2c/prbss_typ): the new cell's delays are 1.5 to 2.1 ps longer.
- Not run: benches/cml2cmos/powerdown.spice and obrix-meas stress with the new devices.
  The new devices work at vdd only, so none of them can see more than 1.26 V; that
  is not a run.

This fix does not make the lane's op converge with the kit's mismatch
(note "lane: the power-down operating point fails with mismatch"); the NMOS gates of step 4 still see fp/fn at about
2.0 V in power-down (note "cml2cmos: the power-down state over the device limits"), not
changed here.
