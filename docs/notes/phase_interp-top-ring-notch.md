# phase_interp top cell: Metal1 notches at the tie ring's corners (M1.b)

**What failed.** DRC of the whole interpolator, after the ring's pSD was mended
(phase_interp-top-ring-psd.md): 4 markers of M1.b (Metal1 space or notch 0.18 um) at the
ring's four corners, (0.441, 0.8), (117.019, 0.8), (0.441, 216.45) and one more.

**Cause.** The ring's Metal1 was four rectangles, each 0.08 um inside its side's Activ on
every edge, so at each corner two of them left a 0.16 um notch between them.

**Fix.** The ring's Metal1 is one ring (the outer box shrunk by 0.08 um less the inner box
grown by 0.08 um), with no notch. DRC then reported no violation.

**Run.** `signoff run scratch/pi.toml --only drc,lvs,pex` (the scratch configuration of
phase_interp-top-ring-psd.md).
