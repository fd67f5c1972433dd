* deser8: sg13_lv CMOS 1:8 deserialiser of one 2 Gb/s stream
*
* Ports: d ck rst q0 q1 q2 q3 q4 q5 q6 q7 ckw vdd vss
*   d    2 Gb/s NRZ CMOS data at vdd (from a cml2cmos)
*   ck   2 GHz CMOS clock at vdd (the converted demultiplexer word clock); d is captured
*        at its rising edge
*   rst  CMOS, active high, asynchronous to ck. Its rise sets the cell with or without a
*        clock, through four static gates of the retimer (in the stress deck, below, ri
*        rises 244 to 432 ps after rst and ckw is low 411 to 786 ps after it, fast to
*        slow): every flip-flop and the divider at 1, ckw low, and the cell's DC state
*        defined whatever ck and d do (see "Reset and the DC state"). Its fall is
*        retimed inside the cell (see "Reset retimer"): the cell leaves reset just after
*        a falling edge of its own ck, the first one that follows the fall of rst by the
*        retimer's set-up time, and the divider starts at the next falling edge of ck. So
*        rst may fall at any instant of ck's period but within the retimer's window just
*        before a falling edge of ck: there the cell starts at that edge or at the next
*        (every latch still settles to one of the two). Added latency:
*        one ck period (500 ps at 2 GHz, one bit of the stream) against the cell before
*        the retimer, for the same instant of rst's fall. Window (benches/deser/release.sh,
*        one deser8, ck through 1 kohm with 36 fF beside the cell, rst through 200 ohm and
*        60 fF, rst's fall swept in 25 ps steps, schematic, 2026-12-21): a fall that
*        crosses vdd/2 at the source 50 ps or more before a falling edge of ck at its
*        source is taken at that edge, and one at the edge or after it at the next, at
*        every corner; the boundary lies between 50 and 25 ps before the edge at slow and
*        slow_cold, between 25 and 0 ps at typ and fast.
*   q0..q7  eight consecutive captured bits, q0 the earliest, changing a clock-to-q
*        delay after the rising edge of ckw
*   ckw  250 MHz word clock, ck divided by 8, 50% duty
*
* Topology
*   - Input buffers: ck enters one inverter (0.75u/1.5u, ckf), then a second (1.5u/3u,
*     ckb) and a NAND2 with the retimer's output rbc (PMOS 3u, series NMOS 3u each): ckn,
*     the divider's clock, held high in reset; three inverters after ckn give ckp (the
*     shift register's clock, held low in reset). The retimer is clocked by ckf. The port
*     sees the first inverter alone: about 1.8 fF at typ, against 4.8 fF for the NAND2 that
*     the port drove before (charge from an ideal source over one rising edge of 60 ps, over
*     vdd; scratch deck of docs/runs/deser-retimer.md, "Input charge"). With the NAND2 at
*     the port and the retimer's clock inverter beside it, the group's clock at the cells
*     (four cells on one net from 1 kohm, the deser bench) swung only 0.13 to 1.01 V at
*     slow_cold and the shift register missed bits (note "deser8: shift register's clock
*     cut short at slow_cold by the retimer's clock load"). d passes the same two
*     inverters, a NAND2 of the same size with its second input tied to vdd (not gated:
*     d's path holds no state) and seven small inverters (0.5u/1u), so that it meets ckp
*     much as d met ck at the port: in the group deck (below) the sent bit's edges fall 279
*     ps before and 204 ps after ckp's rising edge at slow_cold, 294 and 199 ps at fast, 290
*     and 200 at typ, 274 and 208 at slow. The two inverters of ckp's chain beyond the one
*     ckp needs are there for the output register (below): one inverter left it no hold
*     time at the slow corners.
*   - Shift register: eight true single-phase clock (TSPC) flip-flops clocked by ckp:
*     s0 captures d, s(k+1) takes s(k). After a rising edge of ck, s0 holds the bit just
*     captured and s7 the bit captured seven edges before.
*   - Divider: a four-stage Johnson counter of TSPC flip-flops clocked by ckn (so on the
*     falling edges of ck): Q0 <= !Q3, Q(k) <= Q(k-1). Eight states, 50% duty; 1111
*     in reset.
*   - Word clock: ckw = !Q0 (one inverter for the port, one for the output register's
*     clock ckwi). It rises at the first falling edge of ck after the retimer's release
*     (so at the second falling edge of ck after rst's fall, outside the retimer's
*     window), then every eight ck periods.
*   - Output register: eight TSPC flip-flops clocked by ckwi, q(k) takes s(7-k). ckwi
*     rises half a ck period plus the divider's path (ckn's NAND rising, Q0's clock-to-q,
*     ckwi's inverter) after the rising edge of ck; the shift register changes ckp's chain
*     plus its own clock-to-q after that edge. The two paths are made alike, so that ckwi
*     rises near the middle of the shift register's stable time at every corner: in the
*     group deck 199 ps after the last change of any s(k) and 201 ps before the next at
*     slow_cold, 230 and 233 ps at fast, 227 and 221 at typ, 217 and 209 at slow. With ckp
*     one inverter after ckn, ckwi rose only 63 to 76 ps (mid-swing) before the next
*     change at slow and slow_cold while its own slow edge was still rising, and q0 held a
*     wrong 1 (note "deser8: bits wrong at slow and slow_cold after the reset change").
*     Group deck: a scratch deck (four deser8 on one ck net from 1 kohm with 30 fF of wire,
*     each d from 1 kohm with 10 fF, rst from 200 ohm, the deser bench's edges, 12 fF on
*     each q; 14 ns, ten words; schematic, 2026-12-21; docs/runs/deser-retimer.md, "Group
*     deck"), the least figure over the four cells.
*   - Word timing: with F1 the first falling edge of ck after rst goes low (outside the
*     retimer's window), and R(n) the rising edge of ck half a period before F(n), the
*     word presented after the rising edge of ckw at F(8m+2) holds the bits captured at
*     R(8m-5) .. R(8m+2): q0 = R(8m-5), q7 = R(8m+2). (One period later than the cell
*     before the retimer, whose word at F(8m+1) held R(8m-6) .. R(8m+1).)
*
* TSPC flip-flop: stage 1 (P d, P ck, N d) makes x = !d while ck is low; stage 2
* precharges y while ck is low and evaluates y = !x at the rising edge; stage 3 (P y, N ck,
* N y) gives qb = !y while ck is high and holds it while ck is low; an inverter gives a
* static q, which is all that other cells see (qb is dynamic and dips at some rising
* edges). Stage 2 (1u) is stronger than stage 3 (0.5u) to keep that dip small.
* Two devices keep the stacks' inner nodes driven (they drive no gate, but left floating
* they were pushed past the rails by the gates' edges: up to 1.554 V across stage 1's
* clock PMOS at fast, note "deser8: inner stack nodes of the TSPC flip-flops pushed past
* the rails"):
*   - xn6 (NMOS 0.3u, gate d) ties node a, between stage 1's data PMOS and clock PMOS, to
*     vss while d is high, when the data PMOS is off: P d and xn6 form an inverter a = !d,
*     and the clock PMOS passes a to x while ck is low (with d high it joins x, which N d
*     holds at 0). Before, a floated at vdd when d rose with ck high and the rising gates
*     pushed it about 0.3 V above vdd.
*   - xp5 (PMOS 0.15u, the kit's least width, gate ck) precharges node b, between stage
*     2's N x and N ck, to vdd while ck is low (N ck off), as y is precharged. Before, b
*     floated at 0 while ck and x were low and their falling edges pushed it to -0.26 V
*     (1.517 V across N x at fast). It is the smallest PMOS because it loads ckp and ckn:
*     at 0.3u, with the retimer's clock inverter then on the port, ckn's high level fell
*     to 1.02 V in the group deck at slow_cold.
*
* NAND2 (ckn's and d's first gate): the series NMOS's inner node m is tied to the output
* by a PMOS (0.6u, gate b) while b is low, when its lower NMOS is off. In reset (rbc low)
* the lower NMOS is off and the upper one switches with the clock: with m floating, rbc's
* fall at the stress deck's second reset left m at vss and the clock's falling edge pushed
* it below (1.520 V across the upper NMOS at fast, on a variant with ck itself on that
* NMOS; note "deser8: reset retimer, the device limits on its way"). Tied by a 0.3u PMOS, m
* was pushed above vdd by ckb's rising edges (37.8 mV of margin left); at 0.6u no NAND2
* device is among the five nearest a limit at any corner. d's NAND2 has b tied to vdd.
*
* Reset retimer (deser8_rtm). A static master-slave flip-flop on the falling edge of ck
* (clocked by ckf = !ck), whose input is "rst is low"; rst's rise sets it at once:
*   - master mb = !(rst | ckf & mbn), mbn = !mb: while ck is high (ckf low) mb = !rst;
*     while ck is low it holds (mb = !rst & mb). Every node that drives a gate is the
*     output of a complementary static gate: no fight and no floating gate in any clock
*     state.
*   - slave y = !(mb & (ckf | yk)), yk = !y: while mb is 0 (reset, or released and not yet
*     sampled) y = 1; once mb is 1, y falls at the next rising edge of ckf (falling edge
*     of ck) and then holds 0 through yk whatever ckf does. yk is rbc (drives the NAND2 of
*     ckn); ri = !yk drives the set NMOS of every flip-flop; rstb = !ri the divider's set
*     PMOS on y.
*   - In each series branch the clocked device sits next to the output (the gate that
*     switches every cycle never leaves an inner node at the far rail), and two more
*     devices tie the inner nodes that a release or a reset would leave floating next to a
*     rail-to-rail swing: xmp4 ties the master's N branch node to mb while mbn is low, and
*     xsn4 the slave's P branch node to y while yk is high. Without them the release
*     pushed 1.4996 V across the master's clocked NMOS and 1.485 V across the slave's at
*     fast (stress deck, scratch).
*   Sizes: the master's pull-up 2u (with the 1u device on mbn that holds mb) sets
*   the window's width; the slave's pull-down (1.5u clocked, 1.5u on mb) and yk's inverter
*   (1u/4u, skewed for a fast rise) set the release's delay: in the release deck at
*   slow_cold ck falls at the cell at 1.531 ns, ckf rises at 1.625 ns, y falls at 1.703,
*   rbc rises at 1.770 (169 ps before ckb's rise, which with rbc high starts ckn's first
*   low phase), ri falls at 1.843 and x of Q0 is charged by 2.076 ns, 188 ps before ckn's
*   first rise (2.264 ns); at fast rbc rises 210 ps before ckb's rise.
*
* Reset and the DC state. A TSPC flip-flop holds its state as charge: with the clock
* static, qb floats while the clock is low, and x and y float while it is high (their
* only DC paths are the off devices' leakage). In the deser bench at slow_cold (schematic)
* the operating point with a static clock failed (docs/notes/deser8-slow-cold-op.md). So
* in reset every clock of the cell is held at a fixed level and every flip-flop's
* floating node at a driven level, whatever ck and d are:
*   - ckn = NAND(ckb, rbc) is high in reset; ckp = !ckn is low; ckwi = !Q0 is low, since
*     the divider holds Q0 = 1.
*   - the shift and output registers (clock low in reset) use deser8_ffl: one NMOS on qb,
*     gate ri, pulls qb low (q = 1); x = !d and y = vdd are driven by the open stages 1
*     and 2 (P ck on), and b by xp5.
*   - the divider (clock high in reset) uses deser8_ffh: one NMOS on x, gate ri (x = 0,
*     with the stage's P ck off, so nothing fights it), and one PMOS on y, gate rstb
*     (y = vdd; N x is off); stage 3 (N ck and N y on) then drives qb low, q = 1; b is
*     held at 0 by N ck.
*   - the retimer: every node that drives a gate is a static gate's output, set by rst
*     (mb = 0, y = 1) with ck at either level.
* Every node that drives a gate is then driven through on devices, so the power-down state
* (rst high, the converters' outputs static at any level) has one DC solution with no
* latch and no floating gate; nodes a, b and c of every flip-flop and the NAND2s' series
* nodes are driven too (xn6, xp5, N y on, xpm or the lower NMOS on). Left to the off
* devices' leakage in reset is one inner node of the retimer, which drives no gate: the
* master's P branch node pm while ck is low, or the slave's N branch node ns while ck is
* high. The set devices are 0.5u, the smallest that adds little to x, y and qb (about
* 0.2 fF of junction each, against 0.3 fF of wire and the next gates).
* Device limits (benches/deser/stress.sh: one deser8, obrix-meas stress; the limits of
* docs/blocks.md "Supplies and device limits", |Vgs| |Vgd| |Vds| at most 1.5 V and 1.6 V
* to the bulk; schematic, 2026-12-21; record docs/runs/deser-retimer.md):
*   - four power-down operating points (rst high; ck and d static, each at either level)
*     and one transient: start-up (rst falls at 1.3 ns with ck running), running (2 GHz
*     clock, 2 Gb/s PRBS15 data) and a second reset with the clock running (rst rises at
*     10.3 ns). 0 of 350 devices over a limit at typ, slow, slow_cold and fast. Least margin
*     to any limit: 111.3 mV at typ, 190.6 at slow, 159.9 at slow_cold, 46.2 mV at fast
*     (|Vgd| of the shift register's stage-2 NMOS xn2: x, held at 0 while ck is high, is
*     pushed to -0.12 V by d's falling edge and to -0.18 V by ck's, before stage 1 opens).
*     Largest |Vds| of any device: 1.3649 V at typ, 1.3094 at slow,
*     1.3401 at slow_cold, 1.4355 V at fast (read from the same rawfiles by a scratch script).
*   - the cell before (main at aa07174, the same deck's transient alone): 16 of 280 devices
*     over at fast (|Vds| up to 1.5538 V on xs0's stage-1 clock PMOS at start-up) and 1 at
*     typ (1.5010 V); record docs/runs/deser-retimer.md, "Device limits".
*
* Sizes: all L = 0.13 um (minimum, for speed at 2 GHz at the slow corners); NMOS 0.3 to
* 3 um, PMOS 0.15 to 6 um; clock devices 0.15 to 1 um to keep the clock nets light.
* Junction areas as in the kit's standard cells: ad = as = w*0.34u, pd = ps = 2*(w+0.34u).
* Each inner net that crosses the cell has an estimated wire load (plain C, an estimate).
*
* Deser bench (benches/deser/run.sh: the sixteen cells of levels/deser.spice, 2048 bits;
* `signoff sim signoff/obrix.toml deser --corner CORNER`, group clocks in phase, rst
* released 275 ps after their falling edges; schematic, 2026-12-21; record
* docs/runs/deser-retimer.md): 0 bits wrong at typ, slow, slow_cold and fast; 0.9091 pJ/bit
* at typ, 0.7842 at slow, 0.7857 at slow_cold, 1.0236 at fast (the cell before: 0.6611,
* 0.5679, 0.5660, 0.7593, 0 bits wrong). The 0.22 to 0.26 pJ/bit added come a little more
* than half from the two inverters ahead of each NAND2, the rest from the retimer, xp5 and
* xn6. With the lane's clock offsets (`--phases lane`: data even 0, edge even +31.25 ps,
* data odd +62.5 ps, edge odd +93.75 ps):
* 0 bits wrong at every corner, 0.9023 pJ/bit at typ, 0.7855 at slow, 0.7868 at slow_cold,
* 1.0264 at fast (benches/deser/run.sh --phases lane by hand with the same header and cells;
* schematic, 2026-12-21): every cell of every group took its own clock's edge F1.
* Figures (schematic): in the power-down state (rst high, ck and d static at either level:
* the stress deck's four operating points, read from its rawfile by a scratch script) the
* cell draws leakage only: 6.5 to 6.7 nA from vdd at typ, 12.0 to 12.3 nA at slow, 0.40 to
* 0.41 nA at slow_cold, 12.5 to 13.1 nA at fast. Running, the group deck draws 0.75 mA a
* cell from vdd at typ (0.68 at slow and slow_cold, 0.81 at fast) with 12 fF on each q.

.subckt deser8_inv a y vdd vss wn=0.5u wp=1u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
.ends deser8_inv

* y = !(a & b); series NMOS of twice wn to match an inverter of wn/wp; xpm ties the series
* node m to y while b is low (the lower NMOS off), so that m never floats
.subckt deser8_nand2 a b y vdd vss wn=1.5u wp=3u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
xna y a m vss sg13_lv_nmos w={2*wn} l=0.13u ad={2*wn*0.34u} as={2*wn*0.34u} pd={2*(2*wn+0.34u)} ps={2*(2*wn+0.34u)}
xnb m b vss vss sg13_lv_nmos w={2*wn} l=0.13u ad={2*wn*0.34u} as={2*wn*0.34u} pd={2*(2*wn+0.34u)} ps={2*(2*wn+0.34u)}
xpm m b y vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends deser8_nand2

* positive-edge TSPC flip-flop, q = d sampled, qb its complement (dynamic while ck low);
* set by rst while its clock is held low: qb pulled low, q = 1
.subckt deser8_ffl d ck rst q qb vdd vss
* stage 1; xn6 ties a to vss while d is high (P d off)
xp1 a d vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp2 x ck a vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn1 x d vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn6 a d vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* stage 2; xp5 precharges b with y while ck is low (N ck off)
xp3 y ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn2 y x b vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn3 b ck vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp5 b ck vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* stage 3
xp4 qb y vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn4 qb ck c vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn5 c y vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* set (ck low, y = vdd: P y is off, nothing fights it)
xnr qb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* output
xi qb q vdd vss deser8_inv wn=0.5u wp=1u
* estimated wire loads inside the flip-flop
cwx x vss 0.3f
cwy y vss 0.3f
cwqb qb vss 0.3f
.ends deser8_ffl

* as deser8_ffl, set by rst while its clock is held high: x pulled low (P ck is off) and
* y pulled high (N x is off); stage 3 then gives qb = 0, q = 1
.subckt deser8_ffh d ck rst rstb q qb vdd vss
xp1 a d vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp2 x ck a vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn1 x d vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn6 a d vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xp3 y ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn2 y x b vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn3 b ck vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp5 b ck vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xp4 qb y vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn4 qb ck c vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn5 c y vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* set
xnrx x rst vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpry y rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xi qb q vdd vss deser8_inv wn=0.5u wp=1u
cwx x vss 0.3f
cwy y vss 0.3f
cwqb qb vss 0.3f
.ends deser8_ffh

* reset retimer: static master-slave flip-flop on the rising edges of cka (= !ck, the
* falling edges of ck), set at once by rst. Outputs: yk (rbc of the cell, low in reset),
* ri = !yk (high in reset), rib2 = !ri (rstb of the cell, low in reset).
.subckt deser8_rtm cka rst ri yk rib2 vdd vss
* master: mb = !(rst | cka & mbn); xmp4 ties nm to mb while mbn is low (xmn3 off)
xmp1 pm rst vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp2 mb cka pm vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp3 mb mbn pm vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn1 mb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmn2 mb cka nm vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmn3 nm mbn vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp4 nm mbn mb vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xim mb mbn vdd vss deser8_inv wn=0.5u wp=1u
* slave: y = !(mb & (cka | yk)); xsn4 ties ps to y while yk is high (xsp2 off)
xsp1 y mb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsp2 ps yk vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsp3 y cka ps vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsn1 y cka ns vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xsn2 y yk ns vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsn3 ns mb vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xsn4 ps yk y vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* outputs: yk drives ckn's NAND2 (6 um of gate) and ri's inverter; ri the 20 set NMOS
* (10 um); rib2 the divider's four set PMOS (2 um)
xiy y yk vdd vss deser8_inv wn=1u wp=4u
xir yk ri vdd vss deser8_inv wn=2u wp=4u
xir2 ri rib2 vdd vss deser8_inv wn=0.5u wp=1u
* estimated wire loads inside the retimer
cwmb mb vss 0.3f
cwy y vss 0.5f
.ends deser8_rtm

.subckt deser8 d ck rst q0 q1 q2 q3 q4 q5 q6 q7 ckw vdd vss
* reset retimer on ckf (see "Reset retimer"): rbc for ckn's gate, ri for the set NMOS,
* rstb for the divider's set PMOS
xrt ckf rst ri rbc rstb vdd vss deser8_rtm
* input buffers: ck and d each pass an inverter (0.75u/1.5u, the port's only load), a
* second inverter (1.5u/3u) and a NAND2 (3u PMOS, 3u series NMOS: the drive of the former
* 1.5u/3u inverter); ck's NAND2 is gated by rbc (ckn high in reset), d's has its second
* input tied to vdd so that both paths see the same stages. ckp comes from ckn through
* three inverters (0.5u/1u, 1u/2u, 3u/6u: a fan-out of about 3 each, the last driving the
* shift register's 22 um of clock gate and its wire), so that the shift register changes
* about two inverter delays after ckn and the output register's clock ckwi (from ckn
* through the divider) rises near the middle of the shift register's stable time at every
* corner (see "Output register" above). d passes seven small inverters after its NAND2:
* two for ckp's added two, and two more since ck's path is the slower of the two beyond
* that (the group's heavier clock net at the port, ckn's load of the divider, ckf's load
* of the retimer).
xick0 ck ckf vdd vss deser8_inv wn=0.75u wp=1.5u
xick0b ckf ckb vdd vss deser8_inv wn=1.5u wp=3u
xick1 ckb rbc ckn vdd vss deser8_nand2 wn=1.5u wp=3u
xick2 ckn ck2 vdd vss deser8_inv wn=0.5u wp=1u
xick3 ck2 ck3 vdd vss deser8_inv wn=1u wp=2u
xick4 ck3 ckp vdd vss deser8_inv wn=3u wp=6u
xid0 d df vdd vss deser8_inv wn=0.75u wp=1.5u
xid0b df db vdd vss deser8_inv wn=1.5u wp=3u
xid1 db vdd d1 vdd vss deser8_nand2 wn=1.5u wp=3u
xid2 d1 d2 vdd vss deser8_inv wn=0.5u wp=1u
xid3 d2 d3 vdd vss deser8_inv wn=0.5u wp=1u
xid4 d3 d4 vdd vss deser8_inv wn=0.5u wp=1u
xid5 d4 d5 vdd vss deser8_inv wn=0.5u wp=1u
xid6 d5 d6 vdd vss deser8_inv wn=0.5u wp=1u
xid7 d6 d7 vdd vss deser8_inv wn=0.5u wp=1u
xid8 d7 di vdd vss deser8_inv wn=0.5u wp=1u
* shift register on the rising edges of ck
xs0 di ckp ri s0 sb0 vdd vss deser8_ffl
xs1 s0 ckp ri s1 sb1 vdd vss deser8_ffl
xs2 s1 ckp ri s2 sb2 vdd vss deser8_ffl
xs3 s2 ckp ri s3 sb3 vdd vss deser8_ffl
xs4 s3 ckp ri s4 sb4 vdd vss deser8_ffl
xs5 s4 ckp ri s5 sb5 vdd vss deser8_ffl
xs6 s5 ckp ri s6 sb6 vdd vss deser8_ffl
xs7 s6 ckp ri s7 sb7 vdd vss deser8_ffl
* Johnson counter on the falling edges of ck, set to 1111 in reset
xia3 c3 a3 vdd vss deser8_inv wn=0.5u wp=1u
xc0 a3 ckn ri rstb c0 cb0 vdd vss deser8_ffh
xc1 c0 ckn ri rstb c1 cb1 vdd vss deser8_ffh
xc2 c1 ckn ri rstb c2 cb2 vdd vss deser8_ffh
xc3 c2 ckn ri rstb c3 cb3 vdd vss deser8_ffh
* word clock = !Q0: internal clock of the output register, and the ckw port
xiw1 c0 ckwi vdd vss deser8_inv wn=1u wp=2u
xiw2 c0 ckw vdd vss deser8_inv wn=1u wp=2u
* output register on the rising edges of ckw: q(k) = s(7-k)
xo0 s7 ckwi ri q0 ob0 vdd vss deser8_ffl
xo1 s6 ckwi ri q1 ob1 vdd vss deser8_ffl
xo2 s5 ckwi ri q2 ob2 vdd vss deser8_ffl
xo3 s4 ckwi ri q3 ob3 vdd vss deser8_ffl
xo4 s3 ckwi ri q4 ob4 vdd vss deser8_ffl
xo5 s2 ckwi ri q5 ob5 vdd vss deser8_ffl
xo6 s1 ckwi ri q6 ob6 vdd vss deser8_ffl
xo7 s0 ckwi ri q7 ob7 vdd vss deser8_ffl
* estimated wire loads of the internal nets (plain C, estimates)
cwckp ckp vss 8f
cwckn ckn vss 5f
cwckwi ckwi vss 6f
cwckf ckf vss 2f
cwdi di vss 1f
cwrst rst vss 2f
cwri ri vss 3f
cwrbc rbc vss 1f
cwrstb rstb vss 3f
cws0 s0 vss 1.5f
cws1 s1 vss 1.5f
cws2 s2 vss 1.5f
cws3 s3 vss 1.5f
cws4 s4 vss 1.5f
cws5 s5 vss 1.5f
cws6 s6 vss 1.5f
cws7 s7 vss 1.5f
.ends deser8
