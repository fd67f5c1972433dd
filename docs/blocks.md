# Obrix blocks: ports and the electrical contract between them

Each leaf block is one subcircuit in `cells/NAME.spice`, named as its file. This page gives
each block's ports in the order its subcircuit has them, and the levels, currents and timing
that every block assumes of its neighbours. A block whose port list changes changes this
page in the same commit.

## Supplies and device limits

| net | nominal | range | devices |
|---|---|---|---|
| `vcc` | 2.5 V | 2.375 to 2.625 V | npn13G2 CML stages, their load resistors |
| `vdd` | 1.2 V | 1.14 to 1.26 V | sg13_lv CMOS: bias, switches, codes, converters' CMOS side, deserialiser |
| `vss` | 0 V | | substrate, every bulk of sg13_lv_nmos |

Junction temperature -20 to 100 C. At every corner, in DC and in transient:
- every sg13_lv MOS keeps |Vgs|, |Vgd| and |Vds| at or below 1.5 V (the kit's range), and
  |Vgb|, |Vdb| and |Vsb| at or below 1.6 V (the limit in the kit's model card, VDB_MAX and
  its kin); a MOS in its own isolated p-well (the kit's isolation box) has its bulk at
  the well, tied to its source. The kit gives two figures for the channel: its model card
  for the low-voltage MOS (library SG13G2_dev, PSP 103.6 parameters, section "Low Voltage
  (lv) MOS Transistors") states "Maximum drain-source voltage: 1.5" in its header, as the
  kit's valid range does (kit note "IHP SG13G2 kit on this machine", section 1,
  "ngspice"), while the safe-operating-area parameters of the same cards
  (sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp, at their end) set VGS_MAX, VGD_MAX and
  VDS_MAX at 1.6 V, like VGB_MAX, VDB_MAX and VSB_MAX. The 1.5 V holds here for |Vgs|,
  |Vgd| and |Vds|: it is the tighter figure, and no limit is eased (obrix-meas stress checks
  it);
- every sg13_hv MOS keeps |Vgs|, |Vgd| and |Vds| at or below 3.0 V and the same 1.6 V to
  its bulk (the kit's card gives sg13_hv the same drain-to-bulk limit as sg13_lv);
- every npn13G2 keeps VCE at or below 1.5 V (BVCEO is 1.6 V) and stays out of
  saturation (VBC below +0.3 V), with collector current below 3 mA an emitter.

## Bias currents

Every `ibias` port takes a DC current of **100 uA sourced into it** by one output of `bias`
(a PMOS current source from `vdd`, with compliance from 0.3 to 0.9 V). The block ends the
current in a diode-connected sg13_lv_nmos to `vss` and mirrors it to its tails and DACs, so
the port sits at one NMOS gate-source voltage (0.45 to 0.85 V over corners). One `bias`
output feeds one `ibias` port. `bias` derives the current from an rppd reference, so that
tail current times rppd load, the CML swing, holds over the resistor corners.

## CML signals between blocks

Differential, referred to `vcc`: common mode between vcc-0.45 V and vcc-0.10 V,
single-ended swing 150 to 400 mV peak to peak. Every CML input accepts any signal in that
window and shifts it itself (emitter followers inside the block) where it drives a lower
level of a stack. Every CML output drives its next stage's input and the estimated wire
load named in `levels/lane.spice`.

The one exception is the pad side: `rx_term` sets the input common mode of `ctle` (see below).
`cml2cmos` does not take the whole window either: its only driver is a `cml_demux4` output, and
its inputs accept what that block gives (its header, Ports): running, a high level within 10 mV
of vcc and 0.18 to 0.26 V of single-ended swing; in reset with the clocks still, data at vcc on
both sides and the word clock split by 0.19 to 0.24 V; in power-down, both sides at vcc.

## Codes and CMOS signals

Codes (`boost*`, `trim*`, `code*`) and `cal`, `en`, `rst` are CMOS levels at `vdd`, LSB
first, driven by the logic (in benches: tied to `vdd` or `vss`). Outputs of `cml2cmos` and
`deser8` are CMOS levels at `vdd`.

## Clocks and timing

- The bench's I and Q clocks are 8 GHz; Q lags I by a quarter period (31.25 ps).
- `phase_interp`: code 0 gives an output in phase with I, code 16 with Q, 32 with -I,
  48 with -Q; each code step delays the output by 1/64 of the period (1.95 ps) once the
  output has settled; a step across a quadrant edge (15 to 16, 31 to 32, 47 to 48, 63 to 0)
  swings the output phase far beyond one step before it settles, and the settling is not
  measured.
  The edge clock's code is the data clock's plus 16 (a quarter period, half a UI).
- `cml_sampler` captures `d` at the rising edge of `ck` (ck_p - ck_n crossing up) and holds
  that bit on `q` for one clock period, changing a clock-to-q delay after that edge. The
  odd samplers get the clock with p and n swapped at the level above.
- `cml_demux4` takes the sampler's `q` and the same clock as that sampler; it captures each
  bit away from the sampler's transitions (its own choice of edge, stated in its comments),
  and presents four consecutive input bits on q0..q3 (q0 the earliest) that change together,
  with a 2 GHz word clock `ckw` whose rising edge falls in the middle of the word.
  The two demultiplexers of a sampler pair share one 8 to 4 GHz divider: the even one's
  (`shr` low), whose second latch changes half a clock period after its first, at the
  instants at which the odd one's own divider would change; the odd one (`shr` high) takes
  its 4 GHz clock from there. Released while their tails, reset sinks and clock carry
  current, the two words come in order: the odd one's words follow the even one's by one
  16 Gb/s UI, its q(j) the bit received right after the even one's q(j) (benches/cml_demux4,
  tran_pair.spice and check_pair.py, one release instant). Released before their currents
  are up, each block's second divider starts in whichever state it holds when its current
  comes, and the odd words may follow the even ones by 5 UI instead. The logic releases
  `rst` at the instant it raises `en` (rtl/obrix_ctrl.sv), so the lane does not take it to
  the demultiplexers directly: the bias block holds their reset `rst_div` high from `en`'s
  rise until its outputs and the blocks' mirror lines have come up (cells/bias.spice,
  "Divider reset hold"). Started so, the lane's two pairs are each in order at every corner
  (bench lane, row joined_errors). Which word of the data pair goes with which word of the
  edge pair (a whole number of 2 GHz words, set where each pair's first divider starts) is
  set by nothing in the lane (docs/logic.md, "Open: alignment of the deserialiser's
  groups").
- `cml2cmos` is non-inverting (out high when in_p > in_n); data and word clock go through
  the same cell, so their delays match.
- `deser8` captures `d` at the rising edge of `ck` (the converted 2 GHz word clock) and
  presents eight consecutive bits on q0..q7 (q0 the earliest), changing on the rising edge
  of its 250 MHz `ckw`. Its `rst` is asynchronous: its rise sets the cell at once, and its
  fall is retimed in each cell on that cell's own `ck` by a static flip-flop on the falling
  edges of `ck` (cells/deser8.spice, "Reset retimer"). The cell leaves reset just after the
  first falling edge of `ck` that follows the fall by the retimer's set-up time, and its
  divider starts at the next falling edge, where `ckw` first rises: one `ck` period (500 ps,
  one bit of the 2 Gb/s stream) later than the cell before the retimer for the same instant
  of the fall, whose divider started at the first falling edge. A fall 50 ps or more before
  a falling edge of `ck` (both at their sources in benches/deser/release.sh, schematic, every
  corner, 2026-12-21) is taken at that edge, one at or after the edge at the next; only in
  that last 50 ps may a cell take either. levels/deser.spice gives the rule for its four
  clock groups.

## Ports

| block | ports, in subcircuit order |
|---|---|
| `rx_term` | `pad_p pad_n out_p out_n cal vcc vdd vss` |
| `ctle` | `in_p in_n out_p out_n boost0 boost1 boost2 ibias vcc vdd vss` |
| `cml_sampler` | `d_p d_n ck_p ck_n trim0 trim1 trim2 trim3 trim4 trim5 q_p q_n ibias vcc vdd vss` |
| `phase_interp` | `i_p i_n q_p q_n code0 code1 code2 code3 code4 code5 out_p out_n ibias vcc vdd vss` |
| `clk_buf` | `in_p in_n out_p out_n ibias vcc vss` |
| `cml_demux4` | `d_p d_n ck_p ck_n q0_p q0_n q1_p q1_n q2_p q2_n q3_p q3_n ckw_p ckw_n c4_p c4_n c4m_p c4m_n c4s_p c4s_n shr rst ibias vcc vdd vss` (`rst`: the dividers' reset, CMOS at vdd, high in reset, the bias block's `rst_div`: the logic's `div_rst_o` held high until the bias has come up; `c4`: the 4 GHz clock its stage 1 and second divider take, at emitter-follower level; `c4m`, `c4s`: its own first divider's two latches through followers; `shr`: static CMOS, low in the even demultiplexer of a pair, whose `c4m` goes back into its own `c4` and whose `c4s` drives the odd one's `c4`, high in the odd one, whose first divider and clock buffers then carry no current) |
| `cml2cmos` | `in_p in_n out ibias vcc vdd vss` |
| `deser8` | `d ck rst q0 q1 q2 q3 q4 q5 q6 q7 ckw vdd vss` |
| `bias` | see its section below |

The sections below hold what each block's own subcircuit says of its ports.

### bias

`ib_ctle ib_samp0 ib_samp1 ib_samp2 ib_samp3 ib_pi0 ib_pi1 ib_clk0 ib_clk1 ib_clk2 ib_clk3 ib_demux0 ib_demux1 ib_demux2 ib_demux3 ib_conv0 ... ib_conv19 en rst rst_div vcc vdd vss`
(thirty-five outputs, one for each `ibias` port of the lane: one ctle, four samplers, two
interpolators, four clock buffers, four demultiplexers and twenty converters; `en` high
turns the generator on). `rst` and `rst_div` are ports that the design needs beyond the
first cut: `rst` is the logic's reset of the demultiplexers' dividers (`div_rst_o`, high in
reset) and `rst_div` the reset that the four demultiplexers take, `rst` held high from
`en`'s rise until the outputs and the blocks' mirror lines have come up.

## Levels

| level | ports, in subcircuit order |
|---|---|
| `lane` (`levels/lane.spice`) | `vcc vdd vss pad_p pad_n cki_p cki_n ckq_p ckq_n cal en rst boost0..2 cd0..5 ce0..5 tde0..5 tdo0..5 tee0..5 teo0..5 de0..3 do0..3 ee0..3 eo0..3 wde wdo wee weo` (its header says what each is) |
| `deser` (`levels/deser.spice`) | `vdd vss rst ck_de ck_do ck_ee ck_eo d0..d7 e0..e7 ckw data0..data63 edge0..edge63` (its header gives the bit mapping) |

Both levels put the supplies first: with a supply port late in a long port list, ngspice
45 read the port `vdd` as the parameter of the same name that the kit header sets
(docs/notes/deser8-level-ports.md).

## What each block presents and draws (first cut, schematic, typ)

Figures from each block's own bench decks in `benches/BLOCK/`, as their notes in
`docs/notes/` record; they are the schematic's, at typ unless said.

| block | input load it presents | supply current at typ |
|---|---|---|
| rx_term | about 285 to 300 fF per pad at 8 GHz (pad estimate 154 fF, ESD 46 fF, termination and switch) | 0.17 mA from vcc (cal low) |
| cml_sampler | d: 5.3 and 10.0 fF per pin at 8 GHz (the two sides of a decided input, at the preamplifier's bases), each driven with the other pin held at its DC level; ck: 5.4 fF per pin (benches/cml_sampler/cin.spice, typ, the cell of 2026-12-22). Not the same measurement as the CTLE's load estimate of about 150 fF a side for four samplers and their wire under differential drive (cells/ctle.spice), which was not measured on this cell | 6.7 mA from vcc at typ, clocked (benches/cml_sampler/stress.sh, case lane) |
| cml2cmos | about 2 fF per input side (an estimate, not measured on a deck) | 0.656 to 0.657 mA from vcc, 0.723 to 0.725 mA from vdd (2 GHz clock; benches/cml2cmos/clk.spice, typ, schematic, its five input cases, 2026-12-21) |
| deser8 | ck 1.8 fF, d 4.5 fF: charge over one 60 ps rising edge from an ideal source, over vdd, with the cell running (docs/runs/deser-retimer.md, "Input charge", a scratch deck, typ, schematic, 2026-12-21; 4.8 and 12.3 fF by the same deck for the cell before the reset retimer) | see the deser bench |
| bias | | 4.77 mA from vdd, its 35 outputs included (benches/bias/bias_dc.spice, typ; 0.25 mA with en low) |
