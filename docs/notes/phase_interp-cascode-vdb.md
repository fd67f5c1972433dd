# phase_interp: sg13_lv cascodes over their drain-to-bulk limit

**What failed.** The interpolator's four tail cascodes were sg13_lv_nmos (6 x 10u/0.13u,
gate at vdd) with their drains on the mixing pairs' tail nodes. A tail sits at its
input's high level minus Vbe and the degeneration drop: about 1.6 V at the operating
point, more at the clock's high level, and about 1.8 V on an idle tail that carries only
its keep-alive bleed, against the sg13_lv limit of 1.6 V drain to bulk (bulk at vss).
With the bias off (power-down) every tail floats up to its base minus the Vbe of a
leakage current, 2.0 to 2.1 V, and the cascodes' Vds passes 1.5 V too. The bench of that
version (the interpolator's code-phase bench, before this change) checked |Vgs|, |Vgd| and
|Vds| only, never the drain or source to bulk, so its device check reported a largest MOS
voltage of 0.86 V at typ while the cascode drains stood near 1.6 V
(schematic, typ, a three-code run of that bench, 2026-12-19, `benches/common/kit.sh run`
on a copy with `ncode` at 3).

**Cause.** No sg13_lv device can sit on a node that follows an npn emitter whose base is
near vcc: the node's voltage is set by the base, not by the device, and no current that
the cell can afford pulls an emitter 0.96 V below its base.

**Fix.** The cascodes are now the kit's thick-oxide sg13_hv_nmos (10 fingers of
w=10u l=0.45u each tail), the kit's 3.3 V device (its I/O cells run it at 3.3 V), which
takes the whole tail voltage. sg13_hv needs about 1 V of Vgs for 160 uA a finger, so its
gate vg comes from a replica: an rppd from vcc into one hv finger over an 8-finger lv
diode, which puts the cascode sources near one lv Vgs at every corner; the replica runs
from vcc and stays on in power-down, so the cascodes also hold every lv node beneath
them below about 1.24 V when no current flows. The bench's device check now covers every
analog device's |Vdb| and |Vsb| as well, and the sg13_hv devices separately (the checks
of benches/phase_interp/pi_limits.ctl). Figures after the fix: the run record of this
block (phase_interp, schematic runs at four corners).

**Runs that showed it.** The operating point of the cell with its cascodes on the tails
(drain of an lv cascode on a tail at 1.6 V); a run of 2026-12-19 of the power-down deck
benches/phase_interp/pi_power.spice at slow with the hv cascodes: tails at 2.07 V on the
hv drains, lv nodes at 1.24 V at most).

**Correction.** The sg13_hv_nmos is not a 3.3 V device to its bulk: the kit's hv model card
allows 3.0 V between its terminals and 1.6 V drain or source to the bulk (VDB_MAX, VSB_MAX),
as the lv card does, so these cascodes with their bulk at vss were over the limit too. The
note "phase_interp: sg13_hv cascodes over the kit card's drain-to-bulk limit" has the fix
(isolated p-wells tied to the sources).
