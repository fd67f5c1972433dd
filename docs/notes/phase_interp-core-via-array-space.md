# phase_interp core layout: via arrays larger than 3 x 3 need 0.29 um spacing

**What failed.** DRC of the drawn phase_interp_core: 41 markers each of `V2.b1`, `V3.b1`
and `V4.b1` (min. Via2/Via3/Via4 space in an array of more than 3 rows and more than 3
columns), at (100.75, 32), (100.135, 33.025), (100.545, 32.615) and more.

**Cause.** The via arrays were drawn at the plain 0.22 um spacing (V2.b, V3.b, V4.b). The
stack from the cap_cmim's bottom plate (Metal5) down to the right vss strap (Metal2) is 1.9 x
4 um, 4 x 10 cuts a level (the markers listed lie in it), where the kit asks 0.29 um (in
one direction at least).

**Fix.** The script's cut arrays take 0.29 um spacing whenever an array would have more
than 3 cuts in both directions; that stack now has 4 x 8 cuts a level at 0.29 um (it
carries no DC current). DRC then reported none of the three rules.

**Run.** `signoff run scratch/core.toml --only drc,lvs` (scratch configuration as in
phase_interp-core-nb-line-end.md).
