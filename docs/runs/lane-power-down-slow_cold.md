# Lane bench from the power-down state, slow_cold corner

The lane bench (`benches/lane/run.sh`, two-run version) at slow_cold on the schematic, run by
hand on 2026-12-19 with the kit header of `benches/common/kit.sh header slow_cold`, the same
cells as docs/runs/lane-power-down-typ.md (cml_demux4 in its cascode version and bias from
the working tree of that day, the other cells as committed before 09:08) and the same codes
(data 18, edge 34, trims 32, boost 7), with DIV_SETTLE = 0.5 ns. Run folder
scratch, not kept.

The bench itself ended with exit status 1: its deserialiser bench (benches/deser/run.sh, run
beside the lane for the energy share) found no operating point at slow_cold (gmin and source
stepping failed), so the bench printed no figures. The figures below are the bench's own
measurement commands run by hand on its waveforms (by a scratch script, not kept, with the same arguments).

| figure | value | row |
|---|---|---|
| settle run | op (power-down) by dynamic gmin stepping; 80 ns | 82.2 CPU s |
| run "run" | op from the settled state, no stepping | 929.7 CPU s for 21.2 ns |
| eye_height_mv (CTLE output, from 4.2 ns) | 496.9 | eye_height: at least 80 |
| eye_width_ui | 0.602 | eye_width: at least 0.5 |
| prbs_errors from 4.2 ns | the bits command stops (exit 3): early wrong bits make the streams' bit positions clash | |
| prbs_errors from 8.2 ns (5.5 ns after the reset's release) | 0 of 208 | |
| lane power, 4.2 to 21.2 ns | 180.2 mW (the demultiplexers still recovering from the reset) | |
| cpu_s_per_bit | 0.625 (both runs over 101.2 ns); the run "run" alone 2.74 | |

The eye is read at the CTLE output and does not depend on the demultiplexers. The bits
from 8.2 ns are fewer than the row's 254; the bench now compares from 10.5 ns after the
release over 17 ns (272 bits), which was not run at this corner.
