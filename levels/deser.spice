* deser: the lane's CMOS deserialiser, sixteen deser8 (cells/deser8.spice) joining the
* sixteen 2 Gb/s converted demultiplexer outputs into 64 data and 64 edge bits at 250 MHz.
*
* .subckt deser vdd vss rst ck_de ck_do ck_ee ck_eo d0 .. d7 e0 .. e7 ckw
* +             data0 .. data63 edge0 .. edge63
*
*   The supplies come first: with them at the end of this long port list, ngspice 45 read
*   the port vdd as the parameter vdd of the same name and left every deser8 unsupplied
*   (docs/notes/deser8-level-ports.md).
*   d0..d7   data streams, 2 Gb/s CMOS (cml2cmos outputs). d(2j) is output q(j) of the
*            data-even demultiplexer, d(2j+1) output q(j) of the data-odd one, so that
*            d0..d7 follow the order in which the lane received the bits.
*   e0..e7   edge streams, the same with the edge-even and edge-odd demultiplexers.
*   ck_de ck_do ck_ee ck_eo   the four converted 2 GHz word clocks of the demultiplexer
*            groups data even, data odd, edge even, edge odd. Each clocks the four
*            deser8 of its group's streams.
*   rst      shared, CMOS active high, asynchronous. While it is high every deser8 is held
*            in its set state (each flip-flop set, every divider at 1111, the internal
*            clocks held; cells/deser8.spice "Reset and the DC state"): the level's DC state
*            is then defined whatever the clocks and streams do, as in the power-down
*            state. Each deser8 retimes rst's fall on its own ck (cells/deser8.spice,
*            "Reset retimer"): it leaves reset just after the first falling edge of its ck
*            that follows rst's fall by the retimer's set-up time, and its divider starts at
*            the next falling edge. A fall that crosses vdd/2 50 ps or more before a falling
*            edge of a group's ck (both at their sources in the cell's release deck,
*            benches/deser/release.sh) is taken at that edge, one at or after it at the
*            next, at every corner; in between a cell may take either. So every deser8 of
*            every group takes the same edge of its own clock when rst falls outside the
*            interval from 50 ps before the earliest group's falling edge to the latest
*            group's falling edge; with the group clocks of the deser bench's --phases lane
*            (0 to 93.75 ps apart) that leaves 356 ps of each 500 ps period. The deser
*            bench releases rst 275 ps after the data-even clock's falling edges.
*   data(8k+i) = output q(k) of the deser8 of d(i); edge(8k+i) = q(k) of that of e(i).
*            Within a group the four streams' words are aligned (same ck, same rst).
*   ckw      the word clock: the ckw of the deser8 of d0 (data-even group), 250 MHz.
*            The q outputs of that group change a clock-to-q after its rising edge. Each
*            other group's words change at its own ckw; with rst released as above every
*            group's divider starts at the same edge of its own clock, so each ckw rises
*            after this one by the offset of its group's 2 GHz clock (their phases differ
*            by the 8 GHz half-rate sampling, the data/edge clock offset and the state of
*            each demultiplexer's divider). All 128 outputs are then stable around the
*            falling edge of ckw (2 ns after its rise, more than 1 ns from any group's
*            change when the group clocks are within 1 ns of each other): capture them
*            there. Which 2 Gb/s word of one group goes with which of another's follows
*            from those offsets: the groups' words hold the same bit indices of their own
*            streams only if each group's clock edge k carries the same index k of the
*            received bits, which this level does not set (the demultiplexers' dividers
*            and the release of their reset do).
*
* Estimated wire loads (plain C, estimates; the level is not drawn):
*   each d/e net, converter output to its deser8 d input: 10 fF
*   each group clock net, converter output to four deser8 ck inputs: 30 fF
*   rst, from the logic to sixteen deser8: 60 fF
*   each data/edge output to the logic: 10 fF; ckw to the logic: 20 fF; each unused
*   ckw output: 2 fF

