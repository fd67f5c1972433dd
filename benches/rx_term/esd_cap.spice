* rx_term bench: small-signal capacitance of one pad's ESD pair (diodevdd_2kv to vcc plus
* diodevss_2kv to vss) at the pad's operating point, cm = 0.70*vcc, by .ac from 1 to 8 GHz.
* This sizes CPAD in cells/rx_term.spice (pad plus ESD = 200 fF per side).

* ---- include
.include header.spice

* ---- supplies and the pad held at the common mode (ideal: a capacitance probe)
Vvcc vcc 0 {vcc}
Vpad pad 0 dc {0.7*vcc} ac 1

* ---- the pair, as in rx_term
XDUP vcc pad 0 diodevdd_2kv m=1
XDDP vcc pad 0 diodevss_2kv m=1

* ---- control
.control
op
print v(pad)
ac lin 8 1e9 8e9
let cesd = -imag(i(vpad))/(2*pi*frequency)
let cesd_min = vecmin(cesd)
let cesd_max = vecmax(cesd)
print cesd_min cesd_max
.endc
.end
