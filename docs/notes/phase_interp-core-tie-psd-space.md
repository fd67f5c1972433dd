# phase_interp core layout: the tie strips' pSD beside the npn frames (pSD.b)

**What failed.** DRC of the drawn phase_interp_core: 24 markers of `pSD.b` (min. pSD space
or notch 0.31 um) at (53.9, 40.9), (53.9, 48.205), (45.1, 40.9) and 21 more.

**Cause.** The p+ substrate-tie strips under and over the npn row (Activ y 40.2..40.7 and
48.4..48.9) carry pSD 0.1 um beyond their Activ. The kit's npn13G2 cell has its own pSD
ring (y -3.33..3.78 about its centre, 41.0..48.11 in the row), so the strips' pSD stood 0.2
um from the frames' pSD, under the 0.31 um of pSD.b, along the bottom and top of every
frame.

**Fix.** Each strip's pSD is drawn on to overlap the frames' pSD (y 40.1..41.05 under the
row, 48.06..48.3 over it), so the two merge; the Activ of strip and frame stay 0.5 um apart.
DRC then reported no pSD.b marker.

**Run.** `signoff run scratch/core.toml --only drc,lvs` (scratch configuration as in
phase_interp-core-nb-line-end.md).