.subckt deser vdd vss rst ck_de ck_do ck_ee ck_eo d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7
+ ckw data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12
+ data13 data14 data15 data16 data17 data18 data19 data20 data21 data22 data23 data24
+ data25 data26 data27 data28 data29 data30 data31 data32 data33 data34 data35 data36
+ data37 data38 data39 data40 data41 data42 data43 data44 data45 data46 data47 data48
+ data49 data50 data51 data52 data53 data54 data55 data56 data57 data58 data59 data60
+ data61 data62 data63 edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 edge8 edge9
+ edge10 edge11 edge12 edge13 edge14 edge15 edge16 edge17 edge18 edge19 edge20 edge21
+ edge22 edge23 edge24 edge25 edge26 edge27 edge28 edge29 edge30 edge31 edge32 edge33
+ edge34 edge35 edge36 edge37 edge38 edge39 edge40 edge41 edge42 edge43 edge44 edge45
+ edge46 edge47 edge48 edge49 edge50 edge51 edge52 edge53 edge54 edge55 edge56 edge57
+ edge58 edge59 edge60 edge61 edge62 edge63
xd0 d0 ck_de rst data0 data8 data16 data24 data32 data40 data48 data56 ckw vdd vss deser8
xd1 d1 ck_do rst data1 data9 data17 data25 data33 data41 data49 data57 ckw_d1 vdd vss deser8
xd2 d2 ck_de rst data2 data10 data18 data26 data34 data42 data50 data58 ckw_d2 vdd vss deser8
xd3 d3 ck_do rst data3 data11 data19 data27 data35 data43 data51 data59 ckw_d3 vdd vss deser8
xd4 d4 ck_de rst data4 data12 data20 data28 data36 data44 data52 data60 ckw_d4 vdd vss deser8
xd5 d5 ck_do rst data5 data13 data21 data29 data37 data45 data53 data61 ckw_d5 vdd vss deser8
xd6 d6 ck_de rst data6 data14 data22 data30 data38 data46 data54 data62 ckw_d6 vdd vss deser8
xd7 d7 ck_do rst data7 data15 data23 data31 data39 data47 data55 data63 ckw_d7 vdd vss deser8
xe0 e0 ck_ee rst edge0 edge8 edge16 edge24 edge32 edge40 edge48 edge56 ckw_e0 vdd vss deser8
xe1 e1 ck_eo rst edge1 edge9 edge17 edge25 edge33 edge41 edge49 edge57 ckw_e1 vdd vss deser8
xe2 e2 ck_ee rst edge2 edge10 edge18 edge26 edge34 edge42 edge50 edge58 ckw_e2 vdd vss deser8
xe3 e3 ck_eo rst edge3 edge11 edge19 edge27 edge35 edge43 edge51 edge59 ckw_e3 vdd vss deser8
xe4 e4 ck_ee rst edge4 edge12 edge20 edge28 edge36 edge44 edge52 edge60 ckw_e4 vdd vss deser8
xe5 e5 ck_eo rst edge5 edge13 edge21 edge29 edge37 edge45 edge53 edge61 ckw_e5 vdd vss deser8
xe6 e6 ck_ee rst edge6 edge14 edge22 edge30 edge38 edge46 edge54 edge62 ckw_e6 vdd vss deser8
xe7 e7 ck_eo rst edge7 edge15 edge23 edge31 edge39 edge47 edge55 edge63 ckw_e7 vdd vss deser8
* estimated wire loads (plain C, estimates)
cwd0 d0 vss 10f
cwd1 d1 vss 10f
cwd2 d2 vss 10f
cwd3 d3 vss 10f
cwd4 d4 vss 10f
cwd5 d5 vss 10f
cwd6 d6 vss 10f
cwd7 d7 vss 10f
cwe0 e0 vss 10f
cwe1 e1 vss 10f
cwe2 e2 vss 10f
cwe3 e3 vss 10f
cwe4 e4 vss 10f
cwe5 e5 vss 10f
cwe6 e6 vss 10f
cwe7 e7 vss 10f
cwck_de ck_de vss 30f
cwck_do ck_do vss 30f
cwck_ee ck_ee vss 30f
cwck_eo ck_eo vss 30f
cwrst rst vss 60f
cwdata0 data0 vss 10f
cwdata1 data1 vss 10f
cwdata2 data2 vss 10f
cwdata3 data3 vss 10f
cwdata4 data4 vss 10f
cwdata5 data5 vss 10f
cwdata6 data6 vss 10f
cwdata7 data7 vss 10f
cwdata8 data8 vss 10f
cwdata9 data9 vss 10f
cwdata10 data10 vss 10f
cwdata11 data11 vss 10f
cwdata12 data12 vss 10f
cwdata13 data13 vss 10f
cwdata14 data14 vss 10f
cwdata15 data15 vss 10f
cwdata16 data16 vss 10f
cwdata17 data17 vss 10f
cwdata18 data18 vss 10f
cwdata19 data19 vss 10f
cwdata20 data20 vss 10f
cwdata21 data21 vss 10f
cwdata22 data22 vss 10f
cwdata23 data23 vss 10f
cwdata24 data24 vss 10f
cwdata25 data25 vss 10f
cwdata26 data26 vss 10f
cwdata27 data27 vss 10f
cwdata28 data28 vss 10f
cwdata29 data29 vss 10f
cwdata30 data30 vss 10f
cwdata31 data31 vss 10f
cwdata32 data32 vss 10f
cwdata33 data33 vss 10f
cwdata34 data34 vss 10f
cwdata35 data35 vss 10f
cwdata36 data36 vss 10f
cwdata37 data37 vss 10f
cwdata38 data38 vss 10f
cwdata39 data39 vss 10f
cwdata40 data40 vss 10f
cwdata41 data41 vss 10f
cwdata42 data42 vss 10f
cwdata43 data43 vss 10f
cwdata44 data44 vss 10f
cwdata45 data45 vss 10f
cwdata46 data46 vss 10f
cwdata47 data47 vss 10f
cwdata48 data48 vss 10f
cwdata49 data49 vss 10f
cwdata50 data50 vss 10f
cwdata51 data51 vss 10f
cwdata52 data52 vss 10f
cwdata53 data53 vss 10f
cwdata54 data54 vss 10f
cwdata55 data55 vss 10f
cwdata56 data56 vss 10f
cwdata57 data57 vss 10f
cwdata58 data58 vss 10f
cwdata59 data59 vss 10f
cwdata60 data60 vss 10f
cwdata61 data61 vss 10f
cwdata62 data62 vss 10f
cwdata63 data63 vss 10f
cwedge0 edge0 vss 10f
cwedge1 edge1 vss 10f
cwedge2 edge2 vss 10f
cwedge3 edge3 vss 10f
cwedge4 edge4 vss 10f
cwedge5 edge5 vss 10f
cwedge6 edge6 vss 10f
cwedge7 edge7 vss 10f
cwedge8 edge8 vss 10f
cwedge9 edge9 vss 10f
cwedge10 edge10 vss 10f
cwedge11 edge11 vss 10f
cwedge12 edge12 vss 10f
cwedge13 edge13 vss 10f
cwedge14 edge14 vss 10f
cwedge15 edge15 vss 10f
cwedge16 edge16 vss 10f
cwedge17 edge17 vss 10f
cwedge18 edge18 vss 10f
cwedge19 edge19 vss 10f
cwedge20 edge20 vss 10f
cwedge21 edge21 vss 10f
cwedge22 edge22 vss 10f
cwedge23 edge23 vss 10f
cwedge24 edge24 vss 10f
cwedge25 edge25 vss 10f
cwedge26 edge26 vss 10f
cwedge27 edge27 vss 10f
cwedge28 edge28 vss 10f
cwedge29 edge29 vss 10f
cwedge30 edge30 vss 10f
cwedge31 edge31 vss 10f
cwedge32 edge32 vss 10f
cwedge33 edge33 vss 10f
cwedge34 edge34 vss 10f
cwedge35 edge35 vss 10f
cwedge36 edge36 vss 10f
cwedge37 edge37 vss 10f
cwedge38 edge38 vss 10f
cwedge39 edge39 vss 10f
cwedge40 edge40 vss 10f
cwedge41 edge41 vss 10f
cwedge42 edge42 vss 10f
cwedge43 edge43 vss 10f
cwedge44 edge44 vss 10f
cwedge45 edge45 vss 10f
cwedge46 edge46 vss 10f
cwedge47 edge47 vss 10f
cwedge48 edge48 vss 10f
cwedge49 edge49 vss 10f
cwedge50 edge50 vss 10f
cwedge51 edge51 vss 10f
cwedge52 edge52 vss 10f
cwedge53 edge53 vss 10f
cwedge54 edge54 vss 10f
cwedge55 edge55 vss 10f
cwedge56 edge56 vss 10f
cwedge57 edge57 vss 10f
cwedge58 edge58 vss 10f
cwedge59 edge59 vss 10f
cwedge60 edge60 vss 10f
cwedge61 edge61 vss 10f
cwedge62 edge62 vss 10f
cwedge63 edge63 vss 10f
cwckw ckw vss 20f
cwckw_d1 ckw_d1 vss 2f
cwckw_d2 ckw_d2 vss 2f
cwckw_d3 ckw_d3 vss 2f
cwckw_d4 ckw_d4 vss 2f
cwckw_d5 ckw_d5 vss 2f
cwckw_d6 ckw_d6 vss 2f
cwckw_d7 ckw_d7 vss 2f
cwckw_e0 ckw_e0 vss 2f
cwckw_e1 ckw_e1 vss 2f
cwckw_e2 ckw_e2 vss 2f
cwckw_e3 ckw_e3 vss 2f
cwckw_e4 ckw_e4 vss 2f
cwckw_e5 ckw_e5 vss 2f
cwckw_e6 ckw_e6 vss 2f
cwckw_e7 ckw_e7 vss 2f
.ends deser
