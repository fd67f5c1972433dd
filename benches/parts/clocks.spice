* Bench I/Q clocks at 8 GHz (bench part, not IP).
*
* Two differential square waves of period 125 ps with 20 ps linear edges (0 to 100%),
* each side swinging 300 mV peak to peak about vcm, through 50 ohm of source
* impedance per side. Q lags I by a quarter period (31.25 ps), as the lane's phase
* interpolators expect (docs/blocks.md). The common mode defaults to vcc - 0.3 V,
* inside the CML input window of clk_buf.
*
* Start: every side starts at the common mode. I enters its first period at the middle
* of a rising edge at t = 0 (its rising crossings are at k * 125 ps); Q holds the common
* mode until the middle of its first rising edge at 31.25 ps. A clock that started at a
* full level would leave one HBT of every clock pair carrying its whole tail current in
* the operating point, some kelvin hotter than its partner through the npn13G2's
* self-heating, and the phases would drift for the 10 ns or so that those temperatures
* take to even out (docs/notes/clk_buf-selfheating-startup.md).
*
* Start time: tstart (default 0) delays the whole pattern; before it every side holds the
* common mode, so a bench can reach its operating point and let its bias settle with the
* clocks still, and start them when the lane is ready for them.
*
* Ports: i_p i_n q_p q_n (the clocks as they leave the 50 ohm source impedance).
.subckt bench_clocks i_p i_n q_p q_n params: vcm=2.2 vsw=0.3 per=125p tedge=20p tstart=0
.param vlo={vcm-vsw/2} vhi={vcm+vsw/2} th={tedge/2} q4={per/4}
vi_p si_p 0 pwl(0 {vcm} {th} {vhi} {per/2-th} {vhi} {per/2+th} {vlo} {per-th} {vlo} {per} {vcm}) r=0 td={tstart}
vi_n si_n 0 pwl(0 {vcm} {th} {vlo} {per/2-th} {vlo} {per/2+th} {vhi} {per-th} {vhi} {per} {vcm}) r=0 td={tstart}
vq_p sq_p 0 pwl(0 {vcm} {q4} {vcm} {q4+th} {vhi} {q4+per/2-th} {vhi} {q4+per/2+th} {vlo}
+ {q4+per-th} {vlo} {q4+per} {vcm}) r={q4} td={tstart}
vq_n sq_n 0 pwl(0 {vcm} {q4} {vcm} {q4+th} {vlo} {q4+per/2-th} {vlo} {q4+per/2+th} {vhi}
+ {q4+per-th} {vhi} {q4+per} {vcm}) r={q4} td={tstart}
ri_p si_p i_p 50
ri_n si_n i_n 50
rq_p sq_p q_p 50
rq_n sq_n q_n 50
.ends bench_clocks

* bench_clocks_sine: the same I and Q clocks as sinusoids (bench part, not IP), as a
* synthesizer's 8 GHz output is: each side vcm + vsw/2 sin(2 pi t/per) about vcm, through
* the same 50 ohm per side; Q lags I by a quarter period. A sine has no corners, so the
* simulator places its steps by its own error control instead of landing on (and slowing
* down after) the four corners of every trapezoid period; the lane's clock receivers
* (clk_buf) square the clocks before the interpolators, and their input window
* (docs/blocks.md) is met with the same 300 mV single-ended swing. Its slope at the
* crossing, pi vsw/per = 7.5 mV/ps at 300 mV, is half the trapezoid's 15 mV/ps.
* Start: every side holds vcm until tstart; I then enters its period at its rising zero
* crossing (the middle of a rising edge, as the trapezoid clock does at t = 0), Q a quarter
* period later, so every clock pair starts balanced (docs/notes/clk_buf-selfheating-startup.md).
* The lane bench and bench blocks' interpolator decks take its parameters and their start
* relative to the transmitter's first bit from one file, benches/parts/timebase.sh.
.subckt bench_clocks_sine i_p i_n q_p q_n params: vcm=2.2 vsw=0.3 per=125p tstart=0
vi_p si_p 0 sin({vcm} {vsw/2} {1/per} {tstart} 0 0)
vi_n si_n 0 sin({vcm} {-vsw/2} {1/per} {tstart} 0 0)
vq_p sq_p 0 sin({vcm} {vsw/2} {1/per} {tstart+per/4} 0 0)
vq_n sq_n 0 sin({vcm} {-vsw/2} {1/per} {tstart+per/4} 0 0)
ri_p si_p i_p 50
ri_n si_n i_n 50
rq_p sq_p q_p 50
rq_n sq_n q_n 50
.ends bench_clocks_sine
