* cml2cmos: CML to 1.2 V CMOS converter (first cut)
*
* Ports: in_p in_n out ibias vcc vdd vss
*   in_p in_n  CML input from a cml_demux4 output: common mode vcc-0.45 .. vcc-0.10 V,
*              150 .. 400 mV single-ended peak to peak
*   out        CMOS at vdd, high when in_p > in_n; drives one deser8 input (d or ck)
*   ibias      100 uA sourced into it (bias); ends in a diode-connected sg13_lv_nmos and is
*              mirrored to every current source here (port at about 0.63 V at typ)
*
* Topology
*   1. Emitter followers Q1/Q2 (npn13G2 Nx=1), 100 uA each. Their collectors sit 0.1 V
*      under vcc (rppd Rce, 500 ohm, carrying the followers' constant 200 uA): VBC stays
*      at 0.2 V with an input at vcc+0.1 V and VCE at or below 1.4 V with one at vcc-0.65 V.
*      Each sink is an NMOS mirror under an isolated-NMOS cascode (K1P/K1N: an sg13_lv_nmos
*      in its own p-well, the kit's isolation box with its n-well at vcc, the well tied to
*      the cascode's source; gate at vdd).  With ibias at zero (the lane's power-down) the
*      followers' emitters float to 1.9 to 2.0 V (the demultiplexer's outputs then sit at
*      vcc); the cascode's source stays near vdd - Vth, so neither device sees more than
*      about 1.1 V.  The first version's 5 kohm rppd above the mirror, which kept the NMOS
*      under 1.5 V at the operating point only, is gone (the cascode needs its room).  The
*      isolation well's junction is a 12 fF estimate to vcc (docs/notes/rx_term-isolbox-op.md).
*   2. HBT pair Q3/Q4 (Nx=6, for a low Vbe; Nx=10 slowed the first followers' falling
*      edges into its bases and pushed the duty cycle to 56 % at slow, Nx=8 raised VBC in
*      transient to 0.31 V at slow), 300 uA tail (NMOS mirror, m=3 of the unit;
*      two diode-connected npn13G2 in series, D1/D2, clamp the tail node t1 at about
*      1.35 V when ibias is at zero: the followers ahead have no sink then, so the pair
*      conducts the clamp's microamperes at a weak Vbe and the tail NMOS stays under 1.5 V;
*      at the operating point t1 is 0.3 to 1.1 V and the clamp carries nanoamperes to a
*      few microamperes at 100 C),
*      660 ohm rppd loads to vtop: 0.20 V swing; a common rppd Rc (1.46 kohm, 450 uA) holds
*      vtop 0.65 V under vcc. The pair gives a common mode referred to vcc whatever the
*      input's. Its window is narrow: with the input at vcc-0.45 V and 150 mV (emitters two
*      Vbe under vcc-0.375 V) VCE reaches 1.50 V at slow_cold, and with vcc-0.10 V and
*      400 mV (bases at vcc+0.1-Vbe) VBC reaches 0.29 V at slow (drop + swing must stay
*      under about 0.9 V, drop over about 0.62 V).  VCE + VBC there is about the swing plus
*      a Vbe, so the two margins trade against each other through vtop; the larger pair
*      (Vbe) and the 6 % smaller swing (700 to 660 ohm) buy a little of both (clk.spice
*      figures below).
*   3. Emitter followers Q5/Q6 (Nx=1, collectors at vtop so that VCE stays near 1 V,
*      75 uA each) shift the pair's outputs into the vdd domain: fp follows c4 (high when
*      in_p > in_n), fn follows c3; common mode vcc-0.76 V-Vbe, 0.75 V at slow_cold to
*      1.0 V at fast.  Their sinks sit under isolated-NMOS cascodes K5P/K5N with the gate
*      at vk = 0.85*vdd (an rppd divider, 10 uA; w=6u): at the operating point fp is only
*      0.7 to 0.9 V, so a gate at vdd would leave no room; with ibias at zero fp floats to
*      about 2.0 V and the cascode takes about 1.4 V of it.  At 0.75*vdd the sinks lost
*      about 5 % of their current at their lower Vds, which raised vtop by 40 mV and Q3/Q4's
*      VCE with it (1.535 V at slow_cold against the first version's 1.495 V).
*      NOT fixed: with ibias at zero, fp and fn (2.0 V) also reach the gates of the NMOS
*      pairs of step 4, whose bulk is at vss: Vgb 2.0 V, over the kit card's 1.6 V, in the
*      power-down state and while the bias starts (benches/cml2cmos/powerdown.spice, four
*      devices at every corner; docs/notes/cml2cmos-powerdown.md).
*   4. Two NMOS pairs (W 2u, L 0.13u), each with an rppd tail resistor (1.2 kohm; no
*      transistor tail, which had no headroom at that common mode) and a PMOS mirror
*      load (W 3u): one gives o2 (high when in_p > in_n), the other, with its inputs
*      swapped, the complement o2b. A mirror output rises through the mirror and falls
*      directly, so each alone skews the duty cycle; the pair of them does not.
*   5. Inverters o3 = !o2 and o3b = !o2b, tied by a weak cross-coupled pair (0.6u/0.3u),
*      so that each edge is the average of a direct and a mirrored edge; out comes from
*      o3b through two inverters (1u/2u, then 4u/8u for four deser8 ck inputs and 30 fF),
*      so that every edge of out passes one pull-up and one pull-down; a dummy first
*      inverter on o3 keeps o3 and o3b equally loaded.
*   6. Power-down side of the output latch. With ibias at zero both pairs of step 4 conduct
*      alike (fp = fn, about 2.0 V), o2 = o2b = 0.41 V, and the latch of step 5 had three DC
*      solutions: in the lane's nominal power-down op at typ the twenty converters sat at
*      o3/o3b = 1.19/0.55 V, 0.55/1.19 V and 0.99/0.99 V (the saddle), whichever Newton met.
*      XMDET (w=0.3u l=4u, 1/53 of the ibias diode by its W/L) against XMDL (a
*      weak PMOS load, w=0.15u l=10u, gate at vss) makes pdk: low with the bias on, vdd with
*      ibias at zero; XMDIP/XMDIN invert it to pdb.  pdb low turns on XMPD (w=0.5u), which
*      holds o3b at vdd; o3 then falls through the cross-coupled pair (0.54 V) and out is low.
*      XMPD only fights the weak pull-downs of o3b (xmi1bn at a 0.41 V gate, xmxbn at
*      o3 = 0.54 V), a few uA.  XMPDD, the same PMOS held off, loads o3 as XMPD loads o3b.
*      With the bias on pdb is at vdd and XMPD is off.
*
* Operating point and figures (schematic; benches/cml2cmos/clk.spice, run with
* benches/common/kit.sh, the bias as 1 V over an rppd of 10 kohm into ibias, five input
* cases at the corners of the contract's window):
*   vcc current 0.64 .. 0.66 mA at typ (0.73 .. 0.75 mA at fast), vdd current 0.72 to
*   0.75 mA at typ with the clock load.
*   Delay (input crossing to out at vdd/2) 0.29 to 0.30 ns at typ into the clock load
*   (0.22 fast, 0.38 to 0.41 slow and slow_cold); duty cycle of a 2 GHz clock 49.0 to
*   54.8% over the four corners and the five cases (the first version: 48.7 to 53.4%;
*   0.28 ns at typ; prbs.spice not rerun).
*   With step 6 (clk.spice and prbs.spice at the four corners, the same deser8 load as the
*   cell before it, build/h10/c2c): delay 1.7 to 2.5 ps longer in clk.spice (typ 0.295 to
*   0.301 ns, fast 0.22 to 0.23 ns, slow and slow_cold 0.38 to 0.41 ns), duty cycle within
*   0.07 points of the cell without it in every case (48.9 to 54.8 % over the corners), vdd
*   current 1.9 to 3.0 uA higher, vcc current unchanged; prbs.spice delays 0.20 to 0.39 ns,
*   spread over the pattern at most 0.9 ps (slow_cold), 1.5 to 2.1 ps longer at typ.
*   In the lane's power-down op (nominal, four corners) every converter's o3b sits at vdd and
*   out is low (note "cml2cmos: the output latch had three DC states in power-down").
*   Q3/Q4: VCE at most 1.497 V (slow_cold, input vcc-0.45 V and 150 mV; the first
*   version 1.495 V), VBC at most 0.276 V (slow, vcc-0.10 V and 400 mV; 0.29 V before).
*   With the lane's bias block and 50 ps input edges (powerdown.spice) both go further:
*   VBC of Q1/Q2 0.304 to 0.31 V and of Q3 0.309 V (fast) for the highest input, VCE of
*   Q3/Q4 1.528 V at slow_cold for the lowest: over the limits, not fixed (the window of
*   step 2 trades VCE against VBC; docs/notes/cml2cmos-powerdown.md).
* Power-down and start-up (benches/cml2cmos/powerdown.spice, obrix-meas stress): the four
*   NMOS inputs of step 4 over the kit card's Vgb (1.83 to 2.03 V) at every corner, plus
*   the pair margins above; every other device inside its limits (the tail xmt:
*   Vgd -1.42 V typ, -1.44 V fast; the cascodes K5P/K5N: Vds 1.24 to 1.42 V).
*
* Sizes: NMOS current sources L = 1 um, unit W = 4 um per 100 uA, repeated with m (a
* single wide device gave a 17% higher current than m copies); the ibias diode is one
* unit. Junction areas as in the kit's standard cells: ad = as = w*0.34u,
* pd = ps = 2*(w+0.34u). Estimated wire loads of the inner nets are plain C, commented.

.subckt cml2cmos in_p in_n out ibias vcc vdd vss
* bias diode (100 uA)
xmb ibias ibias vss vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 1. emitter followers (collectors 0.1 V under vcc) and their sinks (100 uA each)
xq1 vc1 in_p e1p vss npn13G2 Nx=1
xq2 vc1 in_n e1n vss npn13G2 Nx=1
xrce vcc vc1 vss rppd w=2u l=3.8u b=0
xk1p e1p vdd s1p s1p sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xk1n e1n vdd s1n s1n sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
cik1p s1p vcc 12f
cik1n s1n vcc 12f
xm1p s1p ibias vss vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm1n s1n ibias vss vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 2. HBT pair, tail 300 uA, loads to vtop
xq3 c3 e1p t1 vss npn13G2 Nx=6
xq4 c4 e1n t1 vss npn13G2 Nx=6
xmt t1 ibias vss vss sg13_lv_nmos w=4u l=1u m=3 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* t1 clamp: two diode-connected npn13G2 in series to vss
xd1 t1 t1 td vss npn13G2 Nx=1
xd2 td td vss vss npn13G2 Nx=1
xrl3 vtop c3 vss rppd w=2u l=4.82u b=0
xrl4 vtop c4 vss rppd w=2u l=4.82u b=0
xrc vcc vtop vss rppd w=4u l=21.65u b=0
* 3. second emitter followers into the vdd domain (collectors at vtop), 75 uA each
*    (sinks W 3u, three quarters of the unit):
*    fp follows c4 (high when in_p > in_n), fn follows c3
xq5 vtop c4 fp vss npn13G2 Nx=1
xq6 vtop c3 fn vss npn13G2 Nx=1
xk5p fp vk s5p s5p sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xk5n fn vk s5n s5n sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
cik5p s5p vcc 12f
cik5n s5n vcc 12f
xm5p s5p ibias vss vss sg13_lv_nmos w=3u l=1u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm5n s5n ibias vss vss sg13_lv_nmos w=3u l=1u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* gate of the two cascodes: 0.85*vdd from an rppd divider (10 uA), held by cvk
xrk1 vdd vk vss rppd w=1u l=69u b=0
xrk2 vk vss vss rppd w=1u l=392u b=0
xcvk vk vss cap_cmim w=8u l=8u
* 4. two NMOS pairs with rppd tail resistors and PMOS mirror loads, at vdd, the second with
*    its inputs swapped: o2 is high when in_p > in_n, o2b the complement
xm1 o1 fp t2 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm2 o2 fn t2 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrs t2 vss vss rppd w=2u l=9.2u b=0
xm3 o1 o1 vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm4 o2 o1 vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm1b o1b fn t2b vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm2b o2b fp t2b vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrsb t2b vss vss rppd w=2u l=9.2u b=0
xm3b o1b o1b vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm4b o2b o1b vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* 5. inverters: o3 = !o2 and o3b = !o2b, tied by a weak cross-coupled pair so that each
*    edge of out is the average of a fast (direct) and a slow (mirrored) edge; then out
xmi1p o3 o2 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmi1n o3 o2 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmi1bp o3b o2b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmi1bn o3b o2b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmxp o3 o3b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmxn o3 o3b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmxbp o3b o3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmxbn o3b o3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* output: two inverters from o3b (one pull-up and one pull-down in each edge), and the
* same first inverter on o3 as a dummy, so that o3 and o3b carry equal loads
xmi2p o4 o3b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmi2n o4 o3b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmi2bp o4b o3 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmi2bn o4b o3 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmi3p out o4 vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmi3n out o4 vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 6. power-down side of the output latch: pdk high when ibias carries no current, pdb its
*    inverse; pdb low turns on XMPD, which holds o3b high (out low); XMPDD loads o3 alike
xmdet pdk ibias vss vss sg13_lv_nmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmdl pdk vss vdd vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmdip pdb pdk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmdin pdb pdk vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmpd o3b pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmpdd o3 vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* estimated wire loads of the inner nets (plain C, estimates)
cwe1p e1p vss 2f
cwe1n e1n vss 2f
cwc3 c3 vss 3f
cwc4 c4 vss 3f
cwfp fp vss 2f
cwfn fn vss 2f
cwt2 t2 vss 1f
cwt2b t2b vss 1f
cwo1b o1b vss 2f
cwo2b o2b vss 2f
cwo3b o3b vss 2f
cwo4 o4 vss 2f
cwo1 o1 vss 2f
cwo2 o2 vss 2f
cwo3 o3 vss 2f
.ends cml2cmos
