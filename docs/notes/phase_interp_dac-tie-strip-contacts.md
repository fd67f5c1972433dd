# phase_interp_dac: the array rows' substrate tie strip too narrow for its contacts

**What failed.** DRC of the first drawn phase_interp_dac (layout/pi_dac.py, the kit's
KLayout deck) reported 11 pSD.a (pSD width 0.31 um), 3758 Cnt.c (Activ enclosure of Cont
0.07 um) and 3718 Cnt.g2 (pSD overlap of a Cont on pSD-Activ 0.09 um), all on the p+ tie
strips under the array rows' Metal1 vss rails.

**Cause.** The tie strip was drawn 0.05 um inside the rail on each side: an Activ strip
0.20 um tall under a 0.30 um rail. A 0.16 um contact then had 0.02 um of Activ above and
below it, and the strip's pSD (Activ plus 0.03 um a side) was 0.26 um tall and overlapped
each contact by 0.05 um.

**Fix.** The tie strip is as tall as the rail, 0.30 um (Cnt.a 0.16 plus Cnt.c 0.07 on
each side), so its pSD is 0.36 um (pSD.a 0.31) and overlaps each contact by 0.10 um
(Cnt.g2 0.09). The next run had no pSD.a, Cnt.c or Cnt.g2 error on the rails. (The rails
were later widened to 0.80 um for their IR drop; the tie strip still fills the whole rail.)

**Run that showed it.**
`KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -t -r layout/pi_dac.py`,
then `signoff run CONFIG --only drc,lvs` on a scratch configuration of kind analog with
cells = ["phase_interp_dac"], layout build/gds/{cell}.gds and schematic
cells/phase_interp.spice.
