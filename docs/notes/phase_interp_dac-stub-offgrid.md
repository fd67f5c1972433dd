# phase_interp_dac: Metal2 stubs off the 5 nm grid

**What failed.** DRC of phase_interp_dac (layout/pi_dac.py, the kit's KLayout deck)
reported 512 metal2_drw_Offgrid ("All features are on a drawing grid of 5 nm"), e.g. at
(61.365, 113.117), on the bus B stubs of the array's slices, in the first run with the
rows' lines moved to make room for the vss shield lines.

**Cause.** A Metal2 stub shorter than 0.75 um (0.144 um2 at 0.20 um width, Mn.d) is
lengthened about its middle. With bus B's line at -0.60..-0.10 and its pad's via at -0.36
(slice coordinates) the stub from -0.215 to -0.60 became -0.7825..-0.0325: the middle of
two grid points is a half grid point, 2.5 nm off.

**Fix.** A lengthened stub's ends go outward to the next 5 nm grid point (-0.785..-0.030
here). The next run: DRC had no error and LVS passed.

**Run that showed it.**
`KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -t -r layout/pi_dac.py`,
then `signoff run CONFIG --only drc,lvs,pex` on a scratch configuration of kind analog with
cells = ["phase_interp_dac"], layout build/gds/{cell}.gds and schematic
cells/phase_interp.spice.
