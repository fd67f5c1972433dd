# Time base of the Obrix benches (bench part, not IP), sourced by the lane bench
# (benches/lane/run.sh) and by bench blocks (benches/blocks/run.sh), so that the model's
# parameter file, written by bench blocks, places the sampler clocks where the lane bench
# has them.
#
# The transmitter's time axis: bit k of the transmitted sequence occupies k UI to (k + 1) UI
# (docs/model.md, "What the fields mean to the model"). In the lane bench's clocked run the
# first bit starts at TB_T0 on the simulation's axis. The bench I/Q clocks (the part named
# TB_CLK_PART of benches/parts/clocks.spice) start TB_CLK_AFTER_T0 after that first bit:
# from there the I clock's sources cross upwards at TB_CLK_AFTER_T0 + k TB_PER on the
# transmitter's axis. TB_CLK_AFTER_T0 is 2 ns, 16 whole clock periods, so the I clock's
# rising crossings at its sources fall on multiples of TB_PER from the first bit; 2 ns is
# about the channel's delay (2.02 ns), so the clocks start as the data reach the pads.
# A deck that measures the interpolator (bench blocks, blocks_pi) starts the same clock part
# with the same parameters at its own tstart; its transmitter's axis then has its origin at
# tstart - TB_CLK_AFTER_T0 on that deck's axis, and the clock's phase on the transmitter's
# axis is the lane bench's (the clock is exactly periodic from its start).
#
# The clock source: TB_CLK_PART with a single-ended swing of TB_CLK_VSW (peak to peak a
# side) about the common mode TB_CLK_VCM (a deck expression: vcc - 0.3 V, inside clk_buf's
# CML input window), period TB_PER; tb_clocks prints the instance line.
TB_UI=62.5e-12
TB_PER=125e-12
TB_T0=0.2e-9
TB_CLK_AFTER_T0=2.0e-9
TB_CLK_PART=bench_clocks_sine
TB_CLK_VSW=0.3
TB_CLK_VCM='{vcc-0.3}'

# tb_clocks TSTART: the bench clocks' instance, on the lane's clock nets cki_p cki_n ckq_p
# ckq_n, starting at TSTART (a number or a deck expression in braces) on the deck's axis
tb_clocks() {
  [ -n "${1:-}" ] || { echo "tb_clocks: no start time" >&2; return 1; }
  echo "xclk cki_p cki_n ckq_p ckq_n $TB_CLK_PART vcm=$TB_CLK_VCM vsw=$TB_CLK_VSW per=$TB_PER tstart=$1"
}
