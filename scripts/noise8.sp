* Sacpa eight-way output noise, enabled, 50 ohm source and load
.include ../spice/sacpa8.spice

.param vdd=0.9 vdd12=1.2 iref=8.6m

* supplies, and the bench reference, proportional to the square of absolute temperature
VCC vcc 0 {vdd}
VDD12 vdd12 0 {vdd12}
BIREF vdd12 iref i = {iref}*((temper+273.15)/300.15)**2
VEN en 0 {vdd12}

* The load's own noise belongs to whatever follows the amplifier, so it is left out. The
* source resistor's noise, at the corner's temperature, is in.
VSRC src 0 dc 0 ac 1
RSRC src rfin 50
RLOAD rfout 0 50 noisy=0

XDUT rfin rfout vcc vdd12 0 en iref sacpa8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
noise v(rfout) VSRC lin 41 56g 64g
setplot noise1
wrdata noise.dat onoise_spectrum
.endc

.end
