# phase_interp core layout: the nb line ended short of the last bleed's gate

**What failed.** LVS of the drawn phase_interp_core (layout/pi_core.py):
`43 nets in the layout, 42 in the schematic; in the layout, port nb lacks 1 sg13_lv_nmos
gate; unmatched nets of the layout: net@(60.97,19) (1 sg13_lv_nmos gate)`. The same run's
DRC reported `M2.c1` (Metal2 endcap enclosure of Via1) once, at (62.12, 6.9).

**Cause.** The nb line (Metal2, y 6.7..7.1) was drawn from x 4 to x 48, up to the nb pin's
stub, while the -Q column's bleed (xbqn) has its gate drop at x 61.97..62.27. That drop's
Via1 at y 6.9 landed on no Metal2 (the M2.c1 marker), and the bleed's gate was a net of its
own.

**Fix.** The nb line runs from x 4 to x 63, past the last bleed's gate drop. LVS then
matched (62 devices and 14 ports) and the M2.c1 marker was gone.

**Run.** `signoff run scratch/core.toml --only drc,lvs` from the clone's root, on a scratch
configuration with `cells = ["phase_interp_core"]`, `layout = "build/gds/{cell}.gds"` and
`schematic = "cells/phase_interp.spice"`, after `klayout -zz -t -r layout/pi_core.py`.
