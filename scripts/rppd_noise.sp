* One rppd's open-circuit noise, against 4 k T R of its own resistance
.temp 27

* the resistor under test, and a copy whose current gives its resistance
VR a 0 dc 0 ac 1
XR a b 0 rppd w=2e-6 l=4e-6 b=0
RB b 0 1e12 noisy=0
VDC d 0 dc 1
XRDC d 0 0 rppd w=2e-6 l=4e-6 b=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print i(vdc)
noise v(b) VR lin 5 58g 62g
setplot noise1
wrdata rppd.dat onoise_spectrum
.endc

.end
