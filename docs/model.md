# Obrix model: the parameter file that the block benches write

The C++ model (`model/`) reads one parameter file for one corner (or mismatch sample). The
bench `blocks` writes it from ngspice runs of the blocks at that corner
(`benches/blocks/`); the model writes nothing into it. A change of a field changes this
page, the writer and the reader in the same commit.

## Format

Plain text. `#` starts a comment. Every other line is `name = v1 v2 ...`: a name of
letters, digits and underscores, then one or more numbers (C strtod syntax). Each name
appears once. Units are SI (V, s, ohm) unless the name ends in `_mv` or `_deg`.
A missing field, an extra unknown field, a repeated name, a number that does not parse,
a list of the wrong length or a value outside the range below is an error: the model
prints the file, the line and the field, exits non-zero and writes no output.

## Fields

| name | count | range | what |
|---|---|---|---|
| `format` | 1 | 1 | this page's version |
| `ui_s` | 1 | 50e-12 to 75e-12 | unit interval (62.5 ps at 16 Gb/s) |
| `pulse_dt_s` | 1 | >0, at most ui_s/8 | sample spacing of the pulse responses |
| `pulse_t0_s` | 1 | any | time of the first sample, from the start of the transmitted bit |
| `fe_delay_s` | 1 | -20e-12 to 20e-12 | the front end's large-signal delay: the shift of the model's CTLE output (the pulses and the curve below) that best matches the CTLE's output for the transmitter's full-swing PRBS7 at boost 7, which the small-signal pulses leave out |
| `pulse_b0` .. `pulse_b7` | N each (16 to 8192, all equal) | abs below 2 V | the front end's differential pulse response at the CTLE output (V) for one bit of the transmitter's full swing, at boost code 0..7: transmitter, channel, pads, rx_term and ctle, small-signal (measured at a small amplitude and scaled) |
| `sat_lin_v` | M (3 to 200) | increasing | the linear prediction of the CTLE's differential output |
| `sat_out_v` | M | increasing | what the CTLE delivers at that prediction (its measured large-signal curve at the corner, boost 7) |
| `pi_delay_s` | 64 | 0 to 1e-9 | delay from the bench I clock's rising crossing at the lane's clock pins to the rising crossing of the sampler clock (ckd_p - ckd_n) at each data code, loaded as in the lane and driven by the lane bench's clock source (see `clk_t0_s`); the edge interpolator has the same curve |
| `clk_t0_s` | 1 | any | time of a rising crossing of the bench I clock at the lane's clock pins (cki_p - cki_n), on the transmitter's time axis, reduced to [0, 2 ui): the clock source and start of the lane bench's clocked run, which the interpolator's decks share (the sinusoidal bench clocks, 300 mV peak to peak a side about vcc - 0.3 V through 50 ohm, starting 2 ns, 16 clock periods, after the transmitter's first bit; benches/parts/timebase.sh), so that the lane's data clock at a code falls at `clk_t0_s + pi_delay_s[code]` modulo 2 ui |
| `offset_mv_de` `offset_mv_do` `offset_mv_ee` `offset_mv_eo` | 64 each | abs below 200 | each sampler's input-referred offset at each trim code: the sampler decides 1 when v_in + offset > 0 |
| `noise_mv_rms` | 1 | 0 to 50 | input-referred noise at the samplers, from the blocks' noise analysis |
| `rj_clk_s_rms` | 1 | 0 to 5e-12 | random jitter of the clock path, from its noise analysis |
| `rj_tx_s_rms` | 1 | 0 to 5e-12 | random jitter assumed of the host transmitter |
| `latency_ui` | 1 | 0 to 4096 | UI from the decision of a word's last bit to the rising edge of the 250 MHz word clock after which the deserialiser presents that word (see below) |

## What the fields mean to the model

- Front end: for a transmitted sequence s_k = +1 for a 1 and -1 for a 0, the CTLE's linear
  differential output is v_lin(t) = sum_k s_k p(t - k UI), with p = `pulse_bK` sampled at
  `pulse_t0_s + i pulse_dt_s` on the transmitter's time axis (bit k occupies k UI to
  (k+1) UI there). A writer measures p as half the difference between the response to an
  isolated 1 in a run of 0s and the response to the run of 0s alone, at a small amplitude
  in the linear range, scaled to the transmitter's full swing.
- The CTLE's output is v(t) = f(v_lin(t - `fe_delay_s`)), with f the curve `sat_lin_v` to
  `sat_out_v` (linear between points, extended with its end slopes): a Wiener model of the
  front end's measured compression, delayed by the large-signal delay. A writer measures that
  delay on the full-swing PRBS7 response of the same front end: the shift d that gives the
  least rms difference between f(v_lin(t - d)) and the response over a window after the
  channel's memory has filled (its crossings come later than the small-signal pulse's at full
  swing, where the CTLE's stages are driven into compression).
- Sampling instants: the data-even sampler decides at `clk_t0_s + pi_delay_s[code] + n 2 UI`
  (the 8 GHz clock has a period of two UI), the data-odd one a UI later; the edge pair the
  same at the edge code.
- Deserialiser latency: 64 successive decisions of the data samplers make a data word and
  the 64 edge decisions of the same UI an edge word; the pair is on the logic's
  `data_i`/`edge_i` for the 250 MHz period that starts with a rising edge of `clk_250_i`
  `latency_ui` UI after the later of the two words' last decisions (the word clock is
  the deserialiser's, so it moves with the data clock's code). The loop's latency is
  this, the word's own 64 UI and the logic's pipeline (the logic's page states the latter
  in clk_i cycles).
- Ranges "a to b" include both ends; `sat_lin_v` and `sat_out_v` must each be strictly increasing.
