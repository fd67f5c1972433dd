* GENERATED FILE, do not edit: written by benches/parts/channel_gen.py (python3, numpy).
* Regenerate with: python3 benches/parts/channel_gen.py
*
* channel: the project's own model of a host board lane, a differential stripline and a
* lumped edge connector, then the receiving board's AC-coupling capacitors. No standard's
* channel or channel file is used or claimed.
*
* Ports: in_p in_n   near end, where the host's driver sits;
*        out_p out_n far end, after the AC-coupling capacitors. The channel gives the out
*        nodes no DC path: the receiver sets its own common mode. Node 0 is the plane.
*
* Each side is a 50 ohm line in odd mode, the two sides UNCOUPLED (first cut: coupling
* between the lines is left out, so S21dd equals one side's S21 with 50 ohm per side,
* and the common mode is only as good as that):
*   in -> T line, lossless, Z0 50 ohm, TD 2.00816e-09 s (the line's less the ladder's), rel=10
*      -> RLGC ladder, 10 sections of 1e-12 s each, carrying ALL of the line's loss
*      -> edge connector: series 4e-10 H, then shunt 2.5e-13 F
*      -> AC-coupling capacitor 1e-07 F, ideal -> out
*
* Line (per side): length 317.5 mm (12.50 in), solved by the generator so that this netlist's
*   S21dd is 15.0 dB at 8 GHz. Delay 2.018 ns: er 3.80 at 8 GHz (6.5 ps/mm), an FR4-class
*   laminate with loss tangent 0.02. Per metre: L' 317.8 nH and C' 127.1 pF at high frequency,
*   C' 131.8 pF at 8 GHz; |Zc| 49.32 ohm at 8 GHz (50 ohm is the lossless high-frequency part).
*   Conductor: R_dc 7.74 ohm/m (0.127 mm x 17.5 um copper trace) and skin resistance
*   72 ohm/m at 1 GHz: R(f) = sqrt(R_dc^2 + (R_1G sqrt(f/1 GHz))^2), i.e. R ~ sqrt(f) above
*   100 MHz (the trace's two faces and the return planes with an allowance for roughness,
*   about 0.16 dB/in of conductor loss at 1 GHz). Fitted by R_dc in series with 4 parallel
*   R-L sections, corners 6e+07 to 2.2e+10 Hz, max error 2.6% of R over 1e+08 to 3.2e+10 Hz.
*   Dielectric: G(f) = 2 pi f C'(8 GHz) tan_d, fitted by 4 series R-C branches in shunt,
*   corners 1e+08 to 3.3e+10 Hz, max error 3.2% of G over the same band. Both fits are
*   causal: the R-L sections add internal inductance and the R-C branches add
*   capacitance, both falling with frequency as they should.
*
* Ladder: the delay is taken out and put into the T line; the ladder carries the loss.
*   A short ladder holding R in series and G in shunt alone would carry 202 times the
*   loss per unit of its own delay, be far from 50 ohm, and miss the distributed line's
*   S21dd by up to 2.3 dB below 16 GHz (the generator's balanced=False). So each section
*   is balanced to Heaviside's distortionless condition, Z_series/(jw L) = Y_shunt/(jw C):
*   half of each loss sits in its own arm and half as its dual in the other arm, scaled
*   by Z0^2. A section is then 50 ohm at every frequency, and its propagation is
*   jw tau + (Z' + Z0^2 Y')/(2 Z0) times its share of the line: the line's own attenuation
*   and dispersion to first order in the loss. Per section (1/10 of the line):
*     series arm: L = Z0 tau = 5e-11 H; R_dc/2 = 0.122873 ohm; the skin R-L sections at half
*       value (R_s/2, L_s/2); the dielectric branches' other half as parallel R-L duals
*       (R = Z0^2/(2 R_d), L = Z0^2 C_d/2)
*     shunt arm: C = tau/Z0 = 2e-14 F; 20346.3 ohm (the dual of R_dc/2); the dielectric
*       R-C branches at half value (2 R_d, C_d/2); the skin sections' other half as
*       series R-C duals (R = Z0^2/(R_s/2), C = (L_s/2)/Z0^2)
*   Against the truly distributed line with the same per-metre branches (s21_distributed
*   in the generator): 1 GHz 3.13 dB, 4 GHz 8.70 dB, 8 GHz 14.83 dB, 16 GHz 27.22 dB.
* Connector: series 4e-10 H (contact finger and pin), then shunt 2.5e-13 F (pad and landing):
*   a mildly capacitive discontinuity, sqrt(L/C) = 40 ohm and 10 ps long, as a finger over
*   a wide landing pad tends to be; its cut-off 1/(pi sqrt(LC)) = 32 GHz is above the band.
* AC coupling: 1e-07 F each side, corner 1/(2 pi 100 ohm C) = 16 kHz; the capacitors start
*   charged to their DC operating point.
*
* S21dd of this netlist, 100 ohm differential reference (generator's ABCD cascade; the
* test checks it against ngspice .ac):
*   1 GHz 3.13 dB, 4 GHz 8.76 dB, 8 GHz 15.00 dB, 16 GHz 27.37 dB.
* Elements: 728 in all, both sides (T lines, R, L, C). Values in SI units.

.subckt channel in_p in_n out_p out_n
* ---- side p ----
Tp in_p 0 p_t 0 z0=50 td=2.00816e-09 rel=10
* section 1: series arm
Lp1 p_t p1_a 5e-11
Rp1_dc p1_a p1_s0 0.122873
Rp1_s0 p1_s0 p1_s1 0.304959
Lp1_s0 p1_s0 p1_s1 8.08929e-10
Rp1_s1 p1_s1 p1_s2 0.625829
Lp1_s1 p1_s1 p1_s2 2.31936e-10
Rp1_s2 p1_s2 p1_s3 1.77739
Lp1_s2 p1_s2 p1_s3 9.20316e-11
Rp1_s3 p1_s3 p1_e0 5.23238
Lp1_s3 p1_s3 p1_e0 3.78527e-11
Rp1_e0 p1_e0 p1_e1 0.101777
Lp1_e0 p1_e0 p1_e1 1.61984e-10
Rp1_e1 p1_e1 p1_e2 0.545255
Lp1_e1 p1_e1 p1_e2 1.25579e-10
Rp1_e2 p1_e2 p1_e3 3.77376
Lp1_e2 p1_e2 p1_e3 1.25772e-10
Rp1_e3 p1_e3 p_1 33.5227
Lp1_e3 p1_e3 p_1 1.61676e-10
* section 1: shunt arm
Cp1 p_1 0 2e-14
Rp1_g p_1 0 20346.3
Rp1_d0 p_1 p1_d0 24563.4
Cp1_d0 p1_d0 0 6.47935e-14
Rp1_d1 p_1 p1_d1 4585.01
Cp1_d1 p1_d1 0 5.02314e-14
Rp1_d2 p_1 p1_d2 662.47
Cp1_d2 p1_d2 0 5.03089e-14
Rp1_d3 p_1 p1_d3 74.5764
Cp1_d3 p1_d3 0 6.46703e-14
Rp1_k0 p_1 p1_k0 8197.83
Cp1_k0 p1_k0 0 3.23571e-13
Rp1_k1 p_1 p1_k1 3994.7
Cp1_k1 p1_k1 0 9.27742e-14
Rp1_k2 p_1 p1_k2 1406.56
Cp1_k2 p1_k2 0 3.68126e-14
Rp1_k3 p_1 p1_k3 477.794
Cp1_k3 p1_k3 0 1.51411e-14
* section 2: series arm
Lp2 p_1 p2_a 5e-11
Rp2_dc p2_a p2_s0 0.122873
Rp2_s0 p2_s0 p2_s1 0.304959
Lp2_s0 p2_s0 p2_s1 8.08929e-10
Rp2_s1 p2_s1 p2_s2 0.625829
Lp2_s1 p2_s1 p2_s2 2.31936e-10
Rp2_s2 p2_s2 p2_s3 1.77739
Lp2_s2 p2_s2 p2_s3 9.20316e-11
Rp2_s3 p2_s3 p2_e0 5.23238
Lp2_s3 p2_s3 p2_e0 3.78527e-11
Rp2_e0 p2_e0 p2_e1 0.101777
Lp2_e0 p2_e0 p2_e1 1.61984e-10
Rp2_e1 p2_e1 p2_e2 0.545255
Lp2_e1 p2_e1 p2_e2 1.25579e-10
Rp2_e2 p2_e2 p2_e3 3.77376
Lp2_e2 p2_e2 p2_e3 1.25772e-10
Rp2_e3 p2_e3 p_2 33.5227
Lp2_e3 p2_e3 p_2 1.61676e-10
* section 2: shunt arm
Cp2 p_2 0 2e-14
Rp2_g p_2 0 20346.3
Rp2_d0 p_2 p2_d0 24563.4
Cp2_d0 p2_d0 0 6.47935e-14
Rp2_d1 p_2 p2_d1 4585.01
Cp2_d1 p2_d1 0 5.02314e-14
Rp2_d2 p_2 p2_d2 662.47
Cp2_d2 p2_d2 0 5.03089e-14
Rp2_d3 p_2 p2_d3 74.5764
Cp2_d3 p2_d3 0 6.46703e-14
Rp2_k0 p_2 p2_k0 8197.83
Cp2_k0 p2_k0 0 3.23571e-13
Rp2_k1 p_2 p2_k1 3994.7
Cp2_k1 p2_k1 0 9.27742e-14
Rp2_k2 p_2 p2_k2 1406.56
Cp2_k2 p2_k2 0 3.68126e-14
Rp2_k3 p_2 p2_k3 477.794
Cp2_k3 p2_k3 0 1.51411e-14
* section 3: series arm
Lp3 p_2 p3_a 5e-11
Rp3_dc p3_a p3_s0 0.122873
Rp3_s0 p3_s0 p3_s1 0.304959
Lp3_s0 p3_s0 p3_s1 8.08929e-10
Rp3_s1 p3_s1 p3_s2 0.625829
Lp3_s1 p3_s1 p3_s2 2.31936e-10
Rp3_s2 p3_s2 p3_s3 1.77739
Lp3_s2 p3_s2 p3_s3 9.20316e-11
Rp3_s3 p3_s3 p3_e0 5.23238
Lp3_s3 p3_s3 p3_e0 3.78527e-11
Rp3_e0 p3_e0 p3_e1 0.101777
Lp3_e0 p3_e0 p3_e1 1.61984e-10
Rp3_e1 p3_e1 p3_e2 0.545255
Lp3_e1 p3_e1 p3_e2 1.25579e-10
Rp3_e2 p3_e2 p3_e3 3.77376
Lp3_e2 p3_e2 p3_e3 1.25772e-10
Rp3_e3 p3_e3 p_3 33.5227
Lp3_e3 p3_e3 p_3 1.61676e-10
* section 3: shunt arm
Cp3 p_3 0 2e-14
Rp3_g p_3 0 20346.3
Rp3_d0 p_3 p3_d0 24563.4
Cp3_d0 p3_d0 0 6.47935e-14
Rp3_d1 p_3 p3_d1 4585.01
Cp3_d1 p3_d1 0 5.02314e-14
Rp3_d2 p_3 p3_d2 662.47
Cp3_d2 p3_d2 0 5.03089e-14
Rp3_d3 p_3 p3_d3 74.5764
Cp3_d3 p3_d3 0 6.46703e-14
Rp3_k0 p_3 p3_k0 8197.83
Cp3_k0 p3_k0 0 3.23571e-13
Rp3_k1 p_3 p3_k1 3994.7
Cp3_k1 p3_k1 0 9.27742e-14
Rp3_k2 p_3 p3_k2 1406.56
Cp3_k2 p3_k2 0 3.68126e-14
Rp3_k3 p_3 p3_k3 477.794
Cp3_k3 p3_k3 0 1.51411e-14
* section 4: series arm
Lp4 p_3 p4_a 5e-11
Rp4_dc p4_a p4_s0 0.122873
Rp4_s0 p4_s0 p4_s1 0.304959
Lp4_s0 p4_s0 p4_s1 8.08929e-10
Rp4_s1 p4_s1 p4_s2 0.625829
Lp4_s1 p4_s1 p4_s2 2.31936e-10
Rp4_s2 p4_s2 p4_s3 1.77739
Lp4_s2 p4_s2 p4_s3 9.20316e-11
Rp4_s3 p4_s3 p4_e0 5.23238
Lp4_s3 p4_s3 p4_e0 3.78527e-11
Rp4_e0 p4_e0 p4_e1 0.101777
Lp4_e0 p4_e0 p4_e1 1.61984e-10
Rp4_e1 p4_e1 p4_e2 0.545255
Lp4_e1 p4_e1 p4_e2 1.25579e-10
Rp4_e2 p4_e2 p4_e3 3.77376
Lp4_e2 p4_e2 p4_e3 1.25772e-10
Rp4_e3 p4_e3 p_4 33.5227
Lp4_e3 p4_e3 p_4 1.61676e-10
* section 4: shunt arm
Cp4 p_4 0 2e-14
Rp4_g p_4 0 20346.3
Rp4_d0 p_4 p4_d0 24563.4
Cp4_d0 p4_d0 0 6.47935e-14
Rp4_d1 p_4 p4_d1 4585.01
Cp4_d1 p4_d1 0 5.02314e-14
Rp4_d2 p_4 p4_d2 662.47
Cp4_d2 p4_d2 0 5.03089e-14
Rp4_d3 p_4 p4_d3 74.5764
Cp4_d3 p4_d3 0 6.46703e-14
Rp4_k0 p_4 p4_k0 8197.83
Cp4_k0 p4_k0 0 3.23571e-13
Rp4_k1 p_4 p4_k1 3994.7
Cp4_k1 p4_k1 0 9.27742e-14
Rp4_k2 p_4 p4_k2 1406.56
Cp4_k2 p4_k2 0 3.68126e-14
Rp4_k3 p_4 p4_k3 477.794
Cp4_k3 p4_k3 0 1.51411e-14
* section 5: series arm
Lp5 p_4 p5_a 5e-11
Rp5_dc p5_a p5_s0 0.122873
Rp5_s0 p5_s0 p5_s1 0.304959
Lp5_s0 p5_s0 p5_s1 8.08929e-10
Rp5_s1 p5_s1 p5_s2 0.625829
Lp5_s1 p5_s1 p5_s2 2.31936e-10
Rp5_s2 p5_s2 p5_s3 1.77739
Lp5_s2 p5_s2 p5_s3 9.20316e-11
Rp5_s3 p5_s3 p5_e0 5.23238
Lp5_s3 p5_s3 p5_e0 3.78527e-11
Rp5_e0 p5_e0 p5_e1 0.101777
Lp5_e0 p5_e0 p5_e1 1.61984e-10
Rp5_e1 p5_e1 p5_e2 0.545255
Lp5_e1 p5_e1 p5_e2 1.25579e-10
Rp5_e2 p5_e2 p5_e3 3.77376
Lp5_e2 p5_e2 p5_e3 1.25772e-10
Rp5_e3 p5_e3 p_5 33.5227
Lp5_e3 p5_e3 p_5 1.61676e-10
* section 5: shunt arm
Cp5 p_5 0 2e-14
Rp5_g p_5 0 20346.3
Rp5_d0 p_5 p5_d0 24563.4
Cp5_d0 p5_d0 0 6.47935e-14
Rp5_d1 p_5 p5_d1 4585.01
Cp5_d1 p5_d1 0 5.02314e-14
Rp5_d2 p_5 p5_d2 662.47
Cp5_d2 p5_d2 0 5.03089e-14
Rp5_d3 p_5 p5_d3 74.5764
Cp5_d3 p5_d3 0 6.46703e-14
Rp5_k0 p_5 p5_k0 8197.83
Cp5_k0 p5_k0 0 3.23571e-13
Rp5_k1 p_5 p5_k1 3994.7
Cp5_k1 p5_k1 0 9.27742e-14
Rp5_k2 p_5 p5_k2 1406.56
Cp5_k2 p5_k2 0 3.68126e-14
Rp5_k3 p_5 p5_k3 477.794
Cp5_k3 p5_k3 0 1.51411e-14
* section 6: series arm
Lp6 p_5 p6_a 5e-11
Rp6_dc p6_a p6_s0 0.122873
Rp6_s0 p6_s0 p6_s1 0.304959
Lp6_s0 p6_s0 p6_s1 8.08929e-10
Rp6_s1 p6_s1 p6_s2 0.625829
Lp6_s1 p6_s1 p6_s2 2.31936e-10
Rp6_s2 p6_s2 p6_s3 1.77739
Lp6_s2 p6_s2 p6_s3 9.20316e-11
Rp6_s3 p6_s3 p6_e0 5.23238
Lp6_s3 p6_s3 p6_e0 3.78527e-11
Rp6_e0 p6_e0 p6_e1 0.101777
Lp6_e0 p6_e0 p6_e1 1.61984e-10
Rp6_e1 p6_e1 p6_e2 0.545255
Lp6_e1 p6_e1 p6_e2 1.25579e-10
Rp6_e2 p6_e2 p6_e3 3.77376
Lp6_e2 p6_e2 p6_e3 1.25772e-10
Rp6_e3 p6_e3 p_6 33.5227
Lp6_e3 p6_e3 p_6 1.61676e-10
* section 6: shunt arm
Cp6 p_6 0 2e-14
Rp6_g p_6 0 20346.3
Rp6_d0 p_6 p6_d0 24563.4
Cp6_d0 p6_d0 0 6.47935e-14
Rp6_d1 p_6 p6_d1 4585.01
Cp6_d1 p6_d1 0 5.02314e-14
Rp6_d2 p_6 p6_d2 662.47
Cp6_d2 p6_d2 0 5.03089e-14
Rp6_d3 p_6 p6_d3 74.5764
Cp6_d3 p6_d3 0 6.46703e-14
Rp6_k0 p_6 p6_k0 8197.83
Cp6_k0 p6_k0 0 3.23571e-13
Rp6_k1 p_6 p6_k1 3994.7
Cp6_k1 p6_k1 0 9.27742e-14
Rp6_k2 p_6 p6_k2 1406.56
Cp6_k2 p6_k2 0 3.68126e-14
Rp6_k3 p_6 p6_k3 477.794
Cp6_k3 p6_k3 0 1.51411e-14
* section 7: series arm
Lp7 p_6 p7_a 5e-11
Rp7_dc p7_a p7_s0 0.122873
Rp7_s0 p7_s0 p7_s1 0.304959
Lp7_s0 p7_s0 p7_s1 8.08929e-10
Rp7_s1 p7_s1 p7_s2 0.625829
Lp7_s1 p7_s1 p7_s2 2.31936e-10
Rp7_s2 p7_s2 p7_s3 1.77739
Lp7_s2 p7_s2 p7_s3 9.20316e-11
Rp7_s3 p7_s3 p7_e0 5.23238
Lp7_s3 p7_s3 p7_e0 3.78527e-11
Rp7_e0 p7_e0 p7_e1 0.101777
Lp7_e0 p7_e0 p7_e1 1.61984e-10
Rp7_e1 p7_e1 p7_e2 0.545255
Lp7_e1 p7_e1 p7_e2 1.25579e-10
Rp7_e2 p7_e2 p7_e3 3.77376
Lp7_e2 p7_e2 p7_e3 1.25772e-10
Rp7_e3 p7_e3 p_7 33.5227
Lp7_e3 p7_e3 p_7 1.61676e-10
* section 7: shunt arm
Cp7 p_7 0 2e-14
Rp7_g p_7 0 20346.3
Rp7_d0 p_7 p7_d0 24563.4
Cp7_d0 p7_d0 0 6.47935e-14
Rp7_d1 p_7 p7_d1 4585.01
Cp7_d1 p7_d1 0 5.02314e-14
Rp7_d2 p_7 p7_d2 662.47
Cp7_d2 p7_d2 0 5.03089e-14
Rp7_d3 p_7 p7_d3 74.5764
Cp7_d3 p7_d3 0 6.46703e-14
Rp7_k0 p_7 p7_k0 8197.83
Cp7_k0 p7_k0 0 3.23571e-13
Rp7_k1 p_7 p7_k1 3994.7
Cp7_k1 p7_k1 0 9.27742e-14
Rp7_k2 p_7 p7_k2 1406.56
Cp7_k2 p7_k2 0 3.68126e-14
Rp7_k3 p_7 p7_k3 477.794
Cp7_k3 p7_k3 0 1.51411e-14
* section 8: series arm
Lp8 p_7 p8_a 5e-11
Rp8_dc p8_a p8_s0 0.122873
Rp8_s0 p8_s0 p8_s1 0.304959
Lp8_s0 p8_s0 p8_s1 8.08929e-10
Rp8_s1 p8_s1 p8_s2 0.625829
Lp8_s1 p8_s1 p8_s2 2.31936e-10
Rp8_s2 p8_s2 p8_s3 1.77739
Lp8_s2 p8_s2 p8_s3 9.20316e-11
Rp8_s3 p8_s3 p8_e0 5.23238
Lp8_s3 p8_s3 p8_e0 3.78527e-11
Rp8_e0 p8_e0 p8_e1 0.101777
Lp8_e0 p8_e0 p8_e1 1.61984e-10
Rp8_e1 p8_e1 p8_e2 0.545255
Lp8_e1 p8_e1 p8_e2 1.25579e-10
Rp8_e2 p8_e2 p8_e3 3.77376
Lp8_e2 p8_e2 p8_e3 1.25772e-10
Rp8_e3 p8_e3 p_8 33.5227
Lp8_e3 p8_e3 p_8 1.61676e-10
* section 8: shunt arm
Cp8 p_8 0 2e-14
Rp8_g p_8 0 20346.3
Rp8_d0 p_8 p8_d0 24563.4
Cp8_d0 p8_d0 0 6.47935e-14
Rp8_d1 p_8 p8_d1 4585.01
Cp8_d1 p8_d1 0 5.02314e-14
Rp8_d2 p_8 p8_d2 662.47
Cp8_d2 p8_d2 0 5.03089e-14
Rp8_d3 p_8 p8_d3 74.5764
Cp8_d3 p8_d3 0 6.46703e-14
Rp8_k0 p_8 p8_k0 8197.83
Cp8_k0 p8_k0 0 3.23571e-13
Rp8_k1 p_8 p8_k1 3994.7
Cp8_k1 p8_k1 0 9.27742e-14
Rp8_k2 p_8 p8_k2 1406.56
Cp8_k2 p8_k2 0 3.68126e-14
Rp8_k3 p_8 p8_k3 477.794
Cp8_k3 p8_k3 0 1.51411e-14
* section 9: series arm
Lp9 p_8 p9_a 5e-11
Rp9_dc p9_a p9_s0 0.122873
Rp9_s0 p9_s0 p9_s1 0.304959
Lp9_s0 p9_s0 p9_s1 8.08929e-10
Rp9_s1 p9_s1 p9_s2 0.625829
Lp9_s1 p9_s1 p9_s2 2.31936e-10
Rp9_s2 p9_s2 p9_s3 1.77739
Lp9_s2 p9_s2 p9_s3 9.20316e-11
Rp9_s3 p9_s3 p9_e0 5.23238
Lp9_s3 p9_s3 p9_e0 3.78527e-11
Rp9_e0 p9_e0 p9_e1 0.101777
Lp9_e0 p9_e0 p9_e1 1.61984e-10
Rp9_e1 p9_e1 p9_e2 0.545255
Lp9_e1 p9_e1 p9_e2 1.25579e-10
Rp9_e2 p9_e2 p9_e3 3.77376
Lp9_e2 p9_e2 p9_e3 1.25772e-10
Rp9_e3 p9_e3 p_9 33.5227
Lp9_e3 p9_e3 p_9 1.61676e-10
* section 9: shunt arm
Cp9 p_9 0 2e-14
Rp9_g p_9 0 20346.3
Rp9_d0 p_9 p9_d0 24563.4
Cp9_d0 p9_d0 0 6.47935e-14
Rp9_d1 p_9 p9_d1 4585.01
Cp9_d1 p9_d1 0 5.02314e-14
Rp9_d2 p_9 p9_d2 662.47
Cp9_d2 p9_d2 0 5.03089e-14
Rp9_d3 p_9 p9_d3 74.5764
Cp9_d3 p9_d3 0 6.46703e-14
Rp9_k0 p_9 p9_k0 8197.83
Cp9_k0 p9_k0 0 3.23571e-13
Rp9_k1 p_9 p9_k1 3994.7
Cp9_k1 p9_k1 0 9.27742e-14
Rp9_k2 p_9 p9_k2 1406.56
Cp9_k2 p9_k2 0 3.68126e-14
Rp9_k3 p_9 p9_k3 477.794
Cp9_k3 p9_k3 0 1.51411e-14
* section 10: series arm
Lp10 p_9 p10_a 5e-11
Rp10_dc p10_a p10_s0 0.122873
Rp10_s0 p10_s0 p10_s1 0.304959
Lp10_s0 p10_s0 p10_s1 8.08929e-10
Rp10_s1 p10_s1 p10_s2 0.625829
Lp10_s1 p10_s1 p10_s2 2.31936e-10
Rp10_s2 p10_s2 p10_s3 1.77739
Lp10_s2 p10_s2 p10_s3 9.20316e-11
Rp10_s3 p10_s3 p10_e0 5.23238
Lp10_s3 p10_s3 p10_e0 3.78527e-11
Rp10_e0 p10_e0 p10_e1 0.101777
Lp10_e0 p10_e0 p10_e1 1.61984e-10
Rp10_e1 p10_e1 p10_e2 0.545255
Lp10_e1 p10_e1 p10_e2 1.25579e-10
Rp10_e2 p10_e2 p10_e3 3.77376
Lp10_e2 p10_e2 p10_e3 1.25772e-10
Rp10_e3 p10_e3 p_10 33.5227
Lp10_e3 p10_e3 p_10 1.61676e-10
* section 10: shunt arm
Cp10 p_10 0 2e-14
Rp10_g p_10 0 20346.3
Rp10_d0 p_10 p10_d0 24563.4
Cp10_d0 p10_d0 0 6.47935e-14
Rp10_d1 p_10 p10_d1 4585.01
Cp10_d1 p10_d1 0 5.02314e-14
Rp10_d2 p_10 p10_d2 662.47
Cp10_d2 p10_d2 0 5.03089e-14
Rp10_d3 p_10 p10_d3 74.5764
Cp10_d3 p10_d3 0 6.46703e-14
Rp10_k0 p_10 p10_k0 8197.83
Cp10_k0 p10_k0 0 3.23571e-13
Rp10_k1 p_10 p10_k1 3994.7
Cp10_k1 p10_k1 0 9.27742e-14
Rp10_k2 p_10 p10_k2 1406.56
Cp10_k2 p10_k2 0 3.68126e-14
Rp10_k3 p_10 p10_k3 477.794
Cp10_k3 p10_k3 0 1.51411e-14
* edge connector and AC-coupling capacitor
Lconn_p p_10 p_c 4e-10
Cconn_p p_c 0 2.5e-13
Cac_p p_c out_p 1e-07
* ---- side n ----
Tn in_n 0 n_t 0 z0=50 td=2.00816e-09 rel=10
* section 1: series arm
Ln1 n_t n1_a 5e-11
Rn1_dc n1_a n1_s0 0.122873
Rn1_s0 n1_s0 n1_s1 0.304959
Ln1_s0 n1_s0 n1_s1 8.08929e-10
Rn1_s1 n1_s1 n1_s2 0.625829
Ln1_s1 n1_s1 n1_s2 2.31936e-10
Rn1_s2 n1_s2 n1_s3 1.77739
Ln1_s2 n1_s2 n1_s3 9.20316e-11
Rn1_s3 n1_s3 n1_e0 5.23238
Ln1_s3 n1_s3 n1_e0 3.78527e-11
Rn1_e0 n1_e0 n1_e1 0.101777
Ln1_e0 n1_e0 n1_e1 1.61984e-10
Rn1_e1 n1_e1 n1_e2 0.545255
Ln1_e1 n1_e1 n1_e2 1.25579e-10
Rn1_e2 n1_e2 n1_e3 3.77376
Ln1_e2 n1_e2 n1_e3 1.25772e-10
Rn1_e3 n1_e3 n_1 33.5227
Ln1_e3 n1_e3 n_1 1.61676e-10
* section 1: shunt arm
Cn1 n_1 0 2e-14
Rn1_g n_1 0 20346.3
Rn1_d0 n_1 n1_d0 24563.4
Cn1_d0 n1_d0 0 6.47935e-14
Rn1_d1 n_1 n1_d1 4585.01
Cn1_d1 n1_d1 0 5.02314e-14
Rn1_d2 n_1 n1_d2 662.47
Cn1_d2 n1_d2 0 5.03089e-14
Rn1_d3 n_1 n1_d3 74.5764
Cn1_d3 n1_d3 0 6.46703e-14
Rn1_k0 n_1 n1_k0 8197.83
Cn1_k0 n1_k0 0 3.23571e-13
Rn1_k1 n_1 n1_k1 3994.7
Cn1_k1 n1_k1 0 9.27742e-14
Rn1_k2 n_1 n1_k2 1406.56
Cn1_k2 n1_k2 0 3.68126e-14
Rn1_k3 n_1 n1_k3 477.794
Cn1_k3 n1_k3 0 1.51411e-14
* section 2: series arm
Ln2 n_1 n2_a 5e-11
Rn2_dc n2_a n2_s0 0.122873
Rn2_s0 n2_s0 n2_s1 0.304959
Ln2_s0 n2_s0 n2_s1 8.08929e-10
Rn2_s1 n2_s1 n2_s2 0.625829
Ln2_s1 n2_s1 n2_s2 2.31936e-10
Rn2_s2 n2_s2 n2_s3 1.77739
Ln2_s2 n2_s2 n2_s3 9.20316e-11
Rn2_s3 n2_s3 n2_e0 5.23238
Ln2_s3 n2_s3 n2_e0 3.78527e-11
Rn2_e0 n2_e0 n2_e1 0.101777
Ln2_e0 n2_e0 n2_e1 1.61984e-10
Rn2_e1 n2_e1 n2_e2 0.545255
Ln2_e1 n2_e1 n2_e2 1.25579e-10
Rn2_e2 n2_e2 n2_e3 3.77376
Ln2_e2 n2_e2 n2_e3 1.25772e-10
Rn2_e3 n2_e3 n_2 33.5227
Ln2_e3 n2_e3 n_2 1.61676e-10
* section 2: shunt arm
Cn2 n_2 0 2e-14
Rn2_g n_2 0 20346.3
Rn2_d0 n_2 n2_d0 24563.4
Cn2_d0 n2_d0 0 6.47935e-14
Rn2_d1 n_2 n2_d1 4585.01
Cn2_d1 n2_d1 0 5.02314e-14
Rn2_d2 n_2 n2_d2 662.47
Cn2_d2 n2_d2 0 5.03089e-14
Rn2_d3 n_2 n2_d3 74.5764
Cn2_d3 n2_d3 0 6.46703e-14
Rn2_k0 n_2 n2_k0 8197.83
Cn2_k0 n2_k0 0 3.23571e-13
Rn2_k1 n_2 n2_k1 3994.7
Cn2_k1 n2_k1 0 9.27742e-14
Rn2_k2 n_2 n2_k2 1406.56
Cn2_k2 n2_k2 0 3.68126e-14
Rn2_k3 n_2 n2_k3 477.794
Cn2_k3 n2_k3 0 1.51411e-14
* section 3: series arm
Ln3 n_2 n3_a 5e-11
Rn3_dc n3_a n3_s0 0.122873
Rn3_s0 n3_s0 n3_s1 0.304959
Ln3_s0 n3_s0 n3_s1 8.08929e-10
Rn3_s1 n3_s1 n3_s2 0.625829
Ln3_s1 n3_s1 n3_s2 2.31936e-10
Rn3_s2 n3_s2 n3_s3 1.77739
Ln3_s2 n3_s2 n3_s3 9.20316e-11
Rn3_s3 n3_s3 n3_e0 5.23238
Ln3_s3 n3_s3 n3_e0 3.78527e-11
Rn3_e0 n3_e0 n3_e1 0.101777
Ln3_e0 n3_e0 n3_e1 1.61984e-10
Rn3_e1 n3_e1 n3_e2 0.545255
Ln3_e1 n3_e1 n3_e2 1.25579e-10
Rn3_e2 n3_e2 n3_e3 3.77376
Ln3_e2 n3_e2 n3_e3 1.25772e-10
Rn3_e3 n3_e3 n_3 33.5227
Ln3_e3 n3_e3 n_3 1.61676e-10
* section 3: shunt arm
Cn3 n_3 0 2e-14
Rn3_g n_3 0 20346.3
Rn3_d0 n_3 n3_d0 24563.4
Cn3_d0 n3_d0 0 6.47935e-14
Rn3_d1 n_3 n3_d1 4585.01
Cn3_d1 n3_d1 0 5.02314e-14
Rn3_d2 n_3 n3_d2 662.47
Cn3_d2 n3_d2 0 5.03089e-14
Rn3_d3 n_3 n3_d3 74.5764
Cn3_d3 n3_d3 0 6.46703e-14
Rn3_k0 n_3 n3_k0 8197.83
Cn3_k0 n3_k0 0 3.23571e-13
Rn3_k1 n_3 n3_k1 3994.7
Cn3_k1 n3_k1 0 9.27742e-14
Rn3_k2 n_3 n3_k2 1406.56
Cn3_k2 n3_k2 0 3.68126e-14
Rn3_k3 n_3 n3_k3 477.794
Cn3_k3 n3_k3 0 1.51411e-14
* section 4: series arm
Ln4 n_3 n4_a 5e-11
Rn4_dc n4_a n4_s0 0.122873
Rn4_s0 n4_s0 n4_s1 0.304959
Ln4_s0 n4_s0 n4_s1 8.08929e-10
Rn4_s1 n4_s1 n4_s2 0.625829
Ln4_s1 n4_s1 n4_s2 2.31936e-10
Rn4_s2 n4_s2 n4_s3 1.77739
Ln4_s2 n4_s2 n4_s3 9.20316e-11
Rn4_s3 n4_s3 n4_e0 5.23238
Ln4_s3 n4_s3 n4_e0 3.78527e-11
Rn4_e0 n4_e0 n4_e1 0.101777
Ln4_e0 n4_e0 n4_e1 1.61984e-10
Rn4_e1 n4_e1 n4_e2 0.545255
Ln4_e1 n4_e1 n4_e2 1.25579e-10
Rn4_e2 n4_e2 n4_e3 3.77376
Ln4_e2 n4_e2 n4_e3 1.25772e-10
Rn4_e3 n4_e3 n_4 33.5227
Ln4_e3 n4_e3 n_4 1.61676e-10
* section 4: shunt arm
Cn4 n_4 0 2e-14
Rn4_g n_4 0 20346.3
Rn4_d0 n_4 n4_d0 24563.4
Cn4_d0 n4_d0 0 6.47935e-14
Rn4_d1 n_4 n4_d1 4585.01
Cn4_d1 n4_d1 0 5.02314e-14
Rn4_d2 n_4 n4_d2 662.47
Cn4_d2 n4_d2 0 5.03089e-14
Rn4_d3 n_4 n4_d3 74.5764
Cn4_d3 n4_d3 0 6.46703e-14
Rn4_k0 n_4 n4_k0 8197.83
Cn4_k0 n4_k0 0 3.23571e-13
Rn4_k1 n_4 n4_k1 3994.7
Cn4_k1 n4_k1 0 9.27742e-14
Rn4_k2 n_4 n4_k2 1406.56
Cn4_k2 n4_k2 0 3.68126e-14
Rn4_k3 n_4 n4_k3 477.794
Cn4_k3 n4_k3 0 1.51411e-14
* section 5: series arm
Ln5 n_4 n5_a 5e-11
Rn5_dc n5_a n5_s0 0.122873
Rn5_s0 n5_s0 n5_s1 0.304959
Ln5_s0 n5_s0 n5_s1 8.08929e-10
Rn5_s1 n5_s1 n5_s2 0.625829
Ln5_s1 n5_s1 n5_s2 2.31936e-10
Rn5_s2 n5_s2 n5_s3 1.77739
Ln5_s2 n5_s2 n5_s3 9.20316e-11
Rn5_s3 n5_s3 n5_e0 5.23238
Ln5_s3 n5_s3 n5_e0 3.78527e-11
Rn5_e0 n5_e0 n5_e1 0.101777
Ln5_e0 n5_e0 n5_e1 1.61984e-10
Rn5_e1 n5_e1 n5_e2 0.545255
Ln5_e1 n5_e1 n5_e2 1.25579e-10
Rn5_e2 n5_e2 n5_e3 3.77376
Ln5_e2 n5_e2 n5_e3 1.25772e-10
Rn5_e3 n5_e3 n_5 33.5227
Ln5_e3 n5_e3 n_5 1.61676e-10
* section 5: shunt arm
Cn5 n_5 0 2e-14
Rn5_g n_5 0 20346.3
Rn5_d0 n_5 n5_d0 24563.4
Cn5_d0 n5_d0 0 6.47935e-14
Rn5_d1 n_5 n5_d1 4585.01
Cn5_d1 n5_d1 0 5.02314e-14
Rn5_d2 n_5 n5_d2 662.47
Cn5_d2 n5_d2 0 5.03089e-14
Rn5_d3 n_5 n5_d3 74.5764
Cn5_d3 n5_d3 0 6.46703e-14
Rn5_k0 n_5 n5_k0 8197.83
Cn5_k0 n5_k0 0 3.23571e-13
Rn5_k1 n_5 n5_k1 3994.7
Cn5_k1 n5_k1 0 9.27742e-14
Rn5_k2 n_5 n5_k2 1406.56
Cn5_k2 n5_k2 0 3.68126e-14
Rn5_k3 n_5 n5_k3 477.794
Cn5_k3 n5_k3 0 1.51411e-14
* section 6: series arm
Ln6 n_5 n6_a 5e-11
Rn6_dc n6_a n6_s0 0.122873
Rn6_s0 n6_s0 n6_s1 0.304959
Ln6_s0 n6_s0 n6_s1 8.08929e-10
Rn6_s1 n6_s1 n6_s2 0.625829
Ln6_s1 n6_s1 n6_s2 2.31936e-10
Rn6_s2 n6_s2 n6_s3 1.77739
Ln6_s2 n6_s2 n6_s3 9.20316e-11
Rn6_s3 n6_s3 n6_e0 5.23238
Ln6_s3 n6_s3 n6_e0 3.78527e-11
Rn6_e0 n6_e0 n6_e1 0.101777
Ln6_e0 n6_e0 n6_e1 1.61984e-10
Rn6_e1 n6_e1 n6_e2 0.545255
Ln6_e1 n6_e1 n6_e2 1.25579e-10
Rn6_e2 n6_e2 n6_e3 3.77376
Ln6_e2 n6_e2 n6_e3 1.25772e-10
Rn6_e3 n6_e3 n_6 33.5227
Ln6_e3 n6_e3 n_6 1.61676e-10
* section 6: shunt arm
Cn6 n_6 0 2e-14
Rn6_g n_6 0 20346.3
Rn6_d0 n_6 n6_d0 24563.4
Cn6_d0 n6_d0 0 6.47935e-14
Rn6_d1 n_6 n6_d1 4585.01
Cn6_d1 n6_d1 0 5.02314e-14
Rn6_d2 n_6 n6_d2 662.47
Cn6_d2 n6_d2 0 5.03089e-14
Rn6_d3 n_6 n6_d3 74.5764
Cn6_d3 n6_d3 0 6.46703e-14
Rn6_k0 n_6 n6_k0 8197.83
Cn6_k0 n6_k0 0 3.23571e-13
Rn6_k1 n_6 n6_k1 3994.7
Cn6_k1 n6_k1 0 9.27742e-14
Rn6_k2 n_6 n6_k2 1406.56
Cn6_k2 n6_k2 0 3.68126e-14
Rn6_k3 n_6 n6_k3 477.794
Cn6_k3 n6_k3 0 1.51411e-14
* section 7: series arm
Ln7 n_6 n7_a 5e-11
Rn7_dc n7_a n7_s0 0.122873
Rn7_s0 n7_s0 n7_s1 0.304959
Ln7_s0 n7_s0 n7_s1 8.08929e-10
Rn7_s1 n7_s1 n7_s2 0.625829
Ln7_s1 n7_s1 n7_s2 2.31936e-10
Rn7_s2 n7_s2 n7_s3 1.77739
Ln7_s2 n7_s2 n7_s3 9.20316e-11
Rn7_s3 n7_s3 n7_e0 5.23238
Ln7_s3 n7_s3 n7_e0 3.78527e-11
Rn7_e0 n7_e0 n7_e1 0.101777
Ln7_e0 n7_e0 n7_e1 1.61984e-10
Rn7_e1 n7_e1 n7_e2 0.545255
Ln7_e1 n7_e1 n7_e2 1.25579e-10
Rn7_e2 n7_e2 n7_e3 3.77376
Ln7_e2 n7_e2 n7_e3 1.25772e-10
Rn7_e3 n7_e3 n_7 33.5227
Ln7_e3 n7_e3 n_7 1.61676e-10
* section 7: shunt arm
Cn7 n_7 0 2e-14
Rn7_g n_7 0 20346.3
Rn7_d0 n_7 n7_d0 24563.4
Cn7_d0 n7_d0 0 6.47935e-14
Rn7_d1 n_7 n7_d1 4585.01
Cn7_d1 n7_d1 0 5.02314e-14
Rn7_d2 n_7 n7_d2 662.47
Cn7_d2 n7_d2 0 5.03089e-14
Rn7_d3 n_7 n7_d3 74.5764
Cn7_d3 n7_d3 0 6.46703e-14
Rn7_k0 n_7 n7_k0 8197.83
Cn7_k0 n7_k0 0 3.23571e-13
Rn7_k1 n_7 n7_k1 3994.7
Cn7_k1 n7_k1 0 9.27742e-14
Rn7_k2 n_7 n7_k2 1406.56
Cn7_k2 n7_k2 0 3.68126e-14
Rn7_k3 n_7 n7_k3 477.794
Cn7_k3 n7_k3 0 1.51411e-14
* section 8: series arm
Ln8 n_7 n8_a 5e-11
Rn8_dc n8_a n8_s0 0.122873
Rn8_s0 n8_s0 n8_s1 0.304959
Ln8_s0 n8_s0 n8_s1 8.08929e-10
Rn8_s1 n8_s1 n8_s2 0.625829
Ln8_s1 n8_s1 n8_s2 2.31936e-10
Rn8_s2 n8_s2 n8_s3 1.77739
Ln8_s2 n8_s2 n8_s3 9.20316e-11
Rn8_s3 n8_s3 n8_e0 5.23238
Ln8_s3 n8_s3 n8_e0 3.78527e-11
Rn8_e0 n8_e0 n8_e1 0.101777
Ln8_e0 n8_e0 n8_e1 1.61984e-10
Rn8_e1 n8_e1 n8_e2 0.545255
Ln8_e1 n8_e1 n8_e2 1.25579e-10
Rn8_e2 n8_e2 n8_e3 3.77376
Ln8_e2 n8_e2 n8_e3 1.25772e-10
Rn8_e3 n8_e3 n_8 33.5227
Ln8_e3 n8_e3 n_8 1.61676e-10
* section 8: shunt arm
Cn8 n_8 0 2e-14
Rn8_g n_8 0 20346.3
Rn8_d0 n_8 n8_d0 24563.4
Cn8_d0 n8_d0 0 6.47935e-14
Rn8_d1 n_8 n8_d1 4585.01
Cn8_d1 n8_d1 0 5.02314e-14
Rn8_d2 n_8 n8_d2 662.47
Cn8_d2 n8_d2 0 5.03089e-14
Rn8_d3 n_8 n8_d3 74.5764
Cn8_d3 n8_d3 0 6.46703e-14
Rn8_k0 n_8 n8_k0 8197.83
Cn8_k0 n8_k0 0 3.23571e-13
Rn8_k1 n_8 n8_k1 3994.7
Cn8_k1 n8_k1 0 9.27742e-14
Rn8_k2 n_8 n8_k2 1406.56
Cn8_k2 n8_k2 0 3.68126e-14
Rn8_k3 n_8 n8_k3 477.794
Cn8_k3 n8_k3 0 1.51411e-14
* section 9: series arm
Ln9 n_8 n9_a 5e-11
Rn9_dc n9_a n9_s0 0.122873
Rn9_s0 n9_s0 n9_s1 0.304959
Ln9_s0 n9_s0 n9_s1 8.08929e-10
Rn9_s1 n9_s1 n9_s2 0.625829
Ln9_s1 n9_s1 n9_s2 2.31936e-10
Rn9_s2 n9_s2 n9_s3 1.77739
Ln9_s2 n9_s2 n9_s3 9.20316e-11
Rn9_s3 n9_s3 n9_e0 5.23238
Ln9_s3 n9_s3 n9_e0 3.78527e-11
Rn9_e0 n9_e0 n9_e1 0.101777
Ln9_e0 n9_e0 n9_e1 1.61984e-10
Rn9_e1 n9_e1 n9_e2 0.545255
Ln9_e1 n9_e1 n9_e2 1.25579e-10
Rn9_e2 n9_e2 n9_e3 3.77376
Ln9_e2 n9_e2 n9_e3 1.25772e-10
Rn9_e3 n9_e3 n_9 33.5227
Ln9_e3 n9_e3 n_9 1.61676e-10
* section 9: shunt arm
Cn9 n_9 0 2e-14
Rn9_g n_9 0 20346.3
Rn9_d0 n_9 n9_d0 24563.4
Cn9_d0 n9_d0 0 6.47935e-14
Rn9_d1 n_9 n9_d1 4585.01
Cn9_d1 n9_d1 0 5.02314e-14
Rn9_d2 n_9 n9_d2 662.47
Cn9_d2 n9_d2 0 5.03089e-14
Rn9_d3 n_9 n9_d3 74.5764
Cn9_d3 n9_d3 0 6.46703e-14
Rn9_k0 n_9 n9_k0 8197.83
Cn9_k0 n9_k0 0 3.23571e-13
Rn9_k1 n_9 n9_k1 3994.7
Cn9_k1 n9_k1 0 9.27742e-14
Rn9_k2 n_9 n9_k2 1406.56
Cn9_k2 n9_k2 0 3.68126e-14
Rn9_k3 n_9 n9_k3 477.794
Cn9_k3 n9_k3 0 1.51411e-14
* section 10: series arm
Ln10 n_9 n10_a 5e-11
Rn10_dc n10_a n10_s0 0.122873
Rn10_s0 n10_s0 n10_s1 0.304959
Ln10_s0 n10_s0 n10_s1 8.08929e-10
Rn10_s1 n10_s1 n10_s2 0.625829
Ln10_s1 n10_s1 n10_s2 2.31936e-10
Rn10_s2 n10_s2 n10_s3 1.77739
Ln10_s2 n10_s2 n10_s3 9.20316e-11
Rn10_s3 n10_s3 n10_e0 5.23238
Ln10_s3 n10_s3 n10_e0 3.78527e-11
Rn10_e0 n10_e0 n10_e1 0.101777
Ln10_e0 n10_e0 n10_e1 1.61984e-10
Rn10_e1 n10_e1 n10_e2 0.545255
Ln10_e1 n10_e1 n10_e2 1.25579e-10
Rn10_e2 n10_e2 n10_e3 3.77376
Ln10_e2 n10_e2 n10_e3 1.25772e-10
Rn10_e3 n10_e3 n_10 33.5227
Ln10_e3 n10_e3 n_10 1.61676e-10
* section 10: shunt arm
Cn10 n_10 0 2e-14
Rn10_g n_10 0 20346.3
Rn10_d0 n_10 n10_d0 24563.4
Cn10_d0 n10_d0 0 6.47935e-14
Rn10_d1 n_10 n10_d1 4585.01
Cn10_d1 n10_d1 0 5.02314e-14
Rn10_d2 n_10 n10_d2 662.47
Cn10_d2 n10_d2 0 5.03089e-14
Rn10_d3 n_10 n10_d3 74.5764
Cn10_d3 n10_d3 0 6.46703e-14
Rn10_k0 n_10 n10_k0 8197.83
Cn10_k0 n10_k0 0 3.23571e-13
Rn10_k1 n_10 n10_k1 3994.7
Cn10_k1 n10_k1 0 9.27742e-14
Rn10_k2 n_10 n10_k2 1406.56
Cn10_k2 n10_k2 0 3.68126e-14
Rn10_k3 n_10 n10_k3 477.794
Cn10_k3 n10_k3 0 1.51411e-14
* edge connector and AC-coupling capacitor
Lconn_n n_10 n_c 4e-10
Cconn_n n_c 0 2.5e-13
Cac_n n_c out_n 1e-07
.ends channel
