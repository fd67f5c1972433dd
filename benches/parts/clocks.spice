* Bench I/Q clocks at 8 GHz (bench part, not IP).
*
* Two differential square waves of period 125 ps with 20 ps linear edges (0 to 100%),
* each side swinging 300 mV peak to peak about vcm, through 50 ohm of source
* impedance per side. Q lags I by a quarter period (31.25 ps), as the lane's phase
* interpolators expect (docs/blocks.md). The common mode defaults to vcc - 0.3 V,
* inside the CML input window of clk_buf.
*
* Ports: i_p i_n q_p q_n (the clocks as they leave the 50 ohm source impedance).
.subckt bench_clocks i_p i_n q_p q_n params: vcm=2.2 vsw=0.3 per=125p tedge=20p
.param vlo={vcm-vsw/2} vhi={vcm+vsw/2} pw={per/2-tedge}
vi_p si_p 0 pulse({vlo} {vhi} 0 {tedge} {tedge} {pw} {per})
vi_n si_n 0 pulse({vhi} {vlo} 0 {tedge} {tedge} {pw} {per})
vq_p sq_p 0 pulse({vlo} {vhi} {per/4} {tedge} {tedge} {pw} {per})
vq_n sq_n 0 pulse({vhi} {vlo} {per/4} {tedge} {tedge} {pw} {per})
ri_p si_p i_p 50
ri_n si_n i_n 50
rq_p sq_p q_p 50
rq_n sq_n q_n 50
.ends bench_clocks
