# phase_interp: the extracted netlist with its parallel devices merged (2026-12-20)

What: the same short transient on Magic's extraction of the drawn interpolator
(build/extracted/phase_interp.spice, from `signoff extract`, 909 device lines) and on the
netlist that layout/merge_parallel.py makes of it (612 device lines: 235 shorted dummies
dropped, 62 parallel fingers merged into their first copy with m), at typ, on commit 5b4ef70's
layout (the GDS of `make layout`).

Deck (typ header of `benches/common/kit.sh run DECK typ DIR`; one netlist or the other in
place of NETLIST): the interpolator alone, vdd and vcc from ideal sources, ibias 100 uA, the
I/Q inputs as 8 GHz sines of 0.15 V amplitude a side about vcc - 0.3 V (Q 90 degrees after
I), code 5 (code0 and code2 high), each output loaded by 100 kohm to ground;
`tran 0.25p 0.6n 0 1p`, then `meas tran t1 when v(op)=v(on) rise=2`.

| netlist | t1 | user CPU of the run (s) |
|---|---|---|
| Magic's, 909 devices | 1.415120e-10 | 15.54 |
| merged, 612 devices | 1.415120e-10 | 12.09 |

The crossing is the same to the printed digit; the run's CPU is 22 % less (parse and start
included). This is a check of one code at one corner, not of all; the reason the two are the
same circuit is in the script's header (a shorted dummy carries no current or charge; ngspice's
m multiplies a device's currents and charges). signoff's lvs and pex check the merged netlist
against the schematic and Magic's capacitance in every run (`extracted` in
signoff/phase_interp.toml and signoff/obrix.toml).
