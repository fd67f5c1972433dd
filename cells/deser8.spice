* deser8: sg13_lv CMOS 1:8 deserialiser of one 2 Gb/s stream
*
* Ports: d ck rst q0 q1 q2 q3 q4 q5 q6 q7 ckw vdd vss
*   d    2 Gb/s NRZ CMOS data at vdd (from a cml2cmos)
*   ck   2 GHz CMOS clock at vdd (the converted demultiplexer word clock); d is captured
*        at its rising edge
*   rst  CMOS, active high, synchronous: sampled by the divider at the falling edges of
*        ck (a buffer delay, about 90 ps at typ, after the edge at the port); while it is
*        high the divider is held in state 1111 and ckw is low
*   q0..q7  eight consecutive captured bits, q0 the earliest, changing a clock-to-q
*        delay after the rising edge of ckw
*   ckw  250 MHz word clock, ck divided by 8, 50% duty
*
* Topology
*   - Input buffers: ck and d each enter one inverter of the same size (1.5u/3u, about
*     10 fF of input, estimated from the gate areas). ck's inverter gives ckn (the
*     divider's clock) and a second one ckp (the shift register's clock, about 150 ps
*     after ck at typ). d passes three more small inverters (about 110 ps in all), so that
*     it meets ckp much as d met ck at the port.
*   - Shift register: eight true single-phase clock (TSPC) flip-flops clocked by ckp:
*     s0 captures d, s(k+1) takes s(k). After a rising edge of ck, s0 holds the bit just
*     captured and s7 the bit captured seven edges before.
*   - Divider: a four-stage Johnson counter of TSPC flip-flops clocked by ckn (so on the
*     falling edges of ck), stage 1 of each a clocked NOR with rst: Q0 <= !Q3 | rst,
*     Q(k) <= Q(k-1) | rst. Eight states, 50% duty, 1111 while rst is high.
*   - Word clock: ckw = !Q0 (one inverter for the port, one for the output register's
*     clock ckwi). It rises at the first falling edge of ck that finds rst low, then every
*     eight ck periods.
*   - Output register: eight TSPC flip-flops clocked by ckwi, q(k) takes s(7-k). ckwi
*     rises half a ck period (plus the divider's delay) after the rising edge of ck, so it
*     samples the shift register in the middle of its stable time (about 300 ps after it
*     changed and 200 ps before it changes again at typ).
*   - Word timing: with F1 the first falling edge of ck after rst goes low, and R(n) the
*     rising edge of ck half a period before F(n), the word presented after the rising
*     edge of ckw at F(8m+1) holds the bits captured at R(8m-6) .. R(8m+1):
*     q0 = R(8m-6), q7 = R(8m+1).
*
* TSPC flip-flop (deser8_ff): stage 1 (P d, P ck, N d) makes x = !d while ck is low;
* stage 2 precharges y while ck is low and evaluates y = !x at the rising edge; stage 3
* (P y, N ck, N y) gives qb = !y while ck is high and holds it while ck is low; an
* inverter gives a static q, which is all that other cells see (qb is dynamic and dips at
* some rising edges). Stage 2 (1u) is stronger than stage 3 (0.5u) to keep that dip small.
*
* Sizes: all L = 0.13 um (minimum, for speed at 2 GHz at the slow corners); NMOS 0.3 to
* 3 um, PMOS 0.5 to 6 um; clock devices 0.5 to 1 um to keep the clock nets light. Junction
* areas as in the kit's standard cells: ad = as = w*0.34u, pd = ps = 2*(w+0.34u). Each
* inner net that crosses the cell has an estimated wire load (plain C, an estimate).
*
* Figures (schematic): about 0.5 mA from vdd at typ with 2 Gb/s data (one-instance deck,
* 10 fF on each q); the deser bench (benches/deser/run.sh, sixteen of them) gives the
* energy per bit.

.subckt deser8_inv a y vdd vss wn=0.5u wp=1u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
.ends deser8_inv

* positive-edge TSPC flip-flop, q = d sampled, qb its complement (dynamic while ck low)
.subckt deser8_ff d ck q qb vdd vss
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
* output
xi qb q vdd vss deser8_inv wn=0.5u wp=1u
* estimated wire loads inside the flip-flop
cwx x vss 0.3f
cwy y vss 0.3f
cwqb qb vss 0.3f
.ends deser8_ff

.subckt deser8_ffr d ck rst q qb vdd vss
* as deser8_ff, with stage 1 a clocked NOR of d and rst: q = d | rst
xp1 a d vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp1r ar rst a vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp2 x ck ar vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn1 x d vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn1r x rst vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp3 y ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn2 y x b vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn3 b ck vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp4 qb y vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn4 qb ck c vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn5 c y vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xi qb q vdd vss deser8_inv wn=0.5u wp=1u
cwx x vss 0.3f
cwy y vss 0.3f
cwqb qb vss 0.3f
.ends deser8_ffr

.subckt deser8 d ck rst q0 q1 q2 q3 q4 q5 q6 q7 ckw vdd vss
* input buffers (same first stage on ck and d)
xick1 ck ckn vdd vss deser8_inv wn=1.5u wp=3u
xick2 ckn ckp vdd vss deser8_inv wn=3u wp=6u
xid1 d d1 vdd vss deser8_inv wn=1.5u wp=3u
xid2 d1 d2 vdd vss deser8_inv wn=0.5u wp=1u
xid3 d2 d3 vdd vss deser8_inv wn=0.5u wp=1u
xid4 d3 di vdd vss deser8_inv wn=0.5u wp=1u
* shift register on the rising edges of ck
xs0 di ckp s0 sb0 vdd vss deser8_ff
xs1 s0 ckp s1 sb1 vdd vss deser8_ff
xs2 s1 ckp s2 sb2 vdd vss deser8_ff
xs3 s2 ckp s3 sb3 vdd vss deser8_ff
xs4 s3 ckp s4 sb4 vdd vss deser8_ff
xs5 s4 ckp s5 sb5 vdd vss deser8_ff
xs6 s5 ckp s6 sb6 vdd vss deser8_ff
xs7 s6 ckp s7 sb7 vdd vss deser8_ff
* Johnson counter on the falling edges of ck, synchronous reset to 1111
xia3 c3 a3 vdd vss deser8_inv wn=0.5u wp=1u
xc0 a3 ckn rst c0 cb0 vdd vss deser8_ffr
xc1 c0 ckn rst c1 cb1 vdd vss deser8_ffr
xc2 c1 ckn rst c2 cb2 vdd vss deser8_ffr
xc3 c2 ckn rst c3 cb3 vdd vss deser8_ffr
* word clock = !Q0: internal clock of the output register, and the ckw port
xiw1 c0 ckwi vdd vss deser8_inv wn=1u wp=2u
xiw2 c0 ckw vdd vss deser8_inv wn=1u wp=2u
* output register on the rising edges of ckw: q(k) = s(7-k)
xo0 s7 ckwi q0 ob0 vdd vss deser8_ff
xo1 s6 ckwi q1 ob1 vdd vss deser8_ff
xo2 s5 ckwi q2 ob2 vdd vss deser8_ff
xo3 s4 ckwi q3 ob3 vdd vss deser8_ff
xo4 s3 ckwi q4 ob4 vdd vss deser8_ff
xo5 s2 ckwi q5 ob5 vdd vss deser8_ff
xo6 s1 ckwi q6 ob6 vdd vss deser8_ff
xo7 s0 ckwi q7 ob7 vdd vss deser8_ff
* estimated wire loads of the internal nets (plain C, estimates)
cwckp ckp vss 8f
cwckn ckn vss 5f
cwckwi ckwi vss 6f
cwdi di vss 1f
cwrst rst vss 2f
cws0 s0 vss 1.5f
cws1 s1 vss 1.5f
cws2 s2 vss 1.5f
cws3 s3 vss 1.5f
cws4 s4 vss 1.5f
cws5 s5 vss 1.5f
cws6 s6 vss 1.5f
cws7 s7 vss 1.5f
.ends deser8
