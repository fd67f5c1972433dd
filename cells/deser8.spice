* deser8: sg13_lv CMOS 1:8 deserialiser of one 2 Gb/s stream
*
* Ports: d ck rst q0 q1 q2 q3 q4 q5 q6 q7 ckw vdd vss
*   d    2 Gb/s NRZ CMOS data at vdd (from a cml2cmos)
*   ck   2 GHz CMOS clock at vdd (the converted demultiplexer word clock); d is captured
*        at its rising edge
*   rst  CMOS, active high. While it is high every flip-flop is held in a set state
*        (every q and the divider at 1, so the divider reads 1111), ckw is low, and the
*        cell's DC state is defined whatever ck and d do (see "Reset and the DC state").
*        The divider starts at the first falling edge of ck after the release. rst acts
*        on the clock gate through an inverter (rstb), and the divider's first capture
*        needs a whole low phase of ckn after rstb has risen (stage 1 of Q0 must charge x,
*        held at 0 in reset). So release rst while ck is low at the cell, early in that
*        phase, so that rstb rises before ck does: the deser bench releases it 75 ps
*        after a falling edge of ck at the source. Released 160 ps before a falling edge
*        (ck high), or 125 ps after it with rstb from a 1u/2u inverter, the divider started
*        one ck period late at slow_cold in the deser bench (schematic;
*        docs/notes/deser8-slow-cold-op.md).
*   q0..q7  eight consecutive captured bits, q0 the earliest, changing a clock-to-q
*        delay after the rising edge of ckw
*   ckw  250 MHz word clock, ck divided by 8, 50% duty
*
* Topology
*   - Input buffers: ck and d each enter one NAND2 of the same size with rstb (PMOS 3u,
*     series NMOS 3u each: the drive of the former 1.5u/3u inverter, about 12 fF of
*     input, estimated from the gate areas). ck's gate gives ckn (the divider's clock,
*     held high while rst is high) and three inverters after it ckp (the shift
*     register's clock, held low while rst is high): 290 ps after ck at the cell at
*     slow_cold, 180 ps at fast (group deck, below). d passes seven more small inverters
*     (300 ps at slow_cold, 180 ps at fast from d at the cell), so that it meets ckp much
*     as d met ck at the port: in the group deck the sent bit's edges fall 239 ps before
*     and 238 ps after ckp's rising edge at slow_cold, 277 and 215 ps at fast. The two
*     inverters of ckp's chain beyond the one ckp needs are there for the output register
*     (below): one inverter, as before, left it no hold time at the slow corners.
*   - Shift register: eight true single-phase clock (TSPC) flip-flops clocked by ckp:
*     s0 captures d, s(k+1) takes s(k). After a rising edge of ck, s0 holds the bit just
*     captured and s7 the bit captured seven edges before.
*   - Divider: a four-stage Johnson counter of TSPC flip-flops clocked by ckn (so on the
*     falling edges of ck): Q0 <= !Q3, Q(k) <= Q(k-1). Eight states, 50% duty; 1111
*     while rst is high.
*   - Word clock: ckw = !Q0 (one inverter for the port, one for the output register's
*     clock ckwi). It rises at the first falling edge of ck after rst is released, then
*     every eight ck periods.
*   - Output register: eight TSPC flip-flops clocked by ckwi, q(k) takes s(7-k). ckwi
*     rises half a ck period plus the divider's path (ckn's NAND rising, Q0's clock-to-q,
*     ckwi's inverter) after the rising edge of ck; the shift register changes ckp's chain
*     plus its own clock-to-q after that edge. The two paths are made alike, so that ckwi
*     rises near the middle of the shift register's stable time at every corner: in the
*     group deck 192 to 249 ps after the last change of any s(k) and 212 to 223 ps before
*     the next at slow_cold, 241 and 234 ps at fast, 207 and 211 ps at slow (slow: on the
*     step with five inverters on d, which does not move ckwi or s). With ckp one
*     inverter after ckn, ckwi rose only 63 to 76 ps (mid-swing) before the next change at
*     slow and slow_cold while its own slow edge (about 220 ps, 10 to 90%) was still
*     rising, and s7 rising then cut short the discharge of xo0's y: q0 held a wrong 1,
*     full at slow_cold and half-swing at slow (note "deser8: bits wrong at slow and
*     slow_cold after the reset change"). Group deck: scratch build/h2/grp (four deser8 of
*     one clock group with the level's wire loads and the deser bench's stimulus,
*     schematic, two words).
*   - Word timing: with F1 the first falling edge of ck after rst goes low, and R(n) the
*     rising edge of ck half a period before F(n), the word presented after the rising
*     edge of ckw at F(8m+1) holds the bits captured at R(8m-6) .. R(8m+1):
*     q0 = R(8m-6), q7 = R(8m+1).
*
* TSPC flip-flop: stage 1 (P d, P ck, N d) makes x = !d while ck is low; stage 2
* precharges y while ck is low and evaluates y = !x at the rising edge; stage 3 (P y, N ck,
* N y) gives qb = !y while ck is high and holds it while ck is low; an inverter gives a
* static q, which is all that other cells see (qb is dynamic and dips at some rising
* edges). Stage 2 (1u) is stronger than stage 3 (0.5u) to keep that dip small.
*
* Reset and the DC state. A TSPC flip-flop holds its state as charge: with the clock
* static, qb floats while the clock is low, and x and y float while it is high (their
* only DC paths are the off devices' leakage). In the deser bench at slow_cold (schematic)
* the operating point with a static clock failed (gmin and source stepping failed; the
* transient operating point did not end; docs/notes/deser8-slow-cold-op.md). So rst now
* holds every clock of the cell at a fixed level and every flip-flop's floating nodes at
* a driven level, whatever ck and d are:
*   - ckn = NAND(ck, rstb) is high in reset; ckp = !ckn is low; ckwi = !Q0 is low, since
*     the divider holds Q0 = 1.
*   - the shift and output registers (clock low in reset) use deser8_ffl: one NMOS on qb,
*     gate rst, pulls qb low (q = 1); x = !d and y = vdd are driven by the open stages 1
*     and 2 (P ck on).
*   - the divider (clock high in reset) uses deser8_ffh: one NMOS on x, gate rst (x = 0,
*     with the stage's P ck off, so nothing fights it), and one PMOS on y, gate rstb
*     (y = vdd; N x is off); stage 3 (N ck and N y on) then drives qb low, q = 1.
*   - d enters a NAND with rstb too (high in reset), for a first stage equal to ck's.
* Every node that drives a gate is then driven through on devices, so the power-down state
* (rst high, the converters' outputs static at any level) has one DC solution with no
* latch and no floating gate. Left to the off devices' leakage are only inner nodes of
* series stacks (between P d and P ck of stage 1, between N x and N ck of stage 2, when
* both devices are off), which drive no gate, as in any CMOS gate with stacked devices.
* The set devices are 0.5u, the smallest that adds little to x, y and qb (about 0.2 fF of
* junction each, against 0.3 fF of wire and the next gates).
* Device limits (benches/deser/stress.sh, one deser8, obrix-meas stress against the kit's
* limits; schematic):
*   - power-down state (rst high, ck and d static; the transient's first point): every
*     node between vss and vdd (typ: 0 to 1.20 V), so no device sees more than vdd across
*     any two terminals: at least 300 mV inside 1.5 V at typ (240 mV at fast's 1.26 V).
*   - running (2 GHz clock, 2 Gb/s data, rst released and set again), this cell (runs
*     build/h2/stress_CORNER, 280 devices): slow 0 over a limit, worst margin 104.4 mV;
*     slow_cold 0 over, 48.9 mV. AT typ ONE DEVICE IS OVER BY 0.96 mV: |Vds| = 1.501 V on
*     xs0's xp2 (stage-1 clock PMOS of the first shift stage) at start-up, when di and
*     ckp first rise together after a release with ck high (0 over, 11.1 mV on the same
*     device, with the cell before the three-inverter ckp chain: build/h2/stress_orig_typ).
*     AT fast 16 devices are over, worst |Vds| = 1.554 V (margin -53.8 mV) on the same
*     device at start-up and 1.549 V on xc0's xp2 running (16 of 268 and -49.6 mV with the
*     cell before). Inner stack nodes of the TSPC stages are pushed past the rails by gate
*     coupling: note "deser8: inner stack nodes of the TSPC flip-flops pushed past the
*     rails" (a proposed fix, not in this cell) and note "deser8: the first shift stage's
*     clock PMOS 1 mV over 1.5 V at typ, at start-up".
*
* Sizes: all L = 0.13 um (minimum, for speed at 2 GHz at the slow corners); NMOS 0.3 to
* 3 um, PMOS 0.5 to 6 um; clock devices 0.5 to 1 um to keep the clock nets light. Junction
* areas as in the kit's standard cells: ad = as = w*0.34u, pd = ps = 2*(w+0.34u). Each
* inner net that crosses the cell has an estimated wire load (plain C, an estimate).
*
* Deser bench (2048 bits, schematic, this cell; `signoff sim ... deser --corner CORNER`,
* runs build/h2/so_CORNER): 0 errors at typ, slow, slow_cold and fast; 0.6607 pJ/bit at
* typ, 0.5697 at slow, 0.5669 at slow_cold, 0.7515 at fast (record "Deserialiser bench at
* the four corners"). The cell before (one inverter from ckn to ckp, three on d) gave 21
* errors at slow and 52 at slow_cold (note "deser8: bits wrong at slow and slow_cold after
* the reset change").
* Figures (schematic): about 0.5 mA from vdd at typ with 2 Gb/s data (one-instance deck,
* 10 fF on each q; measured on the cell before the set devices and the input NAND gates,
* not measured again); the deser bench (benches/deser/run.sh, sixteen of them) gives the
* energy per bit. In the power-down state (rst high, ck and d static at either level; the
* one-instance op deck of docs/notes/deser8-slow-cold-op.md) the cell draws leakage only:
* 4.2 nA at typ, 8 nA at slow and fast, 0.26 nA at slow_cold (measured before the six
* inverters added to ckp's and d's paths; not measured again).

.subckt deser8_inv a y vdd vss wn=0.5u wp=1u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
.ends deser8_inv

* y = !(a & b); series NMOS of twice wn to match an inverter of wn/wp
.subckt deser8_nand2 a b y vdd vss wn=1.5u wp=3u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
xna y a m vss sg13_lv_nmos w={2*wn} l=0.13u ad={2*wn*0.34u} as={2*wn*0.34u} pd={2*(2*wn+0.34u)} ps={2*(2*wn+0.34u)}
xnb m b vss vss sg13_lv_nmos w={2*wn} l=0.13u ad={2*wn*0.34u} as={2*wn*0.34u} pd={2*(2*wn+0.34u)} ps={2*(2*wn+0.34u)}
.ends deser8_nand2

* positive-edge TSPC flip-flop, q = d sampled, qb its complement (dynamic while ck low);
* set by rst while its clock is held low: qb pulled low, q = 1
.subckt deser8_ffl d ck rst q qb vdd vss
* stage 1
xp1 a d vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp2 x ck a vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn1 x d vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* stage 2
xp3 y ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn2 y x b vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn3 b ck vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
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
xp3 y ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn2 y x b vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn3 b ck vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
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

.subckt deser8 d ck rst q0 q1 q2 q3 q4 q5 q6 q7 ckw vdd vss
* reset: rstb for the input gates and the divider's set devices. 3u/6u: rstb drives the
* two input gates and four set PMOS (about 14 um of gate); with 1u/2u it rose about 0.3 ns
* after rst at slow_cold in the deser bench's level, too late for the divider's first
* capture (docs/notes/deser8-slow-cold-op.md)
xirst rst rstb vdd vss deser8_inv wn=3u wp=6u
* input buffers (the same first stage on ck and d, each a NAND2 with rstb). ckp comes
* from ckn through three inverters (0.5u/1u, 1u/2u, 3u/6u: a fan-out of about 3 each, the
* last driving the shift register's 20 um of clock gate and its wire), so that the shift
* register changes about two inverter delays later than with one inverter, and the output
* register's clock ckwi (from ckn through the divider) rises near the middle of the shift
* register's stable time at every corner (see "Output register" above). d passes seven
* small inverters after its gate: two for ckp's added two, and two more since ck's path
* is the slower of the two beyond that (the group's heavier clock net at the port, ckn's
* load of the divider): with five, the sent bit's edges fell 310 ps before and 167 ps
* after ckp's rising edge at slow in the group deck (above), with seven 239 and 238 ps at
* slow_cold.
xick1 ck rstb ckn vdd vss deser8_nand2 wn=1.5u wp=3u
xick2 ckn ck2 vdd vss deser8_inv wn=0.5u wp=1u
xick3 ck2 ck3 vdd vss deser8_inv wn=1u wp=2u
xick4 ck3 ckp vdd vss deser8_inv wn=3u wp=6u
xid1 d rstb d1 vdd vss deser8_nand2 wn=1.5u wp=3u
xid2 d1 d2 vdd vss deser8_inv wn=0.5u wp=1u
xid3 d2 d3 vdd vss deser8_inv wn=0.5u wp=1u
xid4 d3 d4 vdd vss deser8_inv wn=0.5u wp=1u
xid5 d4 d5 vdd vss deser8_inv wn=0.5u wp=1u
xid6 d5 d6 vdd vss deser8_inv wn=0.5u wp=1u
xid7 d6 d7 vdd vss deser8_inv wn=0.5u wp=1u
xid8 d7 di vdd vss deser8_inv wn=0.5u wp=1u
* shift register on the rising edges of ck
xs0 di ckp rst s0 sb0 vdd vss deser8_ffl
xs1 s0 ckp rst s1 sb1 vdd vss deser8_ffl
xs2 s1 ckp rst s2 sb2 vdd vss deser8_ffl
xs3 s2 ckp rst s3 sb3 vdd vss deser8_ffl
xs4 s3 ckp rst s4 sb4 vdd vss deser8_ffl
xs5 s4 ckp rst s5 sb5 vdd vss deser8_ffl
xs6 s5 ckp rst s6 sb6 vdd vss deser8_ffl
xs7 s6 ckp rst s7 sb7 vdd vss deser8_ffl
* Johnson counter on the falling edges of ck, set to 1111 by rst
xia3 c3 a3 vdd vss deser8_inv wn=0.5u wp=1u
xc0 a3 ckn rst rstb c0 cb0 vdd vss deser8_ffh
xc1 c0 ckn rst rstb c1 cb1 vdd vss deser8_ffh
xc2 c1 ckn rst rstb c2 cb2 vdd vss deser8_ffh
xc3 c2 ckn rst rstb c3 cb3 vdd vss deser8_ffh
* word clock = !Q0: internal clock of the output register, and the ckw port
xiw1 c0 ckwi vdd vss deser8_inv wn=1u wp=2u
xiw2 c0 ckw vdd vss deser8_inv wn=1u wp=2u
* output register on the rising edges of ckw: q(k) = s(7-k)
xo0 s7 ckwi rst q0 ob0 vdd vss deser8_ffl
xo1 s6 ckwi rst q1 ob1 vdd vss deser8_ffl
xo2 s5 ckwi rst q2 ob2 vdd vss deser8_ffl
xo3 s4 ckwi rst q3 ob3 vdd vss deser8_ffl
xo4 s3 ckwi rst q4 ob4 vdd vss deser8_ffl
xo5 s2 ckwi rst q5 ob5 vdd vss deser8_ffl
xo6 s1 ckwi rst q6 ob6 vdd vss deser8_ffl
xo7 s0 ckwi rst q7 ob7 vdd vss deser8_ffl
* estimated wire loads of the internal nets (plain C, estimates)
cwckp ckp vss 8f
cwckn ckn vss 5f
cwckwi ckwi vss 6f
cwdi di vss 1f
cwrst rst vss 2f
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
