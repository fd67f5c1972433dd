# phase_interp top cell: the tie ring's pSD drawn as one filled box (LVS, NW.c, LU.a)

**What failed.** The first whole interpolator (layout/phase_interp.py placing the core and
the DAC inside a p+ substrate tie ring): LVS reported out_p, out_n, ibias and vss shorted to
the substrate's net and the eight npn13G2 emitters "part of no npn13G2 that Magic finds";
DRC reported 40 markers of NW.c (NWell enclosure of P+Activ) and 103 of LU.a (P+Activ in
NWell too far from an n-well tie), all inside the core.

**Cause.** The ring's pSD was drawn as one rectangle over the ring's outer box, so it covered
the whole block: every Activ of both parts became p+, the npn collectors and emitters and the
NMOS diffusions among them. Each part alone was clean, since the ring is the top cell's.

**Fix.** pSD drawn over each side of the ring's Activ only (0.1 um beyond it). LVS then
matched and those DRC markers went.

**Run.** `signoff run scratch/pi.toml --only drc,lvs` from the project's root, on a scratch
configuration of kind analog with cells = ["phase_interp"], layout build/gds/{cell}.gds and
schematic cells/{cell}.spice (the form of signoff/phase_interp.toml without its bench).
