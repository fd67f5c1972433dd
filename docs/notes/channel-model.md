# Channel model: what it is and what was run

The host board channel is the project's own model, `benches/parts/channel.spice`, written
by `benches/parts/channel_gen.py` (python3 and numpy). No standard's channel or channel file
is used or claimed. It is a bench part, not IP: it uses ideal R, L, C and a lossless T line.

## Ports and structure

`.subckt channel in_p in_n out_p out_n`: `in_*` at the host driver, `out_*` after the
AC-coupling capacitors. The out nodes get no DC path from the channel (the receiver's
termination sets their common mode); the in side gets its DC path from the driver.

Each side, uncoupled (first cut: the two lines do not couple, so S21dd is one 50 ohm side's
S21 and the common mode is not modelled):

    in - T line (50 ohm, 2.008 ns, rel=10) - RLGC ladder (10 sections of 1 ps, all the loss)
       - connector (0.4 nH series, 0.25 pF shunt) - 100 nF - out

Line: er 3.8 at 8 GHz, loss tangent 0.02, R_dc 7.74 ohm/m, skin resistance 72 ohm/m at
1 GHz growing as sqrt(f); length 317.5 mm, solved by the generator for 15.0 dB at 8 GHz.
The skin loss is 4 parallel R-L sections (2.6 % fit over 100 MHz to 32 GHz), the dielectric
loss 4 series R-C branches in shunt (3.2 %). Each ladder section is balanced (half of each
loss in its own arm, half as its dual in the other), see `channel-ladder-balance.md`.
728 elements in all.

## Figures (schematic, no process corner applies)

From `python3 tests/channel/test_channel.py` (decks `channel_ac` and `channel_tran` that
the test writes):

| f (GHz) | 1 | 4 | 8 | 16 |
|---|---|---|---|---|
| insertion loss, S21dd (dB), ngspice .ac | 3.13 | 8.76 | 15.00 | 27.37 |

Loss at 32 GHz: 54.8 dB; it grows at every point of a 20-a-decade sweep from 10 MHz
(0.23 dB) to 32 GHz.

Single-bit pulse (62.5 ps, 20 ps edges, 1 V open-circuit differential source, 50 ohm per
side at both ends), ngspice transient `channel_tran`: peak 0.2001 V at 2220.8 ps; cursors
as a share of the main cursor: pre-cursor 0.131, post-cursors 0.485, 0.222, 0.116. The
inverse FFT of the ngspice S21dd gives the same to 3e-5 of the peak (cursors) and 2e-4
(waveform), with the peaks 0.01 ps apart.

The ladder against a truly distributed line with the same per-metre model (the generator's
`s21_distributed`, numpy): 3.13, 8.70, 14.83 and 27.22 dB at 1, 4, 8 and 16 GHz, and
within 0.22 dB up to 20 GHz; its pulse cursors agree to within 0.7 % of the peak.

## Cost

25 ns transient of the channel alone, driven by a 400-bit PRBS7 at 16 Gb/s with 20 ps
edges through 50 ohm per side (one thread, a shared 8-core machine): 4.0 to 5.1 s of
analysis at a 1 ps step (26168 time points), 6.8 to 9.8 s at 0.5 ps; the two T lines alone
cost 0.45 s and 1.3 s. The spread comes from the machine's load. Against a lane at about one
CPU second a bit (400 s for 25 ns) this is one to two per cent.

## Not done

- No coupling between the two lines (no even mode, no crosstalk, no mode conversion).
- No via stubs or package; the connector is one lumped L-C section.
- The 15 dB is between ideal 50 ohm terminations. The bench transmitter's and receiver's
  pad capacitance add loss in the lane on top of it.
- Only ngspice 45 on this machine was run; no other simulator.
