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
* Ports: i_p i_n q_p q_n (the clocks as they leave the 50 ohm source impedance).
.subckt bench_clocks i_p i_n q_p q_n params: vcm=2.2 vsw=0.3 per=125p tedge=20p
.param vlo={vcm-vsw/2} vhi={vcm+vsw/2} th={tedge/2} q4={per/4}
vi_p si_p 0 pwl(0 {vcm} {th} {vhi} {per/2-th} {vhi} {per/2+th} {vlo} {per-th} {vlo} {per} {vcm}) r=0
vi_n si_n 0 pwl(0 {vcm} {th} {vlo} {per/2-th} {vlo} {per/2+th} {vhi} {per-th} {vhi} {per} {vcm}) r=0
vq_p sq_p 0 pwl(0 {vcm} {q4} {vcm} {q4+th} {vhi} {q4+per/2-th} {vhi} {q4+per/2+th} {vlo}
+ {q4+per-th} {vlo} {q4+per} {vcm}) r={q4}
vq_n sq_n 0 pwl(0 {vcm} {q4} {vcm} {q4+th} {vlo} {q4+per/2-th} {vlo} {q4+per/2+th} {vhi}
+ {q4+per-th} {vhi} {q4+per} {vcm}) r={q4}
ri_p si_p i_p 50
ri_n si_n i_n 50
rq_p sq_p q_p 50
rq_n sq_n q_n 50
.ends bench_clocks
