# phase_interp_dac layout: a unit output's Metal2 stub under the minimum area (M2.d)

**What failed.** DRC of the first phase_interp_dac with its code logic drawn as one
hand-placed row (layout/pi_dac.py, the kit's KLayout decks): one marker of `M2.d` (min.
Metal2 area 0.144 um2), the polygon (56.81, 7.315) .. (57.01, 7.655), 0.20 x 0.34 um.

**Cause.** Each unit output leaves its cell on a Metal2 stub from its Via1 to its named
Metal4 track, 0.145 um beyond both vias. The inverter output t8 has its Via1 at level L of
the row (y 2.16 above the row's base) and its track 0.05 um lower (the second of the lower
tracks, 2.52 - 0.41 = 2.11), so the stub was only 0.34 um long: 0.068 um2.

**Fix.** A stub shorter than 0.75 um (0.15 um2 at 0.20 um width) is lengthened upward to
0.75 um (lg_stub); above that via the inverter's column has no other Metal2 within 0.21 um.
The next run: no DRC marker in phase_interp_dac (main, extra and antenna decks), and
`signoff run` of a scratch configuration with cells = ["phase_interp_dac"] passed LVS.

**Run that showed it.** 2026-12-21, the drawn layout (no extraction involved):
`KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -t -r layout/pi_dac.py`,
then `python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
--path=build/gds/phase_interp_dac.gds --topcell=phase_interp_dac --run_mode=deep --mp=1
--no_density --antenna --density_thr=1 --run_dir=DIR`.
