# deser8: shift register's clock cut short at slow_cold by the retimer's clock load

**What failed.** The deser bench at slow_cold on 4 words (benches/deser/run.sh as changed for
the retimer, `SIGNOFF_HEADER=H SIGNOFF_NETLIST=N SIGNOFF_DIR=D bash benches/deser/run.sh
--words 4`, H from `bash benches/common/kit.sh header slow_cold`, N the cells with a scratch
deser8; scratch folder, schematic, 2026-12-21) found 143 of 512 bits wrong, at full levels,
in fifteen of the sixteen streams. The scratch deser8 had the two devices of note "deser8:
inner stack nodes of the TSPC flip-flops pushed past the rails" (xp5 at 0.3u) and the reset
retimer clocked by its own inverter (0.5u/1u) on the ck port, beside the ck NAND2 (3u PMOS,
3u series NMOS) that the port already drove.

**Where.** The bench's deck with internal nodes written out (scratch, 12 ns): in the
data-odd cell d1 the bits that s0 missed were lone 1s and lone 0s; ckp there rose to 1.14 V
but fell only to 0.15 V, and for about 150 ps in each period. A group deck (four deser8 on
one ck net from 1 kohm with 30 fF of wire, as levels/deser.spice and the bench; scratch,
14 ns, slow_cold) showed the same: ck at the cells swung only 0.13 to 1.01 V, ckn (the
NAND2's output) rose only to 1.02 V, ckp fell only to 0.06 V, and three of the four cells
had bits wrong; the cell before (main at aa07174) gave 0.10 to 1.04 V on ck, 1.14 V on ckn
and -0.04 V on ckp there, and no bit wrong.

**Cause.** The group's clock comes from 1 kohm into 30 fF of wire and four cells, and at
slow_cold its edges take most of a half period: ck never reaches the rails at the cells, and
the NAND2 that gates it (whose low switching point shortens ckn's high phase) leaves ckn's
high phase short and low. The cell before just made it. The retimer's clock inverter on the
port (about 2 fF more a cell) and xp5's gates on ckn and ckp (0.3u, sixteen on ckp) took
the rest: ckp's low phase, during which stage 1 of the shift register's flip-flops follows
d, grew too short for a lone bit. With xp5 at 0.15u and the retimer's inverter at 0.3u/0.6u,
ckn rose to 1.07 V and the group deck passed, with less margin than the cell before.

**Fix** (cells/deser8.spice, "Input buffers"). ck now enters a 0.75u/1.5u inverter (ckf, the
port's only load and the retimer's clock), then a 1.5u/3u inverter (ckb) and the gating
NAND2, which thus sees a sharp internal edge; d passes the same two inverters before its
NAND2, so the two paths keep the same stages. The port's charge over a rising edge fell
from 4.8 fF to 1.8 fF at typ (ck; d from 12.3 to 4.5 fF; docs/runs/deser-retimer.md, "Input
charge"). In the group deck at slow_cold ck then swings 0.03 to 1.11 V at the cells, ckn
-0.05 to 1.20 V, ckp -0.03 to 1.20 V, and no bit is wrong at typ, slow, slow_cold or fast
(docs/runs/deser-retimer.md, "Group deck"). The cost: the four inverters add about 100 uA a
cell from vdd at slow_cold in the group deck (2.74 mA for four cells, against 2.32 mA with
the retimer's small inverter on the port and 1.99 mA for the cell before); the deser
bench's energy per bit is in docs/runs/deser-retimer.md.
