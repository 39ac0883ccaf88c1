* Sacpa eight-way output power and PAE, 7 dBm available at 60 GHz (circuit of the pout8 bench, run by benches/pout4.py)
.include ../spice/sacpa8.spice

.param vdd=0.9 vdd12=1.2 iref=8.6m
.param f0=60e9 pav=7 kpp=0.56
.param vs={sqrt(8*50*1e-3*10**(pav/10))}
.param tramp={20/f0}

* supplies, and the bench reference, proportional to the square of absolute temperature
VCC vcc 0 {vdd}
VDD12 vdd12 0 {vdd12}
BIREF vdd12 iref i = {iref}*((temper+273.15)/300.15)**2
VEN en 0 {vdd12}

* 50 ohm source whose envelope ramps over 20 periods
BSRC src 0 v = {vs}*min(time/{tramp}, 1)*sin(6.283185307179586*{f0}*time)
RSRC src rfin 50
RLOAD rfout 0 50

XDUT rfin rfout vcc vdd12 0 en iref sacpa8 kpp={kpp}

.save v(src) v(rfout) i(vcc) i(vdd12)
.end
