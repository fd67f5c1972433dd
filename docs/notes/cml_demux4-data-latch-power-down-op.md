# cml_demux4: the data latches break the lane's power-down operating point under any asymmetry

**What failed.** The lane's power-down operating point (the lane bench's settle deck, en
low, rst high) fails every ngspice method at typ with the kit's mismatch (seeds 1 and 2),
and with nominal models as soon as anything in front of the demultiplexers is asymmetric
(the CTLE stage-1 pair at emitter areas 1.1 and 0.9, or 1 mV held between the
demultiplexers' inputs). The note "lane: the power-down operating point fails with mismatch (cause: the
demultiplexers' data latches, not the CTLE)", section Mechanism, has the lane runs.

**Where.** The fifteen data latches of each cml_demux4 (xa1 xa2, xb1 to xb3, xsa1 to
xsa5, xsb1 to xsb5): with their cross-coupled hold pairs xq3/xq4 taken out (a diagnosis
copy; such a latch does not hold), the lane's op converges for seeds 1 and 2 and for the
1.1/0.9 pair; with the dividers' hold pairs taken out instead, the small deck below still
fails.

**Cause (the reading that fits the runs; not traced iterate by iterate).** In reset and power-down every latch's tail is off (nbr
at vss, ibias at zero), so no current sets the latch's state. ngspice's gmin and source
stepping from the zero start pass through states in which the latches conduct and
regenerate; in an exactly symmetric deck the iterates stay on the balanced state, and any
asymmetry (at d, or a device's own mismatch) makes that branch turn back, so the stepping
fails. Self-heating is not the cause here (the small deck fails with selft=0 in all its
HBTs, a diagnosis change).

**Small deck** (scratch, not kept; seconds a run, schematic, typ): one cml_demux4 with the
lane's bias block (en low), rst high, d held at the samplers' power-down level
(2.4928907 V) with 0, 1 uV or 1 mV between d_p and d_n, ck still at 2.4998392 V:
| cell | 0 | 1 uV | 1 mV |
|---|---|---|---|
| committed (op_head_*) | converges | converges | fails, "singular matrix" at xdb.t |
| data latches without hold pairs (op_noxdata_*) | | converges | converges |
| dividers without hold pairs (op_noxdiv_*) | | converges | fails |
| every latch without hold pairs (op_nox_1m) | | | converges |
| selft=0 in every HBT (op_st0_*) | converges | converges | fails |
| 1 Mohm from each buffer's emitter node to vss (op_ebleed_*) | converges | converges | fails |
| working tree at 13:58, uncommitted (op_wt_*) | converges | fails | fails |
| working tree at 14:33, uncommitted (op_wt2_*) | fails | fails | fails |
| a constant 1 to 3 uA from each data latch's q_n (an npn13G2 on vbr over a keep-alive NMOS, as the dividers' reset sinks have; op_side_*) | fails | fails | fails |

**Fix: not made** (the cell was not changed here). What it needs: a DC state of every data
latch in power-down and reset that does not rest on symmetry (the constant pull on q_n
of the table is not one), checked with the small deck at 1 mV and then in the
lane with seeds 1 and 2.

**Lane runs** (scratch, folder not kept; typ, the committed cells but the demultiplexer copy): noxdata_s1
and noxdata_s2 converge by dynamic gmin stepping (vcc 5.731 and 5.743 mA, vdd 14.859 and
14.935 mA, 56 and 37 CPU s); noxdata_qa (nominal models, pair areas 1.1/0.9) converges in
27 CPU s. The copy removes kit devices, so each seed's draws of the devices after them
differ from the bench's.
