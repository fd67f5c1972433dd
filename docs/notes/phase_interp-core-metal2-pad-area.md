# phase_interp core layout: Metal2 pads of the decoder's via stacks under the minimum area

**What failed.** DRC of the drawn phase_interp_core: 14 markers of `M2.d` (min. Metal2 area
0.144 um2) at (80.05, 10.95), (83.05, 10.95), (86.05, 10.95) and 11 more.

**Cause.** In the quadrant decoder, each gate input goes Metal1 (the poly contact's pad) to
Metal2 to Metal3 in a 0.3 x 0.3 um stack, and each NOR2 output in a 0.29 x 0.34 um stack:
their Metal2 pads were 0.09 and 0.099 um2, only a Via1 and a Via2 in them.

**Fix.** Those Metal2 pads are drawn larger than the stack: 0.3 x 0.5 um (0.15 um2) for the
inputs, downward into the free space over the NMOS row's gap; 0.29 x 0.55 um (0.16 um2) for
the NOR2 outputs, upward. DRC then reported no M2.d marker.

**Run.** `signoff run scratch/core.toml --only drc,lvs` (scratch configuration as in
phase_interp-core-nb-line-end.md).
