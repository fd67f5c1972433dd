# phase_interp_dac: two contacts in a 0.60 um n-well tie

**What failed.** DRC of phase_interp_dac (layout/pi_dac.py, the kit's KLayout deck)
reported 40 Cnt.c (Activ enclosure of Cont 0.07 um), at the n-well ties of the code
logic's gate groups, e.g. (82.72, 1.75) in the thermometer row.

**Cause.** Each n-well tie was an Activ square 0.60 um wide with two contacts centred
0.36 um apart: 0.16 + 0.20 + 0.16 um of contacts and space leave 0.04 um of Activ at each
end, against 0.07.

**Fix.** The tie's Activ and Metal1 are 0.70 um wide with the contacts 0.40 um apart:
0.07 um of Activ at each end and 0.24 um between the contacts (Cnt.b 0.18). The n-well
still encloses the tie by 0.40 um (NW.e 0.24). The next run: DRC had no error (and LVS
passed).

**Run that showed it.**
`KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -t -r layout/pi_dac.py`,
then `signoff run CONFIG --only drc,lvs` on a scratch configuration of kind analog with
cells = ["phase_interp_dac"], layout build/gds/{cell}.gds and schematic
cells/phase_interp.spice.
