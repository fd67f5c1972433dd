# cml2cmos: tail current 17% high from one wide mirror device

**What failed.** The HBT pair's tail was one sg13_lv_nmos of W 12 um, L 1 um, meant to
copy the 100 uA of the ibias diode (W 4 um, L 1 um) three times. The operating point of the
converter (a scratch operating-point deck with both inputs at vcc-0.275 V, typ, schematic)
showed 176 uA in each load, i.e. a 352 uA tail, with the tail and the diode at the same
drain voltage (0.63 V). The larger tail raised the load drop and the swing together, and
the pair's VBC reached 0.40 V in benches/cml2cmos/clk.spice at typ.

**Cause.** The PSP model's width dependence: a 12 um device is not three 4 um devices, so
width ratios are not current ratios here.

**Fix.** Every current source is the 4 um unit repeated with m (the tail is m=3); the
same deck then gave 307 uA. The follower sinks of three quarters of the unit (W 3 um) are
the one place left with a width ratio.
