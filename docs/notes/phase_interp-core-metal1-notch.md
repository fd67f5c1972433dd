# phase_interp core layout: a Metal1 notch at the NOR2 outputs (M1.b)

**What failed.** DRC of the drawn phase_interp_core: 4 markers of `M1.b` (min. Metal1 space
or notch 0.18 um) at (94.275, 11.808), (97.875, 11.808), (87.075, 11.808) and one more, one
in each NOR2 of the quadrant decoder.

**Cause.** A NOR2's output runs on Metal1 from the shared NMOS strip up, along a jog (y
11.4..11.7) and up the PMOS output strip (x 1.09..1.25 in the gate's frame). The output's
via pad sat on the jog at x 0.77..1.06 but reached 0.04 um higher (to 11.74), leaving a 0.03
um wide notch between the pad and the strip above the jog.

**Fix.** The via pad's Metal1 ends at the jog's top (11.7); it still holds one Via1 with
0.055 um enclosure. DRC then reported no M1.b marker.

**Run.** `signoff run scratch/core.toml --only drc,lvs` (scratch configuration as in
phase_interp-core-nb-line-end.md).
