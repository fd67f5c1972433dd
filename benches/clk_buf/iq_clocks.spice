* Bench I/Q clocks at 8 GHz that start balanced (bench part, not IP).
*
* The same waveform as benches/parts/clocks.spice (period 125 ps, 20 ps linear edges from
* 0 to 100%, 300 mV peak to peak a side about vcm, 50 ohm a side; Q lags I by a quarter
* period), but every side starts at vcm: I enters its cycle at the middle of a rising edge
* at t = 0, and Q holds vcm until the middle of its own first rising edge at t = per/4.
* Why: the npn13G2 model heats itself (thermal time constant about 5 ns). A clock that
* starts at a full level leaves one transistor of each pair hot and the other cold in the
* operating point, and that imbalance, decaying over some 10 ns, skews the duty cycle and
* the zero crossings by a few picoseconds. A balanced start puts every pair at its
* running average temperature from the first cycle.
* Reference: i_p - i_n at the sources crosses zero rising at t = n*per; q at per/4 + n*per.
.subckt bench_iq_clocks i_p i_n q_p q_n params: vcm=2.2 vsw=0.3 per=125p tedge=20p
.param vlo={vcm-vsw/2} vhi={vcm+vsw/2} th={tedge/2} q4={per/4}
vi_p si_p 0 pwl(0 {vcm} {th} {vhi} {per/2-th} {vhi} {per/2+th} {vlo} {per-th} {vlo} {per} {vcm}) r=0
vi_n si_n 0 pwl(0 {vcm} {th} {vlo} {per/2-th} {vlo} {per/2+th} {vhi} {per-th} {vhi} {per} {vcm}) r=0
vq_p sq_p 0 pwl(0 {vcm} {q4} {vcm} {q4+th} {vhi} {q4+per/2-th} {vhi} {q4+per/2+th} {vlo} {q4+per-th} {vlo} {q4+per} {vcm}) r={q4}
vq_n sq_n 0 pwl(0 {vcm} {q4} {vcm} {q4+th} {vlo} {q4+per/2-th} {vlo} {q4+per/2+th} {vhi} {q4+per-th} {vhi} {q4+per} {vcm}) r={q4}
ri_p si_p i_p 50
ri_n si_n i_n 50
rq_p sq_p q_p 50
rq_n sq_n q_n 50
.ends bench_iq_clocks
