# Behavioural scaffold (not IP, not in any signoff bench)

Stand-ins for each leaf block of the lane, with the same subcircuit names and ports as
cells/, made of ideal and XSPICE elements. They exist only to bring up the lane bench
(transmitter, channel, clocks, bit comparison, eye and energy measurements) before the
transistor cells were ready, and to swap the transistor blocks in one at a time.
Nothing under cells/, levels/ or signoff/ includes them; `make scaffold-lane` runs the
lane bench on them at the typical corner.

Each stand-in is the ideal function of its block: rx_term a resistive termination,
ctle one pole-zero shelf, cml_sampler and cml_demux4 XSPICE flip-flops behind
threshold bridges (5 ps delays), phase_interp an ideal sum I cos(theta) + Q sin(theta),
clk_buf and cml2cmos tanh limiters, bias resistors. Their currents are not a power
estimate.
